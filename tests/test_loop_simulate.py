import dataclasses
import math

import numpy as np
import pytest

from roctane import target as targets
from roctane.loop import algebra, plan, spectrum
from roctane.blocks.ktc import integrating_v2, sampling_v2
from roctane.loop.models import Integrator, Loop, NoiseSpectrum, ParameterError, Quantizer
from roctane.loop.simulate import UNSTABLE_FACTOR, Sweep, simulate, sweep, unstable_lanes
from roctane.loop.topology import Branch, Topology, cascade, feedforward2, quantizer_only, traditional3

FS = 2.56e6
BAND = 10e3
N = 2 ** 17
TONE = spectrum.coherent_frequency(FS, N, 1950.0)
NEAR_PEAK = tuple(float(level) for level in range(-12, 0))
replace = dataclasses.replace


def ideal(order=2):
    return Loop(integrators=tuple(Integrator() for _ in range(order)))


def planned():
    target = targets.load("design/sdm2/target.toml")
    return plan.planned_loop(target, plan.topology_of(target))


def first_only(loop, **changes):
    return replace(loop, integrators=(replace(loop.integrators[0], **changes),) + loop.integrators[1:])


# QUANTIZER

def test_multibit_levels_and_error():
    levels, vref = 16, 0.9
    step = 2 * vref / (levels - 1)
    run = simulate(quantizer_only(levels), ideal(0), [vref], (1,), 4096, TONE)
    u = vref * np.sin(2 * np.pi * TONE * np.arange(4096) / FS)
    v = run.output[:, 0]
    assert np.allclose((v + vref) / step, np.rint((v + vref) / step))
    assert np.abs(v - u).max() <= step / 2 + 1e-12


def test_one_bit_offset_moves_the_mean():
    offset, amplitude, vref = 0.1, 0.5, 0.9
    loop = replace(ideal(0), quantizer=Quantizer(offset_v=offset))
    run = simulate(quantizer_only(2), loop, [amplitude], (1,), N, TONE)
    expected = -vref * 2 / math.pi * math.asin(offset / amplitude)
    assert run.output.mean() == pytest.approx(expected, abs=2e-3)


def test_hysteresis_holds_a_small_input():
    loop = replace(ideal(0), quantizer=Quantizer(hysteresis_v=0.2))
    held = simulate(quantizer_only(2), loop, [0.099], (1,), 4096, TONE)
    assert np.all(held.output == 0.9)
    moved = simulate(quantizer_only(2), loop, [0.101], (1,), 4096, TONE)
    assert np.any(moved.output < 0)


# INTEGRATOR ERRORS IN THE LOOP

def test_clip_holds_the_swing():
    loop = replace(ideal(), integrators=(Integrator(swing_v=0.1), Integrator(swing_v=0.02)))
    run = simulate(feedforward2(), loop, [0.45], (1,), 8192, TONE)
    assert run.peak_v[0].max() == pytest.approx(0.1)
    assert run.peak_v[1].max() == pytest.approx(0.02)


def test_slewing_first_integrator_alone_in_the_loop():
    """Slewing of the first OTA only; the second integrator must keep integrating."""
    target = targets.load("design/sdm2/target.toml")
    first = plan.planned_loop(target, plan.topology_of(target)).integrators[0]
    model = Integrator(ci_f=first.ci_f, parasitic_f=first.parasitic_f, settling=first.settling, slew_v_per_s=9e6)
    slow = replace(ideal(), integrators=(model, Integrator()))
    assert sweep(feedforward2(), slow, (-6.0, -5.0, -4.0), TONE, BAND, seeds=(1,)).peak_db > 80


def test_ktc_noise_in_band_by_hand():
    """White input-referred noise of each side reaches the band as 2 sigma^2 / OSR (differential)."""
    variance = 1e-6
    loop = first_only(ideal(), noise_sampling_v2=variance / 2, noise_integrating_v2=variance / 2)
    run = simulate(feedforward2(), loop, [0.45], (1, 2), N, TONE)
    noise = spectrum.measure(run.output, FS, BAND, TONE).noise.mean()
    assert 10 * math.log10(noise / (2 * variance / 128)) == pytest.approx(0.0, abs=0.5)


