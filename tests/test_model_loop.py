import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from douse import spec as specification
from douse.model import formula, loop, noise, plan as record, spectrum
from douse.model.integrator import Integrator, ModelError, Ota, ktc, remaining

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"


@pytest.fixture(scope="module")
def plan():
    return record.read(specification.load(SPEC))


@pytest.fixture(scope="module")
def points(plan):
    return formula.points(plan)


def equations(plan, u):
    y1 = y2 = 0.0
    bits = []
    for x in u / plan.vref:
        v = 1.0 if y2 >= 0 else -1.0
        bits.append(v)
        y1, y2 = y1 + plan.c1 * (x - v), y2 + plan.c2 * y1 - plan.b2 * v
    return np.array(bits)


# Loop

def test_ideal_loop_follows_the_loop_equations(plan):
    _, u = loop.tone(plan, 330.0, count=4096)
    assert np.array_equal(loop.run(plan, u, loop.Effects.ideal()).bits, equations(plan, u))


def test_plan_coefficients_come_from_the_capacitors(plan):
    assert (plan.c1, plan.c2, plan.b2) == (0.25, 0.5, 0.25)
    assert plan.int1.cs / plan.int1.ci == plan.c1
    assert plan.phase == pytest.approx(1.913125e-6)


@pytest.mark.parametrize("frequency", [110.0, pytest.param(330.0, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the 332 Hz tone gives 83.97 dB, under 85 dB less 1 dB")), 910.0])
def test_ideal_loop_at_minus_6_dbfs_reaches_85_db(plan, points, frequency):
    found = [point for point in points if point.tone_hz == frequency and point.osr == plan.osr
             and point.level_dbfs == 20 * math.log10(plan.amplitude)]
    assert abs(found[0].sndr_db - formula.R2_TARGET_DB) <= formula.R2_TOLERANCE_DB


def test_every_effect_keeps_the_states_of_the_plan(plan):
    where = loop.Conditions(ranges=(0.58, 0.58), resistance={
        name: (np.linspace(0, 1.2, 13), np.full(13, 30e3)) for name in ("input", "vcmi", "minimum")})
    _, u = loop.tone(plan, 110.0, count=8192)
    first, second = loop.run(plan, u, loop.Effects(), where).largest()
    # 0.68 Vref and 0.52 Vref of the ideal loop
    assert 0.38 < first < 0.43
    assert 0.28 < second < 0.34


def test_range_clips_both_states(plan):
    _, u = loop.tone(plan, 110.0, count=4096)
    run = loop.run(plan, u, loop.Effects().only("range"), loop.Conditions(ranges=(0.2, 0.15)))
    assert run.largest() == pytest.approx((0.2, 0.15))


def test_switches_without_curves_fail(plan):
    _, u = loop.tone(plan, 110.0, count=4096)
    with pytest.raises(ModelError, match="on-resistance of the gate 'input'"):
        loop.run(plan, u, loop.Effects().only("switches"))


def test_input_that_is_not_finite_fails(plan):
    with pytest.raises(ModelError, match="finite"):
        loop.run(plan, np.array([0.0, math.nan]), loop.Effects.ideal())


def test_unknown_effect_fails():
    with pytest.raises(ModelError, match="no effect named speed"):
        loop.Effects().only("speed")


# Sampling switches

def test_sampling_residue_follows_the_switch_time_constant(plan):
    ohm = 40e3
    where = loop.Conditions(resistance={name: (np.array([0.0, 1.2]), np.array([ohm, ohm]))
                                        for name in ("input", "vcmi")})
    share = loop._residue(plan, where, "int1", np.array([0.0]))
    assert share[0] == pytest.approx(math.exp(-plan.phase / (2 * ohm * plan.int1.cs)))


def test_slower_switch_leaves_more_of_the_previous_level(plan):
    def share(ohm):
        curves = {name: (np.array([0.0, 1.2]), np.array([ohm, ohm])) for name in ("input", "vcmi")}
        return loop._residue(plan, loop.Conditions(resistance=curves), "int1", np.array([0.1]))[0]

    assert share(60e3) > share(40e3)


# Settling

def test_closed_loop_pole_is_slowed_by_the_zero():
    ota = Ota(unity_hz=2e6, gm1_over_gm3=0.55)
    stage = Integrator(4e-12, 16e-12, 0.5e-12, ota)
    assert stage.pole == pytest.approx(stage.beta * 2 * math.pi * 2e6 / (1 + stage.beta * 0.55))
    assert stage.lead == pytest.approx(1 / (1 + stage.beta * 0.55))


def test_small_step_settles_linearly():
    assert remaining(0.01, 1e7, 0.7, 1e6, 1e-6) == pytest.approx(0.01 * 0.7 * math.exp(-10))


def test_settling_is_continuous_where_slewing_starts():
    pole, slew = 1e7, 1e6
    edge = slew / pole
    assert remaining(edge * (1 + 1e-9), pole, 0.7, slew, 1e-6) == pytest.approx(remaining(edge, pole, 0.7, slew, 1e-6))


def test_step_that_slews_the_whole_phase_keeps_its_sign():
    assert remaining(-2.0, 1e7, 0.7, 1e6, 1e-6) == pytest.approx(-1.0)


def test_slew_rate_of_zero_fails():
    with pytest.raises(ModelError, match="slew rate"):
        remaining(0.3, 1e7, 0.7, 0.0, 1e-6)


def test_finite_gain_leaks_the_integrator():
    stage = Integrator(4e-12, 16e-12, 0.0, Ota(dc_gain_db=60))
    hold, gain = stage.static()
    assert 1 - hold == pytest.approx(0.25 / 1000, rel=0.01)
    assert 1 - gain == pytest.approx(1 / (1000 * stage.beta), rel=0.01)


def settling_time(stage, step, band=1e-3, end=20e-6):
    """First time after which the step stays within band of the final value of the same run."""
    times = np.linspace(0, end, 200001)
    left = np.array([abs(remaining(step, stage.pole, stage.lead, stage.ota.slew_v_per_s, time)) for time in times])
    return times[np.argmax(left <= band * abs(step))]


def test_ota_of_exactly_60_db_and_ample_bandwidth_passes_the_settling_row():
    # Finding R7: at the gain row's limit the static error is counted by the loop, not by the settling time.
    stage = Integrator(4e-12, 16e-12, 0.5e-12, Ota(dc_gain_db=60, unity_hz=20e6, gm1_over_gm3=0.55,
                                                    slew_v_per_s=10e6))
    _, gain = stage.static()
    assert 1 - gain > 1e-3
    assert settling_time(stage, 0.3) <= 1.95e-6


def test_ota_of_exactly_60_db_keeps_the_sndr_row(plan):
    ota = Ota(dc_gain_db=60, unity_hz=20e6, gm1_over_gm3=0.55, slew_v_per_s=10e6)
    gentle = replace(plan, int1=replace(plan.int1, ota=ota), int2=replace(plan.int2, ota=ota))
    for frequency in plan.tones_hz:
        index, u = loop.tone(gentle, frequency)
        run = loop.run(gentle, u, loop.Effects().only("gain", "bandwidth", "slew"))
        assert spectrum.sndr(run.bits, index, plan.osr).sndr_db >= 80


# Noise

def test_ktc_limited_noise_matches_4kt_over_cs_osr(plan):
    small = replace(plan, int1=replace(plan.int1, cs=0.1e-12, ci=0.4e-12, cp=0.0))
    excess = []
    for frequency in plan.tones_hz:
        index, u = loop.tone(small, frequency)
        ideal = spectrum.sndr(loop.run(small, u, loop.Effects.ideal()).bits, index, plan.osr).noise
        for seed in (1, 2, 3, 4):
            run = loop.run(small, u, loop.Effects().only("ktc"), seed=seed)
            excess.append((spectrum.sndr(run.bits, index, plan.osr).noise - ideal) * plan.vref ** 2)
    assert np.mean(excess) == pytest.approx(ktc(27, 0.1e-12) / plan.osr, rel=0.15)


def test_ktc_rises_with_temperature():
    assert ktc(125, 4e-12) / ktc(27, 4e-12) == pytest.approx(398.15 / 300.15)


def test_flicker_sequence_has_its_spectrum():
    generator = np.random.default_rng(3)
    density, corner, fs = 1e-15, 1e4, 256e3
    powers = [noise.in_band(noise.flicker(generator, 2 ** 16, fs, density, corner), fs, 10, 1e3) for _ in range(8)]
    expected = density * corner * math.log(1e3 / 10)
    assert np.mean(powers) == pytest.approx(expected, rel=0.1)


def test_sampled_white_noise_covers_the_noise_bandwidth(plan):
    figures = Ota(white_v2_per_hz=1e-15, flicker_corner_hz=0.0, noise_bandwidth_hz=5e6)
    sequence = noise.ota(noise.streams(5), "1", figures, 2 ** 16, plan.fs)
    assert np.var(sequence) == pytest.approx(5e-9, rel=0.03)


def test_noise_sources_do_not_share_draws(plan):
    first = noise.streams(9)
    second = noise.streams(9)
    second["white1"].standard_normal(100)
    assert np.array_equal(first["ktc1"].standard_normal(5), second["ktc1"].standard_normal(5))


def test_negative_noise_power_fails():
    with pytest.raises(ModelError, match="at least 0"):
        noise.white(np.random.default_rng(1), 4, -1.0)


def test_ktc_of_no_capacitor_fails():
    with pytest.raises(ModelError, match="above 0 F"):
        ktc(27, 0.0)


# Formula

def test_formula_matches_its_textbook_value():
    assert formula.sqnr(1, 2, 128) == pytest.approx(100.24, abs=0.01)
    assert formula.osr_slope(2) == pytest.approx(15.05, abs=0.01)


def test_slope_against_osr_matches_the_formula(plan, points):
    assert abs(formula.compare(plan, points).osr_slope_db - formula.osr_slope(2)) <= formula.OSR_SLOPE_DB


def test_slope_against_input_level_matches_the_formula(plan, points):
    assert abs(formula.compare(plan, points).amplitude_slope - 1) <= formula.AMPLITUDE_SLOPE


def test_level_lies_within_the_one_bit_allowance_on_average(plan, points):
    assert abs(formula.compare(plan, points).mean_residual_db) <= formula.MEAN_RESIDUAL_DB


@pytest.mark.xfail(strict=True, reason="listed miss: 910 Hz at -40 dBFS lies 2.65 dB under the formula less its "
                                       "allowance")
def test_every_level_lies_within_the_one_bit_allowance(plan, points):
    assert abs(formula.compare(plan, points).worst_residual_db) <= formula.POINT_RESIDUAL_DB


def test_allowance_is_six_db_and_more_for_one_bit(plan):
    _, u = loop.tone(plan, 110.0)
    extra, power = formula.allowance(plan, loop.run(plan, u, loop.Effects.ideal()))
    assert power > 4 / 12
    assert extra > formula.FULL_SCALE_DB


def test_comparison_reports_a_slope_just_past_its_tolerance():
    nominal = formula.osr_slope(2)
    passing = formula.Comparison(nominal + formula.OSR_SLOPE_DB, 1.0, 0.0, 0.0, {})
    failing = formula.Comparison(nominal + formula.OSR_SLOPE_DB + 0.01, 1.0, 0.0, 0.0, {})
    assert passing.misses() == []
    assert failing.misses() and "slope against OSR" in failing.misses()[0]


def test_comparison_reports_a_tone_just_past_85_db_less_1():
    assert formula.Comparison(15.05, 1.0, 0.0, 0.0, {110.0: 84.0}).misses() == []
    assert "110 Hz" in formula.Comparison(15.05, 1.0, 0.0, 0.0, {110.0: 83.99}).misses()[0]


def test_slope_of_one_point_fails():
    with pytest.raises(ModelError, match="two or more"):
        formula.slope([1.0], [2.0])


def test_formula_refuses_no_bits():
    with pytest.raises(ModelError, match="N >= 1"):
        formula.sqnr(0, 2, 128)


# Specification

@pytest.mark.parametrize("old, new, words", [
    ("[model]\n", "[unused]\n", r"\[model\] has no periods_log2"),
    ("cs_pf = 4.0\n", "", "int1 has no cs_pf"),
    ("cs_pf = 4.0", 'cs_pf = "four"', "cs_pf must be a number"),
    ("cs_pf = 4.0", "cs_pf = 4.4", "give c1 = 0.275"),
    ("b2 = 0.25", "b2 = 0.3", "must be 2 c1 c2"),
    ("tones_hz = [110.0, 330.0, 910.0]", "tones_hz = [110.0, 1100.0]", "inside the band"),
    ("periods_log2 = 16", "periods_log2 = 16\nspeed = 2", "unknown keys speed"),
    ('input_switch = "input"', 'input_switch = "fast"', "must name a record of"),
    ("unity_mhz = 2.0\ngm1_over_gm3 = 0.55\nslew_v_per_us = 1.0\nwhite_nv_rthz = 23.4",
     "unity_mhz = -2.0\ngm1_over_gm3 = 0.55\nslew_v_per_us = 1.0\nwhite_nv_rthz = 23.4", "unity_mhz = -2.0 must be above 0"),
    ("amplitude = 0.5", "amplitude = 1.01", "at most 1"),
])
def test_garbled_model_record_fails(edited, old, new, words):
    with pytest.raises(ModelError, match=words):
        record.read(edited(SPEC, old, new))


def test_amplitude_at_full_scale_is_read(edited):
    assert record.read(edited(SPEC, "amplitude = 0.5", "amplitude = 1.0")).amplitude == 1.0
