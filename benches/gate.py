#!/usr/bin/env python3
#------------------------------------------------------------------------------
# gate.py  Output gate pulse width and duty cycle
#------------------------------------------------------------------------------

import concurrent.futures
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from llaclk import bench, measure, spice  # noqa: E402

#------------------------------------------------------------------------------
# Run settings
#------------------------------------------------------------------------------

F_CLOCK        = 2.40e9
PERIOD         = 1.0 / F_CLOCK
AMPLITUDE      = 0.75        # single-ended peak of the 1.5 V differential tank
R_TANK         = 362.0       # half of the coil's 724 ohm parallel resistance
R_CONTROL      = 1e3         # static enable of the buffer
EDGE           = 50e-12      # source edge ahead of the enable inverter
C_EN_WIRE      = 10e-15      # enable route from the logic
C_CLK_WIRE     = 5e-15       # buffer to gate, output wire group
C_OUT_WIRE     = 10e-15
C_LOAD         = 200e-15     # ADC clock input
STEP           = 2e-12       # edges set their own steps; 1 ps gave the same pulses within 0.08 %
# The sweep and bisection runs step at 3 ps. At tt and ss_hot (revision
# df9fc30) min_pulse_pct read 48.99 and 47.96 % against 48.99 and 47.93 %,
# and the corner run at tt took 93 instead of 137 core-s. At 4 ps a sweep
# deck's wrdata held three equal time stamps at a breakpoint of the enable
# source.
EVENT_STEP     = 3e-12

SWEEP_STEP     = 5e-12
SWEEP_PHASES   = int(PERIOD / SWEEP_STEP) + 1
BISECTIONS     = 4           # 5 ps halved to 0.31 ps
SETTLE_CYCLES  = 8           # buffer self-bias settled before the first event
EVENT_CYCLES   = 6           # synchroniser, latch and output settle well within this
DUTY_START     = 3e-9
DUTY_CYCLES    = 16
RUNT_LOW       = 0.2         # fractions of vdd that mark a runt
RUNT_HIGH      = 0.8
DEFAULT_JOBS   = 4
CHUNKS_PER_JOB = 3


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def enable_source(vdd, events):
    """Source ahead of the enable inverter, so its level is the inverse of en."""
    points = [(0.0, vdd)]
    level = vdd
    for time, direction in events:
        target = 0.0 if direction == "enable" else vdd
        if target == level:
            raise ValueError(f"{direction} at {time:.4e} s leaves en unchanged")
        points += [(time, level), (time + EDGE, target)]
        level = target
    text = " ".join(f"{time:.6e} {value:.4f}" for time, value in points)
    return f"ven en_drive 0 pwl({text})"


def deck(corner, events, t_stop, saves, step=STEP):
    vdd = corner.vdd
    return f"""* gate bench, corner {corner.name}
{bench.preamble(corner)}.temp {corner.temp:g}

* supplies
vsup    vdd    0 {vdd:.4f}
vlogic  vlogic 0 {vdd:.4f}

* tank node through its own resistance
vtank   tank_s 0 sin({0.5 * vdd:.4f} {AMPLITUDE} {F_CLOCK:.6e} 0 0 0)
rtank   tank_s tank {R_TANK}

* buffer enable, static
vbufen  bufen_s 0 {vdd:.4f}
rbufen  bufen_s bufen {R_CONTROL}

* gate enable through a logic inverter
{enable_source(vdd, events)}
xenn    en en_drive 0      0      sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xenp    en en_drive vlogic vlogic sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cenwire en 0 {C_EN_WIRE:.4e}

* device under test
xbuf    tank  clk bufen vdd 0 outbuf
xgate   clk   en  out   vdd 0 outgate
cclk    clk   0 {C_CLK_WIRE:.4e}
cwire   out   0 {C_OUT_WIRE:.4e}
cload   out   0 {C_LOAD:.4e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {' '.join(saves)}
tran {step:.4e} {t_stop:.6e} 0 {step:.4e}
wrdata gate.dat {' '.join(saves)}
.endc
.end
"""


#------------------------------------------------------------------------------
# Output pulses
#------------------------------------------------------------------------------

def transitions(time, out, vdd):
    """Threshold crossings of out, and runts that never reach the threshold.

    A runt is a hump past the low or high runt level that turns back before
    vdd/2, and is kept as a zero-width pulse at the time of its first crossing.
    """
    middle = 0.5 * vdd
    marks = []
    for level, tag in ((middle, "mid"), (RUNT_LOW * vdd, "low"),
                       (RUNT_HIGH * vdd, "high")):
        for edge in ("rise", "fall"):
            marks += [(t, tag, edge)
                      for t in measure.crossings(time, out, level, edge)]
    marks.sort()

    edges, runts = [], []
    pending = None
    for t, tag, edge in marks:
        if tag == "mid":
            edges.append((t, edge))
            pending = None
        elif (tag, edge) in (("low", "rise"), ("high", "fall")):
            pending = (t, tag)
        elif pending is not None and pending[1] == tag:
            runts.append(pending[0])
            pending = None
    return edges, numpy.array(runts)


