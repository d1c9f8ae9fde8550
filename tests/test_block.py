import shutil
from pathlib import Path

import klayout.db as db
import pytest

from block import drop, stream, supply
from block.views import ViewError, placement, read_definition, read_macros
from layout import layers

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
LEF = CASES / "toy.lef"
DEF = CASES / "toy.def"
DROP_DEF = CASES / "drop.def"

# the via stack under each landing, from the rail up to TopMetal1
STACK = (
    (layers.VIA2, 500),
    (layers.METAL3, 600),
    (layers.VIA3, 500),
    (layers.METAL4, 600),
    (layers.VIA4, 500),
    (layers.METAL5, 600),
    (layers.TOPVIA1, 500),
)
TOPVIA2_HALF = 450


def micron_box(box):
    return db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


def draw_cell(layout, macro):
    cell = layout.create_cell(macro.name)
    for pin, shapes in macro.pins.items():
        for layer, box in shapes:
            info = layers.by_name(layer)
            cell.shapes(layout.layer(info)).insert(micron_box(box))
            if pin in supply.SUPPLIES and layer == "TopMetal1":
                centre = micron_box(box).center()
                for stack_info, half in STACK:
                    cell.shapes(layout.layer(stack_info)).insert(db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
    return cell


def write_block(path, definition_path, straps, skip_via=None, short=None):
    """GDS of a toy block: cells as the DEF places them, straps across the die and one TopVia2 per landing."""
    definition = read_definition(definition_path)
    macros = read_macros([LEF])
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(definition.design)
    used = {component.master for component in definition.components}
    cells = {name: draw_cell(layout, macro) for name, macro in macros.items() if name in used}
    topmetal2 = layout.layer(layers.TOPMETAL2)
    for _net, bottom, top_edge in straps:
        top.shapes(topmetal2).insert(db.Box(definition.die.left, bottom, definition.die.right, top_edge))
    for component in definition.components:
        macro = macros[component.master]
        transform = placement(component, macro, definition.units)
        top.insert(db.CellInstArray(cells[component.master].cell_index(), transform))
        for net in supply.SUPPLIES:
            for number, (layer, box) in enumerate(macro.pins[net]):
                if layer != "TopMetal1" or (component.name, net) == skip_via:
                    continue
                centre = (transform * micron_box(box)).center()
                top.shapes(layout.layer(layers.TOPVIA2)).insert(
                    db.Box(centre.x - TOPVIA2_HALF, centre.y - TOPVIA2_HALF, centre.x + TOPVIA2_HALF, centre.y + TOPVIA2_HALF)
                )
    if short is not None:
        top.shapes(topmetal2).insert(short)
    layout.write(str(path))
    return path


TOY_STRAPS = [("VEE", 0, 8000), ("VCC", 12000, 28000), ("VEE", 32000, 40000)]


def run_supply(tmp_path, definition=DEF, **options):
    gds = write_block(tmp_path / "toy.gds", definition, options.pop("straps", TOY_STRAPS), **options)
    return supply.check(definition, gds, [LEF])


def rules_of(text):
    return sorted({finding.rule for finding in text})


def test_clean_toy_block_passes(tmp_path):
    findings, summary = run_supply(tmp_path)
    assert findings == []
    assert summary["instances"] == 4
    assert summary["landings"] == 8
    assert sorted(read_macros([LEF])) == ["toy_bias", "toy_buffer", "toy_wide"]


def test_missing_vee_strap_fails(tmp_path):
    # the top VEE strap and its pin left out, as the planted fault of the flow does
    text = DEF.read_text().replace(
        """      + PORT
        + LAYER TopMetal2 ( -1000 -4000 ) ( 1000 4000 )
        + FIXED ( 1000 36000 ) N ;""",
        ";",
    ).replace("+ FIXED ( 1000 4000 ) N\n;", "+ FIXED ( 1000 4000 ) N ;")
    definition = tmp_path / "no_strap.def"
    definition.write_text(text)
    findings, _summary = run_supply(tmp_path, definition, straps=TOY_STRAPS[:2])
    assert rules_of(findings) == ["SUP.a", "SUP.b"]
    assert {finding.instance for finding in findings if finding.net == "VEE"} == {"tail_b", "tail_c"}
    assert all(finding.net == "VEE" for finding in findings)


def test_landing_without_topvia2_fails_only_sup_b(tmp_path):
    # the rail still reaches the pin through the neighbour's landing
    findings, _summary = run_supply(tmp_path, skip_via=("tail_a", "VEE"))
    assert rules_of(findings) == ["SUP.b"]
    assert [finding.instance for finding in findings] == ["tail_a"]


def test_supply_joined_to_the_other_supply_fails(tmp_path):
    findings, _summary = run_supply(tmp_path, short=db.Box(20000, 0, 22000, 40000))
    assert "SUP.c" in rules_of(findings)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text[: len(text) // 2], "truncated"),
        (lambda text: text.replace("+ FIXED ( 12000 0 ) N ;", "+ FIXED ( 12000 ) N ;"), "can't be read"),
        (lambda text: text.replace("COMPONENTS 4 ;", "COMPONENTS 5 ;"), "announces 5"),
        (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "UNITS"),
        (lambda text: text.replace("toy_bias + FIXED", "nokit_bias + FIXED"), "no LEF given defines"),
    ],
)
def test_garbled_def_fails(tmp_path, edit, message):
    gds = write_block(tmp_path / "toy.gds", DEF, TOY_STRAPS)
    garbled = tmp_path / "garbled.def"
    garbled.write_text(edit(DEF.read_text()))
    with pytest.raises(supply.SupplyError, match=message):
        supply.check(garbled, gds, [LEF])


