"""Match, centre and noise of LNA10G's extraction before and after each parasitic that our extraction adds.

usage: table.py OUT_FOLDER

Builds our extraction of the block as it stood before the four additions
(Magic's capacitance with like fingers joined), then adds them one at a time:
the inductance of every route from the drawing (here as inductors in series
at each route's far end, which signoff would not take), the silicon network
under the spirals, the coupling read from the drawing, and the gate
resistance of the fingers. Each form runs centre.sp at tt, 27 C, 1.2 V and
the project's noise bench at tt and at ss, 125 C, 1.08 V, with one thread an
ngspice run. The table goes to standard output.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "extract"))

import own  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELL = "lna10g"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
STUB = ROOT / "build" / "extract" / f"{CELL}.stub.gds"
ROUTES = ROOT / "build" / "gds" / f"{CELL}.routes"
SCHEMATIC = ROOT / "netlist" / f"{CELL}.spice"
WRITTEN = ROOT / "netlist" / f"{CELL}.coupling.spice"
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.2),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 125, 1.08),
}
GATES = ("gate1", "gate2")  # as the Makefile's RF_GATES
FIGURES = ["idd_ma", "s21_db", "s11_9_db", "s11_11_db", "re_zin", "centre_ghz"]


def header(cell, coupling, corner):
    mos, res, cap, temp, vdd = CORNERS[corner]
    return "\n".join([
        f"* {cell.name} at {corner}",
        f".lib {KIT}/models/cornerMOSlv.lib {mos}",
        f".lib {KIT}/models/cornerRES.lib {res}",
        f".lib {KIT}/models/cornerCAP.lib {cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {ROOT}/models/inductor2.lib",
        f".include {cell}",
        f".include {coupling}",
        "",
    ])


def run(folder, cell, coupling, corner, deck):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(header(cell, coupling, corner) + deck.read_text().split("\n", 1)[1])
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", f"osdi {KIT}/osdi/psp103.osdi",
                                                  f"osdi {KIT}/osdi/psp103_nqs.osdi", f"osdi {KIT}/osdi/r3_cmc.osdi",
                                                  ""]))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"(?i)\berror\b", line)]
    if result.returncode or errors:
        raise SystemExit(f"table: ngspice failed in {folder}: {errors[:1] or result.returncode}")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


# ROUTES AS INDUCTORS
# Every route of the layout's list, as an inductor in series at its far end.

def with_route_inductors(path, out):
    lines = path.read_text().splitlines()
    body = [n for n, line in enumerate(lines) if line.startswith(".ends")]
    if len(body) != 1:
        raise SystemExit(f"table: {path} holds {len(body)} .ends lines")
    added = []
    for route in own.read_routes(ROUTES):
        inductance = own.route_inductance(route["segments"])
        net, far = route["net"], f"{route['net']}__far"
        kind, *rest = route["far"]
        hits = 0
        for n, line in enumerate(lines):
            words = line.split()
            if not words or words[0][0] not in "XxCc":
                continue
            if kind == "spiral" and words[0] == rest[0]:
                index = {"la": 1, "lb": 2}[rest[1]]
                spiral = rest[0][1:]
                for m, other in enumerate(lines):
                    parts = other.split()
                    if parts[:1] and re.fullmatch(rf"C{spiral}(g)?{rest[1][1]}", parts[0]) and parts[1] == net:
                        parts[1] = far
                        lines[m] = " ".join(parts)
            elif kind == "fingers" and own.transistor(line) and words[2] == rest[0]:
                index = 1 if words[1] == net else 3 if words[3] == net else None
            elif kind == "mim" and "cap_cmim" in words and words[1:3] == rest:
                index = words.index(net, 1, 3)
            else:
                continue
            if index is None or words[index] != net:
                continue
            words[index] = far
            lines[n] = " ".join(words)
            hits += 1
        if not hits:
            raise SystemExit(f"table: route {route['name']} found no far end {' '.join(route['far'])}")
        added.append(f"L{route['name']}route {far} {net} {inductance:.6g}")
    lines[body[0]:body[0]] = added
    out.write_text("\n".join(lines) + "\n")
    return out


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__.strip().splitlines()[2])
    folder = Path(argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    drawn = folder / "drawn.coupling.spice"

    def extraction(name, **options):
        path = folder / f"{name}.spice"
        own.extract(CELL, GDS, STUB, SCHEMATIC, path, **options)
        return path

    base = extraction("base", without=("silicon",), coupling=True)
    shutil.copy(base.with_suffix(".coupling.spice"), drawn)
    silicon = extraction("silicon")
    gate = extraction("gate", gates=GATES)
    signed = extraction("signed", routes=ROUTES, gates=GATES)
    forms = [
        ("before (capacitance, joined fingers)", base, WRITTEN),
        ("+ route inductance", with_route_inductors(base, folder / "routes.spice"), WRITTEN),
        ("+ silicon under the spirals", with_route_inductors(silicon, folder / "routes_silicon.spice"), WRITTEN),
        ("+ drawn coupling", folder / "routes_silicon.spice", drawn),
        ("+ gate resistance (rfmode 1 on M1 and M2)", with_route_inductors(gate, folder / "routes_gate.spice"), drawn),
        ("signed-off form (routes on spirals only)", signed, WRITTEN),
    ]
    centre = Path(__file__).resolve().parent / "centre.sp"
    noise = ROOT / "benches" / "noise.sp"
    print("| form | Idd (mA) | S21 (dB) | S11 at 9 GHz (dB) | S11 at 11 GHz (dB) | Re(Zin) (ohm) "
          "| centre (GHz) | NF tt (dB) | NF ss, 125 C, 1.08 V (dB) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for number, (name, cell, coupling) in enumerate(forms):
        figures = run(folder / f"run{number}" / "centre", cell, coupling, "tt", centre)
        nf_tt = run(folder / f"run{number}" / "noise_tt", cell, coupling, "tt", noise)["nf_ideal_db"]
        nf_ss = run(folder / f"run{number}" / "noise_ss", cell, coupling, "ss", noise)["nf_ideal_db"]
        missing = [key for key in FIGURES if key not in figures]
        if missing:
            raise SystemExit(f"table: centre.sp printed no {', '.join(missing)} for {name}")
        print(f"| {name} | {figures['idd_ma']:.3f} | {figures['s21_db']:.2f} | {figures['s11_9_db']:.2f} "
              f"| {figures['s11_11_db']:.2f} | {figures['re_zin']:.1f} | {figures['centre_ghz']:.3f} "
              f"| {nf_tt:.2f} | {nf_ss:.2f} |", flush=True)


if __name__ == "__main__":
    main(sys.argv)
