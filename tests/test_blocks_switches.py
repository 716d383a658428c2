import math
from pathlib import Path

import numpy as np
import pytest

from roctane.blocks.switches import (OPEN_SIEMENS, PROBE_V, STEP_V, Device, OnResistance, Point, Switch,
                                     SwitchError, main, ohms_from_currents, read_table, report, session_deck,
                                     sweep, target_points)
from roctane.spice import SpiceError, corner_header, figures, run_deck
from roctane.target import load

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases/switches"
TARGET = ROOT / "design/sdm2/target.toml"

SLOW_COLD = Point("ss", 1.62, -40.0)
SLOW_HOT = Point("ss", 1.98, 125.0)
TYPICAL = Point("tt", 1.8, 27.0)
STANDARD = Switch("standard_gate", (Device("nfet_01v8", 1, 0.15), Device("pfet_01v8", 2, 0.15)), (0.9, 0.9))
LVT_SAME = Switch("lvt_gate", (Device("nfet_01v8_lvt", 1, 0.15), Device("pfet_01v8_lvt", 2, 0.15)), (0.9, 0.9))
LVT_LONG_P = Switch("lvt_gate_long_pfet",
                    (Device("nfet_01v8_lvt", 1, 0.15), Device("pfet_01v8_lvt", 2, 0.35)), (0.0, 1.6))
LVT_NFET = Switch("lvt_nfet", Device("nfet_01v8_lvt", 2, 0.15), (0.3, 0.6))
OFF_NFET = Switch("off_nfet", Device("nfet_01v8", 2, 0.15, gate_v=0.0), (0.8, 1.0))


@pytest.fixture(scope="module")
def twelve(tmp_path_factory):
    points = target_points(load(TARGET))
    return sweep([STANDARD, LVT_LONG_P, LVT_NFET, OFF_NFET], points, tmp_path_factory.mktemp("twelve"), jobs=3)


@pytest.fixture(scope="module")
def singles(tmp_path_factory):
    """Sessions that start at the point they sweep, so nothing is altered before it."""
    return sweep([STANDARD, LVT_NFET], [SLOW_HOT, TYPICAL], tmp_path_factory.mktemp("singles"), jobs=2)


# DESIGN REVIEW FINDING 1

def test_proving_target_has_twelve_points():
    points = target_points(load(TARGET))
    assert len(points) == len(set(points)) == 12
    assert SLOW_COLD in points


def test_standard_gate_at_mid_rail_slow_cold_low_supply(twelve):
    assert twelve["standard_gate"].ohms_at(SLOW_COLD, 0.9) > 300e3


@pytest.mark.xfail(strict=True, raises=SpiceError,
                   reason="the kit has no pfet_01v8_lvt shorter than 0.35 um, so the LVT pair at the review's "
                          "2/0.15 pfet cannot be simulated; listed as roctane:step2:lvt_gate_same_size")
def test_lvt_gate_of_the_same_sizes(tmp_path):
    result = sweep([LVT_SAME], [SLOW_COLD], tmp_path)["lvt_gate"]
    assert result.ohms_at(SLOW_COLD, 0.9) < 30e3


def test_lvt_gate_with_the_kits_shortest_lvt_pfet(twelve):
    assert twelve["lvt_gate_long_pfet"].ohms_at(SLOW_COLD, 0.9) < 30e3


def test_standard_gate_is_worst_at_slow_cold_low_supply(twelve):
    worst = twelve["standard_gate"].worst()
    assert (worst.process, worst.supply_v, worst.temperature_c, worst.node_v) == ("ss", 1.62, -40.0, 0.9)
    assert worst.ohms == twelve["standard_gate"].ohms_at(SLOW_COLD, 0.9)


# SESSIONS

def test_supply_and_temperature_change_inside_a_session(twelve, singles):
    result = twelve["standard_gate"]
    assert result.supply_seen_v == pytest.approx([point.supply_v for point in result.points])
    assert result.temperature_seen_c == pytest.approx([point.temperature_c for point in result.points])
    for process in ("tt", "ss", "ff"):
        rows = [row for row, point in enumerate(result.points) if point.process == process]
        assert len(rows) == 4
        assert len({round(float(value), 3) for value in result.ohms[rows, 0]}) == 4

    # the last ss point comes after three changes and must match a session that starts there
    for name in ("standard_gate", "lvt_nfet"):
        after = twelve[name].ohms[twelve[name].points.index(SLOW_HOT)]
        fresh = singles[name].ohms[singles[name].points.index(SLOW_HOT)]
        assert after == pytest.approx(fresh, rel=1e-6)


