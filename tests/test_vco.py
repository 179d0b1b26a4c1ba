# ------------------------------------------------------------------------------
# test_vco.py  Tests of the VCO readers and the lock-point search
# ------------------------------------------------------------------------------

import math

import numpy
import pytest
from scipy import optimize

from llaclk import bench, vco

# the module's own, before conftest replaces it in every test
START_STATE = vco.start_state

# ------------------------------------------------------------------------------
# Known tuning curves
# ------------------------------------------------------------------------------

def falling(code, vtune):
    """Bank as 1/sqrt of a linear capacitance, varactor flattening toward 1.4 V."""
    x = vtune - 0.4
    return 2.62e9 / math.sqrt(1.0 + 0.0125 * code) - 75e6 * x + 25e6 * x * x


def rising(code, vtune):
    return 2.40e9 + 4e6 * (code - 10) + 50e6 * (vtune - 0.9)


class Counter:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, code, vtune):
        self.calls.append((code, vtune))
        return self.function(code, vtune)


class Pool:
    def map(self, function, items):
        return [function(item) for item in list(items)]


def truth(function, codes=vco.CODES, target=2.40e9):
    code = min(codes, key=lambda c: (abs(function(c, 0.9) - target), c))
    vtune = optimize.brentq(lambda v: function(code, v) - target, 0.4, 1.4,
                            xtol=1e-12)
    step = 1e-6
    slope = (function(code, vtune + step) - function(code, vtune - step)) / (2 * step)
    return code, vtune, slope


# ------------------------------------------------------------------------------
# lock_point
# ------------------------------------------------------------------------------

def test_lock_point_known_table():
    frequency = Counter(falling)
    code, vtune, slope = truth(falling)
    found = vco.lock_point(frequency, vco.CODES, Pool())
    assert found.code == code
    assert found.vtune == pytest.approx(vtune, abs=1e-4)
    assert found.kvco == pytest.approx(slope, rel=0.01)
    assert found.kvco < 0.0
    assert len(frequency.calls) <= 10
    assert len(set(frequency.calls)) == len(frequency.calls)


def test_lock_point_positive_slope_keeps_sign():
    code, vtune, slope = truth(rising)
    found = vco.lock_point(rising, vco.CODES, Pool())
    assert (found.code, found.kvco > 0.0) == (code, True)
    assert found.vtune == pytest.approx(vtune, abs=1e-6)
    assert found.kvco == pytest.approx(50e6, rel=1e-6)


@pytest.mark.parametrize("offset", [-6.0, 0.0, 7.0])
def test_lock_point_band_far_from_the_probes(offset):
    def shifted(code, vtune):
        return falling(code + offset, vtune)

    codes = [c for c in vco.CODES if 0 <= c + offset <= 40]
    code, vtune, _ = truth(shifted, codes)
    found = vco.lock_point(shifted, codes, Pool())
    assert found.code == code
    assert found.vtune == pytest.approx(vtune, abs=1e-3)


def test_lock_point_runs_nothing_it_knows():
    known = {(c, v): falling(c, v) for c in vco.CODES for v in vco.VTUNE_WINDOW}
    frequency = Counter(falling)
    found = vco.lock_point(frequency, vco.CODES, Pool(), known=known)
    assert found.code == truth(falling)[0]
    assert len(frequency.calls) == 2
    assert not set(frequency.calls) & set(known)


def test_lock_point_leaves_known_unchanged():
    known = {(c, 0.9): falling(c, 0.9) for c in vco.CODES}
    before = dict(known)
    vco.lock_point(falling, vco.CODES, Pool(), known=known)
    assert known == before


def test_lock_point_near_window_end():
    def late(code, vtune):
        return falling(code, vtune) - falling(13, 1.37) + 2.40e9

    code, vtune, slope = truth(late, [13])
    found = vco.lock_point(late, [13], Pool())
    assert vtune == pytest.approx(1.37)
    assert found.vtune == pytest.approx(vtune, abs=1e-4)
    assert found.kvco == pytest.approx(slope, rel=0.01)


