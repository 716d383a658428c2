import argparse
import math
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from roctane.blocks import ota_noise
from roctane.bench.deck import corner_arguments
from roctane.blocks.ktc_noise import positive_figure, set_params
from roctane.loop import plan
from roctane.loop.models import ParameterError, checked
from roctane.spice import SpiceError, at_corner, figures, run_deck

RECORD = Path("design/sdm2/blocks.toml")
NETLIST = Path("build/tb/ota_dc.spice")  # simulation form, written by make
TOLERANCE = 0.25
DISAGREES = "OTA noise formula disagrees with .noise"
BLOCK = "int1"
LOAD_TABLE = "int1.load.integrating"
RECORD_KEYS = {"cs_f": "Cs", "ci_f": "Ci", "parasitic_f": "Cp", "load_effective_f": "effective load",
               "integrating_switches_ohm": "integrating-path switches"}
LOADS = plan.LOAD_KEYS
OPTIONAL_LOADS = ("next_cs_f",)
IN_NETLIST = ("cmfb_f", "ota_output_f")  # the OTA netlist draws these itself
LOAD_MATCH = 0.005  # the record prints four digits
GM_MATCH = 0.01
FIGURES = ("held_v2", "plate_v2", "summing_v2", "ota_density", "ota_gm", "integrator_gm")
SUBCIRCUIT = re.compile(r"^\.subckt\s+ota_fc\b.*?^\.ends\b[^\n]*", re.M | re.S | re.I)
INCLUDE = re.compile(r"^\.include\s+ota_fc\.spice[ \t]*$", re.M | re.I)


def deck_text():
    return resources.files("roctane.blocks").joinpath("decks/ota_sampled_noise.spice").read_text()


@dataclass(frozen=True)
class Network:
    """The first integrator's integrating phase as the design record plans it."""
    cs_f: float
    ci_f: float
    parasitic_f: float
    load_effective_f: float  # C_eff of the formula, from the record
    switches_ohm: float  # both integrating-path switches in series
    loads: dict  # capacitor name to F, on each output besides Ci

    @property
    def beta(self):
        return self.ci_f / (self.ci_f + self.cs_f + self.parasitic_f)

    @property
    def external_load_f(self):
        """What the deck adds on each output; the rest is in the OTA netlist."""
        return sum(value for name, value in self.loads.items() if name not in IN_NETLIST)

    @property
    def listed_effective_f(self):
        series = self.ci_f * (self.cs_f + self.parasitic_f) / (self.ci_f + self.cs_f + self.parasitic_f)
        return sum(self.loads.values()) + series


def read_record(path=RECORD):
    """The network of [int1] and [int1.load.integrating]; every fault names the record and its key."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"design record not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not TOML: {error}") from error

    block = data.get(BLOCK)
    if not isinstance(block, dict):
        raise ParameterError(f"{path} has no [{BLOCK}] table")
    values = {}
    for key, label in RECORD_KEYS.items():
        if key not in block:
            raise ParameterError(f"{path}: [{BLOCK}] has no {key}")
        values[key] = checked(f"{path} [{BLOCK}] {key}, {label}", "F" if key.endswith("_f") else "Ohm",
                              block[key], positive=True)

    # capacitors on each output
    load = block.get("load")
    table = load.get("integrating") if isinstance(load, dict) else None
    if not isinstance(table, dict):
        raise ParameterError(f"{path} has no [{LOAD_TABLE}] table")
    loads = {}
    for name, value in table.items():
        if name not in LOADS + OPTIONAL_LOADS:
            raise ParameterError(f"{path}: [{LOAD_TABLE}] has an unknown capacitor '{name}'")
        loads[name] = checked(f"{path} [{LOAD_TABLE}] {name}", "F", value)
    for name in LOADS:
        if name not in loads:
            raise ParameterError(f"{path}: [{LOAD_TABLE}] has no {name}")

    network = Network(values["cs_f"], values["ci_f"], values["parasitic_f"], values["load_effective_f"],
                      values["integrating_switches_ohm"], loads)

    # the deck draws the list, the formula takes load_effective_f: they must be the same load
    if abs(network.load_effective_f / network.listed_effective_f - 1) > LOAD_MATCH:
        raise ParameterError(f"{path}: [{BLOCK}] load_effective_f {network.load_effective_f:.4g} F disagrees with "
                             f"{network.listed_effective_f:.4g} F from [{LOAD_TABLE}] and Ci in series with Cs + Cp")
    return network


def ota_subcircuit(netlist=NETLIST):
    """The text of .subckt ota_fc ... .ends in the netlist that make builds."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"OTA netlist not found: {netlist}; `make {NETLIST}` writes it")
    found = SUBCIRCUIT.findall(netlist.read_text())
    if len(found) != 1:
        raise SpiceError(f"{netlist} holds {len(found)} '.subckt ota_fc ... .ends' blocks, not one")
    return found[0]


