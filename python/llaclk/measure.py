# ------------------------------------------------------------------------------
# measure.py  Edge timing, frequency and worst-case figures
# ------------------------------------------------------------------------------

import math

import numpy


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _waveform(t, v):
    t = numpy.asarray(t, dtype=float)
    v = numpy.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"t and v differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("waveform needs at least 2 points")
    if not (numpy.all(numpy.isfinite(t)) and numpy.all(numpy.isfinite(v))):
        raise ValueError("waveform holds NaN or inf")
    if numpy.any(numpy.diff(t) <= 0.0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _edges(times, label):
    times = numpy.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise ValueError(f"no {label} edges")
    if not numpy.all(numpy.isfinite(times)):
        raise ValueError(f"{label} edges hold NaN or inf")
    if numpy.any(numpy.diff(times) <= 0.0):
        raise ValueError(f"{label} edges are not strictly increasing")
    return times


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times at which v crosses level.

    A rising crossing goes from strictly below level to at or above it, and a
    falling one mirrors that.
    """
    t, v = _waveform(t, v)
    if edge == "rise":
        index = numpy.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        index = numpy.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"unknown edge {edge!r}")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, edge="rise", skip=0):
    """Mean frequency in Hz over whole periods after the first skip crossings."""
    if skip < 0:
        raise ValueError(f"skip must not be negative: {skip}")
    times = crossings(t, v, level, edge)[skip:]
    if times.size < 3:
        raise ValueError(f"{times.size} crossings left after skip={skip}, need 3")
    return (times.size - 1) / (times[-1] - times[0])


def periods(t, v, level, edge="rise"):
    times = crossings(t, v, level, edge)
    if times.size < 2:
        raise ValueError(f"{times.size} crossings, need 2 for a period")
    return numpy.diff(times)


def edge_errors(t_ref, t_fb):
    """Nearest feedback edge minus each reference edge, in seconds.

    A late feedback edge gives a positive error. Every reference edge must find
    a feedback edge closer than half the median reference period.
    """
    reference = _edges(t_ref, "reference")
    feedback = _edges(t_fb, "feedback")
    if reference.size < 2:
        raise ValueError("need 2 reference edges to know the period")
    half_period = 0.5 * numpy.median(numpy.diff(reference))

    after = numpy.clip(numpy.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = numpy.clip(after - 1, 0, feedback.size - 1)
    late = feedback[after] - reference
    early = feedback[before] - reference
    errors = numpy.where(numpy.abs(early) < numpy.abs(late), early, late)

    unpaired = numpy.flatnonzero(numpy.abs(errors) >= half_period)
    if unpaired.size:
        first = unpaired[0]
        raise ValueError(f"{unpaired.size} reference edges have no feedback edge "
                         f"within {half_period:.4g} s, first at {reference[first]:.6g} s")
    return errors


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def worst_abs(values):
    """Value of largest magnitude, sign kept; the first one wins a tie."""
    values = numpy.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no values")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("values hold NaN or inf")
    return float(values[numpy.argmax(numpy.abs(values))])


def worst_case(results, key, pick="min"):
    """(name, value) of the entry whose figure key is lowest or highest.

    results maps a corner or phase name to its figures; the first entry wins a
    tie.
    """
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be 'min' or 'max', not {pick!r}")
    if not results:
        raise ValueError("no results")

    worst = None
    for name, figures in results.items():
        try:
            value = float(figures[key])
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{name}: no number for {key!r}") from error
        if not math.isfinite(value):
            raise ValueError(f"{name}: {key} = {value}")
        if (worst is None
                or (pick == "min" and value < worst[1])
                or (pick == "max" and value > worst[1])):
            worst = (name, value)
    return worst
