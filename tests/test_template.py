import klayout.db as db
import pytest

from layout import kit, shapes
from layout.template import DEFAULT_PATH, Template, TemplateError


def variant(tmp_path, old, new):
    text = DEFAULT_PATH.read_text()
    assert old in text
    path = tmp_path / "template.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_reads_the_template():
    template = Template()
    assert template.grid_nm == kit.GRID
    assert all(template.nm(key) % kit.GRID == 0 for key in ("cell.height", "rail.vcc.y_top", "pin.width"))
    assert template.names("rail.vee.layers") == ("Metal2", "Metal3")
    assert template.layer("boundary.layer") == (189, 4)


def test_missing_file(tmp_path):
    with pytest.raises(TemplateError, match="does not exist"):
        Template(tmp_path / "absent.toml")


def test_missing_key(tmp_path):
    path = variant(tmp_path, "pad_width = 1.90\n", "")
    with pytest.raises(TemplateError, match="missing key strap.pad_width"):
        Template(path)


def test_garbled_value(tmp_path):
    path = variant(tmp_path, "y_top = 3.00", 'y_top = "3.00 um"')
    with pytest.raises(TemplateError, match=r"rail.vee.y_top = '3.00 um' is not a number"):
        Template(path)


def test_value_off_grid(tmp_path):
    path = variant(tmp_path, "y_top = 3.00", "y_top = 3.003")
    with pytest.raises(TemplateError, match=r"rail.vee.y_top = 3.003 um is off the 5 nm grid"):
        Template(path)


def test_broken_toml(tmp_path):
    path = variant(tmp_path, "[strap]", "[strap")
    with pytest.raises(TemplateError, match="not valid TOML"):
        Template(path)


def via_count(cut_name, width, height):
    layout = shapes.new_layout()
    cell = layout.create_cell("probe")
    return len(shapes.via_array(cell, cut_name, db.Box(0, 0, width, height)))


@pytest.mark.parametrize("cut_name", ["Cont", "Via1", "Via2", "TopVia1"])
def test_via_array_one_more_fits(cut_name):
    cut = kit.CUTS[cut_name]
    margin = max(cut.below_enclosure, cut.above_enclosure)
    single = cut.size + 2 * margin
    for count in (2, 3):
        fits = 2 * margin + count * cut.size + (count - 1) * cut.space
        assert via_count(cut_name, fits - kit.GRID, single) == count - 1
        assert via_count(cut_name, fits, single) == count


def test_via_array_too_small():
    cut = kit.CUTS["Via1"]
    with pytest.raises(ValueError, match="too small"):
        via_count("Via1", cut.size + 2 * cut.below_enclosure - kit.GRID, 1000)


def test_large_via_array_widens_one_direction():
    cut = kit.CUTS["Via1"]
    side = 2 * cut.below_enclosure + 4 * cut.size + 3 * cut.space
    layout = shapes.new_layout()
    cell = layout.create_cell("probe")
    cuts = shapes.via_array(cell, "Via1", db.Box(0, 0, side, side))
    assert len(cuts) == 12
    rows = sorted({item.bottom for item in cuts})
    assert rows[1] - rows[0] >= cut.size + cut.array_space


def test_tail_source_count_limit(tmp_path):
    assert Template(variant(tmp_path, "nx = 2\n", "nx = 1\n")).count("tail_source.nx") == 1
    with pytest.raises(TemplateError, match="tail_source.nx = 0 is not a whole number of at least one"):
        Template(variant(tmp_path, "nx = 2\n", "nx = 0\n"))


@pytest.mark.parametrize("garbled", ["2.5", "true", '"2"'])
def test_tail_source_count_garbled(tmp_path, garbled):
    with pytest.raises(TemplateError, match="tail_source.nx"):
        Template(variant(tmp_path, "nx = 2\n", f"nx = {garbled}\n"))


def test_tail_degeneration_off_grid(tmp_path):
    with pytest.raises(TemplateError, match="tail_source.degeneration_l = 0.891 um is off the 5 nm grid"):
        Template(variant(tmp_path, "degeneration_l = 0.89", "degeneration_l = 0.891"))


def test_margin_table_off_grid(tmp_path):
    path = variant(tmp_path, "TopMetal1 = 0.82", "TopMetal1 = 0.821")
    with pytest.raises(TemplateError, match=r"keep_out.TopMetal1 = 0.821 um is off the 5 nm grid"):
        Template(path)


def test_margin_table_not_a_table(tmp_path):
    path = variant(tmp_path, "[side_margin]\n", "[spare]\n")
    path.write_text("side_margin = 0.1\n" + path.read_text())
    with pytest.raises(TemplateError, match="side_margin is not a table"):
        Template(path)


@pytest.mark.parametrize("value", ["0", "-2.5", '"2.5 mA"'])
def test_landing_current_garbled(tmp_path, value):
    path = variant(tmp_path, "current_per_landing = 2.5", f"current_per_landing = {value}")
    with pytest.raises(TemplateError, match="current_per_landing"):
        Template(path)
