import re
import tempfile
import unittest
import warnings
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stability"
POINTS = 1197
SWEEP = (0.1e9, 30e9)
CENTRE = 10e9
RUNS = [(mode, supply) for mode in ("narrow", "wide") for supply in ("ideal", "supplied")]
NAMES = [f"{kind}_{mode}{part}" for kind in ("k", "b1") for mode in ("narrow", "wide")
         for part in ("", "_ideal", "_supplied")]


class StabilityError(Exception):
    pass


# READING
def network(path):
    """A two-port Touchstone file written by the sp bench, over its whole sweep."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"no Touchstone file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            read = skrf.Network(str(path))
    except Exception as error:
        raise StabilityError(f"cannot read {path}: {error}") from None
    frequency = read.f
    if read.nports != 2 or len(frequency) != POINTS:
        raise StabilityError(f"{path}: {read.nports} ports and {len(frequency)} points, not 2 and {POINTS}")
    if abs(frequency[0] - SWEEP[0]) > 1 or abs(frequency[-1] - SWEEP[1]) > 1:
        raise StabilityError(f"{path}: sweep from {frequency[0]} to {frequency[-1]} Hz")
    if not np.all(np.isfinite(read.s)):
        raise StabilityError(f"{path}: a value that is not finite")
    return read


def figures(path):
    """The 'name = value' lines that the bench printed in the same run."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"no figures file {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise StabilityError(f"{path}: cannot read '{line}'")
        found[match[1]] = float(match[2])
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise StabilityError(f"{path}: no {', '.join(missing)}")
    return found


# STABILITY
def b1(read):
    s11, s12, s21, s22 = read.s[:, 0, 0], read.s[:, 0, 1], read.s[:, 1, 0], read.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2


def b1_from_k(read):
    """B1 from Rollett K by B1^2 - 4 |C1|^2 = 4 |S12 S21|^2 (K^2 - 1), with C1 = S11 - delta S22*, where B1 > 0."""
    s11, s12, s21, s22 = read.s[:, 0, 0], read.s[:, 0, 1], read.s[:, 1, 0], read.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    c1 = s11 - delta * np.conj(s22)
    return np.sqrt(4 * abs(c1) ** 2 + 4 * abs(s12 * s21) ** 2 * (read.stability ** 2 - 1))


def rounding_bound(s):
    """Largest change of B1 at one point when each of the eight printed values moves by half its last digit."""
    def at(matrix):
        delta = matrix[0, 0] * matrix[1, 1] - matrix[0, 1] * matrix[1, 0]
        return 1 + abs(matrix[0, 0]) ** 2 - abs(matrix[1, 1]) ** 2 - abs(delta) ** 2

    bound = 0.0
    for row in range(2):
        for column in range(2):
            for unit in (1, 1j):
                value = (s[row, column] / unit).real
                if value == 0:
                    continue
                moved = s.copy()
                moved[row, column] += unit * 0.5 * 10 ** (np.floor(np.log10(abs(value))) - 6)
                bound += abs(at(moved) - at(s))
    return bound


def least(path):
    """Least Rollett K (scikit-rf's) and least B1 over the sweep."""
    read = network(path)
    return float(np.min(read.stability)), float(np.min(b1(read)))


class Recomputed(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.printed = figures(CASES / "figures.txt")
        cls.least = {run: least(CASES / f"lna10g_{run[0]}_{run[1]}.s2p") for run in RUNS}

    def assertAgrees(self, kind, mode):
        picked = min(self.least[(mode, supply)][kind == "b1"] for supply in ("ideal", "supplied"))
        for supply in ("ideal", "supplied"):
            name = f"{kind}_{mode}_{supply}"
            own = self.least[(mode, supply)][kind == "b1"]
            self.assertAlmostEqual(own / self.printed[name], 1.0, delta=0.01, msg=f"{name}: {own:.6g}")
        self.assertAlmostEqual(picked / self.printed[f"{kind}_{mode}"], 1.0, delta=0.01, msg=f"{kind}_{mode}")

    def test_least_k_narrow(self):
        self.assertAgrees("k", "narrow")

    def test_least_k_wide(self):
        self.assertAgrees("k", "wide")

    # The least B1 (about 7e-6 at 0.1 GHz) is the difference of terms near 1,
    # and the Touchstone's seven digits carry it only to about 3 %.
    def test_least_b1_narrow(self):
        self.assertAgrees("b1", "narrow")

    def test_least_b1_wide(self):
        self.assertAgrees("b1", "wide")

    def test_least_b1_within_touchstone_digits(self):
        for mode, supply in RUNS:
            read = network(CASES / f"lna10g_{mode}_{supply}.s2p")
            values = b1(read)
            point = int(np.argmin(values))
            bound = rounding_bound(read.s[point])
            self.assertLess(bound, 0.05 * values[point])
            self.assertLessEqual(abs(values[point] - self.printed[f"b1_{mode}_{supply}"]), bound, msg=f"{mode} {supply}")

    def test_b1_at_centre_two_ways(self):
        for mode, supply in RUNS:
            read = network(CASES / f"lna10g_{mode}_{supply}.s2p")
            centre = int(np.argmin(abs(read.f - CENTRE)))
            self.assertAlmostEqual(read.f[centre], CENTRE, delta=1)
            direct = b1(read)[centre]
            self.assertGreater(direct, 0.5)
            self.assertAlmostEqual(b1_from_k(read)[centre] / direct, 1.0, delta=1e-5, msg=f"{mode} {supply}")


class BadInput(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="stability_")
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.lines = (CASES / "lna10g_narrow_ideal.s2p").read_text().splitlines(keepends=True)

    def write(self, lines):
        path = self.folder / "bad.s2p"
        path.write_text("".join(lines))
        return path

    def test_missing_touchstone(self):
        with self.assertRaisesRegex(StabilityError, "no Touchstone file"):
            least(self.folder / "absent.s2p")

    def test_word_in_place_of_a_number(self):
        lines = list(self.lines)
        lines[100] = lines[100].replace("e-0", "e-x", 1)
        with self.assertRaisesRegex(StabilityError, "cannot read"):
            least(self.write(lines))

    def test_cut_inside_a_row(self):
        text = "".join(self.lines)
        path = self.folder / "bad.s2p"
        path.write_text(text[: len(text) // 2])
        with self.assertRaisesRegex(StabilityError, "cannot read"):
            least(path)

    def test_cut_at_a_row(self):
        with self.assertRaisesRegex(StabilityError, "points"):
            least(self.write(self.lines[:-10]))

    def test_missing_figure(self):
        path = self.folder / "figures.txt"
        text = (CASES / "figures.txt").read_text()
        path.write_text(re.sub(r"(?m)^k_wide_supplied = .*\n", "", text))
        with self.assertRaisesRegex(StabilityError, "no k_wide_supplied"):
            figures(path)

    def test_garbled_figure(self):
        path = self.folder / "figures.txt"
        path.write_text((CASES / "figures.txt").read_text().replace("k_narrow = ", "k_narrow : "))
        with self.assertRaisesRegex(StabilityError, "cannot read"):
            figures(path)


if __name__ == "__main__":
    unittest.main()
