# Liberty reader
import re
from pathlib import Path

import numpy as np

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time", "constrained_pin_transition", "related_pin_transition")
LOAD_VARIABLES = ("total_output_net_capacitance",)

# unit strings to ns, pF, pW and V
TIME = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
POWER = {"fw": 1e-3, "pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9, "w": 1e12}
VOLTAGE = {"mv": 1e-3, "v": 1.0}

TOKEN = re.compile(r'(?:\s|\\)+|("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"\\]+)', re.S)
BRACE = re.compile(r'"(?:[^"\\]|\\.)*"|[{}]', re.S)
COMMENT = re.compile(r"/\*.*?\*/", re.S)


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, names, position):
        self.kind = kind
        self.names = names
        self.position = position
        self.attributes = {}
        self.places = {}
        self.complex = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


class Table:
    """A timing table on its index, in ns against ns and pF."""

    def __init__(self, name, variables, indices, values):
        self.name = name
        self.variables = variables
        self.indices = indices
        self.values = values

    @property
    def index_1(self):
        return self.indices[0] if self.indices else None

    @property
    def index_2(self):
        return self.indices[1] if len(self.indices) > 1 else None

    def lookup(self, slew, load):
        """Value at (input slew in ns, load in pF): exact on the grid, bilinear between, and never past the index."""
        if not self.indices:
            return float(self.values)
        point = []
        for variable, index in zip(self.variables, self.indices):
            value = slew if variable in SLEW_VARIABLES else load
            name = "input slew" if variable in SLEW_VARIABLES else "load"
            tolerance = 1e-9 * (index[-1] - index[0] or 1.0)
            if value < index[0] - tolerance or value > index[-1] + tolerance:
                raise LibertyError(f"{self.name}: {name} {value:g} is outside the index {index[0]:g} to {index[-1]:g}")
            value = min(max(value, index[0]), index[-1])
            below = int(np.clip(np.searchsorted(index, value, side="right") - 1, 0, max(len(index) - 2, 0)))
            if len(index) == 1:
                point.append((0, 0, 0.0))
            else:
                point.append((below, below + 1, (value - index[below]) / (index[below + 1] - index[below])))
        if len(point) == 1:
            low, high, weight = point[0]
            return float(self.values[low] * (1 - weight) + self.values[high] * weight) if weight else float(self.values[low])
        (row, next_row, across), (column, next_column, along) = point
        values = self.values
        if not across and not along:
            return float(values[row, column])
        return float(values[row, column] * (1 - across) * (1 - along) + values[row, next_column] * (1 - across) * along
                     + values[next_row, column] * across * (1 - along) + values[next_row, next_column] * across * along)


class Timing:
    def __init__(self, related_pin, timing_sense, timing_type, when, tables):
        self.related_pin = related_pin
        self.timing_sense = timing_sense
        self.timing_type = timing_type
        self.when = when
        self.tables = tables

    def __getitem__(self, name):
        return self.tables[name]


class Pin:
    def __init__(self, name, direction, capacitance, function, three_state, timing, rise_capacitance=None,
                 fall_capacitance=None):
        self.name = name
        self.direction = direction
        self.capacitance = capacitance
        self.rise_capacitance = rise_capacitance
        self.fall_capacitance = fall_capacitance
        self.function = function
        self.three_state = three_state
        self.timing = timing


class Cell:
    def __init__(self, name, area, cell_leakage_power, leakage_power, pins):
        self.name = name
        self.area = area
        self.cell_leakage_power = cell_leakage_power
        self.leakage_power = leakage_power
        self.pins = pins

    def arcs(self, pin, related_pin, when=None, timing_type=None):
        """The timing groups of an output pin from one related pin, narrowed by when and type where given."""
        if pin not in self.pins:
            raise LibertyError(f"{self.name} has no pin {pin}")
        found = [timing for timing in self.pins[pin].timing if timing.related_pin == related_pin
                 and (when is None or timing.when == when) and (timing_type is None or timing.timing_type == timing_type)]
        if not found:
            raise LibertyError(f"{self.name} has no arc from {related_pin} to {pin}"
                               + (f" when {when}" if when else "") + (f" of type {timing_type}" if timing_type else ""))
        return found

    def arc(self, pin, related_pin, when=None, timing_type=None):
        found = self.arcs(pin, related_pin, when, timing_type)
        if len(found) > 1:
            raise LibertyError(f"{self.name} has {len(found)} arcs from {related_pin} to {pin}; name its when or type")
        return found[0]