def test_lock_point_target_out_of_reach_fails():
    def narrow(code, vtune):
        return 2.40e9 + 20e6 * (code - 15.5) - 1e6 * vtune

    with pytest.raises(vco.LockError):
        vco.lock_point(narrow, vco.CODES, Pool())


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -2.4e9])
def test_lock_point_garbled_frequency_fails(bad):
    band = truth(falling)[0]

    def broken(code, vtune):
        return bad if code == band else falling(code, vtune)

    with pytest.raises(vco.LockError):
        vco.lock_point(broken, vco.CODES, Pool())


def test_lock_point_no_codes_fails():
    with pytest.raises(vco.LockError):
        vco.lock_point(falling, [], Pool())


def test_lock_point_failing_run_is_raised():
    def crashed(code, vtune):
        raise bench.BenchError("no oscillation")

    with pytest.raises(bench.BenchError):
        vco.lock_point(crashed, vco.CODES, Pool())


# ------------------------------------------------------------------------------
# nearest_band
# ------------------------------------------------------------------------------

def test_nearest_band_both_orders():
    assert vco.nearest_band({(3, 0.9): 2.410e9, (4, 0.9): 2.395e9}, [3, 4]) == 4
    assert vco.nearest_band({(3, 0.9): 2.395e9, (4, 0.9): 2.410e9}, [3, 4]) == 3


def test_nearest_band_tie_takes_lower_code():
    assert vco.nearest_band({(3, 0.9): 2.405e9, (4, 0.9): 2.395e9}, [4, 3]) == 3


def test_nearest_band_nothing_known_fails():
    with pytest.raises(vco.LockError):
        vco.nearest_band({(3, 0.4): 2.4e9}, [3])


# ------------------------------------------------------------------------------
# fitted_codes and band_sweep
# ------------------------------------------------------------------------------

def parabolic_band(code, vtune):
    """A bank whose 1/f^2 bends with the code, and a varactor slope."""
    inverse = (2.43e9 ** -2.0) * (1.0 + 0.01 * (code - 16) + 2e-5 * (code - 16) ** 2)
    return inverse ** -0.5 - 70e6 * (vtune - 0.9)


def test_fitted_codes_recover_a_parabola_in_inverse_square():
    measured = {(code, vtune): parabolic_band(code, vtune)
                for code in vco.FIT_CODES for vtune in vco.VTUNE_WINDOW}
    table = vco.fitted_codes(measured)
    assert len(table) == 32 * len(vco.VTUNE_WINDOW)
    for (code, vtune), f_hz in table.items():
        assert f_hz == pytest.approx(parabolic_band(code, vtune), abs=2e5)


def test_fitted_codes_keep_measured_points():
    measured = {(code, vtune): parabolic_band(code, vtune)
                for code in (0, 8, 16, 24, 31) for vtune in vco.VTUNE_WINDOW}
    measured[16, 0.9] += 5e6
    assert vco.fitted_codes(measured)[16, 0.9] == measured[16, 0.9]


def test_fitted_codes_need_four_codes():
    measured = {(code, vtune): parabolic_band(code, vtune)
                for code in (0, 16, 31) for vtune in vco.VTUNE_WINDOW}
    with pytest.raises(bench.BenchError):
        vco.fitted_codes(measured)


def test_band_sweep_grid_follows_the_nearest_band(monkeypatch, tmp_path):
    runs = []

    def oscillation(corner, folder, code, vtune):
        runs.append((code, vtune))
        return vco.Oscillation(parabolic_band(code, vtune), 0.7, 0.9, 1.0, 4e-3)

    monkeypatch.setattr(vco, "oscillation", oscillation)
    run, table = vco.band_sweep(None, tmp_path, Pool())
    band = min(range(32), key=lambda code: abs(parabolic_band(code, 0.9) - vco.F_TARGET))
    assert len(runs) == len(set(runs)) == len(run)
    grid = sorted({code for code, vtune in run if vtune not in vco.VTUNE_WINDOW})
    assert grid == list(range(band - vco.GRID_CODES, band + vco.GRID_CODES + 1))
    assert all((code, vtune) in table for code in range(32) for vtune in vco.VTUNE_WINDOW)
    assert len(run) < 80


