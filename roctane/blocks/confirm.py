import dataclasses
import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from roctane.blocks import ktc
from roctane.loop import spectrum
from roctane.loop.models import Integrator, Loop, NoiseSpectrum, Settling
from roctane.loop.simulate import sweep

replace = dataclasses.replace
OFFSETS_V = (1e-3, 2e-3, 5e-3, 10e-3, 20e-3, 50e-3, 100e-3, 200e-3)
HYSTERESES_V = OFFSETS_V
EDGE_TONE = 0.9          # of the bandwidth, for the jitter run


@dataclass(frozen=True)
class Run:
    label: str
    setting: str
    peak_db: float
    peak_level_dbfs: float
    swing_v: tuple           # largest output a side of each integrator up to the peak level
    tone_hz: float
    bar_db: float            # what the run must reach
    met: bool
    levels_dbfs: tuple = ()
    swing_by_level_v: tuple = ()   # per integrator, largest output a side at each level

    def swing_up_to(self, level_dbfs):
        upto = [i for i, level in enumerate(self.levels_dbfs) if level <= level_dbfs]
        if not upto:
            raise ValueError(f"run {self.label} has no level up to {level_dbfs:g} dBFS")
        return tuple(max(row[i] for i in upto) for row in self.swing_by_level_v)


@dataclass(frozen=True)
class Job:
    label: str
    setting: str
    topology: object
    loop: Loop
    levels_dbfs: tuple
    tone_hz: float
    bandwidth_hz: float
    seeds: tuple
    points: int
    bar_db: float


def _sweep(job):
    return sweep(job.topology, job.loop, job.levels_dbfs, job.tone_hz, job.bandwidth_hz, job.seeds, job.points)


def _one(job):
    result = _sweep(job)
    swing = result.largest_swing()
    return Run(label=job.label, setting=job.setting, peak_db=float(result.peak_db),
               peak_level_dbfs=float(result.peak_level_dbfs), swing_v=swing, tone_hz=job.tone_hz,
               bar_db=job.bar_db, met=bool(result.peak_db >= job.bar_db),
               levels_dbfs=tuple(float(level) for level in result.levels_dbfs),
               swing_by_level_v=tuple(tuple(float(v) for v in row) for row in result.swing_v))


