"""Verilog-A model of the converter: its parameters from the blocks, and its agreement with the transistors."""

import argparse
import json
import pathlib
import sys

from blenaro import MeasurementError, command
from blenaro.blocks import blocks_bench, string_bench, timer_bench, unit_bench, x10_bench
from blenaro.linearity import WINDOW_HIGH, WINDOW_LOW
from blenaro.modeldecks import SIGNAL, crossing, model_levels, wide_sweep, x10_sweep
from blenaro.modelrecords import transfer_record, wakeup_record, wide_record
from blenaro.netlists import TAPS_WIDE, read_array, read_divider, read_placement, read_well, wiring_cards
from blenaro.settling import transimpedance
from blenaro.spice import CONTROL, environment, head, require, run

# VOUT_X10, and VOUT in the 1 GOhm range, are compared at the middle of
# their window
POINT_V = (WINDOW_LOW + WINDOW_HIGH) / 2

X10_CELLS = ("beta_bias", "x10_amp", "range_divider")

# the op-amp's output resistance in the model is kept low, because its one
# pole carries the dynamics; x10_amp's is kept far below the divider that it
# drives, because the divider's load is already in the measured gain
OUTPUT_RESISTANCE = 1e3
X10_OUTPUT_RESISTANCE = 1.0

# switch control edge against vdd/2, and the knee of VOUT_X10's limits
CONTROL_EDGE_V = 0.02
X10_KNEE_V = 0.01


def string_cards(array, unit, string, suffix=""):
    """One string's parameters: units between its taps, unit law, well, wiring, Cf and grading capacitors."""
    i0, vt = unit
    taps = array["taps"]
    bounds = [0, *taps, array["units"]]
    cards = {f"units{k + 1}{suffix}": bounds[k + 1] - bounds[k] for k in range(len(taps) + 1)}
    cards |= {name + suffix: value for name, value in (
        ("i0", i0), ("vt", vt), ("cj0", string["cj0"]), ("phi", string["phi"]), ("mj", string["mj"]),
        ("isat", string["isat"]), ("gleak", string["gleak"]), ("cf", string["mim"][0]))}
    cards |= wiring_cards(array, suffix)
    cards |= {f"ct{k + 1}{suffix}": string["mim"][tap] for k, tap in enumerate(taps)}
    return cards


