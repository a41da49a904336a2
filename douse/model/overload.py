"""Recovery of the behavioural loop after its input has been held past full scale."""

import math
import numbers
from dataclasses import dataclass, replace

import numpy as np

from douse.model import loop, plan as record
from douse.model.integrator import ModelError

KEYS = ("levels", "hold_periods", "watch_periods", "stay_periods", "margin")
SIGNS = (1, -1)


@dataclass(frozen=True)
class Setting:
    levels: tuple
    hold: int
    watch: int
    stay: int
    margin: float
    limit: int


@dataclass(frozen=True)
class Case:
    """One overload and its recovery. periods is None where the loop never returned to its normal states. held is
    the largest |y1| and |y2| over the hold, envelope those of the reference run, and late the largest state over
    the last stay periods of the watch as a share of its envelope."""

    loop: str
    corner: str
    temp: float
    range_v: float
    level: float
    sign: int
    tone_hz: float
    held: tuple
    envelope: tuple
    periods: object
    late: float


def setting(spec):
    """The check's record [model.overload] with the pin table's limit; a missing or garbled record raises
    ModelError."""
    pins = record.input_range(spec)
    where = f"{spec.path} [model.overload]"
    found = record.table(f"{spec.path} [model]", spec.section("model"), "overload")
    record.unknown(where, found, KEYS)
    levels = found.get("levels")
    if not isinstance(levels, list) or not levels:
        raise ModelError(f"{where} levels must be a list of shares of full scale, not {levels!r}")
    levels = tuple(float(record.number(where, {"levels": level}, "levels", above=0, high=2)) for level in levels)
    if max(levels) < pins.overload:
        raise ModelError(f"{where} levels stop at {max(levels):g} of full scale, under the {pins.overload:g} of "
                         f"the pin table")
    hold = record.number(where, found, "hold_periods", low=1, whole=True)
    watch = record.number(where, found, "watch_periods", low=2, whole=True)
    stay = record.number(where, found, "stay_periods", low=1, whole=True)
    # The watch must hold a recovery just past the limit and the normal stretch after it
    if watch < pins.recovery_periods + 1 + stay:
        raise ModelError(f"{where} watch_periods = {watch} must hold the limit of {pins.recovery_periods} periods, "
                         f"one more, and stay_periods = {stay}")
    margin = float(record.number(where, found, "margin", low=0, high=0.5))
    return Setting(levels, hold, watch, stay, margin, pins.recovery_periods)


def loops(spec, plan):
    """{name: plan} of the plain loop and of the Cg loop with the allocation's g."""
    allocation = spec.table.get("allocation")
    g = allocation.get("g") if isinstance(allocation, dict) else None
    if isinstance(g, bool) or not isinstance(g, numbers.Real) or not math.isfinite(g) or g == 0 \
            or abs(g) > record.G_LIMIT:
        raise ModelError(f"{spec.path}: the Cg loop needs the [allocation] g, a finite number other than 0 within "
                         f"+-{record.G_LIMIT:g}, not {g!r}")
    return {"plain": replace(plan, g=0.0), "Cg": replace(plan, g=float(g))}


def recovery(y1, y2, envelope, margin, stay):
    """Periods from the fall of the input until every later state lies within the envelope widened by margin, or
    None where fewer than stay normal periods end the record. States are differential, one a period, from the fall
    on."""
    y1, y2 = (np.asarray(states, dtype=float) for states in (y1, y2))
    if y1.ndim != 1 or y1.shape != y2.shape or not len(y1):
        raise ModelError("the states after the fall must be two 1-D sequences of one length")
    if not (np.all(np.isfinite(y1)) and np.all(np.isfinite(y2))):
        raise ModelError("a state after the fall is not a finite voltage")
    if len(envelope) != 2 or not all(isinstance(value, numbers.Real) and math.isfinite(value) and value > 0
                                     for value in envelope):
        raise ModelError(f"an envelope is two voltages above 0, not {envelope!r}")
    if isinstance(margin, bool) or not isinstance(margin, numbers.Real) or not 0 <= margin < math.inf:
        raise ModelError(f"a margin is a finite share of at least 0, not {margin!r}")
    if isinstance(stay, bool) or not isinstance(stay, numbers.Integral) or not 1 <= stay <= len(y1):
        raise ModelError(f"the normal stretch is 1 to {len(y1)} periods, not {stay!r}")

    bound1, bound2 = ((1 + margin) * value for value in envelope)
    outside = np.nonzero((np.abs(y1) > bound1) | (np.abs(y2) > bound2))[0]
    periods = int(outside[-1]) + 1 if len(outside) else 0
    return periods if len(y1) - periods >= stay else None


