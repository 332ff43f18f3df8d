# Swing and delay study against hand calculations
import importlib.util
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("swing_delay", ROOT / "studies" / "swing_delay" / "swing_delay.py")
swing_delay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(swing_delay)
StudyError = swing_delay.StudyError

STUDY = swing_delay.STUDY_SLEW

LIBERTY = """library (test) {
  cell (dcl_buf) {
    pin (OUT) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.002, 0.004, 0.008");
          values ( \\
            "1.0, 1.4, 2.2", \\
            "1.1, 1.5, 2.3" \\
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.002, 0.004, 0.008");
          values ( \\
            "0.9, 1.2, 1.9", \\
            "1.0, 1.3, 2.0" \\
          );
        }
      }
    }
  }
}
"""
CDL = """.subckt {cell} OUT OUT_N VBN VLOW VSS
Mdiode_p OUT OUT VSS VSS sg13_lv_nmos w=0.15u l={diode}u ng=1 m=1
Mdiode_n OUT_N OUT_N VSS VSS sg13_lv_nmos w=0.15u l=3u ng=1 m=1
Mload_p OUT VBN VLOW VSS sg13_lv_nmos w=1u l=0.6u ng=1 m=1
Mload_n OUT_N VBN VLOW VSS sg13_lv_nmos w=1u l=0.6u ng=1 m=1
.ends
"""
BENCH_LINES = ["dcl_buf_dc tt iref=2u vlow=0.0: itail_ua=2.003, itail_err_pct=0.15, swing_v=0.49988",
               "dcl_mux2_dc tt iref=2u vlow=0.0: itail_ua=1.9958..1.9961, swing_v=0.49854"]


# Each worker that runs a test of results runs the whole study again, so those tests share one worker.
ON_STUDY_WORKER = pytest.mark.xdist_group("swing_delay_study")


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    # Run on the schematics without the crossing, because the layouts and so the characterisation lag the schematics.
    print("running the study on dcl_buf and dcl_mux2, delays of dcl_buf at 1, 2 and 3 uA")
    return swing_delay.study(tmp_path_factory.mktemp("study"), ["dcl_buf", "dcl_mux2"], ["dcl_buf"], schematic=True,
                             characterisation=None)


# load resistance

def test_resistance_of_a_straight_curve():
    voltage = np.linspace(0, 0.8, 401)
    current = np.clip((voltage - 0.1) / 100e3, 0, None)
    point, resistance = swing_delay.operating_resistance(voltage, current, 2e-6)
    print(f"point {point:.4f} V, resistance {resistance / 1e3:.2f} kohm")
    assert point == pytest.approx(0.3, abs=1e-4)
    assert resistance == pytest.approx(100e3, rel=1e-3)


@ON_STUDY_WORKER
def test_resistance_against_two_points(results):
    rows, _, _ = results
    assert {(row["cell"], row["corner"], row["current"]) for row in rows} == {
        (cell, corner, current) for cell in ("dcl_buf", "dcl_mux2") for corner in ("tt", "ss")
        for current in (1e-6, 2e-6, 3e-6)}
    for row in rows:
        voltage, current = row["curve"]
        low, high = row["point"] - 0.01, row["point"] + 0.01
        by_hand = (high - low) / (np.interp(high, voltage, current) - np.interp(low, voltage, current))
        print(f"{row['cell']} {row['corner']} {row['current'] * 1e6:g} uA: r {row['resistance'] / 1e3:.1f} kohm in the "
              f"study, {by_hand / 1e3:.1f} kohm over 20 mV by hand")
        assert row["resistance"] == pytest.approx(by_hand, rel=0.05)


@ON_STUDY_WORKER
def test_load_point_carries_i0(results):
    rows, _, _ = results
    for row in rows:
        voltage, current = row["curve"]
        assert np.interp(row["point"], voltage, current) == pytest.approx(row["current"], rel=0.01)


def test_curve_that_never_reaches_the_current_fails():
    voltage = np.linspace(0, 0.8, 101)
    with pytest.raises(StudyError):
        swing_delay.operating_resistance(voltage, np.full_like(voltage, 1e-6), 2e-6)


