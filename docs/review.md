# Review table

The design review of the plan (R1 to R10) found the cases below; a second review's three
cases are in doc/design_review.rst. Each names the test or run that answers it and where it
stands now. Status words: met (the row or test passes in the run named), open (built, not
met: in signoff/pending with its best figure), not built (in signoff/pending as a part to
build). Figures come from the schematic (no block is drawn yet); the run of each is named in
README.md's table.

| case | what can fail | answered by | status |
|---|---|---|---|
| R1 | leak through a conductance on the summing nodes (G r_in per clock) | leak row; the leak bench prints r_in (own row input_resistance, at most 10 kohm); cascoded floating-pair and servo sources; 1 Gohm bench sources | see README table; the 10 Mohm source crossing not run yet (pending) |
| R2 | offset and settling both bound by two mirror levels in the loop | stage B self-matching (quota_nout, quota_pout); offset row (30 fixed-seed samples); gain and function rows at ff_hot | offset: see README table |
| R3 | headroom at full scale on the cold corners | own row headroom (linearity bench: each memory, core and cascode device's margin beyond Vdsat at the +-10 uA samples) | open: -108.6 to -116.1 mV over the five corners, stage A's NMOS memory at L 20 near 5 uA (pending; docs/design-notes.md, 14) |
| R4 | reader and copy at different drain voltages | high-swing readers in quota_nmem, quota_pmem and the stage-B memories; leak and gain rows at every corner | see README table |
| R5 | mismatch sets the integrator's pole on real parts | leak under the 30 mismatch samples (own printed row) | not built (pending) |
| R6 | dump released on stage A's sampling edge | d = dump and not phi1 in quota_clk; own row dump_residue (output after a dump with x = 0, at most 20 nA) | see README table |
| R7 | servo without an actuator in the dump phase | the servo acts on the summing nodes themselves (quota_cmfb); own row cm_excursion (at most 50 mV against vcm through the gain bench's second dump and the clock after it) | met: 21.9 to 40.1 mV over the five corners, after the steering order, vcm's decoupling and a stronger servo (docs/design-notes.md, 13) |
| R8 | .op-based benches with floating hold nodes | noise and stability benches bias every memory as it tracks, fed by a bench current equal to the held value; own row hold_op: the noise bench opens the switches in a transient and compares each hold node 445 ns into the hold with its .op voltage (at most 5 mV) | met: 1.4 to 3.1 mV over the five corners |
| R9 | start-up figure that cannot settle | startup bench: per-clock mean of I(vdd) and a core current at a fixed phase instant, one dump after vdd passes 90 % | see README table |
| R10 | measurement passing a truncated record | quota/measure.py checks schedule, stop time, phase order and dumps; tests/cases: truncated, swapped phases, missing dump, garbled file and more | met: tests/test_measure.py |
