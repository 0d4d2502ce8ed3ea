# ============================================================================
# test_rule_margins.py        LU.b and wide-metal spacing margins
# ============================================================================

import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from layout import rule_margins

SCRIPT = ROOT / "layout" / "rule_margins.py"

LINE = re.compile(r"^(\S+)\s+(\S+)\s+(largest|least)\s+(-?[\d.]+) um\s+limit\s+([\d.]+) um\s+"
                  r"margin\s+(-?[\d.]+) um\s+at \(\S+, \S+\)\s+(ok|violated)$")

# A lone substrate tie and a narrow Metal1 line, so that both checks can run.
BASE = [("Activ", (-50, -50, -49, -49)), ("pSD", (-50.2, -50.2, -48.8, -48.8)),
        ("Metal1", (-50, -40, -45, -39.8))]


def _write(path, shapes, cell="segrid_array"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*rule_margins.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def _run(tmp_path, capsys, shapes, *options):
    path = _write(tmp_path / "case.gds", BASE + list(shapes))
    status = rule_margins.main([str(path), *options])
    lines = {}
    for line in capsys.readouterr().out.splitlines():
        rule = line.split()[0]
        assert rule not in lines, line
        match = LINE.match(line)
        lines[rule] = ({"value": float(match[4]), "margin": float(match[6])} if match
                       else {"text": line})
    return status, lines


def _tie(x, y=0.0):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


# ---------------------------------------------------------------- LU.b

# The N+ square spans x 0 to 1 and the tie starts at x, so the far edge of the
# N+ square is x from the tie.


@pytest.mark.parametrize("x, status", [(19.9, 0), (20.1, 1)])
def test_latchup_reach(tmp_path, capsys, x, status):
    found, lines = _run(tmp_path, capsys, [("Activ", (0, 0, 1, 1))] + _tie(x))
    assert found == status
    assert lines["LU.b"]["value"] == pytest.approx(x, abs=0.005)
    assert lines["LU.b"]["margin"] == pytest.approx(20.0 - x, abs=0.005)


def test_latchup_distance_is_euclidean(tmp_path, capsys):
    # 15 um apart on both axes: 21.213 um, though only 15 um on either axis
    found, lines = _run(tmp_path, capsys, [("Activ", (0, 0, 0.5, 0.5))] + _tie(15, 15))
    assert found == 1
    assert lines["LU.b"]["value"] == pytest.approx(15 * 2 ** 0.5, abs=0.005)


def test_latchup_layers_follow_the_deck(tmp_path, capsys):
    decoys = [("Activ", (5, 0, 6, 1)), ("pSD", (5, 0, 6, 1)), ("NWell", (4, -1, 7, 2)),
              ("Activ", (0, 60, 1, 61)), ("NWell", (-1, 59, 2, 62)),
              ("Activ", (0, -60, 1, -59)), ("nSD.block", (-1, -61, 2, -58))]
    found, lines = _run(tmp_path, capsys, [("Activ", (0, 0, 1, 1))] + _tie(19.9) + decoys)
    assert found == 0
    assert lines["LU.b"]["value"] == pytest.approx(19.9, abs=0.005)


@pytest.mark.parametrize("first, second", [(12.0, 17.0), (17.0, 12.0)])
def test_latchup_takes_the_farthest(tmp_path, capsys, first, second):
    shapes = ([("Activ", (0, 0, 1, 1))] + _tie(first)
              + [("Activ", (0, 100, 1, 101))] + _tie(second, 100))
    found, lines = _run(tmp_path, capsys, shapes)
    assert found == 0
    assert lines["LU.b"]["value"] == pytest.approx(17.0, abs=0.005)


def test_latchup_without_tie_is_violated(tmp_path, capsys):
    path = _write(tmp_path / "case.gds", [("Activ", (0, 0, 1, 1)), ("Metal1", (0, 5, 5, 5.2))])
    assert rule_margins.main([str(path)]) == 1
    assert "no substrate tie  violated" in capsys.readouterr().out


# ---------------------------------------------------------------- wide-metal spacing


def _pair(layer, width, gap, neighbour, run=60.0):
    """A wide line 100 um long and a neighbour above it over the given run."""
    return [(layer, (0, 0, 100, width)), (layer, (10, width + gap, 10 + run, width + gap + neighbour))]


@pytest.mark.parametrize("layer, rule, width, gap, neighbour, space, status", [
    ("Metal2",    "M2.e",   0.5, 0.23, 0.2, 0.24, 1),
    ("Metal2",    "M2.e",   0.5, 0.25, 0.2, 0.24, 0),
    ("Metal1",    "M1.e",   0.4, 0.21, 0.2, 0.22, 1),
    ("Metal1",    "M1.e",   0.4, 0.23, 0.2, 0.22, 0),
    ("Metal3",    "M3.f",  12.0, 0.50, 0.3, 0.60, 1),
    ("TopMetal2", "TM2.bR", 6.0, 4.90, 2.0, 5.00, 1),
    ("TopMetal2", "TM2.bR", 6.0, 5.10, 2.0, 5.00, 0),
])
def test_wide_metal_spacing(tmp_path, capsys, layer, rule, width, gap, neighbour, space, status):
    found, lines = _run(tmp_path, capsys, _pair(layer, width, gap, neighbour))
    assert found == status
    assert lines[rule]["value"] == pytest.approx(gap, abs=0.005)
    assert lines[rule]["margin"] == pytest.approx(gap - space, abs=0.005)


@pytest.mark.parametrize("layer, rule, width, gap, neighbour, run, counted", [
    ("Metal2",    "M2.e",   0.5, 0.23, 0.2,  0.99, False),
    ("Metal2",    "M2.e",   0.5, 0.23, 0.2,  1.01, True),
    ("TopMetal2", "TM2.bR", 6.0, 4.90, 2.0, 49.90, False),
    ("TopMetal2", "TM2.bR", 6.0, 4.90, 2.0, 50.10, True),
])
def test_run_threshold(tmp_path, capsys, layer, rule, width, gap, neighbour, run, counted):
    found, lines = _run(tmp_path, capsys, _pair(layer, width, gap, neighbour, run))
    assert found == (1 if counted else 0)
    if counted:
        assert lines[rule]["value"] == pytest.approx(gap, abs=0.005)
    else:
        assert "no neighbour closer than" in lines[rule]["text"]


@pytest.mark.parametrize("width, counted", [(0.39, False), (0.40, True)])
def test_width_threshold(tmp_path, capsys, width, counted):
    found, lines = _run(tmp_path, capsys, _pair("Metal2", width, 0.23, 0.2))
    assert found == (1 if counted else 0)
    assert ("value" in lines["M2.e"]) == counted


@pytest.mark.parametrize("below, above", [(0.26, 0.30), (0.30, 0.26)])
def test_spacing_takes_the_least(tmp_path, capsys, below, above):
    shapes = _pair("Metal2", 0.5, above, 0.2) + [("Metal2", (10, -below - 0.2, 60, -below))]
    found, lines = _run(tmp_path, capsys, shapes)
    assert found == 0
    assert lines["M2.e"]["value"] == pytest.approx(0.26, abs=0.005)


def test_two_wide_lines_facing(tmp_path, capsys):
    found, lines = _run(tmp_path, capsys, _pair("Metal4", 0.5, 0.23, 0.5))
    assert found == 1
    assert lines["M4.e"]["value"] == pytest.approx(0.23, abs=0.005)


# ---------------------------------------------------------------- inputs that cannot be checked


def test_missing_file(tmp_path):
    assert rule_margins.main([str(tmp_path / "absent.gds")]) == 2


@pytest.mark.parametrize("cut", [True, False])
def test_garbled_file(tmp_path, cut):
    path = _write(tmp_path / "case.gds", BASE)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2] if cut else b"GDS of segrid_array\n" + data[20:])
    assert rule_margins.main([str(path)]) == 2


def test_absent_top_cell(tmp_path):
    path = _write(tmp_path / "case.gds", BASE, cell="other_array")
    assert rule_margins.main([str(path)]) == 2
    assert rule_margins.main([str(path), "--cell", "other_array"]) == 0


@pytest.mark.parametrize("names", [(), ("Activ", "pSD"), ("Metal2",)],
                         ids=["none", "no metal", "no Activ"])
def test_missing_layers(tmp_path, names):
    path = tmp_path / "case.gds"
    layout = db.Layout()
    top = layout.create_cell("segrid_array")
    for layer in [(99, 0)] + [rule_margins.LAYERS[name] for name in names]:
        top.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 10, 1))
    layout.write(str(path))
    assert rule_margins.main([str(path)]) == 2


def test_exit_status_of_the_script(tmp_path):
    good = _write(tmp_path / "good.gds", BASE)
    bad = _write(tmp_path / "bad.gds", BASE + _pair("Metal2", 0.5, 0.23, 0.2))
    for path, status in [(good, 0), (bad, 1), (tmp_path / "absent.gds", 2)]:
        run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True,
                             text=True, timeout=120)
        assert run.returncode == status, run.stdout + run.stderr
