import math
from pathlib import Path

import numpy as np

# a side must settle to within this share of its swing over the last tenth
# of the window, or the window is too short for its figures
SETTLE_SHARE = 0.01
# an output that moves less than this share of the stated swing did not switch
SWITCH_SHARE = 0.5


class MeasureError(Exception):
    pass


def read_waves(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the waveform file is empty")

    header = [name.lower() for name in lines[0]]
    wanted = ["time", *(name.lower() for name in names)]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}, line {number}: {len(fields)} values for {len(header)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: cannot read a number in {' '.join(fields)}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} time points are too few for a measurement")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the waveforms hold a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in wanted}


def read_point(path, names):
    """Values of an operating point that ngspice printed as one "name = value" line each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no operating point")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or not name:
            raise MeasureError(f"{path}, line {number}: cannot read {line.strip()!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: cannot read a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {name} is not finite")
        if name.lower() in values:
            raise MeasureError(f"{path}, line {number}: {name} is given twice")
        values[name.lower()] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def crossing(times, values, level, rising, after=-math.inf):
    """First time after `after` at which values pass level in the given direction, linearly interpolated."""
    above = values >= level if rising else values <= level
    for index in range(1, len(times)):
        if times[index] <= after or not above[index] or above[index - 1]:
            continue
        start, end = values[index - 1], values[index]
        share = (level - start) / (end - start)
        return times[index - 1] + share * (times[index] - times[index - 1])
    direction = "rising" if rising else "falling"
    raise MeasureError(f"the signal never crosses {level:.6g} V {direction}")


def settled(times, values, swing, name):
    """The signal's first and last values, after checking that it has come to rest."""
    tail = times >= times[-1] - 0.1 * (times[-1] - times[0])
    spread = float(np.ptp(values[tail]))
    if spread > SETTLE_SHARE * swing:
        raise MeasureError(f"{name} still moves by {spread * 1e3:.3f} mV at the end of the window, over {SETTLE_SHARE:.0%} of its swing")
    return float(values[0]), float(values[-1])


def switched(start, end, stated_swing, rising, name):
    step = end - start
    if (step > 0) != rising or abs(step) < SWITCH_SHARE * stated_swing:
        direction = "rise" if rising else "fall"
        raise MeasureError(f"{name} was to {direction} by about {stated_swing * 1e3:.0f} mV, but moved from {start:.4f} V to {end:.4f} V")


def delay(times, input_difference, output_difference, input_rising, output_rising):
    """Time from the crossing of an input pair to the crossing of an output pair."""
    start = crossing(times, input_difference, 0.0, input_rising)
    return crossing(times, output_difference, 0.0, output_rising, after=start) - start


def transition(times, values, start, end, lower, upper):
    """Time between the lower and upper shares of a single-ended swing from start to end."""
    rising = end > start
    first = start + lower * (end - start)
    second = start + upper * (end - start)
    return crossing(times, values, second, rising) - crossing(times, values, first, rising)


def excess(times, values, middle):
    """Integral of values beyond their own resting levels, which change at middle."""
    before, after = float(values[0]), float(values[-1])
    baseline = np.where(times < middle, before, after)
    return float(np.trapezoid(values - baseline, times))


def capacitance(times, current, middle, swing):
    """Input capacitance as the charge that a pin takes beyond its steady current, over its swing."""
    return abs(excess(times, current, middle)) / swing


def leakage(power):
    """Steady power before the edge."""
    return float(power[0])
