#!/usr/bin/env python3
"""Figures of the tune_ends bench: frequency and amplitude at the top of band 000 and the bottom of band 111."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

run = measure.run_folder()
for band, tuning in ((0, "0.3"), (7, "1.2")):
    data = measure.read_wrdata(run / f"tune_{band}_{tuning}.dat",
                               ["time", "v(xdut.outp)", "v(xdut.outn)"])
    result = measure.oscillation(data["time"], data["v(xdut.outp)"] - data["v(xdut.outn)"])
    label = tuning.replace(".", "p")
    print(f"band{band}_{label}_ghz = {result['freq_hz'] / 1e9:.4f}")
    print(f"band{band}_{label}_amplitude_v = {result['amplitude']:.4f}")
