#!/usr/bin/env python3
"""Figures of the startup bench: enable to 90% amplitude for both kick polarities, and the bias at the kick against its final value."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

ENABLE = 61e-9
KICK = 63e-9
FINAL = 3e-9
EN_LOW = (59e-9, 61e-9)

run = measure.run_folder()
names = ["time", "v(xdut.outp)", "v(xdut.outn)", "v(xdut.vg)", "v(xdut.vgx)", "v(xdut.pw)", "tail"]
data = measure.read_wrdata(run / "startup_pos.dat", names)
other = measure.read_wrdata(run / "startup_neg.dat", names[:3])

# Every figure but t90_ns is printed before the checks, so a void run still shows what it saw.
times = []
for label, record in (("pos", data), ("neg", other)):
    t = record["time"]
    vdiff = record["v(xdut.outp)"] - record["v(xdut.outn)"]
    before = (t >= ENABLE) & (t <= KICK)
    start = measure.t90(t, vdiff, t_start=ENABLE)
    print(f"before_kick_{label}_uv = {1e6 * abs(vdiff[before]).max():.4g}")
    print(f"t90_{label}_ns = {1e9 * start:.3f}")
    times.append((label, start, t, vdiff))

# Bias at the kick, averaged over the 100 ps before it, against its settled value, the DC
# operating point with EN high. The running core shifts the tail and PW by a few percent on
# its own, which is printed apart. The tail current is the sum of the two tank inductor currents.
t = data["time"]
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
print(f"pw_en_low = {measure.mean_over(t, data['v(xdut.pw)'], *EN_LOW):.5g}")

# A start that the tank already holds before the kick voids the run, whichever polarity shows it.
for label, start, t, vdiff in times:
    measure.quiet_before(t, vdiff, ENABLE, KICK)
_, worse = measure.worse_start([(label, start) for label, start, _, _ in times])
print(f"t90_ns = {1e9 * worse:.3f}")
