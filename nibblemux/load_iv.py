# DCL load curve figures
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
MIN_POINTS = 20
BAND = 0.1


class LoadError(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise LoadError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def read_curve(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoadError(f"cannot read {path}: {error.strerror}")
    points = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            point = (float(fields[0]), float(fields[1]))
            if not np.all(np.isfinite(point)):
                raise ValueError
        except (ValueError, IndexError):
            raise LoadError(f"{path}:{number}: not two finite numbers: {line.strip()!r}")
        points.append(point)
    if len(points) < MIN_POINTS:
        raise LoadError(f"{path}: {len(points)} points, at least {MIN_POINTS} needed")
    voltage, current = np.array(points).T
    if np.any(np.diff(voltage) <= 0):
        raise LoadError(f"{path}: the voltage does not strictly increase")
    return voltage, current


def widest_plateau(voltage, current, level):
    inside = np.abs(current - level) <= BAND * level
    edges = np.diff(np.concatenate(([0], inside.astype(int), [0])))
    starts, ends = np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1
    if starts.size == 0:
        return None
    widest = np.argmax(voltage[ends] - voltage[starts])
    return starts[widest], ends[widest]


def flattest_point(voltage, current):
    slope = np.abs((current[2:] - current[:-2]) / (voltage[2:] - voltage[:-2]))
    candidates = np.flatnonzero(current[1:-1] > 0)
    if candidates.size == 0:
        raise LoadError("no inner point carries a positive current")
    return 1 + candidates[np.argmin(slope[candidates])]


def figures(data, iref):
    """Plateau width and level error of one swept curve, with the notes that lead to them."""
    voltage, current = read_curve(data)
    level = iref / 2
    notes = [f"* {len(voltage)} points from {data}, I0/2 = {level:.6g} A"]

    # find the widest run inside the band
    plateau = widest_plateau(voltage, current, level)
    if plateau is None:
        width = 0.0
        notes.append("* plateau none")
    else:
        width = 1000 * (voltage[plateau[1]] - voltage[plateau[0]])
        notes.append(f"* plateau from {voltage[plateau[0]]:.6g} to {voltage[plateau[1]]:.6g} V")

    # take the level at the least slope
    flat = flattest_point(voltage, current)
    notes.append(f"* flattest at {voltage[flat]:.6g} V, {current[flat]:.6g} A")
    return {"plateau_mv": width, "level_err_pct": 100 * abs(current[flat] - level) / level}, notes


def report(data, iref):
    found, notes = figures(data, iref)
    return notes + [f"{name} = {value:.6g}" for name, value in found.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="plateau width and level of a DCL load curve")
    parser.add_argument("--data", help="wrdata file of the sweep (default $SIGNOFF_DIR/load_iv.txt)")
    parser.add_argument("--iref", help="I0, a SPICE number (default $SIGNOFF_IREF)")
    args = parser.parse_args(argv)
    try:
        directory = os.environ.get("SIGNOFF_DIR")
        data = args.data if args.data is not None else directory and str(Path(directory) / "load_iv.txt")
        iref_text = args.iref if args.iref is not None else os.environ.get("SIGNOFF_IREF")
        if data is None or iref_text is None:
            raise LoadError("give --data and --iref, or set SIGNOFF_DIR and SIGNOFF_IREF")
        iref = spice_number(iref_text)
        if iref <= 0:
            raise LoadError(f"I0 of {iref_text} is not positive")
        for line in report(data, iref):
            print(line)
    except LoadError as error:
        print(f"load_iv: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
