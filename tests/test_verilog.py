# Verilog models in Yosys and iverilog
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nibblemux import cells, verilog
from nibblemux.verilog import VerilogError

ROOT = Path(__file__).resolve().parent.parent
MODELS = sorted((ROOT / "views" / "verilog").glob("*.v"))
PATH = re.compile(r"^\s*(?:if \(([^()]*)\) )?\((\w+) => (\w+)\) = \((\d+), (\d+)\);$", re.M)


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not installed"
    return found


def yosys(path, mode, folder):
    script = folder / "read.ys"
    script.write_text(f"read_verilog {mode} {path}\n")
    result = subprocess.run([tool("yosys"), "-s", str(script)], capture_output=True, text=True, cwd=folder)
    return result.returncode, [line for line in (result.stdout + result.stderr).splitlines()
                               if re.search(r"warning|error", line, re.I)]


def test_every_cell_has_a_model():
    names = {path.stem for path in MODELS}
    print(f"models: {sorted(names)}")
    assert names == set(cells.load().names())


@pytest.mark.parametrize("mode", ["", "-specify"], ids=["plain", "specify"])
@pytest.mark.parametrize("path", MODELS, ids=[path.stem for path in MODELS])
def test_yosys_reads_model(path, mode, tmp_path):
    status, found = yosys(path, mode, tmp_path)
    print(f"{path.name} with read_verilog {mode or '(plain)'}: exit {status}, {len(found)} warnings or errors")
    assert status == 0 and not found, "\n".join(found)


def test_yosys_catches_a_parenthesised_condition(tmp_path):
    text = (ROOT / "views" / "verilog" / "dcl_mux2.v").read_text().replace("if (S&!S_N)", "if ((S&!S_N))", 1)
    (tmp_path / "dcl_mux2.v").write_text(text)
    status, found = yosys(tmp_path / "dcl_mux2.v", "", tmp_path)
    print(f"the old form of condition: exit {status}, {found}")
    assert status != 0 and found


# conditions

@pytest.mark.parametrize("when, expected", [
    ("(S&!S_N)", "S&!S_N"),
    ("(A&!A_N)&(!B&B_N)", "A&!A_N&!B&B_N"),
    ("(A&!A_N)|(B&!B_N)", None),
    ("!(A|B)", "!A&!B"),
    ("A|!A", ""),
])
def test_condition_has_no_parentheses(when, expected):
    found = verilog.condition(when)
    print(f"{when} -> {found!r}")
    assert "(" not in found and ")" not in found
    if expected is not None:
        assert found == expected
    names = list(dict.fromkeys(re.findall(r"\w+", when)))
    for values in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, values))
        assert cells.evaluate(found or "1", {**state, "1": 1}) == cells.evaluate(when, state), state


@pytest.mark.parametrize("when, message", [
    ("(S&", "cannot translate"),
    ("S&!S", "never holds"),
    ("", "names no pin"),
    ("S + T", "cannot translate"),
])
def test_bad_condition_fails(when, message):
    with pytest.raises(VerilogError, match=message):
        verilog.condition(when)


def test_condition_with_or_reads_in_yosys(tmp_path):
    guard = verilog.condition("(A&!A_N)|(B&!B_N)")
    (tmp_path / "probe.v").write_text(
        "`timescale 1ps / 1ps\nmodule probe (A, A_N, B, B_N, Y);\n  input A, A_N, B, B_N;\n  output Y;\n"
        f"  assign Y = A;\n  specify\n    if ({guard}) (A => Y) = (10, 20);\n  endspecify\nendmodule\n")
    for mode in ("", "-specify"):
        status, found = yosys(tmp_path / "probe.v", mode, tmp_path)
        print(f"if ({guard}) with read_verilog {mode or '(plain)'}: exit {status}, {found}")
        assert status == 0 and not found


# simulation

def delays(model):
    """{(condition, input, output): (rise, fall)} of a model's specify block, in ps."""
    text = model.read_text()
    found = {(match.group(1) or "", match.group(2), match.group(3)): (int(match.group(4)), int(match.group(5)))
             for match in PATH.finditer(text)}
    assert found, f"{model.name} has no specify path"
    return found


# (cell, ports in order, held levels, input that switches, its complement, output, condition, edge of the output)
CASES = [
    ("dcl_buf", "A A_N OUT OUT_N", {}, "A", "A_N", "OUT", "", "rise"),
    ("dcl_mux2", "A A_N B B_N S S_N OUT OUT_N", {"B": 0, "S": 1}, "A", "A_N", "OUT", "S&!S_N", "rise"),
    ("dcl_mux2", "A A_N B B_N S S_N OUT OUT_N", {"A": 1, "B": 0}, "S", "S_N", "OUT", "A&!A_N&!B&B_N", "rise"),
    ("dcl2cmos", "IN IN_N PD OUT OUT_N", {"PD": 0}, "IN", "IN_N", "OUT_N", "!PD", "fall"),
    ("ebuf_x2", "A OE Z", {"OE": 1}, "A", None, "Z", "OE", "rise"),
    ("dcl_latch", "D D_N CLK CLK_N Q Q_N", {"CLK": 1}, "D", "D_N", "Q", "CLK&!CLK_N", "rise"),
    ("dcl_latch", "D D_N CLK CLK_N Q Q_N", {"CLK": 1}, "D_N", "D", "Q_N", "CLK&!CLK_N", "rise"),
]
OUTPUTS = ("OUT", "OUT_N", "Z", "Q", "Q_N")


