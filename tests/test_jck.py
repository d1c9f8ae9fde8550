from pathlib import Path

import numpy as np
import pytest

from char import jck
from char.jck import Point, StudyError

RULES = Path(__file__).resolve().parent.parent / "rules"
PEAK = 1.8e-3
HALF_WIDTH = jck.PEAK_HALF_WIDTH


def ft(currents):
    """An f_T curve in Hz that falls faster above its peak at 1.81 mA than below it."""
    x = np.log(np.asarray(currents) / PEAK) - 0.005
    return 226e9 * (1 - 0.3 * x**2 - 0.5 * x**3)


def around_peak(low_offset, high_offset):
    """Samples 0.01 apart in ln I_C around the largest one at PEAK, with the range ends at the given offsets."""
    offsets = [low_offset, *np.arange(-0.04, 0.045, 0.01), high_offset]
    currents = PEAK * np.exp(offsets)
    return currents, ft(currents)


def test_peak_from_a_fit():
    currents = np.geomspace(1.2e-3, 2.6e-3, 41)
    peak = jck.find_peak(currents, ft(currents))
    assert peak.current == pytest.approx(PEAK * np.exp(0.005), rel=2e-3)
    assert peak.value == pytest.approx(226e9, rel=1e-5)


def test_peak_between_samples_is_not_the_largest_sample():
    currents = np.geomspace(1.2e-3, 2.6e-3, 11)
    top = 1.83e-3
    values = 226e9 * (1 - 0.3 * np.log(currents / top) ** 2)
    peak = jck.find_peak(currents, values, half_width=0.2)
    assert abs(currents[np.argmax(values)] / top - 1) > 0.01
    assert peak.current == pytest.approx(top, rel=1e-9)
    assert peak.value == pytest.approx(226e9, rel=1e-9)


def test_peak_just_inside_either_end():
    for currents, values in (around_peak(-HALF_WIDTH - 0.001, 0.2), around_peak(-0.2, HALF_WIDTH + 0.001)):
        assert jck.find_peak(currents, values).current == pytest.approx(PEAK, rel=0.01)


@pytest.mark.parametrize("ends", [(-HALF_WIDTH + 0.001, 0.2), (-0.2, HALF_WIDTH - 0.001)])
def test_peak_just_past_an_end(ends):
    currents, values = around_peak(*ends)
    with pytest.raises(StudyError, match="edge of the swept range.*widen the range"):
        jck.find_peak(currents, values)


def test_peak_outside_the_range():
    currents = np.geomspace(0.5e-3, 1.5e-3, 41)
    with pytest.raises(StudyError, match="widen the range"):
        jck.find_peak(currents, ft(currents))


def test_peak_in_either_order():
    currents = np.geomspace(1.2e-3, 2.6e-3, 41)
    values = ft(currents)
    rising = jck.find_peak(currents, values)
    falling = jck.find_peak(currents[::-1], values[::-1])
    shuffled = np.random.default_rng(7).permutation(len(currents))
    assert falling == rising
    assert jck.find_peak(currents[shuffled], values[shuffled]) == rising


def test_peak_needs_distinct_currents():
    currents = np.geomspace(1.2e-3, 2.6e-3, 41)
    currents[20] = currents[21]
    with pytest.raises(StudyError, match="share one current"):
        jck.find_peak(currents, ft(currents))


def test_peak_needs_samples_on_both_sides():
    currents = np.geomspace(1.2e-3, 2.6e-3, 11)
    with pytest.raises(StudyError, match="sweep finer"):
        jck.find_peak(currents, ft(currents))


def run_output(points):
    lines = ["Note: No compatibility mode selected!", "Circuit: * sweep", ""]
    for base, collector, value in points:
        lines += [
            "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000",
            "Using SPARSE 1.3 as Direct Linear Solver",
            "No. of Data Rows : 1",
            f"base = {base:.10e}",
            f"collector = {collector:.10e}",
            f"ft = {value:.10e}",
        ]
    return "\n".join(lines) + "\n"


BASE_CURRENTS = (1e-5, 1.1e-5)
POINTS = ((1e-5, 1.69e-3, 226.0e9), (1.1e-5, 1.81e-3, 226.2e9))


