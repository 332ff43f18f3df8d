# Liberty writer
import argparse
import itertools
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import cells
from .characterise import CORNERS, LOADS, SLEWS, SLEW_HIGH, SLEW_LOW, THRESHOLD, edge_pins, grid, loads, state_key
from .constraints import SLEW_POINTS

ROOT = Path(__file__).resolve().parent.parent
EDGES = ("rise", "fall")
RAILS = ("VBP", "VBN", "VLOW")
DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}

# the kit's attributes of its fill cells, and of its physical-only cells for the row end
ATTRIBUTES = {
    "fill": ["dont_touch : true;", "dont_use : true;", "is_filler_cell : true;"],
    "end": ["dont_touch : true;", "dont_use : true;"],
}


class LibertyError(Exception):
    pass


def size(cell, lef_folder):
    """Width and height of a cell from the SIZE of its LEF, in um."""
    path = Path(lef_folder) / f"{cell}.lef"
    try:
        match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.M)
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}")
    if not match:
        raise LibertyError(f"{path} has no SIZE")
    try:
        return float(match.group(1)), float(match.group(2))
    except ValueError:
        raise LibertyError(f"{path} has a SIZE that is not a number")


def area(cell, lef_folder):
    width, height = size(cell, lef_folder)
    return width * height


def number(value, what):
    if not isinstance(value, (int, float)) or not np.isfinite(value):
        raise LibertyError(f"{what} is not a number")
    return float(value)


def check_state(entry, arc, what, edge=None):
    """A measured side state must hold every figure that the tables take from it."""
    try:
        for pin in arc.moving(edge):
            for key in ("delay", "slew"):
                number(entry["outputs"][pin][key], f"{what}: {pin} {key}")
        number(entry["energy"], f"{what}: energy")
        for pin in edge_pins(arc):
            number(entry["capacitance"][pin], f"{what}: capacitance of {pin}")
        if not entry["standing"]:
            raise LibertyError(f"{what}: no standing power")
        for state, watts in entry["standing"].items():
            number(watts, f"{what}: standing power in {state}")
    except (KeyError, TypeError) as error:
        raise LibertyError(f"{what}: {error!r} is missing")


def load_arc(folder, arc, edge):
    """The points of one edge of one arc, checked for a full grid with every side state at each point."""
    path = Path(folder) / f"{arc.cell.name}.{arc.key}_{edge}.json"
    try:
        data = json.loads(path.read_text())
        points = data["points"]
        found_grid = [(point["slew"], point["load"]) for point in points]
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}")
    except (KeyError, TypeError) as error:
        raise LibertyError(f"{path} lacks {error}")
    if found_grid != grid(arc.cell):
        raise LibertyError(f"{path} does not hold the {len(SLEWS)} by {len(loads(arc.cell))} grid of {arc.cell.name}")
    expected = sorted(state_key(state) for state in arc.side_states())
    for index, point in enumerate(points):
        found = sorted(state_key(entry.get("state", {})) for entry in point.get("states", []))
        if found != expected:
            raise LibertyError(f"{path} point {index} has side states {found}, not {expected}")
        for entry in point["states"]:
            check_state(entry, arc, f"{path} point {index}", edge)
    return points


def load_results(folder, cell):
    """{(arc key, edge): points} of one gate at one corner."""
    return {(arc.key, edge): load_arc(folder, arc, edge) for arc in cell.arcs for edge in EDGES}


def constraint_values(path, data, key, count):
    """One table of a constraint run, checked for its points and numbers, in ns; the least pulse is the longer of
    the pulses that store 0 and 1."""
    points = data["points"]
    if len(points) != count:
        raise LibertyError(f"{path} holds {len(points)} points, not {count}")
    if key == "pulse":
        found = [max(number(point["storing"][value], f"{path}: pulse storing {value}") for value in ("0", "1"))
                 for point in points]
    else:
        found = [number(point[key], f"{path}: {key}") for point in points]
    return np.array(found) * 1e9


