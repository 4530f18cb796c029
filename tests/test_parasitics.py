import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "extract"))

import own  # noqa: E402

SCHEMATIC = ROOT / "netlist" / "lna10g.spice"
COUPLING = ROOT / "netlist" / "lna10g.coupling.spice"
EXTRACTED = ROOT / "build" / "extract" / "lna10g.spice"
DRAWN = ROOT / "build" / "extract" / "lna10g.coupling.spice"
ROUTES = ROOT / "build" / "gds" / "lna10g.routes"
SCRATCH = ROOT / "build" / "tests" / "parasitics"
MU0 = 4e-7 * math.pi


def needed(path):
    if not Path(path).is_file():
        raise RuntimeError(f"{path} is missing; run make block first")
    return Path(path)


# ROUTES

def bar(length, width, thickness):
    """A straight bar's partial self inductance from its closed form (Grover), in henry (lengths in um)."""
    total = width + thickness
    return MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / total) + 0.50049 + total / (3 * length))


class Routes(unittest.TestCase):
    def test_straight_bar_by_hand(self):
        # 100 um of TopMetal2, 5 um wide and 3 um thick: 2e-11 (ln 25 + 0.50049 + 0.02667) = 74.92 pH
        self.assertAlmostEqual(own.route_inductance([["tm2", "5", "0", "0", "100", "0"]]) / 74.92e-12, 1, delta=0.001)
        self.assertAlmostEqual(bar(100, 5, 3) / 74.92e-12, 1, delta=0.001)

    def test_lower_metal_bar(self):
        self.assertAlmostEqual(own.route_inductance([["m2", "0.7", "0", "0", "15", "0"]]) / bar(15, 0.7, 0.49), 1,
                               delta=1e-4)

    def test_square_corner_adds_no_mutual(self):
        both = own.route_inductance([["tm2", "5", "0", "0", "100", "0"], ["tm2", "5", "100", "0", "100", "50"]])
        self.assertAlmostEqual(both / (bar(100, 5, 3) + bar(50, 5, 3)), 1, delta=1e-3)

    def test_unknown_metal_fails(self):
        with self.assertRaisesRegex(own.ExtractionError, "refused the route"):
            own.route_inductance([["nokit", "5", "0", "0", "100", "0"]])

    def test_garbled_segment_fails(self):
        with self.assertRaisesRegex(own.ExtractionError, "refused the route"):
            own.route_inductance([["tm2", "5", "0", "zero", "100", "0"]])

    def write(self, text):
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path = Path(tempfile.mkdtemp(dir=SCRATCH)) / "block.routes"
        path.write_text(text)
        return path

    def test_missing_file(self):
        with self.assertRaisesRegex(own.ExtractionError, "no routes file"):
            own.read_routes(SCRATCH / "absent.routes")

    def test_garbled_line(self):
        with self.assertRaisesRegex(own.ExtractionError, "cannot read line 2"):
            own.read_routes(self.write("route gate1 gate1 spiral XLG la\nsegment tm2 5 0 0\n"))

    def test_route_without_segments(self):
        with self.assertRaisesRegex(own.ExtractionError, "without segments"):
            own.read_routes(self.write("route gate1 gate1 spiral XLG la\n"))

    LINES = ["XLG gate1 gate_in VSS inductor2 w=5u ls=1.4e-09 cpar=0", "X6 drain1 gate1 source1 VSS sg13_lv_nmos w=2u"]

    def test_spiral_end_goes_into_ls(self):
        route = {"name": "gate1", "net": "gate1", "far": ["spiral", "XLG", "la"],
                 "segments": [["tm2", "5", "0", "0", "100", "0"]]}
        lines, notes = own.carry_routes(list(self.LINES), [route])
        self.assertIn("ls=1.47492e-09", lines[0])
        self.assertIn("in XLG's ls", notes[0])

    def test_wrong_net_fails(self):
        route = {"name": "gate1", "net": "gate1", "far": ["spiral", "XLG", "lb"],
                 "segments": [["tm2", "5", "0", "0", "100", "0"]]}
        with self.assertRaisesRegex(own.ExtractionError, "is on gate_in, not on gate1"):
            own.carry_routes(list(self.LINES), [route])

    def test_missing_spiral_fails(self):
        route = {"name": "gate1", "net": "gate1", "far": ["spiral", "XLS", "la"],
                 "segments": [["tm2", "5", "0", "0", "100", "0"]]}
        with self.assertRaisesRegex(own.ExtractionError, "no spiral XLS"):
            own.carry_routes(list(self.LINES), [route])

    def test_finger_end_listed_not_carried(self):
        route = {"name": "drain2", "net": "drain2", "far": ["fingers", "gate2"],
                 "segments": [["tm2", "3", "0", "0", "100", "0"]]}
        lines, notes = own.carry_routes(list(self.LINES), [route])
        self.assertEqual(lines, self.LINES)
        self.assertIn("not carried", notes[0])

    def test_block_lists_every_route(self):
        routes = own.read_routes(needed(ROUTES))
        header = [line for line in needed(EXTRACTED).read_text().splitlines() if line.startswith("* route ")]
        self.assertEqual(sorted(line.split()[2] for line in header), sorted(route["name"] for route in routes))
        for name in ("gate1", "gate_in", "source1"):
            self.assertTrue([line for line in header if line.split()[2] == name and "'s ls" in line], name)


