"""The worse S11 edge, S21 and NF at their worst points, and the gate coil, of each refined variant of the input-Q study.

usage: table.py RUN_FOLDER NAME...

Each variant's folder holds the refinement's table (build/refine/table.csv)
and the netlist that it wrote. S11 is the bench's worst from 9 to 11 GHz
and every figure the worse of the ideal and the supplied sp or noise run.
A variant whose coils no proven spiral class can draw holds the synthesis's
refusal in a file named refused, and its row gives that refusal.
"""
import csv
import pathlib
import re
import sys

FIGURES = (("s11_db", "max"), ("s21_db", "min"), ("nf_db", "max"), ("bw_ratio", "min"))
COLUMNS = ["netlist", "point", "s11_db", "s21_db", "nf_db", "bw_ratio", "fpeak_narrow_ghz", "idd_ma"]


class TableError(Exception):
    pass


def worst(rows, figure, sense):
    """The worst value of a figure and its point, the first in the file's order on a tie."""
    found = None
    for row in rows:
        try:
            value = float(row[figure])
        except (KeyError, ValueError):
            raise TableError(f"{figure} at {row.get('point', '?')} is missing or no number") from None
        if value != value:
            raise TableError(f"{figure} at {row['point']} is no number")
        if found is None or (value > found[0] if sense == "max" else value < found[0]):
            found = (value, row["point"])
    if found is None:
        raise TableError(f"no rows for {figure}")
    return found


def gate_coil(netlist):
    """Turns, width and inner diameter of XLG in a written netlist."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError:
        raise TableError(f"no netlist {netlist}") from None
    found = re.search(r"^XLG \S+ \S+ \S+ inductor2 w=(\S+)u s=\S+ d=(\S+)u nr_r=(\d+)", text, re.M)
    if not found:
        raise TableError(f"no gate coil in {netlist}")
    width, diameter, turns = found.groups()
    return f"{turns} x {width} um, d {diameter} um"


def variant(folder):
    """The worst figures of both netlists and the gate coil, or None and the
    synthesis's refusal where the variant's coils could not be drawn."""
    refused = pathlib.Path(folder, "refused")
    if refused.exists():
        reason = refused.read_text().strip()
        if not reason.startswith("synthesis: no proven spiral class gives "):
            raise TableError(f"{refused} holds no refusal of the synthesis")
        return None, reason
    path = pathlib.Path(folder, "build", "refine", "table.csv")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            header = reader.fieldnames
    except OSError:
        raise TableError(f"no table {path}") from None
    if header != COLUMNS:
        raise TableError(f"{path} has the header {','.join(header or [])}, not {','.join(COLUMNS)}")
    figures = {}
    for kind in ("schematic", "estimate"):
        chosen = [row for row in rows if row.get("netlist") == kind]
        if len(chosen) != 27:
            raise TableError(f"{path} has {len(chosen)} {kind} points, not 27")
        for figure, sense in FIGURES:
            figures[kind, figure] = worst(chosen, figure, sense)
    return figures, gate_coil(pathlib.Path(folder, "lna10g.spice"))


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        rows = [(name, *variant(pathlib.Path(argv[1], name))) for name in argv[2:]]
    except TableError as error:
        raise SystemExit(f"input_q: {error}")
    print("| variant | netlist | gate coil | worst S11 (dB) | least S21 (dB) | worst NF (dB) | least ratio |")
    print("|---|---|---|---|---|---|---|")
    for name, figures, coil in rows:
        if figures is None:
            print(f"| {name} | none | {coil} | | | | |")
            continue
        for kind in ("schematic", "estimate"):
            cells = [f"{figures[kind, figure][0]:.2f} at {figures[kind, figure][1]}" for figure, _ in FIGURES[:3]]
            cells.append(f"{figures[kind, 'bw_ratio'][0]:.3f} at {figures[kind, 'bw_ratio'][1]}")
            print(f"| {name} | {kind} | {coil} | {' | '.join(cells)} |")


if __name__ == "__main__":
    main(sys.argv)
