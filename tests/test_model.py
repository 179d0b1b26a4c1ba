# ------------------------------------------------------------------------------
# test_model.py  Tests of the loop model
# ------------------------------------------------------------------------------

import copy
import json
import math
import pathlib

import control
import numpy
import pytest
from scipy import optimize

from llaclk import model

CASES = pathlib.Path(__file__).resolve().parent / "cases"

KVCO     = 70e6
STEP_HZ  = 13e6
F_TARGET = 2.40e9


# ------------------------------------------------------------------------------
# Test loops
# ------------------------------------------------------------------------------

def linear_tuning(kvco=KVCO, offset=0.0):
    """Bands 13 MHz apart, code 16 at 2.40 GHz + offset at 0.9 V, slope -kvco."""
    rows = []
    for code in range(32):
        for vtune in (0.4, 0.9, 1.4):
            rows.append([code, vtune, F_TARGET + offset + STEP_HZ * (16 - code) - kvco * (vtune - 0.9)])
    return rows


def pump_curve(icp_up, icp_dn, low=0.1, high=1.7, ramp=0.1):
    """Flat currents that fall linearly to zero over ramp at each end."""
    rows = []
    for k in range(33):
        vout = round(0.1 + 0.05 * k, 6)
        share = max(0.0, min(1.0, (vout - low) / ramp, (high - vout) / ramp))
        rows.append([vout, icp_up * share, icp_dn * share])
    return rows


def measurements(icp_up=125e-6, icp_dn=None, r2=24e3, c1=36.9e-12, c2=0.3e-12, r3=3e3,
                 c3=1.7e-12, r_in=3.1e3, kvco=KVCO, leakage=0.0, watchdog_long=15e-9,
                 reference_delay=0.0):
    icp_dn = icp_up if icp_dn is None else icp_dn
    return {
        "corner": "test", "vdd": 1.8, "temp": 27,
        "tuning": linear_tuning(kvco),
        "port": [[0.4, r_in, c3], [1.4, r_in, c3]],
        "vvar_gain": [[1e6, 1, 0.0, 0.0], [3e6, 1, 0.0, 0.0]],
        "pump": pump_curve(icp_up, icp_dn),
        "icp_up": icp_up, "icp_dn": icp_dn, "leakage": leakage,
        "r2": r2, "c1": c1, "c2": c2, "r3": r3,
        "vmid": 0.9, "preset_tau": 30e-9,
        "reset_pulse": 150e-12,
        "watchdog_short": 0.8e-9, "watchdog_long": watchdog_long,
        "release_flop": 0.3e-9,
        "release_delay": 0.6e-9,
        "reference_delay": reference_delay,
        "startup": 1.5e-6,
    }


def parameters(**options):
    return model.Parameters.from_measurements(measurements(**options))


def corner(name):
    return model.Parameters.from_json(CASES / f"model_{name}.json")


def charge(loop):
    p = loop.parameters
    pump, zero, vtune = loop.filter_nodes
    return p.c2 * pump + p.c1 * zero + p.c3(vtune) * vtune


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

def test_tuning_passes_through_its_points():
    tuning = model.Tuning(json.loads((CASES / "model_tt.json").read_text())["tuning"])
    for code, vtune, f_hz in tuning.points:
        assert tuning.frequency(int(code), vtune) == pytest.approx(f_hz, rel=1e-12, abs=0)


def test_tuning_three_points_give_the_parabola():
    tuning = model.Tuning([[0, 0.4, 2.50e9], [0, 0.9, 2.45e9], [0, 1.4, 2.42e9]])
    # Lagrange through the three points, at 0.65 V and its slope there
    assert tuning.frequency(0, 0.65) == pytest.approx(2.4725e9, rel=1e-12, abs=0)
    assert tuning.slope(0, 0.65) == pytest.approx(-0.10e9, rel=1e-9, abs=0)


def test_tuning_slope_is_signed():
    tuning = model.Tuning(linear_tuning(kvco=70e6))
    assert tuning.slope(16, 0.9) == pytest.approx(-70e6, rel=1e-9, abs=0)
    rising = model.Tuning([[3, 0.4, 2.3e9], [3, 0.9, 2.35e9], [3, 1.4, 2.4e9]])
    assert rising.slope(3, 0.9) == pytest.approx(100e6, rel=1e-9, abs=0)


def test_tuning_extends_linearly_outside_its_points():
    tuning = model.Tuning([[0, 0.4, 2.50e9], [0, 0.9, 2.45e9], [0, 1.4, 2.42e9]])
    end_slope = tuning.slope(0, 1.4)
    assert tuning.frequency(0, 1.6) == pytest.approx(2.42e9 + 0.2 * end_slope, rel=1e-12, abs=0)
    assert tuning.slope(0, 1.6) == pytest.approx(end_slope)


def test_tuning_fine_bands_are_monotone():
    tuning = corner("tt").tuning
    vtune = numpy.linspace(0.4, 1.4, 401)
    for code in (14, 15, 16, 17, 18):
        f_hz = [tuning.frequency(code, v) for v in vtune]
        assert numpy.all(numpy.diff(f_hz) < 0.0)


def test_shift_moves_bands_toward_lower_frequency():
    tuning = corner("tt").tuning
    up, down = tuning.shifted(1.0), tuning.shifted(-1.0)
    for code in range(1, 31):
        for vtune in (0.4, 0.9, 1.4):
            step = tuning.frequency(code, vtune) - tuning.frequency(code + 1, vtune)
            assert abs(up.frequency(code, vtune) - tuning.frequency(code + 1, vtune)) < 0.1 * step
            assert abs(down.frequency(code, vtune) - tuning.frequency(code - 1, vtune)) < 0.1 * step
    assert tuning.shifted(0.0).frequency(16, 0.9) == pytest.approx(tuning.frequency(16, 0.9), rel=1e-14, abs=0)
    half = tuning.shifted(0.5).frequency(16, 0.9)
    assert tuning.frequency(17, 0.9) < half < tuning.frequency(16, 0.9)


