from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from char import operating
from char.characterise import CharacterisationError, Cell, Corner, find_models, read_settings
from char.operating import OperatingError, Point
from rift_check.declarations import PinCurrent
from rift_check.errors import CheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "operating"
EM = Corner("em", "ff", "bcs", "bcs", "bcs", 105.0, 3.78)
MODEL_FILES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib")

SETTINGS = """
library = "tiny"
signoff = "signoff.toml"
corners = ["typ"]
netlists = "extracted/{cell}.spice"
transitions = [0.01]
loads = [0.01]
delay_threshold = 50
slew_lower = 20
slew_upper = 80

[simulation]
settle_ns = 0.05
window_ns = 0.6
step_ps = 0.5
options = "method=gear"

[[cell]]
name = "latch"
inputs = []
outputs = ["Q", "QN"]
pairs = [["Q", "QN"]]
states = [{ Q = 1 }, { Q = 0 }]
"""

BLOCK_ENTRY = """
[[block]]
name = "duo"
inputs = ["CK", "CKN", "D", "DN"]
outputs = ["TX", "TXN"]
pairs = [["CK", "CKN"], ["D", "DN"], ["TX", "TXN"]]
levels = { CK = "pair.A", CKN = "pair.AN", D = "pair.A", DN = "pair.AN" }
"""

# the cells' own tests run with a block in the settings as well
SETTINGS += BLOCK_ENTRY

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
name = "latch"
ports = "Q QN VCC VEE"
levels = { Q = ["vdd - 0.2", "vdd"], QN = ["vdd - 0.2", "vdd"] }

[[cell]]
name = "pair"
ports = "A AN Y YN VCC VEE"
levels = { A = ["vdd - 0.2", "vdd"], AN = ["vdd - 0.2", "vdd"] }
"""

CURRENT_RULES = """
[corner]
name = "em"
process = "ff"
hbt = "bcs"
res = "bcs"
cap = "bcs"
temp = 105
vdd = 3.78
"""

DECLARATION = """
schematic = "../../cells/latch.spice"

[ports]
outputs = ["Q", "QN"]
power = ["VCC"]
ground = ["VEE"]
"""

# a cross-coupled pair on rppd loads and an rppd tail, about 1.2 mA
SCHEMATIC = """* latch
.subckt latch Q QN VCC VEE
XRL1 VCC Q VEE rppd w=2u l=1.28u m=1 b=0
XRL2 VCC QN VEE rppd w=2u l=1.28u m=1 b=0
XQ1 QN Q T VEE npn13G2 Nx=1
XQ2 Q QN T VEE npn13G2 Nx=1
XRT T VEE VEE rppd w=1u l=10u m=1 b=0
.ends latch
"""

# as an extraction writes it: numbered devices, lower-case inner nets, the
# first load's nodes reversed, a parasitic capacitor and a floating-net tie
EXTRACTED = """* latch, extracted
.subckt latch Q QN VCC VEE
X0 Q VCC VEE rppd l=1.28u w=2u
X1 VCC QN VEE rppd l=1.28u w=2u
X2 t VEE VEE rppd l=10u w=1u
X3 QN Q t VEE npn13g2 nx=1
X4 Q QN t VEE npn13g2 nx=1
Cw0 Q QN 2e-16
Rfloat0 net_1 0 1e15
.ends latch
"""


def project(root, settings=SETTINGS, signoff=SIGNOFF, declaration=DECLARATION, extracted=EXTRACTED):
    files = {
        "char/library.toml": settings,
        "signoff.toml": signoff,
        "rules/current.toml": CURRENT_RULES,
        "rules/cells/latch.toml": declaration,
        "cells/latch.spice": SCHEMATIC,
    }
    if extracted is not None:
        files["extracted/latch.spice"] = extracted
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


BLOCK_DECLARATION = """
schematic = "../../blocks/duo.spice"

