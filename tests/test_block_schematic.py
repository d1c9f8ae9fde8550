import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from block import schematic
from rift_check.mapping import SchematicReader

ROOT = Path(__file__).resolve().parent.parent
VERILOG = ROOT / "block" / "rift_tx.v"
CELLS = ROOT / "cells"

TOY = """module toy (
    input  A,
    input  AN,
    output Y,
    output YN,
    inout  VCC,
    inout  VEE
);

    wire middle, middle_n;

    /* two buffers in a chain,
       fed by one bias cell */
    rift_cmlbuf first (.A(A), .AN(AN), .Y(middle), .YN(middle_n));
    rift_cmlbuf second (.A(middle), .AN(middle_n), .Y(Y), .YN(YN));
    rift_bias bias ();

endmodule
"""

SECOND = "    rift_cmlbuf second (.A(middle), .AN(middle_n), .Y(Y), .YN(YN));"
BIAS = "    rift_bias bias ();"

# each case: the text replaced in TOY, its replacement, a piece of the line
# that the message must name, and the message
REFUSED = {
    "expression": (SECOND, SECOND.replace(".A(middle)", ".A(~middle)"), "second", "is an expression"),
    "constant": (SECOND, SECOND.replace(".A(middle)", ".A(1'b0)"), "second", "is an expression"),
    "concatenation": (SECOND, SECOND.replace(".A(middle)", ".A({middle, A})"), "second", "is an expression"),
    "two nets": (SECOND, SECOND.replace(".A(middle)", ".A(middle A)"), "second", "is an expression"),
    "assign": (BIAS, BIAS + "\n    assign Y = middle;", "assign", "an assign"),
    "wire assignment": ("wire middle, middle_n;", "wire middle, middle_n = A;", "wire middle", "an assignment to wire middle_n"),
    "bus port": ("input  AN,", "input  [1:0] AN,", "[1:0]", "a bus"),
    "bus wire": ("wire middle, middle_n;", "wire middle, middle_n;\n    wire [3:0] lanes;", "lanes", "a bus wire"),
    "bit select": (SECOND, SECOND.replace(".A(middle)", ".A(middle[0])"), "second", "a select of the bus middle"),
    "instance array": (BIAS, "    rift_bias bias [1:0] ();", "rift_bias bias", "bias is an array of instances"),
    "positional": (SECOND, "    rift_cmlbuf second (middle, middle_n, Y, YN);", "second", "a positional connection"),
    "mixed positional": (SECOND, SECOND.replace(".AN(middle_n)", "middle_n"), "second", "a positional connection"),
    "parameters": (BIAS, "    rift_bias #(.N(16)) bias ();", "#(", "parameters on an instance"),
    "second module": ("endmodule\n", "endmodule\n\nmodule other ();\nendmodule\n", "module other", "a second module after toy"),
    "text after endmodule": ("endmodule\n", "endmodule\nwire stray;\n", "stray", "after endmodule"),
    "unclosed bracket": (SECOND, SECOND.replace("(YN));", "(YN);"), "second", "'(' is never closed"),
    "stray bracket": (BIAS, "    rift_bias bias ());", "rift_bias bias", "')' closes no '('"),
    "crossed brackets": (SECOND, SECOND.replace(".A(middle)", ".A(middle])"), "second", "']' closes no '['"),
    "unclosed comment": ("fed by one bias cell */", "fed by one bias cell", "/* two buffers", "a /* comment that is never closed"),
    "undeclared net": (SECOND, SECOND.replace(".A(middle)", ".A(midle)"), "second", "net midle at pin A of second is not declared"),
    "non-ANSI ports": ("    input  A,\n", "    A,\n", "    A,", "port A has no direction"),
    "no endmodule": ("endmodule\n", "", "rift_bias bias", "has no endmodule"),
    "pin twice": (SECOND, SECOND.replace(".AN(middle_n)", ".A(middle_n)"), "second", "pin A of second is connected twice"),
    "empty connection": (SECOND, SECOND.replace(".AN(middle_n)", ".AN()"), "second", "pin AN of second is connected to nothing"),
    "instance twice": (BIAS, BIAS + "\n    rift_bias first ();", "rift_bias first", "instance first is already declared on line 14"),
    "instance names in case": (BIAS, BIAS + "\n    rift_bias BIAS ();", "BIAS ()", "instance BIAS differs from bias of line 16 only in case"),
    "net twice": ("wire middle, middle_n;", "wire middle, middle_n, A;", "wire middle", "wire A is already declared on line 2"),
    "nets in case": ("wire middle, middle_n;", "wire middle, middle_n, Middle;", "wire middle", "only in case"),
    "net as instance": (BIAS, "    rift_bias middle ();", "rift_bias middle", "has the name of the net"),
    "reg": ("wire middle, middle_n;", "wire middle, middle_n;\n    reg state;", "reg state", "reg is not read"),
    "escaped name": (BIAS, "    rift_bias \\bias# ();", "bias#", "expected an instance name"),
    "no instance name": (BIAS, "    rift_bias ();", "rift_bias ()", "expected an instance name after cell rift_bias"),
}

