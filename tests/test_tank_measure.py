"""Tests of the tuning-curve and device-voltage measurements in scripts/nesvo_measure.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import nesvo_measure as nm  # noqa: E402
from nesvo_measure import MeasurementError  # noqa: E402

CASES = HERE / "cases"
VOLTS = (0.3, 0.4, 0.5, 0.75, 1.0, 1.2)


def line(top, span, shares=None):
    # frequency falls by span from 0.3 to 1.2 V; shares give each point's part of the span
    shares = shares or [(volts - 0.3) / 0.9 for volts in VOLTS]
    return [(volts, top - share * span) for volts, share in zip(VOLTS, shares)]


# sign_changes

def test_sign_changes_monotonic():
    assert nm.sign_changes(line(3.4e9, 0.2e9)) == 0
    assert nm.sign_changes([(0.3, 3.0e9), (1.2, 3.1e9)]) == 0


def test_sign_changes_turn_over_at_low_tuning():
    curve = line(3.4e9, 0.2e9, [0.02, 0.0, 0.1, 0.5, 0.8, 1.0])
    assert nm.sign_changes(curve) == 1
    assert nm.sign_changes(list(reversed(curve))) == 1


def test_sign_changes_twice_and_flat():
    assert nm.sign_changes(line(3.4e9, 0.2e9, [0.0, 0.2, 0.1, 0.5, 0.4, 1.0])) == 4
    assert nm.sign_changes([(0.3, 3.2e9), (0.4, 3.2e9), (0.5, 3.1e9)]) == 1


@pytest.mark.parametrize("curve", [
    [(0.3, 3.2e9)],
    [(0.3, 3.2e9), (0.3, 3.1e9)],
    [(0.3, 3.2e9), (0.4, float("nan"))],
    [(0.3, 3.2e9), (0.4, -3.1e9)],
    [(0.3, 3.2e9), ("high", 3.1e9)],
    [(0.3,), (0.4, 3.1e9)],
])
def test_sign_changes_bad_input(curve):
    with pytest.raises(MeasurementError):
        nm.sign_changes(curve)


# tuning_split

def test_split_of_straight_lines():
    # 100 MHz steps and 150 MHz of tuning: 75 MHz a side against a 50 MHz half step
    curves = {band: line(3.6e9 - band * 0.1e9, 0.15e9) for band in range(3)}
    split = nm.tuning_split(curves)
    assert split["ratio"] == pytest.approx(1.5, rel=1e-9)


def test_split_finds_the_short_side_in_either_order():
    # band 1 reaches 30 MHz above 0.75 V against its 50 MHz half step up
    curves = {band: line(3.6e9 - band * 0.1e9, 0.15e9) for band in range(3)}
    curves[1] = [(0.3, 3.455e9), (0.75, 3.425e9), (1.2, 3.35e9)]
    for order in (sorted(curves), sorted(curves, reverse=True)):
        split = nm.tuning_split({band: curves[band] for band in order})
        assert split == {"ratio": pytest.approx(0.6, rel=1e-9), "band": 1, "side": "low"}


def test_split_uses_the_nearer_neighbour_step():
    # steps of 100 MHz above band 1 and 60 MHz below: 40 MHz down is 1.33 half steps
    curves = {
        0: [(0.3, 3.65e9), (0.75, 3.6e9), (1.2, 3.55e9)],
        1: [(0.3, 3.6e9), (0.75, 3.5e9), (1.2, 3.46e9)],
        2: [(0.3, 3.5e9), (0.75, 3.44e9), (1.2, 3.3e9)],
    }
    split = nm.tuning_split(curves)
    assert split["band"] in (0, 1)
    assert split["ratio"] == pytest.approx(1.0, rel=1e-9)
    curves[0] = [(0.3, 3.7e9), (0.75, 3.6e9), (1.2, 3.5e9)]
    split = nm.tuning_split(curves)
    assert (split["band"], split["side"]) == (1, "high")
    assert split["ratio"] == pytest.approx(40 / 30, rel=1e-9)


def test_split_end_band_uses_its_one_step():
    # the top band moves 20 MHz up, half of its only step (100 MHz) is 50 MHz
    curves = {band: line(3.6e9 - band * 0.1e9, 0.15e9) for band in range(3)}
    curves[0] = [(0.3, 3.545e9), (0.75, 3.525e9), (1.2, 3.45e9)]
    split = nm.tuning_split(curves)
    assert (split["band"], split["side"]) == (0, "low")
    assert split["ratio"] == pytest.approx(0.4, rel=1e-9)


def test_split_rising_curves():
    # a positive tuning gain: the 0.3 V end moves down, towards the lower neighbour
    curves = {band: [(0.3, f - 0.06e9), (0.75, f), (1.2, f + 0.06e9)]
              for band, f in enumerate((3.6e9, 3.5e9, 3.4e9))}
    split = nm.tuning_split(curves)
    assert split["ratio"] == pytest.approx(1.2, rel=1e-9)


@pytest.mark.parametrize("curves", [
    {0: line(3.6e9, 0.15e9)},
    {0: line(3.6e9, 0.15e9), 1: [(0.3, 3.55e9), (0.7, 3.5e9), (1.2, 3.4e9)]},
    {0: line(3.6e9, 0.15e9), 1: [(0.75, 3.5e9), (1.0, 3.45e9), (1.2, 3.4e9)]},
    {0: line(3.6e9, 0.15e9), 1: [(0.3, 3.55e9), (0.75, 3.5e9)]},
    {0: line(3.5e9, 0.15e9), 1: line(3.475e9, 0.1e9)},
])
def test_split_bad_input(curves):
    with pytest.raises(MeasurementError):
        nm.tuning_split(curves)


# netlist walk

def test_mos_terminals_case():
    cells = nm.read_subcircuits([CASES / "stress_netlist.spice"])
    assert cells["pair_top"][0] == ["out_a", "out_b", "bias", "vdd", "vss"]
    ports = {"out_a": "xdut.outp", "out_b": "xdut.outn", "bias": "vb", "vdd": "vdd", "vss": "0"}
    devices = nm.mos_terminals(cells, "pair_top", "xdut.xpair", ports)
    assert devices == {
        "xdut.xpair.xleft.xm": ("xdut.outp", "vb", "xdut.xpair.mid", "0"),
        "xdut.xpair.xleft.xp": ("xdut.xpair.xleft.inner", "vb", "xdut.outp", "xdut.outp"),
        "xdut.xpair.xright.xm": ("xdut.outn", "vb", "xdut.xpair.mid", "0"),
        "xdut.xpair.xright.xp": ("xdut.xpair.xright.inner", "vb", "xdut.outn", "xdut.outn"),
        "xdut.xpair.xtail": ("xdut.xpair.mid", "vdd", "0", "0"),
    }


def test_mos_terminals_bad_input(tmp_path):
    cells = nm.read_subcircuits([CASES / "stress_netlist.spice"])
    ports = {"out_a": "a", "out_b": "b", "bias": "c", "vdd": "d", "vss": "0"}
    with pytest.raises(MeasurementError):
        nm.mos_terminals(cells, "no_such_cell", "x", ports)
    with pytest.raises(MeasurementError):
        nm.mos_terminals(cells, "pair_top", "x", {"out_a": "a"})

    # an instance of a cell that is neither the kit's nor in the files
    text = (CASES / "stress_netlist.spice").read_text().replace("half_cell\n+", "lost_cell\n+")
    cells = nm.read_subcircuits([write(tmp_path, "unknown.spice", text)])
    with pytest.raises(MeasurementError, match="lost_cell"):
        nm.mos_terminals(cells, "pair_top", "x", ports)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", [
    ".subckt a p q\nxm p q p q sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    ".ends a\n",
    ".subckt a p\n.subckt b q\n.ends\n.ends\n",
    "+ w=1\n",
    ".subckt a p\nxlonely\n.ends a\n",
])
def test_read_subcircuits_garbled(tmp_path, text):
    with pytest.raises(MeasurementError):
        nm.read_subcircuits([write(tmp_path, "bad.spice", text)])


def test_read_subcircuits_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        nm.read_subcircuits([tmp_path / "none.spice"])


def test_mos_with_three_terminals_fails(tmp_path):
    text = ".subckt a p q\nxm p q p sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends a\n"
    cells = nm.read_subcircuits([write(tmp_path, "three.spice", text)])
    with pytest.raises(MeasurementError, match="4"):
        nm.mos_terminals(cells, "a", "x", {"p": "p", "q": "q"})


# device_stress

def test_device_stress_known_peaks():
    t = np.linspace(0.0, 1e-9, 2001)
    swing = 0.6 * np.sin(2 * np.pi * 3.2e9 * t)
    voltages = {"d": 1.8 + swing, "g": np.full(t.size, 0.9), "s": np.full(t.size, 0.1),
                "d2": 1.0 - swing, "g2": np.full(t.size, 1.0)}
    devices = {"m1": ("d", "g", "s", "0"), "m2": ("d2", "g2", "s", "0")}
    worst = nm.device_stress(t, voltages, devices)
    assert worst["device"] == "m1"
    assert worst["volts"] == pytest.approx(2.4, abs=1e-4)

    # the swing of m2 made larger: it now sets the figure, whatever the order
    voltages["d2"] = 1.0 - 3.0 * swing
    for order in (["m1", "m2"], ["m2", "m1"]):
        worst = nm.device_stress(t, voltages, {name: devices[name] for name in order})
        assert worst["device"] == "m2"
        assert worst["volts"] == pytest.approx(2.8, abs=1e-4)


def test_device_stress_counts_negative_nodes():
    # a gate 0.5 V below ground against a source at 1.2 V
    t = np.linspace(0.0, 1e-9, 101)
    voltages = {"g": np.full(t.size, -0.5), "s": np.full(t.size, 1.2)}
    worst = nm.device_stress(t, voltages, {"m": ("s", "g", "s", "s")})
    assert worst["volts"] == pytest.approx(1.7)


def test_device_stress_bad_input():
    t = np.linspace(0.0, 1e-9, 101)
    good = {"a": np.zeros(t.size), "b": np.ones(t.size)}
    with pytest.raises(MeasurementError, match="not in the record"):
        nm.device_stress(t, good, {"m": ("a", "b", "c", "0")})
    with pytest.raises(MeasurementError):
        nm.device_stress(t, good, {})
    with pytest.raises(MeasurementError):
        nm.device_stress(t, {"a": np.zeros(50), "b": np.ones(t.size)}, {"m": ("a", "b", "a", "b")})
    bad = dict(good, b=np.where(t > 5e-10, np.nan, 1.0))
    with pytest.raises(MeasurementError):
        nm.device_stress(t, bad, {"m": ("a", "b", "a", "b")})
