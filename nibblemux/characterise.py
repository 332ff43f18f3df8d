# DCL cell characteriser
import argparse
import json
import re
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
SLEWS = [0.02e-9, 0.5e-9, 2e-9, 6e-9, 16e-9]
LOADS = [0.5e-15, 2e-15, 4e-15, 8e-15, 16e-15]
CMOS_LOADS = [1e-15, 4e-15, 12e-15, 35e-15, 100e-15]
THRESHOLD, SLEW_LOW, SLEW_HIGH = 0.5, 0.2, 0.8
SETTLE = 60e-9
START = 0.3e-9
STEP = 10e-12

# A latch is loaded with the other value through its open enable, closed and given its new data before the rising
# enable. The outputs are left 20 ns to settle from the data edge, as long as a vector of signoff lasts, and are
# saved from just before the edge.
LOAD_CLOSE, LOAD_DATA, LOAD_EDGE = 0.2e-9, 1e-9, 0.1e-9
CLOCKED_START = 21e-9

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


# bias rails that a CMOS cell only passes through, left open as signoff leaves them
OPEN_RAILS = "ropen_vbp VBP 0 1e15\nropen_vbn VBN 0 1e15"


def fixture(cell):
    """The cell's fixture lines, so that the characteriser and signoff simulate the same surroundings.

    A gate with DCL inputs needs the bias fixture; a CMOS cell without one has its bias rails left open.
    """
    lines = configured(cell).get("fixture", "").strip()
    if lines:
        return lines
    try:
        needs_bias = cells.load()[cell].pairs
    except cells.CellError as error:
        raise CharacteriseError(str(error))
    if needs_bias:
        raise CharacteriseError(f"{CONFIG.relative_to(ROOT)} has no fixture for {cell}")
    return OPEN_RAILS


def loads(cell):
    """The load axis of a cell's outputs: its own, or the CMOS or DCL one."""
    if cell.loads:
        return [value * 1e-15 for value in cell.loads]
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


def ramp(low, high, slew, rising, start=START):
    """PWL points of a straight input edge whose 20-80% time is slew, and the time of its midpoint."""
    length = slew / (SLEW_HIGH - SLEW_LOW)
    first, last = (low, high) if rising else (high, low)
    points = [0, first, start, first, start + length, last, start + length + SETTLE, last]
    return points, start + length / 2


def loaded(arc, rising):
    """Whether the run must store the other value before the edge: the rising enable of a latch."""
    return arc.clocked and rising


def edge_start(arc, rising):
    return CLOCKED_START if loaded(arc, rising) else START


def edge_pins(arc):
    """The pins that an arc drives: both pins of a pair, or one CMOS input."""
    return [arc.pin, arc.pin + "_N"] if arc.paired else [arc.pin]


def pair_edges(arc, rising, slew, vdd=None):
    """PWL points of the arc's input: the true pin of a pair takes the edge and its complement the other."""
    cell = arc.cell.name
    start = edge_start(arc, rising)
    points, middle = ramp(*input_levels(cell, arc.pin, vdd), slew, rising, start)
    if not arc.paired:
        return {arc.pin: points}, middle
    other, _ = ramp(*input_levels(cell, arc.pin + "_N", vdd), slew, not rising, start)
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


def hold_name(state_index, slew_index):
    return f"state{state_index}_hold{slew_index}.txt"


def sweep_name(state_index):
    return f"state{state_index}_sweep.txt"


SWEEP_EDGE, SWEEP_HOLD = 1e-9, 2e-9


def release_sweep(released_at, vdd):
    """PWL points that take a released output from mid-supply to VSS, up to VDD and back to VSS, after its release."""
    start = released_at + SWEEP_HOLD
    times = [0, start, start + SWEEP_EDGE, start + SWEEP_EDGE + SWEEP_HOLD, start + 3 * SWEEP_EDGE + SWEEP_HOLD,
             start + 3 * SWEEP_EDGE + 2 * SWEEP_HOLD, start + 5 * SWEEP_EDGE + 2 * SWEEP_HOLD,
             start + 5 * SWEEP_EDGE + 3 * SWEEP_HOLD]
    volts = [vdd / 2, vdd / 2, 0, 0, vdd, vdd, 0, 0]
    return [value for pair in zip(times, volts) for value in pair]


