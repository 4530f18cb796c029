import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "build" / "tests" / "drain_capacitance"
sys.path.insert(0, str(ROOT / "benches"))

import drain_capacitance as bench  # noqa: E402
from drain_capacitance import CapacitanceError  # noqa: E402

SCHEMATIC = ROOT / "netlist" / "lna10g.spice"
EXTRACTED = ROOT / "build" / "extract" / "lna10g.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MOSLV = KIT / "models" / "sg13g2_moslv_mod.lib"

# Diffusion sizes that sg13_lv_nmos assumes when as is not given
Z1 = 0.34e-6        # outer diffusion
Z2 = 0.38e-6        # diffusion shared by two fingers
WMIN = 0.15e-6


def inputs(case):
    for path in (SCHEMATIC, EXTRACTED, MOSLV):
        case.assertTrue(path.is_file(), f"{path} is missing; run make block first")


def kit_diffusion(width, fingers):
    """Drain and source area and perimeter of one multi-finger instance, as sg13g2_moslv_mod.lib writes them."""
    finger = max(width / fingers, WMIN)
    if fingers % 2:
        area = finger * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return {"drain_area": area, "drain_perimeter": perimeter, "source_area": area, "source_perimeter": perimeter}
    inner = max(fingers - 2, 0) / 2
    return {
        "drain_area": finger * Z2 / 2 * fingers,
        "drain_perimeter": (finger + Z2) * fingers,
        "source_area": finger * (2 * Z1 + inner * Z2),
        "source_perimeter": 2 * (finger * (2 + inner) + 2 * Z1 + inner * Z2),
    }


def diffusion_faults(extracted, expected, limit=0.05):
    """Sums off the formula by more than the limit, or nearer the other side's value than their own."""
    faults = []
    for side, other in (("drain", "source"), ("source", "drain")):
        for kind in ("area", "perimeter"):
            read, own, opposite = extracted[f"{side}_{kind}"], expected[f"{side}_{kind}"], expected[f"{other}_{kind}"]
            if abs(read / own - 1) > limit:
                faults.append(f"{side} {kind} {read:.4g} against {own:.4g}")
            elif own != opposite and abs(read - opposite) < abs(read - own):
                faults.append(f"{side} {kind} {read:.4g} is nearer the {other}'s {opposite:.4g}")
    return faults


def edited_copy(folder, name, edit):
    """A copy of the extracted netlist in which every finger of M2 passes through edit(words, drain_keys)."""
    device = bench.schematic_device(SCHEMATIC)
    lines = []
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == bench.MODEL and bench.base(words[2]) == device["gate"]:
            keys = ("ad", "pd") if bench.base(words[1]) == device["drain"] else ("as", "ps")
            words = edit(words, keys)
            if words is None:
                continue
            line = " ".join(words)
        lines.append(line)
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def scaled(factor):
    def edit(words, keys):
        result = []
        for word in words:
            key, _, value = word.partition("=")
            result.append(f"{key}={bench.number(value) * factor:.6g}" if key in keys else word)
        return result
    return edit



# The figures go to a file, because the test runner reads unittest's own lines.
def record(name, lines):
    FIGURES.mkdir(parents=True, exist_ok=True)
    (FIGURES / name).write_text("\n".join(lines) + "\n")

