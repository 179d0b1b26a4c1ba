# ------------------------------------------------------------------------------
# test_bringup.py  Tests of the C bring-up sequences on the register model
# ------------------------------------------------------------------------------

import copy
import dataclasses
import pathlib

import pytest

from llaclk import bringup, model, registers

CASES    = pathlib.Path(__file__).resolve().parent / "cases"
F_TARGET = 2.40e9
US       = 1e-6

LOCK_LIMIT   = 30            # cold start, start-up included (us)
POWER_UP     = 40            # time given to each sequence (us)
RELOCK       = 20
LOSS         = 5
RELOCK_TIME  = (5, 8)        # two count windows after the realignment (us)


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

class Target:
    """The register model behind a bus that notes every access."""

    def __init__(self, logic):
        self.logic = logic
        self.accesses = []

    def read(self, offset):
        self.accesses.append(("read", offset))
        return self.logic.read(offset)

    def write(self, offset, value):
        self.accesses.append(("write", offset, value))
        self.logic.write(offset, value)

    def delay_us(self, microseconds):
        self.logic.delay_us(microseconds)

    def reference(self, on):
        self.logic.reference(on)


class OtherPart(Target):
    def read(self, offset):
        value = super().read(offset)
        return 0x11AC0200 if offset == registers.ID else value


class DeafReference(Target):
    """A board whose reference switch does nothing."""

    def reference(self, on):
        pass


class NoReference(Target):
    reference = None


class FailingDelay(Target):
    def delay_us(self, microseconds):
        raise RuntimeError("bus bridge stopped")


class WideRead(Target):
    def read(self, offset):
        return 1 << 32


class Doctored(Target):
    """STATUS altered by change from the RELOCK or the reference's return on."""

    def __init__(self, logic, change):
        super().__init__(logic)
        self.change = change
        self.altered = False

    def read(self, offset):
        value = super().read(offset)
        return self.change(value) if self.altered and offset == registers.STATUS else value

    def write(self, offset, value):
        super().write(offset, value)
        self.altered |= offset == registers.CMD

    def reference(self, on):
        super().reference(on)
        self.altered |= bool(on)


class StuckOutput(Target):
    def write(self, offset, value):
        super().write(offset, value & ~registers.CTRL_OUT_EN if offset == registers.CTRL else value)


def other_band(status):
    return status ^ 1 << registers.BAND_SHIFT


def one_more_search(status):
    return status + (1 << registers.SEARCHES_SHIFT)


class DeadLoop(model.Loop):
    def next_divider_edge(self):
        return None


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

@pytest.fixture(scope="session")
def library(tmp_path_factory):
    return bringup.Library(bringup.build(tmp_path_factory.mktemp("sw")))


@pytest.fixture(scope="module")
def parameters():
    return model.Parameters.from_json(CASES / "logic_table_tt.json")


@pytest.fixture(scope="module")
def powered(library, parameters):
    """The register model after one power-up, and that power-up's result."""
    logic = registers.Logic(parameters)
    return logic, library.power_up(logic, POWER_UP)


@pytest.fixture
def locked(powered):
    logic, result = powered
    assert result["status"] == "LLACLK_OK"
    return copy.deepcopy(logic)


def nearest_band(parameters):
    return min(range(32), key=lambda code: abs(parameters.tuning.frequency(code, parameters.vmid)
                                               - F_TARGET))


# ------------------------------------------------------------------------------
# Sequences
# ------------------------------------------------------------------------------

def test_power_up_locks_on_nearest_band(powered, parameters):
    logic, result = powered
    assert result["status"] == "LLACLK_OK"
    assert result["band"] == nearest_band(parameters)
    assert result["searches"] == 1
    assert result["state"] == registers.LOCKED
    assert result["events_word"] == registers.EVENT_SEARCH | registers.EVENT_LOCKED
    assert result["ctrl_word"] == registers.CTRL_RESET | registers.CTRL_ENABLE
    assert abs(result["count"] - 256) <= 1
    # settle, five SAR windows and the final one, then two lock windows
    assert 18 <= result["elapsed_us"] <= LOCK_LIMIT
    assert logic.time + parameters.startup <= LOCK_LIMIT * US
    assert not logic.out_en


