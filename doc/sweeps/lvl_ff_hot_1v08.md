| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quota_lvl: the longest delay of its three channels into quota_clk, either edge, 50 % of vddl to 50 % of vdd (design review R18) | at most 3 | 1.118 | ns | ff_hot vddl=1.08 | 1.118 | 1.118 | met on the schematic |
| quota_lvl: the largest difference between a channel's rising and falling delays (design review R18) | at most 1 | 0.51277 | ns | ff_hot vddl=1.08 | 0.51277 | 0.51277 | met on the schematic |
| Least non-overlap of p1 and p2 inside quota_clk behind three quota_lvl channels, the sequencer's 62.5 ns gaps at the pins (design review R18) | at least 25 | 60.58 | ns | ff_hot vddl=1.08 | 60.58 | 60.58 | met on the schematic |
| As lvl_gap, over p1, p1b, p2 and p2b: the last of one phase's drives to let go against the first of the other's to close (design review R18) | at least 25 | 60.416 | ns | ff_hot vddl=1.08 | 60.416 | 60.416 | met on the schematic |
| quota_lvl outputs while vddl is below 0.5 V, vdd ramping first from 0 in 0.1 us: held low, well below the switching threshold of quota_clk's input inverters (design review R27) | at most 0.5 | 0.16715 | V | ff_hot vddl=1.08 | 0.16715 | 0.16715 | met on the schematic |
| Supply current of three quota_lvl channels and quota_clk while vddl is below 0.5 V; quota_clk with both phases high rings and draws 564 uA (design review R27) | at most 1 | 0.11679 | uA | ff_hot vddl=1.08 | 0.11679 | 0.11679 | met on the schematic |
