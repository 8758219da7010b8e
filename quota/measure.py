"""Figures of the quota-accumulator transient benches.

Each bench deck writes its record with ngspice `wrdata` (set wr_singlescale,
set wr_vecnames): a first line of vector names, `time` first, then one row of
numbers per time point.  This module checks a record against the bench's clock
schedule (phases, dump, length) and computes the bench's figures:

    python3 -m quota.measure BENCH RECORD [RECORD2] [--clocks N --dump-clock D]

prints one `name = value` line per figure on stdout.  A bad record raises
RecordError; the command then prints the reason on stderr, prints no figure
and exits with status 2.

Cell law: y = iop - ion is sampled at the end of each phi2 (the 50 % falling
crossing of phi2 less 5 ns).  With Y(m) the sample of clock m,
Y(m+1) = Y(m) + x(m), or Y(m+1) = x(m) when clock m is a dump clock.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UA = 1e-6

EDGE_TOL = 10e-9     # phi1 and phi2 50 % crossings against the schedule
DUMP_TOL = 20e-9     # dump 50 % crossings against mid-phi1
STOP_TOL = 1e-9      # record end against the schedule's stop time
SAMPLE_LEAD = 5e-9   # sample instant before the phi2 falling crossing



class RecordError(ValueError):
    """A record that cannot be measured: unreadable, incomplete or off its schedule."""


def _us(t):
    return f"{t * 1e6:.4f} us"


# ---------------------------------------------------------------- schedules

@dataclass(frozen=True)
class Timing:
    """Clock period and the 50 % crossings of phi1 and phi2 within a clock."""

    period: float
    phi1_rise: float
    phi1_fall: float
    phi2_rise: float
    phi2_fall: float

    def edges(self, m):
        """Scheduled (phi1 rise, phi1 fall, phi2 rise, phi2 fall) of clock m."""
        t0 = m * self.period
        return (t0 + self.phi1_rise, t0 + self.phi1_fall,
                t0 + self.phi2_rise, t0 + self.phi2_fall)


# quota_seq's clocks: phases of 7/16 T and gaps of 1/16 T at 1 MHz, 3/8 T and 1/8 T at 2 MHz
TIMING_1MHZ = Timing(1e-6, 62.5e-9, 500e-9, 562.5e-9, 1000e-9)
TIMING_2MHZ = Timing(0.5e-6, 62.5e-9, 250e-9, 312.5e-9, 500e-9)


@dataclass(frozen=True)
class Clock:
    """One clock of a schedule: dump or not, and the input current x in A."""

    dump: bool
    x: float


DUMP = Clock(True, 0.0)
IDLE = Clock(False, 0.0)


def _run(x, count):
    return [Clock(False, x)] * count


@dataclass(frozen=True)
class Schedule:
    """The clocks a record holds, in order, at a given timing."""

    clocks: tuple
    timing: Timing = TIMING_1MHZ

    def __len__(self):
        return len(self.clocks)

    @property
    def stop_time(self):
        """End of the last clock: the record must reach it."""
        return len(self.clocks) * self.timing.period

    @property
    def dump_clocks(self):
        return [m for m, clock in enumerate(self.clocks) if clock.dump]


def step_schedule():
    """Dump, 8 clocks of +1 uA, one clock of 0."""
    return Schedule(tuple([DUMP] + _run(1 * UA, 8) + [IDLE]))


def gain_schedule(timing=TIMING_1MHZ):
    """Dump, 8 clocks of +1 uA, dump, 8 clocks of -1 uA, one clock of 0."""
    return Schedule(tuple([DUMP] + _run(1 * UA, 8) + [DUMP] + _run(-1 * UA, 8) + [IDLE]),
                    timing)


def leak_schedule(x=1 * UA):
    """Dump, 8 clocks of x, 51 clocks of 0."""
    return Schedule(tuple([DUMP] + _run(x, 8) + [IDLE] * 51))


# The zero-input run B holds a sum near zero, so its drift is the per-clock offset alone,
# linear in the clock count; over an even count stage A's alternating term cancels. As on the
# offset bench, it is read over one pair of clocks after the dump clock's own step, Y(1) to
# Y(3), and scaled to A's 50 clocks.
LEAK_CLOCKS = 50
LEAK_REF_START = 1
LEAK_REF_CLOCKS = 2


def leak_reference_schedule():
    """Run B: dump, LEAK_REF_START + LEAK_REF_CLOCKS clocks of 0."""
    return Schedule(tuple([DUMP] + [IDLE] * (LEAK_REF_START + LEAK_REF_CLOCKS)))


LINEARITY_POINTS = tuple(np.linspace(-1.25, 1.25, 9) * UA)
LINEARITY_CLOCKS = 8


def linearity_schedule():
    """For each point x_i a frame of 8 clocks: a dump that loads x_i, 7 clocks of x_i; then
    one clock of 0. The dump clock is the frame's first clock, as the cell is used (a frame
    of N clocks sums N inputs, its first loaded by the dump), so each final is 8 x_i."""
    clocks = []
    for x in LINEARITY_POINTS:
        clocks += [Clock(True, x)] + _run(x, LINEARITY_CLOCKS - 1)
    return Schedule(tuple(clocks + [IDLE]))


DRIFT_LOAD = 8 * UA
DRIFT_CLOCKS = 4


def drift_schedule():
    """A dump that loads 8 uA, 5 clocks of 0; a dump that loads 0, 5 clocks of 0; a dump, one
    clock of 0; a dump, one clock of 0.

    The dump loads y = x in one clock (8 uA here, the leak row's state), so the drift of a
    held 8 uA is read over clocks 2 to 6 and that of a held 0 over clocks 8 to 12. The last
    two dumps start frames of 2 and 1 clocks of zero input after a held sum near zero, for
    the frame-start figures (design review R26)."""
    half = [Clock(True, DRIFT_LOAD)] + [IDLE] * (DRIFT_CLOCKS + 1)
    return Schedule(tuple(half + [DUMP] + [IDLE] * (DRIFT_CLOCKS + 1) + [DUMP, IDLE, DUMP, IDLE]))


OFFSET_CLOCKS = 2


def offset_schedule():
    """Dump, 3 clocks of 0: the per-cycle offset is read over clocks 2 and 3, one of each
    stage-A role."""
    return Schedule(tuple([DUMP] + [IDLE] * (OFFSET_CLOCKS + 1)))


def supply_schedule():
    """Dump, 5 clocks of 0."""
    return Schedule(tuple([DUMP] + [IDLE] * 5))


OVERRANGE_X = 1.875 * UA     # 8 clocks of it: a sum of 15 uA, 150 % of the 10 uA full scale
OVERRANGE_CLOCKS = 8


def overrange_schedule():
    """Dump, 8 clocks of 1.875 uA (a sum of 15 uA, 150 % of full scale); a dump that loads
    1 uA, 2 clocks of 1 uA; one clock of 0."""
    return Schedule(tuple([DUMP] + _run(OVERRANGE_X, OVERRANGE_CLOCKS) + [Clock(True, 1 * UA)]
                          + _run(1 * UA, 2) + [IDLE]))


BENCHES = ("step", "gain", "leak", "linearity", "offset", "supply", "gain2m", "drift", "overrange")


def schedules(bench):
    """The schedule of each record the bench takes, in command-line order."""
    if bench == "step":
        return (step_schedule(),)
    if bench == "gain":
        return (gain_schedule(),)
    if bench == "gain2m":
        return (gain_schedule(TIMING_2MHZ),)
    if bench == "leak":
        return (leak_schedule(), leak_reference_schedule())
    if bench == "linearity":
        return (linearity_schedule(),)
    if bench == "offset":
        return (offset_schedule(),)
    if bench == "supply":
        return (supply_schedule(),)
    if bench == "drift":
        return (drift_schedule(),)
    if bench == "overrange":
        return (overrange_schedule(),)
    raise ValueError(f"unknown bench '{bench}'")


# ------------------------------------------------------------------ records

class Record:
    """A wrdata record: named columns over time."""

    def __init__(self, path, columns):
        self.path = Path(path)
        self.columns = columns

    @property
    def time(self):
        return self.columns["time"]

    def __getitem__(self, name):
        try:
            return self.columns[name]
        except KeyError:
            raise RecordError(f"{self.path}: no column '{name}'") from None

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise RecordError(f"{self.path}: missing column(s) {' '.join(missing)}")

    def at(self, name, t):
        """Column `name` linearly interpolated at time(s) t."""
        return np.interp(t, self.time, self[name])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_record(path):
    """Read a wrdata record; raise RecordError if it is missing or malformed."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except (OSError, UnicodeDecodeError) as err:
        raise RecordError(f"{path}: cannot read ({err})") from None

    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")
    names = lines[0][1]
    rows = lines[1:]
    if _is_number(names[0]):
        raise RecordError(f"{path}: no header line (line {lines[0][0]} holds numbers)")
    if names[0] != "time":
        raise RecordError(f"{path}: first column is '{names[0]}', not 'time'")
    if len(set(names)) != len(names):
        raise RecordError(f"{path}: repeated column names in the header")
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows of data")

    data = np.empty((len(rows), len(names)))
    for i, (n, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{n}: {len(fields)} fields, the header has {len(names)}")
        try:
            data[i] = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{n}: non-numeric field") from None
        if not np.all(np.isfinite(data[i])):
            raise RecordError(f"{path}:{n}: non-finite value")

    backwards = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if backwards.size:
        n = rows[backwards[0] + 1][0]
        raise RecordError(f"{path}:{n}: time does not increase")
    return Record(path, {name: data[:, j] for j, name in enumerate(names)})


# ------------------------------------------------------------- clock checks

def high_intervals(t, v, threshold):
    """(rise, fall) crossings of each interval where v >= threshold, interpolated.

    rise is None when v is high at the first row, fall is None when it is high
    at the last row.
    """
    high = v >= threshold
    intervals = []
    rise = None
    for i in np.flatnonzero(high[1:] != high[:-1]):
        tc = t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        if high[i + 1]:
            rise = tc
        else:
            intervals.append((rise, tc))
    if high[-1]:
        intervals.append((rise, None))
    return intervals


@dataclass
class ClockEdges:
    """Measured 50 % crossings, one row per clock: (rise, fall) of phi1 and of phi2."""

    phi1: np.ndarray
    phi2: np.ndarray

    def mid_phi1(self, m):
        return self.phi1[m].mean()

    @property
    def sample_instants(self):
        return self.phi2[:, 1] - SAMPLE_LEAD


_PHASE_CYCLE = (("phi1", "rise"), ("phi1", "fall"), ("phi2", "rise"), ("phi2", "fall"))


def clock_edges(record, schedule):
    """Find the phi1 and phi2 crossings and check them against the schedule.

    Threshold: half of each phase's highest recorded level.  The phases must
    alternate phi1, phi2 without overlap, one pulse each per scheduled clock,
    each crossing within EDGE_TOL of the schedule.  A record that stops at the
    schedule's end while the last phi2 is still high takes that last fall at
    its scheduled instant (the 1 MHz phi2 falls 2.5 ns after the clock's end).
    """
    path, t, timing, count = record.path, record.time, schedule.timing, len(schedule)
    if t[-1] < schedule.stop_time - STOP_TOL:
        raise RecordError(f"{path}: truncated, stops at {_us(t[-1])}, "
                          f"the schedule runs to {_us(schedule.stop_time)}")

    events = []
    for name in ("phi1", "phi2"):
        v = record[name]
        found = high_intervals(t, v, v.max() / 2) if v.max() > 0 else []
        if not found:
            raise RecordError(f"{path}: {name} never goes high")
        if found[0][0] is None:
            raise RecordError(f"{path}: {name} is high at the start of the record")
        for rise, fall in found:
            events.append((rise, name, "rise"))
            if fall is not None:
                events.append((fall, name, "fall"))
    events.sort(key=lambda event: event[0])

    for k, (tc, name, kind) in enumerate(events):
        due_name, due_kind = _PHASE_CYCLE[k % 4]
        if (name, kind) == (due_name, due_kind):
            continue
        if kind == "rise" and due_kind == "fall":
            raise RecordError(f"{path}: phi1 and phi2 overlap, {name} rises at {_us(tc)} "
                              f"while {due_name} is high")
        raise RecordError(f"{path}: phases out of order, {name} {kind}s at {_us(tc)} "
                          f"where {due_name} should {due_kind}")

    times = [tc for tc, _, _ in events]
    if len(times) % 4 == 1:
        raise RecordError(f"{path}: record ends while phi1 is high")
    if len(times) % 4 == 3:
        m = len(times) // 4
        due = timing.edges(m)[3]
        if due > t[-1] + EDGE_TOL:
            raise RecordError(f"{path}: record ends at {_us(t[-1])} while phi2 of clock {m} "
                              f"is high, its fall is due at {_us(due)}")
        times.append(max(due, t[-1]))
    edges = np.array(times).reshape(-1, 4)

    if len(edges) != count:
        raise RecordError(f"{path}: {len(edges)} phi2 falling edges, the schedule has "
                          f"{count} clocks")
    labels = ("phi1 rise", "phi1 fall", "phi2 rise", "phi2 fall")
    for m, measured in enumerate(edges):
        error = measured - np.array(timing.edges(m))
        j = int(np.argmax(abs(error)))
        if abs(error[j]) > EDGE_TOL:
            raise RecordError(f"{path}: clock {m} {labels[j]} at {_us(measured[j])}, "
                              f"scheduled at {_us(timing.edges(m)[j])}")
    return ClockEdges(edges[:, :2], edges[:, 2:])


def check_dump(record, schedule, edges):
    """Check that the dump pin is high exactly over the scheduled dumps.

    A dump of clock m rises mid-phi1 of clock m and falls mid-phi1 of the clock
    after the last consecutive dump clock; both within DUMP_TOL.  Threshold:
    half of phi1's high level (the dump pin swings over the same supply).
    """
    path, t, count = record.path, record.time, len(schedule)
    found = high_intervals(t, record["dump"], record["phi1"].max() / 2)
    flags = [clock.dump for clock in schedule.clocks]

    matched = set()
    for m in range(count):
        if not flags[m] or (m > 0 and flags[m - 1]):
            continue
        last = m
        while last + 1 < count and flags[last + 1]:
            last += 1
        rise = edges.mid_phi1(m)
        fall = edges.mid_phi1(last + 1) if last + 1 < count else None
        hits = [k for k, (r, _) in enumerate(found) if r is not None and abs(r - rise) <= DUMP_TOL]
        if not hits:
            raise RecordError(f"{path}: dump of clock {m} missing, its rise is due at {_us(rise)}")
        k = hits[0]
        recorded = found[k][1]
        if fall is None and recorded is not None:
            raise RecordError(f"{path}: dump of clock {m} falls at {_us(recorded)}, "
                              f"it should stay high to the end")
        if fall is not None and (recorded is None or abs(recorded - fall) > DUMP_TOL):
            seen = "never" if recorded is None else f"at {_us(recorded)}"
            raise RecordError(f"{path}: dump of clock {m} falls {seen}, due at {_us(fall)}")
        matched.add(k)

    for k, (rise, fall) in enumerate(found):
        if k not in matched:
            start = "the start" if rise is None else _us(rise)
            raise RecordError(f"{path}: dump high from {start} where the schedule has no dump")


def check_record(record, schedule, columns):
    """Check columns, length, phases and dump; return the measured clock edges."""
    record.require(["phi1", "phi2", "dump", *columns])
    edges = clock_edges(record, schedule)
    check_dump(record, schedule, edges)
    return edges


def sample_instants(record, schedule):
    """Sample instant of each clock: phi2 50 % falling crossing less 5 ns."""
    return clock_edges(record, schedule).sample_instants


def output_samples(record, schedule):
    """Y(m) = (iop - ion) at the sample instant of each clock m, in A."""
    instants = sample_instants(record, schedule)
    return record.at("iop", instants) - record.at("ion", instants)


def _window(t, v, t0, t1):
    """Rows of (t, v) inside [t0, t1], with interpolated values at both ends."""
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw


def window_mean(t, v, t0, t1):
    """Time-weighted (trapezoid) mean of v over [t0, t1]."""
    tw, vw = _window(t, v, t0, t1)
    return np.sum(np.diff(tw) * (vw[1:] + vw[:-1])) / 2 / (t1 - t0)


def window_max_abs(t, v, t0, t1):
    """Largest |v| over [t0, t1]."""
    return np.max(np.abs(_window(t, v, t0, t1)[1]))


def cm_error(record):
    """(vinp + vinn)/2 - vcm at every row, in V."""
    return (record["vinp"] + record["vinn"]) / 2 - record["vcm"]


# ------------------------------------------------------------------ figures

def step_figures(record, schedule):
    """incr_err_pct, the worst of the 8 increments Y(k+1) - Y(k) against x(k)."""
    y = output_samples(record, schedule)
    errors = [abs((y[k + 1] - y[k]) - schedule.clocks[k].x) / schedule.clocks[k].x * 100
              for k in range(1, 9)]
    return {"incr_err_pct": max(errors)}


def gain_figures(record, schedule):
    """err_pct from the sums after 8 clocks of +1 uA, Y(9), and of -1 uA, Y(18);
    cm_excursion_mv, the largest summing-node common-mode error in the second dump clock
    d and the clock after it; dump_out_na, the held output |Y(d+1)| that dump leaves with
    zero input. The first dump starts the record from the bench's initial values, so only
    the second is a dump of a running cell."""
    y = output_samples(record, schedule)
    nominal = 8 * UA
    d = schedule.dump_clocks[1]
    period = schedule.timing.period
    return {
        "err_pct": abs((y[9] - y[18]) / 2 - nominal) / nominal * 100,
        "cm_excursion_mv": window_max_abs(record.time, cm_error(record),
                                          d * period, (d + 2) * period) * 1e3,
        "dump_out_na": abs(y[d + 1]) * 1e9,
    }


def leak_figures(record_a, schedule_a, record_b, schedule_b):
    """drift_ua: change of yA from Y(9) to Y(59), over the 50 zero-input clocks, less the
    zero-input run's change over LEAK_REF_CLOCKS from Y(LEAK_REF_START) scaled to 50;
    r_in_kohm."""
    ya = output_samples(record_a, schedule_a)
    yb = output_samples(record_b, schedule_b)
    start, ref = LEAK_REF_START, LEAK_REF_START + LEAK_REF_CLOCKS
    # r_in a side: the summing nodes' differential voltage over the differential
    # current fed back into them, run A at Y(9) against run B at its last sample, where
    # it holds a sum near zero (design review R1)
    at = sample_instants(record_a, schedule_a)[9], sample_instants(record_b, schedule_b)[ref]
    vd = [r.at("vinp", t) - r.at("vinn", t) for r, t in zip((record_a, record_b), at)]
    return {"drift_ua": abs((ya[9 + LEAK_CLOCKS] - ya[9])
                            - (yb[ref] - yb[start]) * LEAK_CLOCKS / LEAK_REF_CLOCKS) * 1e6,
            "r_in_kohm": abs((vd[0] - vd[1]) / (ya[9] - yb[ref])) / 1e3}


def drift_figures(record, schedule):
    """leak_ua: the drift of a held 8 uA less that of a held 0, over DRIFT_CLOCKS clocks (an
    even number, so that stage A's alternating roles cancel), scaled to the leak row's 50
    clocks; drift_8ua_na and drift_0_na, the two drifts a clock.

    Frame start (design review R26): a zero-input frame of N clocks holds what its dump left,
    N per-clock offsets o and, for odd N, one term a of stage A's alternating offset. The
    frame after the dump of the running 8 uA and the frame after the dump of a sum near zero
    are both read after 2 clocks, so dump_residue_na, their difference, holds only what the
    dumps left. odd_term_na is a = Y(N = 1) - Y(N = 2) / 2 of the last two frames;
    cm_excursion_mv the largest summing-node common-mode error in the clock of the 8 uA
    dump and the clock after it."""
    y = output_samples(record, schedule)
    first, second, empty_dump, single = schedule.dump_clocks
    loaded = (y[first + 2 + DRIFT_CLOCKS] - y[first + 2]) / DRIFT_CLOCKS
    empty = (y[second + 2 + DRIFT_CLOCKS] - y[second + 2]) / DRIFT_CLOCKS
    period = schedule.timing.period
    return {"leak_ua": abs(loaded - empty) * 50 * 1e6,
            "drift_8ua_na": loaded * 1e9,
            "drift_0_na": empty * 1e9,
            "dump_residue_na": abs(y[second + 2] - y[empty_dump + 2]) * 1e9,
            "odd_term_na": (y[single + 1] - y[empty_dump + 2] / 2) * 1e9,
            "cm_excursion_mv": window_max_abs(record.time, cm_error(record),
                                              second * period, (second + 2) * period) * 1e3}


def overrange_figures(record, schedule):
    """peak_ua: the sum reached after 8 clocks of 1.875 uA (15 uA if nothing clips);
    dump_err_na: |Y(d+1) - x(d)| after the dump that loads x(d) = 1 uA, the first clock after
    it; incr_err_pct: the worst of the two increments after it against 1 uA."""
    y = output_samples(record, schedule)
    d = schedule.dump_clocks[1]
    x = schedule.clocks[d].x
    increments = [y[d + 2] - y[d + 1], y[d + 3] - y[d + 2]]
    return {"peak_ua": y[d] * 1e6,
            "dump_err_na": abs(y[d + 1] - x) * 1e9,
            "incr_err_pct": max(abs(i - x) / x * 100 for i in increments)}


HEADROOM_PREFIX = "hr_"


def linearity_figures(record, schedule):
    """inl_ua: worst distance of the final outputs from their least-squares line.

    headroom_mv: the least of the record's hr_* columns (each a device's drain-source
    voltage beyond its saturation voltage, in V) at the sample instants of the two
    full-scale points (the first and the last point, 8 clocks of -1.25 and +1.25 uA).
    """
    instants = sample_instants(record, schedule)
    y = record.at("iop", instants) - record.at("ion", instants)
    ends = [d + LINEARITY_CLOCKS for d in schedule.dump_clocks]
    finals = y[ends]
    ideal = np.array([schedule.clocks[d].x for d in schedule.dump_clocks]) * LINEARITY_CLOCKS
    slope, intercept = np.polyfit(ideal, finals, 1)
    margins = [name for name in record.columns if name.startswith(HEADROOM_PREFIX)]
    if not margins:
        raise RecordError(f"{record.path}: no {HEADROOM_PREFIX}* column, so no headroom figure")
    full_scale = instants[[ends[0], ends[-1]]]
    headroom = min(float(np.min(record.at(name, full_scale))) for name in margins)
    return {"inl_ua": np.max(np.abs(finals - (slope * ideal + intercept))) * 1e6,
            "headroom_mv": headroom * 1e3}


def offset_figures(record, schedule):
    """per_cycle_na: the mean increment over the OFFSET_CLOCKS clocks after the first one,
    (Y(3) - Y(1)) / 2, signed, nA per clock. Stage A's two memories swap roles every clock,
    so with mismatch the increments alternate about the offset (o + a, o - a, ...): an even
    number of clocks holds as many of each and a cancels, where a fit over an odd number
    of increments would take a share of it. The first clock after the dump, whose step
    differs, is left out; the increments repeat from the second clock on (within 0.3 nA
    over 8-clock records of eight mismatch samples at ss_cold read clock by clock,
    doc/design-notes.md 23). alternation_na:
    a, half the difference of consecutive increments over the same clocks (it stays within
    a frame's sum, bounded, and does not grow with the frame's length)."""
    y = output_samples(record, schedule)
    first = schedule.dump_clocks[0] + 1
    steps = np.diff(y[first:first + OFFSET_CLOCKS + 1])
    return {"per_cycle_na": (y[first + OFFSET_CLOCKS] - y[first]) / OFFSET_CLOCKS * 1e9,
            "alternation_na": (np.mean(steps[0::2]) - np.mean(steps[1::2])) / 2 * 1e9}


def supply_figures(record, schedule):
    """idd_ua: time-weighted mean of idd over clocks 2..5."""
    period = schedule.timing.period
    return {"idd_ua": window_mean(record.time, record["idd"], 2 * period, 6 * period) * 1e6}


# ------------------------------------------------------------ bench runner

COLUMNS = {
    "step": ("iop", "ion"),
    "gain": ("iop", "ion", "vinp", "vinn", "vcm"),
    "gain2m": ("iop", "ion", "vinp", "vinn", "vcm"),
    "leak": ("iop", "ion", "vinp", "vinn"),
    "linearity": ("iop", "ion"),
    "offset": ("iop", "ion"),
    "supply": ("idd",),
    "drift": ("iop", "ion", "vinp", "vinn", "vcm"),
    "overrange": ("iop", "ion"),
}


def record_count(bench):
    """Number of records the bench takes."""
    return 2 if bench == "leak" else 1


def measure(bench, paths):
    """Read and check the bench's records and return its figures, name -> value."""
    if len(paths) != record_count(bench):
        raise ValueError(f"{bench} takes {record_count(bench)} record(s), got {len(paths)}")
    scheds = schedules(bench)
    columns = [COLUMNS[bench]] * len(paths)
    records = []
    for path, sched, cols in zip(paths, scheds, columns):
        record = read_record(path)
        check_record(record, sched, cols)
        records.append(record)

    if bench == "step":
        figures = step_figures(records[0], scheds[0])
    elif bench in ("gain", "gain2m"):
        figures = gain_figures(records[0], scheds[0])
    elif bench == "leak":
        figures = leak_figures(records[0], scheds[0], records[1], scheds[1])
    elif bench == "linearity":
        figures = linearity_figures(records[0], scheds[0])
    elif bench == "offset":
        figures = offset_figures(records[0], scheds[0])
    elif bench == "supply":
        figures = supply_figures(records[0], scheds[0])
    elif bench == "drift":
        figures = drift_figures(records[0], scheds[0])
    else:
        figures = overrange_figures(records[0], scheds[0])

    for name, value in figures.items():
        if not math.isfinite(value):
            raise RecordError(f"{bench}: {name} is not a finite number")
    return {name: float(value) for name, value in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m quota.measure",
        description="Check quota-accumulator bench records and print their figures.")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("records", nargs="+", metavar="RECORD",
                        help="wrdata record(s): leak takes A then B")
    args = parser.parse_args(argv)

    if len(args.records) != record_count(args.bench):
        parser.error(f"{args.bench} takes {record_count(args.bench)} record(s)")
    try:
        figures = measure(args.bench, args.records)
    except RecordError as err:
        print(f"quota.measure {args.bench}: {err}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
