import math
from dataclasses import asdict, replace

import numpy as np
import pytest

from douse.ota import polezero as pz
from douse.ota.errors import OtaError

MICRO = 1e-6
FEMTO = 1e-15
PICO = 1e-12

# Near the first integrator's OTA of [allocation.ota1], with gmb about 0.2 gm and gds about gm/100 (gm/300 for M4)
REALISTIC = dict(
    gm1=14 * MICRO, gds1=0.14 * MICRO, gm2=17 * MICRO, gmb2=3.4 * MICRO, gds2=0.17 * MICRO,
    gm3=25 * MICRO, gmb3=5 * MICRO, gds3=0.25 * MICRO, gds4=0.067 * MICRO, gds7=0.05 * MICRO,
    gm5=32 * MICRO, gds5=0.32 * MICRO, gds6=0.3 * MICRO,
    c1=60 * FEMTO, co1=40 * FEMTO, cy=50 * FEMTO, cgd5=3 * FEMTO, cout=30 * FEMTO, cc=1.9 * PICO,
    gm4=20 * MICRO, gm6=25 * MICRO, gds0=0.2 * MICRO, gm7=8 * MICRO,
)
LOAD = 2.2 * PICO
INTEGRATE = (0.77, 2.2 * PICO)
HOLD = (0.95, 1.1 * PICO)

PARASITICS = ("c1", "co1", "cy", "cgd5", "cout", "gds1", "gds2", "gds3", "gds4", "gds7", "gds5", "gds6")
SHRINK = 1e-6


@pytest.fixture(scope="module")
def realistic():
    return pz.Half(**REALISTIC)


@pytest.fixture(scope="module")
def limit():
    """Every parasitic at 1e-6 of its size and no body effect, since the zero sits at -(gm3 + gmb3)/cc.

    gm5 is raised tenfold, so gm5/CL lies some 20 times above wu even before the parasitics shrink. In the limit
    the pair sits near sqrt(gm3 gm5 / (co1 CL)) and leaves the loop anyway.
    """
    values = dict(REALISTIC, gmb2=0.0, gmb3=0.0, gm5=320 * MICRO)
    for name in PARASITICS:
        values[name] *= SHRINK
    return pz.Half(**values)


def unity(half):
    return half.gm1 / half.cc


# Independent check by admittance stamps

def stamped(half, form, load, s):
    x, o1, y, out = range(4)
    matrix = np.zeros((4, 4), dtype=complex)

    def admittance(a, b, value):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p is not None and q is not None:
                matrix[p, q] += sign * value

    def source(leaves, enters, plus, minus, gm):
        for node, sign in ((leaves, 1), (enters, -1)):
            if node is None:
                continue
            for control, weight in ((plus, 1), (minus, -1)):
                if control is not None:
                    matrix[node, control] += sign * weight * gm

    source(x, o1, x, None, half.gm2 + half.gmb2)
    source(o1, y, None, y, half.gm3 + half.gmb3)
    source(out, None, o1, None, half.gm5)
    admittance(x, None, half.gds1 + s * half.c1)
    admittance(x, o1, half.gds2)
    admittance(o1, y, half.gds3)
    admittance(y, None, half.gds4 + s * half.cy)
    admittance(o1, None, half.gds7 + s * half.co1)
    admittance(out, None, half.gds5 + half.gds6 + s * (half.cout + load))
    admittance(o1, out, s * half.cgd5)
    admittance(y if form == "modified" else x, out, s * half.cc)

    injected = np.zeros(4, dtype=complex)
    injected[x] = -half.gm1
    return np.linalg.solve(matrix, injected)[out]


@pytest.mark.parametrize("form", pz.FORMS)
def test_transfer_matches_stamped_nodes(realistic, form):
    numerator, denominator = pz.transfer(realistic, form, LOAD)
    assert denominator[0] == 1
    for hz in (10.0, 1e6, 2e7, 3e8):
        s = 2j * math.pi * hz
        expected = stamped(realistic, form, LOAD, s)
        assert np.polyval(numerator, s) / np.polyval(denominator, s) == pytest.approx(expected, rel=1e-9)


