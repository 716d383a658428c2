import math
import sys
from pathlib import Path

import klayout.db as db

from layout import tech
from layout.netlist import NetlistError, device, read_sizes
from layout.primitives import (
    current_mirror,
    diff_pair,
    label,
    mim_cap,
    mosfet,
    place_via_stack,
    ring_around,
    wire,
)
from layout.primitives.component import Drawing, to_nm
from layout.primitives.guard_ring import RING_GAP, RING_WIDTH
from layout.primitives.mosfet import BREAK

DEVICE_PROPERTY = 1  # GDS attribute with the schematic names of a placed cell's gates
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vcm", "vcmfb", "phi1", "phi1b", "phi2", "phi2b"]

# SPACING (um)
TRUNK = 0.4  # met3 trunks and met4 jogs
PITCH = 0.8  # trunk to trunk, and track to track, centre to centre
REACH = 0.015 + TRUNK / 2  # a stack's centre to the end of the strap it lands on
STEP = 1.3  # between the trunks that share a cascode, where it is wide enough
BAND_GAP = 1.0  # between the taps of neighbouring rings
DEVICE_GAP = 1.0  # between devices that share a ring
EDGE_LABEL = 0.2  # label to the cell edge
OUTER_GAP = 0.6  # psdm.1 between the outer ring's implant and the implant of a ring inside
LIFT = 0.05  # gate stacks of rows with met2 drain straps sit this far off the strap centre
RING_REACH = RING_GAP + RING_WIDTH
# shortest straps of a cascode, which carries three trunks, and of the CMFB device, which carries two
THREE_TRUNKS = 2 * PITCH + 2 * REACH + 0.07
TWO_TRUNKS = PITCH + 2 * REACH + 0.07


def grid(value):
    step = tech.GRID
    return round(round(value / step) * step, 3)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def grown(self, by):
        return Box(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)

    def overlaps_x(self, other, margin=0.0):
        return self.x0 < other.x1 + margin - 1e-6 and other.x0 < self.x1 + margin - 1e-6


def span(boxes):
    total = boxes[0]
    for box in boxes[1:]:
        total = total.union(box)
    return total


class Placed:
    """A component where it landed in the top cell: its ports, bounding box, diffusion and
    the x range of its straps."""

    def __init__(self, ports, box, diff=None, straps=None):
        self.ports = ports
        self.box = box
        self.diff = diff
        self.straps = straps or diff

    def __getitem__(self, name):
        return self.ports[name]

    def y(self, port):
        return self.ports[port].y


class OtaLayout:
    def __init__(self, sizes):
        self.sizes = sizes
        self.cell = sizes.cell
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(self.cell)
        self.scratch = db.Layout()
        self.scratch.dbu = tech.DBU
        self.drawing = Drawing(self.layout, self.top)
        self.rings = {}
        self.exits = []

    # SIZES
    def size(self, name, kind=None):
        """The netlist's device, refused where this generator cannot draw it as it stands."""
        found = device(self.sizes, name)
        at = f"instance {name} in {self.sizes.path}"
        if kind and found.kind != kind:
            raise NetlistError(f"{at} is a {found.kind}; {self.cell} draws it as a {kind}")
        if found.m != 1:
            raise NetlistError(f"{at} has m = {found.m}; {self.cell} draws m = 1 only")
        if found.is_capacitor:
            for what, value in (("W", found.w), ("L", found.l)):
                if not on_grid(value) or value < tech.CAPM_WIDTH:
                    raise NetlistError(f"{at} has {what} = {value:g}; a MIM side must be on the {tech.GRID} um grid and at least {tech.CAPM_WIDTH} um (capm.1)")
            return found
        finger = found.w / found.nf
        if not on_grid(finger):
            raise NetlistError(f"{at} has W/nf = {found.w:g}/{found.nf}, a finger of {finger:.4g} um off the {tech.GRID} um grid")
        if finger < tech.FINGER_W_MIN - 1e-9:
            raise NetlistError(f"{at} has a finger width of {finger:g} um, below the {tech.FINGER_W_MIN} um of the narrowest model bin")
        l_min = tech.MOS_KINDS[found.kind]["l_min"]
        if not on_grid(found.l) or found.l < l_min - 1e-9:
            raise NetlistError(f"{at} has L = {found.l:g}; a {found.kind} needs L on the {tech.GRID} um grid and at least {l_min} um")
        return found

    # PLACEMENT
    def where(self, component, left=None, right=None, bottom=None, top=None, cx=None, dx=None, flip=False):
        """Where component lands with its bounding box at the given edges (or shifted by dx), and
        its transformation; flip mirrors it top to bottom."""
        x0, y0, x1, y1 = component.bbox()
        if flip:
            y0, y1 = -y1, -y0
        if dx is None:
            if cx is not None:
                dx = cx - (x0 + x1) / 2
            elif left is not None:
                dx = left - x0
            else:
                dx = right - x1
        dy = bottom - y0 if bottom is not None else top - y1
        dx, dy = grid(dx), grid(dy)
        trans = db.DCplxTrans(1.0, 0, flip, dx, dy)
        ports = {name: port.moved(trans) for name, port in component.ports.items()}
        layout = component.cell.layout()
        diff = db.Region(component.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"]))).bbox()
        diff = trans * (db.DBox(diff.left, diff.bottom, diff.right, diff.top) * layout.dbu)
        diff = Box(diff.left, diff.bottom, diff.right, diff.top)
        straps = component.info.get("straps")
        straps = Box(straps[0] + dx, diff.y0, straps[1] + dx, diff.y1) if straps else diff
        return Placed(ports, Box(x0 + dx, y0 + dy, x1 + dx, y1 + dy), diff, straps), trans

    def put(self, component, names, **edges):
        placed, trans = self.where(component, **edges)
        instance = self.top.insert(db.DCellInstArray(component.cell.cell_index(), trans))
        if names:
            instance.set_property(DEVICE_PROPERTY, names)
        return placed

    def ring(self, name, kind, box, gap=RING_GAP):
        ports = ring_around(self.top, kind, (grid(box.x0), grid(box.y0), grid(box.x1), grid(box.y1)), gap)
        reach = gap + RING_WIDTH
        outer = Box(grid(box.x0) - reach, grid(box.y0) - reach, grid(box.x1) + reach, grid(box.y1) + reach)
        self.rings[name] = Placed(ports, outer)
        return self.rings[name]

    # ROUTING
    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, to_nm(grid(x0)), to_nm(grid(y0)), to_nm(grid(x1)), to_nm(grid(y1)))

    def stack(self, bottom, top, x, y, width=TRUNK):
        """Via stack at (x, y). A via3 gets a met3 pad along the upright trunks and a met4 pad
        along the level tracks, so that its pads add nothing beside either."""
        x, y = grid(x), grid(y)
        if top != "met4":
            return place_via_stack(self.top, bottom, top, x, y, width)
        if bottom != "met3":
            place_via_stack(self.top, bottom, "met3", x, y, width)
        half = tech.VIA3_SIZE / 2
        length = 0.61  # pad length that clears the 0.24 um2 minimum area at 0.4 um width
        self.box("via3", x - half, y - half, x + half, y + half)
        self.box("met3", x - TRUNK / 2, y - length / 2, x + TRUNK / 2, y + length / 2)
        self.box("met4", x - length / 2, y - TRUNK / 2, x + length / 2, y + TRUNK / 2)

    def wire(self, layer, start, end, width=TRUNK):
        start = (grid(start[0]), grid(start[1]))
        end = (grid(end[0]), grid(end[1]))
        return wire(self.top, layer, start, end, width)

    def trunk(self, net, x, pins, top="met3", extra=()):
        """Vertical met3 trunk at x through the pins, each (placed, port, layer[, offset]), with a
        stack at each. x must lie on the straps of every pin."""
        x = grid(x)
        ys = []
        for pin in pins:
            placed, port, layer = pin[:3]
            offset = pin[3] if len(pin) > 3 else 0.0
            if not placed.straps.x0 + REACH - 1e-6 <= x <= placed.straps.x1 - REACH + 1e-6:
                raise ValueError(f"the {net} trunk at x = {x} misses the {port} strap, which runs from {placed.straps.x0:.3f} to {placed.straps.x1:.3f}")
            y = grid(placed.y(port) + offset)
            stack_top = top if pin is pins[-1] and top != "met3" else "met3"
            if layer != stack_top:
                self.stack(layer, stack_top, x, y)
            ys.append(y)
        ys += list(extra)
        if max(ys) > min(ys):
            self.wire("met3", (x, min(ys)), (x, max(ys)))
        return x

    def put_cap(self, name, capm_x, capm_y):
        """A MIM capacitor with its capm corner at (capm_x, capm_y)."""
        found = self.size(name, "cap_mim_m3_1")
        component = mim_cap(self.layout, found.w, found.l)
        x0, y0, _, _ = component.bbox()
        return self.put(component, name, left=grid(capm_x) + x0, bottom=grid(capm_y) + y0)

    def link(self, ring_a, side_a, ring_b, side_b, at=(0.5,), width=0.8):
        """met1 links from one side of a ring to a side of another ring of the same net, at
        fractions of the span that the two rings share."""
        a = self.rings[ring_a] if isinstance(ring_a, str) else ring_a
        b = self.rings[ring_b] if isinstance(ring_b, str) else ring_b
        upright = side_a in ("east", "west")
        low = max(a.box.y0, b.box.y0) if upright else max(a.box.x0, b.box.x0)
        high = min(a.box.y1, b.box.y1) if upright else min(a.box.x1, b.box.x1)
        if high - low < 2 * width:
            raise ValueError(f"the rings to link share only {high - low:.3f} um")
        for fraction in at:
            middle = grid(low + fraction * (high - low))
            if upright:
                self.box("met1", a[side_a].x, middle - width / 2, b[side_b].x, middle + width / 2)
            else:
                self.box("met1", middle - width / 2, a[side_a].y, middle + width / 2, b[side_b].y)

    def exit(self, net, layer, side, position, start, width=TRUNK):
        """A port wire from start out to the cell edge, drawn once the edge is known."""
        self.exits.append((net, layer, side, grid(position), grid(start), width))


