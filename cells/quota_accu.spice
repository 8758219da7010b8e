* quota_accu: the deliverable (hand-written): quota_bias and one quota_cell.
* Ports: vdd vss; iref (5 uA into the pin); inp inn (summing nodes: +x/2 into
* inp, -x/2 into inn); outp outn (+y/2 out of outp, -y/2 out of outn); phi1 phi2
* (non-overlapping, active high, 3.3 V CMOS levels); dump (active high, changes
* only while phi1 is high).
.subckt quota_accu vdd vss iref inp inn outp outn phi1 phi2 dump
XBIAS vdd vss iref vbn vbnc vbp vbpc vcm quota_bias
XCELL vdd vss inp inn outp outn phi1 phi2 dump vbn vbnc vbp vbpc vcm quota_cell
XW1 vbn vss cparasitic c=20f
XW2 vbnc vss cparasitic c=20f
XW3 vbp vss cparasitic c=20f
XW4 vbpc vss cparasitic c=20f
.ends quota_accu