def load_constraints(folder, cell):
    """{(pin, edge): {'setup': table, 'hold': table}} of each data pin of a latch, rows by the data slew and
    columns by the enable's, and the least pulse of the enable by its slew, from the runs of nibblemux/constraints.py."""
    windows, pulse = {}, None
    for run in cell.latch.runs():
        path = Path(folder) / f"{cell.name}.{run}.json"
        try:
            data = json.loads(path.read_text())
            if (data["cell"], data["run"]) != (cell.name, run):
                raise LibertyError(f"{path} holds {data['cell']}.{data['run']}")
            if [float(slew) for slew in data["slews"]] != SLEW_POINTS:
                raise LibertyError(f"{path} is not on the slews {SLEW_POINTS}")
            if run.startswith("pulse_"):
                if [point["clock_slew"] for point in data["points"]] != SLEW_POINTS:
                    raise LibertyError(f"{path} does not hold a pulse at each slew")
                pulse = constraint_values(path, data, "pulse", len(SLEW_POINTS))
            else:
                found = [(point["data_slew"], point["clock_slew"]) for point in data["points"]]
                if found != [(data_slew, clock_slew) for data_slew in SLEW_POINTS for clock_slew in SLEW_POINTS]:
                    raise LibertyError(f"{path} does not hold the {len(SLEW_POINTS)} by {len(SLEW_POINTS)} grid")
                pin, _, edge = run.removeprefix("setup_hold_").rpartition("_")
                windows[(pin, edge)] = {key: constraint_values(path, data, key, len(found)).reshape(len(SLEW_POINTS), -1)
                                        for key in ("setup", "hold")}
        except OSError as error:
            raise LibertyError(f"cannot read {path}: {error.strerror}")
        except json.JSONDecodeError as error:
            raise LibertyError(f"{path} is not JSON: {error}")
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise LibertyError(f"{path} lacks {error!r}")
    return windows, pulse


def constraint_text(name, template, values, indent):
    """A constraint table; a row of values has one index, a table two."""
    pad = " " * indent
    rows = np.atleast_2d(values)
    indices = [f'{pad}  index_1 ("{", ".join(f"{slew * 1e9:.6g}" for slew in SLEW_POINTS)}");']
    if np.ndim(values) == 2:
        indices.append(f'{pad}  index_2 ("{", ".join(f"{slew * 1e9:.6g}" for slew in SLEW_POINTS)}");')
    body = ", \\\n".join(f'{pad}    "' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in rows)
    return [f"{pad}{name} ({template}) {{", *indices, f"{pad}  values ( \\", body + " \\", f"{pad}  );", f"{pad}}}"]


def latch_input(cell, pin, constraints):
    """Setup and hold of a data pin against the falling enable, and from the enable's complement against its rise;
    the least pulse of the enable. The complement of a pair takes its true pin's tables with the edges exchanged."""
    windows, pulse = constraints
    enable = cell.latch.enable
    true = pin.removesuffix("_N") if pin.endswith("_N") and pin.removesuffix("_N") in cell.pairs else pin
    complement = true != pin
    lines = []
    if true in cell.latch.data:
        related = [(enable, "falling")] + ([(enable + "_N", "rising")] if enable in cell.pairs else [])
        for clock, edge in related:
            for kind in ("setup", "hold"):
                rise, fall = windows[(true, "rise")][kind], windows[(true, "fall")][kind]
                if complement:
                    rise, fall = fall, rise
                lines += ["      timing () {", f'        related_pin : "{clock}";', f"        timing_type : {kind}_{edge};",
                          *constraint_text("rise_constraint", "constraint_3x3", rise, 8),
                          *constraint_text("fall_constraint", "constraint_3x3", fall, 8), "      }"]
    elif true == enable:
        lines += ["      clock : true;", "      timing () {", f'        related_pin : "{pin}";',
                  "        timing_type : min_pulse_width;",
                  *constraint_text("fall_constraint" if complement else "rise_constraint", "pulse_3", pulse, 8), "      }"]
    return lines


def worst(points, value):
    """A slew by load table of the largest value over the side states at each point."""
    table = np.array([max(value(entry) for entry in point["states"]) for point in points]).reshape(len(SLEWS), -1)
    if not np.all(np.isfinite(table)):
        raise LibertyError("a table holds a value that is not finite")
    return table


def rising_with_load(table, name, slews=False):
    """Delays must grow with the load along every row, and so must slews wherever they exceed the input slew.

    An output that is quicker than its input follows the input ramp through the gate's transfer curve, and a
    heavier load moves its crossing to where the input has gone further, so such a slew may fall with the load.
    """
    falling = np.diff(table, axis=1) <= 0
    if slews:
        over_input = np.maximum(table[:, :-1], table[:, 1:]) >= np.array(SLEWS)[:, None]
        falling &= over_input
    if np.any(falling):
        raise LibertyError(f"{name} does not rise with the load")
    return table


