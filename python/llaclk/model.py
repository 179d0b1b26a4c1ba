# ------------------------------------------------------------------------------
# model.py  Event-driven and linear model of the llaclk loop
# ------------------------------------------------------------------------------

import bisect
import dataclasses
import json
import math
import operator
import types
from typing import NamedTuple

import control
import numpy
from scipy import interpolate, optimize

F_REF  = 100e6
DIVIDE = 24

# The pump current falls to zero linearly over this much headroom before each
# compliance limit, which is where the weaker current drops below
# COMPLIANCE_SHARE of its value at COMPLIANCE_POINT.
COMPLIANCE_RAMP  = 0.1
COMPLIANCE_SHARE = 0.9
COMPLIANCE_POINT = 0.9

# The filter matrices are rebuilt when vtune has moved this far, since the
# port's R_in and C3 follow vtune.
C3_RESOLUTION = 1e-3

# A caller that rounds event times to its own time step may call up to this
# much before the model's time or off a predicted divider edge. The model's
# time then stands.
TIME_TOLERANCE = 1e-12

# The rail fit keeps its pole at or above RAIL_POLE_MIN, 1 kHz, far below the
# loop band where the rails' feed from vtune is measured, and must then come
# within RAIL_FIT_TOLERANCE of every measured point, in part of its magnitude.
RAIL_POLE_MIN      = 2.0 * math.pi * 1e3
RAIL_FIT_TOLERANCE = 0.2

# Band search
SEARCH_TARGET  = 2.40e9
SEARCH_WINDOW  = 256

# Gauss-Legendre nodes and weights on [0, 1]
_GAUSS = ((0.5 - 0.5 * math.sqrt(3 / 5), 5 / 18),
          (0.5,                          8 / 18),
          (0.5 + 0.5 * math.sqrt(3 / 5), 5 / 18))


