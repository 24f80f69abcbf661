#!/usr/bin/env python3
"""Figures of the pushing bench: frequency change with supply, mid-band at 0.75 V tuning."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

run = measure.run_folder()
points = []
for level in ("1.7", "1.9"):
    data = measure.read_wrdata(run / f"pushing_{level}.dat",
                               ["time", "v(xdut.outp)", "v(xdut.outn)", "v(vdd)"])
    supply = float(np.mean(data["v(vdd)"]))
    if abs(supply - float(level)) > 1e-3:
        raise measure.MeasurementError(f"supply is {supply} V in the {level} V run")
    result = measure.oscillation(data["time"], data["v(xdut.outp)"] - data["v(xdut.outn)"])
    print(f"freq_{level.replace('.', 'p')}_ghz = {result['freq_hz'] / 1e9:.5f}")
    points.append((supply, result["freq_hz"]))
(v_low, f_low), (v_high, f_high) = points
slope = (f_high - f_low) / (v_high - v_low)
print(f"signed_mhz_per_v = {slope / 1e6:.2f}")
print(f"mhz_per_v = {abs(slope) / 1e6:.2f}")
