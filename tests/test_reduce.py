"""layout/reduce.py on a small netlist written for the test (tests/cases/reduce_block.spice)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

LINES = (ROOT / "tests" / "cases" / "reduce_block.spice").read_text().splitlines(True)


def devices(text):
    return [line.split() for line in text if line.startswith("X")]


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_merge_with_swapped_terminals():
    text, (before, after) = reduce.reduce_lines(LINES)
    assert (before, after) == (6, 4)
    merged = [d for d in devices(text) if d[1:5] == ["a", "g", "vss", "vss"] and params(d)["l"] == "1u"
              and params(d)["ng"] == "2"]
    assert len(merged) == 1
    p = params(merged[0])
    assert p["w"] == "4u"
    # X1's drain is vss: its areas follow the swap (drain a gets 0.68 + 0.68, source vss 0.68 + 0.5)
    assert p["ad"] == "1.36p" and p["as"] == "1.18p"
    assert p["pd"] == "9.36u" and p["ps"] == "8.18u"
    assert p["pre_layout"] == "0"


def test_other_lengths_and_finger_widths_stay_apart():
    text, _ = reduce.reduce_lines(LINES)
    kept = [(d[1:5], params(d)["w"], params(d)["l"]) for d in devices(text)]
    assert (["b", "g", "vss", "vss"], "2u", "2u") in kept
    assert (["a", "g", "vss", "vss"], "1u", "1u") in kept


def test_shorted_dummy_left_out_and_capacitors_kept():
    text, _ = reduce.reduce_lines(LINES)
    assert not [d for d in devices(text) if d[1] == d[2] == d[3] == d[4]]
    assert [line for line in text if line.startswith("C")] == [l for l in LINES if l.startswith("C")]


def test_drain_equals_source_takes_the_drain_junction():
    text, _ = reduce.reduce_lines(LINES)
    dummy = [d for d in devices(text) if d[1] == d[3] == "a" and d[2] == "b"]
    assert len(dummy) == 1
    p = params(dummy[0])
    assert (p["as"], p["ps"]) == ("0.102p", "1.28u") == (p["ad"], p["pd"])


def test_unknown_parameter_is_refused():
    bad = LINES[:2] + ["X9 a g vss vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=2\n"] + LINES[2:]
    with pytest.raises(ValueError):
        reduce.reduce_lines(bad)
