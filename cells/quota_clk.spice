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
*   rna, rnb,      stage A's roles: memory A reads while rna and roa are high, B while
*   roa, rob       rnb and rob are. They change as p2 rises, so every clock, and A reads
*                  from the phi2 of a dump clock, so a frame always starts on the same
*                  parity.
* Inverters: N W1 L0.45, P W2 L0.4 (hv minimum length; loads are a few small switch
* gates, well under 100 fF); the role drives' delay inverters at L 2 um, about 1 ns each;
* two-input gates with the series pair twice as wide.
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
* own drives. All of them come from one delay chain x0, x1, x2, x3 (x0 = phi1 buffered,
* then one long-channel inverter a step), each the first and last of its kind to move:
*   p1 = x0 and x3                              rises last, falls first
*   sn = x1 or x2, snb = not (x1 and x2)        never both low
*   sp = x1 and x2, spb = not (x1 or x2)        never both high
*   sdn = not (x0 or x3), sdp = x0 or x3
.subckt quota_clk vdd vss phi1 phi2 dump p1 p1b sn snb sp spb sdn sdp p2 p2b p2d d db rna rnb roa rob
* x0 = phi1 buffered
XI0N x0b phi1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI0P x0b phi1 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XI1N x0 x0b vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI1P x0 x0b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* delay chain. x1 and x3 come from long-channel inverters, x2 from a minimum one
* after x2b. Each step's NMOS and PMOS set its delay on the two edges of phi1 apart
* (about 2 ns at tt): XD1 sd to s at the start and p1 to sb at the end, XD2 s to
* sb and sb to s, XD3 sb to p1 and s to sd
XD1N x1 x0b vss vss sg13_hv_nmos w=1u l=6.6u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XD1P x1 x0b vdd vdd sg13_hv_pmos w=2u l=2.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XD2N x2b x1 vss vss sg13_hv_nmos w=1u l=3.4u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XD2P x2b x1 vdd vdd sg13_hv_pmos w=2u l=1.9u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XI2N x2 x2b vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XI2P x2 x2b vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XD3N x3 x2b vss vss sg13_hv_nmos w=1u l=3.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XD3P x3 x2b vdd vdd sg13_hv_pmos w=2u l=3.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* p1b = NAND(x0, x3) with its PMOS at L 2, p1 = not p1b, 0.9/1.8 wide. The track
* switches' charge injection, and so the loop gain (design notes 9 and 13), depends on
* how p1b rises and p1 falls at the end of phi1: these sizes keep both edges near
* those of the earlier drive (p1b 1.9 ns, p1 0.55 ns from 10 to 90 % at tt)
XPNA p1m x0 vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPNB p1b x3 p1m vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPPA p1b x0 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPPB p1b x3 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XP3N p1 p1b vss vss sg13_hv_nmos w=0.9u l=0.45u as=0.36p ad=0.36p ps=2.6u pd=2.6u
XP3P p1 p1b vdd vdd sg13_hv_pmos w=1.8u l=0.4u as=0.72p ad=0.72p ps=4.4u pd=4.4u
* snb = NAND(x1, x2), sp = not snb
XANA am x1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XANB snb x2 am vss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XAPA snb x1 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XAPB snb x2 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XA3N sp snb vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XA3P sp snb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* spb = NOR(x1, x2), sn = not spb
XRNA spb x1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XRNB spb x2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XRPA rm x1 vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XRPB spb x2 rm vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XR3N sn spb vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XR3P sn spb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* sdn = NOR(x0, x3), sdp = not sdn
XENA sdn x0 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XENB sdn x3 vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XEPA em x0 vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XEPB sdn x3 em vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XE3N sdp sdn vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XE3P sdp sdn vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* stage A: p2b and p2 from phi2 through one and two inverters (skew well under 1 ns
* against the 62.5 ns gaps of quota_seq's phases)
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
* parity: a master latch open while p1 is high and a slave open while p2 is high,
* so the two never pass together (62.5 ns gaps) and the loop cannot race. The next
* parity is NOR(par, dump): it toggles every clock and is 0 (A reads) after a dump clock.
* Static latches (weak keepers at L 4) hold the parity through a whole clock at 85 C
XPNNA pnext par vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XPNNB pnext dump vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XPNPA pnm par vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XPNPB pnext dump pnm vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XPMN pnext p1 pm vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XPMP pnext p1b pm vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPM1N pmb pm vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XPM1P pmb pm vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPMKN pm pmb vss vss sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPMKP pm pmb vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPSN pmb p2 ps vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XPSP pmb p2b ps vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPS1N par ps vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XPS1P par ps vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XPSKN ps par vss vss sg13_hv_nmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPSKP ps par vdd vdd sg13_hv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
* role drives: rna and rnb are never high together, roa and rob never low together,
* each change 2 ns apart (two delay inverters in each feedback). Switches joining a
* memory to its core branch make before they break and those joining it to o break
* before they make, for both switch types: a core branch is never left open and never
* joined to stage B's dummy reader
XNANA rna par vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XNANB rna rnbd vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XNAPA nam par vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XNAPB rna rnbd nam vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XNBNA rnb ps vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XNBNB rnb rnad vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XNBPA nbm ps vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XNBPB rnb rnad nbm vdd sg13_hv_pmos w=4u l=0.4u as=1.6p ad=1.6p ps=8.8u pd=8.8u
XNA1N rnad1 rna vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XNA1P rnad1 rna vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XNA2N rnad rnad1 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XNA2P rnad rnad1 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XNB1N rnbd1 rnb vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XNB1P rnbd1 rnb vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XNB2N rnbd rnbd1 vss vss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XNB2P rnbd rnbd1 vdd vdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XOAN roa rnb vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XOAP roa rnb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XOBN rob rna vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XOBP rob rna vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.8p ad=0.8p ps=4.8u pd=4.8u
.ends quota_clk
