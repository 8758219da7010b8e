#!/usr/bin/env python3
"""Types out cells/quota_clk.spice, a netlist of inverters and two-input gates.

Every gate of quota_clk is one of three shapes (inverter, NAND2, NOR2) at two lengths, so its
device lines are typed out here from a list of gates; the comments, which carry the reasons, are
kept here too. Run `python3 cells/make_clk.py` from the project's root after changing a gate;
`make check-decks` compares the committed netlist with this script's output.
"""
import pathlib

OUT = pathlib.Path(__file__).resolve().parent / "quota_clk.spice"

# N W1, P W2 (hv minimum lengths 0.45 and 0.4 um); delay stages at L 2 um
N_MIN, P_MIN, L_DELAY = 0.45, 0.4, 2


def _num(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text


def device(name, drain, gate, source, kind, w, l):
    """One sg13_hv device with diffusion area and perimeter for a 0.4 um contacted diffusion."""
    bulk = "vss" if kind == "nmos" else "vdd"
    area = _num(w * 0.4)
    perim = _num(2 * (w + 0.4))
    return (f"{name} {drain} {gate} {source} {bulk} sg13_hv_{kind} w={_num(w)}u l={_num(l)}u "
            f"as={area}p ad={area}p ps={perim}u pd={perim}u")


def inv(name, out, inp, delay=False):
    ln, lp = (L_DELAY, L_DELAY) if delay else (N_MIN, P_MIN)
    return [device(f"{name}N", out, inp, "vss", "nmos", 1, ln),
            device(f"{name}P", out, inp, "vdd", "pmos", 2, lp)]


def nor2(name, out, a, b, mid):
    """Series PMOS twice as wide."""
    return [device(f"{name}NA", out, a, "vss", "nmos", 1, N_MIN),
            device(f"{name}NB", out, b, "vss", "nmos", 1, N_MIN),
            device(f"{name}PA", mid, a, "vdd", "pmos", 4, P_MIN),
            device(f"{name}PB", out, b, mid, "pmos", 4, P_MIN)]


def nand2(name, out, a, b, mid):
    """Series NMOS twice as wide."""
    return [device(f"{name}NA", mid, a, "vss", "nmos", 2, N_MIN),
            device(f"{name}NB", out, b, mid, "nmos", 2, N_MIN),
            device(f"{name}PA", out, a, "vdd", "pmos", 2, P_MIN),
            device(f"{name}PB", out, b, "vdd", "pmos", 2, P_MIN)]


HEADER = """\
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
"""


def body():
    lines = ["* x0 = phi1 buffered"]
    lines += inv("XI0", "x0b", "phi1") + inv("XI1", "x0", "x0b")
    lines.append("* p1b, p1: x0 through seven delay inverters, then one at minimum length; x0d = t2")
    chain = ["x0", "t1", "t2", "t3", "t4", "t5", "t6", "p1b"]
    for k in range(1, 8):
        lines += inv(f"XT{k}", chain[k], chain[k - 1], delay=True)
    lines += inv("XI2", "p1", "p1b")
    lines.append("* x2: p1 through two delay inverters; q = x0d or x2 (NOR, then an inverter)")
    lines += inv("XL1", "x2b", "p1", delay=True) + inv("XL2", "x2", "x2b", delay=True)
    lines += nor2("XQ", "qb", "t2", "x2", "qm") + inv("XQ3", "q", "qb")
    lines.append("* qd, qdd: q through two and four delay inverters")
    lines += inv("XL3", "qd1", "q", delay=True) + inv("XL4", "qd", "qd1", delay=True)
    lines += inv("XL5", "qdd1", "qd", delay=True) + inv("XL6", "qdd", "qdd1", delay=True)
    lines.append("* spb = NOR(q, qd), sn = not spb")
    lines += nor2("XR", "spb", "q", "qd", "rm") + inv("XR3", "sn", "spb")
    lines.append("* snb = NAND(q, qd), sp = not snb")
    lines += nand2("XA", "snb", "q", "qd", "am") + inv("XA3", "sp", "snb")
    lines.append("* sdn = NOR(x0, qdd), sdp = not sdn")
    lines += nor2("XE", "sdn", "x0", "qdd", "em") + inv("XE3", "sdp", "sdn")
    lines += ["* stage A: p2b and p2 from phi2 through one and two inverters (skew well under 1 ns",
              "* against 25 ns gaps)"]
    lines += inv("XI3", "p2b", "phi2") + inv("XI4", "p2", "p2b")
    lines += ["* p2d = not p2, one inverter after p2: drives quota_nmem's dummies, which must turn on",
              "* after the NMOS switches (driven by p2) have turned off; the PMOS switches (p2b) turn",
              "* off before their dummies (p2) turn on by the same chain"]
    lines += inv("XI7", "p2d", "p2")
    lines += ["* d = dump and not p1: it rises as p1 falls, before the steering joins the feedback to",
              "* the summing node, and falls as p1 rises, after the steering has taken the feedback off",
              "* in the next phi1, so the feedback switches (d, db) never change over while a memory's",
              "* current flows through them. db = NAND(dump, p1b), d = not db"]
    lines += nand2("XD", "db", "dump", "p1b", "dm") + inv("XI6", "d", "db")
    lines.append(".ends quota_clk")
    return "\n".join(lines) + "\n"


def main():
    OUT.write_text(HEADER + body())
    print(f"wrote {OUT.relative_to(OUT.parent.parent)}")


if __name__ == "__main__":
    main()
