import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import traceback
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from char.ngspice import NgspiceError, check_messages

CORNER = "hbt_wcs"
TEMPERATURE = 125
NX = 1
EMITTER_AREA = 0.063  # um2 per Nx, emitter 0.07 x 0.90 um
REPORTED_VCE = 0.8
DEFAULT_OUTPUT = Path("rules/jck.toml")
DEFAULT_RUN_FOLDER = Path("build/jck")

# the study is budgeted two cores, one ngspice run on each
MAX_WORKERS = 2

# V_CE grid in V, halved down to the finest step wherever linear
# interpolation between neighbours would miss j_CK by more than the tolerance
VCE_FIRST = 0.30
VCE_LAST = 1.60
VCE_STEP = 0.05
VCE_FINEST_STEP = 0.0125
JCK_TOLERANCE = 0.05  # mA/um2

# A coarse base current sweep (A) finds the f_T peak and a fine one around it
# resolves it. The peak is the vertex of a parabola in ln I_C through the fine
# samples within PEAK_HALF_WIDTH of the largest f_T. A wider window pulls the
# vertex towards lower currents, since f_T falls faster above its peak.
COARSE_BASE_CURRENTS = np.geomspace(1e-6, 100e-6, 49)
FINE_SPAN = 4
FINE_POINTS = 41
PEAK_HALF_WIDTH = 0.05

# V_CE of the comparison and the relative difference in j_CK it accepts
COMPARE_VCE = 0.8
COMPARE_LIMIT = 0.10

KIT_NAME = "ihp-sg13g2"
MODEL_FOLDER = Path("libs.tech/ngspice/models")
CORNER_LIBRARY = "cornerHBT.lib"
MODEL_LIBRARY = "sg13g2_hbt_mod.lib"
DEVICE = "npn13G2"


class StudyError(Exception):
    """A run or table that cannot give j_CK, such as a missing tool, kit or model, a failed or garbled run, or a peak at the edge."""


@dataclass(frozen=True)
class Measure:
    """One way of taking f_T from a sweep point, with the ngspice lines that print it as ft."""

    name: str
    description: str
    lines: tuple


# i(vc) is the current into VC at the collector node, minus the collector
# current, so h21 = -i(vc) for the unit AC base current
MEASURES = {
    "h21": Measure(
        "h21",
        "f_T = |h21| x 20 GHz",
        (
            "ac lin 1 20e9 20e9",
            "let ft = real(mag(i(vc)) * frequency)",
        ),
    ),
    "inverse_h21": Measure(
        "inverse_h21",
        "f_T = f / Im(1/h21) at 5 GHz",
        (
            "ac lin 1 5e9 5e9",
            "let ft = real(frequency / imag(1 / (-i(vc))))",
        ),
    ),
    # the model's own operating-point quantities hold only the intrinsic
    # transistor, so this figure leaves out the series resistances
    "operating_point": Measure(
        "operating_point",
        "f_T = g_m / (2 pi (C_be + C_bex + C_bc + C_bcx + C_bep)) from the operating point",
        (
            "let ft = @q.xq.qnpn13g2[gm] / (2 * pi * (@q.xq.qnpn13g2[cbe] + @q.xq.qnpn13g2[cbex]"
            " + @q.xq.qnpn13g2[cbc] + @q.xq.qnpn13g2[cbcx] + @q.xq.qnpn13g2[cbep]))",
        ),
    ),
}

METHOD = (
    "f_T = |h21| x 20 GHz at a forced base current with self-heating, I_C at the vertex of a parabola"
    f" in ln I_C through the samples within {PEAK_HALF_WIDTH} in ln I_C of the largest f_T"
)


@dataclass(frozen=True)
class Kit:
    ngspice: str
    library: Path


@dataclass(frozen=True)
class Peak:
    current: float  # A
    value: float


@dataclass(frozen=True)
class Point:
    vce: float  # V
    ic_peak: float  # mA
    ft_peak: float  # GHz
    jck: float  # mA/um2


