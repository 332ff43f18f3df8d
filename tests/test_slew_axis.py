# Input-slew axis of the Liberty views
from pathlib import Path

import pytest

from nibblemux import slew_axis
from nibblemux.slew_axis import AxisError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "slew_axis"
COMMITTED = sorted((ROOT / "views" / "lib").glob("*.lib"))


def test_committed_views_exist():
    print(f"committed Liberty files: {[path.name for path in COMMITTED]}")
    assert len(COMMITTED) == 2


@pytest.mark.parametrize("path", COMMITTED, ids=[path.name for path in COMMITTED])
def test_axis_covers_every_output_slew(path):
    largest, last, where = slew_axis.check(path)
    print(f"{path.name}: largest output slew {largest:g} ns ({where}), last input slew {last:g} ns")
    assert largest <= last


def test_just_under_passes():
    largest, last, where = slew_axis.check(CASES / "under.lib")
    print(f"under.lib: {largest:g} ns in {where} against {last:g} ns")
    assert (largest, last) == (3.999, 4.0)


def test_just_past_fails():
    print("past.lib: a fall transition of 4.001 ns against an axis that ends at 4 ns")
    with pytest.raises(AxisError, match="probe_buf Y fall_transition reaches 4.001, past the last input slew 4"):
        slew_axis.check(CASES / "past.lib")


def test_garbled_table_fails():
    print("garbled.lib: a fall transition entry of 3.9ns")
    with pytest.raises(AxisError, match="not a number"):
        slew_axis.check(CASES / "garbled.lib")


def test_missing_file_fails(tmp_path):
    print("a Liberty file that is not there")
    with pytest.raises(AxisError, match="cannot read"):
        slew_axis.check(tmp_path / "absent.lib")


def test_shorter_own_index_binds(tmp_path):
    text = (CASES / "under.lib").read_text().replace('rise_transition (delay_3x2) {',
                                                      'rise_transition (delay_3x2) {\n          index_1 ("0.1, 1, 3.9");')
    (tmp_path / "own.lib").write_text(text)
    print("under.lib with one table's own input-slew index ending at 3.9 ns")
    with pytest.raises(AxisError, match="past the last input slew 3.9"):
        slew_axis.check(tmp_path / "own.lib")


@pytest.mark.parametrize("case, change", [
    ("no transition table", lambda text: text.replace("rise_transition", "rise_power").replace("fall_transition", "fall_power")),
    ("no input-slew variable", lambda text: text.replace("input_net_transition", "input_transition_time")),
    ("an unclosed cell", lambda text: text[:text.rindex("}")].rstrip()[:-1]),
])
def test_incomplete_file_fails(tmp_path, case, change):
    (tmp_path / "case.lib").write_text(change((CASES / "under.lib").read_text()))
    print(f"under.lib with {case}")
    with pytest.raises(AxisError):
        slew_axis.check(tmp_path / "case.lib")


def test_command_reports_each_file(capsys):
    assert slew_axis.main([str(CASES / "under.lib"), str(CASES / "past.lib")]) == 1
    out, err = capsys.readouterr()
    print(out + err)
    assert "under.lib: largest output slew 3.999" in out and "past the last input slew" in err


# load axes
LOAD_TABLE = """[[cell]]
name = "probe_conv"
kind = "gate"
pairs = ["IN"]
cmos_inputs = ["PD"]
outputs = {OUT = "IN&!PD", OUT_N = "!IN&!PD"}
cmos_outputs = true
arcs = [{pin = "IN", when = "!PD"}]

[[cell]]
name = "probe_bus"
kind = "gate"
cmos_inputs = ["A", "OE"]
outputs = {Z = "A"}
three_state = {Z = "!OE"}
cmos_outputs = true
loads = [4, 23, 100, 330, 1000]
arcs = [{pin = "A", when = "OE"}]
"""


def load_library(conv_first=0.001, bus_last=1.0, a_capacitance=0.0012, pd_capacitance="0.004"):
    """A Liberty text with a converter and a bus driver, each output with one table on its own load index."""
    def table(first, last):
        return (f'cell_rise (delay_5x5) {{ index_1 ("0.05, 9"); index_2 ("{first:g}, {last:g}"); '
                'values ("0.1, 0.2", "0.3, 0.4"); }')

    def output(pin, first, last):
        return f'pin ({pin}) {{ direction : output; timing () {{ related_pin : "IN"; {table(first, last)} }} }}'

    inputs = lambda pins: " ".join(f"pin ({pin}) {{ direction : input; capacitance : {value}; }}" for pin, value in pins)
    return "\n".join([
        "library (probe) {",
        f"cell (probe_conv) {{ {inputs([('IN', '0.0006'), ('IN_N', '0.001'), ('PD', pd_capacitance)])} "
        f"{output('OUT', conv_first, 0.1)} {output('OUT_N', conv_first, 0.1)} }}",
        f"cell (probe_bus) {{ {inputs([('A', f'{a_capacitance:g}'), ('OE', '0.003')])} {output('Z', 0.004, bus_last)} }}",
        "}", ""])


def loads_check(tmp_path, **changes):
    from nibblemux import cells
    import tomllib
    path = tmp_path / "probe.lib"
    path.write_text(load_library(**changes))
    return slew_axis.check_loads(path, cells.Library(tomllib.loads(LOAD_TABLE)))


def test_load_axes_that_cover_pass(tmp_path):
    checked = loads_check(tmp_path)
    print(f"outputs checked: {checked}")
    assert checked == ["probe_conv OUT", "probe_conv OUT_N", "probe_bus Z"]


@pytest.mark.parametrize("first, fails", [(0.0012, False), (0.00121, True)])
def test_cmos_axis_must_start_at_the_least_cmos_input(tmp_path, first, fails):
    print(f"converter axis from {first:g} pF against A of 0.0012 pF; the DCL inputs of 0.0006 pF do not count")
    if fails:
        with pytest.raises(AxisError, match="probe_conv OUT starts its load axis"):
            loads_check(tmp_path, conv_first=first)
    else:
        loads_check(tmp_path, conv_first=first)


@pytest.mark.parametrize("last, fails", [(1.0, False), (0.999, True)])
def test_three_state_axis_must_reach_the_bus(tmp_path, last, fails):
    if fails:
        with pytest.raises(AxisError, match="probe_bus Z ends its load axis at 0.999"):
            loads_check(tmp_path, bus_last=last)
    else:
        loads_check(tmp_path, bus_last=last)


def test_missing_or_garbled_input_capacitance_fails(tmp_path):
    with pytest.raises(AxisError, match="not a number"):
        loads_check(tmp_path, pd_capacitance="4fF")
    with pytest.raises(AxisError, match="no capacitance"):
        path = tmp_path / "bare.lib"
        path.write_text(load_library().replace("capacitance : 0.003;", ""))
        from nibblemux import cells
        import tomllib
        slew_axis.check_loads(path, cells.Library(tomllib.loads(LOAD_TABLE)))
