import math

import numpy as np
import pandas
import pytest

from douse.budget import allocate
from douse.budget.allocate import BudgetError


def inverse(cost):
    return lambda noise: cost / noise


def functions(costs):
    return [inverse(cost) for cost in costs]


def close(first, second, tolerance=0.01):
    return all(math.isclose(a, b, rel_tol=tolerance) for a, b in zip(first, second))


# Optimiser against the closed form

@pytest.mark.parametrize("costs, weights, total", [
    ([1.0, 2.0, 3.0], [1.0, 0.1, 0.01], 1e-3),
    ([1e-10, 7e-11, 1.4e-10], [0.03125, 4e-4, 9e-6], 6.4e-11),
    ([5.0, 5.0], [1.0, 1.0], 2.0)])
def test_optimiser_agrees_with_closed_form(costs, weights, total):
    closed = allocate.closed_form(costs, weights, total)
    found = allocate.optimise(functions(costs), weights, total)
    assert allocate.agreement(found, closed) < 0.01
    assert math.isclose(found.output_noise, total, rel_tol=1e-6)
    assert math.isclose(closed.output_noise, total, rel_tol=1e-12)


def test_closed_form_gives_cost_shares_equal_to_noise_shares():
    closed = allocate.closed_form([1.0, 4.0, 9.0], [1.0, 0.5, 0.1], 1.0)
    assert close(closed.cost_shares, closed.noise_shares, 1e-12)


# The largest weight or cost takes the largest share

@pytest.mark.parametrize("weights, largest", [([1.0, 1e-3], 0), ([1e-3, 1.0], 1), ([1e-3, 0.5, 1e-2], 1)])
def test_largest_weight_takes_largest_shares(weights, largest):
    costs = [1.0] * len(weights)
    for allocation in (allocate.closed_form(costs, weights, 1.0),
                       allocate.optimise(functions(costs), weights, 1.0)):
        assert int(np.argmax(allocation.noise_shares)) == largest
        assert int(np.argmax(allocation.cost_shares)) == largest


@pytest.mark.parametrize("costs, largest", [([100.0, 1.0], 0), ([1.0, 100.0], 1), ([1.0, 3.0, 2.0], 1)])
def test_largest_cost_takes_largest_shares(costs, largest):
    weights = [1.0] * len(costs)
    for allocation in (allocate.closed_form(costs, weights, 1.0),
                       allocate.optimise(functions(costs), weights, 1.0)):
        assert int(np.argmax(allocation.noise_shares)) == largest
        assert int(np.argmax(allocation.cost_shares)) == largest


def test_doubling_the_total_halves_every_cost():
    costs, weights = [1.0, 2.0, 3.0], [1.0, 0.1, 0.01]
    for allocate_with in (lambda total: allocate.closed_form(costs, weights, total),
                          lambda total: allocate.optimise(functions(costs), weights, total)):
        single, double = allocate_with(1e-3), allocate_with(2e-3)
        assert close(double.noise, [2 * value for value in single.noise])
        assert close(double.cost, [value / 2 for value in single.cost])


# Garbled input

GARBLED = [
    ("negative weight", [1.0, 1.0], [1.0, -0.1], 1.0),
    ("zero weight", [1.0, 1.0], [1.0, 0.0], 1.0),
    ("NaN weight", [1.0, 1.0], [1.0, math.nan], 1.0),
    ("infinite weight", [1.0, 1.0], [1.0, math.inf], 1.0),
    ("NaN cost", [1.0, math.nan], [1.0, 1.0], 1.0),
    ("wrong lengths", [1.0, 1.0, 1.0], [1.0, 1.0], 1.0),
    ("no integrators", [], [], 1.0),
    ("zero total", [1.0, 1.0], [1.0, 1.0], 0.0),
    ("negative total", [1.0, 1.0], [1.0, 1.0], -1.0),
    ("NaN total", [1.0, 1.0], [1.0, 1.0], math.nan),
    ("string total", [1.0, 1.0], [1.0, 1.0], "1.0"),
    ("boolean total", [1.0, 1.0], [1.0, 1.0], True),
    ("string weight", [1.0, 1.0], [1.0, "x"], 1.0),
]


