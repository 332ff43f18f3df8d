# Benches over the process corners and temperatures
import argparse
import csv
import datetime
import io
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nibblemux import cells, load_iv, report, spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
CONFIGS = (ROOT / "signoff" / "nibblemux.limits.toml", ROOT / "signoff" / "nibblemux.toml")

# The kit's Liberty puts the slow corner at 1.08 V and the fast one at 1.32 V; the mixed corners run at 1.2 V.
SUPPLY = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.2, "fs": 1.2}
TEMPERATURES = (-40, 25, 125)
KIT_LIBERTY = {"tt_1p20V_25C": "typ_1p20V_25C", "ss_1p08V_125C": "slow_1p08V_125C", "ff_1p32V_m40C": "fast_1p32V_m40C"}
KIT_CELLS = ("sg13g2_mux2_1", "sg13g2_ebufn_2")

# I0 and VLOW points of each bench kind, in the order the jobs run
WINDOW_CURRENTS = ("1u", "2u", "3u")
WINDOW_VLOW = ("0", "0.1", "0.2")
WINDOW = (0.30, 0.60)
LOAD_CURRENTS = ("1u", "2u", "3u")
LOAD_VLOW = ("0", "0.2")
MARGIN_CURRENTS = ("1u", "3u")
SWEEPS = {"dc": (WINDOW_CURRENTS, WINDOW_VLOW), "load_iv": (LOAD_CURRENTS, LOAD_VLOW), "margin": (MARGIN_CURRENTS, ("",)),
          "standby": (("",), ("",))}
CURVE_CORNERS = ("tt_1p20V_25C", "ss_1p08V_125C")
CURVE_STEP = 4
COLUMNS = ("cell", "bench", "corner", "process", "vdd", "temp", "iref", "vlow", "figure", "value", "source")
FIGURES = {
    "dc": ("swing_v", "swing_out", "swing_out_n", "high_v", "low_v", "itail_ua", "itail_err_pct"),
    "load_iv": ("plateau_mv", "level_err_pct"),
    "standby": ("idd_pa", "idd_settled_pa"),
    "bias_standby": ("idd_pa", "idd_settled_pa", "idd_biased_ua"),
    "margin": ("x_high", "x_low", "x_switch", "margin_mv"),
}


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: int

    @property
    def name(self):
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.process}_{self.vdd:.2f}".replace(".", "p") + f"V_{temp}C"


@dataclass(frozen=True)
class Job:
    cell: str
    bench: str
    kind: str
    corner: Corner
    iref: str = ""
    vlow: str = ""

    @property
    def folder(self):
        params = "".join(f"_{name}{value}" for name, value in (("iref", self.iref), ("vlow", self.vlow)) if value)
        return Path(self.bench) / f"{self.corner.name}{params}"


def corners():
    return [Corner(process, SUPPLY[process], temp) for process in SUPPLY for temp in TEMPERATURES]


def cell_table(library=None):
    """The cell table, read from its file unless given."""
    return library if library is not None else cells.load()


def netlists(library=None):
    """The cells whose extracted netlists every deck includes: the bias cell and the gates."""
    library = cell_table(library)
    return library.names("bias") + library.names("gate")


def bench_cells(kind, library=None):
    """The cells with a bench of one kind, in the order of the jobs."""
    return [cell.name for cell in cell_table(library).bench_cells() if kind in cell.benches]


def standby_cells(library=None):
    return bench_cells("standby", library)


def window_cells(library=None):
    return bench_cells("dc", library)


def jobs(corner_list, library=None):
    """Every run of make corners, in a fixed order: per corner each bench kind in turn, then the kit cells."""
    library = cell_table(library)
    found = []
    for corner in corner_list:
        for kind, (currents, levels) in SWEEPS.items():
            for cell in library.bench_cells():
                if kind not in cell.benches:
                    continue
                # the bias cell's standby bench also gives its supply current while biased
                job_kind = "bias_standby" if kind == "standby" and cell.kind == "bias" else kind
                found += [Job(cell.name, cell.benches[kind], job_kind, corner, iref, vlow)
                          for iref in currents for vlow in levels]
        found.append(Job("kit", "kit_standby", "kit", corner))
    return found


