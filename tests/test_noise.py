# ------------------------------------------------------------------------------
# test_noise.py  Tests of the core ISF, noise combination and readers
# ------------------------------------------------------------------------------

import math
import pathlib

import numpy
import pytest

from llaclk import jitter, model, noise

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F0 = 2.4e9
OMEGA = 2.0 * math.pi * F0


# ------------------------------------------------------------------------------
# Test signals
# ------------------------------------------------------------------------------

def kicked_sine(centres, steps, drift=2e13, points=200):
    """Sine whose phase steps by steps[k] at centres[k] over a slow frequency drift."""
    stop = centres[-1] + (centres[1] - centres[0])
    time = numpy.arange(0.0, stop, 1.0 / (F0 * points))
    phase = OMEGA * time + math.pi * drift * time ** 2
    for centre, step in zip(centres, steps):
        phase = phase + step * (time > centre)
    return time, 1.5 * numpy.sin(phase), phase


def kick_centres(count=7):
    spacing = (noise.KICK_CYCLES + 1.0 / count) / F0
    return 10e-9 + spacing * (numpy.arange(count) + 0.5)


# ------------------------------------------------------------------------------
# Kick response
# ------------------------------------------------------------------------------

def test_kick_shifts_and_phases():
    centres = kick_centres()
    steps = numpy.array([3e-3, -4e-3, 1e-3, 0.0, -2e-3, 5e-3, -1e-3])
    time, swing, _ = kicked_sine(centres, steps)
    phases, shifts = noise.kick_response(time, swing, centres)
    assert shifts == pytest.approx(steps, abs=2e-5)

    # phase 0 is the rising zero crossing of the undisturbed swing
    earlier = numpy.concatenate(([0.0], numpy.cumsum(steps)[:-1]))
    expected = (OMEGA * centres + math.pi * 2e13 * centres ** 2 + earlier) % (2.0 * math.pi)
    assert phases == pytest.approx(expected, abs=1e-4)


def test_kick_advance_is_positive():
    centres = kick_centres()
    steps = numpy.full(centres.size, 2e-3)
    time, swing, _ = kicked_sine(centres, steps)
    _, shifts = noise.kick_response(time, swing, centres)
    assert numpy.all(shifts > 1.9e-3)
    _, shifts = noise.kick_response(time, -swing, centres)
    assert numpy.all(shifts > 1.9e-3)


def test_kicks_too_close_fail():
    centres = 10e-9 + 0.5e-9 * numpy.arange(4)
    time, swing, _ = kicked_sine(centres, numpy.zeros(4))
    with pytest.raises(noise.NoiseError):
        noise.kick_response(time, swing, centres)


def test_kick_without_oscillation_fails():
    centres = kick_centres(3)
    time = numpy.linspace(0.0, centres[-1] + 6e-9, 20000)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(time, numpy.full(time.size, 0.1), centres)


def test_kick_times_walk_through_the_cycle():
    centres, spacing = noise.kick_times(F0)
    assert centres.size == noise.KICKS
    phase = (centres * F0) % 1.0
    steps = numpy.diff(phase) % 1.0
    assert steps == pytest.approx(numpy.full(steps.size, 1.0 / noise.KICKS), abs=1e-9)
    for node in range(len(noise.TANK)):
        own = numpy.sort(phase[node::len(noise.TANK)] - phase[node])
        assert numpy.diff(own) == pytest.approx(len(noise.TANK) / noise.KICKS, abs=1e-9)
    assert spacing > noise.RECOVERY + noise.KICK_GUARD


# ------------------------------------------------------------------------------
# Periodic interpolation
# ------------------------------------------------------------------------------

def test_periodic_interpolation_wraps():
    phase = [0.5, 2.0, 4.0, 6.0]
    value = [1.0, 3.0, -1.0, 0.0]
    assert noise.periodic_interpolate(phase, value, [1.25, 3.0]) == pytest.approx([2.0, 1.0])
    gap = 2.0 * math.pi - 6.0 + 0.5
    at_zero = (2.0 * math.pi - 6.0) / gap
    assert noise.periodic_interpolate(phase, value, [0.0, 2.0 * math.pi]) \
        == pytest.approx([at_zero, at_zero])


