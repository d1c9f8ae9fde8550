import math
import os
from dataclasses import dataclass, field, replace
from functools import cached_property
from pathlib import Path

import klayout.db as db

from rift_check.errors import CheckError
from rift_check.rules import GRID_NM, read_toml

PORT_KINDS = ("inputs", "outputs", "power", "ground", "bias", "bias_outputs")
SYMMETRIES = ("mirror", "translation")
AXES = ("vertical", "horizontal")


@dataclass(frozen=True)
class Pair:
    """Two matched devices by schematic name and the symmetry that maps the first onto the second."""

    first: str
    second: str
    symmetry: str
    axis: str | None = None
    at: float | None = None

    @property
    def names(self):
        return (self.first, self.second)

    def __str__(self):
        return f"{self.first}/{self.second}"


@dataclass(frozen=True)
class PinCurrent:
    """An external current declared at a pin of a cell with no logic, in mA into the cell."""

    pin: str
    current: float
    driver: str


@dataclass(frozen=True)
class Declaration:
    path: Path
    schematic: Path | None
    ports: dict
    pairs: tuple
    unpaired: dict
    logic: bool = True
    pin_currents: tuple = ()
    cells: dict = field(default_factory=dict)
    block: bool = False

    @property
    def ground(self):
        return self.ports.get("ground", ())

    @property
    def bias(self):
        return self.ports.get("bias", ())

    @cached_property
    def _partners(self):
        found = {}
        for pair in self.pairs:
            found.setdefault(pair.first, []).append(pair.second)
            found.setdefault(pair.second, []).append(pair.first)
        return found

    def partners(self, name):
        return iter(self._partners.get(name, ()))


def _names(path, key, value):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise CheckError(f"{path}: {key} must be a list of names, not {value!r}")
    return tuple(item.upper() for item in value)


def _pair(path, index, entry):
    where = f"{path}: pair {index + 1}"
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is not a table")
    unknown = set(entry) - {"devices", "symmetry", "axis", "at"}
    if unknown:
        raise CheckError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    if "devices" not in entry:
        raise CheckError(f"{where} names no devices")
    names = _names(path, f"pair {index + 1} devices", entry["devices"])
    if len(names) != 2 or names[0] == names[1]:
        raise CheckError(f"{where} must name two different devices, not {entry['devices']!r}")

    symmetry = entry.get("symmetry")
    if symmetry not in SYMMETRIES:
        raise CheckError(f"{where}: symmetry must be one of {', '.join(SYMMETRIES)}, not {symmetry!r}")
    axis = entry.get("axis")
    at = entry.get("at")
    if symmetry == "mirror":
        if axis not in AXES:
            raise CheckError(f"{where}: a mirror needs axis = {' or '.join(AXES)}, not {axis!r}")
    elif axis is not None or at is not None:
        raise CheckError(f"{where}: a translation takes no axis and no at")
    if at is not None:
        if isinstance(at, bool) or not isinstance(at, (int, float)):
            raise CheckError(f"{where}: at = {at!r} is not a coordinate in um")
        twice = 2000 * at
        if abs(twice - round(twice)) > 1e-6 or round(twice) % GRID_NM:
            raise CheckError(f"{where}: an axis at {at} um does not map the {GRID_NM} nm grid onto itself")
        at = round(twice) / 2
    return Pair(names[0], names[1], symmetry, axis, at)


def read(path):
    """A cell's or block's declaration: its schematic, port nets, matched pairs and, for a block, the declarations of its cells."""
    path = Path(path)
    data = read_toml(path, "declaration")
    unknown = set(data) - {"schematic", "ports", "pair", "unpaired", "logic", "pin_current", "cells"}
    if unknown:
        raise CheckError(f"{path}: unknown keys {', '.join(sorted(unknown))}")

    schematic = data.get("schematic")
    if schematic is not None:
        if not isinstance(schematic, str) or not schematic:
            raise CheckError(f"{path}: schematic must be a path, not {schematic!r}")
        schematic = Path(os.path.normpath(path.parent / schematic))

    ports = data.get("ports", {})
    if not isinstance(ports, dict):
        raise CheckError(f"{path}: ports must be a table")
    unknown = set(ports) - set(PORT_KINDS)
    if unknown:
        raise CheckError(f"{path}: unknown port kinds {', '.join(sorted(unknown))}")
    ports = {kind: _names(path, f"ports.{kind}", value) for kind, value in ports.items()}

    entries = data.get("pair", [])
    if not isinstance(entries, list):
        raise CheckError(f"{path}: pair must be an array of tables ([[pair]])")
    pairs = tuple(_pair(path, index, entry) for index, entry in enumerate(entries))
    seen = {}
    for pair in pairs:
        for name in pair.names:
            if name in seen:
                raise CheckError(f"{path}: {name} is in pairs {seen[name]} and {pair}")
            seen[name] = str(pair)

    entries = data.get("unpaired", [])
    if not isinstance(entries, list):
        raise CheckError(f"{path}: unpaired must be an array of tables ([[unpaired]])")
    unpaired = {}
    for index, entry in enumerate(entries):
        where = f"{path}: unpaired {index + 1}"
        if not isinstance(entry, dict) or set(entry) != {"devices", "reason"}:
            raise CheckError(f"{where} must hold exactly devices and reason")
        reason = entry["reason"]
        if not isinstance(reason, str) or not reason.strip():
            raise CheckError(f"{where}: reason must be a sentence")
        for name in _names(path, f"unpaired {index + 1} devices", entry["devices"]):
            if name in seen or name in unpaired:
                raise CheckError(f"{where}: {name} is already declared")
            unpaired[name] = reason.strip()

    logic = data.get("logic", True)
    if not isinstance(logic, bool):
        raise CheckError(f"{path}: logic must be true or false, not {logic!r}")
    pin_currents = _pin_currents(path, data.get("pin_current", []))
    if pin_currents and logic:
        raise CheckError(f"{path}: pin currents are declared only for a cell with no logic (logic = false)")
    cells = _cells(path, data.get("cells", {}))
    return Declaration(path, schematic, ports, pairs, unpaired, logic, pin_currents, cells)


