import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rows  # noqa: E402
import speed  # noqa: E402


def test_missing_layout_fails(tmp_path):
    with pytest.raises(speed.SpeedError, match="rift_cmlbuf.gds does not exist"):
        speed.measure(["rift_cmlbuf"], tmp_path, tmp_path / "runs")


def test_cell_without_operating_points_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "rift_cmlbuf.gds").write_bytes(b"")
    with pytest.raises(speed.SpeedError, match="has no operating points"):
        speed.measure(["rift_cmlbuf"], tmp_path, tmp_path / "runs")


def test_kit_deck_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(speed.SpeedError, match="PDK_ROOT is not set"):
        speed.kit_drc("cell", tmp_path / "cell.gds", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(speed.SpeedError, match="DRC deck .* does not exist"):
        speed.kit_drc("cell", tmp_path / "cell.gds", tmp_path)


def test_crashing_command_fails_and_a_violation_counts_as_a_run(tmp_path):
    with pytest.raises(speed.SpeedError, match="exited with 2"):
        speed.timed([sys.executable, "-c", "import sys; sys.exit(2)"], tmp_path)
    assert speed.timed([sys.executable, "-c", "import sys; sys.exit(1)"], tmp_path) >= 0


BUFFER_PORTS = ("A", "AN", "Y", "YN", "VCC", "VEE", "VB")


def stand_in(path):
    """A rift_cmlbuf of one site with a labelled pin for every port, enough for the row builder."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rift_cmlbuf")
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 480, 45360))
    for step, port in enumerate(BUFFER_PORTS):
        y = 1000 + 5000 * step
        cell.shapes(layout.layer(10, 25)).insert(db.Text(port, 240, y))
        cell.shapes(layout.layer(10, 2)).insert(db.Box(140, y - 100, 340, y + 100))
    layout.write(str(path))
    return path


def writes_report(cell, gds, folder):
    return [sys.executable, "-c", f"open({str(folder / f'{cell}.lyrdb')!r}, 'w')"]


def test_rows_need_the_cell_layout(tmp_path):
    with pytest.raises(speed.SpeedError, match="rift_cmlbuf.gds does not exist"):
        rows.measure([1], tmp_path / "rift_cmlbuf.gds", tmp_path / "runs")


def test_rows_stop_on_a_crashing_check(tmp_path, monkeypatch):
    monkeypatch.setattr(rows, "kit_drc", writes_report)
    monkeypatch.setattr(rows, "check_command", lambda name, paths, folder: [sys.executable, "-c", "import sys; sys.exit(2)"])
    with pytest.raises(speed.SpeedError, match="exited with 2"):
        rows.measure([1], stand_in(tmp_path / "cell.gds"), tmp_path / "runs")


def test_rows_stop_on_a_drc_without_report(tmp_path, monkeypatch):
    monkeypatch.setattr(rows, "kit_drc", lambda cell, gds, folder: [sys.executable, "-c", "pass"])
    with pytest.raises(speed.SpeedError, match="DRC of rift_cmlbuf_x1 wrote no report"):
        rows.measure([1], stand_in(tmp_path / "cell.gds"), tmp_path / "runs")


def test_rows_print_the_table_when_every_run_finished(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(rows, "kit_drc", writes_report)
    monkeypatch.setattr(rows, "check_command", lambda name, paths, folder: [sys.executable, "-c", "import sys; sys.exit(1)"])
    gds = stand_in(tmp_path / "cell.gds")
    assert rows.main(["--gds", str(gds), "--counts", "1", "4", "--run-folder", str(tmp_path / "runs")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["cells", "HBTs", "rift-check", "(s)", "kit", "DRC", "(s)", "ratio", "per", "HBT", "(ms)"]
    assert [line.split()[:2] for line in lines[1:3]] == [["1", "13"], ["4", "52"]]
    assert sum(line.startswith("target: ") for line in lines) == 2


def test_rows_exit_2_when_a_run_cannot_run(tmp_path, capsys):
    assert rows.main(["--gds", str(tmp_path / "none.gds"), "--run-folder", str(tmp_path / "runs")]) == 2
    assert "rows: error: " in capsys.readouterr().err


def verdicts(results):
    return [met for _statement, _figure, met in rows.targets(results)]


@pytest.mark.parametrize("large, met", [(127.9, True), (128.1, False)])
def test_growth_target_inside_and_past(large, met):
    # 0.1 s per HBT at one cell; 128 s for 640 HBTs is twice that
    results = [rows.Result(1, 10, 1.0, 100.0), rows.Result(64, 640, large, 10000.0)]
    assert verdicts(results)[0] is met
    assert verdicts(results[::-1])[0] is met


@pytest.mark.parametrize("drc, met", [(1280.1, True), (1279.9, False)])
def test_share_target_inside_and_past(drc, met):
    # 128 s of rift-check against 1280 s of DRC is a tenth
    results = [rows.Result(1, 10, 1.0, 100.0), rows.Result(64, 640, 128.0, drc)]
    assert verdicts(results)[1] is met
    assert verdicts(results[::-1])[1] is met


@pytest.mark.parametrize("times", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0], [2.0, 3.0, 1.0]])
def test_rows_take_the_shortest_of_the_repeats(monkeypatch, times):
    left = list(times)
    monkeypatch.setattr(rows, "timed", lambda command, folder: left.pop(0))
    assert rows.shortest(["command"], Path("."), 3) == 1.0
    assert not left


def test_rows_need_one_repeat_at_least(tmp_path, capsys):
    with pytest.raises(SystemExit):
        rows.main(["--gds", str(tmp_path / "cell.gds"), "--repeats", "0"])
    assert "--repeats must be at least 1" in capsys.readouterr().err