@dataclass(frozen=True)
class Table:
    corner: str
    temperature: float
    emitter_area: float
    method: str
    points: tuple


def find_kit():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StudyError("ngspice is not on the PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the kit cannot be found")
    folder = Path(root) / KIT_NAME / MODEL_FOLDER
    if not folder.is_dir():
        raise StudyError(f"PDK_ROOT={root} holds no {KIT_NAME} ngspice models ({folder} does not exist)")
    library = folder / CORNER_LIBRARY
    model = folder / MODEL_LIBRARY
    for path in (library, model):
        if not path.is_file():
            raise StudyError(f"kit model file {path} does not exist")
    if not re.search(rf"^\.lib\s+{CORNER}\s*$", library.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE):
        raise StudyError(f"{library} has no section {CORNER}")
    if not re.search(rf"^\.subckt\s+{DEVICE}\s", model.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE):
        raise StudyError(f"{model} does not define {DEVICE}")
    return Kit(ngspice, library)


def deck(kit, vce, base_currents, measure):
    currents = " ".join(f"{current:.6e}" for current in base_currents)
    lines = [
        f"* f_T of {DEVICE}, Nx = {NX}, against base current at V_CE = {vce} V ({measure.name})",
        f".lib {kit.library} {CORNER}",
        f".temp {TEMPERATURE}",
        # Without a start value on the self-heating node nearly every operating
        # point needs gmin stepping, and with 1 K only a few percent do.
        ".nodeset v(xq.t)=1",
        "",
        f"VC c 0 {vce}",
        "IB 0 b DC 1e-6 AC 1",
        f"XQ c b 0 0 {DEVICE} Nx={NX}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f"foreach ib {currents}",
        "  alter ib dc = $ib",
        "  op",
        "  let base = $ib",
        "  let collector = -i(vc)",
        "  print base",
        "  print collector",
        *(f"  {line}" for line in measure.lines),
        "  print ft",
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ngspice's own progress lines on standard output
CHATTER = re.compile(r"^(\s*|Note: .*|Circuit: .*|Doing analysis at TEMP = .*|Using (SPARSE|KLU) .*|No\. of Data Rows : \d+)$")
RESULT = re.compile(r"^(base|collector|ft) = (\S+)$")
QUANTITIES = ("base", "collector", "ft")

def parse_output(stdout, stderr, base_currents, source):
    """The (base, collector, f_T) samples of a run, in the order of base_currents."""
    try:
        check_messages(stderr, source)
    except NgspiceError as error:
        raise StudyError(str(error)) from None
    values = []
    for line in stdout.splitlines():
        if CHATTER.match(line):
            continue
        match = RESULT.match(line)
        if match is None:
            raise StudyError(f"{source}: unexpected ngspice output: {line.strip()}")
        expected = QUANTITIES[len(values) % len(QUANTITIES)]
        if match.group(1) != expected:
            raise StudyError(f"{source}: expected {expected}, found: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{source}: cannot read a number in: {line.strip()}") from None
        if not math.isfinite(value):
            raise StudyError(f"{source}: {line.strip()} is not a finite number")
        values.append(value)
    if len(values) != len(QUANTITIES) * len(base_currents):
        raise StudyError(f"{source}: ngspice gave {len(values) // len(QUANTITIES)} of {len(base_currents)} sweep points")

    samples = np.array(values).reshape(-1, len(QUANTITIES))
    for (base, collector, ft), asked in zip(samples, base_currents):
        if not math.isclose(base, asked, rel_tol=1e-5):
            raise StudyError(f"{source}: point at base current {base:.6e} A, but {asked:.6e} A was asked")
        if collector <= 0 or ft <= 0:
            raise StudyError(f"{source}: at base current {base:.6e} A the collector current {collector} A or f_T {ft} Hz is not positive")
    return samples


def simulate(kit, vce, base_currents, measure, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sweep.sp"
    path.write_text(deck(kit, vce, base_currents, measure))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([kit.ngspice, "-b", "-n", path.name], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{path}: ngspice exited with {result.returncode}; see {folder / 'sweep.log'}")
    return parse_output(result.stdout, result.stderr, base_currents, path)


def find_peak(currents, values, half_width=PEAK_HALF_WIDTH):
    """The peak of values against ln(current), from a parabola through the samples within half_width of the largest.

    The samples may come in any order. A peak whose fit window reaches past
    the sampled range fails, since the range must then be widened.
    """
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if currents.shape != values.shape or currents.ndim != 1:
        raise StudyError("currents and values differ in length")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(values)) and np.all(currents > 0)):
        raise StudyError("a sample is not finite or its current is not positive")
    order = np.argsort(currents, kind="stable")
    x = np.log(currents[order])
    y = values[order]
    if np.any(np.diff(x) <= 0):
        raise StudyError("two samples share one current")
    if len(x) < 5:
        raise StudyError(f"{len(x)} samples are too few for a peak")

    best = int(np.argmax(y))
    low, high = np.exp(x[0]), np.exp(x[-1])
    if x[best] - half_width < x[0] - 1e-12 or x[best] + half_width > x[-1] + 1e-12:
        raise StudyError(
            f"the largest value lies at {np.exp(x[best]):.4g}, too close to the edge of the swept range"
            f" {low:.4g} to {high:.4g} for a fit; widen the range"
        )
    offset = x - x[best]
    window = np.abs(offset) <= half_width + 1e-12
    if np.count_nonzero(window & (offset < 0)) < 2 or np.count_nonzero(window & (offset > 0)) < 2:
        raise StudyError(f"fewer than two samples on a side of the largest value at {np.exp(x[best]):.4g}; sweep finer")

    curvature, slope, top = np.polyfit(offset[window], y[window], 2)
    if curvature >= 0:
        raise StudyError(f"the samples around {np.exp(x[best]):.4g} do not bend down")
    vertex = -slope / (2 * curvature)
    if abs(vertex) > half_width:
        raise StudyError(f"the fitted peak lies outside the fitted samples around {np.exp(x[best]):.4g}")
    return Peak(float(np.exp(x[best] + vertex)), float(top - slope**2 / (4 * curvature)))


def peak_at(kit, vce, measure, folder):
    """I_C (A) and f_T (Hz) at the f_T peak for one V_CE."""
    coarse = simulate(kit, vce, COARSE_BASE_CURRENTS, measure, folder / "coarse")
    best = int(np.argmax(coarse[:, 2]))
    if best < FINE_SPAN or best > len(coarse) - 1 - FINE_SPAN:
        raise StudyError(
            f"at V_CE = {vce} V f_T peaks at base current {coarse[best, 0]:.3e} A, at the edge of the swept range"
            f" {COARSE_BASE_CURRENTS[0]:.1e} to {COARSE_BASE_CURRENTS[-1]:.1e} A; widen the range"
        )
    base_currents = np.geomspace(coarse[best - FINE_SPAN, 0], coarse[best + FINE_SPAN, 0], FINE_POINTS)
    fine = simulate(kit, vce, base_currents, measure, folder / "fine")
    try:
        return find_peak(fine[:, 1], fine[:, 2])
    except StudyError as error:
        raise StudyError(f"{folder / 'fine'}: at V_CE = {vce} V {error}") from None


def study_point(kit, vce, measure, run_folder):
    peak = peak_at(kit, vce, measure, run_folder / measure.name / f"vce_{vce:.4f}")
    ic_peak = peak.current * 1e3
    return Point(vce, ic_peak, peak.value / 1e9, ic_peak / (NX * EMITTER_AREA))


def base_grid():
    count = round((VCE_LAST - VCE_FIRST) / VCE_STEP)
    return [round(VCE_FIRST + index * VCE_STEP, 4) for index in range(count + 1)]


def refinements(points):
    """Midpoints of the intervals where linear interpolation of j_CK may be off by more than the tolerance.

    The error at an interval's midpoint is about |j''| h^2 / 8, with j''
    taken from the second divided differences at both its ends.
    """
    curvature = [0.0] * len(points)
    for index in range(1, len(points) - 1):
        left, middle, right = points[index - 1], points[index], points[index + 1]
        slope_left = (middle.jck - left.jck) / (middle.vce - left.vce)
        slope_right = (right.jck - middle.jck) / (right.vce - middle.vce)
        curvature[index] = abs(2 * (slope_right - slope_left) / (right.vce - left.vce))
    added = []
    for index in range(len(points) - 1):
        step = points[index + 1].vce - points[index].vce
        error = max(curvature[index], curvature[index + 1]) * step**2 / 8
        if error > JCK_TOLERANCE and step / 2 >= VCE_FINEST_STEP - 1e-9:
            added.append(round((points[index].vce + points[index + 1].vce) / 2, 4))
    return added


def run_points(kit, vces, measure, run_folder, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda vce: study_point(kit, vce, measure, run_folder), vces))


