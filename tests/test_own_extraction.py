import os
import re
import subprocess
import sys
import tempfile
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
FIT = {"w": 5.0, "s": 2.1, "d": 50.62, "turns": 3, "lead_a": 20.0, "lead_b": 38.95}
COILED = ["spiral_1t", "spiral_2t", "spiral_3t", "spiral_wide", "spiral_ls"]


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
        for key in ("w", "s", "d", "lead_a", "lead_b"):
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


def terminal_faults(lines):
    """Each spiral whose two metal capacitors are not on the two terminals of its own inductor2 line."""
    faults = []
    coils = [line.split() for line in lines if line.startswith("XL")]
    if not coils:
        return ["no inductor2 line"]
    for words in coils:
        name = words[0][1:]
        caps = [line.split() for line in lines if line.startswith(f"C{name}a ") or line.startswith(f"C{name}b ")]
        terminals = sorted(cap[1] for cap in caps)
        if len(caps) != 2 or terminals != sorted(words[1:3]) or words[1] == words[2]:
            faults.append(f"{name}: capacitors on {terminals}, terminals {words[1:3]}")
    return faults


class Netlist(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.gds, cls.stub = build("spiral_pair"), build("spiral_pair", stub=True)

    def extract(self, schematic):
        out = SCRATCH / f"{Path(schematic).stem}.out.spice"
        own.extract("spiral_pair", self.gds, self.stub, schematic, out)
        return out.read_text().splitlines()

    def test_two_spirals(self):
        lines = self.extract(CASES / "spiral_pair.spice")
        self.assertIn(".subckt spiral_pair LA LB VSS", lines)
        coils = sorted(line for line in lines if line.startswith("XL"))
        self.assertEqual(len(coils), 2)
        labelled = [line for line in coils if line.split()[1:4] == ["LA", "LB", "VSS"]]
        self.assertEqual(len(labelled), 1)
        self.assertIn("d=50.62u nr_r=3 lead_a=20u lead_b=38.95u", labelled[0])
        self.assertTrue(labelled[0].endswith("cpar=0"))
        other = [line for line in coils if line not in labelled][0]
        self.assertIn("d=80u nr_r=2", other)
        # Each spiral's metal capacitance is split evenly over its own two terminals.
        self.assertEqual(terminal_faults(lines), [])
        halves = [line.split() for line in lines if re.fullmatch(r"CL\d[ab]", line.split()[0])]
        self.assertEqual(len(halves), 4)
        for first, second in zip(halves[::2], halves[1::2]):
            self.assertEqual(first[3], second[3])
        # each half reaches VSS through the model's silicon network, beside the lead ends' own field
        for words in halves:
            name, side = words[0][1:-1], words[0][-1]
            self.assertEqual(words[2], f"{name}_s{side}")
            self.assertIn(f"R{name}s{side} {name}_s{side} VSS", "\n".join(lines))
            self.assertTrue([line for line in lines if line.startswith(f"C{name}g{side} {words[1]} VSS ")])
            self.assertGreater(float(first[3]), 1e-15)

    def test_terminal_check_sees_one_terminal(self):
        lines = (CASES / "spiral_pair_one_terminal.spice").read_text().splitlines()
        self.assertEqual(len(terminal_faults(lines)), 1)

    def test_terminal_check_needs_a_coil(self):
        self.assertEqual(terminal_faults([".subckt empty A", ".ends empty"]), ["no inductor2 line"])

    def test_lead_off_is_refused(self):
        with self.assertRaisesRegex(own.ExtractionError, "leads of 20 and 31.85 um, but XL2 .* leads of 20.21"):
            self.extract(CASES / "spiral_pair_lead_off.spice")

    def test_lead_within_passes(self):
        self.assertEqual(terminal_faults(self.extract(CASES / "spiral_pair_lead_within.spice")), [])

    def test_turns_off_is_refused(self):
        with self.assertRaisesRegex(own.ExtractionError, "drawn with 3 turns .* XL1 in the schematic has 2 turns"):
            self.extract(CASES / "spiral_pair_turns_off.spice")

    def test_stale_values_are_refused(self):
        with self.assertRaisesRegex(own.ExtractionError, "the schematic is stale"):
            self.extract(CASES / "spiral_pair_stale.spice")

    def test_missing_schematic(self):
        with self.assertRaisesRegex(own.ExtractionError, "no schematic"):
            own.extract("spiral_pair", self.gds, self.stub, CASES / "absent.spice", SCRATCH / "absent.spice")

    def test_command_line(self):
        schematic = CASES / "spiral_pair.spice"
        by_command = SCRATCH / "spiral_pair.command.spice"
        by_command.unlink(missing_ok=True)
        subprocess.run([PYTHON, str(ROOT / "extract" / "own.py"), "spiral_pair", str(self.gds), str(self.stub),
                        str(schematic), str(by_command)], check=True, capture_output=True, timeout=300)
        self.assertEqual(by_command.read_text().splitlines(), self.extract(schematic))

    def test_command_line_missing_argument(self):
        out = SCRATCH / "spiral_pair.short.spice"
        run = subprocess.run([PYTHON, str(ROOT / "extract" / "own.py"), "spiral_pair", str(self.gds), str(self.stub),
                              str(out)], capture_output=True, text=True, timeout=60)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stderr.strip(), "usage: own.py [--rc | --resistance NETS] [--style STYLE] [--routes FILE] [--coupling] [--gate-resistance NETS] [--without silicon] CELL GDS STUB_GDS SCHEMATIC OUT_SPICE")
        self.assertFalse(out.exists())

    def test_no_spiral(self):
        with self.assertRaisesRegex(own.ExtractionError, "holds no spiral"):
            own.extract("spiral_pair", self.stub, self.stub, CASES / "spiral_pair.spice", SCRATCH / "stub_only.spice")


