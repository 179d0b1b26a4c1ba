# ------------------------------------------------------------------------------
# blocks.py  Block measurements for the loop model
# ------------------------------------------------------------------------------

import concurrent.futures
import json
import math
import pathlib

import numpy
from scipy import optimize

from llaclk import bench, model, spice, vco
from llaclk import measure as waves

# ------------------------------------------------------------------------------
# Drive and loads
# ------------------------------------------------------------------------------

R_CONTROL      = 1e3         # a logic flop's output
R_REFERENCE    = 50.0        # reference source
R_TANK         = 362.0       # half of the coil's 724 ohm parallel resistance
EDGE           = 100e-12
TANK_SWING     = 0.75        # single-ended peak of the 1.5 V differential tank
F_TANK         = 2.4e9
F_REFERENCE    = 100e6
C_CLOCK_TREE   = 20e-15      # logic clock input on clk_div beside the PFD

# ------------------------------------------------------------------------------
# Measurement plan
# ------------------------------------------------------------------------------

V_LOCK          = 0.9
PUMP_STEP       = 0.05
PUMP_MARGIN     = 0.1
FIT_FREQUENCY   = (100e3, 20e6)
CHECK_FREQUENCY = 1e6
R3_FREQUENCY    = (1e6, 10e6)
FIT_TOLERANCE   = 0.03

PRESET_START   = 0.4
# C1 of 55 pF settles through the vmid divider with about 0.3 us at ss_hot,
# and the run must last ten of those.
PRESET_STOP    = 5e-6
PRESET_STEP    = 1e-9
TAIL           = (0.2, 0.02)  # error fractions between which the tail is fitted

# The hold latch can power up set, and only a low arm clears it, so every
# pfd deck holds arm low for its first ARM_AT.
ARM_AT         = 5e-9
FIRST_EDGE     = 8e-9
PFD_CYCLES     = 6
# Edges set their own steps. At tt, 5 ps gave the reset pulse, watchdog,
# reference delay and pulse gains of 2 ps within 0.2 ps and 0.1 % in half
# the time.
PFD_STEP       = 5e-12
WATCHDOG_RUN   = {"short": 6e-9, "long": 30e-9}

# Pump charge per cycle at detector errors like those of the ten cycles.
# After the three skipped cycles the charge still creeps by up to 0.1 % a
# cycle, and two counted cycles give the gains of four within 0.2 % (the
# loop bench's pulse runs at tt, ss_hot and ff_cold in the clean-clone
# rehearsal of revision 7ee2de4, cut to six cycles).
# The run ends 3 ns after the sixth reference edge, once its detector and
# clk_div edges have passed, because the last counted cycle ends 5 ns
# before that edge and nothing later is read. From revision 55fe5af the
# loop bench gave the same UP and DN gains with the 61 ns run as with 68 ns
# (196.3 and 190.0 uA at tt, 185.7 and 168.2 at ss_hot, 216.5 and 221.5 at
# ff_cold).
# The pulse decks carry the varactor side of the disabled vco_core from the
# netlist under test, with the core's other nets grounded, in place of the
# whole vco level, which took two thirds of each run. The UP and DN gains
# read 196.5 and 190.1 uA at tt, 185.9 and 168.3 uA at ss_hot and 216.7 and
# 221.4 uA at ff_cold, against 196.3 and 190.0, 185.7 and 168.2, and 216.5
# and 221.5 uA with the vco level (loop bench runs at each corner, with and
# without the stand-in, on revision df9fc30).
PULSE_ERRORS   = (50e-12, 100e-12)
PULSE_CYCLES   = 5.3          # reference periods from the first edge to the end
PULSE_SKIP     = 3
PULSE_MARK     = 5e-9

# The release flop sets div_rst on one reference edge and clears it on the
# next, as the logic does after a return, once in each block.
RELEASE_PHASES = 4
RELEASE_HOLD   = 20e-9       # first release, div_rst set a reference period before
RELEASE_BLOCK  = 30e-9
RELEASE_SETUP  = 5e-9        # D of the release flop moves this far from a clock edge
KIT_CELLS      = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RELEASE_KEYS   = ("release_flop", "release_delay", "reference_delay")

# The tail current arrives 0.4 to 0.7 us after en (bias reference and the
# tail gate filter's start-up bypass), so the run is long and its step is
# sized for the amplitude (17 steps a cycle) rather than the frequency. Each
# corner of the noise source is a breakpoint, after which ngspice cuts the
# step tenfold, so the noise interval sets most of the run's points. At tt,
# with the corner files of the clean-clone rehearsal of revision 9ca9c63 and
# the deck run alone, a 25 ps step with 100 ps noise gave the start-up
# 0.800 us against 0.798 us with 15 ps and 50 ps, in 227 core-seconds
# against 307. At ss_hot the tank grows from about 0.9 us and its swing
# still rose 3 % over 1.4 to 1.5 us with the seeded draw, which the settled
# check refuses, so the run lasts longer: run alone with the corner files
# of the clean-clone rehearsal of revision 81fcfeb for 2 us, it gave 0.800,
# 1.245 and 0.531 us at tt, ss_hot and ff_cold (0.798, 1.210 and 0.529 us
# before, with 50 ps noise, an unseeded draw and a 1.5 us run). Cut short
# from the 2 us run of the model bench at ss_hot on revision 55fe5af, the
# peaks of the last 100 ns spread by 3.0 % at 1.5 us, 2.1 % at 1.6 us and
# 1.7 % at 1.8 us, and the start-up read 1.235, 1.247 and 1.248 us at 1.6,
# 1.8 and 2 us, so the run ends at 1.8 us at the latest.
# The run pauses where tp first passes STARTUP_GROWN and ends STARTUP_RUN
# after that point, because the tanks that grow early have long settled by
# then. In the model bench on revision df9fc30, tp passed 1.0 V at 0.705,
# 1.092 and 0.453 us at tt, ss_hot and ff_cold, and the last 100 ns of the
# full runs cut 0.7 us later spread by 1.05, 1.72 and 0.98 %. With the
# pause the deck took 82 371, 93 322 and 62 943 time points against
# 100 324, 93 662 and 116 028, and startup_us read 0.802, 1.238 and
# 0.530 us against 0.802, 1.242 and 0.530 us. The tt and ss_hot runs match
# the full runs point for point up to their end. The ff_cold run resumed
# with fewer points in the noise window and parts from the full run 17 ns
# after its pause, with its start-up 0.2 ns earlier.
STARTUP_EN     = 1e-9
STARTUP_STOP   = 1.8e-6
STARTUP_GROWN  = 1.0         # V on tp, above the common mode at every corner
STARTUP_RUN    = 0.7e-6
STARTUP_STEP   = 25e-12
STARTUP_LAST   = 100e-9
STARTUP_LEVEL  = 0.9
SETTLED_SPREAD = 0.03
R_PARALLEL     = 724.0       # the coil's parallel loss resistance at 2.4 GHz
NOISE_INTERVAL = 100e-12     # white to 5 GHz, 18 % down at 2.4 GHz
# The noise is written from 0.3 to 1.0 us only, because every corner of the
# PWL is a breakpoint. The tank forgets its noise within a few ns while the
# core has no gain, and grows from the noise floor to 1 V within about 50 ns
# once it has. In the 1.5 us runs of the clean-clone rehearsal of revision
# 81fcfeb that growth began at 0.40, 0.60 and 0.85 us at ff_cold, tt and
# ss_hot, and by 1.0 us the swing at ss_hot was 0.69 V. The samples inside
# the window are those of the whole draw. With the window and the 1.8 us
# run, the model bench gave startup_us 0.802, 1.242 and 0.530 us at tt,
# ss_hot and ff_cold against 0.802, 1.248 and 0.530 us on revision 55fe5af,
# in 100 325, 93 663 and 116 028 time points against 153 116, 142 663 and
# 168 353.
NOISE_WINDOW   = (0.3e-6, 1.0e-6)
BOLTZMANN      = 1.380649e-23

