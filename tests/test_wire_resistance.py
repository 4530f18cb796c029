import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import own  # noqa: E402
import wiring  # noqa: E402

SCRATCH = ROOT / "build" / "tests" / "wire"
BLOCK = ROOT / "build" / "extract" / "lna10g.spice"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
PMOS = "sg13_lv_pmos ad=0.38p as=0.38p l=0.13u pd=2.38u ps=2.38u w=2u"
# The block's loop with its fingers joined in tiles lies within this of the
# loop with every finger apart.
TILE_AGREE = 0.01


def agree(joined, apart):
    return abs(joined - apart) <= TILE_AGREE * abs(apart)


def found(*pieces):
    """Pieces as own.pieces gives them, from (name, x, y)."""
    held = {}
    for piece, x, y in pieces:
        held.setdefault(piece.split(".")[0], []).append((piece, x, y))
    return held


class Loop(unittest.TestCase):
    """The loop resistance of wiring.py."""

    def test_series_and_parallel(self):
        # 1 + (2 || 2) + 0.5 = 2.5 ohm
        edges = [("a", "b", 1.0), ("b", "c", 2.0), ("b", "c", 2.0), ("c", "d", 0.5)]
        self.assertAlmostEqual(wiring.resistance(edges, "a", "d"), 2.5, places=12)
        self.assertAlmostEqual(wiring.resistance(edges, "d", "a"), 2.5, places=12)

    def test_bridge(self):
        # a balanced Wheatstone bridge carries nothing in its middle arm
        edges = [("a", "b", 1.0), ("a", "c", 2.0), ("b", "d", 2.0), ("c", "d", 4.0), ("b", "c", 7.0)]
        self.assertAlmostEqual(wiring.resistance(edges, "a", "d"), 3.0 * 6.0 / 9.0, places=12)

    def test_fingers_as_resistors(self):
        lines = ["R1 tank__n1 tank__t1 0.2", f"X1 tank__t1 gate3 VDD__t1 VDD {PMOS} m=4", "R2 VDD__t1 VDD 0.3",
                 f"X2 tank__t1 gate1 VDD VDD {PMOS}"]
        edges = wiring.network(lines, finger_ohm=100.0)
        self.assertAlmostEqual(wiring.resistance(edges, "tank__n1", "VDD"), 0.2 + 25.0 + 0.3, places=9)

    def test_block_terminals(self):
        lines = [f"X1 tank gate3 VDD VDD {PMOS}", "XLTANK drain2__n1 tank__n5 VSS inductor2 w=8u",
                 "X7 drain2__t3 VDD__t9 cap_cmim l=9u w=9u", "X8 drain2 match cap_cmim l=5u w=5u"]
        self.assertEqual(wiring.terminals(lines), ("tank__n5", "VDD__t9"))

    def test_two_tank_capacitors_fail(self):
        lines = ["XLTANK drain2 tank VSS inductor2", "X7 drain2 VDD cap_cmim l=9u w=9u", "X8 drain2 VDD cap_cmim l=9u w=9u"]
        with self.assertRaisesRegex(wiring.WiringError, "2 capacitors"):
            wiring.terminals(lines)

    def test_missing_node(self):
        with self.assertRaisesRegex(wiring.WiringError, "no resistor touches"):
            wiring.resistance([("a", "b", 1.0)], "a", "z")

    def test_disconnected(self):
        with self.assertRaisesRegex(wiring.WiringError, "not joined"):
            wiring.resistance([("a", "b", 1.0), ("c", "d", 1.0)], "a", "d")

    def test_garbled_value(self):
        with self.assertRaisesRegex(wiring.WiringError, "cannot read"):
            wiring.network(["R1 a b 1.0x", f"X1 a gate3 b VDD {PMOS}"])

    def test_zero_resistor(self):
        with self.assertRaisesRegex(wiring.WiringError, "not above zero"):
            wiring.network(["R1 a b 0", f"X1 a gate3 b VDD {PMOS}"])

    def test_no_switch(self):
        with self.assertRaisesRegex(wiring.WiringError, "no finger"):
            wiring.network(["R1 a b 1"])

    def test_rc_and_resistance_refused(self):
        run = subprocess.run([PYTHON, str(ROOT / "extract" / "own.py"), "--rc", "--resistance", "tank", "a", "b", "c", "d",
                              "e"], capture_output=True, text=True, timeout=60)
        self.assertNotEqual(run.returncode, 0)
        self.assertTrue(run.stderr.startswith("usage: own.py"))

    def test_missing_netlist(self):
        run = subprocess.run([PYTHON, str(ROOT / "extract" / "wiring.py"), str(SCRATCH / "none.spice")],
                             capture_output=True, text=True, timeout=60)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no netlist", run.stderr)


