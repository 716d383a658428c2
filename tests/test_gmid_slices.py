import shutil
import time
from pathlib import Path

import numpy as np
import pytest

from roctane.gmid import grid, slices
from roctane.gmid.grid import NOISE, QUANTITIES, LutError
from roctane.gmid.slices import AT_ZERO_VDS, FLOOR, RELATIVE, Slice
from roctane.gmid.table import Table
from tests.cases.gmid import formula

ROOT = Path(__file__).resolve().parents[1]
SLICES = ROOT / "design/luts/slices.toml"
CASES = Path(__file__).resolve().parent / "cases/gmid"
SPOT = Slice("pfet_01v8_lvt", "tt", 27.0, 4.0, 1.0, 0.0, 0.6)


# THE COMMITTED SLICES AGAINST NGSPICE

def test_committed_slices_match_a_new_sweep(tmp_path):
    lines = slices.read_all(SLICES)
    started = time.monotonic()
    swept = slices.resweep(list(lines), tmp_path)
    faults = [fault for item in lines for fault in slices.differences(item, lines[item], swept[item])]
    print(f"{len(lines)} slices swept again in {time.monotonic() - started:.1f} s")
    assert not faults, "\n".join(faults)


def test_the_spot_check_slice_is_committed():
    assert SPOT in slices.read_all(SLICES)


# TOLERANCE

def line_of(value, vgs=None):
    vgs = grid.axes()["vgs"] if vgs is None else vgs
    line = {name: np.full(vgs.size, value) for name in QUANTITIES}
    line["vgs"] = vgs
    return line


@pytest.mark.parametrize("factor,faults", [(1 + 0.99 * RELATIVE, 0), (1 - 0.99 * RELATIVE, 0),
                                           (1 + 1.01 * RELATIVE, 1), (1 - 1.01 * RELATIVE, 1)])
def test_difference_just_inside_and_past_the_tolerance(factor, faults):
    new = line_of(1e-5)
    old = {name: values.copy() for name, values in new.items()}
    old["gm"][40] *= factor
    found = slices.differences(SPOT, old, new)
    assert len(found) == faults
    if faults:
        assert "gm at VGS 1 V" in found[0]


def test_floor_near_zero_follows_the_largest_value_of_the_line():
    new = line_of(1e-5)
    new["cgs"][3] = 0.0
    old = {name: values.copy() for name, values in new.items()}
    old["cgs"][3] = 0.99 * FLOOR * 1e-5
    assert not slices.differences(SPOT, old, new)
    old["cgs"][3] = 1.01 * FLOOR * 1e-5
    assert slices.differences(SPOT, old, new)


def test_mode_of_bsim4_at_zero_drain_voltage():
    item = Slice("pfet_01v8_lvt", "tt", 27.0, 4.0, 1.0, 0.0, 0.0)
    relative = AT_ZERO_VDS["cdd"][0]
    new = line_of(1e-15)
    old = {name: values.copy() for name, values in new.items()}
    old["cdd"] = old["cdd"] * (1 + 0.99 * relative)
    assert not slices.differences(item, old, new)
    old["cdd"] = new["cdd"] * (1 + 1.01 * relative)
    assert slices.differences(item, old, new)
    # the same step away from VDS = 0 is a fault
    assert slices.differences(SPOT, old, new)


def test_dust_of_current_at_zero_drain_voltage():
    item = Slice("pfet_01v8_lvt", "tt", 27.0, 4.0, 1.0, 0.0, 0.0)
    new = line_of(0.0)
    old = {name: values.copy() for name, values in new.items()}
    old["id"][5] = 0.99 * AT_ZERO_VDS["id"][1]
    assert not slices.differences(item, old, new)
    old["id"][5] = 1.01 * AT_ZERO_VDS["id"][1]
    assert slices.differences(item, old, new)


def test_noise_is_compared_where_the_slice_has_it():
    item = Slice("nfet_01v8", "tt", 27.0, 1.0, 0.15, 0.0, 0.9)
    assert item.has_noise and not SPOT.has_noise
    new = line_of(1e-5)
    noise_vgs = grid.noise_axes()["vgs"]
    new.update({name: np.full(noise_vgs.size, 1e-22) for name in NOISE}, noise_vgs=noise_vgs)
    old = {name: values.copy() for name, values in new.items()}
    old["noise_flicker"][10] *= 1.01
    assert "noise_flicker at VGS 0.5 V" in slices.differences(item, old, new)[0]


def test_a_line_of_another_length_fails():
    new = line_of(1e-5)
    old = {name: values[:-1] for name, values in new.items()}
    assert "73" in slices.differences(SPOT, old, new)[0]


# THE LIST

