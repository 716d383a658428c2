import argparse
import os
import sys
from pathlib import Path

from roctane.target import TargetError


def loop_command(args):
    from roctane.loop import plan, simulate
    from roctane.loop.models import ParameterError
    from roctane import target as targets

    try:
        target = targets.load(args.target)
        topology = plan.topology_of(target)
        settings = plan.settings_of(target)
        planned = plan.planned_loop(target, topology)
        ideal = plan.ideal_loop(target, topology)
    except (TargetError, ParameterError) as error:
        print(f"error: {args.target}: {error}", file=sys.stderr)
        return 2

    runs = {}
    for label, model in (("ideal", ideal), ("planned", planned)):
        runs[label] = simulate.sweep(topology, model, settings.levels_dbfs, settings.tone_hz, target.bandwidth_hz,
                                     settings.seeds, settings.points)
    lines = report(target, topology, settings, runs)
    print("\n".join(lines))

    if not args.print_only:
        record = Path(target.path).with_name("loop.toml")
        record.write_text(plan.record_text(f"roctane loop {args.target}", target, topology, settings, runs))
        print(f"wrote {record}")

    # a nan peak, with no stable level, misses as well
    return 0 if runs["planned"].peak_db >= target.peak_sndr_db else 1


def blocks_command(args):
    from roctane.blocks import step
    from roctane.spice import SpiceError

    if args.jobs < 1:
        print("error: --jobs must be at least 1", file=sys.stderr)
        return 2
    command = f"roctane blocks {args.target}"
    try:
        result, lines = step.run(args.target, command, jobs=args.jobs, work=args.work, write=not args.print_only)
    except step.ERRORS as error:
        print(f"error: {args.target}: {error}", file=sys.stderr)
        return 2
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 1 if result.misses else 0


def lut_command(args):
    from roctane.gmid import slices, sweep
    from roctane.gmid.grid import LutError
    from roctane.spice import SpiceError

    if args.jobs < 1:
        print("error: --jobs must be at least 1", file=sys.stderr)
        return 2
    try:
        sweep.build(args.out, args.jobs)
        if args.slices:
            slices.write(args.slices, args.out)
    except LutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def size_command(args):
    from roctane.gmid import size
    from roctane.gmid.grid import LutError
    from roctane.blocks.step import ERRORS
    from roctane.gmid.switches import SizingError as SwitchSizingError
    from roctane.spice import SpiceError

    command = f"roctane size {args.target}" + (" --from-record" if args.from_record else "")
    try:
        results, sized, sections = size.run(args.target, command, luts=args.luts, jobs=args.jobs,
                                            from_record=args.from_record, work=args.work)
        report = Path(args.target).with_name("report.md")
        size.write_report(report, sections, command)
    except (size.SizingError, SwitchSizingError, LutError, SpiceError, *ERRORS) as error:
        print(f"error: {args.target}: {error}", file=sys.stderr)
        return 2
    listed = Path(args.target).resolve().parent.parent / "luts" / "slices.toml"
    print(f"wrote {report}, {Path(args.target).with_name('predictions.toml')} and {listed}")
    missed = [cell for cell, _, judged in results if not judged.met] + [row.entry.name for row in sized if row.margin < 0]
    for name in missed:
        print(f"miss: {name}")
    return 1 if missed else 0