class Tiles(unittest.TestCase):
    """Like fingers in one tile joined at one node for each terminal."""

    def test_one_tile_joins(self):
        lines = [f"X1 tank__t1 gate3 VDD__t1 VDD__t2 {PMOS}", f"X2 tank__t3 gate3 VDD__t3 VDD__t4 {PMOS}",
                 "R1 tank__t1 tank__t3 0.1", "R2 tank__t1 tank__n0 0.2"]
        places = found(("tank.t1", 10.0, 5.0), ("tank.t3", 11.0, 5.2), ("tank.n0", 0.0, 0.0),
                       ("VDD.t1", 10.2, 5.0), ("VDD.t3", 11.2, 5.2), ("VDD.t2", 10.0, 6.0), ("VDD.t4", 11.0, 6.0))
        lines, fingers, tiles = own.tiled(lines, places)
        self.assertEqual((fingers, tiles), (2, 1))
        merged = own.merged(lines)
        transistors = [line for line in merged if line.startswith("X")]
        self.assertEqual(len(transistors), 1)
        self.assertTrue(transistors[0].endswith("m=2"))
        self.assertEqual(sorted(transistors[0].split()[1:5:2]), ["VDD__t1", "tank__t1"])
        self.assertIn("R2 tank__t1 tank__n0 0.2", merged)
        self.assertFalse([line for line in merged if line.startswith("R1 ")], "the joined pieces keep their wire")

    def test_turned_finger_joins_either_order(self):
        plain = f"X1 tank__t1 gate3 VDD__t1 VDD__t2 {PMOS}"
        turned = f"X2 VDD__t3 gate3 tank__t3 VDD__t4 {PMOS}"
        places = found(("tank.t1", 10.0, 5.0), ("tank.t3", 11.0, 5.2), ("VDD.t1", 10.2, 5.0),
                       ("VDD.t3", 11.2, 5.2), ("VDD.t2", 10.0, 6.0), ("VDD.t4", 11.0, 6.0))
        for lines in ([plain, turned], [turned, plain]):
            with self.subTest(first=lines[0].split()[0]):
                joined, _, tiles = own.tiled(lines, places)
                self.assertEqual(tiles, 1)
                self.assertEqual(len(own.merged(joined)), 1)

    def test_rows_stay_apart(self):
        # the next row of M3 is 4 um away, and a tile is 1 um across the row
        lines = [f"X1 tank__t1 gate3 VDD__t1 VDD {PMOS}", f"X2 tank__t3 gate3 VDD__t3 VDD {PMOS}"]
        places = found(("tank.t1", 10.0, 5.0), ("tank.t3", 10.0, 9.0), ("VDD.t1", 10.2, 5.0), ("VDD.t3", 10.2, 9.0))
        for order in (lines, lines[::-1]):
            with self.subTest(first=order[0].split()[0]):
                self.assertEqual(own.tiled(order, places)[2], 2)

    def test_tile_edge_along_the_row(self):
        lines = [f"X1 tank__t1 gate3 VDD__t1 VDD {PMOS}", f"X2 tank__t3 gate3 VDD__t3 VDD {PMOS}"]
        inside = found(("tank.t1", 59.9, 5.0), ("tank.t3", 0.1, 5.0), ("VDD.t1", 59.9, 5.0), ("VDD.t3", 0.1, 5.0))
        across = found(("tank.t1", 59.9, 5.0), ("tank.t3", 60.1, 5.0), ("VDD.t1", 59.9, 5.0), ("VDD.t3", 60.1, 5.0))
        self.assertEqual(own.tiled(lines, inside)[2], 1)
        self.assertEqual(own.tiled(lines, across)[2], 2)

    def test_unlike_fingers_stay_apart(self):
        lines = [f"X1 tank__t1 gate3 VDD__t1 VDD {PMOS}", f"X2 tank__t3 gate2 VDD__t3 VDD {PMOS}"]
        places = found(("tank.t1", 10.0, 5.0), ("tank.t3", 11.0, 5.0), ("VDD.t1", 10.2, 5.0), ("VDD.t3", 11.2, 5.0))
        self.assertEqual(own.tiled(lines, places)[2], 2)

    def test_fingers_off_the_pieces_untouched(self):
        lines = ["X1 d g s VSS sg13_lv_nmos w=2u l=0.13u"]
        self.assertEqual(own.tiled(lines, {}), (lines, 0, 0))

    def test_tile_limit_both_orders(self):
        for joined, apart, expected in ((1.0099, 1.0, True), (1.0, 1.0099, True), (1.0101, 1.0, False),
                                        (1.0, 1.0102, False)):
            with self.subTest(joined=joined, apart=apart):
                self.assertEqual(agree(joined, apart), expected)


