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


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    # Run on the schematics without the crossing, because the layouts and so the characterisation lag the schematics.
    print("running the study on dcl_buf and dcl_mux2, delays of dcl_buf")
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


def test_resistance_against_two_points(results):
    rows, _ = results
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


def test_load_point_carries_i0(results):
    rows, _ = results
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

def test_delay_formula_and_slope(results):
    rows, delays = results
    row = next(row for row in rows if row["cell"] == "dcl_buf" and row["corner"] == "tt" and row["current"] == 2e-6)
    by_hand = 2e-15 * row["swing"] / 2e-6
    print(f"C_L dV / I0 at 2 fF: {by_hand * 1e9:.4f} ns by hand, {delays['dcl_buf'][0]['formula'] * 1e9:.4f} ns in the study")
    assert delays["dcl_buf"][0]["formula"] == pytest.approx(by_hand, rel=1e-9)
    measured = (swing_delay.slope(delays["dcl_buf"], "rise") + swing_delay.slope(delays["dcl_buf"], "fall")) / 2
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
    points = [{"slew": slew, "load": load, "states": crossings(slew, load)} for slew in (0.02e-9, 0.05e-9)
              for load in (2e-15, 4e-15)]
    (tmp_path / "dcl_buf.A_rise.json").write_text(json.dumps({"points": points}))
    found = swing_delay.read_char(tmp_path / "dcl_buf.A_rise.json")
    assert swing_delay.crossing(found, 4e-15) == pytest.approx(0.05e-9 + 8e-10)
    with pytest.raises(StudyError):
        swing_delay.crossing(found, 8e-15)


@pytest.mark.parametrize("text", [None, "{", '{"points": [{"slew": 1e-10}]}', '{"runs": []}',
                                  '{"points": [{"slew": 5e-11, "load": 2e-15, "states": []}]}'])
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
