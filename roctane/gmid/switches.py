import argparse
import math
import numbers
import sys
import tempfile
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from roctane.blocks.switches import Device, OnResistance, Point, Switch, SwitchError, Worst, sweep, target_points
from roctane.spice import SpiceError
from roctane.target import Target, TargetError, load

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
NFET_L_UM = 0.15
PFET_L_UM = 0.35                # the kit's shortest pfet_01v8_lvt
PFET_RATIO = 2.0                # pfet width over nfet width in a transmission gate
GRID_UM = 0.005
LEAST_WIDTH_UM = 0.42           # the kit's narrowest LVT finger
FINGER_UM = 4.0                 # widest finger drawn
GROWTH_STEPS = 40               # growth steps past the record's width before sizing gives up
STEPS_A_RUN = 8                 # growth steps swept side by side in one ngspice session
RATIO_TOLERANCE = 0.01          # of the record's pfet width against twice its nfet width
KINDS = {"nfet": "n", "transmission gate": "tg"}
FIELDS = ("phase", "node", "kind", "range_v", "limit_ohm", "limit_from", "width_um", "worst_ohm", "worst_at",
          "reference_ohm", "kicked_range_v", "kicked_worst_ohm")


class SizingError(ValueError):
    pass


# RECORD

@dataclass(frozen=True)
class RecordSwitch:
    name: str
    phase: str
    node: str
    kind: str                   # "n" for an nfet alone, "tg" for a transmission gate
    range_v: tuple
    limit_ohm: float
    limit_from: str
    width_um: float             # of the nfet, as step two found it
    kicked_range_v: tuple = None


