import math
from dataclasses import MISSING, dataclass, field, fields

import numpy as np
from scipy.integrate import solve_ivp

BOLTZMANN = 1.380649e-23


class ParameterError(ValueError):
    pass


def quantity(unit, default=None, signed=False, positive=False, infinite=False):
    """A model parameter with its unit; default None makes it required."""
    metadata = {"unit": unit, "signed": signed, "positive": positive, "infinite": infinite}
    if default is None:
        return field(metadata=metadata)
    return field(default=default, metadata=metadata)


def check_parameters(model):
    where = type(model).__name__
    for item in fields(model):
        if "unit" in item.metadata:
            checked(f"{where}.{item.name}", item.metadata["unit"], getattr(model, item.name),
                    positive=item.metadata["positive"], infinite=item.metadata["infinite"],
                    signed=item.metadata["signed"])


def checked(name, unit, value, positive=False, infinite=False, signed=False):
    """A number with its unit, refused when it is not one, not finite, negative or zero as the flags say."""
    label = f"{name} ({unit})"
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ParameterError(f"{label} must be a number, not {value!r}")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and not infinite):
        raise ParameterError(f"{label} must be finite, not {value}")
    if not signed and value < 0:
        raise ParameterError(f"{label} must not be negative, not {value}")
    if positive and value <= 0:
        raise ParameterError(f"{label} must be positive, not {value}")
    return value


def from_mapping(cls, values, where=""):
    """Build a model from a mapping (a TOML table), naming a missing or unknown key with its unit."""
    where = where or cls.__name__
    if not isinstance(values, dict):
        raise ParameterError(f"{where}: expected a table, not {values!r}")
    known = {item.name: item for item in fields(cls)}
    for key in values:
        if key not in known:
            raise ParameterError(f"{where}: unknown parameter '{key}'")
    for name, item in known.items():
        if name not in values and item.default is MISSING and item.default_factory is MISSING:
            raise ParameterError(f"{where}: parameter '{name}' ({item.metadata.get('unit', '')}) is missing")
    return cls(**values)


# INTEGRATOR

@dataclass(frozen=True)
class Settling:
    """Two-pole integrator settling of the thesis, Appendix A, with the symbols of equation A.9."""
    gm_s: float = quantity("S", positive=True)            # OTA effective transconductance, gm1
    load_f: float = quantity("F")                          # CL1, load at the OTA output
    switch_ohm: float = quantity("Ohm")                    # Rg1, switch resistance in the integrating path
    phase_s: float = quantity("s", positive=True)          # integrating phase available for settling
    edge_s: float = quantity("s", default=1e-9, positive=True)   # ramp of the phase edge

    def __post_init__(self):
        check_parameters(self)


@dataclass(frozen=True)
class Integrator:
    """One switched-capacitor integrator; every error defaults to off."""
    ci_f: float = quantity("F", default=1e-12, positive=True)                   # integrating capacitor
    dc_gain: float = quantity("V/V", default=math.inf, positive=True, infinite=True)
    parasitic_f: float = quantity("F", default=0.0)                  # summing node, C' of A.9
    slew_v_per_s: float = quantity("V/s", default=math.inf, positive=True, infinite=True)  # a side
    swing_v: float = quantity("V", default=math.inf, positive=True, infinite=True)  # a side, clipped
    distortion: tuple = (0.0, 0.0, 0.0, 0.0)   # a0..a3 of equation 3.14, in 1/V, 1/V^2, 1/V^3, 1/V^4
    injection_v: float = quantity("V", default=0.0, signed=True)                 # a side, each cycle
    injection_mismatch: float = quantity("1", default=0.0)                       # relative sigma between sides
    noise_sampling_v2: float = quantity("V^2", default=0.0)    # a side, input-referred, sampling phase
    noise_integrating_v2: float = quantity("V^2", default=0.0)  # a side, input-referred, integrating phase
    noise_ota_sampled_v2: float = quantity("V^2", default=0.0)  # a side, input-referred, OTA white noise held on Ci
    ota_noise: object = None          # NoiseSpectrum, differential and input-referred
    settling: object = None           # Settling

    def __post_init__(self):
        check_parameters(self)
        if len(self.distortion) != 4 or not all(math.isfinite(float(a)) for a in self.distortion):
            raise ParameterError(f"Integrator.distortion (1/V^k) needs four finite coefficients, not {self.distortion!r}")
        if self.ota_noise is not None and not isinstance(self.ota_noise, NoiseSpectrum):
            raise ParameterError("Integrator.ota_noise must be a NoiseSpectrum")
        if self.settling is not None and not isinstance(self.settling, Settling):
            raise ParameterError("Integrator.settling must be a Settling")