class Library:
    def __init__(self, path, name, units, attributes, cells):
        self.path = path
        self.name = name
        self.units = units
        self.attributes = attributes
        self.cells = cells

    def __getitem__(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name} was read")
        return self.cells[name]

    @property
    def nom_voltage(self):
        return self.attributes.get("nom_voltage")

    @property
    def nom_temperature(self):
        return self.attributes.get("nom_temperature")


class Parser:
    def __init__(self, path, text):
        self.path = path
        self.text = text
        self.matching = self.match_braces()

    def fail(self, position, message):
        line = self.text.count("\n", 0, position) + 1
        raise LibertyError(f"{self.path}:{line}: {message}")

    def match_braces(self):
        matching, stack = {}, []
        for match in BRACE.finditer(self.text):
            if match.group() == "{":
                stack.append(match.start())
            elif match.group() == "}":
                if not stack:
                    self.fail(match.start(), "unbalanced brace: a } closes nothing")
                matching[stack.pop()] = match.start()
        if stack:
            self.fail(stack[-1], "unbalanced brace: this { is never closed")
        return matching

    def token(self, position):
        """(kind, text, start, end) of the next token; kind is string, mark, word or end."""
        while position < len(self.text):
            match = TOKEN.match(self.text, position)
            if match is None:
                self.fail(position, f"cannot read {self.text[position:position + 20]!r}")
            if match.group(1) is not None:
                return "string", match.group(1)[1:-1], match.start(), match.end()
            if match.group(2) is not None:
                return "mark", match.group(2), match.start(), match.end()
            if match.group(3) is not None:
                return "word", match.group(3), match.start(), match.end()
            position = match.end()
        return "end", "", position, position

    def expect(self, position, mark):
        kind, text, start, end = self.token(position)
        if (kind, text) != ("mark", mark):
            self.fail(start, f"expected {mark!r}, found {text or 'the end of the file'!r}")
        return end

    def arguments(self, position):
        """Values between ( and ), split at commas, as strings."""
        values, current = [], []
        while True:
            kind, text, start, position = self.token(position)
            if kind == "end":
                self.fail(start, "a ( is never closed")
            if (kind, text) == ("mark", ")"):
                if current or values:
                    values.append(" ".join(current))
                return values, position
            if (kind, text) == ("mark", ","):
                values.append(" ".join(current))
                current = []
            elif kind == "mark":
                self.fail(start, f"unexpected {text!r} in a list")
            else:
                current.append(text)

    def group(self, kind, names, start, position, keep=None):
        """Body of a group from just after its {; groups that keep() refuses are skipped whole."""
        group = Group(kind, names, start)
        while True:
            token_kind, text, start, position = self.token(position)
            if token_kind == "end":
                self.fail(start, f"group {kind} ({', '.join(names)}) is never closed")
            if (token_kind, text) == ("mark", "}"):
                return group, position
            if (token_kind, text) == ("mark", ";"):
                continue
            if token_kind != "word":
                self.fail(start, f"expected a name, found {text!r}")
            name = text
            mark_kind, mark, mark_start, position = self.token(position)
            if (mark_kind, mark) == ("mark", ":"):
                value, position = self.simple_value(position)
                group.attributes[name] = value
                group.places[name] = start
            elif (mark_kind, mark) == ("mark", "("):
                values, position = self.arguments(position)
                next_kind, next_text, next_start, after = self.token(position)
                if (next_kind, next_text) == ("mark", "{"):
                    if keep is not None and not keep(name, values):
                        position = self.matching[next_start] + 1
                        continue
                    child, position = self.group(name, values, start, after, keep)
                    group.groups.append(child)
                else:
                    group.complex.setdefault(name, []).append(values)
                    if (next_kind, next_text) == ("mark", ";"):
                        position = after
            else:
                self.fail(mark_start, f"expected ':' or '(' after {name}, found {mark!r}")

    def simple_value(self, position):
        kind, text, start, position = self.token(position)
        if kind not in ("word", "string"):
            self.fail(start, f"an attribute has no value, found {text or 'the end of the file'!r}")
        mark_kind, mark, mark_start, end = self.token(position)
        if (mark_kind, mark) != ("mark", ";"):
            self.fail(mark_start, f"expected ';' after the value {text!r}, found {mark or 'the end of the file'!r}")
        return text, end

    def library(self, wanted):
        kind, text, start, position = self.token(0)
        if (kind, text) != ("word", "library"):
            self.fail(start, "the file does not start with library (NAME) {")
        position = self.expect(position, "(")
        names, position = self.arguments(position)
        position = self.expect(position, "{")
        keep = None if wanted is None else lambda name, values: name != "cell" or (values and values[0] in wanted)
        group, position = self.group("library", names, start, position, keep)
        kind, text, start, _ = self.token(position)
        if kind != "end":
            self.fail(start, f"text after the end of the library: {text!r}")
        return group


