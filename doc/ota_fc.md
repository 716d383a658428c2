# ota_fc: folded-cascode OTA, hand sizing

`ota_fc` is the OTA of both integrators. It is a fully differential folded cascode with a PMOS input pair and
switched-capacitor common-mode feedback, sized by hand here. Step three of the tool will size it again from gm/ID
tables. The device sizes live only in `xschem/ota_fc.sch`; this note quotes a few of them and names the
operating-point figures it used.

## Ports

| Port | Use |
|---|---|
| `vdd`, `vss` | supply, 1.62 V to 1.98 V |
| `inp`, `inn` | inputs; common mode 0.35 V to 0.6 V (nominal `vcmi` = 0.45 V) |
| `outp`, `outn` | outputs; common mode 0.9 V, swing 0.6 V to 1.2 V a side |
| `ibias` | 5 uA reference current into a diode-connected nfet_01v8 |
| `vcm` | output common-mode reference, 0.9 V |
| `vcmfb` | CMFB control node, brought out so that a testbench can drive it |
| `phi1`, `phi1b`, `phi2`, `phi2b` | non-overlapping CMFB phases and their complements |

The gain is positive from `inp - inn` to `outp - outn`.

## Circuit

- Input pair: pfet_01v8_lvt, each in the pair's own nwell tied to the tail. At ss, -40 C and 1.62 V the
  pfet_01v8 pair needs about 1.18 V of gate-source voltage, which leaves under 0.2 V for the tail at an input
  common mode of 0.25 V. The LVT pair needs about 0.75 V there.
- Tail: 40 uA, half from a pfet_01v8 on `vbp` and half from a short pfet_01v8 on `vcmfb`. The CMFB acts on the
  tail because tail noise reaches both halves alike and drops out of the differential output, so the controlled
  device can be small (12/1) and load `vcmfb` lightly.
- Folding sinks: nfet_01v8 of L = 8 um, 40 uA each. Top current sources: pfet_01v8 of L = 4 um, 20 uA each.
  Both are long for flicker noise and wide for headroom.
- Cascodes: nfet_01v8 (L = 1) and pfet_01v8 (L = 0.5), biased by diode-connected devices from `vbp` and `ibias`.
- CMFB: two 7 x 7 um MIM capacitors from the outputs to `vcmfb`, two 5 x 5 um MIM capacitors switched between
  (`vcm`, `vcmref`) in phi1 and (output, `vcmfb`) in phi2. In steady state the output common mode sits at
  `vcm` + (`vcmfb` - `vcmref`). `vcmref` comes from a diode-connected replica of the controlled tail device at
  5 uA. The controlled device runs at a lower source-drain voltage than the replica and must also make up the
  mirror errors of the core, so the replica is drawn narrower than the plain quarter (2 um instead of 3 um),
  which centres the error over the corners. `ota_dc` prints that error as `cmfb_err_mv`.
  The switches are minimum transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, because `vcm`, `vcmref` and
  the outputs are mid-rail nodes. The CMFB should be refreshed in the integrator's sampling phase, so that its
  capacitors do not load the outputs while they settle.

## Hand calculation

The numbers below are at tt, 27 C, 1.8 V on the schematic, with the operating point (gm and gds of one half)
of the run that `make gain-check` makes, unless a paragraph names another run. Every run of ours loads the kit's ngspice set-up (see "Schematic
against the extracted cell" below).

Current. The folding sinks carry 42.3 uA each, not the 40 uA of the 8:1 ratio. Their reference `MB1` is drawn
with 4 um fingers and the sinks with 16 um fingers, and the kit models the two finger widths from different
bins, the narrower about 5 % weaker at this bias. The top sources give 19.6 uA each, so the tail carries
84.6 - 39.2 = 45.4 uA (19.9 uA from `MTAIL` and 25.6 uA from the CMFB device). With the five bias branches of
5 uA (`ibias`, `vbp`, `vbnc`, `vbpc`, `vcmref`) that is 109.6 uA, and `ota_dc` prints `ota_idd_ua` = 109.5.
The larger CMFB current is also why `cmfb_err_mv` reads -6.1 mV. Step three sizes the OTA again from tables
taken at the finger widths that the layout draws.

DC gain. The input device has gm = 305 uS (gm/ID = 13.4 at 22.7 uA). The fold node sees the sink and the input
device, 1/(3.07 uS + 4.73 uS) = 128 kOhm. The NMOS cascode (gm + gmb = 472 uS, gds = 2.36 uS) raises it to
(1 + 201) x 128 k + 0.42 M = 26.2 MOhm. The PMOS side is (1 + 164) x 318 k + 0.41 M = 52.5 MOhm. In parallel
that is 17.5 MOhm, and the gain is 305 uS x 17.5 MOhm = 5330, or 74.5 dB.

