import re
import shutil
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from test_poles import KIT, spice  # noqa: E402

SCRATCH = ROOT / "build" / "tests" / "input_match"


def reflection(folder):
    """The worst S11 from 9 to 11 GHz that the sp bench printed, in dB."""
    found = re.findall(r"^s11_db = (\S+)$", (Path(folder) / "run.log").read_text(), re.M)
    if len(found) != 1:
        raise RuntimeError(f"the sp bench in {folder} printed {len(found)} values of s11_db, one is expected")
    return float(found[0])


# BENCH AT TT
# The project's sp bench on the written netlist at tt, 27 C, 1.2 V, which
# holds the match with margin (-12.2 dB), so that a fault in the values that
# both the netlist and the layout take, such as M1 drawn at half width, is
# caught on the schematic while the extraction still misses the row.
class Bench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if shutil.which("ngspice") is None:
            raise RuntimeError("ngspice is not on the PATH")
        if not (KIT / "models" / "cornerMOSlv.lib").is_file():
            raise RuntimeError(f"missing {KIT / 'models' / 'cornerMOSlv.lib'}")
        SCRATCH.mkdir(parents=True, exist_ok=True)

    def test_block_matches(self):
        folder = spice(SCRATCH / "block", ROOT / "netlist" / "lna10g.spice", (ROOT / "benches" / "sp.sp").read_text())
        self.assertLessEqual(reflection(folder), -10.0)


class Reading(unittest.TestCase):
    def write(self, text):
        folder = SCRATCH / "reading"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(text)
        return folder

    def test_value(self):
        self.assertEqual(reflection(self.write("s21_db = 11.7\ns11_db = -1.22e+01\n")), -12.2)

    def test_missing_value(self):
        with self.assertRaisesRegex(RuntimeError, "printed 0 values"):
            reflection(self.write("s21_db = 11.7\n"))

    def test_garbled_value(self):
        with self.assertRaises(ValueError):
            reflection(self.write("s11_db = -12.2dB\n"))

    def test_missing_log(self):
        with self.assertRaises(FileNotFoundError):
            reflection(SCRATCH / "absent")


if __name__ == "__main__":
    unittest.main()
