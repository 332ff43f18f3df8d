# Wake-up time of the chain
import numpy as np
import pytest

from nibblemux import chain_wake, prbs, spice
from nibblemux.chain_wake import WakeError

BIT = 5e-9
STEP = 50e-12


def waves(bits_wrong_until=0.0, swing_low_until=0.0, delay=2e-9, length=400, release=0.1e-9, stuck_to_end=False):
    """An input pattern, a converter output that follows it after a delay once awake, and two DCL nets whose swing
    is 0.2 V until a given time and 0.45 V after."""
    bits = prbs.sequence(length)
    time = np.arange(0, length * BIT, STEP)
    index = np.minimum((time / BIT).astype(int), length - 1)
    level = np.array(bits)[index] * 2 - 1.0
    shifted_index = np.clip(((time - delay) / BIT).astype(int), 0, length - 1)
    follows = np.array(bits)[shifted_index] * 2 - 1.0
    awake = time >= bits_wrong_until if not stuck_to_end else np.zeros_like(time, dtype=bool)
    out = np.where(awake, (follows > 0) * 1.2, 0.0)
    swing = np.where(time >= swing_low_until, 0.45, 0.2)
    columns = {
        "time": time, "v(pd)": np.where(time < release, 1.2, 0.0), "v(a)": 0.225 + 0.225 * level, "v(a_n)": 0.225 - 0.225 * level,
        "v(mux)": 0.25 + follows * swing / 2, "v(mux_n)": 0.25 - follows * swing / 2,
        "v(buf)": 0.25 + follows * swing / 2, "v(buf_n)": 0.25 - follows * swing / 2, "v(out)": out,
    }
    return columns


def write(path, columns):
    names = list(columns)
    rows = [" " + " ".join(names)] + [" " + " ".join(f"{columns[name][row]:.9e}" for name in names)
                                      for row in range(len(columns["time"]))]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("bits_until, swing_until", [(300e-9, 150e-9), (150e-9, 300e-9)])
def test_wake_is_the_later_of_bits_and_swing(tmp_path, bits_until, swing_until):
    total, times, bit, delay = chain_wake.wake(write(tmp_path / "w.txt", waves(bits_until, swing_until)))
    print(f"bits right from {bits_until * 1e9:g} ns, swing from {swing_until * 1e9:g} ns: wake {total * 1e9:.1f} ns, {times}")
    assert bit == pytest.approx(BIT, rel=1e-3) and delay == pytest.approx(2e-9, abs=0.1e-9)
    # a stuck output is right by chance on the zeros before it wakes, and PRBS7 has at most six zeros in a row
    assert max(bits_until - 7 * BIT, swing_until) <= total + 0.1e-9 <= max(bits_until, swing_until) + 2 * BIT


def test_chain_awake_from_the_start_gives_no_wake(tmp_path):
    total, times, _, _ = chain_wake.wake(write(tmp_path / "w.txt", waves()))
    print(times)
    assert total <= 2 * BIT


def test_chain_that_never_wakes_fails(tmp_path):
    with pytest.raises(WakeError, match="too few settled edges"):
        chain_wake.wake(write(tmp_path / "w.txt", waves(stuck_to_end=True)))


def test_swing_that_stays_low_fails(tmp_path):
    with pytest.raises(WakeError, match="mux still fails near the end"):
        chain_wake.wake(write(tmp_path / "w.txt", waves(swing_low_until=1.9e-6)))


def test_missing_column_or_file_fails(tmp_path):
    columns = waves()
    del columns["v(buf_n)"]
    with pytest.raises(WakeError, match="lacks the column"):
        chain_wake.wake(write(tmp_path / "w.txt", columns))
    assert chain_wake.main(["--wave", str(tmp_path / "absent.txt")]) != 0


def test_pd_released_twice_fails(tmp_path):
    columns = waves()
    columns["v(pd)"] = np.where((columns["time"] < 1e-9) | ((columns["time"] > 50e-9) & (columns["time"] < 60e-9)), 1.2, 0.0)
    with pytest.raises(WakeError, match="released once"):
        chain_wake.wake(write(tmp_path / "w.txt", columns))


# second measurement of one waveform from the bench
def lag(time, reference, signal, window):
    """The shift of signal against reference, by cross-correlation over the last part of the run, in time."""
    inside = time > time[-1] - window
    step = float(np.median(np.diff(time[inside])))
    grid = np.arange(time[-1] - window, time[-1], step)
    first, second = np.interp(grid, time, reference), np.interp(grid, time, signal)
    first, second = first - first.mean(), second - second.mean()
    shifts = np.arange(0, int(20e-9 / step))
    scores = [np.dot(first[:len(first) - shift], second[shift:]) for shift in shifts]
    return shifts[int(np.argmax(scores))] * step


def independent_wake(path):
    """Last time, after the release, at which the shifted converter output differs from the input within a tenth of
    a bit of mid-bit, or a shifted DCL net holds less than 0.30 V there; each shift from cross-correlation."""
    from nibblemux.characterise import read_wave
    wave = read_wave(path)
    time = wave["time"]
    difference = wave["v(a)"] - wave["v(a_n)"]
    vdd = float(np.max(wave["v(pd)"]))
    released = time[np.flatnonzero(wave["v(pd)"] < vdd / 2)[0]]
    edges = time[np.flatnonzero(np.diff(np.sign(difference)) != 0)]
    bit = float(np.min(np.diff(edges)))
    away = lambda moments: np.min(np.abs(moments[:, None] - edges[None, :]), axis=1) > 0.4 * bit
    grid = np.arange(released, time[-1] - 25e-9, bit / 20)
    signals = {"bits": wave["v(out)"] - vdd / 2, "mux": wave["v(mux)"] - wave["v(mux_n)"], "buf": wave["v(buf)"] - wave["v(buf_n)"]}
    last = {}
    for name, signal in signals.items():
        shift = lag(time, difference, signal, 0.5e-6)
        moments = grid[away(grid)]
        value = np.interp(moments + shift, time, signal)
        expected = np.interp(moments, time, difference) > 0
        failing = ((value > 0) != expected) | ((np.abs(value) < chain_wake.SWING) if name != "bits" else False)
        last[name] = float(moments[failing][-1] - released) if np.any(failing) else 0.0
    return max(last.values()), last, bit


def test_wake_against_a_second_measure_of_the_same_waveform(tmp_path):
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    result, figures = spice.bench("chain_wake", "tt", tmp_path / "signoff", root, at=["iref=2u"])
    assert result.returncode == 0 and "t_ns" in figures, result.stdout[-2000:] + result.stderr[-2000:]
    found = sorted((tmp_path / "signoff").rglob("chain_wake.txt"))
    assert len(found) == 1, found
    total, times, bit, _ = chain_wake.wake(found[0])
    second, last, _ = independent_wake(found[0])
    print(f"tt, 2 uA: signoff sim {figures['t_ns']:.1f} ns, wake() {total * 1e9:.1f} ns ({times}), "
          f"second measure {second * 1e9:.1f} ns ({last})")
    assert abs(total * 1e9 - figures["t_ns"]) < 0.01
    assert abs(second - total) <= bit
