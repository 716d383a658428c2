GRID = 0.005  # manufacturing grid, um
DBU = 0.001

# Rule names follow the kit's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc).
# Rules marked (magic) are checked only by the DRC section of libs.tech/magic/sky130A.tech
# and carry its names. Rules marked (periphery) are checked by neither deck and come from
# the SkyWater periphery rules.

# DRAWING LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "boundary": (235, 4),
}

# LABEL AND PIN PURPOSES
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# NWELL AND IMPLANTS
NWELL_WIDTH = 0.84  # nwell.1
NWELL_SPACE = 1.27  # nwell.2a
NWELL_ENC_PDIFF = 0.18  # diff/tap.8 (magic)
NWELL_ENC_NTAP = 0.18  # diff/tap.10 (magic)
NWELL_SPACE_NDIFF = 0.34  # diff/tap.9 (magic)
NWELL_SPACE_PTAP = 0.13  # diff/tap.11 (magic)
IMPLANT_WIDTH = 0.38  # nsdm.2, psdm.2
IMPLANT_SPACE = 0.38  # nsdm.1, psdm.1
IMPLANT_ENC_DIFF = 0.125  # nsd.5a, psd.5a (periphery)
LVTN_WIDTH = 0.38  # lvtn.1a
LVTN_SPACE = 0.38  # lvtn.2
LVTN_ENC_GATE = 0.18  # lvtn.4b (periphery)
NPC_WIDTH = 0.27  # npc.1
NPC_SPACE = 0.27  # npc.2
NPC_ENC_POLY_LICON = 0.1  # licon.15 (periphery)
NPC_SPACE_DIFF_LICON = 0.09  # licon.4

# DIFFUSION AND TAP
DIFF_WIDTH = 0.15  # difftap.1_a
DIFFTAP_SPACE = 0.27  # difftap.3
GATE_WIDTH_MIN = 0.42  # diff/tap.2 (magic), also the narrowest model bin of every 1.8 V kind
TAP_AREA = 0.07011  # nsd.10b, psd.10b (magic)

# POLY
POLY_WIDTH = 0.15  # poly.1a
POLY_SPACE = 0.21  # poly.2
POLY_SPACE_DIFF = 0.075  # poly.4 (magic)
POLY_SPACE_TAP = 0.055  # poly.5 (magic)
DIFF_EXT_GATE = 0.25  # poly.7 (magic)
POLY_EXT_GATE = 0.13  # poly.8 (magic)
PFET_LVT_L_MIN = 0.35  # poly.1b (magic), also the model bins

# LICON
LICON_SIZE = 0.17  # licon.3
LICON_SPACE = 0.17  # licon.2
DIFF_ENC_LICON = 0.04  # licon.5a (magic)
DIFF_ENC_LICON_ONE_WAY = 0.06  # licon.5c (magic)
TAP_ENC_LICON_ONE_WAY = 0.12  # licon.7 (magic)
POLY_ENC_LICON = 0.05  # licon.8 (magic)
POLY_ENC_LICON_ONE_WAY = 0.08  # licon.8a (magic)
LICON_SPACE_GATE = 0.055  # licon.11 (magic)
POLY_LICON_SPACE_DIFF = 0.19  # licon.14 (magic)
POLY_LICON_SPACE_PDIFF = 0.235  # licon.9 + psdm.5a (magic)

# LI1
LI_WIDTH = 0.17  # li.1
LI_SPACE = 0.17  # li.3
LI_ENC_LICON_ONE_WAY = 0.08  # li.5
LI_AREA = 0.0561  # li.6

# MCON AND MET1
MCON_SIZE = 0.17  # ct.1_a, ct.1_b
MCON_SPACE = 0.19  # ct.2
MET1_WIDTH = 0.14  # m1.1
MET1_SPACE = 0.14  # m1.2
MET1_WIDE_SPACE = 0.28  # m1.3ab, next to metal over 3 um wide
MET1_ENC_MCON = 0.03  # m1.4
MET1_ENC_MCON_ONE_WAY = 0.06  # m1.5
MET1_AREA = 0.083  # m1.6

# VIA AND MET2
VIA_SIZE = 0.15  # via.1a_a, via.1a_b
VIA_SPACE = 0.17  # via.2
MET1_ENC_VIA = 0.055  # via.4a
MET1_ENC_VIA_ONE_WAY = 0.085  # via.5a
MET2_WIDTH = 0.14  # m2.1
MET2_SPACE = 0.14  # m2.2
MET2_ENC_VIA = 0.055  # m2.4
MET2_ENC_VIA_ONE_WAY = 0.085  # m2.5
MET2_AREA = 0.0676  # m2.6

