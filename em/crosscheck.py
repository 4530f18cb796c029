"""Converts every solved table a second time with scikit-rf and compares the series inductance with em/reduce.py.

usage: crosscheck.py RESULTS_FOLDER
"""

import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reduce  # noqa: E402

TOLERANCE = 1e-6  # relative


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[2])
    tables = sorted(Path(argv[1]).glob("*/port-S.csv"))
    if not tables:
        raise SystemExit(f"em crosscheck: no solved tables under {argv[1]}")
    for table in tables:
        hertz, s = reduce.read_palace(table)
        ours = reduce.series(hertz, reduce.admittance(s))[0]
        network = skrf.Network(frequency=skrf.Frequency.from_f(hertz, unit="hz"), s=s, z0=reduce.Z0)
        theirs = (-1 / network.y[:, 1, 0]).imag / (2 * np.pi * hertz)
        error = np.max(np.abs(ours / theirs - 1))
        if not error < TOLERANCE:
            raise SystemExit(f"em crosscheck: {table.parent.name}: series L differs from scikit-rf by {error:.2e}")
        print(f"em crosscheck: {table.parent.name}: series L agrees with scikit-rf within {error:.1e}")


if __name__ == "__main__":
    main(sys.argv)
