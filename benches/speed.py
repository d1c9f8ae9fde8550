import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_DECK = Path("libs.tech", "klayout", "tech", "drc", "ihp-sg13g2.drc")


class SpeedError(Exception):
    pass


def timed(command, folder):
    """Wall time of one command in seconds; a command that could not run stops the benchmark.

    Exit 1 is rift-check's finished run with violations.
    """
    start = time.monotonic()
    run = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    seconds = time.monotonic() - start
    if run.returncode not in (0, 1):
        tail = (run.stderr or run.stdout).strip().splitlines()[-1:] or ["no output"]
        raise SpeedError(f"{command[0]} exited with {run.returncode}: {tail[0]}")
    return seconds


def kit_drc(cell, gds, folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpeedError("PDK_ROOT is not set, so the kit's DRC deck cannot be found")
    deck = Path(root, KIT, KIT_DECK)
    if not deck.is_file():
        raise SpeedError(f"the kit's DRC deck {deck} does not exist")
    # the kit's main deck in deep mode on one thread, as a designer runs it on a cell
    return [
        "klayout", "-b", "-r", str(deck),
        "-rd", f"input={gds.resolve()}", "-rd", f"report={(folder / f'{cell}.lyrdb').resolve()}",
        "-rd", f"topcell={cell}", "-rd", "thr=1", "-rd", "run_mode=deep", "-rd", "log=/dev/null",
    ]


def deck_b(cell, gds, points, folder):
    return [
        sys.executable, "-m", "rift_check", str(gds.resolve()), "--cell", cell, "--deck", "b",
        "--op", *(str(point.resolve()) for point in points), "--report", str((folder / "rift-check").resolve()),
    ]


def measure(cells, build, folder):
    rows = []
    for cell in cells:
        gds = build / "gds" / f"{cell}.gds"
        points = sorted((build / "operating" / cell).glob("*.raw"))
        if not gds.is_file():
            raise SpeedError(f"{gds} does not exist; make gds writes it")
        if not points:
            raise SpeedError(f"{cell} has no operating points; make operating writes them")
        run_folder = folder / cell
        run_folder.mkdir(parents=True, exist_ok=True)
        drc = timed(kit_drc(cell, gds, run_folder), run_folder)
        current = timed(deck_b(cell, gds, points, run_folder), Path.cwd())
        rows.append((cell, current, drc))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="time deck (b) of rift-check against the kit's DRC on each cell")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--run-folder", type=Path, default=Path("build", "speed"))
    options = parser.parse_args(argv)
    try:
        rows = measure(options.cells, options.build, options.run_folder)
    except SpeedError as error:
        print(f"speed: error: {error}", file=sys.stderr)
        return 2
    width = max(len(cell) for cell, _current, _drc in rows)
    print(f"{'cell':{width}}  deck b (s)  kit DRC (s)  ratio")
    for cell, current, drc in rows:
        print(f"{cell:{width}}  {current:10.1f}  {drc:11.1f}  {current / drc:5.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