def test_gate_with_other_loads_fails(tmp_path):
    (tmp_path / "dcl_buf.cdl").write_text(CDL.format(cell="dcl_buf", diode=3))
    (tmp_path / "dcl_mux2.cdl").write_text(CDL.format(cell="dcl_mux2", diode=3))
    swing_delay.same_loads("dcl_mux2", tmp_path)
    (tmp_path / "dcl_mux2.cdl").write_text(CDL.format(cell="dcl_mux2", diode=4))
    with pytest.raises(StudyError, match="mdiode_p"):
        swing_delay.same_loads("dcl_mux2", tmp_path)
    with pytest.raises(StudyError):
        swing_delay.same_loads("dcl_latch", tmp_path)


# delay

@ON_STUDY_WORKER
def test_delay_formula_and_slope(results):
    rows, delays, _ = results
    row = next(row for row in rows if row["cell"] == "dcl_buf" and row["corner"] == "tt" and row["current"] == 2e-6)
    table = delays["dcl_buf"]["2u"]
    by_hand = 2e-15 * row["swing"] / 2e-6
    print(f"C_L dV / I0 at 2 fF: {by_hand * 1e9:.4f} ns by hand, {table[0]['formula'] * 1e9:.4f} ns in the study")
    assert table[0]["formula"] == pytest.approx(by_hand, rel=1e-9)
    measured = (swing_delay.slope(table, "rise") + swing_delay.slope(table, "fall")) / 2
    print(f"delays grow by {measured * 1e-3:.0f} ps per fF on average against dV / I0 = {row['swing'] / 2e-6 * 1e-3:.0f} ps per fF")
    assert measured == pytest.approx(row["swing"] / 2e-6, rel=0.25)


def test_liberty_entry_at_the_study_point(tmp_path):
    table = swing_delay.liberty_table(LIBERTY, "dcl_buf", "OUT", "A", "", "cell_rise")
    assert swing_delay.table_entry(table, 0.1e-9, 4e-15) == pytest.approx(1.5e-9)
    assert swing_delay.table_entry(table, 0.02e-9, 8e-15) == pytest.approx(2.2e-9)
    with pytest.raises(StudyError):
        swing_delay.table_entry(table, 0.1e-9, 1e-15)


@pytest.mark.parametrize("cell, related, when, table", [("dcl_mux2", "A", "", "cell_rise"), ("dcl_buf", "B", "", "cell_rise"),
                                                        ("dcl_buf", "A", "S", "cell_rise"), ("dcl_buf", "A", "", "rise_transition")])
def test_missing_liberty_table_fails(cell, related, when, table):
    with pytest.raises(StudyError):
        swing_delay.liberty_table(LIBERTY, cell, "OUT", related, when, table)


@pytest.mark.parametrize("old, new", [('"1.1, 1.5, 2.3"', '"1.1, 1.5"'), ('"0.9, 1.2, 1.9"', '"0.9, fast, 1.9"'),
                                      ("  }\n}\n", "")])
def test_garbled_liberty_fails(old, new):
    with pytest.raises(StudyError):
        table = "cell_rise" if "1.1" in old else "cell_fall"
        swing_delay.liberty_table(LIBERTY.replace(old, new), "dcl_buf", "OUT", "A", "", table)


def test_gate_without_liberty_fails_before_any_run(tmp_path):
    (tmp_path / "buf_only.lib").write_text(LIBERTY)
    with pytest.raises(StudyError, match="dcl_mux2"):
        swing_delay.study(tmp_path / "work", ["dcl_buf", "dcl_mux2"], schematic=True, liberty=tmp_path / "buf_only.lib",
                          characterisation=None)
    with pytest.raises(StudyError):
        swing_delay.study(tmp_path / "work", ["dcl_buf"], schematic=True, liberty=tmp_path / "absent.lib",
                          characterisation=None)
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("slow", [0, 1])
def test_crossing_at_the_study_point(tmp_path, slow):
    crossings = lambda slew, load: [{"crossing": slew + load * 1e5}, {"crossing": slew + load * 2e5}][::1 if slow else -1]
    points = [{"slew": slew, "load": load, "states": crossings(slew, load)} for slew in (STUDY, 0.5e-9)
              for load in (2e-15, 4e-15)]
    (tmp_path / "dcl_buf.A_rise.json").write_text(json.dumps({"points": points}))
    found = swing_delay.read_char(tmp_path / "dcl_buf.A_rise.json")
    assert swing_delay.crossing(found, 4e-15) == pytest.approx(STUDY + 8e-10)
    with pytest.raises(StudyError):
        swing_delay.crossing(found, 8e-15)


