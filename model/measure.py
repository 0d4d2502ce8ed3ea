# ============================================================================
# measure.py                  figures for the real-number model bench
# ============================================================================

import math
import re

import numpy as np

from benches import noise_total

SAMPLE = re.compile(r"^sample (\d+) input (\S+) held (\S+) .* common mode (\S+) mV\s*$")

OTA_ORDER = 5

# ngspice reports a failed analysis on lines like these and may still exit 0.
FAILED_ANALYSIS = (
    "simulation(s) aborted",
    "simulation interrupted",
    "timestep too small",
    "could not be simulated",
    "operating point failed",
    "dc solution failed",
    "no simulations run",
)


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- logs and tables
def read_figures(text, names):
    """The last 'name = number' of each name; every name must be there."""
    try:
        return noise_total.read_figures(text, names)
    except noise_total.NoiseInputError as error:
        raise MeasureError(str(error)) from None


def read_samples(text):
    """Input, held output and output common mode (mV) of each judged sample
    of the gain bench, by index."""
    samples = {}
    for line in text.splitlines():
        match = SAMPLE.match(line)
        if not match:
            continue
        try:
            values = tuple(float(match.group(group)) for group in (2, 3, 4))
        except ValueError:
            raise MeasureError("unreadable sample line: %r" % line) from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError("sample line is not finite: %r" % line)
        samples[int(match.group(1))] = values
    if not samples:
        raise MeasureError("no sample lines in the log")
    return samples


def run_failure(text):
    """The first line of an ngspice log that reports an error or a failed
    analysis, or None for a clean log."""
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or any(mark in lowered for mark in FAILED_ANALYSIS):
            return line.strip()
    return None


def read_columns(text, count):
    """A whitespace table of numbers with the given count of columns."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise MeasureError("expected %d columns, got %d: %r" % (count, len(fields), line))
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError("unreadable line: %r" % line) from None
    if not rows:
        raise MeasureError("the table is empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError("the table holds a value that is not finite")
    return table


# ---------------------------------------------------------------- OTA
def fit_ota_error(output, error, order=OTA_ORDER):
    """Coefficients c1..c_order of error = sum c_k output^k, offset removed.

    The offset is the error at zero output, read off the fitted polynomial
    with a constant term, so an odd number of points is not needed.
    """
    output = np.asarray(output, dtype=float)
    error = np.asarray(error, dtype=float)
    if output.shape != error.shape or output.size < 2 * (order + 1):
        raise MeasureError("too few points for an order-%d fit" % order)
    if not (output.min() < 0 < output.max()):
        raise MeasureError("the sweep must cross zero output")
    scale = np.max(np.abs(output))
    powers = np.vander(output / scale, order + 1, increasing=True)
    solution, *_ = np.linalg.lstsq(powers, error, rcond=None)
    coefficients = solution[1:] / scale ** np.arange(1, order + 1)
    if coefficients[0] <= 0:
        raise MeasureError("the OTA error does not rise with its output")
    residual = error - solution[0] - np.polyval(np.r_[coefficients[::-1], 0.0], output)
    return coefficients, float(solution[0]), float(np.max(np.abs(residual)))


def linear_range(vid, current):
    """Full-overdrive output current over the transconductance at zero input."""
    vid = np.asarray(vid, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (vid.min() < 0 < vid.max()):
        raise MeasureError("the input sweep must cross zero")
    slope = np.gradient(current, vid)
    transconductance = float(np.interp(0.0, vid, slope))
    if transconductance <= 0:
        raise MeasureError("the OTA output current does not rise with its input")
    full = 0.5 * (abs(current[0]) + abs(current[-1]))
    return full / transconductance, transconductance, full


# ---------------------------------------------------------------- noise
def input_noise(kept_output_v, c_sum_ff, cu_ff, cs_units, cf_units, temp_c, sampled_noise_uv):
    """Amplify-phase and sampled noise referred to the input, in V rms."""
    if kept_output_v < 0:
        raise MeasureError("output noise is negative")
    amplify = kept_output_v * cf_units / cs_units
    sampled = 1e-6 * sampled_noise_uv(c_sum_ff * 1e-15, cs_units * cu_ff * 1e-15, temp_c)
    return amplify, sampled, math.hypot(amplify, sampled)


# ---------------------------------------------------------------- gain and spectrum
def gain_from_two(vin, vout):
    """Gain from two input levels and their outputs."""
    (v1, v2), (o1, o2) = vin, vout
    if v1 == v2:
        raise MeasureError("the two input levels are equal")
    return (o2 - o1) / (v2 - v1)


def coherent_bin(bin_index, points):
    """Bin of a tone after folding about DC and the Nyquist frequency."""
    folded = bin_index % points
    return min(folded, points - folded)


def thd_dbc(samples, cycles, harmonics=9):
    """THD of a coherent record with `cycles` periods of the fundamental.

    Harmonics 2 to `harmonics` are summed at their folded bins.  A harmonic
    that folds onto DC or onto the fundamental is refused, since the record
    cannot tell it apart.
    """
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    if points < 64 or not np.all(np.isfinite(samples)):
        raise MeasureError("the record is too short or not finite")
    if math.gcd(cycles, points) != 1 or not 0 < cycles < points // 2:
        raise MeasureError("cycles must be coprime with the record length and below Nyquist")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    fundamental = spectrum[cycles]
    harmonic_power = 0.0
    for order in range(2, harmonics + 1):
        position = coherent_bin(order * cycles, points)
        if position in (0, cycles):
            raise MeasureError("harmonic %d folds onto DC or the fundamental" % order)
        harmonic_power += spectrum[position]
    if fundamental <= 0 or harmonic_power <= 0:
        raise MeasureError("no fundamental or no harmonic power")
    return 10 * math.log10(harmonic_power / fundamental)


def spectrum_dbc(samples, cycles, sample_rate):
    """Frequencies and power of every bin relative to the fundamental."""
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power = np.maximum(power, power[cycles] * 1e-30)
    frequency = np.arange(power.size) * sample_rate / samples.size
    return frequency[1:], 10 * np.log10(power[1:] / power[cycles])
