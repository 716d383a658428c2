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

CELL = "ota_fc"
DEVICE_PROPERTY = 1  # GDS attribute with the schematic names of a placed cell's gates
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vcm", "vcmfb", "phi1", "phi1b", "phi2", "phi2b"]

# SPACING (um)
TRUNK = 0.4  # met3 trunks and met4 jogs
BAND_GAP = 1.0  # between the taps of neighbouring rings
DEVICE_GAP = 1.0  # between devices that share a ring
EDGE_LABEL = 0.2  # label to the cell edge
OUTER_GAP = 0.6  # psdm.1 between the outer ring's implant and the implant of a ring inside
LIFT = 0.05  # gate stacks of rows with met2 drain straps sit this far off the strap centre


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


def span(boxes):
    total = boxes[0]
    for box in boxes[1:]:
        total = total.union(box)
    return total


class Placed:
    """A component where it landed in the top cell: its ports, bounding box and diffusion."""

    def __init__(self, ports, box, diff=None):
        self.ports = ports
        self.box = box
        self.diff = diff

    def __getitem__(self, name):
        return self.ports[name]

    def y(self, port):
        return self.ports[port].y


class OtaLayout:
    def __init__(self, sizes):
        self.sizes = sizes
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(CELL)
        self.drawing = Drawing(self.layout, self.top)
        self.rings = {}
        self.exits = []

    # PLACEMENT
    def size(self, name, kind=None):
        found = device(self.sizes, name)
        if kind and found.kind != kind:
            raise NetlistError(f"instance {name} in {self.sizes.path} is a {found.kind}; {CELL} draws it as a {kind}")
        if found.m != 1:
            raise NetlistError(f"instance {name} in {self.sizes.path} has m = {found.m}; {CELL} draws m = 1 only")
        return found

    def put(self, component, names, left=None, right=None, bottom=None, top=None, cx=None, flip=False):
        """Places component with its bounding box at the given edges; flip mirrors it top to bottom."""
        x0, y0, x1, y1 = component.bbox()
        if flip:
            y0, y1 = -y1, -y0
        if cx is not None:
            dx = cx - (x0 + x1) / 2
        elif left is not None:
            dx = left - x0
        else:
            dx = right - x1
        dy = bottom - y0 if bottom is not None else top - y1
        dx, dy = grid(dx), grid(dy)
        trans = db.DCplxTrans(1.0, 0, flip, dx, dy)
        instance = self.top.insert(db.DCellInstArray(component.cell.cell_index(), trans))
        if names:
            instance.set_property(DEVICE_PROPERTY, names)
        ports = {name: port.moved(trans) for name, port in component.ports.items()}
        diff = db.Region(component.cell.begin_shapes_rec(self.layout.layer(*tech.LAYERS["diff"]))).bbox()
        diff = db.DBox(diff.left, diff.bottom, diff.right, diff.top) * self.layout.dbu
        diff = trans * diff
        return Placed(ports, Box(x0 + dx, y0 + dy, x1 + dx, y1 + dy), Box(diff.left, diff.bottom, diff.right, diff.top))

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
        stack at each. The straps of a pin span its diffusion, so x must lie inside that."""
        x = grid(x)
        ys = []
        for pin in pins:
            placed, port, layer = pin[:3]
            offset = pin[3] if len(pin) > 3 else 0.0
            reach = 0.015 + TRUNK / 2
            if not placed.diff.x0 + reach <= x <= placed.diff.x1 - reach:
                raise ValueError(f"the {net} trunk at x = {x} misses the {port} strap of a device that ends at {placed.diff.x0:.3f} and {placed.diff.x1:.3f}")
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
        for fraction in at:
            middle = grid(low + fraction * (high - low))
            if upright:
                self.box("met1", a[side_a].x, middle - width / 2, b[side_b].x, middle + width / 2)
            else:
                self.box("met1", middle - width / 2, a[side_a].y, middle + width / 2, b[side_b].y)

    def exit(self, net, layer, side, position, start, width=TRUNK):
        """A port wire from start out to the cell edge, drawn once the edge is known."""
        self.exits.append((net, layer, side, grid(position), grid(start), width))


def gate_names(component, owners):
    """One word a gate, in the order the gates are drawn: its schematic instance or - for a dummy."""
    info = component.info
    words = []
    for i, net in enumerate(info["pattern"]):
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
        raise NetlistError(f"{', '.join(names)} share one row in {CELL}, so they need one finger width and length (finger W/L: {detail})")
    return widths[names[0]], lengths[names[0]]


def mirror_row(ota, kind, devices):
    """Interdigitated row of devices (schematic name by key) with a common gate and source."""
    names = list(devices.values())
    finger, length = finger_width(ota, names, kind)
    fingers = {key: ota.size(name).nf for key, name in devices.items()}
    component = current_mirror(ota.layout, kind, length, finger, fingers)
    return component, gate_names(component, {f"d_{key}": name for key, name in devices.items()})


def single(ota, name, kind):
    found = ota.size(name, kind)
    return mosfet(ota.layout, kind, found.w, found.l, found.nf), name


def build(sizes):
    ota = OtaLayout(sizes)
    place_core(ota)
    route_core(ota)
    place_cmfb(ota)
    finish(ota)
    return ota


def place_core(ota):
    rows = {}
    y = 0.0

    # BIAS MIRROR
    bias, names = mirror_row(ota, "nfet_01v8", {"b1": "XMB1", "b2": "XMB2", "b6": "XMB6", "b8": "XMB8"})
    rows["bias"] = ota.put(bias, names, cx=0, bottom=y)
    ring = ota.ring("bias", "p", rows["bias"].box)
    y = ring.box.y1 + BAND_GAP

    # SINKS
    sinks, names = mirror_row(ota, "nfet_01v8", {"sa": "XMSA", "sb": "XMSB"})
    y += RING_GAP + RING_WIDTH
    rows["sinks"] = ota.put(sinks, names, cx=0, bottom=y)
    ring = ota.ring("sinks", "p", rows["sinks"].box)
    y = ring.box.y1 + BAND_GAP + RING_GAP + RING_WIDTH

    # INPUT PAIR AND NMOS CASCODES
    pair_a, pair_b = ota.size("XMINA", "pfet_01v8_lvt"), ota.size("XMINB", "pfet_01v8_lvt")
    if (pair_a.w, pair_a.l, pair_a.nf) != (pair_b.w, pair_b.l, pair_b.nf):
        raise NetlistError(f"XMINA and XMINB differ in {sizes_text(pair_a, pair_b)}; the common-centroid pair needs them equal")
    pair = diff_pair(ota.layout, "pfet_01v8_lvt", pair_a.w, pair_a.l, pair_a.nf, body="source")
    rows["pair"] = ota.put(pair, gate_names(pair, {"d_a": "XMINA", "d_b": "XMINB"}), cx=0, bottom=y, flip=True)
    cascode, name = single(ota, "XMNCA", "nfet_01v8")
    cascode_b, name_b = single(ota, "XMNCB", "nfet_01v8")
    if cascode is not cascode_b:
        raise NetlistError("XMNCA and XMNCB differ in size; the cascodes are drawn as mirror images")
    rows["nca"] = ota.put(cascode, name, right=rows["pair"].box.x0 - DEVICE_GAP, bottom=y)
    rows["ncb"] = ota.put(cascode, name_b, left=rows["pair"].box.x1 + DEVICE_GAP, bottom=y)
    diode, name = single(ota, "XMB5", "nfet_01v8")
    rows["b5"] = ota.put(diode, name, right=rows["nca"].box.x0 - DEVICE_GAP, bottom=y)
    ring = ota.ring("cascode", "p", span([rows[key].box for key in ("pair", "nca", "ncb", "b5")]))
    y = ring.box.y1 + BAND_GAP + RING_GAP + RING_WIDTH

    # PMOS CASCODES AND SMALL PMOS
    cascode, name = single(ota, "XMPCA", "pfet_01v8")
    cascode_b, name_b = single(ota, "XMPCB", "pfet_01v8")
    if cascode is not cascode_b:
        raise NetlistError("XMPCA and XMPCB differ in size; the cascodes are drawn as mirror images")
    rows["pca"] = ota.put(cascode, name, cx=rows["nca"].box.cx, bottom=y, flip=True)
    rows["pcb"] = ota.put(cascode, name_b, cx=rows["ncb"].box.cx, bottom=y, flip=True)
    control, name = single(ota, "XMTC", "pfet_01v8")
    rows["tc"] = ota.put(control, name, cx=0, bottom=y, flip=True)
    diode, name = single(ota, "XMB7", "pfet_01v8")
    rows["b7"] = ota.put(diode, name, right=rows["tc"].box.x0 - 3 * DEVICE_GAP, bottom=y, flip=True)
    diode, name = single(ota, "XMB9", "pfet_01v8")
    rows["b9"] = ota.put(diode, name, left=rows["tc"].box.x1 + 3 * DEVICE_GAP, bottom=y, flip=True)
    ring = ota.ring("pcascode", "n", span([rows[key].box for key in ("pca", "pcb", "tc", "b7", "b9")]))
    y = ring.box.y1 + BAND_GAP + RING_GAP + RING_WIDTH

    # PMOS SOURCES
    sources, names = mirror_row(ota, "pfet_01v8", {"b3": "XMB3", "psa": "XMPSA", "tail": "XMTAIL", "psb": "XMPSB", "b4": "XMB4"})
    rows["sources"] = ota.put(sources, names, cx=0, bottom=y, flip=True)
    ota.ring("sources", "n", rows["sources"].box)
    ota.rows = rows
    return rows


def sizes_text(a, b):
    return f"W/L/nf {a.w}/{a.l}/{a.nf} against {b.w}/{b.l}/{b.nf}"


def route_core(ota):
    rows = ota.rows
    bias, sinks, sources, pair = rows["bias"], rows["sinks"], rows["sources"], rows["pair"]
    nca, ncb, pca, pcb = rows["nca"], rows["ncb"], rows["pca"], rows["pcb"]
    step = 1.3  # between the trunks that share a cascode
    # a stack's met2 pad on a gate strap is 0.33 high, which would come within 0.135 of the
    # met2 drain strap 0.17 away, so those stacks move off the strap centre, away from the drains
    lift = LIFT
    x = {
        "ibias": grid(bias.diff.x0 + 1.5),
        "vbp": grid(sources.diff.x0 + 1.0),
        "vbnc": grid(rows["b5"].diff.cx),
        "vbpc": grid(rows["b7"].diff.cx),
        "vcmref": grid(rows["b9"].diff.cx),
        "tail": grid(rows["tc"].diff.cx + 0.7),
        "vcmfb": grid(rows["tc"].diff.cx - 0.7),
        "fa": grid(nca.diff.cx - step),
        "outn": grid(nca.diff.cx),
        "fb": grid(ncb.diff.cx + step),
        "outp": grid(ncb.diff.cx),
    }
    ota.x = x

    # DIODES
    for key in ("b5", "b7", "b9"):
        device = rows[key]
        low, high = sorted((device.y("d"), device.y("g")))
        ota.box("met1", device.diff.x0 + 0.015, low - 0.13, device.diff.x1 - 0.015, high + 0.13)

    # BIAS TRUNKS
    ota.trunk("ibias", x["ibias"], [(bias, "d_b1", "met2"), (bias, "g", "met1", lift), (sinks, "g", "met1", lift)])
    ota.trunk("vbp", x["vbp"], [(bias, "d_b2", "met2"), (sources, "g", "met1", -lift), (sources, "d_b3", "met2")])
    ota.trunk("vbpc", x["vbpc"], [(bias, "d_b6", "met2"), (rows["b7"], "g", "met1")], top="met4")
    ota.trunk("vcmref", x["vcmref"], [(bias, "d_b8", "met2"), (rows["b9"], "g", "met1")])
    ota.trunk("vbnc", x["vbnc"], [(rows["b5"], "g", "met1"), (sources, "d_b4", "met2")])
    ota.trunk("tail", x["tail"], [(pair, "s", "met1"), (rows["tc"], "d", "met1"), (sources, "d_tail", "met2")])
    ota.trunk("pca", pca.diff.cx - step, [(pca, "s", "met1"), (sources, "d_psa", "met2")])
    ota.trunk("pcb", pcb.diff.cx + step, [(pcb, "s", "met1"), (sources, "d_psb", "met2")])

    # CASCODE GATES
    gate_y = nca.y("g")
    ota.stack("met3", "met4", x["vbnc"], gate_y)
    for device, side in ((nca, 1), (ncb, -1)):
        ota.stack("met1", "met4", device.diff.cx + side * step, gate_y)
    ota.wire("met4", (x["vbnc"], gate_y), (ncb.diff.cx - step, gate_y))
    gate_y = pca.y("g")
    for device, side in ((pca, 1), (pcb, -1)):
        ota.stack("met1", "met4", device.diff.cx + side * step, gate_y)
    ota.wire("met4", (pca.diff.cx + step, gate_y), (pcb.diff.cx - step, gate_y))

    # FOLDING NODES
    # the pair's drain straps run out over its ring to the cascodes beside it
    extended = {}
    for port, device, side in (("d_a", nca, -1), ("d_b", ncb, 1)):
        y = pair.y(port)
        end = device.diff.cx + side * (step + TRUNK / 2 + 0.1)
        start = pair.diff.x0 + 0.015 if side < 0 else pair.diff.x1 - 0.015
        ota.box("met2", min(start, end), y - 0.16, max(start, end), y + 0.16)
        reach = Box(min(start, end) - 0.015, pair.diff.y0, max(start, end) + 0.015, pair.diff.y1)
        extended[port] = Placed(pair.ports, pair.box, reach)
    ota.trunk("fa", x["fa"], [(sinks, "d_sa", "met2"), (nca, "s", "met1"), (extended["d_a"], "d_a", "met2")])
    ota.trunk("fb", x["fb"], [(sinks, "d_sb", "met2"), (ncb, "s", "met1"), (extended["d_b"], "d_b", "met2")])

    # OUTPUTS AND CMFB CONTROL
    tracks = ota.tracks = channel_tracks(nca.y("g"))
    ota.trunk("outn", x["outn"], [(nca, "d", "met1"), (pca, "d", "met1")], extra=[tracks["outn"]])
    ota.trunk("outp", x["outp"], [(ncb, "d", "met1"), (pcb, "d", "met1")], extra=[tracks["outp"]])
    ota.trunk("vcmfb", x["vcmfb"], [(rows["tc"], "g", "met1")], extra=[tracks["vcmfb"]])
    for net in ("outn", "outp", "vcmfb", "vcmref"):
        ota.stack("met3", "met4", x[net], tracks[net])

    # INPUTS
    ota.inputs = {}
    for net, port, offset in (("inp", "g_a", -lift), ("inn", "g_b", 0.0)):
        y = grid(pair.y(port) + offset)
        xi = grid(pair.diff.x0 + 0.8)
        ota.stack("met1", "met4", xi, y)
        ota.inputs[net] = (xi, y)

    # SUPPLIES
    for key, ring_name in (("bias", "bias"), ("sinks", "sinks"), ("sources", "sources")):
        ring = ota.rings[ring_name]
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


def channel_tracks(gate_y):
    """Heights of the met4 tracks that join the core to the CMFB. They pass the NMOS cascode gate
    line, so they are set about it and clear of the via pads on it."""
    # vcmfb runs between the outputs, so that each output couples to it alike
    return {
        "outn": grid(gate_y - 2.47),
        "vcmfb": grid(gate_y - 1.67),
        "outp": grid(gate_y - 0.87),
        "vcm": grid(gate_y - 0.07),
        "vcmref": grid(gate_y + 0.93),
    }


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
SWITCH_ARM = 0.6  # trunk to switch centre
GATE_RISE = 0.6  # second gate line above the gate strap
CAP_GAP = 2.5  # capm to capm of neighbouring capacitors, for the met3 between them
TAB = 1.0  # bottom plate tab of mim_cap
CAPM_CLEAR = 1.34 + 0.1  # unrelated met3 to capm, with a margin


def place_cmfb(ota):
    tracks = ota.tracks
    left = grid(max(ota.rings["cascode"].box.x1, ota.rings["pcascode"].box.x1) + BAND_GAP + 0.2)
    # the bottom plates of XCC2 and XCSN rise from their tabs at the left edge, and the first
    # switch column starts 2 um in, so that its outer trunk keeps its space from them
    column = [grid(left + 2.0 + k * SWITCH_PITCH) for k in range(len(SWITCHES))]
    outer_x = [grid(c - SWITCH_ARM) for c in column]
    cap_x = [grid(c + SWITCH_ARM) for c in column]
    riser = {"XCC2": grid(left + 0.4), "XCSN": grid(left + 0.4)}

    # SWITCH ROWS
    y = grid(tracks["vcmref"] + 1.2)
    rows = {}
    for side, kind in (("n", "nfet_01v8_lvt"), ("p", "pfet_01v8_lvt")):
        placed = []
        for k, switch in enumerate(SWITCHES):
            name = switch[0] if side == "n" else switch[1]
            component, _ = single(ota, name, kind)
            placed.append(ota.put(component, name, cx=column[k], bottom=y))
        rows[side] = switch_row(ota, side, placed, outer_x, cap_x)
        y = grid(rows[side]["ring"].box.y1 + BAND_GAP + RING_WIDTH + RING_GAP)
    tracks["csb"] = grid(rows["p"]["ring"].box.y1 + 0.5)
    tracks["cst"] = grid(tracks["csb"] + 0.8)

    # CAPACITORS
    caps = {}
    cc_top = grid(tracks["outn"] - TRUNK - CAPM_CLEAR)
    cs_bottom = grid(tracks["cst"] + TRUNK + CAPM_CLEAR)
    cc2 = ota.size("XCC2", "cap_mim_m3_1")
    caps["XCC2"] = ota.put_cap("XCC2", left + TAB, cc_top - cc2.l)
    capm_x = grid(left + TAB + cc2.w + CAP_GAP)
    caps["XCC1"] = ota.put_cap("XCC1", capm_x, cc_top - ota.size("XCC1").l)
    riser["XCC1"] = grid(capm_x - 0.7)
    caps["XCSN"] = ota.put_cap("XCSN", left + TAB, cs_bottom)
    # csb_n and csb_p share one track height, so the XCSP riser stays right of the last n-side trunk
    riser["XCSP"] = grid(cap_x[3] + SWITCH_ARM + 0.6)
    caps["XCSP"] = ota.put_cap("XCSP", riser["XCSP"] + 0.6, cs_bottom)
    # the CC risers meet the outer trunks below the switches, the CS risers the capacitor trunks above
    for name, trunks in (("XCC2", outer_x), ("XCC1", outer_x), ("XCSN", cap_x), ("XCSP", cap_x)):
        if any(abs(riser[name] - x) < TRUNK + 0.3 for x in trunks):
            raise ValueError(f"the bottom-plate riser of {name} lands on a switch trunk; move the capacitors")

    # SWITCH TRUNKS
    n_row, p_row = rows["n"], rows["p"]
    for k, (_, _, outer, plate, _) in enumerate(SWITCHES):
        track = tracks[outer]
        ota.wire("met3", (outer_x[k], track), (outer_x[k], p_row["s"][k]))
        ota.stack("met3", "met4", outer_x[k], track)
        top = tracks["cst"] if plate.startswith("cst") else tracks["csb"]
        ota.wire("met3", (cap_x[k], n_row["d"][k]), (cap_x[k], top))
        ota.stack("met3", "met4", cap_x[k], top)

    # TRACKS
    core = ota.x
    centre = caps["XCC1"]["top"].x
    hop = grid(min(((a + b) / 2 for a, b in zip(outer_x, outer_x[1:])), key=lambda x: abs(x - centre)))
    spans = {
        "outn": [core["outn"], outer_x[2], caps["XCC2"].box.cx],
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
    plates = {"cst_n": ("cst", [cap_x[0], cap_x[2], caps["XCSN"].box.cx]), "cst_p": ("cst", [cap_x[4], cap_x[6], caps["XCSP"].box.cx]),
              "csb_n": ("csb", [cap_x[1], cap_x[3], riser["XCSN"]]), "csb_p": ("csb", [cap_x[5], cap_x[7], riser["XCSP"]])}
    for net, (track, xs) in plates.items():
        ota.wire("met4", (min(xs), tracks[track]), (max(xs), tracks[track]))

    # CAPACITOR PLATES
    top = caps["XCC2"]["top"]
    ota.wire("met4", (caps["XCC2"].box.cx, top.y), (caps["XCC2"].box.cx, tracks["outn"]))
    # the XCC1 plate reaches outp under the vcmfb track by a met3 hop at the height of the outn
    # track, which ends short of it; the hop sits between two outer trunks
    top = caps["XCC1"]["top"]
    if hop - max(spans["outn"]) < TRUNK + 0.61:
        raise ValueError("the XCC1 hop would meet the outn track")
    ota.wire("met4", (hop, top.y), (hop, tracks["outn"]))
    ota.stack("met3", "met4", hop, tracks["outn"])
    ota.wire("met3", (hop, tracks["outn"]), (hop, tracks["outp"]))
    ota.stack("met3", "met4", hop, tracks["outp"])
    for name in ("XCSN", "XCSP"):
        top = caps[name]["top"]
        ota.wire("met4", (caps[name].box.cx, top.y), (caps[name].box.cx, tracks["cst"]))
    for name, track in (("XCC2", "vcmfb"), ("XCC1", "vcmfb"), ("XCSN", "csb"), ("XCSP", "csb")):
        bottom = caps[name]["bot"]
        ota.wire("met3", (riser[name], bottom.y), (riser[name], tracks[track]))
        ota.stack("met3", "met4", riser[name], tracks[track])

    # SUPPLIES
    ota.link("cascode", "east", n_row["ring"], "west")
    ota.link("pcascode", "east", p_row["ring"], "west")


def switch_row(ota, side, placed, outer_x, cap_x):
    """Straps, gate lines and guard ring of one row of switches."""
    s_y = placed[0].y("s")
    d_y = placed[0].y("d")
    g_y = placed[0].y("g")
    rise_y = grid(g_y + GATE_RISE)
    drop = 0.1  # the drain stack sits low, clear of the gate line above it
    for device, xo, xc in zip(placed, outer_x, cap_x):
        ota.box("met1", xo - TRUNK / 2, s_y - 0.13, device.diff.x0 + 0.1, s_y + 0.13)
        ota.stack("met1", "met3", xo, s_y)
        ota.box("met1", device.diff.x1 - 0.1, d_y - drop - 0.13, xc + TRUNK / 2, d_y + 0.13)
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
    for name, side in (("bias", "south"), ("bias", "west"), ("sinks", "east")):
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
        raise ValueError(f"{CELL}: ports {', '.join(missing)} have no label")


def main(argv):
    program = "python -m layout.cells.ota_fc"
    if len(argv) != 3:
        print(f"usage: {program} NETLIST GDS", file=sys.stderr)
        return 2
    try:
        ota = build(read_sizes(argv[1], CELL))
    except (NetlistError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    ota.layout.write(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
