# ------------------------------------------------------------------------------
# noise.py  Phase noise by source and the jitter estimate
# ------------------------------------------------------------------------------

import concurrent.futures
import math
import pathlib
import sys
from typing import NamedTuple

import numpy

from llaclk import bench, jitter, measure, model, spice, vco

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# The kick run takes 100 steps a cycle and the settled runs 16 ns from the
# start state. Against 200 steps and 30 ns, the model bench gave leeson_gap
# 2.482, 1.357 and 4.370 dB against 2.481, 1.334 and 4.356 dB at tt, ss_hot
# and ff_cold, and the same jitter within 0.1 fs (clean-clone rehearsal of
# revision 9ca9c63 for the latter). At 67 steps a cycle leeson_gap fell to
# 2.374 dB at tt.
# The settled runs then took 12 ns and the kick run kept its 16 ns. With
# the kick run at 12 ns too, isf_rms_tp at tt rose from 0.4438 to 0.4522
# and leeson_gap from 2.482 to 2.592 dB. With the kick run at 16 ns the
# model bench gave leeson_gap 2.486, 1.386 and 4.361 dB and jitter 0.5371,
# 0.6987 and 0.4196 ps at tt, ss_hot and ff_cold, against 2.482, 1.357 and
# 4.370 dB and 0.5373, 0.699 and 0.4197 ps on revision 55fe5af.
# The push and rail runs share one deck, each its own transient from the
# start state. In the model bench on revision df9fc30 their frequencies
# moved by -205 to -43 Hz at tt, -366 to -51 Hz at ss_hot and -54 to
# +85 Hz at ff_cold against decks of their own, and leeson_gap read 2.487,
# 1.388 and 4.361 dB against 2.486, 1.386 and 4.361 dB.
STEPS_CYCLE   = 200
ISF_STEPS     = 100
SETTLE        = 12e-9
ISF_SETTLE    = 16e-9
WINDOW        = 4e-9
START_OFFSET  = 0.1

# Kicks go round tp, tn and the tail node in turn. Each lands 1/KICKS of a
# cycle later in the cycle than the one before, so every node is kicked at
# KICKS/3 evenly spread phases. Ten cycles leave 8 crossings either side of
# a kick's recovery for its fit.
KICKS         = 48
KICK_CYCLES   = 10
KICK_CHARGE   = 10e-15
KICK_WIDTH    = 10e-12
KICK_GUARD    = 20e-12
RECOVERY      = 2.5e-9

# DC current pushed into each tank node, and the step of each varactor rail,
# for the quasi-static sensitivities
PUSH_CURRENT  = 20e-6
RAIL_STEP     = 25e-3

BIAS_POINTS   = 20
DEVICE_GRID   = (1e3, 1e8)
PER_DECADE    = 10
GRID          = numpy.logspace(3.0, 8.0, 51)
CHECK_OFFSET  = 1e6

# The divider run lasts until a whole chain of edges has passed after the
# tank has settled, with reference edges inside the saved window. The edges
# read lie between the ref_in edge at 21.05 ns and the dn edge, which came
# at 23.0 ns at ss_hot, the slowest corner, and each repeats the one of the
# reference period before. Against a run of 34 ns saved from 20 ns, whose
# edges fell a period later, the model bench gave edge_jitter_fs 871.5,
# 1211 and 691.9 fs at tt, ss_hot and ff_cold against 871.8, 1211 and
# 692.5 fs on revision 55fe5af.
DIVIDER_STOP  = 25e-9
DIVIDER_SAVE  = 18e-9
REFERENCE_LAG = 1e-9
EDGE          = 100e-12
EDGE_NOISE    = (1e3, 1e11)

# Each held node sees its DC value through this inductance, which is open at
# every frequency of the noise runs, so the node keeps its own impedance.
# The divider and detector runs hold every node but the edge's own through
# HOLD_STIFF, so that each edge takes the noise of its own stage and each
# stage is counted once, at its own edge. Left free, the held nodes pass the
# noise of earlier stages, of the detector's reset loop and of floating
# precharged nodes to the edge at DC gains that no edge lasts long enough to
# reach.
HOLD_HENRY    = 1e3
HOLD_STIFF    = 1e-12

R_CONTROL     = 300.0
R_REFERENCE   = 50.0
R_SENSE       = 1.0

# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------

TANK          = ("tp", "tn", "xvco.xcore.ptail")
PAIRS         = ((0, 1), (0, 2), (1, 2))
CORE_HOLD     = ("xvco.xcore.", "xdivbuf.", "xoutbuf.", "divclk", "divload",
                 "outclk", "outload")
DIVIDER_HOLD  = ("xdiv.", "xpfd.", "clk_div", "up", "upb", "dn", "dnb", "hold")
RAILS         = ("vvar1", "vvar2")
GATES         = ("xvco.xcore.gate_1p", "xvco.xcore.gate_1n",
                 "xvco.xcore.gate_2p", "xvco.xcore.gate_2n")
GATE_RAIL     = (0, 0, 1, 1)

# Stages from the tank to dn and from the reference pin to up, each frozen at
# its last crossing before the next stage's. A tuple stands for the nodes
# under its prefixes, in the order they switch, so a reference delay line of
# any length is followed, or none where the detector has no delay.
DOWN_PATH     = ("xdiv.xinbuf.gate", "xdiv.xinbuf.mid", "xdiv.xinbuf.sq",
                 "xdiv.clk2400", "xdiv.xdiv2a.state", "xdiv.clk1200",
                 "xdiv.xdiv2b.state", "xdiv.clk600", "xdiv.xdiv2c.state",
                 "xdiv.clk300", "xdiv.xdiv3.xf1.state", "xdiv.xdiv3.first",
                 "xdiv.xdiv3.firstb", "clk_div", "xpfd.dnstate", "xpfd.xod.mid",
                 "dn")
UP_PATH       = (("xpfd.xdelay.", "xpfd.ref_delayed"), "xpfd.upstate",
                 "xpfd.xou.mid", "up")

SOURCES       = ("vco", "feed", "rail", "pump", "filter", "divider", "reference")

# Stand-ins for the next stages, as in the vco bench: the four clock devices
# of div2 behind div_inbuf and the outgate clock input behind outbuf.
DIVIDER_LOAD = """\
xdivload_n1 divload  divclk  0    0    sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdivload_n2 divload  divclk  0    0    sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdivload_p1 divload  divclk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xdivload_p2 divload  divclk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
cdivwire    divclk   0  5f
"""
OUTPUT_LOAD = """\
xoutload_n  outload  outclk  0    0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutload_p  outload  outclk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
coutwire    outclk   0  10f
"""


class NoiseError(Exception):
    """A noise figure that cannot be computed."""


# ------------------------------------------------------------------------------
# Circuit pieces
# ------------------------------------------------------------------------------

