"""Datasheet plots from the records of one whole run.

Generator of doc/img/linearity.png, doc/img/outputs.png, doc/img/wakeup.png,
doc/img/loop.png and doc/img/noise.png, from the wrdata files that `signoff run signoff/blenaro.toml`
leaves under RUN/spec/BENCH/CORNER. Every record is read before a plot is
drawn, so a missing or unreadable one stops the script with exit status 1
and leaves the old plots in place.

    PYTHONPATH=. python3 doc/plots.py --run build/signoff/blenaro --name "whole run 2026-12-25"
"""

import argparse
import io
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

try:
    import matplotlib
except ImportError:
    sys.exit("plots: matplotlib is missing (python3 -m pip install matplotlib)")
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402
from PIL import Image  # noqa: E402

from blenaro import MeasurementError, wrdata  # noqa: E402
from blenaro.linearity import WINDOW_HIGH, WINDOW_LOW, window_fit  # noqa: E402
from blenaro.loop import loop_figures, phase_deg  # noqa: E402
from blenaro.noise import integrated_rms  # noqa: E402
from blenaro.settling import settle_time  # noqa: E402
from blenaro.wakeup import ready_time  # noqa: E402

CORNERS = ("tt_37C_1v20", "ss_30C_1v08", "ff_45C_1v32")
COLORS = {"tt_37C_1v20": "tab:blue", "ss_30C_1v08": "tab:orange",
          "ff_45C_1v32": "tab:green"}
LOOP_MODES = {"normal": "normal", "test_100p": "test, 100 pF lead",
              "test_1n": "test, 1 nF lead"}
NOISE_CORNER = "tt_37C_1v20"
NOISE_BAND = (0.1, 1000.0)
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "blenaro.limits.toml"
DPI = 100
TITLE_SIZE = 9


def limit(name, bound):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == name)


def bench_dir(run, bench, corner):
    path = Path(run) / "spec" / bench / corner
    if not path.is_dir():
        raise MeasurementError(f"{path}: no {bench} record at {corner} in this run")
    return path