# SILICON UNDER THE SPIRALS

def values(words):
    found = {}
    for word in words:
        key, equals, text = word.partition("=")
        if equals:
            found[key] = own.number(text)
    return found


def schematic_admittance(path, instance, terminal, frequency=10e9):
    """|Y| (S) from one terminal of a schematic inductor2 to its substrate pin, through the model's network."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.split()[:1] == [instance]]
    if len(lines) != 1:
        raise RuntimeError(f"{path} holds {len(lines)} lines of {instance}")
    model = values(lines[0][5:])
    omega = 2 * math.pi * frequency
    silicon = 1j * omega * model[f"cs{terminal}"] + 1 / model[f"rs{terminal}"]
    oxide = 1j * omega * model[f"c{terminal}"]
    return abs(1j * omega * model[f"cg{terminal}"] + 1 / (1 / oxide + 1 / silicon))


def extracted_admittance(path, name, terminal, frequency=10e9):
    """|Y| (S) from one terminal of an extracted spiral to ground through the lines our extraction writes for it."""
    wanted = {f"C{name}{terminal}": "metal", f"C{name}s{terminal}": "silicon", f"R{name}s{terminal}": "contact",
              f"C{name}g{terminal}": "lead"}
    found = {}
    for words in (line.split() for line in Path(path).read_text().splitlines()):
        if len(words) == 4 and words[0] in wanted:
            found[wanted[words[0]]] = own.number(words[3])
    missing = [key for key, part in wanted.items() if part not in found]
    if missing:
        raise RuntimeError(f"{path} has no silicon network for {name} {terminal} (no {', '.join(missing)})")
    omega = 2 * math.pi * frequency
    silicon = 1j * omega * found["silicon"] + 1 / found["contact"]
    oxide = 1j * omega * found["metal"]
    return abs(1j * omega * found["lead"] + 1 / (1 / oxide + 1 / silicon))


def agrees(first, second, limit):
    """Whether two values agree within limit, the worse of the two ratios deciding."""
    if first <= 0 or second <= 0 or not math.isfinite(first) or not math.isfinite(second):
        raise RuntimeError(f"{first} and {second} are not two positive values")
    return max(first / second, second / first) - 1 <= limit


class Silicon(unittest.TestCase):
    # The input node (Lg's two terminals) and the drain node (Ltank's drain
    # terminal) within 10 % of the schematic's substrate path at 10 GHz.
    def test_input_and_drain(self):
        for instance, terminal in (("XLG", "a"), ("XLG", "b"), ("XLTANK", "a")):
            with self.subTest(spiral=instance, terminal=terminal):
                schematic = schematic_admittance(SCHEMATIC, instance, terminal)
                extracted = extracted_admittance(needed(EXTRACTED), instance[1:], terminal)
                self.assertTrue(agrees(extracted, schematic, 0.10), f"{extracted:.4g} S against {schematic:.4g} S")

    def test_limit_in_both_orders(self):
        self.assertTrue(agrees(1.0, 1.099, 0.10))
        self.assertTrue(agrees(1.099, 1.0, 0.10))
        self.assertFalse(agrees(1.0, 1.101, 0.10))
        self.assertFalse(agrees(1.101, 1.0, 0.10))
        self.assertFalse(agrees(1.0, 0.909, 0.10))

    def test_zero_is_refused(self):
        with self.assertRaises(RuntimeError):
            agrees(0.0, 1.0, 0.10)

    def test_metal_on_ground_is_seen(self):
        # Magic's metal capacitance straight on VSS, as before the silicon network, reads about 17 times as much.
        text = needed(EXTRACTED).read_text()
        lines = [line for line in text.splitlines() if not line.startswith(("CLGsa", "RLGsa", "CLGga"))]
        lines = [re.sub(r"^(CLGa \S+) LG_sa ", r"\1 VSS ", line) for line in lines]
        path = Path(tempfile.mkdtemp(dir=SCRATCH)) / "on_ground.spice"
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines + ["CLGsa LG_sa VSS 1e-21", "RLGsa LG_sa VSS 1e12", "CLGga gate1 VSS 1e-21"]))
        self.assertFalse(agrees(extracted_admittance(path, "LG", "a"), schematic_admittance(SCHEMATIC, "XLG", "a"),
                                0.10))

    def test_missing_network_fails(self):
        path = Path(tempfile.mkdtemp(dir=SCRATCH)) / "bare.spice"
        path.write_text("CLGa gate1 VSS 35f\n")
        with self.assertRaises(RuntimeError):
            extracted_admittance(path, "LG", "a")


# DRAWN COUPLING

def mutuals(path):
    """{frozenset of two spirals: M in H} from a coupling file's '* M =' lines and the K lines under them."""
    found, pending = {}, None
    for line in Path(path).read_text().splitlines():
        if line.startswith("* M ="):
            match = re.fullmatch(r"\* M = ([-+0-9.eE]+) pH", line)
            if not match:
                raise RuntimeError(f"cannot read '{line}' in {path}")
            pending = float(match[1]) * 1e-12
        elif line.startswith("k"):
            match = re.fullmatch(r"k(\w+?)_(\w+) l\.\w+\.x\1\.l1 l\.\w+\.x\2\.l1 \S+", line)
            if not match or pending is None:
                raise RuntimeError(f"cannot read '{line}' in {path}")
            found[frozenset(match.groups())] = pending
            pending = None
    if not found:
        raise RuntimeError(f"{path} holds no coupling")
    return found