def _oscillator(corner, code, vtune, shift=(0.0, 0.0), divider=False):
    """Bias, VCO level and the tank loads, with each rail raised by shift.

    vtune is held by an ideal source, because the filter's own noise is
    counted as a source of its own through the loop.
    """
    vdd = corner.vdd
    pins = list(RAILS)
    rails = ""
    for index, step in enumerate(shift):
        if step:
            pins[index] = f"{RAILS[index]}_core"
            rails += f"vshift{index} {pins[index]} {RAILS[index]} dc {step:.4f}\n"

    text = f"""\
* supplies and controls
vsupply   vdd    0  {vdd:.4f}
{vco.controls(vdd, code)}
vtune     vtune  0  {vtune:.4f}

* bias, VCO and rails
xbias vdd 0 en ibias_cp ibias vmid vvar1 vvar2 bias
{rails}xvco tp tn vtune {pins[0]} {pins[1]} b0 b1 b2 b3 b4 en ibias vdd 0 vco

* output side of the tank
xoutbuf tn outclk en vdd 0 outbuf
{OUTPUT_LOAD}"""
    if not divider:
        return text + """
* divider side of the tank, the pump's mirror diode on ibias_cp
xdivbuf tp divclk en vdd 0 div_inbuf
xcp_diode ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
""" + DIVIDER_LOAD

    half = 0.5 / 100e6 - EDGE
    return text + f"""
* divider, detector and pump, the pump output held at vtune
xdiv tp div_rst clk_div en vdd 0 divider
* The divider is held in reset through the operating point, because its
* dynamic nodes otherwise leave ngspice to a transient operating point that
* stops with the tail gate filter unsettled.
vrst  rst_drive  0 pwl(0 {vdd:.4f} 2e-9 {vdd:.4f} 2.1e-9 0)
rrst  rst_drive  div_rst {R_CONTROL}
vref  ref_s 0 dc 0 pulse(0 {vdd:.4f} {REFERENCE_LAG:.4e} {EDGE:.4e} {EDGE:.4e} {half:.4e} 1e-8)
rref  ref_s ref_in {R_REFERENCE}
varm  arm_drive  0 {vdd:.4f}
rarm  arm_drive  arm {R_CONTROL}
vlock lock_drive 0 0
rlock lock_drive lock {R_CONTROL}
xpfd ref_in clk_div arm lock up upb dn dnb hold vdd 0 pfd
xcp up upb dn dnb arm hold ibias_cp cpout vdd 0 cp
vcpout cpout 0 {vtune:.4f}
"""


def _hold_lines(nodes, henry=HOLD_HENRY):
    """An inductor to a DC source for every node held at its waveform value."""
    lines = []
    for index, node in enumerate(nodes):
        lines.append(f"lhold{index} {node} hold{index} {henry:g}")
        lines.append(f"vhold{index} hold{index} 0 dc 0")
    return "\n".join(lines) + "\n"


def _alter_lines(nodes, values):
    return "\n".join(f"alter vhold{index} dc = {values[node]:.6f}"
                     for index, node in enumerate(nodes))


def held_nodes(names, prefixes, exclude=()):
    """Circuit nodes under the prefixes, device-internal and resistor body nodes left out."""
    return sorted(name for name in names
                  if "#" not in name and name.startswith(prefixes)
                  and not name.endswith(".rb") and name not in exclude)


def _noise_run(output, source, sweep, name):
    """One .noise run whose spectral plot is written, then every plot dropped."""
    return f"""\
noise v({output}) {source} {sweep} 1
setplot noise1
wrdata {name} all
destroy all"""


def _control(lines):
    return f"""\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
{lines}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Transient decks
# ------------------------------------------------------------------------------

def kick_times(f_carrier):
    spacing = (KICK_CYCLES + 1.0 / KICKS) / f_carrier
    return ISF_SETTLE + spacing * (numpy.arange(KICKS) + 0.5), spacing


def _pwl(times):
    peak = 2.0 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for centre in times:
        start = centre - 0.5 * KICK_WIDTH
        points += [f"{start:.6e} 0", f"{centre:.6e} {peak:.6e}",
                   f"{start + KICK_WIDTH:.6e} 0"]
    return " ".join(points)


def _start(corner):
    return vco.start_lines(corner, vco.start_state(corner), kick=START_OFFSET)


def isf_deck(corner, code, vtune, f_carrier):
    times, spacing = kick_times(f_carrier)
    step = 1.0 / (f_carrier * ISF_STEPS)
    kicks = "\n".join(f"ikick{index} 0 {node} pwl({_pwl(times[index::len(TANK)])})"
                      for index, node in enumerate(TANK))
    return f"""\
* impulse sensitivity, code {code}, vtune {vtune:.4f} V, corner {corner.name}
{bench.preamble(corner, levels=("vco",))}{_oscillator(corner, code, vtune)}
* kicks
{kicks}

{_start(corner)}{_control(f'''save v(tp) v(tn)
tran {step:.4e} {times[-1] + spacing:.4e} {ISF_SETTLE - spacing:.4e} {step:.4e}
wrdata isf.dat v(tp) v(tn)''')}"""


def names_deck(corner, code, vtune, divider=False):
    """Operating point alone, to list the circuit's nodes."""
    levels = ("vco", "divider") if divider else ("vco",)
    return f"""\
* node list, corner {corner.name}
{bench.preamble(corner, levels=levels)}{_oscillator(corner, code, vtune, divider=divider)}
{_control('''op
wrdata names.dat all''')}"""


def oscillation_deck(corner, code, vtune, f_carrier, saves):
    """Settled oscillation over WINDOW."""
    step = 1.0 / (f_carrier * STEPS_CYCLE)
    saved = " ".join(f"v({name})" for name in saves)
    return f"""\
* settled oscillation, code {code}, vtune {vtune:.4f} V, corner {corner.name}
{bench.preamble(corner, levels=("vco",))}{_oscillator(corner, code, vtune)}
{_start(corner)}{_control(f'''save {saved}
tran {step:.4e} {SETTLE + WINDOW:.4e} {SETTLE:.4e} {step:.4e}
wrdata oscillation.dat {saved}''')}"""


