* quota_clk: clock buffers at vdd (hand-written). From the bench's (later the
* level shifter's) phases phi1, phi2 and the dump request, it makes the switch
* drives p1, p2 and their complements for PMOS switches and for the dummies,
* and d = dump and not phi1 (design review R6), with db.
* dump changes only while phi1 is high, so d rises as phi1 falls and falls as
* phi1 rises: the feedback is steered to vcm from before phi2 until stage A
* has opened.
* p1 and p1b (p2, p2b) come from one input through one and two inverters; the
* skew is one inverter delay, a few ns, against 25 ns gaps.
.subckt quota_clk vdd vss phi1 phi2 dump p1 p1b p1l p1lb p2 p2b p2d d db
* inverters: N W1 L0.45, P W2 L0.4 (hv minimum length; loads are a few small
* switch gates, well under 100 fF)
XI1N p1b phi1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI1P p1b phi1 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XI2N p1 p1b vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI2P p1 p1b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* late copies of phi1 for stage B's steering switches (p1lb = not p1, p1l),
* slowed by long channels (L 2 um): at the end of phi1 they move several ns after
* the track switches have opened (p1 and p1b), so stage B holds before its input
* is taken away and before its feedback is connected.
XL1N p1lb p1 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL1P p1lb p1 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XL2N p1l p1lb vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL2P p1l p1lb vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XI3N p2b phi2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI3P p2b phi2 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XI4N p2 p2b vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI4P p2 p2b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* p2d = not p2, one inverter after p2: drives quota_nmem's dummies, which must turn on
* after the NMOS switches (driven by p2) have turned off; the PMOS switches (p2b) turn
* off before their dummies (p2) turn on by the same chain
XI7N p2d p2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI7P p2d p2 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* dumpb = not dump
XI5N dumpb dump vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI5P dumpb dump vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* d = nor(dumpb, phi1) = dump and not phi1: series PMOS twice as wide
XN1N d dumpb vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XN2N d phi1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XN1P nd dumpb vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XN2P d phi1 nd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XI6N db d vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI6P db d vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
.ends quota_clk
