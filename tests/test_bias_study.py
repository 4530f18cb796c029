import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "studies" / "bias"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


table = load("bias_table", STUDY / "table.py")
decks = table.decks

HEADER = " v-sweep v(forced) v(returned_startup) v(returned_removed) v(returned_startup_shunt) v(returned_removed_shunt)"
OP_LOG = """Circuit: bias testbench
rppd_id1_ma = 4.783961e+00
rppd_gm1_ms = 3.498112e+01
rppd_idd_ma = 5.015580e+00
rppd_ib_ua = 2.010000e+02
cgm_id1_ma = 4.390000e+00
cgm_gm1_ms = 3.333000e+01
cgm_idd_ma = 4.710000e+00
cgm_ib_ua = 2.080000e+02
cgm_sense_v = 2.000000e-03
"""


def sweep(count=401):
    return [index / (count - 1) for index in range(count)]


def write_loop(rows, header=HEADER):
    folder = Path(tempfile.mkdtemp())
    path = folder / "loop.data"
    lines = [header] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_rows(returned, count=401):
    return [(forced, forced, value, value, value, value) for forced, value in zip(sweep(count), returned)]


def write_log(text):
    path = Path(tempfile.mkdtemp()) / "op.log"
    path.write_text(text)
    return path


class Crossings(unittest.TestCase):
    def test_one_crossing(self):
        forced = sweep()
        returned = [1.2 - 2 * value for value in forced]
        self.assertEqual(table.crossings(forced, returned), 1)

    def test_three_crossings(self):
        forced = sweep()
        returned = [value + 0.05 * math.sin(3 * math.pi * (value + 0.1)) for value in forced]
        self.assertEqual(table.crossings(forced, returned), 3)

    def test_touch_without_crossing(self):
        forced = [0.0, 0.1, 0.2, 0.3, 0.4]
        returned = [0.5, 0.3, 0.2, 0.5, 0.9]
        self.assertEqual(table.crossings(forced, returned), 0)

    def test_touch_within_tolerance(self):
        forced = [0.0, 0.1, 0.2, 0.3, 0.4]
        returned = [0.5, 0.3, 0.2 - 0.5 * table.TOLERANCE, 0.5, 0.9]
        self.assertEqual(table.crossings(forced, returned), 0)

    def test_just_past_tolerance_crosses(self):
        forced = [0.0, 0.1, 0.2, 0.3, 0.4]
        returned = [0.5, 0.3, 0.2 - 2 * table.TOLERANCE, 0.5, 0.9]
        self.assertEqual(table.crossings(forced, returned), 2)

    def test_crossing_at_the_last_point(self):
        forced = sweep()
        returned = [value + 0.01 for value in forced[:-1]] + [forced[-1] - 0.01]
        self.assertEqual(table.crossings(forced, returned), 1)

    def test_no_crossing(self):
        forced = sweep()
        self.assertEqual(table.crossings(forced, [value + 0.1 for value in forced]), 0)

    def test_not_finite_fails(self):
        with self.assertRaises(table.TableError):
            table.crossings([0.0, 0.5, 1.0], [1.0, float("nan"), 0.0])

    def test_unequal_lengths_fail(self):
        with self.assertRaises(table.TableError):
            table.crossings([0.0, 0.5, 1.0], [1.0, 0.0])


