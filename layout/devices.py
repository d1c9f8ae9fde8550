from dataclasses import dataclass

import klayout.db as db

from layout import kit, layers, shapes
from layout import template as template_module

NPN_PITCH = 1850
NPN_MAX_NX = 10
# Metal1 width of the base-collector tie of a diode-connected npn13G2
DIODE_TIE_WIDTH = 300


def _box(cell, info, left, bottom, right, top):
    return shapes.rectangle(cell, info, db.Box(left, bottom, right, top))


def _polygon(cell, info, points):
    polygon = db.Polygon([db.Point(x, y) for x, y in points])
    cell.shapes(cell.layout().layer(info)).insert(polygon)


def _ring(cell, info, outer, inner):
    polygon = db.Polygon(db.Box(*outer))
    polygon.insert_hole(db.Box(*inner))
    cell.shapes(cell.layout().layer(info)).insert(polygon)


def _text(cell, info, string, x, y, size, rotation=0, halign=db.Text.HAlignCenter, valign=db.Text.VAlignCenter):
    # the kit puts two of its labels a few nm off the 5 nm grid; ours go to the nearest grid point
    text = db.Text(string, db.Trans(rotation, False, kit.snap_down(x + kit.GRID // 2), kit.snap_down(y + kit.GRID // 2)))
    text.size = size
    text.font = 2
    text.halign = halign
    text.valign = valign
    cell.shapes(cell.layout().layer(info)).insert(text)


def _label_size(box):
    return (min(box.width(), box.height()) + 1) // 2


def npn13G2(layout, nx):
    """The kit's pre-defined npn13G2 layout (emitter 0.07 x 0.90 um) with nx emitters, as cell npn13G2_nxN.

    The emitter of the first finger sits at the origin and further fingers
    follow at 1.85 um to the right.
    """
    if isinstance(nx, bool) or not isinstance(nx, int) or not 1 <= nx <= NPN_MAX_NX:
        raise ValueError(f"npn13G2 takes Nx = 1 to {NPN_MAX_NX}, not {nx!r}")
    name = f"npn13G2_nx{nx}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = layout.create_cell(name)
    stretch = NPN_PITCH * (nx - 1)

    for finger in range(nx):
        x = NPN_PITCH * finger

        # emitter contact and Via1 columns
        for row in range(4):
            bottom = 510 - 410 * row
            _box(cell, layers.VIA1, x - 300, bottom, x - 110, bottom + 190)
            _box(cell, layers.VIA1, x + 110, bottom, x + 300, bottom + 190)
        _box(cell, layers.METAL1, x - 350, -785, x + 350, 770)

        # collector and base contact bars
        _box(cell, layers.CONT, x - 825, 1050, x + 825, 1210)
        _box(cell, layers.CONT, x - 760, -1220, x + 760, -1060)

        # emitter window and heat source
        _box(cell, layers.EMWIND, x - 35, -450, x + 35, 450)
        _box(cell, layers.HEATTRANS, x - 85, -500, x + 85, 500)
        _text(cell, layers.HEATTRANS, "npn13G2", x, 0, 1)

        # emitter-base active and collector active
        _polygon(cell, layers.ACTIV_MASK, [
            (x + 925, 980), (x - 925, 980), (x - 925, -620), (x - 445, -620),
            (x - 235, -830), (x + 235, -830), (x + 445, -620), (x + 925, -620),
        ])
        _box(cell, layers.ACTIV, x - 925, 980, x + 925, 1280)

        # n+ implant block over the base
        _polygon(cell, layers.NSD_BLOCK, [
            (x + 975, -2430), (x + 975, -900), (x + 555, -480), (x + 555, 690),
            (x + 305, 940), (x - 305, 940), (x - 555, 690), (x - 555, -480),
            (x - 975, -900), (x - 975, -2430),
        ])

    # collector, base and emitter metal
    collector = db.Box(-925, 1010, stretch + 925, 1250) if nx == 1 else db.Box(-925, 1020, stretch + 925, 1460)
    base = db.Box(-975, -1260, stretch + 975, -1020)
    emitter = db.Box(-745, -785, stretch + 745, 770)
    shapes.rectangle(cell, layers.METAL1, collector)
    shapes.rectangle(cell, layers.METAL1, base)
    _box(cell, layers.METAL2, -925, -785, stretch + 925, 770)

    # device area and its substrate tie
    _box(cell, layers.TRANS, -2450, -2430, stretch + 2450, 2880)
    _ring(cell, layers.PSD, (-3350, -3330, stretch + 3350, 3780), (-2450, -2430, stretch + 2450, 2880))
    _ring(cell, layers.ACTIV, (-3150, -3130, stretch + 3150, 3580), (-2650, -2630, stretch + 2650, 3080))

    # terminals and recognition text
    for box, info, net in ((collector, layers.METAL1_PIN, "C"), (base, layers.METAL1_PIN, "B"), (emitter, layers.METAL2_PIN, "E")):
        shapes.rectangle(cell, info, box)
        centre = box.center()
        _text(cell, layers.TEXT, net, centre.x, centre.y, _label_size(box))
    _text(cell, layers.TEXT, "npn13G2", 15, 2310, 350)
    _text(cell, layers.TEXT, f"Ae={nx}*1*0.07*0.90", -1977, -2546, 350, 1, db.Text.HAlignLeft, db.Text.VAlignBottom)
    return cell


def place(cell, child, x, y, rotation=0, mirror=False):
    """Instance of child in cell at (x, y) nm, turned by rotation quarter turns; returns the instance."""
    if x % kit.GRID or y % kit.GRID:
        raise ValueError(f"placement ({x}, {y}) of {child.name} is off the {kit.GRID} nm grid")
    return cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, mirror, x, y)))


