# Datasheet writer
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.lines  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

from . import cells, characterise, libread, liberty  # noqa: E402
from .characterise import CharacteriseError  # noqa: E402
from .rules import RuleError, load as load_rules  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc" / "corners" / "figures.csv"
LOAD_CURVE = ROOT / "doc" / "corners" / "load_curve.csv"
LIBERTY = {corner: ROOT / "views" / "lib" / f"{settings['library']}.lib" for corner, settings in characterise.CORNERS.items()}
LEF = ROOT / "views" / "lef"
SYMBOLS = ROOT / "cells"
HEADER = ["cell", "bench", "corner", "process", "vdd", "temp", "iref", "vlow", "figure", "value", "source"]
CURVE_HEADER = ["corner", "iref", "vlow", "v", "i_ua"]
SOURCES = ("simulated", "liberty")

# operating point of the figures
IREF = 2e-6
VLOW = 0.0
SLEW = 0.5
SWING_LIMITS = (0.30, 0.60)
VLOW_RANGE = (0.0, 0.2)
IREF_RANGE = (1e-6, 3e-6)
CURVE_IREFS = (1e-6, 2e-6, 3e-6)
CURVE_VLOWS = (0.0, 0.2)

# loads in pF at which each gate's delays are read, all on its own grid
LOADS = {"dcl_buf": [0.002], "dcl_mux2": [0.002], "dcl2cmos": [0.004], "ebuf_x2": [0.023, 1.0]}

# the kit's cells beside ours, and the kit's Liberty file of each sign-off corner
STANDBY_KIT = "sg13g2_mux2_1"
KIT_CELLS = {"dcl_buf": "sg13g2_mux2_1", "dcl_mux2": "sg13g2_mux2_1", "dcl2cmos": "sg13g2_mux2_1",
             "ebuf_x2": "sg13g2_ebufn_2", "dcl_bias": "sg13g2_mux2_1", "tap_end": None,
             "dcl_fill_1": "sg13g2_fill_1", "dcl_fill_2": "sg13g2_fill_2", "dcl_fill_4": "sg13g2_fill_4"}
KIT_ARCS = {"dcl_buf": ("sg13g2_mux2_1", [("A0", "X", "combinational")]),
            "dcl_mux2": ("sg13g2_mux2_1", [("A0", "X", "combinational")]),
            "ebuf_x2": ("sg13g2_ebufn_2", [("A", "Z", "combinational"), ("TE_B", "Z", "three_state_enable"),
                                           ("TE_B", "Z", "three_state_disable")])}
KIT_FILES = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}
KIT_CORNERS = {"tt_1p20V_25C": "tt", "ss_1p08V_125C": "ss", "ff_1p32V_m40C": "ff"}

# the sentences of each cell that the cell table cannot give
NOTES = {
    "dcl_buf": "You get an inverter by exchanging OUT and OUT_N at the next input, so the library has no DCL inverter.",
    "dcl_mux2": "The select pair S, S_N steers the tail current to the data pair of A or of B, and both data pairs "
                "share the output loads.",
    "dcl2cmos": "Both outputs are low while PD is high, so no CMOS input behind the converter floats while the bias "
                "is off. Note that OUT pulses high when PD falls with IN low, until the second stage has settled, so "
                "keep the bus driver disabled through wake-up.",
    "ebuf_x2": "While OE is low every device of both output stacks is off. The bias rails pass through the slice "
               "unconnected.",
    "dcl_bias": "dcl_bias is the bias generator of a row. It turns the reference current that is sunk from IREF into "
                "the gate voltages VBP (every tail, for I0) and VBN (every load source, for I0/2), and it turns every "
                "tail and load source off while PD is high. One dcl_bias is rated for 32 gate slices on its rails.",
    "tap_end": "tap_end ends a row. It holds well and substrate taps and a Metal4 strap for each bias rail, and no "
               "transistor.",
    "fill": "{name} is a fill slice of {sites}. It carries the supply rails, the taps and the bias rails, and "
            "no transistor.",
}
STANDBY_BESIDE = {"ebuf_x2": "sg13g2_ebufn_2"}
STANDBY = {
    "ebuf_x2": "the supply current of ebuf_x2 1 us after OE falls, the greatest over A low and high and the bus held "
               "low and high",
    "dcl2cmos": "the supply current of dcl2cmos 1 us after PD is asserted, the greater of IN high and IN low",
    "dcl_bias": "the supply current of dcl_bias 1 us after PD is asserted, with the bias DAC still sinking IREF",
}


