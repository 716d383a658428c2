import math
from pathlib import Path

import numpy as np
import pytest

from roctane.gmid import grid, slices, sweep
from roctane.gmid.spot import LIMIT, POINT, Sizing, SpotCheck, size, spot_check
from roctane.gmid.table import CORNERS, DERIVED, KINDS, LutError, Table
from tests.cases.gmid import formula

ROOT = Path(__file__).resolve().parents[1]
SLICES = ROOT / "design/luts/slices.toml"
AXES = formula.AXES
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "noise_thermal", "noise_flicker")


@pytest.fixture
def folder(tmp_path):
    formula.write(tmp_path)
    return tmp_path


@pytest.fixture
def table(folder):
    return Table.load(folder, "nfet_01v8", "tt", 27)


def indices(table, wf, l, vsb, vgs, vds):
    return (list(table.widths).index(wf), list(table.lengths).index(l), list(table.vsb).index(vsb),
            int(np.argmin(abs(table.vgs - vgs))), int(np.argmin(abs(table.vds - vds))))


# KINDS AND CORNERS

def test_kinds_and_corners_of_the_plan():
    assert KINDS["nfet_01v8_lvt"][0] == (0.42, 1.0, 2.0, 4.0)
    assert KINDS["pfet_01v8_lvt"] == ((2.0, 4.0, 8.0), (0.35, 0.5, 1.0, 2.0, 4.0, 8.0))
    assert len(CORNERS) == 9 and CORNERS[0] == ("tt", 27)
    assert grid.file_name("pfet_01v8_lvt", "ss", -40) == "pfet_01v8_lvt_ss_m40.npz"


# POINTS ON THE GRID AND BETWEEN

@pytest.mark.parametrize("quantity", grid.QUANTITIES)
@pytest.mark.parametrize("where", [(1.0, 0.5, 0.0, 0.0, 0.0), (2.0, 1.0, 0.2, 0.7, 0.9), (2.0, 0.5, 0.4, 1.8, 1.8),
                                   (1.0, 1.0, 0.4, 1.7, 0.3)])
def test_a_point_on_the_grid_returns_its_value(table, quantity, where):
    wf, l, vsb, vgs, vds = where
    stored = float(table.data[quantity][indices(table, wf, l, vsb, vgs, vds)])
    assert table.at(quantity, wf, l, vgs, vds, vsb) == pytest.approx(stored, rel=1e-12, abs=1e-300)


def test_noise_on_its_grid_returns_its_value(table):
    stored = table.data["noise_thermal"][1, 0, 0, 4, 1]
    assert table.at("noise_thermal", 2, 0.5, 0.8, 0.9) == pytest.approx(stored, rel=1e-12)
    assert table.at("sid_flicker", 2, 0.5, 0.8, 0.9) == pytest.approx(table.data["noise_flicker"][1, 0, 0, 4, 1] / 2,
                                                                      rel=1e-12)


@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "cgg"])
def test_between_points_follows_the_formula(table, quantity):
    vgs, vds, vsb = 0.83, 0.75, 0.1
    expected = formula.device(2.0, 1.0, vgs, vds, vsb)[quantity]
    assert table.at(quantity, 2, 1, vgs, vds, vsb) == pytest.approx(expected, rel=0.01)


def test_between_gate_points_in_weak_inversion(table):
    # 0.1 V steps of an exponential; a straight line between them would be 95 % high
    vgs = 0.35
    expected = formula.device(1.0, 1.0, vgs, 0.9, 0.0)["id"]
    assert table.at("id", 1, 1, vgs, 0.9) == pytest.approx(expected, rel=0.01)


def test_between_bulk_points(table):
    # the body effect bends the threshold; the three VSB points are joined by a parabola
    expected = formula.device(2.0, 0.5, 0.6, 0.9, 0.1)["id"]
    assert table.at("id", 2, 0.5, 0.6, 0.9, 0.1) == pytest.approx(expected, rel=0.01)


def test_noise_between_points(table):
    expected = 4 * 1.380649e-23 * 300 * 0.7 * formula.device(1.0, 1.0, 0.9, 0.6, 0.0)["gm"]
    assert table.at("noise_thermal", 1, 1, 0.9, 0.6) == pytest.approx(expected, rel=0.05)


