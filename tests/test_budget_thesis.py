import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from douse import spec as specification
from douse.budget import thesis as model
from douse.budget import weights
from douse.budget.allocate import BudgetError
from douse.model import cascade as cascade_model
from douse.model.integrator import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "thesis.toml"
CASCADE = ROOT / "tests" / "cases" / "cascade.toml"
SPEC = ROOT / "specs" / "dsm2.toml"
OSR = 32


def record(**changes):
    table = tomllib.loads(CASE.read_text())["budget"]["thesis"]
    table.update(changes)
    return table


def cascade_record(**changes):
    table = tomllib.loads(CASCADE.read_text())["model"]["cascade"]
    table.update(changes)
    return table


@pytest.fixture(scope="module")
def thesis():
    return model.Thesis.from_record(record())


@pytest.fixture(scope="module")
def cascade():
    return cascade_model.Cascade.from_record(cascade_record())


@pytest.fixture(scope="module")
def result(thesis, cascade):
    return model.optimise(thesis, cascade)


# Integrator level

NOISES = [1e-9, 1.3e-8, 6e-8]


@pytest.mark.parametrize("index", range(3))
@pytest.mark.parametrize("noise", NOISES)
def test_numerical_least_power_agrees_with_closed_form(thesis, index, noise):
    integrator = thesis.integrators[index]
    found, closed = integrator.least_power(noise), integrator.closed_form(noise)
    for field in ("power", "cin", "cc", "id1", "id6"):
        assert math.isclose(getattr(found, field), getattr(closed, field), rel_tol=0.01), field
    assert math.isclose(closed.power, integrator.k_p * integrator.slew * integrator.vdd / noise, rel_tol=1e-12)


@pytest.mark.parametrize("index", range(3))
def test_designs_meet_their_noise(thesis, index):
    integrator = thesis.integrators[index]
    for design in (integrator.least_power(2e-9), integrator.closed_form(2e-9)):
        assert math.isclose(integrator.noise(design.cin, design.cc), 2e-9, rel_tol=1e-9)
        assert math.isclose(design.power, 2 * (design.id1 + design.id6) * integrator.vdd, rel_tol=1e-12)


@pytest.mark.parametrize("index", range(3))
def test_doubling_the_noise_halves_the_power(thesis, index):
    integrator = thesis.integrators[index]
    single, double = integrator.least_power(1e-9), integrator.least_power(2e-9)
    assert math.isclose(double.power, single.power / 2, rel_tol=0.01)


@pytest.mark.parametrize("index", range(3))
def test_neighbouring_designs_of_the_same_noise_cost_more(thesis, index):
    integrator = thesis.integrators[index]
    best = integrator.least_power(1e-9)
    sampling = integrator.noise(best.cin, math.inf)
    for scale in (0.97, 1.03):
        cin = best.cin / scale
        cc = integrator.thermal * integrator.opamp / (1e-9 - sampling * scale)
        assert integrator.power(cin, cc) > best.power


@pytest.mark.parametrize("first, second", [(1.0, 16.0), (16.0, 1.0)])
def test_capacitor_ratio_follows_the_noisy_devices_in_both_orders(thesis, first, second):
    base = thesis.integrators[0]
    one, two = (model.Integrator(base.alpha, base.b, n, base.gamma, base.b_par, base.slew, base.vdd,
                                 base.temperature) for n in (first, second))
    ratios = [design.cin / design.cc for design in (one.least_power(1e-9), two.least_power(1e-9))]
    assert math.isclose(ratios[0], one.k_in, rel_tol=0.01)
    assert math.isclose(ratios[1], two.k_in, rel_tol=0.01)
    # fewer noisy devices leave more of the noise to Cin, so Cin shrinks against Cc
    assert (ratios[0] > ratios[1]) == (first < second)


@pytest.mark.parametrize("noise", [0.0, -1e-9, math.nan, math.inf, "1e-9", True, None])
def test_least_power_of_garbled_noise_fails(thesis, noise):
    with pytest.raises(BudgetError, match="noise"):
        thesis.integrators[0].least_power(noise)


# The record

