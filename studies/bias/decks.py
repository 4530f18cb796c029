"""Corner decks of the bias study, written into a run folder, one folder per corner point."""
import os
import pathlib
import re
import sys
import tomllib

STUDY = pathlib.Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
LIMITS = ROOT / "signoff" / "lna10g.limits.toml"
TRADE_LENGTHS = (9.8, 10.0, 10.4, 10.6)
SECTION = re.compile(r"^\* [A-Z][A-Z0-9 '-]*$")


class DeckError(Exception):
    pass


# CORNER POINTS
# As limits::points: every corner at each temperature and supply named by a
# binding row, res and cap typical unless the corner names them.
def points(path=LIMITS):
    tables = tomllib.loads(pathlib.Path(path).read_text())
    temps, supplies = [], []
    for spec in tables.get("spec", []):
        if spec.get("stretch") or "at" not in spec:
            continue
        for temp in spec["at"].get("temp", []):
            if temp not in temps:
                temps.append(temp)
        for vdd in spec["at"].get("vdd", []):
            if vdd not in supplies:
                supplies.append(vdd)
    corners = tables.get("corner", [])
    if not corners:
        raise DeckError(f"{path} names no corner")
    found = []
    for corner in corners:
        for temp in temps or [corner["temp"]]:
            for vdd in supplies or [corner["vdd"]]:
                found.append({
                    "name": f"{corner['name']}/{temp}C/{vdd}V",
                    "process": corner["process"],
                    "res": corner.get("res", "typ"),
                    "cap": corner.get("cap", "typ"),
                    "temp": temp,
                    "vdd": vdd,
                })
    return found


def folder_name(point):
    return point["name"].replace("/", "_")


# REFERENCE VARIANTS
def replace_once(text, pattern, replacement, what):
    changed, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise DeckError(f"{what}: expected one match of '{pattern}', found {count}")
    return changed


def renamed(text, name):
    text = replace_once(text, r"^\.subckt bias_cgm VDD VSS OUT$", f".subckt {name} VDD VSS OUT", "rename")
    return replace_once(text, r"^\.ends bias_cgm$", f".ends {name}", "rename")


# The loop is broken at the gate line: every gate on ngate stays there, for
# the bench to force, and every drain or source on ngate moves to the
# returned port.
def opened(text, name):
    text = renamed(text, name)
    text = replace_once(text, rf"^\.subckt {name} VDD VSS OUT$", f".subckt {name} VDD VSS OUT ngate returned", "open")
    lines = text.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 5 and words[0][:1] in "Xx" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            for terminal in (1, 3):
                if words[terminal] == "ngate":
                    words[terminal] = "returned"
                    moved += 1
            lines[index] = " ".join(words)
    if moved < 2:
        raise DeckError(f"open: {moved} drain or source terminals on ngate, expected Mn1's and Mp2's at least")
    return "\n".join(lines) + "\n"


def without_startup(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "* START-UP"]
    if len(starts) != 1:
        raise DeckError(f"reference: expected one '* START-UP' section, found {len(starts)}")
    end = starts[0] + 1
    while end < len(lines) and lines[end].strip() and not lines[end].startswith(".ends") \
            and not SECTION.match(lines[end]):
        end += 1
    removed = [line for line in lines[starts[0]:end] if line[:1] in "Xx"]
    if not removed:
        raise DeckError("reference: the START-UP section holds no device")
    return "\n".join(lines[:starts[0]] + lines[end:]) + "\n"


def resized(text, length):
    return replace_once(text, r"^(XRS \S+ \S+ \S+ rppd w=\S+ l=)\S+u( .*)$", rf"\g<1>{length:g}u\g<2>", "resize")


def nominal_length(text):
    found = re.findall(r"^XRS .* l=(\S+)u ", text, flags=re.M)
    if len(found) != 1:
        raise DeckError(f"reference: expected one XRS line, found {len(found)}")
    return float(found[0])


# DECKS
# The template's title line comes first, then the corner's models, supply and
# includes, then the rest of the template.
def deck(template, point, models, includes):
    lines = pathlib.Path(template).read_text().splitlines()
    header = [
        f"{lines[0]} at {point['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{point['process']}",
        f".lib {models}/cornerRES.lib res_{point['res']}",
        f".lib {models}/cornerCAP.lib cap_{point['cap']}",
        f".temp {point['temp']}",
        f".param vdd={point['vdd']}",
    ] + [f".include {path}" for path in includes]
    return "\n".join(header + lines[1:]) + "\n"


def kit_folder():
    kit = tomllib.loads(LIMITS.read_text())["kit"]
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit / "libs.tech" / "ngspice"
    for name in ("models/cornerMOSlv.lib", "models/cornerRES.lib", "models/cornerCAP.lib",
                 "osdi/psp103.osdi", "osdi/psp103_nqs.osdi", "osdi/r3_cmc.osdi"):
        if not (folder / name).is_file():
            raise DeckError(f"missing kit file {folder / name}")
    return folder


def write(run):
    run = pathlib.Path(run).resolve()
    kit = kit_folder()
    reference = (STUDY / "reference.spice").read_text()
    bench = STUDY / "bench.spice"

    run.mkdir(parents=True, exist_ok=True)
    variants = {
        "reference.spice": reference,
        "reference_ramp.spice": reference + renamed(without_startup(reference), "bias_cgm_removed"),
        "reference_loop.spice": opened(reference, "bias_cgm_open")
        + opened(without_startup(reference), "bias_cgm_open_removed"),
    }
    for length in TRADE_LENGTHS:
        variants[f"reference_l{length:g}.spice"] = resized(reference, length)
    for name, text in variants.items():
        (run / name).write_text(text)

    init = "set num_threads=1\n" + "".join(
        f"osdi {kit}/osdi/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
    models = kit / "models"
    written = 0
    for point in points():
        folder = run / folder_name(point)
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(init)
        decks = {
            "op.sp": ("op.sp", [bench, run / "reference.spice"]),
            "loop.sp": ("loop.sp", [run / "reference_loop.spice"]),
            "ramp.sp": ("ramp.sp", [bench, run / "reference_ramp.spice"]),
        }
        for length in TRADE_LENGTHS:
            decks[f"trade_l{length:g}.sp"] = ("op.sp", [bench, run / f"reference_l{length:g}.spice"])
        for name, (template, includes) in decks.items():
            (folder / name).write_text(deck(STUDY / template, point, models, includes))
            written += 1
    return written


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: decks.py RUN_FOLDER")
    try:
        count = write(sys.argv[1])
    except (DeckError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"bias: {error}")
    print(f"bias: {count} decks written")
