# ------------------------------------------------------------------------------
# test_blocks.py  Tests of the block measurement readers and fits
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
import pathlib

import numpy
import pytest

from llaclk import bench, blocks, measure, vco


# ------------------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------------------

NOMINAL = (24e3, 36.9e-12, 0.3e-12, 3e3)
SLOW    = (28.6e3, 41.7e-12, 0.34e-12, 3.57e3)


def network(values, extra_c2=0.0):
    """Admittances of R2, C1, C2 and R3 at the fit, check and R3 points."""
    r2, c1, c2, r3 = values
    model = (r2, c1, c2 + extra_c2)
    fit = [(f, blocks.filter_admittance(model, f)) for f in blocks.FIT_FREQUENCY]
    check = [(blocks.CHECK_FREQUENCY,
              blocks.filter_admittance(model, blocks.CHECK_FREQUENCY))]
    vtune = [(f, 1.0 / r3 + 2j * math.pi * f * 5e-15) for f in blocks.R3_FREQUENCY]
    return fit, check, vtune


@pytest.mark.parametrize("values", [NOMINAL, SLOW])
def test_fit_filter_known_network(values):
    fitted = blocks.fit_filter(*network(values))
    for key, expected in zip(("r2", "c1", "c2", "r3"), values):
        assert fitted[key] == pytest.approx(expected, rel=1e-3), key


def test_fit_filter_does_not_swap_the_capacitors():
    fitted = blocks.fit_filter(*network(NOMINAL))
    assert fitted["c1"] > 100 * fitted["c2"]


def test_fit_filter_check_point_off_fails():
    fit, check, vtune = network(NOMINAL)
    check = [(f, 1.1 * y) for f, y in check]
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(fit, check, vtune)


def test_fit_filter_other_topology_fails():
    # C1 alone behind R3 never fits C2 beside R2 and C1
    def wrong(f):
        s = 2j * math.pi * f
        return 1.0 / (3e3 + 1.0 / (s * 36.9e-12)) + s * 0.3e-12 + 1.0 / 200e3

    fit = [(f, wrong(f)) for f in blocks.FIT_FREQUENCY]
    check = [(blocks.CHECK_FREQUENCY, wrong(blocks.CHECK_FREQUENCY))]
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(fit, check, network(NOMINAL)[2])


def test_fit_filter_r3_disagreeing_fails():
    fit, check, _ = network(NOMINAL)
    vtune = [(1e6, 1.0 / 3e3 + 0j), (10e6, 1.0 / 3.3e3 + 0j)]
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(fit, check, vtune)


@pytest.mark.parametrize("garble", ["nan", "negative", "inductive", "short"])
def test_fit_filter_garbled_input_fails(garble):
    fit, check, vtune = network(NOMINAL)
    if garble == "nan":
        fit[0] = (fit[0][0], complex(float("nan"), 1e-5))
    elif garble == "negative":
        fit[1] = (fit[1][0], -fit[1][1])
    elif garble == "inductive":
        check = [(f, y.conjugate()) for f, y in check]
    else:
        fit = fit[:1]
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(fit, check, vtune)


# ------------------------------------------------------------------------------
# Pump curve
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, count, last", [(1.8, 33, 1.7), (1.71, 31, 1.6),
                                              (1.89, 34, 1.75)])
def test_pump_grid(vdd, count, last):
    grid = blocks.pump_grid(vdd)
    assert len(grid) == count
    assert grid[0] == 0.1 and grid[-1] == pytest.approx(last)
    assert 0.9 in grid


def sweep(grid, current):
    return {"v-sweep": numpy.array(grid), "i(vout)": numpy.array(current)}


def test_read_pump_magnitudes_and_signs():
    grid = blocks.pump_grid(1.8)
    up = [-100e-6 - 1e-6 * k for k in range(len(grid))]
    dn = [+90e-6 + 1e-6 * k for k in range(len(grid))]
    assert blocks.read_pump(sweep(grid, up), grid, "up") == pytest.approx(
        [-value for value in up])
    assert blocks.read_pump(sweep(grid, dn), grid, "dn") == pytest.approx(dn)


@pytest.mark.parametrize("direction, current", [("up", 120e-6), ("dn", -120e-6)])
def test_read_pump_reversed_polarity_fails(direction, current):
    grid = blocks.pump_grid(1.8)
    with pytest.raises(blocks.BlockError):
        blocks.read_pump(sweep(grid, [current] * len(grid)), grid, direction)


def test_read_pump_missing_point_fails():
    grid = blocks.pump_grid(1.8)
    with pytest.raises(blocks.BlockError):
        blocks.read_pump(sweep(grid[:-1], [-1e-4] * (len(grid) - 1)), grid, "up")


