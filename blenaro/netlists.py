"""Readers of the netlists and the sequencer that the model takes its structure from."""

import re

from blenaro import MeasurementError

TAPS = 3
TAPS_WIDE = 2

SCALES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    suffix = match[2].lower()
    if not suffix:
        return float(match[1])
    for name, scale in SCALES.items():
        if suffix.startswith(name):
            return float(match[1]) * scale
    raise MeasurementError(f"'{text}' has an unknown scale")


def subcircuit(text, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$(.*?)^\.ends", joined, re.S)
    if not match:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    ports = match[1].split()
    body = [line.split() for line in match[2].splitlines() if line.strip() and not line.startswith("*")]
    return ports, body


def _sizes(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def _string_index(node, units):
    match = re.fullmatch(r"s(\d+)", node.lower())
    if match and int(match[1]) <= units:
        return int(match[1])
    return None


def read_array(text, name="feedback_array", taps=TAPS):
    """Taps, capacitors and wiring of a feedback array's netlist.

    The string's nodes are s0 (WE) to sN (VOUT). Cf is the cap_cmim from s0
    to sN, and each other cap_cmim to sN is a grading capacitor at its tap;
    a capacitor may come as pieces in parallel, each (l, w) listed under its
    tap; the array must have as many taps as the model gives that string. Wiring
    capacitors are summed to the substrate, to VOUT and across units.
    """
    ports, body = subcircuit(text, name)
    string = [node for node in ports if re.fullmatch(r"s\d+", node.lower())]
    units = len(string) - 1
    if units < 2 or [f"s{k}" for k in range(units + 1)] != [node.lower() for node in string]:
        raise MeasurementError(f"the {name} ports are not s0 to sN in order")
    substrate = [node for node in ports if node.lower() not in {node.lower() for node in string}]
    if len(substrate) != 1:
        raise MeasurementError(f"the {name} has {len(substrate)} ports beside the string, not one")
    substrate = substrate[0].lower()

    array = {"units": units, "mim": {}, "wire_to_substrate": 0.0, "wire_to_output": 0.0,
             "wire_across_unit": 0.0, "wire_other": 0.0}
    for words in body:
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise MeasurementError(f"capacitor line '{' '.join(words)}' is short")
            first, second = (_string_index(node, units) for node in words[1:3])
            farad = spice_number(words[3])
            nodes = {words[1].lower(), words[2].lower()}
            if substrate in nodes and (first is not None or second is not None):
                if (first if first is not None else second) < units:
                    array["wire_to_substrate"] += farad
            elif first is not None and second is not None and units in (first, second) and min(first, second) > 0:
                array["wire_to_output"] += farad
            elif first is not None and second is not None and abs(first - second) == 1:
                array["wire_across_unit"] += farad
            else:
                array["wire_other"] += farad
        elif kind == "x" and len(words) >= 4 and words[3].lower() == "cap_cmim":
            first, second = (_string_index(node, units) for node in words[1:3])
            if units not in (first, second) or first is None or second is None:
                raise MeasurementError(f"cap_cmim '{words[0]}' does not join a string node to VOUT")
            tap = min(first, second)
            size = _sizes(words[4:])
            if "l" not in size or "w" not in size:
                raise MeasurementError(f"cap_cmim '{words[0]}' has no l and w")
            array["mim"].setdefault(tap, []).append((size["l"], size["w"]))
    if 0 not in array["mim"]:
        raise MeasurementError(f"no Cf (cap_cmim from s0 to VOUT) in the {name}")
    found = sorted(tap for tap in array["mim"] if tap > 0)
    if len(found) != taps:
        raise MeasurementError(f"{len(found)} grading taps in the {name}, the model has {taps}")
    taps = found
    array["taps"] = taps
    return array


def wiring_cards(array, suffix=""):
    """Wiring capacitance across a unit, and from a node to the substrate and to VOUT, on average."""
    units = array["units"]
    return {"cunit" + suffix: array["wire_across_unit"] / units,
            "cwire" + suffix: array["wire_to_substrate"] / units,
            "cwout" + suffix: array["wire_to_output"] / (units - 1)}


def read_well(text):
    """Width and length of the wells' ddnwpsub in a feedback network, which must all be of one size."""
    sizes = set(re.findall(r"(?im)^x\S*\s+\S+\s+\S+\s+ddnwpsub\s+w=(\S+)\s+l=(\S+)", text))
    if not sizes:
        raise MeasurementError("no ddnwpsub well in the feedback network")
    if len(sizes) > 1:
        raise MeasurementError(f"the feedback network's wells come in {len(sizes)} sizes")
    return sizes.pop()


def _chain(start, stop, edges, ends, ports, used):
    """Indices of the rhigh in one series chain from start to stop."""
    chain, node = [], start
    while True:
        onward = [index for index in ends.get(node, []) if index not in used]
        if node != start:
            if node == stop:
                return chain
            if node in ports:
                raise MeasurementError(f"the rhigh chain from {start} meets the port {node}")
        if len(onward) != 1:
            raise MeasurementError(f"the rhigh chain from {start} branches or stops at {node}")
        used.add(onward[0])
        chain.append(onward[0])
        first, second = edges[onward[0]]
        node = second if node == first else first


def read_divider(text):
    """The (w, l) of each rhigh in R1 (out to inn) and in R2 (inn to vg) of range_divider."""
    ports, body = subcircuit(text, "range_divider")
    ports = [port.lower() for port in ports]
    if ports != ["out", "inn", "vg", "vss"]:
        raise MeasurementError(f"the range_divider ports are {' '.join(ports)}, not out inn vg vss")

    # rhigh units with their ends apart; the dummies are shorted
    edges, ends, sizes = [], {}, []
    for words in body:
        if len(words) < 5 or words[4].lower() != "rhigh":
            continue
        first, second = words[1].lower(), words[2].lower()
        if first == second:
            continue
        size = _sizes(words[5:])
        if "w" not in size or "l" not in size:
            raise MeasurementError(f"rhigh '{words[0]}' has no w and l")
        spice_number(size["w"])
        spice_number(size["l"])
        sizes.append((size["w"], size["l"]))
        ends.setdefault(first, []).append(len(edges))
        ends.setdefault(second, []).append(len(edges))
        edges.append((first, second))
    if not edges:
        raise MeasurementError("no rhigh unit in the range_divider")

    used = set()
    r1 = _chain("out", "inn", edges, ends, set(ports), used)
    r2 = _chain("inn", "vg", edges, ends, set(ports), used)
    if len(used) != len(edges):
        raise MeasurementError(f"{len(edges) - len(used)} rhigh units lie outside R1 and R2")
    return {"r1": [sizes[index] for index in r1], "r2": [sizes[index] for index in r2]}


def read_placement(text, cells, parent="blenaro_core"):
    """The instance line of each cell in the parent, lower case, one instance a cell."""
    _, body = subcircuit(text, parent)
    placement = {}
    for words in body:
        if words[0][0].lower() != "x":
            continue
        nodes = [word.lower() for word in words if "=" not in word]
        if nodes[-1] in cells:
            if nodes[-1] in placement:
                raise MeasurementError(f"{parent} places {nodes[-1]} twice")
            placement[nodes[-1]] = [word.lower() for word in words]
    missing = [cell for cell in cells if cell not in placement]
    if missing:
        raise MeasurementError(f"{parent} does not place {', '.join(missing)}")
    return placement


def read_cycles(text):
    """The sequencer's phase lengths in clock cycles, from its parameters."""
    cycles = {}
    for name in ("BIAS_CYCLES", "FOLLOW_CYCLES", "SETTLE_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise MeasurementError(f"no parameter {name} in the sequencer")
        cycles[name.split("_")[0].lower()] = int(match[1])
    return cycles
