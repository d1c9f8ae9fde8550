import klayout.db as db

from rift_check import devices
from rift_check.report import Violation

LETTER = "d"
TITLE = "tap ring"
RULES = {
    "RING.a": "every HBT lies inside a closed ring of Activ, pSD and Metal1 outside TRANS whose hole, grown by {reading} um, lies within {search} um of TRANS; the kit's uncontacted tie does not count (template)",
    "RING.b": "the ring is at least {min_width} um wide all round (template tap_ring.min_width)",
    "RING.c": "the ring's inner edge lies at most {max_distance} um from TRANS, or from the TRANS of a declared partner in the same ring (template tap_ring.max_distance)",
    "RING.d": "contacts run along the whole ring: every point of its inner {min_width} um lies within {max_contact_distance} um of a contact (template tap_ring.max_contact_distance)",
    "RING.e": "the ring's Metal1 is tied by metal to the ground net of the declaration (template)",
}
SIDES = ("left", "right", "bottom", "top")

# shares of the search reach tried in turn; a ring that closes inside a
# smaller box is the same ring that the whole reach would find
SEARCH_STEPS = (0.25, 0.5, 1.0)
RING_LAYERS = ("Activ.drawing", "pSD.drawing", "TRANS.drawing", "NWell.drawing", "Metal1.drawing", "Cont.drawing")


def describe_rules(rules):
    values = {
        key: f"{rules.nm(f'tap_ring.{key}') / 1000:g}"
        for key in ("min_width", "max_distance", "max_contact_distance", "search")
    }
    values["reading"] = f"{(rules.nm('tap_ring.min_width') + rules.nm('tap_ring.max_contact_distance')) / 1000:g}"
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


def _search_box(trans, others, reach):
    box = db.Box(trans)
    for other in others:
        box += other
    return box.enlarged(reach, reach)


def _ring_geometry(extraction, cell, box, trans, partners, min_width, max_distance, contact_reach):
    """The ring around one TRANS box within box, and the parts of it that break RING.b to RING.d.

    Every result is a polygon or region in the frame of cell (default the top).
    """
    window = db.Region(box)
    ptap = (extraction.local("Activ.drawing", box, cell) & extraction.local("pSD.drawing", box, cell))
    ptap -= extraction.local("TRANS.drawing", box, cell) + extraction.local("NWell.drawing", box, cell)
    ptap &= window
    bands = (ptap & extraction.local("Metal1.drawing", box, cell)).merged()
    ring, hole = _ring_around(bands, trans)
    if ring is None:
        tie, _ = _ring_around(ptap.merged(), trans)
        return {"ring": None, "tie": tie is not None, "beyond": False}

    # every check below reads the band and its contacts up to this far
    # around the hole; a ring whose reading would leave the box is not judged
    # in it
    reading = hole.bbox().enlarged(min_width + contact_reach, min_width + contact_reach)
    if not (box.contains(reading.p1) and box.contains(reading.p2)):
        return {"ring": None, "tie": True, "beyond": True}

    band = db.Region(ring)
    inside = db.Region(hole)
    needed = inside.sized(min_width) - inside
    excess = inside - db.Region(trans.enlarged(max_distance))
    for other in partners:
        if (db.Region(other) - inside).is_empty():
            excess -= db.Region(other.enlarged(max_distance))
    contacts = extraction.local("Cont.drawing", box, cell) & band
    return {
        "ring": ring,
        "inside": _inside_point(ring),
        "hole": hole,
        "thin": needed - band,
        "excess": excess,
        "contacts": not contacts.is_empty(),
        "uncovered": (needed & band) - contacts.sized(contact_reach),
    }


def _carried(geometry, trans):
    """A ring geometry carried from a placed cell's frame into the top cell's."""
    carried = {}
    for key, value in geometry.items():
        if isinstance(value, db.Polygon) or (isinstance(value, db.Region) and not value.is_empty()):
            value = value.transformed(trans)
        elif isinstance(value, db.Point):
            value = trans * value
        carried[key] = value
    return carried


