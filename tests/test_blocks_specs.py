import math

import numpy as np
import pytest
from scipy.integrate import trapezoid

from roctane.blocks import ota_noise, specs
from roctane.loop.models import ParameterError, half_circuit_error, leak, sharing_error

BUDGET = specs.Budget(noise_below_peak_db=83.0, ktc_share=0.40, ota1_share=0.40, second_share=0.05,
                      jitter_share=0.05, gain_rise_db=0.1, first_ota_dc_gain_db=60.0, settling_error=1e-3,
                      phase_s=180e-9, edge_s=1e-9, delay_s=2e-9, swing_margin=0.2, gm_over_id=15.0, switch_share=0.25,
                      loop_tolerance_db=1.0, sampled_fraction=0.5)


# NOISE BUDGET

def test_noise_budget_by_hand():
    # 0.9 V peak at -4 dBFS: 0.9^2 / 2 * 10^-0.4 = 0.161233 V^2
    budget = specs.noise_budget(0.9, -4.0, 84.92, BUDGET)
    assert budget.peak_input_v2 == pytest.approx(0.161233, rel=1e-5)
    assert budget.quantization_v2 == pytest.approx(5.1934e-10, rel=1e-4)
    assert budget.total_v2 == pytest.approx(8.0808e-10, rel=1e-4)
    assert budget.thermal_v2 == pytest.approx(2.8874e-10, rel=1e-3)
    assert budget.ktc_v2 == pytest.approx(0.40 * 2.8874e-10, rel=1e-3)
    assert budget.jitter_v2 == pytest.approx(0.05 * 2.8874e-10, rel=1e-3)


def test_quantization_that_fills_the_budget_is_refused():
    assert specs.noise_budget(0.9, -4.0, 83.01, BUDGET).thermal_v2 > 0
    with pytest.raises(specs.SpecError, match="fills the noise budget"):
        specs.noise_budget(0.9, -4.0, 83.0, BUDGET)
    with pytest.raises(specs.SpecError):
        specs.noise_budget(0.9, -4.0, 82.99, BUDGET)


@pytest.mark.parametrize("vref, level, sqnr", [(0.0, -4.0, 85.0), (0.9, math.nan, 85.0), (0.9, -4.0, -1.0),
                                               ("0.9", -4.0, 85.0)])
def test_noise_budget_refuses_garbled_figures(vref, level, sqnr):
    with pytest.raises(ParameterError):
        specs.noise_budget(vref, level, sqnr, BUDGET)


def test_second_stage_factor_against_the_band_integral():
    osr, k1 = 128, 0.25
    band = np.linspace(0.0, math.pi / osr, 200001)
    referred = trapezoid(np.abs(1 - np.exp(-1j * band)) ** 2 / k1 ** 2, band) / math.pi
    own = 1 / osr
    assert specs.second_stage_factor(osr, k1) == pytest.approx(referred / own, rel=1e-3)
    assert specs.second_stage_factor(osr, k1) == pytest.approx(3.2128e-3, rel=1e-4)


def test_jitter_limit_inverts_the_in_band_jitter_noise():
    amplitude, tone, sigma = 0.5678, 1e4, 1.7e-9
    noise = (amplitude * 2 * math.pi * tone * sigma) ** 2 / (2 * 128)
    assert specs.jitter_limit(noise, amplitude, tone, 128) == pytest.approx(sigma, rel=1e-12)
    # four times the noise, twice the jitter
    assert specs.jitter_limit(4 * noise, amplitude, tone, 128) == pytest.approx(2 * sigma, rel=1e-12)


# DC GAIN

def test_gain_for_zero_shift_by_hand():
    # delta = (pi / 128) sqrt(0.6 (10^0.01 - 1)) = 2.9016e-3; A = 0.25 / delta - 1 - 0.25 - 0.078125
    gain = specs.gain_for_zero_shift(0.1, 128, 0.25, 0.078125)
    assert gain == pytest.approx(84.83, rel=1e-3)
    assert 20 * math.log10(gain) == pytest.approx(38.57, abs=0.01)


