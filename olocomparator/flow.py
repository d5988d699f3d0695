"""Figures of the tally's OpenROAD flow: routing and antenna violations after detailed route, the
routed design's worst setup and hold slack at each Liberty corner, from one timing report each, and
the failed checks of the tally's bench run on the routed netlist."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DRC = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"
ANTENNA_PINS = "detailedroute__antenna__violating__pins"
SECTIONS = ("units", "check_setup", "annotation", "unconnected outputs", "worst slack")
FOUND = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
SLACK = re.compile(r"worst slack (max|min) (\S+)")
BENCH = re.compile(r"(failures|checks) = (\d+)")


class FlowError(Exception):
    pass


def text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


def count(metrics, key, path):
    value = metrics.get(key)
    if type(value) is not int or value < 0:
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return value


def route(metrics_path, drc_path):
    """drc_violations and antenna_violations of the detailed route, its DRC report agreeing."""
    try:
        metrics = json.loads(text(metrics_path))  # a repeated key keeps its last, final value
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{metrics_path}: not a table of metrics")
    drc = count(metrics, DRC, metrics_path)
    nets = count(metrics, ANTENNA_NETS, metrics_path)
    pins = count(metrics, ANTENNA_PINS, metrics_path)
    if pins and not nets:
        raise FlowError(f"{metrics_path}: {pins} antenna pin violations on no net")
    listed = 0
    for line in text(drc_path).splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{drc_path}: unread line {line!r}")
    if listed != drc:
        raise FlowError(f"{drc_path}: {listed} violations listed, {drc} counted")
    return {"drc_violations": drc, "antenna_violations": nets}


def sections(path):
    """The timing report's lines under each '== name' heading."""
    found, current = {}, None
    for line in text(path).splitlines():
        if line.startswith("== "):
            current = line[3:]
            if current not in SECTIONS or current in found:
                raise FlowError(f"{path}: unexpected section {current!r}")
            found[current] = []
        elif current is None:
            raise FlowError(f"{path}: {line!r} before the first section")
        elif line.strip():
            found[current].append(line.strip())
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowError(f"{path}: no section {', '.join(missing)}")
    return found


def annotation(lines, unconnected, path):
    """Drivers without parasitics, each list under its count; only unconnected outputs may lack them."""
    lists, k = {}, 0
    while k < len(lines):
        match = FOUND.fullmatch(lines[k])
        if not match or match[2] in lists:
            raise FlowError(f"{path}: unread annotation line {lines[k]!r}")
        n = int(match[1])
        pins = lines[k + 1:k + 1 + n]
        if len(pins) != n or any(FOUND.fullmatch(pin) for pin in pins):
            raise FlowError(f"{path}: {match[0]} lists {len(pins)}")
        lists[match[2]] = pins
        k += 1 + n
    if set(lists) != {"unannotated", "partially unannotated"}:
        raise FlowError(f"{path}: annotation counts missing")
    if lists["partially unannotated"]:
        raise FlowError(f"{path}: partly annotated {', '.join(lists['partially unannotated'])}")
    bare = [pin for pin in lists["unannotated"] if pin not in unconnected]
    if bare:
        raise FlowError(f"{path}: no parasitics on {', '.join(bare)}")


def timing(path):
    """Worst setup and hold slack in ns from one corner's report."""
    found = sections(path)
    if any(len(line.split()) != 2 for line in found["units"]):
        raise FlowError(f"{path}: unread unit line")
    units = dict(line.split() for line in found["units"])
    if units.get("time") != "1ns":
        raise FlowError(f"{path}: time unit {units.get('time')!r}, not 1ns")
    if found["check_setup"]:
        raise FlowError(f"{path}: check_setup: {'; '.join(found['check_setup'])}")
    annotation(found["annotation"], set(found["unconnected outputs"]), path)
    slack = {}
    for line in found["worst slack"]:
        match = SLACK.fullmatch(line)
        if not match or match[1] in slack:
            raise FlowError(f"{path}: unread slack line {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FlowError(f"{path}: slack {match[2]!r} (no path timed?)")
        slack[match[1]] = value
    if set(slack) != {"max", "min"}:
        raise FlowError(f"{path}: setup or hold slack missing")
    return slack["max"], slack["min"]


def netlist(path):
    """Failed checks of the bench on the routed netlist, from the figures its runner printed."""
    found = {}
    for line in text(path).splitlines():
        match = BENCH.fullmatch(line)
        if not match or match[1] in found:
            raise FlowError(f"{path}: unread bench line {line!r}")
        found[match[1]] = int(match[2])
    if set(found) != {"failures", "checks"}:
        raise FlowError(f"{path}: failures or checks missing")
    if found["checks"] == 0 or found["failures"] > found["checks"]:
        raise FlowError(f"{path}: {found['failures']} failures in {found['checks']} checks")
    return found["failures"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olocomparator.flow", description=__doc__)
    parser.add_argument("--route-metrics", required=True, help="the detailed route's metrics (JSON)")
    parser.add_argument("--route-drc", required=True, help="the detailed route's DRC report")
    parser.add_argument("--netlist", required=True, help="figures of the bench on the routed netlist")
    parser.add_argument("corners", nargs="+", metavar="CORNER=REPORT")
    options = parser.parse_args(argv)
    figures = []
    try:
        figures += route(options.route_metrics, options.route_drc).items()
        for item in options.corners:
            corner, sep, path = item.partition("=")
            if not sep or not re.fullmatch(r"[a-z]+", corner) or not path:
                raise FlowError(f"{item!r} is not CORNER=REPORT")
            if f"setup_slack_{corner}_ns" in dict(figures):
                raise FlowError(f"corner {corner} given twice")
            setup, hold = timing(path)
            figures += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
        figures.append(("netlist_failures", netlist(options.netlist)))
    except FlowError as error:
        print(f"# {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