def test_missing_def_fails(tmp_path):
    gds = write_block(tmp_path / "toy.gds", DEF, TOY_STRAPS)
    with pytest.raises(supply.SupplyError, match="no such DEF"):
        supply.check(tmp_path / "absent.def", gds, [LEF])


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda data: data[: len(data) // 2], "not a readable GDS"),
        (lambda data: b"garbage" * 100, "not a readable GDS"),
    ],
)
def test_garbled_gds_fails(tmp_path, edit, message):
    gds = write_block(tmp_path / "toy.gds", DEF, TOY_STRAPS)
    gds.write_bytes(edit(gds.read_bytes()))
    with pytest.raises(supply.SupplyError, match=message):
        supply.check(DEF, gds, [LEF])


def test_gds_of_another_placement_fails(tmp_path):
    gds = write_block(tmp_path / "toy.gds", DEF, TOY_STRAPS)
    moved = tmp_path / "moved.def"
    moved.write_text(DEF.read_text().replace("FIXED ( 12000 0 ) N", "FIXED ( 12000 0 ) FN"))
    with pytest.raises(supply.SupplyError, match="holds no toy_buffer where the DEF places tail_a"):
        supply.check(moved, gds, [LEF])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="no such GDS"):
        supply.check(DEF, tmp_path / "absent.gds", [LEF])


def test_truncated_lef_fails(tmp_path):
    gds = write_block(tmp_path / "toy.gds", DEF, TOY_STRAPS)
    lef = tmp_path / "toy.lef"
    lef.write_text(LEF.read_text().replace("END toy_bias", ""))
    with pytest.raises(supply.SupplyError, match="toy_bias, which no LEF given defines"):
        supply.check(DEF, gds, [lef])


def test_views_read_the_flow_orientations():
    definition = read_definition(DEF)
    assert [component.orientation for component in definition.components] == ["N", "N", "FS", "S"]
    assert definition.nets["VB"] == {("bias", "VB"), ("tail_a", "VB"), ("tail_b", "VB"), ("tail_c", "VB")}
    with pytest.raises(ViewError, match="no such LEF"):
        read_macros([CASES / "absent.lef"])


# VEE drop


def drop_rules(tmp_path):
    folder = tmp_path / "rules"
    shutil.copytree(ROOT / "rules", folder, ignore=shutil.ignore_patterns("cells"))
    (folder / "cells").mkdir()
    (folder / "cells" / "toy_bias.toml").write_text('[ports]\nbias_outputs = ["VB"]\n')
    (folder / "cells" / "toy_buffer.toml").write_text('[ports]\nbias = ["VB"]\n')
    (folder / "cells" / "toy_wide.toml").write_text('[ports]\nbias = ["VB"]\n')
    return folder


def run_drop(tmp_path, definition, currents, straps, skip_via=None):
    gds = write_block(tmp_path / f"{definition.stem}.gds", definition, straps, skip_via=skip_via)
    return drop.solve_drop(definition, gds, [LEF], lambda master: currents[master], 25, drop_rules(tmp_path))


def test_drop_matches_a_hand_calculation_of_one_strap_and_one_landing(tmp_path):
    # The tail draws 2 mA, the bias cell 1 mA, both through one TopVia2 of
    # 2.2 ohm onto an 8 um TopMetal2 strap of 14.5 mohm per square, fed at
    # its left end. The tail's landing lies 100 um further along the strap
    # than the bias cell's, and only the tail's current flows there:
    # 2 mA * 14.5 mohm * 100 / 8 + (2 mA - 1 mA) * 2.2 ohm = 2.5625 mV.
    tails, summary = run_drop(tmp_path, DROP_DEF, {"toy_buffer": 2.0, "toy_bias": 1.0}, [("VEE", 0, 8000)])
    assert len(tails) == 1
    assert tails[0].instance == "tail"
    assert tails[0].drop == pytest.approx(2.5625, rel=0.03)
    assert summary["current_ma"] == pytest.approx(3.0)


def test_drop_names_the_worst_tail_in_both_orders(tmp_path):
    text = DROP_DEF.read_text().replace("COMPONENTS 2 ;", "COMPONENTS 3 ;").replace(
        "    - tail toy_buffer + FIXED ( 102000 0 ) N ;",
        "    - tail toy_buffer + FIXED ( TAIL 0 ) N ;\n    - other toy_buffer + FIXED ( OTHER 0 ) N ;",
    ).replace("( tail VB ) + USE", "( tail VB ) ( other VB ) + USE")
    currents = {"toy_buffer": 2.0, "toy_bias": 1.0}
    for tail, other, worst in (("102000", "52000", "tail"), ("52000", "102000", "other")):
        folder = tmp_path / worst
        folder.mkdir()
        definition = folder / "block.def"
        definition.write_text(text.replace("TAIL", tail).replace("OTHER", other))
        tails, _summary = run_drop(folder, definition, currents, [("VEE", 0, 8000)])
        assert max(tails, key=lambda found: found.drop).instance == worst
        assert len({round(found.drop, 6) for found in tails}) == 2


