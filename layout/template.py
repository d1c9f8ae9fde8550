import math
import tomllib
from pathlib import Path

from layout import kit

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "rules" / "template.toml"

LENGTHS = (
    "cell.height",
    "cell.width_pitch",
    "cell.grid",
    "rail.vee.y_bottom",
    "rail.vee.y_top",
    "rail.vcc.y_bottom",
    "rail.vcc.y_top",
    "strap.pad_width",
    "strap.max_spacing",
    "bias_rail.y_bottom",
    "bias_rail.y_top",
    "bias_isolation.spacing",
    "pin.width",
    "pin.height",
    "pin.pair_pitch",
    "pin.access_space",
    "crossing.Metal4.width",
    "crossing.Metal4.space",
    "crossing.TopMetal1.width",
    "crossing.TopMetal1.space",
    "tap_ring.min_width",
    "tap_ring.max_distance",
    "tap_ring.max_contact_distance",
    "tap_ring.tie_contact_spacing",
    "tail_source.degeneration_w",
    "tail_source.degeneration_l",
)

COUNTS = ("tail_source.nx",)

NUMBERS = ("strap.current_per_landing", "crossing.longest_metal4")

# tables of lengths per layer
MARGINS = ("keep_out", "side_margin")

NAMES = (
    "rail.vee.layers",
    "rail.vcc.layers",
    "strap.layer",
    "bias_rail.net",
    "bias_rail.layer",
    "pin.layer",
    "edge_strip.layers",
    "site.name",
    "site.symmetry",
    "site.side_by_side",
    "site.shared_rail",
    "pin.access_layers",
)

LAYERS = ("boundary.layer",)


class TemplateError(ValueError):
    pass


class Template:
    """The cell template, with every length checked on load and kept in nm."""

    def __init__(self, path=DEFAULT_PATH):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except FileNotFoundError:
            raise TemplateError(f"template file {self.path} does not exist") from None
        try:
            self.data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise TemplateError(f"{self.path}: not valid TOML: {error}") from None

        grid = self._number("cell.grid")
        if grid <= 0 or not _on_grid(grid, kit.GRID * kit.DBU):
            raise TemplateError(
                f"{self.path}: cell.grid = {grid} um is not a multiple of the kit's "
                f"{kit.GRID} nm drawing grid"
            )
        self.grid_nm = round(grid * 1000)
        self._nm = {key: self._length(key) for key in LENGTHS}
        for key in NAMES:
            self.names(key)
        for key in LAYERS:
            self.layer(key)
        for key in COUNTS:
            self.count(key)
        for key in NUMBERS:
            self.positive(key)
        self._margins = {section: self._table(section) for section in MARGINS}

    def _raw(self, key):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise TemplateError(f"{self.path}: missing key {key}")
            node = node[part]
        return node

    def _number(self, key):
        value = self._raw(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TemplateError(f"{self.path}: {key} = {value!r} is not a number")
        return value

    def _length(self, key):
        value = self._number(key)
        if not _on_grid(value, self.grid_nm / 1000):
            raise TemplateError(
                f"{self.path}: {key} = {value} um is off the {self.grid_nm} nm grid"
            )
        return round(value * 1000)

    def nm(self, key):
        """A length of the template in nm (database units)."""
        if key not in self._nm:
            self._nm[key] = self._length(key)
        return self._nm[key]

    def _table(self, section):
        table = self._raw(section)
        if not isinstance(table, dict) or not table:
            raise TemplateError(f"{self.path}: {section} is not a table of layers and lengths")
        return {layer: self._length(f"{section}.{layer}") for layer in table}

    def margins(self, section):
        """Layer name -> length in nm, for keep_out or side_margin."""
        return dict(self._margins[section])

    def positive(self, key):
        """A number above zero, such as a current in mA."""
        value = self._number(key)
        if value <= 0:
            raise TemplateError(f"{self.path}: {key} = {value!r} is not above zero")
        return value

    def count(self, key):
        """A whole number of at least one, such as an emitter count."""
        value = self._raw(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise TemplateError(f"{self.path}: {key} = {value!r} is not a whole number of at least one")
        return value

    def names(self, key):
        """A layer or net name, or a list of them, as a tuple of strings."""
        value = self._raw(key)
        items = value if isinstance(value, list) else [value]
        if not items or not all(isinstance(item, str) and item for item in items):
            raise TemplateError(f"{self.path}: {key} = {value!r} is not a name or a list of names")
        return tuple(items)

    def name(self, key):
        items = self.names(key)
        if len(items) != 1:
            raise TemplateError(f"{self.path}: {key} = {items!r} must be a single name")
        return items[0]

    def layer(self, key):
        """A (number, datatype) pair."""
        value = self._raw(key)
        if (
            not isinstance(value, list)
            or len(value) != 2
            or not all(isinstance(item, int) and not isinstance(item, bool) and item >= 0 for item in value)
        ):
            raise TemplateError(f"{self.path}: {key} = {value!r} is not a [layer, datatype] pair")
        return tuple(value)


def _on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


_loaded = {}


def load(path=DEFAULT_PATH):
    """The template at path, read once per process."""
    key = Path(path).resolve()
    if key not in _loaded:
        _loaded[key] = Template(key)
    return _loaded[key]
