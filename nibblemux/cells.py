# Cell table
import argparse
import itertools
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "cells" / "library.toml"
KINDS = ("gate", "bias", "end", "fill")
NAME = re.compile(r"[A-Z][A-Z0-9]*")
OUTPUT = re.compile(r"[A-Z][A-Z0-9]*(_N)?")
DIRECTIONS = ("in", "out", "inout")
SUPPLIES = ("VDD", "VSS")
GATE_KEYS = ("pairs", "cmos_inputs", "cmos_outputs", "output", "function", "outputs", "three_state", "loads", "arcs",
             "latch")
EDGES = ("rise", "fall")

# keys of the corner run and the datasheets, with the kinds that may carry each
SHEET_KEYS = {"note": KINDS, "kit": KINDS, "benches": ("gate", "bias"), "standby_after": ("gate", "bias"),
              "standby_note": ("gate", "bias"), "datasheet_loads": ("gate",), "kit_arcs": ("gate",),
              "kit_note": ("gate",), "load_curve": ("gate",)}
BENCH_KINDS = ("dc", "load_iv", "margin", "standby")
LOWER_NAME = re.compile(r"[a-z][a-z0-9_]*")
KIT_TIMING = ("combinational", "three_state_enable", "three_state_disable")


class CellError(Exception):
    pass


