import klayout.db as db
import klayout.rdb as rdb
import pytest

from layout import devices, layers, shapes
from rift_check import declarations, mapping
from rift_check.declarations import Pair
from rift_check.errors import CheckError
from test_rift_check import DECLARATION, SCHEMATIC, draw_pair, result, run

PITCH = 30000
NWELL = db.LayerInfo(31, 0, "NWell.drawing")
PIN_LAYERS = {(pin.layer, pin.datatype) for _drawing, pin, _text in layers.METALS.values()}
PINS = ("C1", "B1", "E1", "C2", "B2", "E2")

# placements of the pair cell, whose pair is mirrored about x = 5 um
R0 = db.Trans(db.Trans.R0, db.Vector(0, 0))
MY = db.Trans(db.Trans.M90, db.Vector(PITCH + 10000, 0))
MX = db.Trans(db.Trans.M0, db.Vector(2 * PITCH, 20000))
R180 = db.Trans(db.Trans.R180, db.Vector(3 * PITCH + 10000, 20000))
R90 = db.Trans(db.Trans.R90, db.Vector(4 * PITCH + 10000, 0))

BLOCK_DECLARATION = """schematic = "block.spice"

[ports]
ground = ["VEE"]

[cells]
pair = "pair.toml"
"""


def draw_block(folder, placements, extra=None, declaration=BLOCK_DECLARATION, cell_name="pair", draw=draw_pair):
    """A pair cell, by default that of test_rift_check, placed once per transformation in a block, its pins labelled at top level."""
    draw(folder)
    layout = db.Layout()
    layout.read(str(folder / "pair.gds"))
    pair = layout.cell("pair")
    pair.name = cell_name
    block = layout.create_cell("block")
    for index, trans in enumerate(placements):
        block.insert(db.CellInstArray(pair.cell_index(), trans))
        for layer in layout.layer_indexes():
            info = layout.get_info(layer)
            for shape in pair.shapes(layer).each():
                if shape.is_text():
                    text = shape.text
                    name = text.string if text.string == "VEE" else f"{text.string}_{index}"
                    block.shapes(layer).insert(db.Text(name, trans * text.trans))
                elif (info.layer, info.datatype) in PIN_LAYERS:
                    block.shapes(layer).insert(shape.polygon.transformed(trans))
    if extra:
        extra(layout, block)
    shapes.write_gds(layout, folder / "block.gds", block)

    ports = " ".join(f"{pin}_{index}" for index in range(len(placements)) for pin in PINS)
    calls = "\n".join(f"Xu{index} " + " ".join(f"{pin}_{index}" for pin in PINS) + " VEE pair" for index in range(len(placements)))
    (folder / "block.spice").write_text(f"* pair cells in a block\n.include pair.spice\n.subckt block {ports} VEE\n{calls}\n.ends block\n")
    (folder / "block.toml").write_text(declaration)
    return folder


def run_block(folder, *extra):
    return run(folder, *extra, cell="block")


def block_report(folder):
    return result(folder, cell="block")


def rules_of(report):
    return sorted((violation["rule"], tuple(violation["devices"])) for violation in report["violations"])


def test_every_placement_takes_its_cells_pairs(tmp_path):
    folder = draw_block(tmp_path, (R0, MY, MX, R180, R90))
    assert run_block(folder, "--deck", "a,d") == 0
    report = block_report(folder)
    assert sorted(report["devices"]) == sorted(f"U{index}.{name}" for index in range(5) for name in ("XQA", "XQB"))
    assert report["checked"]["a"] == "5 declared pairs"


def test_hierarchical_schematic_names_devices_and_nets_by_path(tmp_path):
    (tmp_path / "nested.spice").write_text(
        ".subckt top A B\nXm1 A B middle\nXm2 B A middle\n.ends\n"
        ".subckt middle P Q\nXl1 P I leaf\nXR1 I Q VEE rppd w=1u l=2u\n.ends\n"
        ".subckt leaf U V\nXQ1 U U V V npn13G2 Nx=1\n.ends\n"
    )
    _netlist, circuit, instances = mapping.read_design(tmp_path / "nested.spice", "top")
    assert sorted(device.name for device in circuit.each_device()) == ["M1.L1.XQ1", "M1.XR1", "M2.L1.XQ1", "M2.XR1"]
    assert [(instance.path, instance.cell, instance.pins) for instance in instances] == [
        ("M1", "MIDDLE", {"P": "A", "Q": "B"}),
        ("M1.L1", "LEAF", {"U": "A", "V": "M1.I"}),
        ("M2", "MIDDLE", {"P": "B", "Q": "A"}),
        ("M2.L1", "LEAF", {"U": "B", "V": "M2.I"}),
    ]