# ------------------------------------------------------------------------------
# Pump charge per cycle
# ------------------------------------------------------------------------------

def pulse_run(error, current=150e-6, tail=0.5e-6, cycles=8, step=2e-12, vdd=1.8):
    """Reference and clk_div edges error apart and the pump current of an
    ideal pulse, sinking while the reference leads and sourcing while it
    lags, with a tail of tail amperes decaying over 2 ns after each."""
    period = 10e-9
    edges = [9e-9 + k * period for k in range(cycles)]
    time, reference = pulses([(edge, edge + 5e-9) for edge in edges], stop=cycles * period + 9e-9,
                             step=step, vdd=vdd, edge=step)
    _, divider = pulses([(edge + error, edge + error + 5e-9) for edge in edges],
                        stop=cycles * period + 9e-9, step=step, vdd=vdd, edge=step)
    sign = -1.0 if error > 0 else 1.0
    flow = numpy.zeros(time.size)
    for edge in edges:
        start, stop = min(edge, edge + error), max(edge, edge + error)
        flow[(time >= start) & (time < stop)] = sign * current
        after = time >= stop
        flow[after] += sign * tail * abs(error) / 100e-12 * numpy.exp(-(time[after] - stop) / 2e-9)
    return time, reference, divider, flow


@pytest.mark.parametrize("error", [80e-12, -80e-12])
def test_cycle_charge_counts_pulse_and_tail(error):
    time, reference, divider, flow = pulse_run(error)
    found, charge = blocks.cycle_charge(time, reference, divider, flow, 0.9)
    assert found == pytest.approx(error, abs=1e-13)
    # pulse plus tail, the tail 0.5 uA over 2 ns for every 100 ps of error
    expected = -numpy.sign(error) * (150e-6 * abs(error) + 0.5e-6 * 0.8 * 2e-9)
    assert charge == pytest.approx(expected, rel=0.02)


def test_pulse_gain_known_slope_either_order():
    points = [blocks.cycle_charge(*pulse_run(error, tail=0.0), 0.9) for error in (50e-12, 100e-12)]
    assert blocks.pulse_gain(points) == pytest.approx(150e-6, rel=0.01)
    assert blocks.pulse_gain(points[::-1]) == pytest.approx(150e-6, rel=0.01)
    lagging = [blocks.cycle_charge(*pulse_run(error, current=120e-6, tail=0.0), 0.9)
               for error in (-100e-12, -50e-12)]
    assert blocks.pulse_gain(lagging) == pytest.approx(120e-6, rel=0.01)


def test_pulse_gain_tail_raises_slope():
    plain = [blocks.cycle_charge(*pulse_run(error, tail=0.0), 0.9) for error in (50e-12, 100e-12)]
    tailed = [blocks.cycle_charge(*pulse_run(error), 0.9) for error in (50e-12, 100e-12)]
    assert blocks.pulse_gain(tailed) == pytest.approx(blocks.pulse_gain(plain) + 10e-6, rel=0.01)


@pytest.mark.parametrize("errors", [(50e-12, -100e-12), (50e-12, 55e-12), (50e-12,)])
def test_pulse_gain_bad_pair_fails(errors):
    points = [blocks.cycle_charge(*pulse_run(error), 0.9) for error in errors]
    with pytest.raises(blocks.BlockError):
        blocks.pulse_gain(points)


def test_pulse_gain_swapped_sign_fails():
    # a pump that pushes the wrong way gives a negative slope
    points = [(50e-12, 7.5e-15), (100e-12, 15e-15)]
    with pytest.raises(blocks.BlockError):
        blocks.pulse_gain(points)


def test_cycle_charge_missing_divider_edge_fails():
    time, reference, _, flow = pulse_run(80e-12)
    with pytest.raises(blocks.BlockError):
        blocks.cycle_charge(time, reference, numpy.zeros(time.size), flow, 0.9)


def test_cycle_charge_garbled_current_fails():
    time, reference, divider, flow = pulse_run(80e-12)
    flow[100] = numpy.nan
    with pytest.raises(blocks.BlockError):
        blocks.cycle_charge(time, reference, divider, flow, 0.9)
    with pytest.raises(blocks.BlockError):
        blocks.cycle_charge(time, reference, divider, flow[:-5], 0.9)


