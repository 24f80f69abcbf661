"""Tests of the tank-bias measurements and the tankbias post script, on signals with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import nesvo_measure as measure  # noqa: E402

POST = ROOT / "scripts" / "post_tankbias.py"


def write(path, names, columns):
    # wrdata layout with wr_singlescale and wr_vecnames
    header = " ".join(f"{name:<16}" for name in names)
    body = "\n".join(" ".join(f"{value: .10e}" for value in row) for row in np.column_stack(columns))
    path.write_text(f" {header}\n{body}\n")


# supply slope

@pytest.mark.parametrize("slope", [0.1, 0.55, -0.2])
def test_supply_slope_of_a_line(slope):
    supply = np.linspace(1.7, 1.9, 5)
    assert measure.supply_slope(supply, 1.0 + slope * (supply - 1.8)) == pytest.approx(slope, abs=1e-9)


def test_supply_slope_of_a_curve_is_the_fitted_line():
    supply = np.linspace(1.7, 1.9, 5)
    value = 1.1 + 0.1 * (supply - 1.8) + 2.0 * (supply - 1.8) ** 2
    assert measure.supply_slope(supply, value) == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("supply, value", [
    ([1.7, 1.8], [1.0, 1.01]),
    ([1.7, 1.8, 1.9], [1.0, float("nan"), 1.02]),
    ([1.9, 1.8, 1.7], [1.0, 1.01, 1.02]),
    ([1.7, 1.8, 1.9], [1.0, 1.01]),
])
def test_supply_slope_rejects_bad_input(supply, value):
    with pytest.raises(measure.MeasurementError):
        measure.supply_slope(supply, value)


def test_value_at_sweep_zero():
    sweep = np.array([-0.1, -0.05, 0.0, 0.05, 0.1])
    assert measure.at_sweep_zero(sweep, 1.1 + sweep) == pytest.approx(1.1)


def test_value_at_sweep_zero_needs_a_zero_point():
    with pytest.raises(measure.MeasurementError):
        measure.at_sweep_zero(np.array([-0.1, -0.03, 0.04, 0.1]), np.ones(4))


# junction bias

def test_junction_forward_max_and_mean():
    t = np.linspace(0.0, 8e-9, 4001)
    anode = 1.2 + 0.05 * np.sin(2 * np.pi * 3.2e9 * t)
    cathode = np.full_like(t, 1.0)
    bias = measure.junction_forward(t, anode, cathode, 3e-9)
    assert bias["max"] == pytest.approx(0.25, abs=1e-3)
    assert bias["mean"] == pytest.approx(0.2, abs=2e-3)


def test_junction_forward_sign_follows_the_terminals():
    t = np.linspace(0.0, 8e-9, 801)
    low, high = np.full_like(t, 1.2), np.full_like(t, 1.5)
    assert measure.junction_forward(t, low, high, 3e-9)["max"] == pytest.approx(-0.3)
    assert measure.junction_forward(t, high, low, 3e-9)["max"] == pytest.approx(0.3)


def test_junction_forward_ignores_what_comes_before_the_window():
    t = np.linspace(0.0, 8e-9, 801)
    anode = np.where(t < 4e-9, 2.0, 1.2)
    assert measure.junction_forward(t, anode, np.full_like(t, 1.0), 3e-9)["max"] == pytest.approx(0.2)


def test_junction_forward_window_longer_than_record():
    t = np.linspace(0.0, 2e-9, 201)
    with pytest.raises(measure.MeasurementError):
        measure.junction_forward(t, np.ones_like(t), np.zeros_like(t), 3e-9)


# post script

def write_dc(folder, vmid=1.1, slope=0.1, vlo=0.085):
    sweep = np.array([-0.1, -0.05, 0.0, 0.05, 0.1])
    write(folder / "tankbias_dc.dat", ["v-sweep", "v(vdd)", "v(xdut.vmid)", "v(xdut.vlo)"],
          [sweep, 1.8 + sweep, vmid + slope * sweep, vlo + 0.0077 * sweep])


def write_run(folder, band, vmid, amplitude=1.2, freq=3.4e9):
    t = np.linspace(0.0, 8e-9, 8001)
    half = 0.5 * amplitude * np.sin(2 * np.pi * freq * t)
    vtune = 1.2 + 0.01 * np.sin(4 * np.pi * freq * t)
    write(folder / f"tankbias_{band}.dat",
          ["time", "v(xdut.outp)", "v(xdut.outn)", "v(vtune)", "v(xdut.vmid)", "v(xdut.vlo)"],
          [t, 1.8 + half, 1.8 - half, vtune, np.full_like(t, vmid), np.full_like(t, 0.085)])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            cwd=ROOT, env=environment, timeout=60)
    figures = measure.printed_figures(result.stdout)
    return result.returncode, figures


@pytest.mark.parametrize("vmid0, vmid7, band", [(0.95, 1.05, "0"), (1.05, 0.95, "7")])
def test_post_picks_the_worse_band(tmp_path, vmid0, vmid7, band):
    write_dc(tmp_path)
    write_run(tmp_path, 0, vmid0)
    write_run(tmp_path, 7, vmid7)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["junction_forward_v"] == pytest.approx(1.21 - 0.95, abs=2e-3)
    assert figures[f"band{band}_forward_max_v"] == figures["junction_forward_v"]
    assert figures["vmid_v"] == pytest.approx(1.1)
    assert figures["vmid_supply_slope"] == pytest.approx(0.1, abs=1e-4)
    assert figures["vlo_v"] == pytest.approx(0.085)


def test_post_reverse_bias_is_negative(tmp_path):
    write_dc(tmp_path)
    write_run(tmp_path, 0, 1.4)
    write_run(tmp_path, 7, 1.3)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["junction_forward_v"] == pytest.approx(1.21 - 1.3, abs=2e-3)


def test_post_fails_on_a_missing_run(tmp_path):
    write_dc(tmp_path)
    write_run(tmp_path, 0, 1.1)
    code, _ = run_post(tmp_path)
    assert code != 0


def test_post_fails_without_oscillation(tmp_path):
    write_dc(tmp_path)
    write_run(tmp_path, 0, 1.1)
    write_run(tmp_path, 7, 1.1, amplitude=0.0)
    code, _ = run_post(tmp_path)
    assert code != 0


def test_post_fails_on_a_garbled_sweep(tmp_path):
    write_run(tmp_path, 0, 1.1)
    write_run(tmp_path, 7, 1.1)
    (tmp_path / "tankbias_dc.dat").write_text(" v-sweep v(vdd) v(xdut.vmid) v(xdut.vlo)\n0.0 1.8 oops 0.08\n")
    code, _ = run_post(tmp_path)
    assert code != 0