def coupling_faults(drawn, written, limit=0.02):
    """Pairs whose drawn mutual inductance is more than limit from the written one, or missing on a side."""
    faults = [f"{sorted(pair)} only in the drawing" for pair in drawn if pair not in written]
    faults += [f"{sorted(pair)} only in the netlist" for pair in written if pair not in drawn]
    for pair in drawn.keys() & written.keys():
        if (drawn[pair] > 0) != (written[pair] > 0) or not agrees(abs(drawn[pair]), abs(written[pair]), limit):
            faults.append(f"{sorted(pair)}: drawn {drawn[pair] * 1e12:.4g} pH, written {written[pair] * 1e12:.4g} pH")
    return faults


class Coupling(unittest.TestCase):
    def test_drawn_coupling_agrees(self):
        self.assertEqual(coupling_faults(mutuals(needed(DRAWN)), mutuals(COUPLING)), [])

    def test_just_past_the_limit(self):
        pair = frozenset(("lg", "ltank"))
        self.assertEqual(coupling_faults({pair: -2.039e-12}, {pair: -2.0e-12}), [])
        self.assertEqual(len(coupling_faults({pair: -2.041e-12}, {pair: -2.0e-12})), 1)
        self.assertEqual(len(coupling_faults({pair: -2.0e-12}, {pair: -2.041e-12})), 1)
        self.assertEqual(len(coupling_faults({pair: 2.0e-12}, {pair: -2.0e-12})), 1)

    def test_missing_pair_fails(self):
        one, other = frozenset(("lg", "ltank")), frozenset(("lg", "ls"))
        self.assertEqual(len(coupling_faults({one: 1e-12}, {one: 1e-12, other: 1e-12})), 1)

    def test_order_of_names(self):
        path = SCRATCH / "order.spice"
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path.write_text("* M = -2.279 pH\nkltank_lg l.xdut.xltank.l1 l.xdut.xlg.l1 -0.00253583\n")
        self.assertEqual(coupling_faults(mutuals(path), {frozenset(("lg", "ltank")): -2.279e-12}), [])

    def test_garbled_file_fails(self):
        path = SCRATCH / "garbled.spice"
        SCRATCH.mkdir(parents=True, exist_ok=True)
        path.write_text("* M = two pH\nklg_ls l.xdut.xlg.l1 l.xdut.xls.l1 -0.0026\n")
        with self.assertRaises(RuntimeError):
            mutuals(path)

    def test_coupling_command_fails_on_one_spiral(self):
        run = subprocess.run(["tclsh", str(ROOT / "extract" / "coupling.tcl"), "xdut"],
                             input="lg 5 2.1 81 3 40 58.95 90 59.7 302.14\n", capture_output=True, text=True,
                             timeout=60)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")


