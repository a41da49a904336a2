import math
from pathlib import Path

import pytest
from scipy.integrate import quad

from douse import spec as specification
from douse.budget import build, integrator
from douse.budget.allocate import BudgetError
from douse.model.integrator import BOLTZMANN, remaining

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"

# Close to the first integrator's design at 1e-9 V2, and an underdamped pair with the zero near the pole
INT1_LIKE = dict(pole=4.0e6, zero=1.32e7, nondominant=1.45e7, beta=0.78, unity=7.25e6)
PEAKING = dict(pole=1.0e6, zero=3.0e6, nondominant=1.0e6, beta=0.5, unity=1.0e6)

# First integrator's settling: 0.3 V step, 0.05 % left after one phase of 1.913 us
STEP = 0.3
ERROR = 5e-4
WINDOW = 1.913e-6
LEAD = 0.7


@pytest.fixture(scope="module")
def allocation(tables):
    return build.setup(specification.load(SPEC), tables)


def design(allocation, name, noise):
    return integrator.design(allocation.stages[name], noise, allocation.temp, allocation.plan.phase)


def integrated(pole, zero, nondominant, beta, unity):
    """One-sided integral of |beta H(j 2 pi f)|^2 in Hz, with f in units of the pole's frequency."""
    scale = pole / (2 * math.pi)

    def power(x):
        s = 2j * math.pi * scale * x
        return abs((1 + s / zero) / (1 + s / pole + s * s / (beta * unity * nondominant))) ** 2

    value, _ = quad(power, 0, math.inf, limit=400, epsrel=1e-10)
    return scale * value


# Noise bandwidth

@pytest.mark.parametrize("values", [INT1_LIKE, PEAKING], ids=["int1-like", "peaking"])
def test_noise_bandwidth_equals_the_integral(values):
    assert integrator.noise_bandwidth(**values) == pytest.approx(integrated(**values), rel=5e-3)


def test_noise_bandwidth_of_one_pole_is_a_quarter_of_the_pole():
    pole = 4.0e6
    found = integrator.noise_bandwidth(pole, 1e15 * pole, 1e15 * pole, 0.78, 7.25e6)
    assert found == pytest.approx(pole / 4, rel=5e-3)
    assert found == pytest.approx(math.pi / 2 * pole / (2 * math.pi), rel=5e-3)


@pytest.mark.parametrize("pole", [-4.0e6, 0.0, math.nan])
def test_noise_bandwidth_of_a_garbled_pole_fails(pole):
    with pytest.raises(BudgetError):
        integrator.noise_bandwidth(pole, 1.32e7, 1.45e7, 0.78, 7.25e6)


# Slew

@pytest.mark.parametrize("pole", [4.0e6, 6.0e6, 2.0e7])
def test_slew_needed_is_the_least_that_settles(pole):
    slew = integrator.slew_needed(STEP, pole, LEAD, WINDOW, ERROR)
    assert math.isfinite(slew)
    assert abs(remaining(STEP, pole, LEAD, slew, WINDOW)) <= ERROR * STEP
    assert abs(remaining(STEP, pole, LEAD, 0.99 * slew, WINDOW)) > ERROR * STEP


def test_slew_needed_at_the_least_pole():
    # Below this pole the linear tail alone leaves more than the error
    least = math.log(LEAD / ERROR) / WINDOW
    assert math.isfinite(integrator.slew_needed(STEP, 1.001 * least, LEAD, WINDOW, ERROR))
    assert math.isinf(integrator.slew_needed(STEP, 0.999 * least, LEAD, WINDOW, ERROR))
    assert math.isinf(integrator.slew_needed(STEP, 2.0e6, LEAD, WINDOW, ERROR))


def test_slew_needed_with_a_zero_below_the_pole():
    # A lead of -0.7 overshoots by as much as a lead of 0.7 falls short, so the pole that cannot settle the
    # one cannot settle the other
    least = math.log(LEAD / ERROR) / WINDOW
    assert math.isinf(integrator.slew_needed(STEP, 0.999 * least, -LEAD, WINDOW, ERROR))


def test_slew_needed_with_a_garbled_pole_fails():
    with pytest.raises(BudgetError):
        integrator.slew_needed(STEP, math.nan, LEAD, WINDOW, ERROR)


