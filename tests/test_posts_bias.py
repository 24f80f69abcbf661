"""Tests of the bias, startup and top post scripts on ngspice-style files with known answers."""

import math

import numpy as np
import pytest

from test_posts import differential, run_post, time_grid, write

# bias

CPW = 2.25e-12


def write_bias(folder, well=0.4e-6, vbs=(0.27, 0.29), drift=0.5e6, shift=-0.04, overshoot=0.2):
    t = time_grid(12e-9, seed=15)
    outp, outn = differential(t, 3.0e9, 1.0)
    w = 2 * np.pi * 3.0e9
    # each source swings with its side of the tank; PW drifts and carries ripple at 2f
    pw = 1.05 + drift * (t - 6e-9) + 2e-3 * np.sin(2 * w * t)
    sp = pw - vbs[0] + 0.2 * np.sin(w * t)
    sn = pw - vbs[1] - 0.2 * np.sin(w * t)
    strap = well + CPW * (drift + 2e-3 * 2 * w * np.cos(2 * w * t))
    write(folder / "bias_well.dat", ["time", "v(xdut.outp)", "v(xdut.outn)", "v(xdut.pw)", "v(xdut.sp)",
                                     "v(xdut.sn)", "strap", "cpw"],
          [t, outp, outn, pw, sp, sn, strap, np.full_like(t, CPW)])

    # second-order load step of `shift` volts whose first peak overshoots by the given share
    t = np.linspace(0.0, 50e-9, 5001)
    after = np.clip(t - 10e-9, 0.0, None)
    zeta = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    wn = 2 * np.pi / 4e-9
    wd = wn * math.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * wn * after) * (np.cos(wd * after) + zeta * wn / wd * np.sin(wd * after))
    write(folder / "bias_load.dat", ["time", "v(xdut.pw)"], [t, 1.05 + shift * response])

    # supply step: 19 mV with a first-order rise, no overshoot
    t = np.linspace(0.0, 60e-9, 6001)
    write(folder / "bias_step.dat", ["time", "v(xdut.pw)"],
          [t, 1.05 + 0.019 * (1 - np.exp(-np.clip(t - 10e-9, 0.0, None) / 2e-9))])


