#!/usr/bin/env python3
"""Figures of the power bench: IP supply power while oscillating, the bias input included."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

WINDOW = 3e-9

run = measure.run_folder()
data = measure.read_wrdata(run / "power.dat", ["time", "v(xdut.outp)", "v(xdut.outn)",
                                               "v(vdd)", "supply"])
t = data["time"]
running = measure.oscillation(t, data["v(xdut.outp)"] - data["v(xdut.outn)"], window=WINDOW)
power = measure.mean_over(t, data["v(vdd)"] * data["supply"], t[-1] - WINDOW, t[-1])
print(f"amplitude_v = {running['amplitude']:.4f}")
print(f"supply_ma = {1e3 * measure.mean_over(t, data['supply'], t[-1] - WINDOW, t[-1]):.3f}")
print(f"total_mw = {1e3 * power:.3f}")