def deck_vg(path):
    # vg as the run set it in its deck, the value the post step was given
    deck = path / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: file not found")
    match = re.search(r"^\.param\s+vg\s*=\s*(\S+)", deck.read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise MeasurementError(f"{deck}: no '.param vg=' line")
    return float(match.group(1))


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def measured(what, function, *args):
    # a record that is present but gives no figure is still drawn, and the
    # reason goes to stderr
    try:
        return function(*args)
    except MeasurementError as error:
        print(f"plots: {what} not measured: {error}", file=sys.stderr)
        return None


def save(fig, out):
    # a 128-colour palette keeps each file at about a third of its RGBA size,
    # with no visible change to lines or text
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(out, optimize=True)


# records

def read_linearity(run):
    curves = {}
    for corner in CORNERS:
        path = bench_dir(run, "linearity", corner)
        record = wrdata.read(path / "linearity.dat", ["i_in", "vout"])
        vg = deck_vg(path)
        fit = measured(f"linearity at {corner}", window_fit, record["i_in"],
                       record["vout"], vg)
        curves[corner] = (record["i_in"], record["vout"] - vg, fit)
    return curves


def read_outputs(run):
    # the range bench's folder carries the deck parameter, CORNER_range_100.0
    curves = {}
    for corner in CORNERS:
        folders = sorted((Path(run) / "spec" / "range").glob(f"{corner}_range_100*"))
        if len(folders) != 1:
            raise MeasurementError(f"{len(folders)} range bench folders of {corner} in {run}")
        record = wrdata.read(folders[0] / "range.dat", ["i_in", "vout", "vout_x10", "vg"])
        curves[corner] = (record["i_in"], record["vout"] - record["vg"],
                          record["vout_x10"] - record["vg"])
    return curves


def read_wakeup(run):
    curves = {}
    for corner in CORNERS:
        path = bench_dir(run, "wakeup", corner)
        record = wrdata.read(path / "wakeup.dat", ["time", "vout", "ready"])
        levels = wrdata.read(path / "wakeup_levels.dat", ["final", "vg", "enable"])
        if len(levels["final"]) != 1:
            raise MeasurementError(f"{path / 'wakeup_levels.dat'}: expected one row")
        final, vg, enable = (float(levels[name][0]) for name in ("final", "vg", "enable"))
        t, vout = record["time"], record["vout"]
        settle = measured(f"settling at {corner}", settle_time, t, vout, final, vg, enable)
        ready = measured(f"READY at {corner}", ready_time, t, record["ready"])
        curves[corner] = {
            "time": (t - enable) * 1e3, "above": (vout - vg) * 1e3,
            "ready": record["ready"], "final": (final - vg) * 1e3,
            "ready_ms": None if ready is None else (ready - enable) * 1e3,
            "settle_ms": None if settle is None else settle * 1e3,
        }
    return curves


def read_loop(run):
    corners = {}
    for corner in CORNERS:
        path = bench_dir(run, "loop", corner)
        modes = {}
        for mode in LOOP_MODES:
            record = wrdata.read(path / f"loop_{mode}.dat",
                                 ["frequency", "loop_re", "loop_im"])
            gain = record["loop_re"] + 1j * record["loop_im"]
            modes[mode] = (record["frequency"], gain,
                           measured(f"loop_{mode} at {corner}", loop_figures,
                                    record["frequency"], gain))
        corners[corner] = modes
    return corners


def read_noise(run):
    path = bench_dir(run, "noise", NOISE_CORNER)
    record = wrdata.read(path / "noise.dat", ["frequency", "inoise_spectrum"])
    rms = measured(f"noise at {NOISE_CORNER}", integrated_rms, record["frequency"],
                   record["inoise_spectrum"], *NOISE_BAND)
    return record["frequency"], record["inoise_spectrum"], rms


# plots

def plot_linearity(curves, name, out):
    fig, (transfer, deviation) = plt.subplots(1, 2, figsize=(8.0, 3.4),
                                              layout="constrained")
    for corner, (current, above, fit) in curves.items():
        color = COLORS[corner]
        sink = -current > 0
        transfer.plot(-current[sink] * 1e12, above[sink] * 1e3, color=color,
                      marker=".", markersize=3, linewidth=1, label=corner)
        if fit is None:
            deviation.plot([], [], color=color, label=f"{corner}: not measured")
            continue
        worst = np.max(np.abs(fit.deviation_pct))
        deviation.plot(above[fit.inside] * 1e3, fit.deviation_pct, color=color,
                       marker=".", markersize=3, linewidth=1,
                       label=f"{corner}, worst {worst:.2f}%")
    for axis in (transfer, deviation):
        axis.grid(True, linewidth=0.3)

    transfer.axhspan(WINDOW_LOW * 1e3, WINDOW_HIGH * 1e3, color="grey", alpha=0.12,
                     label="fit window")
    transfer.set_xscale("log")
    transfer.set_xlabel("input current, flowing out of WE (pA)")
    transfer.set_ylabel("VOUT above VG (mV)")
    transfer.set_title("Transfer curve", fontsize=TITLE_SIZE)
    transfer.legend(fontsize=7)

    bound = limit("linearity", "max")
    for sign in (1, -1):
        deviation.axhline(sign * bound, color="tab:red", linestyle="--", linewidth=0.8)
    deviation.set_xlim(0, WINDOW_HIGH * 1e3 * 1.05)
    # a corner beyond the limit widens the axis rather than leaving it
    spread = max([1.5 * bound] + [1.1 * np.max(np.abs(fit.deviation_pct))
                                  for _current, _above, fit in curves.values()
                                  if fit is not None])
    deviation.set_ylim(-spread, spread)
    deviation.set_xlabel("VOUT above VG (mV)")
    deviation.set_ylabel("deviation from the best-fit line (%)")
    deviation.set_title(f"Deviation over 20 to 200 mV, limit {bound:g}%",
                        fontsize=TITLE_SIZE)
    deviation.legend(fontsize=7)
    fig.suptitle(f"Linearity in normal mode, {name}", fontsize=TITLE_SIZE + 1)
    save(fig, out)


def plot_outputs(curves, name, out):
    fig, axes = plt.subplots(1, len(curves), figsize=(9.0, 3.0), layout="constrained")
    for axis, (corner, (current, vout, vout_x10)) in zip(axes, curves.items()):
        axis.axhspan(WINDOW_LOW * 1e3, WINDOW_HIGH * 1e3, color="grey", alpha=0.12,
                     label="VOUT_X10 window")
        axis.plot(current * 1e12, vout_x10 * 1e3, color=COLORS[corner], linewidth=1.2,
                  label="VOUT_X10")
        axis.plot(current * 1e12, vout * 1e3, color=COLORS[corner], linestyle="--",
                  linewidth=1.0, label="VOUT")
        axis.set_title(corner, fontsize=TITLE_SIZE)
        axis.set_xlabel("input current into WE (pA)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("output above VG (mV)")
    axes[0].legend(fontsize=7)
    fig.suptitle(f"VOUT and VOUT_X10 over VOUT_X10's window, {name}", fontsize=TITLE_SIZE + 1)
    save(fig, out)


def plot_wakeup(curves, name, out):
    # the right-hand column zooms to 5% around the final value, because the
    # 1% band at ff is a tenth of a millivolt against a 40 mV overshoot
    fig, axes = plt.subplots(len(curves), 2, figsize=(8.6, 6.4), sharex=True,
                             layout="constrained")
    bound = limit("wakeup", "max")
    handles = []
    for (full, zoom), (corner, curve) in zip(axes, curves.items()):
        color = COLORS[corner]
        final, band = curve["final"], 0.01 * abs(curve["final"])
        for axis in (full, zoom):
            axis.axhspan(final - band, final + band, color="tab:red", alpha=0.25,
                         linewidth=0, label="1% band")
            axis.plot(curve["time"], curve["above"], color=color, linewidth=1,
                      label="VOUT")
            axis.axvline(bound, color="tab:red", linestyle="--", linewidth=0.8,
                         label=f"limit {bound:g} ms")
            axis.grid(True, linewidth=0.3)
        full.set_ylabel("VOUT above VG (mV)")
        full.set_title(corner, fontsize=TITLE_SIZE - 1, loc="left")

        ready = full.twinx()
        ready.plot(curve["time"], curve["ready"], color="black", linewidth=0.8,
                   linestyle=":", label="READY")
        ready.set_ylabel("READY (V)")
        ready.set_ylim(-0.1, 1.5)
        if not handles:
            handles = (full.get_legend_handles_labels()[0]
                       + ready.get_legend_handles_labels()[0])

        if band > 0:
            zoom.set_ylim(final - 5 * band, final + 5 * band)
        if curve["settle_ms"] is not None:
            zoom.axvline(curve["settle_ms"], color=color, linestyle=":", linewidth=1)
        if curve["ready_ms"] is None:
            ready_text = "READY not measured"
        else:
            ready_text = f"READY at {curve['ready_ms']:.1f} ms"
        if curve["settle_ms"] is None:
            settle_text = "1% settling not measured"
        else:
            settle_text = f"within 1% after {curve['settle_ms']:.1f} ms"
        zoom.set_title(f"{ready_text}, {settle_text}", fontsize=TITLE_SIZE - 1,
                       loc="left")
        zoom.yaxis.set_label_position("right")
        zoom.yaxis.tick_right()
        zoom.set_ylabel("VOUT above VG (mV)")

    axes[0][1].legend(handles=handles, fontsize=7, loc="lower right")
    for axis in axes[-1]:
        axis.set_xlabel("time after EN rises (ms)")
    fig.suptitle(f"Wake-up at -5 pA, {name}", fontsize=TITLE_SIZE + 1)
    save(fig, out)


def plot_loop(corners, name, out):
    # the corner with the lowest margin in any of the three modes, a record
    # without a margin counting as the lowest
    def least_margin(corner):
        return min(-np.inf if figures is None else figures.phase_margin_deg
                   for _f, _t, figures in corners[corner].values())

    corner = min(corners, key=least_margin)
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True,
                                      layout="constrained")
    for mode, (frequency, loop_gain, figures) in corners[corner].items():
        if figures is None:
            label = f"{LOOP_MODES[mode]}: margin not measured"
        else:
            label = (f"{LOOP_MODES[mode]}: PM {figures.phase_margin_deg:.1f} deg "
                     f"at {hertz(figures.crossover_hz)}")
        line, = gain.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)),
                              linewidth=1, label=label)
        phase.semilogx(frequency, phase_deg(loop_gain), linewidth=1,
                       color=line.get_color())
        if figures is not None:
            for axis in (gain, phase):
                axis.axvline(figures.crossover_hz, color=line.get_color(), linestyle=":",
                             linewidth=0.8)

    bound = limit("phase_margin", "min")
    gain.axhline(0.0, color="grey", linewidth=0.8)
    gain.set_ylabel("|T| (dB)")
    gain.legend(fontsize=7)
    phase.axhline(bound - 180.0, color="tab:red", linestyle="--", linewidth=0.8,
                  label=f"{bound - 180.0:g} deg, {bound:g} deg margin")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    fig.suptitle(f"Loop gain T at {corner}, the corner with the least phase margin, "
                 f"{name}", fontsize=TITLE_SIZE)
    save(fig, out)