def test_dc_gain_positive_and_shared(realistic):
    gains = [pz.poles_zeros(realistic, form, LOAD).gain for form in pz.FORMS]
    assert gains[0] > 1000
    assert gains[0] == pytest.approx(gains[1], rel=1e-9)


# Limit without parasitics

def test_modified_zero_in_limit(limit):
    zeros = pz.poles_zeros(limit, "modified", LOAD).zeros
    left = zeros[zeros.real < 0]
    assert len(left) == 1
    assert left[0].real == pytest.approx(-limit.gm3 / limit.cc, rel=1e-3)
    assert abs(left[0].imag) == 0


def test_modified_zero_takes_body_effect(limit):
    half = replace(limit, gmb3=0.2 * limit.gm3)
    zeros = pz.poles_zeros(half, "modified", LOAD).zeros
    assert zeros[zeros.real < 0][0].real == pytest.approx(-(half.gm3 + half.gmb3) / half.cc, rel=1e-3)


@pytest.mark.parametrize("beta, load", [INTEGRATE, HOLD])
def test_modified_closed_loop_pole_in_limit(limit, beta, load):
    expected = beta * unity(limit) / (1 + beta * limit.gm1 / limit.gm3)
    assert pz.closed_loop(limit, "modified", beta, load).dominant == pytest.approx(-expected, rel=0.01)


def test_closed_loop_poles_are_roots(realistic):
    beta, load = INTEGRATE
    numerator, denominator = pz.transfer(realistic, "modified", load)
    found = pz.closed_loop(realistic, "modified", beta, load)
    assert found.poles.size == denominator.size - 1
    for pole in found.poles:
        value = np.polyval(denominator, pole) + beta * np.polyval(numerator, pole)
        scale = np.polyval(np.abs(denominator), abs(pole))
        assert abs(value) < 1e-9 * scale
    assert found.dominant < 0
    assert found.dominant == min((pole.real for pole in found.poles if pole.imag == 0), key=abs)


# Realistic case

def test_plain_pair_lies_below_modified(realistic):
    modified = pz.pair(pz.poles_zeros(realistic, "modified", LOAD).poles)
    plain = pz.pair(pz.poles_zeros(realistic, "plain", LOAD).poles)
    assert modified.complex and plain.complex
    assert plain.natural_hz < modified.natural_hz


def test_pair_follows_the_cascode_cc_returns_to(realistic):
    """The pair sits near sqrt(gm gm5 / (co1 CL)) with gm that of the cascode whose source takes Cc, so with M3
    biased like M2 the two forms' pairs meet."""
    matched = replace(realistic, gm3=realistic.gm2, gmb3=realistic.gmb2)
    modified = pz.pair(pz.poles_zeros(matched, "modified", LOAD).poles).natural_hz
    plain = pz.pair(pz.poles_zeros(matched, "plain", LOAD).poles).natural_hz
    assert modified == pytest.approx(plain, rel=0.02)

    before = pz.pair(pz.poles_zeros(realistic, "plain", LOAD).poles).natural_hz
    assert plain == pytest.approx(before, rel=0.02)


def test_plain_zeros_straddle_the_axis(realistic):
    zeros = pz.poles_zeros(realistic, "plain", LOAD).zeros
    assert np.all(zeros.imag == 0)
    assert (zeros.real > 0).sum() == 1
    assert (zeros.real < 0).sum() == 2


@pytest.mark.parametrize("form", pz.FORMS)
def test_phases(realistic, form):
    found = pz.phases(realistic, form, integrate=INTEGRATE, hold=HOLD)
    assert set(found) == {"integrate", "hold"}
    coarse = pz.phases(realistic, form, integrate=INTEGRATE, hold=HOLD, per_decade=40)
    for name, phase in found.items():
        assert phase.smallest == min(crossing.margin for crossing in phase.crossings)
        assert phase.unity_hz == phase.crossings[0].hz
        assert phase.pair == pz.pair(pz.poles_zeros(realistic, form, phase.load).poles)
        assert phase.dominant == pz.closed_loop(realistic, form, phase.beta, phase.load).dominant
        assert coarse[name].smallest == pytest.approx(phase.smallest, abs=1e-6)
        assert len(coarse[name].crossings) == len(phase.crossings)


