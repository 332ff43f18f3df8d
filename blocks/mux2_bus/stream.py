# mux2_bus stream-out
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

TOP = "mux2_bus"


def arguments():
    if "PDK_ROOT" not in os.environ:
        sys.exit("stream: PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    parser = argparse.ArgumentParser(description="Write the GDS of the routed block with the slices' own layouts.")
    parser.add_argument("--def", dest="def_file", type=Path, default=Path(f"build/block/{TOP}.def"))
    parser.add_argument("--out", type=Path, default=Path(f"build/block/{TOP}.gds"))
    parser.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of the slices' layouts")
    parser.add_argument("--lef", type=Path, default=Path("build/views/lef"), help="folder of the library's LEF")
    parser.add_argument("--tech-lef", type=Path, default=kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
    parser.add_argument("--map", type=Path, default=kit / "libs.tech/klayout/tech/sg13g2.map")
    return parser.parse_args()


def read_def(args):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(args.map)
    # KLayout takes a relative LEF path from the folder of the DEF
    config.lef_files = [str(path.resolve()) for path in [args.tech_lef, *sorted(args.lef.glob("*.lef"))]]
    config.read_lef_with_def = False
    # The tap_end blockages have no GDS layer. KLayout still warns of their purpose BLK.
    config.produce_blockages = False
    # Leave every slice as an empty cell of its own name, to be filled from its GDS below.
    config.macro_resolution_mode = 2
    layout = db.Layout()
    layout.read(str(args.def_file), options)
    return layout


def fill_slices(layout, folder):
    top = layout.cell(TOP)
    masters = sorted({layout.cell(index).name for index in top.each_child_cell()})
    slices = [name for name in masters if (folder / f"{name}.gds").exists()]
    for name in slices:
        source = db.Layout()
        source.read(str(folder / f"{name}.gds"))
        if source.dbu != layout.dbu:
            sys.exit(f"stream: {name}.gds has a database unit of {source.dbu}, the block {layout.dbu}")
        target = layout.cell(name)
        target.clear()
        # copy_tree gives the PCell subcells new names where two slices used the same one
        target.copy_tree(source.cell(name))
        print(f"stream: {name} from {folder / f'{name}.gds'}")
    empty = [name for name in masters if layout.cell(name).is_empty()]
    if empty:
        sys.exit(f"stream: no layout for {', '.join(empty)}")
    return slices


def main():
    args = arguments()
    print(f"stream: reading {args.def_file}")
    layout = read_def(args)
    if not layout.has_cell(TOP):
        sys.exit(f"stream: {args.def_file} has no design {TOP}")
    slices = fill_slices(layout, args.gds)

    # keep the block's tree only
    output = db.Layout()
    output.dbu = layout.dbu
    output.create_cell(TOP).copy_tree(layout.cell(TOP))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    output.write(str(args.out))
    print(f"stream: wrote {args.out} with {len(slices)} slices")


if __name__ == "__main__":
    main()
