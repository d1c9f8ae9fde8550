import math
import os
from pathlib import Path

import numpy as np
import pytest

from char import characterise, compare, liberty, measure, ngspice, verilog
from char.characterise import CharacterisationError, Event
from char.liberty import LibertyError
from char.measure import MeasureError
from char.ngspice import NgspiceError
from char.verilog import ModelError

ROOT = Path(__file__).resolve().parents[1]


def ramp(times, start, end, begin, duration):
    share = np.clip((times - begin) / duration, 0, 1)
    return start + share * (end - start)


def write_waves(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


# waveform files


def test_waves_read_by_name(tmp_path):
    path = write_waves(tmp_path / "event.txt", ["time", "v(y)", "i(vvcc)"], [[0, 3.4, -1e-3], [1e-12, 3.5, -1e-3], [2e-12, 3.6, -1e-3]])
    waves = measure.read_waves(path, ["v(y)", "i(vvcc)"])
    assert list(waves["v(y)"]) == [3.4, 3.5, 3.6]


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.read_waves(tmp_path / "event.txt", ["v(y)"])


def test_garbled_number_fails(tmp_path):
    path = write_waves(tmp_path / "event.txt", ["time", "v(y)"], [[0, 3.4], [1e-12, "3.5x"], [2e-12, 3.6]])
    with pytest.raises(MeasureError, match="cannot read a number"):
        measure.read_waves(path, ["v(y)"])


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "event.txt"
    path.write_text("time v(y)\n0 3.4\n1e-12 3.5\n2e-12\n")
    with pytest.raises(MeasureError, match="1 values for 2 columns"):
        measure.read_waves(path, ["v(y)"])


def test_missing_column_fails(tmp_path):
    path = write_waves(tmp_path / "event.txt", ["time", "v(y)"], [[0, 3.4], [1e-12, 3.5], [2e-12, 3.6]])
    with pytest.raises(MeasureError, match="no column for v\\(yn\\)"):
        measure.read_waves(path, ["v(y)", "v(yn)"])


def test_nan_fails(tmp_path):
    path = write_waves(tmp_path / "event.txt", ["time", "v(y)"], [[0, 3.4], [1e-12, "nan"], [2e-12, 3.6]])
    with pytest.raises(MeasureError, match="not finite"):
        measure.read_waves(path, ["v(y)"])


def test_time_going_back_fails(tmp_path):
    path = write_waves(tmp_path / "event.txt", ["time", "v(y)"], [[0, 3.4], [2e-12, 3.5], [1e-12, 3.6]])
    with pytest.raises(MeasureError, match="time does not increase"):
        measure.read_waves(path, ["v(y)"])


def test_too_few_points_fail(tmp_path):
    path = write_waves(tmp_path / "event.txt", ["time", "v(y)"], [[0, 3.4], [1e-12, 3.5]])
    with pytest.raises(MeasureError, match="too few"):
        measure.read_waves(path, ["v(y)"])


# crossings, delays and transitions

TIMES = np.linspace(0, 200e-12, 2001)


def test_crossing_interpolates():
    wave = ramp(TIMES, 3.4, 3.6, 50e-12, 20e-12)
    assert measure.crossing(TIMES, wave, 3.5, rising=True) == pytest.approx(60e-12, abs=1e-16)


def test_crossing_just_short_fails_and_just_past_passes():
    short = ramp(TIMES, 3.4, 3.5 - 1e-4, 50e-12, 20e-12)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(TIMES, short, 3.5, rising=True)
    past = ramp(TIMES, 3.4, 3.5 + 1e-4, 50e-12, 20e-12)
    assert measure.crossing(TIMES, past, 3.5, rising=True) > 50e-12


def test_crossing_in_the_wrong_sense_fails():
    wave = ramp(TIMES, 3.4, 3.6, 50e-12, 20e-12)
    with pytest.raises(MeasureError, match="falling"):
        measure.crossing(TIMES, wave, 3.5, rising=False)


@pytest.mark.parametrize("output_rising", [True, False])
@pytest.mark.parametrize("input_rising", [True, False])
def test_delay_between_pair_crossings(input_rising, output_rising):
    input_start, input_end = (-0.2, 0.2) if input_rising else (0.2, -0.2)
    output_start, output_end = (-0.2, 0.2) if output_rising else (0.2, -0.2)
    inputs = ramp(TIMES, input_start, input_end, 40e-12, 20e-12)
    outputs = ramp(TIMES, output_start, output_end, 55e-12, 30e-12)
    assert measure.delay(TIMES, inputs, outputs, input_rising, output_rising) == pytest.approx(20e-12, abs=1e-16)


def test_delay_with_a_swapped_output_sense_fails():
    inputs = ramp(TIMES, -0.2, 0.2, 40e-12, 20e-12)
    outputs = ramp(TIMES, -0.2, 0.2, 55e-12, 30e-12)
    with pytest.raises(MeasureError):
        measure.delay(TIMES, inputs, outputs, True, False)


def test_output_crossing_before_the_input_is_not_taken():
    inputs = ramp(TIMES, -0.2, 0.2, 100e-12, 20e-12)
    outputs = ramp(TIMES, -0.2, 0.2, 20e-12, 20e-12)
    with pytest.raises(MeasureError):
        measure.delay(TIMES, inputs, outputs, True, True)


@pytest.mark.parametrize("start, end", [(3.4, 3.6), (3.6, 3.4)])
def test_transition_is_sixty_percent_of_a_ramp(start, end):
    wave = ramp(TIMES, start, end, 50e-12, 50e-12)
    assert measure.transition(TIMES, wave, start, end, 0.2, 0.8) == pytest.approx(30e-12, abs=1e-16)


def test_unequal_edges_are_not_mixed():
    rising = ramp(TIMES, 3.4, 3.6, 50e-12, 20e-12)
    falling = ramp(TIMES, 3.6, 3.4, 50e-12, 40e-12)
    assert measure.transition(TIMES, rising, 3.4, 3.6, 0.2, 0.8) == pytest.approx(12e-12, abs=1e-16)
    assert measure.transition(TIMES, falling, 3.6, 3.4, 0.2, 0.8) == pytest.approx(24e-12, abs=1e-16)


# settling and switching


def test_settling_just_inside_passes_and_just_past_fails():
    swing = 0.2
    inside = ramp(TIMES, 3.4, 3.6, 50e-12, 20e-12) + np.where(TIMES > 185e-12, 0.0099 * swing * (TIMES - 185e-12) / 15e-12, 0)
    assert measure.settled(TIMES, inside, swing, "Y")[1] == pytest.approx(3.6 + 0.0099 * swing)
    past = ramp(TIMES, 3.4, 3.6, 50e-12, 20e-12) + np.where(TIMES > 185e-12, 0.0101 * swing * (TIMES - 185e-12) / 15e-12, 0)
    with pytest.raises(MeasureError, match="still moves"):
        measure.settled(TIMES, past, swing, "Y")


def test_switch_just_past_half_the_swing():
    measure.switched(3.4, 3.4 + 0.101, 0.2, True, "Y")
    with pytest.raises(MeasureError, match="was to rise"):
        measure.switched(3.4, 3.4 + 0.099, 0.2, True, "Y")


def test_switch_in_the_wrong_direction_fails():
    with pytest.raises(MeasureError, match="was to fall"):
        measure.switched(3.4, 3.6, 0.2, False, "Y")


# charge and energy


def test_charge_beyond_a_changing_steady_current():
    pulse = 1e-3 * np.exp(-(((TIMES - 60e-12) / 5e-12) ** 2))
    steady = np.where(TIMES < 60e-12, 2e-6, 3e-6)
    charge = 1e-3 * 5e-12 * math.sqrt(math.pi)
    assert measure.excess(TIMES, pulse + steady, 60e-12) == pytest.approx(charge, rel=1e-3)
    assert measure.capacitance(TIMES, -(pulse + steady), 60e-12, 0.2) == pytest.approx(charge / 0.2, rel=1e-3)


# settings and kit


def test_levels_read_as_expressions():
    assert characterise.evaluate("vdd - 0.2", 3.6) == pytest.approx(3.4)
    assert characterise.evaluate("0.5 * vdd", 3.42) == pytest.approx(1.71)
    with pytest.raises(CharacterisationError, match="only numbers"):
        characterise.evaluate("vcc - 0.2", 3.6)
    with pytest.raises(CharacterisationError, match="cannot read"):
        characterise.evaluate("vdd -", 3.6)


SETTINGS = """
library = "rift"
signoff = "signoff.toml"
corners = ["typ"]
netlists = "build/extracted/{cell}.spice"
transitions = [0.005, 0.015]
loads = [0.002, 0.010]
delay_threshold = 50
slew_lower = 20
slew_upper = 80

[simulation]
settle_ns = 0.05
window_ns = 0.6
step_ps = 0.5
options = "method=gear"

[[cell]]
name = "buffer"
inputs = ["A", "AN"]
outputs = ["Y", "YN"]
pairs = [["A", "AN"], ["Y", "YN"]]
functions = { Y = "A", YN = "AN" }
"""

SIGNOFF = """
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
hbt = "typ"
res = "typ"
cap = "typ"
temp = 25
vdd = 3.6

[[cell]]
name = "buffer"
ports = "A AN Y YN VCC VEE VB"
levels = { A = ["vdd - 0.2", "vdd"], AN = ["vdd - 0.2", "vdd"], Y = ["vdd - 0.18", "vdd - 0.02"], YN = ["vdd - 0.18", "vdd - 0.02"] }
bias = { VB = "open" }
"""

LEF = "MACRO buffer\n  SIZE 10.00 BY 4.00 ;\nEND buffer\n"


def project(tmp_path, settings=SETTINGS, signoff=SIGNOFF):
    (tmp_path / "char.toml").write_text(settings)
    (tmp_path / "signoff.toml").write_text(signoff)
    (tmp_path / "buffer.lef").write_text(LEF)
    loaded = characterise.read_settings("char.toml", tmp_path)
    corners, defaults, entries = characterise.read_signoff(loaded)
    cells = characterise.cell_views(loaded, defaults, entries, tmp_path)
    return loaded, corners, cells


def test_settings_and_signoff_read(tmp_path):
    settings, corners, cells = project(tmp_path)
    assert corners[0].vdd == 3.6
    assert cells[0].area == pytest.approx(40.0)
    assert cells[0].complements == {"A": "AN", "AN": "A", "Y": "YN", "YN": "Y"}


def test_included_limits_are_read(tmp_path):
    head, corner, rest = SIGNOFF.partition("[[corner]]")
    limits = 'kind = "cells"\nkit = "ihp-sg13g2"\n\n[[corner]]' + rest.split("[[cell]]")[0]
    (tmp_path / "limits.toml").write_text(limits)
    signoff = 'include = "limits.toml"\n\n[[cell]]' + rest.split("[[cell]]")[1]
    _settings, corners, cells = project(tmp_path, signoff=signoff)
    assert [corner.name for corner in corners] == ["typ"]
    assert cells[0].name == "buffer"


def test_garbled_include_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("[[corner]\n")
    with pytest.raises(CharacterisationError, match="limits.toml"):
        project(tmp_path, signoff='include = "limits.toml"\n' + SIGNOFF)


def test_missing_include_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="limits.toml does not exist"):
        project(tmp_path, signoff='include = "limits.toml"\n' + SIGNOFF)


