import numpy as np
import pytest

import sndr

LENGTH = 65536
OSR = 64


def noisy_tone(amplitude, where, sigma, seed=3, length=LENGTH):
    noise = np.random.default_rng(seed).normal(0.0, sigma, length)
    return sndr.tone(amplitude, where, length) + noise


def expected_db(amplitude, sigma):
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 / OSR))


# KNOWN SNDR

# Over 20 seeds at 65536 samples the estimate spreads by 0.2 to 0.28 dB rms
# with no bias, so the known-answer cases use four times the record.
@pytest.mark.parametrize("centre", [0.0, 8 / 60, 0.25])
def test_sine_in_white_noise(centre):
    length = 4 * LENGTH
    where = sndr.tone_bin(length, centre, OSR)
    found = sndr.sndr_db(noisy_tone(0.5, where, 1e-3, length=length), where, centre, OSR)
    assert found == pytest.approx(expected_db(0.5, 1e-3), abs=0.5)


@pytest.mark.xfail(strict=True, reason="listed miss: this seed reads 0.62 dB high at 65536 samples, "
                   "2.5 times the estimate's rms spread at that length")
def test_sine_in_white_noise_short_record():
    where = sndr.tone_bin(LENGTH, 0.25, OSR)
    found = sndr.sndr_db(noisy_tone(0.5, where, 1e-3), where, 0.25, OSR)
    assert found == pytest.approx(expected_db(0.5, 1e-3), abs=0.5)


def test_noise_four_times_the_power_costs_six_db():
    where = sndr.tone_bin(LENGTH, 0.25, OSR)
    quiet = sndr.sndr_db(noisy_tone(0.5, where, 1e-3), where, 0.25, OSR)
    loud = sndr.sndr_db(noisy_tone(0.5, where, 2e-3), where, 0.25, OSR)
    assert quiet - loud == pytest.approx(6.02, abs=0.5)


def test_band_power_of_white_noise():
    sigma = 1e-3
    noise = np.random.default_rng(5).normal(0.0, sigma, LENGTH)
    assert sndr.band_power(noise, 0.25, OSR) == pytest.approx(sigma ** 2 / OSR, rel=0.1)


# BAND EDGES

def test_band_is_fs_over_2_osr_wide_and_centred():
    low, high = sndr.band_bins(LENGTH, 0.25, OSR)
    assert high - low == pytest.approx(LENGTH / (2 * OSR), abs=1)
    assert (low + high) / 2 == pytest.approx(0.25 * LENGTH, abs=1)
    assert sndr.band_bins(LENGTH, 0.0, OSR) == (0, LENGTH // (2 * OSR))


@pytest.mark.parametrize("centre", [0.0, 0.25])
def test_tone_just_inside_counts_and_just_outside_does_not(centre):
    low, high = sndr.band_bins(LENGTH, centre, OSR)
    where = sndr.tone_bin(LENGTH, centre, OSR)
    base = noisy_tone(0.5, where, 1e-5)
    inside = base + sndr.tone(0.005, high - 2, LENGTH)
    outside = base + sndr.tone(0.005, high + 3, LENGTH)
    assert sndr.sndr_db(inside, where, centre, OSR) == pytest.approx(40.0, abs=0.5)
    assert sndr.sndr_db(outside, where, centre, OSR) > 80


# PEAK OVER A SWEEP

def fake_run(u):
    """Output whose noise grows once the input passes 0.6, so the peak lies at 0.6."""
    amplitude = np.abs(u).max()
    sigma = 1e-3 if amplitude <= 0.6 else 1e-1
    return u + np.random.default_rng(7).normal(0.0, sigma, u.size)


@pytest.mark.parametrize("amplitudes", [(0.3, 0.6, 0.9), (0.9, 0.6, 0.3)])
def test_peak_in_either_order(amplitudes):
    found, amplitude = sndr.peak_sndr(fake_run, 0.25, amplitudes, 16384, OSR)
    assert amplitude == 0.6
    assert found == pytest.approx(expected_db(0.6, 1e-3), abs=0.8)


def test_peak_averages_phases():
    found, amplitude = sndr.peak_sndr(fake_run, 0.25, (0.3, 0.6, 0.9), 16384, OSR, phases=3)
    assert amplitude == 0.6
    assert found == pytest.approx(expected_db(0.6, 1e-3), abs=0.8)


def test_tone_phase():
    assert sndr.tone(1.0, 1, 4, np.pi / 2) == pytest.approx([1.0, 0.0, -1.0, 0.0], abs=1e-12)


def test_peak_skips_overloaded_amplitudes():
    found, amplitude = sndr.peak_sndr(lambda u: None if np.abs(u).max() > 0.5 else fake_run(u), 0.25, (0.3, 0.9), 16384, OSR)
    assert amplitude == 0.3


def test_peak_refuses_a_sweep_that_always_overloads():
    with pytest.raises(sndr.SndrError):
        sndr.peak_sndr(lambda u: None, 0.25, (0.3, 0.6), 16384, OSR)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("output", [np.array([]), np.full(LENGTH, np.nan), np.zeros((2, LENGTH)), np.zeros(100)])
def test_refuses_garbled_output(output):
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(output, 101, 0.25, OSR)


def test_refuses_one_nan():
    where = sndr.tone_bin(LENGTH, 0.25, OSR)
    output = noisy_tone(0.5, where, 1e-3)
    output[1000] = np.nan
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(output, where, 0.25, OSR)


def test_refuses_tone_outside_band():
    where = sndr.tone_bin(LENGTH, 0.25, OSR)
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(noisy_tone(0.5, where, 1e-3), where + LENGTH // 64, 0.25, OSR)


def test_refuses_empty_sweep():
    with pytest.raises(sndr.SndrError):
        sndr.peak_sndr(fake_run, 0.25, [], 16384, OSR)