# Design

@pytest.mark.parametrize("noise", [0.0, -1e-9, math.nan, math.inf, "1e-9", True])
def test_design_of_a_garbled_noise_fails(allocation, noise):
    with pytest.raises(BudgetError):
        design(allocation, "int1", noise)


@pytest.mark.parametrize("name, noises", [("int1", [1e-9, 1e-8, 1e-7, 1e-6]), ("int2", [1e-8, 1e-7, 1e-6])])
def test_current_falls_as_noise_rises(allocation, name, noises):
    currents = [design(allocation, name, noise).current for noise in noises]
    assert all(later < earlier for earlier, later in zip(currents, currents[1:]))


def test_double_the_noise_halves_the_current(allocation):
    single, double = design(allocation, "int1", 1e-9), design(allocation, "int1", 2e-9)
    assert single.current / double.current == pytest.approx(2.0, rel=0.1)


@pytest.mark.parametrize("name, noise", [("int1", 1e-9), ("int1", 1e-7), ("int2", 1e-8)])
def test_design_pole(allocation, name, noise):
    found = design(allocation, name, noise)
    expected = found.beta * found.unity / (1 + found.beta * found.gm1 / found.gm3)
    assert found.pole == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name, noise", [("int1", 1e-9), ("int1", 1e-8), ("int2", 1e-8), ("int2", 1e-7)])
def test_ktc_and_sampled_noise_add_up_to_the_asked_noise(allocation, name, noise):
    found = design(allocation, name, noise)
    stage = allocation.stages[name]
    assert not {"cs floor", "cc floor"} & set(found.binding)
    kt = BOLTZMANN * (allocation.temp + 273.15)
    ktc = 4 * kt * (1 + stage.dac_share) / found.cs
    assert ktc == pytest.approx(found.ktc_v2, rel=1e-6)
    assert ktc + found.sampled_v2 + found.load_flicker_per_sample == pytest.approx(noise, rel=0.01)


@pytest.mark.parametrize("name, noise", [("int1", 1e-9), ("int2", 1e-8), ("int2", 1e-5)])
def test_sampled_noise_carries_the_spread(allocation, name, noise):
    found = design(allocation, name, noise)
    stage = allocation.stages[name]
    spread = 1 + (found.cp + stage.dac_share * found.cs) / found.cs
    assert found.sampled_v2 == pytest.approx(found.white_density * found.noise_bandwidth * spread ** 2, rel=1e-9)

    # Bandwidth of the design's own pole, zero gm3/Cc and non-dominant pole
    bandwidth = integrator.noise_bandwidth(found.pole, found.gm3 / found.cc, stage.nondominant_noise * found.unity,
                                           found.beta, found.unity)
    assert found.noise_bandwidth == pytest.approx(bandwidth, rel=1e-9)

    # Cp includes the gate of the input pair at the width the design reports
    cp = stage.cp_fixed + stage.cp_per_cs * found.cs + stage.input.cgg_per_um * found.input_width
    assert found.cp == pytest.approx(cp, rel=1e-3)


def test_cs_floor_binds_only_at_large_noise(allocation):
    stage = allocation.stages["int2"]
    large, small = design(allocation, "int2", 1e-5), design(allocation, "int2", 1e-8)
    assert "cs floor" in large.binding
    assert large.cs == pytest.approx(stage.cs_min, rel=1e-12)
    assert "cs floor" not in small.binding
    assert small.cs > stage.cs_min


# Slopes

def test_slopes_of_an_inverse_curve_are_minus_one():
    noises = [1e-10, 3e-10, 1e-9, 7e-9, 1e-7]
    found = integrator.slopes([(noise, 2.5e-15 / noise) for noise in noises])
    assert len(found) == len(noises) - 1
    assert all(value == pytest.approx(-1.0, abs=1e-12) for value in found)


@pytest.mark.parametrize("curve", [[(1e-9, 1e-6), (2e-9, 0.0)], [(1e-9, 1e-6), (-2e-9, 5e-7)], [(1e-9, 1e-6)]],
                         ids=["zero current", "negative noise", "one point"])
def test_slopes_of_a_garbled_curve_fail(curve):
    with pytest.raises(BudgetError):
        integrator.slopes(curve)
