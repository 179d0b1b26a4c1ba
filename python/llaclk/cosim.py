# ------------------------------------------------------------------------------
# cosim.py  cocotb plant closing the loop around the control RTL
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
import os
import pathlib
import pickle
import sys

from llaclk import registers

ROOT    = pathlib.Path(__file__).resolve().parents[2]
RTL     = ROOT / "rtl"
TESTS   = ROOT / "tests" / "cocotb"
TOP     = "llaclk_control"
LOGIC   = "llaclk_logic"

# ------------------------------------------------------------------------------
# Plant settings
# ------------------------------------------------------------------------------

# RTL clock edges land one step after the inputs that they sample, so that
# hold, up and dn settle first. The model keeps exact times.
STEP_PS        = 1
PCLK_NS        = 20
# div3 holds its output high for one of its three input cycles.
DIVIDER_HIGH   = 8
OUTPUTS        = ("band", "preset", "arm", "lock", "div_rst")
MONITORED      = ("en", "state", "cal_fail", "ref_lost", "clk_dead", "count")
F_TARGET       = 2.40e9
# Nanosecond steps allowed for a netlist's reset to reach its outputs
RESET_STEPS    = 50
# APB response wait states and plant time allowed for one access
WAIT_LIMIT     = 16
ACCESS_TIME    = 1e-6
POLL_TIME      = 100e-9

PARAMETERS_ENV = "LLACLK_PARAMETERS"
CASES_ENV      = "LLACLK_CASES"
RESULTS_ENV    = "LLACLK_RESULTS"


class CosimError(Exception):
    """A cosimulation that cannot run or cannot give its result."""


# ------------------------------------------------------------------------------
# Parameters and results passed to the simulator process
# ------------------------------------------------------------------------------

def load_parameters(path=None):
    """model.Parameters from a measurement JSON file or a pickled object."""
    from llaclk import model

    path = pathlib.Path(path or os.environ.get(PARAMETERS_ENV, ""))
    if not path.is_file():
        raise CosimError(f"no parameters file {path}")
    if path.suffix == ".json":
        return model.Parameters.from_json(path)
    with open(path, "rb") as stream:
        parameters = pickle.load(stream)
    if not isinstance(parameters, model.Parameters):
        raise CosimError(f"{path} holds no model.Parameters")
    return parameters


def save_parameters(parameters, path):
    with open(path, "wb") as stream:
        pickle.dump(parameters, stream)


def record(name, **values):
    """Append one case result to the file that the bench reads."""
    path = os.environ.get(RESULTS_ENV)
    if not path:
        raise CosimError(f"{RESULTS_ENV} is not set")
    with open(path, "a", encoding="utf-8") as stream:
        stream.write(json.dumps({"case": name, **values}) + "\n")


def read_records(path):
    records = []
    if not pathlib.Path(path).is_file():
        return records
    with open(path, encoding="utf-8") as stream:
        for number, line in enumerate(stream, 1):
            try:
                records.append(json.loads(line))
            except json.JSONDecodeError as error:
                raise CosimError(f"{path} line {number}: {error}") from error
    return records


# ------------------------------------------------------------------------------
# Register map of llaclk_logic
# ------------------------------------------------------------------------------

# The offsets and fields are those of the register model.
ID, CTRL, CMD, STATUS, EVENTS, COUNT, COMPARE = registers.MAPPED
UNMAPPED    = tuple(range(COMPARE + 4, registers.ADDRESS_SPAN, 4))
RESET_WORDS = {ID: registers.ID_VALUE, CTRL: registers.CTRL_RESET, CMD: 0,
               STATUS: registers.STATUS_RESET, EVENTS: 0, COUNT: 0, COMPARE: 0}
NAMES       = {ID: "ID", CTRL: "CTRL", CMD: "CMD", STATUS: "STATUS",
               EVENTS: "EVENTS", COUNT: "COUNT", COMPARE: "COMPARE"}

