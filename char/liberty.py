import re
from dataclasses import dataclass, field

TEMPLATE = "delay_template"
POWER_TEMPLATE = "energy_template"


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = kind if name is None else f"{kind} ({name})"
            raise LibertyError(f"{self.kind} ({self.name}) holds {len(found)} groups {label}, not one")
        return found[0]


def number(value):
    return f"{value:.6g}"


def values_line(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, transitions, loads, rows, indent):
    pad = " " * indent
    body = f", \\\n{pad}  ".join(values_line(row) for row in rows)
    return [
        f"{pad}{kind} ({template}) {{",
        f"{pad}  index_1 ({values_line(transitions)});",
        f"{pad}  index_2 ({values_line(loads)});",
        f"{pad}  values ({body});",
        f"{pad}}}",
    ]


def write(library, corner, settings, cells):
    """Liberty text of one corner; cells hold the tables that char.characterise assembled."""
    transitions = settings.transitions
    loads = settings.loads
    lines = [
        f"/* {library}_{corner.name}: written by char/characterise.py from ngspice runs on the",
        "   netlists of signoff extract; rebuild it with make lib, never edit it.",
        f"   Corner {corner.name}: mos {corner.process}, hbt {corner.hbt}, res {corner.res}, cap {corner.cap}, {corner.temp:g} C, VCC {corner.vdd:g} V.",
        "   Thresholds are shares of each signal's own swing, not of VCC. A pair's",
        "   delays run from the crossing of its inputs to the crossing of its outputs.",
        "   Each output pair's switching energy, less the CV2 of its loads at VCC,",
        "   stands once, on the first output of the pair, with both outputs equally loaded. */",
        f"library ({library}_{corner.name}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1uW\";",
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1;",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {number(corner.vdd)};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  input_threshold_pct_rise : {number(settings.delay_threshold)};",
        f"  input_threshold_pct_fall : {number(settings.delay_threshold)};",
        f"  output_threshold_pct_rise : {number(settings.delay_threshold)};",
        f"  output_threshold_pct_fall : {number(settings.delay_threshold)};",
        f"  slew_lower_threshold_pct_rise : {number(settings.slew_lower)};",
        f"  slew_lower_threshold_pct_fall : {number(settings.slew_lower)};",
        f"  slew_upper_threshold_pct_rise : {number(settings.slew_upper)};",
        f"  slew_upper_threshold_pct_fall : {number(settings.slew_upper)};",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : " + number(transitions[-1]) + ";",
        f"  lu_table_template ({TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({values_line(transitions)});",
        f"    index_2 ({values_line(loads)});",
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({values_line(transitions)});",
        f"    index_2 ({values_line(loads)});",
        "  }",
    ]
    for cell in cells:
        lines += write_cell(cell, transitions, loads)
    lines += ["}", ""]
    return "\n".join(lines)


