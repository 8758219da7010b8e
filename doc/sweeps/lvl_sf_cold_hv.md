| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| quota_lvl: the longest delay of its three channels into quota_clk, either edge, 50 % of vddl to 50 % of vdd (design review R18) | at most 3 | 1.0004 | ns | x_sf_cold_hv | 1.0004 | 1.0004 | met on the schematic |
| quota_lvl: the largest difference between a channel's rising and falling delays (design review R18) | at most 1 | 0.23041 | ns | x_sf_cold_hv | 0.23041 | 0.23041 | met on the schematic |
| Least non-overlap of p1 and p2 inside quota_clk behind three quota_lvl channels, the sequencer's 62.5 ns gaps at the pins (design review R18) | at least 25 | 61.15 | ns | x_sf_cold_hv | 61.15 | 61.15 | met on the schematic |
| As lvl_gap, over p1, p1b, p2 and p2b: the last of one phase's drives to let go against the first of the other's to close (design review R18) | at least 25 | 60.994 | ns | x_sf_cold_hv | 60.994 | 60.994 | met on the schematic |
| quota_lvl outputs while vddl is below 0.5 V, vdd ramping first from 0 in 0.1 us: held low, well below the switching threshold of quota_clk's input inverters (design review R27) | at most 0.5 | 0.20234 | V | x_sf_cold_hv | 0.20234 | 0.20234 | met on the schematic |
| Supply current of three quota_lvl channels and quota_clk while vddl is below 0.5 V; quota_clk with both phases high rings and draws 564 uA (design review R27) | at most 1 | 0.0011456 | uA | x_sf_cold_hv | 0.0011456 | 0.0011456 | met on the schematic |