ENABLE      = registers.CTRL_ENABLE
OUT_EN      = registers.CTRL_OUT_EN
OVERRIDE    = registers.CTRL_OVERRIDE
RELOCK      = registers.CMD_RELOCK
CTRL_MASK   = registers.CTRL_MASK
STATUS_MASK = (registers.STATE_MASK | registers.STATUS_LOCK | registers.STATUS_CAL_FAIL
               | registers.STATUS_REF_LOST | registers.STATUS_CLK_DEAD
               | registers.BAND_MASK | registers.SEARCHES_MASK)
EVENT_BITS  = {name: getattr(registers, f"EVENT_{name}").bit_length() - 1
               for name in ("LOCKED", "UNLOCKED", "HOLDOVER", "REF_LOST", "CAL_FAIL",
                            "CLK_DEAD", "SEARCH")}


def _word(word):
    if not isinstance(word, int) or isinstance(word, bool) or not 0 <= word < 1 << 32:
        raise CosimError(f"{word!r} is no 32-bit register word")
    return word


def control_word(enable=False, out_en=False, override=False, code=16):
    if not 0 <= code < 32:
        raise CosimError(f"band code {code} is outside 0 to 31")
    return (ENABLE * bool(enable) | OUT_EN * bool(out_en) | OVERRIDE * bool(override)
            | code << 8)


def status_fields(word):
    """STATUS word as its fields."""
    word = _word(word)

    def flag(mask):
        return int(bool(word & mask))

    return {"state": word & registers.STATE_MASK, "lock": flag(registers.STATUS_LOCK),
            "cal_fail": flag(registers.STATUS_CAL_FAIL),
            "ref_lost": flag(registers.STATUS_REF_LOST),
            "clk_dead": flag(registers.STATUS_CLK_DEAD),
            "band": (word & registers.BAND_MASK) >> registers.BAND_SHIFT,
            "searches": (word & registers.SEARCHES_MASK) >> registers.SEARCHES_SHIFT}


def event_names(word):
    """Names of the EVENTS bits set in word, in bit order."""
    word = _word(word)
    return [name for name, bit in EVENT_BITS.items() if word >> bit & 1]


def event_word(*names):
    unknown = [name for name in names if name not in EVENT_BITS]
    if unknown:
        raise CosimError(f"no event {', '.join(unknown)}")
    return sum(1 << EVENT_BITS[name] for name in set(names))


def compare_fields(word):
    """COMPARE word as (lower, upper) counts."""
    word = _word(word)
    return word & 0x3FF, word >> 16 & 0x3FF


def bus_value(text):
    """Integer of a signal's binary text, None when any bit is unknown."""
    text = str(text).strip()
    if not text:
        raise CosimError("empty signal value")
    if any(bit not in "01" for bit in text.lower()):
        if any(bit not in "01xzuw-" for bit in text.lower()):
            raise CosimError(f"{text!r} is no binary signal value")
        return None
    return int(text, 2)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def missing_edges(edges, period, removed, flagged):
    """Reference edges due after the last one before removed, up to flagged.

    None when nothing was flagged.
    """
    if flagged is None:
        return None
    before = [time for time in edges if time < removed]
    if not before:
        raise CosimError("no reference edge before the loss")
    return max(0, math.floor((flagged - max(before)) / period + 1e-9))


def worst_error(samples, start, stop, target=F_TARGET):
    """Largest |f - target| / target of the samples from start to stop."""
    values = [abs(sample.frequency - target) / target
              for sample in samples if start <= sample.time <= stop]
    if not values:
        raise CosimError(f"no loop samples from {start:.6g} to {stop:.6g} s")
    return max(values)


