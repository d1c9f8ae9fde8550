import argparse
import math
import sys

from cells.rift_cmlbuf.layout import (
    EDGE_SPACE,
    EXTBLOCK_PSD_SPACE,
    HEAD_EXTENSION,
    LANE,
    SALBLOCK_SPACE,
    STRIP,
    TRANS_CLEARANCE,
    Half,
    Npn,
    box,
    draw_tail_source,
    tail_heights,
    tail_source,
)
from layout import conformance, devices, frame, kit, layers, shapes
from layout import template as template_module

CELL = "rift_bias"

# supply current at the em corner in mA, which sets the landing count; make
# operating gave 2.068 mA into VCC
SUPPLY_CURRENT = 2.1

# resistor sizes of the schematic, w and l in um
RESISTORS = {
    "XRFEED": (2, 7),
    "XR1": (1, 8),
    "XR2": (1, 35),
    "XR3": (1, 5.8),
    "XRREF": (2, 1.28),
}
CHAIN = 5

# rule values of the floor plan (SG13G2 Layout Rules), nm
EXTBLOCK_SPACE = 310  # EXTB.b, between resistors stacked in a column
METAL_SPACE = 210  # Mn.b, Metal2 to Metal5

# lanes and gaps, nm
LANE_SPACE = 250
# The OUT lane takes the whole reference current at the em corner (0.84 mA),
# which two rows of one Via2 column would carry at 0.42 mA a cut, over the
# 0.4 mA of the Process Specification, section 2.15. Two columns fit here.
OUT_LANE = 700
CORE_GAP = 2000  # open ground above the reference diode's ring, as above a tail source


def resistor_heads(cell):
    """Lower and upper Metal1 head of an rppd cell in its own coordinates."""
    heads = sorted((polygon.bbox() for polygon in shapes.region(cell, layers.METAL1).each()), key=lambda head: head.bottom)
    if len(heads) != 2:
        raise ValueError(f"{cell.name} has {len(heads)} Metal1 heads, not two")
    return heads


