#!/usr/bin/env python3
"""Plot of the top bench: tank start-up from enable, and the last 2 ns of tank, buffer and divider."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure  # noqa: E402

run, output = Path(sys.argv[1]), Path(sys.argv[2])
data = measure.read_wrdata(run / "top.dat", ["time", "v(xdut.outp)", "v(xdut.outn)",
                                             "v(ckp)", "v(ckn)", "v(qp)", "v(qn)"])
t = data["time"] * 1e9
tank = data["v(xdut.outp)"] - data["v(xdut.outn)"]
clock = data["v(ckp)"] - data["v(ckn)"]
divided = data["v(qp)"] - data["v(qn)"]

figure, (whole, last) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=90)
whole.plot(t, tank, linewidth=0.4)
whole.set_ylabel("tank (V)")
whole.set_title("NESVO top bench at tt (extracted core): EN at 0, 1 fC kick at 2 ns", fontsize=9)

window = t >= t[-1] - 2.0
last.plot(t[window], tank[window], label="tank OUTP-OUTN")
last.plot(t[window], clock[window], label="buffer CKP-CKN")
last.plot(t[window], divided[window], label="divider QP-QN")
last.set_xlabel("time (ns)")
last.set_ylabel("differential (V)")
last.legend(fontsize=7, loc="upper right")
for axis in (whole, last):
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
figure.tight_layout()
output.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(output)

vco = measure.oscillation(data["time"], tank, window=5e-9)
div = measure.oscillation(data["time"], divided, window=10e-9, min_amplitude=0.1)
print(f"frequency {vco['freq_hz'] / 1e9:.4f} GHz, amplitude {vco['amplitude']:.3f} V peak differential, "
      f"divided clock {div['freq_hz'] / 1e9:.4f} GHz (ratio {vco['freq_hz'] / div['freq_hz']:.4f})")
print(f"plot written to {output}")
