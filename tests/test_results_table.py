import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table as rt  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "results_config.toml"
VALUES = CASES / "results_values.csv"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])


def lines_by_row(text):
    return {line.split("|")[1].strip().split()[0]: line for line in text.splitlines()[2:]}


def test_rows_follow_the_included_file_first():
    names = [row["name"] for row in rt.load_rows(CONFIG)]
    assert names == ["range_high", "power", "function", "search", "pushing"]


def test_known_table():
    rows = lines_by_row(rt.table(CONFIG, VALUES))
    assert "| 3.55 (ss_hot) | +0.15 |" in rows["range_high"]
    assert "| 3.67 |" in rows["range_high"] and "extracted core" in rows["range_high"]
    assert "| 12 (tt) | +1 |" in rows["power"]
    assert "| 1.985 (ss_cold) | +0.005 |" in rows["function"]
    assert "| 1 (ff_hot) | -1 **missed** |" in rows["search"]
    assert "model against the extracted core" in rows["search"]
    assert "(stretch)" in rows["pushing"] and "missed" not in rows["pushing"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    low = {"name": "low", "min": 3.4}
    high = {"name": "high", "max": 13}
    band = {"name": "band", "min": 1.98, "max": 2.02}
    found = [("tt", 3.6), ("ss_hot", 3.5)][::order]
    assert rt.worst(low, found) == ("ss_hot", 3.5)
    assert rt.worst(high, found) == ("tt", 3.6)
    assert rt.worst(band, [("a", 2.001), ("b", 1.985)][::order]) == ("b", 1.985)


def test_margin_sign():
    assert rt.margin({"min": 3.4}, 3.5) == pytest.approx(0.1)
    assert rt.margin({"min": 3.4}, 3.3) == pytest.approx(-0.1)
    assert rt.margin({"max": 13}, 12) == pytest.approx(1)
    assert rt.margin({"min": 1.98, "max": 2.02}, 2.015) == pytest.approx(0.005)


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        rt.table(CONFIG, tmp_path / "none.csv")


def test_row_without_value_fails(tmp_path):
    short = tmp_path / "values.csv"
    with open(VALUES) as source, open(short, "w") as target:
        target.writelines(line for line in source if not line.startswith("power,"))
    with pytest.raises(rt.TableError, match="power"):
        rt.table(CONFIG, short)


def test_garbled_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text(VALUES.read_text().replace("12,mW", "twelve,mW"))
    with pytest.raises(rt.TableError, match="unreadable"):
        rt.table(CONFIG, garbled)
    headless = tmp_path / "headless.csv"
    with open(headless, "w", newline="") as handle:
        csv.writer(handle).writerow(["name", "corner", "figure"])
    with pytest.raises(rt.TableError, match="columns"):
        rt.table(CONFIG, headless)
