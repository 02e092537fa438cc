# ============================================================================
# rhigh_layers.py  Add nSD and EXTBlock to Magic's rhigh cells
# ============================================================================

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# nSD and EXTBlock enclose the poly of the body and its heads by this, as
# the kit's rhigh PCell draws them
ENCLOSURE_UM = 0.18


def mend(path):
    layout = db.Layout()
    layout.read(path)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    mended = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        body = db.Region()
        for layer in (GATPOLY, POLYRES):
            index = layout.find_layer(*layer)
            if index is not None:
                body += db.Region(cell.shapes(index))
        if body.is_empty():
            raise SystemExit(f"{path}: rhigh cell {cell.name} holds no poly")
        box = body.bbox().enlarged(grow, grow)
        for layer in (NSD, EXTBLOCK):
            cell.shapes(layout.layer(*layer)).insert(box)
        mended += 1
    layout.write(path)
    return mended


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rhigh_layers.py CELL.gds")
    print(f"{sys.argv[1]}: nSD and EXTBlock added to {mend(sys.argv[1])} rhigh cells")