Closed-loop time constant. The design record (`design/sdm2/blocks.toml`, written by `make blocks`) plans the
first integrator with Ci = 8 pF, Cs = 2 pF and Cp = 0.5 pF, and lists 0.352 pF on each output besides Ci in the
integrating phase (CMFB capacitor, feedforward sum, the OTA's own drains and wiring). The feedback factor is
8 / (8 + 2 + 0.5) = 0.762 and the effective load is 0.352 + 8 x 2.5 / 10.5 = 2.257 pF. With the input device's
305 uS, tau = 2.257 pF / (0.762 x 305 uS) = 9.7 ns. At 125 C the pair gives 256 uS (the operating point that
`python3 -m roctane.blocks.ota_noise_check` prints at tt, 125 C, 1.8 V), and tau = 11.6 ns.

Slew rate. The pair steers the whole 45.4 uA tail to one side on a large step. The folding sinks carry only
42.3 uA, so on that side the cascode cuts off and the output is pulled up by its top source alone, 19.6 uA,
while the other output moves down with 42.3 - 19.6 = 22.7 uA (design review finding 25). The slower side gives
19.6 uA / 2.257 pF = 8.7 V/us.

Settling. The largest step is 0.225 V a side. At the start of phi2 the far plate of Cs moves 0.9 V a side in
the 1 ns edge, faster than the OTA answers. The summing node takes 0.9 x 2 / (2 + 0.5 + 8 x 0.352 / 8.352) =
0.63 V of it, and Ci passes 8 / 8.352 of that to the output, so the output first moves 0.61 V the wrong way
(0.60 V in the record's time response for this differential step). It then slews back with the pair fully steered until the summing
node comes within the pair's linear range, about 0.1 V, which is 0.14 V at the output. That is 0.83 - 0.14 =
0.69 V at 8.7 V/us, or 79 ns. Linear settling from 0.14 V to 0.1 % of the step takes ln(0.14 / 0.225e-3) = 6.4
time constants, 62 ns at 27 C and 74 ns at 125 C. With the edge that is about 142 ns at 27 C and 154 ns at
125 C of the 180 ns phase. The record's time response (`roctane.loop.models.half_circuit`, 19.6 uA a side,
switches at the record's 1443 Ohm in series) leaves 1.4e-4 of the step with 305 uS and 4.1e-4 with 256 uS.

This calculation and the model leave out that the output cannot follow the wrong-way move. At an input
common mode of 0.75 V the plate moves 1.05 V on one side, and the record's excursion is 0.93 V from 0.9 V
(0.70 V against the step on top of the largest output of 0.23 V), past both rails, so the output branch leaves
saturation and clips first. `int1_settle` must run that step at transistor level
(`roctane:review4:wrong_way_step`).

Swing. At 1.62 V and an output of 1.2 V the two PMOS devices share 0.42 V, and at 0.6 V the two NMOS devices
share 0.6 V. The bias diodes put the fold nodes near 0.35 V and the top-source drains about 0.25 V below `vdd`.
At the ends of the swing the cascodes sit within 0.05 V to 0.1 V of saturation at 125 C, which costs 6 to 7 dB
of gain there.

Noise. Flicker noise of the folding sinks dominates. Referred to the input, a sink contributes
(gm_sink / gm_in)^2 times its own gate noise, which for a fixed W/L and current falls as 1/L^2, so the sinks
have L = 8 um; the top sources follow the same rule at L = 4 um. `ota_dc` prints the in-band (10 Hz to 10 kHz)
input noise from `.noise` as `noise_uv`: 8.4 uV at tt, 125 C, 1.62 V on the schematic
(`python3 -m roctane.bench.deck build/tb/ota_dc.spice --process tt --temp 125 --vdd 1.62`), against the 9.50 uV
that the design record now leaves the first OTA for flicker and in-band thermal noise.

The OTA's white noise is also held on Ci once a cycle (doc/blocks.md). `python3 -m
roctane.blocks.ota_noise_check` measures an input-referred density of 28.09 nV/rtHz at 1 MHz at tt, 125 C,
1.8 V, against 10.7 nV/rtHz for 16kT/(3 gm) of the pair alone at 256 uS. The noise factor is 6.9, because the
folding sinks and top sources carry more gm than the pair. The record allows 3.11, so step three must size
those devices at a low gm/ID.

## Cross-check of the gain

`make gain-check` runs three methods on the schematic at tt, 27 C, 1.8 V: the ac gain at 10 Hz as `ota_dc`
reads it, a 20 Hz sine of 20 uV around the nulled point (slow transient), and the formula above with the
operating-point gm and gds. The test `tests/test_ota_gain.py` holds all three within 1 dB.

| Method | Gain |
|---|---|
| ac at 10 Hz | 74.38 dB |
| slow transient | 74.37 dB |
| operating-point formula | 74.53 dB |

## Schematic against the extracted cell

At DC the extracted cell and its schematic must give the same figures, because wiring capacitance cannot move
a current. Before the kit's ngspice set-up was loaded, they did not:

| Figure at tt, 27 C, 1.8 V | Schematic without the kit's set-up | Schematic | Extracted |
|---|---|---|---|
| `ota_idd_ua` | 105.4 | 109.52 | 109.52 |
| `cmfb_err_mv` | +12.65 | -6.14 | -6.28 |
| `ugf_mhz` | 20.57 | 22.12 | 21.89 |
| `gain_db` | 74.14 | 74.38 | 74.38 |

The cause is how ngspice picks the model bin of a device of several fingers. The schematic draws, for
example, `MB1` as one nfet_01v8 of W = 8 um in two fingers, and Magic extracts it as two devices of 4 um. The
kit's models are binned by width, and its ngspice set-up (`libs.tech/combined/spinit`, `set ngbehavior=hsa`)
tells ngspice to bin by the finger width. Without it ngspice bins by the total width. Every device whose total
and finger widths fall in different bins then changes: the bias mirrors of the sinks (`MB1`, `MB2`, `MB6`,
`MB8`, 4 um fingers) and the CMFB device `MTC` (6 um fingers). These runs showed it:

- `ota_dc` on the schematic with every device of nf fingers written as nf separate single-finger devices gave
  109.5 uA and -6.11 mV, the extracted figures.
- Dropping the diffusion areas and perimeters from either netlist moved `cmfb_err_mv` by 0.23 mV at most and
  left `ota_idd_ua` unchanged in its four printed digits.
- One nfet_01v8 8/8 of two fingers against two of 4/8 at the same bias gives a current ratio of 1.0446
  without the set-up and 1.0000 with it (`test_fingers_binned_by_finger_width` in `tests/test_spice_run.py`).

`roctane.spice.run_deck` now writes the kit's set-up into each run folder as `.spiceinit`, so that every
simulation of ours bins as the kit intends. The sign-off runs simulate the extracted cell, whose devices have
one finger each, so their figures did not move. What is left between the two netlists at DC is the diffusion
geometry (xschem's formula against the drawn areas and perimeters). `make extracted-check` extracts the cell
with `signoff extract` and runs `ota_dc` on both netlists (`python3 -m roctane.bench.extracted`). It fails
where `ota_idd_ua` differs by more than 0.2 % or `cmfb_err_mv` by more than 0.5 mV, and
`tests/test_ota_fc_extracted.py` runs the same comparison on the cell that `make` builds.

## Figures after extraction

`signoff run signoff/sdm2.toml` runs `ota_dc` on the extracted `ota_fc` (Magic, capacitance only) at the twelve
corner points and over 40 mismatch samples at tt. The table gathers the figures that one such run on this
schematic and layout printed into build/signoff/sdm2/spec/ota_dc/*/run.log:

| Figure | Twelve points | 40 samples at tt |
|---|---|---|
| `gain_db` at the common mode | 71.4 dB to 74.7 dB | 73.3 dB to 74.6 dB |
| `gain_db` at the ends of the swing | 65.5 dB (ff, 125 C, 1.62 V) to 73.9 dB | from 72.5 dB |
| `ugf_mhz` with 2 pF a side | 17.6 to 27.7 | |
| `pm_deg` | 80.4 to 81.8 | |
| `noise_uv` | 7.0 to 8.6 | 7.8 to 8.0 |
| `ota_idd_ua` | 107.4 to 111.9 | |
| `cmfb_err_mv` | -22.5 to +9.9 | -17.1 to +4.3 (sigma 4.7) |
| `op_vos_mv` | | -5.8 to +2.4 (sigma 1.67) |

The input offset is larger than a pfet_01v8 pair of the same size would give (sigma 1.08 mV in the review's run),
which does not matter in band for a 1-bit loop.

## Input common-mode range

`python3 -m roctane.bench.deck build/tb/ota_dc.spice --netlist build/extracted/ota_fc.spice --process P --temp T
--vdd V --param vcmi=X` runs `ota_dc` on the extracted cell (`signoff extract signoff/sdm2.toml ota_fc`) at
another input common mode. At the low end the LVT pair leaves saturation when its drain (the fold node, about
0.35 V) comes within a threshold of its gate, which is worst at ff, 125 C. At the high end the tail node rises
towards `vdd` and the CMFB device on it leaves saturation at ss, -40 C, 1.62 V; `ota_dc` alone would not show
that, because its servo can drive `vcmfb` anywhere, so the range is judged by `cmfb_err_mv` as well.

| Input common mode | least `gain_db`, twelve points | `cmfb_err_mv`, twelve points |
|---|---|---|
| 0.35 V | 62.4 dB (ff, 125 C, 1.62 V) | -21.3 to +10.4 |
| 0.60 V | 66.5 dB (ff, 125 C, 1.62 V) | -25.2 to +9.4 |

On the schematic, an input common mode of 0.3 V gives 59.0 dB at ff, 125 C, 1.62 V. At 0.8 V the clocked CMFB
leaves the output common mode 137 mV low at ss, -40 C, 1.62 V (review case A1 in doc/design_review.rst).

The OTA input common-mode range is therefore 0.35 V to 0.6 V. In the integrators it equals `vcmi` + 0.9 V minus
the signal's common mode, so with `vcmi` = 0.45 V the modulator accepts an input common mode from 0.75 V to
1.0 V. The integrator bench must confirm this at both ends.
