import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "floorplan"))
import table  # noqa: E402

HEADER = "!2-port S-parameter file\n# Hz S RI R 50\n"


def line(hertz, s11, s21):
    return f" {hertz:e} {s11.real:e} {s11.imag:e} {s21.real:e} {s21.imag:e} 0 0 0 0\n"


def run_folder(s11_at_10=0.2 + 0j, idd=5.0, broken=""):
    folder = Path(tempfile.mkdtemp())
    (folder / "run.log").write_text(f"idd_ma = {idd}\nk_narrow = 3.5\ns12_db = -30.5\n{broken}")
    for supply in ("ideal", "supplied"):
        (folder / f"lna10g_narrow_{supply}.s2p").write_text(
            HEADER + line(9e9, 0.3 + 0j, 3 + 0j) + line(10e9, s11_at_10, 4 + 0j) + line(11e9, 0.1 + 0j, 3 + 0j))
    return folder


class Figures(unittest.TestCase):
    # Hand figures: S11 = 0.2 gives Zin = 50 x 1.2 / 0.8 = 75 ohm, |S21| = 4
    # is 12.04 dB, and |S11| = 0.3 at 9 GHz is -10.46 dB.
    def test_hand_figures(self):
        values = table.figures(run_folder())
        self.assertAlmostEqual(values["re_zin"], 75.0, places=6)
        self.assertAlmostEqual(values["s21"], 12.0412, places=3)
        self.assertAlmostEqual(values["s11_9"], -10.4576, places=3)
        self.assertAlmostEqual(values["s11_11"], -20.0, places=3)
        self.assertEqual((values["idd"], values["k"], values["s12"]), (5.0, 3.5, -30.5))

    def test_ngspice_error_fails(self):
        with self.assertRaises(table.TableError):
            table.figures(run_folder(broken="Error: no such vector\n"))

    def test_missing_touchstone_fails(self):
        folder = run_folder()
        (folder / "lna10g_narrow_supplied.s2p").unlink()
        with self.assertRaises(table.TableError):
            table.figures(folder)

    def test_garbled_touchstone_fails(self):
        folder = run_folder()
        path = folder / "lna10g_narrow_ideal.s2p"
        path.write_text(path.read_text().replace("1.000000e+10", "ten"))
        with self.assertRaises(table.TableError):
            table.figures(folder)

    def test_missing_frequency_fails(self):
        folder = run_folder()
        path = folder / "lna10g_narrow_ideal.s2p"
        path.write_text("".join(text for text in path.read_text().splitlines(keepends=True)
                                if "1.100000e+10" not in text))
        with self.assertRaises(table.TableError):
            table.figures(folder)


class WorseSupply(unittest.TestCase):
    """S21 is the lower and each S11 edge the higher of the two supplies, whichever it is."""

    def test_both_orders(self):
        for low, high in (("ideal", "supplied"), ("supplied", "ideal")):
            folder = run_folder()
            for supply, s21, s11 in ((low, 2 + 0j, 0.5 + 0j), (high, 4 + 0j, 0.1 + 0j)):
                (folder / f"lna10g_narrow_{supply}.s2p").write_text(
                    HEADER + line(9e9, s11, s21) + line(10e9, 0.2 + 0j, s21) + line(11e9, s11, s21))
            values = table.figures(folder)
            self.assertAlmostEqual(values["s21"], 6.0206, places=3)
            self.assertAlmostEqual(values["s11_9"], -6.0206, places=3)
            self.assertAlmostEqual(values["s11_11"], -6.0206, places=3)


class Worst(unittest.TestCase):
    def test_least_in_both_orders(self):
        for order in (("a", "b"), ("b", "a")):
            values = {name: {"s21": {"a": 8.9, "b": 9.1}[name]} for name in order}
            self.assertEqual(table.worst(values, "s21", "least"), "a")

    def test_greatest_in_both_orders(self):
        for order in (("a", "b"), ("b", "a")):
            values = {name: {"s11_9": {"a": -8.6, "b": -9.1}[name]} for name in order}
            self.assertEqual(table.worst(values, "s11_9", "greatest"), "a")

    def test_farthest_from_50_in_both_orders(self):
        for order in (("a", "b"), ("b", "a")):
            values = {name: {"re_zin": {"a": 62.0, "b": 40.5}[name]} for name in order}
            self.assertEqual(table.worst(values, "re_zin", "from 50"), "a")


if __name__ == "__main__":
    unittest.main()
