import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from roctane.bench.deck import corner_arguments
from roctane.spice import SpiceError, at_corner, figures, run_deck

TOLERANCE_DB = 1.0
SINE_HZ = 20
SINE_AMPLITUDE = 20e-6
# small-signal path of the folded cascode, one half: input, sink, cascodes, top source
HALF = {"input": "xmina", "sink": "xmsa", "ncasc": "xmnca", "pcasc": "xmpca", "psource": "xmpsa"}
MODELS = {"xmina": "pfet_01v8_lvt", "xmsa": "nfet_01v8", "xmnca": "nfet_01v8",
          "xmpca": "pfet_01v8", "xmpsa": "pfet_01v8"}
QUANTITIES = ("gm", "gds", "gmbs")


def _device(name, quantity):
    return f"@m.xdut.{name}.msky130_fd_pr__{MODELS[name]}[{quantity}]"


def control_block():
    lines = [".control", "op", "let vod_op = v(outp)-v(outn)", "print vod_op"]
    for name in MODELS:
        for quantity in QUANTITIES:
            lines.append(f"let {name}_{quantity} = {_device(name, quantity)}")
            lines.append(f"print {name}_{quantity}")
    lines += [
        # gain at 10 Hz, as ota_dc reads it
        "ac lin 1 10 10",
        "let gain_ac_db = db(v(outp,outn)/v(inp,inn))",
        "print gain_ac_db",
        "destroy all",
        # slow sine around the nulled point; the servos move by parts per million over it
        f"tran {0.2 / SINE_HZ / 100:g} {3 / SINE_HZ:g} 0 {0.5 / SINE_HZ / 100:g}",
        "let vod = v(outp)-v(outn)",
        "let vid = v(inp)-v(inn)",
        f"meas tran vod_max max vod from={1 / SINE_HZ:g} to={3 / SINE_HZ:g}",
        f"meas tran vod_min min vod from={1 / SINE_HZ:g} to={3 / SINE_HZ:g}",
        f"meas tran vid_max max vid from={1 / SINE_HZ:g} to={3 / SINE_HZ:g}",
        f"meas tran vid_min min vid from={1 / SINE_HZ:g} to={3 / SINE_HZ:g}",
        ".endc",
    ]
    return "\n".join(lines)


def prepare(body, process, temp, vdd):
    if not re.search(r"^VAC\s+vdm\s+vsd\s+dc 0 ac 1\s*$", body, re.M | re.I):
        raise SpiceError("ota_dc deck has no 'VAC vdm vsd dc 0 ac 1' line to drive")
    body = re.sub(r"^(VAC\s+vdm\s+vsd\s+dc 0 ac 1)\s*$", rf"\1 sin(0 {SINE_AMPLITUDE:g} {SINE_HZ:g})",
                  body, flags=re.M | re.I)
    start, end = body.lower().find(".control"), body.lower().find(".endc")
    if start < 0 or end < 0:
        raise SpiceError("ota_dc deck has no .control section")
    body = body[:start] + control_block() + body[end + len(".endc"):]
    return at_corner(body, process, temp, vdd)


def formula_gain_db(values):
    """Folded-cascode gain from the operating point: gm_in times the two cascoded output resistances."""
    def get(name, quantity):
        return values[f"{name}_{quantity}"]
    g_in = get(HALF["input"], "gm")
    r_fold = 1 / (get(HALF["sink"], "gds") + get(HALF["input"], "gds"))
    n = HALF["ncasc"]
    r_down = (1 + (get(n, "gm") + get(n, "gmbs")) / get(n, "gds")) * r_fold + 1 / get(n, "gds")
    p = HALF["pcasc"]
    r_source = 1 / get(HALF["psource"], "gds")
    r_up = (1 + (get(p, "gm") + get(p, "gmbs")) / get(p, "gds")) * r_source + 1 / get(p, "gds")
    return 20 * math.log10(g_in * r_down * r_up / (r_down + r_up))


def crosscheck(deck_path, process="tt", temp=27, vdd=1.8, folder=None):
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise SpiceError(f"ota_dc deck not found: {deck_path} (run 'make netlists')")
    with tempfile.TemporaryDirectory() as scratch:
        output = run_deck(prepare(deck_path.read_text(), process, temp, vdd), folder or scratch)
    found = figures(output)
    needed = ["gain_ac_db", "vod_max", "vod_min", "vid_max", "vid_min"]
    needed += [f"{name}_{quantity}" for name in MODELS for quantity in QUANTITIES]
    missing = [name for name in needed if name not in found]
    if missing:
        raise SpiceError(f"the cross-check run printed no {', '.join(missing)}")
    values = {name: found[name][-1] for name in needed}
    swing_in = values["vid_max"] - values["vid_min"]
    if swing_in <= 0:
        raise SpiceError("the transient input did not move")
    tran_db = 20 * math.log10((values["vod_max"] - values["vod_min"]) / swing_in)
    return {"ac_db": values["gain_ac_db"], "tran_db": tran_db, "formula_db": formula_gain_db(values)}


def spread_db(result):
    """Largest gap between any two of the methods."""
    values = list(result.values())
    if len(values) < 2:
        raise SpiceError("the cross-check needs at least two methods")
    return max(values) - min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The DC gain of ota_dc three ways: ac, a slow transient and the operating-point formula.")
    parser.add_argument("deck", help="netlisted ota_dc testbench")
    corner_arguments(parser)
    args = parser.parse_args(argv)
    try:
        result = crosscheck(args.deck, args.process, args.temp, args.vdd)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gain at {args.process}, {args.temp:g} C, {args.vdd:g} V")
    for key, label in (("ac_db", "ac at 10 Hz"), ("tran_db", "slow transient"), ("formula_db", "op-point formula")):
        print(f"  {label:18s} {result[key]:7.2f} dB")
    spread = spread_db(result)
    print(f"  spread             {spread:7.2f} dB")
    return 0 if spread <= TOLERANCE_DB else 1


if __name__ == "__main__":
    sys.exit(main())
