# dcl2cmos: cell table, PRBS source, duty-cycle measure and second simulations
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nibblemux import cells, characterise, duty_cycle, prbs, spice, verilog
from nibblemux.cells import CellError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
RESULTS = ROOT / "build" / "char"
sys.path.insert(0, str(ROOT / "studies" / "converter"))
import converter  # noqa: E402


# cell table
def table(text):
    return cells.Library(__import__("tomllib").loads(text))


CONVERTER = '''[[cell]]
name = "probe_conv"
kind = "gate"
pairs = ["IN"]
cmos_inputs = ["PD"]
outputs = {OUT = "IN&!PD", OUT_N = "!IN&!PD"}
cmos_outputs = true
arcs = [{pin = "IN", when = "!PD"}, {pin = "PD", when = "IN"}, {pin = "PD", when = "!IN"}]
'''


def test_converter_entry_reads():
    cell = table(CONVERTER)["probe_conv"]
    print(f"inputs {cell.inputs}, outputs {cell.outputs}, arcs {[arc.key for arc in cell.arcs]}")
    assert cell.inputs == ["IN", "IN_N", "PD"] and cell.outputs == ["OUT", "OUT_N"]
    assert [arc.moving() for arc in cell.arcs] == [["OUT", "OUT_N"], ["OUT"], ["OUT_N"]]
    assert cell.settled("OUT") == "(PD)" and cell.settled("OUT_N") == "(PD)"
    assert [arc.liberty_when() for arc in cell.arcs] == ["!PD", "(IN&!IN_N)", "(!IN&IN_N)"]
    assert table(CONVERTER).dcl_gates() == []


def test_gate_without_cmos_inputs_is_never_settled():
    assert cells.load()["dcl_mux2"].settled("OUT") == ""


@pytest.mark.parametrize("change, message", [
    (("arcs = [{pin = \"IN\", when = \"!PD\"}, {pin = \"PD\", when = \"IN\"}, {pin = \"PD\", when = \"!IN\"}]",
      "arcs = [{pin = \"PD\"}]"), "follows PD in some states"),
    (('outputs = {OUT = "IN&!PD", OUT_N = "!IN&!PD"}', 'outputs = {OUT = "IN&!PD", out_n = "!IN"}'), "outputs maps"),
    (('outputs = {OUT = "IN&!PD", OUT_N = "!IN&!PD"}', 'outputs = {OUT = "IN&!PD", OUT_N = "!IN&!EN"}'), "no input pair"),
    (("cmos_outputs = true", "cmos_outputs = 1"), "true or false"),
    (('pairs = ["IN"]', 'pairs = ["IN"]\noutput = "OUT"'), "either outputs or an output"),
    (('arcs = [{pin = "IN", when = "!PD"}', 'arcs = [{pin = "IN", when = "PD"}'), "no output follows IN"),
])
def test_bad_converter_entry_fails(change, message):
    old, new = change
    assert old in CONVERTER
    with pytest.raises(CellError, match=message):
        table(CONVERTER.replace(old, new))


def test_verilog_guard_lets_power_down_settle_the_outputs():
    body = ('pin (OUT) { direction : output; function : "(IN&!IN_N)&!PD"; }\n'
            'pin (IN) { direction : input; }\npin (IN_N) { direction : input; }\npin (PD) { direction : input; }')
    lines = verilog.module("probe_conv", body, table(CONVERTER))
    guard = next(line.strip() for line in lines if "assign" in line)
    print(guard)
    assert guard == "assign OUT = (((IN ^ IN_N)) | (PD)) ? ((IN&!IN_N)&!PD) : 1'bx;"


# PRBS7
def test_prbs_period_and_runs():
    bits = prbs.sequence(2 * prbs.PERIOD)
    text = "".join(map(str, bits[:prbs.PERIOD]))
    print(f"PRBS7: {text}")
    assert bits[:prbs.PERIOD] == bits[prbs.PERIOD:]
    assert sum(bits[:prbs.PERIOD]) == 64
    assert max(map(len, re.findall("1+", text + text))) == 7 and max(map(len, re.findall("0+", text + text))) == 6


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs.sequence(10, seed)


