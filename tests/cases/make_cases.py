"""Writes the synthetic bench records of tests/cases/ (listed in README.md there).

Each record is what a bench deck writes with wrdata (set wr_singlescale,
set wr_vecnames): the vector names on the first line, then one row per time
point.  Waveforms are piecewise linear: phi1, phi2 and dump as the decks'
PULSE sources (5 ns edges), the output y = iop - ion of an integrator whose
sample values Y(m) are given per clock, and CM error and idd profiles
with known figures.  Rows are about 2 ns apart around every corner and 50 ns
apart elsewhere, so linear interpolation of a record is exact.

This script keeps its own clock definitions (from the PULSE parameters) rather
than importing quota.measure, so the cases check the measurement code.

    python3 tests/cases/make_cases.py [OUTDIR]      (default: this folder)
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_frame_cases import write_all as write_frame_cases  # noqa: E402

UA = 1e-6
NA = 1e-9
NS = 1e-9
US = 1e-6

VDD = 1.8
VCM = 0.9
ICM = 10 * UA       # common-mode output current: iop = ICM + y/2, ion = ICM - y/2
EDGE = 5 * NS       # PULSE rise and fall times
GLITCH = 0.3 * UA   # output glitch from 2 ns before the phi2 fall to 20 ns after
COARSE = 50 * NS
FINE = 2 * NS
R_IN = 8e3        # summing-node resistance a side in the leak cases


@dataclass(frozen=True)
class Clocking:
    """PULSE(0 vdd TD 5n 5n PW PER) of phi1 and phi2."""

    period: float
    td1: float
    td2: float
    width: float

    def pulse(self, td, m):
        """Corners (t, v) of the pulse of clock m."""
        t0 = m * self.period + td
        return [(t0, 0.0), (t0 + EDGE, VDD), (t0 + EDGE + self.width, VDD),
                (t0 + 2 * EDGE + self.width, 0.0)]

    def phi1_mid(self, m):
        return m * self.period + self.td1 + EDGE + self.width / 2

    def phi1_rise50(self, m):
        return m * self.period + self.td1 + EDGE / 2

    def phi2_mid(self, m):
        return m * self.period + self.td2 + EDGE + self.width / 2

    def phi2_fall50(self, m):
        return m * self.period + self.td2 + 1.5 * EDGE + self.width


CLK_1MHZ = Clocking(1 * US, 60 * NS, 560 * NS, 432.5 * NS)
CLK_2MHZ = Clocking(0.5 * US, 60 * NS, 310 * NS, 182.5 * NS)


def pwl(points):
    """Sort corner points and drop repeated times."""
    points = sorted(points)
    return [p for k, p in enumerate(points) if k == 0 or p[0] > points[k - 1][0]]


def phase(clk, td, clocks):
    return pwl([(0.0, 0.0)] + [p for m in range(clocks) for p in clk.pulse(td, m)])


def dump_wave(clk, dump_clocks, clocks):
    """High from mid-phi1 of each dump clock to mid-phi1 of the next clock."""
    points = [(0.0, 0.0)]
    for m in dump_clocks:
        rise, fall = clk.phi1_mid(m), clk.phi1_mid(m + 1)
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0)]
    return pwl(points)


def held_wave(clk, values, glitch=0.0):
    """Held value of clock m = values[m]: moves from values[m-1] between
    phi1's rise and mid-phi2 of clock m, holds to the end of phi2, and
    glitches by `glitch` around the phi2 fall."""
    points = [(0.0, values[0])]
    for m, value in enumerate(values):
        if m > 0:
            points.append((clk.phi1_rise50(m), values[m - 1]))
        points.append((clk.phi2_mid(m), value))
        if glitch:
            fall = clk.phi2_fall50(m)
            points += [(fall - 2 * NS, value), (fall - 1 * NS, value + glitch),
                       (fall + 15 * NS, value + glitch), (fall + 20 * NS, value)]
    return pwl(points)


def bumps(items, width=50 * NS):
    """Triangles (centre, peak) of half-width `width`, zero elsewhere."""
    points = [(0.0, 0.0)]
    for centre, peak in items:
        points += [(centre - width, 0.0), (centre, peak), (centre + width, 0.0)]
    return pwl(points)


def steps(levels):
    """Piecewise constant: (start, value) pairs, 2 ns ramps centred on each start."""
    points = [(0.0, levels[0][1])]
    for k in range(1, len(levels)):
        t, value = levels[k]
        points += [(t - 1 * NS, levels[k - 1][1]), (t + 1 * NS, value)]
    return pwl(points)


def add(a, b, scale=1.0):
    """Corners of wave a + scale * wave b."""
    times = sorted({t for t, _ in a} | {t for t, _ in b})
    return pwl([(t, np.interp(t, *zip(*a)) + scale * np.interp(t, *zip(*b))) for t in times])


def constant(value):
    return [(0.0, value)]


def grid(waves, stop):
    stop = round(stop, 13)
    corners = {t for wave in waves for t, _ in wave}
    points = [np.arange(0.0, stop, COARSE), [stop]]
    points += [[t - FINE, t, t + FINE] for t in corners]
    t = np.round(np.concatenate(points), 13)
    return np.unique(t[(t >= 0) & (t <= stop)])


def render(columns, stop):
    """Lines of the named waves on a common time grid, wrdata style."""
    t = grid(columns.values(), stop)
    data = [t] + [np.interp(t, *zip(*wave)) for wave in columns.values()]
    lines = [" ".join(["time", *columns]) + "\n"]
    lines += [" ".join([f"{row[0]:.9e}"] + [f"{v:.7e}" for v in row[1:]]) + "\n"
              for row in zip(*data)]
    return lines


def bench(clk, schedule, y, y_glitch=GLITCH):
    """phi1, phi2, dump, iop, ion of a schedule [(dump, x), ...] and samples y."""
    n = len(schedule)
    out = held_wave(clk, y, y_glitch)
    return {
        "phi1": phase(clk, clk.td1, n),
        "phi2": phase(clk, clk.td2, n),
        "dump": dump_wave(clk, [m for m, (d, _) in enumerate(schedule) if d], n),
        "iop": add(constant(ICM), out, 0.5),
        "ion": add(constant(ICM), out, -0.5),
    }


def cm_columns(profile, vdiff=2e-3):
    return {"vinp": add(constant(VCM + vdiff), profile),
            "vinn": add(constant(VCM - vdiff), profile),
            "vcm": constant(VCM)}


# ------------------------------------------------------------------ schedules

D, I = (True, 0.0), (False, 0.0)
STEP = [D] + [(False, 1 * UA)] * 8 + [I]
GAIN = [D] + [(False, 1 * UA)] * 8 + [D] + [(False, -1 * UA)] * 8 + [I]
LEAK_A = [D] + [(False, 1 * UA)] * 8 + [I] * 51
LEAK_B = [D] + [I] * 3
LIN_X = np.linspace(-1.25, 1.25, 9) * UA
LINEARITY = [c for x in LIN_X for c in [(True, x)] + [(False, x)] * 7] + [I]
OFFSET = [D] + [I] * 3
SUPPLY = [D] + [I] * 5
DRIFT = [(True, 8 * UA)] + [I] * 5 + [D] + [I] * 5 + [D, I, D, I]
OVERRANGE = [D] + [(False, 1.875 * UA)] * 8 + [(True, 1 * UA)] + [(False, 1 * UA)] * 2 + [I]

def stop(clk, schedule):
    return len(schedule) * clk.period


# ---------------------------------------------------------------------- cases

def step_case(increments, residual):
    """Step record: Y(1) = residual, then the given 8 increments."""
    y = [2.5 * UA, residual]
    for inc in increments:
        y.append(y[-1] + inc)
    return bench(CLK_1MHZ, STEP, y)


def step_cases():
    return {
        # gain 0.98 per clock: incr_err_pct 2.0
        "step_gain098": step_case([0.98 * UA] * 8, 3 * NA),
        # worst increment first: 3.0 %
        "step_worst_first": step_case([0.97 * UA] + [0.99 * UA] * 7, -4 * NA),
        # worst increment last: 2.5 %
        "step_worst_last": step_case([0.995 * UA] * 7 + [1.025 * UA], 1.5 * NA),
    }


def gain_case(clk, plus, minus, residues, cm_bumps):
    """Gain record with Y(9) = plus, Y(18) = minus, Y(1) and Y(10) = residues (what each
    dump leaves) and CM bumps (centre, peak)."""
    cols = bench(clk, GAIN, gain_y(plus, minus, *residues))
    cols.update(cm_columns(bumps(cm_bumps)))
    return cols


def gain_y(plus, minus, first, second):
    """Gain samples: Y(1) = first, Y(10) = second, Y(9) = plus, Y(18) = minus, evenly
    per clock in between."""
    y = [-1 * UA, first] + [first + (plus - first) * k / 8 for k in range(1, 9)]
    y += [second] + [second + (minus - second) * k / 8 for k in range(1, 9)]
    return y


def leak_cases():
    common = [0.5 * UA] + [2 * NA * (m - 1) for m in range(1, 60)]         # 2 nA per clock
    ramp = [0.0, 0.0] + [k * UA for k in range(1, 9)]                       # S(9) = 8 uA
    steady = ramp + [8 * UA - 5 * NA * (m - 9) for m in range(10, 60)]     # -5 nA per clock
    last_step = ramp + [8 * UA - 2 * NA * (m - 9) for m in range(10, 59)]  # -2 nA per clock
    last_step += [last_step[-1] + 600 * NA]                                # Y(58) to Y(59)
    samples = {
        "leak_a": [c + s for c, s in zip(common, steady)],
        "leak_last_step": [c + s for c, s in zip(common, last_step)],
        "leak_b": common[:len(LEAK_B)],
    }
    cases = {}
    for name, y in samples.items():
        cols = bench(CLK_1MHZ, LEAK_B if name == "leak_b" else LEAK_A, y)

        # summing nodes: each side moves by R_IN times its own current y/2, so the
        # differential voltage is R_IN * y (r_in_kohm = 8.0)
        out = held_wave(CLK_1MHZ, y, GLITCH)
        cols.update({"vinp": add(constant(VCM), out, R_IN / 2),
                     "vinn": add(constant(VCM), out, -R_IN / 2),
                     "vcm": constant(VCM)})
        cases[name] = cols
    return cases


def linearity_case(bent, bend, headroom, worst_last):
    """Finals 0.99 * 8 x_i + 20 nA, point `bent` moved by `bend`; two device margins
    (hr_* columns) whose least value at the two full-scale samples is `headroom` (V),
    found at the last full-scale sample if `worst_last`, else at the first. One device
    dips lower at mid-scale, away from those samples, and must not count."""
    y = [0.7 * UA]
    for i, x in enumerate(LIN_X):
        final = 0.99 * 8 * x + 20 * NA + (bend if i == bent else 0.0)
        y += [final * k / 8 for k in range(1, 9)]
    cols = bench(CLK_1MHZ, LINEARITY, y)
    first_end = CLK_1MHZ.phi2_fall50(8) - 5 * NS
    last_end = CLK_1MHZ.phi2_fall50(len(LINEARITY) - 1) - 5 * NS
    mid = CLK_1MHZ.phi2_fall50(36) - 5 * NS
    at_first, at_last = (headroom + 0.02, headroom) if worst_last else (headroom, headroom + 0.02)
    cols["hr_a"] = pwl([(0.0, 0.3), (first_end - 20 * NS, 0.3), (first_end, at_first),
                        (first_end + 20 * NS, 0.3), (mid - 20 * NS, 0.3), (mid, headroom - 0.1),
                        (mid + 20 * NS, 0.3)])
    cols["hr_b"] = pwl([(0.0, 0.25), (last_end - 20 * NS, 0.25), (last_end, at_last),
                        (last_end + 20 * NS, 0.25)])
    return cols


def offset_case(first, offset, alternation):
    """Y(0) = 1.2 uA (the sum before the dump), Y(1) = first (what the dump left), then 2
    increments, offset + alternation and offset - alternation, as stage A's role swap makes
    them under mismatch. A fit over the last 4 samples, as the bench read them before,
    takes in the dump's own step."""
    y = [1.2 * UA, first]
    for k in range(2):
        y.append(y[-1] + offset + (alternation if k % 2 == 0 else -alternation))
    return bench(CLK_1MHZ, OFFSET, y)


