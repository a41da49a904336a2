"""Quantization share of the plain and the Cg loop, from the sndr bench's own tones, record length and window."""

import math
import numbers
from dataclasses import replace

import numpy as np
import pandas as pd

from douse.model import loop
from douse.model.integrator import ModelError
from douse.model.plan import G_LIMIT
from douse.model.spectrum import sndr

# Default sweep in steps of 1e-4, from Cg wired straight (g < 0) to two and a half times the optimum
GAINS = tuple(round(step * 1e-4, 12) for step in range(-6, 11))
COLUMNS = ("g", "tone_hz", "sqnr_db", "noise_v2", "y1_max_v", "y2_max_v")

# DC transfer
DC_COUNT = 2 ** 17
DC_SETTLE = 2 ** 12


def optimum(plan):
    """g that puts the NTF zeros at pi / (OSR sqrt 3), the least in-band noise of a second-order loop."""
    return (math.pi / (plan.osr * math.sqrt(3))) ** 2 / plan.c2


def default_gains(plan):
    return tuple(sorted({*GAINS, optimum(plan)}))


def _gain(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelError(f"a Cg coefficient g must be a finite number, not {value!r}")
    if abs(value) > G_LIMIT:
        raise ModelError(f"a Cg coefficient g = {value!r} must lie within +-{G_LIMIT:g}")
    return float(value)


def sweep(plan, gains=None):
    """One row per g and tone of the ideal loop at the plan's amplitude, record length and seed."""
    gains = default_gains(plan) if gains is None else [_gain(value) for value in gains]
    if not gains:
        raise ModelError("a sweep needs at least one g")

    tones = [loop.tone(plan, frequency) for frequency in plan.tones_hz]
    rows = []
    for g in gains:
        varied = replace(plan, g=g)
        for index, u in tones:
            run = loop.run(varied, u, loop.Effects.ideal())
            result = sndr(run.bits, index, plan.osr)
            first, second = run.largest()
            # The bits are +-1, so the noise is in Vref^2
            rows.append({"g": g, "tone_hz": index * plan.fs / plan.count, "sqnr_db": result.sndr_db,
                         "noise_v2": result.noise * plan.vref ** 2, "y1_max_v": first, "y2_max_v": second})
    return pd.DataFrame(rows, columns=COLUMNS)


def _checked(frame, columns=COLUMNS):
    if not isinstance(frame, pd.DataFrame):
        raise ModelError(f"a sweep is a table, not {type(frame).__name__}")
    if missing := [column for column in columns if column not in frame.columns]:
        raise ModelError(f"the sweep has no column {', '.join(missing)}")
    if frame.empty:
        raise ModelError("the sweep has no rows")
    try:
        values = frame[list(columns)].to_numpy(dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"the sweep holds a value that is not a number ({error})") from None
    bad = ~np.isfinite(values)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        value = float(values[row, column])
        raise ModelError(f"the sweep's {columns[column]} in row {row} is {value!r}, not a finite number")
    return pd.DataFrame(values, columns=columns)


def worst(frame):
    """One row per g: the tone of least SQNR (the first on a tie) and the largest states over every tone."""
    table = _checked(frame)
    rows = []
    for g, group in table.groupby("g", sort=True):
        chosen = group.iloc[int(np.argmin(group.sqnr_db.to_numpy()))]
        rows.append({"g": g, "tone_hz": chosen.tone_hz, "sqnr_db": chosen.sqnr_db, "noise_v2": chosen.noise_v2,
                     "y1_max_v": group.y1_max_v.max(), "y2_max_v": group.y2_max_v.max()})
    return pd.DataFrame(rows, columns=COLUMNS)


def plot(path, frame, marks):
    """Worst-tone SQNR against g, with each of marks ({label: g}) drawn as a vertical line."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    table = _checked(frame, ("g", "tone_hz", "sqnr_db")).sort_values("g")
    for label, value in marks.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ModelError(f"the mark {label!r} is a finite g, not {value!r}")

    figure = Figure(figsize=(8, 4.5), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.plot(table.g * 1e4, table.sqnr_db, "-", color="0.6", linewidth=1)
    for tone, group in table.groupby("tone_hz"):
        axes.plot(group.g * 1e4, group.sqnr_db, "o", label=f"worst at {tone:.0f} Hz")
    for (label, value), colour in zip(marks.items(), ("k", "C3", "C4", "C5", "C6")):
        axes.axvline(value * 1e4, color=colour, linestyle="--", linewidth=0.9, label=f"{label}, g = {value:.3g}")
    axes.set_xlabel("g (1e-4)")
    axes.set_ylabel("worst-tone SQNR (dB)")
    axes.set_title("Ideal loop against the Cg coefficient")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.savefig(path, dpi=100)
    return path


def dc_error(plan, level, count=DC_COUNT, settle=DC_SETTLE):
    """Mean output less the DC input, as shares of Vref, of the ideal loop at the plan's g over count periods,
    leaving out the first settle."""
    if isinstance(level, bool) or not isinstance(level, numbers.Real) or not -1 < level < 1:
        raise ModelError(f"a DC level is a share of Vref inside -1 to 1, not {level!r}")
    for name, value in (("count", count), ("settle", settle)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
            raise ModelError(f"a {name} of periods is a whole number of at least 0, not {value!r}")
    if not settle < count:
        raise ModelError(f"a DC run of {count} periods leaves none after settling for {settle}")

    bits = loop.run(plan, np.full(count, level * plan.vref), loop.Effects.ideal()).bits
    return float(np.mean(bits[settle:])) - level
