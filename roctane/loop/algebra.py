import argparse
import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.signal import ss2tf

from roctane.loop.spectrum import positive
from roctane.loop.topology import Topology, feedforward3

NOISE_FLOOR = 1e-12      # of the largest coefficient, above the 1e-15 that ss2tf leaves for a zero term
ZERO_TOLERANCE = 1e-6    # largest numerator coefficient that the interpolative loop may miss

# FEEDFORWARD PAPER, SECTION II
PAPER_COEFFICIENTS = {"a1": 1.0, "a2": 0.7499, "a3": 1.0, "a4": 1.0, "b1": 1.0, "b2": 1.6374, "b3": 2.6062}

# THESIS, APPENDIX C
THESIS_ZEROS = (1.0, 0.9987564 + 0.049856j, 0.9987564 - 0.049856j)            # (C.1)
THESIS_POLES = (0.003365857, 0.09444013 + 0.62047712j, 0.09444013 - 0.62047712j)  # (C.1)
THESIS_K = (39 / 40, 39 / 40, 40 / 40)                                         # (C.12)
THESIS_GAIN = 0.951                                                            # K0 K1 K2
THESIS_A_PRODUCTS = (-1.2009745741378211781, -3.00756707182015412, -2.80526665027696)  # (C.10) numerators
# (C.11) is printed with three signs and exponents, and (C.14) and our solution share this one
THESIS_B0_PRODUCT = -2.48723272304e-3
THESIS_A = (-1.263, -3.085, -2.805)                                            # (C.13)
THESIS_B0 = -0.003                                                             # (C.14)

# (L, B, M) of the thesis's Section 3.1.3
THESIS_SNR_POINTS = ((1, 1, 8), (1, 1, 32))


# TRANSFER FUNCTIONS

@dataclass(frozen=True)
class Transfer:
    numerator: tuple      # ascending powers of z^-1
    denominator: tuple

    def __post_init__(self):
        for name in ("numerator", "denominator"):
            values = np.asarray(getattr(self, name), dtype=float).ravel()
            if values.size == 0 or not np.all(np.isfinite(values)):
                raise ValueError(f"{name} must hold at least one finite coefficient, got {getattr(self, name)}")
            object.__setattr__(self, name, tuple(float(value) for value in values))
        if self.denominator[0] == 0:
            raise ValueError("the denominator's z^0 coefficient is zero, so the system is not causal")

    def _in_z(self):
        # z^-k polynomials of equal length are polynomials in z of descending powers
        size = max(len(self.numerator), len(self.denominator))
        numerator = np.zeros(size)
        denominator = np.zeros(size)
        numerator[:len(self.numerator)] = self.numerator
        denominator[:len(self.denominator)] = self.denominator
        return numerator, denominator

    def zeros(self):
        return np.roots(self._in_z()[0])

    def poles(self):
        return np.roots(self._in_z()[1])

    def magnitude(self, f_hz, fs_hz):
        fs_hz = positive("fs_hz", fs_hz)
        f_hz = np.asarray(f_hz, dtype=float)
        if not np.all(np.isfinite(f_hz)):
            raise ValueError("frequency holds NaN or infinite values")
        inverse_z = np.exp(-2j * np.pi * f_hz / fs_hz)
        polyval = np.polynomial.polynomial.polyval
        result = np.abs(polyval(inverse_z, self.numerator) / polyval(inverse_z, self.denominator))
        return float(result) if result.ndim == 0 else result


def _transfer(a, b, c, d):
    numerator, denominator = ss2tf(a, b[:, None], c[None, :], np.array([[d]]))
    numerator = numerator[0]
    scale = max(np.abs(numerator).max(), np.abs(denominator).max())
    polynomials = []
    for values in (numerator, denominator):
        values = np.where(np.abs(values) <= NOISE_FLOOR * scale, 0.0, values)
        last = np.flatnonzero(values)
        polynomials.append(values[:last[-1] + 1] if last.size else values[:1])
    return Transfer(*polynomials)


def _closed_loop(topology):
    if not isinstance(topology, Topology):
        raise TypeError(f"expected a Topology, got {type(topology).__name__}")
    a, bu, bv, c, du = topology.abcd()
    # loop closed with v = y + e
    return a + np.outer(bv, c), bu + bv * du, bv, c, du


def ntf(topology):
    closed, _, bv, c, _ = _closed_loop(topology)
    if topology.order == 0:
        return Transfer((1.0,), (1.0,))
    return _transfer(closed, bv, c, 1.0)


def stf(topology):
    closed, b_input, _, c, du = _closed_loop(topology)
    if topology.order == 0:
        return Transfer((du,), (1.0,))
    return _transfer(closed, b_input, c, du)


