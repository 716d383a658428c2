import math
import re

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from roctane.loop.models import (Integrator, Loop, NoiseSpectrum, ParameterError, Quantizer, Settling, Switch,
                                 charge_injection, distortion_coefficients, from_mapping, leak,
                                 half_circuit_error, settling_table, shaped_noise, time_constants)
from roctane.loop.spectrum import power_spectrum
from roctane.spice import figures, run_deck

TINY = 1e-30

REQUIRED = {
    Settling: {"gm_s": 1e-3, "load_f": 1e-12, "switch_ohm": 100.0, "phase_s": 1e-7},
    Switch: {"width_m": 10e-6, "length_m": 0.15e-6, "mobility_m2_per_vs": 0.04, "cox_f_per_m2": 8.4e-3,
             "gate_on_v": 1.8, "threshold_v": 0.8, "fall_s": 1e-9},
    Integrator: {},
    Quantizer: {},
    Loop: {},
}

# every parameter with its unit and the values it takes
NON_NEGATIVE, POSITIVE, POSITIVE_OR_INFINITE, SIGNED = "non-negative", "positive", "positive or inf", "signed"
PARAMETERS = [
    (Settling, "gm_s", "S", POSITIVE),
    (Settling, "load_f", "F", NON_NEGATIVE),
    (Settling, "switch_ohm", "Ohm", NON_NEGATIVE),
    (Settling, "phase_s", "s", POSITIVE),
    (Integrator, "ci_f", "F", POSITIVE),
    (Integrator, "dc_gain", "V/V", POSITIVE_OR_INFINITE),
    (Integrator, "parasitic_f", "F", NON_NEGATIVE),
    (Integrator, "slew_v_per_s", "V/s", POSITIVE_OR_INFINITE),
    (Integrator, "swing_v", "V", POSITIVE_OR_INFINITE),
    (Integrator, "injection_v", "V", SIGNED),
    (Integrator, "injection_mismatch", "1", NON_NEGATIVE),
    (Integrator, "noise_sampling_v2", "V^2", NON_NEGATIVE),
    (Integrator, "noise_integrating_v2", "V^2", NON_NEGATIVE),
    (Switch, "width_m", "m", POSITIVE),
    (Switch, "length_m", "m", POSITIVE),
    (Switch, "mobility_m2_per_vs", "m^2/(V s)", POSITIVE),
    (Switch, "cox_f_per_m2", "F/m^2", POSITIVE),
    (Switch, "gate_on_v", "V", POSITIVE),
    (Switch, "threshold_v", "V", POSITIVE),
    (Switch, "fall_s", "s", POSITIVE),
    (Quantizer, "offset_v", "V", SIGNED),
    (Quantizer, "hysteresis_v", "V", NON_NEGATIVE),
    (Loop, "fs_hz", "Hz", POSITIVE),
    (Loop, "vref_v", "V", POSITIVE),
    (Loop, "jitter_rms_s", "s", NON_NEGATIVE),
    (Loop, "cap_mismatch", "1", NON_NEGATIVE),
    (Loop, "input_cm_v", "V", SIGNED),
    (Loop, "out_cm_error_v", "V", SIGNED),
    (Loop, "initial_v", "V", NON_NEGATIVE),
]


def build(cls, **changed):
    values = dict(REQUIRED[cls], **changed)
    # the switch must stay on, so a tiny gate voltage takes a tinier threshold
    if cls is Switch and "gate_on_v" in changed and "threshold_v" not in changed:
        values["threshold_v"] = TINY / 2
    return from_mapping(cls, values)


def refused(cls, key, unit, value):
    with pytest.raises(ParameterError) as caught:
        build(cls, **{key: value})
    assert f"{cls.__name__}.{key} ({unit})" in str(caught.value)


def by_kind(*kinds):
    return [pytest.param(*row, id=f"{row[0].__name__}.{row[1]}") for row in PARAMETERS if row[3] in kinds]


# PARAMETERS

