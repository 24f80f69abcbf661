"""Tests of the comparison of the merged extraction with the raw one."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_check  # noqa: E402

SCRIPT = ROOT / "scripts" / "merge_check.py"
CASE = ROOT / "tests" / "cases" / "merge_check"


def test_known_runs():
    rows = {(row[0], row[1]): row for row in merge_check.compare(CASE, ["ss_hot"])}
    corner, name, raw, merged, difference, bound, verdict = rows["ss_hot", "band0_0p3_amplitude_v"]
    assert (raw, merged) == (1.135, 1.003)
    assert difference == pytest.approx(-11.63, abs=0.01)
    assert (bound, verdict) == (3.0, "OUTSIDE")
    assert rows["ss_hot", "band0_0p3_ghz"][4] == pytest.approx(100 * 0.018 / 3.5447)
    assert rows["ss_hot", "band0_0p3_ghz"][6] == "within"
    assert rows["ss_hot", "lc_mode_g_ms"][6] == "recorded"
    assert rows["ss_hot", "lc_mode_g_ms"][4] == pytest.approx(100 * (12.1 - 9.6) / 9.6)


def test_sign_follows_the_merge():
    assert merge_check.difference_pct(2.0, 2.1) == pytest.approx(5.0)
    assert merge_check.difference_pct(2.1, 2.0) == pytest.approx(-100 * 0.1 / 2.1)
    with pytest.raises(merge_check.CheckError):
        merge_check.difference_pct(0.0, 1.0)


@pytest.mark.parametrize("raw, merged, verdict", [
    (3.0, 3.0297, "within"),
    (3.0, 2.9703, "within"),
    (3.0, 3.0303, "OUTSIDE"),
    (3.0303, 3.0, "within"),
    (3.0, 2.9697, "OUTSIDE"),
])
def test_frequency_bound_edges(tmp_path, raw, merged, verdict):
    for netlist, value in (("raw", raw), ("merged", merged)):
        for bench in ("tune_ends", "gm"):
            text = (CASE / f"{netlist}-{bench}-ss_hot.log").read_text()
            if bench == "tune_ends":
                text = text.replace("band7_1p2_ghz=2.6298", f"band7_1p2_ghz={value}")
                text = text.replace("band7_1p2_ghz=2.6312", f"band7_1p2_ghz={value}")
            (tmp_path / f"{netlist}-{bench}-ss_hot.log").write_text(text)
    rows = {row[1]: row for row in merge_check.compare(tmp_path, ["ss_hot"])}
    assert rows["band7_1p2_ghz"][6] == verdict


def test_exit_code_follows_the_verdict(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE), "ss_hot"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "OUTSIDE" in result.stdout
    text = (CASE / "merged-tune_ends-ss_hot.log").read_text().replace("band0_0p3_amplitude_v=1.003", "band0_0p3_amplitude_v=1.13")
    for path in CASE.iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "merged-tune_ends-ss_hot.log").write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "ss_hot"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("old, new", [
    ("band0_0p3_ghz=3.5447", "band0_0p3_ghz=nan"),
    ("band0_0p3_ghz=3.5447", "band0_0p3_ghz=fast"),
    ("band0_0p3_ghz=3.5447, ", ""),
    ("band0_0p3_ghz=3.5447", "band0_0p3_ghz 3.5447"),
    ("tune_ends ss_hot:", "tune_ends ff_hot:"),
])
def test_garbled_or_missing_figures_fail(tmp_path, old, new):
    for path in CASE.iterdir():
        (tmp_path / path.name).write_text(path.read_text())
    path = tmp_path / "raw-tune_ends-ss_hot.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(merge_check.CheckError):
        merge_check.compare(tmp_path, ["ss_hot"])


def test_missing_log_fails(tmp_path):
    for path in CASE.iterdir():
        if path.name != "merged-gm-ss_hot.log":
            (tmp_path / path.name).write_text(path.read_text())
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "ss_hot"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "merged-gm-ss_hot.log" in result.stderr
