"""Writes the field-solver layout of a spiral test cell or of a straight bar, with its ports.

usage: prepare.py spiral CELL GDS OUT_GDS
       prepare.py bar METAL WIDTH LENGTH OUT_GDS

Only TopMetal1, TopVia2 and TopMetal2 are kept. Each port is a vertical sheet
from a lead end (the lower edge of its IND pin) down to a small ground patch
on the SUBGND sheet under the lead ends. A bar has a port at each end over a
ground patch under its whole length, so that its series inductance is the
line's plus both ports. A JSON file beside OUT_GDS names the ports.
"""

import json
import sys
from pathlib import Path

import klayout.db as db

IND, IND_PIN, IND_TEXT = (27, 0), (27, 2), (27, 25)
METALS = {"TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
LEAD_METAL = {"LA": "TopMetal2", "LB": "TopMetal1"}
PORT_LAYERS = {1: (201, 0), 2: (202, 0)}
SUBGND = (250, 0)
PATCH_REACH = 2.0  # um of ground patch around each lead end
PORT_DEPTH = 0.01  # um, the port is a line along x


class PrepareError(Exception):
    pass


def port_line(layout, cell, number, left, right, y):
    unit = layout.dbu
    box = db.DBox(left, y, right, y + PORT_DEPTH)
    cell.shapes(layout.layer(*PORT_LAYERS[number])).insert(box.to_itype(unit))


def spiral(cell_name, gds, out):
    source = db.Layout()
    if not Path(gds).is_file():
        raise PrepareError(f"no layout at {gds}")
    try:
        source.read(str(gds))
    except RuntimeError as error:
        raise PrepareError(f"cannot read {gds}: {error}") from None
    if not source.has_cell(cell_name):
        raise PrepareError(f"{gds} has no cell {cell_name}")
    top = source.cell(cell_name)
    unit = source.dbu

    marker = db.Region(top.begin_shapes_rec(source.layer(*IND)))
    marker.merge()
    if marker.count() != 1:
        raise PrepareError(f"{cell_name} holds {marker.count()} IND markers, one spiral is expected")

    # IND pins, whose lower edges are the lead ends
    pin_boxes = list(db.Region(top.begin_shapes_rec(source.layer(*IND_PIN))).each())
    pins = {}
    texts = top.begin_shapes_rec(source.layer(*IND_TEXT))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text() and shape.text.string in LEAD_METAL:
            point = texts.trans() * shape.text.position()
            holding = [polygon.bbox() for polygon in pin_boxes if polygon.bbox().contains(point)]
            if len(holding) != 1:
                raise PrepareError(f"{cell_name}: the {shape.text.string} text is not on one IND pin")
            pins[shape.text.string] = holding[0]
        texts.next()
    if set(pins) != set(LEAD_METAL):
        raise PrepareError(f"{cell_name}: IND pins {sorted(pins)} found, LA and LB are expected")

    layout = db.Layout()
    layout.dbu = unit
    cell = layout.create_cell(cell_name)
    for name, layer in METALS.items():
        region = db.Region(top.begin_shapes_rec(source.layer(*layer)))
        region.merge()
        if name != "TopVia2" and region.is_empty():
            raise PrepareError(f"{cell_name} has no {name}")
        cell.shapes(layout.layer(*layer)).insert(region)

    ends = {}
    for key, box in pins.items():
        ends[key] = (box.left * unit, box.right * unit, box.bottom * unit)
    bottom = min(end for _, _, end in ends.values())
    if any(abs(end - bottom) > unit / 2 for _, _, end in ends.values()):
        raise PrepareError(f"{cell_name}: the lead ends do not line up")
    for number, key in enumerate(("LA", "LB"), start=1):
        left, right, end = ends[key]
        port_line(layout, cell, number, left, right, end)

    # GROUND PATCH
    left = min(value[0] for value in ends.values()) - PATCH_REACH
    right = max(value[1] for value in ends.values()) + PATCH_REACH
    patch = db.DBox(left, bottom - PATCH_REACH, right, bottom + PATCH_REACH)
    cell.shapes(layout.layer(*SUBGND)).insert(patch.to_itype(unit))

    marker_bottom = marker.bbox().bottom * unit
    ports = [
        {"number": 1, "pin": "LA", "metal": LEAD_METAL["LA"], "width": ends["LA"][1] - ends["LA"][0]},
        {"number": 2, "pin": "LB", "metal": LEAD_METAL["LB"], "width": ends["LB"][1] - ends["LB"][0]},
    ]
    write(layout, out, {"kind": "spiral", "cell": cell_name, "ports": ports,
                        "lead_past_marker": round(marker_bottom - bottom, 4)})


def bar(metal, width, length, out):
    if metal not in LEAD_METAL.values():
        raise PrepareError(f"a bar is drawn on TopMetal1 or TopMetal2, not {metal}")
    try:
        width, length = float(width), float(length)
    except ValueError:
        raise PrepareError(f"bar width and length must be numbers, got {width} and {length}") from None
    if width <= 0 or length <= 0:
        raise PrepareError("bar width and length must be positive")
    layout = db.Layout()
    layout.dbu = 0.001
    name = f"bar_{metal.lower()}_{length:g}"
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*METALS[metal])).insert(db.DBox(0, 0, width, length).to_itype(layout.dbu))
    port_line(layout, cell, 1, 0, width, 0)
    port_line(layout, cell, 2, 0, width, length)
    patch = db.DBox(-PATCH_REACH, -PATCH_REACH, width + PATCH_REACH, length + PATCH_REACH)
    cell.shapes(layout.layer(*SUBGND)).insert(patch.to_itype(layout.dbu))
    ports = [{"number": number, "pin": end, "metal": metal, "width": width}
             for number, end in ((1, "near"), (2, "far"))]
    write(layout, out, {"kind": "bar", "cell": name, "ports": ports, "length": length})


def write(layout, out, description):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    out.with_suffix(".json").write_text(json.dumps(description, indent=1) + "\n")


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "spiral":
            spiral(*argv[2:])
        elif len(argv) == 6 and argv[1] == "bar":
            bar(*argv[2:])
        else:
            raise SystemExit(__doc__.strip().splitlines()[2] + "\n" + __doc__.strip().splitlines()[3])
    except PrepareError as error:
        raise SystemExit(f"em prepare: {error}")


if __name__ == "__main__":
    main(sys.argv)
