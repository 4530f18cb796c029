"""Our own extraction of a cell that holds spirals, which Magic cannot extract as inductors.

usage: own.py [--rc | --resistance NETS] [--style STYLE] [--routes FILE] [--coupling] [--gate-resistance NETS] [--without silicon] CELL GDS STUB_GDS SCHEMATIC OUT_SPICE

Magic extracts the stub layout (each spiral reduced to its lead ends) flat
with capacitance. With --rc it adds the wire resistance of every net, and
with --resistance that of the nets named (comma separated), whose like
fingers are then joined in tiles and whose pieces without a terminal are
taken out of the network. Each spiral joins its net at the piece nearest
its lead. Each spiral cell is extracted alone for its metal capacitance to
substrate. Each spiral then becomes an inductor2 line with cpar = 0, sized
from the drawn geometry as read here and valued by fortank/spiral.tcl, with
half of its metal capacitance on each terminal, through the model's silicon
network. A drawn spiral must have a schematic inductor2 with its w, s and d
whose turns and leads agree within 1 %, because the kit's LVS deck does not
compare the leads. Like fingers are joined into one instance with m, the
fingers whose gates are on the nets named by --gate-resistance (comma
separated) get rfmode 1, the inductance of the routes that the layout lists (--routes)
goes into the spirals they end on, and with --coupling the coupling of
every pair of spirals at their drawn places goes to OUT with
.coupling.spice for its suffix. --without silicon puts the spirals' metal
capacitance straight on the substrate, for studies.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

HERE = Path(__file__).resolve().parent
MODEL = HERE.parent / "fortank" / "spiral.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
IND, IND_PIN, IND_TEXT, TM1, TM2 = (27, 0), (27, 2), (27, 25), (126, 0), (134, 0)
PIN_LAYERS = {"LA": ("metal7", TM2), "LB": ("metal6", TM1)}
MAGIC_MINUTES = 10
AGREE = 0.01
# The kit's fill-obstruction layers (datatype 23), which Magic reads back as
# tiles beside the metal. They are no conductor, yet they hid most of the
# fringe from Magic (spiral_1t: 10.4 fF with them, 29.1 fF without).
FILL_OBSTRUCTION = 23


class ExtractionError(Exception):
    pass


# READING THE DRAWN SPIRAL

def runs(region, line):
    """The (start, end) intervals, in dbu, where a horizontal line crosses the region."""
    cut = region & db.Region(line)
    cut.merge()
    return sorted((box.left, box.right) for box in (polygon.bbox() for polygon in cut.each()))


def read_spiral(layout, cell):
    """w, s, d, turns and both leads (um) of the spiral drawn in cell.

    Widths and spaces are read where the centre lines cross the left, right and
    upper sides; the diagonals and the lower side, which holds the bridges, are
    not read. The turns are counted as TopMetal2 pieces under the IND marker and
    as crossings on each of those sides, and the counts must agree.
    """
    unit = layout.dbu
    marker = db.Region(cell.begin_shapes_rec(layout.layer(*IND)))
    marker.merge()
    if marker.count() != 1:
        raise ExtractionError(f"{cell.name} holds {marker.count()} IND markers, one is expected")
    top_metal = db.Region(cell.begin_shapes_rec(layout.layer(*TM2))) & marker
    top_metal.merge()
    pieces = top_metal.count()
    if pieces == 0:
        raise ExtractionError(f"{cell.name} has no TopMetal2 under its IND marker")

    extent = top_metal.bbox()
    outer = extent.width()
    centre = extent.top - outer // 2
    crossings = runs(top_metal, db.Box(extent.left - 1, centre, extent.right + 1, centre + 1))
    middle = (extent.left + extent.right) / 2
    left = [run for run in crossings if run[1] <= middle]
    right = [run for run in crossings if run[0] >= middle]
    if len(left) != len(right) or len(left) != pieces:
        raise ExtractionError(f"{cell.name}: {pieces} TopMetal2 pieces but {len(left)} and {len(right)} "
                              "turns cross the centre line on the left and the right")
    # Upper side as (start, end) counted down from the top, so that the outer turn comes first.
    middle_x = (extent.left + extent.right) // 2
    cut = top_metal & db.Region(db.Box(middle_x, centre, middle_x + 1, extent.top + 1))
    cut.merge()
    upper = sorted((extent.top - box.top, extent.top - box.bottom) for box in (polygon.bbox() for polygon in cut.each()))
    if len(upper) != pieces:
        raise ExtractionError(f"{cell.name}: {pieces} TopMetal2 pieces but {len(upper)} turns cross the upper centre line")
    widths = [end - start for start, end in left + right + upper]
    spaces = []
    for side in (left, right, upper):
        spaces += [side[n + 1][0] - side[n][1] for n in range(len(side) - 1)]
    inner = right[0][0] - left[-1][1]
    if pieces == 1:
        # One turn has no turn-to-turn space; its drawn s is the gap that breaks the ring.
        flat = extent.top - outer + widths[0] // 2
        ends = runs(top_metal, db.Box(extent.left - 1, flat, extent.right + 1, flat + 1))
        if len(ends) != 2:
            raise ExtractionError(f"{cell.name}: one turn should cross its lower flat twice, not {len(ends)} times")
        spaces = [ends[1][0] - ends[0][1]]

    # The leads run from the octagon's lower edge and from the underpass to the marker's lower edge.
    octagon_bottom = extent.top - outer
    marker_bottom = marker.bbox().bottom
    lower_metal = db.Region(cell.begin_shapes_rec(layout.layer(*TM1))) & marker
    lower_metal.merge()
    pins = pin_boxes(layout, cell)
    outer_lead = octagon_bottom - marker_bottom
    underpass = lower_metal.interacting(db.Region(pins["LB"]))
    if underpass.count() != 1:
        raise ExtractionError(f"{cell.name}: the LB pin touches {underpass.count()} TopMetal1 leads, one is expected")
    inner_lead = underpass.bbox().top - marker_bottom

    return {
        "w": min(widths) * unit,
        "s": min(spaces) * unit,
        "d": inner * unit,
        "turns": pieces,
        "lead_a": outer_lead * unit,
        "lead_b": inner_lead * unit,
    }


def pin_boxes(layout, cell):
    """{LA: box, LB: box} of the IND pins, in the cell's own dbu."""
    boxes = [shape.box for shape in cell.shapes(layout.layer(*IND_PIN)).each() if shape.is_box()]
    found = {}
    for shape in cell.shapes(layout.layer(*IND_TEXT)).each():
        if shape.is_text() and shape.text.string in PIN_LAYERS:
            point = shape.text.position()
            holding = [box for box in boxes if box.contains(point)]
            if len(holding) != 1:
                raise ExtractionError(f"{cell.name}: the {shape.text.string} text is not on one IND pin")
            found[shape.text.string] = holding[0]
    if set(found) != set(PIN_LAYERS):
        raise ExtractionError(f"{cell.name}: IND pins {sorted(found)} found, LA and LB are expected")
    return found


