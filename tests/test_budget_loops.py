import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from douse import spec as specification
from douse.budget import loops
from douse.model import loop, plan as record
from douse.model.integrator import ModelError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"

# Cg of one 8 fF unit, and the same unit wired straight
UNIT = 5e-4
STRAIGHT = -5e-4
# Finding C4 over 2^17 periods
DC_LEVELS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
CG_DC_ERROR = 5.4e-4
# The plain loop read at most 9.5e-6 Vref off (0.3 Vref) with the first 2^12 periods left out
PLAIN_DC_ERROR = 1.3e-5


@pytest.fixture(scope="module")
def plan():
    return record.read(specification.load(SPEC))


@pytest.fixture(scope="module")
def frame(plan):
    return loops.sweep(plan, [0.0, loops.optimum(plan), UNIT, STRAIGHT])


def least(frame, g):
    return loops.worst(frame[np.isclose(frame.g, g, rtol=0, atol=1e-12)]).iloc[0]


def equations(plan, u, g):
    y1 = y2 = 0.0
    bits = []
    for x in u / plan.vref:
        v = 1.0 if y2 >= 0 else -1.0
        bits.append(v)
        y1, y2 = y1 + plan.c1 * (x - v) - g * y2, y2 + plan.c2 * y1 - plan.b2 * v
    return np.array(bits)


# Record

def test_g_of_zero_in_the_record_is_the_plain_loop(plan, edited):
    zero = record.read(edited(SPEC, "periods_log2 = 16", "periods_log2 = 16\ng = 0.0"))
    small = record.read(edited(SPEC, "periods_log2 = 16", "periods_log2 = 16\ng = 1e-4"))
    assert (plan.g, zero.g, small.g) == (0.0, 0.0, 1e-4)
    _, u = loop.tone(plan, 330.0, count=4096)
    for effects in (loop.Effects.ideal(), loop.Effects().only("gain", "bandwidth", "slew")):
        plain = loop.run(plan, u, effects)
        assert np.array_equal(loop.run(zero, u, effects).bits, plain.bits)
        assert np.array_equal(loop.run(zero, u, effects).y1, plain.y1)
        assert not np.array_equal(loop.run(small, u, effects).bits, plain.bits)


@pytest.mark.parametrize("value", ["0.01", "-0.01", "0"])
def test_g_up_to_its_limit_is_read(edited, value):
    assert record.read(edited(SPEC, "periods_log2 = 16", f"periods_log2 = 16\ng = {value}")).g == float(value)


@pytest.mark.parametrize("value, words", [
    ("0.02", "at most 0.01"),
    ("0.0100001", "at most 0.01"),
    ("-0.0100001", "at least -0.01"),
    ('"4e-4"', "g must be a number"),
    ("nan", "g must be a number"),
    ("true", "g must be a number"),
])
def test_garbled_g_fails(edited, value, words):
    with pytest.raises(ModelError, match=words):
        record.read(edited(SPEC, "periods_log2 = 16", f"periods_log2 = 16\ng = {value}"))


# Loop

def test_ideal_loop_with_g_follows_the_loop_equations(plan):
    _, u = loop.tone(plan, 330.0, count=4096)
    bits = loop.run(replace(plan, g=UNIT), u, loop.Effects.ideal()).bits
    assert np.array_equal(bits, equations(plan, u, UNIT))


def test_finite_gain_scales_g_as_the_dac_charge(plan):
    _, u = loop.tone(plan, 110.0, count=2048)
    run = loop.run(replace(plan, g=UNIT), u, loop.Effects().only("gain"))
    hold1, gain1 = plan.int1.static()
    hold2, gain2 = plan.int2.static()
    assert gain1 < 1
    y1, y2 = run.y1[:-1], run.y2[:-1]
    dac = plan.vref * run.bits[:-1]
    assert run.y1[1:] == pytest.approx(hold1 * y1 + gain1 * (plan.c1 * (u[:-1] - dac) - UNIT * y2), abs=1e-12)
    assert run.y2[1:] == pytest.approx(hold2 * y2 + gain2 * (plan.c2 * y1 - plan.b2 * dac), abs=1e-12)


