import math
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

SIGNAL_HALF_WIDTH = 3  # main lobe of the periodic Blackman-Harris window, in bins
DC_LAST_BIN = 3
MIN_POINTS = 64
COHERENCE_TOLERANCE = 1e-6  # bins


@dataclass(frozen=True)
class Measurement:
    signal: float | np.ndarray  # V^2
    noise: float | np.ndarray  # V^2, in band

    @property
    def sndr_db(self):
        noise = np.asarray(self.noise)
        if not np.all(noise > 0):
            raise ValueError("noise power is zero, negative or NaN, so SNDR is undefined")
        result = 10 * np.log10(np.asarray(self.signal) / noise)
        return float(result) if result.ndim == 0 else result


@dataclass(frozen=True)
class Sweep:
    levels_dbfs: np.ndarray
    sndr_db: np.ndarray
    peak_db: float
    peak_level_dbfs: float


# INPUT CHECKS

def positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _points(n_points):
    if not isinstance(n_points, (int, np.integer)) or n_points < MIN_POINTS or n_points % 2:
        raise ValueError(f"record length must be an even integer of at least {MIN_POINTS}, got {n_points!r}")
    return int(n_points)


def _record(x):
    x = np.asarray(x, dtype=float)
    if x.ndim not in (1, 2):
        raise ValueError(f"record must have shape (N,) or (N, lanes), got {x.shape}")
    if x.ndim == 2 and x.shape[1] == 0:
        raise ValueError("record has no lanes")
    _points(x.shape[0])
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds NaN or infinite samples")
    return x