# vtune port: two tones of a few mV keep the varactors linear in them, and
# the phasors are fitted over one period of the lower tone after the tank
# has settled.
# The step is the start-up run's. At tt, code 16 and 0.9 V, 7 ps gave the
# same C within 0.2 % and R_in 9 % lower, so 15 ps errs on the side of less
# phase margin.
# The tones are 4 and 12 MHz, so the fit spans a quarter of the run at 1 and
# 3 MHz. At tt on code 17 and 0.9065 V, 4 and 12 MHz gave R_in 2941 ohm and
# C 1.864 pF against 2964 ohm and 1.874 pF at 2 and 6 MHz, and at 0.9015 V
# 1 and 3 MHz gave 3007 ohm and 1.875 pF (the port decks of a loop bench run
# at tt and of the clean-clone rehearsal of revision 7ee2de4).
# The model bench fits its port at 6 and 18 MHz in a run of 0.21 us. On
# revision df9fc30 it gave phase_margin 56.75, 60.10 and 61.35 deg at ss_hot,
# tt and ff_cold against 56.57, 60.00 and 61.30 deg at 4 and 12 MHz, and
# bandwidth within 0.003 MHz. At 8 and 24 MHz the ss_hot margin read
# 56.93 deg, 0.93 of the row's tolerance about the 9ca9c63 figure.
PORT_FREQUENCY = (4e6, 12e6)
PORT_MODEL_FREQUENCY = (6e6, 18e6)
PORT_AMPLITUDE = 5e-3
PORT_SETTLE    = 40e-9
PORT_STEP      = 15e-12
PORT_MARGIN    = 1e-9        # run past the window's end
# The port is not exactly a series R and C, because the varactor channels see
# the vvar rails' own impedance, and its capacitance falls by about 2 % from
# 1 to 3 MHz at ff_cold. The fit weighs the upper tone, nearer the loop's
# limiting pole, and each point must come within PORT_TOLERANCE of it.
PORT_TOLERANCE = 0.05

# Wire loads of the pfd, pump and bias groups, as in the analog level netlist
WIRES = {
    "up":        5e-15,
    "upb":       5e-15,
    "dn":        5e-15,
    "dnb":       5e-15,
    "ref":       10e-15,
    "hold":      5e-15,
    "cpout":     15e-15,
    "ibias_cp":  20e-15,
    "ibias_vco": 20e-15,
    "vmid":      20e-15,
    "vvar1":     20e-15,
    "vvar2":     20e-15,
}
PUMP_NODES = ("up", "upb", "dn", "dnb", "hold", "cpout")
BIAS_NODES = ("ibias_cp", "ibias_vco", "vmid", "vvar1", "vvar2")

# The vco's tail mirror diode on ibias_vco, where no vco is in the deck
VCO_DIODE = ("xvco_diode ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 "
             "w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58")


class BlockError(bench.BenchError):
    """A block figure that a simulation did not give."""


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def control(name, node, level):
    """A static logic level through a flop-like source impedance."""
    return f"v{name} {node}_s 0 {level:.4f}\nr{name} {node}_s {node} {R_CONTROL}"


def step(name, node, vdd, at, resistance=R_CONTROL):
    """One rising edge at time at through resistance, low before."""
    return (f"v{name} {node}_s 0 pwl(0 0 {at:.6e} 0 {at + EDGE:.6e} {vdd:.4f})\n"
            f"r{name} {node}_s {node} {resistance}")


def wires(nodes, rename=None):
    rename = rename or {}
    return "\n".join(f"cw_{node:<10} {rename.get(node, node):<10} 0  "
                     f"{WIRES[node]:.4e}" for node in nodes) + "\n"


def supply_and_bias(corner):
    return f"""\
vsupply vdd 0 {corner.vdd:.4f}
xbias vdd 0 en ibias_cp ibias_vco vmid vvar1 vvar2 bias
{wires(BIAS_NODES)}"""


def vco_load(corner):
    """The vco level on vtune, disabled, as the filter's C3."""
    return f"""\
{control("vco_en", "vco_en", 0.0)}
{control("b0", "b0", 0.0)}
{control("b1", "b1", 0.0)}
{control("b2", "b2", 0.0)}
{control("b3", "b3", 0.0)}
{control("b4", "b4", corner.vdd)}
xvco tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 vco_en ibias_vco vdd 0 vco
"""


def subcircuit(netlist, name):
    """Element lines of subcircuit name in netlist, continuations joined."""
    lines, inside = [], False
    for raw in pathlib.Path(netlist).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:]
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        elif keyword == ".ends" and inside:
            return lines
        elif inside:
            lines.append(line)
    raise BlockError(f"{netlist} holds no subcircuit {name}")


def element_nodes(words):
    """Node positions of an element line's words, by its letter."""
    letter = words[0][0].lower()
    if letter in "crl":
        return range(1, 3)
    if letter == "x":
        names = [k for k, word in enumerate(words) if "=" not in word]
        return range(1, names[-1])
    raise BlockError(f"no stand-in for element {words[0]}")


def vco_stand_in(corner):
    """The disabled vco_core's devices and wire capacitance on vtune, the
    varactor gates and their rails, from the netlist under test.

    Every other net of the core is tied to ground, because the tank, the
    bank and the tail sit at fixed levels while the core is off.
    """
    kept = {"vtune", "vvar1", "vvar2", *vco.VARACTOR_GATES}
    rename = {"vtune": "vtune", "vvar1": "vvar1", "vvar2": "vvar2", "vdd": "vdd",
              **{gate: f"vco_{gate}" for gate in vco.VARACTOR_GATES}}
    stand_in = []
    for line in subcircuit(corner.netlist, "vco_core"):
        words = line.split()
        nodes = element_nodes(words)
        if not any(words[k] in kept for k in nodes):
            continue
        for k in nodes:
            words[k] = rename.get(words[k], "0")
        words[0] = f"{words[0][0]}vco_{words[0]}"
        stand_in.append(" ".join(words))
    return "\n".join(stand_in) + f"""
{VCO_DIODE}
xvco_disable ibias_vco 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def pfd_and_pump(corner):
    """pfd into cp into lf, biased, with the pfd and pump group's wires."""
    return f"""\
{supply_and_bias(corner)}
xpfd ref div arm lock up upb dn dnb hold vdd 0 pfd
xcp  up upb dn dnb arm hold ibias_cp cpout vdd 0 cp
xlf  cpout vtune preset vmid 0 lf
{VCO_DIODE}
{wires(("ref",) + PUMP_NODES)}"""


def transient(saves, stop, interval):
    saves = " ".join(saves)
    return f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saves}
tran {interval:.4e} {stop:.4e} 0 {interval:.4e}
wrdata result.dat {saves}
.endc
.end
"""


def simulate(deck, folder, name, scale="time"):
    log = spice.run(deck, pathlib.Path(folder) / name, name)
    return spice.read_wrdata(log.parent / "result.dat", scale)


# ------------------------------------------------------------------------------
# Pump curve
# ------------------------------------------------------------------------------

def pump_grid(vdd):
    count = int(math.floor((vdd - 2.0 * PUMP_MARGIN) / PUMP_STEP + 1e-6)) + 1
    return [round(PUMP_MARGIN + PUMP_STEP * k, 4) for k in range(count)]


def pump_deck(corner, direction):
    """UP or DN held on through the pfd's own output drivers, out swept."""
    vdd = corner.vdd
    up_state = 0.0 if direction == "up" else vdd
    dn_state = 0.0 if direction == "dn" else vdd
    grid = pump_grid(vdd)
    return f"""\
* pump curve with {direction} held on, corner {corner.name}
{vco.header(corner)}
{supply_and_bias(corner)}
{control("en", "en", vdd)}
{control("arm", "arm", vdd)}
{control("hold", "hold", 0.0)}

* flop states into the pfd's output drivers
{control("upstate", "upstate", up_state)}
{control("dnstate", "dnstate", dn_state)}
xdrive_up upstate up upb vdd 0 pfd_driver
xdrive_dn dnstate dn dnb vdd 0 pfd_driver

xcp up upb dn dnb arm hold ibias_cp out vdd 0 cp
{VCO_DIODE}
{wires(PUMP_NODES, {"cpout": "out"})}
vout out 0 {V_LOCK:.4f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vout {grid[0]:.4f} {grid[-1] + 0.5 * PUMP_STEP:.4f} {PUMP_STEP:.4f}
wrdata result.dat i(vout)
.endc
.end
"""


def read_pump(data, grid, direction):
    """Current magnitude at every grid voltage; the sign must match direction.

    ngspice gives a source's current as flowing into its positive terminal,
    so it is negative while UP sinks from out and positive while DN sources.
    """
    sweep = data["v-sweep"]
    current = data["i(vout)"]
    values = []
    for vout in grid:
        index = int(numpy.argmin(numpy.abs(sweep - vout)))
        if abs(sweep[index] - vout) > 1e-6:
            raise BlockError(f"pump sweep has no point at {vout} V")
        values.append(float(current[index]))
    values = numpy.array(values)
    middle = values[int(numpy.argmin(numpy.abs(numpy.array(grid) - V_LOCK)))]
    sign = -1.0 if direction == "up" else 1.0
    if sign * middle <= 0.0:
        raise BlockError(f"{direction} held on gives {middle:.4g} A at "
                         f"{V_LOCK} V, the wrong direction")
    return numpy.abs(values)


