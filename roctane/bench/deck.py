import argparse
import re
import sys
import tempfile
from pathlib import Path

from roctane.spice import SpiceError, at_corner, figures, run_deck


def set_params(deck, overrides):
    """Append .param lines after the deck's own, so the later definition wins in ngspice."""
    if not overrides:
        return deck
    lines = [f".param {name}={value}" for name, value in overrides.items()]
    position = deck.lower().find(".control")
    if position < 0:
        raise SpiceError("the deck has no .control section")
    return deck[:position] + "\n".join(lines) + "\n" + deck[position:]


def subcircuit_names(text):
    return [line.split()[1] for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1]


def swap_cells(deck, netlist_path):
    """Replace the deck's own copies of the cells that netlist_path defines (an extracted netlist, say)."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise SpiceError(f"cell netlist not found: {netlist_path}")
    cells = netlist_path.read_text()
    names = {name.lower() for name in subcircuit_names(cells)}
    if not names:
        raise SpiceError(f"{netlist_path} defines no .subckt")
    kept, skipping, dropped = [], False, set()
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
            dropped.add(words[1].lower())
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    missing = names - dropped
    if missing:
        raise SpiceError(f"the deck defines no {', '.join(sorted(missing))} to replace")
    return "\n".join(kept[:1] + cells.splitlines() + kept[1:])


def parse_overrides(items):
    overrides = {}
    for item in items:
        match = re.fullmatch(r"([A-Za-z_]\w*)=(\S+)", item)
        if not match:
            raise SpiceError(f"--param takes NAME=VALUE, not '{item}'")
        overrides[match.group(1)] = match.group(2)
    return overrides


def run(deck_path, process, temp, vdd, overrides, folder=None, netlist=None):
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise SpiceError(f"deck not found: {deck_path}")
    text = deck_path.read_text()
    if netlist:
        text = swap_cells(text, netlist)
    text = set_params(at_corner(text, process, temp, vdd), overrides)
    with tempfile.TemporaryDirectory() as scratch:
        return figures(run_deck(text, folder or scratch))


def corner_arguments(parser):
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run a netlisted testbench at one corner point outside sign-off and print its figures.")
    parser.add_argument("deck")
    corner_arguments(parser)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, after the deck's own")
    parser.add_argument("--netlist", help="cells to use in place of the deck's own, e.g. build/extracted/ota_fc.spice")
    args = parser.parse_args(argv)
    try:
        found = run(args.deck, args.process, args.temp, args.vdd, parse_overrides(args.param), netlist=args.netlist)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not found:
        print("error: the deck printed no figure", file=sys.stderr)
        return 1
    print(f"{Path(args.deck).stem} at {args.process}, {args.temp:g} C, {args.vdd:g} V"
          + "".join(f", {item}" for item in args.param) + (f", cells from {args.netlist}" if args.netlist else ""))
    for name, values in found.items():
        print(f"  {name} = " + " ".join(f"{value:.4g}" for value in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
