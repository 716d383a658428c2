import math
from dataclasses import dataclass

import numpy as np

from roctane.loop import spectrum
from roctane.loop.models import Loop, ParameterError, leak, settling_table, shaped_noise

BLOCK = 4096
HALF = np.array([[0.5], [-0.5]])   # differential to the two sides
UNSTABLE_FACTOR = 10               # of vref, on an integrator a side


@dataclass(frozen=True)
class Simulation:
    output: np.ndarray        # DAC level each cycle, V differential, (samples, lanes)
    peak_v: np.ndarray        # largest |output| of each integrator a side, (integrators, lanes); inf once overflowed
    lane_level: np.ndarray
    lane_seed: np.ndarray
    unstable: np.ndarray      # bool, (lanes,)


@dataclass(frozen=True)
class Sweep(spectrum.Sweep):
    dr_db: float              # nan where the sweep holds no small stable level
    swing_v: np.ndarray       # largest a side of each integrator over the seeds, (integrators, levels), all levels
    signal: np.ndarray
    noise: np.ndarray
    unstable: np.ndarray = None   # bool, (levels, seeds); None for a sweep made without the marks

    def largest_swing(self):
        """Largest output a side of each integrator over the stable levels up to the peak level, as a tuple of
        floats; nan for every integrator when no stable level lies at or below the peak."""
        counted = np.asarray(self.levels_dbfs) <= self.peak_level_dbfs
        if self.unstable is not None:
            counted &= ~np.asarray(self.unstable).any(axis=1)
        if not counted.any():
            return (math.nan,) * self.swing_v.shape[0]
        return tuple(float(value) for value in self.swing_v[:, counted].max(axis=1))


def unstable_lanes(peak_v, vref_v):
    """True for each lane (column) in which an integrator passed UNSTABLE_FACTOR vref a side or went inf or nan."""
    # nan fails every comparison, so an overflowed lane is caught by the same test
    return ~np.all(np.asarray(peak_v, dtype=float) <= UNSTABLE_FACTOR * vref_v, axis=0)


def _stages(topology):
    """Runs of the update order in which no integrator reads another's new value, as storage slices."""
    stages, current = [], []
    for position, index in enumerate(topology.update_order):
        state = topology.states[index]
        reads_new = {signal[:-1] for branch in topology.branches_into(state)
                     for signal, _ in branch.signals if signal.endswith("+")}
        if any(topology.states[topology.update_order[p]] in reads_new for p in current):
            stages.append(slice(current[0], current[-1] + 1))
            current = []
        current.append(position)
    if current:
        stages.append(slice(current[0], current[-1] + 1))
    return stages


def _check_run(topology, loop, amplitudes, seeds, n_points, tone_hz):
    if not isinstance(loop, Loop):
        raise ParameterError("the loop settings must be a Loop")
    if len(loop.integrators) != topology.order:
        raise ParameterError(f"{topology.name} has {topology.order} integrators, the loop models {len(loop.integrators)}")
    if not isinstance(n_points, int) or n_points < 64 or n_points % 2:
        raise ParameterError(f"the record needs an even count of at least 64 samples, not {n_points}")
    if amplitudes.ndim != 1 or amplitudes.size == 0 or not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise ParameterError("input amplitudes (V) must be a non-empty list of finite, non-negative values")
    if not seeds or len(set(seeds)) != len(seeds) or not all(isinstance(s, int) and s >= 0 for s in seeds):
        raise ParameterError(f"seeds must be distinct non-negative integers, not {seeds}")
    if tone_hz is None or not (math.isfinite(tone_hz) and 0 < tone_hz < loop.fs_hz / 2):
        raise ParameterError(f"the input tone (Hz) must lie between 0 and fs/2, not {tone_hz}")


