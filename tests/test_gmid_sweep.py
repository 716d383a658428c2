import json
import os

import numpy as np
import pytest

from roctane.cli import main
from roctane.gmid import grid, sweep
from roctane.gmid.grid import LutError
from roctane.gmid.raw import read_raw
from roctane.gmid.sweep import Device, Session
from roctane.gmid.table import Table
from roctane.spice import figures, run_deck
from tests.cases.gmid import formula

NFET = Device("nfet_01v8", 1.0, 0.15, 1)
PFET = Device("pfet_01v8_lvt", 2.0, 0.35, 2)


# GRID

def test_axes_of_the_plan():
    axes = grid.axes()
    assert axes["vgs"].size == 73 and axes["vgs"][1] == 0.025 and axes["vgs"][-1] == 1.8
    assert axes["vds"].size == 37 and axes["vds"][1] == 0.05 and axes["vds"][-1] == 1.8
    assert list(axes["vsb"]) == [0.0, 0.2, 0.4, 0.6]
    assert grid.noise_axes()["vgs"][1] == 0.05


@pytest.mark.parametrize("process,temp,name", [("tt", 27, "tt_27"), ("ss", -40, "ss_m40"), ("fs", 125.0, "fs_125")])
def test_corner_labels(process, temp, name):
    assert grid.corner_label(process, temp) == name


def test_unknown_kind_and_corner_fail():
    with pytest.raises(LutError, match="unknown device kind 'nokit'"):
        grid.check_kind("nokit")
    with pytest.raises(LutError, match="no table corner ff at 27 C"):
        grid.check_corner("ff", 27)
    with pytest.raises(LutError, match="temperature 'hot' is not a number"):
        grid.check_corner("ff", "hot")


def test_definition_is_a_kind_of_its_own():
    assert grid.definition("nfet_01v8") != grid.definition("pfet_01v8")
    assert "widths (2.0, 4.0, 8.0) lengths (0.35," in grid.definition("pfet_01v8_lvt")


# RAW FILES

def raw_plot(name, variables, rows, flags="real"):
    header = [f"Title: test", "Date: today", f"Plotname: {name}", f"Flags: {flags}",
              f"No. Variables: {len(variables)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{variable}\tvoltage" for index, variable in enumerate(variables)]
    data = np.array(rows, dtype="<f8" if flags == "real" else "<c16")
    return ("\n".join(header) + "\nBinary:\n").encode() + data.tobytes()


def test_raw_file_of_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_plot("DC transfer characteristic", ["v(v-sweep)", "@M.X1[gm]"], [[0, 1e-3], [0.5, 2e-3]])
                     + raw_plot("Noise Spectral Density Curves", ["frequency", "onoise"], [[1, 3e-9]]))
    first, second = read_raw(path)
    assert first["plotname"] == "DC transfer characteristic"
    assert list(first["vectors"]["@m.x1[gm]"]) == [1e-3, 2e-3]
    assert second["vectors"]["onoise"][0] == 3e-9


def test_raw_file_of_complex_values(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_bytes(raw_plot("AC Analysis", ["frequency", "v(out)"], [[1, 2 + 3j]], flags="complex"))
    assert read_raw(path)[0]["vectors"]["v(out)"][0] == 2 + 3j


def test_raw_file_cut_short_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_plot("DC transfer characteristic", ["a", "b"], [[0, 1], [2, 3]])[:-8])
    with pytest.raises(LutError, match="'DC transfer characteristic' is cut short"):
        read_raw(path)


def test_raw_file_with_a_garbled_header_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(raw_plot("DC", ["a"], [[1]]).replace(b"No. Points: 1", b"No. Points: one"))
    with pytest.raises(LutError, match="garbled plot header"):
        read_raw(path)
    path.write_bytes(b"Title: nothing\n")
    with pytest.raises(LutError, match="without binary data"):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(LutError, match="ngspice wrote no"):
        read_raw(tmp_path / "dc.raw")


# DECKS

