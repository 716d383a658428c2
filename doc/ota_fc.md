# ota_fc: folded-cascode OTA of the first integrator

`ota_fc` is the OTA of the first integrator. It is a fully differential folded cascode with a PMOS input pair and
switched-capacitor common-mode feedback. Step three of the tool (`roctane size`, doc/sizing.md) sized it from the
gm/ID tables for the first integrator's record, and `ota_fc2` (doc/ota_fc2.md) is the same circuit sized for the
second. The device sizes live only in `xschem/ota_fc.sch`, and design/sdm2/report.md (section "Step three: OTA
and switch sizes") lists them with the tool's predictions. This note quotes a few of them and names the run
behind every figure.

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

- Input pair: pfet_01v8_lvt 72/1 in 18 fingers of 4 um, drawn as a common-centroid pair in its own nwell
  tied to the tail. The LVT kind was chosen on the hand sizing, where a pfet_01v8 pair needed about 1.18 V of
  gate-source voltage at ss, -40 C and 1.62 V. The sized LVT pair needs 0.74 V there at the top of the input
  range (0.6 V), which puts the tail node at 1.34 V and leaves 0.28 V for the tail devices.
- Tail: 59.5 uA at tt, 27 C, half from `XMTAIL` (pfet_01v8 288/2, 18 fingers of 16 um) on `vbp` and half from
  `XMTC` (pfet_01v8 26/1, 13 fingers of 2 um) on `vcmfb`. The CMFB acts on the tail because tail noise reaches
  both halves alike and drops out of the differential output. The gate of `XMTC` puts 0.13 pF on `vcmfb`.
- Folding sinks: nfet_01v8 224/8 in 14 fingers of 16 um, 68.7 uA each, mirrored from `XMB1` (16/8, one finger
  of 16 um at `ibias`). Top current sources: pfet_01v8 384/2 in 24 fingers of 16 um, 38.9 uA each, mirrored
  from `XMB3` (48/2 in three fingers). Each mirror row is drawn at one finger width, so every finger of a row
  falls in the same model bin.
- Cascodes: nfet_01v8 96/1 and pfet_01v8 96/1, each in six fingers of 16 um. `vbnc` comes from the diode
  `XMB5` (nfet_01v8 1/2) fed by `XMB4` from `vbp`, and `vbpc` from the diode `XMB7` (pfet_01v8 6/4) fed by
  `XMB6` from `ibias`.
- CMFB: two 7 x 7 um MIM capacitors from the outputs to `vcmfb`, two 5 x 5 um MIM capacitors switched between
  (`vcm`, `vcmref`) in phi1 and (output, `vcmfb`) in phi2. In steady state the output common mode sits at
  `vcm` + (`vcmfb` - `vcmref`). `vcmref` comes from the diode-connected replica `XMB9` (pfet_01v8 18/1, nine
  fingers of 2 um like `XMTC`) at 20 uA from `XMB8`. Step three chooses `XMB9` over the table corners so that
  `vcmref` sits nearest the `vcmfb` that `XMTC` needs, and `ota_dc` prints what is left as `cmfb_err_mv`.
  The switches are minimum transmission gates of nfet_01v8_lvt and pfet_01v8_lvt, because `vcm`, `vcmref` and
  the outputs are mid-rail nodes. The CMFB should be refreshed in the integrator's sampling phase, so that its
  capacitors do not load the outputs while they settle.

## Hand calculation

The numbers below are at tt, 27 C, 1.8 V and `vcmi` = 0.45 V on the schematic, unless a paragraph names another
run. They use the ngspice operating point of `build/tb/ota_dc.spice` at its nulled point, the deck and point
of `make gain-check`, whose formula reads gm, gds and gmbs of one half from it. Every run of ours loads the
kit's ngspice set-up (see "Schematic against the extracted cell" below).

Current. Each folding sink carries 68.65 uA and each top source 38.88 uA, so the tail carries
2 x (68.65 - 38.88) = 59.5 uA (29.9 uA from `XMTAIL` and 29.6 uA from `XMTC`) and the pair 29.8 uA a side. The
sink has 14 fingers of the reference's width, and it gives 2 % less than 14 x 5 uA because its drain sits at
0.25 V against 0.67 V on `XMB1`. With the five bias branches (`ibias` 5.0 uA, `vbp` 5.0 uA, `vbnc` 6.7 uA,
`vbpc` 5.0 uA and `vcmref` 20.0 uA) that is 178.9 uA, and `ota_dc` prints `ota_idd_ua` = 178.94.

Each sink carries 1.15 times the whole tail, 9.1 uA more, so the starving sink of design review finding 25 is
gone. At ss, -40 C, 1.62 V and an input common mode of 0.6 V, where the tool predicts the least ratio (1.135),
a sink carries 68.4 uA against a tail of 60.7 uA, 1.13 times the tail and 7.8 uA more.

DC gain. The input device has gm = 354.6 uS (gm/ID = 11.9 at 29.8 uA). The fold node sees the sink and the
input device, 1/(7.63 uS + 5.36 uS) = 77.0 kOhm. The NMOS cascode (gm + gmb = 966 uS, gds = 4.64 uS) raises it
to (1 + 208) x 77.0 k + 0.22 M = 16.3 MOhm. The PMOS side is (1 + 413) x 112 k + 0.61 M = 46.8 MOhm. In
parallel that is 12.1 MOhm, and the gain is 354.6 uS x 12.1 MOhm = 4290, or 72.65 dB. The NMOS side sets
the output resistance, because the sink's drain sits close to its saturation voltage (0.25 V against 0.135 V)
and its gds is the largest at the fold node.

Closed-loop time constant. The design record (`design/sdm2/blocks.toml`, written by `make blocks`) plans the
first integrator with Ci = 8 pF, Cs = 2 pF and Cp = 0.5 pF, and lists 0.352 pF on each output besides Ci in the
integrating phase (CMFB capacitor, feedforward sum, the OTA's own drains and wiring). The feedback factor is
8 / (8 + 2 + 0.5) = 0.762 and the effective load is 0.352 + 8 x 2.5 / 10.5 = 2.257 pF. With the input device's
354.6 uS, tau = 2.257 pF / (0.762 x 354.6 uS) = 8.35 ns. At 125 C the pair gives 306.9 uS (`make noise-check`
prints it at tt, 125 C, 1.8 V), and tau = 9.65 ns, against the record's 11.5 ns at its gm limit of 256.6 uS.

Slew rate. The pair steers the whole 59.5 uA tail to one side on a large step. The sinks carry more than
that, so both cascodes stay on. On the side that takes the tail, the cascode passes 68.65 - 59.5 = 9.1 uA and
the output rises with 38.9 - 9.1 = 29.8 uA. On the other side the cascode passes the whole sink current and the
output falls with 68.65 - 38.9 = 29.8 uA. Both sides slew with half the tail, 29.8 uA / 2.257 pF = 13.2 V/us,
against the record's 7.58 V/us. The current barely moves at 125 C (29.7 uA a side).

Settling. The largest step is 0.225 V a side. At the start of phi2 the far plate of Cs moves 0.9 V a side in
the 1 ns edge, faster than the OTA answers. The summing node takes 0.9 x 2 / (2 + 0.5 + 8 x 0.352 / 8.352) =
0.63 V of it, and Ci passes 8 / 8.352 of that to the output, so the output first moves 0.61 V the wrong way. It
then slews back with the pair fully steered until the summing node comes within the pair's linear range. The
pair steers fully at sqrt(2) x 2 ID / gm = 0.24 V differential, about 0.12 V a side, which is 0.16 V at the
output. That is 0.61 + 0.225 - 0.16 = 0.68 V at 13.2 V/us, or 52 ns. Linear settling from 0.16 V to 0.1 % of
the step takes ln(0.16 / 0.225e-3) = 6.6 time constants, 55 ns at 27 C and 63 ns at 125 C. With the edge that
is about 108 ns at 27 C and 116 ns at 125 C of the 180 ns phase. The record's time response
(`roctane.loop.models.half_circuit`, 29.8 uA a side, switches at the record's 1443 Ohm in series) leaves
3.4e-6 of the step with 354.6 uS and 1.3e-5 with 306.9 uS, and moves the output 0.53 V the wrong way.

This calculation and the model leave out that the output cannot follow the wrong-way move. At an input
common mode of 0.75 V the plate moves 1.05 V on one side, and the record's excursion is 0.93 V from 0.9 V
(0.70 V against the step on top of the largest output of 0.23 V), past both rails. In the same deck at ss,
125 C, 1.62 V and `vcmi` = 0.35 V, with `vod_target` stepped, the PMOS cascode reaches its saturation voltage
between 0.38 V and 0.40 V a side. The output branch leaves saturation there, long before the excursion, so the
output clips first. `int1_settle` must run that step at transistor level (`roctane:review4:wrong_way_step`).

Swing. At 1.62 V and 125 C, with the outputs at 0.6 V and 1.2 V, the top-source drain sits at 1.42 V. The PMOS
cascode then has 0.22 V against a saturation voltage of 0.14 V, and the top source 0.19 V to 0.20 V against
0.10 V. On the low output the fold node sits at 0.28 V to 0.30 V, which leaves the NMOS cascode at least 0.20 V
of margin and the sink at least 0.10 V. These are operating points of the same deck with `vod_target` = 0.6 V at
ff, fs and ss. The PMOS cascode's gds rises from about 1.5 uS to about 9.5 uS there, so at 125 C and 1.62 V the
gain at the ends of the swing is 3.1 dB to 3.8 dB below the gain at the common mode over the input range
(65.7 dB against 69.0 dB at ff in the sign-off run). At tt, 27 C, 1.8 V the drop is 1.0 dB (72.52 dB to 71.49 dB).

Noise. `ota_dc` prints the in-band (10 Hz to 10 kHz) input noise from `.noise` as `noise_uv`: 8.69 uV at tt,
125 C, 1.62 V on the schematic (`python3 -m roctane.bench.deck build/tb/ota_dc.spice --process tt --temp 125
--vdd 1.62`), against the 9.50 uV that the design record leaves the first OTA for flicker and in-band thermal
noise. The largest of our runs is 9.21 uV on the extracted cell at fs, 125 C, 1.98 V and an input common mode
of 0.35 V, which leaves 3 % of that limit. Flicker noise dominates. ngspice's per-device summary of the same
`.noise` at tt, 125 C, 1.62 V gives the folding sinks 55 % of the in-band power, the input pair 26 % and the
top sources 19 %, almost all of it 1/f.

The OTA's white noise is also held on Ci once a cycle (doc/blocks.md). `make noise-check`
(`python3 -m roctane.blocks.ota_noise_check`) measures an input-referred density of 33.35 nV/rtHz at 1 MHz at
tt, 125 C, 1.8 V, with gm = 306.9 uS in the pair. The pair alone would give 16kT/(3 gm), or 9.77 nV/rtHz, so the
noise factor is 11.6. This misses the record's limit of 3.11 by a factor of 3.7. The noise held on Ci is
2.31e-8 V^2 a sample (within 5 % of the formula of step two), or 1.81e-10 V^2 in band at an OSR of 128, three
times the record's 6.02e-11 V^2. With the flicker and thermal part the OTA's in-band total is about
2.6e-10 V^2 against its share of 1.50e-10 V^2 (`roctane:step3:ota1_noise`). The excess comes from the gm of
the devices beside the pair: at tt, 27 C the sinks have 894 uS and the top sources 613 uS against the pair's
355 uS. The sinks run at gm/ID = 13.0. The report's choice table gives this row gm/ID = 5, but the row's
reference is one 16 um finger at 5 uA, which is the density of gm/ID 13 at L = 8 um.

## Cross-check of the gain

`make gain-check` runs three methods on the schematic at tt, 27 C, 1.8 V: the ac gain at 10 Hz as `ota_dc`
reads it, a 20 Hz sine of 20 uV around the nulled point (slow transient), and the formula above with the
operating-point gm and gds. The test `tests/test_ota_gain.py` holds all three within 1 dB, and it passes on
these sizes.

| Method | Gain |
|---|---|
| ac at 10 Hz | 72.52 dB |
| slow transient | 72.52 dB |
| operating-point formula | 72.65 dB |

## Schematic against the extracted cell

At DC the extracted cell and its schematic must give the same figures, because wiring capacitance cannot move
a current. On the current sizes they do:

| Figure at tt, 27 C, 1.8 V | Schematic | Extracted |
|---|---|---|
| `ota_idd_ua` | 178.94 | 178.94 |
| `cmfb_err_mv` | -3.455 | -3.421 |
| `ugf_mhz` | 25.02 | 24.49 |
| `gain_db` | 72.52 | 72.51 |

The first two rows are what `make extracted-check` prints. The last two come from
`python3 -m roctane.bench.deck build/tb/ota_dc.spice`, with `--netlist build/extracted/ota_fc.spice` for the
extracted cell, whose wiring capacitance lowers the unity-gain frequency.

On the hand sizing they did not agree before the kit's ngspice set-up was loaded (design review case U2 in
doc/design_review.rst). These figures were measured on the hand sizing:

| Figure at tt, 27 C, 1.8 V, hand sizing | Schematic without the kit's set-up | Schematic | Extracted |
|---|---|---|---|
| `ota_idd_ua` | 105.4 | 109.52 | 109.52 |
| `cmfb_err_mv` | +12.65 | -6.14 | -6.28 |
| `ugf_mhz` | 20.57 | 22.12 | 21.89 |
| `gain_db` | 74.14 | 74.38 | 74.38 |

The cause was how ngspice picks the model bin of a device of several fingers. The hand sizing drew, for
example, `MB1` as one nfet_01v8 of W = 8 um in two fingers, and Magic extracts it as two devices of 4 um. The
kit's models are binned by width, and its ngspice set-up (`libs.tech/combined/spinit`, `set ngbehavior=hsa`)
tells ngspice to bin by the finger width. Without it ngspice bins by the total width. Every device whose total
and finger widths fell in different bins then changed: the bias mirrors of the sinks (`MB1`, `MB2`, `MB6`,
`MB8`, 4 um fingers) and the CMFB device `MTC` (6 um fingers). These runs on the hand sizing showed it:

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

That comparison holds at tt only. At the skewed corners the kit shifts the threshold by an amount that depends
on an instance's total width, so the schematic's fingered devices read apart from the extracted cell's single
fingers (doc/sizing.md, `roctane:step3:skewed_op`). In the runs of "Input common-mode range" below,
`cmfb_err_mv` differs by up to 3.2 mV within the input range (-10.85 mV on the schematic against -14.05 mV
extracted at sf, -40 C, 1.62 V, 0.6 V), `ota_idd_ua` by up to 0.9 uA and `gain_db` by up to 0.2 dB.

## Figures after extraction

`signoff run signoff/sdm2.toml` runs `ota_dc` on the extracted `ota_fc` (Magic, capacitance only) at the twelve
corner points and over 40 mismatch samples at tt, 27 C, 1.8 V, all at `vcmi` = 0.45 V. The table gathers the
figures that one such run on these sizes printed into build/signoff/sdm2/spec/ota_dc/*/run.log:

| Figure | Twelve points | 40 samples at tt |
|---|---|---|
| `gain_db` at the common mode | 69.0 dB (ff, 125 C, 1.62 V) to 73.7 dB | 72.1 dB to 72.8 dB |
| `gain_db` at the ends of the swing | 65.7 dB (ff, 125 C, 1.62 V) to 73.1 dB | from 71.1 dB |
| `ugf_mhz` with 2 pF a side | 20.5 to 29.3 | 23.9 to 24.8 |
| `pm_deg` | 74.2 to 76.2 | 75.3 to 76.8 |
| `noise_uv` | 7.4 to 8.9 | 8.1 to 8.4 |
| `ota_idd_ua` | 177.4 to 180.1 | 177.7 to 180.9 |
| `cmfb_err_mv` | -10.5 to +3.8 | -11.1 to +6.0 (sigma 4.1) |
| `op_vos_mv` | | -3.6 to +3.4 (sigma 1.52) |

The specification's DC gain row (at least 60 dB) is met at every point and sample, and so is the record's
9.50 uV of in-band noise. The input offset does not matter in band for a 1-bit loop.

## Input common-mode range

`python3 -m roctane.bench.deck build/tb/ota_dc.spice --netlist build/extracted/ota_fc.spice --process P --temp T
--vdd V --param vcmi=X` runs `ota_dc` on the extracted cell (`signoff extract signoff/sdm2.toml ota_fc`) at
another input common mode. At the low end the LVT pair nears the edge of saturation, because its drain (the
fold node, about 0.3 V) may sit at most a threshold above its gate. The threshold is lowest at fs and ff,
125 C (0.09 V at fs, 0.35 V). At the high end the tail node rises towards `vdd` and the CMFB device on it
leaves saturation at -40 C and 1.62 V. `ota_dc` alone would not show that, because its servo can drive `vcmfb`
anywhere, so the range is judged by `cmfb_err_mv` as well.

| Input common mode | least `gain_db` at the ends of the swing, twelve points | `cmfb_err_mv`, twelve points |
|---|---|---|
| 0.35 V | 64.7 dB (ff, 125 C, 1.62 V) | -9.7 to +4.1 |
| 0.60 V | 66.3 dB (ff, 125 C, 1.62 V) | -12.4 to +3.1 |

The skewed corners are crossings of the specification's ranges. At 1.62 V they give, on the extracted cell
(`gain_db` at the ends of the swing, then `cmfb_err_mv`):

| Point | 0.35 V | 0.45 V | 0.60 V |
|---|---|---|---|
| ff, 125 C | 64.66 dB, -2.6 mV | 65.72 dB, -3.1 mV | 66.30 dB, -4.0 mV |
| fs, 125 C | 62.76 dB, -2.7 mV | 65.29 dB, -3.2 mV | 66.58 dB, -4.0 mV |
| sf, 125 C | 67.08 dB, -5.5 mV | 67.26 dB, -6.2 mV | 67.39 dB, -7.5 mV |
| sf, -40 C | 70.83 dB, -10.3 mV | 70.86 dB, -11.2 mV | 70.89 dB, -14.1 mV |
| ss, -40 C | 71.53 dB, -9.7 mV | 71.57 dB, -10.5 mV | 71.62 dB, -12.4 mV |
| fs, -40 C | 70.51 dB, -6.8 mV | 70.62 dB, -7.3 mV | 70.71 dB, -8.3 mV |

The least gain is 62.76 dB, at the ends of the swing at fs, 125 C, 1.62 V and 0.35 V, which is 2.8 dB above
the specification's 60 dB (66.00 dB at the common mode, 62.92 dB on the schematic). The hand sizing gave
55.1 dB there. The largest CMFB error is -14.1 mV at sf, -40 C, 1.62 V and 0.6 V, where `XMTC` keeps
62 mV between its drain-source voltage and its saturation voltage on the schematic.

Past the ends the range closes quickly. At an input common mode of 0.3 V the gain at the ends of the swing is
60.57 dB on the schematic and 60.38 dB on the extracted cell at fs, 125 C, 1.62 V (63.66 dB and 63.61 dB at ff).
At 0.7 V `cmfb_err_mv` reaches -26.9 mV on the schematic and -32.7 mV extracted at sf, -40 C, 1.62 V, beyond
the 25 mV that step three allows. At 0.8 V it is -94.6 mV at ss and -629 mV at sf, -40 C, 1.62 V on the
schematic, where `XMTC` has left saturation (at ss its drain-source voltage is 0.08 V against a saturation
voltage of 0.23 V). On the hand sizing, review case A1 (doc/design_review.rst) found the clocked CMFB
leaving the output common mode 137 mV low at 0.8 V, ss, -40 C, 1.62 V.

The OTA input common-mode range is therefore 0.35 V to 0.6 V. In the integrators it equals `vcmi` + 0.9 V minus
the signal's common mode, so with `vcmi` = 0.45 V the modulator accepts an input common mode from 0.75 V to
1.0 V. The integrator bench must confirm this at both ends.
