# Corner runner
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from nibblemux import corners, spice

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "corners"
CASE = ROOT / "tests" / "cases" / "corners"
EXTRACTED = ROOT / "build" / "extracted"
TT = corners.Corner("tt", 1.2, 25)
SS = corners.Corner("ss", 1.08, 125)
FF_HOT = corners.Corner("ff", 1.32, 125)


def needs_netlists():
    missing = [name for name in corners.netlists() if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"extracted netlists missing ({', '.join(missing)}); run make all first")


def row(cell, bench, corner, figure, value, iref="", vlow="", source="simulated"):
    return {"cell": cell, "bench": bench, "corner": corner.name, "process": corner.process, "vdd": f"{corner.vdd:g}",
            "temp": str(corner.temp), "iref": iref, "vlow": vlow, "figure": figure, "value": value, "source": source}


def standby_rows(corner, values, mux=200.0, ebufn=100.0, figure="idd_pa"):
    found = [row(cell, f"{cell}_standby", corner, figure, value) for cell, value in values.items()]
    found += [row("sg13g2_mux2_1", "kit_standby", corner, "idd_pa", mux), row("sg13g2_ebufn_2", "kit_standby", corner, "idd_pa", ebufn)]
    return found


# Names and jobs

def test_corner_names():
    names = [corner.name for corner in corners.corners()]
    print("corners:", names)
    assert len(names) == 15
    assert {"tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_m40C", "sf_1p20V_125C", "fs_1p20V_m40C"} <= set(names)
    assert set(corners.KIT_LIBERTY) <= set(names)


def test_every_job_has_its_own_folder():
    todo = corners.jobs(corners.corners())
    assert len({job.folder for job in todo}) == len(todo) == 630


def test_jobs_follow_the_cell_table():
    todo = corners.jobs([TT])
    kinds = {(job.cell, job.kind) for job in todo}
    print("jobs at tt:", sorted(kinds))
    assert [job.cell for job in todo if job.kind in ("standby", "bias_standby")][0] == "dcl_bias"
    assert ("dcl_bias", "bias_standby") in kinds and ("dcl_buf", "load_iv") in kinds
    assert corners.window_cells() == ["dcl_buf", "dcl_mux2", "dcl_latch"] and corners.bench_cells("margin") == ["dcl2cmos"]
    assert corners.netlists() == ["dcl_bias", "dcl_buf", "dcl_mux2", "dcl_latch", "dcl2cmos", "ebuf_x2"]


# Deck parameters

def test_deck_parameter_is_replaced():
    text = corners.spice.with_params("title\n.param iref=2u vlow=0\nx", {"vlow": "0.2", "iref": "3u"})
    assert ".param iref=3u vlow=0.2" in text


@pytest.mark.parametrize("deck, message", [("title\n.param iref=2u\n", "has no .param vlow"),
                                           ("title\n.param vlow=0\n.param vlow=0.1\n", "sets .param vlow twice")])
def test_deck_parameter_missing_or_twice_fails(deck, message):
    with pytest.raises(spice.RunError, match=message):
        spice.with_params(deck, {"vlow": "0.2"})


# Picking printed values

@pytest.mark.parametrize("values, expected", [([1.97, 2.02], 1.97), ([2.02, 1.97], 1.97), ([1.99, 2.04, 2.03], 2.04)])
def test_tail_is_the_value_farthest_from_i0(values, expected):
    assert corners.tail_figure(values, "2u") == expected


@pytest.mark.parametrize("printed", [{}, {"idd_pa": [1.0, 2.0]}])
def test_figure_printed_never_or_twice_fails(printed):
    with pytest.raises(corners.CornerError, match="once expected"):
        corners.single(printed, ["idd_pa"], "case")


def test_kit_figures_are_means():
    printed = {f"mux2_state{state}_pa": [float(state)] for state in range(8)}
    printed.update(ebufn_bus_low_pa=[30.0], ebufn_bus_high_pa=[10.0])
    assert corners.kit_figures(printed) == {"sg13g2_mux2_1": 3.5, "sg13g2_ebufn_2": 20.0}


def test_kit_figures_missing_state_fails():
    printed = {f"mux2_state{state}_pa": [1.0] for state in range(7)}
    printed.update(ebufn_bus_low_pa=[30.0], ebufn_bus_high_pa=[10.0])
    with pytest.raises(corners.CornerError, match="mux2_state7_pa"):
        corners.kit_figures(printed)