def terminals(instance):
    """Terminal name -> pin box in the parent, from the pin shapes and TEXT labels of the child."""
    child = instance.cell
    layout = child.layout()
    labels = [shape.text for shape in child.shapes(layout.layer(layers.TEXT)).each() if shape.is_text()]
    result = {}
    for info in (layers.METAL1_PIN, layers.METAL2_PIN):
        for shape in child.shapes(layout.layer(info)).each():
            box = shape.box
            for text in labels:
                if len(text.string) == 1 and box.contains(text.trans.disp.to_p()):
                    result[text.string] = box.transformed(instance.trans)
    return result


@dataclass(frozen=True)
class Ring:
    """A contacted substrate tie: outer and inner edges of its Metal1 in the parent, and its contacts."""

    outer: db.Box
    inner: db.Box
    contacts: int


def _tie_geometry(child, template):
    """Outer and inner box of the Activ tie around TRANS in the child, after checking it against the template."""
    trans = shapes.region(child, layers.TRANS)
    if trans.count() != 1 or not trans.is_box():
        raise ValueError(f"{child.name}: expected one TRANS rectangle")
    trans_box = trans.bbox()
    ring = shapes.region(child, layers.ACTIV) - db.Region(trans_box)
    outer = ring.bbox()
    holes = ring.holes()
    if holes.count() != 1 or not holes.is_box():
        raise ValueError(f"{child.name}: the Activ tie around TRANS is not a closed rectangular ring")
    inner = holes.bbox()
    if not (db.Region(outer) - db.Region(inner) ^ ring).is_empty():
        raise ValueError(f"{child.name}: the Activ tie around TRANS is not a rectangular ring")
    widths = (inner.left - outer.left, outer.right - inner.right, inner.bottom - outer.bottom, outer.top - inner.top)
    gaps = (trans_box.left - inner.left, inner.right - trans_box.right, trans_box.bottom - inner.bottom, inner.top - trans_box.top)
    if min(widths) < template.nm("tap_ring.min_width"):
        raise ValueError(f"{child.name}: tie width {min(widths)} nm is under tap_ring.min_width")
    if max(gaps) > template.nm("tap_ring.max_distance"):
        raise ValueError(f"{child.name}: tie lies {max(gaps)} nm from TRANS, over tap_ring.max_distance")
    return trans_box, outer, inner


