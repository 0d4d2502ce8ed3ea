# ============================================================================
# test_device_op.py           device table on an extracted block
# ============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "device_op.py"
CASE = ROOT / "tests" / "cases" / "device_op"
spec = importlib.util.spec_from_file_location("device_op", SCRIPT)
device_op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(device_op)

GROUPS = (("xamp", "pmos", ("xload",), ("xload",)),
          ("xamp", "nmos", ("xin",), ("xin",)))


def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def figures(folder):
    pieces = device_op.device_figures(folder, CASE / "cells", GROUPS)
    lines = device_op.report(pieces, GROUPS)
    values = dict(line.split(" = ") for line in lines if " = " in line)
    return {name: float(value) for name, value in values.items()}, lines[-1]


# ---------------------------------------------------------------- known answer
def test_pieces_add_and_the_worst_piece_sets_the_margin(tmp_path):
    values, least = figures(run_copy(tmp_path))
    assert values["i_xamp_xload_ua"] == pytest.approx(22.0)
    assert values["margin_xamp_xload_mv"] == pytest.approx(600.0)
    assert values["overdrive_xamp_xload_mv"] == pytest.approx(400.0)
    assert values["i_xamp_xin_ua"] == pytest.approx(25.0)
    assert values["margin_xamp_xin_mv"] == pytest.approx(1250.0)
    assert values["margin_least_mv"] == pytest.approx(600.0)
    assert least == "least margin at xamp.xload"


def test_worst_piece_in_either_order(tmp_path):
    folder = run_copy(tmp_path)
    rows = {"ids": ("1.2e-05", "1e-05"), "vds": ("0.9", "1.0"), "vdss": ("0.3", "0.2"),
            "vgs": ("1.1", "1.0")}
    log = folder / "run.log"
    lines = log.read_text().splitlines()
    for k, line in enumerate(lines[:12]):
        words = line.split()
        if words and words[0] in rows and words[1:3] == list(rows[words[0]]):
            lines[k] = "  ".join([words[0], words[2], words[1]] + words[3:])
    log.write_text("\n".join(lines) + "\n")
    values, _ = figures(folder)
    assert values["i_xamp_xload_ua"] == pytest.approx(22.0)
    assert values["margin_xamp_xload_mv"] == pytest.approx(600.0)
    assert values["overdrive_xamp_xload_mv"] == pytest.approx(400.0)


def test_command_line_fails_without_the_product_blocks(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(run_copy(tmp_path)),
                             "--cells", str(CASE / "cells")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "has no block xbias" in result.stderr


# ---------------------------------------------------------------- broken runs
def test_name_cut_inside_the_device_fails(tmp_path):
    folder = run_copy(tmp_path)
    edit(folder / "run.log", "n.xamp.x2.nsg13_hv_nmo", "n.xamp.xinput_device_")
    with pytest.raises(device_op.DeviceOpError, match="cut short"):
        figures(folder)


def test_missing_log_fails(tmp_path):
    folder = run_copy(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(device_op.DeviceOpError, match="run.log is missing"):
        figures(folder)


def test_garbled_value_fails(tmp_path):
    folder = run_copy(tmp_path)
    edit(folder / "run.log", "1.2e-05", "1.2e-O5")
    with pytest.raises(device_op.DeviceOpError, match="not a number"):
        figures(folder)


def test_piece_without_operating_point_fails(tmp_path):
    folder = run_copy(tmp_path)
    edit(folder / "run.log", "n.xamp.x2.nsg13_hv_nmo", "n.xamp.x9.nsg13_hv_nmo")
    with pytest.raises(device_op.DeviceOpError, match="xamp.x2"):
        figures(folder)


def test_piece_with_no_schematic_device_fails(tmp_path):
    folder = run_copy(tmp_path)
    edit(folder / "cells.spice", "X2 out in vss vss", "X2 out bias vss vss")
    with pytest.raises(device_op.DeviceOpError, match="0 schematic devices"):
        figures(folder)