@pytest.mark.parametrize("order", [0, 1])
def test_kit_liberty_takes_the_disabled_state_with_a_low(order):
    states = [("A&TE_B", 186.8), ("!A&TE_B", 138.4)]
    library = SimpleNamespace(cells={"sg13g2_mux2_1": SimpleNamespace(cell_leakage_power=246.339, leakage_power=[]),
                                     "sg13g2_ebufn_2": SimpleNamespace(cell_leakage_power=236.4, leakage_power=states[::1 - 2 * order])})
    rows = corners.kit_liberty_rows([TT, FF_HOT], read=lambda path, cells: library)
    values = {entry["cell"]: float(entry["value"]) for entry in rows}
    print("kit rows:", values)
    assert len(rows) == 2
    assert values["sg13g2_mux2_1"] == pytest.approx(205.28, abs=0.01)
    assert values["sg13g2_ebufn_2"] == pytest.approx(115.33, abs=0.01)


def test_kit_liberty_without_the_state_fails():
    library = SimpleNamespace(cells={"sg13g2_mux2_1": SimpleNamespace(cell_leakage_power=246.339, leakage_power=[]),
                                     "sg13g2_ebufn_2": SimpleNamespace(cell_leakage_power=236.4, leakage_power=[("A&TE_B", 1.0)])})
    with pytest.raises(corners.CornerError, match="lacks"):
        corners.kit_liberty_rows([TT], read=lambda path, cells: library)


# Judging rows of the specification

def swing_spec(**bounds):
    return dict(name="swing", bench="dcl_buf_dc", figure_name="swing_v", **bounds)


@pytest.mark.parametrize("value, missed", [(0.2999, True), (0.3001, False), (0.5999, False), (0.6001, True)])
def test_swing_just_either_side_of_its_bounds(value, missed):
    rows = [row("dcl_buf", "dcl_buf_dc", TT, "swing_v", value, "2u", "0")]
    assert bool(corners.judge(swing_spec(min=0.3, max=0.6), rows)) == missed


def test_judge_keeps_to_the_rows_points():
    rows = [row("dcl_buf", "dcl_buf_dc", TT, "swing_v", 0.2, "2u", "0.1"),
            row("dcl_buf", "dcl_buf_dc", TT, "swing_v", 0.2, "1u", "0"),
            row("dcl_buf", "dcl_buf_dc", TT, "swing_v", 0.45, "2u", "0")]
    assert corners.judge(swing_spec(min=0.3), rows) == []
    assert len(corners.judge(swing_spec(min=0.3, at={"iref": ["1u", "2u"]}), rows)) == 1


def test_row_without_a_figure_fails():
    with pytest.raises(corners.CornerError, match="no figure"):
        corners.judge(swing_spec(min=0.3), [row("dcl_buf", "dcl_buf_dc", TT, "swing_v", 0.45, "3u", "0")])


def test_specification_rows_are_read():
    names = {spec["name"] for spec in corners.spec_rows()}
    print("rows judged:", sorted(names))
    assert {"dcl_buf_swing", "dcl_mux2_tail_error", "load_plateau", "load_level", "dcl2cmos_switch_margin"} <= names
    assert not any(name.endswith(("_tt", "_ss", "_mismatch")) for name in names)


def test_unreadable_configuration_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.spec_rows([tmp_path / "bad.toml"])


# Standby table

@pytest.mark.parametrize("value, over_target, over_limit", [(99.9, False, False), (100.1, True, False),
                                                              (199.9, True, False), (200.1, True, True)])
def test_standby_just_either_side_of_target_and_limit(value, over_target, over_limit):
    values = dict.fromkeys(corners.standby_cells(), 1.0) | {"dcl_buf": value}
    table = corners.standby_table(standby_rows(FF_HOT, values), [FF_HOT])
    limit, target = corners.standby_misses(table)
    assert bool(limit) == over_limit and bool(target) == over_target