CORE = """\
.subckt vco_core tp tn vtune vvar1 vvar2 b0 b1 b2 b3 b4 en ibias vdd vss
xpair tp tn vss vss sky130_fd_pr__nfet_01v8 w=72 l=0.3
xfeed vtune gate_1p vss sky130_fd_pr__res_high_po w=0.35 l=11.5 $ 12.4 kohm
xvar vvar1 gate_1p vvar1 vss sky130_fd_pr__nfet_01v8
+ w=32 l=1 nf=8
xcouple tp gate_1p sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25
Cw0 gate_1p tn 1.2e-14
Cw1 tp tn 3e-15
.ends vco_core
.subckt coil tp tn vss
xother vtune gate_1p vss res
.ends coil
"""


def pulse_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    return bench.Corner(header=pathlib.Path("/kit/header.spice"), netlist=netlist,
                        folder=None, name="ss_hot", process="ss", vdd=1.71, temp=125.0,
                        seed=None)


def test_pulse_deck_probes_the_pump_and_places_clk_div(tmp_path):
    deck = blocks.pulse_deck(pulse_corner(tmp_path), -50e-12, 1.14e-9)
    assert "xcp  up upb dn dnb arm hold ibias_cp pump vdd 0 cp" in deck
    assert "vprobe pump cpout 0" in deck
    assert "xlf  cpout vtune" in deck and "xvco tp tn vtune" not in deck
    assert f"{blocks.FIRST_EDGE + 1.14e-9 - 50e-12:.4e}" in deck


def test_vco_stand_in_keeps_the_varactor_side_and_grounds_the_tank(tmp_path):
    lines = blocks.vco_stand_in(pulse_corner(tmp_path)).splitlines()
    assert lines[:4] == [
        "xvco_xfeed vtune vco_gate_1p 0 sky130_fd_pr__res_high_po w=0.35 l=11.5",
        "xvco_xvar vvar1 vco_gate_1p vvar1 0 sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8",
        "xvco_xcouple 0 vco_gate_1p sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25",
        "Cvco_Cw0 vco_gate_1p 0 1.2e-14"]
    assert not any("xpair" in line or "Cw1" in line or "xother" in line for line in lines)
    assert blocks.VCO_DIODE in lines


def test_vco_stand_in_without_the_core_fails(tmp_path):
    netlist = tmp_path / "coil.spice"
    netlist.write_text(".subckt coil tp tn vss\n.ends coil\n")
    corner = dataclasses.replace(pulse_corner(tmp_path), netlist=netlist)
    with pytest.raises(blocks.BlockError):
        blocks.vco_stand_in(corner)


@pytest.mark.parametrize("values, worst", [([2e-9, -5e-9], -5e-9),
                                           ([-5e-9, 2e-9], -5e-9),
                                           ([7e-9, -5e-9], 7e-9)])
def test_leakage_keeps_sign_of_the_worse_case(values, worst):
    assert measure.worst_abs(values) == worst


# ------------------------------------------------------------------------------
# Preset settling
# ------------------------------------------------------------------------------

def test_settling_tau_single_pole():
    time = numpy.linspace(0.0, 3e-6, 3001)
    start = 10e-9
    value = numpy.where(time < start, 0.4,
                        0.9 - 0.5 * numpy.exp(-(time - start) / 160e-9))
    assert blocks.settling_tau(time, value, 0.9, start) == pytest.approx(
        160e-9, rel=0.01)


def test_settling_tau_takes_the_slow_pole():
    time = numpy.linspace(0.0, 3e-6, 3001)
    value = 0.9 - 0.25 * numpy.exp(-time / 20e-9) - 0.25 * numpy.exp(-time / 200e-9)
    assert blocks.settling_tau(time, value, 0.9, 0.0) == pytest.approx(
        200e-9, rel=0.05)


def test_settling_tau_falling_step():
    time = numpy.linspace(0.0, 3e-6, 3001)
    value = 0.9 + 0.5 * numpy.exp(-time / 80e-9)
    assert blocks.settling_tau(time, value, 0.9, 0.0) == pytest.approx(
        80e-9, rel=0.01)


@pytest.mark.parametrize("case", ["never", "nan", "settled"])
def test_settling_tau_bad_input_fails(case):
    time = numpy.linspace(0.0, 1e-6, 1001)
    value = 0.9 - 0.5 * numpy.exp(-time / 1e-6)
    if case == "nan":
        value[500] = numpy.nan
    elif case == "settled":
        value = numpy.full(time.size, 0.9)
    with pytest.raises(blocks.BlockError):
        blocks.settling_tau(time, value, 0.9, 0.0)


# ------------------------------------------------------------------------------
# PFD pulses and watchdog
# ------------------------------------------------------------------------------

