#!/usr/bin/env python3
"""Merged extraction of the core against the raw one: the figures of both, their difference and its bound."""
import argparse
import math
import re
import sys
from pathlib import Path

# bench, figure, bound on the difference in % (None: recorded only)
FIGURES = (
    ("tune_ends", "band0_0p3_ghz", 1.0),
    ("tune_ends", "band0_0p3_amplitude_v", 3.0),
    ("tune_ends", "band7_1p2_ghz", 1.0),
    ("tune_ends", "band7_1p2_amplitude_v", 3.0),
    ("gm", "f0_0p3_ghz", 1.0),
    ("gm", "f0_1p2_ghz", 1.0),
    ("gm", "ratio", None),
    ("gm", "lc_mode_g_ms", None),
)
NETLISTS = ("raw", "merged")
LINE = re.compile(r"^(\w+) (\w+): (.+)$")


class CheckError(Exception):
    pass


def figures(text, bench, corner):
    """The figures that `signoff sim` printed for one bench at one corner."""
    found = None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench or match.group(2) != corner:
            continue
        if found is not None:
            raise CheckError(f"{bench} at {corner} printed twice")
        found = {}
        for item in match.group(3).split(", "):
            name, equals, number = item.partition("=")
            if not equals:
                raise CheckError(f"garbled figure {item!r} of {bench} at {corner}")
            try:
                found[name] = float(number)
            except ValueError:
                raise CheckError(f"{name} of {bench} at {corner} is not a number: {number!r}") from None
            if not math.isfinite(found[name]):
                raise CheckError(f"{name} of {bench} at {corner} is not finite")
    if found is None:
        raise CheckError(f"no figures of {bench} at {corner}")
    return found


def difference_pct(raw, merged):
    if raw == 0:
        raise CheckError("a raw figure of zero has no relative difference")
    return 100.0 * (merged - raw) / abs(raw)


def compare(folder, corners):
    """Rows of corner, figure, raw, merged, difference in %, bound and verdict."""
    rows = []
    for corner in corners:
        values = {}
        for netlist in NETLISTS:
            for bench in sorted({bench for bench, _, _ in FIGURES}):
                log = folder / f"{netlist}-{bench}-{corner}.log"
                if not log.is_file():
                    raise CheckError(f"missing run log {log}")
                values[netlist, bench] = figures(log.read_text(), bench, corner)
        for bench, name, bound in FIGURES:
            pair = []
            for netlist in NETLISTS:
                if name not in values[netlist, bench]:
                    raise CheckError(f"{bench} at {corner} on the {netlist} netlist printed no {name}")
                pair.append(values[netlist, bench][name])
            difference = difference_pct(*pair)
            if bound is None:
                verdict = "recorded"
            else:
                verdict = "within" if abs(difference) <= bound else "OUTSIDE"
            rows.append((corner, name, pair[0], pair[1], difference, bound, verdict))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of the runs' logs, NETLIST-BENCH-CORNER.log")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()
    try:
        rows = compare(args.folder, args.corners)
    except CheckError as error:
        sys.exit(f"merge check: {error}")
    print(f"{'corner':8} {'figure':24} {'raw':>10} {'merged':>10} {'diff %':>8} {'bound %':>8}  verdict")
    for corner, name, raw, merged, difference, bound, verdict in rows:
        limit = "" if bound is None else f"{bound:g}"
        print(f"{corner:8} {name:24} {raw:10.4f} {merged:10.4f} {difference:+8.2f} {limit:>8}  {verdict}")
    outside = [row for row in rows if row[-1] == "OUTSIDE"]
    print(f"merge check: {len(outside)} of {sum(row[5] is not None for row in rows)} bounded figures outside")
    sys.exit(1 if outside else 0)


if __name__ == "__main__":
    main()
