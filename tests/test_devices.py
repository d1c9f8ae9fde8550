import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import devices, frame, layers, shapes

KIT_SIZES = (1, 2, 3, 4)

# run by the klayout binary with the kit's PCell library on KLAYOUT_PATH
KIT_SCRIPT = """
import os
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
for nx in [int(item) for item in os.environ["RIFT_NX"].split(",")]:
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx, "le": "0.9u", "we": "0.07u"})
    if device is None or device.pcell_declaration() is None:
        raise SystemExit("SG13_dev npn13G2 is not available")
    top = layout.create_cell(f"kit_nx{nx}")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
layout.write(os.environ["RIFT_OUT"])
"""


@pytest.fixture(scope="module")
def kit_layout(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    klayout_path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert klayout_path.is_dir(), f"{klayout_path} does not exist"
    binary = shutil.which("klayout")
    assert binary, "the klayout binary is not on PATH"
    folder = tmp_path_factory.mktemp("kit")
    script = folder / "kit_npn.py"
    script.write_text(KIT_SCRIPT)
    out = folder / "kit_npn.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path), RIFT_NX=",".join(map(str, KIT_SIZES)), RIFT_OUT=str(out))
    run = subprocess.run([binary, "-zz", "-r", str(script)], env=environment, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0 and out.exists(), f"kit PCell run failed:\n{run.stdout}\n{run.stderr}"
    layout = db.Layout()
    layout.read(str(out))
    return layout


def layer_regions(cell):
    layout = cell.layout()
    result = {}
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            info = layout.get_info(index)
            result[(info.layer, info.datatype)] = region
    return result


def layer_texts(cell):
    layout = cell.layout()
    result = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                result.append(((info.layer, info.datatype), text.string, text.trans.rot, text.trans.disp))
            iterator.next()
    return sorted(result, key=lambda item: (item[0], item[1], item[3].x, item[3].y))


@pytest.mark.parametrize("nx", KIT_SIZES)
def test_npn_equals_kit_layout(kit_layout, nx):
    kit_cell = kit_layout.cell(f"kit_nx{nx}")
    assert kit_cell is not None
    layout = shapes.new_layout()
    ours = devices.npn13G2(layout, nx)
    assert ours.name == f"npn13G2_nx{nx}"

    kit_regions, our_regions = layer_regions(kit_cell), layer_regions(ours)
    assert sorted(kit_regions) == sorted(our_regions)
    for key, region in kit_regions.items():
        difference = region ^ our_regions[key]
        assert difference.is_empty(), f"layer {key}: {difference.count()} polygons differ"

    # text labels match, allowing the kit's off-grid positions to sit on the nearest grid point
    kit_texts, our_texts = layer_texts(kit_cell), layer_texts(ours)
    assert [item[:3] for item in kit_texts] == [item[:3] for item in our_texts]
    for kit_text, our_text in zip(kit_texts, our_texts):
        assert (kit_text[3] - our_text[3]).length() <= 3, (kit_text, our_text)


def test_npn_sizes():
    layout = shapes.new_layout()
    for nx in range(1, 11):
        cell = devices.npn13G2(layout, nx)
        for region in layer_regions(cell).values():
            assert region.is_empty() or all(point.x % 5 == 0 and point.y % 5 == 0 for polygon in region.each() for point in polygon.each_point_hull())
    for nx in (0, 11, 1.0):
        with pytest.raises(ValueError):
            devices.npn13G2(layout, nx)


def test_tap_ring_contacts():
    layout = shapes.new_layout()
    top = layout.create_cell("top")
    instance = devices.place(top, devices.npn13G2(layout, 2), 10000, 10000)
    ring = devices.tap_ring(top, instance)
    trans = shapes.region(top, layers.TRANS)
    contacts = db.Region(top.shapes(layout.layer(layers.CONT)))
    assert contacts.count() == ring.contacts
    assert (contacts & trans.sized(269)).is_empty()
    assert (contacts - shapes.region(top, layers.ACTIV).sized(-70)).is_empty()
    assert (contacts - db.Region(top.shapes(layout.layer(layers.METAL1)))).is_empty()
    assert contacts.space_check(180).is_empty()
    # the device cell keeps its own shapes only
    assert shapes.region(instance.cell, layers.CONT).count() == 4


def test_diode_tie_joins_base_and_collector():
    layout = shapes.new_layout()
    top = layout.create_cell("top")
    instance = devices.diode_npn(top, 1, 0, 0)
    metal1 = shapes.region(top, layers.METAL1)
    pins = devices.terminals(instance)
    joined = metal1.interacting(db.Region(pins["B"])).interacting(db.Region(pins["C"]))
    assert joined.count() == 1
    emitter_metal = metal1.interacting(db.Region(pins["E"])).not_interacting(db.Region(pins["B"]))
    assert emitter_metal.count() >= 1


def test_resistors_keep_implant_blocks():
    layout = shapes.new_layout()
    cell = devices.rppd(layout, 2, 1.3)
    assert cell.name == "rppd_w2_l1p3"
    assert not shapes.region(cell, layers.EXTBLOCK).is_empty()
    assert cell.bbox() == db.Box(-200, -610, 2200, 1910)
    assert devices.rsil(layout, 0.5, 1).name == "rsil_w0p5_l1"
    with pytest.raises(ValueError):
        devices.rppd(layout, 1.0001, 2)


def test_frame_is_deterministic(tmp_path):
    paths = []
    for index in range(2):
        layout = shapes.new_layout()
        cell = layout.create_cell("probe")
        frame.frame(cell, 7200, 1.0)
        paths.append(shapes.write_gds(layout, tmp_path / f"probe{index}.gds"))
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_frame_width_limits():
    layout = shapes.new_layout()
    frame.frame(layout.create_cell("narrowest"), 7200, 1.0)
    with pytest.raises(ValueError, match="under the"):
        frame.frame(layout.create_cell("too_narrow"), 6720, 1.0)
    with pytest.raises(ValueError, match="not a positive multiple"):
        frame.frame(layout.create_cell("off_pitch"), 7205, 1.0)


@pytest.mark.parametrize("nx", [0, 11])
def test_npn_emitter_count_limits(nx):
    layout = shapes.new_layout()
    assert devices.npn13G2(layout, 10).name == "npn13G2_nx10"
    with pytest.raises(ValueError, match="Nx = 1 to 10"):
        devices.npn13G2(layout, nx)