def apply_command(args):
    from roctane.gmid import apply, size
    from roctane import target as targets

    try:
        name = targets.load(args.target).name
        for cell in size.CELLS.values():
            found, plan = size.read_sizes(Path(args.work) / name / f"{cell}.toml")
            path = apply.apply(Path("xschem") / f"{found}.sch", plan)
            print(f"wrote the sizes of {found} into {path}")
    except (size.SizingError, TargetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


def report(target, topology, settings, runs):
    from roctane.loop.simulate import UNSTABLE_FACTOR

    gains = ", ".join(f"{branch.target} gain {branch.gain:g}" for branch in topology.branches)
    lines = [f"{target.name}: {topology.name}, {gains}, tone {settings.tone_hz:.2f} Hz, "
             f"{settings.points} points, seeds {' '.join(map(str, settings.seeds))}"]
    bound = UNSTABLE_FACTOR * target.vref_v
    for label, figure in (("ideal", "SQNR"), ("planned", "SNDR")):
        sweep = runs[label]
        if sweep.peak_db == sweep.peak_db:
            lines.append(f"  peak {figure} {sweep.peak_db:.2f} dB at {sweep.peak_level_dbfs:g} dBFS ({label} blocks)")
            lines.append("    largest output a side up to that level: "
                         + ", ".join(f"{state} {value:.3f} V"
                                     for state, value in zip(topology.states, sweep.largest_swing())))
        else:
            lines.append(f"  no peak {figure}: every level unstable ({label} blocks)")
        if sweep.dr_db == sweep.dr_db:
            lines.append(f"    dynamic range {sweep.dr_db:.2f} dB")

        # unstable levels, each with the largest state any integrator reached there
        unstable = sweep.unstable.any(axis=1)
        if unstable.any():
            reached = sweep.swing_v.max(axis=0)
            lines.append(f"    unstable, past {bound:g} V a side, left out: "
                         + ", ".join(f"{level:g} dBFS (largest state {value:.3g} V)"
                                     for level, value in zip(sweep.levels_dbfs[unstable], reached[unstable])))

    planned, wanted = runs["planned"].peak_db, target.peak_sndr_db
    if planned >= wanted:
        verdict = f"met, {planned - wanted:.2f} dB to spare"
    elif planned == planned:
        verdict = f"missed by {wanted - planned:.2f} dB"
    else:
        verdict = "missed, no stable level"
    lines.append(f"  planned peak SNDR {planned:.2f} dB against the target's {wanted:.2f} dB: {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="roctane", description="Sizing tool for switched-capacitor "
                                     "delta-sigma modulators on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="run the behavioural loop of a target",
                               description="Run the behavioural loop of a target with ideal and with planned "
                               "blocks; print peak SQNR, peak SNDR, the integrator swings and the levels at which "
                               "the loop ran unstable, and write loop.toml beside the target. Exits 1 when the "
                               "planned peak SNDR misses the target's peak_sndr_db.")
    loop.add_argument("target", help="the target's TOML file, e.g. design/sdm2/target.toml")
    loop.add_argument("--print-only", action="store_true", help="write no loop.toml")
    loop.set_defaults(run=loop_command)
    blocks = commands.add_parser("blocks", help="run steps one and two of a target",
                                 description="Run the behavioural loop of a target (step one), derive the block "
                                 "specifications and confirm each by a loop run with that block at its limit "
                                 "(step two). Writes loop.toml, blocks.toml and report.md beside the target, and "
                                 "exits 1 when a confirmation run or a planned figure misses its limit.")
    blocks.add_argument("target", help="the target's TOML file, e.g. design/sdm2/target.toml")
    blocks.add_argument("--jobs", type=int, default=1, help="worker processes for loop sweeps and ngspice runs")
    blocks.add_argument("--work", default="build/blocks", help="folder for the ngspice run folders")
    blocks.add_argument("--print-only", action="store_true", help="write no record")
    blocks.set_defaults(run=blocks_command)
    lut = commands.add_parser("lut", help="sweep the gm/ID lookup tables",
                              description="Sweep the gm/ID lookup tables of nfet_01v8, pfet_01v8 and their LVT kinds "
                              "at every corner in ngspice, one file a kind and corner, and skip every file whose "
                              "stamp (grid, sweep code, kit's model files) is current. With --slices, write the "
                              "listed slices from the tables beside the list.")
    lut.add_argument("--out", default="build/luts", help="folder of the full tables")
    lut.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice sessions side by side")
    lut.add_argument("--slices", help="a list of slices to write, e.g. design/luts/slices.toml")
    lut.set_defaults(run=lut_command)
    sizing = commands.add_parser("size", help="run steps one to three of a target",
                                 description="Run steps one and two of a target, then size each integrator's OTA "
                                 "from the gm/ID tables and every switch from step two's sweep (step three). "
                                 "Writes the record and its report.md with the sizes and predictions, "
                                 "predictions.toml, design/luts/slices.toml, and the sizes for roctane apply under "
                                 "--work. Exits 1 when a design misses a limit of its record.")
    sizing.add_argument("target", help="the target's TOML file, e.g. design/sdm2/target.toml")
    sizing.add_argument("--jobs", type=int, default=1, help="worker processes for loop sweeps and ngspice runs")
    sizing.add_argument("--luts", default="build/luts", help="folder of the full gm/ID tables (roctane lut)")
    sizing.add_argument("--work", default="build/size", help="folder for the sizes and the switch runs")
    sizing.add_argument("--from-record", action="store_true", help="size from the record as it stands, "
                        "without steps one and two")
    sizing.set_defaults(run=size_command)
    applying = commands.add_parser("apply", help="write the sizes of roctane size into the schematics",
                                   description="Write each OTA's sizes from roctane size into the instance "
                                   "properties of its schematic (W, L and nf), leaving the drawing as it is.")
    applying.add_argument("target", help="the target's TOML file, e.g. design/sdm2/target.toml")
    applying.add_argument("--work", default="build/size", help="the folder that roctane size wrote")
    applying.set_defaults(run=apply_command)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