def restart_error(history, divider_edges, delay, after):
    """First clk_div edge of the restarted divider against its reference
    edge at the detector.

    history is [(time, value)] of div_rst. The release flop clears div_rst
    on a reference edge at ref_in, which reaches the detector delay later.
    """
    level = None
    release = None
    for time, value in history:
        if time >= after and level == 1 and value == 0:
            release = time
            break
        level = value
    if release is None:
        raise CosimError(f"div_rst does not fall after {after:.6g} s")
    later = [edge for edge in divider_edges if edge > release]
    if not later:
        raise CosimError(f"no clk_div edge after the release at {release:.6g} s")
    return min(later) - (release + delay)


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Sample:
    time: float
    frequency: float
    vtune: float


# ------------------------------------------------------------------------------
# APB master
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Response:
    data: int | None
    error: int | None
    text: str


class Bus:
    """APB master on pclk.

    Signals are driven on the falling edge, and the response is read before
    the rising edge that ends the access, which keeps every sample clear of
    the edge on which the slave's flops move.
    """

    def __init__(self, dut):
        self.dut = dut

    def idle(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0

    async def access(self, offset, write=False, data=0):
        from cocotb.triggers import FallingEdge, ReadOnly

        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.paddr.value = offset
        dut.pwrite.value = int(write)
        dut.pwdata.value = data if write else 0
        dut.psel.value = 1
        dut.penable.value = 0
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        for _ in range(WAIT_LIMIT):
            await ReadOnly()
            ready = bus_value(dut.pready.value)
            if ready is None:
                raise CosimError(f"pready unknown at offset {offset:#04x}")
            if ready:
                text = str(dut.prdata.value)
                response = Response(bus_value(text), bus_value(dut.pslverr.value), text)
                break
            await FallingEdge(dut.pclk)
        else:
            raise CosimError(f"no pready within {WAIT_LIMIT} cycles at offset {offset:#04x}")
        await FallingEdge(dut.pclk)
        self.idle()
        return response

    async def read(self, offset):
        response = await self.access(offset)
        if response.error != 0 or response.data is None:
            raise CosimError(f"read at {offset:#04x}: pslverr {response.error}, "
                             f"prdata {response.text}")
        return response.data

    async def write(self, offset, value):
        response = await self.access(offset, True, value)
        if response.error != 0:
            raise CosimError(f"write at {offset:#04x}: pslverr {response.error}")


class Plant:
    """Reference and clk_div edges into the RTL, its controls into the loop.

    loop is a model.Loop or anything with the same methods, started at the
    present simulation time or before. Reference edges fall at
    reference_phase + k / f_ref after that time unless removed.

    dut is llaclk_control or llaclk_logic. On llaclk_logic, enable goes
    through CTRL, en low holds the divider, and the controller's own outputs
    are read from inner (its instance in the RTL) when given, and otherwise
    not at all.
    """

    def __init__(self, dut, loop, f_ref=100e6, reference_phase=0.0, inner=None):
        self.dut = dut
        self.inner = inner
        self.bus = None
        self.loop = loop
        self.period = 1.0 / f_ref
        self.phase = self.now() + reference_phase
        self.gaps = []
        self.samples = []
        self.probe = None
        self.changes = []
        self.reference_edges = []
        self.extra_edges = []
        self.divider_edges = []
        self.extra = []

        self._edge = 1
        self._accessing = False
        self._divider_fall = None
        self._last_ps = -STEP_PS
        self._controls = {}
        self._clock = None
        self._handles = {}

    # --------------------------------------------------------------------------
    # Reference
    # --------------------------------------------------------------------------

    def remove_reference(self, start, stop=math.inf):
        self.gaps.append([start, stop])

    def restore_reference(self, time):
        for gap in self.gaps:
            if gap[1] == math.inf:
                gap[1] = time

    def present(self, time):
        return not any(start <= time < stop for start, stop in self.gaps)

    def next_reference(self):
        return self.phase + self._edge * self.period

    def add_reference(self, time):
        """One extra reference edge at time, between the regular ones."""
        if time <= self.now():
            raise CosimError(f"extra reference edge at {time:.6g} s is not ahead")
        self.extra.append(time)
        self.extra.sort()

    def shift_reference(self, offset):
        """Delay every later reference edge by offset, under one period.

        A delay moves no edge into the past and brings no two edges closer
        than a period, so it may come at any time.
        """
        if not 0.0 <= offset < self.period:
            raise CosimError(f"reference shift {offset:.6g} s is not within a period")
        self.phase += offset

    def sample_every(self, start, stop, step):
        """Extra loop samples, for peaks between the clock edges."""
        self.probe = [start, stop, step]

    # --------------------------------------------------------------------------
    # Drift
    # --------------------------------------------------------------------------

    def retune(self, time, tuning):
        """Replace the loop's tuning table at time, for tank drift."""
        loop = self.loop
        loop.controls(time)
        loop.parameters = dataclasses.replace(loop.parameters, tuning=tuning)
        # The loop reads a band's curve only when the band changes, so the
        # band moves away and back at the same instant.
        code = loop.code
        other = code + 1 if code < 31 else code - 1
        loop.controls(time, band=other)
        loop.controls(time, band=code)

    # --------------------------------------------------------------------------
    # RTL access
    # --------------------------------------------------------------------------

    def now(self):
        return sim_time()

    def _find(self):
        """Signals of OUTPUTS and MONITORED on the top, or else on inner."""
        self._handles = {}
        for name in OUTPUTS + MONITORED:
            for scope in (self.dut, self.inner):
                if scope is not None and hasattr(scope, name):
                    self._handles[name] = getattr(scope, name)
                    break
        missing = [name for name in OUTPUTS if name not in self._handles]
        if missing:
            raise CosimError(f"the top has no {', '.join(missing)}")

    def output(self, name):
        handle = self._handles.get(name)
        if handle is None:
            handle = getattr(self.dut, name)
        return int(handle.value)

    def _push_controls(self, time, names=OUTPUTS + MONITORED):
        """Pass changed outputs to the loop and note every change."""
        moved = []
        for name in names:
            if name not in self._handles:
                continue
            value = self.output(name)
            if self._controls.get(name) != value:
                self._controls[name] = value
                self.changes.append((time, name, value))
                moved.append(name)
        changed = {name: self._controls[name] for name in moved if name in OUTPUTS}

        # en low stops div_inbuf and the divider on transistors, so the
        # model's divider is held as div_rst holds it. A top without en
        # keeps its divider running.
        if "en" in moved or "div_rst" in moved:
            changed["div_rst"] = int(self._controls["div_rst"] or not self._controls.get("en", 1))
        if changed:
            self.loop.controls(max(time, self.loop.time), **changed)

    def history(self, name):
        """[(time, value)] of one output, from its first reading."""
        return [(time, value) for time, key, value in self.changes if key == name]

    def first(self, name, value, after=0.0):
        """Time at which name next took value after the given time, or None."""
        for time, key, new in self.changes:
            if key == name and new == value and time >= after:
                return time
        return None

    def _loop_inputs(self, time):
        loop = self.loop
        change = loop.next_change()
        if change is not None and change <= time:
            loop.controls(time)
        self.dut.hold.value = int(loop.hold)
        self.dut.up.value = int(loop.up)
        self.dut.dn.value = int(loop.dn)

    # --------------------------------------------------------------------------
    # Event loop
    # --------------------------------------------------------------------------

    def _events(self):
        events = [(self.next_reference(), "reference")]
        if self.extra:
            events.append((self.extra[0], "extra"))
        divider = self.loop.next_divider_edge()
        if divider is not None:
            events.append((divider, "divider"))
        if self._divider_fall is not None:
            events.append((self._divider_fall, "divider_fall"))
        if self.probe is not None:
            start, stop, step = self.probe
            if start < stop:
                events.append((max(start, self.loop.time), "probe"))
        return min(events)

    async def start(self):
        """Reset asserted, clocks idle low, pclk running, controls read."""
        from cocotb.clock import Clock
        from cocotb.triggers import Timer

        dut = self.dut
        self._find()
        dut.rst_n.value = 0
        if hasattr(dut, "psel"):
            self.bus = Bus(dut)
            self.bus.idle()
        else:
            dut.enable.value = 0
            dut.override.value = 0
            dut.code.value = 16
            dut.relock.value = 0
        dut.ref_in.value = 0
        dut.clk_div.value = 0
        dut.hold.value = 0
        dut.up.value = 0
        dut.dn.value = 0
        self._clock = Clock(dut.pclk, PCLK_NS, unit="ns")
        self._clock.start()
        await Timer(STEP_PS, unit="ps")

        # A netlist with cell delays takes some nanoseconds to pass rst_n on,
        # while the RTL has its outputs known at once and never waits here.
        for _ in range(RESET_STEPS):
            if all(bus_value(handle.value) is not None for handle in self._handles.values()):
                break
            await Timer(1, unit="ns")
        else:
            raise CosimError(f"outputs unknown {RESET_STEPS} ns into reset")
        self._controls = {}
        await self.sync()

    def stop(self):
        """pclk stopped, at the end of a case or to hold off the bus."""
        self._clock.stop()

    def resume(self):
        self._clock.start()

    async def sync(self):
        """Pass outputs that moved off a clock edge (rst_n, clk_dead) to the loop."""
        from cocotb.triggers import ReadOnly, Timer

        await ReadOnly()
        self._push_controls(self.now())
        await Timer(STEP_PS, unit="ps")
        self._last_ps = round(self.now() * 1e12) - STEP_PS

    async def run(self, duration=None, until=None, stop=None):
        """Run for duration seconds, or to time stop, or until until() holds.

        Returns True when until() ended the run. Every event ends with the
        outputs read, so a change that no clock edge made (reset, or the
        dead-clock release of div_rst) reaches the loop at the next event,
        within a reference period.
        """
        from cocotb.triggers import ReadOnly, Timer

        dut = self.dut
        if stop is None:
            stop = self.now() + duration
        await self.sync()

        while True:
            if until is not None and until():
                await Timer(STEP_PS, unit="ps")
                return True
            time, kind = self._events()
            now_ps = round(self.now() * 1e12)
            if time > stop:
                stop_ps = round(stop * 1e12)
                if stop_ps > now_ps:
                    await Timer(stop_ps - now_ps, unit="ps")
                else:
                    await Timer(STEP_PS, unit="ps")
                return False

            if kind == "probe":
                self.loop.controls(time)
                self.samples.append(Sample(time, self.loop.frequency, self.loop.vtune))
                self.probe[0] = time + self.probe[2]
                continue

            # inputs first, then the edge one step later
            target = max(math.ceil(time * 1e12 - 1e-3), self._last_ps + 2 * STEP_PS,
                         now_ps + STEP_PS)
            if not await self._wait(target - now_ps):
                continue
            if kind in ("reference", "extra"):
                dut.ref_in.value = 0
            else:
                self._loop_inputs(time)
            await Timer(STEP_PS, unit="ps")
            self._last_ps = target + STEP_PS

            # Only div_rst moves on a reference edge, and nothing on a falling
            # clk_div edge. Reading div_rst at every reference time, present
            # or not, also catches its release by clk_dead. en and the
            # controller's reset with it are read as en moves.
            if kind == "reference":
                self._edge += 1
                if self.present(time):
                    dut.ref_in.value = 1
                    self.loop.reference_edge(time)
                    self.reference_edges.append(time)
                await ReadOnly()
                self._push_controls(time, ("div_rst", "clk_dead"))
            elif kind == "extra":
                self.extra.pop(0)
                dut.ref_in.value = 1
                self.loop.reference_edge(time)
                self.extra_edges.append(time)
                await ReadOnly()
                self._push_controls(time, ("div_rst", "clk_dead"))
            elif kind == "divider":
                self.loop.divider_edge(time)
                self.divider_edges.append(time)
                dut.clk_div.value = 1
                self._divider_fall = time + DIVIDER_HIGH / self.loop.frequency
                self.samples.append(Sample(time, self.loop.frequency, self.loop.vtune))
                await ReadOnly()
                self._push_controls(time)
            else:
                dut.clk_div.value = 0
                self._divider_fall = None

    async def _wait(self, steps):
        """Wait steps picoseconds, or until en moves; False in the second case.

        en moves on a pclk edge of a CTRL write, between the loop's own
        events, and the divider stops and starts with it, so during a bus
        access its change reaches the loop at once.
        """
        from cocotb.triggers import First, ReadOnly, Timer, ValueChange

        timer = Timer(steps, unit="ps")
        if not self._accessing or "en" not in self._handles:
            await timer
            return True
        if await First(timer, ValueChange(self._handles["en"])) is timer:
            return True
        await ReadOnly()
        self._push_controls(self.now())
        return False

    # --------------------------------------------------------------------------
    # Helpers for the cases
    # --------------------------------------------------------------------------

    async def reset(self, enable=True):
        """rst_n pulsed low, then enable set; returns the time enable rose."""
        dut = self.dut
        if self.bus is None:
            dut.enable.value = 0
        dut.rst_n.value = 0
        await self.run(duration=50e-9)
        dut.rst_n.value = 1
        await self.run(duration=50e-9)
        if enable:
            await self.enable()
        return self.now()

    async def enable(self, on=True):
        """enable on llaclk_control, CTRL.ENABLE on llaclk_logic, the rest of
        CTRL kept."""
        if self.bus is None:
            self.dut.enable.value = int(on)
            return
        word = await self.read(CTRL)
        await self.write(CTRL, word & ~ENABLE | ENABLE * bool(on))

    def state(self):
        return self.output("state")

    # --------------------------------------------------------------------------
    # Register access, the plant running meanwhile
    # --------------------------------------------------------------------------

    async def call(self, access):
        """Run the plant until access(bus) has ended, and return its result."""
        import cocotb

        if self.bus is None:
            raise CosimError("the top has no APB port")
        task = cocotb.start_soon(access(self.bus))
        self._accessing = True
        try:
            await self.run(duration=ACCESS_TIME, until=task.done)
        finally:
            self._accessing = False
        if not task.done():
            task.cancel()
            raise CosimError(f"bus access still running after {1e9 * ACCESS_TIME:.0f} ns")
        return task.result()

    async def access(self, offset, write=False, data=0):
        return await self.call(lambda bus: bus.access(offset, write, data))

    async def read(self, offset):
        return await self.call(lambda bus: bus.read(offset))

    async def write(self, offset, value):
        await self.call(lambda bus: bus.write(offset, value))

    async def poll(self, offset, condition, duration):
        """Read offset every POLL_TIME until condition(word) holds; the last
        word read, or None when duration ran out first."""
        stop = self.now() + duration
        while True:
            word = await self.read(offset)
            if condition(word):
                return word
            if self.now() >= stop:
                return None
            await self.run(duration=POLL_TIME)


# ------------------------------------------------------------------------------
# Board for the C bring-up sequences
# ------------------------------------------------------------------------------

class Board:
    """The plant as the bus of the C bring-up code.

    The C code runs on a thread started with cocotb's bridge, and every
    method hands its work to the scheduler through resume, so the simulator
    never runs beside the C code and no handle is touched off its thread.
    """

    def __init__(self, plant):
        from cocotb.task import resume

        self.plant = plant
        self.read = resume(plant.read)
        self.write = resume(plant.write)
        self._run = resume(plant.run)
        self._switch = resume(self._reference)

    def delay_us(self, microseconds):
        self._run(duration=1e-6 * microseconds)

    def reference(self, on):
        self._switch(on)

    async def _reference(self, on):
        now = self.plant.now()
        if on:
            self.plant.restore_reference(now)
        else:
            self.plant.remove_reference(now)


# ------------------------------------------------------------------------------
# Cold start
# ------------------------------------------------------------------------------

COLD_LIMIT = 60e-6


def sim_time():
    from cocotb.utils import get_sim_time
    return get_sim_time("ps") * 1e-12


def make_loop(parameters, offset=0.0, code=16, vtune=None, vco_phase=0.0):
    """model.Loop at the present simulation time, the tank moved by offset steps."""
    from llaclk import model

    if offset:
        parameters = dataclasses.replace(parameters, tuning=parameters.tuning.shifted(offset))
    vtune = parameters.vmid if vtune is None else vtune
    return model.Loop(parameters, code, vtune, time=sim_time(), vco_phase=vco_phase)


async def cold_case(dut, parameters, offset, phase, limit=COLD_LIMIT):
    """One cold start; returns the plant and the enable-to-lock time or None."""
    # the filter starts discharged and the preset brings it up
    loop = make_loop(parameters, offset, vtune=0.0)
    plant = Plant(dut, loop, f_ref=parameters.f_ref,
                  reference_phase=phase / parameters.f_ref)
    await plant.start()
    enabled = await plant.reset()
    locked = await plant.run(duration=limit, until=lambda: plant.output("lock") == 1)
    plant.stop()
    return plant, (plant.now() - enabled if locked else None)


# ------------------------------------------------------------------------------
# Simulator runs
# ------------------------------------------------------------------------------

def build(folder, toplevel=TOP, sources=None, defines=None, includes=None):
    """Compile one top for Icarus once into folder.

    sources defaults to the RTL. A gate-level netlist is built by giving it
    with its cell models, and the defines and include folders they need.
    """
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = sorted(RTL.glob("*.sv")) if sources is None else list(sources)
    if not sources:
        raise CosimError(f"no sources for {toplevel}")
    absent = [str(path) for path in sources if not pathlib.Path(path).is_file()]
    if absent:
        raise CosimError(f"no source {', '.join(absent)}")
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=folder,
                 defines=defines or {}, includes=includes or [],
                 timescale=("1ns", "1ps"), always=True)
    return runner


