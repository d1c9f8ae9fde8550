import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.pex as pex
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

from rift_check import devices
from rift_check.errors import CheckError
from rift_check.extract import CUTS, METALS
from rift_check.report import Violation
from rift_check.rules import read_toml

LETTER = "b"
TITLE = "current"

CONDUCTORS = ("GatPoly",) + METALS
CUT_LAYERS = {"Cont": ("GatPoly", "Metal1"), **{cut: (lower, upper) for cut, lower, upper in zip(CUTS, METALS, METALS[1:])}}
CUT_ID = 100
SOURCE = "SG13G2 Process Specification"

# the operating-point deck instantiates the cell as XDUT, and the kit's
# models name the transistor inside npn13G2 Qnpn13G2 and the resistor
# inside rppd and rsil NR1, whose contact branches carry the terminal current
INSTANCE = "xdut"
HBT_CURRENT = "i(@q.{path}.qnpn13g2[i{terminal}])"
RESISTOR_CURRENT = "v(n.{path}.nr1#flow(b_re{end}))"
RESISTOR_ENDS = {"A": 1, "B": 2}

# a current equal to its limit passes; the conversion from A to mA leaves
# such a ratio a few parts in 1e16 above one
RATIO_ROUNDING = 1e-9

# longest piece of a port, um; below the cut pitch of every via layer but
# TopVia1 and TopVia2, whose pads are wider than this anyway
PORT_PIECE = 0.25

# a square-counted element between nodes that overlap along the strip has no
# resistance; a floor far below any strip keeps the network solvable and
# shares the current of such a short as KCL demands
RESISTANCE_FLOOR = 1e-4

# rule of each metal, cut and device kind
RULE_OF = {
    **dict(zip(METALS, ("CUR.m1", "CUR.m2", "CUR.m3", "CUR.m4", "CUR.m5", "CUR.tm1", "CUR.tm2"))),
    **dict(zip(CUT_LAYERS, ("CUR.cnt", "CUR.v1", "CUR.v2", "CUR.v3", "CUR.v4", "CUR.tv1", "CUR.tv2"))),
    "rppd": "CUR.rppd",
    "rsil": "CUR.rsil",
    "npn13G2": "CUR.npn",
}
DEVICE_RULES = ("CUR.npn", "CUR.rppd", "CUR.rsil")

RULES = {
    "CUR.m1": "a Metal1 strip carries at most {Metal1} ({source}, section 2.15)",
    "CUR.m2": "a Metal2 strip carries at most {Metal2} ({source}, section 2.15)",
    "CUR.m3": "a Metal3 strip carries at most {Metal3} ({source}, section 2.15)",
    "CUR.m4": "a Metal4 strip carries at most {Metal4} ({source}, section 2.15)",
    "CUR.m5": "a Metal5 strip carries at most {Metal5} ({source}, section 2.15)",
    "CUR.tm1": "a TopMetal1 strip carries at most {TopMetal1} ({source}, section 2.15)",
    "CUR.tm2": "a TopMetal2 strip carries at most {TopMetal2} ({source}, section 2.15)",
    "CUR.cnt": "a square contact outside a device carries at most {Cont} ({source}, section 2.15)",
    "CUR.v1": "a Via1 cut carries at most {Via1} ({source}, section 2.15)",
    "CUR.v2": "a Via2 cut carries at most {Via2} ({source}, section 2.15)",
    "CUR.v3": "a Via3 cut carries at most {Via3} ({source}, section 2.15)",
    "CUR.v4": "a Via4 cut carries at most {Via4} ({source}, section 2.15)",
    "CUR.tv1": "a TopVia1 cut carries at most {TopVia1} ({source}, section 2.15)",
    "CUR.tv2": "a TopVia2 cut carries at most {TopVia2} ({source}, section 2.15)",
    "CUR.bar": "a contact bar outside a device carries at most the {Cont} of each {size} um contact that fits along it at {space} um space (the project's own assumption on the ratings of section 2.15)",
    "CUR.rppd": "an rppd body carries at most {rppd} mA per um of width ({source}, section 2.8, IMRPPD)",
    "CUR.rsil": "an rsil carries at most what the contacts of its weaker head carry, each head rated as a contact bar (section 2.7 of the {source} leaves rsil to its contacts)",
    "CUR.npn": "an npn13G2 collector carries at most {npn13G2} mA per emitter ({source}, section 3.1, NPN13G2_ICMAX)",
}


