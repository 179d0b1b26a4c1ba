# ------------------------------------------------------------------------------
# bringup.py  ctypes binding of the C bring-up sequences
# ------------------------------------------------------------------------------

import ctypes
import pathlib
import shutil
import subprocess

from llaclk import registers

ROOT    = pathlib.Path(__file__).resolve().parents[2]
SOURCE  = ROOT / "sw" / "llaclk.c"
LIBRARY = "libllaclk.so"
CFLAGS  = ("-std=c11", "-O2", "-Wall", "-Wextra", "-Werror", "-fPIC", "-shared")
WORD    = 0xFFFFFFFF

REPORT_FIELDS = ("id_word", "ctrl_word", "status_word", "events_word", "count", "state",
                 "band", "searches", "band_before", "searches_before", "elapsed_us",
                 "flagged_us", "lock_us")

# Path of the built library, for a simulator process that loads it
LIBRARY_ENV = "LLACLK_LIBRARY"


class BringupError(Exception):
    """A library that cannot be built or loaded, or a target that answers
    outside the bus."""


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(folder):
    """Compile sw/llaclk.c into folder/libllaclk.so and return its path."""
    compiler = shutil.which("gcc")
    if compiler is None:
        raise BringupError("gcc is not on the path")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / LIBRARY
    command = [compiler, *CFLAGS, "-o", str(output), str(SOURCE)]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise BringupError(f"gcc ended with {result.returncode}: {result.stderr.strip()}")
    if not output.is_file():
        raise BringupError(f"gcc wrote no {output}")
    return output


# ------------------------------------------------------------------------------
# C types
# ------------------------------------------------------------------------------

READ      = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE     = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
DELAY     = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)
REFERENCE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_int)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("delay_us", DELAY),
                ("reference", REFERENCE), ("context", ctypes.c_void_p)]


class Report(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint32) for name in REPORT_FIELDS]


# ------------------------------------------------------------------------------
# Target calls
# ------------------------------------------------------------------------------

class Binding:
    """The bus of one C call around a target with read, write, delay_us and
    reference methods.

    An exception escaping a ctypes callback would only be printed, so the
    first one is kept and raised once the C call has returned. Every later
    callback returns at once, reads giving 0, so that the C code ends soon.
    """

    def __init__(self, target):
        self.target = target
        self.error = None
        callbacks = [READ(self._read), WRITE(self._write), DELAY(self._delay)]
        # A target without a reference switch leaves the pointer NULL.
        callbacks.append(REFERENCE(self._reference) if callable(getattr(target, "reference", None))
                         else REFERENCE())
        self.bus = Bus(*callbacks, None)

    def _call(self, method, *arguments):
        if self.error is not None:
            return None
        try:
            return method(*arguments)
        except BaseException as error:
            self.error = error
            return None

    def _read(self, _context, offset):
        value = self._call(self.target.read, offset)
        if self.error is not None:
            return 0
        if not isinstance(value, int) or not 0 <= value <= WORD:
            self.error = BringupError(f"read of 0x{offset:02X} gave {value!r}, not a 32-bit word")
            return 0
        return value

    def _write(self, _context, offset, value):
        self._call(self.target.write, offset, value)

    def _delay(self, _context, microseconds):
        self._call(self.target.delay_us, microseconds)

    def _reference(self, _context, on):
        self._call(self.target.reference, bool(on))


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

def _word(name, value):
    if not isinstance(value, int) or not 0 <= value <= WORD:
        raise ValueError(f"{name} {value!r} is not an unsigned 32-bit value")
    return value