# GATE RESISTANCE

class Gate(unittest.TestCase):
    LINES = ["X6 drain1 gate1 source1 VSS sg13_lv_nmos ad=0.38p w=2u m=46",
             "X0 VDD gate3__t1 tank VDD sg13_lv_pmos w=2u m=759", "C1 a b 1f"]

    def test_named_fingers_take_rfmode(self):
        self.assertEqual(own.with_gate_resistance(self.LINES, ["gate1"]),
                         [self.LINES[0] + " rfmode=1", self.LINES[1], self.LINES[2]])

    def test_gate_piece_counts_as_its_net(self):
        self.assertEqual(own.with_gate_resistance(self.LINES, ["gate3"])[1], self.LINES[1] + " rfmode=1")

    def test_gate_net_without_fingers_fails(self):
        with self.assertRaisesRegex(own.ExtractionError, "no finger has its gate on gate2"):
            own.with_gate_resistance(self.LINES, ["gate1", "gate2"])

    def test_rfmode_given_twice_fails(self):
        with self.assertRaisesRegex(own.ExtractionError, "already has rfmode"):
            own.with_gate_resistance(["X6 d gate1 s VSS sg13_lv_nmos w=2u rfmode=0"], ["gate1"])

    # M1's and M2's 48 fingers each, in however many joined instances
    def test_block_signal_fingers_take_rfmode(self):
        fingers = [line for line in needed(EXTRACTED).read_text().splitlines() if own.transistor(line)]
        signal = [line for line in fingers if line.split()[2] in ("gate1", "gate2")]
        for gate in ("gate1", "gate2"):
            count = sum(int(own.transistor(line)[3].get("m", "1")) for line in signal if line.split()[2] == gate)
            self.assertEqual(count, 48, gate)
        self.assertFalse([line for line in signal if not line.endswith("rfmode=1")])
        self.assertFalse([line for line in fingers if line not in signal and "rfmode" in line])


if __name__ == "__main__":
    unittest.main()
