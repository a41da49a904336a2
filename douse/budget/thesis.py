"""Power optimisation of the thesis's 2-1-1 cascade (section 3.4), beside its table 3.9."""

import argparse
import functools
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from douse.budget import allocate, weights
from douse.budget.allocate import BudgetError
from douse.model import cascade as cascade_model
from douse.model import spectrum
from douse.model.integrator import BOLTZMANN, ModelError
from douse.spec import SpecError

# Table 3.8 and table 3.9 of the thesis
TABLE_3_8 = (1.0, 2.0, 8.0, 8.0)
SHAPING_ORDERS = (0, 1, 2, 3)
TABLE_3_9 = {
    "noise_db": (-88.5, -79.8, -73.6),
    "power_mw": (56.0, 5.3, 2.0),
    "cc_pf": (6.4, 1.0, 0.25),
    "cin_pf": (15.7, 1.75, 0.54),
    "id1_ma": (1.74, 0.22, 0.063),
    "id6_ma": (6.76, 0.6, 0.25),
}

# [budget.thesis]: (key, lowest, whether the lowest is allowed)
SHARED = (("osr", 1.0, True), ("total_db", None, True), ("reference_v2", 0.0, False), ("vdd", 0.0, False),
          ("temperature_k", 0.0, False), ("gamma", 0.0, False), ("b_par", 0.0, True))
PER_INTEGRATOR = (("alpha", 0.0, False), ("b", 0.0, True), ("n", 0.0, False), ("slew_v_per_us", 0.0, False))
KEYS = tuple(key for key, _, _ in SHARED + PER_INTEGRATOR)

SHARES = np.linspace(0.30, 0.98, 69)


# Integrator level (section 3.4.1)

@dataclass(frozen=True)
class Design:
    noise: float
    cin: float
    cc: float
    power: float
    id1: float
    id6: float


@dataclass(frozen=True)
class Integrator:
    """One integrator with its two-stage opamp. Capacitors in F, slew rate in V/s, noise in V^2."""

    alpha: float
    b: float
    n: float
    gamma: float
    b_par: float
    slew: float
    vdd: float
    temperature: float

    @property
    def beta(self):
        return 1 / (1 + self.alpha * (1 + self.b))

    @property
    def thermal(self):
        return 2 * BOLTZMANN * self.temperature

    @property
    def load_ratio(self):
        """CL / Cin of equation 3.19, (1/alpha || (1 + b)) + b_par."""
        return 1 / (self.alpha + 1 / (1 + self.b)) + self.b_par

    # Equation 3.15, split into its terms in Cin and in Cc
    @property
    def sampling(self):
        return 1 + self.b + 1 / (self.gamma * (1 + self.b))

    @property
    def opamp(self):
        return self.n * self.beta / 3

    def noise(self, cin, cc):
        return self.thermal * (self.sampling / cin + self.opamp / cc)

    # Equations 3.17 to 3.20
    def currents(self, cin, cc):
        return self.slew * cc / 2, self.slew * (cc + self.load_ratio * cin) / 2

    def power(self, cin, cc):
        return self.slew * (2 * cc + self.load_ratio * cin) * self.vdd

    def design(self, noise, cin, cc):
        return Design(noise, cin, cc, self.power(cin, cc), *self.currents(cin, cc))

    def least_power(self, noise):
        """Least-power design for a noise power, by a bounded search on the part of it left to Cin."""
        if isinstance(noise, bool) or not isinstance(noise, numbers.Real) or not math.isfinite(noise) \
                or not noise > 0:
            raise BudgetError(f"a noise power is a positive number, not {noise!r}")
        sampling, opamp = self.thermal * self.sampling, self.thermal * self.opamp

        def capacitors(part):
            return sampling / (part * noise), opamp / ((1 - part) * noise)

        found = minimize_scalar(lambda part: self.power(*capacitors(part)), bounds=(1e-9, 1 - 1e-9),
                                method="bounded", options={"xatol": 1e-12, "maxiter": 500})
        if not found.success or not 1e-6 < found.x < 1 - 1e-6:
            raise BudgetError(f"no least-power design found for {noise:.4g} V^2: {found.message}")
        cin, cc = capacitors(float(found.x))
        return self.design(noise, cin, cc)

    # Equations 3.21 and 3.22, with P_N = 2kT (A/Cin + B/Cc) and P = SR Vdd (2 Cc + L Cin)
    @property
    def k_p(self):
        return self.thermal * (math.sqrt(2 * self.opamp) + math.sqrt(self.sampling * self.load_ratio)) ** 2

    @property
    def k_c(self):
        return self.thermal * math.sqrt(self.opamp / 2) * (math.sqrt(self.sampling * self.load_ratio)
                                                           + math.sqrt(2 * self.opamp))

    @property
    def k_in(self):
        return math.sqrt(2 * self.sampling / (self.load_ratio * self.opamp))

    @property
    def cost(self):
        """K of allocate.closed_form: the least power is cost / noise."""
        return self.k_p * self.slew * self.vdd

    def closed_form(self, noise):
        cc = self.k_c / noise
        return self.design(noise, self.k_in * cc, cc)


