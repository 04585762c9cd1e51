"""Block simulations at the run's corner, and the fits that turn them into model parameters."""

import math

import numpy as np

from blenaro import MeasurementError, wrdata
from blenaro.spice import CONTROL, head, require, run

# the string's voltage is shared out over its units for the reference unit
STRING_BIASES_V = tuple(round(0.05 * k, 2) for k in range(13))
WELL_BIASES_V = (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
LEAKAGE_BIASES_V = (0.3, 0.8)
OVERDRIVE_V = 0.1

# x10_amp's input above VG: the window's inputs (outputs 20 to 200 mV above
# VG) for the line, and one overdrive each way beyond its input span
X10_WINDOW_V = (0.002, 0.0065, 0.011, 0.0155, 0.020)
X10_OVERDRIVE_V = (-0.06, 0.12)

# nodes that the x10 deck drives; every other node of the placed blocks is
# their own
X10_DRIVEN = {"vdd", "vss", "vg", "vg_ret", "vout", "bias_p", "bias_n"}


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


def fit_gain(inputs, outputs):
    """Gain and offset of the line through an amplifier's outputs against its inputs, both above VG."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 3 or inputs.shape != outputs.shape:
        raise MeasurementError("the gain fit needs three or more points, an output for each input")
    if np.ptp(inputs) == 0:
        raise MeasurementError("the amplifier was measured at one input only")
    gain, offset = np.polyfit(inputs, outputs, 1)
    if gain <= 1:
        raise MeasurementError(f"the amplifier's gain came out at {gain:g}")
    return float(gain), float(offset)


def divider_resistance(conductance, r1, r2):
    """R1 and R2 from the conductance of each rhigh size and the sizes in each leg."""
    for (width, length), siemens in conductance.items():
        if siemens <= 0:
            raise MeasurementError(f"the rhigh of w={width} l={length} conducts {siemens:g} S")
    missing = {size for size in r1 + r2 if size not in conductance}
    if missing:
        raise MeasurementError(f"no conductance for rhigh {sorted(missing)}")
    return (sum(1 / conductance[size] for size in r1),
            sum(1 / conductance[size] for size in r2))


# benches

def unit_bench(folder, header, root, units, cell="reference_unit", name="unit"):
    """A reference unit's small-signal conductance at its share of the string's voltages, fitted to the unit law."""
    biases = [bias / units for bias in STRING_BIASES_V]
    control = [CONTROL]
    for index, bias in enumerate(biases):
        control.append(f"alter vunit dc = {bias:.9g}\nac lin 1 1m 1m\n"
                       f"let g = real(-i(vunit))\necho unit_siemens_{index} = $&g\n")
    deck = folder / f"{name}.sp"
    deck.write_text(
        head(f"{name}: {cell} conductance against its voltage", header)
        + f'.include "{root}/cells/{cell}.spice"\n'
        + f"xunit near far {cell}\nvnear near 0 0\nvunit far near dc 0 ac 1\n"
        + "".join(control) + ".endc\n.end\n")
    values = run(deck, folder)
    conductance = require(values, [f"unit_siemens_{k}" for k in range(len(biases))], deck)
    return fit_unit_law(biases, conductance, 1)


def string_bench(folder, header, netlist, well, mims, name="string"):
    """One well of a string and the string's cap_cmim at the corner: junction fit, leakage fit and capacitances."""
    width, length = well
    lines = [head(f"{name}: well junction and MIM capacitors", header, netlist),
             f"xwell well 0 ddnwpsub w={width} l={length}\nvwell well 0 dc {WELL_BIASES_V[0]} ac 1\n"]
    for tap, pieces in sorted(mims.items()):
        for part, (length_text, width_text) in enumerate(pieces):
            lines.append(f"xmim{tap}_{part} mim{tap} 0 cap_cmim l={length_text} w={width_text}\n")
        lines.append(f"vmim{tap} mim{tap} 0 dc 0 ac 1\n")

    control = [CONTROL]
    for index, bias in enumerate(LEAKAGE_BIASES_V):
        control.append(f"alter vwell dc = {bias}\nop\nlet leak = -i(vwell)\necho well_leakage_{index} = $&leak\n")
    for index, bias in enumerate(WELL_BIASES_V):
        control.append(f"alter vwell dc = {bias}\nac lin 1 1 1\n"
                       f"let cw = imag(-i(vwell))/(2*pi)\necho well_farad_{index} = $&cw\n")
    for tap in sorted(mims):
        control.append(f"let cm = imag(-i(vmim{tap}))/(2*pi)\necho mim_farad_{tap} = $&cm\n")
    control.append(".endc\n.end\n")
    deck = folder / f"{name}.sp"
    deck.write_text("".join(lines) + "".join(control))
    values = run(deck, folder)

    well_farad = require(values, [f"well_farad_{k}" for k in range(len(WELL_BIASES_V))], deck)
    leakage = require(values, [f"well_leakage_{k}" for k in range(len(LEAKAGE_BIASES_V))], deck)
    mim_farad = dict(zip(sorted(mims), require(values, [f"mim_farad_{tap}" for tap in sorted(mims)], deck)))
    cj0, phi, grading = fit_junction(WELL_BIASES_V, well_farad)
    isat, gleak = fit_leakage(LEAKAGE_BIASES_V, leakage)
    return {"cj0": cj0, "phi": phi, "mj": grading, "isat": isat, "gleak": gleak, "mim": mim_farad}


def blocks_bench(folder, header, netlist, well, mims):
    """One well, the array's cap_cmim, the T-switch and the op-amp at the corner."""
    lines = [head("blocks: switch and op-amp", header, netlist)]

    # T-switch, closed, 1 mV across
    lines.append("vdd vdd 0 {vdd}\nvon on 0 {vdd}\nvoff off 0 0\nvg vg 0 {vg}\n"
                 "xswitch vg switch_b vg on vdd 0 t_switch\nvswitch switch_b vg 1m\n")

    # op-amp: follower through a large inductor for DC, open loop in AC
    lines.append("xbias vdd 0 on off ibias ibias_spare ibias_spare_x10 ibias_spare_timer beta_bias\n"
                 "xamp inp inn out vdd 0 ibias on off on off miller_opamp\n"
                 "vin inp vg dc 0 ac 1\nlfb out inn 1g\ncfb inn vg_quiet 1\nvquiet vg_quiet 0 {vg}\n"
                 "cout out 0 2p\n")

    # op-amp overdriven both ways
    for name, sign in (("high", 1), ("low", -1)):
        lines.append(f"xbias_{name} vdd 0 on off ibias_{name} ibias_spare_{name} ibias_spare_x10_{name} ibias_spare_timer_{name} beta_bias\n"
                     f"xamp_{name} inp_{name} vg out_{name} vdd 0 ibias_{name} on off on off miller_opamp\n"
                     f"vin_{name} inp_{name} vg {sign * OVERDRIVE_V}\ncout_{name} out_{name} 0 2p\n")

    control = [CONTROL, "op\n",
               "let follow = v(out) - v(inp)\necho follow_offset = $&follow\n",
               "let high = v(out_high)\necho swing_high = $&high\nlet low = v(out_low)\necho swing_low = $&low\n",
               "let ron = 1m/abs(i(vswitch))\necho switch_on_ohm = $&ron\n",
               "ac dec 10 10m 100meg\nlet gain = abs(v(out)/v(inp))\nwrdata opamp.dat gain\n",
               ".endc\n.end\n"]
    deck = folder / "blocks.sp"
    deck.write_text("".join(lines) + "".join(control))
    values = run(deck, folder)

    follow, high, low, ron = require(values, ["follow_offset", "swing_high", "swing_low", "switch_on_ohm"], deck)
    gain = wrdata.read(folder / "opamp.dat", ["frequency", "gain"])
    a0, fp = pole_frequency(gain["frequency"], gain["gain"])
    return {**string_bench(folder, header, netlist, well, mims),
            "a0": a0, "fp": fp, "vos": follow * (1 + a0) / a0,
            "vout_min": low, "vout_max": high, "ron": ron}


def x10_placement(placement):
    """Instance lines of beta_bias, x10_amp and range_divider as the core places them."""
    nodes = {cell: [word for word in words[1:] if "=" not in word][:-1] for cell, words in placement.items()}
    for cell, needed in (("x10_amp", {"vout", "vout_x10", "vg"}), ("range_divider", {"vout_x10"})):
        missing = needed - set(nodes[cell])
        if missing:
            raise MeasurementError(f"{cell} is placed without {', '.join(sorted(missing))}")

    # the amplifier and its divider may only meet each other, the bias and the driven nodes
    bias_nodes = set(nodes["beta_bias"])
    own = set(nodes["x10_amp"]) & set(nodes["range_divider"])
    for cell in ("x10_amp", "range_divider"):
        stray = set(nodes[cell]) - X10_DRIVEN - own - bias_nodes
        if stray:
            raise MeasurementError(f"{cell} is placed on {', '.join(sorted(stray))}, which the x10 bench does not drive")
    return "".join(" ".join(placement[cell]) + "\n" for cell in ("beta_bias", "x10_amp", "range_divider"))


def x10_bench(folder, header, netlist, placement, divider):
    """x10_amp with range_divider and beta_bias as placed in the core, and one rhigh of each divider size."""
    sizes = sorted(set(divider["r1"] + divider["r2"]))
    inputs = (*X10_WINDOW_V, *X10_OVERDRIVE_V)

    # VG is node 0, so that the outputs near it are solved to vntol
    lines = [head("x10: ten-times amplifier with its divider and bias", header, netlist),
             "vvss vss 0 {-vg}\nvsupply vdd vss {vdd}\nvvg vg 0 0\n"
             "vbias_p bias_p vss {vdd}\nvbias_n bias_n vss 0\nvinput vout vg dc 0\n"
             "rvg_ret vg vg_ret 1k\n",
             x10_placement(placement),
             "cout_x10 vout_x10 vss 2p\n"]
    lines += [f"xunit{k} unit{k} vg vss rhigh w={width} l={length}\nvunit{k} unit{k} vg dc 0 ac 1\n"
              for k, (width, length) in enumerate(sizes)]

    control = [CONTROL, "ac lin 1 1 1\n"]
    control += [f"let g = real(-i(vunit{k}))\necho unit_siemens_{k} = $&g\n" for k in range(len(sizes))]
    for index, level in enumerate(inputs):
        control.append(f"alter vinput dc = {level:.9g}\nop\n"
                       f"let above = v(vout_x10) - v(vg)\necho x10_above_{index} = $&above\n"
                       f"let level = v(vout_x10) - v(vss)\necho x10_level_{index} = $&level\n")
    control.append(".endc\n.end\n")
    deck = folder / "x10.sp"
    deck.write_text("".join(lines) + "".join(control))
    values = run(deck, folder)

    conductance = dict(zip(sizes, require(values, [f"unit_siemens_{k}" for k in range(len(sizes))], deck)))
    r1, r2 = divider_resistance(conductance, divider["r1"], divider["r2"])
    window = len(X10_WINDOW_V)
    above = require(values, [f"x10_above_{k}" for k in range(window)], deck)
    low, high = require(values, [f"x10_level_{k}" for k in range(window, len(inputs))], deck)
    gain, offset = fit_gain(X10_WINDOW_V, above)
    if not low < high:
        raise MeasurementError(f"x10_amp's output reads {low:g} V overdriven low and {high:g} V overdriven high")
    return {"a10": gain, "voff10": offset, "vx10_min": low, "vx10_max": high, "r1": r1, "r2": r2}


def timer_bench(folder, header, netlist, limit=3.0):
    """The settle timer's time in seconds, from its run line's rise to DONE's, with the bias on."""
    deck = folder / "settle_timer.sp"
    deck.write_text(
        head("settle_timer: time from run to done", header, netlist)
        + "vdd vdd 0 {vdd}\nvon on 0 {vdd}\nvoff off 0 0\n"
        "vvg vg_source 0 {vg}\nrvg vg_source vg 1k\ncvg vg 0 100p\n"
        "vrun_p run_p 0 pwl(0 0 1m 0 1.01m {vdd})\nvrun_n run_n 0 pwl(0 {vdd} 1m {vdd} 1.01m 0)\n"
        "vhalf half 0 {vdd/2}\nrhalf half 0 1\n"
        "xbias vdd 0 on off ibias_tia ibias_buffer ibias_x10 ibias beta_bias\n"
        "xtimer vdd 0 vg run_p run_n on off ibias done settle_timer\ncdone done 0 10f\n"
        + CONTROL
        + "let half = @vhalf[dc]\nset half = $&half\n"
        "stop when v(done) > $half\n"
        f"tran 10u {limit:.9g} 0 100u\n"
        "meas tran run_rise when v(run_p) = $half rise=1\n"
        "meas tran done_rise when v(done) = $half rise=1\n"
        "let timer_s = done_rise - run_rise\necho timer_s = $&timer_s\n.endc\n.end\n")
    (timer,) = require(run(deck, folder), ["timer_s"], deck)
    if not timer > 0:
        raise MeasurementError(f"{deck}: DONE rose {timer:g} s after the run line")
    return timer

