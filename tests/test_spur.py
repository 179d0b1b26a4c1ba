# ------------------------------------------------------------------------------
# test_spur.py  Tests of the ripple transform and sideband level
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy
import pytest

from llaclk import spice, spur

CASES = pathlib.Path(__file__).resolve().parent / "cases"

F_REF = 100e6


# ------------------------------------------------------------------------------
# Test signals
# ------------------------------------------------------------------------------

def uneven_grid(stop, seed=7, smallest=1e-12, largest=60e-12):
    """Seeded uneven time steps, dense and sparse by turns as ngspice's are."""
    rng = numpy.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2 * stop / smallest))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop]


def ripple(time, amplitude=250e-6, phase=0.6, offset=0.9, harmonic=400e-6,
           drift=0.0):
    omega = 2.0 * math.pi * F_REF
    return (offset + amplitude * numpy.cos(omega * time + phase)
            + harmonic * numpy.sin(2.0 * omega * time + 0.3)
            + drift * time)


# ------------------------------------------------------------------------------
# phasor and amplitude
# ------------------------------------------------------------------------------

def test_amplitude_and_phase_of_known_sine():
    time = uneven_grid(62e-9)
    value = ripple(time)
    result = spur.phasor(time, value, F_REF)
    assert abs(result) == pytest.approx(250e-6, rel=2e-3)
    assert numpy.angle(result) == pytest.approx(0.6, abs=2e-3)


def test_amplitude_ignores_offset_harmonic_and_drift():
    time = uneven_grid(62e-9)
    # a drift of 2 mV over the run, eight times the ripple
    value = ripple(time, drift=2e-3 / 62e-9)
    assert spur.amplitude(time, value, F_REF) == pytest.approx(250e-6, rel=5e-3)


def test_window_not_whole_periods():
    # 3.37 periods between start and stop: the transform keeps 2 whole ones
    time = uneven_grid(80e-9)
    value = ripple(time)
    start, stop = 11.3e-9, 11.3e-9 + 3.37 / F_REF
    assert spur.amplitude(time, value, F_REF, start, stop) == pytest.approx(
        250e-6, rel=2e-3)

    # a plain transform over the same span reads about 13 % high
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside] - value[inside].mean()
    plain = 2.0 * abs(numpy.trapezoid(v * numpy.exp(-2j * math.pi * F_REF * t), t))
    plain /= (t[-1] - t[0])
    assert abs(plain - 250e-6) > 20e-6


def test_square_ripple_fundamental():
    # a 50 % square wave of peak-to-peak 1 mV has a fundamental of 2/pi mV
    time = numpy.sort(numpy.concatenate([
        numpy.arange(0.0, 60e-9, 25e-12),
        numpy.arange(0.0, 60e-9, 5e-9) + 1e-15]))
    value = numpy.where((time * F_REF) % 1.0 < 0.5, 0.5e-3, -0.5e-3)
    assert spur.amplitude(time, value, F_REF) == pytest.approx(
        2e-3 / math.pi, rel=5e-3)


def test_wrdata_case_reads_back():
    data = spice.read_wrdata(CASES / "spur_vtune.wrdata")
    assert spur.amplitude(data["time"], data["v(vtune)"], F_REF) == pytest.approx(
        100e-6, rel=5e-3)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, numpy.nan, 1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, numpy.inf, 1.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0]),
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 0.0]),
    ([[0.0, 1e-9], [2e-9, 3e-9]], [[0.0, 1.0], [0.0, 1.0]]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(ValueError):
        spur.phasor(time, value, F_REF)


def test_too_short_fails():
    # 1.9 periods leave no whole period once the running mean takes its half
    # period at either end
    time = numpy.linspace(0.0, 1.9 / F_REF, 400)
    with pytest.raises(ValueError):
        spur.phasor(time, ripple(time), F_REF)


@pytest.mark.parametrize("start, stop", [
    (-1e-9, 40e-9),
    (0.0, 70e-9),
    (30e-9, 20e-9),
    (numpy.nan, 40e-9),
])
def test_window_outside_fails(start, stop):
    time = uneven_grid(60e-9)
    with pytest.raises(ValueError):
        spur.phasor(time, ripple(time), F_REF, start, stop)


@pytest.mark.parametrize("frequency", [0.0, -F_REF, numpy.nan, "fast"])
def test_bad_frequency_fails(frequency):
    time = uneven_grid(60e-9)
    with pytest.raises(ValueError):
        spur.phasor(time, ripple(time), frequency)


def test_missing_case_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "spur_missing.wrdata")