class Pieces(unittest.TestCase):
    """Wire pieces of extresist: where each spiral joins its net, and their names in the netlist."""

    def write(self, text):
        folder = Path(tempfile.mkdtemp(dir=SCRATCH))
        (folder / "top_flat.res.ext").write_text(text)
        return folder

    @classmethod
    def setUpClass(cls):
        SCRATCH.mkdir(parents=True, exist_ok=True)

    def test_places_in_um(self):
        found = own.pieces(self.write('scale 1000 1 0.5\nrnode "tank.n0" 0 181.7 54062 67032 0\n'), "top")
        self.assertEqual(found, {"tank": [("tank.n0", 270.31, 335.16)]})

    def test_nearest_either_order(self):
        first, second = ("gate1.n0", 10.0, 0.0), ("gate1.t1", 0.0, 0.0)
        for order in ([first, second], [second, first]):
            with self.subTest(order=order[0][0]):
                self.assertEqual(own.nearest("gate1", (1.0, 0.5), {"gate1": order}), "gate1.t1")
                self.assertEqual(own.nearest("gate1", (9.0, 0.5), {"gate1": order}), "gate1.n0")

    def test_whole_net(self):
        self.assertEqual(own.nearest("VSS", (0.0, 0.0), {"gate1": [("gate1.n0", 0.0, 0.0)]}), "VSS")

    def test_no_pieces_file(self):
        with self.assertRaisesRegex(own.ExtractionError, "no wire pieces"):
            own.pieces(Path(tempfile.mkdtemp(dir=SCRATCH)), "top")

    def test_command_line_with_resistance(self):
        schematic = CASES / "spiral_pair.spice"
        out = SCRATCH / "spiral_pair.rc.spice"
        out.unlink(missing_ok=True)
        build("spiral_pair"), build("spiral_pair", stub=True)
        subprocess.run([PYTHON, str(ROOT / "extract" / "own.py"), "--rc", "spiral_pair",
                        str(SCRATCH / "spiral_pair.gds"), str(SCRATCH / "spiral_pair.stub.gds"), str(schematic),
                        str(out)], check=True, capture_output=True, timeout=300)
        lines = out.read_text().splitlines()
        self.assertEqual(terminal_faults(lines), [])
        elements = [line.split() for line in lines if line[:1] in ("R", "C", "X")]
        self.assertTrue(elements)
        self.assertFalse([words for words in elements if own.PIECE.match(words[1]) or own.PIECE.match(words[2])],
                         "a wire piece keeps its dot")

    def test_garbled_piece(self):
        with self.assertRaisesRegex(own.ExtractionError, "cannot read the wire piece"):
            own.pieces(self.write('scale 1000 1 0.5\nrnode "tank.n0" 0 181.7\n'), "top")

    def test_piece_before_scale(self):
        with self.assertRaisesRegex(own.ExtractionError, "cannot read the wire piece"):
            own.pieces(self.write('rnode "tank.n0" 0 181.7 54062 67032 0\n'), "top")

    def test_renamed(self):
        line = "X5 drain1.t26 gate1 source1.n3 VSS sg13_lv_nmos ad=0.38p pd=2.38u w=2u"
        self.assertEqual(own.renamed(line), "X5 drain1__t26 gate1 source1__n3 VSS sg13_lv_nmos ad=0.38p pd=2.38u w=2u")
        self.assertEqual(own.renamed("R3 match.n4 match.t0 0.533568"), "R3 match__n4 match__t0 0.533568")


