# Behavioural loop

`roctane/loop/` is step one of the tool. It runs a switched-capacitor delta-sigma modulator sample by sample
with the circuit errors of "A Behavioral Simulator for Sigma-Delta Analog to Digital Converters" (Section 3.2
and Appendix A), measures its spectrum, and gives later steps and the SNDR bench their loop. Every error is its
own parameter with a unit and is off by default, so a study can switch one on at a time.

## Loop description

A topology (`topology.py`) is a list of capacitor branches into integrators. Each branch has a gain, the ratio of
its capacitor to the integrating capacitor, and samples a weighted sum of the input `u`, the DAC level `v`, an
integrator output as it was at the decision (`xN`) or an integrator output already updated in this cycle
(`xN+`, a non-delaying path). The integrators settle in a stated order, and the quantizer sums `u` and the
integrator outputs with fixed weights. `Topology.abcd()` gives the linear state-space form that the algebra
(doc/loop_algebra.md) works on.

| Topology | Source | Quantizer |
|---|---|---|
| `feedforward2(k1, k2)` | the proving block (architecture note, section Loop) | 1 bit |
| `feedforward3()` | the feedforward paper, Section II, Figure 2 | 5 bits |
| `traditional3()` | the feedforward paper, Figure 1 | 5 bits |
| `interpolative3()` | the thesis, Section 3.4 and Appendix C | 4 bits |
| `cascade(L, levels)` | the thesis, Section 3.1.1, Figure 3.2 | any |
| `quantizer_only(levels)` | an oversampled quantizer without shaping | any |

### The proving loop

Both integrators delay. The comparator decides at the end of phi1 on the passive sum of u, x1 and x2, and the
DAC acts in phi2, so that

    x1[n+1] = x1[n] + k1 (u[n] - v[n])
    x2[n+1] = x2[n] + k2 x1[n]
    v[n]    = sign(u[n] + (2 / k1) x1[n] + (1 / (k1 k2)) x2[n])

which gives NTF = (1 - z^-1)^2 and STF = 1 for any k1 and k2. The passive sum divides its input by the sum of
the weights, 1 + 2/k1 + 1/(k1 k2) (25 at k1 = k2 = 0.25), which matters only for the comparator's offset and
hysteresis. Full scale is the DAC level, vrefp - vrefn = 0.9 V differential, and 0 dBFS is a sine of that peak.

### Simulation

`simulate()` runs many lanes at once, held as (levels, seeds). The input levels share every random draw of a
seed, and a seed fixes the white noise, the OTA noise record, the jitter, the capacitor mismatch, the charge
injection mismatch and a random start of the integrators within 1 mV. Each cycle the quantizer decides, then
the integrators settle stage by stage, where a stage is a run of the settling order in which no integrator reads
another's new output. Within a stage the circuit errors are applied in this order: input noise, distortion,
charge injection, slewing and settling, leak, common-mode feedback, clipping.

The integrators are differential. Each side of each integrator is run, because distortion, charge injection,
mismatch and clipping act on a side, and the quantizer decides on the difference of the sides. An ideal CMFB
returns the common mode of each integrator to its static error after every cycle.

`sweep()` measures every lane, averages signal and noise powers over the seeds and returns the SNDR curve, its
peak, the dynamic range and the largest output of each integrator a side.

## Circuit errors

