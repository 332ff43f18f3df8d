# Slice checker tests
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import slice_cases as cases
from nibblemux import cells

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "slice.toml"
CELLS = cells.load().names()
ENV = {**os.environ, "PYTHONPATH": str(ROOT)}
FAILURE = re.compile(r"^(\w+): (.+?): ")


def check(*args):
    result = subprocess.run([sys.executable, "-m", "nibblemux.check_slices", *map(str, args)],
                            cwd=ROOT, env=ENV, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def failed_rules(result, name):
    lines = result.stdout.splitlines()
    summary = [line for line in lines if line == f"{name}: pass" or re.fullmatch(rf"{name}: \d+ failures?", line)]
    assert len(summary) == 1, f"no summary line for {name}"
    return {FAILURE.match(line).group(2) for line in lines if line.startswith(f"{name}: ") and line not in summary}


def write(slice_, folder):
    return slice_.write(folder / f"{slice_.name}.gds")


def without_section(text, header):
    kept, skipping = [], False
    for line in text.splitlines():
        if line.startswith("["):
            skipping = line.strip() == f"[{header}]"
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


# Good slices

def test_good_slice_passes(tmp_path):
    result = check(write(cases.good("good"), tmp_path))
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["good: pass"]


@pytest.mark.parametrize("cell", CELLS)
def test_built_slices_pass(cell, tmp_path):
    print(f"drawing {cell} into {tmp_path}")
    subprocess.run([sys.executable, str(ROOT / "cells" / cell / "layout.py")], cwd=ROOT,
                   env={**ENV, "NIBBLEMUX_GDS": str(tmp_path)}, check=True)
    assert [path.name for path in tmp_path.iterdir()] == [f"{cell}.gds"]
    result = check(tmp_path / f"{cell}.gds")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [f"{cell}: pass"]


def test_table_names_every_cell_folder():
    folders = sorted(path.parent.name for path in (ROOT / "cells").glob("*/layout.py"))
    print(f"cell folders with a layout script: {folders}")
    assert folders == sorted(CELLS)


# Broken slices

@pytest.mark.parametrize("case", cases.MUTATIONS)
def test_mutation_fails_on_its_rule(case, tmp_path):
    rule = cases.MUTATIONS[case][1]
    result = check(write(cases.mutated(case, case), tmp_path))
    assert result.returncode == 1
    found = failed_rules(result, case)
    if case == "wide_boundary":
        assert "boundary" in found
    else:
        assert found == {rule}


def test_boundary_one_nanometre_off_grid(tmp_path):
    result = check(write(cases.mutated("wide_boundary", "wide_boundary"), tmp_path))
    assert "wide_boundary: boundary: width 1.441 is not a whole number of 0.480 sites" in result.stdout


def test_strap_off_fails(tmp_path):
    result = check(write(cases.strap_off("strap_off"), tmp_path))
    assert result.returncode == 1
    assert failed_rules(result, "strap_off") == {"VBN strap"}
    assert "strap_off: VBN strap: centred at x=0.965, rule 0.960" in result.stdout


# Unequal shapes on one layer, in both orders

@pytest.mark.parametrize("extra_first", [True, False], ids=["extra_first", "extra_last"])
@pytest.mark.parametrize("case", cases.PAIRS)
def test_pick_is_independent_of_order(case, extra_first, tmp_path):
    rule = cases.PAIRS[case][3]
    result = check(write(cases.pair(case, case, extra_first), tmp_path))
    assert result.returncode == (1 if rule else 0)
    assert failed_rules(result, case) == ({rule} if rule else set())


# Inputs that cannot be checked

def test_no_gds_given():
    result = check()
    assert result.returncode == 1
    assert "no GDS given" in result.stderr


def test_missing_gds(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert failed_rules(result, "absent") == {"file"}


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    result = check(path)
    assert result.returncode == 1
    assert failed_rules(result, "garbled") == {"file"}


def test_gds_without_expected_top_cell(tmp_path):
    path = cases.good("other").write(tmp_path / "renamed.gds")
    result = check(path)
    assert result.returncode == 1
    assert "renamed: file: top cells ['other'], expected only renamed" in result.stdout


def test_missing_rule_table(tmp_path):
    result = check("--rules", tmp_path / "absent.toml", write(cases.good("good"), tmp_path))
    assert result.returncode == 1
    assert "not found" in result.stderr
    assert "good: pass" not in result.stdout


@pytest.mark.parametrize("text", ["[site\nwidth = 0.48\n", "\udcff"], ids=["invalid_toml", "not_utf8"])
def test_garbled_rule_table(text, tmp_path):
    rules = tmp_path / "slice.toml"
    rules.write_bytes(text.encode("utf-8", "surrogateescape"))
    result = check("--rules", rules, write(cases.good("good"), tmp_path))
    assert result.returncode == 1
    assert "rule table" in result.stderr
    assert "good: pass" not in result.stdout


@pytest.mark.parametrize("header", ["taps", "boundary", "wells", "straps", "metal3.shields", "bias.VBN"])
def test_rule_table_missing_section(header, tmp_path):
    rules = tmp_path / "slice.toml"
    text = RULES.read_text()
    assert f"[{header}]" in text
    rules.write_text(without_section(text, header))
    result = check("--rules", rules, write(cases.good("good"), tmp_path))
    assert result.returncode == 1
    assert result.stderr.startswith("check_slices: ")
    assert "good: pass" not in result.stdout