def test_power_up_again_starts_from_reset(library, locked):
    result = library.power_up(locked, POWER_UP)
    assert result["status"] == "LLACLK_OK"
    assert result["searches_before"] == 0 and result["searches"] == 1
    assert result["elapsed_us"] == result["lock_us"] + 1


def test_band_override_locks_on_code(library, locked):
    before = locked.band
    result = library.band_override(locked, before - 1, RELOCK)
    assert result["status"] == "LLACLK_OK"
    assert result["band"] == before - 1 and locked.band == before - 1
    assert result["band_before"] == before
    assert result["searches"] == result["searches_before"] == 1
    assert not result["events_word"] & registers.EVENT_SEARCH
    assert result["ctrl_word"] == (registers.CTRL_ENABLE | registers.CTRL_OVERRIDE
                                   | (before - 1) << registers.CODE_SHIFT)
    # settle and two lock windows
    assert 6 <= result["elapsed_us"] <= 9


def test_band_override_out_of_reach_times_out(library, locked):
    result = library.band_override(locked, 8, RELOCK)
    assert result["status"] == "LLACLK_ERR_TIMEOUT"
    assert result["band"] == 8
    assert result["state"] == registers.ACQUIRE
    assert result["searches"] == 1
    assert result["elapsed_us"] == RELOCK + 1


def test_reference_loss_drill(library, locked):
    band = locked.band
    result = library.reference_loss_drill(locked, LOSS, RELOCK)
    assert result["status"] == "LLACLK_OK"
    events = result["events_word"]
    assert events & registers.EVENT_REF_LOST and events & registers.EVENT_HOLDOVER
    assert events & registers.EVENT_UNLOCKED and events & registers.EVENT_LOCKED
    assert not events & registers.EVENT_SEARCH
    assert result["band"] == result["band_before"] == band
    assert result["searches"] == result["searches_before"] == 1
    assert result["flagged_us"] <= 1
    assert RELOCK_TIME[0] <= result["lock_us"] <= RELOCK_TIME[1]
    assert result["elapsed_us"] == LOSS + result["lock_us"]


def test_output_enable(library, locked):
    result = library.output_enable(locked)
    assert result["status"] == "LLACLK_OK"
    assert result["ctrl_word"] == locked.read(registers.CTRL)
    assert result["ctrl_word"] & registers.CTRL_OUT_EN
    assert result["ctrl_word"] & registers.CTRL_ENABLE
    assert locked.out_en
    assert result["elapsed_us"] == 0


# ------------------------------------------------------------------------------
# Error paths
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sequence, arguments", [
    ("power_up", (POWER_UP,)), ("band_override", (16, RELOCK)),
    ("reference_loss_drill", (LOSS, RELOCK)), ("output_enable", ())])
def test_other_part_stops_every_sequence(library, parameters, sequence, arguments):
    target = OtherPart(registers.Logic(parameters))
    result = getattr(library, sequence)(target, *arguments)
    assert result["status"] == "LLACLK_ERR_ID"
    assert result["id_word"] == 0x11AC0200
    assert target.accesses == [("read", registers.ID)]


def test_code_out_of_range(library, locked):
    target = Target(locked)
    result = library.band_override(target, 32, RELOCK)
    assert result["status"] == "LLACLK_ERR_ARGUMENT"
    assert target.accesses == []
    assert locked.band == nearest_band(locked.parameters)


def test_band_override_needs_enable(library, parameters):
    result = library.band_override(registers.Logic(parameters), 16, RELOCK)
    assert result["status"] == "LLACLK_ERR_NOT_ENABLED"