class Plan:
    """Columns, rows and lanes of the cell in nm, from the device outlines."""

    def __init__(self, layout, template):
        single = Npn(devices.npn13G2(layout, 1), 0, 0)
        double = Npn(devices.npn13G2(layout, 2), 0, 0)
        if tail_source(template)[0] != 2:
            raise ValueError("the transistor column is planned for a reference diode of Nx = 2")
        cells = {name: devices.rppd(layout, w, l) for name, (w, l) in RESISTORS.items()}
        outline = {name: cell.bbox() for name, cell in cells.items()}
        heads = {name: resistor_heads(cell) for name, cell in cells.items()}
        vee_top = template.nm("rail.vee.y_top")
        vcc_bottom = template.nm("rail.vcc.y_bottom")

        # resistor columns from the left edge, XR1 at the right side of the chain column
        self.xr2_x = EDGE_SPACE - outline["XR2"].left
        self.chain_x = self.xr2_x + outline["XR2"].right + SALBLOCK_SPACE - outline["XRREF"].left
        chain_right = self.chain_x + outline["XRREF"].right
        self.xr1_x = chain_right - outline["XR1"].right

        # transistor column, its rings the isolation spacing away from the VB head of the chain
        chain_low, chain_high = heads["XRREF"]
        vb_head_right = self.chain_x + chain_low.right
        self.x = max(
            chain_right + EXTBLOCK_PSD_SPACE - double.psd.left,
            vb_head_right + template.nm("bias_isolation.spacing") - double.activ.left,
        )

        # VEE return of XQE down the right side, off the TRANS of XQREF
        left = self.x + double.trans.right + TRANS_CLEARANCE
        self.vee_strip = (left, left + STRIP)
        self.width = max(self.x + double.psd.right + EDGE_SPACE, self.vee_strip[1] + kit.snap_up(METAL_SPACE // 2))

        # rows of the transistor column above the reference diode
        self.row = single.activ.height()
        reference_y, _ = tail_heights(layout, template)
        self.y = {"XQE": reference_y + self.row + CORE_GAP}
        for lower, upper in (("XQE", "XQ1"), ("XQ1", "XQ3"), ("XQ3", "XQ2")):
            self.y[upper] = self.y[lower] + self.row
        if self.y["XQ2"] + double.psd.top > vcc_bottom:
            raise ValueError("the transistor column reaches into the VCC rail")

        # XR2 from just above the VEE rail, with its lower cuts clear of the rail
        low, high = heads["XR2"]
        self.xr2_y = vee_top + METAL_SPACE + HEAD_EXTENSION - low.bottom
        if self.xr2_y + high.top + HEAD_EXTENSION > vcc_bottom - METAL_SPACE:
            raise ValueError("the upper cuts of XR2 reach the VCC rail")

        # XR1 above the VB strip from the collector of XQREF, its lower cuts clear of the strip
        low, high = heads["XR1"]
        vb_strip_top = reference_y + double.collector.bottom + STRIP
        self.xr1_y = vb_strip_top + METAL_SPACE + HEAD_EXTENSION - low.bottom

        # reference chain up from XR1, its VB cuts clear of the upper cuts of XR1
        vb_cuts = self.xr1_y + high.top + HEAD_EXTENSION + METAL_SPACE
        bottom = vb_cuts + HEAD_EXTENSION - chain_low.bottom
        step = outline["XRREF"].height() + EXTBLOCK_SPACE
        self.chain_y = [bottom + index * step for index in reversed(range(CHAIN))]

        # XRFEED above the chain, two rows of cuts on the OUT junction between them
        low, high = heads["XRFEED"]
        self.feed_y = self.chain_y[0] + chain_high.top + HEAD_EXTENSION - low.bottom
        if self.chain_y[0] + outline["XRREF"].top + EXTBLOCK_SPACE > self.feed_y + outline["XRFEED"].bottom:
            raise ValueError("XRREF1 comes too close to XRFEED")
        if self.feed_y + high.top < vcc_bottom:
            raise ValueError("the upper cuts of XRFEED do not lie under the VCC rail")
        if self.feed_y + high.top + HEAD_EXTENSION > template.nm("cell.height") - kit.METAL1_SPACE // 2:
            raise ValueError("the upper cuts of XRFEED reach out of the cell")

        # XR3 in the notch beside the Nx = 1 rings, between the rings of XQE and XQ2
        xr3 = outline["XR3"]
        self.xr3_x = self.x + single.psd.right + EXTBLOCK_PSD_SPACE - xr3.left
        self.xr3_y = (self.y["XQ1"] + self.y["XQ3"]) // 2 - xr3.center().y
        if self.xr3_y + xr3.bottom < self.y["XQE"] + double.psd.top + EXTBLOCK_PSD_SPACE:
            raise ValueError("XR3 comes too close to the ring of XQE")
        if self.xr3_y + xr3.top > self.y["XQ2"] + double.psd.bottom - EXTBLOCK_PSD_SPACE:
            raise ValueError("XR3 comes too close to the ring of XQ2")

        # lanes left of the transistor column, off TRANS
        right = self.x + double.trans.left - TRANS_CLEARANCE
        self.lanes = {"B1": (right - LANE, right)}
        self.lanes["OUT"] = (right - LANE - LANE_SPACE - OUT_LANE, right - LANE - LANE_SPACE)
        self.vb_lane = (self.chain_x + chain_low.left, self.chain_x + chain_low.left + STRIP)
        if self.lanes["OUT"][0] < self.vb_lane[1] + LANE_SPACE:
            raise ValueError("the OUT lane comes too close to the VB lane")

        # lanes over the resistor columns
        xr2_head = heads["XR2"][0]
        self.lanes["XR2"] = (self.xr2_x + xr2_head.left, self.xr2_x + xr2_head.left + LANE)
        self.lanes["C2"] = (self.vb_lane[0], self.vb_lane[0] + LANE)

        # lanes right of the Nx = 1 rings
        left = self.x + single.trans.right + TRANS_CLEARANCE
        self.lanes["P"] = (left, left + LANE)
        self.lanes["E2"] = (self.x + double.activ.right - LANE, self.x + double.activ.right)


def width_for(plan, template):
    pitch = template.nm("cell.width_pitch")
    return math.ceil(plan.width / pitch) * pitch


def span(area):
    return area.bottom, area.top


def lane(half, columns, spans):
    """A Metal3 lane over all spans, with Via2 down to the Metal2 exits; overlapping exits share one array."""
    left, right = columns
    spans = sorted(spans)
    merged = [list(spans[0])]
    for bottom, top in spans[1:]:
        if bottom <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], top)
        else:
            merged.append([bottom, top])
    for bottom, top in merged:
        half.cuts("Via2", box(left, bottom, right, top))
    half.rectangle(layers.METAL3, box(left, merged[0][0], right, merged[-1][1]))