[ports]
inputs = ["CK", "CKN", "D", "DN"]
outputs = ["TX", "TXN"]
power = ["VCC"]
ground = ["VEE"]
"""

DUO = (CASES / "duo.spice").read_text()
PAIR = (CASES / "pair.spice").read_text()
PAIR_RENAMED = (CASES / "pair_renamed.spice").read_text()


def block_project(root, settings=SETTINGS, declaration=BLOCK_DECLARATION, block=DUO, renamed=PAIR_RENAMED):
    project(root, settings=settings)
    files = {"rules/blocks/duo.toml": declaration, "blocks/duo.spice": block, "blocks/pair.spice": PAIR}
    if renamed is not None:
        files["build/operating/pair/pair.spice"] = renamed
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def operate_block(root, workers=2):
    output = root / "build" / "operating" / "duo"
    return operating.operate_block("duo", "char/library.toml", "rules", output, output / "runs", workers, root)


def captured_runs(root, monkeypatch):
    """The decks and vectors of a block's points, taken where ngspice would start."""
    captured = {}

    def capture(jobs, models, required, workers):
        captured.update(jobs=jobs, required=required)
        raise OperatingError("captured before ngspice")

    monkeypatch.setattr(operating, "find_models", lambda: fake_models(root))
    monkeypatch.setattr(operating, "run_points", capture)
    with pytest.raises(OperatingError, match="captured before ngspice"):
        operate_block(root)
    return captured


def operate(root, workers=2):
    output = root / "build" / "operating" / "latch"
    return operating.operate("latch", "char/library.toml", "rules", output, output / "runs", workers, root)


def cell(inputs=(), outputs=(), pairs=(), ports=None, levels=None):
    complements = {}
    for first, second in pairs:
        complements[first] = second
        complements[second] = first
    pins = list(inputs) + list(outputs)
    return Cell(
        name="cell",
        ports=ports or pins + ["VCC", "VEE"],
        inputs=list(inputs),
        outputs=list(outputs),
        complements=complements,
        functions={},
        energy=[],
        levels=levels or {pin: ["vdd - 0.2", "vdd"] for pin in pins},
        bias={},
        fixture="",
    )


def fake_models(root):
    models = root / "models"
    models.mkdir()
    for name in MODEL_FILES:
        (models / name).write_text("")
    return models


# operating points


def test_points_of_a_pair_and_a_single_input():
    found = operating.points(cell(inputs=["A", "AN", "B"], pairs=[("A", "AN")]), [])
    assert [point.name for point in found] == ["A0_B0", "A0_B1", "A1_B0", "A1_B1"]
    assert found[2].inputs == {"A": 1, "AN": 0, "B": 0}
    assert all(point.state == {} for point in found)


def test_points_of_a_storing_cell():
    latch = cell(inputs=["D", "DN"], outputs=["Q", "QN"], pairs=[("D", "DN"), ("Q", "QN")])
    states = operating.read_states(latch, [{"Q": 1}, {"Q": 0}])
    found = operating.points(latch, states)
    assert [point.name for point in found] == ["D0_Q1", "D0_Q0", "D1_Q1", "D1_Q0"]
    assert found[1].inputs == {"D": 0, "DN": 1}
    assert found[1].state == {"Q": 0, "QN": 1}


def test_cell_without_inputs_has_one_dc_point():
    assert operating.points(cell(), []) == [Point("dc", {}, {})]


@pytest.mark.parametrize(
    "states, message",
    [
        ([{"Y": 1}], "names Y, which is no output"),
        ([{"Q": 2}], "not 0 or 1"),
        ([{"Q": 1, "QN": 1}], "a pin and its complement alike"),
        ([{"Q": 1}, {"QN": 0}], "given twice"),
        ({"Q": 1}, "must be a list of tables"),
    ],
)
def test_unusable_states_fail(states, message):
    with pytest.raises(OperatingError, match=message):
        operating.read_states(cell(outputs=["Q", "QN"], pairs=[("Q", "QN")]), states)


