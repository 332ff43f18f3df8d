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
SLEW, LOAD = 0.1e-9, 2e-15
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


def surroundings(title, drive, load, corner):
    """The cell as the characteriser sees it, with its pins read from the extracted netlist."""
    header = next(line for line in (EXTRACTED / "dcl_buf.spice").read_text().splitlines()
                  if line.lower().startswith(".subckt dcl_buf "))
    nodes = " ".join(pin.lower() for pin in header.split()[2:])
    settings = characterise.CORNERS[corner]
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{settings['process']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        f'.include "{EXTRACTED / "dcl_buf.spice"}"',
        f'.include "{EXTRACTED / "dcl_bias.spice"}"',
        f"xdut {nodes} dcl_buf",
        f"vvdd vdd 0 {settings['vdd']}",
        "vvss vss 0 0",
        "vvlow vlow 0 0",
        characterise.fixture("dcl_buf"),
        *drive,
        f"cout out 0 {load}",
        f"cout_n out_n 0 {load}",
    ]


def output_levels(folder, corner):
    """OUT and OUT_N at the two operating points, A low then A high."""
    lines = surroundings("dcl_buf operating points", [f"va a 0 dc {INPUT_LOW}", f"va_n a_n 0 dc {INPUT_HIGH}"], LOAD, corner)
    lines += [".control", "op", "print v(out) v(out_n)", f"alter va dc={INPUT_HIGH}", f"alter va_n dc={INPUT_LOW}",
              "op", "print v(out) v(out_n)", ".endc", ".end", ""]
    output = run_spice("\n".join(lines), folder)
    out = [float(value) for value in re.findall(r"^v\(out\) = (\S+)$", output, re.M)]
    out_n = [float(value) for value in re.findall(r"^v\(out_n\) = (\S+)$", output, re.M)]
    assert len(out) == 2 and len(out_n) == 2, output
    return out, out_n


def measured_delays(folder, out_threshold, out_n_threshold, corner):
    """Delays from the midpoint of A rising to OUT and OUT_N crossing their thresholds, by ngspice's own measure."""
    length = SLEW / 0.6
    end = RAMP_START + length + SETTLE
    rising = f"pwl(0 {INPUT_LOW} {RAMP_START:g} {INPUT_LOW} {RAMP_START + length:g} {INPUT_HIGH} {end:g} {INPUT_HIGH})"
    falling = f"pwl(0 {INPUT_HIGH} {RAMP_START:g} {INPUT_HIGH} {RAMP_START + length:g} {INPUT_LOW} {end:g} {INPUT_LOW})"
    middle = (INPUT_LOW + INPUT_HIGH) / 2
    lines = surroundings("dcl_buf A rise", [f"va a 0 {rising}", f"va_n a_n 0 {falling}"], LOAD, corner)
    lines += [
        ".option reltol=1e-4",
        f".tran 1p {end:g} 0 5p",
        f".meas tran delay_out TRIG v(a) VAL={middle} RISE=1 TARG v(out) VAL={out_threshold:.9g} RISE=1",
        f".meas tran delay_out_n TRIG v(a) VAL={middle} RISE=1 TARG v(out_n) VAL={out_n_threshold:.9g} FALL=1",
        ".end",
        "",
    ]
    output = run_spice("\n".join(lines), folder)
    found = dict(re.findall(r"^(delay_out(?:_n)?)\s*=\s*([-+0-9.eE]+)", output, re.M))
    assert set(found) == {"delay_out", "delay_out_n"}, output
    return float(found["delay_out"]), float(found["delay_out_n"])


# The ss corner is here as well because the arcs check of signoff accepts any table between two measures there.
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_arc_against_independent_simulation(tmp_path, corner):
    point = json.loads((RESULTS / corner / "dcl_buf_rise.json").read_text())["points"][POINT]
    assert (point["slew"], point["load"]) == (SLEW, LOAD)
    out, out_n = output_levels(tmp_path / "op", corner)
    print(f"OUT {out[0]:.4f} V -> {out[1]:.4f} V, OUT_N {out_n[0]:.4f} V -> {out_n[1]:.4f} V")
    delay_out, delay_out_n = measured_delays(tmp_path / "tran", sum(out) / 2, sum(out_n) / 2, corner)
    for pin, independent in (("OUT", delay_out), ("OUT_N", delay_out_n)):
        characterised = point["outputs"][pin]["delay"]
        print(f"{pin} delay: characteriser {characterised * 1e12:.1f} ps, ngspice .meas {independent * 1e12:.1f} ps")
        assert abs(characterised - independent) <= AGREEMENT * independent


# Liberty tables
def results_copy(folder, change=None):
    """The tt results in a folder of their own, with one edge's points changed."""
    (folder / "tt").mkdir(parents=True)
    for edge in ("rise", "fall"):
        data = json.loads((RESULTS / "tt" / f"dcl_buf_{edge}.json").read_text())
        if change and edge == change[0]:
            change[1](data["points"])
        (folder / "tt" / f"dcl_buf_{edge}.json").write_text(json.dumps(data))
    return folder


def set_row(pin, key, values, row=1):
    def change(points):
        for column, value in enumerate(values):
            points[row * len(LOADS) + column]["outputs"][pin][key] = value
    return change


