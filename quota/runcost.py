"""Table of simulation cost, bench by corner, from a signoff output folder.

    python3 -m quota.runcost build/signoff/quota

reads spec/BENCH/RUN/run.log of every run (a command bench's own ngspice logs beside it too),
where every transient is followed by ngspice's `rusage traniter`, and prints two Markdown
tables: thousands of Newton iterations a run, the cost that CI's cap counts, and ngspice's
analysis seconds a run (one thread a run), the mismatch samples of a bench added up in one
column. The last line is the whole folder's count, the fault runs included.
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


def run_cost(folder):
    """Each field over the logs of one run folder, added up over its transients (ngspice counts
    from the last reset, and each deck reports once after each transient that follows one)."""
    cost = {}
    for log in sorted(folder.rglob("*.log")):
        text = log.read_text(errors="replace")
        for name, pattern in FIELDS.items():
            found = pattern.findall(text)
            if found:
                cost[name] = cost.get(name, 0.0) + sum(float(value) for value in found)
    return cost


def collect(folder):
    runs = defaultdict(dict)
    for log in sorted(Path(folder, "spec").glob("*/*/run.log")):
        bench, run = log.parent.parent.name, log.parent.name
        cost = run_cost(log.parent)
        if "_sample_" in run:
            corner = run.split("_sample_")[0] + " samples"
            total = runs[bench].setdefault(corner, {"runs": 0})
            total["runs"] += 1
            for field in ("analysis_s", "iterations"):
                if field in cost and total.get(field, 0.0) is not None:
                    total[field] = total.get(field, 0.0) + cost[field]
                else:
                    total[field] = None
        else:
            runs[bench][run] = cost
    if not runs:
        raise SystemExit(f"quota.runcost: no run logs under {folder}/spec")
    return runs


def table(runs, field, scale, what):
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
            elif cost.get(field) is not None:
                runs_note = f" ({cost['runs']} runs)" if "runs" in cost else ""
                cells.append(f"{cost[field] / scale:.0f}{runs_note}")
                bench_sum += cost[field]
            else:
                cells.append("n/a")
                missing.append(f"{bench}/{corner}")
        total += bench_sum
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {bench_sum / scale:.0f} |")
    lines.append(f"\n{what}; {total / scale:.0f} over the runs that report it.")
    if missing:
        lines.append("No rusage line (not counted): " + ", ".join(missing) + ".")
    return "\n".join(lines)


def whole_count(folder):
    """Newton iterations in every log under the folder: the benches, the command benches and
    the runs of the planted faults."""
    return run_cost(Path(folder)).get("iterations", 0.0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m quota.runcost SIGNOFF_OUTPUT_FOLDER")
    runs = collect(argv[0])
    print(table(runs, "iterations", 1e3, "Thousands of Newton iterations a run"))
    print()
    print(table(runs, "analysis_s", 1.0, "Seconds of ngspice's analysis time a run"))
    print(f"\nNewton iterations in every log of {argv[0]}, the faults' runs included: {whole_count(argv[0]):,.0f}")


if __name__ == "__main__":
    main()
