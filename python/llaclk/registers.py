# ------------------------------------------------------------------------------
# registers.py  Register model of llaclk_logic around the loop
# ------------------------------------------------------------------------------

import collections
import math
from typing import NamedTuple

from llaclk import model

# ------------------------------------------------------------------------------
# Register map
# ------------------------------------------------------------------------------

ID              = 0x00
CTRL            = 0x04
CMD             = 0x08
STATUS          = 0x0C
EVENTS          = 0x10
COUNT           = 0x14
COMPARE         = 0x18
ADDRESS_SPAN    = 0x40
MAPPED          = (ID, CTRL, CMD, STATUS, EVENTS, COUNT, COMPARE)

ID_VALUE        = 0x11AC0100
CTRL_RESET      = 0x00001000
STATUS_RESET    = 0x00001000

CTRL_ENABLE     = 1 << 0
CTRL_OUT_EN     = 1 << 1
CTRL_OVERRIDE   = 1 << 2
CODE_SHIFT      = 8
CODE_MASK       = 0x1F << CODE_SHIFT
CTRL_MASK       = CTRL_ENABLE | CTRL_OUT_EN | CTRL_OVERRIDE | CODE_MASK

CMD_RELOCK      = 1 << 0

STATE_MASK      = 0x7
STATUS_LOCK     = 1 << 3
STATUS_CAL_FAIL = 1 << 4
STATUS_REF_LOST = 1 << 5
STATUS_CLK_DEAD = 1 << 6
BAND_SHIFT      = 8
BAND_MASK       = 0x1F << BAND_SHIFT
SEARCHES_SHIFT  = 16
SEARCHES_MASK   = 0xF << SEARCHES_SHIFT

EVENT_LOCKED    = 1 << 0
EVENT_UNLOCKED  = 1 << 1
EVENT_HOLDOVER  = 1 << 2
EVENT_REF_LOST  = 1 << 3
EVENT_CAL_FAIL  = 1 << 4
EVENT_CLK_DEAD  = 1 << 5
EVENT_SEARCH    = 1 << 6
EVENTS_MASK     = 0x7F

COUNT_MASK      = 0x3FF
UPPER_SHIFT     = 16

RESET, SETTLE, SEARCH, ACQUIRE, LOCKED, HOLDOVER = range(6)

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

PCLK_PERIOD     = 20e-9
ACCESS_TIME     = 2 * PCLK_PERIOD
# The status handshake takes about two clk_div and two pclk cycles from the
# clk_div edge that captures a snapshot to the pclk register that shows it.
STATUS_DELAY    = 60e-9
DEAD_TIME       = 20e-6
DIVIDER_HIGH    = 8             # VCO cycles of clk_div high, as div3 gives
REFERENCE_PHASE = 0.37          # first reference edge, in periods after reset

# ------------------------------------------------------------------------------
# Controller settings, as the sequencer's parameters
# ------------------------------------------------------------------------------

SETTLE_CYCLES   = 128
STEP_CYCLES     = 10
WINDOW_EDGES    = 256
LOCK_WINDOW     = 1
REACH_COUNTS    = 3
ACQUIRE_WINDOWS = 8
PHASE_CYCLES    = 384
RETURN_EDGES    = 32
DRIFT_WINDOWS   = 4
BAND_START      = 16
BAND_LAST       = 31
SEARCHES_LIMIT  = 15
COUNT_LIMIT     = 1023

IDLE, ARMED, RUN = range(3)
SEARCHED, NEIGHBOUR, FAILED, OVERRIDE = range(4)
FINAL_BIT = 7


class RegisterError(ValueError):
    """An access that llaclk_logic has no meaning for."""


class BusError(RegisterError):
    """An APB access to an unmapped offset, which the slave answers with pslverr."""


def _distance(count):
    return abs(count - WINDOW_EDGES)


# ------------------------------------------------------------------------------
# Controller
# ------------------------------------------------------------------------------

class Cycle(NamedTuple):
    """What the states see at one clk_div edge."""
    empty:     bool
    missing:   bool
    hold:      bool
    up_late:   bool
    realigned: bool
    result:    int | None
    lag:       int
    ready:     bool


