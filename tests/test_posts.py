"""Tests of the bench post scripts, run as signoff runs them, on ngspice-style files with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import nesvo_measure as measure  # noqa: E402
SCRIPTS = ROOT / "scripts"


def run_post(name, folder, temp_c=27.0):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(temp_c))
    result = subprocess.run([sys.executable, str(SCRIPTS / name)], capture_output=True,
                            text=True, cwd=ROOT, env=environment, timeout=60)
    figures = measure.printed_figures(result.stdout)
    return result.returncode, figures, result.stderr


def write(path, names, columns):
    # the layout of wrdata with wr_singlescale and wr_vecnames; a complex column is two columns
    header = " ".join(f"{name:<16}" for name in names)
    table = np.column_stack(columns)
    body = "\n".join(" ".join(f"{value: .10e}" for value in row) for row in table)
    path.write_text(f" {header}\n{body}\n")


def time_grid(t_end, step=2e-12, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * t_end / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_end]


def differential(t, freq, amplitude, centre=1.8):
    half = 0.5 * amplitude * np.sin(2 * np.pi * freq * t)
    return centre + half, centre - half


def tank_admittance(freq, conductance, f0):
    # 2 nH across the tank, with the capacitance that resonates at f0
    inductance = 2e-9
    capacitance = 1.0 / ((2 * np.pi * f0) ** 2 * inductance)
    w = 2 * np.pi * freq
    return conductance + 1j * (w * capacitance - 1.0 / (w * inductance))


def write_admittance(path, freq, y):
    write(path, ["frequency", "y", "y"], [freq, y.real, y.imag])


# top

def write_top(folder, f_vco=3.2e9, f_divided=1.6e9):
    t = time_grid(12e-9)
    outp, outn = differential(t, f_vco, 1.0)
    ckp, ckn = differential(t, f_vco, 0.6, 1.5)
    qp, qn = differential(t, f_divided, 0.4, 1.4)
    write(folder / "top.dat", ["time", "v(xdut.outp)", "v(xdut.outn)", "v(ckp)", "v(ckn)", "v(qp)", "v(qn)"],
          [t, outp, outn, ckp, ckn, qp, qn])


def test_top_ratio_of_two(tmp_path):
    write_top(tmp_path)
    code, figures, _ = run_post("post_top.py", tmp_path)
    assert code == 0
    assert figures["div_ratio"] == pytest.approx(2.0, abs=1e-3)
    assert figures["freq_ghz"] == pytest.approx(3.2, rel=1e-3)
    assert figures["amplitude_v"] == pytest.approx(1.0, rel=1e-2)


def test_top_catches_a_divide_by_four(tmp_path):
    # the ratio is printed, then the phase check refuses a clock that is not halved
    write_top(tmp_path, f_divided=0.8e9)
    code, figures, error = run_post("post_top.py", tmp_path)
    assert code != 0 and "MeasurementVoid" in error
    assert figures["div_ratio"] == pytest.approx(4.0, abs=2e-3)
    assert "divided_drift_deg" not in figures


def test_top_fails_without_its_file(tmp_path):
    code, figures, _ = run_post("post_top.py", tmp_path)
    assert code != 0 and "div_ratio" not in figures


# tune

TUNING = ("0.3", "0.4", "0.5", "0.75", "1.0", "1.2")


def write_tune(folder, ends, dead=None, curve=None):
    # a straight tuning line between the ends, unless curve gives each point's share of the span
    t = time_grid(8e-9, seed=3)
    shares = curve or [(float(tuning) - 0.3) / 0.9 for tuning in TUNING]
    for band, (f_low_tuning, f_high_tuning) in enumerate(ends):
        for tuning, share in zip(TUNING, shares):
            freq = f_low_tuning + share * (f_high_tuning - f_low_tuning)
            amplitude = 0.8 * np.ones_like(t)
            if dead == (band, tuning):
                amplitude = 0.8 * np.exp(-t / 2e-9)
            half = 0.5 * amplitude * np.sin(2 * np.pi * freq * t)
            write(folder / f"tune_{band}_{tuning}.dat", ["time", "v(xdut.outp)", "v(xdut.outn)"],
                  [t, 1.8 + half, 1.8 - half])


def band_ends(step=0.1e9, span=0.15e9, top=3.65e9):
    # frequency falls as the code rises and as VTUNE rises
    return [(top - band * step, top - band * step - span) for band in range(8)]


def test_tune_covered_range(tmp_path):
    write_tune(tmp_path, band_ends())
    code, figures, _ = run_post("post_tune.py", tmp_path)
    assert code == 0
    assert figures["f_max_ghz"] == pytest.approx(3.65, rel=1e-3)
    assert figures["f_min_ghz"] == pytest.approx(3.65 - 0.7 - 0.15, rel=1e-3)
    assert figures["gap_mhz"] == pytest.approx(0.0, abs=0.5)


def test_tune_gap_between_bands(tmp_path):
    # 150 MHz steps against 100 MHz of tuning leave 50 MHz gaps inside 3.0 to 3.4 GHz
    write_tune(tmp_path, band_ends(step=0.15e9, span=0.1e9, top=3.9e9))
    code, figures, _ = run_post("post_tune.py", tmp_path)
    assert code == 0
    assert figures["gap_mhz"] == pytest.approx(50.0, abs=3.0)


def test_tune_voids_a_band_that_does_not_oscillate(tmp_path):
    write_tune(tmp_path, band_ends(), dead=(7, "1.2"))
    code, figures, error = run_post("post_tune.py", tmp_path)
    assert code != 0 and "gap_mhz" not in figures
    assert "MeasurementVoid" in error


def test_tune_sign_and_split_of_straight_lines(tmp_path):
    # 150 MHz of tuning against 100 MHz steps: each side reaches 75 MHz against a 50 MHz half step
    write_tune(tmp_path, band_ends())
    code, figures, _ = run_post("post_tune.py", tmp_path)
    assert code == 0
    assert figures["sign_changes"] == 0
    assert figures["split_ratio"] == pytest.approx(1.5, rel=2e-3)


def test_tune_split_of_a_lopsided_curve(tmp_path):
    # 80 % of the span below 0.75 V leaves 30 MHz above it against a 50 MHz half step
    write_tune(tmp_path, band_ends(), curve=[0.0, 0.3, 0.6, 0.8, 0.9, 1.0])
    code, figures, _ = run_post("post_tune.py", tmp_path)
    assert code == 0
    assert figures["split_ratio"] == pytest.approx(0.6, rel=5e-3)
    assert figures["sign_changes"] == 0


def test_tune_counts_a_turn_over(tmp_path):
    # frequency rises again from 0.3 to 0.4 V in every band: one change of sign each
    write_tune(tmp_path, band_ends(), curve=[0.1, 0.0, 0.2, 0.5, 0.8, 1.0])
    code, figures, _ = run_post("post_tune.py", tmp_path)
    assert code == 0
    assert figures["sign_changes"] == 8


def test_tune_fails_without_a_middle_point(tmp_path):
    write_tune(tmp_path, band_ends())
    (tmp_path / "tune_3_0.75.dat").unlink()
    code, figures, _ = run_post("post_tune.py", tmp_path)
    assert code != 0 and "split_ratio" not in figures


def test_tune_fails_on_a_garbled_file(tmp_path):
    write_tune(tmp_path, band_ends())
    path = tmp_path / "tune_4_0.3.dat"
    path.write_text(path.read_text().replace("e-", "x-", 3))
    code, _, _ = run_post("post_tune.py", tmp_path)
    assert code != 0


# tune ends

def write_tune_ends(folder, top=(3.55e9, 1.1), bottom=(2.63e9, 0.6)):
    t = time_grid(8e-9, seed=4)
    for (band, tuning), (freq, amplitude) in (((0, "0.3"), top), ((7, "1.2"), bottom)):
        outp, outn = differential(t, freq, amplitude)
        write(folder / f"tune_{band}_{tuning}.dat", ["time", "v(xdut.outp)", "v(xdut.outn)"], [t, outp, outn])


def test_tune_ends_each_band_its_own(tmp_path):
    write_tune_ends(tmp_path)
    code, figures, _ = run_post("post_tune_ends.py", tmp_path)
    assert code == 0
    assert figures["band0_0p3_ghz"] == pytest.approx(3.55, rel=1e-3)
    assert figures["band0_0p3_amplitude_v"] == pytest.approx(1.1, rel=1e-2)
    assert figures["band7_1p2_ghz"] == pytest.approx(2.63, rel=1e-3)
    assert figures["band7_1p2_amplitude_v"] == pytest.approx(0.6, rel=1e-2)


def test_tune_ends_fails_without_the_bottom(tmp_path):
    write_tune_ends(tmp_path)
    (tmp_path / "tune_7_1.2.dat").unlink()
    code, _, _ = run_post("post_tune_ends.py", tmp_path)
    assert code != 0


# gm

def write_gm(folder, loss, net):
    freq = np.linspace(2e9, 4.5e9, 501)
    high = np.linspace(4.5e9, 32.5e9, 561)
    for tuning, f0 in (("0.3", 2.8e9), ("1.2", 2.65e9)):
        write_admittance(folder / f"gm_{tuning}_0.dat", freq, tank_admittance(freq, loss[tuning], f0 * 1.02))
        write_admittance(folder / f"gm_{tuning}_1.dat", freq, tank_admittance(freq, net[tuning], f0))
        mode = 5e-3 + 1j * (2 * np.pi * high * 0.1e-12 - 1 / (2 * np.pi * high * 0.44e-9))
        write_admittance(folder / f"gm_lc_{tuning}_1.dat", high, mode)


@pytest.mark.parametrize("worse", ["0.3", "1.2"])
def test_gm_takes_the_worse_tuning_end(tmp_path, worse):
    loss = {"0.3": 4e-3, "1.2": 4e-3}
    net = {"0.3": -8e-3, "1.2": -8e-3}
    net[worse] = -4e-3
    write_gm(tmp_path, loss, net)
    code, figures, _ = run_post("post_gm.py", tmp_path)
    assert code == 0
    assert figures["ratio"] == pytest.approx(2.0, abs=1e-3)
    other = "1.2" if worse == "0.3" else "0.3"
    assert figures[f"ratio_{other.replace('.', 'p')}"] == pytest.approx(3.0, abs=1e-3)
    assert figures["lc_mode_g_ms"] == pytest.approx(5.0, rel=1e-3)


def test_gm_fails_on_a_missing_sweep(tmp_path):
    write_gm(tmp_path, {"0.3": 4e-3, "1.2": 4e-3}, {"0.3": -8e-3, "1.2": -8e-3})
    (tmp_path / "gm_1.2_0.dat").unlink()
    code, _, _ = run_post("post_gm.py", tmp_path)
    assert code != 0


# pn

def write_pn(folder, factor=4.0, amplitude=0.8, conductance=3e-3, f0=3.2e9):
    freq = np.linspace(2e9, 4.5e9, 501)
    write_admittance(folder / "pn_ac_0.dat", freq, tank_admittance(freq, conductance, f0))
    write_admittance(folder / "pn_ac_1.dat", freq, tank_admittance(freq, -conductance, f0))
    tank = 1e-9
    total = tank * math.sqrt(factor)
    write(folder / "pn_noise.dat", ["frequency", "noise1.onoise_spectrum", "noise1.onoise_r.xdut.xlt1.r1",
                                    "noise1.onoise_r.xdut.xlt2.r1"],
          [np.array([f0]), np.array([total]), np.array([tank / math.sqrt(2)]),
           np.array([tank / math.sqrt(2)])])
    t = time_grid(12e-9, seed=7)
    outp, outn = differential(t, f0, amplitude)
    write(folder / "pn_tran.dat", ["time", "v(xdut.outp)", "v(xdut.outn)"], [t, outp, outn])
    write_bias_probes(folder, f0, amplitude)


# VLO at 0.085 V and VMID at 1.1 V, each moved 10 mV both ways; VLO pulls the frequency down
# by 266 MHz/V and VMID by 94 MHz/V, and their noise is 5 and 6 nV/rtHz at 1 MHz
BIAS_PROBES = {"lo": (0.085, -266e6, 5e-9), "mid": (1.1, -94e6, 6e-9)}


def write_bias_probes(folder, f0, amplitude, step=0.01):
    t = time_grid(12e-9, seed=11)
    for node, (level, gain, density) in BIAS_PROBES.items():
        write(folder / f"pn_noise_v{node}.dat", ["frequency", "onoise_spectrum"],
              [np.array([1e6]), np.array([density])])
        for way, sign in (("up", 1), ("down", -1)):
            lo = BIAS_PROBES["lo"][0] + (sign * step if node == "lo" else 0.0)
            mid = BIAS_PROBES["mid"][0] + (sign * step if node == "mid" else 0.0)
            write(folder / f"pn_bias_{node}_{way}.dat", ["vddl", "v(xdut.vlo)", "v(xdut.vmid)"],
                  [np.array([1.8]), np.array([lo]), np.array([mid])])
            outp, outn = differential(t, f0 + gain * sign * step, amplitude)
            write(folder / f"pn_tran_{node}_{way}.dat", ["time", "v(xdut.outp)", "v(xdut.outn)"],
                  [t, outp, outn])


def leeson(factor, amplitude, resistance, q, temp_c=27.0):
    power = amplitude ** 2 / (2 * resistance)
    return 10 * math.log10(2 * factor * 1.380649e-23 * (temp_c + 273.15) / power
                           * (1 + (3.2e9 / (2 * q * 1e6)) ** 2))


def test_pn_leeson_from_its_parts(tmp_path):
    write_pn(tmp_path)
    code, figures, _ = run_post("post_pn.py", tmp_path)
    assert code == 0
    assert figures["noise_factor"] == pytest.approx(4.0, rel=1e-3)
    assert figures["r_parallel_ohm"] == pytest.approx(1 / 3e-3, rel=1e-3)
    # Q of 2 nH against 333 Ohm at 3.2 GHz
    q = (1 / 3e-3) / (2 * np.pi * 3.2e9 * 2e-9)
    assert figures["q_loaded"] == pytest.approx(q, rel=1e-2)
    assert figures["leeson_dbc"] == pytest.approx(leeson(4.0, 0.8, 1 / 3e-3, q), abs=0.1)


def test_pn_bias_fm_and_total(tmp_path):
    write_pn(tmp_path)
    code, figures, _ = run_post("post_pn.py", tmp_path)
    assert code == 0
    assert figures["vlo_mhz_per_v"] == pytest.approx(-266.0, rel=2e-3)
    assert figures["vmid_mhz_per_v"] == pytest.approx(-94.0, rel=5e-3)
    assert figures["vlo_nv_rthz"] == pytest.approx(5.0, rel=1e-3)
    # 266e6 * 5e-9 + 94e6 * 6e-9 = 1.894 Hz/rtHz, 10 log10(1.894^2 / 2e12) = -117.45 dBc/Hz
    assert figures["bias_fm_dbc"] == pytest.approx(-117.45, abs=0.05)
    total = 10 * math.log10(10 ** (figures["leeson_dbc"] / 10) + 10 ** (-117.45 / 10))
    assert figures["total_dbc"] == pytest.approx(total, abs=0.05)


def test_pn_fails_on_a_missing_bias_probe(tmp_path):
    write_pn(tmp_path)
    (tmp_path / "pn_tran_mid_down.dat").unlink()
    code, figures, _ = run_post("post_pn.py", tmp_path)
    assert code != 0 and "total_dbc" not in figures


def test_pn_fails_when_the_band_runs_far_from_the_carrier(tmp_path):
    write_pn(tmp_path, f0=3.45e9)
    code, figures, _ = run_post("post_pn.py", tmp_path)
    assert code != 0 and "leeson_dbc" not in figures


def test_pn_doubled_noise_factor_costs_3_db(tmp_path):
    write_pn(tmp_path, factor=4.0)
    _, low, _ = run_post("post_pn.py", tmp_path)
    write_pn(tmp_path, factor=8.0)
    _, high, _ = run_post("post_pn.py", tmp_path)
    assert high["leeson_dbc"] - low["leeson_dbc"] == pytest.approx(10 * math.log10(2), abs=0.02)


def test_pn_fails_on_a_missing_noise_file(tmp_path):
    write_pn(tmp_path)
    (tmp_path / "pn_noise.dat").unlink()
    code, figures, _ = run_post("post_pn.py", tmp_path)
    assert code != 0 and "leeson_dbc" not in figures


# buffer

@pytest.mark.parametrize("swings", [(0.5, 0.45), (0.45, 0.5)])
def test_buffer_takes_the_smaller_swing(tmp_path, swings):
    t = time_grid(12e-9, seed=9)
    for case, swing, freq in (("high", swings[0], 3.6e9), ("low", swings[1], 2.8e9)):
        ckp, ckn = differential(t, freq, swing, 1.5)
        write(tmp_path / f"buffer_{case}.dat", ["time", "v(ckp)", "v(ckn)"], [t, ckp, ckn])
    code, figures, _ = run_post("post_buffer.py", tmp_path)
    assert code == 0
    assert figures["swing_mv"] == pytest.approx(450.0, rel=1e-2)


# power

def write_power(folder, supply=6.0e-3, volts=1.8):
    t = time_grid(12e-9, seed=11)
    outp, outn = differential(t, 3.2e9, 1.0)
    current = supply + 1e-3 * np.sin(2 * np.pi * 6.4e9 * t)
    write(folder / "power.dat", ["time", "v(xdut.outp)", "v(xdut.outn)", "v(vdd)", "supply"],
          [t, outp, outn, np.full_like(t, volts), current])


def test_power_of_a_known_supply_current(tmp_path):
    write_power(tmp_path)
    code, figures, _ = run_post("post_power.py", tmp_path)
    assert code == 0
    assert figures["total_mw"] == pytest.approx(10.8, rel=2e-3)
    assert figures["supply_ma"] == pytest.approx(6.0, rel=2e-3)


# pushing

@pytest.mark.parametrize("slope", [50e6, -50e6])
def test_pushing_magnitude_and_sign(tmp_path, slope):
    t = time_grid(12e-9, seed=13)
    for level in ("1.7", "1.9"):
        freq = 3.2e9 + slope * (float(level) - 1.7)
        outp, outn = differential(t, freq, 1.0)
        write(tmp_path / f"pushing_{level}.dat", ["time", "v(xdut.outp)", "v(xdut.outn)", "v(vdd)"],
              [t, outp, outn, np.full_like(t, float(level))])
    code, figures, _ = run_post("post_pushing.py", tmp_path)
    assert code == 0
    assert figures["mhz_per_v"] == pytest.approx(50.0, rel=2e-2)
    assert figures["signed_mhz_per_v"] == pytest.approx(slope / 1e6, rel=2e-2)


def test_pushing_refuses_a_run_at_the_wrong_supply(tmp_path):
    t = time_grid(12e-9, seed=13)
    for level in ("1.7", "1.9"):
        outp, outn = differential(t, 3.2e9, 1.0)
        write(tmp_path / f"pushing_{level}.dat", ["time", "v(xdut.outp)", "v(xdut.outn)", "v(vdd)"],
              [t, outp, outn, np.full_like(t, 1.8)])
    code, _, _ = run_post("post_pushing.py", tmp_path)
    assert code != 0


# parts

def test_parts_ratios(tmp_path):
    freq = np.linspace(2e9, 6e9, 801)
    for part, net in (("whole", -8e-3), ("cross", -7e-3), ("colpitts", 3e-3), ("shorted_lc", -7.5e-3)):
        write_admittance(tmp_path / f"parts_{part}_0.dat", freq, tank_admittance(freq, 4e-3, 2.9e9))
        write_admittance(tmp_path / f"parts_{part}_1.dat", freq, tank_admittance(freq, net, 2.8e9))
    code, figures, _ = run_post("post_parts.py", tmp_path)
    assert code == 0
    assert figures["whole_ratio"] == pytest.approx(3.0, abs=1e-3)
    assert figures["cross_ratio"] == pytest.approx(2.75, abs=1e-3)
    assert figures["colpitts_ratio"] == pytest.approx(0.25, abs=1e-3)


# run context

def test_a_post_without_its_run_folder_fails(tmp_path):
    write_top(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPTS / "post_top.py")], capture_output=True,
                            text=True, cwd=tmp_path, env=environment, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_pn_without_its_temperature_fails(tmp_path):
    write_pn(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_TEMP", None)
    result = subprocess.run([sys.executable, str(SCRIPTS / "post_pn.py")], capture_output=True,
                            text=True, cwd=ROOT, env=environment, timeout=60)
    assert result.returncode != 0 and "SIGNOFF_TEMP" in result.stderr


def test_pn_reads_its_temperature(tmp_path):
    write_pn(tmp_path)
    _, cold, _ = run_post("post_pn.py", tmp_path, temp_c=0.0)
    _, hot, _ = run_post("post_pn.py", tmp_path, temp_c=100.0)
    assert hot["leeson_dbc"] - cold["leeson_dbc"] == pytest.approx(10 * math.log10(373.15 / 273.15), abs=0.02)