@pytest.mark.parametrize("rows", [
    [],
    [[0, 0.4]],
    [[0, 0.4, float("nan")], [0, 0.9, 2.4e9], [0, 1.4, 2.3e9]],
    [[0, 0.4, "2.5e9"], [0, 0.9, 2.4e9], [0, 1.4, 2.3e9]],
    [[0, 0.4, -2.5e9], [0, 0.9, 2.4e9], [0, 1.4, 2.3e9]],
    [[0.5, 0.4, 2.5e9], [0.5, 0.9, 2.4e9], [0.5, 1.4, 2.3e9]],
    [[0, 0.4, 2.5e9], [0, 0.4, 2.4e9], [0, 1.4, 2.3e9]],
    [[0, 0.4, 2.5e9], [0, 1.4, 2.3e9]],
    "0 0.4 2.5e9",
])
def test_tuning_rejects_garbled_rows(rows):
    with pytest.raises(model.ModelError):
        model.Tuning(rows)


def test_tuning_unknown_code_raises():
    with pytest.raises(model.ModelError):
        model.Tuning(linear_tuning()).frequency(32, 0.9)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_corner_files_load():
    for name in ("tt", "ss_hot", "ff_cold"):
        p = corner(name)
        assert p.f_ref == 100e6 and p.divide == 24
        assert p.v_low < p.vmid < p.v_high
        assert p.tuning.codes == list(range(32))


def test_compliance_where_the_weaker_current_falls():
    measured = measurements()
    # UP weakens below 0.5 V and DN above 1.5 V, each linearly to zero
    measured["pump"] = [[v, 100e-6 * min(1.0, (v - 0.1) / 0.4), 80e-6 * min(1.0, (1.7 - v) / 0.2)]
                        for v, _, _ in pump_curve(1, 1)]
    p = model.Parameters.from_measurements(measured)
    assert p.v_low == pytest.approx(0.46, abs=1e-9)
    assert p.v_high == pytest.approx(1.52, abs=1e-9)

    # The same curves with the roles of UP and DN exchanged
    measured["pump"] = [[v, i_dn, i_up] for v, i_up, i_dn in measured["pump"]]
    p = model.Parameters.from_measurements(measured)
    assert p.v_low == pytest.approx(0.46, abs=1e-9)
    assert p.v_high == pytest.approx(1.52, abs=1e-9)


def test_port_follows_vtune():
    measured = measurements()
    measured["port"] = [[1.4, 2.0e3, 2.0e-12], [0.4, 4.0e3, 1.4e-12]]
    p = model.Parameters.from_measurements(measured)
    assert p.c3(0.9) == pytest.approx(1.7e-12, rel=1e-9, abs=0)
    assert p.c3(0.4) == pytest.approx(1.4e-12, rel=1e-9, abs=0)
    assert p.c3(1.7) == pytest.approx(2.0e-12, rel=1e-9, abs=0)
    assert p.r_in(0.9) == pytest.approx(3.0e3, rel=1e-9, abs=0)
    assert p.r_in(0.2) == pytest.approx(4.0e3, rel=1e-9, abs=0)


def test_one_port_row_holds_everywhere():
    measured = measurements()
    measured["port"] = [[0.8, 3.1e3, 1.6e-12]]
    p = model.Parameters.from_measurements(measured)
    assert p.c3(0.3) == p.c3(1.5) == 1.6e-12
    assert p.r_in(0.3) == p.r_in(1.5) == 3.1e3


def rail_points(gain, rail=1):
    return [[f, rail, gain(2j * math.pi * f).real, gain(2j * math.pi * f).imag] for f in (1e6, 3e6)]


def test_rail_gain_fits_a_high_pass():
    tau = 270e-9
    fit = model.RailGain(rail_points(lambda s: 0.03 * s * tau / (1 + s * tau)))
    a1, a0, pole = fit.rails[1]
    assert a1 == pytest.approx(0.03, rel=1e-6, abs=0)
    assert abs(a0) < 1e-6 * pole * 0.03
    assert pole == pytest.approx(1 / tau, rel=1e-6, abs=0)


def test_rail_gain_fits_a_low_pass_and_averages_rails():
    pole = 2 * math.pi * 4e6
    low_pass = model.RailGain(rail_points(lambda s: 0.1 / (1 + s / pole), 1)
                              + rail_points(lambda s: 0.0 * s, 2))
    a1, a0, fitted = low_pass.rails[1]
    assert abs(a1) < 1e-9
    assert a0 == pytest.approx(0.1 * pole, rel=1e-6, abs=0)
    assert fitted == pytest.approx(pole, rel=1e-6, abs=0)
    assert abs(low_pass(0.0)) == pytest.approx(0.05, rel=1e-6, abs=0)


def test_rail_gain_lead_turning_to_lag_fits_at_the_pole_bound():
    # Rail 1 as measured at ss, 1.71 V and -40 C: 0.0395 at +9.4 deg, 0.0400 at -3.5 deg
    points = [[1e6, 1, 0.039007, 0.006471], [3e6, 1, 0.039924, -0.002469]]
    fit = model.RailGain(points)
    a1, a0, pole = fit.rails[1]
    assert pole == pytest.approx(model.RAIL_POLE_MIN, rel=1e-6, abs=0)
    assert abs(fit(2j * math.pi * 2e6)) == pytest.approx(0.0397, rel=0.05, abs=0)