def test_device_lines_of_both_polarities():
    assert NFET.line() == "x1 dn g 0 b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1"
    assert PFET.line(fingers=3) == "x2 dpm gp 0 bp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=3"
    assert PFET.model == "m.x2.msky130_fd_pr__pfet_01v8_lvt"


def test_a_pfet_sees_the_bias_as_magnitudes():
    lines = sweep.bias_lines({"p"})
    # gate and drain below the source, bulk above it
    assert {"egp gp 0 g 0 -1", "edp dp 0 d 0 -1", "ebp bp 0 b 0 -1", "vsb 0 b dc 0"} <= set(lines)
    assert "hp out 0 vmp 1" in lines and not any(line.startswith("vmn") for line in lines)


def test_deck_of_both_polarities_senses_both_drains():
    lines = sweep.bias_lines({"n", "p"})
    assert "hn out mid vmn 1" in lines and "hp mid 0 vmp 1" in lines


def test_deck_runs_noise_before_the_save_list_and_changes_temperature():
    session = Session((NFET, PFET), "ss", (125.0, -40.0), ((125.0, 0.2, 0.9), (-40.0, 0.0, None)),
                      ((125.0, 0.0, 0.5, 0.7),))
    deck = sweep.deck(session, "test").splitlines()
    assert deck[0] == "* test" and deck[1].endswith(" ss") and deck[2] == ".temp 125"
    first_save = deck.index("save v(g) v(d)")
    assert deck.index("noise v(out) vgs lin 2 1 1e+06 1") < first_save
    assert deck.index("option temp=-40") > deck.index("dc vgs 0 1.8 0.025")
    assert "dc vds 0 1.8 0.05 vgs 0 1.8 0.025" in deck
    assert sum(line.startswith("save @m.x") for line in deck) == 2


def test_quantities_from_bsim4_names():
    raw = {"id": 1.0, "gm": 2.0, "gds": 3.0, "gmbs": 4.0, "vth": 0.5, "vdsat": 0.1, "cgg": 10.0, "cgs": -6.0,
           "cgd": -1.0, "cdd": 2.0, "cgso": 0.5, "cgdo": 0.25, "cgbo": 0.125, "capbd": 3.0}
    values = sweep.quantities(raw)
    assert values["gmb"] == 4.0
    assert values["cgg"] == 10.875 and values["cgs"] == 6.5 and values["cgd"] == 1.25 and values["cdd"] == 5.25


def test_sweep_text_of_an_axis():
    assert sweep.sweep_text(grid.axes()["vds"]) == "0 1.8 0.05"


# RUNS IN NGSPICE

@pytest.fixture(scope="module")
def hot_then_cold(tmp_path_factory):
    session = Session((NFET, PFET), "ss", (125.0, -40.0), ((125.0, 0.2, 0.9), (-40.0, 0.2, None)),
                      ((125.0, 0.0, 0.5, 0.7), (-40.0, 0.0, 0.5, 0.7)))
    return sweep.run(session, tmp_path_factory.mktemp("hot_then_cold"), "hot then cold")


@pytest.fixture(scope="module")
def cold(tmp_path_factory):
    session = Session((PFET, NFET), "ss", (-40.0,), ((-40.0, 0.2, None),), ((-40.0, 0.0, 0.5, 0.7),))
    return sweep.run(session, tmp_path_factory.mktemp("cold"), "cold")


def test_temperature_changed_inside_a_session(hot_then_cold, cold):
    lines, points, _ = hot_then_cold
    cold_lines, cold_points, _ = cold
    # VDS = 0 left out, where BSIM4 picks its way by picovolts that depend on the deck (slices.AT_ZERO_VDS)
    for device in (NFET, PFET):
        for name in grid.QUANTITIES:
            assert np.allclose(lines[1][device, name][:, 1:], cold_lines[0][device, name][:, 1:], rtol=1e-9, atol=0)
        assert points[1][device, "noise_thermal"] == pytest.approx(cold_points[0][device, "noise_thermal"], rel=1e-9)


def test_lines_are_shaped_by_the_grid(hot_then_cold):
    lines, points, _ = hot_then_cold
    assert lines[0][NFET, "gm"].shape == (73,)
    assert lines[1][PFET, "cgd"].shape == (73, 37)
    assert len(points) == 2