def leak(dc_gain, gain_total, parasitic_ratio):
    """Pole and branch-gain factor of an integrator whose OTA has a finite DC gain (charge conservation)."""
    dc_gain = checked("dc_gain", "V/V", dc_gain, positive=True, infinite=True)
    gain_total = checked("gain_total", "1", gain_total)
    parasitic_ratio = checked("parasitic_ratio", "1", parasitic_ratio)
    if math.isinf(dc_gain):
        return 1.0, 1.0
    held = 1 + (1 + parasitic_ratio) / dc_gain
    moved = 1 + (1 + gain_total + parasitic_ratio) / dc_gain
    return held / moved, 1 / moved


def time_constants(gm, c_load, c_input, c_int, c_sample, r_switch):
    """The two settling time constants from the roots of the denominator A.9 (thesis, Appendix A)."""
    gm = checked("gm", "S", gm, positive=True)
    c_int = checked("c_int", "F", c_int, positive=True)
    c_load, c_input, c_sample = (checked(name, "F", value) for name, value in
                                 (("c_load", c_load), ("c_input", c_input), ("c_sample", c_sample)))
    r_switch = checked("r_switch", "Ohm", r_switch)
    tau_switch = r_switch * c_sample
    second = (c_load * c_int + c_int * c_input + c_load * c_input) * tau_switch
    first = (c_load * c_input + c_load * c_sample + c_int * gm * tau_switch + c_int * c_input
             + c_load * c_int + c_int * c_sample)
    zeroth = c_int * gm
    if second == 0:
        return first / zeroth, 0.0
    roots = np.roots([second, first, zeroth])
    # a complex pair settles with the envelope of its real part
    taus = sorted((1 / -root.real for root in roots), reverse=True)
    if min(taus) <= 0:
        raise ParameterError(f"A.9 has a root in the right half plane: {roots}")
    return taus[0], taus[1]


def pair_current(summing_v, gm, current):
    """Output current of a square-law input pair into one side: gm for small inputs, +/- current (half the
    tail) once the pair is steered, at a differential input of sqrt(2) times the overdrive."""
    if math.isinf(current):
        return -gm * summing_v
    overdrive = 2 * current / gm
    if isinstance(summing_v, float):
        # math on a plain float, which keeps the per-step loop of sharing_error fast
        y = min(max(2 * summing_v / overdrive, -math.sqrt(2)), math.sqrt(2))
        return -current * y * math.sqrt(1 - y * y / 4)
    y = np.clip(2 * summing_v / overdrive, -math.sqrt(2), math.sqrt(2))
    return -current * y * np.sqrt(1 - y * y / 4)


def half_circuit_error(steps_v, cs, ci, cp, cl, r_switch, gm, current, phase, edge=1e-9):
    """Fraction of each output step (a side) still missing at the end of the phase (half_circuit)."""
    return half_circuit(steps_v, cs, ci, cp, cl, r_switch, gm, current, phase, edge)[0]


