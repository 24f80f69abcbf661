#!/usr/bin/env python3
"""Figures of the bias bench: running body bias and well current of the Colpitts pair, and PW on load and supply steps."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

WINDOW = 3e-9
STEP = 10e-9

run = measure.run_folder()
names = ["time", "v(xdut.outp)", "v(xdut.outn)", "v(xdut.pw)", "v(xdut.sp)", "v(xdut.sn)", "strap", "cpw"]
well = measure.read_wrdata(run / "bias_well.dat", names)
t = well["time"]
vdiff = well["v(xdut.outp)"] - well["v(xdut.outn)"]
running = measure.oscillation(t, vdiff, window=WINDOW)
print(f"amplitude_v = {running['amplitude']:.4f}")

# body bias of M3 and M4, one mean a tank cycle
cycles = []
for source in ("v(xdut.sp)", "v(xdut.sn)"):
    cycles.extend(measure.cycle_means(t, vdiff, well["v(xdut.pw)"] - well[source], WINDOW))
print(f"vbs_min_v = {min(cycles):.4f}")
print(f"vbs_max_v = {max(cycles):.4f}")
print(f"pw_running_v = {measure.mean_over(t, well['v(xdut.pw)'], t[-1] - WINDOW, t[-1]):.4f}")

# Whole tank cycles, so that the ripple on PW cancels. A reverse-biased well leaks a few pA the
# other way, so the bound is held on the magnitude.
start, stop = measure.whole_cycles(t, vdiff, WINDOW)
current = measure.net_current(t, well["strap"], well["v(xdut.pw)"], well["cpw"][0], start, stop)
print(f"well_current_signed_na = {1e9 * current:.4g}")
print(f"well_current_ua = {1e6 * abs(current):.4g}")

load = measure.read_wrdata(run / "bias_load.dat", ["time", "v(xdut.pw)"])
print(f"overshoot_pct = {measure.overshoot_pct(load['time'], load['v(xdut.pw)'], STEP):.3f}")
before = measure.mean_over(load["time"], load["v(xdut.pw)"], STEP - 1e-9, STEP)
after = measure.mean_over(load["time"], load["v(xdut.pw)"], load["time"][-1] - 5e-9, load["time"][-1])
print(f"load_shift_mv = {1e3 * (after - before):.3f}")

supply = measure.read_wrdata(run / "bias_step.dat", ["time", "v(xdut.pw)"])
print(f"supply_overshoot_pct = {measure.overshoot_pct(supply['time'], supply['v(xdut.pw)'], STEP):.3f}")