def study(kit, run_folder, workers):
    points = run_points(kit, base_grid(), MEASURES["h21"], run_folder, workers)
    while True:
        added = refinements(points)
        if not added:
            return points
        points = sorted(points + run_points(kit, added, MEASURES["h21"], run_folder, workers), key=lambda point: point.vce)


def compare(kit, run_folder, workers):
    """j_CK at COMPARE_VCE from each measure, the main one first."""
    names = ("h21", "inverse_h21", "operating_point")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        points = pool.map(lambda name: study_point(kit, COMPARE_VCE, MEASURES[name], run_folder / "compare"), names)
        return dict(zip(names, points))


def format_vce(vce):
    text = f"{vce:.4f}".rstrip("0")
    return text + "0" * max(0, 2 - len(text.split(".")[1]))


def format_table(points):
    lines = [
        f"# generated by char/jck.py from the kit's {DEVICE} model ({CORNER}, {TEMPERATURE} C, Nx = {NX}); do not edit",
        f'corner = "{CORNER}"',
        f"temperature = {TEMPERATURE}",
        f"{f'emitter_area = {EMITTER_AREA}':<30}# um2 per Nx",
        f'method = "{METHOD}"',
    ]
    for index, point in enumerate(points):
        fields = [
            (f"vce = {format_vce(point.vce)}", "V"),
            (f"ic_peak = {point.ic_peak:.3f}", "mA at the f_T peak"),
            (f"ft_peak = {point.ft_peak:.1f}", "GHz"),
            (f"jck = {point.jck:.2f}", "mA/um2"),
        ]
        lines.append("")
        lines.append("[[point]]")
        for text, unit in fields:
            lines.append(f"{text:<30}# {unit}" if index == 0 else text)
    return "\n".join(lines) + "\n"