def real_row(edge, pin, key, row=1):
    points = json.loads((RESULTS / "tt" / f"dcl_buf_{edge}.json").read_text())["points"]
    return [points[row * len(LOADS) + column]["outputs"][pin][key] for column in range(len(LOADS))]


def test_real_tables_pass(tmp_path):
    text = liberty.library("tt", results_copy(tmp_path), LEF)
    print(f"library from the tt results: {len(text.splitlines())} lines")
    assert "cell (dcl_buf)" in text


@pytest.mark.parametrize("edge, pin, key, name", [
    ("rise", "OUT", "delay", "dcl_buf OUT delay from A rise"),
    ("fall", "OUT_N", "slew", "dcl_buf OUT_N slew from A fall"),
])
def test_table_falling_with_load_fails(tmp_path, edge, pin, key, name):
    row = real_row(edge, pin, key)
    print(f"{name} row {row} reversed to {row[::-1]}")
    assert row == sorted(row)
    folder = results_copy(tmp_path, (edge, set_row(pin, key, row[::-1])))
    with pytest.raises(LibertyError, match=re.escape(name)):
        liberty.library("tt", folder, LEF)


def test_equal_neighbours_fail(tmp_path):
    row = real_row("rise", "OUT", "delay")
    row[3] = row[2]
    print(f"OUT delay row with load 2 fF and 4 fF equal at {row[2]:.6g} s")
    folder = results_copy(tmp_path, ("rise", set_row("OUT", "delay", row)))
    with pytest.raises(LibertyError, match="dcl_buf OUT delay from A rise does not rise"):
        liberty.library("tt", folder, LEF)


def test_tiny_rise_passes(tmp_path):
    row = real_row("rise", "OUT", "delay")
    row[3] = row[2] + 1e-15
    assert row[4] > row[3]
    print(f"OUT delay row with 4 fF only 1 fs over 2 fF: {row[2]:.9g} s, {row[3]:.9g} s")
    folder = results_copy(tmp_path, ("rise", set_row("OUT", "delay", row)))
    assert "cell (dcl_buf)" in liberty.library("tt", folder, LEF)


# Characteriser inputs
def test_missing_netlists_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    print("characterise with no extracted netlists")
    with pytest.raises(CharacteriseError, match="dcl_buf.spice is missing"):
        characterise.run("dcl_buf", "tt", True, tmp_path / "run")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(EXTRACTED / "dcl_buf.spice", tmp_path / "build" / "extracted")
    print("characterise with dcl_buf extracted but not dcl_bias")
    with pytest.raises(CharacteriseError, match="dcl_bias.spice is missing"):
        characterise.run("dcl_buf", "tt", True, tmp_path / "run")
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
    run = RESULTS / "tt" / "dcl_buf_rise"
    for path in run.glob("point*.txt"):
        shutil.copy(path, tmp_path)
    points = characterise.measure("dcl_buf", "tt", True, tmp_path)
    recorded = json.loads((RESULTS / "tt" / "dcl_buf_rise.json").read_text())["points"]
    print(f"measure on a copy of the run: OUT delay {points[POINT]['outputs']['OUT']['delay'] * 1e12:.2f} ps, "
          f"recorded {recorded[POINT]['outputs']['OUT']['delay'] * 1e12:.2f} ps")
    assert points[POINT]["outputs"]["OUT"]["delay"] == pytest.approx(recorded[POINT]["outputs"]["OUT"]["delay"], rel=1e-12)
    (tmp_path / "point13.txt").unlink()
    print("measure with point13.txt removed")
    with pytest.raises(CharacteriseError, match="point13.txt"):
        characterise.measure("dcl_buf", "tt", True, tmp_path)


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
    assert verilog.main([str(CASES / "one_cell.lib"), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "probe_buf.v").read_text()
    line = next(line.strip() for line in text.splitlines() if "=>" in line)
    print(f"specify line: {line}")
    assert line == "(A => Y) = (1.2200, 2.2200);"


def test_unclosed_group_fails(tmp_path):
    text = (CASES / "one_cell.lib").read_text()
    cut = text[:text.rindex("}")]
    cut = cut[:cut.rindex("}")]
    (tmp_path / "unclosed.lib").write_text(cut)
    print("verilog on a Liberty file with its cell group left open")
    assert verilog.main([str(tmp_path / "unclosed.lib"), "--out", str(tmp_path / "out")]) != 0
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
        characterise.input_levels("dcl_buf")
    config.write_text('[[cell]]\nname = "dcl_buf"\nports = "A A_N OUT OUT_N VBP VBN VLOW VDD VSS"\n')
    with pytest.raises(CharacteriseError):
        characterise.input_levels("dcl_buf")
    with pytest.raises(CharacteriseError):
        characterise.fixture("dcl_buf")
    config.write_text('[[cell]]\nname = "dcl_buf"\nlevels = {A = [0.45, 0]}\n')
    with pytest.raises(CharacteriseError):
        characterise.input_levels("dcl_buf")
    config.write_text('[[cell]]\nname = "dcl_buf"\nlevels = {A = [0, 0.45]}\n')
    assert characterise.input_levels("dcl_buf") == (0.0, 0.45)
