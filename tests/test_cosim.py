# ------------------------------------------------------------------------------
# test_cosim.py  Tests of the cosimulation figures and file readers
# ------------------------------------------------------------------------------

import json
import pathlib
import pickle

import pytest

from llaclk import cosim, model

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NS    = 1e-9


# ------------------------------------------------------------------------------
# missing_edges
# ------------------------------------------------------------------------------

def test_missing_edges_known_answer():
    edges = [0 * NS, 10 * NS, 20 * NS]
    # due at 30 and 40 ns, flagged before the one at 50 ns
    assert cosim.missing_edges(edges, 10 * NS, 25 * NS, 41 * NS) == 2
    assert cosim.missing_edges(edges, 10 * NS, 25 * NS, 50 * NS) == 3
    assert cosim.missing_edges(edges, 10 * NS, 25 * NS, 29 * NS) == 0


def test_missing_edges_counts_from_last_edge_before_loss():
    # an edge after the loss time is not the reference for the count
    edges = [10 * NS, 0 * NS, 20 * NS, 60 * NS]
    assert cosim.missing_edges(edges, 10 * NS, 25 * NS, 45 * NS) == 2


def test_missing_edges_period_matters():
    edges = [0.0, 10 * NS]
    assert cosim.missing_edges(edges, 5 * NS, 12 * NS, 31 * NS) == 4
    assert cosim.missing_edges(edges, 10 * NS, 12 * NS, 31 * NS) == 2


def test_missing_edges_no_flag():
    assert cosim.missing_edges([0.0], 10 * NS, 5 * NS, None) is None


def test_missing_edges_no_edge_before_loss_fails():
    with pytest.raises(cosim.CosimError):
        cosim.missing_edges([30 * NS], 10 * NS, 25 * NS, 41 * NS)


# ------------------------------------------------------------------------------
# worst_error
# ------------------------------------------------------------------------------

def samples(pairs):
    return [cosim.Sample(time, frequency, 0.9) for time, frequency in pairs]


def test_worst_error_known_answer():
    points = samples([(0.0, 2.4024e9), (1.0, 2.3928e9)])
    assert cosim.worst_error(points, 0.0, 1.0) == pytest.approx(0.003)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_either_sign_and_order(order):
    pairs = [(0.0, 2.4e9 * 1.001), (1.0, 2.4e9 * 0.998), (2.0, 2.4e9 * 1.0005)][::order]
    assert cosim.worst_error(samples(pairs), 0.0, 2.0) == pytest.approx(0.002)


def test_worst_error_window():
    points = samples([(0.0, 2.5e9), (1.0, 2.4012e9), (3.0, 2.3e9)])
    assert cosim.worst_error(points, 0.5, 2.0) == pytest.approx(0.0005)


def test_worst_error_empty_window_fails():
    with pytest.raises(cosim.CosimError):
        cosim.worst_error(samples([(0.0, 2.4e9)]), 1.0, 2.0)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_records_round_trip(tmp_path, monkeypatch):
    path = tmp_path / "records.jsonl"
    monkeypatch.setenv(cosim.RESULTS_ENV, str(path))
    cosim.record("one", value=1.5)
    cosim.record("two", value=None)
    assert cosim.read_records(path) == [{"case": "one", "value": 1.5},
                                        {"case": "two", "value": None}]


def test_records_garbled_fails(tmp_path):
    path = tmp_path / "records.jsonl"
    path.write_text(json.dumps({"case": "one"}) + "\n{\"case\": \"tw\n")
    with pytest.raises(cosim.CosimError):
        cosim.read_records(path)


def test_record_without_results_file_fails(monkeypatch):
    monkeypatch.delenv(cosim.RESULTS_ENV, raising=False)
    with pytest.raises(cosim.CosimError):
        cosim.record("one")


def test_parameters_from_recorded_table():
    parameters = cosim.load_parameters(CASES / "logic_table_tt.json")
    assert isinstance(parameters, model.Parameters)
    assert sorted(parameters.tuning.codes) == list(range(32))


def test_parameters_pickle_round_trip(tmp_path):
    parameters = cosim.load_parameters(CASES / "logic_table_tt.json")
    path = tmp_path / "parameters.pickle"
    cosim.save_parameters(parameters, path)
    again = cosim.load_parameters(path)
    assert again.icp_up == parameters.icp_up
    assert again.tuning.frequency(16, 0.9) == parameters.tuning.frequency(16, 0.9)


