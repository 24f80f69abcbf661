"""Tests of the logic bench's log parsing and of the VCO model it runs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench as bench

CASES = ROOT / "tests" / "cases"
TABLE = CASES / "logic_table_tt.txt"


def logic_log(cases=2, checks=3, failures=1, end=True):
    lines = ["band 0 at 0.75 V: 3473.700 MHz",
             "PASS count: band 4, one window 494, expected 493 +/- 1",
             "PASS search 3200.000 MHz (target 4096): band 3",
             "FAIL search 3000.000 MHz (target 3840): band 4"]
    lines += [f"nesvo_logic_tb: cases = {cases}", f"nesvo_logic_tb: checks = {checks}",
              f"nesvo_logic_tb: failures = {failures}"]
    if end:
        lines.append("nesvo_logic_tb: end")
    return "\n".join(lines) + "\n"


# Logic log
def test_logic_log_known_answer():
    result = bench.parse_logic_log(logic_log())
    assert (result["cases"], result["checks"], result["failures"]) == (2, 3, 1)
    assert result["failed"] == ["FAIL search 3000.000 MHz (target 3840): band 4"]


def test_logic_log_without_end_raises():
    with pytest.raises(bench.BenchError, match="did not reach its end"):
        bench.parse_logic_log(logic_log(end=False))


def test_logic_log_failures_must_match_fail_lines():
    with pytest.raises(bench.BenchError, match="FAIL lines"):
        bench.parse_logic_log(logic_log(failures=0))
    with pytest.raises(bench.BenchError, match="FAIL lines"):
        bench.parse_logic_log(logic_log(failures=2))


def test_logic_log_checks_must_match_printed_checks():
    with pytest.raises(bench.BenchError, match="checks printed"):
        bench.parse_logic_log(logic_log(checks=4))


def test_logic_log_garbled_or_missing_summary_raises():
    with pytest.raises(bench.BenchError, match="not a count"):
        bench.parse_logic_log(logic_log(failures="x"))
    text = logic_log().replace("nesvo_logic_tb: checks = 3\n", "")
    with pytest.raises(bench.BenchError, match="'checks'"):
        bench.parse_logic_log(text)
    with pytest.raises(bench.BenchError):
        bench.parse_logic_log("")


def test_logic_log_without_cases_raises():
    text = "nesvo_logic_tb: cases = 0\nnesvo_logic_tb: checks = 0\n" \
           "nesvo_logic_tb: failures = 0\nnesvo_logic_tb: end\n"
    with pytest.raises(bench.BenchError, match="no case"):
        bench.parse_logic_log(text)


# Reset log
def test_reset_log_known_answer():
    text = "in reset: outputs 0110xxxx\nnesvo_reset_tb: unknown_outputs = 4\nnesvo_reset_tb: end\n"
    assert bench.parse_reset_log(text) == 4


def test_reset_log_missing_or_garbled_raises():
    with pytest.raises(bench.BenchError, match="end"):
        bench.parse_reset_log("nesvo_reset_tb: unknown_outputs = 0\n")
    with pytest.raises(bench.BenchError, match="unknown_outputs"):
        bench.parse_reset_log("nesvo_reset_tb: end\n")
    with pytest.raises(bench.BenchError, match="not a count"):
        bench.parse_reset_log("nesvo_reset_tb: unknown_outputs = -1\nnesvo_reset_tb: end\n")


# Case files
def test_case_table_reads_the_one_table_line():
    assert bench.case_table("# sweep\ntable logic_table_tt.txt\nsearch 3000\n", "x") \
        == "logic_table_tt.txt"


def test_case_table_missing_doubled_or_garbled_raises():
    with pytest.raises(bench.BenchError, match="exactly one"):
        bench.case_table("search 3000\n", "x")
    with pytest.raises(bench.BenchError, match="exactly one"):
        bench.case_table("table a.txt\ntable b.txt\n", "x")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.case_table("table\n", "x")


def test_case_files_leave_tables_out(tmp_path):
    for name in ("logic_b.txt", "logic_a.txt", "logic_table_tt.txt", "model_x.txt"):
        (tmp_path / name).write_text("")
    assert [path.name for path in bench.case_files(tmp_path)] == ["logic_a.txt", "logic_b.txt"]
    with pytest.raises(bench.BenchError, match="no logic case"):
        bench.case_files(tmp_path / "empty")


def test_every_case_file_names_a_table_that_exists():
    for path in bench.case_files(CASES):
        assert (CASES / bench.case_table(path.read_text(), path.name)).is_file()


def test_failing_tool_raises(tmp_path):
    with pytest.raises(bench.BenchError, match="exited with"):
        bench.run(["vvp", "-n", tmp_path / "missing.vvp"], tmp_path / "run.log")
    assert (tmp_path / "run.log").is_file()


# Model
@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    compiled = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(bench.MODEL),
                    str(CASES / "logic_model_probe.sv")], check=True, timeout=60)
    return compiled


def run_probe(compiled, table):
    return subprocess.run(["vvp", "-n", str(compiled), f"+nesvo_table={table}"],
                          capture_output=True, text=True, timeout=60)


def read_table(path):
    points, bands = [], {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "vtune":
            points = [float(value) for value in fields[1:]]
        if fields and fields[0] == "band":
            bands[int(fields[1])] = [float(value) for value in fields[5:]]
    return points, bands


def test_model_reproduces_the_table_and_stays_monotone(probe):
    result = run_probe(probe, TABLE)
    assert result.returncode == 0, result.stdout
    points, bands = read_table(TABLE)
    curves, exact = {}, {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in ("curve", "point"):
            sample = (float(fields[2]), float(fields[3]))
            (curves if fields[0] == "curve" else exact).setdefault(int(fields[1]), []).append(sample)
    assert sorted(curves) == sorted(exact) == list(range(8))
    for band, curve in curves.items():
        assert [point for point, _ in exact[band]] == pytest.approx(points)
        assert [freq for _, freq in exact[band]] == pytest.approx(bands[band], abs=1e-9)
        # falls from end to end, clamped outside the table
        freqs = [freq for _, freq in curve]
        assert all(later <= earlier + 1e-12 for earlier, later in zip(freqs, freqs[1:]))
        assert curve[0][1] == pytest.approx(bands[band][0], abs=1e-9)
        assert curve[-1][1] == pytest.approx(bands[band][-1], abs=1e-9)


def test_model_start_up_and_divider(probe):
    output = run_probe(probe, TABLE).stdout
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] in ("amplitude_off", "amplitude_t90", "div64_ghz"):
            values[fields[0]] = fields[1:]
    assert "probe end" in output
    assert float(values["amplitude_off"][0]) == 0.0
    assert int(values["amplitude_off"][2]) == 0
    amplitude, final = float(values["amplitude_t90"][0]), float(values["amplitude_t90"][2])
    assert amplitude == pytest.approx(0.9 * final, rel=0.01)
    measured, expected = float(values["div64_ghz"][0]), float(values["div64_ghz"][2])
    assert expected == pytest.approx(3.1678, abs=1e-6)
    assert measured == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("band 5 ", "# band 5 "), "band 5 missing"),
    (lambda text: text.replace(" 2.9322 ", " "), "has 5 frequencies"),
    (lambda text: text.replace("t90_ns", "t_ninety_ns"), "unknown token"),
    (lambda text: text.replace("freq_ghz 3.4833", "freq_ghz 3.48x3"), "not a number"),
    (lambda text: text.replace("vtune 0.3 0.4", "vtune 0.4 0.3"), "must rise"),
])
def test_model_refuses_a_bad_table(probe, tmp_path, edit, message):
    table = tmp_path / "table.txt"
    table.write_text(edit(TABLE.read_text()))
    result = run_probe(probe, table)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_model_refuses_a_missing_table(probe, tmp_path):
    result = run_probe(probe, tmp_path / "missing.txt")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
