#!/usr/bin/env python3
"""Figures of the gm bench: start-up ratio in the lowest band and the net conductance at the coupling-inductor mode.

The loss is the tank's conductance with the tail off (EN low), inductors included. The
negative conductance is that loss less the net conductance with the tail on, both read at
the frequency where the tail-on susceptance crosses zero.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

TUNING = ("0.3", "1.2")


def load(run, name):
    data = measure.read_wrdata(run / name, ["frequency", "y"])
    return data["frequency"], data["y"]


def crossings(freq, susceptance, upward=True):
    """Frequencies where the susceptance crosses zero, going up (a parallel resonance) or down."""
    before, after = susceptance[:-1], susceptance[1:]
    if upward:
        index = np.where((before < 0.0) & (after >= 0.0))[0]
    else:
        index = np.where((before > 0.0) & (after <= 0.0))[0]
    return [freq[i] - before[i] * (freq[i + 1] - freq[i]) / (after[i] - before[i]) for i in index]


def start_ratio(run, tuning):
    freq, on = load(run, f"gm_{tuning}_1.dat")
    freq_off, off = load(run, f"gm_{tuning}_0.dat")
    if not np.array_equal(freq, freq_off):
        raise measure.MeasurementError("tail-on and tail-off sweeps differ")
    resonances = crossings(freq, on.imag)
    if len(resonances) != 1:
        raise measure.MeasurementError(f"{len(resonances)} tank resonances with the tail on at "
                                       f"VTUNE {tuning} V, expected one")
    f0 = resonances[0]
    net = float(np.interp(f0, freq, on.real))
    loss = float(np.interp(f0, freq, off.real))
    if loss <= 0.0:
        raise measure.MeasurementError(f"tank loss {loss} S is not positive at VTUNE {tuning} V")
    return f0, loss, net, (loss - net) / loss


def lc_mode(run, tuning):
    freq, on = load(run, f"gm_lc_{tuning}_1.dat")
    resonances = crossings(freq, on.imag)
    if not resonances:
        raise measure.MeasurementError(f"no parallel resonance between the pairs at VTUNE {tuning} V")
    f_mode = resonances[0]
    return f_mode, float(np.interp(f_mode, freq, on.real)), float(on.real.min())


run = Path(os.environ.get("SIGNOFF_DIR", "."))
ratios = []
modes = []
for tuning in TUNING:
    label = tuning.replace(".", "p")
    f0, loss, net, ratio = start_ratio(run, tuning)
    print(f"f0_{label}_ghz = {f0 / 1e9:.4f}")
    print(f"loss_{label}_ms = {1e3 * loss:.3f}")
    print(f"negative_{label}_ms = {1e3 * (loss - net):.3f}")
    print(f"ratio_{label} = {ratio:.4f}")
    ratios.append((tuning, ratio))

    f_mode, g_mode, g_min = lc_mode(run, tuning)
    print(f"lc_mode_{label}_ghz = {f_mode / 1e9:.3f}")
    modes.append((tuning, g_mode))
    print(f"lc_port_g_min_{label}_ms = {1e3 * g_min:.3f}")

print(f"ratio = {measure.worst(ratios, 'min')[1]:.4f}")
print(f"lc_mode_g_ms = {1e3 * measure.worst(modes, 'min')[1]:.3f}")