def drift_case(first, loaded, empty, frames, cm_peaks):
    """Drift record: Y(1) = 8 uA loaded by the first dump, a first-clock step `first`, then
    4 clocks alternating about `loaded` per clock (+-2 nA, as stage A's alternating roles
    make it); Y(7) = 10 nA left by the second dump, 30 nA more at Y(8), then 4 clocks
    alternating about `empty` per clock. Reading over an odd number of clocks, or from the
    dump's own sample, gives another figure. `frames` gives Y(13), Y(14) and Y(15) of the
    two short frames after the third and fourth dumps; the summing-node common mode has a
    bump at each (time, peak) of `cm_peaks`."""
    y = [0.6 * UA, 8 * UA, 8 * UA + first]
    for k in range(4):
        y.append(y[-1] + loaded + (2 * NA if k % 2 == 0 else -2 * NA))
    y += [10 * NA, 40 * NA]
    for k in range(4):
        y.append(y[-1] + empty + (2 * NA if k % 2 == 0 else -2 * NA))
    y += list(frames)
    columns = bench(CLK_1MHZ, DRIFT, y)
    columns.update(cm_columns(bumps(cm_peaks)))
    return columns


def overrange_case():
    """Y(1) = 0, 8 increments of 0.99 * 1.875 uA to Y(9) = 14.85 uA; the second dump loads
    1 uA and leaves Y(10) = 1.03 uA; increments of 0.98 and 1.01 uA after it."""
    y = [0.5 * UA, 0.0] + [0.99 * 1.875 * UA * k for k in range(1, 9)]
    y += [1.03 * UA, 2.01 * UA, 3.02 * UA]
    return bench(CLK_1MHZ, OVERRANGE, y)