def test_output_enable_before_lock(library, parameters):
    logic = registers.Logic(parameters)
    logic.write(registers.CTRL, registers.CTRL_RESET | registers.CTRL_ENABLE)
    logic.delay_us(5)
    result = library.output_enable(logic)
    assert result["status"] == "LLACLK_ERR_NOT_LOCKED"
    assert result["state"] == registers.SEARCH
    assert not logic.out_en


def test_power_up_without_reference(library, parameters):
    logic = registers.Logic(parameters)
    logic.reference(False)
    result = library.power_up(logic, POWER_UP)
    assert result["status"] == "LLACLK_ERR_NO_REFERENCE"
    assert result["status_word"] & registers.STATUS_REF_LOST
    assert result["state"] == registers.SEARCH
    assert result["elapsed_us"] == POWER_UP


def test_power_up_dead_clock(library, parameters):
    logic = registers.Logic(parameters, loop=DeadLoop(parameters, 16, 0.0))
    result = library.power_up(logic, POWER_UP)
    assert result["status"] == "LLACLK_ERR_CLOCK_DEAD"
    assert result["events_word"] == registers.EVENT_CLK_DEAD
    assert 19 <= result["elapsed_us"] <= 21


def test_power_up_calibration_failure(library, parameters):
    # every band below 2.40 GHz, so the search ends on code 0 and fails
    slow = dataclasses.replace(parameters, tuning=parameters.tuning.shifted(30.0))
    result = library.power_up(registers.Logic(slow), POWER_UP)
    assert result["status"] == "LLACLK_ERR_CALIBRATION"
    assert result["band"] == 0
    assert result["events_word"] & registers.EVENT_CAL_FAIL


def test_drill_loss_never_flagged(library, locked):
    result = library.reference_loss_drill(DeafReference(locked), LOSS, RELOCK)
    assert result["status"] == "LLACLK_ERR_LOSS_NOT_FLAGGED"
    assert result["state"] == registers.LOCKED
    assert not result["events_word"] & registers.EVENT_REF_LOST
    assert result["elapsed_us"] == LOSS


def test_drill_needs_lock(library, parameters):
    result = library.reference_loss_drill(registers.Logic(parameters), LOSS, RELOCK)
    assert result["status"] == "LLACLK_ERR_NOT_LOCKED"


@pytest.mark.parametrize("target, loss", [(NoReference, LOSS), (Target, 0)])
def test_drill_arguments(library, locked, target, loss):
    result = library.reference_loss_drill(target(locked), loss, RELOCK)
    assert result["status"] == "LLACLK_ERR_ARGUMENT"
    assert locked.state == registers.LOCKED


@pytest.mark.parametrize("change, status", [(other_band, "LLACLK_ERR_BAND_MOVED"),
                                           (one_more_search, "LLACLK_ERR_SEARCHED")])
def test_override_checks_band_and_searches(library, locked, change, status):
    result = library.band_override(Doctored(locked, change), 16, RELOCK)
    assert result["status"] == status


@pytest.mark.parametrize("change, status", [(other_band, "LLACLK_ERR_BAND_MOVED"),
                                           (one_more_search, "LLACLK_ERR_SEARCHED")])
def test_drill_checks_band_and_searches(library, locked, change, status):
    result = library.reference_loss_drill(Doctored(locked, change), LOSS, RELOCK)
    assert result["status"] == status
    assert locked.band == result["band_before"]


def test_output_enable_read_back(library, locked):
    result = library.output_enable(StuckOutput(locked))
    assert result["status"] == "LLACLK_ERR_READBACK"
    assert not result["ctrl_word"] & registers.CTRL_OUT_EN


# ------------------------------------------------------------------------------
# Binding and build
# ------------------------------------------------------------------------------

