import argparse
import json
import os
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout import kit, layers, shapes
from layout import template as template_module
from rift_check.mapping import spice_statements, subcircuit_ports

ROOT = Path(__file__).resolve().parent.parent
DECLARATIONS = ROOT / "rules" / "cells"

# MY mirrors a cell about the y axis; its placement then moves it back onto its own boundary
FLIPS = {"R0": db.Trans.R0, "MY": db.Trans.M90}
SIGNALS = ("inputs", "outputs")
SUPPLIES = ("power", "ground", "bias", "bias_outputs")
KINDS = SIGNALS + SUPPLIES
TEXT_LAYERS = tuple(text for _drawing, _pin, text in layers.METALS.values())
PIN_LAYERS = {(text.layer, text.datatype): pin for _drawing, pin, text in layers.METALS.values()}
STACK_ORDER = {info.layer: index for index, info in enumerate(TEXT_LAYERS)}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
NETS_PER_LINE = 8


class RowError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    """A library cell as a row takes it: its declaration, its schematic ports and subcircuit, its boundary and its port labels."""

    name: str
    declaration: Path
    kinds: dict
    ports: tuple
    subcircuit: str
    boundary: db.Box
    labels: dict

    def first_label(self, port):
        """The label of a port on the lowest metal, lowest and then leftmost there."""
        return min(self.labels[port], key=lambda label: (STACK_ORDER[label[0].layer], label[1].y, label[1].x))


@dataclass(frozen=True)
class Slot:
    name: str
    cell: str
    trans: db.Trans
    nets: dict


def read_declaration(path):
    """The schematic path and the kind of each port of a cell declaration."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"declaration {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RowError(f"{path}: not valid TOML ({error})") from None
    schematic = data.get("schematic")
    if not isinstance(schematic, str) or not schematic:
        raise RowError(f"{path}: schematic must be the path of the cell's schematic")
    ports = data.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise RowError(f"{path}: no [ports] table")
    kinds = {}
    for kind, names in ports.items():
        if kind not in KINDS:
            raise RowError(f"{path}: unknown port kind {kind!r}")
        if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
            raise RowError(f"{path}: ports.{kind} must be a list of names")
        for name in names:
            if name.upper() in kinds:
                raise RowError(f"{path}: port {name} is declared twice")
            kinds[name.upper()] = kind
    return path.parent / schematic, kinds


def read_subcircuit(path, name):
    """The port names and the text, from .subckt to .ends, of a subcircuit in a schematic."""
    path = Path(path)
    if not path.is_file():
        raise RowError(f"schematic {path} does not exist")
    taken, ports = [], None
    for line in spice_statements(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports = tuple(word.upper() for word in subcircuit_ports(words))
                taken.append(line)
            continue
        taken.append(line)
        if keyword == ".ends":
            return ports, "\n".join(taken)
    if ports is None:
        raise RowError(f"schematic {path} has no subcircuit {name}")
    raise RowError(f"schematic {path}: subcircuit {name} has no .ends")


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise RowError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RowError(f"cannot read layout {path}: {error}") from None
    return layout


def find_cell(layouts, name):
    holders = [(path, layout) for path, layout in layouts.items() if layout.has_cell(name)]
    if not holders:
        raise RowError(f"no given layout holds a cell {name} ({', '.join(str(path) for path in layouts)})")
    if len(holders) > 1:
        raise RowError(f"cell {name} is in more than one layout ({', '.join(str(path) for path, _ in holders)})")
    return holders[0][1].cell(name)


def boundary(cell, template):
    """The cell's PR boundary, checked against the template's height and site width."""
    info = template.layer("boundary.layer")
    index = cell.layout().find_layer(*info)
    region = db.Region() if index is None else db.Region(cell.shapes(index))
    if region.is_empty():
        raise RowError(f"cell {cell.name} has no PR boundary on layer {info[0]}/{info[1]}")
    region.merge()
    if not region.is_box():
        raise RowError(f"the PR boundary of cell {cell.name} is not one rectangle")
    box = region.bbox()
    height, pitch = template.nm("cell.height"), template.nm("cell.width_pitch")
    if box.height() != height:
        raise RowError(f"the PR boundary of cell {cell.name} is {box.height()} nm high, not the template's {height} nm")
    if box.width() % pitch:
        raise RowError(f"the PR boundary of cell {cell.name} is {box.width()} nm wide, not a whole number of {pitch} nm sites")
    return box


def port_labels(cell):
    """The labels on the metal text layers of the cell itself, by upper-case net name."""
    labels = {}
    layout = cell.layout()
    for info in TEXT_LAYERS:
        index = layout.find_layer(info.layer, info.datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string.upper(), []).append((info, shape.text))
    return labels


def take_cell(layout, source, declaration, template):
    """Copy a cell into the row's layout and read what the row needs of it."""
    schematic, kinds = read_declaration(declaration)
    ports, subcircuit = read_subcircuit(schematic, source.name)
    undeclared = [port for port in ports if port not in kinds]
    unknown = [port for port in kinds if port not in ports]
    if undeclared or unknown:
        problems = []
        if unknown:
            problems.append(f"declares {', '.join(unknown)}, which the subcircuit does not have")
        if undeclared:
            problems.append(f"leaves out the subcircuit's ports {', '.join(undeclared)}")
        raise RowError(f"{declaration} does not match the ports of {source.name} in {schematic}: " + "; ".join(problems))

    target = layout.cell(source.name)
    target.copy_tree(source)
    labels = port_labels(target)
    unlabelled = [port for port in ports if port not in labels]
    if unlabelled:
        raise RowError(f"cell {source.name} has no label for its ports {', '.join(unlabelled)}")
    return Cell(source.name, Path(declaration), kinds, ports, subcircuit, boundary(target, template), labels)


