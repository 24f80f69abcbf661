#!/usr/bin/env python3
"""Figures of the gm bench: start-up ratio in the lowest band, and the net conductance at the coupling-inductor mode."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

TUNING = ("0.3", "1.2")


def load(run, name):
    data = measure.read_wrdata(run / name, ["frequency", "y"])
    return data["frequency"], data["y"]


run = measure.run_folder()
ratios = []
modes = []
for tuning in TUNING:
    label = tuning.replace(".", "p")
    freq, on = load(run, f"gm_{tuning}_1.dat")
    freq_off, off = load(run, f"gm_{tuning}_0.dat")
    if not np.array_equal(freq, freq_off):
        raise measure.MeasurementError("the tail-on and tail-off sweeps differ")
    start = measure.start_ratio(freq, on, off)
    print(f"f0_{label}_ghz = {start['f0_hz'] / 1e9:.4f}")
    print(f"loss_{label}_ms = {1e3 * start['loss_s']:.3f}")
    print(f"negative_{label}_ms = {1e3 * start['negative_s']:.3f}")
    print(f"ratio_{label} = {start['ratio']:.4f}")
    ratios.append((tuning, start["ratio"]))

    # the mode that the coupling inductors set, seen between the pairs
    freq, between = load(run, f"gm_lc_{tuning}_1.dat")
    mode = measure.mode_conductance(freq, between)
    if mode["f_hz"] is None:
        print(f"lc_mode_found_{label} = 0")
    else:
        print(f"lc_mode_found_{label} = 1")
        print(f"lc_mode_{label}_ghz = {mode['f_hz'] / 1e9:.3f}")
    print(f"lc_port_g_min_{label}_ms = {1e3 * mode['g_min_s']:.3f}")
    modes.append((tuning, mode["g_s"]))

print(f"ratio = {measure.worst(ratios, 'min')[1]:.4f}")
print(f"lc_mode_g_ms = {1e3 * measure.worst(modes, 'min')[1]:.3f}")
