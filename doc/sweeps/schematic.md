| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Step integration at typical: worst increment error | at most 5 | 0.83202 | % | tt | 0.83202 | 0.83202 | met on the schematic |
| Step integration at every corner: worst increment error | at most 5 | 1.2067 | % | ff_hot | 0.71676 | 1.2067 | met on the schematic |
| Gain error: half of (8 clocks of +1 uA minus 8 clocks of -1 uA) against 8 uA, before trim | at most 3 | 0.86691 | % | ff_hot | 0.51671 | 0.86691 | met on the schematic |
| Leak: change over 50 zero-input clocks after 8 clocks of 1 uA, less a zero-input run | at most 0.4 | 0.55443 | uA | fs_cold | 0.3553 | 0.55443 | missed on the schematic |
| Linearity: nine inputs from -1.25 to +1.25 uA for 8 clocks each, worst distance from the best-fit line | at most 0.15 | 0.012215 | uA | ff_hot | 0.0050063 | 0.012215 | met on the schematic |
| Input-referred noise per held sample, estimate from .noise plus kT/C, on the configured netlists (extracted where drawn) | at most 60 | 16.275 | nA | tt | 16.063 | 16.275 | met on the schematic |
| Per-cycle offset under mismatch, mean plus and minus three sigma, before trim | at least -100, at most 100 | -45.617 | nA | tt, 3sigma of 30 samples | -45.617 | 45.185 | met on the schematic |
| Supply current from vdd, averaged over whole clocks of a transient | at most 400 | 43.838 | uA | tt | 43.838 | 43.838 | met on the schematic |
| Phase margin of every continuous-time feedback loop of the cell, in each clock phase | at least 45 | 58.186 | deg | ff_hot | 58.186 | 67.767 | met on the schematic |
| Start-up: from the supply ramp to a settled operating point with clocks running | at most 20 | 6 | us | tt | 6 | 6 | met on the schematic |
| Stretch: gain error at a 2 MHz clock, worst corner, extracted | at most 3 | 6.6435 | % | ff_hot | 3.1263 | 6.6435 | missed on the schematic (stretch) |
| Held output after the gain bench's second dump, of a running 8 uA sum, with zero input (design review R6) | at most 20 | 0.0050309 | nA | ff_hot | 0.00067862 | 0.0050309 | met on the schematic |
| Summing-node common mode against vcm through a dump and the clock after it (design review R7) | at most 50 | 49.537 | mV | ff_hot | 28.732 | 49.537 | met on the schematic |
| Summing-node input resistance a side, from the leak records at 8 uA (design review R1) | at most 10 | 6.217 | kohm | ff_hot | 4.7382 | 6.217 | met on the schematic |
| Leak under mismatch: drift of a held 8 uA less that of a held 0 over 4 clocks, scaled to 50 clocks, every fixed-seed sample (design review R5, R11) | at most 0.4 | 0.51241 | uA | tt sample 4 | 0.26288 | 0.51241 | missed on the schematic |
| Least margin beyond Vdsat at the +-10 uA points over every memory and copy with its cascode, the core pairs and the floating pairs' sources and cascodes; not the cascode inside stage A's reader, a high-swing diode, which leaves saturation by construction near cut-off (design review R3) | at least 50 | -95.518 | mV | ss_cold | -95.518 | -24.235 | missed on the schematic |
| Phase margin of the common-mode servo loop with stage B tracking (phi1); the locked stability row holds the least of every loop | at least 45 | 58.491 | deg | ff_hot | 58.491 | 73.941 | met on the schematic |
| Least phase margin of the high-swing memory loops as they track, at I_Q, 3 I_Q and I_Q/3, from the matched copy's response T = H/(1 - H) | at least 45 | 67.767 | deg | ss_cold | 67.767 | 73.821 | met on the schematic |
| Largest overshoot of a high-swing memory loop to a small current step as it tracks, at I_Q and full scale, both sides (a two-pole loop at 45 degrees overshoots 23 %) | at most 23 | 6.3091 | % | ss_cold | 2.8815 | 6.3091 | met on the schematic |
| Hold-node .op voltage of the noise bench against the transient's at the sample instant (design review R8) | at most 5 | 3.0979 | mV | ff_hot | 1.4033 | 3.0979 | met on the schematic |
| After the supply ramp and one dump: a correct 1 uA increment and summing nodes within 50 mV of vcm | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