class DatasheetError(Exception):
    pass


def amps(text, what):
    """A current such as 2u or 2e-06, in A."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([munp]?)", text.strip())
    if not match:
        raise DatasheetError(f"{what}: current {text!r} is garbled")
    return float(match.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match.group(2)]


def real(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


def corner_name(process, vdd, temp):
    """The name of a corner, such as tt_1p20V_25C or ff_1p32V_m40C."""
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{vdd:.2f}".replace(".", "p") + f"V_{degrees}C"


def read_csv(path, header):
    """The run line of a figures file and its rows, each with its line number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file; make corners writes it")
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read it ({error.strerror})")
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("#").strip())
    start = len(comments) + 1
    if not lines or next(csv.reader([lines[0]])) != header:
        raise DatasheetError(f"{path}:{start}: the header is not {','.join(header)}")
    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), start + 1):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        rows.append((number, dict(zip(header, (field.strip() for field in fields)))))
    if not rows:
        raise DatasheetError(f"{path} has no rows")
    runs = [line for line in comments if line.startswith("Made by")]
    if len(runs) != 1:
        raise DatasheetError(f"{path} does not name the one run that made it (Made by ...) in its first comment lines")
    return runs[0], rows


class Figures:
    """The corner figures, by cell, bench, corner, I0, VLOW, figure and source."""

    def __init__(self, path=FIGURES):
        self.path = Path(path)
        self.run, rows = read_csv(self.path, HEADER)
        self.values = {}
        self.corners = []
        for number, row in rows:
            where = f"{self.path}:{number}"
            for field in ("cell", "bench", "corner", "process", "figure"):
                if not re.fullmatch(r"[A-Za-z0-9_]+", row[field]):
                    raise DatasheetError(f"{where}: {field} {row[field]!r} is garbled")
            vdd = real(row["vdd"], f"{where} vdd")
            temp = real(row["temp"], f"{where} temp")
            if corner_name(row["process"], vdd, temp) != row["corner"]:
                raise DatasheetError(f"{where}: corner {row['corner']} is not {row['process']} at {vdd:g} V and {temp:g} C")
            iref = amps(row["iref"], f"{where} iref") if row["iref"] else None
            vlow = real(row["vlow"], f"{where} vlow") if row["vlow"] else None
            if row["source"] not in SOURCES:
                raise DatasheetError(f"{where}: source {row['source']!r} is not one of {', '.join(SOURCES)}")
            key = (row["cell"], row["bench"], row["corner"], iref, vlow, row["figure"], row["source"])
            value = real(row["value"], f"{where} value")
            if key in self.values and self.values[key] != value:
                raise DatasheetError(f"{where}: {row['cell']} {row['figure']} at {row['corner']} is given twice, "
                                     f"as {self.values[key]:g} and {value:g}")
            self.values[key] = value
            if row["corner"] not in self.corners:
                self.corners.append(row["corner"])

    def value(self, cell, bench, corner, figure, iref=None, vlow=None, source="simulated"):
        for (found_cell, found_bench, found_corner, found_iref, found_vlow, found_figure, found_source), value \
                in self.values.items():
            if ((found_cell, found_bench, found_corner, found_figure, found_source) == (cell, bench, corner, figure, source)
                    and same(found_iref, iref) and same(found_vlow, vlow)):
                return value
        at = "".join([f", I0 = {iref * 1e6:g} uA" if iref is not None else "",
                      f", VLOW = {vlow:g} V" if vlow is not None else ""])
        raise DatasheetError(f"{self.path} has no {source} {figure} of {cell} ({bench}) at {corner}{at}")

    def kit(self, cell, corner):
        """The kit's standby figure at a corner and its source, from the kit's Liberty where the runner read it."""
        try:
            return self.value(cell, "kit_standby", corner, "idd_pa", source="liberty"), "liberty"
        except DatasheetError:
            return self.value(cell, "kit_standby", corner, "idd_pa"), "simulated"

    def swing_against_vlow(self, cell):
        """{corner: [(VLOW, swing)]} of a DCL gate at I0 = 2 uA."""
        found = {}
        for (found_cell, bench, corner, iref, vlow, figure, source), value in self.values.items():
            if (found_cell, bench, figure, source) == (cell, f"{cell}_dc", "swing_v", "simulated") and same(iref, IREF) \
                    and vlow is not None:
                found.setdefault(corner, []).append((vlow, value))
        if not found:
            raise DatasheetError(f"{self.path} has no swing_v of {cell} at I0 = 2 uA")
        return {corner: sorted(found[corner]) for corner in self.corners if corner in found}


