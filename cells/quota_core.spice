* quota_core: the cross-coupled class-AB current-mode op-amp (hand-written).
* Two summing nodes, inp (side A) and inn (side B), each the joined sources of a
* complementary CMOS pair (NA/PA, NB/PB). The gates of each pair come from a
* floating diode-connected CMOS pair (DnX/DpX) whose sources sit on the OTHER
* summing node, so a differential input moves the two nodes apart and both pairs
* respond with (gm_n + gm_p) each: r_in = 1/(2 (gm_n + gm_p)) a side.
* KCL at each summing node makes bottom minus top branch current equal to the
* node's input current exactly, whatever the pair's thresholds: the core's own
* mismatch moves only the quiescent split, never the signal.
* Common mode: the gates follow the nodes, so the CM input conductance is near gds;
* quota_cmfb sets it.
* Branch nodes: ta/tb (top, NMOS drains, read by quota_pmem), ba/bb (bottom, PMOS
* drains, read by quota_nmem). Quiescent branch current I_Q = 5/3 uA.
* PMOS wells tie to their own summing node (no body effect, matched with the diodes).
.subckt quota_core vdd vss inp inn ta ba tb bb vbp vbpc vbn vbnc
* core pairs: gm/I about 20/V at I_Q (weak inversion), L = 1 um: their mismatch
* does not reach the signal, so short and fast; W/L 16 (N) and 64 (P, 4x lower k').
* ng is the number of fingers each device is drawn as (layout/quota_core.tcl): a pair and
* its floating diode share one finger (N W2, P W16), so that their 4:1 ratio holds whatever
* the width effect; junctions as drawn
XNA ta gna inp vss sg13_hv_nmos w=16u l=1u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XPA ba gpa inp inp sg13_hv_pmos w=64u l=1u ng=4 as=21.76p ad=21.76p ps=130.72u pd=130.72u
XNB tb gnb inn vss sg13_hv_nmos w=16u l=1u ng=8 as=5.44p ad=5.44p ps=37.44u pd=37.44u
XPB bb gpb inn inn sg13_hv_pmos w=64u l=1u ng=4 as=21.76p ad=21.76p ps=130.72u pd=130.72u
* floating diode pairs, a quarter of the core pairs (W4 L1, W16 L1) at I_B = I_Q/4: the
* core pairs carry 4 I_B = I_Q. Any imbalance of a pair's two sources flows into its
* summing node and is integrated as offset, so I_B is kept small
* pair at inn sets the gates of side A ...
XDNB gna gna inn vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XDPB gpa gpa inn inn sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* ... and the pair at inp sets the gates of side B
XDNA gnb gnb inp vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XDPA gpb gpb inp inp sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* cascoded sources feeding the floating pairs (I_Q/4 each): a quarter of the bias's
* unit source (P W2.5 L5, N W1.25 L10, same current density, about 5 nA sigma each)
* under a cascode, well above 1 Gohm, so that their conductance on the summing nodes
* stays far below 1/r_in (design review R1). Drawn from the bias units' own fingers (P two
* of W1.25, N one of W1.25; quota_bias draws its units from the same), so the core's N half
* carries what its P half does at every corner: the summing nodes' common mode then needs
* no help from the servo while the feedback goes to vcm in a dump (doc/design-notes.md, 29)
XSPA1 spa vbp vdd vdd sg13_hv_pmos w=2.5u l=5u ng=2 as=0.85p ad=0.85p ps=6.36u pd=6.36u
XSPA2 gnb vbpc spa vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XSNA1 sna vbn vss vss sg13_hv_nmos w=1.25u l=10u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XSNA2 gpb vbnc sna vss sg13_hv_nmos w=5u l=3u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u
XSPB1 spb vbp vdd vdd sg13_hv_pmos w=2.5u l=5u ng=2 as=0.85p ad=0.85p ps=6.36u pd=6.36u
XSPB2 gna vbpc spb vdd sg13_hv_pmos w=10u l=2u ng=2 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XSNB1 snb vbn vss vss sg13_hv_nmos w=1.25u l=10u as=0.425p ad=0.425p ps=3.18u pd=3.18u
XSNB2 gpa vbnc snb vss sg13_hv_nmos w=5u l=3u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u
.ends quota_core
