import argparse
import itertools
import math
import struct
import sys
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import klayout.db as db

from cells.rift_bias import layout as rift_bias_layout
from cells.rift_cmlbuf import layout as rift_cmlbuf_layout
from layout import devices, frame, kit, layers, shapes
from layout import template as template_module
from layout.row import Row

# the kit tie's pSD ends this far outside TRANS and makes the HBT outline
HBT_OUTLINE = 900
HALO = 1000
PAIR_GAP = 4000
STRIP_WIDTH = 1000
STRIP_SPACE = 300
LANDING = 250
CONNECTOR_WIDTH = 1000
EXTRA_SIZE = 500
WIRE_WIDTH = 400
WIRE_LENGTH = 2975
CONTACT = kit.CUTS["Cont"].size
CONTACT_GAP = 500
RING_WIDTH = 600
RING_DISTANCE = 1000
SHARED_DISTANCE = 1200
SHARED_TRANS_GAP = 2000
APART_TRANS_GAP = 4000
NOTCH_LENGTH = 1000
SIDES = ("left", "right", "bottom", "top")
DIRECTIONS = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}
BESIDE = {"left": "left of", "right": "right of", "bottom": "below", "top": "above"}

HBT = ("npn13G2", 1)
LOAD = ("rppd", 2000, 1280)

DECK_RULES = {
    "a": ("SYM.a", "SYM.b", "SYM.c", "SYM.d"),
    "b": (
        "CUR.m1", "CUR.m2", "CUR.m3", "CUR.m4", "CUR.m5", "CUR.tm1", "CUR.tm2",
        "CUR.cnt", "CUR.v1", "CUR.v2", "CUR.v3", "CUR.v4", "CUR.tv1", "CUR.tv2",
        "CUR.bar", "CUR.rppd", "CUR.rsil", "CUR.npn",
    ),
    "d": ("RING.a", "RING.b", "RING.c", "RING.d", "RING.e"),
}

# the layout package stops at TopMetal1; TopVia2 and TopMetal2 follow the
# kit's layer map and the Layout Rules TV2.a to TV2.d
TOPVIA2 = db.LayerInfo(133, 0, "TopVia2.drawing")
TOPMETAL2 = db.LayerInfo(134, 0, "TopMetal2.drawing")
TOPMETAL2_PIN = db.LayerInfo(134, 2, "TopMetal2.pin")
TOPMETAL2_TEXT = db.LayerInfo(134, 25, "TopMetal2.text")
METALS = {**layers.METALS, "TopMetal2": (TOPMETAL2, TOPMETAL2_PIN, TOPMETAL2_TEXT)}
STACK = kit.STACK + ("TopMetal2",)
CUTS = {**kit.CUTS, "TopVia2": kit.Cut("TopVia2", TOPVIA2, layers.TOPMETAL1, TOPMETAL2, 900, 1060, 1060, 0, 500, 500)}
CUT_BELOW = {**kit.CUT_BELOW, "TopMetal2": "TopVia2"}

# operating points as ngspice writes them for the cell instantiated as XDUT;
# spicelib tells the binary layout from the simulator named in Command, and
# a fixed date keeps the files equal from run to run
RAW_DATE = "Thu Jan  1 00:00:00  1970"
RAW_COMMAND = "ngspice-45"
HBT_VECTOR = "i(@q.xdut.{name}.qnpn13g2[i{terminal}])"
RESISTOR_VECTOR = "v(n.xdut.{name}.nr1#flow(b_re{end}))"

# deck (b): drawing sizes in nm
LEAD_LENGTH = 5000
PIN_LENGTH = 500
PAD_DEPTH = 3000
PAD_MARGIN = 2000
HEAD_CLEARANCE = 500
JUNCTION_LENGTH = 3000
JUMPER_WIDTH = 1000
JUMPER_LENGTH = 4000
JUMPER_OVERLAP = 500
COLLECTOR_LEAD = 5000
BASE_LEAD = 3000
EMITTER_REACH = 6000
NODE_WIDTH = 3000
NODE_HEIGHT = 2500
CROSS_WIRE = 1000
# metal ratings that size the leads around the strip under test, in mA per um
PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 16.0}
# off side of a conducting pair, in mA
LEAKAGE = 1e-6
BETA = 100


@dataclass(frozen=True)
class Case:
    name: str
    deck: str
    expected: str
    description: str


@dataclass(frozen=True)
class Pair:
    first: str
    second: str
    symmetry: str
    axis: str | None = None
    at: int | None = None


def push(box, side, amount):
    """box with one side moved outward by amount (nm)."""
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    if side == "left":
        left -= amount
    elif side == "right":
        right += amount
    elif side == "bottom":
        bottom -= amount
    else:
        top += amount
    return db.Box(left, bottom, right, top)


def microns(nm):
    return f"{nm / 1000:g}"


def resistor_cell(layout, kind, width, length):
    """An rppd or rsil cell of body width and length in nm.

    ihp-gdsfactory takes widths only in 2 nm steps and puts EXTBlock off
    the grid for lengths such as 1.285 um, so other sizes are drawn from
    the 2 x 1.28 um cell by moving every point beyond the body centre.
    """
    maker = devices.rppd if kind == "rppd" else devices.rsil
    base_width, base_length = LOAD[1:]
    base = maker(layout, base_width / 1000, base_length / 1000)
    if (width, length) == (base_width, base_length):
        return base
    name = f"{kind}_w{microns(width).replace('.', 'p')}_l{microns(length).replace('.', 'p')}"
    existing = layout.cell(name)
    if existing is not None:
        return existing
    dx, dy = width - base_width, length - base_length
    centre = shapes.region(base, layers.POLYRES).bbox().center()
    cell = layout.create_cell(name)
    for index in layout.layer_indexes():
        for polygon in shapes.region(base, layout.get_info(index)).each():
            points = [
                db.Point(point.x + dx if point.x > centre.x else point.x, point.y + dy if point.y > centre.y else point.y)
                for point in polygon.each_point_hull()
            ]
            polygon = db.Polygon(points)
            cell.shapes(index).insert(polygon.bbox() if polygon.is_box() else polygon)
    return cell


def device_cell(layout, device):
    """The cell of a device given as ("npn13G2", nx) or (kind, width, length)."""
    if device[0] == HBT[0]:
        return devices.npn13G2(layout, device[1])
    return resistor_cell(layout, *device)


def device_name(device, tag):
    return f"XQ{tag}" if device[0] == HBT[0] else f"XR{tag}"


def outline_at_origin(cell, rotation=0, mirror=False):
    """Outline of a device cell placed at the origin: TRANS grown to the tie's pSD, or the EXTBlock bbox."""
    trans = shapes.region(cell, layers.TRANS)
    box = trans.bbox().enlarged(HBT_OUTLINE, HBT_OUTLINE) if not trans.is_empty() else shapes.region(cell, layers.EXTBLOCK).bbox()
    return box.transformed(db.Trans(rotation, mirror, 0, 0))


