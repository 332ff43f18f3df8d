# Verilog writer
import argparse
import itertools
import re
import sys
from pathlib import Path

from . import cells

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}


class VerilogError(Exception):
    pass


def groups(text, kind):
    """(name, body) of each group of one kind, with nested braces."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*([^)]*?)\s*\)\s*\{{", text):
        depth, at = 1, match.end()
        while depth and at < len(text):
            depth += {"{": 1, "}": -1}.get(text[at], 0)
            at += 1
        if depth:
            raise VerilogError(f"unclosed {kind} group {match.group(1)}")
        found.append((match.group(1).strip('"'), text[match.end():at - 1]))
    return found


def attribute(body, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^;\"]*)\"?\s*;", body)
    return match.group(1).strip() if match else None


def middle(body, table):
    """The middle entry of a timing or constraint table, in ns."""
    found = [inner for name, inner in groups(body, table)]
    if len(found) != 1:
        raise VerilogError(f"expected one {table} table, found {len(found)}")
    rows = re.findall(r'"([^"]*)"', found[0].split("values", 1)[-1])
    try:
        row = rows[len(rows) // 2].split(",")
        return float(row[len(row) // 2])
    except (IndexError, ValueError):
        raise VerilogError(f"{table} has no middle entry")


def verilog_expression(function):
    """A Liberty function or when condition as a Verilog expression."""
    if not re.fullmatch(r"[!&|^() A-Za-z_0-9]+", function or ""):
        raise VerilogError(f"cannot translate the function {function!r}")
    return function


def merged(first, second):
    """The implicant that covers two implicants differing in one fixed input, else None."""
    differ = [at for at, (one, other) in enumerate(zip(first, second)) if one != other]
    if len(differ) != 1 or None in (first[differ[0]], second[differ[0]]):
        return None
    return first[:differ[0]] + (None,) + first[differ[0] + 1:]


def condition(expression):
    """A when condition as a sum of products with no parentheses, the only form that Yosys reads in a specify
    condition; an empty string when it always holds."""
    names = list(dict.fromkeys(re.findall(r"[A-Za-z_]\w*", expression or "")))
    if not names:
        raise VerilogError(f"the condition {expression!r} names no pin")
    try:
        terms = {values for values in itertools.product((0, 1), repeat=len(names))
                 if cells.evaluate(expression, dict(zip(names, values)))}
    except cells.CellError as error:
        raise VerilogError(f"cannot translate the condition: {error}")
    if not terms:
        raise VerilogError(f"the condition {expression!r} never holds")
    if len(terms) == 2 ** len(names):
        return ""

    # merge implicants until none merges, keeping those that merged with nothing
    primes = set()
    while terms:
        larger, used = set(), set()
        for first, second in itertools.combinations(sorted(terms, key=str), 2):
            joined = merged(first, second)
            if joined is not None:
                larger.add(joined)
                used.update((first, second))
        primes |= terms - used
        terms = larger

    # cover every true input state, largest implicants first
    states = [values for values in itertools.product((0, 1), repeat=len(names))
              if cells.evaluate(expression, dict(zip(names, values)))]
    covers = lambda term, values: all(bit is None or bit == value for bit, value in zip(term, values))
    chosen = []
    for term in sorted(primes, key=lambda term: (-term.count(None), str(term))):
        if any(covers(term, values) and not any(covers(other, values) for other in chosen) for values in states):
            chosen.append(term)
    products = ["&".join(name if bit else f"!{name}" for name, bit in zip(names, term) if bit is not None)
                for term in chosen]
    return " | ".join(products)


def latch_lines(entry, latches):
    """A level-sensitive latch: IQ follows data_in while enable holds, and is unknown while the enable's pairs are
    not complementary, or while it is open on data whose pairs are not. It starts at 0, the value that the sign-off
    configuration's start key gives the netlist."""
    if len(latches) != 1 or latches[0][0].replace(" ", "") != "IQ,IQN":
        raise VerilogError(f"{entry.name} needs one latch group of IQ and IQN")
    body = latches[0][1]
    enable, data = attribute(body, "enable"), attribute(body, "data_in")
    if not enable or not data:
        raise VerilogError(f"{entry.name}: the latch group needs enable and data_in")
    legal = lambda expression: " & ".join(f"({pair} ^ {pair}_N)" for pair in entry.pairs
                                          if re.search(rf"\b{pair}\b", expression))
    bare = lambda expression: expression[1:-1] if re.fullmatch(r"\([^()]*\)", expression) else expression
    enable_legal, data_legal = legal(enable), legal(data)
    data = bare(verilog_expression(data))
    stored = f"{data_legal} ? {data} : 1'bx" if data_legal else data
    lines = ["  reg IQ;", "  initial IQ = 1'b0;", "  always @(*)"]
    if enable_legal:
        lines += [f"    if (!({bare(enable_legal)})) IQ = 1'bx;",
                  f"    else if ({bare(verilog_expression(enable))}) IQ = {stored};"]
    else:
        lines.append(f"    if ({bare(verilog_expression(enable))}) IQ = {stored};")
    return lines


