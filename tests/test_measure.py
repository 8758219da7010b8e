"""Tests of quota.measure on the synthetic records of tests/cases/."""

import filecmp
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from quota import measure as qm  # noqa: E402

# One bent point among 9 evenly spaced ones (u = -4..4): its residual from the
# least-squares line is bend * (1 - 1/9 - u^2/60), larger than any other's.
BEND_LEVERAGE = 1 - 1 / 9 - 9 / 60

FIGURE_CASES = [
    ("step", ["step_gain098"], {"incr_err_pct": 2.0}),
    ("step", ["step_worst_first"], {"incr_err_pct": 3.0}),
    ("step", ["step_worst_last"], {"incr_err_pct": 2.5}),
    ("gain", ["gain_asym"],
     {"err_pct": 1.25, "cm_excursion_mv": 14.0, "dump_out_na": 7.0}),
    ("gain2m", ["gain2m_asym"],
     {"err_pct": 1.875, "cm_excursion_mv": 13.0, "dump_out_na": 5.0}),
    ("leak", ["leak_a", "leak_b"], {"drift_ua": 0.250, "r_in_kohm": 8.0}),
    ("leak", ["leak_last_step", "leak_b"], {"drift_ua": 0.502, "r_in_kohm": 8.0}),
    ("linearity", ["linearity_bend_low"], {"inl_ua": 0.050 * BEND_LEVERAGE, "headroom_mv": 120.0}),
    ("linearity", ["linearity_bend_high"], {"inl_ua": 0.030 * BEND_LEVERAGE, "headroom_mv": 80.0}),
    ("overrange", ["overrange"], {"peak_ua": 14.85, "dump_err_na": 30.0, "incr_err_pct": 2.0}),
    ("offset", ["offset_pos"], {"per_cycle_na": 3.0, "alternation_na": 40.0}),
    ("offset", ["offset_neg"], {"per_cycle_na": -2.5, "alternation_na": -25.0}),
    ("supply", ["supply"], {"idd_ua": 100.0}),
    ("drift", ["drift_loss"], {"leak_ua": 0.300, "drift_8ua_na": -5.0, "drift_0_na": 1.0,
                                   "dump_residue_na": 18.0, "odd_term_na": 3.0, "cm_excursion_mv": 30.0}),
    ("drift", ["drift_gain"], {"leak_ua": 0.150, "drift_8ua_na": 2.0, "drift_0_na": -1.0,
                                   "dump_residue_na": 15.0, "odd_term_na": -20.0, "cm_excursion_mv": 12.0}),
]

FAILURE_CASES = [
    ("step", "fail_truncated", "truncated"),
    ("step", "fail_swapped_phases", "out of order"),
    ("step", "fail_no_dump", "dump of clock 0 missing"),
    ("step", "fail_dump_clock1", "dump of clock 0 missing"),
    ("step", "fail_extra_dump", "no dump"),
    ("step", "fail_overlap", "overlap"),
    ("step", "fail_early_phi2", "clock 0 phi2 rise"),
    ("step", "fail_no_phi2", "phi2 never goes high"),
    ("step", "fail_extra_clock", "11 phi2 falling edges"),
    ("step", "fail_missing_column", "missing column(s) ion"),
    ("step", "fail_no_header", "no header"),
    ("step", "fail_garbled", ":101: non-numeric"),
    ("step", "fail_short_row", ":201: 4 fields"),
    ("step", "fail_time_order", ":302: time does not increase"),
    ("step", "fail_empty", "empty record"),
    ("step", "no_such_record", "no such record"),
    ("gain2m", "gain_asym", "scheduled"),          # 1 MHz record on the 2 MHz bench
    ("gain", "gain2m_asym", "truncated"),          # 2 MHz record on the 1 MHz bench
    ("offset", "step_gain098", "10 phi2 falling edges"),
]

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def case(name):
    return CASES / f"{name}.txt"


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "quota.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def cli_args(bench, files):
    return [bench, *(case(name) for name in files)]


def case_id(param):
    return "-".join(param) if isinstance(param, list) else None


# ------------------------------------------------------------- case files

