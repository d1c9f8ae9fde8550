import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

from benches.stress import ITERATE_WARNING, STEPPING_FAILED
from char.characterise import (
    DEFAULT_SETTINGS,
    KIT,
    SUPPLY_DEFAULTS,
    Cell,
    CharacterisationError,
    Corner,
    evaluate,
    find_models,
    model_lines,
    netlist_paths,
    pin_values,
    read_settings,
    read_signoff,
    true_inputs,
)
from char.ngspice import STEPPING_DONE, NgspiceError, check_messages
from rift_check import declarations, devices
from rift_check.current import HBT_CURRENT, INSTANCE, RESISTOR_CURRENT, RESISTOR_ENDS, spice_path
from rift_check.errors import CheckError
from rift_check.mapping import SchematicReader, compare, read_design, read_schematic, spice_statements, subcircuit_ports
from rift_check.rules import read_toml

CORNER_KEYS = ("name", "process", "hbt", "res", "cap", "temp", "vdd")
OPERATING_POINT = "Operating Point"
BLOCK_KEYS = ("name", "inputs", "outputs", "pairs", "levels")
DEFAULT_OPERATING = Path("build", "operating")


# At the em corner's 105 C the npn13G2 self-heating gives a NaN temperature
# in the first Newton step from the default start, and the gmin stepping that
# follows releases the nodesets before the state can settle, so a storing
# cell lands on its metastable point. Starting the thermal node t of each
# HBT of the cell at zero rise lets Newton converge with the nodesets held.
# A point that loses its state all the same is refused after the run.
THERMAL_NODE = "v({path}.t)"

NOT_CONVERGED = re.compile(
    r"could not be (found|simulated)|simulation\(s\) aborted|transient op failed|dc solution failed|iteration limit|no convergence",
    re.IGNORECASE,
)
MESSAGE = re.compile(r"\b(error|warning)\b", re.IGNORECASE)
ANALYSIS_START = re.compile(r"^Doing analysis", re.IGNORECASE)
INSTANCE_LINE = re.compile(r"^(\s*)(\S+)(\s+)(\S+)(\s+)(\S+)(.*)$")


class OperatingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One operating point: the value of every input pin and the state stored at the outputs."""

    name: str
    inputs: dict
    state: dict


@dataclass(frozen=True)
class Call:
    """One cell instance in a block's subcircuit, as its X line gives it."""

    name: str
    nets: tuple
    cell: str


def read_pairs(name, pairs):
    """Each pin of the pairs with its complement."""
    if not isinstance(pairs, list):
        raise OperatingError(f"{name}: pairs must be a list of pin pairs, not {pairs!r}")
    complements = {}
    for pair in pairs:
        if not isinstance(pair, list) or len(pair) != 2:
            raise OperatingError(f"{name}: pairs must hold two pins each, not {pair!r}")
        first, second = pair
        complements[first] = second
        complements[second] = first
    return complements


def read_corner(rules):
    path = Path(rules, "current.toml")
    table = read_toml(path, "deck (b) rule").get("corner")
    if not isinstance(table, dict):
        raise OperatingError(f"{path} has no [corner] table")
    missing = [key for key in CORNER_KEYS if key not in table]
    if missing:
        raise OperatingError(f"{path}: [corner] has no {', '.join(missing)}")
    try:
        return Corner(*(str(table[key]) for key in CORNER_KEYS[:5]), float(table["temp"]), float(table["vdd"]))
    except (TypeError, ValueError):
        raise OperatingError(f"{path}: [corner] temp and vdd must be numbers") from None


