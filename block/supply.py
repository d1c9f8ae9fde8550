"""Supply check of a routed block through metal and vias alone."""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from block.views import ViewError, block_arguments, placement, read_definition, read_gds, read_macros
from layout import layers

SUPPLIES = ("VCC", "VEE")

# conductors from the bottom up, each joined to the next by the cut between
# them; pin shapes are metal as much as drawn shapes
STACK = (
    ("Metal1", (layers.METAL1, layers.METAL1_PIN)),
    ("Via1", (layers.VIA1,)),
    ("Metal2", (layers.METAL2, layers.METAL2_PIN)),
    ("Via2", (layers.VIA2,)),
    ("Metal3", (layers.METAL3, layers.METAL3_PIN)),
    ("Via3", (layers.VIA3,)),
    ("Metal4", (layers.METAL4, layers.METAL4_PIN)),
    ("Via4", (layers.VIA4,)),
    ("Metal5", (layers.METAL5, layers.METAL5_PIN)),
    ("TopVia1", (layers.TOPVIA1,)),
    ("TopMetal1", (layers.TOPMETAL1, layers.TOPMETAL1_PIN)),
    ("TopVia2", (layers.TOPVIA2,)),
    ("TopMetal2", (layers.TOPMETAL2, layers.TOPMETAL2_PIN)),
)
LANDING_LAYER = "TopMetal1"
STRAP_STACK = STACK[-3:]

RULES = {
    "SUP.a": "every VCC and VEE shape of every instance reaches a block pin of its own net through metal and vias",
    "SUP.b": "every strap landing of every instance reaches a block pin of its own net through TopMetal1, TopVia2 and TopMetal2 alone",
    "SUP.c": "no VCC or VEE shape of an instance reaches a block pin of another net",
}


class SupplyError(Exception):
    pass


@dataclass
class Finding:
    rule: str
    instance: str
    net: str
    layer: str
    at: tuple
    text: str


class Connectivity:
    """Nets of the block over a stack of conductors and cuts.

    Contacts, diffusion and the substrate are left out on purpose: the kit's
    LVS joins the VEE rails of different rows through their substrate taps,
    so it cannot see a missing strap.
    """

    def __init__(self, layout, stack):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))
        self.regions = {}
        for name, infos in stack:
            indexes = [layout.find_layer(info.layer, info.datatype) for info in infos]
            indexes = [index for index in indexes if index is not None]
            if not indexes:
                region = self.l2n.make_layer(name)
            elif len(indexes) == 1:
                region = self.l2n.make_layer(indexes[0], name)
            else:
                parts = [self.l2n.make_layer(index, f"{name}_{position}") for position, index in enumerate(indexes)]
                region = parts[0]
                for part in parts[1:]:
                    region = region + part
                self.l2n.register(region, name)
            self.regions[name] = region
            self.l2n.connect(region)

        # each cut joins the conductor below to the one above
        names = [name for name, _infos in stack]
        for index in range(1, len(names) - 1, 2):
            cut = self.regions[names[index]]
            self.l2n.connect(self.regions[names[index - 1]], cut)
            self.l2n.connect(cut, self.regions[names[index + 1]])
        self.l2n.extract_netlist()

    def net(self, layer, box):
        """Cluster of the net under the centre of box on layer, or None where no shape lies."""
        net = self.l2n.probe_net(self.regions[layer], box.center())
        return None if net is None else net.cluster_id


def read_block(path, design):
    try:
        layout, top = read_gds(path)
    except ViewError as error:
        raise SupplyError(str(error)) from None
    if top.name != design:
        raise SupplyError(f"{path}: its top cell is {top.name}, not the DEF's design {design}")
    return layout