def test_include_of_itself_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="includes itself"):
        project(tmp_path, signoff='include = "signoff.toml"\n' + SIGNOFF)


def test_key_set_twice_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "cells"\n')
    with pytest.raises(CharacterisationError, match="both set kind"):
        project(tmp_path, signoff='include = "limits.toml"\n' + SIGNOFF)


def test_settings_missing_a_key_fail(tmp_path):
    with pytest.raises(CharacterisationError, match="missing keys \\['loads'\\]"):
        project(tmp_path, settings=SETTINGS.replace("loads = [0.002, 0.010]\n", ""))


def test_thresholds_out_of_order_fail(tmp_path):
    with pytest.raises(CharacterisationError, match="thresholds"):
        project(tmp_path, settings=SETTINGS.replace("slew_upper = 80", "slew_upper = 45"))


def test_unsorted_grid_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="rising order"):
        project(tmp_path, settings=SETTINGS.replace("[0.005, 0.015]", "[0.015, 0.005]"))


def test_garbled_settings_fail(tmp_path):
    with pytest.raises(CharacterisationError, match="char.toml"):
        project(tmp_path, settings=SETTINGS + "\n[[cell]\n")


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="nokit"):
        project(tmp_path, signoff=SIGNOFF.replace("ihp-sg13g2", "nokit"))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no corner slow"):
        project(tmp_path, settings=SETTINGS.replace('corners = ["typ"]', 'corners = ["typ", "slow"]'))


