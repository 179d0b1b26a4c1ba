# ------------------------------------------------------------------------------
# bench.py  Sign-off environment and deck preamble for every bench
# ------------------------------------------------------------------------------

import atexit
import os
import pathlib
import resource
import sys
import time
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parents[2]
LEVELS = ROOT / "cells" / "levels"


class BenchError(Exception):
    """A bench that cannot run or cannot compute a figure."""


@dataclass(frozen=True)
class Corner:
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    name: str
    process: str
    vdd: float
    temp: float
    seed: int | None


def _number(name, value, kind=float):
    try:
        return kind(value)
    except ValueError as error:
        raise BenchError(f"{name}={value!r} is not a number") from error


def _seed():
    """Mismatch sample seed, None for a run without mismatch."""
    value = os.environ.get("SIGNOFF_SEED", "").strip()
    return _number("SIGNOFF_SEED", value, int) if value else None


def environment():
    """The corner that signoff set for this run.

    Every variable must be there, and the header and netlist must exist,
    because a bench run outside signoff would otherwise simulate the wrong
    models without saying so.
    """
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP")
    missing = [f"SIGNOFF_{name}" for name in names
               if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    value = {name: os.environ[f"SIGNOFF_{name}"] for name in names}

    for name in ("HEADER", "NETLIST"):
        if not pathlib.Path(value[name]).is_file():
            raise BenchError(f"SIGNOFF_{name} is no file: {value[name]}")

    folder = pathlib.Path(value["DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Corner(
        header=pathlib.Path(value["HEADER"]),
        netlist=pathlib.Path(value["NETLIST"]),
        folder=folder,
        name=value["CORNER"],
        process=value["PROCESS"],
        vdd=_number("SIGNOFF_VDD", value["VDD"]),
        temp=_number("SIGNOFF_TEMP", value["TEMP"]),
        seed=_seed(),
    )


def jobs(default=1):
    """Parallel ngspice runs a bench may start, from LLACLK_JOBS."""
    value = os.environ.get("LLACLK_JOBS", str(default))
    count = _number("LLACLK_JOBS", value, int) if value.strip() else default
    if count < 1:
        raise BenchError(f"LLACLK_JOBS must be at least 1, not {count}")
    return count


def preamble(corner, levels=(), klu=True):
    """Model header, cells, the named level netlists and trap integration.

    A deck that runs .noise must pass klu=False, because ngspice's KLU
    solver gives wrong noise there; Sparse 1.3 is ngspice's default.
    """
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    for level in levels:
        path = LEVELS / f"{level}.spice"
        if not path.is_file():
            raise BenchError(f"no level netlist {path}")
        lines.append(f".include {path}")
    lines.append(".option method=trap")
    if klu:
        lines.append(".option klu")
    return "\n".join(lines) + "\n"



def count_cpu(name, tool="ngspice"):
    """Print the core-seconds of the bench's finished child runs at exit.

    The line is the last one the bench writes to stderr, after its figures
    and on a failure too, so that the sign-off's CPU can be tabled by bench,
    corner and fault from the command logs. A run ended by a signal prints
    nothing, and the table then names its log as uncounted.
    """
    started = time.monotonic()

    def report():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        sys.stdout.flush()
        print(f"{name}: {tool} {usage.ru_utime + usage.ru_stime:.0f} core-seconds, "
              f"{time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)

    atexit.register(report)
