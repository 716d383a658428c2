import math
import numpy as np
from dataclasses import dataclass, field, replace

from scipy.optimize import brentq

from roctane.gmid.grid import LutError

BOLTZMANN = 1.380649e-23
BAND_HZ = (10.0, 10e3)
SEARCH_STEPS = 60          # fixed-point iterations of one operating point, at most
TOLERANCE_V = 2e-5


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    kind: str
    wf: float               # finger width, um
    nf: int
    l: float                # um

    @property
    def w(self):
        return round(self.wf * self.nf, 4)


# DEVICES OF THE FOLDED CASCODE, by role: the instances that carry it in the schematic
ROLES = {
    "pair": ("XMINA", "XMINB"),
    "tail": ("XMTAIL",),
    "cmfb": ("XMTC",),
    "sink": ("XMSA", "XMSB"),
    "ncas": ("XMNCA", "XMNCB"),
    "pcas": ("XMPCA", "XMPCB"),
    "top": ("XMPSA", "XMPSB"),
    "b1": ("XMB1",),
    "b2": ("XMB2",),
    "b6": ("XMB6",),
    "b8": ("XMB8",),
    "b3": ("XMB3",),
    "b4": ("XMB4",),
    "b5": ("XMB5",),
    "b7": ("XMB7",),
    "b9": ("XMB9",),
}
KIND = {
    "pair": "pfet_01v8_lvt", "tail": "pfet_01v8", "cmfb": "pfet_01v8", "sink": "nfet_01v8",
    "ncas": "nfet_01v8", "pcas": "pfet_01v8", "top": "pfet_01v8", "b1": "nfet_01v8", "b2": "nfet_01v8",
    "b6": "nfet_01v8", "b8": "nfet_01v8", "b3": "pfet_01v8", "b4": "pfet_01v8", "b5": "nfet_01v8",
    "b7": "pfet_01v8", "b9": "pfet_01v8",
}
# rows of the layout generator: one finger width and length a row
ROWS = {"ibias": ("b1", "b2", "b6", "b8"), "vbp": ("tail", "top", "b3", "b4")}


