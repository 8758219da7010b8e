#!/usr/bin/env python3
"""Types out cells/quota_clk.spice, a netlist of inverters and two-input gates.

Every gate of quota_clk is an inverter, a NAND2, a NOR2, a transmission gate or a keeper, so its
device lines are typed out here from a list of gates; the comments, which carry the reasons, are
kept here too. Run `python3 cells/make_clk.py` from the project's root after changing a gate;
`make check-decks` compares the committed netlist with this script's output.
"""
import pathlib

OUT = pathlib.Path(__file__).resolve().parent / "quota_clk.spice"

# N W1, P W2 (hv minimum lengths 0.45 and 0.4 um); the role drives' delay stages at L 2 um
N_MIN, P_MIN, L_DELAY = 0.45, 0.4, 2
# latch keepers
L_KEEP = 4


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


def inv(name, out, inp, delay=False, wn=1, wp=2):
    ln, lp = (L_DELAY, L_DELAY) if delay else (N_MIN, P_MIN)
    return [device(f"{name}N", out, inp, "vss", "nmos", wn, ln),
            device(f"{name}P", out, inp, "vdd", "pmos", wp, lp)]


def step(name, out, inp, ln, lp):
    """Delay-chain inverter: its NMOS sets the step on one edge of phi1, its PMOS on the other."""
    return [device(f"{name}N", out, inp, "vss", "nmos", 1, ln),
            device(f"{name}P", out, inp, "vdd", "pmos", 2, lp)]


def nor2(name, out, a, b, mid):
    """Series PMOS twice as wide."""
    return [device(f"{name}NA", out, a, "vss", "nmos", 1, N_MIN),
            device(f"{name}NB", out, b, "vss", "nmos", 1, N_MIN),
            device(f"{name}PA", mid, a, "vdd", "pmos", 4, P_MIN),
            device(f"{name}PB", out, b, mid, "pmos", 4, P_MIN)]


def gate_pass(name, a, b, on_n, on_p):
    """Transmission gate between a and b: NMOS driven by on_n, PMOS by on_p."""
    return [device(f"{name}N", a, on_n, b, "nmos", 1, N_MIN),
            device(f"{name}P", a, on_p, b, "pmos", 2, P_MIN)]


def keeper(name, out, inp):
    """Weak inverter that holds a latch node against leakage; any transmission gate overrides it."""
    return [device(f"{name}N", out, inp, "vss", "nmos", 0.5, L_KEEP),
            device(f"{name}P", out, inp, "vdd", "pmos", 0.5, L_KEEP)]


def nand2(name, out, a, b, mid, lp=P_MIN):
    """Series NMOS twice as wide."""
    return [device(f"{name}NA", mid, a, "vss", "nmos", 2, N_MIN),
            device(f"{name}NB", out, b, mid, "nmos", 2, N_MIN),
            device(f"{name}PA", out, a, "vdd", "pmos", 2, lp),
            device(f"{name}PB", out, b, "vdd", "pmos", 2, lp)]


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
"""


def body():
    lines = ["* x0 = phi1 buffered"]
    lines += inv("XI0", "x0b", "phi1") + inv("XI1", "x0", "x0b")
    lines += ["* delay chain. x1 and x3 come from long-channel inverters, x2 from a minimum one",
              "* after x2b. Each step's NMOS and PMOS set its delay on the two edges of phi1 apart",
              "* (about 2 ns at tt): XD1 sd to s at the start and p1 to sb at the end, XD2 s to",
              "* sb and sb to s, XD3 sb to p1 and s to sd"]
    lines += step("XD1", "x1", "x0b", 6.6, 2.5)
    lines += step("XD2", "x2b", "x1", 3.4, 1.9) + inv("XI2", "x2", "x2b")
    lines += step("XD3", "x3", "x2b", 3.5, 3.4)
    lines += ["* p1b = NAND(x0, x3) with its PMOS at L 2, p1 = not p1b, 0.9/1.8 wide. The track",
              "* switches' charge injection, and so the loop gain (design notes 9 and 13), depends on",
              "* how p1b rises and p1 falls at the end of phi1: these sizes keep both edges near",
              "* those of the earlier drive (p1b 1.9 ns, p1 0.55 ns from 10 to 90 % at tt)"]
    lines += nand2("XP", "p1b", "x0", "x3", "p1m", lp=L_DELAY) + inv("XP3", "p1", "p1b", wn=0.9, wp=1.8)
    lines.append("* snb = NAND(x1, x2), sp = not snb")
    lines += nand2("XA", "snb", "x1", "x2", "am") + inv("XA3", "sp", "snb")
    lines.append("* spb = NOR(x1, x2), sn = not spb")
    lines += nor2("XR", "spb", "x1", "x2", "rm") + inv("XR3", "sn", "spb")
    lines.append("* sdn = NOR(x0, x3), sdp = not sdn")
    lines += nor2("XE", "sdn", "x0", "x3", "em") + inv("XE3", "sdp", "sdn")
    lines += ["* stage A: p2b and p2 from phi2 through one and two inverters (skew well under 1 ns",
              "* against the 62.5 ns gaps of quota_seq's phases)"]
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
    lines += ["* parity: a master latch open while p1 is high and a slave open while p2 is high,",
              "* so the two never pass together (62.5 ns gaps) and the loop cannot race. The next",
              "* parity is NOR(par, dump): it toggles every clock and is 0 (A reads) after a dump clock.",
              "* Static latches (weak keepers at L 4) hold the parity through a whole clock at 85 C"]
    lines += nor2("XPN", "pnext", "par", "dump", "pnm")
    lines += gate_pass("XPM", "pnext", "pm", "p1", "p1b") + inv("XPM1", "pmb", "pm") + keeper("XPMK", "pm", "pmb")
    lines += gate_pass("XPS", "pmb", "ps", "p2", "p2b") + inv("XPS1", "par", "ps") + keeper("XPSK", "ps", "par")
    lines += ["* role drives: rna and rnb are never high together, roa and rob never low together,",
              "* each change 2 ns apart (two delay inverters in each feedback). Switches joining a",
              "* memory to its core branch make before they break and those joining it to o break",
              "* before they make, for both switch types: a core branch is never left open and never",
              "* joined to stage B's dummy reader"]
    lines += nor2("XNA", "rna", "par", "rnbd", "nam") + nor2("XNB", "rnb", "ps", "rnad", "nbm")
    lines += inv("XNA1", "rnad1", "rna", delay=True) + inv("XNA2", "rnad", "rnad1", delay=True)
    lines += inv("XNB1", "rnbd1", "rnb", delay=True) + inv("XNB2", "rnbd", "rnbd1", delay=True)
    lines += inv("XOA", "roa", "rnb") + inv("XOB", "rob", "rna")
    lines.append(".ends quota_clk")
    return "\n".join(lines) + "\n"


def main():
    OUT.write_text(HEADER + body())
    print(f"wrote {OUT.relative_to(OUT.parent.parent)}")


if __name__ == "__main__":
    main()
