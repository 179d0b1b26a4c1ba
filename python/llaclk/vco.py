# ------------------------------------------------------------------------------
# vco.py  VCO oscillation, tuning, loads and lock point
# ------------------------------------------------------------------------------

import itertools
import math
import pathlib
import threading
from collections.abc import Callable
from typing import NamedTuple

import numpy

from llaclk import bench, measure, spice

# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

CODES          = tuple(range(32))
VTUNE_WINDOW   = (0.4, 0.9, 1.4)
VTUNE_MIDDLE   = 0.9
VTUNE_GRID     = tuple(round(0.4 + 0.1 * step, 3) for step in range(11))
GRID_CODES     = 2
FIT_CODES      = (0, 8, 16, 24, 31)
F_TARGET       = 2.40e9
KVCO_OFFSET    = 0.05
LOCK_ROUNDS    = 4
POWER_POINT    = (16, 0.9)

# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

# 7 ps keeps at least 50 steps a cycle up to 2.86 GHz, above every band.
# From the start state the swing is full within 4 ns of the kick, and from
# 8 ns on the frequency over WINDOW stays within 0.40 MHz of its value at
# 92 to 100 ns (codes 16 at 0.9 V, 0 at 0.4 V and 31 at 1.4 V at tt, ss_hot
# and ff_cold; 0.18 MHz from 16 ns), which is 6 mV of vtune at 70 MHz/V.
# The start-state runs begin away from that state and keep 16 ns.
STEP           = 7e-12
STEPS_CYCLE    = 50
SETTLE         = 8e-9
START_SETTLE   = 16e-9
# A point whose window halves still disagree after SETTLE runs again with
# each of these longer settles in turn (a slow bank node or varactor feed),
# and fails if the last one has not settled either.
SETTLE_RETRIES = (48e-9, 112e-9)
WINDOW         = 8e-9
KICK           = 0.1
MIN_AMPLITUDE  = 0.3

# The varactor feeds keep drifting by up to half a megahertz over the next
# 80 ns, so the two halves of WINDOW need only agree to this. A shorter
# window takes a part in proportion, so that the same drift fails it.
SETTLED_HZ     = 1e6

# The tuning sweeps of the vco and tank benches settle for 6 ns and count
# over 3 ns. With a 4 ns count, in 100 ns runs of the vco bench's decks from
# the rehearsal of revision 7ee2de4 (codes 0 at 0.4 and 1.4 V, 16 at 0.9 V
# and 31 at 1.4 V, at tt, ss_hot and ff_cold) they read within 0.22 MHz of
# SETTLE and WINDOW, and the window halves within 0.21 MHz of each other.
# The varactor gates' mean still falls after the start, so their peak reads
# up to 7.3 mV higher (code 0 at 1.4 V, ss_hot; 4.5 mV at tt). In decks
# of codes 2, 5, 8, 16 and 31 at ss_hot, at both levels, and of codes 0, 16
# and 31 at ff_cold (revision 55fe5af), the 3 ns count read within 0.07 MHz
# of the 4 ns one, the same varactor and device peaks, and window halves at
# most 0.27 MHz apart. A 5 ns settle left them up to 0.49 MHz apart at
# ss_hot, past the check. With the 3 ns count the vco bench read span_steps
# 4.216 at ss_hot and device_peak_v 1.9153 V at ff_cold, against 4.203 and
# 1.9154 V at revision 9ca9c63. The other users keep SETTLE and WINDOW.
SWEEP_SETTLE   = 6e-9
SWEEP_WINDOW   = 3e-9
# Points run one after another in one deck, so that the netlist and models
# are read once for them (about 1.4 s a deck).
DECK_POINTS    = 12

# ------------------------------------------------------------------------------
# Circuit around the core
# ------------------------------------------------------------------------------

R_CONTROL      = 300.0
LOAD_FREQUENCY = 2.4e9
CVT_FREQUENCY  = 1e6
GAIN_FREQUENCY = (1e6, 3e6)
RAILS          = (1, 2)

# The pump's mirror diode on ibias_cp, where no pump is in the deck
CP_DIODE       = ("xcp_diode ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 "
                  "w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32")

VARACTOR_GATES = ("gate_1p", "gate_1n", "gate_2p", "gate_2n")
CORE           = "xvco.xcore"
CELLS          = bench.ROOT / "cells"

# ------------------------------------------------------------------------------
# Devices on the tank nodes
# ------------------------------------------------------------------------------

# Drain, gate, source and body of every device that the tank swings, by the
# node names of the oscillation decks with the core at path core. MIM
# capacitors are left out.
TERMINALS      = ("d", "g", "s", "b")
LOAD_DEVICES   = {
    "xdivbuf.xp1":      ("xdivbuf.mid", "xdivbuf.gate", "xdivbuf.hdr", "vdd"),
    "xdivbuf.xn1":      ("xdivbuf.mid", "xdivbuf.gate", "0", "0"),
    "xoutbuf.xp1":      ("xoutbuf.s1", "xoutbuf.gate", "vdd", "vdd"),
    "xoutbuf.xn1":      ("xoutbuf.s1", "xoutbuf.gate", "xoutbuf.foot", "0"),
}


def tank_devices(core, loads=LOAD_DEVICES):
    """The core's tank devices at path core, then those of loads."""
    return {
        f"{core}.xpair_np": ("tp", "tn", "0", "0"),
        f"{core}.xpair_nn": ("tn", "tp", "0", "0"),
        f"{core}.xpair_pp": ("tp", "tn", f"{core}.ptail", f"{core}.ptail"),
        f"{core}.xpair_pn": ("tn", "tp", f"{core}.ptail", f"{core}.ptail"),
        f"{core}.xtail":    (f"{core}.ptail", f"{core}.tailgate", "vdd_core", "vdd_core"),
        f"{core}.xvar_1p":  ("vvar1", f"{core}.gate_1p", "vvar1", "0"),
        f"{core}.xvar_1n":  ("vvar1", f"{core}.gate_1n", "vvar1", "0"),
        f"{core}.xvar_2p":  ("vvar2", f"{core}.gate_2p", "vvar2", "0"),
        f"{core}.xvar_2n":  ("vvar2", f"{core}.gate_2n", "vvar2", "0"),
        **{f"{core}.xbank{bit}_*.xswitch": (f"{core}.swp{bit}", f"{core}.bsw{bit}",
                                            f"{core}.swn{bit}", "0")
           for bit in range(5)},
        **loads,
    }


