# Input-slew axis against the library's own output slews
import argparse
import re
import sys
from pathlib import Path

from .verilog import VerilogError, attribute, groups

SLEW_VARIABLE = "input_net_transition"
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TRANSITION_TABLES = ("rise_transition", "fall_transition")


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


def check(path):
    """The largest output slew and the last input-slew index of one Liberty file; fails past the index."""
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

    # Any output may drive any input of the library, so the shortest axis bounds every slew.
    last = min(axis[-1] for _, _, _, axis, _ in found)
    cell, pin, kind, _, values = max(transitions, key=lambda entry: max(entry[4]))
    largest = max(values)
    if largest > last:
        raise AxisError(f"{path.name}: {cell} {pin} {kind} reaches {largest:g}, past the last input slew {last:g}")
    return largest, last, f"{cell} {pin} {kind}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that the input-slew axis covers every output slew of a Liberty file")
    parser.add_argument("liberty", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.liberty:
        try:
            largest, last, where = check(path)
            print(f"slew_axis: {Path(path).name}: largest output slew {largest:g} ({where}), last input slew {last:g}: pass")
        except AxisError as error:
            print(f"slew_axis: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
