"""Datasheet plots from the benches' records.

Generator of doc/img/wakeup.png, doc/img/loop.png and doc/img/linearity.png.
Each plot is drawn from the wrdata files that the whole run
``signoff run signoff/blenaro.toml`` leaves under
build/signoff/blenaro/spec/BENCH/CORNER, and its title names the bench and
corner of that run. ``make plots`` calls this script after a whole run.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from blenaro import MeasurementError, wrdata  # noqa: E402
from blenaro.loop import loop_figures  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 90


def _run_dir(bench, corner):
    return Path("build/signoff/blenaro/spec") / bench / corner


def _title(bench, corner):
    return f"signoff run signoff/blenaro.toml: bench {bench} at {corner}"


def _save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)
    plt.close(fig)


def wakeup(corner, out):
    record = wrdata.read(_run_dir("wakeup", corner) / "wakeup.dat",
                         ["time", "vout", "ready"])
    t = record["time"] * 1e3
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(t, record["vout"] * 1e3, label="VOUT")
    axis.set_xlabel("time (ms), EN rises at 1 ms")
    axis.set_ylabel("VOUT (mV)")
    ready = axis.twinx()
    ready.plot(t, record["ready"], color="tab:red", label="READY")
    ready.set_ylabel("READY (V)")
    axis.set_title(f"Wake-up at -5 pA\n{_title('wakeup', corner)}", fontsize=8)
    _save(fig, out)


def loop(corner, out):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for mode in ("normal", "follow", "follow_test"):
        record = wrdata.read(_run_dir("loop", corner) / f"loop_{mode}.dat",
                             ["frequency", "loop_re", "loop_im"])
        f = record["frequency"]
        t = record["loop_re"] + 1j * record["loop_im"]
        margin = loop_figures(f, t).phase_margin_deg
        label = {"normal": "normal", "follow": "follow",
                 "follow_test": "follow, 100 pF test lead"}[mode]
        gain.semilogx(f, 20 * np.log10(np.abs(t)), label=f"{label}, PM {margin:.0f} deg")
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(t))))
    gain.axhline(0.0, color="grey", linewidth=0.5)
    gain.set_ylabel("|T| (dB)")
    gain.legend(fontsize=7)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title(f"Loop gain\n{_title('loop', corner)}", fontsize=8)
    _save(fig, out)


def linearity(corner, out, vg):
    record = wrdata.read(_run_dir("linearity", corner) / "linearity.dat",
                         ["i-sweep", "i_in", "vout"])
    current, vout = record["i_in"], record["vout"]
    above = vout - vg
    inside = (above >= 0.020) & (above <= 0.200)
    slope, offset = np.polyfit(current[inside], vout[inside], 1)
    fit = offset + slope * current
    deviation = (vout - fit) / (fit - vg) * 100.0
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(above[inside] * 1e3, deviation[inside], marker=".")
    axis.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-2.0, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("output above VG (mV)")
    axis.set_ylabel("deviation from the fit (%)")
    axis.set_title(f"Linearity, limit 2%\n{_title('linearity', corner)}", fontsize=8)
    _save(fig, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt_37C_1v20")
    parser.add_argument("--vg", type=float, default=0.3)
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        wakeup(args.corner, out / "wakeup.png")
        loop(args.corner, out / "loop.png")
        linearity(args.corner, out / "linearity.png", args.vg)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
