import copy
import re
import tomllib
from pathlib import Path

import pytest

from layout.netlist import read_sizes
from roctane.bench.deck import run as run_bench
from roctane.bench.extracted import extract
from roctane.gmid import opcheck, size
from roctane.gmid.ota import SizingError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design/sdm2/blocks.toml"
REPORT = ROOT / "design/sdm2/report.md"
PREDICTIONS = ROOT / "design/sdm2/predictions.toml"
BENCHES = {"ota_fc": ROOT / "build/tb/ota_dc.spice", "ota_fc2": ROOT / "build/tb/ota_dc2.spice"}
CROSSING = ("fs", 125.0, 1.62)      # the hand sizing's 55.1 dB point


def record():
    return tomllib.loads(RECORD.read_text())


# SPECIFICATION FROM THE RECORD

def test_spec_of_the_first_integrator():
    spec = size.spec_of(record(), "int1")
    data = record()["int1"]
    assert spec.gm_s == data["gm_s"]
    assert spec.load_f == pytest.approx(data["load_effective_f"] - data["load"]["integrating"]["ota_output_f"])
    assert spec.icm_v == tuple(data["summing_node_v"])
    assert spec.noise_factor == record()["noise"]["ota1_noise_factor"]
    assert spec.swing_v == size.BENCH_SWING_V


@pytest.mark.parametrize("path, value, message", [
    (("int1", "gm_s"), None, r"int1.gm_s must be a finite number"),
    (("int1", "gm_s"), "fast", r"int1.gm_s must be a finite number"),
    (("int1", "slew_v_per_s"), -1.0, "slew_v_per_s must be positive"),
    (("int2", "summing_node_v"), [0.45], "summing_node_v must be two numbers"),
    (("noise", "ota2_noise_uv"), None, r"noise.ota2_noise_uv must be a finite number"),
    (("int1", "load_effective_f"), 1e-14, "the effective load"),
])
def test_garbled_record_fails_naming_the_field(path, value, message):
    data = copy.deepcopy(record())
    table, key = path
    if value is None:
        del data[table][key]
    else:
        data[table][key] = value
    with pytest.raises(SizingError, match=message):
        size.spec_of(data, table if table != "noise" else "int2")


def test_record_without_the_integrator_fails():
    data = record()
    del data["int2"]
    with pytest.raises(SizingError, match=r"no \[int2\] table"):
        size.spec_of(data, "int2")


def test_missing_record_fails(tmp_path):
    with pytest.raises(SizingError, match="block record not found"):
        size.read_record(tmp_path / "blocks.toml")


# THE RECORD AGAINST THE NETLISTS

def report_sizes(cell):
    text = REPORT.read_text()
    start = text.index(f"### {cell} (")
    end = text.find("\n### ", start + 1)
    rows = {}
    for line in text[start:end].splitlines():
        match = re.match(r"\| (XM\w+) \| (\w+) \| ([\d.]+) \| ([\d.]+) \| (\d+) \|", line)
        if match:
            rows[match.group(1)] = (match.group(2), float(match.group(3)), float(match.group(4)), int(match.group(5)))
    return rows


@pytest.mark.parametrize("cell", size.CELLS.values())
def test_report_quotes_the_netlist(cell):
    netlist = ROOT / f"build/netlist/{cell}.spice"
    assert netlist.is_file(), f"{netlist.relative_to(ROOT)} is missing; run make"
    quoted = report_sizes(cell)
    devices = read_sizes(netlist, cell)
    assert len(quoted) == 21
    for name, (kind, w, l, nf) in quoted.items():
        device = devices[name]
        assert (device.kind, device.w, device.l, device.nf) == (kind, pytest.approx(w), pytest.approx(l), nf), name


def predictions(cell):
    data = tomllib.loads(PREDICTIONS.read_text())[cell]
    devices = {name: value for name, value in data.items() if isinstance(value, dict)}
    return data, devices


@pytest.mark.parametrize("cell", size.CELLS.values())
def test_operating_point_as_predicted(cell, tmp_path):
    data, predicted = predictions(cell)
    netlist = ROOT / f"build/netlist/{cell}.spice"
    sizes = read_sizes(netlist, cell)
    simulated = opcheck.simulate(BENCHES[cell], netlist, cell, {name: sizes[name] for name in predicted},
                                 data["process"], data["temp"], data["vdd"], {"vcmi": data["icm"]}, tmp_path)
    rows = opcheck.compare(predicted, simulated)
    missed = [f"{row.instance}: ID {row.id_error:+.1%}, gm {row.gm_error:+.1%}, VGS {row.vgs_error * 1e3:+.1f} mV"
              for row in rows if not row.met]
    assert not missed, "; ".join(missed)


# THE CROSSING OF THE HAND SIZING

@pytest.fixture(scope="module")
def extracted_first(tmp_path_factory):
    return extract(ROOT / "signoff/sdm2.toml", "ota_fc", tmp_path_factory.mktemp("extracted"))


def test_first_ota_holds_its_gain_at_the_fs_crossing(extracted_first):
    low = size.spec_of(record(), "int1").icm_v[0]
    found = run_bench(BENCHES["ota_fc"], *CROSSING, {"vcmi": low}, netlist=extracted_first)
    gains = found.get("gain_db")
    assert gains and len(gains) == 3, "ota_dc printed no three gains"
    assert min(gains) >= 60.0, f"gain {min(gains):.2f} dB at fs, 125 C, 1.62 V, input common mode {low} V"
