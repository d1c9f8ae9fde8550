from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from cases.generate import write_raw as write_point
from rift_check import current
from rift_check.errors import CheckError
from rift_check.rules import Rules

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules"
DBU = 0.001


def write_raw(path, vectors, plot="Operating Point", cut=0):
    """An operating point as the case corpus writes it, with another plot name or cut bytes off its end."""
    path = Path(path)
    write_point(path, "test point", vectors)
    data = path.read_bytes().replace(b"Plotname: Operating Point", f"Plotname: {plot}".encode())
    path.write_bytes(data[: len(data) - cut] if cut else data)
    return path


@pytest.fixture(scope="module")
def table():
    return current.read_table(Rules(RULES))


# rule table


def test_metal_limits_at_the_narrow_boundary(table):
    assert table.strip_limit("Metal1", 0.16) == pytest.approx(0.36)
    assert table.strip_limit("Metal1", 0.36) == pytest.approx(0.36)
    assert table.strip_limit("Metal1", 0.365) == pytest.approx(0.365)
    assert table.strip_limit("Metal2", 0.30) == pytest.approx(0.6)
    assert table.strip_limit("Metal2", 0.305) == pytest.approx(0.61)
    assert table.strip_limit("TopMetal1", 1.64) == pytest.approx(24.6)
    assert table.strip_limit("TopMetal2", 2.0) == pytest.approx(32.0)


def test_contact_bar_counts_whole_contacts(table):
    # n contacts and n - 1 spaces of 0.18 um
    assert table.bar_count(0.16) == 1
    assert table.bar_count(0.495) == 1
    assert table.bar_count(0.50) == 2
    assert table.bar_count(1.52) == 5
    assert table.bar_count(1.515) == 4
    assert table.bar_count(0.155) == 0


def copy_rules(tmp_path, text):
    folder = tmp_path / "rules"
    folder.mkdir()
    for name in ("template.toml", "decks.toml"):
        (folder / name).write_text((RULES / name).read_text())
    (folder / "current.toml").write_text(text)
    return Rules(folder)


@pytest.mark.parametrize(
    "change, message",
    [
        (('rule = "CUR.m2"', 'rule = "CUR.m9"'), "must name the rule CUR.m2"),
        (("per_width = 2.0\n", "per_width = -2.0\n"), "not a positive number"),
        (("[balance]", "[balance]\nspare = 1"), "unknown keys"),
        (("[corner]\nname", "[corner]\ncolour = 1\nname"), "exactly name"),
        (("[resistance]\n", "[resistance]\nGatPoly2 = 1\n"), "unknown keys"),
        (("[device.rsil]", "[device.rsil]\nper_width = 1"), "unknown keys"),
        (("[metal.Metal1]", "[metal.Metal1"), "not valid TOML"),
        (("narrow_current = 0.36\n", ""), "needs both narrow_width and narrow_current"),
    ],
)
def test_garbled_rule_table_fails(tmp_path, change, message):
    text = (RULES / "current.toml").read_text()
    assert change[0] in text
    rules = copy_rules(tmp_path, text.replace(change[0], change[1], 1))
    with pytest.raises(CheckError, match=message):
        current.read_table(rules)


def test_missing_rule_table_fails(tmp_path):
    rules = copy_rules(tmp_path, "")
    (rules.directory / "current.toml").unlink()
    with pytest.raises(CheckError, match="current rule file .* does not exist"):
        current.read_table(rules)


def test_rule_texts_name_their_limits(table):
    texts = current.describe_rules(Rules(RULES))
    assert set(texts) == set(current.RULES)
    assert "0.36 mA up to 0.36 um wide and 1 mA per um" in texts["CUR.m1"]
    assert "section 2.15" in texts["CUR.tv2"] and "10 mA" in texts["CUR.tv2"]
    assert "own assumption" in texts["CUR.bar"]


# operating points

HBT = {f"i(@q.xdut.xq1.qnpn13g2[i{terminal}])": value for terminal, value in (("c", 1e-3), ("b", 1e-5), ("e", -1.01e-3))}
RESISTOR = {"v(n.xdut.xr1.nr1#flow(b_re1))": 5e-4, "v(n.xdut.xr1.nr1#flow(b_re2))": -5e-4}


def test_point_is_read(tmp_path):
    point = current.read_point(write_raw(tmp_path / "A1.raw", {"v(vcc)": 3.78, **HBT}))
    assert point.name == "A1"
    assert point.values["i(@q.xdut.xq1.qnpn13g2[ic])"] == pytest.approx(1e-3)


def test_missing_point_fails(tmp_path):
    with pytest.raises(CheckError, match="operating point .*A1.raw does not exist"):
        current.read_point(tmp_path / "A1.raw")


def test_garbled_point_fails(tmp_path):
    path = tmp_path / "A1.raw"
    path.write_bytes(b"\x00\x13garbage" * 50)
    with pytest.raises(CheckError, match="cannot read operating point"):
        current.read_point(path)


def test_truncated_data_fails(tmp_path):
    path = write_raw(tmp_path / "A1.raw", {"v(vcc)": 3.78, **HBT}, cut=8)
    with pytest.raises(CheckError, match="is truncated"):
        current.read_point(path)


