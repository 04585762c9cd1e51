"""Range change in ready: RANGE 00 to 10 and back, whole converter with the sequencer."""

import argparse
import pathlib
import sys

import numpy as np

from blenaro import MeasurementError, command, wrdata
from blenaro.linearity import WINDOW_HIGH, WINDOW_LOW
from blenaro.operating import check_points
from blenaro.settling import error_pct, settle_time, value_at
from blenaro.spice import CONTROL, environment, head, require, run
from blenaro.wakeup import ready_time

# probe currents, about 10 to 100 mV of output at the slow corner
PROBE_10 = 1e-12
PROBE_1 = 10e-12

# READY stays high until the synchronised request restarts settle
READY_LOW_AFTER = 10e-3

# each request comes this long after READY has risen, so that it is made in
# ready whatever READY's delay: the settle timer holds READY to about 0.56 s
# at ss_30C_1v08, where the 90-cycle count alone gives 96.5 ms. READY rises
# on a clock edge, so a whole number of cycles would put the request's edge
# on the clock's; half a cycle more keeps it between edges
AFTER_READY = 5.5e-3
RECORD_AFTER_READY = 20e-3
ENABLE = 1e-3

# a record whose READY never comes ends here
RECORD_LIMIT = 3.0


def _gain(zero_above, probe_above, probe):
    if probe <= 0:
        raise MeasurementError("the probe current must be positive")
    gain = (zero_above - probe_above) / probe
    if gain <= 0:
        raise MeasurementError(f"the output rises with the probe current ({gain:.3g} Ohm)")
    return gain


def pick_current(narrow, wide, probes=(PROBE_10, PROBE_1)):
    """A current inside both ranges' output windows, and the two gains it was read with.

    narrow and wide are each (output above VG at zero input, output above VG
    at the probe current), the probe a positive current that lowers the
    output. The 10 GOhm output reaches the top of its window at the more
    negative current of the two ends that bound the overlap, the 1 GOhm one
    the bottom of its window at the other; the current is midway, with each
    output taken as linear in the current.
    """
    gain_10 = _gain(*narrow, probes[0])
    gain_1 = _gain(*wide, probes[1])
    if gain_1 >= gain_10:
        raise MeasurementError(f"the 1 GOhm range ({gain_1:.3g} Ohm) is not below "
                               f"the 10 GOhm range ({gain_10:.3g} Ohm)")
    top_10 = (narrow[0] - WINDOW_HIGH) / gain_10
    bottom_1 = (wide[0] - WINDOW_LOW) / gain_1
    if top_10 > bottom_1:
        raise MeasurementError(f"the windows do not overlap: the 10 GOhm output leaves its window "
                               f"at {top_10 * 1e12:.3g} pA, the 1 GOhm output enters its own "
                               f"at {bottom_1 * 1e12:.3g} pA")
    return 0.5 * (top_10 + bottom_1), gain_10, gain_1


def change_figures(t, vout, ready, vg, request, back, final_wide, final_narrow):
    """Settling after each request and the error when READY rises again.

    The output must lie within 1% of its 10 GOhm level at the first request,
    or the first figure would hold the rest of the wake-up.
    """
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    ready = np.asarray(ready, dtype=float)
    if not t[0] < request < back < t[-1]:
        raise MeasurementError(f"requests at {request:g} and {back:g} s do not lie in the record "
                               f"({t[0]:g} to {t[-1]:g} s)")
    start = error_pct(value_at(t, vout, request), final_narrow, vg)
    if start > 1.0:
        raise MeasurementError(f"the output is {start:.3g}% off its 10 GOhm level at the request: "
                               "the wake-up had not settled")
    before = t < back
    to_wide = settle_time(t[before], vout[before], final_wide, vg, request)
    to_narrow = settle_time(t, vout, final_narrow, vg, back)

    figures = {"settle_ms": max(to_wide, to_narrow) * 1e3,
               "to_1_ms": to_wide * 1e3,
               "to_10_ms": to_narrow * 1e3,
               "start_error_pct": start}
    for name, begin, end, final in (("1", request, back, final_wide),
                                    ("10", back, t[-1], final_narrow)):
        window = (t >= begin + READY_LOW_AFTER) & (t <= end)
        rise = ready_time(t[window], ready[window])
        figures[f"ready_{name}_ms"] = (rise - begin) * 1e3
        figures[f"ready_error_{name}_pct"] = error_pct(value_at(t, vout, rise), final, vg)
    return figures


# a cold operating point at ss_30C_1v08 is not found at every current
# (doc/failures.rst, No operating point for the range bench's reference at
# the slow corner), so each level is reached by a DC sweep from zero input,
# whose cold point converges, in steps in picoamperes
SWEEP_STEPS = 20
COLD_OP = "option itl1=1000\n"


