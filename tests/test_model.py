"""Tests of the model bench's parameter extraction and of the real-number model."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from quota import measure  # noqa: E402

spec = importlib.util.spec_from_file_location("make_cases", ROOT / "tests" / "cases" / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

IQ = model.IQ
LEVELS = [IQ] * 4 + [3 * IQ] * 4 + [IQ / 3] * 4

# static slope, one pass, coupling, main copy against feedback, error at I_Q: unequal in every chain
CHAINS = {"na": (0.9990, 0.9950, 0.0020, 1.0020, 12e-9),
          "pa": (0.9970, 0.9900, 0.0040, 0.9990, -30e-9),
          "nb": (0.9995, 0.9980, 0.0010, 1.0010, -9e-9),
          "pb": (0.9980, 0.9930, 0.0030, 1.0000, 20e-9)}
ALTERNATION = 4e-9


def chain_samples(static, one_pass, coupling, error):
    """Feedback samples F(m) of a chain: settled levels alternate with stage A's roles; the
    clock of each step carries its coupling and the next its one pass, both against the
    settled clock of the same role."""
    f = [IQ + error]
    for m in range(1, len(LEVELS)):
        f.append(IQ + error + static * (LEVELS[m - 1] - IQ) + (ALTERNATION if m % 2 else -ALTERNATION))
    for step in (4, 8):
        rise = LEVELS[step] - LEVELS[step - 1]
        f[step] = f[step - 2] + coupling * rise
        f[step + 1] = f[step - 1] + one_pass * rise
    return f


def write_chains(path, chains=CHAINS, drop=None, swap=False):
    clk = cases.CLK_1MHZ
    count = len(LEVELS)
    columns = {"phi1": cases.phase(clk, clk.td2 if swap else clk.td1, count),
               "phi2": cases.phase(clk, clk.td1 if swap else clk.td2, count),
               "dump": cases.constant(0.0)}
    for name, (static, one_pass, coupling, copy, error) in chains.items():
        f = chain_samples(static, one_pass, coupling, error)
        out = [IQ + 7e-9 + copy * (value - IQ) for value in f]
        columns[f"f{name}"] = cases.held_wave(clk, f)
        columns[f"o{name}"] = cases.held_wave(clk, out)
    if drop:
        del columns[drop]
    path.write_text("".join(cases.render(columns, count * clk.period)))
    return path


def test_chain_parameters_known_answer(tmp_path):
    leak, gain_err, offset = model.chain_parameters(write_chains(tmp_path / "chains.txt"))
    assert leak == pytest.approx(1 - np.mean([c[0] for c in CHAINS.values()]), abs=1e-7)
    assert gain_err == pytest.approx(np.mean([(c[1] + c[2]) * c[3] for c in CHAINS.values()]) - 1, abs=1e-7)
    e = {name: c[4] for name, c in CHAINS.items()}
    assert offset == pytest.approx((e["pa"] - e["na"]) - (e["pb"] - e["nb"]), abs=1e-12)


def test_chain_offset_sign_follows_the_sides(tmp_path):
    swapped = dict(CHAINS, na=CHAINS["nb"], nb=CHAINS["na"], pa=CHAINS["pb"], pb=CHAINS["pa"])
    _, _, offset = model.chain_parameters(write_chains(tmp_path / "a.txt"))
    _, _, mirrored = model.chain_parameters(write_chains(tmp_path / "b.txt", swapped))
    assert mirrored == pytest.approx(-offset, abs=1e-12)
    assert abs(offset) > 50e-9


@pytest.mark.parametrize("problem", [{"drop": "fpb"}, {"swap": True}])
def test_chain_record_faults_fail(tmp_path, problem):
    with pytest.raises(measure.RecordError):
        model.chain_parameters(write_chains(tmp_path / "chains.txt", **problem))


def test_chain_record_missing_fails(tmp_path):
    with pytest.raises(measure.RecordError):
        model.chain_parameters(tmp_path / "none.txt")


def test_chain_record_garbled_fails(tmp_path):
    path = write_chains(tmp_path / "chains.txt")
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[5] = "1.2.3e-6"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.RecordError):
        model.chain_parameters(path)


def reference(schedule, leak, gain_err, offset):
    """The model's equations, sampled as the benches sample: y before the clock's update."""
    y, out = 0.0, []
    for clock in schedule.clocks:
        out.append(y)
        kept = 0.0 if clock.dump else (1 - leak) * y
        y = kept + (1 + gain_err) * clock.x + offset
    return np.array(out)


def test_model_follows_its_equations(tmp_path):
    schedule = measure.Schedule(tuple([measure.Clock(True, 0.5e-6)]
                                      + [measure.Clock(False, x * 1e-6) for x in (1.0, -0.25, 1.25, 0.0)]
                                      + [measure.Clock(True, -1.0e-6), measure.Clock(False, 0.75e-6)]))
    leak, gain_err, offset = 0.02, -0.03, 5e-9
    y = model.model_samples(tmp_path, schedule, leak, gain_err, offset)
    assert y == pytest.approx(reference(schedule, leak, gain_err, offset), abs=1e-15)
    ideal = model.model_samples(tmp_path, schedule, 0.0, 0.0, 0.0)
    assert ideal[5] == pytest.approx(2.5e-6, abs=1e-15)
    assert ideal[6] == pytest.approx(-1.0e-6, abs=1e-15)


def test_model_noise_is_seeded(tmp_path):
    schedule = measure.Schedule(tuple([measure.Clock(True, 0.0)] * 400))
    first = model.model_samples(tmp_path, schedule, 0.0, 0.0, 0.0, noise_rms=20e-9, seed=3)
    again = model.model_samples(tmp_path, schedule, 0.0, 0.0, 0.0, noise_rms=20e-9, seed=3)
    other = model.model_samples(tmp_path, schedule, 0.0, 0.0, 0.0, noise_rms=20e-9, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first[1:]) == pytest.approx(20e-9, rel=0.15)
