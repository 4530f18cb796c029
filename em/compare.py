"""Prints the spiral model beside the de-embedded field solve, as Markdown tables.

usage: compare.py SOLVE_CSV [--hold]

With --hold it prints each miss of the model against the solve instead, and
fails when there is one: series L within 3 % at 1 and 10 GHz, and at 20 GHz
where the solved self-resonance lies above 30 GHz, self-resonance within 5 %
(or none below the sweep's end where the solve has none), and Q at 10 GHz at
or below the solved Q.

Every solved spiral is compared: the test cells, whose instance of inductor2
is in cells/CELL.spice, and the spirals of em/coils.tcl, whose instances are
in em/coils.spice. Each instance is simulated in ngspice at 27 C and reduced
with the same code as the solve (em/reduce.py), so both sides of the table
are read alike.
"""

import functools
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
HOLD_RESONANCE = 0.05
# L at 20 GHz is held only where the solved self-resonance lies above this:
# near resonance it moves about five times as fast as the resonance itself.
HOLD_20_ABOVE_GHZ = 30
COILS = ROOT / "em" / "coils.spice"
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


def instance(path, cell=None):
    """The inductor2 line of a schematic, with its nets renamed la, lb and 0.

    With cell, only the lines of that subcircuit are read.
    """
    if not Path(path).is_file():
        raise CompareError(f"no schematic at {path}")
    lines = Path(path).read_text().splitlines()
    if cell is not None:
        starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
        if len(starts) != 1:
            raise CompareError(f"{path} holds {len(starts)} subcircuits {cell}, one is expected")
        ends = [index for index in range(starts[0], len(lines)) if lines[index].startswith(".ends")]
        if not ends:
            raise CompareError(f"{path}: the subcircuit {cell} has no end")
        lines = lines[starts[0]:ends[0]]
    lines = [line for line in lines if re.match(r"^X\S+\s.*\binductor2\b", line)]
    if len(lines) != 1:
        raise CompareError(f"{path} holds {len(lines)} inductor2 instances, one is expected")
    words = lines[0].split()
    words[1:4] = ["la", "lb", "0"]
    return " ".join(words)


def schematic_of(cell):
    """The schematic that holds a solved spiral's instance: {path, cell or None}."""
    own = ROOT / "cells" / f"{cell}.spice"
    if own.is_file():
        return own, None
    if cell.startswith("em_"):
        return COILS, cell
    raise CompareError(f"no schematic of {cell}: neither {own} nor a subcircuit in {COILS}")


def model(cell, schematic=None):
    """Frequencies (Hz) and Y11 and Y21 of the cell's inductor2 instance."""
    if schematic is None:
        schematic, within = schematic_of(cell)
    else:
        within = None
    line = instance(schematic, within)
    hertz, y = simulated(cell, line, (ROOT / "models/inductor2.lib").read_text())
    return hertz.copy(), y.copy()


@functools.lru_cache(maxsize=None)
def simulated(cell, line, library_text):
    """One ngspice run of an instance line, kept for the same line and model text."""
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "y.txt"
        deck = Path(folder) / "deck.sp"
        points = int((MODEL_LAST_GHZ - 1) / 0.5) + 1
        deck.write_text(DECK.format(cell=cell, library=ROOT / "models/inductor2.lib", instance=line,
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
    solved_resonance = solved_value(solved, cell, 1, "srf_ghz")
    for ghz in HOLD_GHZ:
        if ghz == 20 and solved_resonance is not None and solved_resonance <= HOLD_20_ABOVE_GHZ:
            continue
        mine = reduce.at(hertz, inductance, ghz) * 1e9
        theirs = solved_value(solved, cell, ghz, "l_nh")
        if theirs is None or not abs(mine / theirs - 1) <= HOLD_L:
            found.append(f"{cell}: series L {mine:.4f} nH at {ghz} GHz against {theirs} nH solved")
    resonance = reduce.self_resonance(hertz, y)
    resonance = resonance / 1e9 if resonance else None
    theirs = solved_resonance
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


def spirals(solved):
    """The solved spirals of a table: every row but the ports and the bars."""
    return sorted(cell for cell in solved if not cell.startswith(("port_", "bar_")))


def hold(path, schematics=None):
    """Every miss of the solved spirals' models against the solve table at path."""
    solved = solve(path)
    last = sweep_end(path)
    cells = spirals(solved)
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
    cells = spirals(solved)
    if not cells:
        raise CompareError(f"no spiral in {path}")
    lines = ["| spiral | model L (nH) | solved L at 1, 10, 20 GHz (nH) | model over solve at 1, 10, 20 GHz |",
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
    lines += ["", "| spiral | model Q at 10 GHz | solved Q at 10 GHz | model self-resonance (GHz) | "
              "solved self-resonance (GHz) | model over solve |", "|---|---|---|---|---|---|"]
    worst = None
    for cell, mine, theirs, resonance, solved_resonance in quality:
        model_text = f"{resonance:.1f}" if resonance else f"above {MODEL_LAST_GHZ}"
        solve_text = f"{solved_resonance:.1f}" if solved_resonance else "above the sweep"
        ratio = ""
        if resonance and solved_resonance:
            share = resonance / solved_resonance - 1
            ratio = f"{share * 100:+.1f} %"
            if worst is None or abs(share) > abs(worst[1]):
                worst = (cell, share)
        lines.append(f"| {cell} | {mine:.1f} | {theirs:.1f} | {model_text} | {solve_text} | {ratio} |")
    if worst:
        lines += ["", f"largest self-resonance error: {worst[0]}, {worst[1] * 100:+.1f} %"]
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3) or (len(argv) == 3 and argv[2] != "--hold"):
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        if len(argv) == 3:
            found = hold(argv[1])
            print("\n".join(found) if found else "the model holds to every solved spiral")
            if found:
                raise SystemExit(1)
        else:
            print(tables(argv[1]))
    except (CompareError, reduce.ReduceError) as error:
        raise SystemExit(f"em compare: {error}")


if __name__ == "__main__":
    main(sys.argv)
