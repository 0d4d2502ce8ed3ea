# ============================================================================
# test_bias_table.py          bias table on synthetic bias runs
# ============================================================================

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "bias_table.py"
CASE = ROOT / "tests" / "cases" / "bias"
spec = importlib.util.spec_from_file_location("bias_table", SCRIPT)
bias_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_table)

HEADERS = {
    "tt":      "* run at tt, 3.3 V, 27 C",
    "ss_cold": "* run at ss, 3 V, -40 C, res wcs, cap wcs, hbt wcs",
    "ss_hot":  "* run at ss, 3 V, 85 C, res wcs, cap wcs, hbt wcs",
    "ff_cold": "* run at ff, 3.6 V, -40 C, res bcs, cap bcs, hbt bcs",
}


# ---------------------------------------------------------------- helpers
def run_folder(runs, corner):
    return runs / corner / "spec" / "bias" / corner


def make_runs(tmp_path, corners=bias_table.CORNERS):
    """The case's run at every corner, laid out as make bias-table leaves it."""
    runs = tmp_path / "bias-table"
    for corner in corners:
        folder = run_folder(runs, corner)
        folder.mkdir(parents=True)
        shutil.copy(CASE / "run.log", folder / "run.log")
        shutil.copy(CASE / "post.log", folder / "post.log")
        shutil.copy(CASE / "cells.spice", folder / "cells.spice")
        (folder / "run.sp").write_text(HEADERS[corner] + "\n.end\n")
    return runs


def log_with(runs, corner, found):
    """The run's log or the device script's, whichever has a line that found accepts."""
    logs = [run_folder(runs, corner) / name for name in ("run.log", "post.log")]
    return next(log for log in logs if any(map(found, log.read_text().splitlines(True))))


def set_figure(runs, corner, name, text):
    log = log_with(runs, corner, lambda line: line.startswith(name + " ="))
    lines = log.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(name + " ="))
    lines[index] = "%s = %s" % (name, text)
    log.write_text("\n".join(lines) + "\n")


def edit_log(runs, corner, old, new):
    log = next(run_folder(runs, corner) / name for name in ("run.log", "post.log")
               if old in (run_folder(runs, corner) / name).read_text())
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


def row(rows, label):
    return next(cells for cells in rows if cells[0] == label)


def run_script(runs, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(runs), "--output", str(output)],
                          capture_output=True, text=True)


# ---------------------------------------------------------------- values in place
def test_known_values_land_in_their_cells(tmp_path):
    runs = make_runs(tmp_path)
    levels = {"tt": "1.0021", "ss_cold": "1.0963", "ss_hot": "1.0763", "ff_cold": "0.98416"}
    for corner, level in levels.items():
        set_figure(runs, corner, "v_vbn", level)
    set_figure(runs, "ss_hot", "i_xota_xtail_ua", "121.37")
    found = bias_table.read_runs(runs)

    assert row(bias_table.node_rows(found), "VBN")[2:] == ["1.002", "1.096", "1.076", "0.984"]
    assert row(bias_table.node_rows(found), "VBP")[2:] == ["1.500"] * 4
    assert row(bias_table.current_rows(found), "OTA tail")[2:] == ["20.0", "20.0", "121.4", "20.0"]
    assert row(bias_table.margin_rows(found), "xota.xsinkp")[2:] == ["**150 (300)**"] * 4
    assert row(bias_table.margin_rows(found), "xbias.xpcopy")[2:] == ["180 (300)"] * 4


def test_command_line_writes_the_table(tmp_path):
    output = tmp_path / "bias_table.rst"
    result = run_script(make_runs(tmp_path), output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith(".. Written by doc/bias_table.py")
    assert "signoff sim sweeps/datasheet.toml bias --corner CORNER" in text
    assert "extracted netlists of segrid_array and segrid_ota and the schematics" in " ".join(text.split())
    assert text.count(".. list-table::") == 3


# ---------------------------------------------------------------- least margin
@pytest.mark.parametrize("first, second", [(150, 180), (180, 150)])
def test_least_margin_in_either_order(tmp_path, first, second):
    runs = make_runs(tmp_path)
    least = "xota.xsinkp" if first < second else "xbias.xpcopy"
    for corner in bias_table.CORNERS:
        set_figure(runs, corner, "margin_xota_xsinkp_mv", str(first))
        set_figure(runs, corner, "margin_xbias_xpcopy_mv", str(second))
        edit_log(runs, corner, "least margin at xota.xsinkp", "least margin at " + least)
    found = bias_table.read_runs(runs)
    for corner in bias_table.CORNERS:
        assert found[corner]["least"] == (150, [least])
    assert row(bias_table.margin_rows(found), "least margin")[2:] == ["150 at " + least] * 4


def test_least_margin_named_wrong_fails(tmp_path):
    runs = make_runs(tmp_path)
    edit_log(runs, "tt", "least margin at xota.xsinkp", "least margin at xbias.xpcopy")
    with pytest.raises(bias_table.BiasTableError, match="least margin"):
        bias_table.read_runs(runs)


# ---------------------------------------------------------------- broken runs
def test_missing_figure_fails(tmp_path):
    runs = make_runs(tmp_path)
    edit_log(runs, "ss_hot", "v_vbnc = 1.5\n", "")
    with pytest.raises(bias_table.BiasTableError, match="has no v_vbnc"):
        bias_table.read_runs(runs)
    assert run_script(runs, tmp_path / "out.rst").returncode != 0
    assert not (tmp_path / "out.rst").exists()


def test_garbled_number_fails(tmp_path):
    runs = make_runs(tmp_path)
    set_figure(runs, "ff_cold", "margin_xota_xtail_mv", "4O0")
    with pytest.raises(bias_table.BiasTableError, match="not a number"):
        bias_table.read_runs(runs)
    assert run_script(runs, tmp_path / "out.rst").returncode != 0


def test_ngspice_error_fails(tmp_path):
    runs = make_runs(tmp_path)
    edit_log(runs, "ss_cold", "i_xbias_xrtop_ua = 20\n",
             "Error: no such device or model name n.xbias.xrtop.nr1\ni_xbias_xrtop_ua = 20\n")
    with pytest.raises(bias_table.BiasTableError, match="no such device"):
        bias_table.read_runs(runs)


def test_figure_printed_twice_fails(tmp_path):
    runs = make_runs(tmp_path)
    edit_log(runs, "tt", "v_vbn = 1.5\n", "v_vbn = 1.5\nv_vbn = 1.5\n")
    with pytest.raises(bias_table.BiasTableError, match="twice"):
        bias_table.read_runs(runs)


def test_missing_device_log_fails(tmp_path):
    runs = make_runs(tmp_path)
    (run_folder(runs, "ss_hot") / "post.log").unlink()
    with pytest.raises(bias_table.BiasTableError, match="post.log is missing"):
        bias_table.read_runs(runs)


def test_missing_corner_fails(tmp_path):
    runs = make_runs(tmp_path, corners=("tt", "ss_cold", "ff_cold"))
    with pytest.raises(bias_table.BiasTableError, match="ss_hot"):
        bias_table.read_runs(runs)
    assert run_script(runs, tmp_path / "out.rst").returncode != 0
