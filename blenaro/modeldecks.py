"""Decks that run the Verilog-A converter, with its parameters from a model bench run."""

import json
import pathlib

import numpy as np

from blenaro import MeasurementError, wrdata
from blenaro.linearity import WINDOW_HIGH, WINDOW_LOW
from blenaro.netlists import TAPS, read_array, wiring_cards
from blenaro.spice import require, run

# input current of the model's settled output and wake-up
SIGNAL = -5e-12

# a sweep spans outputs this far above VG around the 20 to 200 mV window
SWEEP_LOW_V = 0.010
SWEEP_HIGH_V = 0.240

# probe currents that find VOUT_X10's slope near zero input, and VOUT's in
# the 1 GOhm range
X10_PROBE = 0.1e-12
WIDE_PROBE = 10e-12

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
cout_x10 vout_x10 vss 2p
"""

READY_STATE = "vamp amp_en vss {vdd}\nvhold hold vss 0\nvshort short vss 0\n"


def range_control(wide):
    """WIDE high for the 1 GOhm range, low for the 10 GOhm range."""
    return "vwide wide vss {vdd}\n" if wide else "vwide wide vss 0\n"


def model_card(cards):
    words = " ".join(f"{name}={value:.9g}" for name, value in cards.items())
    return f".model converter blenaro_tia {words}\n"


def corner_lines(header):
    """Temperature, options and parameters of a signoff header, without the kit's models, which the model needs not."""
    lines = [line for line in pathlib.Path(header).read_text().splitlines()
             if line.lower().startswith((".temp", ".param", ".option"))]
    if not any(line.lower().startswith(".temp") for line in lines):
        raise MeasurementError(f"{header} sets no temperature")
    return "\n".join(lines) + "\n"


def model_head(title, header, osdi, cards, circuit):
    return (title + "\n" + corner_lines(header) + FIXTURE + circuit
            + "ntia we vout vout_x10 vg vss amp_en hold short wide converter\n" + model_card(cards)
            + ".control\n" + f"pre_osdi {osdi}\n" + "set num_threads=1\nset wr_singlescale\nset wr_vecnames\n")


def model_levels(folder, header, osdi, cards, currents, name="model", wide=False):
    """VOUT and VOUT_X10 above VG, settled at each input current, as two lists."""
    steps = []
    for index, current in enumerate(currents):
        steps.append(f"alter iin dc = {current:.9g}\nop\n"
                     f"let level = v(vout) - v(vg)\necho vout_{index} = $&level\n"
                     f"let level = v(vout_x10) - v(vg)\necho x10_{index} = $&level\n")
    deck = folder / f"{name}.sp"
    deck.write_text(
        model_head(f"{name}: Verilog-A converter, settled outputs", header, osdi, cards,
                   READY_STATE + range_control(wide) + "iin 0 we dc 0\n")
        + "".join(steps) + ".endc\n.end\n")
    values = run(deck, folder)
    count = len(currents)
    return (require(values, [f"vout_{k}" for k in range(count)], deck),
            require(values, [f"x10_{k}" for k in range(count)], deck))


def sweep(folder, name, title, header, osdi, cards, first, last, points, wide=False):
    """Input current, VOUT and VOUT_X10 above VG over a DC sweep of the input."""
    step = (last - first) / points
    deck = folder / f"{name}.sp"
    deck.write_text(
        model_head(title, header, osdi, cards, READY_STATE + range_control(wide) + "iin 0 we dc 0\n")
        + f"dc iin {first} {last + step / 2} {step}\n"
        + "let vout = v(vout) - v(vg)\nlet vout_x10 = v(vout_x10) - v(vg)\n"
        + f"wrdata {name}.dat vout vout_x10\n.endc\n.end\n")
    run(deck, folder)
    data = wrdata.read(folder / f"{name}.dat", ["i-sweep", "vout", "vout_x10"])
    return data["i-sweep"], data["vout"], data["vout_x10"]