TANK_DEVICES   = tank_devices(CORE)
GROUND         = "0"

# ------------------------------------------------------------------------------
# Tail gate start
# ------------------------------------------------------------------------------

# Every deck starts at the operating point with the filter bypass timed out,
# so the 32 pF tail gate keeps what the swing couples onto it as the tank
# starts, where a real start-up leaves it at the mirror's mean. The tank's
# common mode falls from the balance point as the swing builds and steps the
# bank's switch nodes through the MIMs, which their 53 kohm feeds restore
# only over some 50 ns. The decks therefore start the tail gate where its
# mean in oscillation meets the mirror's, and the tank at its own common mode.
TAIL_GATE      = "tailgate"
TAIL_SETTLED   = 0.5e-3
COMMON_SETTLED = 5e-3
START_RUNS     = 4

# Run 0 starts the tank at mid-supply, and the common mode falling from there
# couples onto the gate, so its offset overstates the correction several
# times and its common mode reads 2 to 6 mV high. Its correction is scaled
# and shifted onto the state that three runs confirmed in the rehearsal of
# revision ef88e79 (every corner and pump sample, both levels, and tt at
# 125 C), to within 0.02 mV of that gate start and 0.4 mV of that common
# mode, so that run 1 confirms it. Against the model bench at ff_cold of
# revision df9fc30 (schematic), the low extreme stayed on code 24 at
# 0.5919 V and bandwidth_low at 1.823 MHz, and leeson_check read 4.357
# against 4.361 dB.
# Holdover at ff_cold and 125 C had confirmed run 1 of the plain correction,
# and now starts 0.35 mV and 3.6 mV lower. Its RTL then locked on band 23 at
# 0.732 V instead of band 22 at 0.896 V, and ref_loss_drift read 0.1223
# against 0.1366 % and relock_drift 0.1895 against 0.2075 % (schematic,
# revision df9fc30).
REST_GATE_GAIN    = 0.30
REST_GATE_SHIFT   = -0.13e-3
REST_COMMON_GAIN  = 2.65
REST_COMMON_SHIFT = -2.7e-3


class StartState(NamedTuple):
    tail_v: float
    common_mode_v: float


class Stress(NamedTuple):
    volts: float
    device: str
    pair: str


class Oscillation(NamedTuple):
    f_hz: float
    amplitude_v: float
    common_mode_v: float
    vvar_peak_v: float
    core_power_w: float
    stress: Stress | None = None
    tail_offset_v: float = math.nan


class LockPoint(NamedTuple):
    code: int
    vtune: float
    kvco: float


class Timing(NamedTuple):
    """Settle and window of an oscillation run, and the longer settles of
    a point whose window halves disagree."""
    settle: float
    window: float
    retries: tuple = SETTLE_RETRIES

    @property
    def settled_hz(self):
        return SETTLED_HZ * self.window / WINDOW


FULL           = Timing(SETTLE, WINDOW)
SWEEP          = Timing(SWEEP_SETTLE, SWEEP_WINDOW)


class LockError(bench.BenchError):
    """A lock point that the band search or the tuning curve can't give."""


def point_name(code, vtune):
    return f"code{code:02d}_vt{round(vtune * 1000):04d}"


def header(corner, levels=()):
    """Deck preamble with the corner's temperature stated again.

    A bench may hand in a corner at another temperature than its header
    (the holdover figures at 125 C), so the deck's own .temp comes last.
    """
    return bench.preamble(corner, levels) + f".temp {corner.temp:g}\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def controls(vdd, code, enable=None):
    """Band bits and enable, each through a logic-like source impedance.

    enable is the source behind en (a pwl for a start-up), or None for a
    static high level.
    """
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0.0
        lines.append(f"vb{bit}   b{bit}_drive   0  {level:.4f}")
        lines.append(f"rb{bit}   b{bit}_drive   b{bit} {R_CONTROL}")
    lines.append(f"ven   en_drive   0  {enable or f'{vdd:.4f}'}")
    lines.append(f"ren   en_drive   en {R_CONTROL}")
    return "\n".join(lines)


def loads(tank_p="tp", tank_n="tn"):
    """div_inbuf on tank_p and outbuf on tank_n, each into its next stage."""
    return f"""\
* tank loads
xdivbuf {tank_p} divclk en vdd 0 div_inbuf
xoutbuf {tank_n} outclk en vdd 0 outbuf

* next stages, the four clock devices of div2 and the outgate clock input
xdivload_n1 divload  divclk  0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdivload_n2 divload  divclk  0    0    sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdivload_p1 divload  divclk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdivload_p2 divload  divclk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
cdivwire    divclk   0  5f
xoutload_n  outload  outclk  0    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutload_p  outload  outclk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
coutwire    outclk   0  10f
"""


def drive(corner, code, vtune_source, enable=None):
    """Supplies, band bits, enable, vtune and the bias block around a core."""
    vdd = corner.vdd
    return f"""\
* supplies, the core on its own for its power
vsupply       vdd       0  {vdd:.4f}
vsupply_core  vdd_core  0  {vdd:.4f}

* controls
{controls(vdd, code, enable)}
{vtune_source}

* bias block
xbias vdd 0 en ibias_cp ibias vmid vvar1 vvar2 bias
{CP_DIODE}"""


