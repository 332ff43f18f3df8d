# ebuf_x2: cell table, three-state characterisation and views, drive against the kit
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nibblemux import cells, characterise, liberty, spice, verilog
from nibblemux.cells import CellError
from nibblemux.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
RESULTS = ROOT / "build" / "char"
LIBERTY = ROOT / "build" / "views" / "lib"
sys.path.insert(0, str(ROOT / "studies" / "bus_driver"))
import bus_driver  # noqa: E402

DRIVER = '''[[cell]]
name = "probe_bus"
kind = "gate"
cmos_inputs = ["A", "OE"]
outputs = {Z = "A"}
three_state = {Z = "!OE"}
cmos_outputs = true
loads = [4, 23, 100, 330, 1000]
arcs = [{pin = "A", when = "OE"}, {pin = "OE", when = "A"}, {pin = "OE", when = "!A"}]
'''


def table(text):
    return cells.Library(tomllib.loads(text))


# cell table
def test_driver_entry_reads():
    cell = table(DRIVER)["probe_bus"]
    arcs = {arc.key: arc for arc in cell.arcs}
    print(f"arcs {list(arcs)}, loads {cell.loads}")
    assert cell.inputs == ["A", "OE"] and cell.outputs == ["Z"] and not cell.pairs
    assert arcs["A_OE"].sense({"OE": 1}, "Z") == 1 and arcs["A_OE"].enabling({"OE": 1}, "Z") == 0
    assert arcs["OE_A"].sense({"A": 1}, "Z") == 0 and arcs["OE_A"].enabling({"A": 1}, "Z") == 1
    assert arcs["OE_notA"].value({"A": 0}, "Z") == 0 and arcs["OE_A"].value({"A": 1}, "Z") == 1
    assert characterise.released(arcs["OE_A"], True) == {"Z": 1} and characterise.released(arcs["OE_A"], False) == {"Z": -1}
    assert characterise.released(arcs["A_OE"], True) == {}


@pytest.mark.parametrize("change, message", [
    (("loads = [4, 23, 100, 330, 1000]", "loads = [4, 23, 23, 330, 1000]"), "five rising"),
    (("loads = [4, 23, 100, 330, 1000]", "loads = [4, 23, 100, 330]"), "five rising"),
    (("three_state = {Z = \"!OE\"}", "three_state = {Y = \"!OE\"}"), "three_state maps"),
    (("three_state = {Z = \"!OE\"}", "three_state = {Z = \"!EN\"}"), "no input pair"),
    (("cmos_outputs = true\n", ""), "only a CMOS output"),
    (('{pin = "A", when = "OE"}', '{pin = "A"}'), "no output follows A in the state"),
])
def test_bad_driver_entry_fails(change, message):
    old, new = change
    assert old in DRIVER
    with pytest.raises(CellError, match=message):
        table(DRIVER.replace(old, new))


def test_verilog_releases_the_output_and_times_the_enable_only():
    body = ('pin (Z) { direction : output; function : "A"; three_state : "!OE"; '
            'timing () { related_pin : "A"; timing_type : combinational; '
            'cell_rise (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 2"); } cell_fall (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 3"); } } '
            'timing () { related_pin : "OE"; timing_type : three_state_enable; '
            'cell_rise (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 4"); } cell_fall (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 5"); } } '
            'timing () { related_pin : "OE"; timing_type : three_state_disable; '
            'cell_rise (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 6"); } cell_fall (t) { values ("1, 1, 1", "1, 1, 1", "1, 1, 7"); } } }\n'
            'pin (A) { direction : input; }\npin (OE) { direction : input; }')
    lines = [line.strip() for line in verilog.module("probe_bus", body, table(DRIVER))]
    print("\n".join(lines))
    assert "assign Z = (!OE) ? 1'bz : (A);" in lines
    assert [line for line in lines if "=>" in line] == ["(A => Z) = (2.0000, 3.0000);", "(OE => Z) = (4.0000, 5.0000);"]


# disable time and released capacitance
def test_disable_time_at_a_tenth_of_the_current():
    time = np.linspace(0, 10e-9, 1001)
    amperes = np.where(time < 3e-9, 1e-3, 1e-3 * np.exp(-(time - 3e-9) / 1e-9))
    found = characterise.disable_time(time, amperes, 1e-9)
    expected = 3e-9 + 1e-9 * np.log(10) - 1e-9
    print(f"released after {found * 1e12:.1f} ps, expected {expected * 1e12:.1f} ps")
    assert abs(found - expected) < 20e-12


@pytest.mark.parametrize("amperes, message", [(1e-7, "drives no current"), (1e-3, "still drives")])
def test_disable_time_without_a_release_fails(amperes, message):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(CharacteriseError, match=message):
        characterise.disable_time(time, np.full_like(time, amperes), 1e-9)


@pytest.mark.parametrize("farads", [2e-15, 5e-15])
def test_released_capacitance_from_the_sweep(farads):
    vdd, released_at = 1.2, 1e-9
    sweep = characterise.release_sweep(released_at, vdd)
    time = np.linspace(0, sweep[-2], 20001)
    volts = np.interp(time, sweep[0::2], sweep[1::2])
    amperes = -farads * np.gradient(volts, time)
    found = characterise.released_capacitance(time, amperes, vdd, released_at)
    print(f"{farads * 1e15:g} fF swept, {found * 1e15:.3f} fF found")
    assert abs(found - farads) < 0.01 * farads


def test_released_capacitance_of_a_short_sweep_fails():
    time = np.linspace(0, 3e-9, 101)
    with pytest.raises(CharacteriseError, match="ended early"):
        characterise.released_capacitance(time, np.zeros_like(time), 1.2, 1e-9)
