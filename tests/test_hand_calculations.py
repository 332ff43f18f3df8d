# Bench figures against hand calculations
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from nibblemux import load_iv, mirror_check, spice

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_Q = 8.617333e-5


def rated_vbp():
    """The rated load on VBP, from the include that every bench with dcl_bias reads."""
    text = (ROOT / "benches" / "rated_load.inc").read_text()
    match = re.search(r"\bcvbp_rated=(\S+)", text)
    assert match, "benches/rated_load.inc has no cvbp_rated"
    return load_iv.spice_number(match.group(1))


def simulate(bench, out, root=ROOT, at=(), rows_met=True):
    """Run one bench at tt and return its printed figures."""
    result, figures = spice.bench(bench, "tt", out, root, at)
    assert result.returncode == 0 or not rows_met, result.stdout + result.stderr
    assert "gave no value" not in result.stdout, result.stdout
    return figures


def run_spice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice.prepare(folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=spice.environment())
    assert result.returncode == 0 and "rror" not in result.stdout, result.stdout + result.stderr
    return dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M))


class Sizes:
    """Sizes of one cell's devices, read from its exported netlist."""

    def __init__(self, cell):
        self.cell = cell
        self.devices = mirror_check.read_cdl(ROOT / "build" / "views" / "cdl" / f"{cell}.cdl", cell)

    def __call__(self, device, parameter):
        return mirror_check.value(self.devices, self.cell, device, parameter)

    def width(self, device):
        """Total width of a device and its parallel units."""
        return self(device, "w") * self(device, "m")


def devices():
    return Sizes("dcl_buf"), Sizes("dcl_bias")


def test_plateau_level_against_mirror_ratio(tmp_path):
    buf, bias = devices()
    ratio = (bias.width("Mhalf") / bias.width("Mref")) * (buf.width("Mload_p") / bias.width("Mreplica"))
    expected = 2e-6 * ratio
    print(f"mirror ratio {ratio:.3f}, expected level {expected * 1e9:.0f} nA at I0 = 2 uA")
    simulate("load_iv", tmp_path, at=["iref=2u", "vlow=0"])
    voltage, current = load_iv.read_curve(next(tmp_path.glob("spec/load_iv/tt_iref_2u_vlow_0*/load_iv.txt")))
    flat = load_iv.flattest_point(voltage, current)
    print(f"flattest point {voltage[flat]:.3f} V carries {current[flat] * 1e9:.0f} nA")
    # Channel-length modulation leaves the load source some percent under its diode-connected replica.
    assert abs(current[flat] - expected) <= 0.10 * expected


def diode_vgs(folder, current):
    buf, _ = devices()
    width, length = buf("Mdiode_p", "w"), buf("Mdiode_p", "l")
    deck = f"""lone load diode
.lib cornerMOSlv.lib mos_tt
.temp 25
idiode 0 d {current}
xdiode d d 0 0 sg13_lv_nmos w={width} l={length} ng=1
.control
op
let vgs = v(d)
print vgs
.endc
.end
"""
    return float(run_spice(deck, folder)["vgs"])


# Listed miss: the load source carries more than I0/2 at the high level, so the diode runs under I0/2.
@pytest.mark.xfail(strict=True, reason="listed miss: channel-length modulation of the load source, see signoff/pending")
def test_swing_against_diode_alone(tmp_path):
    vgs = diode_vgs(tmp_path / "diode", 1e-6)
    swing = simulate("dcl_buf_dc", tmp_path / "bench")["swing_v"]
    print(f"diode VGS at I0/2 {vgs:.3f} V, bench swing {swing:.3f} V")
    assert abs(swing - vgs) <= 0.05 * vgs


def test_swing_within_band_of_diode_alone(tmp_path):
    # A 15% band still fails a swing that is doubled, halved or taken from the wrong branch.
    vgs = diode_vgs(tmp_path / "diode", 1e-6)
    swing = simulate("dcl_buf_dc", tmp_path / "bench")["swing_v"]
    print(f"diode VGS at I0/2 {vgs:.3f} V, bench swing {swing:.3f} V")
    assert abs(swing - vgs) <= 0.15 * vgs


# Listed miss: the half mirror and the load source both gain current from channel-length modulation.
@pytest.mark.xfail(strict=True, reason="listed miss: the refined calculation still misses by 3.6%, see signoff/pending")
def test_swing_against_diode_beside_load(tmp_path):
    _, bias = devices()
    width, length = bias("Mreplica", "w"), bias("Mreplica", "l")
    swing = simulate("dcl_buf_dc", tmp_path / "bench")["swing_v"]

    # find the load source current at the high level, biased by its own replica
    deck = f"""load source at the high level
.lib cornerMOSlv.lib mos_tt
.temp 25
ireplica 0 vbn 1u
xreplica vbn vbn 0 0 sg13_lv_nmos w={width} l={length} ng=1
vout out 0 {swing}
xload out vbn 0 0 sg13_lv_nmos w={width} l={length} ng=1
.control
op
let load = -i(vout)
print load
.endc
.end
"""
    load = float(run_spice(deck, tmp_path / "load")["load"])
    vgs = diode_vgs(tmp_path / "diode", 2e-6 - load)
    print(f"load source {load * 1e9:.0f} nA at {swing:.3f} V, diode VGS at the rest {vgs:.3f} V")
    assert abs(swing - vgs) <= 0.02 * vgs


def test_faulty_standby_against_diode_decay(tmp_path):
    # copy the project, plant the PD fault and rebuild
    copy = tmp_path / "copy"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/dcl_bias_pd_unconnected.patch"], cwd=copy, check=True)
    subprocess.run(["make", "gds", "cdl"], cwd=copy, check=True, capture_output=True)

    # measure the slope factor of the reference device in weak inversion
    _, bias = devices()
    width, length = bias("Mref", "w"), bias("Mref", "l")
    deck = f"""reference slope factor
.lib cornerMOSlv.lib mos_tt
.temp 25
vdd vdd 0 1.2
vgate g 0 0.85
xref g g vdd vdd sg13_lv_pmos w={width} l={length} ng=1
.control
op
let low = -i(vdd)
print low
alter vgate dc=0.80
op
let high = -i(vdd)
print high
.endc
.end
"""
    currents = run_spice(deck, tmp_path / "slope")
    thermal = BOLTZMANN_OVER_Q * 298.15
    slope = 0.05 / (thermal * math.log(float(currents["high"]) / float(currents["low"])))
    ratio = bias.width("Mhalf") / bias.width("Mref")
    # The rated load returns to VDD, so only the half mirror's share of the decaying diode current reaches VSS.
    expected_pa = 1e12 * ratio * slope * thermal * rated_vbp() / 1e-6
    measured_pa = simulate("dcl_bias_standby", tmp_path / "bench", root=copy, rows_met=False)["idd_pa"]
    print(f"slope factor {slope:.2f}, expected {expected_pa:.0f} pA, measured {measured_pa:.0f} pA")
    assert abs(measured_pa - expected_pa) <= 0.35 * expected_pa
