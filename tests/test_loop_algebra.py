import math

import numpy as np
import pytest

from roctane.loop import algebra
from roctane.loop.algebra import (NOISE_FLOOR, PAPER_COEFFICIENTS, THESIS_K, THESIS_POLES, THESIS_ZEROS,
                                  ZERO_TOLERANCE, Transfer, comparison_table, ideal_snr_db,
                                  interpolative_coefficients, ntf, paper_denominator, printed_shaped_snr_db,
                                  shaped_snr_db, stf, zero_miss)
from roctane.loop.topology import (TopologyError, cascade, feedforward2, feedforward3, interpolative3,
                                   quantizer_only, traditional3)

FS = 1e6
SWEEP = np.linspace(0, FS / 2, 41)
OTHER_COEFFICIENTS = {"a1": 0.6, "a2": 0.45, "a3": 0.8, "a4": 1.7, "b2": 2.3, "b3": 1.9}


def _difference(order):
    return np.polynomial.polynomial.polypow([1.0, -1.0], order)


def _paper(coefficients):
    return paper_denominator(**{name: value for name, value in coefficients.items() if name != "b1"})


def _unit_pair(angle, radius=1.0):
    return radius * np.exp(1j * angle), radius * np.exp(-1j * angle)


# FEEDFORWARD PAPER

def test_feedforward3_denominator_is_equation_4():
    loop = ntf(feedforward3(**PAPER_COEFFICIENTS))
    assert np.allclose(loop.denominator, _paper(PAPER_COEFFICIENTS), rtol=0, atol=1e-9)
    assert np.allclose(loop.numerator, _difference(3), rtol=0, atol=1e-9)


def test_feedforward3_denominator_is_equation_4_at_other_coefficients():
    loop = ntf(feedforward3(b1=1.0, **OTHER_COEFFICIENTS))
    expected = _paper(OTHER_COEFFICIENTS)
    assert np.allclose(loop.denominator, expected, rtol=0, atol=1e-9)
    assert not np.allclose(expected, _paper(PAPER_COEFFICIENTS), rtol=0, atol=1e-3)


def test_feedforward3_zeros_at_one():
    zeros = ntf(feedforward3(**PAPER_COEFFICIENTS)).zeros()
    assert zeros.size == 3
    assert np.all(np.abs(zeros - 1) < 1e-4)


def test_feedforward3_stf_is_one_with_b1_one():
    signal = stf(feedforward3(**PAPER_COEFFICIENTS))
    assert np.allclose(signal.numerator, signal.denominator, rtol=0, atol=1e-9)
    assert np.allclose(signal.magnitude(SWEEP, FS), 1.0, rtol=0, atol=1e-9)


def test_feedforward3_stf_not_one_with_b1_below_one():
    coefficients = dict(PAPER_COEFFICIENTS, b1=0.9)
    signal = stf(feedforward3(**coefficients))
    # STF = (b1 + H) / (1 + H), so the numerator is D(z) - (1 - b1)(1 - z^-1)^3
    expected = _paper(coefficients) - 0.1 * _difference(3)
    assert np.allclose(signal.numerator, expected, rtol=0, atol=1e-9)
    assert abs(signal.magnitude(FS / 4, FS) - 1) > 0.01


def test_feedforward3_ntf_does_not_depend_on_b1():
    reference = ntf(feedforward3(**PAPER_COEFFICIENTS))
    other = ntf(feedforward3(**dict(PAPER_COEFFICIENTS, b1=0.9)))
    assert np.allclose(other.numerator, reference.numerator, rtol=0, atol=1e-12)
    assert np.allclose(other.denominator, reference.denominator, rtol=0, atol=1e-12)


def test_paper_denominator_rejects_nan():
    with pytest.raises(ValueError, match="b3"):
        paper_denominator(1, 0.7499, 1, 1, 1.6374, float("nan"))


# OTHER LOOPS