def circuit(corner, code, vtune_source, enable=None):
    """Bias, the vco level, both tank loads and their next stages."""
    return f"""\
{header(corner, levels=("vco",))}
{drive(corner, code, vtune_source, enable)}
cw_vvar1 vvar1 0 20f
cw_vvar2 vvar2 0 20f

* core and coil
xvco tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd_core 0 vco

{loads()}"""


def tank_circuit(corner, code, vtune_source, enable=None):
    """Bias and the core with the coil model alone, with neither tank loads
    nor wire loads.

    The netlist holds vco_core only, so the coil and the bias block come
    from their own cell files.
    """
    return f"""\
{header(corner)}.include {CELLS / "coil.spice"}
.include {CELLS / "bias.spice"}

{drive(corner, code, vtune_source, enable)}

* core and coil
xcore tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd_core 0 vco_core
xcoil tp tn 0 coil
"""


# ------------------------------------------------------------------------------
# Circuit levels
# ------------------------------------------------------------------------------

class Level(NamedTuple):
    """The circuit that an oscillation deck builds around the core.

    circuit(corner, code, vtune_source, enable=None) gives the deck's
    circuit, core is the path of vco_core in it and devices its tank devices.
    """
    name: str
    circuit: Callable
    core: str
    devices: dict


VCO            = Level("vco", circuit, CORE, TANK_DEVICES)
TANK           = Level("tank", tank_circuit, "xcore",
                       tank_devices("xcore", loads={}))


def oscillation_saves(level=VCO):
    """Tank, core supply current, varactor gates and every tank device node."""
    core = level.core
    nodes = {node for terminals in level.devices.values() for node in terminals
             if node != GROUND}
    nodes.update(f"{core}.{gate}" for gate in VARACTOR_GATES)
    nodes.update(("tp", "tn", "ibias", f"{core}.{TAIL_GATE}"))
    return ["i(vsupply_core)"] + [f"v({node})" for node in sorted(nodes)]


def start_lines(corner, state=None, tank=("tp", "tn"), core=CORE, kick=KICK):
    """.ic lines that start the tank, kicked, and the tail gate.

    state=None starts the tank at mid-supply and leaves the tail gate at its
    resting operating point.
    """
    if state is None:
        return (f".ic v({tank[0]})={0.5 * corner.vdd + kick:.4f} "
                f"v({tank[1]})={0.5 * corner.vdd - kick:.4f}\n")
    return (f".ic v({tank[0]})={state.common_mode_v + kick:.4f} "
            f"v({tank[1]})={state.common_mode_v - kick:.4f}\n"
            f".ic v({core}.{TAIL_GATE})={state.tail_v:.5f}\n")


def control_lines(saves, commands):
    """Control block that saves the named vectors and runs the commands."""
    commands = "\n".join(commands)
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saves}
{commands}
.endc
.end
"""


def run_lines(saves, stop, start, data):
    """Control block of a tank transient saved from start to stop."""
    return control_lines(saves, [f"tran {STEP:.4e} {stop:.4e} {start} {STEP:.4e}",
                                 f"wrdata {data} {saves}"])


def oscillation_deck(corner, code, vtune, settle=SETTLE, state=None, level=VCO,
                     window=WINDOW):
    """Settled oscillation over window from the start state."""
    saves = " ".join(oscillation_saves(level))
    return f"""\
* {level.name} oscillation, code {code}, vtune {vtune:.3f} V, corner {corner.name}
{level.circuit(corner, code, f"vtune vtune 0 {vtune:.4f}")}
* The kick unbalances the tank at the operating point so that it starts.
{start_lines(corner, state, core=level.core)}
{run_lines(saves, settle + window, f"{settle:.4e}", "oscillation.dat")}"""


def point_data(code, vtune):
    return f"oscillation_{point_name(code, vtune)}.dat"


def points_deck(corner, points, timing=FULL, state=None, level=VCO):
    """Settled oscillation at each (code, vtune) of points in turn.

    The band bits and vtune change by alter, and each transient starts again
    from the operating point with the .ic lines applied, so every point
    starts from the start state exactly as a deck of its own would, and only
    the netlist is read once.
    """
    saves = " ".join(oscillation_saves(level))
    first_code, first_vtune = points[0]
    stop, settle = timing.settle + timing.window, timing.settle
    runs = []
    previous = points[0]
    for code, vtune in points:
        for bit in range(5):
            if (code >> bit) & 1 != (previous[0] >> bit) & 1:
                volts = corner.vdd if (code >> bit) & 1 else 0.0
                runs.append(f"alter vb{bit} dc = {volts:.4f}")
        if vtune != previous[1]:
            runs.append(f"alter vtune dc = {vtune:.4f}")
        runs.append(f"tran {STEP:.4e} {stop:.4e} {settle:.4e} {STEP:.4e}")
        runs.append(f"wrdata {point_data(code, vtune)} {saves}")
        previous = code, vtune
    last_code, last_vtune = points[-1]
    return f"""\
* {level.name} oscillation, {len(points)} points from code {first_code} at \
{first_vtune:.3f} V to code {last_code} at {last_vtune:.3f} V, corner {corner.name}
{level.circuit(corner, first_code, f"vtune vtune 0 {first_vtune:.4f}")}
* The kick unbalances the tank at the operating point so that it starts.
{start_lines(corner, state, core=level.core)}
{control_lines(saves, runs)}"""


def start_deck(corner, state=None, level=VCO):
    """Oscillation at POWER_POINT saved from the start, for the start state."""
    code, vtune = POWER_POINT
    saves = f"v(tp) v(tn) v(ibias) v({level.core}.{TAIL_GATE})"
    return f"""\
