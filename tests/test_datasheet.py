# ------------------------------------------------------------------------------
# test_datasheet.py  Tests of the results tables and the datasheet generator
# ------------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
DATASHEET = ROOT / "doc" / "datasheet.rst"

sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
import results_table as tables  # noqa: E402

PENDING = CASE / "pending"
CORNERS = ["tt", "ss_hot", "ff_cold"]


# ------------------------------------------------------------------------------
# Synthetic run folders
# ------------------------------------------------------------------------------

@pytest.fixture
def runs(tmp_path):
    """The case's run folders as signoff leaves them, command.log included.

    The logs are kept as command.log.txt because the repository ignores *.log.
    """
    for name in ("run", "tank_run"):
        shutil.copytree(CASE / name, tmp_path / name)
    for log in tmp_path.rglob("command.log.txt"):
        log.rename(log.with_suffix(""))
    return tmp_path / "run", tmp_path / "tank_run"


def line_of(table, name):
    found = [cells for cells in table[1:] if cells[0] == name]
    assert len(found) == 1, name
    return found[0]


def edit_values(run, change):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


# ------------------------------------------------------------------------------
# Known figures
# ------------------------------------------------------------------------------

def test_rows_at_each_corner(runs):
    table = tables.corner_table(tables.judge(runs[0], PENDING), CORNERS)
    assert table[0] == ["row", "limit", "tt", "ss_hot", "ff_cold", "from", "status"]
    assert line_of(table, "tune_low") == [
        "tune_low", "≤ 2.35 GHz", "2.2705", "2.2458", "2.3031",
        "extracted vco_core, schematic blocks", "met"]
    assert line_of(table, "ref_spur")[2:5] == [
        "-98.33 (sample 1)", "-97.41 (sample 3)", "-95.18 (sample 6)"]
    assert line_of(table, "duty_stretch")[2:] == [
        "48.778 (sample 6)", "49.12 (sample 1)", "51.02 (sample 1)",
        "schematic", "stretch, met"]
    assert line_of(table, "ref_loss_drift")[2:5] == [
        "0.1142 (temp=125)", "0.112 (temp=125)", "0.1338 (temp=125)"]
    assert line_of(table, "power")[2:5] == ["9.221", "–", "–"]
    assert line_of(table, "lock_corners")[5] == (
        "extracted vco_core, schematic blocks, settling run, behavioural oscillator and divider")
    assert line_of(table, "flow_setup")[2:] == [
        "not measured", "–", "–", "routed logic of the stock flow",
        "pending: the stock OpenROAD flow script for the logic is not built yet"]


def test_rows_at_their_worst_corner(runs):
    table = tables.results_table(tables.judge(runs[0], PENDING))
    assert line_of(table, "tune_low")[2:4] == ["2.3031", "ff_cold"]
    assert line_of(table, "tune_high")[2:4] == ["2.6006", "ss_hot"]
    assert line_of(table, "bandwidth")[2:4] == ["1.675", "ff_cold"]
    assert line_of(table, "loop_correction")[2:4] == ["49.01", "ff_cold"]
    assert line_of(table, "ref_spur")[2:4] == ["-95.18", "ff_cold sample 6"]
    assert line_of(table, "lock_time")[4] == "model, extracted vco_core, schematic blocks"
    assert line_of(table, "logic_bench")[4] == "RTL around the model"


def test_further_figures(runs):
    table = tables.figure_table(runs[0], names=CORNERS)
    assert line_of(table, "|Kvco| at the lock point (MHz/V)") == [
        "|Kvco| at the lock point (MHz/V)", "70.2", "68.8", "66.4", "vco"]
    assert line_of(table, "correction over ten cycles, transistors / model (ps)")[1:4] == [
        "52.1 / 52.1", "53.5 / 50.3", "49.0 / 49.4"]
    assert line_of(table, "pump leakage with hold, at 125 C (nA)")[1:4] == [
        "-0.1662", "-0.1662", "-0.1660"]
    assert line_of(table, "output duty cycle, nominal (%)")[1:] == [
        "50.25", "49.08", "51.13", "gate"]


def test_drawn_tank(runs):
    table = tables.tank_table(runs[1])
    assert line_of(table, "lvs")[1] == "pass"
    assert line_of(table, "area (um²)")[1] == "108987"
    assert line_of(table, "tank_span at ss_hot (steps, at least 3)")[1] == "4.199"


