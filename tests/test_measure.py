"""Tests for scripts/nesvo_measure.py."""

import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import nesvo_measure as nm  # noqa: E402
from nesvo_measure import MeasurementError, MeasurementVoid  # noqa: E402

# The .dat files in cases/ were written by ngspice 45 with wr_singlescale and
# wr_vecnames set, from two parallel RLC tanks (1 nH, 2.4737 pF, 5 kOhm for the
# ring and 500 Ohm for the AC sweep, both near 3.2 GHz).
CASES = HERE / "cases"


def jittered_grid(t_end, mean_step, seed):
    # uneven steps, the way ngspice places its time points
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.3, 1.7, int(2 * t_end / mean_step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


# read_wrdata

def test_read_transient_case():
    data = nm.read_wrdata(CASES / "tran_ring.dat", ["time", "V(TANK)", "i(l1)"])
    assert set(data) == {"time", "V(TANK)", "i(l1)"}
    assert data["time"].size == 265
    assert data["time"][0] == pytest.approx(2e-14)
    assert data["V(TANK)"][0] == pytest.approx(0.999998221)
    assert data["i(l1)"][1] == pytest.approx(3.999989e-5)
    assert not np.iscomplexobj(data["V(TANK)"])


def test_read_complex_ac_case():
    data = nm.read_wrdata(CASES / "ac_tank.dat", ["frequency", "v(wide)"])
    assert not np.iscomplexobj(data["frequency"])
    assert data["frequency"][0] == pytest.approx(2e9)
    assert data["v(wide)"][0] == pytest.approx(0.849084560 + 20.5869215j)


def test_read_scale_listed_again():
    data = nm.read_wrdata(CASES / "ac_freq.dat", ["frequency", "v(wide)", "mag(v(wide))"])
    assert not np.iscomplexobj(data["frequency"])
    same = nm.read_wrdata(CASES / "ac_tank.dat", ["frequency"])["frequency"]
    assert np.array_equal(data["frequency"], same)
    assert np.allclose(data["mag(v(wide))"], np.abs(data["v(wide)"]), rtol=1e-7)


def test_read_noise_with_plot_prefix():
    data = nm.read_wrdata(CASES / "noise_spectrum.dat", ["frequency", "onoise_spectrum"])
    assert data["onoise_spectrum"][1] == pytest.approx(1.52279808e-09)
    total = nm.read_wrdata(CASES / "noise_total.dat", "noise2.onoise_total")
    assert total["noise2.onoise_total"].tolist() == [pytest.approx(4.23751136e-05)]


def test_read_single_column_by_name(tmp_path):
    path = write(tmp_path, " time v(a)\n 0 1\n 1e-9 2\n")
    assert nm.read_wrdata(path, "v(a)")["v(a)"].tolist() == [1.0, 2.0]


GOOD_HEADER = " time            v(outp)         v(outn)\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (GOOD_HEADER, "no data"),
    (" 0.0 1.0 2.0\n 1e-12 1.0 2.0\n", "no header"),
    (GOOD_HEADER + " 0 1 2\n 1e-12 1\n", "fields"),
    (GOOD_HEADER + " 0 1 2\n 1e-12 1 2 3\n", "fields"),
    (GOOD_HEADER + " 0 1 2\n 1e-12 1 volt\n", "not a number"),
    (GOOD_HEADER + " 0 1 2\n 1e-12 nan 2\n", "nan"),
    (GOOD_HEADER + " 0 1 2\n 1e-12 1 -inf\n", "inf"),
    (GOOD_HEADER + " 0 1 2\n 2e-12 1 2\n 1e-12 1 2\n", "not increasing"),
    (GOOD_HEADER + " 0 1 2\n 1e-12 1 2\n 1e-12 1 2\n", "not increasing"),
])
def test_read_garbled(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        nm.read_wrdata(write(tmp_path, text), ["time", "v(outp)"])


def test_read_missing_column(tmp_path):
    path = write(tmp_path, GOOD_HEADER + " 0 1 2\n 1e-12 1 2\n")
    with pytest.raises(MeasurementError, match="no column 'v\\(outq\\)'"):
        nm.read_wrdata(path, ["time", "v(outq)"])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        nm.read_wrdata(tmp_path / "absent.dat", ["time"])


def test_read_ambiguous_column(tmp_path):
    path = write(tmp_path, " time v(a) v(b) v(a)\n 0 1 2 3\n 1e-12 1 2 4\n")
    with pytest.raises(MeasurementError, match="more than once"):
        nm.read_wrdata(path, ["v(a)"])


# oscillation

@pytest.mark.parametrize("freq, amplitude", [(3.2e9, 0.5), (3.0e9, 0.3), (3.4e9, 0.8)])
def test_oscillation_steady_sine(freq, amplitude):
    t = jittered_grid(10e-9, 4e-12, seed=1)
    v = 0.05 + amplitude * np.sin(2 * np.pi * freq * t + 0.3)
    result = nm.oscillation(t, v)
    assert result["freq_hz"] == pytest.approx(freq, rel=1e-3)
    assert result["amplitude"] == pytest.approx(amplitude, rel=0.01)
    assert result["cycles"] in (math.floor(2.5e-9 * freq) - 1, math.floor(2.5e-9 * freq))


def test_oscillation_coarse_grid_and_harmonics():
    # 20 ps steps are six degrees of phase per step at 3.2 GHz
    t = jittered_grid(10e-9, 20e-12, seed=2)
    phase = 2 * np.pi * 3.2e9 * t
    v = 0.5 * np.sin(phase) + 0.04 * np.sin(3 * phase + 1.0)
    result = nm.oscillation(t, v)
    assert result["freq_hz"] == pytest.approx(3.2e9, rel=1e-3)
    expected = 0.5 * (v.max() - v.min())
    assert result["amplitude"] == pytest.approx(expected, rel=0.01)


def test_oscillation_chatter_near_zero():
    # Fine steps and 5 mV of noise add extra zero crossings on some edges.
    # The noise also lifts the peaks, hence the looser amplitude check.
    t = jittered_grid(10e-9, 0.5e-12, seed=17)
    noise = np.random.default_rng(17).normal(0.0, 0.005, t.size)
    result = nm.oscillation(t, 0.5 * np.sin(2 * np.pi * 3.2e9 * t) + noise)
    assert result["freq_hz"] == pytest.approx(3.2e9, rel=1e-3)
    assert result["amplitude"] == pytest.approx(0.5, rel=0.03)


def test_oscillation_uses_last_window_only():
    t = jittered_grid(10e-9, 4e-12, seed=3)
    freq = np.where(t < 6e-9, 2.8e9, 3.2e9)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(freq[:-1] * np.diff(t))))
    amplitude = np.where(t < 6e-9, 0.9, 0.4)
    result = nm.oscillation(t, amplitude * np.sin(phase))
    assert result["freq_hz"] == pytest.approx(3.2e9, rel=1e-3)
    assert result["amplitude"] == pytest.approx(0.4, rel=0.01)


