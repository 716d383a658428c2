import math
from dataclasses import dataclass, replace

from roctane.blocks import ktc, ota_noise, specs, switches
from roctane.loop import plan
from roctane.target import TargetError

SETTLED_WINDOW_V = 0.05   # a node that settles to a fixed level is swept this far either side
REFERENCE_N = ("nfet_01v8_lvt", 1.0, 0.15)   # kind, W, L in um of the sweep's reference switches
REFERENCE_P = ("pfet_01v8_lvt", 2.0, 0.35)   # the kit's pfet_01v8_lvt starts at L = 0.35 um
LEAST_WIDTH_UM = 0.42                        # the kit's narrowest LVT devices
WIDTH_ROUNDS = 3                             # sweeps at scaled widths after the reference one
WIDTH_CLOSE = 0.95                           # a width is found once its worst point lies within 5 % under the limit


@dataclass(frozen=True)
class IntegratorSpec:
    name: str
    cs_f: float
    ci_f: float
    parasitic_f: float
    load_f: float               # integrating phase, the list's total
    loads: plan.Loads
    branch_gain: float
    dc_gain_db: float
    dc_gain_loop_db: float      # from the zero shift alone
    dc_gain_basis: str
    swing_v: float
    largest_output_v: float     # step one, planned blocks, a side, up to the peak level
    settling: specs.Settling
    sampling_switch_ohm: float  # both sampling switches in series
    summing_range_v: tuple      # settled summing node
    kick_v: float
    step_left_v: float          # largest move of the left plate of Cs into the integrating phase
    wrong_way_v: float          # the output's first move against the largest step, a side
    excursion_v: float          # largest output plus that move, a side
    ota_share_v2: float         # the OTA's share of the noise, in band, at this integrator's input
    ota_in_band_v: float        # of it, flicker and in-band thermal noise, rms
    ota_sampled_v2: float       # of it, white noise held on Ci each cycle, in band
    noise_factor: float         # the most that this sampled share allows
    sampling_basis: str = ""    # what sets the sampling switches


@dataclass(frozen=True)
class SwitchSpec:
    name: str
    integrator: str
    phase: str
    node: str
    kind: str                   # "n" for an nfet alone, "tg" for a transmission gate
    range_v: tuple
    limit_ohm: float
    basis: str
    kicked_range_v: tuple = None


@dataclass(frozen=True)
class Spec:
    budget: specs.Budget
    common_mode: specs.CommonMode
    temperature_hot_k: float
    noise: specs.NoiseBudget
    cs_min_f: float             # first integrator, from kT/C
    ota1_noise_v: float         # rms in band, differential, input-referred
    second_factor: float        # second integrator's white noise to the modulator input
    cs2_min_f: float
    ota2_noise_v: float
    jitter_tone_hz: float
    jitter_amplitude_v: float
    jitter_rms_s: float
    sampling_error: float
    timing: specs.Timing
    integrators: tuple
    switches: tuple
    sharing: specs.Sharing = None   # the next stage's Cs on the first output in its sampling phase


def branch_gain(topology, state):
    return sum(branch.gain for branch in topology.branches_into(state))


def largest_step_v(topology, state, vref_v, swings):
    """Largest single-cycle move of an integrator's output, a side: every signal of its branches at its most,
    the input at full scale against a DAC of the opposite sign."""
    most = {"u": vref_v, "v": vref_v}
    for name, swing in zip(topology.states, swings):
        most[name] = most[name + "+"] = 2 * swing
    total = 0.0
    for branch in topology.branches_into(state):
        total += branch.gain * sum(abs(weight) * most[signal] for signal, weight in branch.signals)
    return total / 2


