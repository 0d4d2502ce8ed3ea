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


# ---------------------------------------------------------------- synthetic data
# The waveforms and spectra of the cases are written here from their
# formulas.  The hand-typed logs, decks and cell lists beside them are in
# tests/cases/curves.
SETTLE_START = 3.0e-6
SETTLE_SAMPLE = 4.0011e-6
SETTLE_TAU = 0.28631e-6 / np.log(1000)
LOOP = {"loop_x16": (10 ** (49 / 20), 1e4, 2e8), "loop_x4": (10 ** (60 / 20), 1e4, 2e8)}


def settle_wave(folder):
    time = np.union1d(np.arange(2.9e-6, 4.2501e-6, 10e-9), [SETTLE_SAMPLE - 0.1e-9, SETTLE_SAMPLE + 0.1e-9])
    rising = np.where(time >= SETTLE_START, 1 - np.exp(-(time - SETTLE_START) / SETTLE_TAU), 0.0)
    tracking = (time >= SETTLE_START) & (time < SETTLE_SAMPLE)
    vod = np.where(time < SETTLE_SAMPLE, rising, 0.0)
    across = np.where(time < SETTLE_SAMPLE, rising, 1.0009)
    rows = [" time              vod               across            v(track)         "]
    rows += [" %.10e %.10e %.10e %.10e" % row for row in zip(time, vod, across, 3.3 * tracking)]
    (folder / "settle_wave.dat").write_text("\n".join(rows) + "\n")


def loop_transfer(bench, frequency):
    gain, pole, second = LOOP[bench]
    return gain / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / second))


def loop_margin(bench):
    """Crossover and phase margin of the case's two-pole loop, by bisection."""
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop_transfer(bench, middle)) > 1 else (low, middle)
    return low, 180 + np.degrees(np.angle(loop_transfer(bench, low)))


def loop_gain(folder, bench):
    frequency = np.logspace(2, 10, 81)
    loop = loop_transfer(bench, frequency)
    rows = [" frequency         t_db              t_deg            "]
    rows += [" %.10e %.10e %.10e" % row
             for row in zip(frequency, 20 * np.log10(abs(loop)), np.degrees(np.angle(loop)))]
    (folder / "loop_gain.dat").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text("pm_dm_deg = %.6g\n" % loop_margin(bench)[1])


def noise_spectra(folder):
    """Input density 20 + 2000/sqrt(f) nV/sqrt(Hz), and 16 times that at the output."""
    frequency = 10 ** (np.arange(46) / 10)
    inoise = 1e-9 * (20 + 2000 / np.sqrt(frequency))
    rows = ["Title: * synthetic case", "Plotname: Noise Spectral Density Curves", "Flags: real",
            "No. Variables: 3", "No. Points: 46", "Variables:",
            "\t0\tfrequency\tfrequency grid=3", "\t1\tinoise_spectrum\tvoltage-density",
            "\t2\tonoise_spectrum\tvoltage-density", "Values:"]
    for index, (f, density) in enumerate(zip(frequency, inoise)):
        rows += [" %d\t%.15e" % (index, f), "\t%.15e" % density, "\t%.15e" % (16 * density)]
    (folder / "noise_spectra.raw").write_text("\n".join(rows) + "\n")


def spectrum_csv(path, harmonic_dbc):
    noise = np.random.default_rng(7).normal(-120, 3, 251)
    noise[37] = 0.0
    noise[111] = harmonic_dbc
    rows = ["frequency_hz,power_dbc"] + ["%d,%.2f" % (1000 * index, value) for index, value in enumerate(noise)]
    path.write_text("\n".join(rows) + "\n")
    return path


def gain_error_csv(path, garble=False, drop_column=False):
    header = "range,vin_v,vout_v" + ("" if drop_column else ",gain_error_pct")
    rows = [header]
    for range_name, nominal, error in (("x16", 16, -0.28), ("x4", 4, -0.08)):
        for vin in np.linspace(-1, 1, 8) / nominal:
            deviation = error - 0.02 * (vin * nominal) ** 2
            vout = nominal * vin * (1 + deviation / 100)
            row = "%s,%.6g,%.6g" % (range_name, vin, vout)
            rows.append(row if drop_column else row + ",%.4f" % deviation)
    if garble:
        rows[3] = rows[3].replace(rows[3].split(",")[2], "1.2.3", 1)
    path.write_text("\n".join(rows) + "\n")
    return path


WRITERS = {"settle": settle_wave, "noise": noise_spectra,
           "loop_x16": lambda folder: loop_gain(folder, "loop_x16"),
           "loop_x4": lambda folder: loop_gain(folder, "loop_x4")}


