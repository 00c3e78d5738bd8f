"""Add EXTBlock over every rppd body, which Magic's GDS lacks."""
import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK = 14, 128, 111


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd, polyres, extblock = (layout.layer(number, 0) for number in (PSD, POLYRES, EXTBLOCK))
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if not bodies.is_empty():
            cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).interacting(bodies))
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE.gds TARGET.gds")
    main(sys.argv[1], sys.argv[2])
