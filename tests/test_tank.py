# ------------------------------------------------------------------------------
# test_tank.py  Tests of the tank level and the point decks
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

from llaclk import bench, vco
from test_vco import Pool, corner, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent

STATE = vco.StartState(0.61234, 0.7)


def tank_waveform(**options):
    """A settled tank run saved at the tank level's node names."""
    data = waveform(**options)
    for gate in vco.VARACTOR_GATES + (vco.TAIL_GATE,):
        data[f"v(xcore.{gate})"] = data.pop(f"v({vco.CORE}.{gate})")
    return {column: data.get(column, data["v(ibias)"])
            for column in ["time"] + vco.oscillation_saves(vco.TANK)}


# ------------------------------------------------------------------------------
# Tank level
# ------------------------------------------------------------------------------

def test_tank_circuit_holds_the_core_coil_and_bias_alone(tmp_path):
    deck = vco.tank_circuit(corner(tmp_path), 5, "vtune vtune 0 0.9000")
    assert f".include {vco.CELLS / 'coil.spice'}" in deck
    assert f".include {vco.CELLS / 'bias.spice'}" in deck
    assert "xcore tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd_core 0 vco_core" in deck
    assert "xcoil tp tn 0 coil" in deck
    assert vco.CP_DIODE in deck
    for absent in ("div_inbuf", "outbuf", "levels", "cw_", "divload", " vco\n"):
        assert absent not in deck


def test_tank_saves_name_no_load_or_vco_level_node():
    saves = vco.oscillation_saves(vco.TANK)
    assert "v(xcore.tailgate)" in saves and "v(tp)" in saves
    assert not [node for node in saves if "xvco" in node or "buf" in node]
    for nodes in vco.TANK.devices.values():
        assert all(node == "0" or f"v({node})" in saves for node in nodes)


def test_read_oscillation_at_the_tank_level():
    result = vco.read_oscillation(tank_waveform(tail_offset=2e-3), 1.8, level=vco.TANK)
    assert result.f_hz == pytest.approx(2.4e9, rel=1e-4)
    assert result.tail_offset_v == pytest.approx(2e-3, abs=5e-5)
    assert result.stress.device == "xcore.xvar_2n"


def test_tank_start_deck_starts_the_core_at_its_path(tmp_path):
    deck = vco.start_deck(corner(tmp_path), STATE, vco.TANK)
    assert deck.startswith("* tank start state, code 16")
    assert ".ic v(xcore.tailgate)=0.61234" in deck
    assert "v(xcore.tailgate)" in deck.split("save ")[1].splitlines()[0]


# ------------------------------------------------------------------------------
# Point decks
# ------------------------------------------------------------------------------

POINTS = [(7, 0.4), (7, 0.9), (7, 1.4), (8, 0.4), (24, 0.4)]


def test_points_deck_restarts_each_point_from_the_start_state(tmp_path):
    deck = vco.points_deck(corner(tmp_path), POINTS, vco.SWEEP, state=STATE, level=vco.TANK)
    control = deck.split(".control\n")[1]
    stop, start = vco.SWEEP_SETTLE + vco.SWEEP_WINDOW, vco.SWEEP_SETTLE
    tran = f"tran {vco.STEP:.4e} {stop:.4e} {start:.4e} {vco.STEP:.4e}"
    assert control.count(tran) == len(POINTS)
    assert "vtune vtune 0 0.4000\n" in deck
    assert "vb0   b0_drive   0  1.8000" in deck and "vb3   b3_drive   0  0.0000" in deck
    for code, vtune in POINTS:
        assert f"wrdata {vco.point_data(code, vtune)} " in control
    assert ".ic v(xcore.tailgate)=0.61234" in deck
    assert vco.spice.SINGLE_THREAD.search(deck)


def test_points_deck_alters_only_what_changes(tmp_path):
    deck = vco.points_deck(corner(tmp_path), POINTS, state=STATE, level=vco.TANK)
    control = deck.split(".control\n")[1]
    alters = [line for line in control.splitlines() if line.startswith("alter")]
    # 7 to 8 sets bit 3 and clears bits 0 to 2, 8 to 24 sets bit 4
    assert alters == ["alter vtune dc = 0.9000", "alter vtune dc = 1.4000",
                      "alter vb0 dc = 0.0000", "alter vb1 dc = 0.0000",
                      "alter vb2 dc = 0.0000", "alter vb3 dc = 1.8000",
                      "alter vtune dc = 0.4000", "alter vb4 dc = 1.8000"]
    for code, vtune in POINTS[1:]:
        wrdata = control.index(f"wrdata {vco.point_data(code, vtune)} ")
        assert control.rindex("tran ", 0, wrdata) > control.rindex("alter ", 0, wrdata)


def test_sweep_timing_keeps_the_drift_limit():
    assert vco.SWEEP.settled_hz / vco.SWEEP.window == pytest.approx(
        vco.FULL.settled_hz / vco.FULL.window)
    assert vco.FULL.settled_hz == vco.SETTLED_HZ


