#!/usr/bin/env python3
# ============================================================================
# bench.py                    model bench: parameters, model, agreement, THD
# ============================================================================
"""Command bench `model` of signoff/segrid.toml, one corner a run.

The OTA, the loop and the array are simulated through the run's header and
netlist, the model's parameters are written from them, and the model is run
against a short transistor run of the whole circuit and for THD.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import noise_total                 # noqa: E402
from model import measure                        # noqa: E402

CS_UNITS = 16
CF_UNITS = {"x16": 1, "x4": 4}
NOMINAL_GAIN = {"x16": 16.0, "x4": 4.0}

FIT_RANGE_V = 1.2            # beyond the 2 V peak-to-peak full scale
# The noisy record's harmonic bins still hold noise of about a quarter of the
# x16 distortion, so its THD moves by some dB with the seed.  The noiseless
# record gives the distortion alone, and make model-spectrum runs records long
# enough for two seeds to agree.
THD_POINTS = 131072
THD_CYCLES = 10007           # prime, so every harmonic lands on its own bin
THD_QUIET_POINTS = 4096
THD_QUIET_CYCLES = 313
THD_HARMONICS = 5
THD_PEAK_V = 1.0             # differential output, 2 V peak-to-peak
NOISE_SEEDS = (1, 2)
CLOCK_HZ = 500e3

SOURCES = ["model/segrid_text_pkg.sv", "model/segrid_stage.sv", "model/segrid_stage_run.sv"]
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)(.*)$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- decks
def wrap_deck(title, body, header, netlist):
    """A deck of the run: the run's header and cells, then the body, whose
    relative includes are made absolute from the project's root."""
    lines = ["* %s" % title, ".include %s" % header, ".include %s" % netlist]
    for line in body.splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2)):
            line = "%s%s%s" % (match.group(1), ROOT / match.group(2), match.group(3))
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck_body(path):
    """A committed deck without its title line."""
    text = (ROOT / path).read_text()
    return text.split("\n", 1)[1]


def amplify_body(range_name, cm_offset):
    return "\n".join([
        ".param cm_offset = %.6g" % cm_offset,
        ".param write_spectra = 1",
        ".param write_loop = 0",
        ".param gain_range = %d" % NOMINAL_GAIN[range_name],
        ".include benches/amplify.inc",
        ".include benches/amplify_runs.inc",
        ".end",
    ])


