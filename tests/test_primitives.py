import klayout.db as db
import pytest

from layout import tech
from layout.primitives import (
    current_mirror,
    diff_pair,
    guard_ring,
    l_wire,
    label,
    mim_cap,
    mosfet,
    ring_around,
    via_stack,
    wire,
)
from layout.primitives.current_mirror import spread


@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = tech.DBU
    return fresh


def region(component, layer):
    layout = component.cell.layout()
    return db.Region(component.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()


def gates(component):
    """Each gate drawn, as (x of its left edge, width along y, length along x) in um."""
    channel = region(component, "poly") & region(component, "diff")
    found = []
    for polygon in channel.each():
        box = polygon.bbox()
        assert polygon.is_box()
        found.append((box.left / 1000, box.height() / 1000, box.width() / 1000))
    return sorted(found)


# MOSFET
@pytest.mark.parametrize("kind", list(tech.MOS_KINDS))
@pytest.mark.parametrize("w, nf", [(0.42, 1), (4.0, 4), (10.0, 4), (3.3, 3)])
def test_mosfet_gates_match_w_l_nf(layout, kind, w, nf):
    l = tech.MOS_KINDS[kind]["l_min"]
    device = mosfet(layout, kind, w, l, nf)
    drawn = gates(device)
    assert len(drawn) == nf
    assert all(width == pytest.approx(w / nf) and length == pytest.approx(l) for _, width, length in drawn)
    assert sum(width for _, width, _ in drawn) == pytest.approx(w)
    assert set(device.ports) == {"g", "d", "s"}
    assert all(port.layer == "met1" for port in device.ports.values())


def test_mosfet_name_from_parameters(layout):
    assert mosfet(layout, "nfet_01v8_lvt", 10, 1, 4).name == "nfet_01v8_lvt_w10_l1_nf4"
    assert mosfet(layout, "pfet_01v8", 0.42, 0.15, 1).name == "pfet_01v8_w0p42_l0p15_nf1"


def test_mosfet_is_drawn_once_per_layout(layout):
    assert mosfet(layout, "nfet_01v8", 1, 0.15) is mosfet(layout, "nfet_01v8", 1, 0.15)


def test_mosfet_name_clash_with_foreign_cell(layout):
    layout.create_cell("nfet_01v8_w1_l0p15_nf1")
    with pytest.raises(ValueError, match="not drawn by the primitives"):
        mosfet(layout, "nfet_01v8", 1, 0.15)


@pytest.mark.parametrize(
    "kind, implant, lvtn, nwell",
    [
        ("nfet_01v8", "nsdm", False, False),
        ("nfet_01v8_lvt", "nsdm", True, False),
        ("pfet_01v8", "psdm", False, True),
        ("pfet_01v8_lvt", "psdm", True, True),
    ],
)
def test_mosfet_marker_layers(layout, kind, implant, lvtn, nwell):
    device = mosfet(layout, kind, 1.0, 0.35)
    other = "psdm" if implant == "nsdm" else "nsdm"
    channel = region(device, "poly") & region(device, "diff")
    assert (channel - region(device, implant)).is_empty()
    assert region(device, other).is_empty()
    assert (channel - region(device, "lvtn")).is_empty() if lvtn else region(device, "lvtn").is_empty()
    assert not region(device, "nwell").is_empty() if nwell else region(device, "nwell").is_empty()
    assert region(device, "hvtp").is_empty()


def test_mosfet_poly_contacts_under_npc(layout):
    device = mosfet(layout, "nfet_01v8", 2.0, 0.15, 2)
    poly_licons = region(device, "licon") & region(device, "poly")
    assert poly_licons.count() > 0
    assert (poly_licons - region(device, "npc")).is_empty()
    diff_licons = region(device, "licon") & region(device, "diff")
    assert (diff_licons & region(device, "npc")).is_empty()


# 3.53 um was the narrowest finger whose last mcon stood out of its li1 strip
@pytest.mark.parametrize("w", [0.42, 3.525, 3.53, 4.0, 16.0, 24.0])
def test_mosfet_mcons_inside_li1_and_met1(layout, w):
    device = mosfet(layout, "nfet_01v8", w, 0.5)
    mcon = region(device, "mcon")
    assert (mcon - region(device, "li1")).is_empty()
    assert (mcon - region(device, "met1")).is_empty()
    strips = region(device, "li1").interacting(region(device, "diff"))
    assert strips.count() == 2
    assert all(mcon.interacting(db.Region(strip)).count() > 0 for strip in strips.each())


# REFUSALS
def test_unknown_kind_refused(layout):
    with pytest.raises(ValueError, match="unknown transistor kind 'nokit'"):
        mosfet(layout, "nokit", 1.0, 0.15)


@pytest.mark.parametrize("kind", list(tech.MOS_KINDS))
def test_finger_width_limit(layout, kind):
    l = tech.MOS_KINDS[kind]["l_min"]
    assert len(gates(mosfet(layout, kind, 0.84, l, 2))) == 2
    with pytest.raises(ValueError, match="below the 0.42 um model minimum"):
        mosfet(layout, kind, 0.83, l, 2)
    with pytest.raises(ValueError, match="below the 0.42 um model minimum"):
        mosfet(layout, kind, 0.415, l, 1)


@pytest.mark.parametrize("kind, l_min", [("nfet_01v8", 0.15), ("nfet_01v8_lvt", 0.15), ("pfet_01v8", 0.15), ("pfet_01v8_lvt", 0.35)])
def test_length_limit(layout, kind, l_min):
    assert gates(mosfet(layout, kind, 1.0, l_min))[0][2] == pytest.approx(l_min)
    with pytest.raises(ValueError, match=f"below its {l_min} um minimum"):
        mosfet(layout, kind, 1.0, round(l_min - 0.005, 3))


@pytest.mark.parametrize("w, l, nf", [(1.0025, 0.15, 1), (1.0, 0.1525, 1), (1.0, 0.15, 3)])
def test_off_grid_refused(layout, w, l, nf):
    with pytest.raises(ValueError, match="grid"):
        mosfet(layout, "nfet_01v8", w, l, nf)


@pytest.mark.parametrize("nf", [0, -2, 2.0, "4"])
def test_garbled_finger_count_refused(layout, nf):
    with pytest.raises(ValueError, match="whole number of fingers"):
        mosfet(layout, "nfet_01v8", 1.0, 0.15, nf)


# DIFFERENTIAL PAIR
def centroid(component, device):
    pattern = component.info["pattern"]
    xs = [x for (x, _, _), net in zip(gates(component), pattern) if net == f"g_{device}"]
    return sum(xs) / len(xs)


@pytest.mark.parametrize("nf", [2, 4, 6, 8])
@pytest.mark.parametrize("dummies", [False, True])
def test_diff_pair_common_centroid(layout, nf, dummies):
    pair = diff_pair(layout, "pfet_01v8_lvt", 0.5 * nf, 0.5, nf, dummies=dummies)
    assert pair.info["fingers"] == {"g_a": nf, "g_b": nf}
    assert pair.info["drain_fingers"] == {"d_a": nf, "d_b": nf}
    assert pair.info["dummies"] == (2 if dummies else 0)
    assert len(gates(pair)) == 2 * nf + pair.info["dummies"]
    assert centroid(pair, "a") == pytest.approx(centroid(pair, "b"))
    assert set(pair.ports) == {"g_a", "g_b", "d_a", "d_b", "s"}


def test_diff_pair_in_source_tied_nwell(layout):
    pair = diff_pair(layout, "pfet_01v8_lvt", 4.0, 0.5, 2, body="source")
    assert set(pair.ports) == {"g_a", "g_b", "d_a", "d_b", "s", "body"}
    nwell = region(pair, "nwell")
    assert nwell.count() == 1
    assert (region(pair, "diff") - nwell).is_empty()
    assert (region(pair, "tap") - nwell).is_empty()
    met1 = region(pair, "met1")
    source, body = pair.ports["s"], pair.ports["body"]
    touching = [p for p in met1.each() if p.bbox().contains(db.Point(round(source.x * 1000), round(source.y * 1000)))]
    assert len(touching) == 1
    assert touching[0].bbox().contains(db.Point(round(body.x * 1000), round(body.y * 1000)))


def test_diff_pair_refusals(layout):
    with pytest.raises(ValueError, match="even nf"):
        diff_pair(layout, "pfet_01v8", 3.0, 0.5, 3)
    with pytest.raises(ValueError, match="cannot be tied to the source"):
        diff_pair(layout, "nfet_01v8", 2.0, 0.5, 2, body="source")
    with pytest.raises(ValueError, match="body 'well'"):
        diff_pair(layout, "pfet_01v8", 2.0, 0.5, 2, body="well")
    with pytest.raises(ValueError, match="unknown transistor kind 'nokit'"):
        diff_pair(layout, "nokit", 2.0, 0.5, 2)


# CURRENT MIRROR
def test_mirror_one_to_two(layout):
    mirror = current_mirror(layout, "nfet_01v8", 1.0, 1.0, {"ref": 2, "out": 4})
    assert mirror.info["drain_fingers"] == {"d_ref": 2, "d_out": 4}
    regions = mirror.info["regions"]
    assert regions == regions[::-1]
    assert set(mirror.ports) == {"g", "s", "d_ref", "d_out"}
    drawn = gates(mirror)
    assert len(drawn) == 6 + 2
    assert all(width == pytest.approx(1.0) and length == pytest.approx(1.0) for _, width, length in drawn)


@pytest.mark.parametrize("fingers", [{"a": 1, "b": 3}, {"b": 3, "a": 1}, {"a": 1, "b": 2, "c": 3}, {"c": 3, "b": 2, "a": 1}])
def test_mirror_finger_counts_in_any_order(layout, fingers):
    mirror = current_mirror(layout, "pfet_01v8_lvt", 0.35, 0.5, fingers, dummies=False)
    assert mirror.info["drain_fingers"] == {f"d_{device}": count for device, count in fingers.items()}


@pytest.mark.parametrize("counts", [{"a": 1, "b": 3}, {"b": 3, "a": 1}, {"a": 4, "b": 2}])
def test_spread_places_every_finger(counts):
    sequence = spread(counts)
    assert {device: sequence.count(device) for device in counts} == counts


def test_mirror_refusals(layout):
    with pytest.raises(ValueError, match="room for two"):
        current_mirror(layout, "nfet_01v8", 1.0, 1.0, {"a": 1, "b": 3, "c": 5})
    with pytest.raises(ValueError, match="at least two devices"):
        current_mirror(layout, "nfet_01v8", 1.0, 1.0, {"ref": 2})
    with pytest.raises(ValueError, match="whole number"):
        current_mirror(layout, "nfet_01v8", 1.0, 1.0, {"ref": 2, "out": 0})
    with pytest.raises(ValueError, match="device name"):
        current_mirror(layout, "nfet_01v8", 1.0, 1.0, {"ref": 2, "Out-1": 2})
    with pytest.raises(ValueError, match="model minimum"):
        current_mirror(layout, "nfet_01v8_lvt", 0.15, 0.415, {"ref": 2, "out": 4})


# GUARD RING
@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_guard_ring_closed(layout, kind, implant):
    ring = guard_ring(layout, kind, 5.0, 3.0)
    tap = region(ring, "tap")
    assert tap.count() == 1 and list(tap.each())[0].holes() == 1
    assert region(ring, "met1").count() == 1 and region(ring, "li1").count() == 1
    assert (tap - region(ring, implant)).is_empty()
    assert region(ring, "licon").count() > 20 and region(ring, "mcon").count() > 20
    assert set(ring.ports) == {"south", "north", "west", "east"}
    if kind == "n":
        assert (tap - region(ring, "nwell")).is_empty()
        assert db.Box(0, 0, 5000, 3000).inside(region(ring, "nwell").bbox())
    else:
        assert region(ring, "nwell").is_empty()


def test_guard_ring_refusals(layout):
    with pytest.raises(ValueError, match="unknown guard ring kind 'nokit'"):
        guard_ring(layout, "nokit", 5.0, 3.0)
    assert guard_ring(layout, "p", 5.0, 3.0, gap=0.145).info["inner"] == (-0.145, -0.145, 5.145, 3.145)
    with pytest.raises(ValueError, match="gap 0.14 um is under 0.145"):
        guard_ring(layout, "p", 5.0, 3.0, gap=0.14)
    with pytest.raises(ValueError, match="grid"):
        guard_ring(layout, "p", 5.0025, 3.0)


def test_ring_around_places_at_box(layout):
    top = layout.create_cell("top")
    ports = ring_around(top, "p", (-1.0, -2.0, 3.0, 1.0), gap=0.3)
    assert ports["south"].y == pytest.approx(-2.0 - 0.3 - 0.145)
    assert ports["west"].x == pytest.approx(-1.0 - 0.3 - 0.145)


# MIM CAPACITOR
def test_mim_top_plate_area(layout):
    cap = mim_cap(layout, 8.0, 6.5)
    capm = region(cap, "capm")
    assert capm.area() / 1e6 == pytest.approx(8.0 * 6.5)
    assert cap.info["capm_area"] == pytest.approx(52.0)
    assert (capm - region(cap, "met3")).is_empty()
    via3 = region(cap, "via3")
    assert via3.count() > 0 and (via3 - capm.sized(-int(tech.CAPM_ENC_VIA3 * 1000))).is_empty()
    assert cap.ports["top"].layer == "met4" and cap.ports["bot"].layer == "met3"
    bottom = cap.ports["bot"]
    assert not capm.bbox().contains(db.Point(round(bottom.x * 1000), round(bottom.y * 1000)))


@pytest.mark.parametrize("w, l", [(0.995, 8.0), (8.0, 0.995)])
def test_mim_under_minimum_refused(layout, w, l):
    with pytest.raises(ValueError, match="minimum capm width"):
        mim_cap(layout, w, l)


# ROUTING
@pytest.mark.parametrize("bottom, top", [("li1", "met1"), ("met1", "met2"), ("met2", "met3"), ("met3", "met4"), ("li1", "met4")])
def test_via_stack_enclosures(layout, bottom, top):
    stack = via_stack(layout, bottom, top)
    for (lower, upper), (cut, size, _, enc_low, enc_up) in tech.CUTS.items():
        if tech.METALS.index(lower) < tech.METALS.index(bottom) or tech.METALS.index(upper) > tech.METALS.index(top):
            continue
        cuts = region(stack, cut)
        assert cuts.count() >= 1
        for metal, (around, one_way) in ((lower, enc_low), (upper, enc_up)):
            pad = region(stack, metal).bbox()
            box = cuts.bbox()
            assert box.left - pad.left >= one_way * 1000 and pad.right - box.right >= one_way * 1000
            assert box.bottom - pad.bottom >= around * 1000 and pad.top - box.top >= around * 1000
    for metal in tech.METALS[tech.METALS.index(bottom) : tech.METALS.index(top) + 1]:
        assert region(stack, metal).area() >= tech.METAL_AREA[metal] * 1e6


def test_via_stack_sized_for_wire(layout):
    stack = via_stack(layout, "met1", "met2", 1.0, 0.6)
    assert region(stack, "via").count() == 3 * 2
    assert region(stack, "met1").bbox().width() >= 1000


def test_via_stack_refusals(layout):
    with pytest.raises(ValueError, match="not above"):
        via_stack(layout, "met3", "met1")
    with pytest.raises(ValueError, match="unknown routing layer 'nokit'"):
        via_stack(layout, "nokit", "met2")


def test_wires_and_label(layout):
    top = layout.create_cell("top")
    wire(top, "met2", (0, 0), (2.0, 0), 0.2)
    l_wire(top, "met3", (0, 1.0), (2.0, 3.0), 0.3)
    label(top, "vout", "met3", 2.0, 2.0)
    texts = list(top.shapes(layout.layer(*tech.LABELS["met3"])).each())
    assert [t.text.string for t in texts] == ["vout"]
    met3 = db.Region(top.shapes(layout.layer(*tech.LAYERS["met3"]))).merged()
    assert met3.count() == 1
    with pytest.raises(ValueError, match="not on met2"):
        label(top, "vin", "met2", 5.0, 5.0)
    with pytest.raises(ValueError, match="under the 0.3 um minimum width"):
        wire(top, "met3", (0, 0), (2.0, 0), 0.28)
    with pytest.raises(ValueError, match="not horizontal or vertical"):
        wire(top, "met1", (0, 0), (1.0, 1.0), 0.2)
    with pytest.raises(ValueError, match="minimum area"):
        wire(top, "met3", (0, 0), (0.1, 0), 0.3)
