"""Idd, S21, both S11 edges, Re(Zin), S12 and K of each netlist of the floorplan study, at tt and at the worst point.

usage: table.py RUN_FOLDER NAME...
"""
import math
import pathlib
import re
import sys

POINTS = 27
TYPICAL = "tt_temp_27_vdd_1.2"
HOT = "ff_temp_125_vdd_1.32"


class TableError(Exception):
    pass


def touchstone(path):
    """Frequency (Hz) -> 2x2 S matrix of a real-imaginary Touchstone file of ngspice."""
    if not path.is_file():
        raise TableError(f"no {path}")
    table = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith(("!", "#")):
            continue
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise TableError(f"{path}: cannot read '{line.strip()}'") from None
        if len(numbers) != 9:
            raise TableError(f"{path}: '{line.strip()}' is no two-port line")
        s = [complex(numbers[index], numbers[index + 1]) for index in (1, 3, 5, 7)]
        table[round(numbers[0])] = s
    return table


def at(table, hertz, path):
    if round(hertz) not in table:
        raise TableError(f"{path} has no point at {hertz / 1e9:g} GHz")
    return table[round(hertz)]


def db(value):
    return 20 * math.log10(abs(value))


def figures(folder):
    log = folder / "run.log"
    if not log.is_file():
        raise TableError(f"no {log}")
    text = log.read_text()
    if re.search(r"^Error", text, re.M):
        raise TableError(f"{log} holds an ngspice error")
    values = {}
    for key, name in (("idd", "idd_ma"), ("k", "k_narrow"), ("s12", "s12_db")):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise TableError(f"{log} prints {name} {len(found)} times")
        values[key] = float(found[0])
    runs = {}
    for supply in ("ideal", "supplied"):
        path = folder / f"lna10g_narrow_{supply}.s2p"
        runs[supply] = (touchstone(path), path)
    values["s21"] = min(db(at(table, 10e9, path)[1]) for table, path in runs.values())
    values["s11_9"] = max(db(at(table, 9e9, path)[0]) for table, path in runs.values())
    values["s11_11"] = max(db(at(table, 11e9, path)[0]) for table, path in runs.values())
    table, path = runs["ideal"]
    s11 = at(table, 10e9, path)[0]
    values["re_zin"] = (50 * (1 + s11) / (1 - s11)).real
    return values


def points(run, name):
    folders = sorted(pathlib.Path(run, name, "out", "spec", "sp").glob("*_temp_*"))
    if len(folders) != POINTS:
        raise TableError(f"{name} has {len(folders)} sp runs, not {POINTS}")
    return {folder.name: figures(folder) for folder in folders}


def label(point):
    corner, _, temp, _, vdd = point.split("_")
    return f"{corner}, {temp} C, {vdd} V"


def worst(values, key, sense):
    if sense == "least":
        return min(values, key=lambda point: values[point][key])
    if sense == "greatest":
        return max(values, key=lambda point: values[point][key])
    return max(values, key=lambda point: abs(values[point][key] - 50))


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        rows = [(name, points(argv[1], name)) for name in argv[2:]]
    except TableError as error:
        raise SystemExit(f"floorplan: {error}")
    print("| netlist | Idd at ff, 125 C, 1.32 V (mA) | figure | at tt | worst | worst at |")
    print("|---|---|---|---|---|---|")
    for name, values in rows:
        if TYPICAL not in values or HOT not in values:
            raise SystemExit(f"floorplan: {name} lacks {TYPICAL} or {HOT}")
        idd = f"{values[HOT]['idd']:.3f}"
        for key, title, sense, form in (("s21", "S21 (dB)", "least", "{:.2f}"),
                                        ("s11_9", "S11 at 9 GHz (dB)", "greatest", "{:.2f}"),
                                        ("s11_11", "S11 at 11 GHz (dB)", "greatest", "{:.2f}"),
                                        ("re_zin", "Re(Zin) at 10 GHz (ohm)", "from 50", "{:.1f}"),
                                        ("s12", "S12 (dB)", "greatest", "{:.2f}"),
                                        ("k", "least K, narrow mode", "least", "{:.2f}")):
            point = worst(values, key, sense)
            print(f"| {name} | {idd} | {title} | {form.format(values[TYPICAL][key])} "
                  f"| {form.format(values[point][key])} | {label(point)} |")
            name, idd = "", ""


if __name__ == "__main__":
    main(sys.argv)