def test_gain_for_zero_shift_against_the_leaky_ntf():
    """The pole that leak() gives at that gain raises the exact band integral of the NTF by a little less than
    the allowed rise, because the closed form takes |1 - p z^-1|^2 as w^2 + delta^2 where it is nearer
    p w^2 + delta^2. A factor of 2 in delta would give four times the rise."""
    osr, branch, parasitic = 128, 0.25, 0.078125
    for rise_db in (0.1, 1.0):
        gain = specs.gain_for_zero_shift(rise_db, osr, branch, parasitic)
        pole, _ = leak(gain, branch, parasitic)
        band = np.linspace(0.0, math.pi / osr, 20001)
        z = np.exp(-1j * band)
        ideal = trapezoid(np.abs(1 - z) ** 4, band)
        leaky = trapezoid(np.abs(1 - z) ** 2 * np.abs(1 - pole * z) ** 2, band)
        assert 0.85 * rise_db < 10 * math.log10(leaky / ideal) <= rise_db


# SETTLING

INT1 = dict(cs_f=1.6e-12, ci_f=6.4e-12, parasitic_f=0.5e-12, load_f=2.2e-12)


def test_settle_against_one_pole_with_the_kick_by_hand():
    """No switch resistance and no current limit: one pole C_eff / (beta gm), and the output starts from the
    kick through Ci, -Ci^2 / det of the step, so gm = C_eff / (beta T) ln((1 + Ci^2/det) / error)."""
    cs, ci, cp, cl = INT1.values()
    step, phase, error = 0.225, 180e-9, 1e-3
    beta = ci / (ci + cs + cp)
    load = cl + ci * (cs + cp) / (ci + cs + cp)
    det = (cs + cp + ci) * (ci + cl) - ci ** 2
    gm = load / (beta * phase) * math.log((1 + ci ** 2 / det) / error)
    result = specs.settle(step, *INT1.values(), phase, error, gm_over_id=1e-6, switch_share=1e-9, edge_s=1e-12)
    assert result.gm_s == pytest.approx(gm, rel=2e-3)
    assert result.beta == pytest.approx(beta)
    assert result.load_effective_f == pytest.approx(load)


def test_settle_relations_by_hand():
    result = specs.settle(0.225, *INT1.values(), 180e-9, 1e-3, 15.0, 0.25, 1e-9)
    assert result.tau_s == pytest.approx(result.load_effective_f / (result.beta * result.gm_s), rel=1e-9)
    assert result.tail_a == pytest.approx(2 * result.gm_s / 15.0, rel=1e-9)
    assert result.slew_v_per_s == pytest.approx(result.gm_s / 15.0 / result.load_effective_f, rel=1e-9)
    assert result.gbw_hz == pytest.approx(result.gm_s / (2 * math.pi * result.load_effective_f), rel=1e-9)
    assert result.switch_ohm == pytest.approx(0.25 * result.tau_s / 1.6e-12, rel=1e-9)


def test_settle_finds_the_least_gm():
    result = specs.settle(0.225, *INT1.values(), 180e-9, 1e-3, 15.0, 0.25, 1e-9)
    assert result.error <= 1e-3
    less = 0.99 * result.gm_s
    tau = result.load_effective_f / (result.beta * less)
    missing = half_circuit_error([0.225], *INT1.values(), 0.25 * tau / 1.6e-12, less, less / 15.0, 180e-9, 1e-9)
    assert missing[0] > 1e-3


def test_settle_counts_the_kick_through_ci():
    """Design review of step two, finding S1: slewing and both exponentials of 3.19 gave 230 uS for the first
    integrator, where the half circuit misses 0.1 % by far."""
    assert half_circuit_error([0.225], *INT1.values(), 3406.0, 230.3e-6, 230.3e-6 / 15, 180e-9)[0] > 1e-2
    assert specs.settle(0.225, *INT1.values(), 180e-9, 1e-3, 15.0, 0.25, 1e-9).gm_s > 300e-6


