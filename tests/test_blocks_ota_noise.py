import math
import re
from pathlib import Path

import pytest

from roctane.blocks import ota_noise
from roctane.blocks.ota_noise_check import (DISAGREES, FIGURES, TOLERANCE, Measurement, bound_v2, build_deck,
                                            compare, deck_text, judge, measure, read_figures, read_record)
from roctane.loop.models import ParameterError
from roctane.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests/cases/ota_noise/record.toml"   # for the reader's faults
DESIGN = ROOT / "design/sdm2/blocks.toml"             # for the comparison
NETLIST = ROOT / "build/tb/ota_dc.spice"
POINT = ("tt", 125, 1.8)
OUTPUT = "held_v2 = 1.35e-08\nplate_v2 = 1.61e-08\nsumming_v2 = 2.4e-08\nota_density = 7.89e-16\nota_gm = 2.564e-04\nintegrator_gm = 2.564e-04\n"


@pytest.fixture(scope="module")
def network():
    return read_record(RECORD)


@pytest.fixture(scope="module")
def design():
    return read_record(DESIGN)


@pytest.fixture(scope="module")
def measured(design, tmp_path_factory):
    return measure(design, *POINT, folder=tmp_path_factory.mktemp("ota_noise"), netlist=NETLIST)


def record_with(tmp_path, old, new):
    text = RECORD.read_text()
    assert old in text
    path = tmp_path / "record.toml"
    path.write_text(text.replace(old, new))
    return path


# AGAINST .NOISE

def test_formula_agrees_at_tt_125c(design, measured):
    verdict = judge(design, measured)
    assert verdict.agrees, verdict.message


@pytest.mark.parametrize("scale", [2, 0.5])
def test_scaled_formula_disagrees(design, measured, monkeypatch, scale):
    plain = ota_noise.held_v2
    monkeypatch.setattr(ota_noise, "held_v2", lambda *values: scale * plain(*values))
    verdict = judge(design, measured)
    assert not verdict.agrees
    assert DISAGREES in verdict.message


def test_step_twos_bound_lies_above_the_held_noise(design, measured):
    assert bound_v2(design, measured) > measured.held_v2
    assert bound_v2(design, measured) == pytest.approx(ota_noise.summing_node_v2(
        measured.density_v2_hz, measured.gm_s, design.beta, design.load_effective_f))


def test_the_bottom_plate_and_the_otas_input_read_high(measured):
    """The top-plate switch carries the same noise current as the bottom one, and above the switches' pole the
    loop widens at the OTA's input, so neither node is what Ci keeps."""
    assert measured.plate_v2 > 1.1 * measured.held_v2
    assert measured.summing_v2 > 1.2 * measured.plate_v2


def test_judge_takes_the_noise_across_cs(design):
    measurement = Measurement(1.35e-8, 9e-8, 9e-8, 7.89e-16, 2.564e-4, 2.564e-4)
    assert judge(design, measurement).measured_v2 == 1.35e-8


def test_both_otas_at_one_operating_point(measured):
    assert measured.integrator_gm_s == pytest.approx(measured.gm_s, rel=0.01)


# COMPARISON