* {level.name} start state, code {code}, vtune {vtune:.3f} V, corner {corner.name}
{level.circuit(corner, code, f"vtune vtune 0 {vtune:.4f}")}
{start_lines(corner, state, core=level.core)}
{run_lines(saves, START_SETTLE + WINDOW, "0", "start.dat")}"""


def small_signal_deck(corner):
    """vtune admittance at both window ends, then vvar/vtune at mid-window."""
    low, high = VTUNE_WINDOW[0], VTUNE_WINDOW[-1]
    omega = 2.0 * math.pi * CVT_FREQUENCY
    # One single-point analysis for each frequency, because ngspice's
    # "ac lin 2" returns the first point alone.
    gains = []
    for index, frequency in enumerate(GAIN_FREQUENCY):
        gains.append(f"ac lin 1 {frequency:.4e} {frequency:.4e}")
        for rail in RAILS:
            name = f"vvar{rail}_{index}"
            gains.append(f"let {name}_re = real(v(vvar{rail}) / v(vtune))")
            gains.append(f"let {name}_im = imag(v(vvar{rail}) / v(vtune))")
            gains.append(f"print {name}_re {name}_im")
    gains = "\n".join(gains)
    return f"""\
* vco small signal at the operating point, corner {corner.name}
{circuit(corner, POWER_POINT[0], f"vtune vtune 0 dc {low:.4f} ac 1")}
.control
set num_threads=1
ac lin 1 {CVT_FREQUENCY:.4e} {CVT_FREQUENCY:.4e}
let cvt_low = imag(-i(vtune)) / {omega:.6e}
print cvt_low
alter vtune dc = {high:.4f}
ac lin 1 {CVT_FREQUENCY:.4e} {CVT_FREQUENCY:.4e}
let cvt_high = imag(-i(vtune)) / {omega:.6e}
print cvt_high
alter vtune dc = {POWER_POINT[1]:.4f}
{gains}
.endc
.end
"""


def tank_load_deck(corner, common_mode):
    """Input admittance of both tank loads, biased at the tank common mode."""
    omega = 2.0 * math.pi * LOAD_FREQUENCY
    return f"""\
* vco tank load of div_inbuf and outbuf, corner {corner.name}
{header(corner)}
vsupply  vdd  0  {corner.vdd:.4f}
ven      en_drive  0  {corner.vdd:.4f}
ren      en_drive  en {R_CONTROL}

* both inputs at the tank's common mode in oscillation
vdrive_p  in_p  0  dc {common_mode:.4f} ac 1
vdrive_n  in_n  0  dc {common_mode:.4f} ac 1

{loads("in_p", "in_n")}
.control
set num_threads=1
ac lin 1 {LOAD_FREQUENCY:.4e} {LOAD_FREQUENCY:.4e}
let load_div = imag(-i(vdrive_p)) / {omega:.6e}
let load_out = imag(-i(vdrive_n)) / {omega:.6e}
print load_div
print load_out
.endc
.end
"""


# ------------------------------------------------------------------------------
# Single runs
# ------------------------------------------------------------------------------

class NotSettled(bench.BenchError):
    """The two halves of the window disagree by more than the timing allows."""


def read_oscillation(data, vdd, name="oscillation", level=VCO,
                     settled_hz=SETTLED_HZ):
    """Frequency, swing, common mode, varactor and device stress, core power
    and the tail gate's mean offset from the mirror."""
    columns = ["time"] + oscillation_saves(level)
    missing = [column for column in columns if column not in data]
    if missing:
        raise bench.BenchError(f"{name}: no column {', '.join(missing)}")
    time = data["time"]
    tp, tn = data["v(tp)"], data["v(tn)"]
    differential = tp - tn

    amplitude = 0.5 * (differential.max() - differential.min())
    if amplitude < MIN_AMPLITUDE:
        raise bench.BenchError(f"{name}: no oscillation, {amplitude:.3f} V "
                               "differential amplitude")

    edges = measure.crossings(time, differential, 0.0, "rise")
    if edges.size < 5:
        raise bench.BenchError(f"{name}: {edges.size} cycles in the window")
    f_hz = (edges.size - 1) / (edges[-1] - edges[0])
    step = numpy.max(numpy.diff(time))
    if f_hz * STEPS_CYCLE * step > 1.0 + 1e-6:
        raise bench.BenchError(f"{name}: {f_hz / 1e9:.4f} GHz is too fast for "
                               f"the {step * 1e12:.1f} ps step")

    # The two halves of the window must agree, or the tail filter and the
    # varactor feeds have not settled.
    half = edges.size // 2
    f_early = half / (edges[half] - edges[0])
    f_late = (edges.size - 1 - half) / (edges[-1] - edges[half])
    if abs(f_late - f_early) > settled_hz:
        raise NotSettled(f"{name}: not settled, {f_early / 1e9:.5f} GHz "
                               f"then {f_late / 1e9:.5f} GHz")

    cycles = (time >= edges[0]) & (time <= edges[-1])
    span = time[cycles][-1] - time[cycles][0]
    supply = -numpy.trapezoid(data["i(vsupply_core)"][cycles], time[cycles]) / span
    common_mode = numpy.trapezoid(0.5 * (tp + tn)[cycles], time[cycles]) / span

    gates = [data[f"v({level.core}.{gate})"] for gate in VARACTOR_GATES]
    vvar_peak = max(float(numpy.max(numpy.abs(v))) for v in gates)
    stress = device_peak(data, level.devices)
    tail = data[f"v({level.core}.{TAIL_GATE})"] - data["v(ibias)"]
    tail_offset = numpy.trapezoid(tail[cycles], time[cycles]) / span
    return Oscillation(f_hz, amplitude, common_mode, vvar_peak, vdd * supply,
                       stress, float(tail_offset))


