# Benches of dcl_latch
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nibblemux import spice, toggle_table
from nibblemux.characterise import read_wave
from test_driven_benches import input_drivers

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "nibblemux.toml").read_text())
# until its layout is in the library, the latch is simulated from its schematic
SCHEMATIC = "dcl_latch" not in CONFIG["library"]["cells"]
HOLD_LIMIT_MV = 300


@pytest.mark.parametrize("bench", ["dcl_latch_dc", "dcl_latch_hold"])
def test_every_latch_input_is_driven_by_one_gate(bench):
    drivers = input_drivers((ROOT / "benches" / f"{bench}.sp").read_text(), "dcl_latch")
    print(bench, drivers)
    assert set(drivers) == {"D", "D_N", "CLK", "CLK_N"}
    assert all(len(found) == 1 and found[0].startswith("xdrive") for found in drivers.values()), drivers


def test_latch_inputs_follow_vlow(tmp_path):
    result, figures = spice.bench("dcl_latch_dc", "tt", tmp_path / "signoff", ROOT, at=["iref=2u", "vlow=0.2"],
                                  samples=0, schematic=SCHEMATIC)
    print(result.stdout)
    assert "in_low_v" in figures and "swing_v" in figures, result.stdout + result.stderr
    assert abs(figures["in_low_v"] - 0.2) <= 0.010
    assert 0.30 <= figures["in_high_v"] - figures["in_low_v"] <= 0.60
    assert abs(figures["low_v"] - 0.2) <= 0.010


# hold, run here with the waveform written out

def keep_pair_swapped(netlist):
    """The latch netlist with each keep device taking its gate from its own drain, Q or Q_N, instead of the other
    output, so that the pair no longer holds."""
    other = {"Q": "Q_N", "Q_N": "Q"}
    lines, swapped = [], 0
    for line in netlist.splitlines():
        words = line.split()
        # an extracted netlist may give drain and source either way round
        if (len(words) > 5 and words[0][0] in "Xx" and "pmos" in words[5] and words[2] in other
                and other[words[2]] in (words[1], words[3])):
            words[2], swapped = other[words[2]], swapped + 1
            line = " ".join(words)
        lines.append(line)
    assert swapped == 2, f"{swapped} keep devices found, 2 expected"
    return "\n".join(lines) + "\n"


def hold_run(folder, latch, iref):
    """Run the hold bench at tt with the given latch netlist; return its printed figures and the waveform."""
    included = [ROOT / "build" / "extracted" / "dcl_bias.spice", ROOT / "build" / "extracted" / "dcl_buf.spice", latch]
    text = spice.corner_deck(ROOT / "benches" / "dcl_latch_hold.sp", "tt", 1.2, 25, included, {"iref": iref}, ROOT)
    assert text.count(".endc") == 1
    text = text.replace(".endc", "set wr_singlescale\nset wr_vecnames\nwrdata hold.txt v(q) v(q_n) v(clk) v(clk_n)\n.endc")
    log = spice.run_deck(folder, text)
    return {name: values[0] for name, values in spice.printed(log).items()}, read_wave(folder / "hold.txt")


def clock_low(wave):
    """Each interval from a falling zero crossing of the clock pair to the last moment before it rises again at which
    it is still within a tenth of its low level, because the latch starts to open before the pair crosses zero."""
    time, difference = wave["time"], wave["v(clk)"] - wave["v(clk_n)"]
    high = difference > 0
    changes = np.flatnonzero(high[:-1] != high[1:]) + 1
    falls = [index for index in changes if not high[index]]
    rises = [index for index in changes if high[index]] + [len(time) - 1]
    low = 0.9 * np.min(difference)
    intervals = []
    for fall in falls:
        rise = min(index for index in rises if index > fall)
        still = np.flatnonzero(difference[fall:rise + 1] <= low)
        intervals.append((time[fall], time[fall + still[-1]]))
    return intervals


def latch_netlist(folder):
    if SCHEMATIC:
        return toggle_table.schematic_netlist("dcl_latch", folder)
    return ROOT / "build" / "extracted" / "dcl_latch.spice"


def test_hold_against_the_waveform(tmp_path):
    figures, wave = hold_run(tmp_path / "run", latch_netlist(tmp_path / "netlists"), "3u")
    print(figures)
    intervals = clock_low(wave)
    assert len(intervals) == 2, intervals
    level = wave["v(q)"] - wave["v(q_n)"]
    second = []
    for (start, end), sense in zip(intervals, (1, -1)):
        inside = (wave["time"] >= start) & (wave["time"] <= end)
        assert end - start > 10e-6
        second.append(1e3 * float(np.min(sense * level[inside])))
    print(f"tt, 3 uA: hold {figures['hold_one_mv']:.1f} and {figures['hold_zero_mv']:.1f} mV, from the waveform "
          f"{second[0]:.1f} and {second[1]:.1f} mV")
    assert figures["hold_one_mv"] == pytest.approx(second[0], abs=3)
    assert figures["hold_zero_mv"] == pytest.approx(second[1], abs=3)
    assert figures["hold_mv"] >= HOLD_LIMIT_MV


def test_hold_fails_with_the_keep_pair_swapped(tmp_path):
    good = latch_netlist(tmp_path / "netlists")
    bad = tmp_path / "dcl_latch_swapped.spice"
    bad.write_text(keep_pair_swapped(good.read_text()))
    figures, _ = hold_run(tmp_path / "run", bad, "3u")
    print(figures)
    assert figures["open_mv"] >= HOLD_LIMIT_MV
    assert figures["hold_mv"] < HOLD_LIMIT_MV / 2


def test_keep_pair_swap_finds_both_devices():
    netlist = ("XMkeep Q Q_N CK VDD sg13_lv_pmos w=0.6u\nX7 ck Q Q_N VDD sg13_lv_pmos w=0.6u\n"
               "XMpair Q D_N CD VDD sg13_lv_pmos w=0.6u\nXMdiode Q Q VSS VSS sg13_lv_nmos w=0.15u\n")
    assert keep_pair_swapped(netlist).splitlines() == ["XMkeep Q Q CK VDD sg13_lv_pmos w=0.6u",
                                                       "X7 ck Q_N Q_N VDD sg13_lv_pmos w=0.6u",
                                                       "XMpair Q D_N CD VDD sg13_lv_pmos w=0.6u",
                                                       "XMdiode Q Q VSS VSS sg13_lv_nmos w=0.15u"]
    with pytest.raises(AssertionError):
        keep_pair_swapped(re.sub(r"^X7 .*$", "", netlist, flags=re.M))