def test(runner, module, folder, environment, testcase=None, toplevel=TOP):
    """Run one cocotb test module; return the results file of the cases."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "records.jsonl"
    if results.exists():
        results.unlink()
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT / "python"), str(TESTS)):
        if path not in sys.path:
            sys.path.insert(0, path)
    env = {RESULTS_ENV: str(results), **environment}
    log = folder / "sim.log"
    runner.test(test_module=module, hdl_toplevel=toplevel, test_dir=folder,
                build_dir=runner.build_dir, extra_env=env, testcase=testcase,
                results_xml=str(folder / "results.xml"), log_file=log)
    return results


def cold_start(parameters, offsets, phases, folder):
    """Cold start of the RTL around the model at each tank offset and phase.

    Returns one dict a case: offset (band steps), phase (of a reference
    period), lock_s (enable to lock plus parameters.startup, None when no
    lock came within the run), band and cal_fail.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = [{"offset": float(offset), "phase": float(phase)}
             for offset in offsets for phase in phases]
    save_parameters(parameters, folder / "parameters.pickle")
    (folder / "cases.json").write_text(json.dumps(cases), encoding="utf-8")

    runner = build(folder / "build")
    results = test(runner, "test_cold_start", folder / "run", {
        PARAMETERS_ENV: str(folder / "parameters.pickle"),
        CASES_ENV: str(folder / "cases.json")})

    found = {(r["offset"], r["phase"]): r for r in read_records(results)}
    missing = [case for case in cases if (case["offset"], case["phase"]) not in found]
    if missing:
        raise CosimError(f"cold start gave no result for {len(missing)} of "
                         f"{len(cases)} cases, see {folder / 'run' / 'sim.log'}")
    out = []
    for case in cases:
        r = found[(case["offset"], case["phase"])]
        lock = r["lock_s"]
        out.append({"offset": case["offset"], "phase": case["phase"],
                    "lock_s": None if lock is None else lock + parameters.startup,
                    "band": r["band"], "cal_fail": r["cal_fail"]})
    return out
