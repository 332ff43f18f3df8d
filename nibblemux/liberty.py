# Liberty writer
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from .characterise import CELLS, CORNERS, LOADS, SLEWS, SLEW_HIGH, SLEW_LOW, THRESHOLD

ROOT = Path(__file__).resolve().parent.parent
LIBRARY_CELLS = ["dcl_buf", "dcl_bias", "tap_end", "dcl_fill_1", "dcl_fill_2", "dcl_fill_4"]
OTHER_PINS = {"dcl_bias": [("PD", "input"), ("IREF", "inout")]}
OTHER_CAPACITANCE = 0.002
MAX_LOAD = LOADS[-1]


class LibertyError(Exception):
    pass


def area(cell, lef_folder):
    path = Path(lef_folder) / f"{cell}.lef"
    try:
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}")
    if not match:
        raise LibertyError(f"{path} has no SIZE")
    try:
        return float(match.group(1)) * float(match.group(2))
    except ValueError:
        raise LibertyError(f"{path} has a SIZE that is not a number")


def load_results(folder, cell):
    """{edge: points} of one cell at one corner, checked for a full grid."""
    results = {}
    for edge in ("rise", "fall"):
        path = Path(folder) / f"{cell}_{edge}.json"
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise LibertyError(f"cannot read {path}: {error}")
        points = data.get("points", [])
        grid = [(point.get("slew"), point.get("load")) for point in points]
        if grid != [(slew, load) for slew in SLEWS for load in LOADS]:
            raise LibertyError(f"{path} does not hold the {len(SLEWS)} by {len(LOADS)} grid")
        results[edge] = points
    return results


def grid(points, value):
    table = np.array([value(point) for point in points]).reshape(len(SLEWS), len(LOADS))
    if not np.all(np.isfinite(table)):
        raise LibertyError("a table holds a value that is not finite")
    return table


def rising_with_load(table, name):
    """Delays and slews must grow with the load along every row."""
    if np.any(np.diff(table, axis=1) <= 0):
        raise LibertyError(f"{name} does not rise with the load")
    return table


def table_text(name, template, table, scale, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "' + ", ".join(f"{value * scale:.6g}" for value in row) + '"' for row in table)
    return [
        f"{pad}{name} ({template}) {{",
        f'{pad}  index_1 ("{", ".join(f"{slew * 1e9:.6g}" for slew in SLEWS)}");',
        f'{pad}  index_2 ("{", ".join(f"{load * 1e12:.6g}" for load in LOADS)}");',
        f"{pad}  values ( \\",
        rows + " \\",
        f"{pad}  );",
        f"{pad}}}",
    ]


def dcl_cell(cell, results, cell_area):
    spec = CELLS[cell]
    true, complement = spec["pair"]
    lines = [f"  cell ({cell}) {{", f"    area : {cell_area:.6g};"]

    # leakage of each input state, with the bias slice on a supply of its own
    states = {f"!{true}&{complement}": results["rise"][0]["standing"], f"{true}&!{complement}": results["fall"][0]["standing"]}
    lines.append(f"    cell_leakage_power : {np.mean(list(states.values())) * 1e12:.6g};")
    for when, watts in states.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {watts * 1e12:.6g};", "    }"]

    # input pins, capacitance as charge over swing at the quickest slew and lightest load
    for pin in spec["pair"]:
        farads = np.mean([results[edge][0]["capacitance"][pin] for edge in ("rise", "fall")])
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {farads * 1e12:.6g};", "    }"]

    # output pins, one arc each from the true input
    for pin, sense, function in ((spec["follows"], "positive_unate", true), (spec["opposes"], "negative_unate", f"!{true}")):
        makes_rise = "rise" if sense == "positive_unate" else "fall"
        makes_fall = "fall" if sense == "positive_unate" else "rise"
        delay = lambda edge, key: rising_with_load(grid(results[edge], lambda point: point["outputs"][pin][key]),
                                                    f"{cell} {pin} {key} from {true} {edge}")
        lines += [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
                  f"      max_capacitance : {MAX_LOAD * 1e12:.6g};", "      timing () {", f'        related_pin : "{true}";',
                  f"        timing_sense : {sense};", "        timing_type : combinational;"]
        lines += table_text("cell_rise", "delay_5x5", delay(makes_rise, "delay"), 1e9, 8)
        lines += table_text("rise_transition", "delay_5x5", delay(makes_rise, "slew"), 1e9, 8)
        lines += table_text("cell_fall", "delay_5x5", delay(makes_fall, "delay"), 1e9, 8)
        lines += table_text("fall_transition", "delay_5x5", delay(makes_fall, "slew"), 1e9, 8)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{true}";']
        # Both outputs switch in every run, so each carries half of the run's energy.
        for kind, edge in (("rise_power", makes_rise), ("fall_power", makes_fall)):
            lines += table_text(kind, "energy_5x5", grid(results[edge], lambda point: point["energy"] / 2), 1e12, 8)
        lines += ["      }", "    }"]
    lines.append("  }")
    return lines


def plain_cell(cell, cell_area):
    lines = [f"  cell ({cell}) {{", f"    area : {cell_area:.6g};"]
    for pin, direction in OTHER_PINS.get(cell, []):
        lines += [f"    pin ({pin}) {{", f"      direction : {direction};", f"      capacitance : {OTHER_CAPACITANCE:.6g};", "    }"]
    return lines + ["  }"]


def library(corner, results_folder, lef_folder):
    settings = CORNERS[corner]
    name = settings["library"]
    header = [
        f"/* {name}: generated by nibblemux/liberty.py from the runs of nibblemux/characterise.py",
        "   on the netlists that signoff extract writes; do not edit */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1, pf);",
        '  pulling_resistance_unit : "1kohm";',
        f"  nom_process : 1;",
        f"  nom_temperature : {settings['temp']};",
        f"  nom_voltage : {settings['vdd']};",
        *(f"  {kind}_threshold_pct_{edge} : {THRESHOLD * 100:g};" for kind in ("input", "output") for edge in ("rise", "fall")),
        *(f"  slew_{bound}_threshold_pct_{edge} : {value * 100:g};" for bound, value in (("lower", SLEW_LOW), ("upper", SLEW_HIGH))
          for edge in ("rise", "fall")),
        "  slew_derate_from_library : 1;",
        f"  operating_conditions ({corner}) {{",
        f"    process : 1;",
        f"    temperature : {settings['temp']};",
        f"    voltage : {settings['vdd']};",
        "  }",
        f"  default_operating_conditions : {corner};",
    ]
    for template, kind in (("delay_5x5", "lu_table_template"), ("energy_5x5", "power_lut_template")):
        variables = ("input_net_transition", "total_output_net_capacitance") if kind == "lu_table_template" else \
            ("input_transition_time", "total_output_net_capacitance")
        header += [f"  {kind} ({template}) {{", f"    variable_1 : {variables[0]};", f"    variable_2 : {variables[1]};",
                   f'    index_1 ("{", ".join(f"{slew * 1e9:.6g}" for slew in SLEWS)}");',
                   f'    index_2 ("{", ".join(f"{load * 1e12:.6g}" for load in LOADS)}");', "  }"]
    body = []
    for cell in LIBRARY_CELLS:
        cell_area = area(cell, lef_folder)
        if cell in CELLS:
            body += dcl_cell(cell, load_results(Path(results_folder) / corner, cell), cell_area)
        else:
            body += plain_cell(cell, cell_area)
    return "\n".join(header + body + ["}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Liberty file of one corner")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--results", default="build/char")
    parser.add_argument("--lef", default="build/views/lef")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = library(args.corner, args.results, args.lef)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"liberty: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