def test_unmet_rows(runs):
    edit_values(runs[0], lambda lines: [line.replace("gate_pulse,ff_cold,48.16", "gate_pulse,ff_cold,39.5")
                                         for line in lines])
    table = tables.unmet_table(tables.judge(runs[0], PENDING))
    assert [cells[0] for cells in table[1:]] == ["gate_pulse", "flow_violations", "flow_setup", "flow_hold",
                                                    "flow_reset"]
    assert line_of(table, "gate_pulse") == ["gate_pulse", "≥ 40 % of period", "39.5", "ff_cold", "not met"]


def test_first_printed_line_counts(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("vco bench\nkvco_mhz_v = 70.2\nnote: kvco_mhz_v = 1\nkvco_mhz_v = 99\n")
    assert tables.printed(log, {"kvco_mhz_v"}) == {"kvco_mhz_v": 70.2}


# ------------------------------------------------------------------------------
# Worst of several figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("row, low, high, expected", [
    ({"max": 2.35}, 2.30, 2.31, 2.31),
    ({"min": 2.45}, 2.60, 2.61, 2.60),
    ({"min": 1.2, "max": 3.0}, 1.675, 2.228, 1.675),
    ({"min": 48, "max": 52}, 50.86, 48.778, 48.778),
])
def test_worst_in_both_orders(row, low, high, expected):
    records = [{"number": low, "where": "tt", "netlist": "configured"},
               {"number": high, "where": "ss_hot", "netlist": "configured"}]
    assert tables.worst(row, records)[0] == expected
    assert tables.worst(row, records[::-1])[0] == expected


def test_order_of_values_does_not_matter(runs):
    before = tables.judge(runs[0], PENDING)
    edit_values(runs[0], lambda lines: lines[:1] + lines[:0:-1])
    after = tables.judge(runs[0], PENDING)
    assert tables.corner_table(after, CORNERS) == tables.corner_table(before, CORNERS)
    assert tables.results_table(after) == tables.results_table(before)


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def test_markdown():
    assert tables.markdown([["figure", "tt"], ["|Kvco|", "70.2"]]) == (
        "| figure | tt |\n|---|---|\n| \\|Kvco\\| | 70.2 |")


def test_restructured():
    assert tables.restructured([["figure", "run"], ["|Kvco|", "`make x`, tank_"]]) == (
        ".. list-table::\n   :header-rows: 1\n\n"
        "   * - figure\n     - run\n"
        "   * - \\|Kvco\\|\n     - ``make x``, tank\\_")
    assert tables.inline("1. first") == "\\1. first"
    assert tables.inline("-95.18") == "-95.18"
    with pytest.raises(SystemExit, match="empty"):
        tables.inline(" ")


def test_datasheet_is_filled(runs, tmp_path):
    document = tmp_path / "datasheet.rst"
    shutil.copy(DATASHEET, document)
    datasheet.write(document, datasheet.parts(*runs, PENDING))
    text = document.read_text()
    assert "\n".join(["   * - tune_low", "     - ≤ 2.35 GHz", "     - 2.2705",
                      "     - 2.2458", "     - 2.3031"]) in text
    assert f"``signoff run signoff/llaclk.toml`` in ``{runs[0]}``, which ended SIGNOFF OPEN." in text
    assert "   * - crossing_duty_stretch\n     - stretch target only" in text
    assert "   * - ss_passives_low\n" in text

    # a second run replaces the parts instead of adding to them
    datasheet.write(document, datasheet.parts(*runs, PENDING))
    assert document.read_text() == text


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_values(runs):
    (runs[0] / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="values.csv is missing"):
        tables.judge(runs[0], PENDING)


@pytest.mark.parametrize("bad, message", [
    ("tune_low,tt,fast,GHz,configured", "no number"),
    ("tune_low,tt,nan,GHz,configured", "no number"),
    ("tune_low,tt", "garbled"),
    ("tune_low,tt,2.2,GHz,configured,extra", "garbled"),
])
def test_garbled_values(runs, bad, message):
    edit_values(runs[0], lambda lines: lines + [bad])
    with pytest.raises(SystemExit, match=message):
        tables.judge(runs[0], PENDING)


def test_row_missing_at_a_corner(runs):
    edit_values(runs[0], lambda lines: [line for line in lines if not line.startswith("tune_low,ss_hot,")])
    with pytest.raises(SystemExit, match="tune_low has no figure at ss_hot"):
        tables.corner_table(tables.judge(runs[0], PENDING), CORNERS)


def test_row_at_a_foreign_corner(runs):
    edit_values(runs[0], lambda lines: lines + ["power,ss_hot,8.1,mW,configured"])
    with pytest.raises(SystemExit, match="outside its corners"):
        tables.corner_table(tables.judge(runs[0], PENDING), CORNERS)