def pulses(edges, stop=70e-9, step=1e-12, vdd=1.8, edge=20e-12):
    """Trapezoid pulses from (rise, fall) pairs on a fine time grid."""
    time = numpy.arange(0.0, stop, step)
    value = numpy.zeros(time.size)
    for rise, fall in edges:
        up = numpy.clip((time - rise) / edge, 0.0, 1.0)
        down = numpy.clip((time - fall) / edge, 0.0, 1.0)
        value = numpy.maximum(value, vdd * (up - down))
    return time, value


@pytest.mark.parametrize("up_first", [True, False])
def test_overlaps_either_side_first(up_first):
    period = 10e-9
    early = [(8e-9 + k * period, 8.16e-9 + k * period) for k in range(6)]
    late = [(8.02e-9 + k * period, 8.15e-9 + k * period) for k in range(6)]
    time, first = pulses(early)
    _, second = pulses(late)
    up, dn = (first, second) if up_first else (second, first)
    widths = blocks.overlaps(time, up, dn, 0.9)
    assert widths == pytest.approx([0.13e-9] * 6, abs=1e-12)


def test_overlaps_missing_partner_fails():
    time, up = pulses([(8e-9, 8.2e-9), (18e-9, 18.2e-9)])
    _, dn = pulses([(8e-9, 8.2e-9)])
    with pytest.raises(blocks.BlockError):
        blocks.overlaps(time, up, dn, 0.9)


def test_hold_delay_known():
    time, pulse = pulses([(8e-9, 60e-9)])
    _, hold = pulses([(8.83e-9, 60e-9)])
    assert blocks.hold_delay(time, pulse, hold, 0.9) == pytest.approx(0.83e-9,
                                                                      abs=1e-12)


def test_hold_delay_no_hold_fails():
    time, pulse = pulses([(8e-9, 60e-9)])
    with pytest.raises(blocks.BlockError):
        blocks.hold_delay(time, pulse, numpy.zeros(time.size), 0.9)


def test_hold_delay_pulse_reset_first_fails():
    time, pulse = pulses([(8e-9, 8.5e-9)])
    _, hold = pulses([(8.83e-9, 60e-9)])
    with pytest.raises(blocks.BlockError):
        blocks.hold_delay(time, pulse, hold, 0.9)


@pytest.mark.parametrize("ref, div", [(0.8e-9, 0.9e-9), (0.9e-9, 0.8e-9)])
def test_watchdog_figures_take_the_longer_side(ref, div):
    delays = {("short", "ref"): ref, ("short", "div"): div,
              ("long", "ref"): 20 * div, ("long", "div"): 20 * ref}
    assert blocks.watchdog_figures(delays) == pytest.approx((0.9e-9, 18e-9))


def test_watchdog_figures_missing_run_fails():
    with pytest.raises(blocks.BlockError):
        blocks.watchdog_figures({("short", "ref"): 1e-9})


# ------------------------------------------------------------------------------
# Divider release
# ------------------------------------------------------------------------------

# References at 10, 20, 40 and 50 ns; div_rst set on the first of each pair
# and cleared on the second, with a fall at the start that the run's own
# operating point gives.
RELEASES   = [20e-9, 50e-9]
REFERENCES = [(10e-9, 15e-9), (20e-9, 25e-9), (40e-9, 45e-9), (50e-9, 55e-9)]
RESETS     = [(0.0, 0.05e-9), (10.3e-9, 20.3e-9), (40.35e-9, 50.35e-9)]
DIVIDED    = [(21.1e-9, 25e-9), (31.1e-9, 35e-9), (51.0e-9, 55e-9)]
DELAYED    = [(11.2e-9, 15e-9), (21.2e-9, 25e-9), (41.25e-9, 45e-9), (51.25e-9, 55e-9)]


def release_waves(references=REFERENCES, resets=RESETS, divided=DIVIDED,
                  delayed=DELAYED):
    time, reference = pulses(references)
    waves = [reference] + [pulses(edges)[1] for edges in (resets, divided, delayed)]
    return time, waves


def test_release_timing_known():
    time, waves = release_waves()
    flop, divider, matched = blocks.release_timing(time, *waves, 0.9, RELEASES,
                                                   10e-9, 15e-9)
    assert flop == pytest.approx([0.3e-9, 0.35e-9], abs=1e-12)
    assert divider == pytest.approx([0.8e-9, 0.65e-9], abs=1e-12)
    assert matched == pytest.approx([1.2e-9, 1.25e-9], abs=1e-12)


@pytest.mark.parametrize("name, edges", [
    ("divided", [(21.1e-9, 25e-9)]),
    ("delayed", DELAYED[:3]),
    ("resets", RESETS + [(52e-9, 53e-9)]),
    ("resets", [(0.0, 50.35e-9)]),
])
def test_release_timing_missing_or_extra_edge_fails(name, edges):
    time, waves = release_waves(**{name: edges})
    with pytest.raises(blocks.BlockError):
        blocks.release_timing(time, *waves, 0.9, RELEASES, 10e-9, 15e-9)


