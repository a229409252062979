"""SG13G2 layers and rules."""

# Layers as (layer, datatype) in the kit's GDS map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Substrate": (40, 0),
    "TEXT": (63, 0),
    "Recog.diode": (99, 31),
}

# Database unit and drawing grid in um
DBU = 0.001
GRID = 0.005

# Rules used by the generators, named as the kit's DRC deck names them (um)
RULES = {
    "NW.a": 0.62,    # NWell width
    "NW.b1": 1.80,   # PWell width between NWell regions of different nets
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to external N+Activ
    "NW.e": 0.24,    # NWell enclosure of an NWell tie
    "NW.f": 0.24,    # NWell space to a substrate tie
    "NBL.a": 1.00,   # nBuLay width
    "NBL.d": 2.20,   # PWell width between nBuLay and NWell of different nets
    "NBL.e": 1.00,   # nBuLay space to unrelated N+Activ
    "NBL.f": 0.50,   # nBuLay space to unrelated P+Activ
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Gat.a": 0.13,   # GatPoly width
    "Gat.b": 0.18,   # GatPoly space
    "Gat.c": 0.18,   # GatPoly end cap over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to unrelated N+Activ in PWell
    "pSD.j": 0.30,   # pSD space to an NFET gate
    "Cnt.a": 0.16,   # Cont width
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c1": 0.05,   # Metal1 end-cap enclosure of Cont
    "M2.a": 0.20,    # Metal2 width
    "M2.b": 0.21,    # Metal2 space
    "V1.a": 0.19,    # Via1 width
    "V1.b": 0.22,    # Via1 space
    "V1.c": 0.01,    # Metal1 enclosure of Via1
    "V2.a": 0.19,    # Via2 width
    "V2.b": 0.22,    # Via2 space
    "V2.c": 0.005,   # Metal2 enclosure of Via2
    "M3.a": 0.20,    # Metal3 width
    "M3.b": 0.21,    # Metal3 space
    "V3.a": 0.19,    # Via3 width
    "V3.b": 0.22,    # Via3 space
    "V3.c": 0.005,   # Metal3 enclosure of Via3
    "M4.a": 0.20,    # Metal4 width
    "M4.b": 0.21,    # Metal4 space
    "M4.e": 0.24,    # Metal4 space beside a line wider than 0.195 um over a run of 1 um
    "V4.a": 0.19,    # Via4 width
    "V4.b": 0.22,    # Via4 space
    "V4.c": 0.005,   # Metal4 enclosure of Via4
    "M5.a": 0.20,    # Metal5 width
    "M5.b": 0.21,    # Metal5 space
    "TV1.a": 0.42,   # TopVia1 width, exact
    "TV1.b": 0.42,   # TopVia1 space
    "TV1.c": 0.10,   # Metal5 enclosure of TopVia1
    "TV1.d": 0.42,   # TopMetal1 enclosure of TopVia1
    "TM1.a": 1.64,   # TopMetal1 width
    "TM1.b": 1.64,   # TopMetal1 space
    "MIM.a": 1.14,   # MIM width
    "MIM.b": 0.60,   # MIM space
    "MIM.c": 0.60,   # Metal5 enclosure of MIM
    "MIM.d": 0.36,   # MIM enclosure of TopVia1
    "MIM.f": 1.30,   # MIM area, um2, at least
    "MIM.g": 5625.0, # MIM area of one device, um2, at most
    "LU.b": 20.0,    # N+Activ in PWell to a substrate tie, at most
}

# Device limits of sg13_lv_nmos and sg13_lv_pmos
MOS_MIN_W = 0.15
MOS_MIN_L = 0.13

NMOS_MODEL = "sg13_lv_nmos"
PMOS_MODEL = "sg13_lv_pmos"


class ParameterError(ValueError):
    """A generator parameter that the kit cannot draw."""


def on_grid(value):
    """True when a length in um lies on the drawing grid."""
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def check_length(name, value, minimum, maximum=None):
    """Reject a negative, off-grid, below-minimum or above-maximum length in um."""
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a number of um, got {value!r}")
    if value != value or value in (float("inf"), float("-inf")):
        raise ParameterError(f"{name} = {value} um is not a finite number")
    if value < 0:
        raise ParameterError(f"{name} = {value} um is negative")
    if not on_grid(value):
        raise ParameterError(f"{name} = {value} um is off the {GRID} um grid")
    if value < minimum - 1e-9:
        raise ParameterError(f"{name} = {value} um is below the minimum of {minimum} um")
    if maximum is not None and value > maximum + 1e-9:
        raise ParameterError(f"{name} = {value} um is above the maximum of {maximum} um")
    return value


def check_count(name, value, minimum=1, maximum=None):
    """Reject a count that is not a whole number between the minimum and the maximum."""
    if not isinstance(value, int) or isinstance(value, bool):
        raise ParameterError(f"{name} must be a whole number, got {value!r}")
    if value < minimum:
        raise ParameterError(f"{name} = {value} is below the minimum of {minimum}")
    if maximum is not None and value > maximum:
        raise ParameterError(f"{name} = {value} is above the maximum of {maximum}")
    return value


def dbu(value):
    """Convert um to database units."""
    return int(round(value / DBU))
