# ============================================================================
# test_noise_total.py         known answers for the noise sum
# ============================================================================

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_total.py"
spec = importlib.util.spec_from_file_location("noise_total", SCRIPT)
noise_total = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_total)


# ---------------------------------------------------------------- sampled term
def test_sampled_term_with_feedback_and_parasitic():
    # 2kT(1 pF + 62.5 fF + 0.25 pF)/(1 pF)^2 at 85 C: 113.9 uV
    value = noise_total.sampled_noise_uv(1.3125e-12, 1e-12, 85)
    assert value == pytest.approx(113.9, abs=0.1)


def test_sampled_term_of_cs_alone():
    # 2kT/CS at 85 C with 1 pF: 99.4 uV
    assert noise_total.sampled_noise_uv(1e-12, 1e-12, 85) == pytest.approx(99.4, abs=0.1)


def test_sampled_term_scales_with_temperature():
    cold = noise_total.sampled_noise_uv(1.3e-12, 1e-12, -40)
    hot = noise_total.sampled_noise_uv(1.3e-12, 1e-12, 85)
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 233.15), rel=1e-9)


def test_bad_capacitances_fail():
    with pytest.raises(noise_total.NoiseInputError):
        noise_total.sampled_noise_uv(0, 1e-12, 27)
    with pytest.raises(noise_total.NoiseInputError):
        noise_total.sampled_noise_uv(0.5e-12, 1e-12, 27)


# ---------------------------------------------------------------- parts
def test_parts_refer_output_noise_by_sixteen():
    # 320 uV at the output is 20 uV at the input; the sum is Pythagorean.
    amplify, sampled, total = noise_total.input_noise_parts(320.0, 1312.5, 62.5, 85)
    assert amplify == pytest.approx(20.0)
    assert sampled == pytest.approx(113.9, abs=0.1)
    assert total == pytest.approx(math.hypot(20.0, sampled))


def test_negative_output_noise_fails():
    with pytest.raises(noise_total.NoiseInputError):
        noise_total.input_noise_parts(-1.0, 1312.5, 62.5, 27)


# ---------------------------------------------------------------- log reading
def test_last_value_of_a_name_is_taken():
    text = "onoise_uv = 1\nc_sum_ff = 1300\ncu_ff = 62\nonoise_uv = 2\n"
    assert noise_total.read_figures(text, ("onoise_uv", "c_sum_ff", "cu_ff"))["onoise_uv"] == 2


def test_missing_figure_fails():
    with pytest.raises(noise_total.NoiseInputError, match="cu_ff"):
        noise_total.read_figures("onoise_uv = 1\nc_sum_ff = 1300\n", ("onoise_uv", "c_sum_ff", "cu_ff"))


def test_garbled_figure_fails():
    with pytest.raises(noise_total.NoiseInputError):
        noise_total.read_figures("onoise_uv = 1.2.3\n", ("onoise_uv",))
    with pytest.raises(noise_total.NoiseInputError):
        noise_total.read_figures("onoise_uv = nan\n", ("onoise_uv",))


# ---------------------------------------------------------------- spectra
FREQUENCY = np.logspace(0, 3, 31)
THERMAL = 4e-14                     # V^2/Hz, flat
FLICKER = 9e-12                     # V^2, over f
SHOT = 2.5e-11                      # V^2 Hz, over f^2


