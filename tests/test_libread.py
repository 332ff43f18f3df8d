# Liberty reader
import os
from pathlib import Path

import pytest

from nibblemux import libread
from nibblemux.libread import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "libread"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"


@pytest.fixture(scope="module")
def small():
    return libread.read(CASES / "small.lib")


def rise(library):
    return library["probe_buf"].arc("Y", "A")["cell_rise"]


def test_cell_attributes(small):
    cell = small["probe_buf"]
    print(f"probe_buf: area {cell.area}, leakage {cell.cell_leakage_power} pW, states {cell.leakage_power}")
    assert (cell.area, cell.cell_leakage_power) == (12.5, 150.0)
    assert cell.leakage_power == [("A", 200.0), ("!A", 100.0)]
    assert (cell.pins["A"].direction, cell.pins["A"].capacitance) == ("input", 0.0015)
    timing = cell.arc("Y", "A")
    assert (timing.timing_sense, timing.timing_type, timing.when) == ("positive_unate", "combinational", "")
    assert sorted(timing.tables) == sorted(name for name in libread.TABLES if not name.endswith("_constraint"))


def test_grid_point_is_exact(small):
    value = rise(small).lookup(1.0, 0.004)
    print(f"cell_rise at 1 ns, 4 fF: {value}")
    assert value == 0.50


def test_point_between_is_bilinear(small):
    # 0.325 ns lies a quarter of the way from 0.1 to 1, and 5.5 fF a quarter of the way from 4 to 10 fF:
    # rows 0.20 + 0.25 (0.40 - 0.20) = 0.25 and 0.50 + 0.25 (0.90 - 0.50) = 0.60, then 0.25 + 0.25 (0.60 - 0.25)
    value = rise(small).lookup(0.325, 0.0055)
    print(f"cell_rise at 0.325 ns, 5.5 fF: {value:.6f}, by hand 0.3375")
    assert value == pytest.approx(0.3375, abs=1e-12)


@pytest.mark.parametrize("slew, load, axis", [(0.0999, 0.002, "input slew"), (3.001, 0.002, "input slew"),
                                              (1.0, 0.000999, "load"), (1.0, 0.01001, "load")])
def test_just_outside_the_index_fails(small, slew, load, axis):
    print(f"cell_rise at {slew} ns, {load * 1e3:g} fF, just outside the {axis} index")
    with pytest.raises(LibertyError, match=f"{axis} .* is outside the index"):
        rise(small).lookup(slew, load)


def test_own_index_wins_over_template(small):
    table = small["probe_buf"].arc("Y", "A")["cell_fall"]
    print(f"cell_fall index_1 {table.index_1.tolist()}, index_2 {table.index_2.tolist()}")
    assert list(table.index_1) == [0.2, 1, 2] and list(table.index_2) == [0.002, 0.004, 0.008]
    assert list(rise(small).index_1) == [0.1, 1, 3] and list(rise(small).index_2) == [0.001, 0.004, 0.01]
    assert table.lookup(2.0, 0.008) == 1.61
    with pytest.raises(LibertyError, match="outside"):
        table.lookup(3.0, 0.008)


def test_units_are_converted():
    library = libread.read(CASES / "units.lib")
    cell = library["probe_inv"]
    table = cell.arc("Y", "A")["cell_rise"]
    print(f"units.lib: leakage {cell.cell_leakage_power} pW, pin A {cell.pins['A'].capacitance} pF, "
          f"delay at 0.3 ns and 4 fF {table.lookup(0.3, 0.004)} ns")
    assert cell.cell_leakage_power == pytest.approx(250.0)
    assert cell.pins["A"].capacitance == pytest.approx(0.0015)
    # load is variable_1 here, so the table is read across
    assert table.lookup(0.3, 0.004) == pytest.approx(0.5)
    assert table.lookup(0.1, 0.0025) == pytest.approx(0.25)


def test_only_the_named_cells_are_read():
    library = libread.read(CASES / "small.lib", cells=["probe_other"])
    print(f"cells read: {sorted(library.cells)}")
    assert sorted(library.cells) == ["probe_other"]
    with pytest.raises(LibertyError, match="no cell probe_buf"):
        library["probe_buf"]


def test_missing_cell_fails():
    print("small.lib asked for a cell that it does not hold")
    with pytest.raises(LibertyError, match=r"small.lib: no cell probe_absent"):
        libread.read(CASES / "small.lib", cells=["probe_buf", "probe_absent"])


def test_missing_file_fails(tmp_path):
    print("a Liberty file that is not there")
    with pytest.raises(LibertyError, match="absent.lib: no such file"):
        libread.read(tmp_path / "absent.lib")


@pytest.mark.parametrize("case, message", [
    ("garbled.lib", r"garbled.lib:16: probe_buf: area '1.25e1x' is not a number"),
    ("unbalanced.lib", r"unbalanced.lib:\d+: unbalanced brace"),
    ("short_row.lib", r"short_row.lib:\d+: probe_buf Y from A rise_transition holds rows of \[3, 3, 2\] values"),
])
def test_broken_file_fails(case, message):
    print(f"{case} must fail with {message!r}")
    with pytest.raises(LibertyError, match=message):
        libread.read(CASES / case)


def test_garbled_table_value_fails(tmp_path):
    (tmp_path / "case.lib").write_text((CASES / "small.lib").read_text().replace("0.30, 0.50, 0.90", "0.30, 0.5O, 0.90"))
    print("small.lib with the letter O in a cell_rise value")
    with pytest.raises(LibertyError, match="'0.5O', which is not a number"):
        libread.read(tmp_path / "case.lib")


def test_kit_mux2_1_at_tt():
    path = KIT / "sg13g2_stdcell_typ_1p20V_25C.lib"
    library = libread.read(path, cells=["sg13g2_mux2_1", "sg13g2_ebufn_2"])
    cell = library["sg13g2_mux2_1"]
    print(f"{path.name}: sg13g2_mux2_1 area {cell.area}, cell_leakage_power {cell.cell_leakage_power} pW")
    assert cell.area == 18.144
    assert cell.cell_leakage_power == pytest.approx(246.339, abs=1e-9)
    assert cell.arc("X", "A0")["cell_rise"].lookup(0.0186, 0.001) == 0.0777625
    driver = library["sg13g2_ebufn_2"].pins["Z"]
    print(f"sg13g2_ebufn_2 Z: three_state {driver.three_state}, capacitance {driver.capacitance}, "
          f"rise {driver.rise_capacitance}, fall {driver.fall_capacitance} pF")
    assert (driver.three_state, driver.rise_capacitance, driver.fall_capacitance) == ("TE_B", 0.0044993, 0.00740361)
    assert cell.pins["X"].rise_capacitance is None
