from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rift_check import devices
from rift_check.errors import CheckError

# schematic terminals of each kit device, in the order of its subcircuit call
TERMINALS = {devices.HBT: ("C", "B", "E", "S"), "rppd": ("A", "B", "BULK"), "rsil": ("A", "B", "BULK")}


class SchematicReader(db.NetlistSpiceReaderDelegate):
    """Reads the kit's devices, called as subcircuits (XQ1 c b e s npn13G2 Nx=1), into device classes.

    The substrate and bulk nodes are dropped because the layout's substrate
    is not a conductor here; the tap ring deck judges the ties instead.
    """

    def __init__(self):
        self.problems = []

    def wants_subcircuit(self, name):
        return name.lower() in {kind.lower() for kind in devices.KINDS}

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element != "X":
            self.problems.append(f"{element}{name}: only the kit's npn13G2, rppd and rsil are read, not {element} elements")
            return True
        kind = next(kind for kind in devices.KINDS if kind.lower() == model.lower())
        terminals = TERMINALS[kind]
        if len(nets) != len(terminals):
            self.problems.append(f"X{name}: {kind} takes {len(terminals)} nodes, not {len(nets)}")
            return True
        netlist = circuit.netlist()
        device_class = netlist.device_class_by_name(kind)
        if device_class is None:
            device_class = devices.device_classes()[kind]
            netlist.add(device_class)
        device = circuit.create_device(device_class, f"X{name}")
        for terminal, net in zip(terminals, nets):
            if terminal in ("S", "BULK"):
                continue
            device.connect_terminal(terminal, net)
        if kind == devices.HBT:
            count = parameters.get("NX", 1.0)
            if count != round(count) or count < 1:
                self.problems.append(f"X{name}: Nx = {count} is not a whole number of emitters")
            device.set_parameter("NX", count)
        else:
            for key in ("W", "L"):
                if key not in parameters:
                    self.problems.append(f"X{name}: {kind} without {key.lower()}")
                    continue
                device.set_parameter(key, round(parameters[key] * 1e9))
        return True


def spice_statements(text):
    """The statements of a SPICE text, each continuation line joined to the statement before it, comments and blank lines left out."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            found.append(line)
    return found


def subcircuit_ports(words):
    """The port names of a .subckt statement, split into words, up to its parameters."""
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return ports


@dataclass(frozen=True)
class Instance:
    """A subcircuit call of a hierarchical schematic: its path, its subcircuit and the flat net on each of its pins."""

    path: str
    cell: str
    pins: dict


def read_schematic(path, cell_name, reader=None, what="schematic"):
    """A netlist of the kit's devices and its subcircuit cell_name, flattened; what names the netlist in messages."""
    netlist, circuit, _instances = read_design(path, cell_name, reader, what)
    return netlist, circuit


def read_design(path, cell_name, reader=None, what="schematic"):
    """The flattened netlist and top circuit of a schematic, and every subcircuit call below the top.

    A device of a called subcircuit is named by its instance path, each
    instance's name without its X and a dot before the next (STAGE_0.XQ1A),
    and so is a net inside it (STAGE_0.T).
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{what} {path} does not exist")
    reader = reader or SchematicReader()
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(reader))
    except RuntimeError as error:
        message = str(error).split(" in Netlist.read")[0]
        if "called recursively" in message:
            raise CheckError(f"{what} {path}: a loop of subcircuit calls ({message})") from None
        raise CheckError(f"cannot read {what} {path}: {message}") from None
    if reader.problems:
        raise CheckError(f"{what} {path}: " + "; ".join(reader.problems))
    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        raise CheckError(f"{what} {path} has no subcircuit {cell_name}")

    instances = []
    _called(circuit, "", {net.name: net.name for net in circuit.each_net()}, instances, path, what)
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell_name)
    if not any(True for _ in circuit.each_device()):
        raise CheckError(f"{what} {path}: subcircuit {cell_name} holds no npn13G2, rppd or rsil, nor calls one")
    return netlist, circuit, instances


def _called(circuit, prefix, flat_names, instances, path, what):
    """Records every subcircuit call below circuit, depth first, with its pins' flat nets."""
    for call in circuit.each_subcircuit():
        child = call.circuit_ref()
        # the reader makes a circuit with numbered pins for a call it finds no definition for
        if not any(True for _ in child.each_device()) and not any(True for _ in child.each_subcircuit()):
            if all(pin.name().isdigit() for pin in child.each_pin()):
                raise CheckError(f"{what} {path}: subcircuit {child.name}, called as {prefix}{call.name} in {circuit.name}, is not given")
            raise CheckError(f"{what} {path}: subcircuit {child.name}, called as {prefix}{call.name} in {circuit.name}, holds no npn13G2, rppd or rsil and calls nothing")
        instance_path = f"{prefix}{call.name}"
        names = {}
        pins = {}
        for pin in child.each_pin():
            outer = call.net_for_pin(pin.id())
            inner = child.net_for_pin(pin.id())
            if outer is None or inner is None:
                continue
            pins[pin.name().upper()] = flat_names[outer.name]
            names[inner.name] = flat_names[outer.name]
        for net in child.each_net():
            names.setdefault(net.name, f"{instance_path}.{net.name}")
        instances.append(Instance(instance_path, child.name, pins))
        _called(child, f"{instance_path}.", names, instances, path, what)


