"""Resistance of the narrow-mode tank loop in our extraction of LNA10G.

usage: wiring.py NETLIST [FINGER_OHM]

The loop runs from Ltank's tank terminal through M3 to Ctank's VDD plate.
Its wire resistors are read from the extraction, and each of M3's finger
instances (gate on gate3) stands in as FINGER_OHM over its m between its
drain and source. The default is M3's on-resistance at tt, 27 C, 1.2 V
(1.65 ohm for its 600 fingers in the sizing's table), one finger.
"""

import sys
from pathlib import Path

import numpy as np

from own import ExtractionError as WiringError, base, number

SWITCH_GATE = "gate3"
FINGER_OHM = 1.65 * 600


def elements(lines):
    """Netlist lines without comments, dot lines and continuation."""
    kept = []
    for line in lines:
        line = line.split("$")[0].strip()
        if line and not line.startswith(("*", ".", "+")):
            kept.append(line.split())
    return kept


def switch_fingers(words, gate):
    """The finger count of a transistor line whose gate is on the gate net, or 0."""
    if words[0][0] not in "Xx" or len(words) < 6 or words[5] != "sg13_lv_pmos" or base(words[2]) != gate:
        return 0
    return next((int(number(word[2:])) for word in words[6:] if word.startswith("m=")), 1)


def fingers(lines, gate=SWITCH_GATE):
    return sum(switch_fingers(words, gate) for words in elements(lines))


def network(lines, finger_ohm=FINGER_OHM, gate=SWITCH_GATE):
    """[(node, node, ohm)]: every resistor, and each finger instance on the gate net as a resistor."""
    if finger_ohm <= 0:
        raise WiringError(f"a finger of {finger_ohm} ohm is no resistor")
    edges, held = [], 0
    for words in elements(lines):
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise WiringError(f"cannot read the resistor '{' '.join(words)}'")
            value = number(words[3])
            if value <= 0:
                raise WiringError(f"the resistor {words[0]} is not above zero")
            edges.append((words[1], words[2], value))
        elif switch_fingers(words, gate):
            count = switch_fingers(words, gate)
            edges.append((words[1], words[3], finger_ohm / count))
            held += count
    if not held:
        raise WiringError(f"no finger has its gate on {gate}")
    return edges


def resistance(edges, first, second):
    """Resistance (ohm) between two nodes of a resistor network."""
    nodes = sorted({node for one, other, _ in edges for node in (one, other)})
    for node in (first, second):
        if node not in nodes:
            raise WiringError(f"no resistor touches {node}")
    if first == second:
        return 0.0
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for one, other, value in edges:
        if one == other:
            continue
        i, j = index[one], index[other]
        matrix[i, i] += 1.0 / value
        matrix[j, j] += 1.0 / value
        matrix[i, j] -= 1.0 / value
        matrix[j, i] -= 1.0 / value

    # only the part of the network that holds first
    reached, stack = {index[first]}, [index[first]]
    while stack:
        row = stack.pop()
        for column in np.nonzero(matrix[row])[0]:
            if column not in reached:
                reached.add(int(column))
                stack.append(int(column))
    if index[second] not in reached:
        raise WiringError(f"{first} and {second} are not joined by the network")
    kept = sorted(reached - {index[second]})
    current = np.zeros(len(kept))
    current[kept.index(index[first])] = 1.0
    voltages = np.linalg.solve(matrix[np.ix_(kept, kept)], current)
    return float(voltages[kept.index(index[first])])


def terminals(lines):
    """(Ltank's tank terminal, Ctank's VDD plate) of the extraction."""
    tank = [words[2] for words in elements(lines) if words[0].upper() == "XLTANK"]
    plates = [words[2] for words in elements(lines)
              if words[0][0] in "Xx" and len(words) > 3 and words[3] == "cap_cmim"
              and base(words[1]) == "drain2" and base(words[2]) == "VDD"]
    if len(tank) != 1:
        raise WiringError(f"{len(tank)} XLTANK lines, one is expected")
    if len(plates) != 1:
        raise WiringError(f"{len(plates)} capacitors from drain2 to VDD, Ctank alone is expected")
    return tank[0], plates[0]


def loop(lines, finger_ohm=FINGER_OHM):
    """{loop, channel, wiring} in ohm: the whole loop, M3's fingers alone, and what the wiring adds."""
    edges = network(lines, finger_ohm)
    first, second = terminals(lines)
    whole = resistance(edges, first, second)
    channel = finger_ohm / fingers(lines)
    return {"loop": whole, "channel": channel, "wiring": whole - channel}


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__.strip().splitlines()[2])
    path = Path(argv[1])
    try:
        if not path.is_file():
            raise WiringError(f"no netlist at {path}")
        finger_ohm = number(argv[2]) if len(argv) == 3 else FINGER_OHM
        figures = loop(path.read_text().splitlines(), finger_ohm)
    except WiringError as error:
        raise SystemExit(f"wiring: {error}")
    for key in ("loop", "channel", "wiring"):
        print(f"{key} = {figures[key]:.4f}")


if __name__ == "__main__":
    main(sys.argv)
