import argparse
import ast
import itertools
import operator
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from char import liberty
from char.measure import MeasureError, capacitance, delay, excess, leakage, read_point, read_waves, settled, switched, transition
from char.ngspice import NgspiceError, check_messages
from rift_check import declarations
from rift_check.errors import CheckError

KIT = "ihp-sg13g2"
MODEL_FOLDER = Path("libs.tech", "ngspice", "models")
SUPPLY_DEFAULTS = {"VCC": "vdd", "VDD": "vdd", "VEE": "0", "VSS": "0"}
DEFAULT_SETTINGS = "char/library.toml"
DEFAULT_RUN_FOLDER = Path("build", "char")
POINT_FILE = "point.txt"

STDOUT_MESSAGE = re.compile(r"^\s*(error|warning)\b", re.IGNORECASE)


class CharacterisationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    temp: float
    vdd: float


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    complements: dict
    functions: dict
    energy: list
    levels: dict
    bias: dict
    fixture: str
    area: float = 0.0
    logic: bool = True
    # declared pin currents of a cell with no logic, in mA into the cell
    currents: dict = field(default_factory=dict)
    power: list = field(default_factory=list)


@dataclass(frozen=True)
class Event:
    """One transient: a true input pin rises or falls, the other inputs held."""

    cell: str
    pin: str
    rising: bool
    side: tuple
    transition: float
    load: float

    @property
    def label(self):
        side = "".join(f"_{name}{value}" for name, value in self.side)
        edge = "rise" if self.rising else "fall"
        return f"{self.pin}_{edge}{side}_t{self.transition * 1e3:g}_c{self.load * 1e3:g}"


@dataclass
class Settings:
    library: str
    signoff: Path
    corners: list
    netlists: str
    declarations: str
    transitions: list
    loads: list
    delay_threshold: float
    slew_lower: float
    slew_upper: float
    settle: float
    window: float
    step: float
    options: str
    root: Path = Path(".")
    cells: list = field(default_factory=list)
    blocks: list = field(default_factory=list)
    path: Path = Path(".")


def evaluate(expression, vdd):
    """A level such as "vdd - 0.2", with vdd and numbers only."""
    operators = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise CharacterisationError(f"cannot read the level {expression!r}: only numbers, vdd, +, -, * and / are allowed")

    try:
        return walk(ast.parse(str(expression), mode="eval"))
    except SyntaxError:
        raise CharacterisationError(f"cannot read the level {expression!r}") from None


def function_value(expression, values):
    """A Liberty function of single-letter operators over pin values of 0 and 1."""
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    names = set(re.findall(r"[A-Za-z_][A-Za-z_0-9]*", text)) - {"not", "and", "or"}
    unknown = names - set(values)
    if unknown:
        raise CharacterisationError(f"the function {expression!r} names {', '.join(sorted(unknown))}, which is no input")
    return int(bool(eval(text, {"__builtins__": {}}, {name: bool(value) for name, value in values.items()})))