def test_standby_prefers_the_kit_liberty_where_it_has_the_corner():
    values = dict.fromkeys(corners.standby_cells(), 1.0)
    rows = standby_rows(TT, values, mux=160.0) + [row("sg13g2_mux2_1", "kit_standby", TT, "idd_pa", 205.0, source="liberty"),
                                                  row("sg13g2_ebufn_2", "kit_standby", TT, "idd_pa", 115.0, source="liberty")]
    entry = corners.standby_table(rows, [TT])[0]
    assert entry["limit"] == 205.0 and entry["kit"]["sg13g2_mux2_1"] == (205.0, "liberty")
    entry = corners.standby_table(standby_rows(FF_HOT, values, mux=160.0), [FF_HOT])[0]
    assert entry["limit"] == 160.0 and entry["kit"]["sg13g2_mux2_1"] == (160.0, "simulated")


def test_standby_without_the_kit_liberty_at_its_corner_fails():
    with pytest.raises(corners.CornerError, match="no Liberty standby"):
        corners.standby_table(standby_rows(TT, dict.fromkeys(corners.standby_cells(), 1.0)), [TT])


def test_standby_missing_cell_fails():
    values = dict.fromkeys(corners.standby_cells()[1:], 1.0)
    with pytest.raises(corners.CornerError, match="0 standby figures of dcl_bias"):
        corners.standby_table(standby_rows(FF_HOT, values), [FF_HOT])


# Operating window

@pytest.mark.parametrize("swings, expected", [
    ({"0": 0.5, "0.1": 0.4, "0.2": 0.31}, ["0", "0.1", "0.2"]),
    ({"0": 0.5, "0.1": 0.4, "0.2": 0.29}, ["0", "0.1"]),
    ({"0": 0.61, "0.1": 0.5, "0.2": 0.4}, ["0.1", "0.2"]),
    ({"0": 0.61, "0.1": 0.29, "0.2": 0.2}, []),
])
def test_window_keeps_the_vlow_points_inside(swings, expected):
    grid = {(iref, vlow): value for iref in corners.WINDOW_CURRENTS for vlow, value in swings.items()}
    assert corners.inside(grid) == expected


def test_window_needs_every_current():
    grid = {(iref, vlow): 0.45 for iref in corners.WINDOW_CURRENTS for vlow in corners.WINDOW_VLOW}
    grid[("3u", "0.2")] = 0.28
    assert corners.inside(grid) == ["0", "0.1"]
    grid[("1u", "0")] = 0.62
    assert corners.inside(grid) == ["0.1"]


def test_window_missing_point_fails():
    rows = [row("dcl_buf", "dcl_buf_dc", TT, "swing_v", 0.45, "2u", "0")]
    with pytest.raises(corners.CornerError, match="no swing of dcl_buf"):
        corners.window(rows, "dcl_buf", [TT])


# Settings that hold at every corner

WINDOW_CELLS = tuple(corners.window_cells())
WINDOW_NAMES = ", ".join(WINDOW_CELLS[:-1]) + " and " + WINDOW_CELLS[-1]


def window_rows(swings, cells=WINDOW_CELLS, corner_list=(TT, SS)):
    """Swing rows of each cell at each corner, from {(iref, vlow): value}, with each cell's values as given."""
    found = []
    for cell in cells:
        for corner in corner_list:
            values = swings[cell] if isinstance(swings, dict) and cell in swings else swings
            found += [row(cell, f"{cell}_dc", corner, "swing_v", value, iref, vlow) for (iref, vlow), value in values.items()]
    return found


def grid(two_u, other=0.45):
    """Every window point at a swing of other, and the 2 uA points at the VLOW values given."""
    values = {(iref, vlow): other for iref in corners.WINDOW_CURRENTS for vlow in corners.WINDOW_VLOW}
    values.update({("2u", vlow): value for vlow, value in zip(corners.WINDOW_VLOW, two_u)})
    return values


def sentence(rows, corner_list=(TT, SS)):
    lines = corners.window_sentence(rows, list(corner_list), "Made by a case.")
    print(lines[0])
    assert lines[1:] == ["", "   Made by a case.", ""]
    return lines[0]


@pytest.mark.parametrize("low, held", [(0.2999, False), (0.3001, True)])
def test_setting_just_either_side_of_the_least_swing(low, held):
    text = sentence(window_rows(grid((0.5, 0.4, low), other=0.25)))
    assert text.endswith(f"at I0 = 2 uA with VLOW from 0 to {'0.2' if held else '0.1'} V::")


