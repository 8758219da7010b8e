"""Writes the synthetic records of the frame and startup benches in tests/cases/ (frame_*.txt,
powerup_*.txt; listed in README.md there).

Each record is what benches/frame.sp or benches/startup.sp writes with wrdata: phi1, phi2,
dump and done at the pins (vddl levels, 0.2 ns edges), the held output y = iop - ion, the
input x, the supply, p1 and p2 inside the cell, and for startup the supply current idd.
Clocks are the sequencer's at 1 MHz (phi1 over master periods 0-6, phi2 over 8-14 of 62.5 ns);
frames of 1, 2, 5 and 1 clocks as the harness gives them. Waveforms are piecewise linear, with
a row at every corner, so linear interpolation of a record is exact.

This script keeps its own timing rather than importing quota.frame, so the cases check it.

    python3 tests/cases/make_frame_cases.py [OUTDIR]      (default: this folder)
"""

import sys
from pathlib import Path

import numpy as np

UA, NA, NS, US = 1e-6, 1e-9, 1e-9, 1e-6
VDDL, VDD = 1.2, 3.3
ICM = 10 * UA
EDGE = 0.2 * NS
TM = 62.5 * NS           # master period
PERIOD = 16 * TM
FRAMES = (1, 2, 5, 1)     # the harness's table; the last frame only starts
X = [0.25 * UA * c for c in (-3, 2, 5, -4, 1, 3, -5, 0, 2, 4)]   # one code a clock


def ramp(t0, t1, level):
    """(t, v) corners of a pulse at `level` from t0 to t1 with EDGE ramps."""
    return [(t0, 0.0), (t0 + EDGE, level), (t1, level), (t1 + EDGE, 0.0)]


def record(start, clocks, errors, stop, gap=TM, p_level=VDD, early_pulses=0, idd=None,
           supply_ramp=False):
    """Columns of a run whose first clock starts at `start`; `errors` are the held sums'
    errors at done, frame by frame; `gap` is the non-overlap of p1 and p2 inside the cell."""
    starts = np.cumsum((0,) + FRAMES)[:len(FRAMES)]
    corners = {name: [] for name in ("phi1", "phi2", "dump", "done", "p1", "p2")}
    for m in range(clocks):
        t0 = start + m * PERIOD
        corners["phi1"] += ramp(t0, t0 + 7 * TM, VDDL)
        corners["phi2"] += ramp(t0 + 8 * TM, t0 + 15 * TM, VDDL)
        corners["p1"] += ramp(t0 + 2 * NS, t0 + 7 * TM + 2 * NS, p_level)
        corners["p2"] += ramp(t0 + 7 * TM + 2 * NS + gap, t0 + 15 * TM + 2 * NS, p_level)
        if m in starts[1:]:
            corners["done"] += ramp(t0 + 8 * TM, t0 + 12 * TM, VDDL)
    # dump from master period 1 of each frame's first clock to period 1 of the next clock
    high = sorted(set(int(s) for s in starts if s < clocks))
    spans, k = [], 0
    while k < len(high):
        first = high[k]
        while k + 1 < len(high) and high[k + 1] == high[k] + 1:
            k += 1
        spans.append((first, high[k] + 1))
        k += 1
    for first, after in spans:
        corners["dump"] += ramp(start + first * PERIOD + TM, start + after * PERIOD + TM, VDDL)
    for k in range(early_pulses):
        t0 = start / 2 + k * 100 * NS
        corners["p1"] += ramp(t0, t0 + 20 * NS, p_level)

    # input: x of clock m from the middle of its phi1 to the middle of the next
    x_corners = [(0.0, 0.0)]
    for m in range(clocks):
        t = start + m * PERIOD + 3.5 * TM
        x_corners += [(t, x_corners[-1][1]), (t + EDGE, X[m])]
    # held output: the frame's sum plus its error from done to the end of that clock's phi2,
    # the running sum elsewhere (what the cell shows is not read there)
    y_corners = [(0.0, 0.0)]
    frame = 0
    for m in range(clocks):
        t0 = start + m * PERIOD
        if m in starts[1:]:
            first = int(starts[frame])
            held = sum(X[first:m]) + errors[frame]
            y_corners += [(t0 + 8 * TM, y_corners[-1][1]), (t0 + 8 * TM + EDGE, held),
                          (t0 + 15 * TM, held), (t0 + 15 * TM + EDGE, 0.0)]
            frame += 1
    columns = {}
    times = set([0.0, stop])
    for name, c in list(corners.items()) + [("x", x_corners), ("y", y_corners)]:
        times |= {t for t, _ in c}
    if idd is not None:
        times |= {t for t, _ in idd}
    times = np.array(sorted(t for t in times if t <= stop))
    for name, c in corners.items():
        c = sorted(c)
        columns[name] = np.interp(times, [0.0] + [t for t, _ in c], [0.0] + [v for _, v in c])
    for name, c in (("x", x_corners), ("y", y_corners)):
        columns[name] = np.interp(times, [t for t, _ in c], [v for _, v in c])
    y = columns.pop("y")
    columns["iop"], columns["ion"] = ICM + y / 2, ICM - y / 2
    columns["supply"] = (np.minimum(times / (5 * US), 1.0) * VDD if supply_ramp
                         else np.full_like(times, VDD))
    if idd is not None:
        columns["idd"] = np.interp(times, *zip(*idd))
    return times, columns


