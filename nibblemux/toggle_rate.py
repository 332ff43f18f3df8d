# Eye and bit errors of a gate chain
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .characterise import CharacteriseError, read_wave

EYE = 0.30
PERIOD = 127
# the first bit starts from the operating point, not from a previous bit
FIRST_BIT = 1
SOURCE = ("v(a)", "v(a_n)")
# the dcl_buf between the source and the first gate of the chain
DRIVER = "in"
SUPPLY = "i(vdd_chain)"


class ToggleError(Exception):
    pass


def crossings(time, volts, level):
    """Times and senses (+1 rising) of every crossing of level, interpolated. A sample that sits exactly on the level
    counts as under it, because the midpoint of a PWL edge often lands on a time point."""
    above = volts > level
    found = np.flatnonzero(above[:-1] != above[1:])
    over = volts - level
    at = time[found] + (time[found + 1] - time[found]) * over[found] / (over[found] - over[found + 1])
    return at, np.where(above[found + 1], 1, -1)


def bit_time(time, difference):
    """The bit time and the first bit boundary of the pattern, from the spacing of its edges."""
    edges, _ = crossings(time, difference, 0.0)
    if len(edges) < 20:
        raise ToggleError(f"{len(edges)} source edges, too few for a pattern")
    spacings = np.diff(edges)
    counts = np.round(spacings / np.min(spacings))
    bit = float(np.sum(spacings) / np.sum(counts))
    offset = float(np.median(np.mod(edges - edges[0] + bit / 2, bit))) - bit / 2 + edges[0]
    return bit, offset - np.floor(offset / bit) * bit


def chain_nets(wave):
    """Names of the chain's outputs (n1, n2, ...) found in a waveform, in order; each needs its complement."""
    nets = []
    while f"v(n{len(nets) + 1})" in wave:
        nets.append(f"n{len(nets) + 1}")
    if not nets:
        raise ToggleError("the waveform has no chain output v(n1)")
    missing = [f"v({net}_n)" for net in [DRIVER] + nets if f"v({net}_n)" not in wave]
    if f"v({DRIVER})" not in wave:
        missing.insert(0, f"v({DRIVER})")
    if missing:
        raise ToggleError(f"the waveform lacks {', '.join(missing)}")
    return nets


def stage_delay(time, before, after, bit):
    """Median delay from each zero crossing of one differential net to the next crossing of the same sense on the
    net it drives; None when the driven net switches on fewer than half of the edges."""
    starts, senses = crossings(time, before, 0.0)
    ends, end_senses = crossings(time, after, 0.0)
    found = []
    for start, sense in zip(starts, senses):
        # the next edge of the same sense on the driving net is at least two bits later
        later = (ends > start) & (end_senses == sense) & (ends < start + 2 * bit)
        if np.any(later):
            found.append(ends[later][0] - start)
    if not found or len(found) < len(starts) / 2:
        return None
    return float(np.median(found))


def measure(path):
    """The bit time, each chain output's delay from the source and its least level at mid-bit in the sense of the
    bit it carries (negative when a bit is wrong), the wrong bits at the last output, and the supply current swing."""
    try:
        wave = read_wave(path)
    except CharacteriseError as error:
        raise ToggleError(str(error))
    if any(name not in wave for name in SOURCE):
        raise ToggleError(f"{path} lacks the source pair {SOURCE[0]}, {SOURCE[1]}")
    nets = chain_nets(wave)
    time = wave["time"]
    source = wave[SOURCE[0]] - wave[SOURCE[1]]
    bit, boundary = bit_time(time, source)

    # expected bits from the source at its own mid-bit
    middles = boundary + (np.arange(FIRST_BIT, FIRST_BIT + PERIOD) + 0.5) * bit
    expected = np.sign(np.interp(middles, time, source))
    if np.any(expected == 0):
        raise ToggleError("the source sits at zero at mid-bit")
    ones = expected > 0
    windows = {tuple(ones[(start + np.arange(7)) % PERIOD]) for start in range(PERIOD)}
    if len(windows) != PERIOD:
        raise ToggleError(f"the source is not a whole PRBS7 period: {len(windows)} of its 127 words of seven bits differ")

    # delay of each net through the chain, one stage at a time
    delays, levels = {}, {}
    delay, before = 0.0, source
    for net in [DRIVER] + nets:
        signal = wave[f"v({net})"] - wave[f"v({net}_n)"]
        stage = stage_delay(time, before, signal, bit)
        # a net that does not follow is sampled at the delay of the one before it, so its bits count as wrong
        if stage is not None:
            delay, before = delay + stage, signal
        if middles[-1] + delay > time[-1]:
            raise ToggleError(f"the run ends before the last bit reaches {net}")
        delays[net] = delay
        levels[net] = expected * np.interp(middles + delay, time, signal)
    eyes = {net: float(np.min(levels[net])) for net in nets}
    wrong = int(np.count_nonzero(levels[nets[-1]] <= 0))

    figures = {f"eye_{net}_v": eyes[net] for net in nets}
    figures["eye_v"] = min(eyes.values())
    figures["wrong_bits"] = wrong
    figures["bits"] = PERIOD
    figures["bit_ns"] = bit * 1e9
    figures["delay_ns"] = (delays[nets[-1]] - delays[DRIVER]) * 1e9
    if SUPPLY in wave:
        settled = time > middles[0]
        figures["idd_pp_ua"] = float(np.ptp(wave[SUPPLY][settled])) * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye at mid-bit and wrong bits of a gate chain on PRBS7")
    parser.add_argument("--wave", default=None, help="wrdata file (default: toggle_rate.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.wave) if args.wave else Path(os.environ.get("SIGNOFF_DIR", ".")) / "toggle_rate.txt"
    try:
        figures = measure(path)
    except ToggleError as error:
        print(f"toggle_rate: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
