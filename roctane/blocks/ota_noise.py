import math

from roctane.loop.models import BOLTZMANN, checked


def pair_density_v2_hz(gm_s, temperature_k):
    """Input-referred white density of the input pair alone, differential: 2 x 4kT (2/3) / gm."""
    gm_s = checked("gm", "S", gm_s, positive=True)
    temperature_k = checked("temperature", "K", temperature_k, positive=True)
    return 16 * BOLTZMANN * temperature_k / (3 * gm_s)


def white_density_v2_hz(noise_factor, gm_s, temperature_k):
    """The OTA's input-referred white density, differential: the pair's times the noise factor, which counts
    the folding sinks and top sources as well."""
    return checked("noise factor", "1", noise_factor, positive=True) * pair_density_v2_hz(gm_s, temperature_k)


def noise_bandwidth_hz(gm_s, beta, load_effective_f):
    """Noise bandwidth of the integrating phase with the switches as shorts, beta gm / (4 C_eff): the closed
    loop's one pole. It bounds the bandwidth with switches of any resistance (held_bandwidth_hz)."""
    gm_s = checked("gm", "S", gm_s, positive=True)
    beta = checked("feedback factor", "1", beta, positive=True)
    load_effective_f = checked("effective load", "F", load_effective_f, positive=True)
    if beta > 1:
        raise ValueError(f"feedback factor {beta} is above 1")
    return beta * gm_s / (4 * load_effective_f)


def summing_node_v2(density_v2_hz, gm_s, beta, load_effective_f):
    """Differential noise over all frequencies across Cs in the integrating phase, with the switches as shorts:
    the OTA's white density through the closed loop's one pole. An upper bound of held_v2."""
    density_v2_hz = checked("white density", "V^2/Hz", density_v2_hz, positive=True)
    return density_v2_hz * noise_bandwidth_hz(gm_s, beta, load_effective_f)


def held_bandwidth_hz(gm_s, cs_f, ci_f, parasitic_f, load_f, switch_ohm):
    """Noise bandwidth from the OTA's input to the voltage across Cs, with the switches (switch_ohm in series)
    in the path: 1 / (4 a) of 1 / (1 + a s + b s^2), A.9's denominator over its constant term."""
    gm_s = checked("gm", "S", gm_s, positive=True)
    cs_f, ci_f = checked("Cs", "F", cs_f, positive=True), checked("Ci", "F", ci_f, positive=True)
    parasitic_f, load_f = checked("Cp", "F", parasitic_f), checked("CL", "F", load_f)
    switch_ohm = checked("switches", "Ohm", switch_ohm)
    first = load_f * (parasitic_f + cs_f + ci_f) + ci_f * (parasitic_f + cs_f) + ci_f * gm_s * switch_ohm * cs_f
    return ci_f * gm_s / (4 * first)


def held_v2(density_v2_hz, gm_s, cs_f, ci_f, parasitic_f, load_f, switch_ohm):
    """Differential noise over all frequencies across Cs in the integrating phase, which the phase leaves on Ci.
    The switches' pole narrows the bandwidth that summing_node_v2 takes."""
    density_v2_hz = checked("white density", "V^2/Hz", density_v2_hz, positive=True)
    return density_v2_hz * held_bandwidth_hz(gm_s, cs_f, ci_f, parasitic_f, load_f, switch_ohm)


def sampled_v2(noise_factor, gm_s, temperature_k, beta, load_effective_f):
    """The OTA's white noise held on Ci each cycle, differential, referred to the integrator input, with the
    switches as shorts, which bounds it. When the virtual-ground switch opens, Ci keeps Cs times the noise
    across Cs, and an input u moves Cs u, so the noise refers to the input one to one. gm drops out:
    (4/3) n kT beta / C_eff."""
    density = white_density_v2_hz(noise_factor, gm_s, temperature_k)
    return summing_node_v2(density, gm_s, beta, load_effective_f)


def in_band_v2(per_sample_v2, osr):
    """The share of a white per-sample noise that falls in band."""
    return checked("sampled noise", "V^2", per_sample_v2) / checked("osr", "1", osr, positive=True)


def noise_factor_for(in_band_limit_v2, temperature_k, beta, load_effective_f, osr):
    """The largest noise factor whose sampled white noise, in band, is the limit."""
    in_band_limit_v2 = checked("in-band limit", "V^2", in_band_limit_v2, positive=True)
    unit = in_band_v2(sampled_v2(1.0, 1.0, temperature_k, beta, load_effective_f), osr)
    if not math.isfinite(unit) or unit <= 0:
        raise ValueError(f"no noise factor from a unit term of {unit}")
    return in_band_limit_v2 / unit
