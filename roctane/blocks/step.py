import math
from dataclasses import dataclass
from pathlib import Path

from roctane import target as targets
from roctane.blocks import confirm, derive, record, specs, switches
from roctane.loop import plan
from roctane.loop.models import ParameterError
from roctane.target import TargetError

NEAR_PEAK_DBFS = -12.0


@dataclass(frozen=True)
class StepTwo:
    spec: derive.Spec
    runs: tuple
    search_runs: tuple
    switches: tuple
    checks: tuple
    offset_v: float
    hysteresis_v: float

    @property
    def misses(self):
        found = [f"confirmation run {run.label}: {run.peak_db:.2f} dB below {run.bar_db:g} dB"
                 for run in self.runs if not run.met]
        found += [f"switch {row.spec.name}: {row.worst[4]:.0f} Ohm at its widest tried, above {row.spec.limit_ohm:.0f} Ohm"
                  for row in self.switches if not row.met]
        found += [f"planned {check.figure}: {check.planned:.4g} {check.unit} misses "
                  f"{'at least' if check.at_least else 'at most'} {check.limit:.4g} {check.unit}"
                  for check in self.checks if not check.met]
        return found


def prepare(path):
    """Read and check everything the run needs before any simulation, so a faulty target writes nothing."""
    target = targets.load(path)
    topology = plan.topology_of(target)
    settings = plan.settings_of(target)
    planned = plan.planned_loop(target, topology)
    specs.budget_of(target)
    specs.common_mode_of(target)
    corner_hz = tuple(targets.number(target.plan[f"int{k}"], "ota_corner_hz", f"plan.int{k}", positive=True)
                      for k in (1, 2))
    return target, topology, settings, planned, corner_hz


def step_one(target, topology, settings, planned, jobs):
    ideal = plan.ideal_loop(target, topology)
    common = dict(topology=topology, levels_dbfs=settings.levels_dbfs, tone_hz=settings.tone_hz,
                  bandwidth_hz=target.bandwidth_hz, seeds=settings.seeds, points=settings.points, bar_db=-math.inf)
    runs = confirm.run_sweeps([confirm.Job("ideal", "", loop=ideal, **common),
                               confirm.Job("planned", "", loop=planned, **common)], jobs)
    return dict(zip(("ideal", "planned"), runs))


def step_two(target, topology, settings, planned, corner_hz, sweeps, jobs, work):
    spec = derive.specify(target, topology, sweeps["ideal"].peak_level_dbfs, sweeps["ideal"].peak_db,
                          sweeps["planned"].largest_swing())
    near = tuple(level for level in settings.levels_dbfs if level >= NEAR_PEAK_DBFS)
    search = confirm.run_all(confirm.search_jobs(target, topology, settings, planned,
                                                 near if len(near) >= 3 else settings.levels_dbfs), jobs)
    reference = search[0]
    swing_limits = tuple(block.swing_v for block in spec.integrators)
    offset = confirm.tolerated(search, "offset", confirm.OFFSETS_V, reference, spec.budget.loop_tolerance_db,
                               swing_limits)
    hysteresis = confirm.tolerated(search, "hysteresis", confirm.HYSTERESES_V, reference,
                                   spec.budget.loop_tolerance_db, swing_limits)
    runs = confirm.run_all(confirm.confirmation_jobs(spec, target, topology, settings, planned, corner_hz,
                                                     offset, hysteresis), jobs)
    results = switch_results(spec, target, work, jobs)
    checks = record.planned_checks(spec, target, planned, offset, hysteresis)
    return StepTwo(spec=spec, runs=tuple(runs), search_runs=tuple(search), switches=results, checks=tuple(checks),
                   offset_v=offset, hysteresis_v=hysteresis)


def switch_results(spec, target, work, jobs):
    """The width of each switch of the spec whose worst point over its range, at every corner point, meets its
    limit: swept at the reference size, then again at widths scaled by the miss, because Ron does not fall
    as 1/W. A virtual-ground switch is also swept over its kick at each width."""
    points = switches.target_points(target)
    factors = {row.name: 1.0 for row in spec.switches}
    found = {}
    for attempt in range(1 + derive.WIDTH_ROUNDS):
        swept = _sweep_at(spec, factors, points, Path(work) / f"round{attempt}", jobs)
        found = {name: (factors[name.split("@")[0]], worst) for name, worst in swept.items()}
        if attempt == 0:
            reference = {row.name: swept[row.name] for row in spec.switches}
        done = True
        for row in spec.switches:
            ohms = swept[row.name][4]
            factor = factors[row.name]
            if ohms <= row.limit_ohm and (ohms >= derive.WIDTH_CLOSE * row.limit_ohm
                                          or factor <= derive.least_factor(row.kind) * (1 + 1e-9)):
                continue
            done = False
            # an open switch is widened fourfold, so the next round has a resistance to scale by
            miss = ohms / row.limit_ohm if math.isfinite(ohms) else 4.0
            factors[row.name] = max(factor * miss / derive.WIDTH_CLOSE ** 0.5, derive.least_factor(row.kind))
        if done:
            break
    results = []
    for row in spec.switches:
        factor, worst = found[row.name]
        kicked = found.get(row.name + "@kicked")
        results.append(record.SwitchResult(spec=row, factor=factor, worst=worst, reference=reference[row.name],
                                           kicked=kicked[1] if kicked else None,
                                           met=worst[4] <= row.limit_ohm))
    return tuple(results)