def released_capacitance(time, amperes, vdd, released_at):
    """Charge over swing of a released output as the sweep takes it up and down again, averaged over both edges."""
    start = released_at + SWEEP_HOLD + SWEEP_EDGE + SWEEP_HOLD
    middle = start + 2 * SWEEP_EDGE + SWEEP_HOLD
    end = middle + 2 * SWEEP_EDGE + SWEEP_HOLD
    if time[-1] < end * 0.999:
        raise CharacteriseError("the sweep of a released output ended early")

    def moved(first, last):
        inside = (time >= first) & (time <= last)
        return abs(float(np.sum((amperes[inside][1:] + amperes[inside][:-1]) / 2 * np.diff(time[inside]))))

    return (moved(start, middle) + moved(middle, end)) / 2 / vdd


SIDES = ("before", "after")


def edge_states(arc, state, rising):
    """The whole input state before and after the edge."""
    return dict(state, **{arc.pin: 0 if rising else 1}), dict(state, **{arc.pin: 1 if rising else 0})


def standing_power(folder, state_index, side):
    """The standing power that the run printed for one whole input state at its operating point."""
    try:
        log = (Path(folder) / "ngspice.log").read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the log in {folder}: {error.strerror}")
    found = re.findall(rf"^standing_{state_index}_{side}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise CharacteriseError(f"the run in {folder} printed the standing power {side} the edge in state {state_index} "
                                f"{len(found)} times")
    return float(found[0])


def released(arc, rising):
    """{output: +1 when this edge enables it, -1 when it disables it} for the three-state outputs that the edge moves."""
    found = {}
    for pin in arc.cell.three_state:
        senses = {arc.enabling(state, pin) * (1 if rising else -1) for state in arc.side_states()}
        if senses - {0}:
            if len(senses) > 1:
                raise CharacteriseError(f"{arc.cell.name}: the arc from {arc.pin} does not release {pin} alike "
                                        "in every side state")
            found[pin] = senses.pop()
    return found


def enabled_from(arc, pin, vdd):
    """The rail that an output starts at before this edge enables it: the other one from where it is driven to."""
    values = {arc.value(state, pin) for state in arc.side_states()}
    if len(values) != 1:
        raise CharacteriseError(f"{arc.cell.name}: the arc from {arc.pin} enables {pin} to different levels")
    return 0.0 if values.pop() else vdd


def drive_lines(cell, waves):
    """alter lines that give every input source of the deck its PWL points."""
    return [f"alter @vdrive_{pin.lower()}[pwl] = [ {' '.join(f'{value:.6g}' for value in waves[pin])} ]"
            for pin in cell.inputs]


def preload(arc, state, vdd, end):
    """PWL points of the data pins that store the other value through the open latch and then take the side state,
    before the rising enable of a clocked arc."""
    cell = arc.cell
    before, after = {}, {}
    for pin, value in arc.loading(state).items():
        before.update(held(cell.name, pin, value, vdd, pin in cell.pairs))
    for pin, value in state.items():
        after.update(held(cell.name, pin, value, vdd, pin in cell.pairs))
    return {pin: [0, before[pin], LOAD_DATA, before[pin], LOAD_DATA + LOAD_EDGE, after[pin], end, after[pin]]
            for pin in after}


def edge_lines(arc, rising, slew, vdd, levels, state=None):
    """The end of one input edge and the alter lines that drive it, the other inputs held at their levels."""
    edges, _ = pair_edges(arc, rising, slew, vdd)
    end = edges[arc.pin][-2]
    waves = dict(edges, **{pin: [0, volts, end, volts] for pin, volts in levels.items()})
    if loaded(arc, rising):
        waves.update(preload(arc, state, vdd, end))
        # open the enable at first and close it before the data changes
        for pin, points in edges.items():
            waves[pin] = [0, points[5], LOAD_CLOSE, points[5], LOAD_CLOSE + LOAD_EDGE, points[1], *points[2:]]
    return end, drive_lines(arc.cell, waves)