def test_missing_levels_fail(tmp_path):
    with pytest.raises(CharacterisationError, match="no levels for YN"):
        project(tmp_path, signoff=SIGNOFF.replace(', YN = ["vdd - 0.18", "vdd - 0.02"]', ""))


def test_lef_without_size_fails(tmp_path):
    (tmp_path / "buffer.lef").write_text("MACRO buffer\nEND buffer\n")
    (tmp_path / "char.toml").write_text(SETTINGS)
    (tmp_path / "signoff.toml").write_text(SIGNOFF)
    loaded = characterise.read_settings("char.toml", tmp_path)
    _corners, defaults, entries = characterise.read_signoff(loaded)
    with pytest.raises(CharacterisationError, match="no SIZE"):
        characterise.cell_views(loaded, defaults, entries, tmp_path)


# arcs from the functions


def test_buffer_arcs_follow_the_named_pins(tmp_path):
    _settings, _corners, cells = project(tmp_path)
    found = [(pin, output, sense) for pin, output, sense, _driver, _sides in characterise.arcs(cells[0])]
    assert found == [("A", "Y", "positive_unate"), ("AN", "YN", "positive_unate")]


def test_and_arcs_take_the_enabling_side_state(tmp_path):
    settings = SETTINGS.replace('inputs = ["A", "AN"]', 'inputs = ["A", "AN", "B", "BN"]')
    settings = settings.replace('pairs = [["A", "AN"], ["Y", "YN"]]', 'pairs = [["A", "AN"], ["B", "BN"], ["Y", "YN"]]')
    settings = settings.replace('functions = { Y = "A", YN = "AN" }', 'functions = { Y = "A&B", YN = "AN|BN" }')
    signoff = SIGNOFF.replace('ports = "A AN Y YN VCC VEE VB"', 'ports = "A AN B BN Y YN VCC VEE VB"')
    signoff = signoff.replace("levels = { A", 'levels = { B = ["vdd - 0.2", "vdd"], BN = ["vdd - 0.2", "vdd"], A')
    _settings, _corners, cells = project(tmp_path, settings, signoff)
    arcs = {(pin, output): (sense, sides) for pin, output, sense, _driver, sides in characterise.arcs(cells[0])}
    assert arcs[("A", "Y")] == ("positive_unate", [(("B", 1),)])
    assert arcs[("BN", "YN")] == ("positive_unate", [(("A", 1),)])