def spirals(path, top_name):
    """Every placed spiral: its cell, its sizes and where its terminals are in the top cell (um)."""
    if not Path(path).is_file():
        raise ExtractionError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(top_name):
        raise ExtractionError(f"{path} has no cell {top_name}")
    top = layout.cell(top_name)
    coils = {index for index in [top.cell_index(), *top.called_cells()]
             if not layout.cell(index).shapes(layout.layer(*IND)).is_empty()}
    found = []
    placements = [(top.cell_index(), db.ICplxTrans())] if top.cell_index() in coils else []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        if iterator.inst_cell().cell_index() in coils:
            placements.append((iterator.inst_cell().cell_index(), iterator.trans() * iterator.inst_trans()))
        iterator.next()
    for number, (index, trans) in enumerate(placements):
        cell = layout.cell(index)
        sizes = read_spiral(layout, cell)
        terminals = {}
        for key, box in pin_boxes(layout, cell).items():
            # A point on the lead just outside the marker, which the stub keeps too.
            inside = db.Point(box.center().x, box.bottom + (box.height() // 4))
            point = trans * inside
            terminals[key] = (point.x * layout.dbu, point.y * layout.dbu)
        outer = sizes["d"] + 2 * sizes["turns"] * sizes["w"] + 2 * (sizes["turns"] - 1) * sizes["s"]
        middle = db.DPoint(outer / 2, outer / 2)
        placed = (trans * db.Point(round(middle.x / layout.dbu), round(middle.y / layout.dbu)))
        found.append({"name": f"L{number + 1}", "cell": cell.name, "sizes": sizes, "terminals": terminals,
                      "centre": (placed.x * layout.dbu, placed.y * layout.dbu), "angle": trans.angle})
    return found


# MAGIC

def magic(script, folder, **settings):
    env = dict(os.environ, **{key: str(value) for key, value in settings.items()}, OUT=str(folder))
    try:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(HERE / script)],
                             stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env,
                             timeout=MAGIC_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"Magic did not finish {script} in {MAGIC_MINUTES} minutes") from None
    (Path(folder) / f"{Path(script).stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ExtractionError(f"Magic failed on {script}: {run.stderr.strip()[-400:]}")


def elements(path):
    """Netlist lines of a flat ext2spice file, without comments."""
    if not Path(path).is_file():
        raise ExtractionError(f"Magic wrote no netlist at {path}")
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if line and not line.startswith("*") and not line.lower().startswith((".end", ".subckt", ".option")):
            lines.append(line)
    return lines


def pieces(folder, top):
    """{net: [(piece, x, y)]} of the wire pieces that extresist wrote (um); a net left whole has none."""
    path = Path(folder) / f"{top}_flat.res.ext"
    if not path.is_file():
        raise ExtractionError(f"Magic wrote no wire pieces for {top} ({path.name})")
    found = {}
    scale = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "scale":
            scale = float(words[3]) / 100
        elif words and words[0] == "rnode":
            if scale is None or len(words) < 6:
                raise ExtractionError(f"cannot read the wire piece line '{line}' of {path.name}")
            piece = words[1].strip('"')
            net = piece.rsplit(".", 1)[0]
            found.setdefault(net, []).append((piece, float(words[4]) * scale, float(words[5]) * scale))
    return found


def weights(folder, top):
    """{piece: its share of its net's capacitance} from the node capacitance that extresist wrote for each piece."""
    path = Path(folder) / f"{top}_flat.res.ext"
    if not path.is_file():
        raise ExtractionError(f"Magic wrote no wire pieces for {top} ({path.name})")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "rnode":
            try:
                found[renamed(words[1].strip('"'))] = float(words[3])
            except (IndexError, ValueError):
                raise ExtractionError(f"cannot read the wire piece line '{line}' of {path.name}") from None
    totals = {}
    for piece, value in found.items():
        totals[base(piece)] = totals.get(base(piece), 0.0) + value
    return {piece: value / totals[base(piece)] if totals[base(piece)] > 0 else 0.0 for piece, value in found.items()}


# CAPACITANCE ON WIRE PIECES
# extresist writes each piece's share of its net's whole capacitance to the
# substrate, although ext2spice still writes the coupling capacitors too:
# tank's pieces held 329 fF to VSS where the plain extraction has 18 fF to
# VSS and 255 fF to VDD. So the capacitors come from Magic's extraction
# without resistance, and each one on a net with pieces is spread over them
# by their shares. A capacitor between two such nets goes from each piece
# of the net with fewer pieces to the nearest piece of the other. The
# substrate's net gets no share, so its capacitors stay on its own node.

def spread(capacitors, found, shares):
    """Capacitor lines of the plain extraction spread over the wire pieces of the nets that have them."""
    pieces_of = {}
    for net, held in found.items():
        held = [(renamed(piece), x, y) for piece, x, y in held]
        if sum(shares.get(piece, 0.0) for piece, _, _ in held) > 0:
            pieces_of[renamed(net)] = held
    partners = {}

    def nearest_pieces(spread_net, other):
        if (spread_net, other) not in partners:
            here = np.array([(x, y) for _, x, y in pieces_of[spread_net]])
            there = np.array([(x, y) for _, x, y in pieces_of[other]])
            names = [piece for piece, _, _ in pieces_of[other]]
            closest = [int(np.argmin(((there - point) ** 2).sum(axis=1))) for point in here]
            partners[(spread_net, other)] = [names[index] for index in closest]
        return partners[(spread_net, other)]

    written = []
    for line in capacitors:
        words = line.split()
        first, second, value = words[1], words[2], number(words[3])
        ends = [end for end in (first, second) if end in pieces_of]
        if not ends:
            written.append(line)
            continue
        if len(ends) == 2:
            ends.sort(key=lambda net: (len(pieces_of[net]), net))
        spread_net = ends[0]
        other = second if spread_net == first else first
        held = pieces_of[spread_net]
        chosen = nearest_pieces(spread_net, other) if other in pieces_of else [other] * len(held)
        for (piece, _, _), partner in zip(held, chosen):
            share = shares.get(piece, 0.0)
            if share > 0:
                written.append(f"Cs{len(written)} {piece} {partner} {value * share:.6g}")
    return written


def nearest(net, point, found):
    """The piece of net closest to point, or the net itself where extresist left it whole."""
    if net not in found:
        return net
    x, y = point
    return min(found[net], key=lambda piece: (piece[1] - x) ** 2 + (piece[2] - y) ** 2)[0]


PIECE = re.compile(r"^(\S+)\.([nt]\d+)$")


def renamed(line):
    """A netlist line with extresist's NET.nK pieces written NET__nK, as ngspice reads a dot as hierarchy."""
    return " ".join(PIECE.sub(r"\1__\2", word) for word in line.split())


# FINGERS
# Magic extracts every finger of an array as its own transistor. Fingers
# on the same nets (or wire pieces) with the same sizes are written as one
# instance with m, which the kit's model takes into its multiplier and into
# the spread of its mismatch (over the square root of m), so the netlist
# simulates in seconds instead of minutes. Nothing else changes: with wire
# resistance the fingers of an array meet their nets at different pieces
# and stay apart.

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIDES = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}


