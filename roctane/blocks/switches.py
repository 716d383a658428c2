import argparse
import math
import numbers
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from roctane.spice import SpiceError, corner_header, run_deck
from roctane.spice.run import PROCESSES
from roctane.target import load

KINDS = {"nfet_01v8": "n", "pfet_01v8": "p", "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}
STEP_V = 0.025                  # largest node voltage step
PROBE_V = 1e-3                  # across the switch, centred on the node voltage
OPEN_SIEMENS = 1e-9             # open below this, 1 pA at the probe and near the solver's abstol
MATCH = 1e-6                    # in V and C; the data files carry nine digits
NO_MODEL = "could not find a valid modelname"


class SwitchError(ValueError):
    pass


def _real(label, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SwitchError(f"{label} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SwitchError(f"{label} must be finite, not {value}")
    if positive and value <= 0:
        raise SwitchError(f"{label} must be positive, not {value:g}")
    return value


# SWITCHES

@dataclass(frozen=True)
class Device:
    kind: str
    w_um: float
    l_um: float
    gate_v: float | None = None     # None: on at the corner, an nfet at the supply and a pfet at 0 V
    nf: int = 1                     # fingers of w_um / nf each, which the kit bins by

    def __post_init__(self):
        if self.kind not in KINDS:
            raise SwitchError(f"unknown device kind '{self.kind}'; known: {', '.join(KINDS)}")
        object.__setattr__(self, "w_um", _real(f"{self.kind} width", self.w_um, positive=True))
        object.__setattr__(self, "l_um", _real(f"{self.kind} length", self.l_um, positive=True))
        if self.gate_v is not None:
            object.__setattr__(self, "gate_v", _real(f"{self.kind} gate voltage", self.gate_v))
        if isinstance(self.nf, bool) or not isinstance(self.nf, numbers.Integral) or self.nf < 1:
            raise SwitchError(f"{self.kind} finger count must be a whole number of at least 1, not {self.nf!r}")
        object.__setattr__(self, "nf", int(self.nf))

    @property
    def polarity(self):
        return KINDS[self.kind]

    def __str__(self):
        fingers = "" if self.nf == 1 else f" nf={self.nf}"
        gate = "" if self.gate_v is None else f" gate {self.gate_v:g} V"
        return f"{self.kind} {self.w_um:g}/{self.l_um:g}{fingers}{gate}"


@dataclass(frozen=True)
class Switch:
    """One device, or a transmission gate of one nfet and one pfet, over a (low, high) node range in V."""
    name: str
    devices: tuple
    node_v: tuple

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.strip():
            raise SwitchError(f"a switch needs a name, not {self.name!r}")
        devices = (self.devices,) if isinstance(self.devices, Device) else tuple(self.devices)
        if not all(isinstance(device, Device) for device in devices):
            raise SwitchError(f"switch '{self.name}': devices must be Device objects")
        polarities = sorted(device.polarity for device in devices)
        if len(devices) not in (1, 2) or (len(devices) == 2 and polarities != ["n", "p"]):
            raise SwitchError(f"switch '{self.name}' must be one device or one nfet and one pfet, "
                              f"not {', '.join(str(device) for device in devices) or 'nothing'}")
        object.__setattr__(self, "devices", devices)

        span = self.node_v
        if isinstance(span, (str, bytes)) or not hasattr(span, "__len__") or len(span) != 2:
            raise SwitchError(f"switch '{self.name}': node range must be a (low, high) pair, not {span!r}")
        low = _real(f"switch '{self.name}' node low", span[0])
        high = _real(f"switch '{self.name}' node high", span[1])
        if high < low:
            raise SwitchError(f"switch '{self.name}': node range ({low:g}, {high:g}) V is reversed")
        object.__setattr__(self, "node_v", (low, high))

    def node_voltages(self):
        """The swept node voltages, ends included, in equal steps of at most STEP_V."""
        low, high = self.node_v
        steps = math.ceil((high - low) / STEP_V - 1e-9)
        return np.round(np.linspace(low, high, steps + 1), 9)


# CORNER POINTS

@dataclass(frozen=True)
class Point:
    process: str
    supply_v: float
    temperature_c: float

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SwitchError(f"unknown process corner '{self.process}'")
        object.__setattr__(self, "supply_v", _real("supply", self.supply_v, positive=True))
        temperature = _real("temperature", self.temperature_c)
        if temperature <= -273.15:
            raise SwitchError(f"temperature {temperature:g} C is below absolute zero")
        object.__setattr__(self, "temperature_c", temperature)

    def __str__(self):
        return f"{self.process}, {self.supply_v:g} V, {self.temperature_c:g} C"


def target_points(target):
    """Every process of a target at both supply ends and both temperature ends."""
    return [Point(process, supply, temperature) for process in target.corners
            for supply in target.supply_v for temperature in target.temperature_c]


# RESULTS

@dataclass(frozen=True)
class Worst:
    process: str
    supply_v: float
    temperature_c: float
    node_v: float
    ohms: float


@dataclass(frozen=True)
class OnResistance:
    """Ron of one switch, one row a corner point and one column a node voltage; an open switch is inf."""
    switch: Switch
    points: tuple
    node_v: np.ndarray
    ohms: np.ndarray
    supply_seen_v: np.ndarray | None = None         # as ngspice reported them, one a point
    temperature_seen_c: np.ndarray | None = None

    def __post_init__(self):
        points = tuple(self.points)
        node_v = np.asarray(self.node_v, dtype=float)
        ohms = np.asarray(self.ohms, dtype=float)
        if not points or node_v.ndim != 1 or not node_v.size:
            raise SwitchError("a result needs at least one corner point and one node voltage")
        if ohms.shape != (len(points), node_v.size):
            raise SwitchError(f"table of {ohms.shape} for {len(points)} points by {node_v.size} node voltages")
        if np.isnan(ohms).any() or (ohms <= 0).any():
            raise SwitchError("on-resistance table holds a NaN, a zero or a negative entry")
        object.__setattr__(self, "points", points)
        object.__setattr__(self, "node_v", node_v)
        object.__setattr__(self, "ohms", ohms)

    def _worst(self, row, column):
        point = self.points[row]
        return Worst(point.process, point.supply_v, point.temperature_c, float(self.node_v[column]),
                     float(self.ohms[row, column]))

    def worst(self):
        """The highest on-resistance over every point and node voltage; the first of equal ones."""
        row, column = np.unravel_index(np.argmax(self.ohms), self.ohms.shape)
        return self._worst(row, column)

    def worst_by_point(self):
        return [self._worst(row, int(np.argmax(self.ohms[row]))) for row in range(len(self.points))]

    def ohms_at(self, point, node_v):
        """The entry at one of the points and one of the swept node voltages."""
        if point not in self.points:
            raise SwitchError(f"{point} is not among the swept points")
        columns = np.flatnonzero(np.abs(self.node_v - node_v) < MATCH)
        if not columns.size:
            raise SwitchError(f"{node_v:g} V is not among the swept node voltages")
        return float(self.ohms[self.points.index(point), columns[0]])


def ohms_from_currents(current_a, current_b):
    """Ron from the two probe sources' currents; a current near zero or reversed gives inf."""
    current_a = np.asarray(current_a, dtype=float)
    current_b = np.asarray(current_b, dtype=float)
    if not (np.isfinite(current_a).all() and np.isfinite(current_b).all()):
        raise SpiceError("probe currents hold a value that is not a number")
    # ngspice counts a source's current from + to - inside it, so the switch current is minus the
    # mean; the mean cancels leakage to ground, which is about equal on the two terminals
    conductance = -(current_a + current_b) / 2 / PROBE_V
    with np.errstate(divide="ignore"):
        return np.where(conductance > OPEN_SIEMENS, 1 / conductance, np.inf)


# DECK

def session_deck(process, points, switches):
    """One ngspice session: every switch at every point of one process, each sweep to its own file."""
    first = points[0]
    lines = [f"* switch on-resistance at {process}",
             corner_header(process, first.temperature_c, first.supply_v).rstrip(),
             "* SUPPLY AND TEMPERATURE",
             "Vsupply vdd 0 dc {vdd}",
             "Btemp tsense 0 v=temper"]

    # Ron from a DC sweep with 1 mV across the switch, centred on the node voltage: one analysis covers
    # a switch's whole range, and the terminal current counts both devices of a gate and every series
    # path of the kit's subcircuit without naming its internal devices
    for index, switch in enumerate(switches):
        lines += [f"* SWITCH {index}: {switch.name}",
                  f"Vi{index} i{index} 0 dc 0",
                  f"Ei{index} e{index} 0 i{index} 0 {_step(switch):.12g}",
                  f"Vn{index} m{index} e{index} dc {switch.node_v[0]:.12g}",
                  f"Va{index} a{index} m{index} dc {PROBE_V / 2:g}",
                  f"Vb{index} m{index} b{index} dc {PROBE_V / 2:g}"]
        for device in switch.devices:
            tag = device.polarity.upper()
            if device.gate_v is None:
                gate = "vdd" if device.polarity == "n" else "0"
            else:
                gate = f"g{index}{tag.lower()}"
                lines.append(f"Vg{index}{tag.lower()} {gate} 0 dc {device.gate_v:.12g}")
            bulk = "0" if device.polarity == "n" else "vdd"
            lines.append(f"XM{index}{tag} a{index} {gate} b{index} {bulk} sky130_fd_pr__{device.kind} "
                         f"W={device.w_um:.12g} L={device.l_um:.12g} nf={device.nf}")

    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for row, point in enumerate(points):
        lines += [f"* POINT {row}: {point}",
                  f"option temp={point.temperature_c:.12g}",
                  f"alter vsupply dc={point.supply_v:.12g}"]
        for index, switch in enumerate(switches):
            # sweep a whole-number index, because a sweep in volts can lose its last point to rounding
            count = switch.node_voltages().size
            lines += [f"dc vi{index} 0 {count - 1} 1",
                      f"wrdata {_data_name(row, index)} {' '.join(_columns(index)[1:])}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _step(switch):
    voltages = switch.node_voltages()
    return (voltages[-1] - voltages[0]) / (voltages.size - 1) if voltages.size > 1 else 0.0


def _data_name(row, index):
    return f"p{row}_s{index}.txt"


def _columns(index):
    return ["v-sweep", f"v(m{index})", "v(vdd)", "v(tsense)", f"i(va{index})", f"i(vb{index})"]


# OUTPUT

def read_table(path, index, node_v, point):
    """Ron of switch `index` along node_v from one wrdata file, checked against the point it claims."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = _columns(index)
    if not lines or [word.lower() for word in lines[0]] != header:
        raise SpiceError(f"{path}: header is not {' '.join(header)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise SpiceError(f"{path}: {error}") from error
    if rows.ndim != 2 or rows.shape != (len(node_v), len(header)):
        raise SpiceError(f"{path}: {len(lines) - 1} rows for {len(node_v)} node voltages")
    if not np.isfinite(rows).all():
        raise SpiceError(f"{path}: a value is not finite")

    _, swept, supply, temperature, current_a, current_b = rows.T
    if np.abs(swept - node_v).max() > MATCH:
        raise SpiceError(f"{path}: swept {swept[0]:g} V to {swept[-1]:g} V, not {node_v[0]:g} V to {node_v[-1]:g} V")
    if np.abs(supply - point.supply_v).max() > MATCH:
        raise SpiceError(f"{path}: supply {supply[0]:g} V, not {point.supply_v:g} V")
    if np.abs(temperature - point.temperature_c).max() > MATCH:
        raise SpiceError(f"{path}: temperature {temperature[0]:g} C, not {point.temperature_c:g} C")
    return ohms_from_currents(current_a, current_b), supply[0], temperature[0]


def _no_model(output, switches):
    """The kit's own refusal of a size, turned into the device it concerns."""
    lines = output.splitlines()
    for number, line in enumerate(lines):
        if NO_MODEL not in line.lower():
            continue
        for earlier in reversed(lines[max(0, number - 3):number]):
            match = re.search(r"\bm\.xm(\d+)([np])\.", earlier.lower())
            if match and int(match.group(1)) < len(switches):
                switch = switches[int(match.group(1))]
                device = next(d for d in switch.devices if d.polarity == match.group(2))
                return f"the kit has no model for {device} of switch '{switch.name}' ({NO_MODEL})"
        return f"the kit has no model for one of the devices ({NO_MODEL})"
    return None


def _session(process, points, switches, deck, folder, timeout):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("p*_s*.txt"):
        stale.unlink()
    try:
        output = run_deck(deck, folder, timeout=timeout)
    except SpiceError as error:
        record = folder / "run.out"
        reason = _no_model(record.read_text(), switches) if record.is_file() else None
        if reason:
            raise SpiceError(f"{process}: {reason}") from error
        raise
    reason = _no_model(output, switches)
    if reason:
        raise SpiceError(f"{process}: {reason}")
    return [[read_table(folder / _data_name(row, index), index, switch.node_voltages(), point)
             for index, switch in enumerate(switches)] for row, point in enumerate(points)]


# SWEEP

def sweep(switches, points, folder, jobs=1, timeout=600):
    """Ron of every switch at every point, one ngspice session a process in folder/<process>, jobs at once.

    Returns {switch name: OnResistance}, rows in the order of points."""
    switches = list(switches)
    points = list(points)
    if not switches or not all(isinstance(switch, Switch) for switch in switches):
        raise SwitchError("sweep needs one or more Switch objects")
    if len({switch.name for switch in switches}) != len(switches):
        raise SwitchError("switch names must differ")
    if not points or not all(isinstance(point, Point) for point in points):
        raise SwitchError("sweep needs one or more Point objects")
    if len(set(points)) != len(points):
        raise SwitchError("a corner point is given twice")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SwitchError(f"jobs must be a whole number of at least 1, not {jobs!r}")

    # sessions
    processes = list(dict.fromkeys(point.process for point in points))
    sessions = {process: [point for point in points if point.process == process] for process in processes}
    decks = {process: session_deck(process, sessions[process], switches) for process in processes}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {process: pool.submit(_session, process, sessions[process], switches, decks[process],
                                        Path(folder) / process, timeout) for process in processes}
    found = {process: future.result() for process, future in futures.items()}

    # tables
    results = {}
    for index, switch in enumerate(switches):
        rows = [found[point.process][sessions[point.process].index(point)][index] for point in points]
        results[switch.name] = OnResistance(switch, tuple(points), switch.node_voltages(),
                                            np.array([row[0] for row in rows]),
                                            np.array([row[1] for row in rows]),
                                            np.array([row[2] for row in rows]))
    return results


# REPORT

def ohms_text(ohms):
    if math.isinf(ohms):
        return "open"
    if ohms >= 1e6:
        return f"{ohms / 1e6:.2f} MOhm"
    if ohms >= 1e3:
        return f"{ohms / 1e3:.1f} kOhm"
    return f"{ohms:.0f} Ohm"


def report(result):
    worst = result.worst()
    lines = [f"{result.switch.name}: {', '.join(str(device) for device in result.switch.devices)}, "
             f"{result.switch.node_v[0]:g} V to {result.switch.node_v[1]:g} V",
             f"worst {ohms_text(worst.ohms)} at {worst.process}, {worst.supply_v:g} V, "
             f"{worst.temperature_c:g} C, {worst.node_v:.3f} V",
             "",
             f"{'process':8s}{'supply':>8s}{'temp':>8s}{'worst':>12s}{'at':>9s}"]
    for point in result.worst_by_point():
        lines.append(f"{point.process:8s}{point.supply_v:>7g}V{point.temperature_c:>7g}C"
                     f"{ohms_text(point.ohms):>12s}{point.node_v:>8.3f}V")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Sweep one switch's on-resistance over its node range at every corner point of a target.")
    parser.add_argument("target", help="target TOML, for example design/sdm2/target.toml")
    parser.add_argument("--device", nargs="+", action="append", required=True, metavar="ARG",
                        help="KIND W_UM L_UM [GATE_V]; give it twice for a transmission gate")
    parser.add_argument("--node", nargs=2, type=float, required=True, metavar=("LOW_V", "HIGH_V"))
    parser.add_argument("--name", default="switch")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--folder", help="run folders go here; a temporary folder if not given")
    args = parser.parse_args(argv)

    try:
        devices = []
        for words in args.device:
            if len(words) not in (3, 4):
                raise SwitchError(f"--device takes KIND W_UM L_UM [GATE_V], not {' '.join(words)}")
            try:
                numbers_given = [float(word) for word in words[1:]]
            except ValueError as error:
                raise SwitchError(f"--device {' '.join(words)}: {error}") from error
            devices.append(Device(words[0], *numbers_given))
        switch = Switch(args.name, devices, tuple(args.node))
        points = target_points(load(args.target))
        with tempfile.TemporaryDirectory() as scratch:
            result = sweep([switch], points, args.folder or scratch, jobs=args.jobs)[switch.name]
    except (SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
