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