@dataclass(frozen=True)
class Plan:
    sizes: dict             # role -> Size
    ibias_a: float

    def instances(self):
        """Instance name -> Size."""
        return {name: self.sizes[role] for role, names in ROLES.items() for name in names}

    def __post_init__(self):
        missing = [role for role in ROLES if role not in self.sizes]
        if missing:
            raise SizingError(f"the plan has no size for {', '.join(missing)}")
        for role, size in self.sizes.items():
            if size.kind != KIND[role]:
                raise SizingError(f"{role} is a {KIND[role]}, not a {size.kind}")
            if size.nf < 1 or size.wf <= 0 or size.l <= 0:
                raise SizingError(f"{role} has a size of {size}")
        for row, roles in ROWS.items():
            shapes = {(self.sizes[role].wf, self.sizes[role].l) for role in roles}
            if len(shapes) > 1:
                raise SizingError(f"the {row} row ({', '.join(roles)}) needs one finger width and length, "
                                  f"not {sorted(shapes)}")


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float
    icm: float

    @property
    def label(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V, {self.icm:g} V"


# DEVICE LOOK-UPS

QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")


def _weights(axis, value, points):
    """Indices and Lagrange weights of the points nearest value on the axis; exact on a grid point."""
    size = len(axis)
    if size == 1:
        return [0], [1.0]
    points = min(points, size)
    index = int(np.searchsorted(axis, value, side="right")) - 1
    index = min(max(index, 0), size - 2)
    first = min(max(index - (points // 2 - 1), 0), size - points)
    nodes = [float(axis[first + j]) for j in range(points)]
    weights = []
    for j in range(points):
        weight = 1.0
        for k in range(points):
            if k != j:
                weight *= (value - nodes[k]) / (nodes[j] - nodes[k])
        weights.append(weight)
    return list(range(first, first + points)), weights


def _across_vsb(nodes, weights):
    """Rows of values at the VSB nodes to one value a row: a parabola in the logarithm where every node is
    positive (a current against VSB is near exponential), in the values elsewhere."""
    if nodes.shape[1] == 1:
        return nodes[:, 0]
    positive = np.all(nodes > 0, axis=1)
    logs = np.log(np.where(positive[:, None], nodes, 1.0))
    return np.where(positive, np.exp(logs @ weights), nodes @ weights)


class Quick:
    """A table read with local cubics in VGS and VDS and a parabola across VSB, in the logarithm where the
    values are positive: the sizing's inner loop calls it thousands of times. Values on grid points are the
    table's own."""

    def __init__(self, table):
        self.table = table
        self.kind, self.process, self.temp = table.kind, table.process, table.temp
        self.vgs, self.vds, self.vsb = table.vgs, table.vds, table.vsb
        self.blocks = {}

    def _index(self, axis, value, label):
        hits = np.flatnonzero(np.isclose(axis, value, rtol=0, atol=1e-9))
        if not hits.size:
            raise LutError(f"{self.table.label}: {label} {value:g} um is not a swept value")
        return int(hits[0])

    def _block(self, wf, l):
        key = (wf, l)
        if key not in self.blocks:
            w = self._index(self.table.widths, wf, "wf")
            length = self._index(self.table.lengths, l, "l")
            self.blocks[key] = np.stack([np.asarray(self.table.data[q][w, length], dtype=float)
                                         for q in QUANTITIES])
        return self.blocks[key]

    def _check(self, axis, value, label):
        if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise LutError(f"{self.table.label}: {label} {value:g} V is out of the table's {label} axis "
                           f"({axis[0]:g} to {axis[-1]:g} V)")

    def values(self, wf, l, vgs, vds, vsb):
        self._check(self.vgs, vgs, "vgs")
        self._check(self.vds, vds, "vds")
        self._check(self.vsb, vsb, "vsb")
        block = self._block(wf, l)
        si, sw = _weights(self.vsb, vsb, 3)
        gi, gw = _weights(self.vgs, vgs, 4)
        di, dw = _weights(self.vds, vds, 4)
        part = block[:, si[0]:si[-1] + 1, gi[0]:gi[-1] + 1, di[0]:di[-1] + 1]
        gw, dw, sw = np.array(gw), np.array(dw), np.array(sw)
        # in the logarithm where every node is positive: gds moves by decades near the knee
        positive = np.all(part > 0, axis=(1, 2, 3))
        logs = np.einsum("qsgd,g,d->qs", np.log(np.where(part > 0, part, 1.0)), gw, dw) @ sw
        plain = _across_vsb(np.einsum("qsgd,g,d->qs", part, gw, dw), sw)
        return np.where(positive, np.exp(logs), plain)

    def diode_line(self, wf, l):
        """Drain current over the VGS axis with the drain on the gate, VSB = 0."""
        key = ("diode", wf, l)
        if key not in self.blocks:
            block = self._block(wf, l)[QUANTITIES.index("id")][0]
            line = np.empty(len(self.vgs))
            for k, vgs in enumerate(self.vgs):
                di, dw = _weights(self.vds, float(vgs), 4)
                line[k] = float(np.dot(block[k, di[0]:di[-1] + 1], dw))
            self.blocks[key] = line
        return self.blocks[key]

    def line(self, quantity, wf, l, vds, vsb):
        """One quantity over the whole VGS axis at (vds, vsb)."""
        self._check(self.vds, vds, "vds")
        self._check(self.vsb, vsb, "vsb")
        block = self._block(wf, l)[QUANTITIES.index(quantity)]
        si, sw = _weights(self.vsb, vsb, 3)
        di, dw = _weights(self.vds, vds, 4)
        part = block[si[0]:si[-1] + 1, :, di[0]:di[-1] + 1]
        dw, sw = np.array(dw), np.array(sw)
        positive = np.all(part > 0, axis=(0, 2))
        logs = np.einsum("sgd,d->gs", np.log(np.where(part > 0, part, 1.0)), dw) @ sw
        plain = _across_vsb(np.einsum("sgd,d->gs", part, dw), sw)
        return np.where(positive, np.exp(logs), plain)

    def at(self, quantity, wf, l, vgs, vds, vsb=0.0):
        return float(self.values(wf, l, vgs, vds, vsb)[QUANTITIES.index(quantity)])

    def point(self, wf, l, vgs, vds, vsb=0.0):
        found = dict(zip(QUANTITIES, (float(v) for v in self.values(wf, l, vgs, vds, vsb))))
        found["sid_thermal"] = found["sid_flicker"] = None
        if self.table.covers_noise(vgs, vds, vsb):
            found["sid_thermal"], found["sid_flicker"], found["flicker_exponent"] = self.noise(wf, l, vgs, vds)
        return found

    def noise(self, wf, l, vgs, vds):
        """Thermal and flicker (at 1 Hz) drain-current densities per um of width, VSB = 0: cubic in VGS and
        linear in VDS, both in the logarithm, as the table interpolates them."""
        key = ("noise", wf, l)
        if key not in self.blocks:
            w = self._index(self.table.widths, wf, "wf")
            length = self._index(self.table.lengths, l, "l")
            self.blocks[key] = [np.log(np.asarray(self.table.data[name][w, length][0], dtype=float))
                                for name in ("noise_thermal", "noise_flicker")]
            self.blocks[key].append(np.asarray(self.table.data["flicker_exponent"][w, length][0], dtype=float))
        gi, gw = _weights(self.table.noise_vgs, vgs, 4)
        axis = self.table.noise_vds
        index = min(max(int(np.searchsorted(axis, vds, side="right")) - 1, 0), len(axis) - 2)
        share = min(max((vds - axis[index]) / (axis[index + 1] - axis[index]), 0.0), 1.0)
        found = []
        for number, block in enumerate(self.blocks[key]):
            part = block[gi[0]:gi[-1] + 1, index:index + 2]
            value = float(np.dot(gw, part[:, 0]) * (1 - share) + np.dot(gw, part[:, 1]) * share)
            found.append(math.exp(value) / wf if number < 2 else value)
        return found

    def vgs_for_gmid(self, gm_id, wf, l, vds, vsb=0.0):
        return self.table.vgs_for_gmid(gm_id, wf, l, vds, vsb)

    def vgs_for_density(self, density, wf, l, vds, vsb=0.0):
        return self.table.vgs_for_density(density, wf, l, vds, vsb)


def quick_tables(load):
    """A look-up (kind, process, temp) -> Quick over load, cached."""
    cache = {}

    def look(kind, process, temp):
        key = (kind, process, float(temp))
        if key not in cache:
            cache[key] = Quick(load(kind, process, float(temp)))
        return cache[key]

    return look

class Devices:
    """The tables of one corner, answering for a drawn device of nf fingers."""

    def __init__(self, tables, process, temp):
        self.tables, self.process, self.temp = tables, process, temp

    def table(self, kind):
        return self.tables(kind, self.process, self.temp)

    def current(self, size, vgs, vds, vsb=0.0):
        return self.table(size.kind).at("id", size.wf, size.l, vgs, vds, vsb) * size.nf

    def vgs_for(self, size, current, vds=None, vsb=0.0, what=""):
        """Gate-source voltage that passes current; vds None for a diode."""
        table = self.table(size.kind)
        low, high = float(table.vgs[1]), float(table.vgs[-1])

        def excess(vgs):
            return self.current(size, vgs, vgs if vds is None else vds, vsb) - current

        if current <= 0:
            raise SizingError(f"{what}: no gate voltage passes {current * 1e6:.3g} uA")
        if hasattr(table, "line"):
            if vds is None and vsb == 0:
                line = table.diode_line(size.wf, size.l) * size.nf
            elif vds is not None:
                line = table.line("id", size.wf, size.l, vds, vsb) * size.nf
            else:
                line = None
            if line is not None:
                return self._vgs_on_line(table, size, current, line, what)
        if excess(high) < 0:
            raise SizingError(f"{what}: {size.kind} {size.w:g}/{size.l:g} cannot pass {current * 1e6:.3g} uA "
                              f"at {self.process}, {self.temp:g} C")
        if excess(low) > 0:
            return low
        return brentq(excess, low, high, xtol=1e-6)

    def _vgs_on_line(self, table, size, current, line, what):
        axis = table.vgs
        if line[-1] < current:
            raise SizingError(f"{what}: {size.kind} {size.w:g}/{size.l:g} cannot pass {current * 1e6:.3g} uA "
                              f"at {self.process}, {self.temp:g} C")
        index = int(np.searchsorted(line, current))
        if index == 0:
            return float(axis[1])
        index = min(max(index - 1, 0), len(axis) - 2)
        first = min(max(index - 1, 0), len(axis) - 4)
        nodes, values = axis[first:first + 4], line[first:first + 4]

        # Newton on the local cubic from the linear guess, kept inside the bracket
        low, high = float(axis[index]), float(axis[index + 1])
        xs = [float(v) for v in nodes]
        ys = [float(v) for v in values]
        if min(ys) > 0:
            # in the logarithm, as Quick reads a current
            ys = [math.log(v) for v in ys]
            target = math.log(current)
        else:
            target = current

        def cubic(x):
            total = slope = 0.0
            for j in range(4):
                term, derivative = 1.0, 0.0
                for k in range(4):
                    if k == j:
                        continue
                    factor = (x - xs[k]) / (xs[j] - xs[k])
                    derivative = derivative * factor + term / (xs[j] - xs[k])
                    term *= factor
                total += ys[j] * term
                slope += ys[j] * derivative
            return total - target, slope

        span = line[index + 1] - line[index]
        share = (current - line[index]) / span if span > 0 else 0.5
        x = low + min(max(share, 0.0), 1.0) * (high - low)
        for _ in range(8):
            error, slope = cubic(x)
            if slope <= 0:
                break
            step = error / slope
            x = min(max(x - step, low), high)
            if abs(step) < 1e-7:
                return x
        return float(brentq(lambda v: cubic(v)[0], low, high, xtol=1e-7))

    def point(self, size, vgs, vds, vsb=0.0):
        found = dict(self.table(size.kind).point(size.wf, size.l, vgs, vds, vsb))
        scale = size.nf
        for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd"):
            found[name] = found[name] * scale
        width = size.w
        for name in ("sid_thermal", "sid_flicker"):
            if found.get(name) is not None:
                found[name] = found[name] * width
        found.update(vgs=vgs, vds=vds, vsb=vsb)
        return found


def clamp(value, low, high):
    return min(max(value, low), high)


# OPERATING POINT

@dataclass
class Operating:
    point: Point
    vod: float
    nodes: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)     # instance -> op dict
    problems: list = field(default_factory=list)


def _fixed(step, start, what):
    value = start
    for _ in range(SEARCH_STEPS):
        new = step(value)
        if abs(new - value) < TOLERANCE_V:
            return new
        value = 0.5 * (value + new)
    raise SizingError(f"{what} did not settle in {SEARCH_STEPS} steps")


def solve(plan, point, vod, tables):
    """Operating point of the OTA at one corner point with the outputs held at 0.9 V +- vod / 2, as ota_dc's
    servos hold them: the input offset and vcmfb are what the servos would find."""
    devices = Devices(tables, point.process, point.temp)
    s = plan.sizes
    vdd = point.vdd
    op = Operating(point, vod)
    where = point.label

    # BIAS BRANCHES
    v1 = devices.vgs_for(s["b1"], plan.ibias_a, what=f"XMB1 at {where}")

    def chain(mirror, diode, start, top_side):
        def step(node):
            current = devices.current(s[mirror], v1, node)
            gate = devices.vgs_for(s[diode], current, what=f"{ROLES[diode][0]} at {where}")
            return vdd - gate if top_side else gate
        return _fixed(step, start, f"{ROLES[diode][0]} at {where}")

    vbp = chain("b2", "b3", vdd - 0.8, True)
    vbpc = chain("b6", "b7", vdd - 0.9, True)
    vcmref = chain("b8", "b9", vdd - 0.8, True)
    vsg3 = vdd - vbp

    def vbnc_step(node):
        current = devices.current(s["b4"], vsg3, vdd - node)
        return devices.vgs_for(s["b5"], current, what=f"XMB5 at {where}")

    vbnc = _fixed(vbnc_step, 0.8, f"XMB5 at {where}")

    # FOLDING BRANCHES, a side each
    sides = {}
    for side, out in (("a", 0.9 - vod / 2), ("b", 0.9 + vod / 2)):
        state = {"vp": vdd - 0.3, "vf": 0.35}

        def branch(_):
            top = devices.current(s["top"], vsg3, max(vdd - state["vp"], 0.0))
            vsd_pc = max(state["vp"] - out, 0.0)
            vsg_pc = devices.vgs_for(s["pcas"], top, vsd_pc, max(vdd - state["vp"], 0.0), f"XMPC{side.upper()} at {where}")
            vds_nc = max(out - state["vf"], 0.0)
            vgs_nc = devices.vgs_for(s["ncas"], top, vds_nc, max(state["vf"], 0.0), f"XMNC{side.upper()} at {where}")
            new_vp = clamp(vbpc + vsg_pc, 0.0, vdd)
            new_vf = clamp(vbnc - vgs_nc, 0.0, vdd)
            change = abs(new_vp - state["vp"]) + abs(new_vf - state["vf"])
            state["vp"] = 0.5 * (state["vp"] + new_vp)
            state["vf"] = 0.5 * (state["vf"] + new_vf)
            state["top"] = top
            return change

        for _ in range(SEARCH_STEPS):
            if branch(None) < TOLERANCE_V:
                break
        else:
            raise SizingError(f"the folding branch {side} at {where} did not settle in {SEARCH_STEPS} steps")
        sink = devices.current(s["sink"], v1, state["vf"])
        sides[side] = dict(out=out, vp=state["vp"], vf=state["vf"], top=state["top"], sink=sink,
                           pair=sink - state["top"])

    # INPUT PAIR AND TAIL
    for side in sides.values():
        if side["pair"] <= 0:
            raise SizingError(f"at {where} the sinks carry less than the top sources "
                              f"({side['sink'] * 1e6:.3g} against {side['top'] * 1e6:.3g} uA)")

    def tail_step(vt):
        gates = [devices.vgs_for(s["pair"], side["pair"], max(vt - side["vf"], 0.0), 0.0, f"XMIN at {where}")
                 for side in sides.values()]
        return point.icm + sum(gates) / 2

    vt = _fixed(tail_step, point.icm + 0.7, f"the tail node at {where}")
    for side in sides.values():
        side["vsg"] = devices.vgs_for(s["pair"], side["pair"], max(vt - side["vf"], 0.0), 0.0, f"XMIN at {where}")
    tail_total = sides["a"]["pair"] + sides["b"]["pair"]
    fixed = devices.current(s["tail"], vsg3, max(vdd - vt, 0.0))
    controlled = tail_total - fixed
    if controlled <= 0:
        op.problems.append(f"the vbp half of the tail carries {fixed * 1e6:.3g} uA, more than the "
                           f"{tail_total * 1e6:.3g} uA that the sinks leave, so the CMFB device is off")
        vsg_tc = float(devices.table(s["cmfb"].kind).vgs[1])
    else:
        vsg_tc = devices.vgs_for(s["cmfb"], controlled, max(vdd - vt, 0.0), 0.0, f"XMTC at {where}")
    vcmfb = vdd - vsg_tc

    op.nodes = dict(ibias=v1, vbp=vbp, vbpc=vbpc, vbnc=vbnc, vcmref=vcmref, tail=vt, vcmfb=vcmfb,
                    fa=sides["a"]["vf"], fb=sides["b"]["vf"], pa=sides["a"]["vp"], pb=sides["b"]["vp"],
                    outn=sides["a"]["out"], outp=sides["b"]["out"])
    # a positive input moves XMINA's gate up; offset across inp - inn
    op.nodes["input_offset"] = sides["b"]["vsg"] - sides["a"]["vsg"]

    # DEVICE POINTS (magnitudes: VSG, VSD, VBS for a pfet)
    n = op.nodes
    bias = {
        "XMB1": ("b1", v1, v1, 0.0), "XMB2": ("b2", v1, vbp, 0.0), "XMB6": ("b6", v1, vbpc, 0.0),
        "XMB8": ("b8", v1, vcmref, 0.0), "XMB3": ("b3", vsg3, vsg3, 0.0), "XMB4": ("b4", vsg3, vdd - vbnc, 0.0),
        "XMB5": ("b5", vbnc, vbnc, 0.0), "XMB7": ("b7", vdd - vbpc, vdd - vbpc, 0.0),
        "XMB9": ("b9", vdd - vcmref, vdd - vcmref, 0.0), "XMTAIL": ("tail", vsg3, vdd - vt, 0.0),
        "XMTC": ("cmfb", vdd - vcmfb, vdd - vt, 0.0),
    }
    for name, (role, vgs, vds, vsb) in bias.items():
        op.devices[name] = devices.point(s[role], vgs, max(vds, 0.0), vsb)
    for side, suffix in (("a", "A"), ("b", "B")):
        d = sides[side]
        op.devices[f"XMIN{suffix}"] = devices.point(s["pair"], d["vsg"], max(vt - d["vf"], 0.0), 0.0)
        op.devices[f"XMS{suffix}"] = devices.point(s["sink"], v1, d["vf"], 0.0)
        op.devices[f"XMNC{suffix}"] = devices.point(s["ncas"], vbnc - d["vf"], max(d["out"] - d["vf"], 0.0), d["vf"])
        op.devices[f"XMPC{suffix}"] = devices.point(s["pcas"], d["vp"] - vbpc, max(d["vp"] - d["out"], 0.0),
                                                   vdd - d["vp"])
        op.devices[f"XMPS{suffix}"] = devices.point(s["top"], vsg3, vdd - d["vp"], 0.0)
    return op


# FIGURES

def band_integral(exponent, low, high):
    """Integral of f^-exponent from low to high."""
    if abs(exponent - 1) < 1e-9:
        return math.log(high / low)
    return (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def half_gain(op, suffix):
    d = op.devices
    pair, sink, nc, pc, top = (d[f"XMIN{suffix}"], d[f"XMS{suffix}"], d[f"XMNC{suffix}"], d[f"XMPC{suffix}"],
                               d[f"XMPS{suffix}"])
    fold = 1 / (sink["gds"] + pair["gds"])
    down = fold * (1 + (nc["gm"] + nc["gmb"]) / nc["gds"]) + 1 / nc["gds"]
    up = (1 / top["gds"]) * (1 + (pc["gm"] + pc["gmb"]) / pc["gds"]) + 1 / pc["gds"]
    return pair["gm"] * down * up / (down + up)


def saturation(op):
    """Least VDS - VDSAT over the devices in the signal path and the bias mirrors, with the device."""
    margins = {name: device["vds"] - device["vdsat"] for name, device in op.devices.items()
               if not name.startswith(("XMB3", "XMB5", "XMB7", "XMB9", "XMB1"))}
    name = min(margins, key=margins.get)
    return margins[name], name


@dataclass(frozen=True)
class Figures:
    point: Point
    gain_db: float
    gain_ends_db: float
    gm_s: float
    ugf_hz: float
    pm_deg: float
    idd_a: float
    tail_a: float
    sink_a: float
    top_a: float
    cmfb_err_v: float
    slew_v_per_s: float
    noise_uv: float
    white_v2_hz: float
    noise_factor: float
    margin_v: float
    margin_at: str
    margin_ends_v: float
    margin_ends_at: str
    output_f: float
    input_f: float
    problems: tuple
    linear_swing_v: float = 0.0  # a side, with every output-branch device in saturation


def figures(plan, point, tables, load_f, swing_v, bench_load_f=2e-12):
    """Predicted figures at one point; load_f is the effective load of the integrating phase besides the OTA's
    own drains, for the slew rate."""
    middle = solve(plan, point, 0.0, tables)
    ends = solve(plan, point, 2 * swing_v, tables)
    d = middle.devices
    pair = d["XMINA"]
    gain = half_gain(middle, "A")
    gain_ends = (half_gain(ends, "A") + half_gain(ends, "B")) / 2
    output_f = d["XMNCA"]["cdd"] + d["XMPCA"]["cdd"]
    fold_f = d["XMSA"]["cdd"] + pair["cdd"] + d["XMNCA"]["cgs"]
    ugf = pair["gm"] / (2 * math.pi * (bench_load_f + output_f))
    second = (d["XMNCA"]["gm"] + d["XMNCA"]["gmb"]) / (2 * math.pi * fold_f)
    pm = 90 - math.degrees(math.atan(ugf / second))
    sink, top = d["XMSA"]["id"], d["XMPSA"]["id"]
    tail = d["XMINA"]["id"] + d["XMINB"]["id"]
    # pair fully steered: one side's cascode keeps sink - tail, the other loses its pair current
    up = top - max(sink - tail, 0.0)
    down = sink - top
    slew = min(up, down) / (load_f + output_f)
    idd = (tail + d["XMPSA"]["id"] + d["XMPSB"]["id"] + d["XMB2"]["id"] + d["XMB4"]["id"] + d["XMB6"]["id"]
           + d["XMB8"]["id"] + plan.ibias_a)
    kelvin = point.temp + 273.15
    white = 0.0
    flicker = 0.0
    low, high = BAND_HZ
    for suffix in ("A", "B"):
        for name in (f"XMIN{suffix}", f"XMS{suffix}", f"XMPS{suffix}"):
            if d[name].get("sid_thermal") is None:
                raise SizingError(f"{name} at {point.label} is off the noise grid of the tables")
            white += d[name]["sid_thermal"]
            flicker += d[name]["sid_flicker"] * band_integral(d[name]["flicker_exponent"], low, high)
    white /= pair["gm"] ** 2
    flicker /= pair["gm"] ** 2
    noise_v2 = flicker + white * (high - low)
    factor = white / (16 * BOLTZMANN * kelvin / (3 * pair["gm"]))
    margin, margin_at = saturation(middle)
    margin_ends, margin_ends_at = saturation(ends)
    low = middle.nodes["fa"] + d["XMNCA"]["vdsat"]
    high = middle.nodes["pa"] - d["XMPCA"]["vdsat"]
    linear = min(OUTPUT_CM_V - low, high - OUTPUT_CM_V)
    return Figures(point, 20 * math.log10(gain), 20 * math.log10(gain_ends), pair["gm"], ugf, pm, idd, tail, sink,
                   top, middle.nodes["vcmfb"] - middle.nodes["vcmref"], slew, 1e6 * math.sqrt(noise_v2), white,
                   factor, margin, margin_at, margin_ends, margin_ends_at, output_f, pair["cgg"],
                   tuple(middle.problems + ends.problems), linear)


# SIZING FROM THE TABLES

TT = ("tt", 27.0)
SUPPLIES = (1.62, 1.98)
NOMINAL_VDD = 1.8
IBIAS_A = 5e-6
OUTPUT_CM_V = 0.9
MAX_WIDTH_UM = 640.0
MAX_FINGER_UM = 16.0        # widest finger the sizing draws
FINGER_PITCH_UM = 0.75      # a finger's contact and spacing beyond L
MAX_ROW_UM = 300.0          # longest row of the layout generator
LAYOUT_ROWS = {"ibias": ("b1", "b2", "b6", "b8"), "sinks": ("sink", "sink"),
               "vbp": ("b3", "b4", "tail", "top", "top"), "pair": ("pair", "pair"), "ncas": ("ncas", "ncas"),
               "pcas": ("pcas", "pcas")}


@dataclass(frozen=True)
class Spec:
    """One integrator's OTA specification, from the block record."""
    name: str
    gm_s: float
    slew_v_per_s: float
    load_f: float               # effective load of the integrating phase without the OTA's own drains
    planned_output_f: float
    dc_gain_db: float
    swing_v: float              # a side, for the gain at the ends
    icm_v: tuple                # the OTA's input common-mode range
    noise_factor: float
    noise_uv: float             # flicker and in-band thermal, at the OTA input
    parasitic_f: float          # planned summing-node capacitance, which holds the pair's gate
    excursion_v: float
    sampled_v2: float = 0.0     # the record's sampled white noise at its noise factor, V^2 in band


@dataclass(frozen=True)
class Choices:
    pair_gmid: float = 14.0     # at tt, 27 C; sets the pair's current density
    pair_l: float = 1.0
    pair_wf: float = 4.0
    sink_gmid: float = 8.0
    sink_l: float = 8.0
    sink_wf: float = 4.0
    top_gmid: float = 14.0
    top_l: float = 4.0
    top_wf: float = 4.0
    ncas_gmid: float = 16.0
    ncas_l: float = 1.0
    ncas_wf: float = 4.0
    pcas_gmid: float = 14.0
    pcas_l: float = 0.5
    pcas_wf: float = 4.0
    cmfb_gmid: float = 10.0
    cmfb_l: float = 1.0
    cmfb_wf: float = 2.0
    sink_margin: float = 1.15   # each sink over the whole tail
    gm_margin: float = 1.1
    saturation_v: float = 0.05  # VDS - VDSAT kept at the design point


def points_of(spec, processes=None):
    from roctane.gmid.grid import CORNERS
    found = []
    lows = sorted(set(spec.icm_v))
    icms = lows if len(lows) == 1 else [lows[0], round((lows[0] + lows[-1]) / 2, 4), lows[-1]]
    for process, temp in CORNERS:
        if processes and process not in processes:
            continue
        supplies = (SUPPLIES[0], NOMINAL_VDD, SUPPLIES[1]) if (process, float(temp)) == TT else SUPPLIES
        for vdd in supplies:
            for icm in icms:
                found.append(Point(process, float(temp), vdd, icm))
    return found


def _round_fingers(width, wf, even=False):
    count = max(1, round(width / wf))
    if even and count % 2:
        count += 1
    return count


def _density(tables, kind, wf, l, gmid, vds, vsb=0.0):
    table = tables(kind, *TT)
    vgs = table.vgs_for_gmid(gmid, wf, l, vds, vsb)
    return table.at("id", wf, l, vgs, vds, vsb) / wf, vgs


def construct(spec, choices, tables):
    """Sizes of every device from the choices, at tt, 27 C; the corners are judged afterwards."""
    c = choices
    sizes = {}

    # INPUT PAIR: one density, so gm scales with the current at every corner
    density, _ = _density(tables, KIND["pair"], c.pair_wf, c.pair_l, c.pair_gmid, 0.6)
    worst = math.inf
    for process, temp in _corners():
        table = tables(KIND["pair"], process, temp)
        vgs = table.vgs_for_density(density, c.pair_wf, c.pair_l, 0.3)
        point = table.point(c.pair_wf, c.pair_l, vgs, 0.3)
        worst = min(worst, point["gm"] / point["id"])
    pair_a = c.gm_margin * spec.gm_s / worst
    sizes["pair"] = Size(KIND["pair"], c.pair_wf, _round_fingers(pair_a / density, c.pair_wf, even=True), c.pair_l)
    tail_a = 2 * pair_a

    # FOLDING SINKS AND THE IBIAS ROW, one finger width and density, so the mirror holds over the corners
    density, _ = _density(tables, KIND["sink"], c.sink_wf, c.sink_l, c.sink_gmid, 0.35)
    wf, unit_nf = c.sink_wf, _unit_count(density, c.sink_wf, "ibias")
    unit_a = IBIAS_A / unit_nf                      # a finger of the ibias row
    sink_nf = max(1, math.ceil(c.sink_margin * tail_a / unit_a))
    sink_a = sink_nf * unit_a
    for role in ("b1", "b2", "b6", "b8"):
        sizes[role] = Size(KIND[role], wf, unit_nf, c.sink_l)
    sizes["sink"] = Size(KIND["sink"], wf, sink_nf, c.sink_l)
    top_a = sink_a - pair_a

    # TOP SOURCES, TAIL AND THE VBP ROW
    density, _ = _density(tables, KIND["top"], c.top_wf, c.top_l, c.top_gmid, 0.25)
    wf, p_nf = c.top_wf, _unit_count(density, c.top_wf, "vbp")
    p_unit = IBIAS_A / p_nf
    sizes["b3"] = Size(KIND["b3"], wf, p_nf, c.top_l)
    sizes["top"] = Size(KIND["top"], wf, max(1, round(top_a / p_unit)), c.top_l)
    sizes["tail"] = Size(KIND["tail"], wf, max(1, round(pair_a / p_unit)), c.top_l)

    # CASCODES
    for role, gmid, l, wf, vsb in (("ncas", c.ncas_gmid, c.ncas_l, c.ncas_wf, 0.4),
                                   ("pcas", c.pcas_gmid, c.pcas_l, c.pcas_wf, 0.2)):
        density, _ = _density(tables, KIND[role], wf, l, gmid, 0.4, vsb)
        finger = _finger(KIND[role], top_a / density, tables)
        sizes[role] = Size(KIND[role], finger, _round_fingers(top_a / density, finger), l)

    # CMFB DEVICE, half the tail
    density, _ = _density(tables, KIND["cmfb"], c.cmfb_wf, c.cmfb_l, c.cmfb_gmid, 0.5)
    sizes["cmfb"] = Size(KIND["cmfb"], c.cmfb_wf, _round_fingers(pair_a / density, c.cmfb_wf), c.cmfb_l)

    # placeholders that the bias search replaces
    sizes["b4"] = Size(KIND["b4"], sizes["b3"].wf, 1, c.top_l)
    sizes["b5"] = Size(KIND["b5"], 1.0, 1, 4.0)
    sizes["b7"] = Size(KIND["b7"], 1.0, 1, 4.0)
    sizes["b9"] = Size(KIND["b9"], c.cmfb_wf, 1, c.cmfb_l)
    plan = Plan(sizes, IBIAS_A)
    for role, size in sizes.items():
        if size.w > MAX_WIDTH_UM:
            raise SizingError(f"{ROLES[role][0]} would be {size.w:g} um wide, more than {MAX_WIDTH_UM:g} um")
    return bias_voltages(spec, choices, plan, tables, dict(pair=pair_a, sink=sink_a, top=top_a))


def _widths(kind, tables):
    """The finger widths that the sizing draws: the tables', up to MAX_FINGER_UM."""
    table = tables(kind, *TT)
    widths = table.table.widths if hasattr(table, "table") else table.widths
    return tuple(float(w) for w in widths if w <= MAX_FINGER_UM)


def _unit_count(density, wf, row):
    """Fingers of a mirror's reference that carry IBIAS_A nearest the wanted density. A row has one finger
    width, so every finger of it carries the same current. One finger that would carry less than half its
    share at that density cannot reach it, and the choice is refused rather than drawn at another density."""
    count = round(IBIAS_A / (density * wf))
    if count < 1:
        raise SizingError(f"the {row} row cannot reach {density * 1e6:.3g} uA/um with {IBIAS_A * 1e6:g} uA in "
                          f"{wf:g} um fingers")
    return count


def _finger(kind, width, tables):
    """The widest finger of the tables that still gives two fingers, to keep a row short."""
    widths = _widths(kind, tables)
    fitting = [wf for wf in widths if 2 * wf <= width]
    return max(fitting) if fitting else min(widths)


def row_lengths(plan):
    """Length of each row of the layout generator, from its fingers: L plus the contact and spacing a finger."""
    found = {}
    for row, roles in LAYOUT_ROWS.items():
        found[row] = sum(plan.sizes[role].nf * (plan.sizes[role].l + FINGER_PITCH_UM) for role in roles)
    return found


def _corners():
    from roctane.gmid.grid import CORNERS
    return [(process, float(temp)) for process, temp in CORNERS]


def bias_voltages(spec, choices, plan, tables, currents):
    """XMB4 with XMB5 (the fold nodes), XMB7 (the top-source drains) and XMB8 with XMB9 (vcmref), chosen over
    every table corner with the branch currents held at their design values: each fold node and top-source
    drain as deep inside the window that its devices leave at the squeezing swing end as the corners allow, and
    vcmref as near the vcmfb that the CMFB device needs."""
    s = dict(plan.sizes)
    m = choices.saturation_v
    low_out = OUTPUT_CM_V - spec.swing_v
    high_out = OUTPUT_CM_V + spec.swing_v
    pair_a, sink_a, top_a = currents["pair"], currents["sink"], currents["top"]
    corners = [Devices(tables, process, temp) for process, temp in _corners()]

    def at(devices, role, current, vds, vsb=0.0):
        vgs = devices.vgs_for(s[role], current, vds, vsb, f"{ROLES[role][0]} at {devices.process}, {devices.temp:g} C")
        return devices.point(s[role], vgs, vds, vsb)

    # FOLD NODE: the sink below, the cascode at the low swing end above, the pair at the low input common mode
    folds = []
    for devices in corners:
        sink = at(devices, "sink", sink_a, 0.35)
        ncas = at(devices, "ncas", top_a, low_out - 0.35, 0.35)
        pair = at(devices, "pair", pair_a, 0.3)
        low = sink["vdsat"] + m
        high = min(low_out - ncas["vdsat"] - m, min(spec.icm_v) + pair["vgs"] - pair["vdsat"] - m)
        folds.append((devices, low, high))

    def fold_score(fingers, b5):
        def fold(devices, low, high):
            current = IBIAS_A / s["b3"].nf * fingers
            vbnc = devices.vgs_for(b5, current, what=f"XMB5 at {devices.process}, {devices.temp:g} C")
            guess = (low + high) / 2
            return vbnc - devices.vgs_for(s["ncas"], top_a, OUTPUT_CM_V - guess, guess, "XMNCA")
        return _deepest(folds, fold)

    s["b4"], s["b5"], fold_margin = _best_diode(fold_score, "b5", s["b3"])

    # TOP-SOURCE DRAIN: the top source above, the cascode at the high swing end below, at the least supply
    drops = []
    for devices in corners:
        top = at(devices, "top", top_a, 0.25)
        pcas = at(devices, "pcas", top_a, SUPPLIES[0] - 0.25 - high_out, 0.25)
        drops.append((devices, top["vdsat"] + m, SUPPLIES[0] - high_out - pcas["vdsat"] - m))

    def drop_score(fingers, b7):
        def drop(devices, low, high):
            vsg7 = devices.vgs_for(b7, IBIAS_A * fingers / s["b1"].nf, what="XMB7")
            guess = (low + high) / 2
            return vsg7 - devices.vgs_for(s["pcas"], top_a, NOMINAL_VDD - guess - OUTPUT_CM_V, guess, "XMPCA")
        return _deepest(drops, drop)

    s["b6"], s["b7"], drop_margin = _best_diode(drop_score, "b7", s["b1"])

    # VCMREF REPLICA: XMB9 nearest the vcmfb that the CMFB device needs, from the operating point at every
    # table corner and both supplies (vcmfb does not depend on the replica)
    s["b8"] = Size(KIND["b8"], s["b1"].wf, 1, s["b1"].l)
    s["b9"] = Size(KIND["b9"], s["cmfb"].wf, 1, s["cmfb"].l)
    icm = sum(spec.icm_v) / 2
    needed = []
    for devices in corners:
        for vdd in SUPPLIES:
            op = solve(Plan(s, plan.ibias_a), Point(devices.process, devices.temp, vdd, icm), 0.0, tables)
            needed.append((devices, vdd - op.nodes["vcmfb"]))

    def replica_score(fingers, b9):
        current = IBIAS_A * fingers / s["b1"].nf
        return -max(abs(devices.vgs_for(b9, current, what="XMB9") - vsg) for devices, vsg in needed)

    s["b8"], s["b9"], replica_margin = _best_diode(replica_score, "b9", s["b1"], shapes=[(s["cmfb"].wf, s["cmfb"].l)],
                                                   fingers=range(1, 13), step=REPLICA_STEP_V)
    return Plan(s, plan.ibias_a), dict(fold_margin_v=fold_margin, drop_margin_v=drop_margin,
                                       replica_error_v=-replica_margin)


def _deepest(windows, voltage):
    """The least depth of a voltage inside its window over the corners; negative when it leaves one."""
    worst = math.inf
    for devices, low, high in windows:
        value = voltage(devices, low, high)
        worst = min(worst, value - low, high - value)
    return worst


DIODE_STEP_V = 0.01         # scores closer than this count as equal, so the branch with less current wins
REPLICA_STEP_V = 0.002      # the same for the vcmref replica's error
DIODE_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
DIODE_WIDTHS = (1.0, 2.0, 4.0)


def _best_diode(score, role, mirror, shapes=None, fingers=range(1, 5), step=None):
    """The mirror fingers (unit currents) and the diode that maximise score(fingers, diode)."""
    best = None
    shapes = shapes or [(wf, l) for l in DIODE_LENGTHS for wf in DIODE_WIDTHS]
    for count in range(1, 5):
        for wf, l in shapes:
            for nf in fingers:
                diode = Size(KIND[role], wf, nf, l)
                try:
                    value = score(count, diode)
                except (SizingError, LutError):
                    continue
                key = (round(value / (step or DIODE_STEP_V)), -count, -diode.w * diode.l)
                if best is None or key > best[0]:
                    best = (key, Size(mirror.kind, mirror.wf, count, mirror.l), diode, value)
    if best is None:
        raise SizingError(f"no {ROLES[role][0]} diode found")
    return best[1], best[2], best[3]


# SEARCH

GAIN_MARGIN_DB = 3.0        # at the specification's corners
CROSSING_MARGIN_DB = 1.0    # at the skewed corners, which are crossings of the specification's ranges
SPEC_PROCESSES = ("tt", "ss", "ff")


def gain_margin_db(point):
    """The design margin over the gain limit: full at the specification's process corners, less at the skewed
    ones, where the row's limit must hold with room for the tables' error against the extracted cell."""
    return GAIN_MARGIN_DB if point.process in SPEC_PROCESSES else CROSSING_MARGIN_DB

CMFB_ERROR_V = 0.025        # half the out_cm window, the rest for mismatch
PAIR_CAP_SHARE = 0.8        # of the planned summing-node capacitance; switches and plates take the rest
OPTIONS = (
    ("pair_gmid", (10.0, 12.0, 14.0, 16.0, 18.0)),
    ("pair_l", (0.5, 1.0, 2.0)),
    ("sink_gmid", (5.0, 6.0, 7.0, 8.0, 10.0)),
    ("sink_l", (2.0, 4.0, 8.0)),
    ("sink_wf", (2.0, 4.0, 8.0, 16.0)),
    ("top_gmid", (8.0, 10.0, 12.0, 14.0, 16.0, 18.0)),
    ("top_l", (1.0, 2.0, 4.0)),
    ("top_wf", (2.0, 4.0, 8.0, 16.0)),
    ("ncas_gmid", (12.0, 16.0, 20.0)),
    ("ncas_l", (0.5, 1.0)),
    ("pcas_gmid", (10.0, 14.0, 18.0, 22.0)),
    ("pcas_l", (0.5, 1.0)),
    ("sink_margin", (1.15, 1.25, 1.4)),
)
PASSES = 2


@dataclass(frozen=True)
class Judged:
    plan: Plan
    choices: Choices
    figures: tuple
    slacks: dict            # limit name -> (normalised slack, worst figure, where)
    error: str = ""

    @property
    def met(self):
        return not self.error and all(slack >= 0 for name, (slack, _, _) in self.slacks.items()
                                      if name not in REPORTED)

    @property
    def worst(self):
        if self.error:
            return -math.inf
        return min(slack for name, (slack, _, _) in self.slacks.items() if name not in REPORTED)

    def least(self, names):
        if self.error:
            return -math.inf
        return min(self.slacks[name][0] for name in names)

    @property
    def idd_a(self):
        return max(f.idd_a for f in self.figures) if self.figures else math.inf


def _least(figures, value):
    found = min(figures, key=value)
    return value(found), found.point.label


def _most(figures, value):
    found = max(figures, key=value)
    return value(found), found.point.label


def slacks_of(spec, figures):
    hot = [f for f in figures if f.point.temp >= 100] or list(figures)
    lowest = min(figures, key=lambda f: min(f.gain_db, f.gain_ends_db) - gain_margin_db(f.point))
    gain, gain_at = min(lowest.gain_db, lowest.gain_ends_db), lowest.point.label
    gain_slack = (gain - gain_margin_db(lowest.point) - spec.dc_gain_db) / GAIN_MARGIN_DB
    gm, gm_at = _least(figures, lambda f: f.gm_s)
    slew, slew_at = _least(figures, lambda f: f.slew_v_per_s)
    margin, margin_at = _least(figures, lambda f: f.margin_v)
    factor, factor_at = _most(hot, lambda f: f.noise_factor)
    noise, noise_at = _most(hot, lambda f: f.noise_uv)
    error, error_at = _most(figures, lambda f: abs(f.cmfb_err_v))
    cap, cap_at = _most(figures, lambda f: f.input_f)
    sink_over, sink_at = _least(figures, lambda f: f.sink_a / f.tail_a)
    off = [f for f in figures if f.problems]
    limit_cap = PAIR_CAP_SHARE * spec.parasitic_f
    linear, linear_at = _least(figures, lambda f: f.linear_swing_v)
    share = spec.sampled_v2 + (spec.noise_uv * 1e-6) ** 2
    total = spec.sampled_v2 * factor / spec.noise_factor + (noise * 1e-6) ** 2
    reported = {
        "noise_share_v2": ((share - total) / share if share > 0 else math.nan, total, factor_at),
        "excursion_v": ((linear - spec.excursion_v) / spec.excursion_v, linear, linear_at),
    }
    return reported | {
        "gain_db": (gain_slack, gain, gain_at),
        "gm_s": (gm / spec.gm_s - 1, gm, gm_at),
        "slew_v_per_s": (slew / spec.slew_v_per_s - 1, slew, slew_at),
        "saturation_v": (margin / 0.05, margin, margin_at),
        "noise_factor": (spec.noise_factor / factor - 1, factor, factor_at),
        "noise_uv": (spec.noise_uv / noise - 1, noise, noise_at),
        "cmfb_err_v": ((CMFB_ERROR_V - error) / CMFB_ERROR_V, error, error_at),
        "input_f": ((limit_cap - cap) / limit_cap, cap, cap_at),
        "sink_over_tail": (sink_over - 1.05, sink_over, sink_at),
        "cmfb_device_on": (-len(off) / len(figures), len(off), off[0].point.label if off else ""),
    }


def judge(spec, choices, tables, points):
    try:
        plan, _ = construct(spec, choices, tables)
        found = tuple(figures(plan, point, tables, spec.load_f, spec.swing_v) for point in points)
    except (SizingError, LutError) as error:
        return Judged(None, choices, (), {}, str(error))
    slacks = slacks_of(spec, found)
    lengths = row_lengths(plan)
    row = max(lengths, key=lengths.get)
    slacks["row_um"] = ((MAX_ROW_UM - lengths[row]) / MAX_ROW_UM, lengths[row], f"the {row} row")
    return Judged(plan, choices, found, slacks)


SOFT = ("noise_factor",)    # the budget's split of the OTA's share, which step two can move
REPORTED = ("noise_share_v2", "excursion_v")   # written into the report, left out of the ranking


def rank(judged):
    """Sort key, larger is better: first every limit but the noise split, then the noise split, then the
    current. A design that misses is ranked by its least slack in the group it misses."""
    if judged.error:
        return (0, -math.inf, 0, 0.0)
    hard = [name for name in judged.slacks if name not in SOFT + REPORTED]
    least_hard = judged.least(hard)
    if least_hard < 0:
        return (0, least_hard, 0, 0.0)
    least_soft = judged.least(SOFT)
    if least_soft < 0:
        return (1, 0.0, least_soft, -judged.idd_a)
    return (2, 0.0, 0.0, -judged.idd_a)


def better(a, b):
    return rank(a) > rank(b)


def screening_points(spec):
    """The points that bound a folded cascode: both input common-mode ends at the least supply (headroom, gain)
    at every corner of the tables, and at the highest supply at 125 C (noise)."""
    ends = (min(spec.icm_v), max(spec.icm_v))
    return [p for p in points_of(spec)
            if p.icm in ends and (p.vdd == SUPPLIES[0] or (p.vdd == SUPPLIES[1] and p.temp >= 100))]


# starting designs: the defaults, long sinks in 16 um fingers at a low gm/ID with wide top sources (the
# quietest that met every limit in trials of the first OTA), and a fast short-channel one
STARTS = (Choices(),
          Choices(pair_gmid=12.0, sink_gmid=5.0, sink_wf=16.0, top_gmid=16.0, top_l=2.0, top_wf=16.0,
                  ncas_gmid=20.0, pcas_l=1.0),
          Choices(pair_gmid=16.0, sink_l=4.0, top_gmid=12.0, top_l=2.0))


def search(spec, tables, starts=STARTS, log=None):
    """Coordinate search over OPTIONS from each start, judged at the screening points, a fixed count of
    passes; the best of all is judged again at every point."""
    points = screening_points(spec)
    tried = []
    overall = None
    for start in starts:
        best = judge(spec, start, tables, points)
        tried.append(best)
        for _ in range(PASSES):
            moved = False
            for name, values in OPTIONS:
                for value in values:
                    if getattr(best.choices, name) == value:
                        continue
                    candidate = judge(spec, replace(best.choices, **{name: value}), tables, points)
                    tried.append(candidate)
                    if better(candidate, best):
                        best, moved = candidate, True
            if not moved:
                break
        if log:
            log(f"{spec.name}: from start {starts.index(start) + 1}: rank {rank(best)[:3]}, "
                f"{best.idd_a * 1e6:.1f} uA")
        if overall is None or better(best, overall):
            overall = best
    final = judge(spec, overall.choices, tables, points_of(spec))
    return final, tried
