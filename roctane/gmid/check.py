import argparse
import math
import sys
from pathlib import Path

from layout.netlist import NetlistError, read_sizes
from roctane.bench.deck import run as run_bench
from roctane.bench.extracted import extract
from roctane.gmid import ota, opcheck
from roctane.gmid.apply import plan_of_netlist
from roctane.gmid.grid import LutError
from roctane.gmid.size import CELLS, STEP_THREE_HEADING, nominal_point, read_record, spec_of, table_look
from roctane.spice import SpiceError

CHECK_HEADING = "### Predictions against ota_dc"
BENCHES = {"ota_fc": "build/tb/ota_dc.spice", "ota_fc2": "build/tb/ota_dc2.spice"}
# prediction against ota_dc: beyond these the report names the cause
TOLERANCES = {"gain_db": ("dB", 1.0), "ugf_mhz": ("relative", 0.15), "pm_deg": ("degrees", 5.0),
              "ota_idd_ua": ("relative", 0.05), "cmfb_err_mv": ("mV", 10.0), "noise_uv": ("relative", 0.25)}


def predicted(figures):
    return {"gain_db": [figures.gain_db, figures.gain_ends_db, figures.gain_ends_db],
            "ugf_mhz": [figures.ugf_hz / 1e6], "pm_deg": [figures.pm_deg], "ota_idd_ua": [figures.idd_a * 1e6],
            "cmfb_err_mv": [figures.cmfb_err_v * 1e3], "noise_uv": [figures.noise_uv]}


def outside(name, prediction, value):
    kind, limit = TOLERANCES[name]
    if not (math.isfinite(prediction) and math.isfinite(value)):
        return True
    if kind == "relative":
        return abs(prediction / value - 1) > limit if value else True
    return abs(prediction - value) > limit


def bench(deck, point, netlist=None):
    found = run_bench(deck, point.process, point.temp, point.vdd, {"vcmi": point.icm}, netlist=netlist)
    missing = [name for name in TOLERANCES if not found.get(name)]
    if missing:
        raise SpiceError(f"ota_dc printed no {', '.join(missing)} at {point.label}")
    return found


def comparison_rows(point, prediction, schematic, extracted):
    lines = []
    for name in TOLERANCES:
        for index, value in enumerate(prediction[name]):
            label = name if len(prediction[name]) == 1 else f"{name} ({['common mode', '+0.6 V', '-0.6 V'][index]})"
            sim = schematic[name][index]
            ext = extracted[name][index]
            flag = "" if not (outside(name, value, sim) or outside(name, value, ext)) else " (outside)"
            lines.append(f"| {point.label} | {label} | {value:.4g} | {sim:.4g} | {ext:.4g}{flag} |")
    return lines


def check_cell(cell, spec, tables, folder):
    netlist = Path(f"build/netlist/{cell}.spice")
    sizes = read_sizes(netlist, cell)
    plan = plan_of_netlist(sizes, ota.IBIAS_A)
    points = ota.points_of(spec)
    judged = [ota.figures(plan, point, tables, spec.load_f, spec.swing_v) for point in points]
    worst = min(judged, key=lambda f: f.gain_ends_db)
    nominal = next(f for f in judged if f.point == nominal_point(spec))
    extracted = extract("signoff/sdm2.toml", cell, folder / "extracted")
    deck = BENCHES[cell]
    lines = [f"#### {cell}", "", "| Point | Figure | Predicted | ota_dc, schematic | ota_dc, extracted |",
             "|---|---|---|---|---|"]
    for figures in (nominal, worst):
        point = figures.point
        lines += comparison_rows(point, predicted(figures), bench(deck, point), bench(deck, point, extracted))
    op = ota.solve(plan, nominal.point, 0.0, tables)
    simulated = opcheck.simulate(deck, netlist, cell, {name: sizes[name] for name in plan.instances()},
                                 *ota.TT, ota.NOMINAL_VDD, {"vcmi": nominal.point.icm}, folder / f"op_{cell}")
    rows = opcheck.compare({name: op.devices[name] for name in plan.instances()}, simulated)
    lines += ["", f"Operating point of the netlist at {nominal.point.label} (ngspice .op of the testbench with its "
              "servos) against the tool's:", "", opcheck.table(rows), ""]
    return lines, rows


def write_section(report, lines):
    text = report.read_text() if report.is_file() else ""
    if STEP_THREE_HEADING not in text:
        raise SpiceError(f"{report} has no '{STEP_THREE_HEADING}' section; run roctane size first")
    head, _, tail = text.partition(CHECK_HEADING)
    if tail:
        rest = tail.split("\n### ", 1)
        tail = "\n### " + rest[1] if len(rest) > 1 else ""
    report.write_text(head.rstrip("\n") + "\n\n" + "\n".join(lines).rstrip("\n") + "\n" + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold the tool's predictions of each OTA against ota_dc on the "
                                     "schematic and on the extracted cell, and its operating point against "
                                     "ngspice; writes the table into the record's report.md.")
    parser.add_argument("target")
    parser.add_argument("--luts", default="build/luts")
    parser.add_argument("--work", default="build/size/check")
    args = parser.parse_args(argv)
    folder = Path(args.target).parent
    try:
        record = read_record(folder / "blocks.toml")
        tables = table_look(args.luts)
        lines = [CHECK_HEADING, "",
                 "Generated by `python3 -m roctane.gmid.check " + args.target + "` (make size-check). The "
                 "predictions come from the sizes in each cell's netlist; ota_dc runs on the schematic and on the "
                 "cell that `signoff extract` gives, at the nominal point and at the point of the least predicted "
                 "gain at the ends of the swing. Tolerances: " + ", ".join(
                     f"{name} {limit:g} {kind}" for name, (kind, limit) in TOLERANCES.items()) + "; a figure "
                 "outside them is marked.", ""]
        misses = 0
        for name, cell in CELLS.items():
            spec = spec_of(record, name, str(folder / "blocks.toml"))
            section, rows = check_cell(cell, spec, tables, Path(args.work))
            lines += section
            misses += sum(not row.met for row in rows)
        write_section(folder / "report.md", lines)
    except (SpiceError, LutError, NetlistError, ota.SizingError, opcheck.CheckError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
