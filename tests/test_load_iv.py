# Load curve figure tests
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nibblemux.load_iv import LoadError, spice_number

ROOT = Path(__file__).resolve().parent.parent
ENV = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
ENV["PYTHONPATH"] = str(ROOT)
HALF = 1e-6
STEP = 0.005


def write(folder, voltage, current, name="load_iv.txt"):
    path = folder / name
    path.write_text("".join(f" {float(v)!r}\t{float(i)!r}\n" for v, i in zip(voltage, current)))
    return path


def run(*args, env=None):
    result = subprocess.run([sys.executable, "-m", "nibblemux.load_iv", *map(str, args)],
                            cwd=ROOT, env={**ENV, **(env or {})}, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    assert result.returncode == 0
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(found) == {"plateau_mv", "level_err_pct"}
    return {name: float(value) for name, value in found.items()}


def comment(result, pattern):
    match = re.search(pattern, result.stdout, re.MULTILINE)
    assert match, f"no line matching {pattern}"
    return [float(value) for value in match.groups()]


def plateau_edges(result):
    return comment(result, r"^\* plateau from (\S+) to (\S+) V$")


def flat_voltage(result):
    return comment(result, r"^\* flattest at (\S+) V")[0]


def stepped(levels, step=STEP):
    """A curve through (start voltage, current in units of I0/2) segments, each held until the next."""
    voltage = np.round(np.arange(0, 0.5 + step / 2, step), 9)
    current = np.zeros_like(voltage)
    for start, level in levels:
        current[voltage >= start - 1e-12] = level * HALF
    return voltage, current


def slope_curve(spots, intervals=60, step=0.01, background=50e-6):
    """Interval slopes of a steep background with two-interval spots of lower slope centred on given points."""
    slopes = np.full(intervals, background)
    for index, slope in spots.items():
        slopes[index - 1:index + 1] = slope
    voltage = np.round(np.arange(intervals + 1) * step, 9)
    current = 0.2 * HALF + np.concatenate(([0.0], np.cumsum(slopes * step)))
    return voltage, current


def test_spice_numbers():
    print("parsing SPICE numbers with and without suffixes")
    assert spice_number("2u") == pytest.approx(2e-6)
    assert spice_number("1.5e-6") == pytest.approx(1.5e-6)
    assert spice_number("3M") == pytest.approx(3e-3)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("250n") == pytest.approx(2.5e-7)
    for text in ("", "u", "2x", "2uu", "1e", "two"):
        with pytest.raises(LoadError):
            spice_number(text)


def test_known_plateau(tmp_path):
    print("flat at I0/2 from 0.10 to 0.25 V gives 150 mV")
    voltage, current = stepped([(0.05, 0.2), (0.10, 1.0), (0.255, 1.6), (0.30, 3.0)])
    result = run("--data", write(tmp_path, voltage, current), "--iref", "2u")
    assert abs(figures(result)["plateau_mv"] - 150) <= 1000 * STEP
    assert plateau_edges(result) == pytest.approx([0.10, 0.25])


@pytest.mark.parametrize("offset, width", [(0.099, 200), (0.101, 100), (-0.099, 200), (-0.101, 100)])
def test_band_limit(tmp_path, offset, width):
    print(f"a shelf {100 * offset:+.1f}% off I0/2 {'joins' if width == 200 else 'stays out of'} the plateau")
    voltage, current = stepped([(0.05, 0.3), (0.10, 1.0), (0.205, 1 + offset), (0.305, 2.0)])
    result = run("--data", write(tmp_path, voltage, current), "--iref", "2u")
    assert figures(result)["plateau_mv"] == pytest.approx(width)


@pytest.mark.parametrize("levels, edges", [
    ([(0.05, 1.0), (0.105, 1.5), (0.15, 1.0), (0.255, 2.0)], [0.15, 0.25]),
    ([(0.05, 1.0), (0.155, 1.5), (0.20, 1.0), (0.255, 2.0)], [0.05, 0.15]),
])
def test_wider_run_wins(tmp_path, levels, edges):
    print(f"of two runs in the band the wider, from {edges[0]} to {edges[1]} V, is the plateau")
    voltage, current = stepped(levels)
    result = run("--data", write(tmp_path, voltage, current), "--iref", "2u")
    assert figures(result)["plateau_mv"] == pytest.approx(100)
    assert plateau_edges(result) == pytest.approx(edges)


def test_no_point_in_band(tmp_path):
    print("a curve that never comes within 10% of I0/2 has a plateau of 0 mV")
    voltage, current = stepped([(0.05, 0.5), (0.25, 1.5)])
    result = run("--data", write(tmp_path, voltage, current), "--iref", "2u")
    assert figures(result)["plateau_mv"] == 0
    assert "* plateau none" in result.stdout


def test_single_point_run(tmp_path):
    print("one point inside the band is a plateau of 0 mV")
    voltage, current = stepped([(0.05, 0.5), (0.25, 1.0), (0.255, 1.5)])
    result = run("--data", write(tmp_path, voltage, current), "--iref", "2u")
    assert figures(result)["plateau_mv"] == 0
    assert plateau_edges(result) == pytest.approx([0.25, 0.25])


@pytest.mark.parametrize("flatter, steeper", [(15, 40), (40, 15)])
def test_flatter_point_wins(tmp_path, flatter, steeper):
    print(f"the flatter spot at point {flatter} is taken over the steeper one at point {steeper}")
    voltage, current = slope_curve({flatter: 1e-6, steeper: 2e-6})
    result = run("--data", write(tmp_path, voltage, current), "--iref", "2u")
    assert flat_voltage(result) == pytest.approx(voltage[flatter])
    expected = 100 * abs(current[flatter] - HALF) / HALF
    assert figures(result)["level_err_pct"] == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("low, high", [(1.05, 1.0), (1.0, 1.05)])
def test_equal_slopes_take_lower_voltage(tmp_path, low, high):
    print(f"two shelves of zero slope: the lower one, at {low} I0/2, sets the level")
    voltage, current = stepped([(0.0, 0.3), (0.10, low), (0.20, 1.6), (0.30, high), (0.40, 2.5)])
    current = current + 0.5 * HALF * voltage * (voltage < 0.1)
    result = run("--data", write(tmp_path, voltage, current), "--iref", "2u")
    assert 0.10 < flat_voltage(result) < 0.20
    assert figures(result)["level_err_pct"] == pytest.approx(100 * abs(low - 1))


def test_zero_current_foot_is_not_flattest(tmp_path):
    print("a foot of zero current below the plateau is not the flattest point")
    voltage, current = slope_curve({30: 1e-6})
    current[:10] = 0.0
    result = run("--data", write(tmp_path, voltage, current), "--iref", "2u")
    assert flat_voltage(result) == pytest.approx(voltage[30])


def test_textbook_load(tmp_path):
    print("tanh source and exponential diode at I0 = 2 uA against edges solved on the model")
    vt = 1.4 * 0.02585
    saturation = HALF / (math.exp(0.47 / vt) - 1)

    def model(v):
        return HALF * math.tanh(v / 0.03) + saturation * (math.exp(v / vt) - 1)

    def solve(target, low=0.0, high=0.6):
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if model(middle) < target else (low, middle)
        return (low + high) / 2

    def slope(v):
        return HALF / 0.03 / math.cosh(v / 0.03) ** 2 + saturation / vt * math.exp(v / vt)

    # find the least slope by ternary search, the slope being convex on the plateau
    low, high = 0.05, 0.45
    for _ in range(100):
        left, right = low + (high - low) / 3, high - (high - low) / 3
        low, high = (low, right) if slope(left) < slope(right) else (left, high)
    flat = (low + high) / 2

    lower, upper = solve(0.9 * HALF), solve(1.1 * HALF)
    print(f"model edges {lower:.5f} V and {upper:.5f} V, least slope at {flat:.5f} V")
    voltage = np.linspace(0, 0.6, 1201)
    result = run("--data", write(tmp_path, voltage, [model(v) for v in voltage]), "--iref", "2u")
    start, end = plateau_edges(result)
    assert abs(start - lower) <= 0.002 and abs(end - upper) <= 0.002
    assert abs(figures(result)["plateau_mv"] - 1000 * (upper - lower)) <= 2
    assert abs(flat_voltage(result) - flat) <= 0.002
    assert figures(result)["level_err_pct"] == pytest.approx(100 * (model(flat) - HALF) / HALF, abs=0.002)


def test_default_paths_from_environment(tmp_path):
    print("the data file and I0 come from SIGNOFF_DIR and SIGNOFF_IREF")
    voltage, current = stepped([(0.05, 0.4), (0.10, 2.0), (0.25, 3.0)])
    write(tmp_path, voltage, current)
    result = run(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_IREF": "4u"})
    assert figures(result)["plateau_mv"] == pytest.approx(145)


def test_twenty_points_are_enough(tmp_path):
    print("20 points are accepted")
    voltage, current = stepped([(0.0, 1.0)], step=0.5 / 19)
    assert len(voltage) == 20
    assert run("--data", write(tmp_path, voltage, current), "--iref", "2u").returncode == 0


GOOD = "".join(f"{0.01 * i:.2f} {HALF * (0.51 + 0.05 * i):.6e}\n" for i in range(30))
BROKEN = {
    "header": "v-sweep i_load\n" + GOOD,
    "garbled value": GOOD.replace("0.15 ", "0.15x "),
    "one column": GOOD + "0.30\n",
    "not a number": GOOD.replace("0.20 ", "nan "),
    "too few points": "".join(GOOD.splitlines(True)[:19]),
    "empty": "",
    "repeated voltage": GOOD.replace("0.11 ", "0.10 "),
    "falling voltage": GOOD.replace("0.11 ", "0.09 "),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_data_fails(tmp_path, case):
    print(f"data with {case} exits non-zero")
    path = tmp_path / "load_iv.txt"
    path.write_text(BROKEN[case])
    result = run("--data", path, "--iref", "2u")
    assert result.returncode != 0 and "plateau_mv" not in result.stdout


@pytest.mark.parametrize("args, env", [
    (["--data", "absent.txt", "--iref", "2u"], {}),
    (["--iref", "2u"], {}),
    (["--data", "{data}"], {}),
    (["--data", "{data}", "--iref", "2x"], {}),
    (["--data", "{data}", "--iref", ""], {}),
    (["--data", "{data}", "--iref", "0"], {}),
    (["--data", "{data}", "--iref", "-2u"], {}),
    (["--data", "{data}"], {"SIGNOFF_IREF": "two"}),
    ([], {"SIGNOFF_DIR": "{folder}", "SIGNOFF_IREF": "2u"}),
])
def test_missing_or_garbled_setting_fails(tmp_path, args, env):
    data = tmp_path / "good.txt"
    data.write_text(GOOD)
    print(f"arguments {args} with {env} exit non-zero")
    fill = {"data": data, "folder": tmp_path}
    result = run(*[arg.format(**fill) for arg in args], env={key: value.format(**fill) for key, value in env.items()})
    assert result.returncode != 0 and "plateau_mv" not in result.stdout


def test_good_data_of_the_failure_cases_passes(tmp_path):
    print("the unbroken data of the failure cases passes")
    path = tmp_path / "load_iv.txt"
    path.write_text(GOOD)
    assert figures(run("--data", path, "--iref", "2u"))["plateau_mv"] == pytest.approx(30)
