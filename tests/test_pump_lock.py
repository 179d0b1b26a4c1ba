# ------------------------------------------------------------------------------
# test_pump_lock.py  Tests of the pump bench's spur-deck lock points
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib

import numpy
import pytest

from llaclk import bench, vco

ROOT = pathlib.Path(__file__).resolve().parent.parent

SLOPE    = -80e6
RUN_STOP = 75e-9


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
def test_moves_along_the_negative_slope(pump, corner, tmp_path, monkeypatch, offset, shift):
    monkeypatch.setattr(pump, "disarmed", lambda *args: pump.F_TARGET + offset)
    moved = pump.on_spur_tank(corner, tmp_path, extreme(pump))
    assert moved.vtune == pytest.approx(0.79 + shift, abs=1e-9)
    assert (moved.code, moved.kvco, moved.common_mode) == (11, SLOPE, 0.71)


def test_close_tank_keeps_the_extreme(pump, corner, tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "disarmed", lambda *args: pump.F_TARGET - 0.9e6)
    point = extreme(pump)
    assert pump.on_spur_tank(corner, tmp_path, point) is point


def test_move_out_of_the_window_fails(pump, corner, tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "disarmed", lambda *args: pump.F_TARGET + 2.5e6)
    with pytest.raises(vco.LockError):
        pump.on_spur_tank(corner, tmp_path, extreme(pump, vtune=1.38))


# ------------------------------------------------------------------------------
# Held-off spur deck
# ------------------------------------------------------------------------------

def tank_run(f_hz, probe=0.0):
    time = numpy.arange(0.0, RUN_STOP, 5e-12)
    phase = 2.0 * math.pi * f_hz * time
    return {"time": time, "v(tp)": 0.7 + 0.8 * numpy.sin(phase),
            "v(tn)": 0.7 - 0.8 * numpy.sin(phase), "i(vprobe)": numpy.full(time.size, probe)}


def test_held_off_deck_reads_the_tank(pump, corner, tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(pump.spice, "run", lambda deck, folder, name: decks.append(deck))
    monkeypatch.setattr(pump.spice, "read_wrdata", lambda path: tank_run(2.4031e9))
    f_tank = pump.disarmed(corner, tmp_path / "low_tank", extreme(pump))
    assert f_tank == pytest.approx(2.4031e9, abs=0.1e6)
    assert "varm arm_s 0 0.0000" in decks[0]
    assert "pwl" not in next(line for line in decks[0].splitlines() if line.startswith("varm"))


def test_held_off_deck_with_pump_current_fails(pump, corner, tmp_path, monkeypatch):
    monkeypatch.setattr(pump.spice, "run", lambda deck, folder, name: None)
    monkeypatch.setattr(pump.spice, "read_wrdata", lambda path: tank_run(2.4e9, probe=100e-6))
    with pytest.raises(bench.BenchError):
        pump.disarmed(corner, tmp_path / "low_tank", extreme(pump))


def test_deck_without_arm_step_fails(pump, corner, tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "pump_deck", lambda *args: "* no arm here\n.end\n")
    with pytest.raises(bench.BenchError):
        pump.disarmed(corner, tmp_path / "low_tank", extreme(pump))