def on_grid(value):
    return abs(value / tech.GRID - round(value / tech.GRID)) < 1e-6


def nearest_free(low, high, wanted, avoid, distance=PITCH):
    """The grid point in [low, high] nearest wanted that keeps distance from every x in avoid,
    or None."""
    blocked = sorted((x - distance, x + distance) for x in avoid)
    free = []
    start = low
    for b0, b1 in blocked:
        if b0 > start:
            free.append((start, min(b0, high)))
        start = max(start, b1)
    if start <= high:
        free.append((start, high))
    best = None
    for f0, f1 in free:
        f0 = round(math.ceil(f0 / tech.GRID - 1e-6) * tech.GRID, 3)
        f1 = round(math.floor(f1 / tech.GRID + 1e-6) * tech.GRID, 3)
        if f0 > f1:
            continue
        candidate = min(max(grid(wanted), f0), f1)
        if best is None or abs(candidate - wanted) < abs(best - wanted):
            best = candidate
    return best


def gate_names(component, owners):
    """One word a gate, in the order the gates are drawn: its schematic instance or - for a dummy."""
    info = component.info
    words = []
    for i, net in enumerate(info["pattern"]):
        if net == BREAK:
            continue
        if net is None:
            words.append("-")
            continue
        drain = ({info["regions"][i], info["regions"][i + 1]} - {"s"}).pop()
        words.append(owners[drain])
    return " ".join(words)


def finger_width(ota, names, kind):
    """Common finger width of devices that share a row, refusing sizes that cannot share one."""
    widths = {}
    for name in names:
        found = ota.size(name, kind)
        widths[name] = grid(found.w / found.nf)
    lengths = {name: ota.size(name).l for name in names}
    if len(set(widths.values())) > 1 or len(set(lengths.values())) > 1:
        detail = ", ".join(f"{name} {widths[name]}/{lengths[name]}" for name in names)
        raise NetlistError(f"{', '.join(names)} share one row in {ota.cell}, so they need one finger width and length (finger W/L: {detail})")
    return widths[names[0]], lengths[names[0]]


def mirror_row(ota, kind, devices, extend=None):
    """Interdigitated row of devices (schematic name by key) with a common gate and source.
    Without extend, the row is only drawn in a scratch layout, to be measured."""
    names = list(devices.values())
    finger, length = finger_width(ota, names, kind)
    fingers = {key: ota.size(name).nf for key, name in devices.items()}
    layout = ota.scratch if extend is None else ota.layout
    component = current_mirror(layout, kind, length, finger, fingers, islands=True, extend=extend or (0.0, 0.0))
    return component, gate_names(component, {f"d_{key}": name for key, name in devices.items()})


def single(ota, name, kind, straps=0.0):
    found = ota.size(name, kind)
    return mosfet(ota.layout, kind, found.w, found.l, found.nf, straps), name


def twins(ota, name_a, name_b, kind, straps, what):
    """The two halves of a symmetric pair of devices, drawn as mirror images of one component."""
    a, b = ota.size(name_a, kind), ota.size(name_b, kind)
    if (a.w, a.l, a.nf) != (b.w, b.l, b.nf):
        raise NetlistError(f"{name_a} and {name_b} differ in {sizes_text(a, b)}; {what} are drawn as mirror images, so they need one size")
    return single(ota, name_a, kind, straps)[0]


