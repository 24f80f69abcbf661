"""Tests for the running-average, kicked-start and divided-clock measurements in scripts/nesvo_measure.py."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import nesvo_measure as nm  # noqa: E402
from nesvo_measure import MeasurementError, MeasurementVoid  # noqa: E402

F_TANK = 3.0e9


def grid(t_end, mean_step=2e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.5, 1.5, int(1.2 * t_end / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


# cycle_means and whole_cycles

def test_cycle_means_of_an_offset_with_ripple():
    t = grid(6e-9)
    vdiff = 0.8 * np.sin(2 * np.pi * F_TANK * t)
    # body bias: 0.3 V with ripple at twice the tank frequency, which a cycle mean removes
    vbs = 0.3 + 0.05 * np.sin(4 * np.pi * F_TANK * t + 0.4)
    means = nm.cycle_means(t, vdiff, vbs, 3e-9)
    assert means.size >= 7
    assert means == pytest.approx(0.3, abs=2e-4)


def test_cycle_means_follow_a_drift():
    t = grid(6e-9)
    vdiff = np.sin(2 * np.pi * F_TANK * t)
    vbs = 0.2 + 10e6 * t
    means = nm.cycle_means(t, vdiff, vbs, 3e-9)
    # 10 mV/ns over 3 ns: the first and last cycle means differ by about 27 mV
    assert means[-1] - means[0] == pytest.approx(10e6 * (means.size - 1) / F_TANK, rel=0.02)
    assert np.all(np.diff(means) > 0)


def test_whole_cycles_lands_on_rising_edges():
    t = grid(6e-9)
    vdiff = np.sin(2 * np.pi * F_TANK * t)
    start, stop = nm.whole_cycles(t, vdiff, 3e-9)
    assert (start * F_TANK) % 1.0 == pytest.approx(0.0, abs=1e-3)
    assert ((stop - start) * F_TANK) == pytest.approx(round((stop - start) * F_TANK), abs=1e-3)
    assert stop - start > 3e-9 - 2 / F_TANK


def test_cycle_means_void_without_oscillation():
    t = grid(6e-9)
    with pytest.raises(MeasurementVoid):
        nm.cycle_means(t, 1e-3 * np.ones_like(t), np.ones_like(t), 3e-9)
    with pytest.raises(MeasurementVoid):
        nm.whole_cycles(t, np.sin(2 * np.pi * 0.5e9 * t), 3e-9)


def test_cycle_means_bad_input():
    t = grid(6e-9)
    vdiff = np.sin(2 * np.pi * F_TANK * t)
    with pytest.raises(MeasurementError):
        nm.cycle_means(t, vdiff, np.ones(t.size - 1), 3e-9)
    with pytest.raises(MeasurementError):
        nm.cycle_means(t, vdiff, np.where(t > 5e-9, np.nan, 0.3), 3e-9)
    with pytest.raises(MeasurementError):
        nm.whole_cycles(t, vdiff, 10e-9)


# net_current

def charging_node(direct, capacitance, slope):
    # the current into a node is its DC load plus what its capacitance takes from a drifting,
    # rippling voltage
    t = grid(6.2e-9, seed=5)
    w = 4 * np.pi * F_TANK
    voltage = 1.05 + slope * t + 2e-3 * np.sin(w * t)
    current = direct + capacitance * (slope + 2e-3 * w * np.cos(w * t))
    return t, current, voltage


@pytest.mark.parametrize("slope", [0.5e6, -0.5e6, 0.0])
def test_net_current_takes_out_the_charge(slope):
    t, current, voltage = charging_node(0.4e-6, 2.25e-12, slope)
    start, stop = 3e-9 + 0.1e-9, 6e-9 - 0.07e-9
    assert nm.net_current(t, current, voltage, 2.25e-12, start, stop) == pytest.approx(0.4e-6, rel=0.01)
    # the plain mean carries the drift's charging current, about 1.1 uA, and some ripple
    if slope:
        assert abs(nm.mean_over(t, current, start, stop) - 0.4e-6) > 0.8e-6


def test_net_current_with_the_wrong_capacitance_is_off():
    t, current, voltage = charging_node(0.4e-6, 2.25e-12, 0.5e6)
    wrong = nm.net_current(t, current, voltage, 2 * 2.25e-12, 3e-9, 6e-9)
    assert wrong == pytest.approx(0.4e-6 - 2.25e-12 * 0.5e6, rel=0.02)


def test_net_current_bad_input():
    t, current, voltage = charging_node(0.4e-6, 2.25e-12, 0.5e6)
    with pytest.raises(MeasurementError):
        nm.net_current(t, current, voltage, -1e-12, 3e-9, 6e-9)
    with pytest.raises(MeasurementError):
        nm.net_current(t, current, voltage[:-1], 1e-12, 3e-9, 6e-9)
    with pytest.raises(MeasurementError):
        nm.net_current(t, current, voltage, 1e-12, 6e-9, 3e-9)
    with pytest.raises(MeasurementError):
        nm.net_current(t, current, voltage, "garbled", 3e-9, 6e-9)


# quiet_before and worse_start

def kicked(seed_volts, kick=16e-9, enable=14e-9):
    # growth from the kick, and a seed that was already in the tank at enable
    t = grid(24e-9, seed=7)
    envelope = np.where(t > kick, 1e-3 * np.exp((t - kick) / 0.6e-9), 0.0)
    envelope = np.minimum(envelope + np.where(t > enable, seed_volts * np.exp((t - enable) / 0.6e-9), 0.0), 1.0)
    return t, envelope * np.sin(2 * np.pi * F_TANK * t)


def test_quiet_before_a_clean_kick():
    t, vdiff = kicked(0.0)
    assert nm.quiet_before(t, vdiff, 14e-9, 16e-9) == pytest.approx(0.0, abs=1e-12)


def test_a_start_seeded_before_the_kick_voids():
    # 1 uV at enable grows about 28 times by the kick, well past 10 uV
    t, vdiff = kicked(1e-6)
    with pytest.raises(MeasurementVoid, match="seeded start"):
        nm.quiet_before(t, vdiff, 14e-9, 16e-9)
    # the same seed passes a limit above what it grew to, read near the envelope's top
    grown = nm.quiet_before(t, vdiff, 14e-9, 16e-9, limit=40e-6)
    assert 0.8 * 1e-6 * math.exp(2 / 0.6) < grown <= 1e-6 * math.exp(2 / 0.6)


def test_quiet_before_bad_window():
    t, vdiff = kicked(0.0)
    with pytest.raises(MeasurementError):
        nm.quiet_before(t, vdiff, 16e-9, 14e-9)
    with pytest.raises(MeasurementError):
        nm.quiet_before(t, vdiff, 14e-9, 30e-9)
    with pytest.raises(MeasurementError):
        nm.quiet_before(t, vdiff, 14e-9, 16e-9, limit=0.0)


@pytest.mark.parametrize("times", [[("pos", 7.4e-9), ("neg", 7.1e-9)], [("pos", 7.1e-9), ("neg", 7.4e-9)]])
def test_worse_start_takes_the_later_polarity(times):
    label, later = nm.worse_start(times)
    assert later == pytest.approx(7.4e-9)
    assert label == max(times, key=lambda pair: pair[1])[0]


@pytest.mark.parametrize("times", [[("pos", 8.0e-9), ("neg", 7.4e-9)], [("pos", 7.4e-9), ("neg", 8.0e-9)]])
def test_worse_start_voids_when_polarities_disagree(times):
    with pytest.raises(MeasurementVoid, match="disagree"):
        nm.worse_start(times)


def test_worse_start_bad_input():
    with pytest.raises(MeasurementError):
        nm.worse_start([("pos", 7e-9)])
    with pytest.raises(MeasurementError):
        nm.worse_start([("pos", 7e-9), ("neg", float("nan"))])


# phase_drift_deg

def clocks(ratio_error=0.0, division=2, phase=0.7):
    t = grid(12e-9, mean_step=1e-12, seed=9)
    fast = 0.9 * np.sin(2 * np.pi * 3.2e9 * t)
    slow = 0.3 * np.sin(2 * np.pi * 3.2e9 / division * (1 + ratio_error) * t + phase)
    return t, fast, slow


def test_locked_divider_holds_its_phase():
    t, fast, slow = clocks()
    assert nm.phase_drift_deg(t, fast, slow) == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("ratio_error", [0.01, -0.01])
def test_free_running_divider_drifts(ratio_error):
    t, fast, slow = clocks(ratio_error)
    # about 16 divided cycles in 10 ns, each 1% of 360 degrees off
    drift = nm.phase_drift_deg(t, fast, slow)
    assert drift == pytest.approx(0.01 * 360 * 15, rel=0.12)
    assert drift > 10


def test_divide_by_four_is_not_a_divide_by_two():
    t, fast, slow = clocks(division=4)
    with pytest.raises(MeasurementVoid, match="not the fast one divided"):
        nm.phase_drift_deg(t, fast, slow)


def test_phase_drift_bad_input():
    t, fast, slow = clocks()
    with pytest.raises(MeasurementError):
        nm.phase_drift_deg(t, fast, slow, ratio=0)
    with pytest.raises(MeasurementError):
        nm.phase_drift_deg(t, fast, slow[:-1])
    with pytest.raises(MeasurementVoid):
        nm.phase_drift_deg(t, fast, np.zeros_like(slow))
