import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from douse import spec as specification
from douse.model import build, loop, overload, plan as record, swing
from douse.model.integrator import ModelError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "dsm2.toml"
LOOPS = ("plain", "Cg")
LEVELS = (0.8, 1.0, 1.2)


@pytest.fixture(scope="module")
def spec():
    return specification.load(SPEC)


@pytest.fixture(scope="module")
def plan(spec):
    return record.read(spec)


@pytest.fixture(scope="module")
def checked(spec, plan, tables):
    return build.overload_check(spec, tables, plan)


@pytest.fixture(scope="module")
def narrowest(spec, plan, tables):
    return build.conditions(spec, tables, plan, "ss", 125.0)


def states(outside, length=2048, envelope=0.2, past=0.5):
    """y1 past the envelope for the first outside periods after the fall, normal after."""
    y1 = np.full(length, 0.5 * envelope)
    y1[:outside] = past
    return y1, np.full(length, 0.5 * envelope)


def case(periods, level=1.2, name="plain"):
    return overload.Case(name, "ss", 125.0, 0.686, level, -1, 910.16, (0.686, 0.686), (0.41, 0.31), periods, 1.0)


# The check on the record

MISS = pytest.mark.xfail(strict=True, reason="listed miss douse:model:overload-recovery in signoff/pending")


@pytest.mark.parametrize("name, level", [
    ("plain", 0.8), pytest.param("plain", 1.0, marks=MISS), pytest.param("plain", 1.2, marks=MISS),
    ("Cg", 0.8), pytest.param("Cg", 1.0, marks=MISS), pytest.param("Cg", 1.2, marks=MISS),
])
def test_loop_returns_within_the_pin_table_limit(checked, name, level):
    setting, found, _ = checked
    chosen = overload.worst_cases(found)[name, level]
    assert isinstance(chosen.periods, int)
    assert chosen.periods <= setting.limit, (f"{chosen.periods} periods at {chosen.corner}, {chosen.temp:g} C, "
                                             f"{chosen.range_v:.3f} V")


def test_setting_follows_the_pin_table(spec):
    setting = overload.setting(spec)
    assert setting.limit == 16
    assert max(setting.levels) == record.input_range(spec).overload == 1.2
    assert (setting.hold, setting.margin) == (2000, 0.1)


def test_every_point_of_the_headroom_check_is_run(spec, checked):
    _, found, _ = checked
    assert {(item.corner, item.temp) for item in found} == set(swing.points(spec))
    assert len(found) == 15 * len(LOOPS) * len(LEVELS) * 2 * 3


def test_overload_past_full_scale_clips_both_states(checked):
    _, found, _ = checked
    clipped = [item for item in found if item.level == 1.2]
    assert clipped and all(item.held == pytest.approx((item.range_v, item.range_v)) for item in clipped)


def test_cg_loop_takes_the_allocation_g(spec, plan):
    plans = overload.loops(spec, plan)
    assert plans["plain"].g == 0.0
    assert plans["Cg"].g == spec.table["allocation"]["g"]


def test_recovery_at_the_narrowest_range_is_within_the_limit(checked):
    setting, found, _ = checked
    chosen = [item for item in found if (item.corner, item.temp) == ("ss", 125.0)]
    assert max(item.periods for item in chosen) <= setting.limit


def test_wider_clip_on_the_same_loop_misses_the_limit(spec, plan, narrowest):
    # The same loop with its outputs allowed to 1.0 V, about the widest range of the record (ff, -40 C)
    setting = replace(overload.setting(spec), levels=(1.2,))
    wide = replace(narrowest, ranges=(1.0, 1.0))
    found = overload.cases({"plain": plan}, wide, setting, "ss")
    assert overload.worst(found).periods > setting.limit
    assert overload.judge(found, setting.limit)


# Recovery count

@pytest.mark.parametrize("outside, periods, misses", [(16, 16, 0), (17, 17, 1)])
def test_recovery_just_past_the_limit_fails(outside, periods, misses):
    found = overload.recovery(*states(outside), (0.2, 0.2), 0.1, 1024)
    assert found == periods
    assert len(overload.judge([case(found)], 16)) == misses


def test_state_at_the_widened_envelope_is_normal_and_just_past_is_not():
    y1, y2 = states(0)
    y1[5] = 0.22
    assert overload.recovery(y1, y2, (0.2, 0.2), 0.1, 1024) == 0
    y1[5] = 0.2201
    assert overload.recovery(y1, y2, (0.2, 0.2), 0.1, 1024) == 6


def test_second_state_counts_as_well():
    y1, y2 = states(0)
    y2[9] = 0.3
    assert overload.recovery(y1, y2, (0.2, 0.2), 0.1, 1024) == 10


@pytest.mark.parametrize("outside", [2048, 1025])
def test_loop_that_never_returns_fails_without_a_number(outside):
    assert overload.recovery(*states(outside), (0.2, 0.2), 0.1, 1024) is None
    misses = overload.judge([case(None)], 16)
    assert misses and "never returned" in misses[0]


def test_loop_that_returns_with_exactly_the_stay_left_passes():
    assert overload.recovery(*states(1024), (0.2, 0.2), 0.1, 1024) == 1024