# The record

def _number(key, value, lowest, inclusive):
    where = f"[budget.thesis] {key}"
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BudgetError(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise BudgetError(f"{where} must be finite, not {value!r}")
    if lowest is not None and (value < lowest or (value == lowest and not inclusive)):
        raise BudgetError(f"{where} is {value:g}, and must be {'at least' if inclusive else 'above'} {lowest:g}")
    return float(value)


@dataclass(frozen=True)
class Thesis:
    integrators: tuple
    osr: float
    total_db: float
    reference: float

    @property
    def total(self):
        """Total in-band noise in V^2."""
        return self.reference * 10 ** (self.total_db / 10)

    def decibels(self, noise):
        return 10 * math.log10(noise / self.reference)

    @classmethod
    def from_record(cls, record):
        if not isinstance(record, dict):
            raise BudgetError(f"[budget.thesis] must be a table, not {record!r}")
        if missing := [key for key in KEYS if key not in record]:
            raise BudgetError(f"[budget.thesis] has no {', '.join(missing)}")
        if extra := sorted(set(record) - set(KEYS)):
            raise BudgetError(f"[budget.thesis] has unknown keys {', '.join(extra)}")

        shared = {key: _number(key, record[key], lowest, inclusive) for key, lowest, inclusive in SHARED}
        rows = {}
        for key, lowest, inclusive in PER_INTEGRATOR:
            values = record[key]
            if not isinstance(values, list) or not values:
                raise BudgetError(f"[budget.thesis] {key} must be a list with one value per integrator, "
                                  f"not {values!r}")
            rows[key] = [_number(f"{key}[{index}]", value, lowest, inclusive) for index, value in enumerate(values)]
        if len({len(values) for values in rows.values()}) != 1:
            counts = ", ".join(f"{key} {len(values)}" for key, values in rows.items())
            raise BudgetError(f"[budget.thesis] needs one value per integrator in every list, not {counts}")

        integrators = tuple(
            Integrator(alpha, b, n, shared["gamma"], shared["b_par"], slew * 1e6, shared["vdd"],
                       shared["temperature_k"])
            for alpha, b, n, slew in zip(rows["alpha"], rows["b"], rows["n"], rows["slew_v_per_us"]))
        return cls(integrators, shared["osr"], shared["total_db"], shared["reference_v2"])


# Architecture level (section 3.4.2): weights from the linearised cascade

def transfer(cascade, frequencies):
    """Responses to the converter output at normalised frequencies, of the input u, of noise n1 to n4 at each
    integrator's main input and of the quantizer errors e1 to e3.

    Each quantizer is the gain that makes its stage's NTF ideal (y1 = k1 x2 + e1, y2 = x3 / ga2 + e2,
    y3 = x4 / ga3 + e3), as the cancellation filters assume, and the analog a1 equals the digital one.
    """
    ga1, gb1, ga2, ga3 = cascade.ga1, cascade.gb1, cascade.ga2, cascade.ga3
    a1, b1, a2, b2 = cascade.a1, cascade.b1, cascade.a2, cascade.b2
    gains = np.array([[0, cascade.k1, 0, 0], [0, 0, 1 / ga2, 0], [0, 0, 0, 1 / ga3]])

    # x[n+1] = x[n] + states x[n] + quantized y[n] + sources s[n]
    states = np.array([[0, 0, 0, 0], [gb1, 0, 0, 0], [0, ga2 * a1, 0, 0], [0, 0, ga3 * a2, 0]], dtype=float)
    quantized = np.array([[-ga1, 0, 0], [-2 * ga1 * gb1, 0, 0], [-ga2 * b1, -ga2, 0], [0, -ga3 * b2, -ga3]])
    names = ("u", "n1", "n2", "n3", "n4", "e1", "e2", "e3")
    sources = np.zeros((4, len(names)))
    sources[0, 0] = sources[0, 1] = ga1
    sources[1, 2] = gb1
    sources[2, 3] = ga2 * a1
    sources[3, 4] = ga3 * a2
    sources[:, 5:] = quantized

    closed = states + quantized @ gains
    frequencies = np.asarray(frequencies, dtype=float)
    z = np.exp(2j * np.pi * frequencies)
    system = (z - 1)[:, None, None] * np.eye(4) - closed
    response = np.linalg.solve(system, np.broadcast_to(sources, (len(z),) + sources.shape))
    outputs = gains @ response
    outputs[:, :, 5:] += np.eye(3)
    digital = np.array([weights.polynomial(taps, frequencies) for taps in cascade_model.cancellation(cascade)])
    found = np.einsum("jf,fjs->sf", digital, outputs)
    return dict(zip(names, found))


def cascade_weights(cascade, osr):
    """a_i of equation 3.26 for n1 to n4: (2/fs) times the in-band integral of |H_i|^2."""
    frequencies = weights.grid(osr)
    responses = transfer(cascade, frequencies)
    return tuple(weights.inband(responses[f"n{index}"], osr) for index in range(1, 5))


def thesis_weights(osr):
    """A_i^2 of table 3.8 times the in-band share of white noise shaped to the order before integrator i."""
    return tuple(gain ** 2 * weights.shaping_share(order, osr) for gain, order in zip(TABLE_3_8, SHAPING_ORDERS))


def _inband_noise(cascade, osr, injected=None):
    try:
        run = cascade_model.simulate(cascade, injected=injected)
        return spectrum.sndr(run.output, cascade.tone_bin, osr).noise
    except (ModelError, spectrum.SpectrumError) as error:
        raise BudgetError(f"the injection run failed: {error}") from None


@functools.lru_cache(maxsize=4)
def _quiet_noise(cascade, osr):
    return _inband_noise(cascade, osr)


def injected_weight(cascade, integrator, sigma, seed, osr):
    """In-band output noise per unit variance of white noise injected at one integrator, by simulation.

    The record is run with and without the noise, and the in-band noise without it is taken off.
    """
    if isinstance(integrator, bool) or integrator not in range(1, 5):
        raise BudgetError(f"the cascade's integrators are 1 to 4, not {integrator!r}")
    if isinstance(sigma, bool) or not isinstance(sigma, numbers.Real) or not math.isfinite(sigma) or not sigma > 0:
        raise BudgetError(f"the injected noise's deviation is a positive number, not {sigma!r}")
    generator = np.random.default_rng(seed)
    injected = np.zeros((4, cascade.count))
    injected[integrator - 1] = sigma * generator.standard_normal(cascade.count)
    return (_inband_noise(cascade, osr, injected) - _quiet_noise(cascade, osr)) / sigma ** 2


# Both levels together (section 3.4.3)

@dataclass(frozen=True)
class Result:
    thesis: Thesis
    weights: tuple
    closed: allocate.Allocation
    found: allocate.Allocation
    designs: tuple
    closed_designs: tuple

    @property
    def error(self):
        """Largest relative difference of optimiser and closed form: noise and power of every integrator, and
        each design's capacitors and power."""
        pairs = [(mine.power, theirs.power) for mine, theirs in zip(self.designs, self.closed_designs)]
        pairs += [(mine.cin, theirs.cin) for mine, theirs in zip(self.designs, self.closed_designs)]
        pairs += [(mine.cc, theirs.cc) for mine, theirs in zip(self.designs, self.closed_designs)]
        spread = max(abs(first - second) / abs(second) for first, second in pairs)
        return max(allocate.agreement(self.found, self.closed), spread)


def functions(thesis):
    return [lambda noise, integrator=integrator: integrator.least_power(noise).power
            for integrator in thesis.integrators]


def optimise(thesis, cascade):
    """Allocation of the section 3.4.3 total over the integrators, with the weights of the cascade's loop."""
    count = len(thesis.integrators)
    if count > 4:
        raise BudgetError(f"[budget.thesis] lists {count} integrators and the cascade has 4")
    return solve(thesis, cascade_weights(cascade, thesis.osr)[:count])


def solve(thesis, found_weights):
    """Optimiser and closed form for given weights, one per integrator."""
    closed = allocate.closed_form([integrator.cost for integrator in thesis.integrators], found_weights,
                                  thesis.total)
    found = allocate.optimise(functions(thesis), found_weights, thesis.total)
    designs = tuple(integrator.least_power(noise) for integrator, noise in zip(thesis.integrators, found.noise))
    closed_designs = tuple(integrator.closed_form(noise)
                           for integrator, noise in zip(thesis.integrators, closed.noise))
    return Result(thesis, found_weights, closed, found, designs, closed_designs)


def comparison(result):
    """Douse's figures per integrator beside table 3.9, with relative differences (dB for the noise)."""
    import pandas

    thesis = result.thesis
    first = result.designs[0].power
    rows = []
    for index, design in enumerate(result.designs):
        # an integrator past the table's three gets no table values
        table = {key: values[index] if index < len(values) else math.nan for key, values in TABLE_3_9.items()}
        table["power_ratio"] = table["power_mw"] / TABLE_3_9["power_mw"][0]
        noise_db = thesis.decibels(design.noise)
        row = {"integrator": index + 1, "noise_db": noise_db, "table_noise_db": table["noise_db"],
               "noise_difference_db": noise_db - table["noise_db"]}
        mine = {"power_mw": 1e3 * design.power, "power_ratio": design.power / first, "cc_pf": 1e12 * design.cc,
                "cin_pf": 1e12 * design.cin, "id1_ma": 1e3 * design.id1, "id6_ma": 1e3 * design.id6}
        for key, value in mine.items():
            row |= {key: value, f"table_{key}": table[key], f"{key}_difference": value / table[key] - 1}
        rows.append(row)
    return pandas.DataFrame(rows)


def back_out(thesis):
    """Constants backed out of table 3.9 beside ours: SR = 2 I_D1 / Cc, K_IN = Cin / Cc,
    CL / Cin = (2 I_D6 / SR - Cc) / Cin, Vdd = P / (2 I_D1 + 2 I_D6), and equation 3.15 at the table's
    capacitors."""
    import pandas

    rows = []
    for index, integrator in enumerate(thesis.integrators[:len(TABLE_3_9["cc_pf"])]):
        cc, cin = TABLE_3_9["cc_pf"][index] * 1e-12, TABLE_3_9["cin_pf"][index] * 1e-12
        id1, id6 = TABLE_3_9["id1_ma"][index] * 1e-3, TABLE_3_9["id6_ma"][index] * 1e-3
        slew = 2 * id1 / cc
        rows.append({"integrator": index + 1,
                     "slew_v_per_us": integrator.slew / 1e6, "table_slew_v_per_us": slew / 1e6,
                     "k_in": integrator.k_in, "table_k_in": cin / cc,
                     "load_ratio": integrator.load_ratio, "table_load_ratio": (2 * id6 / slew - cc) / cin,
                     "vdd": integrator.vdd, "table_vdd": TABLE_3_9["power_mw"][index] * 1e-3 / (2 * id1 + 2 * id6),
                     "noise_db_at_table_capacitors": thesis.decibels(integrator.noise(cin, cc)),
                     "table_noise_db": TABLE_3_9["noise_db"][index]})
    return pandas.DataFrame(rows)


def read(spec):
    try:
        budget, loop = spec.section("budget"), spec.section("model")
    except SpecError as error:
        raise BudgetError(f"the thesis case needs [budget.thesis] and [model.cascade]: {error}") from None
    if "thesis" not in budget:
        raise BudgetError(f"{spec.path} has no [budget.thesis]")
    record, cascade_record = budget["thesis"], loop.get("cascade")
    thesis = Thesis.from_record(record)
    try:
        cascade = cascade_model.Cascade.from_record(cascade_record)
    except ModelError as error:
        raise BudgetError(f"the cascade of the thesis case: {error}") from None
    return thesis, cascade


def build(spec, folder):
    """thesis.csv and thesis_share.png in folder. Returns the comparison table and the largest relative
    difference of optimiser and closed form."""
    thesis, cascade = read(spec)
    result = optimise(thesis, cascade)
    table = comparison(result)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table.to_csv(folder / "thesis.csv", index=False, float_format="%.6g")

    curve = allocate.share_curve(functions(thesis), result.weights, thesis.total, SHARES)
    milliwatts = curve.assign(total_cost=1e3 * curve["total_cost"])
    allocate.plot_share(folder / "thesis_share.png", milliwatts, result.found.noise_shares[0],
                        f"power of integrators 1 to {len(thesis.integrators)} (mW)",
                        f"Thesis's 2-1-1 cascade at OSR {thesis.osr:g}, total noise {thesis.total_db:g} dB "
                        f"re {thesis.reference:g} V^2")
    return table, result.error


def main(argv=None):
    import pandas

    from douse import spec as specification

    parser = argparse.ArgumentParser(prog="python -m douse.budget.thesis",
                                     description="Power optimisation of the thesis's 2-1-1 cascade")
    parser.add_argument("spec", type=Path)
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    try:
        spec = specification.load(arguments.spec)
        thesis, cascade = read(spec)
        table, error = build(spec, arguments.folder)
        found = cascade_weights(cascade, thesis.osr)
        expected = thesis_weights(thesis.osr)
        own = comparison(solve(thesis, expected[:len(thesis.integrators)]))
    except (BudgetError, specification.SpecError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    weight_table = pandas.DataFrame({"integrator": range(1, 5), "loop_weight": found, "table_3_8_weight": expected,
                                     "difference": [mine / theirs - 1 for mine, theirs in zip(found, expected)]})
    sections = (("With the weights of the cascade's loop", table),
                ("Weights: loop against A_i^2 of table 3.8 times the shaping share", weight_table),
                ("With the weights A_i^2 of table 3.8 times the shaping share", own),
                ("Constants backed out of table 3.9", back_out(thesis)))
    with pandas.option_context("display.width", 250, "display.max_columns", None):
        for heading, frame in sections:
            print(heading)
            print(frame.to_string(index=False, float_format=lambda value: f"{value:.5g}"))
            print()
    print(f"largest optimiser against closed form: {error:.3g}")
    print(f"wrote {arguments.folder / 'thesis.csv'} and {arguments.folder / 'thesis_share.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
