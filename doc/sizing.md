# Step three: gm/ID tables, OTA and switch sizing

Step three turns the block record of step two (`design/sdm2/blocks.toml`) into device sizes. Both integrator
OTAs are the same folded cascode (doc/ota_fc.md): `ota_fc` for the first integrator and `ota_fc2` for the
second. The tool sizes each from its own integrator's record, writes the sizes into the schematics, and
predicts every figure that `ota_dc` prints, so that the predictions can be held against simulation.

## Lookup tables

`roctane lut` (`make luts`) sweeps nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt in ngspice with the
kit's models and its ngspice set-up. The kit's models are binned by width (design review finding 18), so each
kind is swept at the finger widths that the layout generator draws, and the sizing only uses those.

| Axis | Values |
|---|---|
| finger width | nfet_01v8 and pfet_01v8: 1, 2, 4, 8, 16 um; pfet_01v8_lvt: 2, 4, 8 um; nfet_01v8_lvt: 0.42, 1, 2, 4 um |
| length | 0.15, 0.25, 0.5, 1, 2, 4, 8 um (pfet_01v8_lvt from 0.35 um) |
| VGS, VDS, VSB | 0 to 1.8 V in 25 mV steps; 0 to 1.8 V in 50 mV steps (finding 19); 0, 0.2, 0.4, 0.6 V |
| corners | tt at 27 C; ss, ff, sf and fs at -40 C and at 125 C |
| noise grid | VGS in 50 mV steps, VDS at 0.1, 0.2, 0.3, 0.5, 0.9, 1.2 and 1.8 V, VSB 0 |

Voltages are magnitudes, so a pfet's axes are VSG, VSD and the bulk above the source. Each point holds ID, gm,
gds, gmb, the threshold, VDSAT and the gate, drain and source capacitances with their overlap and junction
parts. The noise comes from .noise on the biased device: the white density and the flicker density at 1 Hz with
its exponent, which the kit sets between 0.84 and 1.2, so the flicker density is K / f^ef. One ngspice session
serves one kind at one corner, and the sessions run side by side.

The full tables are about 500 MB and live in `build/luts/`. Each file carries a stamp of the grid, the sweep code
and the kit's model files, and `roctane lut` sweeps again only a file whose stamp is stale. The lines of the
tables that the report quotes are committed in `design/luts/` with their list `slices.toml`, which `roctane size`
writes. `tests/test_gmid_slices.py` sweeps every committed line again in ngspice and fails on any difference
beyond the simulator's noise, so CI never needs the full tables.

`roctane/gmid/table.py` reads a table with cubic splines in VGS, PCHIP in VDS and a parabola in VSB, each in the
logarithm where the line is positive, and answers the gm/ID questions (density, gm/gds, fT, noise, and the
reverse look-ups from gm/ID or density to VGS). The sizing's inner loop calls the tables many thousands of times,
so it reads them through a faster local form (`Quick` in `roctane/gmid/ota.py`): cubic in VGS and VDS, a
parabola in the logarithm across VSB, exact on the grid.

The spot check of finding 18 (`roctane/gmid/spot.py`, in CI from the committed line) sizes a pfet_01v8_lvt from
the table for gm/ID 14 and 150 uS, draws it as 13 fingers of 4 um and simulates it alone: drain current and gm
land within 0.0001 % of the table. The same check fails for a table with gm and gds swapped and for a width off
by a factor of two.

## OTA sizing

### Operating point

`roctane/gmid/ota.py` solves the OTA's DC operating point from the tables at any corner point, with the outputs
held at 0.9 V plus and minus half a differential output, as the servos of `ota_dc` hold them. It starts from
`ibias` (5 uA into `XMB1`), solves the bias branches (`vbp`, `vbpc`, `vbnc`, `vcmref`) as fixed points of their
mirrors and diodes, then each folding branch: the top source's current sets the cascodes' gate-source voltages,
and those set the top-source drain and the fold node. The sink current less the top-source current is the pair's
current. The tail node follows from the pair's gate-source voltage at the input common mode, and the CMFB device
carries what the vbp half of the tail leaves, which gives the `vcmfb` that the servo would find and its error
against `vcmref`.

From the operating point:

- DC gain of a half: gm of the pair times the two output resistances in parallel, each a cascode
  (gm + gmb) / gds over the fold node's 1 / (gds of sink + gds of pair) or over the top source. At the ends of
  the swing the gain is the mean of the two halves at 0.6 V and 1.2 V.