def supply_case():
    """idd: 150 uA to 1.55 us, 80 uA to 5 us, 90 uA after, plus 40 uA while phi1 is high.
    Mean over clocks 2..5: (3 * 80 + 90) / 4 + 40 * 0.4375 = 100.0 uA."""
    cols = bench(CLK_1MHZ, SUPPLY, [0.4 * UA] + [0.0] * 5)
    base = steps([(0.0, 150 * UA), (1.55 * US, 80 * UA), (5.0 * US, 90 * UA)])
    phi1 = cols["phi1"]
    cols["idd"] = add(base, [(t, v * 40 * UA / VDD) for t, v in phi1])
    return cols


def failure_cases():
    """Step records broken one way each; all must be refused."""
    clk, y = CLK_1MHZ, [2.5 * UA, 0.0] + [k * UA for k in range(1, 9)]
    good = bench(clk, STEP, y)
    good.update(cm_columns(constant(1e-3)))      # so that the leak bench can read it too
    cases = {}

    cases["fail_swapped_phases"] = dict(good, phi1=good["phi2"], phi2=good["phi1"])
    cases["fail_no_dump"] = dict(good, dump=constant(0.0))
    cases["fail_dump_clock1"] = dict(good, dump=dump_wave(clk, [1], len(STEP)))
    cases["fail_extra_dump"] = dict(good, dump=dump_wave(clk, [0, 5], len(STEP)))
    wide = Clocking(clk.period, clk.td1, clk.td1 + clk.width, clk.width)
    cases["fail_overlap"] = dict(good, phi2=phase(wide, wide.td2, len(STEP)))
    early = Clocking(clk.period, clk.td1, clk.td2 - 15 * NS, clk.width + 5 * NS)
    cases["fail_early_phi2"] = dict(good, phi2=phase(early, early.td2, len(STEP)))
    cases["fail_no_phi2"] = dict(good, phi2=constant(0.0))
    cases["fail_missing_column"] = {k: v for k, v in good.items() if k != "ion"}
    return good, cases


