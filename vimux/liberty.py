import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    pass


TOKEN = re.compile(r'''
    (?P<space>\s+|\\\n|/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<word>[^\s{}():;,"\\]+)
  | (?P<punct>[{}():;,])
''', re.S | re.X)


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def first(self, kind, name=None):
        for g in self.groups:
            if g.kind == kind and (name is None or (g.args and g.args[0] == name)):
                return g
        return None

    @property
    def name(self):
        return self.args[0] if self.args else ""


def _unquote(text):
    return text[1:-1].replace('\\"', '"') if text.startswith('"') else text


def _lex(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind != "space":
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def parse(text, source="liberty"):
    tokens = _lex(text, source)
    at = 0

    def expect(value):
        nonlocal at
        if at >= len(tokens) or tokens[at][1] != value:
            where = tokens[at][2] if at < len(tokens) else "end"
            got = tokens[at][1] if at < len(tokens) else "the end"
            raise LibertyError(f"{source}:{where}: expected {value!r}, found {got!r}")
        at += 1

    def arguments():
        nonlocal at
        expect("(")
        values = []
        while at < len(tokens) and tokens[at][1] != ")":
            kind, value, _ = tokens[at]
            if kind in ("word", "string"):
                values.append(_unquote(value))
            elif value != ",":
                raise LibertyError(f"{source}:{tokens[at][2]}: unexpected {value!r} in arguments")
            at += 1
        expect(")")
        return values

    def body(group):
        nonlocal at
        while True:
            if at >= len(tokens):
                raise LibertyError(f"{source}: group {group.kind} ({', '.join(group.args)}) is not closed")
            kind, value, line = tokens[at]
            if value == "}":
                at += 1
                return group
            if kind != "word":
                raise LibertyError(f"{source}:{line}: unexpected {value!r}")
            at += 1
            following = tokens[at][1] if at < len(tokens) else None
            if following == ":":
                at += 1
                if at >= len(tokens) or tokens[at][0] not in ("word", "string"):
                    raise LibertyError(f"{source}:{line}: attribute {value} has no value")
                group.attributes[value] = _unquote(tokens[at][1])
                at += 1
                expect(";")
            elif following == "(":
                args = arguments()
                if at < len(tokens) and tokens[at][1] == "{":
                    at += 1
                    group.groups.append(body(Group(value, args)))
                else:
                    if at < len(tokens) and tokens[at][1] == ";":
                        at += 1
                    group.complex.append((value, args))
            else:
                raise LibertyError(f"{source}:{line}: {value} is neither an attribute nor a group")

    if not tokens or tokens[0][1] != "library":
        raise LibertyError(f"{source}: no library group")
    at = 1
    args = arguments()
    expect("{")
    library = body(Group("library", args))
    if at != len(tokens):
        raise LibertyError(f"{source}:{tokens[at][2]}: text after the library group")
    return library


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file")
    return parse(text, str(path))


def numbers(text):
    try:
        return [float(v) for v in text.replace("\\\n", " ").replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"not a list of numbers: {text!r}")


def table(group):
    """the index_1, index_2 and values of a table group, values as rows"""
    index = {}
    values = None
    for name, args in group.complex:
        if name.startswith("index_"):
            index[name] = numbers(" ".join(args))
        elif name == "values":
            values = [numbers(row) for row in args]
    if values is None:
        raise LibertyError(f"table {group.kind} has no values")
    return index.get("index_1", []), index.get("index_2", []), values


def header(name, vdd, temp, slews, drives):
    """a library group's opening, in the kit's units and thresholds"""
    slew_list = ", ".join(f"{s:g}" for s in slews)
    lines = [f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  nom_process : 1;",
             f"  nom_temperature : {temp:g};",
             f"  nom_voltage : {vdd:g};",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {temp:g};",
             f"    voltage : {vdd:g};",
             "  }",
             f"  default_operating_conditions : {name};"]
    for strength, loads in sorted(drives.items()):
        load_list = ", ".join(f"{c:g}" for c in loads)
        for kind, group in (("lu_table_template", f"vimux_delay_ds{strength}"),
                            ("power_lut_template", f"vimux_power_ds{strength}")):
            variables = ("input_net_transition", "total_output_net_capacitance") if kind == "lu_table_template" \
                else ("input_transition_time", "total_output_net_capacitance")
            lines += [f"  {kind} ({group}) {{",
                      f"    variable_1 : {variables[0]};",
                      f"    variable_2 : {variables[1]};",
                      f'    index_1 ("{slew_list}");',
                      f'    index_2 ("{load_list}");',
                      "  }"]
    lines += ["  power_lut_template (vimux_passive) {",
              "    variable_1 : input_transition_time;",
              f'    index_1 ("{slew_list}");',
              "  }"]
    return "\n".join(lines) + "\n"