def test_inverting_function_is_negative():
    cell = characterise.Cell("inverter", [], ["A"], ["Y"], {}, {"Y": "!A"}, ["Y"], {}, {}, "")
    assert [arc[:3] for arc in characterise.arcs(cell)] == [("A", "Y", "negative_unate")]


def test_function_naming_an_unknown_pin_fails():
    with pytest.raises(CharacterisationError, match="names C"):
        characterise.function_value("A&C", {"A": 1})


# tables


def result(delay, transition=10e-12, energy=0.0, pins=("A", "AN")):
    return {
        "delay": {"Y": delay, "YN": delay},
        "transition": {"Y": transition, "YN": transition},
        "charge": {pin: 3e-15 for pin in pins},
        "energy": energy,
        "leakage": 0.0146,
    }


def events_for(cell, settings, delays):
    results = {}
    for slew in settings.transitions:
        for load in settings.loads:
            for rising in (True, False):
                results[Event(cell.name, "A", rising, (), slew, load)] = result(delays[rising])
    return results


@pytest.mark.parametrize("rise, fall", [(9e-12, 11e-12), (11e-12, 9e-12)])
def test_rise_and_fall_tables_keep_their_edges(tmp_path, rise, fall):
    settings, corners, cells = project(tmp_path)
    assembled = characterise.assemble(cells[0], corners[0], settings, events_for(cells[0], settings, {True: rise, False: fall}))
    arc = assembled.timing["Y"][0]
    assert np.all(arc["cell_rise"] == rise) and np.all(arc["cell_fall"] == fall)
    complement = assembled.timing["YN"][0]
    assert np.all(complement["cell_rise"] == fall) and np.all(complement["cell_fall"] == rise)


@pytest.mark.parametrize("first, second", [(9e-12, 12e-12), (12e-12, 9e-12)])
def test_slowest_side_state_is_kept(tmp_path, first, second):
    settings, corners, cells = project(tmp_path)
    cell = cells[0]
    cell.inputs = ["A", "AN", "B", "BN"]
    cell.complements.update({"B": "BN", "BN": "B"})
    cell.functions = {"Y": "A^B", "YN": "A^BN"}
    cell.levels.update({"B": cell.levels["A"], "BN": cell.levels["A"]})
    results = {}
    for slew in settings.transitions:
        for load in settings.loads:
            for rising in (True, False):
                for side, value in (((("B", 0),), first), ((("B", 1),), second)):
                    results[Event(cell.name, "A", rising, side, slew, load)] = result(value)
                for side in ((("A", 0),), (("A", 1),)):
                    results[Event(cell.name, "B", rising, side, slew, load)] = result(1e-12, pins=("B", "BN"))
    assembled = characterise.assemble(cell, corners[0], settings, results)
    arc = next(arc for arc in assembled.timing["Y"] if arc["pin"] == "A")
    assert arc["sense"] == "non_unate"
    assert np.all(arc["cell_rise"] == max(first, second))


