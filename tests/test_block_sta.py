# Static timing of the demonstration block
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nibblemux import characterise, spice

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
sys.path.insert(0, str(ROOT / "blocks" / "mux2_bus"))
import sta_report  # noqa: E402

REPORT = """Startpoint: A (input port)
Endpoint: BUS (output port)
     Slew    Delay     Time   Description
    2.000    0.000    0.000 ^ A (in)
    2.828    1.486    1.486 ^ mux/OUT (dcl_mux2)
    2.459    1.405    2.890 ^ buffer/OUT (dcl_buf)
    0.198    2.023    4.914 ^ converter/OUT (dcl2cmos)
    4.041    3.031    7.945 ^ driver/Z (ebuf_x2)
Startpoint: OE (input port)
Endpoint: BUS (output port)
    0.500    0.000    0.000 ^ OE (in)
    4.041    3.108    3.108 ^ driver/Z (ebuf_x2)
"""


def test_path_stages_are_read():
    stages = sta_report.path_from(REPORT, "A")
    print(stages)
    assert stages["driver/Z"] == ("^", 4.041, 7.945) and stages["mux/OUT"] == ("^", 2.828, 1.486)


@pytest.mark.parametrize("text, message", [(REPORT.replace("    2.459    1.405    2.890 ^ buffer/OUT (dcl_buf)\n", ""), "lacks buffer/OUT"),
                                           (REPORT + REPORT, "2 paths"), ("", "0 paths")])
def test_incomplete_or_doubled_report_fails(text, message):
    with pytest.raises(sta_report.TimingError, match=message):
        sta_report.path_from(text, "A")


def chain_deck(corner, slew, load):
    """The block's path at transistor level: dcl_bias, dcl_mux2 selecting A, dcl_buf, dcl2cmos and ebuf_x2 into a load."""
    settings = characterise.CORNERS[corner]
    vdd = settings["vdd"]
    length = slew / 0.6
    rise = f"pwl(0 0 1n 0 {1e-9 + length:g} 0.45 60n 0.45)"
    fall = f"pwl(0 0.45 1n 0.45 {1e-9 + length:g} 0 60n 0)"
    return "\n".join([
        f"* mux2_bus path at {corner}", f".lib cornerMOSlv.lib mos_{settings['process']}", f".temp {settings['temp']}",
        f".param vdd={vdd}", *(f'.include "{EXTRACTED / name}.spice"' for name in ("dcl_bias", "dcl_mux2", "dcl_buf", "dcl2cmos", "ebuf_x2")),
        f'.include "{ROOT}/benches/rated_load.inc"',
        f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "vvlow vlow 0 0", "vpd pd 0 0", "idac iref 0 2u",
        "xbias iref pd vbp vbn vlow vdd vss dcl_bias", "cvbp vbp vdd {cvbp_rated}", "cvbn vbn vss {cvbn_rated}",
        f"va a 0 {rise}", f"va_n a_n 0 {fall}", "vb b 0 0", "vb_n b_n 0 0.45", "vs s 0 0.45", "vs_n s_n 0 0",
        f"voe oe 0 {vdd}",
        "xmux a a_n b b_n s s_n mux mux_n vbp vbn vlow vdd vss dcl_mux2",
        "xbuf mux mux_n buf buf_n vbp vbn vlow vdd vss dcl_buf",
        "xconv buf buf_n pd cmos cmos_n vbp vbn vlow vdd vss dcl2cmos",
        "xdriver cmos oe bus vbp vbn vlow vdd vss ebuf_x2", f"cbus bus 0 {load:g}",
        ".option method=gear reltol=1e-4", ".tran 5p 60n 0 20p",
        f".meas tran delay trig v(a) val=0.225 rise=1 targ v(bus) val={vdd / 2} rise=1", ".end", ""])


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_path_delay_against_a_transistor_level_run(tmp_path, corner):
    netlist = ROOT / "blocks" / "mux2_bus" / "mux2_bus.v"
    for path in [netlist, *(EXTRACTED / f"{name}.spice" for name in ("dcl_mux2", "dcl2cmos", "ebuf_x2"))]:
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make all first")
    stages = sta_report.path_from(sta_report.run_sta(corner, netlist), "A")
    folder = tmp_path / "run"
    spice.prepare(folder)
    (folder / "deck.sp").write_text(chain_deck(corner, 2e-9, 1e-12))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=spice.environment())
    found = re.search(r"^delay\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    simulated = float(found.group(1)) * 1e9
    timed = stages["driver/Z"][2]
    print(f"{corner}: OpenSTA {timed:.3f} ns from A to BUS, ngspice {simulated:.3f} ns")
    # Each stage is timed alone at the library's thresholds, and OpenSTA passes on slews, not waveforms.
    assert abs(timed - simulated) <= 0.1 * simulated
