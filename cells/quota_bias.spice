* quota_bias: cascode bias generator from the bench's reference current
* (hand-written). iref = 5 uA into the pin sets three N units, so one unit
* source on vbn carries I_Q = 5/3 uA. Every other level follows from it:
*   vbn   N unit diode (gate of every N unit source)
*   vbp   P unit diode fed by an N unit (gate of every P unit source)
*   vbnc  N diode W0.7 L10 (W/L 0.07, 1/7 of the unit) fed by a P unit: about 0.45 V
*         more than an N cascode's Vgs (W5 L3), so N memories and sources keep about
*         0.45 V drain voltage at I_Q and 0.36 to 0.39 V at 3 I_Q, tt to ff_hot and ss_cold
*   vbpc  the same for PMOS: P diode W1.2 L6 (W/L 0.2, 1/10 of the unit), with W10 L2
*         cascodes
*   vcm   the summing nodes' common-mode reference, and the node that takes
*         the feedback while dumping and the spare output stages outside phi1. So it
*         must hold its level while it sinks or sources a few uA: vdd/2 from two
*         equal kit rhigh resistors (vcmr), buffered by a class-AB follower made
*         like the core: a floating diode-connected CMOS pair on vcmr sets the
*         gates of a 4x larger complementary pair whose sources are vcm.
*         Output resistance about 1/(gm_n + gm_p) of that pair, a few kohm, and
*         no limit but the devices on the current it delivers.
* No loop: iref -> vbn -> vbp, vbpc -> vbnc, so there is nothing to start up
* beyond the reference itself.
* Units as fingers: an N unit is four W1.25 L10 fingers and a P unit eight W1.25 L5 (ng),
* the fingers quota_core's floating sources are drawn from, so that those carry exactly
* a quarter of a unit whatever the width effect (doc/design-notes.md, 29); junctions from
* the kit's model for the fingers given.
.subckt quota_bias vdd vss iref vbn vbnc vbp vbpc vcm
* reference diode: three N units in one device (bias only: one mismatch draw
* suits it); its gate reaches vbn through a short rppd strip (no DC current)
XR0 iref iref vss vss sg13_hv_nmos w=5u l=10u ng=4 m=3
XRG iref vbn vss rppd w=0.5u l=1u
* vbp: P unit diode fed by an N unit
XN1 vbp vbn vss vss sg13_hv_nmos w=5u l=10u ng=4
XP1 vbp vbp vdd vdd sg13_hv_pmos w=10u l=5u ng=8
* vbpc: P diode W1.2 L6 fed by an N unit
XN2 vbpc vbn vss vss sg13_hv_nmos w=5u l=10u ng=4
XP2 vbpc vbpc vdd vdd sg13_hv_pmos w=1.2u l=6u as=0.48p ad=0.48p ps=3.2u pd=3.2u
* vbnc: N diode W0.7 L10 fed by a P unit
XP3 vbnc vbp vdd vdd sg13_hv_pmos w=10u l=5u ng=8
XN3 vbnc vbnc vss vss sg13_hv_nmos w=0.7u l=10u as=0.28p ad=0.28p ps=2.2u pd=2.2u
* vcmr: vdd/2 from two equal rhigh resistors (1360 ohm/sq, 405 squares each)
XRA vdd vcmr vss rhigh w=0.5u l=202u
XRB vcmr vss vss rhigh w=0.5u l=202u
* floating diode pair on vcmr, of the core pairs' size (W16 L1, W64 L1) at I_Q,
* fed by cascoded unit sources; the P diode's well is its source
XDN gn gn vcmr vss sg13_hv_nmos w=16u l=1u as=6.4p ad=6.4p ps=32.8u pd=32.8u
XDP gp gp vcmr vcmr sg13_hv_pmos w=64u l=1u as=25.6p ad=25.6p ps=128.8u pd=128.8u
XSP1 sp vbp vdd vdd sg13_hv_pmos w=10u l=5u ng=8
XSP2 gn vbpc sp vdd sg13_hv_pmos w=10u l=2u as=4p ad=4p ps=20.8u pd=20.8u
XSN1 sn vbn vss vss sg13_hv_nmos w=5u l=10u ng=4
XSN2 gp vbnc sn vss sg13_hv_nmos w=5u l=3u as=2p ad=2p ps=10.8u pd=10.8u
* follower pair, 4x the diodes (4 I_Q quiescent), sources on vcm
XFN vdd gn vcm vss sg13_hv_nmos w=64u l=1u as=25.6p ad=25.6p ps=128.8u pd=128.8u
XFP vss gp vcm vcm sg13_hv_pmos w=256u l=1u as=102.4p ad=102.4p ps=512.8u pd=512.8u
* vcm decoupling: NMOS gate capacitors, 4 x W20 L10 (about 4 pF in inversion at
* vdd/2). The steering switches join memory drains 0.5 V away from vcm to it while
* dumping, and their N and P charges (about 10 fC each) arrive 2 ns apart; against the
* follower's few kohm alone they kicked vcm by 46 mV (gain bench, tt). L10 keeps the
* channel's series resistance to a few hundred ohm, under 1 ns with the 4 pF. Four units
* in parallel, written as one device of m=4 (the simulator evaluates it once)
XCV vss vcm vss vss sg13_hv_nmos w=20u l=10u m=4 as=8p ad=8p ps=40.8u pd=40.8u
.ends quota_bias
