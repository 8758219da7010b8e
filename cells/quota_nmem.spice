* quota_nmem: stage A, lower memory (hand-written). Sits in a bottom core branch.
* Reader XR1/XR2 is always a high-swing diode: its gate r is its cascode's drain, so
* reader and copy take their drain voltages from the same cascode bias (review R4).
* In phi2 the switch joins r to the hold node h and the copy XC1/XC2 tracks the branch
* current; at the end of phi2 it opens and XC holds it through phi1, sinking the
* held current from o (stage B's PMOS memory, quota_pout).
* The NMOS switch opens on the same edge as quota_pmem's PMOS switch, so their
* charge injection partly cancels in the differential output.
.subckt quota_nmem vss r o p2 p2d vbnc
* reader and copy: each two N units W5 L10 in series, W5 L20 in effect (the kit's
* model stops at L 10 um). Stage A's four pairs are the only mismatch inside the
* loop (stage B matches itself), and NMOS A_VT is 7 mV um: at L 20 a pair gives
* about 8 nA sigma at I_Q = 5/3 uA, half that of one unit (offset bench, 30 samples:
* sigma 36 nA a clock with L 10, 26 nA with L 20). The hold node is twice as large
* and its time constant about 2.8 times, still a fraction of the 475 ns phase.
XR1 q r q1 vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XR2 q1 r vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XC1 c h c1 vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XC2 c1 h vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
* cascodes W5 L3 on vbnc: XR and XC keep about 0.45 V drain voltage at I_Q (0.39 V at
* 3 I_Q), clear of triode at the high side; their sources move little with the drain
XRC r vbnc q vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
XCC o vbnc c vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
* switch, near minimum (its channel charge scales with W L), and its dummy on the
* hold side, W 0.34 against the switch's 0.6: the share of the switch's charge that
* lands on the hold node, and how it moves with the held level, is taken back by a
* dummy of that size. With all four memory types' dummies at 0.30 (half) the loop
* lost 0.2 % of y a clock, at 0.60 it gained 3 % (step bench, tt, schematic); with
* this hold node, 0.32 lost 0.02 % and 0.36 gained 0.02 %. The dummy is driven by
* p2d, the complement of p2 one inverter later, so its channel forms just after the
* switch's has gone.
XS r p2 h vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSD h p2d h vss sg13_hv_nmos w=0.34u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* estimated wire load on the hold node
XCH h vss cparasitic c=3f
.ends quota_nmem
