import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
STAND_INS = ROOT / "tests" / "cases" / "benches"

HEADER = ".temp 27\n.param vdd=1.2\n"
KELVIN = 300.15  # .temp 27
REFERENCE = 290.0
Z0 = 50.0
SUPPLY_L = 1e-9
SUPPLY_R = 0.2
VDD = 1.2
CENTRE = 10e9
BAND = (9e9, 11e9)

SP_FIGURES = ["idd_ma", "s21_db", "s11_db", "s22_db", "s12_db", "bw_ratio",
              "k_narrow", "b1_narrow", "k_wide", "b1_wide", "s21_ideal_db", "s11_ideal_db", "bw_ratio_ideal",
              *[f"{kind}_{mode}_{supply}" for supply in ("ideal", "supplied")
                for mode in ("narrow", "wide") for kind in ("k", "b1")],
              "bw_narrow_ghz", "bw_wide_ghz", "fpeak_narrow_ghz", "fpeak_wide_ghz"]
NOISE_FIGURES = ["nf_db", "nf_ideal_db", "nf_supplied_db"]
EXPECTED = {"sp.sp": SP_FIGURES, "noise.sp": NOISE_FIGURES}

# Tank stand-in, as in tests/cases/benches/tank.sp
PORTS_G = 2 / Z0
TANK_G = 1 / 100
TANK_L = 53.05165e-12
TANK_LOW_L = 55.23912e-12
TANK_C = 4.774648e-12
WIDE_G = 0.02


# RUNS
def simulate(deck_text, stand_in, folder):
    """Runs a deck on a stand-in in its own folder, with the header that signoff would give, and returns the log."""
    title, body = deck_text.split("\n", 1)
    (folder / "run.sp").write_text(f"{title}\n{HEADER}{(STAND_INS / stand_in).read_text()}{body}")
    # Ten digits, as signoff prints them, so that parts that differ in the
    # sixth digit still order.
    (folder / ".spiceinit").write_text("set numdgt=10\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=120, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return log, done.returncode


def error_lines(log):
    return [line.strip() for line in log.splitlines() if re.search("error", line, re.I)]


def printed(log):
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M):
        if name in figures:
            raise AssertionError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise AssertionError(f"{name} = {value} is not a number") from None
    return figures


def run_bench(deck, stand_in, folder, deck_text=None):
    """Figures of a bench on a stand-in. An error line, a non-zero exit or a missing figure fails."""
    log, code = simulate(deck_text or (BENCHES / deck).read_text(), stand_in, folder)
    errors = error_lines(log)
    if code or errors:
        raise AssertionError(f"{deck} on {stand_in}: exit {code}, {errors[:3]}")
    figures = printed(log)
    missing = [name for name in EXPECTED[deck] if name not in figures]
    if missing:
        raise AssertionError(f"{deck} on {stand_in} printed no {', '.join(missing)}")
    return figures


def scratch(case):
    folder = tempfile.TemporaryDirectory(prefix="bench_")
    case.addClassCleanup(folder.cleanup)
    return Path(folder.name)


# TOUCHSTONE
def touchstone(path):
    """Frequencies and S matrices of an ngspice Touchstone file (RI, 50 ohm, columns S11 S21 S12 S22)."""
    rows = np.loadtxt(path, comments=["!", "#"])
    if rows.ndim != 2 or rows.shape[1] != 9:
        raise AssertionError(f"{path} is not a two-port RI table")
    values = rows[:, 1::2] + 1j * rows[:, 2::2]
    return rows[:, 0], values[:, [0, 2, 1, 3]].reshape(-1, 2, 2)


def db(value):
    return 20 * np.log10(np.abs(value))


def in_band(frequency):
    return (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))


