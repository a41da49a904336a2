"""Least OTA current of one dsm2 integrator for a given input-referred noise.

The noise splits between kT/C, which sets Cs and Ci, and the OTA's white noise sampled at the end of phase 2, which
sets Cc for a given closed-loop pole. Settling in the integration window, with a slewing part and the pole
beta wu / (1 + beta gm1/gm3), then sets gm1, gm3, the second stage and the slew current, and the gm/ID tables at the
worst temperature for bandwidth turn those into current. We search the kT/C share and the closed-loop pole for the
least current.
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import minimize_scalar

from douse.budget.allocate import BudgetError
from douse.model.integrator import BOLTZMANN, remaining


@dataclass(frozen=True)
class Device:
    """A device group at its design current density: gm/ID at the point that needs the most current, the white
    noise factor sid / (4 kT gm) there, current and gate capacitance per um of width."""

    gm_id: float
    noise_factor: float = 1.0
    id_per_um: float = 1.0
    cgg_per_um: float = 0.0


@dataclass(frozen=True)
class Stage:
    """Design constants of one integrator. Capacitances in F, currents in A, voltages differential.

    dac_share is the DAC capacitor over Cs where the DAC has its own capacitor, so its kT/C adds to the input's.
    loads and sources give the drain-current noise of M4 and M7 against side current (see douse.budget.loads).
    Their in-band flicker counts against the noise at flicker_weight, the integrator's in-band weight, and is left
    out where that is 0, as for an integrator whose noise is shaped.
    """

    name: str
    coefficient: float
    dac_share: float
    step_v: float
    end_error: float
    cp_fixed: float
    cp_per_cs: float
    load_fixed: float
    load_integrate: float
    load_hold: float
    gm1_over_gm3: float
    nondominant: float
    nondominant_noise: float
    cc_min: float
    cs_min: float
    input: Device
    cascode: Device
    driver: Device
    loads: object
    sources: object
    flicker_weight: float = 0.0
    input_width_min: float = 0.0


@dataclass(frozen=True)
class Design:
    stage: Stage
    noise_v2: float
    ktc_share: float
    cs: float
    ci: float
    cp: float
    spread: float
    beta: float
    pole: float
    unity: float
    noise_bandwidth: float
    white_density: float
    gm1: float
    gm3: float
    gm5: float
    cc: float
    slew: float
    input_side: float
    extra_side: float
    second_side: float
    input_width: float
    load_integrate: float
    load_hold: float
    binding: tuple
    # In band, referred to the integrator's input
    load_flicker_v2: float = 0.0

    @property
    def current(self):
        return 2 * (self.input_side + self.extra_side + self.second_side)

    @property
    def ktc_v2(self):
        return self.ktc_share * self.noise_v2

    @property
    def load_flicker_per_sample(self):
        """The loads' in-band flicker as the white noise per sample that would put as much in band."""
        weight = self.stage.flicker_weight
        return self.load_flicker_v2 / weight if weight > 0 else 0.0

    @property
    def sampled_v2(self):
        return self.spread ** 2 * self.white_density * self.noise_bandwidth


def _positive(what, *values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"{what} must be positive numbers, not {values!r}")


def noise_bandwidth(pole, zero, nondominant, beta, unity):
    """Noise bandwidth in Hz of beta H(s) = (1 + s/z) / (1 + s/p + s^2 / (beta wu q)), the closed loop from the OTA's
    input to the summing node with the zero at gm3/Cc and one non-dominant pole q."""
    _positive("the pole, zero, non-dominant pole, beta and unity-gain frequency", pole, zero, nondominant, beta,
              unity)
    a = 1 / zero
    b1 = 1 / pole
    b2 = 1 / (beta * unity * nondominant)
    return (b2 + a * a) / (4 * b1 * b2)