def table_text(name, template, table, scale, indent, load_axis=LOADS):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "' + ", ".join(f"{value * scale:.6g}" for value in row) + '"' for row in table)
    return [
        f"{pad}{name} ({template}) {{",
        f'{pad}  index_1 ("{", ".join(f"{slew * 1e9:.6g}" for slew in SLEWS)}");',
        f'{pad}  index_2 ("{", ".join(f"{load * 1e12:.6g}" for load in load_axis)}");',
        f"{pad}  values ( \\",
        rows + " \\",
        f"{pad}  );",
        f"{pad}}}",
    ]


def leakage(cell, results):
    """Standing power of every input state, the largest of all runs that held it."""
    found = {}
    for points in results.values():
        for point in points:
            for entry in point["states"]:
                for state, watts in entry["standing"].items():
                    found[state] = max(found.get(state, watts), watts)
    states = [dict(zip(cell.logic_inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.logic_inputs))]
    missing = [state_key(state) for state in states if state_key(state) not in found]
    if missing:
        raise LibertyError(f"{cell.name}: no run held the input states {', '.join(missing)}")
    return [(state, found[state_key(state)]) for state in states]


def capacitance(cell, results, pin):
    """Charge over swing at the quickest slew and lightest load, averaged over both edges, in the worst side state."""
    values = []
    for arc in cell.arcs:
        if pin in edge_pins(arc):
            edges = [max(entry["capacitance"][pin] for entry in results[(arc.key, edge)][0]["states"]) for edge in EDGES]
            values.append(np.mean(edges))
    if not values:
        raise LibertyError(f"{cell.name}: no arc starts at {pin}, so it has no capacitance")
    return max(values)


def sense(arc, pin):
    found = {arc.sense(state, pin) for state in arc.side_states()}
    if len(found) != 1:
        raise LibertyError(f"{arc.cell.name}: the arc from {arc.pin} when {arc.when} is not unate to {pin} in its side states")
    return found.pop()


def released_pin_capacitance(cell, pin, results):
    """The capacitance of a three-state output with its driver off, the largest over the runs that released it."""
    found = [entry["released_capacitance"][pin] for points in results.values() for point in points
             for entry in point["states"] if pin in entry.get("released_capacitance", {})]
    if not found:
        raise LibertyError(f"{cell.name}: no run released {pin}, so it has no capacitance")
    return number(max(found), f"{cell.name}: capacitance of {pin}")


def released_timing(cell, pin, results):
    """The enable and disable groups of a three-state output, and the power of the pin that releases it.

    Each group gathers the arcs of one pin in every side state: the enable tables rise where the output is driven
    high and fall where it is driven low, and the disable tables time a low output (rise) and a high one (fall).
    """
    load_axis = loads(cell)
    by_pin = {}
    for arc in cell.arcs:
        if pin in arc.moving() and not any(arc.sense(state, pin) for state in arc.side_states()):
            by_pin.setdefault(arc.pin, []).append(arc)
    lines, power = [], []
    for related, arcs in by_pin.items():
        found = {}
        for arc in arcs:
            for edge in EDGES:
                way = {state_key(state): arc.enabling(state, pin) * (1 if edge == "rise" else -1)
                       for state in arc.side_states()}
                kind = "enable" if set(way.values()) == {1} else "disable"
                high = {arc.value(state, pin) for state in arc.side_states()} == {1}
                found[(kind, high)] = (arc, edge)
        if set(found) != {(kind, high) for kind in ("enable", "disable") for high in (True, False)}:
            raise LibertyError(f"{cell.name}: the arcs from {related} do not enable and disable {pin} at both levels")
        edges = {kind: {found[(kind, True)][1], found[(kind, False)][1]} for kind in ("enable", "disable")}
        if any(len(value) != 1 for value in edges.values()):
            raise LibertyError(f"{cell.name}: {related} enables or disables {pin} on both of its edges")
        table = lambda kind, high, key: worst(results[(found[(kind, high)][0].key, found[(kind, high)][1])],
                                              lambda entry: entry["outputs"][pin][key])
        enable_sense = "positive_unate" if edges["enable"] == {"rise"} else "negative_unate"
        disable_sense = "negative_unate" if edges["enable"] == {"rise"} else "positive_unate"
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {enable_sense};",
                  "        timing_type : three_state_enable;",
                  *table_text("cell_rise", "delay_5x5", rising_with_load(table("enable", True, "delay"),
                              f"{cell.name} {pin} enable delay from {related}"), 1e9, 8, load_axis),
                  *table_text("rise_transition", "delay_5x5", table("enable", True, "slew"), 1e9, 8, load_axis),
                  *table_text("cell_fall", "delay_5x5", rising_with_load(table("enable", False, "delay"),
                              f"{cell.name} {pin} enable delay from {related}"), 1e9, 8, load_axis),
                  *table_text("fall_transition", "delay_5x5", table("enable", False, "slew"), 1e9, 8, load_axis),
                  "      }"]
        # The driver letting go does not depend on the load; its transition is the fall of its current.
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {disable_sense};",
                  "        timing_type : three_state_disable;",
                  *table_text("cell_rise", "delay_5x5", table("disable", False, "delay"), 1e9, 8, load_axis),
                  *table_text("rise_transition", "delay_5x5", table("disable", False, "slew"), 1e9, 8, load_axis),
                  *table_text("cell_fall", "delay_5x5", table("disable", True, "delay"), 1e9, 8, load_axis),
                  *table_text("fall_transition", "delay_5x5", table("disable", True, "slew"), 1e9, 8, load_axis),
                  "      }"]
        energy = {edge: np.maximum(*(worst(results[(arc.key, edge)], lambda entry: entry["energy"]) for arc in arcs))
                  if len(arcs) > 1 else worst(results[(arcs[0].key, edge)], lambda entry: entry["energy"]) for edge in EDGES}
        power += ["      internal_power () {", f'        related_pin : "{related}";',
                  *table_text("rise_power", "energy_5x5", energy["rise"], 1e12, 8, load_axis),
                  *table_text("fall_power", "energy_5x5", energy["fall"], 1e12, 8, load_axis), "      }"]
    return lines, power


