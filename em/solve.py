"""Builds the Palace model of one prepared layout with gds2palace, solves it and keeps its S-parameters.

usage: solve.py PREPARED_GDS OUT_FOLDER MESH_UM CORES [AIR_UM LAST_GHZ]

Runs in the virtual environment that `make em` installs. OUT_FOLDER receives
port-S.csv (Palace's table), run.json (cores, unknowns, seconds, peak memory
of the solver ranks) and the solver's log. AIR_UM is the air between the
dielectric's edge and the absorbing boundary (default the dielectric's own
margin, 100 um) and LAST_GHZ the end of the sweep (default 60).
"""

import json
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

STACKUP = "SG13G2_FEM_200um.xml"
FIRST_GHZ, LAST_GHZ, STEP_GHZ = 1.0, 60.0, 0.5
SWEEP_TOLERANCE = 1e-3  # relative field error of the adaptive sweep
MARGIN_UM = 100
GROUND = "SUBGND"


class SolveError(Exception):
    pass


def model(prepared, folder, mesh, air=MARGIN_UM, last=LAST_GHZ):
    description = json.loads(prepared.with_suffix(".json").read_text())
    ports = simulation_setup.all_simulation_ports()
    for port in description["ports"]:
        layer = 200 + port["number"]
        ports.add_port(simulation_setup.simulation_port(
            portnumber=port["number"], voltage=1, port_Z0=50, source_layernum=layer,
            from_layername=port["metal"], to_layername=GROUND, direction="z"))

    materials, dielectrics, metals = stackup_reader.read_substrate(utilities.get_stackup_path(STACKUP))
    layers = metals.getlayernumbers()
    layers.extend(ports.portlayers)
    polygons = gds_reader.read_gds(str(prepared), layers, purposelist=[0], metals_list=metals,
                                   preprocess=True, merge_polygon_size=0)

    settings = {
        "unit": 1e-6,
        "margin": MARGIN_UM,
        "air_around": air,
        "fstart": FIRST_GHZ * 1e9,
        "fstop": last * 1e9,
        "fstep": STEP_GHZ * 1e9,
        "refined_cellsize": mesh,
        "conductor_model": "solve_inside_skin",
        "cells_per_wavelength": 10,
        "meshsize_max": 70,
        "adaptive_mesh_iterations": 0,
        "order": 2,
        "no_gui": True,
        "simulation_ports": ports,
        "materials_list": materials,
        "dielectrics_list": dielectrics,
        "metals_list": metals,
        "layernumbers": layers,
        "allpolygons": polygons,
        "sim_path": str(folder),
        "model_basename": description["cell"],
    }
    config_name, data_dir = simulation_setup.create_palace(ports.all_active_excitations(), settings)

    # The error estimator serves only adaptive mesh refinement, which is off, and
    # costs about as much as the solve itself, so its projection gets no iterations.
    config = json.loads(Path(config_name).read_text())
    config["Solver"]["Linear"]["EstimatorMaxIts"] = 0
    config["Solver"]["Driven"]["AdaptiveTol"] = SWEEP_TOLERANCE
    Path(config_name).write_text(json.dumps(config, indent=2))
    return Path(config_name), data_dir


def resident_kib(name):
    total = 0
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            status = (entry / "status").read_text()
        except OSError:
            continue
        if f"Name:\t{name}" not in status:
            continue
        for line in status.splitlines():
            if line.startswith("VmRSS:"):
                total += int(line.split()[1])
    return total


def solve(prepared, out, mesh, cores, air=MARGIN_UM, last=LAST_GHZ):
    prepared, out = Path(prepared).resolve(), Path(out).resolve()
    if not prepared.is_file() or not prepared.with_suffix(".json").is_file():
        raise SolveError(f"no prepared layout at {prepared}")
    try:
        mesh, cores, air, last = float(mesh), int(cores), float(air), float(last)
    except ValueError:
        raise SolveError(f"mesh size, cores, air and sweep end must be numbers, got {mesh}, {cores}, {air} and {last}") \
            from None
    shutil.rmtree(out, ignore_errors=True)
    folder = out / "model"
    folder.mkdir(parents=True)
    config, data_dir = model(prepared, folder, mesh, air, last)

    peak = [0]
    running = threading.Event()
    running.set()

    def watch():
        while running.is_set():
            peak[0] = max(peak[0], resident_kib("palace-real"))
            time.sleep(1)

    watcher = threading.Thread(target=watch, daemon=True)
    started = time.time()
    watcher.start()
    with open(out / "palace.log", "w") as log:
        run = subprocess.run(["palace", "--np", str(cores), config.name], cwd=folder,
                             stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    running.clear()
    watcher.join()
    seconds = time.time() - started
    text = (out / "palace.log").read_text()
    if run.returncode != 0:
        raise SolveError(f"Palace exited with {run.returncode} on {prepared.name}, see {out / 'palace.log'}")
    table = folder / data_dir / "port-S.csv"
    if not table.is_file():
        raise SolveError(f"Palace wrote no port-S.csv for {prepared.name}")
    shutil.copy(table, out / "port-S.csv")
    unknowns = [line.split()[-1] for line in text.splitlines() if "global unknowns" in line]
    record = {"cores": cores, "mesh_um": mesh, "air_um": air, "last_ghz": last, "seconds": round(seconds),
              "peak_gib": round(peak[0] / 2**20, 2),
              "unknowns": unknowns[-1] if unknowns else None}
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    shutil.rmtree(folder / data_dir, ignore_errors=True)
    for heavy in folder.glob("*.msh"):
        heavy.unlink()
    print(f"em solve: {prepared.stem} {record}")


def main(argv):
    if len(argv) not in (5, 7):
        raise SystemExit(__doc__.strip().splitlines()[2])
    try:
        solve(*argv[1:])
    except SolveError as error:
        raise SystemExit(f"em solve: {error}")


if __name__ == "__main__":
    main(sys.argv)
