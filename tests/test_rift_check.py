import json
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from layout import devices, layers, shapes
from rift_check import devices as recognition
from rift_check import symmetry, tap_ring
from rift_check.cli import main
from rift_check.declarations import Pair

RULES = Path(__file__).resolve().parent.parent / "rules"
SPACING = 10000

SCHEMATIC = """* two HBTs, each in its own tap ring
.subckt pair C1 B1 E1 C2 B2 E2 VEE
XQA C1 B1 E1 VEE npn13G2 Nx={first}
XQB C2 B2 E2 VEE npn13G2 Nx={second}
.ends pair
"""

DECLARATION = """schematic = "pair.spice"

[ports]
ground = ["VEE"]

[[pair]]
devices = ["XQA", "XQB"]
symmetry = "mirror"
axis = "vertical"
at = 5.0
"""


def draw_pair(folder, nx=(1, 1), extra=None, schematic=None, declaration=DECLARATION):
    """Two npn13G2 mirrored about x = 5 um, each in a contacted ring tied to a labelled VEE strip."""
    layout = shapes.new_layout()
    cell = layout.create_cell("pair")
    rings = []
    for index, count in enumerate(nx):
        child = devices.npn13G2(layout, count)
        width = devices.NPN_PITCH * (count - 1)
        x = 0 if index == 0 else SPACING - width
        instance = devices.place(cell, child, x, 0, 2 if index else 0, bool(index))
        rings.append(devices.tap_ring(cell, instance))
        pins = devices.terminals(instance)
        shapes.label(cell, "Metal1", pins["C"], f"C{index + 1}")
        shapes.label(cell, "Metal1", pins["B"], f"B{index + 1}")
        shapes.label(cell, "Metal2", pins["E"], f"E{index + 1}")

    # strip joining the rings' bottom sides
    first, second = rings
    strip = db.Box(first.outer.left, first.outer.bottom, second.outer.right, first.inner.bottom)
    shapes.rectangle(cell, layers.METAL1, strip)
    shapes.label(cell, "Metal1", db.Box(4000, strip.bottom, 6000, strip.top), "VEE")
    if extra:
        extra(layout, cell)
    folder.mkdir(parents=True, exist_ok=True)
    shapes.write_gds(layout, folder / "pair.gds", cell)
    (folder / "pair.spice").write_text(schematic or SCHEMATIC.format(first=nx[0], second=nx[1]))
    (folder / "pair.toml").write_text(declaration)
    return folder


def run(folder, *extra, cell="pair"):
    argv = [str(folder / f"{cell}.gds"), "--cell", cell, "--rules", str(RULES), "--declaration", str(folder / f"{cell}.toml"), "--report", str(folder / "report"), *extra]
    return main(argv)


def result(folder, cell="pair"):
    return json.loads((folder / "report" / f"{cell}.json").read_text())


def test_clean_pair(tmp_path, capsys):
    folder = draw_pair(tmp_path)
    assert run(folder, "--deck", "a,d") == 0
    report = result(folder)
    assert report["result"] == "clean"
    assert sorted(report["devices"]) == ["XQA", "XQB"]
    assert "result: clean" in capsys.readouterr().out

    # the marker database opens and holds one category per rule
    database = rdb.ReportDatabase("")
    database.load(str(folder / "report" / "pair.lyrdb"))
    categories = {category.name() for category in database.each_category()}
    assert categories == set(symmetry.RULES) | set(tap_ring.RULES)
    assert database.num_items() == 0


def test_nx_off_by_one_in_both_orders(tmp_path):
    for nx in ((1, 2), (2, 1)):
        folder = draw_pair(tmp_path / f"nx{nx[0]}{nx[1]}", nx)
        assert run(folder, "--deck", "a") == 1
        rules = [violation["rule"] for violation in result(folder)["violations"]]
        assert "SYM.a" in rules
        database = rdb.ReportDatabase("")
        database.load(str(folder / "report" / "pair.lyrdb"))
        assert database.num_items() == len(rules)