def test_short_window_fails_the_drift_that_fails_the_full_one():
    # 400 MHz/us parts the halves of 8 ns by 1.6 MHz and those of 4 ns by 0.8 MHz
    full = waveform(chirp=4e14)
    short = waveform(chirp=4e14, duration=vco.SWEEP_WINDOW)
    with pytest.raises(vco.NotSettled):
        vco.read_oscillation(full, 1.8)
    with pytest.raises(vco.NotSettled):
        vco.read_oscillation(short, 1.8, settled_hz=vco.SWEEP.settled_hz)
    vco.read_oscillation(short, 1.8)


def point_runs(monkeypatch, tmp_path, unsettled):
    """oscillations() with spice replaced: the deck leaves the points in
    unsettled drifting, and every single-point run settles."""
    runs = []
    monkeypatch.setattr(vco, "start_state", lambda corner, level=vco.VCO: STATE)

    def run(deck, folder, name):
        runs.append((name, float(deck.split("tran ")[1].split()[2])))
        return tmp_path / name / f"{name}.log"

    def read(path):
        drifting = path.name in {vco.point_data(*point) for point in unsettled}
        return tank_waveform(chirp=5e16 if drifting else 0.0,
                             duration=vco.SWEEP_WINDOW)

    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco.spice, "read_wrdata", read)
    return runs


def test_oscillations_run_size_points_to_a_deck(monkeypatch, tmp_path):
    runs = point_runs(monkeypatch, tmp_path, ())
    results = vco.oscillations(corner(tmp_path), tmp_path, POINTS, Pool(),
                               level=vco.TANK, size=3)
    assert list(results) == POINTS
    assert runs == [("code07_vt0400_to_code07_vt1400", pytest.approx(vco.SWEEP_SETTLE)),
                    ("code08_vt0400_to_code24_vt0400", pytest.approx(vco.SWEEP_SETTLE))]


def test_oscillations_slow_point_runs_alone_with_longer_settle(monkeypatch, tmp_path):
    runs = point_runs(monkeypatch, tmp_path, [(7, 0.9)])
    results = vco.oscillations(corner(tmp_path), tmp_path, POINTS, Pool(), level=vco.TANK)
    assert results[7, 0.9].f_hz == pytest.approx(2.4e9, rel=1e-4)
    assert [name for name, _ in runs] == ["code07_vt0400_to_code24_vt0400",
                                          "code07_vt0900_settle48ns"]
    assert runs[1][1] == pytest.approx(vco.SETTLE_RETRIES[0])


def test_oscillations_failing_run_is_raised(monkeypatch, tmp_path):
    point_runs(monkeypatch, tmp_path, ())

    def failed(deck, folder, name):
        raise vco.spice.SpiceError("timestep too small")

    monkeypatch.setattr(vco.spice, "run", failed)
    with pytest.raises(vco.spice.SpiceError):
        vco.oscillations(corner(tmp_path), tmp_path, POINTS, Pool(), level=vco.TANK)


def test_oscillations_read_garbled_run_fails(monkeypatch, tmp_path):
    point_runs(monkeypatch, tmp_path, ())
    monkeypatch.setattr(vco.spice, "read_wrdata",
                        lambda path: tank_waveform(amplitude=0.1))
    with pytest.raises(bench.BenchError):
        vco.oscillations(corner(tmp_path), tmp_path, POINTS, Pool(), level=vco.TANK)


# ------------------------------------------------------------------------------
# Tank bench
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tank():
    spec = importlib.util.spec_from_file_location("tank_bench", ROOT / "benches" / "tank.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tank_bench_runs_every_point_in_one_deck_a_job(tank, monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append((name, deck))
        return tmp_path / name / f"{name}.log"

    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco.spice, "read_wrdata", lambda path: tank_waveform(
        duration=tank.TIMING.window))
    frequency = tank.sweep(corner(tmp_path), Pool())

    assert sorted(frequency) == [(code, vtune) for code in vco.CODES
                                 for vtune in vco.VTUNE_WINDOW]
    assert [name for name, _ in decks] == ["code00_vt0400_to_code15_vt1400",
                                           "code16_vt0400_to_code31_vt1400"]
    stop = tank.TIMING.settle + tank.TIMING.window
    tran = f"tran {vco.STEP:.4e} {stop:.4e} {tank.TIMING.settle:.4e} {vco.STEP:.4e}"
    for _, deck in decks:
        assert deck.count(tran) == 48
        assert "xcoil tp tn 0 coil" in deck


def test_tank_bench_window_counts_the_lowest_band(tank):
    # 2.17 GHz is the lowest point of the ss_hot sweep
    data = tank_waveform(f_hz=2.17e9, duration=tank.TIMING.window)
    result = vco.read_oscillation(data, 1.8, level=vco.TANK,
                                  settled_hz=tank.TIMING.settled_hz)
    assert result.f_hz == pytest.approx(2.17e9, rel=1e-4)


def test_tank_bench_window_fails_the_drift_that_fails_the_full_one(tank):
    # 400 MHz/us parts the halves of 2.5 ns by 0.5 MHz
    data = tank_waveform(chirp=4e14, duration=tank.TIMING.window)
    with pytest.raises(vco.NotSettled):
        vco.read_oscillation(data, 1.8, level=vco.TANK,
                             settled_hz=tank.TIMING.settled_hz)
