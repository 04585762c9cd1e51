"""Figures of the sequencer's OpenROAD flow: routing and DRC violations, slack.

Reads what make flow built in build/flow (the stock OpenROAD-flow-scripts on
ihp-sg13g2), and measures it afresh:

- route_violations: the detailed router's last count in its log, plus the
  markers of the kit's KLayout DRC (its run_drc.py: the main deck and the
  antenna deck, density rules aside) on the flow's GDS;
- setup_slack_ns and hold_slack_ns: the worst over the slow and fast corners
  from OpenSTA in openroad (flow/sta.tcl) on the routed database with the
  flow's extracted parasitics and 5% derates.

Any report that is missing, any line that does not parse and any tool that
fails gives one line on stderr and exit status 1; nothing is then printed.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from blenaro import MeasurementError, command

PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA's slack of an endpoint without a timed path
NO_PATH = 1e29

ROOT = Path(__file__).resolve().parent.parent
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
SDC = ROOT / "flow" / "sequencer.sdc"
# what the flow's results are built from; a result older than any is stale
SOURCES = [ROOT / "rtl" / "sequencer.sv"] + [
    ROOT / "flow" / name for name in
    ("config.mk", "sequencer.sdc", "make_tracks.tcl", "fastroute.tcl")]

_ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
_ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
_STA_LINE = re.compile(r"^blenaro_sta\b")
_STA_SLACK = re.compile(r"^blenaro_sta (setup|hold) (slow|fast) (\S+)$")
_STA_UNCONSTRAINED = re.compile(r"^blenaro_sta unconstrained (\d+)$")
_STA_DONE = "blenaro_sta done"


def router_violations(log_text):
    """The detailed router's violations after its last iteration.

    The log must hold at least one count and end its routing; the count
    is the last one before the end.
    """
    counts = []
    done = False
    for line in log_text.splitlines():
        match = _ROUTER_COUNT.match(line.strip())
        if match:
            if done:
                raise MeasurementError("router log: a count after the end of routing")
            counts.append(int(match.group(1)))
        elif line.strip() == _ROUTER_DONE:
            done = True
    if not counts:
        raise MeasurementError("router log: no violation count")
    if not done:
        raise MeasurementError("router log: detailed routing did not complete")
    return counts[-1]


def drc_markers(lyrdb_text, top_cell=DESIGN):
    """Markers in a KLayout report database, each counted by its multiplicity."""
    try:
        root = ET.fromstring(lyrdb_text)
    except ET.ParseError as error:
        raise MeasurementError(f"DRC report does not parse: {error}") from None
    if root.tag != "report-database":
        raise MeasurementError(f"DRC report: root element {root.tag}, not report-database")
    top = root.findtext("top-cell")
    if top != top_cell:
        raise MeasurementError(f"DRC report is of cell {top!r}, not {top_cell!r}")
    items = root.find("items")
    if items is None:
        raise MeasurementError("DRC report has no items element")
    total = 0
    for item in items.findall("item"):
        text = item.findtext("multiplicity", "1").strip()
        if not text.isdigit() or int(text) < 1:
            raise MeasurementError(f"DRC report: multiplicity {text!r}")
        total += int(text)
    return total


def sta_slacks(text):
    """Slack of each check at each corner from flow/sta.tcl's output.

    Returns {(check, corner): slack in ns}. Every check at every corner must
    be there once, with a timed path, no endpoint may be unconstrained, and
    the output must reach its end marker.
    """
    slacks = {}
    unconstrained = None
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not _STA_LINE.match(line):
            continue
        if done:
            raise MeasurementError(f"STA output after its end: {line!r}")
        if line == _STA_DONE:
            done = True
            continue
        match = _STA_SLACK.match(line)
        if match:
            check, corner, value = match.groups()
            try:
                slack = float(value)
            except ValueError:
                raise MeasurementError(f"STA line does not parse: {line!r}") from None
            if not math.isfinite(slack) or abs(slack) >= NO_PATH:
                raise MeasurementError(f"no timed path for {check} at {corner}: {line!r}")
            if (check, corner) in slacks:
                raise MeasurementError(f"{check} at {corner} given twice")
            slacks[(check, corner)] = slack
            continue
        match = _STA_UNCONSTRAINED.match(line)
        if match:
            unconstrained = int(match.group(1))
            continue
        raise MeasurementError(f"STA line does not parse: {line!r}")
    if not done:
        raise MeasurementError("STA output ends before its end marker")
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise MeasurementError("STA output lacks " + ", ".join(missing))
    if unconstrained is None:
        raise MeasurementError("STA output lacks the unconstrained endpoint count")
    if unconstrained:
        raise MeasurementError(f"{unconstrained} endpoints are not timed")
    return slacks


def worst_slack(slacks, check):
    """The smallest slack of one check over the corners."""
    return min(slacks[(check, corner)] for corner in CORNERS)


def _run(command, log, env=None, timeout=1800):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT,
                                    env=env, timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasurementError(f"{command[0]}: {error}") from None
    return result.returncode


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def _check_fresh(paths):
    newest_source = max(source.stat().st_mtime for source in SOURCES)
    for path in paths:
        if not path.exists():
            raise MeasurementError(f"missing {path}: run make flow first")
        if path.stat().st_mtime < newest_source:
            raise MeasurementError(f"{path} is older than its sources: run make flow")


def run_drc(gds, work):
    """The kit's KLayout DRC on one thread; returns the number of markers."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set")
    script = Path(pdk) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    run_dir = work / "drc"
    report = run_dir / f"{gds.stem}_{DESIGN}_full.lyrdb"
    if report.exists():
        report.unlink()
    code = _run([sys.executable, str(script), f"--path={gds}", f"--run_dir={run_dir}",
                 f"--topcell={DESIGN}", "--mp=1", "--density_thr=1",
                 "--no_density", "--antenna"], work / "drc.log")
    if not report.exists():
        raise MeasurementError(f"the kit's DRC wrote no {report} (exit {code}, {work / 'drc.log'})")
    markers = drc_markers(_read(report))
    # the script exits 1 on markers; a failure with none is a crash
    if code != 0 and markers == 0:
        raise MeasurementError(f"the kit's DRC failed with exit {code} ({work / 'drc.log'})")
    return markers


