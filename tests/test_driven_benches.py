# DC benches driven as in a chain
import re
import tomllib
from pathlib import Path

import pytest

from nibblemux import cells, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {cell.benches["dc"]: cell.name for cell in cells.load().cells if "dc" in cell.benches}
VLOW = 0.2


def ports():
    config = tomllib.loads((ROOT / "signoff" / "nibblemux.toml").read_text())
    return {entry["name"]: entry["ports"].split() for entry in config["cell"]}


def elements(deck):
    """(name, nets, model) of every element line of a deck, continuation lines, comments and the control block aside."""
    found, control = [], False
    for line in deck.splitlines():
        words = line.split()
        # skip the control block, whose lines such as "if" would read as sources
        if words and words[0].lower() in (".control", ".endc"):
            control = words[0].lower() == ".control"
            continue
        if control or not words or words[0][0] in "*.+":
            continue
        if words[0][0].lower() == "x":
            found.append((words[0], words[1:-1], words[-1]))
        elif words[0][0].lower() in "vi":
            found.append((words[0], words[1:3], words[0][0].lower()))
    return found


def input_drivers(deck, cell):
    """For each input pin of the gate under test, what drives its net: gate outputs and sources."""
    library, order = cells.load(), ports()
    placed = [(name, nets, model) for name, nets, model in elements(deck) if model in order]
    under_test = [(name, nets) for name, nets, model in placed if model == cell and nets[order[cell].index("VDD")] != "vdd"]
    if len(under_test) != 1:
        raise ValueError(f"the deck has {len(under_test)} instances of {cell} on a supply of their own, not one")
    _, nets = under_test[0]
    drivers = {}
    for pin in library[cell].inputs:
        net = nets[order[cell].index(pin)]
        found = []
        for name, others, model in elements(deck):
            if model in ("v", "i"):
                found += [name] if net in others else []
            elif model in order and model in library.names("gate"):
                outputs = library[model].outputs
                found += [f"{name}.{output}" for output in outputs if others[order[model].index(output)] == net]
        drivers[pin] = found
    return drivers


@pytest.mark.parametrize("bench, cell", BENCHES.items())
def test_every_input_is_driven_by_one_gate(bench, cell):
    drivers = input_drivers((ROOT / "benches" / f"{bench}.sp").read_text(), cell)
    print(bench, drivers)
    assert drivers and all(len(found) == 1 and found[0].startswith("xdrive") for found in drivers.values()), drivers


def test_input_on_a_source_is_found():
    deck = (ROOT / "benches" / "dcl_mux2_dc.sp").read_text()
    planted = re.sub(r"^xdrive_s .*$", "vs_direct s 0 0.45\nvs_direct_n s_n 0 0", deck, flags=re.M)
    drivers = input_drivers(planted, "dcl_mux2")
    print(drivers)
    assert drivers["S"] == ["vs_direct"] and drivers["S_N"] == ["vs_direct_n"]


def test_deck_without_the_gate_under_test_fails():
    deck = (ROOT / "benches" / "dcl_buf_dc.sp").read_text()
    with pytest.raises(ValueError, match="not one"):
        input_drivers(re.sub(r"^xbuf .*$", "", deck, flags=re.M), "dcl_buf")


@pytest.mark.parametrize("bench", BENCHES)
def test_inputs_follow_vlow(bench, tmp_path):
    result, figures = spice.bench(bench, "tt", tmp_path / "signoff", ROOT, at=["iref=2u", f"vlow={VLOW}"], samples=0)
    print(result.stdout)
    assert "in_low_v" in figures and "in_high_v" in figures, result.stdout + result.stderr
    assert abs(figures["in_low_v"] - VLOW) <= 0.010
    # the high level is VLOW plus the swing of the driving dcl_buf
    assert 0.30 <= figures["in_high_v"] - figures["in_low_v"] <= 0.60
