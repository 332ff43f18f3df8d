# Latch timing views
import copy
import json
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nibblemux import cells, characterise, constraints, liberty, spice, verilog
from nibblemux.characterise import CharacteriseError
from nibblemux.constraints import RESOLUTION, SLEW_POINTS
from nibblemux.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "cells" / "library.toml"
RESULTS = ROOT / "build" / "char"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "views" / "lef"
LATCH = {"latch": {"enable": "CLK", "data": ["D"]},
         "arcs": [{"pin": "D", "when": "CLK"}, {"pin": "CLK", "when": "D"}, {"pin": "CLK", "when": "!D"}]}
LIMITS = {"Q": (0.1, 0.3), "Q_N": (0.1, 0.3)}


def latch_library():
    """The cell table with the latch keys of dcl_latch, as its row gives them."""
    table = tomllib.loads(TABLE.read_text())
    entry = next(entry for entry in table["cell"] if entry["name"] == "dcl_latch")
    entry.update(copy.deepcopy(LATCH))
    return cells.Library(table)


# arcs of the latch

def test_rising_clock_deck_stores_the_other_value_first():
    arc = next(arc for arc in latch_library()["dcl_latch"].arcs if arc.key == "CLK_D")
    text = characterise.deck(arc, "tt", True, ["latch.spice", "bias.spice"])
    clock = [float(value) for value in re.search(r"^alter @vdrive_clk\[pwl\] = \[ ([^\]]*) \]", text, re.M).group(1).split()]
    data = [float(value) for value in re.search(r"^alter @vdrive_d\[pwl\] = \[ ([^\]]*) \]", text, re.M).group(1).split()]
    saved = {float(line.split()[3]) for line in re.findall(r"^tran .*$", text, re.M)}
    print(f"CLK {clock[:12]}\nD {data[:8]}\nsaved from {saved}")
    assert clock[1] == 0.45 and clock[5] == 0.0 and clock[4] < data[2]
    assert data[1] == 0.0 and data[5] == 0.45
    assert clock[6] == characterise.CLOCKED_START and saved == {characterise.CLOCKED_START - characterise.START}
    assert "op" not in text.split()
    falling = characterise.deck(arc, "tt", False, ["latch.spice", "bias.spice"])
    assert {float(line.split()[3]) for line in re.findall(r"^tran .*$", falling, re.M)} == {0.0}


def test_latch_arcs_as_characterised():
    for name, edge, moved in (("CLK_D", "rise", {"Q": True, "Q_N": False}), ("CLK_notD", "rise", {"Q": False, "Q_N": True}),
                              ("CLK_D", "fall", {}), ("D_CLK", "fall", {"Q": False, "Q_N": True})):
        data = json.loads((RESULTS / "tt" / f"dcl_latch.{name}_{edge}.json").read_text())
        for point in data["points"]:
            entry, = point["states"]
            assert {pin: output["rising"] for pin, output in entry["outputs"].items()} == moved
            for pin, output in entry["outputs"].items():
                assert abs(output["levels"][0] - output["levels"][1]) > 0.4
        first = data["points"][0]["states"][0]
        print(f"{name} {edge}: {sorted(first['standing'])}, glitches {first['glitches']}")
        assert len(first["standing"]) == 2


# criteria, on made-up waves

def rising(time, start, middle, low=0.0, high=0.5):
    """An output that leaves low at start and passes its midpoint at middle, linearly, and then stays high."""
    return np.clip(low + (high - low) * 0.5 * (time - start) / (middle - start), low, high)


TIME = np.arange(0, 10e-9, 1e-12)


def pair(q_middle, q_n_middle, start=1e-9):
    return {"Q": rising(TIME, start, q_middle), "Q_N": 0.5 - rising(TIME, start, q_n_middle)}


