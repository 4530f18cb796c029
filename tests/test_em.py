import contextlib
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "em"))
import compare  # noqa: E402
import contact  # noqa: E402
import meshcheck  # noqa: E402
import prepare  # noqa: E402
import reduce  # noqa: E402

HERTZ = np.arange(1.0, 60.25, 0.5) * 1e9


@contextlib.contextmanager
def quiet_output():
    """KLayout warns on a garbled GDS straight to file 1, which would split the runner's result line."""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(os.devnull, "w") as sink:
        os.dup2(sink.fileno(), 1)
        try:
            yield
        finally:
            os.dup2(saved, 1)
            os.close(saved)


def pi_network(series_ohm, shunt_one, shunt_two):
    """Y matrices of a series branch with a shunt admittance at each port, all arrays over HERTZ."""
    branch = 1 / series_ohm
    y = np.empty((len(HERTZ), 2, 2), complex)
    y[:, 0, 0] = branch + shunt_one
    y[:, 1, 1] = branch + shunt_two
    y[:, 0, 1] = y[:, 1, 0] = -branch
    return y


def coil(henry=0.5e-9, ohm=2.0, one=40e-15, two=60e-15, across=0.0):
    omega = 2 * np.pi * HERTZ
    series = 1 / (1 / (ohm + 1j * omega * henry) + 1j * omega * across)
    return pi_network(series, 1j * omega * one, 1j * omega * two)


def with_ports(y, first, second):
    """The network seen through a series inductance at each port."""
    omega = 2 * np.pi * HERTZ
    return np.array([np.linalg.inv(np.linalg.inv(matrix) + 1j * w * np.diag([first, second]))
                     for matrix, w in zip(y, omega)])


def bar(port, per_metre, length_um):
    omega = 2 * np.pi * HERTZ
    series = 1j * omega * (2 * port + per_metre * length_um * 1e-6) + 0.1
    return pi_network(series, 1j * omega * 5e-15, 1j * omega * 5e-15)


class HandFigures(unittest.TestCase):
    """The reduction against figures worked out by hand for a lumped coil."""

    def test_series_inductance_and_resistance(self):
        inductance, resistance = reduce.series(HERTZ, coil())
        self.assertAlmostEqual(reduce.at(HERTZ, inductance, 1) * 1e9, 0.5, places=9)
        self.assertAlmostEqual(reduce.at(HERTZ, resistance, 10), 2.0, places=9)

    def test_capacitance_across_raises_series_inductance(self):
        # 0.5 nH across 10 fF at 10 GHz: omega^2 L C = 0.019739, L / (1 - 0.019739) = 0.51007 nH
        inductance, _ = reduce.series(HERTZ, coil(across=10e-15))
        self.assertAlmostEqual(reduce.at(HERTZ, inductance, 10) * 1e9, 0.51007, delta=0.00005)

    def test_single_ended_quality(self):
        # (2 + j31.416) / (0.921043 + j0.0050265) at 10 GHz gives Q = 28.9256 / 2.0000 = 14.463
        figures = reduce.figures(HERTZ, coil())
        self.assertAlmostEqual(figures[10][2], 14.463, delta=0.002)

    def test_self_resonance(self):
        # 0.5 nH with 40 fF at port 1: 1 / (2 pi sqrt(L C)) = 35.59 GHz
        found = reduce.self_resonance(HERTZ, coil())
        self.assertAlmostEqual(found / 1e9, 35.59, delta=0.05)

    def test_self_resonance_follows_port_one(self):
        # The same coil with the shunt capacitances exchanged: 60 fF at port 1 gives 29.06 GHz.
        found = reduce.self_resonance(HERTZ, coil(one=60e-15, two=40e-15))
        self.assertAlmostEqual(found / 1e9, 29.06, delta=0.05)

    def test_scattering_round_trip(self):
        y = coil(across=10e-15)
        self.assertTrue(np.allclose(reduce.admittance(reduce.scattering(y)), y, rtol=1e-9, atol=0))


