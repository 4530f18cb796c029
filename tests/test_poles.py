import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

# One BLAS thread, set before numpy loads, because the setting in benches/poles.py comes too late here.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import poles  # noqa: E402

CASES = ROOT / "tests" / "cases" / "poles"
SCRATCH = ROOT / "build" / "tests" / "poles"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
GRID = np.geomspace(10e6, 100e9, 801)
NAMES = [f"{probe}_{mode}_{supply}" for supply in poles.SUPPLIES for mode in poles.MODES for probe in poles.PROBES]


# SYNTHETIC RESPONSES
def pair(frequency, damping):
    """Upper pole of a pair with natural frequency in Hz and damping ratio."""
    omega = 2 * np.pi * frequency
    return complex(-damping * omega, omega * np.sqrt(1 - damping ** 2))


def rational(terms, frequency=GRID):
    """Sum of r/(s-p), with the conjugate term for every complex pole."""
    s = 2j * np.pi * frequency
    total = np.zeros(len(s), dtype=complex)
    for pole, residue in terms:
        total += residue / (s - pole)
        if pole.imag:
            total += np.conj(residue) / (s - np.conj(pole))
    return total


# Shaped like the impedance at gate2: the 2 pF bypass behind 2 kohm, the
# tank near 10 GHz and a few damped modes above.
STABLE = [
    (complex(-2 * np.pi * 40e6), 5e11),
    (pair(2.7e9, 0.1), 2e10 + 1e10j),
    (pair(10e9, 0.086), 3e10 - 1e10j),
    (pair(44e9, 0.5), 5e10),
    (complex(-2 * np.pi * 70e9), 4e11),
]


def write(path, response):
    lines = [" frequency v(xdut.gate2) v(xdut.gate2)"]
    lines += [f" {f:.15e} {h.real:.15e} {h.imag:.15e}" for f, h in zip(GRID, response)]
    Path(path).write_text("\n".join(lines) + "\n")


def identified(response):
    return poles.identify(GRID, response)[1]


def right_half(inside):
    return inside[inside.real > 0]


