#!/usr/bin/env python3
# ============================================================================
# records.py                  long model records: linearity and spectra
# ============================================================================

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import bench, measure                 # noqa: E402

LEVELS = 201
OVERRANGE = 1.25             # inputs to 1.25 V of ideal output
SPECTRUM_POINTS = 2 ** 21
SPECTRUM_CYCLES = 160001     # prime
WORKERS = 4


# ---------------------------------------------------------------- linearity
def linearity(binary, folder, parameters):
    """Held output and gain error against input, both ranges, noise off."""
    rows = []
    for range_name in ("x16", "x4"):
        gain = 1 if range_name == "x16" else 0
        nominal = bench.NOMINAL_GAIN[range_name]
        levels = np.linspace(-OVERRANGE, OVERRANGE, LEVELS) / nominal
        levels = levels[levels != 0]
        stimulus = [(gain, 0.0), (gain, 0.0)] + [(gain, v) for v in levels]
        table = bench.run_model(binary, folder, "linearity_" + range_name, parameters, stimulus, noise=0, seed=1)
        for vin, vout in table[2:, 2:4]:
            rows.append((range_name, vin, vout, 100 * (vout / (nominal * vin) - 1)))
    return rows


def write_linearity(path, rows):
    lines = ["range,vin_v,vout_v,gain_error_pct"]
    lines += ["%s,%.9e,%.9e,%.6f" % row for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- spectra
def spectrum_run(binary, folder, parameters, range_name, seed):
    name = "spectrum_%s_seed%d" % (range_name, seed)
    stimulus = bench.sine_stimulus(range_name, SPECTRUM_POINTS, SPECTRUM_CYCLES)
    table = bench.run_model(binary, folder, name, parameters, stimulus, noise=1, seed=seed)
    return range_name, seed, table[2:, 3]


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="model_params.txt of a model bench run")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "model")
    arguments = parser.parse_args()
    if not arguments.parameters.is_file():
        raise bench.BenchError("no parameter file %s" % arguments.parameters)
    parameters = arguments.parameters.resolve()
    folder = arguments.output.resolve()
    work = folder / "records"
    binary = bench.compile_model(work)

    rows = linearity(binary, work, parameters)
    write_linearity(folder / "gain_error.csv", rows)
    for range_name in ("x16", "x4"):
        errors = [row[3] for row in rows if row[0] == range_name]
        print("gain_error_%s_min_pct = %.4f" % (range_name, min(errors)))
        print("gain_error_%s_max_pct = %.4f" % (range_name, max(errors)))

    jobs = [(r, s) for r in ("x16", "x4") for s in bench.NOISE_SEEDS]
    with ThreadPoolExecutor(WORKERS) as pool:
        records = list(pool.map(lambda job: spectrum_run(binary, work, parameters, *job), jobs))
    thd = {}
    for range_name, seed, output in records:
        thd[range_name, seed] = measure.thd_dbc(output, SPECTRUM_CYCLES, bench.THD_HARMONICS)
        if seed == bench.NOISE_SEEDS[0]:
            frequency, power = measure.spectrum_dbc(output, SPECTRUM_CYCLES, bench.CLOCK_HZ)
            # Every 16th bin beside the tones keeps the CSV small.
            keep = np.zeros(power.size, dtype=bool)
            keep[::16] = True
            keep[np.argsort(power)[-64:]] = True
            np.savetxt(folder / ("spectrum_%s.csv" % range_name), np.c_[frequency[keep], power[keep]],
                       delimiter=",", header="frequency_hz,power_dbc", comments="", fmt="%.10g")
    for (range_name, seed), value in sorted(thd.items()):
        print("thd_%s_seed%d_dbc = %.2f" % (range_name, seed, value))
    for range_name in ("x16", "x4"):
        spread = abs(thd[range_name, 1] - thd[range_name, 2])
        print("thd_%s_seed_spread_db = %.2f" % (range_name, spread))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, measure.MeasureError, OSError) as error:
        sys.exit("model records: %s" % error)
