import argparse
import math
import sys

import klayout.db as db

from layout import conformance, devices, frame, kit, layers, shapes
from layout import template as template_module

CELL = "rift_cmlbuf"

# supply current at the em corner in mA, which sets the landing count; make
# operating gave 4.996 mA into VCC
SUPPLY_CURRENT = 5.0

# pull-downs keep the halo of the symmetry deck clear of the VEE rail
HALO_MARGIN = 100

# rule values of the floor plan (SG13G2 Layout Rules), nm
EXTBLOCK_PSD_SPACE = 310  # EXTB.c, a resistor's EXTBlock to any other pSD
SALBLOCK_SPACE = 420  # Sal.b, between the SalBlock of neighbouring resistors
EDGE_SPACE = SALBLOCK_SPACE // 2  # so that abutted cells keep Sal.b, EXTB.b and EXTB.c

# landings, lanes and strips, nm
LANDING_HEIGHT = 710  # two Via1 rows on a collector bar
BASE_LANDING = (600, 730)  # width and height of a base landing at the outer end of the bar
BIAS_LANDING = 700  # width of the VB stacks at both ends of the tail base bar
HEAD_EXTENSION = 720  # Metal1 beyond a resistor head that holds two rows of cuts
RIM = 100  # a stack landing inside the VB rail
LANE = 600
STRIP = 1200  # strips that carry a follower or tail current
TRANS_CLEARANCE = 50  # lanes beside a column stay off TRANS
TIE_WIDTH = 800
LINK = 300  # pin links, as narrow as one row of cuts allows
# The collector diodes switch off with the switch, so their small currents
# charge the nodes of the chain and the output; its strips are kept to the
# width that the load current needs at the em corner.
CHAIN = 800
DROP = 700  # two Via2 from the input run down to its pin link
LOAD_CLEARANCE = 3210  # load outline below the VCC rail


class Half:
    """Draws in the coordinates of the A half; the B half is its mirror image about the centre line."""

    def __init__(self, cell, centre, mirrored):
        self.cell = cell
        self.trans = db.Trans(2, True, 2 * centre, 0) if mirrored else db.Trans()
        self.placed = []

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
        instance = devices.place(self.cell, child, placed.disp.x, placed.disp.y, placed.angle, placed.is_mirror())
        self.placed.append(instance)
        return instance

    def npn(self, nx, x, y, diode=False):
        instance = self.device(devices.npn13G2(self.cell.layout(), nx), x, y)
        ring = devices.tap_ring(self.cell, instance)
        if diode:
            devices.diode_connect(self.cell, instance)
        device = Npn(instance.cell, x, y)
        device.ring = ring.inner.transformed(self.trans.inverted())
        return device

    def rppd(self, w, l, x, y):
        child = devices.rppd(self.cell.layout(), w, l)
        self.device(child, x, y)
        return Resistor(self, child, x, y)


class Npn:
    """Terminal metal and outlines of a placed npn13G2 in A coordinates, with the inner edge of its tap ring."""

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
        self.ring = None

    def collector_landing(self):
        bar = self.collector
        return db.Box(bar.left, bar.bottom, bar.right, bar.bottom + LANDING_HEIGHT)

    def base_landing(self, inner=False):
        """Via1 landing at the outer end of the base bar, or at its inner end, towards the centre line."""
        bar = self.base
        width, height = BASE_LANDING
        left = bar.right - width if inner else bar.left
        return db.Box(left, bar.top - height, left + width, bar.top)


