import math
from dataclasses import dataclass

from roctane.loop.models import checked, effective_load, half_circuit, half_circuit_error, sharing_error, time_constants
from roctane.target import TargetError, number, table as target_table


class SpecError(ValueError):
    pass


BUDGET_KEYS = ("noise_below_peak_db", "ktc_share", "ota1_share", "second_share", "jitter_share", "gain_rise_db",
               "first_ota_dc_gain_db", "settling_error", "phase_s", "edge_s", "delay_s", "swing_margin", "gm_over_id",
               "switch_share", "loop_tolerance_db", "sampled_fraction")
COMMON_MODE_KEYS = ("input_v", "ota_input_v", "output_v")


@dataclass(frozen=True)
class Budget:
    noise_below_peak_db: float
    ktc_share: float
    ota1_share: float
    second_share: float
    jitter_share: float
    gain_rise_db: float
    first_ota_dc_gain_db: float
    settling_error: float
    phase_s: float
    edge_s: float
    delay_s: float
    swing_margin: float
    gm_over_id: float
    switch_share: float
    loop_tolerance_db: float
    sampled_fraction: float      # of each OTA's share, for its white noise held on Ci


@dataclass(frozen=True)
class CommonMode:
    input_v: tuple        # least and greatest input common mode
    ota_input_v: float    # vcmi
    output_v: float       # vcm


def budget_of(target):
    table = target_table(target.extra, "budget", BUDGET_KEYS)
    where = "budget"
    shares = {key: number(table, key, where, low=0.0, high=1.0)
              for key in ("ktc_share", "ota1_share", "second_share", "jitter_share")}
    if sum(shares.values()) > 1.0:
        raise TargetError(f"budget: the noise shares add up to {sum(shares.values()):g}, above 1")
    for key in ("ktc_share", "ota1_share"):
        if shares[key] <= 0:
            raise TargetError(f"budget.{key} must be positive, not {shares[key]}")
    phase = number(table, "phase_s", where, positive=True)
    if phase >= 0.5 / target.fs_hz:
        raise TargetError(f"budget.phase_s = {phase} s does not fit in half a clock period of {0.5 / target.fs_hz} s")
    return Budget(
        noise_below_peak_db=number(table, "noise_below_peak_db", where, positive=True, high=200.0),
        gain_rise_db=number(table, "gain_rise_db", where, positive=True, high=3.0),
        first_ota_dc_gain_db=number(table, "first_ota_dc_gain_db", where, positive=True, high=200.0),
        settling_error=number(table, "settling_error", where, positive=True, high=0.1),
        phase_s=phase,
        edge_s=number(table, "edge_s", where, positive=True, high=phase / 10),
        delay_s=number(table, "delay_s", where, low=0.0, high=phase / 10),
        swing_margin=number(table, "swing_margin", where, low=0.0, high=2.0),
        gm_over_id=number(table, "gm_over_id", where, low=2.0, high=30.0),
        switch_share=number(table, "switch_share", where, positive=True, high=1.0),
        loop_tolerance_db=number(table, "loop_tolerance_db", where, positive=True, high=10.0),
        sampled_fraction=_fraction(table, "sampled_fraction", where),
        **shares)


def _fraction(table, key, where):
    value = number(table, key, where)
    if not 0 < value < 1:
        raise TargetError(f"{where}.{key} = {value} must lie between 0 and 1, both excluded")
    return value


def common_mode_of(target):
    table = target_table(target.extra, "common_mode", COMMON_MODE_KEYS)
    where = "common_mode"
    low, high = 0.0, target.supply_v[0]
    value = table.get("input_v")
    if not isinstance(value, list) or len(value) != 2:
        raise TargetError("common_mode.input_v must be a list of two numbers, [least, greatest]")
    pair = tuple(number({"0": item}, "0", "common_mode.input_v", low, high) for item in value)
    if not pair[0] <= pair[1]:
        raise TargetError(f"common_mode.input_v must be [least, greatest], not {value}")
    return CommonMode(input_v=pair, ota_input_v=number(table, "ota_input_v", where, positive=True, high=high),
                      output_v=number(table, "output_v", where, positive=True, high=high))


