# Routed row to GDS

import argparse
import os
import sys

import klayout.db as db


class MergeError(Exception):
    pass


def components(def_path):
    """Masters named in the DEF's COMPONENTS section."""
    masters = set()
    inside = False
    declared = None
    count = 0
    with open(def_path) as source:
        for number, line in enumerate(source, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "COMPONENTS":
                if len(words) < 2 or not words[1].isdigit():
                    raise MergeError(f"{def_path}:{number}: COMPONENTS without a count")
                inside = True
                declared = int(words[1])
                continue
            if inside and words[:2] == ["END", "COMPONENTS"]:
                break
            if inside and words[0] == "-":
                if len(words) < 3:
                    raise MergeError(f"{def_path}:{number}: component without a master")
                masters.add(words[2])
                count += 1
    if declared is None:
        raise MergeError(f"{def_path}: no COMPONENTS section")
    if count != declared:
        raise MergeError(f"{def_path}: COMPONENTS declares {declared} components, found {count}")
    return masters


def read_def(def_path, lefs, map_path):
    config = db.LEFDEFReaderConfiguration()
    config.map_file = map_path
    config.lef_files = lefs
    config.read_lef_with_def = False
    config.paths_relative_to_cwd = True
    config.via_cellname_prefix = "VIA_"
    # Place every macro as an empty cell of its FOREIGN name, filled below from its GDS.
    config.macro_resolution_mode = 2
    config.produce_cell_outlines = False
    config.produce_regions = False
    config.produce_placement_blockages = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    try:
        layout.read(def_path, options)
    except RuntimeError as error:
        raise MergeError(f"{def_path}: KLayout cannot read it: {error}")
    return layout


def main():
    parser = argparse.ArgumentParser(description="Merge the routed row4 DEF with the cells' GDS")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--lef", required=True, help="folder of gecas16.lef and CELL.lef")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--map", required=True, help="DEF to GDS layer map")
    parser.add_argument("--top", default="row4")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # Check the inputs
    for path in (args.def_path, args.tech_lef, args.map, os.path.join(args.lef, "gecas16.lef")):
        if not os.path.isfile(path):
            raise MergeError(f"missing {path}")
    masters = sorted(components(args.def_path))
    print(f"gds: {len(masters)} cells in {args.def_path}", flush=True)
    lefs = [args.tech_lef, os.path.join(args.lef, "gecas16.lef")]
    for master in masters:
        lef = os.path.join(args.lef, f"{master}.lef")
        gds = os.path.join(args.gds, f"{master}.gds")
        if not os.path.isfile(gds):
            raise MergeError(f"missing {gds} for cell {master} of {args.def_path}")
        if not os.path.isfile(lef):
            raise MergeError(f"missing {lef} for cell {master} of {args.def_path}")
        lefs.append(lef)

    # Read the routed DEF
    layout = read_def(args.def_path, lefs, args.map)
    top = layout.cell(args.top)
    if top is None:
        raise MergeError(f"{args.def_path} holds no design {args.top}")
    print(f"gds: read {args.def_path}, {layout.cells()} cells", flush=True)

    # Check that the DEF made no cell but its masters and vias
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index() or cell.name in masters:
            continue
        if cell.parent_cells() == 0:
            raise MergeError(f"{args.def_path} gives an extra top cell {cell.name}")
        if not cell.name.startswith("VIA_"):
            raise MergeError(f"{args.def_path} names cell {cell.name}, which has no layout in {args.gds}")

    # Swap each abstract for the drawn cell
    for master in masters:
        gds = os.path.join(args.gds, f"{master}.gds")
        drawn = db.Layout()
        try:
            drawn.read(gds)
        except RuntimeError as error:
            raise MergeError(f"{gds}: KLayout cannot read it: {error}")
        source = drawn.cell(master)
        if source is None:
            raise MergeError(f"{gds} holds no cell {master}")
        target = layout.cell(master)
        if target is None:
            raise MergeError(f"{args.def_path} places {master} but the DEF reader made no cell of it")
        if layout.dbu != drawn.dbu:
            raise MergeError(f"{gds} has a database unit of {drawn.dbu} um, the DEF {layout.dbu} um")
        target.clear()
        target.copy_tree(source)
        if target.bbox().empty():
            raise MergeError(f"{gds} cell {master} is empty")
    print(f"gds: replaced {len(masters)} abstracts from {args.gds}", flush=True)

    # Write the top cell and all below it
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    partial = args.out + ".partial"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    try:
        layout.write(partial, options)
        os.replace(partial, args.out)
    except (RuntimeError, OSError) as error:
        if os.path.exists(partial):
            os.remove(partial)
        raise MergeError(f"cannot write {args.out}: {error}")
    print(f"gds: wrote {args.out}, top cell {args.top}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MergeError as error:
        print(f"gds: {error}", file=sys.stderr)
        sys.exit(1)
