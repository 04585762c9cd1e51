"""Step response of the graded feedback string, and the choice of its grading capacitors."""

import argparse
import ast
import math
import numbers
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from blenaro import MeasurementError, NotSettledError, settling

# constraints
PEAK_LIMIT = 1.2
SETTLE_LIMIT = 1.2
MIM_SCALES = (0.9, 1.0, 1.1)
SLOW_GRADIENT = 0.13
RATIO_OFF = (0.8, 1.2)

# record, in R Cw
STEP = 1e-3
DURATION = 8.0
DOUBLINGS = 4
BLOCK = 1024

GENERATOR = pathlib.Path(__file__).resolve().parent.parent / "cells" / "feedback_gen.py"


@dataclass(frozen=True)
class Network:
    """Cf and the grading capacitors in units of Cw, tap positions as fractions from WE."""
    cf: float
    taps: tuple = ()
    name: str = ""

    def without_taps(self):
        return Network(self.cf, (), self.name)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MeasurementError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def checked(network):
    """The network with its values as floats, or MeasurementError."""
    if not isinstance(network, Network):
        raise MeasurementError(f"not a network: {network!r}")
    cf = _number(network.cf, "Cf")
    if cf <= 0.0:
        raise MeasurementError(f"Cf must be positive, not {cf:g}")
    try:
        taps = [tuple(tap) for tap in network.taps]
    except TypeError:
        raise MeasurementError(f"taps must be (position, size) pairs: {network.taps!r}") from None
    out = []
    for tap in taps:
        if len(tap) != 2:
            raise MeasurementError(f"a tap must be a (position, size) pair, not {tap!r}")
        position = _number(tap[0], "tap position")
        size = _number(tap[1], "tap capacitance")
        if not 0.0 <= position <= 1.0:
            raise MeasurementError(f"tap position {position:g} lies outside 0 to 1")
        if size < 0.0:
            raise MeasurementError(f"tap capacitance {size:g} is negative")
        out.append((position, size))
    return Network(cf, tuple(out), network.name)


def _checked_values(sections, resistance, wells, mim_scale, gradient):
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise MeasurementError(f"sections must be a positive integer, not {sections!r}")
    for value, what in ((resistance, "resistance"), (wells, "well capacitance"),
                        (mim_scale, "MIM scale")):
        if _number(value, what) <= 0.0:
            raise MeasurementError(f"{what} must be positive, not {value:g}")
    if not 0.0 <= _number(gradient, "well gradient") < 1.0:
        raise MeasurementError(f"well gradient {gradient:g} lies outside 0 to 1")


def system(network, sections=50, resistance=1.0, wells=1.0, mim_scale=1.0, gradient=0.0):
    """M and A of M dx/dt = A x + b for a unit current, x the inner nodes and VOUT last.

    WE is held at the virtual ground, and the input current leaves it, so the
    output settles at +I R.
    """
    network = checked(network)
    _checked_values(sections, resistance, wells, mim_scale, gradient)
    n = sections
    r = resistance / n
    node = np.arange(1, n)
    well = wells / n * (1.0 - gradient * node / n)

    # grading capacitance on each node, a tap between nodes split by distance
    grading = np.zeros(n + 1)
    for position, size in network.taps:
        place = position * n
        low = min(int(math.floor(place)), n - 1)
        share = place - low
        grading[low] += size * wells * mim_scale * (1.0 - share)
        grading[low + 1] += size * wells * mim_scale * share
    cf = network.cf * wells * mim_scale + grading[0]

    out = n - 1
    m = np.zeros((n, n))
    a = np.zeros((n, n))
    for k in range(1, n):
        i = k - 1
        m[i, i] = well[i] + grading[k]
        m[i, out] -= grading[k]
        a[i, i] = -2.0 / r
        a[i, i + 1] = 1.0 / r
        if i > 0:
            a[i, i - 1] = 1.0 / r
    m[out, out] = cf
    a[out, 0] -= 1.0 / r
    b = np.zeros(n)
    b[out] = 1.0
    return m, a, b


def poles(network, **options):
    m, a, _ = system(network, **options)
    return np.linalg.eigvals(np.linalg.solve(m, a))


def is_stable(network, **options):
    """False when any mode grows."""
    return bool(np.max(poles(network, **options).real) < 0.0)