def exit_right(half, device, right):
    """Metal2 from the emitter of a device to the right, one strip high; returns it."""
    return half.rectangle(layers.METAL2, box(device.emitter.right, device.y - STRIP // 2, right, device.y + STRIP // 2))


def draw_resistors(half, plan):
    """Resistor columns, with the reference chain and the OUT junction in Metal1; returns the resistors by name."""
    placed = {
        "XR2": half.rppd(*RESISTORS["XR2"], plan.xr2_x, plan.xr2_y),
        "XRFEED": half.rppd(*RESISTORS["XRFEED"], plan.chain_x, plan.feed_y),
        "XR1": half.rppd(*RESISTORS["XR1"], plan.xr1_x, plan.xr1_y),
        "XR3": half.rppd(*RESISTORS["XR3"], plan.xr3_x, plan.xr3_y),
    }
    chain = [half.rppd(*RESISTORS["XRREF"], plan.chain_x, y) for y in plan.chain_y]
    for index, resistor in enumerate(chain, 1):
        placed[f"XRREF{index}"] = resistor
    feed = placed["XRFEED"]

    # feed up to the VCC rail
    half.cuts("Via1", feed.above())

    # OUT junction of XRFEED and XRREF1, which carries the whole reference current
    half.rectangle(layers.METAL1, box(chain[0].high.left, chain[0].high.bottom, feed.low.right, feed.low.top))

    # reference chain, XRREF1 down to XRREF5
    for upper, lower in zip(chain, chain[1:]):
        half.rectangle(layers.METAL1, box(upper.low.left, lower.high.bottom, upper.low.right, upper.low.top))
    return placed


def build(template=None):
    template = template or template_module.load()
    layout = shapes.new_layout()
    cell = layout.create_cell(CELL)
    plan = Plan(layout, template)
    width = width_for(plan, template)
    result = frame.frame(cell, width, SUPPLY_CURRENT, template)
    tie_bottom = max(tie.top for tie in result.edge_ties) + kit.METAL1_SPACE
    half = Half(cell, 0, False)
    lanes = plan.lanes

    # reference diode and its degeneration, drawn as every tail source is
    child = devices.npn13G2(layout, tail_source(template)[0])
    reference = draw_tail_source(cell, plan.x + child.bbox().center().x, template, tie_bottom, diode=True)

    # core transistors in abutting rings, joined to the reference ring on both sides
    xqe = half.npn(2, plan.x, plan.y["XQE"], diode=True)
    xq1 = half.npn(1, plan.x, plan.y["XQ1"], diode=True)
    xq3 = half.npn(1, plan.x, plan.y["XQ3"])
    xq2 = half.npn(2, plan.x, plan.y["XQ2"])
    for device in (xqe, xq1, xq3, xq2):
        half.cuts("Via1", device.collector_landing())
    outer = reference.activ
    for left in (outer.left, outer.right - LANE):
        half.rectangle(layers.METAL1, box(left, outer.top, left + LANE, xqe.activ.bottom))

    placed = draw_resistors(half, plan)
    xr1, xr2, xr3 = placed["XR1"], placed["XR2"], placed["XR3"]

    # VB: lower head of XRREF5 to the collector of XQREF, which carries the reference current
    vb = placed[f"XRREF{CHAIN}"]
    foot = vb.below(vb.low.bottom - HEAD_EXTENSION)
    foot = box(plan.vb_lane[0], foot.bottom, plan.vb_lane[1], foot.top)
    half.cuts("Via1", foot)
    half.cuts("Via2", foot)
    landing = reference.collector_landing()
    half.rectangle(layers.METAL3, box(plan.vb_lane[0], landing.bottom, landing.right, landing.bottom + STRIP))
    half.rectangle(layers.METAL3, box(plan.vb_lane[0], landing.bottom, plan.vb_lane[1], foot.top))
    vb_top = foot.top

    # XQE emitter down the right side to the VEE rail
    strip = exit_right(half, xqe, plan.vee_strip[1])
    half.rectangle(layers.METAL2, box(plan.vee_strip[0], 0, plan.vee_strip[1], strip.top))

    # P: XQE collector straight up to the XQ1 emitter
    half.rectangle(layers.METAL2, box(xq1.emitter.left, xqe.collector.bottom, xq1.emitter.right, xq1.emitter.bottom))

    # P: emitters of XQ1 and XQ3 and the lower head of XR3
    foot = xr3.below(xr3.low.bottom - HEAD_EXTENSION)
    half.cuts("Via1", foot)
    half.rectangle(layers.METAL2, box(lanes["P"][0], foot.bottom, foot.right, foot.top))
    spans = [span(foot)] + [span(exit_right(half, device, lanes["P"][1])) for device in (xq1, xq3)]
    lane(half, lanes["P"], spans)

    # E2: XQ2 emitter to the upper head of XR3
    head = xr3.above()
    half.cuts("Via1", head)
    half.rectangle(layers.METAL2, box(head.left, head.bottom, lanes["E2"][1], head.top))
    lane(half, lanes["E2"], [span(head), span(exit_right(half, xq2, lanes["E2"][1]))])

    # B1: XQ1 collector, XQ2 base and the upper head of XR1
    landing = xq1.collector_landing()
    half.rectangle(layers.METAL2, box(lanes["B1"][0], landing.bottom, landing.right, landing.top))
    base = xq2.base_landing()
    half.cuts("Via1", base)
    half.rectangle(layers.METAL2, box(lanes["B1"][0], base.bottom, base.right, base.top))
    head = xr1.above()
    half.cuts("Via1", head)
    half.rectangle(layers.METAL2, box(head.left, head.bottom, lanes["B1"][1], head.top))
    lane(half, lanes["B1"], [span(landing), span(base), span(head)])

    # OUT: the junction, XQ3 collector and the lower heads of XR1 and XR2
    junction = box(placed["XRFEED"].low.left, placed["XRREF1"].high.top, placed["XRFEED"].low.right, placed["XRFEED"].low.bottom)
    half.cuts("Via1", junction)
    half.rectangle(layers.METAL2, box(lanes["XR2"][0], junction.bottom, lanes["OUT"][1], junction.top))
    landing = xq3.collector_landing()
    half.rectangle(layers.METAL2, box(lanes["OUT"][0], landing.bottom, landing.right, landing.top))
    foot = xr1.below(xr1.low.bottom - HEAD_EXTENSION)
    half.cuts("Via1", foot)
    half.rectangle(layers.METAL2, box(foot.left, foot.bottom, lanes["OUT"][1], foot.top))
    lane(half, lanes["OUT"], [span(junction), span(landing), span(foot)])
    foot = xr2.below(xr2.low.bottom - HEAD_EXTENSION)
    half.cuts("Via1", foot)
    lane(half, lanes["XR2"], [span(foot), span(junction)])

    # C2: upper head of XR2, XQ2 collector and XQ3 base
    head = xr2.above()
    half.cuts("Via1", head)
    half.rectangle(layers.METAL2, box(head.left, head.bottom, lanes["C2"][1], head.top))
    landing = xq2.collector_landing()
    half.rectangle(layers.METAL2, box(lanes["C2"][0], landing.bottom, landing.right, landing.top))
    base = xq3.base_landing()
    if base.bottom < vb_top + METAL_SPACE:
        raise ValueError("the C2 lane comes down to the VB lane")
    half.cuts("Via1", base)
    half.rectangle(layers.METAL2, box(lanes["C2"][0], base.bottom, base.right, base.top))
    lane(half, lanes["C2"], [span(head), span(landing), span(base)])

    frame.check_bias_isolation(cell, template)
    conformance.check(cell, template)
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
