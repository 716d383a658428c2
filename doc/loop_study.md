# Loop study of the proving block

These are the results of step one for `sdm2`. The loop and its models are described in doc/loop.md and the
algebra in doc/loop_algebra.md. Every table below was printed by the command named with it, on the code and
the target `design/sdm2/target.toml` of commit 0560f8e. `make loop-study` runs them all into `build/loop/`, and
`python -m roctane.loop.study NAME --jobs N` runs one.

Step two later changed the plan and the loop (doc/blocks.md). The first integrator's Ci went from 4 pF to
6.4 pF, its OTA's in-band noise from 12 uV to 10 uV, its gm from 283 uS to 380 uS with a 52 uA tail, and its
phi2 switches from 4 kOhm to 2.2 kOhm. The slew rate now follows from the tail current, and settling is the
time response of the half circuit instead of equation 3.19 (doc/loop.md). With them the planned peak SNDR is
83.93 dB at -3 dBFS (`roctane blocks design/sdm2/target.toml`, in `design/sdm2/loop.toml`). The tables below were not run again with the new plan.

All runs use 2^17 points at fs = 2.56 MHz, a 10 kHz band (OSR 128) and four seeds (1 to 4) whose noise powers
are averaged, unless a table says otherwise.

## Input tone

The tone is 1933.6 Hz, bin 99 of the record, the odd bin nearest 1950 Hz. Below fb/5 the second to fifth
harmonics fall in band and count as distortion. The tone was chosen for that reason alone. The capacitor study below repeats its runs at four other tones.

## Swings and the integrator gains

`python -m roctane.loop.study swings`, ideal blocks. The swings are the largest output of each integrator a side.

| Level (dBFS) | SQNR, k = 0.5 (dB) | x1 (V) | x2 (V) | SQNR, k = 0.25 (dB) | x1 (V) | x2 (V) |
|---|---|---|---|---|---|---|
| -40 | 51.12 | 0.376 | 0.189 | 50.59 | 0.188 | 0.047 |
| -20 | 73.18 | 0.415 | 0.207 | 73.58 | 0.208 | 0.052 |
| -12 | 80.68 | 0.412 | 0.245 | 79.96 | 0.208 | 0.060 |
| -10 | 83.21 | 0.414 | 0.253 | 82.87 | 0.204 | 0.063 |
| -8 | 83.92 | 0.394 | 0.289 | 83.47 | 0.198 | 0.072 |
| -6 | 84.72 | 0.401 | 0.364 | 84.84 | 0.207 | 0.091 |
| -5 | 84.55 | 0.402 | 0.410 | 84.86 | 0.207 | 0.102 |
| -4 | 84.97 | 0.412 | 0.483 | 84.92 | 0.206 | 0.121 |
| -3 | 83.78 | 0.412 | 0.612 | 83.54 | 0.205 | 0.153 |
| -2 | 80.32 | 0.409 | 0.739 | 79.89 | 0.205 | 0.203 |
| -1 | 72.71 | 0.407 | 1.104 | 72.54 | 0.203 | 0.277 |

| Gains | Peak SQNR (dB) | at (dBFS) | Clipped at 0.3 V a side (dB) | at (dBFS) |
|---|---|---|---|---|
| k1 = k2 = 0.5 | 84.97 | -4 | 52.16 | -1 |
| k1 = k2 = 0.25 | 84.92 | -4 | 84.92 | -4 |

The peak SQNR is 84.9 dB near -4 dBFS at both gain settings, as a 1-bit quantizer sees only the sign of its
input. With k1 = k2 = 0.5 the first integrator swings 0.41 V a side at every level and the second reaches
0.48 V at the peak level, so clipping at the 0.3 V that a folded cascode gives at ss, -40 C and 1.62 V costs
33 dB (design review finding 6). We propose k1 = k2 = 0.25, that is Cs/Ci = 1/4 in both integrators. The first
integrator then swings 0.21 V and the second 0.12 V at the peak level, and with 20 % added the first needs
0.25 V a side, inside the 0.3 V budget. Clipping at 0.3 V leaves the peak unchanged. With the planned blocks
the largest outputs up to the peak level are 0.232 V and 0.179 V (`roctane loop design/sdm2/target.toml`),
which include the CMFB's 20 mV error and the noise.

## One error at a time

