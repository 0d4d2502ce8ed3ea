# ============================================================================
# test_merge_fingers.py       extracted fingers joined into devices
# ============================================================================

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers" / "amp.spice"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        match = merge_fingers.MOS.match(line)
        if match:
            found[match.group(1)] = (match.groups()[1:5],
                                     dict(re.findall(r"(\w+)=(\S+)", match.group(7))))
    return found


def test_parallel_fingers_are_joined():
    text, fingers, written = merge_fingers.merge(CASE.read_text())
    assert (fingers, written) == (7, 3)
    found = devices(text)
    assert sorted(found) == ["X0", "X2", "X6"]
    nets, values = found["X2"]
    assert nets == ("out", "in", "vss", "vss")
    assert values["ng"] == "3"
    assert merge_fingers.number(values["w"]) == pytest.approx(3e-6)
    assert merge_fingers.number(values["as"]) == pytest.approx(2.1e-12)
    assert merge_fingers.number(values["ad"]) == pytest.approx(1.5e-12)
    assert found["X6"][1]["ng"] == "1"            # another length is another device
    assert "C0 out vss 12.5f" in text


def test_reversed_finger_swaps_its_areas():
    # X1 lists vdd as drain; its drain area belongs to X0's source side.
    _, values = devices(merge_fingers.merge(CASE.read_text())[0])["X0"]
    assert merge_fingers.number(values["ad"]) == pytest.approx(2e-12)
    assert merge_fingers.number(values["as"]) == pytest.approx(4e-12)
    assert merge_fingers.number(values["pd"]) == pytest.approx(12e-6)
    assert merge_fingers.number(values["ps"]) == pytest.approx(24e-6)
    assert merge_fingers.number(values["w"]) == pytest.approx(8e-6)


def test_tied_dummy_is_dropped():
    text = merge_fingers.merge(CASE.read_text())[0]
    assert "X5" not in text


@pytest.mark.parametrize("old, new", [("w=1u l=1u pre_layout=0\nX3", "w=1x l=1u pre_layout=0\nX3"),
                                      ("ad=0.5p pd=3u as=0.7p ps=4u w=1u l=2u", "ad=0.5p pd=3u as=0.7p ps=4u l=2u"),
                                      (".ends", "* no end"),
                                      ("l=2u pre_layout=0\nX2", "l=2u ng=2 pre_layout=0\nX2")])
def test_garbled_netlist_fails(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "amp.spice"
    path.write_text(text.replace(old, new, 1))
    run = subprocess.run([sys.executable, str(SCRIPT), str(path), "--output", str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "merge_fingers:" in run.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                          "--output", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
