import math

import klayout.db as db

from layout import tech
from layout.primitives.component import Drawing, cached, to_nm, um_text


def _round_up(value_nm, step=10):
    return int(math.ceil(value_nm / step) * step)


def _check_metal(layer):
    if layer not in tech.METALS:
        raise ValueError(f"unknown routing layer {layer!r}; use one of {', '.join(tech.METALS)}")


def _check_width(layer, width_nm):
    _check_metal(layer)
    minimum = to_nm(tech.METAL_WIDTH[layer])
    if width_nm < minimum:
        raise ValueError(f"{layer} wire of {width_nm / 1000} um is under the {minimum / 1000} um minimum width")
    if width_nm % 10:
        raise ValueError(f"wire width {width_nm / 1000} um must be a multiple of 0.01 um to keep its edges on grid")


def cut_array(extent_nm, size_nm, space_nm):
    """Number of cuts of a row that fits in extent, and the offset of the first from the extent's start."""
    count = max(1, (extent_nm + space_nm) // (size_nm + space_nm))
    used = count * size_nm + (count - 1) * space_nm
    offset = ((extent_nm - used) // 2) // 5 * 5
    return count, offset


def draw_cuts(drawing, cut_layer, box, size_nm, space_nm):
    """Fills box (x0, y0, x1, y1 in nm) with a centred array of square cuts; returns their bounding box."""
    x0, y0, x1, y1 = box
    nx, ox = cut_array(x1 - x0, size_nm, space_nm)
    ny, oy = cut_array(y1 - y0, size_nm, space_nm)
    pitch = size_nm + space_nm
    for i in range(nx):
        for j in range(ny):
            cx = x0 + ox + i * pitch
            cy = y0 + oy + j * pitch
            drawing.box(cut_layer, cx, cy, cx + size_nm, cy + size_nm)
    return (x0 + ox, y0 + oy, x0 + ox + (nx - 1) * pitch + size_nm, y0 + oy + (ny - 1) * pitch + size_nm)


def _stack_levels(bottom, top):
    _check_metal(bottom)
    _check_metal(top)
    low, high = tech.METALS.index(bottom), tech.METALS.index(top)
    if low >= high:
        raise ValueError(f"a via stack goes up from {bottom} to {top}; {top} is not above {bottom}")
    return [(tech.METALS[i], tech.METALS[i + 1]) for i in range(low, high)]


def _cut_rules(lower, upper):
    """Cut layer, size and space of one level, and its margins to the pad edges (x, y) in nm."""
    cut, size, space, enc_low, enc_up = tech.CUTS[(lower, upper)]
    margin_x = to_nm(max(enc_low[1], enc_up[1]))
    margin_y = to_nm(max(enc_low[0], enc_up[0]))
    return cut, to_nm(size), to_nm(space), margin_x, margin_y


def via_stack(layout, bottom, top, width=0.0, height=0.0):
    """Cuts from bottom up to top, centred on (0, 0), with pads at least width x height.

    The larger enclosures (the one-way rules) are taken on the left and right sides.
    """
    levels = _stack_levels(bottom, top)
    want_w = _round_up(to_nm(width, "via stack width"))
    want_h = _round_up(to_nm(height, "via stack height"))

    # each metal's pad: the request, every cut level it touches, and its minimum area
    pad = {}
    for lower, upper in levels:
        _, size, _, margin_x, margin_y = _cut_rules(lower, upper)
        for metal in (lower, upper):
            w, h = pad.get(metal, (want_w, want_h))
            pad[metal] = (max(w, _round_up(size + 2 * margin_x)), max(h, _round_up(size + 2 * margin_y)))
    for metal, (w, h) in pad.items():
        w = max(w, _round_up(to_nm(tech.METAL_WIDTH[metal])))
        h = max(h, _round_up(to_nm(tech.METAL_WIDTH[metal])))
        area = tech.METAL_AREA[metal] * 1e6
        if w * h <= area:
            h = max(h, _round_up(area / w + 1))
        pad[metal] = (w, h)

    name = f"via_{bottom}_{top}_w{um_text(want_w / 1000)}_h{um_text(want_h / 1000)}"

    def build(drawing, component):
        for metal, (w, h) in pad.items():
            drawing.box(metal, -w // 2, -h // 2, w // 2, h // 2)
        for lower, upper in levels:
            cut, size, space, margin_x, margin_y = _cut_rules(lower, upper)
            w = min(pad[lower][0], pad[upper][0])
            h = min(pad[lower][1], pad[upper][1])
            draw_cuts(drawing, cut, (-w // 2 + margin_x, -h // 2 + margin_y, w // 2 - margin_x, h // 2 - margin_y), size, space)
        component.add_port("bottom", 0, 0, bottom, pad[bottom][1])
        component.add_port("top", 0, 0, top, pad[top][1])
        component.info["pads"] = {metal: (w / 1000, h / 1000) for metal, (w, h) in pad.items()}

    return cached(layout, name, build)


def place_via_stack(cell, bottom, top, x, y, width=0.0, height=0.0):
    """Drops a via stack into cell with its centre at (x, y) um; returns its placed ports."""
    return via_stack(cell.layout(), bottom, top, width, height).place(cell, x, y)


def wire(cell, layer, start, end, width, extend=True):
    """Straight wire between two points (um). With extend, each end runs on by half the width,
    so that two wires meeting at a point make a square corner."""
    width_nm = to_nm(width, "wire width")
    _check_width(layer, width_nm)
    x0, y0 = (to_nm(v, "wire point") for v in start)
    x1, y1 = (to_nm(v, "wire point") for v in end)
    if x0 != x1 and y0 != y1:
        raise ValueError(f"wire from {start} to {end} is not horizontal or vertical; use l_wire")
    half = width_nm // 2
    run = half if extend else 0
    if y0 == y1:
        box = (min(x0, x1) - run, y0 - half, max(x0, x1) + run, y0 + half)
    else:
        box = (x0 - half, min(y0, y1) - run, x0 + half, max(y0, y1) + run)
    if box[2] - box[0] < width_nm or box[3] - box[1] < width_nm:
        raise ValueError(f"wire from {start} to {end} is shorter than its width; draw a via pad instead")
    drawing = Drawing(cell.layout(), cell)
    drawing.box(layer, *box)
    area = (box[2] - box[0]) * (box[3] - box[1])
    if area < tech.METAL_AREA[layer] * 1e6:
        raise ValueError(f"{layer} wire from {start} to {end} is under the {tech.METAL_AREA[layer]} um2 minimum area")
    return box


def l_wire(cell, layer, start, end, width, horizontal_first=True):
    """Two wires from start to end with one bend, the first leg horizontal unless told otherwise."""
    corner = (end[0], start[1]) if horizontal_first else (start[0], end[1])
    legs = []
    for a, b in ((start, corner), (corner, end)):
        if a != b:
            legs.append(wire(cell, layer, a, b, width))
    if not legs:
        raise ValueError(f"l_wire from {start} to itself")
    return legs


def label(cell, name, layer, x, y):
    """Port label, a text on the metal's label purpose at (x, y) um, which must lie on drawn
    metal of that layer in cell. The sign-off LVS reads port names only from the top cell."""
    _check_metal(layer)
    layout = cell.layout()
    x_nm, y_nm = to_nm(x, "label x"), to_nm(y, "label y")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer])))
    if not metal.interacting(db.Region(db.Box(x_nm - 1, y_nm - 1, x_nm + 1, y_nm + 1))).count():
        raise ValueError(f"label {name} at ({x}, {y}) is not on {layer} in {cell.name}")
    text_layer = layout.layer(*tech.LABELS[layer])
    cell.shapes(text_layer).insert(db.Text(name, db.Trans(x_nm, y_nm)))
