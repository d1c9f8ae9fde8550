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


def landing_count(width, supply_current, template=None):
    """Landings of each supply: one per max_spacing of width and one per current_per_landing of supply current (mA)."""
    template = _template(template)
    if isinstance(supply_current, bool) or not isinstance(supply_current, (int, float)) or not supply_current > 0:
        raise ValueError(f"supply current {supply_current!r} mA is not a positive number")
    by_width = math.ceil(width / template.nm("strap.max_spacing"))
    by_current = math.ceil(supply_current / template.positive("strap.current_per_landing"))
    return max(1, by_width, by_current)


def landing_centres(width, supply_current, template=None):
    """x centres of the VEE and VCC strap landings for a cell width and its supply current at the em corner.

    The landings sit in evenly spaced slots, VEE and VCC in the order VEE,
    VCC, VCC, VEE, and so on, so that with an even count the landings of a
    mirrored cell are mirrored too and share its current evenly. Neighbouring
    slots are a pad and the TopMetal1 space apart, so that a vertical strap
    of one supply never meets a pad of the other.
    """
    template = _template(template)
    pad = template.nm("strap.pad_width")
    count = landing_count(width, supply_current, template)
    slot = width // (2 * count)
    needed = pad + kit.TOPMETAL1_SPACE
    if slot < needed:
        raise ValueError(f"cell width {width} nm leaves {slot} nm per landing slot for {count} landings of each supply, under the {needed} nm that a pad and its space need")
    centres = {"VEE": [], "VCC": []}
    for index in range(2 * count):
        net = "VEE" if index % 4 in (0, 3) else "VCC"
        centres[net].append(kit.snap_down((2 * index + 1) * width // (4 * count)))
    return centres


def strap_landing(cell, net, x, template=None):
    """A via stack from the top rail metal up to a strap pad centred at x nm on the rail; returns the pad.

    Each metal of the stack keeps its keep-out from the cell's outer edge,
    so that landings of cells that share the rail meet at any offset.
    """
    template = _template(template)
    key = f"rail.{net.lower()}"
    half = template.nm("strap.pad_width") // 2
    if 2 * half < kit.TOPMETAL1_WIDTH:
        raise ValueError(f"strap pad width {2 * half} nm is under the TopMetal1 minimum width")
    bottom, top = template.nm(f"{key}.y_bottom"), template.nm(f"{key}.y_top")
    height = template.nm("cell.height")
    keep_out = template.margins("keep_out")
    metals = template.names(f"{key}.layers")
    stack = kit.STACK[kit.STACK.index(metals[-1]) :]
    if stack[-1] != template.name("strap.layer"):
        raise ValueError(f"the strap layer {template.name('strap.layer')} is not the top of the stack {stack}")

    def on(metal):
        margin = keep_out.get(metal, 0)
        return db.Box(x - half, max(bottom, margin), x + half, min(top, height - margin))

    for lower, upper in zip(stack, stack[1:]):
        cut = kit.cut_between(lower, upper)
        shared = on(lower) & on(upper)
        shapes.via_array(cell, cut.name, shared, metals=False)
        shapes.rectangle(cell, layers.by_name(upper), on(upper))
    pad = on(stack[-1])
    shapes.label(cell, stack[-1], pad, net)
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


def frame(cell, width, supply_current, template=None):
    """Rails, strap landings, edge ties, VB rail and PR boundary for a cell of width nm; returns the Frame.

    supply_current is the cell's supply current at the em corner in mA,
    which sets the number of landings.
    """
    template = _template(template)
    _check_width(width, template)
    result = Frame(width, template.nm("cell.height"), boundary(cell, width, template))
    for net in ("VEE", "VCC"):
        result.rails[net] = rail(cell, net, width, template)
    result.edge_ties = edge_ties(cell, width, template)
    result.bias = bias_rail(cell, width, template)
    for net, centres in landing_centres(width, supply_current, template).items():
        result.landings[net] = [strap_landing(cell, net, x, template) for x in centres]
    check_bias_isolation(cell, template)
    return result

