"""Tests of the model bench's table, readings and search figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import nesvo_model_table as mt  # noqa: E402
from nesvo_measure import MeasurementError, MeasurementVoid  # noqa: E402

CASES = HERE / "cases"


def centre_of(table):
    # the round-number case table falls 300 MHz per volt, so 0.75 V is 135 MHz under 0.3 V
    return {band: mt.table_frequency(table, band, 0.3) - 135e6 for band in mt.BANDS}


def search(target, before=3, after=4, fault=False, timeout=False, held=None):
    return {"target": target, "before": before, "after": after, "fault": fault,
            "timeout": timeout, "held": held or [0] * 8}


# table file

def test_case_table_reads():
    table = mt.read_table(CASES / "model_table.txt")
    assert table["vtune"] == [0.3, 0.4, 0.5, 0.6, 0.9, 1.2]
    assert table["t90_ns"] == 8.5
    assert table["bands"][3]["amp_v"] == 1.25
    assert table["bands"][7]["freq_ghz"][-1] == 2.63
    assert mt.table_frequency(table, 2, 0.9) == pytest.approx(3.22e9)


def test_table_round_trip(tmp_path):
    bands = {band: (1.0 + 0.01 * band, [3.6 - 0.1 * band - 0.01 * index for index in range(6)])
             for band in mt.BANDS}
    path = tmp_path / "table.txt"
    mt.write_table(path, mt.TABLE_VTUNE, 9.87, bands, "two\nlines")
    table = mt.read_table(path)
    assert table["vtune"] == list(mt.TABLE_VTUNE)
    assert table["t90_ns"] == pytest.approx(9.87)
    for band in mt.BANDS:
        assert table["bands"][band]["amp_v"] == pytest.approx(bands[band][0])
        assert table["bands"][band]["freq_ghz"] == pytest.approx(bands[band][1], abs=1e-9)
    assert path.read_text().startswith("# two\n# lines\nvtune 0.3 0.4 0.5 0.6 0.9 1.2\n")


def test_short_band_line_fails():
    with pytest.raises(MeasurementError, match="5 frequencies for 6"):
        mt.read_table(CASES / "model_table_short_band.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("band 5 amp_v", "# band 5 amp_v"), "no line for band"),
    (lambda text: text.replace("t90_ns 8.5", "t90 8.5"), "unknown token"),
    (lambda text: text.replace("t90_ns 8.5\n", ""), "t90_ns line missing"),
    (lambda text: text.replace("band 6 amp_v", "band 5 amp_v"), "given twice"),
    (lambda text: text.replace("band 6 amp_v", "band 8 amp_v"), "not 0 to 7"),
    (lambda text: text.replace("0.5 0.6", "0.6 0.5"), "rising"),
    (lambda text: text.replace("3.37", "3.3q"), "not a number"),
    (lambda text: text.replace("amp_v 1.20", "amp 1.20"), "band line"),
    (lambda text: text.replace("3.37", "nan"), "not finite"),
])
def test_garbled_table_fails(change, message):
    text = (CASES / "model_table.txt").read_text()
    with pytest.raises(MeasurementError, match=message):
        mt.parse_table(change(text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        mt.read_table(tmp_path / "none.txt")


def test_write_refuses_bad_input(tmp_path):
    bands = {band: (1.0, [3.0] * 6) for band in range(7)}
    with pytest.raises(MeasurementError, match="need 0 to 7"):
        mt.format_table(mt.TABLE_VTUNE, 9.0, bands)
    bands[7] = (1.0, [3.0] * 5)
    with pytest.raises(MeasurementError, match="band 7 has 5"):
        mt.format_table(mt.TABLE_VTUNE, 9.0, bands)
    bands[7] = (1.0, [3.0] * 6)
    with pytest.raises(MeasurementError, match="rise"):
        mt.format_table((0.3, 0.6, 0.5, 0.7, 0.9, 1.2), 9.0, bands)


# leave one out

def test_drop_point_keeps_the_others():
    table = mt.read_table(CASES / "model_table.txt")
    vtune, t90_ns, bands = mt.drop_point(table, 0.6)
    assert vtune == [0.3, 0.4, 0.5, 0.9, 1.2]
    assert t90_ns == 8.5
    assert bands[2] == (1.30, [3.40, 3.37, 3.34, 3.22, 3.13])
    assert mt.parse_table(mt.format_table(vtune, t90_ns, bands))["vtune"] == vtune


@pytest.mark.parametrize("volts, message", [(0.3, "end point"), (1.2, "end point"),
                                            (0.75, "no point")])
def test_drop_point_refuses(volts, message):
    table = mt.read_table(CASES / "model_table.txt")
    with pytest.raises(MeasurementError, match=message):
        mt.drop_point(table, volts)


# figures

def test_counts():
    assert mt.SINGLE_COUNT_HZ == 6.25e6
    assert mt.EIGHT_COUNT_HZ == 0.78125e6


def test_targets():
    targets = mt.target_codes()
    assert len(targets) == 17
    assert targets[0] == (3.0e9, 3840)
    assert targets[8] == (3.2e9, 4096)
    assert targets[-1] == (3.4e9, 4352)
    assert targets[1] == (3.025e9, 3872)


def test_error_sign_and_worst_in_both_orders():
    assert mt.error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert mt.error_pct(99.0, 100.0) == pytest.approx(-1.0)
    pairs = [("a", 101.0, 100.0), ("b", 97.0, 100.0)]
    assert mt.worst_error(pairs) == (pytest.approx(3.0), "b")
    assert mt.worst_error(reversed(pairs)) == (pytest.approx(3.0), "b")
    with pytest.raises(MeasurementError):
        mt.worst_error([])
    with pytest.raises(MeasurementError):
        mt.error_pct(1.0, 0.0)


def test_nearest_band_both_sides():
    centre = {0: 3.3e9, 1: 3.2e9, 2: 3.1e9}
    assert mt.nearest_band(centre, 3.24e9) == 1
    assert mt.nearest_band(centre, 3.26e9) == 0
    assert mt.nearest_band(centre, 3.14e9) == 2


def test_nearest_choice_is_no_miss():
    table = mt.read_table(CASES / "model_table.txt")
    centre = centre_of(table)
    assert mt.judge_search(search(4096, after=3), 3.2e9, centre, table) == []


@pytest.mark.parametrize("above", [True, False])
def test_eight_window_tolerance(above):
    # bands 3 and 4 at 3.165 and 3.065 GHz; a target just off their midpoint, on either side
    table = mt.read_table(CASES / "model_table.txt")
    centre = centre_of(table)
    held = [0, 0, 0, 3140, 3140, 0, 0, 0]
    sign = 1 if above else -1
    nearer, farther = (3, 4) if above else (4, 3)
    inside = 3.115e9 + sign * 0.3e6
    outside = 3.115e9 + sign * 0.45e6
    assert mt.judge_search(search(0, after=farther, held=held), inside, centre, table) == []
    reasons = mt.judge_search(search(0, after=farther, held=held), outside, centre, table)
    assert len(reasons) == 1 and f"band {nearer} is nearer by 0.900 MHz" in reasons[0]


def test_single_window_tolerance():
    # band 5 was rejected by one window while 3 and 4 were compared over eight
    table = mt.read_table(CASES / "model_table.txt")
    centre = centre_of(table)
    held = [0, 0, 0, 3140, 3140, 660, 0, 0]
    assert mt.judge_search(search(0, after=4, held=held), 3.0125e9, centre, table) == []
    reasons = mt.judge_search(search(0, after=4, held=held), 3.0085e9, centre, table)
    assert len(reasons) == 1 and "one count is 6.25 MHz" in reasons[0]


def test_code_seven_uses_single_window():
    table = mt.read_table(CASES / "model_table.txt")
    centre = centre_of(table)
    held = [0, 0, 0, 660, 0, 660, 660, 2740]
    # band 6 (2.865 GHz) nearer than 7 (2.765 GHz) by 5 MHz, under a single window's count
    assert mt.judge_search(search(0, after=7, held=held), 2.8175e9, centre, table) == []
    assert mt.judge_search(search(0, after=7, held=held), 2.8215e9, centre, table) != []


def test_target_outside_chosen_range_misses():
    # band 4 is nearest at 0.75 V for 3.1 GHz, but a table whose band 4 stops at 3.09 GHz
    # cannot reach it at either tuning end
    text = (CASES / "model_table.txt").read_text().replace(
        "band 4 amp_v 1.20 freq_ghz 3.20 3.17 3.14 3.11 3.02 2.93",
        "band 4 amp_v 1.20 freq_ghz 3.09 3.08 3.07 3.06 3.03 3.00")
    table = mt.parse_table(text)
    centre = centre_of(mt.read_table(CASES / "model_table.txt"))
    reasons = mt.judge_search(search(0, after=4), 3.1e9, centre, table)
    assert len(reasons) == 1 and "outside band 4's range" in reasons[0]
    assert mt.band_range(table, 4) == (pytest.approx(3.00e9), pytest.approx(3.09e9))


def test_fault_timeout_and_unknown_band_miss():
    table = mt.read_table(CASES / "model_table.txt")
    centre = centre_of(table)
    assert "fault" in mt.judge_search(search(0, after=4, fault=True), 3.2e9, centre, table)
    assert mt.judge_search(search(0, timeout=True), 3.2e9, centre, table) != []
    assert mt.judge_search(search(0, after=None), 3.2e9, centre, table) != []


def test_search_misses_counts_and_checks_codes():
    table = mt.read_table(CASES / "model_table.txt")
    centre = centre_of(table)
    targets = [(3.2e9, 4096), (3.3e9, 4224)]
    searches = [search(4096, after=3), search(4224, after=3)]
    count, verdicts = mt.search_misses(searches, targets, centre, table)
    assert count == 1 and verdicts[0] == [] and verdicts[1]
    with pytest.raises(MeasurementError, match="2 targets"):
        mt.search_misses(searches[:1], targets, centre, table)
    with pytest.raises(MeasurementError, match="where 4224"):
        mt.search_misses([searches[0], search(4100)], targets, centre, table)


# testbench output

def test_testbench_output_parses():
    points, searches = mt.parse_testbench((CASES / "model_testbench.log").read_text())
    assert mt.model_frequency(points, 3, 0.75) == 3.255e9
    assert points[(4, 0.3)] is None
    with pytest.raises(MeasurementError, match="no clock"):
        mt.model_frequency(points, 4, 0.3)
    with pytest.raises(MeasurementError, match="no reading"):
        mt.model_frequency(points, 5, 0.75)
    assert searches[0] == {"target": 4096, "before": 3, "after": 4, "fault": False,
                           "timeout": False, "held": [0, 0, 3139, 3140, 660, 0, 0, 0]}
    assert searches[1]["after"] is None and searches[1]["fault"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tb done\n", ""), "did not finish"),
    (lambda text: text.replace("freq_hz=3.155", "freq=3.155"), "unparsed"),
    (lambda text: text.replace("held=0,0,3139,3140,660,0,0,0", "held=0,0,3139"), "unparsed"),
    (lambda text: text.replace("band=4 vtune=0.750000", "band=3 vtune=0.750000"), "read twice"),
    (lambda text: text + "tb point band=1 vtune=0.3 none\n", "after 'tb done'"),
])
def test_garbled_testbench_output_fails(change, message):
    text = (CASES / "model_testbench.log").read_text()
    with pytest.raises(MeasurementError, match=message):
        mt.parse_testbench(change(text))


# transistor readings

def wrdata(path, names, columns):
    body = "\n".join(" ".join(f"{value: .12e}" for value in row) for row in np.column_stack(columns))
    path.write_text(" " + " ".join(names) + "\n" + body + "\n")


def staircase(tmp_path, code, freqs, amplitudes):
    # one sine per level, phase continuous, on a 2 ps grid
    step = 1e-9 * model_bench.STEP_NS
    t = np.arange(0.0, len(freqs) * step + 1e-13, 2e-12)
    level = np.minimum((t / step).astype(int), len(freqs) - 1)
    phase = 2 * np.pi * np.cumsum(np.asarray(freqs)[level]) * 2e-12
    half = 0.5 * np.asarray(amplitudes)[level] * np.sin(phase)
    vtune = np.asarray(model_bench.STEPS)[level]
    wrdata(tmp_path / f"band_{code}.dat", ["time", "v(xdut.outp)", "v(xdut.outn)", "v(vtune)"],
           [t, 1.5 + half, 1.5 - half, vtune])


def test_band_readings_take_each_level(tmp_path):
    freqs = [3.30e9, 3.28e9, 3.25e9, 3.21e9, 3.16e9, 3.10e9, 3.00e9]
    staircase(tmp_path, 2, freqs, [1.2] * 7)
    readings = model_bench.band_readings(tmp_path, 2)
    assert list(readings) == list(model_bench.STEPS)
    for volts, freq in zip(model_bench.STEPS, freqs):
        assert readings[volts]["freq_hz"] == pytest.approx(freq, rel=2e-4)
        assert readings[volts]["amplitude"] == pytest.approx(1.2, rel=0.01)
        assert readings[volts]["vtune"] == pytest.approx(volts, abs=1e-6)


def test_band_reading_voids_a_dying_level(tmp_path):
    staircase(tmp_path, 5, [3.2e9] * 7, [1.2, 1.2, 1.2, 1.2, 0.1, 1.2, 1.2])
    with pytest.raises(MeasurementVoid, match="band 5 at 0.75 V"):
        model_bench.band_readings(tmp_path, 5)


def test_short_run_fails(tmp_path):
    staircase(tmp_path, 1, [3.2e9] * 6, [1.2] * 6)
    with pytest.raises(MeasurementError, match="before the end"):
        model_bench.band_readings(tmp_path, 1)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model_bench.band_readings(tmp_path, 0)


def test_staircase_source():
    text = model_bench.fixture(True)
    line = next(line for line in text.splitlines() if line.startswith("vtn "))
    assert line == ("vtn vtn 0 pwl(0 0.3 12n 0.3 12.1n 0.4 24n 0.4 24.1n 0.5 36n 0.5 36.1n 0.6 "
                    "48n 0.6 48.1n 0.75 60n 0.75 60.1n 0.9 72n 0.9 72.1n 1.2 84n 1.2)")
    assert "rtn vtn vtune 1k" in text
    assert "vtn vtn 0 {vtune_v}" in model_bench.fixture(False)


def test_fixture_without_tuning_source_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "fixture.sp").write_text("* fixture\nrtn vtn vtune 1k\n")
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match="no single line"):
        model_bench.fixture(True)


# model and search in Icarus

def test_model_reads_back_its_table(tmp_path):
    binary = model_bench.compile_testbench(tmp_path)
    plan = ["point 4 0.3", "point 4 0.75", "point 4 1.2", "search 4096"]
    points, searches = model_bench.run_testbench(tmp_path, binary, CASES / "model_table.txt",
                                                 plan, "case")
    assert mt.model_frequency(points, 4, 0.3) == pytest.approx(3.20e9, rel=1e-6)
    assert mt.model_frequency(points, 4, 1.2) == pytest.approx(2.93e9, rel=1e-6)
    assert mt.model_frequency(points, 4, 0.75) == pytest.approx(3.065e9, rel=1e-6)
    assert searches[0]["after"] == 3 and not searches[0]["fault"]


def test_garbled_plan_fails(tmp_path):
    binary = model_bench.compile_testbench(tmp_path)
    with pytest.raises(MeasurementError, match="exited with"):
        model_bench.run_testbench(tmp_path, binary, CASES / "model_table.txt",
                                  ["point 4 0.3", "jump 3"], "garbled")
