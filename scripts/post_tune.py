#!/usr/bin/env python3
"""Figures of the tune bench: frequency at both tuning ends of every band, range and widest gap."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

BANDS = range(8)
TUNING = ("0.3", "1.2")

run = measure.run_folder()
ends = []
for band in BANDS:
    freqs = []
    for tuning in TUNING:
        data = measure.read_wrdata(run / f"tune_{band}_{tuning}.dat",
                                   ["time", "v(xdut.outp)", "v(xdut.outn)"])
        result = measure.oscillation(data["time"], data["v(xdut.outp)"] - data["v(xdut.outn)"])
        freqs.append(result["freq_hz"])
        label = tuning.replace(".", "p")
        print(f"band{band}_{label}_ghz = {result['freq_hz'] / 1e9:.4f}")
        print(f"band{band}_{label}_amplitude_v = {result['amplitude']:.4f}")
    ends.append(tuple(freqs))

coverage = measure.band_coverage(ends)
print(f"f_min_ghz = {coverage['f_min_hz'] / 1e9:.4f}")
print(f"f_max_ghz = {coverage['f_max_hz'] / 1e9:.4f}")
print(f"gap_mhz = {coverage['gap_hz'] / 1e6:.2f}")
