import pytest

from roctane.bench.deck import parse_overrides, set_params, swap_cells
from roctane.spice import SpiceError

DECK = """* tb
x1 a b amp
.subckt amp in out
r1 in out 1k
.ends
.control
op
.endc
.end
"""


def test_overrides_read():
    assert parse_overrides(["vcmi=0.35", "cl=2p"]) == {"vcmi": "0.35", "cl": "2p"}


@pytest.mark.parametrize("item", ["vcmi", "vcmi=", "=0.3", "0x=1"])
def test_garbled_override_fails(item):
    with pytest.raises(SpiceError, match="NAME=VALUE"):
        parse_overrides([item])


def test_params_land_before_control():
    text = set_params(DECK, {"vcmi": "0.35"})
    assert text.index(".param vcmi=0.35") < text.index(".control")


def test_params_need_control():
    with pytest.raises(SpiceError, match=".control"):
        set_params("* tb\n.end\n", {"vcmi": "0.35"})


def test_swap_replaces_the_deck_copy(tmp_path):
    extracted = tmp_path / "amp.spice"
    extracted.write_text(".subckt amp in out\nr9 in out 2k\n.ends\n")
    text = swap_cells(DECK, extracted)
    assert "r9 in out 2k" in text and "r1 in out 1k" not in text
    assert text.count(".subckt amp") == 1


def test_swap_needs_the_file(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        swap_cells(DECK, tmp_path / "nothing.spice")


def test_swap_needs_a_subcircuit(tmp_path):
    extracted = tmp_path / "empty.spice"
    extracted.write_text("r9 a b 2k\n")
    with pytest.raises(SpiceError, match="no .subckt"):
        swap_cells(DECK, extracted)


def test_swap_refuses_a_cell_the_deck_lacks(tmp_path):
    extracted = tmp_path / "other.spice"
    extracted.write_text(".subckt other in out\nr9 in out 2k\n.ends\n")
    with pytest.raises(SpiceError, match="other"):
        swap_cells(DECK, extracted)
