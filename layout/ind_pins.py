"""Adds the IND pin shapes and texts that the kit's LVS deck needs to every spiral in a GDS, in place.

Magic writes the IND marker (27/0) but has no layer for IND pins (27/2), IND
texts (27/25) or the device text (63/0). Each spiral cell carries LA and LB
labels on the lead metal just past the lower edge of its IND marker; here a
pin box is drawn across that edge on each lead and the marker is named
inductor2.
"""

import sys

import klayout.db as db

IND, IND_PIN, IND_TEXT, DEVICE_TEXT = (27, 0), (27, 2), (27, 25), (63, 0)
LEAD_TEXTS = {"LA": [(134, 25), (134, 2)], "LB": [(126, 25), (126, 2)]}
LEAD_METALS = {"LA": (134, 0), "LB": (126, 0)}
PIN_REACH = 1.0  # um on each side of the marker edge


def mark(layout, cell):
    markers = db.Region(cell.shapes(layout.layer(*IND)))
    markers.merge()
    if markers.is_empty():
        return 0
    if markers.count() != 1:
        raise SystemExit(f"ind_pins: {cell.name} holds {markers.count()} IND markers, one spiral a cell is expected")
    box = markers.bbox()
    reach = round(PIN_REACH / layout.dbu)
    band = db.Region(db.Box(box.left, box.bottom - reach, box.right, box.bottom + reach))
    for text, layers in LEAD_TEXTS.items():
        points = [shape.text.position() for layer in layers for shape in cell.shapes(layout.layer(*layer)).each()
                  if shape.is_text() and shape.text.string == text]
        if len(points) != 1:
            raise SystemExit(f"ind_pins: {cell.name} has {len(points)} {text} labels on its lead metal, one is expected")
        metal = db.Region(cell.shapes(layout.layer(*LEAD_METALS[text])))
        metal.merge()
        lead = metal.interacting(db.Region(db.Box(points[0], points[0]).enlarged(1, 1)))
        pin = (lead & band).bbox()
        if pin.empty() or pin.bottom > box.bottom or pin.top < box.bottom:
            raise SystemExit(f"ind_pins: the {text} lead of {cell.name} does not cross the lower edge of its IND marker")
        cell.shapes(layout.layer(*IND_PIN)).insert(pin)
        cell.shapes(layout.layer(*IND_TEXT)).insert(db.Text(text, db.Trans(pin.center())))
    cell.shapes(layout.layer(*DEVICE_TEXT)).insert(db.Text("inductor2", db.Trans(box.center())))
    return 1


def main(path):
    layout = db.Layout()
    layout.read(path)
    for cell in layout.each_cell():
        mark(layout, cell)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ind_pins.py GDS")
    main(sys.argv[1])
