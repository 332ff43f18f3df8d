# Latch constraints
import argparse
import itertools
import json
import math
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import cells, spice
from .characterise import (CORNERS, LOADS, ROOT, SLEW_HIGH, SLEW_LOW, SLEWS, THRESHOLD, CharacteriseError, configured,
                           crossing, fixture, held, ports, read_wave)

# table points, and the load at which signoff simulates a constraint
SLEW_POINTS = [SLEWS[0], SLEWS[2], SLEWS[4]]
LOAD = LOADS[0]

# criteria
PUSH_OUT = 0.01
GLITCH = 0.1
SHORT = 0.3

# search
RESOLUTION = 10e-12
RUNS = 3
MOST_RUNS = 8
FIRST_COPIES = 12
MOST_COPIES = 30
MARGIN = 0.5e-9
DRIFT = 0.5
KNOWN_DRIFT = 0.1
SETUP_WINDOW = (-0.5e-9, 4e-9)
HOLD_WINDOW = (-4e-9, 1e-9)
PULSE_WINDOW = (0.1e-9, 5e-9)

# deck timing
FIRST = 0.2e-9
LOAD_EDGE = 0.1e-9
LOAD_DATA = 0.5e-9
SETTLE = 2e-9
AFTER = 6e-9
STEP = 10e-12
MAX_STEP = 1e-9
BIAS = ("VBP", "VBN")


