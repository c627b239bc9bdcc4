# ----------------------------------------------------------------------------
# via_count.py    Counts the via cuts of each level inside a box
# ----------------------------------------------------------------------------

"""Usage: $PYTHON_EXE tools/via_count.py GDS CELL X1 Y1 X2 Y2 (um)"""

import sys

import klayout.db as db

VIAS = (("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125), ("TopVia2", 133))


def count(path, cell_name, box):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"{path}: no cell {cell_name}")
    window = db.DBox(*box).to_itype(layout.dbu)
    counts = {}
    for name, number in VIAS:
        index = layout.find_layer(number, 0)
        cuts = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        counts[name] = (cuts.merged() & db.Region(window)).count()
    return counts


if __name__ == "__main__":
    if len(sys.argv) != 7:
        raise SystemExit(__doc__)
    found = count(sys.argv[1], sys.argv[2], [float(v) for v in sys.argv[3:]])
    print(" ".join(f"{name}={number}" for name, number in found.items()))