def test_settle_refuses_a_step_no_gm_can_settle(monkeypatch):
    monkeypatch.setattr(specs, "half_circuit_error", lambda *args, **kwargs: [0.5])
    with pytest.raises(specs.SpecError, match="settles"):
        specs.settle(0.225, *INT1.values(), 180e-9, 1e-3, 15.0, 0.25, 1e-9)


def test_sampling_error_and_switches_by_hand():
    # (80 - 1.76) / 6.02 = 12.997 bits, half an LSB 2^-13.997
    assert specs.sampling_error(80.0) == pytest.approx(6.1176e-5, rel=1e-4)
    assert specs.sampling_switch_ohm(1.6e-12, 180e-9, 6.1176e-5) == pytest.approx(11596, rel=1e-3)


def test_kick_by_hand():
    # 1.05 V x 1.6 / (1.6 + 0.5 + 6.4 x 2.2 / 8.6)
    assert specs.kick_v(1.05, 1.6e-12, 6.4e-12, 0.5e-12, 2.2e-12) == pytest.approx(0.44954, rel=1e-4)
    assert specs.kick_v(1.05, 1.6e-12, 6.4e-12, 0.5e-12, 0.0) == pytest.approx(1.05 * 1.6 / 2.1, rel=1e-9)


def test_wrong_way_move_by_hand():
    """A fast edge and no current limit: the output first jumps against the step by Ci^2 / det of it, the
    plate's move on Cs shared with Cp and Ci in series with CL, then passed on by Ci over Ci + CL."""
    cs, ci, cp, cl = 2e-12, 8e-12, 0.5e-12, 0.35e-12
    det = (cs + cp + ci) * (ci + cl) - ci ** 2
    # a plate move of 0.9 V on Cs is an output step of 0.225 V
    kick, excursion = specs.excursion(0.9, 0.23, cs, ci, cp, cl, 250e-6, math.inf, 180e-9, 1e-12)
    assert kick == pytest.approx(0.225 * ci ** 2 / det, rel=1e-2)
    assert excursion == pytest.approx(0.23 + kick, rel=1e-12)
    # a heavier load takes less of the kick
    heavier, _ = specs.excursion(0.9, 0.23, cs, ci, cp, 2.2e-12, 250e-6, math.inf, 180e-9, 1e-12)
    assert heavier == pytest.approx(0.225 * ci ** 2 / ((cs + cp + ci) * (ci + 2.2e-12) - ci ** 2), rel=1e-2)
    assert heavier < kick


def test_wrong_way_move_is_the_summing_kick_passed_on_by_ci():
    """The same plate move kicks the summing node by kick_v, and Ci passes Ci / (Ci + CL) of it to the output."""
    cs, ci, cp, cl = 2e-12, 8e-12, 0.5e-12, 0.352e-12
    kick, _ = specs.excursion(1.05, 0.23, cs, ci, cp, cl, 256.6e-6, 256.6e-6 / 15, 180e-9, 1e-9)
    assert kick == pytest.approx(specs.kick_v(1.05, cs, ci, cp, cl) * ci / (ci + cl), rel=3e-2)


SHARING = dict(ci=8e-12, cp=0.5e-12, cl=0.4e-12)


def test_sharing_against_one_rc_by_hand():
    """An OTA far faster than the switch: Cs charges as one RC, exp(-T / R Cs)."""
    error = sharing_error(0.2, 0.5e-12, 20e3, *SHARING.values(), 50e-3, math.inf, 50e-9)
    assert error == pytest.approx(math.exp(-5.0), rel=2e-2)