def number(parser, position, value, what):
    try:
        return float(value.strip())
    except (ValueError, AttributeError):
        parser.fail(position, f"{what} {value!r} is not a number")


def attribute_number(parser, group, name, what, scale=1.0):
    if name not in group.attributes:
        return None
    return number(parser, group.places[name], group.attributes[name], what) * scale


def unit(parser, group, text, table, what):
    match = re.fullmatch(r"\s*\"?\s*([0-9.eE+-]*)\s*([A-Za-z]+)\s*\"?\s*", text or "")
    if not match or match.group(2).lower() not in table:
        parser.fail(group.position, f"{what} {text!r} is not a unit this reader knows")
    scale = float(match.group(1)) if match.group(1) else 1.0
    return scale * table[match.group(2).lower()]


def numbers(parser, group, texts, what):
    """Numbers of a quoted list, or of several quoted parts separated by commas."""
    found = []
    for value in ",".join(texts).split(","):
        if not value.strip():
            continue
        try:
            found.append(float(value))
        except ValueError:
            parser.fail(group.position, f"{what} holds {value.strip()!r}, which is not a number")
    if not found:
        parser.fail(group.position, f"{what} is empty")
    return found


def templates(library):
    """{name: (variables, index texts)} of the library's table templates."""
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.children(kind):
            variables = [group.attributes[f"variable_{axis}"] for axis in (1, 2, 3) if f"variable_{axis}" in group.attributes]
            indices = [group.complex[f"index_{axis}"][0] for axis in (1, 2, 3) if f"index_{axis}" in group.complex]
            found[group.names[0] if group.names else ""] = (variables, indices)
    return found


def table(parser, group, template_table, scales, what):
    time_scale, load_scale = scales
    name = group.names[0] if group.names else ""
    rows = group.complex.get("values")
    if not rows:
        parser.fail(group.position, f"{what} has no values")
    if name == "scalar":
        return Table(what, [], [], numbers(parser, group, rows[0], f"{what} values")[0] * time_scale)
    if name not in template_table:
        parser.fail(group.position, f"{what} names the template {name!r}, which the library does not define")

    # take each index from the table, else from its template
    variables, template_indices = template_table[name]
    indices = []
    for axis, variable in enumerate(variables, 1):
        own = group.complex.get(f"index_{axis}")
        texts = own[0] if own else (template_indices[axis - 1] if axis <= len(template_indices) else None)
        if texts is None:
            parser.fail(group.position, f"{what} has no index_{axis}, nor has its template {name}")
        if variable in SLEW_VARIABLES:
            scale = time_scale
        elif variable in LOAD_VARIABLES:
            scale = load_scale
        else:
            parser.fail(group.position, f"{what}: the variable {variable} is neither an input slew nor a load")
        index = np.array(numbers(parser, group, texts, f"{what} index_{axis}")) * scale
        if np.any(np.diff(index) <= 0):
            parser.fail(group.position, f"{what} index_{axis} does not rise")
        indices.append(index)

    # values must fill the index exactly
    rows = [numbers(parser, group, [row], f"{what} values") for row in rows[0]]
    shape = [len(index) for index in indices]
    if len(indices) == 1:
        if len(rows) != 1 or len(rows[0]) != shape[0]:
            parser.fail(group.position, f"{what} holds {sum(map(len, rows))} values for an index of {shape[0]}")
        values = np.array(rows[0]) * time_scale
    elif len(indices) == 2:
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            parser.fail(group.position, f"{what} holds rows of {[len(row) for row in rows]} values, "
                                        f"not {shape[0]} rows of {shape[1]}")
        values = np.array(rows) * time_scale
    else:
        parser.fail(group.position, f"{what} has {len(indices)} indices, and only one or two are read")
    return Table(what, variables, indices, values)


