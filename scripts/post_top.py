#!/usr/bin/env python3
"""Figures of the top bench: VCO frequency and amplitude, divided clock, division ratio."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

run = measure.run_folder()
data = measure.read_wrdata(run / "top.dat", ["time", "v(xdut.outp)", "v(xdut.outn)",
                                             "v(ckp)", "v(ckn)", "v(qp)", "v(qn)"])
t = data["time"]
vco = measure.oscillation(t, data["v(xdut.outp)"] - data["v(xdut.outn)"], window=5e-9)
clock = measure.oscillation(t, data["v(ckp)"] - data["v(ckn)"], window=5e-9)

# The divider swings less than the tank, so its floor is lower, and its window is longer
# so that a wrong division still gives enough cycles to be read.
divided = measure.oscillation(t, data["v(qp)"] - data["v(qn)"], window=10e-9, min_amplitude=0.1)

print(f"freq_ghz = {vco['freq_hz'] / 1e9:.5f}")
print(f"amplitude_v = {vco['amplitude']:.4f}")
print(f"clock_swing_mv = {1e3 * clock['amplitude']:.1f}")
print(f"divided_ghz = {divided['freq_hz'] / 1e9:.5f}")
print(f"div_ratio = {vco['freq_hz'] / divided['freq_hz']:.5f}")

# the divided clock's edges against every second tank cycle, over the same read window
drift = measure.phase_drift_deg(t, data["v(xdut.outp)"] - data["v(xdut.outn)"],
                                data["v(qp)"] - data["v(qn)"], ratio=2, window=10e-9)
print(f"divided_drift_deg = {drift:.3f}")
