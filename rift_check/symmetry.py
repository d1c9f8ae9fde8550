import klayout.db as db

from rift_check import devices
from rift_check.report import Violation

LETTER = "a"
TITLE = "symmetry"
RULES = {
    "SYM.a": "a matched pair has the same device kind and the same Nx, or w and l (declared pairs of rules/cells/CELL.toml)",
    "SYM.b": "a matched pair has the same orientation, and a mirror is allowed only about an axis of the device's own symmetry",
    "SYM.c": "merged shapes on every mask layer within the halo of a paired device are equal under the declared symmetry, exact on the 5 nm grid",
    "SYM.d": "devices of the same kind and size that share an emitter net (HBT) or a terminal net (resistor) are declared as a pair or as unpaired with a reason",
}


def describe_rules(rules):
    halo = rules.nm("symmetry.halo") / 1000
    text = dict(RULES)
    text["SYM.c"] = text["SYM.c"].replace("the halo", f"{halo:g} um")
    return text


def _size(device):
    if device.device_class().name == devices.HBT:
        return {"Nx": round(device.parameter("NX"))}
    return {"w": device.parameter("W") / 1000, "l": device.parameter("L") / 1000}


def outline(device, rules):
    """Outline of a device for the halo: TRANS with the kit's own tie for an HBT, EXTBlock for a resistor."""
    box = devices.outline(device)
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
    layers = [(index, name, _merged(extraction, index)) for index, name in extraction.mask_layers()]

    for pair in declaration.pairs:
        first, second = device_map.device(pair.first), device_map.device(pair.second)
        names = pair.names
        first_outline, second_outline = outline(first, rules), outline(second, rules)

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
        differing, markers, area = [], [], 0
        for index, name, shapes in layers:
            mapped = (shapes & first_window).transformed(symmetry)
            difference = mapped ^ (shapes & second_window)
            if difference.is_empty():
                continue
            differing.append(name)
            markers += list(difference.each())
            markers += list(difference.transformed(symmetry.inverted()).each())
            area += difference.area()
        if differing:
            area_um2 = area * extraction.layout.dbu ** 2
            violations.append(
                Violation(
                    "SYM.c",
                    f"{pair}: {', '.join(differing)} differ within {halo / 1000:g} um under the {_symmetry_text(pair)} ({area_um2:.4f} um2)",
                    names,
                    markers,
                )
            )
    violations += _undeclared(extraction, device_map, declaration, rules)
    return violations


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
            if net is not None:
                groups.setdefault((kind, size, net.expanded_name()), []).append((name, device))
    violations = []
    for (kind, size, net), members in sorted(groups.items()):
        if len(members) < 2:
            continue
        names = tuple(sorted(name for name, _ in members))
        sizes = " ".join(f"{key}={value:g}" for key, value in size)
        violations.append(
            Violation(
                "SYM.d",
                f"{', '.join(names)}: {kind} {sizes} on the shared net {net}, neither declared as a pair nor as unpaired",
                names,
                [outline(device, rules) for _, device in members],
            )
        )
    return violations


def _symmetry_text(pair):
    if pair.symmetry == "translation":
        return "translation"
    where = f" at {pair.at / 1000:g} um" if pair.at is not None else ""
    return f"mirror about a {pair.axis} axis{where}"


def _merged(extraction, index):
    region = db.Region(extraction.cell.begin_shapes_rec(index))
    region.merge()
    return region