@pytest.mark.parametrize("text", [None, "{", '{"points": [{"slew": 1e-10}]}', '{"runs": []}',
                                  '{"points": [{"slew": 2e-11, "load": 2e-15, "states": []}]}'])
def test_missing_or_garbled_characterisation_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "dcl_buf.A_rise.json").write_text(text)
    with pytest.raises(StudyError):
        found = swing_delay.read_char(tmp_path / "dcl_buf.A_rise.json")
        swing_delay.crossing(found, 2e-15)


def test_study_needs_the_characterisation_unless_told(tmp_path):
    with pytest.raises(StudyError, match="make lib"):
        swing_delay.study(tmp_path / "work", ["dcl_buf"], schematic=True, characterisation=tmp_path / "char")
    assert not (tmp_path / "work").exists()


# delays at other currents

@ON_STUDY_WORKER
def test_delays_at_every_current(results):
    rows, delays, checks = results
    assert set(delays) == {"dcl_buf"} and list(delays["dcl_buf"]) == ["1u", "2u", "3u"]
    for current, table in delays["dcl_buf"].items():
        row = next(row for row in rows if row["cell"] == "dcl_buf" and row["corner"] == "tt"
                   and row["current"] == swing_delay.current_amperes(current))
        assert [delay["load"] for delay in table] == [2e-15, 4e-15, 8e-15]
        by_hand = row["swing"] / row["current"]
        print(f"{current}: dV / I0 {by_hand * 1e-3:.1f} ps per fF by hand, "
              f"{swing_delay.slope(table, 'formula') * 1e-3:.1f} ps per fF in the study")
        assert swing_delay.slope(table, "formula") == pytest.approx(by_hand, rel=1e-9)
        assert all(delay["rise"] > delay["formula"] and delay["fall"] > delay["formula"] for delay in table)


# The swing grows with I0, so the slope scales as swing / I0 rather than as 1 / I0; a deck left at 2u would give a
# ratio of 1 against the expected 1.66 at 1 uA, and a factor of 2 anywhere would land far outside 10%.
@ON_STUDY_WORKER
@pytest.mark.parametrize("current", ["1u", "3u"])
def test_delay_slope_scales_with_swing_over_current(results, current):
    rows, delays, _ = results
    swing = lambda text: next(row["swing"] for row in rows if row["cell"] == "dcl_buf" and row["corner"] == "tt"
                              and row["current"] == swing_delay.current_amperes(text))
    mean_slope = lambda table: (swing_delay.slope(table, "rise") + swing_delay.slope(table, "fall")) / 2
    scale = 2e-6 / swing_delay.current_amperes(current) * swing(current) / swing("2u")
    by_hand = mean_slope(delays["dcl_buf"]["2u"]) * scale
    found = mean_slope(delays["dcl_buf"][current])
    print(f"{current}: delays grow by {found * 1e-3:.1f} ps per fF, by hand from 2 uA times {scale:.3f}: "
          f"{by_hand * 1e-3:.1f} ps per fF")
    assert found == pytest.approx(by_hand, rel=0.10)


@ON_STUDY_WORKER
def test_own_run_agrees_with_the_liberty(results):
    _, _, checks = results
    for key, found in checks["dcl_buf"].items():
        print(f"dcl_buf OUT {key}: study's run {found['own'] * 1e9:.4f} ns, Liberty {found['liberty'] * 1e9:.4f} ns")
        assert found["own"] > 0 and abs(found["difference"]) <= swing_delay.AGREEMENT
        assert found["difference"] == pytest.approx((found["own"] - found["liberty"]) / found["liberty"])