# refusals that need the cells' schematics
REFUSED_BY_CELL = {
    "pin of no port": (SECOND, SECOND.replace(".YN(YN)", ".YN(YN), .Z(A)"), "second", "pin Z of second is no port of rift_cmlbuf"),
    "pin in other case": (SECOND, SECOND.replace(".AN(middle_n)", ".an(middle_n)"), "second", "pin an of second is no port of rift_cmlbuf"),
    "port not connected": (SECOND, SECOND.replace(", .AN(middle_n)", ""), "second", "port AN of second (rift_cmlbuf) is not connected"),
    "cell without schematic": (BIAS, "    nokit_bias bias ();", "nokit_bias bias", "cell nokit_bias of bias has no schematic"),
    "net in case of a global": ("wire middle, middle_n;", "wire middle, middle_n, vb;", "wire middle", "differs from the global net VB only in case"),
}


def edited(old, new):
    assert TOY.count(old) == 1, old
    return TOY.replace(old, new)


def line_of(text, piece):
    return next(number for number, line in enumerate(text.splitlines(), 1) if piece in line)


def read_netlist(path):
    reader = SchematicReader()
    netlist = db.Netlist()
    netlist.read(str(path), db.NetlistSpiceReader(reader))
    assert reader.problems == []
    return netlist


def connections(circuit):
    """Each subcircuit's cell and the net of each of its pins."""
    found = {}
    for subcircuit in circuit.each_subcircuit():
        cell = subcircuit.circuit_ref()
        found[subcircuit.name] = (cell.name, {pin.name(): subcircuit.net_for_pin(pin.id()).name for pin in cell.each_pin()})
    return found