def build_deck(network, process, temp_c, vdd, netlist=NETLIST):
    checked("temperature", "C", temp_c, signed=True)
    checked("vdd", "V", vdd, positive=True)
    values = {"cs": network.cs_f, "ci": network.ci_f, "cp": network.parasitic_f,
              "cload": network.external_load_f, "rsw": network.switches_ohm}
    deck = set_params(deck_text(), values)
    subcircuit = ota_subcircuit(netlist)
    deck, count = INCLUDE.subn(lambda match: subcircuit, deck)
    if count != 1:
        raise SpiceError(f"the deck has {count} '.include ota_fc.spice' lines, not one")
    return at_corner(deck, process, temp_c, vdd)


@dataclass(frozen=True)
class Measurement:
    held_v2: float  # across Cs, differential, 1 Hz to 10 GHz
    plate_v2: float  # Cs's plate at the virtual-ground switch, the same
    summing_v2: float  # the OTA's input, the same
    density_v2_hz: float  # differential, input-referred, open loop at 1 MHz
    gm_s: float  # one input device, open loop
    integrator_gm_s: float  # the same device in the integrator

    @property
    def density_nv_rthz(self):
        return math.sqrt(self.density_v2_hz) * 1e9

    @property
    def bandwidth_hz(self):
        """The noise bandwidth that the held total implies."""
        return self.held_v2 / self.density_v2_hz


def read_figures(output):
    """The figures of one run; a missing, repeated or non-positive one is refused, and so are OTAs at
    different operating points."""
    found = figures(output)
    values = {name: positive_figure(found, name) for name in FIGURES}
    measurement = Measurement(values["held_v2"], values["plate_v2"], values["summing_v2"], values["ota_density"],
                              values["ota_gm"], values["integrator_gm"])
    if abs(measurement.integrator_gm_s / measurement.gm_s - 1) > GM_MATCH:
        raise SpiceError(f"the integrator's OTA has gm {measurement.integrator_gm_s:.4g} S against "
                         f"{measurement.gm_s:.4g} S open loop, so the two sit at different operating points")
    return measurement


def measure(network, process, temp_c, vdd, folder, netlist=NETLIST):
    """All figures from one ngspice run left in folder."""
    return read_figures(run_deck(build_deck(network, process, temp_c, vdd, netlist), folder))


def formula_v2(network, measurement):
    """What the formula holds on Ci with the measured density and gm, the switches at the record's limit."""
    return ota_noise.held_v2(measurement.density_v2_hz, measurement.gm_s, network.cs_f, network.ci_f,
                             network.parasitic_f, sum(network.loads.values()), network.switches_ohm)


def bound_v2(network, measurement):
    """The same with the switches as shorts, which step two's budget takes."""
    return ota_noise.summing_node_v2(measurement.density_v2_hz, measurement.gm_s, network.beta,
                                     network.load_effective_f)


@dataclass(frozen=True)
class Verdict:
    formula_v2: float
    measured_v2: float
    tolerance: float

    @property
    def ratio(self):
        return self.formula_v2 / self.measured_v2

    @property
    def agrees(self):
        return abs(self.ratio - 1) <= self.tolerance

    @property
    def message(self):
        summary = (f"held on Ci: formula {self.formula_v2:.4g} V^2, .noise {self.measured_v2:.4g} V^2, "
                   f"ratio {self.ratio:.3f}")
        if self.agrees:
            return f"{summary}, within {self.tolerance:.0%}"
        return f"{DISAGREES}: {summary}, outside {self.tolerance:.0%}"


