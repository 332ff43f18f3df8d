# Input-slew axis against the library's own output slews
import argparse
import re
import sys
from pathlib import Path

from . import cells as cell_table
from .verilog import VerilogError, attribute, groups

SLEW_VARIABLE = "input_net_transition"
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRANSITION_TABLES = ("rise_transition", "fall_transition")

# A select net of a multiplexer tree drives several select pairs and their wiring, and a bus carries every driver.
DCL_LOAD = 0.016
BUS_LOAD = 1.5


class AxisError(Exception):
    pass


def numbers(text, what):
    try:
        return [float(value) for value in text.split(",")]
    except ValueError:
        raise AxisError(f"{what} holds a value that is not a number: {text!r}")


def index(body, number):
    match = re.search(rf"\bindex_{number}\s*\(\s*\"([^\"]*)\"\s*\)\s*;", body)
    return match.group(1) if match else None


def templates(text):
    """{template: position of the input slew among its variables (1 or 2), and that axis}."""
    found = {}
    for name, body in groups(text, "lu_table_template"):
        variables = [attribute(body, f"variable_{number}") for number in (1, 2)]
        if SLEW_VARIABLE in variables:
            position = variables.index(SLEW_VARIABLE) + 1
            axis = index(body, position)
            found[name] = (position, numbers(axis, f"template {name}") if axis else None)
    return found


def tables(text):
    """(cell, pin, table name, slew axis, values) of every delay and transition table."""
    known = templates(text)
    found = []
    for cell, cell_body in groups(text, "cell"):
        for pin, pin_body in groups(cell_body, "pin"):
            for _, timing in groups(pin_body, "timing"):
                for kind in DELAY_TABLES:
                    for template, body in groups(timing, kind):
                        where = f"{cell} {pin} {kind}"
                        if template not in known:
                            raise AxisError(f"{where} uses {template}, which has no {SLEW_VARIABLE} axis")
                        position, axis = known[template]
                        own = index(body, position)
                        axis = numbers(own, where) if own else axis
                        if not axis:
                            raise AxisError(f"{where} has no input-slew index")
                        if "values" not in body:
                            raise AxisError(f"{where} has no values")
                        rows = re.findall(r'"([^"]*)"', body.split("values", 1)[1])
                        if not rows:
                            raise AxisError(f"{where} has no values")
                        values = [value for row in rows for value in numbers(row, where)]
                        found.append((cell, pin, kind, axis, values))
    return found


def transition_tables(path):
    """Every table of one Liberty file and its transition tables, of which there must be one."""
    path = Path(path)
    try:
        text = path.read_text()
        found = tables(text)
    except OSError as error:
        raise AxisError(f"cannot read {path}: {error.strerror}")
    except VerilogError as error:
        raise AxisError(f"{path}: {error}")
    transitions = [entry for entry in found if entry[2] in TRANSITION_TABLES]
    if not transitions:
        raise AxisError(f"{path} has no transition table")
    return found, transitions


def check(path):
    """The largest output slew and the last input-slew index of one Liberty file; fails past the index."""
    path = Path(path)
    found, transitions = transition_tables(path)

    # Any output may drive any input of the library, so the shortest axis bounds every slew.
    last = min(axis[-1] for _, _, _, axis, _ in found)
    cell, pin, kind, _, values = max(transitions, key=lambda entry: max(entry[4]))
    largest = max(values)
    if largest > last:
        raise AxisError(f"{path.name}: {cell} {pin} {kind} reaches {largest:g}, past the last input slew {last:g}")
    return largest, last, f"{cell} {pin} {kind}"


def check_least(path):
    """The least output slew and the first input-slew index of one Liberty file; fails under the index."""
    path = Path(path)
    found, transitions = transition_tables(path)
    first = max(axis[0] for _, _, _, axis, _ in found)
    cell, pin, kind, _, values = min(transitions, key=lambda entry: min(entry[4]))
    least = min(values)
    if least < first:
        raise AxisError(f"{path.name}: {cell} {pin} {kind} falls to {least:g}, under the first input slew {first:g}")
    return least, first, f"{cell} {pin} {kind}"


