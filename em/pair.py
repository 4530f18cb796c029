"""Field solve of the two spirals with the largest coupling at their floorplan places.

usage: pair.py layout PARAMS NETLIST COUPLING FOLDER
       pair.py compare FOLDER SOLVED_FOLDER

layout draws both spirals with the leaf proc in Magic, prepares each as the
single-spiral solves are prepared (a port from each lead end to a ground
patch under it), turns and moves them to their floorplan places and writes
FOLDER/pair.gds with four ports (LA and LB of the first, then of the second)
and FOLDER/ours.json with the segment code's mutual inductance.

compare reads Palace's four-port table, takes each spiral as the loop from
its LA port to its LB port, and prints the solved mutual inductance and
coupling coefficient beside ours at 1 and 5 GHz.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "em"))
import prepare  # noqa: E402

import klayout.db as db  # noqa: E402

Z0 = 50.0
AGREE = 0.10
COMPARE_GHZ = (1, 5)


class PairError(Exception):
    pass


# LAYOUT

def ours(params, netlist, coupling):
    run = subprocess.run(["tclsh", str(ROOT / "em" / "pair.tcl"), str(params), str(netlist), str(coupling)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise PairError(run.stderr.strip() or "em/pair.tcl failed")
    lines = run.stdout.strip().splitlines()
    if len(lines) != 4:
        raise PairError(f"em/pair.tcl printed {len(lines)} lines, 4 are expected")
    spirals = []
    for line in lines[:2]:
        words = line.split()
        if len(words) != 12:
            raise PairError(f"cannot read '{line}'")
        part, instance = words[:2]
        w, s, d, turns, lead_a, lead_b, x, y, angle, henry = (float(word) for word in words[2:])
        spirals.append({"part": part, "instance": instance, "w": w, "s": s, "d": d, "turns": int(turns),
                        "lead_a": lead_a, "lead_b": lead_b, "x": x, "y": y, "angle": angle, "ls": henry})
    mutual = float(lines[2].split()[1])
    written = float(lines[3].split()[1])
    return {"spirals": spirals, "mutual": mutual, "k_written": written}


def draw(spiral, folder):
    """The spiral alone, drawn by the leaf proc with its pins, as build/gds holds a test cell."""
    cell = f"pair_{spiral['part']}"
    cell_file = folder / f"{cell}.tcl"
    cell_file.write_text(
        f"proc {cell} {{}} {{\n"
        f"    set coil [spiral w {spiral['w']:g} s {spiral['s']:g} d {spiral['d']:g} turns {spiral['turns']} "
        f"lead {spiral['lead_a']:g}]\n"
        f"    leaf::place $coil 0 0\n"
        f"    leaf::label_ports $coil 0 0\n"
        f"}}\n")
    gds = folder / f"{cell}.gds"
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "build.tcl")],
                         env=dict(os.environ, CELL=cell, GDS=str(gds), CELL_FILE=str(cell_file)),
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if run.returncode != 0 or not gds.is_file():
        raise PairError(f"Magic did not draw {cell}: {(run.stdout + run.stderr).strip()[-300:]}")
    pins = subprocess.run([sys.executable, str(ROOT / "layout" / "ind_pins.py"), str(gds)], capture_output=True,
                          text=True)
    if pins.returncode != 0:
        raise PairError(f"the IND pins of {cell} were not drawn: {(pins.stdout + pins.stderr).strip()[-300:]}")
    prepared = folder / f"{cell}.prepared.gds"
    try:
        prepare.spiral(cell, gds, prepared)
    except prepare.PrepareError as error:
        raise PairError(str(error)) from None
    return cell, prepared


def octagon_centre(layout, cell):
    """Centre of the octagon: the TopMetal2 extent, whose bottom the lead passes."""
    box = db.Region(cell.begin_shapes_rec(layout.layer(*prepare.METALS["TopMetal2"]))).bbox()
    left, right, top = box.left * layout.dbu, box.right * layout.dbu, box.top * layout.dbu
    return (left + right) / 2, top - (right - left) / 2


def merge(spirals, prepared, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pair")
    ports = []
    for index, (spiral, (cell_name, path)) in enumerate(zip(spirals, prepared)):
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(cell_name)
        cx, cy = octagon_centre(source, cell)
        move = db.DCplxTrans(spiral["x"], spiral["y"]) * db.DCplxTrans(1, spiral["angle"], False, 0, 0) \
            * db.DCplxTrans(-cx, -cy)
        layers = {**{name: (layer, layer) for name, layer in prepare.METALS.items()},
                  "SUBGND": (prepare.SUBGND, prepare.SUBGND),
                  1: (prepare.PORT_LAYERS[1], (200 + 2 * index + 1, 0)),
                  2: (prepare.PORT_LAYERS[2], (200 + 2 * index + 2, 0))}
        for name, (source_layer, target_layer) in layers.items():
            region = db.Region(cell.begin_shapes_rec(source.layer(*source_layer)))
            if region.is_empty() and name not in ("TopVia2",):
                raise PairError(f"{cell_name} has nothing on {name}")
            for polygon in region.each():
                moved = polygon.to_dtype(source.dbu).transformed(move)
                top.shapes(layout.layer(*target_layer)).insert(moved.to_itype(layout.dbu))
        description = json.loads(path.with_suffix(".json").read_text())
        for port in description["ports"]:
            ports.append({**port, "number": 2 * index + port["number"], "spiral": spiral["part"]})
    layout.write(str(out))
    out.with_suffix(".json").write_text(json.dumps({"kind": "pair", "cell": "pair", "ports": ports}, indent=1) + "\n")


def lay_out(params, netlist, coupling, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = ours(params, netlist, coupling)
    prepared = [draw(spiral, folder) for spiral in record["spirals"]]
    merge(record["spirals"], prepared, folder / "pair.gds")
    (folder / "ours.json").write_text(json.dumps(record, indent=1) + "\n")
    names = " and ".join(spiral["part"] for spiral in record["spirals"])
    print(f"em pair: {names}, k = {record['k_written']:g} written, prepared in {folder / 'pair.gds'}")


# COMPARE

def read_table(path):
    """Frequency (Hz) and the n-port S matrix of Palace's port-S.csv."""
    path = Path(path)
    if not path.is_file():
        raise PairError(f"no solve table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise PairError(f"{path} holds no solved frequency")
    names = [name.strip() for name in lines[0].split(",")]
    cells = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"(\|S\[(\d+)\]\[(\d+)\]\| \(dB\)|arg\(S\[(\d+)\]\[(\d+)\]\) \(deg\.\))", name)
        if match:
            if match[2]:
                cells[("db", int(match[2]), int(match[3]))] = column
            else:
                cells[("deg", int(match[4]), int(match[5]))] = column
    count = int(round(math.sqrt(len(cells) / 2)))
    if count < 1 or len(cells) != 2 * count * count or names[0] != "f (GHz)":
        raise PairError(f"{path} is no square table of S-parameters")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise PairError(f"{path} holds a line that is not numbers") from None
    if rows.shape[1] != len(names):
        raise PairError(f"{path} has lines of {rows.shape[1]} columns under {len(names)} names")
    s = np.empty((len(rows), count, count), complex)
    for row in range(count):
        for column in range(count):
            magnitude = 10 ** (rows[:, cells[("db", row + 1, column + 1)]] / 20)
            s[:, row, column] = magnitude * np.exp(1j * np.radians(rows[:, cells[("deg", row + 1, column + 1)]]))
    return rows[:, 0] * 1e9, s