def compare(formula, measured, tolerance=TOLERANCE):
    """Formula over measured; the verdict fails outside 1 +/- tolerance."""
    formula = checked("sampled OTA noise by formula", "V^2", formula, positive=True)
    measured = checked("sampled OTA noise by .noise", "V^2", measured, positive=True)
    tolerance = checked("tolerance", "1", tolerance, positive=True)
    return Verdict(formula, measured, tolerance)


def judge(network, measurement, tolerance=TOLERANCE):
    return compare(formula_v2(network, measurement), measurement.held_v2, tolerance)


@dataclass(frozen=True)
class Check:
    network: Network
    measurement: Measurement
    verdict: Verdict


def check(process, temp_c, vdd, folder, record=RECORD, netlist=NETLIST):
    network = read_record(record)
    measurement = measure(network, process, temp_c, vdd, folder, netlist)
    return Check(network, measurement, judge(network, measurement))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the OTA noise that the first integrator's integrating phase leaves on Ci, by "
                    "ngspice .noise over all frequencies across Cs, with the formula of roctane.blocks.ota_noise "
                    "fed the OTA's measured density and gm. Also prints the totals at Cs's bottom plate and at the "
                    "OTA's input, and the bound that step two takes. Exits 1 when the formula and .noise disagree.")
    corner_arguments(parser)
    parser.set_defaults(temp=125.0)
    parser.add_argument("--record", default=str(RECORD), help="design record with [int1.load.integrating]")
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist holding .subckt ota_fc")
    parser.add_argument("--folder", help="run folder to keep (a temporary one otherwise)")
    args = parser.parse_args(argv)

    point = (args.process, args.temp, args.vdd)
    try:
        if args.folder:
            result = check(*point, args.folder, args.record, args.netlist)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                result = check(*point, scratch, args.record, args.netlist)
    except (SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    network, measured, verdict = result.network, result.measurement, result.verdict
    formula_bandwidth = ota_noise.held_bandwidth_hz(measured.gm_s, network.cs_f, network.ci_f, network.parasitic_f,
                                                    sum(network.loads.values()), network.switches_ohm)
    bound = bound_v2(network, measured)
    print(f"OTA noise held on Ci, {args.process}, {args.temp:g} C, {args.vdd:g} V, {args.record}")
    print(f"held_v2 = {measured.held_v2:.5g}")
    print(f"held_uv = {math.sqrt(measured.held_v2) * 1e6:.4g}")
    print(f"plate_uv = {math.sqrt(measured.plate_v2) * 1e6:.4g}")
    print(f"summing_uv = {math.sqrt(measured.summing_v2) * 1e6:.4g}")
    print(f"formula_v2 = {verdict.formula_v2:.5g}")
    print(f"formula_uv = {math.sqrt(verdict.formula_v2) * 1e6:.4g}")
    print(f"ratio = {verdict.ratio:.4f}")
    print(f"bound_uv = {math.sqrt(bound) * 1e6:.4g}")
    print(f"bound_ratio = {bound / measured.held_v2:.4f}")
    print(f"density_v2_hz = {measured.density_v2_hz:.5g}")
    print(f"density_nv_rthz = {measured.density_nv_rthz:.4g}")
    print(f"gm_us = {measured.gm_s * 1e6:.4g}")
    print(f"beta = {network.beta:.4f}")
    print(f"load_effective_pf = {network.load_effective_f * 1e12:.4g}")
    print(f"external_load_pf = {network.external_load_f * 1e12:.4g}")
    print(f"bandwidth_mhz = {measured.bandwidth_hz / 1e6:.4g}")
    print(f"formula_bandwidth_mhz = {formula_bandwidth / 1e6:.4g}")
    print(verdict.message)
    if bound < measured.held_v2:
        print(f"{DISAGREES}: the bound with the switches as shorts, {bound:.4g} V^2, lies below .noise")
        return 1
    return 0 if verdict.agrees else 1


if __name__ == "__main__":
    sys.exit(main())
