# Characteriser, Liberty and Verilog writers
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nibblemux import characterise, liberty, spice, verilog
from nibblemux.characterise import LOADS, SLEWS, CharacteriseError
from nibblemux.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
RESULTS = ROOT / "build" / "char"
LEF = ROOT / "build" / "views" / "lef"
SLEW, LOAD = 0.5e-9, 2e-15
POINT = SLEWS.index(SLEW) * len(LOADS) + LOADS.index(LOAD)
INPUT_LOW, INPUT_HIGH = 0.0, 0.45
RAMP_START, SETTLE = 0.3e-9, 20e-9
AGREEMENT = 0.02
HEADER = " time v(out)"


def run_spice(deck, folder):
    """Run one deck in a folder of its own on one thread and return its output."""
    folder.mkdir(parents=True)
    spice.prepare(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment())
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    assert result.returncode == 0 and "error" not in output.lower(), output
    return output


def surroundings(cell, title, drive, load, corner):
    """The cell as the characteriser sees it, with its pins read from the extracted netlist."""
    header = next(line for line in (EXTRACTED / f"{cell}.spice").read_text().splitlines()
                  if line.lower().startswith(f".subckt {cell} "))
    nodes = " ".join(pin.lower() for pin in header.split()[2:])
    settings = characterise.CORNERS[corner]
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        f'.include "{EXTRACTED / f"{cell}.spice"}"',
        f'.include "{EXTRACTED / "dcl_bias.spice"}"',
        f"xdut {nodes} {cell}",
        f"vvdd vdd 0 {settings['vdd']}",
        "vvss vss 0 0",
        "vvlow vlow 0 0",
        characterise.fixture(cell),
        *drive,
        f"cout out 0 {load}",
        f"cout_n out_n 0 {load}",
    ]


def held(pin, value):
    """Sources that hold a pair at a logic value."""
    high, low = (INPUT_HIGH, INPUT_LOW) if value else (INPUT_LOW, INPUT_HIGH)
    return [f"v{pin} {pin} 0 dc {high}", f"v{pin}_n {pin}_n 0 dc {low}"]


def output_levels(folder, cell, pin, side, corner):
    """OUT and OUT_N at the two operating points, the input pair low then high."""
    drive = held(pin, 0) + [line for other, value in side.items() for line in held(other, value)]
    lines = surroundings(cell, f"{cell} operating points", drive, LOAD, corner)
    lines += [".control", "op", "print v(out) v(out_n)", f"alter v{pin} dc={INPUT_HIGH}", f"alter v{pin}_n dc={INPUT_LOW}",
              "op", "print v(out) v(out_n)", ".endc", ".end", ""]
    output = run_spice("\n".join(lines), folder)
    out = [float(value) for value in re.findall(r"^v\(out\) = (\S+)$", output, re.M)]
    out_n = [float(value) for value in re.findall(r"^v\(out_n\) = (\S+)$", output, re.M)]
    assert len(out) == 2 and len(out_n) == 2, output
    return out, out_n


def measured_delays(folder, cell, pin, side, out, out_n, corner):
    """Delays from the midpoint of the rising input to OUT and OUT_N crossing their 50% levels, by ngspice's own measure."""
    length = SLEW / 0.6
    end = RAMP_START + length + SETTLE
    rising = f"pwl(0 {INPUT_LOW} {RAMP_START:g} {INPUT_LOW} {RAMP_START + length:g} {INPUT_HIGH} {end:g} {INPUT_HIGH})"
    falling = f"pwl(0 {INPUT_HIGH} {RAMP_START:g} {INPUT_HIGH} {RAMP_START + length:g} {INPUT_LOW} {end:g} {INPUT_LOW})"
    middle = (INPUT_LOW + INPUT_HIGH) / 2
    drive = [f"v{pin} {pin} 0 {rising}", f"v{pin}_n {pin}_n 0 {falling}"]
    drive += [line for other, value in side.items() for line in held(other, value)]
    lines = surroundings(cell, f"{cell} {pin} rise", drive, LOAD, corner)
    lines += [".option reltol=1e-4", f".tran 1p {end:g} 0 5p"]
    for name, levels in (("out", out), ("out_n", out_n)):
        direction = "RISE" if levels[1] > levels[0] else "FALL"
        lines.append(f".meas tran delay_{name} TRIG v({pin}) VAL={middle} RISE=1 TARG v({name}) VAL={sum(levels) / 2:.9g} "
                     f"{direction}=1")
    output = run_spice("\n".join(lines + [".end", ""]), folder)
    found = dict(re.findall(r"^(delay_out(?:_n)?)\s*=\s*([-+0-9.eE]+)", output, re.M))
    assert set(found) == {"delay_out", "delay_out_n"}, output
    return float(found["delay_out"]), float(found["delay_out_n"])