- Unity-gain frequency with ota_dc's 2 pF a side plus the OTA's own drains; phase margin from the fold-node
  pole of the NMOS cascode.
- Slew rate a side with the pair fully steered: the lesser of what the top source leaves on one side and what
  the sink takes on the other, into the record's effective load with the OTA's own drains in place of the
  planned 70 fF.
- Noise: the white and flicker densities of the pair, the sinks and the top sources referred by the pair's gm,
  integrated from 10 Hz to 10 kHz with each device's flicker exponent; the white noise factor against
  16kT / (3 gm).
- Supply current with `ibias`, the least VDS - VDSAT, the pair's gate capacitance.

### Construction and search

A design is built from a handful of choices: gm/ID at tt, 27 C and L for the pair, the sinks, the top sources,
both cascodes and the CMFB device, and the ratio of each sink to the whole tail.

- The pair's current density comes from its gm/ID at tt, 27 C. With one density the pair's gm scales with its
  current at every corner, so the current is the record's gm times 1.1 over the least gm/ID of the nine table
  corners.
- The folding sinks and the ibias row (`XMB1`, `XMB2`, `XMB6`, `XMB8`) share one finger width and length, so
  that the mirror holds over the corners, and so do the top sources, the tail and the vbp row (`XMB3`,
  `XMB4`). Each row's finger width is a choice. Its reference takes 5 uA in the whole number of fingers
  nearest the wanted density, and a density that one finger cannot reach is refused. With one finger in the
  reference the drawn density lies between half and 1.5 times the wanted one, so the report's device table,
  not the choice table, gives each device's gm/ID. Each sink carries the chosen ratio times the whole tail
  (design review finding 25).
- The cascodes take the widest finger of the tables, up to 16 um, that still gives two.
- `XMB5` (the fold node), `XMB7` (the top-source drain) and `XMB8` with `XMB9` (the `vcmref` replica) are chosen
  over all nine table corners: the fold node and the top-source drain as deep in their windows as the corners
  allow (the sink below, the cascode at the low or high end of the swing, the pair at the lowest input common
  mode), and `XMB9` so that `vcmref` sits nearest the `vcmfb` that the CMFB device needs. Nothing is trimmed by
  hand.

The search is a coordinate search over those choices from three starting designs, two passes each. The second
start is the quietest design that met every limit in trials of the first OTA (long sinks in 16 um fingers at
gm/ID 5, wide top sources). It judges each design at both ends of the input common-mode range at the least
supply at every table corner, and at the highest supply at 125 C, where the noise is largest: 26 points for the
first OTA. The best design is judged again at every point of the tables at 1.62 V and 1.98 V, and 1.8 V at tt. A
design that meets every limit below beats one that does not. Among those, the white noise factor comes next and
the current last. A design that misses is ranked by its least slack.

