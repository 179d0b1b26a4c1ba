# ------------------------------------------------------------------------------
# spur.py  Periodic ripple and FM sideband level
# ------------------------------------------------------------------------------

import math

import numpy


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise ValueError(f"time and value differ in shape: {time.shape} and "
                         f"{value.shape}")
    if time.size < 2:
        raise ValueError("waveform needs at least 2 points")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise ValueError("waveform holds NaN or inf")
    if numpy.any(numpy.diff(time) <= 0.0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _positive(name, number):
    try:
        number = float(number)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {number!r}") from error
    if not (math.isfinite(number) and number > 0.0):
        raise ValueError(f"{name} must be positive and finite, not {number}")
    return number


def _magnitude(name, number):
    try:
        number = float(number)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {number!r}") from error
    return _positive(f"|{name}|", abs(number))


# ------------------------------------------------------------------------------
# Piecewise-linear integrals
# ------------------------------------------------------------------------------

def _integral(time, value, points):
    """Integral of the piecewise-linear waveform from time[0] to each point."""
    width = numpy.diff(time)
    slope = numpy.diff(value) / width
    cumulative = numpy.concatenate([[0.0], numpy.cumsum(
        0.5 * (value[1:] + value[:-1]) * width)])
    index = numpy.clip(numpy.searchsorted(time, points, side="right") - 1,
                       0, time.size - 2)
    offset = points - time[index]
    return (cumulative[index] + value[index] * offset
            + 0.5 * slope[index] * offset ** 2)


def _fourier(time, value, omega):
    """Integral of value * exp(-j omega t), value linear between the points."""
    t0, t1 = time[:-1], time[1:]
    v0 = value[:-1]
    width = t1 - t0
    slope = numpy.diff(value) / width
    e0 = numpy.exp(-1j * omega * t0)
    e1 = numpy.exp(-1j * omega * t1)
    pieces = (1j * v0 * (e1 - e0) / omega
              + slope * (1j * width * e1 / omega + (e1 - e0) / omega ** 2))
    return numpy.sum(pieces)


# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------

def phasor(time, value, frequency, start=None, stop=None):
    """Complex amplitude c of the component Re(c exp(j 2 pi f t)) of value.

    The one-period running mean is taken off first, which removes the offset
    and a slow drift but leaves every harmonic of f whole. The running mean
    needs half a period on either side, so the transform covers the most whole
    periods that fit in start + T/2 to stop - T/2. Samples may be unevenly
    spaced and are read as linear in between.
    """
    time, value = _waveform(time, value)
    frequency = _positive("frequency", frequency)
    period = 1.0 / frequency
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise ValueError(f"window {start} to {stop} is not finite")
    if start < time[0] or stop > time[-1] or start >= stop:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s is not inside the "
                         f"waveform's {time[0]:.6g} to {time[-1]:.6g} s")

    count = math.floor((stop - start - period) * frequency * (1.0 + 1e-9))
    if count < 1:
        raise ValueError(f"{(stop - start) * frequency:.3f} periods between "
                         f"{start:.6g} and {stop:.6g} s, need at least 2")
    first = start + 0.5 * period
    last = first + count * period

    inside = (time > first) & (time < last)
    grid = numpy.concatenate([[first], time[inside], [last]])
    samples = numpy.interp(grid, time, value)
    mean = (_integral(time, value, grid + 0.5 * period)
            - _integral(time, value, grid - 0.5 * period)) * frequency

    omega = 2.0 * math.pi * frequency
    return 2.0 * _fourier(grid, samples - mean, omega) / (count * period)


def amplitude(time, value, frequency, start=None, stop=None):
    """Peak amplitude of the component at frequency, as phasor() takes it."""
    return float(abs(phasor(time, value, frequency, start, stop)))


# ------------------------------------------------------------------------------
# Sideband
# ------------------------------------------------------------------------------

def sideband_dbc(kvco, ripple, f_ref):
    """Narrowband FM sideband of a tuning ripple, in dBc.

    A ripple of peak amplitude A at f_ref swings the frequency by |Kvco| A,
    so the modulation index is |Kvco| A / f_ref and each first sideband sits
    at half of it.
    """
    kvco = _magnitude("kvco", kvco)
    ripple = _positive("ripple amplitude", ripple)
    f_ref = _positive("f_ref", f_ref)
    return 20.0 * math.log10(kvco * ripple / (2.0 * f_ref))


def gate_ripple(tuning, rails):
    """Largest ripple across a varactor group, vtune less its rail.

    tuning and each rail are complex phasors at one frequency. Each group's
    capacitance follows its gate less its rail, and the groups' slopes share
    a sign, so the frequency ripple is at most |Kvco| times the largest of
    these differences.
    """
    try:
        tuning = complex(tuning)
        rails = [complex(rail) for rail in rails]
    except (TypeError, ValueError) as error:
        raise ValueError(f"ripple phasors are not numbers: {error}") from error
    if not rails:
        raise ValueError("no rail phasors")
    values = [tuning] + rails
    if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
        raise ValueError("ripple phasor holds NaN or inf")
    return max(abs(tuning - rail) for rail in rails)


def worst_sideband(points, f_ref):
    """(name, dBc) of the highest sideband among (name, kvco, ripple) points.

    The first point wins a tie.
    """
    worst = None
    for name, kvco, ripple in points:
        level = sideband_dbc(kvco, ripple, f_ref)
        if worst is None or level > worst[1]:
            worst = (name, level)
    if worst is None:
        raise ValueError("no sideband points")
    return worst
