* quota_pout: stage B, upper (PMOS) self-matching memory and its equal output
* stages (hand-written). Mirror image of quota_nout: XM tracks stage A's lower
* copy (quota_nmem, sinking I_Q + b) in phi1 and sources it into the summing
* node fb in phi2 (to vcm while d); XO is the main copy to out, XE feeds the
* summing node in phi1 and vcm in phi2; XDM takes stage A's copy in phi2.
* PMOS switches: on while their gate is low (p1b: track; sb: input and the spare
* copy's summing-node path; s: feedback and the spare copy's vcm path; sd: dummy
* reader; d: feedback to the summing node; db: feedback to vcm). s, sb and sd are
* quota_clk's sp, spb and sdp, in the order that quota_clk describes.
.subckt quota_pout vdd in fb out vcm p1 p1b s sb sd d db vbpc
* memory and copies: P unit W10 L5 (see quota_pmem)
XM m h vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
XO co h vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
XE ce h vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
* cascodes W10 L2 on vbpc, about 0.45 V on the memory and copies at I_Q
XMC k vbpc m vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
XOC out vbpc co vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
XEC e vbpc ce vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
* track switch (on in phi1) and its dummy, driven by p1, which falls after p1b has turned
* the switch off. As in quota_nout the dummy takes back what the switch leaves on h at every
* drive level, here with less overlap and more channel charge, W 0.15 (the kit's least)
* at L 1.3: what the hold leaves moves by 0.0 to +0.5 permille a uA of level over the same
* crossings, against -2.1 to +0.4 at W 0.32 L 0.45 (make stageb-hold)
XS k p1b h vdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
XSD h p1 h vdd sg13_hv_pmos w=0.15u l=1.3u as=0.06p ad=0.06p ps=1.1u pd=1.1u
* steering switches W2 L0.45
XIN in sb k vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XID in sd kd vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XF1 k s j vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XF2 j d fb vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XF3 j db vcm vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XE1 e sb fb vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XE2 e s vcm vdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* dummy reader for stage A's copy in phi2
XDM md kd vdd vdd sg13_hv_pmos w=10u l=5u as=4p ad=4p ps=20.8u pd=20.8u
XDMC kd vbpc md vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
XCH h vdd cparasitic c=3f
.ends quota_pout
