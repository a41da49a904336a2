import csv
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from douse.model import cascade as model
from douse.model.integrator import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cascade.toml"
TABLE_3_2 = {16: 0.09, 24: 0.25, 32: 0.52, 48: 1.42, 64: 2.92}
# The run-to-run spread of the stage-3 noise and the colour of e1 in band each move the simulated point by
# 10 to 15 % at 2^18 samples. A quarter leaves room for both and still fails a factor of 2.
CROSSING_TOLERANCE = 0.25
# 4th-order shaping of a white e3 gains 9 x 3.01 dB of SNDR per doubled OSR
SHAPING_DB = 10 * math.log10(2 ** 9)
SHAPING_TOLERANCE_DB = 1.5


def record(**changes):
    table = tomllib.loads(CASE.read_text())["model"]["cascade"]
    table.update(changes)
    return table


@pytest.fixture(scope="module")
def comparison():
    return model.compare(model.Cascade.from_record(record()))


@pytest.fixture(scope="module")
def short():
    return model.Cascade.from_record(record(length_log2=14))


# Equation 3.3 and table 3.2

@pytest.mark.parametrize("osr", sorted(TABLE_3_2))
def test_table_3_2_follows_from_equation_3_3(osr):
    assert round(100 * model.thesis_mismatch(osr), 2) == TABLE_3_2[osr]


def test_leak_is_equation_3_3_for_a_white_first_error():
    step = model.FIRST_STEP
    expected = step ** 2 * math.pi ** 4 * 0.003 ** 2 / (60 * 32 ** 5)
    assert math.isclose(model.leak_power(step ** 2 / 12, 0.003, 32), expected)


def test_table_3_2_costs_one_db_of_104_db():
    mismatch = model.thesis_mismatch(32)
    ideal = model.FULL_SCALE_POWER / 10 ** 10.4
    assert math.isclose(model.loss(ideal, model.leak_power(model.THESIS_ERROR_POWER, mismatch, 32)), 1.0)


# Noise cancellation

def test_ideal_output_is_delayed_input_and_shaped_last_error(short):
    run = model.simulate(short)
    difference = np.array([1.0, -1.0])
    fourth = np.convolve(np.convolve(difference, difference), np.convolve(difference, difference))
    delayed = np.concatenate([np.zeros(model.DELAY), run.stimulus[:-model.DELAY]])
    expected = delayed + short.last_gain * model.shaped(run.last_error, fourth)
    assert np.max(np.abs(run.output - expected)) < 1e-9


def test_mismatched_output_leaks_first_error_through_second_order_shaping(short):
    mismatch = 0.01
    run = model.simulate(short, mismatch)
    square = np.convolve([1.0, -1.0], [1.0, -1.0])
    signal = np.array([0, 0, 0, 0, 1 + mismatch, -2 * mismatch, mismatch])
    leak = -mismatch * np.convolve([0.0, 0.0, 0.0, 2.0, -1.0], square)
    expected = (model.shaped(run.stimulus, signal) + model.shaped(run.first_error, leak)
                + short.last_gain * model.shaped(run.last_error, np.convolve(square, square)))
    assert np.max(np.abs(run.output - expected)) < 1e-9


def test_thesis_filters_have_whole_coefficients(short):
    h1, h2, h3 = model.cancellation(short)
    assert np.allclose(h1, [0, 0, 0, 2, -1])
    assert np.allclose(h2, [0, 4, -4, -4, 4])
    assert np.allclose(h3, [8, -24, 24, -8])


@pytest.mark.parametrize("narrow, wide", [(32, 16), (48, 24), (64, 32)])
def test_ideal_noise_falls_as_fourth_order_shaping(comparison, narrow, wide):
    gain = comparison.ideal[narrow].sndr_db - comparison.ideal[wide].sndr_db
    assert abs(gain - SHAPING_DB) < SHAPING_TOLERANCE_DB, f"{gain:.2f} dB from OSR {wide} to {narrow}"


def test_last_error_stays_within_half_a_step(short):
    run = model.simulate(short)
    step = 2 / (2 ** short.last_bits - 1)
    assert np.max(np.abs(run.last_error)) <= step / 2 + 1e-12


