import numpy as np


class LutError(ValueError):
    pass


# KINDS
# finger widths that the layout generators draw, and lengths, in um; pfet_01v8_lvt has no model below L = 0.35
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
KINDS = {
    "nfet_01v8": ((1.0, 2.0, 4.0, 8.0, 16.0), LENGTHS),
    "pfet_01v8": ((1.0, 2.0, 4.0, 8.0, 16.0), LENGTHS),
    "nfet_01v8_lvt": ((0.42, 1.0, 2.0, 4.0), LENGTHS),
    "pfet_01v8_lvt": ((2.0, 4.0, 8.0), (0.35, 0.5, 1.0, 2.0, 4.0, 8.0)),
}
POLARITY = {"nfet_01v8": "n", "pfet_01v8": "p", "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}

# CORNERS
CORNERS = (("tt", 27), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125), ("sf", -40), ("sf", 125),
           ("fs", -40), ("fs", 125))

# BIAS AXES
# magnitudes; for a pfet VSG, VSD and the bulk above the source
VGS = (0.0, 1.8, 0.025)  # start, stop, step
VDS = (0.0, 1.8, 0.05)
VSB = (0.0, 0.2, 0.4, 0.6)
NOISE_VGS = (0.0, 1.8, 0.05)
NOISE_VDS = (0.1, 0.2, 0.3, 0.5, 0.9, 1.2, 1.8)
NOISE_VSB = (0.0,)
NOISE_FREQUENCIES = (1.0, 1e6)  # flicker at the first, white at the second

# QUANTITIES
# of the device of one finger, as magnitudes
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd")
NOISE = ("noise_thermal", "noise_flicker", "flicker_exponent")


def steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def axes():
    return {"vsb": np.array(VSB, dtype=float), "vgs": steps(*VGS), "vds": steps(*VDS)}


def noise_axes():
    return {"vsb": np.array(NOISE_VSB, dtype=float), "vgs": steps(*NOISE_VGS),
            "vds": np.array(NOISE_VDS, dtype=float)}


def corner_label(process, temp):
    temp = float(temp)
    number = f"{abs(temp):g}"
    return f"{process}_{'m' if temp < 0 else ''}{number}"


def file_name(kind, process, temp):
    return f"{kind}_{corner_label(process, temp)}.npz"


def check_kind(kind):
    if kind not in KINDS:
        raise LutError(f"unknown device kind '{kind}'; the tables hold {', '.join(KINDS)}")
    return kind


def check_corner(process, temp):
    try:
        temp = float(temp)
    except (TypeError, ValueError):
        raise LutError(f"temperature '{temp}' is not a number") from None
    if (process, temp) not in {(name, float(degrees)) for name, degrees in CORNERS}:
        listed = ", ".join(f"{name} {degrees} C" for name, degrees in CORNERS)
        raise LutError(f"no table corner {process} at {temp:g} C; the corners are {listed}")
    return process, temp


def definition(kind):
    """Everything that decides the sweep of one kind, as text for its stamp."""
    widths, lengths = KINDS[check_kind(kind)]
    lines = [f"{kind} {POLARITY[kind]} widths {widths} lengths {lengths}", f"corners {CORNERS}", f"vgs {VGS}",
             f"vds {VDS}", f"vsb {VSB}", f"noise vgs {NOISE_VGS}", f"noise vds {NOISE_VDS}", f"noise vsb {NOISE_VSB}",
             f"noise frequencies {NOISE_FREQUENCIES}", f"quantities {QUANTITIES}", f"noise {NOISE}"]
    return "\n".join(lines)