def test_reads_a_run():
    samples = jck.parse_output(run_output(POINTS), "", BASE_CURRENTS, "sweep.sp")
    assert samples.tolist() == [list(point) for point in POINTS]


def test_missing_output():
    with pytest.raises(StudyError, match="gave 0 of 2 sweep points"):
        jck.parse_output("", "", BASE_CURRENTS, "sweep.sp")


def test_output_cut_short():
    text = run_output(POINTS).rsplit("ft =", 1)[0]
    with pytest.raises(StudyError, match="gave 1 of 2 sweep points"):
        jck.parse_output(text, "", BASE_CURRENTS, "sweep.sp")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("collector = 1.8100000000e-03", "collector = 1.81e-03,0.0", "cannot read a number"),
        ("ft = 2.2620000000e+11", "ft = nan", "not a finite number"),
        ("ft = 2.2620000000e+11", "Error: no such vector ft", "unexpected ngspice output"),
        ("base = 1.1000000000e-05", "collector = 1.1000000000e-05", "expected base"),
        ("base = 1.1000000000e-05", "base = 1.2000000000e-05", "was asked"),
        ("collector = 1.8100000000e-03", "collector = -1.8100000000e-03", "not positive"),
    ],
)
def test_garbled_output(old, new, message):
    text = run_output(POINTS)
    assert old in text
    with pytest.raises(StudyError, match=message):
        jck.parse_output(text.replace(old, new), "", BASE_CURRENTS, "sweep.sp")


def test_convergence_warning_resolved_by_gmin_stepping():
    messages = (
        "Warning: singular matrix:  check node q.xq.qnpn13g2#collCI\n"
        "Note: Starting dynamic gmin stepping\n"
        "Note: Dynamic gmin stepping completed\n"
    )
    assert len(jck.parse_output(run_output(POINTS), messages, BASE_CURRENTS, "sweep.sp")) == 2


@pytest.mark.parametrize(
    "messages, message",
    [
        ("Warning: singular matrix:  check node q.xq.qnpn13g2#collCI\n", "singular matrix"),
        ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", "gmin stepping failed"),
        ("Note: Starting dynamic gmin stepping\n", "did not complete"),
        ("Error: The operating point could not be simulated successfully.\n", "could not be simulated"),
    ],
)
def test_ngspice_errors(messages, message):
    with pytest.raises(StudyError, match=message):
        jck.parse_output(run_output(POINTS), messages, BASE_CURRENTS, "sweep.sp")


def table_points():
    return [Point(vce, 1.2 + vce, 200.0 + 30 * vce, (1.2 + vce) / jck.EMITTER_AREA) for vce in (0.30, 0.35, 0.40, 1.60)]


def write_table(tmp_path, old=None, new=""):
    text = jck.format_table(table_points())
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "jck.toml"
    path.write_text(text)
    return path


def without_line(tmp_path, start):
    lines = jck.format_table(table_points()).splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "jck.toml"
    path.write_text("".join(kept))
    return path


def test_table_reads_back(tmp_path):
    table = jck.read_table(write_table(tmp_path))
    assert table.corner == "hbt_wcs"
    assert table.emitter_area == jck.EMITTER_AREA
    assert [point.vce for point in table.points] == [0.30, 0.35, 0.40, 1.60]
    assert table.points[1].jck == pytest.approx(1.55 / 0.063, abs=0.005)


@pytest.mark.parametrize(
    "start, message",
    [
        ("method = ", "missing key method"),
        ("emitter_area = ", "missing key emitter_area"),
        ("jck = 24.60", "point 2 misses key jck"),
    ],
)
def test_table_missing_key(tmp_path, start, message):
    with pytest.raises(StudyError, match=message):
        jck.read_table(without_line(tmp_path, start))


def test_table_unsorted(tmp_path):
    path = write_table(tmp_path, "vce = 0.40", "vce = 0.34")
    with pytest.raises(StudyError, match="vce = 0.34 does not rise above 0.35"):
        jck.read_table(path)