def half_circuit(steps_v, cs, ci, cp, cl, r_switch, gm, current, phase, edge=1e-9):
    """Time response of the integrating phase for each output step (a side): the far plate of Cs ramps over
    one edge, through the switches into the summing node (Cp to ground), Ci to the output (CL to ground), and
    a pair of gm that gives at most +/- current. Returns the fraction of each step still missing at the end of
    the phase and the largest move of the output against the step (V). The summing-node kick couples through
    Ci, so the output first moves the wrong way before it slews; the unit residues of 3.19 miss that. The
    OTA's DC gain is taken as infinite, so the end value is Cs/Ci times the plate's move."""
    steps = np.atleast_1d(np.asarray(steps_v, dtype=float))
    if not np.all(np.isfinite(steps)) or np.any(steps < 0):
        raise ParameterError("half_circuit_error: steps (V) must be finite and not negative")
    cs, ci = checked("cs", "F", cs, positive=True), checked("ci", "F", ci, positive=True)
    cp, cl = checked("cp", "F", cp), checked("cl", "F", cl)
    r_switch = checked("r_switch", "Ohm", r_switch)
    gm = checked("gm", "S", gm, positive=True)
    current = checked("current", "A", current, positive=True, infinite=True)
    phase, edge = checked("phase", "s", phase, positive=True), checked("edge", "s", edge, positive=True)
    if edge >= phase:
        raise ParameterError(f"half_circuit_error: the edge ({edge} s) must be shorter than the phase ({phase} s)")
    plate = -steps * ci / cs          # the move of Cs's far plate that lifts the output by the step
    # a switch time constant far below the edge is taken as a short, which keeps the steps few
    through_switch = r_switch > 0 and r_switch * cs > edge / 200
    tau_fast = min(value for value in time_constants(gm, cl, cp, ci, cs, r_switch if through_switch else 0.0)
                   if value > 0)
    (a, b), (c, d) = np.linalg.inv(np.array([[(0.0 if through_switch else cs) + cp + ci, -ci], [-ci, cl + ci]]))

    def rates(t, state, ramping):
        if through_switch:
            charge_v, summing, _ = state          # voltage across Cs, summing node, output
            flow = (plate * (t / edge if ramping else 1.0) - charge_v - summing) / r_switch
        else:
            summing, _ = state
            flow = cs * plate / edge if ramping else 0.0 * plate
        pulled = pair_current(summing, gm, current)
        moves = (a * flow + b * pulled, c * flow + d * pulled)
        return np.stack(((flow / cs,) if through_switch else ()) + moves)

    state = np.zeros((3 if through_switch else 2, steps.size))
    lowest = np.zeros(steps.size)
    # the ramp and the hold as two runs of whole steps, so no step straddles the ramp's corner
    for ramping, start, span, limit in ((True, 0.0, edge, min(edge / 20, tau_fast / 4)),
                                        (False, edge, phase - edge, min(tau_fast / 4, phase / 300))):
        count = max(1, math.ceil(span / limit))
        dt = span / count
        for k in range(count):
            t = start + k * dt
            k1 = rates(t, state, ramping)
            k2 = rates(t + dt / 2, state + dt / 2 * k1, ramping)
            k3 = rates(t + dt / 2, state + dt / 2 * k2, ramping)
            k4 = rates(t + dt, state + dt * k3, ramping)
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            np.minimum(lowest, state[-1], out=lowest)
    out = state[-1]
    with np.errstate(invalid="ignore", divide="ignore"):
        error = np.where(steps > 0, (steps - out) / np.where(steps > 0, steps, 1.0), 0.0)
    return error, -lowest


