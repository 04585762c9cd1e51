"""Integrated noise from a .noise spectral density."""

import sys

import numpy as np

from blenaro import MeasurementError, command, wrdata

POINTS_PER_DECADE = 2000

# ngspice prints nine digits, so a sweep end point can miss the band edge by
# a part in 1e9. The band may overhang the data by 1 ppm for that reason.
EDGE_SLACK = 1e-6


def integrated_rms(f, density, f_low, f_high):
    """Rms over [f_low, f_high] of a density given per root hertz.

    The density is interpolated as a straight line in log-log between its
    samples, which is exact for any power law, and its square is integrated
    by the trapezoid rule on a fine logarithmic grid.
    """
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.ndim != 1 or f.size < 2:
        raise MeasurementError("frequency and density must be 1-D, equal in "
                               "length, with at least two samples")
    if not 0.0 < f_low < f_high:
        raise MeasurementError(
            f"band {f_low:g} to {f_high:g} Hz is not a positive, rising band")
    if f[0] <= 0.0 or np.any(np.diff(f) <= 0.0):
        raise MeasurementError("frequency must be positive and rising")
    if f_low < f[0] * (1 - EDGE_SLACK) or f_high > f[-1] * (1 + EDGE_SLACK):
        raise MeasurementError(
            f"band {f_low:g} to {f_high:g} Hz is not inside the data "
            f"({f[0]:g} to {f[-1]:g} Hz)")

    # samples that bracket the band
    first = max(np.searchsorted(f, f_low, side="right") - 1, 0)
    last = min(np.searchsorted(f, f_high, side="left"), f.size - 1)
    if np.any(density[first:last + 1] <= 0.0):
        raise MeasurementError("density must be positive across the band")

    decades = np.log10(f_high / f_low)
    count = max(int(np.ceil(decades * POINTS_PER_DECADE)), POINTS_PER_DECADE) + 1
    grid = np.geomspace(f_low, f_high, count)
    log_density = np.interp(np.log(grid), np.log(f[first:last + 1]),
                            np.log(density[first:last + 1]))
    power = np.exp(2.0 * log_density)
    area = 0.5 * np.sum((power[1:] + power[:-1]) * np.diff(grid))
    return float(np.sqrt(area))


def _options(parser):
    parser.add_argument("--column", default="inoise_spectrum",
                        help="density column in A/rtHz (default inoise_spectrum)")
    parser.add_argument("--f-low", type=float, default=0.1,
                        help="lower band edge in Hz (default 0.1)")
    parser.add_argument("--f-high", type=float, default=1000.0,
                        help="upper band edge in Hz (default 1000)")


def _measure(args):
    columns = wrdata.read(args.file, ["frequency", args.column])
    rms = integrated_rms(columns["frequency"], columns[args.column],
                         args.f_low, args.f_high)
    return {"input_noise_pa": rms * 1e12}


def main(argv=None):
    return command.run(
        "blenaro.noise",
        "Input-referred rms noise current over a band, from a .noise density.",
        _options, _measure, argv)


if __name__ == "__main__":
    sys.exit(main())
