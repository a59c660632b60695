import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characteristics"
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402
from characteristics import TableError  # noqa: E402


def rows_by_name():
    return {row["name"]: row for row in characteristics.load_rows(CASES / "config.toml")}


def test_rows_follow_the_include_first():
    names = [row["name"] for row in characteristics.load_rows(CASES / "config.toml")]
    assert names == ["gain_error", "ratio", "agreement", "switched"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_has_the_least_margin_in_either_order(order):
    ratio = rows_by_name()["ratio"]
    values = [("tt sample 1", 9.95, "s"), ("tt sample 2", 10.08, "s"), ("tt sample 3", 10.02, "s")]
    assert characteristics.worst(ratio, values[::order])[:2] == ("tt sample 2", 10.08)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lone_maximum(order):
    gain = rows_by_name()["gain_error"]
    values = [("ss_hot", 14.6, "s"), ("ff_cold", 3.5, "s")]
    assert characteristics.worst(gain, values[::order])[:2] == ("ss_hot", 14.6)


def test_table_of_a_run():
    text = characteristics.table([CASES / "config.toml"], [CASES / "run"])
    rows = text.split("   * - ")[2:]
    gain, ratio, agreement, switched = rows
    assert gain.split("\n     - ")[1:] == ["at most 7 %", "2", "14.6", "ss_hot",
                                           "schematic, dial_inpair extracted", "met\n"]
    assert "samples only" in ratio and "10.08" in ratio
    assert "model, from block simulations" in agreement and agreement.endswith("missed\n")
    assert switched.endswith("stretch, missed\n") and "36" in switched


@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "not a number"),
    ("values_wrong_header.csv", "unexpected header"),
    ("no_such_values.csv", "missing"),
])
def test_bad_values_fail(name, message):
    with pytest.raises(TableError, match=message):
        characteristics.load_values(CASES / name)


def test_missing_report_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        characteristics.load_status(tmp_path / "report.json")


def test_row_without_status_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        (CASES / "run" / "spec" / "values.csv").read_text())
    (tmp_path / "report.json").write_text('{"checks": {"spec": {"items": []}}}')
    with pytest.raises(TableError, match="no status for row gain_error"):
        characteristics.table([CASES / "config.toml"], [tmp_path])
