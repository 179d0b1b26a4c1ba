# ------------------------------------------------------------------------------
# test_measure.py  Tests of the edge and frequency measurements
# ------------------------------------------------------------------------------

import numpy
import pytest

from llaclk import measure


# ------------------------------------------------------------------------------
# Test signals
# ------------------------------------------------------------------------------

def pulse_train(rises, falls, edge=0.1e-9, low=0.0, high=1.8):
    """Piecewise-linear clock whose edges ramp linearly over edge seconds."""
    times = []
    values = []
    for start, stop in zip(rises, falls):
        times += [start, start + edge, stop, stop + edge]
        values += [low, high, high, low]
    return numpy.array(times), numpy.array(values)


def sine(freq, cycles=50, points=200, offset=0.9, amplitude=0.9):
    t = numpy.linspace(0.0, cycles / freq, cycles * points + 1)
    return t, offset + amplitude * numpy.sin(2 * numpy.pi * freq * t)


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_interpolated():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert measure.crossings(t, v, 0.5) == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([1.75, 3.75])


def test_crossings_rise_and_fall_differ_on_short_duty():
    t, v = pulse_train([0e-9, 10e-9, 20e-9], [3e-9, 13e-9, 23e-9])
    assert measure.crossings(t, v, 0.9) == pytest.approx([0.05e-9, 10.05e-9, 20.05e-9])
    assert measure.crossings(t, v, 0.9, "fall") == pytest.approx([3.05e-9, 13.05e-9, 23.05e-9])


def test_crossings_touching_level_counts_once():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 1.0, 2.0]
    assert measure.crossings(t, v, 1.0) == pytest.approx([1.0])
    assert measure.crossings(t, v, 1.0, "fall").size == 0


def test_crossings_none():
    assert measure.crossings([0.0, 1.0, 2.0], [0.0, 0.2, 0.1], 0.9).size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, numpy.nan, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, numpy.inf, 1.0], "rise"),
    ([0.0, numpy.nan, 2.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "both"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "Rise"),
])
def test_crossings_garbled_fails(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, edge)


# ------------------------------------------------------------------------------
# frequency and periods
# ------------------------------------------------------------------------------

def test_frequency_of_vco_sine():
    t, v = sine(2.4e9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(2.4e9, rel=1e-6)
    assert measure.frequency(t, v, 0.9, "fall") == pytest.approx(2.4e9, rel=1e-6)


def test_frequency_of_reference_clock():
    rises = numpy.arange(20) * 10e-9
    t, v = pulse_train(rises, rises + 5e-9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(100e6, rel=1e-9)


def test_frequency_follows_the_chosen_edge():
    t, v = pulse_train([0e-9, 10e-9, 20e-9, 30e-9], [2e-9, 18e-9, 22e-9, 38e-9])
    assert measure.frequency(t, v, 0.9, "rise") == pytest.approx(3 / 30e-9)
    assert measure.frequency(t, v, 0.9, "fall") == pytest.approx(3 / 36e-9)


def test_frequency_skip_drops_start_up():
    rises = numpy.concatenate([numpy.arange(4) * 10e-9, 40e-9 + numpy.arange(1, 9) * 5e-9])
    t, v = pulse_train(rises, rises + 2e-9)
    assert measure.frequency(t, v, 0.9, skip=4) == pytest.approx(200e6)
    assert measure.frequency(t, v, 0.9, skip=0) < 150e6


@pytest.mark.parametrize("skip", [2, 5, -1])
def test_frequency_too_few_crossings_fails(skip):
    t, v = pulse_train([0e-9, 10e-9, 20e-9, 30e-9], [5e-9, 15e-9, 25e-9, 35e-9])
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9, skip=skip)


def test_frequency_flat_signal_fails():
    with pytest.raises(ValueError):
        measure.frequency([0.0, 1e-9, 2e-9], [1.8, 1.8, 1.8], 0.9)


def test_periods_known_and_edge_dependent():
    t, v = pulse_train([0e-9, 10e-9, 20e-9, 30e-9], [2e-9, 18e-9, 22e-9, 38e-9])
    assert measure.periods(t, v, 0.9) == pytest.approx([10e-9, 10e-9, 10e-9])
    assert measure.periods(t, v, 0.9, "fall") == pytest.approx([16e-9, 4e-9, 16e-9])


def test_periods_single_edge_fails():
    t, v = pulse_train([1e-9], [5e-9])
    with pytest.raises(ValueError):
        measure.periods(t, v, 0.9)


# ------------------------------------------------------------------------------
# edge_errors
# ------------------------------------------------------------------------------

REFERENCE = numpy.array([0.0, 10e-9, 20e-9, 30e-9])
FEEDBACK = numpy.array([1e-9, 9e-9, 20.5e-9, 28e-9])


def test_edge_errors_late_feedback_positive():
    errors = measure.edge_errors(REFERENCE, FEEDBACK)
    assert errors == pytest.approx([1e-9, -1e-9, 0.5e-9, -2e-9])


def test_edge_errors_swapped_order_flips_sign():
    errors = measure.edge_errors(FEEDBACK, REFERENCE)
    assert errors == pytest.approx([-1e-9, 1e-9, -0.5e-9, 2e-9])


def test_edge_errors_extra_feedback_edges_allowed():
    feedback = numpy.array([-7e-9, 0.2e-9, 10.2e-9, 20.2e-9, 30.2e-9, 37e-9])
    assert measure.edge_errors(REFERENCE, feedback) == pytest.approx([0.2e-9] * 4)


@pytest.mark.parametrize("reference, feedback", [
    ([], FEEDBACK),
    (REFERENCE, []),
    ([0.0], [0.1e-9]),
    (REFERENCE, [1e-9, 21e-9, 31e-9]),
    (REFERENCE, [5e-9, 15e-9, 25e-9, 35e-9]),
    (REFERENCE, [1e-9, numpy.nan, 21e-9, 31e-9]),
    ([0.0, 20e-9, 10e-9, 30e-9], FEEDBACK),
    (REFERENCE, [9e-9, 1e-9, 20.5e-9, 28e-9]),
])
def test_edge_errors_unpairable_fails(reference, feedback):
    with pytest.raises(ValueError):
        measure.edge_errors(reference, feedback)


# ------------------------------------------------------------------------------
# worst_abs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [
    ([-3.0, 2.0], -3.0),
    ([2.0, -3.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
    ([5.0, 1.0, -2.0], 5.0),
    ([1.0, -2.0, 5.0], 5.0),
    ([-0.4e-12, 0.1e-12, -1.2e-12], -1.2e-12),
])
def test_worst_abs(values, worst):
    assert measure.worst_abs(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, numpy.nan], [numpy.inf, 1.0]])
