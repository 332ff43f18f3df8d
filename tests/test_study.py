# Swing and delay study against hand calculations
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("swing_delay", ROOT / "studies" / "swing_delay" / "swing_delay.py")
swing_delay = importlib.util.module_from_spec(spec)
spec.loader.exec_module(swing_delay)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    print("running the study")
    return swing_delay.study(tmp_path_factory.mktemp("study"))


def test_resistance_of_a_straight_curve():
    voltage = np.linspace(0, 0.8, 401)
    current = np.clip((voltage - 0.1) / 100e3, 0, None)
    point, resistance = swing_delay.operating_resistance(voltage, current, 2e-6)
    print(f"point {point:.4f} V, resistance {resistance / 1e3:.2f} kohm")
    assert point == pytest.approx(0.3, abs=1e-4)
    assert resistance == pytest.approx(100e3, rel=1e-3)


def test_resistance_at_tt_against_two_points(results):
    row = results[0]["tt"]
    voltage, current = row["curve"]
    low, high = row["point"] - 0.01, row["point"] + 0.01
    by_hand = (high - low) / (np.interp(high, voltage, current) - np.interp(low, voltage, current))
    print(f"tt: r {row['resistance'] / 1e3:.1f} kohm in the study, {by_hand / 1e3:.1f} kohm from the hand calculation over 20 mV")
    assert row["resistance"] == pytest.approx(by_hand, rel=0.05)


def test_delay_slope_against_formula(results):
    rows, delays = results
    swing, itail = rows["tt"]["swing"], rows["tt"]["itail"]
    by_hand = 2e-15 * swing / itail
    print(f"C_L dV / I0 at 2 fF: {by_hand * 1e9:.4f} ns from the hand calculation, {delays[0]['formula'] * 1e9:.4f} ns in the study")
    assert delays[0]["formula"] == pytest.approx(by_hand, rel=1e-9)
    measured = swing_delay.slope(delays, "crossing")
    print(f"crossing delay grows by {measured * 1e-3:.0f} ps per fF against dV / I0 = {swing / itail * 1e-3:.0f} ps per fF")
    assert measured == pytest.approx(swing / itail, rel=0.25)


def test_curve_that_never_reaches_the_current_fails():
    voltage = np.linspace(0, 0.8, 101)
    with pytest.raises(swing_delay.StudyError):
        swing_delay.operating_resistance(voltage, np.full_like(voltage, 1e-6), 2e-6)


def test_missing_or_partial_characterisation_fails(tmp_path):
    with pytest.raises(swing_delay.StudyError):
        swing_delay.read_char(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text("{")
    with pytest.raises(swing_delay.StudyError):
        swing_delay.read_char(tmp_path / "garbled.json")
    with pytest.raises(swing_delay.StudyError):
        swing_delay.pick({(0.1e-9, 1e-15): {}}, 2e-15)