def test_prbs_pins_are_complementary():
    bits = [0, 1, 1, 0, 1]
    true, complement = prbs.pwl(bits, True), prbs.pwl(bits, False)
    print(true)
    assert [point.split()[0] for point in true] == [point.split()[0] for point in complement]
    for one, other in zip(true, complement):
        assert {one.split()[1], other.split()[1]} == {"{vhigh}", "{vlow_in}"}
    assert len(true) == 1 + 2 * 3


def test_prbs_too_few_bits_fails(tmp_path):
    assert prbs.main(["--bits", "1", "--out", str(tmp_path / "p.inc")]) != 0
    assert not (tmp_path / "p.inc").exists()


@pytest.mark.parametrize("name, bits", [("prbs7.inc", []), ("prbs7_long.inc", ["--bits", "520"])])
def test_committed_prbs_include_is_current(tmp_path, name, bits):
    assert prbs.main([*bits, "--out", str(tmp_path / name)]) == 0
    assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()


# duty-cycle measure
def pattern(rise_delay, fall_delay, drop=None, glitch=None, edges=30, bit=5e-9, step=10e-12):
    """A differential input toggling every bit and an output that follows it after the given delays."""
    time = np.arange(0, (edges + 2) * bit, step)
    changes = bit * np.arange(1, edges + 1) + 0.5 * step
    follows = [change + (rise_delay if index % 2 == 0 else fall_delay) for index, change in enumerate(changes)]
    if drop is not None:
        del follows[drop]
    if glitch is not None:
        middle = changes[glitch] + bit / 2
        follows = sorted(follows + [middle, middle + 0.2e-9])
    parity = lambda moments: (np.searchsorted(np.array(moments), time) % 2).astype(float)
    return time, parity(changes) - 0.5, 1.2 * parity(follows)


@pytest.mark.parametrize("rise, fall", [(100e-12, 300e-12), (300e-12, 100e-12)])
def test_duty_cycle_of_known_delays(rise, fall):
    measured_rise, measured_fall, errors = duty_cycle.delays(*pattern(rise, fall))
    print(f"set {rise * 1e12:.0f}/{fall * 1e12:.0f} ps, measured {measured_rise.mean() * 1e12:.1f}/"
          f"{measured_fall.mean() * 1e12:.1f} ps")
    assert errors == 0
    assert abs(measured_rise.mean() - rise) < 15e-12 and abs(measured_fall.mean() - fall) < 15e-12


@pytest.mark.parametrize("case", ["drop", "glitch"])
def test_lost_or_extra_edge_is_a_bit_error(case):
    _, _, errors = duty_cycle.delays(*pattern(200e-12, 200e-12, **{case: 10}))
    print(f"{case}: {errors} bit errors")
    assert errors >= 1


def test_flat_output_fails():
    time, difference, _ = pattern(1e-10, 1e-10)
    with pytest.raises(duty_cycle.DutyCycleError, match="swing"):
        duty_cycle.delays(time, difference, np.full_like(time, 0.6))


def test_too_few_edges_fail():
    with pytest.raises(duty_cycle.DutyCycleError, match="edges"):
        duty_cycle.delays(*pattern(1e-10, 1e-10, edges=duty_cycle.MIN_EDGES + duty_cycle.SKIP - 1))


def write_wave(path, time, difference, output):
    rows = [" time v(in) v(in_n) v(out) v(out_n)"]
    rows += [f" {t:.9e} {d / 2 + 0.25:.6e} {0.25 - d / 2:.6e} {o:.6e} {1.2 - o:.6e}" for t, d, o in zip(time, difference, output)]
    path.write_text("\n".join(rows) + "\n")


def test_report_reads_a_wave(tmp_path):
    write_wave(tmp_path / "dcd.txt", *pattern(150e-12, 250e-12))
    figures = duty_cycle.report(tmp_path / "dcd.txt")
    print(figures)
    assert abs(figures["dcd_ps"] + 100) < 20 and figures["bit_errors"] == 0