class ModelError(ValueError):
    """An input the model can't use, or a run it can't complete."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    if positive and value <= 0.0:
        raise ModelError(f"{name} must be positive: {value!r}")
    return value


def _rows(name, rows, width):
    if not isinstance(rows, (list, tuple)) or not rows:
        raise ModelError(f"{name} holds no rows")
    table = []
    for index, row in enumerate(rows):
        if not isinstance(row, (list, tuple)) or len(row) != width:
            raise ModelError(f"{name} row {index} is not {width} numbers: {row!r}")
        table.append([_number(f"{name} row {index}", value) for value in row])
    return table


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

class _Curve:
    """f(vtune) of one band, piecewise cubic inside its points, linear outside."""

    __slots__ = ("knots", "pieces", "low", "high", "f_low", "f_high", "slope_low", "slope_high", "bend")

    def __init__(self, vtune, f_hz):
        if len(vtune) == 3:
            c2, c1, c0 = numpy.polyfit(numpy.subtract(vtune, vtune[0]), f_hz, 2)
            self.knots = [vtune[0]]
            self.pieces = [(float(c0), float(c1), float(c2), 0.0)]
        else:
            pchip = interpolate.PchipInterpolator(vtune, f_hz)
            self.knots = list(vtune[:-1])
            self.pieces = [tuple(float(c) for c in pchip.c[::-1, k]) for k in range(len(vtune) - 1)]
        self.low, self.high = vtune[0], vtune[-1]
        ends = list(self.knots[1:]) + [self.high]
        self.bend = max(max(abs(2 * c2), abs(2 * c2 + 6 * c3 * (end - start)))
                        for (_, _, c2, c3), start, end in zip(self.pieces, self.knots, ends))
        self.f_low, self.slope_low = self._inside(self.low)
        self.f_high, self.slope_high = self._inside(self.high)

    def _inside(self, v):
        k = max(bisect.bisect_right(self.knots, v) - 1, 0)
        c0, c1, c2, c3 = self.pieces[k]
        d = v - self.knots[k]
        return c0 + d * (c1 + d * (c2 + d * c3)), c1 + d * (2 * c2 + 3 * d * c3)

    def __call__(self, v):
        """Frequency and slope at v."""
        if v < self.low:
            return self.f_low + (v - self.low) * self.slope_low, self.slope_low
        if v > self.high:
            return self.f_high + (v - self.high) * self.slope_high, self.slope_high
        k = bisect.bisect_right(self.knots, v) - 1
        c0, c1, c2, c3 = self.pieces[k if k > 0 else 0]
        d = v - self.knots[k if k > 0 else 0]
        return c0 + d * (c1 + d * (c2 + d * c3)), c1 + d * (2 * c2 + 3 * d * c3)


class Tuning:
    """VCO frequency per band code and vtune from [code, vtune, f_hz] rows.

    Bands with more than three points are monotone cubic (PCHIP), bands with
    exactly three a parabola through them. Outside its points a band is
    extended linearly with its end slope.
    """

    def __init__(self, points):
        table = _rows("tuning", points, 3)
        bands = {}
        for code, vtune, f_hz in table:
            if code != int(code) or code < 0:
                raise ModelError(f"tuning code {code} is not a band code")
            if f_hz <= 0.0:
                raise ModelError(f"tuning frequency {f_hz} of code {int(code)} is not positive")
            bands.setdefault(int(code), []).append((vtune, f_hz))

        self.points = [list(row) for row in table]
        self._curves = {}
        for code, rows in sorted(bands.items()):
            rows.sort()
            vtune = [row[0] for row in rows]
            if len(vtune) < 3:
                raise ModelError(f"tuning code {code} has {len(vtune)} points, needs 3")
            if any(b <= a for a, b in zip(vtune, vtune[1:])):
                raise ModelError(f"tuning code {code} repeats a vtune")
            self._curves[code] = _Curve(vtune, [row[1] for row in rows])
        self.codes = sorted(self._curves)

    def curve(self, code):
        try:
            return self._curves[code]
        except KeyError:
            raise ModelError(f"no tuning for code {code}") from None

    def frequency(self, code, vtune):
        return self.curve(code)(vtune)[0]

    def slope(self, code, vtune):
        return self.curve(code)(vtune)[1]

    def _inverse_square_step(self):
        """Mean change of 1/f^2 between neighbouring codes, at the middle of
        the vtune points that every code shares."""
        shared = sorted(set.intersection(*[
            {row[1] for row in self.points if row[0] == code} for code in self.codes]))
        if not shared or len(self.codes) < 2:
            raise ModelError("tuning has no vtune shared by every code")
        vtune = shared[len(shared) // 2]
        first, last = self.codes[0], self.codes[-1]
        return (self.frequency(last, vtune) ** -2 - self.frequency(first, vtune) ** -2) / (last - first)

    def shifted(self, steps):
        """The tank moved by a real number of band steps.

        A positive shift adds capacitance, so every band moves toward lower
        frequency by about that many band steps. 1/f^2 is proportional to the
        tank capacitance, so the shift is added to it.
        """
        delta = steps * self._inverse_square_step()
        rows = []
        for code, vtune, f_hz in self.points:
            inverse = f_hz ** -2 + delta
            if inverse <= 0.0:
                raise ModelError(f"a shift of {steps} steps leaves no tank capacitance")
            rows.append([code, vtune, inverse ** -0.5])
        return Tuning(rows)


# ------------------------------------------------------------------------------
# Measured functions
# ------------------------------------------------------------------------------

class Port:
    """The VCO's vtune port as R_in in series with C, from [vtune, r_in, c]
    rows measured with the tank running, linear between the rows and held
    beyond them.

    The varactors follow the voltage on C, behind R_in.
    """

    def __init__(self, points):
        table = sorted(_rows("port", points, 3))
        for vtune, ohm, farad in table:
            if ohm <= 0.0 or farad <= 0.0:
                raise ModelError(f"port R_in {ohm} ohm and C {farad} F at {vtune} V "
                                 "must be positive")
        if any(b[0] <= a[0] for a, b in zip(table, table[1:])):
            raise ModelError("port repeats a vtune")
        self.points = table
        self._vtune = [row[0] for row in table]
        self._ohm = [row[1] for row in table]
        self._farad = [row[2] for row in table]

    def resistance(self, vtune):
        return float(numpy.interp(vtune, self._vtune, self._ohm))

    def capacitance(self, vtune):
        return float(numpy.interp(vtune, self._vtune, self._farad))


class RailGain:
    """vvar/vtune of each varactor rail, fitted as (a1 s + a0) / (s + p).

    The fit is linear least squares on g (s + p) = a1 s + a0 over the
    measured points, with p held at or above RAIL_POLE_MIN so that the fit
    is stable; where that bound binds (a rail whose phase turns from advance
    to delay between the points), the fit must still come within
    RAIL_FIT_TOLERANCE of each point. Each rail carries one of the equal
    varactor groups, so the VCO sees Kvco (1 - mean of the rails' g(s)).
    """

    def __init__(self, points):
        table = _rows("vvar_gain", points, 4)
        rails = {}
        for f_hz, rail, real, imag in table:
            if f_hz <= 0.0:
                raise ModelError(f"vvar_gain frequency {f_hz} is not positive")
            rails.setdefault(int(rail), []).append((f_hz, complex(real, imag)))
        self.points = table
        self.rails = {}
        for rail, rows in sorted(rails.items()):
            if len({f for f, _ in rows}) < 2:
                raise ModelError(f"vvar_gain rail {rail} needs 2 frequencies")
            if all(gain == 0.0 for _, gain in rows):
                self.rails[rail] = (0.0, 0.0, 1.0)
                continue
            matrix, vector = [], []
            for f_hz, gain in rows:
                s = 2j * math.pi * f_hz
                equation = (s, 1.0, -gain)
                matrix += [[e.real for e in equation], [e.imag for e in equation]]
                vector += [(gain * s).real, (gain * s).imag]
            fit = optimize.lsq_linear(numpy.array(matrix), numpy.array(vector),
                                      bounds=([-numpy.inf, -numpy.inf, RAIL_POLE_MIN],
                                              [numpy.inf, numpy.inf, numpy.inf]),
                                      method="bvls")
            if not fit.success:
                raise ModelError(f"vvar_gain rail {rail}: the fit did not converge")
            a1, a0, pole = fit.x
            for f_hz, gain in rows:
                s = 2j * math.pi * f_hz
                miss = abs((a1 * s + a0) / (s + pole) - gain)
                if miss > RAIL_FIT_TOLERANCE * abs(gain):
                    raise ModelError(f"vvar_gain rail {rail} fits no stable pole: "
                                     f"{abs(gain):.3g} at {f_hz:.3g} Hz missed by {miss:.3g}")
            self.rails[rail] = (float(a1), float(a0), float(pole))

    def __call__(self, s):
        total = 0.0
        for a1, a0, pole in self.rails.values():
            total = total + (a1 * s + a0) / (s + pole)
        return total / len(self.rails)

    def transfer(self):
        """The mean rail gain as a python-control transfer function."""
        total = control.tf([0.0], [1.0])
        for a1, a0, pole in self.rails.values():
            total = total + control.tf([a1, a0], [1.0, pole])
        return total / len(self.rails)


def _compliance(rows):
    """Pump compliance limits from [vout, i_up, i_dn] rows."""
    table = sorted(_rows("pump", rows, 3))
    if len(table) < 3:
        raise ModelError("pump curve needs 3 points")
    vout = numpy.array([row[0] for row in table])
    if numpy.any(numpy.diff(vout) <= 0.0):
        raise ModelError("pump curve repeats a vout")
    if not vout[0] < COMPLIANCE_POINT < vout[-1]:
        raise ModelError(f"pump curve does not span {COMPLIANCE_POINT} V")

    up = numpy.array([row[1] for row in table])
    dn = numpy.array([row[2] for row in table])
    up_middle = numpy.interp(COMPLIANCE_POINT, vout, up)
    dn_middle = numpy.interp(COMPLIANCE_POINT, vout, dn)
    if up_middle <= 0.0 or dn_middle <= 0.0:
        raise ModelError("pump curve has no current at its middle")
    weaker = numpy.minimum(up / up_middle, dn / dn_middle) - COMPLIANCE_SHARE

    def limit(indices):
        previous = None
        for k in indices:
            if weaker[k] < 0.0:
                if previous is None:
                    raise ModelError("pump curve is weak at its middle")
                return vout[previous] + (vout[k] - vout[previous]) * weaker[previous] / (weaker[previous] - weaker[k])
            previous = k
        raise ModelError("pump current never falls below its compliance share")

    middle = int(numpy.searchsorted(vout, COMPLIANCE_POINT))
    return float(limit(range(middle, -1, -1))), float(limit(range(middle, len(vout))))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclasses.dataclass(kw_only=True)
class Parameters:
    f_ref:           float = F_REF
    divide:          int = DIVIDE
    icp_up:          float
    icp_dn:          float
    leakage:         float
    reset_pulse:     float
    v_low:           float
    v_high:          float
    r2:              float
    c1:              float
    c2:              float
    r3:              float
    port:            Port
    vmid:            float
    preset_tau:      float
    tuning:          Tuning
    vvar_gain:       RailGain
    watchdog_short:  float
    watchdog_long:   float
    release_flop:    float
    release_delay:   float
    reference_delay: float
    startup:         float | None

    @classmethod
    def from_measurements(cls, measured, every_code=True):
        """Parameters from the block measurements.

        every_code=False accepts a tuning table of some bands only and no
        start-up time, as the loop bench measures on the loop netlist from a
        running tank, which serves the phase step but not the band search.
        """
        if not isinstance(measured, dict):
            raise ModelError(f"measurements are not a dictionary: {type(measured).__name__}")
        names = ("tuning", "port", "vvar_gain", "pump", "icp_up", "icp_dn", "leakage",
                 "r2", "c1", "c2", "r3", "vmid", "preset_tau", "reset_pulse",
                 "watchdog_short", "watchdog_long", "release_flop", "release_delay",
                 "reference_delay")
        if every_code:
            names += ("startup",)
        missing = [name for name in names if name not in measured]
        if missing:
            raise ModelError("measurements lack " + ", ".join(missing))

        positive = {name: _number(name, measured[name], positive=True)
                    for name in ("icp_up", "icp_dn", "r2", "c1", "c2", "r3", "vmid",
                                 "preset_tau", "reset_pulse", "watchdog_short",
                                 "watchdog_long", "release_flop", "release_delay",
                                 "startup")
                    if name in names}
        positive.setdefault("startup", None)
        # zero stands for a detector without a delay line
        delay = _number("reference_delay", measured["reference_delay"])
        if delay < 0.0:
            raise ModelError(f"reference_delay must not be negative: {delay!r}")
        tuning = Tuning(measured["tuning"])
        absent = sorted(set(range(32)) - set(tuning.codes))
        if absent and every_code:
            raise ModelError(f"tuning lacks codes {absent}")
        v_low, v_high = _compliance(measured["pump"])
        sweep = [row[0] for row in measured["pump"]]
        if not min(sweep) < positive["vmid"] < max(sweep):
            raise ModelError(f"vmid {positive['vmid']} V lies outside the pump sweep")

        return cls(leakage=_number("leakage", measured["leakage"]),
                   reference_delay=delay, v_low=v_low, v_high=v_high,
                   port=Port(measured["port"]),
                   vvar_gain=RailGain(measured["vvar_gain"]),
                   tuning=tuning, **positive)

    @classmethod
    def from_json(cls, path):
        with open(path, encoding="utf-8") as stream:
            try:
                measured = json.load(stream)
            except json.JSONDecodeError as error:
                raise ModelError(f"{path}: {error}") from error
        return cls.from_measurements(measured)

    @property
    def icp(self):
        return 0.5 * (self.icp_up + self.icp_dn)

    def c3(self, vtune):
        """The port's capacitance, the filter's C3."""
        return self.port.capacitance(vtune)

    def r_in(self, vtune):
        """The port's series resistance, in series with R3."""
        return self.port.resistance(vtune)

    @property
    def restart_error(self):
        """First clk_div edge after a realignment against the reference edge
        at the detector, positive when clk_div is late."""
        return self.release_flop + self.release_delay - self.reference_delay


# ------------------------------------------------------------------------------
# Filter state space
# ------------------------------------------------------------------------------

# Nodes: 0 pump output (C2), 1 R2-C1 junction, 2 the port's C3 behind R3 and
# R_in in series. The varactors follow node 2, so the model's vtune is that
# node and the vtune pin itself is no state.

# Preset ties the pump output and the R2-C1 junction to vmid, each through a
# switch whose conductance gives C1 the measured preset time constant.
def _conductance(p, c3, r_in, preset, g_pump):
    g2, g3 = 1.0 / p.r2, 1.0 / (p.r3 + r_in)
    g_preset = p.c1 / p.preset_tau if preset else 0.0
    conductance = numpy.array([[g2 + g3 + g_preset + g_pump, -g2,            -g3],
                               [-g2,                          g2 + g_preset,  0.0],
                               [-g3,                          0.0,            g3]])
    return conductance, numpy.array([p.c2, p.c1, c3]), g_preset


class _Modes:
    """Eigen-decomposition of one filter configuration.

    A = -C^-1 G is similar to a symmetric matrix, so its modes are real. With
    no preset and no pump conductance G is singular, and its zero mode (the
    total charge) is set to exactly zero so that it integrates cleanly.
    """

    __slots__ = ("table", "g_preset")

    def __init__(self, p, c3, r_in, preset, g_pump):
        conductance, capacitance, self.g_preset = _conductance(p, c3, r_in, preset, g_pump)
        root = numpy.sqrt(capacitance)
        symmetric = conductance / root[:, None] / root[None, :]
        mu, q = numpy.linalg.eigh(symmetric)
        if not preset and g_pump == 0.0:
            mu[numpy.argmin(numpy.abs(mu))] = 0.0

        # Per mode: rate, state to mode, source to mode, mode to nodes
        to_mode = q.T * root[None, :]
        source = q.T / root[None, :]
        to_node = q / root[:, None]
        self.table = tuple((float(-mu[k]), *map(float, to_mode[k]), *map(float, source[k, :2]),
                            *map(float, to_node[:, k])) for k in range(3))


class _Segment:
    """The filter and VCO from one event to the next, under constant sources.

    Each node voltage is c0 + c1 t + sum of a e^(rate t) over the decaying
    modes, so values and means over an interval are closed forms.
    """

    __slots__ = ("rates", "nodes", "curve", "offset", "bend")

    def __init__(self, modes, x0, source, curve, offset):
        x_pump, x_zero, x_vtune = x0
        s_pump, s_zero = source
        rates, amplitude0, amplitude1, amplitude2 = [], [], [], []
        steady0 = steady1 = steady2 = drift0 = drift1 = drift2 = 0.0
        for rate, w0, w1, w2, m0, m1, v0, v1, v2 in modes.table:
            z0 = w0 * x_pump + w1 * x_zero + w2 * x_vtune
            w = m0 * s_pump + m1 * s_zero
            if rate == 0.0:
                steady0 += v0 * z0
                steady1 += v1 * z0
                steady2 += v2 * z0
                drift0 += v0 * w
                drift1 += v1 * w
                drift2 += v2 * w
            else:
                level = w / rate
                start = z0 + level
                steady0 -= v0 * level
                steady1 -= v1 * level
                steady2 -= v2 * level
                rates.append(rate)
                amplitude0.append(v0 * start)
                amplitude1.append(v1 * start)
                amplitude2.append(v2 * start)
        self.rates = rates
        self.nodes = ((steady0, drift0, amplitude0),
                      (steady1, drift1, amplitude1),
                      (steady2, drift2, amplitude2))
        self.curve = curve
        self.offset = offset
        self.bend = curve.bend

    def state(self, tau):
        exp = math.exp
        exps = [exp(rate * tau) for rate in self.rates]
        (s0, d0, a0), (s1, d1, a1), (s2, d2, a2) = self.nodes
        v0, v1, v2 = s0 + d0 * tau, s1 + d1 * tau, s2 + d2 * tau
        for k, e in enumerate(exps):
            v0 += a0[k] * e
            v1 += a1[k] * e
            v2 += a2[k] * e
        return v0, v1, v2

    def node(self, index, tau):
        c0, c1, amps = self.nodes[index]
        value = c0 + c1 * tau
        for rate, a in zip(self.rates, amps):
            value += a * math.exp(rate * tau)
        return value

    def cross(self, index, level, tau):
        """First time in (0, tau] at which a node crosses level, by
        safeguarded Newton from the chord."""
        c0, c1, amps = self.nodes[index]
        low, high = 0.0, tau
        g_low = self.node(index, low) - level
        g_high = self.node(index, high) - level
        t = tau * g_low / (g_low - g_high)
        for _ in range(60):
            g = c0 + c1 * t - level
            slope = c1
            for rate, a in zip(self.rates, amps):
                term = a * math.exp(rate * t)
                g += term
                slope += rate * term
            if (g < 0.0) == (g_low < 0.0):
                low = t
            else:
                high = t
            step = g / slope if slope != 0.0 else math.inf
            t_next = t - step
            if not low < t_next < high:
                t_next = 0.5 * (low + high)
            if abs(t_next - t) < 1e-16 or high - low < 1e-16:
                return t_next
            t = t_next
        return high

    def mean(self, tau):
        """Mean of vtune over tau, and a bound on how far vtune moves."""
        c0, c1, amps = self.nodes[2]
        mean = c0 + 0.5 * c1 * tau
        swing = abs(c1) * tau
        for rate, a in zip(self.rates, amps):
            x = rate * tau
            mean += a * math.expm1(x) / x
            swing -= abs(a) * math.expm1(x)
        return mean, swing

    def phase(self, tau):
        """VCO cycles over tau.

        The mean of vtune over the interval is exact. The curve's bend adds a
        second-order term, taken by quadrature only where vtune moves enough
        for it to reach 1e-7 cycles.
        """
        if tau <= 0.0:
            return 0.0
        mean, swing = self.mean(tau)
        f_mean, slope = self.curve(mean)
        total = f_mean + self.offset
        if 0.5 * self.bend * swing * swing * tau > 1e-7:
            c0, c1, amps = self.nodes[2]
            curve = self.curve
            for node, weight in _GAUSS:
                t = node * tau
                v = c0 + c1 * t
                for rate, a in zip(self.rates, amps):
                    v += a * math.exp(rate * t)
                total += weight * (curve(v)[0] - f_mean - slope * (v - mean))
        return tau * total

    def reach(self, cycles, tau_max):
        """Time at which the VCO has run the given cycles, or None past tau_max."""
        if cycles <= 0.0:
            return 0.0
        f_start = self.curve(self.node(2, 0.0))[0] + self.offset
        if 2.0 * f_start * tau_max < cycles:
            return None

        # Start Newton from the mean frequency over the first guess
        tau = cycles / f_start
        tau = cycles / (self.curve(self.mean(tau)[0])[0] + self.offset)
        for _ in range(20):
            step = (self.phase(tau) - cycles) / (self.curve(self.node(2, tau))[0] + self.offset)
            tau -= step
            # Newton converges quadratically here, so after a step below 1 ps
            # the edge is within about 0.01 fs.
            if abs(step) < 1e-12:
                return tau if tau <= tau_max else None
            if tau > 2.0 * tau_max:
                return None
        raise ModelError("divider edge did not converge")


# ------------------------------------------------------------------------------
# Event-driven loop
# ------------------------------------------------------------------------------

_HELD, _RELEASING, _RUNNING = range(3)


class Loop:
    """PFD, pump, filter, VCO and divider, driven by the logic's events.

    A new loop is armed, with preset, lock and div_rst low, the divider
    running and every filter node at vtune. frequency_offset moves the VCO
    off its tuning table by a fixed amount. Between events the filter is
    solved exactly and the VCO phase is integrated over vtune. Reference
    edges are given at ref_in and reach the detector reference_delay later.
    """

    _STATE = ("_time", "_x", "_phase", "_up", "_dn", "_up_since", "_dn_since",
              "_reset_at", "_hold", "_divider", "_next_phase", "_release_at",
              "_arrival")
    _getter = staticmethod(operator.attrgetter(*_STATE))

    def __init__(self, parameters, code, vtune, time=0.0, vco_phase=0.0, frequency_offset=0.0):
        self.parameters = p = parameters
        self._modes = {}
        self._time = float(time)
        self._x = (float(vtune),) * 3
        self._phase = float(vco_phase)
        self._offset = float(frequency_offset)
        self._code = code
        self._curve = p.tuning.curve(code)
        self._g_up = p.icp_up / COMPLIANCE_RAMP
        self._g_dn = p.icp_dn / COMPLIANCE_RAMP

        self._arm = True
        self._preset = False
        self._lock = False
        self._div_rst = False

        self._up = self._dn = False
        self._up_since = self._dn_since = None
        self._reset_at = None
        self._arrival = None
        self._hold = False

        self._divider = _RUNNING
        self._next_phase = (math.floor(self._phase / p.divide) + 1) * p.divide
        self._release_at = None
        self._prediction = None
        self._checkpoints = []

    # --------------------------------------------------------------------------
    # State
    # --------------------------------------------------------------------------

    @property
    def time(self):
        return self._time

    @property
    def vtune(self):
        return self._x[2]

    @property
    def filter_nodes(self):
        """Pump output, R2-C1 junction and the port's C3, in volts."""
        return self._x

    @property
    def frequency(self):
        return self._curve(self._x[2])[0] + self._offset

    @property
    def code(self):
        return self._code

    @property
    def hold(self):
        return self._hold

    @property
    def up(self):
        return self._up

    @property
    def dn(self):
        return self._dn

    @property
    def vco_phase(self):
        return self._phase

    def _save(self):
        return self._getter(self)

    def _restore(self, saved):
        self.__dict__.update(zip(self._STATE, saved))

    # --------------------------------------------------------------------------
    # Inputs
    # --------------------------------------------------------------------------

    def _to(self, time):
        if time < self._time:
            if self._time - time > TIME_TOLERANCE:
                raise ModelError(f"time {time:.15g} s is before the loop's {self._time:.15g} s")
            time = self._time

        # The last prediction passed every internal event up to its edge, so
        # start from the latest one before time.
        if self._prediction is not None:
            for checkpoint, saved in reversed(self._checkpoints):
                if checkpoint <= time:
                    self._restore(saved)
                    break
        self._prediction = None
        self._checkpoints = []
        self._advance(time)
        return time

    def controls(self, time, band=None, preset=None, arm=None, lock=None, div_rst=None):
        """The logic's outputs at time, None leaving one as it is.

        arm low tri-states the pump, holds both PFD flops reset and clears
        hold. preset ties the filter to vmid. div_rst stops the divider. Its
        fall, which the release flop makes on a reference edge at time,
        reaches the divider release_flop later, and the first edge follows
        release_delay after that.
        """
        time = self._to(time)
        if band is not None and band != self._code:
            self._curve = self.parameters.tuning.curve(band)
            self._code = band
        if preset is not None:
            self._preset = bool(preset)
        if lock is not None:
            self._lock = bool(lock)
        if arm is not None:
            self._arm = bool(arm)
            if not self._arm:
                self._up = self._dn = self._hold = False
                self._up_since = self._dn_since = self._reset_at = None
        if div_rst is not None:
            if div_rst:
                self._div_rst = True
                self._divider = _HELD
                self._release_at = None
            elif self._div_rst:
                self._div_rst = False
                self._divider = _RELEASING
                self._release_at = (time + self.parameters.release_flop
                                    + self.parameters.release_delay)
        self._watchdog()

    def reference_edge(self, time):
        """A rising ref_in edge, which sets UP once it reaches the detector."""
        time = self._to(time)
        if self._arrival is not None:
            raise ModelError(f"reference edge at {time:.15g} s while the one at "
                             f"{self._arrival - self.parameters.reference_delay:.15g} s "
                             "is still in the delay")
        self._arrival = time + self.parameters.reference_delay
        self._internal_event()

    def next_divider_edge(self):
        """Time of the next clk_div rising edge if no input comes first, or
        None while div_rst holds the divider."""
        if self._divider == _HELD:
            return None
        if self._divider == _RELEASING:
            return self._release_at
        if self._prediction is None:
            saved = self._save()
            self._checkpoints = []
            edge = self._advance(math.inf, self._next_phase)
            self._prediction = (edge, self._save())
            self._restore(saved)
        return self._prediction[0]

    def divider_edge(self, time):
        """The predicted clk_div edge happened, which sets DN."""
        expected = self.next_divider_edge()
        if expected is None:
            raise ModelError("divider edge while the divider is held")
        if abs(time - expected) > TIME_TOLERANCE:
            raise ModelError(f"divider edge at {time:.15g} s, expected {expected:.15g} s")
        if self._divider == _RELEASING:
            self._to(expected)
            self._divider = _RUNNING
            self._next_phase = self._phase + self.parameters.divide
        else:
            self._restore(self._prediction[1])
            self._prediction = None
            self._checkpoints = []
            self._next_phase += self.parameters.divide
        if self._arm and not self._dn:
            self._dn = True
            self._dn_since = self._time
            self._pfd_reset()
            self._watchdog()

    def next_change(self):
        """Time of the next change of up, dn or hold that no input causes."""
        times = [t for t in (self._reset_at, self._arrival, self._latch_time())
                 if t is not None]
        return min(times) if times else None

    # --------------------------------------------------------------------------
    # PFD and watchdog
    # --------------------------------------------------------------------------

    def _pfd_reset(self):
        if self._up and self._dn and self._reset_at is None:
            self._reset_at = self._time + self.parameters.reset_pulse

    def _latch_time(self):
        if self._hold or not self._arm:
            return None
        if self._up:
            since = self._dn_since if self._dn and self._dn_since < self._up_since else self._up_since
        elif self._dn:
            since = self._dn_since
        else:
            return None
        return since + (self.parameters.watchdog_short if self._lock else self.parameters.watchdog_long)

    def _watchdog(self):
        latch = self._latch_time()
        if latch is not None and latch <= self._time:
            self._hold = True

    def _internal_event(self):
        if self._reset_at is not None and self._reset_at <= self._time:
            self._up = self._dn = False
            self._up_since = self._dn_since = self._reset_at = None
        if self._arrival is not None and self._arrival <= self._time:
            self._arrival = None
            if self._arm and not self._up:
                self._up = True
                self._up_since = self._time
                self._pfd_reset()
        self._watchdog()

    # --------------------------------------------------------------------------
    # Propagation
    # --------------------------------------------------------------------------

    def _sources(self):
        """Pump current, conductance and regime of the present state.

        Within COMPLIANCE_RAMP of a limit the pump current is a conductance to
        that limit, which clamps the pump output there. The leakage flows
        whenever the pump delivers no current.
        """
        p = self.parameters
        v_pump = self._x[0]
        pumping = self._arm and not self._hold and (self._up or self._dn)
        current, g_pump, regime = 0.0, 0.0, 0
        if pumping:
            if self._up:
                if v_pump > p.v_low + COMPLIANCE_RAMP:
                    current -= p.icp_up
                else:
                    g_pump += self._g_up
                    current += self._g_up * p.v_low
                    regime |= 1
            if self._dn:
                if v_pump < p.v_high - COMPLIANCE_RAMP:
                    current += p.icp_dn
                else:
                    g_pump += self._g_dn
                    current += self._g_dn * p.v_high
                    regime |= 2
        else:
            current = p.leakage
        return current, g_pump, regime, pumping

    def _segment(self):
        current, g_pump, regime, pumping = self._sources()
        key = (round(self._x[2] / C3_RESOLUTION), self._preset, regime)
        modes = self._modes.get(key)
        if modes is None:
            vtune = key[0] * C3_RESOLUTION
            modes = self._modes[key] = _Modes(self.parameters, self.parameters.c3(vtune),
                                              self.parameters.r_in(vtune), self._preset, g_pump)
        vmid = self.parameters.vmid
        source = (current + modes.g_preset * vmid, modes.g_preset * vmid)
        return _Segment(modes, self._x, source, self._curve, self._offset), regime, pumping

    def _regime_at(self, v_pump):
        p = self.parameters
        regime = 0
        if self._up and v_pump <= p.v_low + COMPLIANCE_RAMP:
            regime |= 1
        if self._dn and v_pump >= p.v_high - COMPLIANCE_RAMP:
            regime |= 2
        return regime

    def _crossing(self, segment, regime, tau):
        """First time before tau at which the pump output changes regime,
        taken just past the boundary so that the next segment sees the new
        regime."""
        p = self.parameters
        c0, c1, amps = segment.nodes[0]
        start = c0 + sum(amps)
        low = high = start
        drift = c1 * tau
        if drift < 0.0:
            low += drift
        else:
            high += drift
        for rate, a in zip(segment.rates, amps):
            move = a * math.expm1(rate * tau)
            if move < 0.0:
                low += move
            else:
                high += move
        if not (low <= p.v_low + COMPLIANCE_RAMP <= high or low <= p.v_high - COMPLIANCE_RAMP <= high):
            return None
        changed = self._regime_at(segment.node(0, tau)) ^ regime
        if not changed:
            return None
        times = []
        for bit, boundary in ((1, p.v_low + COMPLIANCE_RAMP), (2, p.v_high - COMPLIANCE_RAMP)):
            if changed & bit:
                times.append(segment.cross(0, boundary, tau))
        # Step at least 1 fs past the boundary, because the rebuilt node
        # voltage can sit a rounding error on the old side of it.
        crossing = max(min(times), 1e-15)
        for _ in range(100):
            if self._regime_at(segment.state(crossing)[0]) != regime:
                return crossing
            crossing += 1e-15
        raise ModelError("pump output regime change not found")

    def _move(self, segment, tau):
        self._phase += segment.phase(tau)
        self._x = segment.state(tau)
        self._time += tau

    def _advance(self, t_end, target=None):
        """Run to t_end, or until the VCO phase reaches target; return that time."""
        for _ in range(100000):
            t_stop = t_end
            if self._reset_at is not None and self._reset_at < t_stop:
                t_stop = self._reset_at
            if self._arrival is not None and self._arrival < t_stop:
                t_stop = self._arrival
            latch = self._latch_time()
            if latch is not None and latch < t_stop:
                t_stop = latch
            tau_max = t_stop - self._time

            if tau_max > 0.0 or target is not None:
                segment, regime, pumping = self._segment()
                crossing = None
                if pumping and tau_max > 0.0:
                    crossing = self._crossing(segment, regime, tau_max)
                    if crossing is not None:
                        tau_max = crossing

                if target is not None:
                    tau = segment.reach(target - self._phase, tau_max)
                    if tau is not None:
                        self._x = segment.state(tau)
                        self._time += tau
                        self._phase = target
                        return self._time
                if tau_max == math.inf:
                    raise ModelError("loop has no event to run to")
                if tau_max > 0.0:
                    self._move(segment, tau_max)
                if crossing is not None:
                    continue

            self._time = t_stop
            self._internal_event()
            if target is not None:
                self._checkpoints.append((t_stop, self._save()))
            if t_stop >= t_end:
                return None
        raise ModelError("loop ran 100000 segments without reaching its time")


# ------------------------------------------------------------------------------
# Linear analysis
# ------------------------------------------------------------------------------

def filter_impedance(parameters, vtune):
    """Voltage on the port's C3 per pump current, with the port taken at vtune.

    R3 and the port's R_in stand in series, and the varactors follow the
    voltage behind R_in.
    """
    p = parameters
    c3 = p.c3(vtune)
    r3 = p.r3 + p.r_in(vtune)
    t1 = p.r2 * p.c1
    numerator = [t1, 1.0]
    denominator = [p.c2 * t1 * r3 * c3,
                   p.c2 * t1 + p.c2 * r3 * c3 + p.c1 * r3 * c3 + c3 * t1,
                   p.c1 + p.c2 + c3,
                   0.0]
    return control.tf(numerator, denominator)


def loop_gain(parameters, code, vtune):
    """Open loop at a lock point.

    L(s) = Icp Z(s) |Kvco| (1 - g(s)) e^(-s T/2) / (N s), with the local
    slope of the band, the mean of the rails' vvar/vtune g(s), and half a
    reference period of sampling delay as a second-order Pade term.
    """
    p = parameters
    kvco = abs(p.tuning.slope(code, vtune))
    delay = control.tf(*control.pade(0.5 / p.f_ref, 2))
    rails = 1 - p.vvar_gain.transfer()
    vco = control.tf([p.icp * kvco / p.divide], [1.0, 0.0])
    return filter_impedance(p, vtune) * vco * rails * delay


def _gain(parameters, code, vtune):
    if isinstance(parameters, control.TransferFunction):
        return parameters
    if code is None or vtune is None:
        raise ModelError("code and vtune are needed with parameters")
    return loop_gain(parameters, code, vtune)


_GRID = numpy.logspace(3, 9, 3001)


def _response(gain):
    """Frequency response of a SISO transfer function, as a function of f."""
    numerator = numpy.asarray(gain.num[0][0], dtype=float)
    denominator = numpy.asarray(gain.den[0][0], dtype=float)

    def value(f_hz):
        s = 2j * math.pi * numpy.asarray(f_hz, dtype=float)
        return numpy.polyval(numerator, s) / numpy.polyval(denominator, s)

    return value


def _first_fall(function, level):
    """First frequency above which function(f) falls below level."""
    below = numpy.flatnonzero(function(_GRID) < level)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"response does not cross {level:.4g} between {_GRID[0]:.0e} and {_GRID[-1]:.0e} Hz")
    k = below[0]
    return optimize.brentq(lambda f: function(f) - level, _GRID[k - 1], _GRID[k], xtol=1e-3, rtol=1e-12)


