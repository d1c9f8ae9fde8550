import argparse
import math
import sys
from pathlib import Path

# run as a script, this file's folder comes first on the path and its name would hide the layout package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

import klayout.db as db  # noqa: E402

from layout import devices, frame, kit, layers, shapes  # noqa: E402
from layout import template as template_module  # noqa: E402

CELL = "rift_cmlbuf"

# the symmetry deck compares every layer within this halo of a paired device,
# so wiring that differs between the halves keeps this far away plus a margin
HALO = 1000
HALO_MARGIN = 100

# rule values of the floor plan (SG13G2 Layout Rules), nm
EXTBLOCK_PSD_SPACE = 310  # EXTB.c, a resistor's EXTBlock to any other pSD
SALBLOCK_SPACE = 420  # Sal.b, between the SalBlock of neighbouring resistors
EDGE_SPACE = 160  # half of EXTB.c, so that abutted cells keep it

# landings and lanes, nm
LANDING_HEIGHT = 710  # two Via1 rows on a collector bar
BASE_LANDING = (600, 730)  # width and height of a base landing at the outer end of the bar
HEAD_EXTENSION = 470  # Metal1 beyond a resistor head, for a second row of cuts
RIM = 100  # a stack landing inside the VB rail
LANE = 600  # F1 lane and riser width
RISER_GAP = 220  # output riser foot above the diode's collector landing
RISER_FOOT = 1000
VCC_LANE_INSET = 100  # the follower VCC lane keeps this from TRANS on both sides
TIE_WIDTH = 800
TIE_BOTTOM = 2050  # lower end of Metal1 ties into the VEE rail, clear of the edge ties
TRACK = 300
TRACK_SPACE = 300
TRACK_CLEARANCE = 610  # top track below the VCC rail and its landings
PIN_ROW = 28000
PIN_TRACK = 1  # the true input pin sits on this width track from the left edge


class Half:
    """Draws in the coordinates of the A half; the B half is its mirror image about the centre line."""

    def __init__(self, cell, centre, mirrored):
        self.cell = cell
        self.trans = db.Trans(2, True, 2 * centre, 0) if mirrored else db.Trans()

    def rectangle(self, info, box):
        return shapes.rectangle(self.cell, info, db.Box(box).transformed(self.trans))

    def cuts(self, name, box):
        """Cuts placed in A coordinates and then mirrored, so that both halves get the same array."""
        cut = kit.CUTS[name]
        box = db.Box(box)
        columns, rows = shapes.cut_grid(cut, box)
        if not columns or not rows:
            raise ValueError(f"{box} is too small for one {name}")
        for y in rows:
            for x in columns:
                self.rectangle(cut.cut, db.Box(x, y, x + cut.size, y + cut.size))
        if cut.below is not None:
            self.rectangle(cut.below, box)
        self.rectangle(cut.above, box)

    def stack(self, box, bottom, top):
        low, high = kit.STACK.index(bottom), kit.STACK.index(top)
        for lower, upper in zip(kit.STACK[low:high], kit.STACK[low + 1 : high + 1]):
            self.cuts(kit.cut_between(lower, upper).name, box)

    def device(self, child, x, y):
        placed = self.trans * db.Trans(x, y)
        return devices.place(self.cell, child, placed.disp.x, placed.disp.y, placed.angle, placed.is_mirror())

    def npn(self, nx, x, y, diode=False):
        instance = self.device(devices.npn13G2(self.cell.layout(), nx), x, y)
        devices.tap_ring(self.cell, instance)
        if diode:
            devices.diode_connect(self.cell, instance)
        return Npn(instance.cell, x, y)

    def rppd(self, w, l, x, y):
        child = devices.rppd(self.cell.layout(), w, l)
        self.device(child, x, y)
        return Resistor(child, x, y)


