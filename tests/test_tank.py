# ------------------------------------------------------------------------------
# test_tank.py  Tests of the tank level and the one-run band decks
# ------------------------------------------------------------------------------

import pytest

from llaclk import bench, vco
from test_vco import corner, waveform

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
# Band decks
# ------------------------------------------------------------------------------

def test_band_deck_restarts_each_point_from_the_start_state(tmp_path):
    deck = vco.band_deck(corner(tmp_path), 7, vco.VTUNE_WINDOW, state=STATE, level=vco.TANK)
    control = deck.split(".control\n")[1]
    stop, start = vco.SETTLE + vco.WINDOW, vco.SETTLE
    tran = f"tran {vco.STEP:.4e} {stop:.4e} {start:.4e} {vco.STEP:.4e}"
    assert control.count(tran) == 3
    assert "vtune vtune 0 0.4000\n" in deck
    assert control.index("alter vtune dc = 0.9000") < control.index("alter vtune dc = 1.4000")
    assert control.count("alter ") == 2
    for vtune in vco.VTUNE_WINDOW:
        assert f"wrdata {vco.band_data(vtune)} " in control
    assert ".ic v(xcore.tailgate)=0.61234" in deck
    assert vco.spice.SINGLE_THREAD.search(deck)


def band_runs(monkeypatch, tmp_path, unsettled):
    """band_oscillations() with spice replaced: the band run leaves the
    vtunes in unsettled drifting, and every single-point run settles."""
    runs = []
    monkeypatch.setattr(vco, "start_state", lambda corner, level=vco.VCO: STATE)

    def run(deck, folder, name):
        runs.append((name, float(deck.split("tran ")[1].split()[2])))
        return tmp_path / name / f"{name}.log"

    def read(path):
        drifting = path.name in {vco.band_data(vtune) for vtune in unsettled}
        return tank_waveform(chirp=5e16 if drifting else 0.0)

    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco.spice, "read_wrdata", read)
    return runs


def test_band_oscillations_settled_band_runs_once(monkeypatch, tmp_path):
    runs = band_runs(monkeypatch, tmp_path, ())
    results = vco.band_oscillations(corner(tmp_path), tmp_path, 3, level=vco.TANK)
    assert sorted(results) == list(vco.VTUNE_WINDOW)
    assert runs == [("code03", pytest.approx(vco.SETTLE))]


def test_band_oscillations_slow_point_runs_alone_with_longer_settle(monkeypatch, tmp_path):
    runs = band_runs(monkeypatch, tmp_path, (0.9,))
    results = vco.band_oscillations(corner(tmp_path), tmp_path, 3, level=vco.TANK)
    assert results[0.9].f_hz == pytest.approx(2.4e9, rel=1e-4)
    assert [name for name, _ in runs] == ["code03", "code03_vt0900_settle48ns"]
    assert runs[1][1] == pytest.approx(vco.SETTLE_RETRIES[0])


def test_band_oscillations_failing_run_is_raised(monkeypatch, tmp_path):
    band_runs(monkeypatch, tmp_path, ())

    def failed(deck, folder, name):
        raise vco.spice.SpiceError("timestep too small")

    monkeypatch.setattr(vco.spice, "run", failed)
    with pytest.raises(vco.spice.SpiceError):
        vco.band_oscillations(corner(tmp_path), tmp_path, 3, level=vco.TANK)


def test_band_oscillations_read_garbled_run_fails(monkeypatch, tmp_path):
    band_runs(monkeypatch, tmp_path, ())
    monkeypatch.setattr(vco.spice, "read_wrdata",
                        lambda path: tank_waveform(amplitude=0.1))
    with pytest.raises(bench.BenchError):
        vco.band_oscillations(corner(tmp_path), tmp_path, 3, level=vco.TANK)
