import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
SCHEMATIC = ROOT / "netlist" / "lna10g.spice"
EXTRACTED = ROOT / "build" / "extract" / "lna10g.spice"
DEVICE = "XM2"
MODEL = "sg13_lv_nmos"

FREQUENCY = 1e6                                      # Hz, low enough that the channel adds no loss term
BIASES = {"0v1": 0.1, "0v6": 0.6, "1v1": 1.1}        # V on the drain
LOW, MIDDLE, HIGH = "0v1", "0v6", "1v1"
LIMIT = 0.05                                         # on the junction change, schematic against extracted

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CapacitanceError(Exception):
    pass


# NETLISTS
def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise CapacitanceError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def statements(path):
    """Word lists of a netlist's lines, with continuation lines joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path}: no such file")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return [line.split() for line in joined]


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def base(net):
    return net.split("__")[0]


def schematic_device(path=SCHEMATIC, name=DEVICE):
    lines = [words for words in statements(path) if words[0] == name]
    if len(lines) != 1:
        raise CapacitanceError(f"{path}: {len(lines)} lines for {name}, exactly one is needed")
    words = lines[0]
    if len(words) < 6 or words[5] != MODEL:
        raise CapacitanceError(f"{path}: {name} is not a {MODEL}")
    values = parameters(words[6:])
    missing = [key for key in ("w", "l", "ng") if key not in values]
    if missing:
        raise CapacitanceError(f"{path}: {name} has no {', '.join(missing)}")
    return {"name": name, "drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "values": values, "words": words}


def fingers(path, device):
    """Extracted finger instances of a schematic device, each with its drain and source side and its count.

    A finger belongs to the device when its gate's base net is the device's gate. Magic may write
    either diffusion first, so the side whose base net is the device's drain is taken as the drain.
    Our extraction writes like fingers as one instance with m, which counts m fingers.
    """
    found = []
    for words in statements(path):
        if not words[0].upper().startswith("X") or len(words) < 6 or words[5] != MODEL:
            continue
        if base(words[2]) != device["gate"]:
            continue
        values = parameters(words[6:])
        first, second = base(words[1]), base(words[3])
        if (first, second) == (device["drain"], device["source"]):
            drain, source = ("ad", "pd"), ("as", "ps")
        elif (first, second) == (device["source"], device["drain"]):
            drain, source = ("as", "ps"), ("ad", "pd")
        else:
            raise CapacitanceError(f"{path}: {words[0]} has gate {words[2]} but sits between {words[1]} and {words[3]}")
        missing = [key for key in ("ad", "pd", "as", "ps", "w", "l") if key not in values]
        if missing:
            raise CapacitanceError(f"{path}: {words[0]} has no {', '.join(missing)}")
        found.append({
            "words": words,
            "drain_first": first == device["drain"],
            "drain_area": number(values[drain[0]]),
            "drain_perimeter": number(values[drain[1]]),
            "source_area": number(values[source[0]]),
            "source_perimeter": number(values[source[1]]),
            "width": number(values["w"]),
            "count": number(values.get("m", "1")),
        })
    if not found:
        raise CapacitanceError(f"{path}: no {MODEL} finger has its gate on {device['gate']}")
    return found


def geometry(found):
    """Summed drain and source diffusion of a finger array."""
    keys = ("drain_area", "drain_perimeter", "source_area", "source_perimeter", "width")
    return {key: sum(finger[key] * finger.get("count", 1) for finger in found) for key in keys}


# DECKS
def deck(title, devices):
    lines = [
        title,
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
        ".temp 27",
        "",
        "* DEVICE",
        *devices,
        "",
        "* SOURCES",
        f"vdrain d 0 dc {BIASES[LOW]} ac 1",
        "vgate g 0 0",
        "vsource s 0 0",
        "vbulk b 0 0",
        "",
        ".control",
    ]
    # The current of vdrain flows into its positive node, so the device draws minus that current.
    for name, volts in BIASES.items():
        lines += [
            f"* DRAIN AT {volts} V",
            f"alter vdrain dc = {volts}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let cdrain_{name} = -imag(i(vdrain)) / (2 * pi * {FREQUENCY:g})",
            f"print cdrain_{name}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def schematic_deck(device):
    line = f"x{device['name'].lower()} d g s b {MODEL} " + " ".join(device["words"][6:])
    return deck(f"drain capacitance of {device['name']}, schematic", [line])


# Our extraction gives the fingers rfmode 1 for their gate resistance, and
# rfmode 1 also changes the model's junction and fringe, by 13.8 % in M2's
# junction change on the tree where it was added. The fingers run in the
# schematic's rfmode 0 here, so that the comparison is of the finger form
# against the single instance alone.
def extracted_deck(found, name=DEVICE):
    lines = []
    for finger in found:
        words = finger["words"]
        order = "d g s b" if finger["drain_first"] else "s g d b"
        lines.append(f"{words[0]} {order} {MODEL} " + " ".join(word for word in words[6:]
                                                            if not word.startswith("rfmode=")))
    return deck(f"drain capacitance of {name}, extracted fingers", lines)


# RUNS
def figures(log, names=tuple(f"cdrain_{name}" for name in BIASES)):
    read = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", log, re.M):
        try:
            read[name] = float(value)
        except ValueError:
            raise CapacitanceError(f"{name} = {value} is not a number") from None
    missing = [name for name in names if name not in read]
    if missing:
        raise CapacitanceError(f"ngspice printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(read[name]) or read[name] <= 0:
            raise CapacitanceError(f"{name} = {read[name]:g} F is not a positive capacitance")
    return {name: read[name] for name in names}


def simulate(text, folder):
    """Capacitances printed by one deck, run in its own folder with one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set numdgt=10",
        f"osdi {KIT}/osdi/psp103.osdi",
        f"osdi {KIT}/osdi/psp103_nqs.osdi",
        "",
    ]))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    # ngspice -b can end with status 0 after an error, so the log decides too.
    errors = [line.strip() for line in log.splitlines() if re.search(r"(?i)\berror\b", line)]
    if done.returncode or errors:
        raise CapacitanceError(f"ngspice failed in {folder}: {errors[:1] or done.returncode}")
    return figures(log)