class Comparison(unittest.TestCase):
    def test_limit_in_both_orders(self):
        self.assertEqual(bench.deviation(1.0, 1.06), bench.deviation(1.06, 1.0))
        self.assertFalse(bench.agrees(1.0, 1.053))
        self.assertFalse(bench.agrees(1.053, 1.0))
        self.assertTrue(bench.agrees(1.0, 1.048))
        self.assertTrue(bench.agrees(1.048, 1.0))

    # 0.952 is 4.8 % below 1, but 1 is 5.04 % above 0.952, and the worse of the two decides.
    def test_worse_of_the_two_ratios(self):
        self.assertFalse(bench.agrees(1.0, 0.952))
        self.assertFalse(bench.agrees(0.952, 1.0))
        self.assertAlmostEqual(bench.deviation(0.952, 1.0), 1 / 0.952 - 1)

    def test_zero_is_refused(self):
        for pair in ((0.0, 1e-14), (1e-14, 0.0), (0.0, 0.0), (-1e-14, 1e-14), (float("nan"), 1e-14)):
            with self.subTest(pair=pair), self.assertRaises(CapacitanceError):
                bench.deviation(*pair)

    def test_junction_must_fall_with_bias(self):
        self.assertAlmostEqual(bench.junction_change({"cdrain_0v1": 6e-14, "cdrain_1v1": 5e-14}) / 1e-14, 1)
        for high in (6e-14, 7e-14):
            with self.subTest(high=high), self.assertRaisesRegex(CapacitanceError, "does not fall"):
                bench.junction_change({"cdrain_0v1": 6e-14, "cdrain_1v1": high})


class Fingers(unittest.TestCase):
    DEVICE = {"name": "XM2", "drain": "drain2", "gate": "gate2", "source": "drain1", "bulk": "VSS"}

    def netlist(self, lines):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "fingers.spice"
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_both_orders_and_strangers(self):
        path = self.netlist([
            ".subckt cell drain1 drain2 gate1 gate2 VDD VSS",
            "X1 drain2__t25 gate2__t2 drain1__t3 VSS__t1 sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=2u l=0.13u",
            "X2 drain1 gate2 drain2__t4 VSS sg13_lv_nmos ad=0.3p pd=3u as=0.5p ps=6u w=2u l=0.13u",
            "X3 drain1__t1 gate1__t1 source1 VSS sg13_lv_nmos ad=9p pd=9u as=9p ps=9u w=2u l=0.13u",
            "X4 drain2 gate2 VDD VDD sg13_lv_pmos ad=9p pd=9u as=9p ps=9u w=2u l=0.13u",
            ".ends cell",
        ])
        found = bench.fingers(path, self.DEVICE)
        self.assertEqual([finger["words"][0] for finger in found], ["X1", "X2"])
        sums = bench.geometry(found)
        expected = {"drain_area": 0.6e-12, "drain_perimeter": 7e-6, "source_area": 0.5e-12, "source_perimeter": 5e-6}
        for key, value in expected.items():
            self.assertAlmostEqual(sums[key] / value, 1, msg=key)

    def test_swapped_finger_is_wired_drain_to_d(self):
        path = self.netlist(["X2 drain1 gate2 drain2__t4 VSS sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=2u l=0.13u"])
        (line,) = [line for line in bench.extracted_deck(bench.fingers(path, self.DEVICE)).splitlines()
                   if line.startswith("X2 ")]
        self.assertEqual(line.split()[1:4], ["s", "g", "d"])

    def test_no_gate2_finger(self):
        path = self.netlist(["X3 drain1 gate1 source1 VSS sg13_lv_nmos ad=9p pd=9u as=9p ps=9u w=2u l=0.13u"])
        with self.assertRaisesRegex(CapacitanceError, "no sg13_lv_nmos finger has its gate on gate2"):
            bench.fingers(path, self.DEVICE)

    def test_finger_off_its_nets(self):
        path = self.netlist(["X1 drain2 gate2 tank VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=2u l=0.13u"])
        with self.assertRaisesRegex(CapacitanceError, "X1 has gate gate2 but sits between drain2 and tank"):
            bench.fingers(path, self.DEVICE)

    def test_finger_without_area(self):
        path = self.netlist(["X1 drain2 gate2 drain1 VSS sg13_lv_nmos pd=1u as=0.2p ps=2u w=2u l=0.13u"])
        with self.assertRaisesRegex(CapacitanceError, "X1 has no ad"):
            bench.fingers(path, self.DEVICE)

    def test_schematic_without_device(self):
        path = self.netlist(["XM1 drain1 gate1 source1 VSS sg13_lv_nmos w=96u l=0.13u ng=48"])
        with self.assertRaisesRegex(CapacitanceError, "0 lines for XM2"):
            bench.schematic_device(path)

    def test_schematic_device_without_fingers(self):
        path = self.netlist(["XM2 drain2 gate2 drain1 VSS sg13_lv_nmos w=96u l=0.13u"])
        with self.assertRaisesRegex(CapacitanceError, "XM2 has no ng"):
            bench.schematic_device(path)