def kit_deck(corner):
    """The kit's sg13g2_mux2_1 in each of its eight input states and sg13g2_ebufn_2 disabled with A low, the bus held
    at each rail, each cell on a supply of its own."""
    if not KIT_SPICE.is_file():
        raise CornerError(f"the kit's netlist is not at {KIT_SPICE}; set PDK_ROOT")
    vdd = corner.vdd
    lines = [f"kit cells in standby at {corner.name}", f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp}",
             f'.include "{KIT_SPICE}"', f"vdd_mux vdd_mux 0 {vdd}", f"vdd_ebuf vdd_ebuf 0 {vdd}", "vss vss 0 0",
             "xmux x a0 a1 s vdd_mux vss sg13g2_mux2_1", "va0 a0 0 0", "va1 a1 0 0", "vs s 0 0",
             "xebuf z a te_b vdd_ebuf vss sg13g2_ebufn_2", "va a 0 0", f"vte_b te_b 0 {vdd}", "vz z 0 0",
             ".control"]

    # step through the eight input states of the multiplexer
    for state in range(8):
        levels = [vdd if state >> bit & 1 else 0 for bit in range(3)]
        lines += [f"alter va0 dc={levels[0]}", f"alter va1 dc={levels[1]}", f"alter vs dc={levels[2]}", "op",
                  f"let mux2_state{state}_pa = -1e12 * i(vdd_mux)", f"print mux2_state{state}_pa"]

    # hold the bus of the disabled driver at each rail
    for rail, volts in (("low", 0), ("high", vdd)):
        lines += [f"alter vz dc={volts}", "op", f"let ebufn_bus_{rail}_pa = -1e12 * i(vdd_ebuf)", f"print ebufn_bus_{rail}_pa"]
    return "\n".join(lines + [".endc", ".end", ""])


def kit_figures(printed):
    """Standby of the two kit cells from one run of kit_deck: the mean over the multiplexer's states, and the mean
    of the disabled driver's two bus levels."""
    states = [f"mux2_state{state}_pa" for state in range(8)]
    buses = ("ebufn_bus_low_pa", "ebufn_bus_high_pa")
    missing = [name for name in states + list(buses) if len(printed.get(name, [])) != 1]
    if missing:
        raise CornerError(f"the kit deck printed no single {', '.join(missing)}")
    return {"sg13g2_mux2_1": sum(printed[name][0] for name in states) / len(states),
            "sg13g2_ebufn_2": sum(printed[name][0] for name in buses) / len(buses)}


def tail_figure(values, iref):
    """The printed tail current farthest from I0."""
    target = load_iv.spice_number(iref) * 1e6
    return max(values, key=lambda value: abs(value - target))


def single(printed, names, where):
    """The one value printed under each name; a name printed never, or more than once, is an error."""
    found = {}
    for name in names:
        values = printed.get(name, [])
        if len(values) != 1:
            raise CornerError(f"{where}: {name} printed {len(values)} times, once expected")
        found[name] = values[0]
    return found


