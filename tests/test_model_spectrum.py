import math

import numpy as np
import pytest

from douse.model import spectrum

COUNT = 2 ** 16
FS = 256e3


def sine(index, amplitude, count=COUNT):
    return amplitude * np.sin(2 * np.pi * index * np.arange(count) / count)


@pytest.mark.parametrize("frequency, index", [(110.0, 29), (330.0, 85), (910.0, 233), (113.3, 29)])
def test_tone_moves_to_the_nearest_odd_bin(frequency, index):
    assert spectrum.coherent_bin(frequency, FS, COUNT) == index


def test_record_that_is_not_a_power_of_two_fails():
    with pytest.raises(spectrum.SpectrumError, match="power of two"):
        spectrum.coherent_bin(110.0, FS, 1000)


def test_tone_above_half_the_clock_fails():
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        spectrum.coherent_bin(FS, FS, COUNT)


def test_sine_power_sums_over_its_main_lobe():
    found = spectrum.power_spectrum(sine(85, 0.5))
    assert found[85 - spectrum.GUARD:85 + spectrum.GUARD + 1].sum() == pytest.approx(0.125, rel=1e-9)


def test_snr_of_a_sine_in_white_noise_matches_the_hand_value():
    # Signal a^2/2 against sigma^2 / OSR of white noise in the band
    amplitude, variance, osr = 0.5, 1e-6, 128
    found = []
    for seed in range(4):
        noisy = sine(85, amplitude) + np.random.default_rng(seed).standard_normal(COUNT) * math.sqrt(variance)
        found.append(spectrum.sndr(noisy, 85, osr).noise)
    hand = 10 * math.log10(amplitude ** 2 / 2 / (variance / osr))
    assert 10 * math.log10(amplitude ** 2 / 2 / np.mean(found)) == pytest.approx(hand, abs=0.5)


def test_harmonic_in_band_counts_as_distortion():
    clean = sine(85, 0.5) + np.random.default_rng(1).standard_normal(COUNT) * 1e-5
    distorted = clean + sine(255, 0.5e-3)
    assert spectrum.sndr(distorted, 85, 128).sndr_db < spectrum.sndr(clean, 85, 128).sndr_db - 10


def test_tone_at_the_band_edge_fails():
    with pytest.raises(spectrum.SpectrumError, match="band edge"):
        spectrum.sndr(sine(253, 0.5), 253, 128)


def test_tone_inside_the_band_passes_at_the_guard():
    assert spectrum.sndr(sine(249, 0.5) + 1e-6 * np.random.default_rng(2).standard_normal(COUNT), 249, 128).band_bins == 256


def test_record_with_a_gap_fails():
    samples = sine(85, 0.5)
    samples[10] = math.nan
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.sndr(samples, 85, 128)


def test_oversampling_ratio_below_one_fails():
    with pytest.raises(spectrum.SpectrumError, match="at least 1"):
        spectrum.sndr(sine(85, 0.5), 85, 0.5)


def test_tone_bin_that_is_not_whole_fails():
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.sndr(sine(85, 0.5), 85.5, 128)


def result(value):
    return spectrum.Result(85, 256, value, 1.0, 1.0, 240)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_tone_is_the_least_in_either_order(order):
    values = {"a": 80.0, "b": 81.0}
    assert spectrum.worst([(key, result(values[key])) for key in order])[0] == "a"


def test_worst_of_nothing_fails():
    with pytest.raises(spectrum.SpectrumError, match="no results"):
        spectrum.worst([])


def test_worst_refuses_an_undefined_figure():
    with pytest.raises(spectrum.SpectrumError, match="not a finite number"):
        spectrum.worst([("a", result(80.0)), ("b", result(math.nan))])
