import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from importlib import resources

from roctane.blocks import ktc
from roctane.loop.models import BOLTZMANN, ParameterError, checked
from roctane.spice import SpiceError, at_corner, figures, run_deck, strip_models

CASES = ("sampling", "integrating")
TERMS = tuple(f"{case}_v2" for case in CASES)
TOLERANCE = 0.10
DISAGREES = "kT/C formula disagrees with .noise"
WIDTH_MIN_UM = 0.42  # least W of the kit's nfet_01v8_lvt bins
LENGTH_MIN_UM = 0.15
RDC_OHM = 1e12  # noiseless DC path of the summing node
DENSITY_HZ = 100  # where the low-frequency density is read
MARGIN = 100  # least ratio of the density frequency to either corner, for an error below 1e-4
SWITCHES = 4
SWITCH_LINE = re.compile(r"^X(\w+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sky130_fd_pr__nfet_01v8_lvt\b.*$", re.M | re.I)
PLAIN_CAUSE = "the kit's channel noise of an on switch at zero drain-source voltage"
LISTED = "roctane:step2:ktc_noise_kit"


def deck_text():
    return resources.files("roctane.blocks").joinpath("decks/ktc_noise.spice").read_text()


def set_params(deck, values):
    """The deck with the value of each named .param line replaced; a name it does not define once is refused."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+[ \t]*$", re.M | re.I)
        deck, count = pattern.subn(lambda match: f"{match.group(1)}{value:.9g}", deck)
        if count != 1:
            raise SpiceError(f"the deck has {count} '.param {name}=' lines, not one")
    return deck


def with_resistors(deck, switch_ohm):
    """The deck with each switch replaced by a plain resistor from its drain to its source."""
    switch_ohm = checked("resistor in place of a switch", "Ohm", switch_ohm, positive=True)
    deck, count = SWITCH_LINE.subn(lambda match: f"R{match.group(1)} {match.group(2)} {match.group(3)} "
                                                 f"{switch_ohm:.9g}", deck)
    if count != SWITCHES:
        raise SpiceError(f"the deck has {count} nfet_01v8_lvt switches, not {SWITCHES}")
    return deck


def build_deck(cs_f, ci_f, width_um, length_um, process, temp_c, vdd, switch_ohm=None):
    """The deck at one point; with switch_ohm the switches become plain resistors and the models are left out."""
    cs_f = checked("Cs", "F", cs_f, positive=True)
    ci_f = checked("Ci", "F", ci_f, positive=True)
    width_um = checked("switch W", "um", width_um, positive=True)
    length_um = checked("switch L", "um", length_um, positive=True)
    vdd = checked("vdd", "V", vdd, positive=True)
    ktc.kelvin(checked("temperature", "C", temp_c, signed=True))
    if width_um < WIDTH_MIN_UM:
        raise ParameterError(f"switch W {width_um:g} um is below the kit's {WIDTH_MIN_UM:g} um")
    if length_um < LENGTH_MIN_UM:
        raise ParameterError(f"switch L {length_um:g} um is below the kit's {LENGTH_MIN_UM:g} um")

    # density read on the flat part of the integrating transfer
    dc_path_hz = 1 / (2 * math.pi * RDC_OHM * ci_f)
    if DENSITY_HZ < MARGIN * dc_path_hz:
        raise ParameterError(f"Ci {ci_f:g} F puts the summing node's DC path corner at {dc_path_hz:.4g} Hz, "
                             f"less than {MARGIN} times below the {DENSITY_HZ:g} Hz of the density")

    values = {"cs": cs_f, "ci": ci_f, "wsw": width_um, "lsw": length_um, "rdc": RDC_OHM, "fdensity": DENSITY_HZ}
    deck = set_params(deck_text(), values)
    if switch_ohm is None:
        return at_corner(deck, process, temp_c, vdd)
    return strip_models(at_corner(with_resistors(deck, switch_ohm), process, temp_c, vdd))


def positive_figure(found, name):
    values = found.get(name, [])
    if not values:
        raise SpiceError(f"the run printed no {name}")
    if len(values) > 1:
        raise SpiceError(f"the run printed {name} {len(values)} times")
    value = values[0]
    if not math.isfinite(value) or value <= 0:
        raise SpiceError(f"the run gave {name} = {value}, not a positive number")
    return value


def read_terms(output):
    """Both measured terms in V^2 from the run's output; a missing, repeated or non-positive total is refused."""
    found = figures(output)
    return {name: positive_figure(found, name) for name in TERMS}


@dataclass(frozen=True)
class Switches:
    """Both switches of one case in series, from the same run as the terms."""
    case: str
    resistance_ohm: float  # from the -3 dB corner with Cs
    corner_hz: float
    density_v2_hz: float  # input-referred, at DENSITY_HZ
    temperature_k: float

    @property
    def gamma(self):
        """The kit's channel-noise factor, the density over the 4kTR of a plain resistor."""
        return self.density_v2_hz / (4 * BOLTZMANN * self.temperature_k * self.resistance_ohm)


def read_switches(output, temp_c):
    """Resistance, corner and density of each case; a density read within MARGIN of the corner is refused."""
    temperature_k = ktc.kelvin(checked("temperature", "C", temp_c, signed=True))
    found = figures(output)
    switches = {}
    for case in CASES:
        corner_hz = positive_figure(found, f"{case}_corner")
        if corner_hz < MARGIN * DENSITY_HZ:
            raise SpiceError(f"the {case} corner {corner_hz:.4g} Hz is less than {MARGIN} times above the "
                             f"{DENSITY_HZ:g} Hz of the density")
        switches[case] = Switches(case, positive_figure(found, f"{case}_r"), corner_hz,
                                  positive_figure(found, f"{case}_density"), temperature_k)
    return switches