def test_fixture_at_another_current():
    from nibblemux import characterise
    arc = characterise.find_arc("dcl_buf.A")
    configured = characterise.fixture("dcl_buf")
    changed = swing_delay.fixture_at(configured, "3u")
    print(changed)
    assert characterise.deck(arc, "tt", True, ["x.spice"]) == characterise.deck(arc, "tt", True, ["x.spice"], configured)
    default = characterise.deck(arc, "tt", True, ["x.spice"]).splitlines()
    other = characterise.deck(arc, "tt", True, ["x.spice"], changed).splitlines()
    assert len(default) == len(other)
    assert [(old, new) for old, new in zip(default, other) if old != new] == [
        ("idac iref_fixture 0 2u", "idac iref_fixture 0 3u")]


@pytest.mark.parametrize("text, current", [
    ("vpd pd_fixture 0 0\n", "1u"),
    ("idac iref_fixture 0 2u\nidac2 iref_fixture 0 2u\n", "1u"),
    ("idac iref_fixture 0 3u\n", "1u"),
    ("idac iref_fixture 0 lots\n", "1u"),
    ("idac iref_fixture 0 2u\n", "fast"),
    ("idac iref_fixture 0 2u 1u\n", "1u"),
])
def test_fixture_without_one_source_at_2u_fails(text, current):
    print(f"fixture {text!r} at {current}")
    with pytest.raises(StudyError):
        swing_delay.fixture_at(text, current)


def run_points(values, slew=STUDY, load=2e-15):
    return [{"slew": slew, "load": load,
             "states": [{"outputs": {"OUT": {"delay": value}}, "crossing": value and value + 1e-10}
                        for value in values]}]


@pytest.mark.parametrize("values", [[1.2e-9, 1.5e-9], [1.5e-9, 1.2e-9]])
def test_slowest_side_state(values):
    points = run_points(values)
    assert swing_delay.slowest(points, 2e-15, lambda state: state["outputs"]["OUT"]["delay"]) == 1.5e-9
    assert swing_delay.slowest(points, 2e-15, lambda state: state["crossing"]) == pytest.approx(1.6e-9)


@pytest.mark.parametrize("slew, load, found", [(STUDY, 2e-15 * 1.0009, True), (STUDY, 2e-15 * 1.0011, False),
                                               (STUDY * 0.9991, 2e-15, True), (STUDY * 0.9989, 2e-15, False)])
def test_study_point_tolerance(slew, load, found):
    points = run_points([1e-9], slew, load)
    delay = lambda state: state["outputs"]["OUT"]["delay"]
    if found:
        assert swing_delay.slowest(points, 2e-15, delay) == 1e-9
    else:
        with pytest.raises(StudyError):
            swing_delay.slowest(points, 2e-15, delay)


@pytest.mark.parametrize("points", [
    [],
    run_points([]),
    run_points([1e-9]) * 2,
    [{"slew": STUDY, "load": 2e-15}],
    [{"slew": STUDY, "load": 2e-15, "states": [{"outputs": {"OUT_N": {"delay": 1e-9}}}]}],
    run_points([None]),
    run_points([float("nan")]),
    [{"slew": "fast", "load": 2e-15, "states": []}],
])
def test_missing_or_garbled_run_fails(points):
    with pytest.raises(StudyError):
        swing_delay.slowest(points, 2e-15, lambda state: state["outputs"]["OUT"]["delay"])


def test_delays_of_a_run_from_the_right_edges():
    from nibblemux import characterise
    arc = characterise.find_arc("dcl_buf.A")
    loads = (2e-15, 4e-15, 8e-15)
    runs = {("dcl_buf", "1u", "rise"): [point for load in loads for point in run_points([load * 1e6], load=load)],
            ("dcl_buf", "1u", "fall"): [point for load in loads for point in run_points([load * 3e5], load=load)]}
    found = swing_delay.run_delays(arc, runs, "1u")
    assert [delay["rise"] for delay in found] == pytest.approx([2e-9, 4e-9, 8e-9])
    assert [delay["fall"] for delay in found] == pytest.approx([0.6e-9, 1.2e-9, 2.4e-9])
    assert [delay["crossing"] for delay in found] == pytest.approx([2.1e-9, 4.1e-9, 8.1e-9])
    with pytest.raises(StudyError):
        swing_delay.run_delays(arc, runs, "3u")
    del runs[("dcl_buf", "1u", "fall")]
    with pytest.raises(StudyError):
        swing_delay.run_delays(arc, runs, "1u")