def test_phases_refuses_garbled_settings(realistic):
    with pytest.raises(OtaError, match="points a decade"):
        pz.phases(realistic, "modified", INTEGRATE, HOLD, per_decade=39)
    with pytest.raises(OtaError, match="hold"):
        pz.phases(realistic, "modified", INTEGRATE, (0.95,))
    with pytest.raises(OtaError, match="beta"):
        pz.phases(realistic, "modified", (1.2, LOAD), HOLD)
    with pytest.raises(OtaError, match="beta"):
        pz.phases(realistic, "modified", (0.0, LOAD), HOLD)
    with pytest.raises(OtaError, match="load"):
        pz.phases(realistic, "modified", (0.77, -1e-12), HOLD)


def test_beta_and_load_limits(realistic):
    assert pz.closed_loop(realistic, "modified", 1.0, 0.0).dominant < 0
    with pytest.raises(OtaError, match="beta"):
        pz.closed_loop(realistic, "modified", 1.0 + 1e-9, LOAD)
    with pytest.raises(OtaError, match="load"):
        pz.transfer(realistic, "modified", -1e-18)


# Margins, on loops built from rational functions

GRID = np.logspace(0, 10, 1001)
WU = 2 * math.pi * 1e6


def rational(numerator, denominator, frequencies=GRID):
    s = 2j * math.pi * np.asarray(frequencies)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def one_pole(gain, p2, frequencies=GRID):
    """gain / (s (1 + s/p2))"""
    return rational([gain], [1 / p2, 1, 0], frequencies)


def test_margin_with_pole_at_unity():
    # Exact for wu / (s (1 + s/wu)): the crossing lies at 0.786 wu, not at wu
    crossing = math.sqrt((math.sqrt(5) - 1) / 2)
    found = pz.margins(GRID, one_pole(WU, WU))
    assert len(found.crossings) == 1
    assert found.smallest == pytest.approx(90 - math.degrees(math.atan(crossing)), abs=0.5)
    assert found.crossings[0].hz == pytest.approx(crossing * 1e6, rel=1e-3)


def test_margin_with_pole_at_twice_unity():
    crossing = math.sqrt(2 * (math.sqrt(2) - 1))
    found = pz.margins(GRID, one_pole(WU, 2 * WU))
    assert found.smallest == pytest.approx(90 - math.degrees(math.atan(crossing / 2)), abs=0.5)


@pytest.mark.parametrize("ratio, margin", [(1.0, 45.0), (0.5, 63.435)])
def test_margin_at_known_value(ratio, margin):
    # The gain puts the crossing at ratio p2
    p2 = 2 * math.pi * 3e6
    crossing = ratio * p2
    found = pz.margins(GRID, one_pole(crossing * math.hypot(1, ratio), p2))
    assert found.smallest == pytest.approx(margin, abs=0.5)
    assert found.crossings[0].hz == pytest.approx(crossing / (2 * math.pi), rel=1e-3)


def peaking():
    """wu/s with a light pair at 4 wu: the peak crosses unity twice more, the last time unstable."""
    natural, damping = 4 * WU, 0.05
    return rational([WU * natural ** 2], [1, 2 * damping * natural, natural ** 2, 0])


def recovering():
    """wu/s (1 + s/p) with wu at 10 kHz and p = wu/10, then three zeros at 5 wu lift it above unity again until two
    poles at 2e4 wu bring it down. The rise has the phase of its slope, so its crossing reads well over 180 deg."""
    unity = 2 * math.pi * 1e4
    zero, pole = 5 * unity, 2e4 * unity
    numerator = unity * np.poly1d([1 / zero, 1]) ** 3
    denominator = np.poly1d([10 / unity, 1, 0]) * np.poly1d([1 / pole, 1]) ** 2
    return rational(numerator.coeffs, denominator.coeffs)


def test_least_margin_last():
    found = pz.margins(GRID, peaking())
    margins = [crossing.margin for crossing in found.crossings]
    assert len(margins) == 3
    assert margins[0] > 80
    assert margins[-1] < 0
    assert found.smallest == margins[-1]


