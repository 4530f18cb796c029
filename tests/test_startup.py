import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import startup  # noqa: E402
from test_poles import KIT, PYTHON, header, spice  # noqa: E402

SCRATCH = ROOT / "build" / "tests" / "startup"


def sweep_file(folder, currents, start=0.0, step=0.003):
    lines = [" v-sweep           iloop"]
    lines += [f" {start + index * step:.10e} {current:.10e}" for index, current in enumerate(currents)]
    path = Path(folder) / "startup_sweep.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_file(folder, end=2e-6, idd=4.6e-3):
    lines = [" time              idd"]
    lines += [f" {end * index / 10:.10e} {idd * index / 10:.10e}" for index in range(11)]
    path = Path(folder) / "startup_ramp.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


class Crossings(unittest.TestCase):
    def test_one_crossing(self):
        self.assertEqual(startup.crossings([1e-3, 1e-4, -1e-4, -1e-3]), 1)

    def test_three_crossings(self):
        self.assertEqual(startup.crossings([1e-6, -1e-6, 1e-6, -1e-6]), 3)

    def test_touch_without_crossing(self):
        self.assertEqual(startup.crossings([1e-6, 2e-7, 1e-6]), 0)

    def test_sample_within_tolerance_carries_no_sign(self):
        self.assertEqual(startup.crossings([1e-6, -0.9e-12, 1e-6]), 0)

    def test_sample_just_past_tolerance_crosses(self):
        self.assertEqual(startup.crossings([1e-6, -1.1e-12, 1e-6]), 2)

    def test_crossing_at_the_last_point(self):
        self.assertEqual(startup.crossings([1e-6, 1e-6, -1e-6]), 1)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_figures_of_a_whole_run(self):
        sweep_file(self.folder, [6e-4] * 200 + [-1e-4] * 201)
        ramp_file(self.folder)
        figures = startup.judge(self.folder)
        self.assertEqual(figures["crossings"], 1)
        self.assertAlmostEqual(figures["drive_at_vss_ua"], 600.0)
        self.assertAlmostEqual(figures["idd_release_ma"], 4.6)

    def test_sweep_of_401_points_passes(self):
        voltages, _ = startup.read_sweep(sweep_file(self.folder, [1e-6] * 401))
        self.assertEqual(len(voltages), 401)

    def test_sweep_one_point_short_fails(self):
        with self.assertRaisesRegex(startup.StartupError, "fewer than 401"):
            startup.read_sweep(sweep_file(self.folder, [1e-6] * 400))

    def test_sweep_not_from_vss_fails(self):
        with self.assertRaisesRegex(startup.StartupError, "not at VSS"):
            startup.read_sweep(sweep_file(self.folder, [1e-6] * 401, start=0.1))

    def test_sweep_that_does_not_rise_fails(self):
        with self.assertRaisesRegex(startup.StartupError, "does not rise"):
            startup.read_sweep(sweep_file(self.folder, [1e-6] * 401, step=0.0))

    def test_garbled_line_fails(self):
        path = sweep_file(self.folder, [1e-6] * 401)
        path.write_text(path.read_text().replace("1.0000000000e-06", "1.0e-06x", 1))
        with self.assertRaisesRegex(startup.StartupError, "not two numbers"):
            startup.read_sweep(path)

    def test_wrong_header_fails(self):
        path = sweep_file(self.folder, [1e-6] * 401)
        path.write_text(path.read_text().replace("iloop", "idd", 1))
        with self.assertRaisesRegex(startup.StartupError, "first line"):
            startup.read_sweep(path)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(startup.StartupError, "no such file"):
            startup.judge(self.folder)

    def test_ramp_that_ends_early_fails(self):
        with self.assertRaisesRegex(startup.StartupError, "ends before"):
            startup.read_ramp(ramp_file(self.folder, end=1.9e-6))

    def test_command_fails_without_its_files(self):
        result = subprocess.run([PYTHON, str(ROOT / "benches" / "startup.py")], capture_output=True, text=True,
                                env=dict(os.environ, SIGNOFF_DIR=str(self.folder)), timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)


# BENCH AT TT
# The bench on the block as written, and on a copy without its start-up
# devices.
def without_startup():
    text = (ROOT / "netlist" / "lna10g.spice").read_text()
    kept = [line for line in text.splitlines() if not re.match(r"^XMS\d ", line)]
    if len(kept) != len(text.splitlines()) - 3:
        raise RuntimeError("netlist/lna10g.spice does not hold the three start-up devices XMS1 to XMS3")
    path = SCRATCH / "without_startup.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def judged(name, cell):
    folder = spice(SCRATCH / name, cell, (ROOT / "benches" / "startup.sp").read_text())
    return folder, startup.judge(folder)


class Bench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on the PATH")
        if not (KIT / "models" / "cornerMOSlv.lib").is_file():
            raise RuntimeError(f"missing {KIT / 'models' / 'cornerMOSlv.lib'}")
        SCRATCH.mkdir(parents=True, exist_ok=True)
        cls.block = ROOT / "netlist" / "lna10g.spice"
        if not re.search(r"^XMN1 ngate ngate ", cls.block.read_text(), re.M):
            raise RuntimeError(f"{cls.block} has no beta reference with its NMOS gate line ngate")
        cls.folder, cls.figures = judged("block", cls.block)
        cls.copy = None

    @classmethod
    def removed(cls):
        if cls.copy is None:
            cls.copy = judged("without_startup", without_startup())[1]
        return cls.copy

    def test_block_starts(self):
        self.assertEqual(self.figures["crossings"], 1)
        self.assertGreaterEqual(self.figures["idd_release_ma"], 2.0)

    def test_removed_startup_stays_dead(self):
        self.assertLess(self.removed()["idd_release_ma"], 0.01)

    # The models give the loop one operating point without the start-up
    # devices too, because XMN2 carries eight times XMN1's subthreshold
    # current at the dead state, so the count cannot catch their removal.
    def test_crossings_catch_removed_startup(self):
        self.assertGreater(self.removed()["crossings"], 1)

    # A plain operating point of the block: its supply current and the voltage
    # of the NMOS gate line, against the ramp's end and the sweep's crossing.
    def test_against_operating_point(self):
        deck = "\n".join([
            "* operating point",
            "xdut rfin rfout wide vdd 0 lna10g",
            "vsupply vdd 0 {vdd}",
            "vwide wide 0 dc 0",
            "rport1 rfin 0 50",
            "rport2 rfout 0 50",
            ".control",
            "op",
            "let idd = -i(vsupply)",
            "let vline = v(xdut.ngate)",
            "print idd vline",
            ".endc",
            ".end",
            "",
        ])
        folder = spice(SCRATCH / "operating", self.block, deck)
        log = (folder / "run.log").read_text()
        idd = float(re.search(r"^idd = (\S+)", log, re.M).group(1))
        line = float(re.search(r"^vline = (\S+)", log, re.M).group(1))
        voltages, currents = startup.read_sweep(self.folder / "startup_sweep.dat")
        signs = [(voltage, current > 0) for voltage, current in zip(voltages, currents) if abs(current) >= 1e-12]
        crossing = next(later[0] for earlier, later in zip(signs, signs[1:]) if earlier[1] != later[1])
        self.assertAlmostEqual(self.figures["idd_release_ma"] / (idd * 1e3), 1.0, delta=0.01)
        self.assertLessEqual(abs(crossing - line), voltages[1] - voltages[0])


if __name__ == "__main__":
    unittest.main()
