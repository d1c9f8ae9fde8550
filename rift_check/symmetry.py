from dataclasses import dataclass, field

import klayout.db as db

from rift_check import devices
from rift_check.extract import BLOCK_WIRING
from rift_check.report import Violation

LETTER = "a"
TITLE = "symmetry"
RULES = {
    "SYM.a": "a matched pair has the same device kind and the same Nx, or w and l (declared pairs of rules/cells/CELL.toml)",
    "SYM.b": "a matched pair has the same orientation, and a mirror is allowed only about an axis of the device's own symmetry",
    "SYM.c": "merged shapes on every mask layer within the halo of a paired device are equal under the declared symmetry, exact on the 5 nm grid; on a block, the block's own wiring above Metal1 is left to SYM.e",
    "SYM.d": "devices of the same kind and size in one instance that share an emitter net (HBT) or a terminal net (resistor) are declared as a pair or as unpaired with a reason",
    "SYM.e": "on a block, the block's own wiring above Metal1 within the halo of a paired device, where it is uneven under the pair's symmetry; reported, it does not fail the run",
}

# rules that are reported and never make a violation
REPORTED = ("SYM.e",)


def describe_rules(rules):
    halo = rules.nm("symmetry.halo") / 1000
    text = dict(RULES)
    text["SYM.c"] = text["SYM.c"].replace("the halo", f"{halo:g} um")
    return text


def _size(device):
    if device.device_class().name == devices.HBT:
        return {"Nx": round(device.parameter("NX"))}
    return {"w": device.parameter("W") / 1000, "l": device.parameter("L") / 1000}


def outline(device, rules, box=None):
    """Outline of a device for the halo: TRANS with the kit's own tie for an HBT, EXTBlock for a resistor.

    box is the device's own outline where already known.
    """
    box = box or devices.outline(device)
    if device.device_class().name == devices.HBT:
        box = box.enlarged(rules.nm("devices.npn13G2.outline"))
    return box


def transformation(pair, first, second):
    """The symmetry that carries the first outline onto the second, or None if its axis falls off the database grid."""
    if pair.symmetry == "translation":
        return db.Trans(second.left - first.left, second.bottom - first.bottom)
    if pair.axis == "vertical":
        ends = (first.left, first.right, second.left, second.right)
    else:
        ends = (first.bottom, first.top, second.bottom, second.top)
    if pair.at is not None:
        twice = round(2 * pair.at)
    elif sum(ends) % 2:
        return None
    else:
        twice = sum(ends) // 2
    if pair.axis == "vertical":
        return db.Trans(db.Trans.M90, db.Vector(twice, 0))
    return db.Trans(db.Trans.M0, db.Vector(0, twice))


def _orientation(pair, first, second):
    """Why the two devices' orientations break the pair, or None."""
    kind = first.device_class().name
    first_direction, second_direction = devices.direction(first), devices.direction(second)
    if kind == devices.HBT:
        names = {devices.UP: "up", devices.LEFT: "left", devices.DOWN: "down", devices.RIGHT: "right"}
        if first_direction != second_direction:
            return (
                f"collectors face {names[first_direction]} in {pair.first} and "
                f"{names[second_direction]} in {pair.second}"
            )
        if pair.symmetry == "mirror":
            along_device = "vertical" if first_direction in (devices.UP, devices.DOWN) else "horizontal"
            if pair.axis != along_device:
                return (
                    f"a mirror about a {pair.axis} axis turns the collector of {pair.first} round, "
                    f"because its own axis of symmetry is {along_device}"
                )
        return None
    if first_direction % 2 != second_direction % 2:
        along = {0: "vertical", 1: "horizontal"}
        return f"bodies run {along[first_direction % 2]} in {pair.first} and {along[second_direction % 2]} in {pair.second}"
    return None


