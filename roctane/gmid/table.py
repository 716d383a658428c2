import copy
import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

from roctane.gmid import grid
from roctane.gmid.grid import CORNERS, KINDS, NOISE, QUANTITIES, LutError

__all__ = ["CORNERS", "KINDS", "DERIVED", "LutError", "Table"]

DERIVED = ("density", "gm_id", "gm_gds", "ft", "sid_thermal", "sid_flicker")
AXIS_SLACK = 1e-9  # V or um; a value this close to an end of an axis counts as on it
AXES = ("widths", "lengths", "vsb", "vgs", "vds", "noise_vsb", "noise_vgs", "noise_vds")
_CACHE = {}


def current_stamp(kind):
    from roctane.gmid import sweep
    from roctane.spice import SpiceError

    try:
        return sweep.stamp(kind)
    except (SpiceError, OSError) as error:
        raise LutError(f"cannot work out the current stamp of {kind}: {error}") from error


def _logarithm(values):
    """Logarithms where every value is positive, and where they are, so that a line through currents that
    grow exponentially is interpolated in their logarithm and one through zero in the values themselves."""
    positive = values > 0
    return np.log(np.where(positive, values, 1.0)), positive


def _across_vsb(axis, block, value):
    """Quadratic through the three nearest points of the VSB axis (body effect), in the logarithm where the
    three are positive; exactly the stored value on a point of the axis."""
    if axis.size == 1:
        return block[0]
    start = int(np.clip(np.searchsorted(axis, value) - 1, 0, max(axis.size - 3, 0)))
    points = range(start, min(start + 3, axis.size))
    logs, positive = _logarithm(block[list(points)])
    every = positive.all(axis=0)
    plain = logged = 0.0
    for j in points:
        weight = 1.0
        for k in points:
            if k != j:
                weight *= (value - axis[k]) / (axis[j] - axis[k])
        plain = plain + weight * block[j]
        logged = logged + weight * logs[j - start]
    return np.where(every, np.exp(logged), plain)


def _across_vds(axis, lines, value):
    """PCHIP along the VDS axis (last), in the logarithm for rows positive throughout: it keeps gds and the
    drain capacitances from ringing at the knee between triode and saturation."""
    if axis.size == 1:
        return lines[..., 0]
    logs, positive = _logarithm(lines)
    every = positive.all(axis=-1)
    plain = PchipInterpolator(axis, lines, axis=-1)(value)
    logged = np.exp(PchipInterpolator(axis, logs, axis=-1)(value))
    return np.where(every, logged, plain)


def _along_vgs(axis, line):
    """A cubic spline along the VGS axis, in the logarithm when the line is positive throughout."""
    if axis.size == 1:
        return lambda vgs: line[0]
    if np.all(line > 0):
        spline = CubicSpline(axis, np.log(line))
        return lambda vgs: np.exp(spline(vgs))
    return CubicSpline(axis, line)