def _sweep_at(spec, factors, points, folder, jobs):
    chosen = []
    for row in spec.switches:
        devices = derive.scaled_devices(row.kind, factors[row.name])
        chosen.append(switches.Switch(row.name, devices, row.range_v))
        if row.kicked_range_v is not None:
            # a kick below vss is swept from 0 V; the report gives the low end as computed
            low, high = row.kicked_range_v
            chosen.append(switches.Switch(row.name + "@kicked", devices, (max(low, 0.0), high)))
    swept = switches.sweep(chosen, points, folder, jobs)
    worst = {}
    for name, result in swept.items():
        point = result.worst()
        worst[name] = (point.process, point.supply_v, point.temperature_c, point.node_v, point.ohms)
    return worst


def run(path, command, jobs=1, work="build/blocks", write=True):
    """Both steps; returns the result and the lines to print. Raises TargetError or SpecError on a bad target."""
    target, topology, settings, planned, corner_hz = prepare(path)
    sweeps = step_one(target, topology, settings, planned, jobs)
    result = step_two(target, topology, settings, planned, corner_hz, sweeps, jobs, Path(work) / target.name)
    lines = summary(target, sweeps, result)
    if write:
        folder = Path(target.path).parent
        (folder / "loop.toml").write_text(plan.record_text(command, target, topology, settings, sweeps))
        args = (command, target, result.spec, result.runs, result.switches, result.checks, result.offset_v,
                result.hysteresis_v)
        (folder / "blocks.toml").write_text(record.blocks_toml(*args))
        (folder / "report.md").write_text(record.report_md(*args, result.search_runs))
        lines.append(f"wrote {folder / 'loop.toml'}, {folder / 'blocks.toml'} and {folder / 'report.md'}")
    return result, lines


def summary(target, sweeps, result):
    spec = result.spec
    first, second = spec.integrators
    lines = [f"{target.name}: peak SQNR {sweeps['ideal'].peak_db:.2f} dB at {sweeps['ideal'].peak_level_dbfs:g} dBFS, "
             f"planned peak SNDR {sweeps['planned'].peak_db:.2f} dB at {sweeps['planned'].peak_level_dbfs:g} dBFS",
             f"  Cs at least {spec.cs_min_f * 1e12:.3f} pF, jitter at most {spec.jitter_rms_s * 1e9:.2f} ns"]
    for block in (first, second):
        s = block.settling
        lines.append(f"  {block.name}: DC gain {block.dc_gain_db:.1f} dB, gm {s.gm_s * 1e6:.1f} uS, GBW "
                     f"{s.gbw_hz / 1e6:.2f} MHz, slew {s.slew_v_per_s / 1e6:.2f} V/us, swing {block.swing_v * 1e3:.0f} mV, "
                     f"excursion {block.excursion_v * 1e3:.0f} mV, load {block.load_f * 1e12:.3f} pF")
        lines.append(f"    OTA noise factor at most {block.noise_factor:.2f}, flicker and in-band thermal at most "
                     f"{block.ota_in_band_v * 1e6:.2f} uV at its input")
    if spec.sharing is not None:
        lines.append(f"  phi1: the next Cs on the first output needs its sampling switches at most "
                     f"{spec.sharing.switch_ohm:.0f} Ohm in series (one RC alone: {spec.sharing.single_ohm:.0f} Ohm)")
    lines.append(f"  gap {spec.timing.gap_s * 1e9:.2f} ns, decision {spec.timing.decision_s * 1e9:.2f} ns, "
                 f"offset {result.offset_v * 1e3:g} mV, hysteresis {result.hysteresis_v * 1e3:g} mV")
    for row in result.switches:
        lines.append(f"  {row.spec.name}: limit {row.spec.limit_ohm:.0f} Ohm, worst {row.worst[4]:.0f} Ohm at W "
                     + "/".join(f"{width:.3g}" for width in row.widths_um) + " um"
                     + ("" if row.met else ", misses its limit"))
    for run in result.runs:
        lines.append(f"  confirm {run.label}: {run.peak_db:.2f} dB" + ("" if run.met else f" below {run.bar_db:g} dB"))
    for miss in result.misses:
        lines.append(f"miss: {miss}")
    return lines


ERRORS = (TargetError, ParameterError, specs.SpecError)
