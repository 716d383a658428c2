from pathlib import Path

import numpy as np
import pytest

from roctane.gmid.size import SWITCH_MARGIN

from roctane.blocks.switches import Device, OnResistance, Point, Switch, sweep, target_points
from roctane.gmid.switches import (GRID_UM, LEAST_WIDTH_UM, SizingError, devices, grown, kicked_ends, read_record,
                                   report_table, size_switches, split)
from roctane.target import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases/gmid_switches"
RECORD = ROOT / "design/sdm2/blocks.toml"
TARGET = ROOT / "design/sdm2/target.toml"
GOOD = CASES / "good.toml"

SLOW_COLD = Point("ss", 1.62, -40.0)
FAST_HOT = Point("ff", 1.98, 125.0)


def fake_sweep(ohms_of):
    """A sweep without ngspice: ohms_of(switch, points, node_v) gives each switch's table."""
    calls = []

    def run(switches, points, folder, jobs):
        calls.append([switch.name for switch in switches])
        return {switch.name: OnResistance(switch, tuple(points), switch.node_voltages(),
                                          ohms_of(switch, points, switch.node_voltages())) for switch in switches}

    run.calls = calls
    return run


def flat(ohms_by_width, otherwise=np.inf):
    """Every entry of a switch's table at the value listed for its nfet width."""
    def ohms_of(switch, points, node_v):
        value = ohms_by_width.get(round(switch.devices[0].w_um, 6), otherwise)
        return np.full((len(points), node_v.size), value)
    return ohms_of


def size_vg(sweeper, **options):
    return size_switches(GOOD, TARGET, "unused", names=["vg"], sweeper=sweeper, **options)[0]


# DRAWN FORM

@pytest.mark.parametrize("width, form", [
    (0.3, (1, 0.42)), (0.419, (1, 0.42)), (0.42, (1, 0.42)), (0.421, (1, 0.425)),     # floor
    (0.614, (1, 0.615)), (1.0, (1, 1.0)), (1.0001, (1, 1.005)), (3.95, (1, 3.95)),  # grid, rounded up
    (3.995, (1, 3.995)), (4.0, (1, 4.0)), (4.0001, (2, 2.005)), (4.005, (2, 2.005)),  # one finger up to 4 um
    (5.49, (2, 2.745)), (8.0, (2, 4.0)), (8.005, (3, 2.67)), (12.005, (4, 3.005))])
def test_snapping_and_fingers(width, form):
    assert split(width) == form


def test_every_finger_on_the_grid_and_within_four_um():
    for width in np.arange(0.1, 20.0, 0.0137):
        fingers, finger = split(width)
        assert LEAST_WIDTH_UM <= finger <= 4.0 and abs(finger / GRID_UM - round(finger / GRID_UM)) < 1e-9
        assert fingers * finger >= width - 1e-9 and (fingers == 1 or (fingers - 1) * 4.0 < width)


@pytest.mark.parametrize("form, after", [((1, 0.42), (1, 0.425)), ((1, 3.995), (1, 4.0)), ((1, 4.0), (2, 2.005)),
                                         ((2, 3.995), (2, 4.0)), ((2, 4.0), (3, 2.67))])
def test_one_growth_step(form, after):
    assert grown(*form) == after


def test_gate_pfet_is_twice_the_nfet_and_split_on_its_own():
    nfet, pfet = devices("tg", 1, 3.3)
    assert (nfet.kind, nfet.w_um, nfet.l_um, nfet.nf) == ("nfet_01v8_lvt", 3.3, 0.15, 1)
    assert (pfet.kind, pfet.w_um, pfet.l_um, pfet.nf) == ("pfet_01v8_lvt", 6.6, 0.35, 2)
    nfet, pfet = devices("tg", 2, 2.745)
    assert (nfet.w_um, nfet.nf, pfet.w_um, pfet.nf) == (5.49, 2, 10.98, 3)
    assert devices("n", 1, 0.615) == (Device("nfet_01v8_lvt", 0.615, 0.15),)


# LIMITS

def test_limit_just_met_keeps_the_drawn_width():
    sweeper = fake_sweep(flat({3.95: 700.0, 3.955: 650.0}))
    size = size_vg(sweeper)
    assert size.steps == 0 and size.devices == (Device("nfet_01v8_lvt", 3.95, 0.15),)
    assert size.worst.ohms == 700.0 and size.margin == 0.0
    assert sweeper.calls == [["vg+0"]]


def test_limit_just_missed_grows_one_grid_step():
    sweeper = fake_sweep(flat({3.95: 700.07, 3.955: 699.9}))
    size = size_vg(sweeper)
    assert size.steps == 1 and size.devices == (Device("nfet_01v8_lvt", 3.955, 0.15),)
    assert size.worst.ohms == 699.9
    assert sweeper.calls == [["vg+0"], [f"vg+{step}" for step in range(1, 9)]]


