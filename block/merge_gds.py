"""Stream out a routed block: the DEF's wiring with the cells' own GDS in place of their LEF abstracts."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

KIT_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"


class MergeError(Exception):
    pass


def merge(def_file, lef_files, gds_files, out, top=None, kit_map=None):
    kit_map = kit_map or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MAP
    for path in [def_file, kit_map, *lef_files, *gds_files]:
        if not Path(path).is_file():
            raise MergeError(f"missing input {path}")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(Path(kit_map).resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lef_files]
    config.read_lef_with_def = False
    # every macro comes from its GDS, never from its abstract
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds_files]
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_lef_pins = False
    config.produce_lef_labels = False
    config.produce_fills = False

    layout = db.Layout()
    layout.read(str(def_file), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MergeError(f"{def_file}: expected one top cell, found {len(tops)}")
    block = tops[0]
    if top and block.name != top:
        raise MergeError(f"{def_file}: top cell is {block.name}, not {top}")

    # a macro that no GDS supplied comes out empty
    placed = {layout.cell(index).name for index in block.called_cells()}
    empty = sorted(name for name in placed if layout.cell(name).bbox().empty())
    if empty:
        raise MergeError(f"cells without layout: {' '.join(empty)}")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return sorted(placed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("def_file")
    parser.add_argument("out")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        cells = merge(args.def_file, args.lef, args.gds, args.out, args.top)
    except MergeError as error:
        print(f"merge_gds: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} with {len(cells)} cells: {' '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
