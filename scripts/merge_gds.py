"""Library GDS of every cell"""

import os
import sys

import klayout.db as db


class MergeError(Exception):
    pass


def merge(sources, target):
    """Copy each cell's GDS into one library; returns {cell: [(old name, new name)]}."""
    library = db.Layout()
    library.dbu = 0.001
    layouts = {}

    # read each cell and claim its top name
    for path in sources:
        cell = os.path.splitext(os.path.basename(path))[0]
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise MergeError(f"{path}: {error}") from None
        tops = [top.name for top in layout.top_cells()]
        if tops != [cell]:
            raise MergeError(f"{path}: the top cells are {tops or 'none'}, and should be {cell} alone")
        if abs(layout.dbu - library.dbu) > 1e-9:
            raise MergeError(f"{path}: database unit {layout.dbu} um, and the library's is {library.dbu} um")
        if cell in layouts:
            raise MergeError(f"{path}: a second top cell {cell}")
        layouts[cell] = layout
        library.create_cell(cell)

    # rename sub-cells whose names are taken, then copy each tree under its top
    renamed = {}
    for cell, layout in layouts.items():
        taken = {sub.name for sub in library.each_cell()} | {sub.name for sub in layout.each_cell()}
        renamed[cell] = []
        for sub in layout.each_cell():
            if sub.name != cell and library.cell(sub.name) is not None:
                count = 1
                while f"{sub.name}${count}" in taken:
                    count += 1
                renamed[cell].append((sub.name, f"{sub.name}${count}"))
                sub.name = f"{sub.name}${count}"
                taken.add(sub.name)
        library.cell(cell).copy_tree(layout.top_cell())

    # check that no two cells were merged
    tops = sorted(top.name for top in library.top_cells())
    if tops != sorted(layouts) or library.cells() != sum(layout.cells() for layout in layouts.values()):
        raise MergeError(f"the library holds {library.cells()} cells under the tops {tops}, "
                         f"and should hold {sum(layout.cells() for layout in layouts.values())} under {sorted(layouts)}")

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.gds2_libname = "escra"
    temporary = target + ".tmp"
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    try:
        library.write(temporary, options)
        os.replace(temporary, target)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
    return renamed


def main(argv):
    if len(argv) < 2:
        print("usage: merge_gds.py LIBRARY.gds CELL.gds...", file=sys.stderr)
        return 2
    target, sources = argv[0], argv[1:]
    try:
        renamed = merge(sources, target)
    except MergeError as error:
        print(f"merge_gds: {error}", file=sys.stderr)
        return 1
    for cell, names in renamed.items():
        for old, new in names:
            print(f"merge_gds: {cell}: sub-cell {old} renamed {new}, since another cell took the name")
    print(f"merge_gds: wrote {target} with {len(renamed)} cells: {' '.join(renamed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
