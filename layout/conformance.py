import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout import layers, shapes
from layout import template as template_module

DECKS_PATH = Path(__file__).resolve().parent.parent / "rules" / "decks.toml"
CROSSING_LAYERS = ("Metal4", "TopMetal1")


class TemplateViolation(ValueError):
    pass


@dataclass(frozen=True)
class Finding:
    rule: str
    layer: str
    box: db.Box
    text: str

    def __str__(self):
        left, bottom, right, top = (value / 1000 for value in (self.box.left, self.box.bottom, self.box.right, self.box.top))
        return f"{self.rule}: {self.layer} {self.text} at ({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}) um"


def _deck_lengths(path=DECKS_PATH):
    """Halo and HBT outline of the symmetry deck, in nm, so that the template judges the halo that deck (a) uses."""
    try:
        data = tomllib.loads(Path(path).read_text())
        halo = data["symmetry"]["halo"]
        outline = data["devices"]["npn13G2"]["outline"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise TemplateViolation(f"cannot read the halo and the HBT outline from {path}: {error}") from None
    return round(halo * 1000), round(outline * 1000)


def halo(decks_path=DECKS_PATH):
    """The symmetry deck's halo in nm."""
    return _deck_lengths(decks_path)[0]


def device_outline(instance, decks_path=DECKS_PATH):
    """Outline of a placed kit device as deck (a) takes it: TRANS and the HBT's own tie, or a resistor's EXTBlock."""
    _, npn_outline = _deck_lengths(decks_path)
    child = instance.cell
    trans = shapes.region(child, layers.TRANS)
    if not trans.is_empty():
        return trans.bbox().enlarged(npn_outline, npn_outline).transformed(instance.trans)
    block = shapes.region(child, layers.EXTBLOCK)
    if not block.is_empty():
        return block.bbox().transformed(instance.trans)
    raise TemplateViolation(f"{child.name} is neither an npn13G2 nor an rppd, so it has no outline")


def _exempt(template, width):
    """Shapes that run the full width by design: rails, the edge strip's pSD and the VB rail."""
    exempt = {}
    for net in ("vee", "vcc"):
        rail = db.Box(0, template.nm(f"rail.{net}.y_bottom"), width, template.nm(f"rail.{net}.y_top"))
        for metal in template.names(f"rail.{net}.layers"):
            exempt.setdefault(metal, db.Region()).insert(rail)
    bias = db.Box(0, template.nm("bias_rail.y_bottom"), width, template.nm("bias_rail.y_top"))
    exempt.setdefault(template.name("bias_rail.layer"), db.Region()).insert(bias)
    exempt.setdefault("pSD", db.Region()).insert(
        db.Box(0, template.nm("rail.vee.y_bottom"), width, template.nm("rail.vee.y_top"))
    )
    return exempt


def _cell_size(cell, template):
    boundary = shapes.region(cell, db.LayerInfo(*template.layer("boundary.layer")))
    if boundary.is_empty() or not boundary.is_box():
        raise TemplateViolation(f"{cell.name} has no rectangular PR boundary, so its edges are unknown")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise TemplateViolation(f"{cell.name}'s PR boundary does not start at the origin")
    return box.width(), box.height()


def margins(cell, template=None, paired=()):
    """Shapes that break the keep-out at the top and bottom edges or the side margin at the left and right.

    paired holds the outlines of the paired devices (nm), whose halo must lie
    inside the cell.
    """
    template = template or template_module.load()
    width, height = _cell_size(cell, template)
    keep_out = template.margins("keep_out")
    side = template.margins("side_margin")
    exempt = _exempt(template, width)
    findings = []
    for name in sorted(set(keep_out) | set(side)):
        region = shapes.region(cell, layers.by_name(name))
        if name in exempt:
            region -= exempt[name]
        if region.is_empty():
            continue
        vertical, horizontal = keep_out.get(name, 0), side.get(name, 0)
        allowed = db.Region(db.Box(horizontal, vertical, width - horizontal, height - vertical))
        for polygon in (region - allowed).each():
            box = polygon.bbox()
            if box.left < horizontal or box.right > width - horizontal:
                findings.append(Finding("side margin", name, box, f"lies within {horizontal / 1000:g} um of a side edge"))
            else:
                findings.append(Finding("keep-out", name, box, f"lies within {vertical / 1000:g} um of the top or bottom edge"))

    halo, _ = _deck_lengths()
    inside = db.Box(0, 0, width, height)
    for outline in paired:
        reach = db.Box(outline).enlarged(halo, halo)
        if not inside.contains(reach.p1) or not inside.contains(reach.p2):
            findings.append(Finding("side margin", "halo", reach, f"of a paired device reaches past the cell's edge ({halo / 1000:g} um halo)"))
    return findings


def signal_pins(cell, template=None):
    """Pin boxes of the cell itself (not of its devices) on the template's pin layer, leaving out the rails."""
    template = template or template_module.load()
    metal = template.name("pin.layer")
    width, _ = _cell_size(cell, template)
    pins = db.Region(cell.shapes(cell.layout().layer(layers.METALS[metal][1])))
    pins.merge()
    for net in ("vee", "vcc"):
        pins -= db.Region(db.Box(0, template.nm(f"rail.{net}.y_bottom"), width, template.nm(f"rail.{net}.y_top")))
    return [polygon.bbox() for polygon in pins.each()]


def pin_access(cell, template=None):
    """Pins that own metal on an access layer covers or comes too close to."""
    template = template or template_module.load()
    space = template.nm("pin.access_space")
    findings = []
    for name in template.names("pin.access_layers"):
        region = shapes.region(cell, layers.by_name(name))
        for pin in signal_pins(cell, template):
            blocking = region & db.Region(pin.enlarged(space, space))
            if not blocking.is_empty():
                findings.append(Finding("pin access", name, blocking.bbox(), f"lies within {space / 1000:g} um of the pin at x = {pin.center().x / 1000:.3f} um"))
    return findings


def free_columns(cell, name, template=None):
    """x spans (nm) where a vertical wire of the crossing width on layer name passes every own shape.

    A neighbour's shape may come as close to the shared edge as the side
    margin allows, so a column keeps the rest of the crossing space from
    each edge.
    """
    template = template or template_module.load()
    width, _ = _cell_size(cell, template)
    wire, space = template.nm(f"crossing.{name}.width"), template.nm(f"crossing.{name}.space")
    edge = max(0, space - template.margins("side_margin").get(name, 0))
    blocked = sorted(
        (polygon.bbox().left - space, polygon.bbox().right + space)
        for polygon in shapes.region(cell, layers.by_name(name)).each()
    )
    columns, start = [], edge
    for left, right in blocked:
        if left - start >= wire:
            columns.append((start, left))
        start = max(start, right)
    if width - edge - start >= wire:
        columns.append((start, width - edge))
    return columns


def crossing(cell, template=None):
    """No own Metal4 wire across the cell, and a free vertical column on Metal4 or TopMetal1."""
    template = template or template_module.load()
    width, height = _cell_size(cell, template)
    longest = round(template.positive("crossing.longest_metal4") * width)
    findings = []
    for polygon in shapes.region(cell, layers.METAL4).each():
        box = polygon.bbox()
        if box.width() > longest:
            findings.append(Finding("crossing", "Metal4", box, f"runs across more than {longest / 1000:g} um of the cell's width"))
    if not any(free_columns(cell, name, template) for name in CROSSING_LAYERS):
        findings.append(Finding("crossing", " and ".join(CROSSING_LAYERS), db.Box(0, 0, width, height), "leaves no free vertical column for a block router"))
    return findings


def check(cell, template=None, paired=()):
    """Raise TemplateViolation listing every finding of the row template in cell."""
    template = template or template_module.load()
    findings = margins(cell, template, paired) + pin_access(cell, template) + crossing(cell, template)
    if findings:
        raise TemplateViolation(f"{cell.name} breaks the row template:\n  " + "\n  ".join(str(item) for item in findings))
