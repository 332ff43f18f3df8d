# Cell table and its readers
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from nibblemux import cells, corners, datasheet
from nibblemux.cells import CellError
from nibblemux.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "library.toml"
FIGURES = ROOT / "doc" / "corners" / "figures.csv"
LOAD_CURVE = ROOT / "doc" / "corners" / "load_curve.csv"
TT = corners.Corner("tt", 1.2, 25)

# a made-up DCL gate with everything that a gate of the library states
PROBE = '''
[[cell]]
name = "probe_and2"
kind = "gate"
pairs = ["A", "B"]
output = "OUT"
function = "A&B"
arcs = [{pin = "A", when = "B"}, {pin = "B", when = "A"}]
benches = {dc = "probe_and2_dc", standby = "probe_and2_standby"}
standby_after = "PD is asserted"
datasheet_loads = [2]
load_curve = "dcl_buf"
kit = "sg13g2_and2_1"
kit_arcs = [{pin = "A", output = "X"}]
note = "probe_and2 is a test case of the cell table and is never built."
'''


def with_probe(tmp_path, probe=PROBE):
    path = tmp_path / "library.toml"
    path.write_text(TABLE.read_text() + probe)
    return path


def make(*arguments):
    command = ["make", "-s", "--no-print-directory", "-C", str(ROOT), "-n", *arguments]
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


# every reader takes the new gate
def test_makefile_lists_take_the_probe(tmp_path):
    path = with_probe(tmp_path)
    result = make(f"TABLE={path}", "--eval=lists:\n\techo cells: $(CELLS)\n\techo arcs: $(ARCS)\n\techo bias: $(BIAS_CELLS)",
                  "lists")
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    lists = dict(re.findall(r"^echo (\w+): (.*)$", result.stdout, re.M))
    assert "probe_and2" in lists["cells"].split()
    assert {"probe_and2.A_B", "probe_and2.B_A"} <= set(lists["arcs"].split())
    assert lists["bias"].split() == ["dcl_bias"]


def test_makefile_has_the_probe_edge_rules(tmp_path):
    path = with_probe(tmp_path)
    result = make(f"TABLE={path}", "-o", "build/extracted/stamp", "build/char/ss/probe_and2.B_A_fall.json")
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "-m nibblemux.characterise probe_and2.B_A ss fall --out build/char/ss/probe_and2.B_A_fall.json" in result.stdout


def test_makefile_stops_on_the_missing_layout(tmp_path):
    result = make(f"TABLE={with_probe(tmp_path)}", "gds")
    print(result.stdout[-500:] + result.stderr)
    assert result.returncode != 0
    assert "build/gds/probe_and2.gds" in result.stderr


def test_makefile_stops_on_an_unreadable_table(tmp_path):
    (tmp_path / "broken.toml").write_text("[[cell]\n")
    result = make(f"TABLE={tmp_path / 'broken.toml'}", "gds")
    print(result.stderr)
    assert result.returncode != 0 and "broken.toml cannot be read" in result.stderr


