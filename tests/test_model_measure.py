# ============================================================================
# test_model_measure.py       model bench measurements on known signals
# ============================================================================

import math

import numpy as np
import pytest

from benches import noise_total
from model import bench, measure


# ---------------------------------------------------------------- THD
def tone(points, cycles, harmonics):
    phase = 2 * np.pi * cycles * np.arange(points) / points
    signal = np.sin(phase)
    for order, level_dbc in harmonics.items():
        signal += 10 ** (level_dbc / 20) * np.sin(order * phase + 0.3 * order)
    return signal


def test_thd_of_a_known_third_harmonic():
    assert measure.thd_dbc(tone(4096, 313, {3: -80}), 313) == pytest.approx(-80, abs=0.1)


def test_thd_sums_harmonics_by_power():
    expected = 10 * math.log10(1e-8 + 1e-9)
    assert measure.thd_dbc(tone(4096, 313, {2: -90, 3: -80}), 313) == pytest.approx(expected, abs=0.1)


def test_thd_of_twice_the_harmonic_reads_6_db_higher():
    assert measure.thd_dbc(tone(4096, 313, {3: -80 + 20 * math.log10(2)}), 313) == pytest.approx(-73.98, abs=0.1)


def test_thd_finds_a_folded_harmonic():
    # 5 x 1501 = 7505 folds to bin 687 of 8192
    assert measure.coherent_bin(7505, 8192) == 687
    assert measure.thd_dbc(tone(8192, 1501, {5: -85}), 1501) == pytest.approx(-85, abs=0.1)


def test_thd_stops_after_the_harmonics_asked_for():
    signal = tone(4096, 313, {3: -80, 7: -70})
    assert measure.thd_dbc(signal, 313, harmonics=5) == pytest.approx(-80, abs=0.1)
    assert measure.thd_dbc(signal, 313, harmonics=9) == pytest.approx(10 * math.log10(1e-8 + 1e-7), abs=0.1)


@pytest.mark.parametrize("cycles", [256, 0, 2048])
def test_thd_refuses_a_record_that_is_not_coherent(cycles):
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(tone(4096, 313, {3: -80}), cycles)