def test_open_device_is_infinite_at_every_point(twelve):
    result = twelve["off_nfet"]
    assert result.ohms.shape == (12, 9)
    assert np.isinf(result.ohms).all()


def test_every_point_of_a_range_is_swept(twelve):
    result = twelve["lvt_gate_long_pfet"]
    assert result.ohms.shape == (12, 65)
    assert np.isfinite(result.ohms).all()
    assert np.diff(result.node_v).max() <= STEP_V + 1e-12


def test_session_deck_changes_every_point():
    deck = session_deck("ss", [SLOW_COLD, SLOW_HOT], [STANDARD, OFF_NFET])
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and lines[1].startswith(".lib ") and lines[1].endswith(" ss")
    assert "option temp=-40" in lines and "option temp=125" in lines
    assert "alter vsupply dc=1.62" in lines and "alter vsupply dc=1.98" in lines
    assert "XM0N a0 vdd b0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1" in lines
    assert "XM0P a0 0 b0 vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1" in lines
    assert "XM1N a1 g1n b1 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1" in lines
    assert "Vg1n g1n 0 dc 0" in lines
    assert sum(line.startswith("wrdata ") for line in lines) == 4


def test_session_deck_draws_fingers():
    fingered = Switch("fingered", (Device("nfet_01v8_lvt", 5.49, 0.15, nf=2),
                                   Device("pfet_01v8_lvt", 10.98, 0.35, nf=3)), (1.3, 1.4))
    lines = session_deck("tt", [TYPICAL], [fingered]).splitlines()
    assert "XM0N a0 vdd b0 0 sky130_fd_pr__nfet_01v8_lvt W=5.49 L=0.15 nf=2" in lines
    assert "XM0P a0 0 b0 vdd sky130_fd_pr__pfet_01v8_lvt W=10.98 L=0.35 nf=3" in lines
    assert str(fingered.devices[0]) == "nfet_01v8_lvt 5.49/0.15 nf=2"


# SECOND SIMULATION

RC_BENCH = """Vsupply vdd 0 dc 1.8
Vin in 0 dc 0.45 ac 1
XM1 in vdd out 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
C1 out 0 1p
Rref in ref 10k
Cref ref 0 1p
.control
ac dec 400 1e5 1e11
meas ac f_switch when vdb(out)=-3.0103
meas ac f_resistor when vdb(ref)=-3.0103
.endc
.end
"""


def test_ron_against_the_corner_frequency_into_one_picofarad(singles, tmp_path):
    ron = singles["lvt_nfet"].ohms_at(TYPICAL, 0.45)
    deck = "* lvt nfet switch into 1 pF\n" + corner_header("tt", 27, 1.8) + RC_BENCH
    found = figures(run_deck(deck, tmp_path))

    # the same bench reads back a plain 10 k resistor
    assert 1 / (2 * math.pi * found["f_resistor"][0] * 1e-12) == pytest.approx(10e3, rel=0.005)
    assert 1 / (2 * math.pi * found["f_switch"][0] * 1e-12) == pytest.approx(ron, rel=0.05)


# WORST PICKING

POINTS = (Point("tt", 1.62, -40.0), Point("ss", 1.62, 125.0), Point("ff", 1.98, -40.0))
NODES = (0.1, 0.2, 0.3, 0.4)


def made_up(table):
    return OnResistance(Switch("made_up", Device("nfet_01v8", 1, 0.15), (0.1, 0.4)), POINTS, NODES, table)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_worst_in_both_orders(order):
    table = 1e3 * (1 + np.arange(12, dtype=float).reshape(3, 4))
    if order == "descending":
        table = table[::-1, ::-1]
    worst = made_up(table).worst()
    row, column = (2, 3) if order == "ascending" else (0, 0)
    assert (worst.process, worst.node_v, worst.ohms) == (POINTS[row].process, NODES[column], 12e3)