class Identification(unittest.TestCase):
    def test_stable_impedance(self):
        inside = identified(rational(STABLE))
        self.assertEqual(len(right_half(inside)), 0)
        tank = inside[np.argmin(np.abs(inside - pair(10e9, 0.086)))]
        self.assertAlmostEqual(abs(tank) / (2 * np.pi * 10e9), 1, places=4)

    def test_right_half_pair(self):
        unstable = pair(28e9, -0.02)
        found = right_half(identified(rational(STABLE + [(unstable, 3e10)])))
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(abs(found[0].imag) / unstable.imag, 1, delta=0.02)
        self.assertAlmostEqual(found[0].real / unstable.real, 1, delta=0.02)

    # Damping ratios of -3e-4 and 3e-4, three times the resolution, on either side of the axis.
    def test_just_inside_right_half(self):
        found = right_half(identified(rational(STABLE + [(pair(15e9, -3e-4), 3e10)])))
        self.assertEqual(len(found), 2)

    def test_just_inside_left_half(self):
        inside = identified(rational(STABLE + [(pair(15e9, 3e-4), 3e10)]))
        self.assertEqual(len(right_half(inside)), 0)
        self.assertTrue(np.any(np.abs(inside - pair(15e9, 3e-4)) < 1e-3 * abs(pair(15e9, 3e-4))))

    def test_on_the_axis_undecided(self):
        for damping in (3e-5, -3e-5):
            with self.subTest(damping=damping):
                with self.assertRaisesRegex(poles.FitError, "within 0.0001 of the axis"):
                    identified(rational(STABLE + [(pair(15e9, damping), 3e10)]))

    # A right-half pole with a zero 1e-9 of |p| away leaves less than 1e-7 of a trace in the data.
    def test_cancelled_pair_not_counted(self):
        pole = pair(28e9, -0.02)
        zero = pole * (1 + 1e-9)
        s = 2j * np.pi * GRID
        doublet = (s - zero) * (s - np.conj(zero)) / ((s - pole) * (s - np.conj(pole)))
        self.assertEqual(len(right_half(identified(rational(STABLE) * doublet))), 0)

    def test_near_pair_counted(self):
        pole = pair(28e9, -0.02)
        zero = pole * (1 + 1e-3)
        s = 2j * np.pi * GRID
        doublet = (s - zero) * (s - np.conj(zero)) / ((s - pole) * (s - np.conj(pole)))
        self.assertEqual(len(right_half(identified(rational(STABLE) * doublet))), 2)

    # The repeat of the count takes the first of three higher orders that fits
    # within the bound: 8 and 12 poles above the first order that fits pass,
    # and where 8, 12 and 16 above all miss the bound the count is undecided.
    def fits_with_errors(self, errors):
        """identify() with the errors of some orders replaced, and the orders it fitted."""
        real = poles.vector_fit
        tried = []

        def patched(frequency, response, order):
            tried.append(order)
            fit = real(frequency, response, order)
            return fit[:-1] + (errors.get(order, fit[-1]),)

        poles.vector_fit = patched
        try:
            return poles.identify(GRID, rational(STABLE)), tried
        finally:
            poles.vector_fit = real

    def test_repeat_at_the_next_order_that_fits(self):
        (order, _), plain = self.fits_with_errors({})
        self.assertEqual(plain[-2:], [order, order + 8])
        (again, inside), tried = self.fits_with_errors({order + 8: 2e-8, order + 12: 1.1e-8})
        self.assertEqual(again, order)
        self.assertEqual(tried[-3:], [order + 8, order + 12, order + 16])
        self.assertEqual(len(right_half(inside)), 0)

    def test_repeat_undecided_when_no_higher_order_fits(self):
        (order, _), tried = self.fits_with_errors({})
        errors = {order + 8: 2e-8, order + 12: 1.1e-8, order + 16: 1.01e-8}
        with self.assertRaisesRegex(poles.FitError, f"no order from {order + 8} to {order + 16} poles fits"):
            self.fits_with_errors(errors)

    def test_no_fit_fails(self):
        noise = np.random.default_rng(7).normal(size=len(GRID)) * 1e-3
        with self.assertRaisesRegex(poles.FitError, "fits within"):
            identified(rational(STABLE) * (1 + noise))


class Cases(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="poles_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def fill(self, special):
        for name in NAMES:
            write(self.folder / f"poles_{name}.dat", rational(STABLE + special.get(name, [])))

    def run_post(self):
        return subprocess.run([PYTHON, str(ROOT / "benches" / "poles.py")], capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(self.folder)), timeout=300)

    # Two unstable cases of unequal damping, first and last, then swapped, on
    # the outer names and on the switch probe's first and last.
    def test_worst_case_either_order(self):
        strong = [(pair(28e9, -0.02), 3e10)]
        weak = [(pair(15e9, -0.005), 3e10)]
        places = ((NAMES[0], NAMES[-1]), ("switch_narrow_ideal", "switch_wide_supplied"))
        for head, tail in places:
            for first, last, worst in ((strong, weak, 28e9), (weak, strong, 28e9)):
                with self.subTest(head=head, tail=tail, first=first[0][0]):
                    self.fill({head: first, tail: last})
                    figures = poles.judge(self.folder)
                    self.assertEqual(figures["rhp_poles"], 4)
                    self.assertEqual(figures[f"rhp_{head}"], 2)
                    self.assertEqual(figures[f"rhp_{tail}"], 2)
                    self.assertEqual(sum(figures[f"rhp_{name}"] for name in NAMES if name not in (head, tail)), 0)
                    self.assertAlmostEqual(figures["least_damping"], -0.02, delta=0.001)
                    self.assertAlmostEqual(figures["least_damping_ghz"] / (worst / 1e9), 1, delta=0.01)

    def test_all_stable_prints_zero(self):
        self.fill({})
        result = self.run_post()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("rhp_poles = 0\n", result.stdout)

    def test_missing_file(self):
        for probe in poles.PROBES:
            name = f"{probe}_wide_ideal"
            with self.subTest(name=name):
                self.fill({})
                (self.folder / f"poles_{name}.dat").unlink()
                with self.assertRaisesRegex(poles.FitError, f"{name}: .*no such file"):
                    poles.judge(self.folder)
                result = self.run_post()
                self.assertEqual(result.returncode, 1)
                self.assertNotIn("=", result.stdout)

    def test_garbled_files(self):
        good = self.folder / "good.dat"
        write(good, rational(STABLE))
        lines = good.read_text().splitlines()
        row = lines[300].split()[0]
        garbled = {
            "nan": (lines[:300] + [f" {row} nan 0.0"] + lines[301:], "not three finite numbers"),
            "text": (lines[:300] + [f" {row} Error: no such vector"] + lines[301:], "not three numbers"),
            "columns": (lines[:300] + [f" {row} 0.5"] + lines[301:], "not three finite numbers"),
            "header": (lines[1:], "header"),
            "short": (lines[:50], "49 rows"),
            "empty": ([], "header"),
            "order": (lines[:1] + lines[1:][::-1], "rising"),
        }
        for label, (text, message) in garbled.items():
            with self.subTest(label=label):
                self.fill({})
                (self.folder / f"poles_{NAMES[2]}.dat").write_text("\n".join(text) + "\n")
                with self.assertRaisesRegex(poles.FitError, f"{NAMES[2]}: .*{message}"):
                    poles.judge(self.folder)
                result = self.run_post()
                self.assertEqual(result.returncode, 1)
                self.assertNotIn("=", result.stdout)