def output_pin(cell, pin, results):
    if cell.latch:
        function = "IQ" if pin == cell.output else "IQN"
    else:
        function = cells.pair_form(cell.functions[pin], cell.pairs, cell.cmos_inputs)
    load_axis = loads(cell)
    lines = [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
             f"      max_capacitance : {load_axis[-1] * 1e12:.6g};"]
    if pin in cell.three_state:
        lines.append(f'      three_state : "{cells.pair_form(cell.three_state[pin], cell.pairs, cell.cmos_inputs)}";')
        lines.append(f"      capacitance : {released_pin_capacitance(cell, pin, results) * 1e12:.6g};")
    power = []
    for arc in cell.arcs:
        moving = arc.moving()
        if arc.clocked or pin not in moving or not any(arc.sense(state, pin) for state in arc.side_states()):
            continue
        follows = sense(arc, pin) > 0
        makes_rise, makes_fall = ("rise", "fall") if follows else ("fall", "rise")
        table = lambda edge, key: rising_with_load(
            worst(results[(arc.key, edge)], lambda entry: entry["outputs"][pin][key]),
            f"{cell.name} {pin} {key} from {arc.pin} {edge}{' when ' + arc.when if arc.when else ''}", key == "slew")
        timing = (table_text("cell_rise", "delay_5x5", table(makes_rise, "delay"), 1e9, 8, load_axis)
                  + table_text("rise_transition", "delay_5x5", table(makes_rise, "slew"), 1e9, 8, load_axis)
                  + table_text("cell_fall", "delay_5x5", table(makes_fall, "delay"), 1e9, 8, load_axis)
                  + table_text("fall_transition", "delay_5x5", table(makes_fall, "slew"), 1e9, 8, load_axis))
        # Share each run's energy equally among the outputs that switch in it.
        energy = [table_text(kind, "energy_5x5",
                             worst(results[(arc.key, edge)], lambda entry: entry["energy"] / len(moving)), 1e12, 8, load_axis)
                  for kind, edge in (("rise_power", makes_rise), ("fall_power", makes_fall))]

        # time both pins of a pair, the complement with the opposite sense
        when = [f'        when : "{arc.liberty_when()}";'] if arc.when else []
        related_pins = [(arc.pin, follows), (arc.pin + "_N", not follows)] if arc.paired else [(arc.pin, follows)]
        for related, positive in related_pins:
            lines += ["      timing () {", f'        related_pin : "{related}";', *when,
                      f"        timing_sense : {'positive_unate' if positive else 'negative_unate'};",
                      "        timing_type : combinational;", *timing, "      }"]
            power += ["      internal_power () {", f'        related_pin : "{related}";', *when, *energy[0], *energy[1],
                      "      }"]
    released, released_power = released_timing(cell, pin, results)
    clocked, clocked_power = clocked_timing(cell, pin, results) if cell.latch else ([], [])
    return lines + clocked + released + power + clocked_power + released_power + ["    }"]