def run_folder(tmp_path, bench):
    """A case laid out as signoff sim leaves a run at tt."""
    folder = tmp_path / "build" / "signoff" / ("segrid.sim." + bench) / "spec" / bench / "tt"
    shutil.copytree(CASES / bench, folder)
    WRITERS[bench](folder)
    return folder


@pytest.fixture
def model_csv(tmp_path):
    folder = tmp_path / "model"
    folder.mkdir()
    return {
        "gain_error": gain_error_csv(folder / "gain_error.csv"),
        "garbled": gain_error_csv(folder / "gain_error_garbled.csv", garble=True),
        "no_column": gain_error_csv(folder / "gain_error_no_column.csv", drop_column=True),
        "x16": spectrum_csv(folder / "spectrum_x16.csv", -88.0),
        "x4": spectrum_csv(folder / "spectrum_x4.csv", -99.0),
    }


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


def test_gain_error_plot(tmp_path, model_csv):
    output = tmp_path / "gain_error.png"
    plot_curves.gain_error(model_csv["gain_error"], output, CAPTION)
    png_size(output)


def test_spectrum_plot(tmp_path, model_csv):
    output = tmp_path / "spectrum.png"
    plot_curves.spectrum(model_csv["x16"], model_csv["x4"], output, CAPTION)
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
    (folder / "cells.spice").write_text("* The cells of bench settle\n"
                                        "* segrid_ota, extracted by Magic\n"
                                        "* segrid_array, extracted by Magic\n")
    assert plot_curves.run_caption(folder, "signoff/segrid.toml").endswith(
        "--corner tt, extracted array ota")


def test_caption_of_a_folder_from_another_configuration_fails(tmp_path):
    folder = run_folder(tmp_path, "settle")
    with pytest.raises(plot_curves.CurveError):
        plot_curves.run_caption(folder, "signoff/segrid_array.toml")


def test_empty_caption_fails(tmp_path, model_csv):
    with pytest.raises(plot_curves.CurveError, match="caption"):
        plot_curves.gain_error(model_csv["gain_error"], tmp_path / "gain_error.png", "")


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
def test_noise_is_referred_by_cf_over_cs(tmp_path):
    folder = run_folder(tmp_path, "noise")
    names, data = plot_curves.noise_total.read_ascii_raw((folder / "noise_spectra.raw").read_text())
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


def test_garbled_csv_fails(tmp_path, model_csv):
    with pytest.raises(plot_curves.CurveError, match="not numeric"):
        plot_curves.gain_error(model_csv["garbled"], tmp_path / "gain_error.png", CAPTION)


def test_garbled_spectra_fail(tmp_path):
    folder = run_folder(tmp_path, "noise")
    raw = folder / "noise_spectra.raw"
    lines = raw.read_text().splitlines()
    lines[-1] = "\tgarbage"
    raw.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_curves.noise_total.NoiseInputError):
        plot_curves.noise(folder, tmp_path / "noise.png")


def test_missing_column_fails(tmp_path, model_csv):
    with pytest.raises(plot_curves.CurveError, match="gain_error_pct"):
        plot_curves.gain_error(model_csv["no_column"], tmp_path / "gain_error.png", CAPTION)
    folder = run_folder(tmp_path, "settle")
    text = (folder / "settle_wave.dat").read_text()
    (folder / "settle_wave.dat").write_text(text.replace("v(track)", "v(clk)", 1))
    with pytest.raises(plot_curves.CurveError, match="v\\(track\\)"):
        plot_curves.settling(folder, tmp_path / "settling.png")


def test_spectrum_without_power_fails(tmp_path, model_csv):
    broken = tmp_path / "spectrum_x4.csv"
    broken.write_text(model_csv["x4"].read_text().replace("power_dbc", "power_db", 1))
    with pytest.raises(plot_curves.CurveError, match="power_dbc"):
        plot_curves.spectrum(model_csv["x16"], broken, tmp_path / "spectrum.png", CAPTION)


@pytest.mark.parametrize("arguments", [
    ["settling", "no/such/folder"],
    ["gain-error", "garbled", "--caption", CAPTION],
    ["gain-error", "no_column", "--caption", CAPTION],
])
def test_command_line_exits_non_zero_with_a_message(tmp_path, model_csv, arguments):
    arguments = [str(model_csv.get(argument, argument)) for argument in arguments]
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments, "--output", str(tmp_path / "x.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("plot_curves: ")
    assert not (tmp_path / "x.png").exists()


def test_oversize_png_fails_and_is_removed(tmp_path, monkeypatch, model_csv):
    monkeypatch.setattr(plot_curves, "MAX_BYTES", 1000)
    output = tmp_path / "gain_error.png"
    with pytest.raises(plot_curves.CurveError, match="bytes"):
        plot_curves.gain_error(model_csv["gain_error"], output, CAPTION)
    assert not output.exists()
