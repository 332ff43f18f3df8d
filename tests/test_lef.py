# LEF writer
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nibblemux import lef, rules
from nibblemux.layout import Slice

ROOT = Path(__file__).resolve().parent.parent


def draw(tmp_path, name="lef_case", label=True):
    slice_ = Slice(name, 3)
    slice_.template()
    x = slice_.track_x(1)
    slice_.box("Metal2", x - 0.1, 2.0, x + 0.1, 3.0)
    slice_.box("Metal2_pin", x - 0.1, 2.0, x + 0.1, 3.0)
    if label:
        slice_.label("Metal2", "A", x, 2.5)
    gds = tmp_path / f"{name}.gds"
    slice_.write(gds)
    return gds


def symbol(tmp_path, pins):
    path = tmp_path / "case.sym"
    path.write_text("".join(f"B 5 0 0 1 1 {{name={name} dir={direction}}}\n" for name, direction in pins))
    return path


RAILS = [("VBP", "inout"), ("VBN", "inout"), ("VLOW", "inout"), ("VDD", "inout"), ("VSS", "inout")]


def test_macro_of_a_drawn_slice(tmp_path):
    print("writing the LEF of a three-site slice")
    lines = lef.macro(draw(tmp_path), symbol(tmp_path, [("A", "in")] + RAILS), rules.load())
    text = "\n".join(lines)
    assert "SIZE 1.44 BY 7.56 ;" in text
    assert [line.split()[1] for line in lines if line.startswith("  PIN ")] == ["A", "VBP", "VBN", "VLOW", "VDD", "VSS"]
    assert "RECT 0.38 2 0.58 3 ;" in text
    assert "RECT 0 -0.22 1.44 0.22 ;" in text
    # the VBN shields on tracks 3 and 5 are obstructions
    assert "RECT 0 1.16 1.44 1.36 ;" in text and "RECT 0 2 1.44 2.2 ;" in text


def test_symbol_and_layout_must_agree(tmp_path):
    with pytest.raises(lef.LefError, match="differ"):
        lef.macro(draw(tmp_path), symbol(tmp_path, [("A", "in"), ("B", "in")] + RAILS), rules.load())


def test_pin_shape_without_label_is_not_a_pin(tmp_path):
    with pytest.raises(lef.LefError, match="differ"):
        lef.macro(draw(tmp_path, label=False), symbol(tmp_path, [("A", "in")] + RAILS), rules.load())


def test_label_without_pin_shape_fails(tmp_path):
    gds = draw(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell("lef_case").shapes(layout.layer(10, 2)).clear()
    layout.write(str(gds))
    with pytest.raises(lef.LefError, match="no pin shape"):
        lef.macro(gds, symbol(tmp_path, [("A", "in")] + RAILS), rules.load())


def test_garbled_symbol_fails(tmp_path):
    path = tmp_path / "case.sym"
    path.write_text("B 5 0 0 1 1 {name=A}\n")
    with pytest.raises(lef.LefError, match="direction"):
        lef.symbol_pins(path)


def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nibblemux.lef", "--gds", str(tmp_path), "--out", str(tmp_path), "dcl_buf"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not found" in result.stderr