def slew_needed(step, pole, lead, window, error):
    """Least differential slew rate (V/s) that leaves at most error of step after window, or inf."""
    _positive("the step, pole, window and error", step, pole, window, error)
    if isinstance(lead, bool) or not isinstance(lead, (int, float)) or not math.isfinite(lead):
        raise BudgetError(f"the zero's lead must be a number, not {lead!r}")
    # A zero below the pole overshoots by as much as the same lead of the other sign falls short
    if abs(lead) * math.exp(-pole * window) > error:
        return math.inf
    low, high = step * pole * 1e-3, step * pole * 1e3
    if abs(remaining(step, pole, lead, high, window)) > error * step:
        return math.inf
    if abs(remaining(step, pole, lead, low, window)) <= error * step:
        return low
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(remaining(step, pole, lead, middle, window)) <= error * step:
            high = middle
        else:
            low = middle
        if high / low < 1 + 1e-6:
            break
    return high


def _noise_at(stage, kt, gm1):
    """(differential input-referred white density, in-band flicker of M4 and M7) for gm1. M3 and M4 carry gm3's
    current, and M7 adds what the input pair does not give."""
    pair = gm1 / stage.input.gm_id
    cascode = gm1 / (stage.gm1_over_gm3 * stage.cascode.gm_id)
    load_white, load_flicker, _ = stage.loads.at(max(pair, cascode))
    source_white, source_flicker, _ = stage.sources.at(max(0.0, cascode - pair))
    white = 2 * (4 * kt * stage.input.noise_factor * gm1 + load_white + source_white) / gm1 ** 2
    return white, 2 * (load_flicker + source_flicker) / gm1 ** 2


def _input_gm(stage, kt, bandwidth, budget):
    """(gm1, white density, load flicker) that spends budget (V2 per sample) on the sampled white noise and the
    loads' in-band flicker referred to a sample, by fixed-point iteration, since the noise falls close to 1/gm1."""
    gm1 = 8 * kt * stage.input.noise_factor * bandwidth / budget
    for _ in range(60):
        white, flicker = _noise_at(stage, kt, gm1)
        spent = white * bandwidth + (flicker / stage.flicker_weight if stage.flicker_weight > 0 else 0.0)
        step = spent / budget
        gm1 *= step
        if abs(step - 1) < 1e-9:
            return (gm1, *_noise_at(stage, kt, gm1))
    raise BudgetError(f"{stage.name}: the input pair's gm does not settle for a noise of {budget:.3g} V2")


def _loads(stage, cs, cp):
    ci = cs / stage.coefficient
    summing = cs * (1 + stage.dac_share) + cp
    series = ci * summing / (ci + summing)
    hold = ci * cp / (ci + cp)
    return ci, series + stage.load_fixed + stage.load_integrate, hold + stage.load_fixed + stage.load_hold