class Reduction(unittest.TestCase):
    """Pieces that hold no terminal taken out of the resistor network."""

    LADDER = ["R1 tank tank__n1 1", "R2 tank__n1 tank__n2 2", "R3 tank__n2 tank__t1 3", "R4 tank__n1 tank__t1 6",
              f"X1 tank__t1 gate3 VDD VDD {PMOS}", "C1 tank__n1 VSS 2f", "C2 tank__n2 VSS 1f", "C3 tank VSS 4f"]
    PLACES = found(("tank.t1", 0, 0), ("tank.n1", 1, 0), ("tank.n2", 2, 0), ("tank", 3, 0))

    def test_resistance_kept_exactly(self):
        lines, before, after = own.reduced(list(self.LADDER), ["tank", "VDD", "VSS"], self.PLACES)
        self.assertEqual((before, after), (4, 2))
        edges = [(words[1], words[2], float(words[3])) for words in (line.split() for line in lines) if words[0][0] == "R"]
        # 1 + (2 + 3) || 6
        self.assertAlmostEqual(wiring.resistance(edges, "tank", "tank__t1"), 1 + 5 * 6 / 11, delta=1e-7)

    def test_capacitance_kept(self):
        lines, _, _ = own.reduced(list(self.LADDER), ["tank", "VDD", "VSS"], self.PLACES)
        total = sum(own.number(line.split()[3]) for line in lines if line[0] == "C")
        self.assertAlmostEqual(total, 7e-15, delta=1e-21)
        # n1 lies nearer tank (1 ohm) than t1 (2.73 ohm), so its 2 fF goes to tank
        caps = {}
        for words in (line.split() for line in lines if line[0] == "C"):
            caps[tuple(sorted(words[1:3]))] = caps.get(tuple(sorted(words[1:3])), 0.0) + own.number(words[3])
        self.assertAlmostEqual(caps[("VSS", "tank")], 6e-15, delta=1e-21)
        self.assertIn("C3 tank VSS 4f", lines)

    def test_other_lines_pass(self):
        # the spirals' own silicon network keeps its names and values
        lines = list(self.LADDER) + ["RLGsa LG_sa VSS 19963", "CLGa tank__t1 LG_sa 1f"]
        lines, _, _ = own.reduced(lines, ["tank", "VDD", "VSS"], self.PLACES)
        self.assertIn("RLGsa LG_sa VSS 19963", lines)
        self.assertIn("CLGa tank__t1 LG_sa 1f", lines)
        self.assertEqual(own.warm(["RLGsa LG_sa VSS 19963", "Rw0 a b 1"]), ["RLGsa LG_sa VSS 19963", f"Rw0 a b 1 tc1={own.WIRE_TC}"])

    def test_zero_resistor_fails(self):
        with self.assertRaisesRegex(own.ExtractionError, "not above zero"):
            own.reduced(["R1 tank tank__n1 0", f"X1 tank__n1 gate3 VDD VDD {PMOS}"], ["tank"], self.PLACES)

    def test_island_without_terminal_kept(self):
        lines, _, after = own.reduced(["R1 tank__n1 tank__n2 1", "C1 tank__n2 VSS 1f"], ["VSS"], self.PLACES)
        self.assertEqual(after, 1)
        self.assertEqual(sum(own.number(line.split()[3]) for line in lines if line[0] == "C"), 1e-15)


class Spread(unittest.TestCase):
    """Capacitors of the plain extraction spread over the wire pieces."""

    PLACES = found(("tank.t1", 0.0, 0.0), ("tank.t2", 10.0, 0.0), ("VDD.t1", 0.5, 0.0), ("VDD.t2", 9.0, 0.0),
                   ("VDD.t3", 50.0, 0.0))
    SHARES = {"tank__t1": 0.25, "tank__t2": 0.75, "VDD__t1": 0.2, "VDD__t2": 0.3, "VDD__t3": 0.5}

    def test_one_net_with_pieces(self):
        lines = own.spread(["C1 tank VSS 4f"], self.PLACES, self.SHARES)
        self.assertEqual(sorted(lines), ["Cs0 tank__t1 VSS 1e-15", "Cs1 tank__t2 VSS 3e-15"])

    def test_two_nets_nearest_piece(self):
        # tank has fewer pieces, so it spreads, each share to the nearest VDD piece
        for line in ("C2 tank VDD 8f", "C2 VDD tank 8f"):
            with self.subTest(line=line):
                lines = own.spread([line], self.PLACES, self.SHARES)
                ends = sorted(tuple(sorted(words[1:3])) + (own.number(words[3]),) for words in map(str.split, lines))
                self.assertEqual([end[:2] for end in ends], [("VDD__t1", "tank__t1"), ("VDD__t2", "tank__t2")])
                self.assertAlmostEqual(sum(end[2] for end in ends), 8e-15, delta=1e-21)

    def test_plain_nets_untouched(self):
        self.assertEqual(own.spread(["C3 gate1 VSS 1f"], self.PLACES, self.SHARES), ["C3 gate1 VSS 1f"])

    def test_net_without_shares_keeps_its_node(self):
        self.assertEqual(own.spread(["C1 tank VSS 4f"], self.PLACES, {}), ["C1 tank VSS 4f"])

    def test_weights_garbled(self):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(dir=SCRATCH))
        (folder / "top_flat.res.ext").write_text('scale 1000 1 0.5\nrnode "tank.n0" 0 x1 54062 67032 0\n')
        with self.assertRaisesRegex(own.ExtractionError, "cannot read the wire piece"):
            own.weights(folder, "top")

    def test_weights_missing(self):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        with self.assertRaisesRegex(own.ExtractionError, "no wire pieces"):
            own.weights(Path(tempfile.mkdtemp(dir=SCRATCH)), "top")

    def test_weights_share_by_net(self):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(dir=SCRATCH))
        (folder / "top_flat.res.ext").write_text('rnode "tank.n0" 0 30 0 0 0\nrnode "tank.t1" 0 10 0 0 0\n'
                                                 'rnode "VDD.n0" 0 5 0 0 0\n')
        self.assertEqual(own.weights(folder, "top"), {"tank__n0": 0.75, "tank__t1": 0.25, "VDD__n0": 1.0})


