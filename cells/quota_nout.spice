* quota_nout: stage B, lower (NMOS) self-matching memory and its equal output
* stages (hand-written).
* phi1: the switch XS makes XM a high-swing diode and XIN brings stage A's held
*       upper copy (quota_pmem, sourcing I_Q - a) into it: XM tracks.
* from the end of phi1 to the start of the next (phi2 and both gaps): XM holds
*       and, through XF1 and XF2, sinks its held current from the summing node fb,
*       so the feedback stays put while stage A holds at the end of phi2: the transistor that tracked is the one that feeds back,
*       so no mirror mismatch enters the loop here (design review R2). Stage A's
*       copy meanwhile goes to the dummy reader XDM, a high-swing diode at the
*       same drain voltage as XM in phi1. The steering (XIN, XID, XF1, XE1, XE2)
*       follows s, sb and sd (quota_clk's sn, snb, sdn) in the order that
*       quota_clk describes: after XS has opened, the feedback joins fb before the
*       input leaves, and the dummy reader takes the input last.
* dump: d = dump and not phi1 steers the feedback to vcm instead (XF3): stage A
*       then tracks x alone and y(n+1) = x(n).
* Equal output stages on the same hold node: XO (main copy, weight 1, always to
* out) and XE, which feeds the summing node in phi1 while XM is busy tracking, so
* that stage A's readers carry x + y in both phases and each memory steps by x,
* not by y, each clock; outside phi1 XE goes to vcm.
.subckt quota_nout vss in fb out vcm p1 s sb sd d db vbnc
* memory and its two equal copies: N unit W5 L10 (see quota_nmem)
XM m h vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XO co h vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XE ce h vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
* cascodes W5 L3 on vbnc: equal drain voltages for memory and copies (R4), about
* 0.45 V at I_Q
XMC k vbnc m vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
XOC out vbnc co vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
XEC e vbnc ce vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
* track switch (phi1) and its dummy, driven by sb, which rises after p1 has fallen. The
* switch opens between h (about 460 fF) and the cascode's drain (a few fF), so more of its
* channel charge lands on h than a half-width dummy of its length takes back, and the rest
* grows with the drive swing, which is vdd. The dummy keeps the width of one side's
* overlap, W 0.3, at L 0.85 for more channel charge: what the hold leaves moves by -0.5 to
* +0.8 permille a uA of level over 3.0 to 3.6 V, -40 to 85 C and the five process corners,
* against -6.8 to -1.8 at L 0.45 (make stageb-hold; doc/design-notes.md, 40)
XS k p1 h vss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSD h sb h vss sg13_hv_nmos w=0.3u l=0.85u as=0.12p ad=0.12p ps=1.4u pd=1.4u
* steering switches, W2 L0.45: up to 5 uA at a few tens of kohm, off the hold node
XIN in s k vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XID in sd kd vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XF1 k sb j vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XF2 j db fb vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XF3 j d vcm vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XE1 e s fb vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XE2 e sb vcm vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* dummy reader for stage A's copy in phi2: the same high-swing diode as XM
XDM md kd vss vss sg13_hv_nmos w=5u l=10u as=2p ad=2p ps=10.8u pd=10.8u
XDMC kd vbnc md vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
XCH h vss cparasitic c=3f
.ends quota_nout
