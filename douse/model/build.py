"""douse model: the behavioural loop's figures, its comparison with the formula, the swing check and the cascade."""

import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from douse.gmid import switches as gates
from douse.gmid.table import load
from douse.model import cascade, formula, loop, overload, plan as record, swing
from douse.model.integrator import ModelError
from douse.model.spectrum import plot, sndr, worst

# Points of the plan's SNDR figures, and of the switch corner of finding R6
POINTS = (("tt", 27.0), ("tt", 125.0), ("ss", -40.0))
# Finding R3: the swing is checked at ss, 1.14 V and 125 C
SWING_POINT = ("ss", 125.0)
# The sweep runs on to full scale, past the pin table's largest input, to show where the states stop fitting
SWEEP_TOP_DBFS = 0.0
SWING_STEP_DB = 0.5


@dataclass(frozen=True)
class Report:
    folder: Path
    misses: list
    seconds: float


def conditions(spec, tables, plan, corner, temp):
    """Loop conditions at a corner and temperature: switch curves and the OTA output range from the tables."""
    records = {gate.name: gate for gate in gates.gates(spec)}
    names = {name for stage in plan.switches.values() for name in stage.values()}
    curves = {name: gates.curve(tables, records[name], corner, temp) for name in sorted(names)}
    limit = swing.output_range(spec, corner, temp).differential
    return loop.Conditions(temp_c=temp, ranges=(limit, limit), resistance=curves)


def figures(plan, effects, where, label):
    """One row per tone of the loop under effects and conditions, and the runs."""
    rows, runs = [], {}
    for frequency in plan.tones_hz:
        index, u = loop.tone(plan, frequency)
        run = loop.run(plan, u, effects, where)
        result = sndr(run.bits, index, plan.osr)
        first, second = run.largest()
        rows.append({"case": label, "temp_c": where.temp_c, "tone_hz": index * plan.fs / plan.count,
                     "sndr_db": result.sndr_db, "y1_max_v": first, "y2_max_v": second})
        runs[frequency] = run, result
    return rows, runs


def judged_levels(spec, plan):
    """The plan's amplitude and the pin table's largest input, in dBFS."""
    low, high = 20 * math.log10(plan.amplitude), record.input_range(spec).largest_dbfs
    if high < low:
        raise ModelError(f"{spec.path}: the pin table's largest input, {high:g} dBFS, lies under the record's "
                         f"amplitude, {low:.2f} dBFS")
    return low, high


def swing_check(spec, tables, plan, where=None):
    """Largest states over input level from the plan's amplitude to full scale, with the output range unbounded so
    that clipping cannot hide them. The plan's amplitude and the pin table's largest input are judged. Returns
    (rows, range, misses)."""
    judged = judged_levels(spec, plan)
    where = where or conditions(spec, tables, plan, *SWING_POINT)
    limit = where.ranges[0]
    effects = loop.Effects(range=False)
    rows = []
    levels = sorted({*judged, *np.arange(judged[0], SWEEP_TOP_DBFS, SWING_STEP_DB), SWEEP_TOP_DBFS})
    for level in levels:
        for frequency in plan.tones_hz:
            index, u = loop.tone(plan, frequency, 10 ** (level / 20))
            first, second = loop.run(plan, u, effects, where).largest()
            rows.append({"level_dbfs": level, "tone_hz": index * plan.fs / plan.count, "y1_max_v": first,
                         "y2_max_v": second, "range_v": limit})
    frame = pd.DataFrame(rows)
    return frame, limit, swing_misses(frame, limit, judged)


def swing_misses(frame, limit, levels):
    """Misses of the sweep's states at each judged level; a level the sweep did not run fails."""
    misses = []
    for level in levels:
        chosen = frame[np.isclose(frame.level_dbfs, level)]
        if chosen.empty:
            raise ModelError(f"the swing sweep has no row at {level:.1f} dBFS")
        states = {f"{state} at {level:.1f} dBFS, {tone:g} Hz": value for tone, first, second in
                  zip(chosen.tone_hz, chosen.y1_max_v, chosen.y2_max_v) for state, value in (("y1", first), ("y2", second))}
        misses += swing.check(states, limit)
    return misses


def overload_check(spec, tables, plan, where=None):
    """Overload recovery of both loops at every point of the headroom check, each clipped at its point's range.
    where may hold conditions already read, {(corner, temp): Conditions}. Returns (setting, cases, misses)."""
    setting = overload.setting(spec)
    plans = overload.loops(spec, plan)
    where = where or {}
    found = []
    for corner, temp in swing.points(spec):
        point = where.get((corner, temp)) or conditions(spec, tables, plan, corner, temp)
        found += overload.cases(plans, point, setting, corner)
    return setting, found, overload.judge(found, setting.limit)


def fitting_level(frame):
    """Largest input level whose states stay within the range at every tone, and every level below it too."""
    found = None
    for level, group in frame.groupby("level_dbfs", sort=True):
        if (group[["y1_max_v", "y2_max_v"]].max(axis=1) <= group.range_v).all():
            found = level
        else:
            break
    return found