def held_input(plan, index, level, sign, hold, watch):
    """A DC input of sign times level of full scale for hold periods, then the tone of bin index at the plan's
    amplitude from phase zero for watch periods, V differential."""
    if isinstance(level, bool) or not isinstance(level, numbers.Real) or not 0 < level < math.inf:
        raise ModelError(f"an overload level is a share of full scale above 0, not {level!r}")
    if not 0 < plan.amplitude < 1:
        raise ModelError(f"the tone after the overload must lie below full scale, not at {plan.amplitude!r} of it")
    tone = plan.amplitude * plan.vref * np.sin(2 * np.pi * index * np.arange(watch) / plan.count)
    return np.concatenate([np.full(hold, sign * level * plan.vref), tone])


def cases(plans, where, setting, corner):
    """Every overload of the setting for each loop of plans at one point, with every effect on and both states
    clipped at the point's range."""
    limits = where.ranges
    if len(limits) != 2 or not all(isinstance(value, numbers.Real) and 0 < value < math.inf for value in limits):
        raise ModelError(f"the overload check needs an OTA output range to clip at, not {limits!r}")
    effects = loop.Effects()
    found = []
    for name, plan in plans.items():
        for frequency in plan.tones_hz:
            index, u = loop.tone(plan, frequency)
            envelope = loop.run(plan, u, effects, where).largest()
            for level in setting.levels:
                for sign in SIGNS:
                    run = loop.run(plan, held_input(plan, index, level, sign, setting.hold, setting.watch), effects,
                                   where)
                    y1, y2 = run.y1[setting.hold:], run.y2[setting.hold:]
                    periods = recovery(y1, y2, envelope, setting.margin, setting.stay)
                    late = max(float(np.max(np.abs(y1[-setting.stay:]))) / envelope[0],
                               float(np.max(np.abs(y2[-setting.stay:]))) / envelope[1])
                    held = (float(np.max(np.abs(run.y1[:setting.hold + 1]))),
                            float(np.max(np.abs(run.y2[:setting.hold + 1]))))
                    found.append(Case(name, corner, where.temp_c, float(limits[0]), level, sign,
                                      index * plan.fs / plan.count, held, envelope, periods, late))
    return found


def worst(found):
    """The case with the most periods, one that never returned before any; the first on a tie."""
    found = list(found)
    if not found:
        raise ModelError("no recovery to pick the worst of")
    chosen = found[0]
    for case in found[1:]:
        if chosen.periods is not None and (case.periods is None or case.periods > chosen.periods):
            chosen = case
    return chosen


def worst_cases(found):
    """{(loop, level): worst case}, in the order the cases came."""
    groups = {}
    for case in found:
        groups.setdefault((case.loop, case.level), []).append(case)
    return {key: worst(group) for key, group in groups.items()}


def judge(found, limit):
    """Misses of the worst case of each loop and level against the limit in periods."""
    misses = []
    for (name, level), case in worst_cases(found).items():
        where = (f"{case.corner}, {case.temp:g} C, {case.tone_hz:.0f} Hz after {'+' if case.sign > 0 else '-'}"
                 f"{level:.1f} of full scale")
        if case.periods is None:
            misses.append(f"the {name} loop never returned to its normal states ({where})")
        elif case.periods > limit:
            misses.append(f"the {name} loop took {case.periods} periods to return to its normal states, past the "
                          f"{limit} allowed ({where})")
    return misses