def _cells(path, table):
    """The cell declaration that every instance of each subcircuit takes, by upper-case subcircuit name."""
    if not isinstance(table, dict):
        raise CheckError(f"{path}: cells must be a table of subcircuit names and declaration paths")
    found = {}
    for name, value in table.items():
        if not isinstance(value, str) or not value:
            raise CheckError(f"{path}: cells.{name} must be the path of a cell declaration, not {value!r}")
        if name.upper() in found:
            raise CheckError(f"{path}: cells names {name} twice")
        found[name.upper()] = Path(os.path.normpath(path.parent / value))
    return found


def _prefixed(path, name):
    return f"{path}.{name}"


def instance_pair(pair, path, trans):
    """A cell's pair as it lies in a block: names under the instance path, axis carried by the instance's transformation.

    trans maps the cell's coordinates (nm) into the block's. A quarter turn
    makes a vertical axis horizontal and the other way round.
    """
    first, second = _prefixed(path, pair.first), _prefixed(path, pair.second)
    if pair.symmetry == "translation":
        return Pair(first, second, pair.symmetry)
    turned = round(trans.angle) % 180 == 90
    axis = pair.axis
    if turned:
        axis = "horizontal" if axis == "vertical" else "vertical"
    at = pair.at
    if at is not None:
        on_axis = db.DPoint(at, 0) if pair.axis == "vertical" else db.DPoint(0, at)
        placed = db.DCplxTrans(1.0, trans.angle, trans.is_mirror(), trans.disp.x, trans.disp.y) * on_axis
        at = round(2 * (placed.x if axis == "vertical" else placed.y)) / 2
    return Pair(first, second, pair.symmetry, axis, at)


def expand(block, instances, trans_of):
    """A block's declaration with the pairs, unpaired devices and grounds of every instance of a declared cell.

    instances are the schematic's subcircuit calls, and trans_of gives the
    layout transformation of one of them.
    """
    pairs = list(block.pairs)
    unpaired = dict(block.unpaired)
    grounds = list(block.ground)
    cells = {}
    for instance in instances:
        path = block.cells.get(instance.cell.upper())
        if path is None:
            continue
        if path not in cells:
            cell = read(path)
            if cell.cells:
                raise CheckError(f"{path}: a block's instance takes this declaration, which declares cells of its own")
            cells[path] = cell
        cell = cells[path]
        trans = trans_of(instance)
        pairs += [instance_pair(pair, instance.path, trans) for pair in cell.pairs]
        for name, reason in cell.unpaired.items():
            unpaired[_prefixed(instance.path, name)] = reason
        for port in cell.ground:
            net = instance.pins.get(port)
            if net is None:
                raise CheckError(f"{path}: ground {port} is no pin of the subcircuit {instance.cell}, called as {instance.path}")
            if net.upper() not in grounds:
                grounds.append(net.upper())
    ports = dict(block.ports)
    if grounds:
        ports["ground"] = tuple(grounds)
    return replace(block, ports=ports, pairs=tuple(pairs), unpaired=unpaired, block=True)


def _pin_currents(path, entries):
    if not isinstance(entries, list):
        raise CheckError(f"{path}: pin_current must be an array of tables ([[pin_current]])")
    found = {}
    for index, entry in enumerate(entries):
        where = f"{path}: pin_current {index + 1}"
        if not isinstance(entry, dict) or set(entry) != {"pin", "current", "driver"}:
            raise CheckError(f"{where} must hold exactly pin, current and driver")
        pin, current, driver = entry["pin"], entry["current"], entry["driver"]
        if not isinstance(pin, str) or not pin:
            raise CheckError(f"{where}: pin must be a name, not {pin!r}")
        if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
            raise CheckError(f"{where}: current = {current!r} is not a current in mA")
        if not isinstance(driver, str) or not driver.strip():
            raise CheckError(f"{where}: driver must state the driver model the current comes from")
        if pin.upper() in found:
            raise CheckError(f"{where}: pin {pin} is declared twice")
        found[pin.upper()] = PinCurrent(pin.upper(), float(current), driver.strip())
    return tuple(found.values())
