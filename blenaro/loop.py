"""Stability figures from an AC loop-gain record."""

import sys
from dataclasses import dataclass

import numpy as np

from blenaro import MeasurementError, command, wrdata


@dataclass(frozen=True)
class LoopFigures:
    crossover_hz: float
    phase_margin_deg: float
    lowest_phase_margin_deg: float
    low_frequency_gain: float


def phase_deg(loop_gain):
    """Phase of T in degrees, unwrapped from the first (lowest-frequency) sample."""
    return np.degrees(np.unwrap(np.angle(np.asarray(loop_gain, dtype=complex))))


def loop_figures(f, loop_gain):
    """Crossover frequency and phase margins of the return ratio T.

    A stable negative-feedback loop has T near +|T| at low frequency, and a
    lag is a negative phase. The phase is unwrapped from the low-frequency
    end. The crossover is the first fall of |T| through 1, interpolated in
    log f. The lowest margin is taken from the first sample up to crossover,
    and goes negative for a conditionally stable loop. |T| at the first
    sample is the op-amp's DC gain times the loop's DC feedback factor when
    the record starts below every pole.
    """
    f = np.asarray(f, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if f.shape != loop_gain.shape or f.ndim != 1 or f.size < 2:
        raise MeasurementError("frequency and loop gain must be 1-D, equal in "
                               "length, with at least two samples")
    if f[0] <= 0.0 or np.any(np.diff(f) <= 0.0):
        raise MeasurementError("frequency must be positive and rising")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1.0:
        raise MeasurementError(
            f"|T| starts at {magnitude[0]:.3g}, not above 1, at {f[0]:g} Hz")
    below = np.flatnonzero(magnitude < 1.0)
    if below.size == 0:
        raise MeasurementError(
            f"|T| never falls below 1 up to {f[-1]:g} Hz")
    after = below[0]
    before = after - 1

    # crossover, log |T| against log f
    log_f = np.log(f[before:after + 1])
    log_magnitude = np.log(magnitude[before:after + 1])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    log_crossover = log_f[0] + fraction * (log_f[1] - log_f[0])

    phase = phase_deg(loop_gain)
    phase_at_crossover = phase[before] + fraction * (phase[after] - phase[before])
    margin = 180.0 + phase_at_crossover

    # a falling |T| comes with a lagging phase, so a margin above 180 degrees
    # means T was written with the wrong sign and would pass by accident
    if margin > 180.0:
        raise MeasurementError(
            f"phase of T is {phase_at_crossover:+.1f} deg at crossover, a lead; "
            f"T must be near +|T| at low frequency")

    lowest = 180.0 + float(np.min(phase[:after]))
    return LoopFigures(float(np.exp(log_crossover)), float(margin),
                       min(lowest, float(margin)), float(magnitude[0]))


def crossover_hz(f, loop_gain):
    return loop_figures(f, loop_gain).crossover_hz


def phase_margin_deg(f, loop_gain):
    return loop_figures(f, loop_gain).phase_margin_deg


def lowest_phase_margin_deg(f, loop_gain):
    return loop_figures(f, loop_gain).lowest_phase_margin_deg


def _options(parser):
    parser.add_argument("--name", default="",
                        help="prefix for the figure names, such as follow")


def _measure(args):
    # several records give the worst of them, such as one loop with and
    # without a lead on the test input
    records = []
    for path in args.file:
        columns = wrdata.read(path, ["frequency", "loop_re", "loop_im"])
        loop_gain = columns["loop_re"] + 1j * columns["loop_im"]
        records.append(loop_figures(columns["frequency"], loop_gain))
    worst = min(records, key=lambda figures: figures.phase_margin_deg)
    lowest = min(figures.lowest_phase_margin_deg for figures in records)
    prefix = f"{args.name}_" if args.name else ""
    return {
        f"{prefix}phase_margin_deg": worst.phase_margin_deg,
        f"{prefix}lowest_phase_margin_deg": lowest,
        f"{prefix}crossover_hz": worst.crossover_hz,
        f"{prefix}low_frequency_gain": worst.low_frequency_gain,
    }


def main(argv=None):
    return command.run(
        "blenaro.loop",
        "Phase margin, lowest phase margin below crossover and crossover "
        "frequency, from frequency, loop_re and loop_im.",
        _options, _measure, argv, many=True)


if __name__ == "__main__":
    sys.exit(main())
