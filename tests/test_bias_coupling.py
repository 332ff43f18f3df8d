# Bias coupling study against charge sharing
import importlib.util
import re
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
EDGE = 1.2
spec = importlib.util.spec_from_file_location("rating", ROOT / "studies" / "bias_coupling" / "rating.py")
rating = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rating)

FIXTURE = '''
[[cell]]
name = "dcl_buf"
fixture = """
xbias iref_fixture pd_fixture VBP VBN VLOW vdd_fixture VSS dcl_bias
cvbp VBP vdd_fixture {vbp}
cvbn VBN VSS {vbn}
"""
'''
LEF = "MACRO {cell}\n  CLASS CORE ;\n  SIZE {width} BY 7.56 ;\nEND {cell}\n"

# run.sh always works in build/studies/bias_coupling, so the tests that run it or read its files share one worker
STUDY_FOLDER = pytest.mark.xdist_group("bias_coupling")


@lru_cache(maxsize=1)
def run_study():
    print("running studies/bias_coupling/run.sh")
    result = subprocess.run(["bash", "studies/bias_coupling/run.sh"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def parse(text):
    figures, rows, coupling = {}, {}, None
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
        else:
            figures[name] = float(value)
    return figures, rows


@STUDY_FOLDER
def test_vbn_rise_matches_charge_sharing():
    figures, rows = parse(run_study())
    _, rated_vbn = rating.rated_load()
    assert figures["rated_vbn_pf"] == pytest.approx(rated_vbn * 1e12)
    assert set(rows) == {"0", f"{figures['blocked_ff']:g}f", f"{figures['adjacent_ff']:g}f"}
    for label, row in rows.items():
        coupling = float(label.rstrip("f") or 0) * 1e-15
        expected_mv = 1000 * EDGE * coupling / (coupling + rated_vbn)
        print(f"coupling {label}: simulated {row['rise_mv']:.1f} mV, charge sharing {expected_mv:.1f} mV")
        assert abs(row["rise_mv"] - expected_mv) <= 0.1 * expected_mv + 0.5


@STUDY_FOLDER
def test_row_is_32_of_the_widest_gate():
    figures, _ = parse(run_study())
    _, width, _, _ = rating.widest_gate(["dcl_buf", "dcl_mux2"])
    print(f"row {figures['row_um']} um of slices {figures['slice_um']} um, widest LEF {width} um")
    assert figures["slice_um"] == width
    assert figures["row_um"] == pytest.approx(32 * width)


@STUDY_FOLDER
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


def test_rated_load_follows_the_configuration(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(FIXTURE.format(vbp="0.61p", vbn="530f"))
    vbp, vbn = rating.rated_load(config)
    print(f"read {vbp * 1e15:g} fF on VBP and {vbn * 1e15:g} fF on VBN")
    assert vbp == pytest.approx(0.61e-12) and vbn == pytest.approx(0.53e-12)


@pytest.mark.parametrize("vbp, vbn", [("0.5p", "lots"), ("0.5p", "0"), ("0.5p VSS", "0.4p")])
def test_garbled_rated_load_fails(tmp_path, vbp, vbn):
    config = tmp_path / "config.toml"
    config.write_text(FIXTURE.format(vbp=vbp, vbn=vbn))
    with pytest.raises(rating.RatingError):
        rating.rated_load(config)


def test_missing_rated_load_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(FIXTURE.format(vbp="0.5p", vbn="0.4p").replace("cvbn VBN VSS 0.4p\n", ""))
    with pytest.raises(rating.RatingError, match="cvbn"):
        rating.rated_load(config)
    with pytest.raises(rating.RatingError):
        rating.rated_load(tmp_path / "absent.toml")


@pytest.mark.parametrize("first, second", [(9.6, 12.48), (12.48, 9.6)])
def test_widest_gate_wins(tmp_path, first, second):
    (tmp_path / "dcl_buf.lef").write_text(LEF.format(cell="dcl_buf", width=first))
    (tmp_path / "dcl_mux2.lef").write_text(LEF.format(cell="dcl_mux2", width=second))
    widest, width, _, missing = rating.widest_gate(["dcl_buf", "dcl_mux2"], [tmp_path])
    assert width == max(first, second) and not missing
    assert widest == ("dcl_buf" if first > second else "dcl_mux2")


def test_gate_without_lef_is_named(tmp_path):
    (tmp_path / "dcl_buf.lef").write_text(LEF.format(cell="dcl_buf", width=9.6))
    _, width, _, missing = rating.widest_gate(["dcl_buf", "dcl_mux2"], [tmp_path])
    assert width == 9.6 and missing == ["dcl_mux2"]
    with pytest.raises(rating.RatingError):
        rating.widest_gate(["dcl_mux2"], [tmp_path])


@pytest.mark.parametrize("text", ["MACRO dcl_buf\n  SIZE wide BY 7.56 ;\nEND dcl_buf\n",
                                  "MACRO dcl_buf\n  CLASS CORE ;\nEND dcl_buf\n",
                                  "MACRO dcl_other\n  SIZE 9.6 BY 7.56 ;\nEND dcl_other\n"])
def test_garbled_lef_fails(tmp_path, text):
    (tmp_path / "dcl_buf.lef").write_text(text)
    with pytest.raises(rating.RatingError):
        rating.widest_gate(["dcl_buf"], [tmp_path])
