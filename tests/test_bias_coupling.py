# Bias coupling study against charge sharing
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RATED_VBN = 0.3e-12
EDGE = 1.2


def run_study():
    print("running studies/bias_coupling/run.sh")
    result = subprocess.run(["bash", "studies/bias_coupling/run.sh"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def parse(text):
    rows, coupling = {}, None
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "coupling":
            coupling = value
            rows[coupling] = {}
        elif coupling is not None:
            rows[coupling][name] = float(value)
    return rows


def test_vbn_rise_matches_charge_sharing():
    rows = parse(run_study())
    assert set(rows) == {"0", "15.7f", "25f", "52.3f"}
    for label, row in rows.items():
        coupling = float(label.rstrip("f") or 0) * 1e-15
        expected_mv = 1000 * EDGE * coupling / (coupling + RATED_VBN)
        print(f"coupling {label}: simulated {row['rise_mv']:.1f} mV, charge sharing {expected_mv:.1f} mV")
        assert abs(row["rise_mv"] - expected_mv) <= 0.1 * expected_mv + 0.5


def test_shield_leaves_no_direct_coupling():
    extracted = ROOT / "build" / "studies" / "bias_coupling" / "shielded.spice"
    if not extracted.is_file():
        run_study()
    pairs = re.findall(r"^C\d+ (\S+) (\S+) ", extracted.read_text(), re.M)
    assert pairs, "no capacitors in the shielded extraction"
    assert not any({"VBN", "AGGRESSOR"} == {a, b} for a, b in pairs)


def test_parse_refuses_garbled_output():
    with pytest.raises(ValueError):
        parse("coupling = 25f\nrise_mv = not-a-number\n")