def spectra_text(columns, points=None):
    names = ["frequency"] + [name for name, _ in columns]
    rows = np.column_stack([FREQUENCY] + [values for _, values in columns])
    points = len(FREQUENCY) if points is None else points
    lines = ["Title: known spectra", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % points, "Variables:"]
    lines += ["\t%d\t%s\tvoltage-density" % (index, name) for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(" %d\t%.15e" % (index, row[0]))
        lines += ["\t%.15e" % value for value in row[1:]]
    return "\n".join(lines) + "\n"


def known_columns():
    thermal = np.sqrt(np.full(len(FREQUENCY), THERMAL))
    flicker = np.sqrt(FLICKER / FREQUENCY)
    shot = np.sqrt(SHOT / FREQUENCY ** 2)
    device = np.sqrt(thermal ** 2 + flicker ** 2 + shot ** 2)
    return [("onoise_n.x1.nsg13_hv_nmos", device),
            ("onoise_n.x1.nsg13_hv_nmos_idid", thermal),
            ("onoise_n.x1.nsg13_hv_nmos_flicker", flicker),
            ("onoise_n.x1.nsg13_hv_nmos_ibd", shot),
            ("onoise_spectrum", device)]


def test_power_law_integral_is_exact():
    flat = noise_total.integrate_power_law(FREQUENCY, np.full(len(FREQUENCY), THERMAL))
    assert flat == pytest.approx(THERMAL * 999, rel=1e-9)
    over_f = noise_total.integrate_power_law(FREQUENCY, FLICKER / FREQUENCY)
    assert over_f == pytest.approx(FLICKER * math.log(1000), rel=1e-9)
    over_f2 = noise_total.integrate_power_law(FREQUENCY, SHOT / FREQUENCY ** 2)
    assert over_f2 == pytest.approx(SHOT * (1 - 1e-3), rel=1e-9)


def test_junction_shot_is_set_apart_and_totals_not_counted_twice():
    names, data = noise_total.read_ascii_raw(spectra_text(known_columns()))
    kept, shot, whole = noise_total.output_noise_parts(names, data)
    # A sum of two power laws is integrated segment by segment, so within 0.1%.
    assert kept == pytest.approx(math.sqrt(THERMAL * 999 + FLICKER * math.log(1000)), rel=1e-3)
    assert shot == pytest.approx(math.sqrt(SHOT * (1 - 1e-3)), rel=1e-6)
    assert whole ** 2 == pytest.approx(kept ** 2 + shot ** 2, rel=1e-6)


def test_sources_that_miss_the_total_fail():
    columns = known_columns()
    columns[-1] = ("onoise_spectrum", 2 * columns[-1][1])
    names, data = noise_total.read_ascii_raw(spectra_text(columns))
    with pytest.raises(noise_total.NoiseInputError, match="add up"):
        noise_total.output_noise_parts(names, data)


def test_short_or_garbled_raw_fails():
    with pytest.raises(noise_total.NoiseInputError):
        noise_total.read_ascii_raw(spectra_text(known_columns(), points=40))
    with pytest.raises(noise_total.NoiseInputError):
        noise_total.read_ascii_raw("Title: nothing\n")
    lines = spectra_text(known_columns()).splitlines()
    lines[-1] = "\tgarbage"
    text = "\n".join(lines)
    with pytest.raises(noise_total.NoiseInputError):
        noise_total.read_ascii_raw(text)


def test_script_prints_total_from_a_run(tmp_path):
    (tmp_path / "run.log").write_text("c_sum_ff = 1312.5\ncu_ff = 62.5\n")
    (tmp_path / "noise_spectra.raw").write_text(spectra_text(known_columns()))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="85")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    kept_uv = 1e6 * math.sqrt(THERMAL * 999 + FLICKER * math.log(1000))
    total = float(result.stdout.split("vn_x16_uv = ")[1].split()[0])
    assert total == pytest.approx(math.hypot(kept_uv / 16, 113.93), abs=0.1)
    corner = float(result.stdout.split("flicker_corner_hz = ")[1].split()[0])
    assert corner == pytest.approx(225, rel=1e-3)


# ---------------------------------------------------------------- low frequencies
# Flicker meets the thermal floor at 9e-12 / 4e-14 = 225 Hz.  At 1 Hz the
# output density is sqrt(9e-12 + 4e-14), 187.9 nV/rtHz at the input, and the
# floor is 200 nV/rtHz at the output, 12.5 nV/rtHz at the input.
def test_low_frequency_parts_have_known_values():
    names, data = noise_total.read_ascii_raw(spectra_text(known_columns()))
    density, white, corner = noise_total.low_frequency_parts(names, data)
    assert density == pytest.approx(math.sqrt(9e-12 + 4e-14) / 16, rel=1e-6)
    assert white == pytest.approx(12.5e-9, rel=1e-6)
    assert corner == pytest.approx(225, rel=1e-3)


def test_corner_moves_with_the_flicker_level():
    columns = known_columns()
    for index in (0, 2, 4):
        name, values = columns[index]
        columns[index] = (name, np.sqrt(values ** 2 + 3 * FLICKER / FREQUENCY))
    names, data = noise_total.read_ascii_raw(spectra_text(columns))
    _, _, corner = noise_total.low_frequency_parts(names, data)
    assert corner == pytest.approx(900, rel=1e-3)


def test_spectra_without_flicker_fail():
    columns = [column for column in known_columns() if not column[0].endswith("_flicker")]
    thermal = np.sqrt(np.full(len(FREQUENCY), THERMAL))
    shot = np.sqrt(SHOT / FREQUENCY ** 2)
    columns[0] = (columns[0][0], np.sqrt(thermal ** 2 + shot ** 2))
    columns[-1] = ("onoise_spectrum", columns[0][1])
    names, data = noise_total.read_ascii_raw(spectra_text(columns))
    with pytest.raises(noise_total.NoiseInputError, match="flicker"):
        noise_total.low_frequency_parts(names, data)


def test_flicker_below_the_floor_fails():
    columns = known_columns()
    small = np.sqrt(1e-3 * FLICKER / FREQUENCY)
    thermal = np.sqrt(np.full(len(FREQUENCY), THERMAL))
    shot = np.sqrt(SHOT / FREQUENCY ** 2)
    device = np.sqrt(thermal ** 2 + small ** 2 + shot ** 2)
    columns[0], columns[2], columns[4] = (columns[0][0], device), (columns[2][0], small), \
        ("onoise_spectrum", device)
    names, data = noise_total.read_ascii_raw(spectra_text(columns))
    with pytest.raises(noise_total.NoiseInputError, match="below the white floor"):
        noise_total.low_frequency_parts(names, data)


def test_script_fails_without_spectra(tmp_path):
    (tmp_path / "run.log").write_text("c_sum_ff = 1312.5\ncu_ff = 62.5\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_script_fails_without_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
