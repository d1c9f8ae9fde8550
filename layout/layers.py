import klayout.db as db


def _layer(name, purpose, number, datatype):
    return db.LayerInfo(number, datatype, f"{name}.{purpose}")


ACTIV = _layer("Activ", "drawing", 1, 0)
ACTIV_MASK = _layer("Activ", "mask", 1, 20)
GATPOLY = _layer("GatPoly", "drawing", 5, 0)
CONT = _layer("Cont", "drawing", 6, 0)
NSD = _layer("nSD", "drawing", 7, 0)
NSD_BLOCK = _layer("nSD", "block", 7, 21)
METAL1 = _layer("Metal1", "drawing", 8, 0)
METAL1_PIN = _layer("Metal1", "pin", 8, 2)
METAL1_TEXT = _layer("Metal1", "text", 8, 25)
METAL2 = _layer("Metal2", "drawing", 10, 0)
METAL2_PIN = _layer("Metal2", "pin", 10, 2)
METAL2_TEXT = _layer("Metal2", "text", 10, 25)
PSD = _layer("pSD", "drawing", 14, 0)
VIA1 = _layer("Via1", "drawing", 19, 0)
RES = _layer("RES", "drawing", 24, 0)
TRANS = _layer("TRANS", "drawing", 26, 0)
SALBLOCK = _layer("SalBlock", "drawing", 28, 0)
VIA2 = _layer("Via2", "drawing", 29, 0)
METAL3 = _layer("Metal3", "drawing", 30, 0)
METAL3_PIN = _layer("Metal3", "pin", 30, 2)
METAL3_TEXT = _layer("Metal3", "text", 30, 25)
EMWIND = _layer("EmWind", "drawing", 33, 0)
VIA3 = _layer("Via3", "drawing", 49, 0)
METAL4 = _layer("Metal4", "drawing", 50, 0)
METAL4_PIN = _layer("Metal4", "pin", 50, 2)
METAL4_TEXT = _layer("Metal4", "text", 50, 25)
HEATTRANS = _layer("HeatTrans", "drawing", 51, 0)
HEATRES = _layer("HeatRes", "drawing", 52, 0)
TEXT = _layer("TEXT", "drawing", 63, 0)
VIA4 = _layer("Via4", "drawing", 66, 0)
METAL5 = _layer("Metal5", "drawing", 67, 0)
METAL5_PIN = _layer("Metal5", "pin", 67, 2)
METAL5_TEXT = _layer("Metal5", "text", 67, 25)
EXTBLOCK = _layer("EXTBlock", "drawing", 111, 0)
TOPVIA1 = _layer("TopVia1", "drawing", 125, 0)
TOPMETAL1 = _layer("TopMetal1", "drawing", 126, 0)
TOPMETAL1_PIN = _layer("TopMetal1", "pin", 126, 2)
TOPMETAL1_TEXT = _layer("TopMetal1", "text", 126, 25)
POLYRES = _layer("PolyRes", "drawing", 128, 0)
TOPVIA2 = _layer("TopVia2", "drawing", 133, 0)
TOPMETAL2 = _layer("TopMetal2", "drawing", 134, 0)
TOPMETAL2_PIN = _layer("TopMetal2", "pin", 134, 2)
PR_BOUNDARY = _layer("prBoundary", "boundary", 189, 4)

ALL = tuple(value for value in dict(globals()).values() if isinstance(value, db.LayerInfo))

# routing layers from bottom to top, each with its pin and text purposes
METALS = {
    "Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
    "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
    "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
    "Metal4": (METAL4, METAL4_PIN, METAL4_TEXT),
    "Metal5": (METAL5, METAL5_PIN, METAL5_TEXT),
    "TopMetal1": (TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT),
}


def by_name(name):
    """Drawing layer of a kit layer name such as "Metal2" or "Activ"."""
    for info in ALL:
        if info.name == f"{name}.drawing":
            return info
    raise KeyError(f"no drawing layer named {name!r} in the layer map")


def by_numbers(number, datatype):
    for info in ALL:
        if (info.layer, info.datatype) == (number, datatype):
            return info
    raise KeyError(f"layer {number}/{datatype} is not in the layer map")
