from layout import tech
from layout.primitives.component import cached, centre, to_nm, um_text
from layout.primitives.routing import draw_cuts

BOTTOM_TAB = 1.0  # met3 beyond the capm on the west side, for the bottom plate's port
VIA3_INSET = 0.2  # via3 to capm edge, above capm.4
MET4_INSET = 0.1


def mim_cap(layout, w, l):
    """cap_mim_m3_1 with a capm top plate of w x l um at (0, 0)-(w, l).

    Port top is the met4 over the via3 array, port bot the met3 bottom plate on its west tab.
    """
    w_nm, l_nm = to_nm(w, "w"), to_nm(l, "l")
    minimum = to_nm(tech.CAPM_WIDTH)
    if w_nm < minimum or l_nm < minimum:
        raise ValueError(f"MIM capacitor {w} x {l} um is under the {tech.CAPM_WIDTH} um minimum capm width")
    name = f"mim_m3_w{um_text(w)}_l{um_text(l)}"

    def build(drawing, component):
        enclosure = to_nm(tech.MET3_ENC_CAPM)
        tab = to_nm(BOTTOM_TAB)
        drawing.box("capm", 0, 0, w_nm, l_nm)
        drawing.box("met3", -tab, -enclosure, w_nm + enclosure, l_nm + enclosure)

        # TOP PLATE CONTACT
        inset = to_nm(VIA3_INSET)
        size, space = to_nm(tech.VIA3_SIZE), to_nm(tech.VIA3_SPACE)
        draw_cuts(drawing, "via3", (inset, inset, w_nm - inset, l_nm - inset), size, space)
        met4 = to_nm(MET4_INSET)
        drawing.box("met4", met4, met4, w_nm - met4, l_nm - met4)

        component.add_port("top", centre(0, w_nm), centre(0, l_nm), "met4", l_nm - 2 * met4)
        component.add_port("bot", centre(-tab, -enclosure), centre(0, l_nm), "met3", l_nm)
        component.info.update(w=w, l=l, capm_area=w * l)

    return cached(layout, name, build)
