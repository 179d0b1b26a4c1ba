# ------------------------------------------------------------------------------
# spice.py  ngspice batch runs and result readers
# ------------------------------------------------------------------------------

import math
import pathlib
import re
import subprocess

import numpy


class SpiceError(Exception):
    """A simulation that failed, aborted or left unreadable results."""


# Log lines that mean the run cannot be trusted, matched without regard to case.
FATAL_SIGNS = (
    "Timestep too small",
    "simulation(s) aborted",
    "ERROR: fatal",
    "Error: measure",
    "failed!",
    "no simulations run",
    "Could not find include file",
    "could not find a valid modelname",
    "Unknown model",
    "singular matrix",
)

SINGLE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.MULTILINE)
MEASURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")
MEASURE_ERROR = re.compile(r"^\s*Error:\s*measure\s+([^\s:]+)", re.IGNORECASE)


# ------------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------------

# Typical-corner libraries under the PDK root, in load order
TT_LIBRARIES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)


def tt_header(pdk_root):
    """Model header for tt, 1.8 V, 27 C from the kit's combined libraries."""
    combined = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    lines = [
        "* tt",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for library in TT_LIBRARIES:
        path = combined / library
        if not path.is_file():
            raise SpiceError(f"kit library missing: {path}")
        lines.append(f".include {path}")
    lines += [".option seed=1", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Batch run
# ------------------------------------------------------------------------------

def run(deck, folder, name, env=None):
    """Run deck in ngspice batch mode inside folder and return the log path.

    env is the complete environment of the ngspice process (None inherits).
    """
    if not SINGLE_THREAD.search(deck):
        raise ValueError(f"{name}: deck lacks 'set num_threads=1'")

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    netlist.write_text(deck)
    if log.exists():
        log.unlink()

    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", log.name, netlist.name],
            cwd=folder,
            env=env,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
        )
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not installed or not on PATH") from error

    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}\n"
                         + result.stdout[-2000:])
    check_log(log)
    return log


def check_log(log):
    """Raise SpiceError on the first fatal sign in an ngspice log."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise SpiceError(f"no log {log}")

    text = log.read_text(errors="replace")
    lowered = text.lower()
    for sign in FATAL_SIGNS:
        position = lowered.find(sign.lower())
        if position >= 0:
            start = text.rfind("\n", 0, position) + 1
            end = text.find("\n", position)
            line = text[start:end if end >= 0 else None].strip()
            raise SpiceError(f"{sign!r} in {log}: {line}")


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The first column must be named scale and rise strictly.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"no wrdata file {path}")

    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if not lines:
        raise SpiceError(f"{path} is empty")

    names = lines[0].split()
    if names[0] != scale:
        raise SpiceError(f"{path}: first column is {names[0]!r}, not {scale!r}")
    if len(set(names)) != len(names):
        raise SpiceError(f"{path}: repeated column names {names}")
    if len(lines) < 2:
        raise SpiceError(f"{path} holds names but no data")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, "
                             f"expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise SpiceError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise SpiceError(f"{path}:{number}: value is not finite")
        rows.append(row)

    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0.0):
        raise SpiceError(f"{path}: {scale} is not strictly increasing")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Measures and printed values
# ------------------------------------------------------------------------------

def read_measures(log, names):
    """Return the last printed value of each name in an ngspice log.

    Names compare without case, as ngspice folds them to lower case.
    """
    log = pathlib.Path(log)
    if not log.is_file():
        raise SpiceError(f"no log {log}")

    wanted = {name.lower(): name for name in names}
    found = {}
    failed = set()
    for line in log.read_text(errors="replace").splitlines():
        error = MEASURE_ERROR.match(line)
        if error:
            failed.add(error.group(1).lower())
            continue
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in wanted:
            found[match.group(1).lower()] = match.group(2)

    values = {}
    for key, name in wanted.items():
        if key in failed:
            raise SpiceError(f"{log}: measure {name} failed")
        if key not in found:
            raise SpiceError(f"{log}: measure {name} not found")
        try:
            value = float(found[key])
        except ValueError as error:
            raise SpiceError(f"{log}: {name} = {found[key]!r}") from error
        if not math.isfinite(value):
            raise SpiceError(f"{log}: {name} = {found[key]!r}")
        values[name] = value
    return values
