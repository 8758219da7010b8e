#!/usr/bin/env python3
"""Writes the transient bench decks of quota-accumulator from the schedules in quota/measure.py.

The decks share their surroundings (supplies, reference, clocks through 100 ohm, input sources with
1 Gohm and 100 fF, the next cell as the load) and differ in their schedule, so they are typed out
here from the same schedules that the measurement code checks. Run `python3 benches/make_benches.py`
from the project's root after changing a schedule; the decks it writes say so in their first lines.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from quota import measure  # noqa: E402

EDGE = 5e-9          # clock, dump and input edges
TMAX = 20e-9         # largest time step: the held intervals need no finer one (doc/cpu.md)
TAIL = 10e-9         # the run goes this far past the schedule's end (the last phi2 falls 2.5 ns after it)


def _t(seconds):
    return f"{seconds * 1e9:.4f}n"


def clocks(timing, scale="{vdd}"):
    """PULSE sources whose 50 % crossings are the timing's."""
    t = timing
    width = t.phi1_fall - t.phi1_rise - EDGE
    return (f"Vph1 ph1s 0 PULSE(0 {scale} {_t(t.phi1_rise - EDGE / 2)} {_t(EDGE)} {_t(EDGE)} {_t(width)} {_t(t.period)})\n"
            f"Vph2 ph2s 0 PULSE(0 {scale} {_t(t.phi2_rise - EDGE / 2)} {_t(EDGE)} {_t(EDGE)} {_t(width)} {_t(t.period)})\n")


def mid_phi1(timing, m):
    return m * timing.period + (timing.phi1_rise + timing.phi1_fall) / 2


def pwl(points):
    """A PWL list from (time, value) steps, each taking EDGE."""
    text, last = ["0 0"], "0"
    for time, value in points:
        text.append(f"{_t(time - EDGE / 2)} {last} {_t(time + EDGE / 2)} {value}")
        last = value
    return "PWL(" + " ".join(text) + ")"


def dump_pwl(schedule, level="{vdd}"):
    steps, high = [], False
    for m, clock in enumerate(schedule.clocks):
        if clock.dump != high:
            steps.append((mid_phi1(schedule.timing, m), level if clock.dump else "0"))
            high = clock.dump
    if high:
        steps.append((mid_phi1(schedule.timing, len(schedule.clocks)), "0"))
    return pwl(steps)


def input_pwl(schedule, sign, scale=""):
    steps, now = [], 0.0
    for m, clock in enumerate(schedule.clocks):
        if clock.x != now:
            steps.append((mid_phi1(schedule.timing, m), f"{{{scale}{sign * clock.x / 2:.6g}}}"))
            now = clock.x
    return pwl(steps)


HOLD_IC = """* The hold nodes have no DC path while both phases are low at t = 0: start them near their
* quiescent values (N memories near vbn, P memories near vbp); the first dump sets the state measured.
* Stage A's parity latch starts with A reading: a latch left to the operating point can sit at
* its metastable point, and with mismatch the operating point then fails to converge.
"""


def hold_ic(scale=""):
    lines = []
    for side in "ab":
        cell = "xdut.xcell"
        lines.append(f".ic v({cell}.xnm{side}.ga)={{{scale}0.85}} v({cell}.xnm{side}.gb)={{{scale}0.85}}"
                     f" v({cell}.xpm{side}.ga)={{{scale}(vdd-0.9)}} v({cell}.xpm{side}.gb)={{{scale}(vdd-0.9)}}")
        lines.append(f".ic v({cell}.xno{side}.h)={{{scale}0.85}} v({cell}.xpo{side}.h)={{{scale}(vdd-0.9)}}")
    clk = "xdut.xcell.xclk"
    lines.append(f".ic v({clk}.par)=0 v({clk}.ps)={{{scale}vdd}} v({clk}.pm)=0 v({clk}.pmb)={{{scale}vdd}}")
    return HOLD_IC + "\n".join(lines) + "\n"