# FIGURES
def junction_change(capacitances):
    """Fall of the drain capacitance from the low to the high drain bias, which is the junction's alone."""
    change = capacitances[f"cdrain_{LOW}"] - capacitances[f"cdrain_{HIGH}"]
    if not change > 0:
        raise CapacitanceError(f"the drain capacitance does not fall with the drain bias ({change:g} F)")
    return change


def deviation(first, second):
    """Worst relative difference of two positive values, taken against either, so the order does not matter."""
    for value in (first, second):
        if not (math.isfinite(value) and value > 0):
            raise CapacitanceError(f"{value:g} is not a positive finite value")
    return max(abs(first / second - 1), abs(second / first - 1))


def agrees(first, second, limit=LIMIT):
    return deviation(first, second) <= limit


def compare(schematic=SCHEMATIC, extracted=EXTRACTED, folder=None, name=DEVICE):
    """Drain capacitances of a device in both views, and how far their junction changes differ."""
    device = schematic_device(schematic, name)
    found = fingers(extracted, device)
    with tempfile.TemporaryDirectory(prefix="drain_capacitance_") as scratch:
        where = Path(folder or scratch)
        drawn = simulate(schematic_deck(device), where / "schematic")
        laid = simulate(extracted_deck(found, name), where / "extracted")
    result = {"fingers": round(sum(finger["count"] for finger in found))}
    for key, value in drawn.items():
        result[f"{key}_schematic"] = value
    for key, value in laid.items():
        result[f"{key}_extracted"] = value
    result["junction_schematic"] = junction_change(drawn)
    result["junction_extracted"] = junction_change(laid)
    result["junction_ratio"] = result["junction_extracted"] / result["junction_schematic"]
    result["junction_deviation"] = deviation(result["junction_schematic"], result["junction_extracted"])
    result["whole_ratio"] = result[f"cdrain_{MIDDLE}_extracted"] / result[f"cdrain_{MIDDLE}_schematic"]
    result["agrees"] = int(result["junction_deviation"] <= LIMIT)
    return result


def main():
    schematic = Path(sys.argv[1]) if len(sys.argv) > 1 else SCHEMATIC
    extracted = Path(sys.argv[2]) if len(sys.argv) > 2 else EXTRACTED
    try:
        result = compare(schematic, extracted)
    except CapacitanceError as problem:
        print(f"drain_capacitance: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
