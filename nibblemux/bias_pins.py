# Pin capacitance of the bias cell
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

from . import cells, spice
from .characterise import CORNERS, ROOT, SLEWS, STEP, CharacteriseError, ports, ramp
from .liberty import RAILS

IREF = 2e-6
FREQUENCY = 1e6


def deck(cell, corner, netlist):
    """PD ramps up and down again (charge over swing); IREF sinks I0 with an AC part (imaginary admittance)."""
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    rise, _ = ramp(0, vdd, SLEWS[0], True)
    middle = rise[-2]
    fall = [time + middle for time in rise[2::2]]
    points = rise[:-2] + [middle, vdd, fall[0], vdd, fall[1], 0, fall[2], 0]
    return "\n".join([
        f"* {cell} pin capacitance at {corner}",
        f".lib cornerMOSlv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
        f".param vdd={vdd}",
        ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
        f'.include "{netlist}"',
        f"xdut {ports(cell).lower()} {cell}",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vvlow vlow 0 0",
        f"idac iref 0 dc {IREF:g} ac 1",
        f"vpd pd 0 pwl({' '.join(f'{value:.6g}' for value in points)})",
        ".control",
        "op",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c_iref = imag(-1 / v(iref)) / (2 * pi * {FREQUENCY:g})",
        "print c_iref",
        f"tran {STEP:.3g} {points[-2]:.6g} 0 {STEP * 10:.3g}",
        f"meas tran q_rise integ i(vpd) from=0 to={middle:.6g}",
        f"meas tran q_fall integ i(vpd) from={middle:.6g} to={points[-2]:.6g}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def parse(output, vdd):
    """Capacitance of IREF and PD from the printed figures of one run."""
    found = {}
    for name in ("c_iref", "q_rise", "q_fall"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
        if not match:
            raise CharacteriseError(f"the run printed no {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise CharacteriseError(f"{name} is not a number: {match.group(1)}")
    if found["c_iref"] <= 0:
        raise CharacteriseError(f"IREF shows {found['c_iref']:.3g} F, no capacitance")
    return {"IREF": found["c_iref"], "PD": (abs(found["q_rise"]) + abs(found["q_fall"])) / 2 / vdd}


def run(cell, corner, folder):
    folder = Path(folder)
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist.relative_to(ROOT)} is missing; run signoff extract first")
    try:
        spice.prepare(folder)
    except FileNotFoundError as error:
        raise CharacteriseError(str(error))
    (folder / "deck.sp").write_text(deck(cell, corner, netlist))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment())
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise CharacteriseError(f"ngspice failed in {folder}: {(errors or ['exit ' + str(result.returncode)])[0]}")
    return parse(output, CORNERS[corner]["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the pin capacitance of a bias cell at one corner")
    parser.add_argument("cell")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        cell = cells.load()[args.cell]
        pins = [pin for pin, _ in cell.pins() if pin not in RAILS]
        if cell.kind != "bias" or sorted(pins) != ["IREF", "PD"]:
            raise CharacteriseError(f"{args.cell} is not a bias cell with the pins IREF and PD")
        print(f"bias_pins: {args.cell} at {args.corner}")
        found = run(args.cell, args.corner, out.with_suffix(""))
        out.write_text(json.dumps({"cell": args.cell, "corner": args.corner, "capacitance": found}, indent=1))
        print(f"bias_pins: IREF {found['IREF'] * 1e15:.3f} fF, PD {found['PD'] * 1e15:.3f} fF, wrote {out}")
    except (CharacteriseError, cells.CellError) as error:
        print(f"bias_pins: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