def test_callback_exception_raised_after_call(library, locked):
    with pytest.raises(RuntimeError, match="bus bridge stopped"):
        library.reference_loss_drill(FailingDelay(locked), LOSS, RELOCK)


def test_read_outside_word_fails(library, locked):
    with pytest.raises(bringup.BringupError, match="32-bit"):
        library.output_enable(WideRead(locked))


@pytest.mark.parametrize("value", [-1, 1 << 32, 2.5])
def test_arguments_outside_word_fail(library, locked, value):
    with pytest.raises(ValueError):
        library.power_up(locked, value)


def test_status_names(library):
    assert library.status_name(0) == "LLACLK_OK"
    assert library.status_name(12) == "LLACLK_ERR_READBACK"
    with pytest.raises(bringup.BringupError):
        library.status_name(13)


def test_build_without_gcc(monkeypatch, tmp_path):
    monkeypatch.setattr(bringup.shutil, "which", lambda name: None)
    with pytest.raises(bringup.BringupError, match="gcc"):
        bringup.build(tmp_path)


def test_build_missing_source(monkeypatch, tmp_path):
    monkeypatch.setattr(bringup, "SOURCE", tmp_path / "absent.c")
    with pytest.raises(bringup.BringupError, match="gcc ended"):
        bringup.build(tmp_path / "out")


def test_missing_library(tmp_path):
    with pytest.raises(bringup.BringupError):
        bringup.Library(tmp_path / "libllaclk.so")


# ------------------------------------------------------------------------------
# Bring-up run shared with the RTL replay
# ------------------------------------------------------------------------------

def test_shared_run_uses_the_case_arguments():
    assert (bringup.POWER_UP_US, bringup.RELOCK_US, bringup.LOSS_US) == (POWER_UP, RELOCK, LOSS)
    assert bringup.override_code(17) == 16
    assert bringup.override_code(0) == 1


def test_shared_run_on_register_model(library, parameters):
    reports = bringup.bring_up(library, registers.Logic(parameters))
    assert tuple(reports) == bringup.SEQUENCES
    assert [report["status"] for report in reports.values()] == ["LLACLK_OK"] * 4
    band = reports["power_up"]["band"]
    assert reports["band_override"]["band"] == band - 1
    assert reports["reference_loss_drill"]["band"] == band - 1
    assert reports["output_enable"]["ctrl_word"] & registers.CTRL_OUT_EN


def test_shared_run_keeps_finished_reports(library, parameters):
    reports = {}
    with pytest.raises(RuntimeError, match="bus bridge stopped"):
        bringup.bring_up(library, FailingDelay(registers.Logic(parameters)), reports)
    assert reports == {}

    class StopsAtDrill(Target):
        def reference(self, on):
            raise RuntimeError("board switch stuck")

    with pytest.raises(RuntimeError, match="board switch stuck"):
        bringup.bring_up(library, StopsAtDrill(registers.Logic(parameters)), reports)
    assert tuple(reports) == ("power_up", "band_override")


# ------------------------------------------------------------------------------
# Agreement of two runs
# ------------------------------------------------------------------------------

REPORT = {"status": "LLACLK_OK", "id_word": 0x11AC0100, "ctrl_word": 0x00001005,
          "status_word": 0x00011008 | 16 << 8, "events_word": 0x03, "count": 256, "state": 4,
          "band": 16, "searches": 1, "band_before": 17, "searches_before": 1, "elapsed_us": 7,
          "flagged_us": 0, "lock_us": 6}


def run_of(report=REPORT, **changes):
    return {name: {**report, **changes} for name in bringup.SEQUENCES}


def test_figures_known_answer():
    values = bringup.figures(REPORT)
    assert {name: values[name] for name in bringup.STATUS_BITS} == {
        "lock": 1, "cal_fail": 0, "ref_lost": 0, "clk_dead": 0}
    assert values["band"] == 16 and values["events_word"] == 0x03


