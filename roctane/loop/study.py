import argparse
import dataclasses
import math
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from roctane import target as targets
from roctane.blocks.ktc import integrating_v2, sampling_v2
from roctane.loop import plan, spectrum
from roctane.loop.models import Integrator, NoiseSpectrum, distortion_coefficients, time_constants
from roctane.loop.simulate import sweep
from roctane.loop.topology import feedforward2, with_capacitor_ratio

TARGET = "design/sdm2/target.toml"
NEAR_PEAK = tuple(float(level) for level in range(-12, 0))
SWING_LEVELS = (-40.0, -20.0, -12.0, -10.0, -8.0, -6.0, -5.0, -4.0, -3.0, -2.0, -1.0)
OTHER_TONES_HZ = (1000.0, 3000.0, 4500.0, 6000.0)
HOT_K = 398.15
replace = dataclasses.replace


def _context():
    target = targets.load(TARGET)
    topology = plan.topology_of(target)
    return target, topology, plan.settings_of(target), plan.planned_loop(target, topology)


def _run(job):
    """One sweep in its own process: (label, topology, loop, levels, tone, seeds)."""
    label, topology, loop, levels, tone, seeds = job
    target = targets.load(TARGET)
    result = sweep(topology, loop, levels, tone, target.bandwidth_hz, seeds, plan.settings_of(target).points)
    return label, result


def _all(jobs, workers):
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(_run, jobs))


def _ideal(target):
    return plan.ideal_loop(target, feedforward2())


# SWINGS

def swings(workers):
    target, topology, settings, _ = _context()
    ideal = _ideal(target)
    clipped = replace(ideal, integrators=tuple(Integrator(swing_v=0.3) for _ in range(2)))
    jobs = []
    for gain in (0.5, 0.25):
        loop_topology = feedforward2(gain, gain)
        jobs.append((f"k{gain}", loop_topology, ideal, SWING_LEVELS, settings.tone_hz, settings.seeds))
        jobs.append((f"k{gain} clipped", loop_topology, clipped, SWING_LEVELS, settings.tone_hz, settings.seeds))
    runs = _all(jobs, workers)
    lines = ["| Level (dBFS) | SQNR, k = 0.5 (dB) | x1 (V) | x2 (V) | SQNR, k = 0.25 (dB) | x1 (V) | x2 (V) |",
             "|---|---|---|---|---|---|---|"]
    for i, level in enumerate(SWING_LEVELS):
        row = [f"{level:g}"]
        for gain in (0.5, 0.25):
            run = runs[f"k{gain}"]
            row += [f"{run.sndr_db[i]:.2f}", f"{run.swing_v[0, i]:.3f}", f"{run.swing_v[1, i]:.3f}"]
        lines.append("| " + " | ".join(row) + " |")
    lines += ["", "| Gains | Peak SQNR (dB) | at (dBFS) | Clipped at 0.3 V a side (dB) | at (dBFS) |",
              "|---|---|---|---|---|"]
    for gain in (0.5, 0.25):
        free, clip = runs[f"k{gain}"], runs[f"k{gain} clipped"]
        lines.append(f"| k1 = k2 = {gain} | {free.peak_db:.2f} | {free.peak_level_dbfs:g} | {clip.peak_db:.2f} "
                     f"| {clip.peak_level_dbfs:g} |")
    return lines


# ONE ERROR AT A TIME

def _first(loop, **changes):
    integrators = list(loop.integrators)
    integrators[0] = replace(integrators[0], **changes)
    return replace(loop, integrators=tuple(integrators))


def _both(loop, **changes):
    return replace(loop, integrators=tuple(replace(model, **changes) for model in loop.integrators))


def sensitivity_cases(target, planned):
    """(group, setting, loop): one error of the first integrator at a time, the rest ideal."""
    ideal = _ideal(target)
    first = planned.integrators[0]
    settling = first.settling
    cases = [("none", "ideal blocks", ideal)]
    for gain_db in (30, 40, 50, 60, 70):
        cases.append(("DC gain, both OTAs", f"{gain_db} dB", _both(ideal, dc_gain=10 ** (gain_db / 20))))
    for gm in (283e-6, 100e-6, 50e-6, 25e-6, 15e-6):
        model = replace(Integrator(), ci_f=first.ci_f, parasitic_f=first.parasitic_f, settling=replace(settling, gm_s=gm))
        tau = time_constants(gm, settling.load_f, first.parasitic_f, first.ci_f, 0.25 * first.ci_f, settling.switch_ohm)
        cases.append(("linear settling, first OTA", f"gm {gm * 1e6:g} uS, tau {tau[0] * 1e9:.1f} ns",
                      replace(ideal, integrators=(model, Integrator()))))
    for slew in (18e6, 9e6, 4e6, 2e6, 1e6):
        model = replace(Integrator(), ci_f=first.ci_f, parasitic_f=first.parasitic_f, settling=settling, slew_v_per_s=slew)
        cases.append(("slew rate a side, first OTA", f"{slew / 1e6:g} V/us", replace(ideal, integrators=(model, Integrator()))))
    for hd3 in (1e-4, 1e-3, 1e-2):
        cases.append(("HD3 of the first integrator at 0.2 V", f"{20 * math.log10(hd3):g} dB",
                      _first(ideal, distortion=distortion_coefficients(0.0, hd3, 0.0, 0.0, 0.2))))
    for jitter in (1e-9, 10e-9, 30e-9, 100e-9):
        cases.append(("clock jitter, rms", f"{jitter * 1e9:g} ns", replace(ideal, jitter_rms_s=jitter)))
    for mismatch in (1e-3, 1e-2, 3e-2, 1e-1):
        cases.append(("capacitor mismatch, sigma", f"{mismatch * 100:g} %", replace(ideal, cap_mismatch=mismatch)))
    for uv in (4.0, 8.0, 12.0, 20.0, 39.0):
        cases.append(("first-OTA noise in band, 20 kHz corner", f"{uv:g} uV",
                      _first(ideal, ota_noise=NoiseSpectrum.flicker_in_band(uv * 1e-6, 2e4, target.bandwidth_hz))))
    for cs in (0.25e-12, 0.5e-12, 1e-12, 2e-12):
        cases.append(("kT/C of both phases at 125 C, Cs", f"{cs * 1e12:g} pF",
                      _first(ideal, noise_sampling_v2=sampling_v2(cs, HOT_K),
                             noise_integrating_v2=integrating_v2(cs, HOT_K))))
    nmos = _first(ideal, noise_sampling_v2=sampling_v2(1e-12, HOT_K),
                  noise_integrating_v2=integrating_v2(1e-12, HOT_K),
                  ota_noise=NoiseSpectrum.flicker_in_band(39e-6, 2e4, target.bandwidth_hz))
    cases.append(("NMOS pair 10/0.5 (39 uV) with kT/C of 1 pF", "review finding 2", nmos))
    cases.append(("all planned errors", "design/sdm2/target.toml", planned))
    return cases


