from dataclasses import dataclass

from roctane.blocks import ktc, ota_noise
from roctane.loop import spectrum
from roctane.loop.models import (Integrator, Loop, NoiseSpectrum, Quantizer, Settling, Switch, charge_injection,
                                 distortion_coefficients, effective_load)
from roctane.loop.topology import TOPOLOGIES, feedforward2
from roctane.target import TargetError, number

INTEGRATOR_KEYS = ("ci_f", "dc_gain_db", "parasitic_f", "gm_s", "load", "switch_ohm", "phase_s", "tail_a",
                   "swing_v", "hd2", "hd3", "hd_amplitude_v", "ota_noise_uv", "ota_corner_hz", "noise_factor",
                   "switch_w_m", "switch_l_m", "injection_mismatch")
LOAD_KEYS = ("cmfb_f", "feedforward_f", "ota_output_f", "wiring_f")   # each OTA output, F
PHASES = ("integrating", "sampling")
LOAD_MOST_F = 100e-12
PLAN_KEYS = ("temperature_c", "jitter_rms_s", "cap_mismatch", "input_cm_v", "out_cm_error_v", "comparator_offset_v",
             "comparator_hysteresis_v", "mobility_m2_per_vs", "cox_f_per_m2", "gate_on_v", "threshold_v", "fall_s",
             "int1", "int2")


@dataclass(frozen=True)
class Loads:
    """The capacitors on each output of one OTA besides Ci, by name, in each phase of its integrator."""
    integrating: tuple       # (name, F)
    sampling: tuple

    def total(self, phase):
        return sum(value for _, value in getattr(self, phase))

    def named(self, phase):
        return dict(getattr(self, phase))


@dataclass(frozen=True)
class Settings:
    tone_hz: float
    levels_dbfs: tuple
    seeds: tuple
    points: int


def topology_of(target):
    loop = target.loop
    name = loop["topology"]
    if name not in TOPOLOGIES:
        raise TargetError(f"loop.topology '{name}' is not one of {', '.join(sorted(TOPOLOGIES))}")
    if name != "feedforward2":
        raise TargetError(f"loop.topology '{name}' has no plan of blocks; only feedforward2 has")
    for key in loop:
        if key not in ("topology", "k1", "k2", "tone_hz", "levels_dbfs", "seeds", "points"):
            raise TargetError(f"loop.{key} is not a known field")
    return feedforward2(number(loop, "k1", "loop", positive=True, high=4.0),
                        number(loop, "k2", "loop", positive=True, high=4.0))


def settings_of(target):
    loop = target.loop
    points = number(loop, "points", "loop", low=1024, high=2 ** 22, integer=True)
    if points & (points - 1):
        raise TargetError(f"loop.points = {points} is not a power of two")
    levels = loop.get("levels_dbfs")
    if not isinstance(levels, list) or not levels:
        raise TargetError("loop.levels_dbfs must be a non-empty list of levels")
    levels = tuple(number({"0": level}, "0", "loop.levels_dbfs", low=-200.0, high=6.0) for level in levels)
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise TargetError("loop.levels_dbfs must increase")
    seeds = loop.get("seeds")
    if not isinstance(seeds, list) or not seeds or len(set(seeds)) != len(seeds):
        raise TargetError("loop.seeds must be a non-empty list of distinct seeds")
    seeds = tuple(number({"0": seed}, "0", "loop.seeds", low=0, integer=True) for seed in seeds)
    tone = number(loop, "tone_hz", "loop", positive=True, high=target.bandwidth_hz)
    tone = spectrum.coherent_frequency(target.fs_hz, points, tone)
    center = round(tone * points / target.fs_hz)
    if (center - spectrum.SIGNAL_HALF_WIDTH <= spectrum.DC_LAST_BIN
            or center + spectrum.SIGNAL_HALF_WIDTH > spectrum.band_bin(target.fs_hz, points, target.bandwidth_hz)):
        raise TargetError(f"loop.tone_hz: the tone's bins around {tone:.1f} Hz do not lie inside the band "
                          "and clear of DC")
    return Settings(tone_hz=tone, levels_dbfs=levels, seeds=seeds, points=points)


