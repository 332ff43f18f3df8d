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
            'cell_rise (t) { values ("1, 1, 1", "1, 2, 1", "1, 1, 1"); } cell_fall (t) { values ("1, 1, 1", "1, 3, 1", "1, 1, 1"); } } '
            'timing () { related_pin : "OE"; timing_type : three_state_enable; '
            'cell_rise (t) { values ("1, 1, 1", "1, 4, 1", "1, 1, 1"); } cell_fall (t) { values ("1, 1, 1", "1, 5, 1", "1, 1, 1"); } } '
            'timing () { related_pin : "OE"; timing_type : three_state_disable; '
            'cell_rise (t) { values ("1, 1, 1", "1, 6, 1", "1, 1, 1"); } cell_fall (t) { values ("1, 1, 1", "1, 7, 1", "1, 1, 1"); } } }\n'
            'pin (A) { direction : input; }\npin (OE) { direction : input; }')
    lines = [line.strip() for line in verilog.module("probe_bus", body, table(DRIVER))]
    print("\n".join(lines))
    assert "bufif0 (Z, A, !OE);" in lines
    assert [line for line in lines if "=>" in line] == ["(A => Z) = (2000, 3000);", "(OE => Z) = (4000, 5000);"]


# disable time and released capacitance
def test_disable_time_at_a_tenth_of_the_current():
    time = np.linspace(0, 10e-9, 1001)
    amperes = np.where(time < 3e-9, 1e-3, 1e-3 * np.exp(-(time - 3e-9) / 1e-9))
    found, fall = characterise.disable_time(time, amperes, 1e-9)
    expected = 3e-9 + 1e-9 * np.log(10) - 1e-9
    expected_fall = 1e-9 * np.log(9)
    print(f"released after {found * 1e12:.1f} ps, expected {expected * 1e12:.1f} ps; "
          f"current fell in {fall * 1e12:.1f} ps, expected {expected_fall * 1e12:.1f} ps")
    assert abs(found - expected) < 20e-12 and abs(fall - expected_fall) < 20e-12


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


# study of the drive
def test_study_table_lists_every_run():
    found = {(cell, corner, load): {"rise_delay": 1e-10, "fall_delay": 2e-10, "rise_slew": 3e-10, "fall_slew": 4e-10}
             for cell in bus_driver.CELLS for corner in ("tt", "ss") for load in bus_driver.LOADS}
    text = bus_driver.table(found, "ngspice 45")
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ss")]
    print("\n".join(rows))
    assert len(rows) == 8 and "| tt | 1000 fF | sg13g2_ebufn_2 | 100 | 200 | 300 | 400 |" in rows


@pytest.mark.parametrize("content", ["no markers\n", f"{bus_driver.END}\n{bus_driver.BEGIN}\n"])
def test_study_readme_without_one_generated_part_fails(tmp_path, content):
    readme = tmp_path / "README.md"
    readme.write_text(content)
    with pytest.raises(bus_driver.StudyError):
        bus_driver.write("table", readme)


# second simulations on the extracted netlist
def need_build():
    for path in (EXTRACTED / "ebuf_x2.spice", LIBERTY / "nibblemux_tt_1p20V_25C.lib"):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make all first")


def liberty_entry(corner, related, table_name, timing_type, slew, load):
    """One grid entry of a table of Z in the built Liberty file of a corner."""
    name = characterise.CORNERS[corner]["library"]
    text = (LIBERTY / f"{name}.lib").read_text()
    body = next(inner for cell, inner in verilog.groups(text, "cell") if cell == "ebuf_x2")
    pin = next(inner for name, inner in verilog.groups(body, "pin") if name == "Z")
    for _, timing in verilog.groups(pin, "timing"):
        if verilog.attribute(timing, "related_pin") == related and verilog.attribute(timing, "timing_type") == timing_type:
            values = verilog.groups(timing, table_name)[0][1].split("values", 1)[1]
            rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
            axis = characterise.loads(cells.load()["ebuf_x2"])
            column = next(number for number, value in enumerate(axis) if np.isclose(value, load, rtol=1e-9, atol=0))
            return rows[characterise.SLEWS.index(slew)][column] * 1e-9
    raise AssertionError(f"no {timing_type} {table_name} from {related}")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_drive_study_against_the_liberty(tmp_path, corner):
    need_build()
    load = 23e-15
    found = bus_driver.run("ebuf_x2", corner, load, tmp_path)
    for key, table_name in (("rise_delay", "cell_rise"), ("fall_delay", "cell_fall")):
        table_value = liberty_entry(corner, "A", table_name, "combinational", bus_driver.SLEW, load)
        print(f"{corner} {key}: study {found[key] * 1e12:.1f} ps, Liberty {table_value * 1e12:.1f} ps")
        assert abs(found[key] - table_value) <= 0.05 * table_value