def test_loop_with_g_that_is_not_finite_fails(plan):
    with pytest.raises(ModelError, match="finite"):
        loop.run(replace(plan, g=math.nan), np.zeros(16), loop.Effects.ideal())


# Optimum and sweep

def test_optimum_is_4e_4_for_dsm2(plan):
    assert loops.optimum(plan) == pytest.approx(4.0e-4, rel=0.01)


def test_default_sweep_runs_from_minus_6e_4_to_1e_3_with_the_optimum(plan):
    gains = loops.default_gains(plan)
    assert gains[0] == pytest.approx(-6e-4) and gains[-1] == pytest.approx(1e-3)
    assert len(gains) == 18 and loops.optimum(plan) in gains


def test_sweep_gives_noise_in_v2_of_the_sndr_tone(plan, frame):
    assert len(frame) == 12
    assert sorted(set(frame.tone_hz)) == pytest.approx([113.28125, 332.03125, 910.15625])
    # A -6 dBFS tone is 0.045 V2 differential
    tone = (plan.amplitude * plan.vref) ** 2 / 2
    assert 10 * np.log10(tone / frame.noise_v2.to_numpy()) == pytest.approx(frame.sqnr_db.to_numpy(), abs=0.05)


@pytest.mark.parametrize("gains, words", [
    ([], "at least one g"),
    ([math.nan], "finite number"),
    ([0.0100001], r"within \+-0.01"),
    (["4e-4"], "finite number"),
])
def test_sweep_of_a_garbled_g_fails(plan, gains, words):
    with pytest.raises(ModelError, match=words):
        loops.sweep(plan, gains)


# Finding C1

def test_cg_wired_straight_loses_at_every_tone(plan, frame):
    straight = least(frame, STRAIGHT)
    crossed = least(frame, UNIT)
    assert straight.sqnr_db < 81.5
    assert straight.sqnr_db <= crossed.sqnr_db - 3
    by_tone = frame.pivot(index="tone_hz", columns="g", values="sqnr_db")
    assert (by_tone[STRAIGHT] < by_tone[UNIT]).all()


# Cg loop against the plain loop

@pytest.mark.parametrize("which", ["optimum", "unit"])
def test_cg_loop_beats_the_plain_loop_at_its_worst_tone(plan, frame, which):
    g = loops.optimum(plan) if which == "optimum" else UNIT
    assert least(frame, g).sqnr_db > least(frame, 0.0).sqnr_db


@pytest.mark.parametrize("which", [pytest.param("optimum", marks=pytest.mark.xfail(
    strict=True, reason="listed miss douse:budget:cg-states: 0.682 Vref and 0.521 Vref at the optimum g")), "unit"])
def test_cg_loop_states_stay_within_0_68_and_0_52_vref(plan, frame, which):
    g = loops.optimum(plan) if which == "optimum" else UNIT
    found = least(frame, g)
    assert found.y1_max_v <= 0.68 * plan.vref
    assert found.y2_max_v <= 0.52 * plan.vref


# Finding C4

DC_MISS = pytest.mark.xfail(strict=True, reason="listed miss douse:budget:dc-error: -5.418e-4 Vref at 0.8 Vref")


@pytest.mark.parametrize("g, level", [(g, level) for g in (4e-4, UNIT) for level in DC_LEVELS
                                      if not (g == UNIT and level == 0.8)] + [pytest.param(UNIT, 0.8, marks=DC_MISS)])
def test_cg_loop_reads_dc_low(plan, g, level):
    error = loops.dc_error(replace(plan, g=g), level)
    assert -CG_DC_ERROR <= error < 0


@pytest.mark.parametrize("level", DC_LEVELS)
def test_plain_loop_keeps_dc(plan, level):
    assert abs(loops.dc_error(plan, level)) <= PLAIN_DC_ERROR