def test_case_record_reads(thesis):
    assert len(thesis.integrators) == 3
    assert math.isclose(thesis.total, 1.28 * 10 ** -10.3)
    assert thesis.integrators[0].slew == 470e6
    assert math.isclose(thesis.decibels(thesis.total), -103.0)


def test_worked_example_runs_the_tested_record():
    example = tomllib.loads(SPEC.read_text())["budget"]["thesis"]
    assert example == record()


def test_integrator_gains_are_those_of_the_cascade(thesis, cascade):
    expected = (cascade.ga1, cascade.gb1, cascade.a1 * cascade.ga2)
    assert tuple(integrator.alpha for integrator in thesis.integrators) == expected


@pytest.mark.parametrize("key", model.KEYS)
def test_missing_key_fails(key):
    table = record()
    del table[key]
    with pytest.raises(BudgetError, match=key):
        model.Thesis.from_record(table)


def test_unknown_key_fails():
    with pytest.raises(BudgetError, match="slew_rate"):
        model.Thesis.from_record(record(slew_rate=[1.0, 1.0, 1.0]))


def test_record_that_is_not_a_table_fails():
    with pytest.raises(BudgetError, match="table"):
        model.Thesis.from_record([1, 2])


@pytest.mark.parametrize("key, value", [
    ("vdd", "3.3"), ("gamma", True), ("temperature_k", math.nan), ("b_par", math.inf), ("osr", None),
    ("total_db", [-103.0]), ("reference_v2", "1.28"), ("alpha", 0.5), ("alpha", []), ("b", [1.0, "0", 2.0]),
    ("n", [4.0, 4.0, None]), ("slew_v_per_us", [470.0, math.nan, 520.0]), ("n", [4.0, False, 4.0])])
def test_garbled_value_fails(key, value):
    with pytest.raises(BudgetError, match=key):
        model.Thesis.from_record(record(**{key: value}))


@pytest.mark.parametrize("key", ["alpha", "b", "n", "slew_v_per_us"])
def test_lists_of_unequal_length_fail(key):
    table = record()
    table[key] = table[key][:2]
    with pytest.raises(BudgetError, match="one value per integrator"):
        model.Thesis.from_record(table)


LIMITS = [("osr", 1.0, 0.999), ("reference_v2", 1e-30, 0.0), ("vdd", 1e-9, 0.0), ("temperature_k", 1e-9, 0.0),
          ("gamma", 1e-9, 0.0), ("b_par", 0.0, -1e-9), ("alpha", [1e-9, 0.5, 0.5], [0.0, 0.5, 0.5]),
          ("b", [1.0, 0.0, 2.0], [1.0, -1e-9, 2.0]), ("n", [4.0, 4.0, 1e-9], [4.0, 4.0, 0.0]),
          ("slew_v_per_us", [1e-9, 430.0, 520.0], [0.0, 430.0, 520.0])]


@pytest.mark.parametrize("key, inside, outside", LIMITS)
def test_limit_passes_and_just_past_it_fails(key, inside, outside):
    model.Thesis.from_record(record(**{key: inside}))
    with pytest.raises(BudgetError, match=key):
        model.Thesis.from_record(record(**{key: outside}))


def test_specification_without_the_case_fails(edited):
    spec = edited(SPEC, "[budget.thesis]", "[budget.other]")
    with pytest.raises(BudgetError, match="budget.thesis"):
        model.read(spec)


def test_specification_with_a_garbled_constant_fails(edited):
    spec = edited(SPEC, "b_par = 0.3", 'b_par = "0.3"')
    with pytest.raises(BudgetError, match="b_par"):
        model.read(spec)


# In-band weights

@pytest.mark.parametrize("osr", [1, 8, 32, 100.5])
def test_flat_response_has_weight_one_over_osr(osr):
    assert math.isclose(weights.inband(lambda frequency: np.ones_like(frequency), osr), 1 / osr, rel_tol=1e-12)
    assert math.isclose(weights.inband(np.ones(101), osr), 1 / osr, rel_tol=1e-12)