def test_rail_gain_with_no_stable_fit_fails():
    # A gain that turns over in sign between the points fits no stable form
    points = [[1e6, 1, 0.04, 0.0], [3e6, 1, -0.04, 0.0]]
    with pytest.raises(model.ModelError):
        model.RailGain(points)


def garble(name, value):
    measured = measurements()
    if value is KeyError:
        del measured[name]
    else:
        measured[name] = value
    return measured


@pytest.mark.parametrize("measured", [
    garble("r2", KeyError),
    garble("tuning", KeyError),
    garble("r2", -24e3),
    garble("c1", float("nan")),
    garble("icp_up", "125e-6"),
    garble("leakage", None),
    garble("startup", True),
    garble("tuning", linear_tuning()[3:]),
    garble("port", KeyError),
    garble("port", [[0.4, 1.7e-12]]),
    garble("port", [[0.4, 3.1e3, 1.7e-12], [1.4, 3.1e3, 0.0]]),
    garble("port", [[0.4, -3.1e3, 1.7e-12], [1.4, 3.1e3, 1.7e-12]]),
    garble("port", [[0.4, 3.1e3, 1.7e-12], [0.4, 3.1e3, 1.9e-12]]),
    garble("vvar_gain", [[1e6, 1, 0.01, 0.01]]),
    garble("vvar_gain", [[1e6, 1, 0.01], [3e6, 1, 0.01]]),
    garble("pump", [[v, 1e-4, 1e-4] for v in (0.1, 0.5, 0.9, 1.3, 1.7)]),
    garble("pump", [[v, 1e-4, 1e-4] for v in (0.1, 0.5)]),
    garble("vmid", 900.0),
    garble("release_flop", KeyError),
    garble("release_flop", 0.0),
    garble("reference_delay", KeyError),
    garble("reference_delay", -1e-9),
    garble("reference_delay", "1e-9"),
    [],
])
def test_missing_or_garbled_measurements_raise(measured):
    with pytest.raises(model.ModelError):
        model.Parameters.from_measurements(measured)


def test_garbled_json_raises(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(measurements())[:-20])
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(path)


# ------------------------------------------------------------------------------
# Second-order loop
# ------------------------------------------------------------------------------

# With C2 and C3 negligible the loop has the textbook second-order form,
# wn^2 = Icp Kvco / (N C1) with Kvco in Hz/V, and zeta = R2 C1 wn / 2.
SECOND_ORDER = dict(icp_up=20e-6, r2=24e3, c2=1e-16, c3=1e-16)


def second_order():
    p = parameters(**SECOND_ORDER)
    wn = math.sqrt(p.icp * KVCO / (p.divide * (p.c1 + p.c2 + 1e-16)))
    return p, wn, p.r2 * p.c1 * wn / 2


def test_second_order_step_response():
    p, wn, zeta = second_order()
    step = 1e-9
    response = model.phase_step(p, 16, 0.9, step, 0.0, 8e-6)

    # Error after a phase step: s^2 / (s^2 + 2 zeta wn s + wn^2)
    damped = math.sqrt(1 - zeta ** 2)
    t = response.time
    ringing = numpy.cos(wn * damped * t) - zeta / damped * numpy.sin(wn * damped * t)
    expected = -step * numpy.exp(-zeta * wn * t) * ringing
    assert numpy.max(numpy.abs(response.error - expected)) < 0.02 * step
    assert abs(response.error[-1]) < 0.01 * step


def test_second_order_bandwidth_and_margin():
    p, wn, zeta = second_order()
    w3 = wn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert model.bandwidth_hz(p, 16, 0.9) == pytest.approx(w3 / (2 * math.pi), rel=0.01, abs=0)

    # |L| = wn^2 |1 + 2 zeta s / wn| / w^2 crosses 1 at wc, and the delay
    # is half a reference period
    wc = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    margin = math.degrees(math.atan(2 * zeta * wc / wn) - wc * 0.5 / p.f_ref)
    assert model.phase_margin_deg(p, 16, 0.9) == pytest.approx(margin, abs=0.2)


def test_margin_agrees_with_python_control():
    p = corner("tt")
    gain = model.loop_gain(p, 16, 0.95)
    _, margin, _, _, crossover, _ = control.stability_margins(gain)
    assert model.phase_margin_deg(gain) == pytest.approx(margin, abs=0.05)
    assert model.phase_margin_deg(p, 16, 0.95) == pytest.approx(margin, abs=0.05)
    assert 1e6 < crossover / (2 * math.pi) < 3e6


def test_filter_impedance_limits():
    p = parameters()
    z = model.filter_impedance(p, 0.9)
    total = p.c1 + p.c2 + p.c3(0.9)
    assert abs(z(2j * math.pi * 10.0)) == pytest.approx(1 / (2 * math.pi * 10.0 * total), rel=1e-6, abs=0)

    # With C2 and C3 tiny, R2 and C1 alone are left well below their pole
    p = parameters(c2=1e-16, c3=1e-16)
    s = 2j * math.pi * 3e6
    assert abs(model.filter_impedance(p, 0.9)(s)) == pytest.approx(abs(p.r2 + 1 / (s * p.c1)), rel=1e-3, abs=0)