def test_band_sweep_failing_run_is_raised(monkeypatch, tmp_path):
    def oscillation(corner, folder, code, vtune):
        raise bench.BenchError("no oscillation")

    monkeypatch.setattr(vco, "oscillation", oscillation)
    with pytest.raises(bench.BenchError):
        vco.band_sweep(None, tmp_path, Pool())


# ------------------------------------------------------------------------------
# span_steps and local_slopes
# ------------------------------------------------------------------------------

def stepped_table(steps, span=50e6):
    table = {}
    base = 2.5e9
    for code in range(len(steps) + 1):
        for vtune in vco.VTUNE_WINDOW:
            table[code, vtune] = base - span * (vtune - 0.4)
        if code < len(steps):
            base -= steps[code]
    return table


@pytest.mark.parametrize("steps, expected", [
    ([10e6, 12.5e6], 4.0),
    ([12.5e6, 10e6], 4.0),
    ([10e6, 10e6], 5.0),
])
def test_span_steps_worst_band_in_either_order(steps, expected):
    table = stepped_table(steps)
    assert vco.span_steps(table, codes=(0, 1, 2)) == pytest.approx(expected)


def test_span_steps_narrow_band_in_either_order():
    # The narrowed band spans 30 MHz and is 30 MHz from its neighbour at one
    # window end, whether it is the fastest band or the slowest.
    for narrow, sign, end in ((0, 1.0, 0.4), (2, -1.0, 1.4)):
        table = stepped_table([10e6, 10e6])
        for vtune in vco.VTUNE_WINDOW:
            table[narrow, vtune] += sign * 20e6 * abs(vtune - end)
        assert vco.span_steps(table, codes=(0, 1, 2)) == pytest.approx(1.0)


def test_span_steps_missing_point_fails():
    table = stepped_table([10e6, 10e6])
    del table[1, 1.4]
    with pytest.raises(KeyError):
        vco.span_steps(table, codes=(0, 1, 2))


def test_local_slopes_known_curve():
    table = {(5, v): 2.4e9 - 60e6 * v for v in vco.VTUNE_GRID}
    table[5, 1.0] += 1e6
    rows = vco.local_slopes(table, [5])
    assert len(rows) == len(vco.VTUNE_GRID) - 1
    assert [row[1] for row in rows] == pytest.approx(
        [v + 0.05 for v in vco.VTUNE_GRID[:-1]])
    by_vtune = {round(row[1], 3): row[2] for row in rows}
    assert by_vtune[0.55] == pytest.approx(-60e6)
    assert by_vtune[0.95] == pytest.approx(-50e6)
    assert by_vtune[1.05] == pytest.approx(-70e6)


def test_local_slopes_single_point_fails():
    with pytest.raises(bench.BenchError):
        vco.local_slopes({(5, 0.9): 2.4e9}, [5])


# ------------------------------------------------------------------------------
# read_oscillation
# ------------------------------------------------------------------------------

def waveform(f_hz=2.4e9, amplitude=0.75, common=0.7, current=2e-3, chirp=0.0,
             duration=8e-9, step=7e-12, tail_offset=0.0):
    """Every column of an oscillation run. Nodes off the tank sit at 0.5 V,
    except the tail gate, tail_offset above the mirror's 0.6 V."""
    time = numpy.arange(0.0, duration, step) + 32e-9
    phase = 2 * numpy.pi * (f_hz * (time - 32e-9) + 0.5 * chirp * (time - 32e-9) ** 2)
    swing = amplitude * numpy.sin(phase)
    data = {column: numpy.full(time.size, 0.5) for column in vco.oscillation_saves()}
    data.update({"time": time, "v(tp)": common + swing, "v(tn)": common - swing,
                 "i(vsupply_core)": numpy.full(time.size, -current),
                 "v(ibias)": numpy.full(time.size, 0.6),
                 f"v({vco.CORE}.tailgate)": 0.6 + tail_offset + 1e-3 * numpy.sin(2 * phase)})
    for index, gate in enumerate(vco.VARACTOR_GATES):
        data[f"v({vco.CORE}.{gate})"] = 0.9 + (0.5 + 0.1 * index) * numpy.sin(phase)
    return data