class Block(unittest.TestCase):
    """The block's extraction with the wire resistance of the Makefile's nets."""

    @classmethod
    def setUpClass(cls):
        cls.lines = BLOCK.read_text().splitlines() if BLOCK.is_file() else []

    def setUp(self):
        self.assertTrue(self.lines, f"no extraction at {BLOCK}; make block writes it")

    def test_header_names_the_nets(self):
        self.assertTrue([line for line in self.lines if line.startswith("* wire resistance of tank, VDD, drain2, bypass, VSS ")])

    # The tiles against every finger apart: Magic's extresist keeps the
    # fingers apart with --rc, and the loop of both forms must agree.
    def test_tiles_against_fingers_apart(self):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        apart = SCRATCH / "lna10g.apart.spice"
        build = ROOT / "build"
        subprocess.run([PYTHON, str(ROOT / "extract" / "own.py"), "--rc", "lna10g", str(build / "gds" / "lna10g.gds"),
                        str(build / "extract" / "lna10g.stub.gds"), str(ROOT / "netlist" / "lna10g.spice"), str(apart)],
                       check=True, capture_output=True, timeout=600)
        apart_lines = apart.read_text().splitlines()
        joined = wiring.resistance(wiring.network(self.lines), *wiring.terminals(self.lines))
        each = wiring.resistance(wiring.network(apart_lines), *wiring.terminals(apart_lines))
        self.assertTrue(agree(joined, each), f"{joined:.4f} ohm joined against {each:.4f} ohm apart")

    # A second calculation of the loop: ngspice's operating point with 1 A
    # driven through the same resistors.
    def test_loop_against_ngspice(self):
        edges = wiring.network(self.lines)
        first, second = wiring.terminals(self.lines)
        deck = ["loop resistance", *[f"R{index} {one} {other} {value:.9g}" for index, (one, other, value) in enumerate(edges)],
                f"vground {second} 0 0", f"idrive 0 {first} 1", ".control", "op", f"print v({first})", ".endc", ".end"]
        SCRATCH.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(dir=SCRATCH))
        (folder / "loop.sp").write_text("\n".join(deck) + "\n")
        run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
        values = [line.split("=")[1] for line in run.stdout.splitlines() if line.strip().lower().startswith(f"v({first.lower()})")]
        self.assertEqual(len(values), 1, run.stdout[-500:])
        self.assertAlmostEqual(float(values[0]), wiring.resistance(edges, first, second), delta=1e-6)

    # The bypass is damped by Rbyp's 2 ohm, so its return to the VSS label
    # must add less than that.
    def test_bypass_returns_through_less_than_rbyp(self):
        edges = [(words[1], words[2], own.number(words[3])) for words in (line.split() for line in self.lines)
                 if words and words[0].startswith("Rw")]
        heads = [words[2] for words in (line.split() for line in self.lines)
                 if len(words) > 4 and words[4] == "rppd" and words[1].startswith("bypass")]
        self.assertEqual(len(heads), 1)
        self.assertLess(wiring.resistance(edges, "VSS", heads[0]), 2.0)

    def test_wiring_matches_the_design(self):
        figures = wiring.loop(self.lines)
        design = ROOT / "designs" / "lna10g.tcl"
        setting = [line.split()[1] for line in design.read_text().splitlines() if line.startswith("switch_wiring ")]
        self.assertEqual(len(setting), 1)
        self.assertAlmostEqual(figures["wiring"], float(setting[0]), delta=0.05)


if __name__ == "__main__":
    unittest.main()