`python -m roctane.loop.study sensitivity`. Each row switches on one error of the planned first integrator
(both OTAs for the DC gain), with every other block ideal, so that step two can read where each error starts
to cost. The last rows hold the review's NMOS case and every planned error together. Levels -12 to -1 dBFS.

| Error | Setting | Peak SNDR (dB) | at (dBFS) |
|---|---|---|---|
| none | ideal blocks | 84.92 | -4 |
| DC gain, both OTAs | 30 dB | 84.46 | -5 |
| DC gain, both OTAs | 40 dB | 85.59 | -5 |
| DC gain, both OTAs | 50 dB | 85.21 | -5 |
| DC gain, both OTAs | 60 dB | 85.40 | -5 |
| DC gain, both OTAs | 70 dB | 85.03 | -6 |
| linear settling, first OTA | gm 283 uS, tau 17.6 ns | 85.11 | -4 |
| linear settling, first OTA | gm 100 uS, tau 46.7 ns | 85.24 | -4 |
| linear settling, first OTA | gm 50 uS, tau 91.9 ns | 84.89 | -5 |
| linear settling, first OTA | gm 25 uS, tau 182.4 ns | 85.11 | -4 |
| linear settling, first OTA | gm 15 uS, tau 303.0 ns | 84.89 | -6 |
| slew rate a side, first OTA | 18 V/us | 85.11 | -4 |
| slew rate a side, first OTA | 9 V/us | 84.86 | -5 |
| slew rate a side, first OTA | 4 V/us | 84.79 | -6 |
| slew rate a side, first OTA | 2 V/us | 84.53 | -6 |
| slew rate a side, first OTA | 1 V/us | 66.07 | -12 |
| HD3 of the first integrator at 0.2 V | -80 dB | 85.60 | -4 |
| HD3 of the first integrator at 0.2 V | -60 dB | 81.07 | -10 |
| HD3 of the first integrator at 0.2 V | -40 dB | 67.83 | -12 |
| clock jitter, rms | 1 ns | 84.93 | -4 |
| clock jitter, rms | 10 ns | 84.79 | -5 |
| clock jitter, rms | 30 ns | 83.55 | -6 |
| clock jitter, rms | 100 ns | 78.37 | -5 |
| capacitor mismatch, sigma | 0.1 % | 84.87 | -5 |
| capacitor mismatch, sigma | 1 % | 84.61 | -6 |
| capacitor mismatch, sigma | 3 % | 84.80 | -5 |
| capacitor mismatch, sigma | 10 % | 84.67 | -7 |
| first-OTA noise in band, 20 kHz corner | 4 uV | 84.85 | -4 |
| first-OTA noise in band, 20 kHz corner | 8 uV | 84.55 | -4 |
| first-OTA noise in band, 20 kHz corner | 12 uV | 83.89 | -5 |
| first-OTA noise in band, 20 kHz corner | 20 uV | 82.58 | -4 |
| first-OTA noise in band, 20 kHz corner | 39 uV | 79.80 | -3 |
| kT/C of both phases at 125 C, Cs | 0.25 pF | 81.37 | -3 |
| kT/C of both phases at 125 C, Cs | 0.5 pF | 82.70 | -4 |
| kT/C of both phases at 125 C, Cs | 1 pF | 83.42 | -5 |
| kT/C of both phases at 125 C, Cs | 2 pF | 84.24 | -5 |
| NMOS pair 10/0.5 (39 uV) with kT/C of 1 pF | review finding 2 | 79.54 | -3 |
| all planned errors | design/sdm2/target.toml | 83.36 | -3 |

Differences of a few tenths of a dB between rows are within the spread of the figure (see Seeds below).

- DC gain. Down to 30 dB in both OTAs the peak does not move beyond the spread. With k = 0.25 the leak pole
  sits at about 1 - k/A, so the NTF zeros leave z = 1 by 0.008 at 30 dB, which is still below the band edge at
  0.025 rad. The 60 dB of the specification leaves a wide margin in the loop.
- Linear settling. A settling error without slewing is a fixed share of every step, which scales the first
  integrator's gain, and a 1-bit quantizer cannot see that. Even tau = 303 ns, where more than half of each
  step is missing after 180 ns, does not move the peak. Settling matters only through slewing and the signal-dependent
  parts that a transistor-level run will show.