def same(found, wanted):
    if found is None or wanted is None:
        return found is None and wanted is None
    return math.isclose(found, wanted, rel_tol=1e-9, abs_tol=1e-12)


class LoadCurve:
    """Load current against the idle output voltage, by corner, I0 and VLOW."""

    def __init__(self, path=LOAD_CURVE):
        self.path = Path(path)
        self.run, rows = read_csv(self.path, CURVE_HEADER)
        self.curves = {}
        for number, row in rows:
            where = f"{self.path}:{number}"
            if not re.fullmatch(r"[a-z]+_\d+p\d+V_m?\d+C", row["corner"]):
                raise DatasheetError(f"{where}: corner {row['corner']!r} is garbled")
            key = (row["corner"], amps(row["iref"], f"{where} iref"), real(row["vlow"], f"{where} vlow"))
            self.curves.setdefault(key, []).append((real(row["v"], f"{where} v"), real(row["i_ua"], f"{where} i_ua")))

    def curve(self, corner, iref, vlow):
        for (found_corner, found_iref, found_vlow), points in self.curves.items():
            if found_corner == corner and same(found_iref, iref) and same(found_vlow, vlow):
                if len(points) < 2:
                    raise DatasheetError(f"{self.path}: the curve at {corner}, I0 = {iref * 1e6:g} uA, "
                                         f"VLOW = {vlow:g} V has fewer than two points")
                return sorted(points)
        raise DatasheetError(f"{self.path} has no curve at {corner}, I0 = {iref * 1e6:g} uA, VLOW = {vlow:g} V")


def lef_size(cell, folder=LEF):
    try:
        return liberty.size(cell, folder)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error))


def kit_liberty(corner):
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    return folder / f"sg13g2_stdcell_{KIT_FILES[corner]}.lib"


def kit_tap_cells(path):
    """Names of the tap and row-end cells in a kit Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    return sorted(set(re.findall(r"^\s*cell\s*\(\s*\"?(\w*(?:tap|endcap)\w*)\"?\s*\)", text, re.M)))


def standby_limit(figure, kit):
    """Target, half the kit figure, and whether the cell's figure meets it."""
    target = kit / 2
    return target, figure <= target