def _known(table, keys, where):
    for key in table:
        if key not in keys:
            raise TargetError(f"{where}.{key} is not a known field")


def loads_of(target, topology):
    """The load lists of every integrator, [plan.intN.load.integrating] and [plan.intN.load.sampling]. The
    next stage's Cs counts only where `next_cs = true` says that the next integrator samples in that phase."""
    plan = target.plan
    if not isinstance(plan, dict) or not plan:
        raise TargetError("plan is missing")
    gains = [sum(branch.gain for branch in topology.branches_into(state)) for state in topology.states]
    result = []
    for index in range(len(topology.states)):
        name = f"int{index + 1}"
        table = plan.get(name)
        if not isinstance(table, dict):
            raise TargetError(f"plan.{name} is missing")
        load = table.get("load")
        if not isinstance(load, dict):
            raise TargetError(f"plan.{name}.load is missing")
        for key in load:
            if key not in PHASES:
                raise TargetError(f"plan.{name}.load.{key} is not a phase; the phases are {', '.join(PHASES)}")
        phases = []
        for phase in PHASES:
            where = f"plan.{name}.load.{phase}"
            listed = load.get(phase)
            if not isinstance(listed, dict):
                raise TargetError(f"{where} is missing")
            for key in listed:
                if key not in LOAD_KEYS and key != "next_cs":
                    raise TargetError(f"{where}.{key} is not a known capacitor; the list holds "
                                      f"{', '.join(LOAD_KEYS)} and next_cs")
            entries = [(key, float(number(listed, key, where, low=0.0, high=LOAD_MOST_F))) for key in LOAD_KEYS]
            connected = listed.get("next_cs", False)
            if not isinstance(connected, bool):
                raise TargetError(f"{where}.next_cs must be true or false, not {connected!r}")
            if connected:
                if index + 1 >= len(topology.states):
                    raise TargetError(f"{where}.next_cs: {name} has no next stage")
                following = plan.get(f"int{index + 2}")
                if not isinstance(following, dict):
                    raise TargetError(f"plan.int{index + 2} is missing")
                ci_next = number(following, "ci_f", f"plan.int{index + 2}", positive=True)
                entries.append(("next_cs_f", float(gains[index + 1] * ci_next)))
            phases.append(tuple(entries))
        result.append(Loads(*phases))
    return tuple(result)