# The ss corner is here as well because the arcs check of signoff accepts any table between two measures there.
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell, arc, side", [("dcl_buf", "A", {}), ("dcl_mux2", "S_B_notA", {"a": 0, "b": 1})])
def test_arc_against_independent_simulation(tmp_path, corner, cell, arc, side):
    pin = arc.split("_")[0].lower()
    point = json.loads((RESULTS / corner / f"{cell}.{arc}_rise.json").read_text())["points"][POINT]
    assert (point["slew"], point["load"]) == (SLEW, LOAD)
    assert len(point["states"]) == 1 and point["states"][0]["state"] == {key.upper(): value for key, value in side.items()}
    out, out_n = output_levels(tmp_path / "op", cell, pin, side, corner)
    print(f"{cell} {arc}: OUT {out[0]:.4f} V -> {out[1]:.4f} V, OUT_N {out_n[0]:.4f} V -> {out_n[1]:.4f} V")
    delay_out, delay_out_n = measured_delays(tmp_path / "tran", cell, pin, side, out, out_n, corner)
    for name, independent in (("OUT", delay_out), ("OUT_N", delay_out_n)):
        characterised = point["states"][0]["outputs"][name]["delay"]
        print(f"{name} delay: characteriser {characterised * 1e12:.1f} ps, ngspice .meas {independent * 1e12:.1f} ps")
        assert abs(characterised - independent) <= AGREEMENT * independent


# Liberty tables
def results_copy(folder, changes=None):
    """The tt results in a folder of their own, each named file changed by its function."""
    (folder / "tt").mkdir(parents=True)
    for path in sorted((RESULTS / "tt").glob("*.json")):
        data = json.loads(path.read_text())
        if changes and path.name in changes:
            changes[path.name](data)
        (folder / "tt" / path.name).write_text(json.dumps(data))
    return folder


def set_row(pin, key, values, row=1, state=0):
    def change(data):
        for column, value in enumerate(values):
            data["points"][row * len(LOADS) + column]["states"][state]["outputs"][pin][key] = value
    return change


def real_row(name, pin, key, row=1, state=0):
    points = json.loads((RESULTS / "tt" / name).read_text())["points"]
    return [points[row * len(LOADS) + column]["states"][state]["outputs"][pin][key] for column in range(len(LOADS))]


def timing_table(text, cell, pin, related, table, when=None):
    """The values of one table of one arc in a Liberty text, as rows."""
    body = next(inner for name, inner in verilog.groups(text, "cell") if name == cell)
    inner = next(inner for name, inner in verilog.groups(body, "pin") if name == pin)
    for _, timing in verilog.groups(inner, "timing"):
        if verilog.attribute(timing, "related_pin") == related and verilog.attribute(timing, "when") == when:
            values = verilog.groups(timing, table)[0][1].split("values", 1)[1]
            return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
    raise AssertionError(f"no {table} from {related} to {pin} of {cell}")