@pytest.mark.parametrize("cls, key, unit", [(cls, key, unit) for cls, key, unit, _ in PARAMETERS
                                            if key in REQUIRED[cls]])
def test_missing_key_is_named_with_its_unit(cls, key, unit):
    values = {name: value for name, value in REQUIRED[cls].items() if name != key}
    with pytest.raises(ParameterError, match=re.escape(f"'{key}' ({unit}) is missing")):
        from_mapping(cls, values)


@pytest.mark.parametrize("cls", list(REQUIRED))
def test_unknown_key_and_garbled_table_refused(cls):
    with pytest.raises(ParameterError, match="unknown parameter 'gm'"):
        from_mapping(cls, dict(REQUIRED[cls], gm=1e-3))
    with pytest.raises(ParameterError, match="expected a table"):
        from_mapping(cls, list(REQUIRED[cls].items()))
    assert from_mapping(cls, dict(REQUIRED[cls])) == cls(**REQUIRED[cls])


@pytest.mark.parametrize("cls, key, unit, kind", by_kind(NON_NEGATIVE, POSITIVE, POSITIVE_OR_INFINITE, SIGNED))
@pytest.mark.parametrize("value", [math.nan, "1e-12", None, True])
def test_nan_and_non_numbers_refused(cls, key, unit, kind, value):
    refused(cls, key, unit, value)


@pytest.mark.parametrize("cls, key, unit, kind", by_kind(NON_NEGATIVE, POSITIVE, POSITIVE_OR_INFINITE))
def test_negative_refused(cls, key, unit, kind):
    refused(cls, key, unit, -TINY)
    refused(cls, key, unit, -math.inf)


@pytest.mark.parametrize("cls, key, unit, kind", by_kind(NON_NEGATIVE, SIGNED))
def test_zero_accepted_where_not_positive(cls, key, unit, kind):
    assert getattr(build(cls, **{key: 0.0}), key) == 0.0


@pytest.mark.parametrize("cls, key, unit, kind", by_kind(POSITIVE, POSITIVE_OR_INFINITE))
def test_positive_refuses_zero_and_takes_a_tiny_value(cls, key, unit, kind):
    refused(cls, key, unit, 0.0)
    assert getattr(build(cls, **{key: TINY}), key) == TINY


@pytest.mark.parametrize("cls, key, unit, kind", by_kind(NON_NEGATIVE, POSITIVE, POSITIVE_OR_INFINITE, SIGNED))
def test_infinity_only_where_allowed(cls, key, unit, kind):
    if kind == POSITIVE_OR_INFINITE:
        assert math.isinf(getattr(build(cls, **{key: math.inf}), key))
    else:
        refused(cls, key, unit, math.inf)


@pytest.mark.parametrize("cls, key, unit, kind", by_kind(SIGNED))
def test_signed_parameters_take_negative_values(cls, key, unit, kind):
    assert getattr(build(cls, **{key: -0.05}), key) == -0.05


def test_numpy_numbers_accepted():
    assert Integrator(ci_f=np.float64(2e-12), dc_gain=np.int64(1000)).dc_gain == 1000


def test_fields_without_units_checked():
    for distortion in ((0.1, 0.2, 0.3), (0.1, math.nan, 0.0, 0.0), (0.1, 0.0, math.inf, 0.0)):
        with pytest.raises(ParameterError, match="distortion"):
            Integrator(distortion=distortion)
    with pytest.raises(ParameterError, match="NoiseSpectrum"):
        Integrator(ota_noise=1e-16)
    with pytest.raises(ParameterError, match="Settling"):
        from_mapping(Integrator, {"settling": dict(REQUIRED[Settling])})
    with pytest.raises(ParameterError, match="Integrator"):
        Loop(integrators=(Integrator(), {"ci_f": 1e-12}))
    with pytest.raises(ParameterError, match="Quantizer"):
        Loop(quantizer={"offset_v": 0.0})