def run_sta(results, work):
    env = dict(os.environ, BLENARO_FLOW_RESULTS=str(results), BLENARO_FLOW_SDC=str(SDC))
    log = work / "sta.log"
    code = _run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], log, env=env)
    if code != 0:
        raise MeasurementError(f"openroad exited {code} ({log})")
    return sta_slacks(_read(log))


def measure(flow_work, work):
    results = flow_work / "results" / PLATFORM / DESIGN / "base"
    logs = flow_work / "logs" / PLATFORM / DESIGN / "base"
    gds = results / "6_final.gds"
    route_log = logs / "5_2_route.log"
    _check_fresh([results / "6_final.odb", results / "6_final.spef", gds, route_log])
    work.mkdir(parents=True, exist_ok=True)

    figures = {"router_violations": router_violations(_read(route_log)),
               "drc_markers": run_drc(gds, work)}
    figures["route_violations"] = figures["router_violations"] + figures["drc_markers"]
    slacks = run_sta(results, work)
    for check in CHECKS:
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]
        figures[f"{check}_slack_ns"] = worst_slack(slacks, check)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="blenaro.flow",
        description="Routing and DRC violations and worst slack of the sequencer's "
                    "OpenROAD flow, measured on what make flow built.")
    parser.add_argument("flow_work", type=Path, help="the flow's work folder (build/flow)")
    parser.add_argument("--work", type=Path, required=True,
                        help="folder for the DRC run and the STA log")
    args = parser.parse_args(argv)
    return command.emit("blenaro.flow", lambda: measure(args.flow_work, args.work))


if __name__ == "__main__":
    sys.exit(main())
