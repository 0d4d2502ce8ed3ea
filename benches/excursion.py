#!/usr/bin/env python3
# ============================================================================
# excursion.py                clock generator excursion beyond the rails
# ============================================================================
"""Largest excursion of any segrid_clkgen net beyond VDD or below VSS.

Reads the node extremes that benches/excursion.inc prints into the range
bench's log and prints clkgen_excursion_mv, the largest of (highest - VDD)
and (VSS - lowest) over every net, in mV and never below zero.  The nets
expected are those of the cell netlists, so a net that the run did not
report fails the figure.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import clkgen_nodes   # noqa: E402

FLAT_SUPPLY = 1e-3   # V, the supply must not move more than this in the run


class ExcursionError(ValueError):
    pass


def _volts(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ExcursionError("unreadable value in line: %r" % line) from None
    if not math.isfinite(value):
        raise ExcursionError("value is not finite in line: %r" % line)
    return value


# ---------------------------------------------------------------- log
def read_extremes(text):
    """Supply (low, high) and {net: (low, high)} from a run's log."""
    supply = None
    extremes = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("clkgen_vdd", "clkgen_node"):
            continue
        if fields[0] == "clkgen_vdd":
            if len(fields) != 3:
                raise ExcursionError("garbled supply line: %r" % line)
            if supply is not None:
                raise ExcursionError("supply reported twice")
            supply = (_volts(fields[1], line), _volts(fields[2], line))
        else:
            if len(fields) != 4:
                raise ExcursionError("garbled node line: %r" % line)
            if fields[1] in extremes:
                raise ExcursionError("net %s reported twice" % fields[1])
            extremes[fields[1]] = (_volts(fields[2], line), _volts(fields[3], line))
    if supply is None:
        raise ExcursionError("no supply line in the log")
    return supply, extremes


# ---------------------------------------------------------------- figure
def worst_excursion(supply, extremes, expected):
    """(excursion in mV, net, 'above VDD' or 'below VSS') over the expected nets."""
    missing = [net for net in expected if net not in extremes]
    if missing:
        raise ExcursionError("nets missing from the log: " + ", ".join(missing))
    unknown = [net for net in extremes if net not in expected]
    if unknown:
        raise ExcursionError("nets not in the clock generator: " + ", ".join(unknown))
    vdd_low, vdd_high = supply
    if vdd_high - vdd_low > FLAT_SUPPLY:
        raise ExcursionError("supply moved %.4g V during the run" % (vdd_high - vdd_low))
    worst = (0.0, expected[0], "within the rails")
    for net in expected:
        low, high = extremes[net]
        if low > high:
            raise ExcursionError("net %s has its low above its high" % net)
        above = 1e3 * (high - vdd_high)
        below = -1e3 * low
        if above > worst[0]:
            worst = (above, net, "above VDD")
        if below > worst[0]:
            worst = (below, net, "below VSS")
    return worst


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("excursion: SIGNOFF_DIR must be set")
    expected = clkgen_nodes.block_nodes(
        [path.read_text() for path in clkgen_nodes.CELLS], clkgen_nodes.FIXTURE.read_text())
    with open(os.path.join(folder, "run.log")) as log:
        supply, extremes = read_extremes(log.read())
    excursion, net, side = worst_excursion(supply, extremes, expected)
    if excursion > 0:
        print("clock generator: %d nets, worst %s %s" % (len(expected), net, side))
    else:
        print("clock generator: %d nets, every one within the rails" % len(expected))
    print("clkgen_excursion_mv = %.4g" % excursion)


if __name__ == "__main__":
    try:
        main()
    except (ExcursionError, clkgen_nodes.NetlistError, OSError) as error:
        sys.exit("excursion: %s" % error)