def sizes_text(a, b):
    return f"W/L/nf {a.w:g}/{a.l:g}/{a.nf} against {b.w:g}/{b.l:g}/{b.nf}"


def build(sizes):
    ota = OtaLayout(sizes)
    draw_parts(ota)
    plan_columns(ota)
    place_core(ota)
    place_cmfb(ota)
    place_top(ota)
    allocate(ota)
    place_mirrors(ota)
    route_core(ota)
    route_cmfb(ota)
    finish(ota)
    return ota


# PARTS
MIRRORS = {
    "bias": ("nfet_01v8", {"b1": "XMB1", "b2": "XMB2", "b6": "XMB6", "b8": "XMB8"}),
    "sinks": ("nfet_01v8", {"sa": "XMSA", "sb": "XMSB"}),
    "sources": ("pfet_01v8", {"b3": "XMB3", "psa": "XMPSA", "tail": "XMTAIL", "psb": "XMPSB", "b4": "XMB4"}),
}


def draw_parts(ota):
    parts = ota.parts = {}
    for key, (kind, devices) in MIRRORS.items():
        parts[key] = mirror_row(ota, kind, devices)

    pair_a, pair_b = ota.size("XMINA", "pfet_01v8_lvt"), ota.size("XMINB", "pfet_01v8_lvt")
    if (pair_a.w, pair_a.l, pair_a.nf) != (pair_b.w, pair_b.l, pair_b.nf):
        raise NetlistError(f"XMINA and XMINB differ in {sizes_text(pair_a, pair_b)}; the common-centroid pair needs them equal")
    if pair_a.nf % 2:
        raise NetlistError(f"XMINA and XMINB have nf = {pair_a.nf}; the common-centroid pair needs an even finger count a device")
    pair = diff_pair(ota.layout, "pfet_01v8_lvt", pair_a.w, pair_a.l, pair_a.nf, body="source")
    parts["pair"] = (pair, gate_names(pair, {"d_a": "XMINA", "d_b": "XMINB"}))

    parts["nca"] = (twins(ota, "XMNCA", "XMNCB", "nfet_01v8", THREE_TRUNKS, "the NMOS cascodes"), "XMNCA")
    parts["ncb"] = (parts["nca"][0], "XMNCB")
    parts["pca"] = (twins(ota, "XMPCA", "XMPCB", "pfet_01v8", THREE_TRUNKS, "the PMOS cascodes"), "XMPCA")
    parts["pcb"] = (parts["pca"][0], "XMPCB")
    parts["b5"] = single(ota, "XMB5", "nfet_01v8")
    parts["tc"] = single(ota, "XMTC", "pfet_01v8", TWO_TRUNKS)
    parts["b7"] = single(ota, "XMB7", "pfet_01v8")
    parts["b9"] = single(ota, "XMB9", "pfet_01v8")

    # CMFB SWITCHES
    for side, kind, column in (("n", "nfet_01v8_lvt", 0), ("p", "pfet_01v8_lvt", 1)):
        names = [switch[column] for switch in SWITCHES]
        widths = {name: grid(ota.size(name, kind).w / ota.size(name).nf) for name in names}
        if len(set(widths.values())) > 1:
            detail = ", ".join(f"{name} {width:g}" for name, width in widths.items())
            raise NetlistError(f"{', '.join(names)} share one row in {ota.cell}, so they need one finger width (finger W: {detail})")
        for name in names:
            parts[name] = single(ota, name, kind)


def width(component):
    x0, _, x1, _ = component.bbox()
    return x1 - x0


def plan_columns(ota):
    """x of the cascode rows: NMOS and PMOS cascodes share a column on each side of the pair,
    whose column also holds XMB7, XMTC and XMB9. XMB5 stands left of the left column."""
    parts = ota.parts
    side = max(width(parts["nca"][0]), width(parts["pca"][0]))
    tc = width(parts["tc"][0])
    middle = max(width(parts["pair"][0]) / 2, tc / 2 + 3 * DEVICE_GAP + max(width(parts["b7"][0]), width(parts["b9"][0])))
    centre = grid(middle + DEVICE_GAP + side / 2)
    ota.columns = {
        "left": -centre, "right": centre, "side": side, "middle": middle,
        "b5": grid(-centre - side / 2 - DEVICE_GAP),
        "b7": grid(-tc / 2 - 3 * DEVICE_GAP), "b9": grid(tc / 2 + 3 * DEVICE_GAP),
    }


def relative(component, port, flip=False):
    """Height of a port above the bottom of the component's bounding box, as placed."""
    _, y0, _, y1 = component.bbox()
    y = component.ports[port].y
    return y1 - y if flip else y - y0


def place_core(ota):
    """Rows from the bottom: bias mirror, folding sinks, input pair with the NMOS cascodes,
    the track band to the CMFB, PMOS cascodes with the small PMOS. The mirror rows are only
    measured here and drawn once the trunks that land on them are known (place_mirrors), and
    the PMOS sources are placed once the CMFB beside them is (place_top)."""
    parts = ota.parts
    ota.rows, ota.virtual, ota.bottoms = {}, {}, {}

    # BIAS MIRROR AND SINKS
    y = 0.0
    for key in ("bias", "sinks"):
        ota.virtual[key], _ = ota.where(parts[key][0], cx=0, bottom=y)
        ota.bottoms[key] = y
        y = grid(ota.virtual[key].box.y1 + 2 * RING_REACH + BAND_GAP)

    # INPUT PAIR AND NMOS CASCODES
    # the inn stack on the pair's top gate line and the cascode gate line are both on met4, so
    # one of the two groups rises until they are a pitch apart
    inn = relative(parts["pair"][0], "g_b", flip=True)
    gate = relative(parts["nca"][0], "g")
    ota.lift = {"pair": 0.0, "singles": 0.0}
    if abs(inn - gate) < PITCH:
        if inn >= gate:
            ota.lift["pair"] = grid(gate + PITCH - inn)
        else:
            ota.lift["singles"] = grid(inn + PITCH - gate)
    place_row_c(ota, grid(y + cmfb_clearance(ota, y)))