def test_every_stage_is_stable_at_the_record_amplitude(comparison):
    # Table 3.4 of the thesis puts the largest swing at 1.625 of the reference
    assert len(comparison.peaks) == 4
    assert max(comparison.peaks) < 2.0


def test_first_error_is_above_the_white_model(comparison):
    assert comparison.first_power > model.THESIS_ERROR_POWER


# Mismatch against equation 3.3

@pytest.mark.parametrize("osr", [pytest.param(16, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: at OSR 16 the simulated 1 dB point is 0.963 %, 29 % under the 1.35 % of "
                        "equation 3.3")), 24, 32, 48, 64])
def test_one_db_point_matches_equation_3_3_with_measured_first_error(comparison, osr):
    found = {item.osr: item for item in comparison.crossings()}[osr]
    ratio = found.simulated_pct / found.measured_pct
    assert abs(ratio - 1) <= CROSSING_TOLERANCE, (
        f"OSR {osr}: simulated {found.simulated_pct:.4f} %, analytic {found.measured_pct:.4f} %")


@pytest.mark.parametrize("osr", sorted(TABLE_3_2))
def test_loss_grows_with_mismatch(comparison, osr):
    points = [point for point in comparison.points if point.osr == osr and point.mismatch_pct > 0]
    # Once the leak is twice the ideal noise it outweighs the run-to-run spread of the ideal noise
    strong = [point.loss_db for point in points if point.analytic_measured_loss_db > 10 * math.log10(3)]
    assert len(strong) >= 3
    assert all(later > earlier for earlier, later in zip(strong, strong[1:]))
    assert points[-1].loss_db > points[0].loss_db + 3


def test_ideal_points_have_no_loss(comparison):
    ideal = [point for point in comparison.points if point.mismatch_pct == 0]
    assert len(ideal) == len(comparison.cascade.osr)
    assert all(point.loss_db == 0 and point.analytic_loss_db == 0 for point in ideal)


# Picking the crossing and the largest swing

def law(mismatches, scale):
    return [10 * math.log10(1 + scale * value ** 2) for value in mismatches]


def test_crossing_is_exact_on_the_quadratic_law():
    mismatches = [0.1, 0.2, 0.5, 1.0, 2.0]
    expected = math.sqrt((10 ** 0.1 - 1) / 0.4)
    assert math.isclose(model.crossing(mismatches, law(mismatches, 0.4)), expected)


def test_crossing_does_not_depend_on_the_sweep_order():
    mismatches = [0.1, 0.2, 0.5, 1.0, 2.0]
    losses = law(mismatches, 0.4)
    forward = model.crossing(mismatches, losses)
    assert math.isclose(model.crossing(mismatches[::-1], losses[::-1]), forward)


@pytest.mark.parametrize("losses, low, high", [([0.2, 1.5, 0.8, 2.0, 4.0], 0.5, 1.0),
                                              ([0.2, 0.8, 1.5, 2.0, 4.0], 0.2, 0.5)])
def test_crossing_is_the_last_rise_through_the_level(losses, low, high):
    mismatches = [0.1, 0.2, 0.5, 1.0, 2.0]
    found = model.crossing(mismatches, losses)
    assert low < found < high
    assert math.isclose(model.crossing(mismatches[::-1], losses[::-1]), found)


@pytest.mark.parametrize("losses, message", [([0.1, 0.2, 0.5], "below 1 dB"), ([1.2, 2.0, 3.0], "already"),
                                             ([0.1, 0.2], "each with its loss")])
def test_crossing_outside_the_sweep_fails(losses, message):
    with pytest.raises(ModelError, match=message):
        model.crossing([0.1, 0.2, 0.5], losses)


@pytest.mark.parametrize("states, expected", [([[-3.0, 1.0], [1.0, 2.0]], (3.0, 2.0)),
                                              ([[1.0, -3.0], [2.0, 1.0]], (3.0, 2.0)),
                                              ([[0.5, -0.25]], (0.5,))])
def test_swing_is_the_largest_magnitude(states, expected):
    assert model.swing(states) == expected