def test_switch_threshold_must_stay_below_the_gate():
    with pytest.raises(ParameterError, match=re.escape("Switch.threshold_v (V)")):
        build(Switch, threshold_v=1.8)
    with pytest.raises(ParameterError, match=re.escape("Switch.threshold_v (V)")):
        build(Switch, threshold_v=1.9)
    assert build(Switch, threshold_v=1.8 * (1 - 1e-12)).threshold_v < 1.8


# FINITE GAIN LEAK

def charge_balance(dc_gain, c_sample, c_int, c_parasitic, held, sampled):
    """Output after one integrating phase of a bottom-plate SC integrator, from the summing node's charge."""
    # sampling phase ends with the OTA holding its output and the sampling plate at the input
    node = -held / dc_gain
    charge = c_int * (node - held) + c_parasitic * node - c_sample * sampled

    # integrating phase, same charge on Ci, Cp and Cs with out = -A node
    matrix = np.array([[c_int + c_parasitic + c_sample, -c_int],
                       [dc_gain, 1.0]])
    node, out = np.linalg.solve(matrix, [charge, 0.0])
    return out


@pytest.mark.parametrize("dc_gain, c_sample, c_parasitic", [
    (1000.0, 0.25e-12, 0.0), (1000.0, 0.25e-12, 0.5e-12), (80.0, 2e-12, 0.1e-12), (3e4, 0.1e-12, 3e-12),
])
def test_leak_matches_charge_balance(dc_gain, c_sample, c_parasitic):
    c_int = 1e-12
    pole, factor = leak(dc_gain, c_sample / c_int, c_parasitic / c_int)

    assert pole == pytest.approx(charge_balance(dc_gain, c_sample, c_int, c_parasitic, 1.0, 0.0), abs=0, rel=1e-12)
    branch = charge_balance(dc_gain, c_sample, c_int, c_parasitic, 0.0, 1.0) / (c_sample / c_int)
    assert factor == pytest.approx(branch, abs=0, rel=1e-12)


def test_leak_by_hand():
    assert leak(math.inf, 0.25, 0.3) == (1.0, 1.0)

    # A = 1000 and k = 0.25 give a pole of 1.001 / 1.00125, about 1 - k/A
    pole, factor = leak(1000.0, 0.25, 0.0)
    assert 1 - pole == pytest.approx(0.00025 / 1.00125, abs=0, rel=1e-9)
    assert 1 - pole == pytest.approx(0.25 / 1000, abs=0, rel=2e-3)
    assert factor == pytest.approx(1 / 1.00125, abs=0, rel=1e-12)


@pytest.mark.parametrize("dc_gain", [
    0.0,
    -1000.0,
    math.nan,
])
def test_leak_refuses_garbled_gain(dc_gain):
    with pytest.raises(ParameterError):
        leak(dc_gain, 0.25, 0.0)


# SETTLING TIME CONSTANTS

GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, R_SWITCH = 1e-3, 1e-12, 0.2e-12, 1e-12, 1e-12, 1e3


def circuit_matrix(gm, c_load, c_input, c_int, c_sample, r_switch):
    """State matrix of Appendix A's circuit, states (sampling plate, summing node, output)."""
    # KCL A.1 and A.2 with C_x = 0 and g_o = 0. The switch branch is R in series with C,
    # so its admittance is s C / (1 + s R C), not the printed A.6's C / (1 + s R C).
    capacitance = np.array([[c_input + c_int, -c_int], [-c_int, c_load + c_int]])
    matrix = np.zeros((3, 3))
    matrix[0] = np.array([-1.0, 1.0, 0.0]) / (r_switch * c_sample)
    matrix[1:, :] = np.linalg.solve(capacitance, [[1 / r_switch, -1 / r_switch, 0], [0, -gm, 0]])
    return matrix