def placed_instances(layout, definition, macros):
    """Each DEF component with its transformation, after checking that the GDS places its master there."""
    top = layout.top_cell()
    scale = definition.units * layout.dbu
    if abs(scale - 1) > 1e-9:
        raise SupplyError(f"{definition.path}: {definition.units} units per um against the GDS's {1 / layout.dbu:g}")
    drawn = {}
    for instance in top.each_inst():
        drawn.setdefault(layout.cell(instance.cell_index).name, []).append(instance.cell_inst.trans)
    placed = []
    for component in definition.components:
        macro = macros.get(component.master)
        if macro is None:
            raise SupplyError(f"{definition.path}: component {component.name} is a {component.master}, which no LEF given defines")
        transform = placement(component, macro, definition.units)
        if transform not in drawn.get(component.master, []):
            raise SupplyError(
                f"the GDS holds no {component.master} where the DEF places {component.name} "
                f"(({component.x / definition.units:g}, {component.y / definition.units:g}) um, {component.orientation})"
            )
        placed.append((component, macro, transform))
    return placed


def centre_microns(box, dbu):
    centre = box.center()
    return (round(centre.x * dbu, 3), round(centre.y * dbu, 3))


def check(definition_path, gds_path, lef_paths, supplies=SUPPLIES):
    try:
        definition = read_definition(definition_path)
        macros = read_macros(lef_paths)
    except ViewError as error:
        raise SupplyError(str(error)) from None
    layout = read_block(gds_path, definition.design)
    dbu = layout.dbu
    placed = placed_instances(layout, definition, macros)
    full = Connectivity(layout, STACK)
    straps = Connectivity(layout, STRAP_STACK)

    # nets of the block pins
    pins = {}
    for name in supplies:
        shapes = definition.pins.get(name)
        if not shapes:
            raise SupplyError(f"{definition.path}: the block has no {name} pin")
        for layer, box in shapes:
            if layer not in full.regions:
                raise SupplyError(f"{definition.path}: pin {name} lies on {layer}, which is no metal of the kit")
            for connectivity in (full, straps):
                if layer in connectivity.regions:
                    net = connectivity.net(layer, box)
                    if net is None:
                        raise SupplyError(f"{definition.path}: the {name} pin at {centre_microns(box, dbu)} um lies on no {layer} shape of the GDS")
                    pins.setdefault((connectivity, name), set()).add(net)

    findings, shapes_checked, landings = [], 0, 0
    for component, macro, transform in placed:
        for name in supplies:
            pin_shapes = macro.pins.get(name)
            if not pin_shapes:
                raise SupplyError(f"{component.master} has no {name} pin in its LEF")
            for layer, micron_box in pin_shapes:
                box = transform * micron_box.to_itype(dbu)
                at = centre_microns(box, dbu)
                net = full.net(layer, box)
                shapes_checked += 1
                others = [other for other in supplies if other != name and net in pins[(full, other)]]
                if others:
                    findings.append(Finding("SUP.c", component.name, name, layer, at, f"{name} of {component.name} on {layer} at {at} um reaches the {others[0]} pin"))
                elif net is None or net not in pins[(full, name)]:
                    findings.append(Finding("SUP.a", component.name, name, layer, at, f"{name} of {component.name} on {layer} at {at} um reaches no {name} pin through metal and vias"))
                if layer == LANDING_LAYER:
                    landings += 1
                    strap_net = straps.net(layer, box)
                    if strap_net is None or strap_net not in pins[(straps, name)]:
                        findings.append(Finding("SUP.b", component.name, name, layer, at, f"the {name} landing of {component.name} at {at} um has no strap to the {name} pin"))
    summary = {
        "design": definition.design,
        "instances": len(placed),
        "shapes": shapes_checked,
        "landings": landings,
        "rules": RULES,
        "findings": [finding.__dict__ for finding in findings],
    }
    return findings, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    block_arguments(parser)
    parser.add_argument("--report", help="JSON report to write")
    arguments = parser.parse_args(argv)
    try:
        findings, summary = check(arguments.definition, arguments.gds, arguments.lef)
    except SupplyError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 2
    if arguments.report:
        Path(arguments.report).write_text(json.dumps(summary, indent=2) + "\n")
    for rule in sorted({finding.rule for finding in findings}):
        print(f"{rule}: {RULES[rule]}")
    for finding in findings:
        print(f"{finding.rule} {finding.text}")
    verdict = "fails" if findings else "passes"
    print(
        f"supply: {summary['design']} {verdict}: {summary['instances']} instances, {summary['shapes']} supply shapes, "
        f"{summary['landings']} landings, {len(findings)} findings"
    )
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
