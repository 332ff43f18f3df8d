# Wake-up time of the DCL chain
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .characterise import CharacteriseError, read_wave
from .duty_cycle import crossings

SWING = 0.30
# the steady delay of each net is taken over the edges of the last part of the run
SETTLED_SHARE = 0.25
# a failing bit this close to the end means the chain did not wake within the run
END_SHARE = 0.2
NETS = {"mux": ("v(mux)", "v(mux_n)"), "buf": ("v(buf)", "v(buf_n)")}


class WakeError(Exception):
    pass


def bit_time(time, difference):
    """The bit time of the pattern and the time of its first bit boundary, from its input edges: the shortest spacing
    of two edges, refined over the whole pattern."""
    edges, _ = crossings(time, difference, 0.0)
    if len(edges) < 20:
        raise WakeError(f"{len(edges)} input edges, too few for a pattern")
    spacings = np.diff(edges)
    counts = np.round(spacings / np.min(spacings))
    bit = float(np.sum(spacings) / np.sum(counts))
    offset = float(np.median(np.mod(edges - edges[0] + bit / 2, bit))) - bit / 2 + edges[0]
    return bit, offset - np.floor(offset / bit) * bit


def steady_delay(time, difference, signal, level, settled_from):
    """The median delay from an input edge to the next edge of a net in the same sense, over the settled run."""
    inputs, senses = crossings(time, difference, 0.0)
    outputs, output_senses = crossings(time, signal, level)
    found = []
    for start, sense in zip(inputs, senses):
        if start < settled_from:
            continue
        later = (outputs > start) & (output_senses == sense)
        if np.any(later):
            found.append(outputs[later][0] - start)
    if len(found) < 10:
        raise WakeError("too few settled edges to find the delay of a net")
    return float(np.median(found))


def sample(time, volts, at):
    return np.interp(at, time, volts)


def wake(path):
    """Time from the release of PD to the point after which every bit at the converter output is right and each
    DCL net holds at least 0.30 V of differential swing at mid-bit, with the time each criterion alone gives."""
    try:
        wave = read_wave(path)
        time, pd = wave["time"], wave["v(pd)"]
        difference = wave["v(a)"] - wave["v(a_n)"]
        out = wave["v(out)"]
        nets = {name: wave[true] - wave[complement] for name, (true, complement) in NETS.items()}
    except CharacteriseError as error:
        raise WakeError(str(error))
    except KeyError as error:
        raise WakeError(f"{path} lacks the column {error}")
    vdd = float(np.max(pd))
    released, _ = crossings(time, pd, vdd / 2)
    if len(released) != 1:
        raise WakeError("PD is not released once")
    released = float(released[0])
    bit, boundary = bit_time(time, difference)
    settled_from = time[-1] * (1 - SETTLED_SHARE)
    bits = np.arange(int((time[-1] - boundary) / bit) - 1)
    middles = boundary + (bits + 0.5) * bit
    expected = sample(time, difference, middles) > 0

    # sample each net at mid-bit, shifted by its own steady delay
    late = {}
    delay = steady_delay(time, difference, out, vdd / 2, settled_from)
    wrong = (sample(time, out, middles + delay) > vdd / 2) != expected
    late["bits"] = (middles + delay, wrong)
    for name, signal in nets.items():
        shift = steady_delay(time, difference, signal, 0.0, settled_from)
        swing = np.abs(sample(time, signal, middles + shift))
        late[name] = (middles + shift, (swing < SWING) | ((sample(time, signal, middles + shift) > 0) != expected))

    times = {}
    for name, (moments, failing) in late.items():
        inside = moments < time[-1]
        moments, failing = moments[inside], failing[inside]
        if np.any(failing & (moments > time[-1] * (1 - END_SHARE))):
            raise WakeError(f"{name} still fails near the end of the run")
        times[name] = float(moments[failing][-1] + bit / 2 - released) if np.any(failing) else 0.0
    return max(times.values()), times, bit, delay


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up time of the chain from the waveforms of chain_wake")
    parser.add_argument("--wave", default=None, help="wrdata file (default: chain_wake.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = Path(args.wave) if args.wave else Path(os.environ.get("SIGNOFF_DIR", ".")) / "chain_wake.txt"
    try:
        total, times, bit, delay = wake(path)
    except WakeError as error:
        print(f"chain_wake: {error}", file=sys.stderr)
        return 1
    for name, value in times.items():
        print(f"{name}_ns = {value * 1e9:.6g}")
    print(f"bit_ns = {bit * 1e9:.6g}")
    print(f"delay_ns = {delay * 1e9:.6g}")
    print(f"t_ns = {total * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