def a9_taus(gm, c_load, c_input, c_int, c_sample, r_switch):
    square = (c_load * c_int + c_int * c_input + c_load * c_input) * r_switch * c_sample
    linear = (c_load * c_input + c_load * c_sample + c_int * gm * r_switch * c_sample + c_int * c_input
              + c_load * c_int + c_int * c_sample)
    constant = c_int * gm
    root = math.sqrt(linear ** 2 - 4 * square * constant)
    return 2 * square / (linear - root), 2 * square / (linear + root)


@pytest.mark.parametrize("gm, c_load, c_input, c_int, c_sample", [
    (GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE), (0.3e-3, 2.5e-12, 0.05e-12, 4e-12, 0.7e-12),
])
def test_time_constant_without_switch_is_the_closed_loop_one(gm, c_load, c_input, c_int, c_sample):
    beta = c_int / (c_int + c_sample + c_input)
    load = c_load + c_int * (c_sample + c_input) / (c_int + c_sample + c_input)
    single, second = time_constants(gm, c_load, c_input, c_int, c_sample, 0.0)
    assert single == pytest.approx(load / (beta * gm), abs=0, rel=1e-9)
    assert second == 0.0


def test_time_constants_are_the_roots_of_a9():
    slow, fast = time_constants(GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, R_SWITCH)
    assert (slow, fast) == pytest.approx(a9_taus(GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, R_SWITCH), abs=0, rel=1e-9)
    assert slow > 10 * fast

    rates = np.sort(-np.linalg.eigvals(circuit_matrix(GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, R_SWITCH)).real)
    assert rates[0] == pytest.approx(0.0, abs=1e-6 / slow)  # the integrating state
    assert rates[1:] == pytest.approx([1 / slow, 1 / fast], abs=0, rel=1e-9)


def test_step_response_decays_at_the_slow_time_constant():
    slow, _ = time_constants(GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, R_SWITCH)
    matrix = circuit_matrix(GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, R_SWITCH)

    # a 1 V input step carries the sampling plate with it, so only the summing node and output start at 0
    response = solve_ivp(lambda t, v: matrix @ v, (0.0, 12 * slow), [1.0, 0.0, 0.0], method="Radau",
                         rtol=1e-10, atol=1e-14, dense_output=True)
    assert response.success
    late = np.linspace(6 * slow, 12 * slow, 40)
    error = response.sol(late)[2] + C_SAMPLE / C_INT
    fitted = -1 / np.polyfit(late, np.log(np.abs(error)), 1)[0]
    assert fitted == pytest.approx(slow, abs=0, rel=0.05)


def test_time_constants_follow_gm():
    single, _ = time_constants(GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, 0.0)
    doubled, _ = time_constants(2 * GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, 0.0)
    assert single / doubled == pytest.approx(2.0, abs=0, rel=1e-12)
    slow, _ = time_constants(GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, R_SWITCH)
    faster, _ = time_constants(2 * GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, R_SWITCH)
    assert 1.5 < slow / faster < 2.0


def test_tiny_switch_resistance_joins_the_single_pole():
    single, _ = time_constants(GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, 0.0)
    slow, fast = time_constants(GM, C_LOAD, C_INPUT, C_INT, C_SAMPLE, 1e-3)
    assert slow == pytest.approx(single, abs=0, rel=1e-5)
    assert 0 < fast < 1e-3 * single


@pytest.mark.parametrize("gm, c_load, r_switch", [
    (GM, C_LOAD, -100.0),
    (-GM, C_LOAD, R_SWITCH),
    (0.0, C_LOAD, 0.0),
    (math.nan, C_LOAD, 0.0),
    (GM, -2e-12, 0.0),
    (-GM, C_LOAD, 0.0),
])
def test_time_constants_refuse_garbled_inputs(gm, c_load, r_switch):
    with pytest.raises(ParameterError):
        time_constants(gm, c_load, C_INPUT, C_INT, C_SAMPLE, r_switch)


# SETTLING ERROR

HALF = dict(cs=1.6e-12, ci=6.4e-12, cp=0.5e-12, cl=2.2e-12)