def test_release_deck_sets_and_clears_div_rst_on_reference_edges(monkeypatch):
    corner = bench.Corner(header=pathlib.Path("/kit/sky130A/libs.tech/header.spice"),
                          netlist=pathlib.Path("cells.spice"), folder=pathlib.Path("."),
                          name="tt", process="tt", vdd=1.8, temp=27.0, seed=None)
    cells = pathlib.Path("/kit/sky130A") / blocks.KIT_CELLS
    monkeypatch.setattr(blocks, "kit_cells", lambda corner: cells)
    deck = blocks.release_deck(corner)
    assert f".include {cells}" in deck
    assert "xflop ref d reset_b 0 0 vdd vdd div_rst sky130_fd_sc_hd__dfrtp_1" in deck
    assert "xdiv tank div_rst clk_div en vdd 0 divider" in deck

    def source(name):
        line = next(line for line in deck.splitlines() if line.startswith(f"v{name} "))
        numbers = [float(x) for x in line.split("pwl(")[1].rstrip(")").split()]
        return numpy.array(numbers[0::2]), numpy.array(numbers[1::2])

    data_time, data = source("d")
    reference_time, reference = source("ref")
    assert numpy.all(numpy.diff(data_time) > 0) and numpy.all(numpy.diff(reference_time) > 0)
    period = 1.0 / blocks.F_REFERENCE
    for at in blocks.release_events():
        for edge, level in ((at - period, 1.8), (at, 0.0)):
            middle = numpy.interp(edge + 0.5 * blocks.EDGE, reference_time, reference)
            assert middle == pytest.approx(0.9, abs=1e-3)
            for moment in (edge - 1e-9, edge + 1e-9):
                assert numpy.interp(moment, data_time, data) == pytest.approx(level)


def test_reference_delays_known():
    time, reference = pulses([(8e-9, 13e-9), (18e-9, 23e-9)], stop=30e-9)
    _, delayed = pulses([(8.9e-9, 13.9e-9), (19.1e-9, 24.1e-9)], stop=30e-9)
    delays = blocks.reference_delays(time, reference, delayed, 0.9, 5e-9)
    assert delays == pytest.approx([0.9e-9, 1.1e-9], abs=1e-12)


@pytest.mark.parametrize("edges", [
    [(8.9e-9, 13.9e-9)],
    [(8.9e-9, 13.9e-9), (24.0e-9, 26e-9)],
    [(7.9e-9, 12.9e-9), (19.1e-9, 24.1e-9)],
])
def test_reference_delays_missing_late_or_early_edge_fails(edges):
    time, reference = pulses([(8e-9, 13e-9), (18e-9, 23e-9)], stop=30e-9)
    _, delayed = pulses(edges, stop=30e-9)
    with pytest.raises(blocks.BlockError):
        blocks.reference_delays(time, reference, delayed, 0.9, 5e-9)


def test_kit_cells_from_the_header(tmp_path):
    kit = tmp_path / "pdk" / "sky130A"
    cells = kit / blocks.KIT_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("* cells\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param vdd=1.8\n.include {kit}/libs.tech/combined/corners/tt.spice\n")
    corner = bench.Corner(header=header, netlist=header, folder=tmp_path, name="tt",
                          process="tt", vdd=1.8, temp=27.0, seed=None)
    assert blocks.kit_cells(corner) == cells

    cells.unlink()
    with pytest.raises(blocks.BlockError):
        blocks.kit_cells(corner)
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(blocks.BlockError):
        blocks.kit_cells(corner)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def tank(envelope, stop=1.5e-6, step=10e-12, f_hz=2.4e9):
    time = numpy.arange(0.0, stop, step)
    return time, envelope(time) * numpy.sin(2 * numpy.pi * f_hz * time + 0.3)


def test_envelope_time_growing_tank():
    def growth(time):
        return 1.5 * numpy.minimum(1.0, numpy.exp((time - 300e-9) / 20e-9))

    time, swing = tank(growth)
    delay, settled = blocks.envelope_time(time, swing, 1e-9, 100e-9)
    expected = 300e-9 + 20e-9 * math.log(0.9) - 1e-9
    assert settled == pytest.approx(1.5, rel=1e-3)
    assert delay == pytest.approx(expected, abs=0.5e-9)


def test_envelope_time_ignores_an_early_overshoot():
    def squeg(time):
        early = numpy.where((time > 50e-9) & (time < 90e-9), 1.45, 0.5)
        return numpy.where(time > 400e-9, 1.5, early)

    time, swing = tank(squeg)
    delay, _ = blocks.envelope_time(time, swing, 0.0, 100e-9)
    assert delay == pytest.approx(400e-9, abs=0.5e-9)