def sharing_error(output_v, cs_next, r_switch, ci, cp, cl, gm, current, phase):
    """Fraction of the output (a side) that the next stage's Cs still misses at the end of its sampling phase.
    Cs starts empty and is switched onto the output through its sampling switches (r_switch in series, its
    other plate on a fixed level) while the OTA holds the output through Ci, with the summing node floating
    on Cp and CL on the output. The output dips by the shared charge, and the pair (gm, at most +/- current)
    pulls it back."""
    output_v = checked("output", "V", output_v, positive=True)
    cs_next, ci = checked("next Cs", "F", cs_next, positive=True), checked("ci", "F", ci, positive=True)
    cp, cl = checked("cp", "F", cp), checked("cl", "F", cl)
    r_switch = checked("r_switch", "Ohm", r_switch, positive=True)
    gm = checked("gm", "S", gm, positive=True)
    current = checked("current", "A", current, positive=True, infinite=True)
    phase = checked("phase", "s", phase, positive=True)
    # summing node and output as one capacitance matrix, Cs behind its switch
    inverse = np.linalg.inv(np.array([[cp + ci, -ci], [-ci, cl + ci]]))
    b, d = float(inverse[0, 1]), float(inverse[1, 1])
    hold = (cl * (ci + cp) + ci * cp) / (ci * gm)
    dt = min(hold, r_switch * cs_next) / 8

    def rates(summing, output, sampled):
        flow = (output - sampled) / r_switch
        net = pair_current(summing, gm, current) - flow
        return b * net, d * net, flow / cs_next

    count = max(1, math.ceil(phase / dt))
    dt = phase / count
    s, o, q = 0.0, output_v, 0.0
    for _ in range(count):
        a1, b1, c1 = rates(s, o, q)
        a2, b2, c2 = rates(s + dt / 2 * a1, o + dt / 2 * b1, q + dt / 2 * c1)
        a3, b3, c3 = rates(s + dt / 2 * a2, o + dt / 2 * b2, q + dt / 2 * c2)
        a4, b4, c4 = rates(s + dt * a3, o + dt * b3, q + dt * c3)
        s += dt / 6 * (a1 + 2 * a2 + 2 * a3 + a4)
        o += dt / 6 * (b1 + 2 * b2 + 2 * b3 + b4)
        q += dt / 6 * (c1 + 2 * c2 + 2 * c3 + c4)
    return (output_v - q) / output_v


def effective_load(cs_f, ci_f, parasitic_f, load_f):
    """What the OTA drives in the integrating phase: the load besides Ci plus Ci in series with Cs and Cp."""
    return load_f + ci_f * (cs_f + parasitic_f) / (ci_f + cs_f + parasitic_f)


STEP_GRID_V = np.concatenate(([0.0], np.geomspace(1e-4, 4.0, 64)))   # output steps a side


def settling_table(integrator, cs_f, half_period_s):
    """What each output step of the grid (a side) becomes in one integrating phase, as (steps, settled, linear),
    or None for an integrator that settles at once. With a Settling the half circuit is solved in time, its
    current limit from the slew rate into the effective load; with a slew rate alone the step is cut at what
    slews in half a period. linear is True where no current limit is set, so every step keeps one share."""
    slew = integrator.slew_v_per_s
    s = integrator.settling
    if s is None:
        if math.isinf(slew):
            return None
        return STEP_GRID_V, np.minimum(STEP_GRID_V, slew * half_period_s), False
    ci, cp = integrator.ci_f, integrator.parasitic_f
    cs_f = checked("cs", "F", cs_f, positive=True)
    load_effective = effective_load(cs_f, ci, cp, s.load_f)
    current = slew * load_effective
    linear = math.isinf(current)
    steps = STEP_GRID_V[-1:] if linear else STEP_GRID_V
    error = half_circuit_error(steps, cs_f, ci, cp, s.load_f, s.switch_ohm, s.gm_s, current, s.phase_s, s.edge_s)
    return steps, steps * (1 - error), linear


