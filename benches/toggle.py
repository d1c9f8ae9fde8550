import argparse
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import stress

SHARE = 0.9
LOW_FREQUENCY = 500e6
LOW_PERIODS = 2
LOW_STEP = 1e-12
BRACKET = (2e9, 200e9)
STEPS = 10
PERIODS = 8
SETTLING_PERIODS = 4
POINTS_PER_PERIOD = 100
MINIMUM_SAMPLES = 20
SETTLED_TOLERANCE = 0.005
EDGE_SHARE = 0.6
SUPPLY_SOURCE = "vcc"
TRANSIENT = "Transient Analysis"
UNWIRED_CORNER = "typ"
UNWIRED = "unwired"


class ToggleError(Exception):
    pass


FAILURES = (ToggleError, stress.StressError)


@dataclass
class Drive:
    inputs: tuple
    swing: float
    outputs: tuple
    edge: float
    instances: list


def read_drive(text):
    settings = {}
    for raw in text.splitlines():
        match = re.match(r"^\*\s*toggle:\s*(.*)$", raw.strip(), re.IGNORECASE)
        if not match:
            continue
        words = match.group(1).lower().split()
        key = words[0] if words else ""
        if key in settings:
            raise ToggleError(f"the drive file gives '{key}' twice")
        try:
            if key == "input" and len(words) == 4:
                settings[key] = ((words[1], words[2]), stress.parse_value(words[3]))
            elif key == "output" and len(words) >= 2:
                settings[key] = tuple(words[1:])
            elif key == "edge" and len(words) == 2:
                settings[key] = stress.parse_value(words[1])
            else:
                raise ToggleError(f"cannot read the drive file's line '{raw.strip()}'")
        except stress.StressError as error:
            raise ToggleError(f"cannot read the drive file's line '{raw.strip()}': {error}") from None
    for key, form in (("input", "NODE NODE SWING"), ("output", "NODE ..."), ("edge", "TIME")):
        if key not in settings:
            raise ToggleError(f"the drive file has no '* toggle: {key} {form}' line")
    (inputs, swing), outputs, edge = settings["input"], settings["output"], settings["edge"]
    if swing <= 0 or edge <= 0:
        raise ToggleError("the drive file's input swing and edge must be positive")

    try:
        lines = stress.spice_lines(text)
        instances = [stress.read_instance(line) for line in lines if line[0] in "xX"]
    except stress.StressError as error:
        raise ToggleError(f"cannot read the drive file: {error}") from None
    names = {line.split()[0].lower() for line in lines}
    if SUPPLY_SOURCE not in names:
        raise ToggleError(f"the drive file has no supply source {SUPPLY_SOURCE.upper()}")
    taken = names & {source_name(node) for node in inputs}
    if taken:
        raise ToggleError(f"the drive file holds {', '.join(sorted(taken)).upper()}, which the bench writes itself")
    return Drive(inputs, swing, outputs, edge, instances)


def source_name(node):
    return f"v{node}"


def ramp_time(frequency, edge):
    # a straight ramp spends 60 % of its time between 20 and 80 %; above the
    # frequency where two ramps fill a period the input becomes a triangle
    # that still reaches both levels
    return min(edge / EDGE_SHARE, 0.5 / frequency)


def time_text(time):
    return f"{time:.9e}"


def stop_time(frequency, periods):
    return 2 * periods * (0.5 / frequency)


def input_points(frequency, periods, edge, swing, start_high):
    half = 0.5 / frequency
    ramp = ramp_time(frequency, edge)
    triangle = ramp >= half
    levels = (0.0, -swing) if start_high else (-swing, 0.0)
    points = [(0.0, levels[0])]
    for index in range(2 * periods):
        start = index * half
        if index and not triangle:
            points.append((start, levels[index % 2]))
        points.append(((index + 1) * half if triangle else start + ramp, levels[(index + 1) % 2]))
    if not triangle:
        points.append((2 * periods * half, levels[0]))
    return points


