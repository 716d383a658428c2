import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from roctane.gmid import grid
from roctane.gmid.grid import LutError
from roctane.spice import SpiceError, corner_header, figures, run_deck

LIMIT = 0.02  # design review finding 18
# the point of design review finding 18
POINT = {"kind": "pfet_01v8_lvt", "process": "tt", "temp": 27, "wf": 4.0, "l": 1.0, "vds": 0.6, "vsb": 0.0,
         "gm_id": 14.0, "gm": 150e-6}


@dataclass(frozen=True)
class Sizing:
    kind: str
    process: str
    temp: float
    wf: float
    l: float
    vds: float
    vsb: float
    gm_id: float
    gm: float
    vgs: float
    density: float  # A/um
    width: float  # um, before rounding to fingers
    fingers: int
    predicted_id: float
    predicted_gm: float


@dataclass(frozen=True)
class SpotCheck:
    sizing: Sizing
    simulated_id: float
    simulated_gm: float

    @property
    def id_error(self):
        return self.simulated_id / self.sizing.predicted_id - 1

    @property
    def gm_error(self):
        return self.simulated_gm / self.sizing.predicted_gm - 1

    @property
    def passed(self):
        return abs(self.id_error) <= LIMIT and abs(self.gm_error) <= LIMIT

    def lines(self):
        s = self.sizing
        return [f"{s.kind} wf {s.wf:g} um, l {s.l:g} um at {s.process}, {s.temp:g} C, vds {s.vds:g} V, vsb {s.vsb:g} V: "
                f"gm/ID {s.gm_id:g} for gm {s.gm * 1e6:g} uS",
                f"  table: vgs {s.vgs:.4f} V, density {s.density * 1e6:.5g} uA/um, width {s.width:.2f} um, "
                f"{s.fingers} fingers",
                f"  drain current  predicted {s.predicted_id * 1e6:.4f} uA, simulated {self.simulated_id * 1e6:.4f} uA "
                f"({self.id_error * 100:+.4f} %)",
                f"  gm             predicted {s.predicted_gm * 1e6:.4f} uS, simulated {self.simulated_gm * 1e6:.4f} uS "
                f"({self.gm_error * 100:+.4f} %)",
                f"  {'within' if self.passed else 'NOT within'} {LIMIT * 100:g} %"]


def size(table, gm_id, gm, wf, l, vds, vsb=0.0):
    """A device of fingers of wf sized from the table for gm at gm/ID, and what the table predicts for it."""
    if not gm > 0 or not gm_id > 0 or not math.isfinite(gm) or not math.isfinite(gm_id):
        raise LutError(f"gm {gm} S and gm/ID {gm_id} must be positive")
    vgs = table.vgs_for_gmid(gm_id, wf, l, vds, vsb)
    density = table.at("density", wf, l, vgs, vds, vsb)
    width = gm / gm_id / density
    fingers = max(1, round(width / wf))
    predicted_id = fingers * table.at("id", wf, l, vgs, vds, vsb)
    predicted_gm = fingers * table.at("gm", wf, l, vgs, vds, vsb)
    return Sizing(table.kind, table.process, table.temp, float(wf), float(l), float(vds), float(vsb), float(gm_id),
                  float(gm), vgs, density, width, fingers, predicted_id, predicted_gm)


def simulate(sizing, folder):
    """ID and gm of the device alone in one ngspice run: one instance of its fingers, at the table's bias."""
    from roctane.gmid.sweep import Device, bias_lines

    device = Device(sizing.kind, sizing.wf, sizing.l, 1)
    polarity = grid.POLARITY[sizing.kind]
    lines = [f"* spot check {sizing.kind} {sizing.fingers} x {sizing.wf:g}/{sizing.l:g}"]
    lines += corner_header(sizing.process, sizing.temp, 1.8).splitlines()
    lines += bias_lines({polarity})
    lines += ["* DEVICE", device.line(fingers=sizing.fingers)]
    lines += [".control", "set numdgt=12", f"alter vgs dc={sizing.vgs:.12g}", f"alter vds dc={sizing.vds:.12g}",
              f"alter vsb dc={sizing.vsb:.12g}", "op",
              f"let spot_id = @{device.model}[id]", f"let spot_gm = @{device.model}[gm]", "print spot_id spot_gm",
              ".endc", ".end"]
    found = figures(run_deck("\n".join(lines) + "\n", folder))
    values = []
    for name in ("spot_id", "spot_gm"):
        if len(found.get(name, [])) != 1 or not found[name][0] > 0:
            raise SpiceError(f"ngspice printed no positive {name} in {Path(folder) / 'run.out'}")
        values.append(found[name][0])
    return values


def spot_check(table, gm_id, gm, wf, l, vds, vsb=0.0, folder="build/luts/spot"):
    """Size a device from the table and simulate it alone; its ID and gm must come within LIMIT of the
    table's prediction for the drawn fingers."""
    sizing = size(table, gm_id, gm, wf, l, vds, vsb)
    simulated_id, simulated_gm = simulate(sizing, folder)
    return SpotCheck(sizing, simulated_id, simulated_gm)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m roctane.gmid.spot",
                                     description="Size pfet_01v8_lvt wf 4 um, L 1 um at tt, 27 C for gm 150 uS at "
                                     "gm/ID 14 (VSD 0.6 V) from a table, simulate it alone in ngspice and compare "
                                     "its drain current and gm with the table's prediction (within 2 %).")
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--tables", default="build/luts", help="folder of the full tables")
    source.add_argument("--slices", help="use the committed slice instead, e.g. design/luts/slices.toml")
    parser.add_argument("--work", default="build/luts/spot", help="folder of the ngspice run")
    args = parser.parse_args(argv)
    from roctane.gmid import slices
    from roctane.gmid.table import Table

    p = POINT
    try:
        if args.slices:
            table = slices.load(args.slices, p["kind"], p["process"], p["temp"], p["wf"], p["l"], p["vsb"], p["vds"])
        else:
            table = Table.load(args.tables, p["kind"], p["process"], p["temp"])
        check = spot_check(table, p["gm_id"], p["gm"], p["wf"], p["l"], p["vds"], p["vsb"], folder=args.work)
    except (LutError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(check.lines()))
    return 0 if check.passed else 1


if __name__ == "__main__":
    sys.exit(main())