def write_cell(cell, transitions, loads):
    view = cell.view
    if not view.logic:
        return write_no_logic_cell(cell)
    lines = [
        f"  cell ({view.name}) {{",
        f"    area : {view.area:.4f};",
        f"    cell_leakage_power : {number(cell.leakage_mean * 1e6)};",
    ]
    for when, power in cell.leakage.items():
        lines += [
            "    leakage_power () {",
            f"      when : \"{when}\";",
            f"      value : {number(power * 1e6)};",
            "    }",
        ]
    for pin in view.inputs:
        low, high = cell.levels[pin]
        lines += [f"    /* {pin} is driven from {low:.4g} V to {high:.4g} V. */", f"    pin ({pin}) {{", "      direction : input;"]
        partner = view.complements.get(pin)
        if partner is not None and view.inputs.index(partner) > view.inputs.index(pin):
            lines.append(f"      complementary_pin : \"{partner}\";")
        lines += [f"      capacitance : {number(cell.capacitance[pin] * 1e12)};", "    }"]
    for pin in view.outputs:
        low, high = cell.levels[pin]
        lines += [
            f"    /* {pin} reads 0 up to {low:.4g} V and 1 from {high:.4g} V. */",
            f"    pin ({pin}) {{",
            "      direction : output;",
            f"      function : \"{view.functions[pin]}\";",
            f"      max_capacitance : {number(loads[-1])};",
        ]
        for energy in cell.energy.get(pin, []):
            lines += [f"      internal_power () {{", f"        related_pin : \"{energy['pin']}\";"]
            lines += table("rise_power", POWER_TEMPLATE, transitions, loads, energy["rise"] * 1e12, 8)
            lines += table("fall_power", POWER_TEMPLATE, transitions, loads, energy["fall"] * 1e12, 8)
            lines.append("      }")
        for arc in cell.timing.get(pin, []):
            lines += [
                "      timing () {",
                f"        related_pin : \"{arc['pin']}\";",
                f"        timing_sense : {arc['sense']};",
                "        timing_type : combinational;",
            ]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(kind, TEMPLATE, transitions, loads, arc[kind] * 1e9, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write_no_logic_cell(cell):
    """A cell with no logic, marked as the kit marks its decap and antenna cells so that no tool picks, sizes or removes it."""
    view = cell.view
    lines = [
        f"  cell ({view.name}) {{",
        f"    area : {view.area:.4f};",
        "    dont_touch : true;",
        "    dont_use : true;",
        f"    cell_leakage_power : {number(cell.leakage_mean * 1e6)};",
    ]
    for pin in view.outputs:
        current = view.currents.get(pin)
        if current is None:
            load = "with no load"
        elif current < 0:
            load = f"while it delivers {-current:.4g} mA"
        else:
            load = f"while it takes {current:.4g} mA"
        lines += [f"    /* {pin} sits at {cell.levels[pin]:.4g} V {load}. */", f"    pin ({pin}) {{", "      direction : output;", "    }"]
    lines.append("  }")
    return lines


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"]+))', re.DOTALL)


def tokens(text):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text[position:].strip():
                raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
            return
        line += text.count("\n", position, match.end())
        position = match.end()
        comment, string, continuation, punctuation, word = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield line, "string", string[1:-1]
        elif punctuation is not None:
            yield line, punctuation, punctuation
        elif word is not None:
            yield line, "word", word


def read(text):
    """The library group of a Liberty text, with attributes, complex attributes and groups."""
    stream = list(tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(stream):
            raise LibertyError(f"the text ends where {expected or 'more'} was expected")
        item = stream[position]
        if expected is not None and item[1] != expected:
            raise LibertyError(f"line {item[0]}: expected {expected!r}, found {item[2]!r}")
        position += 1
        return item

    def arguments():
        values = []
        take("(")
        while stream[position][1] != ")":
            line, kind, value = take()
            if kind not in ("word", "string"):
                raise LibertyError(f"line {line}: unexpected {value!r} in a list")
            values.append(value)
            if stream[position][1] == ",":
                take(",")
        take(")")
        return values

    def group(kind, name):
        result = Group(kind, name)
        take("{")
        while True:
            if position >= len(stream):
                raise LibertyError(f"group {kind} ({name}) is not closed")
            if stream[position][1] == "}":
                take("}")
                return result
            line, token_kind, key = take()
            if token_kind != "word":
                raise LibertyError(f"line {line}: expected a name, found {key!r}")
            if stream[position][1] == ":":
                take(":")
                _line, _kind, value = take()
                take(";")
                result.attributes[key] = value
                continue
            values = arguments()
            if position < len(stream) and stream[position][1] == "{":
                result.groups.append(group(key, values[0] if values else ""))
            else:
                if position < len(stream) and stream[position][1] == ";":
                    take(";")
                result.complex[key] = values

    line, kind, word = take()
    if word != "library":
        raise LibertyError(f"line {line}: a Liberty file starts with library, not {word!r}")
    name = arguments()
    library = group("library", name[0] if name else "")
    if position != len(stream):
        raise LibertyError(f"line {stream[position][0]}: text after the library group")
    return library


def table_values(group):
    """index_1, index_2 and the rows of a table group."""
    try:
        first = [float(value) for value in group.complex["index_1"][0].split(",")]
        second = [float(value) for value in group.complex["index_2"][0].split(",")]
        rows = [[float(value) for value in row.split(",")] for row in group.complex["values"]]
    except KeyError as error:
        raise LibertyError(f"table {group.kind} has no {error.args[0]}") from None
    except ValueError:
        raise LibertyError(f"table {group.kind} holds a value that is not a number") from None
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"table {group.kind} has {len(rows)} rows for {len(first)} transitions and {len(second)} loads")
    return first, second, rows
