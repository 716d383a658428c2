# Loop algebra

The loop is analysed as a linear system. The quantizer is replaced by v = y + e, with gain 1 from its
unattenuated input y, and the passive attenuation in front of it (`sum_attenuation`) is left out. With the
state-space form of `Topology.abcd()` the closed loop reads

    x[n+1] = (A + Bv C) x[n] + (Bu + Bv Du) u[n] + Bv e[n]
    v[n]   = C x[n] + Du u[n] + e[n]

`ntf()` is the transfer from e to v and `stf()` the one from u to v, both from `scipy.signal.ss2tf`. They are
held as coefficients in ascending powers of z^-1. Coefficients below 1e-12 of the largest one are rounding
residue and are set to zero, and the zero high-order terms of a loop of lower order than its state count are
dropped, so the NTF of `feedforward2()` reads (1, -2, 1) over (1). A loop without integrators
(`quantizer_only`) has NTF = STF = 1.

By the matrix determinant lemma the NTF is det(zI - A) / det(zI - A - Bv C). Its zeros are therefore the
eigenvalues of the open-loop A, and gains that act only through the DAC (Bv) or at the quantizer (C) move only
its poles.

Every number below is printed by `python -m roctane.loop.algebra`, and `tests/test_loop_algebra.py` checks the
algebra.

## Feedforward paper, Figure 2 loop

The text of "A Third-Order Multibit Sigma-Delta Modulator with Feedforward Signal Path" has lost its figures, so
the arrangement of Figure 2 is not given. `feedforward3()` uses the arrangement below, whose NTF gives
equation 4 of Section II exactly.

| Integrator | Input | Kind |
|---|---|---|
| x1 | a1 (u - v) | delaying |
| x2 | a3 a4 x1 | delaying |
| x3 | a2 x2, after x2 has settled | non-delaying |

The quantizer sums y = b1 u + b3 x1 + b2 x2 + x3. With w = z^-1,

    X1 = a1 w / (1 - w) (U - V)
    X2 = a3 a4 w / (1 - w) X1
    X3 = a2 / (1 - w) X2

so that Y = b1 U + H (U - V) with the loop filter

    H = a1 w [b3 (1 - w)^2 + a3 a4 b2 w (1 - w) + a2 a3 a4 w] / (1 - w)^3

Closing the loop with V = Y + E gives

    V = (b1 + H) / (1 + H) U + 1 / (1 + H) E
    NTF = (1 - w)^3 / D,   D = (1 - w)^3 + a1 w [b3 (1 - w)^2 + a3 a4 b2 w (1 - w) + a2 a3 a4 w]

Multiplied out, D collects these terms:

| Power | (1 - w)^3 | a1 b3 w (1 - w)^2 | a1 a3 a4 b2 w^2 (1 - w) | a1 a2 a3 a4 w^2 | Sum |
|---|---|---|---|---|---|
| z^0 | 1 | | | | 1 |
| z^-1 | -3 | a1 b3 | | | a1 b3 - 3 |
| z^-2 | 3 | -2 a1 b3 | a1 a3 a4 b2 | a1 a2 a3 a4 | 3 - 2 a1 b3 + a1 a3 a4 (a2 + b2) |
| z^-3 | -1 | a1 b3 | -a1 a3 a4 b2 | | a1 b3 - a1 a3 a4 b2 - 1 |

The sums are equation 4 term by term. The equation also fixes the kind of each integrator. The term a1 b3
appears at z^-1, so x1 delays once. The a2 path adds to z^-2 and not to z^-3, which a delaying x3 would do.
Note that a3 and a4 enter only as their product, so how the figure splits them cannot be read from D(z).

At the paper's coefficients (a1 = 1, a2 = 0.7499, a3 = 1, a4 = 1, b2 = 1.6374, b3 = 2.6062) equation 4 gives

    D = 1 - 0.3938 z^-1 + 0.1749 z^-2 - 0.0312 z^-3

and `ntf(feedforward3())` agrees within 1e-15. The NTF poles are 0.2276 and 0.0831 ± 0.3608j (magnitude
0.3702). The tests repeat the comparison at a second set of coefficients with a3 and a4 unequal and away from 1.

Note that the sentence before equation 3 names Figure 1. Figure 1 is the traditional loop, whose NTF is
(1 - z^-1)^3 with D = 1 (equation 1), and `traditional3()` gives exactly that NTF with STF z^-3. Equation 4 and
its b1 belong to the Figure 2 loop, so we read "Fig. 1" there as Figure 2.

### STF with b1 = 1

The STF is (b1 + H) / (1 + H), which is exactly 1 at every frequency when b1 = 1. The input reaches the
quantizer through b1 alone, outside the loop filter, so H and with it D(z) do not depend on b1. With b1 = 0.9
the STF numerator becomes D - 0.1 (1 - z^-1)^3. It is still 1 at DC but not in the rest of the band.

### NTF zeros