def sensitivity_deck(corner, code, vtune, f_carrier):
    """Settled oscillation with a DC push into each tank node, then with each
    rail raised, one transient each.

    Every push and shift source is in the netlist at zero and is altered up
    for its own run alone, and each transient starts again from the start
    state, so every run starts as a deck of its own would.
    """
    step = 1.0 / (f_carrier * STEPS_CYCLE)
    saved = " ".join(f"v({name})" for name in TANK[:2])
    pushes = "".join(f"ipush{index} 0 {node} dc 0\n" for index, node in enumerate(TANK))
    tran = f"tran {step:.4e} {SETTLE + WINDOW:.4e} {SETTLE:.4e} {step:.4e}"
    runs = [f"alter vshift{index} dc = 0" for index in range(len(RAILS))]
    for index in range(len(TANK)):
        runs += [f"alter ipush{index} dc = {PUSH_CURRENT:.4e}", tran,
                 f"wrdata push{index}.dat {saved}", f"alter ipush{index} dc = 0"]
    for index in range(len(RAILS)):
        runs += [f"alter vshift{index} dc = {RAIL_STEP:.4f}", tran,
                 f"wrdata rail{index}.dat {saved}", f"alter vshift{index} dc = 0"]
    raised = (RAIL_STEP,) * len(RAILS)
    return f"""\
* settled oscillation with each tank node pushed and each rail raised,
* code {code}, vtune {vtune:.4f} V, corner {corner.name}
{bench.preamble(corner, levels=("vco",))}{_oscillator(corner, code, vtune, raised)}{pushes}
{_start(corner)}{_control(chr(10).join(runs))}"""


def divider_deck(corner, code, vtune, f_carrier, saves):
    step = 1.0 / (f_carrier * STEPS_CYCLE)
    saved = " ".join(f"v({name})" for name in saves)
    return f"""\
* divider and detector edges, code {code}, vtune {vtune:.4f} V, corner {corner.name}
{bench.preamble(corner, levels=("vco", "divider"))}{_oscillator(corner, code, vtune, divider=True)}
{_start(corner)}{_control(f'''save {saved}
tran {step:.4e} {DIVIDER_STOP:.4e} {DIVIDER_SAVE:.4e} {step:.4e}
wrdata edges.dat {saved}''')}"""


# ------------------------------------------------------------------------------
# Noise decks
# ------------------------------------------------------------------------------

def core_noise_deck(corner, code, vtune, f_carrier, points, held):
    """Tank nodes held at each bias point, the noise current into each one."""
    low, high = DEVICE_GRID
    sense = []
    for index, node in enumerate(TANK):
        ac = " ac 1" if index == 0 else ""
        sense.append(f"vsense{index} {node} 0 dc 0{ac}")
        sense.append(f"hsense{index} s{index} 0 vsense{index} {R_SENSE}")
    for first, second in PAIRS:
        pair = f"{first}{second}"
        sense.append(f"hpair{pair} d{pair} m{pair} vsense{first} {R_SENSE}")
        sense.append(f"hback{pair} m{pair} 0 vsense{second} {-R_SENSE}")
    outputs = [f"s{index}" for index in range(len(TANK))] + \
              [f"d{first}{second}" for first, second in PAIRS]

    runs = []
    for index, values in enumerate(points):
        runs += [f"alter vsense{node} dc = {values[name]:.6f}"
                 for node, name in enumerate(TANK)]
        runs.append(_alter_lines(held, values))
        for output in outputs:
            runs.append(_noise_run(output, "vsense0",
                                   f"lin 1 {f_carrier:.6e} {f_carrier:.6e}",
                                   f"p{index:02d}_{output}_carrier.dat"))
            runs.append(_noise_run(output, "vsense0", f"dec 1 {low:.4e} {high:.4e}",
                                   f"p{index:02d}_{output}_offset.dat"))
    return f"""\
* core device noise with the tank held over the cycle, corner {corner.name}
{bench.preamble(corner, levels=("vco",), klu=False)}{_oscillator(corner, code, vtune)}
* tank nodes held, noise current sensed
{chr(10).join(sense)}
{_hold_lines(held)}
* KLU breaks .noise
.option sparse
{_control(chr(10).join(runs))}"""


def static_deck(corner, code, vtune, f_carrier, common_mode):
    """Rail and varactor gate noise with the tank at its mean level, and the coil."""
    low, high = DEVICE_GRID
    sweep = f"dec {PER_DECADE} {low:.4e} {high:.4e}"
    runs = [_noise_run(node, "vtank", sweep, f"{node}.dat")
            for node in RAILS + GATES]
    return f"""\
* rail and varactor feed noise, coil admittance, corner {corner.name}
{bench.preamble(corner, levels=("vco",), klu=False)}{_oscillator(corner, code, vtune)}
* tank at its mean level
vtank   tp 0 dc {common_mode:.6f} ac 1
vtank_n tn 0 dc {common_mode:.6f}

* coil alone, driven across and in common
vcoil_p coil_p 0 dc 0 ac 0.5
vcoil_n coil_n 0 dc 0 ac 0.5 180
xcoil_across coil_p coil_n 0 coil
vcoil_c coil_c 0 dc 0 ac 1
xcoil_common coil_c coil_c 0 coil

* KLU breaks .noise
.option sparse
{_control(f'''ac lin 1 {f_carrier:.6e} {f_carrier:.6e}
let across_re = real(-i(vcoil_p))
let across_im = imag(-i(vcoil_p))
let common_im = imag(-i(vcoil_c))
print across_re across_im common_im
destroy all
''' + chr(10).join(runs))}"""


def pump_deck(corner, vtune):
    """Pump output current noise with UP and DN both on, output held at vtune."""
    vdd = corner.vdd
    low, high = DEVICE_GRID
    controls = []
    for name, level in (("up", vdd), ("upb", 0.0), ("dn", vdd), ("dnb", 0.0),
                        ("en", vdd), ("hold", 0.0)):
        controls.append(f"v{name} {name}_drive 0 {level:.4f}")
        controls.append(f"r{name} {name}_drive {name} {R_CONTROL}")
    return f"""\
* pump noise in the reset overlap, vtune {vtune:.4f} V, corner {corner.name}
{bench.preamble(corner, klu=False)}
vsupply vdd 0 {vdd:.4f}
{chr(10).join(controls)}

* bias with the core mirror on ibias_vco, and the pump
xbias vdd 0 en ibias_cp ibias_vco vmid vvar1 vvar2 bias
xcore_mirror ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xcp up upb dn dnb en hold ibias_cp out vdd 0 cp
vout out 0 dc {vtune:.4f} ac 1
hsense sense 0 vout {R_SENSE}

* KLU breaks .noise
.option sparse
{_control(_noise_run("sense", "vout", f"dec {PER_DECADE} {low:.4e} {high:.4e}", "pump.dat"))}"""


def edge_run(held, values, output, source, sweep, name):
    """One edge's .noise run, its own node alone released from a stiff hold."""
    if output not in held:
        raise NoiseError(f"edge node {output} is not held")
    index = held.index(output)
    return "\n".join((_alter_lines(held, values),
                      f"alter lhold{index} = {HOLD_HENRY:g}",
                      _noise_run(output, source, sweep, name),
                      f"alter lhold{index} = {HOLD_STIFF:g}"))


