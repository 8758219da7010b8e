* quota_accu: the deliverable (hand-written): three quota_lvl channels, quota_bias and one
* quota_cell.
* Ports: vdd vss; vddl (the 1.2 V core domain of the sequencer, 1.08 to 1.32 V); iref (5 uA
* into the pin); inp inn (summing nodes: +x/2 into inp, -x/2 into inn); outp outn (+y/2 out
* of outp, -y/2 out of outn); phi1 phi2 (non-overlapping, active high, vddl CMOS levels);
* dump (active high, vddl CMOS levels).
* Dump rule: dump rises while phi1 of a frame's first clock is high and falls while phi1 of
* the next clock is high; with frames of one clock back to back it stays high. The cell
* forms d = dump and not p1, so the dump must last past phi1's fall through that clock's
* phi2, and a clock is a dump clock when dump is high as phi1 falls.
* Rate rule: the clock that follows a frame (the next frame's dump clock, in which the last
* increment settles and the finished sum is read) runs at the finished frame's rate; a new
* rate takes effect from the second clock of a frame.
* Input sources: at least 10 Mohm a side (the figures are for 1 Gohm with 100 fF); a source
* of resistance R a side diverts about r_in/R of the held sum every clock, r_in up to 6.2 kohm.
* Power-up: vdd first, then vddl; each channel holds its output low while vddl is below
* about 0.5 to 0.8 V (quota_lvl), so neither phase is driven before the sequencer is
* powered and in reset.
.subckt quota_accu vdd vddl vss iref inp inn outp outn phi1 phi2 dump
XL1 vdd vddl vss phi1 ph1 quota_lvl
XL2 vdd vddl vss phi2 ph2 quota_lvl
XL3 vdd vddl vss dump dmp quota_lvl
XBIAS vdd vss iref vbn vbnc vbp vbpc vcm quota_bias
XCELL vdd vss inp inn outp outn ph1 ph2 dmp vbn vbnc vbp vbpc vcm quota_cell
XW1 vbn vss cparasitic c=20f
XW2 vbnc vss cparasitic c=20f
XW3 vbp vss cparasitic c=20f
XW4 vbpc vss cparasitic c=20f
* level shifters to the clock block, about 20 fF of wire each
XW5 ph1 vss cparasitic c=20f
XW6 ph2 vss cparasitic c=20f
XW7 dmp vss cparasitic c=20f
.ends quota_accu