def test_oscillation_small_drift_passes():
    t = jittered_grid(10e-9, 4e-12, seed=4)
    envelope = 0.5 * (1 + 0.004 * (t / 1e-9))
    result = nm.oscillation(t, envelope * np.sin(2 * np.pi * 3.2e9 * t))
    assert result["freq_hz"] == pytest.approx(3.2e9, rel=1e-3)


def test_oscillation_damped_ring_voids():
    # still far above min_amplitude, but 12 % down across the window
    t = jittered_grid(10e-9, 4e-12, seed=5)
    v = 1.5 * np.exp(-t / 20e-9) * np.sin(2 * np.pi * 3.2e9 * t)
    with pytest.raises(MeasurementVoid, match="decaying"):
        nm.oscillation(t, v)


def test_oscillation_slow_decay_voids():
    # 3 % down over the 2.5 ns window, just past the 2 % limit
    t = jittered_grid(10e-9, 4e-12, seed=16)
    v = 0.5 * np.exp(-t / 82e-9) * np.sin(2 * np.pi * 3.2e9 * t)
    with pytest.raises(MeasurementVoid, match="decaying"):
        nm.oscillation(t, v)
    assert nm.oscillation(t, v, max_drift=0.04)["freq_hz"] == pytest.approx(3.2e9, rel=1e-3)


def test_oscillation_dead_ring_voids():
    t = jittered_grid(10e-9, 4e-12, seed=6)
    v = 1.0 * np.exp(-t / 1e-9) * np.sin(2 * np.pi * 3.2e9 * t)
    with pytest.raises(MeasurementVoid, match="amplitude"):
        nm.oscillation(t, v)


