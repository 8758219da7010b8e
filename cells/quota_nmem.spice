* quota_nmem: stage A, lower memory (hand-written). Sits in a bottom core branch.
* Reader XR is always a high-swing diode: its gate r is its cascode's drain, so
* reader and copy take their drain voltages from the same cascode bias (review R4).
* In phi2 the switch joins r to the hold node h and the copy XC tracks the branch
* current; at the end of phi2 it opens and XC holds it through phi1, sinking the
* held current from o (stage B's PMOS memory, quota_pout).
* The NMOS switch opens on the same edge as quota_pmem's PMOS switch, so their
* charge injection partly cancels in the differential output.
.subckt quota_nmem vss r o p2 p2d vbnc
* reader and copy: N unit W5 L10 (long: NMOS A_VT is 7 mV um; WL 50 um2 gives
* about 1 mV sigma a device) at I_Q = 5/3 uA, about 0.15 V overdrive
XR q r vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XC c h vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
* cascodes W5 L3 on vbnc: XR and XC keep about 0.45 V drain voltage at I_Q (0.39 V at
* 3 I_Q), clear of triode at the high side; their sources move little with the drain
XRC r vbnc q vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
XCC o vbnc c vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
* switch, near minimum (its channel charge scales with W L), and its dummy on the
* hold side, W 0.32 against the switch's 0.6: the share of the switch's charge that
* lands on the hold node, and how it moves with the held level, is taken back by a
* dummy of that size; 0.30 (half) left a loss of 0.2 % of y a clock, 0.60 a gain of
* 3 % (step bench, tt, schematic). The dummy is driven by p2d, the complement of p2
* one inverter later, so its channel forms just after the switch's has gone.
XS r p2 h vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSD h p2d h vss sg13_hv_nmos w=0.32u l=0.45u as=0.128p ad=0.128p ps=1.44u pd=1.44u
* estimated wire load on the hold node
XCH h vss cparasitic c=3f
.ends quota_nmem