class Table:
    """One kind at one corner: the quantities of the device of one finger of width wf, shaped (width, length,
    vsb, vgs, vds), and its noise on a coarser grid of its own."""

    def __init__(self, kind, process, temp, axes, data, source="(in memory)"):
        self.kind, self.process, self.temp = kind, process, float(temp)
        self.source = str(source)
        for name in AXES:
            setattr(self, name, np.asarray(axes[name], dtype=float))
        self.data = dict(data)

    @property
    def label(self):
        return f"{self.kind} at {self.process}, {self.temp:g} C ({self.source})"

    # LOADING

    @classmethod
    def load(cls, folder, kind, process, temp):
        grid.check_kind(kind)
        process, temp = grid.check_corner(process, temp)
        path = Path(folder) / grid.file_name(kind, process, temp)
        if not path.is_file():
            raise LutError(f"no table of {kind} at {process}, {temp:g} C: {path} is missing (roctane lut writes it)")
        status = path.stat()
        key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
        if key in _CACHE:
            return _CACHE[key]
        table = cls.read(path)
        if (table.kind, table.process, table.temp) != (kind, process, temp):
            raise LutError(f"{path} holds {table.kind} at {table.process}, {table.temp:g} C, "
                           f"not {kind} at {process}, {temp:g} C")
        found, current = table.stamp, current_stamp(kind)
        if found != current:
            changed = [part for part in ("grid", "code", "kit") if found.get(part) != current[part]] or ["stamp"]
            names = {"grid": "grid definition", "code": "sweep code", "kit": "kit's model files", "stamp": "stamp"}
            raise LutError(f"{path} is stale: the {' and the '.join(names[part] for part in changed)} changed "
                           f"since it was swept (roctane lut sweeps it again)")
        _CACHE[key] = table
        return table

    @classmethod
    def read(cls, path):
        """A table file as it stands, stamp unchecked; a garbled one fails naming the file."""
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as content:
                kind, process = str(content["kind"]), str(content["process"])
                temp = float(content["temp"])
                stamp = json.loads(str(content["stamp"]))
                axes = {name: np.array(content[name], dtype=float) for name in AXES}
                data = {name: np.array(content[name]) for name in QUANTITIES + NOISE}
        except FileNotFoundError:
            raise LutError(f"table file {path} is missing") from None
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise LutError(f"table file {path} is garbled: {error}") from None
        if not isinstance(stamp, dict):
            raise LutError(f"table file {path} is garbled: its stamp is not a table")
        table = cls(kind, process, temp, axes, data, source=path)
        table.stamp = stamp
        table.check()
        return table

    def check(self):
        for name in AXES:
            axis = getattr(self, name)
            if axis.ndim != 1 or axis.size < 1 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise LutError(f"{self.label}: axis {name} is not a rising list of numbers")
        shape = (self.widths.size, self.lengths.size, self.vsb.size, self.vgs.size, self.vds.size)
        noise_shape = shape[:2] + (self.noise_vsb.size, self.noise_vgs.size, self.noise_vds.size)
        for name in QUANTITIES + NOISE:
            array = self.data.get(name)
            expected = shape if name in QUANTITIES else noise_shape
            if array is None:
                raise LutError(f"{self.label}: no {name}")
            if array.shape != expected:
                raise LutError(f"{self.label}: {name} is shaped {array.shape}, not {expected}")
            if not np.all(np.isfinite(array)):
                raise LutError(f"{self.label}: {name} holds values that are not finite")

    def copy(self):
        duplicate = copy.copy(self)
        duplicate.data = {name: array.copy() for name, array in self.data.items()}
        return duplicate

    # AXES

    def _member(self, axis, value, label):
        """The index of a swept value; wf and l are table axes, never interpolated."""
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise LutError(f"{self.label}: {label} '{value}' is not a number") from None
        hits = np.flatnonzero(np.isclose(axis, value, rtol=0, atol=AXIS_SLACK))
        if not hits.size:
            raise LutError(f"{self.label}: {label} {value:g} um is not a swept value "
                           f"({', '.join(f'{v:g}' for v in axis)})")
        return int(hits[0])

    def _within(self, axis, value, label):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise LutError(f"{self.label}: {label} '{value}' is not a number") from None
        if not math.isfinite(value) or value < axis[0] - AXIS_SLACK or value > axis[-1] + AXIS_SLACK:
            span = f"{axis[0]:g} V" if axis.size == 1 else f"{axis[0]:g} to {axis[-1]:g} V"
            raise LutError(f"{self.label}: {label} {value:g} V is out of the table's {label} axis ({span})")
        return min(max(value, axis[0]), axis[-1])

    # LINES ALONG VGS

    def _line(self, quantity, wf, l, vds, vsb):
        """The quantity over the VGS axis at (vds, vsb), or over the noise grid's VGS axis for noise."""
        noise = quantity in NOISE
        w = self._member(self.widths, wf, "wf")
        length = self._member(self.lengths, l, "l")
        vsb_axis, vds_axis = (self.noise_vsb, self.noise_vds) if noise else (self.vsb, self.vds)
        vds = self._within(vds_axis, vds, "noise vds" if noise else "vds")
        vsb = self._within(vsb_axis, vsb, "noise vsb" if noise else "vsb")
        block = np.asarray(self.data[quantity][w, length], dtype=float)
        return _across_vds(vds_axis, _across_vsb(vsb_axis, block, vsb), vds)

    def _value(self, quantity, wf, l, vgs, vds, vsb):
        if quantity not in QUANTITIES + NOISE:
            raise LutError(f"{self.label}: no quantity '{quantity}'; the table holds "
                           f"{', '.join(QUANTITIES + NOISE + DERIVED)}")
        line = self._line(quantity, wf, l, vds, vsb)
        if quantity in NOISE:
            vgs = self._within(self.noise_vgs, vgs, "noise vgs")
            return float(_along_vgs(self.noise_vgs, line)(vgs))
        vgs = self._within(self.vgs, vgs, "vgs")
        return float(_along_vgs(self.vgs, line)(vgs))

    # ACCESS

    def at(self, quantity, wf, l, vgs, vds, vsb=0.0):
        """One quantity of the device of one finger of width wf, or a derived one (DERIVED)."""
        if quantity in DERIVED:
            wf_value = self.widths[self._member(self.widths, wf, "wf")]
            if quantity == "density":
                return self._value("id", wf, l, vgs, vds, vsb) / wf_value
            if quantity == "gm_id":
                return self._value("gm", wf, l, vgs, vds, vsb) / self._value("id", wf, l, vgs, vds, vsb)
            if quantity == "gm_gds":
                return self._value("gm", wf, l, vgs, vds, vsb) / self._value("gds", wf, l, vgs, vds, vsb)
            if quantity == "ft":
                return self._value("gm", wf, l, vgs, vds, vsb) / (2 * math.pi * self._value("cgg", wf, l, vgs, vds,
                                                                                             vsb))
            stored = {"sid_thermal": "noise_thermal", "sid_flicker": "noise_flicker"}[quantity]
            return self._value(stored, wf, l, vgs, vds, vsb) / wf_value
        return self._value(quantity, wf, l, vgs, vds, vsb)

    def covers_noise(self, vgs, vds, vsb=0.0):
        checks = ((self.noise_vgs, vgs), (self.noise_vds, vds), (self.noise_vsb, vsb))
        return all(axis[0] - AXIS_SLACK <= float(value) <= axis[-1] + AXIS_SLACK for axis, value in checks)

    def point(self, wf, l, vgs, vds, vsb=0.0):
        """Every quantity at one bias, with the derived ones; the noise densities (per um of width, flicker at
        1 Hz, S(f) = sid_flicker / f^flicker_exponent + sid_thermal) are None off the noise grid."""
        values = {name: self._value(name, wf, l, vgs, vds, vsb) for name in QUANTITIES}
        wf_value = self.widths[self._member(self.widths, wf, "wf")]
        values["density"] = values["id"] / wf_value
        values["gm_id"] = values["gm"] / values["id"] if values["id"] else math.inf
        values["gm_gds"] = values["gm"] / values["gds"] if values["gds"] else math.inf
        values["ft"] = values["gm"] / (2 * math.pi * values["cgg"])
        if self.covers_noise(vgs, vds, vsb):
            values["sid_thermal"] = self._value("noise_thermal", wf, l, vgs, vds, vsb) / wf_value
            values["sid_flicker"] = self._value("noise_flicker", wf, l, vgs, vds, vsb) / wf_value
            values["flicker_exponent"] = self._value("flicker_exponent", wf, l, vgs, vds, vsb)
        else:
            values["sid_thermal"] = values["sid_flicker"] = values["flicker_exponent"] = None
        return values

    # REVERSE LOOK-UPS

    def _target(self, value, label):
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise LutError(f"{self.label}: {label} '{value}' is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise LutError(f"{self.label}: {label} {value:g} is not a positive number")
        return value

    def _solve(self, function, target, grid_values, start):
        """The VGS from the first pair of grid points at or after start that brackets target."""
        for index in range(start, self.vgs.size - 1):
            low, high = grid_values[index] - target, grid_values[index + 1] - target
            if low == 0:
                return float(self.vgs[index])
            if high == 0:
                return float(self.vgs[index + 1])
            if low * high < 0:
                return float(brentq(lambda v: function(v) - target, self.vgs[index], self.vgs[index + 1],
                                    xtol=1e-12, rtol=1e-12))
        return None

    def vgs_for_gmid(self, gm_id, wf, l, vds, vsb=0.0):
        """The VGS of a gm/ID on the branch above the gm/ID peak (moderate to strong inversion)."""
        gm_id = self._target(gm_id, "gm/ID")
        gm, current = self._line("gm", wf, l, vds, vsb), self._line("id", wf, l, vds, vsb)
        where = f"{self.label}, wf {wf:g}, l {l:g}, vds {float(vds):g} V, vsb {float(vsb):g} V"
        if not np.any(current > 0):
            raise LutError(f"{where}: the device carries no current, so it has no gm/ID")
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, gm / current, -np.inf)
        peak = int(np.argmax(ratio))
        if gm_id > ratio[peak]:
            raise LutError(f"{where}: gm/ID {gm_id:g} is above the device's peak {ratio[peak]:.4g} "
                           f"(at VGS {self.vgs[peak]:g} V)")
        gm_spline, id_spline = _along_vgs(self.vgs, gm), _along_vgs(self.vgs, current)
        found = self._solve(lambda v: float(gm_spline(v) / id_spline(v)), gm_id, ratio, peak)
        if found is None:
            raise LutError(f"{where}: gm/ID {gm_id:g} is below the least above the peak "
                           f"({ratio[peak:].min():.4g}, at VGS up to {self.vgs[-1]:g} V)")
        return found

    def vgs_for_density(self, density, wf, l, vds, vsb=0.0):
        """The VGS of a drain current density in A/um of width."""
        density = self._target(density, "density")
        wf_value = self.widths[self._member(self.widths, wf, "wf")]
        line = self._line("id", wf, l, vds, vsb) / wf_value
        where = f"{self.label}, wf {wf:g}, l {l:g}, vds {float(vds):g} V, vsb {float(vsb):g} V"
        if np.any(np.diff(line) <= 0):
            raise LutError(f"{where}: the current density does not rise with VGS over the whole axis")
        if density < line[0] or density > line[-1]:
            raise LutError(f"{where}: density {density:g} A/um is out of the table's {line[0]:.4g} to "
                           f"{line[-1]:.4g} A/um")
        spline = _along_vgs(self.vgs, line)
        return self._solve(lambda v: float(spline(v)), density, line, 0)