def compare(netlist, circuit, schematic_netlist, schematic_circuit):
    """Whether a netlist's circuit matches the schematic's, and the cross reference of the two."""
    comparer = db.NetlistComparer()
    comparer.same_circuits(circuit, schematic_circuit)
    for kind in devices.KINDS:
        own_class = netlist.device_class_by_name(kind)
        schematic_class = schematic_netlist.device_class_by_name(kind)
        if own_class is not None and schematic_class is not None:
            comparer.same_device_classes(own_class, schematic_class)

    # nets of the same name anchor the comparison, which a symmetric cell needs
    for net in schematic_circuit.each_net():
        own_net = circuit.net_by_name(net.name)
        if own_net is not None:
            comparer.same_nets(circuit, schematic_circuit, own_net, net)

    cross = db.NetlistCrossReference()
    return comparer.compare(netlist, schematic_netlist, cross), cross


class DeviceMap:
    """Layout devices named by the schematic, found by comparing the two netlists.

    The comparison only names devices: sizes are ignored, and a layout that
    does not match its schematic is noted and left to LVS.
    """

    def __init__(self, extraction, schematic_netlist, schematic_circuit):
        layout_netlist = extraction.netlist
        layout_circuit = extraction.circuit
        layout_netlist.make_top_level_pins()

        self.matched, cross = compare(layout_netlist, layout_circuit, schematic_netlist, schematic_circuit)
        self.by_name = {}
        self.layout_name = {}
        self.net_names = {}
        self.ambiguous = []
        unmapped_layout, unmapped_schematic = [], []
        for circuit_pair in cross.each_circuit_pair():
            for pair in cross.each_net_pair(circuit_pair):
                if pair.status() == db.NetlistCrossReference.MatchWithWarning and pair.second() is not None:
                    self.ambiguous.append(pair.second().name)
                if pair.first() is not None and pair.second() is not None:
                    self.net_names[pair.first().cluster_id] = pair.second().name.upper()
            for pair in cross.each_device_pair(circuit_pair):
                layout_device, schematic_device = pair.first(), pair.second()
                if layout_device is None:
                    unmapped_schematic.append(schematic_device.name)
                elif schematic_device is None:
                    unmapped_layout.append(describe(layout_device))
                else:
                    self.by_name[schematic_device.name.upper()] = layout_device
                    self.layout_name[layout_device.id()] = schematic_device.name.upper()

        layout_count = sum(1 for _ in layout_circuit.each_device())
        problems = []
        if unmapped_schematic:
            problems.append("schematic devices with no layout device: " + ", ".join(sorted(unmapped_schematic)))
        if unmapped_layout:
            problems.append("layout devices with no schematic device: " + "; ".join(sorted(unmapped_layout)))
        if not problems and len(self.by_name) != layout_count:
            problems.append(f"{layout_count} layout devices but {len(self.by_name)} named")
        if problems:
            raise CheckError("devices cannot be mapped: " + ". ".join(problems))

    def device(self, name):
        return self.by_name.get(name.upper())

    def name(self, device):
        return self.layout_name[device.id()]

    def net_name(self, net):
        """Schematic name of a layout net, or None where the comparison paired it with nothing."""
        return self.net_names.get(net.cluster_id)


def describe(device, box=None):
    """A layout device as kind, size and location in um, for messages; box is its outline where already known."""
    box = box or devices.outline(device)
    kind = device.device_class().name
    if kind == devices.HBT:
        size = f"Nx={round(device.parameter('NX'))}"
    else:
        size = f"w={device.parameter('W') / 1000:g} l={device.parameter('L') / 1000:g}"
    return f"{kind} {size} at ({box.center().x / 1000:g}, {box.center().y / 1000:g}) um"