def planned_loop(target, topology):
    """Circuit models of the planned blocks, from the [plan] tables of the target."""
    plan = target.plan
    if not isinstance(plan, dict) or not plan:
        raise TargetError("plan is missing")
    _known(plan, PLAN_KEYS, "plan")
    temperature = number(plan, "temperature_c", "plan", low=-273.15, high=200.0) + 273.15
    loads = loads_of(target, topology)
    integrators = []
    for index, state in enumerate(topology.states):
        where = f"plan.int{index + 1}"
        table = plan.get(f"int{index + 1}")
        if not isinstance(table, dict):
            raise TargetError(f"{where} is missing")
        _known(table, INTEGRATOR_KEYS, where)

        def get(key, **limits):
            return number(table, key, where, **limits)

        ci = get("ci_f", positive=True)
        cs = sum(branch.gain for branch in topology.branches_into(state)) * ci
        parasitic = get("parasitic_f", low=0.0)
        load = loads[index].total("integrating")
        gm = get("gm_s", positive=True)
        beta = ci / (ci + cs + parasitic)
        sampled = ota_noise.sampled_v2(get("noise_factor", positive=True), gm, temperature, beta,
                                       effective_load(cs, ci, parasitic, load))
        switch = Switch(width_m=get("switch_w_m", positive=True), length_m=get("switch_l_m", positive=True),
                        mobility_m2_per_vs=number(plan, "mobility_m2_per_vs", "plan", positive=True),
                        cox_f_per_m2=number(plan, "cox_f_per_m2", "plan", positive=True),
                        gate_on_v=number(plan, "gate_on_v", "plan", positive=True),
                        threshold_v=number(plan, "threshold_v", "plan", positive=True),
                        fall_s=number(plan, "fall_s", "plan", positive=True))
        # the OTA's in-band noise, white with a flicker rise below the corner, scaled to the planned figure
        ota = NoiseSpectrum.flicker_in_band(get("ota_noise_uv", low=0.0) * 1e-6,
                                            get("ota_corner_hz", positive=True), target.bandwidth_hz)
        integrators.append(Integrator(
            ci_f=ci,
            dc_gain=10 ** (get("dc_gain_db", positive=True) / 20),
            parasitic_f=parasitic,
            slew_v_per_s=slew_of(get("tail_a", positive=True), cs, ci, parasitic, load),
            swing_v=get("swing_v", positive=True),
            distortion=distortion_coefficients(get("hd2", low=0.0), get("hd3", low=0.0), 0.0, 0.0,
                                               get("hd_amplitude_v", positive=True)),
            injection_v=charge_injection(switch, cs, ci),
            injection_mismatch=get("injection_mismatch", low=0.0),
            noise_sampling_v2=ktc.sampling_v2(cs, temperature),
            noise_integrating_v2=ktc.integrating_v2(cs, temperature),
            noise_ota_sampled_v2=sampled / 2,
            ota_noise=ota,
            settling=Settling(gm_s=gm, load_f=load, switch_ohm=get("switch_ohm", low=0.0),
                              phase_s=get("phase_s", positive=True)),
        ))
    return Loop(fs_hz=target.fs_hz, vref_v=target.vref_v,
                jitter_rms_s=number(plan, "jitter_rms_s", "plan", low=0.0),
                cap_mismatch=number(plan, "cap_mismatch", "plan", low=0.0, high=0.1),
                input_cm_v=number(plan, "input_cm_v", "plan", low=-1.0, high=1.0),
                out_cm_error_v=number(plan, "out_cm_error_v", "plan", low=-0.5, high=0.5),
                quantizer=Quantizer(offset_v=number(plan, "comparator_offset_v", "plan"),
                                    hysteresis_v=number(plan, "comparator_hysteresis_v", "plan", low=0.0)),
                integrators=tuple(integrators))


def slew_of(tail_a, cs_f, ci_f, parasitic_f, load_f):
    """Slew rate a side: half the tail into the effective load."""
    return tail_a / 2 / effective_load(cs_f, ci_f, parasitic_f, load_f)


def ideal_loop(target, topology):
    return Loop(fs_hz=target.fs_hz, vref_v=target.vref_v,
                integrators=tuple(Integrator() for _ in topology.states))


def record_text(command, target, topology, settings, runs):
    lines = [f"# generated by `{command}`; do not edit", "",
             f'target = "{target.name}"', f'topology = "{topology.name}"',
             f"tone_hz = {settings.tone_hz!r}", f"points = {settings.points}",
             f"seeds = [{', '.join(map(str, settings.seeds))}]", ""]
    for label, figure in (("ideal", "sqnr"), ("planned", "sndr")):
        sweep = runs[label]
        swing = sweep.largest_swing()
        lines += [f"[{label}]",
                  f"peak_{figure}_db = {sweep.peak_db:.2f}",
                  f"peak_level_dbfs = {sweep.peak_level_dbfs:g}",
                  f"swing_v = [{', '.join(f'{value:.4f}' for value in swing)}]   # a side, up to the peak level"]
        if sweep.dr_db == sweep.dr_db:
            lines.append(f"dr_db = {sweep.dr_db:.2f}")
        unstable = sweep.levels_dbfs[sweep.unstable.any(axis=1)] if sweep.unstable is not None else []
        if len(unstable):
            lines.append(f"unstable_dbfs = [{', '.join(f'{level:g}' for level in unstable)}]")
        lines += [f"levels_dbfs = [{', '.join(f'{level:g}' for level in sweep.levels_dbfs)}]",
                  f"{figure}_db = [{', '.join(f'{value:.2f}' for value in sweep.sndr_db)}]", ""]
    return "\n".join(lines)