def test_state_kept_and_lost():
    latch = cell(outputs=["Q", "QN"], pairs=[("Q", "QN")])
    point = Point("Q1", {}, {"Q": 1, "QN": 0})
    operating.kept_state(latch, point, 3.78, {"v(q)": 3.78, "v(qn)": 3.56})
    with pytest.raises(OperatingError, match="Q1 did not keep its state"):
        operating.kept_state(latch, point, 3.78, {"v(q)": 3.67, "v(qn)": 3.67})

    # a single output is judged against the middle of its levels, 3.68 V
    single = cell(outputs=["Q"])
    operating.kept_state(single, Point("Q0", {}, {"Q": 0}), 3.78, {"v(q)": 3.62})
    with pytest.raises(OperatingError, match="v\\(q\\) = 3.65 V"):
        operating.kept_state(single, Point("Q0", {}, {"Q": 0}), 3.78, {"v(q)": 3.65})


# decks


def test_declared_pin_current_flows_into_the_cell(tmp_path):
    bias = cell(ports=["VCC", "VEE", "VB"])
    text = operating.deck(bias, Point("dc", {}, {}), EM, fake_models(tmp_path), [tmp_path / "bias.spice"], (PinCurrent("VB", -0.06, "driver"),))
    lines = text.splitlines()
    # the source pushes its value from ground into VB, so -0.06 mA draws 0.06 mA out of the cell
    assert "IVB 0 VB -6e-05" in lines
    assert not any(line.startswith("VVB ") for line in lines)
    assert "VVCC VCC 0 3.78" in lines and "VVEE VEE 0 0" in lines
    assert lines[0] == "* cell operating point dc at em"
    assert ["set num_threads=1", "op", "write dc.raw"] == lines[lines.index(".control") + 1 : lines.index(".control") + 4]


def test_inputs_and_state_in_the_deck(tmp_path):
    latch = cell(inputs=["D", "DN"], outputs=["Q", "QN"], pairs=[("D", "DN"), ("Q", "QN")])
    point = Point("D1_Q0", {"D": 1, "DN": 0}, {"Q": 0, "QN": 1})
    lines = operating.deck(latch, point, EM, fake_models(tmp_path), [], (), ["XQ1"]).splitlines()
    assert "VD D 0 3.78" in lines and "VDN DN 0 3.58" in lines
    assert ".nodeset v(Q)=3.58 v(QN)=3.78 v(xdut.xq1.t)=0" in lines
    assert not any(line.startswith(("VQ ", "VQN ")) for line in lines)


def test_port_without_a_source_fails(tmp_path):
    bias = cell(ports=["VCC", "VEE", "VB"])
    with pytest.raises(OperatingError, match="port VB is no pin, supply, stated bias or declared pin current"):
        operating.deck(bias, Point("dc", {}, {}), EM, fake_models(tmp_path), [], ())


# netlist renaming


def test_devices_take_schematic_names_and_node_order(tmp_path):
    project(tmp_path)
    names, kinds = operating.schematic_names(tmp_path / "extracted/latch.spice", tmp_path / "cells/latch.spice", "latch")
    assert names == {"X0": ("XRL1", True), "X1": ("XRL2", False), "X2": ("XRT", False), "X3": ("XQ1", False), "X4": ("XQ2", False)}
    assert kinds["XQ1"] == "npn13G2" and kinds["XRT"] == "rppd"

    lines = operating.renamed_netlist(EXTRACTED, "latch", names, "extracted/latch.spice").splitlines()
    assert lines[0].startswith("* generated by char/operating.py from the extracted netlist extracted/latch.spice")
    assert "do not edit" in lines[0]
    assert lines[1:] == [
        "* latch, extracted",
        ".subckt latch Q QN VCC VEE",
        "XRL1 VCC Q VEE rppd l=1.28u w=2u",
        "XRL2 VCC QN VEE rppd l=1.28u w=2u",
        "XRT t VEE VEE rppd l=10u w=1u",
        "XQ1 QN Q t VEE npn13g2 nx=1",
        "XQ2 Q QN t VEE npn13g2 nx=1",
        "Cw0 Q QN 2e-16",
        "Rfloat0 net_1 0 1e15",
        ".ends latch",
    ]


