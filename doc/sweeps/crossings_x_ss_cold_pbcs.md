| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step integration at typical: worst increment error | at most 5 | 0.13386 | % | x_ss_cold_pbcs | 0.13386 | 0.13386 | met on the schematic |
| Step integration at every corner: worst increment error | at most 5 | 0.13386 | % | x_ss_cold_pbcs | 0.13386 | 0.13386 | met on the schematic |
| Gain error: half of (8 clocks of +1 uA minus 8 clocks of -1 uA) against 8 uA, before trim | at most 3 | 0.077079 | % | x_ss_cold_pbcs | 0.077079 | 0.077079 | met on the schematic |
| Input-referred noise per held sample, estimate from .noise plus kT/C, on the configured netlists (extracted where drawn) | at most 60 | 16.096 | nA | x_ss_cold_pbcs | 16.096 | 16.096 | met on the schematic |
| Phase margin of every continuous-time feedback loop of the cell, in each clock phase | at least 45 | 67.575 | deg | x_ss_cold_pbcs | 67.575 | 67.575 | met on the schematic |
| Held output after the gain bench's second dump, of a running 8 uA sum, with zero input (design review R6) | at most 20 | 0.0019687 | nA | x_ss_cold_pbcs | 0.0019687 | 0.0019687 | met on the schematic |
| Summing-node common mode against vcm through a dump and the clock after it (design review R7) | at most 50 | 22.67 | mV | x_ss_cold_pbcs | 22.67 | 22.67 | met on the schematic |
| Leak under mismatch: drift of a held 8 uA less that of a held 0 over 4 clocks, scaled to 50 clocks, every fixed-seed sample (design review R5, R11) | at most 0.4 | 0.18112 | uA | x_ss_cold_pbcs sample 4 | 0.047046 | 0.18112 | met on the schematic |
| Phase margin of the common-mode servo loop with stage B tracking (phi1); the locked stability row holds the least of every loop | at least 45 | 73.486 | deg | x_ss_cold_pbcs | 73.486 | 73.486 | met on the schematic |
| Least phase margin of the high-swing memory loops as they track, at I_Q, 3 I_Q and I_Q/3, from the matched copy's response T = H/(1 - H) | at least 45 | 67.575 | deg | x_ss_cold_pbcs | 67.575 | 67.575 | met on the schematic |
| Largest overshoot of a high-swing memory loop to a small current step as it tracks, at I_Q and full scale, both sides (a two-pole loop at 45 degrees overshoots 23 %) | at most 23 | 6.3748 | % | x_ss_cold_pbcs | 6.3748 | 6.3748 | met on the schematic |
| Hold-node .op voltage of the noise bench against the transient's at the sample instant (design review R8) | at most 5 | 1.405 | mV | x_ss_cold_pbcs | 1.405 | 1.405 | met on the schematic |
