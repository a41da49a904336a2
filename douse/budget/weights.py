"""In-band weight of a noise source from its transfer function to the converter output."""

import math
import numbers

import numpy as np
from scipy.integrate import simpson

from douse.budget.allocate import BudgetError

POINTS = 4097


def _osr(osr):
    if isinstance(osr, bool) or not isinstance(osr, numbers.Real) or not math.isfinite(osr) or not osr >= 1:
        raise BudgetError(f"an oversampling ratio is a finite number of at least 1, not {osr!r}")
    return float(osr)


def grid(osr, points=POINTS):
    """Normalised frequencies (f / fs) from DC to the band edge 1 / (2 osr), both included."""
    osr = _osr(osr)
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or points < 3:
        raise BudgetError(f"a band grid has a whole number of at least 3 points, not {points!r}")
    return np.linspace(0.0, 1 / (2 * osr), int(points))


def inband(response, osr, points=POINTS):
    """(2 / fs) times the integral of |H|^2 over the band, for a unit-variance white source.

    response is a function of normalised frequency (f / fs, an array) or the samples of H on grid(osr, n).
    A source that reaches the output unchanged has a weight of 1 / osr.
    """
    if callable(response):
        frequencies = grid(osr, points)
        try:
            samples = np.asarray(response(frequencies), dtype=complex)
        except (TypeError, ValueError) as error:
            raise BudgetError(f"the response could not be evaluated on the band: {error}") from None
        if samples.shape != frequencies.shape:
            raise BudgetError(f"the response gave {samples.shape} values for {len(frequencies)} frequencies")
    else:
        try:
            samples = np.asarray(response, dtype=complex)
        except (TypeError, ValueError):
            raise BudgetError(f"the response must be a function or numbers, not {response!r}") from None
        if samples.ndim != 1:
            raise BudgetError(f"sampled responses are one row of values, not shape {samples.shape}")
        frequencies = grid(osr, len(samples))
    if not np.all(np.isfinite(samples)):
        raise BudgetError("the response is not finite everywhere in the band")
    return float(2 * simpson(np.abs(samples) ** 2, x=frequencies))


def polynomial(taps, frequencies):
    """sum taps[k] z^-k on the unit circle at normalised frequencies."""
    taps = np.asarray(taps, dtype=float)
    delay = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float))
    return np.polyval(taps[::-1], delay)


def difference(order, frequencies):
    """(1 - z^-1)^order on the unit circle."""
    return (1 - np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float))) ** order


def shaping_share(order, osr):
    """pi^(2L) / ((2L + 1) osr^(2L + 1)), the small-angle in-band share of white noise shaped by (1 - z^-1)^L."""
    if isinstance(order, bool) or not isinstance(order, numbers.Integral) or order < 0:
        raise BudgetError(f"a shaping order is a whole number of at least 0, not {order!r}")
    osr = _osr(osr)
    return math.pi ** (2 * order) / ((2 * order + 1) * osr ** (2 * order + 1))
