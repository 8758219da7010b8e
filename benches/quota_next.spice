* quota_next: the load of every transient bench (hand-written), the next cell's input
* stage on transistors: its own quota_bias, quota_core and quota_cmfb, and in each core
* branch the stage-A reader that tracks there in phi2 (quota_nread, quota_pread below).
* These set the summing nodes' impedance and common mode that the outputs drive. Stage B,
* the clock drives and stage A's spare halves of a whole second cell are left out: in
* that cell they act only on its own outputs and hold nodes, and they cost as much
* simulation time as the cell under test (doc/design-notes.md, note 20).
.subckt quota_next vdd vss iref inp inn
XBIAS vdd vss iref vbn vbnc vbp vbpc vcm quota_bias
XCORE vdd vss inp inn ta ba tb bb vbp vbpc vbn vbnc quota_core
XCMFB vdd vss inp inn inp inn vcm vbp vbpc vbn vbnc quota_cmfb
XPMA vdd vss ta ua vbpc quota_pread
XNMA vdd vss ba la vbnc quota_nread
XPMB vdd vss tb ub vbpc quota_pread
XNMB vdd vss bb lb vbnc quota_nread
* the copies' drains: sources at the levels of stage B's dummy readers, which take them
* in phi2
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

* quota_nread: quota_nmem as it tracks in phi2 with A reading, cut to what the core
* branch r sees: memory A as a high-swing diode (its cascode, its core-branch switch
* and its diode switch, held on), and the copy B on A's gate through the closed link,
* its drain on o. The link, B's cascode and switches and the dummies (gates held low)
* are left out with their junction and overlap capacitance; the 6 fF beside the gate is
* quota_nmem's two 3 fF wire loads of ga and gb, joined by the closed link.
.subckt quota_nread vdd vss r o vbnc
XA qa ga vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XAC da vbnc qa vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
XRA da vdd r vss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XDA ga vdd da vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XB o ga vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XCA ga vss cparasitic c=6f
.ends quota_nread

* quota_pread: quota_pmem as it tracks in phi2 with A reading, cut the same way
.subckt quota_pread vdd vss r o vbpc
XA qa ga vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
XAC da vbpc qa vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
XRA da vss r vdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
XDA ga vss da vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XB o ga vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
XCA ga vdd cparasitic c=6f
.ends quota_pread