@dataclass
class Table:
    """The rule table of deck (b), read from current.toml."""

    metals: dict
    cuts: dict
    bar_size: float
    bar_space: float
    rppd_per_width: float
    npn_per_emitter: float
    resistance: dict
    corner: dict
    balance_absolute: float
    balance_relative: float

    def strip_limit(self, layer, width):
        rating = self.metals[layer]
        narrow = rating.get("narrow_width")
        if narrow is not None and width <= narrow + 1e-9:
            return rating["narrow_current"]
        return rating["per_width"] * width

    def bar_count(self, length):
        return max(0, math.floor((length + self.bar_space + 1e-9) / (self.bar_size + self.bar_space)))


def _number(path, key, value, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or (positive and value <= 0):
        raise CheckError(f"{path}: {key} = {value!r} is not a positive number")
    return float(value)


def _entry(path, data, key, fields, optional=()):
    entry = data.get(key)
    if not isinstance(entry, dict):
        raise CheckError(f"{path}: [{key}] is missing")
    unknown = set(entry) - set(fields) - set(optional) - {"rule"}
    missing = set(fields) - set(entry)
    if unknown or missing:
        raise CheckError(f"{path}: [{key}] has unknown keys {sorted(unknown)} and lacks {sorted(missing)}")
    return {name: _number(path, f"{key}.{name}", value) for name, value in entry.items() if name != "rule"}


def _rule(path, data, key, expected):
    rule = data.get(key, {}).get("rule") if isinstance(data.get(key), dict) else None
    if rule != expected:
        raise CheckError(f"{path}: [{key}] must name the rule {expected}, not {rule!r}")


def read_table(rules):
    """The deck's table, read once per rules folder."""
    cached = getattr(rules, "_current_table", None)
    if cached is not None:
        return cached
    path = rules.directory / "current.toml"
    data = read_toml(path, "current rule")
    unknown = set(data) - {"corner", "metal", "cut", "contact_bar", "device", "resistance", "balance"}
    if unknown:
        raise CheckError(f"{path}: unknown tables {', '.join(sorted(unknown))}")

    metals = {}
    for layer in METALS:
        section = data.get("metal", {})
        _rule(path, section, layer, RULE_OF[layer])
        entry = _entry(path, section, layer, ("per_width",), ("narrow_width", "narrow_current"))
        if ("narrow_width" in entry) != ("narrow_current" in entry):
            raise CheckError(f"{path}: [metal.{layer}] needs both narrow_width and narrow_current, or neither")
        metals[layer] = entry
    cuts = {}
    for cut in CUT_LAYERS:
        section = data.get("cut", {})
        _rule(path, section, cut, RULE_OF[cut])
        cuts[cut] = _entry(path, section, cut, ("size", "current"))
    _rule(path, data, "contact_bar", "CUR.bar")
    bar = _entry(path, data, "contact_bar", ("space",))
    device_section = data.get("device", {})
    for name in devices.KINDS:
        _rule(path, device_section, name, RULE_OF[name])
    rppd = _entry(path, device_section, "rppd", ("per_width",))
    _entry(path, device_section, "rsil", ())
    npn = _entry(path, device_section, "npn13G2", ("per_emitter",))
    resistance = _entry(path, data, "resistance", CONDUCTORS + tuple(CUT_LAYERS))
    balance = _entry(path, data, "balance", ("absolute", "relative"))

    corner = data.get("corner")
    if not isinstance(corner, dict) or set(corner) != {"name", "process", "hbt", "res", "cap", "temp", "vdd"}:
        raise CheckError(f"{path}: [corner] must hold exactly name, process, hbt, res, cap, temp and vdd")

    table = Table(metals, cuts, cuts["Cont"]["size"], bar["space"], rppd["per_width"], npn["per_emitter"], resistance, corner, balance["absolute"], balance["relative"])
    rules._current_table = table
    return table


def _limit_text(table, layer):
    rating = table.metals[layer]
    if "narrow_width" in rating:
        return f"{rating['narrow_current']:g} mA up to {rating['narrow_width']:g} um wide and {rating['per_width']:g} mA per um of width above"
    return f"{rating['per_width']:g} mA per um of width"


def describe_rules(rules):
    table = read_table(rules)
    values = {layer: _limit_text(table, layer) for layer in METALS}
    values.update({cut: f"{rating['current']:g} mA" for cut, rating in table.cuts.items()})
    values.update(size=f"{table.bar_size:g}", space=f"{table.bar_space:g}", rppd=f"{table.rppd_per_width:g}", npn13G2=f"{table.npn_per_emitter:g}", source=SOURCE)
    return {rule: text.format(**values) for rule, text in RULES.items()}


# operating points


@dataclass
class OperatingPoint:
    name: str
    path: Path
    values: dict


def read_point(path):
    """One ngspice operating point: every vector by its lower-case name, in A and V."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"operating point {path} does not exist")
    size = path.stat().st_size
    try:
        raw = RawRead(str(path), verbose=False)
        plot = raw.get_raw_property("Plotname")
        names = raw.get_trace_names()
        points = raw.nPoints
    except (SpiceReadException, UnicodeError, ValueError, IndexError, KeyError, OSError) as error:
        raise CheckError(f"cannot read operating point {path}: {error}") from None
    if plot != "Operating Point":
        raise CheckError(f"{path} holds {plot!r} and no converged operating point")
    if points != 1 or not names:
        raise CheckError(f"{path} is truncated: it holds {points} points of {len(names)} vectors")

    # spicelib reads a short binary section without complaint until a
    # vector is asked for, so the size is checked against the header first
    header = path.read_bytes()
    marker = header.find(b"Binary:\n")
    if marker < 0 or size - marker - len(b"Binary:\n") < 8 * len(names):
        raise CheckError(f"{path} is truncated: its data section is shorter than {len(names)} values")
    values = {}
    try:
        for name in names:
            values[name.lower()] = float(raw.get_trace(name).get_wave()[0])
    except (SpiceReadException, ValueError, IndexError) as error:
        raise CheckError(f"{path} is truncated: {error}") from None
    bad = sorted(name for name, value in values.items() if not math.isfinite(value))
    if bad:
        raise CheckError(f"operating point {path} did not converge: {', '.join(bad[:3])} not finite")
    return OperatingPoint(path.stem, path, values)


def spice_path(name):
    """The ngspice path of a schematic device inside XDUT.

    The schematic reader names a device of a called subcircuit by the
    instance names without their X (STAGE_0.XQ1A), and ngspice keeps the X
    (xdut.xstage_0.xq1a).
    """
    *instances, device = name.lower().split(".")
    return ".".join([INSTANCE] + [f"x{instance}" for instance in instances] + [device])


def device_currents(point, schematic_circuit):
    """Current into each schematic device at each of its terminals, in mA."""
    result = {}
    for device in schematic_circuit.each_device():
        name = device.name.upper()
        kind = device.device_class().name
        if kind == devices.HBT:
            keys = {terminal: HBT_CURRENT.format(path=spice_path(name), terminal=terminal.lower()) for terminal in "CBE"}
        else:
            keys = {terminal: RESISTOR_CURRENT.format(path=spice_path(name), end=end) for terminal, end in RESISTOR_ENDS.items()}
        currents = {}
        for terminal, key in keys.items():
            if key not in point.values:
                raise CheckError(f"{point.path} holds no current of {name} ({key})")
            currents[terminal] = 1000 * point.values[key]
        result[name] = currents
    return result


# geometry of a net


def _region(shapes):
    region = shapes.dup()
    region.merge()
    return region


@dataclass
class Port:
    layer: str
    polygons: list
    tag: tuple


@dataclass
class Injection:
    """A device terminal's ports and the current it injects into its net at each point, in mA."""

    device: str
    terminal: str
    ports: list
    currents: list


def net_geometry(extraction, net, heads):
    """Conductors and cuts of a net on the network's layers, without the cuts that belong to a device."""
    l2n = extraction.l2n
    geometry = {}
    for name in CONDUCTORS:
        geometry[name] = _region(l2n.shapes_of_net(net, extraction.regions[name], True))
    geometry["GatPoly"] -= heads
    trans = extraction.regions["TRANS"]
    for cut in CUT_LAYERS:
        shapes = _region(l2n.shapes_of_net(net, extraction.regions[cut], True))
        if cut == "Cont":
            shapes = shapes.not_interacting(trans).interacting(geometry["GatPoly"])
        geometry[cut] = shapes
    return geometry


def _contained(ports, region):
    return (ports - region).is_empty()


def device_ports(extraction, device_map, schematic_circuit, currents):
    """Injections of every device, grouped by the layout net that each terminal sits on."""
    regions = extraction.regions
    cont, metal1 = regions["Cont"], regions["Metal1"]
    schematic = {device.name.upper(): device for device in schematic_circuit.each_device()}
    by_net = {}
    heads = db.Region()

    for device in extraction.devices():
        name = device_map.name(device)
        kind = device.device_class().name
        box = db.Region(devices.outline(device))
        terminals = []
        if kind == devices.HBT:
            for terminal, region in (("C", regions["hbt_collector"]), ("B", regions["hbt_base"])):
                contacts = (cont & box).interacting(region & box)
                terminals.append((terminal, device.net_for_terminal(device.device_class().terminal_id(terminal)), contacts))
            terminals.append(("E", device.net_for_terminal(device.device_class().terminal_id("E")), regions["EmWind"] & box))
        else:
            body = regions["resistor_body"] & box
            ends = regions["GatPoly"].interacting(body) & box
            heads += ends
            for end in ends.each():
                contacts = cont & db.Region(end)
                if contacts.is_empty():
                    raise CheckError(f"{name}: a head of the {kind} carries no contact")
                point = contacts.bbox().center()
                net = extraction.l2n.probe_net(metal1, point)
                if net is None:
                    raise CheckError(f"{name}: no Metal1 over the head contact at ({point.x / 1000:g}, {point.y / 1000:g}) um")
                schematic_net = device_map.net_name(net)
                device_terminals = [terminal for terminal in RESISTOR_ENDS if schematic[name].net_for_terminal(terminal).name.upper() == schematic_net]
                if not device_terminals:
                    raise CheckError(f"{name}: the head on net {schematic_net} is no terminal of the schematic's {name}")
                terminals.append((device_terminals[0], net, contacts))

        for terminal, net, ports in terminals:
            if net is None:
                raise CheckError(f"{name}: terminal {terminal} is on no net")
            ports = ports.merged()
            if ports.is_empty():
                raise CheckError(f"{name}: terminal {terminal} has no contact or window to inject its current at")
            if not _contained(ports, metal1):
                raise CheckError(f"{name}: terminal {terminal} is not covered by Metal1")
            flow = [-point[name][terminal] for point in currents]
            by_net.setdefault(net.cluster_id, []).append(Injection(name, terminal, list(ports.each()), flow))
    return by_net, heads.merged()


def external_ports(extraction, net, geometry, declaration, device_map, strap_layer, pins):
    """Pin shapes through which current enters a port net from outside, or [] for an internal net.

    A cell's supplies enter only at its strap landings, and a block's at its
    own pins, which are the ends of its straps.
    """
    name = device_map.net_name(net)
    if name not in pins:
        return []
    supplies = set(declaration.ports.get("power", ())) | set(declaration.ground)
    layers = (strap_layer,) if name in supplies and not declaration.block else METALS
    ports = []
    for layer in layers:
        shapes = extraction.pins.get(layer)
        if shapes is None:
            continue
        for polygon in (shapes & geometry[layer]).merged().each():
            ports.append(Port(layer, [polygon], ("external",)))
    if name in supplies and not ports:
        where = "pin" if declaration.block else f"strap landing on {strap_layer}"
        raise CheckError(f"supply net {name} has no {where} for its current to enter")
    return ports


# the network of a net and its solution


def _box(location, dbu):
    return db.Box(round(location.left / dbu), round(location.bottom / dbu), round(location.right / dbu), round(location.top / dbu))


def port_pieces(polygon, step):
    """A port cut into boxes no longer than step, so that its current enters all along it.

    A port is one node of the network. A contact bar or an emitter window
    taken whole would feed its current in at one point of the square-counted
    chain and send it along the pad to cuts that in the layout sit right
    under it.
    """
    pieces = []
    for part in polygon.decompose_convex(db.Polygon.PO_any):
        box = part.bbox()
        if not db.Polygon(part).is_box():
            pieces.append(db.Polygon(part))
            continue
        along_x = box.width() >= box.height()
        length = box.width() if along_x else box.height()
        count = max(1, math.ceil(length / step))
        edges = [round(length * index / count) for index in range(count + 1)]
        for low, high in zip(edges, edges[1:]):
            if along_x:
                pieces.append(db.Polygon(db.Box(box.left + low, box.bottom, box.left + high, box.top)))
            else:
                pieces.append(db.Polygon(db.Box(box.left, box.bottom + low, box.right, box.bottom + high)))
    return pieces


def joints(region):
    """Midpoints of the edges where the convex parts of a conductor meet.

    Square counting joins parts in series into one element, so a narrow part
    would share an element with its wide neighbours. A node at every joint
    keeps each element inside one part, where its width is defined.
    """
    found = set()
    for polygon in region.each():
        for part in polygon.decompose_convex(db.Polygon.PO_any):
            for edge in db.Polygon(part).each_edge():
                middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
                step = edge.d()
                length = math.hypot(step.x, step.y)
                normal = db.Vector(round(-2 * step.y / length), round(2 * step.x / length))
                if polygon.inside(middle + normal) and polygon.inside(middle - normal):
                    found.add((middle.x, middle.y))
    return sorted(found)


def extract_network(geometry, ports, table, dbu, where):
    """The resistor network of one net: nodes as (layer, box, tag) and elements as (first, second, ohm)."""
    tech = pex.RExtractorTech()
    tech.skip_simplify = True
    ids = {name: index for index, name in enumerate(CONDUCTORS)}
    for name, index in ids.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer = index
        conductor.resistance = table.resistance[name]
        tech.add_conductor(conductor)
    for offset, (cut, (lower, upper)) in enumerate(CUT_LAYERS.items()):
        via = pex.RExtractorTechVia()
        via.cut_layer = CUT_ID + offset
        via.bottom_conductor = ids[lower]
        via.top_conductor = ids[upper]
        via.resistance = table.resistance[cut] * table.cuts[cut]["size"] ** 2
        via.merge_distance = 0
        tech.add_via(via)

    shapes = {ids[name]: geometry[name] for name in CONDUCTORS if not geometry[name].is_empty()}
    vertices = {layer: joints(region) for layer, region in shapes.items()}
    for offset, cut in enumerate(CUT_LAYERS):
        if not geometry[cut].is_empty():
            shapes[CUT_ID + offset] = geometry[cut]
    polygons, tags = {}, {}
    for port in ports:
        layer = ids[port.layer]
        for polygon in port.polygons:
            for piece in port_pieces(polygon, round(PORT_PIECE / dbu)):
                tags[(layer, len(polygons.setdefault(layer, [])))] = (port.tag, piece.area())
                polygons[layer].append(piece)
    vertex_ports = {layer: [db.Point(x, y) for x, y in points] for layer, points in vertices.items() if points}
    network = pex.RNetExtractor(dbu).extract(tech, shapes, vertex_ports, polygons)

    nodes, index = [], {}
    for node in network.each_node():
        index[node.object_id()] = len(nodes)
        tag, port = None, None
        if node.type() == pex.RNodeType.PolygonPort:
            port = node.port_index()
            tag = tags[(node.layer(), port)]
        nodes.append((node.layer(), _box(node.location(), dbu), tag, port))
    elements = [(index[element.a().object_id()], index[element.b().object_id()], element.resistance()) for element in network.each_element()]
    found = {(node[0], node[3]) for node in nodes if node[2] is not None}
    lost = sorted({tags[key][0] for key in tags if key not in found})
    if lost:
        described = ", ".join("the landing or pin" if tag[0] == "external" else f"{tag[1]} {tag[2]}" for tag in lost)
        raise CheckError(f"{where}: {described} lies off the net's conductors and got no node in its network")
    return nodes, elements


def solve(nodes, elements, injections, points, table, where):
    """Element currents (mA) at every point, and the current that enters at the external node."""
    voltage, first, second, conductance, entering = potentials(nodes, elements, injections, points, table, where)
    currents = (voltage[first] - voltage[second]) * conductance[:, None]
    return currents, entering


def potentials(nodes, elements, injections, points, table, where):
    """Node potentials (mV for mA and ohm) against the external node, with the elements' ends and conductances."""
    count = len(nodes)
    external = [index for index, (_layer, _box_, tag, _port) in enumerate(nodes) if tag is not None and tag[0][0] == "external"]
    merged = list(range(count))
    for index in external[1:]:
        merged[index] = external[0]

    # injected current of each node at each point, split over a terminal's ports by area
    source = np.zeros((count, len(points)))
    totals = {}
    for index, (_layer, _box_, tag, _port) in enumerate(nodes):
        if tag is not None and tag[0][0] == "device":
            totals[tag[0]] = totals.get(tag[0], 0) + tag[1]
    for index, (_layer, _box_, tag, _port) in enumerate(nodes):
        if tag is not None and tag[0][0] == "device":
            source[merged[index]] += np.asarray(injections[tag[0]]) * tag[1] / totals[tag[0]]

    first = np.array([merged[a] for a, _b, _r in elements], dtype=int)
    second = np.array([merged[b] for _a, b, _r in elements], dtype=int)
    conductance = 1 / np.maximum(np.array([r for _a, _b, r in elements], dtype=float), RESISTANCE_FLOOR)
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([first, second, second, first])
    values = np.concatenate([conductance, conductance, -conductance, -conductance])
    matrix = coo_matrix((values, (rows, columns)), shape=(count, count)).tocsc()

    # one reference per connected piece: the external node where it has one
    live = sorted(set(merged))
    _pieces, labels = connected_components(matrix[live][:, live], directed=False)
    anchor = external[0] if external else None
    references = {}
    for position, node in enumerate(live):
        if node == anchor:
            references[labels[position]] = node
        else:
            references.setdefault(labels[position], node)
    for piece, reference in references.items():
        if reference == anchor:
            continue
        members = [node for position, node in enumerate(live) if labels[position] == piece]
        total = source[members].sum(axis=0)
        scale = np.abs(source[members]).max(axis=0)
        worst = int(np.argmax(np.abs(total) - table.balance_relative * scale))
        if abs(total[worst]) > table.balance_absolute + table.balance_relative * scale[worst]:
            raise CheckError(
                f"{where}: device currents of {len(members)} nodes joined by nothing outside the cell add up to "
                f"{total[worst]:.4g} mA at {points[worst]}, so the operating point does not belong to this layout"
            )

    keep = [node for node in live if node not in references.values()]
    voltage = np.zeros((count, len(points)))
    if keep:
        factor = splu(matrix[keep][:, keep].tocsc())
        voltage[keep] = factor.solve(source[keep])
    entering = -source.sum(axis=0) if external else np.zeros(len(points))
    return voltage, first, second, conductance, entering


# strip widths


def _cross_section(polygons, point, along_x):
    """Extent of the conductor across a current that runs along x (or y) through point, in dbu."""
    for polygon, box in polygons:
        if not box.contains(point):
            continue
        if along_x:
            window = db.Box(point.x, box.bottom, point.x + 1, box.top)
        else:
            window = db.Box(box.left, point.y, box.right, point.y + 1)
        for piece in (db.Region(polygon) & db.Region(window)).each():
            extent = piece.bbox()
            if along_x and extent.bottom <= point.y <= extent.top:
                return extent.height()
            if not along_x and extent.left <= point.x <= extent.right:
                return extent.width()
    return None


def strip_width(polygons, first, second):
    """Narrowest cross-section of a strip between two node boxes, across the direction that joins them.

    The cross-section is sampled at five points between the node centres,
    away from the joints at either end. An element with no run of its own
    (nodes side by side across the strip) is measured across both
    directions.
    """
    start, end = first.center(), second.center()
    dx, dy = end.x - start.x, end.y - start.y
    if dx == 0 and dy == 0:
        found = [_cross_section(polygons, start, along) for along in (True, False)]
    else:
        along_x = abs(dx) >= abs(dy)
        samples = [db.Point(round(start.x + dx * share), round(start.y + dy * share)) for share in (0.1, 0.3, 0.5, 0.7, 0.9)]
        found = [_cross_section(polygons, sample, along_x) for sample in samples]
    found = [value for value in found if value]
    if found:
        return min(found)
    # a diagonal element whose straight line leaves the conductor
    ends = []
    for centre in (start, end):
        across = [value for value in (_cross_section(polygons, centre, along) for along in (True, False)) if value]
        ends.append(max(across) if across else 0)
    return min(ends)


# judgment


@dataclass
class Finding:
    rule: str
    net: str
    ratio: float
    current: float
    limit: float
    point: str
    marker: db.Box
    text: str


@dataclass
class Result:
    violations: list
    summary: str
    figures: dict


def _pin_checks(declaration, schematic_circuit):
    """Declared pin currents by pin, with every pin of a cell with no logic accounted for."""
    pins = {pin.name().upper() for pin in schematic_circuit.each_pin()}
    supplies = set(declaration.ports.get("power", ())) | set(declaration.ground)
    declared = {entry.pin: entry.current for entry in declaration.pin_currents}
    for pin in declared:
        if pin not in pins:
            raise CheckError(f"{declaration.path}: pin_current names {pin}, which is no port of the schematic")
        if pin in supplies:
            raise CheckError(f"{declaration.path}: pin_current names the supply {pin}, whose current comes from the cell itself")
    if not declaration.logic:
        missing = sorted(pins - supplies - set(declared))
        if missing:
            raise CheckError(
                f"{declaration.path}: the cell has no logic, so every pin needs a declared current ([[pin_current]]), "
                f"and {', '.join(missing)} has none"
            )
    return declared


def _judge_elements(name, nodes, elements, currents, points, geometry, table, dbu):
    findings = []
    polygons = {layer: [(polygon, polygon.bbox()) for polygon in geometry[layer].each()] for layer in METALS}
    peak = np.abs(currents).max(axis=1) if currents.size else np.zeros(0)
    at = np.abs(currents).argmax(axis=1) if currents.size else np.zeros(0, dtype=int)
    strips = cuts = 0
    for position, (first, second, resistance) in enumerate(elements):
        layer_a, box_a, _tag, _port = nodes[first]
        layer_b, box_b, _tag, _port = nodes[second]
        current = float(peak[position])
        point = points[int(at[position])]
        if layer_a == layer_b:
            layer = CONDUCTORS[layer_a]
            # GatPoly has no rating, and an element of no resistance joins
            # nodes side by side along a part, with no run of strip between
            if layer == "GatPoly" or resistance <= 0:
                continue
            strips += 1
            width_dbu = strip_width(polygons[layer], box_a, box_b)
            width = width_dbu * dbu
            limit = table.strip_limit(layer, width)
            span = (box_a + box_b).enlarged(width_dbu // 2, width_dbu // 2)
            marker = (geometry[layer] & db.Region(span)).bbox()
            if marker.empty() or marker.width() == 0 or marker.height() == 0:
                marker = span
            rule = RULE_OF[layer]
            text = f"{layer} strip {width:.3f} um wide"
        else:
            lower, upper = sorted((CONDUCTORS[layer_a], CONDUCTORS[layer_b]), key=CONDUCTORS.index)
            cut = next(cut for cut, pair in CUT_LAYERS.items() if pair == (lower, upper))
            cuts += 1
            marker = box_a & box_b if not (box_a & box_b).empty() else box_a
            rating = table.cuts[cut]
            size = round(rating["size"] / dbu)
            if cut == "Cont" and (marker.width() != size or marker.height() != size):
                count = table.bar_count(marker.width() * dbu) * table.bar_count(marker.height() * dbu)
                limit = count * rating["current"]
                rule = "CUR.bar"
                text = f"contact bar {marker.width() * dbu:g} x {marker.height() * dbu:g} um rated as {count} contacts"
            else:
                limit = rating["current"]
                rule = RULE_OF[cut]
                text = f"{cut} cut at ({marker.center().x * dbu:g}, {marker.center().y * dbu:g}) um"
        ratio = current / limit if limit > 0 else math.inf
        findings.append(Finding(rule, name, ratio, current, limit, point, marker, text))
    return findings, strips, cuts


def _judge_devices(extraction, device_map, currents, points, table):
    findings = []
    dbu = extraction.layout.dbu
    cont = extraction.regions["Cont"]
    for device in extraction.devices():
        name = device_map.name(device)
        kind = device.device_class().name
        box = devices.outline(device)
        if kind == devices.HBT:
            flows = [abs(point[name]["C"]) for point in currents]
            count = round(device.parameter("NX"))
            limit = table.npn_per_emitter * count
            text = f"collector of Nx = {count}"
        else:
            flows = [abs(point[name]["A"]) for point in currents]
            region = db.Region(box)
            body = extraction.regions["resistor_body"] & region
            if kind == "rppd":
                width = device.parameter("W") * dbu
                limit = table.rppd_per_width * width
                text = f"body {width:g} um wide"
            else:
                heads = extraction.regions["GatPoly"].interacting(body) & region
                ratings = []
                for head in heads.each():
                    contacts = cont & db.Region(head)
                    count = sum(table.bar_count(piece.bbox().width() * dbu) * table.bar_count(piece.bbox().height() * dbu) for piece in contacts.each())
                    ratings.append(count)
                count = min(ratings) if ratings else 0
                limit = count * table.cuts["Cont"]["current"]
                text = f"weaker head rated as {count} contacts"
        worst = int(np.argmax(flows))
        ratio = flows[worst] / limit if limit > 0 else math.inf
        findings.append(Finding(RULE_OF[kind], name, ratio, flows[worst], limit, points[worst], box, text))
    return findings


def _message(finding):
    return f"{finding.net}: {finding.text} carries {finding.current:.3f} mA at {finding.point}, over its {finding.limit:.3f} mA"


def _violations(findings):
    """One violation per rule, net and connected group of failing markers, with its largest current."""
    groups = {}
    for finding in findings:
        if finding.ratio > 1 + RATIO_ROUNDING:
            groups.setdefault((finding.rule, finding.net), []).append(finding)
    violations = []
    for (rule, net), members in sorted(groups.items()):
        named = (net,) if rule in DEVICE_RULES else ()
        left = list(members)
        for polygon in db.Region([member.marker for member in members]).merged().each():
            inside = [member for member in left if polygon.bbox().contains(member.marker.center())]
            if inside:
                worst = max(inside, key=lambda member: member.ratio)
                violations.append(Violation(rule, _message(worst), named, [polygon]))
                left = [member for member in left if member not in inside]
        violations += [Violation(rule, _message(member), named, [member.marker]) for member in left]
    return violations



def check(extraction, device_map, declaration, rules, schematic_circuit, paths):
    table = read_table(rules)
    if not paths:
        raise CheckError("deck b needs the cell's operating points (--op RAW ...)")
    points = [read_point(path) for path in paths]
    names = [point.name for point in points]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CheckError(f"operating points {', '.join(repeated)} are given twice")
    currents = [device_currents(point, schematic_circuit) for point in points]
    declared = _pin_checks(declaration, schematic_circuit)

    dbu = extraction.layout.dbu
    strap_layer = rules.template.name("strap.layer")
    pins = {pin.name().upper() for pin in schematic_circuit.each_pin()}
    by_net, heads = device_ports(extraction, device_map, schematic_circuit, currents)
    findings = []
    strips = cuts = 0
    for net in extraction.circuit.each_net():
        name = device_map.net_name(net) or net.expanded_name()
        injections = by_net.get(net.cluster_id, [])
        if not injections and not declared.get(name):
            continue
        geometry = net_geometry(extraction, net, heads)
        external = external_ports(extraction, net, geometry, declaration, device_map, strap_layer, pins)
        ports = [Port("Metal1", injection.ports, ("device", injection.device, injection.terminal)) for injection in injections] + external
        flows = {("device", injection.device, injection.terminal): injection.currents for injection in injections}
        nodes, elements = extract_network(geometry, ports, table, dbu, f"net {name}")
        element_currents, entering = solve(nodes, elements, flows, names, table, f"net {name}")

        if name in declared:
            scale = max((abs(value) for flow in flows.values() for value in flow), default=0)
            for point, value in zip(names, entering):
                if abs(value - declared[name]) > table.balance_absolute + table.balance_relative * scale:
                    raise CheckError(
                        f"operating point {point}: pin {name} carries {value:.4g} mA into the cell, "
                        f"not the {declared[name]:g} mA that {declaration.path} declares"
                    )
        found, strip_count, cut_count = _judge_elements(name, nodes, elements, element_currents, names, geometry, table, dbu)
        findings += found
        strips += strip_count
        cuts += cut_count
    findings += _judge_devices(extraction, device_map, currents, names, table)

    worst = max(findings, key=lambda finding: finding.ratio) if findings else None
    figures = {"points": names, "strips": strips, "cuts": cuts, "devices": sum(1 for _ in extraction.devices())}
    summary = f"{len(names)} operating points, {strips} strips, {cuts} cuts and {figures['devices']} devices"
    if worst is not None:
        centre = worst.marker.center()
        figures["largest"] = {
            "rule": worst.rule,
            "net": worst.net,
            "ratio": round(worst.ratio, 4),
            "current_ma": round(worst.current, 4),
            "limit_ma": round(worst.limit, 4),
            "point": worst.point,
            "at_um": [round(centre.x * dbu, 3), round(centre.y * dbu, 3)],
        }
        summary += f", largest {worst.ratio:.2f} of its limit ({worst.rule} {worst.net} at ({centre.x * dbu:g}, {centre.y * dbu:g}) um, {worst.point})"
    return Result(_violations(findings), summary, figures)
