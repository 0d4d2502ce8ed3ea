#!/usr/bin/env python3
# ============================================================================
# noise_total.py              input-referred noise of segrid at x16
# ============================================================================
"""Sum the sampled kT/C noise and the amplify-phase noise of the noise bench.

The charge frozen on each summing node when P1 opens has variance
k T (CS + CF + Cp), and both sides add, so the sampled term referred to the
input is sqrt(2 k T (CS + CF + Cp)) / CS.  The amplify-phase output noise is
referred to the input by the netlist's CS/CF (16 units over 1 at x16).

The amplify-phase noise is summed source by source from the spectra that the
bench writes, and so are the density at 1 Hz, its white part and the
flicker corner, all referred to the input.  Junction shot noise (PSP's ibd and ibs) is left out and printed
apart: it comes from the leakage into the summing nodes and CS bottom plates,
which are held only by capacitors in a stationary .noise and so integrate it
as 1/f^2, while the circuit resets those nodes every period.
"""

import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
CS_UNITS = 16
CF_UNITS_X16 = 1

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


JUNCTION_SHOT = ("_ibd", "_ibs")
FLICKER = "_flicker"
SPECTRA = "noise_spectra.raw"


class NoiseInputError(ValueError):
    pass


# ---------------------------------------------------------------- spectra
def read_ascii_raw(text):
    """Names and a (points, variables) array from an ngspice ASCII raw file."""
    lines = text.splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseInputError("not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise NoiseInputError("unreadable variable line: %r" % line)
        names.append(fields[1])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError:
                raise NoiseInputError("unreadable value line: %r" % line) from None
    if len(numbers) != count * points:
        raise NoiseInputError("raw file holds %d values, expected %d" % (len(numbers), count * points))
    return names, np.array(numbers).reshape(points, count)


def integrate_power_law(frequency, density_squared):
    """Integral of a power spectral density, each segment taken as a power law."""
    f1, f2 = frequency[:-1], frequency[1:]
    s1, s2 = density_squared[:-1], density_squared[1:]
    if np.any(f1 <= 0) or np.any(f2 <= f1):
        raise NoiseInputError("frequencies must be positive and rising")
    total = 0.0
    for fa, fb, sa, sb in zip(f1, f2, s1, s2):
        if sa <= 0 or sb <= 0:
            total += 0.5 * (sa + sb) * (fb - fa)
            continue
        slope = math.log(sb / sa) / math.log(fb / fa)
        if abs(slope + 1) < 1e-9:
            total += sa * fa * math.log(fb / fa)
        else:
            total += sa * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return total


def source_powers(names, data):
    """Frequency and the output power densities of the sources, by kind.

    Each device's own total (a name that others extend) is skipped, so no
    source is counted twice.  Kinds are flicker, junction shot and white.
    """
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseInputError("spectra need frequency and onoise_spectrum")
    frequency = data[:, 0]
    sources = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = {n for n in sources if any(m.startswith(n + "_") for m in sources)}
    powers = {kind: np.zeros(len(frequency)) for kind in ("flicker", "shot", "white")}
    for index, name in enumerate(names):
        if name not in sources or name in totals:
            continue
        if name.endswith(JUNCTION_SHOT):
            kind = "shot"
        elif name.endswith(FLICKER):
            kind = "flicker"
        else:
            kind = "white"
        powers[kind] += data[:, index] ** 2
    whole = data[:, names.index("onoise_spectrum")] ** 2
    if not np.allclose(sum(powers.values()), whole, rtol=0.01, atol=0):
        raise NoiseInputError("the sources do not add up to onoise_spectrum")
    return frequency, powers, whole


def output_noise_parts(names, data):
    """Integrated output noise in V rms: sources kept, junction shot, and all."""
    frequency, powers, whole = source_powers(names, data)
    kept = powers["flicker"] + powers["white"]
    return tuple(math.sqrt(integrate_power_law(frequency, p))
                 for p in (kept, powers["shot"], whole))


def low_frequency_parts(names, data):
    """Input-referred density at 1 Hz and its white part in V/rtHz, and the flicker corner in Hz.

    The corner is the first frequency at which the flicker power falls to
    the white power, each segment taken as a power law.
    """
    frequency, powers, _ = source_powers(names, data)
    flicker, white = powers["flicker"], powers["white"]
    if not np.any(flicker > 0):
        raise NoiseInputError("no flicker source in the spectra")
    if np.any(white <= 0):
        raise NoiseInputError("white noise must be positive at every frequency")
    if not frequency[0] <= 1.0 <= frequency[-1]:
        raise NoiseInputError("the spectra do not reach 1 Hz")
    refer = (CF_UNITS_X16 / CS_UNITS) ** 2
    log_f = np.log(frequency)
    at_1hz = lambda power: math.sqrt(refer * math.exp(np.interp(0.0, log_f, np.log(power))))
    above = flicker > white
    if not above[0]:
        raise NoiseInputError("flicker noise is below the white floor at the lowest frequency")
    if above.all():
        raise NoiseInputError("flicker noise stays above the white floor")
    k = int(np.argmin(above))
    ratio = np.log(flicker[k - 1:k + 1] / white[k - 1:k + 1])
    corner = math.exp(log_f[k - 1] + (log_f[k] - log_f[k - 1]) * ratio[0] / (ratio[0] - ratio[1]))
    return at_1hz(flicker + white), at_1hz(white), corner


def sampled_noise_uv(c_sum_farad, cs_farad, temp_c):
    """sqrt(2 k T C_sum) / CS in uV rms, C_sum = CS + CF + Cp of one side."""
    if c_sum_farad <= 0 or cs_farad <= 0:
        raise NoiseInputError("capacitances must be positive")
    if c_sum_farad < cs_farad:
        raise NoiseInputError("summing-node load is smaller than CS")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise NoiseInputError("temperature below absolute zero")
    return 1e6 * math.sqrt(2 * BOLTZMANN * kelvin * c_sum_farad) / cs_farad


def input_noise_parts(onoise_uv, c_sum_ff, cu_ff, temp_c):
    """Return the amplify-phase, sampled and total input noise in uV rms."""
    if onoise_uv < 0:
        raise NoiseInputError("output noise is negative")
    amplify = onoise_uv * CF_UNITS_X16 / CS_UNITS
    sampled = sampled_noise_uv(c_sum_ff * 1e-15, CS_UNITS * cu_ff * 1e-15, temp_c)
    return amplify, sampled, math.hypot(amplify, sampled)


def read_figures(text, names):
    """Take the last 'name = number' line of each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseInputError("unreadable value in line: %r" % line) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseInputError("missing from the run's log: " + ", ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise NoiseInputError("%s is not finite" % name)
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        sys.exit("noise_total: SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    with open(os.path.join(folder, "run.log")) as log:
        figures = read_figures(log.read(), ("c_sum_ff", "cu_ff"))
    with open(os.path.join(folder, SPECTRA)) as raw:
        names, data = read_ascii_raw(raw.read())
    kept, shot, whole = output_noise_parts(names, data)
    density, white, corner = low_frequency_parts(names, data)
    amplify, sampled, total = input_noise_parts(
        1e6 * kept, figures["c_sum_ff"], figures["cu_ff"], float(temp))
    print("onoise_kept_uv = %.4g" % (1e6 * kept))
    print("onoise_junction_shot_uv = %.4g" % (1e6 * shot))
    print("onoise_all_uv = %.4g" % (1e6 * whole))
    print("vn_amplify_uv = %.4g" % amplify)
    print("vn_sampled_uv = %.4g" % sampled)
    print("density_1hz_nv = %.4g" % (1e9 * density))
    print("white_floor_nv = %.4g" % (1e9 * white))
    print("flicker_corner_hz = %.4g" % corner)
    print("vn_x16_uv = %.4g" % total)


if __name__ == "__main__":
    try:
        main()
    except (NoiseInputError, OSError) as error:
        sys.exit("noise_total: %s" % error)