def source_line(node, points):
    pairs = [f"{time_text(time)} {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "\n".join([f"{source_name(node).upper()} {node} {SUPPLY_SOURCE} PWL(", *[f"+ {row}" for row in rows], "+ )"])


def write_deck(folder, name, corner, header, netlist, drive_path, drive, frequency, periods, step):
    # the transient stops on a corner of the ramps, written alike, because a
    # corner that rounding puts a hair before the stop time leaves ngspice a
    # time step too small to take; the inputs run one period further
    sources = [
        source_line(node, input_points(frequency, periods + 1, drive.edge, drive.swing, index == 0))
        for index, node in enumerate(drive.inputs)
    ]
    saves = " ".join(stress.voltage(node) for node in (SUPPLY_SOURCE, *drive.inputs, *drive.outputs))
    deck = "\n".join(
        [
            f"* toggle bench at {corner}, {frequency / 1e9:.6g} GHz",
            f".include {header}",
            f".include {netlist}",
            f".include {drive_path}",
            *sources,
            ".control",
            "set num_threads=1",
            "set filetype=binary",
            f"save {saves}",
            f"tran {step:.6g} {time_text(stop_time(frequency, periods))} 0 {step:.6g}",
            f"write {name}.raw",
            "quit",
            ".endc",
            ".end",
            "",
        ]
    )
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path


def run_ngspice(folder, deck):
    stress.run_ngspice(folder, deck, results=(deck.with_suffix(".raw").name,), log=deck.stem)


def read_transient(path, drive, stop, vdd):
    names = ["time", stress.voltage(SUPPLY_SOURCE), *(stress.voltage(node) for node in drive.outputs)]
    waves = stress.read_raw(path, TRANSIENT, names)
    stress.check_supply(waves, vdd, path)
    times = waves["time"]
    if times[-1] < stop * (1 - 1e-6):
        raise ToggleError(f"the transient in {path} ends at {times[-1] * 1e12:.4g} ps, before its {stop * 1e12:.4g} ps")
    return times, {node: waves[stress.voltage(node)] for node in drive.outputs}


def settled_swing(times, wave, period, name):
    stop = times[-1]
    levels = np.interp([stop - period, stop - period / 2, stop], times, wave)
    first, second = abs(levels[1] - levels[0]), abs(levels[2] - levels[1])
    if second <= 0 or abs(first - second) > SETTLED_TOLERANCE * second:
        raise ToggleError(
            f"{name.upper()} has not settled at the low frequency: its last two half periods swing "
            f"{first:.5f} V and {second:.5f} V"
        )
    return float(second), float(min(levels)), float(max(levels))


def crossing(times, wave, level, rising, after):
    above = wave >= level
    changes = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (times[1:] > after))
    if changes.size == 0:
        return None
    index = int(changes[0])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return float(times[index] + share * (times[index + 1] - times[index]))


def transition(times, wave, low, high, rising, after):
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)
    start = crossing(times, wave, low + first * (high - low), rising, after)
    stop = None if start is None else crossing(times, wave, low + second * (high - low), rising, start)
    return None if stop is None else stop - start


def period_swing(times, wave, period, periods, settling, name):
    swings = []
    for index in range(settling, periods):
        inside = (times >= index * period) & (times <= (index + 1) * period)
        if np.count_nonzero(inside) < MINIMUM_SAMPLES:
            raise ToggleError(f"period {index + 1} of {name.upper()} holds fewer than {MINIMUM_SAMPLES} samples")
        swings.append(float(np.ptp(wave[inside])))
    if not swings:
        raise ToggleError(f"no period of {name.upper()} lies after the {settling} start-up periods")
    return min(swings)


def worst(swings, low_swings):
    ratios = {name: swings[name] / low_swings[name] for name in low_swings}
    name = min(ratios, key=ratios.get)
    return name, ratios[name]


def passes(swings, low_swings, share=SHARE):
    return worst(swings, low_swings)[1] >= share


def search(measure, low_swings, bracket=BRACKET, steps=STEPS, share=SHARE):
    lower, upper = bracket
    if not 0 < lower < upper or steps < 1:
        raise ToggleError(f"the bracket {lower:g} to {upper:g} Hz with {steps} steps is no search")
    records = []

    def trial(frequency):
        swings = measure(frequency)
        passed = passes(swings, low_swings, share)
        records.append((frequency, swings, passed))
        return passed

    # bracket ends
    for frequency, wanted in ((lower, True), (upper, False)):
        if trial(frequency) != wanted:
            name, ratio = worst(records[-1][1], low_swings)
            end = "lower" if wanted else "upper"
            verdict = "fails" if wanted else "passes"
            raise ToggleError(
                f"the search cannot decide: the {end} bracket {frequency / 1e9:g} GHz {verdict}, "
                f"with {name.upper()} at {100 * ratio:.1f} % of its low-frequency swing"
            )

    # geometric bisection
    for _ in range(steps):
        middle = math.sqrt(lower * upper)
        if trial(middle):
            lower = middle
        else:
            upper = middle
    return lower, records


def remove_wiring(text):
    """The netlist without the C elements of its subcircuits, and how many were removed."""
    kept = []
    removed = 0
    inside = False
    dropping = False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not dropping:
                kept.append(raw)
            continue
        if not line or line.startswith("*"):
            kept.append(raw)
            continue
        word = line.split()[0].lower()
        if word in (".include", ".inc", ".lib"):
            raise ToggleError(f"the netlist reads '{line}', whose capacitors a copy cannot remove")
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        dropping = inside and word.startswith("c")
        if dropping:
            removed += 1
        else:
            kept.append(raw)
    return "\n".join(kept) + "\n", removed


def subcircuit_elements(text):
    # the copy is read again line by line as ngspice joins them, so that
    # any continuation or element that the removal mishandled shows here
    elements = []
    inside = False
    for line in stress.spice_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elements.append((inside and word.startswith("c"), line))
    return elements