def specify(target, topology, peak_level_dbfs, sqnr_db, largest_v):
    """The specifications of step two from the target and three figures of step one: the peak level and SQNR of
    the ideal loop, and the largest output a side of each integrator of the planned loop up to its peak."""
    if topology.name != "feedforward2":
        raise TargetError(f"step two knows the blocks of feedforward2 only, not {topology.name}")
    budget = specs.budget_of(target)
    common_mode = specs.common_mode_of(target)
    loop = plan.planned_loop(target, topology)
    loads = plan.loads_of(target, topology)
    if len(largest_v) != len(topology.states):
        raise TargetError(f"step one gave {len(largest_v)} integrator outputs for {len(topology.states)} integrators")
    hot = ktc.kelvin(target.temperature_c[1])

    # NOISE
    noise = specs.noise_budget(target.vref_v, peak_level_dbfs, sqnr_db, budget)
    cs_min = ktc.cs_for(noise.ktc_v2, hot, target.osr)
    k1 = branch_gain(topology, "x1")
    factor = specs.second_stage_factor(target.osr, k1)
    # the second integrator's share is split evenly between its kT/C and its OTA
    cs2_min = ktc.cs_for(noise.second_v2 / 2 / factor, hot, target.osr) if noise.second_v2 > 0 else 0.0
    amplitude = target.vref_v * 10 ** (noise.peak_level_dbfs / 20)
    jitter = (specs.jitter_limit(noise.jitter_v2, amplitude, target.bandwidth_hz, target.osr)
              if noise.jitter_v2 > 0 else 0.0)

    # INTEGRATORS
    largest = tuple(float(value) for value in largest_v)
    swings = tuple((1 + budget.swing_margin) * value for value in largest)
    samp_error = specs.sampling_error(target.peak_sndr_db)
    reference_cm = (target.vrefp_v + target.vrefn_v) / 2
    side = target.vref_v / 2
    integrators = []
    for index, (state, model) in enumerate(zip(topology.states, loop.integrators)):
        gain = branch_gain(topology, state)
        cs = gain * model.ci_f
        if model.settling is None:
            raise TargetError(f"plan.int{index + 1} has no settling figures")
        load = loads[index].total("integrating")
        step = largest_step_v(topology, state, target.vref_v, swings)
        settling = specs.settle(step, cs, model.ci_f, model.parasitic_f, load, budget.phase_s,
                                budget.settling_error, budget.gm_over_id, budget.switch_share, budget.edge_s)

        # the OTA's share at this integrator's input, split between its sampled white noise and the rest
        share = noise.ota1_v2 if index == 0 else noise.second_v2 / 2 / factor
        sampled = budget.sampled_fraction * share
        noise_factor = (ota_noise.noise_factor_for(sampled, hot, settling.beta, settling.load_effective_f,
                                                   target.osr) if sampled > 0 else 0.0)
        loop_gain = 20 * math.log10(specs.gain_for_zero_shift(budget.gain_rise_db, target.osr, gain,
                                                              model.parasitic_f / model.ci_f))
        if index == 0:
            dc_gain = max(loop_gain, budget.first_ota_dc_gain_db)
            basis = ("the specification's row" if budget.first_ota_dc_gain_db >= loop_gain
                     else "the zero shift") + f" (zero shift alone {loop_gain:.1f} dB)"
            summing = (common_mode.ota_input_v + reference_cm - common_mode.input_v[1],
                       common_mode.ota_input_v + reference_cm - common_mode.input_v[0])
            # left plate from the input at one extreme to the reference at the other
            lows = [cm - side for cm in common_mode.input_v]
            highs = [cm + side for cm in common_mode.input_v]
            left = max(target.vrefp_v - min(lows), max(highs) - target.vrefn_v)
        else:
            dc_gain = loop_gain
            basis = "the zero shift"
            summing = (common_mode.ota_input_v, common_mode.ota_input_v)
            left = swings[index - 1]
        wrong_way, excursion = specs.excursion(left, largest[index], cs, model.ci_f, model.parasitic_f, load,
                                               settling.gm_s, settling.gm_s / budget.gm_over_id, budget.phase_s,
                                               budget.edge_s)
        integrators.append(IntegratorSpec(
            name=f"int{index + 1}", cs_f=cs, ci_f=model.ci_f, parasitic_f=model.parasitic_f, load_f=load,
            loads=loads[index], branch_gain=gain, dc_gain_db=dc_gain, dc_gain_loop_db=loop_gain,
            dc_gain_basis=basis, swing_v=swings[index], largest_output_v=largest[index], settling=settling,
            sampling_switch_ohm=specs.sampling_switch_ohm(cs, budget.phase_s, samp_error),
            summing_range_v=summing, kick_v=specs.kick_v(left, cs, model.ci_f, model.parasitic_f, load),
            step_left_v=left, wrong_way_v=wrong_way, excursion_v=excursion, ota_share_v2=share,
            ota_in_band_v=math.sqrt(share - sampled), ota_sampled_v2=sampled, noise_factor=noise_factor,
            sampling_basis=f"one RC of Cs {cs * 1e12:.3g} pF to {samp_error:.2g} in the phase"))

    # the next stage samples an output that its OTA must hold
    shared = None
    for index, block in enumerate(integrators[:-1]):
        listed = block.loads.named("sampling")
        if "next_cs_f" not in listed:
            continue
        following = integrators[index + 1]
        shared = specs.sharing(block.swing_v, listed["next_cs_f"], block.ci_f, block.parasitic_f,
                               block.loads.total("sampling") - listed["next_cs_f"], block.settling.gm_s,
                               block.settling.gm_s / budget.gm_over_id, budget.phase_s, samp_error)
        integrators[index + 1] = replace(
            following, sampling_switch_ohm=shared.switch_ohm,
            sampling_basis=(f"Cs {following.cs_f * 1e12:.3g} pF to {samp_error:.2g} in the phase from the "
                            f"{block.name} output held by its OTA at {block.settling.gm_s * 1e6:.0f} uS"))

    return Spec(budget=budget, common_mode=common_mode, temperature_hot_k=hot, noise=noise, cs_min_f=cs_min,
                ota1_noise_v=integrators[0].ota_in_band_v, second_factor=factor, cs2_min_f=cs2_min,
                ota2_noise_v=integrators[1].ota_in_band_v, jitter_tone_hz=target.bandwidth_hz,
                jitter_amplitude_v=amplitude, jitter_rms_s=jitter, sampling_error=samp_error,
                timing=specs.timing(target.fs_hz, budget.phase_s, budget.edge_s, budget.delay_s),
                integrators=tuple(integrators),
                switches=switch_specs(target, common_mode, tuple(integrators)), sharing=shared)


