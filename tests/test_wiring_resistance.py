"""Tests of the wiring resistance read from the metal resistors of an extracted netlist."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wiring_resistance.py"
CASE = ROOT / "tests" / "cases" / "wiring_network.spice"
sys.path.insert(0, str(ROOT / "scripts"))
import wiring_resistance  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402


def figures(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, check=True)
    found = {}
    for line in result.stdout.splitlines():
        name, _, text = line.partition(" = ")
        if text:
            found[name] = float(text)
        else:
            key, _, net = line.partition(": ")
            found[key] = net
    return found


def test_known_network():
    found = figures(CASE)
    # the farthest tap comes first on outp and last on outn
    assert found["outp_farthest_ohm"] == pytest.approx(0.0275 * 4, abs=1e-4)
    assert found["outp_farthest_net"] == "xpairs_p2"
    assert found["outn_farthest_ohm"] == pytest.approx(0.0275 * 6, abs=1e-4)
    assert found["outn_farthest_net"] == "xtank_n2"
    assert found["vtune_strap_ohm"] == pytest.approx(0.046 * 6, abs=1e-4)
    assert found["vmid_strap_ohm"] == pytest.approx(0.046 * 2, abs=1e-4)
    # two equal segments in parallel
    assert found["tail_ohm"] == pytest.approx(0.046 * 10 / 2, abs=1e-4)
    # the worst of each kind, whichever side or strap it is on
    assert found["bus_ohm"] == pytest.approx(0.0275 * 6, abs=1e-4)
    assert found["strap_ohm"] == pytest.approx(0.046 * 6, abs=1e-4)


def test_direction_does_not_matter():
    resistors = wiring_resistance.read_resistors(CASE.read_text())
    there = wiring_resistance.between(resistors, "xtank_vtune_p", "xtank_vtune_n")
    back = wiring_resistance.between(resistors, "xtank_vtune_n", "xtank_vtune_p")
    assert there == pytest.approx(back)


@pytest.mark.parametrize("text, message", [
    ("R0 outp a sky130_fd_pr__res_generic_m5 w=20\n", "no l"),
    ("R0 outp a sky130_fd_pr__res_generic_m5 w=2e-05 l=4e-05\n", "not in um"),
    ("R0 outp a sky130_fd_pr__res_generic_m5 w=20 l=four\n", "not a number"),
    ("C0 outp vss 1e-15\n", "no metal resistors"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        wiring_resistance.read_resistors(text)


def test_port_without_resistor_fails():
    resistors = wiring_resistance.read_resistors(CASE.read_text())
    with pytest.raises(NetlistError, match="no metal resistor on vdd"):
        wiring_resistance.resistances_from(resistors, "vdd")
    with pytest.raises(NetlistError, match="not joined"):
        wiring_resistance.between(resistors, "outp", "outn")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr


def test_netlist_from_the_environment(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "SIGNOFF_NETLIST": str(CASE)})
    assert result.returncode == 0, result.stderr
    assert "bus_ohm = 0.1650" in result.stdout
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
