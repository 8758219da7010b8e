# Synthetic bench records

Every `*.txt` file in this folder is written by `make_cases.py`, which calls
`make_frame_cases.py` for the records of the frame and startup benches:

    python3 tests/cases/make_cases.py          # rewrites them here
    python3 tests/cases/make_cases.py OUTDIR   # writes them elsewhere

The records follow the ngspice `wrdata` format of the benches (vector names on
the first line, `time` first, no comment lines), so they carry no mark of their
origin; this list is it. `tests/test_measure.py` checks that the script still
writes exactly these files and holds the expected figures; `tests/test_frame.py` reads
the frame and power-up records with `quota.frame`.

Waveforms are piecewise linear: phi1, phi2 and dump as the decks' PULSE
sources with 5 ns edges, the output of an integrator with given sample values
and a 0.3 uA glitch from 2 ns before each phi2 fall, and CM error, idd and
icore profiles. Rows are about 2 ns apart around every corner and 50 ns apart
elsewhere.

| file | bench | content | expected |
| --- | --- | --- | --- |
| step_gain098.txt | step | increments 0.98 uA, Y(1) = 3 nA | incr_err_pct 2.0 |
| step_worst_first.txt | step | increments 0.97 then 7 x 0.99 uA, Y(1) = -4 nA | 3.0 |
| step_worst_last.txt | step | increments 7 x 0.995 then 1.025 uA, Y(1) = 1.5 nA | 2.5 |
| gain_asym.txt | gain | Y(9) = 8.1 uA, Y(18) = -7.7 uA, Y(1) = 2 uA left by the first dump, Y(10) = 7 nA left by the second; CM bumps -150 mV in the first dump clock (0.4 us), -14 mV in the second (9.6 us), 6 mV in the clock after it (10.5 us), 40 mV just after that (11.3 us) | err_pct 1.25, cm_excursion_mv 14.0, dump_out_na 7.0 (2000 if read after the first dump) |
| gain2m_asym.txt | gain2m | 2 MHz, Y(9) = 7.8 uA, Y(18) = -7.9 uA, Y(1) = -1.5 uA, Y(10) = -5 nA; CM bumps 100 mV in the first dump clock (0.2 us), 5 mV in the second (4.7 us), -13 mV in the clock after it (5.2 us), 30 mV just after that (5.8 us) | err_pct 1.875, cm_excursion_mv 13.0, dump_out_na 5.0 (1500 if read after the first dump) |
| leak_a.txt, leak_b.txt | leak | both drift 2 nA per clock; A (60 clocks): the 8 uA sum loses 5 nA per clock from Y(9); B (4 clocks, read from Y(1) to Y(3) and scaled by 25); summing nodes at 8 kohm a side | drift_ua 0.250 over the 50 zero-input clocks to Y(59) (0.245 if read at Y(58), one clock short), r_in_kohm 8.0 |
| leak_last_step.txt | leak (A, with leak_b.txt as B) | as leak_a.txt, but the sum loses 2 nA per clock to Y(58) and rises 600 nA in the last zero-input clock | drift_ua 0.502 (0.098 if read at Y(58)), r_in_kohm 8.0 |
| linearity_bend_low.txt | linearity | frames of 8 clocks whose dump loads x_i: finals 0.99 * 8 x_i + 20 nA at Y(8), Y(16), ... Y(72), point 1 moved by -50 nA; device margins hr_a, hr_b least at the first full-scale sample (0.12 V), a lower dip at mid-scale that must not count | inl_ua 0.050 * (1 - 1/9 - 9/60), headroom_mv 120 |
| linearity_bend_high.txt | linearity | as above, point 7 moved by +30 nA; margins least at the last full-scale sample (0.08 V) | inl_ua 0.030 * (1 - 1/9 - 9/60), headroom_mv 80 |
| offset_pos.txt | offset | dump, 3 clocks of 0: Y(0) = 1.2 uA before the dump, Y(1) = 40 nA, then increments of +3 nA a clock alternating by +-40 nA (43, -37 nA), as stage A's role swap makes them under mismatch | per_cycle_na 3.0 (a fit over the last 4 samples reads the dump's step), alternation_na 40.0 |
| offset_neg.txt | offset | Y(1) = -6 nA, then increments of -2.5 nA a clock alternating by -+25 nA | per_cycle_na -2.5, alternation_na -25.0 |
| supply.txt | supply | idd 150 uA to 1.55 us, 80 uA to 5 us, 90 uA after, plus 40 uA while phi1 is high | idd_ua 100.0 |
| overrange.txt | overrange | dump, 8 increments of 0.99 * 1.875 uA to Y(9) = 14.85 uA (150 % of full scale), a dump loading 1 uA that leaves Y(10) = 1.03 uA, increments 0.98 and 1.01 uA | peak_ua 14.85, dump_err_na 30.0, incr_err_pct 2.0 |
| drift_loss.txt | drift | dump loading 8 uA; Y(1) to Y(2) +50 nA; then -5 nA a clock (-3, -7, -3, -7); second dump leaves 10 nA, 40 nA at Y(8), then +1 nA a clock (+3, -1, +3, -1) | leak_ua 0.300, drift_8ua_na -5.0, drift_0_na 1.0, dump_residue_na 18.0 (Y(8) 40 nA against Y(14) 22 nA), odd_term_na 3.0 (Y(15) 14 nA), cm_excursion_mv 30.0 |
| drift_gain.txt | drift | as drift_loss with -30 nA, +2 and -1 nA a clock | leak_ua 0.150, drift_8ua_na 2.0, drift_0_na -1.0, dump_residue_na 15.0, odd_term_na -20.0, cm_excursion_mv 12.0 |
| frame_ok.txt | frame | nine 1 MHz clocks at vddl levels in frames of 1, 2, 5 and 1 (dump from master period 1 of each frame's first clock to period 1 of the next clock), a code a clock; done in phi2 of clocks 1, 3 and 8 with held sums 4, -7 and 2 nA off the sums of their frames; p2 rises 62.5 ns after p1 falls | err_na 7, frames 3, gap_ns 62.5 |
| frame_bad.txt | frame | as frame_ok, the 5-clock frame 150 nA off, p2 rising 30 ns after p1 falls | err_na 150, frames 3, gap_ns 30 |
| frame_short.txt | frame | four clocks: done reports two frames only | refused |
| powerup_ok.txt | startup | the supply ramps to 5 us, idd 40 uA with 300 uA from 2 to 2.5 us, 100 uA from 5 us; two clocks from 8.064 us, the first frame (1 clock) held 3 nA off | err_na 3, frames 1, settle_us 9.6041 (its done plus 40 ns), idd_max_ua 300, early_edges 0 |
| powerup_bad.txt | startup | as powerup_ok, the frame 150 nA off, 600 uA on the ramp, three p1 pulses inside the cell before the clocks | err_na 150, frames 1, settle_us 9.644 (the record's length), idd_max_ua 600, early_edges 3 |
| fail_truncated.txt | step | stops at 9.5 us | refused |
| fail_truncated_b.txt | leak (B, with leak_a.txt as A) | leak_b.txt stopped at 3.5 us | refused |
| fail_swapped_phases.txt | step | phi1 and phi2 columns swapped | refused |
| fail_no_dump.txt | step | dump never high | refused |
| fail_dump_clock1.txt | step | dump at clock 1 instead of 0 | refused |
| fail_extra_dump.txt | step | a second dump at clock 5 | refused |
| fail_overlap.txt | step | phi2 rises 5 ns before phi1 falls | refused |
| fail_early_phi2.txt | step | phi2 rises 15 ns early (and falls 10 ns early) | refused |
| fail_no_phi2.txt | step | phi2 never high | refused |
| fail_extra_clock.txt | step | 11 clocks | refused |
| fail_missing_column.txt | step | no ion column | refused |
| fail_no_header.txt | step | first line removed | refused |
| fail_garbled.txt | step | a non-numeric field on line 101 | refused |
| fail_short_row.txt | step | line 201 cut to 4 fields | refused |
| fail_time_order.txt | step | lines 301 and 302 swapped | refused |
| fail_empty.txt | step | empty file | refused |

`reduce_block.spice` is not a record and not written by `make_cases.py`: it is a small
netlist typed by hand in the form of Magic's extracted netlists (one line a unit finger,
drain and source in either order, a shorted dummy, a dummy whose drain and source are one
net with the whole net's area as its source junction), read by `tests/test_reduce.py`.
