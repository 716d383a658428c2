import math
import shutil
import tomllib
from pathlib import Path

import pytest

from roctane import cli
from roctane import target as targets
from roctane.blocks import derive
from roctane.loop import plan

ROOT = Path(__file__).resolve().parents[1]
SHORT = ROOT / "tests/cases/blocks/short_target.toml"
DESIGN = ROOT / "design/sdm2"
RECORDS = ("loop.toml", "blocks.toml", "report.md")


def copy_target(tmp_path, text=None):
    folder = tmp_path / "target"
    folder.mkdir()
    path = folder / "target.toml"
    path.write_text(SHORT.read_text() if text is None else text)
    return path


def edited(old, new):
    """The short target with the first occurrence of old replaced."""
    text = SHORT.read_text()
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("short")
    path = folder / "target.toml"
    shutil.copy(SHORT, path)
    status = cli.main(["blocks", str(path), "--jobs", "4", "--work", str(folder / "work")])
    return folder, status


def test_short_target_writes_the_record(short_run):
    folder, status = short_run
    assert status in (0, 1)
    for name in RECORDS:
        assert (folder / name).is_file(), name
    record = tomllib.loads((folder / "blocks.toml").read_text())
    assert set(record) >= {"noise", "int1", "int2", "clock", "comparator", "switch", "confirm", "planned"}
    assert len(record["switch"]) == 9
    assert all(value > 0 for value in record["confirm"].values())


def test_short_record_names_its_command(short_run):
    folder, _ = short_run
    command = f"roctane blocks {folder / 'target.toml'}"
    for name in RECORDS:
        assert command in (folder / name).read_text(), name


def test_a_miss_is_printed_and_sets_the_status(short_run, capsys):
    folder, status = short_run
    report = (folder / "report.md").read_text()
    missed = "| no |" in report
    assert (status == 1) == missed


@pytest.mark.parametrize("old, new, named", [
    ("ktc_share = 0.40", "", "budget.ktc_share is missing"),
    ("ktc_share = 0.40", "ktc_share = 0.9", "noise shares add up"),
    ("phase_s = 180e-9", "phase_s = 250e-9", "budget.phase_s"),
    ("settling_error = 1e-3", 'settling_error = "small"', "budget.settling_error"),
    ("input_v = [0.75, 1.0]           # inp, inn", "input_v = [1.0, 0.75]", "common_mode.input_v"),
    ("ota_input_v = 0.45              # vcmi", "", "common_mode.ota_input_v is missing"),
    ("output_v = 0.9                  # vcm", "output_v = 0.9\nvcm_v = 0.9", "common_mode.vcm_v is not a known field"),
    ("ota_corner_hz = 2e4", "ota_corner_hz = -2e4", "plan.int1.ota_corner_hz"),
])
def test_garbled_target_is_named_and_nothing_written(tmp_path, capsys, old, new, named):
    path = copy_target(tmp_path, edited(old, new))
    assert cli.main(["blocks", str(path), "--work", str(tmp_path / "work")]) == 2
    assert named in capsys.readouterr().err
    assert sorted(p.name for p in path.parent.iterdir()) == ["target.toml"]


def test_missing_budget_table(tmp_path, capsys):
    text = SHORT.read_text()
    start, end = text.index("\n[budget]"), text.index("\n[common_mode]")
    path = copy_target(tmp_path, text[:start] + text[end:])
    assert cli.main(["blocks", str(path)]) == 2
    assert "budget is missing" in capsys.readouterr().err


def test_missing_target_and_bad_jobs(tmp_path, capsys):
    assert cli.main(["blocks", str(tmp_path / "none.toml")]) == 2
    assert "target not found" in capsys.readouterr().err
    assert cli.main(["blocks", str(SHORT), "--jobs", "0"]) == 2
    assert "--jobs" in capsys.readouterr().err


# THE COMMITTED RECORD

