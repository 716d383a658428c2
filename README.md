# Roctane

Roctane is a Python sizing tool for switched-capacitor delta-sigma modulators on the SKY130 1.8 V devices. It is
proved on one modulator, `sdm2` (second order, 1 bit, feedforward, fs = 2.56 MHz, OSR 128), which we size, draw
with our own klayout.db generators, extract and sign off. The requirements are in the specification and the
architecture note of the project; doc/ holds our design notes and the review table.

So far the repository carries the two folded-cascode OTAs `ota_fc` and `ota_fc2` from schematic through layout,
extraction and sign-off, and the first three steps of the tool: the behavioural loop (doc/loop.md, with its
studies in doc/loop_study.md), the block specifications of a target (doc/blocks.md, with the record of the
proving block in `design/sdm2/`), and the gm/ID tables with the OTA and switch sizing (doc/sizing.md). What is not built yet is listed in `signoff/pending`.

## Set-up on a fresh machine

    make          # installs the Python packages, then the main job on the default target sdm2: netlists and GDS
                  # of every cell, into build/
    make test     # every test, then `signoff run signoff/sdm2.toml`

The first command runs `pip install -e ".[test]"` into the `python3` on PATH once (numpy, scipy, the klayout
module and pytest, from `pyproject.toml`) and leaves the stamp `build/.installed`, so it installs again only
when `pyproject.toml` changes or after `make clean`. The EDA tools of the table below are not installed by it.
`.ci/run` runs both commands and prints `signoff/pending`. `PDK_ROOT` must point at the open_pdks install that
holds `sky130A`.

## Tools

| Tool | Version | Use |
|---|---|---|
| ngspice | 45 | every simulation, with the kit's `libs.tech/combined` models and its ngspice set-up (`spinit`) |
| xschem | 3.4 | schematics, symbols and testbenches, netlisted in batch by make |
| KLayout | 0.30, Python module klayout.db | layout generators in `layout/` |
| Magic | 8.3 | extraction, run by the sign-off command |
| netgen | 1.5 | LVS, run by the sign-off command |
| OpenVAF | OpenVAF-reloaded | the Verilog-A model (a later step) |
| Python | 3.11, with numpy, scipy and pytest | the `roctane` package and its tests |
| `signoff` | as installed | the project's sign-off (`signoff help`) |

Every package that the specification names is served on this machine as named.

Sign-off is the `signoff` command alone. Its last line decides: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which CI prints at the end of each run.

## Layout of the repository

| Path | Contents |
|---|---|
| `roctane/` | the Python package: behavioural loop (`loop/`), block specifications (`blocks/`), gm/ID tables and sizing (`gmid/`), target reader (`target.py`), the `roctane` command (`cli.py`), ngspice runner (`spice/`), bench helpers (`bench/`) |
| `design/` | design records, one folder a target; `design/sdm2/` holds the proving block's target and the generated `loop.toml`, `blocks.toml` and `report.md` |
| `xschem/` | cell schematics and symbols, testbenches under `xschem/tb/`, the project's `xschemrc` |
| `layout/` | `tech.py` (layers and rules), `primitives/` (one generator a primitive), `cells/` (one module a cell, run as `python3 -m layout.cells.CELL NETLIST GDS`), `netlist.py` (size reader) |
| `signoff/` | `sdm2.toml`, the locked `sdm2.limits.toml`, `pending` |
| `doc/` | design notes and the design review table |
| `tests/` | pytest suites; `cases/` holds inputs we wrote, `fixtures/` files from elsewhere, `faults/` planted faults |
| `build/` | everything make builds; never committed |

## Useful targets

| Target | Does |
|---|---|
| `make install` | the Python packages alone (the stamp `build/.installed`) |
| `make netlists` | xschem netlists of the cells (LVS form) and of the testbenches |
| `make gds` | `build/gds/CELL.gds` from `layout/cells/CELL.py`, sizes read from the cell's netlist |
| `make gain-check` | `ota_fc` DC gain three ways at tt, 27 C, 1.8 V: ac, slow transient, operating-point formula |
| `make extracted-check` | `ota_dc` on the schematic and on the extracted cell (`signoff extract`) at tt, 27 C, 1.8 V, failing where the DC figures differ (doc/ota_fc.md) |
| `make noise-check` | the first OTA's white noise held on Ci by .noise at tt, 125 C, 1.8 V, against step two's formula (doc/blocks.md) |
| `make signoff` | `signoff run signoff/sdm2.toml` alone |
| `make loop` | `roctane loop design/sdm2/target.toml`: peak SQNR, peak SNDR, swings and unstable levels, written to `design/sdm2/loop.toml`; fails when the planned peak misses the target's |
| `make blocks` | `roctane blocks design/sdm2/target.toml`: steps one and two, written to `design/sdm2/loop.toml`, `blocks.toml` and `report.md` (about 2 minutes on 6 cores) |
| `make luts` | `roctane lut`: the full gm/ID tables of nfet_01v8, pfet_01v8 and their LVT kinds at every table corner into `build/luts/` (458 MB, 102 s to 243 s on 6 to 8 cores); a table whose stamp (grid, sweep code, kit's models) is current is kept |
| `make size` | `roctane size design/sdm2/target.toml`: steps one to three, the record, its report with the OTA and switch sizes, `predictions.toml` and the committed table slices in `design/luts/` (doc/sizing.md) |
| `make apply` | `roctane apply design/sdm2/target.toml`: the sizes of `make size` into `xschem/ota_fc.sch` and `xschem/ota_fc2.sch` |
| `make size-check` | the tool's predictions against `ota_dc` on the schematic and the extracted cells, and against an ngspice operating point, into the report |
| `make size-speed` | the time of `roctane size` on one core and of a full table sweep |
| `make loop-speed` | samples per second per core of the proving loop, ideal and with every planned error on |
| `make loop-study` | the studies of doc/loop_study.md into `build/loop/` |
