"""Table of simulation cost, bench by corner, from a signoff output folder.

    python3 -m quota.runcost build/signoff/quota

reads spec/BENCH/RUN/run.log of every run, where the transient decks end with ngspice's
`rusage elapsed time traniter tranpoints`, and prints a Markdown table of each run's elapsed
seconds (one thread a run). Runs whose log has no such line (the noise and stability decks,
command benches) are named below the table and not counted.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

FIELDS = {
    "analysis_s": re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M),
    "elapsed_s": re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.M),
    "iterations": re.compile(r"^Transient iterations = (\S+)", re.M),
    "points": re.compile(r"^Transient timepoints = (\S+)", re.M),
}


def run_cost(log):
    """The last value of each field in one run's log (a two-run deck reports its total last)."""
    text = log.read_text(errors="replace")
    cost = {}
    for name, pattern in FIELDS.items():
        found = pattern.findall(text)
        if found:
            cost[name] = float(found[-1])
    return cost


def collect(folder):
    runs = defaultdict(dict)
    for log in sorted(Path(folder, "spec").glob("*/*/run.log")):
        runs[log.parent.parent.name][log.parent.name] = run_cost(log)
    if not runs:
        raise SystemExit(f"quota.runcost: no run logs under {folder}/spec")
    return runs


def table(runs):
    corners = sorted({run for bench in runs.values() for run in bench})
    lines = ["| bench | " + " | ".join(corners) + " | sum |",
             "|---" * (len(corners) + 2) + "|"]
    total, missing = 0.0, []
    for bench in sorted(runs):
        cells, bench_sum = [], 0.0
        for corner in corners:
            cost = runs[bench].get(corner)
            if cost is None:
                cells.append("")
            elif "elapsed_s" in cost:
                cells.append(f"{cost['elapsed_s']:.0f}")
                bench_sum += cost["elapsed_s"]
            else:
                cells.append("n/a")
                missing.append(f"{bench}/{corner}")
        total += bench_sum
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {bench_sum:.0f} |")
    lines.append(f"\nSeconds of ngspice's elapsed time a run; {total / 60:.1f} minutes over the runs "
                 "that report it.")
    if missing:
        lines.append("No rusage line (not counted): " + ", ".join(missing) + ".")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m quota.runcost SIGNOFF_OUTPUT_FOLDER")
    print(table(collect(argv[0])))


if __name__ == "__main__":
    main()