def test_difference_area_matches_hand_calculation(tmp_path):
    # a Metal2 sliver 5 nm deep and 0.5 um long inside the halo of XQA only
    window_left = -2450 - 900 - 1000

    def sliver(layout, cell):
        shapes.rectangle(cell, layers.METAL2, db.Box(window_left - 300, 0, window_left + 5, 500))

    folder = draw_pair(tmp_path, extra=sliver)
    assert run(folder, "--deck", "a") == 1
    messages = [violation["message"] for violation in result(folder)["violations"]]
    assert messages == ["XQA/XQB: Metal2.drawing differ within 1 um under the mirror about a vertical axis at 5 um (0.0025 um2)"]


def test_ring_without_contacts(tmp_path):
    def strip_contacts(layout, cell):
        index = layout.layer(layers.CONT)
        for shape in list(cell.shapes(index).each()):
            if shape.box.left > 5000:
                cell.shapes(index).erase(shape)

    folder = draw_pair(tmp_path, extra=strip_contacts)
    assert run(folder, "--deck", "d") == 1
    violations = result(folder)["violations"]
    assert [(violation["rule"], violation["devices"]) for violation in violations] == [("RING.d", ["XQB"])]


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda folder: (folder / "pair.gds").unlink(), "does not exist"),
        (lambda folder: (folder / "pair.gds").write_bytes(b"\x00\x06garbage" * 20), "cannot read layout"),
        (lambda folder: (folder / "pair.spice").unlink(), "does not exist"),
        (lambda folder: (folder / "pair.toml").write_text("[[pair]\n"), "not valid TOML"),
        (lambda folder: (folder / "pair.toml").write_text(DECLARATION + "halo = 2\n"), "unknown keys halo"),
        (lambda folder: (folder / "pair.toml").write_text(DECLARATION.replace('"XQB"', '"XQZ"')), "names XQZ"),
        (lambda folder: (folder / "pair.toml").write_text(DECLARATION.replace('"mirror"', '"rotation"')), "symmetry must be"),
        (lambda folder: (folder / "pair.toml").write_text(DECLARATION.replace("at = 5.0", "at = 5.001")), "does not map"),
        (lambda folder: (folder / "pair.toml").write_text(DECLARATION.replace('"VEE"', '"VSS"')), "ports.ground names VSS"),
        (lambda folder: (folder / "pair.toml").write_text(DECLARATION + '[[unpaired]]\ndevices = ["XQA"]\n'), "must hold exactly devices and reason"),
        (lambda folder: (folder / "pair.toml").write_text(DECLARATION + '[[unpaired]]\ndevices = ["XQA"]\nreason = "spare"\n'), "XQA is already declared"),
        (lambda folder: (folder / "pair.toml").write_text(DECLARATION.split("[[pair]]")[0] + '[[unpaired]]\ndevices = ["XQZ"]\nreason = "spare"\n'), "unpaired names XQZ"),
        (lambda folder: (folder / "pair.spice").write_text(SCHEMATIC.format(first=1, second=1).replace("XQB C2 B2 E2 VEE npn13G2 Nx=1\n", "")), "layout devices with no schematic device"),
        (lambda folder: (folder / "pair.spice").write_text(SCHEMATIC.format(first=1, second=1).replace("XQB", "QB")), "only the kit's npn13G2"),
    ],
)
def test_bad_input_is_an_error(tmp_path, capsys, change, message):
    folder = draw_pair(tmp_path)
    change(folder)
    assert run(folder) == 2
    assert message in capsys.readouterr().err
    assert not (folder / "report").exists()


def test_unknown_layer_is_an_error(tmp_path, capsys):
    folder = draw_pair(tmp_path, extra=lambda layout, cell: cell.shapes(layout.layer(1000, 0)).insert(db.Box(0, 0, 100, 100)))
    assert run(folder) == 2
    assert "1000/0" in capsys.readouterr().err


def test_unknown_cell_and_deck(tmp_path, capsys):
    folder = draw_pair(tmp_path)
    assert main([str(folder / "pair.gds"), "--cell", "other", "--rules", str(RULES), "--declaration", str(folder / "pair.toml")]) == 2
    assert "has no cell other" in capsys.readouterr().err
    assert run(folder, "--deck", "c") == 2
    assert "not built yet" in capsys.readouterr().err
    assert run(folder, "--deck", "e") == 2
    assert "unknown deck 'e'" in capsys.readouterr().err