def test_margin_starts_wider_and_holds_below_the_limit():
    sweeper = fake_sweep(flat({4.39: 630.0}))
    size = size_vg(sweeper, margin=0.1)
    assert size.steps == 0 and size.devices == (Device("nfet_01v8_lvt", 4.39, 0.15, nf=2),)
    assert size.margin == pytest.approx(0.1)


def test_margin_just_missed_grows():
    sweeper = fake_sweep(flat({4.39: 630.07, 4.4: 629.0}))
    size = size_vg(sweeper, margin=0.1)
    assert size.steps == 1 and size.worst.ohms == 629.0


@pytest.mark.parametrize("margin", [-0.01, 0.5, True, "tenth"])
def test_margin_out_of_range_fails(margin):
    with pytest.raises(SizingError, match="margin must be a fraction"):
        size_vg(fake_sweep(flat({})), margin=margin)


def test_growth_crosses_into_two_fingers():
    sweeper = fake_sweep(flat({3.95: 800.0, 3.955: 800.0, 4.0: 701.0, 4.01: 699.0}))
    size = size_vg(sweeper)
    assert size.steps == 11 and size.devices == (Device("nfet_01v8_lvt", 4.01, 0.15, nf=2),)
    assert len(sweeper.calls) == 3


def test_gives_up_after_its_steps_naming_the_switch():
    sweeper = fake_sweep(flat({}, otherwise=701.0))
    with pytest.raises(SizingError, match=r"switch 'vg' misses its limit of 700 Ohm after 10 growth steps"):
        size_vg(sweeper, steps=10)
    assert [len(call) for call in sweeper.calls] == [1, 8, 2]


def test_figures_come_from_the_confirming_run():
    # every run reads a different figure, so one carried over from an earlier run would show
    calls = []

    def ohms_of(switch, points, node_v):
        if switch.name.endswith(("+0", "+1", "+9")):
            calls.append(switch.name)
        value = 690.0 + len(calls) if round(switch.devices[0].w_um, 6) == 3.96 else 800.0
        return np.full((len(points), node_v.size), value)

    size = size_vg(fake_sweep(ohms_of))
    assert size.steps == 2 and size.devices[0].w_um == 3.96
    assert size.worst.ohms == 692.0 and np.all(size.result.ohms == 692.0)
    assert size.result.switch.devices == size.devices


# WORST POINT

ORDERS = ["ascending", "descending"]


@pytest.mark.parametrize("order", ORDERS)
def test_worst_of_several_points_in_both_orders(order):
    def ohms_of(switch, points, node_v):
        table = 500.0 + np.arange(len(points) * node_v.size, dtype=float).reshape(len(points), node_v.size)
        return table if order == "ascending" else table[::-1, ::-1]

    size = size_vg(fake_sweep(ohms_of))
    points = target_points(load(TARGET))
    row, node = (-1, 0.6) if order == "ascending" else (0, 0.35)
    expected = (points[row].process, points[row].supply_v, points[row].temperature_c, node, 500.0 + 12 * 11 - 1)
    worst = size.worst
    assert (worst.process, worst.supply_v, worst.temperature_c, worst.node_v, worst.ohms) == expected


@pytest.mark.parametrize("order", ORDERS)
def test_sizes_and_table_in_the_records_order(order):
    values = {"vg": 650.0, "gate": 3900.0}
    sweeper = fake_sweep(lambda switch, points, node_v: np.full((len(points), node_v.size),
                                                                values[switch.name.split("+")[0]]))
    names = ["vg", "gate"] if order == "ascending" else ["gate", "vg"]
    sizes = size_switches(GOOD, TARGET, "unused", names=names, sweeper=sweeper)
    assert [size.entry.name for size in sizes] == ["vg", "gate"]
    table = report_table(sizes).splitlines()
    assert table[0].startswith("| Switch | Phase | Node | Devices")
    assert table[2] == ("| vg | phi2 | summing node | nfet_01v8_lvt 3.95/0.15 nf=1 | 650.0 Ohm | "
                        "tt, 1.62 V, -40 C, 0.350 V | 700.0 Ohm | 7.14 % |")
    assert "nfet_01v8_lvt 3.3/0.15 nf=1, pfet_01v8_lvt 6.6/0.35 nf=2 | 3900 Ohm" in table[3]


# RECORD

def test_good_record():
    vg, gate = read_record(GOOD, 1.98)
    assert (vg.name, vg.kind, vg.range_v, vg.limit_ohm, vg.width_um, vg.kicked_range_v) == \
        ("vg", "n", (0.35, 0.6), 700.0, 3.95, (-0.1, 1.0))
    assert (gate.kind, gate.width_um, gate.kicked_range_v) == ("tg", 3.3, None)