def pump(corner, folder):
    """[[vout, i_up, i_dn], ...] and both currents at V_LOCK."""
    grid = pump_grid(corner.vdd)
    currents = {}
    for direction in ("up", "dn"):
        data = simulate(pump_deck(corner, direction), folder, f"pump_{direction}",
                        scale="v-sweep")
        currents[direction] = read_pump(data, grid, direction)
    rows = [[vout, float(currents["up"][k]), float(currents["dn"][k])]
            for k, vout in enumerate(grid)]
    middle = grid.index(V_LOCK)
    return rows, rows[middle][1], rows[middle][2]


# ------------------------------------------------------------------------------
# Pump charge per cycle in lock
# ------------------------------------------------------------------------------

def pulse_deck(corner, offset, reference_delay):
    """PFD, pump and filter with the disabled vco's loads on vtune, clk_div
    offset after the reference at the detector, the pump's output through a
    probe."""
    vdd = corner.vdd
    stop = FIRST_EDGE + PULSE_CYCLES / F_REFERENCE
    return f"""\
* pump charge per cycle, clk_div {1e12 * offset:.0f} ps after the reference, corner {corner.name}
{vco.header(corner)}
{supply_and_bias(corner)}
xpfd ref div arm lock up upb dn dnb hold vdd 0 pfd
xcp  up upb dn dnb arm hold ibias_cp pump vdd 0 cp
vprobe pump cpout 0
xlf  cpout vtune preset vmid 0 lf
{vco_stand_in(corner)}
{wires(("ref",) + PUMP_NODES)}
{control("en", "en", vdd)}
{step("arm", "arm", vdd, ARM_AT)}
{control("lock", "lock", vdd)}
{control("preset", "preset", 0.0)}
{clock("ref", "ref", R_REFERENCE, vdd, FIRST_EDGE)}
{clock("div", "div", R_CONTROL, vdd, FIRST_EDGE + reference_delay + offset)}
.ic v(cpout)={V_LOCK:.4f} v(vtune)={V_LOCK:.4f} v(xlf.zero)={V_LOCK:.4f}

{transient(["v(xpfd.ref_delayed)", "v(div)", "i(vprobe)"], stop, PFD_STEP)}"""