@pytest.mark.parametrize("late, works", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("which", ["Q", "Q_N"])
def test_push_out_limit(late, works, which):
    reference = {"Q": 2e-9, "Q_N": 2e-9}
    edge_at = 1e-9
    middles = {pin: edge_at + reference[pin] * ((1 + late) if pin == which else 1.0) for pin in reference}
    outputs = pair(middles["Q"], middles["Q_N"])
    found = constraints.push_out(TIME, outputs, edge_at, reference)
    print(f"{which} {late * 100:.2f}% late: push-out {found * 100:.3f}%, stored {works}")
    assert found == pytest.approx(late, abs=2e-4)
    assert constraints.stored(TIME, outputs, LIMITS, edge_at, reference) == works


@pytest.mark.parametrize("peak, works", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("which", ["Q", "Q_N"])
def test_held_low_output_limit(peak, works, which):
    outputs = {"Q": np.zeros(TIME.size), "Q_N": np.full(TIME.size, 0.5)}
    if which == "Q_N":
        outputs = {"Q": np.full(TIME.size, 0.5), "Q_N": np.zeros(TIME.size)}
    outputs[which] = outputs[which] + peak * np.exp(-((TIME - 3e-9) / 0.5e-9) ** 2)
    print(f"{which} held low rises to {outputs[which].max():.4f} V against its highest low level of 0.1 V")
    assert constraints.kept(outputs, LIMITS) == works


@pytest.mark.parametrize("dip, works", [(0.199, True), (0.201, False)])
@pytest.mark.parametrize("which", ["Q", "Q_N"])
def test_held_high_output_limit(dip, works, which):
    outputs = {"Q": np.full(TIME.size, 0.5), "Q_N": np.zeros(TIME.size)}
    if which == "Q_N":
        outputs = {"Q": np.zeros(TIME.size), "Q_N": np.full(TIME.size, 0.5)}
    outputs[which] = outputs[which] - dip * np.exp(-((TIME - 3e-9) / 0.5e-9) ** 2)
    print(f"{which} held high falls to {outputs[which].min():.4f} V against its lowest high level of 0.3 V")
    assert constraints.kept(outputs, LIMITS) == works


@pytest.mark.parametrize("back, works", [(0.0199, True), (0.0201, False)])
def test_glitch_limit(back, works):
    # Q reaches its high level, falls back and recovers; 10% of the 0.2 V between its levels is allowed.
    outputs = pair(3e-9, 3e-9)
    dip = (TIME > 6e-9) & (TIME < 6.5e-9)
    outputs["Q"] = np.where(dip, outputs["Q"] - back, outputs["Q"])
    found = constraints.reversal(outputs["Q"], True)
    print(f"Q moves back by {found * 1e3:.1f} mV after its midpoint")
    assert constraints.stored(TIME, outputs, LIMITS) == works


@pytest.mark.parametrize("end, works", [(0.301, True), (0.299, False)])
def test_stored_output_ends_at_its_level(end, works):
    outputs = pair(3e-9, 3e-9)
    outputs["Q"] = np.minimum(outputs["Q"], end)
    print(f"Q ends at {end} V against its lowest high level of 0.3 V")
    assert constraints.stored(TIME, outputs, LIMITS) == works


def test_output_between_its_levels_fails():
    outputs = {"Q": np.full(TIME.size, 0.2), "Q_N": np.full(TIME.size, 0.5)}
    print("Q starts at 0.2 V, between its levels")
    with pytest.raises(CharacteriseError, match="between its levels"):
        constraints.kept(outputs, LIMITS)


def test_levels_come_from_the_configuration(monkeypatch):
    cell = latch_library()["dcl_latch"]
    assert constraints.bands(cell) == {"Q": (0.1, 0.3), "Q_N": (0.1, 0.3)}
    monkeypatch.setattr(constraints, "configured", lambda name: {"levels": {"Q": [0.1, 0.3]}})
    print("configuration without the levels of Q_N")
    with pytest.raises(CharacteriseError, match="no levels for Q_N"):
        constraints.bands(cell)


# search

@pytest.mark.parametrize("tried, expected", [
    ({1: False, 2: False, 3: True, 4: True}, (2, 3)),
    ({1: False, 2: True, 3: False, 4: True}, (3, 4)),
    ({1: True, 2: False, 3: True, 4: True}, (2, 3)),
    ({1: False, 2: False}, "up"),
    ({1: True, 2: True}, "down"),
    ({1: True, 2: False}, "up"),
])
def test_bracket(tried, expected):
    found = constraints.bracket(tried)
    print(f"{tried} -> {found}")
    assert found == expected


def test_search_narrows_to_the_resolution():
    tried = {0.0: False, 1e-9: True}
    runs = 0
    while True:
        values = constraints.next_values(tried, (0.0, 1e-9), constraints.RUNS - 1 - runs)
        if not values:
            break
        print(f"run {runs + 2}: {len(values)} copies, bracket {constraints.bracket(tried)}")
        runs += 1
        for value in values:
            tried[value] = value >= 0.4567e-9
    failing, working = constraints.bracket(tried)
    print(f"after {runs} more runs: {failing * 1e12:.2f} to {working * 1e12:.2f} ps")
    assert runs == 2 and working - failing <= RESOLUTION * 1.0001
    assert failing < 0.4567e-9 <= working


def test_search_leaves_its_window():
    values = constraints.next_values({1e-9: False, 2e-9: False}, (1e-9, 2e-9), 2, 4)
    print(f"every value fails: next {[value * 1e9 for value in values]} ns")
    assert min(values) > 2e-9
    values = constraints.next_values({1e-9: True, 2e-9: True}, (1e-9, 2e-9), 2, 4)
    assert max(values) < 1e-9


@pytest.mark.parametrize("value, expected", [(1e-9, 0.7e-9), (-0.4e-9, -0.52e-9)])
def test_thirty_percent_short_is_earlier(value, expected):
    assert constraints.shorter(value) == pytest.approx(expected)


def test_prediction_follows_the_change_along_a_slew():
    done = {(SLEW_POINTS[0], SLEW_POINTS[0]): 2e-9, (SLEW_POINTS[0], SLEW_POINTS[1]): 3.5e-9}
    low, top = constraints.predicted(done, (SLEW_POINTS[0], SLEW_POINTS[2]), (0, 1))
    slope = 1.5e-9 / (constraints.length(SLEW_POINTS[1]) - constraints.length(SLEW_POINTS[0]))
    expected = 3.5e-9 + slope * (constraints.length(SLEW_POINTS[2]) - constraints.length(SLEW_POINTS[1]))
    print(f"window {low * 1e9:.2f} to {top * 1e9:.2f} ns around {expected * 1e9:.2f} ns")
    assert (low + top) / 2 == pytest.approx(expected)


@pytest.mark.parametrize("width", [0.5e-9, 5e-9])
def test_pulse_waves(width):
    cell = latch_library()["dcl_latch"]
    slew = 2e-9
    ramp = constraints.length(slew)
    middle = 5e-9
    waves = constraints.pulse_waves(cell, "CLK", middle, width, slew, 1.2)
    time = np.linspace(middle - ramp, middle + width + ramp, 100001)
    volts = np.interp(time, waves["CLK"][0::2], waves["CLK"][1::2])
    up, down = characterise.crossing(time, volts, 0.225, True), characterise.crossing(time, volts, 0.225, False)
    print(f"pulse of {width * 1e9:g} ns with {ramp * 1e9:.2f} ns edges: peak {volts.max():.3f} V, "
          f"midpoints at {up * 1e9:.4f} and {down * 1e9:.4f} ns")
    assert up == pytest.approx(middle, abs=1e-13) and down == pytest.approx(middle + width, abs=1e-13)
    assert volts.max() == pytest.approx(min(0.45, 0.225 + 0.45 * width / (2 * ramp)))
    assert np.allclose(np.array(waves["CLK"][1::2]) + np.array(waves["CLK_N"][1::2]), 0.45)


def test_deck_gives_every_copy_its_own_inputs_and_bias():
    cell = latch_library()["dcl_latch"]
    search = constraints.Search(cell, "setup_hold_D_rise", "tt", "unused", ["latch.spice", "bias.spice"])
    point = (SLEW_POINTS[0], SLEW_POINTS[1])
    offsets = [-2e-9, -1e-9, 0.0]
    at = search.data_at(point, offsets)
    made = [search.window_copy(point, offset, at) for offset in offsets]
    text = constraints.deck(cell, "tt", made, 20e-9, ["latch.spice", "bias.spice"], "probe")
    print(text.count("\n"), "lines")
    assert len(re.findall(r"^xcopy_\d+ d_\d+ d_n_\d+ clk_\d+ clk_n_\d+ q_\d+ q_n_\d+ vbp_\d+ vbn_\d+ vlow vdd vss dcl_latch$",
                          text, re.M)) == 3
    assert len(re.findall(r"^evb[pn]_\d+ vb[pn]_\d+ 0 vb[pn] 0 1$", text, re.M)) == 6
    assert text.count("xbias ") == 1
    clocks = [float(re.search(rf"^vclk_{index} clk_{index} 0 pwl\(\S+ \S+ (\S+)", text, re.M).group(1))
              for index in range(3)]
    assert np.allclose(np.diff(clocks), [-1e-9, -1e-9])
    with pytest.raises(CharacteriseError, match="more than"):
        constraints.deck(cell, "tt", made * 11, 20e-9, ["latch.spice"], "probe")


# files of a deck

@pytest.mark.parametrize("case, lines", [
    ("a missing copy", [" time v(q_0) v(q_n_0)", " 0 0 0.5", " 1e-9 0 0.5", " 2e-9 0 0.5"]),
    ("a run that ends early", [" time v(q_0) v(q_n_0) v(q_1) v(q_n_1)", " 0 0 0.5 0 0.5", " 1e-9 0 0.5 0 0.5",
                               " 1.5e-9 0 0.5 0 0.5"]),
    ("a line that is not numbers", [" time v(q_0) v(q_n_0) v(q_1) v(q_n_1)", " 0 0 0.5 0 0.5", " 1e-9 x 0.5 0 0.5",
                                    " 2e-9 0 0.5 0 0.5"]),
    ("nothing", []),
])
def test_garbled_copies_fail(tmp_path, case, lines):
    cell = latch_library()["dcl_latch"]
    path = tmp_path / "copies.txt"
    path.write_text("".join(line + "\n" for line in lines))
    print(f"copies.txt with {case}")
    with pytest.raises(CharacteriseError):
        constraints.outputs_of(cell, path, 2, 2e-9)
    print("copies.txt missing")
    with pytest.raises(CharacteriseError, match="cannot read"):
        constraints.outputs_of(cell, tmp_path / "absent.txt", 2, 2e-9)


def test_unknown_run_fails():
    cell = latch_library()["dcl_latch"]
    for name in ("setup_hold_Q_rise", "pulse_D", "hold_D_rise"):
        with pytest.raises(CharacteriseError, match="no constraint run"):
            constraints.Search(cell, name, "tt", "unused", [])


# Liberty

def results_copy(folder, changes=None):
    """The tt results in a folder of their own, each named file changed by its function."""
    (folder / "tt").mkdir(parents=True)
    for path in sorted((RESULTS / "tt").glob("*.json")):
        text = path.read_text()
        if changes and path.name in changes:
            change = changes[path.name]
            if change is None:
                continue
            text = change(text)
        (folder / "tt" / path.name).write_text(text)
    return folder


def group(text, cell, pin, related, kind):
    body = next(inner for name, inner in verilog.groups(text, "cell") if name == cell)
    inner = next(inner for name, inner in verilog.groups(body, "pin") if name == pin)
    for _, timing in verilog.groups(inner, "timing"):
        if verilog.attribute(timing, "related_pin") == related and verilog.attribute(timing, "timing_type") == kind:
            return timing
    raise AssertionError(f"no {kind} group from {related} on {pin} of {cell}")


def values(timing, table):
    inner = verilog.groups(timing, table)[0][1].split("values", 1)[1]
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', inner)]


def recorded(run, key):
    data = json.loads((RESULTS / "tt" / f"dcl_latch.{run}.json").read_text())
    return np.array([point[key] for point in data["points"]]).reshape(3, 3) * 1e9


def test_latch_liberty(tmp_path):
    text = liberty.library("tt", results_copy(tmp_path), LEF, latch_library())
    body = next(inner for name, inner in verilog.groups(text, "cell") if name == "dcl_latch")
    latch = verilog.groups(body, "latch")
    print(latch)
    assert latch[0][0] == "IQ, IQN"
    assert verilog.attribute(latch[0][1], "enable") == "(CLK&!CLK_N)"
    assert verilog.attribute(latch[0][1], "data_in") == "(D&!D_N)"
    functions = {name: verilog.attribute(inner, "function") for name, inner in verilog.groups(body, "pin")}
    assert functions["Q"] == "IQ" and functions["Q_N"] == "IQN"
    for related, kind in (("CLK", "rising_edge"), ("CLK_N", "falling_edge")):
        group(text, "dcl_latch", "Q", related, kind)
    for pin in ("D", "D_N"):
        for related, edge in (("CLK", "falling"), ("CLK_N", "rising")):
            for check in ("setup", "hold"):
                found = group(text, "dcl_latch", pin, related, f"{check}_{edge}")
                rise, fall = recorded("setup_hold_D_rise", check), recorded("setup_hold_D_fall", check)
                if pin == "D_N":
                    rise, fall = fall, rise
                print(f"{check} of {pin} against {related}: rise row 0 {values(found, 'rise_constraint')[0]}")
                assert np.allclose(values(found, "rise_constraint"), rise, rtol=1e-5)
                assert np.allclose(values(found, "fall_constraint"), fall, rtol=1e-5)
    assert values(group(text, "dcl_latch", "CLK", "CLK", "min_pulse_width"), "rise_constraint") == \
        values(group(text, "dcl_latch", "CLK_N", "CLK_N", "min_pulse_width"), "fall_constraint")


@pytest.mark.parametrize("longer", ["0", "1"])
def test_pulse_takes_the_longer_value(tmp_path, longer):
    def change(text):
        data = json.loads(text)
        for index, point in enumerate(data["points"]):
            point["storing"] = {"0": 1e-9 + index * 1e-9, "1": 1e-9 + index * 1e-9}
            point["storing"][longer] += 0.5e-9
        return json.dumps(data)
    text = liberty.library("tt", results_copy(tmp_path, {"dcl_latch.pulse_CLK.json": change}), LEF, latch_library())
    found = values(group(text, "dcl_latch", "CLK", "CLK", "min_pulse_width"), "rise_constraint")
    print(f"storing {longer} takes 0.5 ns more: pulse table {found}")
    assert found == [[1.5, 2.5, 3.5]]


@pytest.mark.parametrize("run, change, message", [
    ("setup_hold_D_rise", None, "cannot read"),
    ("pulse_CLK", lambda text: text[:len(text) // 2], "is not JSON"),
    ("setup_hold_D_fall", lambda text: text.replace('"setup"', '"set_up"'), "lacks"),
    ("setup_hold_D_fall", lambda text: json.dumps(dict(json.loads(text), points=json.loads(text)["points"][:8])),
     "grid"),
    ("setup_hold_D_rise", lambda text: re.sub(r'"hold": [^,}]+', '"hold": "soon"', text, count=1), "not a number"),
    ("pulse_CLK", lambda text: text.replace('"run": "pulse_CLK"', '"run": "pulse_CLK_N"'), "holds dcl_latch.pulse_CLK_N"),
    ("pulse_CLK", lambda text: json.dumps(dict(json.loads(text), slews=[0.02e-9, 0.5e-9, 16e-9])), "slews"),
])
def test_missing_or_garbled_constraint_run_fails(tmp_path, run, change, message):
    folder = results_copy(tmp_path, {f"dcl_latch.{run}.json": change})
    print(f"Liberty with dcl_latch.{run}.json {'missing' if change is None else 'changed'}")
    with pytest.raises(LibertyError, match=message):
        liberty.library("tt", folder, LEF, latch_library())


# Verilog from the latch's Liberty

def test_latch_model_reads_in_yosys(tmp_path):
    table = latch_library()
    text = liberty.library("tt", results_copy(tmp_path / "results"), LEF, table)
    body = next(inner for name, inner in verilog.groups(text, "cell") if name == "dcl_latch")
    model = tmp_path / "dcl_latch.v"
    model.write_text("\n".join(verilog.module("dcl_latch", body, table)))
    lines = model.read_text()
    assert "$setup(posedge D, negedge CLK," in lines and "$hold(posedge CLK_N, negedge D_N," in lines
    assert "(posedge CLK => (Q +: D))" in lines and "(negedge CLK_N => (Q_N +: D_N))" in lines
    for mode in ("", "-specify"):
        (tmp_path / "read.ys").write_text(f"read_verilog {mode} {model}\n")
        result = subprocess.run(["yosys", "-s", str(tmp_path / "read.ys")], capture_output=True, text=True, cwd=tmp_path)
        found = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"warning|error", line, re.I)]
        print(f"read_verilog {mode or '(plain)'}: exit {result.returncode}, {found}")
        assert result.returncode == 0 and not found


# an independent simulation: a plain bisection of the setup at one point, one latch and its own fixture a run

POINT = (SLEW_POINTS[0], SLEW_POINTS[0])
AGREEMENT = 25e-12


def bisection_deck(rising, data_at, clock_at):
    """One dcl_latch with its own fixture and 0.5 fF loads: open on the old data, new data at data_at, the enable
    falling at clock_at (or never), with ngspice measuring the midpoint crossings and final levels."""
    settings = characterise.CORNERS["tt"]
    ramp = POINT[0] / 0.6
    old, new = (0.0, 0.45) if rising else (0.45, 0.0)
    edge = lambda at, first, last: f"pwl(0 {first} {at - ramp / 2:.6g} {first} {at + ramp / 2:.6g} {last})"
    clock = f"pwl(0 0.45 {clock_at - ramp / 2:.6g} 0.45 {clock_at + ramp / 2:.6g} 0)" if clock_at else "dc 0.45"
    clock_n = f"pwl(0 0 {clock_at - ramp / 2:.6g} 0 {clock_at + ramp / 2:.6g} 0.45)" if clock_at else "dc 0"
    stop = max(data_at, clock_at or 0) + 8e-9
    q_rises = "RISE" if rising else "FALL"
    q_n_rises = "FALL" if rising else "RISE"
    return "\n".join([
        "* dcl_latch setup by bisection",
        f".lib cornerMOSlv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        f'.include "{EXTRACTED / "dcl_latch.spice"}"',
        f'.include "{EXTRACTED / "dcl_bias.spice"}"',
        "xdut d d_n clk clk_n q q_n vbp vbn vlow vdd vss dcl_latch",
        f"vvdd vdd 0 {settings['vdd']}",
        "vvss vss 0 0",
        "vvlow vlow 0 0",
        characterise.fixture("dcl_latch"),
        f"vd d 0 {edge(data_at, old, new)}",
        f"vd_n d_n 0 {edge(data_at, new, old)}",
        f"vclk clk 0 {clock}",
        f"vclk_n clk_n 0 {clock_n}",
        "cq q 0 0.5f",
        "cq_n q_n 0 0.5f",
        f".tran 5p {stop + 0.1e-9:.6g}",
        f".meas tran q_at WHEN v(q)=0.25 {q_rises}=1",
        f".meas tran q_n_at WHEN v(q_n)=0.25 {q_n_rises}=1",
        f".meas tran q_end FIND v(q) AT={stop:.6g}",
        f".meas tran q_n_end FIND v(q_n) AT={stop:.6g}",
        ".end",
        "",
    ])


def simulate_once(folder, rising, data_at, clock_at):
    folder.mkdir(parents=True)
    spice.prepare(folder)
    (folder / "deck.sp").write_text(bisection_deck(rising, data_at, clock_at))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment(), timeout=300)
    output = result.stdout + result.stderr
    # A crossing that never comes is a failed measure, which ngspice reports as an error of that measure.
    errors = [line for line in output.splitlines() if "error" in line.lower() and "measure" not in line.lower()]
    assert result.returncode == 0 and not errors, output
    found = dict(re.findall(r"^(q_at|q_n_at|q_end|q_n_end)\s*=\s*([-+0-9.eE]+)", output, re.M))
    return {name: float(value) for name, value in found.items()}


def bisected_setup(folder, rising):
    """The least setup, to 5 ps, at which both outputs end at their new levels and pass their midpoints at most 1%
    later than in a latch that stays open."""
    data_at = 1e-9
    open_latch = simulate_once(folder / "open", rising, data_at, None)
    reference = {name: open_latch[name] - data_at for name in ("q_at", "q_n_at")}
    print(f"open latch: Q {reference['q_at'] * 1e12:.1f} ps, Q_N {reference['q_n_at'] * 1e12:.1f} ps after D")

    def works(setup, index):
        found = simulate_once(folder / f"run{index}", rising, data_at, data_at + setup)
        ends = (found["q_end"] >= 0.3 and found["q_n_end"] <= 0.1) if rising else \
            (found["q_end"] <= 0.1 and found["q_n_end"] >= 0.3)
        late = all(name in found and found[name] - data_at <= 1.01 * reference[name] for name in reference)
        return ends and late

    failing, working, index = 0.5e-9, 4e-9, 0
    assert works(working, index) and not works(failing, index + 1)
    index = 2
    while working - failing > 5e-12:
        middle = (failing + working) / 2
        if works(middle, index):
            working = middle
        else:
            failing = middle
        index += 1
    return working


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_against_bisection(tmp_path, edge):
    data = json.loads((RESULTS / "tt" / f"dcl_latch.setup_hold_D_{edge}.json").read_text())
    point = next(point for point in data["points"] if (point["data_slew"], point["clock_slew"]) == POINT)
    other = json.loads((RESULTS / "tt" / f"dcl_latch.setup_hold_D_{'fall' if edge == 'rise' else 'rise'}.json")
                       .read_text())
    swapped = next(point for point in other["points"] if (point["data_slew"], point["clock_slew"]) == POINT)["setup"]
    found = bisected_setup(tmp_path, edge == "rise")
    print(f"setup of D {edge} at slews of {POINT[0] * 1e9:g} ns: table {point['setup'] * 1e12:.1f} ps, bisection "
          f"{found * 1e12:.1f} ps, the other edge's table {swapped * 1e12:.1f} ps")
    assert abs(point["setup"] - found) <= AGREEMENT
    assert abs(swapped - found) > 2 * AGREEMENT


# the check 30% short catches a value that is too generous

def test_generous_setup_fails_the_short_check(tmp_path):
    cell = latch_library()["dcl_latch"]
    netlists = [EXTRACTED / "dcl_latch.spice", EXTRACTED / "dcl_bias.spice"]
    data = json.loads((RESULTS / "tt" / "dcl_latch.setup_hold_D_rise.json").read_text())
    points = [dict(point) for point in data["points"] if point["clock_slew"] == SLEW_POINTS[0]]
    points[0]["setup"] *= 2
    search = constraints.Search(cell, "setup_hold_D_rise", "tt", tmp_path, netlists)
    print(f"setup at the first point doubled to {points[0]['setup'] * 1e9:.3f} ns")
    with pytest.raises(CharacteriseError, match="still works 30% short of its setup"):
        search.short(points)
    points[0]["setup"] /= 2
    search.short(points)
    print(f"as characterised: disturbed 30% short at every point, {[point['disturbed_short'] for point in points]}")