class FakeArc:
    pin = "A"

    def __init__(self, senses):
        self.senses = senses
        self.cell = type("cell", (), {"name": "dcl_test"})

    def side_states(self):
        return list(range(len(self.senses)))

    def sense(self, state):
        return self.senses[state]


@pytest.mark.parametrize("senses, edges", [([1, 1], ("rise", "fall")), ([-1], ("fall", "rise")), ([1, -1], None),
                                           ([-1, 1], None)])
def test_output_edges(senses, edges):
    if edges:
        assert swing_delay.output_edges(FakeArc(senses)) == edges
    else:
        with pytest.raises(StudyError):
            swing_delay.output_edges(FakeArc(senses))


@pytest.mark.parametrize("own, passes", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_agreement_with_the_liberty(own, passes):
    print(f"study's run at {own:.4f} ns against 1 ns in the Liberty")
    if passes:
        assert swing_delay.agreement(own * 1e-9, 1e-9) == pytest.approx(own - 1)
    else:
        with pytest.raises(StudyError, match="beyond 2%"):
            swing_delay.agreement(own * 1e-9, 1e-9)


def gate_table(rise, fall, rise_slope, fall_slope, formula_slope, formula=0.5e-9):
    return [{"load": load, "rise": rise + rise_slope * (load - 2e-15), "fall": fall + fall_slope * (load - 2e-15),
             "formula": formula * load / 2e-15 if formula_slope is None else formula + formula_slope * (load - 2e-15)}
            for load in (2e-15, 4e-15, 8e-15)]


@pytest.mark.parametrize("order", [1, -1])
def test_closing_picks_in_both_orders(order):
    slow = {"2u": gate_table(1.8e-9, 1.6e-9, 2.2e14, 1.7e14, 2.5e14, 0.51e-9),
            "3u": gate_table(1.4e-9, 1.3e-9, 1.6e14, 1.3e14, 1.9e14, 0.38e-9)}
    fast = {"2u": gate_table(1.7e-9, 1.5e-9, 2.4e14, 1.75e14, 2.5e14, 0.50e-9),
            "3u": gate_table(1.2e-9, 1.1e-9, 1.8e14, 1.2e14, 2.0e14, 0.37e-9)}
    delays = dict([("dcl_buf", slow), ("dcl_mux2", fast)][::order])
    for table in (slow, fast):
        for current in table:
            for row in table[current]:
                row["rise"], row["fall"] = (row["rise"], row["fall"]) if order > 0 else (row["fall"], row["rise"])
    lightest, ratios = swing_delay.closing(delays)
    print(f"lightest {lightest}, slope ratios {ratios}")
    assert lightest["2u"][0] == pytest.approx((1.5e-9, 1.8e-9))
    assert lightest["2u"][1] == pytest.approx((0.50e-9, 0.51e-9))
    assert lightest["3u"][0] == pytest.approx((1.1e-9, 1.4e-9))
    assert ratios == pytest.approx((1.2 / 2.0, 2.4 / 2.5))
    rows = [{"cell": cell, "corner": "tt", "current": current, "itail": current, "swing": 0.5, "point": 0.5,
             "resistance": 2e5} for cell in delays for current in (2e-6, 3e-6)]
    text = swing_delay.report(rows, delays, {}, "test", False, "x.lib", {})
    print(text.splitlines()[-2])
    assert ("At 2 fF the OUT delays are 1.50 to 1.80 ns at 2 uA and 1.10 to 1.40 ns at 3 uA, where C_L dV / I0 is at "
            "most 0.51 and 0.38 ns in the same order. The slope of the OUT delays is 60 to 96% of dV / I0.") in text


def test_run_without_netlists_fails(tmp_path):
    from nibblemux import characterise
    with pytest.raises(StudyError, match="missing"):
        swing_delay.run_edge(characterise.find_arc("dcl_buf.A"), True, "1u", tmp_path / "run", netlists=tmp_path)
    assert not (tmp_path / "run").exists()


def test_study_without_extracted_netlists_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(swing_delay, "EXTRACTED", tmp_path / "extracted")
    with pytest.raises(StudyError, match="dcl_bias.spice is missing"):
        swing_delay.study(tmp_path / "work", ["dcl_buf"], schematic=True, characterisation=None)
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("outcome", ["time-out", "error", "exit", "no waves"])
def test_failed_run_fails(tmp_path, monkeypatch, outcome):
    from nibblemux import characterise
    folder = tmp_path / "run"
    folder.mkdir()
    # stale waves of make lib must not stand in for a run that wrote none
    for path in (ROOT / "build" / "char" / "tt" / "dcl_buf.A_rise").glob("*point*.txt"):
        (folder / path.name).write_text(path.read_text())

    def fake_run(command, **options):
        if outcome == "time-out":
            raise subprocess.TimeoutExpired(command, options.get("timeout"))
        output = {"error": "Error: unknown subckt: dcl_buf\n"}.get(outcome, "")
        return subprocess.CompletedProcess(command, 1 if outcome == "exit" else 0, output, "")

    monkeypatch.setattr(swing_delay.subprocess, "run", fake_run)
    print(f"characteriser's deck with {outcome}")
    with pytest.raises(StudyError):
        swing_delay.run_edge(characterise.find_arc("dcl_buf.A"), True, "1u", folder)
    assert not list(folder.glob("*point*.txt"))


# bench output

def test_bench_lines_read():
    points = swing_delay.read_points("\n".join(BENCH_LINES + ["row dcl_buf_swing, met: 0.5 V"]), ["dcl_buf_dc", "dcl_mux2_dc"])
    assert points[("dcl_buf_dc", "tt", "2u")]["swing_v"] == pytest.approx(0.49988)
    assert points[("dcl_mux2_dc", "tt", "2u")]["itail_ua"] == pytest.approx((1.9958, 1.9961))
    assert swing_delay.figure(points[("dcl_mux2_dc", "tt", "2u")], "itail_ua", single=False) == pytest.approx(1.9958)
    with pytest.raises(StudyError):
        swing_delay.figure(points[("dcl_mux2_dc", "tt", "2u")], "itail_ua")
    with pytest.raises(StudyError):
        swing_delay.figure(points[("dcl_buf_dc", "tt", "2u")], "plateau_mv")


@pytest.mark.parametrize("line", ["dcl_buf_dc tt iref=2u vlow=0.0: swing_v=lots",
                                  "dcl_buf_dc tt iref=2u vlow=0.2: swing_v=0.33",
                                  "dcl_buf_dc tt: swing_v=0.5",
                                  "dcl_buf_dc tt iref=2u vlow=0.0 swing_v=0.5"])
def test_garbled_bench_line_fails(line):
    with pytest.raises(StudyError):
        swing_delay.read_points(line, ["dcl_buf_dc"])


def test_repeated_bench_line_fails():
    with pytest.raises(StudyError):
        swing_delay.read_points("\n".join([BENCH_LINES[0]] * 2), ["dcl_buf_dc"])


@pytest.mark.parametrize("schematic", [False, True])
def test_extracted_netlists_unless_told(monkeypatch, tmp_path, schematic):
    commands = []

    def fake_run(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, BENCH_LINES[0] + "\n", "")

    monkeypatch.setattr(swing_delay.subprocess, "run", fake_run)
    with pytest.raises(StudyError, match="no figures"):
        swing_delay.run_benches(["dcl_buf_dc"], tmp_path, schematic)
    print(" ".join(commands[0]))
    assert ("--schematic" in commands[0]) == schematic
    assert commands[0][commands[0].index("-j") + 1] == "2"


def test_ngspice_version(monkeypatch):
    from nibblemux import spice
    assert re.fullmatch(r"ngspice \d+", spice.version())
    monkeypatch.setattr(spice.subprocess, "run", lambda command, **options: subprocess.CompletedProcess(command, 0, "", ""))
    with pytest.raises(RuntimeError):
        spice.version()


def test_bench_runs_on_two_cores(monkeypatch, tmp_path):
    from nibblemux import spice
    commands = []

    def fake_run(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, "dcl_buf_dc tt: swing_v=0.5\n", "")

    monkeypatch.setattr(spice.subprocess, "run", fake_run)
    _, figures = spice.bench("dcl_buf_dc", "tt", tmp_path, ROOT)
    assert figures == {"swing_v": 0.5}
    assert commands[0][commands[0].index("-j") + 1] == "2"