@pytest.mark.parametrize(
    "text, message",
    [
        (".subckt top A B\nXone A B missing_cell\n.ends\n", "subcircuit MISSING_CELL, called as ONE in TOP, is not given"),
        (".subckt top A B\nXone A B empty\n.ends\n.subckt empty P Q\n.ends\n", "holds no npn13G2, rppd or rsil and calls nothing"),
        (".subckt top A B\nXone A B first\n.ends\n.subckt first P Q\nXtwo P Q second\nXQ1 P P Q Q npn13G2 Nx=1\n.ends\n"
         ".subckt second P Q\nXthree P Q first\n.ends\n", "a loop of subcircuit calls"),
        (".subckt top A B\n.ends\n", "subcircuit top holds no npn13G2, rppd or rsil, nor calls one"),
    ],
)
def test_broken_hierarchy_is_an_error(tmp_path, text, message):
    (tmp_path / "broken.spice").write_text(text)
    with pytest.raises(CheckError, match=message):
        mapping.read_design(tmp_path / "broken.spice", "top")


def test_missing_subcircuit_of_a_block_stops_the_check(tmp_path, capsys):
    folder = draw_block(tmp_path, (R0,))
    (folder / "block.spice").write_text((folder / "block.spice").read_text().replace(" VEE pair", " VEE pairs"))
    assert run_block(folder, "--deck", "a") == 2
    assert "subcircuit PAIRS, called as U0 in BLOCK, is not given" in capsys.readouterr().err


@pytest.mark.parametrize(
    "trans, axis, at",
    [
        (db.Trans(db.Trans.R0, db.Vector(1000, 7000)), "vertical", 6000),
        (db.Trans(db.Trans.M90, db.Vector(30000, 0)), "vertical", 25000),
        (db.Trans(db.Trans.M0, db.Vector(2000, 9000)), "vertical", 7000),
        (db.Trans(db.Trans.R180, db.Vector(30000, 0)), "vertical", 25000),
        (db.Trans(db.Trans.R90, db.Vector(0, 3000)), "horizontal", 8000),
        (db.Trans(db.Trans.R270, db.Vector(0, 3000)), "horizontal", -2000),
    ],
)
def test_pair_axis_follows_the_placement(trans, axis, at):
    pair = Pair("XQA", "XQB", "mirror", "vertical", 5000)
    placed = declarations.instance_pair(pair, "U3", db.ICplxTrans(trans))
    assert (placed.first, placed.second, placed.axis, placed.at) == ("U3.XQA", "U3.XQB", axis, at)


def test_half_unit_axis_and_translation_keep_their_form():
    placed = declarations.instance_pair(Pair("XQA", "XQB", "mirror", "horizontal", 2502.5), "U", db.ICplxTrans(db.Trans(db.Trans.M0, db.Vector(0, 10000))))
    assert (placed.axis, placed.at) == ("horizontal", 7497.5)
    placed = declarations.instance_pair(Pair("XQA", "XQB", "translation"), "U", db.ICplxTrans(db.Trans(db.Trans.R90, db.Vector(0, 0))))
    assert (placed.symmetry, placed.axis, placed.at) == ("translation", None, None)