def test_table_repeated_vce(tmp_path):
    path = write_table(tmp_path, "vce = 0.40", "vce = 0.35")
    with pytest.raises(StudyError, match="does not rise"):
        jck.read_table(path)


def test_table_inconsistent_jck(tmp_path):
    path = write_table(tmp_path, "jck = 24.60", "jck = 24.70")
    with pytest.raises(StudyError, match="does not match ic_peak"):
        jck.read_table(path)


def test_table_missing(tmp_path):
    with pytest.raises(StudyError, match="does not exist"):
        jck.read_table(tmp_path / "absent.toml")


def test_table_garbled(tmp_path):
    path = write_table(tmp_path, "[[point]]", "[[point]")
    with pytest.raises(StudyError, match="not valid TOML"):
        jck.read_table(path)


def test_interpolation(tmp_path):
    table = jck.read_table(write_table(tmp_path))
    low, high = table.points[0], table.points[-1]
    assert jck.jck_at(table, 0.325) == pytest.approx((table.points[0].jck + table.points[1].jck) / 2)
    assert jck.jck_at(table, low.vce + 1e-6) == pytest.approx(low.jck, abs=1e-3)
    assert jck.jck_at(table, high.vce - 1e-6) == pytest.approx(high.jck, abs=1e-3)
    assert jck.jck_at(table, high.vce) == high.jck


@pytest.mark.parametrize("vce", [0.30 - 1e-6, 1.60 + 1e-6])
def test_interpolation_outside(tmp_path, vce):
    table = jck.read_table(write_table(tmp_path))
    with pytest.raises(StudyError, match="outside the j_CK table"):
        jck.jck_at(table, vce)


def test_refinement_only_where_the_curve_bends():
    straight = [Point(vce, 0, 0, 10 + 20 * vce) for vce in jck.base_grid()]
    assert jck.refinements(straight) == []
    bent = [Point(vce, 0, 0, 10 + 20 * min(vce, 0.6)) for vce in jck.base_grid()]
    assert jck.refinements(bent) == [0.575, 0.625]


def test_table_format():
    text = jck.format_table(table_points())
    assert text.startswith("# generated by char/jck.py")
    assert "vce = 0.30                    # V\n" in text
    assert "\nvce = 1.60\n" in text
    assert jck.format_vce(0.6875) == "0.6875"


def test_missing_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(StudyError, match="ngspice is not on the PATH"):
        jck.find_kit()


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setattr(jck.shutil, "which", lambda name: name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StudyError, match="holds no ihp-sg13g2 ngspice models"):
        jck.find_kit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(StudyError, match="PDK_ROOT is not set"):
        jck.find_kit()


def test_missing_model(monkeypatch, tmp_path):
    monkeypatch.setattr(jck.shutil, "which", lambda name: name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    (folder / "cornerHBT.lib").write_text(".LIB hbt_wcs\n.include sg13g2_hbt_mod.lib\n.ENDL hbt_wcs\n")
    with pytest.raises(StudyError, match="sg13g2_hbt_mod.lib does not exist"):
        jck.find_kit()
    (folder / "sg13g2_hbt_mod.lib").write_text(".subckt npn13G2_5t c b e bn t\n.ends\n")
    with pytest.raises(StudyError, match="does not define npn13G2"):
        jck.find_kit()
    (folder / "cornerHBT.lib").write_text(".LIB hbt_typ\n.ENDL hbt_typ\n")
    with pytest.raises(StudyError, match="has no section hbt_wcs"):
        jck.find_kit()


def test_workers_limited():
    with pytest.raises(SystemExit):
        jck.arguments(["--workers", "3"])
    assert jck.arguments(["--workers", "2"]).workers == 2


def test_committed_table_matches_the_kit(tmp_path):
    table = jck.read_table(RULES / "jck.toml")
    committed = next(point for point in table.points if point.vce == jck.REPORTED_VCE)
    fresh = jck.study_point(jck.find_kit(), jck.REPORTED_VCE, jck.MEASURES["h21"], tmp_path)
    assert fresh.ic_peak == pytest.approx(committed.ic_peak, abs=0.0005)
    assert fresh.jck == pytest.approx(committed.jck, abs=0.005)
    assert table.method == jck.METHOD
