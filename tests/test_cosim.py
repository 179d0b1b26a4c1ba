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
