"""Figures of the benches that run quota_seq's RTL with the cell: frame and startup.

frame:   err_na, the worst held sum at done against the sum of its frame's inputs; frames, how
         many frames done reported; gap_ns, the least non-overlap of p1 and p2 inside the cell.
startup: the held sum of the first frame after the power-up, and settle_us, the time from the
         start of the supply ramp to the reading of the first frame held within ERR_MAX, every
         later one held so too (the record's length when the last is not); idd_max_ua, the largest 0.25 us mean
         of the cell's supply current from t = 0 until phi1 first rises at the pin (the
         power-up window: the sequencer's reset is released about 64 ns before); early_edges,
         the rises of p1 and p2 inside the cell in that window.
"""
import argparse
import sys

import numpy as np

from quota.measure import RecordError, high_intervals, read_record, window_mean

# The harness's frame table (tb/quota_frame.sv) less the frame that only starts: the frame
# bench reports three frames, the startup bench the first.
FRAME_LENGTHS = {"frame": (1, 2, 5), "startup": (1,)}
ERR_MAX = 100e-9            # a frame is held correctly within 1 % of full scale
IDD_WINDOW = 0.25e-6        # supply current averaged over windows this long
HOLD_DELAY = 40e-9          # held sum read after done rises
X_LEAD = 5e-9               # x read before phi2 falls
COLUMNS = {"frame": ("phi1", "phi2", "dump", "done", "iop", "ion", "x", "supply", "p1", "p2")}
COLUMNS["startup"] = COLUMNS["frame"] + ("idd",)


def intervals(record, name, threshold):
    found = high_intervals(record.time, record[name], threshold)
    if not found:
        raise RecordError(f"{record.path}: {name} never crosses {threshold:.3g} V")
    if found[0][0] is None:
        raise RecordError(f"{record.path}: {name} is high at the start of the record")
    return found


def clock_table(record, threshold):
    """Rows of (phi1 rise, phi1 fall, phi2 rise, phi2 fall), one a clock; the last phi2 may
    still be high at the end of the record (fall None)."""
    phi1 = intervals(record, "phi1", threshold)
    phi2 = intervals(record, "phi2", threshold)
    if len(phi2) != len(phi1):
        raise RecordError(f"{record.path}: {len(phi1)} phi1 pulses against {len(phi2)} of phi2")

    clocks = []
    for m, ((rise1, fall1), (rise2, fall2)) in enumerate(zip(phi1, phi2)):
        following = phi1[m + 1][0] if m + 1 < len(phi1) else np.inf
        if fall1 is None or not rise1 < fall1 < rise2 or (fall2 is not None and fall2 > following):
            raise RecordError(f"{record.path}: clock {m} at {rise1 * 1e6:.4f} us: phi1 and phi2 "
                              "do not alternate")
        if fall2 is None and m + 1 < len(phi1):
            raise RecordError(f"{record.path}: phi2 of clock {m} never falls")
        clocks.append((rise1, fall1, rise2, fall2))
    return clocks


def frames(record):
    """(first clock, length, held sum, ideal sum, instant read) of every frame that done
    reports."""
    threshold = record["phi1"].max() / 2
    clocks = clock_table(record, threshold)

    # A frame starts in each clock whose phi1 has dump high at its middle; done rises with
    # phi2 of that clock and reports the frame before it.
    middles = np.array([(rise + fall) / 2 for rise, fall, _, _ in clocks])
    starts = list(np.flatnonzero(record.at("dump", middles) > threshold))
    if not starts:
        raise RecordError(f"{record.path}: dump is never high in phi1")

    result = []
    done_rises = [rise for rise, _ in intervals(record, "done", record["done"].max() / 2)]
    for t_done in done_rises:
        m = int(np.searchsorted([rise for rise, _, _, _ in clocks], t_done)) - 1
        if m < 0:
            raise RecordError(f"{record.path}: done rises at {t_done * 1e6:.4f} us, before "
                              "the first clock")
        _, _, rise2, fall2 = clocks[m]
        t_held = t_done + HOLD_DELAY
        if abs(t_done - rise2) > HOLD_DELAY / 2 or t_held > (record.time[-1] if fall2 is None
                                                             else fall2):
            raise RecordError(f"{record.path}: done at {t_done * 1e6:.4f} us is not in phi2 "
                              f"of clock {m} with {HOLD_DELAY * 1e9:.0f} ns of it recorded")
        if m not in starts:
            raise RecordError(f"{record.path}: done rises in clock {m}, which starts no frame")
        earlier = [s for s in starts if s < m]
        if not earlier:
            raise RecordError(f"{record.path}: done in clock {m} reports no frame")
        first = earlier[-1]

        x_instants = [clocks[k][3] - X_LEAD for k in range(first, m)]
        ideal = float(np.sum(record.at("x", x_instants)))
        held = float(record.at("iop", t_held) - record.at("ion", t_held))
        result.append((int(first), int(m - first), held, ideal, t_held))
    return result