@pytest.mark.parametrize("order", [1, 2, 3])
def test_shaped_weight_is_near_the_small_angle_share(order):
    found = weights.inband(lambda frequency: weights.difference(order, frequency), OSR)
    assert math.isclose(found, weights.shaping_share(order, OSR), rel_tol=0.005)
    assert found < weights.shaping_share(order, OSR)


def test_sampled_and_function_responses_agree():
    def response(frequency):
        return weights.polynomial([0.0, 2.0, -1.0], frequency) * weights.difference(2, frequency)

    samples = response(weights.grid(OSR, 513))
    assert math.isclose(weights.inband(samples, OSR), weights.inband(response, OSR), rel_tol=1e-6)


def test_polynomial_is_the_difference():
    frequencies = weights.grid(4, 9)
    assert np.allclose(weights.polynomial([1.0, -1.0], frequencies), weights.difference(1, frequencies))


@pytest.mark.parametrize("response, osr, points", [
    (np.ones(11), 0.999, 3), (np.ones(11), 0, 3), (np.ones(11), "32", 3), (np.ones(11), True, 3),
    (np.ones(11), math.nan, 3), (np.ones(2), 32, 3), (lambda frequency: np.ones_like(frequency), 32, 2),
    (lambda frequency: np.ones_like(frequency), 32, 3.0), (lambda frequency: np.ones_like(frequency), 32, True),
    (np.array([1.0, math.nan, 1.0]), 32, 3), (np.ones((3, 3)), 32, 3), (["a", "b", "c"], 32, 3),
    (lambda frequency: np.ones(4), 32, 9), (lambda frequency: "flat", 32, 9),
    (lambda frequency: frequency / 0.0, 32, 9)])
def test_garbled_response_fails(response, osr, points):
    with np.errstate(divide="ignore", invalid="ignore"), pytest.raises(BudgetError):
        weights.inband(response, osr, points)


def test_smallest_grid_passes():
    assert math.isclose(weights.inband(np.ones(3), 1), 1.0)


@pytest.mark.parametrize("order", [-1, 1.5, True, "2"])
def test_garbled_shaping_order_fails(order):
    with pytest.raises(BudgetError):
        weights.shaping_share(order, OSR)


# Weights of the cascade's loop

def test_linearised_loop_matches_the_cancellation(cascade):
    frequencies = weights.grid(OSR, 65)
    found = model.transfer(cascade, frequencies)
    assert np.allclose(found["u"], np.exp(-2j * np.pi * 4 * frequencies), atol=1e-12)
    assert np.allclose(found["e1"], 0, atol=1e-12)
    assert np.allclose(found["e2"], 0, atol=1e-12)
    assert np.allclose(found["e3"], cascade.last_gain * weights.difference(4, frequencies), atol=1e-12)


@pytest.mark.parametrize("integrator, order", [(1, 0), (2, 1), (3, 2), (4, 3)])
def test_integrator_noise_is_shaped_by_the_integrators_before_it(cascade, integrator, order):
    frequencies = weights.grid(OSR, 65)[1:]
    gain = np.abs(model.transfer(cascade, frequencies)[f"n{integrator}"] / weights.difference(order, frequencies))
    assert np.allclose(gain, gain[0], rtol=1e-9)


@pytest.mark.parametrize("integrator", [1, 2, pytest.param(3, marks=pytest.mark.xfail(
    strict=True, reason="listed miss douse:budget:thesis-weight3: the loop gives a quarter of table 3.8's weight")),
    4])
def test_loop_weight_is_table_3_8_gain_squared_times_shaping(cascade, integrator):
    found = model.cascade_weights(cascade, OSR)[integrator - 1]
    expected = model.thesis_weights(OSR)[integrator - 1]
    assert math.isclose(found, expected, rel_tol=0.01), f"loop {found:.5g}, table 3.8 {expected:.5g}"


@pytest.mark.parametrize("integrator, sigma", [(1, 0.01), (2, 0.01), (3, 0.01), (4, 0.03)])
def test_injected_noise_reaches_the_output_with_its_weight(cascade, integrator, sigma):
    found = model.injected_weight(cascade, integrator, sigma, 7, OSR)
    expected = model.cascade_weights(cascade, OSR)[integrator - 1]
    assert abs(found / expected - 1) < 0.10, f"simulated {found:.5g}, loop {expected:.5g}"