@pytest.mark.parametrize("gains", [(0.5, 0.5), (0.25, 0.25)])
def test_feedforward2_is_second_order_difference(gains):
    loop = feedforward2(*gains)
    assert np.allclose(ntf(loop).numerator, _difference(2), rtol=0, atol=1e-9)
    assert ntf(loop).denominator == (1.0,)
    assert stf(loop).numerator == (1.0,)
    assert stf(loop).denominator == (1.0,)


def test_traditional3():
    loop = traditional3()
    assert np.allclose(ntf(loop).numerator, _difference(3), rtol=0, atol=1e-9)
    assert ntf(loop).denominator == (1.0,)
    assert np.allclose(stf(loop).numerator, [0, 0, 0, 1], rtol=0, atol=1e-9)
    assert stf(loop).denominator == (1.0,)
    assert np.allclose(stf(loop).poles(), 0)


@pytest.mark.parametrize("order", [1, 2])
def test_cascade(order):
    loop = cascade(order, 2)
    assert np.allclose(ntf(loop).numerator, _difference(order), rtol=0, atol=1e-9)
    assert ntf(loop).denominator == (1.0,)
    assert np.allclose(stf(loop).numerator, np.eye(order + 1)[order], rtol=0, atol=1e-9)
    assert stf(loop).denominator == (1.0,)


def test_quantizer_only_is_unity():
    loop = quantizer_only(4)
    assert ntf(loop) == Transfer((1.0,), (1.0,))
    assert stf(loop) == Transfer((1.0,), (1.0,))


def test_trim_keeps_a_coefficient_just_above_the_noise_floor():
    # the z^-3 term of D(z) is b3 - b2 - 1 here; the largest coefficient of the NTF is 3
    limit = NOISE_FLOOR * 3
    kept = ntf(feedforward3(b3=PAPER_COEFFICIENTS["b2"] + 1 + 1.1 * limit))
    dropped = ntf(feedforward3(b3=PAPER_COEFFICIENTS["b2"] + 1 + 0.9 * limit))
    assert len(kept.denominator) == 4
    assert kept.denominator[3] == pytest.approx(1.1 * limit, rel=1e-2)
    assert len(dropped.denominator) == 3


def test_ntf_needs_a_topology():
    with pytest.raises(TypeError):
        ntf("feedforward3")


# TRANSFER

def test_transfer_poles_and_zeros_in_z():
    # z^-2 / (1 - 0.5 z^-1) = 1 / (z^2 - 0.5 z)
    delay = Transfer((0.0, 0.0, 1.0), (1.0, -0.5))
    assert delay.zeros().size == 0
    assert sorted(delay.poles().real) == pytest.approx([0.0, 0.5])
    assert delay.magnitude(0.0, FS) == pytest.approx(2.0)


@pytest.mark.parametrize("numerator, denominator", [((), (1.0,)), ((1.0,), ()), ((1.0,), (0.0, 1.0)),
                                                    ((float("nan"),), (1.0,)), ((1.0,), (1.0, float("inf")))])
def test_transfer_rejects_garbled_coefficients(numerator, denominator):
    with pytest.raises(ValueError):
        Transfer(numerator, denominator)


@pytest.mark.parametrize("f_hz, fs_hz", [(1e3, 0.0), (1e3, -1e6), (1e3, float("nan")), (float("nan"), 1e6),
                                         ([1e3, float("inf")], 1e6)])
def test_magnitude_rejects_garbled_frequencies(f_hz, fs_hz):
    with pytest.raises(ValueError):
        Transfer((1.0, -1.0), (1.0,)).magnitude(f_hz, fs_hz)


# INTERPOLATIVE LOOP

def test_interpolative_ntf_reproduces_hd_with_zeros_on_the_unit_circle():
    zeros = (1.0, *_unit_pair(0.05))
    poles = (0.2, 0.1 + 0.6j, 0.1 - 0.6j)
    k = (0.9, 0.8, 1.1)
    a0, a1, a2, b0 = interpolative_coefficients(zeros, poles, k)
    loop = ntf(interpolative3(k=k, a=(a0, a1, a2), b0=b0))
    assert np.allclose(loop.numerator, np.poly(zeros).real, rtol=0, atol=1e-9)
    assert np.allclose(loop.denominator, np.poly(poles).real, rtol=0, atol=1e-9)


