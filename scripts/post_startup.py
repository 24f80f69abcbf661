#!/usr/bin/env python3
"""Figures of the startup bench: enable to 90% amplitude, and the bias at the kick against its final value."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

KICK = 2e-9
FINAL = 3e-9

run = measure.run_folder()
names = ["time", "v(xdut.outp)", "v(xdut.outn)", "v(xdut.vg)", "v(xdut.vgx)", "v(xdut.pw)", "tail"]
data = measure.read_wrdata(run / "startup.dat", names)
t = data["time"]

print(f"t90_ns = {1e9 * measure.t90(t, data['v(xdut.outp)'] - data['v(xdut.outn)']):.3f}")

# Bias at the kick, averaged over the 100 ps before it, against its settled value, the DC
# operating point with EN high. The running core shifts the tail and PW by a few percent on
# its own, which is printed apart. The tail current is the sum of the two tank inductor currents.
settled = measure.read_wrdata(run / "startup_settled.dat",
                              ["v(xdut.vg)", "v(xdut.vgx)", "v(xdut.pw)", "tail"])
for name, label in (("tail", "tail"), ("v(xdut.vg)", "vg"), ("v(xdut.vgx)", "vgx"),
                    ("v(xdut.pw)", "pw")):
    at_kick = measure.mean_over(t, data[name], KICK - 100e-12, KICK)
    final = float(settled[name][0])
    if final == 0.0:
        raise measure.MeasurementError(f"settled {label} is zero")
    running = measure.mean_over(t, data[name], t[-1] - FINAL, t[-1])
    print(f"{label}_at_kick = {at_kick:.5g}")
    print(f"{label}_settled = {final:.5g}")
    print(f"{label}_running = {running:.5g}")
    print(f"{label}_error_pct = {100 * (at_kick - final) / final:.2f}")
