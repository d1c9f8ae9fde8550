from pathlib import Path

import pytest

from char import pins
from char.pins import PinError

ROOT = Path(__file__).resolve().parents[1]


def library(a="0.00342871", an="0.00370000", unit="capacitive_load_unit (1, pf);"):
    return f"""library (rift_typ) {{
  {unit}
  cell (rift_cmlbuf) {{
    area : 1763.6;
    pin (A) {{
      direction : input;
      complementary_pin : "AN";
      capacitance : {a};
    }}
    pin (AN) {{
      direction : input;
      capacitance : {an};
    }}
    pin (Y) {{
      direction : output;
      function : "A";
    }}
  }}
}}
"""


def test_capacitances_are_read_in_farads():
    values = pins.capacitances(library(), "rift_cmlbuf", ("A", "AN"))
    assert values == {"A": pytest.approx(3.42871e-15), "AN": pytest.approx(3.7e-15)}


def test_femtofarad_unit_is_honoured():
    values = pins.capacitances(library("3.5", "3.6", "capacitive_load_unit (1, ff);"), "rift_cmlbuf", ("A",))
    assert values["A"] == pytest.approx(3.5e-15)


@pytest.mark.parametrize("share, passed", [(1.1 - 1e-6, True), (1.1 + 1e-6, False)])
@pytest.mark.parametrize("larger", ["A", "AN"])
def test_pair_next_to_ten_percent_in_both_orders(share, passed, larger):
    values = {"A": 3.0e-15, "AN": 3.0e-15}
    values[larger] *= share
    verdict = pins.judge_pair(values, "A", "AN")
    assert verdict.mismatch == pytest.approx(share - 1)
    assert verdict.passed == passed
    assert ("within 10 %" if passed else "past 10 %") in str(verdict)


def test_pair_from_liberty_text_past_the_limit_fails():
    values = pins.capacitances(library("0.0030", "0.0033031"), "rift_cmlbuf", ("A", "AN"))
    assert not pins.judge_pair(values, "A", "AN").passed


def test_missing_pin_fails():
    text = library().replace("pin (AN)", "pin (ANX)")
    with pytest.raises(PinError, match="cell rift_cmlbuf holds 0 pins AN, not one"):
        pins.capacitances(text, "rift_cmlbuf", ("A", "AN"))


def test_pin_without_a_capacitance_fails():
    text = library().replace("      capacitance : 0.00370000;\n", "")
    with pytest.raises(PinError, match="pin AN of cell rift_cmlbuf has no capacitance"):
        pins.capacitances(text, "rift_cmlbuf", ("A", "AN"))


def test_missing_cell_fails():
    with pytest.raises(PinError, match="cannot read cell rift_latch: .* 0 groups cell \\(rift_latch\\)"):
        pins.capacitances(library(), "rift_latch", ("A", "AN"))


@pytest.mark.parametrize("value", ["0.0037x", "nan", "-0.0037", "0"])
def test_garbled_capacitance_fails(value):
    with pytest.raises(PinError, match=f"pin AN of cell rift_cmlbuf gives the capacitance '{value}', which is no positive number"):
        pins.capacitances(library(an=value), "rift_cmlbuf", ("A", "AN"))


def test_capacitance_without_a_value_fails():
    with pytest.raises(PinError, match="cannot read cell rift_cmlbuf: line 13: expected ';', found '}'"):
        pins.capacitances(library(an=""), "rift_cmlbuf", ("A", "AN"))


@pytest.mark.parametrize("unit, says", [("", "gives no capacitive_load_unit"), ("capacitive_load_unit (1, nf);", "not a number of ff or pf")])
def test_missing_or_unknown_load_unit_fails(unit, says):
    with pytest.raises(PinError, match=says):
        pins.capacitances(library(unit=unit), "rift_cmlbuf", ("A", "AN"))


def test_pair_without_a_value_fails():
    with pytest.raises(PinError, match="no capacitance of pin AN"):
        pins.judge_pair({"A": 3e-15}, "A", "AN")


@pytest.mark.parametrize("value", [0.0, -3e-15, float("nan")])
def test_pair_with_a_value_that_is_no_capacitance_fails(value):
    with pytest.raises(PinError, match="pin A has the capacitance .*, which is no positive number"):
        pins.judge_pair({"A": value, "AN": 3e-15}, "A", "AN")


def test_committed_libraries_hold_the_input_pair_within_ten_percent():
    verdicts = {}
    for name in ("rift_typ.lib", "rift_slow.lib"):
        values = pins.capacitances((ROOT / "lib" / name).read_text(), "rift_cmlbuf", ("A", "AN"))
        verdicts[name] = pins.judge_pair(values, "A", "AN")
    assert all(verdict.passed for verdict in verdicts.values()), "; ".join(f"{name}: {verdict}" for name, verdict in verdicts.items())