def place_row_c(ota, base):
    parts, columns, rows = ota.parts, ota.columns, ota.rows
    lift = ota.lift
    rows["pair"] = ota.put(parts["pair"][0], parts["pair"][1], cx=0, bottom=base + lift["pair"], flip=True)
    rows["nca"] = ota.put(parts["nca"][0], "XMNCA", cx=columns["left"], bottom=base + lift["singles"])
    rows["ncb"] = ota.put(parts["ncb"][0], "XMNCB", cx=columns["right"], bottom=base + lift["singles"])
    rows["b5"] = ota.put(parts["b5"][0], "XMB5", right=columns["b5"], bottom=base + lift["singles"])
    ring = ota.ring("cascode", "p", span([rows[key].box for key in ("pair", "nca", "ncb", "b5")]))

    # TRACK BAND
    gate_y = rows["nca"].y("g")
    inputs = [rows["pair"].y("g_a") - LIFT, rows["pair"].y("g_b")]
    first = grid(max([gate_y] + inputs) + PITCH)
    ota.tracks = {net: grid(first + k * PITCH) for k, net in enumerate(TRACKS)}

    # PMOS CASCODES AND SMALL PMOS
    pca = ota.parts["pca"][0]
    gate = relative(pca, "g", flip=True)
    y = grid(max(ring.box.y1 + BAND_GAP + RING_REACH, ota.tracks["vcmref"] + PITCH - gate))
    rows["pca"] = ota.put(pca, "XMPCA", cx=columns["left"], bottom=y, flip=True)
    rows["pcb"] = ota.put(pca, "XMPCB", cx=columns["right"], bottom=y, flip=True)
    rows["tc"] = ota.put(parts["tc"][0], "XMTC", cx=0, bottom=y, flip=True)
    rows["b7"] = ota.put(parts["b7"][0], "XMB7", right=columns["b7"], bottom=y, flip=True)
    rows["b9"] = ota.put(parts["b9"][0], "XMB9", left=columns["b9"], bottom=y, flip=True)
    ota.ring("pcascode", "n", span([rows[key].box for key in ("pca", "pcb", "tc", "b7", "b9")]))


# bottom to top; vcmfb runs between the outputs, so that each output couples to it alike
TRACKS = ["outn", "vcmfb", "outp", "vcm", "vcmref"]


def cascode_rings_x(ota):
    """x extent of the two cascode rings, from the parts alone."""
    parts, columns = ota.parts, ota.columns
    reach = RING_REACH
    right = max(columns["right"] + columns["side"] / 2, columns["middle"])
    left = min(columns["b5"] - width(parts["b5"][0]), columns["left"] - columns["side"] / 2)
    return grid(left - reach), grid(right + reach)


def cmfb_clearance(ota, base):
    """How far the NMOS cascode row must rise above base so that the CMFB beside it clears
    every mirror ring below that reaches under it."""
    plan = plan_cmfb(ota)
    parts, lift = ota.parts, ota.lift
    gate_y = base + lift["singles"] + relative(parts["nca"][0], "g")
    inputs = [base + lift["pair"] + relative(parts["pair"][0], "g_a", flip=True) - LIFT,
              base + lift["pair"] + relative(parts["pair"][0], "g_b", flip=True)]
    outn = grid(max([gate_y] + inputs) + PITCH)
    bottom = outn + plan["below"]
    need = 0.0
    cmfb = Box(plan["x0"], 0, plan["x1"], 0)
    for key in ("bias", "sinks"):
        ring = ota.virtual[key].box.grown(RING_REACH)
        if ring.overlaps_x(cmfb, BAND_GAP):
            need = max(need, ring.y1 + BAND_GAP - bottom)
    return grid(max(0.0, need))


# Transmission gates of the CMFB, left to right: N device, P device, outer net, capacitor net, phase.
# The n-side gates sit under XCSN and the p-side ones under XCSP.
SWITCHES = [
    ("XMS5N", "XMS5P", "vcm", "cst_n", 1),
    ("XMS6N", "XMS6P", "vcmref", "csb_n", 1),
    ("XMS7N", "XMS7P", "outn", "cst_n", 2),
    ("XMS8N", "XMS8P", "vcmfb", "csb_n", 2),
    ("XMS1N", "XMS1P", "vcm", "cst_p", 1),
    ("XMS2N", "XMS2P", "vcmref", "csb_p", 1),
    ("XMS3N", "XMS3P", "outp", "cst_p", 2),
    ("XMS4N", "XMS4P", "vcmfb", "csb_p", 2),
]
SWITCH_PITCH = 2.4
SWITCH_ARM = 0.6  # trunk to switch centre, at least
SWITCH_CLEAR = 1.2  # capacitor trunk of one column to the outer trunk of the next
GATE_RISE = 0.6  # second gate line above the gate strap
CAP_GAP = 2.5  # capm to capm of neighbouring capacitors, for the met3 between them
TAB = 1.0  # bottom plate tab of mim_cap
CAPM_CLEAR = 1.34 + 0.1  # unrelated met3 to capm, with a margin
SWITCH_ROW = 1.2  # vcmref track to the n switch row


def diff_half(component):
    box = db.Region(component.cell.begin_shapes_rec(component.cell.layout().layer(*tech.LAYERS["diff"]))).bbox()
    return box.width() * tech.DBU / 2