def test_read_oscillation_known_sine():
    result = vco.read_oscillation(waveform(tail_offset=2e-3), 1.8)
    assert result.f_hz == pytest.approx(2.4e9, rel=1e-4)
    assert result.amplitude_v == pytest.approx(1.5, rel=0.01)
    assert result.common_mode_v == pytest.approx(0.7, abs=2e-3)
    assert result.vvar_peak_v == pytest.approx(1.7, abs=5e-3)
    assert result.core_power_w == pytest.approx(3.6e-3, rel=1e-6)
    assert result.tail_offset_v == pytest.approx(2e-3, abs=5e-5)
    # the last varactor's gate against its grounded body, above tp against tn
    assert result.stress.volts == pytest.approx(1.7, abs=5e-3)
    assert result.stress.device.endswith("xvar_2n")
    assert result.stress.pair == "b-g"


def test_read_oscillation_stopped_tank_fails():
    with pytest.raises(bench.BenchError):
        vco.read_oscillation(waveform(amplitude=0.1), 1.8)


def test_read_oscillation_drifting_tank_fails():
    with pytest.raises(vco.NotSettled):
        vco.read_oscillation(waveform(chirp=5e16), 1.8)


def corner(tmp_path):
    return bench.Corner(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                        folder=tmp_path, name="tt", process="tt", vdd=1.8, temp=27.0,
                        seed=None)


def settling_runs(monkeypatch, tmp_path, settled_from):
    """oscillation() with spice.run replaced: a run settles at or after settled_from."""
    settles = []
    monkeypatch.setattr(vco, "start_state",
                        lambda corner, level=vco.VCO: vco.StartState(0.61, 0.7))

    def run(deck, folder, name):
        settle = float(deck.split("tran ")[1].split()[2])
        settles.append(settle)
        return tmp_path / name / "run.log"

    def read(path):
        return waveform(chirp=0.0 if settles[-1] >= settled_from else 5e16)

    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco.spice, "read_wrdata", read)
    return settles


def test_oscillation_settled_point_runs_once(monkeypatch, tmp_path):
    settles = settling_runs(monkeypatch, tmp_path, vco.SETTLE)
    result = vco.oscillation(corner(tmp_path), tmp_path, 16, 0.9)
    assert result.f_hz == pytest.approx(2.4e9, rel=1e-4)
    assert settles == pytest.approx([vco.SETTLE])


def test_oscillation_slow_point_runs_longer(monkeypatch, tmp_path):
    settles = settling_runs(monkeypatch, tmp_path, vco.SETTLE_RETRIES[-1])
    vco.oscillation(corner(tmp_path), tmp_path, 16, 0.9)
    assert settles == pytest.approx([vco.SETTLE, *vco.SETTLE_RETRIES])


def test_oscillation_never_settled_fails(monkeypatch, tmp_path):
    settles = settling_runs(monkeypatch, tmp_path, 1.0)
    with pytest.raises(vco.NotSettled):
        vco.oscillation(corner(tmp_path), tmp_path, 16, 0.9)
    assert len(settles) == 1 + len(vco.SETTLE_RETRIES)


def test_read_oscillation_too_few_steps_a_cycle_fails():
    with pytest.raises(bench.BenchError):
        vco.read_oscillation(waveform(step=10e-12), 1.8)


def test_read_oscillation_missing_column_fails():
    data = waveform()
    del data[f"v({vco.CORE}.gate_2n)"]
    with pytest.raises(bench.BenchError):
        vco.read_oscillation(data, 1.8)


def test_oscillation_deck_starts_the_tail_gate_and_tank():
    deck = vco.oscillation_deck(corner_at("tt"), 16, 0.9, state=vco.StartState(0.61234, 0.7))
    assert f".ic v({vco.CORE}.tailgate)=0.61234" in deck
    assert f".ic v(tp)={0.7 + vco.KICK:.4f} v(tn)={0.7 - vco.KICK:.4f}" in deck


