"""Verilog-A model of the converter: block simulations, parameters and records."""

import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np

from blenaro import MeasurementError, command, wrdata
from blenaro.linearity import WINDOW_HIGH, WINDOW_LOW, nonlinearity_pct
from blenaro.ranges import slope, window_currents
from blenaro.settling import error_pct, settle_time, transimpedance, value_at
from blenaro.spice import environment as _environment, head as _head
from blenaro.spice import CONTROL, require as _require, run as _ngspice

SIGNAL = -5e-12
TAPS = 3

# block bench ranges; the string's voltage is shared out over its units for
# the reference unit
STRING_BIASES_V = tuple(round(0.05 * k, 2) for k in range(13))
WELL_BIASES_V = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
LEAKAGE_BIASES_V = (0.3, 0.8)
OVERDRIVE_V = 0.1

# the op-amp's output resistance in the model is kept low, because its one
# pole carries the dynamics
OUTPUT_RESISTANCE = 1e3

# switch control edge, against vdd/2
CONTROL_EDGE_V = 0.02

# divider bench: THRU measured at the middle of the output window, DIV and
# the rhigh unit at VG, the ratio at the top of the window
THRU_BIAS_V = 0.1
RATIO_BIAS_V = 0.2

# 100 GOhm record: the probe that finds the slope near zero input, and the
# sweep's span above VG around the 20 to 200 mV window
DIVIDED_PROBE = 0.1e-12
SWEEP_LOW_V = 0.010
SWEEP_HIGH_V = 0.240

# fixture shared by the model's decks, as in the converter's benches
FIXTURE = """vvss vss 0 {-vg}
vdd vdd_source vss {vdd}
rdd vdd_source vdd 1
vvg vg_source 0 0
rvg vg_source vg 1k
cvg vg vss 100p
cel we vg 20p
rel we vg 1t
cout vout vss 2p
"""


# netlist reading

def _value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    suffix = match[2].lower()
    for name in ("meg", "f", "p", "n", "u", "m", "k", "g", "t"):
        if suffix.startswith(name):
            return float(match[1]) * scale[name]
    if suffix:
        raise MeasurementError(f"'{text}' has an unknown scale")
    return float(match[1])


