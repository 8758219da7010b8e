"""quota-accumulator: fully differential switched-current integrator.

quota.measure checks the benches' transient records and computes their figures.
"""