def test_least_margin_first():
    found = pz.margins(GRID, recovering())
    margins = [crossing.margin for crossing in found.crossings]
    assert len(margins) == 3
    assert margins[0] < 40
    assert min(margins[1:]) > margins[0] + 50
    assert found.smallest == margins[0]


def test_two_crossings_in_both_orders():
    # The grid ends inside the peak, or starts after the first crossing of the recovering loop
    inside = GRID <= 3.6e6
    found = pz.margins(GRID[inside], peaking()[inside])
    assert len(found.crossings) == 2
    assert found.smallest == found.crossings[1].margin < found.crossings[0].margin

    found = pz.margins(GRID[:801], recovering()[:801])
    assert len(found.crossings) == 2
    assert found.smallest == found.crossings[0].margin < found.crossings[1].margin


def test_gain_margin():
    # wu / (s (1 + s/p)^2) reaches -180 deg at p, where |T| = wu / (2 p)
    p = 4 * WU
    loop = rational([WU], np.polymul([1, 0], np.polymul([1 / p, 1], [1 / p, 1])))
    found = pz.margins(GRID, loop)
    assert found.gain_margin == pytest.approx(20 * math.log10(8), abs=0.05)
    assert found.gain_hz == pytest.approx(p / (2 * math.pi), rel=1e-3)


def resonances(first, last):
    """wu/s at 2 MHz with a pair at 10 MHz (damping first), a pair of zeros at 20 MHz (0.3) and a pair at 30 MHz
    (damping last): the phase crosses -180 deg down, up and down again."""
    unit = 2 * math.pi * 1e6

    def quadratic(natural, damping):
        return [1 / (natural * unit) ** 2, 2 * damping / (natural * unit), 1.0]

    numerator = np.polymul([2 * unit], quadratic(20, 0.3))
    denominator = np.polymul(np.polymul([1, 0], quadratic(10, first)), quadratic(30, last))
    return rational(numerator, denominator)


@pytest.mark.parametrize("first, last, chosen", [(0.25, 0.08, 0), (0.4, 0.03, 2)])
def test_gain_margin_takes_the_least(first, last, chosen):
    found = pz.margins(GRID, resonances(first, last))
    gains = [crossing.margin for crossing in found.gain_crossings]
    assert len(gains) == 3
    assert len(set(np.round(gains, 1))) == 3
    assert found.gain_margin == min(gains) == gains[chosen]
    assert found.gain_hz == found.gain_crossings[chosen].hz


def test_negative_gain_margin_above_unity():
    found = pz.margins(GRID, peaking())
    assert found.gain_margin == pytest.approx(-20 * math.log10(2.5), abs=0.3)
    assert found.gain_hz == pytest.approx(4e6, rel=0.01)


def test_no_gain_margin_without_minus_180():
    assert pz.margins(GRID, one_pole(WU, WU)).gain_margin is None
    assert pz.margins(GRID, recovering()).gain_margin is None


def test_margins_without_crossing_fail():
    with pytest.raises(OtaError, match="does not cross"):
        pz.margins(GRID, rational([0.5], [1 / WU, 1]))
    with pytest.raises(OtaError, match="does not cross"):
        pz.margins(GRID[:300], one_pole(WU, WU, GRID[:300]))


def test_margins_refuse_garbled_input():
    loop = one_pole(WU, WU)
    spoiled = loop.copy()
    spoiled[500] = np.nan
    with pytest.raises(OtaError, match="finite"):
        pz.margins(GRID, spoiled)
    grid = GRID.copy()
    grid[10] = np.nan
    with pytest.raises(OtaError, match="finite"):
        pz.margins(grid, loop)
    with pytest.raises(OtaError, match="rise"):
        pz.margins(GRID[::-1], loop[::-1])
    with pytest.raises(OtaError, match="rise"):
        pz.margins(np.r_[GRID[:10], GRID[9:]], np.r_[loop[:10], loop[9:]])
    with pytest.raises(OtaError, match="points"):
        pz.margins(GRID, loop[:-1])
    with pytest.raises(OtaError, match="at least 2"):
        pz.margins(GRID[:1], loop[:1])
    with pytest.raises(OtaError, match="above 0"):
        pz.margins(np.r_[0.0, GRID[1:]], loop)


