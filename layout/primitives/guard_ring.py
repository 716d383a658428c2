from layout import tech
from layout.primitives.component import cached, centre, to_nm, um_text
from layout.primitives.routing import draw_cuts

RING_KINDS = {
    "p": {"implant": "psdm", "well": False},  # substrate tap
    "n": {"implant": "nsdm", "well": True},  # nwell tap, the nwell filling the ring
}
RING_WIDTH = 0.29  # licon or mcon with 0.06 each side
RING_GAP = 0.3  # ring to the box, above difftap.3 with the implants apart and diff/tap.11

# keeps the contacts of the upright sides clear of the rows of the level sides
CORNER_CLEAR = 160


def guard_ring(layout, kind, width, height, gap=RING_GAP, ring_width=RING_WIDTH):
    """Closed tap ring around the box (0, 0)-(width, height) um, its tap gap away from the box.

    kind "p" is a p+ substrate ring; kind "n" is an n+ ring in an nwell that also fills the
    box. Tap, li1 and met1 run together all round, with licons and mcons along every side.
    Ports south, north, west and east sit on the met1 at the middle of each side.
    """
    if kind not in RING_KINDS:
        raise ValueError(f"unknown guard ring kind {kind!r}; use 'p' (substrate) or 'n' (nwell)")
    w, h = to_nm(width, "ring box width"), to_nm(height, "ring box height")
    g, rw = to_nm(gap, "ring gap"), to_nm(ring_width, "ring width")
    if w <= 0 or h <= 0:
        raise ValueError(f"ring box {width} x {height} um is empty")
    if rw < to_nm(tech.LICON_SIZE + 2 * tech.DIFF_ENC_LICON_ONE_WAY):
        raise ValueError(f"ring width {ring_width} um leaves no room for a licon with 0.06 um around it")
    # the box is taken to include the implants, which enclose any diffusion inside by 0.125
    minimum_gap = round(tech.DIFFTAP_SPACE - tech.IMPLANT_ENC_DIFF, 3)
    if g < to_nm(minimum_gap):
        raise ValueError(f"ring gap {gap} um is under {minimum_gap} um")
    name = f"ring_{kind}_w{um_text(width)}_h{um_text(height)}_g{um_text(gap)}_t{um_text(ring_width)}"
    spec = RING_KINDS[kind]

    def build(drawing, component):
        inner = (-g, -g, w + g, h + g)
        outer = (-g - rw, -g - rw, w + g + rw, h + g + rw)
        sides = {
            "south": (outer[0], outer[1], outer[2], inner[1]),
            "north": (outer[0], inner[3], outer[2], outer[3]),
            "west": (outer[0], inner[1], inner[0], inner[3]),
            "east": (inner[2], inner[1], outer[2], inner[3]),
        }

        # TAP AND METALS
        for side in sides.values():
            for layer in ("tap", "li1", "met1"):
                drawing.box(layer, *side)
        enc = to_nm(tech.IMPLANT_ENC_DIFF)
        implant_inner = (inner[0] + enc, inner[1] + enc, inner[2] - enc, inner[3] - enc)
        implant_outer = (outer[0] - enc, outer[1] - enc, outer[2] + enc, outer[3] + enc)
        for box in _frame(implant_outer, implant_inner):
            drawing.box(spec["implant"], *box)
        if spec["well"]:
            drawing.box("nwell", *(v + s * to_nm(tech.NWELL_ENC_NTAP) for v, s in zip(outer, (-1, -1, 1, 1))))

        # CONTACTS
        licon, licon_space = to_nm(tech.LICON_SIZE), to_nm(tech.LICON_SPACE)
        mcon, mcon_space = to_nm(tech.MCON_SIZE), to_nm(tech.MCON_SPACE)
        inset = (rw - licon) // 2
        # Magic merges a row of licons into one contact, whose ends need licon.7 along the row
        run = to_nm(tech.TAP_ENC_LICON_ONE_WAY)
        for side_name, (x0, y0, x1, y1) in sides.items():
            if side_name in ("south", "north"):
                zone = (x0 + run, y0 + inset, x1 - run, y1 - inset)
            else:
                zone = (x0 + inset, y0 + CORNER_CLEAR, x1 - inset, y1 - CORNER_CLEAR)
            if zone[3] - zone[1] >= licon:
                draw_cuts(drawing, "licon", zone, licon, licon_space)
            if zone[3] - zone[1] >= mcon:
                draw_cuts(drawing, "mcon", zone, mcon, mcon_space)

        for side_name, (x0, y0, x1, y1) in sides.items():
            component.add_port(side_name, centre(x0, x1), centre(y0, y1), "met1", rw)
        component.info.update(kind=kind, inner=tuple(v / 1000 for v in inner), outer=tuple(v / 1000 for v in outer))

    return cached(layout, name, build)


def _frame(outer, inner):
    """Four boxes that make the frame between two nested boxes."""
    return [
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], inner[1], inner[0], inner[3]),
        (inner[2], inner[1], outer[2], inner[3]),
    ]


def ring_around(cell, kind, box, gap=RING_GAP, ring_width=RING_WIDTH):
    """Places a guard ring in cell around box (x0, y0, x1, y1 um) and returns its placed ports."""
    x0, y0, x1, y1 = box
    ring = guard_ring(cell.layout(), kind, round(x1 - x0, 3), round(y1 - y0, 3), gap, ring_width)
    return ring.place(cell, x0, y0)