def simulate(topology, loop, amplitudes_v, seeds=(1, 2, 3, 4), n_points=2 ** 17, tone_hz=None, added_v=None):
    """Run every amplitude with every seed; a seed fixes the noise, jitter, mismatch and start of its lanes.

    added_v is a record (V, differential) added to the input of every lane, of shape (samples,) or
    (samples, seeds). Integrators are stored in their update order, so that each stage is a slice. Lanes
    are held as (levels, seeds), so that what a seed fixes broadcasts over the levels without a copy. A lane
    whose integrator passes UNSTABLE_FACTOR vref a side, or overflows, comes back marked unstable.
    """
    amplitudes = np.asarray(amplitudes_v, dtype=float)
    seeds = tuple(seeds)
    _check_run(topology, loop, amplitudes, seeds, n_points, tone_hz)
    if added_v is not None:
        added_v = np.asarray(added_v, dtype=float)
        if added_v.shape not in ((n_points,), (n_points, len(seeds))) or not np.all(np.isfinite(added_v)):
            raise ParameterError(f"the added input must be {n_points} finite samples (V), for all seeds or each")
        added_v = added_v.reshape(n_points, 1, -1)
    n, fs, vref = topology.order, loop.fs_hz, loop.vref_v
    order = list(topology.update_order)
    stored = [loop.integrators[i] for i in order]
    position = {topology.states[i]: p for p, i in enumerate(order)}
    n_levels, n_seeds = amplitudes.size, len(seeds)
    lanes = n_levels * n_seeds
    streams = [np.random.default_rng([seed, 1]) for seed in seeds]      # white noise, block by block
    draws = [np.random.default_rng([seed, 2]) for seed in seeds]        # mismatch, jitter, start, OTA noise
    n_signals = 2 + 2 * n
    column = (-1, 1, 1, 1)

    def per_seed(shape, scale):
        """Normal draws of each seed, seeds last, broadcastable over the levels."""
        return np.stack([draw.standard_normal(shape) for draw in draws], axis=-1)[..., None, :] * scale

    def signal_row(signal):
        if signal in ("u", "v"):
            return 0 if signal == "u" else 1
        if signal.endswith("+"):
            return 2 + n + position[signal[:-1]]
        return 2 + position[signal]

    # CAPACITOR GAINS, mismatch drawn a side for each branch and integrating capacitor
    mismatch = loop.cap_mismatch
    gain_total = np.zeros(n)
    for branch in topology.branches:
        gain_total[position[branch.target]] += branch.gain
    ci_error = per_seed((n, 2), mismatch)                                   # (n, 2, 1, seeds)

    # PER INTEGRATOR: leak, settling and slewing, noise gain
    pole = np.ones(n)
    factor = np.ones(n)
    tables = [None] * n
    noise_sigma = np.zeros(n)
    for p, model in enumerate(stored):
        pole[p], factor[p] = leak(model.dc_gain, gain_total[p], model.parasitic_f / model.ci_f)
        table = settling_table(model, gain_total[p] * model.ci_f, 1 / fs / 2)
        if table is not None and table[2]:
            # without a current limit the settling error is a fixed share of every step
            factor[p] *= table[1][-1] / table[0][-1]
        else:
            tables[p] = table
        noise_sigma[p] = math.sqrt(model.noise_sampling_v2 + model.noise_integrating_v2
                                   + model.noise_ota_sampled_v2) * gain_total[p] * factor[p]

    plans = []
    for part in _stages(topology):
        members = range(part.start, part.stop)
        models = stored[part]
        chosen = [(p, branch) for p in members for branch in topology.branches
                  if position[branch.target] == p]
        unit = np.zeros((len(chosen), n_signals))
        gains = np.zeros((len(chosen), 2, 1, n_seeds))
        belongs = np.zeros((len(members), len(chosen)))
        for row, (p, branch) in enumerate(chosen):
            for signal, weight in branch.signals:
                unit[row, signal_row(signal)] += weight
            gains[row] = branch.gain * factor[p] * (1 + per_seed((2,), mismatch)) / (1 + ci_error[p])
            belongs[p - part.start, row] = 1.0
        if mismatch == 0:
            matrix, gains, belongs = belongs @ (gains[:, 0, 0, 0][:, None] * unit), None, None
        else:
            matrix = unit
            if len(chosen) == len(members):
                belongs = None
        distortion = np.array([m.distortion for m in models], dtype=float)
        highest = max((k for k in range(4) if np.any(distortion[:, k])), default=-1)
        injection = np.zeros((len(models), 2, 1, n_seeds))
        for row, model in enumerate(models):
            if model.injection_v:
                injection[row] = model.injection_v * (1 + per_seed((2,), model.injection_mismatch))
        swing = np.array([m.swing_v for m in models]).reshape(column)
        settle = [(row, tables[p][0], tables[p][1]) for row, p in enumerate(members) if tables[p] is not None]
        plans.append((
            part, matrix, gains, belongs,
            pole[part].reshape(column) if np.any(pole[part] != 1) else None,
            tuple(distortion[:, k].reshape(column) if np.any(distortion[:, k]) else None
                  for k in range(highest + 1)) if highest >= 0 else None,
            injection if np.any(injection) else None,
            settle or None,
            (-swing, swing) if np.isfinite(swing).any() else None,
        ))

    # The two sides draw their kT/C noise apart. Without the CMFB its common part would wander off on the
    # later integrators, far past the bound that marks a lane unstable, while the difference stays right.
    cm_sources = (loop.input_cm_v != 0 or loop.out_cm_error_v != 0 or mismatch > 0 or bool(np.any(noise_sigma > 0))
                  or any(plan[5] is not None or plan[6] is not None for plan in plans))

    # JITTER, OTA NOISE AND START, fixed by each seed
    times = np.arange(n_points) / fs
    jitter = np.stack([draw.standard_normal(n_points) for draw in draws], axis=-1) * loop.jitter_rms_s   # (N, seeds)
    ota = np.zeros((n_points, n, n_seeds))
    for p, model in enumerate(stored):
        if model.ota_noise is not None:
            for k, draw in enumerate(draws):
                ota[:, p, k] = shaped_noise(model.ota_noise, fs, n_points, draw) * gain_total[p] * factor[p]
    has_ota = bool(np.any(ota))
    has_noise = has_ota or bool(np.any(noise_sigma > 0))
    injected = []
    if has_noise:
        # a constant injection rides on the noise block, one addition a cycle fewer
        injected = [(plan[0], plan[6]) for plan in plans if plan[6] is not None]
        plans = [plan[:6] + (None,) + plan[7:] for plan in plans]
    start = np.stack([draw.uniform(-1, 1, n) for draw in draws], axis=-1) * loop.initial_v      # (n, seeds)

    signals = np.zeros((n_signals, 2, n_levels, n_seeds))
    flat = signals.reshape(n_signals, 2 * lanes)
    old, new = signals[2:2 + n], signals[2 + n:]
    decided = signals.reshape(2 * n_signals, lanes)[:4 + 2 * n]     # u, v and the integrators, both sides
    old[:] = HALF.reshape(1, 2, 1, 1) * start[:, None, None, :]
    v_sides = signals[1].reshape(2, lanes)
    history = np.empty((BLOCK, n, 2, n_levels, n_seeds))
    peak = np.zeros((n, 2, n_levels, n_seeds))
    output = np.empty((n_points, lanes))

    # QUANTIZER
    levels = topology.levels
    step = 2 * vref / (levels - 1)
    c = np.zeros(n)
    du = 0.0
    for signal, weight in topology.quantizer:
        if signal == "u":
            du += weight
        else:
            c[position[signal]] += weight
    offset = loop.quantizer.offset_v
    half_hysteresis = loop.quantizer.hysteresis_v / 2
    # the difference of the sides of u, v and each integrator, so that a common mode drops out
    attenuation = topology.sum_attenuation
    weights = np.concatenate([[du * attenuation, half_hysteresis / vref if levels == 2 else 0.0], c * attenuation])
    decision = np.repeat(weights, 2) * np.tile([1.0, -1.0], n + 2)
    v = np.full(lanes, vref)
    v_sides[:] = HALF * v
    out_cm = loop.out_cm_error_v
    sigma = noise_sigma.reshape(1, n, 1, 1, 1)

    # A diverging lane may overflow to inf and nan part way through a block. That stays in its own lane and
    # ends up in its peak, which marks it unstable, so the warnings are silenced rather than checked each cycle.
    with np.errstate(over="ignore", invalid="ignore"):
        for first in range(0, n_points, BLOCK):
            last = min(first + BLOCK, n_points)
            length = last - first
            # INPUT BLOCK
            angle = 2 * np.pi * tone_hz * (times[first:last, None] + jitter[first:last])      # (block, seeds)
            u = amplitudes[None, :, None] * np.sin(angle)[:, None, :]                        # (block, levels, seeds)
            if added_v is not None:
                u += added_v[first:last]
            u_sides = HALF.reshape(1, 2, 1, 1) * u[:, None] + loop.input_cm_v                # (block, 2, levels, seeds)
            noise = None
            if has_noise:
                noise = np.stack([stream.standard_normal((length, n, 2)) for stream in streams], axis=-1)[..., None, :]
                noise *= sigma                                                                # (block, n, 2, 1, seeds)
                if has_ota:
                    noise[:, :, 0, 0] += 0.5 * ota[first:last]
                    noise[:, :, 1, 0] -= 0.5 * ota[first:last]
                if injected:
                    noise = noise + np.zeros((1, 1, 1, n_levels, 1))
                    for part, injection in injected:
                        noise[:, part] += injection

            for t in range(length):
                # DECISION at the end of the sampling phase; v_sides still hold the last decision
                signals[0] = u_sides[t]
                y = np.dot(decision, decided)
                if offset:
                    y -= offset
                if levels == 2:
                    v = np.copysign(vref, y)
                else:
                    if half_hysteresis:
                        y += half_hysteresis * np.sign(v - y)
                    v = np.clip(np.rint((y + vref) / step), 0, levels - 1) * step - vref
                output[first + t] = v
                np.multiply(HALF, v, out=v_sides)

                # INTEGRATING PHASE, stage by stage
                for part, matrix, gains, belongs, poles, distortion, injection, settle, clip in plans:
                    moved = np.dot(matrix, flat).reshape(-1, 2, n_levels, n_seeds)
                    if gains is not None:
                        moved *= gains
                        if belongs is not None:
                            moved = np.dot(belongs, moved.reshape(belongs.shape[1], -1))
                            moved = moved.reshape(-1, 2, n_levels, n_seeds)
                    if noise is not None:
                        moved += noise[t, part]
                    if distortion is not None:
                        # equation 3.14 on the integrator's input, Horner from the highest term
                        poly = distortion[-1] * moved
                        for coefficient in distortion[-2::-1]:
                            if coefficient is not None:
                                poly += coefficient
                            poly *= moved
                        poly *= moved
                        moved += poly
                    if injection is not None:
                        moved += injection
                    if settle is not None:
                        for row, steps, settled in settle:
                            step = moved[row]
                            moved[row] = np.copysign(np.interp(np.abs(step), steps, settled), step)
                    target = new[part]
                    if poles is not None:
                        np.multiply(poles, old[part], out=target)
                        target += moved
                    else:
                        np.add(old[part], moved, out=target)
                    if cm_sources:
                        # the CMFB returns each side to the common mode it holds
                        half = target[:, 0] - target[:, 1]
                        half *= 0.5
                        np.add(half, out_cm, out=target[:, 0])
                        np.subtract(out_cm, half, out=target[:, 1])
                    if clip is not None:
                        np.maximum(target, clip[0], out=target)
                        np.minimum(target, clip[1], out=target)
                history[t] = new
                old[:] = new
            np.maximum(peak, np.abs(history[:length]).max(axis=0), out=peak)

    inverse = np.argsort(order)
    peak_v = peak.max(axis=1).reshape(n, lanes)[inverse]
    unstable = unstable_lanes(peak_v, vref)
    if unstable.any():
        # a multi-bit decision on a nan state is nan; mid-scale keeps the record measurable
        peak_v[np.isnan(peak_v)] = np.inf
        output[np.isnan(output)] = 0.0
    return Simulation(output=output, peak_v=peak_v,
                      lane_level=np.repeat(np.arange(n_levels), n_seeds),
                      lane_seed=np.tile(np.arange(n_seeds), n_levels), unstable=unstable)


