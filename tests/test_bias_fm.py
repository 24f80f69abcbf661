"""Tests for the tank-bias FM figures of scripts/nesvo_measure.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import nesvo_measure as nm  # noqa: E402
from nesvo_measure import MeasurementError  # noqa: E402


def test_sensitivity_sign_and_size():
    # 3.2030 against 3.1970 GHz for 10 mV each way: -300 MHz/V, the sign of a varactor gate
    assert nm.sensitivity(3.1970e9, 3.2030e9, 0.095, 0.075) == pytest.approx(-300e6, rel=1e-9)
    # the runs in the other order give the same slope
    assert nm.sensitivity(3.2030e9, 3.1970e9, 0.075, 0.095) == pytest.approx(-300e6, rel=1e-9)


@pytest.mark.parametrize("args", [
    (3.2e9, 3.1e9, 0.080, 0.0805),        # the node hardly moved
    (float("nan"), 3.1e9, 0.09, 0.08),
    (3.2e9, 3.1e9, None, 0.08),
])
def test_sensitivity_bad_input(args):
    with pytest.raises((MeasurementError, TypeError)):
        nm.sensitivity(*args)


def test_fm_hand_value():
    # 266 MHz/V and 5 nV/rtHz give 1.33 Hz/rtHz of deviation; at 1 MHz
    # L = 10 log10(1.33^2 / (2 * 1e12)) = 10 log10(8.8445e-13) = -120.53 dBc/Hz
    assert nm.fm_dbc([266e6], [5e-9], 1e6) == pytest.approx(-120.53, abs=0.01)


def test_fm_scaling_and_sum():
    one = nm.fm_dbc([266e6], [5e-9], 1e6)
    # twice the density or twice the gain is 6.02 dB more, twice the offset 6.02 dB less
    assert nm.fm_dbc([266e6], [10e-9], 1e6) - one == pytest.approx(6.02, abs=0.01)
    assert nm.fm_dbc([532e6], [5e-9], 1e6) - one == pytest.approx(6.02, abs=0.01)
    assert nm.fm_dbc([266e6], [5e-9], 2e6) - one == pytest.approx(-6.02, abs=0.01)
    # two equal sources add as amplitudes, 6.02 dB, whatever the sign of their gains
    assert nm.fm_dbc([266e6, -266e6], [5e-9, 5e-9], 1e6) - one == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("gains, densities, offset", [
    ([266e6], [5e-9, 6e-9], 1e6),
    ([], [], 1e6),
    ([266e6], [0.0], 1e6),
    ([266e6], [5e-9], 0.0),
])
def test_fm_bad_input(gains, densities, offset):
    with pytest.raises(MeasurementError):
        nm.fm_dbc(gains, densities, offset)


def test_power_sum():
    assert nm.power_sum_dbc(-120.0, -120.0) == pytest.approx(-116.99, abs=0.01)
    assert nm.power_sum_dbc(-119.27, -116.84) == pytest.approx(nm.power_sum_dbc(-116.84, -119.27))
    assert nm.power_sum_dbc(-110.0, -140.0) == pytest.approx(-110.0, abs=0.01)
    with pytest.raises(MeasurementError):
        nm.power_sum_dbc()
    with pytest.raises(MeasurementError):
        nm.power_sum_dbc(float("nan"))
