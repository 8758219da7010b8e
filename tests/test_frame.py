"""Tests of quota.frame on the synthetic frame and power-up records of tests/cases/
(written by tests/cases/make_frame_cases.py, whose output test_measure.py compares)."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(bench, name):
    result = subprocess.run([sys.executable, "-m", "quota.frame", bench, str(CASES / f"{name}.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if not line.startswith("#"):
            key, value = line.split(" = ")
            figures[key] = float(value)
    return result, figures


@pytest.mark.parametrize("bench, name, expected", [
    ("frame", "frame_ok", {"err_na": 7.0, "frames": 3, "gap_ns": 62.5}),
    ("frame", "frame_bad", {"err_na": 150.0, "frames": 3, "gap_ns": 30.0}),
    # settled when done of the first frame rises (9.5641 us) and its sum is read 40 ns later
    ("startup", "powerup_ok", {"err_na": 3.0, "frames": 1, "settle_us": 9.6041,
                               "idd_max_ua": 300.0, "early_edges": 0}),
    # the first frame is 150 nA off: not settled, the record's length
    ("startup", "powerup_bad", {"err_na": 150.0, "frames": 1, "settle_us": 9.644,
                                "idd_max_ua": 600.0, "early_edges": 3}),
])
def test_figures(bench, name, expected):
    result, figures = run(bench, name)
    assert result.returncode == 0, result.stderr
    assert figures.keys() == expected.keys()
    for key, value in expected.items():
        assert figures[key] == pytest.approx(value, rel=1e-4, abs=1e-3), key


def test_a_missing_frame_is_refused():
    result, figures = run("frame", "frame_short")
    assert result.returncode == 2 and figures == {}
    assert "frames of (1, 2) clocks, the harness gives (1, 2, 5)" in result.stderr


def test_a_frame_record_is_not_a_startup_record():
    result, figures = run("startup", "frame_ok")
    assert result.returncode == 2 and figures == {}
    assert "idd" in result.stderr
