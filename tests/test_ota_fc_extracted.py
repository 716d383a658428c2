import math
import tomllib
from pathlib import Path

import pytest

from roctane.bench.extracted import TOLERANCES, compare, disagreements, extract, main
from roctane.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build/tb/ota_dc.spice"
BUILT = [DECK, ROOT / "build/netlist/ota_fc.spice", ROOT / "build/gds/ota_fc.gds"]


def runs(idd_schematic, idd_extracted, err_schematic=0.0, err_extracted=0.0):
    return ({"ota_idd_ua": [idd_schematic], "cmfb_err_mv": [err_schematic]},
            {"ota_idd_ua": [idd_extracted], "cmfb_err_mv": [err_extracted]})


def test_tolerances_as_the_cause_allows():
    assert TOLERANCES == {"ota_idd_ua": ("relative", 0.002), "cmfb_err_mv": ("absolute", 0.5)}


@pytest.mark.parametrize("order", [(100.0, 100.19), (100.19, 100.0)])
def test_current_just_inside(order):
    assert disagreements(*runs(*order)) == []


@pytest.mark.parametrize("order", [(100.0, 100.21), (100.21, 100.0)])
def test_current_just_past(order):
    [line] = disagreements(*runs(*order))
    assert line.startswith("ota_idd_ua:")


@pytest.mark.parametrize("order", [(12.0, 12.49), (12.49, 12.0), (-0.2, 0.29)])
def test_cmfb_error_just_inside(order):
    assert disagreements(*runs(100.0, 100.0, *order)) == []


@pytest.mark.parametrize("order", [(12.0, 12.51), (12.51, 12.0), (-0.2, 0.31)])
def test_cmfb_error_just_past(order):
    [line] = disagreements(*runs(100.0, 100.0, *order))
    assert line.startswith("cmfb_err_mv:")


def test_the_shift_of_issue_eight_fails_both():
    # ota_dc before the kit's ngspice set-up: 105.4 uA and +12.65 mV against 109.5 uA and -6.25 mV
    lines = disagreements(*runs(105.4, 109.5, 12.65, -6.25))
    assert [line.split(":")[0] for line in lines] == ["ota_idd_ua", "cmfb_err_mv"]


@pytest.mark.parametrize("view", [0, 1])
def test_missing_figure_fails(view):
    pair = list(runs(100.0, 100.0))
    del pair[view]["cmfb_err_mv"]
    with pytest.raises(SpiceError, match="printed no cmfb_err_mv"):
        disagreements(*pair)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_garbled_figure_fails(value):
    with pytest.raises(SpiceError, match="printed ota_idd_ua"):
        disagreements(*runs(100.0, value))


def test_empty_figure_fails():
    schematic, extracted = runs(100.0, 100.0)
    extracted["ota_idd_ua"] = []
    with pytest.raises(SpiceError, match="extracted run printed no ota_idd_ua"):
        disagreements(schematic, extracted)


def test_zero_current_fails():
    with pytest.raises(SpiceError, match="relative gap"):
        disagreements(*runs(0.0, 0.0))


def test_extract_of_unknown_cell_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no"):
        extract(ROOT / "signoff/sdm2.toml", "nocell", tmp_path)


def test_schematic_and_extracted_agree_at_dc(tmp_path):
    for path in BUILT:
        assert path.is_file(), f"{path.relative_to(ROOT)} is missing; run make"
    netlist = extract(ROOT / "signoff/sdm2.toml", "ota_fc", tmp_path / "extracted")
    schematic, extracted = compare(DECK, netlist, "tt", 27, 1.8, folder=tmp_path)
    assert disagreements(schematic, extracted) == []
    # the current that roctane size predicted for the sizes in the schematic
    predicted = tomllib.loads((ROOT / "design/sdm2/predictions.toml").read_text())["ota_fc"]["ota_idd_ua"]
    assert schematic["ota_idd_ua"][0] == pytest.approx(predicted, rel=0.05)


def test_command_with_a_missing_deck_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "none_extracted.spice")]) == 1
    assert "not found" in capsys.readouterr().err
