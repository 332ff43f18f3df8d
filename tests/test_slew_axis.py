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


@pytest.mark.parametrize("path", COMMITTED, ids=[path.name for path in COMMITTED])
def test_axis_starts_under_every_output_slew(path):
    least, first, where = slew_axis.check_least(path)
    print(f"{path.name}: least output slew {least:g} ns ({where}), first input slew {first:g} ns")
    assert least >= first


@pytest.mark.parametrize("path", COMMITTED, ids=[path.name for path in COMMITTED])
def test_load_axes_cover_the_tree_and_the_bus(path):
    checked = slew_axis.check_loads(path)
    print(f"{path.name}: load axes of {', '.join(checked)} reach {slew_axis.DCL_LOAD:g} pF (DCL) and "
          f"{slew_axis.BUS_LOAD:g} pF (three-state)")
    assert len(checked) >= 7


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


@pytest.mark.parametrize("rise, fall", [(3.999, 2.5), (2.5, 3.999)])
def test_largest_slew_found_in_either_table(tmp_path, rise, fall):
    text = (CASES / "under.lib").read_text().replace('"2, 3.999"', f'"2, {fall}"')
    text = text.replace('values ("1, 2", "1.5, 2.5", "2, 3.5");', f'values ("1, 2", "1.5, 2.5", "2, {rise}");')
    (tmp_path / "order.lib").write_text(text)
    largest, _, where = slew_axis.check(tmp_path / "order.lib")
    print(f"rise transition up to {rise}, fall up to {fall}: largest {largest:g} in {where}")
    assert largest == 3.999 and where.endswith("rise_transition" if rise > fall else "fall_transition")


# first input slew

def with_least(least_rise, least_fall=1.0):
    """under.lib with the lightest entry of the rise and fall transition tables changed."""
    text = (CASES / "under.lib").read_text()
    text = text.replace('values ("1, 2", "1.5, 2.5", "2, 3.5");', f'values ("{least_rise:g}, 2", "1.5, 2.5", "2, 3.5");')
    return text.replace('values ("1, 2", "1.5, 2.5", "2, 3.999");', f'values ("{least_fall:g}, 2", "1.5, 2.5", "2, 3.999");')


@pytest.mark.parametrize("least, fails", [(0.1, False), (0.0999, True)])
def test_first_input_slew_must_not_exceed_the_least_output_slew(tmp_path, least, fails):
    (tmp_path / "least.lib").write_text(with_least(least))
    print(f"under.lib with a rise transition of {least:g} ns against a first input slew of 0.1 ns")
    if fails:
        with pytest.raises(AxisError, match="probe_buf Y rise_transition falls to 0.0999, under the first input slew 0.1"):
            slew_axis.check_least(tmp_path / "least.lib")
    else:
        assert slew_axis.check_least(tmp_path / "least.lib")[:2] == (0.1, 0.1)


@pytest.mark.parametrize("rise, fall", [(0.2, 0.3), (0.3, 0.2)])
def test_least_slew_found_in_either_table(tmp_path, rise, fall):
    (tmp_path / "order.lib").write_text(with_least(rise, fall))
    least, _, where = slew_axis.check_least(tmp_path / "order.lib")
    print(f"least rise transition {rise}, least fall {fall}: {least:g} in {where}")
    assert least == 0.2 and where.endswith("rise_transition" if rise < fall else "fall_transition")


def test_least_slew_of_a_missing_file_fails(tmp_path):
    with pytest.raises(AxisError, match="cannot read"):
        slew_axis.check_least(tmp_path / "absent.lib")


def test_command_reports_each_file(capsys):
    assert slew_axis.main([str(CASES / "under.lib"), str(CASES / "past.lib")]) == 1
    out, err = capsys.readouterr()
    print(out + err)
    assert "under.lib: largest output slew 3.999" in out and "past the last input slew" in err


# load axes
LOAD_TABLE = """[[cell]]
name = "probe_buf"
kind = "gate"
pairs = ["A"]
output = "OUT"
function = "A"
arcs = [{pin = "A"}]

[[cell]]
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


def load_library(conv_first=0.001, bus_last=1.5, a_capacitance=0.0012, pd_capacitance="0.004", dcl_last=0.016):
    """A Liberty text with a DCL buffer, a converter and a bus driver, each output with one table on its own load
    index."""
    def table(first, last):
        return (f'cell_rise (delay_5x5) {{ index_1 ("0.05, 9"); index_2 ("{first:g}, {last:g}"); '
                'values ("0.1, 0.2", "0.3, 0.4"); }')

    def output(pin, first, last):
        return f'pin ({pin}) {{ direction : output; timing () {{ related_pin : "IN"; {table(first, last)} }} }}'

    inputs = lambda pins: " ".join(f"pin ({pin}) {{ direction : input; capacitance : {value}; }}" for pin, value in pins)
    return "\n".join([
        "library (probe) {",
        f"cell (probe_buf) {{ {inputs([('A', '0.0008'), ('A_N', '0.0008')])} "
        f"{output('OUT', 0.0005, dcl_last)} {output('OUT_N', 0.0005, dcl_last)} }}",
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
    assert checked == ["probe_buf OUT", "probe_buf OUT_N", "probe_conv OUT", "probe_conv OUT_N", "probe_bus Z"]


@pytest.mark.parametrize("first, fails", [(0.0012, False), (0.00121, True)])
def test_cmos_axis_must_start_at_the_least_cmos_input(tmp_path, first, fails):
    print(f"converter axis from {first:g} pF against A of 0.0012 pF; the DCL inputs of 0.0006 pF do not count")
    if fails:
        with pytest.raises(AxisError, match="probe_conv OUT starts its load axis"):
            loads_check(tmp_path, conv_first=first)
    else:
        loads_check(tmp_path, conv_first=first)


@pytest.mark.parametrize("change, message", [
    ({"bus_last": 1.5}, None),
    ({"bus_last": 1.499}, "probe_bus Z ends its load axis at 1.499, under the bus load of 1.5"),
    ({"dcl_last": 0.016}, None),
    ({"dcl_last": 0.0159}, "probe_buf OUT ends its load axis at 0.0159, under the DCL load of 0.016"),
])
def test_axis_must_reach_the_bus_or_the_select_load(tmp_path, change, message):
    print(f"axis end {change} against 1.5 pF for the bus driver and 0.016 pF for the DCL buffer")
    if message:
        with pytest.raises(AxisError, match=message):
            loads_check(tmp_path, **change)
    else:
        loads_check(tmp_path, **change)


def test_missing_or_garbled_input_capacitance_fails(tmp_path):
    with pytest.raises(AxisError, match="not a number"):
        loads_check(tmp_path, pd_capacitance="4fF")
    with pytest.raises(AxisError, match="no capacitance"):
        path = tmp_path / "bare.lib"
        path.write_text(load_library().replace("capacitance : 0.003;", ""))
        from nibblemux import cells
        import tomllib
        slew_axis.check_loads(path, cells.Library(tomllib.loads(LOAD_TABLE)))