class Resistor:
    """Contact heads and outline of a placed rppd in A coordinates.

    Cuts land on Metal1 drawn out beyond a head, never on the head itself,
    because Magic's extraction does not finish on a Via1 over an rppd contact
    bar.
    """

    def __init__(self, half, child, x, y):
        self.half = half
        placed = db.Trans(x, y)
        heads = sorted((polygon.bbox() for polygon in shapes.region(child, layers.METAL1).each()), key=lambda box: box.bottom)
        self.low, self.high = (box.transformed(placed) for box in heads)
        self.outline = child.bbox().transformed(placed)

    def below(self, bottom):
        """Metal1 from the lower head down to bottom; returns the free part for cuts."""
        self.half.rectangle(layers.METAL1, box(self.low.left, bottom, self.low.right, self.low.top))
        return box(self.low.left, bottom, self.low.right, self.low.bottom)

    def above(self, top=None):
        """Metal1 from the upper head up to top; returns the free part for cuts."""
        top = self.high.top + HEAD_EXTENSION if top is None else top
        self.half.rectangle(layers.METAL1, box(self.high.left, self.high.bottom, self.high.right, top))
        return box(self.high.left, self.high.top, self.high.right, top)


def box(left, bottom, right, top):
    return db.Box(left, bottom, right, top)


def geometry(layout, template):
    """Device outlines in their own coordinates, for the sizes of the schematic."""
    single, double = Npn(devices.npn13G2(layout, 1), 0, 0), Npn(devices.npn13G2(layout, 2), 0, 0)
    return {
        "activ1": single.activ,
        "psd1": single.psd,
        "base1": single.base,
        "activ2": double.activ,
        "psd2": double.psd,
        "follower": devices.rppd(layout, 1, 20).bbox(),
        "second": devices.rppd(layout, 2, 13.6).bbox(),
        "load": devices.rppd(layout, 2, 1.28).bbox(),
    }


def tail_source(template):
    """Nx of the tail source and w and l of its degeneration (um), as the template states them for every tail."""
    return (
        template.count("tail_source.nx"),
        template.nm("tail_source.degeneration_w") / 1000,
        template.nm("tail_source.degeneration_l") / 1000,
    )


def tail_heights(layout, template):
    """Heights of the tail source and of its degeneration resistor, with the tail's base bar inside the VB rail."""
    nx, w, l = tail_source(template)
    tail = Npn(devices.npn13G2(layout, nx), 0, 0)
    degeneration = devices.rppd(layout, w, l).bbox()
    tail_y = template.nm("bias_rail.y_top") - RIM - tail.base.top
    return tail_y, tail_y + tail.psd.bottom - EXTBLOCK_PSD_SPACE - degeneration.top


class Plan:
    """Positions of the A half, as offsets from the centre line and heights, in nm."""

    def __init__(self, template, outlines, halo):
        self.row = outlines["activ1"].height()

        # columns, rings abutting at the centre line and between columns
        self.switch = -outlines["activ1"].right
        self.follower = self.switch - outlines["activ1"].width()
        self.second = self.follower + outlines["activ1"].right - outlines["activ2"].right
        self.second_resistor = self.second + outlines["psd2"].left - EXTBLOCK_PSD_SPACE - outlines["second"].right
        self.follower_resistor = self.second_resistor + outlines["second"].left - SALBLOCK_SPACE - outlines["follower"].right
        self.half_width = -(self.follower_resistor + outlines["follower"].left) + halo

        # switch column from the load down
        self.load = template.nm("rail.vcc.y_bottom") - LOAD_CLEARANCE - outlines["load"].top
        self.diode1 = self.load + outlines["load"].bottom - EXTBLOCK_PSD_SPACE - outlines["psd1"].top
        self.diode2 = self.diode1 - self.row
        self.switch_y = self.diode2 - self.row

        # follower column, the second follower's emitter level with the switch base
        self.second_y = self.switch_y + outlines["base1"].center().y
        self.diode_follower = self.second_y + self.row
        self.first = self.diode_follower + self.row

        # pull-downs above the VEE rail, their halo clear of it
        vee_top = template.nm("rail.vee.y_top")
        self.pull = vee_top + halo + HALO_MARGIN - outlines["follower"].bottom


