# Duty-cycle distortion of a converter on a data pattern
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .characterise import CharacteriseError, read_wave

# edges of the first two bits fall in the settling of the bench
SKIP = 2
MIN_EDGES = 20


class DutyCycleError(Exception):
    pass


def crossings(time, volts, level):
    """Times and senses (+1 rising) of every crossing of level, interpolated."""
    over = volts - level
    found = np.flatnonzero(np.sign(over[:-1]) * np.sign(over[1:]) < 0)
    at = time[found] + (time[found + 1] - time[found]) * over[found] / (over[found] - over[found + 1])
    return at, np.sign(over[found + 1])


def delays(time, difference, output):
    """Rise and fall delays of an output that follows the sign of a differential input, edge by edge.

    Every input crossing must be followed by exactly one output crossing of the same sense before the next input
    crossing; a lost, late or extra output edge is a bit error.
    """
    level = (np.max(output) + np.min(output)) / 2
    if np.max(output) - np.min(output) < 0.5 * np.max(output):
        raise DutyCycleError("the output does not swing")
    inputs, input_senses = crossings(time, difference, 0.0)
    outputs, output_senses = crossings(time, output, level)
    if len(inputs) < MIN_EDGES + SKIP:
        raise DutyCycleError(f"{len(inputs)} input edges, at least {MIN_EDGES + SKIP} needed")
    rise, fall, errors = [], [], 0
    for index, (start, sense) in enumerate(zip(inputs, input_senses)):
        end = inputs[index + 1] if index + 1 < len(inputs) else time[-1]
        inside = (outputs > start) & (outputs <= end)
        if np.count_nonzero(inside) != 1 or output_senses[inside][0] != sense:
            errors += 1
            continue
        if index >= SKIP:
            (rise if sense > 0 else fall).append(outputs[inside][0] - start)
    # an output edge before the first input edge is the bench settling, not data
    return np.array(rise), np.array(fall), errors


def report(path):
    try:
        wave = read_wave(path)
        time, difference, output = wave["time"], wave["v(in)"] - wave["v(in_n)"], wave["v(out)"]
    except CharacteriseError as error:
        raise DutyCycleError(str(error))
    except KeyError as error:
        raise DutyCycleError(f"{path} lacks the column {error}")
    rise, fall, errors = delays(time, difference, output)
    if not len(rise) or not len(fall):
        raise DutyCycleError("no rising or no falling edge was timed")
    return {"rise_ps": 1e12 * rise.mean(), "fall_ps": 1e12 * fall.mean(), "dcd_ps": 1e12 * (rise.mean() - fall.mean()),
            "rise_spread_ps": 1e12 * np.ptp(rise), "fall_spread_ps": 1e12 * np.ptp(fall), "bit_errors": errors,
            "edges": len(rise) + len(fall)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="rise and fall delays of OUT on a pattern, and their difference")
    parser.add_argument("--wave", default=None, help="wrdata file (default: dcd.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.wave) if args.wave else Path(os.environ.get("SIGNOFF_DIR", ".")) / "dcd.txt"
    try:
        figures = report(path)
    except DutyCycleError as error:
        print(f"duty_cycle: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