def sensitivity(workers):
    target, topology, settings, planned = _context()
    cases = sensitivity_cases(target, planned)
    jobs = [(f"{i}", topology, loop, NEAR_PEAK, settings.tone_hz, settings.seeds) for i, (_, _, loop) in enumerate(cases)]
    runs = _all(jobs, workers)
    lines = ["| Error | Setting | Peak SNDR (dB) | at (dBFS) |", "|---|---|---|---|"]
    for i, (group, setting, _) in enumerate(cases):
        run = runs[f"{i}"]
        lines.append(f"| {group} | {setting} | {run.peak_db:.2f} | {run.peak_level_dbfs:g} |")
    return lines


# CAPACITORS AND GM

def capacitors(workers):
    target, topology, settings, planned = _context()
    tones = [settings.tone_hz] + [spectrum.coherent_frequency(target.fs_hz, settings.points, tone)
                                  for tone in OTHER_TONES_HZ]
    first, second = planned.integrators
    variants = {
        "as planned": (topology, planned),
        "Ci1 doubled": (with_capacitor_ratio(topology, "x1", 0.5),
                        replace(planned, integrators=(replace(first, ci_f=2 * first.ci_f), second))),
        "Ci2 doubled": (with_capacitor_ratio(topology, "x2", 0.5),
                        replace(planned, integrators=(first, replace(second, ci_f=2 * second.ci_f)))),
        "first OTA gm halved": (topology, replace(planned, integrators=(
            replace(first, settling=replace(first.settling, gm_s=first.settling.gm_s / 2)), second))),
    }
    jobs = [(f"{name}@{tone}", loop_topology, loop, NEAR_PEAK, tone, settings.seeds)
            for name, (loop_topology, loop) in variants.items() for tone in tones]
    runs = _all(jobs, workers)
    lines = ["| Tone (Hz) | " + " | ".join(variants) + " |", "|---" * (len(variants) + 1) + "|"]
    for tone in tones:
        base = runs[f"as planned@{tone}"].peak_db
        cells = [f"{base:.2f}"] + [f"{runs[f'{name}@{tone}'].peak_db - base:+.2f}" for name in list(variants)[1:]]
        lines.append(f"| {tone:.1f} | " + " | ".join(cells) + " |")
    return lines


# SEEDS

def seeds(workers):
    target, topology, settings, planned = _context()
    sets = [tuple(range(k, k + 4)) for k in range(1, 33, 4)]
    jobs = [(f"{s}", topology, planned, NEAR_PEAK, settings.tone_hz, s) for s in sets]
    jobs += [(f"({k},)", topology, planned, NEAR_PEAK, settings.tone_hz, (k,)) for k in range(1, 9)]
    runs = _all(jobs, workers)
    lines = ["| Seeds | Peak SNDR (dB) | at (dBFS) |", "|---|---|---|"]
    for label, run in runs.items():
        lines.append(f"| {label.strip('()').rstrip(',')} | {run.peak_db:.2f} | {run.peak_level_dbfs:g} |")
    four = [runs[f"{s}"].peak_db for s in sets]
    one = [runs[f"({k},)"].peak_db for k in range(1, 9)]
    lines += ["", f"Spread over the {len(sets)} sets of four seeds: {max(four) - min(four):.2f} dB "
              f"(standard deviation {np.std(four, ddof=1):.2f} dB); over the eight single seeds: "
              f"{max(one) - min(one):.2f} dB."]
    return lines


STUDIES = {"swings": swings, "sensitivity": sensitivity, "capacitors": capacitors, "seeds": seeds}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a loop study of the proving block and print its table "
                                     f"(planned figures from {TARGET}).")
    parser.add_argument("study", choices=sorted(STUDIES))
    parser.add_argument("--jobs", type=int, default=4, help="worker processes, one sweep each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    print("\n".join(STUDIES[args.study](args.jobs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