def test_envelope_time_unsettled_fails():
    time, swing = tank(lambda t: 0.1 + t / 1e-6)
    with pytest.raises(blocks.BlockError):
        blocks.envelope_time(time, swing, 0.0, 100e-9)


@pytest.mark.parametrize("grown", [0.5e-6, 1.5e-6, None])
def test_startup_run_ends_after_the_tank_grows(tmp_path, grown):
    tank = "vtp tp 0 0" if grown is None else \
        f"vtp tp 0 pwl(0 0 {grown:.4e} 0.9 {grown + 1e-9:.4e} 1.2)"
    deck = f"""\
* start-up stop
ven en 0 pwl(0 0 1e-9 0 1.1e-9 1.8)
{tank}
vtn tn 0 0
{blocks.startup_control(["v(tp)", "v(tn)", "v(en)"])}"""
    data = blocks.simulate(deck, tmp_path, "startup")
    end = data["time"][-1]
    if grown is not None and grown + blocks.STARTUP_RUN < blocks.STARTUP_STOP:
        assert end == pytest.approx(grown + blocks.STARTUP_RUN, abs=1e-9)
    else:
        assert end == pytest.approx(blocks.STARTUP_STOP, abs=1e-15)
    blocks.startup_end(data["time"], data["v(tp)"])


def test_startup_end_refuses_a_run_of_the_wrong_length():
    time = numpy.arange(0.0, blocks.STARTUP_STOP + 1e-15, blocks.STARTUP_STEP)
    tank = numpy.where(time > 0.5e-6, 1.2, 0.0)
    with pytest.raises(blocks.BlockError):
        blocks.startup_end(time, tank)
    early = time <= 1.0e-6
    with pytest.raises(blocks.BlockError):
        blocks.startup_end(time[early], numpy.zeros(early.sum()))
    grown = time[numpy.argmax(tank > blocks.STARTUP_GROWN)]
    kept = time <= grown + blocks.STARTUP_RUN + 0.5 * blocks.STARTUP_STEP
    blocks.startup_end(time[kept], tank[kept])


def test_tank_noise_is_seeded_and_sized():
    corner = bench.Corner(header=None, netlist=None, folder=None, name="tt",
                          process="tt", vdd=1.8, temp=27.0, seed=3)
    first = blocks.tank_noise(corner, 200e-9, 15e-12)
    assert first == blocks.tank_noise(corner, 200e-9, 15e-12)
    assert first != blocks.tank_noise(dataclasses.replace(corner, seed=4),
                                      200e-9, 15e-12)
    lines = first.split("pwl(")[1].rstrip(")").splitlines()
    numbers = " ".join(line.lstrip("+") for line in lines).split()
    currents = numpy.array([float(x) for x in numbers[1::2]])
    assert len(numbers) % 2 == 0
    assert 200e-9 <= float(numbers[-2]) < 200e-9 + 15e-12
    sigma = math.sqrt(4 * 1.380649e-23 * 300.15 / 724.0 / (2 * 15e-12))
    assert numpy.std(currents) == pytest.approx(sigma, rel=0.05)
    assert currents[-1] == 0.0


def test_tank_noise_window_keeps_the_draw_inside_it():
    corner = bench.Corner(header=None, netlist=None, folder=None, name="tt",
                          process="tt", vdd=1.8, temp=27.0, seed=3)

    def points(text):
        lines = text.split("pwl(")[1].rstrip(")").splitlines()
        numbers = [float(x) for x in " ".join(line.lstrip("+") for line in lines).split()]
        return dict(zip(numbers[0::2], numbers[1::2]))

    whole = points(blocks.tank_noise(corner, 200e-9, 100e-12))
    inside = points(blocks.tank_noise(corner, 200e-9, 100e-12, (50e-9, 120e-9)))
    times = sorted(inside)
    assert times[0] == 0.0 and inside[0.0] == 0.0
    assert times[1] == pytest.approx(50e-9) and times[-1] == pytest.approx(120e-9)
    assert inside[times[1]] == 0.0 and inside[times[-1]] == 0.0
    assert len(times) == 1 + 701
    for moment in times[2:-1]:
        assert inside[moment] == whole[moment]
    with pytest.raises(blocks.BlockError):
        blocks.tank_noise(corner, 200e-9, 100e-12, (50e-9, 250e-9))


# ------------------------------------------------------------------------------
# Band sweep
# ------------------------------------------------------------------------------

class Pool:
    def map(self, function, items):
        return [function(item) for item in list(items)]