def distortion_coefficients(hd2, hd3, hd4, hd5, amplitude):
    """a0..a3 of equation 3.14 from harmonic ratios measured with a sine of the given amplitude (3.15 to 3.18).

    The printed 3.17 and 3.18 carry HD2; the fourth and fifth harmonics of V^4 and V^5 give HD4 and HD5.
    """
    amplitude = checked("distortion amplitude", "V", amplitude, positive=True)
    for name, ratio in (("hd2", hd2), ("hd3", hd3), ("hd4", hd4), ("hd5", hd5)):
        if not math.isfinite(ratio):
            raise ParameterError(f"{name} (1) must be finite, not {ratio}")
    return (2 * hd2 / amplitude, 4 * hd3 / amplitude ** 2, 8 * hd4 / amplitude ** 3, 16 * hd5 / amplitude ** 4)


# CHARGE INJECTION

@dataclass(frozen=True)
class Switch:
    """The switch before the integrator for the charge-injection model, equations 3.22 to 3.25."""
    width_m: float = quantity("m", positive=True)
    length_m: float = quantity("m", positive=True)
    mobility_m2_per_vs: float = quantity("m^2/(V s)", positive=True)
    cox_f_per_m2: float = quantity("F/m^2", positive=True)
    gate_on_v: float = quantity("V", positive=True)
    threshold_v: float = quantity("V", positive=True)      # effective threshold VTE
    fall_s: float = quantity("s", positive=True)

    def __post_init__(self):
        check_parameters(self)
        if self.threshold_v >= self.gate_on_v:
            raise ParameterError("Switch.threshold_v (V) must be below gate_on_v: the switch never conducts")


def charge_injection(switch, c_sample, c_int):
    """Error voltage on the integrating capacitor each time the switch opens (equations 3.22 to 3.25)."""
    if not isinstance(switch, Switch):
        raise ParameterError("charge injection needs a Switch")
    c_sample = checked("c_sample", "F", c_sample, positive=True)
    c_int = checked("c_int", "F", c_int, positive=True)
    beta = switch.width_m / switch.length_m * switch.mobility_m2_per_vs * switch.cox_f_per_m2
    slope = 0.8 * switch.gate_on_v / switch.fall_s
    c_gate = switch.width_m * switch.length_m * switch.cox_f_per_m2
    b = (switch.gate_on_v - switch.threshold_v) * math.sqrt(beta / (slope * c_int))
    ratio = c_int / c_sample

    def slope_of(t, v):
        return (t - b) * ((1 + ratio) * v + 2 * t * ratio) - 1

    solution = solve_ivp(slope_of, (0.0, b), [0.0], rtol=1e-9, atol=1e-12)
    if not solution.success:
        raise ParameterError(f"charge injection: equation 3.25 did not integrate: {solution.message}")
    normalised = solution.y[0, -1]
    return normalised * c_gate / 2 * math.sqrt(slope / (beta * c_int))


# NOISE