def length(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def shorter(value):
    """The value 30% short of a constraint: earlier data for setup and hold, a narrower pulse."""
    return value - SHORT * abs(value)


class Copy:
    """One latch of a deck: the value that it tries for each search, the waves of its inputs, the midpoint of the
    edge that its delay is taken from and the end of its last input edge."""

    def __init__(self, tries, waves, edge_at, last):
        self.tries = tries
        self.waves = waves
        self.edge_at = edge_at
        self.last = last


# waves

def pin_waves(cell, pin, first, events, vdd):
    """PWL points of both pins of a pair, or of one CMOS input, that start at a logic value and take each
    (midpoint, slew, value) event in turn."""
    paired = pin in cell.pairs
    waves = {name: [0.0, volts] for name, volts in held(cell.name, pin, first, vdd, paired).items()}
    for middle, slew, value in events:
        begin, end = middle - length(slew) / 2, middle + length(slew) / 2
        for name, volts in held(cell.name, pin, value, vdd, paired).items():
            if begin <= waves[name][-2] or begin <= 0:
                raise CharacteriseError(f"{cell.name}: the edges of {name} overlap in a constraint deck")
            waves[name] += [begin, waves[name][-1], end, volts]
    return waves


def pulse_waves(cell, pin, middle, width, slew, vdd):
    """PWL points of an enable that closes fast at FIRST and then opens for a pulse whose edges have the given slew
    and midpoints width apart; a pulse narrower than its edges is a triangle short of the high level. Without a
    width the enable stays open."""
    paired = pin in cell.pairs
    ramp = length(slew)
    rise = middle - ramp / 2
    fall = rise + width if width is not None else math.inf
    waves = {}
    for name, low in held(cell.name, pin, 0, vdd, paired).items():
        high = held(cell.name, pin, 1, vdd, paired)[name]
        share = lambda at: min(max((at - rise) / ramp, 0.0), 1.0, max(1.0 - (at - fall) / ramp, 0.0))
        times = {rise, rise + ramp} if width is None else \
            {rise, min(rise + ramp, fall), max(rise + ramp, fall), fall + ramp, (rise + fall + ramp) / 2}
        points = [0.0, high, FIRST, high, FIRST + LOAD_EDGE, low]
        for at in sorted(time for time in times if time >= rise):
            if at <= points[-2]:
                raise CharacteriseError(f"{cell.name}: the pulse on {name} starts before the latch is loaded")
            points += [at, low + (high - low) * share(at)]
        waves[name] = points
    return waves


def held_waves(cell, state, vdd):
    """Waves that hold the pins of a side state."""
    waves = {}
    for pin, value in state.items():
        waves.update({name: [0.0, volts] for name, volts in held(cell.name, pin, value, vdd, pin in cell.pairs).items()})
    return waves


def extended(waves, stop):
    """Every wave held at its last value until the end of the run."""
    return {pin: points + [stop, points[-1]] if points[-2] < stop else points for pin, points in waves.items()}


# decks

def deck(cell, corner, copies, stop, netlists, title):
    """One ngspice deck of many copies of the latch, each with its own inputs and loads.

    Every copy's bias rails follow the one fixture through ideal buffers (E sources). In decks of 10 and 18 copies
    of dcl_latch at tt, copies that shared the rails moved each other's delay from D by 1% to 2%, as much as the
    push-out that setup allows, and a fixture for each copy made the run 2.5 times slower. The buffers made that
    delay 0.15% to 0.4% shorter than a fixture of its own, alike in a copy and in its reference.
    """
    if len(copies) > MOST_COPIES:
        raise CharacteriseError(f"{len(copies)} copies of {cell.name} in one deck, more than {MOST_COPIES}")
    settings = CORNERS[corner]
    logic = set(cell.inputs) | set(cell.outputs)
    lines = [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        ".option method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-17",
        *(f'.include "{path}"' for path in netlists),
        f"vvdd vdd 0 {settings['vdd']}",
        "vvss vss 0 0",
        "vvlow vlow 0 0",
        fixture(cell.name),
    ]
    saved = []
    for index, copy in enumerate(copies):
        node = lambda pin: f"{pin.lower()}_{index}" if pin in logic or pin in BIAS else pin.lower()
        waves = extended(copy.waves, stop)
        if set(waves) != set(cell.inputs):
            raise CharacteriseError(f"{cell.name}: copy {index} drives {sorted(waves)}, not every input")
        lines += [f"e{node(rail)} {node(rail)} 0 {rail.lower()} 0 1" for rail in BIAS]
        lines += [f"v{node(pin)} {node(pin)} 0 pwl({' '.join(f'{value:.6g}' for value in waves[pin])})"
                  for pin in cell.inputs]
        lines.append(f"xcopy_{index} {' '.join(node(pin) for pin in ports(cell.name).split())} {cell.name}")
        lines += [f"cload_{node(pin)} {node(pin)} 0 {LOAD:.6g}" for pin in cell.outputs]
        saved += [f"v({node(pin)})" for pin in cell.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
              f"wrdata copies.txt {' '.join(saved)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(cell, corner, copies, folder, netlists, title, timeout=None):
    """Run one deck of copies in a folder of its own, until AFTER past the last input edge of any copy; the time
    axis and each copy's outputs."""
    folder = Path(folder)
    stop = max(copy.last for copy in copies) + AFTER
    try:
        spice.prepare(folder)
    except FileNotFoundError as error:
        raise CharacteriseError(str(error))
    (folder / "copies.txt").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck(cell, corner, copies, stop, netlists, title))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=spice.environment(), timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"ngspice ran out of time in {folder}")
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise CharacteriseError(f"ngspice failed in {folder}: {(errors or ['exit ' + str(result.returncode)])[0]}")
    return outputs_of(cell, folder / "copies.txt", len(copies), stop)


def outputs_of(cell, path, count, stop):
    wave = read_wave(path)
    try:
        found = [{pin: wave[f"v({pin.lower()}_{index})"] for pin in cell.outputs} for index in range(count)]
    except KeyError as error:
        raise CharacteriseError(f"{path} lacks {error}")
    if wave["time"][-1] < stop * 0.999:
        raise CharacteriseError(f"{path} ends at {wave['time'][-1]:.4g} s, before {stop:.4g} s")
    return wave["time"], found


# judging one copy