# NOISE

def peak_input_v2(vref_v, level_dbfs):
    """Power of the sine at the peak level, 0 dBFS being vref peak differential."""
    amplitude = checked("vref", "V", vref_v, positive=True) * 10 ** (checked("level", "dBFS", level_dbfs, signed=True) / 20)
    return amplitude ** 2 / 2


@dataclass(frozen=True)
class NoiseBudget:
    peak_level_dbfs: float
    peak_input_v2: float
    sqnr_db: float
    quantization_v2: float
    total_v2: float          # the whole in-band noise the budget allows
    thermal_v2: float        # what quantization leaves
    ktc_v2: float            # first integrator, both phases
    ota1_v2: float
    second_v2: float         # second integrator's kT/C and OTA together, referred to the input
    jitter_v2: float


def noise_budget(vref_v, peak_level_dbfs, sqnr_db, budget):
    signal = peak_input_v2(vref_v, peak_level_dbfs)
    quantization = signal / 10 ** (checked("sqnr", "dB", sqnr_db, positive=True) / 10)
    total = signal / 10 ** (budget.noise_below_peak_db / 10)
    thermal = total - quantization
    if thermal <= 0:
        raise SpecError(f"quantization alone ({sqnr_db:.2f} dB below the peak input) fills the noise budget of "
                        f"{budget.noise_below_peak_db:g} dB")
    return NoiseBudget(peak_level_dbfs=peak_level_dbfs, peak_input_v2=signal, sqnr_db=sqnr_db,
                       quantization_v2=quantization, total_v2=total, thermal_v2=thermal,
                       ktc_v2=budget.ktc_share * thermal, ota1_v2=budget.ota1_share * thermal,
                       second_v2=budget.second_share * thermal, jitter_v2=budget.jitter_share * thermal)


def second_stage_factor(osr, k1):
    """In-band power at the modulator input of white noise added at the second integrator's input, per unit of
    its own in-band power: the first integrator k1 z^-1 / (1 - z^-1) referred back, integrated over the band."""
    osr = checked("osr", "1", osr, positive=True)
    k1 = checked("k1", "1", k1, positive=True)
    return math.pi ** 2 / (3 * osr ** 2 * k1 ** 2)


def jitter_limit(noise_v2, amplitude_v, tone_hz, osr):
    """rms sampling-time error whose in-band noise, (A 2 pi f sigma)^2 / (2 OSR), is the given power."""
    noise_v2 = checked("jitter noise", "V^2", noise_v2, positive=True)
    amplitude_v = checked("amplitude", "V", amplitude_v, positive=True)
    tone_hz = checked("tone", "Hz", tone_hz, positive=True)
    return math.sqrt(2 * osr * noise_v2) / (2 * math.pi * tone_hz * amplitude_v)


# DC GAIN

def gain_for_zero_shift(gain_rise_db, osr, branch_gain, parasitic_ratio):
    """Least OTA gain whose leak moves one NTF zero of (1 - z^-1)^2 to 1 - delta with an in-band rise of at most
    gain_rise_db: the band integral of w^2 (w^2 + delta^2) over that of w^4 is 1 + (5/3) (delta/wb)^2, and the
    leak of roctane.loop.models.leak puts the pole at 1 - g / (A + 1 + g + p)."""
    rise = 10 ** (checked("gain rise", "dB", gain_rise_db, positive=True) / 10) - 1
    band_edge = math.pi / checked("osr", "1", osr, positive=True)
    delta = band_edge * math.sqrt(0.6 * rise)
    branch_gain = checked("branch gain", "1", branch_gain, positive=True)
    return max(branch_gain / delta - 1 - branch_gain - checked("parasitic ratio", "1", parasitic_ratio), 1.0)


# SETTLING

