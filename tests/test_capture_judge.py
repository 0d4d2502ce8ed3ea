# ============================================================================
# test_capture_judge.py       known answers for the capture windows
# ============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
JUDGE = ROOT / "benches" / "capture_judge.inc"
VDD = 3.3


# ---------------------------------------------------------------- helpers
def x4_levels(missed=()):
    """A connect line read after each pulse: high after odd pulses, flipped where missed."""
    return [(k % 2 == 1) != (k in missed) for k in range(16)]


def run_judge(tmp_path, levels, node="cfb_on", line="cfb_on", odd_high=1, figure="gain1_window_ns",
              settings=True):
    points = ["0 0"]
    for k, high in enumerate(levels):
        start = 2.0 * (k + 1) + 0.01
        value = VDD if high else 0.0
        points.append(f"{start:.2f}u {points[-1].split()[1]}")
        points.append(f"{start + 0.01:.2f}u {value}")
    deck = tmp_path / "judge.sp"
    deck.write_text(
        "* capture judge on a known line\n"
        f"vline {node} 0 pwl({' '.join(points)})\n"
        f"rline {node} 0 1k\n"
        f".csparam vhalf = {VDD / 2}\n"
        ".tran 10n 34u\n"
        ".control\nsave all\nrun\n"
        + (f"set judge_line = {line}\nset judge_odd_high = {odd_high}\n"
           f"set judge_figure = {figure}\n" if settings else "")
        + ".endc\n"
        f".include {JUDGE}\n"
        ".end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def window(output, figure="gain1_window_ns"):
    lines = [line for line in output.splitlines() if line.startswith(figure + " =")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


# ---------------------------------------------------------------- known answers
def test_every_pulse_taken(tmp_path):
    assert window(run_judge(tmp_path, x4_levels())) == 0.25


def test_low_pulse_missed_at_one_ns(tmp_path):
    # the 1 ns high pulse is taken, its low partner is not
    assert window(run_judge(tmp_path, x4_levels(missed={9}))) == 1.5


def test_high_pulse_missed_at_one_ns(tmp_path):
    assert window(run_judge(tmp_path, x4_levels(missed={8}))) == 1.5


def test_narrow_miss_after_a_wider_one(tmp_path):
    # the first miss sets the window, whatever follows
    output = run_judge(tmp_path, x4_levels(missed={5, 13}))
    assert window(output) == 3


def test_widest_pair_missed(tmp_path):
    assert window(run_judge(tmp_path, x4_levels(missed={0}))) == 1000


def test_inverted_range_output(tmp_path):
    inverted = [not level for level in x4_levels()]
    assert window(run_judge(tmp_path, inverted)) == 1000


# ---------------------------------------------------------------- bad input
def test_missing_line_fails(tmp_path):
    output = run_judge(tmp_path, x4_levels(), node="cfb_on_elsewhere")
    assert "Error" in output
    lines = [line for line in output.splitlines() if line.startswith("gain1_window_ns =")]
    assert not lines or float(lines[0].split("=")[1]) >= 1000


# ---------------------------------------------------------------- chop line
def cross_levels(missed=()):
    """CROSS read after each pulse: high after even pulses, flipped where missed."""
    return [(k % 2 == 0) != (k in missed) for k in range(16)]


def test_chop_every_pulse_taken(tmp_path):
    output = run_judge(tmp_path, cross_levels(), node="cross", line="cross", odd_high=0,
                       figure="chop_window_ns")
    assert window(output, "chop_window_ns") == 0.25


def test_chop_miss_at_two_ns(tmp_path):
    output = run_judge(tmp_path, cross_levels(missed={5}), node="cross", line="cross",
                       odd_high=0, figure="chop_window_ns")
    assert window(output, "chop_window_ns") == 3


def test_chop_line_judged_with_the_range_sense(tmp_path):
    # a chop line read as if a low pulse drove it high misses every pulse
    output = run_judge(tmp_path, cross_levels(), node="cross", line="cross", odd_high=1,
                       figure="chop_window_ns")
    assert window(output, "chop_window_ns") == 1000


def test_missing_settings_fail(tmp_path):
    output = run_judge(tmp_path, x4_levels(), settings=False)
    lines = [line for line in output.splitlines() if line.startswith("gain1_window_ns =")]
    assert not lines or float(lines[0].split("=")[1]) >= 1000


# ---------------------------------------------------------------- GAIN0 line
def test_gain0_every_pulse_taken(tmp_path):
    output = run_judge(tmp_path, x4_levels(), node="cfc_on_0", line="cfc_on_0",
                       figure="gain0_window_ns")
    assert window(output, "gain0_window_ns") == 0.25


def test_gain0_low_pulse_missed_at_half_ns(tmp_path):
    output = run_judge(tmp_path, x4_levels(missed={13}), node="cfc_on_0", line="cfc_on_0",
                       figure="gain0_window_ns")
    assert window(output, "gain0_window_ns") == 0.75


def test_gain0_figure_apart_from_gain1(tmp_path):
    # one judge's figure is never printed under the other's name
    output = run_judge(tmp_path, x4_levels(), node="cfc_on_0", line="cfc_on_0",
                       figure="gain0_window_ns")
    assert not [line for line in output.splitlines() if line.startswith("gain1_window_ns =")]