def test_sampled_ota_noise_in_band_by_hand():
    """The OTA's white noise held on Ci is a white term a side per cycle, like kT/C: 2 sigma^2 / OSR in band."""
    variance = 1e-6
    loop = first_only(ideal(), noise_ota_sampled_v2=variance)
    run = simulate(feedforward2(), loop, [0.45], (1, 2), N, TONE)
    noise = spectrum.measure(run.output, FS, BAND, TONE).noise.mean()
    assert 10 * math.log10(noise / (2 * variance / 128)) == pytest.approx(0.0, abs=0.5)


def test_planned_loop_holds_the_sampled_ota_noise_of_its_plan():
    """Half the differential term on each side, from the plan's noise factor, beta and integrating-phase load."""
    from roctane.blocks import ota_noise
    first = planned().integrators[0]
    beta = 8.0 / 10.5
    load = 0.352e-12 + 8.0 * 2.5 / 10.5 * 1e-12
    expected = ota_noise.sampled_v2(2.5, 380e-6, 398.15, beta, load) / 2
    assert first.noise_ota_sampled_v2 == pytest.approx(expected, rel=1e-9)
    assert first.settling.load_f == pytest.approx(0.352e-12)


def test_jitter_in_band_by_hand():
    """A sampling-time error of sigma gives white noise of (A^2/2) (2 pi f sigma)^2, 1/OSR of it in band."""
    sigma, amplitude = 1e-6, 0.45
    loop = replace(ideal(), jitter_rms_s=sigma)
    run = simulate(feedforward2(), loop, [amplitude], (1, 2), N, TONE)
    noise = spectrum.measure(run.output, FS, BAND, TONE).noise.mean()
    expected = amplitude ** 2 / 2 * (2 * math.pi * TONE * sigma) ** 2 / 128
    assert 10 * math.log10(noise / expected) == pytest.approx(0.0, abs=0.5)


def test_finite_gain_against_the_leaky_ntf():
    """A second calculation: in-band noise of a multi-bit loop with leaky integrators from its linear NTF."""
    gain, levels, osr = 20.0, 64, 16
    band = FS / 2 / osr
    tone = spectrum.coherent_frequency(FS, N, band / 3.3)
    loop = replace(ideal(), integrators=(Integrator(dc_gain=gain), Integrator(dc_gain=gain)), initial_v=0.0)
    run = simulate(cascade(2, levels), loop, [0.3], (1, 2), N, tone)
    measured = spectrum.measure(run.output, FS, band, tone).noise.mean()

    # the same loop with each integrator's pole and branch factor written into its branches
    from roctane.loop.models import leak
    base = cascade(2, levels)
    branches = []
    for state in base.states:
        total = sum(branch.gain for branch in base.branches_into(state))
        pole, factor = leak(gain, total, 0.0)
        branches += [replace(branch, gain=branch.gain * factor) for branch in base.branches_into(state)]
        branches.append(Branch(state, 1 - pole, ((state, -1.0),)))
    leaky = replace(base, branches=tuple(branches))
    step = 2 * 0.9 / (levels - 1)
    frequencies = np.linspace(0, band, 4001)
    shaped = algebra.ntf(leaky).magnitude(frequencies, FS) ** 2
    expected = step ** 2 / 12 * 2 / FS * np.trapezoid(shaped, frequencies)
    assert 10 * math.log10(measured / expected) == pytest.approx(0.0, abs=0.5)
    ideal_noise = step ** 2 / 12 * 2 / FS * np.trapezoid(algebra.ntf(base).magnitude(frequencies, FS) ** 2, frequencies)
    assert expected > 2 * ideal_noise      # the leak is what the test sees


# REVIEW CASES