def test_unmapped_device_fails(tmp_path):
    project(tmp_path, extracted=EXTRACTED.replace("Cw0", "X5 Q VEE VEE rppd l=5u w=1u\nCw0"))
    with pytest.raises(OperatingError, match="extracted devices with no schematic device: X5"):
        operating.schematic_names(tmp_path / "extracted/latch.spice", tmp_path / "cells/latch.spice", "latch")


# failures before any run


def test_missing_extracted_netlist_fails(tmp_path):
    project(tmp_path, extracted=None)
    output = tmp_path / "build" / "operating" / "latch"
    output.mkdir(parents=True)
    (output / "Q1.raw").write_text("stale")
    with pytest.raises(CharacterisationError, match="latch.spice does not exist; make extract writes it"):
        operate(tmp_path)
    assert not (output / "Q1.raw").exists()


def test_garbled_declaration_fails(tmp_path):
    project(tmp_path, declaration=DECLARATION + "[[pin_current]\n")
    with pytest.raises(CheckError, match="latch.toml: not valid TOML"):
        operate(tmp_path)


def test_wrong_kit_fails(tmp_path):
    project(tmp_path, signoff=SIGNOFF.replace("ihp-sg13g2", "nokit"))
    with pytest.raises(CharacterisationError, match="names the kit 'nokit'"):
        operate(tmp_path)


def test_command_line_failure_exits_with_2(tmp_path, monkeypatch, capsys):
    project(tmp_path, signoff=SIGNOFF.replace("ihp-sg13g2", "nokit"))
    monkeypatch.chdir(tmp_path)
    assert operating.main(["--cell", "latch", "--workers", "1"]) == 2
    assert capsys.readouterr().err.startswith("char.operating: error: ")


# ngspice messages and raw files


def test_resolved_stepping_and_iterate_warnings_pass():
    stderr = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    stdout = "Doing analysis at TEMP = 105.000000\nOSDI(debug) n.xdut.xrt.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
    operating.check_run("A1", stdout, stderr)


@pytest.mark.parametrize(
    "stdout, stderr, message",
    [
        ("", "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n", "A1 did not converge: Warning: Dynamic gmin stepping failed"),
        ("", "op simulation(s) aborted\n", "A1 did not converge: op simulation"),
        ("DC solution failed -\n", "", "A1 did not converge: DC solution failed"),
        ("OSDI(debug) n.xdut.xrt.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n", "", "ngspice reported: OSDI"),
        ("Warning from checkvalid: vector v(q) is not available\n", "", "ngspice reported: Warning from checkvalid"),
    ],
)
def test_failed_runs_are_refused(stdout, stderr, message):
    with pytest.raises(OperatingError, match=message.replace("(", r"\(")):
        operating.check_run("A1", stdout, stderr)