def test_filter_impedance_puts_r_in_beside_r3():
    # Z = (1 + s R2 C1) / (s (C1 + C2 + C3 + s (...) + s^2 C2 R2 C1 (R3 + R_in) C3)),
    # the third-order form with R3 + R_in in place of R3
    p = parameters(r3=3e3, r_in=3.1e3)
    r, c1, c2, c3, r2 = p.r3 + p.r_in(0.9), p.c1, p.c2, p.c3(0.9), p.r2
    for f in (1e5, 2e6, 2e7):
        s = 2j * math.pi * f
        zero = 1 / (r2 + 1 / (s * c1))
        # pump node: C2 and the zero branch beside the series branch to C3
        branch = 1 / (r + 1 / (s * c3))
        pump = 1 / (s * c2 + zero + branch)
        expected = pump / (1 + s * r * c3)
        assert model.filter_impedance(p, 0.9)(s) == pytest.approx(expected, rel=1e-9, abs=0)
    lumped = parameters(r3=6.1e3, r_in=1e-3)
    s = 2j * math.pi * 2e6
    assert model.filter_impedance(p, 0.9)(s) == pytest.approx(
        model.filter_impedance(lumped, 0.9)(s), rel=1e-6, abs=0)


def test_r_in_costs_margin():
    with_port = parameters(r_in=3.1e3)
    without = parameters(r_in=1e-3)
    assert model.phase_margin_deg(with_port, 16, 0.9) < model.phase_margin_deg(without, 16, 0.9) - 0.5


def test_loop_nodes_follow_r3_and_r_in_in_series():
    # A long UP pulse: with the same sum of R3 and R_in, split either way,
    # the varactors' node and the VCO's phase must agree
    runs = []
    for r3, r_in in ((3e3, 3.1e3), (6.05e3, 50.0)):
        p = parameters(r3=r3, r_in=r_in, watchdog_long=1e-6)
        f_hz = p.tuning.frequency(16, 0.9)
        loop = model.Loop(p, 16, 0.9, vco_phase=p.divide - f_hz * 3e-9)
        loop.reference_edge(1e-9)
        nodes = []
        for t in (1.5e-9, 2.0e-9, 4e-9, 10e-9, 30e-9):
            loop.controls(t)
            nodes.append((*loop.filter_nodes, loop.vco_phase))
        runs.append(numpy.array(nodes))
    split, lumped = runs
    assert numpy.max(numpy.abs(split[:, :3] - lumped[:, :3])) < 1e-9
    assert numpy.max(numpy.abs(split[:, 3] - lumped[:, 3])) < 1e-6
    # the pump node moves first and the varactors lag behind R3 and R_in
    assert split[0, 0] < split[0, 2] < 0.9


def test_search_extremes_match_the_parameters():
    measured = measurements()
    p = model.Parameters.from_measurements(measured)
    assert model.search_extremes(measured["tuning"], measured["pump"], measured["vmid"]) == \
        model.extremes(p)
    with pytest.raises(model.ModelError):
        model.search_extremes(measured["tuning"], measured["pump"], float("nan"))


def test_rail_gain_costs_margin():
    p = corner("tt")
    stiff = copy.copy(p)
    stiff.vvar_gain = model.RailGain(rail_points(lambda s: 0.0 * s))
    assert model.phase_margin_deg(p, 16, 0.95) < model.phase_margin_deg(stiff, 16, 0.95)


# ------------------------------------------------------------------------------
# PFD, pump and watchdog
# ------------------------------------------------------------------------------

def pulse_charge(icp_up, icp_dn, lead):
    """Charge into the filter over one PFD cycle, with the divider edge lead
    seconds after the reference edge."""
    p = parameters(icp_up=icp_up, icp_dn=icp_dn, watchdog_long=1e-6)
    f_hz = p.tuning.frequency(16, 0.9)
    reference = 1e-9
    loop = model.Loop(p, 16, 0.9, time=0.0, vco_phase=p.divide - f_hz * (reference + lead))
    before = charge(loop)
    if lead > 0:
        loop.reference_edge(reference)
        divider = loop.next_divider_edge()
        loop.divider_edge(divider)
    else:
        divider = loop.next_divider_edge()
        loop.divider_edge(divider)
        loop.reference_edge(reference)
    assert loop.up and loop.dn
    end = max(reference, divider) + p.reset_pulse
    assert loop.next_change() == pytest.approx(end, abs=1e-18)
    loop.controls(end + 1e-9)
    assert not (loop.up or loop.dn)
    return charge(loop) - before, divider - reference, p.reset_pulse


@pytest.mark.parametrize("icp_up, icp_dn", [(120e-6, 100e-6), (100e-6, 120e-6)])
def test_pfd_charge_per_period(icp_up, icp_dn):
    charged, lead, overlap = pulse_charge(icp_up, icp_dn, 0.5e-9)
    assert lead == pytest.approx(0.5e-9, rel=0.05, abs=0)
    assert charged == pytest.approx(-icp_up * (lead + overlap) + icp_dn * overlap, rel=1e-3, abs=0)

    charged, lead, overlap = pulse_charge(icp_up, icp_dn, -0.5e-9)
    assert lead == pytest.approx(-0.5e-9, abs=1e-15)
    assert charged == pytest.approx(icp_dn * (-lead + overlap) - icp_up * overlap, rel=1e-3, abs=0)


def test_reference_lead_lowers_vtune_and_raises_frequency():
    p = parameters()
    f_start = p.tuning.frequency(16, 0.9)
    loop = model.Loop(p, 16, 0.9, vco_phase=p.divide - f_start * 1.5e-9)
    loop.reference_edge(1e-9)
    loop.divider_edge(loop.next_divider_edge())
    loop.controls(30e-9)
    assert loop.vtune < 0.9 - 1e-3
    assert loop.frequency > f_start + 70e3

    loop = model.Loop(p, 16, 0.9, vco_phase=p.divide - f_start * 0.5e-9)
    loop.divider_edge(loop.next_divider_edge())
    loop.reference_edge(1e-9)
    loop.controls(30e-9)
    assert loop.vtune > 0.9 + 1e-3
    assert loop.frequency < f_start - 70e3