def _levels_deck(folder, name, header, netlist, root, vdd, currents):
    """Operating points of the converter in ready, at each (range, current)."""
    lines = [head(f"{name}: converter in ready, settled", header, netlist),
             f'.include "{root}/benches/controls.inc"\n.include "{root}/benches/converter.inc"\n',
             "* the bench current from a G source of 1 pA per volt\n"
             "vin in_pa 0 dc 0\ngin 0 we in_pa 0 1p\n", CONTROL, COLD_OP]
    for index, (range_gohm, current) in enumerate(currents):
        picoamperes = current * 1e12
        lines.append(f"alter vwide dc = {vdd if range_gohm == 1 else 0}\n")
        if picoamperes == 0:
            lines.append("alter vin dc = 0\nop\n")
            node = "v({})"
        else:
            # the sweep's end lies half a step past the current, so that
            # rounding cannot drop the point at the current, which is then
            # the point after SWEEP_STEPS steps
            step = picoamperes / SWEEP_STEPS
            lines.append(f"dc vin 0 {picoamperes + step / 2:.9g} {step:.9g}\n")
            node = f"v({{}})[{SWEEP_STEPS}]"
        values = [("in", node.format("in_pa"))] + [
            (net, f"{node.format(net)} - {node.format('vss')}") for net in ("vout", "we", "vg")]
        for net, value in values:
            lines.append(f"let {net}_{index} = {value}\necho {net}_{index} = $&{net}_{index}\n")
    lines.append(".endc\n.end\n")
    deck = folder / f"{name}.sp"
    deck.write_text("".join(lines))
    values = run(deck, folder)
    levels = []
    for k, (_, current) in enumerate(currents):
        swept, vout, we, vg = require(values, [f"in_{k}", f"vout_{k}", f"we_{k}", f"vg_{k}"], deck)
        # echo prints six significant digits
        if abs(swept - current * 1e12) > 2e-5 * max(1.0, abs(current * 1e12)):
            raise MeasurementError(f"{deck}: the sweep stood at {swept:g} pA after {SWEEP_STEPS} "
                                   f"steps, not at {current * 1e12:g} pA")
        levels.append((vout, we, vg))
    return levels


def _schedule(vdd):
    """Control lines that pause the transient on each READY edge and set the
    range requests there: 10 after the first READY, 00 after the second, and
    the record's end after the third. A level stop fires again on resume
    unless it is deleted first."""
    ready = "delete all\nstop when v(ready) > $&ready_level\nresume\n"
    low = "delete all\nstop when time > $&ready_gone\nresume\n"
    return (
        "let ready_level = @vready_level[dc]\n"
        "stop when v(ready) > $&ready_level\n"
        f"tran 100u {RECORD_LIMIT:.9g} 0 100u\n"
        f"let request_at = time[length(time) - 1] + {AFTER_READY:.9g}\n"
        "let request_end = request_at + 10u\n"
        f"alter @vrange1[pwl] = [ 0 0 $&request_at 0 $&request_end {vdd:.9g} ]\n"
        f"let ready_gone = request_at + {READY_LOW_AFTER:.9g}\n"
        + low + ready
        + f"let back_at = time[length(time) - 1] + {AFTER_READY:.9g}\n"
        "let back_end = back_at + 10u\n"
        f"alter @vrange1[pwl] = [ 0 0 $&request_at 0 $&request_end {vdd:.9g} "
        f"$&back_at {vdd:.9g} $&back_end 0 ]\n"
        f"let ready_gone = back_at + {READY_LOW_AFTER:.9g}\n"
        + low + ready
        + f"let record_end = time[length(time) - 1] + {RECORD_AFTER_READY:.9g}\n"
        "delete all\nstop when time > $&record_end\nresume\n"
        "echo request_at = $&request_at\necho back_at = $&back_at\n")


def bench(folder, header, netlist, root, vdd):
    """Pick the current, settle both ranges there, then the transient with the sequencer."""
    probes = _levels_deck(folder, "probe", header, netlist, root, vdd,
                          [(10, 0.0), (10, PROBE_10), (1, 0.0), (1, PROBE_1)])
    above = [vout - vg for vout, _, vg in probes]
    current, _, _ = pick_current(above[0:2], above[2:4])

    wide, narrow = _levels_deck(folder, "levels", header, netlist, root, vdd,
                                [(1, current), (10, current)])
    for (vout, we, vg), what in ((wide, "1 GOhm range"), (narrow, "10 GOhm range")):
        check_points([current], [vout], [we], [vg], vdd, what)
        if not WINDOW_LOW <= vout - vg <= WINDOW_HIGH:
            raise MeasurementError(f"at {current * 1e12:.4g} pA the {what} output lies "
                                   f"{(vout - vg) * 1e3:.1f} mV above VG, outside its window")
    vg = narrow[2]

    deck = folder / "rangechange.sp"
    deck.write_text(
        head("rangechange: RANGE 00 to 10 and back in ready", header, netlist)
        + f'.include "{root}/benches/converter.inc"\n'
        + f"iin 0 we dc {current:.9g}\n"
        + f'.include "{root}/benches/sequencer.inc"\n'
        + f".param enable_at={ENABLE:.9g}\n"
        + CONTROL
        + f"shell ln -sf {root}/build/cosim/sequencer.vvp sequencer.vvp\n"
        + "save vout ready vss\n"
        + _schedule(vdd)
        + "let vout = v(vout) - v(vss)\nlet ready = v(ready) - v(vss)\n"
        + "wrdata rangechange.dat vout ready\n.endc\n.end\n")
    request, back = require(run(deck, folder), ["request_at", "back_at"], deck)
    record = wrdata.read(folder / "rangechange.dat", ["time", "vout", "ready"])
    figures = change_figures(record["time"], record["vout"], record["ready"], vg,
                             request, back, wide[0], narrow[0])
    figures["current_pa"] = current * 1e12
    figures["request_ms"] = (request - ENABLE) * 1e3
    figures["output_1_mv"] = (wide[0] - vg) * 1e3
    figures["output_10_mv"] = (narrow[0] - vg) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blenaro.rangechange", description=__doc__.splitlines()[0])
    parser.parse_args(argv)

    def measure():
        return bench(pathlib.Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_HEADER"),
                     environment("SIGNOFF_NETLIST"), pathlib.Path.cwd(),
                     float(environment("SIGNOFF_VDD")))

    return command.emit("blenaro.rangechange", measure)


if __name__ == "__main__":
    sys.exit(main())
