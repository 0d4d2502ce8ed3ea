# ============================================================================
# test_gain_offset.py         known answers for the gain bench's offset fit
# ============================================================================

import subprocess

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIT = ROOT / "benches" / "gain_offset.inc"


# ---------------------------------------------------------------- helpers
def held(gain, offset, inputs):
    return [gain * (vin + offset) for vin in inputs]


def run_fit(tmp_path, vin, vout, names=("vin", "vout"), ranges=(16, 8, 4)):
    lines = ["* offset fit on known samples", ".control", "setplot new"]
    if ranges:
        lines.append("compose range_gain values " + " ".join(str(gain) for gain in ranges))
    for name, values in zip(names, (vin, vout)):
        lines.append(f"let {name} = vector(7)")
        lines += [f"let {name}[{k + 1}] = {value!r}" for k, value in enumerate(values)]
    lines += [".endc", f".include {FIT}", ".end"]
    deck = tmp_path / "fit.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def figures(output):
    found = {}
    for line in output.splitlines():
        if line.startswith("offset_x"):
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


def samples(x16, x8, x4, vin=(0.05, -0.05, 0.1, -0.1, 0.2, -0.2)):
    vout = held(*x16, vin[:2]) + held(*x8, vin[2:4]) + held(*x4, vin[4:])
    return list(vin), vout


# ---------------------------------------------------------------- known answers
def test_offsets_of_both_signs(tmp_path):
    vin, vout = samples((16, 0.002), (8, 0.0007), (4, -0.003))
    found = figures(run_fit(tmp_path, vin, vout))
    assert abs(found["offset_x16_mv"] - 2) < 1e-6
    assert abs(found["offset_x8_mv"] - 0.7) < 1e-6
    assert abs(found["offset_x4_mv"] + 3) < 1e-6


def test_fitted_slope_not_nominal(tmp_path):
    # the offset is referred through the measured slope, not the range's 16
    vin, vout = samples((15.6, -0.0045), (7.9, 0.0021), (4.1, 0.0012))
    found = figures(run_fit(tmp_path, vin, vout))
    assert abs(found["offset_x16_mv"] + 4.5) < 1e-6
    assert abs(found["offset_x8_mv"] - 2.1) < 1e-6
    assert abs(found["offset_x4_mv"] - 1.2) < 1e-6


def test_sample_order(tmp_path):
    vin, vout = samples((16, 0.002), (8, -0.001), (4, -0.003), vin=(-0.05, 0.05, -0.1, 0.1, -0.2, 0.2))
    found = figures(run_fit(tmp_path, vin, vout))
    assert abs(found["offset_x16_mv"] - 2) < 1e-6
    assert abs(found["offset_x8_mv"] + 1) < 1e-6
    assert abs(found["offset_x4_mv"] + 3) < 1e-6


# ---------------------------------------------------------------- bad input
def test_equal_inputs_print_nothing(tmp_path):
    vin, vout = samples((16, 0.002), (8, 0.001), (4, -0.003), vin=(0.05, 0.05, 0.1, -0.1, 0.2, -0.2))
    found = figures(run_fit(tmp_path, vin, vout))
    assert "offset_x16_mv" not in found
    assert abs(found["offset_x8_mv"] - 1) < 1e-6
    assert abs(found["offset_x4_mv"] + 3) < 1e-6


def test_flat_output_prints_nothing(tmp_path):
    vin, _ = samples((16, 0), (8, 0), (4, 0))
    found = figures(run_fit(tmp_path, vin, [1.0, 1.0, 0.8, -0.8, 0.8, 0.8]))
    assert "offset_x16_mv" not in found
    assert "offset_x8_mv" in found
    assert "offset_x4_mv" not in found


def test_missing_samples_fail(tmp_path):
    vin, vout = samples((16, 0.002), (8, 0.001), (4, -0.003))
    output = run_fit(tmp_path, vin, vout, names=("vin", "held_out"))
    assert figures(output) == {}


def test_two_ranges_in_the_deck_order(tmp_path):
    vin = [0.05, -0.05, 0.2, -0.2]
    vout = held(16, 0.002, vin[:2]) + held(4, -0.003, vin[2:])
    found = figures(run_fit(tmp_path, vin, vout, ranges=(16, 4)))
    assert found == pytest.approx({"offset_x16_mv": 2, "offset_x4_mv": -3}, abs=1e-6)


def test_single_range(tmp_path):
    vin = [0.1, -0.1]
    found = figures(run_fit(tmp_path, vin, held(8, 0.0007, vin), ranges=(8,)))
    assert found == pytest.approx({"offset_x8_mv": 0.7}, abs=1e-6)


def test_missing_range_list_fails(tmp_path):
    vin, vout = samples((16, 0.002), (8, 0.001), (4, -0.003))
    assert figures(run_fit(tmp_path, vin, vout, ranges=())) == {}