def kit_standby_checked(figures, kits):
    """Each kit figure that the runner took from the kit's Liberty must be its leakage over VDD there: the mean over
    the states of sg13g2_mux2_1, and sg13g2_ebufn_2 disabled with A low."""
    for corner, kit_corner in KIT_CORNERS.items():
        if corner not in figures.corners:
            continue
        library = kits[kit_corner]
        disabled = [value for when, value in library["sg13g2_ebufn_2"].leakage_power if when.replace(" ", "") == "!A&TE_B"]
        if len(disabled) != 1:
            raise DatasheetError(f"{library.path}: sg13g2_ebufn_2 has no single leakage when !A&TE_B")
        for cell, leakage in ((STANDBY_KIT, library[STANDBY_KIT].cell_leakage_power), ("sg13g2_ebufn_2", disabled[0])):
            try:
                value = figures.value(cell, "kit_standby", corner, "idd_pa", source="liberty")
            except DatasheetError:
                continue
            expected = leakage / library.nom_voltage
            if not math.isclose(value, expected, rel_tol=1e-3):
                raise DatasheetError(f"{figures.path}: {cell} at {corner} is {value:g} pA from the kit's Liberty, "
                                     f"which gives {expected:.4g} pA")


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for index, entry in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {entry}")
    return lines + [""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def ns(value):
    return f"{value:.3f}"


def load_text(load):
    return f"{load * 1e3:g} fF" if load < 0.1 else f"{load:g} pF"


class Sources:
    """Every input of the pages, read once."""

    def __init__(self, figures=FIGURES, load_curve=LOAD_CURVE, liberty=None, lef=LEF, symbols=SYMBOLS):
        self.table = cells.load()
        try:
            self.rules = load_rules()
        except RuleError as error:
            raise DatasheetError(str(error))
        self.lef = Path(lef)
        self.symbols = Path(symbols)
        self.liberty = dict(liberty or LIBERTY)
        try:
            self.ours = {corner: libread.read(path) for corner, path in self.liberty.items()}
            kit_cells = sorted({name for name in KIT_CELLS.values() if name})
            self.kits = {corner: libread.read(kit_liberty(corner), kit_cells) for corner in KIT_FILES}
        except libread.LibertyError as error:
            raise DatasheetError(str(error))
        self.kit_taps = kit_tap_cells(kit_liberty("tt"))
        self.figures = Figures(figures)
        self.load_curve = LoadCurve(load_curve)
        kit_standby_checked(self.figures, self.kits)
        for corner in ("tt", "ss"):
            if corner_of(corner) not in self.figures.corners:
                raise DatasheetError(f"{self.figures.path} has no figures at {corner_of(corner)}")

    def inputs(self, cell):
        files = ["cells/library.toml", f"cells/{cell.name}/{cell.name}.sym", f"views/lef/{cell.name}.lef"]
        if cell.kind == "gate":
            files += ["signoff/nibblemux.toml"] + [f"views/lib/{Path(path).name}" for path in self.liberty.values()]
        if cell.kind in ("gate", "bias"):
            files.append(relative(self.figures.path))
        if cell.name in ("dcl_buf", "dcl_mux2"):
            files.append(relative(self.load_curve.path))
        return files


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corner_of(corner):
    """The corner name of the figures for a Liberty corner, such as tt_1p20V_25C for tt."""
    return characterise.CORNERS[corner]["library"].split("_", 1)[1]


def function_text(cell):
    if cell.kind != "gate":
        return []
    pairs = ", ".join(f"{pin} ({pin}, {pin}_N)" for pin in cell.pairs)
    words = []
    if cell.cmos_outputs:
        outputs = " and ".join(f"``{pin} = {function}``" for pin, function in cell.functions.items())
        kind = "a CMOS three-state output" if cell.three_state else "CMOS outputs"
        words.append(f"{cell.name} drives {kind}: {outputs}.")
    else:
        words.append(f"{cell.name} is a DCL gate whose output pair carries ``{cell.output} = {cell.function}``, "
                     f"and {cell.output}_N is its complement.")
    for pin, condition in cell.three_state.items():
        words.append(f"{pin} is released to high impedance while ``{condition}`` holds.")
    if cell.pairs:
        words.append(f"Its DCL input {'pairs are' if len(cell.pairs) > 1 else 'pair is'} {pairs}, and a logic 1 on a "
                     "pair means that the true pin is higher than its _N pin.")
    if cell.cmos_inputs:
        words.append(f"{' and '.join(cell.cmos_inputs)} {'are CMOS inputs' if len(cell.cmos_inputs) > 1 else 'is a CMOS input'}.")
    return [" ".join(words), ""]


def pin_rows(cell, sources):
    """Pin, direction, kind and level of every pin of the symbol."""
    tt = corner_of("tt")
    rows = []
    try:
        pins = cells.symbol_pins(sources.symbols / cell.name / f"{cell.name}.sym")
    except cells.CellError as error:
        raise DatasheetError(str(error))
    directions = {"in": "input", "out": "output", "inout": "inout"}
    for pin, direction in pins:
        if pin in ("VDD", "VSS"):
            kind = "supply"
            level = "1.2 V nominal, 1.08 to 1.32 V over the corners" if pin == "VDD" else "0 V"
        elif pin in ("VBP", "VBN"):
            kind = "bias rail"
            if cell.kind != "bias":
                level = "written by dcl_bias only"
            else:
                level = "written here, for I0 in every tail" if pin == "VBP" else "written here, for I0/2 in every load source"
        elif pin == "VLOW":
            kind = "bias rail"
            level = f"{VLOW_RANGE[0]:g} to {VLOW_RANGE[1]:g} V, supplied from outside"
        elif pin == "IREF":
            kind = "current input"
            level = f"sinks I0, {IREF_RANGE[0] * 1e6:g} to {IREF_RANGE[1] * 1e6:g} uA ({IREF * 1e6:g} uA nominal)"
        elif pin in cell.inputs and pin.removesuffix("_N") in cell.pairs:
            kind = "DCL pair"
            try:
                low, high = characterise.input_levels(cell.name, pin)
            except CharacteriseError as error:
                raise DatasheetError(str(error))
            level = f"{low:g} and {high:g} V"
        elif pin in cell.outputs and not cell.cmos_outputs:
            kind = "DCL pair"
            swing = sources.figures.value(cell.name, f"{cell.name}_dc", tt, "swing_out_n" if pin.endswith("_N") else "swing_out",
                                          IREF, VLOW)
            level = f"VLOW and VLOW + {swing:.2f} V"
        elif pin in cell.three_state:
            kind = "CMOS, three-state"
            level = "VSS to VDD, or released"
        elif pin == "PD":
            kind = "CMOS"
            level = "VSS to VDD, asserted high"
        elif pin in cell.inputs or pin in cell.outputs:
            kind = "CMOS"
            level = "VSS to VDD"
        else:
            raise DatasheetError(f"{cell.name}: pin {pin} is of no kind that the datasheet knows")
        rows.append([pin, directions[direction], kind, level])
    return rows


def area_text(cell, sources):
    width, height = lef_size(cell.name, sources.lef)
    sites = width / sources.rules.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{cell.name}: the LEF width {width:g} um is not a whole number of sites")
    area = width * height
    count = f"{round(sites)} site" + ("s" if round(sites) > 1 else "")
    words = [f"The slice is {width:g} um wide ({count} of {sources.rules.site_width:g} um) and {height:g} um high, an "
             f"area of {area:.2f} um2."]
    kit = KIT_CELLS[cell.name]
    if kit is None:
        if sources.kit_taps:
            raise DatasheetError(f"the kit's Liberty holds {', '.join(sources.kit_taps)}; name it beside {cell.name}")
        words.append("The kit's Liberty holds no tap or row-end cell, so there is no kit cell to compare it with.")
    else:
        kit_area = sources.kits["tt"][kit].area
        words.append(f"The kit's {kit} takes {kit_area:g} um2 in the kit's Liberty, so {cell.name} takes "
                     f"{area / kit_area:.2f} times its area.")
        if kit == "sg13g2_mux2_1" and cell.name not in ("dcl_mux2", "dcl_buf"):
            words.append(f"The kit has no cell of this function, so its {kit} is given because its leakage sets the "
                         "standby limit.")
    return [" ".join(words), ""]


def timing_rows(cell, library, load):
    """(arc, when, rise delay, fall delay, rise slew, fall slew) of every arc from a true pin, in symbol order."""
    whens = {arc.liberty_when(): arc.when for arc in cell.arcs}
    rows = []
    liberty_cell = library[cell.name]
    for pin in cell.outputs:
        for timing in liberty_cell.pins[pin].timing:
            if timing.related_pin not in cell.logic_inputs:
                continue
            kind = {"three_state_enable": " (enable)", "three_state_disable": " (disable)"}.get(timing.timing_type, "")
            try:
                values = [timing[name].lookup(SLEW, load) for name in ("cell_rise", "cell_fall", "rise_transition",
                                                                       "fall_transition")]
            except (KeyError, libread.LibertyError) as error:
                raise DatasheetError(f"{library.path}: {cell.name} {timing.related_pin} to {pin}: {error}")
            if timing.when and timing.when not in whens:
                raise DatasheetError(f"{library.path}: {cell.name} {timing.related_pin} to {pin} when {timing.when} is "
                                     "no arc of the cell table")
            rows.append([f"{timing.related_pin} to {pin}{kind}", f"``{whens[timing.when]}``" if timing.when else "",
                         load_text(load), *map(ns, values)])
    if not rows:
        raise DatasheetError(f"{library.path}: {cell.name} has no timing arcs")
    return rows


def kit_rows(cell, sources, corner, load):
    """The kit cell's arcs at the same point, interpolated in its tables, or outside them."""
    if cell.name not in KIT_ARCS:
        return []
    kit, arcs = KIT_ARCS[cell.name]
    library = sources.kits[corner]
    rows = []
    for related, pin, kind in arcs:
        timing = library[kit].arc(pin, related, timing_type=kind)
        label = {"three_state_enable": " (enable)", "three_state_disable": " (disable)"}.get(kind, "")
        try:
            values = [ns(timing[name].lookup(SLEW, load))
                      for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
        except libread.LibertyError:
            values = ["outside the kit's table"] * 4
        rows.append([f"{kit} {related} to {pin}{label}", "", load_text(load), *values])
    return rows


def kit_load_note(sources):
    """Where the kit's load index of sg13g2_ebufn_2 starts, against the cell's own output capacitance."""
    pin = sources.kits["tt"]["sg13g2_ebufn_2"].pins["Z"]
    timing = sources.kits["tt"]["sg13g2_ebufn_2"].arc("Z", "A")
    starts = [timing[name].index_2[0] for name in ("cell_rise", "cell_fall")]
    own = [pin.rise_capacitance, pin.fall_capacitance]
    if None in own:
        raise DatasheetError(f"{sources.kits['tt'].path}: sg13g2_ebufn_2 Z has no rise and fall capacitance")
    above = {round((start - capacitance) * 1e3, 3) for start, capacitance in zip(starts, own)}
    if len(above) != 1:
        return []
    return [f"Note that the kit's load index starts at {starts[0] * 1e3:.1f} fF for rise and {starts[1] * 1e3:.1f} fF "
            f"for fall, {above.pop():g} fF above the rise and fall capacitance of its own output, so the kit appears "
            "to count its own pin in the load, and its rows at 23 fF stand for a smaller external load than ours. The "
            "bus driver study simulates both cells at the same external load."]


def timing_text(cell, sources):
    if cell.kind != "gate":
        return []
    loads = LOADS.get(cell.name)
    if loads is None:
        raise DatasheetError(f"{cell.name}: the datasheet has no load for its delays")
    lines = heading("Delay and slew")
    words = [f"The tables give the delay (50% to 50%) and the output slew (20% to 80%) from the Liberty files at an "
             f"input slew of {SLEW:g} ns and a load of {' and '.join(load_text(load) for load in loads)} on "
             f"{'each output' if len(cell.outputs) > 1 else cell.output}, all grid points of the tables.",
             "Rise and fall name the edge of the output."]
    if cell.pairs:
        words.append("The arcs from the complement pins of the pairs have the same figures.")
    if not cell.cmos_outputs:
        words.append("A DCL output is timed on its own levels.")
    if cell.three_state:
        words.append("The disable arc is timed until the driver's current has fallen to a tenth, so it does not "
                     "depend on the load. Its rise releases a low output and its fall a high one, and a delay near zero "
                     "or below it means that the current has fallen to a tenth before OE crosses half the supply.")
    if cell.name in KIT_ARCS:
        kit, arcs = KIT_ARCS[cell.name]
        words.append(f"The rows of {kit} are interpolated in the kit's own tables at the same point, and a point "
                     "outside the kit's table is not extrapolated.")
    if cell.name == "dcl_buf":
        words.append("The kit has no DCL buffer, and sg13g2_mux2_1 (A0 to X) is the comparison that the "
                     "requirements name.")
    if cell.name == "ebuf_x2":
        words.append("The kit's TE_B is an active-low enable, the counterpart of OE.")
        words += kit_load_note(sources)
    if cell.name not in KIT_ARCS:
        words.append("The kit has no cell of this function, so no kit row is given.")
    lines += [" ".join(words), ""]
    for corner in characterise.CORNERS:
        settings = characterise.CORNERS[corner]
        lines += heading(f"{corner} ({settings['vdd']:g} V, {settings['temp']:g} C)", "~")
        rows = []
        for load in loads:
            rows += timing_rows(cell, sources.ours[corner], load) + kit_rows(cell, sources, corner, load)
        lines += table(["Arc", "When", "Load", "Delay rise (ns)", "Delay fall (ns)", "Slew rise (ns)", "Slew fall (ns)"],
                       rows)
    return lines


def swing_text(cell, sources, folder):
    if cell.kind != "gate" or cell.cmos_outputs:
        return []
    bench = f"{cell.name}_dc"
    lines = heading("Swing and tail current")
    lines += [f"The figures are those of the dc bench at I0 = {IREF * 1e6:g} uA and VLOW = {VLOW:g}. The swing is the "
              "high level less the low level of one output, and the specification holds the least of both outputs "
              f"over every input state between {SWING_LIMITS[0]:.2f} V and {SWING_LIMITS[1]:.2f} V. The tail error is "
              "the largest difference of the tail current from the measured IREF.", ""]
    rows = []
    for corner in ("tt", "ss"):
        name = corner_of(corner)
        value = lambda figure: sources.figures.value(cell.name, bench, name, figure, IREF, VLOW)
        rows.append([name, f"{value('swing_v'):.3f}", f"{value('swing_out'):.3f}", f"{value('swing_out_n'):.3f}",
                     f"{value('high_v'):.3f}", f"{value('low_v'):.3f}", f"{value('itail_ua'):.3f}",
                     f"{value('itail_err_pct'):.1f}"])
    lines += table(["Corner", "Swing, least (V)", f"Swing {cell.output} (V)", f"Swing {cell.output}_N (V)", "High (V)",
                    "Low (V)", "Tail (uA)", "Tail error (%)"], rows)

    # plot the swing against VLOW
    series = sources.figures.swing_against_vlow(cell.name)
    name = f"{cell.name}_swing_vlow.png"
    swing_plot(series, Path(folder) / name, cell.name)
    lines += [f"Raising VLOW lifts the low level and so trims the swing. The plot shows how far you can raise it at "
              f"I0 = {IREF * 1e6:g} uA before the swing falls under {SWING_LIMITS[0]:.2f} V, at every corner of the run. "
              "The operating window of the corner run gives the same at I0 of 1 and 3 uA.",
              "", f".. image:: {name}", f"   :alt: swing of {cell.name} against VLOW at every corner", ""]
    return lines


def load_curve_text(cell, sources, folder):
    if cell.name not in ("dcl_buf", "dcl_mux2"):
        return []
    name = f"{cell.name}_load_curve.png"
    load_curve_plot(sources.load_curve, Path(folder) / name)
    shared = "" if cell.name == "dcl_buf" else " dcl_mux2 has the same load devices, so the curve holds for it too."
    lines = heading("Load curve")
    lines += [f"The curve is measured on one load of dcl_buf at tt, with the load current plotted against the idle "
              f"output voltage. The current stays near I0/2 over a plateau that ends where the diode starts to "
              f"conduct.{shared}", "", f".. image:: {name}",
              "   :alt: load current against output voltage at tt for I0 of 1, 2 and 3 uA and VLOW of 0 and 0.2 V", ""]
    return lines


def standby_text(cell, sources):
    if cell.kind not in ("gate", "bias"):
        return heading("Standby") + [f"{cell.name} holds no transistor, so it has no standby bench.", ""]
    figures = sources.figures
    what = STANDBY.get(cell.name, f"the supply current of {cell.name} 1 us after PD is asserted")
    beside = STANDBY_BESIDE.get(cell.name)
    kits = [STANDBY_KIT] + ([beside] if beside else [])
    words = [f"The standby figure is {what}. The specification's target is half the leakage current of the kit's "
             f"{STANDBY_KIT} at the same corner. A kit figure comes from the kit's Liberty (leakage over VDD) where the "
             "kit has a Liberty file for the corner, and is simulated elsewhere, marked (sim)."]
    if beside:
        words.append(f"The kit's {beside} is given beside it, disabled with A low.")
    words.append("Note that at -40 C and 25 C the figure 1 us after the cell is turned off holds the settling of inner "
                 "nodes as well as the leakage, so the settled current, with the cell off throughout, is given too. "
                 "The target is judged on the figure at 1 us.")
    lines = heading("Standby") + [" ".join(words), ""]

    # judge each corner of the run against half the kit figure there
    rows, missed = [], []
    for corner in figures.corners:
        value = figures.value(cell.name, f"{cell.name}_standby", corner, "idd_pa")
        settled = figures.value(cell.name, f"{cell.name}_standby", corner, "idd_settled_pa")
        found = {kit: figures.kit(kit, corner) for kit in kits}
        target, met = standby_limit(value, found[STANDBY_KIT][0])
        marks = [f"{number:.1f}" + (" (sim)" if source == "simulated" else "") for number, source in found.values()]
        rows.append([corner, f"{value:.1f}", f"{settled:.1f}", *marks, f"{target:.1f}", "yes" if met else "no"])
        if not met:
            missed.append(corner)
    lines += table(["Corner", f"{cell.name} at 1 us (pA)", "settled (pA)", *(f"{kit} (pA)" for kit in kits),
                    "Target (pA)", "Met"], rows)
    if missed:
        lines += [f"{cell.name} misses the target at {', '.join(missed)}.", ""]
    else:
        lines += [f"{cell.name} meets the target at every corner of the run.", ""]
    return lines


def swing_plot(series, path, cell):
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)

    # colour by process and dash by temperature, so that a legend of both keys names every line
    processes = sorted({corner.split("_")[0] for corner in series})
    temperatures = sorted({corner.rsplit("_", 1)[1] for corner in series}, key=lambda text: float(text[:-1].replace("m", "-")))
    colours = {process: f"C{index % 10}" for index, process in enumerate(processes)}
    dashes = {temp: style for temp, style in zip(temperatures, ("-", "--", ":", "-."))}
    if len(temperatures) > len(dashes):
        raise DatasheetError(f"{len(temperatures)} temperatures are more than the plot of {cell} can tell apart")
    for corner, points in series.items():
        axes.plot([vlow for vlow, _ in points], [value for _, value in points], marker="o", markersize=3,
                  color=colours[corner.split("_")[0]], linestyle=dashes[corner.rsplit("_", 1)[1]], linewidth=1)
    for limit in SWING_LIMITS:
        axes.axhline(limit, color="black", linewidth=1.5, alpha=0.5)
    values = [value for points in series.values() for _, value in points]
    axes.set_ylim(min(min(values), SWING_LIMITS[0]) - 0.03, max(max(values), SWING_LIMITS[1]) + 0.03)
    handles = [matplotlib.lines.Line2D([], [], color=colour, label=process) for process, colour in colours.items()]
    handles += [matplotlib.lines.Line2D([], [], color="grey", linestyle=style, label=temp.replace("m", "-").replace("C", " C"))
                for temp, style in dashes.items()]
    axes.set_xlabel("VLOW (V)")
    axes.set_ylabel("least swing (V)")
    axes.set_title(f"{cell} at I0 = {IREF * 1e6:g} uA, limits in grey", fontsize=9)
    axes.legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def load_curve_plot(curves, path):
    corner = corner_of("tt")
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    colours = dict(zip(CURVE_IREFS, ("tab:blue", "tab:orange", "tab:green")))
    for iref in CURVE_IREFS:
        for vlow in CURVE_VLOWS:
            points = curves.curve(corner, iref, vlow)
            axes.plot([v for v, _ in points], [current for _, current in points], color=colours[iref],
                      linestyle="-" if vlow == 0 else "--", label=f"{iref * 1e6:g} uA, VLOW {vlow:g} V")
        axes.axhline(iref * 1e6 / 2, color=colours[iref], linestyle=":", linewidth=0.8)

    # show the plateaus; below VLOW the load source sinks far more than I0 and would squash them
    axes.set_ylim(-0.5, max(CURVE_IREFS) * 1e6)
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("load current (uA)")
    axes.set_title(f"dcl_buf load at {corner}, I0/2 dotted", fontsize=9)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def run_text(cell, sources):
    lines = heading("Sources of the figures")
    if cell.kind == "gate":
        lines += ["The delays and slews are read from the Liberty files that nibblemux/liberty.py writes from the "
                  "characterisation runs.", ""]
    if cell.kind in ("gate", "bias"):
        kinds = "swing, tail and standby figures" if cell.name in ("dcl_buf", "dcl_mux2") else "standby figures"
        lines += [f"The {kinds} come from the corner run that the corner figures name in their first lines::", "",
                  f"   {sources.figures.run}", ""]
    if cell.name in ("dcl_buf", "dcl_mux2"):
        lines += ["The load curve comes from the run that its file names in its first lines::", "",
                  f"   {sources.load_curve.run}", ""]
    if cell.kind not in ("gate", "bias"):
        lines += ["The page holds no simulated figure.", ""]
    return lines


def page(cell, sources, folder):
    """The reStructuredText of one cell's page; its plots are written into folder."""
    inputs = ", ".join(f"``{name}``" for name in sources.inputs(cell))
    lines = [".. Generated by nibblemux/datasheet.py; do not edit.", "", cell.name, "=" * len(cell.name), "",
             f"This page is generated by ``nibblemux/datasheet.py`` from {inputs} and the kit's Liberty files.", ""]

    # describe the cell, then its pins and area
    lines += function_text(cell)
    note = NOTES.get(cell.name) or (NOTES["fill"] if cell.kind == "fill" else None)
    if note:
        sites = round(lef_size(cell.name, sources.lef)[0] / sources.rules.site_width)
        lines += [note.format(name=cell.name, sites=f"{sites} site" + ("s" if sites > 1 else "")), ""]
    lines += heading("Pins") + table(["Pin", "Direction", "Kind", "Level"], pin_rows(cell, sources))
    area_lines = area_text(cell, sources)
    lines += heading("Area") + area_lines

    # add the figures, and the plots beside the page
    lines += timing_text(cell, sources)
    lines += swing_text(cell, sources, folder)
    lines += load_curve_text(cell, sources, folder)
    lines += standby_text(cell, sources)
    lines += run_text(cell, sources)
    return "\n".join(lines).rstrip() + "\n"


def write(folder, sources=None):
    folder = Path(folder)
    sources = sources or Sources()
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in sources.table.cells:
        path = folder / f"{cell.name}.rst"
        path.write_text(page(cell, sources, folder))
        written.append(path)
        print(f"datasheet: wrote {relative(path)}")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet page of every cell")
    parser.add_argument("--out", required=True)
    parser.add_argument("--figures", default=str(FIGURES))
    parser.add_argument("--load-curve", default=str(LOAD_CURVE))
    args = parser.parse_args(argv)
    try:
        write(args.out, Sources(args.figures, args.load_curve))
    except (DatasheetError, cells.CellError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