def check(extraction, device_map, declaration, rules):
    violations = []
    min_width = rules.nm("tap_ring.min_width")
    max_distance = rules.nm("tap_ring.max_distance")
    contact_reach = rules.nm("tap_ring.max_contact_distance")
    reach = rules.nm("tap_ring.search")
    limits = (min_width, max_distance, contact_reach)
    ground = declaration.ground
    hbts = {device_map.name(device): device for device in extraction.devices(devices.HBT)}
    trans_of = {name: extraction.outline(device) for name, device in hbts.items()}
    cache = {}
    ring_layers = [index for index in map(extraction.index, RING_LAYERS) if index is not None]

    for name in sorted(hbts):
        trans = trans_of[name]
        partners = [trans_of[partner] for partner in declaration.partners(name) if partner in trans_of]

        # the ring is sought near the HBT and its partners first and farther
        # out only where none closes there, so the deck's time grows with the
        # number of HBTs; where one placed cell alone holds that
        # neighbourhood, it is judged once in the cell
        for step in SEARCH_STEPS:
            box = _search_box(trans, partners, round(reach * step))
            owner = extraction.owner(box, ring_layers)
            if owner is None:
                geometry = _ring_geometry(extraction, None, box, trans, partners, *limits)
            else:
                cell, placement = owner
                inverse = placement.inverted()
                local = [trans.transformed(inverse)] + [other.transformed(inverse) for other in partners]
                key = (cell.cell_index(), step, tuple(str(item) for item in local))
                if key not in cache:
                    cache[key] = _ring_geometry(extraction, cell, box.transformed(inverse), local[0], local[1:], *limits)
                geometry = _carried(cache[key], placement)
            if geometry["ring"] is not None:
                break

        ring = geometry["ring"]
        if ring is None:
            if geometry["beyond"]:
                why = f"its ring, with {(min_width + contact_reach) / 1000:g} um around its hole, reaches farther"
            elif geometry["tie"]:
                why = "its Activ and pSD tie carries no closed Metal1"
            else:
                why = "no closed Activ and pSD tie surrounds it"
            violations.append(Violation("RING.a", f"{name}: no contacted tap ring within {reach / 1000:g} um, because {why}", (name,), [trans]))
            continue

        # width all round
        if not geometry["thin"].is_empty():
            violations.append(Violation("RING.b", f"{name}: ring narrower than {min_width / 1000:g} um", (name,), list(geometry["thin"].each())))

        # distance to TRANS, or to a partner's TRANS in the same ring
        excess = geometry["excess"]
        if not excess.is_empty():
            hole_box = geometry["hole"].bbox()
            distances = {
                "left": trans.left - hole_box.left,
                "right": hole_box.right - trans.right,
                "bottom": trans.bottom - hole_box.bottom,
                "top": hole_box.top - trans.top,
            }
            far = box.width() + box.height()
            sides = [side for side in SIDES if not (excess & db.Region(_beyond(trans, side, max_distance, far))).is_empty()]
            measured = ", ".join(f"{side} {distances[side] / 1000:g} um" for side in sides) or "between the partners"
            violations.append(
                Violation("RING.c", f"{name}: ring inner edge over {max_distance / 1000:g} um from TRANS ({measured})", (name,), list(excess.each()))
            )

        # contacts along the ring
        if not geometry["contacts"]:
            violations.append(Violation("RING.d", f"{name}: ring has no contacts", (name,), [ring]))
        elif not geometry["uncovered"].is_empty():
            violations.append(
                Violation("RING.d", f"{name}: ring stretches farther than {contact_reach / 1000:g} um from a contact", (name,), list(geometry["uncovered"].each()))
            )

        # tied to ground by metal
        point = geometry["inside"]
        net = extraction.l2n.probe_net(extraction.regions["Metal1"], point) if point is not None else None
        net_name = (device_map.net_name(net) or net.expanded_name()) if net is not None else None
        if net_name is None or net_name.upper() not in ground:
            on = f"net {net_name}" if net_name else "no net"
            violations.append(Violation("RING.e", f"{name}: ring Metal1 is on {on}, not {', '.join(ground)}", (name,), [ring]))
    return violations
