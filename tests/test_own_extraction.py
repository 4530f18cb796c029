import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import own  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRATCH = ROOT / "build" / "tests" / "own"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# Three turns of w 5 um and s 2.1 um, as tests/cases/layout/spiral_fit.tcl draws them. The leads are
# 20 um from the octagon and 20 um plus two pitches and the 4.75 um bridge pad from the inner turn.
FIT = {"w": 5.0, "s": 2.1, "d": 50.62, "turns": 3, "lead": 58.95}


def build(case, stub=False, pins=True):
    """Lay out a case cell with the project's driver, as make does."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    gds = SCRATCH / f"{case}{'.stub' if stub else ''}.gds"
    env = dict(os.environ, CELL=case, CELL_FILE=str(CASES / "layout" / f"{case}.tcl"), GDS=str(gds),
               FORTANK_STUB="1" if stub else "0")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout" / "build.tcl")],
                   env=env, stdin=subprocess.DEVNULL, capture_output=True, check=True, timeout=120)
    if pins and not stub:
        subprocess.run([PYTHON, str(ROOT / "layout" / "ind_pins.py"), str(gds)], check=True, timeout=60)
    return gds


def sizes(case):
    found = own.spirals(build(case), case)
    return [coil["sizes"] for coil in found]


class Reader(unittest.TestCase):
    def assertSizes(self, read, expected):
        self.assertEqual(read["turns"], expected["turns"])
        for key in ("w", "s", "d", "lead"):
            self.assertAlmostEqual(read[key], expected[key], places=3, msg=key)

    def test_exact(self):
        (read,) = sizes("spiral_fit")
        self.assertSizes(read, FIT)

    # One spacing cut to 1.9 um on one side, then on the other, so that the least is taken either way.
    def test_space_cut_left(self):
        (read,) = sizes("spiral_space_left")
        self.assertSizes(read, dict(FIT, s=1.9))

    def test_space_cut_right(self):
        (read,) = sizes("spiral_space_right")
        self.assertSizes(read, dict(FIT, s=1.9))

    def test_space_cut_top(self):
        (read,) = sizes("spiral_space_top")
        self.assertSizes(read, dict(FIT, s=1.9))

    # The reader looks only where the centre lines cross the turns, so a cut elsewhere on a side is missed.
    def test_space_cut_off_centre(self):
        (read,) = sizes("spiral_space_offcentre")
        self.assertSizes(read, dict(FIT, s=1.9))

    def test_width_cut_left(self):
        (read,) = sizes("spiral_width_left")
        self.assertSizes(read, dict(FIT, w=4.8))

    def test_width_cut_right(self):
        (read,) = sizes("spiral_width_right")
        self.assertSizes(read, dict(FIT, w=4.8))

    def test_missing_layout(self):
        with self.assertRaisesRegex(own.ExtractionError, "no layout"):
            own.spirals(SCRATCH / "absent.gds", "absent")

    def test_garbled_layout(self):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        garbled = SCRATCH / "garbled.gds"
        garbled.write_text("this is not a GDS stream\n")
        with self.assertRaisesRegex(own.ExtractionError, "cannot read"):
            own.spirals(garbled, "garbled")

    def test_missing_cell(self):
        with self.assertRaisesRegex(own.ExtractionError, "has no cell"):
            own.spirals(build("spiral_fit"), "spiral_other")

    def test_missing_pins(self):
        gds = build("spiral_fit", pins=False)
        with self.assertRaisesRegex(own.ExtractionError, "IND pins"):
            own.spirals(gds, "spiral_fit")


class Netlist(unittest.TestCase):
    def test_two_spirals(self):
        gds, stub = build("spiral_pair"), build("spiral_pair", stub=True)
        out = SCRATCH / "spiral_pair.spice"
        own.extract("spiral_pair", gds, stub, CASES / "spiral_pair.spice", out)
        lines = out.read_text().splitlines()
        self.assertIn(".subckt spiral_pair LA LB VSS", lines)
        coils = sorted(line for line in lines if line.startswith("XL"))
        self.assertEqual(len(coils), 2)
        labelled = [line for line in coils if line.split()[1:4] == ["LA", "LB", "VSS"]]
        self.assertEqual(len(labelled), 1)
        self.assertIn("d=50.62u nr_r=3", labelled[0])
        self.assertTrue(labelled[0].endswith("cpar=0"))
        other = [line for line in coils if line not in labelled][0]
        self.assertNotEqual(other.split()[1], other.split()[2])
        self.assertIn("d=80u nr_r=2", other)
        # Each spiral's metal capacitance is split evenly over its terminals.
        halves = [line.split() for line in lines if line.startswith("CL")]
        self.assertEqual(len(halves), 4)
        for first, second in zip(halves[::2], halves[1::2]):
            self.assertEqual(first[3], second[3])
            self.assertGreater(float(first[3]), 1e-15)

    def test_missing_schematic(self):
        with self.assertRaisesRegex(own.ExtractionError, "no schematic"):
            own.extract("spiral_pair", build("spiral_pair"), build("spiral_pair", stub=True),
                        CASES / "absent.spice", SCRATCH / "absent.spice")

    def test_no_spiral(self):
        with self.assertRaisesRegex(own.ExtractionError, "holds no spiral"):
            own.extract("spiral_pair", build("spiral_pair", stub=True), build("spiral_pair", stub=True),
                        CASES / "spiral_pair.spice", SCRATCH / "stub_only.spice")


if __name__ == "__main__":
    unittest.main()
