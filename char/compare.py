import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from char import liberty
from char.liberty import LibertyError

KIT_LIBRARIES = {
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
}
KIT_FOLDER = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CompareError(Exception):
    pass


def interpolate(group, transition, load):
    """Bilinear value of a table inside its index range; a point outside it is refused."""
    first, second, rows = liberty.table_values(group)
    if not (first[0] <= transition <= first[-1] and second[0] <= load <= second[-1]):
        raise CompareError(f"{transition} ns, {load} pF lies outside the table {group.kind} ({first[0]} to {first[-1]} ns, {second[0]} to {second[-1]} pF)")
    across = [np.interp(load, second, row) for row in rows]
    return float(np.interp(transition, first, across))


def cell_text(text, cell):
    """The text of one cell group, cut out of a large library by brace count."""
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if match is None:
        raise CompareError(f"the library holds no cell {cell}")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return "library (cut) {\n" + text[match.start():position + 1] + "\n}\n"
    raise CompareError(f"the group of cell {cell} is not closed")


def figures(text, cell, transition, load):
    try:
        group = liberty.read(cell_text(text, cell)).one("cell")
        outputs = [pin for pin in group.find("pin") if pin.attributes.get("direction") == "output"]
        if not outputs:
            raise CompareError(f"{cell} has no output pin")
        timing = outputs[0].find("timing")[0]
        values = {kind: interpolate(timing.one(kind), transition, load) for kind in KINDS}
        values["area"] = float(group.attributes["area"])
    except (LibertyError, KeyError, IndexError) as error:
        raise CompareError(f"{cell}: cannot read its area and first timing arc: {error}") from None
    return values


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m char.compare", description="A cell's area, delays and transitions beside a kit cell's, from both Liberty files")
    parser.add_argument("--cell", default="rift_cmlbuf")
    parser.add_argument("--kit-cell", default="sg13g2_buf_1")
    parser.add_argument("--transition", type=float, default=0.0186, help="input transition in ns (default: the kit's smallest index, 0.0186)")
    parser.add_argument("--load", type=float, default=0.010, help="load in pF (default: 0.010)")
    parser.add_argument("--lib", type=Path, default=Path("lib"), help="folder of the project's Liberty files (default: lib)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    root = os.environ.get("PDK_ROOT")
    try:
        if not root:
            raise CompareError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
        print(f"{'corner':<6} {'cell':<14} {'area um2':>9} {'rise ps':>8} {'fall ps':>8} {'rise tr ps':>10} {'fall tr ps':>10}")
        for corner, kit_name in KIT_LIBRARIES.items():
            own = Path(options.lib, f"rift_{corner}.lib")
            kit = Path(root, KIT_FOLDER, kit_name)
            for path, cell in ((own, options.cell), (kit, options.kit_cell)):
                if not path.is_file():
                    raise CompareError(f"{path} does not exist")
                values = figures(path.read_text(), cell, options.transition, options.load)
                times = " ".join(f"{values[kind] * 1e3:{width}.2f}" for kind, width in zip(KINDS, (8, 8, 10, 10)))
                print(f"{corner:<6} {cell:<14} {values['area']:9.2f} {times}")
    except CompareError as error:
        print(f"char.compare: error: {error}", file=sys.stderr)
        return 2
    print(f"at an input transition of {options.transition * 1e3:g} ps and a load of {options.load * 1e3:g} fF, interpolated linearly in both")
    return 0


if __name__ == "__main__":
    sys.exit(main())