def write_raw(path, plot, values):
    lines = ["Title: test", "Date: now", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'voltage' if name.startswith('v(') else 'current'}" for index, name in enumerate(values)]
    lines += ["Values:", f" 0\t{list(values.values())[0]:e}"] + [f"\t{value:e}" for value in list(values.values())[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "plot, values, message",
    [
        ("Transient Analysis", {"i(@q.xdut.xq1.qnpn13g2[ic])": 1e-3}, "not an operating point"),
        ("Operating Point", {"i(@q.xdut.xq1.qnpn13g2[ic])": np.nan}, "not finite in i\\(@q.xdut.xq1"),
        ("Operating Point", {"v(q)": 3.7}, "lacks the device currents i\\(@q.xdut.xq1"),
    ],
)
def test_unusable_raw_files_are_refused(tmp_path, plot, values, message):
    write_raw(tmp_path / "A1.raw", plot, values)
    with pytest.raises(OperatingError, match=message):
        operating.check_raw("A1", tmp_path / "A1.raw", ["i(@q.xdut.xq1.qnpn13g2[ic])"])


def test_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(OperatingError, match="A1 wrote no raw file"):
        operating.check_raw("A1", tmp_path / "A1.raw", [])


# ngspice on kit devices


def read_values(path):
    raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
    return {name.lower(): float(raw.get_trace(name).get_wave()[0]) for name in raw.get_trace_names()}


def test_two_nodesets_store_two_states(tmp_path):
    project(tmp_path)
    written = operate(tmp_path)
    assert [path.name for path in written] == ["Q1.raw", "Q0.raw"]
    high, low = read_values(written[0]), read_values(written[1])
    assert high["v(q)"] - high["v(qn)"] > 0.1
    assert low["v(qn)"] - low["v(q)"] > 0.1
    # the pair's current moves from XQ1 (collector QN) to XQ2 (collector Q)
    assert high["i(@q.xdut.xq1.qnpn13g2[ic])"] > 1e-3 > high["i(@q.xdut.xq2.qnpn13g2[ic])"]
    assert low["i(@q.xdut.xq2.qnpn13g2[ic])"] > 1e-3 > low["i(@q.xdut.xq1.qnpn13g2[ic])"]
    # the reversed load now runs from VCC to Q, so its first node takes the current in
    assert high["v(n.xdut.xrl1.nr1#flow(b_re1))"] > 0


def test_non_converging_deck_is_refused(tmp_path):
    project(tmp_path)
    names, kinds = operating.schematic_names(tmp_path / "extracted/latch.spice", tmp_path / "cells/latch.spice", "latch")
    netlist = tmp_path / "latch.spice"
    netlist.write_text(operating.renamed_netlist(EXTRACTED, "latch", names, "extracted/latch.spice"))
    latch = cell(outputs=["Q", "QN"], pairs=[("Q", "QN")], ports=["Q", "QN", "VCC", "VEE"])
    latch.name = "latch"
    models = find_models()
    text = operating.deck(latch, Point("dc", {}, {}), EM, models, [netlist], ())
    # without gmin and source stepping only the transient op is left, which
    # the self-heating NaN of the first Newton step stops
    text = text.replace(".options savecurrents", ".options savecurrents gminsteps=0 srcsteps=0")
    with pytest.raises(OperatingError, match="operating point dc did not converge"):
        operating.simulate("dc", text, tmp_path / "runs" / "dc", models, operating.required_vectors(kinds))
    assert not (tmp_path / "runs" / "dc" / "dc.raw").exists()


# blocks


def test_block_points_and_deck(tmp_path, monkeypatch):
    block_project(tmp_path)
    captured = captured_runs(tmp_path, monkeypatch)
    jobs = captured["jobs"]
    assert [point.name for point, _text, _folder in jobs] == ["CK0_D0", "CK0_D1", "CK1_D0", "CK1_D1"]
    point, text, folder = jobs[2]
    assert point.inputs == {"CK": 1, "CKN": 0, "D": 0, "DN": 1} and point.state == {}
    assert folder == tmp_path / "build/operating/duo/runs/CK1_D0"

    lines = text.splitlines()
    netlist = tmp_path / "build/operating/duo/duo.spice"
    assert lines[0] == "* duo operating point CK1_D0 at em"
    assert f".include {tmp_path / 'build/operating/pair/pair.spice'}" in lines
    assert f".include {netlist}" in lines
    assert "XDUT CK CKN D DN TX TXN VCC VEE duo" in lines
    assert {"VVCC VCC 0 3.78", "VVEE VEE 0 0", "VCK CK 0 3.78", "VCKN CKN 0 3.58", "VD D 0 3.58", "VDN DN 0 3.78"} <= set(lines)
    assert not any(line.startswith(("VTX", "ITX", ".nodeset")) for line in lines)
    assert ".options savecurrents" in lines

    # the schematic's nets, in the port order of the cell's renamed netlist
    assert netlist.read_text().splitlines()[1:] == [
        ".subckt duo CK CKN D DN TX TXN VCC VEE",
        "Xclock VCC VEE CK CKN clock clock_n pair",
        "Xdata VCC VEE D DN TX TXN pair",
        ".ends duo",
    ]
    required = captured["required"]
    assert "i(@q.xdut.xclock.xqa.qnpn13g2[ic])" in required
    assert "v(n.xdut.xdata.xrt.nr1#flow(b_re2))" in required
    assert len(required) == 2 * (2 * 3 + 3 * 2)


def test_block_points_run_on_kit_devices(tmp_path):
    block_project(tmp_path)
    written = operate_block(tmp_path)
    assert [path.name for path in written] == ["CK0_D0.raw", "CK0_D1.raw", "CK1_D0.raw", "CK1_D1.raw"]
    values = read_values(written[2])
    # CK high steers the clock pair's tail into XQA, DN high the data pair's into XQB
    assert values["i(@q.xdut.xclock.xqa.qnpn13g2[ic])"] > 0.5e-3 > values["i(@q.xdut.xclock.xqb.qnpn13g2[ic])"]
    assert values["i(@q.xdut.xdata.xqb.qnpn13g2[ic])"] > 0.5e-3 > values["i(@q.xdut.xdata.xqa.qnpn13g2[ic])"]
    assert values["v(txn)"] - values["v(tx)"] > 0.1
    assert values["v(n.xdut.xdata.xrt.nr1#flow(b_re1))"] > 0.5e-3


def test_missing_cell_netlist_fails(tmp_path):
    block_project(tmp_path, renamed=None)
    output = tmp_path / "build" / "operating" / "duo"
    output.mkdir(parents=True)
    (output / "CK0_D0.raw").write_text("stale")
    with pytest.raises(OperatingError, match="pair.spice does not exist; make build/operating/pair/done writes it"):
        operate_block(tmp_path)
    assert not (output / "CK0_D0.raw").exists()


def test_missing_block_schematic_fails(tmp_path):
    block_project(tmp_path)
    (tmp_path / "blocks" / "duo.spice").unlink()
    with pytest.raises(OperatingError, match="duo.spice does not exist; make blocks/duo.spice writes it"):
        operate_block(tmp_path)


def test_block_without_an_entry_fails(tmp_path):
    block_project(tmp_path, settings=SETTINGS.replace(BLOCK_ENTRY, ""))
    with pytest.raises(OperatingError, match="library.toml has no \\[\\[block\\]\\] duo"):
        operate_block(tmp_path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (', DN = "pair.AN"', "", "states no levels for DN"),
        ('CK = "pair.A"', 'CK = "pair.AN"', "CK takes the levels of pair.AN, but drives no pin AN of a pair"),
        ('CK = "pair.A"', 'CK = "pairA"', "must name a cell pin as CELL.PIN, not 'pairA'"),
        ('CK = "pair.A"', "CK = 1", "must name a cell pin as CELL.PIN, not 1"),
        ('CK = "pair.A"', 'CK = "nokit.A"', "name nokit, for which .* has no \\[\\[cell\\]\\]"),
        ('CK = "pair.A"', 'CK = "latch.Q"', "CK takes the levels of latch.Q, but drives no pin Q of a latch"),
        ('CK = "pair.A"', 'CK = "pair.Y"', "states no low and high level for Y of pair"),
        ('DN = "pair.AN"', 'DN = "pair.AN", TX = "pair.A"', "states levels for TX, which is no input"),
        ('outputs = ["TX", "TXN"]', 'outputs = ["TX"]', "the outputs TX of .* differ from TX, TXN of"),
        ('inputs = ["CK", "CKN", "D", "DN"]', 'inputs = ["CK", "CKN", "D", "DN", "VCC"]', "the inputs .* differ"),
        ('name = "duo"', 'name = "duo"\nstates = [{ TX = 1 }]', "gives states, which a block cannot take yet"),
        ('name = "duo"', 'name = "duo"\nbias = { VB = "open" }', "unknown keys bias"),
        ('pairs = [["CK", "CKN"], ["D", "DN"], ["TX", "TXN"]]', 'pairs = [["CK", "CKN", "D"]]', "pairs must hold two pins each"),
        ('["TX", "TXN"]]', '["TX", "VCC"]]', "the pairs of .* name VCC, which is no input or output"),
    ],
)
def test_unusable_block_entries_fail(tmp_path, old, new, message):
    assert old in BLOCK_ENTRY
    block_project(tmp_path, settings=SETTINGS.replace(BLOCK_ENTRY, BLOCK_ENTRY.replace(old, new)))
    with pytest.raises(OperatingError, match=message):
        operate_block(tmp_path)


