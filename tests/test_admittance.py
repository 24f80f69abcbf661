"""Tests of the port-admittance measurements in scripts/nesvo_measure.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import nesvo_measure as nm  # noqa: E402
from nesvo_measure import MeasurementError  # noqa: E402

L = 2e-9              # across the tank: two 1 nH halves in series
C = 2.4737e-12 / 2    # and two 2.47 pF sides in series
F0 = 1.0 / (2 * np.pi * np.sqrt(L * C))


def tank(freq, conductance):
    w = 2 * np.pi * freq
    return conductance + 1j * (w * C - 1.0 / (w * L))


def sweep(points=501):
    # uneven steps on purpose
    grid = np.linspace(0.0, 1.0, points) ** 1.3
    return 2e9 + 2.5e9 * grid


def test_resonance_of_parallel_tank():
    freq = sweep()
    found = nm.resonances(freq, tank(freq, 3e-3).imag)
    assert len(found) == 1
    assert found[0] == pytest.approx(F0, rel=2e-4)


def test_series_resonance_is_not_a_parallel_one():
    freq = sweep()
    # a series resonance turns the susceptance from capacitive to inductive
    assert nm.resonances(freq, -tank(freq, 3e-3).imag) == []


def test_start_ratio_counts_all_of_the_tank_loss():
    # Inductors lose 3.3 mS and switches and varactors 1.7 mS; the pairs give -6.7 mS.
    # The true ratio is 6.7 / 5.0 = 1.34. Dividing by the inductors alone would read 1.52.
    freq = sweep()
    off = tank(freq, 5.0e-3)
    on = tank(freq, 5.0e-3 - 6.7e-3)
    result = nm.start_ratio(freq, on, off)
    assert result["ratio"] == pytest.approx(1.34, abs=1e-3)
    assert result["loss_s"] == pytest.approx(5.0e-3, rel=1e-6)
    assert result["negative_s"] == pytest.approx(6.7e-3, rel=1e-6)
    assert result["f0_hz"] == pytest.approx(F0, rel=2e-4)


def test_start_ratio_is_read_at_the_running_resonance():
    # With the tail off the devices' capacitance drops and the tank moves up; the loss
    # is still read at the tail-on resonance, where it is larger here.
    freq = sweep()
    w = 2 * np.pi * freq
    off = (2e-3 + 1e-12 * (w - 2 * np.pi * F0)) + 1j * (w * 0.9 * C - 1.0 / (w * L))
    on = tank(freq, -4e-3)
    result = nm.start_ratio(freq, on, off)
    assert result["loss_s"] == pytest.approx(2e-3, rel=1e-3)
    assert result["ratio"] == pytest.approx(3.0, rel=1e-3)


def test_start_ratio_below_one_when_the_core_cannot_start():
    freq = sweep()
    result = nm.start_ratio(freq, tank(freq, 1e-3), tank(freq, 4e-3))
    assert result["ratio"] == pytest.approx(0.75, abs=1e-3)


def test_start_ratio_refuses_a_lossless_or_gaining_tank():
    freq = sweep()
    with pytest.raises(MeasurementError):
        nm.start_ratio(freq, tank(freq, -2e-3), tank(freq, -1e-3))


def test_start_ratio_refuses_two_resonances():
    freq = sweep()
    # a susceptance that turns capacitive twice, near 2.3 and 3.5 GHz
    on = -2e-3 + 1j * 1e-2 * np.sin(2 * np.pi * (freq - 2.3e9) / 1.2e9)
    with pytest.raises(MeasurementError):
        nm.start_ratio(freq, on, tank(freq, 4e-3))


def test_start_ratio_refuses_mismatched_sweeps():
    freq = sweep()
    with pytest.raises(MeasurementError):
        nm.start_ratio(freq, tank(freq, -2e-3), tank(freq, 4e-3)[:-1])


def test_start_ratio_refuses_nan():
    freq = sweep()
    off = tank(freq, 4e-3)
    off[10] = np.nan
    with pytest.raises(MeasurementError):
        nm.start_ratio(freq, tank(freq, -2e-3), off)


def test_mode_conductance_sign_is_kept():
    freq = 5e9 + 20e9 * np.linspace(0.0, 1.0, 401)
    w = 2 * np.pi * freq
    l_mode, c_mode = 0.4e-9, 0.2e-12
    for conductance in (5e-3, -5e-3):
        y = conductance + 1j * (w * c_mode - 1.0 / (w * l_mode))
        result = nm.mode_conductance(freq, y)
        assert result["f_hz"] == pytest.approx(1 / (2 * np.pi * np.sqrt(l_mode * c_mode)), rel=1e-3)
        assert result["g_s"] == pytest.approx(conductance, rel=1e-6)


def test_mode_conductance_without_a_resonance_takes_the_least_conductance():
    freq = 5e9 + 20e9 * np.linspace(0.0, 1.0, 401)
    w = 2 * np.pi * freq
    for low in (2e-3, -2e-3):
        # conductance dipping to its least at 15 GHz, susceptance capacitive throughout
        g = low + 1e-3 * ((freq - 15e9) / 10e9) ** 2
        result = nm.mode_conductance(freq, g + 1j * w * 1e-12)
        assert result["f_hz"] is None
        assert result["g_s"] == pytest.approx(low, rel=1e-6)
        assert result["g_min_s"] == pytest.approx(low, rel=1e-6)


def test_mode_conductance_refuses_a_garbled_sweep():
    freq = 5e9 + 20e9 * np.linspace(0.0, 1.0, 401)
    y = 1e-3 + 1j * 2 * np.pi * freq * 1e-12
    y[7] = np.nan
    with pytest.raises(MeasurementError):
        nm.mode_conductance(freq, y)
