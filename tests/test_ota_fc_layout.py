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


def drawn_devices(layout):
    """Gates (width, length in um) of each named transistor and capm area of each named capacitor."""
    top = layout.top_cell()
    assert top.name == "ota_fc"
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
    with pytest.raises(NetlistError, match=rf"XMB1, XMB2, XMB6, XMB8 share one row .*{name} 5\.0/8\.0"):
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
