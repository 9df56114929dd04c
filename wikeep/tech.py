"""Row template and design rules of IHP SG13G2 as the generator uses them (um)."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise RuntimeError(f"{kit} does not exist; the kit {KIT} is not installed under PDK_ROOT")
    return kit


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def stdcell(*parts):
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / Path(*parts)


GRID = 0.005

# row template, read from sg13g2_inv_1 and sg13g2_fill_1
ROW_HEIGHT = 3.78
SITE = "CoreSite"
SITE_WIDTH = 0.48
RAIL_HALF = 0.22                  # Metal1 rails centred on y = 0 and y = ROW_HEIGHT
SUBTIE_Y = (-0.15, 0.15)          # Activ under VSS
SUBTIE_PSD_Y = (-0.18, 0.18)
NWTIE_Y = (3.63, 3.93)            # Activ under VDD
NWELL_Y = (1.75, 4.17)
NWELL_OVERHANG = 0.24
PSD_BAND_Y = (1.76, 3.60)
PSD_OVERHANG = 0.07
TIE_CONT_PITCH = 0.48             # tie contacts at x = 0.24 + 0.48 k
TIE_CONT_Y = {"VSS": (-0.08, 0.08), "VDD": (3.70, 3.86)}

# routing grid of the tech LEF and of the platform
M1_TRACK_PITCH = 0.42             # Metal1 tracks at y = 0.42 k
M2_TRACK_PITCH = 0.42             # make_tracks Metal2 -x_pitch 0.42
VIA1_SIZE = 0.19
VIA1_ENC_SIDE = 0.01              # V1.c
VIA1_ENC_END = 0.05               # V1.c1
PIN_MIN_LENGTH = 0.65
PIN_HEIGHT = VIA1_SIZE + 2 * VIA1_ENC_SIDE

# design rules (SG13G2 layout rules, values of the kit's KLayout deck)
RULES = {
    "NW.b1": 1.80,    # PWell between NWells of different nets
    "NW.c": 0.31,     # NWell enclosure of P+ Activ
    "NW.d": 0.31,     # NWell space to N+ Activ
    "NW.e": 0.24,     # NWell enclosure of NWell tie
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,    # source and drain extension past the gate
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,    # end cap past Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "Gat.e": 0.09,    # area
    "pSD.c": 0.18,
    "pSD.d": 0.18,
    "pSD.i": 0.30,
    "pSD.d1": 0.03,   # added to pSD.i between a pFET and an NWell tie
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # Cont on Activ space to GatPoly
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,    # Metal1 end cap enclosure of Cont
    "M1.d": 0.09,     # area
    "V1.a": 0.19,
    "V1.c": 0.01,
    "V1.c1": 0.05,
}


def rule(name):
    return RULES[name]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def row_template(width):
    """Kit edges of a row cell of the given width, as (layer, x1, y1, x2, y2)."""
    if width <= 0 or abs(width / SITE_WIDTH - round(width / SITE_WIDTH)) > 1e-6:
        raise ValueError(f"cell width {width} is not a whole number of {SITE_WIDTH} um sites")
    h = ROW_HEIGHT
    return [
        ("Metal1", 0.0, -RAIL_HALF, width, RAIL_HALF),
        ("Metal1", 0.0, h - RAIL_HALF, width, h + RAIL_HALF),
        ("Activ", 0.0, SUBTIE_Y[0], width, SUBTIE_Y[1]),
        ("pSD", -PSD_OVERHANG, SUBTIE_PSD_Y[0], width + PSD_OVERHANG, SUBTIE_PSD_Y[1]),
        ("Activ", 0.0, NWTIE_Y[0], width, NWTIE_Y[1]),
        ("NWell", -NWELL_OVERHANG, NWELL_Y[0], width + NWELL_OVERHANG, NWELL_Y[1]),
        ("pSD", -PSD_OVERHANG, PSD_BAND_Y[0], width + PSD_OVERHANG, PSD_BAND_Y[1]),
    ]


GDS_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
