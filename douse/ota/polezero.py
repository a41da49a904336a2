"""Pole-zero model of dsm2's two-stage OTA, from sympy nodal equations of its differential and common-mode half
circuits, with Cc returned to the source of M3 (modified cascode) or to the source of M2 (plain cascode)."""

import cmath
import functools
import math
import numbers
from dataclasses import dataclass, fields

import numpy as np
import sympy as sp
from scipy.optimize import brentq

from douse.ota.errors import OtaError

FORMS = ("modified", "plain")
LOOPS = ("output on M6", "first stage on M7", "first stage on M4", "output on M4")

# Fields of Half
POSITIVE = {"gm1", "gm2", "gm3", "gm4", "gm5", "gm6", "gm7", "cc"}
DIFFERENTIAL = ("gm1", "gds1", "gm2", "gmb2", "gds2", "gm3", "gmb3", "gds3", "gds4", "gds7", "gm5", "gds5", "gds6",
                "c1", "co1", "cy", "cgd5", "cout", "cc")
COMMON = ("gm1", "gds1", "gm2", "gmb2", "gds2", "gm3", "gmb3", "gds3", "gds4", "gds7", "gm5", "gds5", "gds6",
          "gm4", "gm6", "gm7", "gds0")

# Margin grid of phases()
GRID_DECADES = (0, 10)
GRID_PER_DECADE = 100
GRID_LEAST_PER_DECADE = 40

# A pole is real when its imaginary part is below this share of its magnitude
REAL_SHARE = 1e-6

# Phase window at the grid's first point: a negative-feedback loop near DC, or just above a dominant pole
START_PHASE_DEG = (-120.0, 30.0)


@dataclass(frozen=True)
class Half:
    """Small-signal figures of one half of the OTA in SI units (S, F).

    M4 and M7 are series stacks and count as one device each, and gds0 is the output conductance of the whole
    tail device.
    """

    gm1: float
    gds1: float
    gm2: float
    gmb2: float
    gds2: float
    gm3: float
    gmb3: float
    gds3: float
    gds4: float
    gds7: float
    gm5: float
    gds5: float
    gds6: float
    c1: float
    co1: float
    cy: float
    cgd5: float
    cout: float
    cc: float
    gm4: float
    gm6: float
    gds0: float
    gm7: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise OtaError(f"{item.name} must be a finite number, not {value!r}")
            if item.name in POSITIVE and not value > 0:
                raise OtaError(f"{item.name} must be above 0, not {value!r}")
            if value < 0:
                raise OtaError(f"{item.name} must be at least 0, not {value!r}")
            object.__setattr__(self, item.name, float(value))

    @classmethod
    def from_dict(cls, values):
        names = [item.name for item in fields(cls)]
        if missing := [name for name in names if name not in values]:
            raise OtaError(f"the half circuit has no {', '.join(missing)}")
        if extra := sorted(set(values) - set(names)):
            raise OtaError(f"the half circuit has no field {', '.join(extra)}")
        return cls(**values)


@dataclass(frozen=True)
class PoleZero:
    poles: np.ndarray
    zeros: np.ndarray
    gain: float


@dataclass(frozen=True)
class Pair:
    """The non-dominant pair, its natural frequency in Hz, and whether it is complex."""

    poles: tuple
    natural_hz: float
    complex: bool


@dataclass(frozen=True)
class Crossing:
    hz: float
    margin: float


@dataclass(frozen=True)
class Margins:
    """Phase margin (deg) at every unity crossing and the least of them, gain margin (dB) at every -180 deg crossing
    and the least of them with its frequency (None where the phase never reaches -180 deg)."""

    crossings: tuple
    smallest: float
    gain_crossings: tuple
    gain_margin: float | None
    gain_hz: float | None


@dataclass(frozen=True)
class ClosedLoop:
    poles: np.ndarray
    dominant: float


@dataclass(frozen=True)
class Phase:
    """Margins of one clock phase, with its closed-loop dominant pole (rad/s) and open-loop pair."""

    beta: float
    load: float
    smallest: float
    crossings: tuple
    gain_margin: float | None
    unity_hz: float
    dominant: float
    pair: Pair


def _form(form):
    if form not in FORMS:
        raise OtaError(f"no OTA form {form!r}; the model has {', '.join(FORMS)}")
    return form