@pytest.mark.parametrize("case,words", [
    ("slices_off_grid.toml", "vds 0.62 is off the grid of pfet_01v8_lvt"),
    ("slices_garbled.toml", "is not TOML"),
    ("slices_unknown_key.toml", "unknown vgs"),
    ("slices_nokit.toml", "unknown device kind 'nokit'"),
    ("slices_short_lvt.toml", "l 0.15 is off the grid of pfet_01v8_lvt"),
    ("slices_twice.toml", "slice 2: nfet_01v8 ff 125 C wf 1 l 0.15 vsb 0.2 vds 0.9 is listed twice"),
    ("slices_wrong_corner.toml", "no table corner tt at 125 C"),
    ("no_such_list.toml", "slice list .* is missing"),
])
def test_faulty_list_fails_naming_it(case, words):
    with pytest.raises(LutError, match=words):
        slices.read_list(CASES / case)


def test_list_without_slices_fails(tmp_path):
    path = tmp_path / "slices.toml"
    path.write_text("# nothing listed\n")
    with pytest.raises(LutError, match="lists no"):
        slices.read_list(path)


def test_list_missing_a_key_fails(tmp_path):
    path = tmp_path / "slices.toml"
    path.write_text('[[slice]]\nkind = "nfet_01v8"\nprocess = "tt"\ntemp = 27\nwf = 1\nl = 1\nvds = 0.5\n')
    with pytest.raises(LutError, match="slice 1: missing vsb"):
        slices.read_list(path)


def test_list_with_a_word_for_a_number_fails(tmp_path):
    path = tmp_path / "slices.toml"
    path.write_text('[[slice]]\nkind = "nfet_01v8"\nprocess = "tt"\ntemp = 27\nwf = "1"\nl = 1\nvsb = 0\nvds = 0.5\n')
    with pytest.raises(LutError, match="wf '1' is not a number"):
        slices.read_list(path)


# THE FILES

@pytest.fixture
def committed(tmp_path):
    """A copy of the committed list and its files."""
    for path in SLICES.parent.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path / "slices.toml", tmp_path / "pfet_01v8_lvt_tt_27.csv"


def edit_row(path, row, change):
    lines = path.read_text().splitlines()
    index = [i for i, line in enumerate(lines) if not line.startswith("#")][row]
    lines[index] = change(lines[index])
    path.write_text("\n".join(lines) + "\n")


def test_missing_slice_file_fails(committed):
    listed, csv = committed
    csv.unlink()
    with pytest.raises(LutError, match="pfet_01v8_lvt_tt_27.csv is missing"):
        slices.read_all(listed)


