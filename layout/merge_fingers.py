#!/usr/bin/env python3
"""Merge the fingers of each array unit in Magic's extraction of a feedback array.

    python3 layout/merge_fingers.py EXTRACTED MERGED

Magic writes each finger as its own sg13_lv_pmos, 12 to a unit of
feedback_array and 108 to a unit of feedback_array_wide. The extracted narrow
array therefore holds 3,360 PSP instances against the schematic's 280, and a
transient runs about ten times slower. This script writes the same netlist
with the fingers of each unit joined into one device of the schematic's
width and finger count (the merge of parallel devices that LVS makes too),
and tells the two arrays apart by the .subckt line. The diffusion areas and
perimeters are summed on each side, so the junctions stay as drawn, and
every capacitor and every other line is copied unchanged. Any sg13_lv_pmos
line that it cannot read, a unit whose fingers do not share their gate, well
and terminals, or a count other than the generator's stops the script with
an error.
"""

import collections
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "cells"))
import feedback_gen  # noqa: E402  (the array's numbers)

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_pmos\s+(.*)$")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def params(text):
    out = {}
    for word in text.split():
        if "=" not in word:
            raise ValueError(f"unreadable parameter {word!r}")
        key, val = word.split("=", 1)
        if key in out:
            raise ValueError(f"parameter {key} given twice")
        out[key] = val
    return out


def string_of(lines):
    names = {string.name("feedback_array"): string for string in feedback_gen.STRINGS.values()}
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            if words[1] not in names:
                raise ValueError(f"subcircuit {words[1]} is none of {', '.join(sorted(names))}")
            return names[words[1]]
    raise ValueError("no .subckt line")


def merge(lines):
    string = string_of(lines)
    units = collections.OrderedDict()
    kept = []
    for line in lines:
        if "sg13_lv_pmos" not in line:
            kept.append(line)
            continue
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"unreadable device line: {line}")
        _, drain, gate, source, bulk, rest = match.groups()
        p = params(rest)
        if bulk != gate or gate not in (drain, source) or drain == source:
            raise ValueError(f"not an array finger (gate, well and one side on one node): {line}")
        near = gate
        far = source if drain == near else drain
        near_side, far_side = ("d", "s") if drain == near else ("s", "d")
        unit = units.setdefault((near, far), {"n": 0, "w": 0.0, "l": set(),
                                              "a_near": 0.0, "p_near": 0.0,
                                              "a_far": 0.0, "p_far": 0.0})
        unit["n"] += 1
        unit["w"] += value(p["w"])
        unit["l"].add(p["l"])
        unit["a_near"] += value(p[f"a{near_side}"])
        unit["p_near"] += value(p[f"p{near_side}"])
        unit["a_far"] += value(p[f"a{far_side}"])
        unit["p_far"] += value(p[f"p{far_side}"])
    if len(units) != feedback_gen.UNITS:
        raise ValueError(f"{len(units)} units found, the generator has {feedback_gen.UNITS}")
    def order(pair):
        digits = re.sub(r"\D", "", pair[0])
        return int(digits) if digits else -1

    devices = []
    for k, (near, far) in enumerate(sorted(units, key=order)):
        u = units[(near, far)]
        if u["n"] != string.fingers or len(u["l"]) != 1:
            raise ValueError(f"unit {near}-{far}: {u['n']} fingers, lengths {sorted(u['l'])}")
        if abs(u["w"] - string.gate_width_um * 1e-6) > 1e-9:
            raise ValueError(f"unit {near}-{far}: width {u['w'] * 1e6:.3f} um")
        # drain on the far node, source, gate and well on the near node, as
        # in the schematic's feedback_unit
        devices.append(f"Xunit{k} {far} {near} {near} {near} sg13_lv_pmos"
                       f" w={u['w'] * 1e6:.4g}u l={u['l'].pop()} ng={u['n']}"
                       f" ad={u['a_far'] * 1e12:.6g}p pd={u['p_far'] * 1e6:.6g}u"
                       f" as={u['a_near'] * 1e12:.6g}p ps={u['p_near'] * 1e6:.6g}u"
                       " pre_layout=0")
    end = max(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    return kept[:end] + ["* array units, fingers merged by layout/merge_fingers.py"] + devices + kept[end:]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = map(pathlib.Path, sys.argv[1:])
    try:
        lines = merge(source.read_text().splitlines())
    except (OSError, ValueError, KeyError) as err:
        sys.exit(f"merge_fingers: {err}")
    header = f"* generated by layout/merge_fingers.py from {source}, do not edit\n"
    target.write_text(header + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
