"""VEE drop of the routed block at one signoff corner, from the extracted cells' supply currents."""

import argparse
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import stress  # noqa: E402
from block import drop  # noqa: E402
from block.views import block_arguments  # noqa: E402

RESULT = "supply.raw"


def write_deck(folder, header, netlist, drive):
    deck = "\n".join(
        [
            "* supply current of each cell, for the VEE drop bench",
            f".include {header}",
            f".include {netlist}",
            f".include {drive}",
            ".control",
            "set num_threads=1",
            "op",
            f"write {RESULT}",
            "quit",
            ".endc",
            ".end",
            "",
        ]
    )
    path = folder / "supply.sp"
    path.write_text(deck)
    return path


def read_currents(path):
    """Supply current (mA) of each cell, from the sources VCC_<cell> of the drive."""
    raw = RawRead(str(path), verbose=False)
    currents = {}
    for name in raw.get_trace_names():
        lowered = name.lower()
        if lowered.startswith("i(vcc_") and lowered.endswith(")"):
            value = abs(float(np.real(raw.get_trace(name).get_wave()[0]))) * 1000
            if not np.isfinite(value) or value <= 0:
                raise drop.DropError(f"{path}: {name} is {value}")
            currents[lowered[len("i(vcc_"):-1]] = value
    return currents


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    block_arguments(parser)
    parser.add_argument("--drive", type=Path, required=True)
    parser.add_argument("--rules", default="rules")
    arguments = parser.parse_args(argv)
    try:
        header = Path(stress.environment("SIGNOFF_HEADER"))
        netlist = Path(stress.environment("SIGNOFF_NETLIST"))
        folder = Path(stress.environment("SIGNOFF_DIR"))
        corner = stress.environment("SIGNOFF_CORNER")
        temperature = stress.parse_value(stress.environment("SIGNOFF_TEMP"))
        for path in (header, netlist, arguments.drive):
            if not path.is_file():
                raise stress.StressError(f"{path} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        deck = write_deck(folder, header.resolve(), netlist.resolve(), arguments.drive.resolve())
        stress.run_ngspice(folder, deck, results=(RESULT,), log="supply")
        currents = read_currents(folder / RESULT)

        def cell_current(master):
            if master.lower() not in currents:
                raise drop.DropError(f"{arguments.drive} feeds no {master} from a source VCC_{master.upper()}")
            return currents[master.lower()]

        tails, summary = drop.solve_drop(arguments.definition, arguments.gds, arguments.lef, cell_current, temperature, arguments.rules)
    except (stress.StressError, drop.DropError) as error:
        print(f"vee_drop: {error}", file=sys.stderr)
        return 1
    drop.report(tails, summary, corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
