"""2-1-1 cascade with noise-cancellation logic, and the leak of first-stage noise through a mismatched a1."""

import csv
import itertools
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from douse.model import spectrum
from douse.model.integrator import ModelError

# The text we have of the thesis on the 3.3-V 16-bit 1-MS/s delta-sigma converter (section 3.1, figure 3.1)
# loses how the inter-stage coefficients enter the later stages. We feed stage 2 with w2 = a1 x2 - b1 y1 and
# stage 3 with w3 = a2 x3 - b2 y2, where x2 and x3 are the last integrator states of the stage before. This
# connection is ours. With b2 added instead, the third stage's input reaches 1.9 of full scale at -6 dBFS and
# its 3-bit quantizer overloads.

# Record limits
GAINS = ("ga1", "gb1", "ga2", "ga3", "a1", "a2")
FEEDS = ("b1", "b2")
GAIN_LIMIT = 2.0
BITS = (1, 8)
OSR_LIMITS = (4, 512)
MISMATCH_LIMIT_PCT = 10.0
# With the record's tone at 2^18 samples the last integrator reached 0.65 of full scale at -2.5 dBFS and ran
# away to 2.05 at -2 dBFS
AMPLITUDE_LIMITS_DBFS = (-100.0, -2.5)
LENGTH_LIMITS = (14, 20)
KEYS = GAINS + FEEDS + ("last_bits", "osr", "mismatch_pct", "amplitude_dbfs", "length_log2", "tone_fraction")

# Stages 1 and 2 are 1-bit, so the first quantizer's step is 2 for outputs of +-1
FIRST_STEP = 2.0
THESIS_ERROR_POWER = FIRST_STEP ** 2 / 12
FULL_SCALE_POWER = FIRST_STEP ** 2 / 8
THESIS_IDEAL_DB = 104.0
INTEGRATORS = ("x1", "x2", "x3", "x4")
COLUMNS = ("osr", "mismatch_pct", "sndr_db", "loss_db", "analytic_loss_db", "analytic_measured_loss_db")


# Reading the record

def _number(key, value, low=None, high=None, above=None):
    where = f"[model.cascade] {key}"
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{where} must be finite, not {value!r}")
    if above is not None and not value > above:
        raise ModelError(f"{where} is {value:g}, and must be above {above:g}")
    if low is not None and value < low:
        raise ModelError(f"{where} is {value:g}, below {low:g}")
    if high is not None and value > high:
        raise ModelError(f"{where} is {value:g}, above {high:g}")
    return float(value)


