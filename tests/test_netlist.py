from pathlib import Path

import pytest

from layout.netlist import NetlistError, device, read_sizes

CASES = Path(__file__).parent / "cases" / "netlist"


def test_good_netlist_reads_right():
    sizes = read_sizes(CASES / "good.spice", "pair")
    assert set(sizes) == {"XM1", "XM2", "XC1"}
    nfet = device(sizes, "XM1")
    assert (nfet.kind, nfet.w, nfet.l, nfet.nf, nfet.m) == ("nfet_01v8_lvt", 12.0, 0.5, 4, 1)
    assert nfet.nets == ("out", "inp", "vss", "vss")
    pfet = device(sizes, "XM2")
    assert (pfet.kind, pfet.w, pfet.l, pfet.nf) == ("pfet_01v8", 4.2, 0.35, 2)
    cap = device(sizes, "XC1")
    assert cap.is_capacitor and (cap.w, cap.l) == (7.5, 6.0)


def test_subcircuit_defaults_to_file_name(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text((CASES / "good.spice").read_text())
    assert device(read_sizes(netlist), "XM1").l == 0.5
    assert device(read_sizes(netlist, "other"), "XM1").l == 9.0


def test_missing_instance_named():
    sizes = read_sizes(CASES / "good.spice", "pair")
    with pytest.raises(NetlistError, match=r"instance XM9 is missing from \.subckt pair in .*good\.spice"):
        device(sizes, "XM9")


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled_w", r"garbled_w\.spice \(pair\): instance XM1: cannot read W = 'abc'"),
        ("missing_l", r"missing_l\.spice \(pair\): instance XM1 has no L="),
        ("unknown_model", r"instance XM1 uses the unknown model 'sky130_fd_pr__nokit'"),
        ("garbled_nf", r"instance XM1 has nf = 1\.5; it must be a whole number"),
        ("zero_w", r"instance XM1 has W = 0\.0 and L = 0\.5; both must be positive"),
    ],
)
def test_bad_device_line_refused(case, message):
    with pytest.raises(NetlistError, match=message):
        read_sizes(CASES / f"{case}.spice", "pair")


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(NetlistError, match=r"netlist .*absent\.spice does not exist"):
        read_sizes(tmp_path / "absent.spice")


def test_missing_subcircuit_refused():
    with pytest.raises(NetlistError, match=r"good\.spice has no \.subckt ota_fc"):
        read_sizes(CASES / "good.spice", "ota_fc")