def paper_denominator(a1, a2, a3, a4, b2, b3):
    """D(z) of the feedforward paper, equation 4, as coefficients of z^0 to z^-3."""
    for name, value in zip(("a1", "a2", "a3", "a4", "b2", "b3"), (a1, a2, a3, a4, b2, b3)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite, got {value}")
    return np.array([1.0,
                     a1 * b3 - 3,
                     3 - 2 * a1 * b3 + a1 * a3 * a4 * (a2 + b2),
                     a1 * b3 - a1 * a3 * a4 * b2 - 1])


# IDEAL SNR

def _order(order):
    if isinstance(order, bool) or not isinstance(order, (int, np.integer)) or order < 1:
        raise ValueError(f"loop order must be an integer of at least 1, got {order!r}")
    return int(order)


def ideal_snr_db(bits, osr):
    """Oversampled quantizer with a full-scale sine, the thesis's equation 2.14 without rounding."""
    bits, osr = positive("bits", bits), positive("osr", osr)
    return 10 * math.log10(1.5 * 2 ** (2 * bits) * osr)


def shaped_snr_db(order, bits, osr):
    """Full-scale sine against the in-band noise of equation 3.6, with the step of equation 2.1."""
    order, bits, osr = _order(order), positive("bits", bits), positive("osr", osr)
    return 10 * math.log10(1.5 * 2 ** (2 * bits) * (2 * order + 1) * osr ** (2 * order + 1) / math.pi ** (2 * order))


def printed_shaped_snr_db(order, bits, osr):
    """The thesis's equation 3.7 as printed, with 3/16 in front."""
    order, bits, osr = _order(order), positive("bits", bits), positive("osr", osr)
    return 10 * math.log10(3 / 16 * (2 * order + 1) / math.pi ** (2 * order) * osr ** (2 * order + 1)
                           * 2 ** (2 * bits))


# INTERPOLATIVE LOOP

class Feedback(NamedTuple):
    a0: float
    a1: float
    a2: float
    b0: float


def _real_polynomial(name, roots):
    roots = np.asarray(roots, dtype=complex).ravel()
    if roots.size != 3:
        raise ValueError(f"the interpolative loop needs exactly 3 {name}, got {roots.size}")
    if not np.all(np.isfinite(roots)):
        raise ValueError(f"{name} hold NaN or infinite values")
    coefficients = np.poly(roots)
    # np.poly returns real coefficients only when the complex roots pair exactly with their conjugates
    if np.iscomplexobj(coefficients):
        raise ValueError(f"{name} must be real or in exact conjugate pairs, got {roots}")
    return coefficients


def _gains(k):
    k = np.asarray(k, dtype=float).ravel()
    if k.size != 3 or not np.all(np.isfinite(k) & (k > 0)):
        raise ValueError(f"integrator gains K0, K1, K2 must be three positive finite numbers, got {k}")
    return k


def zero_miss(zeros):
    """Largest coefficient by which the interpolative loop's NTF numerator misses that of the given zeros.

    The loop can only put one zero at z = 1 and a pair whose product is 1, and B0 is set from the z^1
    coefficient as in (C.6).
    """
    wanted = _real_polynomial("zeros", zeros)
    resonance = wanted[2] - 3
    realised = np.array([1.0, -(3 + resonance), 3 + resonance, -1.0])
    return float(np.abs(realised - wanted).max())


def interpolative_coefficients(zeros, poles, k, a0_sign=-1):
    """A0, A1, A2 and B0 that make the NTF of interpolative3(k, (A0, A1, A2), B0) equal H_D(z) of (C.2).

    a0_sign is the sign of the K0 K1 K2 A0 term in the NTF denominator: -1 for our realisation, +1 for
    (C.5) as printed.
    """
    if a0_sign not in (-1, 1):
        raise ValueError(f"a0_sign must be -1 or +1, got {a0_sign}")
    numerator = _real_polynomial("zeros", zeros)
    denominator = _real_polynomial("poles", poles)
    k0, k1, k2 = _gains(k)
    miss = zero_miss(zeros)
    if miss > ZERO_TOLERANCE:
        raise ValueError(f"the loop cannot realise these zeros: its NTF numerator misses by {miss:.3g}, "
                         f"above {ZERO_TOLERANCE:g} (one zero must be at z = 1 and the pair on the unit circle)")

    k0k1k2a0, k1k2a1, k2a2, k1k2b0 = _products(numerator, denominator, a0_sign)
    return Feedback(float(k0k1k2a0 / (k0 * k1 * k2)), float(k1k2a1 / (k1 * k2)), float(k2a2 / k2),
                    float(k1k2b0 / (k1 * k2)))


def _products(numerator, denominator, a0_sign):
    # (C.6) to (C.9) in the loop's own signs, solved from the top
    k1k2b0 = numerator[2] - 3
    k2a2 = -(denominator[1] + 3 + k1k2b0)
    k1k2a1 = k1k2b0 + 2 * k2a2 + 3 - denominator[2]
    k0k1k2a0 = a0_sign * (denominator[3] - k1k2a1 + k2a2 + 1)
    return k0k1k2a0, k1k2a1, k2a2, k1k2b0


def _readings():
    """K0 K1 K2 A0 and A0 for each sign of the A0 term and of the right side of (C.9), and K2 A2 with the
    right side of (C.7) as printed, at the thesis's (C.1) and (C.12)."""
    numerator = _real_polynomial("zeros", THESIS_ZEROS)
    denominator = _real_polynomial("poles", THESIS_POLES)
    gain = math.prod(THESIS_K)
    rows = []
    for a0_sign in (-1, 1):
        for side in (-1, 1):
            changed = denominator * np.array([1, 1, 1, -side])
            product = _products(numerator, changed, a0_sign)[0]
            rows.append((a0_sign, side, float(product), float(product / gain)))
    k2a2 = _products(numerator, denominator * np.array([1, -1, 1, 1]), -1)[2]
    return rows, float(k2a2)


def comparison_table():
    """Rows (name, ours, thesis) for the thesis's integrator gains K = 39/40, 39/40, 40/40."""
    a0, a1, a2, b0 = interpolative_coefficients(THESIS_ZEROS, THESIS_POLES, THESIS_K)
    k0, k1, k2 = THESIS_K
    return [
        ("A0", a0, THESIS_A[0]),
        ("A1", a1, THESIS_A[1]),
        ("A2", a2, THESIS_A[2]),
        ("B0", b0, THESIS_B0),
        ("K0 K1 K2", k0 * k1 * k2, THESIS_GAIN),
        ("K0 K1 K2 A0", k0 * k1 * k2 * a0, THESIS_A_PRODUCTS[0]),
        ("K1 K2 A1", k1 * k2 * a1, THESIS_A_PRODUCTS[1]),
        ("K2 A2", k2 * a2, THESIS_A_PRODUCTS[2]),
        ("K1 K2 B0", k1 * k2 * b0, THESIS_B0_PRODUCT),
    ]


# REPORT

def _coefficients(values):
    return "  ".join(f"{value:+.6f}" for value in values)


def _complex(value):
    return f"{value.real:+.6f} {value.imag:+.6f}j"


def report():
    lines = []
    coefficients = ", ".join(f"{name} = {value:g}" for name, value in PAPER_COEFFICIENTS.items())
    loop = feedforward3(**PAPER_COEFFICIENTS)
    noise, signal = ntf(loop), stf(loop)
    paper = paper_denominator(**{name: value for name, value in PAPER_COEFFICIENTS.items() if name != "b1"})
    lines += ["FEEDFORWARD PAPER, FIGURE 2 LOOP (feedforward3)", f"  {coefficients}",
              "  coefficients of z^0, z^-1, z^-2, z^-3",
              f"  NTF numerator          {_coefficients(noise.numerator)}",
              f"  NTF denominator        {_coefficients(noise.denominator)}",
              f"  D(z), equation 4       {_coefficients(paper)}",
              f"  largest difference     {np.abs(np.array(noise.denominator) - paper).max():.1e}",
              "  NTF zeros              distance from z = 1"]
    lines += [f"    {_complex(zero)}   {abs(zero - 1):.1e}" for zero in noise.zeros()]
    lines += ["  NTF poles              magnitude"]
    lines += [f"    {_complex(pole)}   {abs(pole):.6f}" for pole in noise.poles()]
    lines += [f"  STF numerator          {_coefficients(signal.numerator)}",
              f"  STF denominator        {_coefficients(signal.denominator)}",
              f"  STF = 1 to within      {np.abs(np.array(signal.numerator) - signal.denominator).max():.1e}",
              ""]

    lines += ["INTERPOLATIVE LOOP (interpolative3), THESIS APPENDIX C",
              f"  K = {', '.join(f'{value:.6g}' for value in THESIS_K)}",
              f"  NTF numerator misses that of the (C.1) zeros by {zero_miss(THESIS_ZEROS):.3e}",
              f"  {'':14s}{'ours':>20s}{'thesis':>20s}"]
    lines += [f"  {name:14s}{ours:+20.13g}{thesis:+20.13g}" for name, ours, thesis in comparison_table()]
    rows, k2a2 = _readings()
    lines += ["  A0 term          (C.9) right side          K2 K1 K0 A0            A0"]
    lines += [f"  {'-+'[a0_sign > 0]}K2 K1 K0 A0     {'-+'[side > 0]}1.3258e-3 {product:+27.13f}{a0:+14.6f}"
              for a0_sign, side, product, a0 in rows]
    lines += [f"  K2 A2 with the right side of (C.7) as printed, +0.192246117: {k2a2:+.13f}", ""]

    lines += ["SHAPED SNR, THESIS SECTION 3.1.3 POINTS",
              f"  {'L':>3s}{'B':>3s}{'M':>5s}{'derived':>10s}{'(3.7)':>10s}{'difference':>12s}"]
    for order, bits, osr in THESIS_SNR_POINTS:
        derived, printed_db = shaped_snr_db(order, bits, osr), printed_shaped_snr_db(order, bits, osr)
        lines.append(f"  {order:3d}{bits:3d}{osr:5d}{derived:10.2f}{printed_db:10.2f}{derived - printed_db:12.2f}")
    lines.append(f"  10 log10(8) = {10 * math.log10(8):.2f} dB")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the loop algebra of the feedforward paper's loop, the "
                                                 "thesis's interpolative gains and its shaped-SNR formulas.")
    parser.parse_args(argv)
    print(report())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