def read_settings(path, root):
    path = Path(root, path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacterisationError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None

    keys = ("library", "signoff", "corners", "netlists", "transitions", "loads", "delay_threshold", "slew_lower", "slew_upper", "simulation", "cell")
    optional = ("declarations", "block")
    missing = [key for key in keys if key not in data]
    unknown = [key for key in data if key not in keys + optional]
    if missing or unknown:
        raise CharacterisationError(f"{path}: missing keys {missing}, unknown keys {unknown}")

    # blocks are read here and driven by char/operating.py alone
    blocks = data.get("block", [])
    if not isinstance(blocks, list) or not all(isinstance(entry, dict) for entry in blocks):
        raise CharacterisationError(f"{path}: block must be an array of tables ([[block]])")
    names = [entry.get("name") for entry in blocks]
    twice = sorted({str(name) for name in names if names.count(name) > 1})
    if twice:
        raise CharacterisationError(f"{path}: [[block]] {', '.join(twice)} is given twice")
    simulation = data["simulation"]
    for key in ("settle_ns", "window_ns", "step_ps", "options"):
        if key not in simulation:
            raise CharacterisationError(f"{path}: [simulation] has no {key}")
    for key in ("transitions", "loads"):
        values = data[key]
        if not values or any(not isinstance(value, (int, float)) or value <= 0 for value in values) or values != sorted(set(values)):
            raise CharacterisationError(f"{path}: {key} must be positive numbers in rising order")
    if not 0 < data["slew_lower"] < data["delay_threshold"] < data["slew_upper"] < 100:
        raise CharacterisationError(f"{path}: the thresholds must rise from slew_lower through delay_threshold to slew_upper within 0 to 100")

    return Settings(
        library=data["library"],
        signoff=Path(root, data["signoff"]),
        corners=list(data["corners"]),
        netlists=data["netlists"],
        declarations=data.get("declarations", ""),
        transitions=[float(value) for value in data["transitions"]],
        loads=[float(value) for value in data["loads"]],
        delay_threshold=float(data["delay_threshold"]),
        slew_lower=float(data["slew_lower"]),
        slew_upper=float(data["slew_upper"]),
        settle=float(simulation["settle_ns"]) * 1e-9,
        window=float(simulation["window_ns"]) * 1e-9,
        step=float(simulation["step_ps"]) * 1e-12,
        options=simulation["options"],
        root=Path(root),
        cells=data["cell"],
        blocks=blocks,
        path=path,
    )


def read_configuration(path, root, seen=()):
    """A sign-off configuration with its included files added in, as signoff reads it."""
    path = Path(path)
    if path.resolve() in seen:
        raise CharacterisationError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacterisationError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None

    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(item, str) for item in includes):
        raise CharacterisationError(f"{path}: include must name files, not {includes!r}")
    for item in includes:
        included = read_configuration(Path(root, item), root, (*seen, path.resolve()))
        for key, value in included.items():
            if isinstance(value, list) and isinstance(data.get(key, []), list):
                data[key] = value + data.get(key, [])
            elif key in data:
                raise CharacterisationError(f"{path} and its include {item} both set {key}")
            else:
                data[key] = value
    return data


def read_signoff(settings):
    """Corners and cell views from the sign-off configuration, so that both simulate the same cell."""
    data = read_configuration(settings.signoff, settings.root)
    if data.get("kit") != KIT:
        raise CharacterisationError(f"{settings.signoff} names the kit {data.get('kit')!r}; the characteriser knows only {KIT}")

    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], entry["hbt"], entry["res"], entry["cap"], float(entry["temp"]), float(entry["vdd"]))
        except KeyError as error:
            raise CharacterisationError(f"{settings.signoff}: corner {entry.get('name')} has no {error.args[0]}") from None
    unknown = [name for name in settings.corners if name not in corners]
    if unknown:
        raise CharacterisationError(f"{settings.signoff} has no corner {', '.join(unknown)}")
    library_defaults = data.get("library", {})
    entries = {entry["name"]: entry for entry in data.get("cell", [])}
    return [corners[name] for name in settings.corners], library_defaults, entries


def cell_views(settings, defaults, entries, lef_folder):
    cells = []
    for description in settings.cells:
        name = description.get("name")
        if name not in entries:
            raise CharacterisationError(f"{settings.signoff} has no [[cell]] {name}")
        entry = {**defaults, **entries[name]}
        logic = description.get("logic", True)
        if not isinstance(logic, bool):
            raise CharacterisationError(f"{name}: logic must be true or false, not {logic!r}")
        cell = logic_view(settings, description, entry) if logic else no_logic_view(settings, description, entry)
        cell.area = lef_area(Path(lef_folder, f"{name}.lef"))
        cells.append(cell)
    return cells


def logic_view(settings, description, entry):
    name = description["name"]
    pairs = description.get("pairs", [])
    complements = {}
    for first, second in pairs:
        complements[first] = second
        complements[second] = first
    cell = Cell(
        name=name,
        ports=entry["ports"].split(),
        inputs=list(description["inputs"]),
        outputs=list(description["outputs"]),
        complements=complements,
        functions=dict(description["functions"]),
        energy=list(description.get("energy", description["outputs"])),
        levels=dict(entry.get("levels", {})),
        bias=dict(entry.get("bias", {})),
        fixture=entry.get("fixture", ""),
    )
    for pin in cell.inputs + cell.outputs:
        if pin not in cell.ports:
            raise CharacterisationError(f"{name}: pin {pin} is not among the ports {entry['ports']}")
        if pin not in cell.levels:
            raise CharacterisationError(f"{name}: {settings.signoff} states no levels for {pin}")
    for output in cell.outputs:
        if output not in cell.functions:
            raise CharacterisationError(f"{name}: output {output} has no function")
    return cell