def clocked_timing(cell, pin, results):
    """The arcs from the rising enable of a latch to one output, from both pins of the enable's pair.

    The output rises in the arcs whose stored value takes it high and falls in the others; each table is the
    slowest of those arcs at every point.
    """
    enable = cell.latch.enable
    arcs = [arc for arc in cell.arcs if arc.clocked]
    load_axis = loads(cell)
    making = {kind: [arc for arc in arcs if sense(arc, pin) == way] for kind, way in (("rise", 1), ("fall", -1))}
    if not all(making.values()):
        raise LibertyError(f"{cell.name}: the arcs from {enable} do not take {pin} both up and down")

    def table(kind, key):
        found = [worst(results[(arc.key, "rise")], lambda entry: entry["outputs"][pin][key]) for arc in making[kind]]
        return rising_with_load(np.maximum.reduce(found), f"{cell.name} {pin} {key} from the rising {enable}",
                                key == "slew")

    timing = (table_text("cell_rise", "delay_5x5", table("rise", "delay"), 1e9, 8, load_axis)
              + table_text("rise_transition", "delay_5x5", table("rise", "slew"), 1e9, 8, load_axis)
              + table_text("cell_fall", "delay_5x5", table("fall", "delay"), 1e9, 8, load_axis)
              + table_text("fall_transition", "delay_5x5", table("fall", "slew"), 1e9, 8, load_axis))
    moving = len(cell.outputs)
    energy = {kind: np.maximum.reduce([worst(results[(arc.key, "rise")], lambda entry: entry["energy"] / moving)
                                       for arc in making[kind]]) for kind in making}
    lines, power = [], []
    related = [(enable, "rising_edge"), (enable + "_N", "falling_edge")] if enable in cell.pairs else [(enable, "rising_edge")]
    for name, kind in related:
        lines += ["      timing () {", f'        related_pin : "{name}";', "        timing_sense : non_unate;",
                  f"        timing_type : {kind};", *timing, "      }"]
        power += ["      internal_power () {", f'        related_pin : "{name}";',
                  *table_text("rise_power", "energy_5x5", energy["rise"], 1e12, 8, load_axis),
                  *table_text("fall_power", "energy_5x5", energy["fall"], 1e12, 8, load_axis), "      }"]
    return lines, power


def report_glitches(cell, results):
    """Say on stderr which held outputs pulse in the runs, because Liberty has no place for it."""
    for (key, edge), points in sorted(results.items()):
        peaks = {}
        for point in points:
            for entry in point["states"]:
                for pin, peak in entry.get("glitches", {}).items():
                    peaks[pin] = max(peaks.get(pin, 0.0), peak)
        for pin, peak in sorted(peaks.items()):
            print(f"liberty: {cell.name}: {pin} pulses by up to {peak:.2f} V while held, on the {edge} of arc {key}",
                  file=sys.stderr)


def gate(cell, results, cell_area, constraints=None):
    report_glitches(cell, results)
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell_area:.6g};"]

    # leakage of each input state, with the bias slice on a supply of its own
    states = leakage(cell, results)
    lines.append(f"    cell_leakage_power : {np.mean([watts for _, watts in states]) * 1e12:.6g};")
    for state, watts in states:
        when = cells.pair_form("&".join(pin if value else f"!{pin}" for pin, value in state.items()), cell.pairs,
                               cell.cmos_inputs)
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {watts * 1e12:.6g};", "    }"]

    # pins in the symbol's order, the bias rails without timing
    for pin, direction in cell.pins():
        if pin in cell.outputs:
            lines += output_pin(cell, pin, results)
        elif pin in cell.inputs:
            lines += [f"    pin ({pin}) {{", "      direction : input;",
                      f"      capacitance : {capacitance(cell, results, pin) * 1e12:.6g};",
                      *(latch_input(cell, pin, constraints) if cell.latch else []), "    }"]
        else:
            lines += [f"    pin ({pin}) {{", f"      direction : {DIRECTIONS[direction]};", "    }"]

    # the latch in pair form: a pin X stands for X&!X_N
    if cell.latch:
        enable = cells.pair_form(cell.latch.enable, cell.pairs, cell.cmos_inputs)
        data = cells.pair_form(cell.function, cell.pairs, cell.cmos_inputs)
        lines += ["    latch (IQ, IQN) {", f'      enable : "{enable}";', f'      data_in : "{data}";', "    }"]
    return lines + ["  }"]


