from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rift_check import devices
from rift_check.errors import CheckError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# purposes that carry no mask shape; the symmetry deck leaves them out
NON_MASK_PURPOSES = ("text", "label", "boundary", "pin")
NON_MASK_LAYERS = ("TEXT",)


@dataclass
class Extraction:
    """A flattened cell with its recognised devices and nets."""

    layout: db.Layout
    cell: db.Cell
    l2n: db.LayoutToNetlist
    netlist: db.Netlist
    circuit: db.Circuit
    regions: dict
    layer_names: dict
    errors: list = field(default_factory=list)
    warnings: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)

    def devices(self, kind=None):
        for device in self.circuit.each_device():
            if kind is None or device.device_class().name == kind:
                yield device

    def net_at(self, name, point):
        """Name of the net of layer name under point, or None where it carries no net."""
        net = self.l2n.probe_net(self.regions[name], point)
        return net.expanded_name() if net else None

    def mask_layers(self):
        """(index, kit name) of every layer of the cell that carries mask shapes."""
        result = []
        for index, name in sorted(self.layer_names.items()):
            base, purpose = name.split(".", 1)
            if purpose in NON_MASK_PURPOSES or base in NON_MASK_LAYERS:
                continue
            result.append((index, name))
        return result


def read_layout(path, cell_name, layer_map):
    """The named cell of a GDS, flattened into a layout of its own, and the kit name of each layer."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read layout {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise CheckError(f"layout {path} has no cell {cell_name} (top cells: {tops})")

    names = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if cell.begin_shapes_rec(index).at_end():
            continue
        name = layer_map.name(info.layer, info.datatype)
        if name is None:
            raise CheckError(f"layout {path}: layer {info.layer}/{info.datatype} of {cell_name} is not in the kit's layer map")
        names[index] = name

    # pins drawn in the cell itself; the kit's devices carry pins of their own
    pins = {}
    for index, name in names.items():
        base, purpose = name.split(".", 1)
        if purpose == "pin" and base in METALS:
            pins[base] = db.Region(cell.shapes(index))

    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell_name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    flat_names = {}
    for index, name in names.items():
        info = layout.get_info(index)
        flat_names[flat.find_layer(info.layer, info.datatype)] = name
    return flat, top, flat_names, pins


def extract(path, cell_name, layer_map, rules):
    """Recognise npn13G2, rppd and rsil in a cell and build its nets from metal connectivity.

    Substrate ties (ptap) are recognised as a region and not as conductors,
    so that a net reaches a ring only through its contacts and metal.
    """
    layout, cell, layer_names, pins = read_layout(path, cell_name, layer_map)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1

    def index(name):
        info = layer_map.info(name)
        found = layout.find_layer(info.layer, info.datatype)
        return layout.layer(info.layer, info.datatype) if found is None else found

    def layer(name):
        return l2n.make_layer(index(name), name)

    def text(name):
        return l2n.make_text_layer(index(name), name)

    activ = layer("Activ.drawing")
    psd = layer("pSD.drawing")
    nsd = layer("nSD.drawing")
    nsd_block = layer("nSD.block")
    nwell = layer("NWell.drawing")
    gatpoly = layer("GatPoly.drawing")
    polyres = layer("PolyRes.drawing")
    res = layer("RES.drawing")
    salblock = layer("SalBlock.drawing")
    extblock = layer("EXTBlock.drawing")
    trans = layer("TRANS.drawing")
    emwind = layer("EmWind.drawing")
    cont = layer("Cont.drawing")
    metals = {name: layer(f"{name}.drawing") for name in METALS}
    cuts = {name: layer(f"{name}.drawing") for name in CUTS}

    # devices
    hbt_collector = activ & trans
    hbt_base = nsd_block & trans
    hbt_emitter = emwind & trans
    resistor_marker = (polyres & extblock).interacting(gatpoly)
    rppd_body = ((resistor_marker & psd & salblock) - nsd - nsd_block).interacting(gatpoly)
    rsil_body = ((resistor_marker & res) - psd - salblock - nsd - nsd_block).interacting(gatpoly)
    poly = gatpoly - rppd_body - rsil_body
    for region, name in ((hbt_collector, "hbt_collector"), (hbt_base, "hbt_base"), (hbt_emitter, "hbt_emitter"), (poly, "poly")):
        l2n.register(region, name)

    emitter = (rules.nm("devices.npn13G2.emitter_width"), rules.nm("devices.npn13G2.emitter_length"))
    l2n.extract_devices(devices.HbtExtractor(emitter), {"TRANS": trans, "C": hbt_collector, "B": hbt_base, "E": hbt_emitter})
    l2n.extract_devices(devices.ResistorExtractor("rppd"), {"R": rppd_body, "H": poly, "X": extblock})
    l2n.extract_devices(devices.ResistorExtractor("rsil"), {"R": rsil_body, "H": poly, "X": extblock})

    # conductors, without the substrate; each conducts within its own layer too
    for region in (hbt_collector, hbt_base, hbt_emitter, poly, cont, *metals.values(), *cuts.values()):
        l2n.connect(region)
    for region in (hbt_collector, hbt_base, poly):
        l2n.connect(region, cont)
    l2n.connect(hbt_emitter, metals["Metal1"])
    l2n.connect(cont, metals["Metal1"])
    stack = list(METALS)
    for lower, cut, upper in zip(stack, CUTS, stack[1:]):
        l2n.connect(metals[lower], cuts[cut])
        l2n.connect(cuts[cut], metals[upper])
    for name in METALS:
        l2n.connect(metals[name], text(f"{name}.text"))
        l2n.connect(metals[name], text(f"{name}.label"))

    l2n.extract_netlist()
    errors = [str(entry) for entry in l2n.each_log_entry() if entry.severity == db.LogEntryData.Error]
    warnings = [str(entry) for entry in l2n.each_log_entry() if entry.severity == db.LogEntryData.Warning]
    netlist = l2n.netlist()
    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        raise CheckError(f"extraction of {cell_name} gave no circuit")

    regions = {
        "Cont": cont,
        "ptap": (activ & psd) - trans - nwell,
        "GatPoly": poly,
        "TRANS": trans,
        "EmWind": emwind,
        "hbt_collector": hbt_collector,
        "hbt_base": hbt_base,
        "resistor_body": rppd_body + rsil_body,
        **metals,
        **cuts,
    }
    return Extraction(layout, cell, l2n, netlist, circuit, regions, layer_names, errors, warnings, pins)
