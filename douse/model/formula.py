"""The ideal loop against SQNR = 6.02 N + 1.76 - 10 log(pi^2L / (2L + 1)) + (2L + 1) 10 log(OSR).

The formula takes the quantizer error as white with the power step^2 / 12 and a full-scale sine of amplitude
2^(N - 1) step. For N = 1 that sine is twice the DAC level, and in the loop the error v - y2 / (c1 c2) of the
quantizer's exact gain 1 / (c1 c2) is larger than step^2 / 12. The allowance is the sum of both, taken from the
same run: 20 log 2 + 10 log(power of the error / (step^2 / 12)) with step = 2 Vref.
"""

import math
from dataclasses import dataclass

import numpy as np

from douse.model import loop
from douse.model.integrator import ModelError
from douse.model.spectrum import sndr

OSRS = (16, 32, 64, 128)
AMPLITUDES_DBFS = tuple(range(-40, -5, 2))
FULL_SCALE_DB = 20 * math.log10(2)

# Tolerances of the comparison
OSR_SLOPE_DB = 0.5
AMPLITUDE_SLOPE = 0.05
MEAN_RESIDUAL_DB = 1.0
POINT_RESIDUAL_DB = 2.5
# Finding R2: the ideal loop at -6 dBFS
R2_TARGET_DB = 85.0
R2_TOLERANCE_DB = 1.0


def sqnr(bits, order, osr):
    if not (isinstance(bits, int) and bits >= 1 and isinstance(order, int) and order >= 1 and osr >= 1):
        raise ModelError(f"the formula needs N >= 1, L >= 1 and OSR >= 1, not {bits!r}, {order!r}, {osr!r}")
    return (6.02 * bits + 1.76 - 10 * math.log10(math.pi ** (2 * order) / (2 * order + 1))
            + (2 * order + 1) * 10 * math.log10(osr))


def osr_slope(order):
    """dB per doubling of the OSR."""
    return (2 * order + 1) * 10 * math.log10(2)


def allowance(plan, run):
    """dB the 1-bit loop lies under the formula, from the quantizer error of one run."""
    error = run.bits - run.y2 / (plan.c1 * plan.c2 * plan.vref)
    power = float(np.mean(error ** 2))
    return FULL_SCALE_DB + 10 * math.log10(power / (2 ** 2 / 12)), power


@dataclass(frozen=True)
class Point:
    tone_hz: float
    level_dbfs: float
    osr: int
    sndr_db: float
    formula_db: float
    allowance_db: float

    @property
    def predicted_db(self):
        return self.formula_db + self.level_dbfs - self.allowance_db

    @property
    def residual_db(self):
        return self.sndr_db - self.predicted_db


def points(plan, osrs=OSRS, levels=AMPLITUDES_DBFS):
    """The ideal loop over OSR at the plan's amplitude and over input level at the plan's OSR, three tones each."""
    found = []
    plan_level = 20 * math.log10(plan.amplitude)
    for frequency in plan.tones_hz:
        for level in (plan_level, *levels):
            index, u = loop.tone(plan, frequency, 10 ** (level / 20))
            run = loop.run(plan, u, loop.Effects.ideal())
            extra, _ = allowance(plan, run)
            for osr in (osrs if level == plan_level else (plan.osr,)):
                found.append(Point(frequency, level, osr, sndr(run.bits, index, osr).sndr_db, sqnr(1, 2, osr), extra))
    return found


def slope(xs, ys):
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if len(xs) < 2 or len(xs) != len(ys) or np.ptp(xs) == 0 or not np.all(np.isfinite(ys)):
        raise ModelError("a slope needs two or more finite points at different abscissae")
    return float(np.polyfit(xs, ys, 1)[0])


def mean_over_tones(found, key):
    """{abscissa: mean SNDR over the tones} of the points that vary key."""
    groups = {}
    for point in found:
        groups.setdefault(getattr(point, key), []).append(point.sndr_db)
    return {value: float(np.mean(items)) for value, items in sorted(groups.items())}


@dataclass(frozen=True)
class Comparison:
    osr_slope_db: float
    amplitude_slope: float
    mean_residual_db: float
    worst_residual_db: float
    r2: dict

    def misses(self, order=2):
        found = []
        if abs(self.osr_slope_db - osr_slope(order)) > OSR_SLOPE_DB:
            found.append(f"slope against OSR {self.osr_slope_db:.2f} dB per doubling, formula "
                         f"{osr_slope(order):.2f} +- {OSR_SLOPE_DB}")
        if abs(self.amplitude_slope - 1) > AMPLITUDE_SLOPE:
            found.append(f"slope against input level {self.amplitude_slope:.3f} dB/dB, formula 1 +- {AMPLITUDE_SLOPE}")
        if abs(self.mean_residual_db) > MEAN_RESIDUAL_DB:
            found.append(f"mean level {self.mean_residual_db:+.2f} dB off the formula less its allowance")
        if abs(self.worst_residual_db) > POINT_RESIDUAL_DB:
            found.append(f"a point {self.worst_residual_db:+.2f} dB off the formula less its allowance")
        for frequency, value in self.r2.items():
            if abs(value - R2_TARGET_DB) > R2_TOLERANCE_DB:
                found.append(f"{frequency:g} Hz at the plan's amplitude gives {value:.2f} dB, not "
                             f"{R2_TARGET_DB:g} +- {R2_TOLERANCE_DB:g} dB")
        return found


def compare(plan, found):
    plan_level = 20 * math.log10(plan.amplitude)
    by_osr = mean_over_tones([point for point in found if point.level_dbfs == plan_level], "osr")
    by_level = mean_over_tones([point for point in found if point.osr == plan.osr], "level_dbfs")
    residuals = [point.residual_db for point in found if point.osr == plan.osr]
    worst = max(residuals, key=abs)
    r2 = {point.tone_hz: point.sndr_db for point in found if point.level_dbfs == plan_level and point.osr == plan.osr}
    return Comparison(slope(np.log2(list(by_osr)), list(by_osr.values())), slope(list(by_level), list(by_level.values())),
                      float(np.mean(residuals)), float(worst), r2)