def test_compliance_clamps_the_pump_output():
    p = parameters(watchdog_long=1e-3)
    loop = model.Loop(p, 16, 0.9)
    loop.controls(0.0, div_rst=True)
    loop.reference_edge(1e-9)
    lowest = 1.0
    for k in range(1, 201):
        loop.controls(1e-9 + k * 10e-9)
        lowest = min(lowest, *loop.filter_nodes)
    pump, zero, vtune = loop.filter_nodes
    assert lowest > p.v_low
    assert p.v_low < pump < p.v_low + model.COMPLIANCE_RAMP
    # On the ramp the pump sinks Icp (v - v_low) / ramp, which R2 feeds
    assert (pump - p.v_low) / (zero - pump) == pytest.approx(model.COMPLIANCE_RAMP / (p.r2 * p.icp_up), rel=0.02, abs=0)

    loop = model.Loop(p, 16, 0.9, vco_phase=23.0)
    loop.divider_edge(loop.next_divider_edge())
    loop.controls(loop.time, div_rst=True)
    for k in range(1, 201):
        loop.controls(k * 10e-9)
        assert max(loop.filter_nodes) < p.v_high
    assert loop.filter_nodes[0] > p.v_high - model.COMPLIANCE_RAMP


@pytest.mark.parametrize("lock, delay", [(False, "watchdog_long"), (True, "watchdog_short")])
@pytest.mark.parametrize("first", ["reference", "divider"])
def test_watchdog_latches_at_its_delay(lock, delay, first):
    p = parameters(leakage=5e-9)
    loop = model.Loop(p, 16, 0.9, vco_phase=23.5)
    loop.controls(0.0, lock=lock)
    if first == "reference":
        start = 1e-10
        loop.reference_edge(start)
        loop.controls(start, div_rst=True)
    else:
        start = loop.next_divider_edge()
        loop.divider_edge(start)
    latch = start + getattr(p, delay)
    assert loop.next_change() == pytest.approx(latch, abs=1e-18)
    loop.controls(latch - 1e-12)
    assert not loop.hold
    loop.controls(latch + 1e-12)
    assert loop.hold

    # Hold tri-states the pump, so only the leakage moves the filter
    before = charge(loop)
    loop.controls(latch + 101e-12)
    assert charge(loop) - before == pytest.approx(p.leakage * 100e-12, rel=1e-6, abs=0)

    loop.controls(latch + 2e-9, arm=False)
    assert not (loop.hold or loop.up or loop.dn)


def test_lock_rising_late_latches_at_once():
    p = parameters()
    loop = model.Loop(p, 16, 0.9)
    loop.controls(0.0, div_rst=True)
    loop.reference_edge(1e-9)
    loop.controls(3e-9, lock=True)
    assert loop.hold


def test_arm_low_holds_the_pfd_reset():
    p = parameters()
    loop = model.Loop(p, 16, 0.9)
    loop.controls(0.0, arm=False)
    loop.reference_edge(1e-9)
    assert not loop.up
    loop.divider_edge(loop.next_divider_edge())
    assert not loop.dn
    assert loop.vtune == pytest.approx(0.9, abs=1e-12)


# ------------------------------------------------------------------------------
# VCO and divider
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.0, 3e6])
def test_divider_edges_at_constant_frequency(offset):
    p = parameters()
    f_hz = p.tuning.frequency(16, 0.9) + offset
    loop = model.Loop(p, 16, 0.9, time=2e-9, vco_phase=5.25, frequency_offset=offset)
    loop.controls(2e-9, arm=False)
    for k in range(1, 6):
        edge = loop.next_divider_edge()
        assert edge == pytest.approx(2e-9 + (24 * k - 5.25) / f_hz, abs=1e-18)
        loop.divider_edge(edge)


def test_divider_edge_under_a_vtune_ramp():
    # Tiny resistors put every capacitor in parallel, so the leakage ramps
    # vtune linearly and the phase is quadratic in time.
    leakage = 100e-6
    p = parameters(r2=1e-6, r3=1e-6, r_in=1e-6, leakage=leakage)
    total = p.c1 + p.c2 + p.c3(0.9)
    f0 = p.tuning.frequency(16, 0.9)
    loop = model.Loop(p, 16, 0.9, vco_phase=0.0)
    loop.controls(0.0, arm=False)
    # f0 t - Kvco leakage t^2 / (2 C) = 24
    a = KVCO * leakage / (2 * total)
    expected = (f0 - math.sqrt(f0 * f0 - 4 * a * 24)) / (2 * a)
    assert abs(expected - 24 / f0) > 1e-12
    assert loop.next_divider_edge() == pytest.approx(expected, abs=1e-18)


def test_divider_edges_on_a_bent_curve():
    # Preset pulls vtune along an exponential across a strongly bent band, so
    # the bend of the curve inside each divider period counts. Small C2, C3
    # and resistors make every node follow vtune(t) = vmid + (v0 - vmid)
    # e^(-t / tau) with tau = (C1 + C2 + C3) preset_tau / (2 C1). vtune moves
    # about 0.1 V in the first period, far more than in any lock.
    measured = measurements(r2=1e-3, r3=1e-3, r_in=1e-3, c2=1e-14, c3=1e-14)
    bend = 0.25e9
    measured["tuning"] = [row for row in measured["tuning"] if row[0] != 16] + [
        [16, v, F_TARGET - KVCO * (v - 0.9) + bend * (v - 0.9) ** 2] for v in (0.4, 0.9, 1.4)]
    p = model.Parameters.from_measurements(measured)
    total = p.c1 + p.c2 + p.c3(0.9)
    tau = total * p.preset_tau / (2 * p.c1)
    start = 0.7

    def cycles(t):
        # Closed-form integral of f(v(t)) over [0, t]
        a = start - p.vmid
        u0, u1, u2 = p.vmid - 0.9, a, a * a
        first = tau * (1 - math.exp(-t / tau))
        second = 0.5 * tau * (1 - math.exp(-2 * t / tau))
        return (F_TARGET * t - KVCO * (u0 * t + u1 * first)
                + bend * (u0 * u0 * t + 2 * u0 * u1 * first + u2 * second))

    loop = model.Loop(p, 16, start)
    loop.controls(0.0, arm=False, preset=True)
    for k in range(1, 6):
        edge = loop.next_divider_edge()
        expected = optimize.brentq(lambda t: cycles(t) - 24 * k, 0.0, 1e-7, xtol=1e-22)
        assert edge == pytest.approx(expected, abs=1e-15)
        loop.divider_edge(edge)