class Npn:
    """Terminal metal of a placed npn13G2 in A coordinates."""

    def __init__(self, child, x, y):
        self.x, self.y = x, y
        placed = db.Trans(x, y)
        pins = {}
        for shape in child.shapes(child.layout().layer(layers.METAL1_PIN)).each():
            pins[shape.box.top > 0] = shape.box.transformed(placed)
        self.collector, self.base = pins[True], pins[False]
        self.emitter = shapes.region(child, layers.METAL2).bbox().transformed(placed)
        self.trans = shapes.region(child, layers.TRANS).bbox().transformed(placed)
        self.activ = shapes.region(child, layers.ACTIV).bbox().transformed(placed)
        self.psd = shapes.region(child, layers.PSD).bbox().transformed(placed)

    def collector_landing(self):
        bar = self.collector
        return db.Box(bar.left, bar.bottom, bar.right, bar.bottom + LANDING_HEIGHT)

    def base_landing(self):
        bar = self.base
        width, height = BASE_LANDING
        return db.Box(bar.left, bar.top - height, bar.left + width, bar.top)


class Resistor:
    """Contact heads and outline of a placed rppd in A coordinates."""

    def __init__(self, child, x, y):
        placed = db.Trans(x, y)
        heads = sorted((polygon.bbox() for polygon in shapes.region(child, layers.METAL1).each()), key=lambda box: box.bottom)
        self.low, self.high = (box.transformed(placed) for box in heads)
        self.outline = child.bbox().transformed(placed)

    def low_landing(self):
        return db.Box(self.low.left, self.low.bottom - HEAD_EXTENSION, self.low.right, self.low.top)

    def high_landing(self):
        return db.Box(self.high.left, self.high.bottom, self.high.right, self.high.top + HEAD_EXTENSION)


def box(left, bottom, right, top):
    return db.Box(left, bottom, right, top)


def geometry(layout):
    """Device outlines in their own coordinates: npn13G2 Nx = 1 and 2 and the rppd sizes of the schematic."""
    single, double = devices.npn13G2(layout, 1), devices.npn13G2(layout, 2)
    return {
        "activ1": shapes.region(single, layers.ACTIV).bbox(),
        "psd1": shapes.region(single, layers.PSD).bbox(),
        "activ2": shapes.region(double, layers.ACTIV).bbox(),
        "psd2": shapes.region(double, layers.PSD).bbox(),
        "base1": Npn(single, 0, 0).base,
        "base2": Npn(double, 0, 0).base,
        "follower": devices.rppd(layout, 1, 20).bbox(),
        "second": devices.rppd(layout, 2, 13.6).bbox(),
        "load": devices.rppd(layout, 2, 1.28).bbox(),
        "tail": devices.rppd(layout, 2, 0.89).bbox(),
    }


class Plan:
    """Positions of the A half and the tail, as offsets from the centre line and heights, in nm."""

    def __init__(self, template, shapes_of):
        g = shapes_of
        self.row = g["activ1"].height()

        # columns, rings abutting at the centre line and between columns
        self.switch = -g["activ1"].right
        self.follower = self.switch - g["activ1"].width()
        self.second = self.follower + g["activ1"].right - g["activ2"].right
        self.second_resistor = self.second + g["psd2"].left - EXTBLOCK_PSD_SPACE - g["second"].right
        self.follower_resistor = self.second_resistor + g["second"].left - SALBLOCK_SPACE - g["follower"].right
        self.half_width = -(self.follower_resistor + g["follower"].left) + EDGE_SPACE

        # channel of asymmetric runs under the VCC rail
        vcc_bottom = template.nm("rail.vcc.y_bottom")
        top = vcc_bottom - TRACK_CLEARANCE
        self.tracks = {}
        for net in ("Y", "YN", "AN"):
            self.tracks[net] = (top - TRACK, top)
            top -= TRACK + TRACK_SPACE
        channel = min(low for low, _ in self.tracks.values())

        # switch column from the load down
        self.load = channel - HALO - HALO_MARGIN - g["load"].top
        self.diode1 = self.load + g["load"].bottom - EXTBLOCK_PSD_SPACE - g["psd1"].top
        self.diode2 = self.diode1 - self.row
        self.switch_y = self.diode2 - self.row

        # follower column, the second follower's emitter level with the switch base
        self.second_y = self.switch_y + g["base1"].center().y
        self.diode_follower = self.second_y + self.row
        self.first = self.diode_follower + self.row

        # pull-downs above the VEE rail, their halo clear of it
        vee_top = template.nm("rail.vee.y_top")
        self.pull = vee_top + HALO + HALO_MARGIN - g["follower"].bottom

        # tail source with its base bar inside the VB rail
        self.tail_y = template.nm("bias_rail.y_top") - RIM - g["base2"].top
        self.tail_resistor = self.tail_y + g["psd2"].bottom - EXTBLOCK_PSD_SPACE - g["tail"].top