class LowestResonance(unittest.TestCase):
    def impedance(self, first_ghz, second_ghz):
        omega = 2 * np.pi * HERTZ
        total = 0
        for ghz in (first_ghz, second_ghz):
            henry = 0.3e-9
            farad = 1 / ((2 * np.pi * ghz * 1e9) ** 2 * henry)
            total = total + 1 / (1 / (0.5 + 1j * omega * henry) + 1j * omega * farad)
        y = np.zeros((len(HERTZ), 2, 2), complex)
        y[:, 0, 0] = 1 / total
        return y

    def test_lower_first(self):
        self.assertAlmostEqual(reduce.self_resonance(HERTZ, self.impedance(20, 40)) / 1e9, 20, delta=0.1)

    def test_lower_second(self):
        self.assertAlmostEqual(reduce.self_resonance(HERTZ, self.impedance(40, 20)) / 1e9, 20, delta=0.1)

    def test_none_in_sweep(self):
        self.assertIsNone(reduce.self_resonance(HERTZ, coil(one=1e-15, two=1e-15)))


class PortFit(unittest.TestCase):
    def bars(self, lengths):
        return [(metal, length, HERTZ, bar(port, slope, length))
                for metal, port, slope in (("TopMetal2", 3e-12, 0.74e-6), ("TopMetal1", 1.4e-12, 0.57e-6))
                for length in lengths]

    def check(self, fits):
        self.assertAlmostEqual(fits["TopMetal2"][0] * 1e12, 3.0, places=6)
        self.assertAlmostEqual(fits["TopMetal2"][1] * 1e6, 0.74, places=6)
        self.assertAlmostEqual(fits["TopMetal1"][0] * 1e12, 1.4, places=6)
        self.assertAlmostEqual(fits["TopMetal1"][1] * 1e6, 0.57, places=6)

    def test_short_bar_first(self):
        self.check(reduce.port_fit(self.bars([30, 60])))

    def test_long_bar_first(self):
        self.check(reduce.port_fit(self.bars([60, 30])))

    def test_one_length_fails(self):
        with self.assertRaises(reduce.ReduceError):
            reduce.port_fit(self.bars([30]))

    def test_equal_lengths_fail(self):
        with self.assertRaises(reduce.ReduceError):
            reduce.port_fit(self.bars([30, 30]))

    def test_deembedding_restores_each_port(self):
        # Unequal ports, so that removing them at the wrong ports shows in Y11.
        bare = coil(across=10e-15)
        clean = reduce.deembed(HERTZ, with_ports(bare, 6e-12, 2e-12), [6e-12, 2e-12])
        self.assertTrue(np.allclose(clean, bare, rtol=1e-9, atol=0))
        swapped = reduce.deembed(HERTZ, with_ports(bare, 6e-12, 2e-12), [2e-12, 6e-12])
        self.assertFalse(np.allclose(swapped[:, 0, 0], bare[:, 0, 0], rtol=1e-4, atol=0))


class PalaceTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, name="port-S.csv", y=None):
        path = self.folder / name
        reduce.write_palace(path, HERTZ, reduce.scattering(coil() if y is None else y))
        return path

    def test_round_trip(self):
        hertz, s = reduce.read_palace(self.write())
        self.assertTrue(np.allclose(reduce.admittance(s), coil(), rtol=1e-9, atol=0))

    def test_missing_file_fails(self):
        with self.assertRaises(reduce.ReduceError):
            reduce.read_palace(self.folder / "none.csv")

    def test_empty_file_fails(self):
        path = self.folder / "empty.csv"
        path.write_text("")
        with self.assertRaises(reduce.ReduceError):
            reduce.read_palace(path)

    def test_garbled_number_fails(self):
        path = self.write()
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e+", "x+", 1)
        path.write_text("\n".join(lines))
        with self.assertRaises(reduce.ReduceError):
            reduce.read_palace(path)

    def test_short_row_fails(self):
        path = self.write()
        lines = path.read_text().splitlines()
        lines[5] = ",".join(lines[5].split(",")[:7])
        path.write_text("\n".join(lines))
        with self.assertRaises(reduce.ReduceError):
            reduce.read_palace(path)

    def test_one_port_header_fails(self):
        path = self.folder / "one.csv"
        path.write_text("f (GHz), |S[1][1]| (dB), arg(S[1][1]) (deg.)\n1.0, -10, 20\n2.0, -11, 21\n")
        with self.assertRaises(reduce.ReduceError):
            reduce.read_palace(path)

    def test_falling_frequency_fails(self):
        path = self.write()
        lines = path.read_text().splitlines()
        lines[3], lines[4] = lines[4], lines[3]
        path.write_text("\n".join(lines))
        with self.assertRaises(reduce.ReduceError):
            reduce.read_palace(path)

    def test_not_a_number_fails(self):
        path = self.write()
        lines = path.read_text().splitlines()
        fields = lines[5].split(",")
        fields[3] = " nan"
        lines[5] = ",".join(fields)
        path.write_text("\n".join(lines))
        with self.assertRaises(reduce.ReduceError):
            reduce.read_palace(path)

    def test_missing_table_frequency_fails(self):
        with self.assertRaises(reduce.ReduceError):
            reduce.at(HERTZ[HERTZ != 10e9], np.ones(len(HERTZ) - 1), 10)


class Table(unittest.TestCase):
    """The whole reduction on made-up solves of two bars of each metal and one spiral."""

    def setUp(self):
        self.results = Path(tempfile.mkdtemp())
        self.prepared = Path(tempfile.mkdtemp())
        for metal, port, slope in (("TopMetal2", 3e-12, 0.74e-6), ("TopMetal1", 1.4e-12, 0.57e-6)):
            for length in (30, 60):
                self.solved(f"bar_{metal}_{length}", bar(port, slope, length),
                            {"kind": "bar", "ports": [{"number": 1, "metal": metal}, {"number": 2, "metal": metal}],
                             "length": length})
        # Ports of 3 pH and 1.4 pH and 1 um of lead past the marker on each.
        first, second = 3e-12 + 0.74e-12, 1.4e-12 + 0.57e-12
        self.solved("spiral_x", with_ports(coil(), first, second),
                    {"kind": "spiral", "ports": [{"number": 1, "metal": "TopMetal2"},
                                                 {"number": 2, "metal": "TopMetal1"}], "lead_past_marker": 1.0})

    def solved(self, name, y, description):
        (self.results / name).mkdir()
        reduce.write_palace(self.results / name / "port-S.csv", HERTZ, reduce.scattering(y))
        (self.prepared / f"{name}.json").write_text(json.dumps(description))

    def rows(self):
        out = self.results / "table.csv"
        reduce.reduce(self.results, self.prepared, out)
        lines = out.read_text().splitlines()
        self.assertTrue(lines[0].startswith("# written by make em"))
        names = lines[1].split(",")
        return [dict(zip(names, line.split(","))) for line in lines[2:]]

    def test_spiral_is_deembedded_to_the_marker(self):
        rows = {(row["cell"], row["ghz"]): row for row in self.rows()}
        self.assertAlmostEqual(float(rows[("spiral_x", "1")]["l_nh"]), 0.5, places=4)
        self.assertAlmostEqual(float(rows[("spiral_x", "1")]["l_raw_nh"]), 0.5 + 0.00571, places=4)
        self.assertAlmostEqual(float(rows[("spiral_x", "10")]["q"]), 14.463, delta=0.002)
        self.assertAlmostEqual(float(rows[("spiral_x", "10")]["srf_ghz"]), 35.59, delta=0.05)

    def test_port_rows(self):
        rows = {row["cell"]: row for row in self.rows()}
        self.assertAlmostEqual(float(rows["port_TopMetal2"]["l_nh"]) * 1e3, 3.0, places=3)
        self.assertAlmostEqual(float(rows["port_TopMetal1"]["l_nh"]) * 1e3, 1.4, places=3)

    def test_missing_description_fails(self):
        (self.prepared / "spiral_x.json").unlink()
        with self.assertRaises(reduce.ReduceError):
            self.rows()

    def test_garbled_description_fails(self):
        (self.prepared / "spiral_x.json").write_text("{kind: spiral")
        with self.assertRaises(reduce.ReduceError):
            self.rows()

    def test_no_spiral_fails(self):
        for path in (self.results / "spiral_x").iterdir():
            path.unlink()
        (self.results / "spiral_x").rmdir()
        with self.assertRaises(reduce.ReduceError):
            self.rows()

    def test_missing_bar_fails(self):
        for path in (self.results / "bar_TopMetal1_60").iterdir():
            path.unlink()
        (self.results / "bar_TopMetal1_60").rmdir()
        with self.assertRaises(reduce.ReduceError):
            self.rows()

    def test_shorter_sweep_fails(self):
        # The empty self-resonance of a cell means none below the common sweep end.
        short = HERTZ <= 40e9
        reduce.write_palace(self.results / "spiral_x" / "port-S.csv", HERTZ[short],
                            reduce.scattering(coil()[short]))
        with self.assertRaises(reduce.ReduceError):
            self.rows()

    def test_empty_folder_fails(self):
        with self.assertRaises(reduce.ReduceError):
            reduce.reduce(Path(tempfile.mkdtemp()), self.prepared, self.results / "table.csv")