def device_peak(data, devices):
    """Largest voltage between two terminals of any device, as a Stress.

    devices maps a name to its drain, gate, source and body nodes, and data
    maps v(node) to its waveform. Node 0 is ground. pair names the two
    terminals, as in "g-d".
    """
    worst = None
    for name, nodes in devices.items():
        if len(nodes) != len(TERMINALS):
            raise bench.BenchError(f"{name}: {len(nodes)} terminals")
        waves = []
        for node in nodes:
            if node == GROUND:
                waves.append(0.0)
                continue
            column = f"v({node})"
            if column not in data:
                raise bench.BenchError(f"{name}: no column {column}")
            wave = numpy.asarray(data[column], dtype=float)
            if wave.ndim != 1 or wave.size == 0 or not numpy.all(numpy.isfinite(wave)):
                raise bench.BenchError(f"{name}: {column} is empty or garbled")
            waves.append(wave)
        sizes = {numpy.size(wave) for wave in waves if numpy.ndim(wave)}
        if len(sizes) != 1:
            raise bench.BenchError(f"{name}: terminal waveforms differ in length")
        for first, second in itertools.combinations(range(len(TERMINALS)), 2):
            if nodes[first] == nodes[second]:
                continue
            volts = float(numpy.max(numpy.abs(numpy.subtract(waves[second],
                                                             waves[first]))))
            if worst is None or volts > worst.volts:
                pair = f"{TERMINALS[second]}-{TERMINALS[first]}"
                worst = Stress(volts, name, pair)
    if worst is None:
        raise bench.BenchError("no device terminals to compare")
    return worst


def worst_stress(stresses):
    """(point, Stress) with the highest voltage of {point: Stress}."""
    if not stresses:
        raise bench.BenchError("no device stress to compare")
    for point, stress in stresses.items():
        if stress is None or not math.isfinite(stress.volts):
            raise bench.BenchError(f"no device stress at {point}")
    return max(stresses.items(), key=lambda item: item[1].volts)


def oscillation(corner, folder, code, vtune, level=VCO, timing=FULL,
                settles=None):
    """Oscillation at one point, run again with each of timing.retries in
    turn while its window halves disagree. settles replaces the settles
    tried."""
    name = point_name(code, vtune)
    state = start_state(corner, level)
    if settles is None:
        settles = (timing.settle,) + tuple(timing.retries)
    for attempt, settle in enumerate(settles):
        run = name if settle == timing.settle else f"{name}_settle{settle * 1e9:.0f}ns"
        deck = oscillation_deck(corner, code, vtune, settle, state, level, timing.window)
        log = spice.run(deck, pathlib.Path(folder) / run, run)
        try:
            return read_oscillation(spice.read_wrdata(log.parent / "oscillation.dat"),
                                    corner.vdd, run, level, timing.settled_hz)
        except NotSettled:
            if attempt == len(settles) - 1:
                raise


def deck_name(points):
    first, last = point_name(*points[0]), point_name(*points[-1])
    return first if len(points) == 1 else f"{first}_to_{last}"


def oscillations(corner, folder, points, pool, timing=SWEEP, level=VCO,
                 size=DECK_POINTS):
    """{(code, vtune): Oscillation} of points, run size to a deck through pool.

    A point that has not settled runs again on its own with each of
    timing.retries in turn.
    """
    folder = pathlib.Path(folder)
    points = list(dict.fromkeys((int(code), float(vtune)) for code, vtune in points))
    groups = [points[index:index + size] for index in range(0, len(points), size)]
    state = start_state(corner, level)

    def run(group):
        name = deck_name(group)
        log = spice.run(points_deck(corner, group, timing, state, level),
                        folder / name, name)
        results = {}
        for code, vtune in group:
            try:
                results[code, vtune] = read_oscillation(
                    spice.read_wrdata(log.parent / point_data(code, vtune)),
                    corner.vdd, point_name(code, vtune), level, timing.settled_hz)
            except NotSettled:
                results[code, vtune] = oscillation(corner, folder, code, vtune, level,
                                                   timing, timing.retries)
        return results

    found = {}
    for results in pool.map(run, groups):
        found.update(results)
    return found


class PointRuns:
    """Oscillations of the points a search asks for, each point simulated
    once, that also serve the module's searches as their pool.

    The points of one step run in turn in decks split over jobs, so that
    the netlist and models are read once a deck.
    """

    def __init__(self, corner, folder, pool, timing, jobs=1):
        self.corner = corner
        self.folder = folder
        self.pool = pool
        self.timing = timing
        self.jobs = jobs
        self.results = {}

    def run(self, points):
        points = [(int(code), float(vtune)) for code, vtune in points]
        missing = [point for point in dict.fromkeys(points) if point not in self.results]
        if missing:
            size = math.ceil(len(missing) / self.jobs)
            self.results.update(oscillations(self.corner, self.folder, missing, self.pool,
                                             self.timing, size=size))
        return [float(self.results[point].f_hz) for point in points]

    def frequency(self, code, vtune):
        return self.run([(code, vtune)])[0]

    def map(self, function, points):
        points = list(points)
        self.run(points)
        return [function(point) for point in points]

    def known(self):
        return {point: float(result.f_hz) for point, result in self.results.items()}


def read_start(data, name="start", core=CORE):
    """Tail gate at the start, and the settled tank common mode and tail
    gate offset from the mirror, as (gate, common mode, offset)."""
    columns = ["time", "v(tp)", "v(tn)", "v(ibias)", f"v({core}.{TAIL_GATE})"]
    missing = [column for column in columns if column not in data]
    if missing:
        raise bench.BenchError(f"{name}: no column {', '.join(missing)}")
    time, tp, tn, mirror, gate = (numpy.asarray(data[column], dtype=float)
                                  for column in columns)
    values = (time, tp, tn, mirror, gate)
    if (len({v.size for v in values}) != 1 or time.size < 3
            or not all(numpy.all(numpy.isfinite(v)) for v in values)):
        raise bench.BenchError(f"{name}: garbled waveforms")
    window = time >= START_SETTLE
    if numpy.count_nonzero(window) < 3 or time[0] > 0.0:
        raise bench.BenchError(f"{name}: the run does not span 0 to {START_SETTLE:.3g} s")
    swing = 0.5 * numpy.ptp((tp - tn)[window])
    if swing < MIN_AMPLITUDE:
        raise bench.BenchError(f"{name}: no oscillation, {swing:.3f} V")

    span = time[window][-1] - time[window][0]
    common_mode = numpy.trapezoid(0.5 * (tp + tn)[window], time[window]) / span
    offset = numpy.trapezoid((gate - mirror)[window], time[window]) / span
    return float(gate[0]), float(common_mode), float(offset)


