# ------------------------------------------------------------------------------
# test_pump_lock.py  Tests of the pump bench's spur-deck lock points
# ------------------------------------------------------------------------------

import dataclasses
import importlib.util
import math
import pathlib

import numpy
import pytest

from llaclk import bench, spice, vco

ROOT = pathlib.Path(__file__).resolve().parent.parent

SLOPE = -80e6


@pytest.fixture(scope="module")
def pump():
    spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def corner(tmp_path):
    return bench.Corner(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                        folder=tmp_path, name="ff_passives_high", process="ff",
                        vdd=1.89, temp=-40.0, seed=1)


def extreme(pump, vtune=0.79):
    return pump.Extreme("low", 11, vtune, SLOPE, 0.71)


# ------------------------------------------------------------------------------
# Move onto the spur deck's tank
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, shift", [(2.4e6, 0.030), (-1.6e6, -0.020)])
def test_moves_along_the_negative_slope(pump, offset, shift):
    moved = pump.on_spur_tank(extreme(pump), pump.F_TARGET + offset)
    assert moved.vtune == pytest.approx(0.79 + shift, abs=1e-9)
    assert (moved.code, moved.kvco, moved.common_mode) == (11, SLOPE, 0.71)


@pytest.mark.parametrize("offset", [0.9e6, -0.9e6])
def test_close_tank_keeps_the_extreme(pump, offset):
    point = extreme(pump)
    assert pump.on_spur_tank(point, pump.F_TARGET + offset) is point


def test_move_out_of_the_window_fails(pump):
    with pytest.raises(vco.LockError):
        pump.on_spur_tank(extreme(pump, vtune=1.38), pump.F_TARGET + 2.5e6)


# ------------------------------------------------------------------------------
# Spur deck run
# ------------------------------------------------------------------------------

def spur_run(pump, f_tank=2.4031e9, static_phase=7e-12, current=1e-6,
             ripple=100e-6, stop=None):
    stop = pump.T_STOP + 4 * pump.STEP if stop is None else stop
    time = numpy.linspace(0.0, stop, round(stop / 2e-12) + 1)
    half = 0.5 * 1.89
    tank = 0.8 * numpy.sin(2.0 * math.pi * f_tank * time)
    reference = 2.0 * math.pi * pump.F_REFERENCE * (time - pump.T_FIRST - 0.1e-9)
    feedback = reference - 2.0 * math.pi * pump.F_REFERENCE * static_phase
    return {"time": time,
            "v(vtune)": 0.7 + ripple * numpy.cos(2.0 * math.pi * pump.F_REFERENCE * time),
            "i(vprobe)": numpy.full(time.size, current),
            "v(xpfd.ref_delayed)": half + half * numpy.sin(reference),
            "v(clk_div)": half + half * numpy.sin(feedback),
            "v(hold)": numpy.zeros(time.size),
            "v(tp)": 0.7 + tank, "v(tn)": 0.7 - tank,
            "v(vvar1)": numpy.full(time.size, 0.5), "v(vvar2)": numpy.full(time.size, 0.6)}


@pytest.mark.parametrize("static_phase, current", [(7e-12, 1e-6), (-3e-12, -2e-6)])
def test_run_reads_known_waveforms(pump, corner, tmp_path, monkeypatch, static_phase, current):
    monkeypatch.setattr(pump.spice, "run", lambda deck, folder, name: None)
    monkeypatch.setattr(pump.spice, "read_wrdata",
                        lambda path: spur_run(pump, static_phase=static_phase, current=current))
    run = pump.pump_run(corner, tmp_path / "low_1", extreme(pump), 12e-12)
    assert run.f_tank == pytest.approx(2.4031e9, abs=0.05e6)
    assert run.static_phase == pytest.approx(static_phase, abs=0.05e-12)
    assert run.charge == pytest.approx(current * pump.PERIOD, rel=1e-3)
    assert abs(run.ripple) == pytest.approx(100e-6, rel=1e-2)
    assert run.vtune == pytest.approx(0.7, abs=1e-6)
    assert run.offset == 12e-12


