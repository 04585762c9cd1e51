"""Wiring capacitance of each string node in an extracted feedback array.

    python3 doc/layout_wiring.py [build/extracted/feedback_array.spice]
    python3 doc/layout_wiring.py build/extracted/feedback_array_wide.spice

Reads the netlist that `signoff extract signoff/feedback_array.toml
feedback_array` (or the wide array's configuration) writes and prints, for the inner string nodes and for each
node that carries a capacitor, the capacitance to the substrate (vss), to the
two neighbouring string nodes and to every other net, in fF.
"""

import re
import statistics
import sys
from collections import defaultdict

path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/feedback_array.spice"
try:
    text = open(path).read()
except OSError:
    sys.exit(f"{path} is missing: run signoff extract signoff/feedback_array.toml feedback_array")

ports = re.search(r"^\.subckt feedback_array\w* (.*)$", text, re.M).group(1).split()
units = max(int(port[1:]) for port in ports if re.fullmatch(r"s\d+", port))
wires = re.findall(r"^Cw\S* (\S+) (\S+) (\S+)$", text, re.M)
if not wires:
    sys.exit(f"{path} holds no wiring capacitors")

parts = defaultdict(lambda: defaultdict(float))
for a, b, value in wires:
    farads = float(value)
    for here, there in ((a, b), (b, a)):
        if not re.fullmatch(r"s\d+", here):
            continue
        k = int(here[1:])
        if there == "vss":
            kind = "substrate"
        elif there in (f"s{k - 1}", f"s{k + 1}"):
            kind = "neighbours"
        else:
            kind = "other"
        parts[k][kind] += farads * 1e15

kinds = ["substrate", "neighbours", "other"]
taps = [int(node[1:]) for node in re.findall(r"^X\S* (s\d+) s\d+ cap_cmim", text, re.M)]
taps += [int(node[1:]) for node in re.findall(r"^X\S* s\d+ (s\d+) cap_cmim", text, re.M)]
inner = [k for k in range(1, units) if k not in taps]

print(f"{'nodes':<24} {'substrate':>10} {'neighbours':>11} {'other':>8} {'total':>8}")
for kind_of in ("min", "median", "max"):
    row = []
    for kind in kinds + ["total"]:
        values = [sum(parts[k].values()) if kind == "total" else parts[k][kind] for k in inner]
        row.append(getattr(statistics, kind_of)(values) if kind_of == "median" else (min if kind_of == "min" else max)(values))
    print(f"{'inner, ' + kind_of:<24} {row[0]:>10.3f} {row[1]:>11.3f} {row[2]:>8.3f} {row[3]:>8.3f}")
for k in sorted(set(taps) | {0, units}):
    row = [parts[k][kind] for kind in kinds]
    print(f"{'s' + str(k):<24} {row[0]:>10.3f} {row[1]:>11.3f} {row[2]:>8.3f} {sum(row):>8.3f}")
total = sum(float(value) for _, _, value in wires) * 1e15
print(f"all wiring capacitors: {total:.1f} fF")
substrate = sum(parts[k]["substrate"] for k in range(units + 1))
print(f"string nodes to the substrate: {substrate:.1f} fF")
