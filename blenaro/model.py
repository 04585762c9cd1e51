"""Verilog-A model of the converter: its parameters from the blocks, and its agreement with the transistors."""

import argparse
import json
import pathlib
import sys

from blenaro import MeasurementError, command
from blenaro.blocks import blocks_bench, unit_bench, x10_bench
from blenaro.linearity import WINDOW_HIGH, WINDOW_LOW
from blenaro.modeldecks import SIGNAL, crossing, model_levels, x10_sweep
from blenaro.modelrecords import transfer_record, wakeup_record
from blenaro.netlists import TAPS, read_array, read_divider, read_placement, read_well, wiring_cards
from blenaro.settling import transimpedance
from blenaro.spice import CONTROL, environment, head, require, run

# VOUT_X10 is compared at the middle of its window
X10_POINT_V = (WINDOW_LOW + WINDOW_HIGH) / 2

X10_CELLS = ("beta_bias", "x10_amp", "range_divider")

# the op-amp's output resistance in the model is kept low, because its one
# pole carries the dynamics; x10_amp's is kept far below the divider that it
# drives, because the divider's load is already in the measured gain
OUTPUT_RESISTANCE = 1e3
X10_OUTPUT_RESISTANCE = 1.0

# switch control edge against vdd/2, and the knee of VOUT_X10's limits
CONTROL_EDGE_V = 0.02
X10_KNEE_V = 0.01


def parameters(array, unit, blocks, x10, vdd):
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
        "ron_hold": blocks["ron"], "ron_short": blocks["ron"],
        "vlogic": vdd / 2, "vedge": CONTROL_EDGE_V,
        "a10": x10["a10"], "voff10": x10["voff10"],
        "vx10_min": x10["vx10_min"], "vx10_max": x10["vx10_max"],
        "rout10": X10_OUTPUT_RESISTANCE, "rdivider": x10["r1"] + x10["r2"],
        "vknee": X10_KNEE_V,
    }
    return cards


def agreement_pct(model, transistors, vg):
    """Model output against the transistors', in % of the transistors' output above vg."""
    span = transistors - vg
    if span == 0:
        raise MeasurementError("the transistors' output sits exactly at VG")
    return 100.0 * abs(model - transistors) / abs(span)


def converter_bench(folder, header, netlist, root, array, currents):
    """VOUT and VOUT_X10 above VG of the whole converter on transistors, settled at each input current."""
    steps = []
    for index, current in enumerate(currents):
        steps.append(f"alter iin dc = {current:.9g}\nop\n"
                     f"let level = v(vout) - v(vg)\necho vout_{index} = $&level\n"
                     f"let level = v(vout_x10) - v(vg)\necho x10_{index} = $&level\n")
    deck = folder / "converter.sp"
    deck.write_text(
        head("converter: settled outputs of the whole converter", header, netlist)
        + f'.include "{array}"\n'
        + f'.include "{root}/benches/controls.inc"\n.include "{root}/benches/converter.inc"\n'
        + "iin 0 we dc 0\n" + CONTROL + "".join(steps) + ".endc\n.end\n")
    values = run(deck, folder)
    count = len(currents)
    return (require(values, [f"vout_{k}" for k in range(count)], deck),
            require(values, [f"x10_{k}" for k in range(count)], deck))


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
    placement = read_placement((root / "cells/blenaro_core.spice").read_text(), X10_CELLS)
    unit = unit_bench(folder, header, root, array["units"])
    blocks = blocks_bench(folder, header, netlist, well, array["mim"])
    x10 = x10_bench(folder, header, netlist, placement, divider)
    cards = parameters(array, unit, blocks, x10, vdd)
    (folder / "model_parameters.json").write_text(json.dumps(cards, indent=1) + "\n")

    # the model finds the current that puts VOUT_X10 mid-window
    _, window_current, _, window_x10 = x10_sweep(folder, header, osdi, cards)
    point = crossing(window_current, window_x10, X10_POINT_V)

    currents = [SIGNAL, 0.0, point]
    (model_signal, model_zero, _), (_, _, model_x10) = model_levels(folder, header, osdi, cards, currents)
    (signal, zero, vout_level), (_, _, x10_level) = converter_bench(folder, header, netlist, root, schematic,
                                                                    currents)
    if not WINDOW_LOW <= x10_level <= WINDOW_HIGH:
        raise MeasurementError(f"the transistors' VOUT_X10 stands {x10_level * 1e3:.1f} mV above VG at "
                               f"{point * 1e12:.4g} pA, outside its window")
    return {
        "error_pct": agreement_pct(model_signal, signal, 0.0),
        "gain_gohm": transimpedance(model_signal, model_zero, SIGNAL) / 1e9,
        "transistor_gain_gohm": transimpedance(signal, zero, SIGNAL) / 1e9,
        "model_offset_mv": model_zero * 1e3,
        "transistor_offset_mv": zero * 1e3,
        "string_gohm": array["units"] * unit[1] / unit[0] / 1e9,
        "x10_error_pct": agreement_pct(model_x10, x10_level, 0.0),
        "x10_amp_error_pct": agreement_pct(x10["a10"] * vout_level + x10["voff10"], x10_level, 0.0),
        "x10_current_pa": point * 1e12,
        "x10_model_mv": model_x10 * 1e3,
        "x10_transistor_mv": x10_level * 1e3,
        "x10_gain": x10["a10"],
        "x10_offset_mv": x10["voff10"] * 1e3,
        "x10_low_v": x10["vx10_min"],
        "x10_high_v": x10["vx10_max"],
        "r1_ohm": x10["r1"],
        "r2_ohm": x10["r2"],
        "divider_ratio": 1 + x10["r1"] / x10["r2"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blenaro.model", description=__doc__.splitlines()[0])
    parser.add_argument("--osdi", default="build/model/blenaro_tia.osdi", help="compiled model")
    commands = parser.add_subparsers(dest="record", required=True)
    commands.add_parser("bench", help="block simulations and agreement, in $SIGNOFF_DIR")
    transfer = commands.add_parser("transfer", help="transfer curves from a bench run's folder")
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
            return bench(pathlib.Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"),
                         environment("SIGNOFF_NETLIST"), pathlib.Path.cwd(), osdi,
                         float(environment("SIGNOFF_VDD")))
        if args.record == "transfer":
            return transfer_record(args.folder, osdi, args.wiring)
        return wakeup_record(args.folder, osdi, args.rtl, args.stop, args.wiring)

    return command.emit("blenaro.model", measure)


if __name__ == "__main__":
    sys.exit(main())
