"""Tests of the flow bench's report parser on excerpts of OpenSTA and OpenROAD output."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import nesvo_measure as measure  # noqa: E402
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_report.py"

spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)


def run_report(slow, fast, route):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--slow", str(slow), "--fast", str(fast), "--route", str(route)],
        capture_output=True, text=True, cwd=ROOT, timeout=60)
    figures = measure.printed_figures(result.stdout)
    return result.returncode, figures, result.stderr


def test_known_slacks():
    assert flow_report.corner_slacks(CASES / "flow_sta_fast.rpt", "fast") == (13.035, 0.084)


@pytest.mark.parametrize("name, worst", [
    ("flow_sta_slow_setup_worse.rpt", 0.412),
    ("flow_sta_slow_hold_worse.rpt", -0.021),
])
def test_worst_of_setup_and_hold(name, worst):
    code, figures, _ = run_report(CASES / name, CASES / "flow_sta_fast.rpt", CASES / "flow_route_clean.log")
    assert code == 0
    assert figures["slack_slow_ns"] == pytest.approx(worst)
    assert figures["slack_fast_ns"] == pytest.approx(0.084)
    assert figures["violations"] == 0


def test_violations_add_drc_and_antenna_nets():
    code, figures, _ = run_report(CASES / "flow_sta_slow_setup_worse.rpt", CASES / "flow_sta_fast.rpt",
                                  CASES / "flow_route_dirty.log")
    assert code == 0
    assert figures["violations"] == 5


def test_corners_swapped_fail():
    code, figures, error = run_report(CASES / "flow_sta_fast.rpt", CASES / "flow_sta_slow_setup_worse.rpt",
                                      CASES / "flow_route_clean.log")
    assert code != 0
    assert not figures
    assert "slow corner" in error


@pytest.mark.parametrize("name", ["flow_sta_unclocked.rpt", "flow_sta_untimed.rpt"])
def test_untimed_paths_raise(name):
    corner = "fast" if "unclocked" in name else "slow"
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(CASES / name, corner)


def test_missing_report_fails(tmp_path):
    code, figures, error = run_report(tmp_path / "slow.rpt", CASES / "flow_sta_fast.rpt",
                                      CASES / "flow_route_clean.log")
    assert code != 0
    assert not figures
    assert "missing report" in error


def test_empty_report_raises(tmp_path):
    empty = tmp_path / "route_check.log"
    empty.write_text("")
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(empty)


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.084", ""),
    ("worst slack min 0.084", "worst slack min 0.08.4"),
    ("worst slack max 13.035", "worst slack max 13.035\nworst slack max 2.000"),
])
def test_garbled_slack_raises(tmp_path, old, new):
    text = (CASES / "flow_sta_fast.rpt").read_text()
    assert old in text
    report = tmp_path / "fast.rpt"
    report.write_text(text.replace(old, new))
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks(report, "fast")


@pytest.mark.parametrize("old, new", [
    ("final drc markers 0", ""),
    ("final drc markers 0", "final drc markers -1"),
    ("[INFO ANT-0002] Found 0 net violations.", ""),
    ("[INFO ANT-0001] Found 0 pin violations.", "[INFO ANT-0001] Found 2 pin violations."),
])
def test_garbled_route_check_raises(tmp_path, old, new):
    text = (CASES / "flow_route_clean.log").read_text()
    assert old in text
    log = tmp_path / "route_check.log"
    log.write_text(text.replace(old, new))
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(log)
