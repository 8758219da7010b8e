#!/usr/bin/env python3
"""Writes the transient bench decks of quota-accumulator from the schedules in quota/measure.py.

The decks share their surroundings (supplies, reference, clocks through 10 kohm and 50 fF, input sources with
1 Gohm and 100 fF, the next cell as the load) and differ in their schedule, so they are typed out
here from the same schedules that the measurement code checks. Run `python3 benches/make_benches.py`
from the project's root after changing a schedule; the decks it writes say so in their first lines.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from quota import measure  # noqa: E402

EDGE = 5e-9          # input edges
CLOCK_EDGE = 0.2e-9  # phase and dump source edges, before the 10 kohm and 50 fF to the pins
TMAX = 20e-9         # largest time step: the held intervals need no finer one (doc/cpu.md)
LEAK_TMAX = 5e-9     # the leak and drift benches: 20 ns read the leak 0.011 uA low at ff, 3.6 V, -40 C (doc/design-notes.md, 40)
TAIL = 10e-9         # the run goes this far past the schedule's end (the last phi2 falls 2.5 ns after it)


def _t(seconds):
    return f"{seconds * 1e9:.4f}n"


def clocks(schedule, scale="{vddl}"):
    """PWL sources of phi1 and phi2, one pulse a clock of the schedule, whose 50 % crossings
    are the timing's. PWL, not PULSE: with PULSE phases the level shifters' runs stopped on
    'timestep too small' at the very start of a ramp (doc/design-notes.md 38)."""
    lines, continued = [], "\n+ "   # a step a line
    for name, node, (rise, fall) in (("Vph1", "ph1s", (0, 1)), ("Vph2", "ph2s", (2, 3))):
        steps = []
        for m in range(len(schedule)):
            edges = schedule.timing.edges(m)
            steps += [(edges[rise], scale), (edges[fall], "0")]
        lines.append(f"{name} {node} 0 {pwl(steps, CLOCK_EDGE, continued)}\n")
    return "".join(lines)


def mid_phi1(timing, m):
    return m * timing.period + (timing.phi1_rise + timing.phi1_fall) / 2


def pwl(points, edge=EDGE, sep=" "):
    """A PWL list from (time, value) steps, each taking `edge`."""
    text, last = ["0 0"], "0"
    for time, value in points:
        text.append(f"{_t(time - edge / 2)} {last} {_t(time + edge / 2)} {value}")
        last = value
    return "PWL(" + sep.join(text) + ")"


def dump_pwl(schedule, level="{vddl}"):
    steps, high = [], False
    for m, clock in enumerate(schedule.clocks):
        if clock.dump != high:
            steps.append((mid_phi1(schedule.timing, m), level if clock.dump else "0"))
            high = clock.dump
    if high:
        steps.append((mid_phi1(schedule.timing, len(schedule.clocks)), "0"))
    return pwl(steps, CLOCK_EDGE)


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


def surroundings(schedule, xscale=""):
    """Supplies, reference, clocks, dump and input of one cell, and the next cell as its load."""
    supply = ("Vdd vdd 0 {vdd}\nVdd2 vdd2 0 {vdd}\nVddl vddl 0 {vddl}\nVref vref 0 {vdd}\n"
              "Iref vref iref 5u\nIref2 vref iref2 5u\n")
    drive = clocks(schedule) + f"Vdmp dmps 0 {dump_pwl(schedule)}\n"
    return f"""* cell supply (its current is the supply figure), the next cell's supply, the sequencer's