class ModelSide(unittest.TestCase):
    """The model as the comparison simulates it, against the spiral bench run on its own."""

    def bench(self, cell):
        # benches/spiral.sp with the model and the schematic in front of it, as signoff runs it
        lines = (ROOT / "benches/spiral.sp").read_text().splitlines()
        deck = [lines[0], f".include {ROOT / 'models/inductor2.lib'}", f".include {ROOT / 'cells' / (cell + '.spice')}"]
        deck += [line.replace("spiral_2t", cell) if line.startswith("Xdut") else line for line in lines[1:]]
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "deck.sp").write_text("\n".join(deck) + "\n")
            run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        found = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("l_nh =")]
        self.assertEqual(len(found), 1, run.stdout[-500:])
        return float(found[0])

    def test_agrees_with_the_bench(self):
        hertz, y = compare.model("spiral_3t")
        inductance, _ = reduce.series(hertz, y)
        self.assertAlmostEqual(reduce.at(hertz, inductance, 10) * 1e9 / self.bench("spiral_3t"), 1, delta=0.0005)

    def test_missing_schematic_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.model("none", ROOT / "tests/cases/em/none.spice")

    def test_two_instances_fail(self):
        with self.assertRaises(compare.CompareError):
            compare.model("two_coils", ROOT / "tests/cases/em/two_coils.spice")

    def test_solve_only_coil_is_read_from_its_subcircuit(self):
        # em_3t_60's instance in em/coils.spice, and the same line as a one-coil schematic
        lines = (ROOT / "em/coils.spice").read_text().splitlines()
        start = lines.index(".subckt em_3t_60 LA LB VSS")
        folder = Path(tempfile.mkdtemp())
        (folder / "one.spice").write_text(lines[start + 1] + "\n")
        first = compare.model("em_3t_60")[1]
        second = compare.model("em_3t_60", folder / "one.spice")[1]
        self.assertTrue(np.allclose(first, second, rtol=1e-12, atol=0))
        other = compare.model("em_3t_120")[1]
        self.assertFalse(np.allclose(first, other, rtol=1e-3, atol=0))

    def test_unknown_subcircuit_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.instance(ROOT / "em/coils.spice", "em_4t_60")

    def test_unknown_coil_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.model("em_4t_60")

    def test_refused_size_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.model("negative_width", ROOT / "tests/cases/em/negative_width.spice")


