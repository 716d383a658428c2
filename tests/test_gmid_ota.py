import math
from dataclasses import replace

import numpy as np
import pytest

from roctane.gmid import ota
from roctane.gmid.grid import LutError
from roctane.gmid.ota import Choices, Plan, Point, Size, SizingError, Spec
from roctane.gmid.table import Table
from tests.cases.gmid import formula

# the made-up device on the sizing grid, for every kind and corner alike
AXES = {"widths": [1.0, 2.0, 4.0, 8.0], "lengths": [0.5, 1.0, 2.0, 4.0, 8.0], "vsb": [0.0, 0.2, 0.4, 0.6],
        "vgs": np.round(np.arange(73) * 0.025, 9), "vds": np.round(np.arange(37) * 0.05, 9),
        "noise_vsb": [0.0], "noise_vgs": np.round(np.arange(37) * 0.05, 9),
        "noise_vds": [0.1, 0.2, 0.3, 0.5, 0.9, 1.2, 1.8]}
SPEC = Spec("int1", 256.6e-6, 7.58e6, 2.187e-12, 7e-14, 60.0, 0.3, (0.35, 0.6), 3.11, 9.5, 5e-13, 0.933)


@pytest.fixture(scope="module")
def tables():
    data = formula.arrays(AXES)
    cache = {}

    def load(kind, process, temp):
        key = (kind, process, float(temp))
        if key not in cache:
            cache[key] = Table(kind, process, temp, AXES, data)
        return cache[key]

    return ota.quick_tables(load)


def device(kind="nfet_01v8", wf=2.0, nf=3, l=1.0):
    return Size(kind, wf, nf, l)


# LOOK-UPS

def test_quick_returns_the_table_on_grid_points(tables):
    quick = tables("nfet_01v8", "tt", 27)
    for vgs, vds, vsb in ((0.8, 0.6, 0.0), (1.2, 0.3, 0.4), (0.5, 1.8, 0.6)):
        expected = formula.device(2.0, 1.0, vgs, vds, vsb)
        assert quick.at("id", 2.0, 1.0, vgs, vds, vsb) == pytest.approx(float(expected["id"]), rel=1e-6)
        assert quick.at("gm", 2.0, 1.0, vgs, vds, vsb) == pytest.approx(float(expected["gm"]), rel=1e-6)


def test_quick_between_grid_points(tables):
    quick = tables("nfet_01v8", "tt", 27)
    for vgs, vds, vsb in ((0.8125, 0.625, 0.1), (1.0375, 0.42, 0.3), (0.7, 0.9, 0.5)):
        expected = float(formula.device(4.0, 2.0, vgs, vds, vsb)["id"])
        assert quick.at("id", 4.0, 2.0, vgs, vds, vsb) == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("vgs, vds, vsb", [(1.85, 0.5, 0.0), (0.8, -0.01, 0.0), (0.8, 0.5, 0.65)])
def test_quick_out_of_the_axes_fails(tables, vgs, vds, vsb):
    with pytest.raises(LutError, match="out of the table"):
        tables("nfet_01v8", "tt", 27).at("id", 2.0, 1.0, vgs, vds, vsb)


def test_quick_width_not_swept_fails(tables):
    with pytest.raises(LutError, match="not a swept value"):
        tables("nfet_01v8", "tt", 27).at("id", 3.0, 1.0, 0.8, 0.5)


@pytest.mark.parametrize("vds", [0.5, None])
def test_gate_voltage_passes_the_current(tables, vds):
    devices = ota.Devices(tables, "tt", 27)
    size = device()
    vgs = devices.vgs_for(size, 20e-6, vds)
    assert devices.current(size, vgs, vgs if vds is None else vds) == pytest.approx(20e-6, rel=1e-5)


def test_too_much_current_fails(tables):
    with pytest.raises(SizingError, match="cannot pass"):
        ota.Devices(tables, "tt", 27).vgs_for(device(nf=1, l=8.0), 1.0, 0.5, what="XMX")


def test_no_current_fails(tables):
    with pytest.raises(SizingError, match="no gate voltage"):
        ota.Devices(tables, "tt", 27).vgs_for(device(), 0.0, 0.5, what="XMX")


def test_fingers_scale_the_current(tables):
    devices = ota.Devices(tables, "tt", 27)
    one = devices.current(device(nf=1), 0.9, 0.6)
    assert devices.current(device(nf=4), 0.9, 0.6) == pytest.approx(4 * one)


# PLAN

def plan_sizes():
    sizes = {role: Size(kind, 2.0, 2, 1.0) for role, kind in ota.KIND.items()}
    sizes["pair"] = Size("pfet_01v8_lvt", 4.0, 8, 1.0)
    return sizes