@dataclass(frozen=True)
class Measurement:
    terms: dict  # term name to V^2, input-referred
    switches: dict  # case to Switches

    def gamma(self, name):
        return self.switches[name.removesuffix("_v2")].gamma


def measure(cs_f, ci_f, width_um, length_um, process, temp_c, vdd, folder, switch_ohm=None):
    """Both terms by .noise and the switches of both cases, from one run left in folder."""
    deck = build_deck(cs_f, ci_f, width_um, length_um, process, temp_c, vdd, switch_ohm)
    output = run_deck(deck, folder)
    return Measurement(read_terms(output), read_switches(output, temp_c))


def formula_terms(cs_f, temp_c):
    temperature_k = ktc.kelvin(temp_c)
    return {"sampling_v2": ktc.sampling_v2(cs_f, temperature_k),
            "integrating_v2": ktc.integrating_v2(cs_f, temperature_k)}


@dataclass(frozen=True)
class Verdict:
    name: str
    formula_v2: float
    measured_v2: float
    tolerance: float
    gamma: float | None = None  # channel-noise factor the formula is scaled by

    @property
    def ratio(self):
        return self.formula_v2 * (1.0 if self.gamma is None else self.gamma) / self.measured_v2

    @property
    def agrees(self):
        return abs(self.ratio - 1) <= self.tolerance

    @property
    def summary(self):
        scaled = "" if self.gamma is None else f" x gamma {self.gamma:.4f}"
        return (f"{self.name}: formula {self.formula_v2:.4g} V^2{scaled}, .noise {self.measured_v2:.4g} V^2, "
                f"ratio {self.ratio:.3f}")

    @property
    def message(self):
        if self.agrees:
            return f"{self.summary}, within {self.tolerance:.0%}"
        return f"{DISAGREES}: {self.summary}, outside {self.tolerance:.0%}"


def compare(name, formula_v2, measured_v2, tolerance=TOLERANCE, gamma=None):
    """Formula, times gamma when given, over measured; the verdict fails outside 1 +/- tolerance."""
    formula_v2 = checked(f"{name} by formula", "V^2", formula_v2, positive=True)
    measured_v2 = checked(f"{name} by .noise", "V^2", measured_v2, positive=True)
    tolerance = checked("tolerance", "1", tolerance, positive=True)
    if gamma is not None:
        gamma = checked(f"{name} gamma", "1", gamma, positive=True)
    return Verdict(name, formula_v2, measured_v2, tolerance, gamma)


@dataclass(frozen=True)
class Check:
    measurement: Measurement
    plain: list  # formula against .noise
    with_gamma: list  # formula x gamma against .noise


def check(cs_f, ci_f, width_um, length_um, process, temp_c, vdd, folder):
    measured = measure(cs_f, ci_f, width_um, length_um, process, temp_c, vdd, folder)
    formula = formula_terms(cs_f, temp_c)
    plain = [compare(name, formula[name], measured.terms[name]) for name in TERMS]
    with_gamma = [compare(name, formula[name], measured.terms[name], gamma=measured.gamma(name)) for name in TERMS]
    return Check(measured, plain, with_gamma)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compare the sampling and integrating kT/C terms with ngspice .noise at one point, plainly "
                    "and scaled by the channel-noise factor gamma of the kit's switches from the same run. "
                    "Exits 1 when the comparison with gamma disagrees.")
    parser.add_argument("--cs", type=float, default=1e-12, help="sampling capacitor, F")
    parser.add_argument("--ci", type=float, default=4e-12, help="integrating capacitor, F")
    parser.add_argument("--width", type=float, default=WIDTH_MIN_UM, help="switch W, um")
    parser.add_argument("--length", type=float, default=LENGTH_MIN_UM, help="switch L, um")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=125, help="C")
    parser.add_argument("--vdd", type=float, default=1.8, help="V")
    parser.add_argument("--folder", help="run folder to keep (a temporary one otherwise)")
    args = parser.parse_args(argv)

    point = (args.cs, args.ci, args.width, args.length, args.process, args.temp, args.vdd)
    try:
        if args.folder:
            result = check(*point, args.folder)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                result = check(*point, scratch)
    except (SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # both comparisons
    print(f"kT/C at {args.process}, {args.temp:g} C, {args.vdd:g} V, Cs {args.cs:g} F, Ci {args.ci:g} F, "
          f"switches {args.width:g}/{args.length:g} um")
    print(f"  {'term':16s} {'formula V^2':>12s} {'.noise V^2':>12s} {'gamma':>7s} {'plain':>7s} {'x gamma':>8s}")
    for plain, scaled in zip(result.plain, result.with_gamma):
        print(f"  {plain.name:16s} {plain.formula_v2:12.4e} {plain.measured_v2:12.4e} {scaled.gamma:7.4f} "
              f"{plain.ratio:7.3f} {scaled.ratio:8.3f}")

    # gamma and the switches in series, Ohm
    for case in CASES:
        switches = result.measurement.switches[case]
        print(f"{case}_r = {switches.resistance_ohm:.5g}")
        print(f"{case}_gamma = {switches.gamma:.4f}")

    # plain misses are listed, not failed, because the kit's channel noise reads low
    for plain, scaled in zip(result.plain, result.with_gamma):
        if plain.agrees:
            continue
        cause = f", from {PLAIN_CAUSE} (gamma {scaled.gamma:.4f})" if scaled.agrees else ""
        print(f"listed miss {LISTED}: {plain.name} formula over .noise without gamma is {plain.ratio:.3f}, outside "
              f"{plain.tolerance:.0%}{cause}")
    failed = [verdict for verdict in result.with_gamma if not verdict.agrees]
    for verdict in failed:
        print(verdict.message)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