def verilog_instances(text):
    """Instances of a structural Verilog text, read apart from block.schematic to check it."""
    text = re.sub(r"//[^\n]*", "", text)
    body = text.split(");", 1)[1]
    return {
        name: (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", pins)))
        for cell, name, pins in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", body, re.M)
    }


def write_cell(folder, name, text):
    (folder / name).mkdir(parents=True, exist_ok=True)
    (folder / name / f"{name}.spice").write_text(text)


def test_block_converts_and_reads_back(tmp_path):
    output = tmp_path / "rift_tx.spice"
    schematic.write_schematic(VERILOG, CELLS, output)
    netlist = read_netlist(output)
    assert sorted(circuit.name for circuit in netlist.each_circuit()) == ["RIFT_BIAS", "RIFT_CMLBUF", "RIFT_TX"]
    top = netlist.circuit_by_name("RIFT_TX")
    assert [pin.name() for pin in top.each_pin()] == ["CK", "CKN", "D", "DN", "TX", "TXN", "VCC", "VEE"]

    # every pin on its Verilog net, or on the global net of its name
    instances = verilog_instances(VERILOG.read_text())
    assert "bias" in instances and "output_buffer" in instances
    ports = {"RIFT_CMLBUF": ["A", "AN", "Y", "YN", "VCC", "VEE", "VB"], "RIFT_BIAS": ["VCC", "VEE", "VB"]}
    expected = {}
    for name, (cell, pins) in instances.items():
        cell = cell.upper()
        expected[name.upper()] = (cell, {port: pins.get(port, port).upper() for port in ports[cell]})
    assert connections(top) == expected

    assert expected["OUTPUT_BUFFER"][1]["Y"] == "TX"
    vb = top.net_by_name("VB")
    assert vb is not None and vb.pin_count() == 0
    assert vb.subcircuit_pin_count() == len(instances)


def test_output_is_generated_and_includes_relative_to_itself(tmp_path, monkeypatch):
    repository = tmp_path / "repository"
    (repository / "block").mkdir(parents=True)
    shutil.copy(VERILOG, repository / "block" / "rift_tx.v")
    for path in CELLS.glob("*/*.spice"):
        write_cell(repository / "cells", path.parent.name, path.read_text())
    monkeypatch.chdir(repository)
    assert schematic.main(["block/rift_tx.v", "--cells", "cells", "--output", "build/block/rift_tx.spice"]) == 0

    lines = (repository / "build" / "block" / "rift_tx.spice").read_text().splitlines()
    assert lines[0] == "* Generated by block/schematic.py from block/rift_tx.v. Do not edit."
    assert lines[1:3] == [".include ../../cells/rift_cmlbuf/rift_cmlbuf.spice", ".include ../../cells/rift_bias/rift_bias.spice"]
    assert lines[4] == ".subckt rift_tx CK CKN D DN TX TXN VCC VEE"
    assert "Xbias VCC VEE VB rift_bias" in lines
    assert lines[-1] == ".ends rift_tx"

    for folder in (repository, tmp_path):
        monkeypatch.chdir(folder)
        netlist = read_netlist(repository / "build" / "block" / "rift_tx.spice")
        top = netlist.circuit_by_name("RIFT_TX")
        assert len(connections(top)) == len(verilog_instances(VERILOG.read_text()))


def test_two_runs_give_the_same_output(tmp_path):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    schematic.write_schematic(VERILOG, CELLS, first)
    schematic.write_schematic(VERILOG, CELLS, second)
    text = first.read_text()
    assert second.read_text() == text
    schematic.write_schematic(VERILOG, CELLS, first)
    assert first.read_text() == text


def test_toy_block_converts(tmp_path):
    verilog = tmp_path / "toy.v"
    verilog.write_text(TOY)
    schematic.write_schematic(verilog, CELLS, tmp_path / "toy.spice")
    netlist = read_netlist(tmp_path / "toy.spice")
    found = connections(netlist.circuit_by_name("TOY"))
    assert list(found) == ["FIRST", "SECOND", "BIAS"]
    assert found["SECOND"] == ("RIFT_CMLBUF", {"A": "MIDDLE", "AN": "MIDDLE_N", "Y": "Y", "YN": "YN", "VCC": "VCC", "VEE": "VEE", "VB": "VB"})


def test_explicit_supply_connection_is_kept(tmp_path):
    # a global pin that the instance connects keeps its own net
    verilog = tmp_path / "toy.v"
    verilog.write_text(edited(SECOND, SECOND.replace(".YN(YN)", ".YN(YN), .VCC(VCC), .VB(middle)")))
    schematic.write_schematic(verilog, CELLS, tmp_path / "toy.spice")
    netlist = read_netlist(tmp_path / "toy.spice")
    found = connections(netlist.circuit_by_name("TOY"))
    assert found["SECOND"][1]["VCC"] == "VCC"
    assert found["SECOND"][1]["VB"] == "MIDDLE"
    assert found["FIRST"][1]["VB"] == "VB"


def test_wire_declared_after_use_is_read(tmp_path):
    verilog = tmp_path / "toy.v"
    verilog.write_text(edited("    wire middle, middle_n;\n", "").replace(BIAS, BIAS + "\n    wire middle, middle_n;"))
    schematic.write_schematic(verilog, CELLS, tmp_path / "toy.spice")


@pytest.mark.parametrize("case", list(REFUSED) + list(REFUSED_BY_CELL))
def test_refused_form_names_file_and_line(tmp_path, case):
    old, new, piece, message = REFUSED.get(case) or REFUSED_BY_CELL[case]
    text = edited(old, new)
    verilog = tmp_path / "toy.v"
    verilog.write_text(text)
    output = tmp_path / "toy.spice"
    with pytest.raises(schematic.SchematicError) as error:
        schematic.write_schematic(verilog, CELLS, output)
    assert message in str(error.value)
    assert str(error.value).startswith(f"{verilog}, line {line_of(text, piece)}: ")
    assert not output.exists()


def test_missing_verilog_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="no such Verilog file"):
        schematic.write_schematic(tmp_path / "rift_tx.v", CELLS, tmp_path / "rift_tx.spice")