def row_kind(net, kinds):
    """The kind of a joined net: a bias rail that one cell drives is a bias output."""
    found = set(kinds)
    if found == {"bias", "bias_outputs"}:
        return "bias_outputs"
    if len(found) > 1:
        raise RowError(f"net {net} is declared as {' and '.join(sorted(found))} by different cells")
    return found.pop()


def reference(path, folder):
    """A declaration path as the row's declaration writes it.

    A declaration in the row folder's parent tree is written relative to
    the row, so that a folder of rows and cells moves as a whole; any
    other is written absolute.
    """
    path, folder = Path(path).resolve(), Path(folder).resolve()
    if path.is_relative_to(folder.parent):
        return os.path.relpath(path, folder)
    return str(path)


def wrapped(head, words, tail=""):
    """A SPICE line of head, words and tail, continued every NETS_PER_LINE words."""
    chunks = [words[start : start + NETS_PER_LINE] for start in range(0, len(words), NETS_PER_LINE)] or [[]]
    lines = [" ".join([head, *chunks[0]])]
    lines += ["+ " + " ".join(chunk) for chunk in chunks[1:]]
    if tail:
        lines[-1] += " " + tail
    return lines


def toml_list(names):
    return "[" + ", ".join(json.dumps(name) for name in names) + "]"