def _levels(levels_dbfs):
    levels = np.asarray(levels_dbfs, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise ValueError(f"levels must be a non-empty 1-D sequence, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold NaN or infinite values")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must be strictly increasing")
    return levels


def _powers(name, values, n_levels, one_seed_allowed=False):
    values = np.asarray(values, dtype=float)
    if values.ndim == 1 and one_seed_allowed:
        values = values[:, None]
    if values.ndim != 2 or values.shape[0] != n_levels or values.shape[1] < 1:
        raise ValueError(f"{name} must have shape ({n_levels}, seeds), got {values.shape}")
    if not np.all(np.isfinite(values) & (values > 0)):
        raise ValueError(f"{name} holds a NaN, infinite, zero or negative power")
    return values


# SPECTRUM

def power_spectrum(x):
    """One-sided power per bin; a coherent sine of amplitude A sums to A^2/2, white noise to its variance."""
    x = _record(x)
    n_points = x.shape[0]
    window = blackmanharris(n_points, sym=False)
    if x.ndim == 2:
        window = window[:, None]

    spectrum = np.abs(np.fft.rfft(window * x, axis=0)) ** 2
    spectrum *= 2 / (n_points * np.sum(window ** 2))
    spectrum[0] /= 2
    spectrum[-1] /= 2
    return spectrum


def coherent_frequency(fs, n_points, target_hz):
    """The frequency nearest target_hz with an odd number of whole cycles in the record."""
    fs = positive("fs", fs)
    n_points = _points(n_points)
    target_hz = positive("target_hz", target_hz)
    if target_hz >= fs / 2:
        raise ValueError(f"target {target_hz} Hz is at or above fs/2 = {fs / 2} Hz")

    cycles = 2 * math.floor(target_hz * n_points / fs / 2) + 1
    if cycles >= n_points // 2:
        raise ValueError(f"no odd cycle count below fs/2 near {target_hz} Hz with {n_points} points")
    return cycles * fs / n_points


def band_bin(fs, n_points, bandwidth_hz):
    """The last bin k with k fs / N at or below the bandwidth."""
    fs = positive("fs", fs)
    n_points = _points(n_points)
    bandwidth_hz = positive("bandwidth_hz", bandwidth_hz)
    if bandwidth_hz > fs / 2:
        raise ValueError(f"bandwidth {bandwidth_hz} Hz is above fs/2 = {fs / 2} Hz")

    # correct the floor where bandwidth * N / fs rounds across an integer
    last = math.floor(bandwidth_hz * n_points / fs)
    if (last + 1) * fs / n_points <= bandwidth_hz:
        last += 1
    elif last * fs / n_points > bandwidth_hz:
        last -= 1
    return last


# MEASUREMENT

def measure(x, fs, bandwidth_hz, tone_hz):
    spectrum = power_spectrum(x)
    n_points = spectrum.shape[0] * 2 - 2
    last = band_bin(fs, n_points, bandwidth_hz)
    tone_hz = positive("tone_hz", tone_hz)

    position = tone_hz * n_points / float(fs)
    center = round(position)
    if abs(position - center) >= COHERENCE_TOLERANCE:
        raise ValueError(f"tone at {tone_hz} Hz is not coherent, it sits at bin {position:.7f}")
    low, high = center - SIGNAL_HALF_WIDTH, center + SIGNAL_HALF_WIDTH
    if low <= DC_LAST_BIN:
        raise ValueError(f"tone's main lobe (bins {low} to {high}) reaches the DC bins 0 to {DC_LAST_BIN}")
    if high > last:
        raise ValueError(f"tone's main lobe (bins {low} to {high}) is not inside the band ending at bin {last}")
    n_counted = last - DC_LAST_BIN - (high - low + 1)
    if n_counted < 1:
        raise ValueError(f"band ending at bin {last} has no noise bins beside DC and the tone")

    signal = spectrum[low:high + 1].sum(axis=0)
    counted = spectrum[DC_LAST_BIN + 1:low].sum(axis=0) + spectrum[high + 1:last + 1].sum(axis=0)
    # the DC and signal bins are filled with the mean noise density of the counted bins
    noise = counted * (last + 1) / n_counted
    if spectrum.ndim == 1:
        return Measurement(float(signal), float(noise))
    return Measurement(signal, noise)


def peak_sndr(levels_dbfs, signal, noise):
    """SNDR per level from powers averaged over seeds, and its peak."""
    levels = _levels(levels_dbfs)
    signal = _powers("signal", signal, levels.size)
    noise = _powers("noise", noise, levels.size)
    if signal.shape != noise.shape:
        raise ValueError(f"signal {signal.shape} and noise {noise.shape} differ in shape")

    sndr = 10 * np.log10(signal.mean(axis=1) / noise.mean(axis=1))
    best = int(np.argmax(sndr))
    return Sweep(levels, sndr, float(sndr[best]), float(levels[best]))


def dynamic_range_db(levels_dbfs, noise, full_scale_power, small_dbfs=-40.0):
    levels = _levels(levels_dbfs)
    noise = _powers("noise", noise, levels.size, one_seed_allowed=True)
    full_scale_power = positive("full_scale_power", full_scale_power)
    small_dbfs = float(small_dbfs)
    if not math.isfinite(small_dbfs):
        raise ValueError(f"small_dbfs must be finite, got {small_dbfs}")

    small_end = levels <= small_dbfs
    if not small_end.any():
        raise ValueError(f"no level at or below {small_dbfs} dBFS to take the noise floor from")
    # at small inputs the noise no longer depends on the level, so the input power at SNR = 1 equals it
    return float(10 * np.log10(full_scale_power / noise[small_end].mean()))


# FULL SCALE

def full_scale_power(amplitude):
    return positive("amplitude", amplitude) ** 2 / 2


def amplitude_of(level_dbfs, full_scale_amplitude):
    full_scale_amplitude = positive("full_scale_amplitude", full_scale_amplitude)
    level = np.asarray(level_dbfs, dtype=float)
    if not np.all(np.isfinite(level)):
        raise ValueError("level holds NaN or infinite values")
    amplitude = full_scale_amplitude * 10 ** (level / 20)
    return float(amplitude) if amplitude.ndim == 0 else amplitude