def write_all(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)

    def put(name, lines):
        (outdir / f"{name}.txt").write_text("".join(lines))

    def put_case(name, cols, clk, schedule):
        put(name, render(cols, stop(clk, schedule)))

    for name, cols in step_cases().items():
        put_case(name, cols, CLK_1MHZ, STEP)
    # CM: the worst bump inside the second dump clock and the clock after it counts;
    # a larger one in the first (start) dump clock and one just after the window do not.
    # Dump residue: the start state left by the first dump is far larger than what the
    # second dump leaves, so a reading of the wrong dump cannot pass.
    # gain_asym: worst in the dump clock (-14 mV at 9.6 us): cm_excursion_mv 14.0;
    # Y(1) = 2 uA, Y(10) = 7 nA: dump_out_na 7.0
    put_case("gain_asym", gain_case(CLK_1MHZ, 8.1 * UA, -7.7 * UA, (2 * UA, 7 * NA),
                                    [(0.4 * US, -150e-3), (9.6 * US, -14e-3),
                                     (10.5 * US, 6e-3), (11.3 * US, 40e-3)]), CLK_1MHZ, GAIN)
    # gain2m_asym (0.5 us clocks): worst in the clock after the dump (-13 mV at 5.2 us):
    # cm_excursion_mv 13.0; Y(1) = -1.5 uA, Y(10) = -5 nA: dump_out_na 5.0
    put_case("gain2m_asym", gain_case(CLK_2MHZ, 7.8 * UA, -7.9 * UA, (-1.5 * UA, -5 * NA),
                                      [(0.2 * US, 100e-3), (4.7 * US, 5e-3),
                                       (5.2 * US, -13e-3), (5.8 * US, 30e-3)]), CLK_2MHZ, GAIN)
    # leak_a: drift_ua 0.250 from Y(9) to Y(59)
    # leak_last_step: drift_ua 0.502 at Y(59), only 0.098 one clock earlier
    leak = leak_cases()
    put_case("leak_a", leak["leak_a"], CLK_1MHZ, LEAK_A)
    put_case("leak_last_step", leak["leak_last_step"], CLK_1MHZ, LEAK_A)
    put_case("leak_b", leak["leak_b"], CLK_1MHZ, LEAK_B)
    # run B cut at 3.5 us, half a clock short
    put("fail_truncated_b", render(leak["leak_b"], 3.5 * US))
    put_case("linearity_bend_low", linearity_case(1, -50 * NA, 0.12, False), CLK_1MHZ, LINEARITY)
    put_case("linearity_bend_high", linearity_case(7, 30 * NA, 0.08, True), CLK_1MHZ, LINEARITY)
    # offset_pos: +3 nA a clock with +-40 nA alternating: per_cycle_na 3.0, alternation_na 40.0
    # offset_neg: -2.5 nA a clock with -+25 nA alternating: per_cycle_na -2.5, alternation_na -25.0
    put_case("offset_pos", offset_case(40 * NA, 3 * NA, 40 * NA), CLK_1MHZ, OFFSET)
    put_case("offset_neg", offset_case(-6 * NA, -2.5 * NA, -25 * NA), CLK_1MHZ, OFFSET)
    put_case("supply", supply_case(), CLK_1MHZ, SUPPLY)
    # overrange: peak_ua 14.85, dump_err_na 30.0, incr_err_pct 2.0
    put_case("overrange", overrange_case(), CLK_1MHZ, OVERRANGE)
    # drift_loss: -5 nA a clock at 8 uA against +1 at 0: leak_ua 0.300; Y(8) = 40 nA
    # against Y(14) = 22 nA: dump_residue_na 18.0; Y(15) = 14 nA: odd_term_na 3.0; worst
    # common mode in clocks 6 and 7 -30 mV at 6.6 us (the larger bumps at the start and at
    # the later dumps lie outside): cm_excursion_mv 30.0
    # drift_gain: +2 nA a clock at 8 uA against -1 at 0: leak_ua 0.150; Y(14) = 25 nA:
    # dump_residue_na 15.0; Y(15) = -7.5 nA: odd_term_na -20.0; cm_excursion_mv 12.0
    put_case("drift_loss", drift_case(50 * NA, -5 * NA, 1 * NA, (5 * NA, 22 * NA, 14 * NA),
                                      [(0.4 * US, 80e-3), (6.6 * US, -30e-3), (7.5 * US, 10e-3),
                                       (12.6 * US, 60e-3)]), CLK_1MHZ, DRIFT)
    put_case("drift_gain", drift_case(-30 * NA, 2 * NA, -1 * NA, (-20 * NA, 25 * NA, -7.5 * NA),
                                      [(0.4 * US, -80e-3), (7.3 * US, 12e-3), (8.6 * US, 40e-3),
                                       (14.6 * US, -60e-3)]), CLK_1MHZ, DRIFT)
    # the frame and startup benches' records come from their own script
    write_frame_cases(outdir)

    good, cases = failure_cases()
    for name, cols in cases.items():
        put_case(name, cols, CLK_1MHZ, STEP)
    # one clock too many
    extra = bench(CLK_1MHZ, STEP + [I], [2.5 * UA, 0.0] + [k * UA for k in range(1, 10)])
    extra.update(cm_columns(constant(1e-3)))
    put_case("fail_extra_clock", extra, CLK_1MHZ, STEP + [I])
    # cut at 9.5 us, half a clock short
    put("fail_truncated", render(good, 9.5 * US))

    # text-level damage to a good step record
    lines = render(good, stop(CLK_1MHZ, STEP))
    put("fail_no_header", lines[1:])
    put("fail_garbled", lines[:100] + [lines[100].replace("e-0", "e-O", 1)] + lines[101:])
    put("fail_short_row", lines[:200] + [" ".join(lines[200].split()[:4]) + "\n"] + lines[201:])
    put("fail_time_order", lines[:300] + [lines[301], lines[300]] + lines[302:])
    put("fail_empty", [])


if __name__ == "__main__":
    write_all(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