def test_truncated_header_fails(tmp_path):
    path = write_raw(tmp_path / "A1.raw", {"v(vcc)": 3.78, **HBT})
    data = path.read_bytes()
    path.write_bytes(data[: data.index(b"Variables:") + 40])
    with pytest.raises(CheckError, match="A1.raw"):
        current.read_point(path)


def test_transient_is_no_operating_point(tmp_path):
    path = write_raw(tmp_path / "A1.raw", {"v(vcc)": 3.78, **HBT}, plot="Transient Analysis")
    with pytest.raises(CheckError, match="no converged operating point"):
        current.read_point(path)


def test_unconverged_point_fails(tmp_path):
    path = write_raw(tmp_path / "A1.raw", {"v(vcc)": float("nan"), **HBT})
    with pytest.raises(CheckError, match="did not converge: v\\(vcc\\)"):
        current.read_point(path)


def schematic(tmp_path, text):
    from rift_check import mapping

    path = tmp_path / "cell.spice"
    path.write_text(text)
    return mapping.read_schematic(path, "cell")


CELL = """.subckt cell A Y VCC VEE
XQ1 VCC A Y VEE npn13G2 Nx=1
XR1 Y VEE VEE rppd w=1u l=2u m=1 b=0
.ends cell
"""


def test_device_currents_in_milliamps(tmp_path):
    _netlist, circuit = schematic(tmp_path, CELL)
    point = current.read_point(write_raw(tmp_path / "A1.raw", {**HBT, **RESISTOR}))
    found = current.device_currents(point, circuit)
    assert found["XQ1"] == pytest.approx({"C": 1.0, "B": 0.01, "E": -1.01})
    assert found["XR1"] == pytest.approx({"A": 0.5, "B": -0.5})


def test_missing_device_current_fails(tmp_path):
    _netlist, circuit = schematic(tmp_path, CELL)
    point = current.read_point(write_raw(tmp_path / "A1.raw", HBT))
    with pytest.raises(CheckError, match="holds no current of XR1"):
        current.device_currents(point, circuit)


# networks and their solution


def node(layer=1, tag=None):
    return (layer, db.Box(0, 0, 10, 10), tag, None)


def test_parallel_paths_share_by_conductance():
    injection = ("device", "XR1", "A")
    nodes = [node(tag=(("external",), 1.0)), node(), node(tag=(injection, 1.0))]
    for order in ((1.0, 3.0), (3.0, 1.0)):
        elements = [(0, 1, 1.0), (1, 2, order[0]), (1, 2, order[1])]
        currents, entering = current.solve(nodes, elements, {injection: [2.0]}, ["p"], table_for_solve(), "net X")
        assert abs(currents[0, 0]) == pytest.approx(2.0)
        shares = sorted(abs(currents[1:, 0]))
        assert shares == pytest.approx([0.5, 1.5])
        assert entering[0] == pytest.approx(-2.0)


def test_shorted_nodes_keep_their_current():
    injection = ("device", "XQ1", "C")
    nodes = [node(tag=(("external",), 1.0)), node(), node(tag=(injection, 1.0))]
    elements = [(0, 1, 0.0), (1, 2, 2.0)]
    currents, _entering = current.solve(nodes, elements, {injection: [1.0]}, ["p"], table_for_solve(), "net X")
    assert abs(currents[:, 0]) == pytest.approx([1.0, 1.0])


def test_unbalanced_net_is_refused():
    first, second = ("device", "XQ1", "E"), ("device", "XR1", "A")
    nodes = [node(tag=(first, 1.0)), node(tag=(second, 1.0))]
    elements = [(0, 1, 1.0)]
    with pytest.raises(CheckError, match="add up to .* at A1, so the operating point does not belong"):
        current.solve(nodes, elements, {first: [1.0, 1.0], second: [-1.0, -0.9]}, ["A0", "A1"], table_for_solve(), "net T")
    currents, _entering = current.solve(nodes, elements, {first: [1.0, 1.0], second: [-1.0, -1.0005]}, ["A0", "A1"], table_for_solve(), "net T")
    assert abs(currents[0]) == pytest.approx([1.0, 1.0], rel=1e-3)


def table_for_solve():
    return current.read_table(Rules(RULES))


def strip_network(widths, table):
    """Metal2 strips 10 um long between two bars 4 um wide, which are the pin and the terminal."""
    shapes = db.Region(db.Box(0, 0, 4000, 6000)) + db.Region(db.Box(14000, 0, 18000, 6000))
    bottom = 1000
    for width in widths:
        shapes += db.Region(db.Box(4000, bottom, 14000, bottom + width))
        bottom += width + 1000
    shapes.merge()
    geometry = {name: db.Region() for name in current.CONDUCTORS + tuple(current.CUT_LAYERS)}
    geometry["Metal2"] = shapes
    ports = [
        current.Port("Metal2", [db.Polygon(db.Box(0, 0, 4000, 6000))], ("external",)),
        current.Port("Metal2", [db.Polygon(db.Box(14000, 0, 18000, 6000))], ("device", "XR1", "A")),
    ]
    nodes, elements = current.extract_network(geometry, ports, table, DBU, "net X")
    return geometry, nodes, elements


