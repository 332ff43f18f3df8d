# DCL cell characteriser
import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import cells, spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 25, "library": "nibblemux_tt_1p20V_25C"},
    "ss": {"process": "ss", "vdd": 1.08, "temp": 125, "library": "nibblemux_ss_1p08V_125C"},
}
SLEWS = [0.05e-9, 0.5e-9, 2e-9, 5e-9, 9e-9]
LOADS = [0.5e-15, 1e-15, 2e-15, 4e-15, 8e-15]
CMOS_LOADS = [1e-15, 4e-15, 12e-15, 35e-15, 100e-15]
THRESHOLD, SLEW_LOW, SLEW_HIGH = 0.5, 0.2, 0.8
SETTLE = 20e-9
START = 0.3e-9
STEP = 10e-12

CONFIG = ROOT / "signoff" / "nibblemux.toml"


class CharacteriseError(Exception):
    pass


def configured(cell):
    """The cell's entry in the sign-off configuration, which sets its ports, input levels and fixture."""
    try:
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read {CONFIG.relative_to(ROOT)}: {error}")
    found = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    if len(found) != 1:
        raise CharacteriseError(f"{CONFIG.relative_to(ROOT)} has no single entry for {cell}")
    return found[0]


def fixture(cell):
    """The cell's fixture lines, so that the characteriser and signoff simulate the same surroundings."""
    lines = configured(cell).get("fixture", "").strip()
    if not lines:
        raise CharacteriseError(f"{CONFIG.relative_to(ROOT)} has no fixture for {cell}")
    return lines


def loads(cell):
    """The load axis of a cell's outputs."""
    return CMOS_LOADS if cell.cmos_outputs else LOADS


def grid(cell):
    return [(slew, load) for slew in SLEWS for load in loads(cell)]


def input_levels(cell, pin, vdd=None):
    """Low and high level of one input pin; a CMOS input without levels swings from rail to rail."""
    levels = configured(cell).get("levels", {}).get(pin)
    if levels is None and vdd is not None:
        return 0.0, float(vdd)
    if not (isinstance(levels, list) and len(levels) == 2 and all(isinstance(value, (int, float)) for value in levels)
            and levels[0] < levels[1]):
        raise CharacteriseError(f"{CONFIG.relative_to(ROOT)} gives {cell} no numeric levels for {pin}")
    return float(levels[0]), float(levels[1])


def ports(cell):
    found = configured(cell).get("ports", "").split()
    if not found:
        raise CharacteriseError(f"{CONFIG.relative_to(ROOT)} gives {cell} no ports")
    return " ".join(found)


def find_arc(name, table=None):
    """The arc named CELL.KEY in the cell table."""
    cell_name, _, key = name.partition(".")
    try:
        cell = (table or cells.load())[cell_name]
    except cells.CellError as error:
        raise CharacteriseError(str(error))
    for arc in cell.arcs:
        if arc.key == key:
            return arc
    raise CharacteriseError(f"{cell_name} has no arc {key!r}")


def ramp(low, high, slew, rising):
    """PWL points of a straight input edge whose 20-80% time is slew, and the time of its midpoint."""
    length = slew / (SLEW_HIGH - SLEW_LOW)
    first, last = (low, high) if rising else (high, low)
    points = [0, first, START, first, START + length, last, START + length + SETTLE, last]
    return points, START + length / 2


def edge_pins(arc):
    """The pins that an arc drives: both pins of a pair, or one CMOS input."""
    return [arc.pin, arc.pin + "_N"] if arc.paired else [arc.pin]


def pair_edges(arc, rising, slew, vdd=None):
    """PWL points of the arc's input: the true pin of a pair takes the edge and its complement the other."""
    cell = arc.cell.name
    points, middle = ramp(*input_levels(cell, arc.pin, vdd), slew, rising)
    if not arc.paired:
        return {arc.pin: points}, middle
    other, _ = ramp(*input_levels(cell, arc.pin + "_N", vdd), slew, not rising)
    return {arc.pin: points, arc.pin + "_N": other}, middle


def held(cell, pin, value, vdd=None, paired=True):
    """DC levels of both pins of a pair, or of one CMOS input, that holds a logic value."""
    true = input_levels(cell, pin, vdd)
    if not paired:
        return {pin: true[value]}
    complement = input_levels(cell, pin + "_N", vdd)
    return {pin: true[value], pin + "_N": complement[1 - value]}


def point_name(state_index, index):
    return f"state{state_index}_point{index}.txt"