def test_oscillation_growing_voids():
    t = jittered_grid(10e-9, 4e-12, seed=7)
    v = 0.05 * np.exp(t / 3e-9) * np.sin(2 * np.pi * 3.2e9 * t)
    with pytest.raises(MeasurementVoid, match="growing"):
        nm.oscillation(t, v)


def test_oscillation_ngspice_ring_voids():
    data = nm.read_wrdata(CASES / "tran_ring.dat", ["time", "v(tank)"])
    with pytest.raises(MeasurementVoid, match="decaying"):
        nm.oscillation(data["time"], data["v(tank)"])


def test_oscillation_flat_and_slow_void():
    t = jittered_grid(10e-9, 4e-12, seed=8)
    with pytest.raises(MeasurementVoid):
        nm.oscillation(t, np.full(t.size, 0.9))
    with pytest.raises(MeasurementVoid, match="cycles"):
        nm.oscillation(t, 0.5 * np.sin(2 * np.pi * 1.0e9 * t))


def test_oscillation_bad_input():
    t = jittered_grid(10e-9, 4e-12, seed=9)
    v = 0.5 * np.sin(2 * np.pi * 3.2e9 * t)
    with pytest.raises(MeasurementError, match="shorter"):
        nm.oscillation(t[t < 2e-9], v[t < 2e-9])
    with pytest.raises(MeasurementError, match="points"):
        nm.oscillation(t, v[:-1])
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        nm.oscillation(t, broken)
    with pytest.raises(MeasurementError, match="increasing"):
        nm.oscillation(t[::-1], v)


# t90

def startup(t, t_begin=1e-9, tau=1e-9, amplitude=0.6, offset=0.0):
    envelope = amplitude * np.clip(1 - np.exp(-(t - t_begin) / tau), 0.0, None)
    return offset + envelope * np.sin(2 * np.pi * 3.2e9 * t)


def test_t90_exponential_startup():
    # 90 % is reached at t_begin + tau * ln(10) = 3.3026 ns
    t = jittered_grid(15e-9, 4e-12, seed=10)
    assert nm.t90(t, startup(t)) == pytest.approx(3.3026e-9, abs=30e-12)


def test_t90_start_offset_and_fraction():
    t = jittered_grid(15e-9, 4e-12, seed=11)
    v = startup(t, offset=0.1)
    assert nm.t90(t, v, t_start=0.5e-9) == pytest.approx(2.8026e-9, abs=30e-12)
    assert nm.t90(t, v, fraction=0.5) == pytest.approx(1.6931e-9, abs=30e-12)


def test_t90_chatter_near_zero_is_ignored():
    # fine steps and 2 mV of noise cross zero about ten times per edge
    t = jittered_grid(15e-9, 0.5e-12, seed=12)
    noise = np.random.default_rng(12).normal(0.0, 0.002, t.size)
    assert nm.t90(t, startup(t) + noise) == pytest.approx(3.3026e-9, abs=30e-12)


def test_t90_void_when_level_not_held():
    t = jittered_grid(15e-9, 4e-12, seed=13)
    v = startup(t) * np.where(t > 14.7e-9, 0.5, 1.0)
    with pytest.raises(MeasurementVoid, match="stay"):
        nm.t90(t, v)


def test_t90_void_on_weak_oscillation():
    t = jittered_grid(15e-9, 4e-12, seed=14)
    with pytest.raises(MeasurementVoid, match="0.2 V"):
        nm.t90(t, startup(t, amplitude=0.1))


def test_t90_bad_input():
    t = jittered_grid(15e-9, 4e-12, seed=15)
    with pytest.raises(MeasurementError, match="outside"):
        nm.t90(t, startup(t), t_start=20e-9)
    with pytest.raises(MeasurementError, match="fraction"):
        nm.t90(t, startup(t), fraction=1.2)


# band_coverage

def orderings(bands):
    # every band order, with the two ends of each band either way round
    for order in itertools.permutations(bands):
        for flips in itertools.product((False, True), repeat=len(bands)):
            yield [band[::-1] if flip else band for band, flip in zip(order, flips)]