@pytest.mark.parametrize("row, column", [(0, 0), (0, 3), (2, 0), (2, 3), (1, 2)])
def test_worst_wherever_it_sits(row, column):
    table = 1e3 * (2 + np.sin(np.arange(12.0))).reshape(3, 4)
    table[row, column] = 3.01e3
    worst = made_up(table).worst()
    point = POINTS[row]
    assert (worst.process, worst.supply_v, worst.temperature_c) == (point.process, point.supply_v,
                                                                     point.temperature_c)
    assert (worst.node_v, worst.ohms) == (NODES[column], 3.01e3)


def test_an_open_entry_wins():
    table = np.full((3, 4), 1e3)
    table[0, 1] = 1e12
    table[2, 2] = np.inf
    worst = made_up(table).worst()
    assert (worst.process, worst.node_v, worst.ohms) == ("ff", 0.3, np.inf)


def test_worst_by_point():
    table = np.array([[1, 5, 2, 3], [9, 1, 1, 1], [1, 1, 1, 7]], dtype=float) * 1e3
    worst = made_up(table).worst_by_point()
    assert [(entry.node_v, entry.ohms) for entry in worst] == [(0.2, 5e3), (0.1, 9e3), (0.4, 7e3)]


@pytest.mark.parametrize("bad", [0.0, -1.0, np.nan])
def test_table_refuses_a_zero_negative_or_nan(bad):
    table = np.full((3, 4), 1e3)
    table[1, 1] = bad
    with pytest.raises(SwitchError):
        made_up(table)


def test_table_of_the_wrong_shape_fails():
    with pytest.raises(SwitchError, match="table"):
        made_up(np.full((3, 3), 1e3))


def test_entry_off_the_sweep_fails():
    with pytest.raises(SwitchError, match="0.25"):
        made_up(np.full((3, 4), 1e3)).ohms_at(POINTS[0], 0.25)
    with pytest.raises(SwitchError):
        made_up(np.full((3, 4), 1e3)).ohms_at(SLOW_HOT, 0.2)


def test_report_lists_every_point():
    table = 1e3 * (1 + np.arange(12, dtype=float).reshape(3, 4))
    table[0, 0] = np.inf
    text = report(made_up(table))
    assert "worst open at tt, 1.62 V, -40 C, 0.100 V" in text
    assert "12.0 kOhm" in text and len(text.splitlines()) == 3 + 1 + len(POINTS)


# CURRENTS AND OUTPUT

def test_ohms_from_the_probe_currents():
    assert ohms_from_currents([-2e-9], [-2e-9]) == pytest.approx([PROBE_V / 2e-9])
    # leakage to ground, equal on both sides, cancels
    assert ohms_from_currents([-2e-9 - 1e-12], [-2e-9 + 1e-12]) == pytest.approx([PROBE_V / 2e-9])


def test_open_just_past_the_limit():
    current = OPEN_SIEMENS * PROBE_V
    found = ohms_from_currents([-1.01 * current, -0.99 * current], [-1.01 * current, -0.99 * current])
    assert found[0] == pytest.approx(1 / (1.01 * OPEN_SIEMENS))
    assert np.isinf(found[1])


def test_reversed_current_is_open():
    assert np.isinf(ohms_from_currents([1e-6], [1e-6])).all()


def test_current_that_is_not_a_number_fails():
    with pytest.raises(SpiceError):
        ohms_from_currents([np.nan], [-1e-9])


def test_read_good_table():
    ohms, supply, temperature = read_table(CASES / "good.txt", 0, np.array([0.875, 0.9, 0.925]), SLOW_COLD)
    assert ohms[:2] == pytest.approx([1e6, 5e5]) and np.isinf(ohms[2])
    assert (supply, temperature) == (1.62, -40.0)


@pytest.mark.parametrize("name, match", [("short.txt", "rows"), ("garbled.txt", "could not convert"),
                                         ("wrong_temperature.txt", "temperature"),
                                         ("wrong_header.txt", "header"), ("missing.txt", "wrote no")])
def test_bad_output_fails(name, match):
    with pytest.raises(SpiceError, match=match):
        read_table(CASES / name, 0, np.array([0.875, 0.9, 0.925]), SLOW_COLD)


def test_output_for_other_node_voltages_fails():
    with pytest.raises(SpiceError, match="swept"):
        read_table(CASES / "good.txt", 0, np.array([0.875, 0.9, 0.95]), SLOW_COLD)
    with pytest.raises(SpiceError, match="supply"):
        read_table(CASES / "good.txt", 0, np.array([0.875, 0.9, 0.925]), Point("ss", 1.98, -40.0))