def plan_cmfb(ota):
    """Columns, capacitor corners and heights of the CMFB, relative to its left edge and to the
    outn track."""
    if hasattr(ota, "cmfb"):
        return ota.cmfb
    parts = ota.parts
    names = [name for switch in SWITCHES for name in switch[:2]]
    half = max(diff_half(parts[name][0]) for name in names)
    # a drain stack beside a source strip would come within 0.07 um of it, so an even finger
    # count keeps the capacitor trunk a strip's width further out
    even = any(ota.size(name).nf % 2 == 0 for name in names)
    arm = grid(max(SWITCH_ARM, half + (0.35 if even else 0.2)))
    pitch = grid(max(SWITCH_PITCH, 2 * arm + SWITCH_CLEAR))
    left = grid(cascode_rings_x(ota)[1] + BAND_GAP + 0.2)
    # the bottom plates of XCC2 and XCSN rise from their tabs at the left edge, so the first
    # outer trunk keeps 1.4 um from it
    column = [grid(left + 1.4 + arm + k * pitch) for k in range(len(SWITCHES))]
    outer_x = [grid(c - arm) for c in column]
    cap_x = [grid(c + arm) for c in column]
    riser = {"XCC2": grid(left + 0.4), "XCSN": grid(left + 0.4)}
    caps = {name: ota.size(name, "cap_mim_m3_1") for name in ("XCC1", "XCC2", "XCSP", "XCSN")}
    capm_x = {"XCC2": grid(left + TAB), "XCSN": grid(left + TAB)}
    top = {}

    def clear(x, trunks, distance=PITCH):
        return all(abs(x - t) >= distance - 1e-6 for t in trunks)

    def plate_x(name, wanted, avoid=()):
        """A point on the top plate of name, nearest wanted, a pitch from every x in avoid."""
        return nearest_free(capm_x[name] + TRUNK, capm_x[name] + caps[name].w - TRUNK, wanted, avoid)

    # CC: XCC2 meets outn, XCC1 reaches outp by a met3 hop between outer trunks
    top["XCC2"] = plate_x("XCC2", min(capm_x["XCC2"] + caps["XCC2"].w / 2, outer_x[2]))
    outn_end = max(outer_x[2], top["XCC2"])
    x = grid(capm_x["XCC2"] + caps["XCC2"].w + CAP_GAP)
    for _ in range(2000):
        riser["XCC1"] = grid(x - 0.7)
        capm_x["XCC1"] = x
        if clear(riser["XCC1"], outer_x + [riser["XCC2"]]):
            hop = plate_x("XCC1", x + caps["XCC1"].w / 2, outer_x + [riser["XCC1"], riser["XCC2"]])
            if hop is not None and hop - outn_end >= TRUNK + 0.61:
                top["XCC1"] = hop
                break
        x = grid(x + 0.05)
    else:
        raise ValueError("no place for XCC1 whose hop and riser clear the outer trunks")

    # CS: the XCSP riser stays right of the last n-side trunk, as csb_n and csb_p share a height
    x = grid(max(cap_x[3] + 2 * SWITCH_ARM + 0.6, capm_x["XCSN"] + caps["XCSN"].w + CAP_GAP))
    for _ in range(2000):
        if clear(grid(x - 0.6), cap_x) and x - 0.6 - cap_x[3] >= 2 * SWITCH_ARM - 1e-6:
            break
        x = grid(x + 0.05)
    capm_x["XCSP"] = x
    riser["XCSP"] = grid(x - 0.6)
    top["XCSN"] = plate_x("XCSN", min(capm_x["XCSN"] + caps["XCSN"].w / 2, cap_x[2]))
    top["XCSP"] = plate_x("XCSP", capm_x["XCSP"] + caps["XCSP"].w / 2)

    # HEIGHTS, relative to the outn track
    n_switch, p_switch = parts[SWITCHES[0][0]][0], parts[SWITCHES[0][1]][0]
    n_bottom = (len(TRACKS) - 1) * PITCH + SWITCH_ROW
    n_top = n_bottom + max(width_y(n_switch), relative(n_switch, "g") + GATE_RISE + 0.16)
    p_bottom = n_top + 2 * RING_REACH + BAND_GAP
    p_top = p_bottom + max(width_y(p_switch), relative(p_switch, "g") + GATE_RISE + 0.16)
    csb = p_top + RING_REACH + 0.5
    cst = csb + PITCH
    cs_bottom = cst + TRUNK + CAPM_CLEAR
    cc_top = -TRUNK - CAPM_CLEAR
    below = cc_top - max(caps["XCC1"].l, caps["XCC2"].l) - tech.MET3_ENC_CAPM
    above = cs_bottom + max(caps["XCSN"].l, caps["XCSP"].l) + tech.MET3_ENC_CAPM
    right = max(cap_x[-1] + TRUNK / 2 + RING_GAP + RING_REACH,
                *(capm_x[name] + caps[name].w + tech.MET3_ENC_CAPM for name in caps))
    ota.cmfb = {
        "left": left, "arm": arm, "pitch": pitch, "column": column, "outer_x": outer_x, "cap_x": cap_x,
        "riser": riser, "capm_x": capm_x, "top": top, "outn_end": outn_end,
        "n_bottom": n_bottom, "csb": csb, "cst": cst, "cs_bottom": cs_bottom, "cc_top": cc_top,
        "below": below, "above": above, "x0": left, "x1": grid(right),
    }
    return ota.cmfb


def width_y(component):
    _, y0, _, y1 = component.bbox()
    return y1 - y0


def place_cmfb(ota):
    plan = plan_cmfb(ota)
    tracks = ota.tracks
    outn = tracks["outn"]
    parts = ota.parts
    column, outer_x, cap_x = plan["column"], plan["outer_x"], plan["cap_x"]

    # SWITCH ROWS
    y = grid(outn + plan["n_bottom"])
    rows = ota.switch_rows = {}
    for side, index in (("n", 0), ("p", 1)):
        placed = []
        for k, switch in enumerate(SWITCHES):
            name = switch[index]
            placed.append(ota.put(parts[name][0], name, cx=column[k], bottom=y))
        rows[side] = switch_row(ota, side, placed, outer_x, cap_x)
        y = grid(rows[side]["ring"].box.y1 + BAND_GAP + RING_REACH)
    tracks["csb"] = grid(outn + plan["csb"])
    tracks["cst"] = grid(outn + plan["cst"])
    if tracks["csb"] < rows["p"]["ring"].box.y1 + 0.5 - 1e-6:
        raise ValueError("the csb track runs into the p switch ring")

    # CAPACITORS
    caps = ota.caps = {}
    cc_top = grid(outn + plan["cc_top"])
    cs_bottom = grid(outn + plan["cs_bottom"])
    for name in ("XCC2", "XCC1"):
        caps[name] = ota.put_cap(name, plan["capm_x"][name], cc_top - ota.size(name).l)
    for name in ("XCSN", "XCSP"):
        caps[name] = ota.put_cap(name, plan["capm_x"][name], cs_bottom)
    ota.cmfb_box = Box(plan["x0"], grid(outn + plan["below"]), plan["x1"], grid(outn + plan["above"]))


def switch_row(ota, side, placed, outer_x, cap_x):
    """Straps, gate lines and guard ring of one row of switches."""
    nf = {device: ota.size(switch[0 if side == "n" else 1]).nf for device, switch in zip(placed, SWITCHES)}
    s_y = placed[0].y("s")
    d_y = placed[0].y("d")
    g_y = placed[0].y("g")
    rise_y = grid(g_y + GATE_RISE)
    drop = 0.1  # the drain stack sits low, clear of the gate line above it
    for device, xo, xc in zip(placed, outer_x, cap_x):
        ota.box("met1", xo - TRUNK / 2, s_y - 0.13, device.diff.x0 + 0.1, s_y + 0.13)
        ota.stack("met1", "met3", xo, s_y)
        # the strap runs out to the low stack; below the strap it stays clear of a source strip
        # at the right end, which an even finger count leaves there
        ota.box("met1", device.diff.x1 - 0.1, d_y - 0.13, xc + TRUNK / 2, d_y + 0.13)
        end = device.diff.x1 - 0.1 if nf[device] % 2 else xc - TRUNK / 2
        ota.box("met1", end, d_y - drop - 0.13, xc + TRUNK / 2, d_y + 0.13)
        ota.stack("met1", "met3", xc, d_y - drop)

    # GATE LINES
    lines = {1: g_y, 2: rise_y}
    for device, switch in zip(placed, SWITCHES):
        phase = switch[4]
        x = grid(device.diff.cx)
        if phase == 2:
            ota.box("met1", x - 0.13, g_y, x + 0.13, rise_y + 0.16)
        ota.stack("met1", "met2", x, lines[phase], width=0.0)
    first = {phase: min(grid(d.diff.cx) for d, sw in zip(placed, SWITCHES) if sw[4] == phase) for phase in lines}
    names = {1: "phi1", 2: "phi2"} if side == "n" else {1: "phi1b", 2: "phi2b"}
    for phase, y in lines.items():
        end = grid(max(cap_x) + TRUNK / 2 + RING_GAP)
        ota.wire("met2", (first[phase], y), (end, y), width=0.26)
        ota.exit(names[phase], "met2", "east", y, end, width=0.26)
    box = span([d.box for d in placed])
    box = Box(min(outer_x) - TRUNK / 2, box.y0, max(cap_x) + TRUNK / 2, max(box.y1, rise_y + 0.16))
    ring = ota.ring(f"switch_{side}", "p" if side == "n" else "n", box)
    return {"ring": ring, "s": [grid(s_y)] * len(placed), "d": [grid(d_y - drop)] * len(placed)}