def test_real_tables_pass(tmp_path):
    text = liberty.library("tt", results_copy(tmp_path), LEF)
    print(f"library from the tt results: {len(text.splitlines())} lines")
    for cell in ("dcl_buf", "dcl_mux2", "dcl_bias", "tap_end", "dcl_fill_1"):
        assert f"cell ({cell})" in text
    assert timing_table(text, "dcl_buf", "OUT", "A", "cell_rise") == timing_table(text, "dcl_buf", "OUT", "A_N", "cell_rise")
    assert timing_table(text, "dcl_mux2", "OUT_N", "S_N", "cell_fall", "(B&!B_N)&(!A&A_N)")


@pytest.mark.parametrize("name, pin, key, message", [
    ("dcl_buf.A_rise.json", "OUT", "delay", "dcl_buf OUT delay from A rise"),
    ("dcl_buf.A_fall.json", "OUT_N", "slew", "dcl_buf OUT_N slew from A fall"),
])
def test_table_falling_with_load_fails(tmp_path, name, pin, key, message):
    row = real_row(name, pin, key)
    print(f"{message} row {row} reversed to {row[::-1]}")
    assert row == sorted(row)
    folder = results_copy(tmp_path, {name: set_row(pin, key, row[::-1])})
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.library("tt", folder, LEF)


def test_equal_neighbours_fail(tmp_path):
    row = real_row("dcl_buf.A_rise.json", "OUT", "delay")
    row[3] = row[2]
    print(f"OUT delay row with load 2 fF and 4 fF equal at {row[2]:.6g} s")
    folder = results_copy(tmp_path, {"dcl_buf.A_rise.json": set_row("OUT", "delay", row)})
    with pytest.raises(LibertyError, match="dcl_buf OUT delay from A rise does not rise"):
        liberty.library("tt", folder, LEF)


def test_tiny_rise_passes(tmp_path):
    row = real_row("dcl_buf.A_rise.json", "OUT", "delay")
    row[3] = row[2] + 1e-15
    assert row[4] > row[3]
    print(f"OUT delay row with 4 fF only 1 fs over 2 fF: {row[2]:.9g} s, {row[3]:.9g} s")
    folder = results_copy(tmp_path, {"dcl_buf.A_rise.json": set_row("OUT", "delay", row)})
    assert "cell (dcl_buf)" in liberty.library("tt", folder, LEF)


# Worst side state
@pytest.mark.parametrize("slow", [0, 1])
def test_slowest_side_state_is_kept(tmp_path, slow):
    name = "dcl_mux2.A_S_rise.json"
    rows = [real_row(name, "OUT", "delay", state=state) for state in (0, 1)]
    base = rows[1 - slow]
    changes = {name: lambda data: [set_row("OUT", "delay", base, state=1 - slow)(data),
                                   set_row("OUT", "delay", [value * 1.3 for value in base], state=slow)(data)]}
    text = liberty.library("tt", results_copy(tmp_path, changes), LEF)
    table = timing_table(text, "dcl_mux2", "OUT", "A", "cell_rise", "(S&!S_N)")
    print(f"side state {slow} made 30% slower: table row {table[1]}, base {[value * 1e9 for value in base]}")
    assert table[1] == pytest.approx([value * 1.3e9 for value in base], rel=1e-5)
    assert timing_table(text, "dcl_mux2", "OUT", "A_N", "cell_rise", "(S&!S_N)")[1] == table[1]


@pytest.mark.parametrize("high", [0, 1])
def test_highest_leakage_is_kept(tmp_path, high):
    # A=0 B=1 S=1 is held by both side states of the arc from A and by the arc from S when B and not A.
    key, runs = "A=0 B=1 S=1", ["dcl_mux2.A_S_rise.json", "dcl_mux2.S_B_notA_fall.json"]

    def scale(factor):
        def change(data):
            for point in data["points"]:
                for entry in point["states"]:
                    if key in entry["standing"]:
                        entry["standing"][key] *= factor
        return change
    changes = {run: scale(1.5 if index == high else 1.0) for index, run in enumerate(runs)}
    text = liberty.library("tt", results_copy(tmp_path, changes), LEF)
    value = float(re.search(r'when : "\(!A&A_N\)&\(B&!B_N\)&\(S&!S_N\)";\s*value : (\S+);', text).group(1))
    first = json.loads((RESULTS / "tt" / runs[0]).read_text())["points"][0]["states"]
    original = max(entry["standing"][key] for entry in first if key in entry["standing"])
    print(f"{key}: 1.5 times more in {runs[high]} gives {value:.6g} pW, run value {original * 1e12:.6g} pW")
    assert value == pytest.approx(original * 1.5e12, rel=1e-3)