| Error | Parameter (unit) | Model |
|---|---|---|
| finite OTA gain | `dc_gain` (V/V), `parasitic_f` (F) | charge balance of the bottom-plate integrator: pole (1 + (1 + kp)/A) / (1 + (1 + k + kp)/A), branch gains divided by 1 + (1 + k + kp)/A, with k the sum of branch gains and kp = Cp/Ci |
| two-pole settling | `Settling`: `gm_s` (S), `load_f` (F), `switch_ohm` (Ohm), `phase_s` (s), `edge_s` (s) | the integrating phase of A.9's circuit solved in time for each size of step (`half_circuit_error()`): the far plate of Cs ramps over the edge, through the switches into the summing node with Cp, Ci to the output with CL, and a square-law pair of gm; the kick through Ci first moves the output the wrong way |
| slew rate | `slew_v_per_s` (V/s, a side) | the pair's current limit, the slew rate times the load besides Ci plus Ci in series with Cs and Cp; without a `Settling` the step is cut at what slews in half a period |
| output clipping | `swing_v` (V, a side) | each side is held within the swing around the common mode |
| harmonic distortion | `distortion` (1/V to 1/V^4) | equation 3.14 on each side's input step; `distortion_coefficients()` gives a0 to a3 from measured HD2 to HD5 (3.15 to 3.18) |
| charge injection | `injection_v` (V, a side), `injection_mismatch` | added to each side every cycle; `charge_injection()` solves 3.22 to 3.25 for a given switch |
| kT/C noise | `noise_sampling_v2`, `noise_integrating_v2` (V^2, a side) | two white terms, one for each phase, referred to the integrator's input; `ktc()` gives kT/C |
| sampled OTA noise | `noise_ota_sampled_v2` (V^2, a side) | the OTA's white noise that the integrating phase leaves on Ci, a white term each cycle referred to the integrator's input; `roctane.blocks.ota_noise.sampled_v2()` gives it from the noise factor, beta and the effective load (doc/blocks.md) |
| OTA noise | `ota_noise`, a `NoiseSpectrum` (V^2/Hz) | differential and input-referred, white or given at frequencies; a record with that one-sided density is synthesised over the whole run, so flicker noise lands in band with its density |
| clock jitter | `jitter_rms_s` (s) | the input is sampled at n Ts plus a normal draw of the given rms |
| capacitor mismatch | `cap_mismatch` (relative sigma) | every branch capacitor and integrating capacitor of each side is drawn once a seed, which upsets each branch gain and the balance of the sides |
| common-mode errors | `input_cm_v`, `out_cm_error_v` (V) | the common mode of u - v reaches both sides, and the CMFB's static error shifts both outputs, which costs swing on one side |
| quantizer | `Quantizer`: `offset_v`, `hysteresis_v` (V) | levels evenly spaced over plus and minus the DAC level; offset and hysteresis act at the quantizer input, after the passive sum; the previous level holds until the input leaves its interval by half the hysteresis |

A model fed a missing, negative or non-finite parameter raises `ParameterError` naming the parameter and its
unit (`from_mapping()` builds a model from a TOML table and also refuses unknown keys).

### Where we depart from the printed equations

The thesis is a text rendering, and some of its equations are damaged or do not fit a circuit that holds its
charge. We use the forms below.

- Finite gain. Equation 3.8 keeps A/(1 + A) of the output, which leaves out the capacitor ratio. We use the
  charge balance above, which reduces to a pole of about 1 - k/A.
- Appendix A. The printed A.6 has Y_g1 = C_g1 / (R_g1 s C_g1 + 1), which is not an admittance; the series
  switch and capacitor give s C_g1 / (1 + s R_g1 C_g1), and only with that form does A.8 follow from A.5. A.7 is
  printed as Y_g1 = s C_int where Y_f1 is meant. The denominator A.9 itself is used as printed.
- Equation 3.19 multiplies the whole integrator output by the settling factor. A held integrator keeps its
  charge, so we apply the settling to the step of the cycle only. Applied to the whole output it would act as
  a leak of exp(-T/tau) a cycle.
- Equation 3.19 also gives both exponentials of A.9 a unit residue. In the circuit the kick of the summing
  node couples through Ci and moves the output the wrong way first, which roughly doubles what the OTA must
  slew. At the 230 uS that 3.19 with slewing gave for 0.1 % in the first integrator, the circuit leaves
  1.87 % (design review of step two, finding S1). We therefore solve A.9's circuit in time, with the pair's current limit, and the loop looks each step
  up in a table of that response over step sizes, built once for each run.
- Equations 3.17 and 3.18 carry HD2 where the fourth and fifth harmonics of V^4 and V^5 give HD4 and HD5.
- Equation 3.26 multiplies the sample index by (1 + jitter rand), so the timing error would grow with the index
  and, over 2^17 samples, make the phase of the input random. The text describes a deviation around each ideal
  sample time, which is what we draw.
- Equations 3.26 and 3.27 draw uniformly within a maximum. We draw normally with a given sigma, because that is
  how jitter and capacitor matching are specified.
- Figure 3.29 runs two single-ended loops, each with its own quantizer, and subtracts their outputs. The
  proving block has one comparator that decides on the differential sum, so our loop runs the two sides of each
  integrator and decides on their difference.
- The normalised charge-injection equation 3.25 was checked against a direct integration of the two capacitors
  and the closing channel in physical units (`tests/test_loop_models.py`).

## Lanes that blow up

