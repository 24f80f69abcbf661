"""Tests of the finger merge applied to Magic's extraction of the core."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in fields[5]:
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[6:]))
    return found


def test_parallel_fingers_become_one_multiplied_instance():
    merged, before, after = merge_fingers.merge(CASE.read_text())
    assert (before, after) == (5, 3)
    found = devices(merged)
    nets, params = found["X0"]
    assert nets == ["outp", "vg", "tail", "vss"]
    assert float(params["w"]) == pytest.approx(5)
    assert int(params["nf"]) == 1
    assert int(params["m"]) == 3
    assert int(params["mult"]) == 3
    # X1 is drawn source first, so its junctions swap before they are averaged
    assert float(params["ad"]) == pytest.approx((0.8 + 0.6 + 1500) / 3)
    assert float(params["as"]) == pytest.approx((0.4 + 0.2 + 0) / 3)
    assert float(params["pd"]) == pytest.approx((5 + 4 + 2500) / 3)
    assert float(params["ps"]) == pytest.approx((3 + 1 + 0) / 3)


def test_single_finger_keeps_its_junctions():
    found = devices(merge_fingers.merge(CASE.read_text())[0])
    params = found["X4"][1]
    assert (int(params["m"]), int(params["mult"])) == (1, 1)
    assert float(params["ad"]) == pytest.approx(0.8)
    assert float(params["ps"]) == pytest.approx(3)


def test_other_width_stays_apart():
    text = CASE.read_text().replace("as=0 ps=0 w=5", "as=0 ps=0 w=6")
    found = devices(merge_fingers.merge(text)[0])
    assert int(found["X0"][1]["m"]) == 2
    assert float(found["X2"][1]["w"]) == pytest.approx(6)


def test_other_length_or_net_stays_apart():
    found = devices(merge_fingers.merge(CASE.read_text())[0])
    assert float(found["X3"][1]["l"]) == pytest.approx(0.5)
    assert float(found["X3"][1]["w"]) == pytest.approx(5)
    assert int(found["X3"][1]["m"]) == 1
    assert found["X4"][0][0] == "outn"
    assert set(found) == {"X0", "X3", "X4"}


def test_other_lines_are_kept():
    merged = merge_fingers.merge(CASE.read_text())[0]
    assert "C0 outp vss 12.5f" in merged
    assert "X5 outp outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in merged
    assert merged.splitlines()[1].startswith(".subckt core")


def test_suffixes():
    assert merge_fingers.value("2.98416k") == pytest.approx(2984.16)
    assert merge_fingers.value("1meg") == pytest.approx(1e6)
    assert merge_fingers.value("5") == 5
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.value("5x")


@pytest.mark.parametrize("text", [
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=5\n.ends\n",
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=abc\n.ends\n",
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=5 l\n.ends\n",
    ".subckt a d g s b\nC0 d b 1f\n.ends\n",
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2\n.ends\n",
    ".subckt a d g s b\nX0 d g s b sky130_fd_pr__nfet_01v8 w=5 l=0.15\n",
    "+ w=5 l=0.15\n",
    "",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


TWINS = ROOT / "tests" / "cases" / "extracted_twins.spice"


def test_twins_share_the_lumped_junction():
    merged, before, after = merge_fingers.merge(TWINS.read_text())
    assert (before, after) == (6, 4)
    found = devices(merged)
    for name in ("X0", "X2"):
        params = found[name][1]
        assert float(params["w"]) == pytest.approx(5)
        assert int(params["m"]) == 2
        # each twin's two fingers carry a quarter of the four fingers' junctions
        assert float(params["ad"]) + float(params["as"]) == pytest.approx((4 * 0.8 + 460) / 4)
        assert float(params["pd"]) + float(params["ps"]) == pytest.approx((4 * 5 + 2984) / 4)


def test_twins_share_whichever_holds_the_lump():
    text = TWINS.read_text().replace("gvn", "tmp").replace("gvp", "gvn").replace("tmp", "gvp")
    found = devices(merge_fingers.merge(text)[0])
    assert float(found["X0"][1]["as"]) == pytest.approx(float(found["X2"][1]["as"]))
    assert float(found["X0"][1]["as"]) + float(found["X0"][1]["ad"]) == pytest.approx((4 * 0.8 + 460) / 4)


def test_other_bulk_or_width_keeps_its_junction():
    found = devices(merge_fingers.merge(TWINS.read_text())[0])
    assert float(found["X4"][1]["as"]) + float(found["X4"][1]["ad"]) == pytest.approx(40.8)
    assert float(found["X5"][1]["as"]) + float(found["X5"][1]["ad"]) == pytest.approx(20.8)