def short_run(pump):
    return spur_run(pump, stop=pump.T_START + 1e-9)


def no_tank(pump):
    data = spur_run(pump)
    del data["v(tp)"]
    return data


def flat_tank(pump):
    data = spur_run(pump)
    data["v(tp)"] = data["v(tn)"] = numpy.full(data["time"].size, 0.7)
    return data


@pytest.mark.parametrize("waveforms", [short_run, no_tank, flat_tank])
def test_run_without_its_window_fails(pump, corner, tmp_path, monkeypatch, waveforms):
    monkeypatch.setattr(pump.spice, "run", lambda deck, folder, name: None)
    monkeypatch.setattr(pump.spice, "read_wrdata", lambda path: waveforms(pump))
    with pytest.raises((bench.BenchError, ValueError)):
        pump.pump_run(corner, tmp_path / "low_1", extreme(pump), 0.0)


def test_garbled_run_fails(pump, corner, tmp_path, monkeypatch):
    folder = tmp_path / "low_1"
    folder.mkdir()
    (folder / "pump.dat").write_text("time v(vtune)\n0.0 0.7\n1e-12 garbled\n")
    monkeypatch.setattr(pump.spice, "run", lambda deck, folder, name: None)
    with pytest.raises(spice.SpiceError):
        pump.pump_run(corner, folder, extreme(pump), 0.0)


# ------------------------------------------------------------------------------
# Balance with the tank read from its first run
# ------------------------------------------------------------------------------

ZERO  = 80e-12
DRIFT = -100e-12        # balance offset against vtune, s/V


class Runs:
    """Pump runs of a linear pump and a tank that follows vtune by SLOPE."""

    def __init__(self, pump, tank_error, follows=True):
        self.pump = pump
        self.tank_error = tank_error
        self.follows = follows
        self.calls = []

    def zero(self, vtune):
        return ZERO + DRIFT * (vtune - 0.79)

    def __call__(self, corner, folder, point, offset):
        self.calls.append((folder.name, point.vtune, offset))
        shift = point.vtune - 0.79
        f_tank = self.pump.F_TARGET + self.tank_error + (SLOPE * shift if self.follows else 0.0)
        charge = -self.pump.ICP_NOMINAL * (offset - self.zero(point.vtune))
        return self.pump.PumpRun(offset, charge, complex(100e-6 * (1.0 + 10.0 * shift)),
                                 (0j, 0j), offset - self.zero(point.vtune),
                                 point.vtune - 0.01, f_tank)


@pytest.mark.parametrize("tank_error", [0.9e6, -0.9e6])
def test_close_first_run_is_kept(pump, corner, tmp_path, monkeypatch, tank_error):
    runs = Runs(pump, tank_error)
    monkeypatch.setattr(pump, "pump_run", runs)
    point = extreme(pump)
    result, zero, slopes = pump.balance(corner, tmp_path, point, ZERO - 12e-12)
    assert [call[0] for call in runs.calls] == ["low_1", "low_2"]
    assert runs.calls[1][2] == pytest.approx(ZERO, abs=1e-15)
    assert result.extreme is point
    assert zero == pytest.approx(ZERO, abs=1e-15)
    assert slopes.charge == pytest.approx(-pump.ICP_NOMINAL, rel=1e-9)
    assert slopes.static_phase == pytest.approx(1.0, rel=1e-9)
    assert result.ripple == pytest.approx(100e-6, rel=1e-9)
    assert result.vtune == pytest.approx(0.78, abs=1e-9)