def test_interpolative_ntf_with_the_thesis_zeros_and_poles():
    a0, a1, a2, b0 = interpolative_coefficients(THESIS_ZEROS, THESIS_POLES, THESIS_K)
    loop = ntf(interpolative3(k=THESIS_K, a=(a0, a1, a2), b0=b0))
    wanted = np.poly(THESIS_ZEROS).real
    assert np.allclose(loop.denominator, np.poly(THESIS_POLES).real, rtol=0, atol=1e-9)
    assert loop.numerator[2] == pytest.approx(wanted[2], abs=1e-9)
    # the (C.1) pair lies inside the unit circle; the loop's pair lies on it
    radius_miss = 1 - abs(THESIS_ZEROS[1]) ** 2
    miss = np.abs(np.array(loop.numerator) - wanted)
    assert miss[[1, 3]] == pytest.approx([radius_miss, radius_miss], rel=1e-6)
    assert zero_miss(THESIS_ZEROS) == pytest.approx(radius_miss, rel=1e-6)


def test_printed_sign_flips_a0_only():
    ours = interpolative_coefficients(THESIS_ZEROS, THESIS_POLES, THESIS_K)
    printed = interpolative_coefficients(THESIS_ZEROS, THESIS_POLES, THESIS_K, a0_sign=1)
    assert printed.a0 == pytest.approx(-ours.a0, rel=1e-12)
    assert printed[1:] == ours[1:]


def test_comparison_table_rows():
    rows = comparison_table()
    assert [row[0] for row in rows[:5]] == ["A0", "A1", "A2", "B0", "K0 K1 K2"]
    assert all(math.isfinite(ours) and math.isfinite(thesis) for _, ours, thesis in rows)


@pytest.mark.parametrize("factor, fails", [(1.1, True), (0.9, False)])
def test_zero_pair_off_the_unit_circle_just_past_the_tolerance(factor, fails):
    zeros = (1.0, *_unit_pair(0.05, math.sqrt(1 - factor * ZERO_TOLERANCE)))
    assert zero_miss(zeros) == pytest.approx(factor * ZERO_TOLERANCE, rel=1e-6)
    if fails:
        with pytest.raises(ValueError, match="cannot realise"):
            interpolative_coefficients(zeros, THESIS_POLES, THESIS_K)
    else:
        interpolative_coefficients(zeros, THESIS_POLES, THESIS_K)


@pytest.mark.parametrize("cosine, factor, fails", [
    (0.9, 1.1, True),     # z^0 misses by 1.1 tolerance, z^-2 by 0.88
    (0.9, 0.9, False),
    (-0.25, 0.8, True),   # z^-2 misses by 1.2 tolerance, z^0 by 0.8
    (-0.25, 0.6, False),
])
def test_real_zero_off_one_in_either_coefficient(cosine, factor, fails):
    # with the pair on the circle the misses are |1 - r0| at z^0 and |(1 - r0)(1 - 2 cos)| at z^-2
    zeros = (1 - factor * ZERO_TOLERANCE, *_unit_pair(math.acos(cosine)))
    expected = factor * ZERO_TOLERANCE * max(1, abs(1 - 2 * cosine))
    assert zero_miss(zeros) == pytest.approx(expected, rel=1e-6)
    if fails:
        with pytest.raises(ValueError, match="cannot realise"):
            interpolative_coefficients(zeros, THESIS_POLES, THESIS_K)
    else:
        interpolative_coefficients(zeros, THESIS_POLES, THESIS_K)