def deck(arc, corner, rising, netlists, fixture_text=None):
    """One ngspice deck that runs every side state, slew and load point of one input edge, in the configured fixture
    unless given other fixture lines."""
    cell, settings = arc.cell, CORNERS[corner]
    inputs = [pin.lower() for pin in cell.inputs]
    outputs = [pin.lower() for pin in cell.outputs]
    states = arc.side_states()
    release = released(arc, rising)
    # An enabled output starts at the other rail; a disabled one is timed by the current it drives into mid-supply.
    starts = [f".ic v({pin.lower()})={enabled_from(arc, pin, settings['vdd']):.6g}" for pin, way in release.items() if way > 0]
    holds = [pin.lower() for pin, way in release.items() if way < 0]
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
        *starts,
        *(line for pin in holds for line in (f"rhold_{pin} {pin} hold_{pin} 1e15",
                                              f"vhold_{pin} hold_{pin} 0 pwl(0 {{vdd/2}} 1 {{vdd/2}})")),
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
            end, drive = edge_lines(arc, rising, slew, settings["vdd"], levels, state)
            lines += drive
            lines += [f"alter cload_{pin} = {load:.6g}" for pin in outputs]
            lines += [
                f"tran {STEP:.3g} {end:.6g} {saved_from(arc, rising):.6g} {STEP * 10:.3g}",
                f"wrdata {point_name(state_index, index)} {saved}",
                "destroy all",
            ]
        for slew_index, slew in enumerate(SLEWS if holds else []):
            end, drive = edge_lines(arc, rising, slew, settings["vdd"], levels)
            lines += drive
            lines += [f"alter rhold_{pin} = 1" for pin in holds]
            lines += [
                f"tran {STEP:.3g} {end:.6g} 0 {STEP * 10:.3g}",
                f"wrdata {hold_name(state_index, slew_index)} time {' '.join(f'i(vhold_{pin})' for pin in holds)}",
                "destroy all",
            ]
            lines += [f"alter rhold_{pin} = 1e15" for pin in holds]

        # sweep each released output from rail to rail and back with its load taken off, for its capacitance
        if holds:
            vdd = settings["vdd"]
            edges, _ = pair_edges(arc, rising, SLEWS[0], vdd)
            released_at = edges[arc.pin][-4]
            sweep = release_sweep(released_at, vdd)
            waves = dict(edges, **{pin: [0, volts, sweep[-2], volts] for pin, volts in levels.items()})
            waves[arc.pin] = edges[arc.pin][:-2] + [sweep[-2], edges[arc.pin][-1]]
            lines += drive_lines(cell, waves)
            lines += [line for pin in holds for line in (
                f"alter rhold_{pin} = 1", f"alter cload_{pin} = 1e-21",
                f"alter @vhold_{pin}[pwl] = [ {' '.join(f'{value:.6g}' for value in sweep)} ]")]
            lines += [
                f"tran {STEP:.3g} {sweep[-2]:.6g} 0 {STEP * 10:.3g}",
                f"wrdata {sweep_name(state_index)} time {' '.join(f'i(vhold_{pin})' for pin in holds)}",
                "destroy all",
            ]
            lines += [f"alter rhold_{pin} = 1e15" for pin in holds]

        # take the standing power of the whole input state before and after the edge at its operating point,
        # because a heavy load may still be charging at the end of a run and a released output floats
        # A latch takes it from the waveforms instead, because its operating point can be the balanced one.
        for side, whole in zip(SIDES, [] if cell.latch else edge_states(arc, state, rising)):
            levels_whole = {}
            for pin, value in whole.items():
                levels_whole.update(held(cell.name, pin, value, settings["vdd"], pin in cell.pairs))
            lines += [f"alter @vdrive_{pin.lower()}[pwl] = [ 0 {volts:.6g} 1 {volts:.6g} ]"
                      for pin, volts in levels_whole.items()]
            lines += ["op", f"let standing_{state_index}_{side} = {settings['vdd']} * -i(vvdd)",
                      f"print standing_{state_index}_{side}", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def saved_from(arc, rising):
    """The time from which a run saves its waveforms: just before the edge after a latch is loaded, else from 0."""
    return CLOCKED_START - START if loaded(arc, rising) else 0.0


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


RELEASED = 0.1


def disable_time(time, amperes, start_time):
    """When the current that an output drives into mid-supply has fallen to a tenth of what it was before the edge,
    and how long it took to fall from nine tenths to one tenth."""
    before = abs(amperes[0])
    if before < 1e-6:
        raise CharacteriseError("a three-state output drives no current before it is disabled")
    at = crossing(time, np.abs(amperes), RELEASED * before, False)
    began = crossing(time, np.abs(amperes), (1 - RELEASED) * before, False)
    if at is None or began is None:
        raise CharacteriseError("a three-state output still drives at the end of the run")
    return at - start_time, at - began


def excursion(volts):
    """The furthest an output that its function holds moved from where it started, and where it ended, in volts."""
    return float(np.max(np.abs(volts - volts[0]))), float(abs(volts[-1] - volts[0]))


def measure(arc, corner, rising, folder):
    """Every side state at every point of one input edge, from the waveforms of its run."""
    cell, settings = arc.cell, CORNERS[corner]
    vdd = settings["vdd"]
    points = []
    release = released(arc, rising)
    for index, (slew, load) in enumerate(grid(cell)):
        _, start = pair_edges(arc, rising, slew, vdd)
        found = []
        for state_index, state in enumerate(arc.side_states()):
            wave = read_wave(Path(folder) / point_name(state_index, index))
            time = wave["time"]
            moves = {pin: 0 if pin in release else arc.motion(state, pin, rising) for pin in cell.outputs}
            capacitance_released = {}
            outputs = {pin: edge(time, wave[f"v({pin.lower()})"], start) for pin in cell.outputs if moves[pin]}
            for pin, way in release.items():
                if way > 0:
                    outputs[pin] = edge(time, wave[f"v({pin.lower()})"], start)
                    if outputs[pin]["rising"] != bool(arc.value(state, pin)):
                        raise CharacteriseError(f"{cell.name} at {corner}: {pin} is enabled to the wrong level "
                                                f"in {state_key(state)} at point {index}")
                else:
                    hold = read_wave(Path(folder) / hold_name(state_index, SLEWS.index(slew)))
                    delay, letting_go = disable_time(hold["time"], hold[f"i(vhold_{pin.lower()})"], start)
                    outputs[pin] = {"rising": not arc.value(state, pin), "released": True, "delay": delay,
                                    "slew": letting_go}
                    swept = read_wave(Path(folder) / sweep_name(state_index))
                    edges, _ = pair_edges(arc, rising, SLEWS[0], vdd)
                    capacitance_released[pin] = released_capacitance(
                        swept["time"], swept[f"i(vhold_{pin.lower()})"], vdd, edges[arc.pin][-4])
            glitches = {}
            for pin, move in moves.items():
                if pin in release:
                    continue
                if move and outputs[pin]["rising"] != (move > 0):
                    raise CharacteriseError(f"{cell.name} at {corner}: {pin} moves against its function "
                                            f"in {state_key(state)} at point {index}")
                if not move:
                    # A held output may pulse while the cell resolves, but it must end where it started.
                    peak, end = excursion(wave[f"v({pin.lower()})"])
                    if end >= 0.1 * vdd:
                        raise CharacteriseError(f"{cell.name} at {corner}: {pin} moves against its function "
                                                f"in {state_key(state)} at point {index}")
                    if peak >= 0.1 * vdd:
                        glitches[pin] = peak

            # Take energy as the supplies deliver it beyond their standing current, less the loads' C VDD^2 / 2.
            drawn = vdd * -charge(time, wave["i(vvdd)"])
            energy = drawn - sum(not output.get("released") for output in outputs.values()) * load * vdd ** 2 / 2
            capacitance = {}
            for pin in edge_pins(arc):
                low, high = input_levels(cell.name, pin, vdd)
                capacitance[pin] = abs(charge(time, wave[f"i(vdrive_{pin.lower()})"])) / (high - low)

            # Record the standing power before and after the edge under the whole input state.
            ordered = lambda values: {pin: values[pin] for pin in cell.logic_inputs}
            if cell.latch:
                drawn_at = (vdd * -wave["i(vvdd)"][0], vdd * -wave["i(vvdd)"][-1])
                standing = {state_key(ordered(whole)): float(watts)
                            for watts, whole in zip(drawn_at, edge_states(arc, state, rising))}
            else:
                standing = {state_key(ordered(whole)): standing_power(folder, state_index, side)
                            for side, whole in zip(SIDES, edge_states(arc, state, rising))}

            # find where a complementary pair of outputs cross, for the datasheet and the delay study
            crossed = None
            true, complement = cell.output, cell.output + "_N"
            if complement in outputs and moves[true] == -moves[complement] != 0:
                follows = moves[true] > 0
                crossed = crossing(time, wave[f"v({true.lower()})"] - wave[f"v({complement.lower()})"], 0.0, follows)
                if crossed is None:
                    raise CharacteriseError(f"{cell.name} at {corner}: the outputs do not cross in {state_key(state)} "
                                            f"at point {index}")
                crossed -= start
            found.append({"state": state, "outputs": outputs, "energy": energy, "crossing": crossed,
                          "capacitance": capacitance, "standing": standing, "glitches": glitches,
                          "released_capacitance": capacitance_released})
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
    parser.add_argument("--table", default=str(cells.DEFAULT))
    parser.add_argument("--extracted", help="folder of the netlists to simulate, instead of build/extracted")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        try:
            arc = find_arc(args.arc, cells.load(args.table))
        except cells.CellError as error:
            raise CharacteriseError(str(error))
        print(f"characterise: {args.arc} {args.edge} at {args.corner}, {len(arc.side_states())} side states")
        points = run(arc, args.corner, args.edge == "rise", out.with_suffix(""), extracted=args.extracted)
        out.write_text(json.dumps({"cell": arc.cell.name, "pin": arc.pin, "when": arc.when, "corner": args.corner,
                                   "edge": args.edge, "points": points}, indent=1))
        print(f"characterise: wrote {out} with {len(points)} points")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