FINGER = "sg13_lv_nmos ad=0.38p as=0.68p l=0.13u pd=2.38u ps=4.68u w=2u"


class Fingers(unittest.TestCase):
    """Like fingers joined into one instance with m."""

    @classmethod
    def setUpClass(cls):
        SCRATCH.mkdir(parents=True, exist_ok=True)

    def test_like_fingers_join(self):
        lines = [f"X1 d g s VSS {FINGER}", f"X2 d g s VSS {FINGER}", "C1 d VSS 1f"]
        self.assertEqual(own.merged(lines), [f"X1 d g s VSS {FINGER} m=2", "C1 d VSS 1f"])

    def test_turned_finger_joins_either_order(self):
        turned = "X2 s g d VSS sg13_lv_nmos ad=0.68p as=0.38p l=0.13u pd=4.68u ps=2.38u w=2u"
        for lines in ([f"X1 d g s VSS {FINGER}", turned], [turned, f"X1 d g s VSS {FINGER}"]):
            with self.subTest(first=lines[0].split()[0]):
                merged = own.merged(lines)
                self.assertEqual(len(merged), 1)
                self.assertTrue(merged[0].endswith("m=2"))
                words = merged[0].split()
                values = dict(word.split("=") for word in words[6:])
                # the side that faces the source net keeps the source's larger area
                side = "as" if words[3] == "s" else "ad"
                self.assertEqual(values[side], "0.68p")

    def test_unlike_fingers_stay_apart(self):
        other = FINGER.replace("ad=0.38p", "ad=0.39p")
        self.assertEqual(len(own.merged([f"X1 d g s VSS {FINGER}", f"X2 d g s VSS {other}"])), 2)
        self.assertEqual(len(own.merged([f"X1 d__t1 g s VSS {FINGER}", f"X2 d__t2 g s VSS {FINGER}"])), 2)

    def test_garbled_finger(self):
        with self.assertRaisesRegex(own.ExtractionError, "cannot read the transistor line"):
            own.merged(["X1 d g s VSS sg13_lv_nmos ad=0.38p w 2u"])

    def test_finger_with_m(self):
        with self.assertRaisesRegex(own.ExtractionError, "already has m"):
            own.merged([f"X1 d g s VSS {FINGER} m=2"])

    # Four fingers and their joined instance draw the same current and drain
    # capacitance in ngspice.
    def test_same_simulation(self):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
        fingers = [f"X{index} d g s 0 {FINGER}" for index in range(4)]
        folder = Path(tempfile.mkdtemp(dir=SCRATCH))
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}/osdi/psp103.osdi\n")
        results = []
        for body in (fingers, own.merged(fingers)):
            deck = "\n".join(["* fingers", f".lib {kit}/models/cornerMOSlv.lib mos_tt", *body, "vd d 0 dc 0.8 ac 1",
                              "vg g 0 0.6", "vs s 0 0", ".control", "op", "print -i(vd)",
                              "ac lin 1 1e6 1e6", "print imag(i(vd))", ".endc", ".end", ""])
            run = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=120,
                                 cwd=folder, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
            values = [float(line.split("=")[1]) for line in run.stdout.splitlines()
                      if line.strip().startswith(("-i(vd)", "imag(i(vd))")) and "=" in line]
            self.assertEqual(len(values), 2, run.stdout[-500:] + run.stderr[-500:])
            results.append(values)
        self.assertGreater(results[0][0], 1e-4)
        for single, joined in zip(*results):
            self.assertAlmostEqual(joined / single, 1.0, places=6)