@pytest.mark.parametrize("bands, f_min, f_max, gap", [
    ([(2.9e9, 3.25e9), (3.2e9, 3.5e9)], 2.9e9, 3.5e9, 0.0),
    ([(3.0e9, 3.2e9), (3.2e9, 3.4e9)], 3.0e9, 3.4e9, 0.0),
    ([(2.9e9, 3.15e9), (3.2e9, 3.5e9)], 2.9e9, 3.5e9, 0.05e9),
    ([(3.0e9, 3.1e9), (3.12e9, 3.2e9), (3.3e9, 3.4e9)], 3.0e9, 3.4e9, 0.1e9),
    ([(3.05e9, 3.5e9), (3.1e9, 3.3e9)], 3.05e9, 3.5e9, 0.05e9),
    ([(2.9e9, 3.38e9), (3.0e9, 3.3e9)], 2.9e9, 3.38e9, 0.02e9),
    ([(2.0e9, 2.5e9)], 2.0e9, 2.5e9, 0.4e9),
])
def test_band_coverage(bands, f_min, f_max, gap):
    for arranged in orderings(bands):
        result = nm.band_coverage(arranged)
        assert result["f_min_hz"] == pytest.approx(f_min)
        assert result["f_max_hz"] == pytest.approx(f_max)
        assert result["gap_hz"] == pytest.approx(gap, abs=1.0)


def test_band_coverage_own_limits():
    result = nm.band_coverage([(3.0e9, 3.3e9)], low=3.1e9, high=3.2e9)
    assert result["gap_hz"] == 0.0


@pytest.mark.parametrize("bands", [
    [],
    [(3.0e9, float("nan"))],
    [(3.0e9, 0.0)],
    [(-3.0e9, 3.2e9)],
    [(3.0e9, 3.2e9, 3.4e9)],
    [3.0e9],
])
def test_band_coverage_bad_input(bands):
    with pytest.raises(MeasurementError):
        nm.band_coverage(bands)


# leeson_dbc

def test_leeson_hand_value():
    # T = 300.15 K, kT = 4.1440e-21 J, P = 0.5^2 / (2 * 500) = 2.5e-4 W
    # 2FkT/P = 2 * 2 * 4.1440e-21 / 2.5e-4 = 6.6304e-17 /Hz
    # f0 / (2 Q offset) = 3.2e9 / 2e7 = 160, so the shaping is 1 + 160^2 = 25601
    # L = 10 log10(6.6304e-17 * 25601) = 10 log10(1.6975e-12) = -117.70 dBc/Hz
    value = nm.leeson_dbc(3.2e9, 1e6, 10, 2.0, 0.5, 500, 27)
    assert value == pytest.approx(-117.70, abs=0.01)


def test_leeson_scaling():
    base = dict(f0=3.2e9, offset=1e6, q_loaded=10, noise_factor=2.0,
                amplitude=0.5, r_parallel=500, temp_c=27)
    reference = nm.leeson_dbc(**base)
    expected = {
        "noise_factor": 3.01, "amplitude": -6.02, "r_parallel": 3.01,
        "q_loaded": -6.02, "offset": -6.02,
    }
    for name, change in expected.items():
        doubled = dict(base, **{name: 2 * base[name]})
        assert nm.leeson_dbc(**doubled) - reference == pytest.approx(change, abs=0.01)

    # far out the floor 2FkT/P is left, 10 log10(6.6304e-17) = -161.78 dBc/Hz
    assert nm.leeson_dbc(**dict(base, offset=1e12)) == pytest.approx(-161.78, abs=0.01)


def test_leeson_cold_corner_is_fine():
    assert nm.leeson_dbc(3.2e9, 1e6, 10, 2.0, 0.5, 500, 0.0) < nm.leeson_dbc(
        3.2e9, 1e6, 10, 2.0, 0.5, 500, 100.0)


@pytest.mark.parametrize("change", [
    {"f0": 0.0}, {"offset": -1e6}, {"q_loaded": 0.0}, {"noise_factor": 0.9},
    {"amplitude": 0.0}, {"r_parallel": -500}, {"temp_c": -300.0},
    {"amplitude": float("nan")},
])
def test_leeson_bad_input(change):
    base = dict(f0=3.2e9, offset=1e6, q_loaded=10, noise_factor=2.0,
                amplitude=0.5, r_parallel=500, temp_c=27)
    with pytest.raises(MeasurementError):
        nm.leeson_dbc(**dict(base, **change))


# noise_factor

