"""Tables of the bias study from the logs and sweeps of a run folder."""
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import decks  # noqa: E402

REFERENCES = ("rppd", "cgm")
OP_FIGURES = [f"{reference}_{figure}" for reference in REFERENCES
              for figure in ("id1_ma", "gm1_ms", "idd_ma", "ib_ua")] + ["cgm_sense_v"]
RAMP_FIGURES = ["startup_ramp_idd_ma", "removed_ramp_idd_ma"]
LOOPS = ("startup", "removed", "startup_shunt", "removed_shunt")
LEAST_POINTS = 241
TOLERANCE = 1e-6  # volts, a difference this small has no sign
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class TableError(Exception):
    pass


def number(text, what):
    if not NUMBER.match(text.strip()):
        raise TableError(f"{what} is not a number: '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise TableError(f"{what} is not finite: '{text}'")
    return value


# LOGS
def figures(log, names):
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise TableError(f"cannot read {log}: {error}")
    if re.search(r"^\s*error|error:", text, re.I | re.M):
        raise TableError(f"{log} holds an ngspice error")
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise TableError(f"{log} prints {name} {len(found)} times")
        values[name] = number(found[0], f"{name} in {log}")
    return values


# START-UP LOOP
def curves(path, vdd=None):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    if not lines:
        raise TableError(f"{path} is empty")
    names = lines[0].split()
    if "v(forced)" not in names:
        raise TableError(f"{path} has no v(forced) column")
    columns = {name: [] for name in names}
    for row, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise TableError(f"{path} line {row} has {len(words)} columns, not {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(number(word, f"{path} line {row}"))
    forced = columns["v(forced)"]
    if len(forced) < LEAST_POINTS:
        raise TableError(f"{path} has {len(forced)} points, fewer than {LEAST_POINTS}")
    if abs(forced[0]) > 1e-9 or any(later <= earlier for earlier, later in zip(forced, forced[1:])):
        raise TableError(f"{path} does not sweep the gate line upwards from VSS")
    if vdd is not None and abs(forced[-1] - vdd) > 1e-3:
        raise TableError(f"{path} ends its sweep at {forced[-1]:g} V, not at VDD ({vdd:g} V)")
    return columns


# Each sign change of (returned - forced) between successive samples is one
# operating point. Samples within the tolerance of zero carry no sign, so a
# curve that touches zero and turns back counts nothing.
def crossings(forced, returned):
    if len(forced) != len(returned) or not forced:
        raise TableError("the forced and returned curves differ in length or are empty")
    signs = []
    for value_forced, value_returned in zip(forced, returned):
        if not (math.isfinite(value_forced) and math.isfinite(value_returned)):
            raise TableError("a curve holds a value that is not finite")
        difference = value_returned - value_forced
        if abs(difference) > TOLERANCE:
            signs.append(1 if difference > 0 else -1)
    return sum(1 for earlier, later in zip(signs, signs[1:]) if earlier != later)


def loop_counts(path, vdd=None):
    columns = curves(path, vdd)
    counts = {}
    for loop in LOOPS:
        name = f"v(returned_{loop})"
        if name not in columns:
            raise TableError(f"{path} has no {name} column")
        counts[loop] = crossings(columns["v(forced)"], columns[name])
    return counts


# WORST POINT
# rows: (point, value) in corner order; sense is min (least is worst) or max
# (greatest is worst). A tie names the first point.
def worst(rows, sense):
    if sense not in ("min", "max"):
        raise TableError(f"sense must be min or max, got '{sense}'")
    if not rows:
        raise TableError("no rows to pick from")
    picked = None
    for point, value in rows:
        value = number(str(value), f"the value at {point}")
        if picked is None or (sense == "min" and value < picked[1]) or (sense == "max" and value > picked[1]):
            picked = (point, value)
    return picked


# TABLES
def read_run(run):
    run = pathlib.Path(run)
    data = []
    for point in decks.points():
        folder = run / decks.folder_name(point)
        row = {"point": point["name"]}
        row.update(figures(folder / "op.log", OP_FIGURES))
        row.update(figures(folder / "ramp.log", RAMP_FIGURES))
        row.update(loop_counts(folder / "loop.data", point["vdd"]))
        for length in decks.TRADE_LENGTHS:
            trade = figures(folder / f"trade_l{length:g}.log", ["cgm_gm1_ms", "cgm_idd_ma"])
            row[f"l{length:g}"] = trade
        data.append(row)
    return data


def main(run):
    data = read_run(run)
    nominal = decks.nominal_length((decks.STUDY / "reference.spice").read_text())

    print("| point | rppd Id1 mA | rppd gm1 mS | rppd Idd mA | rppd Ib uA "
          "| cgm Id1 mA | cgm gm1 mS | cgm Idd mA | cgm Ib uA |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in data:
        print(f"| {row['point']} | {row['rppd_id1_ma']:.2f} | {row['rppd_gm1_ms']:.2f} | {row['rppd_idd_ma']:.2f} "
              f"| {row['rppd_ib_ua']:.0f} | {row['cgm_id1_ma']:.2f} | {row['cgm_gm1_ms']:.2f} "
              f"| {row['cgm_idd_ma']:.2f} | {row['cgm_ib_ua']:.0f} |")
    print()

    print("| reference | least gm1 mS | at | greatest Idd mA | at | greatest gm1 mS | least Idd mA |")
    print("|---|---|---|---|---|---|---|")
    for reference in REFERENCES:
        gm = [(row["point"], row[f"{reference}_gm1_ms"]) for row in data]
        idd = [(row["point"], row[f"{reference}_idd_ma"]) for row in data]
        least_gm, greatest_idd = worst(gm, "min"), worst(idd, "max")
        print(f"| {reference} | {least_gm[1]:.2f} | {least_gm[0]} | {greatest_idd[1]:.2f} | {greatest_idd[0]} "
              f"| {worst(gm, 'max')[1]:.2f} | {worst(idd, 'min')[1]:.2f} |")
    print()

    print("| XRS length um | least gm1 mS | at | greatest Idd mA | at |")
    print("|---|---|---|---|---|")
    trade = {length: [(row["point"], row[f"l{length:g}"]) for row in data] for length in decks.TRADE_LENGTHS}
    trade[nominal] = [(row["point"], {"cgm_gm1_ms": row["cgm_gm1_ms"], "cgm_idd_ma": row["cgm_idd_ma"]})
                      for row in data]
    for length in sorted(trade):
        least_gm = worst([(point, values["cgm_gm1_ms"]) for point, values in trade[length]], "min")
        greatest_idd = worst([(point, values["cgm_idd_ma"]) for point, values in trade[length]], "max")
        print(f"| {length:g} | {least_gm[1]:.2f} | {least_gm[0]} | {greatest_idd[1]:.3f} | {greatest_idd[0]} |")
    print()

    print("| point | crossings, start-up in | removed | start-up in, 10 Mohm shunt | removed, 10 Mohm shunt "
          "| ramp Idd mA, start-up in | removed | op Idd mA |")
    print("|---|---|---|---|---|---|---|---|")
    for row in data:
        print(f"| {row['point']} | {row['startup']} | {row['removed']} | {row['startup_shunt']} "
              f"| {row['removed_shunt']} | {row['startup_ramp_idd_ma']:.3f} | {row['removed_ramp_idd_ma']:.3f} "
              f"| {row['cgm_idd_ma']:.3f} |")
    print()

    sense = max(row["cgm_sense_v"] for row in data)
    healthy = sum(1 for row in data if row["startup"] == 1 and row["startup_shunt"] == 1)
    print(f"start-up sense node, highest at the operating point: {sense * 1e3:.1f} mV")
    print(f"points with exactly one crossing with the start-up device in, with and without shunt: {healthy} of {len(data)}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: table.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except (TableError, decks.DeckError) as error:
        raise SystemExit(f"bias: {error}")