class Library:
    """The four sequences of libllaclk.so, each returning a plain dict.

    The library is loaded with CDLL, which releases the GIL for each call,
    so a target may block in its methods on another thread, as a cocotb
    bridge does while the simulator runs the bus access.
    """

    def __init__(self, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise BringupError(f"no library {path}")
        self._dll = dll = ctypes.CDLL(str(path.resolve()))

        dll.llaclk_report_size.restype = ctypes.c_size_t
        dll.llaclk_report_size.argtypes = []
        size = dll.llaclk_report_size()
        if size != ctypes.sizeof(Report):
            raise BringupError(f"llaclk_report is {size} bytes in {path.name}, "
                               f"{ctypes.sizeof(Report)} in the binding")
        dll.llaclk_status_name.restype = ctypes.c_char_p
        dll.llaclk_status_name.argtypes = [ctypes.c_int]

        bus = ctypes.POINTER(Bus)
        report = ctypes.POINTER(Report)
        unsigned = ctypes.c_uint32
        signatures = {
            "llaclk_power_up":             [bus, unsigned, report],
            "llaclk_band_override":        [bus, unsigned, unsigned, report],
            "llaclk_reference_loss_drill": [bus, unsigned, unsigned, report],
            "llaclk_output_enable":        [bus, report],
        }
        for name, arguments in signatures.items():
            function = getattr(dll, name)
            function.argtypes = arguments
            function.restype = ctypes.c_int

    def status_name(self, code):
        name = self._dll.llaclk_status_name(code)
        if name is None:
            raise BringupError(f"status {code} is outside llaclk_status")
        return name.decode("ascii")

    # --------------------------------------------------------------------------
    # Sequences
    # --------------------------------------------------------------------------

    def power_up(self, target, timeout_us):
        return self._run("llaclk_power_up", target, _word("timeout_us", timeout_us))

    def band_override(self, target, code, timeout_us):
        return self._run("llaclk_band_override", target, _word("code", code),
                         _word("timeout_us", timeout_us))

    def reference_loss_drill(self, target, loss_us, timeout_us):
        return self._run("llaclk_reference_loss_drill", target, _word("loss_us", loss_us),
                         _word("timeout_us", timeout_us))

    def output_enable(self, target):
        return self._run("llaclk_output_enable", target)

    def _run(self, name, target, *arguments):
        binding = Binding(target)
        report = Report()
        code = getattr(self._dll, name)(ctypes.byref(binding.bus), *arguments,
                                        ctypes.byref(report))
        if binding.error is not None:
            raise binding.error
        return {"status": self.status_name(code),
                **{field: getattr(report, field) for field in REPORT_FIELDS}}


# ------------------------------------------------------------------------------
# Bring-up run
# ------------------------------------------------------------------------------

SEQUENCES   = ("power_up", "band_override", "reference_loss_drill", "output_enable")
POWER_UP_US = 40
RELOCK_US   = 20
LOSS_US     = 5


def override_code(band):
    """Code of the band override, the neighbour below the band searched."""
    return band - 1 if band > 0 else band + 1


def bring_up(library, target, reports=None):
    """The four sequences in order on one target; sequence name to report.

    reports, when given, is filled as each sequence returns, so the caller
    keeps the finished ones when a later sequence raises.
    """
    reports = {} if reports is None else reports
    reports["power_up"] = library.power_up(target, POWER_UP_US)
    code = override_code(reports["power_up"]["band"])
    reports["band_override"] = library.band_override(target, code, RELOCK_US)
    reports["reference_loss_drill"] = library.reference_loss_drill(target, LOSS_US, RELOCK_US)
    reports["output_enable"] = library.output_enable(target)
    return reports


# ------------------------------------------------------------------------------
# Agreement of two runs
# ------------------------------------------------------------------------------

STATUS_BITS  = {name: mask.bit_length() - 1 for name, mask in (
    ("lock", registers.STATUS_LOCK), ("cal_fail", registers.STATUS_CAL_FAIL),
    ("ref_lost", registers.STATUS_REF_LOST), ("clk_dead", registers.STATUS_CLK_DEAD))}
EQUAL_FIELDS = ("status", "state", "band", "searches", *STATUS_BITS, "events_word",
                "ctrl_word")
TIME_FIELDS  = ("elapsed_us", "flagged_us", "lock_us")
# two poll steps of the sequences
TIME_SLACK_US = 2


def figures(report):
    """The compared fields of one report, the STATUS bits taken from its word."""
    if not isinstance(report, dict):
        raise BringupError(f"report {report!r} is not a dict")
    if not isinstance(report.get("status"), str):
        raise BringupError(f"status {report.get('status')!r} is not a status name")
    values = {"status": report["status"]}
    for name in ("state", "band", "searches", "status_word", "events_word", "ctrl_word",
                 *TIME_FIELDS):
        value = report.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= WORD:
            raise BringupError(f"{name} {value!r} is not a 32-bit word")
        values[name] = value
    for name, bit in STATUS_BITS.items():
        values[name] = values["status_word"] >> bit & 1
    return values


def disagreement(first, second):
    """Names of the fields in which two reports of one sequence differ."""
    first, second = figures(first), figures(second)
    names = [name for name in EQUAL_FIELDS if first[name] != second[name]]
    names += [name for name in TIME_FIELDS if abs(first[name] - second[name]) > TIME_SLACK_US]
    return names


def compare(first, second, names=("first", "second")):
    """Each of SEQUENCES to what differs between two runs, empty where they
    agree. A sequence or field missing from either run is a difference."""
    out = {}
    for sequence in SEQUENCES:
        absent = [name for name, run in zip(names, (first, second)) if sequence not in run]
        if absent:
            out[sequence] = [f"no report from the {name} run" for name in absent]
            continue
        try:
            out[sequence] = disagreement(first[sequence], second[sequence])
        except BringupError as error:
            out[sequence] = [str(error)]
    return out


def describe(report):
    """One report's compared figures on one line."""
    try:
        values = figures(report)
    except BringupError as error:
        return f"unreadable ({error})"
    bits = " ".join(f"{name} {values[name]}" for name in STATUS_BITS)
    return (f"{values['status']} state {values['state']} band {values['band']}"
            f" searches {values['searches']} {bits} events 0x{values['events_word']:02X}"
            f" ctrl 0x{values['ctrl_word']:08X} elapsed {values['elapsed_us']}"
            f" flagged {values['flagged_us']} lock_us {values['lock_us']}")