def cycle_charge(time, reference, divider, current, level):
    """Mean detector error (divider less reference) and mean charge into
    the filter per reference cycle, over the cycles after PULSE_SKIP.

    Each cycle is counted from PULSE_MARK before its reference edge, clear
    of the pulses, so that the pump's slow tail after a pulse stays in its
    own cycle.
    """
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise BlockError("pulse run has no matching time and current")
    if not numpy.all(numpy.isfinite(current)):
        raise BlockError("pulse run current holds NaN or inf")
    references = waves.crossings(time, reference, level, "rise")
    dividers = waves.crossings(time, divider, level, "rise")
    errors = []
    for edge in references[PULSE_SKIP:]:
        nearest = dividers[numpy.argmin(numpy.abs(dividers - edge))] if dividers.size else math.inf
        if abs(nearest - edge) > PULSE_MARK:
            raise BlockError(f"no clk_div edge within {PULSE_MARK:.3g} s of the reference "
                             f"edge at {edge:.4g} s")
        errors.append(nearest - edge)
    marks = references[PULSE_SKIP:] - PULSE_MARK
    if marks.size < 3 or marks[0] < time[0]:
        raise BlockError(f"{marks.size} reference edges to count, need 3")
    charge = numpy.concatenate([[0.0], numpy.cumsum(
        numpy.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    cycles = numpy.diff(numpy.interp(marks, time, charge))
    return float(numpy.mean(errors[:-1])), float(numpy.mean(cycles))


def pulse_gain(points):
    """Charge slope against error, in amperes, from (error, charge) points
    of one sign of error. More error on either side takes more charge out
    of the filter per unit of time the reference leads, so the slope must
    be positive."""
    if len(points) != 2:
        raise BlockError(f"{len(points)} pulse runs on one side, need 2")
    (error_a, charge_a), (error_b, charge_b) = sorted(points)
    if numpy.sign(error_a) != numpy.sign(error_b) or error_b - error_a < 10e-12:
        raise BlockError(f"pulse errors {error_a:.3g} and {error_b:.3g} s are no pair "
                         "on one side")
    gain = -(charge_b - charge_a) / (error_b - error_a)
    if not gain > 0.0:
        raise BlockError(f"pump charge rises with the error ({gain:.3g} A)")
    return float(gain)


def pump_pulse(corner, folder, reference_delay, pool=None):
    """The pump's charge per unit of detector error in lock, for the
    reference leading (UP, the sink) and lagging (DN, the source), in
    amperes.

    The pulses in lock last about a reset pulse, and the pump goes on
    drawing a decaying current for nanoseconds after each, so this
    charge per unit of error differs from the DC currents of the pump
    curve.
    """
    offsets = [side * error for side in (1, -1) for error in PULSE_ERRORS]

    def one(offset):
        name = f"pulse_{'ref' if offset > 0 else 'div'}_{round(1e12 * abs(offset))}ps"
        data = simulate(pulse_deck(corner, offset, reference_delay), folder, name)
        return cycle_charge(data["time"], data["v(xpfd.ref_delayed)"], data["v(div)"],
                            data["i(vprobe)"], 0.5 * corner.vdd)

    points = list(pool.map(one, offsets) if pool else map(one, offsets))
    up = [point for point in points if point[0] > 0.0]
    dn = [point for point in points if point[0] < 0.0]
    return pulse_gain(up), pulse_gain(dn)


# ------------------------------------------------------------------------------
# Leakage in hold
# ------------------------------------------------------------------------------

def leakage_deck(corner, stuck):
    """Pump in hold with UP or DN stuck high, filter node held at V_LOCK."""
    vdd = corner.vdd
    up_state = 0.0 if stuck == "up" else vdd
    dn_state = 0.0 if stuck == "dn" else vdd
    return f"""\
* leakage in hold, {stuck} stuck high, corner {corner.name}
{vco.header(corner, levels=("vco",))}
{supply_and_bias(corner)}
{control("en", "en", vdd)}
{control("arm", "arm", vdd)}
{control("hold", "hold", vdd)}
{control("preset", "preset", 0.0)}
{control("upstate", "upstate", up_state)}
{control("dnstate", "dnstate", dn_state)}
xdrive_up upstate up upb vdd 0 pfd_driver
xdrive_dn dnstate dn dnb vdd 0 pfd_driver

xcp up upb dn dnb arm hold ibias_cp cpout vdd 0 cp
xlf cpout vtune preset vmid 0 lf
{vco_load(corner)}
{wires(PUMP_NODES)}
* the filter node held where the loop locks
vnode cpout 0 {V_LOCK:.4f}

.control
set num_threads=1
op
let leak = i(vnode)
print leak
.endc
.end
"""


def leakage(corner, folder):
    """Signed current into the filter node in hold, worse of UP and DN stuck.

    Positive current raises vtune. The source's current is positive when the
    blocks drive current into the node, because it then flows into the
    source's positive terminal.
    """
    values = []
    for stuck in ("up", "dn"):
        name = f"leakage_{stuck}"
        log = spice.run(leakage_deck(corner, stuck), pathlib.Path(folder) / name,
                        name)
        values.append(spice.read_measures(log, ["leak"])["leak"])
    return waves.worst_abs(values)


# ------------------------------------------------------------------------------
# Filter values
# ------------------------------------------------------------------------------

def filter_frequencies():
    return sorted(set(FIT_FREQUENCY + (CHECK_FREQUENCY,) + R3_FREQUENCY))


def filter_deck(corner):
    """Two copies of lf: one driven at in with vtune open, one driven at
    vtune with in held."""
    vdd = corner.vdd
    lines = []
    for index, frequency in enumerate(filter_frequencies()):
        lines += [f"ac lin 1 {frequency:.4e} {frequency:.4e}",
                  f"let in{index}_re = real(-i(vdrive_in))",
                  f"let in{index}_im = imag(-i(vdrive_in))",
                  f"let vt{index}_re = real(-i(vdrive_vtune))",
                  f"let vt{index}_im = imag(-i(vdrive_vtune))",
                  f"print in{index}_re in{index}_im vt{index}_re vt{index}_im"]
    analyses = "\n".join(lines)
    return f"""\
* loop filter admittance, corner {corner.name}
{vco.header(corner)}
{supply_and_bias(corner)}
{control("en", "en", vdd)}
{control("preset", "preset", 0.0)}
{VCO_DIODE}
{vco.CP_DIODE}

* in driven, vtune open
vdrive_in  in_a  0  dc {V_LOCK:.4f} ac 1
xlf_a      in_a  vtune_a  preset  vmid  0  lf

* vtune driven, in held
vhold_in   in_b  0  {V_LOCK:.4f}
vdrive_vtune vtune_b 0 dc {V_LOCK:.4f} ac 1
xlf_b      in_b  vtune_b  preset  vmid  0  lf

.control
set num_threads=1
{analyses}
.endc
.end
"""


def filter_admittance(model, frequency):
    """Admittance into in of C2 beside R2 in series with C1."""
    r2, c1, c2 = model
    s = 2j * math.pi * frequency
    return s * c2 + 1.0 / (r2 + 1.0 / (s * c1))


def _checked(points, capacitive=True):
    checked = []
    for frequency, admittance in points:
        admittance = complex(admittance)
        if not (math.isfinite(frequency) and frequency > 0.0
                and math.isfinite(admittance.real)
                and math.isfinite(admittance.imag)):
            raise BlockError(f"admittance {admittance} at {frequency} Hz")
        if admittance.real <= 0.0 or (capacitive and admittance.imag <= 0.0):
            raise BlockError(f"admittance {admittance:.4g} S at {frequency:.4g} Hz "
                             "is not a passive RC load")
        checked.append((float(frequency), admittance))
    return checked


def fit_filter(fit, check, vtune_points, tolerance=FIT_TOLERANCE):
    """R2, C1, C2 and R3 from the lf's admittances.

    fit and check are (f_hz, admittance into in with vtune open); the three
    values are solved from the fit points and must predict every check point
    within tolerance. vtune_points are (f_hz, admittance into vtune with in
    held); R3 is the real part of their impedance and must agree between
    points within tolerance.
    """
    fit = _checked(fit)
    check = _checked(check)
    vtune_points = _checked(vtune_points, capacitive=False)
    if len(fit) < 2 or not check or len(vtune_points) < 2:
        raise BlockError("the filter fit needs two fit points, a check point "
                         "and two vtune points")

    # first guess from the two ends: 1/R2 at the top, C1 + C2 at the bottom
    low = min(fit, key=lambda point: point[0])
    high = max(fit, key=lambda point: point[0])
    r2 = 1.0 / high[1].real
    c1 = low[1].imag / (2 * math.pi * low[0])
    c2 = max(high[1].imag / (2 * math.pi * high[0]) - c1 / (
        1.0 + (2 * math.pi * high[0] * r2 * c1) ** 2), 1e-3 * c1)

    def residuals(logs):
        model = numpy.exp(logs)
        errors = []
        for frequency, admittance in fit:
            error = (filter_admittance(model, frequency) - admittance) / abs(admittance)
            errors += [error.real, error.imag]
        return errors

    result = optimize.least_squares(residuals, numpy.log([r2, c1, c2]),
                                    xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise BlockError(f"filter fit did not converge: {result.message}")
    r2, c1, c2 = (float(value) for value in numpy.exp(result.x))

    for frequency, admittance in fit + check:
        error = abs(filter_admittance((r2, c1, c2), frequency) - admittance) / abs(admittance)
        if error > tolerance:
            raise BlockError(f"filter fit is {100 * error:.1f} % off at "
                             f"{frequency:.4g} Hz (R2 {r2:.4g}, C1 {c1:.4g}, "
                             f"C2 {c2:.4g})")

    resistances = [(1.0 / admittance).real for _, admittance in vtune_points]
    r3 = float(numpy.mean(resistances))
    if max(resistances) - min(resistances) > tolerance * r3:
        raise BlockError(f"R3 differs between frequencies: {resistances}")
    return {"r2": r2, "c1": c1, "c2": c2, "r3": r3}


def filter_values(corner, folder):
    log = spice.run(filter_deck(corner), pathlib.Path(folder) / "filter", "filter")
    frequencies = filter_frequencies()
    names = [f"{port}{index}_{part}" for index in range(len(frequencies))
             for port in ("in", "vt") for part in ("re", "im")]
    values = spice.read_measures(log, names)
    admittance = {(port, frequency): complex(values[f"{port}{index}_re"],
                                             values[f"{port}{index}_im"])
                  for index, frequency in enumerate(frequencies)
                  for port in ("in", "vt")}
    return fit_filter([(f, admittance["in", f]) for f in FIT_FREQUENCY],
                      [(CHECK_FREQUENCY, admittance["in", CHECK_FREQUENCY])],
                      [(f, admittance["vt", f]) for f in R3_FREQUENCY])


# ------------------------------------------------------------------------------
# Preset level and settling
# ------------------------------------------------------------------------------

def preset_deck(corner):
    vdd = corner.vdd
    nodes = ("cpout", "vtune", "xlf.zero")
    start = " ".join(f"v({node})={PRESET_START:.4f}" for node in nodes)
    return f"""\
* filter preset from {PRESET_START} V, corner {corner.name}
{vco.header(corner, levels=("vco",))}
{supply_and_bias(corner)}
{control("en", "en", vdd)}
{step("preset", "preset", vdd, 10 * PRESET_STEP)}
{vco.CP_DIODE}
xlf cpout vtune preset vmid 0 lf
{wires(("cpout",))}{vco_load(corner)}
.ic {start}

{transient(["v(vmid)", "v(vtune)", "v(xlf.zero)", "v(preset)"],
           PRESET_STOP, PRESET_STEP)}"""


def settling_tau(time, value, final, start, tail=TAIL):
    """Dominant time constant of value settling to final after start.

    The log of the error is fitted by a line between the two error fractions
    of tail, taken of the error at start.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.shape != value.shape or not (numpy.all(numpy.isfinite(time))
                                         and numpy.all(numpy.isfinite(value))
                                         and math.isfinite(final)):
        raise BlockError("settling waveform is garbled")
    error = numpy.abs(value - final)
    after = time >= start
    if not numpy.any(after):
        raise BlockError("no samples after the step")
    initial = error[after][0]
    if initial <= 0.0:
        raise BlockError("the step starts settled")
    high, low = tail[0] * initial, tail[1] * initial
    window = after & (error <= high) & (error >= low)
    first = numpy.flatnonzero(after & (error <= high))
    last = numpy.flatnonzero(after & (error < low))
    if first.size == 0 or last.size == 0:
        raise BlockError(f"the error never falls to {tail[1]:.0%} of the step")
    window[last[0]:] = False
    window[:first[0]] = False
    if numpy.count_nonzero(window) < 5:
        raise BlockError("too few samples on the settling tail")
    slope, _ = numpy.polyfit(time[window], numpy.log(error[window]), 1)
    if slope >= 0.0:
        raise BlockError("the error grows on the settling tail")
    return -1.0 / slope


def preset(corner, folder):
    """vmid and the slower of the vtune and C1 settling time constants."""
    data = simulate(preset_deck(corner), folder, "preset")
    time = data["time"]
    vmid = float(numpy.mean(data["v(vmid)"][time >= 0.9 * PRESET_STOP]))
    start = waves.crossings(time, data["v(preset)"], 0.5 * corner.vdd, "rise")
    if start.size != 1:
        raise BlockError(f"preset rises {start.size} times")
    taus = [settling_tau(time, data[node], vmid, start[0])
            for node in ("v(vtune)", "v(xlf.zero)")]
    tau = max(taus)
    if tau > 0.1 * (PRESET_STOP - start[0]):
        raise BlockError(f"preset settles with {tau:.3g} s, too slow for the "
                         f"{PRESET_STOP:.3g} s run")
    return vmid, tau


# ------------------------------------------------------------------------------
# PFD reset pulse and watchdog
# ------------------------------------------------------------------------------

def clock(name, node, resistance, vdd, delay, period=1.0 / F_REFERENCE):
    half = 0.5 * period - EDGE
    return (f"v{name} {node}_s 0 pulse(0 {vdd:.4f} {delay:.4e} {EDGE:.4e} "
            f"{EDGE:.4e} {half:.4e} {period:.4e})\n"
            f"r{name} {node}_s {node} {resistance}")


def reset_deck(corner):
    vdd = corner.vdd
    return f"""\
* pfd reset pulse with coincident edges, corner {corner.name}
{vco.header(corner)}
{pfd_and_pump(corner)}
{control("en", "en", vdd)}
{step("arm", "arm", vdd, ARM_AT)}
{control("lock", "lock", vdd)}
{control("preset", "preset", 0.0)}
{clock("ref", "ref", R_REFERENCE, vdd, FIRST_EDGE)}
{clock("div", "div", R_CONTROL, vdd, FIRST_EDGE)}
.ic v(cpout)={V_LOCK:.4f} v(vtune)={V_LOCK:.4f} v(xlf.zero)={V_LOCK:.4f}

{transient(["v(up)", "v(dn)", "v(ref)", "v(div)"],
           FIRST_EDGE + PFD_CYCLES / F_REFERENCE, PFD_STEP)}"""


def overlaps(time, up, dn, level):
    """UP and DN overlap after each pair of coincident rising edges."""
    pulses = []
    for signal in (up, dn):
        rises = waves.crossings(time, signal, level, "rise")
        falls = waves.crossings(time, signal, level, "fall")
        pairs = []
        for rise in rises:
            later = falls[falls > rise]
            if later.size:
                pairs.append((rise, later[0]))
        pulses.append(pairs)
    up_pulses, dn_pulses = pulses
    if not up_pulses or len(up_pulses) != len(dn_pulses):
        raise BlockError(f"{len(up_pulses)} UP pulses against "
                         f"{len(dn_pulses)} DN pulses")
    widths = []
    for (up_rise, up_fall), (dn_rise, dn_fall) in zip(up_pulses, dn_pulses):
        if abs(up_rise - dn_rise) > 0.5 / F_REFERENCE:
            raise BlockError("UP and DN pulses do not pair up")
        widths.append(min(up_fall, dn_fall) - max(up_rise, dn_rise))
    widths = numpy.array(widths)
    if numpy.any(widths <= 0.0):
        raise BlockError("UP and DN do not overlap")
    return widths


def reset_pulse(corner, folder):
    """Mean UP/DN overlap over the cycles after the first."""
    data = simulate(reset_deck(corner), folder, "reset_pulse")
    widths = overlaps(data["time"], data["v(up)"], data["v(dn)"],
                      0.5 * corner.vdd)
    if widths.size < 3:
        raise BlockError(f"{widths.size} reset pulses")
    return float(numpy.mean(widths[1:]))


def watchdog_deck(corner, kind, side):
    """One edge on side (ref or div) with no partner, lock high for short."""
    vdd = corner.vdd
    lock = vdd if kind == "short" else 0.0
    other = "div" if side == "ref" else "ref"
    resistance = {"ref": R_REFERENCE, "div": R_CONTROL}
    return f"""\
* pfd watchdog, {kind}, lone {side} edge, corner {corner.name}
{vco.header(corner)}
{pfd_and_pump(corner)}
{control("en", "en", vdd)}
{step("arm", "arm", vdd, ARM_AT)}
{control("lock", "lock", lock)}
{control("preset", "preset", 0.0)}
{step(side, side, vdd, FIRST_EDGE, resistance[side])}
{control(other, other, 0.0)}
.ic v(cpout)={V_LOCK:.4f} v(vtune)={V_LOCK:.4f} v(xlf.zero)={V_LOCK:.4f}

{transient(["v(up)", "v(dn)", "v(hold)"], FIRST_EDGE + WATCHDOG_RUN[kind],
           PFD_STEP)}"""


def hold_delay(time, pulse, hold, level):
    """Time from the pulse's first rise to the first rise of hold after it."""
    rises = waves.crossings(time, pulse, level, "rise")
    if rises.size != 1:
        raise BlockError(f"the lone edge gives {rises.size} pulses")
    holds = waves.crossings(time, hold, level, "rise")
    holds = holds[holds > rises[0]]
    if holds.size == 0:
        raise BlockError("hold never rises")
    falls = waves.crossings(time, pulse, level, "fall")
    if numpy.any((falls > rises[0]) & (falls < holds[0])):
        raise BlockError("the pulse ends before hold rises")
    return float(holds[0] - rises[0])


def watchdog_run(corner, folder, kind, side):
    name = f"watchdog_{kind}_{side}"
    data = simulate(watchdog_deck(corner, kind, side), folder, name)
    pulse = data["v(up)"] if side == "ref" else data["v(dn)"]
    return hold_delay(data["time"], pulse, data["v(hold)"], 0.5 * corner.vdd)


WATCHDOG_RUNS = tuple((kind, side) for kind in ("short", "long")
                      for side in ("ref", "div"))


def watchdog_figures(delays):
    """(short, long) from {(kind, side): delay}, the longer side of each."""
    missing = [run for run in WATCHDOG_RUNS if run not in delays]
    if missing:
        raise BlockError(f"no watchdog delay for {missing}")
    return tuple(max(delays[kind, "ref"], delays[kind, "div"])
                 for kind in ("short", "long"))


def watchdog(corner, folder, pool=None):
    """(short, long): the longer of the UP and DN delays until hold, each."""
    if pool is None:
        delays = [watchdog_run(corner, folder, *run) for run in WATCHDOG_RUNS]
    else:
        delays = list(pool.map(lambda run: watchdog_run(corner, folder, *run),
                               WATCHDOG_RUNS))
    return watchdog_figures(dict(zip(WATCHDOG_RUNS, delays)))


# ------------------------------------------------------------------------------
# Divider release
# ------------------------------------------------------------------------------

def release_events():
    period = 1.0 / F_TANK
    return [RELEASE_HOLD + k * RELEASE_BLOCK + k * period / RELEASE_PHASES
            for k in range(RELEASE_PHASES)]


def kit_cells(corner):
    """The kit's standard-cell SPICE, from the kit that the header loads."""
    for line in corner.header.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and "/libs.tech/" in words[1]:
            path = pathlib.Path(words[1].split("/libs.tech/")[0]) / KIT_CELLS
            if not path.is_file():
                raise BlockError(f"no standard cells at {path}")
            return path
    raise BlockError(f"{corner.header} loads no kit library")


def pwl(points):
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def release_deck(corner):
    """The release flop clocked by ref_in into the divider and the logic.

    The flop is the kit cell that synthesis gives div_rst, loaded by the
    divider and the two gates of the logic that read div_rst. The pfd on the
    same ref_in shows the reference edge at its flop.
    """
    vdd = corner.vdd
    period = 1.0 / F_REFERENCE
    reference, data = [(0.0, 0.0)], [(0.0, vdd)]
    for index, at in enumerate(release_events()):
        for edge in (at - period, at):
            reference += [(edge, 0.0), (edge + EDGE, vdd),
                          (edge + 0.5 * period, vdd), (edge + 0.5 * period + EDGE, 0.0)]
        rise, fall = at - period - RELEASE_SETUP, at - period + RELEASE_SETUP
        if index:
            data += [(rise, 0.0), (rise + EDGE, vdd)]
        data += [(fall, vdd), (fall + EDGE, 0.0)]
    stop = release_events()[-1] + RELEASE_BLOCK - RELEASE_HOLD
    tank_step = 1.0 / (F_TANK * vco.STEPS_CYCLE)
    saves = ["v(ref)", "v(div_rst)", "v(clk_div)", "v(xpfd.ref_delayed)"]
    return f"""\
* divider release from a reference edge, corner {corner.name}
{vco.header(corner, levels=("divider",))}.include {kit_cells(corner)}
vsupply vdd 0 {vdd:.4f}
{control("en", "en", vdd)}

* tank node through its own resistance
vtank tank_s 0 sin({0.5 * vdd:.4f} {TANK_SWING} {F_TANK:.6e} 0 0 0)
rtank tank_s tank {R_TANK}

* reference and the release flop's data
vref ref_s 0 pwl({pwl(reference)})
rref ref_s ref {R_REFERENCE}
vd d_s 0 pwl({pwl(data)})
rd d_s d {R_CONTROL}
{control("reset_b", "reset_b", vdd)}

* release flop and the logic gates that read div_rst
xflop ref d reset_b 0 0 vdd vdd div_rst sky130_fd_sc_hd__dfrtp_1
xnext div_rst 0 vdd 0 0 vdd vdd next_set sky130_fd_sc_hd__nor3b_1
xkeep 0 0 div_rst 0 0 vdd vdd next_realigned sky130_fd_sc_hd__a21o_1

* The operating point starts with div_rst set, because none is found at ff
* and -40 C for a running divider whose clock sits at mid-rail. The flop
* may drop that level at once, so only the falls after the first reference
* edge count.
.ic v(div_rst)={vdd:.4f}

xdiv tank div_rst clk_div en vdd 0 divider

* next stages, the pfd on ref and clk_div and the logic clock tree
xpfd ref clk_div arm lock up upb dn dnb hold vdd 0 pfd
{control("arm", "arm", 0.0)}
{control("lock", "lock", 0.0)}
ctree clk_div 0 {C_CLOCK_TREE:.4e}
{wires(("ref",))}
{transient(saves, stop, tank_step)}"""


def release_timing(time, reference, reset, output, delayed, level, events, window,
                   start=0.0):
    """Per release event: ref rising to div_rst falling (the flop), div_rst
    falling to the first clk_div rising edge (the divider), and ref rising
    to the pfd's delayed reference rising (the matched delay).

    div_rst must fall once for each event after start.
    """
    references = waves.crossings(time, reference, level, "rise")
    falls = waves.crossings(time, reset, level, "fall")
    falls = falls[falls > start]
    outputs = waves.crossings(time, output, level, "rise")
    arrivals = waves.crossings(time, delayed, level, "rise")
    if falls.size != len(events):
        raise BlockError(f"div_rst falls {falls.size} times after {start:.4g} s, "
                         f"expected {len(events)}")

    def first(edges, after, name):
        found = edges[(edges > after) & (edges < after + window)]
        if found.size == 0:
            raise BlockError(f"no {name} within {window:.3g} s of {after:.4g} s")
        return found[0]

    flop, divider, matched = [], [], []
    for at in events:
        edge = first(references, at, "reference edge")
        fall = first(falls, edge, "div_rst fall")
        flop.append(fall - edge)
        divider.append(first(outputs, fall, "clk_div edge") - fall)
        matched.append(first(arrivals, edge, "delayed reference edge") - edge)
    return numpy.array(flop), numpy.array(divider), numpy.array(matched)


def release(corner, folder):
    """Release flop, divider release and matched delay, each the mean over
    tank phases spread across one period, and the restart error of each
    phase."""
    data = simulate(release_deck(corner), folder, "release")
    flop, divider, matched = release_timing(
        data["time"], data["v(ref)"], data["v(div_rst)"], data["v(clk_div)"],
        data["v(xpfd.ref_delayed)"], 0.5 * corner.vdd, release_events(),
        RELEASE_BLOCK - RELEASE_HOLD, RELEASE_HOLD - 1.0 / F_REFERENCE)
    return {"release_flop":    float(numpy.mean(flop)),
            "release_delay":   float(numpy.mean(divider)),
            "reference_delay": float(numpy.mean(matched)),
            "restart_errors":  [float(e) for e in flop + divider - matched]}


# The detector is armed and clk_div follows each reference edge as in lock,
# because the armed flops load the delay line's last stage and lengthen it
# by 4 to 5 ps against a disarmed detector.
DIVIDER_LAG    = 0.9e-9


def reference_deck(corner):
    """The pfd's delay line in lock, for a bench that needs it before its runs."""
    vdd = corner.vdd
    return f"""\
* pfd reference delay, corner {corner.name}
{vco.header(corner)}
{pfd_and_pump(corner)}
{control("en", "en", vdd)}
{control("arm", "arm", vdd)}
{control("lock", "lock", 0.0)}
{control("preset", "preset", 0.0)}
{clock("div", "div", R_CONTROL, vdd, FIRST_EDGE + DIVIDER_LAG)}
{clock("ref", "ref", R_REFERENCE, vdd, FIRST_EDGE)}
.ic v(cpout)={V_LOCK:.4f} v(vtune)={V_LOCK:.4f} v(xlf.zero)={V_LOCK:.4f}

{transient(["v(ref)", "v(xpfd.ref_delayed)"], FIRST_EDGE + 2.0 / F_REFERENCE, PFD_STEP)}"""


def reference_delays(time, reference, delayed, level, window):
    """Each ref rising edge to the first delayed reference rising edge within
    window after it, one delayed edge for each."""
    edges = waves.crossings(time, reference, level, "rise")
    arrivals = waves.crossings(time, delayed, level, "rise")
    if edges.size == 0 or arrivals.size != edges.size:
        raise BlockError(f"{edges.size} reference edges against {arrivals.size} "
                         "delayed ones")
    delays = []
    for edge in edges:
        later = arrivals[(arrivals > edge) & (arrivals < edge + window)]
        if later.size == 0:
            raise BlockError(f"no delayed reference within {window:.3g} s of {edge:.4g} s")
        delays.append(later[0] - edge)
    return numpy.array(delays)


def reference_delay(corner, folder):
    """ref rising to the delayed reference rising, the mean over two edges."""
    data = simulate(reference_deck(corner), folder, "reference_delay")
    return float(numpy.mean(reference_delays(
        data["time"], data["v(ref)"], data["v(xpfd.ref_delayed)"], 0.5 * corner.vdd,
        0.5 / F_REFERENCE)))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# Draw of the tank noise in a run without mismatch, so that the start-up
# time repeats from run to run
NOISE_SEED     = 1


def tank_noise(corner, stop, interval, window=None):
    """The coil's thermal noise as a seeded PWL current across the tank.

    A noiseless transient starts the tank from numerical error alone, which
    sets no defined start-up time. The noise of R_PARALLEL alone is injected
    (4kT/R one-sided, white up to 1/(2 interval)), and the devices' own noise
    is left out, so the tank grows later than it would with every source.
    The draw always spans 0 to stop. With window (start, end) only its
    samples inside the window are written, the current is zero outside, and
    the PWL has no breakpoint there.
    """
    kelvin = corner.temp + 273.15
    sigma = math.sqrt(4.0 * BOLTZMANN * kelvin / R_PARALLEL / (2.0 * interval))
    count = int(math.ceil(stop / interval)) + 1
    samples = numpy.random.default_rng(
        NOISE_SEED if corner.seed is None else corner.seed).normal(0.0, sigma, count)
    first, last = 0, count - 1
    if window is not None:
        start, end = window
        if not 0.0 < start < end < stop:
            raise BlockError(f"noise window {start:.4g} to {end:.4g} s is not "
                             f"inside the run of {stop:.4g} s")
        first = int(math.ceil(start / interval - 1e-6))
        last = int(math.floor(end / interval + 1e-6))
        samples[first] = 0.0
    samples[last] = 0.0
    points = [f"{k * interval:.6e} {samples[k]:.4e}" for k in range(first, last + 1)]
    if first > 0:
        points.insert(0, "0 0")
    lines = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "inoise tn tp pwl(\n+ " + "\n+ ".join(lines) + ")"


def startup_deck(corner):
    vdd = corner.vdd
    code, vtune = vco.POWER_POINT
    enable = f"pwl(0 0 {STARTUP_EN:.4e} 0 {STARTUP_EN + EDGE:.4e} {vdd:.4f})"
    return f"""\
* bias and vco start-up from en, corner {corner.name}
{vco.circuit(corner, code, f"vtune vtune 0 {vtune:.4f}", enable)}
* tank noise
{tank_noise(corner, STARTUP_STOP, NOISE_INTERVAL, NOISE_WINDOW)}

{startup_control(["v(tp)", "v(tn)", "v(en)"])}"""


def startup_control(saves):
    """The start-up transient, paused once tp first passes STARTUP_GROWN and
    ended STARTUP_RUN later, or at STARTUP_STOP where that comes first.

    The first stop condition is deleted before the run resumes, because it
    would otherwise stop the run again at the next point.
    """
    saves = " ".join(saves)
    return vco.control_lines(saves, [
        f"stop when v(tp) > {STARTUP_GROWN:.4f}",
        f"tran {STARTUP_STEP:.4e} {STARTUP_STOP:.4e} 0 {STARTUP_STEP:.4e}",
        "let grown = time[length(time) - 1]",
        f"if grown < {STARTUP_STOP - 0.5 * STARTUP_STEP:.6e}",
        f"  let finish = grown + {STARTUP_RUN:.4e}",
        "  delete all",
        "  stop when time > $&finish",
        "  resume",
        "end",
        f"wrdata result.dat {saves}"])


def startup_end(time, tank):
    """Check that the run ended where startup_control ends it.

    ngspice writes the stop time into its condition with six digits, so the
    end may come up to a step early.
    """
    grown = numpy.flatnonzero(tank > STARTUP_GROWN)
    end = time[-1]
    if grown.size and time[grown[0]] + STARTUP_RUN < STARTUP_STOP:
        finish = time[grown[0]] + STARTUP_RUN
        if not finish - STARTUP_STEP < end <= finish + 2.0 * STARTUP_STEP:
            raise BlockError(f"the start-up run ended at {end:.6e} s, not just "
                             f"after {finish:.6e} s")
    elif abs(end - STARTUP_STOP) > 1e-3 * STARTUP_STEP:
        raise BlockError(f"the start-up run ended at {end:.6e} s, not at "
                         f"{STARTUP_STOP:.6e} s")


def envelope_time(time, swing, start, last, level=STARTUP_LEVEL,
                  spread=SETTLED_SPREAD):
    """Time after start from which every peak of swing stays at or above
    level of the settled peak, the mean peak over the final last seconds.

    Returns (time, settled peak).
    """
    time = numpy.asarray(time, dtype=float)
    swing = numpy.asarray(swing, dtype=float)
    if time.shape != swing.shape or time.size < 3:
        raise BlockError("time and swing do not match")
    interior = (swing[1:-1] >= swing[:-2]) & (swing[1:-1] > swing[2:])
    peaks = numpy.flatnonzero(interior) + 1
    peaks = peaks[swing[peaks] > 0.0]
    settled_peaks = peaks[time[peaks] >= time[-1] - last]
    if settled_peaks.size < 10:
        raise BlockError(f"{settled_peaks.size} peaks in the settled window")
    settled = float(numpy.mean(swing[settled_peaks]))
    if numpy.ptp(swing[settled_peaks]) > spread * settled:
        raise BlockError("the amplitude has not settled by the end of the run")

    peaks = peaks[time[peaks] > start]
    low = numpy.flatnonzero(swing[peaks] < level * settled)
    if low.size == 0:
        raise BlockError("the swing is settled at the enable edge")
    if low[-1] + 1 >= peaks.size:
        raise BlockError("the swing never stays at its settled level")
    return float(time[peaks[low[-1] + 1]] - start), settled


def startup(corner, folder):
    data = simulate(startup_deck(corner), folder, "startup")
    time = data["time"]
    startup_end(time, data["v(tp)"])
    start = waves.crossings(time, data["v(en)"], 0.5 * corner.vdd, "rise")
    if start.size != 1:
        raise BlockError(f"en rises {start.size} times")
    delay, amplitude = envelope_time(time, data["v(tp)"] - data["v(tn)"],
                                     start[0], STARTUP_LAST)
    if amplitude < vco.MIN_AMPLITUDE:
        raise BlockError(f"settled swing of {amplitude:.3f} V")
    return delay


# ------------------------------------------------------------------------------
# vtune port with the tank running
# ------------------------------------------------------------------------------

def port_deck(corner, code, vtune, frequencies=PORT_FREQUENCY):
    """Two small tones on vtune around its level, the tank at the code."""
    low, high = frequencies
    stop = port_stop(frequencies)
    source = (f"vtune vtune_tone vtune_base sin(0 {PORT_AMPLITUDE:.4e} {high:.6e} 0 0 0)\n"
              f"vtune_base vtune_base 0 dc {vtune:.4f} "
              f"sin({vtune:.4f} {PORT_AMPLITUDE:.4e} {low:.6e} 0 0 0)\n"
              f"vport vtune_tone vtune 0")
    saves = ["v(vtune)", "i(vport)"]
    return f"""\
* vtune port, code {code}, vtune {vtune:.3f} V, corner {corner.name}
{vco.circuit(corner, code, source)}
* The kick unbalances the tank at the operating point so that it starts.
{vco.start_lines(corner, vco.start_state(corner))}
{transient(saves, stop, PORT_STEP)}"""


def port_stop(frequencies=PORT_FREQUENCY):
    return PORT_SETTLE + 1.0 / min(frequencies) + PORT_MARGIN


def tone_phasors(time, value, frequencies, start, stop):
    """Complex amplitudes c_k of Re(c_k exp(j 2 pi f_k t)) in value.

    A least-squares fit over start to stop, each sample weighed by the time
    it stands for, of a quadratic drift and a cosine and sine at each
    frequency. The drift terms take off the offset and a slow settling, so
    the window need only hold one period of the lowest tone.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if (time.shape != value.shape or time.ndim != 1 or time.size < 2
            or not numpy.all(numpy.isfinite(time))
            or not numpy.all(numpy.isfinite(value))):
        raise BlockError("port waveform is not a finite series against time")
    if start < time[0] or stop > time[-1] or not start < stop:
        raise BlockError(f"port window {start:.6g} to {stop:.6g} s is not inside "
                         f"the run's {time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time >= start) & (time <= stop)
    t, y = time[inside], value[inside]
    if t.size < 100:
        raise BlockError(f"{t.size} port samples in the window, need 100")
    width = numpy.diff(t)
    weight = numpy.sqrt(numpy.concatenate([[0.0], width]) * 0.5
                        + numpy.concatenate([width, [0.0]]) * 0.5)
    tau = 2.0 * (t - start) / (stop - start) - 1.0
    columns = [numpy.ones(t.size), tau, tau ** 2]
    for frequency in frequencies:
        omega = 2.0 * math.pi * frequency
        columns += [numpy.cos(omega * t), numpy.sin(omega * t)]
    matrix = numpy.stack(columns, axis=1) * weight[:, None]
    solution, *_ = numpy.linalg.lstsq(matrix, y * weight, rcond=None)
    return [complex(solution[3 + 2 * k], -solution[4 + 2 * k])
            for k in range(len(frequencies))]


def port_impedance(time, voltage, current, frequencies, start, amplitude):
    """(f_hz, V/I) at each tone from the phasors after start.

    current flows into the port. Each tone of the voltage must come within
    a fifth of amplitude, or the drive is not the one the deck asked for.
    The fit spans one period of the lowest tone, whose harmonics the others
    must be, so that no tone leaks into another.

    The current carries the tank's ripple at twice its frequency, some
    hundred times the tones, whose ends leak into a transform of the current
    by about a percent, which is all of R_in at 1 MHz. The charge holds that
    ripple down by the tank's frequency over the tones', so the current's
    phasor is taken as j w times the charge's.
    """
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise BlockError("port time and current do not match")
    charge = numpy.concatenate([[0.0], numpy.cumsum(
        numpy.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    window = 1.0 / min(frequencies)
    for frequency in frequencies:
        if abs(frequency * window - round(frequency * window)) > 1e-6:
            raise BlockError(f"port tone {frequency:.4g} Hz is no harmonic of "
                             f"{1.0 / window:.4g} Hz")
    stop = start + window
    voltages = tone_phasors(time, voltage, frequencies, start, stop)
    charges = tone_phasors(time, charge, frequencies, start, stop)
    points = []
    for frequency, v, q in zip(frequencies, voltages, charges):
        i = 2j * math.pi * frequency * q
        if not abs(abs(v) - amplitude) <= 0.2 * amplitude:
            raise BlockError(f"port drive of {abs(v):.4g} V at {frequency:.4g} Hz, "
                             f"not {amplitude:.4g} V")
        if not abs(i) > 0.0:
            raise BlockError(f"no port current at {frequency:.4g} Hz")
        points.append((float(frequency), complex(v / i)))
    return points


def fit_port(points, tolerance=PORT_TOLERANCE):
    """R_in and C in series from (f_hz, impedance) points.

    The fit weighs each point by 1/|Z|^2, which makes its residual an
    admittance, because the current's error does not grow with frequency.
    Every point must come within tolerance of the fit in admittance.
    """
    if len({frequency for frequency, _ in points}) < 2:
        raise BlockError("the port fit needs two frequencies")
    rows, values = [], []
    for frequency, impedance in points:
        impedance = complex(impedance)
        if not (math.isfinite(frequency) and frequency > 0.0
                and math.isfinite(impedance.real) and math.isfinite(impedance.imag)
                and impedance != 0.0):
            raise BlockError(f"port impedance {impedance} at {frequency} Hz")
        weight = 1.0 / abs(impedance) ** 2
        omega = 2.0 * math.pi * frequency
        rows += [[weight, 0.0], [0.0, -weight / omega]]
        values += [weight * impedance.real, weight * impedance.imag]
    (resistance, elastance), *_ = numpy.linalg.lstsq(numpy.array(rows),
                                                    numpy.array(values), rcond=None)
    if not (resistance > 0.0 and elastance > 0.0):
        raise BlockError(f"the port fits R {resistance:.4g} ohm and 1/C "
                         f"{elastance:.4g} /F, not a series R and C")
    capacitance = 1.0 / elastance
    for frequency, impedance in points:
        model = resistance + 1.0 / (2j * math.pi * frequency * capacitance)
        miss = abs(1.0 / model - 1.0 / impedance) * abs(impedance)
        if miss > tolerance:
            raise BlockError(f"port fit is {100 * miss:.1f} % off at {frequency:.4g} Hz "
                             f"(R {resistance:.4g} ohm, C {capacitance:.4g} F)")
    return float(resistance), float(capacitance)


def port_run(corner, folder, code, vtune, frequencies=PORT_FREQUENCY):
    name = f"port_{vco.point_name(code, vtune)}"
    data = simulate(port_deck(corner, code, vtune, frequencies), folder, name)
    # ngspice gives vport's current from vtune_tone into vtune, into the port
    points = port_impedance(data["time"], data["v(vtune)"], data["i(vport)"],
                            frequencies, PORT_SETTLE, PORT_AMPLITUDE)
    return fit_port(points)


def port(corner, folder, points, pool, frequencies=PORT_FREQUENCY):
    """[[vtune, r_in, c], ...] of the vtune port at each (code, vtune)."""
    points = sorted(set((int(code), round(float(vtune), 4)) for code, vtune in points),
                    key=lambda point: point[1])
    if len({vtune for _, vtune in points}) != len(points):
        raise BlockError(f"port points share a vtune: {points}")
    fits = pool.map(lambda point: port_run(corner, folder, *point, frequencies), points)
    return [[vtune, r_in, farad] for (_, vtune), (r_in, farad) in zip(points, fits)]


def port_points(values, tuning):
    """Lock points of the lowest and highest vtune that the search can leave.

    The model's band search runs on the tuning, pump and preset figures
    alone, so the port can be measured where the loop will lock.
    """
    rows = [[code, vtune, float(f_hz)] for (code, vtune), f_hz in sorted(tuning.items())]
    low, high = model.search_extremes(rows, values["pump"], values["vmid"])
    if low == high:
        return [low]
    return [low, high]


# ------------------------------------------------------------------------------
# Band sweep
# ------------------------------------------------------------------------------

# The grid bands are swept at 0.1 V from 0.5 to 1.1 V, and the fit at 0.4
# and 1.4 V takes the window points alone. The search leaves vtune between
# 0.59 and 1.00 V at every corner. Refitted without their 1.2 and 1.3 V
# points, the tables of the model bench in the rehearsal of revision 7ee2de4
# gave the same lock points, Kvco, bandwidth and phase margin to four digits
# at tt, ss_hot and ff_cold, and so did the tables of the model bench on
# revision 55fe5af without their 0.4 and 1.4 V points. Without the 1.4 V
# points the model bench printed every figure as with them at tt, ss_hot and
# ff_cold.
GRID_VTUNES    = tuple(vtune for vtune in vco.VTUNE_GRID if 0.5 <= vtune <= 1.1)
# The band points settle as long as the vco module's and count over 6 ns.
# Refitted from the first 6 ns of the 8 ns windows of the clean-clone
# rehearsal of revision 81fcfeb, every point read within 0.07 MHz. A 4 or
# 5 ns window moved the noise runs' lock point at ff_cold from code 22 to
# code 23, whose offsets lie within 0.1 MHz of each other. With both
# changes the model bench gave bandwidth 2.104 and 2.043, 2.246 and 2.230,
# and 1.823 and 1.672 MHz at tt, ss_hot and ff_cold, against 2.108 and
# 2.045, 2.250 and 2.233, and 1.822 and 1.672 MHz on revision 55fe5af, and
# the same lock_us within 3 ns.
BAND_TIMING    = vco.Timing(vco.SETTLE, 6e-9)


def band_sweep(corner, folder, pool):
    """The fit codes at the window points and the grid around the nearest
    band, the other bands fitted.

    A stage's points run in turn in decks as long as its longest band, each
    from the start state as a deck of its own would, so that the netlist and
    models are read once a deck. A deck can hold the end of one band and the
    start of the next. The grid, at GRID_VTUNES, grows until it reaches vco.GRID_CODES
    either side of the nearest band. Returns ({(code, vtune): f_hz} as run, {(code, vtune):
    f_hz} for every code at the window points and every point run).
    """
    folder = pathlib.Path(folder)
    found = {}

    def run(stage, bands):
        points = [(code, vtune) for code, vtunes in bands for vtune in vtunes]
        size = max(len(vtunes) for _, vtunes in bands)
        results = vco.oscillations(corner, folder / stage, points, pool,
                                   timing=BAND_TIMING, size=size)
        found.update({key: float(point.f_hz) for key, point in results.items()})

    run("window", [(code, vco.VTUNE_WINDOW) for code in vco.FIT_CODES])
    grid = set()
    while True:
        table = vco.fitted_codes(found)
        wanted = set(vco.grid_codes(vco.nearest_band(table, vco.CODES)))
        if wanted <= grid:
            return dict(found), {**table, **found}
        run("grid", [(code, tuple(vtune for vtune in GRID_VTUNES
                                  if (code, vtune) not in found))
                     for code in sorted(wanted - grid)])
        grid |= wanted


# ------------------------------------------------------------------------------
# Everything
# ------------------------------------------------------------------------------

def kvco(corner, folder, pool):
    """Lock point of the vco at the corner: band, vtune and signed slope."""
    return vco.lock(corner, pathlib.Path(folder) / "kvco", pool)


def measure(corner, folder, jobs=4, bands=True, with_startup=True, with_port=True,
            pool=None):
    """Every block figure of the loop model at the corner.

    bands=False leaves out the band sweep and the start-up run, for a bench
    that measures its own band on another netlist and starts from a running
    tank. with_startup=False leaves out the start-up run alone, for a bench
    that runs it beside the rest with startup() and adds it itself.
    with_port=False without bands leaves out the vtune port, for a bench
    that measures it at its own lock point with port(). pool, where given,
    takes the runs in place of a pool of jobs workers, and is left running.
    Writes measurements.json into folder and returns the same dictionary.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    owned = pool is None
    if owned:
        pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        # Longest single runs go first so that the sweep fills in behind them.
        futures = {}
        if bands and with_startup:
            futures["startup"] = pool.submit(startup, corner, folder)
        futures.update({
            "release":       pool.submit(release, corner, folder),
            "reset_pulse":   pool.submit(reset_pulse, corner, folder),
            "preset":        pool.submit(preset, corner, folder),
            "pump":          pool.submit(pump, corner, folder),
            "leakage":       pool.submit(leakage, corner, folder),
            "filter":        pool.submit(filter_values, corner, folder),
            "small_signal":  pool.submit(vco.small_signal, corner, folder / "vco"),
        })
        watchdog_futures = {run: pool.submit(watchdog_run, corner, folder, *run)
                            for run in WATCHDOG_RUNS}

        # port where the search leaves the loop, or over the window without bands
        if bands:
            simulated, tuning = band_sweep(corner, folder / "vco", pool)
            points = port_points({"pump": futures["pump"].result()[0],
                                  "vmid": futures["preset"].result()[0]}, tuning)
        else:
            simulated, tuning = {}, {}
            points = ([(vco.POWER_POINT[0], vtune) for vtune in vco.VTUNE_WINDOW]
                      if with_port else [])
        port_rows = port(corner, folder / "port", points, pool) if points else []
        results = {name: future.result() for name, future in futures.items()}
        delays = {run: future.result() for run, future in watchdog_futures.items()}
    except BaseException:
        if owned:
            pool.shutdown(wait=True, cancel_futures=True)
        raise
    if owned:
        pool.shutdown()

    cvt, gain = results["small_signal"]
    rows, icp_up, icp_dn = results["pump"]
    vmid, preset_tau = results["preset"]
    watchdog_short, watchdog_long = watchdog_figures(delays)
    values = {
        "corner":         corner.name,
        "vdd":            corner.vdd,
        "temp":           corner.temp,
        "tuning":         [[code, vtune, float(f_hz)]
                           for (code, vtune), f_hz in sorted(tuning.items())],
        "fitted_codes":   sorted({code for code, _ in tuning} - {code for code, _ in simulated}),
        "cvt":            cvt,
        "port":           port_rows,
        "vvar_gain":      gain,
        "pump":           rows,
        "icp_up":         icp_up,
        "icp_dn":         icp_dn,
        "leakage":        results["leakage"],
        **results["filter"],
        "vmid":           vmid,
        "preset_tau":     preset_tau,
        "reset_pulse":    results["reset_pulse"],
        "watchdog_short": watchdog_short,
        "watchdog_long":  watchdog_long,
        **{key: results["release"][key] for key in RELEASE_KEYS},
    }
    if bands and with_startup:
        values["startup"] = results["startup"]
        keys = KEYS
    elif bands:
        keys = tuple(key for key in KEYS if key != "startup")
    else:
        del values["tuning"], values["fitted_codes"]
        keys = tuple(key for key in KEYS if key not in BAND_KEYS)
        if not with_port:
            del values["port"]
            keys = tuple(key for key in keys if key != "port")
    save(folder, values, keys)
    return values


KEYS = ("corner", "vdd", "temp", "tuning", "cvt", "port", "vvar_gain", "pump", "icp_up",
        "icp_dn", "leakage", "r2", "c1", "c2", "r3", "vmid", "preset_tau",
        "reset_pulse", "watchdog_short", "watchdog_long", "release_flop",
        "release_delay", "reference_delay", "startup")


BAND_KEYS = ("tuning", "startup")


def save(folder, values, keys=KEYS):
    """Check values for keys and write them to measurements.json in folder."""
    check(values, keys)
    (pathlib.Path(folder) / "measurements.json").write_text(
        json.dumps(values, indent=1) + "\n")


def check(values, keys=KEYS):
    """Every key present, every number finite, positive where it must be."""
    missing = [key for key in keys if key not in values]
    if missing:
        raise BlockError("measurements lack " + ", ".join(missing))

    def numbers(value):
        if isinstance(value, (list, tuple)):
            for item in value:
                yield from numbers(item)
        else:
            yield value

    for key in keys:
        if key == "corner":
            continue
        for number in numbers(values[key]):
            if isinstance(number, bool) or not isinstance(number, (int, float)):
                raise BlockError(f"{key} holds {number!r}")
            if not math.isfinite(number):
                raise BlockError(f"{key} holds {number}")
    for key in ("vdd", "icp_up", "icp_dn", "r2", "c1", "c2", "r3", "vmid",
                "preset_tau", "reset_pulse", "watchdog_short", "watchdog_long",
                "release_flop", "release_delay", "reference_delay", "startup"):
        if key in keys and values[key] <= 0.0:
            raise BlockError(f"{key} = {values[key]} must be positive")
    return values
