| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| What a dump leaves, every fixed-seed sample: the held sum of a 2-clock zero-input frame after the dump of a running 8 uA less that after the dump of a sum near zero, which cancels the per-clock offset and stage A's alternating term (design review R6, R26) | at most 20 | 0.32744 | nA | tt sample 27 | 3.8766e-05 | 0.32744 | met on the schematic |
| Summing-node common mode against vcm through the dump of a running 8 uA and the clock after it, every fixed-seed sample (design review R7, R21) | at most 50 | 45.865 | mV | tt sample 18 | 31.64 | 45.865 | met on the schematic |
| Leak under mismatch: drift of a held 8 uA less that of a held 0 over 4 clocks, scaled to 50 clocks, every fixed-seed sample (design review R5, R11) | at most 0.4 | 0.24265 | uA | tt sample 27 | 0.001556 | 0.24265 | met on the schematic |