def bandwidth_hz(parameters, code=None, vtune=None):
    """Closed-loop -3 dB frequency of N L / (1 + L), the output over the
    reference. Takes parameters, code and vtune, or an open-loop gain."""
    gain = _response(_gain(parameters, code, vtune))
    return _first_fall(lambda f: numpy.abs(gain(f) / (1 + gain(f))), 1 / math.sqrt(2))


def phase_margin_deg(parameters, code=None, vtune=None):
    """180 deg plus the open-loop phase where |L| first falls through 1."""
    gain = _response(_gain(parameters, code, vtune))
    crossover = _first_fall(lambda f: numpy.abs(gain(f)), 1.0)
    grid = numpy.append(_GRID[_GRID < crossover], crossover)
    phase = numpy.unwrap(numpy.angle(gain(grid)))

    # Two integrators put the low-frequency phase near -180 deg, where
    # angle() may have returned it as +180 deg.
    phase -= 2 * math.pi * round((phase[0] + math.pi) / (2 * math.pi))
    return 180.0 + math.degrees(phase[-1])


# ------------------------------------------------------------------------------
# Band search outcomes
# ------------------------------------------------------------------------------

class Band(NamedTuple):
    code:         int
    vtune:        float  # where the band gives the target, clamped to the pump range
    offset_steps: float  # band frequency at the preset vtune above the target, in band steps
    reachable:    bool