def test_off_first_run_moves_and_is_discarded(pump, corner, tmp_path, monkeypatch, capsys):
    runs = Runs(pump, 2.4e6)
    monkeypatch.setattr(pump, "pump_run", runs)
    result, zero, _ = pump.balance(corner, tmp_path, extreme(pump), ZERO - 12e-12)
    names, vtunes, offsets = zip(*runs.calls)
    assert names == ("low_1", "low_2", "low_3")
    assert vtunes == pytest.approx((0.79, 0.82, 0.82), abs=1e-9)

    # the discarded run's charge places the first run at the new vtune
    assert offsets[1] == pytest.approx(ZERO, abs=1e-15)
    assert offsets[2] == pytest.approx(ZERO - pump.MIN_STEP, abs=1e-15)
    assert zero == pytest.approx(runs.zero(0.82), abs=1e-15)
    assert result.extreme.vtune == pytest.approx(0.82, abs=1e-9)
    assert result.ripple == pytest.approx(130e-6, rel=1e-6)
    assert result.vtune == pytest.approx(0.81, abs=1e-9)
    assert "low extreme moved +30.0 mV" in capsys.readouterr().err


def test_tank_that_does_not_follow_the_move_fails(pump, corner, tmp_path, monkeypatch):
    runs = Runs(pump, 3.5e6, follows=False)
    monkeypatch.setattr(pump, "pump_run", runs)
    with pytest.raises(bench.BenchError):
        pump.balance(corner, tmp_path, extreme(pump), ZERO)
    assert [call[0] for call in runs.calls] == ["low_1", "low_2"]


def first_line(pump):
    """Line of an extreme balanced before, as the linear pump gives it."""
    return pump.PumpRun(1.0, -pump.ICP_NOMINAL, complex(2e6), (0j, 1e6 + 0j), 1.0,
                        0.0, 0.0)


def test_second_extreme_near_balance_takes_one_run(pump, corner, tmp_path, monkeypatch):
    runs = Runs(pump, 0.2e6)
    monkeypatch.setattr(pump, "pump_run", runs)
    point = pump.Extreme("high", 16, 0.79, SLOPE, 0.71)
    result, zero, slopes = pump.balance(corner, tmp_path, point, ZERO + 3e-12,
                                        first_line(pump))
    assert [call[0] for call in runs.calls] == ["high_1"]
    assert zero == pytest.approx(ZERO, abs=1e-15)
    assert slopes == first_line(pump)
    assert result.static_phase == pytest.approx(0.0, abs=1e-15)
    assert result.ripple == pytest.approx(100e-6 - 3e-12 * 2e6, rel=1e-9)
    assert result.rail_ripple == pytest.approx(3e-6, rel=1e-9)


def test_second_extreme_off_balance_takes_two_runs(pump, corner, tmp_path, monkeypatch):
    runs = Runs(pump, 0.2e6)
    monkeypatch.setattr(pump, "pump_run", runs)
    point = pump.Extreme("high", 16, 0.79, SLOPE, 0.71)
    result, zero, slopes = pump.balance(corner, tmp_path, point, ZERO + 6e-12,
                                        first_line(pump))
    assert [call[0] for call in runs.calls] == ["high_1", "high_2"]
    assert zero == pytest.approx(ZERO, abs=1e-15)
    assert slopes.charge == pytest.approx(-pump.ICP_NOMINAL, rel=1e-9)
    assert result.ripple == pytest.approx(100e-6, rel=1e-9)


# ------------------------------------------------------------------------------
# Extremes of the lock vtune
# ------------------------------------------------------------------------------