def switch_specs(target, common_mode, integrators):
    """Every switch of both integrators, the node it passes and its limit. Mid-rail nodes take LVT gates;
    the virtual-ground and vcmi switches are nfets, which conduct at the low vcmi at every corner."""
    first, second = integrators
    window = SETTLED_WINDOW_V
    vcmi, vcm = common_mode.ota_input_v, common_mode.output_v
    side = target.vref_v / 2
    rows = []
    for spec, input_node, input_range, left_nodes in (
            (first, "inp, inn", (common_mode.input_v[0] - side, common_mode.input_v[1] + side),
             (("dac_p", "vrefp", target.vrefp_v), ("dac_n", "vrefn", target.vrefn_v))),
            (second, "first integrator outputs", (vcm - first.swing_v, vcm + first.swing_v),
             (("common", "vcm", vcm),))):
        sampling = f"half of {spec.sampling_switch_ohm:.0f} Ohm, {spec.sampling_basis}"
        integrating = f"half of {spec.settling.switch_ohm:.0f} Ohm, a share of the OTA's time constant"
        rows.append(SwitchSpec(f"{spec.name}_input", spec.name, "phi1d", input_node, "tg", input_range,
                               spec.sampling_switch_ohm / 2, sampling))
        rows.append(SwitchSpec(f"{spec.name}_bottom", spec.name, "phi1", "vcmi", "n",
                               (vcmi - window, vcmi + window), spec.sampling_switch_ohm / 2, sampling))
        for suffix, node, level in left_nodes:
            rows.append(SwitchSpec(f"{spec.name}_{suffix}", spec.name, "phi2d", node, "tg",
                                   (level - window, level + window), spec.settling.switch_ohm / 2, integrating))
        low, high = spec.summing_range_v
        rows.append(SwitchSpec(f"{spec.name}_virtual_ground", spec.name, "phi2", "summing node", "n",
                               (low - window, high + window) if low == high else (low, high),
                               spec.settling.switch_ohm / 2, integrating,
                               kicked_range_v=(low - spec.kick_v, high + spec.kick_v)))
    return tuple(rows)


def least_factor(kind):
    """The smallest width factor on the reference devices that the kit models."""
    return max(LEAST_WIDTH_UM / width for _, width, _ in reference_devices(kind))


def scaled_devices(kind, factor):
    return tuple(switches.Device(name, width * factor, length) for name, width, length in reference_devices(kind))


def reference_devices(kind):
    """The devices of a switch kind at the sweep's reference size, as (kind, W um, L um) tuples."""
    if kind == "n":
        return (REFERENCE_N,)
    if kind == "tg":
        return (REFERENCE_N, REFERENCE_P)
    raise ValueError(f"unknown switch kind '{kind}'")
