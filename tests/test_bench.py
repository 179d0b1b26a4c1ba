# ------------------------------------------------------------------------------
# test_bench.py  Tests of the deck preamble's solver choice
# ------------------------------------------------------------------------------

import pathlib

import pytest

from llaclk import bench, noise


@pytest.fixture
def corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return bench.Corner(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                        folder=tmp_path, name="tt", process="tt", vdd=1.8, temp=27.0,
                        seed=None)


def solver_lines(deck):
    return [line.strip() for line in deck.splitlines()
            if line.strip().lower() in (".option klu", ".option sparse")]


def test_preamble_asks_for_klu_unless_told(corner):
    assert solver_lines(bench.preamble(corner)) == [".option klu"]
    assert solver_lines(bench.preamble(corner, klu=False)) == []


def test_preamble_missing_level_fails(corner):
    with pytest.raises(bench.BenchError):
        bench.preamble(corner, levels=("nolevel",))


def test_noise_decks_keep_sparse(corner):
    held = ["xvco.node"]
    point = dict.fromkeys(noise.TANK, 0.9) | {"tp": 0.9, "tn": 0.9, "ref_s": 0.0,
                                              "xvco.node": 0.5}
    decks = [noise.pump_deck(corner, 0.9),
             noise.static_deck(corner, 16, 0.9, 2.4e9, 0.9),
             noise.core_noise_deck(corner, 16, 0.9, 2.4e9, [point], held),
             noise.divider_noise_deck(corner, 16, 0.9, [point], held, held)]
    for deck in decks:
        assert "noise v(" in deck
        assert solver_lines(deck) == [".option sparse"]


def test_transient_decks_take_klu(corner):
    deck = noise.oscillation_deck(corner, 16, 0.9, 2.4e9, ["tp", "tn"])
    assert "tran " in deck
    assert solver_lines(deck) == [".option klu"]