def test_margins_refuse_positive_feedback():
    with pytest.raises(OtaError, match="near DC"):
        pz.margins(GRID, -one_pole(WU, WU))
    with pytest.raises(OtaError, match="near DC"):
        pz.margins(GRID, rational([-1e4], [1 / (2 * math.pi * 100), 1]))


@pytest.mark.parametrize("turn", [-29, 119])
def test_margins_start_just_inside(turn):
    # wu / (s (1 + s/wu)) starts at -90 deg, and the turn moves the whole loop
    found = pz.margins(GRID, one_pole(WU, WU) * np.exp(1j * math.radians(turn)))
    assert found.smallest == pytest.approx(90 - math.degrees(math.atan(0.78615)) + turn, abs=0.5)


@pytest.mark.parametrize("turn", [-31, 121])
def test_margins_start_just_outside(turn):
    with pytest.raises(OtaError, match="outside"):
        pz.margins(GRID, one_pole(WU, WU) * np.exp(1j * math.radians(turn)))


def test_exact_crossings_on_a_coarse_grid():
    grid = np.logspace(0, 10, 41)
    crossing = math.sqrt((math.sqrt(5) - 1) / 2)
    found = pz.margins(grid, one_pole(WU, WU, grid), exact=lambda frequencies: one_pole(WU, WU, frequencies))
    assert found.smallest == pytest.approx(90 - math.degrees(math.atan(crossing)), abs=1e-6)
    assert found.crossings[0].hz == pytest.approx(crossing * 1e6, rel=1e-9)

    p = 4 * WU
    loop = [WU], np.polymul([1, 0], np.polymul([1 / p, 1], [1 / p, 1]))
    found = pz.margins(grid, rational(*loop, grid), exact=lambda frequencies: rational(*loop, frequencies))
    assert found.gain_margin == pytest.approx(20 * math.log10(8), abs=1e-6)


def test_exact_loop_that_disagrees_fails():
    with pytest.raises(OtaError, match="exact loop"):
        pz.margins(GRID, one_pole(WU, WU), exact=lambda frequencies: one_pole(3 * WU, WU, frequencies))


# Pole pair

COMPLEX = [-1e3, -5e6 + 8e6j, -5e6 - 8e6j, -2e7 + 3e7j, -2e7 - 3e7j, -1e8]


@pytest.mark.parametrize("poles", [COMPLEX, COMPLEX[::-1], [COMPLEX[i] for i in (4, 1, 5, 0, 3, 2)]])
def test_pair_takes_least_complex_pair(poles):
    found = pz.pair(poles)
    assert found.complex
    assert sorted(found.poles, key=lambda pole: pole.imag) == [-5e6 - 8e6j, -5e6 + 8e6j]
    assert found.natural_hz == pytest.approx(math.hypot(5e6, 8e6) / (2 * math.pi))


def test_pair_prefers_complex_over_lower_real():
    found = pz.pair([-1e3, -1e6, -5e6 + 8e6j, -5e6 - 8e6j])
    assert found.complex
    assert found.natural_hz == pytest.approx(math.hypot(5e6, 8e6) / (2 * math.pi))


@pytest.mark.parametrize("poles", [[-1e3, -3e7, -1e7, -2e8], [-2e8, -1e7, -3e7, -1e3]])
def test_pair_of_real_poles(poles):
    found = pz.pair(poles)
    assert not found.complex
    assert found.poles == (-1e7, -3e7)
    assert found.natural_hz == pytest.approx(math.sqrt(3e14) / (2 * math.pi))


def test_pair_refuses_garbled_poles():
    with pytest.raises(OtaError, match="three"):
        pz.pair([-1e3, -1e7])
    with pytest.raises(OtaError, match="no pole dominates"):
        pz.pair([-1e3 + 1e3j, -1e3 - 1e3j, -1e7])
    with pytest.raises(OtaError, match="conjugate"):
        pz.pair([-1e3, -5e6 + 8e6j, -1e7])
    with pytest.raises(OtaError, match="finite"):
        pz.pair([-1e3, np.nan, -1e7])
    with pytest.raises(OtaError, match="complex numbers"):
        pz.pair([-1e3, "pole", -1e7])