def test_sharing_against_the_linear_network():
    """Without a current limit the network is linear; its matrix exponential gives the same end value."""
    from scipy.linalg import expm
    ci, cp, cl = SHARING.values()
    cs, r, gm, phase = 0.5e-12, 30e3, 250e-6, 180e-9
    inverse = np.linalg.inv(np.array([[cp + ci, -ci], [-ci, cl + ci]]))
    # states: summing node, output, Cs; the pair pulls -gm v_s into the output
    drive = np.array([[0.0, 0.0, 0.0], [-gm, -1 / r, 1 / r]])
    rates = np.vstack([inverse @ drive, [0.0, 1 / (r * cs), -1 / (r * cs)]])
    end = expm(rates * phase) @ np.array([0.0, 0.2, 0.0])
    expected = (0.2 - end[2]) / 0.2
    assert sharing_error(0.2, cs, r, ci, cp, cl, gm, math.inf, phase) == pytest.approx(expected, rel=1e-3)


def test_sharing_slews_with_a_small_current():
    free = sharing_error(0.3, 0.5e-12, 30e3, *SHARING.values(), 250e-6, math.inf, 180e-9)
    held = sharing_error(0.3, 0.5e-12, 30e3, *SHARING.values(), 250e-6, 0.5e-6, 180e-9)
    assert held > 10 * free


def test_sharing_finds_the_largest_switch():
    error = 6.1e-5
    found = specs.sharing(0.278, 0.5e-12, *SHARING.values(), 250e-6, 250e-6 / 15, 180e-9, error)
    assert found.switch_ohm < found.single_ohm and found.error_at_single > error
    ci, cp, cl = SHARING.values()
    assert sharing_error(0.278, 0.5e-12, 0.995 * found.switch_ohm, ci, cp, cl, 250e-6, 250e-6 / 15, 180e-9) <= error
    assert sharing_error(0.278, 0.5e-12, 1.005 * found.switch_ohm, ci, cp, cl, 250e-6, 250e-6 / 15, 180e-9) > error


def test_sharing_nears_the_single_rc_limit_behind_a_fast_ota():
    found = specs.sharing(0.278, 0.5e-12, *SHARING.values(), 4e-3, 1e-3, 180e-9, 6.1e-5)
    assert found.single_ohm * 0.98 < found.switch_ohm <= found.single_ohm


def test_sharing_refuses_an_ota_that_cannot_hold():
    with pytest.raises(specs.SpecError, match="cannot settle"):
        specs.sharing(0.278, 0.5e-12, *SHARING.values(), 1e-6, 1e-7, 180e-9, 6.1e-5)


@pytest.mark.parametrize("change", [dict(output_v=0.0), dict(cs_next=-1e-12), dict(r_switch=0.0),
                                    dict(gm=math.nan), dict(phase="180e-9")])
def test_sharing_refuses_garbled_figures(change):
    arguments = dict(output_v=0.2, cs_next=0.5e-12, r_switch=30e3, ci=8e-12, cp=0.5e-12, cl=0.4e-12, gm=250e-6,
                     current=1e-5, phase=180e-9)
    arguments.update(change)
    with pytest.raises(ParameterError):
        sharing_error(**arguments)


# SAMPLED OTA NOISE

def test_pair_density_by_hand():
    # 16 kT / (3 gm) at 125 C and 256 uS: 10.7 nV/rtHz
    density = ota_noise.pair_density_v2_hz(256e-6, 398.15)
    assert math.sqrt(density) == pytest.approx(10.70e-9, rel=2e-3)
    assert ota_noise.white_density_v2_hz(6.7, 256e-6, 398.15) == pytest.approx(6.7 * density, rel=1e-12)


def test_summing_node_noise_by_hand():
    """27.7 nV/rtHz through beta gm / (4 C_eff) = 0.7529 x 256 uS / (4 x 3.781 pF) = 12.74 MHz is 98.9 uV
    rms; over an OSR of 128 it is 8.74 uV in band."""
    density = (27.7e-9) ** 2
    assert ota_noise.noise_bandwidth_hz(256e-6, 0.7529, 3.781e-12) == pytest.approx(12.744e6, rel=1e-3)
    summing = ota_noise.summing_node_v2(density, 256e-6, 0.7529, 3.781e-12)
    assert math.sqrt(summing) == pytest.approx(98.89e-6, rel=1e-3)
    assert math.sqrt(ota_noise.in_band_v2(summing, 128)) == pytest.approx(8.741e-6, rel=1e-3)