# GARBLED AND MISSING INPUTS

def test_unknown_kind_fails():
    with pytest.raises(SwitchError, match="nokit_fet"):
        Device("nokit_fet", 1, 0.15)


@pytest.mark.parametrize("w, l", [(0, 0.15), (1, 0), (-1, 0.15), (1, -0.15), (np.nan, 0.15), (1, np.inf),
                                  ("1", 0.15), (True, 0.15), (None, 0.15)])
def test_width_or_length_not_positive_fails(w, l):
    with pytest.raises(SwitchError):
        Device("nfet_01v8", w, l)


@pytest.mark.parametrize("nf", [0, -1, 1.5, "2", True, None])
def test_finger_count_not_a_whole_number_fails(nf):
    with pytest.raises(SwitchError, match="finger count"):
        Device("nfet_01v8_lvt", 4, 0.15, nf=nf)


def test_reversed_range_fails_just_past_a_single_point():
    assert Switch("one", Device("nfet_01v8", 1, 0.15), (0.9, 0.9)).node_voltages() == pytest.approx([0.9])
    with pytest.raises(SwitchError, match="reversed"):
        Switch("reversed", Device("nfet_01v8", 1, 0.15), (0.9, 0.8999))


@pytest.mark.parametrize("span", [(), (0.9,), (0.1, 0.5, 0.9), None, "0.1 0.9", (0.1, np.nan)])
def test_garbled_range_fails(span):
    with pytest.raises(SwitchError):
        Switch("garbled", Device("nfet_01v8", 1, 0.15), span)


def test_steps_at_most_25_mv_just_past_the_limit():
    device = Device("nfet_01v8", 1, 0.15)
    assert len(Switch("even", device, (0.0, 0.1)).node_voltages()) == 5
    voltages = Switch("past", device, (0.0, 0.1001)).node_voltages()
    assert len(voltages) == 6 and np.diff(voltages).max() <= STEP_V
    assert voltages[0] == 0.0 and voltages[-1] == 0.1001


@pytest.mark.parametrize("devices", [(), (Device("nfet_01v8", 1, 0.15), Device("nfet_01v8_lvt", 1, 0.15)),
                                     (Device("nfet_01v8", 1, 0.15), Device("pfet_01v8", 2, 0.15),
                                      Device("pfet_01v8_lvt", 2, 0.35))])
def test_switch_is_one_device_or_one_pair(devices):
    with pytest.raises(SwitchError):
        Switch("odd", devices, (0.1, 0.9))


def test_garbled_points_and_calls_fail(tmp_path):
    with pytest.raises(SwitchError, match="nokit"):
        Point("nokit", 1.8, 27)
    with pytest.raises(SwitchError):
        Point("tt", 0.0, 27)
    with pytest.raises(SwitchError, match="twice"):
        sweep([STANDARD], [SLOW_COLD, Point("ss", 1.62, -40)], tmp_path)
    with pytest.raises(SwitchError, match="differ"):
        sweep([STANDARD, STANDARD], [SLOW_COLD], tmp_path)
    with pytest.raises(SwitchError, match="jobs"):
        sweep([STANDARD], [SLOW_COLD], tmp_path, jobs=0)
    with pytest.raises(SwitchError):
        sweep([], [SLOW_COLD], tmp_path)


def test_narrow_lvt_nfet_has_no_model(tmp_path):
    narrow = Switch("narrow", Device("nfet_01v8_lvt", 0.3, 0.15), (0.4, 0.5))
    with pytest.raises(SpiceError, match="no model for nfet_01v8_lvt 0.3/0.15 of switch 'narrow'"):
        sweep([narrow], [TYPICAL], tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        sweep([STANDARD], [SLOW_COLD], tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        sweep([STANDARD], [SLOW_COLD], tmp_path)


@pytest.mark.parametrize("device", [["nokit_fet", "1", "0.15"], ["nfet_01v8", "1"], ["nfet_01v8", "one", "0.15"]])
def test_command_line_refuses_a_garbled_device(device, capsys):
    assert main([str(TARGET), "--device", *device, "--node", "0.1", "0.9"]) == 1
    assert "error:" in capsys.readouterr().err
