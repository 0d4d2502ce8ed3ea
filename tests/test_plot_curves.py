# ============================================================================
# test_plot_curves.py         datasheet curves on small known runs
# ============================================================================

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plot_curves.py"
CASES = ROOT / "tests" / "cases" / "curves"
spec = importlib.util.spec_from_file_location("plot_curves", SCRIPT)
plot_curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_curves)

CAPTION = "model run on synthetic data"


def run_folder(tmp_path, bench):
    """A copy of a case laid out as signoff sim leaves a run at tt."""
    folder = tmp_path / "build" / "signoff" / ("segrid.sim." + bench) / "spec" / bench / "tt"
    shutil.copytree(CASES / bench, folder)
    return folder


def png_size(path):
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    size = os.path.getsize(path)
    assert 0 < size < plot_curves.MAX_BYTES
    return size


# ---------------------------------------------------------------- each plot
def test_settling_plot(tmp_path):
    output = tmp_path / "settling.png"
    plot_curves.settling(run_folder(tmp_path, "settle"), output)
    png_size(output)


def test_loop_gain_plot(tmp_path):
    output = tmp_path / "loop.png"
    plot_curves.loop_gain(run_folder(tmp_path, "loop_x16"), run_folder(tmp_path, "loop_x4"), output)
    png_size(output)


def test_noise_plot(tmp_path):
    output = tmp_path / "noise.png"
    plot_curves.noise(run_folder(tmp_path, "noise"), output)
    png_size(output)


def test_gain_error_plot(tmp_path):
    output = tmp_path / "gain_error.png"
    plot_curves.gain_error(CASES / "gain_error.csv", output, CAPTION)
    png_size(output)


def test_spectrum_plot(tmp_path):
    output = tmp_path / "spectrum.png"
    plot_curves.spectrum(CASES / "spectrum_x16.csv", CASES / "spectrum_x4.csv", output, CAPTION)
    png_size(output)