def test_periodic_interpolation_takes_any_order():
    phase = [4.0, 0.5, 6.0, 2.0]
    value = [-1.0, 1.0, 0.0, 3.0]
    assert noise.periodic_interpolate(phase, value, [1.25]) == pytest.approx([2.0])


@pytest.mark.parametrize("phase, value", [
    ([1.0, 1.0, 2.0], [0.0, 1.0, 2.0]),
    ([1.0], [1.0]),
    ([1.0, 2.0], [1.0]),
])
def test_periodic_interpolation_fails(phase, value):
    with pytest.raises(noise.NoiseError):
        noise.periodic_interpolate(phase, value, [0.0])


# ------------------------------------------------------------------------------
# Cyclostationary combination
# ------------------------------------------------------------------------------

POINTS = 20
X = 2.0 * math.pi * numpy.arange(POINTS) / POINTS


def generator(into, density, frequencies=None):
    """Node and pair densities of a generator that drives each node with weight into."""
    into = numpy.asarray(into, dtype=float)
    shape = (POINTS,) if frequencies is None else (POINTS, frequencies)
    ones = numpy.ones(shape)
    nodes = numpy.array([weight ** 2 * density * ones for weight in into])
    pairs = numpy.array([(into[first] - into[second]) ** 2 * density * ones
                         for first, second in noise.PAIRS])
    return nodes, pairs


def test_floating_tank_noise_matches_leeson():
    # A tank of C across tp and tn with swing V and a sinusoidal ISF, and the
    # 4kT/R of its loss, must give Leeson's level with F = 1.
    capacitance, swing, resistance, temperature = 1.1e-12, 1.5, 724.0, 27.0
    kt = noise.BOLTZMANN * (temperature + noise.KELVIN)
    density = 4.0 * kt / resistance
    isf = numpy.array([numpy.sin(X), -numpy.sin(X), 0.0 * X]) / (2.0 * capacitance * swing)
    carrier = {"tank": generator([1.0, -1.0, 0.0], density)}
    offset = {"tank": generator([1.0, -1.0, 0.0], density, 1)}
    white, flicker = noise.core_frequency_noise(isf, isf, carrier, offset)
    assert flicker == 0.0
    level = noise.phase_level(white, 1e6)

    q = OMEGA * resistance * capacitance
    power = swing ** 2 / (2.0 * resistance)
    leeson = noise.leeson_level(1e6, 1.0, q, power, temperature, F0)
    assert float(level[0]) == pytest.approx(float(leeson), abs=0.01)


def test_single_node_source_is_a_quarter_of_a_floating_one():
    isf = numpy.array([numpy.sin(X), -numpy.sin(X), 0.0 * X])
    white = []
    for into in ([1.0, 0.0, 0.0], [1.0, -1.0, 0.0]):
        carrier = {"g": generator(into, 1e-22)}
        offset = {"g": generator(into, 1e-22, 1)}
        white.append(noise.core_frequency_noise(isf, isf, carrier, offset)[0])
    assert white[1] / white[0] == pytest.approx(4.0)


def test_flicker_takes_the_square_of_the_mean():
    isf = numpy.array([numpy.sin(X), numpy.sin(X + math.pi), 0.0 * X])
    dc = -1e11
    quasi_static = isf - isf.mean(axis=1, keepdims=True) + dc
    density = numpy.array([1e-20, 1e-21])
    name = "onoise.m.x1.m1.1overf"
    carrier = {name: generator([1.0, 1.0, 0.0], 1e-30)}
    common = generator([1.0, 1.0, 0.0], 1.0, 2)
    offset = {name: (common[0] * density, common[1] * density)}
    _, flicker = noise.core_frequency_noise(isf, quasi_static, carrier, offset)
    assert flicker == pytest.approx((2.0 * dc) ** 2 * density, rel=1e-6)

    # opposite currents into tp and tn cancel
    opposite = generator([1.0, -1.0, 0.0], 1.0, 2)
    offset = {name: (opposite[0] * density, opposite[1] * density)}
    carrier = {name: generator([1.0, -1.0, 0.0], 1e-30)}
    _, flicker = noise.core_frequency_noise(isf, quasi_static, carrier, offset)
    assert flicker == pytest.approx(0.0 * density, abs=1e-12 * (dc ** 2) * 1e-20)