def width_for(plan, template):
    pitch = template.nm("cell.width_pitch")
    return math.ceil(2 * plan.half_width / pitch) * pitch


def draw_half(half, plan, centre, template):
    """Devices, rings and the wiring inside the halos of one half."""
    x = lambda offset: centre + offset
    vcc_bottom = template.nm("rail.vcc.y_bottom")

    # devices
    load = half.rppd(2, 1.28, x(plan.switch) - 2000 // 2, plan.load)
    d31 = half.npn(1, x(plan.switch), plan.diode1, diode=True)
    d32 = half.npn(1, x(plan.switch), plan.diode2, diode=True)
    q3 = half.npn(1, x(plan.switch), plan.switch_y)
    q1 = half.npn(1, x(plan.follower), plan.first)
    d2 = half.npn(1, x(plan.follower), plan.diode_follower, diode=True)
    q2 = half.npn(2, x(plan.second), plan.second_y)
    r2 = half.rppd(2, 13.6, x(plan.second_resistor), plan.pull)
    r1 = half.rppd(1, 20, x(plan.follower_resistor), plan.pull)

    # collector landings
    for device in (d31, d32, q3, q1, d2, q2):
        half.cuts("Via1", device.collector_landing())

    # load to VCC and to the first switch diode
    high = load.high_landing()
    half.cuts("Via1", high)
    half.rectangle(layers.METAL2, box(high.left, high.bottom, high.right, vcc_bottom))
    low = load.low_landing()
    half.cuts("Via1", low)
    half.rectangle(layers.METAL2, box(d31.emitter.left, d31.collector.bottom, d31.emitter.right, low.top))

    # foot of the output riser, which the channel takes up to its track
    foot = d31.collector_landing().top + RISER_GAP
    riser = box(d31.x - LANE // 2, foot, d31.x + LANE // 2, foot + RISER_FOOT)
    half.cuts("Via2", riser)

    # diode chain down to the switch collector
    for upper, lower in ((d31, d32), (d32, q3)):
        half.rectangle(layers.METAL2, box(upper.emitter.left, lower.collector.bottom, upper.emitter.right, upper.emitter.bottom))

    # switch emitter to the tail collector
    half.cuts("Via2", q3.emitter)

    # second follower emitter to the switch base and its pull-down
    base = q3.base_landing()
    half.cuts("Via1", base)
    half.rectangle(layers.METAL2, box(q2.emitter.right - LANE, base.bottom, base.right, base.top))
    head = r2.high_landing()
    half.cuts("Via1", head)
    half.rectangle(layers.METAL2, box(head.left, q2.emitter.top - 2 * LANE + 30, q2.emitter.left + LANE, q2.emitter.top))

    # follower collector diode to VCC, beside the columns
    landing = d2.collector_landing()
    lane = box(d2.trans.right + VCC_LANE_INSET, landing.bottom, q3.trans.left - VCC_LANE_INSET, vcc_bottom)
    strap = box(landing.left, landing.bottom, lane.right, landing.bottom + 980)
    half.rectangle(layers.METAL2, strap)
    half.cuts("Via2", box(lane.left, strap.bottom, lane.right, strap.top))
    half.rectangle(layers.METAL3, lane)

    # follower collector diode emitter to the second follower collector
    half.rectangle(layers.METAL2, box(d2.emitter.left, q2.collector.bottom, d2.emitter.right, d2.emitter.bottom))

    # first follower collector to VCC
    landing = q1.collector_landing()
    half.rectangle(layers.METAL2, box(landing.left, landing.bottom, landing.right, vcc_bottom))

    # first follower emitter down a lane outside the column to the second follower base
    exit_strip = box(q1.activ.left + 50, q1.y - 600, q1.emitter.left, q1.y + 600)
    half.rectangle(layers.METAL2, exit_strip)
    f1 = box(exit_strip.left, 0, exit_strip.left + LANE, exit_strip.top)
    half.cuts("Via2", box(f1.left, exit_strip.bottom, f1.right, exit_strip.top))
    base = q2.base_landing()
    half.cuts("Via1", base)
    half.cuts("Via2", box(base.left, base.bottom, f1.right, base.top))
    half.rectangle(layers.METAL3, box(f1.left, base.bottom, f1.right, f1.top))

    # first follower emitter to its pull-down
    head = r1.high_landing()
    half.stack(head, "Metal1", "Metal3")
    half.rectangle(layers.METAL3, box(head.left, head.top - LANE, f1.right, head.top))

    # input stub, out of the halo
    base = q1.base_landing()
    half.cuts("Via1", base)
    stub = box(q1.psd.left - HALO - HALO_MARGIN - LANE, base.bottom, base.right, base.top)
    half.rectangle(layers.METAL2, stub)

    # pull-downs to VEE
    for resistor in (r1, r2):
        foot = resistor.low_landing()
        half.rectangle(layers.METAL1, box(foot.left, TIE_BOTTOM, foot.right, foot.top))
        half.cuts("Via1", box(foot.left, TIE_BOTTOM, foot.right, template.nm("rail.vee.y_top") - 50))

    # rings to VEE and to the tail ring
    tie = box(q2.activ.left, TIE_BOTTOM, q2.activ.left + TIE_WIDTH, q2.activ.bottom)
    half.rectangle(layers.METAL1, tie)
    half.cuts("Via1", box(tie.left, TIE_BOTTOM, tie.right, template.nm("rail.vee.y_top") - 50))

    return {"riser": riser, "stub": stub, "switch": q3}


def draw_tail(cell, plan, centre, template, switch):
    """Tail source and degeneration on the centre line with the VB stack, drawn symmetric."""
    layout = cell.layout()
    single = Half(cell, centre, False)
    child = devices.npn13G2(layout, 2)
    origin = centre - (child.bbox().left + child.bbox().right) // 2
    tail = single.npn(2, origin, plan.tail_y)
    degeneration = single.rppd(2, 0.89, centre - 1000, plan.tail_resistor)
    vee_top = template.nm("rail.vee.y_top")

    # bias stacks at both ends of the base bar
    bar = tail.base
    bottom = template.nm("bias_rail.y_bottom") + RIM
    for left in (bar.left, bar.right - 700):
        single.stack(box(left, bottom, left + 700, bar.top), "Metal1", "Metal5")

    # emitter to the degeneration resistor
    head = degeneration.high
    top = tail.activ.bottom - kit.METAL1_SPACE - 10
    single.cuts("Via1", box(centre - 900, head.bottom, centre + 900, top))
    single.rectangle(layers.METAL1, box(head.left, head.bottom, head.right, top))
    single.rectangle(layers.METAL2, box(centre - 900, head.bottom, centre + 900, tail.emitter.bottom))

    # degeneration resistor to VEE
    foot = degeneration.low
    single.cuts("Via1", box(foot.left, TIE_BOTTOM, foot.right, foot.top))

    # tail collector to the switch emitters
    landing = tail.collector_landing()
    single.cuts("Via1", landing)
    single.cuts("Via2", landing)
    for mirrored in (False, True):
        half = Half(cell, centre, mirrored)
        bus = box(switch.emitter.left, landing.bottom, centre, landing.bottom + 1200)
        half.rectangle(layers.METAL3, bus)
        half.rectangle(layers.METAL3, box(switch.emitter.left, landing.bottom, switch.emitter.right, switch.emitter.top))

        # tail ring to VEE and to the switch rings
        ring = tail.activ
        left = ring.left
        half.rectangle(layers.METAL1, box(left, TIE_BOTTOM, left + TIE_WIDTH, ring.bottom))
        half.cuts("Via1", box(left, TIE_BOTTOM, left + TIE_WIDTH, vee_top - 50))
        half.rectangle(layers.METAL1, box(left, ring.top, left + LANE, switch.activ.bottom))
    return tail


def draw_channel(cell, plan, centre, width, template, parts):
    """Runs from the far halves to the pins, outside every halo."""
    pitch = template.nm("cell.width_pitch")
    pair = template.nm("pin.pair_pitch")
    half_pin = template.nm("pin.width") // 2
    pin_x = PIN_TRACK * pitch + pitch // 2
    a_pin, an_pin = frame.pin_pair(cell, "A", "AN", pin_x, PIN_ROW, template)
    y_pin, yn_pin = frame.pin_pair(cell, "Y", "YN", width - pin_x - pair, PIN_ROW, template)
    left, right = Half(cell, centre, False), Half(cell, centre, True)
    mirror = right.trans

    # A, along its stub to the pin
    stub = parts["A"]["stub"]
    shapes.rectangle(cell, layers.METAL2, box(a_pin.left, stub.bottom, stub.left, stub.top))
    shapes.rectangle(cell, layers.METAL2, box(a_pin.left, a_pin.top, a_pin.right, stub.top))

    def track(net, start, end):
        low, high = plan.tracks[net]
        return box(min(start, end), low, max(start, end), high)

    def drop(pin, top):
        """A Metal3 riser from a pin up to a track, with Via2 on the pin and Via3 under the track."""
        shapes.rectangle(cell, layers.METAL3, box(pin.left, pin.bottom, pin.right, top))
        shapes.via_array(cell, "Via2", box(pin.left, pin.bottom, pin.right, pin.bottom + TRACK))
        shapes.via_array(cell, "Via3", box(pin.left, top - TRACK, pin.right, top))

    # AN, from the mirrored stub up into the channel and across to its pin
    stub = parts["B"]["stub"].transformed(mirror)
    riser = box(stub.right - LANE, stub.bottom, stub.right, plan.tracks["AN"][1])
    shapes.via_array(cell, "Via2", box(riser.left, stub.bottom, riser.right, stub.top))
    shapes.rectangle(cell, layers.METAL3, riser)
    shapes.via_array(cell, "Via3", box(riser.left, riser.top - TRACK, riser.right, riser.top))
    shapes.rectangle(cell, layers.METAL4, track("AN", an_pin.left, riser.right))
    drop(an_pin, plan.tracks["AN"][1])

    # outputs, from the load risers across to their pins
    for net, side, pin in (("YN", "A", yn_pin), ("Y", "B", y_pin)):
        riser = parts[side]["riser"]
        if side == "B":
            riser = riser.transformed(mirror)
        top = plan.tracks[net][1]
        shapes.rectangle(cell, layers.METAL3, box(riser.left, riser.bottom, riser.right, top))
        shapes.via_array(cell, "Via3", box(riser.left, top - TRACK, riser.right, top))
        shapes.rectangle(cell, layers.METAL4, track(net, riser.left, pin.right))
        drop(pin, top)


def build(template=None):
    template = template or template_module.load()
    layout = shapes.new_layout()
    cell = layout.create_cell(CELL)
    plan = Plan(template, geometry(layout))
    width = width_for(plan, template)
    centre = width // 2
    result = frame.frame(cell, width, template)

    parts = {}
    for side, mirrored in (("A", False), ("B", True)):
        parts[side] = draw_half(Half(cell, centre, mirrored), plan, centre, template)
    draw_tail(cell, plan, centre, template, parts["A"]["switch"])
    draw_channel(cell, plan, centre, width, template, parts)
    frame.check_bias_isolation(cell, template)
    return layout, cell, result


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write the {CELL} layout")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    layout, cell, result = build()
    # every cell of the layout is the top cell or one of its devices, so the whole layout is written
    shapes.write_gds(layout, arguments.output)
    print(f"{CELL}: {result.width * kit.DBU:.2f} x {result.height * kit.DBU:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