@pytest.mark.parametrize("integrator, sigma", [(0, 0.01), (5, 0.01), (True, 0.01), (1, 0.0), (1, math.nan),
                                               (1, "0.01")])
def test_garbled_injection_fails(cascade, integrator, sigma):
    with pytest.raises(BudgetError):
        model.injected_weight(cascade, integrator, sigma, 7, OSR)


def test_zero_injection_leaves_the_run_unchanged():
    short = cascade_model.Cascade.from_record(cascade_record(length_log2=14))
    plain = cascade_model.simulate(short)
    quiet = cascade_model.simulate(short, injected=np.zeros((4, short.count)))
    assert np.array_equal(plain.output, quiet.output)
    assert plain.peaks == quiet.peaks


@pytest.mark.parametrize("injected", [np.zeros((3, 2 ** 14)), np.zeros((4, 2 ** 14 - 1)),
                                      np.full((4, 2 ** 14), math.nan), [["a"] * 4]])
def test_garbled_injection_of_the_cascade_fails(injected):
    short = cascade_model.Cascade.from_record(cascade_record(length_log2=14))
    with pytest.raises(ModelError, match="injected"):
        cascade_model.simulate(short, injected=injected)


# Allocation over integrators 1 to 3

def test_optimiser_agrees_with_closed_form(result):
    assert result.error < 0.01


def test_first_integrator_takes_the_largest_shares(result):
    for allocation in (result.found, result.closed):
        assert int(np.argmax(allocation.noise_shares)) == 0
        assert int(np.argmax(allocation.cost_shares)) == 0
    assert math.isclose(result.found.output_noise, result.thesis.total, rel_tol=1e-6)


def test_reversed_weights_move_the_largest_shares_to_the_last_integrator(thesis, result):
    reversed_result = model.solve(thesis, result.weights[::-1])
    assert int(np.argmax(reversed_result.found.noise_shares)) == 2
    assert int(np.argmax(reversed_result.found.cost_shares)) == 2
    assert reversed_result.error < 0.01


def test_doubling_the_total_halves_every_power(result):
    doubled = model.Thesis(result.thesis.integrators, result.thesis.osr,
                           result.thesis.total_db + 10 * math.log10(2), result.thesis.reference)
    again = model.solve(doubled, result.weights)
    for single, double in zip(result.designs, again.designs):
        assert math.isclose(double.noise, 2 * single.noise, rel_tol=0.01)
        assert math.isclose(double.power, single.power / 2, rel_tol=0.01)


def test_power_ratios_follow_the_output_noise_shares(result):
    assert np.allclose(result.closed.cost_shares, result.closed.noise_shares, rtol=1e-9)
    assert np.allclose(result.found.cost_shares, result.found.noise_shares, rtol=0.01)


# Report

def test_build_writes_the_table_and_the_plot(tmp_path):
    table, error = model.build(specification.load(SPEC), tmp_path / "budget")
    assert error < 0.01
    written = (tmp_path / "budget" / "thesis.csv").read_text().splitlines()
    assert written[0].split(",")[:4] == ["integrator", "noise_db", "table_noise_db", "noise_difference_db"]
    assert len(written) == 4
    assert list(table["integrator"]) == [1, 2, 3]
    assert table.notna().all().all()
    assert table.loc[0, "power_ratio"] == 1.0
    assert (tmp_path / "budget" / "thesis_share.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_main_fails_on_a_missing_specification(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.toml"), str(tmp_path / "budget")]) == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "budget").exists()


def test_back_out_reads_table_3_9(thesis):
    frame = model.back_out(thesis)
    assert np.allclose(frame["table_slew_v_per_us"], [2 * 1.74 / 6.4 * 1e3, 2 * 0.22 / 1.0 * 1e3,
                                                      2 * 0.063 / 0.25 * 1e3])
    assert np.allclose(frame["table_k_in"], [15.7 / 6.4, 1.75, 0.54 / 0.25])