def test_block_entry_given_twice_fails(tmp_path):
    block_project(tmp_path, settings=SETTINGS + BLOCK_ENTRY)
    with pytest.raises(CharacterisationError, match="\\[\\[block\\]\\] duo is given twice"):
        operate_block(tmp_path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("Xdata", "XQX TX TXN VEE VEE npn13G2\nXdata", "XQX calls npn13G2, which is no cell of the block"),
        ("Xdata", "RX TX TXN 1k\nXdata", "duo holds RX, which is no cell instance"),
        ("Xdata D DN TX TXN VCC VEE pair", "Xdata D DN TX TXN VCC VEE pair m=2", "Xdata of duo has parameters"),
        (".subckt duo", ".subckt trio", "has no subcircuit duo"),
    ],
)
def test_unusable_block_schematics_fail(tmp_path, old, new, message):
    assert old in DUO
    block_project(tmp_path, block=DUO.replace(old, new))
    with pytest.raises(OperatingError, match=message):
        operate_block(tmp_path)


@pytest.mark.parametrize(
    "renamed, message",
    [
        (PAIR_RENAMED.replace(".subckt pair VCC VEE A AN Y YN", ".subckt pair VCC VEE A AN Y"), "has the ports VCC VEE A AN Y, and its schematic A AN Y YN VCC VEE"),
        (PAIR_RENAMED.replace(".subckt pair", ".subckt other").replace(".ends pair", ".ends other"), "pair.spice has no subcircuit pair"),
        ("\x89PNG\x00\xff", "not a text file"),
    ],
)
def test_unusable_cell_netlists_fail(tmp_path, renamed, message):
    block_project(tmp_path, renamed=None)
    path = tmp_path / "build/operating/pair/pair.spice"
    path.parent.mkdir(parents=True)
    path.write_bytes(renamed.encode("latin-1"))
    with pytest.raises(OperatingError, match=message):
        operate_block(tmp_path)