class Output(unittest.TestCase):
    LOG = "cdrain_0v1 = 5.9559469486e-14\ncdrain_0v6 = 5.3344800000e-14\ncdrain_1v1 = 4.8397161462e-14\n"

    def test_all_printed(self):
        self.assertEqual(bench.figures(self.LOG)["cdrain_1v1"], 4.8397161462e-14)

    def test_value_missing(self):
        with self.assertRaisesRegex(CapacitanceError, "printed no cdrain_1v1"):
            bench.figures(self.LOG.replace("cdrain_1v1", "other"))

    def test_value_garbled(self):
        with self.assertRaisesRegex(CapacitanceError, "is not a number"):
            bench.figures(self.LOG.replace("4.8397161462e-14", "4.83x7e-14"))

    def test_value_zero(self):
        with self.assertRaisesRegex(CapacitanceError, "not a positive capacitance"):
            bench.figures(self.LOG.replace("4.8397161462e-14", "0.000000000e+00"))

    def test_run_without_print(self):
        inputs(self)
        text = bench.schematic_deck(bench.schematic_device(SCHEMATIC)).replace("print cdrain_0v6\n", "")
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(CapacitanceError, "printed no cdrain_0v6"):
            bench.simulate(text, folder)

    def test_run_without_models(self):
        inputs(self)
        text = bench.schematic_deck(bench.schematic_device(SCHEMATIC)).replace("cornerMOSlv.lib", "absent.lib")
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(CapacitanceError, "ngspice failed"):
            bench.simulate(text, folder)


class Diffusion(unittest.TestCase):
    """Summed drain and source diffusion of M2's extracted fingers against the kit's own formula for the schematic."""

    @classmethod
    def setUpClass(cls):
        for path in (SCHEMATIC, EXTRACTED, MOSLV):
            if not path.is_file():
                raise RuntimeError(f"{path} is missing; run make block first")
        cls.device = bench.schematic_device(SCHEMATIC)
        cls.found = bench.fingers(EXTRACTED, cls.device)
        values = cls.device["values"]
        cls.expected = kit_diffusion(bench.number(values["w"]), round(bench.number(values["ng"])))
        cls.sums = bench.geometry(cls.found)

    # The formula is written out here from the kit's expressions, so a change to the kit's text must be looked at before it is trusted.
    def test_formula_is_the_kits(self):
        text = MOSLV.read_text()
        for expression in ("ad='max(w/ng,wmin)*z2/2*ng'", "pd='(max(w/ng,wmin)+z2)*ng'",
                           "as='max(w/ng,wmin)*(2*z1+max(0,(ng-2)/2)*z2)'",
                           "ps='2*(max(w/ng,wmin)*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2)'",
                           "z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6"):
            self.assertIn(expression, text)

    def test_fingers_of_m2(self):
        values = self.device["values"]
        self.assertEqual(sum(finger["count"] for finger in self.found), round(bench.number(values["ng"])))
        self.assertAlmostEqual(self.sums["width"] / bench.number(values["w"]), 1)
        for finger in self.found:
            self.assertEqual(bench.base(finger["words"][2]), self.device["gate"])
            self.assertEqual(finger["words"][5], "sg13_lv_nmos")

    def test_against_formula(self):
        lines = [f"{key}: extracted {self.sums[key]:.5g}, formula {self.expected[key]:.5g}" for key in self.expected]
        record("diffusion.txt", lines)
        self.assertEqual(diffusion_faults(self.sums, self.expected), [], "; ".join(lines))

    def test_factor_of_two_is_seen(self):
        doubled = {key: value * 2 for key, value in self.sums.items()}
        self.assertEqual(len(diffusion_faults(doubled, self.expected)), 4)

    def test_swap_is_seen(self):
        swapped = {f"{side}_{kind}": self.sums[f"{other}_{kind}"]
                   for side, other in (("drain", "source"), ("source", "drain")) for kind in ("area", "perimeter")}
        self.assertEqual(len(diffusion_faults(swapped, self.expected)), 4)