# Worst case

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_recovery_is_picked_in_either_order(order):
    found = [case(12), case(17)]
    assert overload.worst([found[index] for index in order]).periods == 17


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_loop_that_never_returns_is_worse_than_any_count(order):
    found = [case(300), case(None)]
    assert overload.worst([found[index] for index in order]).periods is None


def test_worst_cases_are_grouped_by_loop_and_level():
    found = [case(8, 1.0), case(13, 1.2), case(11, 1.2), case(17, 1.2, "Cg")]
    chosen = overload.worst_cases(found)
    assert {key: value.periods for key, value in chosen.items()} == {("plain", 1.0): 8, ("plain", 1.2): 13,
                                                                     ("Cg", 1.2): 17}


def test_no_recovery_to_pick_fails():
    with pytest.raises(ModelError, match="no recovery"):
        overload.worst([])


def test_summary_names_the_worst_point_of_each_level():
    setting = overload.Setting((1.0, 1.2), 2000, 2048, 1024, 0.1, 16)
    lines = build._overload_summary(setting, [case(8, 1.0), case(None, 1.2)])
    assert "| plain | 1.0 | 8 | ss, 125 C | 0.686 | 910.16 | - |" in lines
    assert "| plain | 1.2 | never | ss, 125 C | 0.686 | 910.16 | - |" in lines


# Missing or garbled input

def test_conditions_without_a_range_fail(spec, plan):
    with pytest.raises(ModelError, match="needs an OTA output range"):
        overload.cases({"plain": plan}, loop.Conditions(), overload.setting(spec), "tt")


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_state_that_is_not_finite_fails(bad):
    y1, y2 = states(3)
    y2[100] = bad
    with pytest.raises(ModelError, match="not a finite voltage"):
        overload.recovery(y1, y2, (0.2, 0.2), 0.1, 1024)


@pytest.mark.parametrize("envelope, margin, stay, words", [
    ((0.2, 0.0), 0.1, 1024, "envelope"),
    ((0.2,), 0.1, 1024, "envelope"),
    ((0.2, math.nan), 0.1, 1024, "envelope"),
    ((0.2, 0.2), -0.1, 1024, "margin"),
    ((0.2, 0.2), 0.1, 4096, "normal stretch"),
])
def test_garbled_recovery_input_fails(envelope, margin, stay, words):
    with pytest.raises(ModelError, match=words):
        overload.recovery(*states(3), envelope, margin, stay)


def test_states_of_unequal_length_fail():
    with pytest.raises(ModelError, match="one length"):
        overload.recovery(np.zeros(10), np.zeros(9), (0.2, 0.2), 0.1, 5)


@pytest.mark.parametrize("amplitude", [1.0, 1.2])
def test_tone_that_is_not_below_full_scale_fails(plan, amplitude):
    with pytest.raises(ModelError, match="below full scale"):
        overload.held_input(replace(plan, amplitude=amplitude), 29, 1.2, 1, 2000, 2048)


@pytest.mark.parametrize("level", [0.0, -1.2, math.inf, True])
def test_overload_level_that_is_not_a_share_fails(plan, level):
    with pytest.raises(ModelError, match="overload level"):
        overload.held_input(plan, 29, level, 1, 2000, 2048)


def test_held_input_holds_then_falls_to_the_tone(plan):
    u = overload.held_input(plan, 29, 1.2, -1, 2000, 2048)
    assert len(u) == 4048
    assert np.all(u[:2000] == pytest.approx(-0.72))
    assert u[2000] == 0.0
    assert np.max(np.abs(u[2000:])) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("old, new, words", [
    ("[pins.input]", "[pins.inputs]", "no \\[input\\] table"),
    ("largest_dbfs = -3.0", "largest_dbfs = 1.0", "at most 0"),
    ("recovery_periods = 16", "recovery_periods = 16.5", "whole number"),
    ("levels = [0.8, 1.0, 1.2]", "levels = [0.8, 1.0]", "under the 1.2 of the pin table"),
    ("levels = [0.8, 1.0, 1.2]", 'levels = [0.8, "1.0", 1.2]', "must be a number"),
    ("levels = [0.8, 1.0, 1.2]", "levels = []", "must be a list"),
    ("watch_periods = 2048", "watch_periods = 1040", "must hold the limit"),
    ("margin = 0.1", "margin = -0.1", "at least 0"),
    ("hold_periods = 2000", "hold_time = 2000", "unknown keys hold_time"),
])
def test_garbled_overload_record_fails(edited, old, new, words):
    with pytest.raises(ModelError, match=words):
        overload.setting(edited(SPEC, old, new))


def test_overload_record_that_is_missing_fails(edited):
    with pytest.raises(ModelError, match="no \\[overload\\] table"):
        overload.setting(edited(SPEC, "[model.overload]", "[model.overloads]"))


@pytest.mark.parametrize("new", ["gain = 0.00040411", "g = 0.0", "g = 0.5", 'g = "cg"'])
def test_cg_loop_without_the_allocation_g_fails(edited, plan, new):
    with pytest.raises(ModelError, match="needs the \\[allocation\\] g"):
        overload.loops(edited(SPEC, "g = 0.00040411", new), plan)
