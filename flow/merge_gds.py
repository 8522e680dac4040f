# Block GDS from the routed DEF and the cells' finished GDS

import argparse
import sys
from pathlib import Path

import klayout.db as klayout


class MergeError(Exception):
    pass


def read_def(path, lefs, technology):
    """The routed block, with the LEF outlines of its cells, in the layers of a KLayout technology."""
    tech = klayout.Technology()
    try:
        tech.load(str(technology))
    except RuntimeError as exc:
        raise MergeError(f"{technology}: {str(exc).splitlines()[0]}") from None
    options = tech.load_layout_options
    options.lefdef_config.lef_files = [str(Path(lef).resolve()) for lef in lefs]
    layout = klayout.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as exc:
        raise MergeError(f"{path}: {str(exc).splitlines()[0]}") from None
    return layout


def merge(def_path, design, lefs, cells, gds_folder, technology, output):
    layout = read_def(def_path, lefs, technology)
    top = layout.cell(design)
    if top is None:
        raise MergeError(f"{def_path}: no design {design}")

    # Name every cell the block places
    children = {layout.cell(index).name for index in top.each_child_cell()}
    placed = sorted(name for name in children if not name.startswith("VIA") and not name.endswith("_DEF_FILL"))
    for name in placed:
        if name not in cells:
            raise MergeError(f"{def_path}: cell {name} is not in the library ({', '.join(cells)})")
        path = Path(gds_folder) / f"{name}.gds"
        if not path.is_file():
            raise MergeError(f"{path}: the GDS of cell {name} is missing")
        layout.cell(name).clear()

    # Fill each cell from its finished GDS
    options = klayout.LoadLayoutOptions()
    options.cell_conflict_resolution = klayout.LoadLayoutOptions.CellConflictResolution.OverwriteCell
    for name in placed:
        path = Path(gds_folder) / f"{name}.gds"
        try:
            layout.read(str(path), options)
        except RuntimeError as exc:
            raise MergeError(f"{path}: {str(exc).splitlines()[0]}") from None

    # Keep the block's tree alone
    result = klayout.Layout()
    result.dbu = layout.dbu
    result.create_cell(design).copy_tree(top)
    for cell in result.each_cell():
        if cell.is_empty():
            raise MergeError(f"{def_path}: cell {cell.name} is empty after the merge")
    # Write no dates, so that the same sources give the same bytes
    save = klayout.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    result.write(str(output), save)
    return placed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge a routed DEF with the cells' GDS")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--design", required=True)
    parser.add_argument("--lef", action="append", default=[], required=True)
    parser.add_argument("--cells", required=True, help="the library's cells, separated by spaces")
    parser.add_argument("--gds", required=True, help="folder of the cells' finished GDS")
    parser.add_argument("--technology", required=True, help="KLayout technology file with the LEF/DEF layer map")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        placed = merge(
            arguments.def_path,
            arguments.design,
            arguments.lef,
            arguments.cells.split(),
            arguments.gds,
            arguments.technology,
            arguments.output,
        )
    except MergeError as exc:
        print(f"merge_gds: {exc}", file=sys.stderr)
        return 1
    print(f"merge_gds: wrote {arguments.output} with the GDS of {len(placed)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