def test_missing_grid_point_fails(tmp_path):
    settings, corners, cells = project(tmp_path)
    results = events_for(cells[0], settings, {True: 9e-12, False: 9e-12})
    results.pop(next(iter(results)))
    with pytest.raises(CharacterisationError, match="no measured"):
        characterise.assemble(cells[0], corners[0], settings, results)


def test_energy_leaves_out_the_charged_load(tmp_path):
    settings, corners, cells = project(tmp_path)
    results = {}
    for slew in settings.transitions:
        for load in settings.loads:
            for rising in (True, False):
                results[Event(cells[0].name, "A", rising, (), slew, load)] = result(9e-12, energy=-1e-15)
    assembled = characterise.assemble(cells[0], corners[0], settings, results)
    energy = assembled.energy["Y"][0]
    expected = -1e-15 - 0.010e-12 * 3.6**2
    assert energy["rise"][0][1] == pytest.approx(expected)
    assert energy["fall"][1][1] == pytest.approx(expected)
    assert "YN" not in assembled.energy


# ngspice messages


def test_resolved_convergence_notice_passes():
    ngspice.check_messages(
        "Warning: singular matrix: check node xdut.t\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "deck"
    )


def test_unresolved_convergence_notice_fails():
    with pytest.raises(NgspiceError, match="singular matrix"):
        ngspice.check_messages("Warning: singular matrix: check node xdut.t\n", "deck")


def test_stepping_that_never_completes_fails():
    with pytest.raises(NgspiceError, match="did not complete"):
        ngspice.check_messages("Note: Starting dynamic gmin stepping\n", "deck")


def test_other_message_fails():
    with pytest.raises(NgspiceError, match="timestep too small"):
        ngspice.check_messages("Error: timestep too small\n", "deck")


# Liberty text


def delay_table(delay):
    rows = ", ".join(f'"{delay + 0.001 * row:.4f}, {delay + 0.001 * row + 0.0001:.4f}, {delay + 0.001 * row + 0.0002:.4f}"' for row in range(3))
    return f"""index_1 ("0.005, 0.015, 0.04"); index_2 ("0.002, 0.01, 0.03"); values ({rows});"""


def small_library(delay=0.0095, slow=False):
    return f"""library (rift_{'slow' if slow else 'typ'}) {{
  /* comment */
  time_unit : "1ns";
  lu_table_template (delay_template) {{
    variable_1 : input_net_transition;
    index_1 ("0.005, 0.015, 0.04");
    index_2 ("0.002, 0.01, 0.03");
  }}
  cell (rift_cmlbuf) {{
    area : 10;
    pin (Y) {{
      direction : output;
      function : "A";
      timing () {{
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {{ {delay_table(delay)} }}
        cell_fall (delay_template) {{ {delay_table(delay + 0.001)} }}
        rise_transition (delay_template) {{ {delay_table(delay + 0.002)} }}
        fall_transition (delay_template) {{ {delay_table(delay + 0.003)} }}
      }}
    }}
  }}
}}
"""


def test_liberty_reads_groups_and_tables():
    library = liberty.read(small_library())
    cell = library.one("cell", "rift_cmlbuf")
    timing = cell.one("pin", "Y").one("timing")
    first, second, rows = liberty.table_values(timing.one("cell_rise"))
    assert first == [0.005, 0.015, 0.04] and second == [0.002, 0.01, 0.03]
    assert rows[1][1] == pytest.approx(0.0106)


def test_unclosed_liberty_group_fails():
    with pytest.raises(LibertyError, match="not closed|ends"):
        liberty.read(small_library().rstrip().rstrip("}"))


def test_short_liberty_table_fails():
    group = liberty.Group("cell_rise", "delay_template", complex={"index_1": ["1, 2"], "index_2": ["1"], "values": ["1"]})
    with pytest.raises(LibertyError, match="1 rows for 2 transitions"):
        liberty.table_values(group)


# Verilog model


SOURCE = "module rift_cmlbuf (\n    input A,\n    output Y\n);\n    assign Y = A;\nendmodule\n"


def test_specify_delays_are_the_middle_entries(tmp_path):
    source = tmp_path / "rift_cmlbuf.v"
    source.write_text(SOURCE)
    typical = liberty.read(small_library())
    slow = liberty.read(small_library(delay=0.0200, slow=True))
    text = verilog.model(source, "rift_cmlbuf", verilog.cell_arcs(typical, "rift_cmlbuf"), verilog.cell_arcs(slow, "rift_cmlbuf"), Path("rift_typ.lib"), Path("rift_slow.lib"), 0.015, 0.01)
    assert "(A => Y) = (0.0106:0.0106:0.0211, 0.0116:0.0116:0.0221);" in text
    assert text.startswith("// Written by char/verilog.py")