def test_equal_runs_agree():
    assert bringup.compare(run_of(), copy.deepcopy(run_of())) == {
        name: [] for name in bringup.SEQUENCES}


def test_fields_outside_the_comparison_are_ignored():
    assert not any(bringup.compare(run_of(), run_of(count=240, id_word=0)).values())


@pytest.mark.parametrize("field, value", [
    ("status", "LLACLK_ERR_TIMEOUT"), ("state", 3), ("band", 17), ("searches", 2),
    ("events_word", 0x0B), ("ctrl_word", 0x00001007)])
@pytest.mark.parametrize("order", [1, -1])
def test_differing_field_caught_either_way(field, value, order):
    runs = (run_of(), run_of(**{field: value}))[::order]
    assert bringup.compare(*runs)["power_up"] == [field]


@pytest.mark.parametrize("field, bit", list(bringup.STATUS_BITS.items()))
@pytest.mark.parametrize("order", [1, -1])
def test_differing_status_bit_caught_either_way(field, bit, order):
    runs = (run_of(), run_of(status_word=REPORT["status_word"] ^ 1 << bit))[::order]
    assert bringup.compare(*runs)["reference_loss_drill"] == [field]


@pytest.mark.parametrize("field", bringup.TIME_FIELDS)
@pytest.mark.parametrize("shift", [-3, 3])
def test_time_beyond_two_steps_caught_either_way(field, shift):
    times = dict.fromkeys(bringup.TIME_FIELDS, 10)
    runs = (run_of(**times), run_of(**{**times, field: 10 + shift}))
    assert bringup.compare(*runs)["band_override"] == [field]
    assert bringup.compare(*runs[::-1])["band_override"] == [field]


@pytest.mark.parametrize("shift", [-2, -1, 1, 2])
def test_time_within_two_steps_agrees(shift):
    runs = (run_of(lock_us=10), run_of(lock_us=10 + shift))
    assert not any(bringup.compare(*runs).values())


@pytest.mark.parametrize("order", [1, -1])
def test_missing_sequence_fails(order):
    partial = run_of()
    del partial["output_enable"]
    result = bringup.compare(*(run_of(), partial)[::order], names=("model", "RTL"))
    missing = "RTL" if order == 1 else "model"
    assert result["output_enable"] == [f"no report from the {missing} run"]
    assert result["power_up"] == []


def test_both_runs_missing_fails():
    assert bringup.compare({}, {})["power_up"] == ["no report from the first run",
                                                   "no report from the second run"]


@pytest.mark.parametrize("field", ["status", "state", "band", "searches", "status_word",
                                   "events_word", "ctrl_word", "elapsed_us", "flagged_us",
                                   "lock_us"])
def test_missing_field_fails(field):
    partial = run_of()
    del partial["power_up"][field]
    assert bringup.compare(run_of(), partial)["power_up"]
    assert bringup.compare(partial, run_of())["power_up"]
    with pytest.raises(bringup.BringupError):
        bringup.figures(partial["power_up"])


@pytest.mark.parametrize("field, value", [("band", None), ("band", "16"), ("lock_us", -1),
                                          ("status_word", 1 << 32), ("state", True),
                                          ("status", 0), ("elapsed_us", 7.0)])
def test_garbled_field_fails(field, value):
    assert bringup.compare(run_of(), run_of(**{field: value}))["power_up"]
    with pytest.raises(bringup.BringupError):
        bringup.figures({**REPORT, field: value})


def test_garbled_report_fails():
    runs = run_of()
    runs["power_up"] = "LLACLK_OK"
    assert bringup.compare(run_of(), runs)["power_up"]


def test_describe_names_every_compared_field():
    line = bringup.describe(REPORT)
    assert line.startswith("LLACLK_OK state 4 band 16 searches 1 lock 1")
    assert "events 0x03" in line and "ctrl 0x00001005" in line and "lock_us 6" in line
    assert bringup.describe(None).startswith("unreadable")
