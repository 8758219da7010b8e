| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step integration at typical: worst increment error | at most 5 | 0.19243 | % | x_ff_hot_lv_pwcs | 0.19243 | 0.19243 | met on the schematic |
| Step integration at every corner: worst increment error | at most 5 | 0.19243 | % | x_ff_hot_lv_pwcs | 0.19243 | 0.19243 | met on the schematic |
| Gain error: half of (8 clocks of +1 uA minus 8 clocks of -1 uA) against 8 uA, before trim | at most 3 | 0.11598 | % | x_ff_hot_lv_pwcs | 0.11598 | 0.11598 | met on the schematic |
| Input-referred noise per held sample, estimate from .noise plus kT/C, on the configured netlists (extracted where drawn) | at most 60 | 16.05 | nA | x_ff_hot_lv_pwcs | 16.05 | 16.05 | met on the schematic |
| Phase margin of every continuous-time feedback loop of the cell, in each clock phase | at least 45 | 66.042 | deg | x_ff_hot_lv_pwcs | 66.042 | 66.042 | met on the schematic |
| Held output after the gain bench's second dump, of a running 8 uA sum, with zero input (design review R6) | at most 20 | 0.025489 | nA | x_ff_hot_lv_pwcs | 0.025489 | 0.025489 | met on the schematic |
| Summing-node common mode against vcm through a dump and the clock after it (design review R7) | at most 50 | 29.383 | mV | x_ff_hot_lv_pwcs | 29.383 | 29.383 | met on the schematic |
| Leak under mismatch: drift of a held 8 uA less that of a held 0 over 4 clocks, scaled to 50 clocks, every fixed-seed sample (design review R5, R11) | at most 0.4 | 0.16713 | uA | x_ff_hot_lv_pwcs sample 5 | 0.0062901 | 0.16713 | met on the schematic |
| Phase margin of the common-mode servo loop with stage B tracking (phi1); the locked stability row holds the least of every loop | at least 45 | 66.195 | deg | x_ff_hot_lv_pwcs | 66.195 | 66.195 | met on the schematic |
| Least phase margin of the high-swing memory loops as they track, at I_Q, 3 I_Q and I_Q/3, from the matched copy's response T = H/(1 - H) | at least 45 | 70.212 | deg | x_ff_hot_lv_pwcs | 70.212 | 70.212 | met on the schematic |
| Largest overshoot of a high-swing memory loop to a small current step as it tracks, at I_Q and full scale, both sides (a two-pole loop at 45 degrees overshoots 23 %) | at most 23 | 5.8559 | % | x_ff_hot_lv_pwcs | 5.8559 | 5.8559 | met on the schematic |
| Hold-node .op voltage of the noise bench against the transient's at the sample instant (design review R8) | at most 5 | 2.1268 | mV | x_ff_hot_lv_pwcs | 2.1268 | 2.1268 | met on the schematic |
