"""IHP SG13G2 kit facts."""

import os
from pathlib import Path

NAME = "ihp-sg13g2"

# Devices
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
PCELL_LIBRARY = "SG13_dev"
PCELL = {"n": "nmos", "p": "pmos", "ptap": "ptap1", "ntap": "ntap1"}
TECHNOLOGY = "sg13g2"

# Model sections of cornerMOSlv.lib
CORNER_FILE = "cornerMOSlv.lib"
CORNER_SECTIONS = {
    "tt": "mos_tt",
    "ss": "mos_ss",
    "ff": "mos_ff",
    "sf": "mos_sf",
    "fs": "mos_fs",
}
CHARACTERISED_TEMPS_C = (-40, 27, 125)
CHARACTERISED_SUPPLIES = (1.14, 1.2, 1.26)
# The specification's corners also at 0 and 60 C, the temperatures of coarse_overlap between the grid's
CHARACTERISED_EXTRA = tuple((p, t, v) for p, v in (("tt", 1.2), ("ss", 1.14), ("ff", 1.26)) for t in (0, 60))

# Supply
VDD_NOMINAL = 1.2
VDD_TOLERANCE = 0.05

# Grid and device limits, in um
GRID_UM = 0.005
DBU_UM = 0.001
W_MIN_UM = 0.15
L_MIN_UM = 0.13
# Narrow fingers must sit on 10 nm, or the PCell draws no contacts
NARROW_FINGER_UM = 0.3
NARROW_FINGER_STEP_UM = 0.01

# GDS layers (layer, datatype)
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "topmetal2": (134, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "nwell": (31, 0),
    "text": (63, 0),
    "prboundary": (189, 4),
}
PIN_TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
PIN_SHAPE = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2)}
LEF_LAYER = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3"}

# Design rules used by the layout generator, in um
RULES = {
    "gat_space": 0.18,
    "gat_ext": 0.18,
    "cnt_size": 0.16,
    "cnt_space": 0.18,
    "cnt_poly_enc": 0.07,
    "m1_width": 0.16,
    "m1_space": 0.18,
    "m1_wide_space": 0.22,
    "m1_area": 0.09,
    "via1_size": 0.19,
    "via1_space": 0.22,
    "via1_m1_end": 0.05,
    "mn_width": 0.20,
    "mn_space": 0.21,
    "mn_area": 0.144,
    "vian_size": 0.19,
    "vian_space": 0.22,
    "vian_end": 0.05,
    "nwell_enc_pactiv": 0.31,
    "nwell_space_nactiv": 0.31,
    "nwell_enc_ntap": 0.24,
    "ntap_width": 1.0,
    "tap_size": 0.78,
    "latchup_um": 20.0,
}

# Space beside a wide line, in um: (rule, layers, wider than, parallel run above, space at least).
# A run of None counts any facing run; the kit's M1.e asks a run above 1 um, the plan's table none.
WIDE_METAL = (
    ("M1.e", ("metal1",), 0.3, None, 0.22),
    ("Mn.e", ("metal2", "metal3", "metal4", "metal5"), 0.39, 1.0, 0.24),
    ("M1.f/Mn.f", ("metal1", "metal2", "metal3", "metal4", "metal5"), 10.0, 10.0, 0.6),
    ("TM2.bR", ("topmetal2",), 5.0, 50.0, 5.0),
)


def pdk_root():
    """Return $PDK_ROOT as a Path; fail where it is not set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def kit_dir():
    """Return the kit's folder under $PDK_ROOT."""
    return pdk_root() / NAME


def klayout_path():
    """Return the folder that KLAYOUT_PATH must name for the SG13_dev PCells."""
    return kit_dir() / "libs.tech" / "klayout"


def model_dir():
    """Return the folder of the ngspice model libraries."""
    return kit_dir() / "libs.tech" / "ngspice" / "models"


def corner_include(process):
    """Return the .lib line that selects a process corner."""
    return f".lib {model_dir() / CORNER_FILE} {CORNER_SECTIONS[process]}"


def snap(value_um):
    """Round a length in um to the kit's grid."""
    steps = round(value_um / GRID_UM)
    return round(steps * GRID_UM, 6)


def on_grid(value_um):
    """Tell whether a length in um lies on the kit's grid."""
    return abs(value_um / GRID_UM - round(value_um / GRID_UM)) < 1e-6