def test_plan_holds_every_role():
    sizes = plan_sizes()
    del sizes["b7"]
    with pytest.raises(SizingError, match="no size for b7"):
        Plan(sizes, 5e-6)


def test_plan_kind_must_match():
    sizes = plan_sizes()
    sizes["sink"] = Size("pfet_01v8", 2.0, 2, 1.0)
    with pytest.raises(SizingError, match="sink is a nfet_01v8"):
        Plan(sizes, 5e-6)


@pytest.mark.parametrize("first, second", [((2.0, 1.0), (4.0, 1.0)), ((4.0, 1.0), (2.0, 1.0)), ((2.0, 1.0), (2.0, 2.0))])
def test_plan_row_shares_its_finger(first, second):
    sizes = plan_sizes()
    sizes["b1"] = Size("nfet_01v8", first[0], 1, first[1])
    sizes["b8"] = Size("nfet_01v8", second[0], 1, second[1])
    with pytest.raises(SizingError, match="ibias row"):
        Plan(sizes, 5e-6)


def test_instances_of_each_role():
    instances = Plan(plan_sizes(), 5e-6).instances()
    assert len(instances) == 21
    assert instances["XMINA"] == instances["XMINB"] == Size("pfet_01v8_lvt", 4.0, 8, 1.0)


# OPERATING POINT AND FIGURES

@pytest.fixture(scope="module")
def constructed(tables):
    plan, _ = ota.construct(SPEC, Choices(), tables)
    return plan


def test_operating_point_keeps_each_node_balanced(constructed, tables):
    op = ota.solve(constructed, Point("tt", 27.0, 1.8, 0.45), 0.0, tables)
    d = op.devices
    for side in "AB":
        assert d[f"XMS{side}"]["id"] == pytest.approx(d[f"XMIN{side}"]["id"] + d[f"XMPS{side}"]["id"], rel=1e-3)
        assert d[f"XMNC{side}"]["id"] == pytest.approx(d[f"XMPS{side}"]["id"], rel=1e-3)
    assert d["XMTAIL"]["id"] + d["XMTC"]["id"] == pytest.approx(d["XMINA"]["id"] + d["XMINB"]["id"], rel=1e-3)
    assert op.nodes["tail"] == pytest.approx(0.45 + d["XMINA"]["vgs"], abs=1e-4)


def test_held_outputs_split_the_pair(constructed, tables):
    op = ota.solve(constructed, Point("tt", 27.0, 1.8, 0.45), 0.6, tables)
    assert op.nodes["outn"] == pytest.approx(0.6) and op.nodes["outp"] == pytest.approx(1.2)


def test_gain_of_the_half_circuit_by_hand():
    def dev(**values):
        return values

    op = ota.Operating(Point("tt", 27.0, 1.8, 0.45), 0.0)
    op.devices = {"XMINA": dev(gm=300e-6, gds=5e-6), "XMSA": dev(gds=3e-6), "XMNCA": dev(gm=400e-6, gmb=80e-6, gds=2e-6),
                  "XMPCA": dev(gm=300e-6, gmb=60e-6, gds=2e-6), "XMPSA": dev(gds=3e-6)}
    fold = 1 / 8e-6
    down = fold * (1 + 480 / 2) + 1 / 2e-6
    up = (1 / 3e-6) * (1 + 360 / 2) + 1 / 2e-6
    assert ota.half_gain(op, "A") == pytest.approx(300e-6 * down * up / (down + up))


def test_band_integral():
    assert ota.band_integral(1.0, 10, 10e3) == pytest.approx(math.log(1000))
    assert ota.band_integral(0.0, 10, 10e3) == pytest.approx(9990)
    assert ota.band_integral(0.84, 10, 10e3) == pytest.approx((10e3 ** 0.16 - 10 ** 0.16) / 0.16)


def test_noise_factor_of_the_pair_alone(constructed, tables):
    found = ota.figures(constructed, Point("tt", 27.0, 1.8, 0.45), tables, SPEC.load_f, 0.3)
    # the made-up devices carry 4kT 0.7 gm each, and the sinks and top sources add theirs
    pair_alone = 0.7 / (2 / 3)
    assert found.noise_factor > pair_alone
    sinks_and_tops = (found.sink_a + found.top_a) / found.tail_a * 2
    assert found.noise_factor < pair_alone * (1 + 2 * sinks_and_tops)


def test_slew_rate_by_hand(constructed, tables):
    found = ota.figures(constructed, Point("tt", 27.0, 1.8, 0.45), tables, SPEC.load_f, 0.3)
    up = found.top_a - max(found.sink_a - found.tail_a, 0.0)
    down = found.sink_a - found.top_a
    assert found.slew_v_per_s == pytest.approx(min(up, down) / (SPEC.load_f + found.output_f))


# LIMITS