@pytest.mark.parametrize("into", [[1.0, 0.3, 0.0], [0.3, 1.0, 0.0]])
def test_reference_node_either_way(into):
    # the same generator, stronger into tp or into tn, gives the mean of
    # sensitivity times current either way
    dc = numpy.array([-1e11, -2e11, 0.0])
    quasi_static = numpy.zeros((3, POINTS)) + dc[:, None]
    name = "g.1overf"
    carrier = {name: generator(into, 1e-30)}
    nodes, pairs = generator(into, 1e-20, 1)
    _, flicker = noise.core_frequency_noise(quasi_static, quasi_static, carrier,
                                            {name: (nodes, pairs)})
    expected = (dc[0] * into[0] + dc[1] * into[1]) ** 2 * 1e-20
    assert flicker == pytest.approx([expected], rel=1e-9)


def test_mismatched_points_fail():
    isf = numpy.zeros((3, POINTS - 1))
    carrier = {"g": generator([1.0, 0.0, 0.0], 1e-22)}
    offset = {"g": generator([1.0, 0.0, 0.0], 1e-22, 1)}
    with pytest.raises(noise.NoiseError):
        noise.core_frequency_noise(isf, isf, carrier, offset)


# ------------------------------------------------------------------------------
# Leeson budget and coil
# ------------------------------------------------------------------------------

def test_leeson_known_value():
    kt = noise.BOLTZMANN * 300.0
    level = noise.leeson_level(1e6, 2.0, 12.0, 1e-3, 300.0 - noise.KELVIN, F0)
    expected = 10.0 * math.log10(2.0 * 2.0 * kt / 1e-3 * (1.0 + (F0 / 24e6) ** 2))
    assert float(level) == pytest.approx(expected, abs=1e-9)
    doubled = noise.leeson_level(1e6, 4.0, 12.0, 1e-3, 300.0 - noise.KELVIN, F0)
    assert float(doubled - level) == pytest.approx(10.0 * math.log10(2.0))


@pytest.mark.parametrize("first, second", [(-120.0, -126.0), (-126.0, -120.0)])
def test_gap_in_either_order(first, second):
    assert noise.gap_db(first, second) == pytest.approx(6.0)


def test_gap_needs_finite_levels():
    with pytest.raises(noise.NoiseError):
        noise.gap_db(-120.0, math.nan)


def test_coil_tank_recovers_the_pi_model():
    series, inductance, shunt = 5.03, 4e-9, 0.2e-12
    branch = 1.0 / (series + 1j * OMEGA * inductance)
    across = branch + 1j * OMEGA * shunt * 0.5
    common = 2j * OMEGA * shunt
    resistance, parallel, q = noise.coil_tank(across, common, F0)
    assert q == pytest.approx(OMEGA * inductance / series, rel=1e-9)
    assert resistance == pytest.approx((series ** 2 + (OMEGA * inductance) ** 2) / series,
                                       rel=1e-9)
    assert resistance == pytest.approx(q * OMEGA * parallel, rel=1e-9)


def test_coil_tank_rejects_a_capacitor():
    with pytest.raises(noise.NoiseError):
        noise.coil_tank(1e-3 + 1e-2j, 1e-3j, F0)


# ------------------------------------------------------------------------------
# Loop paths
# ------------------------------------------------------------------------------

def parameters():
    return model.Parameters.from_json(CASES / "model_tt.json")