def tap_ring(cell, instance, template=None):
    """Contacts and Metal1 on the substrate tie that an npn13G2 draws around TRANS; returns the Ring.

    The contacts keep tap_ring.tie_contact_spacing (npnG2.e) from TRANS and
    run along the whole ring; Metal1 covers the whole ring. The shapes go
    into cell, the parent of instance, and the device cell stays as drawn.
    """
    template = template or template_module.load()
    cont = kit.CUTS["Cont"]
    spacing = template.nm("tap_ring.tie_contact_spacing")
    trans_box, outer, inner = _tie_geometry(instance.cell, template)

    def band(low, high):
        if high - low < cont.size:
            raise ValueError(f"{instance.cell.name}: no room for a tie contact between {low} and {high} nm")
        return low + kit.snap_down((high - low - cont.size) // 2)

    left = band(outer.left + cont.below_enclosure, min(inner.left - cont.below_enclosure, trans_box.left - spacing))
    right = band(max(inner.right + cont.below_enclosure, trans_box.right + spacing), outer.right - cont.below_enclosure)
    bottom = band(outer.bottom + cont.below_enclosure, min(inner.bottom - cont.below_enclosure, trans_box.bottom - spacing))
    top = band(max(inner.top + cont.below_enclosure, trans_box.top + spacing), outer.top - cont.below_enclosure)

    # corners first, then each side between its corner contacts
    points = [(left, bottom), (right, bottom), (left, top), (right, top)]
    between = cont.size + cont.space
    for x in shapes.fit(left + between, right - cont.space, cont.size, cont.space):
        points += [(x, bottom), (x, top)]
    for y in shapes.fit(bottom + between, top - cont.space, cont.size, cont.space):
        points += [(left, y), (right, y)]

    index = cell.layout().layer(layers.CONT)
    for x, y in points:
        cell.shapes(index).insert(db.Box(x, y, x + cont.size, y + cont.size).transformed(instance.trans))

    outer_parent = outer.transformed(instance.trans)
    inner_parent = inner.transformed(instance.trans)
    for box in (
        db.Box(outer_parent.left, outer_parent.bottom, inner_parent.left, outer_parent.top),
        db.Box(inner_parent.right, outer_parent.bottom, outer_parent.right, outer_parent.top),
        db.Box(inner_parent.left, outer_parent.bottom, inner_parent.right, inner_parent.bottom),
        db.Box(inner_parent.left, inner_parent.top, inner_parent.right, outer_parent.top),
    ):
        shapes.rectangle(cell, layers.METAL1, box)
    return Ring(outer_parent, inner_parent, len(points))


def diode_connect(cell, instance):
    """Tie base to collector of a placed npn13G2 with one Metal1 strap at the device's left end of the bars.

    The strap is connection metal only and stays clear of the emitter
    metal; returns the strap box in the parent.
    """
    pins = {name: box.transformed(instance.trans.inverted()) for name, box in terminals(instance).items()}
    base, collector = pins["B"], pins["C"]
    left = min(base.left, collector.left)
    strap = db.Box(left, base.bottom, left + DIODE_TIE_WIDTH, collector.top)
    if strap.right <= collector.left or strap.right <= base.left:
        raise ValueError(f"{instance.cell.name}: the tie strap does not reach both bars")
    emitter_metal = shapes.region(instance.cell, layers.METAL1) - db.Region(base) - db.Region(collector)
    near = db.Region(strap).sized(kit.METAL1_SPACE - 1)
    if not (near & emitter_metal).is_empty():
        raise ValueError(f"{instance.cell.name}: the tie strap comes too close to the emitter metal")
    return shapes.rectangle(cell, layers.METAL1, strap.transformed(instance.trans))


def diode_npn(cell, nx, x, y):
    """A diode-connected npn13G2 (base tied to collector) placed at (x, y) nm; returns the instance."""
    instance = place(cell, npn13G2(cell.layout(), nx), x, y)
    diode_connect(cell, instance)
    return instance


def _size_name(value):
    return f"{value:g}".replace(".", "p")


def _microns_on_grid(value, what):
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % kit.GRID:
        raise ValueError(f"{what} = {value} um is off the {kit.GRID} nm grid")
    return round(nm)


def _from_gdsfactory(layout, device, w, l):
    """Convert ihp-gdsfactory's resistor of width w and length l (um) into a flat cell DEVICE_wW_lL."""
    _microns_on_grid(w, f"{device} w")
    _microns_on_grid(l, f"{device} l")
    name = f"{device}_w{_size_name(w)}_l{_size_name(l)}"
    existing = layout.cell(name)
    if existing is not None:
        return existing

    import ihp

    ihp.PDK.activate()
    component = getattr(ihp.cells, device)(dx=w, dy=l)
    source = component.kdb_cell
    source_layout = source.layout()
    if abs(source_layout.dbu - layout.dbu) > 1e-12:
        raise ValueError(f"{device}: ihp-gdsfactory database unit {source_layout.dbu} differs from {layout.dbu}")

    cell = layout.create_cell(name)
    for index in source_layout.layer_indexes():
        source_info = source_layout.get_info(index)
        polygons = db.Region(source.begin_shapes_rec(index))
        if polygons.is_empty():
            continue
        info = layers.by_numbers(source_info.layer, source_info.datatype)
        polygons.merge()
        target = cell.shapes(layout.layer(info))
        for polygon in polygons.each():
            for point in polygon.each_point_hull():
                if point.x % kit.GRID or point.y % kit.GRID:
                    raise ValueError(f"{device}: {info.name} point {point} is off the grid")
            target.insert(polygon.bbox() if polygon.is_box() else polygon)
    return cell


def rppd(layout, w, l):
    """p+ poly resistor of width w and body length l (um), as cell rppd_wW_lL.

    Its EXTBlock (111/0) comes with the cell, which the kit's LVS needs to
    recognise the device. Land Via1 beside the contact bars rather than over
    them: Magic's extraction does not finish on a Via1 stacked on an rppd
    contact bar.
    """
    cell = _from_gdsfactory(layout, "rppd", w, l)
    for info in (layers.GATPOLY, layers.POLYRES, layers.PSD, layers.SALBLOCK, layers.EXTBLOCK):
        if shapes.region(cell, info).is_empty():
            raise ValueError(f"{cell.name} has no {info.name}")
    return cell


def rsil(layout, w, l):
    """Silicided n+ poly resistor of width w and body length l (um), as cell rsil_wW_lL."""
    cell = _from_gdsfactory(layout, "rsil", w, l)
    for info in (layers.GATPOLY, layers.POLYRES, layers.RES, layers.EXTBLOCK):
        if shapes.region(cell, info).is_empty():
            raise ValueError(f"{cell.name} has no {info.name}")
    return cell
