"""Prints the spiral model beside the de-embedded field solve, as Markdown tables.

usage: compare.py SOLVE_CSV [--hold]

With --hold it prints each miss of the model against the solve instead, and
fails when there is one: series L within 3 % at 1, 10 and 20 GHz,
self-resonance within 10 % (or none below the sweep's end where the solve
has none), and Q at 10 GHz at or below the solved Q.

Each spiral test cell's schematic instance of inductor2 is simulated in
ngspice at 27 C with port 2 grounded, and reduced with the same code as the
solve (em/reduce.py), so both sides of the table are read alike.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "em"))
import reduce  # noqa: E402

MODEL_LAST_GHZ = 200
HOLD_GHZ = (1, 10, 20)
HOLD_L = 0.03
HOLD_RESONANCE = 0.10
DECK = """* {cell}: inductor2 model, two-port admittance
.include {library}
.temp 27
.options num_threads=1
{instance}
vla la 0 dc 0 ac 1
vlb lb 0 dc 0
.control
set num_threads=1
ac lin {points} 1g {last}g
let y11 = -i(vla)
let y21 = -i(vlb)
wrdata {out} real(y11) imag(y11) real(y21) imag(y21)
.endc
.end
"""


class CompareError(Exception):
    pass


def instance(path):
    if not Path(path).is_file():
        raise CompareError(f"no schematic at {path}")
    lines = [line for line in Path(path).read_text().splitlines() if re.match(r"^X\S+\s.*\binductor2\b", line)]
    if len(lines) != 1:
        raise CompareError(f"{path} holds {len(lines)} inductor2 instances, one is expected")
    words = lines[0].split()
    words[1:4] = ["la", "lb", "0"]
    return " ".join(words)


def model(cell, schematic=None):
    """Frequencies (Hz) and Y11 and Y21 of the cell's inductor2 instance."""
    schematic = schematic or ROOT / "cells" / f"{cell}.spice"
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "y.txt"
        deck = Path(folder) / "deck.sp"
        points = int((MODEL_LAST_GHZ - 1) / 0.5) + 1
        deck.write_text(DECK.format(cell=cell, library=ROOT / "models/inductor2.lib", instance=instance(schematic),
                                    points=points, last=MODEL_LAST_GHZ, out=out))
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        if run.returncode != 0 or not out.is_file():
            raise CompareError(f"ngspice failed on {cell}: {run.stdout[-300:]} {run.stderr[-300:]}")
        table = np.loadtxt(out)
    hertz = table[:, 0]
    y = np.zeros((len(hertz), 2, 2), complex)
    # wrdata writes the frequency before every vector
    y[:, 0, 0] = table[:, 1] + 1j * table[:, 3]
    y[:, 1, 0] = table[:, 5] + 1j * table[:, 7]
    return hertz, y


def solve(path):
    if not Path(path).is_file():
        raise CompareError(f"no solve table at {path}")
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != list(reduce.COLUMNS):
        raise CompareError(f"{path} is not a table written by em/reduce.py")
    rows = {}
    for line in lines[1:]:
        row = dict(zip(reduce.COLUMNS, line.split(",")))
        rows.setdefault(row["cell"], {})[row["ghz"]] = row
    return rows


def solved_value(rows, cell, ghz, column):
    try:
        text = rows[cell][str(ghz)][column]
        return float(text) if text else None
    except (KeyError, ValueError):
        raise CompareError(f"the solve table has no readable {column} of {cell} at {ghz} GHz") from None


def sweep_end(path):
    first = Path(path).read_text().splitlines()[0]
    match = re.search(r"sweep to (\d+(?:\.\d+)?) GHz", first)
    if not match:
        raise CompareError(f"{path} does not say where its sweep ends")
    return float(match[1])