def corner_at(name):
    return bench.Corner(header="header.spice", netlist="cells.spice", folder=".",
                        name=name, process=name, vdd=1.8, temp=27.0, seed=None)


# ------------------------------------------------------------------------------
# Device stress
# ------------------------------------------------------------------------------

def stress_data(size=400):
    phase = numpy.linspace(0.0, 4.0 * numpy.pi, size)
    return {
        "v(d)": 1.0 + numpy.sin(phase),         # 0 to 2 V
        "v(g)": numpy.full(size, -0.5),
        "v(s)": 0.9 - 0.8 * numpy.sin(phase),   # 0.1 to 1.7 V, opposite to d
        "v(x)": numpy.full(size, 1.8),
    }


def test_device_peak_known_answer():
    stress = vco.device_peak(stress_data(), {"m1": ("d", "g", "s", "0")})
    # d against s peaks at 1.9 V, d against g at 2.5 V
    assert stress.volts == pytest.approx(2.5, abs=1e-3)
    assert (stress.device, stress.pair) == ("m1", "g-d")


def test_device_peak_opposite_swings_add():
    stress = vco.device_peak(stress_data(), {"m1": ("d", "x", "s", "x")})
    assert stress.volts == pytest.approx(1.9, abs=1e-3)
    assert stress.pair == "s-d"


def test_device_peak_ground_terminal():
    stress = vco.device_peak(stress_data(), {"m1": ("x", "x", "0", "0")})
    assert stress.volts == pytest.approx(1.8, abs=1e-9)
    assert stress.pair == "s-d"


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_device_peak_worst_device_either_order(order):
    devices = {"low": ("s", "s", "0", "0"), "high": ("d", "0", "0", "0")}
    stress = vco.device_peak(stress_data(), {name: devices[name] for name in order})
    assert (stress.device, stress.volts) == ("high", pytest.approx(2.0, abs=1e-3))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_stress_either_order(order):
    stresses = [((0, 0.4), vco.Stress(1.81, "a", "g-d")),
                ((31, 1.4), vco.Stress(1.93, "b", "b-g"))]
    point, stress = vco.worst_stress(dict(stresses[index] for index in order))
    assert point == (31, 1.4) and stress.device == "b"


def test_worst_stress_missing_point_fails():
    with pytest.raises(bench.BenchError):
        vco.worst_stress({(0, 0.4): vco.Stress(1.8, "a", "g-d"), (1, 0.4): None})
    with pytest.raises(bench.BenchError):
        vco.worst_stress({})


@pytest.mark.parametrize("garble", ["missing", "nan", "short", "terminals"])
def test_device_peak_garbled_input_fails(garble):
    data = stress_data()
    devices = {"m1": ("d", "g", "s", "0")}
    if garble == "missing":
        del data["v(g)"]
    elif garble == "nan":
        data["v(s)"][7] = numpy.nan
    elif garble == "short":
        data["v(s)"] = data["v(s)"][:-1]
    else:
        devices = {"m1": ("d", "g", "s")}
    with pytest.raises(bench.BenchError):
        vco.device_peak(data, devices)


def test_tank_devices_name_saved_nodes():
    saved = set(vco.oscillation_saves())
    for nodes in vco.TANK_DEVICES.values():
        assert all(node == "0" or f"v({node})" in saved for node in nodes)


# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------

REST = 0.6138


def start_run(start, shift=1.8e-3, common=0.70, size=4000, swing=0.75):
    """A start-state run: the gate begins at start and the swing adds shift."""
    time = numpy.linspace(0.0, vco.START_SETTLE + vco.WINDOW, size)
    phase = 2.0 * numpy.pi * 2.4e9 * time
    rising = numpy.minimum(time / 4e-9, 1.0)
    return {"time": time,
            "v(tp)": common + swing * rising * numpy.sin(phase),
            "v(tn)": common - swing * rising * numpy.sin(phase),
            "v(ibias)": numpy.full(size, REST),
            f"v({vco.CORE}.tailgate)": start + shift * rising}


