#!/usr/bin/env python3
# ============================================================================
# characteristics.py          datasheet table from a sign-off run
# ============================================================================

import argparse
import csv
import math
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- row labels
# Datasheet label and the netlist each configuration simulates.
LABELS = {
    "function_typical":     "Sampled output error, three ranges and range changes, typical",
    "function":             "Sampled output error, three ranges and range changes",
    "startup":              "Start-up from a 10 us supply ramp to the first good sample",
    "settling_x16":         "Settling to 0.1 % of a 1 V output step, x16",
    "settling_x8":          "Settling to 0.1 % of a 1 V output step, x8",
    "pm_dm_x16":            "Phase margin, amplification loop, x16",
    "pm_dm_x8":             "Phase margin, amplification loop, x8",
    "pm_dm_x4":             "Phase margin, amplification loop, x4",
    "pm_cm_x16":            "Phase margin, common-mode loop, x16",
    "pm_cm_x8":             "Phase margin, common-mode loop, x8",
    "pm_cm_x4":             "Phase margin, common-mode loop, x4",
    "gain_error_x16":       "Untrimmed gain error, x16",
    "gain_error_x8":        "Untrimmed gain error, x8",
    "gain_error_x4":        "Untrimmed gain error, x4",
    "gain_mismatch_x16":    "Gain error sigma from mismatch, x16, 30 draws",
    "noise_x16":            "Sampled input-referred noise, x16 (estimate)",
    "supply_current":       "Supply current, reference excluded",
    "model_gain_x16":       "Model x16 gain against the transistors",
    "thd_x16":              "THD at 2 V peak-to-peak, x16 (stretch)",
    "thd_x4":               "THD at 2 V peak-to-peak, x4 (stretch)",
    "array_area":           "Area of the drawn array",
    "range_in_phase1":      "Range edges inside phase 1",
    "range_break_before_make": "Range bank switches apart",
    "adc_track_window":     "TRACK inside phase 2",
    "settling_cmfb_forced": "Settling with the CMFB node forced to a rail",
    "output_common_mode":   "Output common mode, 30 draws, every judged sample",
    "gain_capture_window":  "GAIN1 setup and hold to falling CLK",
    "gain0_capture_window": "GAIN0 setup and hold to falling CLK",
    "clkgen_excursion":     "Clock generator beyond its rails",
    "chop_in_phase1":       "Chop selector lines inside phase 1",
    "chop_break_before_make": "Chop selector halves apart",
    "chop_capture_window":  "CHOP setup and hold to falling CLK",
    "function_chopped":     "Sampled output error, CHOP toggling every sample",
    "offset_residual":      "Chopped residual offset, x16, input-referred",
    "offset_residual_mismatch": "Chopped residual offset, x16, 30 draws",
    "offset_known_input":   "20 uV input read back through a chop pair",
    "offset_x16":           "Plain input-referred offset sigma, x16, 30 draws",
    "offset_x8":            "Plain input-referred offset, x8, no draws",
    "offset_x4":            "Plain input-referred offset sigma, x4, 30 draws",
    "ratio_x16":            "Untrimmed x16 capacitor ratio of the array alone",
    "ratio_x8":             "Untrimmed x8 capacitor ratio of the array alone",
    "gain_error_x16_held":  "Untrimmed x16 gain error of the held charge, tight",
    "gain_error_x8_held":   "Untrimmed x8 gain error of the held charge, tight",
    "booster_margin":       "Phase margin, booster loops",
    "booster_above_loop":   "Booster crossover over the x4 loop crossover",
    "booster_below_fold":   "Folding-node pole over the booster crossover",
    "settling_long_phase":  "Tracked output at 1 us against 20 us of phase 2, x16",
    "ota_dc_gain":          "OTA DC gain with both boosters",
    "ota_area":             "Area of the drawn OTA",
    "booster_area":         "Area of one drawn booster",
    "cmfb_sense_error":     "CMFB sensed level at 100 mV either side of VOCM",
    "cmfb_area":            "Area of the drawn CMFB",
}