def test_half_circuit_single_pole_with_the_kick_by_hand():
    """With no switch resistance and no current limit the output jumps through Ci the wrong way, to
    Ci/(Ci + CL) of the summing node's jump, and then settles with the one time constant of A.9."""
    cs, ci, cp, cl = HALF.values()
    gm, step, phase = 100e-6, 0.1, 100e-9
    plate = -step * ci / cs
    summing = cs * plate / (cs + cp + ci - ci ** 2 / (ci + cl))
    jump = ci / (ci + cl) * summing
    tau, _ = time_constants(gm, cl, cp, ci, cs, 0.0)
    expected = (1 - jump / step) * math.exp(-phase / tau)
    error = half_circuit_error([step], cs, ci, cp, cl, 0.0, gm, math.inf, phase, edge=1e-12)[0]
    assert jump < 0
    assert error == pytest.approx(expected, rel=2e-3)


def test_half_circuit_linear_error_is_the_same_share_of_every_step():
    errors = half_circuit_error([0.01, 0.1, 1.0], *HALF.values(), 3000.0, 300e-6, math.inf, 180e-9)
    assert errors == pytest.approx([errors[0]] * 3, rel=1e-9)
    assert 0 < errors[0] < 1e-2


def test_half_circuit_against_ngspice(tmp_path):
    """A second simulation: the same half circuit in ngspice, the pair as a square-law behavioural source."""
    cs, ci, cp, cl = HALF.values()
    r, gm, current, step, phase = 3000.0, 300e-6, 20e-6, 0.225, 180e-9
    overdrive = 2 * current / gm
    deck = f"""* half circuit of the integrating phase
VPLATE src 0 pwl(0 0 1n {-step * ci / cs})
RSW src a {r}
CS a x {cs}
CP x 0 {cp}
CI x out {ci}
CL out 0 {cl}
BPAIR 0 out i=-{current}*max(min(2*v(x)/{overdrive},1.41421356),-1.41421356)*sqrt(1-max(min(2*v(x)/{overdrive},1.41421356),-1.41421356)^2/4)
.ic v(a)=0 v(x)=0 v(out)=0
.tran 0.02n {phase} 0 0.02n uic
.control
run
let missing = ({step}-v(out)[length(v(out))-1])/{step}
print missing
.endc
.end
"""
    found = figures(run_deck(deck, tmp_path))
    ours = half_circuit_error([step], cs, ci, cp, cl, r, gm, current, phase)[0]
    assert 1e-3 < ours < 1e-1
    assert found["missing"][0] == pytest.approx(ours, rel=0.02)


def test_half_circuit_current_limit_costs_time():
    args = (*HALF.values(), 3000.0, 300e-6)
    free = half_circuit_error([0.225], *args, math.inf, 180e-9)[0]
    wide = half_circuit_error([0.225], *args, 40e-6, 180e-9)[0]
    narrow = half_circuit_error([0.225], *args, 15e-6, 180e-9)[0]
    assert free < wide < narrow


@pytest.mark.parametrize("steps, gm, current, phase, edge", [
    ([-0.1], 1e-4, math.inf, 180e-9, 1e-9), ([math.nan], 1e-4, math.inf, 180e-9, 1e-9),
    ([0.1], 0.0, math.inf, 180e-9, 1e-9), ([0.1], 1e-4, 0.0, 180e-9, 1e-9),
    ([0.1], 1e-4, math.inf, 1e-9, 1e-9), ([0.1], 1e-4, math.inf, 180e-9, -1e-9),
])
def test_half_circuit_refuses_garbled_inputs(steps, gm, current, phase, edge):
    with pytest.raises(ParameterError):
        half_circuit_error(steps, *HALF.values(), 1e3, gm, current, phase, edge)


def test_settling_table_of_a_slew_rate_alone():
    steps, settled, linear = settling_table(Integrator(slew_v_per_s=2e6), 1e-12, 195e-9)
    assert not linear
    assert settled == pytest.approx(np.minimum(steps, 2e6 * 195e-9))


