import contextlib
import io
import json
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "em"))
import pair  # noqa: E402

CASES = ROOT / "tests" / "cases" / "em" / "pair"
HERTZ = np.array([1e9, 5e9, 10e9])


def coupled(first=1.0e-9, second=2.0e-9, mutual=-0.05e-9, shunt=0.01e-15):
    """Four-port S of two coupled coils, LA to LB of each, with a little capacitance on every port."""
    count = len(HERTZ)
    s = np.empty((count, 4, 4), complex)
    incidence = np.array([[1, 0], [-1, 0], [0, 1], [0, -1]])
    for index, hertz in enumerate(HERTZ):
        omega = 2 * np.pi * hertz
        branch = np.linalg.inv(1j * omega * np.array([[first, mutual], [mutual, second]]))
        y = incidence @ branch @ incidence.T + np.eye(4) * 1j * omega * shunt
        s[index] = (np.eye(4) - pair.Z0 * y) @ np.linalg.inv(np.eye(4) + pair.Z0 * y)
    return s


def write_table(path, s, names=None):
    """A port-S.csv in Palace's layout: frequency, then |S| in dB and its angle for every entry."""
    count = s.shape[1]
    names = names or ["f (GHz)"] + [name for row in range(1, count + 1) for column in range(1, count + 1)
                                    for name in (f"|S[{row}][{column}]| (dB)", f"arg(S[{row}][{column}]) (deg.)")]
    lines = [", ".join(names)]
    for hertz, matrix in zip(HERTZ, s):
        values = [hertz / 1e9]
        for row in range(count):
            for column in range(count):
                values += [20 * math.log10(abs(matrix[row, column])), math.degrees(np.angle(matrix[row, column]))]
        lines.append(", ".join(f"{value:+.12e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def record(folder, mutual, first=1.0e-9, second=2.0e-9):
    spirals = [{"part": "ltank", "ls": first}, {"part": "lm", "ls": second}]
    (Path(folder) / "ours.json").write_text(json.dumps({"spirals": spirals, "mutual": mutual, "k_written": -0.03}))


class Loops(unittest.TestCase):
    # Hand figures: L1 = 1 nH, L2 = 2 nH and M = -50 pH give
    # k = -0.05 / sqrt(1 x 2) = -0.035355.
    def test_self_and_mutual_inductance(self):
        first, second, mutual = pair.loops(HERTZ, coupled())
        self.assertAlmostEqual(first[0] / 1e-9, 1.0, delta=0.001)
        self.assertAlmostEqual(second[0] / 2e-9, 1.0, delta=0.001)
        self.assertAlmostEqual(mutual[0] / -0.05e-9, 1.0, delta=0.001)

    def test_sign_follows_the_sense(self):
        _, _, mutual = pair.loops(HERTZ, coupled(mutual=0.05e-9))
        self.assertGreater(mutual[0], 0)

    def test_three_ports_fail(self):
        with self.assertRaises(pair.PairError):
            pair.loops(HERTZ, coupled()[:, :3, :3])


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_round_trip(self):
        write_table(self.folder / "port-S.csv", coupled())
        hertz, s = pair.read_table(self.folder / "port-S.csv")
        self.assertTrue(np.allclose(hertz, HERTZ))
        self.assertTrue(np.allclose(s, coupled(), atol=1e-9))

    def test_missing_file_fails(self):
        with self.assertRaises(pair.PairError):
            pair.read_table(self.folder / "none.csv")

    def test_garbled_number_fails(self):
        write_table(self.folder / "port-S.csv", coupled())
        path = self.folder / "port-S.csv"
        path.write_text(path.read_text().replace("+1.000000000000e+00,", "one,", 1))
        with self.assertRaises(pair.PairError):
            pair.read_table(path)

    def test_table_that_is_not_square_fails(self):
        write_table(self.folder / "port-S.csv", coupled())
        path = self.folder / "port-S.csv"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(",".join(line.split(",")[:-2]) for line in lines) + "\n")
        with self.assertRaises(pair.PairError):
            pair.read_table(path)


class Compare(unittest.TestCase):
    """Ours against the solve within 10 % in k."""

    def run_compare(self, ours_mutual):
        folder = Path(tempfile.mkdtemp())
        solved = folder / "solved"
        solved.mkdir()
        write_table(solved / "port-S.csv", coupled())
        record(folder, ours_mutual)
        # the printed table would split unittest's own lines
        with contextlib.redirect_stdout(io.StringIO()):
            return pair.compare(folder, solved)

    def test_just_within_holds(self):
        self.assertEqual(self.run_compare(-0.05e-9 * 1.099), 0)
        self.assertEqual(self.run_compare(-0.05e-9 * 0.901), 0)

    def test_just_past_fails(self):
        self.assertEqual(self.run_compare(-0.05e-9 * 1.101), 1)
        self.assertEqual(self.run_compare(-0.05e-9 * 0.899), 1)

    def test_wrong_sign_fails(self):
        self.assertEqual(self.run_compare(0.05e-9), 1)

    def test_missing_record_fails(self):
        folder = Path(tempfile.mkdtemp())
        with self.assertRaises(pair.PairError):
            pair.compare(folder, folder)


class Largest(unittest.TestCase):
    """em/pair.tcl picks the pair with the largest coupling from the written file, in either order."""

    def chosen(self, coupling):
        run = subprocess.run(["tclsh", str(ROOT / "em" / "pair.tcl"), str(CASES / "params.tcl"),
                              str(CASES / "block.spice"), str(CASES / coupling)], capture_output=True, text=True)
        return run.returncode, run.stdout, run.stderr

    def test_largest_last(self):
        code, out, said = self.chosen("largest_last.spice")
        self.assertEqual(code, 0, said)
        self.assertEqual([line.split()[0] for line in out.splitlines()[:2]], ["lg", "lm"])

    def test_largest_first(self):
        code, out, said = self.chosen("largest_first.spice")
        self.assertEqual(code, 0, said)
        self.assertEqual([line.split()[0] for line in out.splitlines()[:2]], ["lg", "lm"])

    def test_garbled_coefficient_fails(self):
        code, _, said = self.chosen("garbled.spice")
        self.assertNotEqual(code, 0)
        self.assertIn("garbled", said)

    def test_missing_file_fails(self):
        code, _, _ = self.chosen("none.spice")
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