def test_scaled_gains_fit_the_swing():
    """Design review finding 6: at k1 = k2 = 0.25 clipping at 0.3 V a side costs under 0.5 dB."""
    clipped = replace(ideal(), integrators=(Integrator(swing_v=0.3), Integrator(swing_v=0.3)))
    free = sweep(feedforward2(0.25, 0.25), ideal(), NEAR_PEAK, TONE, BAND)
    held = sweep(feedforward2(0.25, 0.25), clipped, NEAR_PEAK, TONE, BAND)
    assert abs(held.peak_db - free.peak_db) < 0.5
    assert free.swing_v.max() < 0.3


def test_unscaled_gains_clip():
    clipped = replace(ideal(), integrators=(Integrator(swing_v=0.3), Integrator(swing_v=0.3)))
    free = sweep(feedforward2(0.5, 0.5), ideal(), NEAR_PEAK, TONE, BAND)
    held = sweep(feedforward2(0.5, 0.5), clipped, NEAR_PEAK, TONE, BAND)
    assert free.swing_v.max() > 0.3
    assert held.peak_db < free.peak_db - 3


@pytest.mark.xfail(strict=True, reason="the planned loop's peak SNDR spreads 0.57 dB over eight sets of four seeds "
                   "(sigma 0.20 dB a set); listed as roctane:step1:seed_spread")
def test_peak_sndr_holds_from_one_seed_set_to_another():
    """Design review finding 11: four seeds averaged move the peak by less than 0.3 dB, over eight seed sets."""
    levels = tuple(float(level) for level in range(-8, 0))
    seeds = tuple(range(1, 33))
    run = simulate(feedforward2(), planned(), 0.9 * 10 ** (np.array(levels) / 20), seeds, N, TONE)
    measured = spectrum.measure(run.output, FS, BAND, TONE)
    signal = measured.signal.reshape(len(levels), 8, 4)
    noise = measured.noise.reshape(len(levels), 8, 4)
    peaks = [spectrum.peak_sndr(levels, signal[:, k], noise[:, k]).peak_db for k in range(8)]
    assert max(peaks) - min(peaks) < 0.3


def test_small_nmos_pair_fails_the_sndr_row():
    """Design review finding 2: 39 uV of flicker-dominated OTA noise with kT/C of 1 pF at 125 C is below 80 dB."""
    ota = NoiseSpectrum.flicker_in_band(39e-6, 2e4, BAND)
    loop = first_only(ideal(), ota_noise=ota, noise_sampling_v2=sampling_v2(1e-12, 398.15),
                     noise_integrating_v2=integrating_v2(1e-12, 398.15))
    result = sweep(feedforward2(), loop, NEAR_PEAK, TONE, BAND)
    assert result.peak_db < 80.0


# RUNS

def test_seeds_fix_the_run():
    loop = replace(ideal(), jitter_rms_s=1e-7)
    one = simulate(feedforward2(), loop, [0.4], (3,), 4096, TONE).output
    again = simulate(feedforward2(), loop, [0.4], (3,), 4096, TONE).output
    other = simulate(feedforward2(), loop, [0.4], (4,), 4096, TONE).output
    assert np.array_equal(one, again)
    assert not np.array_equal(one, other)


def test_lanes_are_levels_then_seeds():
    run = simulate(feedforward2(), ideal(), [0.1, 0.4], (1, 2, 3), 1024, TONE)
    assert run.lane_level.tolist() == [0, 0, 0, 1, 1, 1]
    assert run.lane_seed.tolist() == [0, 1, 2, 0, 1, 2]
    alone = simulate(feedforward2(), ideal(), [0.4], (2,), 1024, TONE)
    assert np.array_equal(alone.output[:, 0], run.output[:, 4])


