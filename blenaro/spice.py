"""ngspice in batch mode for the command benches, which write their own decks."""

import math
import os
import re
import subprocess

from blenaro import MeasurementError


# the control block's start in every deck that a command bench writes: one
# thread, and wrdata files in the form that blenaro.wrdata reads
CONTROL = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"


class SimulationError(MeasurementError):
    """An ngspice run that failed or printed less than was asked of it."""


def run(deck, folder):
    """Run one deck in batch mode; its echoed 'name = value' lines come back as a dict."""
    log = folder / (deck.stem + ".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    trouble = re.search(r"(?im)^.*(\berror\b|timestep too small|aborted|no such vector|cannot open).*$", text)
    if done.returncode != 0 or trouble:
        raise SimulationError(f"ngspice failed on {deck}: {trouble[0].strip() if trouble else f'exit {done.returncode}'}")
    values = {}
    for name, number in re.findall(r"(?m)^([a-z_][a-z0-9_]*) = (\S+)\s*$", done.stdout):
        try:
            values[name] = float(number)
        except ValueError:
            raise SimulationError(f"{deck}: {name} = {number} is not a number") from None
    return values


def require(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def head(title, header, netlist=None):
    lines = [title, f'.include "{header}"']
    if netlist:
        lines.append(f'.include "{netlist}"')
    return "\n".join(lines) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; the command benches run under signoff")
    return value
