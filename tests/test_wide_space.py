import importlib

import klayout.db as db
import pytest

from layout import kit, layers, wide_space
from layout.row import RowError
from layout.wide_space import RULES, junctions, main

HEIGHT = 45360
WIDTH = 4800
BY_NAME = {rule.name: rule for rule in RULES}

# a cell lives only as long as its layout, which the tests keep here
LAYOUTS = []


def new_cell(name="probe", boundary=True):
    layout = db.Layout()
    layout.dbu = kit.DBU
    LAYOUTS.append(layout)
    cell = layout.create_cell(name)
    if boundary:
        cell.shapes(layout.layer(layers.PR_BOUNDARY)).insert(db.Box(0, 0, WIDTH, HEIGHT))
    return cell


def two_lines(rule, width, run, space, other_width=None, other_run=None, other_shift=0, other_below=False):
    """A line of width and run on the rule's layer and a second line space away above or below it."""
    cell = new_cell()
    other_width = width if other_width is None else other_width
    other_run = run if other_run is None else other_run
    index = cell.layout().layer(rule.layer)
    cell.shapes(index).insert(db.Box(0, 0, run, width))
    if other_below:
        other = db.Box(other_shift, -space - other_width, other_shift + other_run, -space)
    else:
        other = db.Box(other_shift, width + space, other_shift + other_run, width + space + other_width)
    cell.shapes(index).insert(other)
    return cell


def names(found):
    return [item.rule.name for item in found]


@pytest.mark.parametrize("rule", RULES, ids=lambda rule: rule.name)
def test_each_limit_and_just_past_it(rule):
    wide, long, close = rule.width + kit.GRID, rule.run + kit.GRID, rule.space - kit.GRID
    narrow = 200 if rule.layer == layers.METAL1 else 210
    assert names(wide_space.findings(two_lines(rule, wide, long, close, narrow))) == [rule.name]
    assert rule.name not in names(wide_space.findings(two_lines(rule, rule.width, long, close, narrow)))
    assert rule.name not in names(wide_space.findings(two_lines(rule, wide, rule.run, close, narrow)))
    assert rule.name not in names(wide_space.findings(two_lines(rule, wide, long, rule.space, narrow)))


@pytest.mark.parametrize("rule", [BY_NAME["M1.e"], BY_NAME["M2.e"]], ids=lambda rule: rule.name)
def test_two_wide_lines_give_one_finding(rule):
    found = wide_space.findings(two_lines(rule, 805, 1960, rule.space - 35))
    assert names(found) == [rule.name]
    assert found[0].space == pytest.approx((rule.space - 35) / 1000)
    assert found[0].run == pytest.approx(1.96)


def test_narrow_lines_are_not_judged():
    rule = BY_NAME["M1.e"]
    assert wide_space.findings(two_lines(rule, 300, 5000, 180)) == []


def test_notch_counts_like_a_gap():
    cell = new_cell()
    index = cell.layout().layer(layers.METAL1)
    cell.shapes(index).insert(db.Polygon([db.Point(0, 0), db.Point(2000, 0), db.Point(2000, 2000), db.Point(1200, 2000),
                                          db.Point(1200, 600), db.Point(1000, 600), db.Point(1000, 2000), db.Point(0, 2000)]))
    found = wide_space.findings(cell)
    assert names(found) == ["M1.e"]
    assert found[0].space == pytest.approx(0.2)


@pytest.mark.parametrize("below", [False, True], ids=["above", "below"])
@pytest.mark.parametrize("shorter", ["neighbour", "wide line"])
def test_run_is_the_shorter_overlap_in_either_order(below, shorter):
    rule = BY_NAME["M1.e"]
    if shorter == "neighbour":
        cell = two_lines(rule, 500, 3000, 200, other_width=200, other_run=1500, other_shift=500, other_below=below)
    else:
        cell = two_lines(rule, 500, 1500, 200, other_width=200, other_run=3000, other_shift=-500, other_below=below)
    found = wide_space.findings(cell)
    assert names(found) == ["M1.e"]
    assert found[0].run == pytest.approx(1.5)


def test_closer_of_two_neighbours_sets_each_finding():
    rule = BY_NAME["M1.e"]
    cell = two_lines(rule, 500, 2000, 200, other_width=200)
    cell.shapes(cell.layout().layer(rule.layer)).insert(db.Box(0, -210 - 200, 2000, -210))
    spaces = sorted(item.space for item in wide_space.findings(cell))
    assert spaces == pytest.approx([0.2, 0.21])


