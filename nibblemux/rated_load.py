# Rated bias load
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from . import cells, rules as rule_table, spice

ROOT = Path(__file__).resolve().parent.parent
SLICES = 32
FREQUENCY = 1e6
STEP = 0.01
CORNERS = {"tt": (1.2, 25), "ss": (1.08, 125)}
RAILS = ("VBP", "VBN")
FLOATING = re.compile(r"^R\S*\s+(\S+)\s+0\s+1e15\s*$", re.M)


class LoadError(Exception):
    pass


def width(lef):
    try:
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+\S+\s*;", Path(lef).read_text(), re.M)
    except OSError as error:
        raise LoadError(f"cannot read {lef}: {error.strerror}")
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise LoadError(f"{lef} has no numeric SIZE")


def widest(gates, lef_folder):
    """The widest gate slice and its width; the first listed wins a tie."""
    if not gates:
        raise LoadError("the cell table has no gate")
    widths = [(width(Path(lef_folder) / f"{gate}.lef"), -index, gate) for index, gate in enumerate(gates)]
    size, _, gate = max(widths)
    return gate, size


def subckt_ports(netlist, cell):
    found = re.findall(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist, re.M | re.I)
    if len(found) != 1:
        raise LoadError(f"the netlist of {cell} has {len(found)} .subckt lines for it")
    return found[0].split()


def tie_shields(netlist, shields):
    """The extracted slice with its floating Metal3 shields grounded, as they are in a row through tap_end."""
    floating = FLOATING.findall(netlist)
    if len(floating) != shields or not all(net.endswith("_m3") for net in floating):
        raise LoadError(f"expected {shields} floating Metal3 shields in the slice, found {floating}")
    return FLOATING.sub(lambda match: f"V{match.group(0).split()[0][1:]}_tie {match.group(1)} 0 0", netlist)


def header(corner, netlists):
    vdd, temp = CORNERS[corner]
    return [f".lib cornerMOSlv.lib mos_{corner}", f".temp {temp}", ".option method=gear reltol=1e-5",
            *(f'.include "{path}"' for path in netlists), f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvlow vlow 0 0"]


def operating_deck(corner, netlists):
    """dcl_bias alone at I0 = 2 uA, for the rail voltages."""
    return "\n".join([f"* dcl_bias operating point at {corner}", *header(corner, netlists), "vpd pd 0 0", "idac iref 0 2u",
                      "xbias iref pd vbp vbn vlow vdd vss dcl_bias", ".control", "op", "print v(vbp) v(vbn)",
                      "quit", ".endc", ".end", ""])


def slice_deck(cell, ports, netlists, corner, rails, analysis):
    """The slice with VBP and VBN driven at their operating voltages; one rail at a time is probed."""
    connections = [port.lower() for port in ports]
    lines = [f"* {cell} bias rail capacitance at {corner} by {analysis}", *header(corner, netlists),
             f"x{cell} {' '.join(connections)} {cell}"]

    # hold each input pair at a legal state, the true pin high
    for port in ports:
        if port.endswith("_N") and port[:-2] in ports:
            lines += [f"v{port[:-2].lower()} {port[:-2].lower()} 0 0.45", f"v{port.lower()} {port.lower()} 0 0"]

    # drive the rails, then probe each by an AC source or by a small step
    for rail, volts in rails.items():
        if analysis == "ac":
            lines.append(f"v{rail.lower()} {rail.lower()} 0 dc {volts:.6g} ac 0")
        else:
            lines.append(f"v{rail.lower()} {rail.lower()} 0 pwl(0 {volts:.6g} 1 {volts:.6g})")
    lines.append(".control")
    for rail, volts in rails.items():
        source = f"v{rail.lower()}"
        if analysis == "ac":
            lines += [f"alter @{source}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let c_{rail.lower()} = imag(i({source})) / (2 * pi * {FREQUENCY:g})",
                      f"print c_{rail.lower()}", f"alter @{source}[acmag] = 0"]
        else:
            high = volts + STEP
            lines += [f"alter @{source}[pwl] = [ 0 {volts:.6g} 1n {volts:.6g} 2n {high:.6g} 1 {high:.6g} ]",
                      "tran 0.1n 300n", f"meas tran charge integ i({source}) from=0.5n to=300n",
                      f"let c_{rail.lower()} = charge / {STEP}",
                      f"print c_{rail.lower()}", f"alter @{source}[pwl] = [ 0 {volts:.6g} 1 {volts:.6g} ]"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text):
    folder = Path(folder)
    spice.prepare(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment())
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"\berror\b", output, re.I):
        raise LoadError(f"ngspice failed on {folder / name}.sp")
    return output


