import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from layout.row import Row, RowError
from rift_check.mapping import spice_statements
from speed import SpeedError, kit_drc, timed

CELL = "rift_cmlbuf"
COUNTS = (1, 4, 16, 64)
GROWTH_LIMIT = 2.0
SHARE_LIMIT = 0.1

# each command runs this many times and its shortest time counts, which
# leaves out what other work on the machine added to a run
REPEATS = 3


@dataclass(frozen=True)
class Result:
    cells: int
    hbts: int
    check: float
    drc: float

    @property
    def ratio(self):
        return self.check / self.drc

    @property
    def per_hbt(self):
        return self.check / self.hbts


def lay(cell, count, gds, folder):
    """A row of count cells, alternating R0 and MY, written to its own folder; returns the row and its files."""
    if not gds.is_file():
        raise SpeedError(f"{gds} does not exist; make gds writes it")
    name = f"{cell}_x{count}"
    slots = [(cell, "MY" if index % 2 else "R0") for index in range(count)]
    try:
        row = Row(name, slots, [gds])
        return row, row.write(folder / name)
    except RowError as error:
        raise SpeedError(f"the row of {count} cannot be laid: {error}") from None


def hbt_count(row):
    """HBTs of the row, counted in the subcircuit of each placed cell."""
    per_cell = {}
    for name, cell in row.cells.items():
        words = [line.split() for line in spice_statements(cell.subcircuit)]
        per_cell[name] = sum(1 for line in words if line and line[0][0] in "Xx" and "npn13g2" in (word.lower() for word in line[1:]))
    return sum(per_cell[slot.cell] for slot in row.slots)


def check_command(name, paths, folder):
    return [
        sys.executable, "-m", "rift_check", str(paths["gds"].resolve()), "--cell", name,
        "--declaration", str(paths["toml"].resolve()), "--deck", "a,d", "--report", str((folder / "rift-check").resolve()),
    ]


def shortest(command, folder, repeats):
    return min(timed(command, folder) for _ in range(repeats))


def measure(counts, gds, folder, cell=CELL, repeats=REPEATS):
    results = []
    for count in counts:
        row, paths = lay(cell, count, gds, folder)
        run_folder = paths["gds"].parent
        report = run_folder / f"{row.name}.lyrdb"
        drc = []
        for _ in range(repeats):
            report.unlink(missing_ok=True)
            drc.append(timed(kit_drc(row.name, paths["gds"], run_folder), run_folder))
            if not report.is_file():
                raise SpeedError(f"the kit's DRC of {row.name} wrote no report")
        check = shortest(check_command(row.name, paths, run_folder), Path.cwd(), repeats)
        results.append(Result(count, hbt_count(row), check, min(drc)))
    return results


def targets(results):
    """The two targets as (statement, figure, met), judged on the shortest and the longest row."""
    ordered = sorted(results, key=lambda result: result.cells)
    shortest, longest = ordered[0], ordered[-1]
    growth = longest.per_hbt / shortest.per_hbt
    return [
        (f"rift-check time per HBT at {longest.cells} cells at most {GROWTH_LIMIT:g} times that at {shortest.cells}",
         f"{growth:.2f} times", growth <= GROWTH_LIMIT),
        (f"rift-check at most {SHARE_LIMIT:g} of the kit's DRC time at {longest.cells} cells",
         f"{longest.ratio:.3f}", longest.ratio <= SHARE_LIMIT),
    ]


def table(results):
    lines = ["cells  HBTs  rift-check (s)  kit DRC (s)  ratio  per HBT (ms)"]
    for result in results:
        lines.append(f"{result.cells:5}  {result.hbts:4}  {result.check:14.1f}  {result.drc:11.1f}  {result.ratio:5.3f}  {1000 * result.per_hbt:12.1f}")
    lines.append("")
    for statement, figure, met in targets(results):
        lines.append(f"target: {statement}: {figure}, {'met' if met else 'not met'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="time rift-check decks a and d against the kit's DRC on rows of abutted cells")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--gds", type=Path, help="GDS of the cell (default build/gds/CELL.gds)")
    parser.add_argument("--counts", type=int, nargs="+", default=list(COUNTS), help="cells in each row")
    parser.add_argument("--run-folder", type=Path, default=Path("build", "rows"))
    parser.add_argument("--repeats", type=int, default=REPEATS, help=f"runs of each command, of which the shortest counts (default {REPEATS})")
    options = parser.parse_args(argv)
    if any(count < 1 for count in options.counts):
        parser.error("every row needs at least one cell")
    if options.repeats < 1:
        parser.error("--repeats must be at least 1")
    gds = options.gds or Path("build", "gds", f"{options.cell}.gds")
    try:
        results = measure(options.counts, gds, options.run_folder, options.cell, options.repeats)
    except SpeedError as error:
        print(f"rows: error: {error}", file=sys.stderr)
        return 2
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
