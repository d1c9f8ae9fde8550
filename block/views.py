"""Readers of the parts of a routed block's DEF and its cells' LEF that the block checks use."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# DEF orientations as klayout.db rotations and mirrors
ORIENTATIONS = {
    "N": db.Trans.R0,
    "S": db.Trans.R180,
    "FN": db.Trans.M90,
    "FS": db.Trans.M0,
    "W": db.Trans.R90,
    "E": db.Trans.R270,
    "FW": db.Trans.M45,
    "FE": db.Trans.M135,
}

NUMBER = r"-?\d+(?:\.\d+)?"
POINT = rf"\(\s*({NUMBER})\s+({NUMBER})\s*\)"


class ViewError(Exception):
    pass


@dataclass
class Component:
    name: str
    master: str
    x: int
    y: int
    orientation: str


@dataclass
class Definition:
    path: Path
    design: str
    units: int
    die: db.Box
    components: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)


def _statements(text):
    """Statements of a DEF section, each ending with ';', with the line on which it starts."""
    statements, current, start = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if start is None:
            start = number
        current.append(line)
        if line.endswith(";"):
            statements.append((start, " ".join(current)))
            current, start = [], None
    if current:
        statements.append((start, " ".join(current)))
    return statements


def _section(text, name, path):
    found = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    if found is None:
        if re.search(rf"^\s*{name}\b", text, re.M):
            raise ViewError(f"{path}: section {name} has no END {name}")
        return 0, []
    return int(found.group(1)), _statements(found.group(2))


def _pin_ports(line, statement, path):
    """Port shapes of one DEF pin as (layer, box) in the block's units."""
    shapes = []
    ports = re.split(r"\+\s*PORT\b", statement)
    for port in ports[1:] if len(ports) > 1 else ports:
        layers = re.findall(rf"\+\s*LAYER\s+(\S+)\s+{POINT}\s+{POINT}", port)
        placed = re.search(rf"\+\s*(?:FIXED|PLACED|COVER)\s+{POINT}\s+(\S+)", port)
        if not layers:
            continue
        if placed is None:
            raise ViewError(f"{path}, line {line}: a port of the pin has a layer but no placement")
        x, y, orientation = float(placed.group(1)), float(placed.group(2)), placed.group(3)
        if orientation not in ORIENTATIONS:
            raise ViewError(f"{path}, line {line}: unknown orientation {orientation}")
        transform = db.Trans(round(x), round(y)) * ORIENTATIONS[orientation]
        for layer, left, bottom, right, top in layers:
            box = db.Box(round(float(left)), round(float(bottom)), round(float(right)), round(float(top)))
            shapes.append((layer, transform * box))
    return shapes


def read_definition(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such DEF")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ViewError(f"{path}: not a text file, so not a DEF") from None
    if not re.search(r"^\s*END\s+DESIGN\b", text, re.M):
        raise ViewError(f"{path}: ends before END DESIGN, so the DEF is truncated")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if design is None:
        raise ViewError(f"{path}: names no DESIGN")
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if units is None:
        raise ViewError(f"{path}: gives no UNITS DISTANCE MICRONS")
    die = re.search(rf"^\s*DIEAREA\s+{POINT}\s+{POINT}\s*;", text, re.M)
    if die is None:
        raise ViewError(f"{path}: gives no rectangular DIEAREA")
    definition = Definition(path, design.group(1), int(units.group(1)), db.Box(*(round(float(value)) for value in die.groups())))

    count, statements = _section(text, "COMPONENTS", path)
    pattern = re.compile(rf"^-\s+(\S+)\s+(\S+)\s+.*?\+\s*(?:FIXED|PLACED)\s+{POINT}\s+(\S+)\s*;$")
    for line, statement in statements:
        found = pattern.match(statement)
        if found is None or found.group(5) not in ORIENTATIONS:
            raise ViewError(f"{path}, line {line}: a component that is not placed or can't be read: {statement[:80]}")
        name, master, x, y, orientation = found.groups()
        definition.components.append(Component(name, master, round(float(x)), round(float(y)), orientation))
    if len(definition.components) != count:
        raise ViewError(f"{path}: COMPONENTS announces {count} and holds {len(definition.components)}")

    count, statements = _section(text, "PINS", path)
    read = 0
    for line, statement in statements:
        found = re.match(r"^-\s+(\S+)\s+\+\s*NET\s+(\S+)", statement)
        if found is None:
            raise ViewError(f"{path}, line {line}: a pin that can't be read: {statement[:80]}")
        definition.pins.setdefault(found.group(2), []).extend(_pin_ports(line, statement, path))
        read += 1
    if read != count:
        raise ViewError(f"{path}: PINS announces {count} and holds {read}")

    # instance pins of each net, from the routed and the special nets
    for section in ("SPECIALNETS", "NETS"):
        count, statements = _section(text, section, path)
        for line, statement in statements:
            found = re.match(r"^-\s+(\S+)", statement)
            if found is None:
                raise ViewError(f"{path}, line {line}: a net that can't be read: {statement[:80]}")
            head = statement.split("+", 1)[0]
            members = definition.nets.setdefault(found.group(1), set())
            for instance, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head):
                if instance not in ("PIN", "*"):
                    members.add((instance, pin))
        if len(statements) != count:
            raise ViewError(f"{path}: {section} announces {count} and holds {len(statements)}")
    return definition


def read_macros(paths):
    """Size and pin rectangles (um) of every macro in the LEF files."""
    macros = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise ViewError(f"{path}: no such LEF")
        text = path.read_text()
        for found in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.S | re.M):
            name, body = found.groups()
            size = re.search(rf"^\s*SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", body, re.M)
            if size is None:
                raise ViewError(f"{path}: macro {name} has no SIZE")
            macro = Macro(name, float(size.group(1)), float(size.group(2)))
            for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.S | re.M):
                shapes, layer = [], None
                for token in re.finditer(rf"LAYER\s+(\S+)\s*;|RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;", pin.group(2)):
                    if token.group(1):
                        layer = token.group(1)
                    elif layer is None:
                        raise ViewError(f"{path}: pin {pin.group(1)} of {name} has a RECT before any LAYER")
                    else:
                        shapes.append((layer, db.DBox(*(float(value) for value in token.groups()[1:]))))
                macro.pins[pin.group(1)] = shapes
            macros[name] = macro
        if re.search(r"^MACRO\b", text, re.M) and not macros:
            raise ViewError(f"{path}: holds a MACRO that can't be read")
    return macros


def read_gds(path):
    """A GDS and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ViewError(f"{path}: not a readable GDS ({str(error).split(' in Layout.read')[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ViewError(f"{path}: holds {len(tops)} top cells, not one")
    return layout, tops[0]


def block_arguments(parser):
    """The options that name a routed block's views."""
    parser.add_argument("--def", dest="definition", required=True, help="the routed block's DEF")
    parser.add_argument("--gds", required=True, help="the routed block's GDS")
    parser.add_argument("--lef", nargs="+", required=True, help="the cells' LEF")


def placement(component, macro, dbu_per_micron):
    """The transformation from the macro's own um to the block's units, as DEF places it."""
    size = db.Box(0, 0, round(macro.width * dbu_per_micron), round(macro.height * dbu_per_micron))
    turn = ORIENTATIONS[component.orientation]
    moved = turn * size
    return db.Trans(component.x - moved.left, component.y - moved.bottom) * turn