A lane whose integrator passes ten times the DAC level on a side, or overflows, is marked unstable
(`UNSTABLE_FACTOR` in `roctane/loop/simulate.py`). The mark comes from the peak that each block of 4096
cycles already keeps, so it costs nothing a cycle, and an overflow stays in its own lane. A level with an
unstable lane in any seed reads nan and is left out of the peak, the dynamic range and the swings that step
two takes, and a sweep with no stable level has no peak. The paper's Figure 1 loop (`traditional3`) with a
cubic term of 10 /V^2 diverges at every level and is marked so
(`test_strong_cubic_term_throws_the_figure_one_loop_out`). An integrator with a `swing_v` clip never passes
the bound, so a planned loop that clips and diverges is not marked. It reads as a low SNDR, which the
target's `peak_sndr_db` catches (the same Figure 1 loop clipped at 0.6 V read -6.8 dB in the review of this
change, doc/design_review.rst, R4-5).

## Measurement

`spectrum.py` defines each figure once.

- Window: 4-term Blackman-Harris, periodic. A coherent tone (an odd number of whole cycles in the record)
  falls on bins k0 - 3 to k0 + 3, and DC on bins 0 to 3.
- Signal: the power in the tone's seven bins. The tone's bins must lie inside the band and clear of DC, so an
  input just outside the band is never counted as signal.
- Noise: the power in the band's other bins from bin 4 up, so harmonics count as noise. The DC and signal
  bins are filled with the mean density of the counted bins.
- Peak SNDR: signal and noise powers averaged over the seeds at each level, SNDR per level, and the largest.
- Dynamic range: full-scale sine power over the mean noise at the levels at or below -40 dBFS (the thesis's
  equation 2.7, with the noise taken where it no longer depends on the input).

## Target and planned blocks

`roctane loop design/sdm2/target.toml` runs the proving loop twice, with ideal blocks and with the planned
blocks of the target's [plan] tables, prints peak SQNR, peak SNDR, dynamic range, the largest integrator
outputs and any unstable levels, and writes `design/sdm2/loop.toml`. It exits 1 when the planned peak SNDR
misses the target's `peak_sndr_db`, as it does for a `ci_f` of 6.4 written in farads. Step
two (doc/blocks.md) holds these planned figures against the limits it derives. The figures below are the
target's, and the limits are those of `design/sdm2/report.md` by `make blocks`.

| Figure | First integrator | Second integrator | Source |
|---|---|---|---|
| Ci, Cs | 8 pF, 2 pF | 2 pF, 0.5 pF | k = 0.25; Cs above the 1.80 pF that step two derives from kT/C |
| OTA DC gain | 60 dB | 60 dB | the specification's limit for the first OTA |
| gm, summing node | 380 uS, 0.5 pF | 140 uS, 0.25 pF | step two's settling limits (257 uS and 68 uS) with margin |
| load besides Ci | 0.352 pF integrating, 0.905 pF sampling | 0.432 pF, 0.485 pF | listed capacitor by capacitor (doc/blocks.md) |
| switch resistance in phi2 | 1.4 kOhm | 4 kOhm | two switches in series, below step two's 1.44 kOhm and 9.9 kOhm |
| input-pair tail | 52 uA | 20 uA | half of it slews each side into the effective load; step two's limits are 34 uA and 9 uA |
| swing a side | 0.3 V | 0.3 V | budget at ss, -40 C, 1.62 V |
| HD3 at 0.2 V | -80 dB | -80 dB | assumed; HD2 cancels between the sides |
| in-band OTA noise | 8.5 uV, 20 kHz corner | 20 uV | below step two's 9.50 uV and 36.8 uV |
| OTA noise factor | 2.5 | 2.5 | below step two's 3.11 and 21.1; the sampled white noise of each integrating phase |
| kT/C | both phases at 125 C | both phases at 125 C | the noise budget |
| charge injection | 2/0.15 um switch | 1/0.15 um switch | equations 3.22 to 3.25 with the plan's mobility, Cox and gate drive, 10 % mismatch between sides |
| jitter, mismatch | 1 ns rms, 0.1 % | | assumed |
| common mode | 0.1 V at the input, 20 mV CMFB error | | input common mode 1.0 V against 0.9 V; doc/ota_fc.md |
| comparator | 5 mV offset, 2 mV hysteresis | | assumed |

## Speed

The loop is vectorised over input levels and seeds, and the cycle loop is plain numpy on small arrays, so its
cost is set by the number of numpy calls a cycle rather than by the lane count. `python -m roctane.loop.speed`
(or `make loop-speed`) reports samples per second of one process for a batch of 80 lanes (20 levels, 4 seeds).
Figures are in doc/loop_study.md.
