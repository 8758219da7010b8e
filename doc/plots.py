#!/usr/bin/env python3
"""The datasheet's plots (doc/datasheet_*.png) from the run folders of one `signoff run`.

    python3 doc/plots.py build/signoff/quota --out doc

Reads the records and printed figures that signoff/quota.toml's benches leave in RUN/spec/;
each plot's caption in doc/datasheet.md names the bench, the corner and the netlist.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from quota import measure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as model_bench  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def figures(path):
    """name -> value of every `name = number` line of a log."""
    found = {}
    for name, text in FIGURE.findall(path.read_text(errors="replace")):
        try:
            found[name] = float(text)
        except ValueError:
            pass
    return found


def samples(folder, bench, name):
    """A figure of every mismatch sample of a bench, in sample order."""
    runs = sorted((folder / bench).glob("tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not runs:
        raise SystemExit(f"{folder / bench}: no mismatch samples")
    return np.array([figures(run / "post.log")[name] for run in runs])


def step_plot(folder, out):
    record = measure.read_record(folder / "step/tt/record.txt")
    schedule = measure.schedules("step")[0]
    instants = measure.sample_instants(record, schedule)
    y = (record["iop"] - record["ion"]) * 1e6
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(record.time * 1e6, y, lw=0.8, label="output y = iop - ion")
    ax.plot(instants * 1e6, np.interp(instants, record.time, y), "o", ms=3, label="sample instants")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("y (uA)")
    ax.set_title("Step bench, tt: dump, then 8 clocks of +1 uA")
    ax.grid(alpha=0.3)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "datasheet_step.png", dpi=100)
    plt.close(fig)


def linearity_plot(folder, out):
    record = measure.read_record(folder / "linearity/tt/record.txt")
    schedule = measure.schedules("linearity")[0]
    instants = measure.sample_instants(record, schedule)
    y = record.at("iop", instants) - record.at("ion", instants)
    ends = [d + measure.LINEARITY_CLOCKS for d in schedule.dump_clocks]
    ideal = np.array([schedule.clocks[d].x for d in schedule.dump_clocks]) * measure.LINEARITY_CLOCKS
    finals = y[ends]
    slope, intercept = np.polyfit(ideal, finals, 1)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    top.plot(ideal * 1e6, finals * 1e6, "o", ms=4, label="held sum after 8 clocks")
    top.plot(ideal * 1e6, (slope * ideal + intercept) * 1e6, lw=0.8, label="least-squares line")
    top.set_ylabel("y (uA)")
    top.set_title("Linearity bench, tt")
    top.grid(alpha=0.3)
    top.legend(fontsize=8)
    bottom.plot(ideal * 1e6, (finals - slope * ideal - intercept) * 1e9, "o-", ms=4, lw=0.8)
    bottom.set_xlabel("8 x input (uA)")
    bottom.set_ylabel("from line (nA)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "datasheet_linearity.png", dpi=100)
    plt.close(fig)


def noise_plot(folder, out):
    found = figures(folder / "noise/tt/run.log")
    names = ["nmem", "pmem", "nout", "pout", "core", "servo", "bias"]
    labels = ["stage A N", "stage A P", "stage B N", "stage B P", "core", "servo", "bias"]
    missing = [f"{n}_na_{level}" for n in names for level in ("iq", "fs") if f"{n}_na_{level}" not in found]
    if missing:
        raise SystemExit(f"noise/tt/run.log: no {', '.join(missing)}")
    x = np.arange(len(names))
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.bar(x - 0.2, [found[f"{n}_na_iq"] for n in names], 0.4, label="at rest")
    ax.bar(x + 0.2, [found[f"{n}_na_fs"] for n in names], 0.4, label="at full scale")
    ax.set_xticks(x, labels, fontsize=8)
    ax.set_ylabel("input-referred rms (nA)")
    ax.set_title(f"Noise estimate a held sample, tt: {found['in_rms_na']:.1f} nA in all")
    ax.grid(alpha=0.3, axis="y")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "datasheet_noise.png", dpi=100)
    plt.close(fig)


def mismatch_plot(folder, out):
    offset = samples(folder, "offset", "per_cycle_na")
    leak = samples(folder, "drift", "leak_ua")
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.5, 3))
    left.plot(np.arange(1, len(offset) + 1), offset, "o", ms=4)
    mean, sigma = offset.mean(), offset.std(ddof=1)
    for level in (mean - 3 * sigma, mean + 3 * sigma):
        left.axhline(level, ls="--", lw=0.8, color="gray")
    left.set_xlabel("sample")
    left.set_ylabel("per-cycle offset (nA)")
    left.set_title(f"Offset, {len(offset)} samples, tt", fontsize=10)
    left.grid(alpha=0.3)
    right.bar(np.arange(1, len(leak) + 1), leak)
    right.axhline(0.4, ls="--", lw=0.8, color="red")
    right.set_xlabel("sample")
    right.set_ylabel("leak over 50 clocks (uA)")
    right.set_title(f"Leak under mismatch, {len(leak)} samples, tt", fontsize=10)
    right.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(out / "datasheet_mismatch.png", dpi=100)
    plt.close(fig)


def model_plot(folder, out):
    """The model bench's 32-clock record at tt: transistors, model and ideal sum."""
    data = np.loadtxt(folder / "model/tt/comparison.txt")
    clock, y_tran, y_model = data[:, 0], data[:, 1], data[:, 2]
    x = [value * 1e-6 for value in model_bench.RECORD_X]
    ideal = np.cumsum([0.0] + x[:-1])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    top.plot(clock[1:], y_tran[1:] * 1e6, "o", ms=4, label="transistors (extracted)")
    top.plot(clock[1:], y_model[1:] * 1e6, "-", lw=1, label="model")
    top.plot(clock[1:], ideal[1:] * 1e6, ":", lw=1, label="ideal sum")
    top.set_ylabel("y (uA)")
    top.set_title("Model bench, tt: a dump, then 31 clocks of varied input")
    top.grid(alpha=0.3)
    top.legend(fontsize=8)
    bottom.plot(clock[1:], (y_model[1:] - y_tran[1:]) * 1e9, "o-", ms=3, lw=0.8, label="model")
    bottom.plot(clock[1:], (ideal[1:] - y_tran[1:]) * 1e9, "s:", ms=3, lw=0.8, label="ideal")
    bottom.set_xlabel("clock")
    bottom.set_ylabel("less transistors (nA)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "datasheet_model.png", dpi=100)
    plt.close(fig)


def frame_plot(folder, out):
    """A 255-clock frame of a seeded random input, from the model alone (Icarus) with the
    parameters that the model bench printed at tt."""
    found = figures(folder / "model/tt/command.log")
    for name in ("model_leak_ppm", "model_gain_err_pct", "model_offset_na", "model_noise_na"):
        if name not in found:
            raise SystemExit(f"model/tt/command.log: no {name}")
    rng = np.random.default_rng(255)
    x = (0.03 + rng.uniform(-0.01, 0.01, 255)) * 1e-6   # a sensor current near 30 nA: the sum nears 7.7 uA
    clocks = [measure.Clock(True, float(x[0]))] + [measure.Clock(False, float(v)) for v in x[1:]]
    clocks.append(measure.Clock(True, 0.0))     # the next frame's dump clock, where the sum is read
    schedule = measure.Schedule(tuple(clocks))
    work = out / ".frame"
    work.mkdir(exist_ok=True)
    y = model_bench.model_samples(work, schedule, found["model_leak_ppm"] * 1e-6,
                                  found["model_gain_err_pct"] * 1e-2, found["model_offset_na"] * 1e-9,
                                  found["model_noise_na"] * 1e-9, seed=7)
    for stale in work.iterdir():
        stale.unlink()
    work.rmdir()
    ideal = np.cumsum([0.0] + list(x))
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(np.arange(len(y)), y * 1e6, lw=1, label="model, with its noise")
    ax.plot(np.arange(len(ideal)), ideal * 1e6, ":", lw=1, label="ideal sum")
    ax.set_xlabel("clock")
    ax.set_ylabel("y (uA)")
    ax.set_title("Model only: a frame of 255 clocks, tt parameters")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "datasheet_frame.png", dpi=100)
    plt.close(fig)
    print(f"frame_plot: the sum after 255 clocks {y[255] * 1e9:.1f} nA, ideal {ideal[255] * 1e9:.1f} nA")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a signoff output folder, such as build/signoff/quota")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    folder = args.run / "spec"
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no such folder")
    for plot in (step_plot, linearity_plot, noise_plot, mismatch_plot, model_plot, frame_plot):
        plot(folder, args.out)
        print(f"{plot.__name__}: written")


if __name__ == "__main__":
    main()