def divider_noise_deck(corner, code, vtune, points, held, outputs):
    """Divider and detector held at each edge, the noise voltage at its output."""
    low, high = EDGE_NOISE
    sweep = f"dec {PER_DECADE} {low:.4e} {high:.4e}"
    runs = []
    for index, (values, output) in enumerate(zip(points, outputs)):
        runs += [f"alter vtp dc = {values['tp']:.6f}",
                 f"alter vtn dc = {values['tn']:.6f}",
                 f"alter vref dc = {values['ref_s']:.6f}",
                 edge_run(held, values, output, "vtp", sweep, f"edge{index}.dat")]
    return f"""\
* divider and detector noise at their edges, corner {corner.name}
{bench.preamble(corner, levels=("vco", "divider"), klu=False)}{_oscillator(corner, code, vtune, divider=True)}
* tank held
vtp tp 0 dc 0 ac 1
vtn tn 0 dc 0
{_hold_lines(held, HOLD_STIFF)}
* KLU breaks .noise
.option sparse
{_control(chr(10).join(runs))}"""


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------

def read_columns(path, scale):
    """Columns of a wrdata file by name, the first of any repeated name kept.

    Values that are not finite are kept, and each user checks the columns it
    takes, because a .noise run writes an input-referred column that can be
    infinite where nothing else is wrong.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no result file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip()]
    if len(lines) < 2:
        raise spice.SpiceError(f"{path} holds no data")
    names = lines[0].split()
    if names[0] != scale:
        raise spice.SpiceError(f"{path}: first column is {names[0]!r}, not {scale!r}")
    try:
        table = numpy.array([[float(field) for field in line.split()]
                             for line in lines[1:]], ndmin=2)
    except ValueError as error:
        raise spice.SpiceError(f"{path}: {error}") from error
    if table.shape[1] != len(names):
        raise spice.SpiceError(f"{path}: {table.shape[1]} columns, {len(names)} names")
    columns = {}
    for index, name in enumerate(names):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        columns.setdefault(key, table[:, index])
    return columns


def _finite(columns, name, path=""):
    if name not in columns:
        raise NoiseError(f"{path}: no column {name}")
    values = columns[name]
    if not numpy.all(numpy.isfinite(values)):
        raise NoiseError(f"{path}: {name} is not finite")
    return values


# Devices of the tank's loads, behind their input coupling, whose generators
# may be left out where ngspice gives no finite value. A fully-on enable
# switch of outbuf gave -nan at the carrier at ff_cold, where at tt and ss_hot
# the same generator lies 140 dB under the largest.
LOAD_DEVICES = ("onoise.m.xoutbuf.", "onoise.m.xdivbuf.", "onoise.m.xoutload",
                "onoise.m.xdivload")


def generators(columns, left_out=None):
    """Noise generators of a .noise spectral plot, each with its density in V/rtHz.

    A device total is left out wherever its own generators are listed. A
    generator that is not finite fails the run, unless it belongs to a tank
    load and left_out is a set, which then receives its name.
    """
    names = [name for name in columns
             if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    totals = {name[:position] for name in names
              for position, letter in enumerate(name)
              if letter in "._" and name[:position] in known}
    found = {}
    for name in names:
        if name in totals:
            continue
        values = columns[name]
        if not numpy.all(numpy.isfinite(values)):
            if left_out is not None and name.startswith(LOAD_DEVICES):
                left_out.add(name)
                continue
            raise NoiseError(f"noise generator {name} is not finite")
        found[name] = values
    if not found:
        raise NoiseError("the .noise run lists no generator")
    return found


def is_flicker(name):
    return name.endswith("1overf")


def snapshot(columns, times):
    """Every column linearly interpolated at each of the given times."""
    time = _finite(columns, "time")
    times = numpy.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise NoiseError(f"snapshot at {times.min():.4e} to {times.max():.4e} s "
                         f"lies outside the run, {time[0]:.4e} to {time[-1]:.4e} s")
    return [{name: float(numpy.interp(moment, time, values))
             for name, values in columns.items() if name != "time"}
            for moment in times]


def read_core_noise(folder, count, left_out=None):
    """Generator densities (A^2/Hz) into each tank node and into each pair's difference.

    Returns the offset frequencies and two tables keyed by generator, one at
    the carrier and one at the offsets. Each entry holds the node densities
    (nodes by points, with offsets last where present) and the pair densities
    in the order of PAIRS.
    """
    folder = pathlib.Path(folder)
    outputs = [f"s{index}" for index in range(len(TANK))] + \
              [f"d{first}{second}" for first, second in PAIRS]
    raw = {"carrier": {}, "offset": {}}
    frequency = None
    for index in range(count):
        for output in outputs:
            for kind, table in raw.items():
                path = folder / f"p{index:02d}_{output}_{kind}.dat"
                columns = read_columns(path, "frequency")
                scale = _finite(columns, "frequency", path)
                if kind == "offset":
                    if frequency is None:
                        frequency = scale
                    elif scale.shape != frequency.shape or numpy.any(scale != frequency):
                        raise NoiseError(f"{path}: frequencies differ from the first run")
                for name, density in generators(columns, left_out).items():
                    value = (density / R_SENSE) ** 2
                    table.setdefault(name, {}).setdefault(output, [None] * count)[index] = \
                        value[0] if kind == "carrier" else value

    # a load generator left out of one run is left out of every run
    for name in left_out or ():
        for table in raw.values():
            table.pop(name, None)

    tables = []
    for kind in ("carrier", "offset"):
        table = {}
        for name, entry in raw[kind].items():
            if set(entry) != set(outputs) or any(
                    value is None for part in entry.values() for value in part):
                raise NoiseError(f"generator {name} is missing from some runs")
            nodes = numpy.array([entry[f"s{index}"] for index in range(len(TANK))])
            pairs = numpy.array([entry[f"d{first}{second}"] for first, second in PAIRS])
            table[name] = (nodes, pairs)
        tables.append(table)
    return frequency, tables[0], tables[1]


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kick_response(time, differential, centres, recovery=RECOVERY, guard=KICK_GUARD):
    """Phase of each kick in the cycle and the phase shift it leaves, in rad.

    Phase 0 is a rising zero crossing of the differential swing. The zero
    crossings from the previous kick's recovery up to the next kick are fitted
    as a slow quadratic drift, a fixed offset of the falling crossings and a
    step at the kick. A positive shift is an advance.
    """
    centres = numpy.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size < 2:
        raise NoiseError("at least 2 kicks are needed")
    if numpy.any(numpy.diff(centres) <= recovery + guard):
        raise NoiseError("kicks closer than the recovery time")
    rising = measure.crossings(time, differential, 0.0, "rise")
    falling = measure.crossings(time, differential, 0.0, "fall")
    moments = numpy.concatenate((rising, falling))
    order = numpy.argsort(moments)
    moments = moments[order]
    falls = numpy.concatenate((numpy.zeros(rising.size), numpy.ones(falling.size)))[order]

    phases, shifts = [], []
    for index, centre in enumerate(centres):
        previous = centres[index - 1] if index else centre - (centres[1] - centres[0])
        stop = centres[index + 1] - guard if index + 1 < centres.size else time[-1]
        span = (moments >= previous + recovery) & (moments <= stop)
        before = span & (moments < centre - guard)
        after = span & (moments > centre + recovery)
        if before.sum() < 6 or after.sum() < 6:
            raise NoiseError(f"kick at {centre:.4e} s: {before.sum()} crossings "
                             f"before and {after.sum()} after, 6 needed each")

        count = numpy.cumsum(span) - 1.0
        used = before | after
        n = count[used]
        design = numpy.column_stack((numpy.ones(n.size), n, n * n,
                                     falls[used], after[used].astype(float)))
        fit = numpy.linalg.lstsq(design, moments[used], rcond=None)[0]
        period = 2.0 * fit[1]
        if not period > 0.0:
            raise NoiseError(f"kick at {centre:.4e} s: no period in the fit")

        # last undisturbed rising crossing at or before the kick, and the
        # period there
        last = count[before & (falls == 0)].max()
        crossing = fit[0] + fit[1] * last + fit[2] * last * last
        period = 2.0 * (fit[1] + 2.0 * fit[2] * last)
        phases.append((2.0 * math.pi * (centre - crossing) / period) % (2.0 * math.pi))
        shifts.append(-2.0 * math.pi * fit[4] / period)
    return numpy.array(phases), numpy.array(shifts)


def periodic_interpolate(phase, value, at):
    """Linear interpolation of samples over one cycle of 2 pi, wrapping round."""
    phase = numpy.asarray(phase, dtype=float) % (2.0 * math.pi)
    value = numpy.asarray(value, dtype=float)
    if phase.ndim != 1 or phase.size < 2 or phase.shape != value.shape:
        raise NoiseError("periodic interpolation needs matching samples, 2 at least")
    order = numpy.argsort(phase)
    phase, value = phase[order], value[order]
    if numpy.any(numpy.diff(phase) <= 0.0):
        raise NoiseError("two samples share one phase")
    wrapped = numpy.concatenate((phase[-1:] - 2.0 * math.pi, phase,
                                 phase[:1] + 2.0 * math.pi))
    values = numpy.concatenate((value[-1:], value, value[:1]))
    return numpy.interp(numpy.asarray(at, dtype=float) % (2.0 * math.pi), wrapped, values)


# ------------------------------------------------------------------------------
# Cyclostationary core noise
# ------------------------------------------------------------------------------

def _mean_amplitude(sensitivity, nodes, pairs):
    """Cycle mean of sensitivity times the signed noise amplitude of one generator.

    A generator drives each node with a sign that holds over the cycle. The
    node it drives hardest is the reference, and the sign of every other
    node comes from the density of their difference.
    """
    amplitude = numpy.sqrt(nodes)
    reference = int(numpy.argmax(amplitude.reshape(len(nodes), -1).mean(axis=1)))
    total = sensitivity[reference] * amplitude[reference]
    for pair, (first, second) in enumerate(PAIRS):
        if reference not in (first, second):
            continue
        other = second if first == reference else first
        sign = numpy.sign(nodes[first] + nodes[second] - pairs[pair])
        total = total + sign * sensitivity[other] * amplitude[other]
    return total.mean(axis=0)


def core_frequency_noise(isf, quasi_static, carrier, offset):
    """White and flicker frequency noise of the core at the offsets, in rad^2/s^2/Hz.

    isf holds the phase shift per charge (rad/C) of each tank node at the bias
    points and quasi_static the same with its cycle mean replaced by the
    node's DC sensitivity. carrier and offset are the tables of
    read_core_noise. Noise near the carrier and its harmonics enters through
    the mean square of isf times amplitude, less the square of its mean. The
    mean itself, which carries noise at the offset frequency, takes the
    quasi-static sensitivity and the density at the offset.
    """
    isf = numpy.asarray(isf, dtype=float)
    quasi_static = numpy.asarray(quasi_static, dtype=float)
    white = flicker = 0.0
    for name, (nodes, pairs) in carrier.items():
        if nodes.shape != isf.shape:
            raise NoiseError(f"{name}: noise at {nodes.shape}, ISF at {isf.shape}")
        square = (isf ** 2 * nodes).sum(axis=0)
        for pair, (first, second) in enumerate(PAIRS):
            square += isf[first] * isf[second] * \
                (nodes[first] + nodes[second] - pairs[pair])
        harmonics = max(square.mean() - _mean_amplitude(isf, nodes, pairs) ** 2, 0.0)

        low_nodes, low_pairs = offset[name]
        low = _mean_amplitude(quasi_static[:, :, None], low_nodes, low_pairs) ** 2
        if is_flicker(name):
            flicker = flicker + low + harmonics
        else:
            white = white + low + harmonics
    return white, flicker


def phase_level(frequency_noise, frequency):
    """Single-sideband L(f) in dBc/Hz from a frequency noise density in rad^2/s^2/Hz."""
    frequency = numpy.asarray(frequency, dtype=float)
    return 10.0 * numpy.log10(frequency_noise / (2.0 * (2.0 * math.pi * frequency) ** 2))


# ------------------------------------------------------------------------------
# Leeson budget
# ------------------------------------------------------------------------------

def leeson_level(frequency, factor, q, power, temperature, carrier):
    """Leeson's L(f) in dBc/Hz for noise factor, tank Q, power in R_p and carrier."""
    frequency = numpy.asarray(frequency, dtype=float)
    kt = BOLTZMANN * (temperature + KELVIN)
    spread = (carrier / (2.0 * q * frequency)) ** 2
    return 10.0 * numpy.log10(2.0 * factor * kt / power * (1.0 + spread))