def run_ngspice(folder, name, deck, figures):
    """Run one deck in its own folder and return its log and figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    if status != 0:
        raise BenchError("ngspice stopped on %s with status %d: %s"
                         % (name, status, measure.run_failure(text) or "no error line"))
    failure = measure.run_failure(text)
    if failure:
        raise BenchError("ngspice reported on %s: %s" % (name, failure))
    try:
        return text, measure.read_figures(text, figures)
    except measure.MeasureError as error:
        raise BenchError("%s: %s" % (name, error)) from None


# ---------------------------------------------------------------- parameter runs
def ota_parameters(folder, header, netlist, cm_offset):
    body = ".param cm_offset = %.6g\n%s" % (cm_offset, deck_body("benches/model_ota.sp"))
    deck = wrap_deck("segrid OTA for the model", body, header, netlist)
    _, figures = run_ngspice(folder, "ota", deck, ["ota_cm_worst_mv", "ota_cmfb_level_v"])
    error = measure.read_columns((folder / "ota_error.txt").read_text(), 4)
    inside = np.abs(error[:, 1]) <= FIT_RANGE_V
    coefficients, offset, residual = measure.fit_ota_error(error[inside, 1], error[inside, 3])
    current = measure.read_columns((folder / "ota_current.txt").read_text(), 4)
    v_linear, transconductance, full = measure.linear_range(current[:, 1], current[:, 3])
    return {
        "coefficients": coefficients,
        "offset_v": offset,
        "fit_residual_v": residual,
        "v_linear": v_linear,
        "gm_s": transconductance,
        "i_full_a": full,
        "cm_worst_mv": figures["ota_cm_worst_mv"],
    }


def loop_parameters(folder, range_name, header, netlist, temp_c, cm_offset):
    deck = wrap_deck("segrid amplify phase at %s for the model" % range_name,
                     amplify_body(range_name, cm_offset), header, netlist)
    _, figures = run_ngspice(folder, "amplify_" + range_name, deck,
                             ["loop_dc_db", "loop_crossover_mhz", "c_sum_ff", "cu_ff", "pm_dm_deg"])
    try:
        names, data = noise_total.read_ascii_raw((folder / noise_total.SPECTRA).read_text())
        kept, _, _ = noise_total.output_noise_parts(names, data)
    except (noise_total.NoiseInputError, OSError) as error:
        raise BenchError("noise at %s: %s" % (range_name, error)) from None
    amplify, sampled, total = measure.input_noise(
        kept, figures["c_sum_ff"], figures["cu_ff"], CS_UNITS, CF_UNITS[range_name], temp_c,
        noise_total.sampled_noise_uv)
    return {
        "loop_gain": 10 ** (figures["loop_dc_db"] / 20),
        "crossover_hz": 1e6 * figures["loop_crossover_mhz"],
        "phase_margin_deg": figures["pm_dm_deg"],
        "noise_amplify_v": amplify,
        "noise_sampled_v": sampled,
        "noise_v": total,
    }


def array_ratios(folder, header, netlist):
    deck = wrap_deck("segrid_array ratios for the model", deck_body("benches/ratio.sp"), header, netlist)
    _, figures = run_ngspice(folder, "ratio", deck, ["ratio_x16", "ratio_x4"])
    return figures


def transistor_gain(folder, header, netlist):
    """Inputs, held outputs and common modes of the gain bench: samples 1
    and 2 at x16, 3 and 4 at x4."""
    deck = wrap_deck("segrid gain for the model", deck_body("benches/gain.sp"), header, netlist)
    text, figures = run_ngspice(folder, "gain", deck, ["gain_x16", "gain_x4"])
    try:
        samples = measure.read_samples(text)
    except measure.MeasureError as error:
        raise BenchError("gain: %s" % error) from None
    if sorted(samples) != [1, 2, 3, 4]:
        raise BenchError("gain: expected samples 1 to 4, got %s" % sorted(samples))
    return samples, figures


# ---------------------------------------------------------------- parameters
def model_parameters(ota, loops, ratios):
    """Parameter file of the model.  The loop gain fixes beta through the
    OTA's own DC gain, beta = T0 c1, which holds the input pair's Miller
    capacitance that a capacitor count misses."""
    parameters = {
        "ratio_x16": ratios["ratio_x16"],
        "ratio_x4": ratios["ratio_x4"],
        "v_linear": ota["v_linear"],
    }
    for range_name in ("x16", "x4"):
        loop = loops[range_name]
        parameters["beta_" + range_name] = loop["loop_gain"] * ota["coefficients"][0]
        parameters["crossover_%s_hz" % range_name] = loop["crossover_hz"]
        parameters["noise_%s_v" % range_name] = loop["noise_v"]
    for order, value in enumerate(ota["coefficients"], start=1):
        parameters["ota_c%d" % order] = value
    for name in ("beta_x16", "beta_x4"):
        if not 0 < parameters[name] <= 1:
            raise BenchError("%s = %g is outside (0, 1]" % (name, parameters[name]))
    return parameters


def write_parameters(path, parameters):
    lines = ["# model parameters, written by model/bench.py"]
    lines += ["%-18s %.12e" % (name, value) for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- model runs
def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "segrid_stage_run.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed: %s" % (result.stderr.strip() or result.stdout.strip()))
    return binary


def run_model(binary, folder, name, parameters_path, stimulus, noise, seed):
    """Run the model on (gain, vin) per period; return its output table."""
    stimulus_path = folder / (name + ".stim")
    output_path = folder / (name + ".out")
    stimulus_path.write_text("".join("%d %.12e\n" % (gain, vin) for gain, vin in stimulus))
    command = ["vvp", "-N", str(binary), "+params=%s" % parameters_path,
               "+stimulus=%s" % stimulus_path, "+output=%s" % output_path,
               "+noise=%d" % noise, "+seed=%d" % seed]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise BenchError("model run %s failed: %s" % (name, (result.stdout + result.stderr).strip()[-400:]))
    try:
        table = measure.read_columns(output_path.read_text(), 4)
    except (OSError, measure.MeasureError) as error:
        raise BenchError("model run %s: %s" % (name, error)) from None
    if len(table) != len(stimulus):
        raise BenchError("model run %s wrote %d of %d samples" % (name, len(table), len(stimulus)))
    return table


def agreement_stimulus(samples):
    """The transistor bench's four inputs, with the model's range low one
    period early so that samples 3 and 4 are taken at x4."""
    v = {index: samples[index][0] for index in samples}
    return [(1, v[1]), (1, v[2]), (0, v[2]), (0, v[3]), (0, v[4])]


def sine_stimulus(range_name, points, cycles):
    amplitude = THD_PEAK_V / NOMINAL_GAIN[range_name]
    gain = 1 if range_name == "x16" else 0
    phase = 2 * math.pi * cycles * np.arange(points) / points
    # The first two periods let a change of range take effect, and are dropped.
    return [(gain, 0.0), (gain, 0.0)] + [(gain, amplitude * math.sin(p)) for p in phase]


# ---------------------------------------------------------------- main
def main():
    environment = {name: os.environ.get("SIGNOFF_" + name) for name in ("DIR", "HEADER", "NETLIST", "TEMP", "CORNER")}
    missing = [name for name, value in environment.items() if not value]
    if missing:
        raise BenchError("SIGNOFF_%s must be set" % ", SIGNOFF_".join(missing))
    folder = Path(environment["DIR"])
    header, netlist = environment["HEADER"], environment["NETLIST"]
    temp_c = float(environment["TEMP"])

    # parameter runs
    # The OTA and the loop are simulated at the output common mode that the
    # switched CMFB holds in the transistor run.  A slip that costs the CMFB
    # its loop gain leaves the common mode some 100 mV off VOCM, where the
    # OTA's gain differs by some percent.
    samples, transistor = transistor_gain(folder / "gain", header, netlist)
    cm_offset = 1e-3 * float(np.mean([samples[index][2] for index in samples]))
    ota = ota_parameters(folder / "ota", header, netlist, cm_offset)
    loops = {r: loop_parameters(folder / ("amplify_" + r), r, header, netlist, temp_c, cm_offset)
             for r in ("x16", "x4")}
    ratios = array_ratios(folder / "ratio", header, netlist)

    parameters = model_parameters(ota, loops, ratios)
    parameters_path = folder / "model_params.txt"
    write_parameters(parameters_path, parameters)

    # agreement, noise off
    binary = compile_model(folder / "model")
    table = run_model(binary, folder / "model", "agreement", parameters_path,
                      agreement_stimulus(samples), noise=0, seed=1)
    if list(table[:, 1].astype(int)) != [1, 1, 1, 0, 0]:
        raise BenchError("model ranges %s, expected x16 x16 x16 x4 x4" % list(table[:, 1]))
    gain_model = {
        "x16": measure.gain_from_two(table[0:2, 2], table[0:2, 3]),
        "x4": measure.gain_from_two(table[3:5, 2], table[3:5, 3]),
    }
    gain_transistor = {
        "x16": measure.gain_from_two((samples[1][0], samples[2][0]), (samples[1][1], samples[2][1])),
        "x4": measure.gain_from_two((samples[3][0], samples[4][0]), (samples[3][1], samples[4][1])),
    }
    # The gain bench prints six digits, so its own gain and the one from its
    # sample lines agree to about 1e-5 of full scale.
    for range_name in ("x16", "x4"):
        if not math.isclose(gain_transistor[range_name], transistor["gain_" + range_name],
                            rel_tol=1e-4, abs_tol=1e-3):
            raise BenchError("gain at %s from the samples differs from the bench's own" % range_name)

    # THD, noise on and off
    thd = {}
    runs = [(seed, THD_POINTS, THD_CYCLES) for seed in NOISE_SEEDS] + [(0, THD_QUIET_POINTS, THD_QUIET_CYCLES)]
    for range_name in ("x16", "x4"):
        for seed, points, cycles in runs:
            name = "sine_%s_seed%d" % (range_name, seed) if seed else "sine_%s_noiseless" % range_name
            record = run_model(binary, folder / "model", name, parameters_path,
                               sine_stimulus(range_name, points, cycles), noise=int(seed > 0), seed=max(seed, 1))
            if not np.all(record[2:, 1].astype(int) == (range_name == "x16")):
                raise BenchError("%s ran in the wrong range" % name)
            output = record[2:, 3]
            thd[range_name, seed] = measure.thd_dbc(output, cycles, THD_HARMONICS)
            if seed == NOISE_SEEDS[0]:
                frequency, power = measure.spectrum_dbc(output, cycles, CLOCK_HZ)
                np.savetxt(folder / ("spectrum_%s.csv" % range_name), np.c_[frequency, power],
                           delimiter=",", header="frequency_hz,power_dbc", comments="", fmt="%.10g")

    # figures
    for name, value in parameters.items():
        print("%s = %.6g" % (name, value))
    print("cm_offset_mv = %.4g" % (1e3 * cm_offset))
    print("ota_gain_db = %.4g" % (20 * math.log10(1 / ota["coefficients"][0])))
    print("ota_fit_residual_uv = %.4g" % (1e6 * ota["fit_residual_v"]))
    print("ota_gm_ms = %.4g" % (1e3 * ota["gm_s"]))
    print("ota_full_current_ua = %.4g" % (1e6 * ota["i_full_a"]))
    print("ota_cm_worst_mv = %.4g" % ota["cm_worst_mv"])
    for range_name in ("x16", "x4"):
        loop = loops[range_name]
        print("loop_gain_%s_db = %.4g" % (range_name, 20 * math.log10(loop["loop_gain"])))
        print("noise_amplify_%s_uv = %.4g" % (range_name, 1e6 * loop["noise_amplify_v"]))
        print("noise_sampled_%s_uv = %.4g" % (range_name, 1e6 * loop["noise_sampled_v"]))
        print("gain_transistor_%s = %.6f" % (range_name, gain_transistor[range_name]))
        print("gain_model_%s = %.6f" % (range_name, gain_model[range_name]))
        print("gain_match_%s_pct = %.4f" % (range_name, 100 * (gain_model[range_name] / gain_transistor[range_name] - 1)))
        for seed in NOISE_SEEDS[1:]:
            print("thd_%s_seed%d_dbc = %.2f" % (range_name, seed, thd[range_name, seed]))
        print("thd_%s_noiseless_dbc = %.2f" % (range_name, thd[range_name, 0]))
        print("thd_%s_dbc = %.2f" % (range_name, thd[range_name, NOISE_SEEDS[0]]))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        sys.exit("model bench: %s" % error)