def no_logic_view(settings, description, entry):
    """A cell with no logic, with the pin currents and power ports of its declaration."""
    name = description["name"]
    stray = [key for key in ("inputs", "pairs", "functions", "energy") if key in description]
    if stray:
        raise CharacterisationError(f"{name} has logic = false, so its entry in the settings takes no {', '.join(stray)}")
    cell = Cell(
        name=name,
        ports=entry["ports"].split(),
        inputs=[],
        outputs=list(description.get("outputs", [])),
        complements={},
        functions={},
        energy=[],
        levels=dict(entry.get("levels", {})),
        bias=dict(entry.get("bias", {})),
        fixture=entry.get("fixture", ""),
        logic=False,
    )

    if not settings.declarations:
        raise CharacterisationError(f"{name} has logic = false, but the settings name no declarations to give its pin currents and power ports")
    path = Path(settings.root, settings.declarations.format(cell=name))
    try:
        declaration = declarations.read(path)
    except CheckError as error:
        raise CharacterisationError(str(error)) from None
    if declaration.logic:
        raise CharacterisationError(f"{name} has logic = false in the settings, but {path} declares it with logic")
    cell.currents = {current.pin: current.current for current in declaration.pin_currents}
    cell.power = list(declaration.ports.get("power", []))
    if not cell.power:
        raise CharacterisationError(f"{path} declares no power port, so {name} has no supply current to give its leakage")
    for pin in [*cell.outputs, *cell.currents, *cell.power]:
        if pin not in cell.ports:
            raise CharacterisationError(f"{name}: pin {pin} is not among the ports {entry['ports']}")
    return cell


def lef_area(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharacterisationError(f"{path} does not exist, so the cell has no area") from None
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if match is None:
        raise CharacterisationError(f"{path} has no SIZE")
    return float(match.group(1)) * float(match.group(2))


def true_inputs(cell):
    """Inputs that are set freely: the first pin of each pair and every single pin."""
    pins = []
    for pin in cell.inputs:
        partner = cell.complements.get(pin)
        if partner is None or cell.inputs.index(partner) > cell.inputs.index(pin):
            pins.append(pin)
    return pins


def pin_values(cell, values):
    full = dict(values)
    for pin, value in values.items():
        partner = cell.complements.get(pin)
        if partner is not None:
            full[partner] = 1 - value
    return full


def arcs(cell):
    """Each (input, output, sense, side states) that the functions give, over all legal vectors."""
    free = true_inputs(cell)
    found = []
    for output in cell.outputs:
        named = set(re.findall(r"[A-Za-z_][A-Za-z_0-9]*", cell.functions[output]))
        for pin in (pin for pin in cell.inputs if pin in named):
            driver = pin if pin in free else cell.complements[pin]
            others = [name for name in free if name != driver]
            senses, sides = set(), []
            for combination in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, combination))
                low = function_value(cell.functions[output], pin_values(cell, {**side, driver: 0}))
                high = function_value(cell.functions[output], pin_values(cell, {**side, driver: 1}))
                if low == high:
                    continue
                follows = high == 1 if pin == driver else low == 1
                senses.add("positive_unate" if follows else "negative_unate")
                sides.append(tuple(sorted(side.items())))
            if senses:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append((pin, output, sense, driver, sides))
    return found


def events(cell, settings):
    wanted = set()
    for _pin, _output, _sense, driver, sides in arcs(cell):
        for side in sides:
            for rising in (True, False):
                for slew in settings.transitions:
                    for load in settings.loads:
                        wanted.add(Event(cell.name, driver, rising, side, slew, load))
    return sorted(wanted, key=lambda event: event.label)


