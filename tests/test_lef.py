import klayout.db as db
import pytest

from layout.lef import LefError, main, write_lef

PORTS = """
[ports]
inputs = ["A"]
outputs = ["Y"]
ground = ["VEE"]
"""


def draw(path, boundary=(0, 0, 4800, 45360), labels=(("A", 10, 1000, 20000), ("Y", 10, 3000, 20000), ("VEE", 10, 2400, 1500))):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    if boundary:
        cell.shapes(layout.layer(189, 4)).insert(db.Box(*boundary))
    metal2 = layout.layer(10, 0)
    pin2 = layout.layer(10, 2)
    cell.shapes(metal2).insert(db.Box(0, 0, 4800, 3000))
    cell.shapes(pin2).insert(db.Box(0, 0, 4800, 3000))
    for x in (1000, 3000):
        cell.shapes(pin2).insert(db.Box(x - 150, 19400, x + 150, 20600))
        cell.shapes(metal2).insert(db.Box(x - 150, 10000, x + 150, 20600))
    cell.shapes(layout.layer(8, 0)).insert(db.Box(500, 5000, 4000, 5500))
    for name, layer, x, y in labels:
        cell.shapes(layout.layer(layer, 25)).insert(db.Text(name, x, y))
    layout.write(str(path))


@pytest.fixture
def ports(tmp_path):
    path = tmp_path / "probe.toml"
    path.write_text(PORTS)
    return path


def test_pins_and_obstructions(tmp_path, ports):
    draw(tmp_path / "probe.gds")
    text = write_lef(tmp_path / "probe.gds", "probe", ports)
    assert "SIZE 4.8 BY 45.36 ;" in text
    assert "CLASS BLOCK ;" in text
    pin_a = text.split("PIN A\n")[1].split("END A")[0]
    assert "DIRECTION INPUT ;" in pin_a and "RECT 0.85 19.4 1.15 20.6 ;" in pin_a
    assert "USE GROUND ;" in text.split("PIN VEE\n")[1]
    obstruction = text.split("  OBS\n")[1]
    assert "RECT 0.85 10 1.15 19.4 ;" in obstruction
    assert "LAYER Metal1 ;" in obstruction
    assert "RECT 0 0 4.8 3 ;" not in obstruction


def test_bias_output_pin(tmp_path):
    ports = tmp_path / "bias.toml"
    ports.write_text('[ports]\ninputs = ["A"]\nbias_outputs = ["Y"]\nground = ["VEE"]\n')
    draw(tmp_path / "probe.gds")
    pin_y = write_lef(tmp_path / "probe.gds", "probe", ports).split("PIN Y\n")[1].split("END Y")[0]
    assert "DIRECTION OUTPUT ;" in pin_y and "USE ANALOG ;" in pin_y


def test_missing_gds(tmp_path, ports):
    with pytest.raises(LefError, match="not found"):
        write_lef(tmp_path / "none.gds", "probe", ports)


def test_garbled_gds(tmp_path, ports):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06garbage" * 20)
    with pytest.raises(LefError, match="cannot read"):
        write_lef(tmp_path / "bad.gds", "probe", ports)


def test_unknown_cell(tmp_path, ports):
    draw(tmp_path / "probe.gds")
    with pytest.raises(LefError, match="no cell named"):
        write_lef(tmp_path / "probe.gds", "other", ports)


def test_missing_boundary(tmp_path, ports):
    draw(tmp_path / "probe.gds", boundary=None)
    with pytest.raises(LefError, match="PR boundary"):
        write_lef(tmp_path / "probe.gds", "probe", ports)


def test_boundary_off_origin(tmp_path, ports):
    draw(tmp_path / "probe.gds", boundary=(5, 0, 4805, 45360))
    with pytest.raises(LefError, match="origin"):
        write_lef(tmp_path / "probe.gds", "probe", ports)


def test_missing_pin_label(tmp_path, ports):
    draw(tmp_path / "probe.gds", labels=(("A", 10, 1000, 20000), ("VEE", 10, 2400, 1500)))
    with pytest.raises(LefError, match="without a labelled pin shape: Y"):
        write_lef(tmp_path / "probe.gds", "probe", ports)


def test_label_beside_pin(tmp_path, ports):
    labels = (("A", 10, 1000, 20000), ("Y", 10, 3000, 22000), ("VEE", 10, 2400, 1500))
    draw(tmp_path / "probe.gds", labels=labels)
    with pytest.raises(LefError, match="lies on no pin shape"):
        write_lef(tmp_path / "probe.gds", "probe", ports)


def test_undeclared_label(tmp_path, ports):
    labels = (("A", 10, 1000, 20000), ("Y", 10, 3000, 20000), ("VEE", 10, 2400, 1500), ("Z", 10, 1000, 20000))
    draw(tmp_path / "probe.gds", labels=labels)
    with pytest.raises(LefError, match="Z on Metal2 is not a declared port"):
        write_lef(tmp_path / "probe.gds", "probe", ports)


def test_garbled_ports(tmp_path):
    draw(tmp_path / "probe.gds")
    bad = tmp_path / "bad.toml"
    bad.write_text("[ports\ninputs = A")
    with pytest.raises(LefError, match="not valid TOML"):
        write_lef(tmp_path / "probe.gds", "probe", bad)
    bad.write_text('[ports]\nclocks = ["CK"]\n')
    with pytest.raises(LefError, match="unknown port kind"):
        write_lef(tmp_path / "probe.gds", "probe", bad)


def test_command_exit_status(tmp_path, ports, capsys):
    status = main([str(tmp_path / "none.gds"), "--cell", "probe", "--ports", str(ports), "--output", str(tmp_path / "x.lef")])
    assert status == 2
    assert "GDS file not found" in capsys.readouterr().err
    assert not (tmp_path / "x.lef").exists()


def test_macro_names_its_site(tmp_path, ports):
    draw(tmp_path / "probe.gds")
    text = write_lef(tmp_path / "probe.gds", "probe", ports)
    assert "  SYMMETRY X Y ;\n  SITE rift_cml ;\n" in text


@pytest.mark.parametrize("boundary", [(0, 0, 4805, 45360), (0, 0, 4800, 45355)])
def test_boundary_off_the_site(tmp_path, ports, boundary):
    draw(tmp_path / "probe.gds", boundary=boundary)
    with pytest.raises(LefError, match="not a whole number of rift_cml sites"):
        write_lef(tmp_path / "probe.gds", "probe", ports)


def test_site(tmp_path):
    output = tmp_path / "site.lef"
    assert main(["--site", "--output", str(output)]) == 0
    text = output.read_text()
    assert "SITE rift_cml\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE 0.48 BY 45.36 ;\nEND rift_cml\n" in text


def test_site_takes_no_cell(tmp_path):
    with pytest.raises(SystemExit):
        main(["--site", "--cell", "probe", "--output", str(tmp_path / "site.lef")])
