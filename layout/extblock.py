# ------------------------------------------------------------------------------
# extblock.py    EXTBlock over the rppd resistors of a GDS
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

POLY = (5, 0)
POLY_RESISTOR = (128, 0)
HEAT_MARKER = (52, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18
MERGE_UM = 0.155


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    bodies = region(HEAT_MARKER)
    if bodies.is_empty():
        sys.exit(f"{path}: no resistor markers on {HEAT_MARKER}")
    resistors = (region(POLY) + region(POLY_RESISTOR)).merged().interacting(bodies)

    grow = int(round(ENCLOSURE_UM / layout.dbu))
    merge = int(round(MERGE_UM / layout.dbu))
    block = resistors.sized(grow).sized(merge).sized(-merge)

    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return len(resistors)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    print(f"EXTBlock over {add_extblock(sys.argv[1])} resistors")