@pytest.mark.parametrize("case", ["missing", "garbled", "no column"])
def test_missing_or_garbled_wave_fails(tmp_path, case):
    path = tmp_path / "dcd.txt"
    if case == "garbled":
        write_wave(path, *pattern(1e-10, 1e-10))
        path.write_text(path.read_text().replace("e-", "x-", 1))
    elif case == "no column":
        write_wave(path, *pattern(1e-10, 1e-10))
        path.write_text(path.read_text().replace("v(out)", "v(other)", 1))
    assert duty_cycle.main(["--wave", str(path)]) != 0


# second simulations on the extracted netlists
def need_build():
    missing = [name for name in converter.NETLISTS if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        pytest.fail(f"no extracted netlist of {', '.join(missing)}; run make all first")


def clock_deck(process, vdd, temp, bit, edges):
    """dcl_buf and dcl2cmos on a 1010 clock, with ngspice's own measures of each OUT delay."""
    lines = [
        "* dcl2cmos on a clock",
        f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}",
        *(f'.include "{EXTRACTED / name}.spice"' for name in converter.NETLISTS),
        f'.include "{ROOT}/benches/rated_load.inc"',
        f"vdd vdd 0 {vdd}", f"vdd_conv vdd_conv 0 {vdd}", "vss vss 0 0", "vlow vlow 0 0", "vpd pd 0 0",
        "idac iref 0 2u", "xbias iref pd vbp vbn vlow vdd vss dcl_bias",
        "cvbp vbp vdd {cvbp_rated}", "cvbn vbn vss {cvbn_rated}",
        f"va a 0 pulse(0 0.45 {bit} 100p 100p {bit - 100e-12:g} {2 * bit:g})",
        f"va_n a_n 0 pulse(0.45 0 {bit} 100p 100p {bit - 100e-12:g} {2 * bit:g})",
        "xbuf a a_n in in_n vbp vbn vlow vdd vss dcl_buf",
        "xconv in in_n pd out out_n vbp vbn vlow vdd_conv vss dcl2cmos",
        "cout out 0 10f", "cout_n out_n 0 10f",
        "bdiff diff 0 v=v(in)-v(in_n)",
        f".tran 10p {(2 * edges + 3) * bit:g} 0 20p",
    ]
    for number in range(2, edges + 2):
        lines.append(f".meas tran rise{number} trig v(diff) val=0 rise={number} targ v(out) val={vdd / 2} rise={number}")
        lines.append(f".meas tran fall{number} trig v(diff) val=0 fall={number} targ v(out) val={vdd / 2} fall={number}")
    return "\n".join(lines + [".end", ""])