@pytest.mark.parametrize("states", [[[1.0, math.nan]], [[]], [1.0, 2.0]])
def test_swing_of_garbled_states_fails(states):
    with pytest.raises(ModelError):
        model.swing(states)


# Outputs

def test_outputs_are_written(comparison, tmp_path):
    table, picture = model.write(tmp_path / "cascade", comparison)
    with table.open() as handle:
        rows = list(csv.DictReader(handle))
    cascade = comparison.cascade
    assert tuple(rows[0]) == model.COLUMNS
    assert len(rows) == len(cascade.osr) * (len(cascade.mismatch_pct) + 1)
    assert {int(row["osr"]) for row in rows} == set(cascade.osr)
    assert all(math.isfinite(float(row[column])) for row in rows for column in model.COLUMNS)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# The record

def test_case_record_reads():
    cascade = model.Cascade.from_record(record())
    assert cascade.osr == (16, 24, 32, 48, 64)
    assert cascade.last_bits == 3
    assert math.isclose(cascade.amplitude, 0.5, rel_tol=0.003)


@pytest.mark.parametrize("key", model.KEYS)
def test_missing_key_fails(key):
    table = record()
    del table[key]
    with pytest.raises(ModelError, match=key):
        model.Cascade.from_record(table)


@pytest.mark.parametrize("key, value", [
    ("ga1", "0.5"), ("a1", True), ("ga2", -1.0), ("b2", -0.5), ("gb1", math.nan), ("a2", math.inf),
    ("last_bits", 3.0), ("last_bits", "3"), ("length_log2", 16.5), ("osr", 32), ("osr", [32]),
    ("osr", [32, 16]), ("osr", [16, 16]), ("osr", [16, "32"]), ("mismatch_pct", [1.0, 0.5]),
    ("mismatch_pct", ["0.1", 1.0]), ("amplitude_dbfs", "-6"), ("tone_fraction", None)])
def test_garbled_value_fails(key, value):
    with pytest.raises(ModelError, match=key):
        model.Cascade.from_record(record(**{key: value}))


def test_unknown_key_fails():
    with pytest.raises(ModelError, match="osr_list"):
        model.Cascade.from_record(record(osr_list=[16]))


def test_record_that_is_not_a_table_fails():
    with pytest.raises(ModelError, match="table"):
        model.Cascade.from_record([1, 2])


BAND = 2 ** 18 // (2 * 64)
LIMITS = [(key, 2.0, 2.0001) for key in model.GAINS] + [(key, 1e-6, 0.0) for key in model.GAINS] + \
    [(key, 2.0, 2.0001) for key in model.FEEDS] + [(key, 0.0, -1e-6) for key in model.FEEDS] + [
    ("last_bits", 1, 0), ("last_bits", 8, 9),
    ("osr", [4, 64], [3, 64]), ("osr", [16, 512], [16, 513]),
    ("mismatch_pct", [0.1, 10.0], [0.1, 10.001]), ("mismatch_pct", [1e-6, 1.0], [0.0, 1.0]),
    ("amplitude_dbfs", -2.5, -2.499), ("amplitude_dbfs", -100.0, -100.001),
    ("length_log2", 14, 13), ("length_log2", 20, 21),
    # the tone may lie from bin 14 to the band edge less 7, and coherent bins are odd
    ("tone_fraction", 15 / BAND, 13 / BAND), ("tone_fraction", (BAND - 7) / BAND, (BAND - 5) / BAND),
    ("tone_fraction", 0.5, 1.0)]


@pytest.mark.parametrize("key, inside, outside", LIMITS)
def test_limit_passes_and_just_past_it_fails(key, inside, outside):
    model.Cascade.from_record(record(**{key: inside}))
    with pytest.raises(ModelError, match=key):
        model.Cascade.from_record(record(**{key: outside}))


def test_every_stage_is_stable_at_the_largest_amplitude():
    peaks = model.simulate(model.Cascade.from_record(record(amplitude_dbfs=-2.5))).peaks
    assert max(peaks) < 2.0
    assert peaks[-1] < 1.0


def test_worked_example_runs_the_tested_record():
    example = tomllib.loads((ROOT / "specs" / "dsm2.toml").read_text())["model"]["cascade"]
    assert example == record()
