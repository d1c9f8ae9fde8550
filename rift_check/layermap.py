import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

from rift_check.errors import CheckError

KIT = "ihp-sg13g2"
LAYER_PROPERTIES = Path("libs.tech/klayout/tech/sg13g2.lyp")


def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's layer map cannot be read")
    path = Path(root) / KIT / LAYER_PROPERTIES
    if not path.is_file():
        raise CheckError(f"the kit's layer map {path} does not exist")
    return path


class LayerMap:
    """Kit layer names ("Metal1.drawing") and their GDS numbers, read from the kit's layer properties."""

    def __init__(self, path=None):
        path = Path(path) if path else kit_layer_file()
        try:
            tree = ElementTree.parse(path)
        except (OSError, ElementTree.ParseError) as error:
            raise CheckError(f"cannot read the layer map {path}: {error}") from None
        self.path = path
        self.numbers = {}
        for properties in tree.getroot().iter("properties"):
            name = properties.findtext("name")
            source = properties.findtext("source")
            if not name or not source:
                continue
            try:
                layer, datatype = (int(part) for part in source.split("@")[0].split("/"))
            except ValueError:
                raise CheckError(f"{path}: layer {name} has the unreadable source {source!r}") from None
            self.numbers[name] = (layer, datatype)
        if not self.numbers:
            raise CheckError(f"{path} names no layers")
        self.names = {numbers: name for name, numbers in self.numbers.items()}

    def info(self, name):
        if name not in self.numbers:
            raise CheckError(f"layer {name} is not in the layer map {self.path}")
        layer, datatype = self.numbers[name]
        return db.LayerInfo(layer, datatype, name)

    def name(self, layer, datatype):
        return self.names.get((layer, datatype))
