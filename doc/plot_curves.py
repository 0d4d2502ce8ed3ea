#!/usr/bin/env python3
# ============================================================================
# plot_curves.py              typical curves for the datasheet
# ============================================================================

import argparse
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise_total                # noqa: E402

# ---------------------------------------------------------------- figure
WIDTH_IN      = 8.0
HEIGHT_IN     = 5.0
DPI           = 100
MAX_BYTES     = 150_000
CAPTION_SIZE  = 7

# ---------------------------------------------------------------- bench files
SETTLE_WAVE          = "settle_wave.dat"
LOOP_GAIN            = "loop_gain.dat"
RUN_LOG              = "run.log"
POST_LOG             = "post.log"
RUN_DECK             = "run.sp"
RUN_CELLS            = "cells.spice"

BAND_V               = 1e-3
EDGE_TOLERANCE_S     = 1e-9
MARGIN_TOLERANCE_DEG = 0.1

STEP_LINE = re.compile(
    r"^step (\d+) sampled (\S+) settle_us (\S+), held (\S+), "
    r"output (\S+) at the CLK edge settles in (\S+) us\s*$")
RANGE_PARAM = re.compile(r"^\.param\s+range_x4\s*=\s*(\S+)", re.I | re.M)
EXTRACTED = re.compile(r"^\* segrid_(\w+), extracted by ", re.M)

RANGES = ("x16", "x4")
COLOURS = {"x16": "tab:blue", "x4": "tab:orange"}


class CurveError(ValueError):
    pass


