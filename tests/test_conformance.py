import importlib

import klayout.db as db
import pytest

from layout import conformance, frame, kit, layers
from layout.template import load

GENERATORS = ["rift_cmlbuf", "rift_bias"]
PROBE = 300
MIDDLE = 20000


@pytest.fixture(scope="module", params=GENERATORS)
def drawn(request):
    module = importlib.import_module(f"cells.{request.param}.layout")
    layout, cell, result = module.build()
    return layout, cell, result


# a cell lives only as long as its layout, which the tests keep here
LAYOUTS = []


def probe(cell, name, box):
    """A copy of cell with one more shape on a layer."""
    layout = db.Layout()
    LAYOUTS.append(layout)
    layout.dbu = cell.layout().dbu
    copy = layout.create_cell(cell.name)
    copy.copy_tree(cell)
    copy.shapes(layout.layer(layers.by_name(name))).insert(box)
    return copy


def rules_of(findings):
    return {(item.rule, item.layer) for item in findings}


def test_generators_meet_the_template(drawn):
    _, cell, _ = drawn
    assert conformance.margins(cell) == []
    assert conformance.pin_access(cell) == []
    assert conformance.crossing(cell) == []


# rail layers are covered by the rails along the top and bottom edges, so
# the keep-out bites on the other layers
KEEP_OUT = [name for name in load().margins("keep_out") if name not in ("Metal2", "Metal3")]


@pytest.mark.parametrize("name", KEEP_OUT)
@pytest.mark.parametrize("edge", ["top", "bottom"])
def test_keep_out(drawn, name, edge):
    _, cell, result = drawn
    margin = load().margins("keep_out")[name]
    x = result.width // 2 - PROBE // 2
    for distance, caught in ((margin, False), (margin - kit.GRID, True)):
        if edge == "top":
            box = db.Box(x, result.height - distance - PROBE, x + PROBE, result.height - distance)
        else:
            box = db.Box(x, distance, x + PROBE, distance + PROBE)
        findings = conformance.margins(probe(cell, name, box))
        assert (("keep-out", name) in rules_of(findings)) is caught, (distance, findings)


@pytest.mark.parametrize("name", list(load().margins("side_margin")))
@pytest.mark.parametrize("edge", ["left", "right"])
def test_side_margin(drawn, name, edge):
    _, cell, result = drawn
    margin = load().margins("side_margin")[name]
    for distance, caught in ((margin, False), (margin - kit.GRID, True)):
        if edge == "left":
            box = db.Box(distance, MIDDLE, distance + PROBE, MIDDLE + PROBE)
        else:
            box = db.Box(result.width - distance - PROBE, MIDDLE, result.width - distance, MIDDLE + PROBE)
        findings = conformance.margins(probe(cell, name, box))
        assert (("side margin", name) in rules_of(findings)) is caught, (distance, findings)


@pytest.mark.parametrize("edge", ["left", "right", "bottom", "top"])
def test_halo_of_a_paired_device(drawn, edge):
    _, cell, result = drawn
    halo = conformance.halo()
    size = 2000
    for distance, caught in ((halo, False), (halo - kit.GRID, True)):
        left, bottom = {
            "left": (distance, MIDDLE),
            "right": (result.width - distance - size, MIDDLE),
            "bottom": (result.width // 2, distance),
            "top": (result.width // 2, result.height - distance - size),
        }[edge]
        outline = db.Box(left, bottom, left + size, bottom + size)
        findings = conformance.margins(cell, paired=[outline])
        assert (("side margin", "halo") in rules_of(findings)) is caught


def test_pin_access():
    from cells.rift_cmlbuf.layout import build

    layout, cell, _ = build()
    LAYOUTS.append(layout)
    space = load().nm("pin.access_space")
    pin = min(conformance.signal_pins(cell), key=lambda item: (item.bottom, item.left))
    for name in load().names("pin.access_layers"):
        for distance, caught in ((space, False), (space - kit.GRID, True)):
            box = db.Box(pin.left, pin.top + distance, pin.right, pin.top + distance + PROBE)
            findings = conformance.pin_access(probe(cell, name, box))
            assert (("pin access", name) in rules_of(findings)) is caught


def test_metal4_across_the_cell(drawn):
    _, cell, result = drawn
    longest = round(load().positive("crossing.longest_metal4") * result.width)
    for length, caught in ((longest, False), (longest + kit.GRID, True)):
        box = db.Box(kit.snap_down((result.width - length) // 2), MIDDLE, 0, MIDDLE + PROBE)
        box.right = box.left + length
        findings = conformance.crossing(probe(cell, "Metal4", box))
        assert (("crossing", "Metal4") in rules_of(findings)) is caught


def test_no_free_column(drawn):
    _, cell, result = drawn
    blocked = probe(cell, "Metal4", db.Box(0, MIDDLE, result.width // 2, MIDDLE + PROBE))
    blocked.shapes(blocked.layout().layer(layers.METAL4)).insert(db.Box(result.width // 2, MIDDLE + 1000, result.width, MIDDLE + 1000 + PROBE))
    blocked.shapes(blocked.layout().layer(layers.TOPMETAL1)).insert(db.Box(0, MIDDLE, result.width, MIDDLE + 2000))
    findings = conformance.crossing(blocked)
    assert any(item.text.startswith("leaves no free vertical column") for item in findings)


def test_free_column_keeps_its_space_from_the_edges():
    layout = db.Layout()
    LAYOUTS.append(layout)
    layout.dbu = kit.DBU
    cell = layout.create_cell("probe")
    template = load()
    width = 10 * template.nm("cell.width_pitch")
    cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, template.nm("cell.height")))
    wire, space = template.nm("crossing.Metal4.width"), template.nm("crossing.Metal4.space")
    edge = space - template.margins("side_margin")["Metal4"]
    for gap, columns in ((edge + wire + space, 1), (edge + wire + space - kit.GRID, 0)):
        copy = probe(cell, "Metal4", db.Box(gap, 0, width, 1000))
        assert len(conformance.free_columns(copy, "Metal4")) == columns


def test_cell_without_boundary():
    layout = db.Layout()
    cell = layout.create_cell("bare")
    with pytest.raises(conformance.TemplateViolation, match="no rectangular PR boundary"):
        conformance.margins(cell)


def test_garbled_deck_file(tmp_path):
    path = tmp_path / "decks.toml"
    path.write_text("[symmetry]\nhalo = 1.0\n")
    with pytest.raises(conformance.TemplateViolation, match="cannot read the halo"):
        conformance.halo(path)


@pytest.mark.parametrize(
    "width, current, count",
    [
        (20000, 2.5, 1),
        (20005, 2.5, 2),
        (20000, 2.51, 2),
        (40800, 5.0, 3),
        (14400, 7.6, 4),
    ],
)
def test_landing_count(width, current, count):
    assert frame.landing_count(width, current) == count


@pytest.mark.parametrize("current", [0, -1.0, "5 mA", True])
def test_landing_count_garbled_current(current):
    with pytest.raises(ValueError, match="is not a positive number"):
        frame.landing_count(20000, current)


def test_landings_of_an_even_count_are_mirrored():
    width = 38880
    centres = frame.landing_centres(width, 5.0)
    for net in ("VEE", "VCC"):
        assert sorted(width - x for x in centres[net]) == sorted(centres[net])


def test_landing_slot_too_narrow():
    with pytest.raises(ValueError, match="per landing slot"):
        frame.landing_centres(4800, 5.0)
