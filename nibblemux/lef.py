# LEF writer
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from . import cells
from . import rules as rule_table

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
BIAS = ("VLOW", "VBN", "VBP")
DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
CLASSES = {"end": "CORE WELLTAP", "fill": "CORE SPACER"}


class LefError(Exception):
    pass


def symbol_pins(path):
    """Pin names and directions of an xschem symbol, in its order."""
    if not path.is_file():
        raise LefError(f"symbol {path} not found")
    pins = []
    for match in re.finditer(r"^B 5 [^{]*\{([^}]*)\}", path.read_text(), re.M):
        fields = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if "name" not in fields or fields.get("dir") not in DIRECTIONS:
            raise LefError(f"symbol {path}: pin without name or direction: {match.group(0)}")
        pins.append((fields["name"], DIRECTIONS[fields["dir"]]))
    if not pins:
        raise LefError(f"symbol {path} has no pins")
    return pins


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def shapes(region, dbu):
    """LEF geometry lines for a region, rectangles first."""
    lines = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if polygon.is_box():
            coords = (box.left, box.bottom, box.right, box.top)
            lines.append("RECT " + " ".join(number(c * dbu) for c in coords) + " ;")
        else:
            points = " ".join(f"{number(p.x * dbu)} {number(p.y * dbu)}" for p in polygon.each_point_hull())
            lines.append(f"POLYGON {points} ;")
    return sorted(lines, key=lambda line: (line.startswith("POLYGON"), line))


def cell_class(name, table):
    try:
        return CLASSES.get(table[name].kind, "CORE")
    except cells.CellError as error:
        raise LefError(str(error)) from error


def macro(gds, symbol, rules, klass="CORE"):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"cannot read {gds}: {error}") from error
    name = gds.stem
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds} has no top cell {name}")
    dbu = layout.dbu
    layer = lambda key: layout.layer(*rules.layers[key])

    # read outline
    outline = db.Region(cell.shapes(layer("prBoundary")))
    if outline.count() != 1:
        raise LefError(f"{name}: expected one prBoundary shape, found {outline.count()}")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: outline does not start at the origin")

    # collect pins from labelled pin shapes
    pins = {}
    for metal in METALS:
        pin_shapes = db.Region(cell.shapes(layer(metal + "_pin"))).merged()
        for text in cell.shapes(layer(metal + "_label")).each():
            if not text.is_text():
                continue
            point = db.Point(text.text.x, text.text.y)
            hit = pin_shapes.interacting(db.Region(db.Box(point, point).enlarged(1)))
            if hit.is_empty():
                raise LefError(f"{name}: label {text.text.string} on {metal} has no pin shape under it")
            pins.setdefault(text.text.string, {}).setdefault(metal, db.Region()).insert(hit)

    ports = symbol_pins(symbol)
    port_names = [port for port, _ in ports]
    if sorted(port_names) != sorted(pins):
        raise LefError(f"{name}: layout pins {sorted(pins)} differ from symbol pins {sorted(port_names)}")

    lines = [
        f"MACRO {name}",
        f"  CLASS {klass} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {number(box.width() * dbu)} BY {number(box.height() * dbu)} ;",
        f"  SYMMETRY {rules.table['site']['symmetry']} ;",
        f"  SITE {rules.site_name} ;",
    ]

    # write pins in port order
    for port, direction in ports:
        use = SUPPLIES.get(port, "ANALOG" if port in BIAS else "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in SUPPLIES or port in BIAS:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in pins[port]:
                lines.append(f"      LAYER {metal} ;")
                lines += ["        " + line for line in shapes(pins[port][metal], dbu)]
        lines += ["    END", f"  END {port}"]

    # write obstructions, the shields among them
    obstruction = []
    for metal in METALS:
        metal_region = db.Region(cell.begin_shapes_rec(layer(metal))).merged()
        region = metal_region - db.Region(cell.shapes(layer(metal + "_pin")))
        if not region.is_empty():
            obstruction.append(f"    LAYER {metal} ;")
            obstruction += ["      " + line for line in shapes(region, dbu)]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines.append(f"END {name}")
    return lines


def header(sources):
    return [
        f"# Generated by nibblemux/lef.py from {sources}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
    ]


def site(rules):
    return header("rules/slice.toml") + [
        f"SITE {rules.site_name}",
        f"  CLASS {rules.table['site']['class']} ;",
        f"  SYMMETRY {rules.table['site']['symmetry']} ;",
        f"  SIZE {number(rules.site_width)} BY {number(rules.height)} ;",
        f"END {rules.site_name}",
        "END LIBRARY",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write LEF views of built slices")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="views/lef")
    parser.add_argument("--rules", default=str(rule_table.DEFAULT))
    args = parser.parse_args(argv)
    try:
        rules = rule_table.load(args.rules)
        table = cells.load()
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{rules.site_name}.lef").write_text("\n".join(site(rules)) + "\n")
        for cell in args.cells:
            gds = Path(args.gds) / f"{cell}.gds"
            if not gds.is_file():
                raise LefError(f"{gds} not found")
            symbol = Path("cells") / cell / f"{cell}.sym"
            lines = header(f"build/gds/{cell}.gds and rules/slice.toml") + macro(gds, symbol, rules, cell_class(cell, table))
            (out / f"{cell}.lef").write_text("\n".join(lines + ["END LIBRARY"]) + "\n")
            print(f"wrote {out / cell}.lef")
    except (LefError, rule_table.RuleError, cells.CellError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
