# Bias mirror sizing check tests
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mirror"
ENV = {**os.environ, "PYTHONPATH": str(ROOT)}
COMPARISONS = 20


def check(folder, gates=("--gates", "dcl_buf")):
    result = subprocess.run([sys.executable, "-m", "nibblemux.mirror_check", "--cdl", str(folder), *gates],
                            cwd=ROOT, env=ENV, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def assemble(tmp_path, case):
    """The good pair with the files of one case written over it."""
    for source in (CASES / "good", CASES / case):
        for path in source.glob("*.cdl"):
            shutil.copy(path, tmp_path / path.name)
    return tmp_path


def failed(result):
    lines = [line for line in result.stdout.splitlines() if " against " in line]
    assert len(lines) == COMPARISONS
    return {line.split(":")[0] for line in lines if not line.endswith(": pass")}


@pytest.mark.parametrize("case", ["good", "notation", "four_units"])
def test_matching_sizes_pass(tmp_path, case):
    print(f"case {case}: every size matches")
    result = check(assemble(tmp_path, case))
    assert result.returncode == 0
    assert failed(result) == set()
    assert result.stdout.splitlines()[-1] == "mirror_check: pass"


SIZE_CASES = {
    "tail_w_above": {"dcl_bias Mref w against dcl_buf Mtail"},
    "tail_w_below": {"dcl_bias Mref w against dcl_buf Mtail"},
    "tail_m": {"dcl_bias Mref m against dcl_buf Mtail"},
    "half_l": {"dcl_bias Mhalf l against dcl_bias Mref"},
    "half_full_w": {"dcl_bias Mhalf w against half of dcl_bias Mref"},
    "half_w_step": {"dcl_bias Mhalf w against half of dcl_bias Mref"},
    "replica_w": {"dcl_bias Mreplica w against dcl_buf Mload_p", "dcl_bias Mreplica w against dcl_buf Mload_n"},
    "load_n_w": {"dcl_bias Mreplica w against dcl_buf Mload_n"},
    "replica_model": {"dcl_bias Mreplica model against dcl_buf Mload_p",
                      "dcl_bias Mreplica model against dcl_buf Mload_n"},
    "replica_ng": {"dcl_bias Mreplica ng against dcl_buf Mload_p", "dcl_bias Mreplica ng against dcl_buf Mload_n"},
    "missing_device": {f"dcl_bias Mhalf {parameter} against {'half of ' * (parameter == 'w')}dcl_bias Mref"
                       for parameter in ("model", "w", "l", "ng")} | {"dcl_bias Mhalf m against dcl_bias Mreplica"},
    "half_m": {"dcl_bias Mhalf m against dcl_bias Mreplica"},
    "load_m": {"dcl_bias Mref m against dcl_buf Mload_p"},
    "missing_parameter": {"dcl_bias Mref ng against dcl_buf Mtail", "dcl_bias Mhalf ng against dcl_bias Mref"},
    "garbled_value": {"dcl_bias Mhalf w against half of dcl_bias Mref"},
}


@pytest.mark.parametrize("case", SIZE_CASES)
def test_size_difference_fails(tmp_path, case):
    print(f"case {case}: fails on {sorted(SIZE_CASES[case])} alone")
    result = check(assemble(tmp_path, case))
    assert result.returncode == 1
    assert failed(result) == SIZE_CASES[case]
    assert re.fullmatch(r"mirror_check: \d+ failures?", result.stdout.splitlines()[-1])


def test_failure_shows_both_values(tmp_path):
    print("a tail one step wider is reported with both widths")
    result = check(assemble(tmp_path, "tail_w_above"))
    assert "dcl_bias Mref w against dcl_buf Mtail: FAIL, 1e-06 and 1.005e-06" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("garbled_line", "cannot parse 'Mspare VBN VBP'"),
    ("garbled_parameter", "garbled or repeated parameter"),
    ("stray_text", "cannot parse 'bias mirror"),
    ("unterminated", "has no .ends"),
    ("duplicate", "Mref appears twice"),
])
def test_unreadable_netlist_fails(tmp_path, case, message):
    print(f"case {case}: the netlist is refused with '{message}'")
    result = check(assemble(tmp_path, case))
    assert result.returncode == 1
    assert message in result.stdout
    assert " against " not in result.stdout


@pytest.mark.parametrize("name", ["dcl_buf.cdl", "dcl_bias.cdl"])
def test_missing_file_fails(tmp_path, name):
    print(f"without {name} the check fails")
    (assemble(tmp_path, "good") / name).unlink()
    result = check(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stdout


def test_other_subcircuit_fails(tmp_path):
    print("a dcl_bias.cdl holding another subcircuit fails")
    folder = assemble(tmp_path, "good")
    path = folder / "dcl_bias.cdl"
    path.write_text(path.read_text().replace("dcl_bias ", "dcl_bias_old "))
    result = check(folder)
    assert result.returncode == 1
    assert "no subcircuit dcl_bias" in result.stdout


def test_every_gate_of_the_table(tmp_path):
    print("without --gates every gate of the cell table is compared, and a missing gate netlist fails")
    folder = assemble(tmp_path, "good")
    result = check(folder, gates=())
    assert result.returncode == 1
    assert "cannot read" in result.stdout and "dcl_mux2.cdl" in result.stdout


def test_two_gates_each_compared(tmp_path):
    print("a second gate with a wider tail fails on its own rows only")
    folder = assemble(tmp_path, "good")
    wide = (CASES / "tail_w_above" / "dcl_buf.cdl").read_text().replace("dcl_buf", "dcl_other")
    (folder / "dcl_other.cdl").write_text(wide)
    result = check(folder, gates=("--gates", "dcl_buf", "dcl_other"))
    assert result.returncode == 1
    assert {line.split(":")[0] for line in result.stdout.splitlines() if "FAIL" in line} == \
        {"dcl_bias Mref w against dcl_other Mtail"}


def test_gate_without_loads_is_compared_on_its_tail(tmp_path):
    print("a gate outside --loaded is compared on its tail only, and fails once it is said to have loads")
    folder = assemble(tmp_path, "good")
    shutil.copy(CASES / "tail_only" / "probe_conv.cdl", folder / "probe_conv.cdl")
    result = check(folder, gates=("--gates", "dcl_buf", "probe_conv", "--loaded", "dcl_buf"))
    assert result.returncode == 0
    assert "dcl_bias Mref w against probe_conv Mtail: pass" in result.stdout
    assert "probe_conv Mload" not in result.stdout
    result = check(folder, gates=("--gates", "dcl_buf", "probe_conv", "--loaded", "dcl_buf", "probe_conv"))
    assert result.returncode == 1 and "probe_conv has no device Mload_p" in result.stdout


def test_loaded_gate_outside_the_gates_fails(tmp_path):
    folder = assemble(tmp_path, "good")
    result = check(folder, gates=("--gates", "dcl_buf", "--loaded", "dcl_mux2"))
    assert result.returncode == 1 and "not among the gates" in result.stdout
