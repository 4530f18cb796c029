"""Figures of LNA10G refined with each bias reference, at the 27 points on both netlists.

usage: refine_table.py RUN_FOLDER REFERENCE...

Each reference's folder holds the refinement's printout (refine.out), whose
last table of operating points gives gm1 and Idd, and its table of the sp and
noise benches (build/refine/table.csv), which gives S11, S21 and NF on the
written netlist and on the extraction estimate.
"""
import csv
import math
import pathlib
import sys

COLUMNS = ["netlist", "point", "s11_db", "s21_db", "nf_db", "bw_ratio", "fpeak_narrow_ghz", "idd_ma"]
BENCH = (("s11_db", "max", "worst S11 (dB)"), ("s21_db", "min", "least S21 (dB)"), ("nf_db", "max", "worst NF (dB)"),
         ("bw_ratio", "min", "least bw_ratio"), ("idd_ma", "max", "greatest Idd (mA)"))
POINTS = 27


class TableError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: '{text}' is no number")
    return value


def worst(values, sense):
    """The worst (value, point) of a {point: value} dict, the first in its order on a tie."""
    if sense not in ("min", "max"):
        raise TableError(f"unknown sense {sense}")
    found = None
    for point, value in values.items():
        if found is None or (value < found[0] if sense == "min" else value > found[0]):
            found = (value, point)
    if found is None:
        raise TableError("no values")
    return found


# OPERATING POINTS
# The last table that the refinement printed, from its final sizing.
def operating(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError:
        raise TableError(f"no printout {path}") from None
    starts = [index for index, line in enumerate(lines) if line.startswith("operating points (")]
    if not starts:
        raise TableError(f"{path} holds no table of operating points")
    start = starts[-1]
    header = lines[start + 1].split()
    if len(header) < 3 or header[0] != "point" or "gm1" not in header or "Idd" not in header:
        raise TableError(f"{path}: the table of operating points has no point, gm1 and Idd columns")
    figures = {}
    for line in lines[start + 3:start + 3 + POINTS]:
        fields = line.split()
        if len(fields) != len(header):
            raise TableError(f"{path}: row '{line.strip()}' does not match the header")
        figures[fields[0]] = {name: number(fields[header.index(name)], f"{path}, {fields[0]} {name}")
                              for name in ("gm1", "Idd")}
    if len(figures) != POINTS:
        raise TableError(f"{path}: {len(figures)} operating points, not {POINTS}")
    return figures


# BENCHES

def benches(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            header = reader.fieldnames
    except OSError:
        raise TableError(f"no table {path}") from None
    if header != COLUMNS:
        raise TableError(f"{path} has the header {','.join(header or [])}, not {','.join(COLUMNS)}")
    figures = {"schematic": {}, "estimate": {}}
    for row in rows:
        if row["netlist"] not in figures:
            raise TableError(f"{path}: unknown netlist {row['netlist']}")
        figures[row["netlist"]][row["point"]] = {name: number(row[name], f"{path}, {row['point']} {name}")
                                                 for name in COLUMNS[2:]}
    for kind, points in figures.items():
        if len(points) != POINTS:
            raise TableError(f"{path} has {len(points)} {kind} points, not {POINTS}")
    return figures


def reference(folder):
    folder = pathlib.Path(folder)
    op = operating(folder / "refine.out")
    bench = benches(folder / "build" / "refine" / "table.csv")
    if set(op) != set(bench["schematic"]):
        raise TableError(f"{folder}: the operating points and the bench name different points")
    return op, bench


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        found = {name: reference(pathlib.Path(argv[1], name)) for name in argv[2:]}
    except TableError as error:
        raise SystemExit(f"bias: {error}")

    print("| reference | netlist | least gm1 (mS) | " + " | ".join(title for _, _, title in BENCH) + " |")
    print("|---|---|---|" + "---|" * len(BENCH))
    for name, (op, bench) in found.items():
        gm = worst({point: figures["gm1"] for point, figures in op.items()}, "min")
        for kind in ("schematic", "estimate"):
            cells = [f"{gm[0]:.2f} at {gm[1]}"]
            for figure, sense, _ in BENCH:
                value, point = worst({p: f[figure] for p, f in bench[kind].items()}, sense)
                cells.append(f"{value:.3f} at {point}" if figure == "bw_ratio" else f"{value:.2f} at {point}")
            print(f"| {name} | {kind} | " + " | ".join(cells) + " |")

    print()
    print("| point | " + " | ".join(f"{name} gm1 mS | {name} Idd mA | {name} S11 | {name} S21 | {name} NF | "
                                    f"{name} est. S11 | {name} est. S21 | {name} est. NF" for name in found) + " |")
    print("|---|" + "---|" * (8 * len(found)))
    first = next(iter(found.values()))
    for point in first[0]:
        cells = []
        for op, bench in found.values():
            cells += [f"{op[point]['gm1']:.2f}", f"{op[point]['Idd']:.3f}"]
            for kind in ("schematic", "estimate"):
                cells += [f"{bench[kind][point][name]:.2f}" for name in ("s11_db", "s21_db", "nf_db")]
        print(f"| {point} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv)
