import math
import tomllib
from pathlib import Path

from layout.template import Template, TemplateError
from rift_check.errors import CheckError

GRID_NM = 5


class Rules:
    """Deck limits from a rules folder: template.toml for the template and decks.toml for the rest."""

    def __init__(self, directory):
        self.directory = Path(directory)
        if not self.directory.is_dir():
            raise CheckError(f"rules folder {self.directory} does not exist")
        try:
            self.template = Template(self.directory / "template.toml")
        except TemplateError as error:
            raise CheckError(str(error)) from None
        self.decks_path = self.directory / "decks.toml"
        self.decks = read_toml(self.decks_path, "deck limits")

    def nm(self, key):
        """A length in nm, from decks.toml where it holds the key and from the template otherwise."""
        value = _lookup(self.decks, key)
        if value is None:
            try:
                return self.template.nm(key)
            except TemplateError as error:
                raise CheckError(str(error)) from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise CheckError(f"{self.decks_path}: {key} = {value!r} is not a length")
        nm = value * 1000
        if abs(nm - round(nm)) > 1e-6 or round(nm) % GRID_NM:
            raise CheckError(f"{self.decks_path}: {key} = {value} um is off the {GRID_NM} nm grid")
        return round(nm)


def _lookup(data, key):
    node = data
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            return None
        node = node[part]
    return node


def read_toml(path, what):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{what} file {path} does not exist") from None
    except OSError as error:
        raise CheckError(f"cannot read {what} file {path}: {error}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not valid TOML: {error}") from None