@pytest.mark.parametrize("high", [0, 1])
def test_largest_capacitance_is_kept(tmp_path, high):
    # The arc from A holds two side states; the writer takes the larger charge of each edge and averages the edges.
    names = ["dcl_mux2.A_S_rise.json", "dcl_mux2.A_S_fall.json"]

    def scale(data):
        data["points"][0]["states"][high]["capacitance"]["A_N"] *= 1.5
    text = liberty.library("tt", results_copy(tmp_path, {name: scale for name in names}), LEF)
    body = next(inner for name, inner in verilog.groups(text, "cell") if name == "dcl_mux2")
    found = float(verilog.attribute(next(inner for name, inner in verilog.groups(body, "pin") if name == "A_N"), "capacitance"))
    edges = []
    for name in names:
        states = json.loads((RESULTS / "tt" / name).read_text())["points"][0]["states"]
        edges.append(max(entry["capacitance"]["A_N"] * (1.5 if index == high else 1) for index, entry in enumerate(states)))
    print(f"A_N charge 1.5 times larger in side state {high}: {found:.6g} pF, expected {np.mean(edges) * 1e12:.6g} pF")
    assert found == pytest.approx(np.mean(edges) * 1e12, rel=1e-5)


def test_state_never_held_fails(tmp_path):
    key = "A=1 B=1 S=0"

    def drop(data):
        for point in data["points"]:
            for entry in point["states"]:
                entry["standing"].pop(key, None)
    changes = {path.name: drop for path in (RESULTS / "tt").glob("dcl_mux2.*.json")}
    print(f"every run's standing power of {key} removed")
    with pytest.raises(LibertyError, match=f"no run held the input states {key}"):
        liberty.library("tt", results_copy(tmp_path, changes), LEF)


# Run files
def test_missing_run_fails(tmp_path):
    folder = results_copy(tmp_path)
    (folder / "tt" / "dcl_mux2.S_B_notA_fall.json").unlink()
    print("Liberty with the fall of S when B and not A missing")
    with pytest.raises(LibertyError, match="cannot read .*dcl_mux2.S_B_notA_fall.json"):
        liberty.library("tt", folder, LEF)


@pytest.mark.parametrize("case, change", [
    ("garbled", None),
    ("a point without its side state", lambda data: data["points"][3]["states"].pop()),
    ("a side state twice", lambda data: data["points"][3]["states"].append(data["points"][3]["states"][0])),
    ("a delay that is text", lambda data: data["points"][3]["states"][0]["outputs"]["OUT"].update(delay="1n")),
    ("a missing capacitance", lambda data: data["points"][3]["states"][0]["capacitance"].pop("A_N")),
])
def test_garbled_run_fails(tmp_path, case, change):
    folder = results_copy(tmp_path, {"dcl_mux2.A_S_fall.json": change} if change else None)
    if not change:
        (folder / "tt" / "dcl_mux2.A_S_fall.json").write_text('{"points": [')
    print(f"Liberty from a run file with {case}")
    with pytest.raises(LibertyError, match="dcl_mux2.A_S_fall.json"):
        liberty.library("tt", folder, LEF)


@pytest.mark.parametrize("text", [None, "{", '{"capacitance": {"IREF": 1e-14}}', '{"capacitance": {"IREF": 1e-14, "PD": "x"}}'])
def test_bias_pins_missing_or_garbled_fail(tmp_path, text):
    folder = results_copy(tmp_path)
    path = folder / "tt" / "dcl_bias.pins.json"
    path.unlink()
    if text is not None:
        path.write_text(text)
    print(f"Liberty with dcl_bias pins {text!r}")
    with pytest.raises(LibertyError):
        liberty.library("tt", folder, LEF)


