"""Turns the solved S-parameters of the spiral test cells and bars into the table beside the spiral model.

usage: reduce.py RESULTS_FOLDER PREPARED_FOLDER OUT_CSV

RESULTS_FOLDER holds one folder per solved layout with Palace's port-S.csv,
PREPARED_FOLDER the JSON description that em/prepare.py wrote beside each
layout. Every spiral is de-embedded to its IND marker edge with the port
inductance fitted from the bars of the same metal.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

Z0 = 50.0
TABLE_GHZ = (1, 5, 10, 15, 20, 30)
COLUMNS = ("cell", "ghz", "l_raw_nh", "r_raw_ohm", "q_raw", "l_nh", "r_ohm", "q", "srf_raw_ghz", "srf_ghz")
PALACE_COLUMNS = ["f (GHz)", "|S[1][1]| (dB)", "arg(S[1][1]) (deg.)", "|S[2][1]| (dB)", "arg(S[2][1]) (deg.)",
                  "|S[1][2]| (dB)", "arg(S[1][2]) (deg.)", "|S[2][2]| (dB)", "arg(S[2][2]) (deg.)"]


class ReduceError(Exception):
    pass


# S-PARAMETERS

def read_palace(path):
    """Frequencies (Hz) and S matrices of a two-port port-S.csv, in ascending frequency."""
    path = Path(path)
    if not path.is_file():
        raise ReduceError(f"no S-parameter table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ReduceError(f"{path} is empty")
    names = [name.strip() for name in lines[0].split(",")]
    if names != PALACE_COLUMNS:
        raise ReduceError(f"{path}: the header is not that of a two-port Palace table: {lines[0].strip()[:120]}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(value) for value in line.split(",")]
        except ValueError:
            raise ReduceError(f"{path}, line {number}: cannot read '{line.strip()[:80]}'") from None
        if len(values) != 9 or not all(math.isfinite(value) for value in values):
            raise ReduceError(f"{path}, line {number}: 9 finite numbers are expected")
        rows.append(values)
    if len(rows) < 2:
        raise ReduceError(f"{path} holds fewer than two frequencies")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ReduceError(f"{path}: the frequencies do not rise from line to line")

    def entry(column):
        return 10 ** (table[:, column] / 20) * np.exp(1j * np.deg2rad(table[:, column + 1]))

    s = np.empty((len(table), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = entry(1), entry(3), entry(5), entry(7)
    return table[:, 0] * 1e9, s


def write_palace(path, hertz, s):
    """A two-port port-S.csv in Palace's layout, for the tests."""
    lines = [", ".join(f"{name:>26}" for name in PALACE_COLUMNS)]
    for frequency, matrix in zip(hertz, s):
        values = [frequency / 1e9]
        for row, column in ((0, 0), (1, 0), (0, 1), (1, 1)):
            values += [20 * math.log10(abs(matrix[row, column])), math.degrees(np.angle(matrix[row, column]))]
        lines.append(", ".join(f"{value:+.12e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def admittance(s):
    unit = np.eye(2)
    return np.array([(unit - matrix) @ np.linalg.inv(unit + matrix) / Z0 for matrix in s])


def scattering(y):
    unit = np.eye(2)
    return np.array([(unit - Z0 * matrix) @ np.linalg.inv(unit + Z0 * matrix) for matrix in y])


def deembed(hertz, y, port_henry):
    """Removes a series inductance from each port: Z' = Z - j omega diag(L1, L2)."""
    omega = 2 * np.pi * hertz
    out = np.empty_like(y)
    for index, matrix in enumerate(y):
        impedance = np.linalg.inv(matrix) - 1j * omega[index] * np.diag(port_henry)
        out[index] = np.linalg.inv(impedance)
    return out


# FIGURES

def series(hertz, y):
    """Series L (H) and R (ohm) of the branch between the ports, -1/Y21."""
    branch = -1 / y[:, 1, 0]
    return branch.imag / (2 * np.pi * hertz), branch.real


def single_ended(y):
    """Impedance at port 1 with port 2 grounded, 1/Y11."""
    return 1 / y[:, 0, 0]


def self_resonance(hertz, y):
    """The lowest frequency (Hz) at which port 1, with port 2 grounded, turns from inductive to capacitive, or None.

    The crossing is found on the susceptance, which passes smoothly through zero
    there, where the reactance would pass through a pole.
    """
    susceptance = y[:, 0, 0].imag
    for index in range(len(hertz) - 1):
        if susceptance[index] < 0 and susceptance[index + 1] >= 0:
            share = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
            return hertz[index] + share * (hertz[index + 1] - hertz[index])
    return None


def at(hertz, values, ghz):
    index = np.flatnonzero(np.isclose(hertz, ghz * 1e9, rtol=0, atol=1e3))
    if len(index) != 1:
        raise ReduceError(f"the sweep has no point at {ghz} GHz")
    return values[index[0]]


def figures(hertz, y):
    inductance, resistance = series(hertz, y)
    impedance = single_ended(y)
    quality = impedance.imag / impedance.real
    return {ghz: (at(hertz, inductance, ghz), at(hertz, resistance, ghz), at(hertz, quality, ghz))
            for ghz in TABLE_GHZ}


# PORT FIT

def port_fit(bars):
    """Per metal: the inductance of one port (H) and the line's inductance per metre, from bars of two lengths.

    bars is a list of (metal, length_um, hertz, y). The series inductance of a bar
    is taken as twice the port plus the line, L = 2 Lport + L' length, at 1 GHz.
    """
    fits = {}
    for metal in sorted({bar[0] for bar in bars}):
        points = sorted((length, at(hertz, series(hertz, y)[0], TABLE_GHZ[0]))
                        for name, length, hertz, y in bars if name == metal)
        lengths = [length for length, _ in points]
        if len(points) != 2 or lengths[0] == lengths[1]:
            raise ReduceError(f"the port fit of {metal} needs bars of exactly two lengths, got {lengths}")
        (short, l_short), (long, l_long) = points
        slope = (l_long - l_short) / ((long - short) * 1e-6)
        port = (l_short - slope * short * 1e-6) / 2
        fits[metal] = (port, slope)
    return fits


# TABLE

def reduce(results, prepared, out):
    results, prepared = Path(results), Path(prepared)
    solved = sorted(path for path in results.iterdir() if (path / "port-S.csv").is_file()) if results.is_dir() else []
    if not solved:
        raise ReduceError(f"no solved layouts under {results}")
    cells = []
    bars = []
    for folder in solved:
        description_path = prepared / f"{folder.name}.json"
        if not description_path.is_file():
            raise ReduceError(f"no description of {folder.name} at {description_path}")
        try:
            description = json.loads(description_path.read_text())
            kind, ports = description["kind"], description["ports"]
        except (ValueError, KeyError) as error:
            raise ReduceError(f"cannot read {description_path}: {error}") from None
        hertz, s = read_palace(folder / "port-S.csv")
        y = admittance(s)
        if kind == "bar":
            bars.append((ports[0]["metal"], float(description["length"]), hertz, y))
        elif kind != "spiral":
            raise ReduceError(f"{description_path}: unknown kind {kind}")
        cells.append((folder.name, description, hertz, y))
    if not any(description["kind"] == "spiral" for _, description, _, _ in cells):
        raise ReduceError(f"no spiral among the solved layouts under {results}")
    last = {name: hertz[-1] for name, _, hertz, _ in cells}
    if len(set(last.values())) != 1:
        raise ReduceError(f"the solves end their sweeps at different frequencies: {last}")
    fits = port_fit(bars)

    rows = []
    for metal, (port, slope) in fits.items():
        rows.append([f"port_{metal}", "", port * 1e9, "", "", port * 1e9, "", "", "", ""])
    for name, description, hertz, y in cells:
        if description["kind"] == "bar":
            port = fits[description["ports"][0]["metal"]][0]
            removed = [port, port]
        else:
            removed = []
            for entry in sorted(description["ports"], key=lambda item: item["number"]):
                if entry["metal"] not in fits:
                    raise ReduceError(f"{name}: no bars of {entry['metal']} to fit its port")
                port, slope = fits[entry["metal"]]
                removed.append(port + slope * float(description["lead_past_marker"]) * 1e-6)
        clean = deembed(hertz, y, removed)
        raw_figures, clean_figures = figures(hertz, y), figures(hertz, clean)
        raw_srf, clean_srf = self_resonance(hertz, y), self_resonance(hertz, clean)
        for ghz in TABLE_GHZ:
            rows.append([name, ghz, raw_figures[ghz][0] * 1e9, raw_figures[ghz][1], raw_figures[ghz][2],
                         clean_figures[ghz][0] * 1e9, clean_figures[ghz][1], clean_figures[ghz][2],
                         "" if raw_srf is None else raw_srf / 1e9, "" if clean_srf is None else clean_srf / 1e9])

    def cell(value):
        return f"{value:.5g}" if isinstance(value, float) else str(value)

    text = [f"# written by make em (em/reduce.py) from the Palace solves under {results}; "
            f"sweep to {cells[0][2][-1] / 1e9:g} GHz, an empty srf means none below it",
            ",".join(COLUMNS)]
    text += [",".join(cell(value) for value in row) for row in rows]
    Path(out).write_text("\n".join(text) + "\n")


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        reduce(*argv[1:])
    except ReduceError as error:
        raise SystemExit(f"em reduce: {error}")


if __name__ == "__main__":
    main(sys.argv)