def picoseconds(value):
    return round(value * 1000)


def module(cell, body, table):
    pins = [(name, attribute(inner, "direction"), inner) for name, inner in groups(body, "pin")]
    directions = {"input": "input", "output": "output", "inout": "inout"}
    lines = ["`timescale 1ps / 1ps", ""]
    names = ", ".join(name for name, _, _ in pins)
    lines.append(f"module {cell} ({names});" if pins else f"module {cell};")
    for name, direction, _ in pins:
        if direction not in directions:
            raise VerilogError(f"{cell} pin {name} has no direction")
        lines.append(f"  {directions[direction]} {name};")

    # drive an output to x while any pair is not complementary, unless its CMOS inputs settle it
    try:
        entry = table[cell]
    except cells.CellError as error:
        raise VerilogError(str(error))
    legal = " & ".join(f"({pair} ^ {pair}_N)" for pair in entry.pairs)
    specify = []
    latches = groups(body, "latch")
    if latches:
        lines += latch_lines(entry, latches)
    for name, direction, inner in pins:
        function = attribute(inner, "function")
        if direction != "output" or function is None:
            continue
        settled = entry.settled(name) if name in entry.outputs else ""
        allowed = f"({legal}) | {verilog_expression(settled)}" if settled else legal
        guard = f"({allowed}) ? ({verilog_expression(function)}) : 1'bx" if entry.pairs else verilog_expression(function)
        if latches:
            guard = {"IQ": "IQ", "IQN": "!IQ"}.get(function)
            if guard is None:
                raise VerilogError(f"{cell} pin {name}: a latch output's function is IQ or IQN, not {function}")
        # Drive a three-state output through bufif0, because Yosys warns on an assign of 1'bz.
        released = attribute(inner, "three_state")
        if released:
            lines.append(f"  bufif0 ({name}, {guard}, {verilog_expression(released)});")
        else:
            lines.append(f"  assign {name} = {guard};")
        for _, timing in groups(inner, "timing"):
            # The path from an enable carries its enable delays; a release has no level to time in Verilog.
            kind = attribute(timing, "timing_type")
            if kind == "three_state_disable":
                continue
            related = attribute(timing, "related_pin")
            when = attribute(timing, "when")
            guard = condition(when) if when else ""
            prefix = f"if ({guard}) " if guard else ""
            delays = f"({picoseconds(middle(timing, 'cell_rise'))}, {picoseconds(middle(timing, 'cell_fall'))})"
            if kind in EDGES:
                # Plain read_verilog takes "-:" for a part select, so the complement output names the complement
                # data pin with "+:", or no polarity where there is none.
                data = re.findall(r"[A-Za-z_]\w*", attribute(latches[0][1], "data_in"))[0]
                source = f"+: {data}" if function == "IQ" else f"+: {data}_N" if data in entry.pairs else f": {data}"
                specify.append(f"    ({EDGES[kind]} {related} => ({name} {source})) = {delays};")
            else:
                specify.append(f"    {prefix}({related} => {name}) = {delays};")

    # setup and hold of each input; Yosys reads no $width, so the least pulse stays in the Liberty
    for name, direction, inner in pins:
        for _, timing in groups(inner, "timing"):
            kind = attribute(timing, "timing_type") or ""
            check, _, edge = kind.partition("_")
            if check not in ("setup", "hold") or edge not in ("rising", "falling"):
                continue
            related = attribute(timing, "related_pin")
            reference = f"{'posedge' if edge == 'rising' else 'negedge'} {related}"
            for table, data in (("rise_constraint", f"posedge {name}"), ("fall_constraint", f"negedge {name}")):
                limit = picoseconds(middle(timing, table))
                specify.append(f"    $setup({data}, {reference}, {limit});" if check == "setup"
                               else f"    $hold({reference}, {data}, {limit});")
    if specify:
        lines += ["", "  specify", *specify, "  endspecify"]
    return lines + ["endmodule", ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a Verilog model of each cell from the typical Liberty")
    parser.add_argument("liberty")
    parser.add_argument("--out", default="build/views/verilog")
    parser.add_argument("--table", default=str(cells.DEFAULT))
    args = parser.parse_args(argv)
    try:
        text = Path(args.liberty).read_text()
        table = cells.load(args.table)
        found = groups(text, "cell")
        if not found:
            raise VerilogError(f"{args.liberty} has no cells")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for cell, body in found:
            header = [f"// {cell}, generated by nibblemux/verilog.py from {Path(args.liberty).name}; do not edit"]
            (out / f"{cell}.v").write_text("\n".join(header + module(cell, body, table)))
            print(f"verilog: wrote {out / cell}.v")
    except (OSError, VerilogError, cells.CellError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