def _at(stage, noise, share, pole, temp, window):
    """The design at one kT/C share and closed-loop pole, or None where settling cannot be met."""
    kt = BOLTZMANN * (temp + 273.15)
    binding = []
    cs = 4 * kt * (1 + stage.dac_share) / (share * noise)
    if cs < stage.cs_min:
        cs = stage.cs_min
        binding.append("cs floor")
    width = stage.input_width_min
    # The input pair's gate loads the summing node and its width follows the current, so iterate
    for _ in range(6):
        cp = stage.cp_fixed + stage.cp_per_cs * cs + stage.input.cgg_per_um * width
        ci, load_integrate, load_hold = _loads(stage, cs, cp)
        spread = 1 + (cp + stage.dac_share * cs) / cs
        beta = ci / (ci + cs * spread)
        ratio = stage.gm1_over_gm3
        unity = pole * (1 + beta * ratio) / beta
        zero = unity / ratio
        bandwidth = noise_bandwidth(pole, zero, stage.nondominant_noise * unity, beta, unity)
        white_budget = (1 - share) * noise / spread ** 2
        gm1, white, load_flicker = _input_gm(stage, kt, bandwidth, white_budget)
        cc = gm1 / unity
        if cc < stage.cc_min:
            cc = stage.cc_min
            gm1 = unity * cc
            white, load_flicker = _noise_at(stage, kt, gm1)
        slew = slew_needed(stage.step_v, pole, 1 - pole / zero, window, stage.end_error)
        if math.isinf(slew):
            return None
        input_side = max(gm1 / stage.input.gm_id, slew * cc / 2)
        new_width = max(stage.input_width_min, input_side / stage.input.id_per_um)
        if abs(new_width - width) <= 1e-3 * new_width:
            width = new_width
            break
        width = new_width
    gm3 = gm1 / ratio
    extra = max(0.0, gm3 / stage.cascode.gm_id - input_side)
    load = max(load_integrate, load_hold)
    gm5 = stage.nondominant * unity * load
    second = max(gm5 / stage.driver.gm_id, slew * (cc + load) / 2)
    if cc == stage.cc_min:
        binding.append("cc floor")
    if input_side > gm1 / stage.input.gm_id * (1 + 1e-9):
        binding.append("internal slew")
    if width == stage.input_width_min and stage.input_width_min > 0:
        binding.append("input-pair area")
    binding.append("slew" if second > gm5 / stage.driver.gm_id else "non-dominant pole")
    # Noise actually left for the OTA after a floor on Cs
    share = min(share, 4 * kt * (1 + stage.dac_share) / (cs * noise))
    return Design(stage, noise, share, cs, ci, cp, spread, beta, pole, unity, bandwidth, white, gm1, gm3, gm5, cc,
                  slew, input_side, extra, second, width, load_integrate, load_hold, tuple(binding),
                  spread ** 2 * load_flicker if stage.flicker_weight > 0 else 0.0)


# Current of a design that cannot settle, large and finite so that the bounded searches stay well behaved
UNSETTLED = 1.0


def _cost(design):
    return UNSETTLED if design is None else design.current


def _least_pole(stage, window):
    """Pole below which the step cannot settle even without a slew limit."""
    return math.log(1 / stage.end_error) / window


def design(stage, noise, temp, window):
    """The least-current design of stage for an input-referred white noise power (V2, per sample)."""
    if isinstance(noise, bool) or not (isinstance(noise, (int, float)) and math.isfinite(noise) and noise > 0):
        raise BudgetError(f"{stage.name}: a noise power is a positive number, not {noise!r}")
    floor = _least_pole(stage, window)

    def best_pole(share):
        found = minimize_scalar(lambda log_pole: _cost(_at(stage, noise, share, math.exp(log_pole), temp, window)),
                                bounds=(math.log(floor * 1.0001), math.log(floor * 20)), method="bounded",
                                options={"xatol": 1e-4})
        return math.exp(found.x), found.fun

    found = minimize_scalar(lambda share: best_pole(share)[1], bounds=(0.02, 0.98), method="bounded",
                            options={"xatol": 1e-4})
    pole, _ = best_pole(found.x)
    result = _at(stage, noise, found.x, pole, temp, window)
    if result is None:
        raise BudgetError(f"{stage.name}: no design for {noise:.3g} V2 settles to {stage.end_error:g} in "
                          f"{window * 1e6:.3f} us")
    return result


def slopes(curve):
    """Slope of log current against log noise between neighbouring points; -1 is power inversely proportional to
    noise."""
    try:
        values = np.array(curve, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"a current curve is pairs of numbers, not {curve!r}") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)) \
            or not np.all(values > 0):
        raise BudgetError(f"a current curve is two or more pairs of positive noise and current, not {curve!r}")
    noise, current = np.log(values[:, 0]), np.log(values[:, 1])
    if not np.all(np.diff(noise) > 0):
        raise BudgetError("a current curve's noise must rise from point to point")
    return np.diff(current) / np.diff(noise)


def with_width(stage, width):
    return replace(stage, input_width_min=width)
