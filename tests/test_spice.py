# ------------------------------------------------------------------------------
# test_spice.py  Tests of the ngspice runner and readers
# ------------------------------------------------------------------------------

import math
import os
import pathlib

import pytest

from llaclk import measure, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

def test_wrdata_columns_and_values():
    data = spice.read_wrdata(CASES / "rc_step.wrdata")
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"] == pytest.approx([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    assert data["v(out)"][2] == pytest.approx(0.632120559)
    assert data["v(in)"][0] == 0.0 and data["v(in)"][1] == 1.0


def test_wrdata_columns_not_swapped():
    data = spice.read_wrdata(CASES / "rc_step.wrdata")
    assert data["v(out)"][1] == 0.0
    assert data["v(in)"][1] == 1.0


@pytest.mark.parametrize("case", [
    "missing.wrdata",
    "empty.wrdata",
    "names_only.wrdata",
    "no_names.wrdata",
    "truncated.wrdata",
    "text_field.wrdata",
    "nan.wrdata",
    "time_backwards.wrdata",
    "time_repeated.wrdata",
])
def test_wrdata_garbled_fails(case):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / case)


def test_wrdata_other_scale_needs_its_name():
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata(CASES / "rc_step.wrdata", scale="v-sweep")


# ------------------------------------------------------------------------------
# read_measures
# ------------------------------------------------------------------------------

def test_measures_values_with_trailing_text():
    values = spice.read_measures(CASES / "measures.log.txt", ["tr", "vmax", "kvco"])
    assert values == {"tr": 6.935673e-10, "vmax": 9.936357e-01, "kvco": -9.12e7}


def test_measures_sign_kept_and_case_folded():
    values = spice.read_measures(CASES / "measures.log.txt", ["freq_vco", "KVCO"])
    assert values["freq_vco"] == 2.40125e9
    assert values["KVCO"] < 0.0


@pytest.mark.parametrize("case, name", [
    ("measure_failed.log.txt", "settle"),
    ("measure_stale.log.txt", "settle"),
    ("measure_word.log.txt", "tr"),
    ("measure_nan.log.txt", "tr"),
    ("measures.log.txt", "settle"),
    ("missing.log.txt", "tr"),
])
def test_measures_garbled_fails(case, name):
    with pytest.raises(spice.SpiceError):
        spice.read_measures(CASES / case, [name])


def test_measures_good_name_beside_failed_one():
    values = spice.read_measures(CASES / "measure_failed.log.txt", ["tr", "vmax"])
    assert values["tr"] == 6.935673e-10


# ------------------------------------------------------------------------------
# Log checks
# ------------------------------------------------------------------------------

def test_clean_log_passes():
    spice.check_log(CASES / "clean.log.txt")


@pytest.mark.parametrize("case", [
    "timestep.log.txt",
    "measure_failed.log.txt",
    "missing.log.txt",
])
def test_fatal_log_fails(case):
    with pytest.raises(spice.SpiceError):
        spice.check_log(CASES / case)


@pytest.mark.parametrize("sign", spice.FATAL_SIGNS)
def test_every_fatal_sign_caught(tmp_path, sign):
    log = tmp_path / "sign.log.txt"
    log.write_text(f"\nNo. of Data Rows : 10\n{sign}\n")
    with pytest.raises(spice.SpiceError):
        spice.check_log(log)


# ------------------------------------------------------------------------------
# Runs of ngspice
# ------------------------------------------------------------------------------

RC_DECK = """\
* rc step
vin in 0 pulse(0 1 1u 1n 1n 20u 40u)
rload in out 1k
cload out 0 1n
.option method=trap
.tran 5n 6u 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata rc.txt v(in) v(out)
.endc
.end
"""


def test_rc_time_constant(tmp_path):
    spice.run(RC_DECK, tmp_path, "rc")
    data = spice.read_wrdata(tmp_path / "rc.txt")

    start = measure.crossings(data["time"], data["v(in)"], 0.5)
    settled = measure.crossings(data["time"], data["v(out)"], 1.0 - math.exp(-1.0))
    assert start.size == 1 and settled.size == 1
    assert settled[0] - start[0] == pytest.approx(1e-6, rel=0.02)


def test_run_needs_single_thread(tmp_path):
    with pytest.raises(ValueError):
        spice.run(RC_DECK.replace("set num_threads=1", ""), tmp_path, "rc")
    with pytest.raises(ValueError):
        spice.run(RC_DECK.replace("num_threads=1", "num_threads=12"), tmp_path, "rc")
    assert not (tmp_path / "rc.sp").exists()


def test_run_missing_include_fails(tmp_path):
    deck = RC_DECK.replace("* rc step\n", "* rc step\n.include nokit_models.spice\n")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "rc")


def test_run_failed_measure_fails(tmp_path):
    deck = RC_DECK.replace(
        "wrdata rc.txt v(in) v(out)",
        "meas tran high when v(out)=2 rise=1")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "rc")


def test_run_without_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(RC_DECK, tmp_path, "rc", env={"PATH": str(tmp_path)})


# ------------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------------

def test_tt_header_loads_the_installed_kit():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = spice.tt_header(pdk_root)
    includes = [line.split(None, 1)[1] for line in header.splitlines()
                if line.startswith(".include")]
    assert len(includes) == len(spice.TT_LIBRARIES)
    assert all(pathlib.Path(path).is_file() for path in includes)
    assert includes[0].endswith("parameters_fet_tt.spice")
    assert includes[-1].endswith("res_typical__cap_typical__lin.spice")
    assert ".temp 27" in header and ".param vdd=1.8" in header


def test_tt_header_missing_kit_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.tt_header(tmp_path / "nokit")