def test_parameters_missing_file_fails(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.load_parameters(tmp_path / "absent.json")


def test_parameters_wrong_object_fails(tmp_path):
    path = tmp_path / "parameters.pickle"
    with open(path, "wb") as stream:
        pickle.dump({"icp_up": 1e-4}, stream)
    with pytest.raises(cosim.CosimError):
        cosim.load_parameters(path)


def test_parameters_garbled_json_fails(tmp_path):
    path = tmp_path / "table.json"
    path.write_text("{\"tuning\": [[16, 0.9,")
    with pytest.raises(model.ModelError):
        cosim.load_parameters(path)


# ------------------------------------------------------------------------------
# restart_error
# ------------------------------------------------------------------------------

# div_rst set at 100 ns and cleared by the reference edge at 110 ns; an earlier
# pulse before the loss does not count.
HISTORY = [(0.0, 0), (20 * NS, 1), (30 * NS, 0), (100 * NS, 1), (110 * NS, 0)]


@pytest.mark.parametrize("edge, delay, expected", [
    (111.3 * NS, 1.1 * NS, 0.2 * NS),
    (110.9 * NS, 1.1 * NS, -0.2 * NS),
    (110.9 * NS, 0.4 * NS, 0.5 * NS),
])
def test_restart_error_known_answer(edge, delay, expected):
    edges = [31.0 * NS, 95.0 * NS, edge, edge + 10 * NS]
    error = cosim.restart_error(HISTORY, edges, delay, 50 * NS)
    assert error == pytest.approx(expected, abs=1e-15)


def test_restart_error_takes_the_first_release_after_the_loss():
    edges = [31.3 * NS, 111.0 * NS]
    assert cosim.restart_error(HISTORY, edges, 1 * NS, 0.0) == pytest.approx(0.3 * NS, abs=1e-15)
    assert cosim.restart_error(HISTORY, edges, 1 * NS, 40 * NS) == pytest.approx(0.0, abs=1e-15)


def test_restart_error_without_release_fails():
    with pytest.raises(cosim.CosimError):
        cosim.restart_error(HISTORY[:4], [31.0 * NS, 120.0 * NS], 1 * NS, 50 * NS)


def test_restart_error_stopped_divider_fails():
    with pytest.raises(cosim.CosimError):
        cosim.restart_error(HISTORY, [31.0 * NS, 95.0 * NS], 1 * NS, 50 * NS)


# ------------------------------------------------------------------------------
# Reference edges of the plant
# ------------------------------------------------------------------------------

@pytest.fixture
def plant(monkeypatch):
    monkeypatch.setattr(cosim, "sim_time", lambda: 100 * NS)
    return cosim.Plant(None, loop=None, f_ref=100e6, reference_phase=3 * NS)


def test_reference_edges_known_answer(plant):
    assert plant.next_reference() == pytest.approx(113 * NS)


def test_shift_reference_delays_every_later_edge(plant):
    plant.shift_reference(2.5 * NS)
    assert plant.next_reference() == pytest.approx(115.5 * NS)
    plant.shift_reference(4 * NS)
    assert plant.next_reference() == pytest.approx(119.5 * NS)


@pytest.mark.parametrize("offset", [-1 * NS, 10 * NS, 12 * NS])
def test_shift_reference_outside_a_period_fails(plant, offset):
    with pytest.raises(cosim.CosimError):
        plant.shift_reference(offset)


def test_add_reference_keeps_extra_edges_in_order(plant):
    plant.add_reference(130 * NS)
    plant.add_reference(118 * NS)
    assert plant.extra == [118 * NS, 130 * NS]
    assert plant.next_reference() == pytest.approx(113 * NS)


def test_add_reference_in_the_past_fails(plant):
    with pytest.raises(cosim.CosimError):
        plant.add_reference(100 * NS)


# ------------------------------------------------------------------------------
# Register words
# ------------------------------------------------------------------------------

def test_status_fields_known_answer():
    # LOCKED, lock, ref_lost, band 29, ten searches
    assert cosim.status_fields(0x000A1D2C) == {
        "state": 4, "lock": 1, "cal_fail": 0, "ref_lost": 1, "clk_dead": 0,
        "band": 29, "searches": 10}


@pytest.mark.parametrize("word, set_fields", [
    (0x00001000, {"band": 16}), (0x00001040, {"band": 16, "clk_dead": 1}),
    (0x00000010, {"cal_fail": 1}), (0x00000020, {"ref_lost": 1}),
    (0x000F0000, {"searches": 15}), (0x00000005, {"state": 5}), (0x00000008, {"lock": 1}),
    (0x0000E080, {}),
])
def test_status_fields_each_field(word, set_fields):
    zero = {name: 0 for name in ("state", "lock", "cal_fail", "ref_lost", "clk_dead",
                                 "band", "searches")}
    assert cosim.status_fields(word) == {**zero, **set_fields}


@pytest.mark.parametrize("word", [-1, 1 << 32, "0x1000", None, True, 4096.0])
def test_status_fields_garbled_word_fails(word):
    with pytest.raises(cosim.CosimError):
        cosim.status_fields(word)


def test_event_names_in_bit_order():
    assert cosim.event_names(0x41) == ["LOCKED", "SEARCH"]
    assert cosim.event_names(0x2A) == ["UNLOCKED", "REF_LOST", "CLK_DEAD"]
    assert cosim.event_names(0) == []


def test_event_word_round_trip():
    assert cosim.event_word("SEARCH", "LOCKED") == 0x41
    assert cosim.event_word("CLK_DEAD") == 0x20
    assert cosim.event_names(cosim.event_word(*cosim.EVENT_BITS)) == list(cosim.EVENT_BITS)


def test_event_word_unknown_name_fails():
    with pytest.raises(cosim.CosimError):
        cosim.event_word("LOCKED", "LOST")


@pytest.mark.parametrize("word, pair", [(0x01000101, (257, 256)), (0x01010100, (256, 257)),
                                        (0xFC00FC00, (0, 0)), (0x03FF03FF, (1023, 1023))])
def test_compare_fields_known_answer(word, pair):
    assert cosim.compare_fields(word) == pair


def test_compare_fields_garbled_word_fails():
    with pytest.raises(cosim.CosimError):
        cosim.compare_fields(1 << 32)


def test_control_word_known_answer():
    assert cosim.control_word() == 0x00001000
    assert cosim.control_word(enable=True, override=True, code=9) == 0x00000905
    assert cosim.control_word(out_en=True, code=31) == 0x00001F02


@pytest.mark.parametrize("code", [-1, 32])
def test_control_word_code_outside_bank_fails(code):
    with pytest.raises(cosim.CosimError):
        cosim.control_word(code=code)


@pytest.mark.parametrize("text, value", [("0101", 5), ("1", 1), ("0000", 0),
                                         ("01x1", None), ("Z", None), ("-0", None)])
def test_bus_value_known_answer(text, value):
    assert cosim.bus_value(text) == value


@pytest.mark.parametrize("text", ["", "  ", "012", "0b01"])
def test_bus_value_garbled_fails(text):
    with pytest.raises(cosim.CosimError):
        cosim.bus_value(text)


# ------------------------------------------------------------------------------
# Signals the plant reads
# ------------------------------------------------------------------------------

class Top:
    def __init__(self, scope, *names):
        for name in names:
            setattr(self, name, f"{scope}.{name}")


def test_plant_reads_missing_status_from_inner(plant):
    plant.dut = Top("top", "band", "preset", "arm", "lock", "div_rst", "out_en")
    plant.inner = Top("control", "state", "count", "band")
    plant._find()
    assert plant._handles["band"] == "top.band"
    assert plant._handles["state"] == "control.state"
    assert "clk_dead" not in plant._handles
    assert "out_en" not in plant._handles


def test_plant_top_without_control_outputs_fails(plant):
    plant.dut = Top("top", "band", "preset", "arm", "lock")
    with pytest.raises(cosim.CosimError):
        plant._find()


# ------------------------------------------------------------------------------
# Board for the C bring-up code
# ------------------------------------------------------------------------------

def finish(coroutine):
    """Run a coroutine that awaits nothing to its end."""
    with pytest.raises(StopIteration):
        coroutine.send(None)


def test_board_switches_reference_at_present_time(plant, monkeypatch):
    board = cosim.Board(plant)
    finish(board._reference(False))
    assert plant.gaps == [[100 * NS, float("inf")]]
    assert not plant.present(113 * NS)
    monkeypatch.setattr(cosim, "sim_time", lambda: 150 * NS)
    finish(board._reference(True))
    assert plant.gaps == [[100 * NS, 150 * NS]]
    assert plant.present(153 * NS) and not plant.present(143 * NS)


# resume builds the coroutine before it checks the thread, so the coroutine is
# left unawaited
@pytest.mark.filterwarnings("ignore:coroutine .* was never awaited:RuntimeWarning")
@pytest.mark.parametrize("call", [lambda board: board.read(cosim.ID),
                                  lambda board: board.write(cosim.CTRL, 1),
                                  lambda board: board.delay_us(1),
                                  lambda board: board.reference(True)])
def test_board_off_a_bridge_thread_fails(plant, call):
    with pytest.raises(RuntimeError, match="unrecognized thread"):
        call(cosim.Board(plant))
