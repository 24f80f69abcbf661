#!/usr/bin/env python3
"""Figures of the tune bench: the tuning curve of every band, range, widest gap, tuning sign and split about 0.75 V."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

BANDS = range(8)
TUNING = ("0.3", "0.4", "0.5", "0.75", "1.0", "1.2")
CENTRE = 0.75

run = measure.run_folder()
curves = {}
for band in BANDS:
    curve = []
    for tuning in TUNING:
        data = measure.read_wrdata(run / f"tune_{band}_{tuning}.dat",
                                   ["time", "v(xdut.outp)", "v(xdut.outn)"])
        result = measure.oscillation(data["time"], data["v(xdut.outp)"] - data["v(xdut.outn)"])
        curve.append((float(tuning), result["freq_hz"]))
        label = tuning.replace(".", "p")
        print(f"band{band}_{label}_ghz = {result['freq_hz'] / 1e9:.4f}")
        print(f"band{band}_{label}_amplitude_v = {result['amplitude']:.4f}")
    curves[band] = curve

# a band covers everything between the extremes of its curve
spans = [(min(freq for _, freq in curve), max(freq for _, freq in curve)) for curve in curves.values()]
coverage = measure.band_coverage(spans)
print(f"f_min_ghz = {coverage['f_min_hz'] / 1e9:.4f}")
print(f"f_max_ghz = {coverage['f_max_hz'] / 1e9:.4f}")
print(f"gap_mhz = {coverage['gap_hz'] / 1e6:.2f}")

print(f"sign_changes = {sum(measure.sign_changes(curve) for curve in curves.values())}")
split = measure.tuning_split(curves, CENTRE)
print(f"split_ratio = {split['ratio']:.4f}")
print(f"split_band = {split['band']}")