def test_settling_table_without_a_current_limit_is_one_share():
    model = Integrator(ci_f=6.4e-12, parasitic_f=0.5e-12,
                       settling=Settling(gm_s=300e-6, load_f=2.2e-12, switch_ohm=3000.0, phase_s=180e-9))
    steps, settled, linear = settling_table(model, 1.6e-12, 195e-9)
    assert linear and steps.size == 1
    assert 1 - settled[0] / steps[0] == pytest.approx(
        half_circuit_error([0.01], 1.6e-12, 6.4e-12, 0.5e-12, 2.2e-12, 3000.0, 300e-6, math.inf, 180e-9)[0], rel=1e-9)
    assert settling_table(Integrator(), 1e-12, 195e-9) is None


def test_settling_table_with_a_current_limit():
    model = Integrator(ci_f=6.4e-12, parasitic_f=0.5e-12, slew_v_per_s=5e6,
                       settling=Settling(gm_s=300e-6, load_f=2.2e-12, switch_ohm=3000.0, phase_s=180e-9))
    steps, settled, linear = settling_table(model, 1.6e-12, 195e-9)
    assert not linear and steps[0] == 0 and settled[0] == 0
    real = (steps > 0) & (steps <= 0.3)      # the steps a loop of this swing can make
    missing = 1 - settled[real] / steps[real]
    assert missing[-1] > 10 * missing[0]     # large steps slew
    assert np.all(np.diff(settled[steps <= 0.3]) > 0)


# HARMONIC DISTORTION

def harmonic_ratios(coefficients, amplitude):
    """HD2 to HD5 of V + a0 V^2 + a1 V^3 + a2 V^4 + a3 V^5 driven by a coherent sine."""
    n_points, cycles = 4096, 31
    sine = amplitude * np.sin(2 * np.pi * cycles * np.arange(n_points) / n_points + 0.4)
    distorted = sine + sum(a * sine ** (power + 2) for power, a in enumerate(coefficients))
    spectrum = power_spectrum(distorted)
    power = [spectrum[order * cycles - 3:order * cycles + 4].sum() for order in range(1, 6)]
    return [math.sqrt(p / power[0]) for p in power[1:]]


def test_distortion_coefficients_by_hand():
    assert distortion_coefficients(0.01, 0.02, 0.03, 0.04, 0.5) == pytest.approx((0.04, 0.32, 1.92, 10.24),
                                                                                abs=0, rel=1e-12)
    assert distortion_coefficients(0.01, 0.0, 0.0, 0.0, 0.5)[2:] == (0.0, 0.0)


@pytest.mark.parametrize("order", [2, 3, 4, 5])
def test_distortion_coefficients_give_back_each_harmonic(order):
    amplitude, ratio = 0.5, 1e-4
    wanted = [ratio if k == order else 0.0 for k in range(2, 6)]
    measured = harmonic_ratios(distortion_coefficients(*wanted, amplitude), amplitude)
    assert measured[order - 2] == pytest.approx(ratio, abs=0, rel=0.01)


@pytest.mark.parametrize("amplitude, hd2", [
    (0.0, 0.01), (-0.5, 0.01), (math.nan, 0.01),
    (math.inf, 0.01),
    (0.5, math.nan),
])
def test_distortion_coefficients_refuse_garbled_inputs(amplitude, hd2):
    with pytest.raises(ParameterError):
        distortion_coefficients(hd2, 0.0, 0.0, 0.0, amplitude)


def test_distortion_takes_a_tiny_amplitude():
    assert distortion_coefficients(1e-6, 0.0, 0.0, 0.0, 1e-9)[0] == pytest.approx(2e3, abs=0, rel=1e-12)


# CHARGE INJECTION