def misses(cell, hertz, y, solved, last_ghz):
    """The ways in which one cell's model misses its solve, as sentences."""
    found = []
    inductance, _ = reduce.series(hertz, y)
    for ghz in HOLD_GHZ:
        mine = reduce.at(hertz, inductance, ghz) * 1e9
        theirs = solved_value(solved, cell, ghz, "l_nh")
        if theirs is None or not abs(mine / theirs - 1) <= HOLD_L:
            found.append(f"{cell}: series L {mine:.4f} nH at {ghz} GHz against {theirs} nH solved")
    resonance = reduce.self_resonance(hertz, y)
    resonance = resonance / 1e9 if resonance else None
    theirs = solved_value(solved, cell, 1, "srf_ghz")
    if theirs is None:
        if resonance is not None and resonance <= last_ghz:
            found.append(f"{cell}: self-resonance {resonance:.1f} GHz, none below {last_ghz:g} GHz solved")
    elif resonance is None or not abs(resonance / theirs - 1) <= HOLD_RESONANCE:
        found.append(f"{cell}: self-resonance {resonance} GHz against {theirs:.1f} GHz solved")
    mine = reduce.figures(hertz, y)[10][2]
    theirs = solved_value(solved, cell, 10, "q")
    if theirs is None or not mine <= theirs:
        found.append(f"{cell}: Q {mine:.2f} at 10 GHz above {theirs} solved")
    return found


def hold(path, schematics=None):
    """Every miss of the test cells' models against the solve table at path."""
    solved = solve(path)
    last = sweep_end(path)
    cells = sorted(cell for cell in solved if cell.startswith("spiral_"))
    if not cells:
        raise CompareError(f"no spiral in {path}")
    found = []
    for cell in cells:
        schematic = (schematics or {}).get(cell)
        hertz, y = model(cell, schematic)
        found += misses(cell, hertz, y, solved, last)
    return found


def tables(path):
    solved = solve(path)
    cells = sorted(cell for cell in solved if cell.startswith("spiral_"))
    if not cells:
        raise CompareError(f"no spiral in {path}")
    lines = ["| test cell | model L (nH) | solved L at 1, 10, 20 GHz (nH) | model over solve at 1, 10, 20 GHz |",
             "|---|---|---|---|"]
    quality = []
    for cell in cells:
        hertz, y = model(cell)
        inductance, _ = reduce.series(hertz, y)
        ours = [reduce.at(hertz, inductance, ghz) * 1e9 for ghz in (1, 10, 20)]
        theirs = [solved_value(solved, cell, ghz, "l_nh") for ghz in (1, 10, 20)]
        ratios = ", ".join(f"{(mine / value - 1) * 100:+.1f} %" for mine, value in zip(ours, theirs))
        lines.append(f"| {cell} | {ours[0]:.4f} | {', '.join(f'{value:.4f}' for value in theirs)} | {ratios} |")
        resonance = reduce.self_resonance(hertz, y)
        quality.append((cell, reduce.figures(hertz, y)[10][2], solved_value(solved, cell, 10, "q"),
                        resonance / 1e9 if resonance else None, solved_value(solved, cell, 1, "srf_ghz")))
    lines += ["", "| test cell | model Q at 10 GHz | solved Q at 10 GHz | model self-resonance (GHz) | "
              "solved self-resonance (GHz) |", "|---|---|---|---|---|"]
    for cell, mine, theirs, resonance, solved_resonance in quality:
        model_text = f"{resonance:.1f}" if resonance else f"above {MODEL_LAST_GHZ}"
        solve_text = f"{solved_resonance:.1f}" if solved_resonance else "above the sweep"
        lines.append(f"| {cell} | {mine:.1f} | {theirs:.1f} | {model_text} | {solve_text} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] != "--hold"):
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        if len(argv) == 3:
            found = hold(argv[1])
            print("\n".join(found) if found else "the model holds to every solved test cell")
            if found:
                raise SystemExit(1)
        else:
            print(tables(argv[1]))
    except (CompareError, reduce.ReduceError) as error:
        raise SystemExit(f"em compare: {error}")


if __name__ == "__main__":
    main(sys.argv)
