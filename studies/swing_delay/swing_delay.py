# Swing and delay study of the DCL gates
import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nibblemux import cells, characterise, load_iv, mirror_check, spice, verilog  # noqa: E402

CONFIG = "signoff/nibblemux.toml"
CORNERS = ("tt", "ss")
CURRENTS = ("1u", "2u", "3u")
LIBERTY_CURRENT = "2u"
STUDY_SLEW = characterise.SLEWS[0]
STUDY_LOADS = [2e-15, 4e-15, 8e-15]
CHECK_LOAD = 4e-15
AGREEMENT = 0.02
ROUNDING = 1e-5
LIBERTY = ROOT / "views" / "lib" / "nibblemux_tt_1p20V_25C.lib"
CHARACTERISATION = ROOT / "build" / "char" / "tt"
CDL = ROOT / "build" / "views" / "cdl"
EXTRACTED = ROOT / "build" / "extracted"
LOAD_DEVICES = ("mload_p", "mload_n", "mdiode_p", "mdiode_n")
LOAD_CELL = "dcl_buf"
CORES = 2
TIME_LIMIT = 1800
RUN_LIMIT = 600
IREF_SOURCE = re.compile(r"^(i\S*\s+iref_fixture\s+0\s+)(\S+)[ \t]*$", re.M | re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


# bench runs

def read_points(text, benches):
    """Figures of each run that signoff sim prints, by (bench, corner, I0), each a value or a (least, greatest) range."""
    points = {}
    for line in text.splitlines():
        words = line.split(" ", 1)
        if words[0] not in benches:
            continue
        match = re.fullmatch(r"(\S+) (\w+) ([^:]*): (.*)", line.strip())
        if not match:
            raise StudyError(f"cannot read {line.strip()!r}")
        bench, corner, setting, figures = match.groups()
        settings = dict(field.split("=", 1) for field in setting.split() if "=" in field)
        if "iref" not in settings or set(settings) - {"iref", "vlow"} or float(settings.get("vlow", 0)) != 0:
            raise StudyError(f"unexpected settings in {line.strip()!r}")
        values = {}
        for field in figures.split(", "):
            found = re.fullmatch(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?", field)
            if not found:
                raise StudyError(f"cannot read {field!r} in {line.strip()!r}")
            try:
                first = float(found.group(2))
                values[found.group(1)] = (first, float(found.group(3))) if found.group(3) else first
            except ValueError:
                raise StudyError(f"cannot read {field!r} in {line.strip()!r}")
        key = (bench, corner, settings["iref"])
        if key in points:
            raise StudyError(f"two runs of {bench} at {corner} and iref={settings['iref']}")
        points[key] = values
    return points


def run_benches(benches, work, schematic):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS), "--samples", "0",
               "--at", "iref=" + ",".join(CURRENTS), "--at", "vlow=0", "-j", str(CORES), "--out", str(work)]
    if schematic:
        command.append("--schematic")
    print("running", " ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=spice.environment(),
                                timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise StudyError("signoff sim ran out of time")
    if "gave no value" in result.stdout or "Traceback" in result.stderr:
        raise StudyError(f"signoff sim failed:\n{result.stdout}{result.stderr}")
    points = read_points(result.stdout, benches)
    missing = [f"{bench} {corner} iref={current}" for bench in benches for corner in CORNERS for current in CURRENTS
               if (bench, corner, current) not in points]
    if missing:
        raise StudyError(f"signoff sim gave no figures for {', '.join(missing)}:\n{result.stdout}{result.stderr}")
    return points


def figure(values, name, single=True):
    if name not in values:
        raise StudyError(f"no {name} among {', '.join(values)}")
    value = values[name]
    if isinstance(value, tuple):
        if single:
            raise StudyError(f"{name} varies from {value[0]} to {value[1]} within one run")
        return min(value)
    return value


def current_amperes(text):
    return load_iv.spice_number(text)


# load

def same_loads(cell, folder=CDL):
    """Refuse a gate whose loads are not those of the cell that the load_iv bench measures."""
    try:
        reference = mirror_check.read_cdl(Path(folder) / f"{LOAD_CELL}.cdl", LOAD_CELL)
        devices = mirror_check.read_cdl(Path(folder) / f"{cell}.cdl", cell)
    except mirror_check.CheckError as error:
        raise StudyError(str(error))
    for device in LOAD_DEVICES:
        if device not in devices or device not in reference:
            raise StudyError(f"{cell} or {LOAD_CELL} has no device {device}")
        if devices[device] != reference[device]:
            raise StudyError(f"{cell} {device} is {devices[device]}, not the {reference[device]} of {LOAD_CELL}, "
                             "so the load_iv curve does not describe its load")


def operating_resistance(voltage, current, level):
    """Small-signal resistance dV/dI of the load where it carries the given current."""
    above = np.flatnonzero((current[:-1] < level) & (current[1:] >= level))
    if above.size == 0:
        raise StudyError(f"the load curve never reaches {level * 1e6:.3g} uA")
    at = above[-1]
    point = voltage[at] + (level - current[at]) * (voltage[at + 1] - voltage[at]) / (current[at + 1] - current[at])
    slopes = np.gradient(current, voltage)
    conductance = np.interp(point, voltage, slopes)
    if conductance <= 0:
        raise StudyError(f"the load curve does not rise at {point:.3g} V")
    return float(point), float(1 / conductance)


def load_curve(work, corner, current):
    found = list(Path(work).glob(f"spec/load_iv/{corner}_iref_{current}_vlow_0*/load_iv.txt"))
    if len(found) != 1:
        raise StudyError(f"expected one load curve at {corner} and iref={current}, found {len(found)}")
    return load_iv.read_curve(found[0])


# Liberty

def read_liberty(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}")


def liberty_table(text, cell, pin, related, when, table):
    """A delay table of one arc as (slews, loads, values) in seconds and farads."""
    try:
        found = [body for name, body in verilog.groups(text, "cell") if name == cell]
        if len(found) != 1:
            raise StudyError(f"the Liberty has no single cell {cell}")
        pins = [body for name, body in verilog.groups(found[0], "pin") if name == pin]
        if len(pins) != 1:
            raise StudyError(f"the Liberty has no single pin {pin} in {cell}")
        timings = [body for _, body in verilog.groups(pins[0], "timing")
                   if verilog.attribute(body, "related_pin") == related and (verilog.attribute(body, "when") or "") == when]
        if len(timings) != 1:
            raise StudyError(f"the Liberty has no single arc {related} to {pin} of {cell}" + (f" when {when}" if when else ""))
        tables = [body for _, body in verilog.groups(timings[0], table)]
        if len(tables) != 1:
            raise StudyError(f"the arc {related} to {pin} of {cell} has no single {table} table")
    except verilog.VerilogError as error:
        raise StudyError(f"the Liberty is garbled: {error}")
    body = tables[0]
    try:
        slews = [float(value) * 1e-9 for value in re.search(r'index_1\s*\(\s*"([^"]*)"', body).group(1).split(",")]
        loads = [float(value) * 1e-12 for value in re.search(r'index_2\s*\(\s*"([^"]*)"', body).group(1).split(",")]
        rows = re.findall(r'"([^"]*)"', body.split("values", 1)[1])
        values = np.array([[float(value) * 1e-9 for value in row.split(",")] for row in rows])
    except (AttributeError, IndexError, ValueError):
        raise StudyError(f"cannot read the {table} table of {related} to {pin} of {cell}")
    if values.shape != (len(slews), len(loads)):
        raise StudyError(f"the {table} table of {cell} is {values.shape}, not {len(slews)} by {len(loads)}")
    return slews, loads, values


def table_entry(table, slew, load):
    slews, loads, values = table
    rows = [index for index, value in enumerate(slews) if abs(value - slew) <= 1e-3 * slew]
    columns = [index for index, value in enumerate(loads) if abs(value - load) <= 1e-3 * load]
    if len(rows) != 1 or len(columns) != 1:
        raise StudyError(f"the table has no point at {slew * 1e9:g} ns and {load * 1e15:g} fF")
    return float(values[rows[0], columns[0]])


def read_char(path):
    """The characterised points of one input edge, by (slew, load), each with the slowest crossing of its side states."""
    try:
        return {(point["slew"], point["load"]): {"crossing": max(state["crossing"] for state in point["states"])}
                for point in json.loads(Path(path).read_text())["points"]}
    except (OSError, KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}; run make lib")


def crossing(points, load):
    """Crossing delay of the output pair at the study slew and one load."""
    found = [point for (slew, point_load), point in points.items()
             if abs(slew - STUDY_SLEW) <= 1e-3 * STUDY_SLEW and abs(point_load - load) <= 1e-3 * load]
    if len(found) != 1 or not isinstance(found[0].get("crossing"), (int, float)):
        raise StudyError(f"the characterisation has no crossing at {STUDY_SLEW * 1e9:g} ns and {load * 1e15:g} fF")
    return float(found[0]["crossing"])


def slope(delays, key):
    first, last = delays[0], delays[-1]
    return (last[key] - first[key]) / (last["load"] - first["load"])


# characteriser runs at other currents

def fixture_at(text, current):
    """The fixture lines with the sink on IREF set to another current."""
    found = IREF_SOURCE.findall(text)
    if len(found) != 1:
        raise StudyError(f"the fixture has {len(found)} current sources from iref_fixture to ground, not one")
    for value in (found[0][1], current):
        try:
            current_amperes(value)
        except load_iv.LoadError:
            raise StudyError(f"{value!r} is not a current")
    if current_amperes(found[0][1]) != current_amperes(LIBERTY_CURRENT):
        raise StudyError(f"the fixture sinks {found[0][1]} from IREF, not the {LIBERTY_CURRENT} of the Liberty tables")
    return IREF_SOURCE.sub(lambda match: match.group(1) + current, text)


def run_edge(arc, rising, current, folder, netlists=EXTRACTED):
    """Run the characteriser's deck of one input edge at tt with another IREF, then measure it."""
    try:
        text = fixture_at(characterise.fixture(arc.cell.name), current)
        return characterise.run(arc, "tt", rising, folder, fixture_text=text, extracted=netlists, timeout=RUN_LIMIT)
    except characterise.CharacteriseError as error:
        raise StudyError(str(error))


def run_edges(jobs, work):
    """Both input edges of each (arc, current), two runs at a time, as {(cell, current, edge): points}."""
    def one(job):
        arc, current, edge = job
        name = f"{arc.cell.name}.{arc.key}_{edge}_iref_{current}"
        print(f"running the characteriser's deck of {arc.cell.name}.{arc.key} {edge} at tt with IREF {current}", flush=True)
        return run_edge(arc, edge == "rise", current, Path(work) / "char" / name)

    edges = [(arc, current, edge) for arc, current in jobs for edge in ("rise", "fall")]
    with ThreadPoolExecutor(CORES) as pool:
        found = list(pool.map(one, edges))
    return {(arc.cell.name, current, edge): points for (arc, current, edge), points in zip(edges, found)}


def slowest(points, load, value):
    """The largest value over the side states at the study slew and one load of a run."""
    try:
        found = [point for point in points if abs(point["slew"] - STUDY_SLEW) <= 1e-3 * STUDY_SLEW
                 and abs(point["load"] - load) <= 1e-3 * load]
        if len(found) != 1 or not found[0]["states"]:
            raise StudyError(f"the run has no single point with side states at {STUDY_SLEW * 1e9:g} ns and "
                             f"{load * 1e15:g} fF")
        values = [value(state) for state in found[0]["states"]]
    except (KeyError, TypeError) as error:
        raise StudyError(f"the run lacks {error} at {load * 1e15:g} fF")
    if not all(isinstance(number, (int, float)) and np.isfinite(number) for number in values):
        raise StudyError(f"the run holds a value that is not a number at {load * 1e15:g} fF")
    return float(max(values))


def output_edges(arc):
    """The input edge that makes the true output rise, and the one that makes it fall."""
    senses = {arc.sense(state) for state in arc.side_states()}
    if len(senses) != 1:
        raise StudyError(f"the arc from {arc.pin} of {arc.cell.name} is not unate in its side states")
    return ("rise", "fall") if senses.pop() > 0 else ("fall", "rise")


def run_delays(arc, runs, current):
    """OUT rise, OUT fall and the crossing of the pair, each in its slowest side state, at each study load."""
    cell, output = arc.cell.name, arc.cell.output
    makes_rise, makes_fall = output_edges(arc)
    missing = [edge for edge in ("rise", "fall") if (cell, current, edge) not in runs]
    if missing:
        raise StudyError(f"no run of {cell} {arc.pin} {' and '.join(missing)} at IREF {current}")
    delay = lambda state: state["outputs"][output]["delay"]
    return [{"load": load, "rise": slowest(runs[(cell, current, makes_rise)], load, delay),
             "fall": slowest(runs[(cell, current, makes_fall)], load, delay),
             "crossing": slowest(runs[(cell, current, "rise")], load, lambda state: state["crossing"])}
            for load in STUDY_LOADS]


def agreement(own, liberty):
    """Relative difference of the study's own delay from the Liberty entry, which must be within AGREEMENT."""
    difference = (own - liberty) / liberty
    if abs(difference) > AGREEMENT:
        raise StudyError(f"the study's own run gives {own * 1e9:.4f} ns against {liberty * 1e9:.4f} ns in the Liberty, "
                         f"{difference * 100:+.2f}% apart, beyond {AGREEMENT * 100:g}%")
    return difference


def spread(values):
    return min(values), max(values)


def listed(items):
    items = list(items)
    return " and ".join([", ".join(items[:-1]), items[-1]] if len(items) > 1 else items)


# study

def study(work, gates=None, delay_gates=None, schematic=False, liberty=LIBERTY, characterisation=CHARACTERISATION):
    work = Path(work)
    library = cells.load()
    gates = library.dcl_gates() if gates is None else gates
    delay_gates = gates if delay_gates is None else delay_gates
    for cell in gates:
        if cell not in library.dcl_gates():
            raise StudyError(f"{cell} is not a DCL gate")
        same_loads(cell)
    if set(delay_gates) - set(gates):
        raise StudyError(f"delays asked for {', '.join(sorted(set(delay_gates) - set(gates)))} without its swing")

    # check every delay table and netlist before the benches run
    text = read_liberty(liberty) if delay_gates else ""
    tables = {}
    for cell in delay_gates:
        arc = library[cell].arcs[0]
        for table in ("cell_rise", "cell_fall"):
            tables[(cell, table)] = liberty_table(text, cell, library[cell].output, arc.pin, arc.liberty_when(), table)
        if characterisation is not None:
            tables[(cell, "crossing")] = read_char(Path(characterisation) / f"{cell}.{arc.key}_rise.json")
        output_edges(arc)
    for name in ("dcl_bias", *delay_gates):
        if not (EXTRACTED / f"{name}.spice").is_file():
            raise StudyError(f"{EXTRACTED / name}.spice is missing; run make lib")

    # swing, tail current and load curve at each corner and I0
    points = run_benches(["load_iv", *(f"{cell}_dc" for cell in gates)], work, schematic)
    rows = []
    for cell in gates:
        for corner in CORNERS:
            for current in CURRENTS:
                values = points[(f"{cell}_dc", corner, current)]
                reference = current_amperes(current)
                voltage, load = load_curve(work, corner, current)
                point, resistance = operating_resistance(voltage, load, reference)
                rows.append({"cell": cell, "corner": corner, "current": reference,
                             "itail": figure(values, "itail_ua", single=False) * 1e-6,
                             "swing": figure(values, "swing_v"), "point": point, "resistance": resistance,
                             "curve": (voltage, load)})

    # run the characteriser's deck at each I0, 2 uA included for the check against the Liberty
    arcs = {cell: library[cell].arcs[0] for cell in delay_gates}
    runs = run_edges([(arcs[cell], current) for cell in delay_gates for current in CURRENTS], work)

    # compare delays at tt with C_L dV / I0, at 2 uA from the Liberty and make lib
    delays, checks = {}, {}
    for cell in delay_gates:
        delays[cell] = {}
        for current in CURRENTS:
            row = next(row for row in rows if row["cell"] == cell and row["corner"] == "tt"
                       and row["current"] == current_amperes(current))
            if current == LIBERTY_CURRENT:
                found = [{"load": load, "rise": table_entry(tables[(cell, "cell_rise")], STUDY_SLEW, load),
                          "fall": table_entry(tables[(cell, "cell_fall")], STUDY_SLEW, load)} for load in STUDY_LOADS]
                if characterisation is not None:
                    for delay in found:
                        delay["crossing"] = crossing(tables[(cell, "crossing")], delay["load"])
            else:
                found = run_delays(arcs[cell], runs, current)
                if characterisation is None:
                    for delay in found:
                        del delay["crossing"]
            for delay in found:
                delay["formula"] = delay["load"] * row["swing"] / row["current"]
            delays[cell][current] = found

        # check one Liberty point with the study's own run
        own = next(delay for delay in run_delays(arcs[cell], runs, LIBERTY_CURRENT) if delay["load"] == CHECK_LOAD)
        checks[cell] = {}
        for key, table in (("rise", "cell_rise"), ("fall", "cell_fall")):
            entry = table_entry(tables[(cell, table)], STUDY_SLEW, CHECK_LOAD)
            checks[cell][key] = {"own": own[key], "liberty": entry, "difference": agreement(own[key], entry)}
    return rows, delays, checks


def closing(delays):
    """Figures of the closing paragraph: the OUT delays and C_L dV / I0 at the lightest load for each I0, as
    (least, greatest), and the least and greatest ratio of an OUT delay slope to dV / I0."""
    lightest, ratios = {}, []
    for by_current in delays.values():
        for current, table in by_current.items():
            first = table[0]
            delays_here, formulas = lightest.setdefault(current, ([], []))
            delays_here += [first["rise"], first["fall"]]
            formulas.append(first["formula"])
            ratios += [slope(table, key) / slope(table, "formula") for key in ("rise", "fall")]
    lightest = {current: (spread(found), spread(formulas)) for current, (found, formulas) in lightest.items()}
    return lightest, spread(ratios)


def report(rows, delays, checks, command, schematic, liberty, left_out, work="build/studies/swing_delay"):
    netlist = "schematic netlists" if schematic else "extracted netlists"
    gates = list(dict.fromkeys(row["cell"] for row in rows))
    crossed = any("crossing" in row for by_current in delays.values() for table in by_current.values() for row in table)
    library = cells.load()
    arcs = [f"{cell} {arc.pin}" + (f" when {arc.when}" if arc.when else "")
            for cell, arc in ((cell, library[cell].arcs[0]) for cell in delays)]
    currents = [current for current in CURRENTS if current != LIBERTY_CURRENT]
    named = lambda values: " and ".join(f"{current_amperes(value) * 1e6:g}" for value in values) + " uA"
    lines = [
        "<!-- Generated by studies/swing_delay/swing_delay.py; do not edit. -->",
        "# Swing and delay of the DCL gates against the seminar's formulas",
        "",
        "The seminar gives the swing of a DCL gate as I0 times the load resistance (equation 1) and its delay as "
        "t_pd = C_L dV / I0 (equation 2). The DCL load is not a resistor, so this study takes the small-signal "
        "resistance of the load where the conducting branch carries I0, and compares both formulas with simulation of "
        f"the {netlist} of {' and '.join(gates)} with dcl_bias at I0 = 1, 2 and 3 uA and VLOW = 0.",
        "",
        "## Runs",
        "",
        f"This page was written by `{command}`, with {spice.version()} and the kit's cornerMOSlv.lib at tt "
        "(1.2 V, 25 C) and ss (1.08 V, 125 C).",
        "",
        "| Figure | Run |",
        "| --- | --- |",
        "| swing, tail current, load curve | `signoff sim signoff/nibblemux.toml load_iv "
        + " ".join(f"{cell}_dc" for cell in gates) + " --corner tt,ss --samples 0 --at iref=1u,2u,3u --at vlow=0"
        + (" --schematic" if schematic else "") + "` |",
    ]
    if delays:
        lines.append(f"| delays at {named([LIBERTY_CURRENT])} | the cell_rise and cell_fall tables of the true output in "
                     f"`{liberty}`, at an input slew of {STUDY_SLEW * 1e9:g} ns |")
    if crossed:
        lines.append(f"| crossing of the pair at {named([LIBERTY_CURRENT])} | the characterisation of `make lib` at tt, "
                     "input rising, the same input slew |")
    if delays:
        lines.append(f"| delays{' and crossing' if crossed else ''} at {named(currents)}, and the check of the Liberty "
                     f"at {named([LIBERTY_CURRENT])} | the deck of `nibblemux/characterise.py` for {listed(arcs)}, both "
                     f"input edges at tt and the same input slew, with the fixture's sink on IREF set to "
                     f"{listed(CURRENTS)}, run by this study in `{work}/char` |")
    lines += [
        "",
        "The load curve is that of the load_iv bench, which measures a load of dcl_buf. The study checks that every "
        "gate has the same load devices in its exported netlist.",
        "",
        "## Swing",
        "",
        "| Cell | Corner | I0 | Tail current | Measured swing | Load point | Small-signal resistance | I0 r "
        "| Swing / (I0 r) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        product = row["current"] * row["resistance"]
        lines.append(f"| {row['cell']} | {row['corner']} | {row['current'] * 1e6:g} uA | {row['itail'] * 1e6:.3f} uA | "
                     f"{row['swing']:.3f} V | {row['point']:.3f} V | {row['resistance'] / 1e3:.1f} kohm | "
                     f"{product:.3f} V | {row['swing'] / product:.2f} |")
    lines += [
        "",
        "Equation 1 treats the load as a resistor. The DCL load is flat near I0/2 and then turns on its diode, so its "
        "small-signal resistance at the high level is below the mean resistance (swing / I0), and I0 r falls short of "
        "the measured swing by the ratio in the last column. The swing is set by the gate-source voltage of the diode "
        "at the current that the load source leaves it, which grows more slowly than I0.",
        "",
        "## Delay",
        "",
    ]
    if delays and schematic:
        lines += ["Note that the characterised delays come from the extracted netlists, while dV in this run comes from "
                  "the schematics.", ""]
    keys = [("rise", "OUT rise"), ("fall", "OUT fall")] + ([("crossing", "Crossing of the pair")] if crossed else [])
    for cell, by_current in delays.items():
        lines += [
            f"### {cell}",
            "",
            f"At tt, with dV the measured swing above at the same I0. The {named([LIBERTY_CURRENT])} rows are those of "
            f"the Liberty and of `make lib`, and the {named(currents)} rows come from the study's own runs.",
            "",
            "| I0 | Load | C_L dV / I0 | " + " | ".join(name for _, name in keys) + " |",
            "| --- | --- | --- |" + " --- |" * len(keys),
            *(f"| {current_amperes(current) * 1e6:g} uA | {row['load'] * 1e15:g} fF | {row['formula'] * 1e9:.3f} ns | "
              + " | ".join(f"{row[key] * 1e9:.3f} ns" for key, _ in keys) + " |"
              for current, table in by_current.items() for row in table),
            "",
            f"The increase per fF of load, from {STUDY_LOADS[0] * 1e15:g} to {STUDY_LOADS[-1] * 1e15:g} fF, is as "
            "follows.",
            "",
            "| I0 | dV / I0 | " + " | ".join(name for _, name in keys) + " |",
            "| --- | --- |" + " --- |" * len(keys),
            *(f"| {current_amperes(current) * 1e6:g} uA | {slope(table, 'formula') * 1e-3:.0f} ps | "
              + " | ".join(f"{slope(table, key) * 1e-3:.0f} ps" for key, _ in keys) + " |"
              for current, table in by_current.items()),
            "",
        ]
    if checks:
        rounded = all(abs(found["difference"]) < ROUNDING for by_edge in checks.values() for found in by_edge.values())
        lines += [
            "### Check against the Liberty",
            "",
            f"The study's own run at {named([LIBERTY_CURRENT])} repeats the simulation behind the Liberty at "
            f"{STUDY_SLEW * 1e9:g} ns and {CHECK_LOAD * 1e15:g} fF. The study fails when the two differ by more than "
            f"{AGREEMENT * 100:g}%. "
            + ("They agree to the rounding of the Liberty, because both simulate the same deck on the same extracted "
               "netlists." if rounded else
               "Both simulate the same deck, so a difference means that the committed Liberty was not made from the "
               "present extracted netlists."),
            "",
            "| Cell | Delay | Study's run | Liberty | Difference |",
            "| --- | --- | --- | --- | --- |",
            *(f"| {cell} | {name} | {found[key]['own'] * 1e9:.4f} ns | {found[key]['liberty'] * 1e9:.4f} ns | "
              f"{found[key]['difference'] * 100:+.3f}% |"
              for cell, found in checks.items() for key, name in keys if key in found),
            "",
        ]
    if delays:
        lightest, (least, greatest) = closing(delays)
        at_lightest = [f"{found[0] * 1e9:.2f} to {found[1] * 1e9:.2f} ns at {current_amperes(current) * 1e6:g} uA"
                       for current, (found, _) in lightest.items()]
        formulas = [f"{formula[1] * 1e9:.2f}" for _, formula in lightest.values()]
        lines += [
            "Equation 2 leaves out the gate's own capacitance, which gives the delay that remains at the lightest load. "
            f"At {STUDY_LOADS[0] * 1e15:g} fF the OUT delays are {listed(at_lightest)}, "
            f"where C_L dV / I0 is at most {listed(formulas)} ns in the same order. "
            f"The slope of the OUT delays is {least * 100:.0f} to {greatest * 100:.0f}% of dV / I0. An output rises on "
            "the part of I0 that its load source does not take, and falls through its load source alone, so neither "
            "edge sees the whole of I0 over the whole swing.",
            "",
        ]
    for cell, reason in left_out.items():
        lines += [f"The delays of {cell} were left out of this run with --delays" + (f", because {reason}." if reason else "."), ""]
    if delays and not crossed:
        lines += ["The crossing of the pair was left out of this run with --without-crossing.", ""]
    return "\n".join(lines)


def missing_delays(gates, delay_gates, liberty):
    """Each gate left out of the delays, with the reason that it could not have been compared, if any."""
    reasons = {}
    library = cells.load()
    for cell in gates:
        if cell in delay_gates:
            continue
        arc = library[cell].arcs[0]
        try:
            liberty_table(read_liberty(liberty), cell, library[cell].output, arc.pin, arc.liberty_when(), "cell_rise")
            reasons[cell] = None
        except StudyError as error:
            reasons[cell] = str(error)
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the swing and delay of the DCL gates with the seminar's formulas")
    parser.add_argument("--cells", help="gates to study, with commas between them (default: every gate of the cell table)")
    parser.add_argument("--delays", help="gates whose delays to compare (default: every gate studied)")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics instead of the extracted netlists")
    parser.add_argument("--liberty", default=str(LIBERTY.relative_to(ROOT)))
    parser.add_argument("--without-crossing", action="store_true", help="leave out the crossing of the pair, which needs make lib")
    parser.add_argument("--work", default=str(ROOT / "build" / "studies" / "swing_delay"))
    parser.add_argument("--out", default=str(ROOT / "studies" / "swing_delay" / "README.md"))
    args = parser.parse_args(argv)
    gates = args.cells.split(",") if args.cells else None
    delay_gates = [cell for cell in args.delays.split(",") if cell] if args.delays is not None else None
    try:
        rows, delays, checks = study(args.work, gates, delay_gates, args.schematic, ROOT / args.liberty,
                                     None if args.without_crossing else CHARACTERISATION)
        left_out = missing_delays([row["cell"] for row in rows], list(delays), ROOT / args.liberty)
    except (StudyError, load_iv.LoadError, cells.CellError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    command = "python3 studies/swing_delay/swing_delay.py " + " ".join(argv if argv is not None else sys.argv[1:])
    work = Path(args.work).resolve()
    work = work.relative_to(ROOT) if work.is_relative_to(ROOT) else work
    Path(args.out).write_text(report(rows, delays, checks, command.strip(), args.schematic, args.liberty, left_out, work))
    print(f"study: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