class Capacitance(unittest.TestCase):
    """Drain capacitance of M2 in the schematic and in the block's own extraction."""

    @classmethod
    def setUpClass(cls):
        for path in (SCHEMATIC, EXTRACTED):
            if not path.is_file():
                raise RuntimeError(f"{path} is missing; run make block first")
        cls.folder = tempfile.TemporaryDirectory(prefix="drain_capacitance_")
        cls.addClassCleanup(cls.folder.cleanup)
        cls.result = bench.compare(SCHEMATIC, EXTRACTED, Path(cls.folder.name) / "real")

    def compare_copy(self, name, edit):
        path = edited_copy(self.folder.name, name, edit)
        return bench.compare(SCHEMATIC, path, Path(self.folder.name) / Path(name).stem)

    def test_junction_within_limit(self):
        result = self.result
        lines = [f"{name} = {value:.6g}" for name, value in result.items()]
        record("capacitance.txt", lines)
        self.assertEqual(result["fingers"], round(bench.number(bench.schematic_device(SCHEMATIC)["values"]["ng"])))
        self.assertLessEqual(result["junction_deviation"], bench.LIMIT,
                             f"junction change {result['junction_schematic']:.4g} F in the schematic, "
                             f"{result['junction_extracted']:.4g} F extracted; whole C at 0.6 V "
                             f"{result['cdrain_0v6_schematic']:.4g} F and {result['cdrain_0v6_extracted']:.4g} F")

    def test_views_in_both_orders(self):
        schematic, extracted = self.result["junction_schematic"], self.result["junction_extracted"]
        self.assertEqual(bench.deviation(schematic, extracted), bench.deviation(extracted, schematic))
        self.assertAlmostEqual(self.result["junction_ratio"], extracted / schematic)

    # Only about 40 % of the junction change follows ad and pd, because the gate-edge junction
    # follows w. Drain diffusion 13 % too large is therefore just past the limit, and 11 % is
    # just inside it.
    def test_drain_diffusion_just_past_limit(self):
        result = self.compare_copy("scaled_1p13.spice", scaled(1.13))
        self.assertGreater(result["junction_deviation"], bench.LIMIT)
        self.assertEqual(result["agrees"], 0)

    def test_drain_diffusion_just_inside_limit(self):
        result = self.compare_copy("scaled_1p11.spice", scaled(1.11))
        self.assertLessEqual(result["junction_deviation"], bench.LIMIT)
        self.assertEqual(result["agrees"], 1)

    def test_drain_diffusion_smaller(self):
        result = self.compare_copy("scaled_0p96.spice", scaled(0.96))
        self.assertLessEqual(result["junction_deviation"], bench.LIMIT)
        self.assertLess(result["junction_ratio"], 1)

    def test_no_gate2_finger(self):
        path = edited_copy(self.folder.name, "no_gate2.spice", lambda words, keys: None)
        with self.assertRaisesRegex(CapacitanceError, "no sg13_lv_nmos finger has its gate on gate2"):
            bench.compare(SCHEMATIC, path)

    def test_missing_extraction(self):
        with self.assertRaisesRegex(CapacitanceError, "no such file"):
            bench.compare(SCHEMATIC, Path(self.folder.name) / "absent.spice")

    def test_missing_schematic(self):
        with self.assertRaisesRegex(CapacitanceError, "no such file"):
            bench.compare(Path(self.folder.name) / "absent.spice", EXTRACTED)


if __name__ == "__main__":
    unittest.main()