def gap_db(first, second):
    """Absolute difference of two levels in dB."""
    if not (math.isfinite(first) and math.isfinite(second)):
        raise NoiseError(f"levels {first} and {second} are not both finite")
    return abs(first - second)


def coil_tank(across, common, f_carrier):
    """Parallel resistance, inductance and Q of the coil's series branch.

    across is the current into one end with the coil driven by +-0.5 V, and
    common the current with both ends at 1 V, which flows in the shunt
    capacitance alone. A quarter of it is the shunt's share of across.
    """
    branch = across - 0.25 * common
    if not (branch.real > 0.0 and branch.imag < 0.0):
        raise NoiseError(f"coil admittance {branch} is not lossy and inductive")
    omega = 2.0 * math.pi * f_carrier
    resistance = 1.0 / branch.real
    inductance = -1.0 / (omega * branch.imag)
    return resistance, inductance, resistance / (omega * inductance)


# ------------------------------------------------------------------------------
# Loop transfer functions
# ------------------------------------------------------------------------------

def _evaluate(system, s):
    return numpy.asarray(system(s), dtype=complex).reshape(s.shape)


def loop_responses(parameters, code, vtune, frequency):
    """Output phase per unit of each kind of source, at the frequencies.

    Returns the VCO's own phase (1 / (1 + G)), the reference or detector-input
    phase (N G / (1 + G)), the varactors' voltage (on the port's C3) per pump
    current, per R2 noise voltage and per noise voltage in series with R3 and
    the port's R_in, the feed noise against the varactor gates' own with
    vtune held ideal, and the VCO gain from vtune in rad/s/V, less the part
    that the rails follow.
    """
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    gain = _evaluate(model.loop_gain(parameters, code, vtune), s)
    impedance = _evaluate(model.filter_impedance(parameters, vtune), s)
    zero_branch = s * parameters.c1 / (1.0 + s * parameters.r2 * parameters.c1)
    series = -impedance * (s * parameters.c2 + zero_branch)
    vco = 1.0 / (1.0 + gain)
    return {
        "vco":       vco,
        "reference": parameters.divide * gain * vco,
        "pump":      impedance,
        "r2":        impedance * zero_branch,
        "r3":        series,
        # The feeds' noise is read at the gates with vtune held ideal, where
        # it passes 1 / (1 + s R_in C3); the filter replaces that source.
        "feed":      series * (1.0 + s * parameters.r_in(vtune) * parameters.c3(vtune)),
        "kvco":      2.0 * math.pi * abs(parameters.tuning.slope(code, vtune))
                     * numpy.abs(1.0 - parameters.vvar_gain(s)),
    }


