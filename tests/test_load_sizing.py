# Load sizing study
import importlib.util
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from nibblemux import spice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("load_sizing", ROOT / "studies" / "load_sizing" / "load_sizing.py")
load_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(load_sizing)
StudyError = load_sizing.StudyError

PRESENT = load_sizing.Design((1, 0.6), (0.15, 3), 4)
INSIDE = {"swing_least": 0.40, "swing_nominal": 0.50, "swing_ends": 0.65, "tail_error": 3.0, "plateau": 120.0,
          "level_error": 8.0, "mismatch": 0.34}
PAST = {"swing_least": 0.2999, "swing_nominal": 0.6001, "swing_ends": 0.7001, "tail_error": 10.01, "plateau": 99.9,
        "level_error": 10.01, "mismatch": 0.2999}
CDL = """* test netlist
.subckt dcl_buf A A_N OUT OUT_N VBP VBN VLOW VDD VSS
Mload_p OUT VBN VLOW VSS sg13_lv_nmos w=1u l=0.6u ng=1 m=1
Mdiode_p OUT OUT VSS VSS sg13_lv_nmos w=0.15u l=3u ng=1 m=1
.ends
"""


# limits

@pytest.mark.parametrize("name", sorted(PAST))
def test_just_past_each_limit(name):
    figures = dict(INSIDE, **{name: PAST[name]})
    missed = load_sizing.misses(figures)
    print(f"{name} = {PAST[name]}: misses {missed}")
    assert len(missed) == 1


def test_at_the_limits_nothing_is_missed():
    assert load_sizing.misses(INSIDE) == []
    assert load_sizing.misses(dict(load_sizing.LIMITS)) == []


def test_every_limit_is_judged():
    assert set(PAST) == set(load_sizing.LIMITS)


# figures

@pytest.mark.parametrize("high, low, expected", [((0.50, 0.05), (0.02, 0.45), 0.40), ((0.50, 0.02), (0.05, 0.40), 0.38)])
def test_swing_takes_the_lesser_output(high, low, expected):
    assert load_sizing.swing(high, low) == pytest.approx(expected)


@pytest.mark.parametrize("currents", [[1.9e-6, 2.05e-6], [2.05e-6, 1.9e-6]])
def test_tail_error_takes_the_greater(currents):
    assert load_sizing.tail_error(currents, 2e-6) == pytest.approx(5.0)


def test_tail_error_without_current_fails():
    with pytest.raises(StudyError):
        load_sizing.tail_error([], 2e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_picks_least_and_greatest(order):
    values = dict(list({("tt", 1e-6, 0.0): 0.41, ("ss", 3e-6, 0.0): 0.65, ("tt", 2e-6, 0.0): 0.50}.items())[::order])
    assert load_sizing.extreme(values, min) == (("tt", 1e-6, 0.0), 0.41)
    assert load_sizing.extreme(values, max) == (("ss", 3e-6, 0.0), 0.65)
    with pytest.raises(StudyError):
        load_sizing.extreme({}, min)


def dc_output(skip=None):
    lines = []
    for current in load_sizing.CURRENTS:
        for rail in load_sizing.LOW_RAILS:
            for state in (1, 0):
                if (current, rail, state) != skip:
                    out, out_n = (rail + 0.45, rail) if state else (rail, rail + 0.45)
                    lines.append(f"POINT {current:g} {rail:g} {state} {out} {out_n} {-current * 1.02}")
    return "\n".join(lines)


def test_dc_figures_of_a_whole_run():
    figures = load_sizing.dc_figures(dc_output())
    assert len(figures) == 6
    assert all(value["swing"] == pytest.approx(0.45) and value["tail_error"] == pytest.approx(2.0)
               for value in figures.values())


def test_dc_run_with_a_missing_point_fails():
    with pytest.raises(StudyError):
        load_sizing.dc_figures(dc_output(skip=(2e-6, 0.2, 0)))


@pytest.mark.parametrize("line", ["POINT 1e-06 0 1 0.45 nan -1e-6", "POINT 1e-06 0 1 0.45", "POINT 1e-06 0 1 high 0 -1e-6"])
def test_garbled_record_fails(line):
    with pytest.raises(StudyError):
        load_sizing.records(line, "POINT", 6)


def test_missing_sample_fails():
    output = "SAMPLE 1000 1 0.4 0.0\nSAMPLE 1000 0 0.0 0.4\n"
    assert load_sizing.mismatch_swings(output, [1000]) == pytest.approx([0.4])
    with pytest.raises(StudyError):
        load_sizing.mismatch_swings(output, [1000, 1001])
    with pytest.raises(StudyError):
        load_sizing.mismatch_swings(output + "SAMPLE 1001 1 0.4 0.0\n", [1000, 1001])


def test_statistics_against_numpy():
    samples = np.random.default_rng(7).normal(0.40, 0.02, 200)
    mean, sigma, floor = load_sizing.statistics(samples)
    by_numpy = np.mean(samples) - 3 * np.std(samples, ddof=1)
    print(f"mean less three sigma {floor:.5f} V in the study, {by_numpy:.5f} V by numpy")
    assert floor == pytest.approx(by_numpy, rel=1e-12)
    assert sigma == pytest.approx(0.02, rel=0.15)


@pytest.mark.parametrize("samples", [[0.4], [0.4, float("nan"), 0.41]])
def test_statistics_of_too_few_or_broken_samples_fail(samples):
    with pytest.raises(StudyError):
        load_sizing.statistics(samples)


def test_curve_figures_of_a_known_plateau():
    voltage = np.linspace(0, 0.8, 401)
    current = np.where(voltage < 0.1, voltage * 1e-5, 1e-6) + np.clip(voltage - 0.3, 0, None) * 2e-5
    figures = load_sizing.curve_figures(voltage, current, 2e-6)
    print(f"plateau {figures['plateau']:.1f} mV, level error {figures['level_error']:.2f}%")
    # inside the band from 90 mV, where the slope reaches 0.9 uA, to 305 mV, where the diode adds 0.1 uA
    assert figures["plateau"] == pytest.approx(215, abs=2)
    assert figures["level_error"] == pytest.approx(0, abs=0.01)


# netlists

def test_sizes_and_mismatch_reach_the_netlist(tmp_path):
    (tmp_path / "dcl_buf.cdl").write_text(CDL)
    text = load_sizing.subcircuit(tmp_path / "dcl_buf.cdl", "dcl_buf", {"Mload_p": {"w": "2u", "l": "1.2u"}},
                                  quiet=["Mdiode_p"])
    print(text)
    assert "xMload_p OUT VBN VLOW VSS sg13_lv_nmos w=2u l=1.2u ng=1 m=1" in text
    assert "xMdiode_p OUT OUT VSS VSS sg13_lv_nmos w=0.15u l=3u ng=1 m=1 mm_ok=0" in text


@pytest.mark.parametrize("changes, text", [({"Mload_x": {"w": "2u"}}, CDL), ({}, CDL.replace("w=1u", "w 1u")),
                                           ({}, CDL.replace(".ends\n", "")), ({}, "")])
def test_unknown_device_or_garbled_netlist_fails(tmp_path, changes, text):
    (tmp_path / "dcl_buf.cdl").write_text(text)
    with pytest.raises(StudyError):
        load_sizing.subcircuit(tmp_path / "dcl_buf.cdl", "dcl_buf", changes)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError):
        load_sizing.subcircuit(tmp_path / "dcl_buf.cdl", "dcl_buf", {})


