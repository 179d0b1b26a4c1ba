# ------------------------------------------------------------------------------
# test_holdover_bench.py  Tests of the holdover bench's tuning runs
# ------------------------------------------------------------------------------

import dataclasses
import importlib.util
import pathlib

import pytest

from llaclk import bench, vco

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def holdover():
    spec = importlib.util.spec_from_file_location("holdover_bench",
                                                  ROOT / "benches" / "holdover.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def corner(tmp_path):
    return bench.Corner(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                        folder=tmp_path, name="tt", process="tt",
                        vdd=1.8, temp=125.0, seed=None)


# ------------------------------------------------------------------------------
# Bank of known bands
# ------------------------------------------------------------------------------

class Bank:
    """Bands whose 1/f^2 rises by STEP a code and bends with vtune, with the
    target at 0.93 V in the lock band."""

    STEP  = 1.49e-21
    SLOPE = 1.0e-20
    BEND  = 2.0e-21

    def __init__(self, lock_code):
        self.offset = (vco.F_TARGET ** -2.0 - self.STEP * lock_code
                       - self.SLOPE * 0.93 - self.BEND * 0.93 ** 2)
        self.calls = []
        self.decks = []

    def f_hz(self, code, vtune):
        return (self.offset + self.STEP * code + self.SLOPE * vtune
                + self.BEND * vtune ** 2) ** -0.5

    def __call__(self, corner, folder, points, pool, timing, size):
        assert timing is vco.FULL
        self.decks += [points[index:index + size] for index in range(0, len(points), size)]
        results = {}
        for code, vtune in points:
            self.calls.append((code, vtune))
            results[code, vtune] = vco.Oscillation(self.f_hz(code, vtune), 0.8, 0.7,
                                                   1.0, 3e-3, None, 0.0)
        return results


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lock_code", [11, 16, 22])
def test_tuning_keeps_the_lock_point_of_the_probe_search(holdover, corner, tmp_path,
                                                          monkeypatch, lock_code):
    bank = Bank(lock_code)
    monkeypatch.setattr(holdover.vco, "oscillations", bank)
    point, rows = holdover.tuning(corner, tmp_path, None, 2)

    assert point == vco.lock_point(bank.f_hz, vco.CODES)
    near = range(lock_code - holdover.NEAR_CODES, lock_code + holdover.NEAR_CODES + 1)
    assert {(code, vtune) for code, vtune, _ in rows if code not in near} == {
        (code, vtune) for code in vco.CODES if code not in near
        for vtune in vco.VTUNE_WINDOW}
    for code, vtune, f_hz in rows:
        if code in near:
            assert (code, vtune) in bank.calls
            assert f_hz == bank.f_hz(code, vtune)


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_tuning_runs_each_point_once_in_one_deck_a_job(holdover, corner, tmp_path,
                                                       monkeypatch, process):
    bank = Bank(holdover.PROBE_CODES[process])
    monkeypatch.setattr(holdover.vco, "oscillations", bank)
    holdover.tuning(dataclasses.replace(corner, process=process), tmp_path, None, 2)

    assert len(bank.calls) == len(set(bank.calls)) == 11
    assert [len(deck) for deck in bank.decks] == [1, 1, 4, 3, 1, 1]


def test_tuning_at_the_bank_edge_extrapolates_from_two_codes(holdover, corner, tmp_path,
                                                             monkeypatch):
    bank = Bank(31)
    monkeypatch.setattr(holdover.vco, "oscillations", bank)
    point, rows = holdover.tuning(corner, tmp_path, None, 1)

    assert point.code == 31
    assert {code for code, _ in bank.calls} <= {30, 31} | {holdover.PROBE_CODES["tt"]}
    for code, vtune, f_hz in rows:
        if code < 30:
            assert f_hz == pytest.approx(bank.f_hz(code, vtune), rel=1e-3)