def plot_noise(noise, name, out):
    frequency, density, rms = noise
    low, high = NOISE_BAND
    bound = limit("noise", "max")
    fig, axis = plt.subplots(figsize=(6.4, 3.6), layout="constrained")
    figure = "not measured" if rms is None else f"{rms * 1e12:.3f} pA rms"
    axis.axvspan(low, high, color="grey", alpha=0.12,
                 label=f"{low:g} Hz to {high / 1e3:g} kHz: {figure}, limit {bound:g} pA")
    axis.loglog(frequency, density * 1e15, linewidth=1, color=COLORS[NOISE_CORNER])
    axis.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise current (fA/\u221aHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Input-referred noise at -5 pA, {NOISE_CORNER}, {name}",
                   fontsize=TITLE_SIZE)
    save(fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/blenaro",
                        help="whole run folder (default build/signoff/blenaro)")
    parser.add_argument("--name", required=True,
                        help="run name for the titles, such as 'whole run 2026-12-25'")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    if not Path(args.run, "spec").is_dir():
        print(f"plots: {args.run} holds no spec folder of a whole run", file=sys.stderr)
        return 1

    readers = {"linearity": read_linearity, "outputs": read_outputs, "wakeup": read_wakeup,
               "loop": read_loop, "noise": read_noise}
    records, failed = {}, False
    for plot, reader in readers.items():
        try:
            records[plot] = reader(args.run)
        except MeasurementError as error:
            print(f"plots: {plot}: {error}", file=sys.stderr)
            failed = True
    if failed:
        print("plots: no plot drawn", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_linearity(records["linearity"], args.name, out / "linearity.png")
    plot_outputs(records["outputs"], args.name, out / "outputs.png")
    plot_wakeup(records["wakeup"], args.name, out / "wakeup.png")
    plot_loop(records["loop"], args.name, out / "loop.png")
    plot_noise(records["noise"], args.name, out / "noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
