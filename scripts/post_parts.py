#!/usr/bin/env python3
"""Figures of the parts bench: start-up ratio of the whole core and of each path alone."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

run = measure.run_folder()
for part in ("whole", "cross", "colpitts", "shorted_lc"):
    on = measure.read_wrdata(run / f"parts_{part}_1.dat", ["frequency", "y"])
    off = measure.read_wrdata(run / f"parts_{part}_0.dat", ["frequency", "y"])
    start = measure.start_ratio(on["frequency"], on["y"], off["y"])
    print(f"{part}_f0_ghz = {start['f0_hz'] / 1e9:.4f}")
    print(f"{part}_negative_ms = {1e3 * start['negative_s']:.3f}")
    print(f"{part}_ratio = {start['ratio']:.4f}")