def test_operating_points_go_with_deck_b(tmp_path, capsys):
    folder = draw_pair(tmp_path)
    assert run(folder) == 2
    assert "deck b needs the cell's operating points" in capsys.readouterr().err
    assert run(folder, "--deck", "a", "--op", str(folder / "A1.raw")) == 2
    assert "only deck b reads operating points" in capsys.readouterr().err
    assert run(folder, "--deck", "b", "--op", str(folder / "A1.raw")) == 2
    assert "A1.raw does not exist" in capsys.readouterr().err


def test_missing_kit_is_an_error(tmp_path, capsys, monkeypatch):
    folder = draw_pair(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run(folder) == 2
    assert "layer map" in capsys.readouterr().err


class Bands:
    def __init__(self, polygons):
        self.polygons = polygons

    def each(self):
        return iter(self.polygons)


def test_smallest_ring_in_both_orders():
    trans = db.Box(0, 0, 4900, 5310)

    def ring(margin, width):
        polygon = db.Polygon(trans.enlarged(margin + width))
        polygon.insert_hole(trans.enlarged(margin))
        return polygon

    own, guard = ring(200, 500), ring(5000, 500)
    for order in ((own, guard), (guard, own)):
        polygon, hole = tap_ring._ring_around(Bands(list(order)), trans)
        assert polygon == own and hole.bbox() == trans.enlarged(200)


def test_direction_in_both_orders():
    assert recognition._facing(db.Vector(0, 2000)) == recognition.UP
    assert recognition._facing(db.Vector(0, -2000)) == recognition.DOWN
    assert recognition._facing(db.Vector(2000, 100)) == recognition.RIGHT
    assert recognition._facing(db.Vector(-2000, 100)) == recognition.LEFT


def test_axis_between_database_units():
    pair = Pair("XQA", "XQB", "mirror", "vertical")
    assert symmetry.transformation(pair, db.Box(0, 0, 10, 10), db.Box(21, 0, 30, 10)) is None
    mapped = db.Box(0, 0, 10, 10).transformed(symmetry.transformation(pair, db.Box(0, 0, 10, 10), db.Box(20, 0, 30, 10)))
    assert mapped == db.Box(20, 0, 30, 10)


def test_unrecognised_device_is_an_error(tmp_path, capsys):
    def long_emitter(layout, cell):
        cell.shapes(layout.layer(layers.EMWIND)).insert(db.Box(-35, 450, 35, 500))

    folder = draw_pair(tmp_path, extra=long_emitter)
    assert run(folder) == 2
    assert "not the npn13G2 emitter" in capsys.readouterr().err


# deck b on a cell with no logic

PAIR_CURRENTS = {"i(@q.xdut.xqa.qnpn13g2[ic])": 1e-3, "i(@q.xdut.xqa.qnpn13g2[ib])": 1e-5, "i(@q.xdut.xqa.qnpn13g2[ie])": -1.01e-3}
PAIR_CURRENTS.update({name.replace("xqa", "xqb"): 0.0 for name in PAIR_CURRENTS})
NO_LOGIC = 'logic = false\n' + DECLARATION.replace("[[pair]]", "{pins}\n[[pair]]")


def pin_entries(currents):
    return "".join(f'[[pin_current]]\npin = "{pin}"\ncurrent = {value}\ndriver = "a stated source"\n\n' for pin, value in currents.items())


def no_logic_pair(tmp_path, currents):
    from test_current import write_raw

    text = NO_LOGIC.replace("{pins}", pin_entries(currents))
    folder = draw_pair(tmp_path, declaration=text.replace("\n[ports]", "\n[ports]", 1))
    write_raw(folder / "dc.raw", PAIR_CURRENTS)
    return folder


DECLARED = {"C1": 1.0, "B1": 0.01, "E1": -1.01, "C2": 0, "B2": 0, "E2": 0}


def test_declared_pin_currents_pass(tmp_path, capsys):
    folder = no_logic_pair(tmp_path, DECLARED)
    assert run(folder, "--deck", "b", "--op", str(folder / "dc.raw")) == 0, capsys.readouterr().err
    assert result(folder)["figures"]["b"]["points"] == ["dc"]


def test_undeclared_pin_of_a_cell_with_no_logic_fails(tmp_path, capsys):
    folder = no_logic_pair(tmp_path, {pin: value for pin, value in DECLARED.items() if pin != "B2"})
    assert run(folder, "--deck", "b", "--op", str(folder / "dc.raw")) == 2
    assert "every pin needs a declared current" in capsys.readouterr().err


@pytest.mark.parametrize("pin, value", [("C1", 0.9), ("C1", 1.1), ("C2", 0.05)])
def test_pin_current_unlike_its_declaration_fails(tmp_path, capsys, pin, value):
    folder = no_logic_pair(tmp_path, {**DECLARED, pin: value})
    assert run(folder, "--deck", "b", "--op", str(folder / "dc.raw")) == 2
    assert f"pin {pin} carries" in capsys.readouterr().err


def test_pin_current_on_a_supply_or_no_pin_fails(tmp_path, capsys):
    folder = no_logic_pair(tmp_path / "supply", {**DECLARED, "VEE": 0})
    assert run(folder, "--deck", "b", "--op", str(folder / "dc.raw")) == 2
    assert "names the supply VEE" in capsys.readouterr().err
    folder = no_logic_pair(tmp_path / "none", {**DECLARED, "X9": 0})
    assert run(folder, "--deck", "b", "--op", str(folder / "dc.raw")) == 2
    assert "names X9, which is no port" in capsys.readouterr().err


@pytest.mark.parametrize(
    "entry, message",
    [
        ('[[pin_current]]\npin = "C1"\ncurrent = 1.0\n', "exactly pin, current and driver"),
        ('[[pin_current]]\npin = "C1"\ncurrent = "1 mA"\ndriver = "a source"\n', "not a current in mA"),
        ('[[pin_current]]\npin = "C1"\ncurrent = nan\ndriver = "a source"\n', "not a current in mA"),
        ('[[pin_current]]\npin = "C1"\ncurrent = 1.0\ndriver = " "\n', "must state the driver model"),
        ('[[pin_current]]\npin = "C1"\ncurrent = 1.0\ndriver = "a"\n\n[[pin_current]]\npin = "c1"\ncurrent = 1.0\ndriver = "a"\n', "declared twice"),
        ("pin_current = 3\n", "array of tables"),
    ],
)
def test_garbled_pin_current_fails(tmp_path, capsys, entry, message):
    # a plain key must come before the first table of the file
    text = "logic = false\n" + (entry + DECLARATION if entry.startswith("pin_current =") else DECLARATION + "\n" + entry)
    folder = draw_pair(tmp_path, declaration=text)
    assert run(folder, "--deck", "a") == 2
    assert message in capsys.readouterr().err


def test_pin_current_needs_a_cell_without_logic(tmp_path, capsys):
    folder = draw_pair(tmp_path, declaration=DECLARATION + '\n[[pin_current]]\npin = "C1"\ncurrent = 1.0\ndriver = "a"\n')
    assert run(folder, "--deck", "a") == 2
    assert "only for a cell with no logic" in capsys.readouterr().err
    folder = draw_pair(tmp_path / "word", declaration='logic = "no"\n' + DECLARATION)
    assert run(folder, "--deck", "a") == 2
    assert "logic must be true or false" in capsys.readouterr().err


def test_pin_shape_on_an_internal_net_lets_no_current_out(tmp_path, capsys):
    from test_current import write_raw

    schematic = SCHEMATIC.replace("pair C1 B1 E1 C2 B2 E2 VEE", "pair C1 B1 E1 C2 B2 VEE").format(first=1, second=1)
    folder = draw_pair(tmp_path, schematic=schematic)
    currents = {name.replace("xqa", "xqb"): value for name, value in PAIR_CURRENTS.items() if "xqa" in name}
    currents.update({name: 0.0 for name in PAIR_CURRENTS if "xqa" in name})
    write_raw(folder / "A1.raw", currents)
    assert run(folder, "--deck", "b", "--op", str(folder / "A1.raw")) == 2
    assert "net E2: device currents" in capsys.readouterr().err