def write(path, times, columns, names):
    with open(path, "w") as f:
        f.write(" ".join(f"{n:<17}" for n in ["time"] + names) + "\n")
        for k, t in enumerate(times):
            f.write(" ".join(f"{v: .10e}" for v in [t] + [columns[n][k] for n in names]) + "\n")


FRAME_NAMES = ["phi1", "phi2", "dump", "done", "iop", "ion", "x", "supply", "p1", "p2"]
FRAME_START = 104 * NS
FRAME_STOP = FRAME_START + 8 * PERIOD + 8 * TM + 77 * NS
STARTUP_START = 8.064 * US
STARTUP_STOP = STARTUP_START + PERIOD + 8 * TM + 80 * NS


def idd_profile(peak):
    """idd: 40 uA, a 0.5 us step to `peak` at 2 us (the ramp), 100 uA from 5 us on."""
    return [(0.0, 40 * UA), (2 * US, 40 * UA), (2 * US + EDGE, peak), (2.5 * US, peak),
            (2.5 * US + EDGE, 40 * UA), (5 * US, 100 * UA), (STARTUP_STOP, 100 * UA)]


def cases():
    frame = lambda errors, **kw: record(FRAME_START, 9, errors, FRAME_STOP, **kw)
    startup = lambda errors, **kw: record(STARTUP_START, 2, errors, STARTUP_STOP,
                                          supply_ramp=True, **kw)
    return {
        # errors +4, -7 and +2 nA, gap 62.5 ns: err_na 7, frames 3, gap_ns 62.5
        "frame_ok": (frame([4 * NA, -7 * NA, 2 * NA]), FRAME_NAMES),
        # the 5-clock frame 150 nA off, p2 rising 30 ns after p1 falls: err_na 150, gap_ns 30
        "frame_bad": (frame([4 * NA, -7 * NA, 150 * NA], gap=30 * NS), FRAME_NAMES),
        # the record stops before the third done: refused
        "frame_short": (record(FRAME_START, 4, [0, 0, 0], FRAME_START + 3 * PERIOD
                               + 9 * TM), FRAME_NAMES),
        # the first frame 3 nA off, idd at most 300 uA: settled at its done + 40 ns
        "powerup_ok": (startup([3 * NA], idd=idd_profile(300 * UA)),
                       FRAME_NAMES + ["idd"]),
        # the first frame 150 nA off, 600 uA through the ramp, three p1 pulses before the
        # clocks: not settled within the record
        "powerup_bad": (startup([150 * NA], idd=idd_profile(600 * UA),
                                early_pulses=3), FRAME_NAMES + ["idd"]),
    }


def write_all(outdir):
    for name, ((times, columns), names) in cases().items():
        write(Path(outdir) / f"{name}.txt", times, columns, names)


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent)