| Limit | Source |
|---|---|
| DC gain at the common mode and at the ends of plus and minus 0.3 V a side | the record (60 dB for the first OTA, the specification's row; 38.6 dB for the second) plus 3 dB at tt, ss and ff, and plus 1 dB at fs and sf, which are crossings |
| gm of the pair | the record, at every point |
| slew rate a side | the record |
| VDS - VDSAT of every device at the common mode | at least 0 |
| flicker and in-band thermal noise at 125 C | the record |
| white noise factor at 125 C | the record's split of the OTA's share; ranked after the other limits, because this topology cannot meet the first OTA's (below) |
| `vcmfb` - `vcmref` | at most 25 mV, half the `out_cm` window |
| the pair's gate capacitance | at most 0.8 of the planned summing-node capacitance |
| each sink over the whole tail | above 1.05 |
| longest row of the layout | at most 300 um |

Two figures are written into the report against the record without entering the ranking: the OTA's sampled
white noise plus its flicker and in-band thermal noise against its whole share of the budget, and the output
range a side over which the output branch stays saturated against the record's excursion (finding 24), which
passes both rails for the first integrator.

### Results for sdm2

`roctane size design/sdm2/target.toml --from-record --jobs 3` on this record (the report's step-three section),
`python3 -m roctane.gmid.check design/sdm2/target.toml` and `signoff run signoff/sdm2.toml` gave:

| | `ota_fc` | `ota_fc2` |
|---|---|---|
| supply current at tt, 27 C, 1.8 V | 178.9 uA | 40.3 uA |
| least gain at the ends of the swing, predicted | 62.9 dB (fs, 125 C, 1.62 V, 0.35 V) | 56.3 dB (fs, 125 C, 1.62 V) |
| the same point, extracted cell | 62.8 dB | 56.1 dB |
| `dc_gain` and `ota2_dc_gain` rows, worst of `signoff run` | 65.7 dB | 56.3 dB |
| in-band flicker and thermal noise at 125 C | 9.08 uV (limit 9.50) | 13.2 uV (limit 36.8) |
| white noise factor at 125 C | 12.3 (limit 3.11) | 6.9 (limit 21.1) |
| cell area | 26,648 um2 | 13,038 um2 |

The first OTA's white noise factor misses the record by far. The nfet_01v8 folding sinks carry a channel
noise near 4kT 2 gm in this kit's tables, against about 4kT 0.85 gm for the pfet_01v8_lvt pair, and each sink
carries more than the whole tail, so the sinks alone add more than the pair. That puts a floor near 5 on the
factor of this topology. With 12.3 the OTA's noise is 3.2e-10 V^2 in band against its share of 1.5e-10 V^2, and
the whole in-band noise sits 82.2 dB below the peak input against the budget's 83 dB. The SNDR row (80 dB) is
decided by the SNDR bench; `roctane:step3:ota1_noise` holds the miss.

### Switches

`roctane/gmid/switches.py` draws each switch of step two's record as nfet_01v8_lvt at L = 0.15 um, with
pfet_01v8_lvt at L = 0.35 um and twice the width for a transmission gate, in fingers of at most 4 um on the
kit's 5 nm grid. It sweeps the drawn form over its node range at all twelve points of the target and grows it
until the worst point holds 0.9 of its limit, leaving a tenth for contacts and wiring.

## Known departures of the tables from the drawn devices

- The tables are swept with one-finger devices. The kit shifts the threshold at its skewed corners by an amount
  that depends on the instance's total width, so a device drawn in the schematic as nf fingers of one instance
  reads a few percent apart from nf single fingers there (up to 8 % in current for a pfet_01v8 2/1 in 13
  fingers at sf, -40 C, in the review of this step). Magic extracts one device a finger, so the extracted cell
  follows the tables, and the schematic's `cmfb_err_mv` at the skewed corners differs from both by several mV.
  At tt the kit applies no shift, and the operating-point check there holds every device within 5 %.
- The tables carry no drain junction area, and `ota_dc`'s load leaves out the CMFB capacitors, so the predicted
  output capacitance is low and the unity-gain frequency reads about 10 % high.
- The switch sweep uses the kit's default contact resistance (nrd, nrs); the schematic symbols write
  0.29 / W. That costs about 5 % of on-resistance, half of the margin kept for contacts and wiring.
- In this kit `fs` is a slow nfet with a fast pfet: the pfet_01v8_lvt's threshold falls to about 0.08 V at
  fs, 125 C, which puts the pair's source near the fold node at the lowest input common mode.

## Speed

`python3 -m roctane.gmid.speed` (`make size-speed`) timed `roctane size` from the target, steps one to three, on
one core at 1231 s, against a goal of 2 minutes. Step three alone (`--from-record`) took 15 minutes in the last
run, on a machine busy with other runs: the search judges about 230 designs for each OTA, the first at 26 points
each, and the switch sweep adds about a minute. The same command swept every table into a scratch folder in
243 s on 8 cores; `roctane lut --jobs 6` into build/luts took 102 s on a quieter machine.

## Checks

- `tests/test_gmid_size.py` holds the sizes in the report against the netlists that xschem writes, and the
  tool's nominal operating point (`design/sdm2/predictions.toml`) against an ngspice operating point of each
  netlist in its testbench, within 5 % in ID and gm and 10 mV in VGS (finding 18).
- `make size-check` (`python3 -m roctane.gmid.check`) runs `ota_dc` on the schematic and on the extracted cell
  at the nominal point and at the point of the least predicted gain, and writes the table beside the
  predictions into the report. This is the second simulation of every figure that the tool predicts.
- The fs crossing of the hand sizing (55.1 dB at fs, 125 C, 1.62 V and an input common mode of 0.35 V) is a
  test on the extracted `ota_fc` (`test_first_ota_holds_its_gain_at_the_fs_crossing`).