def test_source_with_its_own_specify_fails(tmp_path):
    source = tmp_path / "rift_cmlbuf.v"
    source.write_text(SOURCE.replace("endmodule", "    specify\n    endspecify\nendmodule"))
    arcs = verilog.cell_arcs(liberty.read(small_library()), "rift_cmlbuf")
    with pytest.raises(ModelError, match="already has a specify"):
        verilog.model(source, "rift_cmlbuf", arcs, arcs, Path("a.lib"), Path("b.lib"), 0.015, 0.01)


def test_cell_missing_from_library_fails():
    with pytest.raises(ModelError, match="0 cells rift_latch"):
        verilog.cell_arcs(liberty.read(small_library()), "rift_latch")


def test_libraries_with_different_arcs_fail():
    arcs = verilog.cell_arcs(liberty.read(small_library()), "rift_cmlbuf")
    with pytest.raises(ModelError, match="same arcs"):
        verilog.specify(arcs, {("AN", "Y", "negative_unate"): (0.01, 0.01)})


def test_generator_reports_a_missing_library(tmp_path, capsys):
    source = tmp_path / "rift_cmlbuf.v"
    source.write_text(SOURCE)
    code = verilog.main([str(source), "--cell", "rift_cmlbuf", "--typical", str(tmp_path / "none.lib"), "--slow", str(tmp_path / "none.lib"), "--output", str(tmp_path / "out.v")])
    assert code == 2
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out.v").exists()


def test_committed_library_reads_back():
    library = liberty.read((ROOT / "lib" / "rift_typ.lib").read_text())
    cell = library.one("cell", "rift_cmlbuf")
    assert float(cell.attributes["area"]) > 0
    assert cell.one("pin", "A").attributes["complementary_pin"] == "AN"


# comparison with a kit cell


def test_interpolation_hits_grid_points_and_lies_between_them():
    timing = liberty.read(small_library()).one("cell").one("pin", "Y").one("timing")
    rise = timing.one("cell_rise")
    assert compare.interpolate(rise, 0.015, 0.01) == pytest.approx(0.0106)
    assert compare.interpolate(rise, 0.015, 0.006) == pytest.approx(0.01055)
    assert compare.interpolate(rise, 0.0275, 0.01) == pytest.approx(0.0111)


def test_interpolation_outside_the_table_is_refused():
    rise = liberty.read(small_library()).one("cell").one("pin", "Y").one("timing").one("cell_rise")
    with pytest.raises(compare.CompareError, match="outside"):
        compare.interpolate(rise, 0.0049, 0.01)
    with pytest.raises(compare.CompareError, match="outside"):
        compare.interpolate(rise, 0.015, 0.0301)


def test_kit_cell_is_cut_out_of_its_library():
    figures = compare.figures(small_library(), "rift_cmlbuf", 0.015, 0.01)
    assert figures["area"] == 10 and figures["cell_fall"] == pytest.approx(0.0116)
    with pytest.raises(compare.CompareError, match="no cell sg13g2_buf_1"):
        compare.figures(small_library(), "sg13g2_buf_1", 0.015, 0.01)
    with pytest.raises(compare.CompareError, match="not closed"):
        compare.cell_text(small_library().rstrip().rstrip("}").rstrip().rstrip("}"), "rift_cmlbuf")


# decks


def test_deck_ramps_between_the_levels_and_loads_both_outputs(tmp_path):
    settings, corners, cells = project(tmp_path)
    models = tmp_path / "models"
    models.mkdir()
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib"):
        (models / name).write_text("")
    event = Event("buffer", "A", True, (), 0.015, 0.010)
    text, vectors, sources = characterise.deck(cells[0], event, corners[0], settings, models, [tmp_path / "buffer.spice"])
    lines = text.splitlines()
    assert "VA A 0 PWL(0 3.4 5.000000e-11 3.4 7.500000e-11 3.6 1 3.6)" in lines
    assert "VAN AN 0 PWL(0 3.6 5.000000e-11 3.6 7.500000e-11 3.4 1 3.4)" in lines
    assert "CLOAD_Y Y 0 1.000000e-14" in lines and "CLOAD_YN YN 0 1.000000e-14" in lines
    assert "VVCC VCC 0 3.6" in lines and "VVEE VEE 0 0" in lines
    assert not any(line.startswith("VVB ") for line in lines)
    assert sources == ["VCC", "VEE", "A", "AN"]