- Slew rate. With the planned tau the first OTA may slew as slowly as 2 V/us a side before the peak moves,
  and at 1 V/us it fails. The planned 18 V/us has a factor of 9.
- Distortion. The thesis's input distortion must stay below about -70 dB HD3 at 0.2 V. At -60 dB the loop
  loses 3.9 dB.
- Jitter costs 1.4 dB at 30 ns rms, far above what any clock of ours will have.
- Capacitor mismatch up to 10 % does not move the peak of a 1-bit loop.
- Noise. The first OTA's budget of 12 uV costs 1.0 dB, and kT/C of both phases with Cs = 1 pF at 125 C costs
  1.5 dB. The review's NMOS pair (39 uV) with kT/C of 1 pF gives 79.5 dB, below the 80 dB row, as the review
  found (78.7 dB at ff and cap low, where our run has no corner).
- Together the planned errors give 83.36 dB at -3 dBFS, 3.4 dB above the row.

## Integrating capacitors and the first OTA's gm

`python -m roctane.loop.study capacitors`, planned blocks. A doubled integrating capacitor halves the gains of
the branches into that integrator and leaves the quantizer weights, which other capacitors set. The first
column is the planned peak SNDR; the others are differences from it.

| Tone (Hz) | as planned | Ci1 doubled | Ci2 doubled | first OTA gm halved |
|---|---|---|---|---|
| 1933.6 | 83.36 | -0.29 | -1.31 | +0.19 |
| 996.1 | 83.18 | +0.57 | -0.15 | +0.05 |
| 2988.3 | 82.98 | -1.10 | -4.05 | +0.16 |
| 4511.7 | 84.28 | -0.43 | -0.34 | -0.21 |
| 5996.1 | 84.12 | -0.53 | +0.14 | -0.42 |

- Doubling Ci1 scales every loop-filter term at once and moves the peak by -1.1 to +0.6 dB, within about
  twice the seed spread (design review finding 7).
- Doubling Ci2 moves the NTF poles and costs up to 4.1 dB, but at three of the five tones it costs less than
  0.4 dB. At the study tone it costs 1.3 dB, which leaves 82.1 dB, above the 80 dB row. With these planned
  figures the fault `double_int_cap` would therefore not fail `spec:sndr_peak` at the study tone; only a
  design with less than about 1.3 dB of margin there would. This is the prediction that step seven's fault run
  will be held against, and the fault stays listed until it runs.
- Halving the first OTA's gm raises tau from 17.6 ns to 33.5 ns and moves the peak by no more than the seed
  spread, because 180 ns still holds five time constants and linear settling does not reach the bitstream.

## Seeds

`python -m roctane.loop.study seeds`, planned blocks, peak SNDR of eight sets of four seeds and of eight single
seeds.

| Seeds | Peak SNDR (dB) | at (dBFS) |
|---|---|---|
| 1, 2, 3, 4 | 83.36 | -3 |
| 5, 6, 7, 8 | 83.35 | -4 |
| 9, 10, 11, 12 | 83.69 | -3 |
| 13, 14, 15, 16 | 83.07 | -3 |
| 17, 18, 19, 20 | 83.06 | -3 |
| 21, 22, 23, 24 | 83.23 | -3 |
| 25, 26, 27, 28 | 83.50 | -3 |
| 29, 30, 31, 32 | 83.22 | -4 |
| 1 | 83.85 | -3 |
| 2 | 82.77 | -2 |
| 3 | 83.45 | -3 |
| 4 | 83.87 | -3 |
| 5 | 83.43 | -3 |
| 6 | 84.22 | -3 |
| 7 | 83.31 | -3 |
| 8 | 83.28 | -4 |

Averaging four seeds narrows the spread from 1.44 dB (single seeds) to 0.63 dB over the eight sets, a standard
deviation of 0.21 dB a set. Design review finding 11 asks for less than 0.3 dB from one set to another, and
two sets of these eight differ by up to 0.63 dB, so the figure at 2^17 points and four seeds does not meet it.
The spread comes from the noise estimate itself. The band holds 512 bins, the Blackman-Harris window couples
neighbours, and the shaped noise puts most of the in-band power into the top bins, so each set's noise power
varies by several percent. `tests/test_loop_simulate.py` keeps the case as an expected failure, and
`signoff/pending` lists it as `roctane:step1:seed_spread`. The SNDR bench of step seven reads its figure with
this spread in mind.

