"""Tests of the split of metal resistor bodies' capacitance onto the resistors' ends."""
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import resistor_bodies  # noqa: E402
from merge_fingers import NetlistError, value  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = (CASES / "strip_extracted.spice").read_text()
# the scale and resistor lines of Magic's flat.ext for the strip, the only ones the split reads
EXT = (CASES / "strip_devres.txt").read_text()
MAGIC = (CASES / "strip_magic.spice").read_text()
BODIES = ("net_n7_345_3_21_m4", "net_22_655_3_21_m4", "net_n2_345_n11_79_m5")


def capacitors(text):
    pairs = defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C"):
            pairs[frozenset(fields[1:3])] += value(fields[3])
    return pairs


def test_total_is_kept():
    text, count, before, after, dropped = resistor_bodies.split(NETLIST, EXT, MAGIC)
    assert count == 3
    assert before == pytest.approx((5.7e-18 + 1.804e-15 + 1.02684e-15 + 2.81902e-15 + 1.804e-15))
    assert after == pytest.approx(before)
    assert dropped == 0
    assert sum(capacitors(text).values()) == pytest.approx(sum(capacitors(NETLIST).values()))


def test_half_on_each_end():
    pairs = capacitors(resistor_bodies.split(NETLIST, EXT, MAGIC)[0])
    substrate = "untied_substrate"
    assert pairs[frozenset(("a", substrate))] == pytest.approx(0.52436e-15 + 0.902e-15)
    assert pairs[frozenset(("b", substrate))] == pytest.approx(0.902e-15 * 3)
    assert pairs[frozenset(("c", substrate))] == pytest.approx(0.52436e-15 + 0.902e-15)
    assert pairs[frozenset(("d", substrate))] == pytest.approx(0.61394e-15 + 2.81902e-15 / 2)
    # the met5 body crosses the a-b body only, so their coupling lands in quarters on a, b, d, e
    for pair in (("a", "d"), ("b", "e"), ("b", "d")):
        assert pairs[frozenset(pair)] == pytest.approx(1.02684e-15 / 4, rel=0.03)
    assert pairs[frozenset(("a", "e"))] == pytest.approx(1.02684e-15 / 4 + 5.7e-18 / 2)
    assert frozenset(("c", "d")) not in pairs


def test_no_body_node_is_left():
    text = resistor_bodies.split(NETLIST, EXT, MAGIC)[0]
    for body in BODIES:
        assert body in NETLIST
        assert body not in text
    assert "Rfloat3 untied_substrate 0 1e15" in text
    assert "R2 e d sky130_fd_pr__res_generic_m5 w=3.2 l=30" in text


def test_capacitor_to_its_own_end_is_dropped():
    netlist = NETLIST.replace("Cw0 a net_n2_345_n11_79_m5", "Cw0 a net_n7_345_3_21_m4")
    text, _, before, after, dropped = resistor_bodies.split(netlist, EXT, MAGIC)
    assert dropped == pytest.approx(5.7e-18 / 2)
    assert after + dropped == pytest.approx(before)
    assert capacitors(text)[frozenset(("a", "b"))] == pytest.approx(5.7e-18 / 2)


def test_netlist_without_resistors_is_unchanged():
    plain = ".subckt core a b\nC0 a b 1f\nX0 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n"
    assert resistor_bodies.split(plain, "scale 1000 1 500000\n", plain)[0] == plain


@pytest.mark.parametrize("old, new", [
    ("R0 a b sky130_fd_pr__res_generic_m4 w=2 l=20", "R0 a b sky130_fd_pr__res_generic_m4 w=2"),
    ("R0 a b sky130_fd_pr__res_generic_m4 w=2 l=20", "R0 a sky130_fd_pr__res_generic_m4 w=2 l=20"),
    ("R0 a b sky130_fd_pr__res_generic_m4 w=2 l=20", "R0 a b sky130_fd_pr__res_generic_m4 w=2 l=2O"),
    ("R1 b c sky130_fd_pr__res_generic_m4 w=2 l=20", "R1 b c sky130_fd_pr__res_generic_m4 w=2 l=21"),
    ("R1 b c sky130_fd_pr__res_generic_m4 w=2 l=20\n", ""),
    ("Cw9 net_n7_345_3_21_m4 untied_substrate 1.804e-15", "Cw9 net_n7_345_3_21_m4 untied_substrate"),
    ("Cw9 net_n7_345_3_21_m4", "Cw9 net_n7_345_3_22_m4"),
])
def test_garbled_netlist_fails(old, new):
    netlist = NETLIST.replace(old, new)
    assert netlist != NETLIST
    with pytest.raises(NetlistError):
        resistor_bodies.split(netlist, EXT, MAGIC)


@pytest.mark.parametrize("old, new", [
    ("scale 1000 1 500000", "scale 1000 1 250000"),
    ("scale 1000 1 500000", ""),
    ('"m4_4531_642#" 0 0 "label1x"', '"m4_4531_642#" 0 0'),
    ('"label0x" 400 400000,2800 "label1x"', '"label0x" 400 400000,2800 "label7x"'),
])
def test_garbled_magic_files_fail(old, new):
    ext = EXT.replace(old, new)
    assert ext != EXT
    with pytest.raises(NetlistError):
        resistor_bodies.split(NETLIST, ext, MAGIC)


def test_magic_netlist_out_of_step_fails():
    with pytest.raises(NetlistError):
        resistor_bodies.split(NETLIST, EXT, MAGIC.replace("R1 label1x label2x", "R1 label2x label0x"))


def test_renumbered_resistors_pair_by_position():
    renumbered = NETLIST.replace("R0 a b", "R7 a b").replace("R1 b c", "R8 b c").replace("R2 e d", "R9 e d")
    assert resistor_bodies.split(renumbered, EXT, MAGIC)[1:] == resistor_bodies.split(NETLIST, EXT, MAGIC)[1:]


def test_resistor_of_another_size_fails():
    with pytest.raises(NetlistError):
        resistor_bodies.split(NETLIST.replace("R1 b c sky130_fd_pr__res_generic_m4 w=2 l=20",
                                              "R1 b c sky130_fd_pr__res_generic_m4 w=2 l=40"), EXT, MAGIC)


def test_missing_files_fail(tmp_path):
    script = ROOT / "scripts" / "resistor_bodies.py"
    (tmp_path / "flat.ext").write_text(EXT)
    result = subprocess.run([sys.executable, str(script), str(CASES / "strip_extracted.spice"),
                             str(tmp_path), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
