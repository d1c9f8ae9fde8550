import math
from dataclasses import dataclass, field

import klayout.db as db

from layout import kit, layers, shapes
from layout import template as template_module


@dataclass
class Frame:
    """Geometry of a drawn cell frame, in nm."""

    width: int
    height: int
    boundary: db.Box
    rails: dict = field(default_factory=dict)
    bias: db.Box = None
    edge_ties: list = field(default_factory=list)
    landings: dict = field(default_factory=dict)


def _template(template):
    return template or template_module.load()


def _check_width(width, template):
    if isinstance(width, bool) or not isinstance(width, int):
        raise TypeError(f"cell width must be an integer number of nm, not {width!r}")
    pitch = template.nm("cell.width_pitch")
    if width <= 0 or width % pitch:
        raise ValueError(f"cell width {width} nm is not a positive multiple of the {pitch} nm width pitch")


def _edge_inset(cut):
    """Distance of a cut array from a cell edge, so that abutted cells keep the cut space."""
    return kit.snap_up(-(-cut.array_space // 2))


def rail(cell, net, width, template=None, label=True):
    """The VCC or VEE rail: its metals over the full width, joined by via arrays; returns its box."""
    template = _template(template)
    key = f"rail.{net.lower()}"
    box = db.Box(0, template.nm(f"{key}.y_bottom"), width, template.nm(f"{key}.y_top"))
    metals = template.names(f"{key}.layers")
    for metal in metals:
        shapes.rectangle(cell, layers.by_name(metal), box)
    for lower, upper in zip(metals, metals[1:]):
        cut = kit.cut_between(lower, upper)
        inset = _edge_inset(cut)
        shapes.via_array(cell, cut.name, db.Box(inset, box.bottom, width - inset, box.top), metals=False)
    if label:
        shapes.label(cell, metals[0], box, net)
    return box


def bias_rail(cell, width, template=None, label=True):
    """The VB rail on its track over the full width; returns its box."""
    template = _template(template)
    box = db.Box(0, template.nm("bias_rail.y_bottom"), width, template.nm("bias_rail.y_top"))
    metal = template.name("bias_rail.layer")
    shapes.rectangle(cell, layers.by_name(metal), box)
    if label:
        shapes.label(cell, metal, box, template.name("bias_rail.net"))
    return box


def landing_centres(width, template=None):
    """x centres of the VEE and VCC strap landings for a cell width.

    Each supply gets one landing per max_spacing of width, evenly spread, and
    the two supplies alternate, so that straps of both can run across the
    cell at TopMetal1 spacing and no pad comes within half that spacing of
    a cell edge.
    """
    template = _template(template)
    pad = template.nm("strap.pad_width")
    count = max(1, math.ceil(width / template.nm("strap.max_spacing")))
    share = width // count
    needed = 2 * (pad + kit.TOPMETAL1_SPACE)
    if share < needed:
        raise ValueError(f"cell width {width} nm leaves {share} nm per landing pair, under the {needed} nm that two pads need")
    centres = {"VEE": [], "VCC": []}
    for index in range(count):
        start = index * width // count
        centres["VEE"].append(kit.snap_down(start + share // 4))
        centres["VCC"].append(kit.snap_down(start + 3 * share // 4))
    return centres


def strap_landing(cell, net, x, template=None):
    """A via stack from the top rail metal up to a strap pad centred at x nm on the rail; returns the pad."""
    template = _template(template)
    key = f"rail.{net.lower()}"
    half = template.nm("strap.pad_width") // 2
    if 2 * half < kit.TOPMETAL1_WIDTH:
        raise ValueError(f"strap pad width {2 * half} nm is under the TopMetal1 minimum width")
    pad = db.Box(x - half, template.nm(f"{key}.y_bottom"), x + half, template.nm(f"{key}.y_top"))
    top_rail = template.names(f"{key}.layers")[-1]
    shapes.via_stack(cell, pad, template.name("strap.layer"), bottom=top_rail)
    shapes.label(cell, template.name("strap.layer"), pad, net)
    return pad


def edge_ties(cell, width, template=None):
    """The contacted ptap strip under VEE along the full width; returns the Metal1 tie boxes.

    The strip is as wide as the narrowest tap ring and centred on the rail.
    Activ and pSD run the full width, Activ held back from the cell edges by
    half the Activ space. Metal1 comes in short ties on the width tracks
    (all but the two at the cell edges), each with a contact and a Via1 up
    to the rail, so that no Metal1 runs along the rail.
    """
    template = _template(template)
    names = set(template.names("edge_strip.layers"))
    if names != {"Activ", "pSD", "Cont", "Metal1"}:
        raise ValueError(f"edge strip layers {sorted(names)} are not the Activ, pSD, Cont and Metal1 that edge_ties draws")
    vee_bottom, vee_top = template.nm("rail.vee.y_bottom"), template.nm("rail.vee.y_top")
    strip = template.nm("tap_ring.min_width")
    centre = kit.snap_down((vee_bottom + vee_top) // 2)
    bottom, top = centre - strip // 2, centre - strip // 2 + strip
    activ_inset = kit.snap_up(-(-kit.ACTIV_SPACE // 2))
    activ = db.Box(activ_inset, bottom, width - activ_inset, top)

    shapes.rectangle(cell, layers.ACTIV, activ)
    shapes.rectangle(cell, layers.PSD, db.Box(0, bottom - kit.PSD_ACTIV_ENCLOSURE, width, top + kit.PSD_ACTIV_ENCLOSURE))

    via1 = kit.CUTS["Via1"]
    cont = kit.CUTS["Cont"]
    tie_width = max(via1.size + 2 * via1.below_enclosure, cont.size + 2 * cont.below_enclosure)
    pitch = template.nm("cell.width_pitch")
    ties = []
    for track in range(1, width // pitch - 1):
        x = kit.snap_down(track * pitch + pitch // 2 - tie_width // 2)
        tie = db.Box(x, bottom, x + tie_width, top)
        if tie.left - cont.below_enclosure < activ.left or tie.right + cont.below_enclosure > activ.right:
            continue
        shapes.via_array(cell, "Cont", tie, metals=False)
        shapes.via_array(cell, "Via1", tie, metals=False)
        shapes.rectangle(cell, layers.METAL1, tie)
        ties.append(tie)
    if not ties:
        raise ValueError(f"cell width {width} nm leaves no room for an edge tie")
    return ties


def boundary(cell, width, template=None):
    template = _template(template)
    box = db.Box(0, 0, width, template.nm("cell.height"))
    shapes.rectangle(cell, db.LayerInfo(*template.layer("boundary.layer")), box)
    return box


def signal_pin(cell, net, x, y, template=None):
    """A signal pin of the template's size centred at (x, y) nm, with its label; returns its box."""
    template = _template(template)
    half_width, half_height = template.nm("pin.width") // 2, template.nm("pin.height") // 2
    box = db.Box(x - half_width, y - half_height, x + half_width, y + half_height)
    return shapes.pin(cell, template.name("pin.layer"), box, net)


def pin_pair(cell, net, complement, x, y, template=None):
    """True and complement pins, the complement one pair pitch to the right of the true pin."""
    template = _template(template)
    return (
        signal_pin(cell, net, x, y, template),
        signal_pin(cell, complement, x + template.nm("pin.pair_pitch"), y, template),
    )


def check_bias_isolation(cell, template=None):
    """Raise if a VCC or VEE shape on the VB layer comes closer than the template's isolation spacing."""
    template = _template(template)
    metal = layers.by_name(template.name("bias_rail.layer"))
    vb_box = db.Box(0, template.nm("bias_rail.y_bottom"), cell.bbox().right, template.nm("bias_rail.y_top"))
    others = shapes.region(cell, metal).not_interacting(db.Region(vb_box))
    spacing = template.nm("bias_isolation.spacing")
    if not (others & db.Region(vb_box).sized(spacing - 1)).is_empty():
        raise ValueError(f"{cell.name}: a shape on {metal.name} lies within {spacing} nm of the VB rail")


def frame(cell, width, template=None):
    """Rails, strap landings, edge ties, VB rail and PR boundary for a cell of width nm; returns the Frame."""
    template = _template(template)
    _check_width(width, template)
    result = Frame(width, template.nm("cell.height"), boundary(cell, width, template))
    for net in ("VEE", "VCC"):
        result.rails[net] = rail(cell, net, width, template)
    result.edge_ties = edge_ties(cell, width, template)
    result.bias = bias_rail(cell, width, template)
    for net, centres in landing_centres(width, template).items():
        result.landings[net] = [strap_landing(cell, net, x, template) for x in centres]
    check_bias_isolation(cell, template)
    return result