class LoopFile(unittest.TestCase):
    def test_counts_every_loop(self):
        rows = [(forced, forced, 1.2 - 2 * forced, forced + 0.05 * math.sin(3 * math.pi * (forced + 0.1)),
                 1.2 - 2 * forced, forced + 0.1) for forced in sweep()]
        self.assertEqual(table.loop_counts(write_loop(rows)),
                         {"startup": 1, "removed": 3, "startup_shunt": 1, "removed_shunt": 0})

    def test_least_points_pass(self):
        path = write_loop(loop_rows([1.0 - value for value in sweep(table.LEAST_POINTS)], table.LEAST_POINTS))
        self.assertEqual(table.loop_counts(path)["startup"], 1)

    def test_one_point_short_fails(self):
        count = table.LEAST_POINTS - 1
        path = write_loop(loop_rows([1.0 - value for value in sweep(count)], count))
        with self.assertRaisesRegex(table.TableError, "fewer than"):
            table.loop_counts(path)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(table.TableError, "cannot read"):
            table.loop_counts(Path(tempfile.mkdtemp()) / "loop.data")

    def test_empty_file_fails(self):
        path = Path(tempfile.mkdtemp()) / "loop.data"
        path.write_text("")
        with self.assertRaisesRegex(table.TableError, "empty"):
            table.loop_counts(path)

    def test_garbled_value_fails(self):
        path = write_loop(loop_rows([1.0 - value for value in sweep()]))
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(table.TableError, "not a number"):
            table.loop_counts(path)

    def test_short_row_fails(self):
        path = write_loop(loop_rows([1.0 - value for value in sweep()]))
        lines = path.read_text().splitlines()
        lines[50] = " ".join(lines[50].split()[:4])
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(table.TableError, "columns"):
            table.loop_counts(path)

    def test_missing_column_fails(self):
        rows = [row[:5] for row in loop_rows([1.0 - value for value in sweep()])]
        path = write_loop(rows, header=" ".join(HEADER.split()[:5]))
        with self.assertRaisesRegex(table.TableError, "returned_removed_shunt"):
            table.loop_counts(path)

    def test_sweep_to_vdd_passes(self):
        path = write_loop(loop_rows([1.2 - 2.4 * value for value in sweep()]))
        self.assertEqual(table.loop_counts(path, 1.0)["startup"], 1)

    def test_sweep_short_of_vdd_fails(self):
        path = write_loop(loop_rows([1.2 - 2.4 * value for value in sweep()]))
        with self.assertRaisesRegex(table.TableError, "not at VDD"):
            table.loop_counts(path, 1.08)

    def test_sweep_downwards_fails(self):
        rows = list(reversed(loop_rows([1.0 - value for value in sweep()])))
        with self.assertRaisesRegex(table.TableError, "upwards"):
            table.loop_counts(write_loop(rows))


class Worst(unittest.TestCase):
    def test_least_either_order(self):
        self.assertEqual(table.worst([("a", 24.1), ("b", 25.6)], "min"), ("a", 24.1))
        self.assertEqual(table.worst([("b", 25.6), ("a", 24.1)], "min"), ("a", 24.1))

    def test_greatest_either_order(self):
        self.assertEqual(table.worst([("a", 7.62), ("b", 7.46)], "max"), ("a", 7.62))
        self.assertEqual(table.worst([("b", 7.46), ("a", 7.62)], "max"), ("a", 7.62))

    def test_tie_names_the_first(self):
        self.assertEqual(table.worst([("a", 7.5), ("b", 7.5)], "max"), ("a", 7.5))

    def test_garbled_value_fails(self):
        with self.assertRaises(table.TableError):
            table.worst([("a", 7.5), ("b", "7.5 mA")], "max")

    def test_nan_fails(self):
        with self.assertRaises(table.TableError):
            table.worst([("a", float("nan"))], "min")

    def test_no_rows_fail(self):
        with self.assertRaises(table.TableError):
            table.worst([], "min")

    def test_unknown_sense_fails(self):
        with self.assertRaises(table.TableError):
            table.worst([("a", 1.0)], "least")