def test_deck_without_a_kit_model_file_fails(tmp_path):
    settings, corners, cells = project(tmp_path)
    event = Event("buffer", "A", True, (), 0.015, 0.010)
    with pytest.raises(CharacterisationError, match="cornerMOSlv.lib does not exist"):
        characterise.deck(cells[0], event, corners[0], settings, tmp_path, [tmp_path / "buffer.spice"])


def test_stepping_ended_but_never_started_fails():
    with pytest.raises(NgspiceError, match="did not start"):
        ngspice.check_messages("Note: Dynamic gmin stepping completed\n", "deck")


# cells with no logic

BIAS_SETTINGS = SETTINGS.replace('netlists = "build/extracted/{cell}.spice"\n', 'netlists = "build/extracted/{cell}.spice"\ndeclarations = "rules/{cell}.toml"\n') + """
[[cell]]
name = "bias"
logic = false
outputs = ["VB"]
"""

BIAS_SIGNOFF = SIGNOFF + """
[[cell]]
name = "bias"
ports = "VCC VEE VB"
"""

BIAS_DECLARATION = """
logic = false

[ports]
power = ["VCC"]
ground = ["VEE"]
bias_outputs = ["VB"]

[[pin_current]]
pin = "VB"
current = -0.06
driver = "sixteen tail sources"
"""

POINT = "i(vvcc) = -1.665e-03\ni(vvee) = 1.605e-03\nv(vb) = 9.9e-01\n"


def bias_project(tmp_path, settings=BIAS_SETTINGS, declaration=BIAS_DECLARATION):
    (tmp_path / "rules").mkdir(exist_ok=True)
    (tmp_path / "rules" / "bias.toml").write_text(declaration)
    (tmp_path / "bias.lef").write_text("MACRO bias\n  SIZE 14.40 BY 45.36 ;\nEND bias\n")
    settings, corners, cells = project(tmp_path, settings, BIAS_SIGNOFF)
    return settings, corners, cells[1]


def fake_kit(tmp_path):
    models = tmp_path / "kit" / "models"
    models.mkdir(parents=True)
    for name in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib"):
        (models / name).write_text("")
    (models.parent / ".spiceinit").write_text("")
    return models