def loops(hertz, s):
    """Self inductance of each spiral's loop (LA in, LB out) and their mutual inductance, in H."""
    if s.shape[1] != 4:
        raise PairError(f"the solve has {s.shape[1]} ports, 4 are expected")
    unit = np.eye(4)
    z = np.array([Z0 * (unit + matrix) @ np.linalg.inv(unit - matrix) for matrix in s])
    first = np.array([1, -1, 0, 0])
    second = np.array([0, 0, 1, -1])
    omega = 2 * np.pi * hertz
    self_first = np.einsum("i,nij,j->n", first, z, first).imag / omega
    self_second = np.einsum("i,nij,j->n", second, z, second).imag / omega
    mutual = np.einsum("i,nij,j->n", first, z, second).imag / omega
    return self_first, self_second, mutual


def compare(folder, solved):
    folder, solved = Path(folder), Path(solved)
    if not (folder / "ours.json").is_file():
        raise PairError(f"no {folder / 'ours.json'}; run the layout step first")
    record = json.loads((folder / "ours.json").read_text())
    hertz, s = read_table(solved / "port-S.csv")
    self_first, self_second, mutual = loops(hertz, s)
    first, second = record["spirals"]
    ours_k = record["mutual"] / math.sqrt(first["ls"] * second["ls"])
    lines = [f"| {first['part']}-{second['part']} | solved M (pH) | our M (pH) | solved k | our k | k over solved |",
             "|---|---|---|---|---|---|"]
    misses = []
    for ghz in COMPARE_GHZ:
        index = np.flatnonzero(np.isclose(hertz, ghz * 1e9, rtol=0, atol=1e3))
        if len(index) != 1:
            raise PairError(f"the solve has no point at {ghz} GHz")
        index = index[0]
        solved_k = mutual[index] / math.sqrt(self_first[index] * self_second[index])
        ratio = ours_k / solved_k
        lines.append(f"| {ghz} GHz | {mutual[index] * 1e12:.3f} | {record['mutual'] * 1e12:.3f} | {solved_k:.5f} "
                     f"| {ours_k:.5f} | {(ratio - 1) * 100:+.1f} % |")
        if not abs(ratio - 1) <= AGREE:
            misses.append(f"k at {ghz} GHz is {(ratio - 1) * 100:+.1f} % off the solve")
    run = solved / "run.json"
    if run.is_file():
        record_run = json.loads(run.read_text())
        lines.append("")
        lines.append(f"solve: mesh {record_run.get('mesh_um')} um, {record_run.get('cores')} cores, "
                     f"{record_run.get('seconds')} s, {record_run.get('peak_gib')} GiB")
    lines.append(f"written k on the main inductors: {record['k_written']:g}")
    print("\n".join(lines))
    if misses:
        print("miss: " + "; ".join(misses))
        return 1
    return 0


def main(argv):
    try:
        if len(argv) == 6 and argv[1] == "layout":
            lay_out(*argv[2:])
            return 0
        if len(argv) == 4 and argv[1] == "compare":
            return compare(*argv[2:])
        raise SystemExit(__doc__.strip().splitlines()[2] + "\n" + __doc__.strip().splitlines()[3])
    except PairError as error:
        raise SystemExit(f"em pair: {error}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