The NTF numerator is (1 - w)^3 for any choice of the a and b coefficients. In the state-space view, every
integrator adds its own state with weight 1, and no branch runs from a later integrator back to an earlier one,
so A is triangular with a unit diagonal and det(zI - A) = (z - 1)^3. The feedforward paths change only the poles.
Numerically the triple zero comes out 6.6e-6 from z = 1, about the cube root of the machine precision, so the
test allows 1e-4.

## Shaped SNR, equations 3.6 and 3.7 of the thesis

The thesis ("A Behavioral Simulator for Sigma-Delta Analog to Digital Converters", Section 3.1.2) states the SNR of
an L-th order loop against a full-scale sine of power V_FS^2 / 8. With the error variance Δ^2 / 12 of equation
2.5, the step Δ = V_FS / 2^B of equation 2.1 and the in-band noise of equation 3.6,

    SNR = (V_FS^2 / 8) / [(Δ^2 / 12) π^(2L) / ((2L + 1) M^(2L + 1))]
        = (12 / 8) 2^(2B) (2L + 1) M^(2L + 1) / π^(2L)
        = 1.5 2^(2B) (2L + 1) M^(2L + 1) / π^(2L)

This is `shaped_snr_db()`. Equation 3.7 as printed has 3/16 in front instead of 1.5, and is otherwise the same,
so the two forms part by a factor of 8 (9.03 dB) at every L, B and M. The derived form is the one that agrees
with the thesis's own oversampled result. At L = 0 equation 3.6 reduces to σe^2 / M, and the derived form to
1.5 2^(2B) M, which is equation 2.14. The printed form would put a loop without shaping 9.03 dB below
equation 2.14.

The theoretical figures of Section 3.1.3 follow the printed form (`printed_shaped_snr_db()`):

| L | B | M | Derived | Equation 3.7 as printed | Thesis, Section 3.1.3 |
|---|---|---|---|---|---|
| 1 | 1 | 8 | 29.70 dB | 20.67 dB | 20.67 dB |
| 1 | 1 | 32 | 47.76 dB | 38.73 dB | 38.73 dB |

The thesis's simulated figures (20.95 dB and 37.92 dB) sit near the printed form. They do not decide between the
forms, because for B = 1 the two levels at ±V_FS/2 are V_FS apart, twice the Δ of equation 2.1, and the white
error model of equation 2.4 asks for many levels. A step of V_FS alone would account for 6.02 dB of the 9.03 dB.

`ideal_snr_db()` is equation 2.14 without the rounding to 6.02 B + 1.76 dB, so it gives 7.78 dB at B = 1, M = 1.

## Interpolative loop, thesis Section 3.4 and Appendix C

Figure 3.33 is missing as well. `interpolative3(k, a, b0)` realises the loop as below, with the A gains on the
DAC into every integrator with the same sign (a negative A is negative feedback), and with x3 settling before x2
reads it.

    x1[n+1] = x1[n] + K0 (u[n] + A0 v[n])
    x3[n+1] = x3[n] + K2 (x2[n] + A2 v[n])
    x2[n+1] = x2[n] + K1 (x1[n] + A1 v[n] + B0 x3[n+1])
    y[n]    = x3[n]

### NTF and STF of our realisation

In z the three updates read

    (z - 1) X1 = K0 (U + A0 V)
    (z - 1) X3 = K2 (X2 + A2 V)
    (z - 1) X2 = K1 (X1 + A1 V + B0 z X3)

Eliminating X2 and X1 gives

    P Y = K0 K1 K2 (U + A0 V) + K1 K2 A1 (z - 1) V + K2 A2 (z - 1)^2 V
    P   = (z - 1) [(z - 1)^2 - K1 K2 B0 z] = z^3 - (3 + K1 K2 B0) z^2 + (3 + K1 K2 B0) z - 1

With V = Y + E and F = K0 K1 K2 A0 + K1 K2 A1 (z - 1) + K2 A2 (z - 1)^2,

    V = K0 K1 K2 / (P - F) U + P / (P - F) E

    P - F = z^3 + (-A2 K2 - 3 - K2 K1 B0) z^2 + (-K2 K1 A1 + K2 K1 B0 + 2 A2 K2 + 3) z
            + (-K2 K1 K0 A0 + K2 K1 A1 - A2 K2 - 1)

The numerator P and the z^2 and z terms of the denominator are those of (C.5). The constant term differs in
one sign, because (C.5) prints +K2 K1 K0 A0. The zeros of P are z = 1 and a pair whose product is 1. The pair
lies on the unit circle for -4 < K1 K2 B0 < 0, and B0 must be negative for it to be a notch at all.

Our STF is K0 K1 K2 / (P - F). Divided through by z^3 it is K0 K1 K2 z^-3 over a denominator that starts with
1, while (C.4) has K2 K1 K0 z over the same P - F, which gives z^-2. Our realisation passes the input through three delaying integrators and so carries one more sample
of delay. A delay has unit magnitude on the unit circle, so |STF|, the output spectrum and the SNDR that
`spectrum.py` reads from its bins are all unchanged. Only a measurement that subtracts a modelled STF X sample
by sample, like the NSTerm of equation 3.11, would have to match the delay.

