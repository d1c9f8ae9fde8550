import math
from dataclasses import dataclass

from char import liberty
from char.liberty import LibertyError

PAIR_LIMIT = 0.10
UNITS = {"ff": 1e-15, "pf": 1e-12}


class PinError(Exception):
    pass


@dataclass
class Verdict:
    pins: tuple
    values: tuple
    mismatch: float
    limit: float

    @property
    def passed(self):
        return self.mismatch <= self.limit

    def __str__(self):
        (first, second), (first_value, second_value) = self.pins, self.values
        verdict = "within" if self.passed else "past"
        return (
            f"{first} {first_value * 1e15:.3f} fF and {second} {second_value * 1e15:.3f} fF differ by "
            f"{100 * self.mismatch:.2f} %, {verdict} {100 * self.limit:g} %"
        )


def load_unit(library):
    unit = library.complex.get("capacitive_load_unit")
    if unit is None:
        raise PinError(f"library {library.name} gives no capacitive_load_unit")
    garbled = PinError(f"library {library.name} gives the capacitive_load_unit ({', '.join(unit)}), not a number of ff or pf")
    try:
        scale, name = float(unit[0]), unit[1].strip().lower()
    except (IndexError, ValueError):
        raise garbled from None
    if name not in UNITS or not math.isfinite(scale) or scale <= 0:
        raise garbled
    return scale * UNITS[name]


def capacitances(text, cell, pins):
    """Capacitance in farads of each named pin of a cell, from a Liberty text."""
    try:
        library = liberty.read(text)
        group = library.one("cell", cell)
    except LibertyError as error:
        raise PinError(f"cannot read cell {cell}: {error}") from None
    unit = load_unit(library)

    values = {}
    for pin in pins:
        found = group.find("pin", pin)
        if len(found) != 1:
            raise PinError(f"cell {cell} holds {len(found)} pins {pin}, not one")
        text_value = found[0].attributes.get("capacitance")
        if text_value is None:
            raise PinError(f"pin {pin} of cell {cell} has no capacitance")
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise PinError(f"pin {pin} of cell {cell} gives the capacitance {text_value!r}, which is no positive number")
        values[pin] = value * unit
    return values


def judge_pair(values, first, second, limit=PAIR_LIMIT):
    """The larger capacitance of a pin pair over the smaller, less one, against the limit."""
    for pin in (first, second):
        if pin not in values:
            raise PinError(f"no capacitance of pin {pin} to judge")
        if not math.isfinite(values[pin]) or values[pin] <= 0:
            raise PinError(f"pin {pin} has the capacitance {values[pin]!r}, which is no positive number")
    low, high = sorted((values[first], values[second]))
    return Verdict((first, second), (values[first], values[second]), high / low - 1, limit)