def test_noise_factor_value():
    assert nm.noise_factor(3.0e-18, 1.5e-18) == pytest.approx(2.0)
    assert nm.noise_factor(1.5e-18, 1.5e-18) == 1.0


def test_noise_factor_ngspice_case():
    # the 5 kOhm resistor is the only noise source, so F is 1
    data = nm.read_wrdata(CASES / "noise_spectrum.dat", ["onoise_spectrum", "onoise_r1"])
    total, tank = data["onoise_spectrum"][1] ** 2, data["onoise_r1"][1] ** 2
    assert nm.noise_factor(total, tank) == pytest.approx(1.0)


@pytest.mark.parametrize("total, tank", [
    (1.5e-18, 3.0e-18), (1e-18, 0.0), (1e-18, -1e-18),
    (float("nan"), 1e-18), (1e-18, float("nan")), ("noise", 1e-18),
])
def test_noise_factor_bad_input(total, tank):
    with pytest.raises(MeasurementError):
        nm.noise_factor(total, tank)


# loaded_q

def parallel_tank(freq, q_value, f0=3.2e9, resistance=300.0):
    omega0 = 2 * np.pi * f0
    inductance = resistance / (q_value * omega0)
    capacitance = 1 / (omega0 ** 2 * inductance)
    omega = 2 * np.pi * freq
    return 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


@pytest.mark.parametrize("q_value", [5, 10, 25])
def test_loaded_q_parallel_tank(q_value):
    rng = np.random.default_rng(20 + q_value)
    freq = np.sort(10 ** rng.uniform(np.log10(2e9), np.log10(5e9), 300))
    impedance = parallel_tank(freq, q_value)
    assert nm.loaded_q(freq, np.abs(impedance)) == pytest.approx(q_value, rel=0.005)
    assert nm.loaded_q(freq, impedance) == pytest.approx(q_value, rel=0.005)


def test_loaded_q_ngspice_case():
    # Q = R * sqrt(C / L) = 500 * sqrt(2.4737e-12 / 1e-9) = 24.87
    data = nm.read_wrdata(CASES / "ac_tank.dat", ["frequency", "v(wide)"])
    assert nm.loaded_q(data["frequency"], data["v(wide)"]) == pytest.approx(24.87, rel=0.005)


def test_loaded_q_bad_sweep():
    freq = np.linspace(3.3e9, 4.0e9, 200)
    with pytest.raises(MeasurementError, match="edge"):
        nm.loaded_q(freq, np.abs(parallel_tank(freq, 10)))
    freq = np.linspace(3.1e9, 3.3e9, 200)
    with pytest.raises(MeasurementError, match="outside"):
        nm.loaded_q(freq, np.abs(parallel_tank(freq, 5)))
    with pytest.raises(MeasurementError, match="increasing"):
        nm.loaded_q(freq[::-1], np.abs(parallel_tank(freq, 5)))


# overshoot_pct

def second_order_step(t, t_step, initial, final, zeta, omega=2 * np.pi * 1e9):
    elapsed = np.clip(t - t_step, 0.0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * elapsed) * (
        np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * elapsed))
    return initial + (final - initial) * shape


@pytest.mark.parametrize("zeta, expected", [(0.5, 16.30), (0.3, 37.23)])
@pytest.mark.parametrize("initial, final", [(0.2, 1.0), (1.0, 0.2), (-0.4, -0.1)])
def test_overshoot_second_order(zeta, expected, initial, final):
    # exp(-pi zeta / sqrt(1 - zeta^2)) gives 16.30 % and 37.23 %
    t = jittered_grid(40e-9, 5e-12, seed=30)
    v = second_order_step(t, 2e-9, initial, final, zeta)
    assert nm.overshoot_pct(t, v, 2e-9) == pytest.approx(expected, abs=0.2)


def test_overshoot_none_and_wrong_way():
    t = jittered_grid(20e-9, 5e-12, seed=31)
    elapsed = np.clip(t - 2e-9, 0.0, None)
    first_order = 0.2 + 0.8 * (1 - np.exp(-elapsed / 1e-9))
    assert nm.overshoot_pct(t, first_order, 2e-9) == pytest.approx(0.0, abs=1e-3)

    # a dip against the step direction is not overshoot
    dip = first_order - 0.3 * elapsed / 1e-9 * np.exp(-elapsed / 0.3e-9)
    assert nm.overshoot_pct(t, dip, 2e-9) == pytest.approx(0.0, abs=1e-3)