class CompareTable(unittest.TestCase):
    def table(self, rows):
        path = Path(tempfile.mkdtemp()) / "solve.csv"
        path.write_text("# made up for a test\n" + ",".join(reduce.COLUMNS) + "\n" + "\n".join(rows) + "\n")
        return path

    def rows(self, inductance):
        return [f"spiral_2t,{ghz},{inductance},1,10,{inductance},1,12.5,,48.2" for ghz in reduce.TABLE_GHZ]

    def test_model_over_solve(self):
        # The model of spiral_2t reads 0.6384, 0.6531 and 0.7015 nH at 1, 10 and 20 GHz,
        # and resonates at 57.1 GHz, 18.5 % over the made-up 48.2 GHz.
        text = compare.tables(self.table(self.rows(0.6737)))
        self.assertIn("| spiral_2t | 0.6384 | 0.6737, 0.6737, 0.6737 | -5.2 %, -3.1 %, +4.1 % |", text)
        self.assertIn("| spiral_2t | 10.6 | 12.5 | 57.1 | 48.2 | +18.5 % |", text)
        self.assertIn("largest self-resonance error: spiral_2t, +18.5 %", text)

    def test_largest_resonance_error_is_named_in_both_orders(self):
        # spiral_2t and spiral_3t, each planted so that one misses by more than the other
        def rows(first, second):
            return ([f"spiral_2t,{ghz},0.65,1,10,0.65,1,12.5,,{first}" for ghz in reduce.TABLE_GHZ]
                    + [f"spiral_3t,{ghz},1.6,1,10,1.6,1,12.5,,{second}" for ghz in reduce.TABLE_GHZ])
        self.assertIn("largest self-resonance error: spiral_2t", compare.tables(self.table(rows(40.0, 31.0))))
        self.assertIn("largest self-resonance error: spiral_3t", compare.tables(self.table(rows(57.0, 25.0))))

    def test_missing_frequency_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.tables(self.table(self.rows(0.6737)[:2]))

    def test_foreign_table_fails(self):
        path = Path(tempfile.mkdtemp()) / "solve.csv"
        path.write_text("cell,l\nspiral_2t,0.7\n")
        with self.assertRaises(compare.CompareError):
            compare.tables(path)

    def test_missing_table_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.tables(Path(tempfile.mkdtemp()) / "none.csv")