def bandwidth(frequency, s21):
    """-3 dB (half-power) bandwidth around the S21 peak, with each edge interpolated in dB between its neighbours."""
    gain = db(s21)
    peak = int(np.argmax(gain))
    level = gain[peak] - 10 * np.log10(2)
    low = peak
    while low > 0 and gain[low] >= level:
        low -= 1
    high = peak
    while high < len(gain) - 1 and gain[high] >= level:
        high += 1
    if gain[low] >= level or gain[high] >= level:
        raise AssertionError("no -3 dB edge")
    lower = np.interp(level, [gain[low], gain[low + 1]], [frequency[low], frequency[low + 1]])
    upper = np.interp(level, [gain[high], gain[high - 1]], [frequency[high], frequency[high - 1]])
    return upper - lower


def parts(folder):
    """The per-supply parts of the sp bench's worst-picked figures, read back from its Touchstone files."""
    found = {}
    for supply in ("ideal", "supplied"):
        frequency, narrow = touchstone(folder / f"lna10g_narrow_{supply}.s2p")
        _, wide = touchstone(folder / f"lna10g_wide_{supply}.s2p")
        centre = int(np.argmin(np.abs(frequency - CENTRE)))
        found[supply] = {
            "s21_db": db(narrow[centre, 1, 0]),
            "s11_db": db(narrow[in_band(frequency), 0, 0]).max(),
            "s22_db": db(narrow[centre, 1, 1]),
            "s12_db": db(narrow[centre, 0, 1]),
            "bw_ratio": bandwidth(frequency, wide[:, 1, 0]) / bandwidth(frequency, narrow[:, 1, 0]),
        }
    return found


# HAND VALUES
def noise_figure_db(noisy_r, branch_z):
    """NF of a noisy resistor in a shunt branch of impedance branch_z across a through line between 50 ohm ports."""
    return 10 * math.log10(1 + KELVIN / REFERENCE * Z0 * noisy_r / abs(branch_z) ** 2)


def supply_z(supply, frequency):
    return 0 if supply == "ideal" else SUPPLY_R + 2j * math.pi * frequency * SUPPLY_L


def tank_s11_db(frequency, inductance):
    omega = 2 * math.pi * frequency
    y = Z0 * (TANK_G + 1j * omega * TANK_C + 1 / (1j * omega * inductance))
    return 20 * math.log10(abs(y / (2 + y)))


