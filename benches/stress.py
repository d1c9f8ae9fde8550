import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

HBT_MODEL = "npn13g2"
GROUND = ("0", "gnd")
HIGH_SUPPLY = 3.9
SUPPLY_SOURCE = "vcc"
BIAS_PORT = "vb"
JCK_TABLE = "rules/jck.toml"
JCK_KEYS = ("corner", "temperature", "emitter_area", "method")
POINT_KEYS = ("vce", "ic_peak", "ft_peak", "jck")
RANGE_CURRENT_SHARE = 0.01

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

# the kit's VBIC self-heating prints this once while an operating point
# iterates; gmin stepping then converges, and the raw files are checked on
# their own, so the notice is not a failure
KNOWN_NOTICES = (
    "the temperature limiting function received nan.",
    "please check your power dissipation and improve your heat sink rth!",
    "this message will be shown only once.",
)
SOA_WARNING = re.compile(r"has exceeded|v(ce|be|bc)_max", re.IGNORECASE)
# the rppd model (r3_cmc) warns above its default vmax of 9.9e9 V, which only
# a straying Newton iterate reaches, so these warnings pass inside an
# operating point and fail in the time steps
ITERATE_WARNING = re.compile(r"osdi\(debug\) \S+: warning: v\(i[12],c\) voltage is greater than specified by vmax", re.IGNORECASE)
STEPPING_FAILED = re.compile(r"^warning: (dynamic gmin|true gmin|source) stepping failed$", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^note: (dynamic gmin|true gmin|source) stepping completed$", re.IGNORECASE)
FAILURE = re.compile(
    r"error|warning|fail|abort|fatal|no convergence|iteration limit|too small|singular|"
    r"transient op|not found|cannot|can't|could not|unknown|nan\b",
    re.IGNORECASE,
)


class StressError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Hbt:
    path: str
    collector: str
    base: str
    emitter: str
    nx: int
    tail: bool = False

    @property
    def device(self):
        return "@q." + self.path.lower() + ".q" + HBT_MODEL

    def current(self, terminal):
        return f"i({self.device}[{terminal}])"


@dataclass
class JckTable:
    emitter_area: float
    vce: np.ndarray
    jck: np.ndarray


def parse_value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise StressError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation without a line before it: '{raw}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_instance(line):
    line = re.sub(r"\s*=\s*", "=", line.lower())
    tokens = line.split()
    params = {}
    while tokens and "=" in tokens[-1]:
        key, value = tokens.pop().split("=", 1)
        params[key] = value
    if len(tokens) < 3:
        raise StressError(f"subcircuit instance without nodes: '{line}'")
    return Instance(tokens[0], tokens[1:-1], tokens[-1], params)


def read_netlist(text):
    subcircuits = {}
    current = None
    for line in spice_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1]} begins inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if current is None:
                raise StressError("'.ends' without '.subckt'")
            subcircuits[current.name] = current
            current = None
        elif current is not None and words[0].startswith("x"):
            current.instances.append(read_instance(line))
    if current is not None:
        raise StressError(f"subcircuit {current.name} has no '.ends'")
    if not subcircuits:
        raise StressError("the netlist holds no subcircuit")
    return subcircuits


def read_drive(text):
    tran = None
    tails = []
    for raw in text.splitlines():
        match = re.match(r"^\*\s*stress:\s*(.*)$", raw.strip(), re.IGNORECASE)
        if not match:
            continue
        words = match.group(1).split()
        if words and words[0].lower() == "tran" and len(words) == 3:
            if tran is not None:
                raise StressError("the drive file gives the transient twice")
            tran = (parse_value(words[1]), parse_value(words[2]))
        elif words and words[0].lower() == "tail" and len(words) == 2:
            tails.append(words[1].lower())
        else:
            raise StressError(f"cannot read the drive file's line '{raw.strip()}'")
    if tran is None:
        raise StressError("the drive file has no '* stress: tran STEP STOP' line")
    if not 0 < tran[0] < tran[1]:
        raise StressError(f"the drive file's transient step {tran[0]} s and length {tran[1]} s do not fit")
    lines = spice_lines(text)
    if not any(line.split()[0].lower() == SUPPLY_SOURCE for line in lines):
        raise StressError(f"the drive file has no supply source {SUPPLY_SOURCE.upper()}")
    instances = [read_instance(line) for line in lines if line[0] in "xX"]
    return tran, tails, instances


def net_name(prefix, net):
    return net if not prefix else f"{prefix}.{net}"