@pytest.mark.parametrize("poles, message", [(THESIS_POLES[:2], "exactly 3"), ((*THESIS_POLES, 0.1), "exactly 3"),
                                            ((), "exactly 3"), ((0.1, 0.2, float("nan")), "NaN"),
                                            ((0.1, 0.2 + 0.3j, 0.2 - 0.3000001j), "conjugate")])
def test_garbled_poles(poles, message):
    with pytest.raises(ValueError, match=message):
        interpolative_coefficients(THESIS_ZEROS, poles, THESIS_K)


@pytest.mark.parametrize("zeros", [THESIS_ZEROS[:2], (*THESIS_ZEROS, 1.0), (1.0, 1.0, float("inf"))])
def test_garbled_zeros(zeros):
    with pytest.raises(ValueError):
        interpolative_coefficients(zeros, THESIS_POLES, THESIS_K)


@pytest.mark.parametrize("k", [(1.0, 1.0), (1.0, 1.0, 1.0, 1.0), (0.0, 1.0, 1.0), (1.0, -0.5, 1.0),
                               (1.0, 1.0, float("nan"))])
def test_garbled_gains(k):
    with pytest.raises(ValueError):
        interpolative_coefficients(THESIS_ZEROS, THESIS_POLES, k)


def test_a0_sign_must_be_one_or_minus_one():
    with pytest.raises(ValueError, match="a0_sign"):
        interpolative_coefficients(THESIS_ZEROS, THESIS_POLES, THESIS_K, a0_sign=0.5)


def test_interpolative3_rejects_a_nonpositive_gain():
    with pytest.raises(TopologyError):
        interpolative3(k=(0.0, 1.0, 1.0))


# SNR FORMULAS

def test_ideal_snr():
    assert ideal_snr_db(1, 1) == pytest.approx(7.78, abs=0.01)
    assert ideal_snr_db(1, 1) == pytest.approx(10 * math.log10(6), abs=1e-12)


@pytest.mark.parametrize("osr, expected", [(8, 20.67), (32, 38.73)])
def test_printed_form_gives_the_thesis_figures(osr, expected):
    assert printed_shaped_snr_db(1, 1, osr) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("order, bits, osr", [(1, 1, 8), (1, 1, 32), (2, 4, 16), (3, 5, 64)])
def test_shaped_forms_differ_by_eight(order, bits, osr):
    difference = shaped_snr_db(order, bits, osr) - printed_shaped_snr_db(order, bits, osr)
    assert difference == pytest.approx(10 * math.log10(8), abs=1e-9)


def test_shaped_snr_by_hand():
    # L = 1, B = 1, M = 8: 1.5 x 4 x 3 x 512 / pi^2
    assert shaped_snr_db(1, 1, 8) == pytest.approx(10 * math.log10(9216 / math.pi ** 2), abs=1e-9)


@pytest.mark.parametrize("bits, osr", [(float("nan"), 8), (float("inf"), 8), (0, 8), (-1, 8),
                                       (1, float("nan")), (1, float("inf")), (1, 0), (1, -8)])
def test_snr_rejects_garbled_bits_and_osr(bits, osr):
    with pytest.raises(ValueError):
        ideal_snr_db(bits, osr)
    with pytest.raises(ValueError):
        shaped_snr_db(1, bits, osr)
    with pytest.raises(ValueError):
        printed_shaped_snr_db(1, bits, osr)


@pytest.mark.parametrize("order", [0, -1, 1.5, float("nan"), True, None])
def test_snr_rejects_garbled_order(order):
    with pytest.raises(ValueError):
        shaped_snr_db(order, 1, 8)
    with pytest.raises(ValueError):
        printed_shaped_snr_db(order, 1, 8)


# COMMAND

def test_command_prints_every_section(capsys):
    assert algebra.main([]) == 0
    output = capsys.readouterr().out
    for heading in ("FEEDFORWARD PAPER", "INTERPOLATIVE LOOP", "SHAPED SNR"):
        assert heading in output
    assert "20.67" in output and "38.73" in output
    assert output.count("1.3258e-3") == 4
