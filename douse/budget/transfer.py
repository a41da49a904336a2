"""Noise transfer functions of dsm2's loop, from the behavioural loop's own equations with the quantizer replaced by
its gain 1/(c1 c2) and an additive error."""

import numpy as np

from douse.budget.allocate import BudgetError
from douse.budget.weights import inband


def matrices(plan, g=None):
    """(A, C, k) of x[n+1] = A x[n] + B w[n], v[n] = C x[n] + e[n], for x = (y1, y2)."""
    g = plan.g if g is None else g
    gain = 1 / (plan.c1 * plan.c2)
    a = np.array([[1.0, -g - plan.c1 * gain], [plan.c2, 1.0 - plan.b2 * gain]])
    return a, np.array([0.0, gain]), gain


# Where each source enters: (B, D) with the source in the units of its integrator's input
ENTRIES = {"input": ((1, 0), 0.0), "int1": ((1, 0), 0.0), "int2": ((0, 1), 0.0), "quantizer": (None, 1.0)}


def response(plan, source, frequency, g=None):
    """Complex response from a source to v at frequencies in Hz."""
    if source not in ENTRIES:
        raise BudgetError(f"no noise source {source!r}; the loop has {', '.join(ENTRIES)}")
    a, c, gain = matrices(plan, g)
    column, direct = ENTRIES[source]
    if column is None:
        b = np.array([-plan.c1, -plan.b2])
    else:
        b = np.array([plan.c1 * column[0], plan.c2 * column[1]])
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / plan.fs)
    found = np.empty(z.shape, dtype=complex)
    for index, point in np.ndenumerate(z):
        found[index] = c @ np.linalg.solve(point * np.eye(2) - a, b) + direct
    return found


def weight(plan, source, g=None):
    """In-band output power of v per unit variance of a white source sampled once a period, referred to the input
    by the signal transfer at the band's middle."""
    signal = abs(response(plan, "input", [plan.band / 2], g)[0]) ** 2
    return inband(lambda normalised: response(plan, source, normalised * plan.fs, g), plan.osr) / signal


def weights(plan, g=None):
    return {name: weight(plan, name, g) for name in ("int1", "int2")}
