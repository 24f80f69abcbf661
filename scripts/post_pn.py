#!/usr/bin/env python3
"""Leeson estimate of phase noise at 1 MHz from 3.2 GHz, labelled as such.

The noise factor is the biased core's output noise over the part that the tank inductors'
loss resistance makes, from .noise at the core's resonance. Taking only the inductors as
the reference tank noise overstates F a little, because the varactor and switch losses
also belong to the tank. The loaded Q and the loss resistance come from AC with the tail
off, and the amplitude from a transient of the running core.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure

CARRIER = 3.2e9
OFFSET = 1e6

run = measure.run_folder()
temp_c = measure.run_temperature()

off = measure.read_wrdata(run / "pn_ac_0.dat", ["frequency", "y"])
on = measure.read_wrdata(run / "pn_ac_1.dat", ["frequency", "y"])
freq = off["frequency"]
q_loaded = measure.loaded_q(freq, np.abs(1.0 / off["y"]))

# loss resistance at the running resonance
f_res = measure.start_ratio(freq, on["y"], off["y"])["f0_hz"]
r_parallel = 1.0 / float(np.interp(f_res, freq, off["y"].real))

noise = measure.read_wrdata(run / "pn_noise.dat", ["onoise_spectrum", "onoise_r.xdut.xlt1.r1",
                                                  "onoise_r.xdut.xlt2.r1"])
total = float(noise["onoise_spectrum"][0]) ** 2
tank = float(noise["onoise_r.xdut.xlt1.r1"][0]) ** 2 + float(noise["onoise_r.xdut.xlt2.r1"][0]) ** 2
factor = measure.noise_factor(total, tank)

tran = measure.read_wrdata(run / "pn_tran.dat", ["time", "v(xdut.outp)", "v(xdut.outn)"])
running = measure.oscillation(tran["time"], tran["v(xdut.outp)"] - tran["v(xdut.outn)"])

# the nearest band runs within half a band step (about 50 MHz) of the carrier
if abs(running["freq_hz"] - CARRIER) > 0.1e9:
    raise SystemExit(f"post_pn: the band chosen runs at {running['freq_hz'] / 1e9:.4f} GHz, "
                     f"not near {CARRIER / 1e9:.1f} GHz")
print(f"f_osc_ghz = {running['freq_hz'] / 1e9:.4f}")
print(f"amplitude_v = {running['amplitude']:.4f}")
print(f"q_loaded = {q_loaded:.3f}")
print(f"r_parallel_ohm = {r_parallel:.1f}")
print(f"noise_factor = {factor:.3f}")
leeson = measure.leeson_dbc(CARRIER, OFFSET, q_loaded, factor, running["amplitude"], r_parallel, temp_c)
print(f"leeson_dbc = {leeson:.2f}")

# FM from the tank bias: VLO on the varactor gates, VMID on their wells
gains, densities = [], []
for node, column in (("lo", "v(xdut.vlo)"), ("mid", "v(xdut.vmid)")):
    frequency, level = {}, {}
    for way in ("up", "down"):
        probe = measure.read_wrdata(run / f"pn_tran_{node}_{way}.dat",
                                    ["time", "v(xdut.outp)", "v(xdut.outn)"])
        frequency[way] = measure.oscillation(probe["time"],
                                             probe["v(xdut.outp)"] - probe["v(xdut.outn)"])["freq_hz"]
        level[way] = float(measure.read_wrdata(run / f"pn_bias_{node}_{way}.dat", [column])[column][0])
    gain = measure.sensitivity(frequency["up"], frequency["down"], level["up"], level["down"])
    noise_node = measure.read_wrdata(run / f"pn_noise_v{node}.dat", ["onoise_spectrum"])
    density = float(noise_node["onoise_spectrum"][0])
    print(f"v{node}_mhz_per_v = {gain / 1e6:.2f}")
    print(f"v{node}_nv_rthz = {density * 1e9:.3f}")
    gains.append(gain)
    densities.append(density)
bias_fm = measure.fm_dbc(gains, densities, OFFSET)
print(f"bias_fm_dbc = {bias_fm:.2f}")
print(f"total_dbc = {measure.power_sum_dbc(leeson, bias_fm):.2f}")
