from layout import tech
from layout.primitives.component import cached, centre, snap_down, to_nm, um_text
from layout.primitives.routing import cut_array, draw_cuts

SOURCE = "s"
BREAK = "|"  # in a row's gate list: the diffusion ends and a new island begins, with no gate between

# ROW GEOMETRY (nm)
LICON = to_nm(tech.LICON_SIZE)
LICON_PITCH = to_nm(tech.LICON_SIZE + tech.LICON_SPACE)
MCON = to_nm(tech.MCON_SIZE)
MCON_SPACE = to_nm(tech.MCON_SPACE)
CONTACT_TO_GATE = to_nm(tech.LICON_SPACE_GATE)
CONTACT_INSET = to_nm(tech.DIFF_ENC_LICON_ONE_WAY)  # licon to diff edge, both ways
END_REGION = CONTACT_INSET + LICON + CONTACT_TO_GATE
INNER_REGION = 2 * CONTACT_TO_GATE + LICON
LI_RUN = to_nm(tech.LI_ENC_LICON_ONE_WAY)
LI_MIN_LENGTH = 350  # 0.17 x 0.35 clears li.6 with room
STRIP = 260  # met1 over each source and drain, wide enough for a via on it
STRAP = 260  # met1 straps
VIA_STRAP = 320  # met2 drain straps, a via with 0.085 above and below
METAL_GAP = 170
POLY_EXT = to_nm(tech.POLY_EXT_GATE)
POLY_BAR = LICON + 2 * to_nm(tech.POLY_ENC_LICON)
POLY_BAR_RUN = to_nm(tech.POLY_ENC_LICON_ONE_WAY)
POLY_BAR_MIN = 350
NPC_ENC = to_nm(tech.NPC_ENC_POLY_LICON)
VIA = to_nm(tech.VIA_SIZE)

# dummy gate pad, below the diffusion under the outer source or drain
PAD_LICON_GAP = 250  # licon to diffusion, above licon.9 + psdm.5a
PAD_POLY_SPACE = to_nm(tech.POLY_SPACE) + 10
ISLAND_GAP = 400  # diffusion to diffusion across a break, above difftap.3

assert END_REGION >= to_nm(tech.DIFF_EXT_GATE)