def test_loop_paths_limits():
    p = parameters()
    frequency = numpy.array([1e3, 1e8])
    loop = noise.loop_responses(p, 16, 0.9, frequency)
    assert abs(loop["reference"][0]) == pytest.approx(p.divide, rel=1e-3)
    assert abs(loop["vco"][0]) < 1e-4
    assert abs(loop["vco"][1]) == pytest.approx(1.0, abs=0.02)
    assert abs(loop["reference"][1]) < 0.5
    # well inside the band the pump sees N / Icp per radian of phase
    to_output = abs(loop["pump"][0]) * loop["kvco"][0] / (2 * math.pi * 1e3) * abs(loop["vco"][0])
    assert to_output == pytest.approx(2.0 * math.pi * p.divide / p.icp, rel=0.02)


def test_series_noise_reaches_the_varactors_through_r3_and_r_in():
    # A noise voltage in series with R3 and R_in reaches C3 as
    # Y / (Y (1 + s (R3 + R_in) C3) + s C3), Y the pump node's own admittance
    p = parameters()
    frequency = numpy.array([1e4, 1e6, 2e7])
    loop = noise.loop_responses(p, 16, 0.9, frequency)
    s = 2j * math.pi * frequency
    c3, r_in = p.c3(0.9), p.r_in(0.9)
    assert r_in > 1e3
    admittance = s * p.c2 + s * p.c1 / (1 + s * p.r2 * p.c1)
    series = admittance / (admittance * (1 + s * (p.r3 + r_in) * c3) + s * c3)
    assert numpy.abs(loop["r3"]) == pytest.approx(numpy.abs(series), rel=1e-9)
    # the feeds' gate noise was read behind R_in with vtune held ideal
    assert numpy.abs(loop["feed"]) == pytest.approx(numpy.abs(series * (1 + s * r_in * c3)),
                                                    rel=1e-9)
    assert 0.9 < abs(loop["feed"][0]) < 1.0


def test_feed_noise_follows_its_filter_path():
    frequency = numpy.array([1e4, 1e5])
    ones = numpy.ones(2, dtype=complex)
    loop = {"vco": ones, "reference": ones, "pump": ones, "r2": ones, "r3": ones,
            "feed": 0.5 * ones, "kvco": 1.0}
    levels = noise.output_levels(frequency, loop, numpy.full(2, -100.0), numpy.ones(2),
                                 numpy.ones(2), numpy.ones(2), (1.0, 1.0), numpy.ones(2),
                                 100e6, numpy.full(2, -150.0))
    assert levels["feed"] - levels["rail"] == pytest.approx(20.0 * math.log10(0.5) * numpy.ones(2))


def test_reference_and_divider_reach_the_output_with_n():
    frequency = numpy.array([1e4, 1e5])
    ones = numpy.ones(2, dtype=complex)
    loop = {"vco": 1e-3 * ones, "reference": 24.0 * ones, "pump": ones, "r2": ones,
            "r3": ones, "feed": ones, "kvco": 1.0}
    sigma = 100e-15
    levels = noise.output_levels(frequency, loop, numpy.full(2, -100.0), numpy.ones(2),
                                 numpy.ones(2), numpy.ones(2), (1.0, 1.0),
                                 2.0 * sigma ** 2 / 100e6, 100e6, numpy.full(2, -150.0))
    assert levels["reference"] == pytest.approx(-150.0 + 20.0 * math.log10(24.0))
    detector = (2.0 * math.pi * 100e6) ** 2 * 2.0 * sigma ** 2 / 100e6 * 24.0 ** 2 / 2.0
    assert levels["divider"] == pytest.approx(10.0 * math.log10(detector) * numpy.ones(2))
    # a rms jitter of one edge, spread to f_ref / 2, comes back as itself
    in_band = numpy.logspace(3, math.log10(50e6), 200)
    flat = numpy.full(in_band.size, 10.0 * math.log10(detector / 24.0 ** 2))
    assert jitter.rms_jitter(in_band, flat, in_band[0], in_band[-1], carrier=100e6) \
        == pytest.approx(sigma, rel=1e-3)


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_generators_leave_out_device_totals():
    columns = noise.read_columns(CASES / "noise_spectrum.dat", "frequency")
    found = noise.generators(columns)
    assert sorted(found) == ["onoise.m.x1.m1.1overf", "onoise.m.x1.m1.id", "onoise_r1_thermal"]
    assert noise.is_flicker("onoise.m.x1.m1.1overf")
    assert not noise.is_flicker("onoise.m.x1.m1.id")
    frequency, white, flicker = noise.split_density(CASES / "noise_spectrum.dat")
    assert frequency == pytest.approx([1e3, 1e6])
    assert white == pytest.approx([4e-24 + 1e-24, 4e-24 + 1e-24])
    assert flicker == pytest.approx([9e-22, 9e-25])