def load_axes(text):
    """{(cell, output): (first load index, last load index)} and {(cell, input): capacitance} of a Liberty text."""
    axes, capacitance = {}, {}
    for cell, cell_body in groups(text, "cell"):
        for pin, pin_body in groups(cell_body, "pin"):
            direction = attribute(pin_body, "direction")
            if direction == "input":
                value = attribute(pin_body, "capacitance")
                if value is None:
                    raise AxisError(f"{cell} {pin} has no capacitance")
                capacitance[(cell, pin)] = numbers(value, f"{cell} {pin} capacitance")[0]
            for _, timing in groups(pin_body, "timing"):
                for kind in DELAY_TABLES:
                    for _, body in groups(timing, kind):
                        own = index(body, 2)
                        if not own:
                            raise AxisError(f"{cell} {pin} {kind} has no load index")
                        load = numbers(own, f"{cell} {pin} {kind}")
                        first, last = axes.get((cell, pin), (load[0], load[-1]))
                        axes[(cell, pin)] = (max(first, load[0]), min(last, load[-1]))
    return axes, capacitance


def check_loads(path, table=None):
    """Every output's load axis must start at or under the least input it can drive. A DCL output's must reach the
    DCL load, and a three-state output's, which drives a bus rather than one input, the bus load. DCL outputs drive
    the pins of pairs, CMOS outputs the CMOS inputs."""
    path = Path(path)
    try:
        axes, capacitance = load_axes(path.read_text())
        table = table or cell_table.load()
        gates = [cell for cell in table.cells if cell.kind == "gate"]
    except OSError as error:
        raise AxisError(f"cannot read {path}: {error.strerror}")
    except (VerilogError, cell_table.CellError) as error:
        raise AxisError(f"{path}: {error}")
    least = {}
    for cell in gates:
        for pin in cell.inputs:
            if (cell.name, pin) not in capacitance:
                raise AxisError(f"{path.name}: {cell.name} {pin} is not an input of the file")
            kind = "cmos" if pin in cell.cmos_inputs else "dcl"
            least[kind] = min(least.get(kind, capacitance[(cell.name, pin)]), capacitance[(cell.name, pin)])
    checked = []
    for cell in gates:
        kind = "cmos" if cell.cmos_outputs else "dcl"
        for pin in cell.outputs:
            if (cell.name, pin) not in axes:
                raise AxisError(f"{path.name}: {cell.name} {pin} has no timing table")
            first, last = axes[(cell.name, pin)]
            if kind in least and first > least[kind] and pin not in cell.three_state:
                raise AxisError(f"{path.name}: {cell.name} {pin} starts its load axis at {first:g}, over the least "
                                f"{kind.upper()} input of {least[kind]:g}")
            if kind == "dcl" and last < DCL_LOAD:
                raise AxisError(f"{path.name}: {cell.name} {pin} ends its load axis at {last:g}, under the DCL load "
                                f"of {DCL_LOAD:g}")
            if pin in cell.three_state and last < BUS_LOAD:
                raise AxisError(f"{path.name}: {cell.name} {pin} ends its load axis at {last:g}, under the bus load "
                                f"of {BUS_LOAD:g}")
            checked.append(f"{cell.name} {pin}")
    return checked


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that the input-slew axis covers every output slew of a Liberty file")
    parser.add_argument("liberty", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.liberty:
        try:
            largest, last, where = check(path)
            print(f"slew_axis: {Path(path).name}: largest output slew {largest:g} ({where}), last input slew {last:g}: pass")
            least, first, where = check_least(path)
            print(f"slew_axis: {Path(path).name}: least output slew {least:g} ({where}), first input slew {first:g}: pass")
            checked = check_loads(path)
            print(f"slew_axis: {Path(path).name}: load axes of {len(checked)} outputs cover their inputs: pass")
        except AxisError as error:
            print(f"slew_axis: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