def test_pfet_magnitudes_match_a_deck_of_its_own(hot_then_cold, tmp_path):
    # the pfet with its source at 1.8 V: VSG 0.9, VSD 0.9 and the bulk 0.2 V above the source, at -40 C
    deck = ("* pfet alone\n" + "\n".join(sweep.corner_header("ss", -40, 1.8).splitlines())
            + "\nvs s 0 1.8\nvg g 0 0.9\nvd d 0 0.9\nvb b 0 2.0\n" + "x2 d g s b sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1\n"
            + ".control\nset numdgt=12\nop\n"
            + "".join(f"let alone_{name} = @{PFET.model}[{name}]\nprint alone_{name}\n" for name in ("id", "gm", "gds"))
            + ".endc\n.end\n")
    found = figures(run_deck(deck, tmp_path))
    lines = hot_then_cold[0]
    for name in ("id", "gm", "gds"):
        assert lines[1][PFET, name][36, 18] == pytest.approx(found[f"alone_{name}"][0], rel=1e-6)
        assert lines[1][PFET, name][36, 18] > 0


def test_noise_of_every_device(hot_then_cold):
    points = hot_then_cold[1]
    for device, exponent in ((NFET, 0.84), (PFET, 0.88)):  # the kit's ef of each kind
        assert points[0][device, "flicker_exponent"] == pytest.approx(exponent, rel=1e-6)
        assert points[0][device, "noise_thermal"] > 0 and points[0][device, "noise_flicker"] > 0
    # hotter means more thermal noise at the same bias
    assert points[0][NFET, "noise_thermal"] > points[1][NFET, "noise_thermal"]


@pytest.fixture
def small_grid(monkeypatch):
    monkeypatch.setattr(grid, "KINDS", {"nfet_01v8": ((1.0, 2.0), (0.15, 1.0)),
                                        "pfet_01v8_lvt": ((2.0,), (0.35,))})
    monkeypatch.setattr(grid, "CORNERS", (("tt", 27), ("ss", -40)))
    monkeypatch.setattr(grid, "VGS", (0.0, 1.8, 0.3))
    monkeypatch.setattr(grid, "VDS", (0.0, 1.8, 0.6))
    monkeypatch.setattr(grid, "NOISE_VGS", (0.0, 1.8, 0.9))
    monkeypatch.setattr(grid, "NOISE_VDS", (0.9,))


def test_table_of_a_kind_is_ordered_by_width_and_length(small_grid, tmp_path):
    arrays, _ = sweep.sweep_table("nfet_01v8", "tt", 27, tmp_path)
    assert arrays["id"].shape == (2, 2, 4, 7, 4) and arrays["id"].dtype == np.float32
    assert arrays["noise_thermal"].shape == (2, 2, 1, 3, 1)
    strong = arrays["id"][:, :, 0, 4, 2]  # VGS 1.2 V, VDS 1.2 V
    assert strong[1, 0] > 1.5 * strong[0, 0] and strong[1, 1] > 1.5 * strong[0, 1]
    assert strong[0, 0] > 2 * strong[0, 1]
    # more bulk bias, less current
    assert arrays["id"][1, 1, 2, 4, 2] < arrays["id"][1, 1, 0, 4, 2]
    assert not (tmp_path / "dc.raw").exists() and (tmp_path / "run.out").exists()


# STAMP AND REUSE

@pytest.fixture
def kit(tmp_path, monkeypatch):
    folder = tmp_path / "kit"
    (folder / "corners").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text("* models\n")
    (folder / "corners" / "tt.spice").write_text("* tt\n")
    monkeypatch.setattr(sweep, "kit_folder", lambda: folder)
    return folder


@pytest.fixture
def fake_sweep(monkeypatch):
    """sweep_table without ngspice: the made-up device on the small grid, each call counted."""
    calls = []

    def fake(kind, process, temp, folder):
        calls.append((kind, process, temp))
        axes = sweep.table_axes(kind)
        return formula.arrays(axes), 0.0
    monkeypatch.setattr(sweep, "sweep_table", fake)
    return calls