def find_start_state(corner, folder, level=VCO):
    """Tail gate start at which its settled mean meets the mirror's, and the
    tank's settled common mode, at POWER_POINT.

    The first run starts at rest, and its reading is corrected by the
    REST_ constants. Later runs correct the start by their own offset until
    a run confirms the state it started from.
    """
    folder = pathlib.Path(folder)
    state = None
    for attempt in range(START_RUNS):
        name = f"start{attempt}"
        log = spice.run(start_deck(corner, state, level), folder / name, name)
        gate, common_mode, offset = read_start(
            spice.read_wrdata(log.parent / "start.dat"), name, level.core)
        if state is None:
            state = StartState(gate - REST_GATE_GAIN * offset + REST_GATE_SHIFT,
                               common_mode + REST_COMMON_GAIN * offset
                               + REST_COMMON_SHIFT)
            continue
        if (abs(offset) <= TAIL_SETTLED
                and abs(common_mode - state.common_mode_v) <= COMMON_SETTLED):
            return state
        state = StartState(gate - offset, common_mode)
    raise bench.BenchError(f"no start state after {START_RUNS} runs, the tail "
                           f"gate {offset * 1e3:.2f} mV off")


_start_states = {}
_start_lock = threading.Lock()


def start_state(corner, level=VCO):
    """StartState for the corner and level, found once in each process."""
    key = corner, level.name
    with _start_lock:
        if key not in _start_states:
            folder = pathlib.Path(corner.folder) / f"start_state_{corner.temp:g}c"
            _start_states[key] = find_start_state(corner, folder, level)
        return _start_states[key]


def tail_ic(corner, core=CORE):
    """.ic line that starts the tail gate of the core at path core."""
    return f".ic v({core}.{TAIL_GATE})={start_state(corner).tail_v:.5f}\n"


def small_signal(corner, folder):
    """vtune input capacitance rows and vvar/vtune rows.

    Returns ([[vtune, farad], ...], [[f_hz, rail, real, imag], ...]).
    """
    log = spice.run(small_signal_deck(corner),
                    pathlib.Path(folder) / "small_signal", "small_signal")
    names = ["cvt_low", "cvt_high"]
    names += [f"vvar{rail}_{index}_{part}" for rail in RAILS
              for index in range(len(GAIN_FREQUENCY)) for part in ("re", "im")]
    values = spice.read_measures(log, names)
    cvt = [[VTUNE_WINDOW[0], values["cvt_low"]],
           [VTUNE_WINDOW[-1], values["cvt_high"]]]
    gain = [[frequency, rail, values[f"vvar{rail}_{index}_re"],
             values[f"vvar{rail}_{index}_im"]]
            for rail in RAILS for index, frequency in enumerate(GAIN_FREQUENCY)]
    for vtune, farad in cvt:
        if not 0.0 < farad < 1e-10:
            raise bench.BenchError(f"vtune input of {farad:.4g} F at {vtune} V")
    return cvt, gain


def tank_load(corner, folder, common_mode):
    log = spice.run(tank_load_deck(corner, common_mode),
                    pathlib.Path(folder) / "tank_load", "tank_load")
    values = spice.read_measures(log, ["load_div", "load_out"])
    return values["load_div"], values["load_out"]


# ------------------------------------------------------------------------------
# Tuning table
# ------------------------------------------------------------------------------

def nearest_band(frequency, codes, vtune=VTUNE_MIDDLE, target=F_TARGET):
    """Code whose frequency at vtune is nearest target; the lower code wins a tie."""
    found = [(abs(frequency[code, vtune] - target), code) for code in codes
             if (code, vtune) in frequency]
    if not found:
        raise LockError(f"no band is known at {vtune} V")
    return min(found)[1]


def grid_codes(band, codes=CODES, reach=GRID_CODES):
    return [code for code in codes if abs(code - band) <= reach]


def span_steps(frequency, codes=CODES, window=VTUNE_WINDOW):
    """Worst band's varactor span in band steps.

    For band c the span is f(c, 0.4 V) - f(c, 1.4 V). Its step is the largest
    |f(c, v) - f(n, v)| over the neighbouring bands n = c - 1 and c + 1 that
    exist and over the three window points v. The figure is the smallest ratio
    of span to step over all bands.
    """
    low, high = window[0], window[-1]
    ratios = []
    for code in codes:
        span = frequency[code, low] - frequency[code, high]
        steps = [abs(frequency[code, v] - frequency[neighbour, v])
                 for neighbour in (code - 1, code + 1) if neighbour in codes
                 for v in window]
        if not steps or max(steps) <= 0.0:
            raise bench.BenchError(f"band {code} has no step to its neighbours")
        ratios.append(span / max(steps))
    return min(ratios)


def local_slopes(frequency, codes):
    """[code, vtune, slope] between neighbouring points of each code's curve.

    vtune is the middle of the pair and the slope is signed, in Hz/V.
    """
    rows = []
    for code in codes:
        curve = sorted((v, f) for (c, v), f in frequency.items() if c == code)
        if len(curve) < 2:
            raise bench.BenchError(f"band {code} has {len(curve)} tuning points")
        for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
            rows.append([code, 0.5 * (v0 + v1), (f1 - f0) / (v1 - v0)])
    return rows


def write_tuning(path, frequency):
    rows = sorted((code, vtune, f) for (code, vtune), f in frequency.items())
    with open(path, "w") as csv:
        csv.write("code,vtune,f_hz\n")
        for code, vtune, f_hz in rows:
            csv.write(f"{code},{vtune:.3f},{f_hz:.6e}\n")


