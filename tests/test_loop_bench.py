# ------------------------------------------------------------------------------
# test_loop_bench.py  Tests of the loop bench's ten-cycle measurements
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy
import pytest

from llaclk import bench

ROOT = pathlib.Path(__file__).resolve().parent.parent

F_TANK = 2.4e9


@pytest.fixture(scope="module")
def loop():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Divider's first edge
# ------------------------------------------------------------------------------

def divider_edges(delay, first_extra, count=10, period=1.0 / F_TANK):
    """Tank rising crossings and divider edges 24 cycles apart, the first
    edge first_extra later than the rest."""
    cycles = 50e-9 + numpy.arange(24 * (count + 2)) * period
    feedback = cycles[24 * numpy.arange(count) + 5] + delay
    feedback[0] += first_extra
    return cycles, feedback


@pytest.mark.parametrize("extra", [5.7e-12, -3.0e-12])
def test_first_delay_known_answer_and_sign(loop, extra):
    cycles, feedback = divider_edges(359e-12, extra)
    assert loop.divider_first_delay(cycles, feedback) == pytest.approx(extra, abs=1e-15)


def test_first_delay_across_a_tank_crossing(loop):
    # a delay next to a whole period puts the first edge past the next crossing
    period = 1.0 / F_TANK
    cycles, feedback = divider_edges(period - 2e-12, 5e-12)
    assert loop.divider_first_delay(cycles, feedback) == pytest.approx(5e-12, abs=1e-15)


def test_first_delay_with_wandering_later_edges_fails(loop):
    cycles, feedback = divider_edges(359e-12, 5e-12)
    feedback[6] += 8e-12
    with pytest.raises(bench.BenchError):
        loop.divider_first_delay(cycles, feedback)


@pytest.mark.parametrize("cut", ["few", "early"])
def test_first_delay_with_missing_edges_fails(loop, cut):
    cycles, feedback = divider_edges(359e-12, 5e-12)
    if cut == "few":
        feedback = feedback[:2]
    else:
        cycles = cycles[cycles > feedback[0]]
    with pytest.raises(bench.BenchError):
        loop.divider_first_delay(cycles, feedback)


# ------------------------------------------------------------------------------
# Filter state
# ------------------------------------------------------------------------------

def run_data(loop, gate_ripple=0.3, stop=20e-9):
    time = numpy.arange(0.0, stop, 1.0 / (F_TANK * 200))
    tank = numpy.sin(2 * numpy.pi * F_TANK * time + 0.3)
    data = {"time": time, "v(xana.tp)": 0.9 + 0.5 * tank, "v(xana.tn)": 0.9 - 0.5 * tank,
            loop.PUMP_NODE: numpy.full(time.size, 0.81),
            loop.ZERO_NODE: 0.85 + 1e6 * (time - 10e-9)}
    for index, node in enumerate(loop.GATE_NODES):
        sign = 1.0 if index % 2 == 0 else -1.0
        data[node] = 0.80 + 0.01 * index + sign * gate_ripple * tank
    return data


def test_filter_state_takes_out_the_ripple(loop):
    pump, zero, gates = loop.filter_state(run_data(loop), 9e-9, 11e-9)
    assert pump == pytest.approx(0.81, abs=1e-9)
    # the ramp's mean over the whole cycles nearest 9 to 11 ns, within half a
    # cycle of 10 ns
    assert zero == pytest.approx(0.85, abs=3e-4)
    assert gates == pytest.approx(0.815, abs=2e-4)


def test_filter_state_without_a_whole_cycle_fails(loop):
    with pytest.raises(bench.BenchError):
        loop.filter_state(run_data(loop), 10e-9, 10.3e-9)


# ------------------------------------------------------------------------------
# Whole-run length
# ------------------------------------------------------------------------------

def test_whole_length_defaults_to_the_model_length(loop, monkeypatch):
    monkeypatch.delenv(loop.WHOLE_US, raising=False)
    assert loop.whole_length(3.2e-6) == 3.2e-6
    monkeypatch.setenv(loop.WHOLE_US, "0.5")
    assert loop.whole_length(3.2e-6) == pytest.approx(0.5e-6)


@pytest.mark.parametrize("value", ["half", "0.1", "4.0", "nan"])
def test_whole_length_rejects_garbled_or_out_of_range(loop, monkeypatch, value):
    monkeypatch.setenv(loop.WHOLE_US, value)
    with pytest.raises(bench.BenchError):
        loop.whole_length(3.2e-6)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

class Serial:
    def map(self, function, items):
        return [function(item) for item in items]


def bank(band, f_band, step, bend=0.0):
    """Tank frequency at 0.9 V with 1/f^2 nearly linear in the code, and a
    record of the codes asked for."""
    asked = []

    def frequency(code, vtune):
        assert vtune == pytest.approx(0.9)
        asked.append(code)
        offset = code - band
        return (f_band ** -2.0 + step * offset + bend * offset ** 2) ** -0.5

    return frequency, asked


@pytest.mark.parametrize("band, f_band, step, runs", [
    (17, 2400.11e6, 1.48e-21, 2),     # typical band, probe and its neighbour
    (11, 2405.76e6, 1.78e-21, 4),     # a second probe, then the pair
    (22, 2397.08e6, 1.24e-21, 3),     # the second probe is one of the pair
])
def test_band_search_finds_the_nearest_band(loop, band, f_band, step, runs):
    frequency, asked = bank(band, f_band, step)
    assert loop.lock_band(frequency, Serial()) == band
    assert asked[0] == loop.PROBE_CODE
    assert len(asked) == len(set(asked)) == runs


def test_band_search_walks_past_a_poor_guess(loop):
    # a bent bank puts the line's guess two codes short of the bracket
    frequency, asked = bank(6, 2401e6, 1.5e-21, bend=-4e-23)
    assert loop.lock_band(frequency, Serial()) == 6
    assert len(asked) == len(set(asked))


def test_band_search_beyond_the_bank_ends_at_its_edge(loop):
    frequency, _ = bank(40, 2400e6, 1.5e-21)
    assert loop.lock_band(frequency, Serial()) == 31
