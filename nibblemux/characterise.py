# DCL cell characteriser
import argparse
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import spice

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 25, "library": "nibblemux_tt_1p20V_25C"},
    "ss": {"process": "ss", "vdd": 1.08, "temp": 125, "library": "nibblemux_ss_1p08V_125C"},
}
SLEWS = [0.02e-9, 0.1e-9, 0.25e-9, 0.5e-9, 1.0e-9]
LOADS = [0.5e-15, 1e-15, 2e-15, 4e-15, 8e-15]
THRESHOLD, SLEW_LOW, SLEW_HIGH = 0.5, 0.2, 0.8
SETTLE = 20e-9
START = 0.3e-9
STEP = 10e-12

# DCL cells, their input pair, and the outputs that follow and oppose it
CELLS = {
    "dcl_buf": {"pair": ("A", "A_N"), "follows": "OUT", "opposes": "OUT_N"},
}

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


def input_levels(cell):
    """Low and high level of the true input of the pair."""
    levels = configured(cell).get("levels", {}).get(CELLS[cell]["pair"][0])
    if not (isinstance(levels, list) and len(levels) == 2 and all(isinstance(value, (int, float)) for value in levels)
            and levels[0] < levels[1]):
        raise CharacteriseError(f"{CONFIG.relative_to(ROOT)} gives {cell} no numeric levels for its inputs")
    return float(levels[0]), float(levels[1])


def ports(cell):
    found = configured(cell).get("ports", "").split()
    if not found:
        raise CharacteriseError(f"{CONFIG.relative_to(ROOT)} gives {cell} no ports")
    return " ".join(found)


def ramp(low, high, slew, rising):
    """PWL points of a straight input edge whose 20-80% time is slew, and the time of its midpoint."""
    length = slew / (SLEW_HIGH - SLEW_LOW)
    first, last = (low, high) if rising else (high, low)
    points = [0, first, START, first, START + length, last, START + length + SETTLE, last]
    return points, START + length / 2


def deck(cell, corner, rising, netlists):
    """One ngspice deck that runs every slew and load point of one input edge."""
    spec, settings = CELLS[cell], CORNERS[corner]
    low, high = input_levels(cell)
    true, complement = spec["pair"]
    lines = [
        f"* {cell} {true} {'rise' if rising else 'fall'} at {corner}",
        f".lib cornerMOSlv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17",
        *(f'.include "{path}"' for path in netlists),
        f"xdut {ports(cell).lower()} {cell}",
        f"vvdd vdd 0 {settings['vdd']}",
        "vvss vss 0 0",
        "vvlow vlow 0 0",
        fixture(cell),
        f"v{true.lower()} {true.lower()} 0 pwl(0 {low if rising else high} 1 {low if rising else high})",
        f"v{complement.lower()} {complement.lower()} 0 pwl(0 {high if rising else low} 1 {high if rising else low})",
        f"cload_{spec['follows'].lower()} {spec['follows'].lower()} 0 1f",
        f"cload_{spec['opposes'].lower()} {spec['opposes'].lower()} 0 1f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    saved = f"v({true.lower()}) v({complement.lower()}) v({spec['follows'].lower()}) v({spec['opposes'].lower()}) " \
            f"i(vvdd) i(vvss) i(vvlow) i(v{true.lower()}) i(v{complement.lower()})"
    for index, (slew, load) in enumerate((slew, load) for slew in SLEWS for load in LOADS):
        points, _ = ramp(low, high, slew, rising)
        other, _ = ramp(low, high, slew, not rising)
        lines += [
            f"alter @v{true.lower()}[pwl] = [ {' '.join(f'{value:.6g}' for value in points)} ]",
            f"alter @v{complement.lower()}[pwl] = [ {' '.join(f'{value:.6g}' for value in other)} ]",
            f"alter cload_{spec['follows'].lower()} = {load:.6g}",
            f"alter cload_{spec['opposes'].lower()} = {load:.6g}",
            f"tran {STEP:.3g} {points[-2]:.6g} 0 {STEP * 10:.3g}",
            f"wrdata point{index}.txt {saved}",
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


def measure(cell, corner, rising, folder):
    """Every point of one input edge, from the waveforms of its run."""
    spec, settings = CELLS[cell], CORNERS[corner]
    low, high = input_levels(cell)
    true, complement = (name.lower() for name in spec["pair"])
    vdd = settings["vdd"]
    points = []
    for index, (slew, load) in enumerate((slew, load) for slew in SLEWS for load in LOADS):
        wave = read_wave(Path(folder) / f"point{index}.txt")
        time = wave["time"]
        _, start = ramp(low, high, slew, rising)
        outputs = {pin: edge(time, wave[f"v({pin.lower()})"], start) for pin in (spec["follows"], spec["opposes"])}
        if outputs[spec["follows"]]["rising"] != rising or outputs[spec["opposes"]]["rising"] == rising:
            raise CharacteriseError(f"{cell} at {corner}: an output moves against its function at point {index}")

        # Take energy as the supplies deliver it beyond their standing current, less the loads' C VDD^2 / 2.
        drawn = vdd * -charge(time, wave["i(vvdd)"])
        energy = drawn - len(outputs) * load * vdd ** 2 / 2
        swing = high - low
        capacitance = {spec["pair"][0]: abs(charge(time, wave[f"i(v{true})"])) / swing,
                       spec["pair"][1]: abs(charge(time, wave[f"i(v{complement})"])) / swing}
        standing = -vdd * wave["i(vvdd)"][0]

        # find where the pair of outputs cross, for the datasheet and the delay study
        difference = wave[f"v({spec['follows'].lower()})"] - wave[f"v({spec['opposes'].lower()})"]
        crossed = crossing(time, difference, 0.0, rising)
        if crossed is None:
            raise CharacteriseError(f"{cell} at {corner}: the outputs do not cross at point {index}")
        points.append({"slew": slew, "load": load, "outputs": outputs, "energy": energy, "crossing": crossed - start,
                       "capacitance": capacitance, "standing": float(standing)})
    return points


def run(cell, corner, rising, folder):
    """Write and run the deck of one input edge, then measure it; one ngspice thread."""
    folder = Path(folder)
    netlists = [ROOT / "build" / "extracted" / f"{name}.spice" for name in (cell, "dcl_bias")]
    for path in netlists:
        if not path.is_file():
            raise CharacteriseError(f"{path.relative_to(ROOT)} is missing; run signoff extract first")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("point*.txt"):
        stale.unlink()
    try:
        spice.prepare(folder)
    except FileNotFoundError as error:
        raise CharacteriseError(str(error))
    (folder / "deck.sp").write_text(deck(cell, corner, rising, netlists))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment())
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise CharacteriseError(f"ngspice failed in {folder}: {(errors or ['exit ' + str(result.returncode)])[0]}")
    return measure(cell, corner, rising, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise one input edge of a DCL cell at one corner")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("edge", choices=("rise", "fall"))
    parser.add_argument("--out", required=True, help="JSON file of the results; the run folder sits beside it")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        print(f"characterise: {args.cell} {args.edge} at {args.corner}")
        points = run(args.cell, args.corner, args.edge == "rise", out.with_suffix(""))
        out.write_text(json.dumps({"cell": args.cell, "corner": args.corner, "edge": args.edge, "points": points}, indent=1))
        print(f"characterise: wrote {out} with {len(points)} points")
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