@dataclass(frozen=True)
class NoiseSpectrum:
    """One-sided input-referred noise density in V^2/Hz, white or given at frequencies (log-log interpolated)."""
    frequencies_hz: tuple
    density_v2_per_hz: tuple

    def __post_init__(self):
        f = np.asarray(self.frequencies_hz, dtype=float)
        s = np.asarray(self.density_v2_per_hz, dtype=float)
        if f.ndim != 1 or f.shape != s.shape or f.size == 0:
            raise ParameterError("NoiseSpectrum: frequencies (Hz) and densities (V^2/Hz) must be equal, non-empty lists")
        if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
            raise ParameterError("NoiseSpectrum: frequencies (Hz) and densities (V^2/Hz) must be finite")
        if np.any(f <= 0) or np.any(s < 0) or np.any(np.diff(f) <= 0):
            raise ParameterError("NoiseSpectrum: frequencies (Hz) must be positive and increasing, densities not negative")

    @classmethod
    def white(cls, density_v2_per_hz):
        return cls((1.0,), (density_v2_per_hz,))

    @classmethod
    def flicker(cls, white_v2_per_hz, corner_hz, low_hz=1.0, high_hz=1e9, points=9):
        """White density with a 1/f rise below the corner."""
        f = np.logspace(math.log10(low_hz), math.log10(high_hz), points * 9)
        return cls(tuple(f), tuple(white_v2_per_hz * (1 + corner_hz / f)))

    @classmethod
    def flicker_in_band(cls, rms_v, corner_hz, bandwidth_hz, low_hz=10.0):
        """The flicker shape scaled to a given rms over low_hz to bandwidth_hz."""
        shape = cls.flicker(1.0, corner_hz)
        scale = (checked("in-band noise", "V", rms_v) / shape.in_band_rms(low_hz, bandwidth_hz)) ** 2
        return cls(shape.frequencies_hz, tuple(scale * value for value in shape.density_v2_per_hz))

    def density(self, frequencies):
        f = np.asarray(self.frequencies_hz, dtype=float)
        s = np.asarray(self.density_v2_per_hz, dtype=float)
        if f.size == 1:
            return np.full(np.shape(frequencies), s[0])
        positive = np.maximum(s, 1e-300)
        return np.exp(np.interp(np.log(frequencies), np.log(f), np.log(positive)))

    def in_band_rms(self, low_hz, high_hz, points=4096):
        low_hz = checked("low edge", "Hz", low_hz, positive=True)
        high_hz = checked("high edge", "Hz", high_hz, positive=True)
        if not high_hz > low_hz:
            raise ParameterError(f"the band's high edge {high_hz} Hz must be above its low edge {low_hz} Hz")
        f = np.geomspace(low_hz, high_hz, points)
        return math.sqrt(np.trapezoid(self.density(f), f))


def shaped_noise(spectrum, fs, n_points, generator):
    """A record whose one-sided density is the spectrum's on the FFT grid (DC set to zero)."""
    if not isinstance(spectrum, NoiseSpectrum):
        raise ParameterError("shaped noise needs a NoiseSpectrum")
    fs = checked("fs", "Hz", fs, positive=True)
    if not isinstance(n_points, int) or n_points < 2 or n_points % 2:
        raise ParameterError(f"shaped noise needs an even count of samples, not {n_points}")
    white = generator.standard_normal(n_points)
    bins = np.fft.rfft(white)
    frequencies = np.arange(bins.size) * fs / n_points
    scale = np.zeros(bins.size)
    # unit-variance white noise has a one-sided density of 2/fs
    scale[1:] = np.sqrt(spectrum.density(frequencies[1:]) * fs / 2)
    return np.fft.irfft(bins * scale, n=n_points)


# QUANTIZER AND LOOP

@dataclass(frozen=True)
class Quantizer:
    offset_v: float = quantity("V", default=0.0, signed=True)      # at the quantizer input, after the sum
    hysteresis_v: float = quantity("V", default=0.0)               # full width

    def __post_init__(self):
        check_parameters(self)


@dataclass(frozen=True)
class Loop:
    """Loop-level settings and errors shared by the integrators."""
    fs_hz: float = quantity("Hz", default=2.56e6, positive=True)
    vref_v: float = quantity("V", default=0.9, positive=True)     # differential DAC level; 0 dBFS peak
    jitter_rms_s: float = quantity("s", default=0.0)
    cap_mismatch: float = quantity("1", default=0.0)             # relative sigma of every capacitor
    input_cm_v: float = quantity("V", default=0.0, signed=True)  # common mode of (u - DAC) at the integrators
    out_cm_error_v: float = quantity("V", default=0.0, signed=True)  # CMFB's static error, a side
    initial_v: float = quantity("V", default=1e-3)               # half range of the random start, differential
    quantizer: Quantizer = Quantizer()
    integrators: tuple = ()

    def __post_init__(self):
        check_parameters(self)
        if not all(isinstance(item, Integrator) for item in self.integrators):
            raise ParameterError("Loop.integrators must hold Integrator models")
        if not isinstance(self.quantizer, Quantizer):
            raise ParameterError("Loop.quantizer must be a Quantizer")