def sweep(topology, loop, levels_dbfs, tone_hz, bandwidth_hz, seeds=(1, 2, 3, 4), n_points=2 ** 17,
          small_dbfs=-40.0):
    """SNDR at every level, averaged over the seeds, its peak, the dynamic range and the swings.

    A level with an unstable lane in any seed reads nan and is left out of the peak, the dynamic range and
    largest_swing(); with no stable level the peak, its level and the dynamic range are nan.
    """
    levels = np.asarray(levels_dbfs, dtype=float)
    amplitudes = loop.vref_v * 10 ** (levels / 20)
    run = simulate(topology, loop, amplitudes, seeds, n_points, tone_hz)
    measured = spectrum.measure(run.output, loop.fs_hz, bandwidth_hz, tone_hz)
    shape = (levels.size, len(seeds))
    signal = np.asarray(measured.signal).reshape(shape)
    noise = np.asarray(measured.noise).reshape(shape)
    unstable = run.unstable.reshape(shape)
    stable = ~unstable.any(axis=1)

    # stable levels only
    sndr = np.full(levels.size, math.nan)
    peak_db = peak_level = math.nan
    if stable.any():
        curve = spectrum.peak_sndr(levels[stable], signal[stable], noise[stable])
        sndr[stable] = curve.sndr_db
        peak_db, peak_level = curve.peak_db, curve.peak_level_dbfs
    full_scale = spectrum.full_scale_power(loop.vref_v)
    small = stable & (levels <= small_dbfs)
    dr = spectrum.dynamic_range_db(levels[stable], noise[stable], full_scale, small_dbfs) if small.any() else math.nan

    swing = run.peak_v.reshape(topology.order, *shape).max(axis=2)
    return Sweep(levels_dbfs=levels, sndr_db=sndr, peak_db=peak_db, peak_level_dbfs=peak_level, dr_db=dr,
                 swing_v=swing, signal=signal, noise=noise, unstable=unstable)
