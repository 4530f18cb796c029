import csv
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "input_q"))

import table  # noqa: E402

NETLIST = "XLG gate1 gate_in VSS inductor2 w=8u s=5u d=148.11u nr_r=2 lead_a=40u lead_b=61u ls=1e-09\n"


def rows(values):
    return [{"netlist": "schematic", "point": point, "s11_db": value} for point, value in values]


def variant_folder(schematic=27, estimate=27, garble=None):
    folder = Path(tempfile.mkdtemp())
    (folder / "build" / "refine").mkdir(parents=True)
    with open(folder / "build" / "refine" / "table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["netlist", "point", "s11_db", "s21_db", "nf_db", "bw_ratio", "fpeak_narrow_ghz", "idd_ma"])
        for kind, count in (("schematic", schematic), ("estimate", estimate)):
            for index in range(count):
                s11 = -12.0 + index * 0.1 + (0.5 if kind == "estimate" else 0.0)
                row = [kind, f"p{index}", s11, 9.0 + index * 0.01, 3.0 - index * 0.01, 1.4, 10.0, 5.0]
                if garble is not None and kind == "schematic" and index == garble:
                    row[3] = "nan"
                writer.writerow(row)
    (folder / "lna10g.spice").write_text(NETLIST)
    return folder


class Worst(unittest.TestCase):
    def test_greatest_either_order(self):
        self.assertEqual(table.worst(rows([("a", "-9.5"), ("b", "-11")]), "s11_db", "max"), (-9.5, "a"))
        self.assertEqual(table.worst(rows([("b", "-11"), ("a", "-9.5")]), "s11_db", "max"), (-9.5, "a"))

    def test_least_either_order(self):
        self.assertEqual(table.worst(rows([("a", "-9.5"), ("b", "-11")]), "s11_db", "min"), (-11.0, "b"))
        self.assertEqual(table.worst(rows([("b", "-11"), ("a", "-9.5")]), "s11_db", "min"), (-11.0, "b"))

    def test_tie_names_the_first(self):
        self.assertEqual(table.worst(rows([("a", "-9.5"), ("b", "-9.5")]), "s11_db", "max"), (-9.5, "a"))

    def test_garbled_value_fails(self):
        with self.assertRaises(table.TableError):
            table.worst(rows([("a", "-9.5"), ("b", "garbled")]), "s11_db", "max")

    def test_nan_fails(self):
        with self.assertRaises(table.TableError):
            table.worst(rows([("a", "nan")]), "s11_db", "max")

    def test_no_rows_fails(self):
        with self.assertRaises(table.TableError):
            table.worst([], "s11_db", "max")


class Variant(unittest.TestCase):
    def test_worst_points(self):
        figures, coil = table.variant(variant_folder())
        self.assertEqual(figures["schematic", "s11_db"], (-9.4, "p26"))
        self.assertEqual(figures["estimate", "s11_db"], (-8.9, "p26"))
        self.assertEqual(figures["schematic", "s21_db"], (9.0, "p0"))
        self.assertEqual(figures["schematic", "nf_db"], (3.0, "p0"))
        self.assertEqual(coil, "2 x 8 um, d 148.11 um")

    def test_missing_point_fails(self):
        with self.assertRaisesRegex(table.TableError, "26 estimate points"):
            table.variant(variant_folder(estimate=26))

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(table.TableError, "s21_db at p3"):
            table.variant(variant_folder(garble=3))

    def test_header_out_of_step_fails(self):
        folder = variant_folder()
        path = folder / "build" / "refine" / "table.csv"
        lines = path.read_text().splitlines()
        lines[0] = "netlist,point,s11_db,%.2f,s21_db,nf_db,bw_ratio,%.3f,fpeak_narrow_ghz,idd_ma"
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(table.TableError, "header"):
            table.variant(folder)

    def test_missing_table_fails(self):
        folder = Path(tempfile.mkdtemp())
        with self.assertRaisesRegex(table.TableError, "no table"):
            table.variant(folder)

    def test_missing_gate_coil_fails(self):
        folder = variant_folder()
        (folder / "lna10g.spice").write_text("* no gate coil\n")
        with self.assertRaisesRegex(table.TableError, "no gate coil"):
            table.variant(folder)

    def test_refused_variant(self):
        folder = Path(tempfile.mkdtemp())
        reason = "synthesis: no proven spiral class gives 1.937e-09 H at 1e+10 Hz"
        (folder / "refused").write_text(reason + "\n")
        self.assertEqual(table.variant(folder), (None, reason))

    def test_garbled_refusal_fails(self):
        folder = variant_folder()
        (folder / "refused").write_text("Segmentation fault\n")
        with self.assertRaisesRegex(table.TableError, "no refusal"):
            table.variant(folder)

    def test_command_prints_a_refused_row(self):
        good = variant_folder()
        refused = good.parent / (good.name + "_refused")
        refused.mkdir()
        (refused / "refused").write_text("synthesis: no proven spiral class gives 2e-09 H at 1e+10 Hz\n")
        run = subprocess.run([sys.executable, str(ROOT / "studies" / "input_q" / "table.py"), str(good.parent),
                              good.name, refused.name], capture_output=True, text=True, timeout=60)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn(f"| {refused.name} | none | synthesis: no proven spiral class gives 2e-09 H", run.stdout)
        self.assertIn(f"| {good.name} | schematic | 2 x 8 um", run.stdout)

    def test_command_fails_on_a_missing_variant(self):
        folder = variant_folder()
        run = subprocess.run([sys.executable, str(ROOT / "studies" / "input_q" / "table.py"), str(folder.parent),
                              folder.name, "absent"], capture_output=True, text=True, timeout=60)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no table", run.stderr)


if __name__ == "__main__":
    unittest.main()
