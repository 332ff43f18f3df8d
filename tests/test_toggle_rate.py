# Eye and wrong bits of a gate chain
from pathlib import Path

import numpy as np
import pytest

from nibblemux import prbs, spice, toggle_rate, toggle_table
from nibblemux.characterise import read_wave
from nibblemux.toggle_rate import ToggleError

ROOT = Path(__file__).resolve().parents[1]
BIT = 5e-9
STEP = 20e-12
EDGE = 0.4e-9
STAGE = 1.3e-9
NETS = ("in", "n1", "n2", "n3", "n4")


def ramp(time, bits, delay, swing):
    """A differential net carrying the bits with straight edges of EDGE, delayed, with a level of swing."""
    edges = np.arange(len(bits)) * BIT + delay
    level = np.where(np.array(bits) > 0, 1.0, -1.0)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, len(bits) - 1)
    previous = level[np.maximum(index - 1, 0)]
    share = np.clip((time - edges[index]) / EDGE, 0, 1)
    return swing * (previous + (level[index] - previous) * share)


def waves(swings=None, flipped=None, stuck=None, length=prbs.PERIOD + 1, tail=60e-9):
    """Source pair a, a_n with PRBS7 and the driver and chain nets, each one stage later than the one before. swings
    sets a net's level, flipped inverts one bit of a net, and stuck holds a net at its first value."""
    bits = prbs.sequence(length)
    time = np.arange(0, length * BIT + tail, STEP)
    columns = {"time": time}
    source = ramp(time, bits, 0.0, 0.45)
    columns["v(a)"], columns["v(a_n)"] = 0.225 + source / 2, 0.225 - source / 2
    for stage, net in enumerate(NETS, 1):
        carried = list(bits)
        if flipped and flipped[0] == net:
            carried[flipped[1]] = 1 - carried[flipped[1]]
        difference = ramp(time, carried, stage * STAGE, (swings or {}).get(net, 0.45))
        if stuck == net:
            difference = np.full_like(time, difference[0])
        columns[f"v({net})"], columns[f"v({net}_n)"] = 0.25 + difference / 2, 0.25 - difference / 2
    columns["i(vdd_chain)"] = -4e-6 - 0.1e-6 * np.sin(time / 1e-9)
    return columns


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.9e", header=" ".join(names), comments=" ")
    return path


def test_clean_chain(tmp_path):
    figures = toggle_rate.measure(write(tmp_path / "w.txt", waves()))
    print(figures)
    assert figures["wrong_bits"] == 0 and figures["bits"] == 127
    assert figures["eye_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["bit_ns"] == pytest.approx(5, rel=1e-4)
    assert figures["delay_ns"] == pytest.approx(4 * STAGE * 1e9, abs=0.01)
    assert figures["idd_pp_ua"] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("swing, holds", [(0.31, True), (0.29, False)])
def test_eye_on_either_side_of_the_limit(tmp_path, swing, holds):
    figures = toggle_rate.measure(write(tmp_path / "w.txt", waves(swings={"n3": swing})))
    print(f"n3 at {swing} V: {figures}")
    assert figures["eye_n3_v"] == pytest.approx(swing, abs=1e-6)
    assert figures["eye_v"] == pytest.approx(swing, abs=1e-6)
    assert (figures["eye_v"] >= toggle_rate.EYE) == holds
    assert figures["wrong_bits"] == 0


def test_one_wrong_bit_at_the_last_output(tmp_path):
    figures = toggle_rate.measure(write(tmp_path / "w.txt", waves(flipped=("n4", 60))))
    print(figures)
    assert figures["wrong_bits"] == 1
    assert figures["eye_n4_v"] == pytest.approx(-0.45, abs=1e-6)
    assert figures["eye_n3_v"] == pytest.approx(0.45, abs=1e-6)


def test_wrong_bit_before_the_last_output_shows_in_its_eye(tmp_path):
    figures = toggle_rate.measure(write(tmp_path / "w.txt", waves(flipped=("n2", 30))))
    print(figures)
    assert figures["eye_n2_v"] < 0 and figures["eye_v"] < 0
    assert figures["wrong_bits"] == 0


def test_stuck_net_counts_its_bits_wrong(tmp_path):
    figures = toggle_rate.measure(write(tmp_path / "w.txt", waves(stuck="n4")))
    print(figures)
    assert figures["wrong_bits"] > 50 and figures["eye_v"] < 0


def test_missing_waveform_fails(tmp_path):
    assert toggle_rate.main(["--wave", str(tmp_path / "absent.txt")]) != 0
    with pytest.raises(ToggleError, match="cannot read"):
        toggle_rate.measure(tmp_path / "absent.txt")


@pytest.mark.parametrize("column, message", [("v(n2_n)", "lacks v\\(n2_n\\)"), ("v(a)", "lacks the source pair"),
                                             ("v(in)", "lacks v\\(in\\)"), ("v(n1)", "no chain output")])
def test_missing_column_fails(tmp_path, column, message):
    columns = waves()
    del columns[column]
    with pytest.raises(ToggleError, match=message):
        toggle_rate.measure(write(tmp_path / "w.txt", columns))


def test_garbled_waveform_fails(tmp_path):
    path = write(tmp_path / "w.txt", waves())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ToggleError, match="not numbers"):
        toggle_rate.measure(path)
    path.write_text("\n".join(lines[:400]) + "\n")
    with pytest.raises(ToggleError):
        toggle_rate.measure(path)
    assert toggle_rate.main(["--wave", str(path)]) != 0