TOP_KEYS = {"corner": str, "temperature": (int, float), "emitter_area": (int, float), "method": str, "point": list}
POINT_KEYS = ("vce", "ic_peak", "ft_peak", "jck")


def read_table(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"j_CK table {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not valid TOML: {error}") from None

    for key, kind in TOP_KEYS.items():
        if key not in data:
            raise StudyError(f"{path}: missing key {key}")
        if isinstance(data[key], bool) or not isinstance(data[key], kind):
            raise StudyError(f"{path}: {key} = {data[key]!r} has the wrong type")
    for key in data:
        if key not in TOP_KEYS:
            raise StudyError(f"{path}: unknown key {key}")
    area = data["emitter_area"]
    if area <= 0:
        raise StudyError(f"{path}: emitter_area = {area} is not positive")
    if not data["point"]:
        raise StudyError(f"{path}: no [[point]]")

    points = []
    for number, entry in enumerate(data["point"], start=1):
        if not isinstance(entry, dict):
            raise StudyError(f"{path}: point {number} is not a table")
        for key in POINT_KEYS:
            if key not in entry:
                raise StudyError(f"{path}: point {number} misses key {key}")
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise StudyError(f"{path}: point {number}: {key} = {value!r} is not a positive number")
        for key in entry:
            if key not in POINT_KEYS:
                raise StudyError(f"{path}: point {number} has unknown key {key}")
        point = Point(*(float(entry[key]) for key in POINT_KEYS))

        # jck is written from the unrounded current, ic_peak to 1 uA
        if abs(point.jck - point.ic_peak / area) > 0.005 + 0.0005 / area + 1e-9:
            raise StudyError(f"{path}: point {number}: jck = {point.jck} does not match ic_peak / emitter_area")
        if points and point.vce <= points[-1].vce:
            raise StudyError(f"{path}: point {number}: vce = {point.vce} does not rise above {points[-1].vce}")
        points.append(point)
    return Table(data["corner"], data["temperature"], area, data["method"], tuple(points))