def test_bias_figures(tmp_path):
    write_bias(tmp_path)
    code, figures, error = run_post("post_bias.py", tmp_path)
    assert code == 0, error
    assert figures["vbs_min_v"] == pytest.approx(0.27, abs=2e-3)
    assert figures["vbs_max_v"] == pytest.approx(0.29, abs=2e-3)
    # the drift charges 2.25 pF with 1.1 uA, which the strap reading must not count
    assert figures["well_current_ua"] == pytest.approx(0.4, rel=0.02)
    assert figures["well_current_signed_na"] == pytest.approx(400, rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(20.0, abs=0.5)
    assert figures["load_shift_mv"] == pytest.approx(-40.0, abs=0.5)
    assert figures["supply_overshoot_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("vbs", [(0.2, 0.45), (0.45, 0.2)])
def test_bias_takes_both_sources(tmp_path, vbs):
    write_bias(tmp_path, vbs=vbs)
    code, figures, _ = run_post("post_bias.py", tmp_path)
    assert code == 0
    assert figures["vbs_min_v"] == pytest.approx(0.2, abs=2e-3)
    assert figures["vbs_max_v"] == pytest.approx(0.45, abs=2e-3)


def test_bias_reverse_leakage_is_held_by_its_magnitude(tmp_path):
    write_bias(tmp_path, well=-3e-9, drift=0.0)
    code, figures, _ = run_post("post_bias.py", tmp_path)
    assert code == 0
    # the 170 uA of ripple current leaves about a nanoampere of integration error
    assert figures["well_current_ua"] == pytest.approx(3e-3, abs=1e-3)
    assert figures["well_current_signed_na"] == pytest.approx(-3.0, abs=1.0)


def test_bias_fails_on_a_garbled_well_file(tmp_path):
    write_bias(tmp_path)
    path = tmp_path / "bias_well.dat"
    path.write_text(path.read_text().replace("e-", "x-", 5))
    code, figures, _ = run_post("post_bias.py", tmp_path)
    assert code != 0 and "well_current_ua" not in figures


# startup

def kicked_start(t, t90, kick=63e-9, seed=0.0, enable=61e-9):
    # envelope from the kick, a first-order step to 1 V that reaches 90% t90 after enable,
    # plus whatever the tank already held at enable
    tau = (t90 - (kick - enable)) / math.log(10.0)
    envelope = np.where(t > kick, 1.0 - np.exp(-(t - kick) / tau), 0.0)
    envelope = envelope + np.where(t > enable, seed * np.exp((t - enable) / 0.6e-9), 0.0)
    half = 0.5 * np.minimum(envelope, 1.0) * np.sin(2 * np.pi * 3.0e9 * t)
    return 1.8 + half, 1.8 - half


def write_startup(folder, t90=(7.0e-9, 7.2e-9), seed=0.0, pw_at_kick=1.30):
    t = time_grid(87e-9, seed=5)
    outp, outn = kicked_start(t, t90[0], seed=seed)
    pw = np.where(t < 63e-9, pw_at_kick, 1.31)
    tail = np.where(t < 63.5e-9, 4.0e-3, 4.2e-3)
    write(folder / "startup_pos.dat", ["time", "v(xdut.outp)", "v(xdut.outn)", "v(xdut.vg)", "v(xdut.vgx)",
                                       "v(xdut.pw)", "tail"],
          [t, outp, outn, np.full_like(t, 1.72), np.full_like(t, 1.35), pw, tail])
    outp, outn = kicked_start(t, t90[1], seed=seed)
    write(folder / "startup_neg.dat", ["time", "v(xdut.outp)", "v(xdut.outn)"], [t, outp, outn])
    write(folder / "startup_settled.dat", ["v(xdut.vg)", "v(xdut.vgx)", "v(xdut.pw)", "tail"],
          [np.array([1.72]), np.array([1.35]), np.array([1.31]), np.array([4.2e-3])])


@pytest.mark.parametrize("t90", [(7.0e-9, 7.3e-9), (7.3e-9, 7.0e-9)])
def test_startup_takes_the_worse_polarity(tmp_path, t90):
    write_startup(tmp_path, t90=t90)
    code, figures, error = run_post("post_startup.py", tmp_path)
    assert code == 0, error
    assert figures["t90_ns"] == pytest.approx(7.3, abs=0.2)
    assert figures["t90_pos_ns"] == pytest.approx(1e9 * t90[0], abs=0.2)
    assert figures["t90_neg_ns"] == pytest.approx(1e9 * t90[1], abs=0.2)
    assert figures["pw_error_pct"] == pytest.approx(100 * (1.30 - 1.31) / 1.31, abs=0.01)
    assert figures["tail_error_pct"] == pytest.approx(100 * (4.0 - 4.2) / 4.2, abs=0.05)
    assert figures["pw_en_low"] == pytest.approx(1.30, abs=1e-6)


def test_startup_voids_a_start_seeded_before_the_kick(tmp_path):
    write_startup(tmp_path, seed=2e-6)
    code, figures, error = run_post("post_startup.py", tmp_path)
    assert code != 0 and "seeded start" in error
    assert "t90_ns" not in figures
    assert figures["before_kick_pos_uv"] > 10


def test_startup_voids_when_the_polarities_disagree(tmp_path):
    write_startup(tmp_path, t90=(7.0e-9, 8.0e-9))
    code, figures, error = run_post("post_startup.py", tmp_path)
    assert code != 0 and "disagree" in error
    assert "t90_ns" not in figures


@pytest.mark.parametrize("write, post, missing, figure", [
    (lambda folder: write_bias(folder), "post_bias.py", "bias_load.dat", "overshoot_pct"),
    (lambda folder: write_startup(folder), "post_startup.py", "startup_neg.dat", "t90_ns"),
    (lambda folder: write_startup(folder), "post_startup.py", "startup_settled.dat", "t90_ns"),
])
def test_post_fails_without_one_of_its_files(tmp_path, write, post, missing, figure):
    write(tmp_path)
    (tmp_path / missing).unlink()
    code, figures, _ = run_post(post, tmp_path)
    assert code != 0 and figure not in figures


# top

def write_top(folder, f_divided):
    t = time_grid(12e-9)
    outp, outn = differential(t, 3.2e9, 1.0)
    ckp, ckn = differential(t, 3.2e9, 0.6, 1.5)
    qp, qn = differential(t, f_divided, 0.4, 1.4)
    write(folder / "top.dat", ["time", "v(xdut.outp)", "v(xdut.outn)", "v(ckp)", "v(ckn)", "v(qp)", "v(qn)"],
          [t, outp, outn, ckp, ckn, qp, qn])


def test_top_locked_divider_keeps_its_phase(tmp_path):
    write_top(tmp_path, 1.6e9)
    code, figures, _ = run_post("post_top.py", tmp_path)
    assert code == 0
    assert figures["divided_drift_deg"] == pytest.approx(0.0, abs=0.5)


@pytest.mark.parametrize("f_divided", [1.615e9, 1.585e9])
def test_top_catches_a_free_running_divider(tmp_path, f_divided):
    # 0.9% off half the tank frequency still gives a division ratio inside 1.98 to 2.02
    write_top(tmp_path, f_divided)
    code, figures, _ = run_post("post_top.py", tmp_path)
    assert code == 0
    assert 1.98 < figures["div_ratio"] < 2.02
    assert figures["divided_drift_deg"] > 40