def surroundings(schedule, xscale="", ramp=False):
    """Supplies, reference, clocks, dump and input of one cell, and the next cell as its load."""
    supply = ("Vdd vdd 0 PWL(0 {vdd*(1-ramp)} 5u {vdd})\nVdd2 vdd2 0 PWL(0 {vdd*(1-ramp)} 5u {vdd})\n"
              "Vref vref 0 PWL(0 {vdd*(1-ramp)} 5u {vdd})\n"
              "Iref vref iref PWL(0 {5u*(1-ramp)} 5u 5u)\nIref2 vref iref2 PWL(0 {5u*(1-ramp)} 5u 5u)\n") if ramp else (
              "Vdd vdd 0 {vdd}\nVdd2 vdd2 0 {vdd}\nVref vref 0 {vdd}\nIref vref iref 5u\nIref2 vref iref2 5u\n")
    drive = clocks(schedule.timing) + f"Vdmp dmps 0 {dump_pwl(schedule)}\n"
    if ramp:
        drive = ("* the clock generator's own supply is up: the clocks run at full level from t = 0\n"
                 "* (they reach only inverter gates in quota_clk)\n" + drive)
    return f"""* cell supply (its current is the supply figure), the next cell's supply, and the reference
* (5 uA into each iref pin, from a supply of its own: the reference is not counted in idd)
{supply}* clocks and dump through 100 ohm, 5 ns edges
{drive}Rph1 ph1s phi1 100
Rph2 ph2s phi2 100
Rdmp dmps dump 100
* input: +x/2 into inp and -x/2 into inn, from sources with 1 Gohm and 100 fF beside them
Iinp 0 inp {input_pwl(schedule, +1, xscale)}
Iinn 0 inn {input_pwl(schedule, -1, xscale)}
Rsp inp 0 1G
Rsn inn 0 1G
Csp inp 0 100f
Csn inn 0 100f
XDUT vdd 0 iref inp inn outp outn phi1 phi2 dump quota_accu
* the next cell's input stage: its summing nodes load the outputs through 0 V sources
* that read them
Vop outp nxp 0
Von outn nxn 0
XNXT vdd2 0 iref2 nxp nxn quota_next
"""


VECTORS = """let phi1 = v(phi1)
let phi2 = v(phi2)
let dump = v(dump)
let iop = i(vop)
let ion = i(von)
let vinp = v(inp)
let vinn = v(inn)
let vcm = v(xdut.vcm)
let idd = -i(vdd)
"""
COLUMNS = "phi1 phi2 dump iop ion vinp vinn vcm idd"
# the run's analysis time and step count in its log, for the table of run cost (doc/cpu.md);
# ngspice in batch prints no elapsed time
RUSAGE = "rusage elapsed time traniter tranpoints\n"
# only what the records need is kept in memory
SAVE = ".save v(phi1) v(phi2) v(dump) i(vop) i(von) v(inp) v(inn) v(xdut.vcm) i(vdd)\n"


def head(name, what, schedule_text):
    return f"""quota-accumulator {name} bench: {what}
* Generated by benches/make_benches.py from the schedule in quota/measure.py; do not edit by hand.
* Schedule: {schedule_text}
* Clock timing as quota/measure.py states it; 5 ns edges through 100 ohm.
.include ../cells/quota_accu.spice
.include ../cells/quota_cell.spice
.include quota_next.spice
.param vdd=3.3
"""


def _swap(text, old, new):
    """text with its first `old` replaced by `new`; a deck derived from another must not
    silently come out unchanged when the text it edits has moved."""
    if old not in text:
        raise ValueError(f"derived deck: {old!r} not found")
    return text.replace(old, new, 1)


