import argparse
import math
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from roctane.bench.deck import corner_arguments, run
from roctane.spice import SpiceError

# With the kit's ngspice set-up both netlists hold the same devices at DC. What is left is the diffusion
# geometry (xschem's formula against the drawn areas and perimeters): dropping it from the schematic moved
# cmfb_err_mv by 0.23 mV and left ota_idd_ua at 105.4 uA in its four printed digits.
TOLERANCES = {"ota_idd_ua": ("relative", 0.002), "cmfb_err_mv": ("absolute", 0.5)}


def first_value(found, name, view):
    values = found.get(name)
    if not values:
        raise SpiceError(f"the {view} run printed no {name}")
    if not math.isfinite(values[0]):
        raise SpiceError(f"the {view} run printed {name} = {values[0]}")
    return values[0]


def disagreements(schematic, extracted, tolerances=TOLERANCES):
    """Figures of the two runs that lie further apart than their tolerance, one line each."""
    lines = []
    for name, (kind, tolerance) in tolerances.items():
        drawn = first_value(schematic, name, "schematic")
        built = first_value(extracted, name, "extracted")
        if kind == "relative":
            if drawn == 0:
                raise SpiceError(f"{name} is 0 on the schematic, so a relative gap has no meaning")
            gap = abs(built - drawn) / abs(drawn)
        elif kind == "absolute":
            gap = abs(built - drawn)
        else:
            raise SpiceError(f"unknown tolerance kind '{kind}' for {name}")
        if gap > tolerance:
            lines.append(f"{name}: schematic {drawn:g}, extracted {built:g}, {kind} gap {gap:.4g} over {tolerance:g}")
    return lines


def extract(config, cell, folder):
    """The extracted netlist of one cell of a sign-off configuration, from signoff extract."""
    if shutil.which("signoff") is None:
        raise SpiceError("signoff is not on PATH, so the cell cannot be extracted")
    folder = Path(folder)
    done = subprocess.run(["signoff", "extract", str(config), cell, "-j", "1", "--out", str(folder / "log"),
                           "--to", str(folder)], capture_output=True, text=True)
    path = folder / f"{cell}.spice"
    if done.returncode or not path.is_file():
        raise SpiceError(f"signoff extract wrote no {path} (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return path


def _run(arguments):
    deck, process, temp, vdd, folder, netlist = arguments
    return run(deck, process, temp, vdd, {}, folder=folder, netlist=netlist)


def compare(deck, netlist, process="tt", temp=27, vdd=1.8, folder=None):
    """ota_dc on the schematic and on the extracted cell at one corner point, side by side."""
    with tempfile.TemporaryDirectory() as scratch:
        base = Path(folder or scratch)
        jobs = [(deck, process, temp, vdd, base / "schematic", None),
                (deck, process, temp, vdd, base / "extracted", netlist)]
        with ProcessPoolExecutor(2) as pool:
            schematic, extracted = pool.map(_run, jobs)
    return schematic, extracted


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run a testbench on the schematic and on the extracted cell at one corner point, and "
                    "fail where the DC figures lie further apart than their tolerance.")
    parser.add_argument("deck", help="netlisted testbench, e.g. build/tb/ota_dc.spice")
    parser.add_argument("netlist", help="extracted cell, e.g. build/extracted/ota_fc.spice")
    corner_arguments(parser)
    args = parser.parse_args(argv)
    try:
        schematic, extracted = compare(args.deck, args.netlist, args.process, args.temp, args.vdd)
        misses = disagreements(schematic, extracted)
    except SpiceError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    print(f"{args.deck} at {args.process}, {args.temp:g} C, {args.vdd:g} V: schematic, extracted")
    for name in TOLERANCES:
        print(f"  {name} = {schematic[name][0]:.5g} {extracted[name][0]:.5g}")
    for line in misses:
        print(f"  apart: {line}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
