#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from quota import measure  # noqa: E402
import make_benches  # noqa: E402

UA = 1e-6
IQ = 5 * UA / 3
FULL_SCALE = 10 * UA
CHAIN_CLOCKS = 12
CHAINS = ("na", "pa", "nb", "pb")   # quota_nout and quota_pout chains of sides A and B

# The comparison record: a dump that loads 0.5 uA, then inputs within +-1.25 uA a clock that take
# the sum to +8 uA, hold it, take it to -7 uA, hold it and wander back (uA, one a clock).
RECORD_X = (0.50, 1.25, 1.00, 1.25, 0.75, 1.25, 1.00, 1.00,
            0.00, 0.00, 0.00,
            -1.25, -1.25, -1.00, -1.25, -1.25, -1.25, -1.25, -1.25,
            -1.25, -1.00, -1.25, -0.75, -1.00,
            0.00, 0.00,
            0.30, -0.20, 1.25, 0.80, -0.60, 1.10)


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# ---------------------------------------------------------------- SIMULATION

def plain_deck(title, body, header, netlist):
    """A deck of `body` with the corner's header and the configured netlists in place of its
    title, its own includes and its default supply."""
    lines = body.splitlines()[1:]
    kept = [line for line in lines if not line.lower().startswith((".include ", ".param vdd="))]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + kept) + "\n"


def ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out:
        code = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, env=env).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"^(error|.*aborted|.*timestep too small)", line, re.IGNORECASE)]
    if code != 0 or bad:
        raise BenchError(f"ngspice failed on {path} (exit {code}): "
                         + ("; ".join(bad[:3]) if bad else f"see {log}"))
    return text


def figure(text, name, source):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{source}: no {name}")
    value = float(found[-1])
    if not np.isfinite(value):
        raise BenchError(f"{source}: {name} is {value}")
    return value


# ---------------------------------------------------------------- BLOCK RUNS

def chain_parameters(record_path):
    """Leak, gain error and offset a clock from the four chains' sampled currents."""
    schedule = measure.Schedule(tuple([measure.IDLE] * CHAIN_CLOCKS))
    record = measure.read_record(record_path)
    columns = [f"{kind}{chain}" for chain in CHAINS for kind in "fo"]
    edges = measure.check_record(record, schedule, columns)
    instants = edges.sample_instants

    up, down = 3 * IQ - IQ, IQ / 3 - 3 * IQ
    static, step, error = {}, {}, {}
    for chain in CHAINS:
        fb = record.at(f"f{chain}", instants)
        out = record.at(f"o{chain}", instants)

        # settled levels, each the mean over both stage-A roles
        fb_iq, fb_high, fb_low = fb[2:4].mean(), fb[6:8].mean(), fb[10:12].mean()
        out_high, out_low = out[6:8].mean(), out[10:12].mean()

        # Each step is read against the settled clock of the same stage-A role: the coupling
        # into the held copy in the clock of the step, then one pass with settling.
        coupling = ((fb[4] - fb[2]) / up + (fb[8] - fb[6]) / down) / 2
        one_pass = ((fb[5] - fb[3]) / up + (fb[9] - fb[7]) / down) / 2

        static[chain] = (fb_high - fb_low) / (3 * IQ - IQ / 3)
        copy = (out_high - out_low) / (fb_high - fb_low)
        step[chain] = copy * (one_pass + coupling)
        error[chain] = fb_iq - IQ

    # The held sum is carried by every chain at once, so its loss a clock is the chains' mean
    # static loss. In the cell the coupling of an input's step is fed back with the sum, so it
    # adds to the input's one pass.
    leak = 1 - np.mean(list(static.values()))
    gain_err = np.mean(list(step.values())) - 1
    offset = (error["pa"] - error["na"]) - (error["pb"] - error["nb"])
    return leak, gain_err, offset


# ---------------------------------------------------------------- COMPARISON RECORD

def record_schedule():
    clocks = [measure.Clock(True, RECORD_X[0] * UA)]
    clocks += [measure.Clock(False, x * UA) for x in RECORD_X[1:]]
    return measure.Schedule(tuple(clocks))