def headroom_devices():
    """(vector name, device path) of the memory, core and cascode devices whose margin beyond
    Vdsat the linearity bench records (design review R3). Judged: every memory and copy with its
    cascode, the core pairs and the floating pairs' sources with their cascodes. Not judged:
    the cascode inside a high-swing diode (stage A's reader), whose drain is the memory's own
    gate: near the class-AB low side its current falls toward cut-off, its gate voltage with
    it, and it leaves saturation by construction while the diode still sets the memory's
    current. Memory A reads in the phi2 of every clock an even number of clocks after a dump
    (quota_clk's parity), B in the others. Both full-scale samples are taken LINEARITY_CLOCKS
    (8) clocks after their frame's dump, where A reads and B copies, so the copy's cascode
    (xbc) is judged and the reader's (xac) is not."""
    copy_cascode = "xbc" if measure.LINEARITY_CLOCKS % 2 == 0 else "xac"
    kinds = {"nmos": [], "pmos": []}
    core = "xdut.xcell.xcore"
    kinds["nmos"] += [f"{core}.{d}" for d in ("xna", "xnb", "xsna1", "xsna2", "xsnb1", "xsnb2")]
    kinds["pmos"] += [f"{core}.{d}" for d in ("xpa", "xpb", "xspa1", "xspa2", "xspb1", "xspb2")]
    for side in "ab":
        cell = "xdut.xcell"
        kinds["nmos"] += [f"{cell}.xnm{side}.{d}" for d in ("xa", "xb", copy_cascode)]
        kinds["pmos"] += [f"{cell}.xpm{side}.{d}" for d in ("xa", "xb", copy_cascode)]
        kinds["nmos"] += [f"{cell}.xno{side}.{d}" for d in ("xm", "xo", "xe", "xmc", "xoc", "xec")]
        kinds["pmos"] += [f"{cell}.xpo{side}.{d}" for d in ("xm", "xo", "xe", "xmc", "xoc", "xec")]
    return [("hr_" + path.replace("xdut.xcell.", "").replace(".", "_"), f"@n.{path}.nsg13_hv_{kind}")
            for kind, paths in kinds.items() for path in paths]


def headroom_lines():
    """.save and let lines: each device's |vds| - |vdss| in V."""
    devices = headroom_devices()
    save = ".save " + " ".join(f"{dev}[vds] {dev}[vdss]" for _, dev in devices) + "\n"
    lets = "".join(f"let {name} = abs({dev}[vds]) - abs({dev}[vdss])\n" for name, dev in devices)
    return save, lets, " ".join(name for name, _ in devices)


