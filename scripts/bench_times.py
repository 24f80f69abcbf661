#!/usr/bin/env python3
"""Table of wall time per bench and corner, from the run folders that signoff run leaves."""
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/nesvo/spec")
if not spec.is_dir():
    sys.exit(f"no run folders under {spec}")

# a deck's run starts with its run.sp, a command bench's with its command.log.cmd
times = {}
for deck in sorted(list(spec.glob("*/*/run.sp")) + list(spec.glob("*/*/command.log.cmd"))):
    run = deck.parent
    corner = next((name for name in sorted(CORNERS, key=len, reverse=True)
                   if run.name == name or run.name.startswith(name + "_")), None)
    if corner is None:
        sys.exit(f"unknown corner in {run}")
    end = max(path.stat().st_mtime for path in run.iterdir())
    key = (run.parent.name, corner)
    times[key] = times.get(key, 0.0) + end - deck.stat().st_mtime

if not times:
    sys.exit(f"no runs under {spec}")
benches = sorted({bench for bench, _ in times})
print("| bench | " + " | ".join(CORNERS) + " |")
print("|---" * (len(CORNERS) + 1) + "|")
for bench in benches:
    cells = [f"{times[bench, corner]:.0f} s" if (bench, corner) in times else "" for corner in CORNERS]
    print(f"| {bench} | " + " | ".join(cells) + " |")
