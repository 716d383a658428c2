import math

import numpy as np
import pytest
from scipy.signal.windows import blackmanharris

from roctane.loop.spectrum import (SIGNAL_HALF_WIDTH, amplitude_of, band_bin, coherent_frequency,
                                   dynamic_range_db, full_scale_power, measure, peak_sndr,
                                   power_spectrum)

FS = 2.56e6
BANDWIDTH = 10e3  # OSR 128
N = 2 ** 14  # 64 bins in band


def tone(bin_index, amplitude, n_points=N, phase=0.3):
    n = np.arange(n_points)
    return amplitude * np.sin(2 * np.pi * bin_index * n / n_points + phase)


def at_bin(bin_index, n_points=N):
    return bin_index * FS / n_points


# HELPERS

def test_band_bin_at_the_proving_point():
    assert band_bin(FS, N, BANDWIDTH) == 64
    assert band_bin(FS, N, BANDWIDTH - 1.0) == 63
    assert band_bin(FS, 2 ** 17, BANDWIDTH) == 512


def test_coherent_frequency_is_an_odd_bin():
    # 3 kHz is 19.2 bins, the nearest odd count is 19
    assert coherent_frequency(FS, N, 3e3) == pytest.approx(at_bin(19), rel=1e-12)
    # 20.0 bins lies between 19 and 21, the upper one is taken
    assert coherent_frequency(FS, N, at_bin(20)) == pytest.approx(at_bin(21), rel=1e-12)
    assert coherent_frequency(FS, N, 1.0) == pytest.approx(at_bin(1), rel=1e-12)


@pytest.mark.parametrize("fs, n_points, target", [
    (FS, N, FS / 2), (FS, N, 0.0), (FS, N, -1e3), (FS, N, math.nan), (0.0, N, 1e3),
    (math.inf, N, 1e3), (FS, 1001, 1e3), (FS, 62, 1e3), (FS, 2 ** 14 + 0.5, 1e3),
])
def test_coherent_frequency_bad_inputs(fs, n_points, target):
    with pytest.raises(ValueError):
        coherent_frequency(fs, n_points, target)


def test_coherent_frequency_just_below_nyquist():
    # with 64 points the odd count nearest 31.9 cycles is 31, below the Nyquist bin 32
    assert coherent_frequency(FS, 64, FS / 2 * 31.9 / 32) == pytest.approx(31 * FS / 64)


def test_full_scale_and_levels():
    assert full_scale_power(0.9) == pytest.approx(0.405)
    assert amplitude_of(0.0, 0.9) == pytest.approx(0.9)
    assert amplitude_of(-20.0, 0.9) == pytest.approx(0.09)
    assert amplitude_of([-40.0, -6.0], 0.9) == pytest.approx([0.009, 0.9 * 10 ** -0.3])
    for bad in (0.0, -0.9, math.nan):
        with pytest.raises(ValueError):
            full_scale_power(bad)
        with pytest.raises(ValueError):
            amplitude_of(-6.0, bad)
    with pytest.raises(ValueError):
        amplitude_of(math.nan, 0.9)


# SPECTRUM AGAINST A SECOND CALCULATION