def read_record(record, supply_high_v=None):
    """The [switch.NAME] tables of a step-two record (a path or its parsed TOML), checked field by field."""
    where = "record"
    if isinstance(record, (str, Path)):
        path = Path(record)
        where = str(path)
        if not path.is_file():
            raise SizingError(f"record not found: {path}")
        try:
            record = tomllib.loads(path.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise SizingError(f"{path}: not TOML: {error}") from error
    tables = record.get("switch") if isinstance(record, dict) else None
    if not isinstance(tables, dict) or not tables:
        raise SizingError(f"{where}: no [switch.NAME] tables")
    return [_entry(where, name, table, supply_high_v) for name, table in tables.items()]


def _entry(where, name, table, supply_high_v):
    label = f"{where}: switch.{name}"
    if not isinstance(table, dict):
        raise SizingError(f"{label} must be a table")
    unknown = [key for key in table if key not in FIELDS]
    if unknown:
        raise SizingError(f"{label}.{unknown[0]} is not a known field")

    def text(key):
        value = table.get(key)
        if value is None:
            raise SizingError(f"{label}.{key} is missing")
        if not isinstance(value, str) or not value.strip():
            raise SizingError(f"{label}.{key} must be a non-empty string, not {value!r}")
        return value

    def number(key, value, positive=False):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise SizingError(f"{label}.{key} must be a finite number, not {value!r}")
        if positive and value <= 0:
            raise SizingError(f"{label}.{key} must be positive, not {value!r}")
        return float(value)

    def numbers_of(key, count, positive=False):
        value = table.get(key)
        if value is None:
            raise SizingError(f"{label}.{key} is missing")
        if not isinstance(value, list) or len(value) != count:
            raise SizingError(f"{label}.{key} must be a list of {count} numbers, not {value!r}")
        return tuple(number(key, item, positive) for item in value)

    def span(key):
        low, high = numbers_of(key, 2)
        if high < low:
            raise SizingError(f"{label}.{key} = [{low:g}, {high:g}] is reversed")
        return low, high

    phase, node, limit_from = text("phase"), text("node"), text("limit_from")
    kind = KINDS.get(text("kind"))
    if kind is None:
        raise SizingError(f"{label}.kind must be one of {', '.join(KINDS)}, not {table['kind']!r}")

    range_v = span("range_v")
    if range_v[0] < 0 or (supply_high_v is not None and range_v[1] > supply_high_v):
        top = "the supply" if supply_high_v is None else f"{supply_high_v:g} V"
        raise SizingError(f"{label}.range_v = [{range_v[0]:g}, {range_v[1]:g}] V leaves 0 V to {top}")
    if "limit_ohm" not in table:
        raise SizingError(f"{label}.limit_ohm is missing")
    limit = number("limit_ohm", table["limit_ohm"], positive=True)

    widths = numbers_of("width_um", 1 if kind == "n" else 2, positive=True)
    if kind == "tg" and abs(widths[1] / widths[0] / PFET_RATIO - 1) > RATIO_TOLERANCE:
        raise SizingError(f"{label}.width_um = [{widths[0]:g}, {widths[1]:g}]: the pfet is not "
                          f"{PFET_RATIO:g} times the nfet")
    kicked = span("kicked_range_v") if "kicked_range_v" in table else None
    return RecordSwitch(name, phase, node, kind, range_v, limit, limit_from, widths[0], kicked)


# DRAWN FORM

def grid_steps(width_um):
    """A width in grid steps, rounded up, so that the drawn width is never under the one step two confirmed."""
    return math.ceil(round(width_um / GRID_UM, 6))


def split(width_um):
    """(fingers, finger width in um) of a width on the grid and at least the narrowest finger."""
    steps = max(grid_steps(width_um), grid_steps(LEAST_WIDTH_UM))
    fingers = math.ceil(round(steps * GRID_UM / FINGER_UM, 6))
    return fingers, round(math.ceil(steps / fingers) * GRID_UM, 6)


def grown(fingers, finger_um):
    """One step wider: each finger by one grid step, or one finger more once the fingers are at their widest."""
    if finger_um + GRID_UM <= FINGER_UM + GRID_UM / 2:
        return fingers, round(finger_um + GRID_UM, 6)
    return split(fingers * finger_um + GRID_UM)


def devices(kind, fingers, finger_um):
    """The devices drawn for an nfet of `fingers` fingers of finger_um; a gate's pfet is split on its own."""
    width = round(fingers * finger_um, 6)
    drawn = [Device(NFET, width, NFET_L_UM, nf=fingers)]
    if kind == "tg":
        p_fingers, p_finger_um = split(PFET_RATIO * width)
        drawn.append(Device(PFET, round(p_fingers * p_finger_um, 6), PFET_L_UM, nf=p_fingers))
    return tuple(drawn)


def forms(entry, count):
    """The drawn form of a record entry and count - 1 growth steps after it, as device tuples."""
    found = []
    fingers, finger_um = split(entry.width_um)
    for _ in range(count):
        found.append(devices(entry.kind, fingers, finger_um))
        fingers, finger_um = grown(fingers, finger_um)
    return found


# SIZING

@dataclass(frozen=True)
class SwitchSize:
    entry: RecordSwitch
    devices: tuple              # as drawn, each with its fingers
    worst: Worst                # of the run that confirmed it, over the range at every point
    steps: int                  # grown past the record's width
    result: OnResistance        # that run's whole table

    @property
    def margin(self):
        return 1 - self.worst.ohms / self.entry.limit_ohm


def size_switches(record, target, work, jobs=1, names=None, sweeper=sweep, steps=GROWTH_STEPS,
                  steps_a_run=STEPS_A_RUN, margin=0.0):
    """Drawn sizes of the record's switches, each confirmed over its range at every corner point of the target.

    A form must hold (1 - margin) of its limit, and starts from the record's width over (1 - margin). One that
    misses grows one step at a time, up to `steps` steps; the first that holds is taken. Returns the sizes in the
    record's order."""
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not 0 <= margin < 0.5:
        raise SizingError(f"margin must be a fraction from 0 to 0.5, not {margin!r}")
    if not isinstance(target, Target):
        target = load(target)
    points = target_points(target)
    entries = read_record(record, max(target.supply_v))
    if names is not None:
        known = {entry.name for entry in entries}
        missing = [name for name in names if name not in known]
        if missing:
            raise SizingError(f"the record has no switch.{missing[0]}")
        entries = [entry for entry in entries if entry.name in names]
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 0:
        raise SizingError(f"steps must be a whole number of at least 0, not {steps!r}")
    if isinstance(steps_a_run, bool) or not isinstance(steps_a_run, int) or steps_a_run < 1:
        raise SizingError(f"steps_a_run must be a whole number of at least 1, not {steps_a_run!r}")

    candidates = {entry.name: forms(replace(entry, width_um=entry.width_um / (1 - margin)), steps + 1)
                  for entry in entries}
    first = {entry.name: 0 for entry in entries}
    sized = {}
    run = 0
    while len(sized) < len(entries):
        # every dc analysis of a session solves every device in its deck, so the first run carries the drawn
        # forms alone and only the switches that miss are swept again, several growth steps side by side
        pending = [entry for entry in entries if entry.name not in sized]
        count = 1 if run == 0 else steps_a_run
        swept = []
        for entry in pending:
            for step in range(first[entry.name], min(first[entry.name] + count, steps + 1)):
                swept.append(Switch(_label(entry.name, step), candidates[entry.name][step], entry.range_v))
        results = sweeper(swept, points, Path(work) / f"run{run}", jobs)

        for entry in pending:
            last = min(first[entry.name] + count, steps + 1)
            for step in range(first[entry.name], last):
                switch = next(s for s in swept if s.name == _label(entry.name, step))
                result = _result(results, switch, points)
                worst = result.worst()
                if worst.ohms <= (1 - margin) * entry.limit_ohm:
                    sized[entry.name] = SwitchSize(entry, switch.devices, worst, step, result)
                    break
            else:
                if last > steps:
                    raise SizingError(f"switch '{entry.name}' misses its limit of {entry.limit_ohm:.4g} Ohm after "
                                      f"{steps} growth steps: {_ohm_text(worst.ohms)} at {_at(worst)} with "
                                      f"{_devices_text(switch.devices)}")
                first[entry.name] = last
        run += 1
    return [sized[entry.name] for entry in entries]


def _label(name, step):
    return f"{name}+{step}"


def _result(results, switch, points):
    """The sweep's table of one switch, refused unless it covers that switch's own range at every point."""
    result = results.get(switch.name) if isinstance(results, dict) else None
    if not isinstance(result, OnResistance):
        raise SizingError(f"the sweep returned no table for switch '{switch.name}'")
    if tuple(result.points) != tuple(points):
        raise SizingError(f"the sweep of switch '{switch.name}' holds other corner points than the target's")
    expected = switch.node_voltages()
    if result.node_v.shape != expected.shape or abs(result.node_v - expected).max() > 1e-6:
        raise SizingError(f"the sweep of switch '{switch.name}' holds other node voltages than its range")
    if result.switch.devices != switch.devices:
        raise SizingError(f"the sweep of switch '{switch.name}' holds other devices than the drawn ones")
    return result


# KICKED RANGE

@dataclass(frozen=True)
class KickedEnd:
    name: str
    node_v: float
    point: Point
    ohms: float


def kicked_ends(sizes, points, work, jobs=1, sweeper=sweep):
    """Each drawn switch with a kicked range in its record, read at both ends of that range at each point."""
    swept = []
    for size in sizes:
        if size.entry.kicked_range_v is None:
            continue
        for end in size.entry.kicked_range_v:
            swept.append((size.entry.name, end, Switch(f"{size.entry.name}@{end:g}", size.devices, (end, end))))
    if not swept:
        return []
    results = sweeper([switch for _, _, switch in swept], list(points), Path(work), jobs)
    return [KickedEnd(name, end, point, results[switch.name].ohms_at(point, end))
            for name, end, switch in swept for point in points]


# REPORT

def _ohm_text(ohms):
    if math.isinf(ohms):
        return "open"
    return f"{ohms:.0f} Ohm" if ohms >= 1e3 else f"{ohms:.1f} Ohm"


def _at(worst):
    return f"{worst.process}, {worst.supply_v:g} V, {worst.temperature_c:g} C, {worst.node_v:.3f} V"


def _devices_text(drawn):
    return ", ".join(f"{device.kind} {device.w_um:g}/{device.l_um:g} nf={device.nf}" for device in drawn)


def report_table(sizes):
    """The drawn switches as a markdown table; widths are totals over the fingers, in um."""
    lines = ["| Switch | Phase | Node | Devices (W/L um, fingers) | Worst Ron | At | Limit | Margin |",
             "|---|---|---|---|---|---|---|---|"]
    for size in sizes:
        entry = size.entry
        lines.append(f"| {entry.name} | {entry.phase} | {entry.node} | {_devices_text(size.devices)} | "
                     f"{_ohm_text(size.worst.ohms)} | {_at(size.worst)} | {_ohm_text(entry.limit_ohm)} | "
                     f"{100 * size.margin:.2f} % |")
    return "\n".join(lines)


def kicked_table(ends):
    lines = ["| Switch | Kicked end | At | Ron |", "|---|---|---|---|"]
    for end in ends:
        lines.append(f"| {end.name} | {end.node_v:g} V | {end.point} | {_ohm_text(end.ohms)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draw the switches of a step-two record and confirm them at every corner point of the target.")
    parser.add_argument("record", help="step two's record, for example design/sdm2/blocks.toml")
    parser.add_argument("target", help="target TOML, for example design/sdm2/target.toml")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", help="run folders go here; a temporary folder if not given")
    parser.add_argument("--kicked", action="store_true",
                        help="also read the virtual-ground switches at the ends of their kicked range, at ss, "
                             "-40 C and the lowest supply and at ff, 125 C and the highest")
    args = parser.parse_args(argv)

    try:
        target = load(args.target)
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(args.folder or scratch)
            sizes = size_switches(args.record, target, folder / "confirm", args.jobs)
            print(report_table(sizes))
            if args.kicked:
                points = (Point("ss", min(target.supply_v), min(target.temperature_c)),
                          Point("ff", max(target.supply_v), max(target.temperature_c)))
                print()
                print(kicked_table(kicked_ends(sizes, points, folder / "kicked", args.jobs)))
    except (SpiceError, SwitchError, SizingError, TargetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