@pytest.mark.parametrize("high, held", [(0.6001, False), (0.5999, True)])
def test_setting_just_either_side_of_the_greatest_swing(high, held):
    text = sentence(window_rows(grid((high, 0.5, 0.4), other=0.25)))
    assert text.endswith(f"at I0 = 2 uA with VLOW from {'0' if held else '0.1'} to 0.2 V::")


@pytest.mark.parametrize("order", [0, 1])
def test_setting_takes_the_worse_gate_in_either_order(order):
    values = [grid((0.5, 0.4, 0.29), other=0.25), grid((0.5, 0.4, 0.31), other=0.25)][::1 - 2 * order]
    passing = grid((0.5, 0.4, 0.31), other=0.25)
    text = sentence(window_rows({"dcl_buf": values[0], "dcl_mux2": values[1], "dcl_latch": passing}))
    assert f"the least swing of {WINDOW_NAMES}" in text and text.endswith("VLOW from 0 to 0.1 V::")


def test_setting_that_does_not_fall_with_vlow_is_given_as_points():
    text = sentence(window_rows(grid((0.4, 0.5, 0.45), other=0.25)))
    assert text.endswith("at I0 = 2 uA with VLOW at 0, 0.1 and 0.2 V::")


def test_settings_of_several_currents_and_a_lone_point():
    values = grid((0.5, 0.4, 0.31), other=0.25) | {("3u", "0"): 0.7, ("3u", "0.1"): 0.55, ("3u", "0.2"): 0.7}
    text = sentence(window_rows(values), [TT])
    assert text.startswith("At the one corner of the corner run below")
    assert text.endswith("at I0 = 2 uA with VLOW from 0 to 0.2 V, and at I0 = 3 uA with VLOW = 0.1 V::")


def test_no_setting_holds():
    text = sentence(window_rows(grid((0.7, 0.29, 0.2), other=0.25)))
    assert text.startswith(f"No I0 and VLOW of the corner run below keep the least swing of {WINDOW_NAMES}")


def test_setting_without_a_point_fails():
    rows = [entry for entry in window_rows(grid((0.5, 0.4, 0.31))) if not (entry["corner"] == "ss_1p08V_125C"
                                                                           and entry["iref"] == "3u" and entry["vlow"] == "0.2")]
    with pytest.raises(corners.CornerError, match="no swing of dcl_buf at ss_1p08V_125C, I0 = 3u, VLOW = 0.2"):
        corners.window_sentence(rows, [TT, SS], "Made by a case.")


def test_committed_settings_hold_at_every_corner():
    rows, notes = corners.read_csv(DOC / "figures.csv")
    settings = corners.holding(rows, corners.run_corners(rows))
    print("settings:", settings)
    assert ("2u", ["0", "0.1"], True) in settings
    assert len(corners.run_corners(rows)) == 15


def test_run_corners_keep_the_order_of_the_run():
    rows = [row("dcl_buf", "dcl_buf_dc", corner, "swing_v", 0.5, "2u", "0") for corner in (FF_HOT, SS, TT)]
    assert [corner.name for corner in corners.run_corners(rows)] == ["tt_1p20V_25C", "ss_1p08V_125C", "ff_1p32V_125C"]


# Benches left to signoff

def test_benches_outside_the_corner_run_are_named():
    others = corners.other_benches()
    print("not run:", others)
    assert set(others) == {"chain_wake", "dcl2cmos_dcd", "dcl_latch_hold", "toggle_rate_dcl_buf", "toggle_rate_dcl_mux2",
                           "toggle_rate_dcl_latch"}


def test_unreadable_bench_list_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[bench]\n")
    with pytest.raises(corners.CornerError, match="cannot read"):
        corners.other_benches([tmp_path / "bad.toml"])


# Supply current of the bias cell

def test_bias_standby_reads_its_supply_current_too():
    job = next(job for job in corners.jobs([TT]) if job.kind == "bias_standby")
    assert corners.FIGURES[job.kind] == ("idd_pa", "idd_settled_pa", "idd_biased_ua")
    with pytest.raises(corners.CornerError, match="idd_biased_ua printed 0 times"):
        corners.single({"idd_pa": [1.0], "idd_settled_pa": [1.0]}, corners.FIGURES[job.kind], "case")


