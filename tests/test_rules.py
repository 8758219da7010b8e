"""layout/rules.py on small drawn cases with known answers, at and just beside each limit."""
import importlib.util
import pathlib

import pytest
import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def draw(tmp_path, boxes, name="case"):
    """Write a GDS with boxes (layer name, x1, y1, x2, y2 in um) in one top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*rules.LAYERS[layer])
        top.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [("activ", x1, y1, x2, y2), ("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1),
            ("cont", x1 + 0.3, y1 + 0.3, x1 + 0.46, y1 + 0.46)]


def margins(path):
    return {(name, wider): (least, space) for name, wider, _, space, least in rules.measure(path)[1]}


# LU.b: an N+ strip whose far end lies 20 um, and 20.005 um, from a tie
@pytest.mark.parametrize("far, passes", [(21.0, True), (21.005, False)])
def test_lu_b_at_limit(tmp_path, far, passes):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("activ", 3, 0, far, 1)])
    distance = rules.measure(path)[0]
    assert distance == pytest.approx(far - 1, abs=1e-6)
    assert (distance <= rules.LU_B_UM) == passes


def test_lu_b_ignores_n_active_in_a_well(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [("activ", 3, 0, 4, 1), ("activ", 40, 0, 41, 1),
                                             ("nwell", 39, -1, 42, 2)])
    assert rules.measure(path)[0] == pytest.approx(3.0, abs=1e-6)


def test_lu_b_without_tie_is_infinite(tmp_path):
    path = draw(tmp_path, [("activ", 0, 0, 1, 1)])
    assert rules.measure(path)[0] == float("inf")


def test_lu_b_uncontacted_tie_does_not_count(tmp_path):
    path = draw(tmp_path, [("activ", 0, 0, 1, 1), ("psd", -0.1, -0.1, 1.1, 1.1), ("activ", 3, 0, 4, 1)])
    assert rules.measure(path)[0] == float("inf")


# wide-metal spacing: a wide line with a neighbour over a 2 um run
def pair(layer, width, space, run=2.0, length=None):
    length = length or run + 2
    return [(layer, 0, 0, length, width), (layer, 1, width + space, 1 + run, width + space + 0.2)]


@pytest.mark.parametrize("layer, width, space, rule_space, passes", [
    ("metal1", 0.305, 0.22, 0.22, True),
    ("metal1", 0.305, 0.215, 0.22, False),
    ("metal2", 0.395, 0.24, 0.24, True),
    ("metal2", 0.395, 0.235, 0.24, False),
    ("metal5", 0.395, 0.235, 0.24, False),
])
def test_wide_line_space(tmp_path, layer, width, space, rule_space, passes):
    path = draw(tmp_path, pair(layer, width, space))
    least, needed = margins(path)[(layer, 0.30 if layer == "metal1" else 0.39)]
    assert needed == rule_space
    assert least == pytest.approx(space, abs=1e-6)
    assert (least >= needed - 1e-9) == passes


@pytest.mark.parametrize("layer, width", [("metal1", 0.30), ("metal2", 0.39)])
def test_line_at_the_width_limit_is_not_wide(tmp_path, layer, width):
    path = draw(tmp_path, pair(layer, width, 0.2))
    least, _ = margins(path)[(layer, width)]
    assert least is None


@pytest.mark.parametrize("run, judged", [(1.0, False), (1.005, True)])
def test_run_limit(tmp_path, run, judged):
    path = draw(tmp_path, pair("metal1", 0.305, 0.215, run=run))
    least, _ = margins(path)[("metal1", 0.30)]
    assert (least is not None) == judged


@pytest.mark.parametrize("space, passes", [(0.6, True), (0.595, False)])
def test_very_wide_line(tmp_path, space, passes):
    path = draw(tmp_path, pair("metal3", 10.005, space, run=10.5))
    least, needed = margins(path)[("metal3", 10.0)]
    assert needed == 0.6
    assert (least >= needed - 1e-9) == passes


def test_very_wide_rule_needs_width_above_10(tmp_path):
    path = draw(tmp_path, pair("metal3", 10.0, 0.3, run=10.5))
    assert margins(path)[("metal3", 10.0)][0] is None
    assert margins(path)[("metal3", 0.39)][0] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("space, passes", [(5.0, True), (4.995, False)])
def test_topmetal2(tmp_path, space, passes):
    path = draw(tmp_path, pair("topmetal2", 5.005, space, run=50.5))
    least, needed = margins(path)[("topmetal2", 5.0)]
    assert (least >= needed - 1e-9) == passes


def test_topmetal2_run_at_limit_not_judged(tmp_path):
    path = draw(tmp_path, pair("topmetal2", 5.005, 4.0, run=50.0))
    assert margins(path)[("topmetal2", 5.0)][0] is None


def test_main_prints_worst_figures(tmp_path, capsys):
    good = draw(tmp_path, tie(0, 0, 1, 1) + [("activ", 3, 0, 10, 1)] + pair("metal1", 0.305, 0.3), "good")
    bad = draw(tmp_path, tie(0, 0, 1, 1) + [("activ", 3, 0, 25, 1)] + pair("metal2", 0.395, 0.2), "bad")
    rules.main([good, bad])
    out = capsys.readouterr().out
    assert "lu_b_um = 24.000" in out
    assert "wide_space_margin_um = -0.040" in out