def one_run(name, what, schedule, text, tstep, headroom=False):
    stop = schedule.stop_time + TAIL
    save, lets, names = headroom_lines() if headroom else ("", "", "")
    if headroom:
        save = ("* each memory, core and cascode device's drain-source voltage beyond its saturation\n"
                "* voltage, for the headroom figure at the +-10 uA points (design review R3)\n" + save)
    return (head(name, what, text) + surroundings(schedule) + hold_ic()
            + SAVE + save + f".tran {_t(tstep)} {_t(stop)} 0 {_t(TMAX)}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            + VECTORS + lets + f"wrdata record.txt {COLUMNS} {names}".rstrip() + "\n" + RUSAGE + ".endc\n.end\n")


def leak_deck():
    a, b = measure.schedules("leak")
    stop = a.stop_time + TAIL
    return (head("leak", "change of the held output over 50 zero-input clocks, less a zero-input run",
                 "run A: dump, 8 clocks of +1 uA, 51 clocks of 0; run B: the same with x = 0")
            + ".param xon=1\n" + surroundings(a, "xon*") + hold_ic()
            + SAVE + f".tran {_t(5e-9)} {_t(stop)} 0 {_t(TMAX)}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n" + VECTORS
            + f"wrdata recA.txt {COLUMNS}\n" + RUSAGE + "alterparam xon=0\nreset\nrun\n" + VECTORS
            + f"wrdata recB.txt {COLUMNS}\n" + RUSAGE + ".endc\n.end\n")


# hold-node capacitance of each memory type at tt, from the noise bench's AC admittance at
# the held gate (quota_nmem 157 fF, quota_pmem 165 fF, quota_nout 462 fF, quota_pout 486 fF:
# the gates on the node, the switches' junctions and the wire load); the hold-spread decks
# add or take 10 % of it, as the drawn blocks' wiring may
HOLD_CAP = {"nm": (157e-15, ("ga", "gb")), "pm": (165e-15, ("ga", "gb")),
            "no": (462e-15, ("h",)), "po": (486e-15, ("h",))}


def hold_spread_deck(sign):
    """The leak deck with every hold node of the cell 10 % larger (sign +1) or smaller (-1)."""
    lines = [f"* hold nodes {'10 % larger' if sign > 0 else '10 % smaller'}: "
             "a capacitor of a tenth of each node's own beside it"]
    for block, (cap, nodes) in HOLD_CAP.items():
        for side in "ab":
            for node in nodes:
                lines.append(f"Chs{block}{side}{node} xdut.xcell.x{block}{side}.{node} 0 "
                             f"{sign * 0.1 * cap * 1e15:.1f}f")
    deck = leak_deck().replace("quota-accumulator leak bench:",
                               f"quota-accumulator leak bench, hold nodes {'+' if sign > 0 else '-'}10 %:", 1)
    return deck.replace("XDUT vdd 0 iref", "\n".join(lines) + "\nXDUT vdd 0 iref", 1)


STARTUP_CLOCKS, STARTUP_DUMP = 12, 5


def startup_deck():
    sched, _ = measure.schedules("startup", STARTUP_CLOCKS, STARTUP_DUMP)
    stop = sched.stop_time + TAIL
    return (head("startup", "supply and reference ramp from 0 in 5 us with the clocks running",
                 f"{STARTUP_CLOCKS} clocks; dump at clock {STARTUP_DUMP} (vdd is past 90 % from 4.5 us), "
                 f"+1 uA at clock {STARTUP_DUMP + 1}; run R ramps, run N starts from the operating point")
            + ".param ramp=1\n" + surroundings(sched, ramp=True)
            + "* hold nodes start at zero with the supply (run R), near their quiescent values in run N\n"
            + hold_ic("(1-ramp)*")
            + "* the largest step stays at the 5 ns print step: with 20 ns, the operating point of a\n"
            + "* cold corner was lost on the supply ramp ('timestep too small' at iref, sf_cold)\n"
            + SAVE + f".tran {_t(5e-9)} {_t(stop)}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n" + VECTORS
            + "let icore = i(v.xdut.xcell.vta)\n"
            + f"wrdata recR.txt {COLUMNS} icore\n" + RUSAGE + "alterparam ramp=0\nreset\n"
            + "* run N has no ramp to cross: the 20 ns largest step of the other benches\n"
            + f"tran {_t(5e-9)} {_t(stop)} 0 {_t(TMAX)}\n" + VECTORS
            + "let icore = i(v.xdut.xcell.vta)\n"
            + f"wrdata recN.txt {COLUMNS} icore\n" + RUSAGE + ".endc\n.end\n").replace(
                ".save v(phi1)", ".save i(v.xdut.xcell.vta) v(phi1)", 1)


DECKS = {
    "step": lambda: one_run("step", "the whole cell integrating a known step", measure.schedules("step")[0],
                            "dump (x = 0), 8 clocks of +1 uA, one clock of 0", 2e-9),
    "gain": lambda: one_run("gain", "half of (8 clocks of +1 uA minus 8 clocks of -1 uA) against 8 uA",
                            measure.schedules("gain")[0],
                            "dump, 8 clocks of +1 uA, dump, 8 clocks of -1 uA, one clock of 0", 2e-9),
    "gain2m": lambda: one_run("gain2m", "the gain record at a 2 MHz clock", measure.schedules("gain2m")[0],
                              "as gain, at T = 0.5 us with phases of 3/8 T and gaps of 1/8 T", 2e-9),
    "linearity": lambda: one_run("linearity", "nine inputs from -1.25 to +1.25 uA for 8 clocks each",
                                 measure.schedules("linearity")[0],
                                 "for each of nine x from -1.25 to +1.25 uA a frame of 8 clocks: a dump that loads x, "
                                 "7 clocks of x; then one clock of 0",
                                 5e-9, headroom=True),
    "offset": lambda: one_run("offset", "per-cycle offset with zero input (one mismatch sample a run)",
                              measure.schedules("offset")[0], "dump, 3 clocks of 0", 2e-9),
    "supply": lambda: one_run("supply", "mean supply current over whole clocks of a transient",
                              measure.schedules("supply")[0], "dump, 5 clocks of 0", 2e-9),
    "drift": lambda: one_run("drift", "the drift of a held 8 uA against that of a held 0 (leak under mismatch)",
                             measure.schedules("drift")[0],
                             "dump loading 8 uA, 5 clocks of 0; dump loading 0, 5 clocks of 0; one clock of 0", 2e-9),
    "leak": leak_deck,
    "startup": startup_deck,
}


WHOLE_LOAD = """* the next cell whole: a second quota_accu whose summing nodes load the outputs through 0 V
* sources that read them; its dump is held high and its outputs rest on a mid-supply source
Vop outp nxp 0
Von outn nxn 0
XNXT vdd2 0 iref2 nxp nxn nxo1 nxo2 phi1 phi2 vdd2 quota_accu
Vnx1 nxo1 0 {vdd/2}
Vnx2 nxo2 0 {vdd/2}
"""


def whole_load(deck):
    """A deck with a whole second quota_accu as the load in place of the next cell's input stage,
    for the comparison of the two loads (make load-check). Its hold nodes and parity start as the
    cell's own."""
    start = deck.index("* the next cell's input stage")
    end = deck.index("XNXT vdd2 0 iref2 nxp nxn quota_next\n") + len("XNXT vdd2 0 iref2 nxp nxn quota_next\n")
    deck = deck[:start] + WHOLE_LOAD + deck[end:]
    deck = deck.replace(".include quota_next.spice\n", "")
    extra = [line.replace("xdut.", "xnxt.") for line in deck.splitlines() if line.startswith(".ic v(xdut.")]
    marker = deck.index(".save ")
    return deck[:marker] + "\n".join(extra) + "\n" + deck[marker:]


SWEEP_DECKS = {
    "step_whole_load": lambda: whole_load(DECKS["step"]()).replace(
        "quota-accumulator step bench:", "quota-accumulator step bench, whole next cell as the load:", 1),
    "leak_whole_load": lambda: whole_load(leak_deck()).replace(
        "quota-accumulator leak bench:", "quota-accumulator leak bench, whole next cell as the load:", 1),
    "leak_10meg": lambda: _swap(_swap(_swap(
        leak_deck(), "quota-accumulator leak bench:", "quota-accumulator leak bench, 10 Mohm sources (design review R1):"),
        "from sources with 1 Gohm and 100 fF beside them", "from sources with 10 Mohm and 100 fF beside them"),
        "Rsp inp 0 1G\nRsn inn 0 1G", "Rsp inp 0 10Meg\nRsn inn 0 10Meg"),
    "overrange": lambda: one_run("overrange", "the cell driven to 150 % of full scale and dumped",
                                 measure.schedules("overrange")[0],
                                 "dump, 8 clocks of +1.875 uA (a sum of 15 uA); a dump loading 1 uA, "
                                 "2 clocks of 1 uA; one clock of 0", 2e-9),
    "leak_hold_up": lambda: hold_spread_deck(+1),
    "leak_hold_down": lambda: hold_spread_deck(-1),
}


def main():
    for name, make in DECKS.items():
        (ROOT / "benches" / f"{name}.sp").write_text(make())
    for name, make in SWEEP_DECKS.items():
        (ROOT / "sweeps" / f"{name}.sp").write_text(make().replace(".include quota_next.spice", ".include ../benches/quota_next.spice"))
    print(f"wrote {len(DECKS)} decks in benches/ and {len(SWEEP_DECKS)} in sweeps/")


if __name__ == "__main__":
    main()
