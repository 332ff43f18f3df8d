# Rated bias load and row length
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nibblemux import cells  # noqa: E402
from nibblemux.load_iv import LoadError, spice_number  # noqa: E402

SLICES = 32
CONFIG = ROOT / "signoff" / "nibblemux.toml"
LEF_FOLDERS = [ROOT / "build" / "views" / "lef", ROOT / "views" / "lef"]
FIXTURE_LINES = {"cvbp": ("VBP", "vdd_fixture"), "cvbn": ("VBN", "VSS")}


class RatingError(Exception):
    pass


def rated_load(config=CONFIG, cell="dcl_buf"):
    """Capacitance of the cvbp and cvbn lines of a cell's fixture, in farads."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RatingError(f"cannot read {config}: {error}")
    entries = [entry for entry in table.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1 or not isinstance(entries[0].get("fixture"), str):
        raise RatingError(f"{config} has no single fixture for {cell}")
    found = {}
    for line in entries[0]["fixture"].splitlines():
        fields = line.split()
        if not fields or fields[0].lower() not in FIXTURE_LINES:
            continue
        name = fields[0].lower()
        if len(fields) != 4 or tuple(fields[1:3]) != FIXTURE_LINES[name] or name in found:
            raise RatingError(f"{cell} fixture: cannot read {line.strip()!r}")
        try:
            found[name] = spice_number(fields[3])
        except LoadError as error:
            raise RatingError(f"{cell} fixture: {error}")
        if found[name] <= 0:
            raise RatingError(f"{cell} fixture: {line.strip()!r} is not a positive capacitance")
    missing = sorted(set(FIXTURE_LINES) - set(found))
    if missing:
        raise RatingError(f"{cell} fixture has no {' or '.join(missing)} line")
    return found["cvbp"], found["cvbn"]


def lef_width(path, cell):
    """Width of a macro from its SIZE statement, in um."""
    text = Path(path).read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise RatingError(f"{path} has no macro {cell}")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if len(sizes) != 1:
        raise RatingError(f"{path}: {cell} needs one SIZE statement, found {len(sizes)}")
    try:
        width = float(sizes[0][0])
    except ValueError:
        raise RatingError(f"{path}: {cell} has a garbled SIZE {sizes[0][0]!r}")
    if width <= 0:
        raise RatingError(f"{path}: {cell} has a width of {width}")
    return width


def widest_gate(names, folders=LEF_FOLDERS):
    """The widest gate with a LEF, its width, and the gates that have none."""
    widths, missing = {}, []
    for name in names:
        found = [folder / f"{name}.lef" for folder in folders if (folder / f"{name}.lef").is_file()]
        if found:
            widths[name] = (lef_width(found[0], name), found[0])
        else:
            missing.append(name)
    if not widths:
        raise RatingError(f"no LEF of {', '.join(names)} in {', '.join(str(folder) for folder in folders)}")
    widest = max(widths, key=lambda name: widths[name][0])
    return widest, widths[widest][0], widths[widest][1], missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the rated bias load and row length as shell assignments")
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    try:
        vbp, vbn = rated_load(args.config)
        widest, width, source, missing = widest_gate(cells.load().dcl_gates())
    except (RatingError, cells.CellError) as error:
        print(f"rating: {error}", file=sys.stderr)
        return 1

    # report on stderr so that run.sh can eval stdout
    print(f"rating: rated load {vbp * 1e12:g} pF on VBP, {vbn * 1e12:g} pF on VBN (dcl_buf fixture)", file=sys.stderr)
    print(f"rating: widest gate {widest}, {width:g} um, from {source.relative_to(ROOT)}", file=sys.stderr)
    if missing:
        print(f"rating: no LEF yet for {', '.join(missing)}; the row is counted without them", file=sys.stderr)
    print(f"rated_vbp={vbp:.6g}")
    print(f"rated_vbn={vbn:.6g}")
    print(f"widest_gate={widest}")
    print(f"slice_um={width:g}")
    print(f"row_um={SLICES * width:g}")
    print(f"gates_without_lef='{' '.join(missing)}'")
    return 0


if __name__ == "__main__":
    sys.exit(main())