def transistor(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or words[5] not in TRANSISTORS:
        return None
    values = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not text:
            raise ExtractionError(f"cannot read the transistor line '{line}'")
        values[key] = text
    return words[0], words[1:5], words[5], values


def facing(nets, values):
    """A finger with its drain and source in the order that sorts first, with its sides to match."""
    swapped = [nets[2], nets[1], nets[0], nets[3]]
    turned = {SIDES.get(key, key): text for key, text in values.items()}
    if (swapped, sorted(turned.items())) < (list(nets), sorted(values.items())):
        return swapped, turned
    return list(nets), values


def merged(lines):
    """The lines with like fingers joined into one instance with m, transistors first."""
    others, groups = [], {}
    for line in lines:
        found = transistor(line)
        if not found:
            others.append(line)
            continue
        name, nets, model, values = found
        if "m" in values:
            raise ExtractionError(f"{name} already has m = {values['m']}")
        nets, values = facing(nets, values)
        key = (model, tuple(nets), tuple(sorted(values.items())))
        groups.setdefault(key, []).append(name)
    written = []
    for (model, nets, values), names in groups.items():
        words = [names[0], *nets, model] + [f"{key}={text}" for key, text in values]
        if len(names) > 1:
            words.append(f"m={len(names)}")
        written.append(" ".join(words))
    return written + others


# FINGER TILES
# With the wire resistance of named nets (--resistance), Magic puts every
# finger on wire pieces of its own, and the block's fingers apart took the
# sp bench minutes a point. The rows of every array in our layouts run along
# x, so fingers of one kind whose terminals lie in one tile of 60 um along
# the row and 1 um across it are joined at one node for each terminal. That
# shorts only the row's own bar between the straps that feed it, each
# under fingers of about a kilohm, and a test holds the block's narrow-mode
# loop with its fingers joined to the one with every finger apart.
TILE = (60.0, 1.0)
# The metals' largest temperature coefficient in the Process Specification
# (TopMetal2, 3800 ppm/K, against 3400 to 3700 for the others), so that no
# wire is too cool at 125 C. Vias and contacts have no coefficient given.
WIRE_TC = 3.8e-3


def base(node):
    return node.split("__")[0]


def tiled(lines, found, tile=TILE):
    """(lines with the pieces of like fingers in one tile joined, fingers on pieces, tiles)."""
    places = {renamed(piece): (x, y) for held in found.values() for piece, x, y in held}
    groups = {}
    for line in lines:
        finger = transistor(line)
        if not finger:
            continue
        name, nets, model, values = finger
        held = [net for net in (nets[0], nets[2], nets[3]) if net in places]
        if not held:
            continue
        if (base(nets[2]), base(nets[0])) < (base(nets[0]), base(nets[2])):
            nets = [nets[2], nets[1], nets[0], nets[3]]
            values = {SIDES.get(key, key): text for key, text in values.items()}
        x, y = places[held[0]]
        key = (model, tuple(base(net) for net in nets), tuple(sorted(values.items())),
               int(x // tile[0]), int(y // tile[1]))
        groups.setdefault(key, []).append(nets)

    joined = {}

    def root(node):
        while joined.get(node, node) != node:
            node = joined[node]
        return node

    for members in groups.values():
        for index in (0, 1, 2, 3):
            held = sorted({nets[index] for nets in members if nets[index] in places})
            for node in held[1:]:
                first, other = root(held[0]), root(node)
                if first != other:
                    joined[max(first, other)] = min(first, other)

    written = []
    for line in lines:
        words = line.split()
        words = [words[0]] + [root(word) if word in places else word for word in words[1:]]
        if words[0][0] in "Rr" and words[1] == words[2]:
            continue
        written.append(" ".join(words))
    return written, sum(len(members) for members in groups.values()), len(groups)


# WIRE NODES
# extresist leaves thousands of pieces on a large net, and the sp bench's
# time grows with the node count. Every piece that holds no device terminal
# or port is taken out of the resistor network exactly (the Schur
# complement of the network's conductance matrix). The capacitors of a
# piece taken out go to the kept piece that sets most of its voltage. That
# moves nothing that matters, because such a piece's own time constant (a
# few ohm with a few fF) is three decades under 1/(2 pi 30 GHz).

def reduced(lines, ports, found):
    """(lines with the wire pieces that hold no terminal taken out, pieces before, pieces after)."""
    places = {renamed(piece) for held in found.values() for piece, _, _ in held}
    resistors, capacitors, fixed, others = [], [], set(ports), []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "R" and len(words) == 4 and words[1] in places and words[2] in places:
            value = number(words[3])
            if value <= 0:
                raise ExtractionError(f"the wire resistor '{line}' is not above zero")
            resistors.append((words[1], words[2], value))
        elif kind == "C" and len(words) == 4:
            capacitors.append(words)
        else:
            fixed.update(words[1:])
            others.append(line)
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)})
    index = {node: position for position, node in enumerate(nodes)}
    kept = {node for node in nodes if node not in places or node in fixed}

    # A wire island with no terminal keeps one piece, so that the elimination stays regular.
    neighbours = {node: set() for node in nodes}
    for first, second, _ in resistors:
        neighbours[first].add(second)
        neighbours[second].add(first)
    seen = set()
    for node in nodes:
        if node in seen:
            continue
        island, stack = {node}, [node]
        while stack:
            for other in neighbours[stack.pop()]:
                if other not in island:
                    island.add(other)
                    stack.append(other)
        seen |= island
        if not island & kept:
            kept.add(min(island))

    size = len(nodes)
    matrix = np.zeros((size, size))
    for first, second, value in resistors:
        one, other = index[first], index[second]
        matrix[one, one] += 1.0 / value
        matrix[other, other] += 1.0 / value
        matrix[one, other] -= 1.0 / value
        matrix[other, one] -= 1.0 / value
    keep = [index[node] for node in nodes if node in kept]
    drop = [index[node] for node in nodes if node not in kept]
    names = [nodes[position] for position in keep]
    if drop:
        transfer = -np.linalg.solve(matrix[np.ix_(drop, drop)], matrix[np.ix_(drop, keep)])
        kept_matrix = matrix[np.ix_(keep, keep)] + matrix[np.ix_(keep, drop)] @ transfer
    else:
        transfer = np.zeros((0, len(keep)))
        kept_matrix = matrix[np.ix_(keep, keep)]

    written = []
    for one in range(len(keep)):
        for other in range(one + 1, len(keep)):
            value = -kept_matrix[one, other]
            if value > 0:
                written.append(f"Rw{len(written)} {names[one]} {names[other]} {1.0 / value:.9g}")

    # Each piece taken out hands its capacitors to the kept piece that sets
    # most of its voltage, and these and the spread ones (Cs) are summed for
    # each pair of nodes. Any other capacitor between kept nodes stays as it is.
    nearest = {nodes[position]: names[int(np.argmax(transfer[row]))] for row, position in enumerate(drop)}
    summed = {}
    for name, first, second, value in capacitors:
        if first not in nearest and second not in nearest and not name.startswith("Cs"):
            written.append(f"{name} {first} {second} {value}")
            continue
        ends = tuple(sorted((nearest.get(first, first), nearest.get(second, second))))
        if ends[0] != ends[1]:
            summed[ends] = summed.get(ends, 0.0) + number(value)
    written += [f"Cw{count} {one} {other} {value:.6g}" for count, ((one, other), value) in enumerate(sorted(summed.items()))]
    return others + written, len([node for node in nodes if node in places]), len([node for node in names if node in places])