class Point(NamedTuple):
    code:  int
    vtune: float


class Extremes(tuple):
    """The lock points (code, vtune) of lowest and highest vtune that the
    search can leave, with every kept band and the preset vtune."""

    def __new__(cls, bands, preset):
        low = min(bands, key=lambda band: band.vtune)
        high = max(bands, key=lambda band: band.vtune)
        self = super().__new__(cls, (Point(low.code, low.vtune), Point(high.code, high.vtune)))
        self.bands = bands
        self.preset = preset
        return self

    @property
    def low(self):
        return self[0]

    @property
    def high(self):
        return self[1]


def _solve_vtune(tuning, code, f_hz, low, high):
    curve = tuning.curve(code)
    span = high - low
    lower, upper = low - span, high + span
    g_lower, g_upper = curve(lower)[0] - f_hz, curve(upper)[0] - f_hz
    if g_lower * g_upper > 0.0:
        return lower if abs(g_lower) < abs(g_upper) else upper
    return optimize.brentq(lambda v: curve(v)[0] - f_hz, lower, upper, xtol=1e-9)


def preset_vtune(parameters, code=None):
    """vtune at which a band's reach over the pump range is centred in frequency.

    Taken as the mean over the bands with the fine sweep unless a code is
    given.
    """
    p = parameters
    if code is None:
        codes = [c for c in p.tuning.codes if len(p.tuning.curve(c).knots) > 1]
        if not codes:
            raise ModelError("tuning has no band with the fine sweep")
    else:
        codes = [code]
    centres = []
    for c in codes:
        middle = 0.5 * (p.tuning.frequency(c, p.v_low) + p.tuning.frequency(c, p.v_high))
        centres.append(_solve_vtune(p.tuning, c, middle, p.v_low, p.v_high))
    return float(numpy.mean(centres))


