# ------------------------------------------------------------------------------
# jitter.py  Phase noise integration and the reference profile
# ------------------------------------------------------------------------------

import math

import numpy

CARRIER  = 2.40e9
BAND_LOW = 10e3
BAND_TOP = 40e6

# ------------------------------------------------------------------------------
# Reference oscillator
# ------------------------------------------------------------------------------

# 100 MHz crystal, single sideband. The slope through the two points runs on
# until it meets the floor, near 21.5 kHz.
REFERENCE_POINTS = ((1e3, -135.0), (1e4, -150.0))
REFERENCE_FLOOR  = -155.0


def reference_profile(frequency):
    """L(f) of the reference in dBc/Hz at 100 MHz, log-log through its points."""
    frequency = _frequencies(frequency)
    (f0, l0), (f1, l1) = REFERENCE_POINTS
    slope = (l1 - l0) / math.log10(f1 / f0)
    level = l0 + slope * numpy.log10(frequency / f0)
    return numpy.maximum(level, REFERENCE_FLOOR)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _frequencies(frequency):
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise ValueError("frequency must be a non-empty list")
    if not numpy.all(numpy.isfinite(frequency)):
        raise ValueError("frequency holds NaN or inf")
    if numpy.any(frequency <= 0.0):
        raise ValueError("frequency must be positive")
    return frequency


def _profile(frequency, level):
    frequency = _frequencies(frequency)
    level = numpy.asarray(level, dtype=float)
    if level.shape != frequency.shape:
        raise ValueError(f"{frequency.size} frequencies but level has "
                         f"shape {level.shape}")
    if frequency.size < 2:
        raise ValueError("a profile needs at least 2 points")
    if not numpy.all(numpy.isfinite(level)):
        raise ValueError("level holds NaN or inf")
    if numpy.any(numpy.diff(frequency) <= 0.0):
        raise ValueError("frequency is not strictly increasing")
    return frequency, level


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def combine(*levels):
    """Sum of uncorrelated sources given in dBc/Hz, as a level in dBc/Hz."""
    if not levels:
        raise ValueError("no levels to combine")
    arrays = [numpy.asarray(level, dtype=float) for level in levels]
    shape = arrays[0].shape
    for array in arrays:
        if array.shape != shape:
            raise ValueError(f"levels differ in shape: {shape} and {array.shape}")
        if not numpy.all(numpy.isfinite(array)):
            raise ValueError("level holds NaN or inf")
    power = sum(10.0 ** (array / 10.0) for array in arrays)
    return 10.0 * numpy.log10(power)


def interpolate(frequency, level, at):
    """L(f) at the frequencies at, log-log between the given points."""
    frequency, level = _profile(frequency, level)
    at = _frequencies(at)
    if at.min() < frequency[0] or at.max() > frequency[-1]:
        raise ValueError(f"{at.min():.4g} to {at.max():.4g} Hz lies outside "
                         f"the profile, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return numpy.interp(numpy.log10(at), numpy.log10(frequency), level)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def phase_variance(frequency, level, f_low=BAND_LOW, f_high=BAND_TOP):
    """Phase variance in rad^2 from single-sideband L(f) over f_low to f_high.

    Between two points the power density follows the power law that joins
    them, which is integrated exactly. Both sidebands are counted, so the
    result is twice the integral of L.
    """
    frequency, level = _profile(frequency, level)
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_low >= f_high:
        raise ValueError(f"band {f_low} to {f_high} Hz is empty")
    if f_low < frequency[0] or f_high > frequency[-1]:
        raise ValueError(f"band {f_low:.4g} to {f_high:.4g} Hz lies outside the "
                         f"profile, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")

    inside = (frequency > f_low) & (frequency < f_high)
    points = numpy.concatenate(([f_low], frequency[inside], [f_high]))
    levels = interpolate(frequency, level, points)

    total = 0.0
    for f0, f1, l0, l1 in zip(points[:-1], points[1:], levels[:-1], levels[1:]):
        density = 10.0 ** (l0 / 10.0)
        ratio = f1 / f0
        exponent = (l1 - l0) / (10.0 * math.log10(ratio))
        if abs(exponent + 1.0) < 1e-9:
            total += density * f0 * math.log(ratio)
        else:
            total += density * f0 * (ratio ** (exponent + 1.0) - 1.0) / (exponent + 1.0)
    return 2.0 * total


def rms_jitter(frequency, level, f_low=BAND_LOW, f_high=BAND_TOP, carrier=CARRIER):
    """rms jitter in seconds at the carrier from L(f) in dBc/Hz."""
    if not (math.isfinite(carrier) and carrier > 0.0):
        raise ValueError(f"carrier must be a positive frequency, not {carrier}")
    variance = phase_variance(frequency, level, f_low, f_high)
    return math.sqrt(variance) / (2.0 * math.pi * carrier)


# ------------------------------------------------------------------------------
# Tables of levels by source
# ------------------------------------------------------------------------------

def write_table(path, frequency, columns):
    """CSV of frequency_hz and one column of dBc/Hz for each named source."""
    frequency = _frequencies(frequency)
    names = list(columns)
    if not names:
        raise ValueError("no columns to write")
    for name in names:
        _profile(frequency, columns[name])
        if "," in name:
            raise ValueError(f"column name {name!r} holds a comma")
    with open(path, "w") as table:
        table.write(",".join(["frequency_hz"] + names) + "\n")
        for row, f_hz in enumerate(frequency):
            values = [f"{columns[name][row]:.3f}" for name in names]
            table.write(",".join([f"{f_hz:.6e}"] + values) + "\n")


def read_table(path):
    """Frequency and a dict of levels from a table that write_table made."""
    with open(path) as table:
        lines = [line.strip() for line in table if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split(",")
    if names[0] != "frequency_hz" or len(names) < 2:
        raise ValueError(f"{path}: header {lines[0]!r} is not frequency_hz "
                         "and at least one level")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, "
                             f"expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error

    table = numpy.array(rows, ndmin=2)
    frequency = table[:, 0]
    columns = {name: table[:, index] for index, name in enumerate(names)
               if index > 0}
    for name, level in columns.items():
        try:
            _profile(frequency, level)
        except ValueError as error:
            raise ValueError(f"{path}, {name}: {error}") from error
    return frequency, columns
