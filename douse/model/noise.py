"""Noise sequences of the behavioural loop, one value per clock period."""

import numpy as np

from douse.model.integrator import ModelError

SOURCES = ("ktc1", "flicker1", "white1", "ktc2", "dac2", "flicker2", "white2")


def streams(seed):
    """One generator per source, so that turning a source off leaves the others' draws unchanged."""
    children = np.random.SeedSequence(seed).spawn(len(SOURCES))
    return {name: np.random.default_rng(child) for name, child in zip(SOURCES, children)}


def white(generator, count, variance):
    if not variance >= 0:
        raise ModelError(f"a noise power is at least 0, not {variance!r}")
    return generator.standard_normal(count) * np.sqrt(variance)


def flicker(generator, count, fs, density, corner):
    """A sequence whose one-sided density is density * corner / f from fs / count to fs / 2, and 0 at DC."""
    if not density >= 0 or not corner >= 0:
        raise ModelError(f"flicker needs a white density and a corner of at least 0, not {density!r}, {corner!r}")
    if count % 2:
        raise ModelError(f"a record for flicker noise has an even length, not {count}")
    frequency = np.arange(count // 2 + 1) * fs / count
    shape = np.zeros_like(frequency)
    shape[1:] = density * corner / frequency[1:]
    # A bin of a real sequence's rfft has E|X|^2 = S(f) fs count / 2, and the Nyquist bin is real
    scale = np.sqrt(shape * fs * count / 2)
    spectrum = scale * (generator.standard_normal(len(frequency)) + 1j * generator.standard_normal(len(frequency)))
    spectrum /= np.sqrt(2)
    spectrum[-1] = scale[-1] * generator.standard_normal()
    return np.fft.irfft(spectrum, count)


def ota(generators, prefix, figures, count, fs):
    """Input-referred OTA noise per period: flicker from its spectrum, and the white noise that the end of the
    integration phase samples over the closed-loop noise bandwidth."""
    low = flicker(generators[f"flicker{prefix}"], count, fs, figures.white_v2_per_hz, figures.flicker_corner_hz)
    sampled = white(generators[f"white{prefix}"], count, figures.white_v2_per_hz * figures.noise_bandwidth_hz)
    return low + sampled


def in_band(sequence, fs, low, high):
    """Power of a sequence between two frequencies, from its periodogram."""
    sequence = np.asarray(sequence, dtype=float)
    spectrum = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / (len(sequence) ** 2)
    frequency = np.arange(len(spectrum)) * fs / len(sequence)
    return float(spectrum[(frequency >= low) & (frequency <= high)].sum())