def extremes(parameters, preset=None, target=SEARCH_TARGET, window=SEARCH_WINDOW):
    """Lock points of lowest and highest vtune that the band search can leave.

    The search compares bands at the preset vtune (vmid unless given) by
    counting clk_div over window reference cycles, so one count is
    f_ref N / window. The final comparison keeps the nearer of two
    neighbours by count, and either count may be off by up to one, so a
    band is kept when its frequency at the preset vtune lies within half its
    band step plus one count of the target. Each kept band then locks where
    it gives the target, or sits at the pump's limit if it can't reach it.
    """
    p = parameters
    preset = p.vmid if preset is None else preset
    count_hz = p.f_ref * p.divide / window
    codes = p.tuning.codes
    at_preset = {c: p.tuning.frequency(c, preset) for c in codes}

    bands = []
    for index, code in enumerate(codes):
        neighbours = [codes[k] for k in (index - 1, index + 1) if 0 <= k < len(codes)]
        step = numpy.mean([abs(at_preset[code] - at_preset[n]) / abs(code - n) for n in neighbours])
        offset = at_preset[code] - target
        if abs(offset) > 0.5 * step + count_hz:
            continue
        vtune = _solve_vtune(p.tuning, code, target, p.v_low, p.v_high)
        reachable = p.v_low <= vtune <= p.v_high
        bands.append(Band(code, min(max(vtune, p.v_low), p.v_high), float(offset / step), bool(reachable)))
    if not bands:
        raise ModelError(f"no band lies near {target:.4g} Hz at {preset:.3f} V")
    return Extremes(bands, preset)