def model_lines(corner, models):
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner.process}"),
        ("cornerMOShv.lib", f"mos_{corner.process}"),
        ("cornerRES.lib", f"res_{corner.res}"),
        ("cornerCAP.lib", f"cap_{corner.cap}"),
        ("cornerHBT.lib", f"hbt_{corner.hbt}"),
        ("cornerDIO.lib", f"dio_{corner.process}"),
    ]
    lines = []
    for name, section in sections:
        path = models / name
        if not path.is_file():
            raise CharacterisationError(f"the kit's model file {path} does not exist")
        lines.append(f".lib {path} {section}")
    return lines


def ramp(start_level, end_level, start, duration):
    return f"PWL(0 {start_level:.6g} {start:.6e} {start_level:.6g} {start + duration:.6e} {end_level:.6g} 1 {end_level:.6g})"


def fixture_cells(cell, names):
    return [name for name in names if re.search(rf"\b{re.escape(name)}\b", cell.fixture, re.IGNORECASE)]


def supplies(cell, vdd):
    """The level of each port that a voltage source holds: supplies and stated bias."""
    held = {}
    for port in cell.ports:
        if port in cell.inputs or port in cell.outputs or port in cell.currents:
            continue
        level = cell.bias.get(port, SUPPLY_DEFAULTS.get(port))
        if level is None:
            raise CharacterisationError(f"{cell.name}: port {port} is no pin, supply or stated bias")
        if level != "open":
            held[port] = evaluate(level, vdd)
    return held


