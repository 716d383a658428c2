# ota_fc2: folded-cascode OTA of the second integrator

`ota_fc2` is the OTA of the second integrator. It is the circuit of `ota_fc` (doc/ota_fc.md describes the
folded cascode, its bias branches and the CMFB), sized by step three (`roctane size`, doc/sizing.md) for the
second integrator's record. The second integrator asks for far less than the first (38.6 dB of gain,
67.9 uS of gm and 4.63 V/us), so the OTA draws about a quarter of the first one's current. The sizes live only
in `xschem/ota_fc2.sch`, and design/sdm2/report.md (section "ota_fc2 (int2)") lists them with the tool's
predictions. Its testbench `ota_dc2` is `ota_dc` with `ota_fc2` in place of `ota_fc`.

## Ports

The ports are those of `ota_fc`.

| Port | Use |
|---|---|
| `vdd`, `vss` | supply, 1.62 V to 1.98 V |
| `inp`, `inn` | inputs; common mode 0.45 V (`vcmi`), the only point that the record gives for this OTA |
| `outp`, `outn` | outputs; common mode 0.9 V, swing 0.6 V to 1.2 V a side |
| `ibias` | 5 uA reference current into a diode-connected nfet_01v8 |
| `vcm` | output common-mode reference, 0.9 V |
| `vcmfb` | CMFB control node, brought out so that a testbench can drive it |
| `phi1`, `phi1b`, `phi2`, `phi2b` | non-overlapping CMFB phases and their complements |

## Sizes and currents

The currents are the ngspice operating point of `build/tb/ota_dc2.spice` at its nulled point at tt, 27 C,
1.8 V and `vcmi` = 0.45 V.

| Devices | Kind | W/L (um) | Fingers | ID (uA) |
|---|---|---|---|---|
| `XMINA`, `XMINB` (input pair) | pfet_01v8_lvt | 64/1 | 16 of 4 um | 5.38 each |
| `XMTAIL` (tail on `vbp`) | pfet_01v8 | 22/4 | 11 of 2 um | 5.48 |
| `XMTC` (tail on `vcmfb`) | pfet_01v8 | 6/1 | 3 of 2 um | 5.28 |
| `XMSA`, `XMSB` (folding sinks) | nfet_01v8 | 26/8 | 13 of 2 um | 12.63 each |
| `XMPSA`, `XMPSB` (top sources) | pfet_01v8 | 30/4 | 15 of 2 um | 7.26 each |
| `XMNCA`, `XMNCB` (NMOS cascodes) | nfet_01v8 | 6/1 | 3 of 2 um | 7.26 each |
| `XMPCA`, `XMPCB` (PMOS cascodes) | pfet_01v8 | 8/0.5 | 2 of 4 um | 7.26 each |

The bias branches carry 5.0 uA (`ibias` into `XMB1`, 10/8 in five fingers), 5.0 uA (`vbp`), 2.0 uA (`vbnc`),
1.0 uA (`vbpc`) and 2.0 uA (`vcmref`, the replica `XMB9` of 2/1). The CMFB capacitors and switches are those of
`ota_fc`. With the two sinks that is 40.2 uA, and `ota_dc2` prints `ota_idd_ua` = 40.24.

The tail carries 10.76 uA, so the pair runs at gm = 86.7 uS (gm/ID = 16.1), and 75.7 uS at tt, 125 C. Each sink
carries 1.17 times the whole tail (1.9 uA more), so both halves slew with half the tail, 5.38 uA.

## Hand figures

With the record's loads of the second integrator (Ci = 2 pF, Cs = 0.5 pF, Cp = 0.25 pF and 0.432 pF on each
output), the feedback factor is 0.727 and the effective load 0.978 pF.

- DC gain: 86.7 uS into 17.7 MOhm (28.9 MOhm on the NMOS side, 45.5 MOhm on the PMOS side) is 63.7 dB by the
  formula of doc/ota_fc.md. `ota_dc2` reads 63.35 dB at 10 Hz.
- Time constant: 0.978 pF / (0.727 x 86.7 uS) = 15.5 ns at 27 C and 17.8 ns at 125 C, against the record's
  19.8 ns.
- Slew rate: 5.38 uA / 0.978 pF = 5.50 V/us a side, against the record's 4.63 V/us.
- Excursion: at fs, 125 C, 1.62 V the PMOS cascode keeps 61 mV above its saturation voltage at the record's
  excursion of 272 mV a side and reaches it at about 0.33 V a side (the same deck with `vod_target` stepped).

The folding sinks and top sources sit close to the edge of saturation at the common mode. At sf, -40 C,
1.62 V the sinks keep 40 mV between their drain-source voltage and their saturation voltage, and the top
sources 25 mV.

## Figures

At tt, 27 C, 1.8 V, `python3 -m roctane.bench.deck build/tb/ota_dc2.spice` on the schematic and with
`--netlist build/extracted/ota_fc2.spice` on the cell that `signoff extract signoff/sdm2.toml ota_fc2` writes:

| Figure | Schematic | Extracted |
|---|---|---|
| `ota_idd_ua` | 40.24 | 40.24 |
| `cmfb_err_mv` | 11.38 | 11.35 |
| `ugf_mhz` with 2 pF a side | 6.253 | 6.142 |
| `pm_deg` | 85.74 | 83.82 |
| `gain_db` at the common mode | 63.35 | 63.36 |
| `gain_db` at the ends of the swing | 61.99 | 62.00 |
| `noise_uv` | 12.70 | 12.71 |

`signoff run signoff/sdm2.toml` runs `ota_dc2` on the extracted cell at the twelve corner points, at
`vcmi` = 0.45 V. One run on these sizes printed into build/signoff/sdm2/spec/ota_dc2/*/run.log:

| Figure | Twelve points |
|---|---|
| `gain_db` at the common mode | 61.4 dB (ff, -40 C, 1.62 V) to 64.4 dB |
| `gain_db` at the ends of the swing | 56.3 dB (ff, 125 C, 1.62 V) to 62.6 dB |
| `ugf_mhz` with 2 pF a side | 5.2 to 7.1 |
| `pm_deg` | 83.3 to 84.0 |
| `noise_uv` | 11.8 to 13.8 |
| `ota_idd_ua` | 39.9 to 40.5 |
| `cmfb_err_mv` | +3.2 to +20.7 |

These figures meet the record. The least gain is 17.7 dB above the sign-off row `ota2_dc_gain` (38.6 dB), and
the in-band noise is well under the record's 36.75 uV. The CMFB error is positive at every point and reaches
+20.7 mV at ff, 125 C, 1.98 V, within the 25 mV that step three allows but with little room. No mismatch
samples of `ota_dc2` are run yet. The white noise factor of this OTA is not measured, because `make noise-check`
runs the first integrator only. The tool predicts 6.92 at worst (design/sdm2/report.md) against the record's
21.14.