def search_extremes(tuning, pump, vmid, f_ref=F_REF, divide=DIVIDE):
    """extremes() from the tuning rows, the pump curve and vmid alone, for a
    bench that measures the port where the loop will lock."""
    v_low, v_high = _compliance(pump)
    search = types.SimpleNamespace(tuning=Tuning(tuning), v_low=v_low, v_high=v_high,
                                   vmid=_number("vmid", vmid, positive=True),
                                   f_ref=f_ref, divide=divide)
    return extremes(search)


def lock_point(parameters, preset=None, target=SEARCH_TARGET, window=SEARCH_WINDOW):
    """The kept band nearest the target at the preset vtune, and its lock vtune."""
    nearest = min(extremes(parameters, preset, target, window).bands,
                  key=lambda band: abs(band.offset_steps))
    return Point(nearest.code, nearest.vtune)


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

class StepResponse(NamedTuple):
    time:  numpy.ndarray  # reference edges, s
    error: numpy.ndarray  # reference edge minus divider edge, s


def phase_step(parameters, code, vtune_preset, step_s, frequency_offset_hz, duration_s):
    """Phase errors per reference cycle after a step, from the transistor
    loop's own start: every filter node at the preset vtune, the divider's
    first edge step_s after the first reference edge at the detector (at
    time 0), and the VCO frequency_offset_hz off its table. The errors are
    taken at the detector, so ref_in leads every reference time by
    reference_delay."""
    p = parameters
    period = 1.0 / p.f_ref
    if not abs(step_s) < period:
        raise ModelError(f"step of {step_s} s is not within one reference period")
    if duration_s <= 0.0:
        raise ModelError(f"duration {duration_s} s is not positive")

    start = min(0.0, step_s) - 0.25 * period - p.reference_delay
    f_start = p.tuning.frequency(code, vtune_preset) + frequency_offset_hz
    loop = Loop(p, code, vtune_preset, time=start,
                vco_phase=p.divide - f_start * (step_s - start),
                frequency_offset=frequency_offset_hz)

    count = int(math.floor(duration_s / period)) + 1
    references = numpy.arange(count) * period
    inputs = references - p.reference_delay
    dividers = []
    k = 0
    for _ in range(4 * count + 10):
        if k >= count and len(dividers) >= count:
            break
        edge = loop.next_divider_edge()
        if k < count and inputs[k] <= edge:
            loop.reference_edge(inputs[k])
            k += 1
        else:
            loop.divider_edge(edge)
            dividers.append(edge)
    else:
        raise ModelError("phase step ran out of events")
    return StepResponse(references, references - numpy.array(dividers[:count]))