def warm(lines):
    """The wire resistors that reduced wrote, with the metals' temperature coefficient."""
    return [f"{line} tc1={WIRE_TC}" if line.startswith("Rw") else line for line in lines]


# FLOATING NODES
# Magic gives each rppd body a node of its own, joined to nothing but its
# coupling capacitors, and such a node leaves the DC operating point
# singular. Those capacitors are dropped and counted in the netlist's
# header, because a node in series between two small capacitors carries
# next to nothing.

def floating(lines, ports):
    """(kept lines, dropped capacitor lines, the dropped nodes) for nodes that touch only capacitors."""
    kinds = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "Cc":
            nets = words[1:3]
        else:
            found = transistor(line)
            nets = found[1] if found else [word for word in words[1:] if "=" not in word][:-1]
        for net in nets:
            kinds.setdefault(net, set()).add(words[0][0].upper())
    nodes = {net for net, kind in kinds.items() if kind == {"C"} and net not in ports}
    kept = [line for line in lines if not (line[0] in "Cc" and set(line.split()[1:3]) & nodes)]
    dropped = [line for line in lines if line[0] in "Cc" and set(line.split()[1:3]) & nodes]
    return kept, dropped, sorted(nodes)


# ROUTES
# The layout writes each RF route's centre lines and the terminals at its
# far end (layout/NAME.routes). A route that ends on a spiral's terminal,
# with nothing between, is carried in that spiral's series inductance ls,
# which is exact. signoff takes no inductor outside a kit device into our
# extraction, so a route that ends on fingers or a MIM plate is computed and
# listed in the header, and stands in the route study alone.

