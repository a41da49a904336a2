"""Noise allocation across integrators: least total current under a total in-band noise, by optimiser and by the
closed form of the thesis (section 3.4.2, equation 3.27)."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Allocation:
    """Noise powers at each integrator's input, their costs and shares. Noise share is of the output noise."""

    noise: tuple
    cost: tuple
    weights: tuple

    @property
    def total_cost(self):
        return float(sum(self.cost))

    @property
    def output_noise(self):
        return float(sum(weight * noise for weight, noise in zip(self.weights, self.noise)))

    @property
    def noise_shares(self):
        total = self.output_noise
        return tuple(weight * noise / total for weight, noise in zip(self.weights, self.noise))

    @property
    def cost_shares(self):
        total = self.total_cost
        return tuple(cost / total for cost in self.cost)


def _positive(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} must be positive finite numbers, not {values!r}") from None
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise BudgetError(f"{name} must be positive finite numbers, not {values!r}")
    return values


def _total(total):
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) or not total > 0:
        raise BudgetError(f"the total noise must be a positive number, not {total!r}")
    return float(total)


def closed_form(costs, weights, total):
    """Allocation for costs of the form K_i / P_i: P_i = sqrt(K_i / a_i) / lambda, with
    lambda = sum sqrt(a_i K_i) / total."""
    costs, weights = _positive("the costs", costs), _positive("the weights", weights)
    if len(costs) != len(weights):
        raise BudgetError(f"{len(costs)} costs for {len(weights)} weights")
    total = _total(total)
    scale = np.sum(np.sqrt(weights * costs)) / total
    noise = np.sqrt(costs / weights) / scale
    return Allocation(tuple(noise.tolist()), tuple((costs / noise).tolist()), tuple(weights.tolist()))


def optimise(functions, weights, total, start=None):
    """Least sum f_i(P_i) with sum a_i P_i = total, by SLSQP on the logarithm of each noise power.

    Each function returns a cost for a noise power; math.inf marks a noise no design reaches.
    """
    weights = _positive("the weights", weights)
    functions = list(functions)
    if len(functions) != len(weights):
        raise BudgetError(f"{len(functions)} cost functions for {len(weights)} weights")
    total = _total(total)
    guess = np.full(len(weights), total / (len(weights) * weights)) if start is None else _positive("the start",
                                                                                                    start)

    # Normalised so that the solver's tolerances mean the same at every scale
    reference = sum(function(value) for function, value in zip(functions, guess))
    if not math.isfinite(reference) or not reference > 0:
        raise BudgetError(f"the costs at the start {guess.tolist()} are {reference!r}; start where every integrator "
                          f"is feasible")

    def objective(logs):
        if np.max(np.abs(logs)) > 700:
            return 1e30
        cost = sum(function(math.exp(value)) for function, value in zip(functions, logs))
        return cost / reference if math.isfinite(cost) else 1e30

    def constraint(logs):
        return float(np.dot(weights, np.exp(np.clip(logs, -700, 700))) / total - 1)

    found = minimize(objective, np.log(guess), method="SLSQP", constraints=[{"type": "eq", "fun": constraint}],
                     options={"ftol": 1e-12, "maxiter": 500})
    noise = np.exp(found.x)
    costs = [function(value) for function, value in zip(functions, noise)]
    if not found.success or abs(constraint(found.x)) > 1e-6 or not all(map(math.isfinite, costs)):
        raise BudgetError(f"the optimiser found no allocation for a total of {total:.4g}: {found.message}")
    return Allocation(tuple(noise.tolist()), tuple(float(cost) for cost in costs), tuple(weights.tolist()))


def agreement(first, second):
    """Largest relative difference of the noise powers and the costs of two allocations."""
    pairs = list(zip(first.noise, second.noise)) + list(zip(first.cost, second.cost))
    return max(abs(a - b) / abs(b) for a, b in pairs)


# Share of the first integrator

def _weights(weights):
    return _positive("the weights", weights)


def _shares(shares):
    try:
        shares = np.asarray(shares, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"the shares must be numbers, not {shares!r}") from None
    if shares.ndim != 1 or not len(shares) or not np.all(np.isfinite(shares)):
        raise BudgetError(f"the shares must be one row of finite numbers, not {shares!r}")
    if not np.all((shares > 0) & (shares < 1)):
        raise BudgetError(f"every share must lie strictly between 0 and 1, not {shares.tolist()}")
    return shares


def share_curve(functions, weights, total, shares):
    """Least total cost for each share s of the output noise given to the first integrator.

    The first integrator's noise is s total / a_1, and the rest (1 - s) total is spread over the others by
    optimise, or given whole to the second when there is no other. Returns a DataFrame of share, total_cost,
    noise_i and cost_i (i from 1).
    """
    import pandas

    weights = _weights(weights)
    functions = list(functions)
    if len(functions) != len(weights):
        raise BudgetError(f"{len(functions)} cost functions for {len(weights)} weights")
    if len(weights) < 2:
        raise BudgetError("a share curve needs two or more integrators")
    if not all(callable(function) for function in functions):
        raise BudgetError("every cost must be a function of the noise power")
    total = _total(total)
    shares = _shares(shares)

    rows = []
    for share in shares.tolist():
        rest = (1 - share) * total
        if len(weights) == 2:
            others = [rest / weights[1]]
        else:
            others = list(optimise(functions[1:], weights[1:], rest).noise)
        noise = [share * total / weights[0]] + others
        costs = [float(function(value)) for function, value in zip(functions, noise)]
        if not all(math.isfinite(cost) and cost >= 0 for cost in costs):
            raise BudgetError(f"the costs at a share of {share:g} are {costs}")
        row = {"share": share, "total_cost": sum(costs)}
        row |= {f"noise_{index}": value for index, value in enumerate(noise, 1)}
        row |= {f"cost_{index}": value for index, value in enumerate(costs, 1)}
        rows.append(row)
    return pandas.DataFrame(rows)


def plot_share(path, frame, optimum_share, ylabel, title):
    """PNG of the total cost against the first integrator's share of the output noise, the optimum marked."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    if missing := [column for column in ("share", "total_cost") if column not in getattr(frame, "columns", ())]:
        raise BudgetError(f"the share curve has no column {', '.join(missing)}")
    ordered = frame.sort_values("share")
    try:
        shares = ordered["share"].to_numpy(dtype=float)
        costs = ordered["total_cost"].to_numpy(dtype=float)
    except (TypeError, ValueError):
        raise BudgetError("the share curve holds a value that is not a number") from None
    if len(shares) < 2 or not np.all(np.isfinite(shares)) or not np.all(np.isfinite(costs)):
        raise BudgetError("the share curve needs two or more rows of finite numbers")
    if isinstance(optimum_share, bool) or not isinstance(optimum_share, (int, float)) or \
            not shares[0] <= optimum_share <= shares[-1]:
        raise BudgetError(f"the optimum share {optimum_share!r} is not a number within the curve's shares "
                          f"{shares[0]:g} to {shares[-1]:g}")

    optimum_cost = float(np.interp(optimum_share, shares, costs))
    figure = Figure(figsize=(7, 4.5), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.plot(100 * shares, costs, "-", linewidth=1.2)
    axes.axvline(100 * optimum_share, color="k", linestyle="--", linewidth=0.8)
    axes.plot([100 * optimum_share], [optimum_cost], "o", color="C3",
              label=f"optimum: {100 * optimum_share:.1f} %, {optimum_cost:.4g}")
    axes.set_xlabel("share of the output noise given to the first integrator (%)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=9)
    figure.savefig(path, dpi=100)
    return path