def test_divider_restarts_after_release():
    p = parameters()
    loop = model.Loop(p, 16, 0.9, vco_phase=3.0)
    loop.controls(1e-9, div_rst=True, arm=False)
    assert loop.next_divider_edge() is None
    with pytest.raises(model.ModelError):
        loop.divider_edge(5e-9)
    loop.controls(20e-9, div_rst=False)
    first = loop.next_divider_edge()
    assert first == pytest.approx(20.9e-9, abs=1e-18)
    loop.divider_edge(first)
    second = loop.next_divider_edge()
    assert second - first == pytest.approx(24 / p.tuning.frequency(16, 0.9), abs=1e-18)


def test_band_change_moves_frequency_at_once():
    p = parameters()
    loop = model.Loop(p, 16, 0.9)
    loop.controls(1e-9, arm=False, band=12)
    assert loop.frequency == pytest.approx(p.tuning.frequency(12, 0.9), rel=1e-12, abs=0)


def test_preset_pulls_the_filter_to_vmid():
    p = parameters()
    loop = model.Loop(p, 16, 0.6)
    loop.controls(0.0, arm=False, preset=True)
    loop.controls(p.preset_tau)
    assert loop.filter_nodes[1] == pytest.approx(0.9 - 0.3 * math.exp(-1), abs=0.01)
    loop.controls(20 * p.preset_tau)
    assert loop.vtune == pytest.approx(0.9, abs=1e-6)


def test_time_going_back_raises():
    loop = model.Loop(parameters(), 16, 0.9, time=5e-9)
    with pytest.raises(model.ModelError):
        loop.reference_edge(4e-9)


def test_every_edge_pair_resets_the_detector_once():
    # A locked loop pairs each reference edge, once it has passed the delay
    # line, with one divider edge, and each pair ends in one PFD reset.
    p = corner("tt")
    assert p.reference_delay > 0.0
    loop = model.Loop(p, 16, 0.957)
    reference = 0.0
    edges = resets = 0
    paired = False
    for _ in range(20000):
        if edges >= 6000:
            break
        divider = loop.next_divider_edge()
        change = loop.next_change()
        if change is not None and change < min(divider, reference):
            loop.controls(change)
        elif divider < reference:
            loop.divider_edge(divider)
            edges += 1
        else:
            loop.reference_edge(reference)
            reference += 1 / p.f_ref
            edges += 1
        resets += (loop.up and loop.dn) and not paired
        paired = loop.up and loop.dn
    assert edges == 6000

    # the last reference edge may still be in the delay line
    arrival = loop.next_change()
    if arrival is not None and arrival < reference:
        loop.controls(arrival)
        resets += (loop.up and loop.dn) and not paired
    assert 2 * resets == edges


# ------------------------------------------------------------------------------
# Reference delay and divider restart
# ------------------------------------------------------------------------------

DELAY = 1.2e-9


def test_reference_reaches_the_detector_after_its_delay():
    p = parameters(reference_delay=DELAY)
    loop = model.Loop(p, 16, 0.9)
    loop.controls(0.0, div_rst=True)
    loop.reference_edge(1e-9)
    assert not loop.up
    assert loop.next_change() == pytest.approx(1e-9 + DELAY, abs=1e-18)
    loop.controls(1e-9 + DELAY - 1e-12)
    assert not loop.up
    loop.controls(1e-9 + DELAY + 1e-12)
    assert loop.up


def test_pump_follows_the_delayed_reference():
    # The divider edge comes 0.5 ns after the reference reaches the detector
    # and 0.7 ns after it leaves ref_in, so UP lasts 0.5 ns and the overlap.
    p = parameters(reference_delay=DELAY, watchdog_long=1e-6)
    f_hz = p.tuning.frequency(16, 0.9)
    arrival = 1e-9 + DELAY
    loop = model.Loop(p, 16, 0.9, vco_phase=p.divide - f_hz * (arrival + 0.5e-9))
    before = charge(loop)
    loop.reference_edge(1e-9)
    divider = loop.next_divider_edge()
    loop.divider_edge(divider)
    assert loop.up and loop.dn
    assert divider - arrival == pytest.approx(0.5e-9, rel=0.05, abs=0)
    loop.controls(divider + p.reset_pulse + 1e-9)
    assert not (loop.up or loop.dn)
    expected = -p.icp_up * (divider - arrival + p.reset_pulse) + p.icp_dn * p.reset_pulse
    assert charge(loop) - before == pytest.approx(expected, rel=1e-3, abs=0)


