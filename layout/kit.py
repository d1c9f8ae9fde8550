from dataclasses import dataclass

from layout import layers

# lengths in nm, from the SG13G2 Layout Rules (rule names in the comments)
DBU = 0.001
GRID = 5

ACTIV_SPACE = 210  # Act.b
PSD_ACTIV_ENCLOSURE = 30  # pSD.c1
METAL1_SPACE = 180  # M1.b
METAL1_WIDE_SPACE = 220  # M1.e, beside a line wider than 0.3 um over a run of more than 1.0 um
TOPMETAL1_WIDTH = 1640  # TM1.a
TOPMETAL1_SPACE = 1640  # TM1.b


@dataclass(frozen=True)
class Cut:
    """A contact or via layer with the metal below and above it.

    Enclosures are the endcap values, applied on every side, so that any
    cut of an array meets both the side and the endcap rule.
    """

    name: str
    cut: object
    below: object
    above: object
    size: int
    space: int
    array_space: int
    array_limit: int
    below_enclosure: int
    above_enclosure: int


CUTS = {
    # Cnt.a, Cnt.b, Cnt.b1 (more than 4 x 4), M1.c1; Activ or GatPoly enclosure Cnt.c / Cnt.d
    "Cont": Cut("Cont", layers.CONT, None, layers.METAL1, 160, 180, 200, 4, 70, 50),
    # V1.a, V1.b, V1.b1 (more than 3 x 3), V1.c1, M2.c1
    "Via1": Cut("Via1", layers.VIA1, layers.METAL1, layers.METAL2, 190, 220, 290, 3, 50, 50),
    # Vn.a, Vn.b, Vn.b1, Vn.c1, Mn.c1
    "Via2": Cut("Via2", layers.VIA2, layers.METAL2, layers.METAL3, 190, 220, 290, 3, 50, 50),
    "Via3": Cut("Via3", layers.VIA3, layers.METAL3, layers.METAL4, 190, 220, 290, 3, 50, 50),
    "Via4": Cut("Via4", layers.VIA4, layers.METAL4, layers.METAL5, 190, 220, 290, 3, 50, 50),
    # TV1.a, TV1.b, TV1.c, TV1.d
    "TopVia1": Cut("TopVia1", layers.TOPVIA1, layers.METAL5, layers.TOPMETAL1, 420, 420, 420, 0, 100, 420),
}

# the metal stack, bottom to top, with the cut that lands on each metal from below
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUT_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4", "TopMetal1": "TopVia1"}


def cut_between(lower, upper):
    """The cut joining two adjacent metals, e.g. cut_between("Metal2", "Metal3")."""
    name = CUT_BELOW.get(upper)
    if name is None or CUTS[name].below.name != f"{lower}.drawing":
        raise ValueError(f"{lower} and {upper} are not adjacent metals")
    return CUTS[name]


def snap_down(value):
    return (value // GRID) * GRID


def snap_up(value):
    return -((-value) // GRID) * GRID