# VIA2 AND MET3
VIA2_SIZE = 0.2  # via2.1a_a, via2.1a_b
VIA2_SPACE = 0.2  # via2.2
MET2_ENC_VIA2 = 0.04  # via2.4
MET2_ENC_VIA2_ONE_WAY = 0.085  # via2.5
MET3_WIDTH = 0.3  # m3.1
MET3_SPACE = 0.3  # m3.2
MET3_ENC_VIA2 = 0.065  # m3.4
MET3_AREA = 0.24  # m3.6

# VIA3 AND MET4
VIA3_SIZE = 0.2  # via3.1_a, via3.1_b
VIA3_SPACE = 0.2  # via3.2
MET3_ENC_VIA3 = 0.06  # via3.4
MET3_ENC_VIA3_ONE_WAY = 0.09  # via3.5
MET4_WIDTH = 0.3  # m4.1
MET4_SPACE = 0.3  # m4.2
MET4_ENC_VIA3 = 0.065  # m4.3
MET4_AREA = 0.24  # m4.4a

# MIM CAPACITOR
CAPM_WIDTH = 1.0  # capm.1
CAPM_SPACE = 0.84  # capm.2a
MET3_ENC_CAPM = 0.14  # capm.3
CAPM_ENC_VIA3 = 0.14  # capm.4
CAPM_SPACE_VIA3 = 0.14  # capm.5
CAPM_SPACE_MET3 = 1.34  # capm.11, 0.5 in the KLayout deck and 1.34 in Magic's
CAPM_SPACE_VIA2 = 0.14  # capm.8 (magic, 0.1 beyond the via2 enclosure)
MET3_BOTTOM_PLATE_SPACE = 1.2  # capm.2b

# Metal stack order and each metal's own rules, for the routing helpers.
METALS = ["li1", "met1", "met2", "met3", "met4"]
METAL_WIDTH = {"li1": LI_WIDTH, "met1": MET1_WIDTH, "met2": MET2_WIDTH, "met3": MET3_WIDTH, "met4": MET4_WIDTH}
METAL_SPACE = {"li1": LI_SPACE, "met1": MET1_SPACE, "met2": MET2_SPACE, "met3": MET3_SPACE, "met4": MET4_SPACE}
METAL_AREA = {"li1": LI_AREA, "met1": MET1_AREA, "met2": MET2_AREA, "met3": MET3_AREA, "met4": MET4_AREA}

# One entry for each cut between neighbouring metals: the cut layer, its size and space,
# and the enclosure below and above it as (all round, on one pair of opposite sides).
CUTS = {
    ("li1", "met1"): ("mcon", MCON_SIZE, MCON_SPACE, (0.0, 0.0), (MET1_ENC_MCON, MET1_ENC_MCON_ONE_WAY)),
    ("met1", "met2"): ("via", VIA_SIZE, VIA_SPACE, (MET1_ENC_VIA, MET1_ENC_VIA_ONE_WAY), (MET2_ENC_VIA, MET2_ENC_VIA_ONE_WAY)),
    ("met2", "met3"): ("via2", VIA2_SIZE, VIA2_SPACE, (MET2_ENC_VIA2, MET2_ENC_VIA2_ONE_WAY), (MET3_ENC_VIA2, MET3_ENC_VIA2)),
    ("met3", "met4"): ("via3", VIA3_SIZE, VIA3_SPACE, (MET3_ENC_VIA3, MET3_ENC_VIA3_ONE_WAY), (MET4_ENC_VIA3, MET4_ENC_VIA3)),
}

# DEVICES
# Magic names the device from the layers over the gate (cifinput of sky130A.tech): nfet is
# diff, poly and nsdm; nfetlvt adds lvtn. pfet is diff and poly without nsdm, lvtn or hvtp;
# pfetlvt adds lvtn. hvtp would make a pfet_01v8_hvt, so no kind here draws it.
MOS_KINDS = {
    "nfet_01v8": {"implant": "nsdm", "well": None, "lvtn": False, "l_min": 0.15},
    "nfet_01v8_lvt": {"implant": "nsdm", "well": None, "lvtn": True, "l_min": 0.15},
    "pfet_01v8": {"implant": "psdm", "well": "nwell", "lvtn": False, "l_min": 0.15},
    "pfet_01v8_lvt": {"implant": "psdm", "well": "nwell", "lvtn": True, "l_min": PFET_LVT_L_MIN},
}
# Magic extracts every finger as a device of its own, so each finger needs a model bin
# (nfet_01v8_lvt has none below 0.42 um), although ngspice bins a schematic device by its total W.
FINGER_W_MIN = GATE_WIDTH_MIN