def deck(cell, event, corner, settings, models, netlists):
    vdd = corner.vdd
    lower_share = settings.slew_lower / 100
    upper_share = settings.slew_upper / 100
    lines = [
        f"* {cell.name}, {event.label}, at {corner.name}",
        *model_lines(corner, models),
        f".temp {corner.temp:g}",
        f".param vdd={vdd:g}",
        *(f".include {path}" for path in netlists),
        f"XDUT {' '.join(cell.ports)} {cell.name}",
    ]

    held = supplies(cell, vdd)
    sources = list(held)
    lines += [f"V{port} {port} 0 {volts:.6g}" for port, volts in held.items()]
    lines.append(cell.fixture.strip())

    values = pin_values(cell, {**dict(event.side), event.pin: 0 if event.rising else 1})
    duration = event.transition * 1e-9 / (upper_share - lower_share)
    for pin in cell.inputs:
        low, high = (evaluate(level, vdd) for level in cell.levels[pin])
        start = high if values[pin] else low
        if pin == event.pin or pin == cell.complements.get(event.pin):
            end = low if values[pin] else high
            lines.append(f"V{pin} {pin} 0 {ramp(start, end, settings.settle, duration)}")
        else:
            lines.append(f"V{pin} {pin} 0 {start:.6g}")
        sources.append(pin)
    for pin in cell.outputs:
        lines.append(f"CLOAD_{pin} {pin} 0 {event.load * 1e-12:.6e}")

    vectors = [f"v({pin.lower()})" for pin in cell.inputs + cell.outputs]
    vectors += [f"i(v{source.lower()})" for source in sources]
    vectors += [f"v({source.lower()})" for source in sources if source not in cell.inputs]
    stop = settings.settle + duration + settings.window
    lines += [
        f".option {settings.options}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {settings.step:.6e} {stop:.6e} 0 {settings.step:.6e}",
        f"wrdata event.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), vectors, sources


def run_deck(text, folder, name, output, models):
    """Runs one deck in its own folder, failing on a bad exit or any message that ngspice prints."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(text)
    (folder / output).unlink(missing_ok=True)
    shutil.copy(models.parents[0] / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CharacterisationError(f"{path}: ngspice exited with {run.returncode}; see {folder / 'ngspice.log'}")
    try:
        check_messages(run.stderr + "\n" + "\n".join(line for line in run.stdout.splitlines() if STDOUT_MESSAGE.match(line)), path)
    except NgspiceError as error:
        raise CharacterisationError(str(error)) from None
    return path


def simulate(cell, event, corner, settings, models, netlists, folder):
    text, vectors, sources = deck(cell, event, corner, settings, models, netlists)
    path = run_deck(text, folder, "event.sp", "event.txt", models)
    try:
        waves = read_waves(folder / "event.txt", vectors)
        return measure(cell, event, corner, settings, waves, sources)
    except MeasureError as error:
        raise CharacterisationError(f"{path}: {error}") from None


def point_deck(cell, corner, settings, models, netlists):
    """A DC operating point of a cell with no logic, with its declared pin currents drawn."""
    vdd = corner.vdd
    held = supplies(cell, vdd)
    unheld = [port for port in cell.power if port not in held]
    if unheld:
        raise CharacterisationError(f"{cell.name}: no supply holds the power port {', '.join(unheld)}")
    lines = [
        f"* {cell.name}, operating point, at {corner.name}",
        *model_lines(corner, models),
        f".temp {corner.temp:g}",
        f".param vdd={vdd:g}",
        *(f".include {path}" for path in netlists),
        f"XDUT {' '.join(cell.ports)} {cell.name}",
        *(f"V{port} {port} 0 {volts:.6g}" for port, volts in held.items()),
        cell.fixture.strip(),
    ]

    # a source from ground to the pin drives its declared current into the cell
    lines += [f"I{pin} 0 {pin} {current * 1e-3:.6g}" for pin, current in cell.currents.items()]

    names = [f"i(v{port.lower()})" for port in held] + [f"v({pin.lower()})" for pin in cell.outputs]
    lines += [
        f".option {settings.options}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "op",
        f"print {' '.join(names)} > {POINT_FILE}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), names, held


def operating_point(cell, corner, settings, models, netlists, folder):
    text, names, held = point_deck(cell, corner, settings, models, netlists)
    path = run_deck(text, folder, "point.sp", POINT_FILE, models)
    try:
        values = read_point(folder / POINT_FILE, names)
    except MeasureError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    return standing(cell, corner, values, held)


def measure(cell, event, corner, settings, waves, sources):
    """Delays, transitions, energy, pin charges and leakage of one event."""
    vdd = corner.vdd
    times = waves["time"]
    values = pin_values(cell, {**dict(event.side), event.pin: 1 if event.rising else 0})
    duration = event.transition * 1e-9 / ((settings.slew_upper - settings.slew_lower) / 100)
    middle = settings.settle + duration / 2

    partner = cell.complements.get(event.pin)
    if partner is not None:
        input_difference = waves[f"v({event.pin.lower()})"] - waves[f"v({partner.lower()})"]
    else:
        low, high = (evaluate(level, vdd) for level in cell.levels[event.pin])
        input_difference = waves[f"v({event.pin.lower()})"] - (low + high) / 2

    result = {"delay": {}, "transition": {}, "charge": {}, "energy": None, "leakage": None}
    for output in cell.outputs:
        low, high = (evaluate(level, vdd) for level in cell.levels[output])
        stated = high - low
        wave = waves[f"v({output.lower()})"]
        start, end = settled(times, wave, stated, output)
        rising = function_value(cell.functions[output], values) == 1
        switched(start, end, stated, rising, output)

        partner = cell.complements.get(output)
        if partner is not None:
            output_difference = wave - waves[f"v({partner.lower()})"]
        else:
            output_difference = wave - (start + settings.delay_threshold / 100 * (end - start))
        result["delay"][output] = delay(times, input_difference, output_difference, event.rising, rising)
        result["transition"][output] = transition(times, wave, start, end, settings.slew_lower / 100, settings.slew_upper / 100)

    for pin in cell.inputs:
        if pin == event.pin or pin == cell.complements.get(event.pin):
            low, high = (evaluate(level, vdd) for level in cell.levels[pin])
            result["charge"][pin] = capacitance(times, waves[f"i(v{pin.lower()})"], middle, high - low)

    supplies = [source for source in sources if source not in cell.inputs]
    supply_power = sum(-waves[f"v({source.lower()})"] * waves[f"i(v{source.lower()})"] for source in supplies)
    input_power = sum(-waves[f"v({pin.lower()})"] * waves[f"i(v{pin.lower()})"] for pin in cell.inputs)
    result["energy"] = excess(times, supply_power, middle)
    result["leakage"] = leakage(supply_power + input_power)
    return result


@dataclass
class CellResult:
    view: Cell
    levels: dict
    timing: dict
    energy: dict
    capacitance: dict
    leakage: dict
    leakage_mean: float


def standing(cell, corner, values, held):
    """Leakage and output levels of a cell with no logic at its operating point."""
    drawn = {port: -values[f"i(v{port.lower()})"] for port in held}
    for port in cell.power:
        if drawn[port] <= 0:
            raise CharacterisationError(
                f"{cell.name} at {corner.name} draws {drawn[port] * 1e3:.4g} mA from {port}, "
                "and a cell with no logic must draw a positive supply current"
            )
    return CellResult(
        view=cell,
        levels={pin: values[f"v({pin.lower()})"] for pin in cell.outputs},
        timing={},
        energy={},
        capacitance={},
        leakage={},
        leakage_mean=sum(volts * drawn[port] for port, volts in held.items()),
    )


def state_name(cell, values):
    return "&".join(pin if values[pin] else f"!{pin}" for pin in cell.inputs)


def assemble(cell, corner, settings, results):
    """Liberty tables of one cell from its measured events."""
    vdd = corner.vdd
    shape = (len(settings.transitions), len(settings.loads))
    position = {(slew, load): (settings.transitions.index(slew), settings.loads.index(load)) for slew in settings.transitions for load in settings.loads}

    timing, energy = {}, {}
    for pin, output, sense, driver, sides in arcs(cell):
        tables = {kind: np.full(shape, -np.inf) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        energies = {True: np.zeros(shape), False: np.zeros(shape)}
        counts = {True: np.zeros(shape), False: np.zeros(shape)}
        for event, result in results.items():
            if event.pin != driver or event.side not in sides:
                continue
            before = pin_values(cell, {**dict(event.side), driver: 0 if event.rising else 1})
            after = pin_values(cell, {**dict(event.side), driver: 1 if event.rising else 0})
            rising = function_value(cell.functions[output], after) == 1
            if function_value(cell.functions[output], before) == rising:
                continue
            index = position[(event.transition, event.load)]
            edge = "rise" if rising else "fall"
            tables[f"cell_{edge}"][index] = max(tables[f"cell_{edge}"][index], result["delay"][output])
            tables[f"{edge}_transition"][index] = max(tables[f"{edge}_transition"][index], result["transition"][output])

            # each event charges the load of every output of the pair that rises
            pair = [output] + ([cell.complements[output]] if output in cell.complements else [])
            charged = sum(function_value(cell.functions[name], after) > function_value(cell.functions[name], before) for name in pair)
            switching = result["energy"] - charged * event.load * 1e-12 * vdd**2
            energies[rising][index] += switching
            counts[rising][index] += 1
        for kind, values in tables.items():
            if np.any(np.isinf(values)):
                raise CharacterisationError(f"{cell.name} at {corner.name}: arc {pin} to {output} has no measured {kind} at some grid point")
        timing.setdefault(output, []).append({"pin": pin, "sense": sense, **tables})
        # the mean over side states, from the arc of the pair's own true pin
        if output in cell.energy and pin == driver:
            energy.setdefault(output, []).append({"pin": pin, "rise": energies[True] / counts[True], "fall": energies[False] / counts[False]})

    charges = {}
    states = {}
    for event, result in results.items():
        for pin, value in result["charge"].items():
            charges.setdefault(pin, []).append(value)
        before = pin_values(cell, {**dict(event.side), event.pin: 0 if event.rising else 1})
        states.setdefault(state_name(cell, before), []).append(result["leakage"])
    missing = [pin for pin in cell.inputs if pin not in charges]
    if missing:
        raise CharacterisationError(f"{cell.name}: no event moved {', '.join(missing)}, so it has no capacitance")
    leakage_states = {state: float(np.mean(values)) for state, values in sorted(states.items())}

    levels = {pin: tuple(evaluate(level, vdd) for level in cell.levels[pin]) for pin in cell.inputs + cell.outputs}
    return CellResult(
        view=cell,
        levels=levels,
        timing=timing,
        energy=energy,
        capacitance={pin: float(np.mean(values)) for pin, values in charges.items()},
        leakage=leakage_states,
        leakage_mean=float(np.mean(list(leakage_states.values()))),
    )


def find_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterisationError("PDK_ROOT is not set, so the kit's models cannot be found")
    models = Path(root, KIT, MODEL_FOLDER)
    if not models.is_dir():
        raise CharacterisationError(f"PDK_ROOT={root} holds no {KIT} ngspice models ({models} does not exist)")
    if not (models.parent / ".spiceinit").is_file():
        raise CharacterisationError(f"the kit's ngspice setup {models.parent / '.spiceinit'} does not exist")
    if shutil.which("ngspice") is None:
        raise CharacterisationError("ngspice is not on the PATH")
    return models


def netlist_paths(settings, cell, root, known):
    paths = [Path(root, settings.netlists.format(cell=cell.name)).resolve()]
    paths += [Path(root, settings.netlists.format(cell=name)).resolve() for name in fixture_cells(cell, known) if name != cell.name]
    for path in paths:
        if not path.is_file():
            raise CharacterisationError(f"{path} does not exist; make extract writes it with signoff extract")
    return paths


def characterise(settings, root, run_folder, workers, lef_folder):
    models = find_models()
    corners, defaults, entries = read_signoff(settings)
    cells = cell_views(settings, defaults, entries, lef_folder)
    known = list(entries)

    jobs, points = [], []
    for corner in corners:
        for cell in cells:
            netlists = netlist_paths(settings, cell, root, known)
            if not cell.logic:
                points.append((corner, cell, netlists, Path(run_folder, corner.name, cell.name, "operating_point")))
                continue
            for event in events(cell, settings):
                folder = Path(run_folder, corner.name, cell.name, event.label)
                jobs.append((corner, cell, event, netlists, folder))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, cell, event, corner, settings, models, netlists, folder) for corner, cell, event, netlists, folder in jobs]
        standing_futures = [pool.submit(operating_point, cell, corner, settings, models, netlists, folder) for corner, cell, netlists, folder in points]
        outcomes = [future.result() for future in futures]
        standing_results = {(corner.name, cell.name): future.result() for (corner, cell, _netlists, _folder), future in zip(points, standing_futures)}

    libraries = {}
    for corner in corners:
        assembled = []
        for cell in cells:
            if not cell.logic:
                assembled.append(standing_results[(corner.name, cell.name)])
                continue
            results = {job[2]: outcome for job, outcome in zip(jobs, outcomes) if job[0] is corner and job[1] is cell}
            assembled.append(assemble(cell, corner, settings, results))
        libraries[corner.name] = liberty.write(settings.library, corner, settings, assembled)
    return libraries, len(jobs) + len(points)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m char.characterise", description="Liberty of the library's cells from ngspice runs on their extracted netlists")
    parser.add_argument("--settings", default=DEFAULT_SETTINGS, help=f"characterisation settings (default: {DEFAULT_SETTINGS})")
    parser.add_argument("--output", type=Path, default=Path("build", "lib"), help="folder for LIBRARY_CORNER.lib (default: build/lib)")
    parser.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the LEF files that give each cell's area (default: lef)")
    parser.add_argument("--run-folder", type=Path, default=DEFAULT_RUN_FOLDER, help=f"folder for decks and logs (default: {DEFAULT_RUN_FOLDER})")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time (default: the core count)")
    options = parser.parse_args(argv)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    return options


def main(argv=None):
    options = arguments(argv)
    start = time.monotonic()
    try:
        settings = read_settings(options.settings, Path.cwd())
        libraries, runs = characterise(settings, Path.cwd(), options.run_folder, options.workers, options.lef)
    except CharacterisationError as error:
        print(f"char.characterise: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("char.characterise: error: the characterisation crashed and wrote no Liberty", file=sys.stderr)
        return 2

    options.output.mkdir(parents=True, exist_ok=True)
    for corner, text in libraries.items():
        path = options.output / f"{settings.library}_{corner}.lib"
        path.write_text(text)
        print(f"wrote {path}")
    print(f"{runs} ngspice runs in {time.monotonic() - start:.1f} s on {options.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