def enable_deck(corner, rising_output, disable):
    """OE rises (enable) or falls (disable) with A held, at the characteriser's 0.5 ns ramp, with ngspice's own measures."""
    settings = characterise.CORNERS[corner]
    vdd = settings["vdd"]
    slew = characterise.SLEWS[1]
    length = slew / 0.6
    a = vdd if rising_output else 0
    if disable:
        oe = f"pwl(0 {vdd} 0.3n {vdd} {0.3e-9 + length:g} 0 30n 0)"
        load = ["vhold hold 0 {vdd/2}", "rhold z hold 1"]
        measure = ["meas tran i0 find i(vhold) at=0.2n", "let magnitude = abs(i(vhold))", "let tenth = 0.1 * abs(i0)",
                   f"meas tran t_in when v(oe)={vdd / 2} fall=1", "meas tran t_out when magnitude=$&tenth fall=1",
                   "let delay = t_out - t_in", "print delay"]
    else:
        oe = f"pwl(0 0 0.3n 0 {0.3e-9 + length:g} {vdd} 30n {vdd})"
        load = ["cz z 0 23f", f".ic v(z)={vdd - a}"]
        sense = "rise" if rising_output else "fall"
        measure = [f"meas tran delay trig v(oe) val={vdd / 2} rise=1 targ v(z) val={vdd / 2} {sense}=1", "print delay"]
    return "\n".join([
        f"* ebuf_x2 OE at {corner}", f".lib cornerMOSlv.lib mos_{settings['process']}", f".temp {settings['temp']}",
        f".param vdd={vdd}", f'.include "{EXTRACTED / "ebuf_x2.spice"}"', f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
        "rvbp vbp 0 1e15", "rvbn vbn 0 1e15", f"va a 0 {a}", f"voe oe 0 {oe}", "xdut a oe z vbp vbn vss vdd vss ebuf_x2",
        *load, ".option method=gear reltol=1e-4", ".control", "tran 1p 30n 0 5p", *measure, ".endc", ".end", ""])


@pytest.mark.parametrize("disable, rising_output", [(False, True), (False, False), (True, True), (True, False)])
def test_enable_and_disable_against_independent_simulation(tmp_path, disable, rising_output):
    need_build()
    corner, load = "tt", 23e-15
    folder = tmp_path / "run"
    spice.prepare(folder)
    (folder / "deck.sp").write_text(enable_deck(corner, rising_output, disable))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment())
    found = re.search(r"^delay\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    independent = float(found.group(1))
    # the disable tables time a low output in cell_rise (0 to Z) and a high one in cell_fall (1 to Z)
    table_name = ("cell_fall" if rising_output else "cell_rise") if disable else ("cell_rise" if rising_output else "cell_fall")
    kind = "three_state_disable" if disable else "three_state_enable"
    table_value = liberty_entry(corner, "OE", table_name, kind, characterise.SLEWS[1], load)
    print(f"{kind} {table_name}: Liberty {table_value * 1e12:.1f} ps, ngspice .meas {independent * 1e12:.1f} ps")
    assert abs(table_value - independent) <= max(0.05 * abs(independent), 2e-12)


def test_mirror_check_compares_tails_of_gates_with_pairs_only():
    library = cells.load()
    print(f"gates with tails {library.tailed_gates()}, with DCL loads {library.dcl_gates()}")
    assert "ebuf_x2" in library.names("gate") and "ebuf_x2" not in library.tailed_gates()
    assert "dcl2cmos" in library.tailed_gates() and "dcl2cmos" not in library.dcl_gates()
