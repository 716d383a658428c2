import math

import numpy as np

from roctane.gmid import sweep

# a small grid of a made-up device: EKV drain current with channel-length modulation and body effect
AXES = {"widths": [1.0, 2.0], "lengths": [0.5, 1.0], "vsb": [0.0, 0.2, 0.4], "vgs": np.round(np.arange(19) * 0.1, 9),
        "vds": np.round(np.arange(7) * 0.3, 9), "noise_vsb": [0.0], "noise_vgs": np.round(np.arange(10) * 0.2, 9),
        "noise_vds": [0.3, 0.9]}
THERMAL_VOLTAGE = 0.02585
SLOPE = 1.3
VTH0 = 0.45
BODY = 0.4  # V^0.5
SURFACE = 0.8  # 2 phi_F, V
MODULATION = 0.1  # 1/V at L = 1 um
SPECIFIC = 1e-6  # A a square
OXIDE = 8e-3  # F/m^2


def threshold(vsb):
    return VTH0 + BODY * (np.sqrt(SURFACE + vsb) - math.sqrt(SURFACE))


def device(wf, l, vgs, vds, vsb):
    """Every quantity of the made-up device of one finger, and its derivatives by the formula."""
    vth = threshold(vsb)
    x = (vgs - vth) / (2 * SLOPE * THERMAL_VOLTAGE)
    f = np.log1p(np.exp(x))
    sigma = 1 / (1 + np.exp(-x))
    saturation = 1 - np.exp(-vds / THERMAL_VOLTAGE)
    modulation = 1 + MODULATION / l * vds
    scale = SPECIFIC * wf / l
    current = scale * f ** 2 * modulation * saturation
    gm = scale * 2 * f * sigma / (2 * SLOPE * THERMAL_VOLTAGE) * modulation * saturation
    gds = scale * f ** 2 * (MODULATION / l * saturation + modulation * np.exp(-vds / THERMAL_VOLTAGE) / THERMAL_VOLTAGE)
    gmb = gm * BODY / (2 * np.sqrt(SURFACE + vsb)) / SLOPE
    area = wf * l * 1e-12 * OXIDE
    cgg = area * (0.3 + 0.4 * sigma) + 0.2e-15 * wf
    return {"id": current, "gm": gm, "gds": gds, "gmb": gmb, "vth": vth + 0 * vgs + 0 * vds,
            "vdsat": 2 * SLOPE * THERMAL_VOLTAGE * (1 + f) + 0 * vds, "cgg": cgg,
            "cgs": 0.6 * cgg + 0 * vds, "cgd": 0.1 * cgg + 1e-18 * vds, "cdd": 0.15 * cgg + 1e-17 * (1 + vds)}


def arrays(axes=AXES):
    widths, lengths = np.array(axes["widths"]), np.array(axes["lengths"])
    w, l, vsb, vgs, vds = np.meshgrid(widths, lengths, axes["vsb"], axes["vgs"], axes["vds"], indexing="ij")
    data = {name: value.astype(np.float32) for name, value in device(w, l, vgs, vds, vsb).items()}
    w, l, vsb, vgs, vds = np.meshgrid(widths, lengths, axes["noise_vsb"], axes["noise_vgs"], axes["noise_vds"],
                                      indexing="ij")
    gm = device(w, l, vgs, vds, vsb)["gm"]
    data["noise_thermal"] = 4 * 1.380649e-23 * 300 * 0.7 * gm + 1e-30
    data["noise_flicker"] = 1e-14 * gm ** 2 / (w * l) + 1e-34
    data["flicker_exponent"] = np.full(gm.shape, 1.0)
    return data


def write(folder, kind="nfet_01v8", process="tt", temp=27, stamp=None, axes=AXES, data=None):
    """A table file of the made-up device under the name of a kit kind, stamped as current unless told."""
    from roctane.gmid import grid

    path = folder / grid.file_name(kind, process, temp)
    sweep.write_table(path, kind, process, temp, axes, arrays(axes) if data is None else data,
                      sweep.stamp(kind) if stamp is None else stamp)
    return path