# Common-mode loops

OTHER = dict(REALISTIC, gm1=40 * MICRO, gds1=1 * MICRO, gm2=60 * MICRO, gmb2=9 * MICRO, gds2=2 * MICRO,
             gm3=45 * MICRO, gmb3=10 * MICRO, gds3=1.5 * MICRO, gds4=0.4 * MICRO, gds7=3 * MICRO, gm5=200 * MICRO,
             gds5=4 * MICRO, gds6=6 * MICRO, gm4=70 * MICRO, gm6=150 * MICRO, gds0=5 * MICRO,
             gm7=30 * MICRO)


@pytest.mark.parametrize("values, k, a", [(REALISTIC, 1.0, 1.0), (OTHER, 0.4, 12.0)])
def test_common_mode_signs(values, k, a):
    found = pz.common_mode_loops(pz.Half(**values), k=k, a=a)
    assert list(found) == list(pz.LOOPS)
    assert found["output on M6"] < 0 and pz.restores(found["output on M6"])
    assert found["first stage on M7"] < 0 and pz.restores(found["first stage on M7"])
    assert found["first stage on M4"] < 0 and pz.restores(found["first stage on M4"])
    assert found["output on M4"] > 0 and not pz.restores(found["output on M4"])


def test_common_mode_output_loop_value(realistic):
    found = pz.common_mode_loops(realistic, k=0.5)
    expected = -0.5 * realistic.gm6 / (realistic.gds5 + realistic.gds6)
    assert found["output on M6"] == pytest.approx(expected, rel=1e-12)


def test_common_mode_refuses_garbled_gains(realistic):
    for k, a in ((0.0, 1.0), (1.0, -2.0), (math.nan, 1.0), (1.0, "a")):
        with pytest.raises(OtaError):
            pz.common_mode_loops(realistic, k=k, a=a)


# Garbled half circuits and forms

@pytest.mark.parametrize("name, value, message", [
    ("gm1", math.nan, "finite"),
    ("cc", math.inf, "finite"),
    ("gm3", -25e-6, "above 0"),
    ("gm5", 0.0, "above 0"),
    ("cc", 0.0, "above 0"),
    ("gds4", -1e-9, "at least 0"),
    ("c1", -1e-15, "at least 0"),
    ("gmb2", True, "finite"),
    ("co1", "40f", "finite"),
])
def test_half_refuses_garbled_values(name, value, message):
    with pytest.raises(OtaError, match=message):
        pz.Half(**dict(REALISTIC, **{name: value}))


def test_half_accepts_zero_parasitics():
    half = pz.Half(**dict(REALISTIC, c1=0.0, gds7=0))
    assert half.c1 == 0.0 and isinstance(half.gds7, float)


def test_half_refuses_missing_or_extra_fields():
    missing = {name: value for name, value in REALISTIC.items() if name != "gds0"}
    with pytest.raises(TypeError):
        pz.Half(**missing)
    with pytest.raises(OtaError, match="gds0"):
        pz.Half.from_dict(missing)
    with pytest.raises(OtaError, match="gmb1"):
        pz.Half.from_dict(dict(REALISTIC, gmb1=1e-6))
    assert asdict(pz.Half.from_dict(REALISTIC)) == REALISTIC


def test_unknown_form_fails(realistic):
    for call in (lambda: pz.transfer(realistic, "folded", LOAD),
                 lambda: pz.poles_zeros(realistic, "Modified", LOAD),
                 lambda: pz.closed_loop(realistic, "plain ", 0.9, LOAD),
                 lambda: pz.loop_gain(realistic, None, 0.9, LOAD, GRID),
                 lambda: pz.phases(realistic, "telescopic", INTEGRATE, HOLD)):
        with pytest.raises(OtaError, match="no OTA form"):
            call()


def test_model_refuses_a_stranger(realistic):
    with pytest.raises(OtaError, match="Half"):
        pz.transfer(asdict(realistic), "modified", LOAD)