def pulses(edges):
    """(start, width, level) of every whole pulse between two threshold edges."""
    found = []
    for (t0, e0), (t1, e1) in zip(edges, edges[1:]):
        if e0 == e1:
            raise ValueError(f"two {e0} edges in a row at {t0:.4e} s")
        found.append((t0, t1 - t0, "high" if e0 == "rise" else "low"))
    return found


def event_figures(time, out, vdd, events):
    """Shortest pulse and rising-edge count in each event's window.

    A window runs from the clock cycle that holds the en edge for
    EVENT_CYCLES cycles. Low stretches of a period or more are the static
    level, never a pulse.
    """
    edges, runts = transitions(time, out, vdd)
    found = pulses(edges)
    figures = []
    for t_event, direction in events:
        start = numpy.floor(t_event / PERIOD + 1e-9) * PERIOD
        stop = start + EVENT_CYCLES * PERIOD
        widths = [width for t0, width, level in found
                  if start <= t0 < stop
                  and (level == "high" or width < 1.5 * PERIOD)]
        if runts.size and numpy.any((runts >= start) & (runts < stop)):
            widths.append(0.0)
        rises = sum(1 for t, edge in edges if edge == "rise" and start <= t < stop)
        late = sum(1 for t, edge in edges
                   if edge == "rise" and stop - 2 * PERIOD <= t < stop)
        if direction == "enable" and late == 0:
            raise ValueError(f"enable at {t_event:.4e} s left the output stopped")
        if direction == "disable" and late != 0:
            raise ValueError(f"disable at {t_event:.4e} s left the output running")
        figures.append({
            "direction": direction,
            "phase": t_event - start,
            "shortest": min(widths) if widths else numpy.inf,
            "rises": rises,
        })
    return figures


def sweep_events(phases):
    """An enable and a disable at each phase, one event window apart."""
    events = []
    cycle = SETTLE_CYCLES
    for enable_phase, disable_phase in phases:
        events.append((cycle * PERIOD + enable_phase, "enable"))
        cycle += EVENT_CYCLES
        events.append((cycle * PERIOD + disable_phase, "disable"))
        cycle += EVENT_CYCLES
    return events, (cycle + 1) * PERIOD


def run_events(corner, folder, name, phases):
    vdd = corner.vdd
    events, t_stop = sweep_events(phases)
    log = spice.run(deck(corner, events, t_stop, ["v(out)"], EVENT_STEP), folder / name, name)
    data = spice.read_wrdata(log.parent / "gate.dat")
    return event_figures(data["time"], data["v(out)"], vdd, events)


#------------------------------------------------------------------------------
# Duty cycle and supply
#------------------------------------------------------------------------------

def run_duty(corner, folder):
    vdd = corner.vdd
    t_stop = DUTY_START + (DUTY_CYCLES + 2) * PERIOD
    events = [(EDGE, "enable")]
    log = spice.run(deck(corner, events, t_stop, ["v(out)", "i(vsup)"]),
                    folder / "duty", "duty")
    data = spice.read_wrdata(log.parent / "gate.dat")
    time, out = data["time"], data["v(out)"]
    window = time >= DUTY_START

    rises = measure.crossings(time[window], out[window], 0.5 * vdd, "rise")
    falls = measure.crossings(time[window], out[window], 0.5 * vdd, "fall")
    falls = falls[falls > rises[0]]
    count = min(rises.size - 1, falls.size)
    if count < DUTY_CYCLES - 1:
        raise ValueError(f"only {count} whole output cycles for the duty cycle")
    periods = numpy.diff(rises[:count + 1])
    if abs(numpy.mean(periods) / PERIOD - 1.0) > 0.01:
        raise ValueError(f"output period {numpy.mean(periods):.4e} s "
                         f"is not the clock's {PERIOD:.4e} s")
    duty = numpy.mean((falls[:count] - rises[:count]) / periods)

    span = (time >= rises[0]) & (time <= rises[count])
    current = -numpy.trapezoid(data["i(vsup)"][span], time[span]) / (
        rises[count] - rises[0])
    return duty, current


#------------------------------------------------------------------------------
# Sweep and bisection
#------------------------------------------------------------------------------

def sweep(corner, folder, pool, workers):
    phases = [k * SWEEP_STEP for k in range(SWEEP_PHASES)]
    phases = [phase for phase in phases if phase < PERIOD]
    count = CHUNKS_PER_JOB * workers
    chunks = [phases[i::count] for i in range(count) if phases[i::count]]
    futures = [pool.submit(run_events, corner, folder, f"sweep{i}",
                           [(phase, phase) for phase in chunk])
               for i, chunk in enumerate(chunks)]
    results = {"enable": [], "disable": []}
    for future in futures:
        for figure in future.result():
            results[figure["direction"]].append(figure)
    for direction in results:
        results[direction].sort(key=lambda figure: figure["phase"])
    return results