def test_drop_names_the_worst_landing_of_a_tail_in_both_orders(tmp_path):
    # With the bias cell beside the pin, the tail's landing farther along the
    # strap lies higher; with the bias cell at the far end, the landing
    # nearer the pin lies lower. Either way that landing is the worst.
    text = DROP_DEF.read_text().replace("tail toy_buffer + FIXED ( 102000 0 )", "tail toy_wide + FIXED ( 52000 0 )")
    currents = {"toy_wide": 2.0, "toy_bias": 1.0}
    for bias_x, worst in (("2000", (77.0, 1.5)), ("102000", (57.0, 1.5))):
        folder = tmp_path / bias_x
        folder.mkdir()
        definition = folder / "block.def"
        definition.write_text(text.replace("bias toy_bias + FIXED ( 2000 0 )", f"bias toy_bias + FIXED ( {bias_x} 0 )"))
        tails, _summary = run_drop(folder, definition, currents, [("VEE", 0, 8000)])
        assert [tail.landing for tail in tails] == [worst]


def test_drop_fails_on_a_landing_without_strap(tmp_path):
    with pytest.raises(drop.DropError, match="has no strap to a VEE pin"):
        run_drop(tmp_path, DROP_DEF, {"toy_buffer": 2.0, "toy_bias": 1.0}, [("VEE", 0, 8000)], skip_via=("tail", "VEE"))


def test_drop_fails_without_a_bias_domain(tmp_path):
    definition = tmp_path / "no_bias.def"
    definition.write_text(DROP_DEF.read_text().replace("( bias VB ) ", ""))
    with pytest.raises(drop.DropError, match="driven by 0 bias cells"):
        run_drop(tmp_path, definition, {"toy_buffer": 2.0, "toy_bias": 1.0}, [("VEE", 0, 8000)])


def test_drop_fails_on_a_missing_or_garbled_operating_point(tmp_path):
    with pytest.raises(drop.DropError, match="no operating point of toy_buffer"):
        drop.supply_current(tmp_path, "toy_buffer")
    (tmp_path / "toy_buffer").mkdir()
    (tmp_path / "toy_buffer" / "A0.raw").write_bytes(b"not a raw file")
    with pytest.raises(drop.DropError, match="not a readable operating point"):
        drop.supply_current(tmp_path, "toy_buffer")


def test_drop_rules_need_every_resistance(tmp_path):
    folder = drop_rules(tmp_path)
    (folder / "block.toml").write_text((folder / "block.toml").read_text().replace("TopVia2 = 2.2\n", ""))
    with pytest.raises(drop.DropError, match="gives no positive TopVia2"):
        drop.read_settings(folder / "block.toml")


# block GDS writer


def write_cells(tmp_path, changed=None):
    """Each toy cell in a GDS of its own, sharing one subcell; changed names a cell whose subcell differs."""
    paths = []
    for name, macro in read_macros([LEF]).items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw_cell(layout, macro)
        shared = layout.create_cell("shared_mark")
        size = 300 if name == changed else 200
        shared.shapes(layout.layer(layers.METAL1)).insert(db.Box(0, 0, size, size))
        cell.insert(db.CellInstArray(shared.cell_index(), db.Trans(1000, 10000)))
        path = tmp_path / f"{name}.gds"
        layout.write(str(path))
        paths.append(path)
    return paths


def test_stream_places_the_cells_layouts(tmp_path):
    merged = stream.merge(DEF, [LEF], write_cells(tmp_path), "toy_block")
    top = merged.cell("toy_block")
    assert sorted(merged.cell(instance.cell_index).name for instance in top.each_inst()) == ["toy_bias", "toy_buffer", "toy_buffer", "toy_buffer"]
    assert [cell.name for cell in merged.each_cell()].count("shared_mark") == 1
    assert not merged.cell("toy_buffer").bbox().empty()


def test_stream_refuses_subcells_that_share_a_name_only(tmp_path):
    with pytest.raises(stream.StreamError, match="both hold a subcell shared_mark, with different shapes"):
        stream.merge(DEF, [LEF], write_cells(tmp_path, changed="toy_bias"), "toy_block")


def test_stream_fails_on_a_missing_cell_or_def(tmp_path):
    cells = write_cells(tmp_path)
    with pytest.raises(stream.StreamError, match="whose GDS was not given"):
        stream.merge(DEF, [LEF], cells[:1], "toy_block")
    with pytest.raises(stream.StreamError, match="no such DEF"):
        stream.merge(tmp_path / "absent.def", [LEF], cells, "toy_block")
    with pytest.raises(stream.StreamError, match="defines no design nokit_block"):
        stream.merge(DEF, [LEF], cells, "nokit_block")