def write_slopes(path, rows):
    with open(path, "w") as csv:
        csv.write("code,vtune,kvco_mhz_v\n")
        for code, vtune, slope in rows:
            csv.write(f"{code},{vtune:.3f},{slope / 1e6:.3f}\n")


# ------------------------------------------------------------------------------
# Lock point
# ------------------------------------------------------------------------------

class _Table:
    """Frequencies by (code, vtune), each point simulated once."""

    def __init__(self, frequency, pool, known):
        self.frequency = frequency
        self.pool = pool
        self.known = {} if known is None else dict(known)

    def get(self, points):
        points = [(int(code), float(vtune)) for code, vtune in points]
        missing = list(dict.fromkeys(p for p in points if p not in self.known))
        for point, value in zip(missing, self.pool.map(
                lambda p: self.frequency(*p), missing)):
            value = float(value)
            if not (math.isfinite(value) and value > 0.0):
                raise LockError(f"code {point[0]} at {point[1]:.3f} V gave "
                                f"{value!r} Hz")
            self.known[point] = value
        return [self.known[p] for p in points]


def _start_guess(table, codes, target, middle, start):
    """Code at target from start = (probe code, 1/f^2 step a code).

    A guess more than a code from the probe is probed as well, and the line
    through both probes gives the guess.
    """
    code, step = start
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise LockError(f"band codes {codes} are no run of two or more")
    probe = min(max(code, codes[0]), codes[-1])
    inverse = table.get([(probe, middle)])[0] ** -2.0
    guess = probe + (target ** -2.0 - inverse) / step
    second = min(max(round(guess), codes[0]), codes[-1])
    if abs(guess - probe) > 1.0 and second != probe:
        slope = (table.get([(second, middle)])[0] ** -2.0 - inverse) / (second - probe)
        if slope == 0.0:
            raise LockError(f"codes {probe} and {second} give one frequency "
                            f"at {middle} V")
        guess = probe + (target ** -2.0 - inverse) / slope
    return guess


def _band(table, codes, target, middle, probes, start=None):
    """Nearest band at middle, from a 1/f^2 line through probe codes.

    The bank adds capacitance linearly with the code, so 1/f^2 is nearly a
    line in the code, and two probes and a bracketing pair usually suffice.
    start (probe code, step a code) replaces the evenly spread probes by one
    probe and a known step. The walk stops once the target lies between two
    neighbouring codes.
    """
    if all((code, middle) in table.known for code in codes):
        return nearest_band(table.known, codes, middle, target)

    count = len(codes)
    if count <= probes:
        table.get([(code, middle) for code in codes])
        return nearest_band(table.known, codes, middle, target)

    if start is None:
        chosen = sorted({codes[round((k + 1) * (count - 1) / (probes + 1))]
                         for k in range(probes)})
        f_probe = table.get([(code, middle) for code in chosen])
        slope, offset = numpy.polyfit(chosen, numpy.asarray(f_probe) ** -2.0, 1)
        if slope == 0.0:
            raise LockError(f"codes {chosen} give one frequency at {middle} V")
        guess = (target ** -2.0 - offset) / slope
    else:
        guess = _start_guess(table, codes, target, middle, start)
    guess = min(max(guess, codes[0]), codes[-1])
    index = max(i for i in range(count - 1) if codes[i] <= guess)
    table.get([(codes[index], middle), (codes[index + 1], middle)])

    for _ in range(count):
        lower = table.known[codes[index], middle]
        upper = table.known[codes[index + 1], middle]
        if (lower - target) * (upper - target) <= 0.0:
            break
        # Both on one side: step toward the target along the curve's slope.
        falling = upper < lower
        outside = (lower < target) if falling else (lower > target)
        step = -1 if outside else 1
        if not 0 <= index + step <= count - 2:
            break
        index += step
        table.get([(codes[index], middle), (codes[index + 1], middle)])

    evaluated = [code for code in codes if (code, middle) in table.known]
    return nearest_band(table.known, evaluated, middle, target)


def _first_guess(curve, target):
    """vtune at target from the known points of one band's curve."""
    pairs = [(a, b) for a, b in zip(curve, curve[1:])
             if (a[1] - target) * (b[1] - target) <= 0.0 and a[1] != b[1]]
    if not pairs:
        reach = ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in curve)
        raise LockError(f"{target / 1e9:.3f} GHz is outside the band's reach "
                        f"({reach})")
    (v0, f0), (v1, f1) = pairs[0]
    linear = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    if len(curve) < 3:
        return linear

    # quadratic through the bracketing pair and its nearer outside neighbour
    position = curve.index((v0, f0))
    others = [i for i in (position - 1, position + 2) if 0 <= i < len(curve)]
    third = min(others, key=lambda i: min(abs(curve[i][0] - v0),
                                          abs(curve[i][0] - v1)))
    points = sorted([curve[position], curve[position + 1], curve[third]])
    fit = numpy.polyfit([v for v, _ in points], [f - target for _, f in points], 2)
    roots = [r.real for r in numpy.roots(fit)
             if abs(r.imag) < 1e-12 and v0 <= r.real <= v1]
    return roots[0] if roots else linear


def band_search(frequency, codes=CODES, pool=None, known=None, target=F_TARGET,
                middle=VTUNE_MIDDLE, probes=2, start=None):
    """Band nearest target at middle, as lock_point's search finds it, or
    from start (probe code, 1/f^2 step a code) where that is given."""
    codes = sorted(set(int(code) for code in codes))
    if not codes:
        raise LockError("no band codes to search")
    table = _Table(frequency, _Serial() if pool is None else pool, known)
    return _band(table, codes, target, middle, probes, start)


