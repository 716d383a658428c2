import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from roctane.loop import algebra, spectrum, topology
from roctane.loop.models import Integrator, Loop, ParameterError
from roctane.loop.simulate import simulate

FS = 2.56e6
VREF = 0.9
BUSY_TONES = 8
BUSY_BAND = (0.30, 0.45)    # of fs, far above any band we test
REFERENCE_LOOPS = (("feedforward3", 16), ("traditional3", 16), ("interpolative3", 64))


@dataclass(frozen=True)
class Check:
    order: int
    bits: int
    osr: int
    measured_db: float       # in-band noise referred to a full-scale sine
    formula_db: float        # equation 2.14, or 3.6 with the step of 2.1 when shaped
    printed_db: float        # equation 3.7 as printed (nan for no shaping)


def full_scale(bits):
    """Peak of the sine that just fills a mid-rise quantizer of 2^B levels spanning +/- VREF (equation 2.1)."""
    step = 2 * VREF / (2 ** bits - 1)
    return 2 ** (bits - 1) * step


def busy_record(n_points, peak_v, seed=11):
    """Out-of-band tones of random phase that keep the quantizer busy; their sum peaks at peak_v."""
    generator = np.random.default_rng(seed)
    low, high = (int(edge * n_points) for edge in BUSY_BAND)
    bins = generator.choice(np.arange(low, high), BUSY_TONES, replace=False)
    phases = generator.uniform(0, 2 * np.pi, BUSY_TONES)
    n = np.arange(n_points)[:, None]
    record = np.sin(2 * np.pi * bins[None, :] * n / n_points + phases[None, :]).sum(axis=1)
    return record * peak_v / np.abs(record).max()


def check(order, bits, osr, n_points=2 ** 17, seeds=(11, 12, 13, 14)):
    """Our loop's quantization noise in band, referred to a full-scale sine, beside the formula.

    Each seed draws its own busy tones, and the noise power is averaged over the seeds.
    """
    if not isinstance(bits, int) or not 2 <= bits <= 16:
        raise ParameterError(f"bits must be an integer from 2 to 16, not {bits}")
    if not isinstance(osr, int) or osr < 4:
        raise ParameterError(f"the oversampling ratio must be an integer of at least 4, not {osr}")
    if not isinstance(order, int) or order < 0:
        raise ParameterError(f"the order must be a non-negative integer, not {order}")
    levels = 2 ** bits
    loop_topology = topology.cascade(order, levels) if order else topology.quantizer_only(levels)
    loop = Loop(fs_hz=FS, vref_v=VREF, initial_v=0.0, integrators=tuple(Integrator() for _ in range(order)))
    bandwidth = FS / 2 / osr
    tone = spectrum.coherent_frequency(FS, n_points, bandwidth / 3.3)
    peak = full_scale(bits)
    # the tone and the busy tones together stay clear of overload, also after shaping
    busy = np.stack([busy_record(n_points, 0.4 * peak, seed) for seed in seeds], axis=-1)
    run = simulate(loop_topology, loop, [0.5 * peak], seeds, n_points, tone, added_v=busy)
    noise = np.mean(spectrum.measure(run.output, FS, bandwidth, tone).noise)
    measured = 10 * math.log10(spectrum.full_scale_power(peak) / noise)
    if order == 0:
        return Check(order, bits, osr, measured, algebra.ideal_snr_db(bits, osr), math.nan)
    return Check(order, bits, osr, measured, algebra.shaped_snr_db(order, bits, osr),
                 algebra.printed_shaped_snr_db(order, bits, osr))


def against_ntf(name, osr, n_points=2 ** 16, seeds=(11, 12)):
    """In-band noise of a multi-bit loop of the references, simulated and from the NTF of its algebra (dB)."""
    loop_topology = topology.TOPOLOGIES[name]()
    band = FS / 2 / osr
    step = 2 * VREF / (loop_topology.levels - 1)
    tone = spectrum.coherent_frequency(FS, n_points, band / 3.3)
    busy = np.stack([busy_record(n_points, 0.2 * VREF, seed) for seed in seeds], axis=-1)
    loop = Loop(fs_hz=FS, vref_v=VREF, initial_v=0.0, integrators=tuple(Integrator() for _ in loop_topology.states))
    run = simulate(loop_topology, loop, [0.3 * VREF], seeds, n_points, tone, added_v=busy)
    measured = np.mean(spectrum.measure(run.output, FS, band, tone).noise)
    frequencies = np.linspace(0, band, 8001)
    shaped = algebra.ntf(loop_topology).magnitude(frequencies, FS) ** 2
    expected = step ** 2 / 12 * 2 / FS * np.trapezoid(shaped, frequencies)
    full_scale_power = spectrum.full_scale_power(VREF)
    return 10 * math.log10(full_scale_power / measured), 10 * math.log10(full_scale_power / expected)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the quantization noise of our own loop, referred to a "
                                     "full-scale sine, beside the thesis's equations 2.14 and 3.7, and that of the "
                                     "references' loops beside their linear NTF.")
    parser.parse_args(argv)
    print("| L | B | M | Loop (dB) | Derived from 3.6 and 2.1, or 2.14 (dB) | Difference (dB) | 3.7 as printed (dB) |")
    print("|---|---|---|---|---|---|---|")
    for order in (0, 1, 2):
        for bits in (6, 10):
            for osr in (16, 32):
                result = check(order, bits, osr)
                printed = "" if math.isnan(result.printed_db) else f"{result.printed_db:.2f}"
                print(f"| {order} | {bits} | {osr} | {result.measured_db:.2f} | {result.formula_db:.2f} | "
                      f"{result.measured_db - result.formula_db:+.2f} | {printed} |")
    print()
    print("| Loop | Levels | M | Loop (dB) | From its NTF (dB) | Difference (dB) |")
    print("|---|---|---|---|---|---|")
    for name, osr in REFERENCE_LOOPS:
        measured, expected = against_ntf(name, osr)
        levels = topology.TOPOLOGIES[name]().levels
        print(f"| {name} | {levels} | {osr} | {measured:.2f} | {expected:.2f} | {measured - expected:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