@pytest.mark.parametrize("widths", [(500, 1000), (1000, 500)])
def test_strip_current_matches_a_hand_calculation(table, widths):
    geometry, nodes, elements = strip_network(widths, table)
    currents, _entering = current.solve(nodes, elements, {("device", "XR1", "A"): [3.0]}, ["p"], table, "net X")
    findings, strips, _cuts = current._judge_elements("X", nodes, elements, currents, ["p"], geometry, table, DBU)

    # 10 um strips of 0.5 and 1.0 um share 3 mA as 1 : 2; the bars, fed all
    # along, add a little of their own resistance to each side
    by_width = {}
    for finding in findings:
        width = round(float(finding.text.split()[2]), 3)
        by_width[width] = max(by_width.get(width, 0), finding.current)
    assert by_width[0.5] == pytest.approx(1.0, rel=0.01)
    assert by_width[1.0] == pytest.approx(2.0, rel=0.01)
    assert strips >= 2


def test_joints_split_a_u_into_its_parts():
    region = db.Region([db.Box(0, 0, 8000, 1200), db.Box(0, 1200, 300, 9000), db.Box(7700, 1200, 8000, 9000)])
    region.merge()
    found = current.joints(region)
    assert (150, 1200) in found
    assert len(found) == 2
    assert all(region.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() for x, y in found)


def test_strip_width_follows_the_narrow_part():
    region = db.Region([db.Box(0, 0, 8000, 1200), db.Box(0, 1200, 300, 9000)])
    region.merge()
    polygons = [(polygon, polygon.bbox()) for polygon in region.each()]
    riser = current.strip_width(polygons, db.Box(0, 1200, 300, 1200), db.Box(0, 9000, 300, 9000))
    bar = current.strip_width(polygons, db.Box(150, 0, 150, 1200), db.Box(8000, 0, 8000, 1200))
    assert riser == 300
    assert bar == 1200


# findings and violations


def finding(ratio, point="A1", marker=db.Box(0, 0, 100, 100), rule="CUR.m1", net="T"):
    return current.Finding(rule, net, ratio, ratio * 0.36, 0.36, point, marker, "Metal1 strip 0.300 um wide")


@pytest.mark.parametrize("reverse", [False, True])
def test_touching_failures_give_one_violation_with_the_largest_current(reverse):
    findings = [finding(1.2, "A0", db.Box(0, 0, 100, 100)), finding(1.5, "A1", db.Box(100, 0, 200, 100))]
    if reverse:
        findings.reverse()
    violations = current._violations(findings)
    assert len(violations) == 1
    assert "0.540 mA at A1" in violations[0].message


def test_limit_itself_passes_and_just_past_fails():
    assert current._violations([finding(1.0)]) == []
    assert current._violations([finding(0.36e-3 * 1000 / 0.36)]) == []
    assert len(current._violations([finding(1.0001)])) == 1


def test_port_is_cut_into_pieces_along_its_length():
    pieces = current.port_pieces(db.Polygon(db.Box(0, 0, 1000, 160)), 250)
    assert [piece.bbox() for piece in pieces] == [db.Box(x, 0, x + 250, 160) for x in range(0, 1000, 250)]
    pieces = current.port_pieces(db.Polygon(db.Box(0, 0, 70, 900)), 250)
    assert len(pieces) == 4 and sum(piece.area() for piece in pieces) == 70 * 900
    assert current.port_pieces(db.Polygon(db.Box(0, 0, 190, 190)), 250) == [db.Polygon(db.Box(0, 0, 190, 190))]


def test_separate_failures_stay_separate():
    violations = current._violations([finding(1.2, marker=db.Box(0, 0, 100, 100)), finding(1.3, marker=db.Box(500, 0, 600, 100))])
    assert len(violations) == 2


@pytest.mark.parametrize("order", [(0.4, 0.9), (0.9, 0.4)])
def test_largest_current_over_points_is_kept(table, order):
    geometry, nodes, elements = strip_network((1000,), table)
    currents, _entering = current.solve(nodes, elements, {("device", "XR1", "A"): list(order)}, ["first", "second"], table, "net X")
    findings, _strips, _cuts = current._judge_elements("X", nodes, elements, currents, ["first", "second"], geometry, table, DBU)
    largest = max(findings, key=lambda item: item.current)
    assert largest.current == pytest.approx(0.9)
    assert largest.point == ("second" if order[1] > order[0] else "first")


def test_empty_ports_fail(table):
    geometry = {name: db.Region() for name in current.CONDUCTORS + tuple(current.CUT_LAYERS)}
    geometry["Metal2"] = db.Region(db.Box(0, 0, 1000, 1000))
    ports = [current.Port("Metal2", [db.Polygon(db.Box(5000, 5000, 5500, 5500))], ("device", "XQ1", "E"))]
    with pytest.raises(CheckError, match="XQ1 E lies off the net's conductors"):
        current.extract_network(geometry, ports, table, DBU, "net E1")