def two_capacitor_circuit(switch, c_sample, c_int):
    """Change of the C_int node when the gate ramps down, both nodes starting at the same voltage."""
    beta = switch.width_m / switch.length_m * switch.mobility_m2_per_vs * switch.cox_f_per_m2
    slope = 0.8 * switch.gate_on_v / switch.fall_s
    channel = switch.width_m * switch.length_m * switch.cox_f_per_m2
    off = (switch.gate_on_v - switch.threshold_v) / slope
    injected = slope * channel / 2  # A, leaving each node

    def currents(t, v):
        through = beta * (switch.gate_on_v - slope * t - switch.threshold_v) * (v[0] - v[1])
        return [(-injected - through) / c_sample, (-injected + through) / c_int]

    result = solve_ivp(currents, (0.0, off), [0.0, 0.0], method="Radau", rtol=1e-10, atol=1e-13)
    assert result.success
    return result.y[1, -1]


@pytest.mark.parametrize("c_sample, c_int", [(0.30e-12, 0.32e-12), (30e-12, 0.32e-12)])
def test_charge_injection_matches_the_two_capacitor_circuit(c_sample, c_int):
    switch = build(Switch)
    error = charge_injection(switch, c_sample, c_int)
    assert error < 0
    assert error == pytest.approx(two_capacitor_circuit(switch, c_sample, c_int), abs=0, rel=0.01)


def test_slower_gate_injects_less_onto_a_small_c_int():
    fast = charge_injection(build(Switch, fall_s=1e-9), 30e-12, 0.32e-12)
    slow = charge_injection(build(Switch, fall_s=10e-9), 30e-12, 0.32e-12)
    assert fast < slow < 0


@pytest.mark.parametrize("c_sample, c_int", [
    (0.0, 0.32e-12),
    (-0.30e-12, 0.32e-12),
    (0.30e-12, 0.0),
    (0.30e-12, -0.32e-12),
    (0.30e-12, math.nan),
    (math.inf, 0.32e-12),
])
def test_charge_injection_refuses_garbled_capacitors(c_sample, c_int):
    with pytest.raises(ParameterError):
        charge_injection(build(Switch), c_sample, c_int)


# NOISE SPECTRUM

WHITE, CORNER = 1e-16, 1e4


def test_white_and_flicker_densities():
    assert NoiseSpectrum.white(WHITE).density([1.0, 1e3, 1e8]) == pytest.approx([WHITE] * 3, abs=0, rel=1e-12)

    spectrum = NoiseSpectrum.flicker(WHITE, CORNER)
    grid = np.asarray(spectrum.frequencies_hz)[[0, 20, 40, 80]]
    assert spectrum.density(grid) == pytest.approx(WHITE * (1 + CORNER / grid), abs=0, rel=1e-12)
    between = np.array([3.7, 1234.5, 9876.0, 5e6])
    assert spectrum.density(between) == pytest.approx(WHITE * (1 + CORNER / between), abs=0, rel=5e-3)


@pytest.mark.parametrize("low, high", [(10.0, 1e5), (100.0, 2e4), (1.0, 1e9)])
def test_in_band_rms_against_the_integral(low, high):
    integral = WHITE * (high - low) + WHITE * CORNER * math.log(high / low)
    flicker = NoiseSpectrum.flicker(WHITE, CORNER).in_band_rms(low, high) ** 2
    assert flicker == pytest.approx(integral, abs=0, rel=5e-3)
    white = NoiseSpectrum.white(WHITE).in_band_rms(low, high) ** 2
    assert white == pytest.approx(WHITE * (high - low), abs=0, rel=1e-9)


@pytest.mark.parametrize("frequencies, densities", [
    ((1.0, 10.0), (1e-16,)),
    ((), ()),
    ((10.0, 1.0), (1e-16, 1e-16)),
    ((1.0, 1.0), (1e-16, 1e-16)),
    ((0.0, 1.0), (1e-16, 1e-16)),
    ((-1.0, 1.0), (1e-16, 1e-16)),
    ((1.0, 10.0), (1e-16, -TINY)),
    ((1.0, 10.0), (1e-16, math.nan)),
    ((1.0, math.inf), (1e-16, 1e-16)),
    (((1.0, 10.0),), ((1e-16, 1e-16),)),
])
def test_noise_spectrum_refuses_garbled_tables(frequencies, densities):
    with pytest.raises(ParameterError):
        NoiseSpectrum(frequencies, densities)