def test_white_noise_sums_to_its_variance():
    rng = np.random.default_rng(11)
    n_points, sigma = 2 ** 16, 0.3
    x = rng.normal(0.0, sigma, (n_points, 16))
    spectrum = power_spectrum(x)
    assert spectrum.shape == (n_points // 2 + 1, 16)

    # by Parseval the one-sided sum is the window-weighted mean square of each lane
    window = blackmanharris(n_points, sym=False)[:, None]
    weighted = np.sum(window ** 2 * x ** 2, axis=0) / np.sum(window ** 2)
    np.testing.assert_allclose(spectrum.sum(axis=0), weighted, rtol=1e-9)
    assert spectrum.sum(axis=0).mean() == pytest.approx(sigma ** 2, rel=0.01)


@pytest.mark.parametrize("phase", [0.0, 0.3, 1.9])
def test_sine_alone_lands_on_seven_bins(phase):
    amplitude, center = 0.7, 19
    spectrum = power_spectrum(tone(center, amplitude, phase=phase))
    lobe = spectrum[center - SIGNAL_HALF_WIDTH:center + SIGNAL_HALF_WIDTH + 1].sum()
    assert 10 * math.log10(lobe / (amplitude ** 2 / 2)) == pytest.approx(0.0, abs=0.01)
    assert spectrum.sum() - lobe < 1e-12 * lobe

    result = measure(tone(center, amplitude, phase=phase), FS, BANDWIDTH, at_bin(center))
    assert 10 * math.log10(result.signal / (amplitude ** 2 / 2)) == pytest.approx(0.0, abs=0.01)


# SNDR

def test_white_noise_sndr_against_hand_value():
    # 2^17 points and OSR 2 give 32768 bins in band. At OSR 128 with 2^14 points
    # the estimate alone spreads by about 1 dB from seed to seed.
    n_points, bandwidth = 2 ** 17, FS / 4
    amplitude, sigma = 0.5, 1e-3
    last = band_bin(FS, n_points, bandwidth)
    assert last == 32768
    frequency = coherent_frequency(FS, n_points, bandwidth / 3)
    x = tone(round(frequency * n_points / FS), amplitude, n_points)
    x = x + np.random.default_rng(5).normal(0, sigma, n_points)

    # white noise puts sigma^2 * 2 / N in each bin 0 < k < N/2, and bins 0..last count (last + 1) of them
    expected_noise = sigma ** 2 * 2 / n_points * (last + 1)  # 5.0001e-7
    expected_db = 10 * math.log10((amplitude ** 2 / 2) / expected_noise)  # 53.98 dB
    result = measure(x, FS, bandwidth, frequency)
    assert result.sndr_db == pytest.approx(expected_db, abs=0.2)
    assert expected_db == pytest.approx(53.98, abs=0.01)


def test_third_harmonic_counts_as_noise():
    # OSR 16 gives 512 bins in band, so the fill of the 11 bins left out adds only
    # 10 log10(513 / 502) = 0.094 dB to a lone harmonic
    bandwidth, fundamental, first, third = FS / 32, 59, 0.5, 5e-4
    last = band_bin(FS, N, bandwidth)
    assert last == 512
    x = tone(fundamental, first) + tone(3 * fundamental, third, phase=1.1)

    n_counted = last - 3 - 7
    harmonic = third ** 2 / 2 * (last + 1) / n_counted
    result = measure(x, FS, bandwidth, at_bin(fundamental))
    assert result.sndr_db == pytest.approx(10 * math.log10(first ** 2 / 2 / harmonic), abs=1e-3)
    assert result.sndr_db == pytest.approx(20 * math.log10(first / third), abs=0.2)


def test_harmonic_over_a_white_floor():
    # the harmonic and the noise beat in the bins they share, which spreads one lane
    # by about 0.13 dB, so the powers of 32 lanes are averaged as the sweep does
    bandwidth, fundamental, first, third, sigma = FS / 32, 59, 0.5, 5e-4, 4.5e-4
    last = band_bin(FS, N, bandwidth)
    rng = np.random.default_rng(3)
    x = (tone(fundamental, first) + tone(3 * fundamental, third, phase=1.1))[:, None]
    x = x + rng.normal(0, sigma, (N, 32))

    harmonic = third ** 2 / 2 * (last + 1) / (last - 3 - 7)  # 1.277e-7
    floor = sigma ** 2 * 2 / N * (last + 1)  # 1.268e-8
    result = measure(x, FS, bandwidth, at_bin(fundamental))
    sndr = 10 * math.log10(result.signal.mean() / result.noise.mean())
    assert sndr == pytest.approx(10 * math.log10(first ** 2 / 2 / (harmonic + floor)), abs=0.1)


def test_lanes_match_single_records():
    rng = np.random.default_rng(8)
    x = tone(19, 0.4)[:, None] + rng.normal(0, 1e-4, (N, 3))
    lanes = measure(x, FS, BANDWIDTH, at_bin(19))
    assert lanes.signal.shape == lanes.noise.shape == lanes.sndr_db.shape == (3,)
    for lane in range(3):
        single = measure(x[:, lane], FS, BANDWIDTH, at_bin(19))
        assert lanes.signal[lane] == pytest.approx(single.signal, rel=1e-12)
        assert lanes.noise[lane] == pytest.approx(single.noise, rel=1e-12)


def test_zero_noise_has_no_sndr():
    result = measure(np.zeros(N), FS, BANDWIDTH, at_bin(19))
    with pytest.raises(ValueError, match="noise"):
        result.sndr_db


# TONE PLACEMENT

def test_tone_lobe_just_inside_the_band_edge():
    result = measure(tone(61, 0.5), FS, BANDWIDTH, at_bin(61))
    assert result.signal == pytest.approx(0.125, rel=1e-6)


@pytest.mark.parametrize("center", [63, 65, 69])
def test_tone_at_or_past_the_band_edge_raises(center):
    # 63 and 65 put the lobe across bin 64, 69 puts it wholly outside
    with pytest.raises(ValueError, match="band"):
        measure(tone(center, 0.5), FS, BANDWIDTH, at_bin(center))


def test_strong_tone_outside_the_band_is_not_signal():
    x = tone(19, 0.05) + tone(75, 0.5, phase=0.8)
    result = measure(x, FS, BANDWIDTH, at_bin(19))
    assert 10 * math.log10(result.signal / (0.05 ** 2 / 2)) == pytest.approx(0.0, abs=0.1)
    assert result.noise < 1e-12


def test_tone_lobe_just_clear_of_dc():
    result = measure(tone(7, 0.5), FS, BANDWIDTH, at_bin(7))
    assert result.signal == pytest.approx(0.125, rel=1e-6)


@pytest.mark.parametrize("center", [6, 5, 1])
def test_tone_in_the_dc_bins_raises(center):
    with pytest.raises(ValueError, match="DC"):
        measure(tone(center, 0.5), FS, BANDWIDTH, at_bin(center))


def test_incoherent_tone_raises():
    x = tone(19, 0.5)
    measure(x, FS, BANDWIDTH, at_bin(19 + 5e-7))
    for offset in (2e-6, 0.5, -0.3):
        with pytest.raises(ValueError, match="coherent"):
            measure(x, FS, BANDWIDTH, at_bin(19 + offset))


def test_band_without_noise_bins_raises():
    # band ends at bin 10, tone lobe 4..10 leaves nothing to count
    with pytest.raises(ValueError, match="no noise bins"):
        measure(tone(7, 0.5), FS, 10 * FS / N, at_bin(7))
    assert measure(tone(7, 0.5), FS, 11 * FS / N, at_bin(7)).noise >= 0


# GARBLED RECORDS

@pytest.mark.parametrize("x, fault", [
    (np.r_[tone(19, 0.5)[:-1], np.nan], "NaN"),
    (np.r_[tone(19, 0.5)[:-1], np.inf], "NaN or infinite"),
    (np.zeros(1001), "even"),
    (np.zeros(62), "at least 64"),
    (np.zeros((N, 2, 2)), "shape"),
    (np.zeros((N, 0)), "no lanes"),
    (np.float64(1.0), "shape"),
])
def test_garbled_record_raises(x, fault):
    with pytest.raises(ValueError, match=fault):
        power_spectrum(x)
    with pytest.raises(ValueError, match=fault):
        measure(x, FS, BANDWIDTH, at_bin(19))


def test_shortest_record_is_accepted():
    assert power_spectrum(np.ones(64)).shape == (33,)


@pytest.mark.parametrize("fs, bandwidth, tone_hz", [
    (FS, BANDWIDTH, 0.0), (FS, BANDWIDTH, math.nan), (FS, 0.0, 3e3), (FS, FS, 3e3), (-FS, BANDWIDTH, 3e3),
])
def test_bad_measurement_settings_raise(fs, bandwidth, tone_hz):
    with pytest.raises(ValueError):
        measure(tone(19, 0.5), fs, bandwidth, tone_hz)


# SWEEPS

LEVELS = [-20.0, -10.0, -6.0, -3.0]


@pytest.mark.parametrize("order", [1, -1])
def test_peak_first_or_last_in_the_sweep(order):
    sndr = np.array([84.0, 80.0, 77.0, 70.0])[::order]
    noise = np.full((4, 2), 1e-9)
    signal = noise * 10 ** (sndr[:, None] / 10)
    sweep = peak_sndr(LEVELS, signal, noise)
    assert sweep.peak_db == pytest.approx(84.0)
    assert sweep.peak_level_dbfs == (-20.0 if order == 1 else -3.0)
    np.testing.assert_allclose(sweep.sndr_db, sndr)


def test_seeds_are_averaged_as_powers():
    signal = np.full((2, 2), 1e-1)
    # noise 1e-9 and 1e-9 at -10 dBFS, 1e-11 and 3e-9 at -6 dBFS
    noise = np.array([[1e-9, 1e-9], [1e-11, 3e-9]])
    sweep = peak_sndr([-10.0, -6.0], signal, noise)
    np.testing.assert_allclose(sweep.sndr_db, [80.0, 10 * math.log10(1e-1 / 1.505e-9)])
    assert sweep.peak_level_dbfs == -10.0

    # a mean of dB would have picked -6 dBFS at 87.6 dB
    mean_of_db = np.mean(10 * np.log10(signal / noise), axis=1)
    assert int(np.argmax(mean_of_db)) == 1
    assert mean_of_db[1] - sweep.sndr_db[1] > 9.0


def test_one_seed_is_a_sweep():
    sweep = peak_sndr([-6.0], [[1e-1]], [[1e-9]])
    assert sweep.peak_db == pytest.approx(80.0)
    assert sweep.peak_level_dbfs == -6.0


@pytest.mark.parametrize("levels, signal, noise, fault", [
    ([-20.0, -10.0], np.ones((2, 2)), np.ones((2, 3)), "differ"),
    ([-20.0, -10.0, -6.0], np.ones((2, 2)), np.ones((2, 2)), "shape"),
    ([-20.0, -10.0], np.ones(2), np.ones(2), "shape"),
    ([-20.0, -10.0], np.ones((2, 0)), np.ones((2, 0)), "shape"),
    ([], np.ones((0, 2)), np.ones((0, 2)), "non-empty"),
    ([-20.0, -10.0], np.ones((2, 2)), np.array([[1.0, 1.0], [0.0, 1.0]]), "zero"),
    ([-20.0, -10.0], np.ones((2, 2)), np.array([[1.0, -1.0], [1.0, 1.0]]), "negative"),
    ([-20.0, -10.0], np.ones((2, 2)), np.array([[1.0, np.nan], [1.0, 1.0]]), "NaN"),
    ([-20.0, -10.0], np.array([[1.0, np.nan], [1.0, 1.0]]), np.ones((2, 2)), "NaN"),
    ([-20.0, -20.0], np.ones((2, 2)), np.ones((2, 2)), "increasing"),
    ([-10.0, -20.0], np.ones((2, 2)), np.ones((2, 2)), "increasing"),
    ([-20.0, np.nan], np.ones((2, 2)), np.ones((2, 2)), "NaN"),
])
def test_garbled_sweep_raises(levels, signal, noise, fault):
    with pytest.raises(ValueError, match=fault):
        peak_sndr(levels, signal, noise)


# DYNAMIC RANGE

def test_dynamic_range_takes_the_level_at_the_limit_only():
    levels = [-60.0, -40.0, -39.99, -20.0]
    noise = np.array([[1e-9, 3e-9], [2e-9, 2e-9], [1e-6, 1e-6], [1e-5, 1e-5]])
    # -60 and -40 dBFS are taken and -39.99 is past the limit, so the mean noise is 2e-9
    expected = 10 * math.log10(0.405 / 2e-9)  # 83.06 dB
    assert dynamic_range_db(levels, noise, full_scale_power(0.9)) == pytest.approx(expected)
    assert dynamic_range_db(levels, noise[:, 0], 0.405) == pytest.approx(10 * math.log10(0.405 / 1.5e-9))
    widened = 10 * math.log10(0.405 / ((8e-9 + 2e-6) / 6))  # 60.83 dB
    assert dynamic_range_db(levels, noise, 0.405, small_dbfs=-39.99) == pytest.approx(widened)


@pytest.mark.parametrize("levels, noise, power, fault", [
    ([-39.99, -20.0], np.ones(2), 0.405, "no level"),
    ([-60.0, -20.0], np.ones(2), 0.0, "full_scale_power"),
    ([-60.0, -20.0], np.ones(2), -0.405, "full_scale_power"),
    ([-60.0, -20.0], np.ones(2), math.nan, "full_scale_power"),
    ([-60.0, -20.0], np.array([0.0, 1.0]), 0.405, "zero"),
    ([-60.0, -20.0], np.ones(3), 0.405, "shape"),
    ([-20.0, -60.0], np.ones(2), 0.405, "increasing"),
])
def test_garbled_dynamic_range_raises(levels, noise, power, fault):
    with pytest.raises(ValueError, match=fault):
        dynamic_range_db(levels, noise, power)
