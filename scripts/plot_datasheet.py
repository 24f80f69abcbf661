#!/usr/bin/env python3
"""Datasheet plots from the run folders of `make test` (build/signoff/nesvo/spec)."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nesvo_measure as measure  # noqa: E402

TUNING = (0.3, 0.4, 0.5, 0.75, 1.0, 1.2)
TUNE_CORNERS = ("tt", "ss_hot", "ff_hot")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TEMPERATURE = {"tt": 27.0, "ss_cold": 0.0, "ss_hot": 100.0, "ff_hot": 100.0}
CARRIER = 3.2e9
ENABLE, KICK = 61e-9, 63e-9


def tuning_curves(folder):
    curves = {}
    for code in range(8):
        points = []
        for tuning in TUNING:
            data = measure.read_wrdata(folder / f"tune_{code}_{tuning}.dat",
                                       ["time", "v(xdut.outp)", "v(xdut.outn)"])
            running = measure.oscillation(data["time"], data["v(xdut.outp)"] - data["v(xdut.outn)"])
            points.append(running["freq_hz"])
        curves[code] = np.array(points)
    return curves


def plot_tuning(spec, output, label):
    figure, axes = plt.subplots(1, len(TUNE_CORNERS), figsize=(8.4, 3.2), dpi=90, sharey=True)
    for axis, corner in zip(axes, TUNE_CORNERS):
        for code, curve in tuning_curves(spec / "tune" / corner).items():
            axis.plot(TUNING, curve / 1e9, marker=".", linewidth=0.8, label=f"{code:03b}")
        axis.axhspan(3.0, 3.4, color="0.9", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("VTUNE (V)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    axes[-1].legend(fontsize=6, title="band", title_fontsize=6, loc="upper right")
    figure.suptitle(f"tune bench, extracted core, {label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def plot_startup(spec, output, label):
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    for corner in ("tt", "ss_hot"):
        data = measure.read_wrdata(spec / "startup" / corner / "startup_pos.dat",
                                   ["time", "v(xdut.outp)", "v(xdut.outn)"])
        t = data["time"]
        keep = t >= ENABLE - 1e-9
        axis.plot((t[keep] - ENABLE) * 1e9, (data["v(xdut.outp)"] - data["v(xdut.outn)"])[keep],
                  linewidth=0.4, label=corner)
    axis.axvline((KICK - ENABLE) * 1e9, color="k", linewidth=0.6, linestyle=":")
    axis.set_xlabel("time from EN rising (ns)", fontsize=8)
    axis.set_ylabel("OUTP - OUTN (V)", fontsize=8)
    axis.set_title(f"startup bench, lowest band at 1.2 V, 1 fC kick at 2 ns, extracted core, {label}",
                   fontsize=8)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(output)


def plot_phase_noise(spec, output, label):
    offsets = np.logspace(4, 7, 61)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=90)
    for corner in CORNERS:
        found = measure.printed_figures((spec / "pn" / corner / "post.log").read_text())
        curve = [measure.leeson_dbc(CARRIER, offset, found["q_loaded"], found["noise_factor"],
                                    found["amplitude_v"], found["r_parallel_ohm"], TEMPERATURE[corner])
                 for offset in offsets]
        line, = axis.semilogx(offsets, curve, linewidth=1.0,
                              label=f"{corner} ({found['leeson_dbc']:.1f} at 1 MHz)")
        axis.plot([1e6], [found["total_dbc"]], marker="o", markersize=4, color=line.get_color(),
                  linestyle="none")
    axis.plot([1e6], [-108], marker="x", color="k", linestyle="none", label="limit at 1 MHz")
    axis.plot([], [], marker="o", markersize=4, color="0.4", linestyle="none",
              label="with tank-bias FM, at 1 MHz")
    axis.set_xlabel("offset from 3.2 GHz (Hz)", fontsize=8)
    axis.set_ylabel("L (dBc/Hz)", fontsize=8)
    axis.set_title(f"Leeson estimate (thermal region only), pn bench, extracted core, {label}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(output)


def plot_model_error(spec, output, label):
    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    for number, corner in enumerate(CORNERS):
        with open(spec / "model" / corner / "model_points.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise SystemExit(f"no rows in the model points of {corner}")
        unseen = [row for row in rows if row["left_out_error_pct"] != ""]
        vtune = np.array([float(row["vtune"]) for row in unseen])
        error = np.array([float(row["left_out_error_pct"]) for row in unseen])
        axis.plot(vtune + 0.01 * (number - 1.5), error, marker="o", markersize=3, linestyle="none",
                  label=corner)
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set_xlabel("VTUNE (V)", fontsize=8)
    axis.set_ylabel("model error (%)", fontsize=8)
    axis.set_title(f"model against transistors at points its table leaves out, every band,\n"
                   f"model bench, extracted core, {label}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default="build/signoff/nesvo/spec", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    parser.add_argument("--label", required=True, help="the run that made the folders, for the titles")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    plot_tuning(args.spec, args.out / "datasheet_tuning.png", args.label)
    plot_startup(args.spec, args.out / "datasheet_startup.png", args.label)
    plot_phase_noise(args.spec, args.out / "datasheet_phase_noise.png", args.label)
    plot_model_error(args.spec, args.out / "datasheet_model_error.png", args.label)


if __name__ == "__main__":
    main()