def test_table_needs_its_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Load sizing\n\nNo markers here.\n")
    with pytest.raises(StudyError):
        load_sizing.write_table(readme, "table")
    readme.write_text(f"# Load sizing\n\n{load_sizing.BEGIN}\nold\n{load_sizing.END}\n\nAfter.\n")
    load_sizing.write_table(readme, f"{load_sizing.BEGIN}\nnew\n{load_sizing.END}")
    assert readme.read_text() == f"# Load sizing\n\n{load_sizing.BEGIN}\nnew\n{load_sizing.END}\n\nAfter.\n"


# against second simulations

def test_present_design_against_the_signoff_bench(tmp_path):
    figures = load_sizing.dc_figures(load_sizing.simulate(load_sizing.dc_deck(PRESENT, "tt"), tmp_path / "study"))
    command = ["signoff", "sim", "signoff/nibblemux.toml", "dcl_buf_dc", "--corner", "tt", "--schematic",
               "--samples", "0", "-j", "2", "--at", "iref=1u,3u", "--at", "vlow=0,0.2", "--out", str(tmp_path / "bench")]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=spice.environment())
    assert "dcl_buf_dc tt" in result.stdout, result.stdout + result.stderr
    for current in (1e-6, 3e-6):
        for rail in (0.0, 0.2):
            line = next(line for line in result.stdout.splitlines()
                        if line.startswith(f"dcl_buf_dc tt iref={current * 1e6:g}u vlow={rail:g}"))
            bench = dict(field.split("=") for field in line.split(": ", 1)[1].split(", "))
            study = figures[(current, rail)]
            print(f"{current * 1e6:g} uA, VLOW {rail:g} V: swing {study['swing']:.4f} V in the study, "
                  f"{bench['swing_v']} V on the bench")
            assert study["swing"] == pytest.approx(float(bench["swing_v"]), abs=1e-3)
            assert study["tail_error"] == pytest.approx(float(bench["itail_err_pct"]), abs=0.05)


def test_sigma_against_the_sum_of_device_groups(tmp_path):
    samples = 100
    with ThreadPoolExecutor(2) as pool:
        total = load_sizing.statistics(load_sizing.sample_swings(PRESENT, samples, tmp_path, pool))[1]
        groups = {}
        for group in load_sizing.GROUPS:
            others = [other for other in load_sizing.GROUPS if other != group]
            swings = load_sizing.sample_swings(PRESENT, samples, tmp_path, pool, others, group)
            groups[group] = load_sizing.statistics(swings)[1]
    combined = math.sqrt(sum(sigma ** 2 for sigma in groups.values()))
    print(", ".join(f"{group} {1000 * sigma:.1f} mV" for group, sigma in groups.items()))
    print(f"sigma {1000 * total:.1f} mV with every device, {1000 * combined:.1f} mV as the root sum of squares")
    assert total == pytest.approx(combined, rel=0.2)
