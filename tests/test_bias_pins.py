# Bias cell pin capacitance
import json
import re
import subprocess
from pathlib import Path

import pytest

from nibblemux import bias_pins, spice
from nibblemux.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
RESULTS = ROOT / "build" / "char"
AGREEMENT = 0.05
STEP_VOLTS = 5e-3


def ngspice(folder, lines):
    folder.mkdir(parents=True)
    spice.prepare(folder)
    (folder / "deck.sp").write_text("\n".join(lines + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment())
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "error" not in output.lower(), output
    return output


def independent(folder):
    """IREF from the charge of a small voltage step at its operating point, PD from the charge of 1 ns ramps, at tt."""
    common = [
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 25",
        ".param vdd=1.2",
        f'.include "{EXTRACTED / "dcl_bias.spice"}"',
        "xbias iref pd vbp vbn vlow vdd vss dcl_bias",
        "vvdd vdd 0 1.2",
        "vvss vss 0 0",
        "vvlow vlow 0 0",
        ".option method=gear reltol=1e-5 abstol=1e-15",
    ]
    output = ngspice(folder / "op", ["* dcl_bias operating point", *common, "idac iref 0 2u", "vpd pd 0 0",
                                     ".control", "op", "print v(iref)", ".endc"])
    level = float(re.search(r"^v\(iref\) = (\S+)$", output, re.M).group(1))

    # Step IREF up by a few millivolts and take the charge beyond the new standing current.
    output = ngspice(folder / "tran", [
        "* dcl_bias pin charge", *common,
        f"viref iref 0 pwl(0 {level:.9g} 1n {level:.9g} 1.002n {level + STEP_VOLTS:.9g} 40n {level + STEP_VOLTS:.9g})",
        "vpd pd 0 0",
        ".tran 1p 40n 0 10p",
        ".meas tran q_iref integ i(viref) from=0.9n to=40n",
        ".meas tran i_start find i(viref) at=0.9n",
        ".meas tran i_end find i(viref) at=40n",
    ])
    names = "q_iref|i_start|i_end"
    found = {name: float(value) for name, value in re.findall(rf"^({names})\s*=\s*([-+0-9.eE]+)", output, re.M)}
    assert len(found) == 3, output
    excess = found["q_iref"] - found["i_start"] * (1.001e-9 - 0.9e-9) - found["i_end"] * (40e-9 - 1.001e-9)

    # Raise PD and lower it again while the DAC sinks I0.
    output = ngspice(folder / "pd", [
        "* dcl_bias PD charge", *common, "idac iref 0 2u",
        "vpd pd 0 pwl(0 0 1n 0 2n 1.2 30n 1.2 31n 0 60n 0)",
        ".tran 1p 60n 0 10p",
        ".meas tran q_up integ i(vpd) from=0 to=30n",
        ".meas tran q_down integ i(vpd) from=30n to=60n",
    ])
    charges = [float(value) for value in re.findall(r"^q_(?:up|down)\s*=\s*([-+0-9.eE]+)", output, re.M)]
    assert len(charges) == 2, output
    return {"IREF": abs(excess) / STEP_VOLTS, "PD": (abs(charges[0]) + abs(charges[1])) / 2 / 1.2}


def test_against_independent_simulation(tmp_path):
    measured = json.loads((RESULTS / "tt" / "dcl_bias.pins.json").read_text())["capacitance"]
    again = independent(tmp_path / "run")
    for pin in ("IREF", "PD"):
        print(f"{pin}: bias_pins {measured[pin] * 1e15:.3f} fF, independent run {again[pin] * 1e15:.3f} fF")
        assert measured[pin] == pytest.approx(again[pin], rel=AGREEMENT, abs=0)


GOOD = "c_iref = 1.7e-14\nq_rise = -4.7e-15 from= 0 to= 2e-08\nq_fall = 4.7e-15 from= 2e-08 to= 4e-08\n"


def test_parse_reads_figures():
    found = bias_pins.parse(GOOD, 1.2)
    print(f"parsed {found}")
    assert found["IREF"] == pytest.approx(1.7e-14, abs=0)
    assert found["PD"] == pytest.approx(4.7e-15 / 1.2, abs=0)


@pytest.mark.parametrize("case, text", [
    ("no c_iref", GOOD.replace("c_iref = 1.7e-14\n", "")),
    ("no q_fall", GOOD.split("q_fall")[0]),
    ("a figure that is not a number", GOOD.replace("1.7e-14", "1.7e-14e")),
    ("a negative capacitance", GOOD.replace("c_iref = 1.7e-14", "c_iref = -1.7e-14")),
    ("empty output", ""),
])
def test_parse_refuses(case, text):
    print(f"parse with {case}")
    with pytest.raises(CharacteriseError):
        bias_pins.parse(text, 1.2)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bias_pins, "ROOT", tmp_path)
    print("bias_pins with no extracted netlist")
    with pytest.raises(CharacteriseError, match="dcl_bias.spice is missing"):
        bias_pins.run("dcl_bias", "tt", tmp_path / "run")