# Characteriser inputs
def test_missing_netlists_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    print("characterise with no extracted netlists")
    with pytest.raises(CharacteriseError, match="dcl_buf.spice is missing"):
        characterise.run(characterise.find_arc("dcl_buf.A"), "tt", True, tmp_path / "run")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(EXTRACTED / "dcl_buf.spice", tmp_path / "build" / "extracted")
    print("characterise with dcl_buf extracted but not dcl_bias")
    with pytest.raises(CharacteriseError, match="dcl_bias.spice is missing"):
        characterise.run(characterise.find_arc("dcl_buf.A"), "tt", True, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def ramp_wave(first, last, begin=1e-9, length=1e-9, end=3e-9, step=1e-12):
    time = np.arange(round(end / step) + 1) * step
    volts = first + (last - first) * np.clip((time - begin) / length, 0, 1)
    return time, volts


@pytest.mark.parametrize("first, last", [(0.3, 0.3), (0.1, 0.149), (0.149, 0.1)])
def test_edge_without_swing_fails(first, last):
    print(f"edge from {first} V to {last} V")
    time, volts = ramp_wave(first, last)
    with pytest.raises(CharacteriseError, match="does not cross"):
        characterise.edge(time, volts, 0.5e-9)


@pytest.mark.parametrize("first, last", [(0.1, 0.151), (0.151, 0.1)])
def test_edge_just_over_swing_passes(first, last):
    time, volts = ramp_wave(first, last)
    found = characterise.edge(time, volts, 0.5e-9)
    print(f"edge from {first} V to {last} V: delay {found['delay'] * 1e9:.4f} ns, slew {found['slew'] * 1e9:.4f} ns")
    assert found["delay"] == pytest.approx(1.0e-9, abs=1e-15)
    assert found["slew"] == pytest.approx(0.6e-9, abs=1e-15)


def write_lines(folder, lines):
    path = folder / "point.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path



@pytest.mark.parametrize("case, lines", [
    ("non-numeric line", [HEADER, " 0 0.1", " 1e-12 nan?", " 2e-12 0.3"]),
    ("ragged line", [HEADER, " 0 0.1", " 1e-12 0.2 0.5", " 2e-12 0.3"]),
    ("too few columns", [HEADER + " v(out_n)", " 0 0.1", " 1e-12 0.2", " 2e-12 0.3"]),
    ("header only", [HEADER]),
    ("one sample", [HEADER, " 0 0.1"]),
    ("empty", []),
    ("repeated time", [HEADER, " 0 0.1", " 1e-12 0.2", " 1e-12 0.3"]),
    ("falling time", [HEADER, " 0 0.1", " 2e-12 0.2", " 1e-12 0.3"]),
])
def test_garbled_wave_fails(tmp_path, case, lines):
    print(f"read_wave on a file with a {case}")
    with pytest.raises(CharacteriseError):
        characterise.read_wave(write_lines(tmp_path, lines))


def test_missing_wave_fails(tmp_path):
    print("read_wave on a missing file")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_wave(tmp_path / "point0.txt")


def test_good_wave_reads(tmp_path):
    wave = characterise.read_wave(write_lines(tmp_path, [HEADER, " 0 0.1", " 1e-12 0.2", " 2e-12 0.3"]))
    print(f"read_wave columns {sorted(wave)}")
    assert sorted(wave) == ["time", "v(out)"]
    assert list(wave["v(out)"]) == [0.1, 0.2, 0.3]


def test_measure_with_missing_point_fails(tmp_path):
    arc = characterise.find_arc("dcl_buf.A")
    for path in [*(RESULTS / "tt" / "dcl_buf.A_rise").glob("*point*.txt"), RESULTS / "tt" / "dcl_buf.A_rise" / "ngspice.log"]:
        shutil.copy(path, tmp_path)
    points = characterise.measure(arc, "tt", True, tmp_path)
    recorded = json.loads((RESULTS / "tt" / "dcl_buf.A_rise.json").read_text())["points"]
    again, before = points[POINT]["states"][0]["outputs"]["OUT"]["delay"], recorded[POINT]["states"][0]["outputs"]["OUT"]["delay"]
    print(f"measure on a copy of the run: OUT delay {again * 1e12:.2f} ps, recorded {before * 1e12:.2f} ps")
    assert again == pytest.approx(before, rel=1e-12, abs=0)
    (tmp_path / "state0_point13.txt").unlink()
    print("measure with state0_point13.txt removed")
    with pytest.raises(CharacteriseError, match="state0_point13.txt"):
        characterise.measure(arc, "tt", True, tmp_path)


def test_arc_names():
    found = [characterise.find_arc(name).key for name in ("dcl_buf.A", "dcl_mux2.S_B_notA")]
    print(f"arcs found: {found}")
    assert found == ["A", "S_B_notA"]
    for name in ("dcl_mux2.S", "dcl_nand.A", "dcl_buf"):
        with pytest.raises(CharacteriseError):
            characterise.find_arc(name)


def test_deck_holds_every_side_state():
    arc = characterise.find_arc("dcl_mux2.A_S")
    text = characterise.deck(arc, "tt", True, ["buf.spice"])
    held = sorted(set(re.findall(r"^alter @vdrive_b\[pwl\] = \[ 0 (\S+)", text, re.M)))
    print(f"B held at {held} across the deck")
    assert held == ["0", "0.45"]
    assert len(re.findall(r"^tran ", text, re.M)) == 2 * len(SLEWS) * len(LOADS)
    assert set(re.findall(r"^alter @vdrive_s\[pwl\] = \[ 0 (\S+)", text, re.M)) == {"0.45"}


# Picks
def two_pulses(first_height, second_height, rising):
    """Two triangles through 0.5 V from 1 ns and 3 ns, each reaching its height in 0.5 ns, sampled every 0.1 ns."""
    time = np.round(np.arange(0, 5.05e-9, 0.1e-9), 15)
    base = 0.0 if rising else 1.0
    sign = 1 if rising else -1
    volts = np.full(time.size, base)
    for start, height in ((1e-9, first_height), (3e-9, second_height)):
        inside = (time >= start - 1e-15) & (time <= start + 1e-9 + 1e-15)
        volts[inside] = base + sign * height * (1 - np.abs(time[inside] - start - 0.5e-9) / 0.5e-9)
    return time, volts


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("first_height, second_height", [(0.6, 1.0), (1.0, 0.6)])
def test_crossing_takes_first(rising, first_height, second_height):
    time, volts = two_pulses(first_height, second_height, rising)
    expected = 1e-9 + 0.5e-9 * 0.5 / first_height
    later = 3e-9 + 0.5e-9 * 0.5 / second_height
    found = characterise.crossing(time, volts, 0.5, rising)
    print(f"{'rising' if rising else 'falling'} excursions of {first_height} V then {second_height} V: "
          f"crossing at {found * 1e9:.4f} ns, first {expected * 1e9:.4f} ns, second {later * 1e9:.4f} ns")
    assert found == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_absent(rising):
    time, volts = two_pulses(0.4, 0.45, rising)
    print(f"{'rising' if rising else 'falling'} excursions that stop short of 0.5 V")
    assert characterise.crossing(time, volts, 0.5, rising) is None


@pytest.mark.parametrize("first, last", [(0.0, 0.5), (0.5, 0.0), (0.1, 0.6), (0.6, 0.1)])
def test_edge_on_linear_ramp(first, last):
    # A 1 ns ramp from 1 ns puts 50% at 1.5 ns and takes 0.6 ns from 20% to 80%.
    time, volts = ramp_wave(first, last)
    found = characterise.edge(time, volts, 0.5e-9)
    print(f"ramp {first} V to {last} V: delay {found['delay'] * 1e9:.4f} ns, slew {found['slew'] * 1e9:.4f} ns, "
          f"levels {found['levels']}")
    assert found["rising"] == (last > first)
    assert found["levels"] == pytest.approx([first, last])
    assert found["delay"] == pytest.approx(1.0e-9, abs=1e-15)
    assert found["slew"] == pytest.approx(0.6e-9, abs=1e-15)


def test_edge_levels_are_end_samples():
    # A slow tail after the ramp moves the 100% level, and so every threshold.
    time, volts = ramp_wave(0.0, 0.5)
    volts = volts + np.where(time > 2e-9, (time - 2e-9) / 1e-9 * 0.1, 0.0)
    found = characterise.edge(time, volts, 0.0)
    last = volts[-1]
    middle = 0.5 * last
    expected = 1e-9 + middle / 0.5e9
    print(f"ramp to 0.5 V with a tail to {last:.3f} V: 50% at {found['delay'] * 1e9:.4f} ns, "
          f"expected {expected * 1e9:.4f} ns")
    assert found["levels"] == [0.0, pytest.approx(0.6)]
    assert found["delay"] == pytest.approx(expected, abs=1e-15)


# Verilog writer
def test_specify_takes_middle_entry(tmp_path):
    assert verilog.main([str(CASES / "one_cell.lib"), "--out", str(tmp_path), "--table", str(CASES / "one_cell.toml")]) == 0
    for cell, expected in (("probe_buf", "(A => Y) = (1220, 2220);"),
                           ("probe_and", "if (S&!S_N) (A => Y) = (5220, 6220);")):
        text = (tmp_path / f"{cell}.v").read_text()
        line = next(line.strip() for line in text.splitlines() if "=>" in line)
        print(f"{cell} specify line: {line}")
        assert line == expected
    guard = next(line.strip() for line in (tmp_path / "probe_and.v").read_text().splitlines() if "assign" in line)
    assert guard == "assign Y = ((A ^ A_N) & (S ^ S_N)) ? ((A&!A_N)&(S&!S_N)) : 1'bx;"


def test_cell_outside_the_table_fails(tmp_path):
    (tmp_path / "table.toml").write_text('[[cell]]\nname = "probe_buf"\nkind = "gate"\npairs = ["A"]\noutput = "Y"\n'
                                         'function = "A"\narcs = [{pin = "A"}]\n')
    print("verilog on a Liberty file with probe_and, which the table lacks")
    assert verilog.main([str(CASES / "one_cell.lib"), "--out", str(tmp_path / "out"), "--table", str(tmp_path / "table.toml")]) != 0


def test_unclosed_group_fails(tmp_path):
    text = (CASES / "one_cell.lib").read_text()
    cut = text[:text.rindex("}")]
    cut = cut[:cut.rindex("}")]
    (tmp_path / "unclosed.lib").write_text(cut)
    print("verilog on a Liberty file with its cell group left open")
    assert verilog.main([str(tmp_path / "unclosed.lib"), "--out", str(tmp_path / "out"), "--table", str(CASES / "one_cell.toml")]) != 0
    assert not (tmp_path / "out" / "probe_buf.v").exists()


def test_missing_liberty_fails(tmp_path):
    print("verilog on a missing Liberty file")
    assert verilog.main([str(tmp_path / "absent.lib"), "--out", str(tmp_path / "out")]) != 0


# Liberty area
@pytest.mark.parametrize("size, expected", [("SIZE 1.5 BY 2.25 ;", 3.375), ("  SIZE 0.48 BY 3.78;", 1.8144)])
def test_area_from_lef(tmp_path, size, expected):
    (tmp_path / "probe.lef").write_text(f"MACRO probe\n  CLASS CORE ;\n{size}\nEND probe\n")
    print(f"area of '{size.strip()}'")
    assert liberty.area("probe", tmp_path) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["MACRO probe\n  CLASS CORE ;\nEND probe\n", "MACRO probe\n  SIZE 1.5 ;\nEND probe\n", ""])