* supply vddl, and the reference (5 uA into each iref pin, from a supply of its own: the
* reference is not counted in idd)
{supply}* clocks and dump at vddl levels, 0.2 ns source edges through 10 kohm into 50 fF at each pin
* (0.5 ns): a weak core-cell output into its wire and the level shifter's input. Runs with
* PULSE phases, or with ramps straight at the level shifters' inputs, stopped on 'timestep
* too small' at the start of a ramp (doc/design-notes.md 38)
{drive}Rph1 ph1s phi1 10k
Rph2 ph2s phi2 10k
Rdmp dmps dump 10k
Cph1 phi1 0 50f
Cph2 phi2 0 50f
Cdmp dump 0 50f
* input: +x/2 into inp and -x/2 into inn, from sources with 1 Gohm and 100 fF beside them
Iinp 0 inp {input_pwl(schedule, +1, xscale)}
Iinn 0 inn {input_pwl(schedule, -1, xscale)}
Rsp inp 0 1G
Rsn inn 0 1G
Csp inp 0 100f
Csn inn 0 100f
XDUT vdd vddl 0 iref inp inn outp outn phi1 phi2 dump quota_accu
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
* Clock timing as quota/measure.py states it; 0.2 ns edges through 10 kohm into 50 fF.
.include ../cells/quota_accu.spice
.include ../cells/quota_cell.spice
.include quota_next.spice
.param vdd=3.3
.param vddl=1.2
"""


def _swap(text, old, new):
    """text with its first `old` replaced by `new`; a deck derived from another must not
    silently come out unchanged when the text it edits has moved."""
    if old not in text:
        raise ValueError(f"derived deck: {old!r} not found")
    return text.replace(old, new, 1)


# The drawn blocks are simulated from their extracted netlists, whose devices Magic names
# afresh, so their devices' margins come from replicas (below); stage B and the servo are
# schematics, and their devices are read by name.
DRAWN = {"xcore": "quota_core", "xnma": "quota_nmem", "xnmb": "quota_nmem",
         "xpma": "quota_pmem", "xpmb": "quota_pmem"}


def judged_devices():
    """(record column, instance path, block cell, device) of every device whose margin beyond
    Vdsat the linearity bench records (design review R3). Judged: every memory and copy with
    its cascode, the core pairs and the floating pairs' sources with their cascodes. Not
    judged: the cascode inside a high-swing diode (stage A's reader), whose drain is the
    memory's own gate: near the class-AB low side its current falls toward cut-off, its gate
    voltage with it, and it leaves saturation by construction while the diode still sets the
    memory's current. Memory A reads in the phi2 of every clock an even number of clocks after
    a dump (quota_clk's parity), B in the others. Both full-scale samples are taken
    LINEARITY_CLOCKS (8) clocks after their frame's dump, where A reads and B copies, so the
    copy's cascode (xbc) is judged and the reader's (xac) is not."""
    copy_cascode = "xbc" if measure.LINEARITY_CLOCKS % 2 == 0 else "xac"
    found = [("xcore", d) for d in ("xna", "xnb", "xsna1", "xsna2", "xsnb1", "xsnb2",
                                     "xpa", "xpb", "xspa1", "xspa2", "xspb1", "xspb2")]
    for side in "ab":
        found += [(f"xnm{side}", d) for d in ("xa", "xb", copy_cascode)]
        found += [(f"xpm{side}", d) for d in ("xa", "xb", copy_cascode)]
        found += [(f"xno{side}", d) for d in ("xm", "xo", "xe", "xmc", "xoc", "xec")]
        found += [(f"xpo{side}", d) for d in ("xm", "xo", "xe", "xmc", "xoc", "xec")]
    return [(f"hr_{inst}_{dev}", inst, dev) for inst, dev in found]


def read_subckts():
    """name -> (ports, {instance: (nets, cell or model, parameters)}) from cells/*.spice."""
    subckts = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        name = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, ports, body = words[1], words[2:], {}
                subckts[name] = (ports, body)
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                plain = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                body[words[0].lower()] = (plain[:-1], plain[-1], params)
    return subckts


def bench_net(subckts, inst, net):
    """The bench's name for net `net` of the block instance xdut.xcell.`inst`: up through the
    ports of quota_cell and quota_accu to the bench (where vss is node 0)."""
    levels = [("xdut.xcell." + inst, "quota_cell", inst), ("xdut.xcell", "quota_accu", "xcell")]
    cell = subckts["quota_cell"][1][inst][1]
    ports = subckts[cell][0]
    for path, parent, child in levels:
        if net not in ports:
            return f"{path}.{net}"
        nets = subckts[parent][1][child][0]
        net = nets[ports.index(net)]
        ports = subckts[parent][0]
    if net not in ports:
        return f"xdut.{net}"
    outer = "vdd vddl 0 iref inp inn outp outn phi1 phi2 dump".split()
    return outer[ports.index(net)]


def replicas():
    """(record column, replica name, device kind, [bench net of d, g, s, b], parameters) for each
    judged device of a drawn block."""
    subckts = read_subckts()
    found = []
    for k, (column, inst, dev) in enumerate(judged_devices()):
        if inst not in DRAWN:
            continue
        nets, model, params = subckts[DRAWN[inst]][1][dev]
        size = " ".join(f"{key}={params[key]}" for key in ("w", "l", "ng") if key in params)
        found.append((column, f"xhr{k}", model, [bench_net(subckts, inst, n) for n in nets], size))
    return found


def headroom_lines(schedule):
    """Deck lines for the headroom columns, each a device's |vds| - |vdss| in V at the two
    full-scale sample instants: (replica devices and their sources, .save line, control lines,
    column names).
    A device of a block still drawn as a schematic is read by name through the transient. A
    drawn block's device is represented by a replica of its size on four sources of its own,
    apart from the cell: after the transient each source is set to the voltage that the drawn
    device's terminal had at the sample instant (linear between the two time points about it)
    and an operating point gives the replica's vds and vdss. The replicas take no part in the
    transient, whose solution they cannot disturb."""
    ends = [d + measure.LINEARITY_CLOCKS for d in schedule.dump_clocks]
    instants = [schedule.timing.edges(m)[3] - measure.SAMPLE_LEAD for m in (ends[0], ends[-1])]
    named = [(column, f"@n.xdut.xcell.{inst}.{dev}.nsg13_hv_{'pmos' if inst.startswith('xpo') else 'nmos'}")
             for column, inst, dev in judged_devices() if inst not in DRAWN]
    reps = replicas()
    nets = sorted({n for *_, terms, _ in reps for n in terms if n != "0"})
    devices = "".join(
        f"V{name}{t} {name}{t} 0 0\n" for _, name, _, _, _ in reps for t in "dgsb") + "".join(
        f"{name} {name}d {name}g {name}s {name}b {model} {size} pre_layout=0\n"
        for _, name, model, _, size in reps)
    save = (".save " + " ".join(f"{dev}[vds] {dev}[vdss]" for _, dev in named) + "\n"
            + ".save " + " ".join(f"v({n})" for n in nets) + "\n")
    lines = "".join(f"let {column} = abs({dev}[vds]) - abs({dev}[vdss])\n" for column, dev in named)
    # The replicas' operating points need no cell: its supplies and references go to 0 first.
    # With them up, the cell's DC solution (hold nodes loose, three level-shifter latches)
    # failed at the cold corners, gmin and source stepping included (doc/design-notes.md 38).
    lines += ("* the cell unpowered for the replicas' operating points\n"
              + "".join(f"alter {src} dc=0\n" for src in ("vdd", "vdd2", "vddl", "vref", "iref", "iref2")))
    for j, t in enumerate(instants):
        lines += (f"* the drawn devices' terminals at the sample instant {_t(t)} ({'first' if j == 0 else 'last'} full-scale point)\n"
                  f"setplot tran1\nlet hk = time ge {_t(t)}\nlet hi1 = length(time) - mean(hk) * length(time)\n"
                  f"let hi0 = hi1 - 1\nlet hw = ({_t(t)} - time[hi0]) / (time[hi1] - time[hi0])\n")
        for _, name, _, terms, _ in reps:
            for t_name, net in zip("dgsb", terms):
                value = "0" if net == "0" else f"v({net})[hi0] + (v({net})[hi1] - v({net})[hi0]) * hw"
                lines += f"let hv = {value}\nalter v{name}{t_name} dc = $&hv\n"
        lines += "op\n"
        for column, name, model, _, _ in reps:
            dev = f"@n.{name}.n{model}"
            lines += f"let {column}_{j} = abs({dev}[vds]) - abs({dev}[vdss])\n"
    # back in the transient's plot, each replica's column holds the first instant's margin
    # before the midpoint between the instants and the last one's after it
    mid = (instants[0] + instants[1]) / 2
    lines += "setplot tran1\n"
    for column, *_ in reps:
        lines += f"let {column} = op1.{column}_0 + (op2.{column}_1 - op1.{column}_0) * (time gt {_t(mid)})\n"
    names = " ".join([c for c, _ in named] + [c for c, *_ in reps])
    return devices, save, lines, names


def one_run(name, what, schedule, text, tstep, headroom=False, tmax=TMAX):
    stop = schedule.stop_time + TAIL
    devices, save, lets, names = headroom_lines(schedule) if headroom else ("", "", "", "")
    if headroom:
        devices = ("* headroom replicas: one device of the size of each judged device of a drawn block, on\n"
                   "* sources of its own, set after the transient (design review R3)\n" + devices)
        save = ("* each memory, core and cascode device's drain-source voltage beyond its saturation\n"
                "* voltage, for the headroom figure at the +-10 uA points (design review R3)\n" + save)
    return (head(name, what, text) + surroundings(schedule) + hold_ic() + devices
            + SAVE + save + f".tran {_t(tstep)} {_t(stop)} 0 {_t(tmax)}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            + VECTORS + lets + f"wrdata record.txt {COLUMNS} {names}".rstrip() + "\n" + RUSAGE + ".endc\n.end\n")


def leak_deck():
    a, b = measure.schedules("leak")
    stop = a.stop_time + TAIL
    return (head("leak", "change of the held output over 50 zero-input clocks, less a zero-input run",
                 f"run A: dump, 8 clocks of +1 uA, 51 clocks of 0; run B: dump, {len(b) - 1} clocks of 0, "
                 f"its drift from Y({measure.LEAK_REF_START}) over {measure.LEAK_REF_CLOCKS} clocks scaled to 50")
            + ".param xon=1\n" + surroundings(a, "xon*") + hold_ic()
            + SAVE + f".tran {_t(5e-9)} {_t(stop)} 0 {_t(LEAK_TMAX)}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n" + VECTORS
            + f"wrdata recA.txt {COLUMNS}\n" + RUSAGE + "alterparam xon=0\nreset\n"
            + f"tran {_t(5e-9)} {_t(b.stop_time + TAIL)} 0 {_t(LEAK_TMAX)}\n" + VECTORS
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
    return _swap(deck, "XDUT vdd vddl 0 iref", "\n".join(lines) + "\nXDUT vdd vddl 0 iref")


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
    "drift": lambda: one_run("drift", "the drift of a held 8 uA against that of a held 0 (leak under mismatch), and what a dump leaves",
                             measure.schedules("drift")[0],
                             "dump loading 8 uA, 5 clocks of 0; dump loading 0, 5 clocks of 0; dump, one clock of 0; "
                             "dump, one clock of 0", 2e-9, tmax=LEAK_TMAX),
    "leak": leak_deck,
}


WHOLE_LOAD = """* the next cell whole: a second quota_accu whose summing nodes load the outputs through 0 V
* sources that read them; its dump is held high (at vddl) and its outputs rest on a
* mid-supply source
Vop outp nxp 0
Von outn nxn 0
XNXT vdd2 vddl 0 iref2 nxp nxn nxo1 nxo2 phi1 phi2 vddl quota_accu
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