def run(job, work, extracted=EXTRACTED, names=None):
    """Run one job in its own folder, with the netlists of the named cells; return its figures as
    {(cell, figure): value}."""
    folder = Path(work) / job.folder
    params = {name: value for name, value in (("iref", job.iref), ("vlow", job.vlow)) if value}
    try:
        if job.kind == "kit":
            text = kit_deck(job.corner)
        else:
            included = [Path(extracted) / f"{name}.spice" for name in (names or netlists())]
            text = spice.corner_deck(ROOT / "benches" / f"{job.bench}.sp", job.corner.process, job.corner.vdd,
                                     job.corner.temp, included, params, ROOT)
        log = spice.run_deck(folder, text)
    except spice.RunError as error:
        raise CornerError(f"{job.bench} at {job.corner.name}: {error}")
    printed = spice.printed(log)
    where = f"{job.bench} at {job.folder.name}"
    if job.kind == "kit":
        return {(cell, "idd_pa"): value for cell, value in kit_figures(printed).items()}
    if job.kind == "load_iv":
        try:
            found, _ = load_iv.figures(folder / "load_iv.txt", load_iv.spice_number(job.iref))
        except load_iv.LoadError as error:
            raise CornerError(f"{where}: {error}")
        return {(job.cell, name): value for name, value in found.items()}
    if job.kind == "dc":
        tails = printed.pop("itail_ua", [])
        if not tails:
            raise CornerError(f"{where}: itail_ua was not printed")
        found = single(printed, [name for name in FIGURES["dc"] if name != "itail_ua"], where)
        found["itail_ua"] = tail_figure(tails, job.iref)
        return {(job.cell, name): found[name] for name in FIGURES["dc"]}
    found = single(printed, FIGURES[job.kind], where)
    return {(job.cell, name): value for name, value in found.items()}


def rows_of(job, figures, source="simulated"):
    corner = job.corner
    return [{"cell": cell, "bench": job.bench, "corner": corner.name, "process": corner.process, "vdd": f"{corner.vdd:g}",
             "temp": str(corner.temp), "iref": job.iref, "vlow": job.vlow, "figure": figure, "value": f"{value:.6g}",
             "source": source} for (cell, figure), value in figures.items()]


def kit_liberty_rows(corner_list, read=None):
    """Standby of the kit cells from its Liberty, at the corners it has: the mean over the states of sg13g2_mux2_1
    (its cell_leakage_power) and sg13g2_ebufn_2 disabled with A low."""
    if read is None:
        from nibblemux import libread
        read = libread.read
    rows = []
    for corner in corner_list:
        if corner.name not in KIT_LIBERTY:
            continue
        library = read(KIT / "lib" / f"sg13g2_stdcell_{KIT_LIBERTY[corner.name]}.lib", cells=KIT_CELLS)
        mux = library.cells["sg13g2_mux2_1"].cell_leakage_power
        states = [value for when, value in library.cells["sg13g2_ebufn_2"].leakage_power
                  if when.replace(" ", "") == "!A&TE_B"]
        if mux is None or len(states) != 1:
            raise CornerError(f"the kit's Liberty at {corner.name} lacks the standby leakage of mux2_1 or of ebufn_2 (!A&TE_B)")
        for cell, power_pw in (("sg13g2_mux2_1", mux), ("sg13g2_ebufn_2", states[0])):
            rows += rows_of(Job("kit", "kit_standby", "kit", corner), {(cell, "idd_pa"): power_pw / corner.vdd}, "liberty")
    return rows


