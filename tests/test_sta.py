# OpenSTA on a chain of the library's cells
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sta"
LIBRARIES = {"tt": ROOT / "views" / "lib" / "nibblemux_tt_1p20V_25C.lib", "ss": ROOT / "views" / "lib" / "nibblemux_ss_1p08V_125C.lib"}
RAILS = ("VBP", "VBN", "VLOW")
CELLS = 4
PATHS = [("A_N", "OUT"), ("A_N", "OUT_N"), ("A", "OUT"), ("B_N", "OUT"), ("S_N", "OUT_N")]
TIME_LIMIT = 120


def script(liberty):
    lines = [
        f"read_liberty {liberty}",
        f"read_verilog {CASES / 'chain.v'}",
        "link_design chain",
        f"read_sdc {CASES / 'chain.sdc'}",
        *(f'puts "RAIL {rail} [llength [get_pins -quiet */{rail}]]"' for rail in RAILS),
    ]
    for start, end in PATHS:
        lines += [f'puts "PATH {start} {end}"', f"report_checks -from [get_ports {start}] -to [get_ports {end}]"]
    lines += ['puts "SETUP"', "check_setup -verbose", 'puts "DONE"']
    return "\n".join(lines) + "\n"


def run_sta(liberty, folder):
    """OpenSTA's output on the chain, and every problem found in it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.tcl").write_text(script(liberty))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "chain.tcl"], cwd=folder, capture_output=True,
                                text=True, timeout=TIME_LIMIT)
    except FileNotFoundError:
        return "", ["sta is not on the PATH"]
    except subprocess.TimeoutExpired:
        return "", [f"sta ran past {TIME_LIMIT} s"]
    output = result.stdout + result.stderr
    (folder / "sta.log").write_text(output)
    problems = []
    if result.returncode != 0:
        problems.append(f"sta exited with {result.returncode}")
    problems += [line.strip() for line in output.splitlines() if re.search(r"warning|error|STA-\d+", line, re.I)]

    # OpenSTA 3.1 prints STA-0201 as Warning 201.
    for line in output.splitlines():
        match = re.search(r"(?:STA-0*201|Warning 201)\b.*instance (\S+) port (VBP|VBN|VLOW) not found", line)
        if match:
            problems.append(f"bias pin {match.group(1)}/{match.group(2)} not found")
    if "DONE" not in output:
        problems.append("the script did not run to its end")
    for rail in RAILS:
        match = re.search(rf"^RAIL {rail} (\d+)$", output, re.M)
        if not match or int(match.group(1)) != CELLS:
            problems.append(f"{rail} reaches {match.group(1) if match else 'no'} pins, not {CELLS}")

    # A path that is missing or unconstrained prints no slack.
    sections = re.split(r"^PATH ", output, flags=re.M)[1:]
    reports = {tuple(section.split("\n", 1)[0].split()): section for section in sections}
    for start, end in PATHS:
        report = reports.get((start, end), "")
        if not re.search(r"slack \((MET|VIOLATED)\)", report):
            problems.append(f"no constrained path from {start} to {end}")
    setup = output.split("SETUP", 1)[-1].split("DONE", 1)[0]
    if setup.strip():
        problems.append(f"check_setup reports: {setup.strip().splitlines()[0]}")
    return output, problems


@pytest.mark.parametrize("corner", sorted(LIBRARIES))
def test_chain_is_timed(tmp_path, corner):
    output, problems = run_sta(LIBRARIES[corner], tmp_path)
    slacks = re.findall(r"^\s*(-?[\d.]+)\s+slack", output, re.M)
    print(f"{corner}: slacks {slacks} ns on {len(PATHS)} paths, problems {problems}")
    assert problems == []


def without_rails(text):
    return re.sub(r"\n\s*pin \((?:VBP|VBN|VLOW)\) \{[^{}]*\}", "", text)


def without_arcs_from(text, pin):
    """The Liberty text with every timing group related to one pin cut out."""
    kept, at = [], 0
    for match in re.finditer(r"\n\s*timing \(\) \{", text):
        if match.start() < at:
            continue
        depth, end = 1, match.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
        if re.search(rf'related_pin : "{pin}";', text[match.end():end].split("{", 1)[0]):
            kept.append(text[at:match.start()])
            at = end
    return "".join(kept) + text[at:]


@pytest.mark.parametrize("case, change, expected", [
    ("bias pins removed", without_rails, "bias pin first/VBP not found"),
    ("A_N arcs removed", lambda text: without_arcs_from(text, "A_N"), "no constrained path from A_N to OUT"),
])
def test_damaged_library_fails(tmp_path, case, change, expected):
    text = LIBRARIES["tt"].read_text()
    damaged = change(text)
    assert damaged != text
    (tmp_path / "damaged.lib").write_text(damaged)
    output, problems = run_sta(tmp_path / "damaged.lib", tmp_path / "run")
    print(f"{case}: {len(problems)} problems, first {problems[:2]}")
    assert any(expected in problem for problem in problems)


def test_missing_library_fails(tmp_path):
    output, problems = run_sta(tmp_path / "absent.lib", tmp_path / "run")
    print(f"a missing Liberty file: {problems[:2]}")
    assert problems