def fake_ngspice(tmp_path, monkeypatch, point, stderr="", code=0):
    """An ngspice on the PATH that prints the given operating point, message and exit code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s' '{point}' > point.txt\nprintf '%s' '{stderr}' >&2\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder), prepend=os.pathsep)


def run_point(tmp_path, monkeypatch, point, stderr="", code=0):
    settings, corners, cell = bias_project(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, point, stderr, code)
    return characterise.operating_point(cell, corners[0], settings, fake_kit(tmp_path), [tmp_path / "bias.spice"], tmp_path / "run")


def test_no_logic_cell_takes_its_declaration(tmp_path):
    _settings, _corners, cell = bias_project(tmp_path)
    assert not cell.logic and cell.inputs == [] and cell.outputs == ["VB"]
    assert cell.currents == {"VB": -0.06} and cell.power == ["VCC"]
    assert cell.area == pytest.approx(14.40 * 45.36)


def test_no_logic_deck_draws_the_declared_current(tmp_path):
    settings, corners, cell = bias_project(tmp_path)
    text, names, held = characterise.point_deck(cell, corners[0], settings, fake_kit(tmp_path), [tmp_path / "bias.spice"])
    lines = text.splitlines()
    assert "XDUT VCC VEE VB bias" in lines
    assert "VVCC VCC 0 3.6" in lines and "VVEE VEE 0 0" in lines
    assert "IVB 0 VB -6e-05" in lines and not any(line.startswith("VVB ") for line in lines)
    assert "op" in lines and "print i(vvcc) i(vvee) v(vb) > point.txt" in lines
    assert names == ["i(vvcc)", "i(vvee)", "v(vb)"] and held == {"VCC": 3.6, "VEE": 0.0}


def test_no_logic_liberty_has_area_leakage_and_a_bare_output(tmp_path, monkeypatch):
    settings, corners, _cell = bias_project(tmp_path)
    result = run_point(tmp_path, monkeypatch, POINT)
    text = liberty.write("rift", corners[0], settings, [result])
    cell = liberty.read(text).one("cell", "bias")
    assert float(cell.attributes["area"]) == pytest.approx(653.184)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(3.6 * 1.665e-3 * 1e6)
    assert cell.attributes["dont_use"] == "true" and cell.attributes["dont_touch"] == "true"
    assert cell.find("leakage_power") == []
    pin = cell.one("pin", "VB")
    assert pin.attributes == {"direction": "output"} and pin.groups == []
    assert "/* VB sits at 0.99 V while it delivers 0.06 mA. */" in text


def test_no_logic_cell_without_its_netlist_fails(tmp_path):
    settings, _corners, cell = bias_project(tmp_path)
    with pytest.raises(CharacterisationError, match="bias.spice does not exist"):
        characterise.netlist_paths(settings, cell, tmp_path, ["buffer", "bias"])


def test_failed_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(CharacterisationError, match="ngspice exited with 1"):
        run_point(tmp_path, monkeypatch, "", code=1)


def test_operating_point_with_an_error_message_fails(tmp_path, monkeypatch):
    with pytest.raises(CharacterisationError, match="op simulation\\(s\\) aborted"):
        run_point(tmp_path, monkeypatch, "", stderr="Error: op simulation(s) aborted\n")


def test_operating_point_file_that_was_never_written_fails(tmp_path):
    with pytest.raises(MeasureError, match="wrote no operating point"):
        measure.read_point(tmp_path / "point.txt", ["v(vb)"])


def test_empty_operating_point_fails(tmp_path, monkeypatch):
    with pytest.raises(CharacterisationError, match="no value for i\\(vvcc\\), i\\(vvee\\), v\\(vb\\)"):
        run_point(tmp_path, monkeypatch, "")


@pytest.mark.parametrize(
    "point, message",
    [
        (POINT.replace("-1.665e-03", "-1.665e-0x"), "cannot read a number"),
        (POINT.replace("v(vb) = ", "v(vb) "), "cannot read 'v\\(vb\\) 9.9e-01'"),
        (POINT.replace("9.9e-01", "nan"), "v\\(vb\\) is not finite"),
        (POINT.replace("v(vb) = 9.9e-01\n", ""), "no value for v\\(vb\\)"),
        (POINT + "v(vb) = 9.8e-01\n", "v\\(vb\\) is given twice"),
    ],
)
def test_garbled_operating_point_fails(tmp_path, monkeypatch, point, message):
    with pytest.raises(CharacterisationError, match=message):
        run_point(tmp_path, monkeypatch, point)


# ngspice gives the current into the source's positive node, so a cell that
# draws from VCC shows a negative i(vvcc)
@pytest.mark.parametrize("current", [0.0, 1e-12])
def test_supply_current_of_zero_or_less_fails(tmp_path, current):
    _settings, corners, cell = bias_project(tmp_path)
    with pytest.raises(CharacterisationError, match="positive supply current"):
        characterise.standing(cell, corners[0], {"i(vvcc)": current, "i(vvee)": 0.0, "v(vb)": 0.99}, {"VCC": 3.6, "VEE": 0.0})


def test_supply_current_just_above_zero_passes(tmp_path):
    _settings, corners, cell = bias_project(tmp_path)
    result = characterise.standing(cell, corners[0], {"i(vvcc)": -1e-12, "i(vvee)": 0.0, "v(vb)": 0.99}, {"VCC": 3.6, "VEE": 0.0})
    assert result.leakage_mean == pytest.approx(3.6e-12)


def test_no_logic_cell_declared_with_logic_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="declares it with logic"):
        bias_project(tmp_path, declaration="logic = true\n\n[ports]\npower = [\"VCC\"]\n")


def test_no_logic_cell_without_a_declaration_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="bias.toml does not exist"):
        bias_project(tmp_path, settings=BIAS_SETTINGS.replace("rules/{cell}.toml", "rules/none/{cell}.toml"))


def test_no_logic_cell_without_declarations_setting_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="name no declarations"):
        bias_project(tmp_path, settings=BIAS_SETTINGS.replace('declarations = "rules/{cell}.toml"\n', ""))


def test_no_logic_cell_without_a_power_port_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="declares no power port"):
        bias_project(tmp_path, declaration=BIAS_DECLARATION.replace('power = ["VCC"]\n', ""))


def test_no_logic_cell_with_inputs_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="takes no inputs"):
        bias_project(tmp_path, settings=BIAS_SETTINGS.replace('outputs = ["VB"]\n', 'outputs = ["VB"]\ninputs = ["VCC"]\n'))


def test_logic_that_is_no_boolean_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="logic must be true or false"):
        bias_project(tmp_path, settings=BIAS_SETTINGS.replace("logic = false", 'logic = "no"'))