def test_area_without_size_fails(tmp_path, text):
    (tmp_path / "probe.lef").write_text(text)
    print(f"area of a LEF of {len(text)} characters without a whole SIZE")
    with pytest.raises(LibertyError, match="has no SIZE"):
        liberty.area("probe", tmp_path)


def test_area_garbled_size_fails(tmp_path):
    (tmp_path / "probe.lef").write_text("MACRO probe\n  SIZE 1.5x BY 2 ;\nEND probe\n")
    print("area of a LEF whose SIZE is not a number")
    with pytest.raises(LibertyError):
        liberty.area("probe", tmp_path)


def test_area_missing_lef_fails(tmp_path):
    print("area with no LEF")
    with pytest.raises(LibertyError, match="cannot read"):
        liberty.area("probe", tmp_path)


# Configuration read by the characteriser
def test_garbled_or_incomplete_configuration_fails(tmp_path, monkeypatch):
    config = tmp_path / "nibblemux.toml"
    monkeypatch.setattr(characterise, "CONFIG", config)
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    print("characteriser configuration: garbled, then without levels, then with levels upside down")
    config.write_text("[[cell]\nname = ")
    with pytest.raises(CharacteriseError):
        characterise.input_levels("dcl_buf", "A")
    config.write_text('[[cell]]\nname = "dcl_buf"\nports = "A A_N OUT OUT_N VBP VBN VLOW VDD VSS"\n')
    with pytest.raises(CharacteriseError):
        characterise.input_levels("dcl_buf", "A")
    with pytest.raises(CharacteriseError):
        characterise.fixture("dcl_buf")
    config.write_text('[[cell]]\nname = "dcl_buf"\nlevels = {A = [0.45, 0]}\n')
    with pytest.raises(CharacteriseError):
        characterise.input_levels("dcl_buf", "A")
    config.write_text('[[cell]]\nname = "dcl_buf"\nlevels = {A = [0, 0.45]}\n')
    assert characterise.input_levels("dcl_buf", "A") == (0.0, 0.45)
    with pytest.raises(CharacteriseError):
        characterise.input_levels("dcl_buf", "A_N")