# ---------------------------------------------------------------- reading
def need_file(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError("%s is missing" % path)
    return path


def need_folder(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise CurveError("no run folder %s" % folder)
    return folder


def read_table(path, names):
    """Columns of a whitespace table with a header line, as ngspice's wrdata writes it."""
    lines = [line.split() for line in need_file(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError("%s is empty" % path)
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise CurveError("%s has no column %s" % (path, ", ".join(missing)))
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise CurveError("%s line %d has %d fields, the header %d" % (path, number, len(fields), len(header)))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError("%s line %d is not numeric" % (path, number)) from None
    return columns(path, header, rows, names)


def read_csv(path, names, text_names=()):
    """Columns of a CSV with a header row; text_names are kept as strings."""
    with open(need_file(path), newline="") as stream:
        table = list(csv.reader(stream))
    table = [row for row in table if row]
    if not table:
        raise CurveError("%s is empty" % path)
    header = [field.strip() for field in table[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise CurveError("%s has no column %s" % (path, ", ".join(missing)))
    text = {name: [] for name in text_names}
    rows = []
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(header):
            raise CurveError("%s line %d has %d fields, the header %d" % (path, number, len(fields), len(header)))
        record = dict(zip(header, (field.strip() for field in fields)))
        for name in text_names:
            text[name].append(record[name])
        try:
            rows.append([float(record[name]) for name in header if name not in text_names])
        except ValueError:
            raise CurveError("%s line %d is not numeric" % (path, number)) from None
    numeric = [name for name in header if name not in text_names]
    found = columns(path, numeric, rows, [name for name in names if name not in text_names])
    found.update({name: np.array(values) for name, values in text.items()})
    return found


def columns(path, header, rows, names):
    if len(rows) < 2:
        raise CurveError("%s holds fewer than two rows" % path)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError("%s holds a value that is not finite" % path)
    return {name: data[:, header.index(name)] for name in names}


def logged_figure(folder, name, required=True):
    """The last 'name = number' that the run's log or its post script printed."""
    pattern = re.compile(r"^\s*%s\s*=" % re.escape(name), re.M)
    for log in (RUN_LOG, POST_LOG):
        path = Path(folder) / log
        if path.is_file() and pattern.search(path.read_text()):
            return noise_total.read_figures(path.read_text(), (name,))[name]
    if required:
        raise CurveError("%s prints no %s" % (folder, name))
    return None


def range_of(folder):
    """x16 or x4, from the range_x4 parameter of the deck that the run simulated."""
    match = RANGE_PARAM.search(need_file(Path(folder) / RUN_DECK).read_text())
    if not match or match.group(1) not in ("0", "1"):
        raise CurveError("%s sets no range_x4 of 0 or 1" % (Path(folder) / RUN_DECK))
    return "x4" if match.group(1) == "1" else "x16"


# ---------------------------------------------------------------- captions
def netlist_of(folder):
    text = need_file(Path(folder) / RUN_CELLS).read_text()
    if not text.startswith("* The cells of bench "):
        raise CurveError("%s is not a bench's cell list" % (Path(folder) / RUN_CELLS))
    blocks = sorted(EXTRACTED.findall(text))
    if not blocks:
        return "schematic"
    return "extracted " + " ".join(blocks)


def run_caption(folder, config):
    """The signoff sim command, corner and netlist of a run folder."""
    folder = need_folder(folder).resolve()
    config_path = Path(config) if Path(config).is_absolute() else ROOT / config
    with open(need_file(config_path), "rb") as stream:
        name = tomllib.load(stream).get("name", config_path.stem)
    corner, bench = folder.name, folder.parent.name
    job = folder.parents[2].name
    if folder.parents[1].name != "spec" or not job.startswith(name + ".sim."):
        raise CurveError("%s is not a run folder of signoff sim %s" % (folder, config))
    if bench not in job[len(name + ".sim."):].split("+"):
        raise CurveError("%s does not belong to its job %s" % (folder, job))
    return "signoff sim %s %s --corner %s, %s" % (config, bench, corner, netlist_of(folder))


def caption_of(folder, caption, config):
    return caption if caption else run_caption(folder, config)


# ---------------------------------------------------------------- figure
def new_figure(rows, sharex=True):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=sharex, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, captions, output):
    """Write the PNG with its caption lines and fail if it is too large."""
    lines = [captions] if isinstance(captions, str) else list(captions)
    if not lines or not all(line.strip() for line in lines):
        plt.close(figure)
        raise CurveError("a figure needs the run that made it as its caption")
    bottom = 0.1 + 0.028 * len(lines)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=bottom, hspace=0.12)
    figure.text(0.01, 0.012, "\n".join(lines), fontsize=CAPTION_SIZE, color="0.3", va="bottom")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = os.path.getsize(output)
    if size > MAX_BYTES:
        output.unlink()
        raise CurveError("%s is %d bytes, more than %d" % (output, size, MAX_BYTES))
    return size


# ---------------------------------------------------------------- settling
def settle_steps(text):
    """Each step's printed line with the measures printed before it."""
    steps, measures = {}, {}
    for line in text.splitlines():
        match = noise_total.FIGURE.match(line)
        if match:
            measures[match.group(1)] = match.group(2)
            continue
        match = STEP_LINE.match(line)
        if not match:
            continue
        try:
            values = [float(field) for field in match.groups()[1:]]
            step = dict(v_sample=values[0], settle_us=values[1], v_held=values[2],
                        v_edge=values[3], settle_out_us=values[4])
            for name in ("t_sample", "t_leave", "t_out"):
                step[name] = float(measures[name])
        except (KeyError, ValueError):
            raise CurveError("unreadable settling step: %r" % line) from None
        step["t_start"] = step["t_leave"] - 1e-6 * step["settle_us"]
        if abs(step["t_out"] - 1e-6 * step["settle_out_us"] - step["t_start"]) > EDGE_TOLERANCE_S:
            raise CurveError("step %s: output and ADC settling start at different edges" % match.group(1))
        steps[int(match.group(1))] = step
        measures = {}
    return steps


def falling_edge(time, wave, start, stop):
    """First time in [start, stop] that wave falls through half its swing there."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        return None
    t, v = time[inside], wave[inside]
    level = 0.5 * (v.max() + v.min())
    for index in range(1, len(v)):
        if v[index - 1] > level >= v[index]:
            return t[index - 1] + (level - v[index - 1]) * (t[index] - t[index - 1]) / (v[index] - v[index - 1])
    return None


def settling(folder, output, caption=None, config="signoff/segrid.toml", step_number=1):
    folder = need_folder(folder)
    caption = caption_of(folder, caption, config)
    wave = read_table(folder / SETTLE_WAVE, ("time", "vod", "across", "v(track)"))
    steps = settle_steps(need_file(folder / RUN_LOG).read_text())
    if step_number not in steps:
        raise CurveError("%s prints no settling step %d" % (folder / RUN_LOG, step_number))
    step = steps[step_number]
    time = wave["time"]
    if time[0] > step["t_start"] or time[-1] < step["t_sample"]:
        raise CurveError("%s does not cover step %d" % (folder / SETTLE_WAVE, step_number))
    track_fall = falling_edge(time, wave["v(track)"], step["t_start"], step["t_sample"] + 0.1e-6)
    if track_fall is None or abs(track_fall - step["t_sample"]) > EDGE_TOLERANCE_S:
        raise CurveError("TRACK in %s does not fall where the log says" % (folder / SETTLE_WAVE))

    # The output is reset once TRACK has fallen, so it is drawn only up to that edge.
    start, stop = step["t_start"] - 50e-9, step["t_sample"] + 100e-9
    shown = (time >= start) & (time <= stop)
    t_us = 1e6 * (time[shown] - step["t_start"])
    vod = np.where(time[shown] <= track_fall, wave["vod"][shown], np.nan)
    across = wave["across"][shown]
    track_us = 1e6 * (track_fall - step["t_start"])

    figure, (top, bottom) = new_figure(2)
    top.plot(t_us, vod, color="tab:blue", label="output, v(outp) - v(outn)")
    top.plot(t_us, across, color="tab:red", linestyle="--", label="ADC capacitors, held after TRACK falls")
    top.set_ylabel("Differential (V)")
    top.legend(loc="lower right", fontsize=8)
    top.set_title("Settling of a %+.0f V step at x16" % step["v_edge"], fontsize=10)

    bottom.axhspan(-1e3 * BAND_V, 1e3 * BAND_V, color="0.9", label="1 mV band")
    bottom.plot(t_us, 1e3 * (vod - step["v_edge"]), color="tab:blue",
                label="output, settles in %.3f us" % step["settle_out_us"])
    bottom.plot(t_us, 1e3 * (across - step["v_sample"]), color="tab:red", linestyle="--",
                label="ADC, settles in %.3f us" % step["settle_us"])
    for axis in (top, bottom):
        axis.axvline(track_us, color="0.4", linewidth=0.8, linestyle=":")
        axis.grid(True, color="0.85", linewidth=0.6)
    top.text(track_us, 0.5, "TRACK falls ", transform=top.get_xaxis_transform(),
             ha="right", va="center", fontsize=8, color="0.3")
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("Error from final (mV)")
    bottom.set_xlabel("Time from the falling CLK edge (us)")
    bottom.legend(loc="upper center", fontsize=8)
    return save(figure, caption, output)


# ---------------------------------------------------------------- loop gain
def crossover(frequency, gain_db, phase_deg):
    """Last falling 0 dB crossing and the phase margin there, as the bench measures them."""
    crossings = [index for index in range(1, len(gain_db)) if gain_db[index - 1] > 0 >= gain_db[index]]
    if not crossings:
        raise CurveError("the loop gain never falls through 0 dB")
    index = crossings[-1]
    fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    f_cross = frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1])
    phase = phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])
    return f_cross, 180 + phase


def loop_gain(folder_x16, folder_x4, output, caption=None, config="signoff/segrid.toml"):
    folders = {"x16": need_folder(folder_x16), "x4": need_folder(folder_x4)}
    captions = []
    figure, (magnitude, phase) = new_figure(2)
    try:
        for name, folder in folders.items():
            if range_of(folder) != name:
                raise CurveError("%s is a run at %s, not %s" % (folder, range_of(folder), name))
            if not caption:
                captions.append(run_caption(folder, config))
            data = read_table(folder / LOOP_GAIN, ("frequency", "t_db", "t_deg"))
            frequency = data["frequency"]
            if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
                raise CurveError("%s: frequencies must be positive and rising" % (folder / LOOP_GAIN))
            f_cross, margin = crossover(frequency, data["t_db"], data["t_deg"])
            printed = logged_figure(folder, "pm_dm_deg")
            if abs(printed - margin) > MARGIN_TOLERANCE_DEG:
                raise CurveError("%s: margin %.1f deg from the curve, %.1f deg printed" % (folder, margin, printed))

            colour = COLOURS[name]
            label = "%s, crossover %.3g MHz, margin %.1f deg" % (name, f_cross / 1e6, margin)
            magnitude.semilogx(frequency, data["t_db"], color=colour, label=label)
            phase.semilogx(frequency, data["t_deg"], color=colour)
            magnitude.plot([f_cross], [0], marker="o", color=colour, markersize=4)
            phase.plot([f_cross], [margin - 180], marker="o", color=colour, markersize=4)
            phase.vlines(f_cross, -180, margin - 180, color=colour, linewidth=1.5)
    except Exception:
        plt.close(figure)
        raise

    magnitude.axhline(0, color="0.4", linewidth=0.8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("Magnitude (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    magnitude.set_title("Phase-2 differential loop gain", fontsize=10)
    magnitude.legend(loc="lower left", fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", color="0.88", linewidth=0.5)
    return save(figure, caption or captions, output)


# ---------------------------------------------------------------- noise
def input_density(names, data):
    """Frequency and input-referred density in nV/sqrt(Hz) from the output spectrum at x16."""
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise CurveError("spectra need frequency and onoise_spectrum")
    frequency = data[:, 0]
    output = data[:, names.index("onoise_spectrum")]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CurveError("frequencies must be positive and rising")
    if not np.all(np.isfinite(output)) or np.any(output < 0):
        raise CurveError("onoise_spectrum must be finite and positive")
    return frequency, 1e9 * output * noise_total.CF_UNITS_X16 / noise_total.CS_UNITS


def noise(folder, output, caption=None, config="signoff/segrid.toml"):
    folder = need_folder(folder)
    caption = caption_of(folder, caption, config)
    if range_of(folder) != "x16":
        raise CurveError("%s is not a run at x16" % folder)
    raw = need_file(folder / noise_total.SPECTRA).read_text()
    frequency, density = input_density(*noise_total.read_ascii_raw(raw))
    sampled = logged_figure(folder, "vn_sampled_uv", required=False)
    if sampled is not None:
        caption += "; sampled kT/C term %.3g uV rms, not in the curve" % sampled

    figure, (axis,) = new_figure(1)
    axis.loglog(frequency, density, color="tab:blue")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(r"Input-referred noise (nV/$\sqrt{\mathrm{Hz}}$)")
    axis.set_title("Amplify-phase noise density at x16, referred to the input", fontsize=10)
    axis.grid(True, which="both", color="0.88", linewidth=0.5)
    return save(figure, caption, output)


# ---------------------------------------------------------------- model curves
def gain_error(path, output, caption):
    data = read_csv(path, ("range", "vin_v", "vout_v", "gain_error_pct"), text_names=("range",))
    unknown = sorted(set(data["range"]) - set(RANGES))
    if unknown:
        raise CurveError("%s has unknown ranges %s" % (path, ", ".join(unknown)))

    figure, (axis,) = new_figure(1)
    for name in RANGES:
        chosen = data["range"] == name
        if np.count_nonzero(chosen) < 2:
            plt.close(figure)
            raise CurveError("%s holds fewer than two points at %s" % (path, name))
        order = np.argsort(data["vin_v"][chosen])
        axis.plot(1e3 * data["vin_v"][chosen][order], data["gain_error_pct"][chosen][order],
                  color=COLOURS[name], marker="o", markersize=3, label=name)
    axis.axhline(0, color="0.4", linewidth=0.8)
    axis.set_xlabel("Differential input (mV)")
    axis.set_ylabel("Gain error (%)")
    axis.set_title("Gain error against input", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, color="0.88", linewidth=0.5)
    return save(figure, caption, output)


def spectrum(path_x16, path_x4, output, caption):
    figure, axes = new_figure(2)
    try:
        for axis, name, path in zip(axes, RANGES, (path_x16, path_x4)):
            data = read_csv(path, ("frequency_hz", "power_dbc"))
            if np.any(data["frequency_hz"] < 0) or np.any(np.diff(data["frequency_hz"]) <= 0):
                raise CurveError("%s: frequencies must be non-negative and rising" % path)
            axis.plot(1e-3 * data["frequency_hz"], data["power_dbc"], color=COLOURS[name], linewidth=0.8, label=name)
            axis.set_ylabel("Power (dBc)")
            axis.legend(loc="upper right", fontsize=8)
            axis.grid(True, color="0.88", linewidth=0.5)
    except Exception:
        plt.close(figure)
        raise
    axes[0].set_title("Output spectrum of the model", fontsize=10)
    axes[-1].set_xlabel("Frequency (kHz)")
    return save(figure, caption, output)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from signoff sim runs and model CSVs.")
    commands = parser.add_subparsers(dest="command", required=True)

    def add(name, inputs, output, run=True):
        command = commands.add_parser(name)
        for input_name in inputs:
            command.add_argument(input_name)
        command.add_argument("--output", default=str(ROOT / "doc" / output))
        if run:
            command.add_argument("--config", default="signoff/segrid.toml",
                                 help="the configuration that signoff sim ran, for the caption")
            command.add_argument("--caption", help="in place of the caption derived from the run folder")
        else:
            command.add_argument("--caption", required=True, help="the run that wrote the CSV")
        return command

    add("settling", ["run"], "curve_settling.png")
    add("loop-gain", ["run_x16", "run_x4"], "curve_loop_gain.png")
    add("noise", ["run"], "curve_noise.png")
    add("gain-error", ["csv"], "curve_gain_error.png", run=False)
    add("spectrum", ["csv_x16", "csv_x4"], "curve_spectrum.png", run=False)
    args = parser.parse_args(argv)

    if args.command == "settling":
        size = settling(args.run, args.output, args.caption, args.config)
    elif args.command == "loop-gain":
        size = loop_gain(args.run_x16, args.run_x4, args.output, args.caption, args.config)
    elif args.command == "noise":
        size = noise(args.run, args.output, args.caption, args.config)
    elif args.command == "gain-error":
        size = gain_error(args.csv, args.output, args.caption)
    else:
        size = spectrum(args.csv_x16, args.csv_x4, args.output, args.caption)
    print("%s: %d bytes" % (args.output, size))


if __name__ == "__main__":
    try:
        main()
    except (CurveError, noise_total.NoiseInputError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit("plot_curves: %s" % error)