def place_top(ota):
    """The PMOS sources go above the PMOS cascodes, and above the CMFB where they reach over it."""
    component = ota.parts["sources"][0]
    y = ota.rings["pcascode"].box.y1 + BAND_GAP + RING_REACH
    natural, _ = ota.where(component, cx=0, bottom=y, flip=True)
    if natural.box.grown(RING_REACH).overlaps_x(ota.cmfb_box, BAND_GAP):
        y = max(y, ota.cmfb_box.y1 + BAND_GAP + RING_REACH)
    ota.virtual["sources"], _ = ota.where(component, cx=0, bottom=grid(y), flip=True)
    ota.bottoms["sources"] = grid(y)


# TRUNK ALLOCATION
def allocate(ota):
    """x of every upright trunk and stack of the core. Each keeps a pitch from every other one
    whose height range it meets, and lands on the straps of every device it joins; the mirror
    rows are drawn afterwards with their straps run out to the trunks that reach them."""
    rows, virtual, tracks = ota.rows, ota.virtual, ota.tracks
    bias, sinks, sources = virtual["bias"], virtual["sinks"], virtual["sources"]
    pair, nca, ncb, pca, pcb = (rows[key] for key in ("pair", "nca", "ncb", "pca", "pcb"))
    taken = []  # (x, y0, y1, net)
    x = ota.x = {}

    def on(placed, inset=0.0):
        return (placed.straps.x0 + REACH + inset, placed.straps.x1 - REACH - inset)

    def ys(*values):
        return (min(values) - 0.35, max(values) + 0.35)

    def take(net, heights, allowed, wanted):
        y0, y1 = heights
        avoid = [t for t, b0, b1, _ in taken if b0 < y1 and y0 < b1]
        best = nearest_free(allowed[0], allowed[1], wanted, avoid)
        if best is None:
            raise ValueError(f"no room for the {net} trunk of {ota.cell} between x = {allowed[0]:.3f} and {allowed[1]:.3f}")
        taken.append((best, y0, y1, net))
        x[net] = best
        return best

    # OUTPUTS AND CASCODE COLUMNS
    for name, n_dev, p_dev in (("outn", nca, pca), ("outp", ncb, pcb)):
        n_on, p_on = on(n_dev, PITCH), on(p_dev, PITCH)
        take(name, ys(n_dev.y("d"), p_dev.y("d"), tracks[name]), (max(n_on[0], p_on[0]), min(n_on[1], p_on[1])), n_dev.diff.cx)
    step = {key: min(STEP, rows[key].straps.x1 - rows[key].diff.cx - REACH) for key in ("nca", "pca")}
    take("fa", ys(sinks.y("d_sa"), nca.y("s"), pair.y("d_a")), (x["outn"] + PITCH, on(nca)[1]), nca.diff.cx + step["nca"])
    take("fb", ys(sinks.y("d_sb"), ncb.y("s"), pair.y("d_b")), (on(ncb)[0], x["outp"] - PITCH), ncb.diff.cx - step["nca"])
    take("gate_nca", ys(nca.y("g")), (on(nca)[0], x["outn"] - PITCH), nca.diff.cx - step["nca"])
    take("gate_ncb", ys(ncb.y("g")), (x["outp"] + PITCH, on(ncb)[1]), ncb.diff.cx + step["nca"])
    take("pca", ys(pca.y("s"), sources.y("d_psa")), (on(pca)[0], x["outn"] - PITCH), pca.diff.cx - step["pca"])
    take("pcb", ys(pcb.y("s"), sources.y("d_psb")), (x["outp"] + PITCH, on(pcb)[1]), pcb.diff.cx + step["pca"])
    take("gate_pca", ys(pca.y("g")), (x["outn"] + PITCH, on(pca)[1]), pca.diff.cx + step["pca"])
    take("gate_pcb", ys(pcb.y("g")), (on(pcb)[0], x["outp"] - PITCH), pcb.diff.cx - step["pca"])

    # MIDDLE COLUMN
    tc, b5, b7, b9 = rows["tc"], rows["b5"], rows["b7"], rows["b9"]
    tail_on = (max(on(tc)[0], on(pair)[0]), min(on(tc)[1], on(pair)[1]))
    take("tail", ys(pair.y("s"), tc.y("d"), sources.y("d_tail")), tail_on, tc.diff.cx + 0.7)
    take("vcmfb", ys(tc.y("g"), tracks["vcmfb"]), on(tc), tc.diff.cx - 0.7)
    take("vbpc", ys(bias.y("d_b6"), b7.y("g")), on(b7), b7.diff.cx)
    take("vcmref", ys(bias.y("d_b8"), b9.y("g")), on(b9), b9.diff.cx)
    take("vbnc", ys(b5.y("g"), nca.y("g"), sources.y("d_b4")), on(b5), b5.diff.cx)
    take("inputs", ys(pair.y("g_a") - LIFT, pair.y("g_b")), on(pair), pair.diff.x0 + 0.8)

    # BIAS TRUNKS, left of the cascode rings where they pass them
    left = cascode_rings_x(ota)[0] - RING_GAP - TRUNK / 2
    take("vbp", ys(bias.y("d_b2"), sources.y("g"), sources.y("d_b3")), (-1e6, left), sources.diff.x0 + 1.0)
    take("ibias", ys(bias.y("d_b1"), sinks.y("g")), (-1e6, 1e6), bias.diff.x0 + 1.5)


