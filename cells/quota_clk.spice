* quota_clk: clock drives at vdd. Typed out by cells/make_clk.py from its list of gates
* (edit that, not this file). From the bench's (later the level shifter's) phases phi1,
* phi2 and the dump request it makes:
*   p2, p2b, p2d   stage A's track switches (p2 NMOS, p2b PMOS) and its NMOS dummies
*   p1, p1b        stage B's track switches (p1 NMOS, p1b PMOS); p1 also drives the
*                  PMOS dummies
*   sn, snb, sdn   stage B's NMOS steering switches (quota_nout): input, feedback and
*                  spare copy; dummy reader
*   sp, spb, sdp   the same for its PMOS steering switches (quota_pout)
*   d, db          d = dump and not p1 (design review R6): the feedback goes to vcm
*                  from before phi2 until after stage A has opened.
* Inverters: N W1 L0.45, P W2 L0.4 (hv minimum length; loads are a few small switch
* gates, well under 100 fF); delay inverters at L 2 um, about 1 ns each; two-input gates
* with the series pair twice as wide.
*
* Stage B's order of events (each step about 2 ns after the one before, so that switch
* thresholds near the top (NMOS) and bottom (PMOS) of the swing cannot reorder them):
*   start of phi1: the dummy reader lets go of stage A's copy (sd), the copy joins the
*     memory's drain and the spare copy joins the summing node (s), the feedback leaves
*     it and the spare copy leaves vcm (sb), then the track switch closes (p1).
*   end of phi1: the track switch opens (p1), the feedback joins the summing node and
*     the spare copy vcm (sb), the copy and the spare copy leave (s), then the dummy
*     reader takes the copy (sd).
* So a memory's drain is never left open while it carries current (it would run to a
* rail and dump that charge into the summing node), the feedback and the spare copy
* make before they break, and the dummy reader's large gate is never joined to the
* summing node through the memory's drain. The switches sit near mid-supply, so an NMOS
* one conducts only near the top of its gate swing and a PMOS one near the bottom: one
* complementary pair cannot make before it breaks for both types, so each type has its
* own drives:
*   sn = q or qd, snb = not (q and qd)    never both low
*   sp = q and qd, spb = not (q or qd)    never both high
*   sdn = not (x0 or qdd), sdp = x0 or qdd
* with x0 = phi1 buffered, q = x0d or x2 (x0d: x0 2 ns later; x2: p1 2 ns later), qd
* and qdd: q 2 and 4 ns later.
.subckt quota_clk vdd vss phi1 phi2 dump p1 p1b sn snb sp spb sdn sdp p2 p2b p2d d db
* x0 = phi1 buffered
XI0N x0b phi1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI0P x0b phi1 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XI1N x0 x0b vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI1P x0 x0b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* p1b, p1: x0 through seven delay inverters, then one at minimum length; x0d = t2
XT1N t1 x0 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XT1P t1 x0 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XT2N t2 t1 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XT2P t2 t1 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XT3N t3 t2 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XT3P t3 t2 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XT4N t4 t3 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XT4P t4 t3 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XT5N t5 t4 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XT5P t5 t4 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XT6N t6 t5 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XT6P t6 t5 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XT7N p1b t6 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XT7P p1b t6 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XI2N p1 p1b vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI2P p1 p1b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* x2: p1 through two delay inverters; q = x0d or x2 (NOR, then an inverter)
XL1N x2b p1 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL1P x2b p1 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XL2N x2 x2b vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL2P x2 x2b vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XQNA qb t2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XQNB qb x2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XQPA qm t2 vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XQPB qb x2 qm vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XQ3N q qb vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XQ3P q qb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* qd, qdd: q through two and four delay inverters
XL3N qd1 q vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL3P qd1 q vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XL4N qd qd1 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL4P qd qd1 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XL5N qdd1 qd vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL5P qdd1 qd vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XL6N qdd qdd1 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XL6P qdd qdd1 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* spb = NOR(q, qd), sn = not spb
XRNA spb q vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XRNB spb qd vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XRPA rm q vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XRPB spb qd rm vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XR3N sn spb vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XR3P sn spb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* snb = NAND(q, qd), sp = not snb
XANA am q vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XANB snb qd am vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XAPA snb q vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XAPB snb qd vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XA3N sp snb vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XA3P sp snb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* sdn = NOR(x0, qdd), sdp = not sdn
XENA sdn x0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XENB sdn qdd vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XEPA em x0 vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XEPB sdn qdd em vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XE3N sdp sdn vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XE3P sdp sdn vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* stage A: p2b and p2 from phi2 through one and two inverters (skew well under 1 ns
* against 25 ns gaps)
XI3N p2b phi2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI3P p2b phi2 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XI4N p2 p2b vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI4P p2 p2b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* p2d = not p2, one inverter after p2: drives quota_nmem's dummies, which must turn on
* after the NMOS switches (driven by p2) have turned off; the PMOS switches (p2b) turn
* off before their dummies (p2) turn on by the same chain
XI7N p2d p2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI7P p2d p2 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* d = dump and not p1: it rises as p1 falls, before the steering joins the feedback to
* the summing node, and falls as p1 rises, after the steering has taken the feedback off
* in the next phi1, so the feedback switches (d, db) never change over while a memory's
* current flows through them. db = NAND(dump, p1b), d = not db
XDNA dm dump vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XDNB db p1b dm vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XDPA db dump vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XDPB db p1b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XI6N d db vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI6P d db vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
.ends quota_clk