def test_block_command_line(tmp_path, monkeypatch, capsys):
    block_project(tmp_path, settings=SETTINGS.replace(BLOCK_ENTRY, ""))
    monkeypatch.chdir(tmp_path)
    assert operating.main(["--block", "duo", "--workers", "1"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("char.operating: error: ") and "has no [[block]] duo" in error
    for argv in (["--cell", "latch", "--block", "duo"], ["--cell", "latch", "--operating", "build/operating"], []):
        with pytest.raises(SystemExit):
            operating.arguments(argv)
    assert operating.arguments(["--block", "duo"]).output == Path("build/operating/duo")


# library settings


def test_library_settings_hold_rift_tx():
    library = read_settings("char/library.toml", ROOT)
    assert [entry["name"] for entry in library.blocks] == ["rift_tx"]
    assert "rift_cmlbuf" in [entry["name"] for entry in library.cells]


@pytest.mark.parametrize(
    "text, message",
    [
        (SETTINGS + "[[block]\n", "library.toml: "),
        (SETTINGS.replace('netlists = "extracted/{cell}.spice"\n', ""), "missing keys \\['netlists'\\]"),
        ('block = "duo"\n' + SETTINGS.replace(BLOCK_ENTRY, ""), "block must be an array of tables"),
    ],
)
def test_unusable_library_settings_fail(tmp_path, text, message):
    (tmp_path / "library.toml").write_text(text)
    with pytest.raises(CharacterisationError, match=message):
        read_settings("library.toml", tmp_path)
