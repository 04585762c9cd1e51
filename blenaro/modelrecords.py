"""Records on the Verilog-A model too long for the transistors: transfer curves and the wake-up."""

import json
import math
import pathlib

from blenaro import MeasurementError, wrdata
from blenaro.linearity import nonlinearity_pct
from blenaro.modeldecks import (SIGNAL, model_head, model_levels, range_control, run_folder, sweep, sweep_span,
                                wide_sweep, x10_sweep)
from blenaro.netlists import read_cycles
from blenaro.ranges import slope, window_currents
from blenaro.settling import error_pct, settle_time, value_at
from blenaro.spice import run
from blenaro.wakeup import after_ready_error


def x10_figures(zero, current, vout, vout_x10):
    """VOUT_X10's window, gain, nonlinearity and slope against VOUT's, from one sweep of both outputs."""
    currents = window_currents(current, vout_x10, 0.0)
    gain = slope(current, vout_x10, currents)
    reference = slope(current, vout, currents)
    if reference <= 0:
        raise MeasurementError("VOUT shows no transimpedance across VOUT_X10's window")
    return {"x10_nonlinearity_pct": nonlinearity_pct(current, vout_x10, 0.0),
            "x10_zero_mv": zero * 1e3,
            "x10_window_low_pa": currents[0] * 1e12,
            "x10_window_high_pa": currents[1] * 1e12,
            "x10_gain_gohm": gain / 1e9,
            "x10_ratio": gain / reference}


def transfer_record(folder, osdi, wiring=None, first=-0.1e-12, last=-50e-12, points=200):
    """The model's transfer curves with their nonlinearity over outputs 20 to 200 mV above VG, as in the linearity bench.

    VOUT's curve runs over a fixed span of input current and its window is
    swept apart. VOUT_X10 is swept over its own window, which moves with the
    zero-input output from corner to corner.
    """
    folder, cards = run_folder(folder, wiring)
    header = folder / "header.spice"
    current, vout, _ = sweep(folder, "transfer", "transfer: Verilog-A converter, output against input current",
                             header, osdi, cards, first, last, points)
    (signal, zero), _ = model_levels(folder, header, osdi, cards, [SIGNAL, 0.0], "levels")
    window_first, window_last = sweep_span(zero, signal, SIGNAL)
    window_current, window_vout, _ = sweep(folder, "window", "window: Verilog-A converter over the linearity window",
                                           header, osdi, cards, window_first, window_last, 40)
    return {"nonlinearity_pct": nonlinearity_pct(window_current, window_vout, 0.0),
            "output_at_first_mv": float(vout[0]) * 1e3,
            "output_at_last_mv": float(vout[-1]) * 1e3,
            "zero_mv": zero * 1e3,
            **x10_figures(*x10_sweep(folder, header, osdi, cards))}


def wide_figures(zero, current, vout):
    """VOUT's window, gain and nonlinearity in the 1 GOhm range, from one sweep over that window."""
    currents = window_currents(current, vout, 0.0)
    gain = slope(current, vout, currents)
    return {"wide_nonlinearity_pct": nonlinearity_pct(current, vout, 0.0),
            "wide_zero_mv": zero * 1e3,
            "wide_window_low_pa": currents[0] * 1e12,
            "wide_window_high_pa": currents[1] * 1e12,
            "wide_gain_gohm": gain / 1e9}


def wide_record(folder, osdi, wiring=None, first=-1e-12, last=-500e-12, points=200):
    """The model's transfer curve in the 1 GOhm range, with its gain and nonlinearity over its window.

    The curve runs over ten times VOUT's span of input current. The window is
    swept apart, from the zero-input output and a probe toward the window,
    because it moves with the string's resistance from corner to corner.
    """
    folder, cards = run_folder(folder, wiring)
    header = folder / "header.spice"
    _, vout, _ = sweep(folder, "wide_transfer", "wide transfer: Verilog-A converter in the 1 GOhm range",
                       header, osdi, cards, first, last, points, wide=True)
    return {"wide_output_at_first_mv": float(vout[0]) * 1e3,
            "wide_output_at_last_mv": float(vout[-1]) * 1e3,
            **wide_figures(*wide_sweep(folder, header, osdi, cards))}


def sequencer_edges(cycles, enable, period, first_edge, timer=0.0):
    """Times at which the sequencer moves HOLD, AMP_EN, SHORT and READY after EN rises.

    The settle timer starts on the edge that opens SHORT and runs for timer
    seconds; READY rises on the later of the settle count's last edge and
    the third edge after the timer ends (two synchroniser stages, then the
    state register).
    """
    edge = first_edge + math.ceil((enable - first_edge) / period) * period
    # two synchroniser stages, then the state register
    bias = edge + 2 * period
    follow = bias + cycles["bias"] * period
    settle = follow + cycles["follow"] * period
    ready = settle + max(cycles["settle"], math.floor(timer / period) + 3) * period
    return {"follow": follow, "settle": settle, "ready": ready}


def settle_timer(folder):
    """The settle timer's time in seconds from the model bench's block simulation."""
    path = pathlib.Path(folder) / "settle_timer.json"
    if not path.is_file():
        raise MeasurementError(f"{folder} has no settle_timer.json; run the model bench there first")
    try:
        timer = json.loads(path.read_text())["timer_s"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path} holds no timer_s: {error}") from None
    if not isinstance(timer, (int, float)) or not timer > 0:
        raise MeasurementError(f"{path} holds a timer of {timer!r} s")
    return float(timer)


def wakeup_record(folder, osdi, rtl, stop, wiring=None, enable=1e-3, period=1e-3, first_edge=0.5e-3, edge=10e-6):
    """The model's wake-up at SIGNAL, driven at the sequencer's edges, against its settled output."""
    folder, cards = run_folder(folder, wiring)
    header = folder / "header.spice"
    times = sequencer_edges(read_cycles(pathlib.Path(rtl).read_text()), enable, period, first_edge,
                            settle_timer(folder))
    follow, settle, ready = times["follow"], times["settle"], times["ready"]
    controls = (
        f"vamp amp_en vss pwl(0 0 {follow} 0 {follow + edge} {{vdd}})\n"
        f"vhold hold vss pwl(0 {{vdd}} {follow} {{vdd}} {follow + edge} 0)\n"
        f"vshort short vss pwl(0 {{vdd}} {settle} {{vdd}} {settle + edge} 0)\n"
        f"vready ready vss pwl(0 0 {ready} 0 {ready + edge} {{vdd}})\n"
        + range_control(False)
        + f"iin 0 we dc {SIGNAL}\n")
    deck = folder / "wakeup.sp"
    deck.write_text(
        model_head("wakeup: Verilog-A converter from sleep at the sequencer's edges", header, osdi, cards, controls)
        + f"tran 100u {stop} 0 100u\n"
        + "let vout = v(vout) - v(vg)\nlet ready = v(ready) - v(vss)\nwrdata wakeup.dat vout ready\n"
        + ".endc\n.end\n")
    run(deck, folder)
    (final,), _ = model_levels(folder, header, osdi, cards, [SIGNAL], "wakeup_levels")
    data = wrdata.read(folder / "wakeup.dat", ["time", "vout", "ready"])
    t, vout = data["time"], data["vout"]
    return {"settle_ms": settle_time(t, vout, final, 0.0, enable) * 1e3,
            "ready_error_pct": error_pct(value_at(t, vout, ready), final, 0.0),
            "ready_ms": (ready - enable) * 1e3,
            "after_ready_error_pct": after_ready_error(t, vout, final, 0.0, ready),
            "final_mv": final * 1e3}