def test_derived_quantities(table):
    at = dict(wf=2, l=1, vgs=0.9, vds=0.9)
    assert table.at("density", **at) == pytest.approx(table.at("id", **at) / 2)
    assert table.at("gm_id", **at) == pytest.approx(table.at("gm", **at) / table.at("id", **at))
    assert table.at("gm_gds", **at) == pytest.approx(table.at("gm", **at) / table.at("gds", **at))
    assert table.at("ft", **at) == pytest.approx(table.at("gm", **at) / (2 * math.pi * table.at("cgg", **at)))


def test_point_holds_every_quantity(table):
    point = table.point(2, 1, 0.8, 0.9)
    assert set(point) == set(grid.QUANTITIES) | set(DERIVED) | {"flicker_exponent"}
    assert point["density"] == pytest.approx(point["id"] / 2)
    assert point["sid_thermal"] == pytest.approx(table.at("noise_thermal", 2, 1, 0.8, 0.9) / 2)
    assert point["sid_flicker"] == pytest.approx(table.at("noise_flicker", 2, 1, 0.8, 0.9) / 2)
    assert point["flicker_exponent"] == pytest.approx(1.0)


def test_point_off_the_noise_grid_has_no_noise(table):
    point = table.point(2, 1, 0.8, 1.5, 0.2)
    assert point["sid_thermal"] is None and point["sid_flicker"] is None
    assert point["gm"] == pytest.approx(table.at("gm", 2, 1, 0.8, 1.5, 0.2))


def test_noise_off_its_grid_fails_naming_the_axis(table):
    with pytest.raises(LutError, match="noise vds 1.5 V is out"):
        table.at("sid_thermal", 2, 1, 0.8, 1.5)
    with pytest.raises(LutError, match="noise vsb 0.2 V is out"):
        table.at("noise_flicker", 2, 1, 0.8, 0.9, 0.2)


def test_unknown_quantity_fails(table):
    with pytest.raises(LutError, match="no quantity 'gmm'"):
        table.at("gmm", 2, 1, 0.8, 0.9)


# AXES

@pytest.mark.parametrize("axis,value", [("vgs", -1e-6), ("vgs", 1.8 + 1e-6), ("vds", -1e-6), ("vds", 1.8 + 1e-6),
                                        ("vsb", -1e-6), ("vsb", 0.4 + 1e-6)])
def test_just_past_an_axis_fails_naming_it(table, axis, value):
    bias = {"vgs": 0.9, "vds": 0.9, "vsb": 0.0, axis: value}
    with pytest.raises(LutError, match=rf"{axis} {value:g} V is out of the table's {axis} axis"):
        table.at("gm", 2, 1, **bias)


@pytest.mark.parametrize("axis,value", [("vgs", 0.0), ("vgs", 1.8), ("vds", 0.0), ("vds", 1.8), ("vsb", 0.4)])
def test_ends_of_an_axis_pass(table, axis, value):
    bias = {"vgs": 0.9, "vds": 0.9, "vsb": 0.0, axis: value}
    assert math.isfinite(table.at("gm", 2, 1, **bias))


@pytest.mark.parametrize("axis,args", [("wf", (1.5, 1)), ("l", (2, 0.75)), ("wf", (4, 1)), ("l", (2, 0.15))])
def test_width_and_length_must_be_swept(table, axis, args):
    with pytest.raises(LutError, match=rf"{axis} {args[0] if axis == 'wf' else args[1]:g} um is not a swept value"):
        table.at("id", *args, 0.9, 0.9)


@pytest.mark.parametrize("value", ["x", None, math.nan])
def test_garbled_bias_fails(table, value):
    with pytest.raises(LutError, match="vgs"):
        table.at("id", 2, 1, value, 0.9)


# FILES

def test_missing_file_fails_naming_it(tmp_path):
    with pytest.raises(LutError, match="pfet_01v8_ss_m40.npz is missing"):
        Table.load(tmp_path, "pfet_01v8", "ss", -40)


