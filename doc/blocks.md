# Step two: block specifications

`roctane blocks TARGET` runs step one (the behavioural loop of doc/loop.md) and step two. It writes three
files beside the target: `loop.toml` (step one), `blocks.toml` (every specification with the figures it came
from) and `report.md` (the same figures explained). `make blocks` runs it on `design/sdm2/target.toml` with one
worker a core. The figures quoted here come from that run and are in `design/sdm2/report.md`.

The derivation reads three tables of the target besides the requirement itself:

| Table | Holds |
|---|---|
| `[budget]` | the noise budget and its shares, the settling error and phase, the edge time, the swing margin, the gm/ID that links slew rate to gm, the switches' share of the settling time, and the peak SNDR a comparator error may cost |
| `[common_mode]` | the input common-mode range, `vcmi` and `vcm` |
| `[plan]` | the planned block figures: capacitors, parasitics, loads and the figures that step one's planned run uses |

A missing, garbled or unknown field stops the run before any simulation, names the field, and leaves every
file as it was.

## How each limit is found

- Noise. The ideal loop's peak SQNR and its level give the in-band quantization noise. The budget of the
  architecture note puts the whole in-band noise 83 dB below the peak input, and what quantization leaves is
  shared out by `[budget]`: kT/C of the first integrator, the first OTA, the second integrator, jitter and a
  reserve. kT/C is taken at the hottest corner, so the budget holds at every corner.
- Sampling capacitor. kT/C is kept as two terms of kT/Cs a side, one for each phase
  (`roctane/blocks/ktc.py`). Both phases and both sides give 4kT/(Cs OSR) in band, which sets the least Cs.
- Second integrator. Its input noise reaches the modulator input through the inverse of the first integrator,
  which keeps pi^2 / (3 OSR^2 k1^2) of a white noise's in-band power (3.2e-3 for the proving loop).
- DC gain. The leak of a finite-gain integrator moves an NTF zero from 1 to 1 - delta. Over the band this
  raises the quantization noise by 1 + (5/3)(delta/wb)^2, and the target allows 0.1 dB for each zero. The
  first OTA also carries the specification's 60 dB row, which is the larger.
- Output swing. The largest integrator output of step one's planned run up to its peak level, plus 20 %.
- GBW and slew rate. The largest single-cycle step (full-scale input against a DAC of the opposite sign for the
  first integrator, the first integrator at its swing for the second) must settle to 0.1 % in 180 ns. The
  integrating phase of the thesis's A.9 circuit (Appendix A) is solved in time: the far plate of Cs ramps over
  a 1 ns edge, the charge flows through the switches into the summing node with Cp, and Ci feeds the output
  with CL, driven by a square-law input pair. The kick of the summing node couples through Ci and moves the
  output the wrong way first, so slewing and linear settling come out together, with both poles and the
  switches at their limit. The pair's current limit follows from gm through its gm/ID, because half the tail
  slews each output. The least gm that meets the error is the limit, and GBW is gm over 2 pi times the
  effective load. The loop uses the same response, tabulated over step sizes.
- Switches. The integrating path's switches get a share of the OTA's time constant. The sampling path's
  switches must settle a single RC to half an LSB at the target's SNDR in the phase. Each switch is then swept
  over its node range at all twelve corner points (`roctane/blocks/switches.py`), first at a reference size
  and then at widths scaled by its miss, until its worst point lies within 5 % under the limit or the width
  reaches the kit's 0.42 um. Ron does not fall as 1/W, so one scaling from the reference size can miss by a
  quarter (design review of step two, finding S3). Mid-rail switches are LVT transmission gates. The
  virtual-ground and `vcmi` switches are LVT nfets. Their limit holds over the settled range of the summing
  node, and the kick is left to the integrator's settling testbench, because a static sweep over the kick
  overstates the resistance of a switch that conducts through its lower terminal (finding S4).
- Clock and comparator. Charge moves from phi2d rising, so phi2 is high for the 2 ns delay of phi2d and the
  180 ns phase, and the non-overlap gap is what half a period leaves after that and one edge. The comparator
  decides when phi1 falls, and its decision must be valid one edge before phi2d rises, where the DAC switches
  close. Offset and hysteresis are searched on a grid in the
  loop, and the limit is the largest value that costs at most 1 dB of peak SNDR and keeps both integrators in
  their swing.
- Jitter. The share of the noise budget at the band edge with the peak input.

Each limit is then confirmed by a loop run with that block at its limit and every other block as planned, and
must keep the target's peak SNDR. One more run has ideal blocks with every noise source at its limit and must
reach the 83 dB of the budget. The planned figures of the target are held against the limits too, and a miss
makes the command exit 1.

## kT/C against .noise

`roctane/blocks/ktc_noise.py` runs one ngspice session with two circuits. The static sampled case holds
nfet_01v8_lvt switches on around a capacitor in bottom-plate sampling, and its integrated .noise is compared
with the sampling-phase term. The integrating case holds Cs between two such switches into an integrator
around a noiseless high-gain amplifier, and its output noise, referred by (Ci/Cs)^2, is compared with the
integrating-phase term. The amplifier is ideal because the OTA's noise is a separate figure of ours.

The kit's channel noise of an on switch with no voltage across it reads low. At tt, 125 C, 1.8 V with
Cs = 1 pF, .noise gives 0.874 of kT/Cs for both terms, so the formula sits 14 % above it and outside the 10 %
band. At ss, -40 C, 1.62 V with Cs = 2 pF it gives 0.743, and the formula sits 34 % above it. Its BSIM4 models use
tnoimod = 1, and with tnoimod = 0 in a scratch copy the same deck gives 0.994. No switch size, corner or
temperature brings the kit inside the band (L of 2 to 8 um comes closest, at 0.907). The plain comparison
therefore stays as a strict xfail at both points and is listed as `roctane:step2:ktc_noise_kit`. A second
comparison multiplies the formula by the kit's own channel-noise factor, measured in the same session from the
low-frequency noise density and the AC corner of each circuit. It runs at both points, which differ in
process, temperature, supply and both capacitors, so it checks the capacitance, temperature and phase
dependence of the formula and its referral (a formula with its temperature or its capacitance held fixed
fails it). It is the test that the `ktc_factor_two` fault must fail.

The formula is the larger of the two, so a limit derived from it is on the safe side of the kit.

## Switch on-resistance

The sweep puts 1 mV across the switch, centred on the node voltage, in a DC sweep, and averages the two
terminal currents so that leakage cancels. One ngspice session serves a process corner and runs its four
supply and temperature points inside it. A switch that does not conduct reads as infinite, never as a skipped
point. At one point the sweep agrees with the -3 dB corner of the same switch into 1 pF within 0.2 %.

Design review finding 1 is kept as a test. The standard gate (nfet_01v8 1/0.15 with pfet_01v8 2/0.15) passing
0.9 V at ss, -40 C, 1.62 V reads 791 kOhm, the worst of its twelve points. The kit has no pfet_01v8_lvt
shorter than 0.35 um, so the LVT gate of the same sizes cannot be simulated (a strict xfail, listed as
`roctane:step2:lvt_gate_same_size`). With the shortest LVT pfet, 2/0.35, the gate reads 12.7 kOhm.

## Not derived here

- The passive sum's switches at the comparator input come with the whole block.
- The gain at the ends of the swing is measured by the `ota_dc` testbench.
- OTA white noise folds when it is sampled. The OTA limits are for the noise that reaches the band, and step
  three counts the folding.