def record_deck(header, netlist):
    deck = make_benches.one_run("model", "the whole cell on the model's comparison record",
                                record_schedule(),
                                "a dump that loads 0.5 uA, 31 clocks of varied input within +-1.25 uA", 2e-9)
    deck = make_benches._swap(deck, ".include ../cells/quota_accu.spice\n.include ../cells/quota_cell.spice\n"
                              ".include quota_next.spice\n.param vdd=3.3\n.param vddl=1.2\n",
                              f".include {header}\n.include {netlist}\n.include {ROOT}/cells/quota_accu.spice\n"
                              f".include {ROOT}/cells/quota_cell.spice\n.include {ROOT}/benches/quota_next.spice\n")
    return make_benches._swap(deck, "* Generated by benches/make_benches.py from the schedule in quota/measure.py; do not edit by hand.\n",
                              "* Written by benches/model.py in its run folder, with make_benches.py's surroundings.\n")


def model_samples(folder, schedule, leak, gain_err, offset, noise_rms=0.0, seed=1):
    """The model's held sum at each sample instant of the schedule, from Icarus."""
    inputs = folder / "model_inputs.txt"
    inputs.write_text("".join(f"{int(clock.dump)} {clock.x:.6e}\n" for clock in schedule.clocks))
    binary = folder / "quota_model_tb.vvp"
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-o", str(binary),
                   f"-Pquota_model_tb.LEAK={leak:.9e}",
                   f"-Pquota_model_tb.GAIN_ERR={gain_err:.9e}",
                   f"-Pquota_model_tb.OFFSET={offset:.9e}",
                   f"-Pquota_model_tb.NOISE_RMS={noise_rms:.9e}",
                   f"-Pquota_model_tb.SEED={seed:d}",
                   str(ROOT / "benches" / "model" / "quota_model_tb.sv"),
                   str(ROOT / "model" / "quota_model.sv")]
    built = subprocess.run(compile_cmd, capture_output=True, text=True)
    if built.returncode != 0 or built.stderr.strip():
        raise BenchError(f"iverilog: {built.stderr.strip() or built.returncode}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+inputs={inputs}"], capture_output=True, text=True)
    (folder / "model_run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exit {ran.returncode}: see {folder / 'model_run.log'}")
    samples = {int(m): float(v) for m, v in re.findall(r"^sample (\d+) (\S+)$", ran.stdout, re.MULTILINE)}
    if sorted(samples) != list(range(len(schedule))):
        raise BenchError(f"model run: samples of {len(samples)} clocks, the record has {len(schedule)}")
    return np.array([samples[m] for m in range(len(schedule))])


# ---------------------------------------------------------------- MAIN

def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")

    chains = (ROOT / "benches" / "model" / "chains.sp").read_text()
    title = chains.splitlines()[0] + " (written by benches/model.py)"
    ngspice(folder, "chains", plain_deck(title, chains, header, netlist))
    leak, gain_err, offset = chain_parameters(folder / "chains.txt")

    # the noise estimate of a held sample, on the same netlists
    noise = (ROOT / "benches" / "noise.sp").read_text()
    text = ngspice(folder, "noise", plain_deck(noise.splitlines()[0] + " (written by benches/model.py)",
                                               noise, header, netlist))
    noise_rms = figure(text, "in_rms_na", folder / "noise.log") * 1e-9

    figures = {"model_leak_ppm": leak * 1e6,
               "model_gain_err_pct": gain_err * 100,
               "model_offset_na": offset * 1e9,
               "model_noise_na": noise_rms * 1e9}

    # Transistors are silent in a transient, so the model is compared with no noise.
    if corner == "tt":
        schedule = record_schedule()
        ngspice(folder, "record", record_deck(header, netlist))
        record = measure.read_record(folder / "record.txt")
        measure.check_record(record, schedule, ("iop", "ion"))
        y_tran = measure.output_samples(record, schedule)
        y_model = model_samples(folder, schedule, leak, gain_err, offset)
        ideal = np.cumsum([0.0] + [clock.x for clock in schedule.clocks[:-1]])
        # Y(0) precedes the first dump: it is the bench's starting state, not the cell's sum
        figures["err_pct"] = np.max(np.abs(y_model[1:] - y_tran[1:])) / FULL_SCALE * 100
        figures["err_peak_pct"] = np.max(np.abs(y_model[1:] - y_tran[1:])) / np.max(np.abs(y_tran[1:])) * 100
        figures["ideal_err_pct"] = np.max(np.abs(ideal[1:] - y_tran[1:])) / FULL_SCALE * 100
        np.savetxt(folder / "comparison.txt", np.column_stack([np.arange(len(schedule)), y_tran, y_model]),
                   header="clock y_transistors_A y_model_A", fmt=["%d", "%.9e", "%.9e"])

    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU: {used.ru_utime + used.ru_stime:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.RecordError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