class Logs(unittest.TestCase):
    def test_reads_every_figure(self):
        values = table.figures(write_log(OP_LOG), table.OP_FIGURES)
        self.assertEqual(values["cgm_gm1_ms"], 33.33)
        self.assertEqual(values["rppd_idd_ma"], 5.01558)

    def test_missing_figure_fails(self):
        text = OP_LOG.replace("cgm_idd_ma = 4.710000e+00\n", "")
        with self.assertRaisesRegex(table.TableError, "cgm_idd_ma 0 times"):
            table.figures(write_log(text), table.OP_FIGURES)

    def test_repeated_figure_fails(self):
        with self.assertRaisesRegex(table.TableError, "2 times"):
            table.figures(write_log(OP_LOG + "cgm_gm1_ms = 3.1e+01\n"), table.OP_FIGURES)

    def test_garbled_figure_fails(self):
        text = OP_LOG.replace("cgm_gm1_ms = 3.333000e+01", "cgm_gm1_ms = 3.33.3e+01")
        with self.assertRaisesRegex(table.TableError, "not a number"):
            table.figures(write_log(text), table.OP_FIGURES)

    def test_ngspice_error_fails(self):
        text = "Error: no such vector @n.xcgm.xm1.nsg13_lv_nmos[gm]\n" + OP_LOG
        with self.assertRaisesRegex(table.TableError, "ngspice error"):
            table.figures(write_log(text), table.OP_FIGURES)

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(table.TableError, "cannot read"):
            table.figures(Path(tempfile.mkdtemp()) / "op.log", table.OP_FIGURES)

    def test_command_fails_on_an_empty_run(self):
        done = subprocess.run([sys.executable, str(STUDY / "table.py"), tempfile.mkdtemp()],
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot read", done.stderr)


class Variants(unittest.TestCase):
    reference = (STUDY / "reference.spice").read_text()

    def test_removed_has_no_startup_device(self):
        text = decks.without_startup(self.reference)
        self.assertNotIn("XMS", text)
        self.assertIn("XMP3", text)
        self.assertIn(".ends bias_cgm", text)

    def test_no_startup_section_fails(self):
        with self.assertRaises(decks.DeckError):
            decks.without_startup(self.reference.replace("* START-UP", "* KICK"))

    def test_empty_startup_section_fails(self):
        text = "\n".join(line for line in self.reference.splitlines() if not line.startswith("XMS"))
        with self.assertRaisesRegex(decks.DeckError, "no device"):
            decks.without_startup(text)

    def test_open_moves_drains_and_keeps_gates(self):
        text = decks.opened(self.reference, "bias_cgm_open")
        self.assertIn(".subckt bias_cgm_open VDD VSS OUT ngate returned", text)
        self.assertIn("XMN1 returned ngate VSS VSS", text)
        self.assertIn("XMP2 returned pgate VDD VDD", text)
        self.assertIn("XMN2 pgate ngate degen VSS", text)
        self.assertIn("XMS2 sense ngate VSS VSS", text)

    def test_open_without_the_diode_fails(self):
        with self.assertRaises(decks.DeckError):
            decks.opened(self.reference.replace("XMN1 ngate ngate", "XMN1 other ngate").replace(
                "XMP2 ngate pgate", "XMP2 other pgate"), "bias_cgm_open")

    def test_resized_changes_one_length(self):
        text = decks.resized(self.reference, 9.8)
        self.assertEqual(decks.nominal_length(text), 9.8)
        self.assertEqual(text.replace("l=9.8u", f"l={decks.nominal_length(self.reference):g}u"), self.reference)

    def test_limits_without_corners_fail(self):
        path = Path(tempfile.mkdtemp()) / "limits.toml"
        path.write_text('kit = "ihp-sg13g2"\n')
        with self.assertRaises(decks.DeckError):
            decks.points(path)

    def test_twenty_seven_points(self):
        found = decks.points()
        self.assertEqual(len(found), 27)
        self.assertIn({"name": "ss/125C/1.08V", "process": "ss", "res": "wcs", "cap": "wcs", "temp": 125,
                       "vdd": 1.08}, found)
        self.assertIn({"name": "ff/125C/1.32V", "process": "ff", "res": "bcs", "cap": "bcs", "temp": 125,
                       "vdd": 1.32}, found)


class Ngspice(unittest.TestCase):
    """One corner point of the op and loop decks through ngspice."""

    def test_typical_point(self):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on the PATH")
        run = Path(tempfile.mkdtemp())
        decks.write(run)
        folder = run / "tt_27C_1.2V"
        for name in ("op", "loop"):
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
            (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        values = table.figures(folder / "op.log", table.OP_FIGURES)
        self.assertAlmostEqual(values["rppd_gm1_ms"], 35.0, delta=0.5)
        self.assertGreater(values["cgm_gm1_ms"], 30.0)
        self.assertLess(values["cgm_idd_ma"], 7.5)
        self.assertLess(values["cgm_sense_v"], 0.05)
        self.assertEqual(table.loop_counts(folder / "loop.data")["startup"], 1)


if __name__ == "__main__":
    unittest.main()
