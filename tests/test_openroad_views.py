# OpenROAD reads the library's views
import os
import re
import subprocess
from pathlib import Path

import pytest

from test_sta import CASES, LIBRARIES, without_rails

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "views" / "lef"
TIME_LIMIT = 120


def script(liberty):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    cells = sorted(path for path in LEF.glob("*.lef") if path.stem != "nibble_site")
    return "\n".join([
        f"read_lef {kit}",
        f"read_lef {LEF / 'nibble_site.lef'}",
        *(f"read_lef {path}" for path in cells),
        f"read_liberty {liberty}",
        f"read_verilog {CASES / 'chain.v'}",
        "link_design chain",
        'puts "LINKED [llength [get_cells *]]"',
    ]) + "\n"


def run_openroad(liberty, folder):
    """Every warning or error that OpenROAD prints while it reads the views and links the chain."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "views.tcl").write_text(script(liberty))
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "views.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        return ["openroad is not on the PATH"]
    except subprocess.TimeoutExpired:
        return [f"openroad ran past {TIME_LIMIT} s"]
    output = result.stdout + result.stderr
    (folder / "openroad.log").write_text(output)
    problems = [line.strip() for line in output.splitlines() if re.search(r"\b(WARNING|ERROR)\b", line)]
    if result.returncode != 0:
        problems.append(f"openroad exited with {result.returncode}")
    if not re.search(r"^LINKED [1-9]\d*$", output, re.M):
        problems.append("the chain was not linked")
    return problems


@pytest.mark.parametrize("corner", sorted(LIBRARIES))
def test_views_read_without_warning(tmp_path, corner):
    problems = run_openroad(LIBRARIES[corner], tmp_path)
    print(f"{corner}: OpenROAD problems {problems}")
    assert problems == []


def test_library_without_bias_pins_warns(tmp_path):
    print("a Liberty copy without the bias rails makes OpenROAD warn that LEF and Liberty pins differ")
    damaged = without_rails(LIBRARIES["tt"].read_text())
    (tmp_path / "damaged.lib").write_text(damaged)
    problems = run_openroad(tmp_path / "damaged.lib", tmp_path / "run")
    print(f"{len(problems)} problems, first {problems[:2]}")
    assert any(re.search(r"ORD-200[12]", problem) for problem in problems)


def test_missing_library_fails(tmp_path):
    problems = run_openroad(tmp_path / "absent.lib", tmp_path / "run")
    print(f"a missing Liberty file: {problems[:2]}")
    assert problems
