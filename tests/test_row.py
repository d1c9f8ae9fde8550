import shutil
import tomllib

import klayout.db as db
import pytest

from layout import layers, row
from layout.row import Row, RowError, main

HEIGHT = 45360

BUFFER_LABELS = (
    ("A", layers.METAL2_TEXT, 480, 20000),
    ("Y", layers.METAL2_TEXT, 960, 30000),
    ("VEE", layers.TOPMETAL1_TEXT, 720, 1910),
    ("VEE", layers.METAL2_TEXT, 720, 1500),
    ("VCC", layers.METAL2_TEXT, 720, 43860),
    ("VB", layers.METAL5_TEXT, 720, 6720),
)
BIAS_LABELS = (
    ("VCC", layers.METAL2_TEXT, 480, 43860),
    ("VEE", layers.METAL2_TEXT, 480, 1500),
    ("VB", layers.METAL5_TEXT, 480, 6720),
)
BUFFER_PORTS = '[ports]\ninputs = ["A"]\noutputs = ["Y"]\npower = ["VCC"]\nground = ["VEE"]\nbias = ["VB"]\n'
BIAS_PORTS = '[ports]\npower = ["VCC"]\nground = ["VEE"]\nbias_outputs = ["VB"]\n'


PINS = {(text.layer, text.datatype): pin for _drawing, pin, text in layers.METALS.values()}