def test_bias_supply_current_against_its_mirrors():
    # dcl_bias draws I0 through Mref, which IREF sinks, and Mhalf mirrors it into the replicas on VLOW
    # at the ratio of their widths, so VDD delivers I0 (1 + W_half / W_ref) while it biases.
    from nibblemux import mirror_check
    devices = mirror_check.read_cdl(ROOT / "views" / "cdl" / "dcl_bias.cdl", "dcl_bias")
    width = lambda name: mirror_check.value(devices, "dcl_bias", name, "w") * mirror_check.value(devices, "dcl_bias", name, "m")
    expected = 2.0 * (1 + width("Mhalf") / width("Mref"))
    rows, _ = corners.read_csv(DOC / "figures.csv")
    for corner in ("tt_1p20V_25C", "ss_1p08V_125C"):
        found = [entry["value"] for entry in rows if entry["corner"] == corner and entry["figure"] == "idd_biased_ua"]
        print(f"{corner}: {found} uA against {expected:.2f} uA by hand")
        # Channel-length modulation of the half mirror puts the run some percent over the hand figure.
        assert len(found) == 1 and found[0] == pytest.approx(expected, rel=0.1)


# Figures file

def test_figures_file_round_trip(tmp_path):
    rows = [row("dcl_buf", "dcl_buf_dc", TT, "swing_v", "0.5", "2u", "0")]
    corners.write_csv(tmp_path / "figures.csv", rows, ["Made by a case"])
    found, notes = corners.read_csv(tmp_path / "figures.csv")
    assert notes == ["Made by a case"] and found[0]["value"] == 0.5


@pytest.mark.parametrize("text, message", [
    ("cell,bench\n", "header"),
    (",".join(corners.COLUMNS) + "\ndcl_buf,dcl_buf_dc,tt_1p20V_25C,tt,1.2,25,2u,0,swing_v,half,simulated\n", ":2: the value 'half'"),
    (",".join(corners.COLUMNS) + "\ndcl_buf,dcl_buf_dc,tt_1p20V_25C,tt,1.2,25,2u,0,swing_v\n", "fields"),
])
def test_garbled_figures_file_fails(tmp_path, text, message):
    (tmp_path / "figures.csv").write_text(text)
    with pytest.raises(corners.CornerError, match=message):
        corners.read_csv(tmp_path / "figures.csv")


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(corners.CornerError, match="no such file"):
        corners.read_csv(tmp_path / "figures.csv")


def test_pages_need_the_run_that_made_them():
    with pytest.raises(corners.CornerError, match="no single run"):
        corners.pages([], ["Generated by a case"])


# Committed pages and figures

def test_committed_pages_follow_the_committed_figures():
    rows, notes = corners.read_csv(DOC / "figures.csv")
    for name, text in corners.pages(rows, notes).items():
        print("comparing", name)
        assert (DOC / name).read_text() == text, f"doc/corners/{name} is stale; run python3 -m nibblemux.corners --pages"


def test_pending_lists_every_row_missed_at_a_corner():
    rows, _ = corners.read_csv(DOC / "figures.csv")
    missed = {spec["name"] for spec in corners.spec_rows() if not spec.get("stretch") and corners.judge(spec, rows)}
    pending = (ROOT / "signoff" / "pending").read_text()
    listed = {line.split()[0].split(":", 2)[2] for line in pending.splitlines() if line.startswith("library:corners:")}
    print("missed:", sorted(missed), "listed:", sorted(listed))
    assert missed <= listed
    assert listed - {"standby_limit"} <= missed


def test_committed_figures_match_a_fresh_run(tmp_path):
    needs_netlists()
    committed, _ = corners.read_csv(DOC / "figures.csv")
    picked = [job for job in corners.jobs(corners.corners())
              if (job.bench, job.corner.name, job.iref, job.vlow) in {("dcl_buf_standby", "ff_1p32V_125C", "", ""),
                                                                      ("dcl_mux2_dc", "sf_1p20V_m40C", "1u", "0.2"),
                                                                      ("kit_standby", "tt_1p20V_25C", "", "")}]
    assert len(picked) == 3
    for job in picked:
        print("running", job.folder)
        for (cell, figure), value in corners.run(job, tmp_path).items():
            match = [entry["value"] for entry in committed if entry["cell"] == cell and entry["figure"] == figure
                     and entry["bench"] == job.bench and entry["corner"] == job.corner.name and entry["iref"] == job.iref
                     and entry["vlow"] == job.vlow and entry["source"] == "simulated"]
            assert len(match) == 1 and match[0] == pytest.approx(value, rel=1e-4, abs=1e-9), (cell, figure)