def place_mirrors(ota):
    """The mirror rows, their straps run out to every trunk that lands on them, in their rings."""
    x = ota.x
    landing = {
        "bias": [x["ibias"], x["vbp"], x["vbpc"], x["vcmref"]],
        "sinks": [x["ibias"], x["fa"], x["fb"]],
        "sources": [x["vbp"], x["vbnc"], x["pca"], x["tail"], x["pcb"]],
    }
    kinds = {"bias": "p", "sinks": "p", "sources": "n"}
    for key, (kind, devices) in MIRRORS.items():
        natural = ota.virtual[key]
        extend = (grid(max(0.0, natural.straps.x0 - (min(landing[key]) - REACH - 0.05))),
                  grid(max(0.0, max(landing[key]) + REACH + 0.05 - natural.straps.x1)))
        component, names = mirror_row(ota, kind, devices, extend)
        dx = natural.box.x0 - ota.parts[key][0].bbox()[0]
        flip = key == "sources"
        placed = ota.put(component, names, dx=dx, bottom=ota.bottoms[key], flip=flip)
        ota.rows[key] = placed
        ota.ring(key, kinds[key], placed.box)
    if ota.rings["cascode"].box.y0 < ota.rings["sinks"].box.y1 + BAND_GAP - 1e-6:
        raise ValueError("the cascode ring runs into the sinks ring")
    cmfb = ota.cmfb_box
    for key in ("bias", "sinks", "sources"):
        ring = ota.rings[key].box
        if ring.overlaps_x(cmfb, BAND_GAP) and ring.y0 < cmfb.y1 + BAND_GAP - 1e-6 and cmfb.y0 < ring.y1 + BAND_GAP - 1e-6:
            raise ValueError(f"the {key} ring runs into the CMFB")


def route_core(ota):
    rows, x, tracks = ota.rows, ota.x, ota.tracks
    bias, sinks, sources, pair = rows["bias"], rows["sinks"], rows["sources"], rows["pair"]
    nca, ncb, pca, pcb = rows["nca"], rows["ncb"], rows["pca"], rows["pcb"]
    # a stack's met2 pad on a gate strap is 0.33 high, which would come within 0.135 of the
    # met2 drain strap 0.17 away, so those stacks move off the strap centre, away from the drains
    lift = LIFT

    # DIODES
    for key in ("b5", "b7", "b9"):
        device = rows[key]
        low, high = sorted((device.y("d"), device.y("g")))
        ota.box("met1", device.straps.x0 + 0.015, low - 0.13, device.straps.x1 - 0.015, high + 0.13)

    # BIAS TRUNKS
    ota.trunk("ibias", x["ibias"], [(bias, "d_b1", "met2"), (bias, "g", "met1", lift), (sinks, "g", "met1", lift)])
    ota.trunk("vbp", x["vbp"], [(bias, "d_b2", "met2"), (sources, "g", "met1", -lift), (sources, "d_b3", "met2")])
    ota.trunk("vbpc", x["vbpc"], [(bias, "d_b6", "met2"), (rows["b7"], "g", "met1")], top="met4")
    ota.trunk("vcmref", x["vcmref"], [(bias, "d_b8", "met2"), (rows["b9"], "g", "met1")])
    ota.trunk("vbnc", x["vbnc"], [(rows["b5"], "g", "met1"), (sources, "d_b4", "met2")], extra=[nca.y("g")])
    ota.trunk("tail", x["tail"], [(pair, "s", "met1"), (rows["tc"], "d", "met1"), (sources, "d_tail", "met2")])
    ota.trunk("pca", x["pca"], [(pca, "s", "met1"), (sources, "d_psa", "met2")])
    ota.trunk("pcb", x["pcb"], [(pcb, "s", "met1"), (sources, "d_psb", "met2")])

    # CASCODE GATES
    gate_y = nca.y("g")
    ota.stack("met3", "met4", x["vbnc"], gate_y)
    for key in ("gate_nca", "gate_ncb"):
        ota.stack("met1", "met4", x[key], gate_y)
    ota.wire("met4", (x["vbnc"], gate_y), (x["gate_ncb"], gate_y))
    gate_y = pca.y("g")
    for key in ("gate_pca", "gate_pcb"):
        ota.stack("met1", "met4", x[key], gate_y)
    ends = [x["gate_pca"], x["gate_pcb"], x["vbpc"]]
    ota.wire("met4", (min(ends), gate_y), (max(ends), gate_y))

    # FOLDING NODES
    # the pair's drain straps run out over its ring to the fold trunks beside it
    extended = {}
    for port, net, side in (("d_a", "fa", -1), ("d_b", "fb", 1)):
        y = pair.y(port)
        end = x[net] + side * (TRUNK / 2 + 0.1)
        start = pair.diff.x0 + 0.015 if side < 0 else pair.diff.x1 - 0.015
        ota.box("met2", min(start, end), y - 0.16, max(start, end), y + 0.16)
        reach = Box(min(start, end) - 0.015, pair.diff.y0, max(start, end) + 0.015, pair.diff.y1)
        extended[port] = Placed(pair.ports, pair.box, pair.diff, reach)
    ota.trunk("fa", x["fa"], [(sinks, "d_sa", "met2"), (nca, "s", "met1"), (extended["d_a"], "d_a", "met2")])
    ota.trunk("fb", x["fb"], [(sinks, "d_sb", "met2"), (ncb, "s", "met1"), (extended["d_b"], "d_b", "met2")])

    # OUTPUTS AND CMFB CONTROL
    ota.trunk("outn", x["outn"], [(nca, "d", "met1"), (pca, "d", "met1")], extra=[tracks["outn"]])
    ota.trunk("outp", x["outp"], [(ncb, "d", "met1"), (pcb, "d", "met1")], extra=[tracks["outp"]])
    ota.trunk("vcmfb", x["vcmfb"], [(rows["tc"], "g", "met1")], extra=[tracks["vcmfb"]])
    for net in ("outn", "outp", "vcmfb", "vcmref"):
        ota.stack("met3", "met4", x[net], tracks[net])

    # INPUTS
    ota.inputs = {}
    for net, port, offset in (("inp", "g_a", -lift), ("inn", "g_b", 0.0)):
        y = grid(pair.y(port) + offset)
        ota.stack("met1", "met4", x["inputs"], y)
        ota.inputs[net] = (x["inputs"], y)

    # SUPPLIES
    for key in ("bias", "sinks", "sources"):
        ring = ota.rings[key]
        y = rows[key].y("s")
        ota.box("met1", ring["west"].x, y - 0.13, ring["east"].x, y + 0.13)
    inner_top = ota.rings["pcascode"]["north"].y
    for key in ("tc", "b7", "b9"):
        device = rows[key]
        ota.box("met1", device.diff.cx - 0.13, device.y("s"), device.diff.cx + 0.13, inner_top)
    ota.box("met1", rows["b5"].diff.cx - 0.13, ota.rings["cascode"]["south"].y, rows["b5"].diff.cx + 0.13, rows["b5"].y("s"))
    for lower, upper in (("bias", "sinks"), ("sinks", "cascode"), ("pcascode", "sources")):
        ota.link(lower, "north", upper, "south", at=(0.25, 0.75))
    lower, upper = ota.rings["pcascode"].box, ota.rings["sources"].box
    well = tech.NWELL_ENC_NTAP
    ota.box("nwell", lower.x0 - well, lower.y1 - 0.2, lower.x1 + well, upper.y0 + 0.2)