def read_routes(path):
    """[{name, net, far, segments}] of a routes file; a garbled line stops the extraction."""
    if not Path(path).is_file():
        raise ExtractionError(f"no routes file at {path}")
    routes = []
    for row, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "route" and len(words) >= 5 and words[3] in ("spiral", "fingers", "mim"):
            routes.append({"name": words[1], "net": words[2], "far": words[3:], "segments": []})
        elif words[0] == "segment" and len(words) == 7 and routes:
            routes[-1]["segments"].append(words[1:])
        else:
            raise ExtractionError(f"cannot read line {row} of {path}: '{line}'")
    if not routes or any(not route["segments"] for route in routes):
        raise ExtractionError(f"{path} holds a route without segments, or no route")
    return routes


def route_inductance(segments):
    """Series inductance (H) of a route's centre lines, by the spiral model's segment code."""
    text = " ".join("{" + " ".join(segment) + "}" for segment in segments)
    try:
        run = subprocess.run(["tclsh", str(MODEL), "route", text], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractionError(f"the route inductance did not run: {error}") from None
    if run.returncode != 0:
        raise ExtractionError(f"the spiral model refused the route {text}: {run.stderr.strip()[-300:]}")
    return number(run.stdout.strip())


def carry_routes(lines, routes):
    """The lines with each route that ends on a spiral's terminal added to its ls, and a note for every route."""
    notes = []
    for route in routes:
        inductance = route_inductance(route["segments"])
        kind, *far = route["far"]
        carried = False
        if kind == "spiral":
            name, terminal = far
            index = {"la": 1, "lb": 2}.get(terminal)
            hits = [n for n, line in enumerate(lines) if line.split()[0] == name and "inductor2" in line.split()]
            if index is None or len(hits) != 1:
                raise ExtractionError(f"route {route['name']}: no spiral {name} with a terminal {terminal}")
            words = lines[hits[0]].split()
            if words[index].split("__")[0] != route["net"]:
                raise ExtractionError(f"route {route['name']}: {name}'s {terminal} is on {words[index]}, "
                                      f"not on {route['net']}")
            words = [f"ls={number(word[3:]) + inductance:.6g}" if word.startswith("ls=") else word for word in words]
            lines[hits[0]] = " ".join(words)
            carried = True
        notes.append(f"* route {route['name']} ({route['net']}, far end {' '.join(route['far'])}): "
                     f"{inductance * 1e12:.4g} pH" + (f", in {far[0]}'s ls" if carried
                                                      else ", not carried (no kit device to hold it)"))
    return lines, notes


# SILICON UNDER THE SPIRALS
# Each spiral's metal capacitance from Magic goes on the model's own silicon
# network (csa with rsa, csb with rsb, to the substrate), because the silicon
# under a coil is no ground at 10 GHz. The field from the lead ends to the
# silicon's ground contact (cga, cgb) goes straight to the substrate, as in
# the model.

def silicon(name, terminal, node, ground, metal, values):
    side = {"a": ("csa", "rsa", "cga"), "b": ("csb", "rsb", "cgb")}[terminal]
    missing = [key for key in side if key not in values]
    if missing:
        raise ExtractionError(f"the spiral model gave {name} no {', '.join(missing)}")
    inner = f"{name}_s{terminal}"
    return [f"C{name}{terminal} {node} {inner} {metal:.6g}",
            f"C{name}s{terminal} {inner} {ground} {values[side[0]]}",
            f"R{name}s{terminal} {inner} {ground} {values[side[1]]}",
            f"C{name}g{terminal} {node} {ground} {values[side[2]]}"]


# GATE RESISTANCE
# rfmode 1 gives the fingers of the signal path, named by their gate nets,
# the kit model's gate resistance (and its charge model), which rfmode 0
# leaves out. Other devices keep rfmode 0, in which their leaf cells were
# signed off: rfmode 1 on M3 also moves its off capacitance, which took the
# bandwidth ratio at ss, 125 C, 1.08 V from 1.292 to 1.199.

def with_gate_resistance(lines, gates):
    written, hit = [], set()
    for line in lines:
        found = transistor(line)
        if found and "rfmode" in found[3]:
            raise ExtractionError(f"{found[0]} already has rfmode = {found[3]['rfmode']}")
        if found and found[1][1].split("__")[0] in gates:
            hit.add(found[1][1].split("__")[0])
            written.append(f"{line} rfmode=1")
        else:
            written.append(line)
    if set(gates) - hit:
        raise ExtractionError(f"no finger has its gate on {' '.join(sorted(set(gates) - hit))}")
    return written


# DRAWN COUPLING
# The mutual inductance of every pair of spirals, from their places in the
# drawing, by the floorplan's code, written as the netlist's coupling file is.

def drawn_coupling(coils, instance="xdut"):
    rows = []
    for coil in coils:
        sizes = coil["sizes"]
        x, y = coil["centre"]
        rows.append(" ".join([coil["schematic"]["name"][1:].lower(), *(f"{sizes[key]:.6g}" for key in
                             ("w", "s", "d", "turns", "lead_a", "lead_b")), f"{coil['angle']:.6g}", f"{x:.6g}",
                             f"{y:.6g}"]))
    try:
        run = subprocess.run(["tclsh", str(HERE / "coupling.tcl"), instance], input="\n".join(rows), capture_output=True,
                             text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractionError(f"the drawn coupling did not run: {error}") from None
    if run.returncode != 0 or not run.stdout.strip():
        raise ExtractionError(f"the drawn coupling failed: {run.stderr.strip()[-300:]}")
    return run.stdout


def substrate(folder, top):
    text = (Path(folder) / f"{top}_flat.ext").read_text()
    match = re.search(r'^substrate "([^"]+)"', text, re.M)
    if not match:
        raise ExtractionError(f"Magic's extraction of {top} names no substrate")
    return match[1]


# MODEL

def model_words(sizes):
    """The inductor2 parameters that fortank/spiral.tcl gives the drawn sizes."""
    arguments = [f"{sizes[key]:.6g}" for key in ("w", "s", "d")] + [str(sizes["turns"])] + \
        [f"{sizes[key]:.6g}" for key in ("lead_a", "lead_b")]
    try:
        run = subprocess.run(["tclsh", str(MODEL), "instance", *arguments], capture_output=True, text=True,
                             timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractionError(f"the spiral model did not run: {error}") from None
    words = run.stdout.split()
    if run.returncode != 0 or not words or not all(re.fullmatch(r"\w+=\S+", word) for word in words):
        raise ExtractionError(f"the spiral model refused {' '.join(arguments)}: {run.stderr.strip()[-300:]}")
    return words


# SCHEMATIC

def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk]?)", text.lower())
    if not match:
        raise ExtractionError(f"cannot read the value '{text}'")
    try:
        value = float(match[1])
    except ValueError:
        raise ExtractionError(f"cannot read the value '{text}'") from None
    return value * {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                    "meg": 1e6}[match[2]]


def schematic_coils(schematic, cell):
    """Each inductor2 instance of the cell's schematic: its name and its values, lengths in um."""
    inside, coils = False, []
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 4 and words[0][0] in "Xx" and words[4] == "inductor2":
            values = {}
            for word in words[5:]:
                key, _, text = word.partition("=")
                values[key] = number(text)
            for key in ("w", "s", "d", "lead_a", "lead_b"):
                if key not in values:
                    raise ExtractionError(f"{words[0]} in {schematic} gives no {key}")
                values[key] *= 1e6
            if "nr_r" not in values or "ls" not in values:
                raise ExtractionError(f"{words[0]} in {schematic} gives no nr_r or ls")
            coils.append({"name": words[0], **values})
    return coils


def close(first, second):
    return abs(first - second) <= AGREE * abs(second)


def pair(coils, schematic, cell):
    """Each drawn spiral's schematic instance, refusing one whose turns or leads differ from the drawing."""
    free = schematic_coils(schematic, cell)
    for coil in coils:
        drawn = coil["sizes"]
        shaped = [other for other in free if all(close(other[key], drawn[key]) for key in ("w", "s", "d"))]
        if not shaped:
            raise ExtractionError(f"{coil['name']} ({coil['cell']}): no schematic inductor2 of {cell} has the drawn "
                                  f"w = {drawn['w']:.4g} um, s = {drawn['s']:.4g} um and d = {drawn['d']:.6g} um")
        agreeing = [other for other in shaped if close(other["nr_r"], drawn["turns"])
                    and close(other["lead_a"], drawn["lead_a"]) and close(other["lead_b"], drawn["lead_b"])]
        if not agreeing:
            other = shaped[0]
            raise ExtractionError(
                f"{coil['name']} ({coil['cell']}) is drawn with {drawn['turns']} turns and leads of "
                f"{drawn['lead_a']:.6g} and {drawn['lead_b']:.6g} um, but {other['name']} in the schematic has "
                f"{other['nr_r']:g} turns and leads of {other['lead_a']:.6g} and {other['lead_b']:.6g} um "
                f"(more than {AGREE:.0%} apart)")
        coil["schematic"] = agreeing[0]
        free.remove(agreeing[0])


# NETLIST

def ports(schematic, cell):
    if not Path(schematic).is_file():
        raise ExtractionError(f"no schematic at {schematic}")
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractionError(f"{schematic} has no .subckt {cell}")


def extract(cell, gds, stub_gds, schematic, out, rc=False, routes=None, without=(), coupling=False, gates=(),
            resistance=(), style=""):
    names = ports(schematic, cell)
    coils = spirals(gds, cell)
    if not coils:
        raise ExtractionError(f"{cell} holds no spiral, so Magic's own extraction serves")
    pair(coils, schematic, cell)
    folder = (Path(out).parent / cell).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    pins = folder / "pins.txt"
    pins.write_text("".join(f"{coil['name']}.{key} {PIN_LAYERS[key][0]} {x:.4f} {y:.4f}\n"
                            for coil in coils for key, (x, y) in coil["terminals"].items()))
    # One of the kit's Magic extraction styles, such as ngspice(hrhc), for
    # the corner study; Magic's default is the typical one.
    styled = {"EXTRACT_STYLE": style} if style else {}
    settings = dict(styled, RC_NETS=",".join(resistance)) if resistance else dict(styled)
    magic("stub_nets.tcl", folder, GDS=Path(stub_gds).resolve(), TOP=cell, PINS=pins, RC=int(rc or bool(resistance)),
          **settings)
    nets = dict(line.split() for line in (folder / "nets.txt").read_text().splitlines())
    found = pieces(folder, cell) if rc or resistance else {}
    # A net named for resistance that the drawing lacks altogether (one
    # shorted into another) is noted; one that Magic left whole is an error.
    drawn = {base(renamed(word)) for line in elements(folder / f"{cell}.stub.spice") for word in line.split()[1:]}
    absent = [net for net in resistance if net not in found and net not in drawn]
    whole = [net for net in resistance if net not in found and net in drawn]
    if whole:
        raise ExtractionError(f"Magic left {' '.join(whole)} without wire pieces, so no wire resistance was extracted there")
    plain = None
    if rc or resistance:
        plain = folder / "capacitance"
        plain.mkdir()
        magic("stub_nets.tcl", plain, GDS=Path(stub_gds).resolve(), TOP=cell, PINS=pins, RC=0, **styled)
    ground = substrate(folder, cell)
    bare = folder / "coils.gds"
    layout = db.Layout()
    layout.read(str(gds))
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == FILL_OBSTRUCTION:
            layout.clear_layer(index)
    layout.write(str(bare))
    magic("coil_cap.tcl", folder, GDS=bare, COILS=" ".join(sorted({coil["cell"] for coil in coils})), **styled)

    lines = [renamed(line) for line in elements(folder / f"{cell}.stub.spice")]
    if plain:
        kept = [line for line in lines if line[0] not in "Cc"]
        held = {word for line in lines for word in line.split()[1:]} | {renamed(net) for net in found}
        capacitors = [line for line in elements(plain / f"{cell}.stub.spice") if line[0] in "Cc"]
        strange = sorted({net for line in capacitors for net in line.split()[1:3] if net not in held})
        if strange:
            raise ExtractionError(f"the extraction without resistance has nets that the one with it lacks: "
                                  f"{' '.join(strange[:5])}")
        lines = kept + spread(capacitors, found, weights(folder, cell))
    for coil in coils:
        metal = sum(number(line.split()[3]) for line in elements(folder / f"{coil['cell']}.coil.spice")
                    if line[0] in "Cc")
        if metal <= 0:
            raise ExtractionError(f"Magic found no metal capacitance on {coil['cell']}")
        la, lb = nets[f"{coil['name']}.LA"], nets[f"{coil['name']}.LB"]
        if la == lb:
            raise ExtractionError(f"the terminals of {coil['name']} ({coil['cell']}) are shorted in the stub layout")
        la = renamed(nearest(la, coil["terminals"]["LA"], found))
        lb = renamed(nearest(lb, coil["terminals"]["LB"], found))
        words = model_words(coil["sizes"])
        drawn_ls = number(dict(word.split("=") for word in words)["ls"])
        if not close(coil["schematic"]["ls"], drawn_ls):
            raise ExtractionError(f"{coil['schematic']['name']} in the schematic has ls = {coil['schematic']['ls']:.4g}, "
                                  f"but the model gives {drawn_ls:.4g} for the drawing, so the schematic is stale")
        # The schematic's instance name, which the block's coupling file names.
        name = coil["schematic"]["name"][1:]
        lines.append(f"X{name} {la} {lb} {ground} inductor2 {' '.join(words)} cpar=0")
        if "silicon" in without:
            lines.append(f"C{name}a {la} {ground} {metal / 2:.6g}")
            lines.append(f"C{name}b {lb} {ground} {metal / 2:.6g}")
        else:
            values = dict(word.split("=") for word in words)
            lines += silicon(name, "a", la, ground, metal / 2, values)
            lines += silicon(name, "b", lb, ground, metal / 2, values)

    tiles = None
    if resistance:
        lines, fingers, count = tiled(lines, found)
        lines, before, after = reduced(lines, names, found)
        lines = warm(lines)
        named = [net for net in resistance if net not in absent]
        where = f"in the extraction style {style}" if style else "at the kit's typical sheet and via resistance"
        tiles = (f"* wire resistance of {', '.join(named)} by Magic's extresist {where}, with tc1 = {WIRE_TC:g}/K; {fingers} fingers on those nets joined in {count} tiles of "
                 f"{TILE[0]:g} x {TILE[1]:g} um; {before} wire pieces, of which {before - after} that hold no terminal "
                 f"were taken out of the network" + (f"; no net {', '.join(absent)} in the drawing" if absent else ""))
    lines = merged(lines)
    if gates:
        lines = with_gate_resistance(lines, gates)
    notes = []
    if routes:
        lines, notes = carry_routes(lines, read_routes(routes))
    missing = [name for name in names if not any(name in line.split()[1:] for line in lines)]
    if missing:
        raise ExtractionError(f"the extraction of {cell} has no net for the ports {' '.join(missing)}")
    lines, dropped, nodes = floating(lines, names)
    text = [f"* {cell}: own extraction, written by extract/own.py from {Path(gds).name} and {Path(stub_gds).name}"]
    if dropped:
        total = sum(number(line.split()[3]) for line in dropped)
        text.append(f"* {len(dropped)} capacitors ({total * 1e15:.3g} fF in all) dropped on {len(nodes)} nodes that "
                    f"touch no conductor: {' '.join(nodes)}")
    text += notes
    if tiles:
        text.append(tiles)
    text += [f".subckt {cell} {' '.join(names)}", *lines, f".ends {cell}", ""]
    Path(out).write_text("\n".join(text))
    if coupling:
        if len(coils) < 2:
            raise ExtractionError(f"{cell} holds {len(coils)} spiral, so it has no coupling")
        Path(out).with_suffix(".coupling.spice").write_text(f"* {cell}: coupling of the spirals at their drawn places, written by extract/own.py "
                            f"from {Path(gds).name}\n" + drawn_coupling(coils))


def main(argv):
    words = list(argv[1:])
    options = {"rc": False, "routes": None, "without": (), "coupling": False, "gates": (), "resistance": (),
               "style": ""}
    while words and words[0].startswith("--"):
        flag = words.pop(0)
        if flag == "--rc":
            options["rc"] = True
        elif flag == "--coupling":
            options["coupling"] = True
        elif flag == "--routes" and words:
            options["routes"] = words.pop(0)
        elif flag == "--without" and words and words[0] == "silicon":
            options["without"] = (words.pop(0),)
        elif flag == "--gate-resistance" and words:
            options["gates"] = tuple(words.pop(0).split(","))
        elif flag == "--resistance" and words:
            options["resistance"] = tuple(words.pop(0).split(","))
        elif flag == "--style" and words:
            options["style"] = words.pop(0)
        else:
            raise SystemExit(__doc__.strip().splitlines()[2])
    if len(words) != 5 or (options["rc"] and options["resistance"]):
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        extract(*words, **options)
    except ExtractionError as error:
        Path(words[4]).unlink(missing_ok=True)
        raise SystemExit(f"own extraction: {error}")


if __name__ == "__main__":
    main(sys.argv)