def test_cases_are_the_script_output(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    sys.dont_write_bytecode, keep = True, sys.dont_write_bytecode
    try:
        spec.loader.exec_module(make_cases)
    finally:
        sys.dont_write_bytecode = keep
    make_cases.write_all(tmp_path)

    written = sorted(p.name for p in tmp_path.glob("*.txt"))
    stored = sorted(p.name for p in CASES.glob("*.txt"))
    assert written == stored
    _, mismatch, errors = filecmp.cmpfiles(tmp_path, CASES, written, shallow=False)
    assert mismatch == [] and errors == []
    assert sum(p.stat().st_size for p in CASES.glob("*.txt")) < 5e6


def test_readme_lists_every_case():
    readme = (CASES / "README.md").read_text()
    for path in CASES.glob("*.txt"):
        assert path.name in readme


# -------------------------------------------------------------- schedules

@pytest.mark.parametrize("bench, clocks, stop_us, dumps", [
    ("step", 10, 10.0, [0]),
    ("gain", 19, 19.0, [0, 9]),
    ("gain2m", 19, 9.5, [0, 9]),
    ("linearity", 73, 73.0, list(range(0, 72, 8))),
    ("offset", 4, 4.0, [0]),
    ("supply", 6, 6.0, [0]),
    ("drift", 16, 16.0, [0, 6, 12, 14]),
])
def test_schedule_shape(bench, clocks, stop_us, dumps):
    (sched,) = qm.schedules(bench)
    assert len(sched) == clocks
    assert sched.stop_time == pytest.approx(stop_us * 1e-6)
    assert sched.dump_clocks == dumps


def test_schedule_inputs():
    step = qm.step_schedule()
    assert [c.x for c in step.clocks] == [0.0] + [1e-6] * 8 + [0.0]
    gain = qm.gain_schedule()
    assert [c.x for c in gain.clocks[10:18]] == [-1e-6] * 8
    leak_a, leak_b = qm.schedules("leak")
    assert len(leak_a) == 60 and len(leak_b) == 1 + qm.LEAK_REF_START + qm.LEAK_REF_CLOCKS == 4
    assert qm.LEAK_REF_CLOCKS % 2 == 0
    assert [c.x for c in leak_a.clocks[9:]] == [0.0] * 51
    assert all(c.x == 0.0 for c in leak_b.clocks)
    assert np.allclose(qm.LINEARITY_POINTS, np.arange(-1.25, 1.26, 0.3125) * 1e-6)
    lin = qm.linearity_schedule()
    assert [c.x for c in lin.clocks[8:16]] == [qm.LINEARITY_POINTS[1]] * 8
    assert [c.dump for c in lin.clocks[8:16]] == [True] + [False] * 7


def test_drift_schedule_loads_8ua():
    (sched,) = qm.schedules("drift")
    assert [c.x for c in sched.clocks] == [8e-6] + [0.0] * 15
    assert qm.DRIFT_CLOCKS % 2 == 0


def test_timings():
    assert qm.TIMING_1MHZ.edges(3) == pytest.approx(
        (3.0625e-6, 3.5e-6, 3.5625e-6, 4.0e-6))
    t2 = qm.TIMING_2MHZ
    assert t2.phi1_fall - t2.phi1_rise == pytest.approx(3 / 8 * t2.period)
    assert t2.phi2_rise - t2.phi1_fall == pytest.approx(1 / 8 * t2.period)
    assert t2.edges(1) == pytest.approx((0.5625e-6, 0.75e-6, 0.8125e-6, 1.0e-6))


# ---------------------------------------------------- records and samples

def test_read_record():
    record = qm.read_record(case("step_gain098"))
    assert list(record.columns) == ["time", "phi1", "phi2", "dump", "iop", "ion"]
    assert record.time[0] == 0.0 and record.time[-1] == pytest.approx(10e-6)
    assert np.all(np.diff(record.time) > 0)


def test_high_intervals():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0, 2.0])
    assert qm.high_intervals(t, v, 1.0) == [(0.5, 2.5), (4.5, None)]


@pytest.mark.parametrize("name, bench, period, lead", [
    ("step_gain098", "step", 1e-6, 1000e-9),
    ("gain2m_asym", "gain2m", 0.5e-6, 500e-9),
])
def test_sample_instants(name, bench, period, lead):
    (sched,) = qm.schedules(bench)
    instants = qm.sample_instants(qm.read_record(case(name)), sched)
    expected = np.arange(len(sched)) * period + lead - 5e-9
    assert instants == pytest.approx(expected, abs=1e-12)