def cell(parser, group, template_table, scales):
    name = group.names[0]
    time_scale, load_scale, power_scale = scales
    area = attribute_number(parser, group, "area", f"{name}: area")
    leakage = attribute_number(parser, group, "cell_leakage_power", f"{name}: cell_leakage_power", power_scale)

    # leakage of each state
    states = []
    for child in group.children("leakage_power"):
        value = attribute_number(parser, child, "value", f"{name}: leakage_power value", power_scale)
        if value is None:
            parser.fail(child.position, f"{name}: a leakage_power group has no value")
        states.append((child.attributes.get("when", ""), value))

    # pins with their timing groups
    pins = {}
    for pin_group in group.children("pin"):
        for pin_name in pin_group.names:
            capacitance = attribute_number(parser, pin_group, "capacitance", f"{name} pin {pin_name}: capacitance",
                                           load_scale)
            timings = []
            for timing_group in pin_group.children("timing"):
                related = timing_group.attributes.get("related_pin", "")
                what = f"{name} {pin_name} from {related}"
                tables = {child.kind: table(parser, child, template_table, (time_scale, load_scale), f"{what} {child.kind}")
                          for child in timing_group.groups if child.kind in TABLES}
                timings.append(Timing(related, timing_group.attributes.get("timing_sense"),
                                      timing_group.attributes.get("timing_type", "combinational"),
                                      timing_group.attributes.get("when", ""), tables))
            edges = [attribute_number(parser, pin_group, f"{edge}_capacitance", f"{name} pin {pin_name}: {edge}_capacitance",
                                      load_scale) for edge in ("rise", "fall")]
            pins[pin_name] = Pin(pin_name, pin_group.attributes.get("direction"), capacitance,
                                 pin_group.attributes.get("function"), pin_group.attributes.get("three_state"), timings,
                                 *edges)
    return Cell(name, area, leakage, states, pins)


def read(path, cells=None):
    """Read a Liberty file, only the named cells when a list is given, in ns, pF, pW and V."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such file")
    except OSError as error:
        raise LibertyError(f"{path}: cannot read it ({error.strerror})")

    # blank out comments, keeping every offset and line
    text = COMMENT.sub(lambda match: re.sub(r"[^\n]", " ", match.group()), text)
    if "/*" in text:
        raise LibertyError(f"{path}:{text.count(chr(10), 0, text.index('/*')) + 1}: a comment is never closed")

    wanted = None if cells is None else set(cells)
    parser = Parser(path, text)
    library = parser.library(wanted)

    # units
    attributes = library.attributes
    time_scale = unit(parser, library, attributes.get("time_unit", "1ns"), TIME, "time_unit")
    power_scale = unit(parser, library, attributes.get("leakage_power_unit", "1pW"), POWER, "leakage_power_unit")
    voltage_scale = unit(parser, library, attributes.get("voltage_unit", "1V"), VOLTAGE, "voltage_unit")
    load_unit = library.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    if len(load_unit) != 2:
        parser.fail(library.position, f"capacitive_load_unit {load_unit} is not (number, unit)")
    load_scale = number(parser, library.position, load_unit[0], "capacitive_load_unit") * \
        unit(parser, library, load_unit[1], CAPACITANCE, "capacitive_load_unit")
    units = {"time_unit": time_scale, "capacitive_load_unit": load_scale, "leakage_power_unit": power_scale,
             "voltage_unit": voltage_scale}
    nominal = {key: attribute_number(parser, library, key, key, voltage_scale if key == "nom_voltage" else 1.0)
               for key in ("nom_voltage", "nom_temperature", "nom_process") if key in attributes}

    # cells
    template_table = templates(library)
    found = {}
    for group in library.children("cell"):
        if not group.names:
            parser.fail(group.position, "a cell has no name")
        found[group.names[0]] = cell(parser, group, template_table, (time_scale, load_scale, power_scale))
    missing = sorted(wanted - set(found)) if wanted is not None else []
    if missing:
        raise LibertyError(f"{path}: no cell {', '.join(missing)}")
    return Library(path, library.names[0] if library.names else "", units, nominal, found)