def _level(phase_density):
    """L(f) in dBc/Hz from a one-sided phase density in rad^2/Hz."""
    return 10.0 * numpy.log10(0.5 * numpy.asarray(phase_density, dtype=float))


def output_levels(frequency, loop, core, feed, rail, pump, filter_noise, edge_time,
                  f_ref, reference):
    """Each source's phase noise at the output, in dBc/Hz.

    core is the free-running L(f) of the core. feed and rail are frequency
    noise densities (Hz^2/Hz) at the VCO, feed the one with vtune held
    ideal, which loop["feed"] turns into the filter's. pump is a current
    density at the
    pump output (A^2/Hz), filter_noise the pair of R2 and R3 voltage
    densities, and edge_time the density of the time error of the edges at
    the detector (s^2/Hz).
    """
    omega = 2.0 * math.pi * numpy.asarray(frequency, dtype=float)
    vco = numpy.abs(loop["vco"]) ** 2
    closed = numpy.abs(loop["reference"]) ** 2
    to_phase = (loop["kvco"] / omega) ** 2 * vco
    detector = (2.0 * math.pi * f_ref) ** 2 * edge_time
    r2_density, r3_density = filter_noise
    return {
        "vco":       core + 10.0 * numpy.log10(vco),
        "feed":      _level((2.0 * math.pi) ** 2 * feed * numpy.abs(loop["feed"]) ** 2
                            / omega ** 2 * vco),
        "rail":      _level((2.0 * math.pi) ** 2 * rail / omega ** 2 * vco),
        "pump":      _level(numpy.abs(loop["pump"]) ** 2 * pump * to_phase),
        "filter":    _level((numpy.abs(loop["r2"]) ** 2 * r2_density
                             + numpy.abs(loop["r3"]) ** 2 * r3_density) * to_phase),
        "divider":   _level(detector * closed),
        "reference": reference + 10.0 * numpy.log10(closed),
    }


# ------------------------------------------------------------------------------
# Readers of the individual runs
# ------------------------------------------------------------------------------

def oscillation(columns, path=""):
    """Frequency, fundamental amplitude across the tank, common mode and
    rising zero crossings of a settled window."""
    time = _finite(columns, "time", path)
    swing = _finite(columns, "tp", path) - _finite(columns, "tn", path)
    rising = measure.crossings(time, swing, 0.0, "rise")
    if rising.size < 5:
        raise NoiseError(f"{path}: {rising.size} rising crossings, no steady oscillation")
    f_hz = (rising.size - 1) / (rising[-1] - rising[0])
    whole = (time >= rising[0]) & (time <= rising[-1])
    span = rising[-1] - rising[0]
    phasor = numpy.trapezoid(swing[whole] * numpy.exp(-2j * math.pi * f_hz * time[whole]),
                             time[whole])
    common = numpy.trapezoid(0.5 * (columns["tp"] + columns["tn"])[whole], time[whole])
    return f_hz, 2.0 * abs(phasor) / span, common / span, rising


def spectrum(path):
    """Frequency and total output density (V^2/Hz) of one .noise run."""
    columns = read_columns(path, "frequency")
    return (_finite(columns, "frequency", path),
            _finite(columns, "onoise_spectrum", path) ** 2)


def split_density(path):
    """Frequency, white and flicker parts of one .noise run's output density."""
    columns = read_columns(path, "frequency")
    white = flicker = 0.0
    for name, density in generators(columns).items():
        if is_flicker(name):
            flicker = flicker + density ** 2
        else:
            white = white + density ** 2
    return _finite(columns, "frequency", path), white, flicker


def _on_grid(frequency, density, grid):
    """A positive density moved onto the grid, log-log between its points."""
    density = numpy.asarray(density, dtype=float)
    if numpy.any(density <= 0.0):
        raise NoiseError("a noise density is not positive")
    return 10.0 ** (jitter.interpolate(frequency, 10.0 * numpy.log10(density), grid) / 10.0)


def last_crossing(time, values, level, before, label):
    """The last crossing of level either way before a time, and the slope there."""
    edges = numpy.concatenate((measure.crossings(time, values, level, "rise"),
                               measure.crossings(time, values, level, "fall")))
    edges = numpy.sort(edges[edges < before])
    if edges.size == 0:
        raise NoiseError(f"no edge of {label} before {before:.4e} s")
    return edges[-1], _slope(time, values, edges[-1])