def lock_point(frequency, codes=CODES, pool=None, known=None, target=F_TARGET,
               middle=VTUNE_MIDDLE, window=(VTUNE_WINDOW[0], VTUNE_WINDOW[-1]),
               offset=KVCO_OFFSET, probes=2, rounds=LOCK_ROUNDS):
    """Band nearest target at middle, vtune for target in it, local Kvco there.

    frequency(code, vtune) returns Hz and is called through pool.map, at
    most a few times (known points are never run again). The slope is taken
    from two points offset either side of the lock vtune, kept inside the
    window, and is returned signed in Hz/V.
    """
    if pool is None:
        pool = _Serial()
    codes = sorted(set(int(code) for code in codes))
    if not codes:
        raise LockError("no band codes to search")
    low, high = window
    if not low < middle < high or offset <= 0.0 or 2.0 * offset > high - low:
        raise ValueError(f"window {window}, middle {middle} and offset "
                         f"{offset} do not fit")
    table = _Table(frequency, pool, known)

    code = _band(table, codes, target, middle, probes)

    table.get([(code, low), (code, middle), (code, high)])
    curve = sorted((v, f) for (c, v), f in table.known.items()
                   if c == code and low <= v <= high)
    guess = _first_guess(curve, target)

    for _ in range(rounds):
        first = round(min(max(guess - offset, low), high - 2.0 * offset), 3)
        second = round(first + 2.0 * offset, 3)
        f_first, f_second = table.get([(code, first), (code, second)])
        slope = (f_second - f_first) / (second - first)
        if slope == 0.0:
            raise LockError(f"band {code} is flat between {first:.3f} and "
                            f"{second:.3f} V")
        vtune = first + (target - f_first) / slope
        if first <= vtune <= second:
            return _refined(table.known, code, first, second, target,
                            LockPoint(code, float(vtune), float(slope)))
        if not low <= vtune <= high:
            raise LockError(f"band {code} reaches {target / 1e9:.3f} GHz only "
                            f"outside {low} to {high} V")
        guess = vtune
    raise LockError(f"band {code}: vtune for {target / 1e9:.3f} GHz not "
                    f"bracketed after {rounds} rounds")


def _refined(known, code, first, second, target, linear):
    """Root and slope of the quadratic through the pair and one more point.

    The secant alone is off by up to f'' h^2 / (8 |f'|), about 1 mV on a
    band's flat side, so the nearest other point of the band corrects it.
    """
    others = [v for (c, v) in known if c == code and v not in (first, second)]
    if not others:
        return linear
    middle = 0.5 * (first + second)
    third = min(others, key=lambda v: abs(v - middle))
    volts = [first, second, third]
    fit = numpy.polyfit(volts, [known[code, v] - target for v in volts], 2)
    roots = [r.real for r in numpy.roots(fit)
             if abs(r.imag) < 1e-12 and first <= r.real <= second]
    if not roots:
        return linear
    vtune = float(roots[0])
    return LockPoint(code, vtune, float(numpy.polyval(numpy.polyder(fit), vtune)))


class _Serial:
    def map(self, function, items):
        return [function(item) for item in items]


def lock(corner, folder, pool, known=None):
    """Lock point of the vco circuit of this module at the corner."""
    folder = pathlib.Path(folder)
    return lock_point(lambda code, vtune: oscillation(corner, folder, code,
                                                      vtune).f_hz,
                      CODES, pool, known)


# ------------------------------------------------------------------------------
# Whole sweep
# ------------------------------------------------------------------------------

def sweep(corner, folder, pool, level=VCO, timing=SWEEP, size=DECK_POINTS):
    """Every band at the window points, {(code, vtune): Oscillation}.

    Every point must succeed.
    """
    points = [(code, vtune) for code in CODES for vtune in VTUNE_WINDOW]
    return oscillations(corner, folder, points, pool, timing, level, size)


# ------------------------------------------------------------------------------
# Band table for the model
# ------------------------------------------------------------------------------

def fitted_codes(frequency, codes=CODES, window=VTUNE_WINDOW):
    """Every code at the window points, the unmeasured ones from a parabola
    in 1/f^2 against the code through the measured ones at that vtune.

    The bank adds equal capacitance steps, and the parabola takes up the
    swing's slow change with the load. Returns {(code, vtune): f_hz}.
    """
    table = {}
    for vtune in window:
        known = sorted((code, f) for (code, v), f in frequency.items() if v == vtune)
        if len(known) < 4:
            raise bench.BenchError(f"{len(known)} measured codes at {vtune} V, "
                                   "the fit needs four")
        fit = numpy.polyfit([code for code, _ in known],
                            [f ** -2.0 for _, f in known], 2)
        for code in codes:
            if (code, vtune) in frequency:
                table[code, vtune] = frequency[code, vtune]
                continue
            inverse = float(numpy.polyval(fit, code))
            if not inverse > 0.0:
                raise bench.BenchError(f"the fit at {vtune} V gives no frequency "
                                       f"for code {code}")
            table[code, vtune] = inverse ** -0.5
    return table


def band_sweep(corner, folder, pool):
    """The fit codes at the window points and the grid around the nearest
    band, the other bands fitted.

    The model needs the whole band range only to carry its search to the
    lock band, so the bands away from it are fitted. The grid grows until it
    reaches GRID_CODES either side of the nearest band.
    Returns ({(code, vtune): f_hz} as run, {(code, vtune): f_hz} for every
    code at the window points and every point run).
    """
    folder = pathlib.Path(folder)
    runs = _Table(lambda code, vtune: oscillation(corner, folder, code, vtune).f_hz,
                  pool, None)
    runs.get([(code, vtune) for code in FIT_CODES for vtune in VTUNE_WINDOW])
    grid = set()
    while True:
        table = fitted_codes(runs.known)
        wanted = set(grid_codes(nearest_band(table, CODES)))
        if wanted <= grid:
            return dict(runs.known), {**table, **runs.known}
        grid |= wanted
        runs.get([(code, vtune) for code in sorted(wanted) for vtune in VTUNE_GRID])
