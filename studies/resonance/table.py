"""S21, both S11 edges and the least K in narrow mode of each netlist of the resonance study, at tt, 27 C, 1.2 V and at ss, 125 C, 1.08 V.

usage: table.py RUN_FOLDER NAME...

Each figure is read as studies/floorplan/table.py reads it: S21 and S11 the
worse of the ideal and the supplied sp run, K as the bench prints it.
"""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "floorplan"))
import table as floorplan  # noqa: E402

POINTS = {"tt": "tt_temp_27_vdd_1.2", "ss": "ss_temp_125_vdd_1.08"}
ROWS = (("s21", "S21 (dB)"), ("s11_9", "S11 at 9 GHz (dB)"), ("s11_11", "S11 at 11 GHz (dB)"),
        ("k", "least K, narrow mode"))


def figures(run, name):
    values = {}
    for corner, point in POINTS.items():
        folder = pathlib.Path(run, name, f"out_{corner}", "spec", "sp", point)
        values[point] = floorplan.figures(folder)
    return values


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        rows = [(name, figures(argv[1], name)) for name in argv[2:]]
    except floorplan.TableError as error:
        raise SystemExit(f"resonance: {error}")
    print("| netlist | figure | tt, 27 C, 1.2 V | ss, 125 C, 1.08 V |")
    print("|---|---|---|---|")
    for name, values in rows:
        for key, title in ROWS:
            print(f"| {name} | {title} | {values[POINTS['tt']][key]:.2f} | {values[POINTS['ss']][key]:.2f} |")
            name = ""


if __name__ == "__main__":
    main(sys.argv)