def find_hbts(subcircuits, instances, prefix="", mapping=None):
    mapping = mapping or {}
    hbts = []
    for instance in instances:
        path = net_name(prefix, instance.name)
        nodes = [mapping.get(node, node if node in GROUND else net_name(prefix, node)) for node in instance.nodes]
        if instance.model == HBT_MODEL and prefix:
            if len(nodes) != 4:
                raise StressError(f"{path.upper()} has {len(nodes)} nodes, not the four of {HBT_MODEL}")
            nx = int(parse_value(instance.params.get("nx", "1")))
            hbts.append(Hbt(path, nodes[0], nodes[1], nodes[2], nx))
        elif instance.model in subcircuits:
            cell = subcircuits[instance.model]
            if len(nodes) != len(cell.ports):
                raise StressError(f"{path.upper()} has {len(nodes)} nodes for the {len(cell.ports)} ports of {cell.name}")
            inner = dict(zip(cell.ports, nodes))
            found = find_hbts(subcircuits, cell.instances, path, inner)
            if BIAS_PORT in cell.ports:
                for hbt in found:
                    if hbt.base == inner[BIAS_PORT] and hbt.path.count(".") == path.count(".") + 1:
                        hbt.tail = True
            hbts.extend(found)
    return hbts


def mark_tails(hbts, named):
    by_path = {hbt.path: hbt for hbt in hbts}
    for path in named:
        if path not in by_path:
            raise StressError(f"the drive file names the tail {path.upper()}, which is no HBT of the cells")
        by_path[path].tail = True


def read_jck(path):
    if not Path(path).is_file():
        raise StressError(f"the j_CK table {path} is missing")
    try:
        table = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise StressError(f"the j_CK table {path} cannot be read: {error}") from None
    missing = [key for key in JCK_KEYS if key not in table]
    if missing:
        raise StressError(f"the j_CK table {path} lacks {', '.join(missing)}")
    points = table.get("point")
    if not isinstance(points, list) or len(points) < 2:
        raise StressError(f"the j_CK table {path} needs at least two [[point]] tables")
    for number, point in enumerate(points):
        missing = [key for key in POINT_KEYS if not isinstance(point.get(key), (int, float))]
        if missing:
            raise StressError(f"point {number + 1} of the j_CK table {path} lacks a number for {', '.join(missing)}")
    area = table["emitter_area"]
    if not isinstance(area, (int, float)) or area <= 0:
        raise StressError(f"the j_CK table {path} gives no positive emitter_area")
    vce = np.array([float(point["vce"]) for point in points])
    jck = np.array([float(point["jck"]) for point in points])
    if np.any(np.diff(vce) <= 0):
        raise StressError(f"the j_CK table {path} is not sorted by rising vce")
    if np.any(jck <= 0):
        raise StressError(f"the j_CK table {path} has a j_CK that is not positive")
    return JckTable(float(area), vce, jck)


def largest(values, times):
    index = int(np.argmax(values))
    return float(values[index]), float(times[index])


def density(hbt, times, collector_current, vce, table):
    # per sample: I_C over the current at which f_T peaks at that V_CE
    ic = collector_current * 1e3
    area = hbt.nx * table.emitter_area
    nearest = np.clip(vce, table.vce[0], table.vce[-1])
    limit = area * np.interp(nearest, table.vce, table.jck)
    outside = ((vce < table.vce[0]) | (vce > table.vce[-1])) & (ic > RANGE_CURRENT_SHARE * limit)
    if np.any(outside):
        index = int(np.argmax(outside))
        raise StressError(
            f"{hbt.path.upper()} carries {ic[index]:.4g} mA at V_CE {vce[index]:.4g} V "
            f"({times[index] * 1e9:.4g} ns), outside the j_CK table's {table.vce[0]:g} to {table.vce[-1]:g} V"
        )
    return ic / limit


def check_stream(text):
    solving = False
    unresolved = None
    for raw in text.splitlines():
        line = raw.strip()
        lower = line.lower()
        if not line or lower in KNOWN_NOTICES:
            continue
        if SOA_WARNING.search(line):
            raise StressError(f"safe operating area exceeded: {line}")
        if lower.startswith("doing analysis"):
            solving = True
        elif lower.startswith("initial transient solution") or lower.startswith("no. of data rows"):
            solving = False
        elif ITERATE_WARNING.search(line):
            if not solving:
                raise StressError(f"ngspice reported outside an operating point: {line}")
        elif STEPPING_FAILED.match(line):
            unresolved = line
        elif STEPPING_DONE.match(line):
            unresolved = None
        elif lower == "note: starting dynamic gmin stepping" and unresolved:
            raise StressError(f"an operating point did not converge: {unresolved}")
        elif FAILURE.search(line):
            raise StressError(f"ngspice reported: {line}")
    if unresolved:
        raise StressError(f"an operating point did not converge: {unresolved}")


def check_log(stdout, stderr):
    # ngspice buffers its standard output, so the two streams are read apart
    # to keep the order of the lines within each
    check_stream(stderr)
    check_stream(stdout)


