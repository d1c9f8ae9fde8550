import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from layout import layers
from layout import template as template_module

USES = {
    "inputs": ("INPUT", "SIGNAL"),
    "outputs": ("OUTPUT", "SIGNAL"),
    "power": ("INOUT", "POWER"),
    "ground": ("INOUT", "GROUND"),
    "bias": ("INPUT", "ANALOG"),
    "bias_outputs": ("OUTPUT", "ANALOG"),
}


class LefError(Exception):
    pass


def read_ports(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: port declaration file not found")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"{path}: not valid TOML ({error})") from None
    ports = table.get("ports")
    if not isinstance(ports, dict):
        raise LefError(f"{path}: no [ports] table")
    kinds = {}
    for kind, names in ports.items():
        if kind not in USES:
            raise LefError(f"{path}: unknown port kind '{kind}'")
        if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
            raise LefError(f"{path}: ports.{kind} must be a list of names")
        for name in names:
            if name in kinds:
                raise LefError(f"{path}: port {name} declared twice")
            kinds[name] = kind
    if not kinds:
        raise LefError(f"{path}: [ports] declares no port")
    return kinds


def read_layout(gds, cell_name):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: cannot read GDS ({error})") from None
    if not layout.has_cell(cell_name):
        raise LefError(f"{gds}: no cell named {cell_name}")
    return layout, layout.cell(cell_name)


def region(layout, cell, info):
    index = layout.find_layer(info.layer, info.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def find_pins(layout, cell, kinds):
    pins = {}
    for name, (_, pin, text_layer) in layers.METALS.items():
        index = layout.find_layer(text_layer.layer, text_layer.datatype)
        if index is None:
            continue
        shapes = region(layout, cell, pin)
        for text in cell.shapes(index).each():
            if not text.is_text():
                continue
            label = text.text_string
            if label not in kinds:
                raise LefError(f"label {label} on {name} is not a declared port")
            point = text.text_pos
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            touched = shapes.interacting(probe)
            if touched.is_empty():
                raise LefError(f"label {label} at {point.to_dtype(layout.dbu)} on {name} lies on no pin shape")
            pins.setdefault(label, {}).setdefault(name, db.Region()).insert(touched)
    missing = sorted(set(kinds) - set(pins))
    if missing:
        raise LefError(f"declared ports without a labelled pin shape: {', '.join(missing)}")
    return pins


def rectangles(shapes):
    return sorted(shapes.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each(),
                  key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rect_line(box, dbu):
    coordinates = (box.left, box.bottom, box.right, box.top)
    return "RECT " + " ".join(microns(value * dbu) for value in coordinates) + " ;"


HEADER = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def site_lines(template):
    """The row site of the template: one width pitch by the cell height."""
    name = template.name("site.name")
    width, height = (microns(template.nm(key) / 1000) for key in ("cell.width_pitch", "cell.height"))
    return [
        f"SITE {name}",
        "  CLASS CORE ;",
        f"  SYMMETRY {' '.join(template.names('site.symmetry'))} ;",
        f"  SIZE {width} BY {height} ;",
        f"END {name}",
    ]


def write_site(template=None):
    template = template or template_module.load()
    return "\n".join(HEADER + site_lines(template) + ["", "END LIBRARY", ""])


def write_lef(gds, cell_name, ports_file, template=None):
    template = template or template_module.load()
    kinds = read_ports(ports_file)
    layout, cell = read_layout(gds, cell_name)
    dbu = layout.dbu

    boundary = region(layout, cell, layers.PR_BOUNDARY)
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{cell_name}: the PR boundary (189/4) must be exactly one rectangle")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell_name}: the PR boundary must have its lower left corner at the origin")

    pitch, site_height = template.nm("cell.width_pitch"), template.nm("cell.height")
    if round(outline.width() * dbu * 1000) % pitch or round(outline.height() * dbu * 1000) != site_height:
        raise LefError(
            f"{cell_name}: the PR boundary {microns(outline.width() * dbu)} x {microns(outline.height() * dbu)} um "
            f"is not a whole number of {template.name('site.name')} sites"
        )

    pins = find_pins(layout, cell, kinds)
    width, height = outline.width() * dbu, outline.height() * dbu

    lines = HEADER + [
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {microns(width)} BY {microns(height)} ;",
        f"  SYMMETRY {' '.join(template.names('site.symmetry'))} ;",
        f"  SITE {template.name('site.name')} ;",
    ]

    for name in sorted(pins, key=lambda pin: (list(USES).index(kinds[pin]), pin)):
        direction, use = USES[kinds[name]]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer in layers.METALS:
            if layer in pins[name]:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {rect_line(polygon.bbox(), dbu)}" for polygon in rectangles(pins[name][layer])]
        lines += ["    END", f"  END {name}"]

    lines.append("  OBS")
    for layer, (drawing, pin, _) in layers.METALS.items():
        metal = region(layout, cell, drawing) + region(layout, cell, pin)
        for shapes in pins.values():
            metal -= shapes.get(layer, db.Region())
        if metal.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {rect_line(polygon.bbox(), dbu)}" for polygon in rectangles(metal)]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a LEF abstract of a cell from its GDS, or the row site")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--cell")
    parser.add_argument("--ports", help="rules/cells/CELL.toml with a [ports] table")
    parser.add_argument("--site", action="store_true", help="write the site of the cell template instead of a macro")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    if arguments.site and (arguments.gds or arguments.cell or arguments.ports):
        parser.error("--site takes no GDS, --cell or --ports")
    if not arguments.site and not (arguments.gds and arguments.cell and arguments.ports):
        parser.error("a macro needs the GDS, --cell and --ports")
    try:
        text = write_site() if arguments.site else write_lef(arguments.gds, arguments.cell, arguments.ports)
    except (LefError, template_module.TemplateError) as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 2
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