def _whole(key, value, low, high):
    where = f"[model.cascade] {key}"
    if isinstance(value, bool) or not isinstance(value, int):
        raise ModelError(f"{where} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise ModelError(f"{where} is {value}, outside {low} to {high}")
    return value


def _rising(key, values, item):
    if not isinstance(values, list) or len(values) < 2:
        raise ModelError(f"[model.cascade] {key} must be a list of at least two values, not {values!r}")
    checked = tuple(item(f"{key}[{index}]", value) for index, value in enumerate(values))
    if any(later <= earlier for earlier, later in zip(checked, checked[1:])):
        raise ModelError(f"[model.cascade] {key} must rise strictly, not {values!r}")
    return checked


@dataclass(frozen=True)
class Cascade:
    ga1: float
    gb1: float
    ga2: float
    ga3: float
    a1: float
    b1: float
    a2: float
    b2: float
    last_bits: int
    osr: tuple
    mismatch_pct: tuple
    amplitude_dbfs: float
    length_log2: int
    tone_fraction: float

    @classmethod
    def from_record(cls, record):
        if not isinstance(record, dict):
            raise ModelError(f"[model.cascade] must be a table, not {record!r}")
        if missing := [key for key in KEYS if key not in record]:
            raise ModelError(f"[model.cascade] has no {', '.join(missing)}")
        if extra := sorted(set(record) - set(KEYS)):
            raise ModelError(f"[model.cascade] has unknown keys {', '.join(extra)}")

        fields = {key: _number(key, record[key], high=GAIN_LIMIT, above=0.0) for key in GAINS}
        fields |= {key: _number(key, record[key], low=0.0, high=GAIN_LIMIT) for key in FEEDS}
        fields["last_bits"] = _whole("last_bits", record["last_bits"], *BITS)
        fields["osr"] = _rising("osr", record["osr"], lambda key, value: _whole(key, value, *OSR_LIMITS))
        fields["mismatch_pct"] = _rising("mismatch_pct", record["mismatch_pct"],
                                         lambda key, value: _number(key, value, high=MISMATCH_LIMIT_PCT, above=0.0))
        fields["amplitude_dbfs"] = _number("amplitude_dbfs", record["amplitude_dbfs"], *AMPLITUDE_LIMITS_DBFS)
        fields["length_log2"] = _whole("length_log2", record["length_log2"], *LENGTH_LIMITS)
        fields["tone_fraction"] = _number("tone_fraction", record["tone_fraction"], above=0.0)
        cascade = cls(**fields)

        # tone clear of DC and of the narrowest band's edge
        band = int(cascade.count / (2 * cascade.osr[-1]))
        low, high = 2 * spectrum.GUARD, band - spectrum.GUARD
        if cascade.tone_fraction >= 1 or not low <= cascade.tone_bin <= high:
            raise ModelError(f"[model.cascade] tone_fraction {cascade.tone_fraction:g} puts the tone outside bins "
                             f"{low} to {high} of the {band}-bin band at OSR {cascade.osr[-1]}")
        return cascade

    @property
    def count(self):
        return 2 ** self.length_log2

    @property
    def amplitude(self):
        """Peak of the input sine, where 0 dBFS is the first quantizer's output level."""
        return 10 ** (self.amplitude_dbfs / 20)

    @property
    def tone_bin(self):
        return spectrum.coherent_bin(self.tone_fraction / (2 * self.osr[-1]), 1.0, self.count)

    @property
    def k1(self):
        return 1 / (self.ga1 * self.gb1)

    @property
    def last_gain(self):
        """Gain of the noise-cancellation logic on D^4 E3."""
        return self.k1 / (self.a1 * self.a2 * self.ga2)


# Noise-cancellation logic

DELAY = 4


def cancellation(cascade):
    """Digital filters (h1, h2, h3) on y1, y2, y3 as coefficients of z^0, z^-1 and on.

    With the connection above and matched gains, h1 y1 + h2 y2 + h3 y3 = z^-4 u + g D^4 e3, where D = 1 - z^-1,
    g = k1 / (a1 a2 ga2), k1 = 1 / (ga1 gb1) and e3 = y3 - x4 / ga3.
    """
    gain = cascade.last_gain
    first = cascade.a1 / cascade.k1 - cascade.b1
    second = cascade.a2 * cascade.ga2 - cascade.b2
    difference = np.array([1.0, -1.0])
    square = np.convolve(difference, difference)
    h1 = gain * cascade.a2 * cascade.ga2 * np.array([0.0, 0.0, cascade.b1, 2 * first, -first])
    h2 = gain * np.convolve(square, [0.0, cascade.b2, second])
    h3 = gain * np.convolve(square, difference)
    return h1, h2, h3


def shaped(samples, taps):
    """Causal FIR of samples with zero history, as long as samples."""
    return np.convolve(taps, samples)[:len(samples)]


# Simulation

@dataclass(frozen=True)
class Run:
    mismatch: float
    stimulus: np.ndarray
    output: np.ndarray
    first_error: np.ndarray
    last_error: np.ndarray
    peaks: tuple


def swing(states):
    """Largest magnitude of each row of states."""
    states = np.asarray(states, dtype=float)
    if states.ndim != 2 or states.shape[1] == 0:
        raise ModelError("integrator states are rows of one or more samples")
    if not np.all(np.isfinite(states)):
        raise ModelError("an integrator state is not finite")
    return tuple(float(peak) for peak in np.max(np.abs(states), axis=1))


def _injected(injected, count):
    if injected is None:
        return [itertools.repeat(0.0) for _ in INTEGRATORS]
    try:
        rows = np.asarray(injected, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"injected noise must be numbers, not {injected!r}") from None
    if rows.shape != (len(INTEGRATORS), count):
        raise ModelError(f"injected noise is {len(INTEGRATORS)} rows of {count} samples, not shape {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise ModelError("an injected noise sample is not finite")
    return rows.tolist()


def simulate(cascade, mismatch=0.0, injected=None):
    """One record of the cascade with the analog a1 at a1 (1 + mismatch) and the digital a1 as recorded.

    Every integrator delays by one clock. Stage 1 is x1 += ga1 (u - y1), x2 += gb1 x1 - 2 ga1 gb1 y1, so that
    y1 = z^-2 u + D^2 e1 with e1 = y1 - k1 x2. Row i of injected (4 rows of count samples) is added at the main
    input of integrator i + 1, where it meets the same gain as the signal there (u, x1, x2 or x3).
    """
    count = cascade.count
    noise = _injected(injected, count)
    stimulus = cascade.amplitude * np.sin(2 * np.pi * cascade.tone_bin * np.arange(count) / count)
    ga1, gb1, ga2, ga3 = cascade.ga1, cascade.gb1, cascade.ga2, cascade.ga3
    analog_a1 = cascade.a1 * (1 + mismatch)
    b1, a2, b2 = cascade.b1, cascade.a2, cascade.b2
    feedback = 2 * ga1 * gb1
    top = 2 ** cascade.last_bits - 1
    floor = math.floor

    # Plain floats and preallocated lists keep the loop near 0.1 s for 2^16 samples
    first, second, third = [0.0] * count, [0.0] * count, [0.0] * count
    states = [[0.0] * count for _ in INTEGRATORS]
    one, two, three, four = states
    x1 = x2 = x3 = x4 = 0.0
    for index, (sample, n1, n2, n3, n4) in enumerate(zip(stimulus.tolist(), *noise)):
        y1 = 1.0 if x2 >= 0 else -1.0
        y2 = 1.0 if x3 >= 0 else -1.0
        code = 2 * floor(x4 / ga3 * top / 2) + 1
        if code > top:
            code = top
        elif code < -top:
            code = -top
        y3 = code / top

        first[index], second[index], third[index] = y1, y2, y3
        one[index], two[index], three[index], four[index] = x1, x2, x3, x4

        x1, x2, x3, x4 = (x1 + ga1 * (sample + n1 - y1), x2 + gb1 * (x1 + n2) - feedback * y1,
                          x3 + ga2 * (analog_a1 * (x2 + n3) - b1 * y1 - y2),
                          x4 + ga3 * (a2 * (x3 + n4) - b2 * y2 - y3))

    outputs = [np.array(values) for values in (first, second, third)]
    output = sum(shaped(values, taps) for values, taps in zip(outputs, cancellation(cascade)))
    first_error = outputs[0] - cascade.k1 * np.array(two)
    last_error = outputs[2] - np.array(four) / ga3
    return Run(mismatch, stimulus, output, first_error, last_error, swing(states))


# Equation 3.3

def leak_power(error_power, mismatch, osr):
    """In-band power of mismatch D^2 e1 for a white e1, which is Delta^2 pi^4 delta^2 / (60 OSR^5) at Delta^2/12."""
    return error_power * math.pi ** 4 * mismatch ** 2 / (5 * osr ** 5)


def mismatch_for_loss(ideal_noise, error_power, osr, loss_db=1.0):
    """Relative gain error whose leak lowers the SNDR by loss_db above an in-band noise of ideal_noise."""
    return math.sqrt((10 ** (loss_db / 10) - 1) * ideal_noise * 5 * osr ** 5 / (error_power * math.pi ** 4))


def thesis_mismatch(osr, ideal_db=THESIS_IDEAL_DB, loss_db=1.0):
    """Table 3.2: the gain error that costs loss_db of an ideal SQNR of ideal_db for a full-scale sine."""
    return mismatch_for_loss(FULL_SCALE_POWER / 10 ** (ideal_db / 10), THESIS_ERROR_POWER, osr, loss_db)


def loss(ideal_noise, leak):
    return 10 * math.log10(1 + leak / ideal_noise)


def crossing(mismatches, losses, level=1.0):
    """Least mismatch of the sweep from which on the loss stays at or above level.

    The point is interpolated between the last sweep point below level and the next one, linearly in
    10^(loss/10) - 1 against mismatch^2, on which the leak of a white e1 is a straight line through the origin.
    Points further down are passed over, because there the loss is mostly the change of the ideal noise from
    run to run and can cross level by chance.
    """
    mismatches, losses = list(mismatches), list(losses)
    if len(mismatches) < 2 or len(mismatches) != len(losses):
        raise ModelError("a crossing needs two or more mismatches, each with its loss")
    pairs = sorted(zip(mismatches, losses))
    below = [index for index, (_, value) in enumerate(pairs) if value < level]
    if not below:
        raise ModelError(f"the loss is already {pairs[0][1]:.3g} dB at the least mismatch {pairs[0][0]:g}")
    if below[-1] == len(pairs) - 1:
        raise ModelError(f"the loss is {pairs[-1][1]:.3g} dB at the greatest mismatch {pairs[-1][0]:g}, "
                         f"below {level:g} dB")
    (low, low_loss), (high, high_loss) = pairs[below[-1]], pairs[below[-1] + 1]
    ratios = [10 ** (value / 10) - 1 for value in (low_loss, high_loss, level)]
    share = (ratios[2] - ratios[0]) / (ratios[1] - ratios[0])
    return math.sqrt(low ** 2 + share * (high ** 2 - low ** 2))


# Comparison with the thesis

@dataclass(frozen=True)
class Point:
    osr: int
    mismatch_pct: float
    sndr_db: float
    loss_db: float
    analytic_loss_db: float
    analytic_measured_loss_db: float


@dataclass(frozen=True)
class Crossing:
    osr: int
    ideal_db: float
    simulated_pct: float
    measured_pct: float
    analytic_pct: float
    table_pct: float


@dataclass(frozen=True)
class Comparison:
    cascade: Cascade
    ideal: dict
    first_power: float
    peaks: tuple
    points: tuple

    def crossings(self, level=1.0):
        found = []
        for osr in self.cascade.osr:
            points = [point for point in self.points if point.osr == osr and point.mismatch_pct > 0]
            simulated = crossing([point.mismatch_pct for point in points], [point.loss_db for point in points], level)
            noise = self.ideal[osr].noise
            found.append(Crossing(osr, self.ideal[osr].sndr_db, simulated,
                                  100 * mismatch_for_loss(noise, self.first_power, osr, level),
                                  100 * mismatch_for_loss(noise, THESIS_ERROR_POWER, osr, level),
                                  100 * thesis_mismatch(osr, loss_db=level)))
        return tuple(found)


def compare(cascade):
    """One run per mismatch, each measured in the band of every OSR, beside equation 3.3."""
    runs = [simulate(cascade)] + [simulate(cascade, pct / 100) for pct in cascade.mismatch_pct]
    tone = cascade.tone_bin
    measured = [{osr: spectrum.sndr(run.output, tone, osr) for osr in cascade.osr} for run in runs]
    ideal = measured[0]
    first_power = float(np.mean(runs[0].first_error ** 2))
    peaks = swing(np.array([run.peaks for run in runs]).T)

    points = []
    for osr in cascade.osr:
        noise = ideal[osr].noise
        for run, results in zip(runs, measured):
            points.append(Point(osr, 100 * run.mismatch, results[osr].sndr_db,
                                ideal[osr].sndr_db - results[osr].sndr_db,
                                loss(noise, leak_power(THESIS_ERROR_POWER, run.mismatch, osr)),
                                loss(noise, leak_power(first_power, run.mismatch, osr))))
    return Comparison(cascade, ideal, first_power, peaks, tuple(points))


# Outputs

def write(folder, comparison):
    """cascade.csv and cascade.png in folder, returned as (csv path, png path)."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "cascade.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for point in comparison.points:
            writer.writerow([point.osr, f"{point.mismatch_pct:g}"] +
                            [f"{getattr(point, column):.4f}" for column in COLUMNS[2:]])

    cascade = comparison.cascade
    crossings = {found.osr: found for found in comparison.crossings()}
    sweep = np.geomspace(cascade.mismatch_pct[0], cascade.mismatch_pct[-1], 200)
    figure = Figure(figsize=(8, 5.5), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    for index, osr in enumerate(cascade.osr):
        colour = f"C{index}"
        points = [point for point in comparison.points if point.osr == osr and point.mismatch_pct > 0]
        noise = comparison.ideal[osr].noise
        found = crossings[osr]
        axes.loglog([point.mismatch_pct for point in points], [point.loss_db for point in points],
                    "o", color=colour, markersize=4,
                    label=f"OSR {osr}: ideal {found.ideal_db:.1f} dB, 1 dB at {found.simulated_pct:.3g} % "
                          f"({found.measured_pct:.3g} % analytic)")
        axes.loglog(sweep, [loss(noise, leak_power(comparison.first_power, pct / 100, osr)) for pct in sweep],
                    "-", color=colour, linewidth=1)
        axes.loglog(sweep, [loss(noise, leak_power(THESIS_ERROR_POWER, pct / 100, osr)) for pct in sweep],
                    ":", color=colour, linewidth=1)
    axes.axhline(1.0, color="k", linewidth=0.6)
    axes.set_ylim(1e-2, 60)
    axes.set_xlabel("relative gain error of the analog a1 (%)")
    axes.set_ylabel("SNDR loss (dB)")
    axes.set_title(f"2-1-1 cascade at {cascade.amplitude_dbfs:g} dBFS, 2^{cascade.length_log2} samples\n"
                   "simulated (markers), equation 3.3 with measured E1 (solid) and with Delta^2/12 (dotted)",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    picture = folder / "cascade.png"
    figure.savefig(picture, dpi=100)
    return table, picture