def measured_pins(folder, cell):
    """{pin: farads} that nibblemux/bias_pins.py measured for a cell without arcs."""
    path = Path(folder) / f"{cell.name}.pins.json"
    try:
        found = json.loads(path.read_text())["capacitance"]
        return {pin: number(farads, f"{path}: capacitance of {pin}") for pin, farads in found.items()}
    except (OSError, json.JSONDecodeError) as error:
        raise LibertyError(f"cannot read {path}: {error}")
    except (KeyError, TypeError, AttributeError) as error:
        raise LibertyError(f"{path} lacks {error}")


def plain_cell(cell, cell_area, folder):
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell_area:.6g};"]
    lines += [f"    {attribute}" for attribute in ATTRIBUTES.get(cell.kind, [])]
    signals = [pin for pin, _ in cell.pins() if pin not in RAILS]
    farads = measured_pins(folder, cell) if signals else {}
    for pin, direction in cell.pins():
        lines += [f"    pin ({pin}) {{", f"      direction : {DIRECTIONS[direction]};"]
        if pin in signals:
            if pin not in farads:
                raise LibertyError(f"{cell.name}: no capacitance was measured for {pin}")
            lines.append(f"      capacitance : {farads[pin] * 1e12:.6g};")
        lines.append("    }")
    return lines + ["  }"]


def library(corner, results_folder, lef_folder, table=None):
    table = table or cells.load()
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
        "  nom_process : 1;",
        f"  nom_temperature : {settings['temp']};",
        f"  nom_voltage : {settings['vdd']};",
        *(f"  {kind}_threshold_pct_{edge} : {THRESHOLD * 100:g};" for kind in ("input", "output") for edge in EDGES),
        *(f"  slew_{bound}_threshold_pct_{edge} : {value * 100:g};" for bound, value in (("lower", SLEW_LOW), ("upper", SLEW_HIGH))
          for edge in EDGES),
        "  slew_derate_from_library : 1;",
        f"  operating_conditions ({corner}) {{",
        "    process : 1;",
        f"    temperature : {settings['temp']};",
        f"    voltage : {settings['vdd']};",
        "  }",
        f"  default_operating_conditions : {corner};",
    ]
    header += ["  lu_table_template (constraint_3x3) {", "    variable_1 : constrained_pin_transition;",
               "    variable_2 : related_pin_transition;",
               *(f'    index_{index} ("{", ".join(f"{slew * 1e9:.6g}" for slew in SLEW_POINTS)}");' for index in (1, 2)),
               "  }", "  lu_table_template (pulse_3) {", "    variable_1 : constrained_pin_transition;",
               f'    index_1 ("{", ".join(f"{slew * 1e9:.6g}" for slew in SLEW_POINTS)}");', "  }"]
    for template, kind in (("delay_5x5", "lu_table_template"), ("energy_5x5", "power_lut_template")):
        variables = ("input_net_transition", "total_output_net_capacitance") if kind == "lu_table_template" else \
            ("input_transition_time", "total_output_net_capacitance")
        header += [f"  {kind} ({template}) {{", f"    variable_1 : {variables[0]};", f"    variable_2 : {variables[1]};",
                   f'    index_1 ("{", ".join(f"{slew * 1e9:.6g}" for slew in SLEWS)}");',
                   f'    index_2 ("{", ".join(f"{load * 1e12:.6g}" for load in LOADS)}");', "  }"]
    body = []
    try:
        for cell in table.cells:
            cell_area = area(cell.name, lef_folder)
            if cell.kind == "gate":
                folder = Path(results_folder) / corner
                constraints = load_constraints(folder, cell) if cell.latch else None
                body += gate(cell, load_results(folder, cell), cell_area, constraints)
            else:
                body += plain_cell(cell, cell_area, Path(results_folder) / corner)
    except cells.CellError as error:
        raise LibertyError(str(error))
    return "\n".join(header + body + ["}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the Liberty file of one corner")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--results", default="build/char")
    parser.add_argument("--lef", default="build/views/lef")
    parser.add_argument("--out", required=True)
    parser.add_argument("--table", default=str(cells.DEFAULT))
    args = parser.parse_args(argv)
    try:
        text = library(args.corner, args.results, args.lef, cells.load(args.table))
    except (LibertyError, cells.CellError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"liberty: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