def deck(arc, corner, rising, netlists, fixture_text=None):
    """One ngspice deck that runs every side state, slew and load point of one input edge, in the configured fixture
    unless given other fixture lines."""
    cell, settings = arc.cell, CORNERS[corner]
    inputs = [pin.lower() for pin in cell.inputs]
    outputs = [pin.lower() for pin in cell.outputs]
    states = arc.side_states()
    lines = [
        f"* {cell.name} {arc.pin}{' when ' + arc.when if arc.when else ''} {'rise' if rising else 'fall'} at {corner}",
        f".lib cornerMOSlv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
        *(f'.include "{path}"' for path in netlists),
        f"xdut {ports(cell.name).lower()} {cell.name}",
        f"vvdd vdd 0 {settings['vdd']}",
        "vvss vss 0 0",
        "vvlow vlow 0 0",
        fixture(cell.name) if fixture_text is None else fixture_text,
        *(f"vdrive_{pin} {pin} 0 pwl(0 0 1 0)" for pin in inputs),
        *(f"cload_{pin} {pin} 0 1f" for pin in outputs),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    saved = " ".join([*(f"v({pin})" for pin in inputs + outputs), "i(vvdd)", "i(vvss)", "i(vvlow)",
                      *(f"i(vdrive_{pin})" for pin in inputs)])
    for state_index, state in enumerate(states):
        levels = {}
        for pin, value in state.items():
            levels.update(held(cell.name, pin, value, settings["vdd"], pin in cell.pairs))
        for index, (slew, load) in enumerate(grid(cell)):
            edges, _ = pair_edges(arc, rising, slew, settings["vdd"])
            end = edges[arc.pin][-2]
            waves = dict(edges, **{pin: [0, volts, end, volts] for pin, volts in levels.items()})
            lines += [f"alter @vdrive_{pin.lower()}[pwl] = [ {' '.join(f'{value:.6g}' for value in waves[pin])} ]"
                      for pin in cell.inputs]
            lines += [f"alter cload_{pin} = {load:.6g}" for pin in outputs]
            lines += [
                f"tran {STEP:.3g} {end:.6g} 0 {STEP * 10:.3g}",
                f"wrdata {point_name(state_index, index)} {saved}",
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_wave(path):
    """Columns of a wrdata file with its header, as {name: array}."""
    try:
        text = Path(path).read_text().splitlines()
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}")
    if len(text) < 3:
        raise CharacteriseError(f"{path}: no waveform")
    names = text[0].split()
    try:
        values = np.array([[float(field) for field in line.split()] for line in text[1:]])
    except ValueError:
        raise CharacteriseError(f"{path}: a line that is not numbers")
    if values.ndim != 2 or values.shape[1] != len(names) or np.any(np.diff(values[:, 0]) <= 0):
        raise CharacteriseError(f"{path}: ragged columns or a time that does not rise")
    return {name: values[:, column] for column, name in enumerate(names)}


def crossing(time, volts, level, rising):
    """The first time at which volts crosses level in the given sense."""
    over = (volts - level) * (1 if rising else -1)
    found = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    if found.size == 0:
        return None
    at = found[0]
    return float(time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1]))


def edge(time, volts, start_time):
    """Delay and 20-80% slew of one output edge, at thresholds on its own start and end levels."""
    first, last = volts[0], volts[-1]
    rising = last > first
    share = lambda fraction: first + fraction * (last - first)
    times = [crossing(time, volts, share(fraction), rising) for fraction in (SLEW_LOW, THRESHOLD, SLEW_HIGH)]
    if None in times or abs(last - first) < 0.05:
        raise CharacteriseError("an output does not cross its thresholds")
    low, middle, high = times
    return {"rising": bool(rising), "delay": middle - start_time, "slew": high - low, "levels": [float(first), float(last)]}


def charge(time, amperes):
    """What a source delivered over the run, less its standing current."""
    standing = amperes - amperes[-1]
    return float(np.sum((standing[1:] + standing[:-1]) / 2 * np.diff(time)))


def state_key(state):
    """A whole input state as text, such as A=1 B=0 S=1, in the order of the pairs."""
    return " ".join(f"{pair}={value}" for pair, value in state.items())


def excursion(volts):
    """The furthest an output that its function holds moved from where it started, and where it ended, in volts."""
    return float(np.max(np.abs(volts - volts[0]))), float(abs(volts[-1] - volts[0]))