def read_raw(path, plot, names):
    if not Path(path).is_file():
        raise StressError(f"the result file {path} is missing")
    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        properties = raw.get_raw_property()
        if not isinstance(properties, dict):
            raise ValueError("no header")
        points = int(properties["No. Points"])
        found = raw.get_trace_names()
    except (SpiceReadException, KeyError, ValueError, IndexError, TypeError, UnicodeDecodeError) as error:
        message = str(error) or type(error).__name__
        if "not enough data" in message.lower():
            raise StressError(f"the result file {path} is truncated: {message}") from None
        raise StressError(f"the result file {path} is garbled: {message}") from None
    if properties.get("Plotname") != plot:
        raise StressError(f"the result file {path} holds '{properties.get('Plotname')}', not '{plot}'")
    lowered = {name.lower(): name for name in found}
    missing = [name for name in names if name not in lowered]
    if missing:
        raise StressError(f"the result file {path} lacks {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    waves = {}
    for name in names:
        wave = np.asarray(raw.get_trace(lowered[name]).get_wave(), dtype=float)
        if wave.ndim != 1 or len(wave) != points:
            raise StressError(f"the result file {path} is truncated: {name} has {wave.size} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise StressError(f"the result file {path} holds a value that is not finite in {name}")
        waves[name] = wave
    return waves


def voltage(node):
    return None if node in GROUND else f"v({node})"


def node_wave(waves, node, length):
    name = voltage(node)
    return np.zeros(length) if name is None else waves[name]


def vectors(hbts):
    names = [voltage(SUPPLY_SOURCE)]
    for hbt in hbts:
        for node in (hbt.collector, hbt.base, hbt.emitter):
            name = voltage(node)
            if name is not None and name not in names:
                names.append(name)
    for hbt in hbts:
        names.extend([hbt.current("ic"), hbt.current("ib")])
    return names


def write_deck(folder, header, netlist, drive, hbts, tran, corner):
    saves = [f"save {voltage(SUPPLY_SOURCE)}"]
    saves += [f"save {hbt.device}[ic] {hbt.device}[ib]" for hbt in hbts]
    nodes = [name for name in vectors(hbts) if name.startswith("v(")]
    saves += [f"save {' '.join(nodes[index:index + 8])}" for index in range(0, len(nodes), 8)]

    # warn=1 turns on ngspice's safe-operating-area check, which compares
    # every HBT with the model card's vce_max, vbe_max and vbc_max; the
    # supply is raised only after the transient, so no value needs restoring
    deck = "\n".join(
        [
            f"* stress bench at {corner}",
            f".include {header}",
            f".include {netlist}",
            f".include {drive}",
            ".option warn=1",
            ".control",
            "set num_threads=1",
            "set filetype=binary",
            *saves,
            "op",
            "write op_corner.raw",
            "destroy all",
            f"tran {tran[0]:.6g} {tran[1]:.6g}",
            "write tran.raw",
            "destroy all",
            f"alter {SUPPLY_SOURCE} dc={HIGH_SUPPLY}",
            "op",
            "write op_high.raw",
            "quit",
            ".endc",
            ".end",
            "",
        ]
    )
    path = folder / "stress.sp"
    path.write_text(deck)
    return path


def run_ngspice(folder, deck, results=("op_corner.raw", "tran.raw", "op_high.raw"), log="ngspice"):
    binary = shutil.which("ngspice")
    if binary is None:
        raise StressError("ngspice is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    spiceinit = Path(pdk_root or "", "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not pdk_root or not spiceinit.is_file():
        raise StressError(f"the kit's ngspice setup {spiceinit} is missing (PDK_ROOT {pdk_root})")
    shutil.copy(spiceinit, folder / ".spiceinit")
    for name in results:
        (folder / name).unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run([binary, "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"{log}.log").write_text(run.stdout)
    (folder / f"{log}.err").write_text(run.stderr)
    if run.returncode != 0:
        raise StressError(f"ngspice exited with {run.returncode}; see {folder / f'{log}.log'}")
    check_log(run.stdout, run.stderr)


def check_supply(waves, value, path):
    level = float(waves[voltage(SUPPLY_SOURCE)][0])
    if abs(level - value) > 1e-6:
        raise StressError(f"the result file {path} holds VCC {level:g} V, not {value:g} V")


def measure(hbts, times, waves, table):
    length = len(times)
    results = []
    for hbt in hbts:
        collector = node_wave(waves, hbt.collector, length)
        base = node_wave(waves, hbt.base, length)
        emitter = node_wave(waves, hbt.emitter, length)
        ic = waves[hbt.current("ic")]
        vce = collector - emitter
        ratio = density(hbt, times, ic, vce, table)
        at = int(np.argmax(ratio))
        results.append(
            {
                "hbt": hbt,
                "vce": largest(vce, times),
                "vbc": largest(base - collector, times),
                "density": (float(ratio[at]), float(times[at]), float(ic[at]), float(vce[at])),
            }
        )
    return results


def tail_loss(hbt, corner_point, high_point):
    name = hbt.current("ic")
    low = float(corner_point[name][0])
    high = float(high_point[name][0])
    if high <= 0:
        raise StressError(f"the tail {hbt.path.upper()} carries no collector current at VCC {HIGH_SUPPLY} V")
    return 100 * (high - low) / high, low, high


def figure(name, value):
    return f"{name} = {float(value)!r}"


def report(results, tails, vdd):
    lines = []
    for result in results:
        name = result["hbt"].path.upper()
        value, time = result["vce"]
        lines += [f"{name}: largest V_CE {value:.4f} V at {time * 1e9:.3f} ns", figure("vce", value)]
    for result in results:
        name = result["hbt"].path.upper()
        value, time, ic, vce = result["density"]
        lines += [
            f"{name}: largest I_C over its j_CK current {value:.4f} at {time * 1e9:.3f} ns "
            f"(I_C {ic * 1e3:.4f} mA, V_CE {vce:.4f} V, Nx {result['hbt'].nx})",
            figure("density", value),
        ]
    for result in results:
        name = result["hbt"].path.upper()
        value, time = result["vbc"]
        lines += [f"{name}: largest V_BC {value:.4f} V at {time * 1e9:.3f} ns", figure("vbc_forward", value)]
    for hbt, (loss, low, high) in tails:
        lines += [
            f"{hbt.path.upper()}: tail current {low * 1e3:.5f} mA at VCC {vdd:g} V, {high * 1e3:.5f} mA at {HIGH_SUPPLY:g} V",
            figure("tail_loss", loss),
        ]
    return lines


def operating_point(hbts, point):
    lines = ["net v"]
    for name in sorted(name for name in point if name.startswith("v(")):
        lines.append(f"{name[2:-1].upper()} {float(point[name][0]):.5f}")
    lines += ["", "hbt vbe_v vce_v vbc_v ic_ma ib_ma"]
    for hbt in hbts:
        collector, base, emitter = (float(node_wave(point, node, 1)[0]) for node in (hbt.collector, hbt.base, hbt.emitter))
        ic = float(point[hbt.current("ic")][0]) * 1e3
        ib = float(point[hbt.current("ib")][0]) * 1e3
        lines.append(
            f"{hbt.path.upper()} {base - emitter:.5f} {collector - emitter:.5f} {base - collector:.5f} {ic:.5f} {ib:.6f}"
        )
    return "\n".join(lines) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise StressError(f"{name} is not set; run the bench through signoff")
    return value


def run(arguments):
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = parse_value(environment("SIGNOFF_VDD"))
    for path in (header, netlist, arguments.drive):
        if not path.is_file():
            raise StressError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    # cells, drive and HBTs
    subcircuits = read_netlist(netlist.read_text())
    tran, named_tails, instances = read_drive(arguments.drive.read_text())
    cells = [instance for instance in instances if instance.model in subcircuits]
    if not cells:
        raise StressError(f"the drive file instantiates none of {', '.join(sorted(subcircuits))}")
    hbts = sorted(find_hbts(subcircuits, cells), key=lambda hbt: hbt.path)
    if not hbts:
        raise StressError("the instantiated cells hold no npn13G2")
    mark_tails(hbts, named_tails)
    table = read_jck(arguments.jck)

    # simulation
    deck = write_deck(folder, header, netlist, arguments.drive.resolve(), hbts, tran, corner)
    run_ngspice(folder, deck)
    names = vectors(hbts)
    corner_point = read_raw(folder / "op_corner.raw", "Operating Point", names)
    check_supply(corner_point, vdd, folder / "op_corner.raw")
    high_point = read_raw(folder / "op_high.raw", "Operating Point", names)
    check_supply(high_point, HIGH_SUPPLY, folder / "op_high.raw")
    transient = read_raw(folder / "tran.raw", "Transient Analysis", names + ["time"])
    times = transient["time"]
    if times[-1] < tran[1] * (1 - 1e-9):
        raise StressError(f"the transient ends at {times[-1] * 1e9:.4g} ns, before its {tran[1] * 1e9:.4g} ns")

    # figures
    results = measure(hbts, times, transient, table)
    tails = [(hbt, tail_loss(hbt, corner_point, high_point)) for hbt in hbts if hbt.tail]
    if not tails:
        raise StressError("no tail source found on a VB port or named in the drive file")
    (folder / "operating_point.txt").write_text(operating_point(hbts, corner_point))
    return report(results, tails, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stress.py")
    parser.add_argument("--drive", type=Path, required=True)
    parser.add_argument("--jck", type=Path, default=Path(JCK_TABLE))
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