@pytest.mark.parametrize("ratio, agrees", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_comparison_just_past_the_band(ratio, agrees):
    verdict = compare(ratio * 2.9e-8, 2.9e-8)
    assert TOLERANCE == 0.25
    assert verdict.ratio == pytest.approx(ratio)
    assert verdict.agrees is agrees
    assert (DISAGREES in verdict.message) is not agrees


@pytest.mark.parametrize("value", [0, -2.9e-8, math.nan, math.inf, "2.9e-8"])
def test_comparison_refuses_garbled_values(value):
    with pytest.raises(ParameterError):
        compare(value, 2.9e-8)
    with pytest.raises(ParameterError):
        compare(2.9e-8, value)


# RUN OUTPUT

def test_figures_read_from_output():
    measurement = read_figures(OUTPUT)
    assert measurement == Measurement(1.35e-8, 1.61e-8, 2.4e-8, 7.89e-16, 2.564e-4, 2.564e-4)
    assert measurement.density_nv_rthz == pytest.approx(28.09, abs=0.01)
    assert measurement.bandwidth_hz == pytest.approx(1.35e-8 / 7.89e-16)


@pytest.mark.parametrize("name", FIGURES)
@pytest.mark.parametrize("values, match", [([], "printed no {name}"), (["1e-3", "1e-3"], "{name} 2 times"),
                                           (["nan"], "not a positive number"), (["0"], "not a positive number"),
                                           (["-1e-3"], "not a positive number"), (["1e-3 V"], "printed no {name}")])
def test_garbled_output_fails(name, values, match):
    lines = [line for line in OUTPUT.splitlines() if not line.startswith(f"{name} ")]
    lines += [f"{name} = {value}" for value in values]
    with pytest.raises(SpiceError, match=match.format(name=name)):
        read_figures("\n".join(lines) + "\n")


def test_otas_at_different_points_fail():
    with pytest.raises(SpiceError, match="different operating points"):
        read_figures(OUTPUT.replace("integrator_gm = 2.564e-04", "integrator_gm = 2.4e-04"))


# RECORD

def test_record_figures(network):
    assert network.beta == pytest.approx(6.4 / 8.5)
    assert network.external_load_f == pytest.approx(0.18e-12)
    assert network.load_effective_f == pytest.approx(0.348e-12 + 6.4e-12 * 2.1e-12 / 8.5e-12, rel=1e-3)
    assert network.switches_ohm == 2433


def test_missing_record_fails(tmp_path):
    with pytest.raises(ParameterError, match="absent.toml"):
        read_record(tmp_path / "absent.toml")


def test_record_without_load_table_fails(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text(RECORD.read_text().split("[int1.load.integrating]")[0])
    with pytest.raises(ParameterError, match=re.escape("no [int1.load.integrating] table")):
        read_record(path)


@pytest.mark.parametrize("old, new, match", [
    ("wiring_f = 1e-13", "wiring_f = 1e-13\nguard_f = 1e-14", "unknown capacitor 'guard_f'"),
    ("wiring_f = 1e-13", "wiring_f = -1e-13", "wiring_f.*negative"),
    ("cmfb_f = 1.08e-13\n", "", "no cmfb_f"),
    ("integrating_switches_ohm = 2433", "", "no integrating_switches_ohm"),
    ("load_effective_f = 1.929e-12", "load_effective_f = 3.781e-12", "load_effective_f 3.781e-12 F disagrees"),
])
def test_garbled_record_is_named(tmp_path, old, new, match):
    with pytest.raises(ParameterError, match=match):
        read_record(record_with(tmp_path, old, new))


# DECK

def test_missing_netlist_fails(network, tmp_path):
    with pytest.raises(SpiceError, match="absent.spice"):
        build_deck(network, *POINT, netlist=tmp_path / "absent.spice")


def test_netlist_without_the_ota_fails(network, tmp_path):
    path = tmp_path / "ota_dc.spice"
    path.write_text("* bench alone\n.subckt other a b\n.ends\n.end\n")
    with pytest.raises(SpiceError, match="ota_dc.spice holds 0"):
        build_deck(network, *POINT, netlist=path)


def test_every_resistor_outside_the_ota_is_noiseless():
    resistors = [line for line in deck_text().splitlines() if line[:1].upper() == "R"]
    assert len(resistors) == 10
    assert all("noisy=0" in line for line in resistors)


def test_deck_takes_the_record_and_the_ota(network):
    deck = build_deck(network, *POINT, netlist=NETLIST)
    assert re.search(r"^\.param cload=1\.8e-13$", deck, re.M)
    assert re.search(r"^\.param rsw=2433$", deck, re.M)
    assert len(re.findall(r"^\.subckt ota_fc\b", deck, re.M)) == 1
    assert ".include" not in deck