# Ten cycles from a running loop's state
def ten_cycles(parameters, code, nodes, first_error_s, frequency_offset_hz, static_phase_s,
               lead_s, first_delay_s=0.0, cycles=10, settle_s=3e-6):
    """Errors of the transistor loop's ten-cycle run, predicted from its own
    state: the filter nodes (pump output, R2-C1 junction and the port's C3)
    as the run has them lead_s before its first reference edge at the
    detector, the first divider edge first_error_s after that edge, and the
    VCO frequency_offset_hz off its table. The divider's first edge after
    its release comes first_delay_s later than its later edges do, so the
    VCO phase behind that edge is first_delay_s ahead of it. The errors are
    the divider edge minus the reference edge, as the loop bench measures
    them.

    The transistor loop settles to static_phase_s and the model to an offset
    of its own (pump mismatch over the reset pulse), which a run of
    settle_s from zero error gives. The first edge is placed at the run's
    distance from static_phase_s, taken from the model's own offset, so that
    only the dynamics are compared.
    """
    p = parameters
    period = 1.0 / p.f_ref
    nodes = tuple(float(value) for value in nodes)
    if len(nodes) != 3:
        raise ModelError(f"{len(nodes)} filter nodes, need 3")
    for name, value in (("first error", first_error_s), ("static phase", static_phase_s),
                        ("frequency offset", frequency_offset_hz), ("lead", lead_s),
                        ("first delay", first_delay_s)) + \
            tuple(("filter node", value) for value in nodes):
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    if cycles < 2:
        raise ModelError(f"{cycles} cycles, need 2")
    if settle_s < 20 * period:
        raise ModelError(f"settling run of {settle_s} s is under 20 reference periods")

    settled = phase_step(p, code, nodes[2], 0.0, 0.0, settle_s)
    own = -float(numpy.mean(settled.error[-10:]))
    target = first_error_s - static_phase_s + own
    if not p.reference_delay < lead_s < period - target:
        raise ModelError(f"lead {lead_s} s does not fit before the first edges")

    # VCO phase at the start that puts the first divider edge on target
    f_start = p.tuning.frequency(code, nodes[2]) + frequency_offset_hz
    phase = p.divide - f_start * (target + lead_s)
    for _ in range(20):
        loop = Loop(p, code, nodes[2], time=-lead_s, vco_phase=phase,
                    frequency_offset=frequency_offset_hz)
        # Loop starts every node at one vtune; the run's own nodes differ.
        loop._x = nodes
        miss = loop.next_divider_edge() - target
        if abs(miss) < 1e-16:
            break
        phase += miss * f_start
    else:
        raise ModelError("first divider edge not placed")

    references = numpy.arange(cycles) * period
    inputs = references - p.reference_delay
    dividers = []
    k = 0
    for _ in range(4 * cycles + 10):
        if k >= cycles and len(dividers) >= cycles:
            break
        edge = loop.next_divider_edge()
        if k < cycles and inputs[k] <= edge:
            loop.reference_edge(inputs[k])
            k += 1
        else:
            loop.divider_edge(edge)
            if not dividers:
                # the VCO ran on while the first edge was late
                loop._phase += first_delay_s * loop.frequency
            dividers.append(edge)
    else:
        raise ModelError("ten cycles ran out of events")
    errors = numpy.array(dividers[:cycles]) - references
    return StepResponse(references, errors - own + static_phase_s)


