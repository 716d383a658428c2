import math
from pathlib import Path

import pytest

from layout.netlist import read_sizes
from roctane.gmid import apply, opcheck, size
from roctane.gmid.ota import KIND, Plan, Size, SizingError
from conftest import LVS_FORM, xschem_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/gmid_size"


def a_plan():
    sizes = {role: Size(kind, 2.0, 3, 4.0) for role, kind in KIND.items()}
    sizes["pair"] = Size("pfet_01v8_lvt", 4.0, 10, 1.0)
    sizes["ncas"] = Size("nfet_01v8", 4.0, 7, 0.5)
    return Plan(sizes, 5e-6)


def test_sizes_written_and_read_back(tmp_path):
    schematic = tmp_path / "ota_fc.sch"
    schematic.write_text((ROOT / "xschem/ota_fc.sch").read_text())
    apply.apply(schematic, a_plan())
    netlist = xschem_netlist(tmp_path, "ota_fc.spice", schematic, LVS_FORM)
    found = apply.plan_of_netlist(read_sizes(netlist, "ota_fc"), 5e-6)
    assert found.sizes == a_plan().sizes


def test_drawing_is_left_as_it_is(tmp_path):
    original = (ROOT / "xschem/ota_fc.sch").read_text()
    written = apply.write_sizes(original, a_plan(), "ota_fc.sch")
    changed = [(a, b) for a, b in zip(original.splitlines(), written.splitlines()) if a != b]
    assert len(original.splitlines()) == len(written.splitlines())
    assert all(a.split("=")[0] == b.split("=")[0] and a.split("=")[0] in ("W", "L", "nf") for a, b in changed)


def test_missing_instance_fails():
    text = (ROOT / "xschem/ota_fc.sch").read_text().replace("name=MB7\n", "name=MB77\n")
    with pytest.raises(SizingError, match="has no instance MB7"):
        apply.write_sizes(text, a_plan(), "ota_fc.sch")


def test_wrong_kind_fails():
    text = (ROOT / "xschem/ota_fc.sch").read_text()
    start = text.index("name=MB7\n")
    symbol = text.rindex("C {sky130_fd_pr/pfet_01v8.sym}", 0, start)
    text = text[:symbol] + "C {sky130_fd_pr/nfet_01v8.sym}" + text[symbol + len("C {sky130_fd_pr/pfet_01v8.sym}"):]
    with pytest.raises(SizingError, match="MB7 is drawn as nfet_01v8"):
        apply.write_sizes(text, a_plan(), "ota_fc.sch")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SizingError, match="schematic not found"):
        apply.apply(tmp_path / "none.sch", a_plan())


def test_sizes_file_round_trip(tmp_path):
    path = tmp_path / "ota_fc.toml"
    path.write_text(size.sizes_text("roctane size test", "ota_fc", a_plan()))
    cell, plan = size.read_sizes(path)
    assert cell == "ota_fc" and plan.sizes == a_plan().sizes


@pytest.mark.parametrize("case, message", [("sizes_no_b5.toml", r"has no \[b5\]"),
                                           ("sizes_garbled_nf.toml", r"\[pair\] is garbled"),
                                           ("sizes_other_cell.toml", "is none of")])
def test_bad_sizes_file_fails(case, message):
    with pytest.raises(SizingError, match=message):
        size.read_sizes(CASES / case)


def test_netlist_with_unequal_pair_fails(tmp_path):
    schematic = tmp_path / "ota_fc.sch"
    text = (ROOT / "xschem/ota_fc.sch").read_text()
    start = text.index("name=MINB\n")
    line = text.index("\nnf=", start) + 1
    end = text.index("\n", line)
    text = text[:line] + f"nf={int(text[line + 3:end]) + 2}" + text[end:]
    schematic.write_text(text)
    netlist = xschem_netlist(tmp_path, "ota_fc.spice", schematic, LVS_FORM)
    with pytest.raises(SizingError, match="XMINA, XMINB differ"):
        apply.plan_of_netlist(read_sizes(netlist, "ota_fc"), 5e-6)


# OPERATING-POINT COMPARISON

def op(current, gm, vgs):
    return {"id": current, "gm": gm, "vgs": vgs}


@pytest.mark.parametrize("predicted, simulated, met", [
    (op(10.49e-6, 100e-6, 0.5), op(10e-6, 100e-6, 0.5), True),
    (op(10.51e-6, 100e-6, 0.5), op(10e-6, 100e-6, 0.5), False),
    (op(9.51e-6, 100e-6, 0.5), op(10e-6, 100e-6, 0.5), True),
    (op(9.49e-6, 100e-6, 0.5), op(10e-6, 100e-6, 0.5), False),
    (op(10e-6, 104.9e-6, 0.5), op(10e-6, 100e-6, 0.5), True),
    (op(10e-6, 105.1e-6, 0.5), op(10e-6, 100e-6, 0.5), False),
    (op(10e-6, 100e-6, 0.5099), op(10e-6, 100e-6, 0.5), True),
    (op(10e-6, 100e-6, 0.5101), op(10e-6, 100e-6, 0.5), False),
    (op(10e-6, 100e-6, 0.4901), op(10e-6, 100e-6, 0.5), True),
    (op(10e-6, 100e-6, 0.4899), op(10e-6, 100e-6, 0.5), False),
])
def test_operating_point_tolerances(predicted, simulated, met):
    [row] = opcheck.compare({"XM1": predicted}, {"XM1": simulated})
    assert row.met == met


def test_missing_simulated_device_fails():
    with pytest.raises(opcheck.CheckError, match="no simulated operating point for XM2"):
        opcheck.compare({"XM2": op(1e-6, 1e-5, 0.5)}, {"XM1": op(1e-6, 1e-5, 0.5)})


def test_device_off_in_the_simulation_fails():
    with pytest.raises(opcheck.CheckError, match="carries no current"):
        opcheck.compare({"XM1": op(1e-6, 1e-5, 0.5)}, {"XM1": op(0.0, 0.0, 0.5)})


def test_deck_without_the_cell_fails():
    with pytest.raises(opcheck.CheckError, match="no instance or no .subckt of ota_fc2"):
        opcheck.dut_nets("title\nxdut a b ota_fc\n.subckt ota_fc a b\n.ends\n", "ota_fc2")


# COMMANDS

def test_apply_without_sizes_fails(tmp_path, capsys):
    from roctane.cli import main

    assert main(["apply", str(ROOT / "design/sdm2/target.toml"), "--work", str(tmp_path)]) == 2
    assert "sizes not found" in capsys.readouterr().err


def test_size_of_a_missing_record_fails(tmp_path, capsys):
    from roctane.cli import main

    target = tmp_path / "target.toml"
    target.write_text((ROOT / "design/sdm2/target.toml").read_text())
    assert main(["size", str(target), "--from-record", "--work", str(tmp_path / "work")]) == 2
    assert "block record not found" in capsys.readouterr().err


def test_size_with_missing_tables_fails(tmp_path, capsys):
    from roctane.cli import main

    folder = tmp_path / "design" / "sdm2"
    folder.mkdir(parents=True)
    for name in ("target.toml", "blocks.toml"):
        (folder / name).write_text((ROOT / "design/sdm2" / name).read_text())
    assert main(["size", str(folder / "target.toml"), "--from-record", "--luts", str(tmp_path / "none"),
                 "--work", str(tmp_path / "work")]) == 2
    assert "is missing (roctane lut writes it)" in capsys.readouterr().err