def test_sampled_noise_is_four_thirds_n_kt_beta_over_c_eff():
    kt = 1.380649e-23 * 398.15
    sampled = ota_noise.sampled_v2(2.5, 256e-6, 398.15, 0.762, 2.26e-12)
    assert sampled == pytest.approx(4 / 3 * 2.5 * kt * 0.762 / 2.26e-12, rel=1e-12)
    # gm drops out
    assert ota_noise.sampled_v2(2.5, 100e-6, 398.15, 0.762, 2.26e-12) == pytest.approx(sampled)


def test_held_bandwidth_by_hand():
    """With the switches as shorts it is the one pole, beta gm / (4 C_eff). With switches, A.9's first-order
    term gains Ci gm R Cs."""
    gm, cs, ci, cp, cl, r = 256.6e-6, 2e-12, 8e-12, 0.5e-12, 0.352e-12, 1443.0
    beta, load = ci / (ci + cs + cp), cl + ci * (cs + cp) / (ci + cs + cp)
    shorted = ota_noise.held_bandwidth_hz(gm, cs, ci, cp, cl, 0.0)
    assert shorted == pytest.approx(ota_noise.noise_bandwidth_hz(gm, beta, load), rel=1e-12)
    assert shorted == pytest.approx(21.64e6, rel=1e-3)
    tau = load / (beta * gm)
    assert ota_noise.held_bandwidth_hz(gm, cs, ci, cp, cl, r) == pytest.approx(1 / (4 * (tau + r * cs)), rel=1e-12)
    assert ota_noise.held_v2(7.89e-16, gm, cs, ci, cp, cl, r) < ota_noise.summing_node_v2(7.89e-16, gm, beta, load)


def test_noise_factor_inverts_the_sampled_noise():
    limit = 5e-11
    factor = ota_noise.noise_factor_for(limit, 398.15, 0.762, 2.26e-12, 128)
    back = ota_noise.in_band_v2(ota_noise.sampled_v2(factor, 1e-4, 398.15, 0.762, 2.26e-12), 128)
    assert back == pytest.approx(limit, rel=1e-12)
    # a lighter load lets less through
    assert ota_noise.noise_factor_for(limit, 398.15, 0.762, 1.9e-12, 128) < factor


@pytest.mark.parametrize("function, arguments", [
    (ota_noise.noise_bandwidth_hz, (256e-6, 1.2, 3e-12)),
    (ota_noise.noise_bandwidth_hz, (256e-6, 0.75, 0.0)),
    (ota_noise.summing_node_v2, (math.nan, 256e-6, 0.75, 3e-12)),
    (ota_noise.pair_density_v2_hz, (-1e-4, 398.15)),
    (ota_noise.in_band_v2, (1e-8, 0)),
    (ota_noise.held_v2, (7.89e-16, 256e-6, 2e-12, 8e-12, 0.5e-12, 0.35e-12, -1.0)),
    (ota_noise.held_bandwidth_hz, (256e-6, 0.0, 8e-12, 0.5e-12, 0.35e-12, 1e3)),
    (ota_noise.noise_factor_for, (0.0, 398.15, 0.75, 3e-12, 128)),
])
def test_sampled_noise_refuses_garbled_figures(function, arguments):
    with pytest.raises(ValueError):
        function(*arguments)


# TIMING

def test_timing_by_hand():
    # 195.3125 ns less the 180 ns phase, the 2 ns delay and a 1 ns edge
    timing = specs.timing(2.56e6, 180e-9, 1e-9, 2e-9)
    assert timing.gap_s == pytest.approx(12.3125e-9, rel=1e-9)
    # the gap and the delay to phi2d, less one edge
    assert timing.decision_s == pytest.approx(13.3125e-9, rel=1e-9)