@pytest.mark.parametrize("change, message", [
    ({"loop": ideal(1)}, "integrators"),
    ({"amplitudes_v": [float("nan")]}, "amplitudes"),
    ({"amplitudes_v": [-0.1]}, "amplitudes"),
    ({"amplitudes_v": []}, "amplitudes"),
    ({"seeds": (1, 1)}, "seeds"),
    ({"seeds": ()}, "seeds"),
    ({"n_points": 1023}, "even"),
    ({"n_points": 32}, "even"),
    ({"tone_hz": FS / 2}, "tone"),
    ({"tone_hz": None}, "tone"),
    ({"added_v": np.zeros(100)}, "added"),
    ({"added_v": np.full(1024, np.nan)}, "added"),
])
def test_garbled_runs_are_refused(change, message):
    arguments = {"topology": feedforward2(), "loop": ideal(), "amplitudes_v": [0.4], "seeds": (1,),
                 "n_points": 1024, "tone_hz": TONE}
    arguments.update(change)
    with pytest.raises(ParameterError, match=message):
        simulate(**arguments)


def test_peak_swing_takes_the_levels_up_to_the_peak():
    settings = plan.Settings(tone_hz=TONE, levels_dbfs=(-20.0, -10.0, -5.0), seeds=(1,), points=N)

    def made(peak_level, swings):
        return Sweep(levels_dbfs=np.array(settings.levels_dbfs), sndr_db=np.zeros(3), peak_db=80.0,
                     peak_level_dbfs=peak_level, dr_db=math.nan, swing_v=np.array(swings), signal=None, noise=None)

    rising = made(-10.0, [[0.1, 0.2, 0.3], [0.05, 0.04, 0.9]])
    assert rising.largest_swing() == (0.2, 0.05)
    falling = made(-5.0, [[0.3, 0.2, 0.1], [0.01, 0.04, 0.02]])
    assert falling.largest_swing() == (0.3, 0.04)


# UNSTABLE LANES

SHORT = 8192
SHORT_TONE = spectrum.coherent_frequency(FS, SHORT, 1950.0)
HELD_LEVELS = (-50.0, -20.0, -6.0)


def cubic(coefficient):
    """The ideal traditional3 loop with a cubic term (1/V^2) on every integrator's input."""
    return Loop(integrators=tuple(Integrator(distortion=(0.0, coefficient, 0.0, 0.0)) for _ in range(3)))


def ramp():
    """One integrator that only sums the input, so its state is known sample by sample."""
    return Topology(name="ramp", states=("x1",), update_order=(0,), branches=(Branch("x1", 1.0, (("u", 1.0),)),),
                    quantizer=(("x1", 1.0),), levels=2)


def test_strong_cubic_term_throws_the_figure_one_loop_out():
    plain = sweep(traditional3(), cubic(0.0), HELD_LEVELS, SHORT_TONE, BAND, seeds=(1, 2), n_points=SHORT)
    assert not plain.unstable.any()
    assert plain.peak_db > 100 and plain.swing_v.max() < 1.0

    bent = sweep(traditional3(), cubic(10.0), HELD_LEVELS, SHORT_TONE, BAND, seeds=(1, 2), n_points=SHORT)
    assert bent.unstable.all()
    assert math.isnan(bent.peak_db) and math.isnan(bent.peak_level_dbfs) and math.isnan(bent.dr_db)
    assert np.isnan(bent.sndr_db).all()
    assert all(math.isnan(value) for value in bent.largest_swing())


def test_bound_marks_just_past_and_keeps_just_inside():
    bound = UNSTABLE_FACTOR * 0.9
    peaks = np.array([[0.1, 0.1], [bound * (1 - 1e-9), bound * (1 + 1e-9)]])
    assert unstable_lanes(peaks, 0.9).tolist() == [False, True]
    assert unstable_lanes(peaks[:, ::-1], 0.9).tolist() == [True, False]
    assert unstable_lanes(np.array([[bound, np.nan, 0.1], [0.1, 0.1, np.inf]]), 0.9).tolist() == [False, True, True]