class Bands:
    """Tank whose 1/f^2 rises by one step a code and bends along vtune."""

    STEP  = 1.447e-21
    SLOPE = 1.013e-20
    BEND  = 2.0e-21

    def __init__(self, pump, lock_code):
        self.pump = pump
        self.offset = (pump.F_TARGET ** -2.0 - self.STEP * lock_code
                       - self.SLOPE * 0.9 - self.BEND * 0.81)
        self.calls = []
        self.decks = []

    def f_hz(self, code, vtune):
        return (self.offset + self.STEP * code + self.SLOPE * vtune
                + self.BEND * vtune ** 2) ** -0.5

    def root(self, code):
        a, b = self.BEND, self.SLOPE
        c = self.offset + self.STEP * code - self.pump.F_AIM ** -2.0
        return (-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a)

    def __call__(self, corner, folder, points, pool, timing, size):
        self.decks += [points[index:index + size] for index in range(0, len(points), size)]
        assert timing is self.pump.TUNING
        results = {}
        for code, vtune in points:
            self.calls.append((code, vtune))
            results[code, vtune] = vco.Oscillation(self.f_hz(code, vtune), 0.8, 0.7,
                                                   1.0, 3e-3, {}, 0.0)
        return results


class Serial:
    def map(self, function, items):
        return [function(item) for item in items]


def test_extremes_from_the_neighbours(pump, corner, tmp_path, monkeypatch):
    bands = Bands(pump, 17)
    monkeypatch.setattr(pump.vco, "oscillations", bands)
    code, points = pump.lock_points(pump.Tank(corner, tmp_path, Serial()))
    assert code == 17
    assert [(point.name, point.code) for point in points] == [("low", 18), ("high", 16)]
    for point in points:
        assert point.vtune == pytest.approx(bands.root(point.code), abs=1e-3)
        exact = -0.5 * bands.f_hz(point.code, point.vtune) ** 3 * (
            bands.SLOPE + 2.0 * bands.BEND * point.vtune)
        assert point.kvco == pytest.approx(exact, rel=0.02)
    assert not [call for call in bands.calls if call[0] == 17 and call[1] != 0.9]
    assert len(bands.calls) == len(set(bands.calls)) <= 10


def test_neighbours_share_their_decks(pump, corner, tmp_path, monkeypatch):
    bands = Bands(pump, 17)
    monkeypatch.setattr(pump.vco, "oscillations", bands)
    pump.lock_points(pump.Tank(corner, tmp_path, Serial()))
    last = bands.decks[-1]
    assert {code for code, _ in last} == {16, 18}
    assert len(last) == 4
    assert len(bands.decks) <= 5


@pytest.mark.parametrize("name, lock_code", [("tt", 17), ("ff_cold", 22)])
def test_band_at_the_probe_takes_two_decks(pump, corner, tmp_path, monkeypatch,
                                           name, lock_code):
    bands = Bands(pump, lock_code)
    monkeypatch.setattr(pump.vco, "oscillations", bands)
    corner = dataclasses.replace(corner, name=name)
    code, points = pump.lock_points(pump.Tank(corner, tmp_path, Serial()))
    assert code == lock_code
    assert [(point.name, point.code) for point in points] == [
        ("low", lock_code + 1), ("high", lock_code - 1)]
    assert len(bands.decks) == 2
    assert bands.decks[0] == [(lock_code + offset, 0.9) for offset in (-1, 0, 1)]
    assert len(bands.decks[1]) == 4


def test_jobs_split_a_step(pump, corner, tmp_path, monkeypatch):
    bands = Bands(pump, 17)
    monkeypatch.setattr(pump.vco, "oscillations", bands)
    pump.lock_points(pump.Tank(corner, tmp_path, Serial(), jobs=2))
    assert max(len(deck) for deck in bands.decks) == 2


def test_band_without_a_neighbour_takes_its_lock_point(pump, corner, tmp_path,
                                                       monkeypatch, capsys):
    bands = Bands(pump, 31)
    monkeypatch.setattr(pump.vco, "oscillations", bands)
    code, points = pump.lock_points(pump.Tank(corner, tmp_path, Serial()))
    assert code == 31
    assert [(point.name, point.code) for point in points] == [("lock", 31), ("high", 30)]
    assert points[0].vtune == pytest.approx(bands.root(31), abs=1e-3)
    assert "no neighbour 32" in capsys.readouterr().err