def test_slice_file_without_its_first_line_fails(committed):
    listed, csv = committed
    csv.write_text("\n".join(csv.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(LutError, match="garbled: its first line"):
        slices.read_all(listed)


def test_slice_file_with_a_word_for_a_number_fails(committed):
    listed, csv = committed
    edit_row(csv, 30, lambda line: ",".join(field if index != 6 else "abc"
                                            for index, field in enumerate(line.split(","))))
    with pytest.raises(LutError, match="line 33 is garbled: a field is not a number"):
        slices.read_all(listed)


def test_slice_file_with_a_short_row_fails(committed):
    listed, csv = committed
    edit_row(csv, 12, lambda line: ",".join(line.split(",")[:-2]))
    with pytest.raises(LutError, match="line 15 is garbled: 16 fields"):
        slices.read_all(listed)


def test_slice_file_with_a_point_off_the_grid_fails(committed):
    listed, csv = committed
    edit_row(csv, 21, lambda line: line.replace(",0.5,", ",0.51,", 1))
    with pytest.raises(LutError, match="line 24: vgs 0.51 is off the grid"):
        slices.read_all(listed)


def test_slice_file_with_a_missing_row_fails(committed):
    listed, csv = committed
    lines = csv.read_text().splitlines()
    csv.write_text("\n".join(lines[:10] + lines[11:]) + "\n")
    with pytest.raises(LutError, match="does not run over the whole VGS axis"):
        slices.read_all(listed)


def test_slice_file_with_noise_off_the_noise_grid_fails(committed):
    listed, csv = committed
    edit_row(csv, 5, lambda line: line[:-3] + ",1e-22,1e-18,0.9")
    with pytest.raises(LutError, match="line 8: noise at a point off the noise grid"):
        slices.read_all(listed)


def test_slice_file_lacking_a_listed_slice_fails(committed):
    listed, csv = committed
    listed.write_text(listed.read_text().replace("vds = 0.6\n", "vds = 1.5\n", 1))
    with pytest.raises(LutError, match="lacks pfet_01v8_lvt tt 27 C wf 4 l 1 vsb 0 vds 1.5"):
        slices.read_all(listed)


def test_slice_file_holding_a_slice_not_listed_fails(committed):
    listed, csv = committed
    text = csv.read_text()
    rows = [line for line in text.splitlines()[3:] if line.startswith("4,1,0,0.6,")]
    csv.write_text(text + "\n".join(row.replace("4,1,0,0.6,", "2,1,0,0.6,", 1) for row in rows) + "\n")
    with pytest.raises(LutError, match="holds pfet_01v8_lvt tt 27 C wf 2 l 1 vsb 0 vds 0.6, which .* does not list"):
        slices.read_all(listed)


def test_load_of_a_slice_not_listed_fails(committed):
    listed, _ = committed
    with pytest.raises(LutError, match="lists no slice pfet_01v8_lvt tt 27 C wf 4 l 2"):
        slices.load(listed, "pfet_01v8_lvt", "tt", 27, 4, 2, 0, 0.6)


def test_table_of_a_slice_answers_on_its_line_alone(committed):
    listed, _ = committed
    table = slices.load(listed, "pfet_01v8_lvt", "tt", 27, 4, 1, 0, 0.6)
    assert table.vgs.size == grid.axes()["vgs"].size
    assert table.point(4, 1, 0.9, 0.6)["sid_thermal"] is None
    with pytest.raises(LutError, match="vds 0.65 V is out of the table's vds axis"):
        table.at("gm", 4, 1, 0.9, 0.65)
    with pytest.raises(LutError, match="wf 2 um is not a swept value"):
        table.at("gm", 2, 1, 0.9, 0.6)


# WRITING FROM A TABLE

@pytest.fixture
def small_grid(monkeypatch):
    """The product grid shrunk to the made-up device's, for one kind."""
    axes = formula.AXES
    monkeypatch.setattr(grid, "KINDS", {"nfet_01v8": (tuple(axes["widths"]), tuple(axes["lengths"]))})
    monkeypatch.setattr(grid, "VGS", (0.0, 1.8, 0.1))
    monkeypatch.setattr(grid, "VDS", (0.0, 1.8, 0.3))
    monkeypatch.setattr(grid, "VSB", tuple(axes["vsb"]))
    monkeypatch.setattr(grid, "NOISE_VGS", (0.0, 1.8, 0.2))
    monkeypatch.setattr(grid, "NOISE_VDS", tuple(axes["noise_vds"]))
    monkeypatch.setattr(grid, "NOISE_VSB", tuple(axes["noise_vsb"]))


def test_written_slices_read_back_as_the_table(tmp_path, small_grid):
    tables, folder = tmp_path / "tables", tmp_path / "luts"
    tables.mkdir()
    folder.mkdir()
    formula.write(tables, process="ss", temp=-40)
    listed = folder / "slices.toml"
    listed.write_text('[[slice]]\nkind = "nfet_01v8"\nprocess = "ss"\ntemp = -40\nwf = 2\nl = 0.5\nvsb = 0\nvds = 0.9\n'
                      '[[slice]]\nkind = "nfet_01v8"\nprocess = "ss"\ntemp = -40\nwf = 1\nl = 1\nvsb = 0.4\nvds = 1.5\n')
    stale = folder / "pfet_01v8_tt_27.csv"
    stale.write_text(slices.MARK + " an older list\n")
    kept = folder / "notes.csv"
    kept.write_text("ours\n")
    written = slices.write(listed, tables, log=lambda line: None)
    assert written == [folder / "nfet_01v8_ss_m40.csv"]
    assert not stale.exists() and kept.exists()
    assert written[0].read_text().startswith(f"{slices.MARK} {listed} from ")

    table = Table.load(tables, "nfet_01v8", "ss", -40)
    lines = slices.read_all(listed)
    first, second = lines
    assert first.has_noise and not second.has_noise
    assert np.array_equal(lines[first]["gm"].astype(np.float32), table.data["gm"][1, 0, 0, :, 3])
    assert np.array_equal(lines[first]["noise_thermal"], table.data["noise_thermal"][1, 0, 0, :, 1])
    assert np.array_equal(lines[second]["cdd"].astype(np.float32), table.data["cdd"][0, 1, 2, :, 5])
    assert lines[second]["noise_thermal"].size == 0


def test_writing_needs_the_full_table(tmp_path, small_grid):
    listed = tmp_path / "slices.toml"
    listed.write_text('[[slice]]\nkind = "nfet_01v8"\nprocess = "tt"\ntemp = 27\nwf = 2\nl = 0.5\nvsb = 0\nvds = 0.9\n')
    with pytest.raises(LutError, match="nfet_01v8_tt_27.npz is missing"):
        slices.write(listed, tmp_path / "tables", log=lambda line: None)


# SESSIONS

def test_one_session_a_process_corner():
    items = [Slice("nfet_01v8", "ss", -40.0, 1.0, 0.15, 0.0, 0.9), Slice("pfet_01v8", "ss", 125.0, 2.0, 1.0, 0.2, 0.6),
             Slice("nfet_01v8", "ss", 125.0, 1.0, 0.15, 0.2, 0.6), Slice("nfet_01v8", "tt", 27.0, 4.0, 1.0, 0.0, 0.5)]
    found = slices.sessions(items)
    assert list(found) == ["ss", "tt"]
    session, devices = found["ss"]
    assert session.temps == (-40.0, 125.0)
    assert len(session.devices) == 2 and set(devices) == {("nfet_01v8", 1.0, 0.15), ("pfet_01v8", 2.0, 1.0)}
    assert session.dc == ((-40.0, 0.0, 0.9), (125.0, 0.2, 0.6))
    assert len(session.noise) == grid.noise_axes()["vgs"].size
    assert found["tt"][0].noise and found["tt"][0].dc == ((27.0, 0.0, 0.5),)