# Second sources

def test_runner_against_signoff_sim_at_a_corner_signoff_leaves_out(tmp_path):
    needs_netlists()
    jobs = [corners.Job("dcl_buf", "dcl_buf_dc", "dc", FF_HOT, "3u", "0.1"), corners.Job("dcl_buf", "dcl_buf_standby", "standby", FF_HOT),
            corners.Job("dcl_buf", "load_iv", "load_iv", FF_HOT, "2u", "0.2"), corners.Job("dcl2cmos", "dcl2cmos_margin", "margin", FF_HOT, "1u")]
    for job in jobs:
        mine = corners.run(job, tmp_path / "runner")
        at = [f"{name}={value}" for name, value in (("iref", job.iref), ("vlow", job.vlow)) if value]
        result, theirs = spice.bench(job.bench, "ff_hot", tmp_path / "signoff", ROOT, at,
                                     config="tests/cases/corners/second_source.toml", cores=1)
        print(job.bench, "runner:", mine, "signoff sim:", theirs)
        assert result.returncode == 0, result.stdout + result.stderr
        for (cell, figure), value in mine.items():
            if figure == "itail_ua":
                continue
            assert theirs[figure] == pytest.approx(value, rel=2e-3, abs=1e-6), figure


def test_kit_simulation_against_the_kit_liberty_at_tt():
    rows, _ = corners.read_csv(DOC / "figures.csv")
    for cell in corners.KIT_CELLS:
        found = {entry["source"]: entry["value"] for entry in rows
                 if entry["cell"] == cell and entry["corner"] == "tt_1p20V_25C"}
        print(cell, found)
        # The simulated operating point reads 10% (ebufn_2) and 21% (mux2_1) under the kit's Liberty.
        assert found["simulated"] == pytest.approx(found["liberty"], rel=0.3)


def test_no_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises((corners.CornerError, FileNotFoundError)):
        corners.run(corners.Job("kit", "kit_standby", "kit", TT), tmp_path)


@pytest.mark.parametrize("values, expected", [((0.35, 0.58), 0.58), ((0.58, 0.35), 0.58), ((0.31, 0.58), 0.31), ((0.58, 0.31), 0.31)])
def test_worst_point_is_nearest_a_bound_in_either_order(values, expected):
    rows = [row("dcl_buf", "dcl_buf_dc", corner, "swing_v", value, "2u", "0") for corner, value in zip((TT, SS), values)]
    assert corners.worst(swing_spec(min=0.3, max=0.6), rows)["value"] == expected


@pytest.mark.parametrize("values, expected", [((40.0, 90.0), 40.0), ((90.0, 40.0), 40.0)])
def test_worst_point_of_a_lone_minimum_is_the_least(values, expected):
    rows = [row("dcl_buf", "load_iv", corner, "plateau_mv", value, "1u", "0") for corner, value in zip((TT, SS), values)]
    spec = dict(name="plateau", bench="load_iv", figure_name="plateau_mv", min=100, at={"iref": ["1u"], "vlow": [0]})
    assert corners.worst(spec, rows)["value"] == expected
    assert len(corners.judge(spec, rows)) == 2


@pytest.mark.parametrize("iref, amps", [("1u", 0.5), ("2u", 1.0), ("3u", 1.5)])
def test_committed_load_curve_against_half_of_i0(iref, amps):
    # At 0.2 V the idle output is on the plateau, where the load source sinks I0/2 by design.
    lines = [line.split(",") for line in (DOC / "load_curve.csv").read_text().splitlines() if not line.startswith("#")]
    assert lines[0] == ["corner", "iref", "vlow", "v", "i_ua"]
    points = {float(volts): float(current) for corner, current_ref, vlow, volts, current in lines[1:]
              if (corner, current_ref, vlow) == ("tt_1p20V_25C", iref, "0")}
    nearest = min(points, key=lambda volts: abs(volts - 0.2))
    print(f"I0 = {iref}: {points[nearest]:.4g} uA at {nearest} V against {amps} uA")
    assert points[nearest] == pytest.approx(amps, rel=0.1)