class HoldToSolve(unittest.TestCase):
    """The model of every test cell against the committed field-solve table."""

    TABLE = ROOT / "models/spiral_em.csv"

    @classmethod
    def setUpClass(cls):
        hertz, y = compare.model("spiral_3t")
        inductance, _ = reduce.series(hertz, y)
        cls.inductance = {ghz: reduce.at(hertz, inductance, ghz) * 1e9 for ghz in compare.HOLD_GHZ}
        cls.resonance = reduce.self_resonance(hertz, y) / 1e9
        cls.quality = reduce.figures(hertz, y)[10][2]

    def planted(self, column, ghz, value):
        """The committed table with one figure of spiral_3t replaced."""
        lines = self.TABLE.read_text().splitlines()
        out = []
        for line in lines:
            words = line.split(",")
            if words[0] == "spiral_3t" and (column == "srf_ghz" or words[1] == str(ghz)):
                words[reduce.COLUMNS.index(column)] = value
            out.append(",".join(words))
        path = Path(tempfile.mkdtemp()) / "spiral_em.csv"
        path.write_text("\n".join(out) + "\n")
        return compare.hold(path)

    def test_committed_table_holds(self):
        self.assertEqual(compare.hold(self.TABLE), [])

    def test_model_high_fails(self):
        for ghz in compare.HOLD_GHZ:
            found = self.planted("l_nh", ghz, f"{self.inductance[ghz] / 1.031:.6g}")
            self.assertEqual(len(found), 1, ghz)
            self.assertIn(f"at {ghz} GHz", found[0])

    def test_model_low_fails(self):
        for ghz in compare.HOLD_GHZ:
            found = self.planted("l_nh", ghz, f"{self.inductance[ghz] / 0.969:.6g}")
            self.assertEqual(len(found), 1, ghz)

    def test_model_just_within_holds(self):
        for ghz in compare.HOLD_GHZ:
            self.assertEqual(self.planted("l_nh", ghz, f"{self.inductance[ghz] / 1.029:.6g}"), [])
            self.assertEqual(self.planted("l_nh", ghz, f"{self.inductance[ghz] / 0.971:.6g}"), [])

    def test_resonance_off_fails(self):
        self.assertEqual(len(self.planted("srf_ghz", 1, f"{self.resonance / 1.051:.6g}")), 1)
        self.assertEqual(len(self.planted("srf_ghz", 1, f"{self.resonance / 0.949:.6g}")), 1)
        self.assertEqual(self.planted("srf_ghz", 1, f"{self.resonance / 1.049:.6g}"), [])
        self.assertEqual(self.planted("srf_ghz", 1, f"{self.resonance / 0.951:.6g}"), [])

    def test_twenty_gigahertz_held_only_above_thirty(self):
        # spiral_3t with its solved self-resonance moved to 30.0 GHz and then
        # to 30.1 GHz: its L at 20 GHz, planted 5 % off, counts only in the second.
        lines = self.TABLE.read_text().splitlines()

        def planted(resonance):
            out = []
            for line in lines:
                words = line.split(",")
                if words[0] == "spiral_3t":
                    words[reduce.COLUMNS.index("srf_ghz")] = resonance
                    if words[1] == "20":
                        words[reduce.COLUMNS.index("l_nh")] = f"{self.inductance[20] / 1.05:.6g}"
                out.append(",".join(words))
            path = Path(tempfile.mkdtemp()) / "spiral_em.csv"
            path.write_text("\n".join(out) + "\n")
            return [found for found in compare.hold(path) if found.startswith("spiral_3t: series L")]

        self.assertEqual(planted("30.0"), [])
        self.assertEqual(len(planted("30.1")), 1)

    def test_resonance_where_the_solve_has_none_fails(self):
        self.assertEqual(len(self.planted("srf_ghz", 1, "")), 1)

    def test_quality_above_solve_fails(self):
        self.assertEqual(len(self.planted("q", 10, f"{self.quality - 0.01:.6g}")), 1)
        self.assertEqual(self.planted("q", 10, f"{self.quality + 0.01:.6g}"), [])

    def test_missing_table_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.hold(Path(tempfile.mkdtemp()) / "none.csv")

    def test_garbled_figure_fails(self):
        with self.assertRaises(compare.CompareError):
            self.planted("l_nh", 10, "0.6x")

    def test_table_without_sweep_end_fails(self):
        path = Path(tempfile.mkdtemp()) / "spiral_em.csv"
        path.write_text("\n".join(self.TABLE.read_text().splitlines()[1:]) + "\n")
        with self.assertRaises(compare.CompareError):
            compare.hold(path)


class SolveOnlyCoils(unittest.TestCase):
    """The spirals of em/coils.tcl: the Makefile's list, their schematics and every class at three diameters."""

    def test_makefile_list_matches_the_schematics(self):
        listed = subprocess.run(["sed", "-n", r"s/^ *\(em_[a-z0-9_]*\) .*/\1/p", str(ROOT / "em/coils.tcl")],
                                capture_output=True, text=True, check=True).stdout.split()
        written = [line.split()[1] for line in (ROOT / "em/coils.spice").read_text().splitlines()
                   if line.startswith(".subckt")]
        self.assertEqual(listed, written)
        self.assertEqual(len(listed), 9)

    def test_every_class_solved_at_three_diameters(self):
        solved = compare.solve(ROOT / "models/spiral_em.csv")
        classes = {}
        for cell in compare.spirals(solved):
            path, within = compare.schematic_of(cell)
            words = dict(word.split("=") for word in compare.instance(path, within).split()[5:])
            key = (words["w"], words["nr_r"])
            classes.setdefault(key, set()).add(words["d"])
        self.assertEqual(sorted(classes), [("5u", "1"), ("5u", "2"), ("5u", "3"), ("8u", "2")])
        for key, diameters in classes.items():
            self.assertGreaterEqual(len(diameters), 3, key)