def test_garbled_file_fails_naming_it(tmp_path):
    (tmp_path / "nfet_01v8_tt_27.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(LutError, match="nfet_01v8_tt_27.npz is garbled"):
        Table.load(tmp_path, "nfet_01v8", "tt", 27)


def test_file_without_a_quantity_fails(tmp_path):
    data = formula.arrays()
    del data["gds"]
    formula.write(tmp_path, data=data)
    with pytest.raises(LutError, match="garbled.*gds"):
        Table.load(tmp_path, "nfet_01v8", "tt", 27)


def test_file_with_a_misshaped_quantity_fails(tmp_path):
    data = formula.arrays()
    data["cgd"] = data["cgd"][:, :, :, :-1]
    formula.write(tmp_path, data=data)
    with pytest.raises(LutError, match="cgd is shaped"):
        Table.load(tmp_path, "nfet_01v8", "tt", 27)


def test_file_with_a_value_not_finite_fails(tmp_path):
    data = formula.arrays()
    data["vth"][0, 0, 0, 3, 2] = np.nan
    formula.write(tmp_path, data=data)
    with pytest.raises(LutError, match="vth holds values that are not finite"):
        Table.load(tmp_path, "nfet_01v8", "tt", 27)


def test_file_of_another_corner_fails(tmp_path):
    path = formula.write(tmp_path, process="ss", temp=125)
    path.rename(tmp_path / grid.file_name("nfet_01v8", "ff", 125))
    with pytest.raises(LutError, match="holds nfet_01v8 at ss, 125 C, not nfet_01v8 at ff, 125 C"):
        Table.load(tmp_path, "nfet_01v8", "ff", 125)


@pytest.mark.parametrize("part,words", [("code", "sweep code"), ("grid", "grid definition"),
                                        ("kit", "kit's model files")])
def test_stale_file_fails_naming_what_changed(tmp_path, part, words):
    stamp = dict(sweep.stamp("nfet_01v8"), **{part: "0" * 16})
    formula.write(tmp_path, stamp=stamp)
    with pytest.raises(LutError, match=f"nfet_01v8_tt_27.npz is stale: the {words} changed"):
        Table.load(tmp_path, "nfet_01v8", "tt", 27)


def test_stamp_of_another_kind_is_stale(tmp_path):
    formula.write(tmp_path, stamp=sweep.stamp("pfet_01v8_lvt"))
    with pytest.raises(LutError, match="stale: the grid definition changed"):
        Table.load(tmp_path, "nfet_01v8", "tt", 27)


def test_wrong_kit_fails_naming_it(folder, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(LutError, match="nokit"):
        Table.load(folder, "nfet_01v8", "tt", 27)


@pytest.mark.parametrize("kind,process,temp,words", [("nokit", "tt", 27, "unknown device kind 'nokit'"),
                                                     ("nfet_01v8", "tt", 125, "no table corner tt at 125 C"),
                                                     ("nfet_01v8", "xx", 27, "no table corner xx")])
def test_unknown_kind_or_corner_fails(folder, kind, process, temp, words):
    with pytest.raises(LutError, match=words):
        Table.load(folder, kind, process, temp)


def test_loaded_table_is_cached_until_the_file_changes(folder):
    first = Table.load(folder, "nfet_01v8", "tt", 27)
    assert Table.load(folder, "nfet_01v8", "tt", 27) is first
    data = formula.arrays()
    data["id"] = data["id"] * 2
    formula.write(folder, data=data)
    again = Table.load(folder, "nfet_01v8", "tt", 27)
    assert again is not first
    assert again.at("id", 1, 1, 0.9, 0.9) == pytest.approx(2 * first.at("id", 1, 1, 0.9, 0.9))


def test_copy_leaves_the_table_alone(table):
    duplicate = table.copy()
    duplicate.data["gm"] *= 2
    assert table.at("gm", 1, 1, 0.9, 0.9) * 2 == pytest.approx(duplicate.at("gm", 1, 1, 0.9, 0.9))


# REVERSE LOOK-UPS

def test_vgs_for_gmid_round_trip(table):
    vgs = table.vgs_for_gmid(12, 2, 1, 0.9, 0.2)
    assert table.at("gm_id", 2, 1, vgs, 0.9, 0.2) == pytest.approx(12, rel=1e-9)
    assert vgs > table.vgs_for_gmid(20, 2, 1, 0.9, 0.2)


def test_gmid_on_a_grid_point_returns_its_vgs(table):
    w, l, v, g, d = indices(table, 2, 1, 0.0, 1.0, 0.9)
    ratio = float(table.data["gm"][w, l, v, g, d]) / float(table.data["id"][w, l, v, g, d])
    assert table.vgs_for_gmid(ratio, 2, 1, 0.9) == pytest.approx(1.0, abs=1e-9)


def test_gmid_above_the_peak_fails(table):
    gm, current = table.data["gm"][1, 1, 0, :, 3].astype(float), table.data["id"][1, 1, 0, :, 3].astype(float)
    peak = (gm / current).max()
    assert table.vgs_for_gmid(peak * 0.999, 2, 1, 0.9) >= 0
    with pytest.raises(LutError, match=r"gm/ID .* is above the device's peak"):
        table.vgs_for_gmid(peak * 1.001, 2, 1, 0.9)


def test_gmid_below_the_least_fails(table):
    least = table.at("gm_id", 2, 1, 1.8, 0.9)
    assert table.vgs_for_gmid(least * 1.001, 2, 1, 0.9) < 1.8
    with pytest.raises(LutError, match=r"gm/ID .* is below the least above the peak"):
        table.vgs_for_gmid(least * 0.999, 2, 1, 0.9)


@pytest.mark.parametrize("rise_first", [True, False])
def test_gmid_takes_the_branch_above_the_peak(table, rise_first):
    # a gm/ID that rises to a peak at 0.3 V and falls after it, and one that falls from the first point
    duplicate = table.copy()
    if rise_first:
        factor = np.where(duplicate.vgs < 0.3, 0.5 + duplicate.vgs / 0.6, 1.0)
        duplicate.data["gm"] = duplicate.data["gm"] * factor[None, None, None, :, None]
    gm, current = duplicate.data["gm"][1, 1, 0, :, 3].astype(float), duplicate.data["id"][1, 1, 0, :, 3]
    ratio = gm / current
    peak = int(np.argmax(ratio))
    assert peak == (3 if rise_first else 0)
    target = ratio[0] * 0.98 if not rise_first else ratio[1]
    vgs = duplicate.vgs_for_gmid(target, 2, 1, 0.9)
    assert vgs >= duplicate.vgs[peak]
    assert duplicate.at("gm_id", 2, 1, vgs, 0.9) == pytest.approx(target, rel=1e-9)


@pytest.mark.parametrize("value", [0, -3, math.nan, math.inf, "x"])
def test_reverse_look_ups_refuse_a_garbled_target(table, value):
    with pytest.raises(LutError, match="gm/ID .* not a"):
        table.vgs_for_gmid(value, 2, 1, 0.9)
    with pytest.raises(LutError, match="density .* not a"):
        table.vgs_for_density(value, 2, 1, 0.9)


def test_no_current_has_no_gmid(table):
    with pytest.raises(LutError, match="carries no current"):
        table.vgs_for_gmid(10, 2, 1, 0.0)


def test_vgs_for_density_round_trip(table):
    density = table.at("density", 2, 0.5, 0.77, 1.2, 0.4)
    assert table.vgs_for_density(density, 2, 0.5, 1.2, 0.4) == pytest.approx(0.77, abs=1e-9)


def test_density_at_the_ends_of_the_table(table):
    least = float(table.data["id"][0, 0, 0, 0, 2]) / 1.0
    greatest = float(table.data["id"][0, 0, 0, -1, 2]) / 1.0
    assert table.vgs_for_density(least, 1, 0.5, 0.6) == pytest.approx(0.0, abs=1e-9)
    assert table.vgs_for_density(greatest, 1, 0.5, 0.6) == pytest.approx(1.8, abs=1e-9)
    with pytest.raises(LutError, match="density .* A/um is out of the table's"):
        table.vgs_for_density(least * 0.99, 1, 0.5, 0.6)
    with pytest.raises(LutError, match="density .* A/um is out of the table's"):
        table.vgs_for_density(greatest * 1.01, 1, 0.5, 0.6)


def test_density_that_does_not_rise_fails(table):
    with pytest.raises(LutError, match="does not rise with VGS"):
        table.vgs_for_density(1e-6, 1, 0.5, 0.0)


# SPOT CHECK

def test_spot_check_limit_both_sides():
    sizing = Sizing("pfet_01v8_lvt", "tt", 27, 4, 1, 0.6, 0, 14, 150e-6, 0.5, 2e-7, 52, 13, 10e-6, 150e-6)
    assert SpotCheck(sizing, 10e-6 * (1 + LIMIT * 0.99), 150e-6 * (1 - LIMIT * 0.99)).passed
    assert not SpotCheck(sizing, 10e-6 * (1 + LIMIT * 1.01), 150e-6).passed
    assert not SpotCheck(sizing, 10e-6 * (1 - LIMIT * 1.01), 150e-6).passed
    assert not SpotCheck(sizing, 10e-6, 150e-6 * (1 + LIMIT * 1.01)).passed
    assert not SpotCheck(sizing, 10e-6, 150e-6 * (1 - LIMIT * 1.01)).passed


def test_size_rounds_to_fingers_and_predicts_for_them(table):
    sizing = size(table, 15, 200e-6, 2, 1, 0.9)
    assert sizing.fingers == round(sizing.width / 2)
    assert sizing.predicted_id == pytest.approx(sizing.fingers * table.at("id", 2, 1, sizing.vgs, 0.9))
    assert sizing.predicted_gm == pytest.approx(sizing.fingers * table.at("gm", 2, 1, sizing.vgs, 0.9))
    assert sizing.predicted_gm / sizing.predicted_id == pytest.approx(15, rel=1e-6)


@pytest.mark.parametrize("gm_id,gm", [(0, 1e-4), (15, -1e-4), (math.nan, 1e-4)])
def test_size_refuses_a_garbled_target(table, gm_id, gm):
    with pytest.raises(LutError, match="must be positive"):
        size(table, gm_id, gm, 2, 1, 0.9)


@pytest.fixture(scope="module")
def committed():
    p = POINT
    return slices.load(SLICES, p["kind"], p["process"], p["temp"], p["wf"], p["l"], p["vsb"], p["vds"])


def check_of(table, folder):
    p = POINT
    return spot_check(table, p["gm_id"], p["gm"], p["wf"], p["l"], p["vds"], p["vsb"], folder=folder)


def test_spot_check_of_design_review_finding_18(committed, tmp_path):
    check = check_of(committed, tmp_path)
    print("\n".join(check.lines()))
    assert check.passed, "\n".join(check.lines())
    assert check.sizing.fingers * check.sizing.wf == pytest.approx(check.sizing.width, abs=check.sizing.wf / 2)


def test_spot_check_fails_with_gm_and_gds_swapped(committed, tmp_path):
    swapped = committed.copy()
    swapped.data["gm"], swapped.data["gds"] = committed.data["gds"].copy(), committed.data["gm"].copy()
    # gds / ID never reaches 14, so the table cannot size the device at all
    with pytest.raises(LutError, match="above the device's peak"):
        check_of(swapped, tmp_path)


def test_spot_check_fails_with_the_width_off_by_two(committed, tmp_path):
    # a table of a finger half as wide as its axis says
    halved = committed.copy()
    for name in EXTENSIVE:
        halved.data[name] = halved.data[name] / 2
    check = check_of(halved, tmp_path)
    print("\n".join(check.lines()))
    assert not check.passed
    assert check.id_error == pytest.approx(1.0, abs=0.02) and check.gm_error == pytest.approx(1.0, abs=0.02)


def test_spot_check_fails_with_gm_five_percent_high(committed, tmp_path):
    high = committed.copy()
    high.data["gm"] = high.data["gm"] * 1.05
    check = check_of(high, tmp_path)
    assert not check.passed
    assert abs(check.gm_error) > LIMIT