def first_rising(time, values, level, after, label):
    edges = measure.crossings(time, values, level, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise NoiseError(f"no rising edge of {label} after {after:.4e} s")
    return edges[0], _slope(time, values, edges[0])


def _slope(time, values, moment):
    index = int(numpy.searchsorted(time, moment))
    index = min(max(index, 1), time.size - 1)
    return (values[index] - values[index - 1]) / (time[index] - time[index - 1])


def stages_before(time, columns, path, moment, level):
    """Each stage of a path at its last crossing before the next stage's, the
    last stage's before moment, in path order."""
    edges = []
    for entry in reversed(path):
        if isinstance(entry, tuple):
            members = [name for name in columns if name.startswith(entry)]
        else:
            members = [entry]
        while members:
            found = [last_crossing(time, _finite(columns, name), level, moment, name) + (name,)
                     for name in members]
            moment, slope, name = max(found)
            members.remove(name)
            edges.append((name, moment, slope))
    return edges[::-1]


def detector_edges(columns, vdd):
    """Times and slopes of the stage edges that set one detector comparison.

    dn is taken at its first rising edge after the first clk_div rising edge
    in the window, and up at its first after the first reference edge. Each
    path is followed back from its output, and must pass through that
    clk_div edge or start after that reference edge.
    """
    time = _finite(columns, "time")
    level = 0.5 * vdd
    start = time[0] + 2e-9

    # feedback path to dn
    divider, _ = first_rising(time, _finite(columns, "clk_div"), level, start, "clk_div")
    dn = first_rising(time, _finite(columns, DOWN_PATH[-1]), level, divider, DOWN_PATH[-1])
    down = stages_before(time, columns, DOWN_PATH[:-1], dn[0], level)
    passed = [moment for name, moment, _ in down if name == "clk_div"]
    if passed != [divider]:
        raise NoiseError(f"the dn edge at {dn[0]:.4e} s does not follow the clk_div "
                         f"edge at {divider:.4e} s")

    # reference path to up
    reference, _ = first_rising(time, _finite(columns, "ref_in"), level, start, "ref_in")
    up = first_rising(time, _finite(columns, UP_PATH[-1]), level, reference, UP_PATH[-1])
    rising = stages_before(time, columns, UP_PATH[:-1], up[0], level)
    if rising and rising[0][1] <= reference:
        raise NoiseError(f"the up path starts at {rising[0][1]:.4e} s, before the "
                         f"reference edge at {reference:.4e} s")
    return down + [(DOWN_PATH[-1],) + dn] + rising + [(UP_PATH[-1],) + up]


def edge_density(frequency, density, f_ref, grid):
    """Time error density (s^2/Hz) of an edge sampled once a reference period.

    density is the node's noise over the slope squared, frozen at the edge.
    Below half the reference frequency it is sampled as it stands. What lies
    above folds down and spreads evenly from 0 to f_ref / 2.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    half = 0.5 * f_ref
    if not frequency[0] <= grid[0] or not frequency[-1] > half:
        raise NoiseError(f"edge noise from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                         f"does not cover {grid[0]:.3g} Hz to {half:.3g} Hz")
    above = frequency > half
    folded = integrated(numpy.concatenate(([half], frequency[above])),
                        numpy.concatenate((_on_grid(frequency, density, [half]),
                                           density[above])))
    return _on_grid(frequency, density, grid) + folded / half


def integrated(frequency, density):
    """Integral of a positive density over its frequencies, as power laws between points."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if density.shape != frequency.shape or numpy.any(density <= 0.0):
        raise NoiseError("density must be positive at every frequency")
    level = 10.0 * numpy.log10(density)
    return 0.5 * jitter.phase_variance(frequency, level, frequency[0], frequency[-1])


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def _run(deck, folder, name):
    return spice.run(deck, pathlib.Path(folder) / name, name)


def _names(log):
    path = log.parent / "names.dat"
    if not path.is_file():
        raise spice.SpiceError(f"no node list {path}")
    return path.read_text(errors="replace").split("\n", 1)[0].split()


def _frequency(log, name="oscillation.dat"):
    path = log.parent / name
    return oscillation(read_columns(path, "time"), path)[0]


class Runs(NamedTuple):
    """Finished noise runs of one lock point, and what their readers need."""
    f_vco:       float
    swing:       float
    common_mode: float
    edges:       list
    isf:         pathlib.Path
    core:        pathlib.Path
    static:      pathlib.Path
    pump:        pathlib.Path
    edge_noise:  pathlib.Path
    push_hz:     list
    rail_hz:     list


def runs(corner, folder, code, vtune, f_lock, pool):
    """Every simulation of the estimate at the lock point (code, vtune).

    f_lock is the tuning table's frequency there, which sets the step of the
    settled runs. Each run goes through pool, so that the runs share its
    slots with the bench's other runs, and the longest chain (the settled
    oscillation, then the kicks) goes in first.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    futures = []

    def submit(deck, name):
        future = pool.submit(_run, deck, folder, name)
        futures.append(future)
        return future

    try:
        # node lists
        names = submit(names_deck(corner, code, vtune), "names")
        divider_names = submit(names_deck(corner, code, vtune, divider=True),
                               "names_divider")
        held = held_nodes(_names(names.result()), CORE_HOLD, exclude=TANK)

        # settled oscillation first, since the kicks and bias points need its period
        base = submit(oscillation_deck(corner, code, vtune, f_lock, list(TANK) + held),
                      "base")
        edge_saves = sorted(set(held_nodes(_names(divider_names.result()), DIVIDER_HOLD))
                            | {"tp", "tn", "ref_s", "ref_in"})
        edge_held = held_nodes(edge_saves, DIVIDER_HOLD)
        edge_run = submit(divider_deck(corner, code, vtune, f_lock, edge_saves), "edges")
        pump = submit(pump_deck(corner, vtune), "pump")

        base_log = base.result()
        columns = read_columns(base_log.parent / "oscillation.dat", "time")
        f_vco, swing, common_mode, rising = oscillation(columns, base_log)
        isf = submit(isf_deck(corner, code, vtune, f_vco), "isf")
        moments = rising[-2] + numpy.arange(BIAS_POINTS) / (BIAS_POINTS * f_vco)
        core = submit(core_noise_deck(corner, code, vtune, f_vco, snapshot(columns, moments),
                                      held), "core")
        static = submit(static_deck(corner, code, vtune, f_vco, common_mode), "static")
        sensitivity = submit(sensitivity_deck(corner, code, vtune, f_lock), "sensitivity")

        # divider and detector held at their edges
        edge_log = edge_run.result()
        edge_columns = read_columns(edge_log.parent / "edges.dat", "time")
        edges = detector_edges(edge_columns, corner.vdd)
        edge_points = snapshot(edge_columns, [moment for _, moment, _ in edges])
        edge_noise = submit(divider_noise_deck(
            corner, code, vtune, edge_points, edge_held, [name for name, _, _ in edges]),
            "edge_noise")

        return Runs(f_vco, swing, common_mode, edges,
                    isf.result(), core.result(), static.result(), pump.result(),
                    edge_noise.result(),
                    [_frequency(sensitivity.result(), f"push{index}.dat")
                     for index in range(len(TANK))],
                    [_frequency(sensitivity.result(), f"rail{index}.dat")
                     for index in range(len(RAILS))])
    except BaseException:
        for future in futures:
            future.cancel()
        raise


def figures(corner, folder, parameters, code, vtune, done):
    """Phase noise by source at the output and the integrated jitter, from
    the finished runs of one lock point.

    Every figure is an estimate from simulated sensitivities and device
    noise, because ngspice has neither periodic noise analysis nor device
    noise in a transient. The core's sensitivity comes from charge kicks
    into tp, tn and the tail node in one transient, with its cycle mean from
    DC pushes into the same nodes, and its device noise from .noise with the
    tank held at BIAS_POINTS points of a settled cycle. The other sources
    come from .noise at their own bias points and reach the output through
    the loop of model.loop_gain and model.filter_impedance.

    Returns the figures as a dict (jitter in ps and fs, levels in dBc/Hz)
    and writes phase_noise.csv, each source at the output and the total,
    into folder.
    """
    folder = pathlib.Path(folder)
    f_carrier = parameters.f_ref * parameters.divide
    f_vco, swing, common_mode, edges = done.f_vco, done.swing, done.common_mode, done.edges
    isf_log, core_log, static_log = done.isf, done.core, done.static
    pump_log, edge_log = done.pump, done.edge_noise
    push_f, rail_f = done.push_hz, done.rail_hz

    # impulse sensitivity at the bias points
    data = read_columns(isf_log.parent / "isf.dat", "time")
    centres, _ = kick_times(f_vco)
    phases, shifts_rad = kick_response(data["time"], data["tp"] - data["tn"], centres)
    x = 2.0 * math.pi * numpy.arange(BIAS_POINTS) / BIAS_POINTS
    count = len(TANK)
    sensitivity = numpy.array([
        periodic_interpolate(phases[index::count], shifts_rad[index::count], x)
        for index in range(count)]) / KICK_CHARGE
    dc = 2.0 * math.pi * (numpy.array(push_f) - f_vco) / PUSH_CURRENT
    quasi_static = sensitivity - sensitivity.mean(axis=1, keepdims=True) + dc[:, None]

    # core phase noise and the Leeson budget
    left_out = set()
    offsets, carrier, offset = read_core_noise(core_log.parent, BIAS_POINTS, left_out)
    for name in sorted(left_out):
        print(f"noise: generator {name} gave no finite value and is left out",
              file=sys.stderr)
    white, flicker = core_frequency_noise(sensitivity, quasi_static, carrier, offset)
    core_white = _on_grid(offsets, white, GRID)
    core_flicker = _on_grid(offsets, flicker, GRID)
    core_level = phase_level(core_white + core_flicker, GRID)

    values = spice.read_measures(static_log, ["across_re", "across_im", "common_im"])
    r_p, l_p, q = coil_tank(complex(values["across_re"], values["across_im"]),
                            1j * values["common_im"], f_vco)
    tank_total = sum(pairs[0] for nodes, pairs in carrier.values())
    tank_coil = sum(pairs[0] for name, (nodes, pairs) in carrier.items() if ".xcoil." in name)
    if not numpy.all(tank_coil > 0.0):
        raise NoiseError("no coil noise among the core generators")
    factor = float(tank_total.mean() / tank_coil.mean())
    power = swing ** 2 / (2.0 * r_p)
    leeson = float(leeson_level(CHECK_OFFSET, factor, q, power, corner.temp, f_vco))
    check = float(phase_level(
        numpy.interp(CHECK_OFFSET, GRID, core_white + core_flicker), CHECK_OFFSET))

    # varactor feeds and rails
    rail_gain = (numpy.array(rail_f) - f_vco) / RAIL_STEP
    if not numpy.all(rail_gain > 0.0):
        raise NoiseError(f"raising a rail must raise the frequency: {rail_gain} Hz/V")
    share = rail_gain / rail_gain.sum()
    kvco = abs(parameters.tuning.slope(code, vtune))
    feed = 0.0
    for gate, rail in zip(GATES, GATE_RAIL):
        frequency, density = spectrum(static_log.parent / f"{gate}.dat")
        feed = feed + (0.5 * share[rail] * kvco) ** 2 * _on_grid(frequency, density, GRID)
    rail = 0.0
    for index, node in enumerate(RAILS):
        frequency, density = spectrum(static_log.parent / f"{node}.dat")
        rail = rail + rail_gain[index] ** 2 * _on_grid(frequency, density, GRID)

    # Pump in its overlap. On for a fraction of each period, it passes that
    # fraction of its white noise and the square of it of its flicker noise,
    # which holds still over a period.
    frequency, pump_white, pump_flicker = split_density(pump_log.parent / "pump.dat")
    duty = parameters.reset_pulse * parameters.f_ref
    pump_density = _on_grid(frequency, (duty * pump_white + duty ** 2 * pump_flicker)
                            / R_SENSE ** 2, GRID)

    # filter resistors
    kt = BOLTZMANN * (corner.temp + KELVIN)
    filter_noise = (4.0 * kt * parameters.r2, 4.0 * kt * parameters.r3)

    # divider and detector edges
    edge_time = 0.0
    sigma_square = 0.0
    for index, (_, _, slope) in enumerate(edges):
        frequency, density = spectrum(edge_log.parent / f"edge{index}.dat")
        edge_time = edge_time + edge_density(frequency, density / slope ** 2,
                                             parameters.f_ref, GRID)
        sigma_square += integrated(frequency, density) / slope ** 2

    # sources at the output
    loop = loop_responses(parameters, code, vtune, GRID)
    levels = output_levels(GRID, loop, core_level, feed, rail, pump_density, filter_noise,
                           edge_time, parameters.f_ref,
                           jitter.reference_profile(GRID))
    total = jitter.combine(*levels.values())
    jitter.write_table(folder / "phase_noise.csv", GRID, {**levels, "total": total})

    def at_check(density):
        return float(phase_level(numpy.interp(CHECK_OFFSET, GRID, density), CHECK_OFFSET))

    tank_charge = swing / ((2.0 * math.pi * f_vco) ** 2 * l_p)
    figures = {"jitter_ps": jitter.rms_jitter(GRID, total, carrier=f_carrier) * 1e12}
    for name in SOURCES:
        figures[f"jitter_{name}_fs"] = jitter.rms_jitter(GRID, levels[name],
                                                         carrier=f_carrier) * 1e15
    figures.update({
        "leeson_gap_db":      gap_db(check, leeson),
        "l_1mhz_dbc":         check,
        "l_white_1mhz_dbc":   at_check(core_white),
        "l_flicker_1mhz_dbc": at_check(core_flicker),
        "leeson_1mhz_dbc":    leeson,
        "leeson_f":           factor,
        "leeson_q":           q,
        "leeson_rp_ohm":      r_p,
        "swing_v":            swing,
        "f_vco_ghz":          f_vco / 1e9,
        "isf_rms_tp":         math.sqrt((sensitivity[0] ** 2).mean()) * tank_charge,
        "push_tp_mhz_ma":     dc[0] / (2.0 * math.pi) * 1e-9,
        "push_tail_mhz_ma":   dc[2] / (2.0 * math.pi) * 1e-9,
        "rail1_mhz_v":        rail_gain[0] / 1e6,
        "rail2_mhz_v":        rail_gain[1] / 1e6,
        "edge_jitter_fs":     math.sqrt(sigma_square) * 1e15,
        "generators_left_out": len(left_out),
    })
    return {name: float(value) for name, value in figures.items()}