def test_overshoot_initial_value_is_taken_at_the_step():
    # an earlier settling from 0 V to 0.2 V must not count as the start
    t = jittered_grid(40e-9, 5e-12, seed=34)
    early = 0.2 * (1 - np.exp(-t / 0.2e-9))
    v = early + second_order_step(t, 5e-9, 0.0, 0.8, 0.5)
    assert nm.overshoot_pct(t, v, 5e-9) == pytest.approx(16.30, abs=0.2)


def test_overshoot_settle_window():
    t = jittered_grid(40e-9, 5e-12, seed=32)
    v = second_order_step(t, 2e-9, 0.2, 1.0, 0.5)
    assert nm.overshoot_pct(t, v, 2e-9, settle_window=10e-9) == pytest.approx(16.30, abs=0.2)


def test_overshoot_bad_input():
    t = jittered_grid(20e-9, 5e-12, seed=33)
    v = second_order_step(t, 2e-9, 0.5, 0.5 + 1e-8, 0.5)
    with pytest.raises(MeasurementError, match="too small"):
        nm.overshoot_pct(t, v, 2e-9)
    v = second_order_step(t, 2e-9, 0.2, 1.0, 0.5)
    with pytest.raises(MeasurementError, match="outside"):
        nm.overshoot_pct(t, v, 25e-9)
    with pytest.raises(MeasurementError, match="outside"):
        nm.overshoot_pct(t, v, -1e-9)
    with pytest.raises(MeasurementError, match="settle"):
        nm.overshoot_pct(t, v, 2e-9, settle_window=19e-9)


# mean_over

def test_mean_over_ramp_and_sine():
    t = jittered_grid(10e-9, 7e-12, seed=40)
    assert nm.mean_over(t, t, 1.234e-9, 7.5e-9) == pytest.approx(0.5 * (1.234e-9 + 7.5e-9))
    v = 0.9 + 0.3 * np.sin(2 * np.pi * 1e9 * t)
    assert nm.mean_over(t, v, 2e-9, 8e-9) == pytest.approx(0.9, abs=1e-4)


def test_mean_over_unequal_halves():
    # weighted by time, not by sample count
    t = np.concatenate((np.linspace(0, 1e-9, 1001), np.linspace(1.1e-9, 2e-9, 10)))
    y = np.where(t < 1.05e-9, 1.0, 3.0)
    assert nm.mean_over(t, y, 0.0, 2e-9) == pytest.approx(2.0, rel=0.03)


def test_mean_over_whole_record_with_round_off():
    t = np.linspace(0.0, 20e-9, 201)
    assert nm.mean_over(t, np.ones_like(t), 0.0, 20e-9 * (1 + 1e-12)) == pytest.approx(1.0)


@pytest.mark.parametrize("t_from, t_to", [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9),
                                          (6e-9, 5e-9)])
def test_mean_over_bad_window(t_from, t_to):
    t = jittered_grid(10e-9, 7e-12, seed=41)
    with pytest.raises(MeasurementError):
        nm.mean_over(t, np.ones_like(t), t_from, t_to)


# worst

def test_worst_picks_either_end():
    corners = [("tt", 3.21e9), ("ss_cold", 3.05e9), ("ff_hot", 3.38e9)]
    for arranged in itertools.permutations(corners):
        assert nm.worst(arranged, "min") == ("ss_cold", 3.05e9)
        assert nm.worst(arranged, "max") == ("ff_hot", 3.38e9)


@pytest.mark.parametrize("values, kind", [
    ([], "min"),
    ([("tt", 1.0), ("ss_hot", float("nan"))], "max"),
    ([("tt", 1.0)], "mean"),
])
def test_worst_bad_input(values, kind):
    with pytest.raises(MeasurementError):
        nm.worst(values, kind)


def test_void_is_a_measurement_error():
    assert issubclass(MeasurementVoid, MeasurementError)


def test_printed_figures_reads_name_value_lines():
    text = "startup tt: before\nt90_ns = 7.088\npw_error_pct = -1.03\nnote: no figure here\n"
    assert nm.printed_figures(text) == {"t90_ns": 7.088, "pw_error_pct": -1.03}


def test_printed_figures_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        nm.printed_figures("t90_ns = seven\n")