def printed(output, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise LoadError(f"ngspice printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise LoadError(f"{name} = {found[0]} is not a number")


def slice_capacitance(cell, extracted, folder, corner="tt", analysis="ac", shields=4):
    """Capacitance of one slice on VBP and VBN, in farads, with its shields tied."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tied = (folder / f"{cell}.tied.spice").resolve()
    try:
        netlist = (Path(extracted) / f"{cell}.spice").read_text()
    except OSError as error:
        raise LoadError(f"cannot read the extracted {cell}: {error.strerror}")
    tied.write_text(tie_shields(netlist, shields))
    ports = subckt_ports(netlist, cell)
    bias = (Path(extracted) / "dcl_bias.spice").resolve()
    if not bias.is_file():
        raise LoadError(f"{bias} is missing")
    output = simulate(folder, f"bias_{corner}", operating_deck(corner, [bias]))
    rails = {"VBP": printed(output, "v(vbp)"), "VBN": printed(output, "v(vbn)")}
    output = simulate(folder, f"{analysis}_{corner}", slice_deck(cell, ports, [tied], corner, rails, analysis))
    values = {rail: -printed(output, f"c_{rail.lower()}") for rail in RAILS}
    for rail, farads in values.items():
        if not (math.isfinite(farads) and farads > 0):
            raise LoadError(f"{cell} at {corner}: the capacitance on {rail} came out as {farads}")
    return values


def include(cell, size, capacitance, slices):
    """The generated include that every bench carrying dcl_bias and the fixtures read."""
    return "\n".join([
        f"* Rated bias load of dcl_bias: {slices} slices of {cell} ({size:g} um) with their shields",
        "* Generated by nibblemux/rated_load.py from the extracted netlists; do not edit",
        *(f"* {cell} slice on {rail}: {capacitance[rail] * 1e15:.4g} fF (greater of tt and ss)" for rail in RAILS),
        f".param cvbp_rated={slices * capacitance['VBP'] * 1e12:.3g}p cvbn_rated={slices * capacitance['VBN'] * 1e12:.3g}p",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="rated load of dcl_bias from the widest gate slice")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/views/lef")
    parser.add_argument("--slices", type=int, default=SLICES)
    parser.add_argument("--gates", nargs="+", help="gate slices to choose from (default: every DCL gate of the cell table)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        table, rule_set = cells.load(), rule_table.load()
        cell, size = widest(args.gates or table.dcl_gates(), args.lef)
        print(f"rated_load: widest gate slice {cell}, {size:g} um")
        folder = Path(args.out).parent / "rated_load"
        worst = {rail: 0.0 for rail in RAILS}
        for corner in CORNERS:
            values = slice_capacitance(cell, Path(args.extracted), folder, corner, "ac", len(rule_set.shields))
            print(f"rated_load: {cell} at {corner}: " + ", ".join(f"{rail} {values[rail] * 1e15:.4g} fF" for rail in RAILS))
            worst = {rail: max(worst[rail], values[rail]) for rail in RAILS}
        Path(args.out).write_text(include(cell, size, worst, args.slices))
        print(f"rated_load: wrote {args.out}")
    except (LoadError, cells.CellError, rule_table.RuleError) as error:
        print(f"rated_load: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
