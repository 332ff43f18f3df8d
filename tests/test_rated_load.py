# Rated bias load tests
import re
import tomllib
from pathlib import Path

import pytest

from nibblemux import rated_load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rated_load"
EXTRACTED = ROOT / "build" / "extracted"


def lef(folder, name, size):
    path = folder / f"{name}.lef"
    path.write_text(f"MACRO {name}\n  SIZE {size} BY 7.56 ;\nEND {name}\n")
    return path


@pytest.mark.parametrize("widths, expected", [((9.6, 11.52), "gate_b"), ((11.52, 9.6), "gate_a"), ((9.6, 9.6), "gate_a")])
def test_widest_slice_is_chosen(tmp_path, widths, expected):
    print(f"widths {widths}: {expected} is the widest")
    for name, size in zip(("gate_a", "gate_b"), widths):
        lef(tmp_path, name, size)
    assert rated_load.widest(["gate_a", "gate_b"], tmp_path)[0] == expected


@pytest.mark.parametrize("text", [None, "MACRO gate_a\nEND gate_a\n", "MACRO gate_a\n  SIZE wide BY 7.56 ;\n"])
def test_missing_or_garbled_size_fails(tmp_path, text):
    print("a missing LEF, one without SIZE and a garbled SIZE are refused")
    if text is not None:
        (tmp_path / "gate_a.lef").write_text(text)
    with pytest.raises(rated_load.LoadError):
        rated_load.widest(["gate_a"], tmp_path)


def test_no_gate_fails(tmp_path):
    with pytest.raises(rated_load.LoadError):
        rated_load.widest([], tmp_path)


def test_shields_are_tied():
    print("the four floating Metal3 nets become ties to ground")
    text = (CASES / "slice.spice").read_text()
    tied = rated_load.tie_shields(text, 4)
    assert "1e15" not in tied
    assert len(re.findall(r"^V\S+_tie \S+_m3 0 0$", tied, re.M)) == 4


@pytest.mark.parametrize("change, shields", [(lambda text: text, 3), (lambda text: text, 5),
                                             (lambda text: text.replace("net_0_2_m3 0 1e15", "net_0_2_m2 0 1e15"), 4)])
def test_unexpected_floating_nets_fail(change, shields):
    print("a count other than the shields', or a floating net off Metal3, is refused")
    with pytest.raises(rated_load.LoadError):
        rated_load.tie_shields(change((CASES / "slice.spice").read_text()), shields)


@pytest.mark.parametrize("text", ["* no subcircuit\n", ".subckt gate_a A B\n.ends\n.subckt gate_a A B\n.ends\n"])
def test_subcircuit_line_must_be_single(text):
    with pytest.raises(rated_load.LoadError):
        rated_load.subckt_ports(text, "gate_a")


@pytest.mark.parametrize("output", ["", "c_vbp = 1e-15\nc_vbp = 2e-15\n", "c_vbp = nan-ish\n"])
def test_missing_or_garbled_print_fails(output):
    with pytest.raises(rated_load.LoadError):
        rated_load.printed(output, "c_vbp")


def test_include_multiplies_by_the_slices():
    print("32 slices of 12.5 fF and 13 fF give 0.4 pF and 0.416 pF")
    text = rated_load.include("gate_a", 9.6, {"VBP": 12.5e-15, "VBN": 13e-15}, 32)
    assert ".param cvbp_rated=0.4p cvbn_rated=0.416p" in text


def test_ac_against_a_charge_step(tmp_path):
    print("the AC capacitance of dcl_buf on each rail is within 5% of the charge that a 10 mV step draws")
    if not (EXTRACTED / "dcl_buf.spice").is_file():
        pytest.fail("build/extracted/dcl_buf.spice is missing; run make first")
    ac = rated_load.slice_capacitance("dcl_buf", EXTRACTED, tmp_path / "ac", "tt", "ac")
    step = rated_load.slice_capacitance("dcl_buf", EXTRACTED, tmp_path / "tran", "tt", "tran")
    print(f"AC {ac}, step {step}")
    for rail in rated_load.RAILS:
        assert abs(ac[rail] - step[rail]) <= 0.05 * step[rail]


def test_fixtures_and_benches_use_the_rated_load():
    print("every fixture with dcl_bias holds the values of benches/rated_load.inc, and every bench includes it")
    values = dict(re.findall(r"(cv\w+_rated)=(\S+)", (ROOT / "benches" / "rated_load.inc").read_text()))
    assert set(values) == {"cvbp_rated", "cvbn_rated"}
    config = tomllib.loads((ROOT / "signoff" / "nibblemux.toml").read_text())
    fixtures = [cell["fixture"] for cell in config["cell"] if "dcl_bias" in cell.get("fixture", "")]
    assert fixtures
    for fixture in fixtures:
        assert re.search(rf"^cvbp VBP \S+ {re.escape(values['cvbp_rated'])}$", fixture, re.M)
        assert re.search(rf"^cvbn VBN VSS {re.escape(values['cvbn_rated'])}$", fixture, re.M)
    for deck in (ROOT / "benches").glob("*.sp"):
        text = deck.read_text()
        if re.search(r"^xbias .* dcl_bias$", text, re.M):
            assert ".include $ROOT/benches/rated_load.inc" in text, deck.name
            assert re.search(r"^cvbp vbp \S+ \{cvbp_rated\}$", text, re.M), deck.name
            assert re.search(r"^cvbn vbn vss \{cvbn_rated\}$", text, re.M), deck.name