@dataclass(frozen=True)
class Settling:
    step_v: float            # largest single-cycle output step, a side
    beta: float              # feedback factor in the integrating phase
    load_effective_f: float  # CL plus Ci in series with Cs + Cp
    gm_s: float
    gbw_hz: float            # gm / (2 pi C_eff)
    slew_v_per_s: float      # a side
    tail_a: float            # input-pair tail current that gives the slew rate
    tau_s: float             # single-pole OTA time constant C_eff / (beta gm)
    switch_ohm: float        # the integrating path's switches in series
    tau1_s: float            # A.9 with the switches
    tau2_s: float
    error: float             # fraction of the step left at the end of the phase, at these figures


def settle(step_v, cs_f, ci_f, parasitic_f, load_f, phase_s, error, gm_over_id, switch_share, edge_s):
    """The least gm that settles the step to the error in the phase, from the time response of the half circuit
    (roctane.loop.models.half_circuit_error) with the switches' own time constant held to a share of the
    OTA's. The current limit follows from gm by gm/ID: a side slews with half the tail, I/2 = gm / (gm/ID)."""
    for name, value in (("step", step_v), ("Cs", cs_f), ("Ci", ci_f)):
        checked(name, "V" if name == "step" else "F", value, positive=True)
    checked("Cp", "F", parasitic_f)
    checked("CL", "F", load_f)
    beta = ci_f / (ci_f + cs_f + parasitic_f)
    load_effective = effective_load(cs_f, ci_f, parasitic_f, load_f)

    def figures(gm):
        tau = load_effective / (beta * gm)
        current = gm / gm_over_id
        switch = switch_share * tau / cs_f
        left = half_circuit_error([step_v], cs_f, ci_f, parasitic_f, load_f, switch, gm, current, phase_s, edge_s)
        return tau, current / load_effective, switch, abs(float(left[0]))

    # bracket from the gm of one linear pole, then bisect
    start = load_effective / (beta * phase_s / math.log(1 / error))
    low = high = start
    while figures(high)[-1] > error:
        low, high = high, 1.5 * high
        if high > 1e3 * start:
            raise SpecError(f"no gm up to {high:.3g} S settles {step_v:.3g} V to {error:g} in {phase_s:.3g} s")
    while figures(low)[-1] <= error:
        low, high = low / 1.5, low
    while high / low > 1 + 1e-3:
        middle = math.sqrt(low * high)
        if figures(middle)[-1] > error:
            low = middle
        else:
            high = middle
    gm = high
    tau, slew, switch, left = figures(gm)
    tau1, tau2 = time_constants(gm, load_f, parasitic_f, ci_f, cs_f, switch)
    return Settling(step_v=step_v, beta=beta, load_effective_f=load_effective, gm_s=gm,
                    gbw_hz=gm / (2 * math.pi * load_effective), slew_v_per_s=slew, tail_a=2 * slew * load_effective,
                    tau_s=tau, switch_ohm=switch, tau1_s=float(tau1), tau2_s=float(tau2), error=left)


def excursion(plate_v, largest_v, cs_f, ci_f, parasitic_f, load_f, gm_s, current_a, phase_s, edge_s):
    """The wrong-way move of the output at the start of the integrating phase when the far plate of Cs moves by
    plate_v (a side, common mode included, as for the kick), and the largest output plus that move. The
    switches are taken as shorts, which bounds the move."""
    step = checked("plate move", "V", plate_v, positive=True) * cs_f / ci_f
    _, wrong_way = half_circuit([step], cs_f, ci_f, parasitic_f, load_f, 0.0, gm_s, current_a, phase_s, edge_s)
    kick = float(wrong_way[0])
    return kick, checked("largest output", "V", largest_v) + kick


