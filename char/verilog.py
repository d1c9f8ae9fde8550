import argparse
import re
import sys
from pathlib import Path

from char import liberty
from char.liberty import LibertyError

SENSES = {"positive_unate": "=>", "negative_unate": "-=>", "non_unate": "=>"}


class ModelError(Exception):
    pass


def nominal(group, row, column):
    _first, _second, rows = liberty.table_values(group)
    return rows[row][column]


def nominal_point(library):
    """Middle index of the library's delay template, which every specify delay is taken at."""
    templates = library.find("lu_table_template")
    if len(templates) != 1:
        raise ModelError(f"library {library.name} has {len(templates)} delay templates, not one")
    first = templates[0].complex["index_1"][0].split(",")
    second = templates[0].complex["index_2"][0].split(",")
    return len(first) // 2, len(second) // 2, float(first[len(first) // 2]), float(second[len(second) // 2])


def cell_arcs(library, cell_name):
    """(input, output, sense) to (rise, fall) delays in ns at the nominal point."""
    row, column, _transition, _load = nominal_point(library)
    cells = library.find("cell", cell_name)
    if len(cells) != 1:
        raise ModelError(f"library {library.name} holds {len(cells)} cells {cell_name}, not one")
    arcs = {}
    for pin in cells[0].find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            sense = timing.attributes.get("timing_sense")
            if related is None or sense not in SENSES:
                raise ModelError(f"{cell_name}/{pin.name}: a timing group lacks related_pin or a known timing_sense")
            delays = []
            for kind in ("cell_rise", "cell_fall"):
                tables = timing.find(kind)
                if len(tables) != 1:
                    raise ModelError(f"{cell_name}: arc {related} to {pin.name} has {len(tables)} {kind} tables, not one")
                delays.append(nominal(tables[0], row, column))
            arcs[(related, pin.name, sense)] = tuple(delays)
    if not arcs:
        raise ModelError(f"{cell_name} has no timing arcs in library {library.name}")
    return arcs


def specify(typical, slow):
    if set(typical) != set(slow):
        raise ModelError("the libraries do not hold the same arcs")
    lines = ["    specify"]
    for (related, output, sense), (rise, fall) in sorted(typical.items()):
        slow_rise, slow_fall = slow[(related, output, sense)]
        lines.append(f"        ({related} {SENSES[sense]} {output}) = ({rise:.4f}:{rise:.4f}:{slow_rise:.4f}, {fall:.4f}:{fall:.4f}:{slow_fall:.4f});")
    lines.append("    endspecify")
    return lines


def model(source, cell_name, typical, slow, typical_path, slow_path, transition, load):
    text = source.read_text()
    if not re.search(rf"^\s*module\s+{re.escape(cell_name)}\b", text, re.MULTILINE):
        raise ModelError(f"{source} holds no module {cell_name}")
    if re.search(r"^\s*specify\b", text, re.MULTILINE):
        raise ModelError(f"{source} already has a specify block; the functional source must leave it to this generator")
    body = text.rstrip().splitlines()
    if not body or body[-1].strip() != "endmodule":
        raise ModelError(f"{source} does not end with endmodule")
    header = [
        f"// Written by char/verilog.py from {source}, with specify delays read from",
        f"// {typical_path.name} (min and typ) and {slow_path.name} (max) at an input transition",
        f"// of {transition * 1e3:g} ps and a load of {load * 1e3:g} fF on each output. Rebuild it with make verilog.",
        "`timescale 1ns / 1fs",
        "",
    ]
    return "\n".join(header + body[:-1] + specify(typical, slow) + ["", "endmodule", ""])


def read_library(path):
    try:
        return liberty.read(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path} does not exist") from None
    except LibertyError as error:
        raise ModelError(f"{path}: {error}") from None


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m char.verilog", description="Verilog model of a cell with specify delays from its Liberty files")
    parser.add_argument("source", type=Path, help="functional model with no specify block")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--typical", type=Path, required=True, help="Liberty of the typical corner (min and typ delays)")
    parser.add_argument("--slow", type=Path, required=True, help="Liberty of the slow corner (max delays)")
    parser.add_argument("--output", type=Path, required=True)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        typical = read_library(options.typical)
        slow = read_library(options.slow)
        if nominal_point(typical)[2:] != nominal_point(slow)[2:]:
            raise ModelError("the two libraries have different table indexes")
        _row, _column, transition, load = nominal_point(typical)
        text = model(
            options.source,
            options.cell,
            cell_arcs(typical, options.cell),
            cell_arcs(slow, options.cell),
            options.typical,
            options.slow,
            transition,
            load,
        )
    except (ModelError, LibertyError) as error:
        print(f"char.verilog: error: {error}", file=sys.stderr)
        return 2
    except FileNotFoundError as error:
        print(f"char.verilog: error: {error.filename} does not exist", file=sys.stderr)
        return 2
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
