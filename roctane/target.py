import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from roctane.spice.run import PROCESSES


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    path: Path
    name: str
    fs_hz: float
    osr: int
    bandwidth_hz: float
    peak_sndr_db: float
    supply_v: tuple
    temperature_c: tuple
    corners: tuple
    vrefp_v: float
    vrefn_v: float
    loop: dict           # the [loop] table, checked by the loop
    plan: dict           # the [plan] tables, checked by the loop
    extra: dict = None   # [budget] and [common_mode], checked by step two

    @property
    def vref_v(self):
        """The differential DAC level, which is also the peak of a 0 dBFS sine."""
        return self.vrefp_v - self.vrefn_v


TOP_KEYS = ("name", "target", "full_scale", "loop", "plan", "budget", "common_mode")
TARGET_KEYS = ("fs_hz", "osr", "bandwidth_hz", "peak_sndr_db", "supply_v", "temperature_c", "corners")
FULL_SCALE_KEYS = ("vrefp_v", "vrefn_v")


def table(data, key, keys=None):
    value = data.get(key)
    if value is None:
        raise TargetError(f"{key} is missing")
    if not isinstance(value, dict):
        raise TargetError(f"{key} must be a table")
    for inner in value if keys is not None else ():
        if inner not in keys:
            raise TargetError(f"{key}.{inner} is not a known field")
    return value


def number(table, key, where, low=None, high=None, integer=False, positive=False):
    """A number from a table, named by its full key in every error."""
    label = f"{where}.{key}"
    if key not in table:
        raise TargetError(f"{label} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TargetError(f"{label} must be a number, not {value!r}")
    if integer and not isinstance(value, int):
        raise TargetError(f"{label} must be an integer, not {value!r}")
    if not math.isfinite(value):
        raise TargetError(f"{label} must be finite, not {value}")
    if positive and value <= 0:
        raise TargetError(f"{label} must be positive, not {value}")
    if low is not None and value < low:
        raise TargetError(f"{label} = {value} is below {low}")
    if high is not None and value > high:
        raise TargetError(f"{label} = {value} is above {high}")
    return value


def _span(table, key, where, low, high):
    label = f"{where}.{key}"
    value = table.get(key)
    if value is None:
        raise TargetError(f"{label} is missing")
    if not isinstance(value, list) or len(value) != 2:
        raise TargetError(f"{label} must be a list of two numbers, [least, greatest]")
    pair = tuple(number({"0": item}, "0", label, low, high) for item in value)
    if not pair[0] < pair[1]:
        raise TargetError(f"{label} must be [least, greatest], not {value}")
    return pair


def load(path):
    """Read and check a target; every fault names its field."""
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"target not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TargetError(f"{path}: not TOML: {error}") from error
    for key in data:
        if key not in TOP_KEYS:
            raise TargetError(f"{key} is not a known field")
    name = data.get("name")
    if not isinstance(name, str) or not name.strip():
        raise TargetError("name is missing")

    target = table(data, "target", TARGET_KEYS)
    where = "target"
    fs = number(target, "fs_hz", where, positive=True)
    osr = number(target, "osr", where, low=2, integer=True)
    bandwidth = number(target, "bandwidth_hz", where, positive=True)
    if abs(bandwidth - fs / (2 * osr)) > 1e-6 * bandwidth:
        raise TargetError(f"target.bandwidth_hz = {bandwidth} Hz disagrees with fs_hz / (2 osr) = {fs / (2 * osr)} Hz")
    peak_sndr = number(target, "peak_sndr_db", where, positive=True)
    supply = _span(target, "supply_v", where, 0.5, 5.0)
    temperature = _span(target, "temperature_c", where, -273.15, 200.0)
    corners = target.get("corners")
    if not isinstance(corners, list) or not corners or not all(isinstance(c, str) for c in corners):
        raise TargetError("target.corners must be a non-empty list of process corners")
    unknown = [corner for corner in corners if corner not in PROCESSES]
    if unknown:
        raise TargetError(f"target.corners names unknown corners: {', '.join(unknown)}")

    full_scale = table(data, "full_scale", FULL_SCALE_KEYS)
    vrefp = number(full_scale, "vrefp_v", "full_scale", low=0.0, high=supply[0])
    vrefn = number(full_scale, "vrefn_v", "full_scale", low=0.0, high=supply[0])
    if not vrefp > vrefn:
        raise TargetError(f"full_scale.vrefp_v = {vrefp} V must be above vrefn_v = {vrefn} V")

    loop = table(data, "loop")
    topology = loop.get("topology")
    if not isinstance(topology, str):
        raise TargetError("loop.topology is missing")
    return Target(path=path, name=name, fs_hz=float(fs), osr=osr, bandwidth_hz=float(bandwidth),
                  peak_sndr_db=float(peak_sndr), supply_v=supply, temperature_c=temperature,
                  corners=tuple(corners), vrefp_v=float(vrefp), vrefn_v=float(vrefn),
                  loop=loop, plan=data.get("plan", {}),
                  extra={key: data[key] for key in ("budget", "common_mode") if key in data})