def _map(function, jobs, workers):
    if workers <= 1 or len(jobs) <= 1:
        return [function(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(function, jobs))


def run_all(jobs, workers=1):
    """The runs in the order of the jobs; with workers > 1 each sweep runs in its own process."""
    return _map(_one, jobs, workers)


def run_sweeps(jobs, workers=1):
    """The whole sweeps of the jobs, in their order."""
    return _map(_sweep, jobs, workers)


def _set(loop, index, **changes):
    integrators = list(loop.integrators)
    integrators[index] = replace(integrators[index], **changes)
    return replace(loop, integrators=tuple(integrators))


def edge_tone(target, settings):
    """A coherent tone near the band edge whose bins stay inside the band."""
    tone = spectrum.coherent_frequency(target.fs_hz, settings.points, EDGE_TONE * target.bandwidth_hz)
    band = spectrum.band_bin(target.fs_hz, settings.points, target.bandwidth_hz)
    while round(tone * settings.points / target.fs_hz) + spectrum.SIGNAL_HALF_WIDTH > band:
        tone = spectrum.coherent_frequency(target.fs_hz, settings.points, tone - 2 * target.fs_hz / settings.points)
    return tone


def sampled_side_v2(block, osr):
    """The OTA's sampled white noise at its limit, per cycle and a side: the in-band share times the OSR, half
    of it on each side."""
    return block.ota_sampled_v2 * osr / 2


def noise_models(spec, target, corner_hz):
    """The noise of both integrators at their limits: kT/C of the least Cs, each OTA at its limits (in-band
    flicker and thermal noise, and its white noise held on Ci)."""
    hot = spec.temperature_hot_k
    first_block, second_block = spec.integrators
    first = dict(noise_sampling_v2=ktc.sampling_v2(spec.cs_min_f, hot),
                 noise_integrating_v2=ktc.integrating_v2(spec.cs_min_f, hot),
                 noise_ota_sampled_v2=sampled_side_v2(first_block, target.osr),
                 ota_noise=NoiseSpectrum.flicker_in_band(spec.ota1_noise_v, corner_hz[0], target.bandwidth_hz))
    second = dict(ota_noise=NoiseSpectrum.flicker_in_band(spec.ota2_noise_v, corner_hz[1], target.bandwidth_hz),
                  noise_ota_sampled_v2=sampled_side_v2(second_block, target.osr))
    if spec.cs2_min_f > 0:
        second.update(noise_sampling_v2=ktc.sampling_v2(spec.cs2_min_f, hot),
                      noise_integrating_v2=ktc.integrating_v2(spec.cs2_min_f, hot))
    return first, second


def confirmation_jobs(spec, target, topology, settings, planned, corner_hz, offset_v, hysteresis_v):
    """One job a specification, the block at its limit and every other block as planned."""
    bar = target.peak_sndr_db
    common = dict(topology=topology, levels_dbfs=settings.levels_dbfs, bandwidth_hz=target.bandwidth_hz,
                  seeds=settings.seeds, points=settings.points)
    tone = settings.tone_hz
    jobs = [Job("planned", "every block as planned", loop=planned, tone_hz=tone, bar_db=bar, **common)]
    for index, block in enumerate(spec.integrators):
        jobs.append(Job(f"{block.name}_dc_gain", f"DC gain {block.dc_gain_db:.1f} dB",
                        loop=_set(planned, index, dc_gain=10 ** (block.dc_gain_db / 20)),
                        tone_hz=tone, bar_db=bar, **common))
        settling = Settling(gm_s=block.settling.gm_s, load_f=block.load_f, switch_ohm=block.settling.switch_ohm,
                            phase_s=spec.budget.phase_s, edge_s=spec.budget.edge_s)
        jobs.append(Job(f"{block.name}_settling",
                        f"gm {block.settling.gm_s * 1e6:.1f} uS, slew {block.settling.slew_v_per_s / 1e6:.2f} V/us, "
                        f"switches {block.settling.switch_ohm:.0f} Ohm",
                        loop=_set(planned, index, settling=settling, slew_v_per_s=block.settling.slew_v_per_s),
                        tone_hz=tone, bar_db=bar, **common))
        jobs.append(Job(f"{block.name}_swing", f"clipped at {block.swing_v * 1e3:.0f} mV a side",
                        loop=_set(planned, index, swing_v=block.swing_v), tone_hz=tone, bar_db=bar, **common))
    first, second = noise_models(spec, target, corner_hz)
    jobs.append(Job("int1_ktc", f"kT/C of Cs = {spec.cs_min_f * 1e12:.3g} pF at {spec.temperature_hot_k - 273.15:g} C",
                    loop=_set(planned, 0, noise_sampling_v2=first["noise_sampling_v2"],
                              noise_integrating_v2=first["noise_integrating_v2"]),
                    tone_hz=tone, bar_db=bar, **common))
    first_block, second_block = spec.integrators
    jobs.append(Job("int1_ota_noise", f"{spec.ota1_noise_v * 1e6:.2f} uV in band and noise factor "
                    f"{first_block.noise_factor:.2f}",
                    loop=_set(planned, 0, ota_noise=first["ota_noise"],
                              noise_ota_sampled_v2=first["noise_ota_sampled_v2"]),
                    tone_hz=tone, bar_db=bar, **common))
    jobs.append(Job("int2_noise", f"kT/C of Cs = {spec.cs2_min_f * 1e15:.0f} fF, OTA {spec.ota2_noise_v * 1e6:.1f} uV "
                    f"and noise factor {second_block.noise_factor:.2f}",
                    loop=_set(planned, 1, **second), tone_hz=tone, bar_db=bar, **common))
    edge = edge_tone(target, settings)
    jobs.append(Job("planned_edge_tone", f"every block as planned, tone {edge:.0f} Hz", loop=planned, tone_hz=edge,
                    bar_db=bar, **common))
    jobs.append(Job("jitter", f"{spec.jitter_rms_s * 1e9:.2f} ns rms, tone {edge:.0f} Hz",
                    loop=replace(planned, jitter_rms_s=spec.jitter_rms_s), tone_hz=edge, bar_db=bar, **common))
    jobs.append(Job("comparator_offset", f"{offset_v * 1e3:g} mV",
                    loop=replace(planned, quantizer=replace(planned.quantizer, offset_v=offset_v)),
                    tone_hz=tone, bar_db=bar, **common))
    jobs.append(Job("comparator_hysteresis", f"{hysteresis_v * 1e3:g} mV",
                    loop=replace(planned, quantizer=replace(planned.quantizer, hysteresis_v=hysteresis_v)),
                    tone_hz=tone, bar_db=bar, **common))
    # the whole noise budget: ideal blocks with every noise source at its limit
    ideal = Loop(fs_hz=planned.fs_hz, vref_v=planned.vref_v, jitter_rms_s=spec.jitter_rms_s,
                 integrators=(Integrator(ci_f=planned.integrators[0].ci_f, **first),
                              Integrator(ci_f=planned.integrators[1].ci_f, **second)))
    jobs.append(Job("noise_budget", "ideal blocks, every noise source at its limit", loop=ideal, tone_hz=tone,
                    bar_db=spec.budget.noise_below_peak_db, **common))
    return jobs


def search_jobs(target, topology, settings, planned, levels_dbfs):
    """Comparator offset and hysteresis over their grids, every other block as planned."""
    common = dict(topology=topology, levels_dbfs=levels_dbfs, bandwidth_hz=target.bandwidth_hz,
                  seeds=settings.seeds, points=settings.points, tone_hz=settings.tone_hz, bar_db=-math.inf)
    jobs = [Job("search_planned", "every block as planned", loop=planned, **common)]
    for offset in OFFSETS_V:
        jobs.append(Job(f"offset@{offset:g}", f"{offset * 1e3:g} mV",
                        loop=replace(planned, quantizer=replace(planned.quantizer, offset_v=offset)), **common))
    for hysteresis in HYSTERESES_V:
        jobs.append(Job(f"hysteresis@{hysteresis:g}", f"{hysteresis * 1e3:g} mV",
                        loop=replace(planned, quantizer=replace(planned.quantizer, hysteresis_v=hysteresis)), **common))
    return jobs


def tolerated(runs, prefix, grid, reference, tolerance_db, swing_limits):
    """The largest grid value up to which every run keeps its peak within the tolerance of the reference run
    and each integrator inside its swing limit over the levels up to the reference's peak; zero if even the
    first is not tolerated."""
    by_label = {run.label: run for run in runs}
    best = None
    for value in grid:
        run = by_label.get(f"{prefix}@{value:g}")
        if run is None:
            raise ValueError(f"no run of {prefix} at {value:g}")
        swing = run.swing_up_to(reference.peak_level_dbfs)
        if run.peak_db < reference.peak_db - tolerance_db or any(s > limit for s, limit in zip(swing, swing_limits)):
            break
        best = value
    # none tolerated: a limit of zero, which every planned figure but zero misses
    return 0.0 if best is None else best