def _propagator(matrix):
    """exp(matrix), by Taylor series with scaling and squaring."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.0 else 0
    scaled = matrix / 2.0 ** squarings
    term = np.eye(len(matrix))
    total = term.copy()
    for k in range(1, 20):
        term = term @ scaled / k
        total += term
    for _ in range(squarings):
        total = total @ total
    return total


def step_response(network, sections=50, resistance=1.0, wells=1.0, mim_scale=1.0,
                  gradient=0.0, current=1.0, step=STEP, duration=DURATION):
    """Time and VOUT after a current step at t = 0, exact at every sample.

    step and duration are in units of R Cw. A stable record is lengthened,
    at most DOUBLINGS times, until its slowest modes can no longer leave a
    band of 0.1% of the final value.
    """
    options = dict(sections=sections, resistance=resistance, wells=wells,
                   mim_scale=mim_scale, gradient=gradient)
    m, a, b = system(network, **options)
    current = _number(current, "current")
    if current == 0.0:
        raise MeasurementError("input current is zero")
    if _number(step, "step") <= 0.0 or _number(duration, "duration") <= step:
        raise MeasurementError("step and duration must be positive, duration the longer")
    tau = resistance * wells
    final = current * resistance
    kernel = np.linalg.solve(m, a)
    forcing = np.linalg.solve(m, b) * current
    settled = -np.linalg.solve(kernel, forcing)

    # modal bound on what is left of the response at the end of the record
    values, vectors = np.linalg.eig(kernel)
    weights = np.abs(vectors[-1] * np.linalg.solve(vectors, -settled))
    stable = np.max(values.real) < 0.0

    def remainder(end):
        return np.sum(weights * np.exp(values.real * end * tau))

    doublings = 0
    while stable and remainder(duration) >= 1e-3 * abs(final):
        if doublings == DOUBLINGS:
            raise NotSettledError(f"slow modes remain after {duration:g} R Cw")
        duration *= 2.0
        doublings += 1

    # output row of the propagator powers, then whole blocks of samples
    samples = int(math.ceil(duration / step)) + 1
    each = _propagator(kernel * step * tau)
    rows = np.zeros((1, len(kernel)))
    rows[0, -1] = 1.0
    power = each
    while len(rows) < BLOCK:
        rows = np.vstack([rows, rows @ power])
        power = power @ power
    state = -settled
    pieces = []
    for _ in range(int(math.ceil(samples / BLOCK))):
        pieces.append(rows @ state)
        state = power @ state
    v = final + np.concatenate(pieces)[:samples]
    t = np.arange(samples) * step * tau
    return t, v


def settle_time(t, v, final, band=0.01):
    """Last exit from the band around final, counted from the step at t = 0."""
    return settling.settle_time(t, v, final, 0.0, 0.0, band=band)


def peak(v, final):
    """Highest output over its final value."""
    return float(np.max(np.asarray(v) / final))


@dataclass(frozen=True)
class Figures:
    tt: float
    uniform_worst: float
    slow_worst: float
    peak: float
    peak_ratio_off: float
    stable: bool
    stable_without_taps: bool

    @property
    def meets(self):
        return (self.stable and self.peak <= PEAK_LIMIT
                and self.uniform_worst <= SETTLE_LIMIT)


def _case(network, sections, mim_scale, gradient):
    if not is_stable(network, sections=sections, mim_scale=mim_scale, gradient=gradient):
        return math.inf, math.inf
    t, v = step_response(network, sections=sections, mim_scale=mim_scale, gradient=gradient)
    return settle_time(t, v, 1.0), peak(v, 1.0)


def evaluate(network, sections=50):
    """Settling in R Cw and peak over final against the three constraints.

    tt and ff share the uniform wells, so one set of cases serves both. The
    peak is the highest over MIM at 0.9 to 1.1 with uniform and graded wells.
    """
    network = checked(network)
    stable = is_stable(network, sections=sections)
    bare = is_stable(network.without_taps(), sections=sections)
    if not stable:
        return Figures(math.inf, math.inf, math.inf, math.inf, math.inf, False, bare)
    uniform = {scale: _case(network, sections, scale, 0.0) for scale in MIM_SCALES}
    graded = {scale: _case(network, sections, scale, SLOW_GRADIENT) for scale in MIM_SCALES}
    off = [_case(network, sections, scale, gradient)[1]
           for scale in RATIO_OFF for gradient in (0.0, SLOW_GRADIENT)]
    return Figures(
        tt=uniform[1.0][0],
        uniform_worst=max(settle for settle, _ in uniform.values()),
        slow_worst=max(settle for settle, _ in graded.values()),
        peak=max(top for _, top in [*uniform.values(), *graded.values()]),
        peak_ratio_off=max(off),
        stable=True,
        stable_without_taps=bare)


def lowest_stable_cf(sections=50, low=0.01, high=0.3, halvings=12):
    """Smallest Cf/Cw that is stable alone, by bisection to (high - low)/2**halvings."""
    if is_stable(Network(low), sections=sections) or not is_stable(Network(high), sections=sections):
        raise MeasurementError(f"stability does not change between Cf {low:g} and {high:g} Cw")
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        if is_stable(Network(middle), sections=sections):
            high = middle
        else:
            low = middle
    return high


# search space: three positions, three sizes and Cf
# Cf stays at 0.01 Cw or more because charge put on WE reaches VOUT as Q/Cf
LOWEST = np.array([0.02, 0.02, 0.02, 0.0, 0.0, 0.0, 0.01])
HIGHEST = np.array([0.98, 0.98, 0.98, 1.0, 1.0, 1.0, 1.0])
FIRST_STEPS = np.array([0.04, 0.04, 0.04, 0.04, 0.04, 0.04, 0.004])
STARTS = tuple(positions + sizes + (0.02,)
               for positions in ((0.2, 0.4, 0.6), (0.25, 0.5, 0.75), (0.4, 0.6, 0.8))
               for sizes in ((0.05, 0.15, 0.25), (0.15, 0.15, 0.15), (0.1, 0.2, 0.1)))


def _network(point, name=""):
    taps = sorted((round(float(point[i]), 4), round(float(point[3 + i]), 4)) for i in range(3))
    return Network(round(float(point[6]), 5), tuple(taps), name)


def cost(figures):
    """Slow-corner worst in R Cw, with a steep penalty for each constraint missed."""
    if not figures.stable:
        return math.inf
    return (figures.slow_worst
            + 10.0 * max(0.0, figures.peak - PEAK_LIMIT)
            + 10.0 * max(0.0, figures.uniform_worst - SETTLE_LIMIT))


def search(evaluations=900, sections=50, starts=STARTS, cf=None):
    """Compass search from each start, on steps halved down to 0.01 Cw (0.001 for Cf).

    The evaluation count is shared out evenly between the starts. A Cf given
    holds Cf there and searches the taps alone. Returns the best network that
    meets the constraints, its figures and the count used.
    """
    first_steps = FIRST_STEPS.copy()
    if cf is not None:
        if _number(cf, "Cf") < LOWEST[-1] or cf > HIGHEST[-1]:
            raise MeasurementError(f"Cf {cf:g} lies outside {LOWEST[-1]:g} to {HIGHEST[-1]:g} Cw")
        starts = tuple(tuple(start[:-1]) + (cf,) for start in starts)
        first_steps[-1] = 0.0
    if evaluations < len(starts):
        raise MeasurementError(f"{evaluations} evaluations cannot cover {len(starts)} starts")
    seen = {}

    def score(point):
        network = _network(point)
        if network not in seen:
            try:
                figures = evaluate(network, sections)
            except NotSettledError:
                figures = None
            seen[network] = (math.inf if figures is None else cost(figures), figures)
        return seen[network][0]

    share = evaluations // len(starts)
    for start in starts:
        budget = len(seen) + share
        point = np.array(start, dtype=float)
        steps = first_steps.copy()
        best = score(point)
        while len(seen) < budget and steps[0] >= 0.01:
            moved = False
            for i in range(len(point)):
                for sign in (1.0, -1.0):
                    if steps[i] == 0.0:
                        continue
                    trial = point.copy()
                    trial[i] = np.clip(trial[i] + sign * steps[i], LOWEST[i], HIGHEST[i])
                    if len(seen) >= budget:
                        break
                    if score(trial) < best:
                        best, point, moved = score(trial), trial, True
                        break
            if not moved:
                steps /= 2.0

    meeting = [(value, network, figures) for network, (value, figures) in seen.items()
               if figures is not None and figures.meets]
    if not meeting:
        raise MeasurementError(f"no network among {len(seen)} evaluated meets the constraints")
    value, network, figures = min(meeting, key=lambda entry: (entry[0], entry[1].cf))
    return network, figures, len(seen)


def generator_network(text, prefix=""):
    """The network that feedback_gen.py draws, read from its UNITS, CF_OF_CW and TAPS.

    The prefix selects another string's CF_OF_CW and TAPS (WIDE_ for the
    wide string), which shares UNITS.
    """
    cf_name, taps_name = prefix + "CF_OF_CW", prefix + "TAPS"
    try:
        tree = ast.parse(text)
    except SyntaxError as error:
        raise MeasurementError(f"generator does not parse: {error}") from None
    found = {}
    for statement in tree.body:
        if isinstance(statement, ast.Assign) and len(statement.targets) == 1:
            target = statement.targets[0]
            if isinstance(target, ast.Name) and target.id in ("UNITS", cf_name, taps_name):
                try:
                    found[target.id] = ast.literal_eval(statement.value)
                except ValueError:
                    raise MeasurementError(f"{target.id} is not a literal") from None
    missing = {"UNITS", cf_name, taps_name} - set(found)
    if missing:
        raise MeasurementError("generator sets no " + ", ".join(sorted(missing)))
    units = found["UNITS"]
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise MeasurementError(f"UNITS must be an integer above 1, not {units!r}")
    taps = []
    listed = found[taps_name]
    for tap in listed if isinstance(listed, (list, tuple)) else [listed]:
        if not isinstance(tap, (list, tuple)) or len(tap) != 2:
            raise MeasurementError(f"a generator tap must be (node, size), not {tap!r}")
        node, size = tap
        if isinstance(node, bool) or not isinstance(node, int) or not 0 < node < units:
            raise MeasurementError(f"tap node {node!r} is not an inner node of {units}")
        taps.append((node / units, size))
    nodes = ", ".join(str(round(position * units)) for position, _ in taps)
    sizes = ", ".join(f"{size:g}" for _, size in taps)
    name = f"generator: nodes {nodes} of {units} with {sizes}" if taps else "generator: no taps"
    return checked(Network(found[cf_name], tuple(taps), name))


def _describe(network):
    if not network.taps:
        return "Cf alone"
    positions = ", ".join(f"{position:.2f}" for position, _ in network.taps)
    sizes = ", ".join(f"{size:.2f}" for _, size in network.taps)
    return f"taps at {positions} with {sizes}"


def _time(value):
    return "unstable" if math.isinf(value) else f"{value:.2f}"


def table(rows):
    """A reStructuredText simple table of the rows, each a list of cells."""
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows[1:]]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="blenaro.ladder",
        description="Settling and peak of the graded feedback string with an ideal op-amp.")
    parser.add_argument("--sections", type=int, choices=(50, 100), default=50)
    parser.add_argument("--evaluations", type=int, default=900,
                        help="networks the search may evaluate (default 900)")
    parser.add_argument("--generator", type=pathlib.Path, default=GENERATOR)
    parser.add_argument("--wide", action="store_true",
                        help="the wide string: its generator network, and the search at its Cf")
    args = parser.parse_args(argv)

    try:
        try:
            text = args.generator.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {args.generator}: {error.strerror}") from None
        networks = [
            Network(0.45),
            Network(0.02, ((0.43, 0.07), (0.60, 0.13), (0.77, 0.22))),
            Network(0.017, ((0.29, 0.15), (0.49, 0.34), (0.83, 0.15))),
            generator_network(text, "WIDE_" if args.wide else ""),
        ]
        held = networks[-1].cf if args.wide else None
        chosen, _, used = search(args.evaluations, args.sections, cf=held)
        networks.append(Network(chosen.cf, chosen.taps, "search: " + _describe(chosen)))

        rows = [["Network", "Cf/Cw", "tt", "tt, ff worst", "Slow corner, worst",
                 "Peak", "Peak, ratio 20% off", "Without its taps"]]
        for network in networks:
            figures = evaluate(network, args.sections)
            name = network.name or _describe(network)
            bare = "" if not network.taps else ("stable" if figures.stable_without_taps else "unstable")
            rows.append([name, f"{network.cf:g}", _time(figures.tt), _time(figures.uniform_worst),
                         _time(figures.slow_worst), f"{figures.peak:.2f}",
                         f"{figures.peak_ratio_off:.2f}", bare])

        alone = [["Cf/Cw", "tt", "Peak", "Ratio 20% off, worst"]]
        for rho in (0.3, 0.45, 0.55, 1.0):
            figures = evaluate(Network(rho), args.sections)
            off = max(settle_time(*step_response(Network(rho), sections=args.sections,
                                                 mim_scale=scale), 1.0) for scale in RATIO_OFF)
            alone.append([f"{rho:g}", _time(figures.tt), f"{figures.peak:.2f}", _time(off)])
        threshold = lowest_stable_cf(args.sections)
    except MeasurementError as error:
        print(f"blenaro.ladder: {error}", file=sys.stderr)
        return 1

    print(f"{args.sections} sections, ideal op-amp, settling to 1% in R Cw, "
          f"capacitances in Cw, taps counted from WE")
    print()
    print(table(rows))
    print()
    print(table(alone))
    print()
    print(f"The search evaluated {used} networks. Cf alone is stable from {threshold:.3f} Cw.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