class NoiseFigure(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.through = run_bench("noise.sp", "through.sp", scratch(cls))
        cls.pad = run_bench("noise.sp", "pad_6db.sp", scratch(cls))

    def test_through_reads_zero(self):
        for name in NOISE_FIGURES:
            self.assertAlmostEqual(self.through[name], 0.0, delta=0.01, msg=name)

    def test_pad_reads_loss_at_its_temperature(self):
        loss = 4.0
        hand = 10 * math.log10(1 + (loss - 1) * KELVIN / REFERENCE)
        self.assertAlmostEqual(hand, 6.133, places=3)
        for name in NOISE_FIGURES:
            self.assertAlmostEqual(self.pad[name], hand, delta=0.05, msg=name)


class WorstOfSupplies(unittest.TestCase):
    """Each stand-in pair gives the two supplies' parts in opposite orders."""

    @classmethod
    def setUpClass(cls):
        cls.sp, cls.sp_parts, cls.noise, cls.idd = {}, {}, {}, {}
        for kind in ("resistor", "resonant"):
            folder = scratch(cls)
            cls.sp[kind] = run_bench("sp.sp", f"supply_{kind}.sp", folder)
            cls.sp_parts[kind] = parts(folder)
            cls.noise[kind] = run_bench("noise.sp", f"noise_{kind}.sp", scratch(cls))
        for case in ("narrow_ideal", "wide_supplied"):
            cls.idd[case] = run_bench("sp.sp", f"idd_{case}.sp", scratch(cls))

    def assertPicked(self, name, values, worse, tolerance):
        """Asserts that the pair's parts are in opposite orders and that each figure is the worse part."""
        orders = []
        for kind, (ideal, supplied, figure) in values.items():
            self.assertGreater(abs(ideal - supplied), 10 * tolerance, msg=f"{name} on {kind}: parts too close")
            orders.append(ideal < supplied)
            self.assertAlmostEqual(figure, worse(ideal, supplied), delta=tolerance, msg=f"{name} on {kind}")
        self.assertNotEqual(orders[0], orders[1], msg=f"{name}: both stand-ins give the same order")

    def assertSpPicked(self, name, worse, tolerance):
        values = {kind: (found["ideal"][name], found["supplied"][name], self.sp[kind][name])
                  for kind, found in self.sp_parts.items()}
        self.assertPicked(name, values, worse, tolerance)

    def assertStabilityPicked(self, name):
        values = {kind: (figures[f"{name}_ideal"], figures[f"{name}_supplied"], figures[name])
                  for kind, figures in self.sp.items()}
        self.assertPicked(name, values, min, 1e-8)

    def test_touchstone_matches_printed_parts(self):
        for kind, figures in self.sp.items():
            ideal = self.sp_parts[kind]["ideal"]
            self.assertAlmostEqual(ideal["s21_db"], figures["s21_ideal_db"], delta=1e-4, msg=kind)
            self.assertAlmostEqual(ideal["s11_db"], figures["s11_ideal_db"], delta=1e-4, msg=kind)
            self.assertAlmostEqual(ideal["bw_ratio"], figures["bw_ratio_ideal"], delta=1e-5, msg=kind)

    def test_nf_db(self):
        values = {kind: (figures["nf_ideal_db"], figures["nf_supplied_db"], figures["nf_db"])
                  for kind, figures in self.noise.items()}
        self.assertPicked("nf_db", values, max, 1e-6)

    def test_nf_parts_against_hand(self):
        capacitor = 0.2533030e-12
        for supply, name in (("ideal", "nf_ideal_db"), ("supplied", "nf_supplied_db")):
            resistor = 50 + supply_z(supply, CENTRE)
            resonant = resistor + 1 / (2j * math.pi * CENTRE * capacitor)
            self.assertAlmostEqual(self.noise["resistor"][name], noise_figure_db(50, resistor), delta=1e-4)
            self.assertAlmostEqual(self.noise["resonant"][name], noise_figure_db(50, resonant), delta=1e-4)

    def test_s21_db(self):
        self.assertSpPicked("s21_db", min, 1e-4)

    def test_s11_db(self):
        self.assertSpPicked("s11_db", max, 1e-4)

    def test_s22_db(self):
        self.assertSpPicked("s22_db", max, 1e-4)

    def test_s12_db(self):
        self.assertSpPicked("s12_db", max, 1e-4)

    def test_bw_ratio(self):
        self.assertSpPicked("bw_ratio", min, 1e-5)

    def test_k_narrow(self):
        self.assertStabilityPicked("k_narrow")

    def test_b1_narrow(self):
        self.assertStabilityPicked("b1_narrow")

    def test_k_wide(self):
        self.assertStabilityPicked("k_wide")

    def test_b1_wide(self):
        self.assertStabilityPicked("b1_wide")

    def test_idd_ma(self):
        # A 240 ohm resistor and a current that falls with WIDE, against a
        # current that rises with WIDE and as VDD falls (i = k (2.4 - V(VDD)) / 1.2).
        # Through 0.2 ohm the second one settles at k / (1 - k R / 1.2).
        def resistive(supply, mode):
            resistance = SUPPLY_R if supply == "supplied" else 0
            fixed = 1e-3 if mode == "narrow" else 0
            return 1000 * (fixed + (VDD - resistance * fixed) / (240 + resistance))

        def rising(supply, mode):
            k = 4e-3 + (1e-3 * VDD if mode == "wide" else 0)
            return 1000 * (k / (1 - k * SUPPLY_R / 1.2) if supply == "supplied" else k)

        points = [(supply, mode) for supply in ("ideal", "supplied") for mode in ("narrow", "wide")]
        for case, hand, greatest in (("narrow_ideal", resistive, ("ideal", "narrow")),
                                     ("wide_supplied", rising, ("supplied", "wide"))):
            values = {point: hand(*point) for point in points}
            self.assertEqual(max(values, key=values.get), greatest)
            runner_up = sorted(values.values())[-2]
            self.assertGreater(values[greatest] - runner_up, 1e-3)
            self.assertAlmostEqual(self.idd[case]["idd_ma"], values[greatest], delta=1e-6, msg=case)


class Bandwidth(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = scratch(cls)
        cls.tank = run_bench("sp.sp", "tank.sp", cls.folder)
        cls.tank_low = run_bench("sp.sp", "tank_low.sp", scratch(cls))
        cls.void = {}
        for stand_in in ("low_pass.sp", "high_pass.sp"):
            log, code = simulate((BENCHES / "sp.sp").read_text(), stand_in, scratch(cls))
            cls.void[stand_in] = (log, code)

    def hand(self, conductance):
        return conductance / (2 * math.pi * TANK_C)

    def test_loaded_q(self):
        omega = 2 * math.pi * CENTRE
        self.assertAlmostEqual(1 / (omega * math.sqrt(TANK_L * TANK_C)), 1.0, places=6)
        self.assertAlmostEqual(omega * TANK_C / (PORTS_G + TANK_G), 6.0, places=4)

    def test_narrow_bandwidth(self):
        hand = self.hand(PORTS_G + TANK_G)
        self.assertAlmostEqual(self.tank["bw_narrow_ghz"] * 1e9 / hand, 1.0, delta=0.01)

    def test_wide_bandwidth(self):
        hand = self.hand(PORTS_G + TANK_G + WIDE_G)
        self.assertAlmostEqual(self.tank["bw_wide_ghz"] * 1e9 / hand, 1.0, delta=0.01)

    def test_ratio(self):
        hand = (PORTS_G + TANK_G + WIDE_G) / (PORTS_G + TANK_G)
        self.assertAlmostEqual(self.tank["bw_ratio"] / hand, 1.0, delta=0.01)
        self.assertAlmostEqual(self.tank["bw_ratio_ideal"] / hand, 1.0, delta=0.01)

    def test_band_holds_81_points_with_both_edges(self):
        frequency, _ = touchstone(self.folder / "lna10g_narrow_ideal.s2p")
        band = frequency[in_band(frequency)]
        self.assertEqual(len(band), 81)
        self.assertAlmostEqual(band[0], BAND[0], delta=1)
        self.assertAlmostEqual(band[-1], BAND[1], delta=1)

    def assertWorstAtEdge(self, figures, inductance, edge):
        """The worst in-band S11 is the one at the edge, and both grid neighbours would read differently."""
        hand = tank_s11_db(edge, inductance)
        for step in (-25e6, 25e6):
            self.assertGreater(abs(tank_s11_db(edge + step, inductance) - hand), 0.05)
        self.assertAlmostEqual(figures["s11_ideal_db"], hand, delta=1e-3)
        self.assertAlmostEqual(figures["s11_db"], hand, delta=1e-3)

    def test_s11_worst_at_lower_edge(self):
        self.assertWorstAtEdge(self.tank, TANK_L, BAND[0])

    def test_s11_worst_at_upper_edge(self):
        self.assertWorstAtEdge(self.tank_low, TANK_LOW_L, BAND[1])

    def assertVoid(self, stand_in):
        log, code = self.void[stand_in]
        self.assertTrue(error_lines(log) or code, msg=f"{stand_in} ran without an error")

    def assertNoRatio(self, stand_in):
        log, _ = self.void[stand_in]
        self.assertNotIn("bw_ratio", printed(log))

    def test_no_lower_edge_voids_run(self):
        self.assertVoid("low_pass.sp")
        self.assertIn("Error: no lower -3 dB edge", self.void["low_pass.sp"][0])

    def test_no_lower_edge_prints_no_ratio(self):
        self.assertNoRatio("low_pass.sp")

    def test_no_upper_edge_voids_run(self):
        self.assertVoid("high_pass.sp")
        self.assertIn("Error: no upper -3 dB edge", self.void["high_pass.sp"][0])

    def test_no_upper_edge_prints_no_ratio(self):
        self.assertNoRatio("high_pass.sp")


class Harness(unittest.TestCase):
    def test_error_line_fails(self):
        with tempfile.TemporaryDirectory(prefix="bench_") as folder:
            with self.assertRaisesRegex(AssertionError, "exit 1, \\['Error: no lower -3 dB edge"):
                run_bench("sp.sp", "low_pass.sp", Path(folder))

    def test_missing_figure_fails(self):
        deck = (BENCHES / "noise.sp").read_text()
        cut = deck.replace("print nf_db nf_ideal_db", "print nf_ideal_db")
        self.assertNotEqual(cut, deck)
        with tempfile.TemporaryDirectory(prefix="bench_") as folder:
            with self.assertRaisesRegex(AssertionError, "printed no nf_db"):
                run_bench("noise.sp", "through.sp", Path(folder), deck_text=cut)



class CouplingCarried(unittest.TestCase):
    """The spirals' K lines reach every bench of the block, and ngspice takes them."""

    CONFIG = ROOT / "signoff" / "lna10g.toml"
    COUPLING = "netlist/lna10g.coupling.spice"

    def test_configuration_includes_the_coupling(self):
        import tomllib
        spice = tomllib.loads(self.CONFIG.read_text())["spice"]
        self.assertIn(self.COUPLING, spice["include"])

    def test_every_bench_names_the_block_xdut(self):
        import tomllib
        benches = tomllib.loads(self.CONFIG.read_text())["bench"]
        self.assertEqual(len(benches), 5)
        for bench in benches:
            text = (ROOT / bench["deck"]).read_text()
            self.assertEqual(len(re.findall(r"^xdut\s.*\blna10g\s*$", text, re.M)), 1, bench["deck"])

    def input_impedance(self, coupling, folder):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
        deck = [
            "input impedance of the block at 10 GHz, tt, 27 C, 1.2 V",
            f".lib {kit}/models/cornerMOSlv.lib mos_tt",
            f".lib {kit}/models/cornerRES.lib res_typ",
            f".lib {kit}/models/cornerCAP.lib cap_typ",
            ".temp 27",
            f".include {ROOT}/models/inductor2.lib",
            f".include {ROOT}/netlist/lna10g.spice",
            *([f".include {coupling}"] if coupling else []),
            "xdut rfin rfout 0 vdd 0 lna10g",
            "vdd vdd 0 1.2",
            "vin rfin 0 dc 0 ac 1",
            "rload rfout 0 50",
            ".control",
            "ac lin 1 10g 10g",
            "let zin = v(rfin) / -i(vin)",
            "let zin_re = real(zin)",
            "let zin_im = imag(zin)",
            "print zin_re zin_im",
            ".endc",
            ".end",
        ]
        (folder / "run.sp").write_text("\n".join(deck) + "\n")
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit}/osdi/psp103.osdi\n"
                                           f"osdi {kit}/osdi/r3_cmc.osdi\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        log = done.stdout + done.stderr
        self.assertEqual(done.returncode, 0, log[-500:])
        self.assertEqual(error_lines(log), [], log[-500:])
        figures = printed(log)
        return complex(figures["zin_re"], figures["zin_im"])

    def test_ngspice_takes_the_coupling_and_it_moves_the_input(self):
        with tempfile.TemporaryDirectory() as folder:
            alone = self.input_impedance(None, Path(folder))
            coupled = self.input_impedance(ROOT / self.COUPLING, Path(folder))
        self.assertGreater(abs(coupled - alone), 0.1)
        self.assertLess(abs(coupled - alone), 10.0)

    def test_a_bench_instance_of_another_name_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = (ROOT / self.COUPLING).read_text().replace("l.xdut.", "l.xblock.")
            other = Path(folder) / "other.spice"
            other.write_text(text)
            with self.assertRaises(AssertionError):
                self.input_impedance(other, Path(folder))

if __name__ == "__main__":
    unittest.main()
