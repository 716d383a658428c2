from layout import tech
from layout.primitives.component import cached, um_text
from layout.primitives.guard_ring import RING_GAP, ring_around
from layout.primitives.mosfet import SOURCE, check_device, draw_row, unit_row

BODY_CHOICES = ("substrate", "source", "tap")


def _alternate(count):
    return ["a", "b"] * count


def diff_pair(layout, kind, w, l, nf=2, dummies=True, body="substrate", gap=RING_GAP):
    """Devices a and b, each of total width w and nf fingers, in one row with a shared source.

    The fingers read A BB A for nf = 2 and AA BB BB AA for nf = 4, and always mirror about
    the centre, so both devices share one centroid. Dummies close both ends, each tied to
    the region beside it. Ports: g_a above the row and g_b below it (met1), d_a and d_b
    (met2), s (met1). body "substrate" draws no tap. body "tap" puts the row in a tap ring
    of its own with port body (n+ in an nwell for a pfet, p+ for an nfet). body "source"
    also joins that ring to the source strap, for a pfet pair in its own nwell.
    """
    finger, l_nm = check_device(kind, w, l, nf)
    if nf % 2:
        raise ValueError(f"a common-centroid pair needs an even nf per device, not {nf}")
    if body not in BODY_CHOICES:
        raise ValueError(f"body {body!r} is not one of {', '.join(BODY_CHOICES)}")
    well = tech.MOS_KINDS[kind]["well"]
    if body == "source" and not well:
        raise ValueError(f"a {kind} pair has the substrate as its body, so it cannot be tied to the source")
    name = f"dp_{kind}_w{um_text(w)}_l{um_text(l)}_nf{nf}{'_dum' if dummies else ''}_{body}"

    pairs = nf // 2
    if pairs % 2 == 0:
        half = _alternate(pairs // 2)
        units, ends = half + half[::-1], (None, None)
    else:
        half = _alternate((pairs - 1) // 2)
        units, ends = half + ["b"] + half[::-1], ("a", "a")
    gates, regions = unit_row(units, lambda device: f"g_{device}", ends, dummies)

    def build(drawing, component):
        draw_row(drawing, component, kind, finger, l_nm, gates, regions)
        if body == "substrate":
            return
        box = drawing.cell.dbbox()
        ring = ring_around(drawing.cell, "n" if well else "p", (box.left, box.bottom, box.right, box.top), gap)
        west, east = ring["west"], ring["east"]
        component.add_port("body", round(ring["south"].x * 1000), round(ring["south"].y * 1000), "met1", round(ring["south"].width * 1000))
        if body == "source":
            source = component.ports[SOURCE]
            half_strap = round(source.width * 500)
            y = round(source.y * 1000)
            drawing.box("met1", round(west.x * 1000), y - half_strap, round(east.x * 1000), y + half_strap)

    return cached(layout, name, build)