def committed_spec():
    target = targets.load(DESIGN / "target.toml")
    loop = tomllib.loads((DESIGN / "loop.toml").read_text())
    return derive.specify(target, plan.topology_of(target), loop["ideal"]["peak_level_dbfs"],
                          loop["ideal"]["peak_sqnr_db"], loop["planned"]["swing_v"])


def test_committed_record_matches_the_derivation():
    """The figures that follow from the target and step one, derived again from the committed loop.toml and
    held against the committed blocks.toml. The loop runs of the confirmation and the comparator search and the
    switch sweeps are not repeated here; `make blocks` repeats them."""
    spec = committed_spec()
    record = tomllib.loads((DESIGN / "blocks.toml").read_text())
    assert record["noise"]["cs_min_f"] == pytest.approx(spec.cs_min_f, rel=2e-3)
    assert record["noise"]["ota1_noise_uv"] == pytest.approx(spec.ota1_noise_v * 1e6, rel=2e-3)
    assert record["clock"]["gap_s"] == pytest.approx(spec.timing.gap_s, rel=1e-3)
    assert record["clock"]["jitter_rms_s"] == pytest.approx(spec.jitter_rms_s, rel=2e-3)
    for block in spec.integrators:
        table = record[block.name]
        assert table["dc_gain_db"] == pytest.approx(block.dc_gain_db, abs=0.01)
        assert table["swing_v"] == pytest.approx(block.swing_v, abs=1e-4)
        assert table["gm_s"] == pytest.approx(block.settling.gm_s, rel=2e-3)
        assert table["gbw_hz"] == pytest.approx(block.settling.gbw_hz, rel=2e-3)
        assert table["slew_v_per_s"] == pytest.approx(block.settling.slew_v_per_s, rel=2e-3)
        assert table["integrating_switches_ohm"] == pytest.approx(block.settling.switch_ohm, rel=2e-3)
        assert table["sampling_switches_ohm"] == pytest.approx(block.sampling_switch_ohm, rel=2e-3)
        assert table["load_f"] == pytest.approx(block.load_f, rel=2e-3)
        assert table["load_sampling_f"] == pytest.approx(block.loads.total("sampling"), rel=2e-3)
        assert table["excursion_v"] == pytest.approx(block.excursion_v, abs=1e-4)
        # loop.toml quotes the SQNR to 0.01 dB, which moves what quantization leaves by up to 0.2 %
        assert table["noise_factor"] == pytest.approx(block.noise_factor, rel=5e-3)
        for phase in plan.PHASES:
            assert table["load"][phase] == pytest.approx(block.loads.named(phase), rel=2e-3)
    assert record["sharing"]["switch_ohm"] == pytest.approx(spec.sharing.switch_ohm, rel=2e-3)
    assert record["noise"]["ota1_noise_factor"] == pytest.approx(spec.integrators[0].noise_factor, rel=5e-3)
    for row in spec.switches:
        assert record["switch"][row.name]["limit_ohm"] == pytest.approx(row.limit_ohm, rel=2e-3)


def test_committed_record_is_all_met():
    record = tomllib.loads((DESIGN / "blocks.toml").read_text())
    text = (DESIGN / "blocks.toml").read_text()
    assert "misses its limit" not in text and "# below" not in text
    # steps one and two; step three's part lists its own misses
    report = (DESIGN / "report.md").read_text().split("## Step three")[0]
    assert "| no |" not in report
    assert record["confirm"]["noise_budget"] >= 83.0


def test_report_quotes_the_record():
    record = tomllib.loads((DESIGN / "blocks.toml").read_text())
    report = (DESIGN / "report.md").read_text()
    assert f"Cs at least {record['noise']['cs_min_f'] * 1e12:.3f} pF" in report
    assert f"{record['noise']['ota1_noise_uv']:.2f} uV rms in band" in report
    assert f"{record['int1']['gm_s'] * 1e6:.1f} uS" in report
    assert "roctane blocks design/sdm2/target.toml" in report
    for name in record["confirm"]:
        assert f"| {name} |" in report
    assert math.isfinite(record["int2"]["dc_gain_db"])