def measure(arc, corner, rising, folder):
    """Every side state at every point of one input edge, from the waveforms of its run."""
    cell, settings = arc.cell, CORNERS[corner]
    vdd = settings["vdd"]
    points = []
    for index, (slew, load) in enumerate(grid(cell)):
        _, start = pair_edges(arc, rising, slew, vdd)
        found = []
        for state_index, state in enumerate(arc.side_states()):
            wave = read_wave(Path(folder) / point_name(state_index, index))
            time = wave["time"]
            senses = {pin: arc.sense(state, pin) for pin in cell.outputs}
            outputs = {pin: edge(time, wave[f"v({pin.lower()})"], start) for pin in cell.outputs if senses[pin]}
            glitches = {}
            for pin, sense in senses.items():
                follows = rising if sense > 0 else not rising
                if sense and outputs[pin]["rising"] != follows:
                    raise CharacteriseError(f"{cell.name} at {corner}: {pin} moves against its function "
                                            f"in {state_key(state)} at point {index}")
                if not sense:
                    # A held output may pulse while the cell resolves, but it must end where it started.
                    peak, end = excursion(wave[f"v({pin.lower()})"])
                    if end >= 0.1 * vdd:
                        raise CharacteriseError(f"{cell.name} at {corner}: {pin} moves against its function "
                                                f"in {state_key(state)} at point {index}")
                    if peak >= 0.1 * vdd:
                        glitches[pin] = peak

            # Take energy as the supplies deliver it beyond their standing current, less the loads' C VDD^2 / 2.
            drawn = vdd * -charge(time, wave["i(vvdd)"])
            energy = drawn - len(outputs) * load * vdd ** 2 / 2
            capacitance = {}
            for pin in edge_pins(arc):
                low, high = input_levels(cell.name, pin, vdd)
                capacitance[pin] = abs(charge(time, wave[f"i(vdrive_{pin.lower()})"])) / (high - low)

            # Record the standing power before and after the edge under the whole input state.
            before = dict(state, **{arc.pin: 0 if rising else 1})
            after = dict(state, **{arc.pin: 1 if rising else 0})
            ordered = lambda values: {pin: values[pin] for pin in cell.logic_inputs}
            standing = {state_key(ordered(before)): float(-vdd * wave["i(vvdd)"][0]),
                        state_key(ordered(after)): float(-vdd * wave["i(vvdd)"][-1])}

            # find where a complementary pair of outputs cross, for the datasheet and the delay study
            crossed = None
            true, complement = cell.output, cell.output + "_N"
            if complement in outputs and senses[true] == -senses[complement] != 0:
                follows = rising if senses[true] > 0 else not rising
                crossed = crossing(time, wave[f"v({true.lower()})"] - wave[f"v({complement.lower()})"], 0.0, follows)
                if crossed is None:
                    raise CharacteriseError(f"{cell.name} at {corner}: the outputs do not cross in {state_key(state)} "
                                            f"at point {index}")
                crossed -= start
            found.append({"state": state, "outputs": outputs, "energy": energy, "crossing": crossed,
                          "capacitance": capacitance, "standing": standing, "glitches": glitches})
        points.append({"slew": slew, "load": load, "states": found})
    return points


def run(arc, corner, rising, folder, fixture_text=None, extracted=None, timeout=None):
    """Write and run the deck of one input edge, then measure it; one ngspice thread.

    A study may give other fixture lines, another folder of extracted netlists and a time-out.
    """
    folder = Path(folder)
    extracted = Path(extracted).resolve() if extracted is not None else ROOT / "build" / "extracted"
    netlists = [extracted / f"{name}.spice" for name in (arc.cell.name, "dcl_bias")]
    for path in netlists:
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing; run signoff extract first")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*point*.txt"):
        stale.unlink()
    try:
        spice.prepare(folder)
    except FileNotFoundError as error:
        raise CharacteriseError(str(error))
    (folder / "deck.sp").write_text(deck(arc, corner, rising, netlists, fixture_text))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=spice.environment(), timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran out of time in {folder}")
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise CharacteriseError(f"ngspice failed in {folder}: {(errors or ['exit ' + str(result.returncode)])[0]}")
    return measure(arc, corner, rising, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise one input edge of one arc of a DCL cell at one corner")
    parser.add_argument("arc", help="CELL.ARC, as python3 -m nibblemux.cells arcs lists them")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("edge", choices=("rise", "fall"))
    parser.add_argument("--out", required=True, help="JSON file of the results; the run folder sits beside it")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        arc = find_arc(args.arc)
        print(f"characterise: {args.arc} {args.edge} at {args.corner}, {len(arc.side_states())} side states")
        points = run(arc, args.corner, args.edge == "rise", out.with_suffix(""))
        out.write_text(json.dumps({"cell": arc.cell.name, "pin": arc.pin, "when": arc.when, "corner": args.corner,
                                   "edge": args.edge, "points": points}, indent=1))
        print(f"characterise: wrote {out} with {len(points)} points")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