def test_block_wiring_above_metal1_is_reported_and_below_fails(tmp_path):
    # a strip beside XQA's outline, inside its halo, where XQB's halo holds nothing
    strip = db.Box(-4000, -1000, -3500, 1000)

    def over(info):
        return lambda layout, block: block.shapes(layout.layer(info)).insert(strip)

    folder = draw_block(tmp_path / "metal3", (R0, MY), extra=over(layers.METAL3))
    assert run_block(folder, "--deck", "a") == 0
    report = block_report(folder)
    assert [(entry["rule"], entry["devices"]) for entry in report["reported"]] == [("SYM.e", ["U0.XQA", "U0.XQB"])]
    assert "Metal3.drawing" in report["reported"][0]["message"]

    # the marker browser shows the reported entry on the block, in block coordinates
    database = rdb.ReportDatabase("")
    database.load(str(folder / "report" / "block.lyrdb"))
    assert database.top_cell_name == "block"
    items = list(database.each_item())
    assert [database.category_by_id(item.category_id()).name() for item in items] == ["SYM.e"]
    boxes = [value.box() for value in items[0].each_value() if value.is_box()]
    polygons = [value.polygon() for value in items[0].each_value() if value.is_polygon()]
    assert any(shape.bbox().contains(db.DPoint(-3.75, 0)) for shape in boxes + polygons)

    for info in (layers.METAL1, layers.VIA1):
        folder = draw_block(tmp_path / info.name, (R0, MY), extra=over(info))
        assert run_block(folder, "--deck", "a") == 1
        assert rules_of(block_report(folder)) == [("SYM.c", ("U0.XQA", "U0.XQB"))]


def test_a_router_via_cell_in_a_halo_is_block_wiring(tmp_path):
    # the router's vias come into the GDS as small cells of their own, which
    # are the block's wiring and not placed cells of the library
    def via(layout, block):
        stack = layout.create_cell("via_stack")
        for info in (layers.METAL2, layers.VIA2, layers.METAL3):
            stack.shapes(layout.layer(info)).insert(db.Box(-200, -200, 200, 200))
        block.insert(db.CellInstArray(stack.cell_index(), db.Trans(db.Vector(-3700, 0))))

    folder = draw_block(tmp_path, (R0,), extra=via)
    assert run_block(folder, "--deck", "a") == 0
    reported = block_report(folder)["reported"]
    assert [(entry["rule"], entry["devices"]) for entry in reported] == [("SYM.e", ["U0.XQA", "U0.XQB"])]
    assert all(name in reported[0]["message"] for name in ("Metal2.drawing", "Via2.drawing", "Metal3.drawing"))


STACK_DECLARATION = DECLARATION.split("[[pair]]")[0] + '[[pair]]\ndevices = ["XQA", "XQB"]\nsymmetry = "translation"\n'


def draw_stack(folder):
    """Two npn13G2 in the same orientation, XQB 12 um above XQA, each in a contacted ring tied to a VEE spine at the left."""
    layout = shapes.new_layout()
    cell = layout.create_cell("pair")
    rings = []
    for index in range(2):
        instance = devices.place(cell, devices.npn13G2(layout, 1), 0, index * 12000)
        rings.append(devices.tap_ring(cell, instance))
        pins = devices.terminals(instance)
        shapes.label(cell, "Metal1", pins["C"], f"C{index + 1}")
        shapes.label(cell, "Metal1", pins["B"], f"B{index + 1}")
        shapes.label(cell, "Metal2", pins["E"], f"E{index + 1}")
    # equal stubs from each ring to a spine beyond both halos
    first, second = rings
    spine = db.Box(first.outer.left - 5000, first.outer.bottom, first.outer.left - 4000, second.outer.top)
    shapes.rectangle(cell, layers.METAL1, spine)
    for ring in rings:
        shapes.rectangle(cell, layers.METAL1, db.Box(spine.right, ring.outer.bottom, ring.inner.left, ring.inner.bottom))
    shapes.label(cell, "Metal1", db.Box(spine.left, spine.bottom, spine.right, spine.bottom + 1000), "VEE")
    folder.mkdir(parents=True, exist_ok=True)
    shapes.write_gds(layout, folder / "pair.gds", cell)
    (folder / "pair.spice").write_text(SCHEMATIC.format(first=1, second=1))
    (folder / "pair.toml").write_text(STACK_DECLARATION)
    return folder


@pytest.mark.parametrize("trans", [R0, MX, R180, R90], ids=["R0", "MX", "R180", "R90"])
def test_stacked_pair_keeps_its_translation_in_any_placement(tmp_path, trans):
    # XQB is XQA moved up, so under MX or R180 the move points down and under R90 sideways
    folder = draw_block(tmp_path, (trans,), draw=draw_stack)
    assert run_block(folder, "--deck", "a,d") == 0, block_report(folder)["violations"]
    assert block_report(folder)["checked"]["a"] == "1 declared pairs"