def cell_drive(settings, name):
    """The cell's ports, levels, bias and fixture from sign-off, its inputs and states from the library settings."""
    _corners, defaults, entries = read_signoff(settings)
    if name not in entries:
        raise OperatingError(f"{settings.signoff} has no [[cell]] {name}")
    entry = {**defaults, **entries[name]}
    if not isinstance(entry.get("ports"), str):
        raise OperatingError(f"{settings.signoff}: [[cell]] {name} states no ports")
    described = [item for item in settings.cells if item.get("name") == name]
    description = described[0] if described else {}

    complements = read_pairs(name, description.get("pairs", []))
    cell = Cell(
        name=name,
        ports=entry["ports"].split(),
        inputs=list(description.get("inputs", [])),
        outputs=list(description.get("outputs", [])),
        complements=complements,
        functions=dict(description.get("functions", {})),
        energy=[],
        levels=dict(entry.get("levels", {})),
        bias=dict(entry.get("bias", {})),
        fixture=entry.get("fixture", ""),
    )
    for pin in cell.inputs + cell.outputs:
        if pin not in cell.ports:
            raise OperatingError(f"{name}: pin {pin} is not among the ports {entry['ports']}")
    states = read_states(cell, description.get("states", []))
    for pin in cell.inputs + [pin for _named, full in states for pin in full]:
        levels = cell.levels.get(pin)
        if not isinstance(levels, list) or len(levels) != 2:
            raise OperatingError(f"{name}: {settings.signoff} states no low and high level for {pin}")
    return cell, states, list(entries), bool(described)


def read_states(cell, states):
    """Each stored state as the output values it names and the same with their complements."""
    if not isinstance(states, list) or not all(isinstance(state, dict) and state for state in states):
        raise OperatingError(f"{cell.name}: states must be a list of tables of output pin values, such as [{{ Q = 1 }}]")
    found = []
    for state in states:
        for pin, value in state.items():
            if pin not in cell.outputs:
                raise OperatingError(f"{cell.name}: the state {state} names {pin}, which is no output")
            if type(value) is not int or value not in (0, 1):
                raise OperatingError(f"{cell.name}: the state {state} sets {pin} to {value!r}, not 0 or 1")
        full = pin_values(cell, state)
        if any(full[pin] != value for pin, value in state.items()):
            raise OperatingError(f"{cell.name}: the state {state} sets a pin and its complement alike")
        if any(full == other for _named, other in found):
            raise OperatingError(f"{cell.name}: the state {state} is given twice")
        found.append((dict(state), full))
    return found


def points(cell, states):
    """Every legal input vector, times every stored state of a storing cell."""
    free = true_inputs(cell)
    found = []
    for combination in itertools.product((0, 1), repeat=len(free)):
        vector = dict(zip(free, combination))
        for named, full in states or [({}, {})]:
            parts = [f"{pin}{value}" for pin, value in vector.items()] + [f"{pin}{value}" for pin, value in named.items()]
            found.append(Point("_".join(parts) or "dc", pin_values(cell, vector), full))
    return found


def level(cell, pin, value, vdd):
    low, high = (evaluate(text, vdd) for text in cell.levels[pin])
    return high if value else low