def route_cmfb(ota):
    plan, tracks, caps = ota.cmfb, ota.tracks, ota.caps
    outer_x, cap_x, riser, top = plan["outer_x"], plan["cap_x"], plan["riser"], plan["top"]
    n_row, p_row = ota.switch_rows["n"], ota.switch_rows["p"]

    # SWITCH TRUNKS
    for k, (_, _, outer, plate, _) in enumerate(SWITCHES):
        track = tracks[outer]
        ota.wire("met3", (outer_x[k], track), (outer_x[k], p_row["s"][k]))
        ota.stack("met3", "met4", outer_x[k], track)
        level = tracks["cst"] if plate.startswith("cst") else tracks["csb"]
        ota.wire("met3", (cap_x[k], n_row["d"][k]), (cap_x[k], level))
        ota.stack("met3", "met4", cap_x[k], level)

    # TRACKS
    core = ota.x
    hop = top["XCC1"]
    spans = {
        "outn": [core["outn"], outer_x[2], top["XCC2"]],
        "outp": [core["outp"], outer_x[6], hop],
        "vcmfb": [core["vcmfb"], outer_x[3], outer_x[7], riser["XCC2"], riser["XCC1"]],
        "vcm": [outer_x[0], outer_x[4]],
        "vcmref": [core["vcmref"], outer_x[1], outer_x[5]],
    }
    for net, xs in spans.items():
        ota.wire("met4", (min(xs), tracks[net]), (max(xs), tracks[net]))
    ota.exit("outn", "met4", "west", tracks["outn"], core["outn"])
    for net in ("outp", "vcmfb", "vcm"):
        ota.exit(net, "met4", "east", tracks[net], max(spans[net]))
    plates = {"cst_n": ("cst", [cap_x[0], cap_x[2], top["XCSN"]]), "cst_p": ("cst", [cap_x[4], cap_x[6], top["XCSP"]]),
              "csb_n": ("csb", [cap_x[1], cap_x[3], riser["XCSN"]]), "csb_p": ("csb", [cap_x[5], cap_x[7], riser["XCSP"]])}
    for net, (track, xs) in plates.items():
        ota.wire("met4", (min(xs), tracks[track]), (max(xs), tracks[track]))

    # CAPACITOR PLATES
    ota.wire("met4", (top["XCC2"], caps["XCC2"]["top"].y), (top["XCC2"], tracks["outn"]))
    # the XCC1 plate reaches outp under the vcmfb track by a met3 hop at the height of the outn
    # track, which ends short of it; the hop keeps a pitch from the outer trunks and risers
    ota.wire("met4", (hop, caps["XCC1"]["top"].y), (hop, tracks["outn"]))
    ota.stack("met3", "met4", hop, tracks["outn"])
    ota.wire("met3", (hop, tracks["outn"]), (hop, tracks["outp"]))
    ota.stack("met3", "met4", hop, tracks["outp"])
    for name in ("XCSN", "XCSP"):
        ota.wire("met4", (top[name], caps[name]["top"].y), (top[name], tracks["cst"]))
    for name, track in (("XCC2", "vcmfb"), ("XCC1", "vcmfb"), ("XCSN", "csb"), ("XCSP", "csb")):
        bottom = caps[name]["bot"]
        ota.wire("met3", (riser[name], bottom.y), (riser[name], tracks[track]))
        ota.stack("met3", "met4", riser[name], tracks[track])

    # SUPPLIES
    # the p switch ring reaches vdd through the PMOS cascode ring, by a bend in the gap beside
    # it where their heights do not meet
    ring, switch = ota.rings["pcascode"], p_row["ring"]
    half = 0.4
    target = grid((switch.box.y0 + switch.box.y1) / 2)
    start = grid(min(max(target, ring.box.y0 + RING_REACH + half), ring.box.y1 - RING_REACH - half))
    bend = grid(plan["left"] - 0.6)
    ota.box("met1", ring["east"].x, start - half, bend + half, start + half)
    ota.box("met1", bend - half, min(start, target) - half, bend + half, max(start, target) + half)
    ota.box("met1", bend - half, target - half, switch["west"].x, target + half)


def finish(ota):
    rows = ota.rows

    # PORT WIRES INSIDE
    y = grid(rows["bias"].y("g") + LIFT)
    ota.stack("met3", "met4", ota.x["ibias"], y)
    ota.exit("ibias", "met4", "west", y, ota.x["ibias"])
    for net, (x, y) in ota.inputs.items():
        ota.exit(net, "met4", "west", y, x)
    north = ota.rings["sources"]["north"]
    ota.stack("met1", "met3", north.x, north.y)
    ota.exit("vdd", "met3", "north", north.x, north.y)

    # OUTER RING
    content = ota.top.dbbox()
    # the gap keeps the outer ring's implant clear of the implant of the rings inside
    outer = ota.ring("outer", "p", Box(content.left, content.bottom, content.right, content.top), gap=OUTER_GAP)
    for name, side in (("bias", "south"), ("bias", "west"), ("sinks", "east"), ("switch_n", "east")):
        ota.link(name, side, "outer", side, at=(0.25, 0.75) if side == "south" else (0.5,))

    # PORTS AT THE EDGE
    # the edge is the implant around the outer ring's tap
    reach = tech.IMPLANT_ENC_DIFF
    edges = {"west": outer.box.x0 - reach, "east": outer.box.x1 + reach, "north": outer.box.y1 + reach, "south": outer.box.y0 - reach}
    for net, layer, side, position, start, width in ota.exits:
        edge = grid(edges[side])
        inside = grid(edge - EDGE_LABEL if side in ("east", "north") else edge + EDGE_LABEL)
        if side in ("east", "west"):
            ota.box(layer, min(start, edge), position - width / 2, max(start, edge), position + width / 2)
            label(ota.top, net, layer, inside, position)
        else:
            ota.box(layer, position - width / 2, min(start, edge), position + width / 2, max(start, edge))
            label(ota.top, net, layer, position, inside)
    south = outer["south"]
    label(ota.top, "vss", "met1", 0.0, south.y)
    labelled = {exit[0] for exit in ota.exits} | {"vss"}
    missing = [port for port in PORTS if port not in labelled]
    if missing:
        raise ValueError(f"{ota.cell}: ports {', '.join(missing)} have no label")


def main(argv, cell):
    """Draws the OTA of subcircuit cell in a netlist into a GDS whose top cell is that subcircuit."""
    program = f"python -m layout.cells.{cell}"
    if len(argv) != 3:
        print(f"usage: {program} NETLIST GDS", file=sys.stderr)
        return 2
    try:
        ota = build(read_sizes(argv[1], cell))
    except (NetlistError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    ota.layout.write(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv, "ota_fc"))