@pytest.mark.parametrize("intruded", [0, 1])
def test_a_neighbours_shape_fails_only_its_own_placement(tmp_path, intruded):
    # a placed cell of another kind with Activ in one pair's halo, in the
    # first placement or the second, so the verdict found once in the pair
    # cell must not carry over to the intruded placement
    def neighbour(layout, block):
        other = layout.create_cell("intruder")
        other.shapes(layout.layer(layers.ACTIV)).insert(db.Box(0, 0, 300, 2000))
        block.insert(db.CellInstArray(other.cell_index(), db.Trans(db.Vector(intruded * PITCH - 4000, -1000))))

    folder = draw_block(tmp_path, (R0, db.Trans(db.Vector(PITCH, 0))), extra=neighbour)
    assert run_block(folder, "--deck", "a") == 1
    assert rules_of(block_report(folder)) == [("SYM.c", (f"U{intruded}.XQA", f"U{intruded}.XQB"))]


@pytest.mark.parametrize("broken", [0, 1])
def test_a_ring_broken_by_the_block_fails_only_its_own_placement(tmp_path, broken):
    # NWell over XQB's ring in one placement only takes that ring's pSD diffusion out of the tie
    def well(layout, block):
        block.shapes(layout.layer(NWELL)).insert(db.Box(broken * PITCH + 12000, -1000, broken * PITCH + 13500, 1000))

    folder = draw_block(tmp_path, (R0, db.Trans(db.Vector(PITCH, 0))), extra=well)
    assert run_block(folder, "--deck", "d") == 1
    assert rules_of(block_report(folder)) == [("RING.a", (f"U{broken}.XQB",))]


def test_supply_in_pieces_is_one_net(tmp_path):
    # the two placements' VEE strips touch nothing of each other, and only the declared ground is joined
    folder = draw_block(tmp_path, (R0, db.Trans(db.Vector(PITCH, 0))))
    assert run_block(folder, "--deck", "d") == 0
    notes = block_report(folder)["notes"]
    assert "VEE lies in pieces that meet only outside block, and they are joined through their pins" in notes


@pytest.mark.parametrize(
    "declaration, message",
    [
        (BLOCK_DECLARATION.replace('pair = "pair.toml"', "pair = 3"), "cells.pair must be the path of a cell declaration"),
        ("cells = 4\n" + BLOCK_DECLARATION.split("[cells]")[0], "cells must be a table"),
        (BLOCK_DECLARATION.replace('pair = "pair.toml"', 'pair = "absent.toml"'), "absent.toml does not exist"),
        (BLOCK_DECLARATION + 'PAIR = "pair.toml"\n', "cells names PAIR twice"),
    ],
)
def test_garbled_cells_table_is_an_error(tmp_path, capsys, declaration, message):
    folder = draw_block(tmp_path, (R0,), declaration=declaration)
    assert run_block(folder, "--deck", "a") == 2
    assert message in capsys.readouterr().err


def test_cell_declaration_of_a_block_instance_must_be_a_cells(tmp_path, capsys):
    folder = draw_block(tmp_path, (R0,))
    (folder / "pair.toml").write_text((folder / "pair.toml").read_text() + '\n[cells]\nother = "other.toml"\n')
    assert run_block(folder, "--deck", "a") == 2
    assert "declares cells of its own" in capsys.readouterr().err


def test_instance_ground_must_be_a_pin(tmp_path, capsys):
    folder = draw_block(tmp_path, (R0,))
    (folder / "pair.toml").write_text((folder / "pair.toml").read_text().replace('ground = ["VEE"]', 'ground = ["VSS"]'))
    assert run_block(folder, "--deck", "a") == 2
    assert "ground VSS is no pin of the subcircuit PAIR, called as U0" in capsys.readouterr().err


def test_joined_supply_label_without_a_pin_is_an_error(tmp_path, capsys):
    def bare_label(layout, block):
        block.shapes(layout.layer(layers.METAL1_TEXT)).insert(db.Text("VEE", db.Trans(db.Vector(-9000, 0))))

    folder = draw_block(tmp_path, (R0,), extra=bare_label)
    assert run_block(folder, "--deck", "d") == 2
    assert "the label VEE on Metal1 at (-9, 0) um marks no pin" in capsys.readouterr().err


def test_instance_without_its_placed_cell_is_an_error(tmp_path, capsys):
    folder = draw_block(tmp_path, (R0,), cell_name="pair_copy")
    assert run_block(folder, "--deck", "a") == 2
    assert "no placed cell PAIR of the layout holds its devices" in capsys.readouterr().err
