import argparse
import importlib
import re
import sys
import traceback
from pathlib import Path

from rift_check import declarations, devices, extract, mapping, symmetry, tap_ring
from rift_check.errors import CheckError
from rift_check.layermap import LayerMap
from rift_check.report import Report
from rift_check.rules import Rules

DECKS = {"a": "symmetry", "b": "current", "d": "tap_ring"}
PLANNED = {"c": "bias isolation"}

# klayout.db's note on a net joined by name whose pieces meet only above the top cell
JOINED_PIECES = re.compile(r"Must-connect subnets of (\S+) must be connected further up")


def parse_decks(text):
    letters = [letter.strip().lower() for letter in text.split(",") if letter.strip()]
    if not letters:
        raise CheckError("--deck names no deck")
    for letter in letters:
        if letter in PLANNED:
            raise CheckError(f"deck {letter} ({PLANNED[letter]}) is not built yet")
        if letter not in DECKS:
            raise CheckError(f"unknown deck {letter!r}; the decks are {', '.join(sorted(DECKS))}")
    # deck (b) needs scipy and spicelib, which are imported only when it runs
    return [importlib.import_module(f"rift_check.{DECKS[letter]}") for letter in sorted(set(letters))]


def declaration_path(options):
    """The declaration given, else the cell's or block's under the rules folder."""
    if options.declaration:
        return Path(options.declaration)
    for folder in ("cells", "blocks"):
        path = Path(options.rules) / folder / f"{options.cell}.toml"
        if path.is_file():
            return path
    return Path(options.rules) / "cells" / f"{options.cell}.toml"


def placement_finder(extraction, device_map, schematic_circuit):
    """The layout transformation of a schematic instance, from the placed cell that holds its devices."""
    placements = {}
    for placement in extraction.placements():
        placements.setdefault(placement.cell.upper(), []).append(placement)
    members = {}
    for device in schematic_circuit.each_device():
        parts = device.name.upper().split(".")
        for depth in range(1, len(parts)):
            members.setdefault(".".join(parts[:depth]), []).append(device.name.upper())

    def trans_of(instance):
        names = members.get(instance.path.upper(), [])
        if not names:
            raise CheckError(f"instance {instance.path} of {instance.cell} holds no device")
        outlines = [extraction.outline(device_map.device(name)) for name in names]
        for placement in placements.get(instance.cell.upper(), []):
            if all(placement.box.contains(box.p1) and placement.box.contains(box.p2) for box in outlines):
                return placement.trans
        raise CheckError(f"instance {instance.path} takes the declaration of {instance.cell}, but no placed cell {instance.cell} of the layout holds its devices")

    return trans_of


def arguments(argv):
    parser = argparse.ArgumentParser(prog="rift-check", description="layout checks for SiGe current-mode cells on IHP SG13G2")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", required=True, help="cell to check")
    parser.add_argument("--rules", default="rules", help="rules folder with template.toml, decks.toml and cells/ (default: rules)")
    parser.add_argument("--declaration", help="declaration of the cell (default: RULES/cells/CELL.toml)")
    parser.add_argument("--schematic", help="schematic netlist (default: the declaration's schematic)")
    parser.add_argument("--deck", default=",".join(sorted(DECKS)), help="decks to run, such as a,d (default: every built deck)")
    parser.add_argument("--op", nargs="+", action="extend", default=[], metavar="RAW", help="ngspice operating points of the cell for deck b, one raw file each")
    parser.add_argument("--report", help="folder for CELL.lyrdb, CELL.txt and CELL.json (default: build/rift-check/CELL)")
    parser.add_argument("--layer-map", help="KLayout layer properties of the kit (default: the kit's own under PDK_ROOT)")
    return parser.parse_args(argv)