def test_source_other_than_prbs7_fails(tmp_path):
    columns = waves()
    clock = np.where(np.floor(columns["time"] / BIT) % 2 > 0, 0.225, -0.225)
    columns["v(a)"], columns["v(a_n)"] = 0.225 + clock, 0.225 - clock
    with pytest.raises(ToggleError, match="not a whole PRBS7 period"):
        toggle_rate.measure(write(tmp_path / "w.txt", columns))


def test_run_that_ends_early_fails(tmp_path):
    with pytest.raises(ToggleError, match="run ends before"):
        toggle_rate.measure(write(tmp_path / "w.txt", waves(tail=3e-9)))


# search for the highest rate, on made-up chains

@pytest.mark.parametrize("limit, expected", [(262, 250), (199, 175), (1030, 1025), (60, 50), (10, None)])
def test_search_finds_the_last_rate_that_passes(limit, expected):
    search = toggle_table.Search("dcl_buf", "tt", "2u")
    low, high, tried = toggle_table.highest(search, lambda rate: {"wrong_bits": 0, "eye_v": 0.45 if rate <= limit else 0.2})
    print(f"limit {limit}: {low}, {high}, tried {sorted(tried)}")
    assert low == expected and high == (expected or 0) + toggle_table.STEP
    assert all(rate % toggle_table.STEP == 0 for rate in tried)


def test_search_counts_a_wrong_bit_as_a_failure():
    search = toggle_table.Search("dcl_mux2", "ss", "1u")
    low, high, _ = toggle_table.highest(search, lambda rate: {"wrong_bits": int(rate > 140), "eye_v": 0.35})
    assert (low, high) == (125, 150)


def test_results_of_other_gates_are_kept(tmp_path):
    old = [{"gate": "dcl_latch", "corner": "tt", "iref": "1u", "netlist": "schematic", "highest_mbps": "150",
            "eye_v": "0.31", "delay_ns": "6", "idd_pp_ua": "0.2", "failed_mbps": "175", "failed_eye_v": "0.2",
            "failed_wrong_bits": "0", "runs": "4"}]
    new = [dict(old[0], gate="dcl_buf", netlist="extracted", highest_mbps="125")]
    rows, notes = toggle_table.merge(old, {"dcl_latch": "older run."}, new, "newer run.", ["dcl_buf"])
    toggle_table.write_results(tmp_path / "results.csv", rows, notes)
    rows, notes = toggle_table.read_results(tmp_path / "results.csv")
    page = toggle_table.page(rows, notes)
    print(page)
    assert notes == {"dcl_buf": "newer run.", "dcl_latch": "older run."}
    assert "150 (schematic)" in page and "dcl_mux2: not run yet." in page


def test_committed_table_follows_the_committed_results():
    rows, notes = toggle_table.read_results(ROOT / "doc" / "toggle" / "results.csv")
    assert rows, "doc/toggle/results.csv is missing; run make toggle"
    page = toggle_table.page(rows, notes)
    assert (ROOT / "doc" / "toggle" / "table.rst").read_text() == page, \
        "doc/toggle/table.rst is stale; run python3 -m nibblemux.toggle_table --page"


# one eye from a real run against a second measure of the same waveform

def lag(time, reference, signal, bit):
    """Shift of signal against reference that best correlates them, within two bits."""
    step = float(np.median(np.diff(time)))
    grid = np.arange(time[0], time[-1], step / 2)
    first, second = np.interp(grid, time, reference), np.interp(grid, time, signal)
    shifts = np.arange(0, int(2 * bit / (step / 2)))
    scores = [np.dot(first[:len(first) - shift], second[shift:]) for shift in shifts]
    return shifts[int(np.argmax(scores))] * step / 2


def raw_eye(path, net):
    """Least level of a net in the sense of the source, read at the raw sample nearest each mid-bit, after the shift
    that correlates it best with the source."""
    wave = read_wave(path)
    time = wave["time"]
    source = wave["v(a)"] - wave["v(a_n)"]
    signal = wave[f"v({net})"] - wave[f"v({net}_n)"]
    rising = np.flatnonzero((source[:-1] <= 0) & (source[1:] > 0))
    bit = float(np.min(np.diff(time[rising]))) / 2
    shift = lag(time, source, signal, 3 * bit)
    middles = (np.arange(1, 128) + 0.5) * bit
    nearest = lambda moments: np.abs(time[None, :] - moments[:, None]).argmin(axis=1)
    expected = np.sign(source[nearest(middles)])
    return float(np.min(expected * signal[nearest(middles + shift)])), shift


def test_eye_against_a_second_measure_of_the_same_waveform(tmp_path):
    result, figures = spice.bench("toggle_rate_dcl_buf", "tt", tmp_path / "signoff", ROOT, at=["iref=2u"])
    assert result.returncode == 0 and "eye_v" in figures, result.stdout[-2000:] + result.stderr[-2000:]
    found = sorted((tmp_path / "signoff").rglob("toggle_rate.txt"))
    assert len(found) == 1, found
    measured = toggle_rate.measure(found[0])
    assert measured["eye_v"] == pytest.approx(figures["eye_v"], abs=1e-4)
    for net in ("n1", "n4"):
        second, shift = raw_eye(found[0], net)
        print(f"tt, 2 uA, {net}: eye {measured[f'eye_{net}_v']:.4f} V, second measure {second:.4f} V at a shift of "
              f"{shift * 1e9:.2f} ns")
        assert 0.30 < second < 0.60
        assert abs(second - measured[f"eye_{net}_v"]) < 0.02