def test_proving_record_reads():
    entries = read_record(RECORD, 1.98)
    assert len(entries) == 9 and {entry.kind for entry in entries} == {"n", "tg"}


@pytest.mark.parametrize("case, match", [
    ("missing_limit", r"switch\.vg\.limit_ohm is missing"),
    ("garbled_width", r"switch\.vg\.width_um must be a finite number"),
    ("garbled_range", r"switch\.vg\.range_v must be a list of 2 numbers"),
    ("unknown_kind", r"switch\.vg\.kind must be one of"),
    ("unknown_field", r"switch\.vg\.length_um is not a known field"),
    ("reversed_range", r"switch\.vg\.range_v = \[0\.6, 0\.35\] is reversed"),
    ("range_above_supply", r"switch\.gate\.range_v = \[0\.3, 2\.1\] V leaves 0 V to 1\.98 V"),
    ("negative_limit", r"switch\.gate\.limit_ohm must be positive"),
    ("zero_width", r"switch\.vg\.width_um must be positive"),
    ("pfet_not_twice", r"switch\.gate\.width_um = \[3\.3, 3\.3\]: the pfet is not 2 times the nfet"),
    ("nfet_with_pfet_width", r"switch\.vg\.width_um must be a list of 1 numbers"),
    ("no_switches", r"no \[switch\.NAME\] tables"),
    ("not_toml", r"not TOML"),
    ("missing", r"record not found"),
])
def test_bad_record_fails_naming_the_entry(case, match):
    with pytest.raises(SizingError, match=match):
        size_switches(CASES / f"{case}.toml", TARGET, "unused", sweeper=fake_sweep(flat({})))


def test_unknown_switch_name_fails():
    with pytest.raises(SizingError, match=r"switch\.nokit_switch"):
        size_switches(GOOD, TARGET, "unused", names=["nokit_switch"], sweeper=fake_sweep(flat({})))


def test_sweep_of_other_points_fails():
    def short(switches, points, folder, jobs):
        return fake_sweep(flat({3.95: 600.0}))(switches, points[:-1], folder, jobs)

    with pytest.raises(SizingError, match="other corner points"):
        size_vg(short)
    with pytest.raises(SizingError, match="no table for switch 'vg\\+0'"):
        size_vg(lambda switches, points, folder, jobs: {})


# DESIGN REVIEW FINDING 21, CASE A5

def test_virtual_ground_switch_lvt_against_standard(tmp_path):
    # drawn as roctane size draws it, with its margin for wiring
    size = size_switches(RECORD, TARGET, tmp_path / "drawn", jobs=3, names=["int1_virtual_ground"],
                         margin=SWITCH_MARGIN)[0]
    limit = size.entry.limit_ohm
    assert size.entry.range_v == (0.35, 0.6)
    assert size.result.ohms.shape == (12, 11) and np.isfinite(size.result.ohms).all()

    standard = Switch("standard", tuple(Device("nfet_01v8", d.w_um, d.l_um, nf=d.nf) for d in size.devices),
                      size.entry.range_v)
    result = sweep([standard], [SLOW_COLD], tmp_path / "standard")["standard"]
    near_top = result.ohms_at(SLOW_COLD, 0.6)
    at_vcmi = result.ohms_at(SLOW_COLD, 0.45)
    figures = (f"drawn {size.devices[0]}: worst {size.worst.ohms:.1f} Ohm at {size.worst.process}, "
               f"{size.worst.supply_v:g} V, {size.worst.temperature_c:g} C, {size.worst.node_v:.3f} V; "
               f"nfet_01v8 of the same size at {SLOW_COLD}: {at_vcmi:.1f} Ohm at 0.45 V, {near_top:.1f} Ohm at "
               f"0.6 V; limit {limit:g} Ohm")
    print(figures)
    assert size.worst.ohms <= (1 - SWITCH_MARGIN) * limit, figures
    assert near_top > limit, figures


def test_kicked_ends_are_read_at_each_point():
    size = size_vg(fake_sweep(flat({3.95: 600.0})))
    ends = kicked_ends([size], [SLOW_COLD, FAST_HOT], "unused",
                       sweeper=fake_sweep(lambda switch, points, node_v: np.full((len(points), 1),
                                                                                 1e3 * (1 + node_v[0]))))
    assert [(end.node_v, end.point) for end in ends] == [(-0.1, SLOW_COLD), (-0.1, FAST_HOT), (1.0, SLOW_COLD),
                                                          (1.0, FAST_HOT)]
    assert [end.ohms for end in ends] == pytest.approx([900.0, 900.0, 2000.0, 2000.0])