def test_output_samples_follow_the_law():
    sched = qm.step_schedule()
    y = qm.output_samples(qm.read_record(case("step_gain098")), sched)
    expected = [2.5e-6, 3e-9] + [3e-9 + 0.98e-6 * k for k in range(1, 9)]
    assert y == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("name, bench, after_first, after_second", [
    ("gain_asym", "gain", 2e-6, 7e-9),
    ("gain2m_asym", "gain2m", -1.5e-6, -5e-9),
])
def test_gain_cases_leave_unequal_dump_residues(name, bench, after_first, after_second):
    (sched,) = qm.schedules(bench)
    y = qm.output_samples(qm.read_record(case(name)), sched)
    assert y[[1, 10]] == pytest.approx([after_first, after_second], abs=1e-12)


def test_leak_last_step_case_moves_in_the_last_clock():
    sched_a, sched_b = qm.schedules("leak")
    ya = qm.output_samples(qm.read_record(case("leak_last_step")), sched_a)
    yb = qm.output_samples(qm.read_record(case("leak_b")), sched_b)
    reference = (yb[3] - yb[1]) / qm.LEAK_REF_CLOCKS * (np.arange(len(ya)) - 9)
    change = ya - ya[9] - reference
    assert change[[58, 59]] == pytest.approx([-98e-9, 502e-9], abs=1e-12)


def test_window_mean_and_max():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 2.0, -4.0])
    assert qm.window_mean(t, v, 0.5, 2.0) == pytest.approx((1.5 * 0.5 + 2.0) / 1.5)
    assert qm.window_max_abs(t, v, 0.0, 2.5) == pytest.approx(2.0)
    assert qm.window_max_abs(t, v, 0.0, 3.0) == pytest.approx(4.0)


# ----------------------------------------------------------------- figures

@pytest.mark.parametrize("bench, files, expected", FIGURE_CASES, ids=case_id)
def test_figures(bench, files, expected):
    figures = qm.measure(bench, [case(name) for name in files])
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


@pytest.mark.parametrize("bench, files, expected", FIGURE_CASES, ids=case_id)
def test_cli_prints_figures(bench, files, expected):
    result = run_cli(*cli_args(bench, files))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(expected)
    for line, (name, value) in zip(lines, expected.items()):
        match = FIGURE_LINE.match(line)
        assert match, line
        assert match.group(1) == name
        assert float(match.group(2)) == pytest.approx(value, rel=1e-4, abs=1e-6)


@pytest.mark.parametrize("name", ["leak_a", "leak_last_step"])
def test_leak_records_in_the_wrong_order_are_refused(name):
    """Run B is 20 clocks against run A's 60: given first, it is read as a truncated A."""
    with pytest.raises(qm.RecordError, match="truncated"):
        qm.measure("leak", [case("leak_b"), case(name)])


# ---------------------------------------------------------------- failures

@pytest.mark.parametrize("bench, name, reason", FAILURE_CASES)
def test_bad_record_raises(bench, name, reason):
    with pytest.raises(qm.RecordError) as err:
        qm.measure(bench, [case(name)])
    assert reason in str(err.value).replace(str(case(name)), "<record>")


@pytest.mark.parametrize("bench, name, reason", FAILURE_CASES)
def test_cli_refuses_bad_record(bench, name, reason):
    result = run_cli(bench, case(name))
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr.replace(str(case(name)), "<record>")


def test_cli_refuses_a_bad_second_record():
    result = run_cli("leak", case("leak_a"), case("fail_truncated_b"))
    assert result.returncode != 0 and result.stdout == ""
    assert "fail_truncated_b.txt: truncated" in result.stderr


@pytest.mark.parametrize("args", [
    ["leak", case("leak_a")],
    ["step", case("step_gain098"), case("step_gain098")],
    ["step", case("step_gain098"), "--clocks", "10"],
    ["noise", case("step_gain098")],
])
def test_cli_usage_errors(args):
    result = run_cli(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


def test_linearity_without_device_margins_fails(tmp_path):
    """A linearity record with no hr_* column gives no headroom figure: it must fail."""
    lines = (CASES / "linearity_bend_low.txt").read_text().splitlines()
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if not name.startswith("hr_")]
    text = "\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n"
    path = tmp_path / "linearity_no_margins.txt"
    path.write_text(text)
    with pytest.raises(qm.RecordError, match="no hr_"):
        qm.measure("linearity", [path])