def test_worst_abs_garbled_fails(values):
    with pytest.raises(ValueError):
        measure.worst_abs(values)


# ------------------------------------------------------------------------------
# worst_case
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":      {"phase_margin": 58.0, "bandwidth": 2.1e6},
    "ss_hot":  {"phase_margin": 51.0, "bandwidth": 1.4e6},
    "ff_cold": {"phase_margin": 62.0, "bandwidth": 2.8e6},
}


def test_worst_case_min_and_max():
    assert measure.worst_case(CORNERS, "phase_margin", "min") == ("ss_hot", 51.0)
    assert measure.worst_case(CORNERS, "bandwidth", "max") == ("ff_cold", 2.8e6)


def test_worst_case_either_order():
    reverse = dict(reversed(list(CORNERS.items())))
    assert measure.worst_case(reverse, "phase_margin", "min") == ("ss_hot", 51.0)
    assert measure.worst_case(reverse, "bandwidth", "max") == ("ff_cold", 2.8e6)


@pytest.mark.parametrize("results, worst", [
    ({"a": {"x": -3.0}, "b": {"x": 2.0}}, ("a", -3.0)),
    ({"b": {"x": 2.0}, "a": {"x": -3.0}}, ("a", -3.0)),
    ({"a": {"x": 1.0}, "b": {"x": 4.0}, "c": {"x": 6.0}}, ("a", 1.0)),
    ({"c": {"x": 6.0}, "b": {"x": 4.0}, "a": {"x": 1.0}}, ("a", 1.0)),
])
def test_worst_case_worst_first_or_last(results, worst):
    assert measure.worst_case(results, "x", "min") == worst


@pytest.mark.parametrize("results, key, pick", [
    ({}, "x", "min"),
    ({"a": {"x": 1.0}, "b": {"x": numpy.nan}}, "x", "min"),
    ({"a": {"x": numpy.nan}, "b": {"x": 1.0}}, "x", "max"),
    ({"a": {"x": 1.0}, "b": {"y": 2.0}}, "x", "min"),
    ({"a": {"x": 1.0}, "b": {"x": "failed"}}, "x", "max"),
    ({"a": {"x": 1.0}}, "x", "worst"),
])
def test_worst_case_garbled_fails(results, key, pick):
    with pytest.raises(ValueError):
        measure.worst_case(results, key, pick)
