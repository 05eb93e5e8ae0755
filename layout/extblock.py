"""Add EXTBlock (111/0) over every rppd that Magic wrote, in place.

Magic's IHP generator draws rppd without EXTBlock, which the kit's DRC and LVS
decks expect over the whole pSD area of the resistor. Each generated resistor is
its own cell named rppd_*, so its pSD shapes are copied to EXTBlock there.
"""
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd_")]
    for cell in resistors:
        if psd is None or cell.shapes(psd).is_empty():
            sys.exit(f"{path}: {cell.name} has no pSD to cover")
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
    layout.write(path)
    print(f"{path}: EXTBlock on {len(resistors)} rppd cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    main(sys.argv[1])
