"""SNDR of a coherent single-tone record, and its spectrum plot."""

import math
import numbers
from dataclasses import dataclass

import numpy as np

# A Kaiser window of beta 20 has a main lobe 6.44 bins to either side and sidelobes near -190 dB, so the shaped
# noise far out of band cannot leak into the band through it.
KAISER_BETA = 20.0
GUARD = 7


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    """Figures of one record. Powers are in the record's own units squared, as a sine of amplitude a has a^2/2."""

    tone_bin: int
    band_bins: int
    sndr_db: float
    signal: float
    noise: float
    counted_bins: int


def coherent_bin(frequency, fs, count):
    """The odd FFT bin nearest to frequency, so that the tone has a whole and coprime number of periods."""
    if not (isinstance(count, int) and count > 0 and count & (count - 1) == 0):
        raise SpectrumError(f"a record length is a power of two, not {count!r}")
    if not 0 < frequency < fs / 2:
        raise SpectrumError(f"a tone of {frequency!r} Hz lies outside 0 to fs/2 = {fs / 2:g} Hz")
    exact = frequency * count / fs
    below = 2 * math.floor((exact - 1) / 2) + 1
    return below if exact - below <= below + 2 - exact else below + 2


def window(count, beta=KAISER_BETA):
    return np.kaiser(count, beta)


def power_spectrum(samples, beta=KAISER_BETA):
    """One-sided power per bin, scaled so that a coherent sine of amplitude a sums to a^2/2 over its main lobe."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 * GUARD + 2:
        raise SpectrumError(f"a record is a 1-D array of more than {2 * GUARD + 2} samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a sample that is not finite")
    taper = window(len(samples), beta)
    spectrum = np.abs(np.fft.rfft(samples * taper)) ** 2
    # Parseval: the window's energy spreads each tone over its main lobe
    return 2 * spectrum / (len(samples) * np.sum(taper ** 2))


def sndr(samples, tone_bin, osr, beta=KAISER_BETA, guard=GUARD):
    """SNDR of a coherent tone over the band from DC to fs / (2 osr).

    The signal is the sum of the bins within guard of the tone. Noise and distortion are the mean of the other
    band bins from guard upwards, times the band's whole width in bins, so that the noise under the tone and
    near DC is counted at the band's average density instead of being left out.
    """
    if isinstance(osr, bool) or not isinstance(osr, numbers.Real) or not osr >= 1:
        raise SpectrumError(f"an oversampling ratio is at least 1, not {osr!r}")
    spectrum = power_spectrum(samples, beta)
    band = int(len(samples) / (2 * osr))
    if isinstance(tone_bin, bool) or not isinstance(tone_bin, numbers.Integral):
        raise SpectrumError(f"a tone bin is a whole number, not {tone_bin!r}")
    if not 2 * guard <= tone_bin <= band - guard:
        raise SpectrumError(f"tone bin {tone_bin} must lie {guard} bins clear of DC's main lobe and of the band "
                            f"edge at bin {band}")
    bins = np.arange(band + 1)
    counted = (bins >= guard) & (np.abs(bins - tone_bin) > guard)
    signal = float(spectrum[tone_bin - guard:tone_bin + guard + 1].sum())
    noise = float(spectrum[:band + 1][counted].mean() * band)
    if not noise > 0:
        raise SpectrumError("the band holds no noise at all, so the SNDR is undefined")
    return Result(int(tone_bin), band, 10 * math.log10(signal / noise), signal, noise, int(counted.sum()))


def worst(results):
    """(key, Result) of the least SNDR, the first on a tie."""
    results = list(results)
    if not results:
        raise SpectrumError("no results to pick the worst from")
    for key, result in results:
        if not math.isfinite(result.sndr_db):
            raise SpectrumError(f"the SNDR of {key} is {result.sndr_db!r}, not a finite number")
    return min(results, key=lambda item: item[1].sndr_db)


def plot(path, samples, result, fs, title):
    """Spectrum in dB against full scale, with the band edge and the figure marked."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    spectrum = power_spectrum(samples)
    frequency = np.arange(len(spectrum)) * fs / len(samples)
    # 0 dB is a full-scale sine, whose power is 1/2
    level = 10 * np.log10(np.maximum(spectrum, 1e-30) / 0.5)
    figure = Figure(figsize=(8, 4.5), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6)
    axes.axvline(result.band_bins * fs / len(samples), color="k", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_ylim(max(level[1:].min() - 5, -220), 5)
    axes.set_title(f"{title}: SNDR {result.sndr_db:.1f} dB in {result.band_bins * fs / len(samples):g} Hz")
    axes.grid(True, which="both", alpha=0.3)
    figure.savefig(path, dpi=100)
    return path