def bracket(figures, direction):
    """Sweep interval to bisect, as its two end figures.

    The interval across which the output starts or stops one cycle later holds
    the synchroniser's capture point, where a runt would arise. A phase of one
    period is the first point a cycle later, so its window counts one rising
    edge less after an enable and one more after a disable. Without a count
    change, the worst point and its shorter neighbour are taken.
    """
    shift = -1 if direction == "enable" else 1
    wrapped = dict(figures[0], phase=PERIOD, rises=figures[0]["rises"] + shift)
    pairs = list(zip(figures, figures[1:])) + [(figures[-1], wrapped)]
    across = [pair for pair in pairs if pair[0]["rises"] != pair[1]["rises"]]
    if across:
        return min(across, key=lambda pair: min(f["shortest"] for f in pair))

    worst = min(range(len(figures)), key=lambda i: figures[i]["shortest"])
    neighbours = [i for i in (worst - 1, worst + 1) if 0 <= i < len(figures)]
    other = min(neighbours, key=lambda i: figures[i]["shortest"])
    return figures[worst], figures[other]


def bisect(corner, folder, pool, results):
    intervals = {direction: bracket(figures, direction)
                 for direction, figures in results.items()}
    refined = {direction: [] for direction in results}
    for step in range(BISECTIONS):
        middles = {direction: 0.5 * (a["phase"] + b["phase"])
                   for direction, (a, b) in intervals.items()}
        future = pool.submit(run_events, corner, folder, f"bisect{step}",
                             [(middles["enable"], middles["disable"])])
        for figure in future.result():
            direction = figure["direction"]
            refined[direction].append(figure)
            a, b = intervals[direction]
            if a["rises"] != b["rises"]:
                keep = a if figure["rises"] != a["rises"] else b
            else:
                keep = a if a["shortest"] <= b["shortest"] else b
            intervals[direction] = (keep, figure)
    return refined


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def duty_only(corner, folder):
    """A mismatch sample: the duty run alone.

    The specification judges only the duty cycle under mismatch
    (duty_stretch); the shortest pulse is judged at the corners without
    mismatch, so the enable sweep is not run for a sample.
    """
    try:
        duty, current = run_duty(corner, folder)
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        sys.exit(f"gate: {error}")
    print(f"gate: mismatch sample {corner.seed}, duty run only; the enable "
          f"sweep runs at the corners without mismatch", file=sys.stderr)
    print(f"duty_pct = {100.0 * duty:.3f}")
    print(f"supply_ma = {1e3 * current:.3f}")


def main():
    try:
        corner = bench.environment()
        folder = corner.folder
        if corner.seed is not None:
            return duty_only(corner, folder)
        workers = bench.jobs(DEFAULT_JOBS)
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            duty_future = pool.submit(run_duty, corner, folder)
            results = sweep(corner, folder, pool, workers)
            refined = bisect(corner, folder, pool, results)
            duty, current = duty_future.result()
    except (bench.BenchError, spice.SpiceError, ValueError) as error:
        sys.exit(f"gate: {error}")

    rows = [(figure["direction"], 1e12 * figure["phase"],
             100.0 * figure["shortest"] / PERIOD, figure["rises"])
            for direction in results
            for figure in results[direction] + refined[direction]]
    with open(folder / "events.csv", "w") as table:
        table.write("direction,phase_ps,shortest_pct,rises\n")
        for row in rows:
            table.write("{},{:.3f},{:.3f},{}\n".format(*row))

    shortest = {}
    for direction in results:
        figures = results[direction] + refined[direction]
        worst = min(figures, key=lambda figure: figure["shortest"])
        if not numpy.isfinite(worst["shortest"]):
            sys.exit(f"gate: no {direction} pulse was measured")
        shortest[direction] = worst

    lines = [
        ("min_pulse_pct",
         100.0 * min(w["shortest"] for w in shortest.values()) / PERIOD, "{:.2f}"),
        ("enable_pulse_pct", 100.0 * shortest["enable"]["shortest"] / PERIOD, "{:.2f}"),
        ("enable_phase_ps", 1e12 * shortest["enable"]["phase"], "{:.2f}"),
        ("disable_pulse_pct", 100.0 * shortest["disable"]["shortest"] / PERIOD, "{:.2f}"),
        ("disable_phase_ps", 1e12 * shortest["disable"]["phase"], "{:.2f}"),
        ("duty_pct", 100.0 * duty, "{:.3f}"),
        ("supply_ma", 1e3 * current, "{:.3f}"),
    ]
    for name, value, form in lines:
        print(f"{name} = {form.format(value)}")


if __name__ == "__main__":
    bench.count_cpu("gate")
    main()