def least_gap(record):
    """Least time from the fall of one of p1 and p2 to the next rise of the other, at vdd/2;
    negative where they overlap."""
    threshold = float(np.median(record["supply"])) / 2
    p1 = intervals(record, "p1", threshold)
    p2 = intervals(record, "p2", threshold)

    gaps = []
    for own, other in ((p1, p2), (p2, p1)):
        rises = np.array([rise for rise, _ in other])
        for rise, fall in own:
            later = rises[rises > rise]
            if fall is not None and later.size:
                gaps.append(later[0] - fall)
    if not gaps:
        raise RecordError(f"{record.path}: no p1 and p2 pair to measure a gap")
    return min(gaps)


def early_edges(record):
    """Rises of p1 and p2 (at half the final supply) before phi1 first rises at the pin."""
    first_phi1 = intervals(record, "phi1", record["phi1"].max() / 2)[0][0]
    threshold = float(record["supply"][-1]) / 2
    count = 0
    for name in ("p1", "p2"):
        for rise, _ in high_intervals(record.time, record[name], threshold):
            if rise is None or rise < first_phi1:
                count += 1
    return count, first_phi1


def idd_max(record, until):
    """Largest mean of idd over IDD_WINDOW windows from t = 0 to `until`."""
    windows = int(until // IDD_WINDOW)
    if windows < 1:
        raise RecordError(f"{record.path}: no whole {IDD_WINDOW * 1e6:g} us window before "
                          f"{until * 1e6:.4f} us")
    return max(window_mean(record.time, record["idd"], k * IDD_WINDOW, (k + 1) * IDD_WINDOW)
               for k in range(windows))


def settle_time(record, found):
    """Instant at which the first frame held correctly, every later one so too, was read; the
    record's length when the last frame is not held correctly."""
    settled = record.time[-1]
    for *_, held, ideal, t_held in reversed(found):
        if abs(held - ideal) > ERR_MAX:
            break
        settled = t_held
    return settled


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m quota.frame",
        description="Held sums of the frame and startup benches against the sums of their inputs.")
    parser.add_argument("bench", choices=sorted(FRAME_LENGTHS), help="the bench that wrote it")
    parser.add_argument("record", help="wrdata record of benches/frame.sp or benches/startup.sp")
    args = parser.parse_args(argv)

    try:
        record = read_record(args.record)
        record.require(COLUMNS[args.bench])
        found = frames(record)
        if args.bench == "frame":
            figures = {"gap_ns": least_gap(record) * 1e9}
        else:
            edges, released = early_edges(record)
            figures = {"settle_us": settle_time(record, found) * 1e6,
                       "idd_max_ua": idd_max(record, released) * 1e6,
                       "early_edges": edges}
    except RecordError as err:
        print(f"quota.frame {args.bench}: {err}", file=sys.stderr)
        return 2

    for first, length, held, ideal, _ in found:
        print(f"# frame from clock {first}, {length} clocks: held {held * 1e6:.4f} uA, "
              f"ideal {ideal * 1e6:.4f} uA, error {(held - ideal) * 1e9:.2f} nA")
    lengths = tuple(length for _, length, *_ in found)
    if lengths != FRAME_LENGTHS[args.bench]:
        print(f"quota.frame {args.bench}: frames of {lengths} clocks, the harness gives "
              f"{FRAME_LENGTHS[args.bench]}", file=sys.stderr)
        return 2

    print(f"err_na = {max(abs(held - ideal) for _, _, held, ideal, _ in found) * 1e9:.6g}")
    print(f"frames = {len(found)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
