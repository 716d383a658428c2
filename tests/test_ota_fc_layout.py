import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from layout import tech
from layout.cells import ota_fc
from conftest import LVS_FORM, xschem_netlist
from layout.netlist import NetlistError, read_sizes

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = [sys.executable, "-m", "layout.cells.ota_fc"]
GENERATOR2 = [sys.executable, "-m", "layout.cells.ota_fc2"]
CASES = ROOT / "tests" / "cases" / "layout"
# today's sizes, four half-current sizings, larger and smallest devices, all as subcircuit ota_fc2
SIZINGS = ["today", "half_fingers", "half_widths", "half_mixed", "half_bias", "large", "smallest"]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return xschem_netlist(tmp_path_factory.mktemp("netlist"), "ota_fc.spice", "xschem/ota_fc.sch", LVS_FORM)


@pytest.fixture(scope="module")
def gds(netlist, tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "ota_fc.gds"
    run = subprocess.run([*GENERATOR, str(netlist), str(path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(path))
    return layout


def drawn_devices(layout, cell="ota_fc"):
    """Gates (width, length in um) of each named transistor and capm area of each named capacitor."""
    top = layout.top_cell()
    assert top.name == cell
    gates = defaultdict(list)
    capm = {}
    for instance in top.each_inst():
        names = instance.property(ota_fc.DEVICE_PROPERTY)
        if names is None:
            continue
        cell = instance.cell

        def region(layer):
            return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()

        area = region("capm").area() * layout.dbu**2
        if area:
            capm[names] = capm.get(names, 0.0) + area
            continue
        # gates in the cell's own axes, where poly runs upright, in drawing order
        boxes = sorted((p.bbox() for p in (region("poly") & region("diff")).each()), key=lambda box: box.left)
        words = names.split()
        owners = words * len(boxes) if len(words) == 1 else words
        assert len(owners) == len(boxes), f"{names}: {len(boxes)} gates drawn"
        for owner, box in zip(owners, boxes):
            if owner != "-":
                gates[owner].append((box.height() * layout.dbu, box.width() * layout.dbu))
    return gates, capm


def size_mismatches(sizes, gates, capm, tolerance=0.01):
    """Every disagreement between the netlist's sizes and the drawn gates and capm areas."""
    problems = []
    transistors = {name for name, device in sizes.items() if not device.is_capacitor}
    capacitors = set(sizes) - transistors
    for name in sorted(transistors ^ set(gates)):
        problems.append(f"{name}: in {'the netlist only' if name in transistors else 'the layout only'}")
    for name in sorted(capacitors ^ set(capm)):
        problems.append(f"{name}: in {'the netlist only' if name in capacitors else 'the layout only'}")
    for name in sorted(transistors & set(gates)):
        device, drawn = sizes[name], gates[name]
        width = sum(w for w, _ in drawn)
        if len(drawn) != device.nf:
            problems.append(f"{name}: {len(drawn)} fingers drawn, nf = {device.nf}")
        if abs(width - device.w) > tolerance * device.w:
            problems.append(f"{name}: W {width:g} drawn, {device.w:g} in the netlist")
        if any(abs(length - device.l) > tolerance * device.l for _, length in drawn):
            problems.append(f"{name}: L differs from {device.l:g}")
    for name in sorted(capacitors & set(capm)):
        area = sizes[name].w * sizes[name].l
        if abs(capm[name] - area) > tolerance * area:
            problems.append(f"{name}: capm {capm[name]:g} um2 drawn, {area:g} in the netlist")
    return problems


def test_sizes_in_gds_match_netlist(netlist, gds):
    sizes = read_sizes(netlist)
    assert len(sizes) == 41
    assert size_mismatches(sizes, *drawn_devices(gds)) == []


@pytest.mark.parametrize("name, factor, caught", [
    ("XMINA", 1.015, True), ("XMINA", 1.005, False), ("XMSB", 0.985, True), ("XCC1", 1.02, True),
])
def test_size_check_just_past_its_tolerance(netlist, gds, tmp_path, name, factor, caught):
    sizes = read_sizes(resized(netlist, tmp_path, name, factor))
    problems = size_mismatches(sizes, *drawn_devices(gds))
    assert bool([p for p in problems if p.startswith(name)]) == caught, problems


def test_size_check_names_a_device_on_one_side_only(netlist, gds, tmp_path):
    lines = [line for line in netlist.read_text().splitlines() if not line.startswith("XMB7 ")]
    short = tmp_path / "ota_fc.spice"
    short.write_text("\n".join(lines) + "\n")
    assert size_mismatches(read_sizes(short), *drawn_devices(gds)) == ["XMB7: in the layout only"]


def test_every_port_labelled_in_top_cell(gds):
    top = gds.top_cell()
    texts = set()
    for layer, purpose in tech.LABELS.values():
        for shape in top.shapes(gds.layer(layer, purpose)).each():
            texts.add(shape.text.string)
    assert texts == set(ota_fc.PORTS)


@pytest.mark.parametrize("missing", ["XMINB", "XMPSA", "XMS3P", "XCSN"])
def test_netlist_without_an_instance_refused(netlist, tmp_path, missing):
    lines = [line for line in netlist.read_text().splitlines() if not line.startswith(missing + " ")]
    short = tmp_path / "ota_fc.spice"
    short.write_text("\n".join(lines) + "\n")
    with pytest.raises(NetlistError, match=f"instance {missing} is missing"):
        ota_fc.build(read_sizes(short))


def test_script_reports_missing_instance(netlist, tmp_path):
    lines = [line for line in netlist.read_text().splitlines() if not line.startswith("XMB5 ")]
    short = tmp_path / "ota_fc.spice"
    short.write_text("\n".join(lines) + "\n")
    run = subprocess.run([*GENERATOR, str(short), str(tmp_path / "ota_fc.gds")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "instance XMB5 is missing" in run.stderr
    assert not (tmp_path / "ota_fc.gds").exists()


def resized(netlist, folder, name, factor):
    """A copy of the netlist with the W of one instance scaled."""
    text, count = re.subn(rf"^({name} .* W=)([0-9.]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:g}", netlist.read_text(), flags=re.M)
    assert count == 1
    path = folder / "ota_fc.spice"
    path.write_text(text)
    return path


def test_unequal_pair_refused(netlist, tmp_path):
    with pytest.raises(NetlistError, match="XMINA and XMINB differ"):
        ota_fc.build(read_sizes(resized(netlist, tmp_path, "XMINB", 0.5)))


@pytest.mark.parametrize("name", ["XMB1", "XMB8"])
def test_mirror_row_needs_one_finger_width(netlist, tmp_path, name):
    with pytest.raises(NetlistError, match=rf"XMB1, XMB2, XMB6, XMB8 share one row .*{name} [\d.]+/[\d.]+"):
        ota_fc.build(read_sizes(resized(netlist, tmp_path, name, 1.25)))


@pytest.mark.parametrize(
    "old, new, message",
    [
        (" m=1", " m=2", "XMB5 .* has m = 2; ota_fc draws m = 1 only"),
        ("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__pfet_01v8 ", "XMB5 .* is a pfet_01v8; ota_fc draws it as a nfet_01v8"),
    ],
)
def test_device_it_cannot_draw_refused(netlist, tmp_path, old, new, message):
    lines = netlist.read_text().splitlines()
    lines = [line.replace(old, new) if line.startswith("XMB5 ") else line for line in lines]
    changed = tmp_path / "ota_fc.spice"
    changed.write_text("\n".join(lines) + "\n")
    with pytest.raises(NetlistError, match=message):
        ota_fc.build(read_sizes(changed))


# SIZINGS OF STEP THREE
def changed(source, folder, name, old, new, cell="ota_fc2"):
    """A copy of a netlist with one text replaced in the line of one instance."""
    lines = source.read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if line.startswith(name + " ")]
    assert len(hits) == 1 and old in lines[hits[0]]
    lines[hits[0]] = lines[hits[0]].replace(old, new)
    path = folder / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def labels(layout):
    top = layout.top_cell()
    return {shape.text.string for layer, purpose in tech.LABELS.values()
            for shape in top.shapes(layout.layer(layer, purpose)).each()}


@pytest.mark.parametrize("case", SIZINGS)
def test_sizing_drawn_as_its_netlist(case):
    sizes = read_sizes(CASES / f"{case}.spice", "ota_fc2")
    ota = ota_fc.build(sizes)
    assert len(sizes) == 41
    assert [cell.name for cell in ota.layout.top_cells()] == ["ota_fc2"]
    assert size_mismatches(sizes, *drawn_devices(ota.layout, "ota_fc2")) == []
    assert labels(ota.layout) == set(ota_fc.PORTS)


@pytest.mark.parametrize("cell", ["ota_fc", "ota_fc2"])
def test_tool_sizes_drawn_as_the_schematic(cell, tmp_path):
    # the sizes that roctane apply wrote into the schematic (design review finding 17)
    netlist = xschem_netlist(tmp_path, f"{cell}.spice", f"xschem/{cell}.sch", LVS_FORM)
    sizes = read_sizes(netlist, cell)
    ota = ota_fc.build(sizes)
    assert [top.name for top in ota.layout.top_cells()] == [cell]
    assert size_mismatches(sizes, *drawn_devices(ota.layout, cell)) == []


def test_half_current_fingers_place_their_trunks():
    # design review finding 17: the ibias trunk missed the sinks row, which is narrower than the bias row
    ota = ota_fc.build(read_sizes(CASES / "half_fingers.spice", "ota_fc2"))
    sinks = ota.rows["sinks"].straps
    assert sinks.x0 < ota.x["ibias"] < sinks.x1


def test_ota_fc2_module_writes_a_cell_of_its_name(tmp_path):
    gds = tmp_path / "ota_fc2.gds"
    run = subprocess.run([*GENERATOR2, str(CASES / "half_widths.spice"), str(gds)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["ota_fc2"]


@pytest.mark.parametrize("generator, netlist, cell", [(GENERATOR2, "build/netlist/ota_fc.spice", "ota_fc2"),
                                                      (GENERATOR, "tests/cases/layout/today.spice", "ota_fc")])
def test_module_refuses_a_netlist_of_another_cell(tmp_path, generator, netlist, cell):
    netlist = ROOT / netlist
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make netlists")
    run = subprocess.run([*generator, str(netlist), str(tmp_path / "out.gds")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert f"has no .subckt {cell}" in run.stderr
    assert not (tmp_path / "out.gds").exists()


def test_ota_fc2_module_reports_a_missing_netlist(tmp_path):
    run = subprocess.run([*GENERATOR2, str(tmp_path / "absent.spice"), str(tmp_path / "out.gds")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "absent.spice does not exist" in run.stderr


@pytest.mark.parametrize(
    "case, name, old, new, message",
    [
        ("half_fingers", "XMSB", "W=32", "W=16", r"XMSA, XMSB share one row in ota_fc2, so they need one finger width and length \(finger W/L: XMSA 16\.0/8\.0, XMSB 8\.0/8\.0\)"),
        ("half_fingers", "XMTAIL", "L=4", "L=2", r"XMB3, XMPSA, XMTAIL, XMPSB, XMB4 share one row .*XMTAIL 24\.0/2\.0"),
        ("half_bias", "XMB6", "L=8", "L=4", r"XMB1, XMB2, XMB6, XMB8 share one row .*XMB6 4\.0/4\.0"),
        ("today", "XMS7N", "W=0.42", "W=0.5", r"XMS5N, XMS6N, XMS7N, .*, XMS4N share one row in ota_fc2, so they need one finger width \(.*XMS7N 0\.5"),
        ("large", "XMS2P", "W=2 nf=2", "W=2.4 nf=2", r"XMS5P, .*XMS2P.* share one row in ota_fc2, so they need one finger width \(.*XMS2P 1\.2"),
        ("half_mixed", "XMINB", "W=40", "W=30", r"XMINA and XMINB differ in W/L/nf 40/1/4 against 30/1/4; the common-centroid pair needs them equal"),
        ("half_mixed", "XMINA", "W=40", "W=30", r"XMINA and XMINB differ in W/L/nf 30/1/4 against 40/1/4"),
        ("today", "XMNCB", "nf=4", "nf=2", r"XMNCA and XMNCB differ in W/L/nf 40/1/4 against 40/1/2; the NMOS cascodes are drawn as mirror images"),
        ("half_widths", "XMPCA", "L=0.5", "L=1", r"XMPCA and XMPCB differ in W/L/nf 32/1/4 against 32/0\.5/4; the PMOS cascodes"),
    ],
)
def test_row_constraint_refused_by_name(tmp_path, case, name, old, new, message):
    with pytest.raises(NetlistError, match=message):
        ota_fc.build(read_sizes(changed(CASES / f"{case}.spice", tmp_path, name, old, new), "ota_fc2"))


def test_odd_pair_refused(tmp_path):
    path = changed(CASES / "half_mixed.spice", tmp_path, "XMINA", "W=40 nf=4", "W=30 nf=3")
    path = changed(path, tmp_path, "XMINB", "W=40 nf=4", "W=30 nf=3")
    with pytest.raises(NetlistError, match="XMINA and XMINB have nf = 3; the common-centroid pair needs an even finger count"):
        ota_fc.build(read_sizes(path, "ota_fc2"))


@pytest.mark.parametrize(
    "name, old, new, message",
    [
        ("XMS1N", "W=0.42", "W=0.415", r"instance XMS1N .* has a finger width of 0\.415 um, below the 0\.42 um"),
        ("XMS1P", "L=0.35", "L=0.345", r"instance XMS1P .* has L = 0\.345; a pfet_01v8_lvt needs L on the 0\.005 um grid and at least 0\.35 um"),
        ("XMSA", "W=64 nf=4", "W=50 nf=3", r"instance XMSA .* has W/nf = 50/3, a finger of 16\.67 um off the 0\.005 um grid"),
        ("XMB5", "L=4.5", "L=4.502", r"instance XMB5 .* has L = 4\.502"),
        ("XCSP", "W=5", "W=0.995", r"instance XCSP .* has W = 0\.995; a MIM side must be on the 0\.005 um grid and at least 1\.0 um"),
    ],
)
def test_size_past_a_limit_refused(tmp_path, name, old, new, message):
    path = changed(CASES / "today.spice", tmp_path, name, old, new)
    with pytest.raises(NetlistError, match=message):
        ota_fc.build(read_sizes(path, "ota_fc2"))


@pytest.mark.parametrize("width, rising", [("26", "pair"), ("28", "singles"), ("24", None)])
def test_input_and_cascode_gate_lines_kept_apart(tmp_path, width, rising):
    # with 5 um pair fingers, 6.5 um cascode fingers bring the cascode gate line just under the
    # inn stack and 7 um ones just over it; 6 um ones leave a pitch
    path = changed(CASES / "half_widths.spice", tmp_path, "XMNCA", "W=20", f"W={width}")
    path = changed(path, tmp_path, "XMNCB", "W=20", f"W={width}")
    sizes = read_sizes(path, "ota_fc2")
    ota = ota_fc.build(sizes)
    assert [group for group, rise in ota.lift.items() if rise] == ([rising] if rising else [])
    assert abs(ota.inputs["inn"][1] - ota.rows["nca"].y("g")) >= ota_fc.PITCH - 1e-6
    assert size_mismatches(sizes, *drawn_devices(ota.layout, "ota_fc2")) == []
