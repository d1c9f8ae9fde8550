import klayout.db as db

from rift_check import devices
from rift_check.report import Violation

LETTER = "d"
TITLE = "tap ring"
RULES = {
    "RING.a": "every HBT lies inside a closed ring of Activ, pSD and Metal1 outside TRANS; the kit's uncontacted tie does not count (template)",
    "RING.b": "the ring is at least {min_width} um wide all round (template tap_ring.min_width)",
    "RING.c": "the ring's inner edge lies at most {max_distance} um from TRANS, or from the TRANS of a declared partner in the same ring (template tap_ring.max_distance)",
    "RING.d": "contacts run along the whole ring: every point of its inner {min_width} um lies within {max_contact_distance} um of a contact (template tap_ring.max_contact_distance)",
    "RING.e": "the ring's Metal1 is tied by metal to the ground net of the declaration (template)",
}
SIDES = ("left", "right", "bottom", "top")


def describe_rules(rules):
    values = {
        key: f"{rules.nm(f'tap_ring.{key}') / 1000:g}"
        for key in ("min_width", "max_distance", "max_contact_distance")
    }
    return {rule: text.format(**values) for rule, text in RULES.items()}


def _ring_around(bands, trans):
    """The band polygon and its smallest hole that enclose the TRANS box, or (None, None)."""
    target = db.Region(trans)
    found = (None, None)
    for polygon in bands.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (target - db.Region(hole)).is_empty() and (found[1] is None or hole.area() < found[1].area()):
                found = (polygon, hole)
    return found


def _beyond(box, side, distance, far):
    """The half-plane (as a box of size far) beyond one side of box at distance."""
    if side == "left":
        return db.Box(box.left - distance - far, box.bottom - far, box.left - distance, box.top + far)
    if side == "right":
        return db.Box(box.right + distance, box.bottom - far, box.right + distance + far, box.top + far)
    if side == "bottom":
        return db.Box(box.left - far, box.bottom - distance - far, box.right + far, box.bottom - distance)
    return db.Box(box.left - far, box.top + distance, box.right + far, box.top + distance + far)


def _inside_point(polygon):
    """A point inside a polygon, from the first piece of its decomposition."""
    for piece in polygon.decompose_trapezoids():
        return piece.bbox().center()
    return None


def check(extraction, device_map, declaration, rules):
    violations = []
    min_width = rules.nm("tap_ring.min_width")
    max_distance = rules.nm("tap_ring.max_distance")
    contact_reach = rules.nm("tap_ring.max_contact_distance")
    ground = declaration.ground
    regions = extraction.regions
    ptap = regions["ptap"]
    bands = (ptap & regions["Metal1"]).merged()
    ties = ptap.merged()
    far = extraction.cell.bbox().width() + extraction.cell.bbox().height() + 2 * max_distance
    hbts = {device_map.name(device): device for device in extraction.devices(devices.HBT)}
    trans_of = {name: devices.outline(device) for name, device in hbts.items()}

    for name in sorted(hbts):
        trans = trans_of[name]
        ring, hole = _ring_around(bands, trans)
        if ring is None:
            tie, _ = _ring_around(ties, trans)
            why = "its Activ and pSD tie carries no closed Metal1" if tie is not None else "no closed Activ and pSD tie surrounds it"
            violations.append(Violation("RING.a", f"{name}: no contacted tap ring, because {why}", (name,), [trans]))
            continue
        band = db.Region(ring)
        inside = db.Region(hole)

        # width all round
        needed = inside.sized(min_width) - inside
        thin = needed - band
        if not thin.is_empty():
            violations.append(Violation("RING.b", f"{name}: ring narrower than {min_width / 1000:g} um", (name,), list(thin.each())))

        # distance to TRANS, or to a partner's TRANS in the same ring
        excess = inside - db.Region(trans.enlarged(max_distance))
        for partner in declaration.partners(name):
            other = trans_of.get(partner)
            if other is not None and (db.Region(other) - inside).is_empty():
                excess -= db.Region(other.enlarged(max_distance))
        if not excess.is_empty():
            hole_box = hole.bbox()
            distances = {
                "left": trans.left - hole_box.left,
                "right": hole_box.right - trans.right,
                "bottom": trans.bottom - hole_box.bottom,
                "top": hole_box.top - trans.top,
            }
            sides = [side for side in SIDES if not (excess & db.Region(_beyond(trans, side, max_distance, far))).is_empty()]
            measured = ", ".join(f"{side} {distances[side] / 1000:g} um" for side in sides) or "between the partners"
            violations.append(
                Violation("RING.c", f"{name}: ring inner edge over {max_distance / 1000:g} um from TRANS ({measured})", (name,), list(excess.each()))
            )

        # contacts along the ring
        contacts = regions["Cont"] & band
        uncovered = (needed & band) - contacts.sized(contact_reach)
        if contacts.is_empty():
            violations.append(Violation("RING.d", f"{name}: ring has no contacts", (name,), [ring]))
        elif not uncovered.is_empty():
            violations.append(
                Violation("RING.d", f"{name}: ring stretches farther than {contact_reach / 1000:g} um from a contact", (name,), list(uncovered.each()))
            )

        # tied to ground by metal
        point = _inside_point(ring)
        net = extraction.net_at("Metal1", point) if point is not None else None
        if net is None or net.upper() not in ground:
            on = f"net {net}" if net else "no net"
            violations.append(Violation("RING.e", f"{name}: ring Metal1 is on {on}, not {', '.join(ground)}", (name,), [ring]))
    return violations