def test_a_phase_that_leaves_no_gap_is_refused():
    assert specs.timing(2.56e6, 191.3e-9, 1e-9, 2e-9).gap_s > 1e-9
    with pytest.raises(specs.SpecError, match="no non-overlap gap"):
        specs.timing(2.56e6, 191.4e-9, 1e-9, 2e-9)


# BUDGET AND COMMON-MODE TABLES

class FakeTarget:
    fs_hz = 2.56e6
    supply_v = (1.62, 1.98)

    def __init__(self, budget=None, common_mode=None):
        self.extra = {}
        if budget is not None:
            self.extra["budget"] = budget
        if common_mode is not None:
            self.extra["common_mode"] = common_mode


TABLE = {"noise_below_peak_db": 83.0, "ktc_share": 0.4, "ota1_share": 0.4, "second_share": 0.05,
         "jitter_share": 0.05, "gain_rise_db": 0.1, "first_ota_dc_gain_db": 60.0, "settling_error": 1e-3,
         "phase_s": 180e-9, "edge_s": 1e-9, "delay_s": 2e-9, "swing_margin": 0.2, "gm_over_id": 15.0, "switch_share": 0.25,
         "loop_tolerance_db": 1.0, "sampled_fraction": 0.5}


def test_budget_reads_the_table():
    assert specs.budget_of(FakeTarget(TABLE)) == BUDGET


@pytest.mark.parametrize("key", sorted(TABLE))
def test_budget_names_a_missing_field(key):
    table = {name: value for name, value in TABLE.items() if name != key}
    with pytest.raises(ValueError, match=f"budget.{key} is missing"):
        specs.budget_of(FakeTarget(table))


@pytest.mark.parametrize("key, value, named", [
    ("ktc_share", 1.5, "budget.ktc_share"), ("ota1_share", "0.4", "budget.ota1_share"),
    ("settling_error", 0.0, "budget.settling_error"), ("phase_s", 200e-9, "budget.phase_s"),
    ("ktc_share", 0.0, "budget.ktc_share"), ("jitter_share", 0.2, "noise shares add up"),
    ("unknown", 1.0, "budget.unknown is not a known field"),
])
def test_budget_names_a_garbled_field(key, value, named):
    with pytest.raises(ValueError, match=named):
        specs.budget_of(FakeTarget(dict(TABLE, **{key: value})))


@pytest.mark.parametrize("value, fails", [(1e-6, False), (0.999999, False), (0.0, True), (1.0, True), (-0.1, True)])
def test_sampled_fraction_just_inside_and_just_past_its_ends(value, fails):
    if fails:
        with pytest.raises(ValueError, match="budget.sampled_fraction"):
            specs.budget_of(FakeTarget(dict(TABLE, sampled_fraction=value)))
    else:
        assert specs.budget_of(FakeTarget(dict(TABLE, sampled_fraction=value))).sampled_fraction == value


def test_shares_just_inside_and_just_past_one():
    assert specs.budget_of(FakeTarget(dict(TABLE, jitter_share=0.15))).jitter_share == 0.15
    with pytest.raises(ValueError, match="add up"):
        specs.budget_of(FakeTarget(dict(TABLE, jitter_share=0.1501)))


def test_budget_table_missing():
    with pytest.raises(ValueError, match="budget is missing"):
        specs.budget_of(FakeTarget())


def test_common_mode_table():
    table = {"input_v": [0.75, 1.0], "ota_input_v": 0.45, "output_v": 0.9}
    assert specs.common_mode_of(FakeTarget(common_mode=table)) == specs.CommonMode((0.75, 1.0), 0.45, 0.9)
    for key in table:
        with pytest.raises(ValueError, match=f"common_mode.{key}"):
            specs.common_mode_of(FakeTarget(common_mode={k: v for k, v in table.items() if k != key}))
    with pytest.raises(ValueError, match="least, greatest"):
        specs.common_mode_of(FakeTarget(common_mode=dict(table, input_v=[1.0, 0.75])))
    with pytest.raises(ValueError, match="common_mode.output_v"):
        specs.common_mode_of(FakeTarget(common_mode=dict(table, output_v=1.7)))