@pytest.mark.parametrize("case, costs, weights, total", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_closed_form_fails(case, costs, weights, total):
    with pytest.raises(BudgetError):
        allocate.closed_form(costs, weights, total)


@pytest.mark.parametrize("case, costs, weights, total", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_optimise_fails(case, costs, weights, total):
    with pytest.raises(BudgetError):
        allocate.optimise(functions(costs), weights, total)


def test_optimise_with_an_infeasible_start_fails():
    with pytest.raises(BudgetError, match="feasible"):
        allocate.optimise([lambda noise: math.inf, inverse(1.0)], [1.0, 1.0], 1.0)


# Share curve

def test_share_curve_has_its_least_cost_at_the_closed_form_share():
    costs, weights, total = [1.0, 2.0, 3.0], [1.0, 0.1, 0.01], 1e-3
    closed = allocate.closed_form(costs, weights, total)
    optimum = closed.noise_shares[0]
    shares = np.linspace(optimum - 0.2, optimum + 0.1, 61)
    frame = allocate.share_curve(functions(costs), weights, total, shares)
    assert list(frame.columns) == ["share", "total_cost", "noise_1", "noise_2", "noise_3", "cost_1", "cost_2",
                                   "cost_3"]
    least = frame.loc[frame["total_cost"].idxmin()]
    assert abs(least["share"] - optimum) <= shares[1] - shares[0]
    assert math.isclose(frame["total_cost"].min(), closed.total_cost, rel_tol=1e-3)
    assert np.all(frame["total_cost"] >= closed.total_cost * (1 - 1e-6))

    # each row holds the total noise
    output = sum(weight * frame[f"noise_{index}"] for index, weight in enumerate(weights, 1))
    assert np.allclose(output, total, rtol=1e-6)


@pytest.mark.parametrize("costs", [[1.0, 4.0], [4.0, 1.0]])
def test_share_curve_of_two_integrators_gives_the_rest_to_the_second(costs):
    weights, total = [1.0, 0.25], 2.0
    frame = allocate.share_curve(functions(costs), weights, total, [0.25, 0.5, 0.75])
    assert np.allclose(frame["noise_1"], [0.5, 1.0, 1.5])
    assert np.allclose(frame["noise_2"], [6.0, 4.0, 2.0])
    expected = [costs[0] / first + costs[1] / second for first, second in zip(frame["noise_1"], frame["noise_2"])]
    assert np.allclose(frame["total_cost"], expected)


def test_share_curve_optimum_moves_with_the_first_cost():
    weights, total, shares = [1.0, 1.0], 1.0, np.linspace(0.05, 0.95, 91)
    cheap = allocate.share_curve(functions([1.0, 9.0]), weights, total, shares)
    dear = allocate.share_curve(functions([9.0, 1.0]), weights, total, shares)
    assert cheap.loc[cheap["total_cost"].idxmin(), "share"] == pytest.approx(0.25, abs=0.011)
    assert dear.loc[dear["total_cost"].idxmin(), "share"] == pytest.approx(0.75, abs=0.011)


@pytest.mark.parametrize("shares", [[1e-9, 0.5, 1 - 1e-9]])
def test_share_just_inside_the_limits_passes(shares):
    frame = allocate.share_curve(functions([1.0, 1.0]), [1.0, 1.0], 1.0, shares)
    assert len(frame) == 3


@pytest.mark.parametrize("shares", [[0.0, 0.5], [0.5, 1.0], [-1e-9], [1 + 1e-9], [], [math.nan], [[0.5]],
                                    ["half"]])
def test_share_outside_the_limits_or_garbled_fails(shares):
    with pytest.raises(BudgetError):
        allocate.share_curve(functions([1.0, 1.0]), [1.0, 1.0], 1.0, shares)


@pytest.mark.parametrize("case, costs, weights, total", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_share_curve_fails(case, costs, weights, total):
    with pytest.raises(BudgetError):
        allocate.share_curve(functions(costs), weights, total, [0.5])


def test_share_curve_of_one_integrator_fails():
    with pytest.raises(BudgetError, match="two or more"):
        allocate.share_curve(functions([1.0]), [1.0], 1.0, [0.5])


def test_share_curve_without_functions_fails():
    with pytest.raises(BudgetError, match="function"):
        allocate.share_curve([1.0, 2.0], [1.0, 1.0], 1.0, [0.5])


def test_share_curve_with_an_unreachable_cost_fails():
    with pytest.raises(BudgetError, match="costs"):
        allocate.share_curve([inverse(1.0), lambda noise: math.inf], [1.0, 1.0], 1.0, [0.5])


# Plot

@pytest.fixture
def curve():
    return allocate.share_curve(functions([1.0, 2.0, 3.0]), [1.0, 0.1, 0.01], 1e-3, np.linspace(0.5, 0.95, 10))


def test_plot_is_written(curve, tmp_path):
    path = allocate.plot_share(tmp_path / "share.png", curve, 0.8, "cost", "three integrators")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("optimum", [0.5, 0.95])
def test_plot_with_the_optimum_at_an_end_passes(curve, tmp_path, optimum):
    allocate.plot_share(tmp_path / "share.png", curve, optimum, "cost", "ends")


@pytest.mark.parametrize("optimum", [0.4999, 0.9501, math.nan, "0.8", None])
def test_plot_with_the_optimum_outside_the_curve_fails(curve, tmp_path, optimum):
    with pytest.raises(BudgetError, match="optimum"):
        allocate.plot_share(tmp_path / "share.png", curve, optimum, "cost", "outside")


@pytest.mark.parametrize("frame", [
    pandas.DataFrame({"share": [0.5, 0.6]}),
    pandas.DataFrame({"total_cost": [1.0, 2.0]}),
    pandas.DataFrame({"share": [0.5], "total_cost": [1.0]}),
    pandas.DataFrame({"share": [0.5, 0.6], "total_cost": [1.0, math.nan]}),
    pandas.DataFrame({"share": [0.5, 0.6], "total_cost": ["1.0", "x"]}),
    {"share": [0.5, 0.6], "total_cost": [1.0, 2.0]}])
def test_garbled_curve_fails_to_plot(frame, tmp_path):
    with pytest.raises(BudgetError):
        allocate.plot_share(tmp_path / "share.png", frame, 0.55, "cost", "garbled")
    assert not (tmp_path / "share.png").exists()
