import re
from dataclasses import dataclass
from pathlib import Path

from layout import tech

PREFIX = "sky130_fd_pr__"
CAPACITORS = ("cap_mim_m3_1",)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # model without the kit prefix, e.g. nfet_01v8
    nets: tuple
    w: float  # um, the total over all fingers for a transistor
    l: float  # um
    nf: int = 1
    m: int = 1

    @property
    def is_capacitor(self):
        return self.kind in CAPACITORS


class Sizes(dict):
    """Devices of one subcircuit by instance name, with the netlist they came from."""

    def __init__(self, path, cell, devices):
        super().__init__(devices)
        self.path = Path(path)
        self.cell = cell


def _lines(text):
    """Logical lines, with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _number(text, what, where):
    if not NUMBER.fullmatch(text):
        raise NetlistError(f"{where}: cannot read {what} = {text!r} as a number in um")
    return float(text)


def _device(line, where):
    fields = line.split()
    name = fields[0]
    params = {}
    words = []
    for field in fields[1:]:
        if "=" in field:
            key, _, value = field.partition("=")
            params[key.lower()] = value
        else:
            words.append(field)
    if not words:
        raise NetlistError(f"{where}: instance {name} has no model")
    model, nets = words[-1], tuple(words[:-1])
    kind = model[len(PREFIX):] if model.startswith(PREFIX) else None
    if kind not in tech.MOS_KINDS and kind not in CAPACITORS:
        raise NetlistError(f"{where}: instance {name} uses the unknown model {model!r}")
    at = f"{where}: instance {name}"
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{at} has no {key.upper()}=")
    w = _number(params["w"], "W", at)
    l = _number(params["l"], "L", at)
    if w <= 0 or l <= 0:
        raise NetlistError(f"{at} has W = {w} and L = {l}; both must be positive")
    counts = {}
    for key in ("nf", "m"):
        value = _number(params.get(key, "1"), key, at)
        if value != int(value) or value < 1:
            raise NetlistError(f"{at} has {key} = {params[key]}; it must be a whole number, at least 1")
        counts[key] = int(value)
    expected = 2 if kind in CAPACITORS else 4
    if len(nets) != expected:
        raise NetlistError(f"{at} has {len(nets)} terminals, a {kind} has {expected}")
    return Device(name, kind, nets, w, l, counts["nf"], counts["m"])


def read_sizes(path, cell=None):
    """Devices of subcircuit cell (the netlist's file name by default) in a netlist written by xschem."""
    path = Path(path)
    cell = cell or path.stem
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist; write it with xschem first")
    inside = False
    found = False
    devices = {}
    for line in _lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            device = _device(line, f"{path} ({cell})")
            if device.name in devices:
                raise NetlistError(f"{path} ({cell}): instance {device.name} appears twice")
            devices[device.name] = device
    if not found:
        raise NetlistError(f"netlist {path} has no .subckt {cell}")
    return Sizes(path, cell, devices)


def device(sizes, name):
    """One device of a read netlist, refusing a name that the netlist lacks."""
    if name not in sizes:
        raise NetlistError(f"instance {name} is missing from .subckt {sizes.cell} in {sizes.path}")
    return sizes[name]