def check_device(kind, w, l, nf):
    """Validates a transistor request and returns (finger width, l) in nm."""
    if kind not in tech.MOS_KINDS:
        raise ValueError(f"unknown transistor kind {kind!r}; the primitives draw {', '.join(tech.MOS_KINDS)}")
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"nf = {nf!r} must be a whole number of fingers, at least 1")
    w_nm = to_nm(w, "w")
    l_nm = to_nm(l, "l")
    if w_nm % nf or (w_nm // nf) % 5:
        raise ValueError(f"w = {w} um over nf = {nf} gives a finger width off the {tech.GRID} um grid")
    finger = w_nm // nf
    if finger < to_nm(tech.FINGER_W_MIN):
        raise ValueError(
            f"{kind} finger width {finger / 1000} um (w = {w} um over nf = {nf}) is below the "
            f"{tech.FINGER_W_MIN} um model minimum"
        )
    l_min = tech.MOS_KINDS[kind]["l_min"]
    if l_nm < to_nm(l_min):
        raise ValueError(f"{kind} l = {l} um is below its {l_min} um minimum")
    return finger, l_nm


def _grow(box, by):
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def _at_least(box, size):
    """Widens a box about its centre until both sides reach size, keeping edges on grid."""
    x0, y0, x1, y1 = box
    if x1 - x0 < size:
        extra = size - (x1 - x0)
        x0 -= snap_down(extra // 2)
        x1 = x0 + size
    if y1 - y0 < size:
        extra = size - (y1 - y0)
        y0 -= snap_down(extra // 2)
        y1 = y0 + size
    return (x0, y0, x1, y1)


def _gate_bar(drawing, x0, x1, yc):
    """Poly bar with licons, li1, mcons and a met1 strap centred at yc, spanning x0..x1."""
    if x1 - x0 < POLY_BAR_MIN:
        x0 = snap_down(centre(x0, x1) - POLY_BAR_MIN // 2)
        x1 = x0 + POLY_BAR_MIN
    drawing.box("poly", x0, yc - POLY_BAR // 2, x1, yc + POLY_BAR // 2)
    licons = draw_cuts(drawing, "licon", (x0 + POLY_BAR_RUN, yc - LICON // 2, x1 - POLY_BAR_RUN, yc + LICON // 2), LICON, LICON_PITCH - LICON)
    drawing.box("npc", *_grow(licons, NPC_ENC))
    drawing.box("li1", x0, yc - LICON // 2, x1, yc + LICON // 2)
    margin = to_nm(tech.MET1_ENC_MCON_ONE_WAY)
    draw_cuts(drawing, "mcon", (x0 + margin, yc - MCON // 2, x1 - margin, yc + MCON // 2), MCON, MCON_SPACE)


def draw_row(drawing, component, kind, finger, l, gates, regions, extend=(0, 0)):
    """One diffusion row of fingers.

    gates holds the gate net of each finger, or None for a dummy, whose gate, both sides
    and body all end on the net of the region beside it, or BREAK where the diffusion stops
    and a new island starts. regions holds the net of each source or drain region, one more
    than gates. The source net is SOURCE, strapped on met1 below the row. One other net is
    strapped on met1 above the row; several are strapped on met2, one strap each. The first
    gate net is strapped above the drains, a second one below the source strap. extend
    (left, right in nm) runs every strap on past the outer regions, so that a wire can
    land on it beside the row.
    """
    if len(regions) != len(gates) + 1:
        raise ValueError("a row needs one more region than gates")
    spec = tech.MOS_KINDS[kind]
    drains = []
    for net in regions:
        if net != SOURCE and net not in drains:
            drains.append(net)
    gate_nets = []
    for net in gates:
        if net not in (None, BREAK) and net not in gate_nets:
            gate_nets.append(net)
    if len(gate_nets) > 2:
        raise ValueError("a row can strap two gate nets, one above and one below")
    if BREAK in (gates[0], gates[-1]):
        raise ValueError("a row cannot begin or end with a break")
    for i, net in enumerate(gates):
        if net is None and 0 < i < len(gates) - 1:
            raise ValueError("dummy fingers go only at the ends of a row")
    if gates[0] is None and regions[0] != regions[1] or gates[-1] is None and regions[-1] != regions[-2]:
        raise ValueError("a dummy's outer region must carry the net of the region beside it")

    # FINGERS
    x = 0
    region_x = []  # licon left edge of each region
    gate_x = []  # left edge of each gate, None at a break
    islands = []  # (x0, x1) of each diffusion island
    start = 0
    for i, _ in enumerate(regions):
        if i == 0 or gates[i - 1] == BREAK:
            region_x.append(x + CONTACT_INSET)
            x += END_REGION
        else:
            region_x.append(x + CONTACT_TO_GATE)
            x += END_REGION if i == len(regions) - 1 or gates[i] == BREAK else INNER_REGION
        if i < len(gates):
            if gates[i] == BREAK:
                islands.append((start, x))
                x += ISLAND_GAP
                start = x
                gate_x.append(None)
            else:
                gate_x.append(x)
                x += l
    row_width = x
    islands.append((start, row_width))
    for x0, x1 in islands:
        drawing.box("diff", x0, 0, x1, finger)
    diff = (0, 0, row_width, finger)

    # CONTACTS ON EACH REGION
    count, offset = cut_array(finger - 2 * CONTACT_INSET, LICON, LICON_PITCH - LICON)
    licon_lo = CONTACT_INSET + offset
    licon_hi = licon_lo + count * LICON_PITCH - (LICON_PITCH - LICON)
    li_lo, li_hi = licon_lo - LI_RUN, licon_hi + LI_RUN
    if li_hi - li_lo < LI_MIN_LENGTH:
        li_lo = snap_down((li_lo + li_hi - LI_MIN_LENGTH) // 2)
        li_hi = li_lo + LI_MIN_LENGTH
    # the mcons stay inside both the li1 strip (ct.4) and the met1 strip (m1.5)
    mcon_zone = (max(to_nm(tech.MET1_ENC_MCON_ONE_WAY), li_lo), min(finger - to_nm(tech.MET1_ENC_MCON_ONE_WAY), li_hi))
    for rx in region_x:
        draw_cuts(drawing, "licon", (rx, licon_lo, rx + LICON, licon_hi), LICON, LICON_PITCH - LICON)
        drawing.box("li1", rx, li_lo, rx + LICON, li_hi)
        draw_cuts(drawing, "mcon", (rx, mcon_zone[0], rx + MCON, mcon_zone[1]), MCON, MCON_SPACE)

    # STRAP HEIGHTS
    source_strap = (-METAL_GAP - STRAP, -METAL_GAP)
    drain_layer = "met1" if len(drains) == 1 else "met2"
    drain_straps = {}
    y = finger + METAL_GAP
    for net in drains:
        height = STRAP if drain_layer == "met1" else VIA_STRAP
        drain_straps[net] = (y, y + height)
        y += height + METAL_GAP
    top_metal = max([finger] + [top for _, top in drain_straps.values()])
    top_bar = top_metal + METAL_GAP + STRAP // 2
    has_dummy = gates[0] is None or gates[-1] is None
    pad_bottom = -PAD_LICON_GAP - LICON - to_nm(tech.POLY_ENC_LICON)
    bottom_bar = source_strap[0] - METAL_GAP - STRAP // 2
    if has_dummy:
        bottom_bar = min(bottom_bar, pad_bottom - PAD_POLY_SPACE - POLY_BAR // 2)
    bar_y = {}
    if gate_nets:
        bar_y[gate_nets[0]] = top_bar
    if len(gate_nets) > 1:
        bar_y[gate_nets[1]] = bottom_bar

    # MET1 STRIPS AND STRAPS
    strip_x = [rx + LICON // 2 for rx in region_x]
    left = strip_x[0] - STRIP // 2 - extend[0]
    right = strip_x[-1] + STRIP // 2 + extend[1]
    for net, sx in zip(regions, strip_x):
        lo, hi = 0, finger
        if net == SOURCE:
            lo = source_strap[0]
        else:
            hi = drain_straps[net][1]
            if drain_layer == "met2":
                via_y = centre(*drain_straps[net])
                drawing.box("via", sx - VIA // 2, via_y - VIA // 2, sx + VIA // 2, via_y + VIA // 2)
        drawing.box("met1", sx - STRIP // 2, lo, sx + STRIP // 2, hi)
    if SOURCE in regions:
        drawing.box("met1", left, source_strap[0], right, source_strap[1])
        component.add_port(SOURCE, centre(left, right), centre(*source_strap), "met1", STRAP)
    for net, (lo, hi) in drain_straps.items():
        drawing.box(drain_layer, left, lo, right, hi)
        component.add_port(net, centre(left, right), centre(lo, hi), drain_layer, hi - lo)

    # GATES
    for net, gx in zip(gates, gate_x):
        if net == BREAK:
            continue
        lo, hi = -POLY_EXT, finger + POLY_EXT
        if net is None:
            lo = pad_bottom
        elif bar_y[net] > finger:
            hi = bar_y[net] + POLY_BAR // 2
        else:
            lo = bar_y[net] - POLY_BAR // 2
        drawing.box("poly", gx, lo, gx + l, hi)
    for net, yc in bar_y.items():
        xs = [gx for g, gx in zip(gates, gate_x) if g == net]
        _gate_bar(drawing, min(xs), max(xs) + l, yc)
        drawing.box("met1", left, yc - STRAP // 2, right, yc + STRAP // 2)
        component.add_port(net, centre(left, right), yc, "met1", STRAP)

    # DUMMY GATE PADS
    # a dummy's gate reaches a poly contact under its outer region, whose li1 strip runs
    # down to it, so gate, source and drain of the dummy are one net
    for end in (0, -1):
        if gates[end] is not None:
            continue
        rx = region_x[end]
        pad_top = -PAD_LICON_GAP
        licon_box = (rx, pad_top - LICON, rx + LICON, pad_top)
        gx = gate_x[end]
        px0 = min(rx - POLY_BAR_RUN, gx)
        px1 = max(rx + LICON + POLY_BAR_RUN, gx + l)
        drawing.box("poly", px0, licon_box[1] - to_nm(tech.POLY_ENC_LICON), px1, pad_top + to_nm(tech.POLY_ENC_LICON))
        drawing.box("licon", *licon_box)
        drawing.box("npc", *_grow(licon_box, NPC_ENC))
        drawing.box("li1", rx, licon_box[1] - LI_RUN, rx + LICON, li_lo)

    # IMPLANT, THRESHOLD AND WELL
    drawing.box(spec["implant"], *_grow(diff, to_nm(tech.IMPLANT_ENC_DIFF)))
    if spec["lvtn"]:
        drawing.box("lvtn", *_grow(diff, to_nm(tech.LVTN_ENC_GATE)))
    if spec["well"]:
        drawing.box(spec["well"], *_at_least(_grow(diff, to_nm(tech.NWELL_ENC_PDIFF)), to_nm(tech.NWELL_WIDTH)))

    real = [g for g in gates if g not in (None, BREAK)]
    drain_fingers = {}
    for i, net in enumerate(gates):
        if net not in (None, BREAK):
            drain = ({regions[i], regions[i + 1]} - {SOURCE}).pop()
            drain_fingers[drain] = drain_fingers.get(drain, 0) + 1
    component.info.update(
        kind=kind,
        finger_w=finger / 1000,
        l=l / 1000,
        fingers={net: real.count(net) for net in gate_nets},
        drain_fingers=drain_fingers,
        dummies=gates.count(None),
        pattern=list(gates),
        regions=list(regions),
        straps=(left / 1000, right / 1000),
    )


def unit_row(units, gate_net, ends=(None, None), dummies=False):
    """Gates and regions of a shared-source row.

    units lists devices, each entry two fingers around one drain (S g D g S). ends names
    a device for a single finger at either end, whose drain is the outermost region.
    gate_net maps a device to its gate net; drains are d_<device>.
    """
    left, right = ends
    gates, regions = [], []
    if left is not None:
        gates.append(gate_net(left))
        regions.append(f"d_{left}")
    regions.append(SOURCE)
    for device in units:
        gates += [gate_net(device)] * 2
        regions += [f"d_{device}", SOURCE]
    if right is not None:
        gates.append(gate_net(right))
        regions.append(f"d_{right}")
    if dummies:
        gates = [None] + gates + [None]
        regions = [regions[0]] + regions + [regions[-1]]
    return gates, regions


def mosfet(layout, kind, w, l, nf=1, straps=0.0):
    """Transistor of total width w (um, summed over the fingers, as in the kit's SPICE),
    length l and nf fingers. Its ports are met1 straps: s below the row, d above it and g
    above d. The straps are at least straps um long, centred on the row."""
    finger, l_nm = check_device(kind, w, l, nf)
    name = f"{kind}_w{um_text(w)}_l{um_text(l)}_nf{nf}"
    natural = nf * l_nm + 2 * END_REGION + (nf - 1) * INNER_REGION - 2 * (CONTACT_INSET + LICON // 2 - STRIP // 2)
    extra = snap_down(max(0, to_nm(straps, "strap length") - natural) // 2 + 4)
    if extra:
        name += f"_s{um_text(straps)}"

    def build(drawing, component):
        gates = ["g"] * nf
        regions = [SOURCE if i % 2 == 0 else "d" for i in range(nf + 1)]
        draw_row(drawing, component, kind, finger, l_nm, gates, regions, (extra, extra))

    return cached(layout, name, build)