## The thesis's ideal SNR from our own loop

`python -m roctane.loop.reference`. The loop runs a plain quantizer (L = 0) or the cascade of Section 3.1.1
(L = 1, 2) with a B-bit quantizer, a tone at half of full scale and eight out-of-band tones that keep the
quantizer busy, so that the white-noise model of equation 2.4 holds. The in-band noise, averaged over four
seeds, is referred to a full-scale sine and set beside equation 2.14 and beside equation 3.6 with the step of
equation 2.1. Equation 3.7 as printed sits 9.03 dB lower (doc/loop_algebra.md). 2^17 points.

| L | B | M | Loop (dB) | Derived from 3.6 and 2.1, or 2.14 (dB) | Difference (dB) | 3.7 as printed (dB) |
|---|---|---|---|---|---|---|
| 0 | 6 | 16 | 49.88 | 49.93 | -0.05 |  |
| 0 | 6 | 32 | 52.78 | 52.94 | -0.16 |  |
| 0 | 10 | 16 | 74.03 | 74.01 | +0.02 |  |
| 0 | 10 | 32 | 77.04 | 77.02 | +0.02 |  |
| 1 | 6 | 16 | 68.79 | 68.84 | -0.04 | 59.81 |
| 1 | 6 | 32 | 77.62 | 77.87 | -0.25 | 68.84 |
| 1 | 10 | 16 | 93.00 | 92.92 | +0.08 | 83.89 |
| 1 | 10 | 32 | 101.88 | 101.95 | -0.07 | 92.92 |
| 2 | 6 | 16 | 85.34 | 85.19 | +0.15 | 76.16 |
| 2 | 6 | 32 | 100.09 | 100.25 | -0.16 | 91.21 |
| 2 | 10 | 16 | 109.40 | 109.28 | +0.12 | 100.25 |
| 2 | 10 | 32 | 124.43 | 124.33 | +0.10 | 115.30 |

With a single tone and no busy tones the quantization error of a plain quantizer is a set of harmonics of the
tone, and how much of it lands in band depends on the tone. The busy tones make it a test of the loop rather
than of one tone's harmonics. `tests/test_loop_reference.py` holds the loop within 0.5 dB of the formulas at B = 6
and 10 and M = 16 and 32 (with 2^16 points).

The same command sets the loops of the two references beside the in-band noise that their linear NTF
(doc/loop_algebra.md) gives for a white error of step^2/12. 2^16 points, seeds 11 and 12.

| Loop | Levels | M | Loop (dB) | From its NTF (dB) | Difference (dB) |
|---|---|---|---|---|---|
| feedforward3 | 32 | 16 | 92.18 | 92.03 | +0.15 |
| traditional3 | 32 | 16 | 94.57 | 94.53 | +0.04 |
| interpolative3 | 16 | 64 | 131.34 | 131.75 | -0.42 |

The interpolative loop at the thesis's rounded gains shapes its noise as its NTF says. The thesis's own runs
(Section 3.4) did not show this shaping. With the loop as realised here (doc/loop_algebra.md) the simulated
noise follows the NTF.

## The interpolative coefficients

`python -m roctane.loop.algebra` prints A0, A1, A2 and B0 computed from the poles and zeros of (C.1) with
K = 39/40, 39/40, 40/40 beside the thesis's values. The comparison is reported and gates nothing.

| | Ours | Thesis |
|---|---|---|
| A0 | -1.263352609218 | -1.263 |
| A1 | -3.084684176226 | -3.085 |
| A2 | -2.805266650277 | -2.805 |
| B0 | -0.002551007921067 | -0.003 |
| K0 K1 K2 | 0.950625 | 0.951 |

## Speed

`make loop-speed` (`python -m roctane.loop.speed`) on this machine, one process, 80 lanes of 65536 samples:

| Loop | Million samples per second per core |
|---|---|
| ideal | 4.25 |
| every planned error on | 1.07 |

The planned errors on include slewing and settling, clipping, distortion, charge injection, both kT/C terms,
the OTA noise record, jitter, capacitor mismatch, the CMFB and the comparator's offset and hysteresis. In the
planned loop no step is large enough to slew, so the slewing branch costs only its test. The goal of 1 million
samples per second per core is met with little to spare, and a busy machine reads below it.