def check(extraction, device_map, declaration, rules):
    violations = []
    halo = rules.nm("symmetry.halo")
    layers = extraction.mask_layers()
    cache = {}

    # on a block, the cells of its declaration make the placed layout, and
    # every other shape (the top cell's and the router's vias) is its wiring
    library = None
    if declaration.block:
        library = [cell.cell_index() for cell in extraction.layout.each_cell() if cell.name.upper() in declaration.cells]

    for pair in declaration.pairs:
        first, second = device_map.device(pair.first), device_map.device(pair.second)
        names = pair.names
        first_outline = outline(first, rules, extraction.outline(first))
        second_outline = outline(second, rules, extraction.outline(second))

        # kind and size
        first_kind, second_kind = first.device_class().name, second.device_class().name
        if first_kind != second_kind:
            violations.append(Violation("SYM.a", f"{pair}: {pair.first} is {first_kind} and {pair.second} is {second_kind}", names, [first_outline, second_outline]))
        else:
            first_size, second_size = _size(first), _size(second)
            sizes = ", ".join(f"{key} {first_size[key]:g} and {second_size[key]:g}" for key in first_size if first_size[key] != second_size[key])
            if sizes:
                violations.append(Violation("SYM.a", f"{pair}: {sizes} differ", names, [first_outline, second_outline]))

        # orientation
        if first_kind == second_kind:
            reason = _orientation(pair, first, second)
            if reason:
                violations.append(Violation("SYM.b", f"{pair}: {reason}", names, [first_outline, second_outline]))

        # shapes in the halo
        symmetry = transformation(pair, first_outline, second_outline)
        if symmetry is None:
            violations.append(Violation("SYM.c", f"{pair}: the {pair.axis} axis between the devices falls between database units", names, [first_outline, second_outline]))
            continue
        image = first_outline.transformed(symmetry)
        if image != second_outline:
            offset = second_outline.center() - image.center()
            violations.append(
                Violation(
                    "SYM.c",
                    f"{pair}: {pair.second} lies ({offset.x / 1000:g}, {offset.y / 1000:g}) um from the image of {pair.first} under the {_symmetry_text(pair)}",
                    names,
                    [image, second_outline],
                )
            )
        first_window = db.Region(first_outline.enlarged(halo))
        if pair.symmetry == "translation":
            # the partner, and the place whose image is the first device, have no counterpart in a stacked pair
            first_window -= db.Region(second_outline) + db.Region(first_outline).transformed(symmetry.inverted())
        second_window = first_window.transformed(symmetry)
        placed, wiring = _compared(extraction, layers, first_window, second_window, symmetry, library, cache)
        dbu2 = extraction.layout.dbu ** 2
        if placed.layers:
            violations.append(
                Violation(
                    "SYM.c",
                    f"{pair}: {', '.join(placed.layers)} differ within {halo / 1000:g} um under the {_symmetry_text(pair)} ({placed.area * dbu2:.4f} um2)",
                    names,
                    placed.markers,
                )
            )
        if wiring.layers:
            violations.append(
                Violation(
                    "SYM.e",
                    f"{pair}: block wiring on {', '.join(wiring.layers)} lies unevenly within {halo / 1000:g} um under the {_symmetry_text(pair)} ({wiring.area * dbu2:.4f} um2)",
                    names,
                    wiring.markers,
                )
            )
    violations += _undeclared(extraction, device_map, declaration, rules)
    return violations


@dataclass
class Difference:
    """Where a pair's windows differ: the layers, the marker polygons and the area in square database units."""

    layers: list = field(default_factory=list)
    markers: list = field(default_factory=list)
    area: int = 0

    def add(self, name, difference, symmetry):
        self.layers.append(name)
        self.markers += list(difference.each())
        self.markers += list(difference.transformed(symmetry.inverted()).each())
        self.area += difference.area()

    def carried(self, trans):
        return Difference(list(self.layers), [marker.transformed(trans) for marker in self.markers], self.area)