NETLISTS = {
    "segrid":       "extracted array, OTA, boosters and CMFB, bias and clocks schematic",
    "segrid_array": "extracted array alone",
    "segrid_ota":   "extracted OTA and boosters alone, bias schematic",
    "segrid_cmfb":  "extracted CMFB alone, bias schematic",
}
MODEL_NETLIST = "model on the extracted core, bias and clocks schematic"


class CharacteristicsError(ValueError):
    pass


# ---------------------------------------------------------------- reading
def load_rows(config):
    """Spec rows of a configuration and the files it includes, in order."""
    rows = []
    seen = set()

    def visit(path):
        path = Path(path)
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharacteristicsError("%s: %s" % (path, error)) from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(ROOT / name)
        rows.extend(data.get("spec", []))

    visit(config)
    if not rows:
        raise CharacteristicsError("%s holds no spec rows" % config)
    return rows


def load_values(path):
    """Values of each row as (where, value) pairs, from spec/values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise CharacteristicsError("%s lacks the columns row, where, value" % path)
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise CharacteristicsError("%s: unreadable value %r" % (path, record["value"])) from None
                if not math.isfinite(value):
                    raise CharacteristicsError("%s: %s is not finite" % (path, record["row"]))
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise CharacteristicsError(str(error)) from None
    return values


# ---------------------------------------------------------------- figures
def worst(row, pairs):
    """The pair nearest to failing: largest against a max, least against a
    min, farthest from the middle of a two-sided limit."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = 0.5 * (low + high)
        return max(pairs, key=lambda pair: abs(pair[1] - middle))
    if low is not None:
        return min(pairs, key=lambda pair: pair[1])
    return max(pairs, key=lambda pair: pair[1])


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return "%g to %g" % (low, high)
    if low is not None:
        return "at least %g" % low
    if high is not None:
        return "at most %g" % high
    return "reported"


def number(value):
    return "%.4g" % value


def typical(pairs):
    tt = [value for where, value in pairs if where == "tt"]
    return number(tt[0]) if len(tt) == 1 else ""


def table_rows(config_name, rows, values):
    lines = []
    for row in rows:
        name = row["name"]
        if name not in LABELS:
            raise CharacteristicsError("no datasheet label for row %s" % name)
        pairs = values.get(name)
        if not pairs:
            raise CharacteristicsError("no value of row %s in the run" % name)
        figures = [value for _, value in pairs]
        where, _ = worst(row, pairs)
        netlist = MODEL_NETLIST if row["figure"].startswith("model.") else NETLISTS[config_name]
        lines.append([LABELS[name], limit_text(row), row.get("unit", ""), number(min(figures)),
                      typical(pairs), number(max(figures)), where, netlist])
    return lines


# ---------------------------------------------------------------- writing
def list_table(lines):
    header = ["Row", "Limit", "Unit", "Min", "Typ (tt)", "Max", "Worst at", "Netlist"]
    text = [".. list-table::", "   :header-rows: 1", "   :widths: 30 12 6 8 8 8 12 16", ""]
    for cells in [header] + lines:
        text.append("   * - %s" % cells[0])
        text.extend("     - %s" % cell for cell in cells[1:])
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", action="append", nargs=2, metavar=("CONFIG", "VALUES"), required=True,
                        help="a configuration and the spec/values.csv of its sign-off run")
    parser.add_argument("--command", required=True, help="the command that made the runs")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()

    lines = []
    done = set()
    for config, values_path in arguments.run:
        config_name = Path(config).stem
        if config_name not in NETLISTS:
            raise CharacteristicsError("unknown configuration %s" % config)
        rows = [row for row in load_rows(ROOT / config) if row["name"] not in done]
        done.update(row["name"] for row in rows)
        lines += table_rows(config_name, rows, load_values(values_path))
    source = "Generated by doc/characteristics.py from the spec/values.csv of %s." % arguments.command
    text = textwrap.wrap(source, width=78, initial_indent=".. ", subsequent_indent="   ",
                         break_long_words=False, break_on_hyphens=False)
    text += ["", list_table(lines)]
    arguments.output.write_text("\n".join(text))


if __name__ == "__main__":
    try:
        main()
    except CharacteristicsError as error:
        sys.exit("characteristics: %s" % error)