@pytest.mark.parametrize("low, high, up", [(1.5e-9, 3e-9, False), (0.5e-9, 1.5e-9, True)])
def test_arm_at_the_arrival_decides_up(low, high, up):
    # arm low from low to high; the edge leaves ref_in at 1 ns and arrives
    # at 2.2 ns
    p = parameters(reference_delay=DELAY)
    loop = model.Loop(p, 16, 0.9)
    loop.controls(0.0, div_rst=True)
    if low < 1e-9:
        loop.controls(low, arm=False)
        loop.reference_edge(1e-9)
    else:
        loop.reference_edge(1e-9)
        loop.controls(low, arm=False)
    loop.controls(high, arm=True)
    loop.controls(4e-9)
    assert loop.up == up


def test_reference_edge_inside_the_delay_raises():
    loop = model.Loop(parameters(reference_delay=DELAY), 16, 0.9)
    loop.reference_edge(1e-9)
    with pytest.raises(model.ModelError):
        loop.reference_edge(1.5e-9)


@pytest.mark.parametrize("delay", [0.5e-9, 1.2e-9])
def test_restart_error_at_the_detector(delay):
    # div_rst falls on the reference edge at 20 ns, as the release flop does
    p = parameters(reference_delay=delay)
    assert p.restart_error == pytest.approx(0.9e-9 - delay, abs=1e-18)
    loop = model.Loop(p, 16, 0.9, vco_phase=3.0)
    loop.controls(1e-9, div_rst=True, arm=False)
    loop.reference_edge(20e-9)
    loop.controls(20e-9, div_rst=False)
    first = loop.next_divider_edge()
    assert first - (20e-9 + delay) == pytest.approx(p.restart_error, abs=1e-18)


def test_phase_step_is_taken_at_the_detector():
    p, _, _ = second_order()
    delayed = copy.copy(p)
    delayed.reference_delay = DELAY
    plain = model.phase_step(p, 16, 0.9, 1e-9, 0.0, 2e-6)
    late = model.phase_step(delayed, 16, 0.9, 1e-9, 0.0, 2e-6)
    assert late.error[0] == pytest.approx(-1e-9, rel=0.05, abs=0)
    assert numpy.max(numpy.abs(late.error - plain.error)) < 1e-15
    assert numpy.array_equal(late.time, plain.time)


# ------------------------------------------------------------------------------
# Band search outcomes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, low, high", [
    (4e6, (17, 0.9 - 9e6 / KVCO), (16, 0.9 + 4e6 / KVCO)),
    (-4e6, (16, 0.9 - 4e6 / KVCO), (15, 0.9 + 9e6 / KVCO)),
])
def test_extremes_keep_the_near_bands(offset, low, high):
    measured = measurements()
    measured["tuning"] = linear_tuning(offset=offset)
    p = model.Parameters.from_measurements(measured)
    result = model.extremes(p)
    assert sorted(band.code for band in result.bands) == sorted([low[0], high[0]])
    (low_code, low_vtune), (high_code, high_vtune) = result
    assert (low_code, high_code) == (low[0], high[0])
    assert low_vtune == pytest.approx(low[1], abs=1e-9)
    assert high_vtune == pytest.approx(high[1], abs=1e-9)
    assert result.low == (low_code, low_vtune) and result.high == (high_code, high_vtune)
    assert model.lock_point(p).code == 16


def test_extremes_clamp_unreachable_bands():
    measured = measurements(kvco=5e6)
    measured["tuning"] = linear_tuning(kvco=5e6, offset=6e6)
    p = model.Parameters.from_measurements(measured)
    result = model.extremes(p)
    assert result.high.vtune == p.v_high
    assert not max(result.bands, key=lambda band: band.vtune).reachable


def test_preset_centres_the_reach():
    p = parameters()
    middle = 0.5 * (p.v_low + p.v_high)
    assert model.preset_vtune(p, 16) == pytest.approx(middle, abs=1e-9)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    period, tau = 10e-9, 400e-9
    t = numpy.arange(1000) * period
    response = model.StepResponse(t, 1e-9 * numpy.exp(-t / tau) + 2e-12)
    settled = model.settling_time(response, 5e-12)
    assert settled == pytest.approx(tau * math.log(1e-9 / 5e-12), abs=period)
    assert model.settling_time(response, 5e-12, final_s=0.0) > settled


@pytest.mark.parametrize("response", [
    model.StepResponse(numpy.arange(5) * 1e-8, numpy.zeros(5)),
    model.StepResponse(numpy.arange(50) * 1e-8, numpy.append(numpy.zeros(49), numpy.nan)),
    model.StepResponse(numpy.arange(50) * 1e-8, numpy.zeros(49)),
    model.StepResponse(numpy.arange(50) * 1e-8, 1e-9 * numpy.cos(numpy.arange(50) * 3.0)),
])
def test_settling_time_rejects_garbled_or_unsettled_input(response):
    with pytest.raises(model.ModelError):
        model.settling_time(response, 5e-12)


# ------------------------------------------------------------------------------
# Ten cycles from a running loop
# ------------------------------------------------------------------------------

EVEN = (0.9, 0.9, 0.9)
LEAD = 2.5e-9


def test_ten_cycles_follow_the_phase_step_from_the_first_error():
    p = parameters()
    followed = model.ten_cycles(p, 16, EVEN, 96e-12, 0.0, 0.0, LEAD)
    step = model.phase_step(p, 16, 0.9, 96e-12, 0.0, 9.5e-8)
    assert followed.error.size == 10
    # the pump acts for the 96 ps before the first edge, which moves it by 0.2 fs
    assert followed.error[0] == pytest.approx(96e-12, abs=1e-15)
    assert numpy.max(numpy.abs(followed.error + step.error)) < 1e-15
    assert followed.error[-1] < 0.8 * followed.error[0]


def test_ten_cycles_shift_by_the_static_phase():
    p = parameters()
    plain = model.ten_cycles(p, 16, EVEN, 90e-12, 0.0, 0.0, LEAD)
    shifted = model.ten_cycles(p, 16, EVEN, 80e-12, 0.0, -10e-12, LEAD)
    assert numpy.max(numpy.abs(shifted.error + 10e-12 - plain.error)) < 1e-15


