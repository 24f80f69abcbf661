"""The merged instance against its separate fingers in ngspice with the kit: current and mismatch."""
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers_eight.spice"
SAMPLES = 30
SEED = 17
KIT_FILES = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
             "models_global.spice", "models_fet.spice")
CURRENT = re.compile(r"^i\((v\w+)\)\s*=\s*(\S+)", re.MULTILINE)


def kit_header(mismatch):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"
    for name in KIT_FILES:
        assert (kit / name).is_file(), f"kit file missing: {kit / name}"
    lines = [f".param MC_MM_SWITCH={int(mismatch)} MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    return lines + [f".include {kit / name}" for name in KIT_FILES]


def variants():
    """The separate fingers, the merge, and the two wrong merges, each as a subcircuit of d g s b."""
    raw = CASE.read_text()
    merged = merge_fingers.merge(raw)[0]
    line = next(text for text in merged.splitlines() if text.startswith("X"))
    assert " m=8 mult=8 " in line
    body = {
        "separate": [text for text in raw.splitlines() if text.startswith("X")],
        "merged": [line],
        "m_only": [line.replace(" mult=8 ", " mult=1 ")],
        "mult_only": [line.replace(" m=8 ", " m=1 ")],
    }
    return {name: [f".subckt {name} d g s b", *lines, ".ends"] for name, lines in body.items()}


def simulate(tmp_path, mismatch):
    """Drain current of every copy of every variant, at VGS 0.7 V and VDS 0.9 V."""
    deck = ["* merged fingers against separate ones", f".option seed={SEED}", *kit_header(mismatch)]
    probes = []
    for name, lines in variants().items():
        deck += lines
        # every copy is an instance of its own, so the kit draws its mismatch afresh
        for sample in range(SAMPLES):
            deck.append(f"v{name}_{sample} d{name}_{sample} 0 0.9")
            deck.append(f"x{name}_{sample} d{name}_{sample} g 0 0 {name}")
            probes.append(f"v{name}_{sample}")
    deck += ["vg g 0 0.7", ".control", "op"]
    deck += [f"print i({probe})" for probe in probes]
    deck += [".endc", ".end"]
    folder = tmp_path / ("mismatch" if mismatch else "nominal")
    folder.mkdir()
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = {name.lower(): -float(text) for name, text in CURRENT.findall(result.stdout)}
    assert len(found) == len(probes), "ngspice printed too few currents"
    currents = {}
    for probe in probes:
        currents.setdefault(probe[1:].rsplit("_", 1)[0], []).append(found[probe])
    return currents


def agrees(reference, candidate):
    """Mean within 1% and sigma within 30% of the separate fingers' (30 samples each)."""
    mean = statistics.mean(candidate) / statistics.mean(reference)
    sigma = statistics.stdev(candidate) / statistics.stdev(reference)
    return abs(mean - 1) < 0.01 and abs(sigma - 1) < 0.3


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fingers")
    return simulate(folder, False), simulate(folder, True)


def test_nominal_current(runs):
    nominal = runs[0]
    separate = nominal["separate"][0]
    assert separate > 1e-4
    assert nominal["merged"][0] == pytest.approx(separate, rel=1e-3)
    assert nominal["m_only"][0] == pytest.approx(separate, rel=1e-3)
    assert nominal["mult_only"][0] == pytest.approx(separate / 8, rel=0.02)
    # without mismatch every copy is the same
    assert statistics.pstdev(nominal["separate"]) < 1e-6 * separate


def test_mismatch_sigma(runs):
    mismatch = runs[1]
    sigma = {name: statistics.stdev(values) / statistics.mean(values) for name, values in mismatch.items()}
    assert sigma["separate"] > 0.005
    assert sigma["merged"] == pytest.approx(sigma["separate"], rel=0.3)
    # one shared draw is about sqrt(8) too wide
    assert sigma["m_only"] > 2 * sigma["separate"]


def test_only_the_right_merge_agrees(runs):
    mismatch = runs[1]
    reference = mismatch["separate"]
    assert agrees(reference, mismatch["merged"])
    assert not agrees(reference, mismatch["m_only"])
    assert not agrees(reference, mismatch["mult_only"])


def test_agreement_rule():
    reference = [1.0, 1.1, 0.9, 1.05, 0.95]
    assert agrees(reference, reference)
    assert not agrees(reference, [value * 1.05 for value in reference])
    assert not agrees(reference, [1 + 2 * (value - 1) for value in reference])
    assert not agrees([1 + 2 * (value - 1) for value in reference], reference)