def width_for(plan, template):
    """An odd number of sites, so that the centre line falls on a track and the pin pairs straddle it."""
    pitch = template.nm("cell.width_pitch")
    sites = math.ceil(2 * plan.half_width / pitch)
    return (sites + 1 - sites % 2) * pitch


def nm(microns):
    return round(microns * 1000)


def draw_half(half, plan, centre, template, tie_bottom):
    """Devices, rings and the wiring inside the halos of one half."""
    vcc_bottom = template.nm("rail.vcc.y_bottom")
    vee_top = template.nm("rail.vee.y_top")

    # devices
    switch_x = centre + plan.switch
    load = half.rppd(2, 1.28, switch_x - nm(2) // 2, plan.load)
    d31 = half.npn(1, switch_x, plan.diode1, diode=True)
    d32 = half.npn(1, switch_x, plan.diode2, diode=True)
    q3 = half.npn(1, switch_x, plan.switch_y)
    q1 = half.npn(1, centre + plan.follower, plan.first)
    d2 = half.npn(1, centre + plan.follower, plan.diode_follower, diode=True)
    q2 = half.npn(2, centre + plan.second, plan.second_y)
    r2 = half.rppd(2, 13.6, centre + plan.second_resistor, plan.pull)
    r1 = half.rppd(1, 20, centre + plan.follower_resistor, plan.pull)

    # collector landings; in the diode chain Metal1 covers the whole bar, so
    # that the current spreads before it enters the bar, while Via1 and
    # Metal2 stay as narrow as the chain's strips
    for device in (q1, d2, q2):
        half.cuts("Via1", device.collector_landing())
    for device in (d31, d32, q3):
        landing = device.collector_landing()
        half.rectangle(layers.METAL1, landing)
        half.cuts("Via1", box(device.x - CHAIN // 2, landing.bottom, device.x + CHAIN // 2, landing.top))

    # load to VCC and to the first switch diode
    high = load.above()
    half.cuts("Via1", high)
    half.rectangle(layers.METAL2, box(high.left, high.bottom, high.right, vcc_bottom))
    low = load.below(d31.activ.top + kit.METAL1_WIDE_SPACE)
    half.cuts("Via1", low)
    half.rectangle(layers.METAL2, box(d31.x - CHAIN // 2, d31.collector.bottom, d31.x + CHAIN // 2, low.top))

    # diode chain down to the switch collector
    for upper, lower in ((d31, d32), (d32, q3)):
        half.rectangle(layers.METAL2, box(upper.x - CHAIN // 2, lower.collector.bottom, upper.x + CHAIN // 2, upper.emitter.bottom))

    # switch emitter up to Metal3 for the tail
    half.cuts("Via2", q3.emitter)

    # second follower emitter to the switch base and to its pull-down
    base = q3.base_landing()
    half.cuts("Via1", base)
    half.rectangle(layers.METAL2, box(q2.emitter.right - LANE, base.bottom, base.right, base.top))
    head = r2.above()
    half.cuts("Via1", head)
    clear = r2.outline.right
    half.rectangle(layers.METAL2, box(clear, q2.emitter.top - STRIP, q2.emitter.left + LANE, q2.emitter.top))
    half.rectangle(layers.METAL2, box(head.left, r2.high.bottom, clear + STRIP, head.top))

    # follower collector diode to VCC in a lane between the columns, on
    # Metal2 so that the input run crosses it on Metal3
    landing = d2.collector_landing()
    lane = box(d2.trans.right + TRANS_CLEARANCE, landing.bottom, q3.trans.left - TRANS_CLEARANCE, vcc_bottom)
    half.rectangle(layers.METAL2, box(landing.left, landing.bottom, lane.right, landing.bottom + STRIP))
    half.rectangle(layers.METAL2, lane)

    # follower collector diode emitter to the second follower collector
    half.rectangle(layers.METAL2, box(d2.emitter.left, q2.collector.bottom, d2.emitter.right, d2.emitter.bottom))

    # first follower collector to VCC
    landing = q1.collector_landing()
    half.rectangle(layers.METAL2, box(landing.left, landing.bottom, landing.right, vcc_bottom))

    # first follower emitter down a lane outside the column to the second follower base
    lane_right = q1.trans.left - TRANS_CLEARANCE
    exit_strip = box(lane_right - LANE, q1.y - STRIP // 2, q1.emitter.left, q1.y + STRIP // 2)
    half.rectangle(layers.METAL2, exit_strip)
    half.cuts("Via2", box(lane_right - LANE, exit_strip.bottom, lane_right, exit_strip.top))
    base = q2.base_landing()
    half.cuts("Via1", base)
    half.cuts("Via2", box(base.left, base.bottom, lane_right, base.top))
    half.rectangle(layers.METAL3, box(lane_right - LANE, base.bottom, lane_right, exit_strip.top))

    # first follower emitter to its pull-down
    head = r1.above()
    half.stack(head, "Metal1", "Metal3")
    half.rectangle(layers.METAL3, box(head.left, head.top - LANE, lane_right, head.top))

    # input: inner end of the first follower's base on Metal3 across the
    # switch column, between the rings of its diodes, to its pin
    pin_x = centre - template.nm("pin.pair_pitch") // 2
    pin_edge = pin_x - template.nm("pin.width") // 2
    base = q1.base_landing(inner=True)
    half.cuts("Via1", base)
    half.cuts("Via2", base)
    middle = kit.snap_down((d32.trans.top + d31.trans.bottom) // 2)
    run = box(base.left, middle - LINK // 2, pin_edge - template.nm("pin.access_space"), middle + LINK // 2)
    if run.bottom < d32.trans.top + TRANS_CLEARANCE or run.top > d31.trans.bottom - TRANS_CLEARANCE:
        raise ValueError("the input run does not fit between the diodes of the switch column")
    half.rectangle(layers.METAL3, box(base.left, run.bottom, base.right, base.top))
    half.rectangle(layers.METAL3, run)
    drop = box(run.right - DROP, run.bottom, run.right, run.top)
    half.cuts("Via2", drop)
    half.rectangle(layers.METAL2, box(drop.left, run.bottom, pin_x, run.top))

    # output: the foot of the load on Metal2 to its pin, level with the
    # foot's cuts and so clear of the diode's ring
    link = half.rectangle(layers.METAL2, box(low.right, low.bottom, pin_x, low.bottom + LINK))

    # pull-downs to VEE
    for resistor in (r1, r2):
        foot = resistor.below(tie_bottom)
        half.cuts("Via1", box(foot.left, tie_bottom, foot.right, vee_top))

    # rings to VEE
    tie = box(q2.activ.left, tie_bottom, q2.activ.left + TIE_WIDTH, q2.activ.bottom)
    half.rectangle(layers.METAL1, tie)
    half.cuts("Via1", box(tie.left, tie_bottom, tie.right, vee_top))

    return {"switch": q3, "input": db.Point(pin_x, run.center().y), "output": db.Point(pin_x, link.center().y)}


def draw_tail_source(cell, centre, template, tie_bottom, diode=False):
    """A tail source and its degeneration centred on x = centre, with the VB stacks, the collector landing and the ties to VEE; returns the Npn.

    Every tail source of the library and the reference diode of rift_bias
    that they copy are drawn here, so that all of them stay alike.
    """
    single = Half(cell, centre, False)
    nx, w, l = tail_source(template)
    tail_y, resistor_y = tail_heights(cell.layout(), template)
    child = devices.npn13G2(cell.layout(), nx)
    tail = single.npn(nx, centre - child.bbox().center().x, tail_y, diode=diode)
    degeneration = single.rppd(w, l, centre - nm(w) // 2, resistor_y)
    vee_top = template.nm("rail.vee.y_top")

    # VB stacks at both ends of the base bar, the isolation spacing away from the tail ring
    bar = tail.base
    bottom = max(template.nm("bias_rail.y_bottom") + RIM, tail.ring.bottom + template.nm("bias_isolation.spacing"))
    for left in (bar.left, bar.right - BIAS_LANDING):
        single.stack(box(left, bottom, left + BIAS_LANDING, bar.top), "Metal1", "Metal5")

    # emitter to the degeneration resistor, between the VB stacks
    head = degeneration.above(tail.activ.bottom - kit.METAL1_WIDE_SPACE)
    left = bar.left + BIAS_LANDING + kit.CUTS["Via2"].space
    right = bar.right - BIAS_LANDING - kit.CUTS["Via2"].space
    single.cuts("Via1", box(left, head.bottom, right, head.top))
    single.rectangle(layers.METAL2, box(left, head.bottom, right, tail.emitter.bottom))

    # degeneration resistor to VEE
    single.cuts("Via1", degeneration.below(tie_bottom))

    # collector landing up to Metal3
    landing = tail.collector_landing()
    single.cuts("Via1", landing)
    single.cuts("Via2", landing)

    # tail ring to VEE on both sides
    for mirrored in (False, True):
        half = Half(cell, centre, mirrored)
        outer = tail.activ
        half.rectangle(layers.METAL1, box(outer.left, tie_bottom, outer.left + TIE_WIDTH, outer.bottom))
        half.cuts("Via1", box(outer.left, tie_bottom, outer.left + TIE_WIDTH, vee_top))
    return tail


def draw_tail(cell, centre, template, tie_bottom, switch):
    """Tail source on the centre line, its collector to both switch emitters and its ring up to the switch rings."""
    tail = draw_tail_source(cell, centre, template, tie_bottom)
    landing = tail.collector_landing()
    for mirrored in (False, True):
        half = Half(cell, centre, mirrored)
        half.rectangle(layers.METAL3, box(switch.emitter.left, landing.bottom, centre, landing.bottom + STRIP))
        half.rectangle(layers.METAL3, box(switch.emitter.left, landing.bottom, switch.emitter.right, switch.emitter.top))
        outer = tail.activ
        half.rectangle(layers.METAL1, box(outer.left, outer.top, outer.left + LANE, switch.activ.bottom))


def draw_pins(cell, centre, template, parts):
    """Pins of both halves beside the centre line, the true and complement pins of a pair mirror images."""
    mirror = Half(cell, centre, True).trans
    for side, nets in (("A", ("A", "YN")), ("B", ("AN", "Y"))):
        for key, net in zip(("input", "output"), nets):
            point = parts[side][key]
            if side == "B":
                point = mirror * point
            frame.signal_pin(cell, net, point.x, point.y, template)


def build(template=None):
    template = template or template_module.load()
    layout = shapes.new_layout()
    cell = layout.create_cell(CELL)
    plan = Plan(template, geometry(layout, template), conformance.halo())
    width = width_for(plan, template)
    centre = width // 2
    result = frame.frame(cell, width, SUPPLY_CURRENT, template)

    # Metal1 ties down to the VEE rail keep clear of the edge ties
    tie_bottom = max(tie.top for tie in result.edge_ties) + kit.METAL1_SPACE

    parts, paired = {}, []
    for side, mirrored in (("A", False), ("B", True)):
        half = Half(cell, centre, mirrored)
        parts[side] = draw_half(half, plan, centre, template, tie_bottom)
        paired += [conformance.device_outline(instance) for instance in half.placed]
    draw_tail(cell, centre, template, tie_bottom, parts["A"]["switch"])
    draw_pins(cell, centre, template, parts)
    frame.check_bias_isolation(cell, template)
    conformance.check(cell, template, paired)
    return layout, cell, result


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"write the {CELL} layout")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    layout, cell, result = build()
    shapes.write_gds(layout, arguments.output, cell)
    print(f"{CELL}: {result.width * kit.DBU:.2f} x {result.height * kit.DBU:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
