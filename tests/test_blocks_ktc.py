import math

import pytest

from roctane.blocks import ktc, ktc_noise
from roctane.blocks.ktc_noise import (CASES, DENSITY_HZ, DISAGREES, MARGIN, RDC_OHM, TERMS, Measurement, Switches,
                                      build_deck, compare, deck_text, formula_terms, measure, read_switches,
                                      read_terms, set_params, with_resistors)
from roctane.loop.models import ParameterError
from roctane.spice import SpiceError, figures, run_deck

POINT = {"cs_f": 1e-12, "ci_f": 4e-12, "width_um": 0.42, "length_um": 0.15, "process": "tt", "temp_c": 125,
         "vdd": 1.8}
SECOND_POINT = {"cs_f": 2e-12, "ci_f": 3e-12, "width_um": 0.42, "length_um": 0.15, "process": "ss", "temp_c": -40,
                "vdd": 1.62}
POINTS = {"measured": POINT, "measured_second": SECOND_POINT}  # fixture to its point
AT_BOTH_POINTS = pytest.mark.parametrize("fixture", list(POINTS), ids=["tt_125c", "ss_m40c"])
GARBLED = [0, -1e-12, math.nan, math.inf, "1p", None]
SWITCH_OHM = 7.8e3  # near one switch of the measured pair
HOT_K = 398.15
TERMS_OUT = "sampling_v2 = 4.8e-09\nintegrating_v2 = 4.9e-09\n"
SWITCHES_OUT = ("sampling_corner = 1.02e+07\nsampling_r = 1.55e+04\nsampling_density = 2.99e-16\n"
                "integrating_corner = 1.03e+07\nintegrating_r = 1.56e+04\nintegrating_density = 3.0e-16\n")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return measure(**POINT, folder=tmp_path_factory.mktemp("ktc_noise"))


# a process corner needs its own ngspice session
@pytest.fixture(scope="module")
def measured_second(tmp_path_factory):
    return measure(**SECOND_POINT, folder=tmp_path_factory.mktemp("ktc_noise_second"))


@pytest.fixture(scope="module")
def resistors(tmp_path_factory):
    return measure(**POINT, folder=tmp_path_factory.mktemp("ktc_resistors"), switch_ohm=SWITCH_OHM)


def with_gamma(measured, name, point=POINT):
    return compare(name, formula_terms(point["cs_f"], point["temp_c"])[name], measured.terms[name],
                   gamma=measured.gamma(name))


# FORMULA BY HAND

def test_one_picofarad_at_300_k():
    assert ktc.thermal_v2(1e-12, 300) == pytest.approx(4.1419e-21 / 1e-12, rel=1e-4)
    assert ktc.sampling_v2(1e-12, 300) == ktc.integrating_v2(1e-12, 300) == ktc.thermal_v2(1e-12, 300)


def test_in_band_is_four_kt_over_cs_osr():
    assert ktc.in_band_v2(1e-12, 398.15, 128) == pytest.approx(1.718e-10, rel=1e-3)
    assert ktc.in_band_v2(1e-12, 398.15, 128) == pytest.approx(4 * ktc.BOLTZMANN * 398.15 / 1e-12 / 128)


def test_cs_for_inverts_in_band():
    limit = ktc.in_band_v2(2.5e-12, 398.15, 64)
    assert ktc.cs_for(limit, 398.15, 64) == pytest.approx(2.5e-12)


@pytest.mark.parametrize("value", GARBLED)
@pytest.mark.parametrize("function", [ktc.thermal_v2, ktc.sampling_v2, ktc.integrating_v2])
def test_garbled_capacitance_or_temperature(function, value):
    with pytest.raises(ParameterError):
        function(value, 300)
    with pytest.raises(ParameterError):
        function(1e-12, value)


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_in_band_inputs(value):
    with pytest.raises(ParameterError):
        ktc.in_band_v2(value, 300, 64)
    with pytest.raises(ParameterError):
        ktc.in_band_v2(1e-12, 300, value)
    with pytest.raises(ParameterError):
        ktc.cs_for(value, 300, 64)


def test_kelvin():
    assert ktc.kelvin(125) == pytest.approx(398.15)
    with pytest.raises(ValueError):
        ktc.kelvin(-273.15)
    with pytest.raises(ValueError):
        ktc.kelvin(math.nan)


# COMPARISON