def sloped_band(code, vtune):
    """A bank whose 1/f^2 bends with the code, and a varactor slope."""
    inverse = (2.43e9 ** -2.0) * (1.0 + 0.01 * (code - 16) + 2e-5 * (code - 16) ** 2)
    return inverse ** -0.5 - 70e6 * (vtune - 0.9)


def test_band_sweep_runs_one_deck_a_band_and_follows_the_nearest(monkeypatch, tmp_path):
    decks = []

    def oscillations(corner, folder, points, pool, timing, size):
        assert timing == blocks.BAND_TIMING
        for index in range(0, len(points), size):
            group = points[index:index + size]
            assert len({code for code, _ in group}) == 1
            decks.append((folder.name, group[0][0], tuple(v for _, v in group)))
        return {(code, vtune): vco.Oscillation(sloped_band(code, vtune), 0.7, 0.9, 1.0, 4e-3)
                for code, vtune in points}

    monkeypatch.setattr(vco, "oscillations", oscillations)
    run, table = blocks.band_sweep(None, tmp_path, Pool())
    band = min(range(32), key=lambda code: abs(sloped_band(code, 0.9) - vco.F_TARGET))
    points = [(code, vtune) for _, code, vtunes in decks for vtune in vtunes]
    assert len(points) == len(set(points)) == len(run)
    assert [code for stage, code, _ in decks if stage == "window"] == list(vco.FIT_CODES)
    grid = sorted(code for stage, code, _ in decks if stage == "grid")
    assert grid == list(range(band - vco.GRID_CODES, band + vco.GRID_CODES + 1))
    assert all((code, vtune) in run for code in grid for vtune in blocks.GRID_VTUNES)
    assert all((code, vtune) in table for code in range(32) for vtune in vco.VTUNE_WINDOW)


def test_band_sweep_failing_deck_is_raised(monkeypatch, tmp_path):
    def oscillations(corner, folder, points, pool, timing, size):
        raise bench.BenchError("no oscillation")

    monkeypatch.setattr(vco, "oscillations", oscillations)
    with pytest.raises(bench.BenchError):
        blocks.band_sweep(None, tmp_path, Pool())


# ------------------------------------------------------------------------------
# vtune port
# ------------------------------------------------------------------------------

def port_signals(r_in, farad, sign=1.0, tones=blocks.PORT_FREQUENCY):
    """vtune with two sine tones and the current of R_in in series with C,
    with a slow settling current and a ripple a hundred times the tones'
    current on top."""
    time = numpy.arange(0.0, blocks.port_stop(tones) + 0.05e-9, 0.1e-9)
    voltage = numpy.full(time.size, 0.9)
    current = 2e-9 * numpy.exp(-time / 20e-9) + 6e-6 * numpy.sin(2 * math.pi * 1.23e9 * time)
    for frequency in tones:
        omega = 2 * math.pi * frequency
        impedance = r_in + 1 / (1j * omega * farad)
        voltage += blocks.PORT_AMPLITUDE * numpy.sin(omega * time)
        current += sign * numpy.real(-1j * blocks.PORT_AMPLITUDE / impedance
                                     * numpy.exp(1j * omega * time))
    return time, voltage, current


def port_fit(time, voltage, current, tones=blocks.PORT_FREQUENCY):
    points = blocks.port_impedance(time, voltage, current, tones,
                                   blocks.PORT_SETTLE, blocks.PORT_AMPLITUDE)
    return blocks.fit_port(points)


@pytest.mark.parametrize("tones", [(1e6, 3e6), blocks.PORT_FREQUENCY,
                                   blocks.PORT_MODEL_FREQUENCY])
@pytest.mark.parametrize("r_in, farad", [(3.1e3, 1.5e-12), (3.7e3, 2.2e-12), (1.2e3, 0.8e-12)])
def test_port_known_series_rc(r_in, farad, tones):
    fitted_r, fitted_c = port_fit(*port_signals(r_in, farad, tones=tones), tones=tones)
    assert fitted_r == pytest.approx(r_in, rel=0.01)
    assert fitted_c == pytest.approx(farad, rel=0.002)


def test_port_deck_runs_one_period_of_its_lower_tone(monkeypatch):
    monkeypatch.setattr(blocks.vco, "circuit", lambda corner, code, source: source)
    monkeypatch.setattr(blocks.vco, "start_state", lambda corner: None)
    monkeypatch.setattr(blocks.vco, "start_lines", lambda corner, state: "")
    corner = bench.Corner(header=pathlib.Path("/kit/header.spice"),
                          netlist=pathlib.Path("/kit/cells.spice"), folder=None,
                          name="tt", process="tt", vdd=1.8, temp=27.0, seed=None)
    deck = blocks.port_deck(corner, 17, 0.9, (4e6, 12e6))
    assert "sin(0 5.0000e-03 1.200000e+07 0 0 0)" in deck
    assert "sin(0.9000 5.0000e-03 4.000000e+06 0 0 0)" in deck
    assert f"{blocks.PORT_SETTLE + 0.25e-6 + blocks.PORT_MARGIN:.4e}" in deck