### Matching H_D(z)

H_D(z) of (C.2) is taken with a unity constant, as in the thesis. Written as
(z^3 + n2 z^2 + n1 z + n0) / (z^3 + d2 z^2 + d1 z + d0), the four equations (C.6) to (C.9) read in our signs

    (C.6)   3 + K2 K1 B0                            = n1
    (C.7)   -A2 K2 - 3 - K2 K1 B0                   = d2
    (C.8)   -K2 K1 A1 + K2 K1 B0 + 2 A2 K2 + 3      = d1
    (C.9)   -K2 K1 K0 A0 + K2 K1 A1 - A2 K2 - 1     = d0

`interpolative_coefficients()` solves them from the top. The loop cannot set n2 and n0, which it holds at -n1
and -1. The (C.1) pair lies at |z|^2 = 0.99999996727696, just inside the unit circle, so the realised numerator
misses n2 and n0 by 3.27e-8 while the denominator matches within 1e-9. `zero_miss()` gives that miss, and
`interpolative_coefficients()` refuses zeros that miss by more than 1e-6.

### Damaged equations in Appendix C

| Equation | As printed | Our reading |
|---|---|---|
| (C.3), constant of the denominator | -1.32584740537294193450^3 | -1.32584740537294e-3 |
| (C.9), right side | 1.32584740537294193450^3 | -1.32584740537294e-3 |
| (C.7), right side | .192246117 | -0.192246117 |
| (C.11) | +2.48723272304 10^3 / (K2 K1) in the appendix, +2.48723272304 10^-3 / (K2 K1) in Section 3.4, -2.48723272304 10^3 / (K2 K1) from Find | -2.48723272304e-3 / (K2 K1) |
| (C.4), (C.5), (C.9), A0 term | +K2 K1 K0 A0 | -K2 K1 K0 A0 |

- (C.3) and (C.9). The constant of a monic denominator is minus the product of its poles. For (C.1) that is
  0.003365857 x 0.3939108 = 1.3258474e-3, so we read "^3" as a lost 10^-3 and give (C.9) the sign of (C.3).
- (C.7). The z^2 coefficient is minus the sum of the poles, -0.192246117. Only this value gives the thesis's
  A2 K2 = -2.80526665027696. The printed value would give -3.18975888427696.
- (C.11). (C.6) gives K2 K1 B0 = 2.99751276727696 - 3 = -2.48723272304e-3. This has the sign of the Find output
  and of (C.14) and the exponent of Section 3.4. It is also the only sign that keeps the zero pair on the unit
  circle. At K2 K1 = 0.975 it gives B0 = -0.002551, which (C.14) rounds to -0.003.
- The A0 term. We solved (C.9) with both signs of the A0 term and both signs of its right side, with the
  other three equations as above, at K0 K1 K2 = 0.950625.

| A0 term | Right side of (C.9) | K2 K1 K0 A0 | A0 |
|---|---|---|---|
| -K2 K1 K0 A0 (our realisation) | -1.3258e-3 | -1.2009745741378 | -1.2634 |
| -K2 K1 K0 A0 | +1.3258e-3 | -1.2036262689 | -1.2661 |
| +K2 K1 K0 A0 ((C.5) as printed) | -1.3258e-3 | +1.2009745741378 | +1.2634 |
| +K2 K1 K0 A0 | +1.3258e-3 | +1.2036262689 | +1.2661 |

Only the first row gives the Find output of (C.10), -1.2009745741378211781 / (K2 K1 K0), and A0 = -1.263 of
(C.13). The thesis's gains were therefore solved with the A0 sign of our realisation, and the plus sign of the
A0 term in (C.4), (C.5) and (C.9) does not belong to them. The text alone cannot tell whether the sign was
lost in conversion or is in the original. The command prints all four rows, and also the A2 K2 of the printed
(C.7).

### Comparison with the thesis

At K = 39/40, 39/40, 40/40 (C.12) the command prints

| Quantity | Ours | Thesis |
|---|---|---|
| A0 | -1.263352609218 | -1.263 (C.13) |
| A1 | -3.084684176226 | -3.085 (C.13) |
| A2 | -2.805266650277 | -2.805 (C.13) |
| B0 | -0.002551007921067 | -0.003 (C.14) |
| K0 K1 K2 | 0.950625 | 0.951 |
| K0 K1 K2 A0 | -1.200974574138 | -1.200974574138 (C.10) |
| K1 K2 A1 | -3.00756707182 | -3.00756707182 (C.10) |
| K2 A2 | -2.805266650277 | -2.805266650277 (C.10) |
| K1 K2 B0 | -0.00248723272304 | -0.00248723272304 (C.11, read as above) |

The products agree with (C.10) and (C.11) to the 13 digits printed, and the gains of (C.13) and (C.14) are ours
rounded to three decimals. The comparison is reported only, and no test depends on it.
