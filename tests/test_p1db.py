import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tests/cases/p1db/standin.toml"
LIMIT_DBM = -15
TARGET = 10 ** (-1 / 20)
TOLERANCE_DB = 0.2


def hand_ip1db_dbm(a1, a3, a5=0.0):
    """First input power at which y = a1 x + a3 x^3 + a5 x^5 has lost 1 dB of fundamental.

    The stand-in's input is a matched 50 ohm, so x has half the EMF's amplitude A/2 and
    the available power is A^2 / 400. The fundamental of y over a1 x is
    1 + 3/4 (a3/a1) u + 5/8 (a5/a1) u^2 with u the squared amplitude of x.
    """
    quadratic = 5 / 8 * a5 / a1
    linear = 3 / 4 * a3 / a1
    constant = 1 - TARGET
    if quadratic == 0:
        roots = [-constant / linear]
    else:
        root = math.sqrt(linear ** 2 - 4 * quadratic * constant)
        roots = [(-linear - root) / (2 * quadratic), (-linear + root) / (2 * quadratic)]
    squared = min(u for u in roots if u > 0)
    return 10 * math.log10(4 * squared / 400 / 1e-3)


class Run:
    """One run of the p1db bench on a stand-in at tt through signoff sim."""

    def __init__(self, stand_in):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run(["signoff", "sim", "-j", "1", "-D", f"standin={stand_in}", CONFIG, "p1db",
                                   "--schematic", "--corner", "tt", "--out", folder],
                                  cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
            self.code = done.returncode
            self.said = done.stdout + done.stderr
            log = Path(folder, "spec", "p1db", "tt", "run.log")
            self.log = log.read_text() if log.exists() else ""
            values = Path(folder, "spec", "values.csv")
            self.rows = values.read_text().splitlines()[1:] if values.exists() else []
        self.printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", self.log, re.M)}

    def figure(self, case):
        """The ip1db row's value, which must agree with what the bench printed."""
        case.assertEqual(self.code, 0, self.said)
        case.assertEqual(len(self.rows), 1, self.said)
        row, where, value, unit, netlist = self.rows[0].split(",")
        case.assertEqual((row, where, unit, netlist), ("ip1db", "tt", "dBm", "schematic"))
        case.assertAlmostEqual(float(value), self.printed["ip1db_dbm"], places=6)
        return float(value)

    def level_dbm(self, number):
        return self.printed[f"level{number}_dbm"]

    def voided(self, case):
        case.assertNotEqual(self.code, 0, self.said)
        case.assertEqual(self.rows, [], self.said)
        case.assertIn("not measured", self.said)
        case.assertNotIn("ip1db_dbm", self.printed)


class HandCalculation(unittest.TestCase):

    def test_cubic_against_hand_figure(self):
        run = Run("cubic")
        hand = hand_ip1db_dbm(4, -100)
        self.assertAlmostEqual(hand, -12.366, delta=0.001)
        self.assertAlmostEqual(run.figure(self), hand, delta=TOLERANCE_DB)
        self.assertEqual(run.printed["ip1db_lower_bound"], 0)

    def test_small_signal_gain_of_the_cubic(self):
        # a1 = 4 with a matched input and a 50 ohm source into 50 ohm: 20 log10(a1 / 2)
        run = Run("cubic")
        self.assertAlmostEqual(run.printed["gain_small_db"], 20 * math.log10(2), delta=0.01)


class Limit(unittest.TestCase):

    def test_just_below_the_limit(self):
        run = Run("cubic_below_limit")
        hand = hand_ip1db_dbm(4, -196.5)
        self.assertAlmostEqual(hand, -15.30, delta=0.01)
        figure = run.figure(self)
        self.assertAlmostEqual(figure, hand, delta=TOLERANCE_DB)
        self.assertLess(figure, LIMIT_DBM)
        self.assertIn("row ip1db, missed", run.said)

    def test_just_above_the_limit(self):
        run = Run("cubic_above_limit")
        hand = hand_ip1db_dbm(4, -171.2)
        self.assertAlmostEqual(hand, -14.70, delta=0.01)
        figure = run.figure(self)
        self.assertAlmostEqual(figure, hand, delta=TOLERANCE_DB)
        self.assertGreater(figure, LIMIT_DBM)
        self.assertIn("row ip1db, met", run.said)


class Crossing(unittest.TestCase):
    """Gain curves whose drops are not monotonic, in both orders."""

    def test_first_crossing_before_a_recovery(self):
        # drops of about 0.9, 1.3, 1.6, 1.3, -0.7 and -5.6 dB over the six levels
        run = Run("dip")
        figure = run.figure(self)
        self.assertGreater(figure, run.level_dbm(1))
        self.assertLess(figure, run.level_dbm(2))
        self.assertAlmostEqual(figure, hand_ip1db_dbm(4, -500, 84000), delta=TOLERANCE_DB)

    def test_expansion_before_the_crossing(self):
        # drops of about -1.0, -1.3, -1.6, -1.2, 1.8 and 8.8 dB over the six levels
        run = Run("swell")
        figure = run.figure(self)
        self.assertGreater(figure, run.level_dbm(4))
        self.assertLess(figure, run.level_dbm(5))
        self.assertAlmostEqual(figure, hand_ip1db_dbm(4, 640, -116000), delta=TOLERANCE_DB)


class OutOfRange(unittest.TestCase):

    def test_no_compression_reports_the_top_level(self):
        run = Run("cubic_weak")
        figure = run.figure(self)
        top = run.level_dbm(6)
        self.assertEqual(figure, top)
        self.assertLess(top, hand_ip1db_dbm(4, -23))
        self.assertEqual(run.printed["ip1db_lower_bound"], 1)
        self.assertIn("ip1db_dbm is the top level and a lower bound", run.log)

    def test_compression_below_the_first_level_voids_the_run(self):
        self.assertLess(hand_ip1db_dbm(4, -900), -19)
        run = Run("cubic_early")
        run.voided(self)
        self.assertIn("the 1 dB point is not bracketed", run.log)


class BadInput(unittest.TestCase):

    def test_missing_stand_in(self):
        Run("absent").voided(self)

    def test_garbled_stand_in(self):
        Run("garbled").voided(self)

    def test_dead_output(self):
        Run("dead").voided(self)


if __name__ == "__main__":
    unittest.main()
