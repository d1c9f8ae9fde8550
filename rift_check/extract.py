from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rift_check import devices
from rift_check.errors import CheckError

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# the wiring layers of a block above Metal1 and Via1, which its router and
# straps use
BLOCK_WIRING = METALS[1:] + CUTS[1:]

# purposes that carry no mask shape; the symmetry deck leaves them out
NON_MASK_PURPOSES = ("text", "label", "boundary", "pin")
NON_MASK_LAYERS = ("TEXT",)


@dataclass(frozen=True)
class Placement:
    """A placed instance of a cell: its cell's name, its transformation into the top cell and its box there."""

    cell: str
    trans: db.ICplxTrans
    box: db.Box


@dataclass
class Extraction:
    """A cell, kept hierarchical, with its recognised devices and nets flattened into its top circuit."""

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
    top_shapes: dict = field(default=None, repr=False)
    outlines: dict = field(default_factory=dict, repr=False)

    def devices(self, kind=None):
        for device in self.circuit.each_device():
            if kind is None or device.device_class().name == kind:
                yield device

    def outline(self, device):
        """A device's outline in the cell (devices.outline), found once per device."""
        box = self.outlines.get(device.id())
        if box is None:
            box = self.outlines[device.id()] = devices.outline(device)
        return box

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

    def index(self, name):
        """Layer index of a kit layer name, or None where the cell has no shape on it."""
        for index, found in self.layer_names.items():
            if found == name:
                return index
        return None

    def local(self, layer, box, cell=None):
        """Shapes of a layer (index or kit name) that overlap box, flat and unmerged, found through the spatial index of cell (default the top)."""
        index = self.index(layer) if isinstance(layer, str) else layer
        if index is None:
            return db.Region()
        return db.Region((cell or self.cell).begin_shapes_rec_overlapping(index, box))

    def owner(self, box, layers=None):
        """The cell placed in the top cell that alone holds every shape of layers (default all) that overlaps box, as (cell, transformation), or None.

        Within such a box the layout is the placed cell's own, so a verdict
        found there once holds for every placement that nothing else reaches
        into. A shape of the top cell itself, a second placement with shapes
        there, an array, or a magnified or skewed placement gives None.
        """
        indexes = tuple(self.layer_names if layers is None else layers)

        # the top cell's own shapes on these layers, gathered once into one index
        if self.top_shapes is None:
            self.top_shapes = {}
        if indexes not in self.top_shapes:
            gathered = db.Shapes()
            for index in indexes:
                for shape in self.cell.shapes(index).each():
                    if not shape.is_text():
                        gathered.insert(shape)
            self.top_shapes[indexes] = gathered
        if next(iter(self.top_shapes[indexes].each_overlapping(box)), None) is not None:
            return None
        found = None
        for instance in self.cell.each_overlapping_inst(box):
            child = self.layout.cell(instance.cell_index)
            inside = box.transformed(instance.cplx_trans.inverted())
            if all(child.begin_shapes_rec_overlapping(index, inside).at_end() for index in indexes):
                continue
            # a magnified or skewed placement changes distances, so its verdicts are found anew
            placement = instance.cplx_trans
            if found is not None or instance.size() != 1 or placement.mag != 1 or not placement.is_ortho():
                return None
            found = instance
        if found is None:
            return None
        return self.layout.cell(found.cell_index), found.cplx_trans

    def placements(self):
        """Every placed instance below the top cell, at any depth, with its full transformation."""
        found = []
        iterator = self.cell.begin_instances_rec()
        while not iterator.at_end():
            trans = iterator.trans() * iterator.inst_trans()
            cell = iterator.inst_cell()
            found.append(Placement(cell.name, trans, cell.bbox().transformed(trans)))
            iterator.next()
        return found


def read_layout(path, cell_name, layer_map):
    """The named cell of a GDS, kept hierarchical, the kit name of each layer and the pins drawn in the cell itself."""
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
    return layout, cell, names, pins


def _check_joined_labels(path, cell, layer_names, joined):
    """Refuses a label of a joined supply that marks no pin, because only pins are joined outside the block."""
    indexes = {name: index for index, name in layer_names.items()}
    wanted = {name.upper() for name in joined}
    for index, name in layer_names.items():
        base, purpose = name.split(".", 1)
        if base not in METALS or purpose not in ("text", "label"):
            continue
        pin = indexes.get(f"{base}.pin")
        for shape in cell.shapes(index).each():
            if not shape.is_text() or shape.text.string.upper() not in wanted:
                continue
            point = shape.text.trans.disp
            where = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            if pin is None or next(iter(cell.shapes(pin).each_touching(where)), None) is None:
                raise CheckError(
                    f"layout {path}: the label {shape.text.string} on {base} at ({point.x / 1000:g}, {point.y / 1000:g}) um "
                    "marks no pin, and a supply is joined in pieces only through its pins"
                )


def extract(path, cell_name, layer_map, rules, joined=()):
    """Recognise npn13G2, rppd and rsil in a cell and build its nets from metal connectivity.

    Substrate ties (ptap) are recognised as a region and not as conductors,
    so that a net reaches a ring only through its contacts and metal. The
    extraction follows the layout's hierarchy, so a row of equal cells costs
    little more than one, and the netlist is then flattened into the top
    circuit. Only labels of the top cell name its nets; a label inside a
    placed cell names that cell's own net. Pieces of a top-level net named in
    joined (the supplies of a block, whose rows meet only outside it) are
    one net.
    """
    layout, cell, layer_names, pins = read_layout(path, cell_name, layer_map)
    _check_joined_labels(path, cell, layer_names, joined)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1
    # a placed cell that touches nothing of its parent is kept, so that its devices are not lost
    l2n.include_floating_subcircuits = True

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

    for name in joined:
        l2n.join_net_names(name)
    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.flatten()
    errors = [str(entry) for entry in l2n.each_log_entry() if entry.severity == db.LogEntryData.Error]
    warnings = [str(entry) for entry in l2n.each_log_entry() if entry.severity == db.LogEntryData.Warning]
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