def evaluate(expression, values):
    """Value of a function in true pins for {pin: 0 or 1}; ! binds tightest, then &, ^ and |."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!&|^()]|\S", expression)
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def binary(operator, operand, combine):
        value = operand()
        while peek() == operator:
            take()
            value = combine(value, operand())
        return value

    def unary():
        token = peek()
        if token == "!":
            take()
            return 1 - unary()
        if token == "(":
            take()
            value = either()
            if peek() != ")":
                raise CellError(f"{expression!r} is not a function")
            take()
            return value
        if token in values:
            take()
            return int(values[token])
        raise CellError(f"{expression!r}: {token!r} is no input pair" if token else f"{expression!r} ends early")

    both = lambda: binary("&", unary, lambda a, b: a & b)
    exclusive = lambda: binary("^", both, lambda a, b: a ^ b)
    either = lambda: binary("|", exclusive, lambda a, b: a | b)
    value = either()
    if at != len(tokens):
        raise CellError(f"{expression!r} is not a function")
    return value


def symbol_pins(path):
    """Pin names and directions (in, out or inout) of an xschem symbol, in its order."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"symbol {path} not found")
    pins = []
    for match in re.finditer(r"^B 5 [^{]*\{([^}]*)\}", path.read_text(), re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if "name" not in fields or fields.get("dir") not in DIRECTIONS:
            raise CellError(f"symbol {path}: pin without name or direction: {match.group(0)}")
        pins.append((fields["name"], fields["dir"]))
    if not pins:
        raise CellError(f"symbol {path} has no pins")
    return pins


def pair_form(expression, pairs, singles=()):
    """The same function in both pins of each pair, each literal X read as (X&!X_N) and !X as (!X&X_N).

    A CMOS input in singles stays as it is.
    """
    def replace(match):
        negated, name = match.group(1), match.group(2)
        if name in singles:
            return negated + name
        if name not in pairs:
            raise CellError(f"{expression!r}: {name!r} is no input pair")
        return f"(!{name}&{name}_N)" if negated else f"({name}&!{name}_N)"
    return re.sub(r"(!?)([A-Za-z_]\w*)", replace, expression.replace(" ", ""))


class Arc:
    def __init__(self, cell, pin, when):
        self.cell = cell
        self.pin = pin
        self.when = when

    @property
    def key(self):
        """A short name of the arc for file names, such as S_A_notB."""
        if not self.when:
            return self.pin
        condition = re.sub(r"!(\w+)", r"not\1", self.when)
        return self.pin + "_" + re.sub(r"\W+", "", condition.replace("&", "_").replace("|", "_or_"))

    @property
    def paired(self):
        return self.pin in self.cell.pairs

    @property
    def clocked(self):
        """Whether the arc starts at the enable of a latch, whose rising edge passes the stored value on."""
        return bool(self.cell.latch) and self.pin == self.cell.latch.enable

    def side_states(self):
        """Every state of the other inputs that the when condition allows, as {pin: 0 or 1}."""
        others = [pin for pin in self.cell.logic_inputs if pin != self.pin]
        states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            if not self.when or evaluate(self.when, dict(state, **{self.pin: 0})):
                states.append(state)
        if not states:
            raise CellError(f"{self.cell.name}: arc from {self.pin} when {self.when} allows no state")
        return states

    def sense(self, state, output=None):
        """+1 when an output (the true one unless named) follows the pin in this side state, -1 when it opposes it,
        0 when it does not move or is not driven on both sides of the edge.

        The rising enable of a latch takes an output to its next value from the other one, so the sense of a
        clocked arc is +1 where that value is 1 and -1 where it is 0.
        """
        output = output or self.cell.output
        if self.clocked:
            return 1 if self.next_value(state, output) else -1
        low, high = dict(state, **{self.pin: 0}), dict(state, **{self.pin: 1})
        if not (self.cell.driven(output, low) and self.cell.driven(output, high)):
            return 0
        function = self.cell.functions[output]
        return evaluate(function, high) - evaluate(function, low)

    def motion(self, state, output, rising):
        """+1 when an output rises on this edge of the pin, -1 when it falls and 0 when it holds.

        The falling enable of a latch stores the value that its outputs already have.
        """
        if self.clocked:
            return self.sense(state, output) if rising else 0
        return self.sense(state, output) * (1 if rising else -1)

    def next_value(self, state, output):
        """The level of an output once the cell has taken this side state in, with a latch enabled."""
        values = dict(state, **{self.pin: 0})
        if self.cell.latch:
            values[self.cell.latch.enable] = 1
        return evaluate(self.cell.functions[output], values)

    def loading(self, state):
        """The data of a clocked arc that stores the other value before the edge, as the side state with the fewest
        data pins changed."""
        wanted = 1 - self.next_value(state, self.cell.output)
        data = self.cell.latch.data
        for changed in range(1, len(data) + 1):
            for pins in itertools.combinations(data, changed):
                trial = dict(state, **{pin: 1 - state[pin] for pin in pins})
                if self.next_value(trial, self.cell.output) == wanted:
                    return trial
        raise CellError(f"{self.cell.name}: no data stores the other value before the arc from {self.pin} "
                        f"in the state {state}")

    def enabling(self, state, output):
        """+1 when a rise of the pin enables a three-state output in this side state, -1 when it disables it, else 0."""
        low, high = dict(state, **{self.pin: 0}), dict(state, **{self.pin: 1})
        return int(self.cell.driven(output, high)) - int(self.cell.driven(output, low))

    def value(self, state, output):
        """The level that an output is driven to in this side state, where the pin does not matter."""
        return evaluate(self.cell.functions[output], dict(state, **{self.pin: 0}))

    def moving(self, edge=None):
        """The outputs that switch, or are enabled or disabled, in some side state of the arc, on either edge or on
        the one named."""
        if self.clocked and edge == "fall":
            return []
        return [pin for pin in self.cell.outputs
                if any(self.sense(state, pin) or self.enabling(state, pin) for state in self.side_states())]

    def liberty_when(self):
        return pair_form(self.when, self.cell.pairs, self.cell.cmos_inputs) if self.when else ""


class Latch:
    """The enable of a latch and the data pins that it stores, each timed by setup and hold."""

    def __init__(self, cell, entry):
        if not (isinstance(entry, dict) and set(entry) == {"enable", "data"} and isinstance(entry["enable"], str)
                and isinstance(entry["data"], list) and entry["data"]
                and all(isinstance(pin, str) for pin in entry["data"])):
            raise CellError(f"{cell.name}: latch is {{enable = PIN, data = [PIN, ...]}}, not {entry!r}")
        self.enable = entry["enable"]
        self.data = list(entry["data"])
        if self.enable not in cell.logic_inputs or not set(self.data) <= set(cell.logic_inputs):
            raise CellError(f"{cell.name}: the latch's enable and data must be inputs of the row")
        if self.enable in self.data or len(set(self.data)) != len(self.data):
            raise CellError(f"{cell.name}: the latch's enable is no data pin, and each data pin is named once")
        if cell.three_state or cell.cmos_outputs:
            raise CellError(f"{cell.name}: a latch has DCL outputs that are never released")

    def runs(self):
        """The constraint runs at one corner: setup and hold of each data pin for each of its edges, which one
        search finds together, and the least pulse of the enable."""
        return [f"setup_hold_{pin}_{edge}" for pin in self.data for edge in EDGES] + [f"pulse_{self.enable}"]


class Cell:
    def __init__(self, entry):
        try:
            self.name = entry["name"]
            self.kind = entry["kind"]
        except KeyError as error:
            raise CellError(f"a cell lacks {error}")
        if not isinstance(self.name, str) or not LOWER_NAME.fullmatch(self.name):
            raise CellError(f"the cell name {self.name!r} is not a lower-case name")
        if self.kind not in KINDS:
            raise CellError(f"{self.name}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        unknown = sorted(set(entry) - {"name", "kind", *GATE_KEYS, *SHEET_KEYS})
        if unknown:
            raise CellError(f"{self.name}: unknown key {', '.join(unknown)}; a row takes name, kind, "
                            f"{', '.join(GATE_KEYS)} and {', '.join(SHEET_KEYS)}")
        self.pairs = list(entry.get("pairs", []))
        self.cmos_inputs = list(entry.get("cmos_inputs", []))
        self.cmos_outputs = entry.get("cmos_outputs", False)
        self.output = entry.get("output")
        self.function = entry.get("function")
        self.functions = {}
        self.three_state = dict(entry.get("three_state", {}))
        self.loads = entry.get("loads")
        self.latch = None
        self.arcs = []
        self.sheet(entry)
        if self.kind != "gate":
            if (self.pairs or self.cmos_inputs or self.cmos_outputs or self.output or self.function or entry.get("outputs")
                    or entry.get("arcs") or self.three_state or self.loads or "latch" in entry):
                raise CellError(f"{self.name}: only a gate has inputs, outputs, a function and arcs")
            return
        if not (self.pairs or self.cmos_inputs) or not all(
                isinstance(pin, str) and NAME.fullmatch(pin) for pin in self.pairs + self.cmos_inputs):
            raise CellError(f"{self.name}: a gate needs its input pairs, and any CMOS inputs, as upper-case names")
        if not isinstance(self.cmos_outputs, bool):
            raise CellError(f"{self.name}: cmos_outputs is true or false")
        self.functions = self.output_functions(entry)
        if set(self.three_state) - set(self.functions) or not all(isinstance(value, str) for value in self.three_state.values()):
            raise CellError(f"{self.name}: three_state maps outputs to the condition that releases them")
        if self.three_state and not self.cmos_outputs:
            raise CellError(f"{self.name}: only a CMOS output can be three-state")
        if self.loads is not None and not (
                self.cmos_outputs and isinstance(self.loads, list) and len(self.loads) == 5
                and all(isinstance(value, (int, float)) and value > 0 for value in self.loads)
                and all(low < high for low, high in zip(self.loads, self.loads[1:]))):
            raise CellError(f"{self.name}: loads are five rising capacitances in fF of CMOS outputs")
        for values in itertools.product((0, 1), repeat=len(self.logic_inputs)):
            for function in [*self.functions.values(), *self.three_state.values()]:
                evaluate(function, dict(zip(self.logic_inputs, values)))
        if "latch" in entry:
            if "outputs" in entry:
                raise CellError(f"{self.name}: a latch gives its true output and the function that it stores")
            self.latch = Latch(self, entry["latch"])
        for arc in entry.get("arcs", []):
            if not isinstance(arc, dict) or arc.get("pin") not in self.logic_inputs or set(arc) - {"pin", "when"}:
                raise CellError(f"{self.name}: arc {arc!r} is not an input pin with an optional when")
            made = Arc(self, arc["pin"], arc.get("when", ""))
            for state in made.side_states():
                if not any(made.sense(state, pin) or made.enabling(state, pin) for pin in self.outputs):
                    raise CellError(f"{self.name}: no output follows {made.pin} in the state {state}")
            for pin in self.outputs:
                if len({(bool(made.sense(state, pin)), made.enabling(state, pin)) for state in made.side_states()}) > 1:
                    raise CellError(f"{self.name}: {pin} follows {made.pin} in some states of the arc and not in others")
            self.arcs.append(made)
        if not self.arcs:
            raise CellError(f"{self.name}: a gate needs arcs")
        if self.latch:
            self.check_latch()
        keys = [arc.key for arc in self.arcs]
        if len(set(keys)) != len(keys):
            raise CellError(f"{self.name}: two arcs have the same name")

    def check_latch(self):
        """The stored function must not depend on the enable, a data arc must run with the latch open, and a clocked
        arc must take the output to one level; arcs from the enable must take it to both."""
        enable = self.latch.enable
        for values in itertools.product((0, 1), repeat=len(self.logic_inputs)):
            state = dict(zip(self.logic_inputs, values))
            if evaluate(self.function, dict(state, **{enable: 0})) != evaluate(self.function, dict(state, **{enable: 1})):
                raise CellError(f"{self.name}: the function that the latch stores depends on its enable {enable}")
        levels = set()
        for arc in self.arcs:
            states = arc.side_states()
            if arc.clocked:
                found = {arc.next_value(state, self.output) for state in states}
                if len(found) != 1:
                    raise CellError(f"{self.name}: the arc from {enable} when {arc.when or 'always'} takes {self.output} "
                                    "to both levels; give a when that fixes the stored value")
                levels |= found
                for state in states:
                    arc.loading(state)
            elif arc.pin not in self.latch.data:
                raise CellError(f"{self.name}: {arc.pin} is neither the latch's enable nor a data pin")
            elif any(not state[enable] for state in states):
                raise CellError(f"{self.name}: the arc from {arc.pin} needs a when that opens the latch ({enable})")
        if levels != {0, 1}:
            raise CellError(f"{self.name}: the arcs from {enable} must take {self.output} to both levels")
        for pin in self.latch.data:
            if not any(arc.pin == pin for arc in self.arcs):
                raise CellError(f"{self.name}: the latch's data pin {pin} has no arc")

    def sheet(self, entry):
        """Read the keys of the corner run and the datasheets: benches, kit cell, loads and prose."""
        for key, kinds in SHEET_KEYS.items():
            if key in entry and self.kind not in kinds:
                raise CellError(f"{self.name}: a cell of kind {self.kind} takes no {key}")
        texts = {}
        for key in ("note", "kit", "kit_note", "standby_after", "standby_note", "load_curve"):
            value = entry.get(key)
            if value is not None and not (isinstance(value, str) and value.strip()):
                raise CellError(f"{self.name}: {key} must be a text, not {value!r}")
            texts[key] = value
        self.note, self.kit, self.kit_note = texts["note"], texts["kit"], texts["kit_note"]
        self.standby_after, self.standby_note, self.load_curve = texts["standby_after"], texts["standby_note"], texts["load_curve"]

        # map each bench kind to its deck
        self.benches = entry.get("benches", {})
        if not isinstance(self.benches, dict) or not all(
                kind in BENCH_KINDS and isinstance(bench, str) and LOWER_NAME.fullmatch(bench)
                for kind, bench in self.benches.items()):
            raise CellError(f"{self.name}: benches must map {', '.join(BENCH_KINDS)} to bench names, "
                            f"not {self.benches!r}")
        self.benches = dict(self.benches)
        for kind in ("dc", "load_iv", "margin"):
            if kind in self.benches and self.kind != "gate":
                raise CellError(f"{self.name}: only a gate has a {kind} bench")
        for kind in ("dc", "load_iv"):
            if kind in self.benches and self.cmos_outputs:
                raise CellError(f"{self.name}: a {kind} bench needs DCL outputs, and cmos_outputs is set")
        if "standby" in self.benches and not self.standby_after:
            raise CellError(f"{self.name}: a cell with a standby bench needs standby_after, the event that "
                            "starts its standby (such as \"PD is asserted\")")
        if "standby" not in self.benches and (self.standby_after or self.standby_note):
            raise CellError(f"{self.name}: standby_after and standby_note describe a standby bench, and benches "
                            "names none")

        # check the loads of the datasheet's delays, in fF
        self.datasheet_loads = entry.get("datasheet_loads", [])
        if not isinstance(self.datasheet_loads, list) or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                for value in self.datasheet_loads) or any(
                low >= high for low, high in zip(self.datasheet_loads, self.datasheet_loads[1:])):
            raise CellError(f"{self.name}: datasheet_loads must be rising loads in fF, such as [2] or [23, 1000], "
                            f"not {self.datasheet_loads!r}")

        # read the arcs of the kit cell beside it
        self.kit_arcs = []
        arcs = entry.get("kit_arcs", [])
        if not isinstance(arcs, list):
            raise CellError(f"{self.name}: kit_arcs must be a list of {{pin, output, type}} tables")
        for arc in arcs:
            if not (isinstance(arc, dict) and not set(arc) - {"pin", "output", "type"}
                    and all(isinstance(arc.get(key), str) and arc[key] for key in ("pin", "output"))
                    and arc.get("type", "combinational") in KIT_TIMING):
                raise CellError(f"{self.name}: kit arc {arc!r} needs a pin and an output, and a type of "
                                f"{', '.join(KIT_TIMING)} if any")
            self.kit_arcs.append((arc["pin"], arc["output"], arc.get("type", "combinational")))
        if self.kit_arcs and not self.kit:
            raise CellError(f"{self.name}: kit_arcs are arcs of the kit cell, and kit names none")

    def output_functions(self, entry):
        """{output: function}: a true output with its complement, or outputs with functions of their own."""
        outputs = entry.get("outputs")
        if outputs is not None:
            if self.output or self.function:
                raise CellError(f"{self.name}: give either outputs or an output with its function")
            if not isinstance(outputs, dict) or not outputs or not all(
                    isinstance(pin, str) and OUTPUT.fullmatch(pin) and isinstance(function, str) for pin, function in outputs.items()):
                raise CellError(f"{self.name}: outputs maps upper-case pins to functions")
            self.output = next(iter(outputs))
            return dict(outputs)
        if not isinstance(self.output, str) or not NAME.fullmatch(self.output):
            raise CellError(f"{self.name}: a gate needs its true output")
        if not isinstance(self.function, str):
            raise CellError(f"{self.name}: a gate needs a function")
        return {self.output: self.function, self.output + "_N": f"!({self.function})"}

    def driven(self, output, values):
        """Whether an output is driven for these input values, rather than released by its three-state condition."""
        condition = self.three_state.get(output)
        return not (condition and evaluate(condition, values))

    def settled(self, output):
        """The states of the CMOS inputs, as a condition, in which an output does not depend on any pair."""
        found = []
        for values in itertools.product((0, 1), repeat=len(self.cmos_inputs)):
            singles = dict(zip(self.cmos_inputs, values))
            results = {evaluate(self.functions[output], dict(singles, **dict(zip(self.pairs, pairs))))
                       for pairs in itertools.product((0, 1), repeat=len(self.pairs))}
            if len(results) == 1:
                found.append("&".join(pin if value else f"!{pin}" for pin, value in singles.items()))
        return "|".join(f"({term})" for term in found)

    def pins(self, symbols=ROOT / "cells"):
        """Pins of the symbol besides the supplies, as (name, direction); a gate's must be its pairs and outputs."""
        found = [(pin, direction) for pin, direction in symbol_pins(Path(symbols) / self.name / f"{self.name}.sym")
                 if pin not in SUPPLIES]
        if self.kind == "gate":
            logic = {pin: "in" for pin in self.inputs} | {pin: "out" for pin in self.outputs}
            listed = {pin: direction for pin, direction in found if pin in logic}
            if listed != logic:
                raise CellError(f"{self.name}: the symbol's logic pins {listed} are not the table's {logic}")
        return found

    @property
    def logic_inputs(self):
        """Pairs by their true pin, then CMOS inputs."""
        return self.pairs + self.cmos_inputs

    @property
    def inputs(self):
        return [pin for pair in self.pairs for pin in (pair, pair + "_N")] + self.cmos_inputs

    @property
    def outputs(self):
        return list(self.functions)


class Library:
    def __init__(self, table):
        entries = table.get("cell")
        if not isinstance(entries, list) or not entries:
            raise CellError("the cell table has no [[cell]] entries")
        self.cells = [Cell(entry) for entry in entries]
        names = [cell.name for cell in self.cells]
        if len(set(names)) != len(names):
            raise CellError("a cell is listed twice")
        benches = [bench for cell in self.cells for bench in cell.benches.values()]
        twice = sorted({bench for bench in benches if benches.count(bench) > 1})
        if twice:
            raise CellError(f"bench {', '.join(twice)} is named by more than one cell")
        for cell in self.cells:
            if cell.load_curve and (cell.load_curve not in names or "load_iv" not in self[cell.load_curve].benches):
                raise CellError(f"{cell.name}: load_curve names {cell.load_curve}, which has no load_iv bench")

    def __getitem__(self, name):
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise CellError(f"{name} is not in the cell table")

    def names(self, kind=None):
        return [cell.name for cell in self.cells if kind is None or cell.kind == kind]

    def tailed_gates(self):
        """The gates with DCL input pairs, each of which has a tail on VBP."""
        return [cell.name for cell in self.cells if cell.kind == "gate" and cell.pairs]

    def bench_cells(self):
        """The cells with benches of the corner run, the bias cell first, because every bench is built on it."""
        ordered = [cell for cell in self.cells if cell.kind == "bias"] + [cell for cell in self.cells if cell.kind != "bias"]
        return [cell for cell in ordered if cell.benches]

    def dcl_gates(self):
        """The gates whose outputs are DCL pairs, which load the bias rails with a tail and two load sources."""
        return [cell.name for cell in self.cells if cell.kind == "gate" and not cell.cmos_outputs]


def load(path=DEFAULT):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise CellError(f"cannot read {path}: {error.strerror}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CellError(f"{path} is not TOML: {error}")
    return Library(table)


def main(argv=None):
    parser = argparse.ArgumentParser(description="list the cells of the table, for make")
    parser.add_argument("what", choices=("names", "gates", "bias", "arcs", "constraints"))
    parser.add_argument("--table", default=str(DEFAULT))
    args = parser.parse_args(argv)
    try:
        library = load(args.table)
    except CellError as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    if args.what == "names":
        print(" ".join(library.names()))
    elif args.what in ("gates", "bias"):
        print(" ".join(library.names({"gates": "gate"}.get(args.what, args.what))))
    elif args.what == "arcs":
        print(" ".join(f"{cell.name}.{arc.key}" for cell in library.cells for arc in cell.arcs))
    else:
        print(" ".join(f"{cell.name}.{run}" for cell in library.cells if cell.latch for run in cell.latch.runs()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
