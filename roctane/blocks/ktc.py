import math

from roctane.loop.models import BOLTZMANN, checked


def thermal_v2(capacitance, temperature_k):
    """kT/C in V^2 of one capacitor."""
    capacitance = checked("kT/C capacitance", "F", capacitance, positive=True)
    temperature_k = checked("kT/C temperature", "K", temperature_k, positive=True)
    return BOLTZMANN * temperature_k / capacitance


def sampling_v2(cs_f, temperature_k):
    """Sampling phase, one side: the switches' noise held on Cs when the phase opens."""
    return thermal_v2(cs_f, temperature_k)


def integrating_v2(cs_f, temperature_k):
    """Integrating phase, one side, referred to the input: the switches' noise in series with Cs, transferred
    to Ci through an ideal virtual ground. The OTA's own noise is a separate figure."""
    return thermal_v2(cs_f, temperature_k)


def in_band_v2(cs_f, temperature_k, osr):
    """Both phases, both sides, differential and input-referred, the share that falls in band."""
    osr = checked("osr", "1", osr, positive=True)
    return 2 * (sampling_v2(cs_f, temperature_k) + integrating_v2(cs_f, temperature_k)) / osr


def cs_for(in_band_limit_v2, temperature_k, osr):
    """The least Cs whose in-band kT/C, by in_band_v2, is the limit."""
    in_band_limit_v2 = checked("in-band kT/C limit", "V^2", in_band_limit_v2, positive=True)
    unit = in_band_v2(1.0, temperature_k, osr)
    return unit / in_band_limit_v2


def kelvin(celsius):
    kelvin_value = float(celsius) + 273.15
    if not math.isfinite(kelvin_value) or kelvin_value <= 0:
        raise ValueError(f"temperature {celsius} C is below absolute zero")
    return kelvin_value
