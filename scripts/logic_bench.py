#!/usr/bin/env python3
"""Logic bench: the band search RTL on the VCO model over the logic cases, and its reset test."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "nesvo_model.sv"
RTL = ROOT / "rtl" / "nesvo_band_search.sv"
LOGIC_TB = ROOT / "tb" / "nesvo_logic_tb.sv"
RESET_TB = ROOT / "tb" / "nesvo_reset_tb.sv"
CASES = ROOT / "tests" / "cases"
TIME_LIMIT_S = 600


class BenchError(Exception):
    """A run that failed, or a log that does not read as expected."""


def case_files(folder):
    """Case files in order, leaving out the model tables that they name."""
    files = sorted(path for path in folder.glob("logic_*.txt")
                   if not path.name.startswith("logic_table_"))
    if not files:
        raise BenchError(f"no logic case files in {folder}")
    return files


def case_table(text, name):
    """The one model table that a case file names on its 'table' line."""
    tables = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "table":
            if len(fields) != 2:
                raise BenchError(f"{name}: cannot read table line '{line}'")
            tables.append(fields[1])
    if len(tables) != 1:
        raise BenchError(f"{name}: needs exactly one table line, has {len(tables)}")
    return tables[0]


def _summary(text, bench, key):
    found = re.findall(rf"^{bench}: {key} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{bench}: expected one '{key}' line, found {len(found)}")
    if not found[0].isdigit():
        raise BenchError(f"{bench}: '{key}' is not a count: {found[0]}")
    return int(found[0])


def _ended(text, bench):
    if not re.search(rf"^{bench}: end\s*$", text, re.MULTILINE):
        raise BenchError(f"{bench}: the testbench did not reach its end")


def parse_logic_log(text):
    """Cases, checks and failures of one logic testbench run; every failure is a FAIL line."""
    _ended(text, "nesvo_logic_tb")
    result = {key: _summary(text, "nesvo_logic_tb", key) for key in ("cases", "checks", "failures")}
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    passed = [line for line in text.splitlines() if line.startswith("PASS ")]
    if len(failed) != result["failures"]:
        raise BenchError(f"nesvo_logic_tb: {len(failed)} FAIL lines against "
                         f"failures = {result['failures']}")
    if len(failed) + len(passed) != result["checks"]:
        raise BenchError(f"nesvo_logic_tb: {len(failed) + len(passed)} checks printed against "
                         f"checks = {result['checks']}")
    if result["cases"] == 0:
        raise BenchError("nesvo_logic_tb: no case was run")
    result["failed"] = failed
    return result


def parse_reset_log(text):
    """Output bits left at X or Z by the reset testbench."""
    _ended(text, "nesvo_reset_tb")
    return _summary(text, "nesvo_reset_tb", "unknown_outputs")


def run(command, log):
    """Runs one tool, keeps its output in the log file and returns its standard output."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                                timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran over {TIME_LIMIT_S} s") from error
    log.write_text(f"$ {' '.join(map(str, command))}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    # Search on the model
    logic_vvp = folder / "nesvo_logic_tb.vvp"
    run(["iverilog", "-g2012", "-o", logic_vvp, MODEL, RTL, LOGIC_TB],
        folder / "nesvo_logic_tb.compile.log")
    failures = 0
    for path in case_files(CASES):
        table = CASES / case_table(path.read_text(), path.name)
        if not table.is_file():
            raise BenchError(f"{path.name}: table {table} is missing")
        output = run(["vvp", "-n", logic_vvp, f"+nesvo_table={table}", f"+cases={path}"],
                     folder / f"{path.stem}.log")
        result = parse_logic_log(output)
        for line in result["failed"]:
            print(f"{path.stem}: {line}")
        print(f"{path.stem}: {result['cases']} cases, {result['checks']} checks, "
              f"{result['failures']} failed")
        failures += result["failures"]

    # Reset test
    reset_vvp = folder / "nesvo_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", reset_vvp, RTL, RESET_TB],
        folder / "nesvo_reset_tb.compile.log")
    unknown = parse_reset_log(run(["vvp", "-n", reset_vvp], folder / "nesvo_reset_tb.log"))

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