def test_thd_refuses_a_garbled_record():
    signal = tone(4096, 313, {3: -80})
    signal[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(signal, 313)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(signal[:32], 3)


def test_spectrum_puts_the_fundamental_at_0_dbc():
    frequency, power = measure.spectrum_dbc(tone(4096, 313, {3: -80}), 313, 500e3)
    assert frequency[312] == pytest.approx(313 * 500e3 / 4096)
    assert power[312] == pytest.approx(0.0)
    assert power[3 * 313 - 1] == pytest.approx(-80, abs=0.1)


# ---------------------------------------------------------------- OTA curves
def test_fit_recovers_a_known_error_curve():
    output = np.linspace(-1.2, 1.2, 601)
    error = 5e-5 + 1e-4 * output + 1e-7 * output ** 2 + 2e-6 * output ** 3 + 8e-7 * output ** 5
    coefficients, offset, residual = measure.fit_ota_error(output, error)
    assert coefficients == pytest.approx([1e-4, 1e-7, 2e-6, 0.0, 8e-7], abs=1e-12)
    assert offset == pytest.approx(5e-5, abs=1e-12)
    assert residual < 1e-12


def test_fit_refuses_an_error_that_falls_with_output():
    output = np.linspace(-1.2, 1.2, 601)
    with pytest.raises(measure.MeasureError):
        measure.fit_ota_error(output, -1e-4 * output)


def test_fit_refuses_a_sweep_on_one_side():
    output = np.linspace(0.1, 1.2, 601)
    with pytest.raises(measure.MeasureError):
        measure.fit_ota_error(output, 1e-4 * output)


def test_linear_range_of_a_tanh_pair():
    vid = np.linspace(-0.6, 0.6, 1201)
    current = 40e-6 * np.tanh(vid / 0.1)
    v_linear, transconductance, full = measure.linear_range(vid, current)
    assert transconductance == pytest.approx(0.4e-3, rel=1e-3)
    assert full == pytest.approx(40e-6, rel=1e-4)
    assert v_linear == pytest.approx(0.1, rel=1e-3)


def test_linear_range_refuses_a_reversed_current():
    vid = np.linspace(-0.6, 0.6, 1201)
    with pytest.raises(measure.MeasureError):
        measure.linear_range(vid, -40e-6 * np.tanh(vid / 0.1))


# ---------------------------------------------------------------- noise and gain
def test_input_noise_at_x16_and_x4():
    # 1 pF, 62.5 fF and 0.25 pF at 85 C give 113.9 uV of sampled noise
    amplify, sampled, total = measure.input_noise(
        1e-3, 1312.5, 62.5, 16, 1, 85.0, noise_total.sampled_noise_uv)
    assert amplify == pytest.approx(62.5e-6)
    assert sampled == pytest.approx(113.9e-6, abs=0.05e-6)
    assert total == pytest.approx(math.hypot(62.5e-6, 113.9e-6), abs=0.1e-6)
    amplify_x4, _, _ = measure.input_noise(1e-3, 1500.0, 62.5, 16, 4, 85.0, noise_total.sampled_noise_uv)
    assert amplify_x4 == pytest.approx(250e-6)


def test_gain_from_two_levels_in_either_order():
    assert measure.gain_from_two((0.05, -0.05), (0.79, -0.81)) == pytest.approx(16.0)
    assert measure.gain_from_two((-0.05, 0.05), (-0.81, 0.79)) == pytest.approx(16.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_from_two((0.05, 0.05), (0.8, 0.8))


# ---------------------------------------------------------------- logs
LOG = """\
sample 1 input 0.05 held 0.797511 output at the CLK edge 0.796954 common mode -0.309 mV
sample 2 input -0.05 held -0.798011 output at the CLK edge -0.797424 common mode -0.286 mV
gain_x16 = 15.9552
loop_dc_db = 48.95
"""


def test_read_figures_and_samples():
    assert measure.read_figures(LOG, ["gain_x16", "loop_dc_db"]) == {"gain_x16": 15.9552, "loop_dc_db": 48.95}
    assert measure.read_samples(LOG) == {1: (0.05, 0.797511, -0.309), 2: (-0.05, -0.798011, -0.286)}


@pytest.mark.parametrize("text", [
    LOG.replace("gain_x16 = 15.9552", ""),
    LOG.replace("15.9552", "nan"),
    LOG.replace("15.9552", "15,9552"),
])
def test_read_figures_refuses_missing_or_garbled(text):
    with pytest.raises(measure.MeasureError):
        measure.read_figures(text, ["gain_x16", "loop_dc_db"])


def test_read_samples_refuses_garbled_or_none():
    with pytest.raises(measure.MeasureError):
        measure.read_samples(LOG.replace("held 0.797511", "held 0.79x"))
    with pytest.raises(measure.MeasureError):
        measure.read_samples(LOG.replace("-0.309 mV", "-0.3o9 mV"))
    with pytest.raises(measure.MeasureError):
        measure.read_samples("gain_x16 = 15.9552\n")


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 2 3 x\n", "1 2 3 inf\n"])
def test_read_columns_refuses_bad_tables(text):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(text, 4)


# ---------------------------------------------------------------- bench
def test_deck_includes_become_absolute():
    deck = bench.wrap_deck("t", ".include benches/amplify.inc\n.include /abs/x.inc\n", "h.spice", "n.spice")
    lines = deck.splitlines()
    assert lines[:3] == ["* t", ".include h.spice", ".include n.spice"]
    assert lines[3] == ".include %s" % (bench.ROOT / "benches" / "amplify.inc")
    assert lines[4] == ".include /abs/x.inc"


def test_agreement_stimulus_takes_x4_one_period_early():
    samples = {1: (0.05, 0.8, 0.1), 2: (-0.05, -0.8, 0.1), 3: (0.2, 0.8, 0.1), 4: (-0.2, -0.8, 0.1)}
    assert bench.agreement_stimulus(samples) == [(1, 0.05), (1, -0.05), (0, -0.05), (0, 0.2), (0, -0.2)]


def test_parameters_refuse_a_loop_gain_above_the_ota_gain():
    ota = {"coefficients": np.array([1e-4, 0, 0, 0, 0]), "v_linear": 0.13}
    loop = {"loop_gain": 2e4, "crossover_hz": 3e6, "noise_v": 1e-4}
    with pytest.raises(bench.BenchError):
        bench.model_parameters(ota, {"x16": loop, "x4": loop}, {"ratio_x16": 16, "ratio_x4": 4})


def test_parameters_give_beta_from_loop_and_ota_gain():
    ota = {"coefficients": np.array([1e-4, 0, 2e-6, 0, 0]), "v_linear": 0.13}
    loops = {"x16": {"loop_gain": 280.0, "crossover_hz": 3e6, "noise_v": 1e-4},
             "x4": {"loop_gain": 1000.0, "crossover_hz": 9e6, "noise_v": 1.4e-4}}
    parameters = bench.model_parameters(ota, loops, {"ratio_x16": 16, "ratio_x4": 4})
    assert parameters["beta_x16"] == pytest.approx(0.028)
    assert parameters["beta_x4"] == pytest.approx(0.1)
    assert parameters["ota_c3"] == 2e-6


def test_bench_fails_outside_signoff(monkeypatch):
    for name in ("DIR", "HEADER", "NETLIST", "TEMP", "CORNER"):
        monkeypatch.delenv("SIGNOFF_" + name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.main()