def _subckt(text, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$(.*?)^\.ends", joined, re.S)
    if not match:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    ports = match[1].split()
    body = [line.split() for line in match[2].splitlines() if line.strip() and not line.startswith("*")]
    return ports, body


def _string_index(node, units):
    match = re.fullmatch(r"s(\d+)", node.lower())
    if match and int(match[1]) <= units:
        return int(match[1])
    return None


def read_array(text):
    """Taps, capacitors and wiring of the feedback array's netlist.

    The string's nodes are s0 (WE) to sN (VOUT). Cf is the cap_cmim from s0
    to sN, and each other cap_cmim to sN is a grading capacitor at its tap.
    Wiring capacitors are summed to the substrate, to VOUT and across units.
    """
    ports, body = _subckt(text, "feedback_array")
    string = [node for node in ports if re.fullmatch(r"s\d+", node.lower())]
    units = len(string) - 1
    if units < 2 or [f"s{k}" for k in range(units + 1)] != [node.lower() for node in string]:
        raise MeasurementError("the feedback_array ports are not s0 to sN in order")
    substrate = [node for node in ports if node.lower() not in {name.lower() for name in string}]
    if len(substrate) != 1:
        raise MeasurementError(f"the feedback_array has {len(substrate)} ports beside the string, not one")
    substrate = substrate[0].lower()

    array = {"units": units, "mim": {}, "wire_to_substrate": 0.0, "wire_to_output": 0.0,
             "wire_across_unit": 0.0, "wire_other": 0.0}
    for words in body:
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise MeasurementError(f"capacitor line '{' '.join(words)}' is short")
            first, second = (_string_index(node, units) for node in words[1:3])
            farad = _value(words[3])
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
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "l" not in size or "w" not in size:
                raise MeasurementError(f"cap_cmim '{words[0]}' has no l and w")
            if tap in array["mim"]:
                raise MeasurementError(f"two cap_cmim at s{tap}")
            array["mim"][tap] = (size["l"], size["w"])
    if 0 not in array["mim"]:
        raise MeasurementError("no Cf (cap_cmim from s0 to VOUT) in the array")
    taps = sorted(tap for tap in array["mim"] if tap > 0)
    if len(taps) != TAPS:
        raise MeasurementError(f"{len(taps)} grading taps in the array, the model has {TAPS}")
    array["taps"] = taps
    return array


def read_well(text):
    """Width and length of the first well's ddnwpsub in feedback_network."""
    match = re.search(r"(?im)^x\S*\s+\S+\s+\S+\s+ddnwpsub\s+w=(\S+)\s+l=(\S+)", text)
    if not match:
        raise MeasurementError("no ddnwpsub well in the feedback network")
    return match[1], match[2]


def _chain(start, stop, edges, ends, ports, used):
    """Indices of the rhigh in one series chain from start to stop, or to its open end if stop is None."""
    chain, node = [], start
    while True:
        onward = [index for index in ends.get(node, []) if index not in used]
        if node != start:
            if node == stop:
                return chain
            if node in ports:
                raise MeasurementError(f"the rhigh chain from {start} meets the port {node}")
            if not onward and stop is None:
                return chain
        if len(onward) != 1:
            raise MeasurementError(f"the rhigh chain from {start} branches or stops at {node}")
        used.add(onward[0])
        chain.append(onward[0])
        first, second = edges[onward[0]]
        node = second if node == first else first


def read_divider(text):
    """The (w, l) of each rhigh in R1 (VOUT to X) and in R2 (X to DIV)."""
    ports, body = _subckt(text, "range_divider")
    ports = {port.lower() for port in ports}
    missing = {"x", "vout", "vg", "thru", "thru_n", "div", "vdd", "vss"} - ports
    if missing:
        raise MeasurementError(f"the range_divider has no port {', '.join(sorted(missing))}")

    # rhigh units with their ends apart; the dummies are shorted
    edges, ends, sizes = [], {}, []
    for words in body:
        if len(words) < 5 or words[4].lower() != "rhigh":
            continue
        first, second = words[1].lower(), words[2].lower()
        if first == second:
            continue
        size = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        if "w" not in size or "l" not in size:
            raise MeasurementError(f"rhigh '{words[0]}' has no w and l")
        _value(size["w"])
        _value(size["l"])
        sizes.append((size["w"], size["l"]))
        ends.setdefault(first, []).append(len(edges))
        ends.setdefault(second, []).append(len(edges))
        edges.append((first, second))
    if not edges:
        raise MeasurementError("no rhigh unit in the range_divider")

    used = set()
    r1 = _chain("vout", "x", edges, ends, ports, used)
    r2 = _chain("x", None, edges, ends, ports, used)
    if len(used) != len(edges):
        raise MeasurementError(f"{len(edges) - len(used)} rhigh units lie outside R1 and R2")
    return {"r1": [sizes[index] for index in r1], "r2": [sizes[index] for index in r2]}


def read_cycles(text):
    """The sequencer's phase lengths in clock cycles, from its parameters."""
    cycles = {}
    for name in ("BIAS_CYCLES", "FOLLOW_CYCLES", "SETTLE_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise MeasurementError(f"no parameter {name} in the sequencer")
        cycles[name.split("_")[0].lower()] = int(match[1])
    return cycles


# fits

def fit_unit_law(voltage, conductance, units):
    """I0 and Vt of I = I0 (exp(V/(units Vt)) - 1) from a string's conductance.

    The small-signal conductance dI/dV = I0/(units Vt) exp(V/(units Vt)) is
    fitted on its logarithm, a line in V. Conductances from an AC analysis at
    each bias avoid the difference of two DC currents, which the solver's
    tolerance spoils at picoamperes.
    """
    voltage = np.asarray(voltage, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if voltage.size < 3 or voltage.shape != conductance.shape or np.any(conductance <= 0):
        raise MeasurementError("the unit law needs three or more biases, each with a positive conductance")
    if np.ptp(voltage) == 0:
        raise MeasurementError("the string was measured at one bias only")
    slope, intercept = np.polyfit(voltage, np.log(conductance), 1)
    if slope <= 0:
        raise MeasurementError(f"the string's conductance falls with its voltage (slope {slope:g} /V)")
    vt = 1.0 / (units * slope)
    return float(units * vt * math.exp(intercept)), float(vt)


def fit_junction(bias, capacitance):
    """Cj0, phi and m of C = Cj0 / (1 + V/phi)^m at reverse biases V."""
    bias = np.asarray(bias, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if bias.size < 3 or np.any(capacitance <= 0):
        raise MeasurementError("the junction fit needs three or more positive capacitances")

    def fit(phi):
        design = np.column_stack([np.ones_like(bias), -np.log1p(bias / phi)])
        solution, *_ = np.linalg.lstsq(design, np.log(capacitance), rcond=None)
        return float(np.sum((design @ solution - np.log(capacitance)) ** 2)), solution

    grid = np.geomspace(0.1, 5.0, 400)
    phi = min(grid, key=lambda value: fit(value)[0])
    _, (log_cj0, grading) = fit(phi)
    if not 0 < grading < 1:
        raise MeasurementError(f"the junction's grading came out at {grading:g}, outside 0 to 1")
    return float(math.exp(log_cj0)), float(phi), float(grading)


def fit_leakage(bias, current):
    """Saturation current and conductance of I = Is (1 - exp(-V/Vt)) + G V, from two reverse biases."""
    (v1, v2), (i1, i2) = bias, current
    if v1 == v2:
        raise MeasurementError("the leakage fit needs two different biases")
    conductance = (i2 - i1) / (v2 - v1)
    saturation = i1 - conductance * v1
    if saturation < 0 or conductance < 0:
        raise MeasurementError(f"the well leakage fit gave Is {saturation:g} A and G {conductance:g} S")
    return float(saturation), float(conductance)


def pole_frequency(frequency, magnitude):
    """DC gain (the lowest frequency's) and the frequency where it has fallen 3 dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the gain sweep needs three or more rising frequencies")
    gain = magnitude[0]
    corner = gain / math.sqrt(2)
    below = np.nonzero(magnitude < corner)[0]
    if gain <= 1 or below.size == 0 or below[0] == 0:
        raise MeasurementError("the op-amp's gain never falls 3 dB inside the sweep")
    k = below[0]
    share = math.log(magnitude[k - 1] / corner) / math.log(magnitude[k - 1] / magnitude[k])
    return float(gain), float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)


def switch_resistance(conductance, parallel, series=0.0):
    """On-resistance of a switch from the conductance across it, with a resistor beside it and one in series."""
    if parallel <= 0 or series < 0:
        raise MeasurementError("a switch needs a positive resistor beside it and none negative in series")
    rest = conductance - 1.0 / parallel
    if rest <= 0:
        raise MeasurementError(f"the switch path conducts {rest:g} S beside its {parallel:g} Ohm")
    resistance = 1.0 / rest - series
    if resistance <= 0:
        raise MeasurementError(f"the switch comes out at {resistance:g} Ohm behind its {series:g} Ohm")
    return resistance


def divider_ratio(r1, r2, ron_div):
    """VOUT - VG over X - VG in the 100 GOhm range."""
    return 1.0 + r1 / (r2 + ron_div)


def agreement_pct(model, transistors, vg):
    """Model output against the transistors', in % of the transistors' output above vg."""
    span = transistors - vg
    if span == 0:
        raise MeasurementError("the transistors' output sits exactly at VG")
    return 100.0 * abs(model - transistors) / abs(span)


# ngspice



def unit_bench(folder, header, root, units):
    """The reference unit's small-signal conductance at its share of the string's voltages."""
    biases = [bias / units for bias in STRING_BIASES_V]
    control = [CONTROL]
    for index, bias in enumerate(biases):
        control.append(f"alter vunit dc = {bias:.9g}\nac lin 1 1m 1m\n"
                       f"let g = real(-i(vunit))\necho unit_siemens_{index} = $&g\n")
    deck = folder / "unit.sp"
    deck.write_text(
        _head("unit: reference unit conductance against its voltage", header)
        + f'.include "{root}/cells/reference_unit.spice"\n'
        + "xunit near far reference_unit\nvnear near 0 0\nvunit far near dc 0 ac 1\n"
        + "".join(control) + ".endc\n.end\n")
    values = _ngspice(deck, folder)
    conductance = _require(values, [f"unit_siemens_{k}" for k in range(len(biases))], deck)
    return fit_unit_law(biases, conductance, 1)


def blocks_bench(folder, header, netlist, well, mims):
    """One well, the array's cap_cmim, the T-switch and the op-amp at the corner."""
    width, length = well
    lines = [_head("blocks: well junction, MIM capacitors, switch and op-amp", header, netlist)]

    # well junction
    lines.append(f"xwell well 0 ddnwpsub w={width} l={length}\nvwell well 0 dc {WELL_BIASES_V[0]} ac 1\n")

    # capacitors
    for tap, (length_text, width_text) in sorted(mims.items()):
        lines.append(f"xmim{tap} mim{tap} 0 cap_cmim l={length_text} w={width_text}\n"
                     f"vmim{tap} mim{tap} 0 dc 0 ac 1\n")

    # T-switch, closed, 1 mV across
    lines.append("vdd vdd 0 {vdd}\nvon on 0 {vdd}\nvoff off 0 0\nvg vg 0 {vg}\n"
                 "xswitch vg switch_b vg on vdd 0 t_switch\nvswitch switch_b vg 1m\n")

    # op-amp: follower through a large inductor for DC, open loop in AC
    lines.append("xbias vdd 0 on off ibias ibias_spare beta_bias\n"
                 "xamp inp inn out vdd 0 ibias on off on off miller_opamp\n"
                 "vin inp vg dc 0 ac 1\nlfb out inn 1g\ncfb inn vg_quiet 1\nvquiet vg_quiet 0 {vg}\n"
                 "cout out 0 2p\n")
    # op-amp overdriven, both ways, for its swing
    for name, sign in (("high", 1), ("low", -1)):
        lines.append(f"xbias_{name} vdd 0 on off ibias_{name} ibias_spare_{name} beta_bias\n"
                     f"xamp_{name} inp_{name} vg out_{name} vdd 0 ibias_{name} on off on off miller_opamp\n"
                     f"vin_{name} inp_{name} vg {sign * OVERDRIVE_V}\ncout_{name} out_{name} 0 2p\n")

    control = [CONTROL, "op\n",
               "let follow = v(out) - v(inp)\necho follow_offset = $&follow\n",
               "let high = v(out_high)\necho swing_high = $&high\nlet low = v(out_low)\necho swing_low = $&low\n",
               "let ron = 1m/abs(i(vswitch))\necho switch_on_ohm = $&ron\n"]
    for index, bias in enumerate(LEAKAGE_BIASES_V):
        control.append(f"alter vwell dc = {bias}\nop\nlet leak = -i(vwell)\necho well_leakage_{index} = $&leak\n")
    for index, bias in enumerate(WELL_BIASES_V):
        control.append(f"alter vwell dc = {bias}\nac lin 1 1 1\n"
                       f"let cw = imag(-i(vwell))/(2*pi)\necho well_farad_{index} = $&cw\n")
    control.append("ac lin 1 1 1\n")
    for tap in sorted(mims):
        control.append(f"let cm = imag(-i(vmim{tap}))/(2*pi)\necho mim_farad_{tap} = $&cm\n")
    control.append("ac dec 10 10m 100meg\nlet gain = abs(v(out)/v(inp))\nwrdata opamp.dat gain\n")
    control.append(".endc\n.end\n")
    deck = folder / "blocks.sp"
    deck.write_text("".join(lines) + "".join(control))
    values = _ngspice(deck, folder)

    well_farad = _require(values, [f"well_farad_{k}" for k in range(len(WELL_BIASES_V))], deck)
    leakage = _require(values, [f"well_leakage_{k}" for k in range(len(LEAKAGE_BIASES_V))], deck)
    mim_farad = dict(zip(sorted(mims), _require(values, [f"mim_farad_{tap}" for tap in sorted(mims)], deck)))
    follow, high, low, ron = _require(values, ["follow_offset", "swing_high", "swing_low", "switch_on_ohm"], deck)
    gain = wrdata.read(folder / "opamp.dat", ["frequency", "gain"])
    a0, fp = pole_frequency(gain["frequency"], gain["gain"])
    cj0, phi, grading = fit_junction(WELL_BIASES_V, well_farad)
    isat, gleak = fit_leakage(LEAKAGE_BIASES_V, leakage)
    return {"cj0": cj0, "phi": phi, "mj": grading, "isat": isat, "gleak": gleak,
            "mim": mim_farad, "a0": a0, "fp": fp, "vos": follow * (1 + a0) / a0,
            "vout_min": low, "vout_max": high, "ron": ron}


def divider_bench(folder, header, netlist, divider):
    """Each rhigh size of the divider, and the range_divider with THRU closed, with DIV closed, and at its ratio."""
    sizes = sorted(set(divider["r1"] + divider["r2"]))
    units = "".join(f"xunit{k} unit{k} vg 0 rhigh w={width} l={length}\nvunit{k} unit{k} vg dc 0 ac 1\n"
                    for k, (width, length) in enumerate(sizes))
    measures = "".join(f"let g = real(-i(vunit{k}))\necho unit_siemens_{k} = $&g\n" for k in range(len(sizes)))
    pins = "vg {thru} {thru_n} {div} vdd 0"
    closed_thru = pins.format(thru="on", thru_n="off", div="off")
    closed_div = pins.format(thru="off", thru_n="on", div="on")
    deck = folder / "divider.sp"
    deck.write_text(
        _head("divider: rhigh unit and the range divider's switches", header, netlist)
        + "vdd vdd 0 {vdd}\nvon on 0 {vdd}\nvoff off 0 0\nvg vg 0 {vg}\n"
        # one of each rhigh size
        + units
        # THRU closed
        + f"xthru x_thru vout_thru {closed_thru} range_divider\n"
        + f"vout_thru vout_thru vg dc {THRU_BIAS_V}\nvx_thru x_thru vout_thru dc 0 ac 1\n"
        # DIV closed
        + f"xdiv x_div vout_div {closed_div} range_divider\n"
        + "vout_div vout_div vg dc 0\nvx_div x_div vg dc 0 ac 1\n"
        # ratio, X left to the divider
        + f"xratio x_ratio vout_ratio {closed_div} range_divider\n"
        + f"vout_ratio vout_ratio vg dc {RATIO_BIAS_V}\n"
        + CONTROL
        + "op\nlet ratio = (v(vout_ratio) - v(vg))/(v(x_ratio) - v(vg))\necho ratio_dc = $&ratio\n"
        + "ac lin 1 1 1\n"
        + measures
        + "let g = real(-i(vx_thru))\necho thru_siemens = $&g\n"
        + "let g = real(-i(vx_div))\necho div_siemens = $&g\n"
        + ".endc\n.end\n")
    values = _ngspice(deck, folder)
    thru, div, ratio = _require(values, ["thru_siemens", "div_siemens", "ratio_dc"], deck)
    conductance = dict(zip(sizes, _require(values, [f"unit_siemens_{k}" for k in range(len(sizes))], deck)))
    for (width, length), siemens in conductance.items():
        if siemens <= 0:
            raise MeasurementError(f"the rhigh of w={width} l={length} conducts {siemens:g} S")
    r1 = sum(1 / conductance[size] for size in divider["r1"])
    r2 = sum(1 / conductance[size] for size in divider["r2"])
    return {"r1": r1, "r2": r2,
            "ron_thru": switch_resistance(thru, r1),
            "ron_div": switch_resistance(div, r1, r2),
            "ratio_dc": ratio}


def converter_bench(folder, header, netlist, root, array):
    """Whole converter on transistors, settled at SIGNAL and at zero input."""
    deck = folder / "converter.sp"
    deck.write_text(
        _head("converter: settled output of the whole converter", header, netlist)
        + f'.include "{array}"\n'
        + f'.include "{root}/benches/controls.inc"\n.include "{root}/benches/converter.inc"\n'
        + "iin 0 we dc 0\n" + CONTROL
        + "op\nlet level = v(vout) - v(vg)\necho zero_v = $&level\n"
        + f"alter iin dc = {SIGNAL}\nop\nlet level = v(vout) - v(vg)\necho signal_v = $&level\n"
        + ".endc\n.end\n")
    values = _ngspice(deck, folder)
    return _require(values, ["signal_v", "zero_v"], deck)


def wiring_cards(array):
    """Wiring capacitance across a unit, and from a node to the substrate and to VOUT, on average."""
    units = array["units"]
    return {"cunit": array["wire_across_unit"] / units,
            "cwire": array["wire_to_substrate"] / units,
            "cwout": array["wire_to_output"] / (units - 1)}


def parameters(array, unit, blocks, divider, vdd):
    """The model's .model parameters from the block figures."""
    i0, vt = unit
    units = array["units"]
    taps = array["taps"]
    bounds = [0, *taps, units]
    cards = {f"units{k + 1}": bounds[k + 1] - bounds[k] for k in range(TAPS + 1)}
    cards |= {
        "i0": i0, "vt": vt,
        "cj0": blocks["cj0"], "phi": blocks["phi"], "mj": blocks["mj"],
        "isat": blocks["isat"], "gleak": blocks["gleak"],
        **wiring_cards(array),
        "cf": blocks["mim"][0],
        **{f"ct{k + 1}": blocks["mim"][tap] for k, tap in enumerate(taps)},
        "a0": blocks["a0"], "fp": blocks["fp"], "vos": blocks["vos"],
        "vout_min": blocks["vout_min"], "vout_max": blocks["vout_max"],
        "rout": OUTPUT_RESISTANCE,
        "r1": divider["r1"], "r2": divider["r2"],
        "ron_thru": divider["ron_thru"], "ron_div": divider["ron_div"],
        "ron_hold": blocks["ron"], "ron_short": blocks["ron"],
        "vlogic": vdd / 2, "vedge": CONTROL_EDGE_V,
    }
    return cards


def _model_card(cards):
    words = " ".join(f"{name}={value:.9g}" for name, value in cards.items())
    return f".model converter blenaro_tia {words}\n"


def _corner_lines(header):
    """Temperature, options and parameters of a signoff header, without the kit's models, which the model needs not."""
    lines = [line for line in pathlib.Path(header).read_text().splitlines()
             if line.lower().startswith((".temp", ".param", ".option"))]
    if not any(line.lower().startswith(".temp") for line in lines):
        raise MeasurementError(f"{header} sets no temperature")
    return "\n".join(lines) + "\n"


def _model_head(title, header, osdi, cards, circuit):
    return (title + "\n" + _corner_lines(header) + FIXTURE + circuit
            + "ntia we vout vg vss amp_en hold short thru div converter\n" + _model_card(cards)
            + ".control\n" + f"pre_osdi {osdi}\n" + "set num_threads=1\nset wr_singlescale\nset wr_vecnames\n")


# ready in the 10 GOhm range (THRU closed) and in the 100 GOhm range (DIV closed)
READY_STATE = "vamp amp_en vss {vdd}\nvhold hold vss 0\nvshort short vss 0\nvthru thru vss {vdd}\nvdiv div vss 0\n"
DIVIDED_STATE = "vamp amp_en vss {vdd}\nvhold hold vss 0\nvshort short vss 0\nvthru thru vss 0\nvdiv div vss {vdd}\n"


def model_levels(folder, header, osdi, cards):
    """Model output above VG, settled at SIGNAL and at zero input."""
    deck = folder / "model.sp"
    deck.write_text(
        _model_head("model: Verilog-A converter, settled output", header, osdi, cards, READY_STATE + "iin 0 we dc 0\n")
        + "op\nlet level = v(vout) - v(vg)\necho zero_v = $&level\n"
        + f"alter iin dc = {SIGNAL}\nop\nlet level = v(vout) - v(vg)\necho signal_v = $&level\n"
        + ".endc\n.end\n")
    values = _ngspice(deck, folder)
    return _require(values, ["signal_v", "zero_v"], deck)


def bench(folder, header, netlist, root, osdi, vdd):
    """Block simulations, the model's parameters and its agreement with the transistors.

    The array is the generator's schematic, in the block simulations and in the
    whole converter alike, so the model is compared with the same array that it
    was given.
    """
    schematic = root / "cells/feedback_array.spice"
    array = read_array(schematic.read_text())
    well = read_well((root / "cells/feedback_network.spice").read_text())
    divider = read_divider((root / "cells/range_divider.spice").read_text())
    unit = unit_bench(folder, header, root, array["units"])
    blocks = blocks_bench(folder, header, netlist, well, array["mim"])
    resistors = divider_bench(folder, header, netlist, divider)
    cards = parameters(array, unit, blocks, resistors, vdd)
    (folder / "model_parameters.json").write_text(json.dumps(cards, indent=1) + "\n")

    model_signal, model_zero = model_levels(folder, header, osdi, cards)
    signal, zero = converter_bench(folder, header, netlist, root, schematic)
    return {
        "error_pct": agreement_pct(model_signal, signal, 0.0),
        "gain_gohm": transimpedance(model_signal, model_zero, SIGNAL) / 1e9,
        "transistor_gain_gohm": transimpedance(signal, zero, SIGNAL) / 1e9,
        "model_offset_mv": model_zero * 1e3,
        "transistor_offset_mv": zero * 1e3,
        "string_gohm": array["units"] * unit[1] / unit[0] / 1e9,
        "r1_ohm": resistors["r1"],
        "r2_ohm": resistors["r2"],
        "ron_thru_ohm": resistors["ron_thru"],
        "ron_div_ohm": resistors["ron_div"],
        "divider_ratio": divider_ratio(resistors["r1"], resistors["r2"], resistors["ron_div"]),
        "divider_ratio_dc": resistors["ratio_dc"],
    }


# records

def _run_folder(path, wiring=None):
    """A model bench run's folder and its parameters, with the drawn array's wiring if a netlist is given."""
    folder = pathlib.Path(path)
    for name in ("header.spice", "model_parameters.json"):
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder} has no {name}; run the model bench there first")
    cards = json.loads((folder / "model_parameters.json").read_text())
    if wiring:
        if not pathlib.Path(wiring).is_file():
            raise MeasurementError(f"no extracted array at {wiring} (make extracted)")
        drawn = read_array(pathlib.Path(wiring).read_text())
        taps = [sum(cards[f"units{k}"] for k in range(1, index + 1)) for index in range(1, TAPS + 1)]
        if drawn["units"] != sum(cards[f"units{k}"] for k in range(1, TAPS + 2)) or drawn["taps"] != taps:
            raise MeasurementError(f"{wiring} has other units or taps than the model bench's array")
        cards |= wiring_cards(drawn)
    return folder, cards


def _sweep(folder, name, title, header, osdi, cards, first, last, points, state=READY_STATE):
    step = (last - first) / points
    deck = folder / f"{name}.sp"
    deck.write_text(
        _model_head(title, header, osdi, cards, state + "iin 0 we dc 0\n")
        + f"dc iin {first} {last + step / 2} {step}\n"
        + f"let vout = v(vout) - v(vg)\nwrdata {name}.dat vout\n.endc\n.end\n")
    _ngspice(deck, folder)
    data = wrdata.read(folder / f"{name}.dat", ["i-sweep", "vout"])
    return data["i-sweep"], data["vout"]


def sweep_span(zero_above, probe_above, probe):
    """Currents that put the output SWEEP_LOW_V and SWEEP_HIGH_V above VG, on the line through two points.

    The probe is an input current beside zero input; a positive current
    lowers the output.
    """
    if probe == 0:
        raise MeasurementError("the probe current is zero")
    resistance = (zero_above - probe_above) / probe
    if resistance <= 0:
        raise MeasurementError(f"the output does not fall with the input current ({resistance:.3g} Ohm)")
    return (zero_above - SWEEP_LOW_V) / resistance, (zero_above - SWEEP_HIGH_V) / resistance


def divided_levels(folder, header, osdi, cards):
    """Model output above VG in the 100 GOhm range at zero input, and at a probe toward its window."""
    deck = folder / "divided_zero.sp"
    deck.write_text(
        _model_head("divided zero: Verilog-A converter in the 100 GOhm range, zero input", header, osdi, cards,
                    DIVIDED_STATE + "iin 0 we dc 0\n")
        + "op\nlet level = v(vout) - v(vg)\necho zero_v = $&level\n.endc\n.end\n")
    (zero,) = _require(_ngspice(deck, folder), ["zero_v"], deck)

    # the probe moves the output toward the window's middle
    probe = DIVIDED_PROBE if zero > (WINDOW_LOW + WINDOW_HIGH) / 2 else -DIVIDED_PROBE
    deck = folder / "divided_probe.sp"
    deck.write_text(
        _model_head("divided probe: Verilog-A converter in the 100 GOhm range, probe current", header, osdi, cards,
                    DIVIDED_STATE + f"iin 0 we dc {probe:.9g}\n")
        + "op\nlet level = v(vout) - v(vg)\necho probe_v = $&level\n.endc\n.end\n")
    (level,) = _require(_ngspice(deck, folder), ["probe_v"], deck)
    return zero, level, probe


def divided_record(folder, header, osdi, cards, points=40):
    """The 100 GOhm range over its own output window, and the 10 GOhm range at the same currents."""
    zero, level, probe = divided_levels(folder, header, osdi, cards)
    first, last = sweep_span(zero, level, probe)
    current, vout = _sweep(folder, "transfer_100", "transfer 100: Verilog-A converter, 100 GOhm range",
                           header, osdi, cards, first, last, points, DIVIDED_STATE)
    through_current, through = _sweep(folder, "transfer_100_through",
                                      "transfer 100 through: Verilog-A converter, 10 GOhm range at the same currents",
                                      header, osdi, cards, first, last, points)
    if not np.allclose(current, through_current, rtol=0, atol=1e-18):
        raise MeasurementError("the two ranges' sweeps did not run at the same currents")
    currents = window_currents(current, vout, 0.0)
    gain = slope(current, vout, currents)
    reference = slope(current, through, currents)
    return {"range100_nonlinearity_pct": nonlinearity_pct(current, vout, 0.0),
            "range100_zero_mv": zero * 1e3,
            "range100_window_low_pa": currents[0] * 1e12,
            "range100_window_high_pa": currents[1] * 1e12,
            "range100_gain_gohm": gain / 1e9,
            "range100_ratio": gain / reference}


def transfer_record(folder, osdi, wiring=None, first=-0.1e-12, last=-50e-12, points=200):
    """The model's transfer curves with their nonlinearity over outputs 20 to 200 mV above VG, as in the linearity bench.

    The 10 GOhm curve runs over a fixed span of input current and its window
    is swept apart; the 100 GOhm curve is swept over its own window, which
    moves with the zero-input output from corner to corner.
    """
    folder, cards = _run_folder(folder, wiring)
    header = folder / "header.spice"
    current, vout = _sweep(folder, "transfer", "transfer: Verilog-A converter, output against input current",
                           header, osdi, cards, first, last, points)
    signal, zero = model_levels(folder, header, osdi, cards)
    window_first, window_last = sweep_span(zero, signal, SIGNAL)
    window_current, window_vout = _sweep(folder, "window", "window: Verilog-A converter over the linearity window",
                                         header, osdi, cards, window_first, window_last, 40)
    return {"nonlinearity_pct": nonlinearity_pct(window_current, window_vout, 0.0),
            "output_at_first_mv": float(vout[0]) * 1e3,
            "output_at_last_mv": float(vout[-1]) * 1e3,
            "zero_mv": zero * 1e3,
            **divided_record(folder, header, osdi, cards)}


def _edges(cycles, enable, period, first_edge):
    """Times at which the sequencer moves HOLD, AMP_EN, SHORT and READY after EN rises."""
    edge = first_edge + math.ceil((enable - first_edge) / period) * period
    # two synchroniser stages, then the state register
    bias = edge + 2 * period
    follow = bias + cycles["bias"] * period
    settle = follow + cycles["follow"] * period
    ready = settle + cycles["settle"] * period
    return {"follow": follow, "settle": settle, "ready": ready}


def wakeup_record(folder, osdi, rtl, stop, wiring=None, enable=1e-3, period=1e-3, first_edge=0.5e-3, edge=10e-6):
    """The model's wake-up at SIGNAL, driven at the sequencer's edges, against its settled output."""
    folder, cards = _run_folder(folder, wiring)
    times = _edges(read_cycles(pathlib.Path(rtl).read_text()), enable, period, first_edge)
    follow, settle, ready = times["follow"], times["settle"], times["ready"]
    controls = (
        f"vamp amp_en vss pwl(0 0 {follow} 0 {follow + edge} {{vdd}})\n"
        f"vhold hold vss pwl(0 {{vdd}} {follow} {{vdd}} {follow + edge} 0)\n"
        f"vshort short vss pwl(0 {{vdd}} {settle} {{vdd}} {settle + edge} 0)\n"
        f"vready ready vss pwl(0 0 {ready} 0 {ready + edge} {{vdd}})\n"
        "vthru thru vss {vdd}\nvdiv div vss 0\n"
        f"iin 0 we dc {SIGNAL}\n")
    deck = folder / "wakeup.sp"
    deck.write_text(
        _model_head("wakeup: Verilog-A converter from sleep at the sequencer's edges", folder / "header.spice", osdi, cards,
                    controls)
        + f"tran 100u {stop} 0 100u\n"
        + "let vout = v(vout) - v(vg)\nlet ready = v(ready) - v(vss)\nwrdata wakeup.dat vout ready\n"
        + ".endc\n.end\n")
    _ngspice(deck, folder)
    levels = folder / "wakeup_levels.sp"
    levels.write_text(
        _model_head("wakeup levels: Verilog-A converter settled", folder / "header.spice", osdi, cards,
                    READY_STATE + f"iin 0 we dc {SIGNAL}\n")
        + "op\nlet level = v(vout) - v(vg)\necho final_v = $&level\n.endc\n.end\n")
    (final,) = _require(_ngspice(levels, folder), ["final_v"], levels)
    data = wrdata.read(folder / "wakeup.dat", ["time", "vout", "ready"])
    t, vout = data["time"], data["vout"]
    return {"settle_ms": settle_time(t, vout, final, 0.0, enable) * 1e3,
            "ready_error_pct": error_pct(value_at(t, vout, ready), final, 0.0),
            "ready_ms": (ready - enable) * 1e3,
            "final_mv": final * 1e3}


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="blenaro.model", description=__doc__.splitlines()[0])
    parser.add_argument("--osdi", default="build/model/blenaro_tia.osdi", help="compiled model")
    commands = parser.add_subparsers(dest="record", required=True)
    commands.add_parser("bench", help="block simulations and agreement, in $SIGNOFF_DIR")
    transfer = commands.add_parser("transfer", help="transfer curve from a bench run's folder")
    transfer.add_argument("folder")
    transfer.add_argument("--wiring", help="extracted array whose wiring capacitors the record adds")
    wake = commands.add_parser("wakeup", help="wake-up from a bench run's folder")
    wake.add_argument("folder")
    wake.add_argument("--wiring", help="extracted array whose wiring capacitors the record adds")
    wake.add_argument("--stop", type=float, default=1.6, help="record length, s")
    wake.add_argument("--rtl", default="rtl/sequencer.sv")
    args = parser.parse_args(argv)

    def measure():
        osdi = pathlib.Path(args.osdi).resolve()
        if not osdi.is_file():
            raise MeasurementError(f"no compiled model at {args.osdi} (make model)")
        if args.record == "bench":
            return bench(pathlib.Path(_environment("SIGNOFF_DIR")), _environment("SIGNOFF_HEADER"),
                         _environment("SIGNOFF_NETLIST"), pathlib.Path.cwd(), osdi,
                         float(_environment("SIGNOFF_VDD")))
        if args.record == "transfer":
            return transfer_record(args.folder, osdi, args.wiring)
        return wakeup_record(args.folder, osdi, args.rtl, args.stop, args.wiring)

    return command.emit("blenaro.model", measure)

if __name__ == "__main__":
    sys.exit(main())