class Controller:
    """The sequencer at the level of its states, flags and counts.

    clock() is called on every clk_div edge with the reference edges, the
    detector's outputs and the pclk controls as the synchronisers pass them.
    ENABLE low holds the controller in reset, so a new one stands for it.
    """

    def __init__(self):
        self.state = RESET
        self.band = BAND_START
        self.preset = True
        self.arm = False
        self.lock = False
        self.realign = False
        self.cal_fail = False
        self.ref_lost = False
        self.count = 0
        self.lower = 0
        self.upper = 0
        self.searches = 0
        self.events = 0

        # reference monitor
        self._gap = 0
        self._suspect = False
        self._present = 0

        # count window and phase condition
        self._window = IDLE
        self._cycles = 0
        self._edges = 0
        self._lag = 0
        self._clean = 0

        # sequence
        self._timer = 0
        self._measuring = False
        self._bit = 4
        self._measure_upper = False
        self._lower_count = 0
        self._upper_count = 0
        self._windows = 0
        self._last_good = False
        self._realigning = False
        self._clean_hold = False
        self._slow = False
        self._drift_left = 0
        self._attempt = SEARCHED
        self._retry = False
        self._resume = False
        self._searched_code = BAND_START
        self._neighbour_code = BAND_START

    # --------------------------------------------------------------------------
    # One clk_div edge
    # --------------------------------------------------------------------------

    def clock(self, steps, hold, late, up_late, realigned, override, code, relock):
        before = (self.state, self.lock, self.cal_fail, self.ref_lost)

        # Missing reference edge
        # In lock every cycle carries one edge. Elsewhere clk_div may run
        # faster than the reference, so two empty cycles in a row are needed,
        # or an empty cycle with a late detector pulse followed by a clean one.
        empty = steps == 0
        missing = empty and (self.lock or self._gap != 0) or (self._suspect and not late)
        self._gap = min(self._gap + 1, 3) if empty else 0
        self._suspect = self.arm and empty and late

        result, lag = self._count(steps, empty, missing, up_late)
        ready = (result is not None and _distance(result) <= LOCK_WINDOW
                 and self._last_good and self._clean >= PHASE_CYCLES)
        self._clean = 0 if not self.arm or late else min(self._clean + 1, COUNT_LIMIT)

        # Reference presence
        if missing:
            self.ref_lost = True
            self._present = 0
        elif self._present < RETURN_EDGES:
            self._present += steps
        else:
            self.ref_lost = False

        cycle = Cycle(empty, missing, hold, up_late, realigned, result, lag, ready)
        state = self.state
        if state == RESET:
            self._in_reset()
        elif state == SETTLE:
            self._in_settle(override, code)
        elif state == SEARCH:
            self._in_search(cycle)
        elif state == ACQUIRE:
            self._in_acquire(cycle)
        elif state == LOCKED:
            self._in_locked(cycle)
        else:
            self._in_holdover(cycle)

        if relock and state != RESET:
            self._restart()

        self._note_events(before)

    def _note_events(self, before):
        state, lock, cal_fail, ref_lost = before
        events = 0
        if self.lock and not lock:
            events |= EVENT_LOCKED
        if lock and not self.lock:
            events |= EVENT_UNLOCKED
        if self.state == HOLDOVER and state != HOLDOVER:
            events |= EVENT_HOLDOVER
        if self.ref_lost and not ref_lost:
            events |= EVENT_REF_LOST
        if self.cal_fail and not cal_fail:
            events |= EVENT_CAL_FAIL
        if self.state == SEARCH and state != SEARCH:
            events |= EVENT_SEARCH
            self.searches = min(self.searches + 1, SEARCHES_LIMIT)
        if self.state == RESET:
            self.searches = 0
        self.events = events

    # --------------------------------------------------------------------------
    # Count window
    # --------------------------------------------------------------------------

    def _count(self, steps, empty, missing, up_late):
        """The count of a window that closes on this edge, or None, and the
        cycles of that window with the VCO behind."""
        running = self._window == RUN
        done = running and not missing and self._edges + steps >= WINDOW_EDGES
        result = min(self._cycles + 1, COUNT_LIMIT) if done else None
        lag = self._lag

        # A window that loses a reference edge starts again once the
        # reference is back. Windows run back to back.
        if self._window == ARMED:
            if not (empty or missing or self.ref_lost):
                self._window = RUN
                self._cycles = 0
                self._edges = 0
        elif running:
            if missing:
                self._window = ARMED
            elif done:
                self._cycles = 0
                self._edges += steps - WINDOW_EDGES
                self.count = result
            else:
                self._cycles = min(self._cycles + 1, COUNT_LIMIT)
                self._edges += steps

        if not running or done:
            self._lag = 0
        elif up_late:
            self._lag += 1
        return result, lag

    # --------------------------------------------------------------------------
    # Transitions
    # --------------------------------------------------------------------------

    def _settle(self):
        self.state = SETTLE
        self._timer = SETTLE_CYCLES - 1
        self.preset = True
        self.arm = False
        self._window = IDLE

    def _acquire(self):
        self.state = ACQUIRE
        self.preset = False
        self.arm = True
        self._window = ARMED
        self._windows = 0
        self._last_good = False

    def _holdover(self, cycle):
        self.state = HOLDOVER
        self.arm = False
        self.lock = False
        self._window = IDLE
        self._realigning = False
        self._present = 0
        self._clean_hold = cycle.hold and not cycle.empty
        self._slow = cycle.up_late

    def _restart(self):
        """RELOCK: a fresh attempt from SETTLE without passing RESET."""
        self._settle()
        self.band = BAND_START
        self.lock = False
        self.realign = False
        self.cal_fail = False
        self._realigning = False
        self._attempt = SEARCHED
        self._retry = False
        self._resume = False
        self._drift_left = 0

    def _to_reset(self):
        self.state = RESET
        self.band = BAND_START
        self.preset = True
        self.arm = False
        self.lock = False
        self.realign = False
        self._window = IDLE
        self._resume = False
        self._drift_left = 0

    # --------------------------------------------------------------------------
    # States
    # --------------------------------------------------------------------------

    def _in_reset(self):
        self._to_reset()
        self.cal_fail = False
        self._attempt = SEARCHED
        self._retry = False
        self.state = SETTLE
        self._timer = SETTLE_CYCLES - 1

    def _in_settle(self, override, code):
        if self._timer:
            self._timer -= 1
        elif self._resume:
            self._resume = False
            self._acquire()
        elif override:
            self.band = code
            self._attempt = OVERRIDE
            self._acquire()
        else:
            self.state = SEARCH
            self._timer = 0 if self.band == BAND_START else STEP_CYCLES - 1
            self.band = BAND_START
            self._bit = 4
            self._measure_upper = False
            self._measuring = False

    def _in_search(self, cycle):
        if not self._measuring:
            if self._timer:
                self._timer -= 1
            else:
                self._measuring = True
                self._window = ARMED
            return
        result = cycle.result
        if result is None:
            return

        self._window = IDLE
        self._measuring = False
        self._timer = STEP_CYCLES - 1
        fast = result > WINDOW_EDGES
        mask = 1 << self._bit if self._bit != FINAL_BIT else 0
        kept = self.band if fast else self.band & ~mask

        if self._bit == FINAL_BIT:
            # Final comparison with the neighbour, the nearer count kept. A
            # tie across the target keeps the slow code.
            if self._measure_upper:
                lower, upper, lower_code = self._lower_count, result, self.band - 1
            else:
                lower, upper, lower_code = result, self._upper_count, self.band
            keep_lower = (_distance(lower) < _distance(upper)
                          or (_distance(lower) == _distance(upper) and lower < WINDOW_EDGES))
            best = lower_code if keep_lower else lower_code + 1
            best_count = lower if keep_lower else upper
            self.lower, self.upper = lower, upper
            tried = self._retry and best in (self._searched_code, self._neighbour_code)
            self._end_search(best, _distance(best_count) > REACH_COUNTS or tried)
        elif self._bit:
            self._bit -= 1
            self.band = kept | (mask >> 1)
        elif fast and self.band == BAND_LAST:
            tried = self._retry and self.band in (self._searched_code, self._neighbour_code)
            self._end_search(self.band, _distance(result) > REACH_COUNTS or tried)
        else:
            self._bit = FINAL_BIT
            if fast:
                self._lower_count = result
                self._measure_upper = True
                self.band += 1
            else:
                self._upper_count = result
                self._measure_upper = False
                self.band = kept

    def _end_search(self, code, failed):
        self.band = code
        self._searched_code = code
        if failed:
            self.cal_fail = True
            self._attempt = FAILED
        else:
            self._attempt = SEARCHED
        self._acquire()

    def _in_acquire(self, cycle):
        if cycle.hold or cycle.missing:
            self._holdover(cycle)
            return
        if cycle.result is None:
            return

        self._windows += 1
        self._last_good = _distance(cycle.result) <= LOCK_WINDOW
        if cycle.ready:
            self.state = LOCKED
            self.lock = True
            self._retry = False
            self._searched_code = self.band
            if self._attempt == NEIGHBOUR:
                self._attempt = SEARCHED
            return
        if self._windows < ACQUIRE_WINDOWS:
            return

        # ACQUIRE timeout
        # The first steps one band toward the error and acquires there after
        # a preset, the second searches again, and a search that returns a
        # tried code or a step past the bank ends in cal_fail. An override
        # keeps trying on its code.
        self._windows = 0
        self._last_good = False
        self._window = ARMED
        self._drift_left = 0
        # Within the lock window the detector's sign over the window gives
        # the direction, because a loop pinned at the pump's limit still
        # counts within it.
        if _distance(cycle.result) <= LOCK_WINDOW:
            slow = cycle.lag >= WINDOW_EDGES // 2
        else:
            slow = cycle.result < WINDOW_EDGES
        neighbour = self.band - 1 if slow else self.band + 1
        if self._attempt == SEARCHED and 0 <= neighbour <= BAND_LAST:
            self._settle()
            self.band = neighbour
            self._neighbour_code = neighbour
            self._attempt = NEIGHBOUR
            self._resume = True
        elif self._attempt == NEIGHBOUR:
            self._settle()
            self._retry = True
        elif self._attempt != OVERRIDE:
            self.cal_fail = True
            self._attempt = FAILED

    def _in_locked(self, cycle):
        if cycle.hold or cycle.missing:
            self._holdover(cycle)
        elif cycle.result is not None:
            if _distance(cycle.result) > LOCK_WINDOW:
                self.state = ACQUIRE
                self.lock = False
                self._windows = 0
                self._last_good = False
            elif self._drift_left:
                self._drift_left -= 1

    def _in_holdover(self, cycle):
        if cycle.empty:
            self._clean_hold = False

        if not self._realigning:
            if self._present >= RETURN_EDGES and not cycle.missing and not cycle.realigned:
                if self._clean_hold and self._drift_left and self._attempt != OVERRIDE:
                    # Hold again soon after a relock with every edge present:
                    # the tank has drifted beyond the varactor, so step and
                    # search again.
                    self._drift_left = 0
                    self._retry = False
                    self.band = (max(self.band - 1, 0) if self._slow
                                 else min(self.band + 1, BAND_LAST))
                    self.state = SETTLE
                    self._timer = SETTLE_CYCLES - 1
                    self.preset = True
                else:
                    if self._clean_hold:
                        self._drift_left = DRIFT_WINDOWS
                    self.realign = True
                    self._realigning = True
        elif cycle.missing:
            self.realign = False
            self._realigning = False
        elif cycle.realigned:
            # The restarted divider has given its first edges, so the
            # detector starts from a clean edge pair.
            self.realign = False
            self._realigning = False
            self._acquire()

    # --------------------------------------------------------------------------
    # Status words
    # --------------------------------------------------------------------------

    def status(self):
        return (self.state | self.lock << 3 | self.cal_fail << 4 | self.ref_lost << 5
                | self.band << BAND_SHIFT | self.searches << SEARCHES_SHIFT)

    def compare(self):
        return self.lower | self.upper << UPPER_SHIFT