def sweep_span(zero_above, probe_above, probe):
    """Currents that put an output SWEEP_LOW_V and SWEEP_HIGH_V above VG, on the line through two points.

    The probe is an input current beside zero input; a positive current
    lowers the output.
    """
    if probe == 0:
        raise MeasurementError("the probe current is zero")
    resistance = (zero_above - probe_above) / probe
    if resistance <= 0:
        raise MeasurementError(f"the output does not fall with the input current ({resistance:.3g} Ohm)")
    return (zero_above - SWEEP_LOW_V) / resistance, (zero_above - SWEEP_HIGH_V) / resistance


def window_sweep(folder, name, what, header, osdi, cards, output, probe, wide=False, points=40):
    """An output at zero input, and a sweep over the currents that span its window.

    A probe current toward the window's middle gives a line through the
    zero-input output, and the sweep runs between the currents at which that
    line stands SWEEP_LOW_V and SWEEP_HIGH_V above VG.
    """
    index = {"vout": 0, "vout_x10": 1}[output]
    zero = model_levels(folder, header, osdi, cards, [0.0], f"{name}_zero", wide)[index][0]
    if zero <= (WINDOW_LOW + WINDOW_HIGH) / 2:
        probe = -probe
    level = model_levels(folder, header, osdi, cards, [probe], f"{name}_probe", wide)[index][0]
    first, last = sweep_span(zero, level, probe)
    swept = sweep(folder, f"{name}_window", f"{name} window: Verilog-A converter over {what}", header, osdi, cards,
                  first, last, points, wide)
    return zero, *swept


def x10_sweep(folder, header, osdi, cards, points=40):
    """VOUT_X10 at zero input, and a sweep over the currents that span its own window."""
    return window_sweep(folder, "x10", "VOUT_X10's window", header, osdi, cards, "vout_x10", X10_PROBE,
                        points=points)


def wide_sweep(folder, header, osdi, cards, points=40):
    """VOUT at zero input in the 1 GOhm range, and a sweep over the currents that span its window there."""
    zero, current, vout, _ = window_sweep(folder, "wide", "VOUT's window in the 1 GOhm range", header, osdi,
                                          cards, "vout", WIDE_PROBE, wide=True, points=points)
    return zero, current, vout


def run_folder(path, wiring=None):
    """A model bench run's folder and its parameters, with the drawn array's wiring if a netlist is given."""
    folder = pathlib.Path(path)
    for name in ("header.spice", "model_parameters.json"):
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder} has no {name}; run the model bench there first")
    try:
        cards = json.loads((folder / "model_parameters.json").read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{folder / 'model_parameters.json'} is not JSON: {error}") from None
    if not isinstance(cards, dict) or not all(isinstance(value, (int, float)) for value in cards.values()):
        raise MeasurementError(f"{folder / 'model_parameters.json'} holds other than named numbers")
    if wiring:
        if not pathlib.Path(wiring).is_file():
            raise MeasurementError(f"no extracted array at {wiring} (make extracted)")
        drawn = read_array(pathlib.Path(wiring).read_text())
        try:
            taps = [sum(cards[f"units{k}"] for k in range(1, index + 1)) for index in range(1, TAPS + 1)]
            units = sum(cards[f"units{k}"] for k in range(1, TAPS + 2))
        except KeyError as error:
            raise MeasurementError(f"the model parameters have no {error.args[0]}") from None
        if drawn["units"] != units or drawn["taps"] != taps:
            raise MeasurementError(f"{wiring} has other units or taps than the model bench's array")
        cards |= wiring_cards(drawn)
    return folder, cards


def crossing(current, output, level):
    """The current at which an output that falls with the current passes level, by linear interpolation."""
    current = np.asarray(current, dtype=float)
    output = np.asarray(output, dtype=float)
    order = np.argsort(current)
    current, output = current[order], output[order]
    if current.size < 2 or np.any(np.diff(output) >= 0):
        raise MeasurementError("the output does not fall steadily with the current")
    if not output[-1] <= level <= output[0]:
        raise MeasurementError(f"the output never passes {level * 1e3:g} mV above VG")
    return float(np.interp(level, output[::-1], current[::-1]))