def test_read_start_known_answer():
    gate, common, offset = vco.read_start(start_run(0.6100, shift=2e-3, common=0.71))
    assert gate == pytest.approx(0.6100, abs=1e-9)
    assert common == pytest.approx(0.71, abs=1e-3)
    assert offset == pytest.approx(0.6120 - REST, abs=2e-5)


def test_read_start_garbled_input_fails():
    data = start_run(0.61)
    del data["v(ibias)"]
    with pytest.raises(bench.BenchError):
        vco.read_start(data)
    with pytest.raises(bench.BenchError):
        vco.read_start(start_run(0.61, swing=0.05))
    data = start_run(0.61)
    data["v(tp)"][5] = numpy.inf
    with pytest.raises(bench.BenchError):
        vco.read_start(data)


def fake_start_runs(monkeypatch, tmp_path, shifts, commons=(0.70,)):
    """find_start_state() with spice replaced by start_run, the gate started
    from the deck's .ic or at rest, and the swing's shift and the common
    mode taken in turn."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return tmp_path / name / "run.log"

    def read(path):
        deck = decks[-1]
        marker = f".ic v({vco.CORE}.tailgate)="
        start = float(deck.split(marker)[1].split()[0]) if marker in deck else REST
        turn = len(decks) - 1
        return start_run(start, shift=shifts[min(turn, len(shifts) - 1)],
                         common=commons[min(turn, len(commons) - 1)])

    monkeypatch.setattr(vco.spice, "run", run)
    monkeypatch.setattr(vco.spice, "read_wrdata", read)
    return decks


def gate_start(deck):
    marker = f".ic v({vco.CORE}.tailgate)="
    return float(deck.split(marker)[1].split()[0]) if marker in deck else None


def test_find_start_state_confirms_the_corrected_rest_run(monkeypatch, tmp_path):
    # The gate meets the mirror 0.4 mV above rest, and the rest run reads
    # 1.9 mV low and 5 mV high in common mode, as at tt.
    decks = fake_start_runs(monkeypatch, tmp_path, [-1.9e-3, -0.4e-3], [0.7096, 0.7044])
    state = vco.find_start_state(corner(tmp_path), tmp_path)
    assert len(decks) == 2
    assert gate_start(decks[0]) is None
    assert state.tail_v == pytest.approx(REST + 0.44e-3, abs=2e-5)
    assert gate_start(decks[1]) == pytest.approx(state.tail_v, abs=1e-5)
    assert state.common_mode_v == pytest.approx(0.7096 - 7.7e-3, abs=5e-4)


def test_find_start_state_corrects_by_the_offset_after_the_rest_run(monkeypatch, tmp_path):
    decks = fake_start_runs(monkeypatch, tmp_path, [1.8e-3])
    state = vco.find_start_state(corner(tmp_path), tmp_path)
    assert len(decks) == 3
    assert gate_start(decks[1]) == pytest.approx(REST - 0.67e-3, abs=2e-5)
    assert state.tail_v == pytest.approx(REST - 1.8e-3, abs=2e-5)
    assert gate_start(decks[2]) == pytest.approx(state.tail_v, abs=1e-5)
    assert state.common_mode_v == pytest.approx(0.70, abs=1e-3)


def test_find_start_state_unsettled_fails(monkeypatch, tmp_path):
    fake_start_runs(monkeypatch, tmp_path, [1.8e-3, 5e-3, -5e-3, 5e-3, -5e-3])
    with pytest.raises(bench.BenchError):
        vco.find_start_state(corner(tmp_path), tmp_path)


def test_start_state_found_once_a_corner(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(vco, "_start_states", {})
    monkeypatch.setattr(vco, "find_start_state",
                        lambda corner, folder, level: calls.append((corner, level.name))
                        or vco.StartState(0.6, 0.7))
    here = corner(tmp_path)
    hot = bench.Corner(**{**here.__dict__, "temp": 125.0})
    assert START_STATE(here) == START_STATE(here) == vco.StartState(0.6, 0.7)
    START_STATE(hot)
    START_STATE(here, vco.TANK)
    START_STATE(here, vco.TANK)
    assert calls == [(here, "vco"), (hot, "vco"), (here, "tank")]