# ------------------------------------------------------------------------------
# Logic around the loop
# ------------------------------------------------------------------------------

DIVIDER, FALL, REFERENCE, DEAD = range(4)


class Transfer(NamedTuple):
    time:    float
    status:  int
    events:  int
    count:   int
    compare: int


class Logic:
    """llaclk_logic at its registers, closed through the loop model.

    The model starts at the release of rst_n, with the filter discharged
    unless a loop is given, and the reference running. Each read or write is
    one APB access of two pclk cycles. The core and bias are taken as
    running from the start, but the divider runs only while ENABLE is set,
    as en stops it, and starts as after a release of div_rst.
    """

    def __init__(self, parameters, loop=None, reference_phase=REFERENCE_PHASE):
        self.parameters = parameters
        self.period = 1.0 / parameters.f_ref
        self.time = 0.0
        self.loop = loop if loop is not None else model.Loop(parameters, BAND_START, 0.0)
        self.controller = Controller()

        # pclk side
        self.ctrl = CTRL_RESET
        self.clk_dead = False
        self._events = 0
        self._shown = Transfer(0.0, STATUS_RESET, 0, 0, 0)
        self._transfers = collections.deque()
        self._crossing = collections.deque()
        self._enabled_at = None

        # controls as the clk_div side has them
        self._override = False
        self._code = BAND_START
        self._previous_edge = -math.inf

        # reference and its prescaler
        self._reference_on = True
        self._first_reference = reference_phase * self.period
        self._reference_index = 0
        self._edges = collections.deque()
        self._request_meta = False
        self._request = False
        self.div_rst = False
        self.realigned = False
        self._realigned_sync = [False, False]
        self._held = False

        # clk_div edges and the samples taken on them
        self._fall = None
        self._samples = collections.deque()
        self._last_beat = 0.0

        self._outputs = {}
        self._push(self.time)
        self._hold_divider(self.time)

    # --------------------------------------------------------------------------
    # Bus
    # --------------------------------------------------------------------------

    def read(self, offset):
        offset = self._address(offset)
        self._run(self.time + ACCESS_TIME)
        if offset == ID:
            return ID_VALUE
        if offset == CTRL:
            return self.ctrl
        if offset == STATUS:
            return self._shown.status | (STATUS_CLK_DEAD if self.clk_dead else 0)
        if offset == EVENTS:
            return self._events
        if offset == COUNT:
            return self._shown.count
        if offset == COMPARE:
            return self._shown.compare
        # CMD reads 0
        return 0

    def write(self, offset, value):
        offset = self._address(offset)
        if not isinstance(value, int) or not 0 <= value <= 0xFFFFFFFF:
            raise RegisterError(f"write value {value!r} is not a 32-bit word")
        # An event that arrives in the cycle of its clear stays.
        self._run(self.time + ACCESS_TIME - PCLK_PERIOD)
        if offset == EVENTS:
            self._events &= ~value
        self._run(self.time + PCLK_PERIOD)
        if offset == CTRL:
            self._write_ctrl(value & CTRL_MASK)
        elif offset == CMD and value & CMD_RELOCK and self.ctrl & CTRL_ENABLE:
            self._crossing.append((self.time, "relock", True))

    def delay_us(self, microseconds):
        if not isinstance(microseconds, int) or microseconds < 0:
            raise RegisterError(f"delay {microseconds!r} us is not a count of microseconds")
        self._run(self.time + 1e-6 * microseconds)

    def reference(self, on):
        """Board control of ref_in: edges stop or resume on their own grid."""
        self._reference_on = bool(on)

    def _address(self, offset):
        if not isinstance(offset, int) or not 0 <= offset < ADDRESS_SPAN:
            raise RegisterError(f"offset {offset!r} is outside the 6-bit APB address")
        # paddr[1:0] is ignored
        offset &= ~0x3
        if offset not in MAPPED:
            self._run(self.time + ACCESS_TIME)
            raise BusError(f"offset 0x{offset:02X} is unmapped")
        return offset

    def _write_ctrl(self, value):
        rose = value & CTRL_ENABLE and not self.ctrl & CTRL_ENABLE
        fell = self.ctrl & CTRL_ENABLE and not value & CTRL_ENABLE
        self.ctrl = value
        if rose:
            self._enabled_at = self.time
        elif not value & CTRL_ENABLE:
            self._enabled_at = None
            self.clk_dead = False
        if fell:
            self._disable()
        self._hold_divider(self.time)
        self._crossing.append((self.time, "ctrl", value))

    def _disable(self):
        """The clk_div side held in reset at once: snapshots and requests not
        yet across are lost, STATUS reads its reset value, and a LOCK that it
        showed is reported as UNLOCKED."""
        if self._shown.status & STATUS_LOCK:
            self._events |= EVENT_UNLOCKED
        self.controller = Controller()
        self._shown = Transfer(self.time, STATUS_RESET, 0, 0, 0)
        self._transfers.clear()
        self._crossing.clear()
        self._samples.clear()
        self._edges.clear()
        self._fall = None
        self._realigned_sync = [False, False]
        self._push(self.time)

    # --------------------------------------------------------------------------
    # Outputs
    # --------------------------------------------------------------------------

    @property
    def out_en(self):
        return bool(self.ctrl & CTRL_OUT_EN)

    @property
    def state(self):
        return self.controller.state

    @property
    def band(self):
        return self.controller.band

    def _push(self, time):
        """Pass the controller's changed outputs to the loop."""
        c = self.controller
        outputs = {"band": c.band, "preset": c.preset, "arm": c.arm, "lock": c.lock}
        changed = {name: value for name, value in outputs.items()
                   if self._outputs.get(name) != value}
        if changed:
            self._outputs.update(changed)
            self.loop.controls(max(time, self.loop.time), **changed)

    def _divider_reset(self, time, level):
        self.div_rst = level
        self._hold_divider(time)

    def _hold_divider(self, time):
        """The loop's divider stopped by div_rst or by ENABLE low."""
        held = self.div_rst or not self.ctrl & CTRL_ENABLE
        if held != self._held:
            self._held = held
            self.loop.controls(max(time, self.loop.time), div_rst=held)

    # --------------------------------------------------------------------------
    # Events
    # --------------------------------------------------------------------------

    def _run(self, stop):
        # Events at one time take the order of the kinds, as the plant has it.
        while True:
            events = [(self.loop.next_divider_edge(), DIVIDER), (self._fall, FALL),
                      (self._first_reference + self._reference_index * self.period, REFERENCE),
                      (self._dead_time(), DEAD)]
            time, kind = min(event for event in events if event[0] is not None)
            if time > stop:
                break
            if kind == DIVIDER:
                self._divider_edge(time)
            elif kind == FALL:
                self._divider_fall(time)
            elif kind == REFERENCE:
                self._reference_edge(time)
            else:
                self._clock_dead(time)
        self.time = stop
        self._collect()

    def _loop_inputs(self, time):
        """The loop's hold, up and dn brought up to time."""
        change = self.loop.next_change()
        if change is not None and change <= time:
            self.loop.controls(time)

    def _reference_edge(self, time):
        self._reference_index += 1
        if not self._reference_on:
            return
        self.loop.reference_edge(time)
        # The clk_div side counts no edge while ENABLE holds it in reset.
        if self.ctrl & CTRL_ENABLE:
            self._edges.append(time)
        if self.clk_dead:
            return

        # Divider realignment
        # div_rst stops clk_div, so only a reference edge ends the pause.
        request = self._request
        self._request = self._request_meta
        self._request_meta = self.controller.realign
        if self.div_rst:
            self._divider_reset(time, False)
            self.realigned = True
        elif request and not self.realigned:
            self._divider_reset(time, True)
        elif not request:
            self.realigned = False

    def _divider_fall(self, time):
        """hold, the detector pulses and the reference count sampled on the
        falling edge."""
        self._fall = None
        self._loop_inputs(time)
        steps = 0
        while self._edges and self._edges[0] <= time:
            self._edges.popleft()
            steps += 1
        # The prescaler's Gray count has two bits, so four edges between two
        # samples read as none.
        self._samples[-1].update(steps=steps % 4, hold=self.loop.hold,
                                 late=self.loop.up or self.loop.dn)

    def _divider_edge(self, time):
        loop = self.loop
        self._loop_inputs(time)
        up = loop.up
        loop.divider_edge(time)
        self._fall = time + DIVIDER_HIGH / loop.frequency
        self._last_beat = time
        self.clk_dead = False

        # Each edge sees the samples of two edges before, through the
        # synchronisers, and the controller leaves reset on the third edge.
        sample = self._samples.popleft() if len(self._samples) == 2 else None
        self._samples.append({"up": up})
        if sample is None:
            return

        # pclk writes made before the previous edge have passed two flops
        relock = False
        while self._crossing and self._crossing[0][0] <= self._previous_edge:
            _, kind, value = self._crossing.popleft()
            if kind == "ctrl":
                self._override = bool(value & CTRL_OVERRIDE)
                self._code = (value & CODE_MASK) >> CODE_SHIFT
            else:
                relock = True
        self._previous_edge = time

        realigned = self._realigned_sync[1]
        self._realigned_sync = [self.realigned, self._realigned_sync[0]]

        c = self.controller
        c.clock(sample["steps"], sample["hold"], sample["late"], sample["up"], realigned,
                self._override, self._code, relock)
        self._push(time)
        self._transfers.append(Transfer(time, c.status(), c.events, c.count, c.compare()))

    def _dead_time(self):
        if self._enabled_at is None or self.clk_dead:
            return None
        return max(self._last_beat, self._enabled_at) + DEAD_TIME

    def _clock_dead(self, time):
        """The pclk monitor flags clk_div dead and releases the divider hold."""
        self.clk_dead = True
        self._events |= EVENT_CLK_DEAD
        self._request_meta = self._request = False
        self.realigned = False
        self._divider_reset(time, False)

    def _collect(self):
        """Status snapshots that have crossed to pclk by now."""
        limit = self.time - STATUS_DELAY
        while self._transfers and self._transfers[0].time <= limit:
            self._shown = self._transfers.popleft()
            self._events |= self._shown.events