def unwired_netlist(text, source):
    copy, removed = remove_wiring(text)
    if removed == 0:
        raise ToggleError(f"{source} holds no wiring capacitor in its subcircuits, so an unwired run would repeat the wired one")
    try:
        before = subcircuit_elements(text)
        after = subcircuit_elements(copy)
        if stress.read_netlist(copy).keys() != stress.read_netlist(text).keys():
            raise ToggleError(f"the copy of {source} without wiring capacitors lost a subcircuit")
    except stress.StressError as error:
        raise ToggleError(f"the copy of {source} without wiring capacitors cannot be read: {error}") from None
    wanted = [element for element in before if not element[0]]
    if after != wanted or len(before) - len(after) != removed:
        raise ToggleError(f"the copy of {source} without wiring capacitors does not hold the same other lines")
    return copy


@dataclass
class Rate:
    low: dict
    rate: float
    records: list


def find_rate(simulate, prefix=""):
    # low-frequency swing and edges
    low = {}
    low_period = 1 / LOW_FREQUENCY
    times, waves = simulate(f"{prefix}low", LOW_FREQUENCY, LOW_PERIODS, LOW_STEP)
    after = times[-1] - low_period
    for name, wave in waves.items():
        swing, bottom, top = settled_swing(times, wave, low_period, name)
        edges = [transition(times, wave, bottom, top, rising, after) for rising in (True, False)]
        if None in edges:
            raise ToggleError(f"{name.upper()} lacks a full rising and falling edge in its last low-frequency period")
        low[name] = (swing, *edges)

    # search
    count = itertools.count(1)

    def measure(frequency):
        period = 1 / frequency
        times, waves = simulate(f"{prefix}step{next(count):02d}", frequency, PERIODS, period / POINTS_PER_PERIOD)
        return {name: period_swing(times, wave, period, PERIODS, SETTLING_PERIODS, name) for name, wave in waves.items()}

    low_swings = {name: values[0] for name, values in low.items()}
    rate, records = search(measure, low_swings)
    return Rate(low, rate, records)


def low_line(name, swing, rise, fall):
    return f"{name.upper()}: swing {swing:.5f} V at {LOW_FREQUENCY / 1e9:g} GHz, 20 to 80 % rise {rise * 1e12:.2f} ps, fall {fall * 1e12:.2f} ps"


def record_lines(result):
    lines = []
    for frequency, swings, passed in result.records:
        parts = [f"{name.upper()} {swings[name]:.5f} V ({100 * swings[name] / result.low[name][0]:.1f} %)" for name in swings]
        lines.append(f"{frequency / 1e9:.3f} GHz: {', '.join(parts)}, {'passes' if passed else 'fails'}")
    return lines


def report(wired, unwired=None):
    lines = []
    for name, (swing, rise, fall) in wired.low.items():
        lines += [low_line(name, swing, rise, fall), f"swing_low = {swing!r}"]
    lines += record_lines(wired)
    lines.append(f"rate = {wired.rate / 1e9!r}")
    if unwired is None:
        return lines

    # every value printed under a name joins that figure, so the unwired run
    # prints no swing_low of its own
    lines += [f"{UNWIRED}: {low_line(name, *values)}" for name, values in unwired.low.items()]
    lines += [f"{UNWIRED}: {line}" for line in record_lines(unwired)]
    lines += [f"rate_unwired = {unwired.rate / 1e9!r}", f"rate_kept = {wired.rate / unwired.rate!r}"]
    return lines


def run(arguments):
    header = Path(stress.environment("SIGNOFF_HEADER"))
    netlist = Path(stress.environment("SIGNOFF_NETLIST"))
    folder = Path(stress.environment("SIGNOFF_DIR"))
    corner = stress.environment("SIGNOFF_CORNER")
    vdd = stress.parse_value(stress.environment("SIGNOFF_VDD"))
    for path in (header, netlist, arguments.drive):
        if not path.is_file():
            raise ToggleError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)

    # drive and cells
    drive = read_drive(arguments.drive.read_text())
    text = netlist.read_text()
    subcircuits = stress.read_netlist(text)
    if not any(instance.model in subcircuits for instance in drive.instances):
        raise ToggleError(f"the drive file instantiates none of {', '.join(sorted(subcircuits))}")
    drive_path = arguments.drive.resolve()

    # copy without wiring capacitors, made before any run so that a
    # netlist with none fails at once
    unwired = None
    if corner == UNWIRED_CORNER:
        unwired = folder / f"{UNWIRED}.spice"
        unwired.write_text(unwired_netlist(text, netlist))

    def simulator(cells):
        def simulate(name, frequency, periods, step):
            deck = write_deck(folder, name, corner, header, cells, drive_path, drive, frequency, periods, step)
            run_ngspice(folder, deck)
            return read_transient(folder / f"{name}.raw", drive, stop_time(frequency, periods), vdd)

        return simulate

    wired = find_rate(simulator(netlist))
    if unwired is None:
        return report(wired)
    return report(wired, find_rate(simulator(unwired.resolve()), f"{UNWIRED}_"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="toggle.py")
    parser.add_argument("--drive", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments)
    except FAILURES as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