@dataclass(frozen=True)
class Sharing:
    output_v: float          # the output a side that the next stage samples
    cs_next_f: float
    load_f: float            # on the output itself in the sampling phase, the next Cs left out
    gm_s: float
    current_a: float
    error: float             # what the next Cs may miss at the end of the phase
    single_ohm: float        # both sampling switches of one RC from an ideal source
    switch_ohm: float        # both sampling switches with the OTA holding the output
    error_at_single: float   # what the single-RC limit would leave
    error_at_tenth: float    # at the limit, from a tenth of the output: nearly the same, so a gain error


def sharing(output_v, cs_next_f, ci_f, parasitic_f, load_f, gm_s, current_a, phase_s, error):
    """The largest series resistance of the next stage's sampling switches with which its Cs, switched onto
    the output held by this OTA, settles to the error in the phase. It is at most the single-RC limit."""
    single = sampling_switch_ohm(cs_next_f, phase_s, error)

    def left(ohms):
        return sharing_error(output_v, cs_next_f, ohms, ci_f, parasitic_f, load_f, gm_s, current_a, phase_s)

    at_single = left(single)
    found = single
    if at_single > error:
        low = single / 1e3
        if left(low) > error:
            raise SpecError(f"the OTA at {gm_s * 1e6:.1f} uS cannot settle {cs_next_f * 1e12:.3g} pF of the next "
                            f"stage's Cs to {error:.2g} in {phase_s:.3g} s even through {low:.3g} Ohm")
        high = single
        while high / low > 1 + 1e-3:
            middle = math.sqrt(low * high)
            if left(middle) > error:
                high = middle
            else:
                low = middle
        found = low
    tenth = sharing_error(output_v / 10, cs_next_f, found, ci_f, parasitic_f, load_f, gm_s, current_a, phase_s)
    return Sharing(output_v, cs_next_f, load_f, gm_s, current_a, error, single, found, at_single, tenth)


def sampling_error(peak_sndr_db):
    """Half an LSB at the resolution of the target's SNDR."""
    bits = (checked("peak SNDR", "dB", peak_sndr_db, positive=True) - 1.76) / 6.02
    return 2.0 ** -(bits + 1)


def sampling_switch_ohm(cs_f, phase_s, error):
    """Both switches of the sampling path in series, for a single RC to settle to the error in the phase."""
    return checked("phase", "s", phase_s, positive=True) / (checked("Cs", "F", cs_f, positive=True)
                                                              * math.log(1 / error))


def kick_v(step_v, cs_f, ci_f, parasitic_f, load_f):
    """Jump of the summing node when a plate of Cs moves by step_v before the OTA answers: Cs against Cp and
    Ci in series with the output load."""
    held = ci_f * load_f / (ci_f + load_f) if load_f > 0 else 0.0
    return step_v * cs_f / (cs_f + parasitic_f + held)


# TIMING

@dataclass(frozen=True)
class Timing:
    period_s: float
    phase_s: float
    edge_s: float
    delay_s: float           # phi1d and phi2d after phi1 and phi2
    gap_s: float             # phi1 falling to phi2 rising, the most that the phase leaves
    decision_s: float        # the decision must be valid one edge before phi2d rises, where the DAC switches close


def timing(fs_hz, phase_s, edge_s, delay_s):
    """Charge moves from phi2d rising and must settle in the phase before phi2 falls, so phi2 is high for the
    delay and the phase, and the gap is what half a period leaves after that and one edge."""
    period = 1 / checked("fs", "Hz", fs_hz, positive=True)
    phase_s = checked("phase", "s", phase_s, positive=True)
    edge_s = checked("edge", "s", edge_s, positive=True)
    delay_s = checked("delay", "s", delay_s)
    gap = period / 2 - phase_s - delay_s - edge_s
    if gap <= edge_s:
        raise SpecError(f"a phase of {phase_s:.3g} s after a {delay_s:.3g} s delay with {edge_s:.3g} s edges "
                        f"leaves no non-overlap gap in half a period of {period / 2:.3g} s")
    return Timing(period_s=period, phase_s=phase_s, edge_s=edge_s, delay_s=delay_s, gap_s=gap,
                  decision_s=gap + delay_s - edge_s)