def test_lane_just_inside_the_bound_holds_and_one_just_past_is_marked():
    """Each side of the ramp takes half of every input sample, so a lane ends at the height it was given."""
    bound = UNSTABLE_FACTOR * 0.9
    heights = (bound * (1 - 1e-6), bound * (1 + 1e-6))
    loop = Loop(initial_v=0.0, integrators=(Integrator(),))
    for order in (heights, heights[::-1]):
        added = np.tile(2 * np.array(order) / 1024, (1024, 1))
        run = simulate(ramp(), loop, [0.0], (1, 2), 1024, TONE, added_v=added)
        assert run.peak_v[0] == pytest.approx(order, rel=1e-9)
        assert run.unstable.tolist() == [height > bound for height in order]


@pytest.mark.filterwarnings("error")
def test_overflowed_lane_stays_in_its_lane():
    """A kick of 1e200 V overflows one seed's lane; the other runs as it does alone, and nothing warns."""
    for kicked in (0, 1):
        added = np.zeros((4096, 2))
        added[100, kicked] = 1e200
        run = simulate(traditional3(), cubic(2.0), [0.09], (1, 2), 4096, SHORT_TONE, added_v=added)
        held = 1 - kicked
        alone = simulate(traditional3(), cubic(2.0), [0.09], ((1, 2)[held],), 4096, SHORT_TONE)
        assert run.unstable.tolist() == [kicked == 0, kicked == 1]
        assert np.isinf(run.peak_v[:, kicked]).all() and np.isfinite(run.output).all()
        assert np.array_equal(run.output[:, held], alone.output[:, 0])
        assert np.array_equal(run.peak_v[:, held], alone.peak_v[:, 0])


def test_unstable_level_is_left_out_of_the_sweep():
    """The plain loop overloads at 0 dBFS; the peak, DR and swings are those of the sweep without that level."""
    full = sweep(traditional3(), cubic(0.0), HELD_LEVELS + (0.0,), SHORT_TONE, BAND, seeds=(1, 2), n_points=SHORT)
    held = sweep(traditional3(), cubic(0.0), HELD_LEVELS, SHORT_TONE, BAND, seeds=(1, 2), n_points=SHORT)
    assert full.unstable.tolist() == [[False, False]] * 3 + [[True, True]]
    assert full.swing_v[:, -1].max() > UNSTABLE_FACTOR * 0.9
    assert math.isnan(full.sndr_db[-1]) and np.array_equal(full.sndr_db[:-1], held.sndr_db)
    assert (full.peak_db, full.peak_level_dbfs, full.dr_db) == (held.peak_db, held.peak_level_dbfs, held.dr_db)
    assert math.isfinite(full.dr_db)
    assert full.largest_swing() == held.largest_swing()


def test_largest_swing_skips_an_unstable_level_below_the_peak():
    settings = plan.Settings(tone_hz=TONE, levels_dbfs=(-20.0, -10.0, -5.0), seeds=(1, 2), points=N)
    made = Sweep(levels_dbfs=np.array(settings.levels_dbfs), sndr_db=np.array([60.0, math.nan, 80.0]), peak_db=80.0,
                 peak_level_dbfs=-5.0, dr_db=math.nan, swing_v=np.array([[0.1, 40.0, 0.3], [0.05, math.inf, 0.04]]),
                 signal=None, noise=None, unstable=np.array([[False, False], [False, True], [False, False]]))
    assert made.largest_swing() == (0.3, 0.05)

    # with every level stable, the levels up to the peak
    stable = replace(made, unstable=np.zeros((3, 2), dtype=bool))
    assert replace(stable, peak_level_dbfs=-20.0).largest_swing() == (0.1, 0.05)
    assert replace(stable, peak_level_dbfs=-10.0).largest_swing() == (40.0, math.inf)
    assert replace(made, unstable=None).largest_swing() == (40.0, math.inf)

    lost = replace(made, peak_db=math.nan, peak_level_dbfs=math.nan)
    assert all(math.isnan(value) for value in lost.largest_swing())