# ------------------------------------------------------------------------------
# sideband_dbc
# ------------------------------------------------------------------------------

def test_sideband_of_known_modulation():
    # 70 MHz/V and 1 mV swing the frequency by 70 kHz, an index of 7e-4 at
    # 100 MHz, so each sideband is 3.5e-4 of the carrier
    assert spur.sideband_dbc(70e6, 1e-3, F_REF) == pytest.approx(
        20.0 * math.log10(3.5e-4), abs=1e-9)
    assert spur.sideband_dbc(70e6, 1e-3, F_REF) == pytest.approx(-69.12, abs=0.01)


def test_sideband_takes_the_magnitude_of_a_negative_kvco():
    negative = spur.sideband_dbc(-70e6, 1e-3, F_REF)
    assert negative == spur.sideband_dbc(70e6, 1e-3, F_REF)


def test_sideband_grows_20_db_a_decade_of_ripple():
    step = (spur.sideband_dbc(70e6, 1e-3, F_REF)
            - spur.sideband_dbc(70e6, 1e-4, F_REF))
    assert step == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("kvco, ripple_v, f_ref", [
    (0.0, 1e-3, F_REF),
    (70e6, 0.0, F_REF),
    (70e6, -1e-3, F_REF),
    (70e6, 1e-3, 0.0),
    (numpy.nan, 1e-3, F_REF),
    (70e6, numpy.inf, F_REF),
    ("70e6 Hz/V", 1e-3, F_REF),
    (None, 1e-3, F_REF),
])
def test_bad_sideband_input_fails(kvco, ripple_v, f_ref):
    with pytest.raises(ValueError):
        spur.sideband_dbc(kvco, ripple_v, f_ref)


# ------------------------------------------------------------------------------
# worst_sideband
# ------------------------------------------------------------------------------

LOW = ("low", -75e6, 20e-6)      # -102.5 dBc
HIGH = ("high", -54e6, 40e-6)    # -99.3 dBc, the worse one


@pytest.mark.parametrize("points", [[LOW, HIGH], [HIGH, LOW]])
def test_worst_sideband_in_either_order(points):
    name, level = spur.worst_sideband(points, F_REF)
    assert name == "high"
    assert level == pytest.approx(20.0 * math.log10(54e6 * 40e-6 / 2e8), abs=1e-9)


def test_worst_sideband_tie_keeps_first():
    points = [("a", 60e6, 10e-6), ("b", -60e6, 10e-6)]
    assert spur.worst_sideband(points, F_REF)[0] == "a"


def test_worst_sideband_of_nothing_fails():
    with pytest.raises(ValueError):
        spur.worst_sideband([], F_REF)


def test_worst_sideband_with_a_bad_point_fails():
    with pytest.raises(ValueError):
        spur.worst_sideband([LOW, ("high", -54e6, numpy.nan)], F_REF)


# ------------------------------------------------------------------------------
# Ripple across the varactors
# ------------------------------------------------------------------------------

def test_gate_ripple_without_rail_ripple_is_the_tuning_ripple():
    assert spur.gate_ripple(250e-6 + 100e-6j, [0.0, 0.0]) == pytest.approx(
        abs(250e-6 + 100e-6j), rel=1e-12)


def test_gate_ripple_of_a_rail_in_antiphase_adds():
    assert spur.gate_ripple(200e-6, [-100e-6]) == pytest.approx(300e-6, rel=1e-12)


def test_gate_ripple_of_a_rail_that_follows_subtracts():
    assert spur.gate_ripple(200e-6, [150e-6]) == pytest.approx(50e-6, rel=1e-12)


@pytest.mark.parametrize("rails", [[30e-6, -80e-6j], [-80e-6j, 30e-6]])
def test_gate_ripple_takes_the_worse_rail_in_either_order(rails):
    assert spur.gate_ripple(100e-6, rails) == pytest.approx(abs(100e-6 + 80e-6j),
                                                            rel=1e-12)


@pytest.mark.parametrize("tuning, rails", [
    (100e-6, []),
    (float("nan"), [0.0]),
    (100e-6, [complex(0.0, float("inf"))]),
    ("ripple", [0.0]),
    (100e-6, ["rail"]),
])
def test_gate_ripple_garbled_input_fails(tuning, rails):
    with pytest.raises(ValueError):
        spur.gate_ripple(tuning, rails)
