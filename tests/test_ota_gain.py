import math
from pathlib import Path

import pytest

from roctane.bench.ota_gain import TOLERANCE_DB, crosscheck, formula_gain_db, main, prepare, spread_db
from roctane.spice import SpiceError

DECK = Path(__file__).resolve().parents[1] / "build/tb/ota_dc.spice"


def test_formula_against_hand_numbers():
    values = {}
    for name in ("xmina", "xmsa", "xmnca", "xmpca", "xmpsa"):
        values.update({f"{name}_gm": 1e-4, f"{name}_gds": 1e-6, f"{name}_gmbs": 0.0})
    # fold 500 k; down (1 + 100) 500 k + 1 M = 51.5 M; up (1 + 100) 1 M + 1 M = 102 M
    expected = 20 * math.log10(1e-4 * 51.5e6 * 102e6 / 153.5e6)
    assert formula_gain_db(values) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(70.69, abs=0.01)


def test_formula_missing_device_fails():
    with pytest.raises(KeyError):
        formula_gain_db({"xmina_gm": 1e-4})


def test_prepare_needs_the_drive_source():
    with pytest.raises(SpiceError, match="VAC"):
        prepare("* tb\n.control\nop\n.endc\n.end\n", "tt", 27, 1.8)


def test_prepare_needs_a_control_section():
    with pytest.raises(SpiceError, match=".control"):
        prepare("* tb\nVAC vdm vsd dc 0 ac 1\n.end\n", "tt", 27, 1.8)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        crosscheck(tmp_path / "ota_dc.spice")


@pytest.mark.parametrize("order", [(74.0, 74.9, 74.2), (74.9, 74.2, 74.0), (74.2, 74.0, 74.9)])
def test_spread_in_any_order(order):
    result = dict(zip(("ac_db", "tran_db", "formula_db"), order))
    assert spread_db(result) == pytest.approx(0.9)


def test_spread_just_past_the_tolerance():
    assert spread_db({"ac_db": 74.0, "tran_db": 75.01}) > TOLERANCE_DB
    assert spread_db({"ac_db": 74.0, "tran_db": 74.99}) <= TOLERANCE_DB


def test_spread_needs_two_methods():
    with pytest.raises(SpiceError):
        spread_db({"ac_db": 74.0})


def test_three_ways_agree_within_one_db(tmp_path):
    assert DECK.is_file(), "build/tb/ota_dc.spice is missing; run make netlists"
    result = crosscheck(DECK, "tt", 27, 1.8, folder=tmp_path)
    assert result["ac_db"] > 60
    assert spread_db(result) <= TOLERANCE_DB


def test_command_with_a_missing_deck_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), "--process", "ss", "--temp", "-40", "--vdd", "1.62"]) == 1
    assert "not found" in capsys.readouterr().err