def write_csv(path, rows, notes):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = io.StringIO()
    for note in notes:
        text.write(f"# {note}\n")
    writer = csv.DictWriter(text, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    path.write_text(text.getvalue())


def read_csv(path):
    """The rows of a figures file, and its comment lines; a garbled row is an error."""
    try:
        notes, numbered = report.read_table(path, COLUMNS)
    except report.ReportError as error:
        raise CornerError(str(error))
    rows = []
    for number, row in numbered:
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise CornerError(f"{path}:{number}: the value {row['value']!r} is not a number")
        rows.append(row)
    return rows, notes


def curve_rows(job, work):
    """Every CURVE_STEP-th point of a load curve, in uA."""
    voltage, current = load_iv.read_curve(Path(work) / job.folder / "load_iv.txt")
    return [(job.corner.name, job.iref, job.vlow, f"{volts:.4g}", f"{amps * 1e6:.5g}")
            for volts, amps in list(zip(voltage, current))[::CURVE_STEP]]


def simulate(corner_list, work, cores, extracted=EXTRACTED, log=print):
    """Run every job over a pool of one-thread workers; return the rows and the load curves."""
    library = cell_table()
    todo, names = jobs(corner_list, library), netlists(library)
    log(f"corners: {len(todo)} ngspice runs at {len(corner_list)} corners on {cores} cores")
    done = []

    def one(job):
        figures = run(job, work, extracted, names)
        done.append(job)
        if len(done) % 50 == 0:
            log(f"corners: {len(done)} of {len(todo)} runs done")
        return figures

    with ThreadPoolExecutor(cores) as pool:
        found = list(pool.map(one, todo))
    rows = [row for job, figures in zip(todo, found) for row in rows_of(job, figures)]
    curves = [point for job in todo if job.kind == "load_iv" and job.corner.name in CURVE_CORNERS
              for point in curve_rows(job, work)]
    return rows, curves, len(todo)


# Judgement against the specification

DEFAULTS = {"iref": ["2u"], "vlow": ["0"]}


def judged_benches(library=None):
    """The benches whose rows make corners judges; the standby rows are judged by the standby table."""
    return {cell.benches[kind] for cell in cell_table(library).cells for kind in ("dc", "load_iv", "margin")
            if kind in cell.benches}


def spec_rows(configs=CONFIGS, library=None):
    """Rows of the specification and of the project that make corners can judge: those on its benches, without
    mismatch samples and without per-corner limits, which the standby table judges against the kit."""
    benches = judged_benches(library)
    rows = []
    for path in configs:
        try:
            config = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CornerError(f"cannot read {path}: {error}")
        for row in config.get("spec", []):
            bench, _, figure = row["figure"].partition(".")
            if bench in benches and "samples" not in row and "corners" not in row:
                rows.append(dict(row, bench=bench, figure_name=figure))
    if not rows:
        raise CornerError("no row of the specification names a bench of make corners")
    return rows


def points(spec, rows):
    """The rows of make corners that a row of the specification bounds: its figure at its at points."""
    at = {name: [str(value) for value in values] for name, values in spec.get("at", {}).items()}
    wanted = {name: at.get(name, DEFAULTS[name]) for name in DEFAULTS}
    found = [row for row in rows if row["bench"] == spec["bench"] and row["figure"] == spec["figure_name"]
             and row["iref"] in wanted["iref"] and (row["vlow"] or "0") in wanted["vlow"]]
    if not found:
        raise CornerError(f"no figure of make corners holds the row {spec['name']}")
    return found


def margin(spec, value):
    """Distance of a value inside the nearer bound of a row, negative outside."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def judge(spec, rows):
    """Each value of a row's figure, at its at points, outside the row's bounds: (spec, row) pairs."""
    return [(spec, row) for row in points(spec, rows) if margin(spec, row["value"]) < 0]


def worst(spec, rows):
    """The point of a row nearest to, or farthest past, one of its bounds."""
    return min(points(spec, rows), key=lambda row: margin(spec, row["value"]))


def standby_table(rows, corner_list, figure="idd_pa", library=None):
    """Per corner: each cell's standby, the kit figures with their source, the limit and the target."""
    library = cell_table(library)
    found = []
    for corner in corner_list:
        here = [row for row in rows if row["corner"] == corner.name]
        values_of = {}
        for cell in standby_cells(library):
            bench = library[cell].benches["standby"]
            values = [row["value"] for row in here
                      if row["cell"] == cell and row["bench"] == bench and row["figure"] == figure]
            if len(values) != 1:
                raise CornerError(f"{len(values)} standby figures of {cell} at {corner.name}, one expected")
            values_of[cell] = values[0]
        kit = {}
        for cell in KIT_CELLS:
            by_source = {row["source"]: row["value"] for row in here if row["cell"] == cell and row["figure"] == "idd_pa"}
            if "simulated" not in by_source:
                raise CornerError(f"no simulated standby of {cell} at {corner.name}")
            if corner.name in KIT_LIBERTY and "liberty" not in by_source:
                raise CornerError(f"no Liberty standby of {cell} at {corner.name}")
            source = "liberty" if "liberty" in by_source else "simulated"
            kit[cell] = (by_source[source], source)
        limit = kit["sg13g2_mux2_1"][0]
        found.append({"corner": corner, "cells": values_of, "kit": kit, "limit": limit, "target": limit / 2})
    return found


def standby_misses(table):
    """Cells over the limit, and cells over the target, at each corner."""
    over_limit = [(entry["corner"], cell, value, entry["limit"]) for entry in table
                  for cell, value in entry["cells"].items() if value > entry["limit"]]
    over_target = [(entry["corner"], cell, value, entry["target"]) for entry in table
                   for cell, value in entry["cells"].items() if entry["target"] < value]
    return over_limit, over_target


def window(rows, cell, corner_list, library=None):
    """Least swing of a cell at each corner, I0 and VLOW, and the highest VLOW at which every I0 stays in the window."""
    bench = cell_table(library)[cell].benches.get("dc")
    grid = {}
    for row in rows:
        if row["cell"] == cell and row["bench"] == bench and row["figure"] == "swing_v":
            grid[(row["corner"], row["iref"], row["vlow"])] = row["value"]
    found = []
    for corner in corner_list:
        swings = {}
        for iref in WINDOW_CURRENTS:
            for vlow in WINDOW_VLOW:
                if (corner.name, iref, vlow) not in grid:
                    raise CornerError(f"no swing of {cell} at {corner.name}, I0 = {iref}, VLOW = {vlow}")
                swings[(iref, vlow)] = grid[(corner.name, iref, vlow)]
        found.append({"corner": corner, "swings": swings, "inside": inside(swings)})
    return found


def inside(swings):
    """The VLOW points at which the swing stays inside the window at every I0."""
    found = []
    for vlow in sorted({vlow for _, vlow in swings}, key=float):
        currents = [iref for iref, other in swings if other == vlow]
        if all(WINDOW[0] <= swings[(iref, vlow)] <= WINDOW[1] for iref in currents):
            found.append(vlow)
    return found


def run_corners(rows):
    """The corners of the run that the rows hold, in the order of corners()."""
    present = {row["corner"] for row in rows}
    return [corner for corner in corners() if corner.name in present]


def holding(rows, corner_list, library=None):
    """The settings that keep the least swing of every gate with a dc bench inside the window at every corner:
    [(I0, [VLOW points], falling)], where falling tells whether the swing falls from each point to the next at
    every corner, so that the points bound a range."""
    tables = [window(rows, cell, corner_list, library) for cell in window_cells(library)]
    if not tables:
        raise CornerError("no cell of the table has a dc bench, so there is no operating window")
    entries = [entry for found in tables for entry in found]
    settings = []
    for iref in WINDOW_CURRENTS:
        group = []
        for vlow in WINDOW_VLOW + (None,):
            if vlow is not None and all(WINDOW[0] <= entry["swings"][(iref, vlow)] <= WINDOW[1] for entry in entries):
                group.append(vlow)
                continue
            if group:
                falling = all(entry["swings"][(iref, low)] > entry["swings"][(iref, high)]
                              for entry in entries for low, high in zip(group, group[1:]))
                settings.append((iref, group, falling))
            group = []
    return settings


def joined(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def window_sentence(rows, corner_list, run_line, library=None):
    """The settings that hold at every corner of a run, as a sentence followed by the run's own line."""
    phrases = []
    for iref, points, falling in holding(rows, corner_list, library):
        if len(points) == 1:
            levels = f"VLOW = {points[0]} V"
        elif falling:
            levels = f"VLOW from {points[0]} to {points[-1]} V"
        else:
            levels = f"VLOW at {joined(points)} V"
        phrases.append(f"I0 = {current_label(iref)} with {levels}")
    cells_text = joined(window_cells(library))
    bounds = f"{WINDOW[0]:.2f} to {WINDOW[1]:.2f} V"
    if phrases:
        where = f"every one of the {len(corner_list)} corners" if len(corner_list) > 1 else "the one corner"
        sentence = (f"At {where} of the corner run below, the least swing of {cells_text} stays inside {bounds} at "
                    f"{', and at '.join(phrases)}::")
    else:
        sentence = (f"No I0 and VLOW of the corner run below keep the least swing of {cells_text} inside {bounds} at "
                    f"every one of its {len(corner_list)} corners::")
    return [sentence, "", f"   {run_line}", ""]


# Documents

def list_table(title, header, body, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def generated_note(run_line):
    return [f".. Generated by python3 -m nibblemux.corners (make corners); do not edit.", "", run_line, ""]


def current_label(iref):
    return f"{iref[:-1]} uA"


def window_page(rows, corner_list, run_line, library=None):
    lines = heading("Operating window", "=") + generated_note(run_line) + [
        "The table gives the least single-ended swing of each gate over its input states, in volts, with "
        f"{joined(cell_table(library).names('bias'))} and its rated load at each I0 and VLOW. A mark (*) flags a swing "
        "outside 0.30 to 0.60 V. VLOW trims the swing down by design, and the last column gives the VLOW points at "
        "which the swing stays inside that range at every I0. Note that at ss the swing at 3 uA and VLOW = 0 lies "
        "over 0.60 V, which the rows of the specification allow (at most 0.70 V at the ends of the rated range of "
        "I0).", ""]
    lines += window_sentence(rows, corner_list, run_line, library)
    for cell in window_cells(library):
        header = ["Corner"] + [f"{current_label(iref)}, {vlow} V" for iref in WINDOW_CURRENTS for vlow in WINDOW_VLOW] + ["VLOW inside at every I0"]
        body = []
        for entry in window(rows, cell, corner_list, library):
            marks = [f"{value:.3f}{'' if WINDOW[0] <= value <= WINDOW[1] else ' *'}"
                     for value in (entry["swings"][(iref, vlow)] for iref in WINDOW_CURRENTS for vlow in WINDOW_VLOW)]
            body.append([entry["corner"].name] + marks + [", ".join(f"{vlow} V" for vlow in entry["inside"]) or "none"])
        lines += heading(cell, "-") + list_table(f"Least swing of {cell} (V) at I0 and VLOW", header, body)
    return "\n".join(lines)


def standby_rows(entries):
    body = []
    for entry in entries:
        values = []
        for value in entry["cells"].values():
            mark = " (!)" if value > entry["limit"] else " *" if value > entry["target"] else ""
            values.append(f"{value:.4g}{mark}")
        kit = [f"{value:.4g}{' (sim)' if source == 'simulated' else ''}" for value, source in (entry["kit"][cell] for cell in KIT_CELLS)]
        body.append([entry["corner"].name] + values + kit + [f"{entry['limit']:.4g}", f"{entry['target']:.4g}"])
    return body


def miss_lines(table):
    over_limit, over_target = standby_misses(table)
    if not over_limit and not over_target:
        return ["Every cell meets its target at every corner.", ""]
    lines = []
    for title, misses, bound in (("Over the limit", over_limit, "limit"), ("Over the target", over_target, "target")):
        if misses:
            lines += [f"{title}:", ""] + [f"- {cell} at {corner.name}: {value:.4g} pA against a {bound} of {limit:.4g} pA"
                                           for corner, cell, value, limit in misses] + [""]
    return lines


def standby_page(rows, corner_list, run_line, library=None):
    header = ["Corner"] + standby_cells(library) + list(KIT_CELLS) + ["Limit", "Target"]
    at_1us = standby_table(rows, corner_list, library=library)
    settled = standby_table(rows, corner_list, "idd_settled_pa", library)
    lines = heading("Standby table", "=") + generated_note(run_line) + [
        "Each cell's supply current in power-down comes from its own standby testbench with "
        f"{joined(cell_table(library).names('bias'))} and the rated load, in pA. Beside it stand the kit's "
        "sg13g2_mux2_1 (the mean over its input states) and sg13g2_ebufn_2 (disabled with A low). Their figures come "
        "from the kit's Liberty at tt 1.2 V 25 C, ss 1.08 V 125 C and ff 1.32 V -40 C, and elsewhere from an operating point of the kit's netlist, marked (sim). The disabled driver "
        "is simulated with the bus held at each rail in turn, and the mean is given. The limit at each corner is the "
        "sg13g2_mux2_1 figure and the target is half of it, as the specification sets them at tt and ss. A mark (*) "
        "flags a cell over the target, and (!) one over the limit.", "",
        "The specification's figure is the current 1 us after PD is asserted, from normal operation. Note that it "
        "holds the settling of inner nodes as well as the leakage, and at -40 C and 25 C the settling dominates. The "
        "second table gives the settled current, an operating point with PD asserted throughout, which is what a chain "
        "draws through a long idle period and what the kit's figures give.", ""]
    lines += heading("At 1 us", "-") + list_table("Standby current 1 us after PD (pA)", header, standby_rows(at_1us))
    lines += miss_lines(at_1us)
    lines += heading("Settled", "-") + list_table("Settled standby current (pA)", header, standby_rows(settled))
    lines += miss_lines(settled)
    return "\n".join(lines)


def other_benches(configs=CONFIGS, library=None):
    """The benches of the configuration that make corners does not run."""
    ran = {bench for cell in cell_table(library).cells for bench in cell.benches.values()}
    found = []
    for path in configs:
        try:
            config = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CornerError(f"cannot read {path}: {error}")
        found += [bench["name"] for bench in config.get("bench", []) if bench.get("name") not in ran]
    return found


def report_page(rows, corner_list, specs, run_line, extra_notes=(), library=None, others=()):
    entries = standby_table(rows, corner_list, library=library)
    over_limit, over_target = standby_misses(entries)
    margins = bench_cells("margin", library)
    lines = heading("Corner runs", "=") + generated_note(run_line) + [
        "`make corners` runs the benches of the specification (swing and tail current, the load curve and standby) "
        + (f"and the {joined(margins)} switching margin " if margins else "")
        + "on the extracted netlists at every process corner and temperature below, each run in ngspice with one "
        "thread. The operating window and the standby table are on their own pages, and build/corners/tables holds "
        "one table per figure.", ""]
    lines += list_table("Corners", ["Process", "Supply", "Temperatures"],
                        [[process, f"{SUPPLY[process]:.2f} V", ", ".join(f"{temp} C" for temp in TEMPERATURES)] for process in SUPPLY])
    lines += heading("Rows of the specification", "-") + [
        "Each row is judged at its own I0 and VLOW points at every corner. The worst point is the one nearest to a "
        "bound, or farthest past it. build/corners/tables lists every point.", ""]
    body = []
    for spec in specs:
        point = worst(spec, rows)
        bounds = " to ".join(f"{spec[key]:g}" for key in ("min", "max") if key in spec)
        bounds = bounds if "min" in spec and "max" in spec else f"{'at least' if 'min' in spec else 'at most'} {bounds}"
        params = ", ".join(f"{name} {point[name]}" for name in ("iref", "vlow") if point[name])
        body.append([spec["name"] + (" (stretch)" if spec.get("stretch") else ""), f"{bounds} {spec.get('unit', '')}".strip(),
                     f"{point['value']:.4g} at {point['corner']}{', ' + params if params else ''}",
                     f"{len(judge(spec, rows))} of {len(points(spec, rows))}"])
    lines += list_table("Worst point of each row over the corners", ["Row", "Bound", "Worst point", "Points missed"], body)
    settled_limit, settled_target = standby_misses(standby_table(rows, corner_list, "idd_settled_pa", library))
    lines += [f"Standby 1 us after PD is over the limit at {len(over_limit)} and over the target at {len(over_target)} "
              f"of {len(entries) * len(standby_cells(library))} points (cell and corner). Settled, it is over the limit "
              f"at {len(settled_limit)} and over the target at {len(settled_target)}.", ""]
    skipped = (f" The {'benches' if len(others) > 1 else 'bench'} {joined(others)} of the specification "
               f"{'are' if len(others) > 1 else 'is'} not part of make corners." if others else "")
    lines += heading("Not run here", "-") + [
        f"The mismatch rows run at tt only, in signoff.{skipped} The extracted netlists hold the capacitances of one "
        "extraction, used at every corner.", ""] + list(extra_notes)
    return "\n".join(lines)


def figure_tables(rows, folder):
    """One Markdown table per figure under build/corners/tables."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    keys = sorted({(row["cell"], row["figure"]) for row in rows})
    for cell, figure in keys:
        picked = [row for row in rows if row["cell"] == cell and row["figure"] == figure]
        lines = [f"# {cell} {figure}", "", "| corner | I0 | VLOW | value | source |", "| --- | --- | --- | --- | --- |"]
        lines += [f"| {row['corner']} | {row['iref']} | {row['vlow']} | {row['value']:.6g} | {row['source']} |" for row in picked]
        (folder / f"{cell}.{figure}.md").write_text("\n".join(lines) + "\n")
    return len(keys)


def pages(rows, notes, corner_list=None, library=None):
    """The committed pages, from the rows of a figures file and its comment lines."""
    runs = [note for note in notes if note.startswith("Made by")]
    if len(runs) != 1:
        raise CornerError("the figures file names no single run that made it")
    corner_list = corner_list or corners()
    library = cell_table(library)
    specs = spec_rows(library=library)
    return {"report.rst": report_page(rows, corner_list, specs, runs[0], library=library,
                                      others=other_benches(library=library)),
            "operating_window.rst": window_page(rows, corner_list, runs[0], library),
            "standby.rst": standby_page(rows, corner_list, runs[0], library)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="benches at every process corner and temperature")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--work", default=str(ROOT / "build" / "corners"))
    parser.add_argument("--doc", default=str(ROOT / "doc" / "corners"))
    parser.add_argument("--since", type=float, help="the time make started, in seconds since the epoch")
    parser.add_argument("--pages", action="store_true", help="write the pages again from the committed figures only")
    args = parser.parse_args(argv)
    if args.pages:
        try:
            rows, notes = read_csv(Path(args.doc) / "figures.csv")
            for name, text in pages(rows, notes).items():
                (Path(args.doc) / name).write_text(text)
        except (CornerError, cells.CellError) as error:
            print(f"corners: {error}", file=sys.stderr)
            return 1
        print(f"corners: pages written again in {args.doc}")
        return 0
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    start = time.monotonic()
    try:
        corner_list = corners()
        rows, curves, count = simulate(corner_list, Path(args.work) / "runs", args.cores)
        rows += kit_liberty_rows(corner_list)
        seconds = time.monotonic() - start
        whole = f", and {time.time() - args.since:.0f} s for the whole target with what it had to build first" if args.since else ""
        run_line = (f"Made by `make corners` with {spice.version()} on {args.cores} cores: {count} runs in {seconds:.0f} s{whole}, "
                    f"on {datetime.date.today().isoformat()}.")
        notes = ["Generated by python3 -m nibblemux.corners (make corners); do not edit.", run_line]
        doc = Path(args.doc)
        write_csv(Path(args.work) / "figures.csv", rows, notes)
        write_csv(doc / "figures.csv", rows, notes)
        (doc / "load_curve.csv").write_text("\n".join([f"# {note}" for note in notes] + ["corner,iref,vlow,v,i_ua"]
                                                      + [",".join(point) for point in curves]) + "\n")
        rows_read, notes = read_csv(doc / "figures.csv")
        tables = figure_tables(rows_read, Path(args.work) / "tables")
        for name, text in pages(rows_read, notes).items():
            (doc / name).write_text(text)
    except (CornerError, cells.CellError, spice.RunError, load_iv.LoadError, FileNotFoundError, RuntimeError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    print(f"corners: {count} runs in {seconds:.0f} s; {tables} tables in {Path(args.work) / 'tables'}; pages in {doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