class Contact(unittest.TestCase):
    """The ground contact's field solution on a coarse grid against figures by hand."""

    def test_square_on_uniform_silicon(self):
        # A thin square plate of side a in a uniform medium has C = 0.3607 x 4 pi eps a
        # (Maxwell's figure for a square plate); on the surface of a half-space
        # with nothing conducting above, half of that: G = 2.2664 sigma a. For a
        # 10 um square at 1 S/m that is 22.66 uS. The grid's 400 um far side
        # and 184 um floor move it by about 1 %, and its contact edges lie up to
        # half a step out: 23.54 uS at 0.25 um, 23.32 uS at 0.125 um.
        conductance = contact.solve(10.0, 10.0, lambda height: 1.0, 0.0, 0.25, 1.3)
        self.assertAlmostEqual(conductance * 1e6, 22.66, delta=22.66 * 0.05)

    def test_longer_contact_conducts_more(self):
        short = contact.solve(10.0, 4.0, lambda height: 1.0, 0.0, 0.5, 1.3)
        long = contact.solve(20.0, 4.0, lambda height: 1.0, 0.0, 0.5, 1.3)
        self.assertGreater(long, short * 1.3)

    def test_epitaxial_layer_lies_between_its_and_the_substrate_conductivity(self):
        conductance = contact.solve(20.0, 4.0, contact.conductivity, 0.0, 0.5, 1.3)
        shape = contact.solve(20.0, 4.0, lambda height: 1.0, 0.0, 0.5, 1.3)
        self.assertGreater(conductance, contact.BULK * shape)
        self.assertLess(conductance, contact.EPI * shape)

    def test_oxide_adds_capacitance(self):
        conductance, silicon, oxide = contact.admittance(20.0, 4.0, 0.5, 1.3)
        self.assertGreater(oxide, 0)
        # the oxide's permittivity is a third of the silicon's, so less than that share
        self.assertLess(oxide, silicon * 4.1 / 11.9 * 1.2)

    def test_empty_contact_fails(self):
        with self.assertRaises(contact.ContactError):
            contact.admittance(0.0, 4.0)

    def test_conductance_above_the_silicon_fails(self):
        with self.assertRaises(contact.ContactError):
            contact.conductivity(1.0)

    def test_garbled_length_fails(self):
        run = subprocess.run([sys.executable, str(ROOT / "em/contact.py"), "2x", "4"], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("must be numbers", run.stderr)


class MeshCheck(unittest.TestCase):
    def solved(self, mesh, henry):
        folder = Path(tempfile.mkdtemp())
        reduce.write_palace(folder / "port-S.csv", HERTZ, reduce.scattering(coil(henry=henry)))
        (folder / "run.json").write_text(json.dumps({"mesh_um": mesh, "cores": 8, "seconds": 60,
                                                     "peak_gib": 1.0, "unknowns": "1000"}))
        return folder

    def test_change_is_fine_over_coarse(self):
        text = meshcheck.table(self.solved(2, 0.5e-9), self.solved(1, 0.49e-9))
        self.assertIn("| 1 | 0.5000 | 0.4900 | -2.00 % |", text)

    def test_fine_first_fails(self):
        with self.assertRaises(reduce.ReduceError):
            meshcheck.table(self.solved(1, 0.49e-9), self.solved(2, 0.5e-9))

    def test_missing_record_fails(self):
        folder = self.solved(1, 0.49e-9)
        (folder / "run.json").unlink()
        with self.assertRaises(reduce.ReduceError):
            meshcheck.table(self.solved(2, 0.5e-9), folder)


class Prepare(unittest.TestCase):
    """The solver layout of a spiral-like cell: three metals, a port at each lead end, one ground patch."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def cell(self, name="coil", marker=True, pins=("LA", "LB")):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        inner = layout.create_cell("inner")
        shapes = inner.shapes

        def box(layer, *corners):
            shapes(layout.layer(*layer)).insert(db.DBox(*corners).to_itype(layout.dbu))

        box((134, 0), 0, 0, 40, 40)             # coil stand-in on TopMetal2
        box((134, 0), 30, -21, 35, 0)           # LA lead
        box((126, 0), 10, -21, 15, 10)          # LB lead
        box((133, 0), 10, 5, 15, 10)
        box((8, 0), -30, -30, -28, -28)         # Metal1 that must go
        if marker:
            box((27, 0), 0, -20, 40, 40)
        for text, (left, right) in (("LA", (30, 35)), ("LB", (10, 15))):
            if text in pins:
                box((27, 2), left, -21, right, -19)
                shapes(layout.layer(27, 25)).insert(db.DText(text, db.DTrans((left + right) / 2, -20)).to_itype(layout.dbu))
        top.insert(db.CellInstArray(inner.cell_index(), db.Trans(db.Vector(1000, 2000))))
        path = self.folder / f"{name}.gds"
        layout.write(str(path))
        return path

    def test_spiral(self):
        out = self.folder / "out" / "coil.gds"
        prepare.spiral("coil", self.cell(), out)
        layout = db.Layout()
        layout.read(str(out))
        top = layout.top_cell()
        layers = {(info.layer, info.datatype) for info in layout.layer_infos()
                  if not top.shapes(layout.layer(info)).is_empty()}
        self.assertEqual(layers, {(126, 0), (133, 0), (134, 0), (201, 0), (202, 0), (250, 0)})
        first = db.Region(top.shapes(layout.layer(201, 0))).bbox().to_dtype(layout.dbu)
        second = db.Region(top.shapes(layout.layer(202, 0))).bbox().to_dtype(layout.dbu)
        self.assertEqual((first.left, first.right, first.bottom), (31, 36, -19))
        self.assertEqual((second.left, second.right, second.bottom), (11, 16, -19))
        description = json.loads(out.with_suffix(".json").read_text())
        self.assertEqual([port["metal"] for port in description["ports"]], ["TopMetal2", "TopMetal1"])
        self.assertAlmostEqual(description["lead_past_marker"], 1.0)

    def test_missing_file_fails(self):
        with self.assertRaises(prepare.PrepareError):
            prepare.spiral("coil", self.folder / "none.gds", self.folder / "out.gds")

    def test_garbled_file_fails(self):
        path = self.folder / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout at all")
        with self.assertRaises(prepare.PrepareError), quiet_output():
            prepare.spiral("coil", path, self.folder / "out.gds")

    def test_no_marker_fails(self):
        with self.assertRaises(prepare.PrepareError):
            prepare.spiral("coil", self.cell(marker=False), self.folder / "out.gds")

    def test_missing_pin_fails(self):
        with self.assertRaises(prepare.PrepareError):
            prepare.spiral("coil", self.cell(pins=("LA",)), self.folder / "out.gds")

    def test_bar(self):
        out = self.folder / "bar.gds"
        prepare.bar("TopMetal1", "5", "30", out)
        description = json.loads(out.with_suffix(".json").read_text())
        self.assertEqual(description["length"], 30)
        self.assertEqual(description["kind"], "bar")

    def test_bar_on_another_metal_fails(self):
        with self.assertRaises(prepare.PrepareError):
            prepare.bar("Metal5", "5", "30", self.folder / "bar.gds")

    def test_garbled_bar_length_fails(self):
        with self.assertRaises(prepare.PrepareError):
            prepare.bar("TopMetal2", "5", "thirty", self.folder / "bar.gds")


if __name__ == "__main__":
    unittest.main()
