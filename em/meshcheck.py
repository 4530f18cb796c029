"""Prints the raw figures of one layout solved at two mesh sizes, side by side, as a Markdown table.

usage: meshcheck.py COARSE_FOLDER FINE_FOLDER
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reduce  # noqa: E402


def solved(folder):
    folder = Path(folder)
    hertz, s = reduce.read_palace(folder / "port-S.csv")
    try:
        record = json.loads((folder / "run.json").read_text())
        mesh = float(record["mesh_um"])
    except (OSError, ValueError, KeyError) as error:
        raise reduce.ReduceError(f"cannot read the run record in {folder}: {error}") from None
    y = reduce.admittance(s)
    return mesh, record, reduce.figures(hertz, y)


def table(coarse_folder, fine_folder):
    coarse_mesh, coarse_record, coarse = solved(coarse_folder)
    fine_mesh, fine_record, fine = solved(fine_folder)
    if coarse_mesh <= fine_mesh:
        raise reduce.ReduceError(f"the coarse solve has {coarse_mesh} um and the fine one {fine_mesh} um")
    lines = [f"| GHz | L at {coarse_mesh:g} um (nH) | L at {fine_mesh:g} um (nH) | change | "
             f"Q at {coarse_mesh:g} um | Q at {fine_mesh:g} um | change |",
             "|---|---|---|---|---|---|---|"]
    for ghz in reduce.TABLE_GHZ:
        (l_coarse, _, q_coarse), (l_fine, _, q_fine) = coarse[ghz], fine[ghz]
        lines.append(f"| {ghz} | {l_coarse * 1e9:.4f} | {l_fine * 1e9:.4f} | {(l_fine / l_coarse - 1) * 100:+.2f} % | "
                     f"{q_coarse:.2f} | {q_fine:.2f} | {(q_fine / q_coarse - 1) * 100:+.1f} % |")
    for mesh, record in ((coarse_mesh, coarse_record), (fine_mesh, fine_record)):
        lines.append("")
        lines.append(f"{mesh:g} um: {record.get('unknowns')} unknowns, {record.get('seconds')} s on "
                     f"{record.get('cores')} cores, {record.get('peak_gib')} GiB")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        print(table(*argv[1:]))
    except reduce.ReduceError as error:
        raise SystemExit(f"em meshcheck: {error}")


if __name__ == "__main__":
    main(sys.argv)