def figures_with(**changes):
    base = dict(point=Point("tt", 27.0, 1.8, 0.45), gain_db=70.0, gain_ends_db=68.0, gm_s=300e-6, ugf_hz=2e7,
                pm_deg=80.0, idd_a=110e-6, tail_a=45e-6, sink_a=52e-6, top_a=30e-6, cmfb_err_v=0.01,
                slew_v_per_s=9e6, noise_uv=8.0, white_v2_hz=1e-16, noise_factor=3.0, margin_v=0.05,
                margin_at="XMSA", margin_ends_v=0.04, margin_ends_at="XMSA", output_f=2e-14, input_f=3e-13,
                problems=())
    base.update(changes)
    return ota.Figures(**base)


LIMIT_CASES = [
    ("gain_db", dict(gain_ends_db=63.01), dict(gain_ends_db=62.99)),
    ("gm_s", dict(gm_s=256.7e-6), dict(gm_s=256.5e-6)),
    ("slew_v_per_s", dict(slew_v_per_s=7.59e6), dict(slew_v_per_s=7.57e6)),
    ("saturation_v", dict(margin_v=0.001), dict(margin_v=-0.001)),
    ("noise_factor", dict(noise_factor=3.10), dict(noise_factor=3.12)),
    ("noise_uv", dict(noise_uv=9.49), dict(noise_uv=9.51)),
    ("cmfb_err_v", dict(cmfb_err_v=-0.0249), dict(cmfb_err_v=-0.0251)),
    ("input_f", dict(input_f=3.99e-13), dict(input_f=4.01e-13)),
    ("sink_over_tail", dict(sink_a=47.3e-6), dict(sink_a=47.2e-6)),
]


@pytest.mark.parametrize("name, inside, past", LIMIT_CASES)
def test_each_limit_just_inside_and_just_past(name, inside, past):
    assert ota.slacks_of(SPEC, [figures_with(**inside)])[name][0] >= 0
    assert ota.slacks_of(SPEC, [figures_with(**past)])[name][0] < 0


def test_skewed_corner_holds_the_gain_with_less_margin():
    skewed = figures_with(point=Point("fs", 125.0, 1.62, 0.35), gain_ends_db=61.01)
    assert ota.slacks_of(SPEC, [skewed])["gain_db"][0] >= 0
    assert ota.slacks_of(SPEC, [replace(skewed, gain_ends_db=60.99)])["gain_db"][0] < 0
    assert ota.slacks_of(SPEC, [replace(skewed, point=Point("ss", 125.0, 1.62, 0.35))])["gain_db"][0] < 0


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_points_in_both_orders(order):
    low = figures_with(point=Point("ss", -40.0, 1.62, 0.6), gain_ends_db=64.0, noise_factor=4.0, cmfb_err_v=0.02)
    high = figures_with(point=Point("ff", 125.0, 1.62, 0.35), gain_ends_db=66.0, noise_factor=5.0, cmfb_err_v=-0.03)
    pair = [low, high] if order == 0 else [high, low]
    slacks = ota.slacks_of(SPEC, pair)
    assert slacks["gain_db"][1:] == (64.0, low.point.label)
    assert slacks["noise_factor"][1:] == (5.0, high.point.label)
    assert slacks["cmfb_err_v"][1] == pytest.approx(0.03)


def judged(slacks, idd=100e-6, error=""):
    figures = (figures_with(idd_a=idd),)
    return ota.Judged(None, Choices(), figures, {name: (value, 0.0, "") for name, value in slacks.items()}, error)


ALL_MET = {name: 0.1 for name, _, _ in LIMIT_CASES}


@pytest.mark.parametrize("order", [0, 1])
def test_rank_puts_every_limit_before_the_noise_split_and_the_current(order):
    met = judged(ALL_MET, idd=150e-6)
    noisy = judged(dict(ALL_MET, noise_factor=-0.5), idd=90e-6)
    short = judged(dict(ALL_MET, gain_db=-0.01), idd=80e-6)
    broken = judged({}, error="XMB5 not found")
    found = sorted([met, noisy, short, broken] if order else [broken, short, noisy, met], key=ota.rank, reverse=True)
    assert found == [met, noisy, short, broken]


@pytest.mark.parametrize("order", [0, 1])
def test_rank_of_two_that_meet_is_the_current(order):
    cheap, dear = judged(ALL_MET, idd=100e-6), judged(ALL_MET, idd=101e-6)
    a, b = (cheap, dear) if order == 0 else (dear, cheap)
    assert ota.better(a, b) == (a is cheap)


@pytest.mark.parametrize("order", [0, 1])
def test_rank_of_two_that_miss_is_the_least_slack(order):
    nearer = judged(dict(ALL_MET, gm_s=-0.1), idd=200e-6)
    farther = judged(dict(ALL_MET, gain_db=-0.2), idd=100e-6)
    a, b = (nearer, farther) if order == 0 else (farther, nearer)
    assert ota.better(a, b) == (a is nearer)


