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
DIRECTIONS = ("in", "out", "inout")
SUPPLIES = ("VDD", "VSS")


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


def pair_form(expression, pairs):
    """The same function in both pins of each pair, each literal X read as (X&!X_N) and !X as (!X&X_N)."""
    def replace(match):
        negated, name = match.group(1), match.group(2)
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

    def side_states(self):
        """Every state of the other pairs that the when condition allows, as {pin: 0 or 1}."""
        others = [pair for pair in self.cell.pairs if pair != self.pin]
        states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            if not self.when or evaluate(self.when, dict(state, **{self.pin: 0})):
                states.append(state)
        if not states:
            raise CellError(f"{self.cell.name}: arc from {self.pin} when {self.when} allows no state")
        return states

    def sense(self, state):
        """+1 when the output follows the pin in this side state, -1 when it opposes it, 0 when it does not move."""
        low = evaluate(self.cell.function, dict(state, **{self.pin: 0}))
        high = evaluate(self.cell.function, dict(state, **{self.pin: 1}))
        return high - low

    def liberty_when(self):
        return pair_form(self.when, self.cell.pairs) if self.when else ""


class Cell:
    def __init__(self, entry):
        try:
            self.name = entry["name"]
            self.kind = entry["kind"]
        except KeyError as error:
            raise CellError(f"a cell lacks {error}")
        if self.kind not in KINDS:
            raise CellError(f"{self.name}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        self.pairs = list(entry.get("pairs", []))
        self.output = entry.get("output")
        self.function = entry.get("function")
        self.arcs = []
        if self.kind != "gate":
            if self.pairs or self.output or self.function or entry.get("arcs"):
                raise CellError(f"{self.name}: only a gate has pairs, an output, a function and arcs")
            return
        if not self.pairs or not all(isinstance(pin, str) and NAME.fullmatch(pin) for pin in self.pairs):
            raise CellError(f"{self.name}: a gate needs its input pairs as upper-case names")
        if not isinstance(self.output, str) or not NAME.fullmatch(self.output):
            raise CellError(f"{self.name}: a gate needs its true output")
        if not isinstance(self.function, str):
            raise CellError(f"{self.name}: a gate needs a function")
        for values in itertools.product((0, 1), repeat=len(self.pairs)):
            evaluate(self.function, dict(zip(self.pairs, values)))
        for arc in entry.get("arcs", []):
            if not isinstance(arc, dict) or arc.get("pin") not in self.pairs or set(arc) - {"pin", "when"}:
                raise CellError(f"{self.name}: arc {arc!r} is not a pin of a pair with an optional when")
            made = Arc(self, arc["pin"], arc.get("when", ""))
            for state in made.side_states():
                if made.sense(state) == 0:
                    raise CellError(f"{self.name}: the output does not follow {made.pin} in the state {state}")
            self.arcs.append(made)
        if not self.arcs:
            raise CellError(f"{self.name}: a gate needs arcs")
        keys = [arc.key for arc in self.arcs]
        if len(set(keys)) != len(keys):
            raise CellError(f"{self.name}: two arcs have the same name")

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
    def inputs(self):
        return [pin for pair in self.pairs for pin in (pair, pair + "_N")]

    @property
    def outputs(self):
        return [self.output, self.output + "_N"]


class Library:
    def __init__(self, table):
        entries = table.get("cell")
        if not isinstance(entries, list) or not entries:
            raise CellError("the cell table has no [[cell]] entries")
        self.cells = [Cell(entry) for entry in entries]
        names = [cell.name for cell in self.cells]
        if len(set(names)) != len(names):
            raise CellError("a cell is listed twice")

    def __getitem__(self, name):
        for cell in self.cells:
            if cell.name == name:
                return cell
        raise CellError(f"{name} is not in the cell table")

    def names(self, kind=None):
        return [cell.name for cell in self.cells if kind is None or cell.kind == kind]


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
    parser.add_argument("what", choices=("names", "gates", "bias", "arcs"))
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
    else:
        print(" ".join(f"{cell.name}.{arc.key}" for cell in library.cells for arc in cell.arcs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
