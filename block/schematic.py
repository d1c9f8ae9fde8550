"""Write a block's SPICE schematic from its structural Verilog netlist."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rift_check.mapping import SchematicReader, spice_statements, subcircuit_ports

ROOT = Path(__file__).resolve().parent.parent

# nets joined by name to a cell pin that an instance leaves out, as the
# add_global_connection calls of block/flow.tcl join them
GLOBAL_NETS = ("VCC", "VEE", "VB")

DIRECTIONS = ("input", "output", "inout")
KEYWORDS = {
    "module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "logic", "tri", "wand", "wor",
    "supply0", "supply1", "parameter", "localparam", "defparam", "always", "initial", "generate", "endgenerate",
    "genvar", "function", "task", "integer", "specify", "primitive",
}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
CLOSING = {")": "(", "]": "[", "}": "{"}


class SchematicError(Exception):
    pass


@dataclass
class Token:
    text: str
    line: int

    @property
    def is_name(self):
        return IDENTIFIER.fullmatch(self.text) is not None and self.text not in KEYWORDS


@dataclass
class Connection:
    net: str
    line: int


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    path: Path
    name: str
    ports: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


def tokens(text, path):
    """Words and single characters of a Verilog text, each with its line, comments left out."""
    found, line, position = [], 1, 0
    while position < len(text):
        if text.startswith("//", position):
            end = text.find("\n", position)
            position = len(text) if end < 0 else end
        elif text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                raise SchematicError(f"{path}, line {line}: a /* comment that is never closed")
            line += text.count("\n", position, end)
            position = end + 2
        elif text[position] == "\n":
            line += 1
            position += 1
        elif text[position].isspace():
            position += 1
        else:
            word = IDENTIFIER.match(text, position)
            end = word.end() if word else position + 1
            found.append(Token(text[position:end], line))
            position = end
    return found


def check_brackets(found, path):
    opened = []
    for token in found:
        if token.text in ("(", "[", "{"):
            opened.append(token)
        elif token.text in CLOSING:
            if not opened or opened[-1].text != CLOSING[token.text]:
                raise SchematicError(f"{path}, line {token.line}: '{token.text}' closes no '{CLOSING[token.text]}'")
            opened.pop()
    if opened:
        raise SchematicError(f"{path}, line {opened[-1].line}: '{opened[-1].text}' is never closed")


def shown(token):
    return "the end of the file" if token.text == "" else f"'{token.text}'"


class Parser:
    """One module of ANSI ports, wire declarations and cell instances with named connections."""

    def __init__(self, path, found):
        self.path = path
        self.found = found
        self.position = 0
        self.end = Token("", found[-1].line)
        self.module = None

    def fail(self, token, text):
        raise SchematicError(f"{self.path}, line {token.line}: {text}")

    def peek(self):
        return self.found[self.position] if self.position < len(self.found) else self.end

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def expect(self, text, where):
        token = self.take()
        if token.text != text:
            self.fail(token, f"expected '{text}' {where}, found {shown(token)}")
        return token

    def name(self, what):
        token = self.take()
        if not token.is_name:
            self.fail(token, f"expected {what}, found {shown(token)}")
        return token

    def declare(self, token, kind):
        known = self.module.nets
        if token.text in known:
            self.fail(token, f"{kind} {token.text} is already declared on line {known[token.text]}")
        for other, line in known.items():
            if other.lower() == token.text.lower():
                self.fail(token, f"{kind} {token.text} differs from {other} of line {line} only in case, which SPICE does not tell apart")
        known[token.text] = token.line

    def read(self):
        first = self.take()
        if first.text != "module":
            self.fail(first, f"expected module, found {shown(first)}")
        self.module = Module(self.path, self.name("a module name").text)
        self.expect("(", f"after module {self.module.name}")
        self.ports()
        self.expect(";", "after the port list")

        while True:
            token = self.peek()
            if token is self.end:
                self.fail(token, f"module {self.module.name} has no endmodule")
            if token.text == "endmodule":
                self.take()
                break
            if token.text == "wire":
                self.wires()
            elif token.text == "assign":
                self.fail(token, "an assign; nets are joined only through cell instances")
            elif token.text == "module":
                self.fail(token, f"a second module inside {self.module.name}")
            elif token.text in KEYWORDS:
                self.fail(token, f"{token.text} is not read; the module holds only wire declarations and cell instances")
            elif token.is_name:
                self.instance()
            else:
                self.fail(token, f"unexpected {shown(token)}")

        token = self.peek()
        if token.text == "module":
            self.fail(token, f"a second module after {self.module.name}; the file must hold one")
        if token is not self.end:
            self.fail(token, f"{shown(token)} after endmodule")
        self.check_nets()
        return self.module

    def ports(self):
        if self.peek().text == ")":
            self.take()
            return
        direction = None
        while True:
            token = self.take()
            if token.text in DIRECTIONS:
                direction = token.text
                token = self.take()
            if direction is None:
                self.fail(token, f"port {token.text} has no direction; only ANSI ports (input, output, inout) are read")
            if token.text == "[":
                self.fail(token, f"a bus after {direction}; ports are single nets")
            if not token.is_name:
                self.fail(token, f"expected a port name after {direction}, found {shown(token)}")
            self.declare(token, "port")
            self.module.ports.append(token.text)
            separator = self.take()
            if separator.text == ")":
                return
            if separator.text != ",":
                self.fail(separator, f"expected ',' or ')' after port {token.text}, found {shown(separator)}")

    def wires(self):
        self.take()
        if self.peek().text == "[":
            self.fail(self.peek(), "a bus wire; wires are single nets")
        while True:
            token = self.name("a wire name")
            self.declare(token, "wire")
            separator = self.take()
            if separator.text == ";":
                return
            if separator.text == "=":
                self.fail(separator, f"an assignment to wire {token.text}; nets are joined only through cell instances")
            if separator.text != ",":
                self.fail(separator, f"expected ',' or ';' after wire {token.text}, found {shown(separator)}")

    def instance(self):
        cell = self.take()
        if self.peek().text == "#":
            self.fail(self.peek(), f"parameters on an instance of {cell.text}")
        name = self.name(f"an instance name after cell {cell.text}")
        if name.text in self.module.nets:
            self.fail(name, f"instance {name.text} has the name of the net declared on line {self.module.nets[name.text]}")
        for other in self.module.instances:
            if other.name == name.text:
                self.fail(name, f"instance {name.text} is already declared on line {other.line}")
            if other.name.lower() == name.text.lower():
                self.fail(name, f"instance {name.text} differs from {other.name} of line {other.line} only in case, which SPICE does not tell apart")
        if self.peek().text == "[":
            self.fail(self.peek(), f"{name.text} is an array of instances")
        instance = Instance(cell.text, name.text, name.line)
        self.expect("(", f"after instance {name.text}")

        if self.peek().text == ")":
            self.take()
        else:
            while True:
                dot = self.take()
                if dot.text != ".":
                    self.fail(dot, f"a positional connection of {name.text}; only named connections .PIN(net) are read")
                pin = self.name("a pin name after '.'")
                self.expect("(", f"after .{pin.text}")
                net = self.take()
                if net.text == ")":
                    self.fail(net, f"pin {pin.text} of {name.text} is connected to nothing; leave out only a pin of a global net ({', '.join(GLOBAL_NETS)})")
                if net.is_name and self.peek().text == "[":
                    self.fail(net, f"a select of the bus {net.text} at pin {pin.text} of {name.text}; nets are single")
                if not net.is_name or self.peek().text != ")":
                    self.fail(net, f"the connection of pin {pin.text} of {name.text} is an expression, not a net name")
                self.take()
                if pin.text in instance.pins:
                    self.fail(pin, f"pin {pin.text} of {name.text} is connected twice")
                instance.pins[pin.text] = Connection(net.text, net.line)
                separator = self.take()
                if separator.text == ")":
                    break
                if separator.text != ",":
                    self.fail(separator, f"expected ',' or ')' after .{pin.text}({net.text}), found {shown(separator)}")
        self.expect(";", f"after instance {name.text}")
        self.module.instances.append(instance)

    def check_nets(self):
        # wires may be declared after their first use, so nets are checked last
        for instance in self.module.instances:
            for pin, connection in instance.pins.items():
                if connection.net not in self.module.nets:
                    raise SchematicError(f"{self.path}, line {connection.line}: net {connection.net} at pin {pin} of {instance.name} is not declared")


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such Verilog file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SchematicError(f"{path}: not a text file, so not a Verilog netlist") from None
    found = tokens(text, path)
    if not found:
        raise SchematicError(f"{path}: holds no module")
    check_brackets(found, path)
    return Parser(path, found).read()


def cell_schematic(cells, cell, instance, module):
    """Path and port order of a cell's schematic, from the .subckt line of cells/CELL/CELL.spice."""
    path = Path(cells) / cell / f"{cell}.spice"
    where = f"{module.path}, line {instance.line}"
    if not path.is_file():
        raise SchematicError(f"{where}: cell {cell} of {instance.name} has no schematic {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SchematicError(f"{path}: not a text file, so not a schematic") from None

    for statement in spice_statements(text):
        words = statement.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = subcircuit_ports(words)
            twice = sorted({port for port in ports if ports.count(port) > 1})
            if twice:
                raise SchematicError(f"{path}: port {twice[0]} of {cell} is named twice on its .subckt line")
            return path, ports
    raise SchematicError(f"{path}: no .subckt {cell} line")


def resolve(module, cells):
    """Each instance's nets in its cell's port order, and the cell schematics in order of first use."""
    schematics, rows = {}, []
    for instance in module.instances:
        if instance.cell not in schematics:
            schematics[instance.cell] = cell_schematic(cells, instance.cell, instance, module)
        path, ports = schematics[instance.cell]
        where = f"{module.path}, line {instance.line}"
        for pin, connection in instance.pins.items():
            if pin not in ports:
                raise SchematicError(f"{module.path}, line {connection.line}: pin {pin} of {instance.name} is no port of {instance.cell} ({path})")
        nets = []
        for port in ports:
            if port in instance.pins:
                nets.append(instance.pins[port].net)
            elif port in GLOBAL_NETS:
                for other, line in module.nets.items():
                    if other != port and other.lower() == port.lower():
                        raise SchematicError(f"{module.path}, line {line}: net {other} differs from the global net {port} only in case, which SPICE does not tell apart")
                nets.append(port)
            else:
                raise SchematicError(f"{where}: port {port} of {instance.name} ({instance.cell}) is not connected and is no global net ({', '.join(GLOBAL_NETS)})")
        rows.append((instance, nets))
    return {cell: path for cell, (path, _ports) in schematics.items()}, rows


def shown_path(path):
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


def spice_text(module, schematics, rows, output):
    folder = Path(output).resolve().parent
    lines = [f"* Generated by block/schematic.py from {shown_path(module.path)}. Do not edit."]

    # klayout.db and ngspice resolve an include against the including file's folder
    for path in schematics.values():
        lines.append(f".include {Path(os.path.relpath(path.resolve(), folder)).as_posix()}")
    lines.append("")
    lines.append(" ".join([".subckt", module.name] + module.ports))
    for instance, nets in rows:
        lines.append(" ".join([f"X{instance.name}"] + nets + [instance.cell]))
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def read_back(path, module, rows):
    """Check that klayout.db reads the schematic with every instance on its nets."""
    reader = SchematicReader()
    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader(reader))
    except RuntimeError as error:
        raise SchematicError(f"klayout.db cannot read the written schematic: {error}") from None
    if reader.problems:
        raise SchematicError("klayout.db reads the written schematic with problems: " + "; ".join(reader.problems))
    top = netlist.circuit_by_name(module.name.upper())
    if top is None:
        raise SchematicError(f"klayout.db finds no circuit {module.name} in the written schematic")

    # klayout.db makes an empty circuit for a subcircuit that no file defines
    for circuit in netlist.each_circuit():
        empty = not any(True for _ in circuit.each_device()) and not any(True for _ in circuit.each_subcircuit())
        if empty and circuit.name != top.name:
            raise SchematicError(f"the written schematic calls {circuit.name}, which holds no device, so no file defines it or it is empty")

    expected = {instance.name.upper(): (instance.cell.upper(), [net.upper() for net in nets]) for instance, nets in rows}
    found = {}
    for subcircuit in top.each_subcircuit():
        cell = subcircuit.circuit_ref()
        found[subcircuit.name] = (cell.name, [subcircuit.net_for_pin(pin.id()).name for pin in cell.each_pin()])
    pins = [pin.name() for pin in top.each_pin()]
    if found != expected or pins != [port.upper() for port in module.ports]:
        raise SchematicError(f"klayout.db reads the written schematic with other instances or ports than {module.path}")


def write_schematic(verilog, cells, output):
    module = read_verilog(verilog)
    schematics, rows = resolve(module, cells)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    text = spice_text(module, schematics, rows, output)

    # the text is read back beside the output, where its includes resolve, and
    # replaces the output only when it reads
    scratch = output.with_name(f".{output.name}.{os.getpid()}")
    try:
        scratch.write_text(text)
        read_back(scratch, module, rows)
        os.replace(scratch, output)
    finally:
        scratch.unlink(missing_ok=True)
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="structural Verilog netlist of the block")
    parser.add_argument("--cells", default="cells", help="folder of the cells, each with its schematic in CELL/CELL.spice (default: cells)")
    parser.add_argument("--output", required=True, help="SPICE schematic to write")
    arguments = parser.parse_args(argv)
    try:
        module = write_schematic(arguments.verilog, arguments.cells, arguments.output)
    except SchematicError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    cells = len({instance.cell for instance in module.instances})
    print(f"schematic: wrote {arguments.output}, {module.name} with {len(module.instances)} instances of {cells} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