def test_points_cover_the_table_corners_and_both_common_mode_ends():
    points = ota.points_of(SPEC)
    assert len(points) == 8 * 2 * 3 + 3 * 3
    assert {p.icm for p in points} == {0.35, 0.475, 0.6}
    screening = ota.screening_points(SPEC)
    assert {p.vdd for p in screening} == {1.62, 1.98} and len(screening) == 9 * 2 + 4 * 2
    assert all(p.temp == 125 for p in screening if p.vdd == 1.98)


def test_construct_meets_the_pair_gm_at_every_corner(tables):
    plan, _ = ota.construct(SPEC, Choices(), tables)
    found = ota.figures(plan, Point("tt", 27.0, 1.8, 0.45), tables, SPEC.load_f, 0.3)
    assert found.gm_s >= SPEC.gm_s
    assert found.sink_a > found.tail_a


def test_construct_refuses_a_device_past_the_width_limit(tables):
    with pytest.raises(SizingError, match="wide"):
        ota.construct(replace(SPEC, gm_s=0.05), Choices(), tables)


def test_row_lengths_by_hand():
    sizes = plan_sizes()
    sizes["sink"] = Size("nfet_01v8", 2.0, 10, 8.0)
    lengths = ota.row_lengths(Plan(sizes, 5e-6))
    assert lengths["sinks"] == pytest.approx(2 * 10 * (8.0 + ota.FINGER_PITCH_UM))
    assert lengths["vbp"] == pytest.approx(5 * 2 * (1.0 + ota.FINGER_PITCH_UM))


@pytest.mark.parametrize("density, count", [(0.625e-6, 1), (0.42e-6, 1), (0.41e-6, 2), (1.24e-6, 1)])
def test_unit_count_nearest_the_density(density, count):
    # 5 uA in fingers of 8 um: one finger at 0.625 uA/um, two at 0.3125; the boundary is at 0.4167
    assert ota._unit_count(density, 8.0, "ibias") == count


def test_unit_count_refuses_a_density_it_cannot_reach():
    # one finger of 8 um at 5 uA is 0.625 uA/um; 1.26 uA/um would want half a finger
    with pytest.raises(SizingError, match="the ibias row cannot reach 1.26 uA/um"):
        ota._unit_count(1.26e-6, 8.0, "ibias")


@pytest.mark.parametrize("width, finger", [(16.0, 8.0), (15.9, 4.0), (3.0, 1.0), (1.5, 1.0)])
def test_finger_leaves_two_at_least(tables, width, finger):
    assert ota._finger("nfet_01v8", width, tables) == finger


def test_judge_holds_the_longest_row(tables):
    judged = ota.judge(SPEC, Choices(), tables, [Point("tt", 27.0, 1.8, 0.45)])
    slack, length, where = judged.slacks["row_um"]
    assert length == max(ota.row_lengths(judged.plan).values())
    assert slack == pytest.approx((ota.MAX_ROW_UM - length) / ota.MAX_ROW_UM)


@pytest.mark.parametrize("order", [0, 1])
def test_cmfb_device_off_at_one_point_fails(order):
    off = figures_with(point=Point("sf", -40.0, 1.62, 0.6), problems=("the CMFB device is off",))
    pair = [figures_with(), off] if order == 0 else [off, figures_with()]
    slack, count, where = ota.slacks_of(SPEC, pair)["cmfb_device_on"]
    assert slack < 0 and count == 1 and where == off.point.label
    assert ota.slacks_of(SPEC, [figures_with()])["cmfb_device_on"][0] == 0


def test_noise_share_holds_the_sum_of_both_parts():
    spec = replace(SPEC, noise_factor=3.113, noise_uv=9.501, sampled_v2=6.018e-11)
    inside = ota.slacks_of(spec, [figures_with(noise_factor=2.0, noise_uv=10.55)])["noise_share_v2"][0]
    past = ota.slacks_of(spec, [figures_with(noise_factor=2.0, noise_uv=10.59)])["noise_share_v2"][0]
    # 6.018e-11 * 2 / 3.113 = 3.866e-11, and the share is 1.5045e-10: 10.57 uV of the rest at most
    assert inside > 0 > past


@pytest.mark.parametrize("linear, met", [(0.934, True), (0.932, False)])
def test_excursion_is_reported_against_the_linear_range(linear, met):
    slack = ota.slacks_of(SPEC, [figures_with(linear_swing_v=linear)])["excursion_v"][0]
    assert (slack >= 0) == met


def test_reported_figures_leave_the_ranking_alone():
    met = judged(dict(ALL_MET, excursion_v=-0.6, noise_share_v2=-1.0))
    assert met.met and ota.rank(met)[0] == 2
