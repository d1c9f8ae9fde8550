import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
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
