"""Deliberate test bug: one li1 wire of a bowl_ptm_1 port net is deleted from the built GDS.

The wire is the largest li1 rectangle of a port's net whose loss leaves a device contact off that net,
taking the ports in name order and leaving each pin's landing whole. Only the drawn li1 (67/20) is
cut, and li1.pin is left as drawn. The pin shapes cover only the landings, so the net is open whether
or not a reader takes li1.pin for li1.
"""

import sys

import klayout.db as db

GDS = "build/gds/bowl_ptm_1.gds"
CELL = "bowl_ptm_1"
LI1, LI1_LABEL = (67, 20), (67, 5)
MCON, MET1 = (67, 44), (68, 20)
LICON, POLY, DIFF = (66, 44), (66, 20), (65, 20)
PIN_HALF = 85


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def net_li1(li1, start, layers):
    """li1 joined to `start` through mcon and met1, and through licon to poly or to one source or drain."""
    mcon, met1, licon, poly, terminals = layers
    own = li1.interacting(start)
    while True:
        count = own.count()
        metal = met1.interacting(mcon.interacting(own))
        reached = poly.interacting(licon.interacting(own)) + terminals.interacting(licon.interacting(own))
        own = li1.interacting(own + mcon.interacting(metal) + licon.interacting(reached))
        if own.count() == count:
            return own


def main(path=GDS):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(CELL)
    if cell is None:
        sys.exit(f"{path} has no cell {CELL}")
    # drawn layers only
    li1_index = layout.find_layer(*LI1)
    licon = region(layout, cell, LICON)
    layers = (region(layout, cell, MCON), region(layout, cell, MET1), licon, region(layout, cell, POLY),
              region(layout, cell, DIFF) - region(layout, cell, POLY))
    li1 = region(layout, cell, LI1)
    rectangles = [shape for shape in cell.shapes(li1_index).each() if shape.is_box()
                  or (shape.is_polygon() and shape.polygon.is_box())]
    labels = sorted((shape.text_string, shape.text_trans.disp.x, shape.text_trans.disp.y)
                    for shape in cell.shapes(layout.find_layer(*LI1_LABEL)).each() if shape.is_text())

    # first rectangle that opens its net
    for name, x, y in labels:
        start = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        own = net_li1(li1, start, layers)
        contacts = licon.interacting(own)
        landing = db.Box(x - PIN_HALF, y - PIN_HALF, x + PIN_HALF, y + PIN_HALF)
        candidates = sorted((shape for shape in rectangles if (db.Region(shape.bbox()) - own).is_empty()),
                            key=lambda shape: (-shape.bbox().area(), shape.bbox().left, shape.bbox().bottom))
        for shape in candidates:
            if shape.bbox().overlaps(landing):
                continue
            rest = (li1 - db.Region(shape.bbox())).merged()
            left = net_li1(rest, start, layers)
            lost = contacts.interacting(rest) - licon.interacting(left)
            if lost.is_empty():
                continue
            box = shape.bbox()
            cell.shapes(li1_index).erase(shape)
            layout.write(path)
            print(f"{CELL}: deleted li1 {box} of {name}, which cut {lost.count()} contact(s) off the net")
            return 0
    sys.exit(f"{CELL}: no li1 rectangle of a port net opens it when deleted")


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
