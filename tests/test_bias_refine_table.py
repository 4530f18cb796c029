import csv
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "bias"))

import refine_table  # noqa: E402

POINTS = [f"{process}/{temp}C/{vdd}V" for process in ("tt", "ss", "ff") for temp in (-40, 27, 125)
          for vdd in (1.08, 1.2, 1.32)]


def printout(count=27, garble=None, header="  point                   Id1        Idd        gm1        gm2"):
    lines = ["operating points (27 corner points)", "  point Id1 Idd gm1 gm2", "  mA mA mS mS", "  first 0 0 0 0",
             "", "wrote the refined values", "operating points (27 corner points)", header,
             "                           mA         mA         mS         mS"]
    for index, point in enumerate(POINTS[:count]):
        gm1 = "garbled" if index == garble else f"{30 - index * 0.1:.2f}"
        lines.append(f"  {point:<16} 4.000 {5 + index * 0.01:.3f} {gm1} 30.00")
    return "\n".join(lines) + "\n"


def folder(count=27, estimate=27, header=None, garble=None):
    place = Path(tempfile.mkdtemp())
    (place / "build" / "refine").mkdir(parents=True)
    (place / "refine.out").write_text(printout(count, garble))
    with open(place / "build" / "refine" / "table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header or refine_table.COLUMNS)
        for kind, total in (("schematic", 27), ("estimate", estimate)):
            for index, point in enumerate(POINTS[:total]):
                writer.writerow([kind, point, -12 + index * 0.05, 10 - index * 0.05, 2 + index * 0.05, 1.4, 10, 5])
    return place


class Worst(unittest.TestCase):
    def test_least_either_order(self):
        self.assertEqual(refine_table.worst({"a": 2.0, "b": 1.0}, "min"), (1.0, "b"))
        self.assertEqual(refine_table.worst({"b": 1.0, "a": 2.0}, "min"), (1.0, "b"))

    def test_greatest_either_order(self):
        self.assertEqual(refine_table.worst({"a": 2.0, "b": 1.0}, "max"), (2.0, "a"))
        self.assertEqual(refine_table.worst({"b": 1.0, "a": 2.0}, "max"), (2.0, "a"))

    def test_tie_names_the_first(self):
        self.assertEqual(refine_table.worst({"a": 1.0, "b": 1.0}, "min"), (1.0, "a"))

    def test_unknown_sense_fails(self):
        with self.assertRaises(refine_table.TableError):
            refine_table.worst({"a": 1.0}, "worst")

    def test_no_values_fail(self):
        with self.assertRaises(refine_table.TableError):
            refine_table.worst({}, "min")


class Reading(unittest.TestCase):
    def test_last_table_is_read(self):
        op, bench = refine_table.reference(folder())
        self.assertEqual(len(op), 27)
        self.assertEqual(op["tt/-40C/1.08V"]["gm1"], 30.0)
        self.assertEqual(op["ff/125C/1.32V"]["Idd"], 5.26)
        self.assertEqual(bench["estimate"]["ff/125C/1.32V"]["s21_db"], 10 - 26 * 0.05)

    def test_point_short_fails(self):
        with self.assertRaisesRegex(refine_table.TableError, "26 operating points"):
            refine_table.reference(folder(count=26))

    def test_garbled_gm1_fails(self):
        with self.assertRaisesRegex(refine_table.TableError, "no number"):
            refine_table.reference(folder(garble=4))

    def test_table_without_gm1_fails(self):
        place = folder()
        (place / "refine.out").write_text(printout(header="  point Id1 Idd gm2 gm3"))
        with self.assertRaisesRegex(refine_table.TableError, "gm1 and Idd"):
            refine_table.reference(place)

    def test_missing_printout_fails(self):
        place = folder()
        (place / "refine.out").unlink()
        with self.assertRaisesRegex(refine_table.TableError, "no printout"):
            refine_table.reference(place)

    def test_estimate_point_short_fails(self):
        with self.assertRaisesRegex(refine_table.TableError, "26 estimate points"):
            refine_table.reference(folder(estimate=26))

    def test_header_out_of_step_fails(self):
        header = ["netlist", "point", "s11_db", "%.2f", "s21_db", "nf_db", "bw_ratio", "%.3f"]
        with self.assertRaisesRegex(refine_table.TableError, "header"):
            refine_table.reference(folder(header=header))

    def test_command_prints_both_tables(self):
        place = folder()
        run = subprocess.run([sys.executable, str(ROOT / "studies" / "bias" / "refine_table.py"), str(place.parent),
                              place.name], capture_output=True, text=True, timeout=60)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn(f"| {place.name} | schematic | 27.40 at ff/125C/1.32V | -10.70 at ff/125C/1.32V", run.stdout)
        self.assertIn("| tt/-40C/1.08V | 30.00 | 5.000 | -12.00 | 10.00 | 2.00 |", run.stdout)

    def test_command_fails_on_a_missing_reference(self):
        place = folder()
        run = subprocess.run([sys.executable, str(ROOT / "studies" / "bias" / "refine_table.py"), str(place.parent),
                              place.name, "absent"], capture_output=True, text=True, timeout=60)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no printout", run.stderr)


if __name__ == "__main__":
    unittest.main()
