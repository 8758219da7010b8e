| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quota_seq's RTL in Icarus through d_cosim driving the cell through its level shifters, frames of 1, 2 and 5 clocks at 1 MHz back to back with seeded inputs within full scale: worst held sum when done rises against its frame's ideal sum (design review R17, R25) | at most 100 | 6.805 | nA | ss_cold | 4.0466 | 6.805 | met on the schematic |
| Least non-overlap of p1 and p2 inside the cell over the frame bench's clocks, at half the supply (design review R18) | at least 25 | 59.404 | ns | ff_hot | 59.404 | 59.837 | met on the schematic |
| As frame_error, at every corner: worst held sum when done rises against its frame's ideal sum | at most 100 | 6.805 | nA | ss_cold | 4.0466 | 6.805 | met on the schematic |
| As frame_gap, at every corner: least non-overlap of p1 and p2 inside the cell | at least 25 | 59.404 | ns | ff_hot | 59.404 | 60.095 | met on the schematic |