def run(options):
    decks = parse_decks(options.deck)
    if options.op and "b" not in [deck.LETTER for deck in decks]:
        raise CheckError("--op is given, but only deck b reads operating points")
    rules = Rules(options.rules)

    # limits are read before any geometry work
    descriptions = {}
    for deck in decks:
        descriptions.update(deck.describe_rules(rules))
    declaration_file = declaration_path(options)
    declaration = declarations.read(declaration_file)
    schematic_path = Path(options.schematic) if options.schematic else declaration.schematic
    if schematic_path is None:
        raise CheckError(f"{declaration_file} names no schematic, and --schematic is not given")
    layer_map = LayerMap(options.layer_map)

    supplies = declaration.ports.get("power", ()) + declaration.ground
    extraction = extract.extract(options.gds, options.cell, layer_map, rules, supplies)
    if extraction.errors:
        raise CheckError(f"device recognition in {options.cell} failed: " + "; ".join(extraction.errors))
    schematic_netlist, schematic_circuit, instances = mapping.read_design(schematic_path, options.cell)
    device_map = mapping.DeviceMap(extraction, schematic_netlist, schematic_circuit)

    # the block's own ports, then each instance of a declared cell with the
    # cell's pairs, placed as the layout places it
    pins = {pin.name().upper() for pin in schematic_circuit.each_pin()}
    layout_nets = {net.name.upper() for net in extraction.circuit.each_net() if net.name}
    for kind, names in declaration.ports.items():
        for name in names:
            if name not in pins:
                raise CheckError(f"{declaration_file}: ports.{kind} names {name}, which is not a port of {schematic_path}")
            if name not in layout_nets:
                raise CheckError(f"{declaration_file}: ports.{kind} names {name}, which no label in {options.gds} names")
    if declaration.cells and not declaration.block:
        declaration = declarations.expand(declaration, instances, placement_finder(extraction, device_map, schematic_circuit))

    # every declared name must name something
    schematic_names = {device.name.upper() for device in schematic_circuit.each_device()}
    for pair in declaration.pairs:
        for name in pair.names:
            if name not in schematic_names:
                raise CheckError(f"{declaration_file}: pair {pair} names {name}, which {schematic_path} does not hold")
    for name in declaration.unpaired:
        if name not in schematic_names:
            raise CheckError(f"{declaration_file}: unpaired names {name}, which {schematic_path} does not hold")
    if tap_ring in decks and not declaration.ground:
        raise CheckError(f"{declaration_file}: deck d needs the ground net in ports.ground")

    report = Report(options.cell, str(options.gds), str(schematic_path), tuple(decks), extraction.layout.dbu)
    report.rules.update(descriptions)
    report.reported_rules = tuple(rule for deck in decks for rule in getattr(deck, "REPORTED", ()))
    for device in extraction.circuit.each_device():
        name = device_map.name(device)
        own = extraction.outline(device)
        box = symmetry.outline(device, rules, own)
        report.devices[name] = {
            "kind": device.device_class().name,
            "layout": mapping.describe(device, own),
            "outline_um": [round(value * extraction.layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top)],
        }
    for warning in extraction.warnings:
        joined = JOINED_PIECES.search(warning)
        if joined and joined.group(1).upper() in supplies:
            report.notes.append(f"{joined.group(1)} lies in pieces that meet only outside {options.cell}, and they are joined through their pins")
        else:
            report.notes.append(f"extraction: {warning}")
    if device_map.ambiguous:
        report.notes.append(
            "the comparison chose between equivalent nets at " + ", ".join(sorted(device_map.ambiguous))
            + ", so devices on them may carry an equivalent device's name; labelling these nets fixes the names"
        )
    if not device_map.matched:
        report.notes.append("the layout does not match its schematic everywhere; devices were named as far as the comparison went, and LVS belongs to signoff")

    for deck in decks:
        if deck.LETTER == "b":
            result = deck.check(extraction, device_map, declaration, rules, schematic_circuit, options.op)
            violations = result.violations
            report.counts["b"] = result.summary
            report.figures["b"] = result.figures
        else:
            violations = deck.check(extraction, device_map, declaration, rules)
        for violation in violations:
            report.add(violation)
    report.counts["a"] = f"{len(declaration.pairs)} declared pairs"
    report.counts["d"] = f"{sum(1 for _ in extraction.devices('npn13G2'))} HBTs"
    return report


def main(argv=None):
    options = arguments(argv)
    try:
        report = run(options)
    except CheckError as error:
        print(f"rift-check: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("rift-check: error: the check crashed, so nothing was judged", file=sys.stderr)
        return 2
    folder = Path(options.report) if options.report else Path("build") / "rift-check" / options.cell
    report.write(folder)
    sys.stdout.write(report.summary())
    return 0 if report.clean else 1


if __name__ == "__main__":
    sys.exit(main())
