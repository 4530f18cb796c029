# Deliberate test failure: one subtest of test_cells fails on purpose, so
# that tests/runner.test can show that tests/all.tcl names it and fails.
import unittest


class Planted(unittest.TestCase):
    def test_cells(self):
        for cell in ("a", "b", "c"):
            with self.subTest(cell=cell):
                self.assertNotEqual(cell, "b")

    def test_plain(self):
        self.assertEqual(1 + 1, 2)


if __name__ == "__main__":
    unittest.main()
