"""Figures of the flow bench from the OpenSTA reports and the final route check."""
import argparse
import math
import re
import sys
from pathlib import Path

UNCONSTRAINED_NS = 1e20

CORNER_LINE = re.compile(r"^corner (\S+)")
DRC_LINE = re.compile(r"^final drc markers (\S+)\s*$")
ANTENNA_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
ANTENNA_PIN_LINE = re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.\s*$")


class ReportError(Exception):
    pass


def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ReportError(f"empty report: {path}")
    return lines


def single_match(lines, pattern, what, path):
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise ReportError(f"{path}: expected one line of {what}, found {len(found)}")
    return found[0]


def parse_slack(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise ReportError(f"{path}: {what} is {text}, so no path was timed")
    return value


def parse_count(text, what, path):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{path}: {what} is not a count: {text!r}")
    return int(text)


def corner_slacks(path, corner):
    """Worst setup and hold slack (ns) of one corner's report."""
    lines = read_lines(path)
    header = CORNER_LINE.match(lines[0])
    if not header or header.group(1) != corner:
        raise ReportError(f"{path}: not a report of the {corner} corner")

    # check_setup warns of unclocked registers or unconstrained endpoints, whose paths the
    # worst slack would silently leave out.
    for line in lines:
        if line.startswith("Warning: There"):
            raise ReportError(f"{path}: {line.strip()}")

    slacks = {}
    for kind in ("max", "min"):
        pattern = re.compile(rf"^worst slack {kind} (\S+)\s*$")
        match = single_match(lines, pattern, f"worst slack {kind}", path)
        slacks[kind] = parse_slack(match.group(1), f"worst {kind} slack", path)
    return slacks["max"], slacks["min"]


def route_violations(path):
    """Routing DRC markers plus antenna nets of the final layout, with the die and cell lines."""
    lines = read_lines(path)
    drc = parse_count(single_match(lines, DRC_LINE, "DRC markers", path).group(1),
                      "DRC marker count", path)
    antenna_nets = parse_count(single_match(lines, ANTENNA_LINE, "antenna nets", path).group(1),
                               "antenna net count", path)
    antenna_pins = parse_count(single_match(lines, ANTENNA_PIN_LINE, "antenna pins", path).group(1),
                               "antenna pin count", path)
    if (antenna_pins == 0) != (antenna_nets == 0):
        raise ReportError(f"{path}: {antenna_nets} antenna nets but {antenna_pins} pins")
    return drc + antenna_nets


def summary_lines(path):
    lines = read_lines(path)
    return [line for line in lines if line.startswith(("die ", "cells "))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="OpenSTA report at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA report at the fast corner")
    parser.add_argument("--route", required=True, help="log of route_check.tcl")
    args = parser.parse_args(argv)

    try:
        slow_setup, slow_hold = corner_slacks(args.slow, "slow")
        fast_setup, fast_hold = corner_slacks(args.fast, "fast")
        violations = route_violations(args.route)
        extra = summary_lines(args.route)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"slow corner: setup slack {slow_setup:.3f} ns, hold slack {slow_hold:.3f} ns")
    print(f"fast corner: setup slack {fast_setup:.3f} ns, hold slack {fast_hold:.3f} ns")
    for line in extra:
        print(line)
    print(f"slack_slow_ns = {min(slow_setup, slow_hold):.3f}")
    print(f"slack_fast_ns = {min(fast_setup, fast_hold):.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