def ten_cycle_agreement(measured, predicted):
    """Largest difference between measured and predicted errors, in percent
    of the prediction's own correction (its first error less its last).

    A prediction that does not correct towards zero raises, because the
    percentage would then say nothing about the loop's gain.
    """
    measured = numpy.asarray(measured, dtype=float)
    predicted = numpy.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape:
        raise ModelError(f"measured {measured.shape} and predicted {predicted.shape} errors differ")
    if measured.size < 2:
        raise ModelError("need at least 2 cycles")
    if not (numpy.all(numpy.isfinite(measured)) and numpy.all(numpy.isfinite(predicted))):
        raise ModelError("errors hold NaN or inf")
    correction = predicted[0] - predicted[-1]
    if not numpy.sign(predicted[0]) * correction > 0.0:
        raise ModelError(f"prediction corrects {correction:.4g} s from {predicted[0]:.4g} s, "
                         "not towards zero")
    return float(100.0 * numpy.max(numpy.abs(measured - predicted)) / abs(correction))


def settling_time(response, band_s, final_s=None, tail=10):
    """Time from the first reference edge after which every error stays
    within band_s of its final value (the mean of the last tail errors
    unless given)."""
    time = numpy.asarray(response.time, dtype=float)
    error = numpy.asarray(response.error, dtype=float)
    if time.ndim != 1 or time.shape != error.shape or time.size < tail + 1:
        raise ModelError(f"response needs more than {tail} cycles of matching time and error")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(error))):
        raise ModelError("response holds NaN or inf")
    if not band_s > 0.0:
        raise ModelError(f"band {band_s} s is not positive")
    final = float(numpy.mean(error[-tail:])) if final_s is None else float(final_s)

    outside = numpy.flatnonzero(numpy.abs(error - final) > band_s)
    if outside.size == 0:
        return 0.0
    if outside[-1] >= time.size - tail:
        raise ModelError(f"error is still outside {band_s:.3g} s of {final:.3g} s at the end")
    return float(time[outside[-1] + 1] - time[0])