def bench(cell, ports, held, switched, complement, output):
    """An iverilog testbench that raises one input and prints the output every ps after the edge."""
    names = ports.split()
    inputs = [name for name in names if name not in OUTPUTS]
    levels = {name: held.get(name, 0) for name in inputs if not name.endswith("_N")}
    levels[switched.removesuffix("_N")] = 1 if switched.endswith("_N") else 0
    levels.update({name: 1 - levels[name.removesuffix("_N")] for name in inputs if name.endswith("_N")})
    lines = ["`timescale 1ps / 1ps", "module bench;"]
    lines += [f"  reg {name} = {levels[name]};" for name in inputs]
    lines += [f"  wire {name};" for name in names if name not in inputs]
    lines.append(f"  {cell} dut ({', '.join(f'.{name}({name})' for name in names)});")
    flip = f"{switched} = 1;" + (f" {complement} = 0;" if complement else "")
    lines += ["  initial begin", "    #10000;", f"    {flip}",
              "    forever begin #1; $display(\"%0t %b\", $time - 10000, " + output + "); end", "  end",
              "  initial #20000 $finish;", "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("case", CASES, ids=[f"{case[0]}.{case[3]}_{case[5]}" for case in CASES])
def test_iverilog_applies_the_path_delay(case, tmp_path):
    cell, ports, held, switched, complement, output, guard, edge = case
    model = ROOT / "views" / "verilog" / f"{cell}.v"
    rise, fall = delays(model)[(guard, switched, output)]
    wanted = rise if edge == "rise" else fall
    (tmp_path / "bench.v").write_text(bench(cell, ports, held, switched, complement, output))
    subprocess.run([tool("iverilog"), "-gspecify", "-o", "bench.vvp", "bench.v", str(model)], cwd=tmp_path, check=True)
    result = subprocess.run([tool("vvp"), "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    trace = dict(line.split() for line in result.stdout.splitlines() if re.fullmatch(r"\d+ [01xz]", line))
    final = "1" if edge == "rise" else "0"
    print(f"{cell} {switched} to {output} ({edge}): specify {wanted} ps, before {trace.get(str(wanted - 1))}, "
          f"at {trace.get(str(wanted))}")
    assert trace[str(wanted - 1)] != final and trace[str(wanted)] == final


def test_iverilog_releases_the_bus(tmp_path):
    model = ROOT / "views" / "verilog" / "ebuf_x2.v"
    (tmp_path / "bench.v").write_text(
        "`timescale 1ps / 1ps\nmodule bench;\n  reg A = 1, OE = 1;\n  wire Z;\n  ebuf_x2 dut (.A(A), .OE(OE), .Z(Z));\n"
        "  initial begin #10000 $display(\"on %b\", Z); OE = 0; #10000 $display(\"off %b\", Z); $finish; end\n"
        "endmodule\n")
    subprocess.run([tool("iverilog"), "-gspecify", "-o", "bench.vvp", "bench.v", str(model)], cwd=tmp_path, check=True)
    result = subprocess.run([tool("vvp"), "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "on 1" in result.stdout and "off z" in result.stdout


def test_iverilog_latch_holds_and_passes_on_the_rising_clock(tmp_path):
    model = ROOT / "views" / "verilog" / "dcl_latch.v"
    found = re.search(r"\(posedge CLK => \(Q \+: D\)\) = \((\d+), (\d+)\);", model.read_text())
    assert found, "dcl_latch.v has no path from the rising CLK"
    rise = int(found.group(1))
    (tmp_path / "bench.v").write_text(
        "`timescale 1ps / 1ps\nmodule bench;\n  reg D = 0, D_N = 1, CLK = 1, CLK_N = 0;\n  wire Q, Q_N;\n"
        "  dcl_latch dut (.D(D), .D_N(D_N), .CLK(CLK), .CLK_N(CLK_N), .Q(Q), .Q_N(Q_N));\n"
        "  initial begin\n    #10000 CLK = 0; CLK_N = 1;\n    #10000 D = 1; D_N = 0;\n"
        "    #10000 $display(\"held %b %b\", Q, Q_N);\n    #10000 CLK = 1; CLK_N = 0;\n"
        "    forever begin #1; $display(\"%0t %b\", $time - 40000, Q); end\n  end\n"
        "  initial #50000 $finish;\nendmodule\n")
    subprocess.run([tool("iverilog"), "-gspecify", "-o", "bench.vvp", "bench.v", str(model)], cwd=tmp_path, check=True)
    result = subprocess.run([tool("vvp"), "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    trace = dict(line.split() for line in result.stdout.splitlines() if re.fullmatch(r"\d+ [01xz]", line))
    print(f"{result.stdout.splitlines()[0]}; rising CLK to Q {rise} ps: before {trace.get(str(rise - 1))}, "
          f"at {trace.get(str(rise))}")
    assert "held 0 1" in result.stdout
    assert trace[str(rise - 1)] == "0" and trace[str(rise)] == "1"
