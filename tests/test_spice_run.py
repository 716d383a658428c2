import pytest

from roctane.spice import SpiceError, at_corner, corner_header, figures, run_deck, strip_models


def test_figures_in_print_and_meas_forms():
    output = "gain_db             =  7.2e+01\nugf_mhz = 2.0e+01\nvod_max = 1.0e-01 at= 6.2e-02\n"
    assert figures(output) == {"gain_db": [72.0], "ugf_mhz": [20.0], "vod_max": [0.1]}


def test_figures_keeps_repeats_in_order():
    assert figures("gain_db = 70\ngain_db = 66\ngain_db = 65.5\n")["gain_db"] == [70, 66, 65.5]


def test_figures_drops_garbled_value():
    assert "gain_db" not in figures("gain_db = seventy\n")


def test_unknown_corner_refused():
    with pytest.raises(SpiceError, match="nokit"):
        corner_header("nokit", 27, 1.8)


def test_header_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        corner_header("tt", 27, 1.8)


def test_strip_models_keeps_the_rest():
    deck = "* title\n.lib /kit/sky130.lib.spice tt\nr1 a 0 1k\n  .LIB other ff\n.end"
    assert strip_models(deck) == "* title\nr1 a 0 1k\n.end"


def test_run_deck_prints_a_figure(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert figures(run_deck(deck, tmp_path))["half"] == [pytest.approx(0.5)]


def test_run_deck_fails_on_a_broken_deck(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nmeas op x find v(nowhere)\nprint nonesuch\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path)


def test_run_deck_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        run_deck("* x\n.end\n", tmp_path)


def test_at_corner_puts_the_header_after_the_title():
    lines = at_corner("* tb\n.lib /kit/sky130.lib.spice tt\nr1 a 0 1k\n", "ss", -40, 1.62).splitlines()
    assert lines[0] == "* tb" and lines[-1] == "r1 a 0 1k"
    assert lines[1].startswith(".lib ") and lines[1].endswith(" ss")
    assert lines[2:4] == [".temp -40", ".param vdd=1.62"]
    assert sum(line.startswith(".lib") for line in lines) == 1


def test_run_deck_uses_the_kit_set_up(tmp_path):
    run_deck("* divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path)
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_run_deck_without_the_kit_set_up(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    (kit / "sky130A/libs.tech/combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("PDK", "sky130A")
    with pytest.raises(SpiceError, match="spinit"):
        run_deck("* empty\n.end\n", tmp_path / "run")


FINGERS = """* nfet_01v8 8/8 of two fingers against two of 4/8
.lib {library} tt
vd d 0 0.9
vg g 0 0.8
xtwo d2 g 0 0 sky130_fd_pr__nfet_01v8 L=8 W=8 nf=2
xone d1 g 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1
vtwo d d2 0
vone d d1 0
.control
op
let finger_ratio = i(vtwo)/(2*i(vone))
print finger_ratio
.endc
.end
"""


def test_fingers_binned_by_finger_width(tmp_path):
    # without the kit's set-up this ratio reads 1.0446, because the 8 um total falls in a wider bin than 4 um
    deck = FINGERS.format(library=corner_header("tt", 27, 1.8).split()[1])
    assert figures(run_deck(deck, tmp_path))["finger_ratio"] == [pytest.approx(1.0, abs=1e-3)]