@pytest.mark.parametrize("below, fails", [(0.99, False), (1.01, True)])
def test_slew_falling_with_load_only_under_the_input_slew(below, fails):
    slew = SLEWS[2]
    table = np.tile(np.array([1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-10, (len(SLEWS), 1))
    table[2] = [0.5 * slew, 0.4 * slew, below * slew, 0.3 * slew, 0.2 * slew]
    print(f"slew row at {slew * 1e9:g} ns input slew: {table[2] * 1e9} ns")
    if fails:
        with pytest.raises(LibertyError, match="does not rise"):
            liberty.rising_with_load(table, "probe slew", slews=True)
    else:
        liberty.rising_with_load(table, "probe slew", slews=True)
    with pytest.raises(LibertyError, match="does not rise"):
        liberty.rising_with_load(table, "probe delay")


@pytest.mark.parametrize("log", [None, "standing_0_before = 1e-6\n", "standing_0_before = 1e-6\nstanding_0_after = lots\n",
                                 "standing_0_before = 1e-6\nstanding_0_after = 2e-6\nstanding_0_after = 2e-6\n"])
def test_standing_power_missing_or_garbled_fails(tmp_path, log):
    if log is not None:
        (tmp_path / "ngspice.log").write_text(log)
    print(f"log {log!r}")
    with pytest.raises(CharacteriseError, match="standing power|cannot read"):
        characterise.standing_power(tmp_path, 0, "after")


def test_standing_power_reads_its_state(tmp_path):
    (tmp_path / "ngspice.log").write_text("standing_1_after = 3e-6\nstanding_0_after = 2.5e-06\n")
    assert characterise.standing_power(tmp_path, 0, "after") == 2.5e-6