def deck(cell, point, corner, models, netlists, pin_currents, hbts=()):
    vdd = corner.vdd
    currents = {current.pin: current.current for current in pin_currents}
    lines = [
        f"* {cell.name} operating point {point.name} at {corner.name}",
        *model_lines(corner, models),
        f".temp {corner.temp:g}",
        f".param vdd={vdd:g}",
        *(f".include {path}" for path in netlists),
        f"{INSTANCE.upper()} {' '.join(cell.ports)} {cell.name}",
    ]

    # supplies and bias
    for port in cell.ports:
        if port in currents or port in cell.inputs or port in cell.outputs:
            continue
        stated = cell.bias.get(port, SUPPLY_DEFAULTS.get(port))
        if stated is None:
            raise OperatingError(f"{cell.name}: port {port} is no pin, supply, stated bias or declared pin current")
        if stated == "open":
            continue
        lines.append(f"V{port} {port} 0 {evaluate(stated, vdd):.6g}")
    if cell.fixture.strip():
        lines.append(cell.fixture.strip())

    # inputs
    for pin in cell.inputs:
        if pin not in currents:
            lines.append(f"V{pin} {pin} 0 {level(cell, pin, point.inputs[pin], vdd):.6g}")

    # a source from ground to the pin drives its current into the cell
    for pin, current in currents.items():
        lines.append(f"I{pin} 0 {pin} {current * 1e-3:.6g}")

    if point.state:
        held = [f"v({pin})={level(cell, pin, value, vdd):.6g}" for pin, value in point.state.items()]
        held += [f"{THERMAL_NODE.format(path=spice_path(name))}=0" for name in hbts]
        lines.append(".nodeset " + " ".join(held))
    lines += [
        ".options savecurrents",
        ".control",
        "set num_threads=1",
        "op",
        f"write {point.name}.raw",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


class ExtractedReader(SchematicReader):
    """The schematic reader, passing over the extraction's parasitic capacitors and the resistors that tie floating nets."""

    def element(self, circuit, element, name, model, value, nets, parameters):
        if element in ("C", "R"):
            return True
        return super().element(circuit, element, name, model, value, nets, parameters)


def read_extracted(path, cell_name):
    try:
        return read_schematic(path, cell_name, ExtractedReader(), "extracted netlist")
    except CheckError as error:
        raise OperatingError(str(error)) from None


def schematic_names(extracted_path, schematic_path, cell_name):
    """Each extracted device's schematic name and whether a resistor's nodes run opposite, and each schematic device's kind."""
    netlist, circuit = read_extracted(extracted_path, cell_name)
    schematic_netlist, schematic_circuit = read_schematic(schematic_path, cell_name)

    matched, cross = compare(netlist, circuit, schematic_netlist, schematic_circuit)

    nets, unmatched_nets, ambiguous = {}, [], []
    device_pairs, extracted_only, schematic_only = [], [], []
    for circuit_pair in cross.each_circuit_pair():
        for pair in cross.each_net_pair(circuit_pair):
            first, second = pair.first(), pair.second()
            if first is not None and second is not None:
                nets[first.name] = second.name
            if pair.status() == db.NetlistCrossReference.MatchWithWarning and second is not None:
                ambiguous.append(second.name)
            elif pair.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
                unmatched_nets.append((second or first).name)
        for pair in cross.each_device_pair(circuit_pair):
            first, second = pair.first(), pair.second()
            if first is None:
                schematic_only.append(second.name)
            elif second is None:
                extracted_only.append(first.name)
            else:
                device_pairs.append((first, second))

    problems = []
    if extracted_only:
        problems.append("extracted devices with no schematic device: " + ", ".join(sorted(extracted_only)))
    if schematic_only:
        problems.append("schematic devices with no extracted device: " + ", ".join(sorted(schematic_only)))
    if problems:
        raise OperatingError(f"{extracted_path} cannot be named after {schematic_path}: " + "; ".join(problems))
    if not matched:
        raise OperatingError(f"{extracted_path} does not match {schematic_path}: the nets {', '.join(sorted(unmatched_nets))} differ")
    if ambiguous:
        raise OperatingError(
            f"{extracted_path}: the devices on the nets {', '.join(sorted(ambiguous))} are named by an arbitrary choice, "
            "so their currents could land on the wrong schematic device"
        )

    names = {}
    for extracted, schematic in device_pairs:
        swapped = False
        if extracted.device_class().name in devices.RESISTORS:
            ends = [nets.get(extracted.net_for_terminal(extracted.device_class().terminal_id(terminal)).name) for terminal in ("A", "B")]
            wanted = schematic.net_for_terminal(schematic.device_class().terminal_id("A")).name
            if wanted not in ends:
                raise OperatingError(f"{extracted_path}: {extracted.name} does not reach the net {wanted} of {schematic.name}")
            swapped = ends[0] != wanted
        names[extracted.name.upper()] = (schematic.name.upper(), swapped)
    kinds = {device.name.upper(): device.device_class().name for device in schematic_circuit.each_device()}
    return names, kinds


def renamed_netlist(text, cell_name, names, source):
    """The extracted netlist with its devices named and its resistors' nodes ordered as in the schematic."""
    lines = [f"* generated by char/operating.py from the extracted netlist {source}; do not edit"]
    inside = False
    renamed = set()
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell_name.lower():
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            name = words[0].upper()
            if name not in names:
                raise OperatingError(f"{source}: the instance {words[0]} of {cell_name} has no schematic name")
            match = INSTANCE_LINE.match(line)
            if match is None:
                raise OperatingError(f"{source}: the instance {words[0]} does not give its first two nodes on its own line")
            indent, _old, space, first, gap, second, rest = match.groups()
            schematic, swapped = names[name]
            if swapped:
                first, second = second, first
            line = f"{indent}{schematic}{space}{first}{gap}{second}{rest}"
            renamed.add(name)
        lines.append(line)
    missing = sorted(set(names) - renamed)
    if missing:
        raise OperatingError(f"{source}: the devices {', '.join(missing)} are not instances of the subcircuit {cell_name}")
    return "\n".join(lines) + "\n"


def read_calls(path, block_name):
    """The ports of a block's subcircuit and its cell instances, from the block schematic."""
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError:
        raise OperatingError(f"{path}: not a text file, so not a block schematic") from None
    ports, calls, inside = None, [], False
    for statement in spice_statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == block_name.lower():
            ports, inside = subcircuit_ports(words), True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            if not keyword.startswith("x") or len(words) < 3:
                raise OperatingError(f"{path}: {block_name} holds {words[0]}, which is no cell instance")
            if any("=" in word for word in words):
                raise OperatingError(f"{path}: {words[0]} of {block_name} has parameters, which a cell instance does not take")
            calls.append(Call(words[0], tuple(words[1:-1]), words[-1]))
    if ports is None:
        raise OperatingError(f"{path} has no subcircuit {block_name}")
    if not calls:
        raise OperatingError(f"{path}: {block_name} holds no cell instance")
    return ports, calls


def read_cell_ports(path, cell_name):
    """The port order of a cell in its renamed extracted netlist."""
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise OperatingError(f"{path}: not a text file, so not a netlist") from None
    for statement in spice_statements(text):
        words = statement.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell_name.lower():
            return subcircuit_ports(words)
    raise OperatingError(f"{path} has no subcircuit {cell_name}")


def top_instances(instances):
    return {instance.path.upper(): instance for instance in instances if "." not in instance.path}


def block_drive(settings, name, ports, instances, declaration):
    """The block's inputs, outputs and pairs from its [[block]] entry, each input at the levels of the cell pin that it drives."""
    described = [entry for entry in settings.blocks if entry.get("name") == name]
    if not described:
        raise OperatingError(f"{settings.path} has no [[block]] {name}")
    description = described[0]
    if "states" in description:
        raise OperatingError(
            f"{settings.path}: [[block]] {name} gives states, which a block cannot take yet; "
            "a storing cell's state would be set at its own outputs inside the block"
        )
    unknown = sorted(set(description) - set(BLOCK_KEYS))
    if unknown:
        raise OperatingError(f"{settings.path}: [[block]] {name} has unknown keys {', '.join(unknown)}")
    pins = {}
    for key in ("inputs", "outputs"):
        value = description.get(key, [])
        if not isinstance(value, list) or not all(isinstance(pin, str) for pin in value):
            raise OperatingError(f"{settings.path}: [[block]] {name}: {key} must be a list of pins")
        pins[key] = list(value)
        declared = sorted(declaration.ports.get(key, ()))
        if sorted(pin.upper() for pin in value) != declared:
            raise OperatingError(f"{name}: the {key} {', '.join(value) or 'none'} of {settings.path} differ from {', '.join(declared) or 'none'} of {declaration.path}")
    for pin in pins["inputs"] + pins["outputs"]:
        if pin not in ports:
            raise OperatingError(f"{name}: pin {pin} is not among the ports {' '.join(ports)} of the block schematic")
    complements = read_pairs(name, description.get("pairs", []))
    stray = sorted(set(complements) - set(pins["inputs"] + pins["outputs"]))
    if stray:
        raise OperatingError(f"{name}: the pairs of {settings.path} name {', '.join(stray)}, which is no input or output")

    # each input takes the levels of a cell pin that it drives
    stated = description.get("levels", {})
    if not isinstance(stated, dict):
        raise OperatingError(f"{settings.path}: [[block]] {name}: levels must be a table of CELL.PIN names")
    extra = sorted(set(stated) - set(pins["inputs"]))
    if extra:
        raise OperatingError(f"{name}: {settings.path} states levels for {', '.join(extra)}, which is no input")
    _corners, defaults, entries = read_signoff(settings)
    calls = top_instances(instances).values()
    levels = {}
    for pin in pins["inputs"]:
        reference = stated.get(pin)
        if reference is None:
            raise OperatingError(f"{name}: {settings.path} states no levels for {pin}")
        cell_name, _dot, cell_pin = reference.partition(".") if isinstance(reference, str) else ("", "", "")
        if not cell_name or not cell_pin:
            raise OperatingError(f"{name}: the levels of {pin} must name a cell pin as CELL.PIN, not {reference!r}")
        if cell_name not in entries:
            raise OperatingError(f"{name}: the levels of {pin} name {cell_name}, for which {settings.signoff} has no [[cell]]")
        pair = {**defaults, **entries[cell_name]}.get("levels", {}).get(cell_pin)
        if not isinstance(pair, list) or len(pair) != 2:
            raise OperatingError(f"{name}: {settings.signoff} states no low and high level for {cell_pin} of {cell_name}")
        driven = {(call.cell.upper(), port) for call in calls for port, net in call.pins.items() if net == pin.upper()}
        if (cell_name.upper(), cell_pin.upper()) not in driven:
            raise OperatingError(f"{name}: {pin} takes the levels of {reference}, but drives no pin {cell_pin} of a {cell_name}")
        levels[pin] = pair

    return Cell(
        name=name,
        ports=list(ports),
        inputs=pins["inputs"],
        outputs=pins["outputs"],
        complements=complements,
        functions={},
        energy=[],
        levels=levels,
        bias={},
        fixture="",
    )


def instance_nets(calls, instances, source):
    """Each cell instance's nets by the ports of its cell's schematic."""
    found = top_instances(instances)
    nets = []
    for call in calls:
        instance = found.get(call.name[1:].upper())
        if instance is None or instance.cell.upper() != call.cell.upper():
            raise OperatingError(f"{source}: {call.name} calls {call.cell}, which is no cell of the block; a device of the block's own has no extracted netlist")
        if len(instance.pins) != len(call.nets):
            raise OperatingError(f"{source}: {call.name} gives {len(call.nets)} nets to the {len(instance.pins)} ports of {call.cell}")
        nets.append(dict(zip(instance.pins, call.nets)))
    return nets


def block_netlist(name, ports, calls, nets, cell_ports, source):
    """The block's subcircuit with each instance's nets in the port order of its cell's renamed extracted netlist."""
    lines = [f"* generated by char/operating.py from the block schematic {source}; do not edit", " ".join([".subckt", name, *ports])]
    for call, by_port in zip(calls, nets):
        order = cell_ports[call.cell]
        if sorted(port.upper() for port in order) != sorted(by_port):
            raise OperatingError(
                f"the renamed extracted netlist of {call.cell} has the ports {' '.join(order)}, "
                f"and its schematic {' '.join(by_port)}"
            )
        lines.append(" ".join([call.name, *(by_port[port.upper()] for port in order), call.cell]))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def required_vectors(kinds):
    """The current vectors that deck (b) reads for each device of the cell."""
    names = []
    for name, kind in kinds.items():
        if kind == devices.HBT:
            names += [HBT_CURRENT.format(path=spice_path(name), terminal=terminal) for terminal in "cbe"]
        else:
            names += [RESISTOR_CURRENT.format(path=spice_path(name), end=end) for end in RESISTOR_ENDS.values()]
    return names


def check_run(point, stdout, stderr):
    """Refuses a run that did not converge or that printed a message other than a resolved convergence notice."""
    failed = None
    for line in (raw.strip() for raw in stderr.splitlines()):
        if STEPPING_FAILED.match(line):
            failed = failed or line
        elif STEPPING_DONE.match(line):
            failed = None
        elif NOT_CONVERGED.search(line):
            raise OperatingError(f"operating point {point} did not converge: {line}")
    for line in (raw.strip() for raw in stdout.splitlines()):
        if NOT_CONVERGED.search(line):
            raise OperatingError(f"operating point {point} did not converge: {line}")
    if failed:
        raise OperatingError(f"operating point {point} did not converge: {failed}")

    # the rppd model warns while Newton iterates the operating point, and the
    # deck does nothing else once the analysis has started
    messages = [line for line in stderr.splitlines() if not STEPPING_FAILED.match(line.strip())]
    solving = False
    for line in (raw.strip() for raw in stdout.splitlines()):
        if ANALYSIS_START.match(line):
            solving = True
        elif solving and ITERATE_WARNING.search(line):
            continue
        elif MESSAGE.search(line):
            messages.append(line)
    try:
        check_messages("\n".join(messages), f"operating point {point}")
    except NgspiceError as error:
        raise OperatingError(str(error)) from None


def check_raw(point, path, required):
    if not path.is_file():
        raise OperatingError(f"operating point {point} wrote no raw file {path}")
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        plot = raw.get_raw_property("Plotname")
        values = {name.lower(): np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in raw.get_trace_names()}
    except (SpiceReadException, KeyError, ValueError, IndexError, TypeError, UnicodeError, OSError) as error:
        raise OperatingError(f"operating point {point}: cannot read {path}: {error}") from None
    if plot != OPERATING_POINT:
        raise OperatingError(f"operating point {point}: {path} holds {plot!r}, not an operating point")
    short = sorted(name for name, wave in values.items() if wave.size != 1)
    if short:
        raise OperatingError(f"operating point {point}: {path} holds no single value of {', '.join(short[:3])}")
    bad = sorted(name for name, wave in values.items() if not np.isfinite(wave[0]))
    if bad:
        raise OperatingError(f"operating point {point}: {path} holds values that are not finite in {', '.join(bad[:3])}")
    missing = [name for name in required if name not in values]
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise OperatingError(f"operating point {point}: {path} lacks the device currents {', '.join(missing[:3])}{more}")
    return {name: float(wave[0]) for name, wave in values.items()}


def kept_state(cell, point, vdd, values):
    """Refuses a point whose outputs settled less than a quarter of their swing past the middle towards the state asked for."""
    for pin, value in point.state.items():
        low, high = (evaluate(text, vdd) for text in cell.levels[pin])
        partner = cell.complements.get(pin)
        # a pair is judged on half its difference, which the metastable point leaves at zero
        if partner in point.state:
            offset = (values[f"v({pin.lower()})"] - values[f"v({partner.lower()})"]) / 2
        else:
            offset = values[f"v({pin.lower()})"] - (low + high) / 2
        if (offset if value else -offset) < (high - low) / 4:
            settled = ", ".join(f"v({name.lower()}) = {values[f'v({name.lower()})']:.4g} V" for name in point.state)
            raise OperatingError(f"operating point {point.name} did not keep its state: {settled}")


def simulate(point, text, folder, models, required):
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{point}.raw"
    raw.unlink(missing_ok=True)
    path = folder / f"{point}.sp"
    path.write_text(text)
    shutil.copy(models.parent / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    log = folder / "ngspice.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise OperatingError(f"operating point {point}: ngspice exited with {run.returncode}; see {log}")
    check_run(point, run.stdout, run.stderr)
    return raw, check_raw(point, raw, required)


def run_points(jobs, models, required, workers):
    """Runs every point's deck and refuses them all when one fails."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, point.name, text, folder, models, required) for point, text, folder in jobs]
    failures = [future.exception() for future in futures if future.exception() is not None]
    if failures and not isinstance(failures[0], OperatingError):
        raise failures[0]
    if failures:
        others = f" (and {len(failures) - 1} more points failed)" if len(failures) > 1 else ""
        raise OperatingError(f"{failures[0]}{others}")
    return [future.result() for future in futures]


def keep(jobs, results, output):
    written = []
    for (point, _text, _folder), (raw, _values) in zip(jobs, results):
        path = output / f"{point.name}.raw"
        os.replace(raw, path)
        written.append(path)
    return written


def operate(cell_name, settings_path, rules, output, run_folder, workers, root):
    """Runs every operating point of the cell and leaves one raw file per point in output."""
    for stale in [*output.glob("*.raw"), output / f"{cell_name}.spice"]:
        stale.unlink(missing_ok=True)

    settings = read_settings(settings_path, root)
    corner = read_corner(Path(root, rules))
    cell, states, known, described = cell_drive(settings, cell_name)
    declaration = declarations.read(Path(root, rules, "cells", f"{cell_name}.toml"))
    if declaration.logic and not described:
        raise OperatingError(f"{cell_name} is declared with logic, but {settings_path} has no [[cell]] for it to give its inputs")
    if not declaration.logic and (cell.inputs or states):
        raise OperatingError(f"{cell_name} is declared with no logic, but {settings_path} gives it inputs or states")
    for current in declaration.pin_currents:
        if current.pin not in cell.ports:
            raise OperatingError(f"{declaration.path}: the pin current at {current.pin} names no port of {cell_name}")
    if declaration.schematic is None:
        raise OperatingError(f"{declaration.path} names no schematic")

    # the cell from its renamed extracted netlist, the fixture from theirs
    extracted, *fixtures = netlist_paths(settings, cell, root, known)
    names, kinds = schematic_names(extracted, declaration.schematic, cell_name)
    output.mkdir(parents=True, exist_ok=True)
    netlist = (output / f"{cell_name}.spice").resolve()
    source = os.path.relpath(extracted, root)
    netlist.write_text(renamed_netlist(extracted.read_text(), cell_name, names, source))
    required = required_vectors(kinds)
    hbts = [name for name, kind in kinds.items() if kind == devices.HBT]

    models = find_models()
    jobs = []
    for point in points(cell, states):
        text = deck(cell, point, corner, models, [netlist, *fixtures], declaration.pin_currents, hbts)
        jobs.append((point, text, Path(run_folder, point.name)))
    results = run_points(jobs, models, required, workers)
    for (point, _text, _folder), (_raw, values) in zip(jobs, results):
        kept_state(cell, point, corner.vdd, values)
    return keep(jobs, results, output)


def operate_block(block_name, settings_path, rules, output, run_folder, workers, root, operating=DEFAULT_OPERATING):
    """Runs every operating point of the block on its cells' renamed extracted netlists and leaves one raw file per point in output."""
    for stale in [*output.glob("*.raw"), output / f"{block_name}.spice"]:
        stale.unlink(missing_ok=True)

    settings = read_settings(settings_path, root)
    corner = read_corner(Path(root, rules))
    declaration = declarations.read(Path(root, rules, "blocks", f"{block_name}.toml"))
    if declaration.schematic is None:
        raise OperatingError(f"{declaration.path} names no schematic")
    schematic = declaration.schematic
    shown = os.path.relpath(schematic, root)
    if not schematic.is_file():
        raise OperatingError(f"the block schematic {schematic} does not exist; make {shown} writes it")
    ports, calls = read_calls(schematic, block_name)
    _netlist, circuit, instances = read_design(schematic, block_name)
    nets = instance_nets(calls, instances, shown)
    block = block_drive(settings, block_name, ports, instances, declaration)
    for current in declaration.pin_currents:
        if current.pin not in block.ports:
            raise OperatingError(f"{declaration.path}: the pin current at {current.pin} names no port of {block_name}")

    # each cell from the renamed extracted netlist of its own operating run
    netlists, cell_ports = {}, {}
    for call in calls:
        if call.cell in netlists:
            continue
        path = Path(root, operating, call.cell, f"{call.cell}.spice").resolve()
        if not path.is_file():
            raise OperatingError(f"{path} does not exist; make {os.path.relpath(path.parent / 'done', root)} writes it")
        netlists[call.cell] = path
        cell_ports[call.cell] = read_cell_ports(path, call.cell)
    text = block_netlist(block_name, ports, calls, nets, cell_ports, shown)
    output.mkdir(parents=True, exist_ok=True)
    netlist = (output / f"{block_name}.spice").resolve()
    netlist.write_text(text)
    kinds = {device.name.upper(): device.device_class().name for device in circuit.each_device()}
    required = required_vectors(kinds)

    models = find_models()
    jobs = []
    for point in points(block, []):
        text = deck(block, point, corner, models, [*netlists.values(), netlist], declaration.pin_currents)
        jobs.append((point, text, Path(run_folder, point.name)))
    return keep(jobs, run_points(jobs, models, required, workers), output)


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python -m char.operating",
        description="ngspice operating points for deck (b) of a cell's extracted netlist, or of a block on its cells' netlists",
    )
    target = parser.add_mutually_exclusive_group(required=True)
    target.add_argument("--cell", help="cell to simulate")
    target.add_argument("--block", help="block to simulate, from rules/blocks/BLOCK.toml and the block schematic that it names")
    parser.add_argument("--settings", default=DEFAULT_SETTINGS, help=f"library settings that give the inputs (default: {DEFAULT_SETTINGS})")
    parser.add_argument("--rules", type=Path, default=Path("rules"), help="rules folder with current.toml, cells/ and blocks/ (default: rules)")
    parser.add_argument("--output", type=Path, help="folder for NAME.spice and one POINT.raw per point (default: build/operating/NAME)")
    parser.add_argument("--run-folder", type=Path, help="folder for decks and logs (default: OUTPUT/runs)")
    parser.add_argument(
        "--operating",
        type=Path,
        help=f"with --block, the folder of the cells' operating runs, one CELL/CELL.spice each (default: {DEFAULT_OPERATING})",
    )
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time (default: the core count)")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    if options.operating is not None and options.block is None:
        parser.error("--operating is read only with --block")
    name = options.block or options.cell
    options.output = options.output or Path("build", "operating", name)
    options.run_folder = options.run_folder or options.output / "runs"
    return options


def main(argv=None):
    options = arguments(argv)
    start = time.monotonic()
    try:
        if options.block:
            operating = options.operating or DEFAULT_OPERATING
            written = operate_block(options.block, options.settings, options.rules, options.output, options.run_folder, options.workers, Path.cwd(), operating)
        else:
            written = operate(options.cell, options.settings, options.rules, options.output, options.run_folder, options.workers, Path.cwd())
    except (OperatingError, CharacterisationError, CheckError) as error:
        print(f"char.operating: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("char.operating: error: the run crashed and left no operating points", file=sys.stderr)
        return 2

    for path in written:
        print(f"wrote {path}")
    print(f"{len(written)} ngspice runs in {time.monotonic() - start:.1f} s on {options.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
