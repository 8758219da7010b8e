* quota_next: the load of every transient bench (hand-written), the next cell's input
* stage on transistors: its own quota_bias, quota_core and quota_cmfb, and stage A's
* memories in its core branches with their switches held as they track in phi2 (A reads,
* B copies). These set the summing nodes' impedance and common mode that the outputs
* drive. Stage B and the clock drives of a whole second cell are left out: in that cell
* they act only on its own outputs and hold nodes, and they cost as much simulation
* time as the cell under test.
* The copies' drains go to sources at the levels of stage B's dummy readers, which take
* them in phi2.
.subckt quota_next vdd vss iref inp inn
XBIAS vdd vss iref vbn vbnc vbp vbpc vcm quota_bias
XCORE vdd vss inp inn ta ba tb bb vbp vbpc vbn vbnc quota_core
XCMFB vdd vss inp inn inp inn vcm vbp vbpc vbn vbnc quota_cmfb
* stage A held in phi2: p2, rna and roa high, p2d, p2b, rnb and rob low
XPMA vdd ta ua vdd vss vdd vss vdd vss vbpc quota_pmem
XNMA vss ba la vdd vss vdd vss vdd vss vbnc quota_nmem
XPMB vdd tb ub vdd vss vdd vss vdd vss vbpc quota_pmem
XNMB vss bb lb vdd vss vdd vss vdd vss vbnc quota_nmem
Vua ua vss 0.9
Vla vdd la 0.9
Vub ub vss 0.9
Vlb vdd lb 0.9
* wire loads as in quota_accu and quota_cell
XW1 inp vss cparasitic c=20f
XW2 inn vss cparasitic c=20f
XW5 ta vss cparasitic c=10f
XW6 ba vss cparasitic c=10f
XW7 tb vss cparasitic c=10f
XW8 bb vss cparasitic c=10f
XW9 vbn vss cparasitic c=20f
XW10 vbnc vss cparasitic c=20f
XW11 vbp vss cparasitic c=20f
XW12 vbpc vss cparasitic c=20f
XW13 vcm vss cparasitic c=20f
.ends quota_next