def draw(folder, name, width, labels, ports, subcircuit, boundary=None, pins=True):
    """A cell with a PR boundary, labels with a pin square under each, a schematic and a declaration in folder; returns the GDS path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    boundary = boundary if boundary is not None else db.Box(0, 0, width, HEIGHT)
    if not boundary.empty():
        cell.shapes(layout.layer(189, 4)).insert(boundary)
    cell.shapes(layout.layer(layers.METAL2)).insert(db.Box(0, 0, width, 3000))
    for net, info, x, y in labels:
        cell.shapes(layout.layer(info)).insert(db.Text(net, x, y))
        if pins:
            cell.shapes(layout.layer(PINS[(info.layer, info.datatype)])).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.spice").write_text(f"* {name}\n\n{subcircuit}\n")
    (folder / f"{name}.toml").write_text(f'schematic = "{name}.spice"\n\n{ports}')
    return folder / f"{name}.gds"


def buffer(folder, **changes):
    options = {
        "width": 1440,
        "labels": BUFFER_LABELS,
        "ports": BUFFER_PORTS,
        "subcircuit": ".subckt probe_buf A Y VCC VEE VB\nXQ1 VCC A Y VEE npn13G2 Nx=1\n.ends probe_buf",
    }
    return draw(folder, "probe_buf", **(options | changes))


def bias(folder, **changes):
    options = {
        "width": 960,
        "labels": BIAS_LABELS,
        "ports": BIAS_PORTS,
        "subcircuit": ".subckt probe_bias VCC VEE VB\nXQ1 VB VB VEE VEE npn13G2 Nx=1\n.ends probe_bias",
    }
    return draw(folder, "probe_bias", **(options | changes))


@pytest.fixture
def library(tmp_path):
    folder = tmp_path / "cells"
    gds = [buffer(folder), bias(folder)]
    declarations = {"probe_buf": folder / "probe_buf.toml", "probe_bias": folder / "probe_bias.toml"}
    return gds, declarations


def texts(cell):
    layout = cell.layout()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, (info.layer, info.datatype), shape.text.x, shape.text.y))
    return sorted(found)


def test_cells_abut_as_instances_with_top_labels(tmp_path, library):
    gds, declarations = library
    slots = [("probe_buf", "R0"), ("probe_bias", "MY"), ("probe_buf", "MY")]
    paths = Row("trio", slots, gds, declarations).write(tmp_path / "trio")

    layout = db.Layout()
    layout.read(str(paths["gds"]))
    top = layout.cell("trio")
    placed = sorted((layout.cell(instance.cell_index).name, str(instance.trans)) for instance in top.each_inst())
    assert placed == [("probe_bias", "m90 2400,0"), ("probe_buf", "m90 3840,0"), ("probe_buf", "r0 0,0")]
    assert top.bbox() == db.Box(0, 0, 3840, HEIGHT)

    # a pin square under every label, and nothing else of the row's own
    for string, (number, datatype), x, y in texts(top):
        pin = PINS[(number, datatype)]
        boxes = [shape.box for shape in top.shapes(layout.layer(pin)).each()]
        assert db.Box(x - 100, y - 100, x + 100, y + 100) in boxes, f"{string} has no pin"
    drawn = [shape for index in layout.layer_indexes() for shape in top.shapes(index).each() if not shape.is_text()]
    assert len(drawn) == len(texts(top))

    # signal pins of each instance, supplies once at the first instance's lowest label
    assert texts(top) == sorted([
        ("SLOT_0_A", (10, 25), 480, 20000),
        ("SLOT_0_Y", (10, 25), 960, 30000),
        ("SLOT_2_A", (10, 25), 3840 - 480, 20000),
        ("SLOT_2_Y", (10, 25), 3840 - 960, 30000),
        ("VB", (67, 25), 720, 6720),
        ("VCC", (10, 25), 720, 43860),
        ("VEE", (10, 25), 720, 1500),
    ])


def test_row_starts_at_zero_from_an_offset_boundary(tmp_path):
    folder = tmp_path / "cells"
    gds = buffer(folder, boundary=db.Box(480, 0, 1920, HEIGHT))
    built = Row("single", [("probe_buf", "MY")], [gds], {"probe_buf": folder / "probe_buf.toml"})
    assert [str(instance.trans) for instance in built.top.each_inst()] == ["m90 1920,0"]
    assert built.width == 1440


def test_schematic_holds_the_cells_and_one_line_per_instance(tmp_path, library):
    gds, declarations = library
    slots = [("probe_buf", "R0"), ("probe_bias", "MY"), ("probe_buf", "MY"), ("probe_buf", "R0")]
    text = Row("quad", slots, gds, declarations).schematic()
    lines = text.splitlines()
    assert lines[0] == "* quad: row of 3 probe_buf, 1 probe_bias"
    assert text.count(".subckt probe_buf A Y VCC VEE VB\n") == 1
    assert text.count(".subckt probe_bias VCC VEE VB\n") == 1
    header = lines.index(".subckt quad SLOT_0_A SLOT_0_Y VCC VEE VB SLOT_2_A SLOT_2_Y SLOT_3_A")
    assert lines[header + 1 :] == [
        "+ SLOT_3_Y",
        "Xslot_0 SLOT_0_A SLOT_0_Y VCC VEE VB probe_buf",
        "Xslot_1 VCC VEE VB probe_bias",
        "Xslot_2 SLOT_2_A SLOT_2_Y VCC VEE VB probe_buf",
        "Xslot_3 SLOT_3_A SLOT_3_Y VCC VEE VB probe_buf",
        ".ends quad",
    ]


def test_declaration_names_ports_and_cells(tmp_path, library):
    gds, declarations = library
    built = Row("pair", [("probe_buf", "R0"), ("probe_bias", "R0")], gds, declarations)
    near = tomllib.loads(built.write(tmp_path / "pair")["toml"].read_text())
    assert near["schematic"] == "pair.spice"
    assert near["ports"] == {
        "inputs": ["SLOT_0_A"],
        "outputs": ["SLOT_0_Y"],
        "power": ["VCC"],
        "ground": ["VEE"],
        "bias_outputs": ["VB"],
    }
    assert near["cells"] == {"probe_buf": "../cells/probe_buf.toml", "probe_bias": "../cells/probe_bias.toml"}
    far = tomllib.loads(built.write(tmp_path / "rows" / "pair")["toml"].read_text())
    assert far["cells"]["probe_buf"] == str((tmp_path / "cells" / "probe_buf.toml").resolve())


def test_bias_rail_without_a_driver_stays_an_input(tmp_path, library):
    gds, declarations = library
    built = Row("pair", [("probe_buf", "R0"), ("probe_buf", "MY")], gds, {"probe_buf": declarations["probe_buf"]})
    assert built.kinds["VB"] == "bias"


def garbled(tmp_path, library):
    (tmp_path / "cells" / "probe_buf.toml").write_text("schematic = \n")


def missing_schematic(tmp_path, library):
    (tmp_path / "cells" / "probe_buf.spice").unlink()


def garbled_gds(tmp_path, library):
    (tmp_path / "cells" / "probe_buf.gds").write_bytes(b"not a layout")


def copied(tmp_path, library):
    shutil.copy(tmp_path / "cells" / "probe_buf.gds", tmp_path / "copy.gds")
    library[0].append(tmp_path / "copy.gds")


ERRORS = {
    "missing GDS": (lambda tmp_path, library: library[0].append(tmp_path / "none.gds"), None, "layout .*none.gds does not exist"),
    "garbled GDS": (garbled_gds, None, "cannot read layout .*probe_buf.gds"),
    "unknown flip": (None, [("probe_buf", "R90")], "unknown flip 'R90' for probe_buf"),
    "cell not in the GDS": (None, [("probe_buf", "R0"), ("probe_bias", "R0"), ("probe_latch", "MY")], "no given layout holds a cell probe_latch"),
    "cell in two GDS": (copied, None, "cell probe_buf is in more than one layout"),
    "empty row": (None, [], "needs at least one cell"),
    "missing declaration": (lambda tmp_path, library: library[1].pop("probe_buf"), None, "declaration .*rules/cells/probe_buf.toml does not exist"),
    "garbled declaration": (garbled, None, "probe_buf.toml: not valid TOML"),
    "missing schematic": (missing_schematic, None, "schematic .*probe_buf.spice does not exist"),
    "stray declaration": (lambda tmp_path, library: library[1].update(probe_latch=tmp_path / "x.toml"), None, "given for probe_latch"),
}


@pytest.mark.parametrize("name", ERRORS)
def test_bad_input_is_refused(tmp_path, library, name):
    change, slots, message = ERRORS[name]
    if change:
        change(tmp_path, library)
    gds, declarations = library
    with pytest.raises(RowError, match=message):
        Row("pair", slots if slots is not None else [("probe_buf", "R0"), ("probe_bias", "MY")], gds, declarations)


CELL_ERRORS = {
    "no boundary": ({"boundary": db.Box()}, "probe_buf has no PR boundary on layer 189/4"),
    "boundary just past the site": ({"boundary": db.Box(0, 0, 1445, HEIGHT)}, "1445 nm wide, not a whole number of 480 nm sites"),
    "boundary too high": ({"boundary": db.Box(0, 0, 1440, HEIGHT + 5)}, "45365 nm high, not the template's 45360 nm"),
    "declared port not in the schematic": (
        {"ports": BUFFER_PORTS.replace('["A"]', '["A", "B"]')}, "declares B, which the subcircuit does not have"),
    "schematic port not declared": (
        {"ports": BUFFER_PORTS.replace('bias = ["VB"]\n', "")}, "leaves out the subcircuit's ports VB"),
    "schematic without the subcircuit": (
        {"subcircuit": ".subckt probe_other A Y VCC VEE VB\n.ends probe_other"}, "has no subcircuit probe_buf"),
    "subcircuit without its end": ({"subcircuit": ".subckt probe_buf A Y VCC VEE VB"}, "subcircuit probe_buf has no .ends"),
    "port without a label": ({"labels": BUFFER_LABELS[1:]}, "probe_buf has no label for its ports A"),
    "label without a pin": ({"pins": False}, "the label A of cell probe_buf marks no pin on Metal2.pin"),
    "supply declared two ways": ({"ports": BUFFER_PORTS.replace("power", "bias_outputs").replace('bias = ["VB"]\n', 'power = ["VB"]\n')},
                                 "net VCC is declared as bias_outputs and power"),
}


@pytest.mark.parametrize("name", CELL_ERRORS)
def test_bad_cell_is_refused(tmp_path, library, name):
    changes, message = CELL_ERRORS[name]
    gds, declarations = library
    buffer(tmp_path / "cells", **changes)
    with pytest.raises(RowError, match=message):
        Row("pair", [("probe_buf", "R0"), ("probe_bias", "MY")], gds, declarations)


def test_command_line_writes_the_row(tmp_path, library, capsys):
    gds, declarations = library
    argv = [
        "pair", "--gds", *map(str, gds), "--cells", "probe_buf:R0", "probe_bias:MY",
        "--declaration", f"probe_buf={declarations['probe_buf']}", f"probe_bias={declarations['probe_bias']}",
        "--output", str(tmp_path / "pair"),
    ]
    assert main(argv) == 0
    assert sorted(path.name for path in (tmp_path / "pair").iterdir()) == ["pair.gds", "pair.spice", "pair.toml"]
    assert "pair: 2 cells, 2.40 um wide, 5 nets labelled" in capsys.readouterr().out


@pytest.mark.parametrize("slot, message", [("probe_buf", "slot 'probe_buf' is not CELL:FLIP"), ("probe_buf:R270", "unknown flip 'R270'")])
def test_command_line_refuses_a_bad_slot_and_writes_nothing(tmp_path, library, capsys, slot, message):
    gds, declarations = library
    argv = ["pair", "--gds", *map(str, gds), "--cells", slot, "--declaration", f"probe_buf={declarations['probe_buf']}",
            "--output", str(tmp_path / "pair")]
    assert main(argv) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "pair").exists()


def test_default_declarations_come_from_the_rules(monkeypatch, tmp_path, library):
    gds, declarations = library
    monkeypatch.setattr(row, "DECLARATIONS", tmp_path / "cells")
    built = Row("pair", [("probe_buf", "R0"), ("probe_bias", "R0")], gds)
    assert {cell.name: cell.declaration for cell in built.cells.values()} == declarations