def test_ten_cycles_hold_a_loop_started_at_its_static_phase():
    # Weak DN with the reset overlap gives the model an offset of its own,
    # which must not pull a loop that already sits at the run's offset.
    p = parameters(icp_dn=100e-6)
    static = -7e-12
    followed = model.ten_cycles(p, 16, EVEN, static, 0.0, static, LEAD)
    assert numpy.max(numpy.abs(followed.error - static)) < 0.1e-12
    free = model.phase_step(p, 16, 0.9, static, 0.0, 9.5e-8)
    assert numpy.max(numpy.abs(-free.error - static)) > 1e-12


def test_ten_cycles_start_from_the_run_filter_nodes():
    # C1 30 mV above C3 recharges C3 through R2, R3 and R_in (about 1 uA),
    # which lowers the frequency and delays every later edge.
    p = parameters()
    even = model.ten_cycles(p, 16, EVEN, 0.0, 0.0, 0.0, LEAD)
    charging = model.ten_cycles(p, 16, (0.9, 0.93, 0.9), 0.0, 0.0, 0.0, LEAD)
    assert charging.error[0] == pytest.approx(0.0, abs=1e-15)
    assert numpy.all(numpy.diff(charging.error - even.error) > 0.0)
    # C3 moves by about 1 uA / 1.7 pF over the first cycle, 6 mV, 0.4 MHz
    # at 70 MHz/V, which alone delays the second edge by about 0.8 ps.
    assert 0.3e-12 < charging.error[1] - even.error[1] < 2e-12


def test_ten_cycles_take_the_divider_first_edge_delay_back():
    p = parameters()
    plain = model.ten_cycles(p, 16, EVEN, 96e-12, 0.0, 0.0, LEAD)
    late = model.ten_cycles(p, 16, EVEN, 96e-12, 0.0, 0.0, LEAD, first_delay_s=5e-12)
    assert late.error[0] == pytest.approx(plain.error[0], abs=1e-18)
    assert late.error[1] - plain.error[1] == pytest.approx(-5e-12, abs=0.1e-12)
    assert numpy.all(late.error[1:] < plain.error[1:] - 2e-12)


@pytest.mark.parametrize("nodes, first, static, offset, lead, cycles, settle", [
    (EVEN, math.nan, 0.0, 0.0, LEAD, 10, 3e-6),
    (EVEN, 96e-12, math.inf, 0.0, LEAD, 10, 3e-6),
    (EVEN, 96e-12, 0.0, math.nan, LEAD, 10, 3e-6),
    ((0.9, math.nan, 0.9), 96e-12, 0.0, 0.0, LEAD, 10, 3e-6),
    ((0.9, 0.9), 96e-12, 0.0, 0.0, LEAD, 10, 3e-6),
    (EVEN, 96e-12, 0.0, 0.0, 0.0, 10, 3e-6),
    (EVEN, 96e-12, 0.0, 0.0, 9.95e-9, 10, 3e-6),
    (EVEN, 96e-12, 0.0, 0.0, LEAD, 1, 3e-6),
    (EVEN, 96e-12, 0.0, 0.0, LEAD, 10, 1e-7),
])
def test_ten_cycles_reject_garbled_input(nodes, first, static, offset, lead, cycles, settle):
    with pytest.raises(model.ModelError):
        model.ten_cycles(parameters(), 16, nodes, first, offset, static, lead, 0.0, cycles,
                         settle)


PREDICTED = 1e-12 * numpy.array([96.0, 94.0, 90.0, 85.0, 79.0, 72.0, 66.0, 60.0, 55.0, 51.0])


def test_agreement_in_percent_of_the_model_correction():
    measured = PREDICTED.copy()
    measured[6] -= 9e-12
    # 9 ps against the model's own 45 ps, not against the 96 ps first error
    assert model.ten_cycle_agreement(measured, PREDICTED) == pytest.approx(20.0, rel=1e-9)
    measured[3] += 13.5e-12
    assert model.ten_cycle_agreement(measured, PREDICTED) == pytest.approx(30.0, rel=1e-9)


def test_agreement_of_a_lagging_start_mirrors_a_leading_one():
    measured = PREDICTED.copy()
    measured[8] += 4.5e-12
    leading = model.ten_cycle_agreement(measured, PREDICTED)
    assert model.ten_cycle_agreement(-measured, -PREDICTED) == pytest.approx(leading, rel=1e-12)
    assert leading == pytest.approx(10.0, rel=1e-9)


def test_agreement_fails_a_dead_loop_and_a_gain_off_by_half():
    dead = numpy.full(10, PREDICTED[0]) + 0.5e-12
    assert model.ten_cycle_agreement(dead, PREDICTED) > 95.0
    fast = PREDICTED[0] - 1.5 * (PREDICTED[0] - PREDICTED)
    assert model.ten_cycle_agreement(fast, PREDICTED) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("measured, predicted", [
    (PREDICTED, numpy.full(10, 96e-12)),
    (PREDICTED, PREDICTED[::-1]),
    (PREDICTED[:9], PREDICTED),
    (PREDICTED[:1], PREDICTED[:1]),
    (numpy.append(PREDICTED[:9], numpy.nan), PREDICTED),
    (PREDICTED.reshape(2, 5), PREDICTED.reshape(2, 5)),
    (["96e-12", "x"], PREDICTED[:2]),
])
def test_agreement_rejects_garbled_or_uncorrecting_input(measured, predicted):
    with pytest.raises(ValueError):
        model.ten_cycle_agreement(measured, predicted)