def spread(first, last, gap=None):
    """Lower edges of contacts from first to last, both kept, with gaps of at most CONTACT_GAP.

    With gap set, the two contacts in the middle stand exactly gap apart.
    """
    if gap is not None:
        edge = kit.snap_down((first + last + CONTACT) // 2 - gap // 2)
        return spread(first, edge - CONTACT) + spread(edge + gap, last)
    steps = max(1, math.ceil((last - first) / (CONTACT + CONTACT_GAP)))
    return [first + kit.snap_down((last - first) * step // steps) for step in range(steps)] + [last]


class Sheet:
    """One case: its top cell, the schematic lines of its devices and its declared pairs."""

    def __init__(self, name, template):
        self.name = name
        self.template = template
        self.layout = shapes.new_layout()
        self.cell = self.layout.create_cell(name)
        self.lines = []
        self.nets = []
        self.pairs = []
        self.unpaired = []
        self.outlines = []
        self.trans = []
        self.rings = []
        self.points = {}
        self.internal = []
        self.ports = {}

    def insert(self, info, shape):
        self.cell.shapes(self.layout.layer(info)).insert(shape)

    def place(self, child, x, y, rotation, mirror):
        instance = devices.place(self.cell, child, x, y, rotation, mirror)
        self.outlines.append(outline_at_origin(child).transformed(instance.trans))
        return instance

    def add_nets(self, names):
        self.nets += [net for net in names if net not in self.nets]

    def hbt(self, name, nets, x=0, y=0, nx=1, rotation=0, mirror=False, labelled=True):
        """An npn13G2 with collector, base and emitter labelled as nets unless told otherwise; returns the instance."""
        instance = self.place(devices.npn13G2(self.layout, nx), x, y, rotation, mirror)
        pins = devices.terminals(instance)
        for terminal, net in zip("CBE", nets if labelled else ()):
            shapes.label(self.cell, "Metal2" if terminal == "E" else "Metal1", pins[terminal], net)
        self.trans.append(shapes.region(instance.cell, layers.TRANS).bbox().transformed(instance.trans))
        self.lines.append(f"{name} {' '.join(nets)} VEE npn13G2 Nx={nx}")
        self.add_nets(nets)
        return instance

    def resistor(self, name, kind, nets, width, length, x=0, y=0, rotation=0, mirror=False, labelled=True):
        """An rppd or rsil with both heads labelled unless told otherwise, the first net on the lower (then left) head."""
        child = resistor_cell(self.layout, kind, width, length)
        instance = self.place(child, x, y, rotation, mirror)
        for head, net in zip(self.heads(instance), nets if labelled else ()):
            shapes.label(self.cell, "Metal1", head, net)
        self.lines.append(f"{name} {' '.join(nets)} VEE {kind} w={microns(width)}u l={microns(length)}u m=1 b=0")
        self.add_nets(nets)
        return instance

    def heads(self, instance):
        """Head metal of a placed resistor, lower (then left) head first."""
        pins = instance.cell.shapes(self.layout.layer(layers.METAL1_PIN)).each()
        return sorted((shape.box.transformed(instance.trans) for shape in pins), key=lambda box: (box.bottom, box.left))

    def hbt_current(self, point, name, collector, base):
        """Terminal currents of an HBT at an operating point, in mA into the device."""
        vectors = self.points.setdefault(point, {})
        for terminal, value in (("c", collector), ("b", base), ("e", -collector - base)):
            vectors[HBT_VECTOR.format(name=name.lower(), terminal=terminal)] = value / 1000

    def resistor_current(self, point, name, current):
        """Current through a resistor from its first schematic node to its second at an operating point, in mA."""
        vectors = self.points.setdefault(point, {})
        for end, value in ((1, current), (2, -current)):
            vectors[RESISTOR_VECTOR.format(name=name.lower(), end=end)] = value / 1000

    def device(self, device, tag, x=0, y=0, rotation=0, mirror=False):
        """Device XQ<tag> (nets C<tag>, B<tag>, E<tag>) or XR<tag> (nets <tag>1, <tag>2)."""
        name = device_name(device, tag)
        if device[0] == HBT[0]:
            return self.hbt(name, (f"C{tag}", f"B{tag}", f"E{tag}"), x, y, device[1], rotation, mirror)
        return self.resistor(name, device[0], (f"{tag}1", f"{tag}2"), *device[1:], x, y, rotation, mirror)

    def tie(self, instance):
        """Contacts and Metal1 on the kit's own substrate tie of instance; returns the devices.Ring."""
        ring = devices.tap_ring(self.cell, instance, self.template)
        self.rings.append(ring.outer)
        return ring

    def ring(self, hole, widths=None, contacts=True, gap=None, corner=None, notch=None):
        """An own ring of Activ, pSD, Cont and Metal1 around hole; returns its outer box.

        widths holds the band width per side where it differs from
        RING_WIDTH. pSD also fills the hole outside TRANS, where it merges
        with the HBT's own pSD. Contacts run along the middle of the band
        with gaps of at most CONTACT_GAP. gap = (side, nm) puts one gap of
        that size in the middle of that side. corner = nm leaves out the
        lower left corner contact and starts the bottom and left rows that
        far past the hole's corner. notch = "corner" cuts a 5 nm square from
        the band's lower left outer corner, and notch = "right" cuts
        NOTCH_LENGTH x 5 nm from the middle of its right outer edge.
        """
        widths = {side: RING_WIDTH for side in SIDES} | (widths or {})
        outer = hole
        for side in SIDES:
            outer = push(outer, side, widths[side])
        band = db.Region(outer) - db.Region(hole)
        step = kit.GRID
        if notch == "corner":
            band -= db.Region(db.Box(outer.left, outer.bottom, outer.left + step, outer.bottom + step))
        elif notch == "right":
            middle = kit.snap_down(outer.center().y)
            band -= db.Region(db.Box(outer.right - step, middle - NOTCH_LENGTH // 2, outer.right, middle + NOTCH_LENGTH // 2))
        self.insert(layers.ACTIV, band)
        self.insert(layers.METAL1, band)
        implant = db.Region(outer.enlarged(kit.PSD_ACTIV_ENCLOSURE, kit.PSD_ACTIV_ENCLOSURE))
        self.insert(layers.PSD, implant - shapes.region(self.cell, layers.TRANS))
        self.rings.append(outer)
        if not contacts:
            return outer

        def lane(low, width):
            return low + kit.snap_down((width - CONTACT) // 2)

        left = lane(outer.left, widths["left"])
        right = lane(hole.right, widths["right"])
        bottom = lane(outer.bottom, widths["bottom"])
        top = lane(hole.top, widths["top"])
        start_x, start_y = (left, bottom) if corner is None else (hole.left + corner, hole.bottom + corner)
        gaps = dict([gap]) if gap else {}
        points = {(x, bottom) for x in spread(start_x, right, gaps.get("bottom"))}
        points |= {(x, top) for x in spread(left, right, gaps.get("top"))}
        points |= {(left, y) for y in spread(start_y, top, gaps.get("left"))}
        points |= {(right, y) for y in spread(bottom, top, gaps.get("right"))}
        for x, y in sorted(points):
            self.insert(layers.CONT, db.Box(x, y, x + CONTACT, y + CONTACT))
        return outer

    def strip(self, connect=True, metal="Metal1"):
        """A labelled VEE strip below everything drawn so far, with a Metal1 connector up to every ring.

        The strip runs a halo past every halo window, so that the two
        windows of a pair hold matching pieces of it. A strip on Metal2
        takes each connector through a Via1 array.
        """
        windows = db.Box()
        for outline in self.outlines:
            windows += outline.enlarged(2 * HALO, 2 * HALO)
        top = self.cell.bbox().bottom - STRIP_SPACE
        box = shapes.pin(self.cell, metal, db.Box(windows.left, top - STRIP_WIDTH, windows.right, top), "VEE")
        self.add_nets(["VEE"])
        if not connect:
            return box
        for ring in self.rings:
            x = kit.snap_down(ring.center().x)
            half = CONNECTOR_WIDTH // 2
            if metal == "Metal1":
                shapes.rectangle(self.cell, layers.METAL1, db.Box(x - half, box.top, x + half, ring.bottom + LANDING))
            else:
                shapes.rectangle(self.cell, layers.METAL1, db.Box(x - half, box.bottom, x + half, ring.bottom + LANDING))
                shapes.via_array(self.cell, "Via1", db.Box(x - half, box.bottom, x + half, box.top))
        return box

    def declaration(self):
        lines = [f'schematic = "{self.name}.spice"']
        if self.ports:
            lines += ["", "[ports]"]
            for kind, names in self.ports.items():
                quoted = ", ".join(f'"{name}"' for name in names)
                lines.append(f"{kind} = [{quoted}]")
        elif "VEE" in self.nets:
            lines += ["", "[ports]", 'ground = ["VEE"]']
        for pair in self.pairs:
            lines += ["", "[[pair]]", f'devices = ["{pair.first}", "{pair.second}"]', f'symmetry = "{pair.symmetry}"']
            if pair.axis:
                lines.append(f'axis = "{pair.axis}"')
            if pair.at is not None:
                lines.append(f"at = {pair.at / 1000:.3f}")
        for names, reason in self.unpaired:
            quoted = ", ".join(f'"{name}"' for name in names)
            lines += ["", "[[unpaired]]", f"devices = [{quoted}]", f'reason = "{reason}"']
        return "\n".join(lines) + "\n"

    def schematic(self, description):
        nets = [net for net in self.nets if net not in self.internal]
        pins = " ".join(nets + ([] if "VEE" in nets else ["VEE"]))
        lines = [f"* {self.name}: {description}", "", f".subckt {self.name} {pins}", *self.lines, f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def write(self, folder, description):
        folder = Path(folder) / self.name
        folder.mkdir(parents=True, exist_ok=True)
        shapes.write_gds(self.layout, folder / f"{self.name}.gds", self.cell)
        (folder / f"{self.name}.spice").write_text(self.schematic(description))
        (folder / f"{self.name}.toml").write_text(self.declaration())
        for point, vectors in sorted(self.points.items()):
            write_raw(folder / f"{point}.raw", f"{self.name} {point}", vectors)


def write_raw(path, title, vectors):
    """One ngspice binary operating point holding vectors, a map of vector name to value in A or V."""
    names = list(vectors)
    lines = [
        f"Title: * {title}",
        f"Date: {RAW_DATE}",
        f"Command: {RAW_COMMAND}",
        "Plotname: Operating Point",
        "Flags: real",
        f"No. Variables: {len(names)}",
        "No. Points: 1",
        "Variables:",
        *(f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for index, name in enumerate(names)),
        "Binary:",
    ]
    values = struct.pack(f"<{len(names)}d", *(vectors[name] for name in names))
    Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + values)


# deck (a) drawings


def pair(sheet, first=HBT, second=HBT, stack=False, turn=None, shift=(0, 0), declare_axis=False,
         tied=False, wires=None, change=None, extra=None, gap=PAIR_GAP, rail=None):
    """Devices A and B, B beside A (or above it with stack), outlines gap apart before B is shifted.

    turn = (rotation, mirror) places B. It defaults to a mirror about the
    vertical axis beside A and to a plain copy above A, and it decides the
    declared symmetry of a stack. tied puts both HBTs in contacted kit ties
    on a VEE strip. wires = (direction of A's, direction of B's) draws an
    emitter wire on Metal2 from each HBT, and change = (direction or
    "wider", nm) alters B's copy. extra = (side, nm) puts a Metal3 square
    that far outside B's outline. rail = (left, right) draws a Metal2
    rail across both halo windows, from left of A's outline to right of
    B's, in nm.
    """
    first_instance = sheet.device(first, "A")
    turn = turn or ((0, False) if stack else (2, True))
    origin = outline_at_origin(device_cell(sheet.layout, second), *turn)
    base = sheet.outlines[0]
    if stack:
        x, y = 0, base.top + gap - origin.bottom
    else:
        x, y = base.right + gap - origin.left, 0
    second_instance = sheet.device(second, "B", x + shift[0], y + shift[1], *turn)
    names = (device_name(first, "A"), device_name(second, "B"))

    if not stack:
        at = base.right + gap // 2 if declare_axis else None
        sheet.pairs.append(Pair(*names, "mirror", "vertical", at))
    elif turn == (0, False):
        sheet.pairs.append(Pair(*names, "translation"))
    else:
        at = base.top + gap // 2 if declare_axis else None
        sheet.pairs.append(Pair(*names, "mirror", "horizontal", at))

    if tied:
        for instance in (first_instance, second_instance):
            sheet.tie(instance)
        sheet.strip()

    for instance, direction in zip((first_instance, second_instance), wires or ()):
        emitter = devices.terminals(instance)["E"]
        inner = emitter.left if direction == "left" else emitter.right
        outer = inner + DIRECTIONS[direction][0] * WIRE_LENGTH
        y = kit.snap_down(emitter.center().y)
        box = db.Box(min(inner, outer), y - WIRE_WIDTH // 2, max(inner, outer), y + WIRE_WIDTH // 2)
        if instance is second_instance and change is not None:
            how, amount = change
            if how == "wider":
                box = db.Box(box.left, box.bottom, box.right, box.top + amount)
            else:
                box = box.moved(DIRECTIONS[how][0] * amount, DIRECTIONS[how][1] * amount)
        shapes.rectangle(sheet.cell, layers.METAL2, box)

    if rail is not None:
        reach_left, reach_right = rail
        low = base.bottom - HALO // 2
        shapes.rectangle(sheet.cell, layers.METAL2, db.Box(base.left - reach_left, low - WIRE_WIDTH, sheet.outlines[1].right + reach_right, low))

    if extra is not None:
        side, distance = extra
        outline = sheet.outlines[1]
        reach = push(outline, side, distance)
        centre = outline.center()
        x, y = kit.snap_down(centre.x) - EXTRA_SIZE // 2, kit.snap_down(centre.y) - EXTRA_SIZE // 2
        corner = {
            "left": (reach.left - EXTRA_SIZE, y),
            "right": (reach.right, y),
            "bottom": (x, reach.bottom - EXTRA_SIZE),
            "top": (x, reach.top),
        }[side]
        shapes.rectangle(sheet.cell, layers.METAL3, db.Box(*corner, corner[0] + EXTRA_SIZE, corner[1] + EXTRA_SIZE))


# deck (d) drawings


def kit_tie(sheet, nx=1, contacted=True, tied=True, gap=None, collector=False, metal="Metal1"):
    """One HBT in its own kit tie, contacted by devices.tap_ring unless told otherwise, above a VEE strip.

    gap cuts the ring's Metal1 across the right side, in the contact space
    nearest the middle of that side. collector joins the ring to the
    collector bar with a Metal1 bridge instead of tying it to VEE.
    """
    instance = sheet.hbt("XQ", ("C", "B", "E"), nx=nx)
    if contacted:
        ring = sheet.tie(instance)
        if gap is not None:
            open_ring(sheet, ring.inner, ring.outer, gap)
        if collector:
            bar = devices.terminals(instance)["C"]
            shapes.rectangle(sheet.cell, layers.METAL1, db.Box(bar.right, bar.bottom, ring.inner.right + LANDING, bar.top))
    sheet.strip(tied and not collector, metal)


def open_ring(sheet, hole, outer, gap, info=layers.METAL1):
    """Cut gap (nm) across one layer of a ring's right side, in the contact space nearest its middle."""
    index = sheet.layout.layer(info)
    side = db.Region(sheet.cell.shapes(sheet.layout.layer(layers.CONT))) & db.Region(
        db.Box(hole.right, outer.bottom, outer.right, outer.top)
    )
    rows = sorted((polygon.bbox() for polygon in side.each()), key=lambda box: box.bottom)
    spaces = [(lower.top, upper.bottom) for lower, upper in zip(rows, rows[1:])]
    middle = outer.center().y
    low, high = min(spaces, key=lambda space: abs((space[0] + space[1]) // 2 - middle))
    bottom = kit.snap_down((low + high) // 2 - gap // 2)
    kept = db.Region(sheet.cell.shapes(index)) - db.Region(db.Box(hole.right, bottom, outer.right, bottom + gap))
    sheet.cell.shapes(index).clear()
    sheet.cell.shapes(index).insert(kept)


def hole_around(trans, distance, far=None):
    """trans grown by distance, with far = (side, nm) setting one side apart."""
    hole = trans.enlarged(distance, distance)
    if far is not None:
        side, value = far
        hole = push(hole, side, value - distance)
    return hole


def own_ring(sheet, distance=RING_DISTANCE, far=None, opening=None, **options):
    """One HBT in an own ring distance from TRANS, tied to a VEE strip below.

    opening = (layer, nm) cuts that layer open across the right side; the
    other options go to Sheet.ring.
    """
    sheet.hbt("XQ", ("C", "B", "E"))
    hole = hole_around(sheet.trans[0], distance, far)
    outer = sheet.ring(hole, **options)
    if opening is not None:
        open_ring(sheet, hole, outer, opening[1], opening[0])
    sheet.strip()


def diffusion_tie(sheet):
    """An own ring whose Metal1 touches no other metal, joined to a contacted VEE strip tie by Activ and pSD only."""
    sheet.hbt("XQ", ("C", "B", "E"))
    outer = sheet.ring(hole_around(sheet.trans[0], RING_DISTANCE))
    strip = sheet.strip(connect=False)
    x = kit.snap_down(outer.center().x)
    bridge = db.Box(x - CONNECTOR_WIDTH // 2, strip.bottom, x + CONNECTOR_WIDTH // 2, outer.bottom + LANDING)
    active = db.Region(strip) + db.Region(bridge)
    sheet.insert(layers.ACTIV, active)
    sheet.insert(layers.PSD, active.sized(kit.PSD_ACTIV_ENCLOSURE))
    shapes.via_array(sheet.cell, "Cont", strip, metals=False)


def ring_pair(sheet, shared=True, declared=True, stack=False, far=None, trans_gap=None, bare=False):
    """Two HBTs, B mirrored beside A (or copied above it), in one shared own ring or in one ring each.

    A shared ring stands SHARED_DISTANCE outside both TRANS with the TRANS
    boxes SHARED_TRANS_GAP apart; separate rings stand RING_DISTANCE from
    TRANS with the TRANS boxes APART_TRANS_GAP apart. trans_gap overrides
    that gap, far = (side, nm) sets one side of the shared hole, or of A's
    hole, apart, and bare leaves B without a ring of its own.
    """
    turn = (0, False) if stack else (2, True)
    if trans_gap is None:
        trans_gap = SHARED_TRANS_GAP if shared else APART_TRANS_GAP
    gap = trans_gap - 2 * HBT_OUTLINE
    sheet.device(HBT, "A")
    origin = outline_at_origin(device_cell(sheet.layout, HBT), *turn)
    base = sheet.outlines[0]
    if stack:
        sheet.device(HBT, "B", 0, base.top + gap - origin.bottom, *turn)
    else:
        sheet.device(HBT, "B", base.right + gap - origin.left, 0, *turn)
    if shared:
        sheet.ring(hole_around(sheet.trans[0] + sheet.trans[1], SHARED_DISTANCE, far))
    else:
        sheet.ring(hole_around(sheet.trans[0], RING_DISTANCE, far))
        if not bare:
            sheet.ring(hole_around(sheet.trans[1], RING_DISTANCE))
    sheet.strip()
    if declared:
        sheet.pairs.append(Pair("XQA", "XQB", "translation") if stack else Pair("XQA", "XQB", "mirror", "vertical"))


def shared_emitter(sheet, second=HBT, declare=None):
    """XQA and XQB mirrored beside each other with their emitters joined on Metal2 as net E.

    declare is None, "pair" or "unpaired".
    """
    first = sheet.hbt("XQA", ("CA", "BA", "E"))
    origin = outline_at_origin(device_cell(sheet.layout, second), 2, True)
    x = sheet.outlines[0].right + PAIR_GAP - origin.left
    second_instance = sheet.hbt("XQB", ("CB", "BB", "E"), x, 0, second[1], 2, True)
    left, right = devices.terminals(first)["E"], devices.terminals(second_instance)["E"]
    shapes.rectangle(sheet.cell, layers.METAL2, db.Box(left.right, -WIRE_WIDTH // 2, right.left, WIRE_WIDTH // 2))
    if declare == "pair":
        sheet.pairs.append(Pair("XQA", "XQB", "mirror", "vertical"))
    elif declare == "unpaired":
        sheet.unpaired.append((("XQA", "XQB"), "a deliberately unmatched pair"))


def shared_head(sheet):
    """Two rppd side by side with their lower heads joined on Metal1 as net N, declared nowhere."""
    first = sheet.resistor("XRA", "rppd", ("N", "A2"), *LOAD[1:])
    x = sheet.outlines[0].right + PAIR_GAP - outline_at_origin(device_cell(sheet.layout, LOAD)).left
    second = sheet.resistor("XRB", "rppd", ("N", "B2"), *LOAD[1:], x, 0)
    heads = []
    for instance in (first, second):
        pins = [shape.box.transformed(instance.trans) for shape in instance.cell.shapes(sheet.layout.layer(layers.METAL1_PIN)).each()]
        heads.append(min(pins, key=lambda box: box.bottom))
    shapes.rectangle(sheet.cell, layers.METAL1, db.Box(heads[0].left, heads[0].bottom, heads[1].right, heads[0].bottom + WIRE_WIDTH))


def loose_resistors(sheet):
    """Two mirrored rppd pairs, one above the other, each resistor between two nets of its own that no label names.

    Nothing in the connections tells the four resistors apart, so their
    names rest on the comparison's choice between equivalent devices.
    """
    cell = device_cell(sheet.layout, LOAD)
    outline = outline_at_origin(cell)
    for row, tag in enumerate(("1", "2")):
        for column, side in enumerate(("A", "B")):
            sheet.place(cell, column * (outline.width() + PAIR_GAP), row * (outline.height() + PAIR_GAP), 0, False)
            sheet.lines.append(f"XR{side}{tag} N{side}{tag} M{side}{tag} VEE rppd w=2u l=1.28u m=1 b=0")
        sheet.pairs.append(Pair(f"XRA{tag}", f"XRB{tag}", "mirror", "vertical"))


def base_across_tie(sheet):
    """An HBT with its kit tie left uncontacted inside an own ring 1.0 um from TRANS, its base bar run out across the tie in Metal1."""
    instance = sheet.hbt("XQ", ("C", "B", "E"))
    trans = sheet.trans[0]
    sheet.ring(hole_around(trans, RING_DISTANCE))
    bar = devices.terminals(instance)["B"]
    shapes.rectangle(sheet.cell, layers.METAL1, db.Box(trans.left - RING_DISTANCE + 200, bar.bottom, bar.left, bar.top))
    sheet.strip()


def guard_ring(sheet, distance=3000):
    """An HBT in its contacted kit tie and, around it, an own guard ring distance from TRANS."""
    instance = sheet.hbt("XQ", ("C", "B", "E"))
    sheet.tie(instance)
    sheet.ring(hole_around(sheet.trans[0], distance))
    sheet.strip()


# deck (b) drawings


def metal_name(info):
    return info.name.split(".")[0]


def conductor(sheet, metal, box):
    return shapes.rectangle(sheet.cell, METALS[metal][0], box)


def name_net(sheet, metal, box, net):
    """The net's name as text in the middle of box; without a pin shape it names the net and makes no port."""
    centre = box.center()
    where = db.Trans(db.Point(kit.snap_down(centre.x), kit.snap_down(centre.y)))
    sheet.cell.shapes(sheet.layout.layer(METALS[metal][2])).insert(db.Text(net, where))


def port(sheet, metal, box, net):
    """A pin of net on metal over box, drawn with the metal under it."""
    drawing, pin, _ = METALS[metal]
    shapes.rectangle(sheet.cell, drawing, box)
    shapes.rectangle(sheet.cell, pin, box)
    name_net(sheet, metal, box, net)
    return box


def cut_boxes(cut, box):
    columns, rows = shapes.cut_grid(cut, box)
    return [db.Box(x, y, x + cut.size, y + cut.size) for y in rows for x in columns]


def stack(sheet, box, bottom, top):
    """Metals from bottom to top on box, joined by full cut arrays."""
    low, high = STACK.index(bottom), STACK.index(top)
    for lower, upper in zip(STACK[low:high], STACK[low + 1 : high + 1]):
        cut = CUTS[CUT_BELOW[upper]]
        for item in cut_boxes(cut, box):
            sheet.insert(cut.cut, item)
        conductor(sheet, lower, box)
        conductor(sheet, upper, box)


def even(nm):
    """nm rounded up to a width that centres on the 5 nm grid."""
    return 2 * kit.GRID * math.ceil(nm / (2 * kit.GRID))


def ample(current, metal="Metal1"):
    """Width in nm of a lead on metal that carries current (mA) with a quarter to spare."""
    return even(1250 * current / PER_UM[metal])


def lead(sheet, metal, x, edge, width, length, net, upward=False):
    """A strip of width nm on metal centred on x, from edge for length nm, with the pin of net on its last PIN_LENGTH."""
    left = kit.snap_down(x - width // 2)
    if upward:
        box = db.Box(left, edge, left + width, edge + length)
        pin = db.Box(left, box.top - PIN_LENGTH, box.right, box.top)
    else:
        box = db.Box(left, edge - length, left + width, edge)
        pin = db.Box(left, box.bottom, box.right, box.bottom + PIN_LENGTH)
    conductor(sheet, metal, box)
    port(sheet, metal, pin, net)
    return box


def head_pad(sheet, head, current, upward=False):
    """Metal1 over a resistor head, PAD_DEPTH away from the body and PAD_MARGIN past the head, at least ample for current (mA)."""
    width = max(even(head.width() + 2 * PAD_MARGIN), ample(current))
    left = kit.snap_down(head.center().x) - width // 2
    if upward:
        box = db.Box(left, head.bottom, left + width, head.top + PAD_DEPTH)
    else:
        box = db.Box(left, head.bottom - PAD_DEPTH, left + width, head.top)
    return conductor(sheet, "Metal1", box)


def via_field(pad, head):
    """The part of a lower head's pad straight below the head, HEAD_CLEARANCE clear of its metal, where vias may land."""
    return db.Box(head.left, pad.bottom, head.right, head.bottom - HEAD_CLEARANCE)


def outlet(sheet, head, current, net, upward=False):
    """A head pad with the pin of net across its far end."""
    pad = head_pad(sheet, head, current, upward)
    if upward:
        port(sheet, "Metal1", db.Box(pad.left, pad.top - PIN_LENGTH, pad.right, pad.top), net)
    else:
        port(sheet, "Metal1", db.Box(pad.left, pad.bottom, pad.right, pad.bottom + PIN_LENGTH), net)
    return pad


def feeder(current):
    """An rppd that carries current (mA) with its heads at no more than 0.8 mA per um, so that Metal1 drains them on one side."""
    return ("rppd", max(LOAD[1], 500 * math.ceil(2.5 * current)), LOAD[2])


def source(sheet, device, current):
    """Resistor XR (nets A on the lower head, B on the upper) carrying current (mA) from A to B, B led out upward.

    device is the resistor, or None for the feeder of the current. Returns
    the lower head and a Metal1 pad over it.
    """
    device = device or feeder(current)
    resistor = sheet.resistor("XR", device[0], ("A", "B"), *device[1:], labelled=False)
    lower, upper = sheet.heads(resistor)
    outlet(sheet, upper, current, "B", upward=True)
    sheet.resistor_current("op", "XR", current)
    return lower, head_pad(sheet, lower, current)


def strip_case(sheet, metal, width, current):
    """A resistor's lower head led out on metal by a strip width nm wide, stacked up from Metal1 on ample arrays."""
    lower, pad = source(sheet, None, current)
    if metal != "Metal1":
        pad = via_field(pad, lower)
        stack(sheet, pad, "Metal1", metal)
    lead(sheet, metal, pad.center().x, pad.bottom, width, LEAD_LENGTH, "A")


def block(cut, centre, columns, rows):
    """Cuts of a kind at their minimum space, columns x rows centred on centre."""
    pitch = cut.size + cut.space
    left = kit.snap_down(centre.x - (columns * pitch - cut.space) // 2)
    bottom = kit.snap_down(centre.y - (rows * pitch - cut.space) // 2)
    return [db.Box(left + column * pitch, bottom + row * pitch, left + column * pitch + cut.size, bottom + row * pitch + cut.size)
            for row in range(rows) for column in range(columns)]


def via_case(sheet, kind, columns, rows, current, short=False):
    """Current from a resistor's lower head down through a junction of columns x rows cuts, one left out if short.

    The metal below the cut comes down from the head pad, the metal above
    it goes on to the pin, both wider than the current needs.
    """
    cut = CUTS[kind]
    below, above = metal_name(cut.below), metal_name(cut.above)
    lower, pad = source(sheet, None, current)
    if below != "Metal1":
        pad = via_field(pad, lower)
        stack(sheet, pad, "Metal1", below)
    pitch = cut.size + cut.space
    array = max(columns, rows) * pitch - cut.space + 2 * max(cut.below_enclosure, cut.above_enclosure)
    width = max(2 * CONNECTOR_WIDTH, even(array), ample(current, below), ample(current, above))
    x = pad.center().x
    left = kit.snap_down(x - width // 2)
    junction = db.Box(left, pad.bottom - JUNCTION_LENGTH - width, left + width, pad.bottom - JUNCTION_LENGTH)
    conductor(sheet, below, db.Box(junction.left, junction.bottom, junction.right, pad.bottom))
    conductor(sheet, above, junction)
    cuts = block(cut, junction.center(), columns, rows)
    for item in cuts[: len(cuts) - 1 if short else len(cuts)]:
        sheet.insert(cut.cut, item)
    lead(sheet, above, x, junction.bottom, width, LEAD_LENGTH, "A")


def contact_row(sheet, x, bottom, lengths):
    """Contacts across a GatPoly wire centred on x: one 0.16 um deep contact per length in nm, at the minimum space."""
    cut = kit.CUTS["Cont"]
    left = kit.snap_down(x - (sum(lengths) + cut.space * (len(lengths) - 1)) // 2)
    for length in lengths:
        sheet.insert(layers.CONT, db.Box(left, bottom, left + length, bottom + cut.size))
        left += length + cut.space


def jumper_case(sheet, upper, lower, current):
    """A resistor's lower head led out on Metal1 through a GatPoly jumper.

    upper and lower give the contacts at each end of the jumper as their
    lengths across it in nm: (160, 160) is two square contacts, (840,) a bar.
    """
    cut = kit.CUTS["Cont"]
    _, pad = source(sheet, None, current)
    x = pad.center().x
    top = pad.bottom - JUNCTION_LENGTH
    wire = db.Box(x - JUMPER_WIDTH // 2, top - JUMPER_LENGTH, x + JUMPER_WIDTH // 2, top)
    sheet.insert(layers.GATPOLY, wire)
    width = ample(current)
    left = kit.snap_down(x - width // 2)
    conductor(sheet, "Metal1", db.Box(left, top - JUMPER_OVERLAP, left + width, pad.bottom))
    contact_row(sheet, x, top - cut.below_enclosure - cut.size, upper)
    contact_row(sheet, x, wire.bottom + cut.below_enclosure, lower)
    lead(sheet, "Metal1", x, wire.bottom + JUMPER_OVERLAP, width, LEAD_LENGTH, "A")


def resistor_case(sheet, device, current):
    """A resistor carrying current (mA), both heads led out on ample Metal1."""
    lower, _ = source(sheet, device, current)
    outlet(sheet, lower, current, "A")


def hbt_leads(sheet, instance, nets, collector_width, collector_current, emitter=True):
    """Collector lead upward and base lead downward on Metal1, emitter lead leftward on Metal2, each with a pin at its far end."""
    pins = devices.terminals(instance)
    bar = pins["C"]
    lead(sheet, "Metal1", bar.center().x, bar.bottom, collector_width, COLLECTOR_LEAD + bar.height(), nets[0], upward=True)
    base = pins["B"]
    lead(sheet, "Metal1", base.center().x, base.top, base.width(), BASE_LEAD + base.height(), nets[1])
    if emitter:
        plate = pins["E"]
        height = max(4 * CONNECTOR_WIDTH, ample(collector_current, "Metal2"))
        middle = kit.snap_down(plate.center().y)
        box = db.Box(plate.left - EMITTER_REACH, middle - height // 2, plate.right, middle + height // 2)
        conductor(sheet, "Metal2", box)
        port(sheet, "Metal2", db.Box(box.left, box.bottom, box.left + PIN_LENGTH, box.top), nets[2])


def hbt_case(sheet, nx, collector):
    """One npn13G2 at collector current (mA), its terminals led out on metal wider than the current needs."""
    instance = sheet.hbt("XQ", ("C", "B", "E"), nx=nx, labelled=False)
    width = max(even(devices.terminals(instance)["C"].width()), ample(collector))
    hbt_leads(sheet, instance, ("C", "B", "E"), width, collector)
    sheet.hbt_current("op", "XQ", collector, collector / BETA)


def conducting(sheet, point, on, off, current):
    """Operating point in which HBT on carries current (mA) and HBT off leaks."""
    sheet.hbt_current(point, on, current, current / BETA)
    sheet.hbt_current(point, off, LEAKAGE, LEAKAGE / BETA)


def mirrored_pair(sheet, names, nets):
    """Two npn13G2, the second mirrored PAIR_GAP to the right, emitters joined on Metal2; returns both instances."""
    first = sheet.hbt(names[0], nets[0], labelled=False)
    origin = outline_at_origin(device_cell(sheet.layout, HBT), 2, True)
    x = sheet.outlines[0].right + PAIR_GAP - origin.left
    second = sheet.hbt(names[1], nets[1], x, 0, 1, 2, True, labelled=False)
    left, right = devices.terminals(first)["E"], devices.terminals(second)["E"]
    conductor(sheet, "Metal2", db.Box(left.right, left.bottom, right.left, left.top))
    lead(sheet, "Metal2", (left.right + right.left) // 2, left.bottom, CONNECTOR_WIDTH * 2, LEAD_LENGTH, "E")
    return first, second


def switch(sheet, widths, points=("left_on", "right_on"), current=1.0):
    """A current switch: XQL and XQR on emitter net E, collector leads widths (left, right) nm wide.

    Each side conducts current (mA) in its own operating point, and only
    the points named are written.
    """
    sides = mirrored_pair(sheet, ("XQL", "XQR"), (("CL", "BL", "E"), ("CR", "BR", "E")))
    for instance, width, side in zip(sides, widths, "LR"):
        hbt_leads(sheet, instance, (f"C{side}", f"B{side}"), width, current, emitter=False)
    states = {"left_on": ("XQL", "XQR"), "right_on": ("XQR", "XQL")}
    for point in points:
        conducting(sheet, point, *states[point], current)


def latch(sheet, width, partner=1200, current=1.0):
    """A storing cell: XQA and XQB cross-coupled, loads XRA and XRB from VCC, tail pin E.

    XQA's collector lead, width nm wide, runs up to the node pad under XRA
    and carries current (mA) only in state_q0, where XQA conducts; XQB's
    lead is partner nm wide. The cross wires leave from pads under the
    bases, on Metal3 to the right and on Metal4 to the left, and the
    nodes CA and CB carry their names but no pins.
    """
    first, second = mirrored_pair(sheet, ("XQA", "XQB"), (("CA", "CB", "E"), ("CB", "CA", "E")))
    sheet.internal += ["CA", "CB"]
    load = resistor_cell(sheet.layout, *LOAD)
    below = min(shape.box.top for shape in load.shapes(sheet.layout.layer(layers.METAL1_PIN)).each())
    nodes, bases, supplies = [], [], []

    # XQA's base pad lies lower, so that its Metal3 wire passes under XQB's pad
    for instance, resistor, net, lead_width, drop in (
        (first, "XRA", "CA", width, BASE_LEAD + 4000),
        (second, "XRB", "CB", partner, BASE_LEAD),
    ):
        pins = devices.terminals(instance)
        bar, base = pins["C"], pins["B"]
        x = kit.snap_down(bar.center().x)
        low = bar.top + COLLECTOR_LEAD
        node = conductor(sheet, "Metal1", db.Box(x - NODE_WIDTH // 2, low, x + NODE_WIDTH // 2, low + NODE_HEIGHT))
        left = kit.snap_down(x - lead_width // 2)
        conductor(sheet, "Metal1", db.Box(left, bar.bottom, left + lead_width, node.bottom))
        placed = sheet.resistor(resistor, "rppd", ("VCC", net), *LOAD[1:], x - LOAD[1] // 2, node.top - below, labelled=False)
        heads = sheet.heads(placed)
        supplies.append(heads[1])
        nodes.append(db.Box(node.left, node.bottom, node.right, heads[0].bottom - HEAD_CLEARANCE))
        name_net(sheet, "Metal1", node, net)
        high = base.bottom - drop
        pad = conductor(sheet, "Metal1", db.Box(x - NODE_WIDTH // 2, high - NODE_HEIGHT, x + NODE_WIDTH // 2, high))
        middle = kit.snap_down(base.center().x)
        conductor(sheet, "Metal1", db.Box(middle - CROSS_WIRE // 2, pad.top, middle + CROSS_WIRE // 2, base.top))
        bases.append(pad)

    # cross wires: XQA's base to node CB on Metal3, XQB's base to node CA on Metal4
    stack(sheet, bases[0], "Metal1", "Metal3")
    stack(sheet, nodes[1], "Metal1", "Metal3")
    stack(sheet, bases[1], "Metal1", "Metal4")
    stack(sheet, nodes[0], "Metal1", "Metal4")
    right = sheet.outlines[1].right + PAD_MARGIN
    left = sheet.outlines[0].left - PAD_MARGIN - CROSS_WIRE
    for metal, start, end, turn in (("Metal3", bases[0], nodes[1], right), ("Metal4", bases[1], nodes[0], left)):
        far = turn + CROSS_WIRE
        conductor(sheet, metal, db.Box(min(start.left, turn), start.bottom, max(start.right, far), start.bottom + CROSS_WIRE))
        conductor(sheet, metal, db.Box(turn, start.bottom, far, end.top))
        conductor(sheet, metal, db.Box(min(end.left, turn), end.top - CROSS_WIRE, max(end.right, far), end.top))

    # supply rail over both upper heads, its pin at the far left
    rail = db.Box(left, supplies[0].bottom, max(head.right for head in supplies) + PAD_MARGIN, supplies[0].top + PAD_MARGIN)
    conductor(sheet, "Metal1", rail)
    port(sheet, "Metal1", db.Box(rail.left, rail.bottom, rail.left + PIN_LENGTH, rail.top), "VCC")

    for point, on, off in (("state_q0", "XQA", "XQB"), ("state_q1", "XQB", "XQA")):
        conducting(sheet, point, on, off, current)
        collector = {on: current, off: LEAKAGE}
        sheet.resistor_current(point, "XRA", collector["XQA"] + collector["XQB"] / BETA)
        sheet.resistor_current(point, "XRB", collector["XQB"] + collector["XQA"] / BETA)


# rows

LIBRARY = {"rift_cmlbuf": rift_cmlbuf_layout, "rift_bias": rift_bias_layout}
SHORT = {"rift_cmlbuf": "cmlbuf", "rift_bias": "bias"}

# Each ordered pair of library cells, a cell beside itself included, is laid
# in three flip combinations. (R0, R0) puts the first cell's right side
# against the second's left side, (R0, MY) right against right and (MY, R0)
# left against left. For two different cells the other order adds the
# second's right side against the first's left, so that every side of each
# cell meets every side of every cell.
ROW_FLIPS = (("R0", "R0"), ("R0", "MY"), ("MY", "R0"))
FACING_RIGHT = {"R0": "right", "MY": "left"}
FACING_LEFT = {"R0": "left", "MY": "right"}
ROW_DECKS = {"a": "SYM.a to SYM.d", "d": "RING.a to RING.e"}

# the case cell carries no supply current, so the frame's smallest landing count will do
HALO_CELL_SUPPLY = 0.1
# past the side edges of row_halo_pair, beyond the 0.21 um from its left edge
# where the resistor layers of rift_bias begin
HALO_REACH = 500


def halo_pair(sheet, reach=HALO_REACH):
    """A template cell with a mirrored npn13G2 pair whose halos reach reach nm past both side edges.

    The pair sits at half height, mirrored about the cell's centre line, and
    every terminal of both HBTs is a port.
    """
    template = sheet.template
    outline = outline_at_origin(devices.npn13G2(sheet.layout, 1))
    inset = HALO - reach
    pitch = template.nm("cell.width_pitch")
    width = pitch * math.ceil((2 * inset + 2 * outline.width() + PAIR_GAP) / pitch)
    frame.frame(sheet.cell, width, HALO_CELL_SUPPLY, template)
    y = kit.snap_down(template.nm("cell.height") // 2 - outline.center().y)
    sheet.hbt("XQA", ("CA", "BA", "EA"), inset - outline.left, y)
    sheet.hbt("XQB", ("CB", "BB", "EB"), width - inset + outline.left, y, rotation=2, mirror=True)
    sheet.add_nets(["VCC", "VEE", "VB"])
    sheet.pairs.append(Pair("XQA", "XQB", "mirror", "vertical"))
    sheet.ports = {"inputs": ["BA", "BB"], "outputs": ["CA", "EA", "CB", "EB"], "power": ["VCC"], "ground": ["VEE"], "bias": ["VB"]}


def row_catalogue():
    """Every row case with its cells from the left, each as (cell, flip)."""
    entries = []
    for first, second in itertools.product(LIBRARY, repeat=2):
        for flips in ROW_FLIPS:
            slots = ((first, flips[0]), (second, flips[1]))
            stem = "row_" + "_".join(f"{SHORT[cell]}_{flip.lower()}" for cell, flip in slots)
            meeting = (f"{first} {flips[0]} beside {second} {flips[1]}, the {FACING_RIGHT[flips[0]]} side of {first} "
                       f"against the {FACING_LEFT[flips[1]]} side of {second}")
            for deck, rules in ROW_DECKS.items():
                entries.append((Case(f"{stem}_{deck}", deck, "pass", f"{rules} met: {meeting}"), slots))
    entries.append((
        Case("row_halo_pair_beside_bias", "a", "SYM.c",
             "SYM.c: row_halo_pair R0 with rift_bias R0 on its right, whose resistor layers and Metal3 along its "
             "left edge fall into the halo of XQB"),
        (("row_halo_pair", "R0"), ("rift_bias", "R0")),
    ))
    return entries


def draw_library(folder, template):
    """The library cells from their own generators, written to folder; returns the GDS paths."""
    paths = []
    for module in LIBRARY.values():
        layout, cell, _ = module.build(template)
        paths.append(shapes.write_gds(layout, Path(folder) / f"{cell.name}.gds", cell))
    return paths


def catalogue():
    """Every case with the function that draws it on a Sheet."""
    entries = []

    def add(name, deck, expected, description, draw, **options):
        entries.append((Case(name, deck, expected, description), partial(draw, **options)))

    # deck (a): device kind and size
    add("pair_mirror", "a", "pass",
        "SYM.a to SYM.c met: npn13G2 Nx=1 pair mirrored about the outline midpoint, outlines 4 um apart",
        pair)
    add("pair_mirror_tied", "a", "pass",
        "SYM.c met: same pair in contacted kit ties on one VEE strip, all mirrored exactly",
        pair, tied=True)
    add("pair_mirror_declared_axis", "a", "pass",
        "SYM.c met: same pair with the axis declared at x = 5.350 um, exactly midway",
        pair, declare_axis=True)
    add("pair_mirror_unflipped", "a", "pass",
        "SYM.b and SYM.c met: XQB placed unmirrored, which the HBT's own left-right symmetry makes a mirror image",
        pair, turn=(0, False))
    add("pair_nx_1_2", "a", "SYM.a",
        "SYM.a: XQA Nx=1 against XQB Nx=2",
        pair, second=("npn13G2", 2))
    add("pair_nx_2_1", "a", "SYM.a",
        "SYM.a: XQA Nx=2 against XQB Nx=1",
        pair, first=("npn13G2", 2))
    add("pair_hbt_rppd", "a", "SYM.a",
        "SYM.a: an npn13G2 declared as the partner of an rppd",
        pair, second=LOAD)
    add("rppd_mirror", "a", "pass",
        "SYM.a to SYM.c met: rppd 2 x 1.28 um pair mirrored about a vertical axis",
        pair, first=LOAD, second=LOAD)
    add("rppd_wider", "a", "SYM.a",
        "SYM.a: XRB w = 2.005 um against 2.000 um",
        pair, first=LOAD, second=("rppd", 2005, 1280))
    add("rppd_narrower", "a", "SYM.a",
        "SYM.a: XRB w = 1.995 um against 2.000 um",
        pair, first=LOAD, second=("rppd", 1995, 1280))
    add("rppd_longer", "a", "SYM.a",
        "SYM.a: XRB l = 1.285 um against 1.280 um",
        pair, first=LOAD, second=("rppd", 2000, 1285))
    add("rppd_shorter", "a", "SYM.a",
        "SYM.a: XRB l = 1.275 um against 1.280 um",
        pair, first=LOAD, second=("rppd", 2000, 1275))
    add("rppd_with_rsil", "a", "SYM.a",
        "SYM.a: rppd paired with an rsil of the same w and l",
        pair, first=LOAD, second=("rsil", 2000, 1280))

    # deck (a): orientation
    add("pair_stack_translation", "a", "pass",
        "SYM.b met: XQB 4 um above XQA, same way up, declared translation",
        pair, stack=True)
    add("pair_stack_offset", "a", "pass",
        "SYM.c met: XQB above XQA and 5 nm to the right, still a plain translation",
        pair, stack=True, shift=(5, 0))
    add("pair_stack_mirror", "a", "SYM.b",
        "SYM.b: XQB above XQA mirrored about a horizontal axis, collectors facing apart",
        pair, stack=True, turn=(0, True))
    add("pair_turned", "a", "SYM.b",
        "SYM.b: XQB turned 90 degrees, collector pointing left",
        pair, turn=(1, False))
    add("pair_upside_down", "a", "SYM.b",
        "SYM.b: XQB turned 180 degrees beside XQA, collector below its base",
        pair, turn=(2, False))
    add("rppd_turned", "a", "SYM.b",
        "SYM.b: XRB turned 90 degrees, body along x against y",
        pair, first=LOAD, second=LOAD, turn=(1, False))
    add("rppd_stack_mirror", "a", "pass",
        "SYM.b met: rppd XRB above XRA mirrored about a horizontal axis, bodies both along y",
        pair, first=LOAD, second=LOAD, stack=True, turn=(0, True))

    # deck (a): halo window, a Metal3 square beside device B
    for side in SIDES:
        where = BESIDE[side]
        add(f"halo_{side}_1000", "a", "pass",
            f"SYM.c at the halo: Metal3 square 1.000 um {where} XQB's outline, touching the window only",
            pair, extra=(side, 1000))
        add(f"halo_{side}_995", "a", "SYM.c",
            f"SYM.c: Metal3 square 0.995 um {where} XQB's outline, 5 nm inside the window",
            pair, extra=(side, 995))
    add("halo_right_1005", "a", "pass",
        "SYM.c one step outside the halo: Metal3 square 1.005 um right of XQB's outline",
        pair, extra=("right", 1005))
    add("stack_halo_top_1000", "a", "pass",
        "SYM.c at the halo of a translated stack: Metal3 square 1.000 um above XQB",
        pair, stack=True, extra=("top", 1000))
    add("stack_halo_top_995", "a", "SYM.c",
        "SYM.c: translated stack, Metal3 square 0.995 um above XQB",
        pair, stack=True, extra=("top", 995))
    add("rppd_stack_halo_top_1000", "a", "pass",
        "SYM.c at the halo of an rppd stack mirrored about a horizontal axis: Metal3 square 1.000 um above XRB",
        pair, first=LOAD, second=LOAD, stack=True, turn=(0, True), extra=("top", 1000))
    add("rppd_stack_halo_top_995", "a", "SYM.c",
        "SYM.c: rppd stack mirrored about a horizontal axis, Metal3 square 0.995 um above XRB",
        pair, first=LOAD, second=LOAD, stack=True, turn=(0, True), extra=("top", 995))

    # deck (a): wires and placement
    add("wire_mirror", "a", "pass",
        "SYM.c met: Metal2 emitter wires leading outward, mirrored exactly",
        pair, wires=("left", "right"))
    for direction in DIRECTIONS:
        add(f"wire_{direction}", "a", "SYM.c",
            f"SYM.c: XQB's emitter wire moved 5 nm {direction}",
            pair, wires=("left", "right"), change=(direction, 5))
    add("wire_wider", "a", "SYM.c",
        "SYM.c: XQB's emitter wire 5 nm wider (0.405 um)",
        pair, wires=("left", "right"), change=("wider", 5))
    add("wire_narrower", "a", "SYM.c",
        "SYM.c: XQB's emitter wire 5 nm narrower (0.395 um)",
        pair, wires=("left", "right"), change=("wider", -5))
    add("wire_same_way", "a", "SYM.c",
        "SYM.c: both emitter wires lead left, a copy and not a mirror image",
        pair, wires=("left", "left"))
    add("stack_wire", "a", "pass",
        "SYM.c met: translated stack, both emitter wires leading left",
        pair, stack=True, wires=("left", "left"))
    add("stack_wire_opposite", "a", "SYM.c",
        "SYM.c: translated stack, emitter wires leading apart, a mirror image and not a copy",
        pair, stack=True, wires=("left", "right"))
    add("axis_outward", "a", "SYM.c",
        "SYM.c: XQB 5 nm further from the declared axis x = 5.350 um",
        pair, declare_axis=True, shift=(5, 0))
    add("axis_inward", "a", "SYM.c",
        "SYM.c: XQB 5 nm nearer the declared axis x = 5.350 um",
        pair, declare_axis=True, shift=(-5, 0))
    add("rppd_stack_axis_up", "a", "SYM.c",
        "SYM.c: rppd stack, XRB 5 nm above its mirror position about the declared horizontal axis",
        pair, first=LOAD, second=LOAD, stack=True, turn=(0, True), declare_axis=True, shift=(0, 5))

    # deck (d): the kit's own tie
    add("ring_kit_tie", "d", "pass",
        "RING.a to RING.e met: kit tie contacted by tap_ring and tied to VEE, 0.50 um wide, hole 0.20 um from TRANS",
        kit_tie)
    add("ring_kit_tie_nx2", "d", "pass",
        "RING.a to RING.e met: the same for an Nx=2 HBT, whose tie is 1.85 um longer",
        kit_tie, nx=2)
    add("ring_kit_tie_metal2", "d", "pass",
        "RING.e met: same ring tied through Via1 to a VEE strip on Metal2",
        kit_tie, metal="Metal2")
    add("ring_kit_tie_bare", "d", "RING.a",
        "RING.a: only the kit's uncontacted tie, no Cont and no Metal1",
        kit_tie, contacted=False)
    add("ring_metal_gap", "d", "RING.a",
        "RING.a: contacted kit tie with its Metal1 cut open 0.18 um on the right side",
        kit_tie, gap=180)
    add("ring_metal_sliver", "d", "RING.a",
        "RING.a: contacted kit tie with its Metal1 cut open 5 nm on the right side",
        kit_tie, gap=5)
    add("ring_on_collector", "d", "RING.e",
        "RING.e: contacted kit tie joined to the collector net C by Metal1, not to VEE",
        kit_tie, collector=True)
    add("ring_floating", "d", "RING.e",
        "RING.e: contacted kit tie on no other metal, VEE strip beside it",
        kit_tie, tied=False)
    add("ring_by_diffusion", "d", "RING.e",
        "RING.e: own ring's Metal1 on no other metal, joined to a contacted VEE strip tie by Activ and pSD only",
        diffusion_tie)

    # deck (d): own ring, closure
    add("ring_activ_gap", "d", "RING.a",
        "RING.a: own ring with Metal1 and pSD closed but its Activ cut open 5 nm on the right side",
        own_ring, opening=(layers.ACTIV, 5))
    add("ring_psd_gap", "d", "RING.a",
        "RING.a: own ring with Activ and Metal1 closed but its pSD cut open 5 nm on the right side",
        own_ring, opening=(layers.PSD, 5))

    # deck (d): own ring, distance from TRANS
    add("ring_distance_1500", "d", "pass",
        "RING.c at the limit: own ring with its hole 1.500 um outside TRANS on every side",
        own_ring, distance=1500)
    add("ring_distance_1495", "d", "pass",
        "RING.c one step inside: hole 1.495 um outside TRANS on every side",
        own_ring, distance=1495)
    for side in SIDES:
        add(f"ring_distance_1505_{side}", "d", "RING.c",
            f"RING.c: hole 1.505 um outside TRANS on the {side}, 1.500 um elsewhere",
            own_ring, distance=1500, far=(side, 1505))

    # deck (d): the search reach of rules/decks.toml, 10 um from TRANS to the
    # ring's hole grown by the template's ring width and contact distance
    # (1.0 um); a ring farther out is not seen
    for side in ("left", "right"):
        add(f"ring_reach_10000_{side}", "d", "RING.c",
            f"search reach at the limit: own ring whose hole, grown by 1.0 um, reaches 10.000 um from TRANS on the {side}, seen and too far",
            own_ring, distance=1500, far=(side, 9000))
        add(f"ring_reach_10005_{side}", "d", "RING.a",
            f"search reach one step past: the same ring reaching 10.005 um from TRANS on the {side}, not seen",
            own_ring, distance=1500, far=(side, 9005))

    # deck (d): own ring, width
    narrow = dict.fromkeys(SIDES, 500)
    add("ring_width_500", "d", "pass",
        "RING.b at the limit: own ring 0.500 um wide all round",
        own_ring, widths=narrow)
    add("ring_width_505", "d", "pass",
        "RING.b one step inside: own ring 0.505 um wide all round",
        own_ring, widths=dict.fromkeys(SIDES, 505))
    for side in SIDES:
        add(f"ring_width_495_{side}", "d", "RING.b",
            f"RING.b: own ring 0.495 um wide on the {side}, 0.500 um elsewhere",
            own_ring, widths=narrow | {side: 495})
    add("ring_width_notch", "d", "RING.b",
        "RING.b: 0.500 um ring with a 1 um long, 5 nm deep notch in the outer edge of the right side",
        own_ring, widths=narrow, notch="right")
    add("ring_width_corner", "d", "RING.b",
        "RING.b: 0.500 um ring with a 5 nm square cut from an outer corner, short when measured square",
        own_ring, widths=narrow, notch="corner")

    # deck (d): own ring, contacts
    add("ring_contact_gap_1000", "d", "pass",
        "RING.d at the limit: 1.000 um between two contacts on the top",
        own_ring, gap=("top", 1000))
    add("ring_contact_gap_995", "d", "pass",
        "RING.d one step inside: 0.995 um between two contacts on the top",
        own_ring, gap=("top", 995))
    for side in SIDES:
        add(f"ring_contact_gap_1005_{side}", "d", "RING.d",
            f"RING.d: 1.005 um between two contacts on the {side}",
            own_ring, gap=(side, 1005))
    add("ring_contact_corner_0", "d", "pass",
        "RING.d at the limit: corner contact left out, neighbours flush with the hole corner, 0.50 um (square) from the band's far corner",
        own_ring, corner=0)
    add("ring_contact_corner_5", "d", "RING.d",
        "RING.d: corner contact left out, neighbours 5 nm past the hole corner",
        own_ring, corner=5)
    add("ring_no_contacts", "d", "RING.d",
        "RING.d: own ring of Activ, pSD and Metal1 tied to VEE without a single Cont",
        own_ring, contacts=False)

    # deck (d): pairs
    add("ring_shared_pair", "d", "pass",
        "RING.c met with the partner: declared pair in one own ring, TRANS 2.0 um apart, 1.200 um from TRANS on the outer sides",
        ring_pair)
    add("ring_shared_stack", "d", "pass",
        "RING.c met with the partner: declared stacked pair (translation) in one own ring, TRANS 2.0 um apart, 1.200 um from TRANS on the outer sides",
        ring_pair, stack=True)
    add("ring_shared_undeclared", "d", "RING.c",
        "RING.c: the same shared ring around two HBTs that form no declared pair",
        ring_pair, declared=False)
    add("ring_shared_right_1505", "d", "RING.c",
        "RING.c: declared pair in one ring, 1.505 um from XQB's TRANS on its outer (right) side",
        ring_pair, far=("right", 1505))
    add("ring_shared_top_1505", "d", "RING.c",
        "RING.c: declared pair in one ring, 1.505 um above both TRANS",
        ring_pair, far=("top", 1505))
    add("ring_shared_wide", "d", "RING.c",
        "RING.c: declared pair in one own ring with TRANS 4.00 um apart, the middle of the gap 2.0 um from both",
        ring_pair, trans_gap=4000)
    add("ring_pair_apart", "d", "pass",
        "RING.c met: declared pair in a ring each, 1.000 um from TRANS",
        ring_pair, shared=False)
    add("ring_pair_apart_1505", "d", "RING.c",
        "RING.c: declared pair in a ring each, XQA's hole 1.505 um from TRANS towards XQB, whose TRANS is in another hole",
        ring_pair, shared=False, far=("right", 1505))
    add("ring_pair_one_bare", "d", "RING.a",
        "RING.a: declared pair, XQA in an own ring and XQB with only the kit's uncontacted tie",
        ring_pair, shared=False, bare=True)

    # deck (a): window readings from the review of the deck definitions
    add("pair_rail_offcentre", "a", "pass",
        "SYM.c met: a Metal2 rail crosses both halo windows, ending 5 um left of XQA's outline and 2 um right of XQB's",
        pair, rail=(5000, 2000))
    add("pair_stack_close", "a", "pass",
        "SYM.c met: translated stack with TRANS 0.90 um apart, each window holding part of the partner",
        pair, stack=True, gap=-HBT_OUTLINE)
    add("pair_stack_close_wire", "a", "SYM.c",
        "SYM.c: the same close stack with XQB's emitter wire moved 5 nm left",
        pair, stack=True, gap=-HBT_OUTLINE, wires=("left", "left"), change=("left", 5))

    # deck (a): pairs left out of the declaration
    add("emitter_pair_undeclared", "a", "SYM.d",
        "SYM.d: two npn13G2 Nx=1 on one emitter net E, declared nowhere",
        shared_emitter)
    add("emitter_pair_declared", "a", "pass",
        "SYM.d met: the same two HBTs declared as a mirror pair",
        shared_emitter, declare="pair")
    add("emitter_pair_unpaired", "a", "pass",
        "SYM.d met: the same two HBTs listed as unpaired with a reason",
        shared_emitter, declare="unpaired")
    add("emitter_pair_sizes_differ", "a", "pass",
        "SYM.d met: npn13G2 Nx=1 and Nx=2 on one emitter net, not alike, declared nowhere",
        shared_emitter, second=("npn13G2", 2))
    add("head_pair_undeclared", "a", "SYM.d",
        "SYM.d: two rppd 2 x 1.28 um sharing a head net N, declared nowhere",
        shared_head)

    add("loose_resistor_pairs", "a", "pass",
        "SYM.a to SYM.c met: two rppd pairs mirrored in two rows, with no connection or label that tells the four apart",
        loose_resistors)

    # deck (d): ring readings from the review of the deck definitions
    add("ring_base_across_tie", "d", "pass",
        "RING.a to RING.e met: own ring 1.0 um from TRANS with the uncontacted kit tie inside, crossed by the base bar in Metal1",
        base_across_tie)
    add("ring_guard", "d", "pass",
        "RING.c met on the smallest hole: contacted kit tie inside an own guard ring 3.0 um from TRANS",
        guard_ring)
    add("ring_shared_gap_3000", "d", "pass",
        "RING.c at the limit: declared pair in one ring, TRANS 3.000 um apart, every point of the hole within 1.5 um of a TRANS",
        ring_pair, trans_gap=3000)
    add("ring_shared_gap_3005", "d", "RING.c",
        "RING.c: declared pair in one ring, TRANS 3.005 um apart, the middle of the gap 1.5025 um from both",
        ring_pair, trans_gap=3005)
    # deck (b): strips just inside and just past the rating of each metal class
    add("strip_m1_narrow_0p36ma", "b", "pass",
        "CUR.m1 at the limit: 0.36 mA in a 0.30 um Metal1 strip, rated 0.36 mA up to 0.36 um wide",
        strip_case, metal="Metal1", width=300, current=0.36)
    add("strip_m1_narrow_0p37ma", "b", "CUR.m1",
        "CUR.m1: 0.37 mA in a 0.30 um Metal1 strip",
        strip_case, metal="Metal1", width=300, current=0.37)
    add("strip_m1_wide_1500", "b", "pass",
        "CUR.m1 just inside: 1.497 mA in a 1.500 um Metal1 strip, rated 1.500 mA",
        strip_case, metal="Metal1", width=1500, current=1.497)
    add("strip_m1_wide_1495", "b", "CUR.m1",
        "CUR.m1: 1.497 mA in a 1.495 um Metal1 strip, rated 1.495 mA",
        strip_case, metal="Metal1", width=1495, current=1.497)
    add("strip_m2_narrow_0p595ma", "b", "pass",
        "CUR.m2 just inside: 0.595 mA in a 0.30 um Metal2 strip, rated 0.6 mA",
        strip_case, metal="Metal2", width=300, current=0.595)
    add("strip_m2_narrow_0p605ma", "b", "CUR.m2",
        "CUR.m2: 0.605 mA in a 0.30 um Metal2 strip",
        strip_case, metal="Metal2", width=300, current=0.605)
    add("strip_m2_wide_1000", "b", "pass",
        "CUR.m2 just inside: 1.995 mA in a 1.000 um Metal2 strip, rated 2.000 mA",
        strip_case, metal="Metal2", width=1000, current=1.995)
    add("strip_m2_wide_995", "b", "CUR.m2",
        "CUR.m2: 1.995 mA in a 0.995 um Metal2 strip, rated 1.990 mA",
        strip_case, metal="Metal2", width=995, current=1.995)
    add("strip_m3_narrow_0p605ma", "b", "CUR.m3",
        "CUR.m3: 0.605 mA in a 0.30 um Metal3 strip, rated 0.6 mA",
        strip_case, metal="Metal3", width=300, current=0.605)
    add("strip_m4_wide_995", "b", "CUR.m4",
        "CUR.m4: 1.995 mA in a 0.995 um Metal4 strip, rated 1.990 mA",
        strip_case, metal="Metal4", width=995, current=1.995)
    add("strip_m5_wide_995", "b", "CUR.m5",
        "CUR.m5: 1.995 mA in a 0.995 um Metal5 strip, rated 1.990 mA",
        strip_case, metal="Metal5", width=995, current=1.995)
    add("strip_tm1_1645", "b", "pass",
        "CUR.tm1 just inside: 24.65 mA from a 31 um rppd in a 1.645 um TopMetal1 strip, rated 24.675 mA",
        strip_case, metal="TopMetal1", width=1645, current=24.65)
    add("strip_tm1_1640", "b", "CUR.tm1",
        "CUR.tm1: the same 24.65 mA in a 1.640 um TopMetal1 strip, the minimum width, rated 24.6 mA",
        strip_case, metal="TopMetal1", width=1640, current=24.65)
    add("strip_tm2_2005", "b", "pass",
        "CUR.tm2 just inside: 32.05 mA from a 40.5 um rppd in a 2.005 um TopMetal2 strip, rated 32.08 mA",
        strip_case, metal="TopMetal2", width=2005, current=32.05)
    add("strip_tm2_2000", "b", "CUR.tm2",
        "CUR.tm2: the same 32.05 mA in a 2.000 um TopMetal2 strip, the minimum width, rated 32.0 mA",
        strip_case, metal="TopMetal2", width=2000, current=32.05)

    # deck (b): a current switch, each side conducting in its own operating point
    add("switch_full", "b", "pass",
        "CUR.m1 met: current switch at 1 mA, both collector leads 1.2 um wide, points left_on and right_on",
        switch, widths=(1200, 1200))
    add("switch_left_narrow", "b", "CUR.m1",
        "CUR.m1: the left collector lead narrowed to 0.9 um, over its rating in left_on",
        switch, widths=(900, 1200))
    add("switch_right_narrow", "b", "CUR.m1",
        "CUR.m1: the right collector lead narrowed to 0.9 um, over its rating in right_on",
        switch, widths=(1200, 900))
    add("switch_right_narrow_left_point_only", "b", "pass",
        "CUR.m1 unseen: the right lead narrowed to 0.9 um, but only left_on given, where the right side leaks; every input vector is needed",
        switch, widths=(1200, 900), points=("left_on",))

    # deck (b): a storing cell in its two states
    add("latch_q0_lead_wide", "b", "pass",
        "CUR.m1 met: cross-coupled pair at 1 mA, XQA's collector lead 1.2 um wide, points state_q0 and state_q1",
        latch, width=1200)
    add("latch_q0_lead_narrow", "b", "CUR.m1",
        "CUR.m1: XQA's collector lead, which conducts only in state_q0, narrowed to 0.9 um",
        latch, width=900)

    # deck (b): cut arrays one cut short
    add("via1_2x2", "b", "pass",
        "CUR.v1 just inside: 1.58 mA through a 2 x 2 Via1 array, 0.395 mA a cut",
        via_case, kind="Via1", columns=2, rows=2, current=1.58)
    add("via1_2x2_short", "b", "CUR.v1",
        "CUR.v1: the same 1.58 mA through three Via1 of the array",
        via_case, kind="Via1", columns=2, rows=2, current=1.58, short=True)
    add("via2_2x2_short", "b", "CUR.v2",
        "CUR.v2: 1.58 mA through three Via2 of a 2 x 2 array",
        via_case, kind="Via2", columns=2, rows=2, current=1.58, short=True)
    add("via3_2x2_short", "b", "CUR.v3",
        "CUR.v3: 1.58 mA through three Via3 of a 2 x 2 array",
        via_case, kind="Via3", columns=2, rows=2, current=1.58, short=True)
    add("via4_2x2_short", "b", "CUR.v4",
        "CUR.v4: 1.58 mA through three Via4 of a 2 x 2 array",
        via_case, kind="Via4", columns=2, rows=2, current=1.58, short=True)
    add("topvia1_pair", "b", "pass",
        "CUR.tv1 just inside: 2.78 mA from a 3.5 um rppd through two TopVia1 side by side, 1.39 mA a cut",
        via_case, kind="TopVia1", columns=2, rows=1, current=2.78)
    add("topvia1_pair_short", "b", "CUR.tv1",
        "CUR.tv1: the same 2.78 mA through one TopVia1",
        via_case, kind="TopVia1", columns=2, rows=1, current=2.78, short=True)
    add("topvia2_pair", "b", "pass",
        "CUR.tv2 just inside: 19.8 mA from a 25 um rppd through two TopVia2 side by side, 9.9 mA a cut",
        via_case, kind="TopVia2", columns=2, rows=1, current=19.8)
    add("topvia2_pair_short", "b", "CUR.tv2",
        "CUR.tv2: the same 19.8 mA through one TopVia2",
        via_case, kind="TopVia2", columns=2, rows=1, current=19.8, short=True)
    add("cont_jumper", "b", "pass",
        "CUR.cnt just inside: 0.59 mA through a GatPoly jumper with two square contacts at each end, 0.295 mA a contact",
        jumper_case, upper=(160, 160), lower=(160, 160), current=0.59)
    add("cont_jumper_short", "b", "CUR.cnt",
        "CUR.cnt: the same jumper with one square contact at its lower end",
        jumper_case, upper=(160, 160), lower=(160,), current=0.59)
    add("bar_jumper_840", "b", "pass",
        "CUR.bar at the count's edge: 0.85 mA through 0.84 um contact bars, three contacts long (0.9 mA)",
        jumper_case, upper=(840,), lower=(840,), current=0.85)
    add("bar_jumper_835", "b", "CUR.bar",
        "CUR.bar: the lower bar 0.835 um, two contacts long (0.6 mA)",
        jumper_case, upper=(840,), lower=(835,), current=0.85)

    # deck (b): device ratings
    add("rppd_2000", "b", "pass",
        "CUR.rppd just inside: 2.395 mA in an rppd 2.000 um wide, rated 2.400 mA",
        resistor_case, device=("rppd", 2000, 1280), current=2.395)
    add("rppd_1995", "b", "CUR.rppd",
        "CUR.rppd: 2.395 mA in an rppd 1.995 um wide, rated 2.394 mA",
        resistor_case, device=("rppd", 1995, 1280), current=2.395)
    add("rsil_1p79ma", "b", "pass",
        "CUR.rsil just inside: 1.79 mA in an rsil 2 um wide, whose 1.86 um head bars count six contacts (1.8 mA)",
        resistor_case, device=("rsil", 2000, 1280), current=1.79)
    add("rsil_1p82ma", "b", "CUR.rsil",
        "CUR.rsil: 1.82 mA in the same rsil",
        resistor_case, device=("rsil", 2000, 1280), current=1.82)
    add("npn_clean", "b", "pass",
        "CUR.npn and every strip and cut met: kit npn13G2 Nx=1 at 1 mA, led out on ample metal",
        hbt_case, nx=1, collector=1.0)
    add("npn_overload", "b", "CUR.npn",
        "CUR.npn: npn13G2 Nx=1 at 3.6 mA, rated 3.5 mA; the kit's emitter finger and its eight Via1 are over their ratings too",
        hbt_case, nx=1, collector=3.6)

    # rows: the cell that row_halo_pair_beside_bias puts beside rift_bias, alone
    add("row_halo_pair", "a", "pass",
        f"SYM.a to SYM.d met: a template cell whose mirrored HBT pair has halos {microns(HALO_REACH)} um past both side edges, alone",
        halo_pair)
    return entries


def generate(folder):
    """Draw every case into folder/NAME/ as NAME.gds, NAME.spice and NAME.toml; returns the cases.

    The rows take the library cells from folder/library/ and the cells drawn
    for the cases from their own case folders.
    """
    folder = Path(folder)
    template = template_module.load()
    cases = []
    for case, draw in catalogue():
        sheet = Sheet(case.name, template)
        draw(sheet)
        sheet.write(folder, case.description)
        cases.append(case)

    library = draw_library(folder / "library", template)
    for case, slots in row_catalogue():
        own = [cell for cell in dict.fromkeys(cell for cell, _ in slots) if cell not in LIBRARY]
        gds = library + [folder / cell / f"{cell}.gds" for cell in own]
        declarations = {cell: folder / cell / f"{cell}.toml" for cell in own}
        Row(case.name, slots, gds, declarations, template).write(folder / case.name)
        cases.append(case)
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the rift-check deck cases.")
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)
    for case in generate(arguments.folder):
        print(f"{case.name:28} {case.deck}  {case.expected:6}  {case.description}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