def edge_cells():
    """A cell with a wide Metal1 pad 0.10 um inside its right edge, and one with a narrow line 0.10 um inside its left edge."""
    pad = new_cell("pad")
    pad.shapes(pad.layout().layer(layers.METAL1)).insert(db.Box(WIDTH - 100 - 600, 20000, WIDTH - 100, 22000))
    line = new_cell("line")
    line.shapes(line.layout().layer(layers.METAL1)).insert(db.Box(100, 20000, 300, 22000))
    return pad, line


def test_junctions_cover_every_pair_in_every_flip_of_a_row():
    pad, line = edge_cells()
    _layout, pairs = junctions([pad, line])
    assert len(pairs) == 2 * 2 * (8 + 8)
    found = {name for name, junction in pairs if wide_space.findings(junction, name)}
    assert found == {
        "pad R0 beside line R0",
        "pad MX beside line MX",
        "line MY beside pad MY",
        "line R180 beside pad R180",
        "pad R0 beside pad MY",
        "pad MX beside pad R180",
    }


def test_junction_across_a_shared_rail():
    top = new_cell("top")
    top.shapes(top.layout().layer(layers.METAL1)).insert(db.Box(1000, HEIGHT - 100 - 600, 2400, HEIGHT - 100))
    _layout, pairs = junctions([top])
    found = {name for name, junction in pairs if wide_space.findings(junction, name)}
    assert found == {"top R0 under top MX", "top MY under top R180"}


def test_junction_needs_a_boundary():
    with pytest.raises(RowError, match="no PR boundary"):
        junctions([new_cell("bare", boundary=False)])


@pytest.fixture(scope="module", params=["rift_cmlbuf", "rift_bias"])
def drawn(request):
    return importlib.import_module(f"cells.{request.param}.layout").build()


def test_generators_keep_the_wide_line_spacing(drawn):
    _, cell, _ = drawn
    assert [str(item) for item in wide_space.findings(cell)] == []


def test_generator_junctions_keep_the_wide_line_spacing():
    built = [importlib.import_module(f"cells.{name}.layout").build() for name in ("rift_cmlbuf", "rift_bias")]
    _layout, pairs = junctions([cell for _, cell, _ in built])
    assert [str(item) for name, junction in pairs for item in wide_space.findings(junction, name)] == []


def write(cell, path):
    cell.layout().write(str(path))
    return path


def test_command_line_clean_and_violating(tmp_path, capsys):
    clean = write(new_cell("clean"), tmp_path / "clean.gds")
    assert main(["--row", str(clean)]) == 0
    assert "0 findings in 17 layouts (1 row cells, 16 junctions, 0 blocks)" in capsys.readouterr().out
    rule = BY_NAME["M1.e"]
    bad = write(two_lines(rule, 805, 1960, 185), tmp_path / "bad.gds")
    assert main(["--block", str(bad)]) == 1
    out = capsys.readouterr().out
    assert "M1.e: probe: 0.185 um beside a Metal1 line wider than 0.3 um over 1.960 um, 0.22 um needed" in out


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 20)
    return path


def two_tops(tmp_path):
    cell = new_cell("first")
    cell.layout().create_cell("second")
    return write(cell, tmp_path / "two.gds")


def no_boundary(tmp_path):
    return write(new_cell("bare", boundary=False), tmp_path / "bare.gds")


@pytest.mark.parametrize("make, option, message", [
    (lambda tmp_path: tmp_path / "missing.gds", "--block", "does not exist"),
    (garbled, "--block", "cannot read layout"),
    (two_tops, "--block", "must hold one top cell, not 2"),
    (no_boundary, "--row", "has no PR boundary"),
], ids=["missing", "garbled", "two top cells", "row cell without boundary"])
def test_bad_input_fails(tmp_path, capsys, make, option, message):
    assert main([option, str(make(tmp_path))]) == 2
    assert message in capsys.readouterr().err


def test_row_cells_with_one_name_are_refused(tmp_path, capsys):
    first = write(new_cell("same"), tmp_path / "first.gds")
    second = write(new_cell("same"), tmp_path / "second.gds")
    assert main(["--row", str(first), str(second)]) == 2
    assert "two row cells share a name" in capsys.readouterr().err


def test_nothing_to_check_is_refused():
    with pytest.raises(SystemExit) as stopped:
        main([])
    assert stopped.value.code == 2