def jck_at(table, vce):
    """j_CK in mA/um2 at vce, interpolated linearly between the table's points."""
    points = table.points
    if not points[0].vce <= vce <= points[-1].vce:
        raise StudyError(f"V_CE = {vce} V lies outside the j_CK table, {points[0].vce} to {points[-1].vce} V")
    vces = [point.vce for point in points]
    return float(np.interp(vce, vces, [point.jck for point in points]))


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m char.jck", description=f"j_CK of {DEVICE} from the f_T peak of the kit model")
    parser.add_argument("--output", type=Path, default=DEFAULT_OUTPUT, help=f"table to write (default: {DEFAULT_OUTPUT})")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help=f"ngspice runs at a time, 1 to {MAX_WORKERS} (default: {MAX_WORKERS})")
    parser.add_argument("--run-folder", type=Path, default=DEFAULT_RUN_FOLDER, help=f"folder for decks and logs (default: {DEFAULT_RUN_FOLDER})")
    parser.add_argument("--compare", action="store_true", help=f"compare j_CK from a second method at V_CE = {COMPARE_VCE} V instead of writing the table")
    options = parser.parse_args(argv)
    if not 1 <= options.workers <= MAX_WORKERS:
        parser.error(f"--workers must be from 1 to {MAX_WORKERS}")
    return options


def report_comparison(points):
    main_point = points["h21"]
    second = points["inverse_h21"]
    intrinsic = points["operating_point"]
    difference = second.jck / main_point.jck - 1
    print(f"j_CK at V_CE = {COMPARE_VCE} V")
    for name, point in points.items():
        print(f"  {MEASURES[name].description}: I_C = {point.ic_peak:.3f} mA, f_T = {point.ft_peak:.1f} GHz, jck = {point.jck:.2f} mA/um2")
    print(f"second method against the first: {difference:+.2%}, limit {COMPARE_LIMIT:.0%}")
    print(f"intrinsic operating point against the first (not judged): {intrinsic.jck / main_point.jck - 1:+.2%}")
    return abs(difference) <= COMPARE_LIMIT


def main(argv=None):
    options = arguments(argv)
    start = time.monotonic()
    try:
        kit = find_kit()
        if options.compare:
            agreed = report_comparison(compare(kit, options.run_folder, options.workers))
            print(f"{time.monotonic() - start:.1f} s on {options.workers} workers")
            if not agreed:
                print("char.jck: the two methods disagree by more than the limit", file=sys.stderr)
            return 0 if agreed else 1
        points = study(kit, options.run_folder, options.workers)
        text = format_table(points)
        options.output.parent.mkdir(parents=True, exist_ok=True)
        options.output.write_text(text)
        table = read_table(options.output)
    except StudyError as error:
        print(f"char.jck: error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        print("char.jck: error: the study crashed, so it gave no j_CK", file=sys.stderr)
        return 2

    print(f"{'vce':>6} {'ic_peak':>8} {'ft_peak':>8} {'jck':>6}")
    for point in table.points:
        print(f"{point.vce:6.4f} {point.ic_peak:8.3f} {point.ft_peak:8.1f} {point.jck:6.2f}")
    print(f"wrote {options.output}, {len(table.points)} points, in {time.monotonic() - start:.1f} s on {options.workers} workers")
    print(f"jck = {jck_at(table, REPORTED_VCE):.2f} mA/um2 at V_CE = {REPORTED_VCE} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
