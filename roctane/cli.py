import argparse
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
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