def _formula_figure(path, plan, found):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(11, 4.5), layout="constrained")
    FigureCanvasAgg(figure)
    by_osr, by_level = figure.subplots(1, 2)
    plan_level = 20 * math.log10(plan.amplitude)
    for frequency in plan.tones_hz:
        points = [point for point in found if point.tone_hz == frequency and point.level_dbfs == plan_level]
        by_osr.plot([point.osr for point in points], [point.sndr_db for point in points], "o", label=f"{frequency:g} Hz")
        points = [point for point in found if point.tone_hz == frequency and point.osr == plan.osr]
        by_level.plot([point.level_dbfs for point in points], [point.sndr_db for point in points], ".",
                      label=f"{frequency:g} Hz")
    osrs = np.array(formula.OSRS)
    extra = np.mean([point.allowance_db for point in found if point.level_dbfs == plan_level])
    by_osr.plot(osrs, [formula.sqnr(1, 2, osr) + plan_level - extra for osr in osrs], "k-",
                label=f"formula less {extra:.1f} dB")
    by_osr.set_xscale("log", base=2)
    by_osr.set_xlabel("OSR")
    by_osr.set_title(f"Ideal loop at {plan_level:.1f} dBFS")
    levels = np.array(formula.AMPLITUDES_DBFS, dtype=float)
    by_level.plot(levels, formula.sqnr(1, 2, plan.osr) + levels - np.mean(
        [point.allowance_db for point in found if point.osr == plan.osr]), "k-", label="formula less mean allowance")
    by_level.set_xlabel("input level (dBFS)")
    by_level.set_title(f"Ideal loop at OSR {plan.osr}")
    for axes in (by_osr, by_level):
        axes.set_ylabel("SNDR (dB)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.savefig(path, dpi=100)


def _swing_figure(path, frame, limit):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7, 4.5), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    for tone, group in frame.groupby("tone_hz"):
        axes.semilogy(group.level_dbfs, group.y1_max_v, "o-", label=f"y1, {tone:.0f} Hz")
        axes.semilogy(group.level_dbfs, group.y2_max_v, "s--", label=f"y2, {tone:.0f} Hz")
    axes.axhline(limit, color="k", linewidth=1)
    axes.annotate(f"OTA range {limit:.3f} V at {SWING_POINT[0]}, {SWING_POINT[1]:g} C", (frame.level_dbfs.min(), limit),
                  textcoords="offset points", xytext=(4, 4), fontsize=8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("largest state (V differential)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.savefig(path, dpi=100)


def benchmark(plan, where):
    """Seconds for one record of the plan's length with every effect on, best of three."""
    _, u = loop.tone(plan, plan.tones_hz[0])
    best = math.inf
    for _ in range(3):
        started = time.perf_counter()
        loop.run(plan, u, loop.Effects(), where)
        best = min(best, time.perf_counter() - started)
    return best


def build(spec, out, tables_folder):
    plan = record.read(spec)
    tables = load(tables_folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    # The summary is written last, so that make never takes a broken build for a whole one
    (out / "model.md").unlink(missing_ok=True)
    misses = []

    # Ideal loop and the plan's figures
    rows, ideal = figures(plan, loop.Effects.ideal(), loop.Conditions(), "ideal")
    for frequency, (run, result) in ideal.items():
        plot(out / f"spectrum_ideal_{frequency:g}.png", run.bits, result, plan.fs, f"Ideal loop, {frequency:g} Hz")
    # Each point's switch curves take seconds to read from the tables, so they are read once
    where = {point: conditions(spec, tables, plan, *point) for point in dict.fromkeys((*POINTS, SWING_POINT))}
    for corner, temp in POINTS:
        found, runs = figures(plan, loop.Effects(), where[corner, temp], f"plan {corner}")
        rows += found
        frequency = worst([(key, value[1]) for key, value in runs.items()])[0]
        run, result = runs[frequency]
        plot(out / f"spectrum_{corner}_{temp:g}.png", run.bits, result, plan.fs,
             f"Every effect, {corner}, {temp:g} C, worst tone {frequency:g} Hz")
    pd.DataFrame(rows).to_csv(out / "sndr.csv", index=False, float_format="%.6g")

    # Formula
    found = formula.points(plan)
    comparison = formula.compare(plan, found)
    misses += [f"formula: {miss}" for miss in comparison.misses()]
    pd.DataFrame([{**point.__dict__, "predicted_db": point.predicted_db, "residual_db": point.residual_db}
                  for point in found]).to_csv(out / "formula.csv", index=False, float_format="%.6g")
    _formula_figure(out / "formula.png", plan, found)

    # Swing
    frame, limit, swing_misses = swing_check(spec, tables, plan, where[SWING_POINT])
    misses += [f"swing: {miss}" for miss in swing_misses]
    frame.to_csv(out / "swing.csv", index=False, float_format="%.6g")
    _swing_figure(out / "swing.png", frame, limit)

    # Overload
    setting, found, overload_misses = overload_check(spec, tables, plan, where)
    misses += [f"overload: {miss}" for miss in overload_misses]
    pd.DataFrame([_case_row(case) for case in found]).to_csv(out / "overload.csv", index=False, float_format="%.6g")

    # Cascade
    if not isinstance(spec.section("model").get("cascade"), dict):
        raise ModelError(f"{spec.path}: no [model.cascade] table")
    mode = cascade.compare(cascade.Cascade.from_record(spec.section("model")["cascade"]))
    cascade.write(out, mode)

    seconds = benchmark(plan, where[POINTS[1]])
    lines = _summary(plan, pd.DataFrame(rows), comparison, frame, limit, seconds,
                     _overload_summary(setting, found) + _cascade_summary(mode), misses)
    (out / "model.md").write_text("\n".join(lines) + "\n")
    return Report(out, misses, seconds)


def _case_row(case):
    return {"loop": case.loop, "corner": case.corner, "temp_c": case.temp, "range_v": case.range_v,
            "level": case.level, "sign": case.sign, "tone_hz": case.tone_hz, "held_y1_v": case.held[0],
            "held_y2_v": case.held[1], "envelope_y1_v": case.envelope[0], "envelope_y2_v": case.envelope[1],
            "periods": case.periods if case.periods is not None else "never", "late": case.late}


def _listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def _overload_summary(setting, found):
    chosen = overload.worst_cases(found)
    names = list(dict.fromkeys(name for name, _ in chosen))
    lines = ["## Overload recovery", "",
             f"After {setting.hold} periods at {_listed([f'{level:.1f}' for level in setting.levels])} times full "
             f"scale, with both states clipped at each point's OTA output range, the loop must be back in its "
             f"normal states within {setting.limit} periods of the fall to the record's tones. Over the last "
             f"{setting.stay} periods of each watch the states reached at most "
             f"{max(case.late for case in found):.3f} of their envelope, against {1 + setting.margin:.2f}. Worst "
             f"case of each level over {len({(case.corner, case.temp) for case in found})} points, both signs and "
             f"the tones:", "",
             "| loop | level | periods | point | range (V) | tone (Hz) | sign |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for name in names:
        for level in setting.levels:
            case = chosen[name, level]
            lines.append(f"| {name} | {level:.1f} | {'never' if case.periods is None else case.periods} | "
                         f"{case.corner}, {case.temp:g} C | {case.range_v:.3f} | {case.tone_hz:.2f} | "
                         f"{'+' if case.sign > 0 else '-'} |")
    return lines + [""]


def _cascade_summary(mode):
    lines = ["## 2-1-1 cascade", "", "| OSR | ideal (dB) | 1 dB loss, simulated (%) | equation 3.3, measured E1 (%) | "
             "equation 3.3, step^2/12 (%) | table 3.2 (%) |", "| --- | --- | --- | --- | --- | --- |"]
    lines += [f"| {found.osr} | {found.ideal_db:.2f} | {found.simulated_pct:.3g} | {found.measured_pct:.3g} | "
              f"{found.analytic_pct:.3g} | {found.table_pct:.3g} |" for found in mode.crossings()]
    return lines + ["", f"E1 power {mode.first_power:.3f}, largest states "
                    + ", ".join(f"{name} {value:.3f}" for name, value in zip(cascade.INTEGRATORS, mode.peaks)), ""]


def _summary(plan, rows, comparison, frame, limit, seconds, extra, misses):
    lines = ["# Behavioural loop of dsm2", "", "| case | temp (C) | tone (Hz) | SNDR (dB) | y1 max (V) | y2 max (V) |",
             "| --- | --- | --- | --- | --- | --- |"]
    lines += [f"| {row.case} | {row.temp_c:g} | {row.tone_hz:.2f} | {row.sndr_db:.2f} | {row.y1_max_v:.3f} | "
              f"{row.y2_max_v:.3f} |" for row in rows.itertuples()]
    lines += ["", f"Ideal loop against the formula: {comparison.osr_slope_db:.2f} dB per doubling of the OSR "
              f"(formula {formula.osr_slope(2):.2f}), {comparison.amplitude_slope:.3f} dB per dB of input, a mean "
              f"level {comparison.mean_residual_db:+.2f} dB and at worst {comparison.worst_residual_db:+.2f} dB off "
              f"the formula less its allowance.", ""]
    level = fitting_level(frame)
    lines += [f"OTA output range at {SWING_POINT[0]}, {SWING_POINT[1]:g} C: {limit:.3f} V differential. "
              f"The states fit up to {level:.1f} dBFS." if level is not None else
              f"OTA output range at {SWING_POINT[0]}, {SWING_POINT[1]:g} C: {limit:.3f} V differential, which no "
              "level of the sweep fits.", ""]
    lines += [f"One record of 2^{plan.periods} periods with every effect on took {seconds:.2f} s.", ""]
    lines += extra
    lines += ["## Misses", ""] + ([f"- {miss}" for miss in misses] or ["None."])
    return lines