def parameters(array, unit, blocks, x10, vdd, wide):
    """The model's .model parameters from the block figures; wide holds the wide string's array, unit and blocks."""
    wide_array, wide_unit, wide_blocks = wide
    cards = string_cards(array, unit, blocks)
    cards |= string_cards(wide_array, wide_unit, wide_blocks, "_wide")
    cards |= {
        "a0": blocks["a0"], "fp": blocks["fp"], "vos": blocks["vos"],
        "vout_min": blocks["vout_min"], "vout_max": blocks["vout_max"],
        "rout": OUTPUT_RESISTANCE,
        "ron_hold": blocks["ron"], "ron_short": blocks["ron"], "ron_wide": blocks["ron"],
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


def converter_bench(folder, header, netlist, root, arrays, currents, gigaohms=10):
    """VOUT and VOUT_X10 above VG of the whole converter on transistors, settled at each input current.

    The arrays are the narrow and the wide string's netlists; gigaohms is the
    benches' range parameter (1 switches the wide string in).
    """
    steps = []
    for index, current in enumerate(currents):
        steps.append(f"alter iin dc = {current:.9g}\nop\n"
                     f"let level = v(vout) - v(vg)\necho vout_{index} = $&level\n"
                     f"let level = v(vout_x10) - v(vg)\necho x10_{index} = $&level\n")
    name = "converter" if gigaohms == 10 else f"converter_{gigaohms}g"
    deck = folder / f"{name}.sp"
    deck.write_text(
        head(f"{name}: settled outputs of the whole converter in the {gigaohms} GOhm range", header, netlist)
        + "".join(f'.include "{array}"\n' for array in arrays)
        + f'.include "{root}/benches/controls.inc"\n.include "{root}/benches/converter.inc"\n'
        + f".param range={gigaohms}\n"
        + "iin 0 we dc 0\n" + CONTROL + "".join(steps) + ".endc\n.end\n")
    values = run(deck, folder)
    count = len(currents)
    return (require(values, [f"vout_{k}" for k in range(count)], deck),
            require(values, [f"x10_{k}" for k in range(count)], deck))


def bench(folder, header, netlist, root, osdi, vdd):
    """Block simulations, the model's parameters and its agreement with the transistors.

    The arrays are the generator's schematics, in the block simulations and in
    the whole converter alike, so the model is compared with the same arrays
    that it was given.
    """
    schematic = root / "cells/feedback_array.spice"
    wide_schematic = root / "cells/feedback_array_wide.spice"
    array = read_array(schematic.read_text())
    well = read_well((root / "cells/feedback_network.spice").read_text())
    wide_array = read_array(wide_schematic.read_text(), "feedback_array_wide", TAPS_WIDE)
    wide_well = read_well((root / "cells/feedback_network_wide.spice").read_text())
    divider = read_divider((root / "cells/range_divider.spice").read_text())
    placement = read_placement((root / "cells/blenaro_core.spice").read_text(), X10_CELLS)
    unit = unit_bench(folder, header, root, array["units"])
    wide_unit = unit_bench(folder, header, root, wide_array["units"], "reference_unit_wide", "unit_wide")
    blocks = blocks_bench(folder, header, netlist, well, array["mim"])
    wide_blocks = string_bench(folder, header, netlist, wide_well, wide_array["mim"], "string_wide")
    x10 = x10_bench(folder, header, netlist, placement, divider)
    timer = timer_bench(folder, header, netlist)
    (folder / "settle_timer.json").write_text(json.dumps({"timer_s": timer}) + "\n")
    cards = parameters(array, unit, blocks, x10, vdd, (wide_array, wide_unit, wide_blocks))
    (folder / "model_parameters.json").write_text(json.dumps(cards, indent=1) + "\n")

    # the model finds the current that puts VOUT_X10 mid-window, and the one
    # that puts VOUT mid-window in the 1 GOhm range
    _, window_current, _, window_x10 = x10_sweep(folder, header, osdi, cards)
    point = crossing(window_current, window_x10, POINT_V)
    _, wide_current, wide_vout = wide_sweep(folder, header, osdi, cards)
    wide_point = crossing(wide_current, wide_vout, POINT_V)

    currents = [SIGNAL, 0.0, point]
    arrays = (schematic, wide_schematic)
    (model_signal, model_zero, _), (_, _, model_x10) = model_levels(folder, header, osdi, cards, currents)
    (signal, zero, vout_level), (_, _, x10_level) = converter_bench(folder, header, netlist, root, arrays, currents)
    if not WINDOW_LOW <= x10_level <= WINDOW_HIGH:
        raise MeasurementError(f"the transistors' VOUT_X10 stands {x10_level * 1e3:.1f} mV above VG at "
                               f"{point * 1e12:.4g} pA, outside its window")

    wide_currents = [wide_point, 0.0]
    (model_wide, model_wide_zero), _ = model_levels(folder, header, osdi, cards, wide_currents, "model_wide",
                                                    wide=True)
    (wide_level, wide_zero), _ = converter_bench(folder, header, netlist, root, arrays, wide_currents, 1)
    if not WINDOW_LOW <= wide_level <= WINDOW_HIGH:
        raise MeasurementError(f"the transistors' VOUT stands {wide_level * 1e3:.1f} mV above VG at "
                               f"{wide_point * 1e12:.4g} pA in the 1 GOhm range, outside its window")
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
        "wide_error_pct": agreement_pct(model_wide, wide_level, 0.0),
        "wide_current_pa": wide_point * 1e12,
        "wide_gain_gohm": transimpedance(model_wide, model_wide_zero, wide_point) / 1e9,
        "wide_transistor_gain_gohm": transimpedance(wide_level, wide_zero, wide_point) / 1e9,
        "wide_model_offset_mv": model_wide_zero * 1e3,
        "wide_transistor_offset_mv": wide_zero * 1e3,
        "wide_string_gohm": wide_array["units"] * wide_unit[1] / wide_unit[0] / 1e9,
        "wide_cj0_ff": wide_blocks["cj0"] * 1e15,
        "wide_cf_pf": wide_blocks["mim"][0] * 1e12,
        "timer_ms": timer * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blenaro.model", description=__doc__.splitlines()[0])
    parser.add_argument("--osdi", default="build/model/blenaro_tia.osdi", help="compiled model")
    commands = parser.add_subparsers(dest="record", required=True)
    commands.add_parser("bench", help="block simulations and agreement, in $SIGNOFF_DIR")
    transfer = commands.add_parser("transfer", help="transfer curves from a bench run's folder")
    transfer.add_argument("folder")
    transfer.add_argument("--wiring", help="extracted array whose wiring capacitors the record adds")
    wide = commands.add_parser("wide", help="transfer curve in the 1 GOhm range from a bench run's folder")
    wide.add_argument("folder")
    wide.add_argument("--wiring", help="extracted array whose wiring capacitors the record adds")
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
        if args.record == "wide":
            return wide_record(args.folder, osdi, args.wiring)
        return wakeup_record(args.folder, osdi, args.rtl, args.stop, args.wiring)

    return command.emit("blenaro.model", measure)


if __name__ == "__main__":
    sys.exit(main())