def test_noise_spectrum_edges_accepted():
    assert NoiseSpectrum((TINY, 1.0), (0.0, 1e-16)).density([1.0]) == pytest.approx([1e-16], abs=0, rel=1e-12)
    with pytest.raises(ParameterError):
        NoiseSpectrum.white(-1e-16)


@pytest.mark.parametrize("low, high", [
    (1e3, 1e3),
    (1e4, 1e3),
    (math.nan, 1e3),
])
def test_in_band_rms_refuses_garbled_bands(low, high):
    with pytest.raises(ParameterError):
        NoiseSpectrum.white(WHITE).in_band_rms(low, high)


# NOISE SYNTHESIS

FS, N_POINTS, RECORDS = 2.56e6, 2 ** 16, 32


def averaged_density(spectrum):
    power = np.zeros(N_POINTS // 2 + 1)
    variance = 0.0
    for seed in range(RECORDS):
        record = shaped_noise(spectrum, FS, N_POINTS, np.random.default_rng(seed))
        assert abs(record.mean()) < 1e-12 * record.std()
        power += power_spectrum(record)
        variance += record.var()
    return power / RECORDS / (FS / N_POINTS), variance / RECORDS


def band_means(spectrum, measured, low, high):
    frequencies = np.arange(N_POINTS // 2 + 1) * FS / N_POINTS
    band = (frequencies >= low) & (frequencies <= high)
    return measured[band].mean(), spectrum.density(frequencies[band]).mean()


def test_shaped_noise_white():
    spectrum = NoiseSpectrum.white(WHITE)
    measured, variance = averaged_density(spectrum)
    assert variance == pytest.approx(WHITE * FS / 2, abs=0, rel=0.02)
    for low, high in ((1e3, 4e3), (200e3, 1e6)):
        found, wanted = band_means(spectrum, measured, low, high)
        assert found == pytest.approx(wanted, abs=0, rel=0.1)


def test_shaped_noise_flicker():
    spectrum = NoiseSpectrum.flicker(WHITE, 2e4)
    measured, _ = averaged_density(spectrum)
    low_found, low_wanted = band_means(spectrum, measured, 1e3, 4e3)
    high_found, high_wanted = band_means(spectrum, measured, 200e3, 1e6)
    assert low_wanted > 5 * high_wanted
    assert low_found == pytest.approx(low_wanted, abs=0, rel=0.1)
    assert high_found == pytest.approx(high_wanted, abs=0, rel=0.1)


@pytest.mark.parametrize("spectrum, fs", [
    (NoiseSpectrum.white(WHITE), 0.0),
    (NoiseSpectrum.white(WHITE), math.nan),
    (WHITE, FS),
])
def test_shaped_noise_refuses_garbled_inputs(spectrum, fs):
    with pytest.raises(ParameterError):
        shaped_noise(spectrum, fs, 1024, np.random.default_rng(1))


def test_flicker_in_band_meets_its_rms():
    spectrum = NoiseSpectrum.flicker_in_band(12e-6, 2e4, 1e4)
    assert spectrum.in_band_rms(10.0, 1e4) == pytest.approx(12e-6, abs=0, rel=1e-9)
    # the shape is kept: density at 100 Hz over density at 1 MHz is (1 + 200) / (1 + 0.02)
    ratio = spectrum.density(np.array([100.0]))[0] / spectrum.density(np.array([1e6]))[0]
    assert ratio == pytest.approx(201 / 1.02, abs=0, rel=5e-3)


@pytest.mark.parametrize("rms", [-1e-6, math.nan, math.inf])
def test_flicker_in_band_refuses_garbled_rms(rms):
    with pytest.raises(ParameterError):
        NoiseSpectrum.flicker_in_band(rms, 2e4, 1e4)