def bands(cell):
    """{output: (highest low level, lowest high level)} from the sign-off configuration's levels."""
    found = {}
    for pin in cell.outputs:
        levels = configured(cell.name).get("levels", {}).get(pin)
        if not (isinstance(levels, list) and len(levels) == 2 and all(isinstance(value, (int, float)) for value in levels)
                and levels[0] < levels[1]):
            raise CharacteriseError(f"the sign-off configuration gives {cell.name} no levels for {pin}")
        found[pin] = (float(levels[0]), float(levels[1]))
    return found


def high(volts, band):
    """Whether a level is high (True) or low (False) by an output's stated levels; neither is an error."""
    if volts >= band[1]:
        return True
    if volts <= band[0]:
        return False
    raise CharacteriseError(f"an output starts at {volts:.3f} V, between its levels {band[0]:g} and {band[1]:g} V")


def inside(volts, band, is_high):
    return volts >= band[1] if is_high else volts <= band[0]


def kept(outputs, limits):
    """Whether every output stays at the level that it started at: a low output never rises over its highest low
    level, nor a high one falls under its lowest high level."""
    for pin, volts in outputs.items():
        started = high(volts[0], limits[pin])
        if not all(inside(value, limits[pin], started) for value in (float(np.min(volts)), float(np.max(volts)))):
            return False
    return True


def middle_time(time, volts, old, new):
    return crossing(time, volts, old + THRESHOLD * (new - old), new > old)


def other_level(outputs, pin):
    """Where an output goes when the latch takes the other value: where its complement started."""
    complement = pin[:-2] if pin.endswith("_N") else pin + "_N"
    return float(outputs[complement][0])


def push_out(time, outputs, edge_at, reference):
    """How much later than the reference delay each output reaches its midpoint, the worst as a share of it."""
    worst = -math.inf
    for pin, volts in outputs.items():
        middle = middle_time(time, volts, float(volts[0]), other_level(outputs, pin))
        if middle is None:
            return math.inf
        worst = max(worst, (middle - edge_at) / reference[pin] - 1)
    return worst


def reversal(volts, rising):
    """The furthest an output moves back against its edge."""
    if rising:
        return float(np.max(np.maximum.accumulate(volts) - volts))
    return float(np.max(volts - np.minimum.accumulate(volts)))


def stored(time, outputs, limits, edge_at=None, reference=None):
    """Whether every output takes the other level and keeps it: it ends at that level, never moves back by more
    than GLITCH of the gap between its levels and, given reference delays, reaches its midpoint at most PUSH_OUT
    later.

    The enable's edge couples about 10 mV into an output, so a glitch is judged by the size of a reversal rather
    than by an output that dips back out of its level while it crosses it.
    """
    for pin, volts in outputs.items():
        low, top = limits[pin]
        goes_high = not high(volts[0], limits[pin])
        if not inside(float(volts[-1]), limits[pin], goes_high) or reversal(volts, goes_high) > GLITCH * (top - low):
            return False
    return reference is None or push_out(time, outputs, edge_at, reference) <= PUSH_OUT


def delays(time, outputs, limits, edge_at):
    """Delay of each output from an edge to its midpoint, for a copy that must store the other value."""
    if not stored(time, outputs, limits):
        raise CharacteriseError("the reference copy does not store the other value")
    return {pin: middle_time(time, volts, float(volts[0]), other_level(outputs, pin)) - edge_at
            for pin, volts in outputs.items()}


# search

def bracket(tried):
    """(last failing, first working) of a search that works from some value up; 'up' when its largest value fails
    and 'down' when every value works. A failure above a working value moves the bracket over it."""
    ordered = sorted(tried.items())
    if not ordered or not ordered[-1][1]:
        return "up"
    first = len(ordered) - 1
    while first > 0 and ordered[first - 1][1]:
        first -= 1
    if first == 0:
        return "down"
    return ordered[first - 1][0], ordered[first][0]