class Floating(unittest.TestCase):
    """Nodes that touch only capacitors, such as Magic's rppd bodies."""

    LINES = ["X1 a b VSS rppd l=1u w=1u", "C1 a_1_2# a 0.2f", "C2 a_1_2# VSS 6.7f", "C3 a VSS 1f", "R1 b c 2",
             "C4 c VSS 1f"]

    def test_body_dropped(self):
        kept, dropped, nodes = own.floating(self.LINES, ["a", "VSS"])
        self.assertEqual(nodes, ["a_1_2#"])
        self.assertEqual(dropped, ["C1 a_1_2# a 0.2f", "C2 a_1_2# VSS 6.7f"])
        self.assertEqual(kept, ["X1 a b VSS rppd l=1u w=1u", "C3 a VSS 1f", "R1 b c 2", "C4 c VSS 1f"])

    def test_port_kept(self):
        kept, dropped, nodes = own.floating(["C1 RFIN VSS 1f", "X1 RFIN b VSS rppd l=1u w=1u"] + ["C2 p VSS 1f"],
                                            ["RFIN", "p", "VSS"])
        self.assertEqual((dropped, nodes), ([], []))

    def test_transistor_node_kept(self):
        lines = [f"X1 d g s VSS {FINGER}", "C1 g VSS 1f"]
        self.assertEqual(own.floating(lines, [])[0], lines)


class Substrate(unittest.TestCase):
    """The model's capacitance to substrate against what our extraction carries, for every test cell.

    Reads build/extract, which make leaves writes before the tests in make check.
    """

    def test_within_ten_percent(self):
        for cell in COILED:
            with self.subTest(cell=cell):
                extracted = ROOT / "build" / "extract" / f"{cell}.spice"
                self.assertTrue(extracted.is_file(), f"{extracted} is missing; run make leaves first")
                metal = sum(own.number(line.split()[3]) for line in extracted.read_text().splitlines()
                            if line.split()[:1] in (["CL1a"], ["CL1b"]))
                words = [line for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
                         if line.startswith("XL1")][0].split()
                values = dict(word.split("=") for word in words if "=" in word)
                model = float(values["ca"]) + float(values["cb"])
                self.assertLessEqual(abs(model / metal - 1), 0.10, f"model {model:.4g} F, extraction {metal:.4g} F")


class Generated(unittest.TestCase):
    """The committed spiral decks and schematics equal fresh copies from their scripts."""

    def test_spiral_decks(self):
        folder = Path(tempfile.mkdtemp())
        subprocess.run(["sh", str(ROOT / "benches" / "spiral_decks.sh"), str(folder)], check=True, timeout=60)
        written = sorted(path.name for path in folder.iterdir())
        self.assertEqual(written, ["spiral_1t.sp", "spiral_3t.sp", "spiral_ls.sp", "spiral_wide.sp"])
        for name in written:
            self.assertEqual((folder / name).read_text(), (ROOT / "benches" / name).read_text(), name)

    def test_spiral_schematics(self):
        folder = Path(tempfile.mkdtemp())
        subprocess.run(["tclsh", str(ROOT / "cells" / "spirals.tcl"), str(folder)], check=True, timeout=120)
        for cell in COILED:
            self.assertEqual((folder / "cells" / f"{cell}.spice").read_text(),
                             (ROOT / "cells" / f"{cell}.spice").read_text(), cell)
        self.assertEqual((folder / "tests/cases/spiral_pair.spice").read_text(),
                         (CASES / "spiral_pair.spice").read_text())
        self.assertEqual((folder / "em/coils.spice").read_text(), (ROOT / "em/coils.spice").read_text())


if __name__ == "__main__":
    unittest.main()