def _number(name, value, low=0.0, high=math.inf, closed=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise OtaError(f"{name} must be a finite number, not {value!r}")
    if not (low <= value if closed else low < value) or not value <= high:
        bound = f"at least {low:g}" if closed else f"above {low:g}"
        raise OtaError(f"{name} must be {bound}" + (f" and at most {high:g}" if high < math.inf else "")
                       + f", not {value!r}")
    return float(value)


def _half(half):
    if not isinstance(half, Half):
        raise OtaError(f"a half circuit is a Half, not {type(half).__name__}")
    return half


# Differential half circuit

@functools.cache
def _differential(form):
    """Lambdified coefficients (numerator, denominator) of A(s) in s, highest power first."""
    g = {name: sp.Symbol(name, positive=True) for name in (*DIFFERENTIAL, "load")}
    s = sp.Symbol("s")
    vx, vo1, vy, vout = sp.symbols("vx vo1 vy vout")
    vin = sp.Symbol("vin")

    # Branch currents: M1 into x, M2 from x to o1, M3 from o1 to y, M5 from out to ground, Cc into out
    i1 = -g["gm1"] * vin
    i2 = (g["gm2"] + g["gmb2"]) * vx + g["gds2"] * (vx - vo1)
    i3 = -(g["gm3"] + g["gmb3"]) * vy + g["gds3"] * (vo1 - vy)
    i5 = g["gm5"] * vo1
    icc = s * g["cc"] * ((vy if form == "modified" else vx) - vout)

    # KCL, currents leaving each node
    node_x = -i1 + g["gds1"] * vx + s * g["c1"] * vx + i2
    node_o1 = -i2 + i3 + g["gds7"] * vo1 + s * g["co1"] * vo1 + s * g["cgd5"] * (vo1 - vout)
    node_y = -i3 + g["gds4"] * vy + s * g["cy"] * vy
    node_out = i5 + (g["gds5"] + g["gds6"]) * vout + s * (g["cout"] + g["load"]) * vout \
        + s * g["cgd5"] * (vout - vo1) - icc
    if form == "modified":
        node_y += icc
    else:
        node_x += icc

    unknowns = [vx, vo1, vy, vout]
    matrix, rhs = sp.linear_eq_to_matrix([node_x, node_o1, node_y, node_out], unknowns)
    replaced = matrix.copy()
    replaced[:, 3] = rhs
    # Cramer's rule for vout at vin = 1
    numerator = sp.Poly(sp.expand(replaced.det(method="berkowitz").subs(vin, 1)), s)
    denominator = sp.Poly(sp.expand(matrix.det(method="berkowitz")), s)

    arguments = [g[name] for name in (*DIFFERENTIAL, "load")]
    return sp.lambdify(arguments, [numerator.all_coeffs(), denominator.all_coeffs()], "math", cse=True)


def transfer(half, form, load):
    """Numerator and denominator of A(s) = vout/vin, highest power first, with a monic denominator.

    The input stage and the second stage each invert, so the gain from the gate of M1 to its own side's output is
    positive at DC. We take A as that gain, not its negative, to keep A(0) > 0.
    """
    half = _half(half)
    load = _number("the load", load, closed=True)
    numerator, denominator = _differential(_form(form))(*[getattr(half, name) for name in DIFFERENTIAL], load)
    numerator = np.trim_zeros(np.array(numerator, dtype=float), "f")
    denominator = np.trim_zeros(np.array(denominator, dtype=float), "f")
    if not denominator.size or not numerator.size:
        raise OtaError(f"the {form} half circuit has no transfer with these values")
    lead = denominator[0]
    return numerator / lead, denominator / lead


def _roots(coefficients, scale):
    """Roots of a polynomial in s, found in s / scale to keep the companion matrix balanced."""
    order = len(coefficients) - 1
    scaled = np.asarray(coefficients, dtype=float) * scale ** np.arange(order, -1, -1, dtype=float)
    scaled = scaled / np.max(np.abs(scaled))
    return np.roots(scaled).astype(complex) * scale


def _scale(half):
    return half.gm1 / half.cc


def poles_zeros(half, form, load):
    """Poles and zeros in rad/s and the DC gain in V/V (inf where no conductance reaches ground)."""
    numerator, denominator = transfer(half, form, load)
    scale = _scale(half)
    gain = numerator[-1] / denominator[-1] if denominator[-1] != 0 else math.inf
    return PoleZero(_roots(denominator, scale), _roots(numerator, scale), float(gain))


def pair(poles):
    """The non-dominant pair: the complex pair of least magnitude once the dominant pole is set aside, else the two
    real poles of least magnitude."""
    try:
        values = np.asarray(poles, dtype=complex).ravel()
    except (TypeError, ValueError):
        raise OtaError(f"poles must be complex numbers, not {poles!r}") from None
    if values.size < 3:
        raise OtaError(f"a pole pair needs at least three poles, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise OtaError(f"every pole must be finite, not {values.tolist()}")

    real = np.abs(values.imag) <= REAL_SHARE * np.abs(values)
    least = int(np.argmin(np.abs(values)))
    if not real[least]:
        raise OtaError(f"the pole of least magnitude {values[least]} is complex, so no pole dominates")
    rest = np.delete(values, least)
    rest_real = np.delete(real, least)

    upper = [index for index in range(rest.size) if not rest_real[index] and rest[index].imag > 0]
    lower = [index for index in range(rest.size) if not rest_real[index] and rest[index].imag < 0]
    if len(upper) != len(lower):
        raise OtaError(f"the complex poles {rest[~rest_real].tolist()} do not come in conjugate pairs")
    if upper:
        first = min(upper, key=lambda index: abs(rest[index]))
        second = min(lower, key=lambda index: abs(rest[index] - np.conj(rest[first])))
        chosen = (rest[second], rest[first])
    else:
        order = np.argsort(np.abs(rest), kind="stable")
        chosen = (rest[order[0]], rest[order[1]])
    natural = math.sqrt(abs(chosen[0] * chosen[1])) / (2 * math.pi)
    return Pair(tuple(complex(pole) for pole in chosen), natural, bool(upper))


def _frequencies(frequencies, least=2):
    try:
        values = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError):
        raise OtaError("frequencies must be numbers") from None
    if values.ndim != 1 or values.size < least:
        raise OtaError(f"frequencies must be a list of at least {least}, not shape {values.shape}")
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise OtaError("every frequency must be finite and above 0")
    if not np.all(np.diff(values) > 0):
        raise OtaError("frequencies must rise from point to point")
    return values


def loop_gain(half, form, beta, load, frequencies):
    """T(j 2 pi f) = beta A(j 2 pi f)."""
    beta = _number("beta", beta, high=1.0)
    numerator, denominator = transfer(half, form, load)
    s = 2j * np.pi * _frequencies(frequencies, least=1)
    return beta * np.polyval(numerator, s) / np.polyval(denominator, s)


def _crossings(level):
    """(index, share) of every interval where level changes sign, the share found by linear interpolation."""
    above = level >= 0
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        share = level[index] / (level[index] - level[index + 1])
        found.append((int(index), float(share)))
    return found


def _between(values, index, share):
    return values[index] + share * (values[index + 1] - values[index])


def margins(frequencies, loop, exact=None):
    """Phase margin at every unity crossing of |T|, the least of them, and the gain margin.

    Crossings are interpolated in log f between grid points. Where exact (a function of frequencies in Hz that
    gives T) is given, each crossing is found by root finding inside its grid interval instead.
    """
    frequencies = _frequencies(frequencies)
    try:
        values = np.asarray(loop, dtype=complex)
    except (TypeError, ValueError):
        raise OtaError("the loop must be complex numbers") from None
    if values.shape != frequencies.shape:
        raise OtaError(f"the loop has {values.size} points for {frequencies.size} frequencies")
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise OtaError("every loop value must be finite and non-zero")

    phase = np.degrees(np.unwrap(np.angle(values)))
    low, high = START_PHASE_DEG
    if not low <= phase[0] <= high:
        raise OtaError(f"the loop's phase at {frequencies[0]:g} Hz is {phase[0]:.1f} deg, outside {low:g} to "
                       f"{high:g} deg; the grid must start near DC of a negative-feedback loop")
    decibels = 20 * np.log10(np.abs(values))
    logs = np.log10(frequencies)

    def point(index, share, level):
        """(log f, phase in deg, dB) at a crossing of level inside interval index."""
        if exact is None:
            return tuple(_between(series, index, share) for series in (logs, phase, decibels))

        def sample(log):
            value = complex(np.asarray(exact(np.array([10 ** log])), dtype=complex).ravel()[0])
            angle = math.degrees(cmath.phase(value))
            # Nearest branch to the grid's unwrapped phase, which holds while the phase moves under 180 deg a step
            unwrapped = phase[index] + (angle - phase[index] + 180) % 360 - 180
            return unwrapped, 20 * math.log10(abs(value))

        try:
            log = brentq(lambda log: level(*sample(log)), logs[index], logs[index + 1], xtol=1e-12)
        except ValueError:
            raise OtaError(f"the exact loop does not cross where the grid does, between {frequencies[index]:g} Hz "
                           f"and {frequencies[index + 1]:g} Hz") from None
        return (log, *sample(log))

    crossings = []
    for index, share in _crossings(decibels):
        log, angle, _ = point(index, share, lambda angle, decibel: decibel)
        crossings.append(Crossing(float(10 ** log), float(180 + angle)))
    if not crossings:
        raise OtaError(f"|T| does not cross 1 between {frequencies[0]:g} Hz and {frequencies[-1]:g} Hz")

    gains = []
    for index, share in _crossings(phase + 180):
        log, _, decibel = point(index, share, lambda angle, decibel: angle + 180)
        gains.append(Crossing(float(10 ** log), -float(decibel)))
    least = min(gains, key=lambda crossing: crossing.margin, default=None)
    return Margins(tuple(crossings), min(crossing.margin for crossing in crossings), tuple(gains),
                   None if least is None else least.margin, None if least is None else least.hz)


def closed_loop(half, form, beta, load):
    """Roots of den + beta num in rad/s, and the real one of least magnitude."""
    beta = _number("beta", beta, high=1.0)
    numerator, denominator = transfer(half, form, load)
    characteristic = denominator.copy()
    characteristic[-numerator.size:] += beta * numerator
    poles = _roots(characteristic, _scale(half))
    real = np.abs(poles.imag) <= REAL_SHARE * np.abs(poles)
    if not real.any():
        raise OtaError(f"the {form} loop at beta = {beta:g} has no real closed-loop pole")
    candidates = poles[real].real
    return ClosedLoop(poles, float(candidates[np.argmin(np.abs(candidates))]))


def phases(half, form, integrate, hold, per_decade=GRID_PER_DECADE):
    """Margins of both clock phases, each given as (beta, load), on one grid from 1 Hz to 10 GHz. half is one Half,
    or {phase: Half} where the phases load the amplifier differently."""
    if isinstance(per_decade, bool) or not isinstance(per_decade, numbers.Integral) \
            or per_decade < GRID_LEAST_PER_DECADE:
        raise OtaError(f"the grid needs at least {GRID_LEAST_PER_DECADE} points a decade, not {per_decade!r}")
    low, high = GRID_DECADES
    grid = np.logspace(low, high, (high - low) * per_decade + 1)

    found = {}
    for name, setting in (("integrate", integrate), ("hold", hold)):
        try:
            beta, load = setting
        except (TypeError, ValueError):
            raise OtaError(f"the {name} phase is (beta, load), not {setting!r}") from None
        which = half[name] if isinstance(half, dict) else half
        try:
            result = margins(grid, loop_gain(which, form, beta, load, grid),
                             exact=lambda frequencies: loop_gain(which, form, beta, load, frequencies))
        except OtaError as error:
            raise OtaError(f"{name} phase: {error}") from None
        found[name] = Phase(float(beta), float(load), result.smallest, result.crossings, result.gain_margin,
                            result.crossings[0].hz, closed_loop(which, form, beta, load).dominant,
                            pair(poles_zeros(which, form, load).poles))
    return found


# Common-mode half circuit

@functools.cache
def _common():
    """Lambdified DC loop transmissions of LOOPS in terms of COMMON, k and a."""
    g = {name: sp.Symbol(name, positive=True) for name in COMMON}
    k, a = sp.symbols("k a", positive=True)
    vt, vx, vo1, vy, vout = sp.symbols("vt vx vo1 vy vout")
    vg4, vg6, vg7 = sp.symbols("vg4 vg6 vg7")

    # The inputs sit at their common mode, so M1 sees only its moving source. Its body effect is left out
    # because Half has no gmb1.
    i1 = g["gm1"] * vt + g["gds1"] * (vt - vx)
    i2 = (g["gm2"] + g["gmb2"]) * vx + g["gds2"] * (vx - vo1)
    i3 = -(g["gm3"] + g["gmb3"]) * vy + g["gds3"] * (vo1 - vy)
    i4 = g["gm4"] * vg4
    i6 = -g["gm6"] * vg6

    # KCL at DC, currents leaving each node, with half the tail's conductance in each half
    equations = [
        g["gds0"] / 2 * vt + i1,
        -i1 + i2,
        -i2 + i3 + g["gds7"] * vo1 + g["gm7"] * vg7,
        -i3 + i4 + g["gds4"] * vy,
        g["gm5"] * vo1 + (g["gds5"] + g["gds6"]) * vout - i6,
    ]
    matrix, rhs = sp.linear_eq_to_matrix(equations, [vt, vx, vo1, vy, vout])
    determinant = matrix.det(method="berkowitz")

    def solved(control, column):
        replaced = matrix.copy()
        replaced[:, column] = rhs.subs({gate: int(gate is control) for gate in (vg4, vg6, vg7)})
        return sp.cancel(replaced.det(method="berkowitz") / determinant)

    # Loop broken at the control gate with 1 V injected there
    transmissions = [k * solved(vg6, 4), a * solved(vg7, 2), a * solved(vg4, 2), k * solved(vg4, 4)]
    return sp.lambdify([*(g[name] for name in COMMON), k, a], transmissions, "math")


def common_mode_loops(half, k=1.0, a=1.0):
    """Signed DC loop transmission of each common-mode loop in LOOPS. A loop restores where it is below 0.

    k is the gain of the non-inverting output sense, a that of the first-stage sense amplifier.
    """
    half = _half(half)
    k = _number("k", k)
    a = _number("a", a)
    values = _common()(*[getattr(half, name) for name in COMMON], k, a)
    return dict(zip(LOOPS, (float(value) for value in values)))


def restores(t):
    return t < 0
