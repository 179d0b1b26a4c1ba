# ------------------------------------------------------------------------------
# test_flow.py  Tests of the flow bench's report parsing
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def flow():
    spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def text(name):
    return (CASES / name).read_text(encoding="utf-8")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_slack_known_answer(flow):
    slow = flow.worst_slack(text("flow_slow.log.txt"))
    fast = flow.worst_slack(text("flow_fast.log.txt"))
    assert slow["setup"] == pytest.approx(-0.4100, abs=1e-4)
    assert slow["hold"] == pytest.approx(0.2315, abs=1e-4)
    assert fast["setup"] == pytest.approx(1.1145, abs=1e-4)
    assert fast["hold"] == pytest.approx(0.1006, abs=1e-4)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_both_orders(flow, order):
    setup = {"slow": -0.41, "fast": 1.1145}
    hold = {"slow": 0.2315, "fast": 0.1006}
    assert flow.worst({name: setup[name] for name in order}) == ("slow", -0.41)
    assert flow.worst({name: hold[name] for name in order}) == ("fast", 0.1006)


def test_worst_of_nothing_fails(flow):
    with pytest.raises(flow.FlowError):
        flow.worst({})


@pytest.mark.parametrize("case", ["flow_no_hold.log.txt", "flow_garbled.log.txt",
                                  "flow_unconstrained.log.txt"])
def test_missing_garbled_or_untimed_slack_fails(flow, case):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text(case))


def test_repeated_slack_line_fails(flow):
    report = text("flow_slow.log.txt") + "worst slack max 0.5000\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slack(report)


# ------------------------------------------------------------------------------
# Timing checks and cells
# ------------------------------------------------------------------------------

def test_timing_warnings_counted(flow):
    assert flow.timing_warnings(text("flow_slow.log.txt")) == {}
    assert flow.timing_warnings(text("flow_unconstrained.log.txt")) == {
        "unconstrained endpoints": 24, "unclocked register/latch pin": 1}


def test_timing_checks_that_did_not_finish_fail(flow):
    with pytest.raises(flow.FlowError):
        flow.timing_warnings(text("flow_garbled.log.txt"))


def test_cell_count(flow):
    assert flow.logic_cells(text("flow_slow.log.txt")) == 1826
    with pytest.raises(flow.FlowError):
        flow.logic_cells(text("flow_garbled.log.txt"))


def test_netlist_cells(flow, tmp_path):
    assert flow.netlist_cells(CASES / "flow_netlist.v") == 3
    with pytest.raises(flow.FlowError):
        flow.netlist_cells(tmp_path / "6_final.v")


# ------------------------------------------------------------------------------
# Routing DRC and antennas
# ------------------------------------------------------------------------------

def test_drc_markers_counted(flow):
    assert flow.drc_violations(CASES / "flow_drc.rpt") == 2
    assert flow.drc_violations(CASES / "flow_drc_clean.rpt") == 0


def test_missing_or_garbled_drc_report_fails(flow, tmp_path):
    with pytest.raises(flow.FlowError):
        flow.drc_violations(tmp_path / "drc.rpt")
    with pytest.raises(flow.FlowError):
        flow.drc_violations(CASES / "flow_drc_garbled.rpt")


def test_antennas_known_answer(flow):
    assert flow.antenna_violations(text("flow_antenna.log.txt")) == (3, 5)
    assert flow.antenna_violations(text("flow_slow.log.txt")) == (0, 0)


@pytest.mark.parametrize("case", ["flow_fast.log.txt", "flow_garbled.log.txt"])
def test_missing_antenna_counts_fail(flow, case):
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(text(case))


# ------------------------------------------------------------------------------
# Corners from the flow configuration
# ------------------------------------------------------------------------------

def test_corner_libraries(flow):
    corners = flow.corner_libraries(flow.make_variables(text("flow_make.txt")))
    assert list(corners) == ["slow", "fast"]
    assert [path.name for path in corners["slow"]] == ["sky130_fd_sc_hd__ss_100C_1v60.lib"]
    assert [path.name for path in corners["fast"]] == ["sky130_fd_sc_hd__ff_n40C_1v95.lib"]


@pytest.mark.parametrize("drop", ["CORNERS", "FAST_LIB_FILES"])
def test_missing_corner_setting_fails(flow, drop):
    variables = flow.make_variables(text("flow_make.txt"))
    del variables[drop]
    with pytest.raises(flow.FlowError):
        flow.corner_libraries(variables)