@pytest.mark.parametrize("name", ["noise_nan_generator.dat", "noise_words.dat",
                                  "noise_no_generator.dat", "no_such_file.dat"])
def test_garbled_noise_runs_fail(name):
    with pytest.raises(Exception) as error:
        noise.split_density(CASES / name)
    assert isinstance(error.value, (noise.NoiseError, noise.spice.SpiceError))


def test_edge_density_folds_what_lies_above_half_the_reference():
    frequency = numpy.logspace(3, 11, 81)
    density = numpy.full(81, 1e-30)
    grid = numpy.array([1e3, 1e6, 4e7])
    folded = 1e-30 * (1e11 - 50e6) / 50e6
    assert noise.edge_density(frequency, density, 100e6, grid) \
        == pytest.approx(1e-30 + folded, rel=1e-9)

    # flicker below half the reference stays where it is
    flicker = 1e-24 / frequency
    value = noise.edge_density(frequency, flicker, 100e6, grid)
    folded = 1e-24 * math.log(1e11 / 50e6) / 50e6
    assert value[:2] == pytest.approx([1e-27 + folded, 1e-30 + folded], rel=1e-6)


def test_edge_density_needs_the_whole_band():
    with pytest.raises(noise.NoiseError):
        noise.edge_density(numpy.logspace(4, 11, 8), numpy.full(8, 1e-30), 100e6,
                           numpy.array([1e3]))
    with pytest.raises(noise.NoiseError):
        noise.edge_density(numpy.logspace(3, 7, 5), numpy.full(5, 1e-30), 100e6,
                           numpy.array([1e3]))