class Row:
    """Cells laid side by side from x = 0 as instances, abutted on their PR boundaries, with the row's labels at top level."""

    def __init__(self, name, slots, gds, declarations=None, template=None):
        template = template or template_module.load()
        if not isinstance(name, str) or not NAME.match(name):
            raise RowError(f"row name {name!r} is not a cell and subcircuit name")
        if not slots:
            raise RowError("a row needs at least one cell")
        for cell, flip in slots:
            if flip not in FLIPS:
                raise RowError(f"unknown flip {flip!r} for {cell}; a row takes {' and '.join(FLIPS)}")
        names = list(dict.fromkeys(cell for cell, _ in slots))
        if name in names:
            raise RowError(f"the row {name} has the name of one of its cells")
        declarations = {cell: Path(path) for cell, path in (declarations or {}).items()}
        strays = [cell for cell in declarations if cell not in names]
        if strays:
            raise RowError(f"declarations are given for {', '.join(strays)}, which the row does not hold")
        layouts = {Path(path): read_gds(path) for path in gds}

        self.name = name
        self.layout = shapes.new_layout()
        self.top = self.layout.create_cell(name)
        sources = {cell: find_cell(layouts, cell) for cell in names}

        # library cells first, so that their own names stay free of the renaming of clashing children
        for cell in names:
            self.layout.create_cell(cell)
        self.cells = {
            cell: take_cell(self.layout, sources[cell], declarations.get(cell, DECLARATIONS / f"{cell}.toml"), template)
            for cell in names
        }

        self.slots = []
        self.kinds = {}
        supply_kinds = {}
        labelled = set()
        x = 0
        for number, (cell_name, flip) in enumerate(slots):
            cell = self.cells[cell_name]
            edge = cell.boundary
            if flip == "R0":
                trans = db.Trans(FLIPS[flip], x - edge.left, -edge.bottom)
            else:
                trans = db.Trans(FLIPS[flip], x + edge.right, -edge.bottom)
            x += edge.width()
            self.top.insert(db.CellInstArray(self.layout.cell(cell_name).cell_index(), trans))
            slot = Slot(f"slot_{number}", cell_name, trans, {})
            for port in cell.ports:
                kind = cell.kinds[port]
                if kind in SIGNALS:
                    net = f"{slot.name.upper()}_{port}"
                    self.kinds[net] = kind
                    for info, text in cell.labels[port]:
                        self.label(cell_name, info, text, net, trans)
                else:
                    net = port
                    supply_kinds.setdefault(net, []).append(kind)
                    if net not in labelled:
                        self.label(cell_name, *cell.first_label(port), net, trans)
                        labelled.add(net)
                slot.nets[port] = net
            self.slots.append(slot)
        for net, kinds in supply_kinds.items():
            self.kinds[net] = row_kind(net, kinds)
        self.width = x

    def label(self, cell_name, info, text, net, trans):
        """The net's label at a label of the cell, with the cell's pin shapes under it, so that the row's port is a pin."""
        placed = text.transformed(trans)
        placed.string = net
        self.top.shapes(self.layout.layer(info)).insert(placed)
        pin = PIN_LAYERS[(info.layer, info.datatype)]
        index = self.layout.find_layer(pin.layer, pin.datatype)
        point = text.trans.disp
        touched = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
        shapes_under = [] if index is None else list(self.layout.cell(cell_name).shapes(index).each_touching(touched))
        if not shapes_under:
            raise RowError(f"the label {text.string} of cell {cell_name} marks no pin on {pin.name}")
        for shape in shapes_under:
            self.top.shapes(index).insert(shape.polygon.transformed(trans))

    def nets(self):
        """Every labelled net, in the order of the slots and their cells' ports."""
        return list(dict.fromkeys(net for slot in self.slots for net in slot.nets.values()))

    def schematic(self):
        counts = Counter(slot.cell for slot in self.slots)
        lines = [f"* {self.name}: row of " + ", ".join(f"{count} {cell}" for cell, count in counts.items()), ""]
        for cell in self.cells.values():
            lines += [cell.subcircuit, ""]
        lines += wrapped(f".subckt {self.name}", self.nets())
        for slot in self.slots:
            cell = self.cells[slot.cell]
            lines += wrapped(f"X{slot.name}", [slot.nets[port] for port in cell.ports], slot.cell)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def declaration(self, folder):
        lines = [f"schematic = {json.dumps(self.name + '.spice')}", "", "[ports]"]
        for kind in KINDS:
            names = [net for net in self.nets() if self.kinds[net] == kind]
            if names:
                lines.append(f"{kind} = {toml_list(names)}")
        lines += ["", "[cells]"]
        for cell in self.cells.values():
            lines.append(f"{cell.name} = {json.dumps(reference(cell.declaration, folder))}")
        return "\n".join(lines) + "\n"

    def write(self, folder):
        """Write ROW.gds, ROW.spice and ROW.toml into folder; returns their paths."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        paths = {suffix: folder / f"{self.name}.{suffix}" for suffix in ("gds", "spice", "toml")}
        shapes.write_gds(self.layout, paths["gds"], self.top)
        paths["spice"].write_text(self.schematic())
        paths["toml"].write_text(self.declaration(folder))
        return paths


def parse_slot(text):
    cell, _, flip = text.partition(":")
    if not cell or not flip:
        raise RowError(f"slot {text!r} is not CELL:FLIP")
    return cell, flip


def parse_declaration(text):
    cell, _, path = text.partition("=")
    if not cell or not path:
        raise RowError(f"declaration {text!r} is not CELL=FILE")
    return cell, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="lay cells side by side as one row with its schematic and block declaration")
    parser.add_argument("name", help="name of the row's top cell and subcircuit")
    parser.add_argument("--gds", nargs="+", required=True, help="GDS files that hold the cells")
    parser.add_argument("--cells", nargs="+", required=True, metavar="CELL:FLIP", help="cells from the left, each R0 or MY")
    parser.add_argument("--declaration", nargs="+", action="extend", default=[], metavar="CELL=FILE",
                        help=f"a cell's declaration (default {DECLARATIONS.relative_to(ROOT)}/CELL.toml)")
    parser.add_argument("--output", required=True, type=Path, help="folder for ROW.gds, ROW.spice and ROW.toml")
    arguments = parser.parse_args(argv)
    try:
        slots = [parse_slot(text) for text in arguments.cells]
        declarations = dict(parse_declaration(text) for text in arguments.declaration)
        row = Row(arguments.name, slots, arguments.gds, declarations)
        row.write(arguments.output)
    except (RowError, template_module.TemplateError) as error:
        print(f"row: error: {error}", file=sys.stderr)
        return 2
    print(f"{row.name}: {len(row.slots)} cells, {row.width * kit.DBU:.2f} um wide, {len(row.nets())} nets labelled")
    return 0


if __name__ == "__main__":
    sys.exit(main())
