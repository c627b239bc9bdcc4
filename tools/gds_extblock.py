# ----------------------------------------------------------------------------
# gds_extblock.py    Adds EXTBlock and pSD over every rppd in a GDS
# ----------------------------------------------------------------------------

"""Usage: $PYTHON_EXE tools/gds_extblock.py GDS [GDS ...]"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def mend(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    grow = int(round(0.18 / layout.dbu))
    block = layout.layer(*EXTBLOCK)
    psd = layout.layer(*PSD)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        # Block and implant cover the resistor's poly and heads with 0.18 um
        # to spare. Magic leaves the implant out of the resistor when it
        # writes the driver above the unit.
        region = db.Region(cell.shapes(poly))
        if region.is_empty():
            raise SystemExit(f"{path}: {cell.name} has no poly")
        cover = db.Box(region.bbox()).enlarged(grow, grow)
        cell.shapes(block).clear()
        cell.shapes(block).insert(cover)
        if cell.shapes(psd).is_empty():
            cell.shapes(psd).insert(cover)
        count += 1
    layout.write(path)
    return count


def main(paths):
    for path in paths:
        print(f"{path}: EXTBlock on {mend(path)} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1:])