def next_values(tried, window, runs_left, count=FIRST_COPIES):
    """The values that one search tries next: across its window at first, beyond its ends while the bracket lies
    outside, then inside the bracket, evenly, with as few copies as reach RESOLUTION in the runs left."""
    if not tried:
        return list(np.linspace(window[0], window[1], count))
    span = window[1] - window[0]
    found = bracket(tried)
    if found == "up":
        return [max(tried) + span * (index + 1) / count for index in range(count)]
    if found == "down":
        return [min(tried) - span * (index + 1) / count for index in range(count)]
    failing, working = found
    steps = (working - failing) / RESOLUTION
    if steps <= 1 + 1e-6:
        return []
    copies = min(MOST_COPIES // 2, math.ceil(steps ** (1 / max(runs_left, 1)) - 1e-6) - 1)
    return [failing + (working - failing) * (index + 1) / (copies + 1) for index in range(max(copies, 1))]


def result(tried, what):
    found = bracket(tried)
    if isinstance(found, str):
        raise CharacteriseError(f"the search of {what} ended without a bracket")
    return found[1]


def predicted(done, point, default):
    """A first window for one search at a point, from the points already found: the nearest one's value moved
    along each slew by the change that two found points give for it. The window is widened by DRIFT of the change
    of the edges' lengths, or by KNOWN_DRIFT along a slew whose change is known."""
    if not done:
        return default
    lengths = lambda other: (length(other[0]), length(other[1]))
    distance = lambda other: sum(abs(a - b) for a, b in zip(lengths(other), lengths(point)))
    nearest = min(done, key=distance)
    centre, half = done[nearest], MARGIN
    for axis in (0, 1):
        step = lengths(point)[axis] - lengths(nearest)[axis]
        if not step:
            continue
        pairs = [(first, second) for first in done for second in done
                 if first[1 - axis] == second[1 - axis] and length(first[axis]) < length(second[axis])]
        if pairs:
            first, second = min(pairs, key=lambda pair: distance(pair[0]) + distance(pair[1]))
            centre += (done[second] - done[first]) / (length(second[axis]) - length(first[axis])) * step
            half += KNOWN_DRIFT * abs(step)
        else:
            half += DRIFT * abs(step)
    return centre - half, centre + half


def side_state(cell, pin, value):
    """The data pins of a latch with the pin at a value and the others where the stored value follows the pin."""
    enable = cell.latch.enable
    others = [name for name in cell.latch.data if name != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        low = cells.evaluate(cell.function, dict(state, **{pin: 0, enable: 1}))
        top = cells.evaluate(cell.function, dict(state, **{pin: 1, enable: 1}))
        if low != top:
            return dict(state, **{pin: value})
    raise CharacteriseError(f"{cell.name}: the stored value never follows {pin}")


class Search:
    """The constraint searches of one run of the Makefile: its points, decks and results."""

    def __init__(self, cell, name, corner, folder, netlists, timeout=None):
        if not cell.latch or name not in cell.latch.runs():
            raise CharacteriseError(f"{cell.name} has no constraint run {name!r}")
        self.cell, self.name, self.corner = cell, name, corner
        self.vdd = CORNERS[corner]["vdd"]
        self.folder, self.netlists, self.timeout = Path(folder), netlists, timeout
        self.limits = bands(cell)
        self.kind = "pulse" if name.startswith("pulse_") else "window"
        if self.kind == "window":
            self.pin, _, edge = name.removeprefix("setup_hold_").rpartition("_")
            self.rising = edge == "rise"
        else:
            self.pin = cell.latch.data[0]
        self.decks = 0
        self.copies = 0

    def run(self, copies, label):
        folder = self.folder / f"run{self.decks}"
        self.decks += 1
        self.copies += len(copies)
        title = f"{self.cell.name} {self.name} at {self.corner}, {label}"
        return simulate(self.cell, self.corner, copies, folder, self.netlists, title, self.timeout)

    # setup and hold

    def window_copy(self, point, offset, data_at):
        """A latch open on the old data, whose data edge comes offset after its enable falls."""
        data = int(self.rising)
        state = side_state(self.cell, self.pin, data)
        clock_at = data_at - offset
        waves = pin_waves(self.cell, self.cell.latch.enable, 1, [(clock_at, point[1], 0)], self.vdd)
        waves.update(pin_waves(self.cell, self.pin, 1 - data, [(data_at, point[0], data)], self.vdd))
        waves.update(held_waves(self.cell, {pin: value for pin, value in state.items() if pin != self.pin}, self.vdd))
        last = max(data_at + length(point[0]) / 2, clock_at + length(point[1]) / 2)
        return Copy({"setup": -offset, "hold": offset}, waves, data_at, last)

    def reference_copy(self, point, data_at):
        """A latch that stays open, for the delay from the data edge that push-out is measured against."""
        data = int(self.rising)
        state = side_state(self.cell, self.pin, data)
        waves = pin_waves(self.cell, self.cell.latch.enable, 1, [], self.vdd)
        waves.update(pin_waves(self.cell, self.pin, 1 - data, [(data_at, point[0], data)], self.vdd))
        waves.update(held_waves(self.cell, {pin: value for pin, value in state.items() if pin != self.pin}, self.vdd))
        return Copy({}, waves, data_at, data_at + length(point[0]) / 2)

    @staticmethod
    def data_at(point, offsets):
        """The midpoint of every copy's data edge, late enough for the earliest enable edge to start after FIRST.
        The data edges are aligned, so that the copies switch together and the run takes few time points."""
        return FIRST + max(length(point[0]) / 2, length(point[1]) / 2 + max(offsets))

    def judge_window(self, time, outputs, copy, reference):
        return {"setup": stored(time, outputs, self.limits, copy.edge_at, reference),
                "hold": kept(outputs, self.limits)}

    def window_point(self, point, done):
        """Setup and hold at one point, from the same copies: each copy's offset tries minus itself as a setup and
        itself as a hold."""
        windows = {"setup": predicted(done["setup"], point, SETUP_WINDOW),
                   "hold": predicted(done["hold"], point, HOLD_WINDOW)}
        low, top = min(-windows["setup"][1], windows["hold"][0]), max(-windows["setup"][0], windows["hold"][1])
        tried = {"setup": {}, "hold": {}}
        reference = None
        for attempt in itertools.count():
            if attempt == 0:
                offsets = list(np.linspace(low, top, FIRST_COPIES))
            else:
                setups = next_values(tried["setup"], windows["setup"], RUNS - attempt)
                offsets = sorted({round(value, 15) for value in [-value for value in setups]
                                  + next_values(tried["hold"], windows["hold"], RUNS - attempt)})
            if not offsets:
                break
            if attempt == MOST_RUNS:
                raise CharacteriseError(f"{self.cell.name} {self.name}: no {RESOLUTION * 1e12:g} ps bracket after "
                                        f"{MOST_RUNS} runs at slews {point[0] * 1e9:g} and {point[1] * 1e9:g} ns")
            data_at = self.data_at(point, offsets)
            copies = [self.window_copy(point, offset, data_at) for offset in offsets]
            if reference is None:
                copies.append(self.reference_copy(point, data_at))
            time, found = self.run(copies, f"slews {point[0] * 1e9:g} and {point[1] * 1e9:g} ns, run {attempt + 1}")
            if reference is None:
                reference = delays(time, found[-1], self.limits, copies[-1].edge_at)
            for copy, outputs in zip(copies, found):
                if copy.tries:
                    for key, verdict in self.judge_window(time, outputs, copy, reference).items():
                        tried[key][copy.tries[key]] = verdict
        found = {key: result(tried[key], f"{key} at slews {point[0] * 1e9:g} and {point[1] * 1e9:g} ns")
                 for key in tried}
        return found, reference, attempt

    # pulse

    def pulse_copy(self, point, width, value):
        """A latch storing the other value, with new data, whose enable then opens for a pulse of this width
        (or stays open without one)."""
        state = side_state(self.cell, self.pin, value)
        loading = dict(state, **{self.pin: 1 - value})
        middle = FIRST + LOAD_EDGE + SETTLE + length(point[1]) / 2
        waves = pulse_waves(self.cell, self.cell.latch.enable, middle, width, point[1], self.vdd)
        for pin in state:
            events = [(FIRST + LOAD_DATA, LOAD_EDGE * (SLEW_HIGH - SLEW_LOW), state[pin])] if state[pin] != loading[pin] else []
            waves.update(pin_waves(self.cell, pin, loading[pin], events, self.vdd))
        last = middle + (width or 0.0) + length(point[1]) / 2
        return Copy({value: width} if width is not None else {}, waves, middle, last)

    def pulse_point(self, point, done):
        windows = {value: predicted(done[value], point, PULSE_WINDOW) for value in (0, 1)}
        tried = {0: {}, 1: {}}
        reference = {}
        for attempt in itertools.count():
            wanted = {value: [width for width in next_values(tried[value], windows[value], RUNS - attempt,
                                                              FIRST_COPIES // 2) if width > 0]
                      for value in tried}
            if not any(wanted.values()):
                break
            if attempt == MOST_RUNS:
                raise CharacteriseError(f"{self.cell.name} {self.name}: no {RESOLUTION * 1e12:g} ps bracket after "
                                        f"{MOST_RUNS} runs at slew {point[1] * 1e9:g} ns")
            copies = [self.pulse_copy(point, width, value) for value, widths in wanted.items() for width in widths]
            missing = [value for value in tried if value not in reference]
            copies += [self.pulse_copy(point, None, value) for value in missing]
            time, found = self.run(copies, f"slew {point[1] * 1e9:g} ns, run {attempt + 1}")
            for value, copy, outputs in zip(missing, copies[-len(missing):], found[-len(missing):]):
                reference[value] = delays(time, outputs, self.limits, copy.edge_at)
            for copy, outputs in zip(copies, found):
                if copy.tries:
                    (value, width), = copy.tries.items()
                    tried[value][width] = stored(time, outputs, self.limits, copy.edge_at, reference[value])
        found = {value: result(tried[value], f"the pulse storing {value} at slew {point[1] * 1e9:g} ns")
                 for value in tried}
        return found, reference, attempt

    # the whole table, then a check 30% short of every value

    def table(self):
        points = []
        if self.kind == "window":
            done = {"setup": {}, "hold": {}}
            for point in itertools.product(SLEW_POINTS, SLEW_POINTS):
                found, reference, runs = self.window_point(point, done)
                for key, value in found.items():
                    done[key][point] = value
                points.append({"data_slew": point[0], "clock_slew": point[1], **found, "reference": reference,
                               "runs": runs})
                print(f"constraints: {self.name} at {self.corner}, slews {point[0] * 1e9:g} and {point[1] * 1e9:g} ns: "
                      f"setup {found['setup'] * 1e9:.3f} ns, hold {found['hold'] * 1e9:.3f} ns in {runs} runs")
        else:
            done = {0: {}, 1: {}}
            for slew in SLEW_POINTS:
                point = (SLEWS[0], slew)
                found, reference, runs = self.pulse_point(point, done)
                for value, width in found.items():
                    done[value][point] = width
                points.append({"clock_slew": slew, "storing": {str(value): width for value, width in found.items()},
                               "reference": {str(value): delay for value, delay in reference.items()}, "runs": runs})
                print(f"constraints: {self.name} at {self.corner}, slew {slew * 1e9:g} ns: pulse "
                      f"{max(found.values()) * 1e9:.3f} ns (storing 0: {found[0] * 1e9:.3f}, 1: {found[1] * 1e9:.3f}) "
                      f"in {runs} runs")
        self.short(points)
        return points

    def short(self, points):
        """Check that the latch is disturbed 30% short of every value, as signoff requires, in one deck for each
        enable slew, because a search that brackets a late failure could return a value that works far shorter."""
        copies, checks = [], []
        for entry in points:
            if self.kind == "window":
                point = (entry["data_slew"], entry["clock_slew"])
                for key, sign in (("setup", -1), ("hold", 1)):
                    offset = sign * shorter(entry[key])
                    copies.append(self.window_copy(point, offset, self.data_at(point, [offset])))
                    checks.append((entry, key))
            else:
                for value in (0, 1):
                    copies.append(self.pulse_copy((SLEWS[0], entry["clock_slew"]),
                                                  shorter(entry["storing"][str(value)]), value))
                    checks.append((entry, value))
        for slew in SLEW_POINTS:
            batch = [index for index, (entry, _) in enumerate(checks) if entry["clock_slew"] == slew]
            if not batch:
                continue
            time, found = self.run([copies[index] for index in batch], f"30% short of each value at enable slew "
                                                                       f"{slew * 1e9:g} ns")
            for index, outputs in zip(batch, found):
                copy, (entry, key) = copies[index], checks[index]
                if key in ("setup", "hold"):
                    works = self.judge_window(time, outputs, copy, entry["reference"])[key]
                else:
                    works = stored(time, outputs, self.limits, copy.edge_at, entry["reference"][str(key)])
                what = key if key in ("setup", "hold") else f"pulse storing {key}"
                if works:
                    raise CharacteriseError(f"{self.cell.name} {self.name} at {self.corner}: the latch still works "
                                            f"30% short of its {what} at {entry}")
                entry.setdefault("disturbed_short", []).append(what)


def run(cell, name, corner, folder, extracted=None, timeout=None):
    """Search one constraint run of a latch and return its results."""
    extracted = Path(extracted).resolve() if extracted is not None else ROOT / "build" / "extracted"
    netlists = [extracted / f"{other}.spice" for other in (cell.name, "dcl_bias")]
    for path in netlists:
        if not path.is_file():
            raise CharacteriseError(f"{path} is missing; run signoff extract first")
    search = Search(cell, name, corner, folder, netlists, timeout)
    began = clock.monotonic()
    points = search.table()
    return {"cell": cell.name, "run": name, "corner": corner, "kind": search.kind, "pin": search.pin,
            "edge": ("rise" if search.rising else "fall") if search.kind == "window" else None,
            "slews": SLEW_POINTS, "load": LOAD, "points": points, "decks": search.decks, "copies": search.copies,
            "seconds": round(clock.monotonic() - began, 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="search the setup, hold or least pulse of a latch at one corner")
    parser.add_argument("run", help="CELL.RUN, as python3 -m nibblemux.cells constraints lists them")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--out", required=True, help="JSON file of the results; the run folders sit beside it")
    parser.add_argument("--table", default=str(cells.DEFAULT))
    parser.add_argument("--extracted", help="folder of the netlists to simulate, instead of build/extracted")
    args = parser.parse_args(argv)
    out = Path(args.out)
    cell_name, _, name = args.run.partition(".")
    try:
        try:
            cell = cells.load(args.table)[cell_name]
        except cells.CellError as error:
            raise CharacteriseError(str(error))
        print(f"constraints: {args.run} at {args.corner}")
        found = run(cell, name, args.corner, out.with_suffix(""), args.extracted)
        out.write_text(json.dumps(found, indent=1))
        print(f"constraints: wrote {out} from {found['decks']} decks of {found['copies']} copies in {found['seconds']} s")
    except CharacteriseError as error:
        print(f"constraints: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