def test_integrated_power_law():
    frequency = numpy.logspace(4, 10, 61)
    assert noise.integrated(frequency, numpy.full(61, 1e-16)) \
        == pytest.approx(1e-16 * (1e10 - 1e4), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.integrated(frequency, numpy.zeros(61))


# ------------------------------------------------------------------------------
# Divider and detector edges
# ------------------------------------------------------------------------------

VDD            = 1.8
RAMP           = 40e-12
REFERENCE_EDGE = 24.5e-9

# stage edges of one comparison, each with its direction
DOWN_EDGES = list(zip(noise.DOWN_PATH, "FRFRFRFRFRFRFRFFR",
                      24.0e-9 + 50e-12 * numpy.arange(len(noise.DOWN_PATH))))
DELAY_LINE = [f"xpfd.xdelay.n{index}" for index in range(1, 12)] + ["xpfd.ref_delayed"]


def stage_wave(time, moment, direction, width=300e-12):
    """A 40 ps ramp at moment, again 3 ns before, each undone width later."""
    wave = numpy.zeros(time.size)
    for centre in (moment - 3e-9, moment):
        wave += numpy.clip((time - centre) / RAMP + 0.5, 0.0, 1.0)
        wave -= numpy.clip((time - centre - width) / RAMP + 0.5, 0.0, 1.0)
    return VDD * (wave if direction == "R" else 1.0 - wave)


def up_edges(delay=True):
    names = (DELAY_LINE if delay else []) + list(noise.UP_PATH[1:])
    directions = "FR" * 6 + "FFR" if delay else "FFR"
    moments = REFERENCE_EDGE + 40e-12 * (1 + numpy.arange(len(names)))
    return list(zip(names, directions, moments))


def edge_columns(delay=True):
    time = numpy.arange(20e-9, 34e-9, 1e-12)
    columns = {"time": time}
    for name, direction, moment in DOWN_EDGES:
        columns[name] = stage_wave(time, moment, direction)

    # The delay line goes in last first, so that neither order of names helps.
    # Its pulses outlast the line, as the reference's own does.
    for name, direction, moment in up_edges(delay)[::-1]:
        columns[name] = stage_wave(time, moment, direction, width=2e-9)
    columns["ref_in"] = stage_wave(time, REFERENCE_EDGE, "R", width=2e-9)
    return columns


@pytest.mark.parametrize("delay", [True, False])
def test_detector_edges_take_every_stage_once(delay):
    edges = noise.detector_edges(edge_columns(delay), VDD)
    expected = DOWN_EDGES + up_edges(delay)
    assert [name for name, _, _ in edges] == [name for name, _, _ in expected]
    for (name, moment, slope), (_, direction, centre) in zip(edges, expected):
        assert moment == pytest.approx(centre, abs=1e-13), name
        assert slope == pytest.approx((VDD if direction == "R" else -VDD) / RAMP, rel=1e-6), name


def test_detector_edges_missing_stage_fails():
    columns = edge_columns()
    del columns["xdiv.xdiv2b.state"]
    with pytest.raises(noise.NoiseError):
        noise.detector_edges(columns, VDD)


def test_detector_edges_stage_that_never_switches_fails():
    columns = edge_columns()
    columns["xpfd.xod.mid"] = numpy.full(columns["time"].size, VDD)
    with pytest.raises(noise.NoiseError):
        noise.detector_edges(columns, VDD)


def test_dn_edge_from_an_older_clk_div_edge_fails():
    columns = edge_columns()
    columns["xpfd.dnstate"] = stage_wave(columns["time"], 24.6e-9, "F")
    with pytest.raises(noise.NoiseError, match="clk_div"):
        noise.detector_edges(columns, VDD)


def test_up_path_before_its_reference_edge_fails():
    columns = edge_columns()
    columns["xpfd.xdelay.n1"] = stage_wave(columns["time"], REFERENCE_EDGE - 20e-12, "F",
                                           width=2e-9)
    with pytest.raises(noise.NoiseError, match="reference"):
        noise.detector_edges(columns, VDD)


# Two stages, b driven from a with a gain of 10. At its own edge each must
# show the thermal noise of its own resistor alone, where a free a would give
# b 101 times that. The run of a comes first, so that a release left in place
# shows at b too.
COUPLED_STAGES = """\
* two coupled stages
vin   in 0 dc 0 ac 1
rin   in 0 1k
ra    a  0 10k
rb    b  0 10k
gab   0  b  a  0  1m
"""


def test_edge_runs_take_only_their_own_stage(tmp_path):
    held = ["a", "b"]
    values = {"a": 0.0, "b": 0.0}
    runs = [noise.edge_run(held, values, node, "vin", "dec 5 1e3 1e6", f"{node}.dat")
            for node in held]
    deck = COUPLED_STAGES + noise._hold_lines(held, noise.HOLD_STIFF) + \
        noise._control("\n".join(runs))
    noise.spice.run(deck, tmp_path, "stages")
    thermal = 4.0 * noise.BOLTZMANN * (27.0 + noise.KELVIN) * 10e3
    for node in held:
        _, density = noise.spectrum(tmp_path / f"{node}.dat")
        assert density == pytest.approx(numpy.full(density.size, thermal), rel=1e-3), node


def test_edge_run_needs_a_held_node():
    with pytest.raises(noise.NoiseError):
        noise.edge_run(["a"], {"a": 0.0}, "b", "vin", "dec 5 1e3 1e6", "b.dat")


def test_sensitivity_deck_raises_one_source_a_run(monkeypatch):
    monkeypatch.setattr(noise.bench, "preamble", lambda corner, levels: "")
    monkeypatch.setattr(noise, "_start", lambda corner: "")
    monkeypatch.setattr(noise.vco, "controls", lambda vdd, code: "")
    corner = noise.bench.Corner(header=None, netlist=None, folder=None, name="tt",
                                process="tt", vdd=1.8, temp=27.0, seed=None)
    deck = noise.sensitivity_deck(corner, 18, 0.77, F0)
    files = {f"ipush{index}": f"push{index}.dat" for index in range(len(noise.TANK))}
    files.update({f"vshift{index}": f"rail{index}.dat" for index in range(len(noise.RAILS))})
    sources = list(files)
    for source in sources:
        assert sum(line.split()[:1] == [source] for line in deck.splitlines()) == 1

    level = {}
    raised = []
    for line in deck.splitlines():
        words = line.split()
        if words[:1] and words[0] in sources:
            level[words[0]] = float(words[-1])
        elif words[:1] == ["alter"]:
            level[words[1]] = float(words[-1])
        elif words[:1] == ["tran"]:
            raised.append([name for name in sources if level[name] != 0.0])
        elif words[:1] == ["wrdata"]:
            assert words[1] == files[raised[-1][0]]
    assert raised == [[name] for name in sources]
    assert not any(level.values())


def test_oscillation_amplitude_and_frequency():
    time = numpy.arange(0.0, 4e-9, 1.0 / (F0 * 200))
    tp = 0.7 + 0.75 * numpy.sin(OMEGA * time) + 0.05 * numpy.sin(3 * OMEGA * time)
    tn = 0.7 - 0.75 * numpy.sin(OMEGA * time) - 0.05 * numpy.sin(3 * OMEGA * time)
    f_hz, swing, common, rising = noise.oscillation({"time": time, "tp": tp, "tn": tn})
    assert f_hz == pytest.approx(F0, rel=1e-6)
    assert swing == pytest.approx(1.5, rel=1e-4)
    assert common == pytest.approx(0.7, rel=1e-6)
    assert rising.size >= 9


def test_oscillation_without_swing_fails():
    time = numpy.linspace(0.0, 4e-9, 1000)
    flat = numpy.full(time.size, 0.7)
    with pytest.raises(noise.NoiseError):
        noise.oscillation({"time": time, "tp": flat, "tn": flat})


def test_snapshot_interpolates_and_stays_inside():
    columns = {"time": numpy.array([0.0, 1.0, 2.0]), "a": numpy.array([0.0, 2.0, 4.0])}
    assert noise.snapshot(columns, [0.5, 1.5]) == [{"a": 1.0}, {"a": 3.0}]
    with pytest.raises(noise.NoiseError):
        noise.snapshot(columns, [2.5])


def test_held_nodes_leave_out_device_and_body_nodes():
    names = ["tp", "xvco.xcore.ptail", "xvco.xcore.gate_1p", "xvco.xcore.xfeed_1p.rb",
             "m.xvco.xcore.xpair_np.msky130_fd_pr__nfet_01v8#body", "xbias.gate", "outclk"]
    assert noise.held_nodes(names, noise.CORE_HOLD, exclude=noise.TANK) \
        == ["outclk", "xvco.xcore.gate_1p"]


def test_load_generator_without_value_is_left_out_and_named():
    columns = {"frequency": numpy.array([1e6]),
               "onoise.m.xoutbuf.xfoot.msky130_fd_pr__nfet_01v8.id": numpy.array([numpy.nan]),
               "onoise.m.xvco.xcore.xpair_np.msky130_fd_pr__nfet_01v8.id": numpy.array([1e-9])}
    left_out = set()
    found = noise.generators(columns, left_out)
    assert list(found) == ["onoise.m.xvco.xcore.xpair_np.msky130_fd_pr__nfet_01v8.id"]
    assert left_out == {"onoise.m.xoutbuf.xfoot.msky130_fd_pr__nfet_01v8.id"}
    with pytest.raises(noise.NoiseError):
        noise.generators(columns)


def test_core_generator_without_value_fails_even_with_a_left_out_set():
    columns = {"frequency": numpy.array([1e6]),
               "onoise.m.xvco.xcore.xtail.msky130_fd_pr__pfet_01v8.id": numpy.array([numpy.nan])}
    with pytest.raises(noise.NoiseError):
        noise.generators(columns, set())
