import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from layout import layers, row
from layout import template as template_module


class SpacingError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    """Least space beside a line wider than width over a parallel run longer than run, all in nm."""

    name: str
    layer: object
    width: int
    run: int
    space: int


UPPER_METALS = ((2, layers.METAL2), (3, layers.METAL3), (4, layers.METAL4), (5, layers.METAL5))

# SG13G2 Layout Rules, sections 5.16 (Metal1) and 5.17 (Metal(n))
RULES = (
    Rule("M1.e", layers.METAL1, 300, 1000, 220),
    Rule("M1.f", layers.METAL1, 10000, 10000, 600),
    *(Rule(f"M{number}.e", info, 390, 1000, 240) for number, info in UPPER_METALS),
    *(Rule(f"M{number}.f", info, 10000, 10000, 600) for number, info in UPPER_METALS),
)

# a row stands upright or flipped about the x axis, and all its cells stand
# the same way
FLIPS = row.FLIPS | {"MX": db.Trans.M0, "R180": db.Trans.R180}
UPRIGHT = ("R0", "MY")
FLIPPED = ("MX", "R180")


@dataclass(frozen=True)
class Finding:
    rule: Rule
    layout: str
    box: db.DBox
    space: float
    run: float

    def __str__(self):
        rule = self.rule
        return (f"{rule.name}: {self.layout}: {self.space:.3f} um beside a {rule.layer.name.split('.')[0]} line wider than "
                f"{rule.width / 1000:g} um over {self.run:.3f} um, {rule.space / 1000:g} um needed, at "
                f"({self.box.left:.3f}, {self.box.bottom:.3f}; {self.box.right:.3f}, {self.box.top:.3f}) um")


def _units(layout, nm):
    return round(nm * 0.001 / layout.dbu)


def findings(cell, name=None, rules=RULES):
    """Violations of the wide-line spacing rules in cell and below it, one for each pair of facing edges.

    The wide part of a layer is what survives shrinking by half the rule's
    width and growing back. Its edges that are edges of the merged layer are
    checked against every edge of the layer, so a line beside a wide line is
    caught whether it is narrow or wide itself, and a notch of one shape is
    caught like a gap between two.
    """
    layout = cell.layout()
    name = name or cell.name
    found = []
    for rule in rules:
        index = layout.find_layer(rule.layer.layer, rule.layer.datatype)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        half = _units(layout, rule.width) // 2
        wide = metal.sized(-half).sized(half) & metal
        edges = wide.edges() & metal.edges()
        pairs = edges.separation_check(metal.edges(), _units(layout, rule.space), False, db.Metrics.Projection, None,
                                       _units(layout, rule.run) + 1, None)

        # two wide lines give each pair twice, once from either side
        seen = set()
        for pair in pairs.each():
            key = frozenset((pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            run = min(pair.first.length(), pair.second.length()) * layout.dbu
            space = pair.distance() * layout.dbu
            found.append(Finding(rule, name, pair.bbox().to_dtype(layout.dbu), space, run))
    return sorted(found, key=lambda item: (item.rule.name, item.box.left, item.box.bottom))


def read_cell(path):
    """A GDS file's layout and its one top cell, which lives only as long as the layout."""
    layout = row.read_gds(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise SpacingError(f"layout {path} must hold one top cell, not {len(tops)} ({names})")
    return layout, tops[0]


def _place(parent, cell, bounds, flip, x, y):
    """Place cell in parent so that its flipped boundary has its lower left corner at (x, y); returns that boundary's size."""
    trans = db.Trans(FLIPS[flip])
    moved = bounds.transformed(trans)
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - moved.left, y - moved.bottom) * trans))
    return moved.width(), moved.height()


def junctions(cells):
    """Every pair of row cells side by side and across a shared rail, in every flip that a row allows.

    Returns a layout that holds copies of the cells and one cell for each
    junction, and the junctions as (name, cell). The junction cells live as
    long as the layout.
    """
    template = template_module.load()
    layout = db.Layout()
    layout.dbu = cells[0].layout().dbu
    copies = []
    for cell in cells:
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        copies.append((copy, row.boundary(cell, template)))

    found = []
    for left, left_bounds in copies:
        for right, right_bounds in copies:
            for flips in (UPRIGHT, FLIPPED):
                for left_flip in flips:
                    for right_flip in flips:
                        name = f"{left.name} {left_flip} beside {right.name} {right_flip}"
                        junction = layout.create_cell(name.replace(" ", "_"))
                        width, _ = _place(junction, left, left_bounds, left_flip, 0, 0)
                        _place(junction, right, right_bounds, right_flip, width, 0)
                        found.append((name, junction))
            for lower_flips, upper_flips in ((UPRIGHT, FLIPPED), (FLIPPED, UPRIGHT)):
                for lower_flip in lower_flips:
                    for upper_flip in upper_flips:
                        name = f"{left.name} {lower_flip} under {right.name} {upper_flip}"
                        junction = layout.create_cell(name.replace(" ", "_"))
                        _, height = _place(junction, left, left_bounds, lower_flip, 0, 0)
                        _place(junction, right, right_bounds, upper_flip, 0, height)
                        found.append((name, junction))
    return layout, found


def check(row_paths, block_paths):
    """(names of the layouts judged, findings) for each row cell alone and in every junction, and for each block."""
    try:
        rows = [read_cell(path) for path in row_paths]
        blocks = [read_cell(path) for path in block_paths]
        names = [cell.name for _, cell in rows]
        if len(set(names)) < len(names):
            raise SpacingError(f"two row cells share a name ({', '.join(sorted(names))})")

        # the junction cells live only as long as this layout
        junction_layout, pairs = junctions([cell for _, cell in rows]) if rows else (None, [])
    except row.RowError as error:
        raise SpacingError(str(error)) from None
    judged, found = [], []
    for _, cell in rows + blocks:
        judged.append(cell.name)
        found += findings(cell)
    for name, junction in pairs:
        judged.append(name)
        found += findings(junction, name)
    del junction_layout
    return judged, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the kit's wide-line spacing rules on row cells, their junctions and blocks")
    parser.add_argument("--row", nargs="+", default=[], type=Path, metavar="GDS",
                        help="row cells, each checked alone, beside every row cell and across a shared rail from it")
    parser.add_argument("--block", nargs="+", default=[], type=Path, metavar="GDS", help="blocks, each checked alone")
    arguments = parser.parse_args(argv)
    if not arguments.row and not arguments.block:
        parser.error("give at least one layout with --row or --block")
    try:
        judged, found = check(arguments.row, arguments.block)
    except SpacingError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        return 2
    for item in found:
        print(item)
    rules = ", ".join(rule.name for rule in RULES)
    junction_count = len(judged) - len(arguments.row) - len(arguments.block)
    print(f"wide-line spacing ({rules}): {len(found)} findings in {len(judged)} layouts "
          f"({len(arguments.row)} row cells, {junction_count} junctions, {len(arguments.block)} blocks)")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