def test_characteriser_arcs_take_the_probe(tmp_path):
    result = subprocess.run(["python3", "-m", "nibblemux.cells", "arcs", "--table", str(with_probe(tmp_path))],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.split()[-2:] == ["probe_and2.A_B", "probe_and2.B_A"]


def test_corner_jobs_take_the_probe(tmp_path):
    library = cells.load(with_probe(tmp_path))
    todo = corners.jobs(corners.corners(), library)
    probe = [job for job in todo if job.cell == "probe_and2"]
    print(f"{len(todo)} jobs, {len(probe)} of probe_and2")
    assert len(todo) == 630 + 15 * (9 + 1) and len({job.folder for job in todo}) == len(todo)
    assert {(job.bench, job.kind) for job in probe} == {("probe_and2_dc", "dc"), ("probe_and2_standby", "standby")}
    assert "probe_and2" in corners.netlists(library) and corners.window_cells(library)[-1] == "probe_and2"
    assert "probe_and2_dc" in corners.judged_benches(library)


def test_corner_pages_stop_on_the_probe_without_figures(tmp_path):
    library = cells.load(with_probe(tmp_path))
    rows, _ = corners.read_csv(FIGURES)
    with pytest.raises(corners.CornerError, match="0 standby figures of probe_and2 at tt_1p20V_25C"):
        corners.standby_table(rows, [TT], library=library)
    with pytest.raises(corners.CornerError, match="no swing of probe_and2 at tt_1p20V_25C"):
        corners.window(rows, "probe_and2", [TT], library)


def test_datasheet_stops_on_what_the_probe_lacks(tmp_path):
    sources = datasheet.Sources(FIGURES, LOAD_CURVE, table=with_probe(tmp_path))
    with pytest.raises(DatasheetError) as caught:
        datasheet.write(tmp_path / "out", sources)
    message = str(caught.value)
    print(message)
    assert message.startswith("probe_and2 lacks ")
    for part in ("its symbol cells/probe_and2/probe_and2.sym", "its LEF views/lef/probe_and2.lef",
                 "its Liberty cell in views/lib/nibblemux_tt_1p20V_25C.lib and views/lib/nibblemux_ss_1p08V_125C.lib",
                 "figures of probe_and2_dc and probe_and2_standby"):
        assert part in message
    assert not (tmp_path / "out").exists()


# a key missing from the new row
@pytest.mark.parametrize("line, key", [
    ('function = "A&B"\n', "function"),
    ('arcs = [{pin = "A", when = "B"}, {pin = "B", when = "A"}]\n', "arcs"),
    ('standby_after = "PD is asserted"\n', "standby_after"),
])
def test_row_without_a_key_of_the_table_fails(tmp_path, line, key):
    assert line in PROBE
    with pytest.raises(CellError) as caught:
        cells.load(with_probe(tmp_path, PROBE.replace(line, "")))
    print(caught.value)
    assert "probe_and2" in str(caught.value) and key in str(caught.value)


@pytest.mark.parametrize("lines, key", [
    (['datasheet_loads = [2]\n'], "datasheet_loads"),
    (['kit = "sg13g2_and2_1"\n', 'kit_arcs = [{pin = "A", output = "X"}]\n'], "kit"),
    (['benches = {dc = "probe_and2_dc", standby = "probe_and2_standby"}\n', 'standby_after = "PD is asserted"\n'],
     "a dc bench"),
])
def test_row_without_a_key_of_the_datasheet_fails(tmp_path, lines, key):
    probe = PROBE
    for line in lines:
        assert line in probe
        probe = probe.replace(line, "")
    sources = datasheet.Sources(FIGURES, LOAD_CURVE, table=with_probe(tmp_path, probe))
    with pytest.raises(DatasheetError) as caught:
        datasheet.write(tmp_path / "out", sources)
    print(caught.value)
    assert str(caught.value).startswith("probe_and2 lacks ") and f"{key} in " in str(caught.value)


# wrong types and unknown keys
def library(text):
    return cells.Library(tomllib.loads(text))


@pytest.mark.parametrize("old, new, message", [
    ("datasheet_loads = [2]", 'datasheet_loads = "2"', "datasheet_loads must be rising loads in fF"),
    ("datasheet_loads = [2]", "datasheet_loads = [2, 2]", "datasheet_loads must be rising loads in fF"),
    ("datasheet_loads = [2]", "datasheet_loads = [0]", "datasheet_loads must be rising loads in fF"),
    ("datasheet_loads = [2]", "datasheet_loads = [true]", "datasheet_loads must be rising loads in fF"),
    ('benches = {dc = "probe_and2_dc"', 'benches = {dc = 3', "benches must map"),
    ('benches = {dc = "probe_and2_dc"', 'benches = {transient = "probe_and2_tran"', "benches must map"),
    ('benches = {dc = "probe_and2_dc"', 'benches = {dc = "Probe and2"', "benches must map"),
    ('benches = {dc = "probe_and2_dc"', 'benches = {dc = "dcl_buf_dc"', "bench dcl_buf_dc is named by more than one cell"),
    ('kit_arcs = [{pin = "A", output = "X"}]', 'kit_arcs = [{pin = "A"}]', "needs a pin and an output"),
    ('kit_arcs = [{pin = "A", output = "X"}]', 'kit_arcs = [{pin = "A", output = "X", type = "rising"}]', "type of"),
    ('kit_arcs = [{pin = "A", output = "X"}]', 'kit_arcs = {pin = "A", output = "X"}', "kit_arcs must be a list"),
    ('kit = "sg13g2_and2_1"\n', "", "kit_arcs are arcs of the kit cell, and kit names none"),
    ('note = "probe_and2', 'notes = "probe_and2', "probe_and2: unknown key notes"),
    ('note = "probe_and2 is a test case of the cell table and is never built."', "note = 3", "note must be a text"),
    ('standby_after = "PD is asserted"', 'standby_after = ""', "standby_after must be a text"),
    ('load_curve = "dcl_buf"', 'load_curve = "dcl_mux2"', "names dcl_mux2, which has no load_iv bench"),
    ('load_curve = "dcl_buf"', 'load_curve = "probe_or2"', "names probe_or2, which has no load_iv bench"),
    ('function = "A&B"', 'outputs = {OUT = "A&B"}\ncmos_outputs = true', "a dc bench needs DCL outputs"),
    ('name = "probe_and2"', 'name = "Probe_AND2"', "is not a lower-case name"),
])
def test_bad_row_fails(old, new, message):
    text = TABLE.read_text() + PROBE
    assert old in PROBE
    with pytest.raises(CellError, match=re.escape(message)):
        library(text.replace(old, new))


@pytest.mark.parametrize("row, message", [
    ('[[cell]]\nname = "probe_fill"\nkind = "fill"\nbenches = {standby = "probe_fill_standby"}\n',
     "a cell of kind fill takes no benches"),
    ('[[cell]]\nname = "probe_fill"\nkind = "fill"\ndatasheet_loads = [2]\n', "a cell of kind fill takes no datasheet_loads"),
    ('[[cell]]\nname = "probe_bias"\nkind = "bias"\nbenches = {dc = "probe_bias_dc"}\n', "only a gate has a dc bench"),
    ('[[cell]]\nname = "probe_bias"\nkind = "bias"\nstandby_note = "held"\n', "describe a standby bench"),
])
def test_bad_row_of_another_kind_fails(row, message):
    with pytest.raises(CellError, match=message):
        library(row)


def test_table_rows_read():
    table = cells.load()
    print({cell.name: cell.benches for cell in table.cells})
    assert table["ebuf_x2"].kit_arcs[1] == ("TE_B", "Z", "three_state_enable")
    assert table["ebuf_x2"].datasheet_loads == [23, 1000] and table["dcl_mux2"].load_curve == "dcl_buf"
    assert [cell.name for cell in table.bench_cells()][0] == "dcl_bias"


# the runner and the writer name no cell of the library
@pytest.mark.parametrize("module", ["nibblemux/corners.py", "nibblemux/datasheet.py"])
def test_no_library_cell_is_named_in(module):
    text = (ROOT / module).read_text()
    named = [name for name in cells.load().names() if name in text]
    print(f"{module}: {named or 'no cell of the table'}")
    assert not named


# a latch
PROBE_LATCH = '''
[[cell]]
name = "probe_latch"
kind = "gate"
pairs = ["D", "G"]
output = "Q"
function = "D"
latch = {enable = "G", data = ["D"]}
arcs = [{pin = "D", when = "G"}, {pin = "G", when = "D"}, {pin = "G", when = "!D"}]
'''


def test_latch_row_reads(tmp_path):
    cell = cells.load(with_probe(tmp_path, PROBE_LATCH))["probe_latch"]
    data, clocked_high, clocked_low = cell.arcs
    print(f"latch {cell.latch.enable} storing {cell.latch.data}, runs {cell.latch.runs()}")
    assert cell.latch.runs() == ["setup_hold_D_rise", "setup_hold_D_fall", "pulse_G"]
    assert not data.clocked and clocked_high.clocked
    state = clocked_high.side_states()[0]
    assert state == {"D": 1} and clocked_high.loading(state) == {"D": 0}
    assert [clocked_high.motion(state, "Q", rising) for rising in (True, False)] == [1, 0]
    assert clocked_low.motion({"D": 0}, "Q_N", True) == 1 and clocked_low.moving("fall") == []
    assert data.motion({"G": 1}, "Q", False) == -1


def test_latch_runs_are_listed(tmp_path):
    path = with_probe(tmp_path, PROBE_LATCH)
    result = subprocess.run(["python3", "-m", "nibblemux.cells", "constraints", "--table", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.split()[-3:] == ["probe_latch.setup_hold_D_rise", "probe_latch.setup_hold_D_fall",
                                         "probe_latch.pulse_G"]
    result = make(f"TABLE={path}", "-o", "build/extracted/stamp", "build/char/tt/probe_latch.pulse_G.json")
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert f"-m nibblemux.constraints probe_latch.pulse_G tt --out build/char/tt/probe_latch.pulse_G.json --table {path}" \
        in result.stdout
    result = make(f"TABLE={path}", "--eval=lists:\n\techo constraints: $(CONSTRAINTS)", "lists")
    listed = re.search(r"^echo constraints: (.*)$", result.stdout, re.M).group(1).split()
    assert {"probe_latch.setup_hold_D_rise", "probe_latch.setup_hold_D_fall", "probe_latch.pulse_G"} <= set(listed)


@pytest.mark.parametrize("old, new, message", [
    ('latch = {enable = "G", data = ["D"]}', 'latch = {enable = "CLK", data = ["D"]}', "enable and data must be inputs"),
    ('latch = {enable = "G", data = ["D"]}', 'latch = {enable = "G", data = ["D", "G"]}', "enable is no data pin"),
    ('latch = {enable = "G", data = ["D"]}', 'latch = {enable = "G"}', "latch is {enable = PIN"),
    ('latch = {enable = "G", data = ["D"]}', 'latch = "G"', "latch is {enable = PIN"),
    ('{pin = "D", when = "G"}', '{pin = "D"}', "needs a when that opens the latch"),
    ('{pin = "G", when = "D"}, {pin = "G", when = "!D"}', '{pin = "G"}', "takes Q to both levels"),
    (', {pin = "G", when = "!D"}', "", "must take Q to both levels"),
    ('function = "D"', 'function = "D&G"', "depends on its enable G"),
    ('output = "Q"\nfunction = "D"', 'outputs = {Q = "D", Q_N = "!D"}', "gives its true output"),
])
def test_bad_latch_row_fails(old, new, message):
    assert old in PROBE_LATCH
    with pytest.raises(CellError, match=re.escape(message)):
        library(TABLE.read_text() + PROBE_LATCH.replace(old, new))


def test_latch_on_a_fill_fails():
    with pytest.raises(CellError, match="only a gate"):
        library('[[cell]]\nname = "probe_fill"\nkind = "fill"\nlatch = {enable = "G", data = ["D"]}\n')