def test_stamp_follows_grid_code_and_kit(small_grid, kit, monkeypatch):
    first = sweep.stamp("nfet_01v8")
    assert sweep.stamp("nfet_01v8") == first
    assert sweep.stamp("pfet_01v8_lvt")["grid"] != first["grid"]
    status = (kit / "corners" / "tt.spice").stat()
    os.utime(kit / "corners" / "tt.spice", ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    assert sweep.stamp("nfet_01v8")["kit"] != first["kit"]
    monkeypatch.setattr(grid, "VDS", (0.0, 1.8, 0.3))
    assert sweep.stamp("nfet_01v8")["grid"] != first["grid"]
    monkeypatch.setattr(sweep, "SOURCES", ("grid.py", "raw.py"))
    assert sweep.stamp("nfet_01v8")["code"] != first["code"]


def test_second_build_sweeps_nothing(small_grid, kit, fake_sweep, tmp_path):
    out = tmp_path / "luts"
    messages = []
    written = sweep.build(out, jobs=2, log=messages.append)
    assert len(written) == 4 and len(fake_sweep) == 4
    assert Table.load(out, "pfet_01v8_lvt", "ss", -40).widths.tolist() == [2.0]
    again = sweep.build(out, jobs=2, log=messages.append)
    assert again == [] and len(fake_sweep) == 4
    assert messages[-1] == f"every table in {out} matches its stamp (grid, sweep code, kit), so nothing was swept"


def test_build_sweeps_a_missing_garbled_or_stale_file_again(small_grid, kit, fake_sweep, tmp_path):
    out = tmp_path / "luts"
    sweep.build(out, jobs=1, log=lambda line: None)
    (out / "nfet_01v8_tt_27.npz").unlink()
    (out / "nfet_01v8_ss_m40.npz").write_bytes(b"garbled")
    fake_sweep.clear()
    sweep.build(out, jobs=1, log=lambda line: None)
    assert sorted(fake_sweep) == [("nfet_01v8", "ss", -40), ("nfet_01v8", "tt", 27)]
    fake_sweep.clear()
    (kit / "sky130.lib.spice").write_text("* other models\n")
    sweep.build(out, jobs=1, log=lambda line: None)
    assert len(fake_sweep) == 4


def test_stamp_of_a_file(small_grid, kit, tmp_path):
    path = formula.write(tmp_path)
    assert sweep.stamp_of(path) == sweep.stamp("nfet_01v8")
    path.write_bytes(b"garbled")
    assert sweep.stamp_of(path) is None
    assert sweep.stamp_of(tmp_path / "missing.npz") is None


def test_table_file_is_written_whole(small_grid, kit, tmp_path):
    path = formula.write(tmp_path)
    assert not list(tmp_path.glob("*.partial"))
    with np.load(path) as content:
        assert json.loads(str(content["stamp"])) == sweep.stamp("nfet_01v8")
        assert str(content["kind"]) == "nfet_01v8" and float(content["temp"]) == 27.0


def test_lut_command_says_when_it_sweeps_nothing(small_grid, kit, fake_sweep, tmp_path, capsys):
    out = tmp_path / "luts"
    assert main(["lut", "--out", str(out), "--jobs", "2"]) == 0
    assert "sweeping 4 of 4 tables with 2 ngspice sessions at a time" in capsys.readouterr().out
    assert main(["lut", "--out", str(out)]) == 0
    assert "so nothing was swept" in capsys.readouterr().out


def test_lut_command_refuses_no_jobs(tmp_path, capsys):
    assert main(["lut", "--out", str(tmp_path), "--jobs", "0"]) == 2
    assert "--jobs must be at least 1" in capsys.readouterr().err


def test_lut_command_with_a_faulty_slice_list(small_grid, kit, fake_sweep, tmp_path, capsys):
    listed = tmp_path / "slices.toml"
    listed.write_text('[[slice]]\nkind = "nokit"\n')
    assert main(["lut", "--out", str(tmp_path / "luts"), "--slices", str(listed)]) == 2
    assert "slice 1: missing process" in capsys.readouterr().err