def _compared(extraction, layers, first_window, second_window, symmetry, library, cache):
    """The differences of the placed layout (SYM.c) and of the block's own wiring (SYM.e) between a pair's two windows.

    Only shapes near the pair are read, so the deck's time grows with the
    number of pairs alone. Where one placed cell alone holds the box of both
    windows, the comparison is made once in that cell and its result
    carried to every such placement.
    """
    indexes = [index for index, _name in layers]
    owner = extraction.owner(first_window.bbox() + second_window.bbox(), indexes)
    if owner is None:
        return _difference(extraction, None, layers, first_window, second_window, symmetry, library)
    cell, trans = owner
    inverse = trans.inverted()
    local_first = first_window.transformed(inverse)
    local_symmetry = inverse * db.ICplxTrans(symmetry) * trans
    key = (cell.cell_index(), str(local_symmetry), str(local_first))
    if key not in cache:
        cache[key] = _difference(extraction, cell, layers, local_first, second_window.transformed(inverse), local_symmetry, None)
    placed, wiring = cache[key]
    return placed.carried(trans), wiring.carried(trans)


def _shapes(extraction, cell, index, box, library):
    """Shapes near box, only those of the library's placed cells where library is given."""
    if library is None:
        return extraction.local(index, box, cell)
    iterator = (cell or extraction.cell).begin_shapes_rec_overlapping(index, box)
    iterator.unselect_all_cells()
    iterator.select_cells(library)
    return db.Region(iterator)


def _difference(extraction, cell, layers, first_window, second_window, symmetry, library):
    """On a block, the block's own shapes on the wiring layers above Metal1 are left out of the placed layout and judged apart."""
    first_box, second_box = first_window.bbox(), second_window.bbox()
    placed, wiring = Difference(), Difference()
    for index, name in layers:
        split = library is not None and name.split(".")[0] in BLOCK_WIRING
        first_shapes = _shapes(extraction, cell, index, first_box, library if split else None)
        second_shapes = _shapes(extraction, cell, index, second_box, library if split else None)
        difference = (first_shapes & first_window).transformed(symmetry) ^ (second_shapes & second_window)
        if not difference.is_empty():
            placed.add(name, difference, symmetry)
        elif split:
            first_shapes = extraction.local(index, first_box, cell)
            second_shapes = extraction.local(index, second_box, cell)
            difference = (first_shapes & first_window).transformed(symmetry) ^ (second_shapes & second_window)
            if not difference.is_empty():
                wiring.add(name, difference, symmetry)
    return placed, wiring


def _undeclared(extraction, device_map, declaration, rules):
    """Likely matched devices that no declaration accounts for, grouped by kind, size and shared net."""
    accounted = {name for pair in declaration.pairs for name in pair.names} | set(declaration.unpaired)
    groups = {}
    for device in extraction.circuit.each_device():
        name = device_map.name(device)
        if name in accounted:
            continue
        kind = device.device_class().name
        terminals = ("E",) if kind == devices.HBT else ("A", "B")
        size = tuple(sorted(_size(device).items()))
        for terminal in terminals:
            net = device.net_for_terminal(device.device_class().terminal_id(terminal))
            # devices of different instances are not matched to each other, however alike
            if net is not None:
                instance = name.rpartition(".")[0]
                groups.setdefault((kind, size, net.expanded_name(), instance), []).append((name, device))
    violations = []
    for (kind, size, net, _instance), members in sorted(groups.items()):
        if len(members) < 2:
            continue
        names = tuple(sorted(name for name, _ in members))
        sizes = " ".join(f"{key}={value:g}" for key, value in size)
        violations.append(
            Violation(
                "SYM.d",
                f"{', '.join(names)}: {kind} {sizes} on the shared net {net}, neither declared as a pair nor as unpaired",
                names,
                [outline(device, rules, extraction.outline(device)) for _, device in members],
            )
        )
    return violations


def _symmetry_text(pair):
    if pair.symmetry == "translation":
        return "translation"
    where = f" at {pair.at / 1000:g} um" if pair.at is not None else ""
    return f"mirror about a {pair.axis} axis{where}"