def test_missing_log(runs):
    shutil.rmtree(runs[0] / "spec" / "holdover" / "ss_hot_temp_125")
    with pytest.raises(SystemExit, match="no command.log of bench holdover at ss_hot"):
        tables.figure_table(runs[0], names=CORNERS)


@pytest.mark.parametrize("line, message", [
    ("kvco_mhz_v = fast", "no number"),
    ("kvco_mhz_v = nan", "no number"),
    ("kvco = 70.2", "prints no kvco_mhz_v"),
])
def test_garbled_log(runs, line, message):
    log = runs[0] / "spec" / "vco" / "ff_cold" / "command.log"
    log.write_text("\n".join(line if text.startswith("kvco_mhz_v") else text
                             for text in log.read_text().splitlines()) + "\n")
    with pytest.raises(SystemExit, match=message):
        tables.figure_table(runs[0], names=CORNERS)


def test_tank_without_lvs(runs):
    report = runs[1] / "report.json"
    report.write_text(report.read_text().replace('"lvs"', '"lvs_skipped"'))
    with pytest.raises(SystemExit, match="no lvs check"):
        tables.tank_table(runs[1])


def test_tank_report_missing(runs):
    (runs[1] / "report.json").unlink()
    with pytest.raises(SystemExit, match="report.json is missing"):
        tables.tank_table(runs[1])


def test_runs_swapped(runs):
    with pytest.raises(SystemExit, match="not of llaclk"):
        datasheet.parts(runs[1], runs[0], PENDING)


def test_pending_without_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("logic_flow    the flow is not built\nregister_interface\n")
    with pytest.raises(SystemExit, match="line 2 has a key and no reason"):
        tables.pending(pending)


def test_document_without_a_marker(runs, tmp_path):
    document = tmp_path / "datasheet.rst"
    text = DATASHEET.read_text().replace(".. end of generated: noise\n", "")
    document.write_text(text)
    with pytest.raises(SystemExit, match="generated: noise"):
        datasheet.write(document, datasheet.parts(*runs, PENDING))
    assert document.read_text() == text


def test_document_with_an_unknown_marker(runs, tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text(DATASHEET.read_text() + "\n.. generated: spare\n.. end of generated: spare\n")
    with pytest.raises(SystemExit, match="spare"):
        datasheet.write(document, datasheet.parts(*runs, PENDING))


# ------------------------------------------------------------------------------
# Bring-up lines of the logic bench
# ------------------------------------------------------------------------------

def test_bring_up_rows(runs):
    table = datasheet.bring_up_table(runs[0])
    assert table[1] == ["power up", "LLACLK_OK", "LLACLK_OK", "17 / 17", "1 / 1", "21 / 20", "agree"]
    assert table[2] == ["band override", "LLACLK_OK", "LLACLK_ERR_BAND_MOVED", "16 / 15", "1 / 1",
                        "6 / 5", "disagree"]


def test_bring_up_garbled_line(runs):
    log = runs[0] / "spec" / "logic" / "tt" / "command.log"
    log.write_text(log.read_text().replace("searches 1 lock 1 cal_fail 0 ref_lost 0 clk_dead 0 events 0x41",
                                           "searches one", 1))
    with pytest.raises(SystemExit, match="unreadable bring-up line"):
        datasheet.bring_up_table(runs[0])


def test_bring_up_missing(runs):
    log = runs[0] / "spec" / "logic" / "tt" / "command.log"
    log.write_text("failures = 0\n")
    with pytest.raises(SystemExit, match="no bring-up line"):
        datasheet.bring_up_table(runs[0])
    log.unlink()
    with pytest.raises(SystemExit, match="is missing"):
        datasheet.bring_up_table(runs[0])


def test_stretch_samples_at_tt_alone(runs):
    edit_values(runs[0], lambda lines: [line for line in lines
                                        if not (line.startswith("duty_stretch,")
                                                and not line.startswith("duty_stretch,tt "))])
    table = tables.corner_table(tables.judge(runs[0], PENDING), CORNERS)
    assert line_of(table, "duty_stretch")[3:5] == ["not run", "not run"]
    edit_values(runs[0], lambda lines: [line for line in lines if not line.startswith("gate_pulse,ss_hot")])
    with pytest.raises(SystemExit, match="gate_pulse has no figure at ss_hot"):
        tables.corner_table(tables.judge(runs[0], PENDING), CORNERS)