# NGSPICE RUNS
def header(cell):
    return "\n".join([
        "* poles test at tt, 1.2 V, 27 C",
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
        f".lib {KIT}/models/cornerRES.lib res_typ",
        f".lib {KIT}/models/cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2",
        f".include {ROOT}/models/inductor2.lib",
        f".include {cell}",
        # every cell here is the block or a copy of it, as xdut
        f".include {ROOT}/netlist/lna10g.coupling.spice",
        "",
    ])


def spice(folder, cell, deck):
    """Runs a deck's text on a cell as signoff would, with its own title line in place of the deck's."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(header(cell) + deck.split("\n", 1)[1])
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        f"osdi {KIT}/osdi/psp103.osdi",
        f"osdi {KIT}/osdi/psp103_nqs.osdi",
        f"osdi {KIT}/osdi/r3_cmc.osdi",
        "",
    ]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)

    # ngspice -b can end with status 0 after an error, so the log decides too.
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.search(r"(?i)\berror\b", line)]
    if result.returncode or errors:
        raise RuntimeError(f"ngspice failed in {folder}: {errors[:1] or result.returncode}")
    return folder


def post(folder):
    result = subprocess.run([PYTHON, str(ROOT / "benches" / "poles.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)), timeout=300)
    if result.returncode:
        raise RuntimeError(f"benches/poles.py failed in {folder}: {result.stderr.strip()}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def stand_in(name, extra):
    """A copy of the block with lines added before its .ends."""
    text = (ROOT / "netlist" / "lna10g.spice").read_text()
    if ".ends lna10g" not in text:
        raise RuntimeError("netlist/lna10g.spice has no '.ends lna10g'")
    path = SCRATCH / f"{name}.spice"
    path.write_text(text.replace(".ends lna10g", extra + "\n.ends lna10g"))
    return path


def ringing(folder, start=0.15e-9, stop=1.25e-9):
    """Frequency in Hz and growth rate in 1/s of the ringing of a wrdata waveform."""
    data = np.loadtxt(Path(folder) / "kick.dat", skiprows=1)
    window = (data[:, 0] >= start) & (data[:, 0] <= stop)
    time, value = data[window, 0], data[window, 1]
    inner = np.arange(1, len(value) - 1)
    tops = inner[(value[inner] > value[inner - 1]) & (value[inner] >= value[inner + 1])]
    bottoms = inner[(value[inner] < value[inner - 1]) & (value[inner] <= value[inner + 1])]
    count = min(len(tops), len(bottoms))
    if count < 5:
        raise RuntimeError(f"{count} cycles of ringing in {folder}")
    swing = np.abs(value[tops[:count]] - value[bottoms[:count]])
    period = np.polyfit(np.arange(count), time[tops[:count]], 1)[0]
    growth = np.polyfit(time[tops[:count]], np.log(swing), 1)[0]
    return 1 / period, growth


# The negative resistor across the tank stands in for a block that
# oscillates. At -200 ohm the narrow-mode tank pole is well inside the right
# half-plane, at -250 ohm just inside.
NEGATIVE = "RNEG drain2 VDD {}"


class Bench(unittest.TestCase):
    record = []

    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on the PATH")
        for name in ("models/cornerMOSlv.lib", "osdi/psp103.osdi"):
            if not (KIT / name).is_file():
                raise RuntimeError(f"missing {KIT / name}")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        cls.block = ROOT / "netlist" / "lna10g.spice"
        if not re.search(r"^XM3 \S+ gate3 ", cls.block.read_text(), re.M):
            raise RuntimeError(f"{cls.block} has no gate3 node at M3's gate, which the switch probe drives")
        cls.negative = stand_in("negative_200", NEGATIVE.format(-200))
        cls.figures = {}

    @classmethod
    def tearDownClass(cls):
        for line in cls.record:
            print(line, file=sys.stderr)

    @classmethod
    def judged(cls, name, cell):
        if name not in cls.figures:
            folder = spice(SCRATCH / name, cell, (ROOT / "benches" / "poles.sp").read_text())
            cls.figures[name] = post(folder)
            figures = cls.figures[name]
            cls.record.append(f"{name}: rhp_poles = {figures['rhp_poles']:g}, least_damping = "
                              f"{figures['least_damping']:.5g} at {figures['least_damping_ghz']:.4g} GHz, "
                              f"sigma = {figures['least_damping_sigma_per_ns']:.4g} per ns")
        return cls.figures[name]

    # A 1 A current into xdut.gate2 or xdut.gate3 from the top level must meet the block's own node,
    # as a copy of the block with that node on a port shows.
    def test_inner_node_reached(self):
        text = self.block.read_text()
        for node in ("gate2", "gate3"):
            with self.subTest(node=node):
                ported = SCRATCH / f"ported_{node}.spice"
                ported.write_text(text + "\n" + text.replace(".subckt lna10g RFIN RFOUT WIDE VDD VSS",
                                                             f".subckt lna10g_port RFIN RFOUT WIDE VDD VSS {node}")
                                  .replace(".ends lna10g", ".ends lna10g_port"))
                deck = "\n".join([
                    "inner node",
                    "xdut rfin rfout 0 vdd 0 lna10g",
                    f"xport rfin2 rfout2 0 vdd2 0 {node} lna10g_port",
                    "vdd vdd 0 {vdd}",
                    "vdd2 vdd2 0 {vdd}",
                    "r1 rfin 0 50", "r2 rfout 0 50", "r3 rfin2 0 50", "r4 rfout2 0 50",
                    # the copy's spirals coupled as the block's
                    *[line.replace("l.xdut.", "l.xport.").replace(line.split()[0], line.split()[0] + "_port", 1)
                      for line in (ROOT / "netlist" / "lna10g.coupling.spice").read_text().splitlines()
                      if line.startswith("k")],
                    f"iinner 0 xdut.{node} dc 0 ac 1",
                    f"iport 0 {node} dc 0 ac 1",
                    ".control",
                    "ac dec 10 100e6 100e9",
                    f"let mismatch = vecmax(mag(v(xdut.{node}) - v({node})) / mag(v({node})))",
                    f"let ohms = vecmin(mag(v({node})))",
                    "print mismatch ohms",
                    ".endc",
                    ".end",
                ])
                folder = spice(SCRATCH / f"inner_{node}", ported, deck)
                log = (folder / "run.log").read_text()
                mismatch = float(re.search(r"^mismatch = (\S+)", log, re.M).group(1))
                ohms = float(re.search(r"^ohms = (\S+)", log, re.M).group(1))
                self.record.append(f"inner_{node}: mismatch = {mismatch:.3g}, least = {ohms:.4g} ohm")
                self.assertGreater(ohms, 0.1)
                self.assertLess(mismatch, 1e-9)

    def test_block_has_no_rhp_pole(self):
        figures = self.judged("block", self.block)
        self.assertEqual(figures["rhp_poles"], 0)
        self.assertGreater(figures["least_damping"], 0)

    # M3 conducts in narrow mode, so its gate sees the tank's pair as M2's gate does.
    def test_negative_resistance_flagged(self):
        figures = self.judged("negative_200", self.negative)
        for name in NAMES:
            expected = 2 if "narrow" in name else 0
            self.assertEqual(figures[f"rhp_{name}"], expected, name)
        self.assertAlmostEqual(figures["least_damping_ghz"] / 10, 1, delta=0.03)

    def test_barely_unstable_flagged(self):
        figures = self.judged("negative_250", stand_in("negative_250", NEGATIVE.format(-250)))
        self.assertGreater(figures["rhp_poles"], 0)
        self.assertLess(figures["least_damping"], 0)

    def test_barely_unstable_240_flagged(self):
        figures = self.judged("negative_240", stand_in("negative_240", NEGATIVE.format(-240)))
        self.assertGreater(figures["rhp_poles"], 0)
        self.assertLess(figures["least_damping"], 0)

    # On the netlist of the spiral model held over diameter -240 ohm leaves the
    # tank's pole within the bench's 1e-4 of the axis, which it refuses to
    # judge; -230 ohm puts it right of the axis.
    def test_barely_unstable_230_flagged(self):
        figures = self.judged("negative_230", stand_in("negative_230", NEGATIVE.format(-230)))
        self.assertGreater(figures["rhp_poles"], 0)
        self.assertLess(figures["least_damping"], 0)

    # The kick at M2's gate rings at the tank, whatever pole is least damped
    # elsewhere, so it is held to the fitted pole nearest its own frequency.
    def test_kick_decays_on_block_at_nearest_pole(self):
        kick = SCRATCH / "kick_block"
        if not (kick / "kick.dat").is_file():
            spice(kick, self.block, (CASES / "kick.sp").read_text())
        frequency, growth = ringing(kick)
        self.assertLess(growth, 0)
        nearest = None
        folder = SCRATCH / "block"
        if not (folder / "poles_gate_narrow_ideal.dat").is_file():
            self.judged("block", self.block)
        for name in ("gate_narrow_ideal", "vdd_narrow_ideal"):
            _, inside = poles.identify(*poles.read_response(folder / f"poles_{name}.dat"))
            for pole in inside:
                if nearest is None or abs(abs(pole.imag) - 2 * np.pi * frequency) < abs(abs(nearest.imag) - 2 * np.pi * frequency):
                    nearest = pole
        self.record.append(f"kick_block: nearest fitted pole {abs(nearest.imag) / 2e9 / np.pi:.4g} GHz, "
                           f"sigma = {nearest.real / 1e9:.4g} per ns")
        self.assertAlmostEqual(2 * np.pi * frequency / abs(nearest.imag), 1, delta=0.03)
        self.assertAlmostEqual(growth / nearest.real, 1, delta=0.25)

    def test_kick_decays_on_block(self):
        figures = self.judged("block", self.block)
        frequency, growth = ringing(spice(SCRATCH / "kick_block", self.block, (CASES / "kick.sp").read_text()))
        self.record.append(f"kick_block: ringing = {frequency / 1e9:.4g} GHz, sigma = {growth / 1e9:.4g} per ns")
        self.assertLess(growth, 0)
        self.assertAlmostEqual(frequency / 1e9 / figures["least_damping_ghz"], 1, delta=0.03)
        self.assertAlmostEqual(growth / 1e9 / figures["least_damping_sigma_per_ns"], 1, delta=0.25)

    def test_kick_grows_on_stand_in(self):
        figures = self.judged("negative_200", self.negative)
        frequency, growth = ringing(spice(SCRATCH / "kick_negative_200", self.negative, (CASES / "kick.sp").read_text()))
        self.record.append(f"kick_negative_200: ringing = {frequency / 1e9:.4g} GHz, "
                           f"sigma = {growth / 1e9:.4g} per ns")
        self.assertGreater(growth, 0)
        self.assertAlmostEqual(frequency / 1e9 / figures["least_damping_ghz"], 1, delta=0.02)
        self.assertAlmostEqual(growth / 1e9 / figures["least_damping_sigma_per_ns"], 1, delta=0.1)


if __name__ == "__main__":
    unittest.main()
