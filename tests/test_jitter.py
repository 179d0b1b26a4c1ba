# ------------------------------------------------------------------------------
# test_jitter.py  Tests of the phase noise integration
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy
import pytest

from llaclk import jitter

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GRID = numpy.logspace(3, 8, 51)


def flat_jitter(level, f_low, f_high, carrier=2.4e9):
    return math.sqrt(2.0 * 10.0 ** (level / 10.0) * (f_high - f_low)) \
        / (2.0 * math.pi * carrier)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_flat_profile_closed_form():
    level = numpy.full(GRID.size, -120.0)
    expected = flat_jitter(-120.0, 10e3, 40e6)
    assert expected == pytest.approx(0.5934e-12, rel=1e-3)
    assert jitter.rms_jitter(GRID, level) == pytest.approx(expected, rel=1e-9)


def test_band_factor_of_two_is_seen():
    level = numpy.full(GRID.size, -120.0)
    full = jitter.rms_jitter(GRID, level)
    half = jitter.rms_jitter(GRID, level, f_high=20e6)
    assert half == pytest.approx(flat_jitter(-120.0, 10e3, 20e6), rel=1e-9)
    assert full / half == pytest.approx(math.sqrt((40e6 - 10e3) / (20e6 - 10e3)),
                                        rel=1e-9)


def test_level_is_power_not_amplitude():
    # 10 dB more noise is sqrt(10) more jitter, not 10 times
    quiet = jitter.rms_jitter(GRID, numpy.full(GRID.size, -120.0))
    loud = jitter.rms_jitter(GRID, numpy.full(GRID.size, -110.0))
    assert loud / quiet == pytest.approx(math.sqrt(10.0), rel=1e-9)


def test_slope_of_20_db_per_decade():
    # L = -80 dBc/Hz at 10 kHz falling as 1/f^2
    level = -80.0 - 20.0 * numpy.log10(GRID / 1e4)
    density = 1e-8 * 1e4 ** 2
    expected = 2.0 * density * (1.0 / 10e3 - 1.0 / 40e6)
    assert jitter.phase_variance(GRID, level) == pytest.approx(expected, rel=1e-9)


def test_slope_of_10_db_per_decade():
    level = -100.0 - 10.0 * numpy.log10(GRID / 1e4)
    expected = 2.0 * 1e-10 * 1e4 * math.log(40e6 / 10e3)
    assert jitter.phase_variance(GRID, level) == pytest.approx(expected, rel=1e-9)


def test_interpolation_between_sparse_points():
    # two points 20 dB/decade apart carry the same answer as a dense grid
    sparse = jitter.phase_variance([1e3, 1e8], [-60.0, -160.0])
    dense = jitter.phase_variance(GRID, -60.0 - 20.0 * numpy.log10(GRID / 1e3))
    assert sparse == pytest.approx(dense, rel=1e-9)
    assert jitter.interpolate([1e3, 1e5], [-100.0, -140.0], [1e4]) \
        == pytest.approx([-120.0])


def test_carrier_scales_jitter():
    level = numpy.full(GRID.size, -120.0)
    assert jitter.rms_jitter(GRID, level, carrier=1.2e9) \
        == pytest.approx(2.0 * jitter.rms_jitter(GRID, level), rel=1e-12)


def test_table_round_trip(tmp_path):
    columns = {"vco": numpy.full(GRID.size, -120.0),
               "total": numpy.full(GRID.size, -117.0)}
    path = tmp_path / "sources.csv"
    jitter.write_table(path, GRID, columns)
    frequency, read = jitter.read_table(path)
    assert frequency == pytest.approx(GRID, rel=1e-6)
    assert list(read) == ["vco", "total"]
    assert read["total"] == pytest.approx(columns["total"])


def test_flat_case_file():
    frequency, columns = jitter.read_table(CASES / "jitter_flat.csv")
    assert jitter.rms_jitter(frequency, columns["level_dbc_hz"]) \
        == pytest.approx(flat_jitter(-120.0, 10e3, 40e6), rel=1e-9)


# ------------------------------------------------------------------------------
# Combination
# ------------------------------------------------------------------------------

def test_equal_sources_add_3_db():
    assert jitter.combine([-120.0], [-120.0]) \
        == pytest.approx([-120.0 + 10.0 * math.log10(2.0)])


@pytest.mark.parametrize("first, second", [(-120.0, -130.0), (-130.0, -120.0)])
def test_unequal_sources_in_either_order(first, second):
    expected = 10.0 * math.log10(1e-12 + 1e-13)
    assert jitter.combine([first], [second]) == pytest.approx([expected])


def test_combined_jitter_is_root_sum_of_squares():
    one = numpy.full(GRID.size, -120.0)
    two = numpy.full(GRID.size, -126.0)
    together = jitter.rms_jitter(GRID, jitter.combine(one, two))
    apart = math.hypot(jitter.rms_jitter(GRID, one), jitter.rms_jitter(GRID, two))
    assert together == pytest.approx(apart, rel=1e-9)


# ------------------------------------------------------------------------------
# Reference profile
# ------------------------------------------------------------------------------

def test_reference_profile_points():
    level = jitter.reference_profile([1e3, 1e4, 1e5, 1e7])
    assert level == pytest.approx([-135.0, -150.0, -155.0, -155.0])


def test_reference_profile_meets_floor():
    corner = 1e4 * 10.0 ** (5.0 / 15.0)
    assert jitter.reference_profile([corner]) == pytest.approx([-155.0])
    assert jitter.reference_profile([0.9 * corner])[0] > -155.0


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, level", [
    ([1e3, 1e5, 1e4, 1e8], [-120.0] * 4),
    ([1e3, 1e4, 1e4, 1e8], [-120.0] * 4),
    ([1e3, 1e8], [-120.0, math.nan]),
    ([1e3, 1e8], [-120.0, math.inf]),
    ([1e3, math.nan], [-120.0, -120.0]),
    ([1e8], [-120.0]),
    ([1e3, 1e4, 1e8], [-120.0, -120.0]),
    ([-1e3, 1e8], [-120.0, -120.0]),
    ([], []),
])
def test_garbled_profile_fails(frequency, level):
    with pytest.raises(ValueError):
        jitter.rms_jitter(frequency, level)


@pytest.mark.parametrize("f_low, f_high", [
    (100.0, 40e6),
    (10e3, 1e9),
    (40e6, 10e3),
    (10e3, 10e3),
    (math.nan, 40e6),
])
def test_band_outside_or_empty_fails(f_low, f_high):
    with pytest.raises(ValueError):
        jitter.rms_jitter([1e3, 1e8], [-120.0, -120.0], f_low, f_high)


def test_bad_carrier_fails():
    with pytest.raises(ValueError):
        jitter.rms_jitter([1e3, 1e8], [-120.0, -120.0], carrier=0.0)


def test_mismatched_levels_fail_to_combine():
    with pytest.raises(ValueError):
        jitter.combine([-120.0, -120.0], [-120.0])
    with pytest.raises(ValueError):
        jitter.combine([-120.0], [math.nan])
    with pytest.raises(ValueError):
        jitter.combine()


@pytest.mark.parametrize("name", ["jitter_unsorted.csv", "jitter_nan.csv",
                                  "jitter_words.csv", "no_such_file.csv"])
def test_garbled_case_files_fail(name):
    with pytest.raises((ValueError, OSError)):
        jitter.read_table(CASES / name)
