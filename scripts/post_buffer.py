#!/usr/bin/env python3
"""Figures of the buffer bench: peak differential swing at the divider input, worst of the two band ends."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

run = measure.run_folder()
swings = []
for case in ("high", "low"):
    data = measure.read_wrdata(run / f"buffer_{case}.dat", ["time", "v(ckp)", "v(ckn)"])
    result = measure.oscillation(data["time"], data["v(ckp)"] - data["v(ckn)"])
    print(f"{case}_freq_ghz = {result['freq_hz'] / 1e9:.4f}")
    print(f"{case}_swing_mv = {1e3 * result['amplitude']:.1f}")
    swings.append((case, 1e3 * result["amplitude"]))
print(f"swing_mv = {measure.worst(swings, 'min')[1]:.1f}")