@pytest.mark.parametrize("level, count, settle, words", [
    (1.0, 1024, 256, "inside -1 to 1"),
    (-1.0, 1024, 256, "inside -1 to 1"),
    (math.nan, 1024, 256, "inside -1 to 1"),
    ("0.5", 1024, 256, "inside -1 to 1"),
    (0.5, 1024, 1024, "leaves none"),
    (0.5, 1024, -1, "at least 0"),
    (0.5, 1024.0, 256, "whole number"),
])
def test_garbled_dc_run_fails(plan, level, count, settle, words):
    with pytest.raises(ModelError, match=words):
        loops.dc_error(plan, level, count, settle)


def test_dc_run_just_inside_its_limits_runs(plan):
    assert math.isfinite(loops.dc_error(plan, 0.99, 1024, 1023))
    assert math.isfinite(loops.dc_error(plan, -0.99, 1024, 0))


# Worst tone

def rows(sqnrs, firsts=(0.40, 0.41, 0.39), g=UNIT):
    return pd.DataFrame({"g": g, "tone_hz": [113.28125, 332.03125, 910.15625][:len(sqnrs)], "sqnr_db": sqnrs,
                         "noise_v2": [1e-10] * len(sqnrs), "y1_max_v": list(firsts)[:len(sqnrs)],
                         "y2_max_v": [0.30] * len(sqnrs)})


@pytest.mark.parametrize("sqnrs, tone", [([84.0, 86.0], 113.28125), ([86.0, 84.0], 332.03125)])
def test_worst_picks_the_least_sqnr(sqnrs, tone):
    assert loops.worst(rows(sqnrs)).iloc[0].tone_hz == tone


def test_worst_tie_goes_to_the_first_tone():
    assert loops.worst(rows([85.0, 85.0, 85.0])).iloc[0].tone_hz == 113.28125


@pytest.mark.parametrize("firsts", [(0.40, 0.42), (0.42, 0.40)])
def test_worst_keeps_the_largest_state_of_any_tone(firsts):
    assert loops.worst(rows([85.0, 84.0], firsts)).iloc[0].y1_max_v == 0.42


def test_worst_gives_one_row_per_g_in_order():
    frame = pd.concat([rows([88.0, 87.0], g=UNIT), rows([84.0, 85.0], g=0.0)])
    found = loops.worst(frame)
    assert list(found.g) == [0.0, UNIT]
    assert list(found.sqnr_db) == [84.0, 87.0]


@pytest.mark.parametrize("garble, words", [
    (lambda frame: frame.drop(columns="noise_v2"), "no column noise_v2"),
    (lambda frame: frame.iloc[0:0], "no rows"),
    (lambda frame: frame.assign(sqnr_db=[85.0, math.nan]), "sqnr_db in row 1 is nan"),
    (lambda frame: frame.assign(sqnr_db=[math.inf, 85.0]), "sqnr_db in row 0 is inf"),
    (lambda frame: frame.assign(tone_hz=["low", "high"]), "not a number"),
])
def test_garbled_sweep_fails(garble, words):
    with pytest.raises(ModelError, match=words):
        loops.worst(garble(rows([84.0, 85.0])))


# Plot

def test_plot_writes_a_png(plan, frame, tmp_path):
    path = loops.plot(tmp_path / "loops.png", loops.worst(frame), {"plain loop": 0.0, "Cg loop": UNIT})
    assert Path(path).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("found, marks, words", [
    (rows([84.0]), {"Cg loop": math.nan}, "finite g"),
    (rows([84.0]).iloc[0:0], {"Cg loop": UNIT}, "no rows"),
    (rows([84.0]).drop(columns="sqnr_db"), {}, "no column sqnr_db"),
])
def test_garbled_plot_fails(tmp_path, found, marks, words):
    with pytest.raises(ModelError, match=words):
        loops.plot(tmp_path / "loops.png", found, marks)
