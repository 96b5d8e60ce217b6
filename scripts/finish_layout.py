"""Layout finishing for Magic's GDS

Magic writes the kit's rppd resistors without the EXTBlock layer, which the
kit's LVS and signoff take as the mark of a resistor. Add it over the
whole implant of each resistor cell, body and contact heads.
"""

import argparse
import sys

import klayout.db as db

PSD = (14, 0)
RESISTOR_BODY = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    psd = layout.layer(*PSD)
    body = layout.layer(*RESISTOR_BODY)
    block = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        implant = db.Region(cell.shapes(psd)).bbox()
        marker = db.Region(cell.shapes(body)).bbox()
        if implant.empty() or marker.empty():
            continue
        cell.shapes(block).insert(implant)
        count += 1
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Adds the layers that Magic leaves out of the kit's resistors.")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(arguments.gds)
    count = add_extblock(layout)
    layout.write(arguments.gds)
    print(f"added EXTBlock to {count} resistor cells in {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
