#!/usr/bin/env python3
"""Figures of the tankbias bench: VMID and VLO, their supply slope, and the varactor junction bias."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

BANDS = (0, 7)
WINDOW = 3e-9

run = measure.run_folder()

# bias against supply
sweep = measure.read_wrdata(run / "tankbias_dc.dat",
                            ["v-sweep", "v(vdd)", "v(xdut.vmid)", "v(xdut.vlo)"])
for name, column in (("vmid", "v(xdut.vmid)"), ("vlo", "v(xdut.vlo)")):
    print(f"{name}_v = {measure.at_sweep_zero(sweep['v-sweep'], sweep[column]):.4f}")
    print(f"{name}_supply_slope = {measure.supply_slope(sweep['v(vdd)'], sweep[column]):.4f}")

# Diffusions at VTUNE, n-well at VMID: a positive figure is forward bias.
worst = []
for band in BANDS:
    data = measure.read_wrdata(run / f"tankbias_{band}.dat",
                               ["time", "v(xdut.outp)", "v(xdut.outn)", "v(vtune)",
                                "v(xdut.vmid)", "v(xdut.vlo)"])
    measure.oscillation(data["time"], data["v(xdut.outp)"] - data["v(xdut.outn)"])
    bias = measure.junction_forward(data["time"], data["v(vtune)"], data["v(xdut.vmid)"], WINDOW)
    print(f"band{band}_forward_max_v = {bias['max']:.4f}")
    print(f"band{band}_forward_mean_v = {bias['mean']:.4f}")
    worst.append((f"band {band}", bias["max"]))

where, volts = measure.worst(worst, "max")
print(f"junction_forward_v = {volts:.4f}")
print(f"junction_forward_band: {where}")
