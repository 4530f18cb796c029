import math
import os
import sys
from pathlib import Path

TOLERANCE = 1e-12       # A, below which a sample of the loop's current carries no sign
LEAST_STEPS = 400       # steps of the sweep from VSS to VDD
RAMP_END = 2e-6         # s, where the supply current is read


class StartupError(Exception):
    pass


# FILES
def read_columns(path, header):
    """Rows of two numbers from a wrdata file whose first line names the columns."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != header:
        raise StartupError(f"{path}: the first line is not '{' '.join(header)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise StartupError(f"{path}, line {number}: '{line.strip()}' is not two numbers") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise StartupError(f"{path}, line {number}: '{line.strip()}' is not two numbers")
        rows.append(values)
    return rows


def read_sweep(path):
    rows = read_columns(path, ["v-sweep", "iloop"])
    if len(rows) < LEAST_STEPS + 1:
        raise StartupError(f"{path}: {len(rows)} points, fewer than {LEAST_STEPS + 1}")
    if abs(rows[0][0]) > 1e-9:
        raise StartupError(f"{path}: the sweep starts at {rows[0][0]:g} V, not at VSS")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise StartupError(f"{path}: the sweep does not rise at every step")
    return [row[0] for row in rows], [row[1] for row in rows]


def read_ramp(path):
    rows = read_columns(path, ["time", "idd"])
    if not rows or rows[-1][0] < RAMP_END * (1 - 1e-6):
        raise StartupError(f"{path}: the transient ends before {RAMP_END:g} s")
    return rows[-1][1]


# FIGURES
def crossings(currents, tolerance=TOLERANCE):
    """Sign changes of the loop's current over the sweep, skipping samples within the tolerance of zero."""
    count = 0
    sign = 0
    for current in currents:
        if abs(current) < tolerance:
            continue
        now = 1 if current > 0 else -1
        if sign and now != sign:
            count += 1
        sign = now
    return count


def judge(folder):
    voltages, currents = read_sweep(Path(folder) / "startup_sweep.dat")
    return {
        "crossings": crossings(currents),
        "drive_at_vss_ua": currents[0] * 1e6,
        "idd_release_ma": read_ramp(Path(folder) / "startup_ramp.dat") * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = judge(folder)
    except StartupError as problem:
        print(f"startup: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
