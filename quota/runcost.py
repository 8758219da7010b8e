"""Table of simulation cost, bench by corner, from a signoff output folder.

    python3 -m quota.runcost build/signoff/quota

reads spec/BENCH/RUN/run.log of every run, where the transient decks end with ngspice's
`rusage elapsed time traniter tranpoints`, and prints a Markdown table of ngspice's analysis
seconds a run (one thread a run), the mismatch samples of a bench added up in one column.
Runs whose log has no such line (the noise and stability decks, command benches) are named
below the table and not counted.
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
    """Each field in one run's log, added up over the analyses of a two-run deck (the leak and
    startup decks report after each of their two transients)."""
    text = log.read_text(errors="replace")
    cost = {}
    for name, pattern in FIELDS.items():
        found = pattern.findall(text)
        if found:
            cost[name] = sum(float(value) for value in found)
    return cost


def collect(folder):
    runs = defaultdict(dict)
    for log in sorted(Path(folder, "spec").glob("*/*/run.log")):
        bench, run = log.parent.parent.name, log.parent.name
        cost = run_cost(log)
        if "_sample_" in run:
            corner = run.split("_sample_")[0] + " samples"
            total = runs[bench].setdefault(corner, {"analysis_s": 0.0, "runs": 0})
            if "analysis_s" in cost and "analysis_s" in total:
                total["analysis_s"] += cost["analysis_s"]
                total["runs"] += 1
            else:
                total.pop("analysis_s", None)
        else:
            runs[bench][run] = cost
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
            elif "analysis_s" in cost:
                runs_note = f" ({cost['runs']} runs)" if "runs" in cost else ""
                cells.append(f"{cost['analysis_s']:.0f}{runs_note}")
                bench_sum += cost["analysis_s"]
            else:
                cells.append("n/a")
                missing.append(f"{bench}/{corner}")
        total += bench_sum
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {bench_sum:.0f} |")
    lines.append(f"\nSeconds of ngspice's analysis time a run; {total / 60:.1f} minutes over the runs "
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