def test_command_line_writes_its_png(tmp_path):
    output = tmp_path / "settling.png"
    result = subprocess.run([sys.executable, str(SCRIPT), "settling", str(run_folder(tmp_path, "settle")),
                             "--output", str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    png_size(output)


# ---------------------------------------------------------------- captions
def test_caption_names_command_corner_and_netlist(tmp_path):
    folder = run_folder(tmp_path, "settle")
    assert plot_curves.run_caption(folder, "signoff/segrid.toml") == \
        "signoff sim signoff/segrid.toml settle --corner tt, extracted array"
    (folder / "cells.spice").write_text("* The cells of bench settle\n* segrid_array\n")
    assert plot_curves.run_caption(folder, "signoff/segrid.toml").endswith("--corner tt, schematic")


def test_caption_of_a_folder_from_another_configuration_fails(tmp_path):
    folder = run_folder(tmp_path, "settle")
    with pytest.raises(plot_curves.CurveError):
        plot_curves.run_caption(folder, "signoff/segrid_array.toml")


def test_empty_caption_fails(tmp_path):
    with pytest.raises(plot_curves.CurveError, match="caption"):
        plot_curves.gain_error(CASES / "gain_error.csv", tmp_path / "gain_error.png", "")


def test_sampled_term_is_stated_only_when_printed(tmp_path, monkeypatch):
    captions = []
    def keep_caption(figure, caption, output):
        plot_curves.plt.close(figure)
        captions.append(caption)
        return 1

    monkeypatch.setattr(plot_curves, "save", keep_caption)
    folder = run_folder(tmp_path, "noise")
    plot_curves.noise(folder, tmp_path / "noise.png")
    (folder / "post.log").unlink()
    plot_curves.noise(folder, tmp_path / "noise.png")
    assert "sampled kT/C term 107 uV rms" in captions[0]
    assert "kT/C" not in captions[1]


# ---------------------------------------------------------------- noise referral
def test_noise_is_referred_by_cf_over_cs():
    # The case's output density is 16 (20 + 2000/sqrt(f)) nV/sqrt(Hz).
    names, data = plot_curves.noise_total.read_ascii_raw((CASES / "noise" / "noise_spectra.raw").read_text())
    frequency, density = plot_curves.input_density(names, data)
    assert density == pytest.approx(20 + 2000 / np.sqrt(frequency), rel=1e-9)


def test_flat_spectrum_of_known_density():
    names = ["frequency", "onoise_spectrum"]
    data = np.column_stack([np.logspace(0, 6, 7), np.full(7, 1.6e-6)])
    assert plot_curves.input_density(names, data)[1] == pytest.approx(np.full(7, 100.0), rel=1e-12)


# ---------------------------------------------------------------- loop crossover
def test_single_pole_crosses_at_gain_bandwidth_with_90_degrees():
    frequency = np.logspace(2, 9, 701)
    loop = 1000 / (1 + 1j * frequency / 1e3)
    f_cross, margin = plot_curves.crossover(frequency, 20 * np.log10(abs(loop)), np.degrees(np.angle(loop)))
    assert f_cross == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90.06, abs=0.01)


def test_printed_margin_must_match_the_curve(tmp_path):
    folder = run_folder(tmp_path, "loop_x16")
    (folder / "run.log").write_text("pm_dm_deg = 60\n")
    with pytest.raises(plot_curves.CurveError, match="margin"):
        plot_curves.loop_gain(folder, run_folder(tmp_path, "loop_x4"), tmp_path / "loop.png")


def test_swapped_ranges_fail(tmp_path):
    with pytest.raises(plot_curves.CurveError, match="x4"):
        plot_curves.loop_gain(run_folder(tmp_path, "loop_x4"), run_folder(tmp_path, "loop_x16"),
                              tmp_path / "loop.png")


# ---------------------------------------------------------------- bad input
def test_missing_folder_fails(tmp_path):
    with pytest.raises(plot_curves.CurveError, match="no run folder"):
        plot_curves.settling(tmp_path / "segrid.sim.settle" / "spec" / "settle" / "tt", tmp_path / "s.png")


def test_missing_data_file_fails(tmp_path):
    folder = run_folder(tmp_path, "loop_x4")
    (folder / "loop_gain.dat").unlink()
    with pytest.raises(plot_curves.CurveError, match="missing"):
        plot_curves.loop_gain(run_folder(tmp_path, "loop_x16"), folder, tmp_path / "loop.png")


def test_garbled_waveform_fails(tmp_path):
    folder = run_folder(tmp_path, "settle")
    lines = (folder / "settle_wave.dat").read_text().splitlines()
    lines[40] = lines[40].replace("e-06", "e-0x", 1)
    (folder / "settle_wave.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_curves.CurveError, match="not numeric"):
        plot_curves.settling(folder, tmp_path / "settling.png")


def test_garbled_csv_fails(tmp_path):
    with pytest.raises(plot_curves.CurveError, match="not numeric"):
        plot_curves.gain_error(CASES / "gain_error_garbled.csv", tmp_path / "gain_error.png", CAPTION)


def test_garbled_spectra_fail(tmp_path):
    folder = run_folder(tmp_path, "noise")
    raw = folder / "noise_spectra.raw"
    lines = raw.read_text().splitlines()
    lines[-1] = "\tgarbage"
    raw.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_curves.noise_total.NoiseInputError):
        plot_curves.noise(folder, tmp_path / "noise.png")


def test_missing_column_fails(tmp_path):
    with pytest.raises(plot_curves.CurveError, match="gain_error_pct"):
        plot_curves.gain_error(CASES / "gain_error_no_column.csv", tmp_path / "gain_error.png", CAPTION)
    folder = run_folder(tmp_path, "settle")
    text = (folder / "settle_wave.dat").read_text()
    (folder / "settle_wave.dat").write_text(text.replace("v(track)", "v(clk)", 1))
    with pytest.raises(plot_curves.CurveError, match="v\\(track\\)"):
        plot_curves.settling(folder, tmp_path / "settling.png")


def test_spectrum_without_power_fails(tmp_path):
    broken = tmp_path / "spectrum_x4.csv"
    broken.write_text((CASES / "spectrum_x4.csv").read_text().replace("power_dbc", "power_db", 1))
    with pytest.raises(plot_curves.CurveError, match="power_dbc"):
        plot_curves.spectrum(CASES / "spectrum_x16.csv", broken, tmp_path / "spectrum.png", CAPTION)


@pytest.mark.parametrize("arguments", [
    ["settling", "no/such/folder"],
    ["gain-error", str(CASES / "gain_error_garbled.csv"), "--caption", CAPTION],
    ["gain-error", str(CASES / "gain_error_no_column.csv"), "--caption", CAPTION],
])
def test_command_line_exits_non_zero_with_a_message(tmp_path, arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--output", str(tmp_path / "x.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("plot_curves: ")
    assert not (tmp_path / "x.png").exists()


def test_oversize_png_fails_and_is_removed(tmp_path, monkeypatch):
    monkeypatch.setattr(plot_curves, "MAX_BYTES", 1000)
    output = tmp_path / "gain_error.png"
    with pytest.raises(plot_curves.CurveError, match="bytes"):
        plot_curves.gain_error(CASES / "gain_error.csv", output, CAPTION)
    assert not output.exists()
