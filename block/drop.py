"""VEE drop of a routed block from each bias cell to every tail source it feeds."""

import argparse
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db
import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

from block.supply import STRAP_STACK, Connectivity, SupplyError, centre_microns, placed_instances, read_block
from block.views import ViewError, block_arguments, read_definition, read_macros
from rift_check import current
from rift_check.errors import CheckError
from rift_check.extract import CUTS
from rift_check.rules import Rules

# the operating-point decks of deck (b) feed the cell under test from VVCC
SUPPLY_TRACE = "i(vvcc)"
LANDING_LAYER = "TopMetal1"


class DropError(Exception):
    pass


@dataclass
class Tail:
    bias: str
    instance: str
    drop: float
    landing: tuple


def read_settings(path):
    path = Path(path)
    if not path.is_file():
        raise DropError(f"{path}: no such rule file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DropError(f"{path}: not valid TOML ({error})") from None
    drop = data.get("drop")
    if not isinstance(drop, dict):
        raise DropError(f"{path}: no [drop] table")
    for key in ("net", "reference_temp", "largest_resistance", "temperature_coefficient"):
        if key not in drop:
            raise DropError(f"{path}: [drop] has no {key}")
    for layer, _infos in STRAP_STACK:
        value = drop["largest_resistance"].get(layer)
        if not isinstance(value, (int, float)) or value <= 0:
            raise DropError(f"{path}: [drop.largest_resistance] gives no positive {layer}")
    return drop


def supply_current(folder, cell):
    """Largest VCC current (mA) of a cell over its em operating points."""
    points = sorted(Path(folder, cell).glob("*.raw"))
    if not points:
        raise DropError(f"{Path(folder, cell)}: no operating point of {cell}; run make operating")
    largest = 0.0
    for path in points:
        try:
            raw = RawRead(str(path), verbose=False)
            names = [name.lower() for name in raw.get_trace_names()]
        except (SpiceReadException, OSError, ValueError, IndexError) as error:
            raise DropError(f"{path}: not a readable operating point ({error})") from None
        if not names:
            raise DropError(f"{path}: not a readable operating point (it holds no traces)")
        if SUPPLY_TRACE not in names:
            raise DropError(f"{path}: holds no {SUPPLY_TRACE}")
        trace = raw.get_trace(raw.get_trace_names()[names.index(SUPPLY_TRACE)])
        value = abs(float(np.real(trace.get_wave()[0]))) * 1000
        if not np.isfinite(value) or value <= 0:
            raise DropError(f"{path}: {SUPPLY_TRACE} is {value}")
        largest = max(largest, value)
    return largest


def declared_ports(rules_folder, master):
    path = Path(rules_folder, "cells", f"{master}.toml")
    if not path.is_file():
        raise DropError(f"{path}: no declaration of {master}")
    try:
        ports = tomllib.loads(path.read_text()).get("ports", {})
    except tomllib.TOMLDecodeError as error:
        raise DropError(f"{path}: not valid TOML ({error})") from None
    return set(ports.get("bias", ())), set(ports.get("bias_outputs", ()))


def bias_domains(definition, placed, rules_folder):
    """Each bias cell's instance with the tail cells that its output feeds."""
    inputs, outputs = {}, {}
    for component, _macro, _transform in placed:
        inputs[component.name], outputs[component.name] = declared_ports(rules_folder, component.master)
    domains = {}
    for name, members in definition.nets.items():
        sources = sorted(instance for instance, pin in members if pin in outputs.get(instance, ()))
        tails = sorted(instance for instance, pin in members if pin in inputs.get(instance, ()))
        if not sources and not tails:
            continue
        if len(sources) != 1:
            raise DropError(f"bias net {name} is driven by {len(sources)} bias cells ({', '.join(sources) or 'none'}), not one")
        if not tails:
            raise DropError(f"bias net {name} of {sources[0]} feeds no tail source")
        domains[sources[0]] = tails
    if not domains:
        raise DropError(f"{definition.path}: no net joins a bias output to a tail source")
    return domains


def drop_table(settings, table, temperature):
    """Deck (b)'s table with the largest resistances at the given temperature."""
    rise = temperature - settings["reference_temp"]
    resistance = dict(table.resistance)
    for layer, value in settings["largest_resistance"].items():
        coefficient = settings["temperature_coefficient"].get(layer, 0.0)
        resistance[layer] = value * (1 + coefficient * rise)
    return replace(table, resistance=resistance)


def em_corner(rules_folder):
    """Temperature of deck (b)'s em corner, whose operating points make drop use."""
    try:
        return current.read_table(Rules(rules_folder)).corner["temp"]
    except CheckError as error:
        raise DropError(str(error)) from None


def solve_drop(definition_path, gds_path, lef_paths, cell_current, temperature, rules_folder):
    """Drop (mV) to each tail, with cell_current(master) giving a cell's supply current in mA.

    The network is the block's own part of the supply: straps, TopVia2 and
    the landings. The current enters at the block's pins and leaves at each
    cell's landings, split evenly over them.
    """
    rules_folder = Path(rules_folder)
    settings = read_settings(rules_folder / "block.toml")
    try:
        table = drop_table(settings, current.read_table(Rules(rules_folder)), temperature)
        definition = read_definition(definition_path)
        macros = read_macros(lef_paths)
        layout = read_block(gds_path, definition.design)
        placed = placed_instances(layout, definition, macros)
    except (CheckError, ViewError, SupplyError) as error:
        raise DropError(str(error)) from None
    net_name = settings["net"]
    dbu = layout.dbu
    domains = bias_domains(definition, placed, rules_folder)

    # the supply net on the strap layers, from its block pins
    straps = Connectivity(layout, STRAP_STACK)
    circuit = straps.l2n.netlist().circuit_by_name(definition.design)
    pin_shapes = definition.pins.get(net_name)
    if not pin_shapes:
        raise DropError(f"{definition.path}: the block has no {net_name} pin")
    clusters = set()
    external = []
    for layer, box in pin_shapes:
        if layer not in straps.regions:
            raise DropError(f"{definition.path}: the {net_name} pin lies on {layer}, not on a strap layer")
        cluster = straps.net(layer, box)
        if cluster is None:
            raise DropError(f"{definition.path}: the {net_name} pin at {centre_microns(box, dbu)} um lies on no {layer} shape")
        clusters.add(cluster)
        external.append(current.Port(layer, [db.Polygon(box)], ("external",)))
    geometry = {name: db.Region() for name in current.CONDUCTORS + tuple(current.CUT_LAYERS)}
    for cluster in clusters:
        net = circuit.net_by_cluster_id(cluster)
        for layer, _infos in STRAP_STACK:
            geometry[layer] += straps.l2n.shapes_of_net(net, straps.regions[layer], True)
    for layer in geometry:
        geometry[layer].merge()

    # each landing draws its share of its cell's current
    ports, flows, landing_of = [], {}, {}
    currents = {}
    for component, macro, transform in placed:
        if component.master not in currents:
            currents[component.master] = cell_current(component.master)
        landings = [box for layer, box in macro.pins.get(net_name, ()) if layer == LANDING_LAYER]
        if not landings:
            raise DropError(f"{component.master} has no {net_name} landing on {LANDING_LAYER} in its LEF")
        for number, micron_box in enumerate(landings):
            box = transform * micron_box.to_itype(dbu)
            if straps.net(LANDING_LAYER, box) not in clusters:
                raise DropError(f"the {net_name} landing of {component.name} at {centre_microns(box, dbu)} um has no strap to a {net_name} pin")
            tag = ("device", component.name, f"landing {number}")
            ports.append(current.Port(LANDING_LAYER, [db.Polygon(box)], tag))
            flows[tag] = [currents[component.master] / len(landings)]
            landing_of[tag] = box

    where = f"{definition.design} {net_name}"
    try:
        nodes, elements = current.extract_network(geometry, ports + external, table, dbu, where)
        voltage, _first, _second, _conductance, entering = current.potentials(nodes, elements, flows, ["em"], table, where)
    except CheckError as error:
        raise DropError(str(error)) from None

    # potential of each landing, weighted by the area of its pieces
    sums = {}
    for index, (_layer, _box, tag, _port) in enumerate(nodes):
        if tag is not None and tag[0][0] == "device":
            total, area = sums.get(tag[0], (0.0, 0.0))
            sums[tag[0]] = (total + voltage[index, 0] * tag[1], area + tag[1])
    potential = {tag: total / area for tag, (total, area) in sums.items()}

    tails = []
    for bias, fed in domains.items():
        reference = [value for tag, value in potential.items() if tag[1] == bias]
        reference = sum(reference) / len(reference)
        for instance in fed:
            worst = max((tag for tag in potential if tag[1] == instance), key=lambda tag: abs(potential[tag] - reference))
            tails.append(Tail(bias, instance, abs(potential[worst] - reference), centre_microns(landing_of[worst], dbu)))
    summary = {
        "design": definition.design,
        "net": net_name,
        "current_ma": float(-entering[0]),
        "landings": len(landing_of),
        "cells": {master: round(value, 4) for master, value in currents.items()},
        "resistance": {layer: table.resistance[layer] for layer, _infos in STRAP_STACK},
        "highest_mv": float(max(potential.values())),
        "temperature": temperature,
    }
    return tails, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    block_arguments(parser)
    parser.add_argument("--operating", required=True, help="folder of deck (b)'s operating points at the em corner, one subfolder a cell")
    parser.add_argument("--rules", default="rules")
    arguments = parser.parse_args(argv)
    try:
        tails, summary = solve_drop(
            arguments.definition,
            arguments.gds,
            arguments.lef,
            lambda master: supply_current(arguments.operating, master),
            em_corner(arguments.rules),
            arguments.rules,
        )
    except DropError as error:
        print(f"drop: {error}", file=sys.stderr)
        return 1
    report(tails, summary, "the em corner")
    return 0


def report(tails, summary, point):
    print(f"{summary['design']}: {summary['current_ma']:.3f} mA of {summary['net']} through {summary['landings']} landings")
    for master, value in summary["cells"].items():
        print(f"  {master}: {value:.4f} mA at {point}")
    for layer, value in summary["resistance"].items():
        unit = "ohm per cut" if layer in CUTS else "ohm per square"
        print(f"  {layer}: {value:.4g} {unit} at {summary['temperature']:g} C")
    for tail in sorted(tails, key=lambda tail: -tail.drop):
        print(f"  {tail.bias} to {tail.instance}: {tail.drop:.4f} mV, landing at {tail.landing} um")
    worst = max(tails, key=lambda tail: tail.drop)
    print(f"largest = {worst.drop:.4f}")


if __name__ == "__main__":
    sys.exit(main())