def test_port_current_of_swapped_sign_fails():
    with pytest.raises(blocks.BlockError):
        port_fit(*port_signals(3.1e3, 1.5e-12, sign=-1.0))


def test_port_parallel_rc_fails():
    # R beside C gives a real part that falls as 1/f^2, no series pair
    time, voltage, _ = port_signals(3.1e3, 1.5e-12)
    current = numpy.zeros(time.size)
    for frequency in blocks.PORT_FREQUENCY:
        omega = 2 * math.pi * frequency
        admittance = 1 / 50e3 + 1j * omega * 1.5e-12
        current += numpy.real(-1j * blocks.PORT_AMPLITUDE * admittance
                              * numpy.exp(1j * omega * time))
    with pytest.raises(blocks.BlockError):
        port_fit(time, voltage, current)


def test_port_missing_tone_fails():
    with pytest.raises(blocks.BlockError):
        port_fit(*port_signals(3.1e3, 1.5e-12, tones=blocks.PORT_FREQUENCY[:1]))


@pytest.mark.parametrize("garble", ["nan", "short", "flat"])
def test_port_garbled_waveform_fails(garble):
    time, voltage, current = port_signals(3.1e3, 1.5e-12)
    if garble == "nan":
        current[100] = float("nan")
    elif garble == "short":
        half = time.size // 2
        time, voltage, current = time[:half], voltage[:half], current[:half]
    else:
        current = numpy.zeros(time.size)
    with pytest.raises(blocks.BlockError):
        port_fit(time, voltage, current)


def test_fit_port_needs_two_frequencies():
    with pytest.raises(blocks.BlockError):
        blocks.fit_port([(1e6, complex(3.1e3, -1.06e5))])


def test_port_points_are_the_search_extremes():
    rows = []
    for code in range(32):
        for vtune in (0.4, 0.9, 1.4):
            rows.append([code, vtune, 2.40e9 + 13e6 * (16 - code) - 70e6 * (vtune - 0.9)])
    tuning = {(code, vtune): f_hz for code, vtune, f_hz in rows}
    # full current from 0.2 to 1.6 V, none at the ends
    grid = [round(0.1 + 0.05 * k, 4) for k in range(33)]
    share = [min(1.0, (v - 0.1) / 0.1, (1.7 - v) / 0.1) for v in grid]
    pump = [[v, 1.25e-4 * k, 1.25e-4 * k] for v, k in zip(grid, share)]
    points = blocks.port_points({"pump": pump, "vmid": 0.9}, tuning)
    assert [code for code, _ in points] == [17, 15]
    assert points[0][1] < 0.9 < points[1][1]


# ------------------------------------------------------------------------------
# Dictionary check
# ------------------------------------------------------------------------------

def complete():
    values = {key: 1e-9 for key in blocks.KEYS}
    values.update(corner="tt", vdd=1.8, temp=27.0, tuning=[[16, 0.9, 2.4e9]],
                  cvt=[[0.4, 1.4e-12]], port=[[0.4, 3.1e3, 1.4e-12]],
                  vvar_gain=[[1e6, 1, 0.04, 0.01]],
                  pump=[[0.9, 1.25e-4, 1.25e-4]], leakage=-2e-12)
    return values


def test_check_accepts_a_complete_dictionary():
    assert blocks.check(complete())["corner"] == "tt"


@pytest.mark.parametrize("key, value", [("r2", None), ("c1", float("nan")),
                                        ("startup", -1e-7), ("pump", [[0.9, "x"]]),
                                        ("icp_up", True)])
def test_check_garbled_value_fails(key, value):
    values = complete()
    values[key] = value
    with pytest.raises(blocks.BlockError):
        blocks.check(values)


def test_check_missing_key_fails():
    values = complete()
    del values["release_delay"]
    with pytest.raises(blocks.BlockError):
        blocks.check(values)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_check_accepts_the_recorded_tables(corner):
    path = pathlib.Path(__file__).resolve().parent / "cases" / f"blocks_{corner}.json"
    values = json.loads(path.read_text())
    assert blocks.check(values)["corner"] == corner
    assert len(values["pump"]) == len(blocks.pump_grid(values["vdd"]))