@pytest.mark.parametrize("ratio, agrees", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
def test_comparison_just_past_the_band(ratio, agrees):
    verdict = compare("sampling_v2", ratio * 4e-9, 4e-9)
    assert verdict.ratio == pytest.approx(ratio)
    assert verdict.agrees is agrees
    assert (DISAGREES in verdict.message) is not agrees


@pytest.mark.parametrize("ratio, agrees", [(1.09, True), (1.11, False), (0.91, True), (0.89, False)])
def test_comparison_with_gamma_just_past_the_band(ratio, agrees):
    verdict = compare("integrating_v2", 4e-9, 0.8 * 4e-9 / ratio, gamma=0.8)
    assert verdict.ratio == pytest.approx(ratio)
    assert verdict.agrees is agrees
    assert "x gamma 0.8000" in verdict.message
    assert (DISAGREES in verdict.message) is not agrees


@pytest.mark.parametrize("value", GARBLED)
def test_comparison_refuses_garbled_values(value):
    with pytest.raises(ParameterError):
        compare("sampling_v2", value, 4e-9)
    with pytest.raises(ParameterError):
        compare("sampling_v2", 4e-9, value)


@pytest.mark.parametrize("value", [0, -0.9, math.nan, math.inf, "0.9"])
def test_comparison_refuses_garbled_gamma(value):
    with pytest.raises(ParameterError):
        compare("sampling_v2", 4e-9, 4e-9, gamma=value)


# RUN OUTPUT

def test_terms_read_from_output():
    assert read_terms(TERMS_OUT) == {"sampling_v2": 4.8e-9, "integrating_v2": 4.9e-9}


@pytest.mark.parametrize("output, match", [
    ("integrating_v2 = 4.9e-09\n", "no sampling_v2"),
    ("sampling_v2 = 4.8e-09\n", "no integrating_v2"),
    ("", "no sampling_v2"),
    ("sampling_v2 = four\nintegrating_v2 = 4.9e-09\n", "no sampling_v2"),
    ("sampling_v2 = nan\nintegrating_v2 = 4.9e-09\n", "not a positive number"),
    ("sampling_v2 = 4.8e-09\nintegrating_v2 = inf\n", "not a positive number"),
    ("sampling_v2 = -4.8e-09\nintegrating_v2 = 4.9e-09\n", "not a positive number"),
    ("sampling_v2 = 0.000000e+00\nintegrating_v2 = 4.9e-09\n", "not a positive number"),
    ("sampling_v2 = 4.8e-09\nsampling_v2 = 4.8e-09\nintegrating_v2 = 4.9e-09\n", "2 times"),
])
def test_garbled_output_fails(output, match):
    with pytest.raises(SpiceError, match=match):
        read_terms(output)


def test_switches_read_from_output():
    switches = read_switches(TERMS_OUT + SWITCHES_OUT, 125)
    assert set(switches) == set(CASES)
    sampling, integrating = switches["sampling"], switches["integrating"]
    assert (sampling.resistance_ohm, sampling.corner_hz, sampling.density_v2_hz) == (1.55e4, 1.02e7, 2.99e-16)
    assert (integrating.resistance_ohm, integrating.corner_hz, integrating.density_v2_hz) == (1.56e4, 1.03e7, 3.0e-16)
    assert sampling.gamma == pytest.approx(2.99e-16 / (4 * ktc.BOLTZMANN * HOT_K * 1.55e4))
    assert integrating.gamma == pytest.approx(3.0e-16 / (4 * ktc.BOLTZMANN * HOT_K * 1.56e4))


def test_gamma_of_a_resistors_own_density_is_one():
    switches = Switches("sampling", 1e3, 1e8, 4 * ktc.BOLTZMANN * HOT_K * 1e3, HOT_K)
    assert switches.gamma == pytest.approx(1, rel=1e-12)


@pytest.mark.parametrize("name", [f"{case}_{figure}" for case in CASES for figure in ("corner", "r", "density")])
@pytest.mark.parametrize("values, match", [([], "printed no {name}"), (["nan"], "not a positive number"),
                                           (["-1.5e+04"], "not a positive number"), (["0"], "not a positive number"),
                                           (["1e4", "1e4"], "{name} 2 times"), (["1e4 Ohm"], "printed no {name}")])
def test_garbled_switch_output_fails(name, values, match):
    lines = [line for line in SWITCHES_OUT.splitlines() if not line.startswith(f"{name} ")]
    lines += [f"{name} = {value}" for value in values]
    with pytest.raises(SpiceError, match=match.format(name=name)):
        read_switches("\n".join(lines) + "\n", 125)


@pytest.mark.parametrize("case", CASES)
@pytest.mark.parametrize("factor, fails", [(1.0, False), (0.999, True)])
def test_corner_just_past_the_margin(case, factor, fails):
    corner = f"{case}_corner = {factor * MARGIN * DENSITY_HZ:.6e}"
    output = "\n".join(corner if line.startswith(f"{case}_corner ") else line for line in SWITCHES_OUT.splitlines())
    if fails:
        with pytest.raises(SpiceError, match=f"{case} corner"):
            read_switches(output, 125)
    else:
        assert read_switches(output, 125)[case].corner_hz == pytest.approx(MARGIN * DENSITY_HZ)


@pytest.mark.parametrize("value", [-273.16, math.nan, "hot"])
def test_switches_refuse_a_garbled_temperature(value):
    with pytest.raises(ValueError):
        read_switches(SWITCHES_OUT, value)


@pytest.mark.parametrize("gammas", [(0.8, 0.9), (0.9, 0.8)])
def test_measurement_takes_the_gamma_of_its_own_case(gammas):
    switches = {case: Switches(case, 1e4, 1e8, gamma * 4 * ktc.BOLTZMANN * HOT_K * 1e4, HOT_K)
                for case, gamma in zip(CASES, gammas)}
    measurement = Measurement({name: 4e-9 for name in TERMS}, switches)
    assert [measurement.gamma(name) for name in TERMS] == [pytest.approx(gamma) for gamma in gammas]


# DECK

def test_deck_has_no_models_of_its_own():
    text = deck_text()
    assert text.startswith("* ")
    assert not any(line.lstrip().lower().startswith(".lib") for line in text.splitlines())


def test_deck_takes_the_point():
    lines = build_deck(2e-12, 8e-12, 1.5, 0.3, "ss", -40, 1.62).splitlines()
    assert lines[1].startswith(".lib ") and lines[1].endswith(" ss")
    assert lines[2:4] == [".temp -40", ".param vdd=1.62"]
    for expected in (".param cs=2e-12", ".param ci=8e-12", ".param wsw=1.5", ".param lsw=0.3",
                     f".param rdc={RDC_OHM:.9g}", f".param fdensity={DENSITY_HZ:.9g}"):
        assert expected in lines


def test_set_params_needs_each_name_once():
    with pytest.raises(SpiceError, match="0 '.param cx="):
        set_params(deck_text(), {"cx": 1e-12})
    with pytest.raises(SpiceError, match="2 '.param cs="):
        set_params(".param cs=1p\n.param cs=2p\n", {"cs": 1e-12})


@pytest.mark.parametrize("width, length, fails", [(0.41, 0.15, True), (0.42, 0.15, False), (0.42, 0.14, True)])
def test_switch_size_just_past_the_kit(width, length, fails):
    if fails:
        with pytest.raises(ParameterError):
            build_deck(1e-12, 4e-12, width, length, "tt", 125, 1.8)
    else:
        build_deck(1e-12, 4e-12, width, length, "tt", 125, 1.8)


@pytest.mark.parametrize("factor, fails", [(1.01, False), (0.99, True)])
def test_ci_just_past_the_dc_path_margin(factor, fails):
    ci_f = factor * MARGIN / (2 * math.pi * RDC_OHM * DENSITY_HZ)
    if fails:
        with pytest.raises(ParameterError, match="DC path"):
            build_deck(**{**POINT, "ci_f": ci_f})
    else:
        build_deck(**{**POINT, "ci_f": ci_f})


def test_resistor_variant_has_no_switches_and_no_models():
    lines = build_deck(**POINT, switch_ohm=SWITCH_OHM).splitlines()
    assert not any(line.lower().startswith(".lib") or "nfet" in line.lower() for line in lines)
    assert ".temp 125" in lines
    resistors = [line.split() for line in lines if line.startswith("R") and not line.startswith("RDC")]
    assert sorted(line[0] for line in resistors) == ["RIBOTTOM", "RITOP", "RSBOTTOM", "RSTOP"]
    assert all(line[3] == f"{SWITCH_OHM:.9g}" and len(line) == 4 for line in resistors)


def test_resistor_variant_needs_every_switch():
    deck = "\n".join(line for line in deck_text().splitlines() if not line.startswith("XITOP"))
    with pytest.raises(SpiceError, match="3 nfet_01v8_lvt switches"):
        with_resistors(deck, SWITCH_OHM)


@pytest.mark.parametrize("value", [0, -1, math.nan, math.inf, "one"])
def test_resistor_variant_refuses_a_garbled_value(value):
    with pytest.raises(ParameterError):
        build_deck(**POINT, switch_ohm=value)


@pytest.mark.parametrize("field", ["cs_f", "ci_f", "width_um", "length_um", "vdd"])
@pytest.mark.parametrize("value", [0, -1, math.nan, math.inf, "one"])
def test_garbled_point_refused(field, value):
    with pytest.raises(ParameterError):
        build_deck(**{**POINT, field: value})


@pytest.mark.parametrize("value", [-273.16, math.nan, math.inf, "one"])
def test_garbled_temperature_refused(value):
    with pytest.raises(ValueError):
        build_deck(**{**POINT, "temp_c": value})


def test_unknown_process_refused():
    with pytest.raises(SpiceError, match="nokit"):
        build_deck(**{**POINT, "process": "nokit"})


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        measure(**POINT, folder=tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        measure(**POINT, folder=tmp_path)


def test_noiseless_resistor_is_honoured(tmp_path):
    deck = ("* noisy flag\n.temp 125\nRQUIET a 0 1k noisy=0\nIA a 0 dc 0 ac 1\nRLOUD b 0 1k\nIB b 0 dc 0 ac 1\n"
            ".control\nset sqrnoise\nnoise v(a) IA lin 2 1k 2k\nlet quiet_v2 = onoise_total\nprint quiet_v2\n"
            "noise v(b) IB lin 2 1k 2k\nlet loud_v2 = onoise_total\nprint loud_v2\n.endc\n.end\n")
    found = figures(run_deck(deck, tmp_path))
    assert found["quiet_v2"] == [0.0]
    assert found["loud_v2"] == [pytest.approx(4 * ktc.BOLTZMANN * HOT_K * 1e3 * 1e3, rel=1e-4)]


# GAMMA OF THE SWITCHES

@pytest.mark.parametrize("case", CASES)
def test_gamma_of_plain_resistors_is_one(resistors, case):
    switches = resistors.switches[case]
    assert switches.resistance_ohm == pytest.approx(2 * SWITCH_OHM, rel=0.005)
    assert switches.gamma == pytest.approx(1, abs=0.005)


@pytest.mark.parametrize("name", TERMS)
def test_plain_resistors_give_kt_over_cs(resistors, name):
    assert resistors.terms[name] == pytest.approx(ktc.BOLTZMANN * HOT_K / POINT["cs_f"], rel=0.005)


@AT_BOTH_POINTS
def test_both_cases_see_the_same_switches(request, fixture):
    measured = request.getfixturevalue(fixture)
    sampling, integrating = (measured.switches[case] for case in CASES)
    assert sampling.resistance_ohm == pytest.approx(integrating.resistance_ohm, rel=0.001)
    assert sampling.gamma == pytest.approx(integrating.gamma, rel=0.005)


# AGAINST .NOISE

@pytest.mark.xfail(strict=True, reason="the kit's channel noise of an on switch at zero drain-source voltage "
                   "(BSIM4 tnoimod = 1) is 0.874 of a resistor's 4kTR, so .noise gives 0.874 kT/Cs and the formula "
                   "over .noise is 1.144 for the sampling and 1.143 for the integrating term, outside 10 %; listed as "
                   "roctane:step2:ktc_noise_kit")
@pytest.mark.parametrize("name", TERMS)
def test_term_against_noise(measured, name):
    verdict = compare(name, formula_terms(POINT["cs_f"], POINT["temp_c"])[name], measured.terms[name])
    assert verdict.agrees, verdict.message


@pytest.mark.xfail(strict=True, reason="at ss, -40 C, 1.62 V the switches conduct below threshold (2.76 MOhm for "
                   "the pair) and the kit's channel noise at zero drain-source voltage is 0.743 of a resistor's 4kTR, "
                   "so the formula over .noise is 1.345 for the sampling and 1.344 for the integrating term, outside "
                   "10 %; listed as roctane:step2:ktc_noise_kit")
@pytest.mark.parametrize("name", TERMS)
def test_term_against_noise_at_the_second_point(measured_second, name):
    formula = formula_terms(SECOND_POINT["cs_f"], SECOND_POINT["temp_c"])[name]
    verdict = compare(name, formula, measured_second.terms[name])
    assert verdict.agrees, verdict.message


@AT_BOTH_POINTS
@pytest.mark.parametrize("name", TERMS)
def test_term_with_gamma_against_noise(request, fixture, name):
    """The formula times gamma against .noise, within the same 10 % band, at two points (tt, 125 C, 1.8 V with
    Cs = 1 pF and Ci = 4 pF, and ss, -40 C, 1.62 V with Cs = 2 pF and Ci = 3 pF). Gamma comes from the kit's own
    channel noise, measured in the same run at each point, and each term is held against the .noise case of its
    own phase. Between them the points change Cs by 2, the absolute temperature by 1.7 and Ci/Cs from 4 to 1.5,
    so together they check that both terms scale as T/Cs and that the integrating term is referred to the input
    without a leftover Ci. A formula with the temperature held at 398.15 K or the capacitance held at 1 pF
    matches at the first point only. This does not check the kit's noise level, which the plain comparisons
    above hold as expected failures."""
    verdict = with_gamma(request.getfixturevalue(fixture), name, POINTS[fixture])
    assert verdict.agrees, verdict.message


@AT_BOTH_POINTS
@pytest.mark.parametrize("factor", [2, 0.5])
@pytest.mark.parametrize("name", TERMS)
def test_wrong_base_formula_fails(request, monkeypatch, fixture, name, factor):
    right = ktc.thermal_v2
    monkeypatch.setattr(ktc, "thermal_v2", lambda *args: factor * right(*args))
    verdict = with_gamma(request.getfixturevalue(fixture), name, POINTS[fixture])
    assert not verdict.agrees
    assert DISAGREES in verdict.message


@AT_BOTH_POINTS
@pytest.mark.parametrize("factor", [2, 0.5])
@pytest.mark.parametrize("name", TERMS)
def test_wrong_term_fails(request, monkeypatch, fixture, name, factor):
    right = getattr(ktc, name)
    monkeypatch.setattr(ktc, name, lambda *args: factor * right(*args))
    verdict = with_gamma(request.getfixturevalue(fixture), name, POINTS[fixture])
    assert not verdict.agrees
    assert DISAGREES in verdict.message


# held at the first point's value, so it passes there
@pytest.mark.parametrize("held", [{"temperature_k": HOT_K}, {"capacitance": 1e-12}],
                         ids=["temperature_398k", "capacitance_1pf"])
@pytest.mark.parametrize("name", TERMS)
def test_held_formula_fails_at_the_second_point(measured_second, monkeypatch, name, held):
    right = ktc.thermal_v2
    monkeypatch.setattr(ktc, "thermal_v2", lambda capacitance, temperature_k: right(
        **{"capacitance": capacitance, "temperature_k": temperature_k, **held}))
    verdict = with_gamma(measured_second, name, SECOND_POINT)
    assert not verdict.agrees
    assert DISAGREES in verdict.message


# COMMAND LINE

def faked(terms, gamma):
    switches = {case: Switches(case, 1.55e4, 1.02e7, gamma * 4 * ktc.BOLTZMANN * HOT_K * 1.55e4, HOT_K)
                for case in CASES}
    return Measurement(terms, switches)


def scaled_formula(gamma):
    return {name: gamma * value for name, value in formula_terms(POINT["cs_f"], POINT["temp_c"]).items()}


def test_main_agrees_plainly(monkeypatch, capsys):
    monkeypatch.setattr(ktc_noise, "measure", lambda *args: faked(scaled_formula(1.0), 1.0))
    assert ktc_noise.main([]) == 0
    printed = capsys.readouterr().out
    assert "sampling_v2" in printed and "integrating_v2" in printed
    assert "sampling_gamma = 1.0000" in printed and "integrating_gamma = 1.0000" in printed
    assert "listed miss" not in printed and DISAGREES not in printed


def test_main_lists_the_plain_miss_of_the_kit(monkeypatch, capsys):
    monkeypatch.setattr(ktc_noise, "measure", lambda *args: faked(scaled_formula(0.874), 0.874))
    assert ktc_noise.main([]) == 0
    printed = capsys.readouterr().out
    assert "sampling_gamma = 0.8740" in printed and "integrating_gamma = 0.8740" in printed
    assert "sampling_r = 15500" in printed and "integrating_r = 15500" in printed
    listed = [line for line in printed.splitlines() if line.startswith(f"listed miss {ktc_noise.LISTED}: ")]
    assert len(listed) == 2 and all(ktc_noise.PLAIN_CAUSE in line and "1.144" in line for line in listed)
    assert DISAGREES not in printed


@pytest.mark.parametrize("wrong", TERMS)
def test_main_disagrees(monkeypatch, capsys, wrong):
    def halved(*args):
        terms = scaled_formula(0.874)
        return faked({**terms, wrong: terms[wrong] / 2}, 0.874)
    monkeypatch.setattr(ktc_noise, "measure", halved)
    assert ktc_noise.main([]) == 1
    lines = capsys.readouterr().out.splitlines()
    printed = [line for line in lines if DISAGREES in line]
    assert len(printed) == 1 and wrong in printed[0] and "x gamma 0.8740" in printed[0]
    listed = [line for line in lines if line.startswith(f"listed miss {ktc_noise.LISTED}: {wrong} ")]
    assert len(listed) == 1 and ktc_noise.PLAIN_CAUSE not in listed[0]


def test_main_fails_on_a_missing_kit(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert ktc_noise.main([]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