@pytest.mark.parametrize(
    "content, message",
    [(b"", "holds no module"), (b"\x89PNG\r\n\x1a\n\xff\xfe", "not a text file"), (b"// only a comment\n", "holds no module")],
    ids=["empty", "binary", "comment only"],
)
def test_garbled_verilog_fails(tmp_path, content, message):
    verilog = tmp_path / "rift_tx.v"
    verilog.write_bytes(content)
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.write_schematic(verilog, CELLS, tmp_path / "rift_tx.spice")


def test_failed_run_keeps_the_old_output(tmp_path, capsys):
    output = tmp_path / "rift_tx.spice"
    schematic.write_schematic(VERILOG, CELLS, output)
    before = output.read_text()
    verilog = tmp_path / "toy.v"
    verilog.write_text(edited(SECOND, SECOND.replace(".A(middle)", ".A(midle)")))
    assert schematic.main([str(verilog), "--cells", str(CELLS), "--output", str(output)]) == 1
    assert "is not declared" in capsys.readouterr().err
    assert output.read_text() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["rift_tx.spice", "toy.v"]


def test_port_order_follows_the_cell_schematic(tmp_path):
    # a continued .subckt line and parameters after the ports
    cells = tmp_path / "cells"
    write_cell(cells, "rift_cmlbuf", (CELLS / "rift_cmlbuf" / "rift_cmlbuf.spice").read_text())
    write_cell(cells, "rift_bias", ".SUBCKT RIFT_BIAS VB\n+ VEE VCC n=16\nXQ1 VB VB VEE VEE npn13G2 Nx=1\n.ENDS\n")
    verilog = tmp_path / "toy.v"
    verilog.write_text(TOY)
    output = tmp_path / "toy.spice"
    schematic.write_schematic(verilog, cells, output)
    assert "Xbias VB VEE VCC rift_bias" in output.read_text().splitlines()


@pytest.mark.parametrize(
    "content, message",
    [
        (b"* a bias cell\n.subckt rift_other VCC VEE VB\n.ends\n", "no .subckt rift_bias line"),
        (b".subckt rift_bias VCC VEE VB VEE\n.ends\n", "port VEE of rift_bias is named twice"),
        (b"\x89PNG\r\n\x1a\n\xff\xfe", "not a text file"),
        (b".subckt rift_bias VCC VEE VB\nXQ1 VB VB VEE VEE nokit_npn Nx=1\n.ends\n", "no file defines it"),
    ],
    ids=["other subcircuit", "port twice", "binary", "undefined device"],
)
def test_garbled_cell_schematic_fails(tmp_path, content, message):
    cells = tmp_path / "cells"
    write_cell(cells, "rift_cmlbuf", (CELLS / "rift_cmlbuf" / "rift_cmlbuf.spice").read_text())
    write_cell(cells, "rift_bias", "")
    (cells / "rift_bias" / "rift_bias.spice").write_bytes(content)
    verilog = tmp_path / "toy.v"
    verilog.write_text(TOY)
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.write_schematic(verilog, cells, tmp_path / "toy.spice")


def test_cell_schematic_that_klayout_refuses_fails(tmp_path):
    # a plain resistor is no device of the kit, so the read-back refuses it
    cells = tmp_path / "cells"
    write_cell(cells, "rift_cmlbuf", (CELLS / "rift_cmlbuf" / "rift_cmlbuf.spice").read_text())
    write_cell(cells, "rift_bias", ".subckt rift_bias VCC VEE VB\nR1 VCC VB 1k\n.ends\n")
    verilog = tmp_path / "toy.v"
    verilog.write_text(TOY)
    output = tmp_path / "toy.spice"
    with pytest.raises(schematic.SchematicError, match="klayout.db reads the written schematic with problems"):
        schematic.write_schematic(verilog, cells, output)
    assert not output.exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["cells", "toy.v"]