def test_duty_cycle_against_a_clock(tmp_path):
    need_build()
    corner = converter.CORNERS[1]
    pattern_figures = converter.run("dcl2cmos_dcd", corner, "2u", tmp_path)
    folder = tmp_path / "clock"
    spice.prepare(folder)
    (folder / "deck.sp").write_text(clock_deck(*corner[1:], 5e-9, 6))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment())
    found = {name: float(value) for name, value in re.findall(r"^(rise\d+|fall\d+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}
    assert len(found) == 12, result.stdout[-2000:]
    rise = np.mean([value for name, value in found.items() if name.startswith("rise")])
    fall = np.mean([value for name, value in found.items() if name.startswith("fall")])
    clock = 1e12 * (rise - fall)
    print(f"ss at 200 Mb/s: PRBS7 {pattern_figures['dcd_ps']:+.0f} ps "
          f"(rise {pattern_figures['rise_ps']:.0f}, fall {pattern_figures['fall_ps']:.0f}), "
          f"clock {clock:+.0f} ps (rise {rise * 1e12:.0f}, fall {fall * 1e12:.0f})")
    assert pattern_figures["bit_errors"] == 0
    assert abs(pattern_figures["rise_ps"] - rise * 1e12) < 0.05 * rise * 1e12
    assert abs(pattern_figures["fall_ps"] - fall * 1e12) < 0.05 * fall * 1e12
    assert abs(pattern_figures["dcd_ps"] - clock) < 0.25 * abs(clock) + 20


def test_study_runner_against_signoff_sim(tmp_path):
    need_build()
    mine = converter.run("dcl2cmos_margin", converter.CORNERS[0], "1u", tmp_path / "study")
    result, figures = spice.bench("dcl2cmos_margin", "tt", tmp_path / "signoff", ROOT, at=["iref=1u"])
    print(f"margin at tt and 1 uA: study {mine['margin_mv']:.2f} mV, signoff sim {figures.get('margin_mv')} mV")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert abs(mine["margin_mv"] - figures["margin_mv"]) < 2


# characterised CMOS arcs against ngspice's own measures
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("arc, rising, pin, output", [("IN_notPD", True, "in", "out"), ("PD_notIN", True, "pd", "out_n")])
def test_cmos_arc_against_independent_simulation(tmp_path, corner, arc, rising, pin, output):
    need_build()
    slew, load = 0.5e-9, 4e-15
    points = json.loads((RESULTS / corner / f"dcl2cmos.{arc}_{'rise' if rising else 'fall'}.json").read_text())["points"]
    point = next(point for point in points if (point["slew"], point["load"]) == (slew, load))
    characterised = point["states"][0]["outputs"][output.upper()]["delay"]
    settings = characterise.CORNERS[corner]
    vdd = settings["vdd"]
    high = 0.45 if pin == "in" else vdd
    length = slew / 0.6
    ramp = f"pwl(0 0 0.3n 0 {0.3e-9 + length:g} {high} 30n {high})"
    drive = {"in": [f"vtest_in in 0 {ramp}", f"vtest_in_n in_n 0 pwl(0 0.45 0.3n 0.45 {0.3e-9 + length:g} 0 30n 0)",
                    "vtest_pd pd 0 0"],
             "pd": ["vtest_in in 0 0", "vtest_in_n in_n 0 0.45", f"vtest_pd pd 0 {ramp}"]}[pin]
    sense = "fall" if (pin == "pd") else "rise"
    lines = [
        f"* dcl2cmos {arc}", f".lib cornerMOSlv.lib mos_{settings['process']}", f".temp {settings['temp']}",
        f".param vdd={vdd}", f'.include "{EXTRACTED / "dcl2cmos.spice"}"', f'.include "{EXTRACTED / "dcl_bias.spice"}"',
        "xdut in in_n pd out out_n vbp vbn vlow vdd vss dcl2cmos", f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvlow vlow 0 0",
        characterise.fixture("dcl2cmos"), *drive, f"cout out 0 {load}", f"cout_n out_n 0 {load}",
        ".option method=gear reltol=1e-4", ".tran 1p 30n 0 5p",
        f".meas tran delay trig v({pin}) val={high / 2} rise=1 targ v({output}) val={vdd / 2} {sense}=1", ".end", ""]
    folder = tmp_path / "run"
    spice.prepare(folder)
    (folder / "deck.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment())
    found = re.search(r"^delay\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    independent = float(found.group(1))
    print(f"{arc} {corner}: characteriser {characterised * 1e12:.1f} ps, ngspice .meas {independent * 1e12:.1f} ps")
    assert abs(characterised - independent) <= 0.02 * independent


# held outputs in the characteriser
def fake_runs(folder, out_shape):
    """Waves of every grid point of the arc PD when !IN, falling: OUT_N rises and OUT is held low."""
    arc = characterise.find_arc("dcl2cmos.PD_notIN")
    vdd = characterise.CORNERS["tt"]["vdd"]
    for slew_index, (slew, load) in enumerate(characterise.grid(arc.cell)):
        edges, middle = characterise.pair_edges(arc, False, slew, vdd)

        # sample the top of a pulse on OUT, which a ramp of 16 ns puts between the 50 ps steps
        time = np.union1d(np.linspace(0, 30e-9, 601), [middle + 0.5e-9])
        columns = {"time": time}
        columns["v(in)"] = np.zeros_like(time)
        columns["v(in_n)"] = np.full_like(time, 0.45)
        columns["v(pd)"] = np.interp(time, edges["PD"][0::2], edges["PD"][1::2])
        columns["v(out_n)"] = np.interp(time, [0, middle + 1e-9, middle + 2e-9, 30e-9], [0, 0, vdd, vdd])
        columns["v(out)"] = out_shape(time, middle, vdd)
        for name in ("i(vvdd)", "i(vvss)", "i(vvlow)", "i(vdrive_in)", "i(vdrive_in_n)", "i(vdrive_pd)"):
            columns[name] = np.full_like(time, -1e-6)
        names = list(columns)
        rows = [" " + " ".join(names)] + [" " + " ".join(f"{columns[name][row]:.9e}" for name in names)
                                          for row in range(time.size)]
        (folder / characterise.point_name(0, slew_index)).write_text("\n".join(rows) + "\n")
    (folder / "ngspice.log").write_text("standing_0_before = 2.4e-06\nstanding_0_after = 4.7e-06\n")
    return arc


def test_held_output_that_pulses_is_recorded(tmp_path):
    arc = fake_runs(tmp_path, lambda time, middle, vdd: np.interp(time, [0, middle, middle + 0.5e-9, middle + 1e-9, 30e-9],
                                                                   [0, 0, vdd, 0, 0]))
    points = characterise.measure(arc, "tt", False, tmp_path)
    glitches = {pin: peak for point in points for entry in point["states"] for pin, peak in entry["glitches"].items()}
    print(f"glitches recorded: {glitches}")
    assert set(glitches) == {"OUT"} and abs(glitches["OUT"] - 1.2) < 0.01


@pytest.mark.parametrize("end, fails", [(0.125, True), (0.115, False)])
def test_held_output_must_end_where_it_started(tmp_path, end, fails):
    arc = fake_runs(tmp_path, lambda time, middle, vdd: np.interp(time, [0, middle, middle + 1e-9, 30e-9], [0, 0, end, end]))
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="OUT moves against"):
            characterise.measure(arc, "tt", False, tmp_path)
    else:
        points = characterise.measure(arc, "tt", False, tmp_path)
        assert all(entry["glitches"] == {} for point in points for entry in point["states"])


def test_rated_load_counts_dcl_gates_only():
    from nibblemux import rated_load
    lef = ROOT / "build" / "views" / "lef"
    library = cells.load()
    print(f"gates {library.names('gate')}, DCL gates {library.dcl_gates()}")
    assert "dcl2cmos" in library.names("gate") and "dcl2cmos" not in library.dcl_gates()
    assert rated_load.widest(library.names("gate"), lef)[0] == "dcl2cmos"
    assert rated_load.widest(library.dcl_gates(), lef)[0] == "dcl_mux2"


# study tables
def margin_row(corner, iref, margin):
    return (corner, iref, {"x_high": 0.9, "x_low": 0.0, "x_switch": 0.5, "margin_mv": margin})


@pytest.mark.parametrize("first, second", [(301.0, 302.0), (302.0, 301.0)])
def test_study_names_the_least_margin(first, second):
    text = converter.table([margin_row("tt", "1u", first), margin_row("ss", "3u", second)], [], "ngspice 45")
    least = "tt and I0 = 1 uA" if first < second else "ss and I0 = 3 uA"
    print(text.splitlines()[-3])
    assert f"The least margin is 301 mV, at {least}." in text


@pytest.mark.parametrize("content", ["no markers\n", f"{converter.END}\n{converter.BEGIN}\n",
                                     f"{converter.BEGIN}\n{converter.END}\n{converter.BEGIN}\n"])
def test_study_readme_without_one_generated_part_fails(tmp_path, content):
    readme = tmp_path / "README.md"
    readme.write_text(content)
    with pytest.raises(converter.StudyError):
        converter.write("table", readme)
