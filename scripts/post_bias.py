#!/usr/bin/env python3
"""Figures of the bias bench: mean forward well current of the Colpitts pair, and PW overshoot on a supply step."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

WINDOW = 3e-9
STEP = 10e-9

run = measure.run_folder()
well = measure.read_wrdata(run / "bias_well.dat", ["time", "v(xdut.outp)", "v(xdut.outn)", "well"])
t = well["time"]
running = measure.oscillation(t, well["v(xdut.outp)"] - well["v(xdut.outn)"], window=WINDOW)
print(f"amplitude_v = {running['amplitude']:.4f}")
# A reverse-biased well leaks a few pA the other way, so the bound is held on the magnitude.
current = measure.mean_over(t, well["well"], t[-1] - WINDOW, t[-1])
print(f"well_current_signed_na = {1e9 * current:.4g}")
print(f"well_current_ua = {1e6 * abs(current):.4g}")

step = measure.read_wrdata(run / "bias_step.dat", ["time", "v(xdut.pw)"])
print(f"overshoot_pct = {measure.overshoot_pct(step['time'], step['v(xdut.pw)'], STEP):.3f}")
