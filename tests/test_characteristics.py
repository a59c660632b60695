import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characteristics"
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402
from characteristics import TableError  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]



def rows_by_name():
    return {row["name"]: row for row in characteristics.load_rows(CASES / "config.toml")}


def table_rows(text):
    """Each table row as its list of cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def test_rows_follow_the_include_first():
    names = [row["name"] for row in characteristics.load_rows(CASES / "config.toml")]
    assert names == ["gain_error", "ratio", "agreement", "switched"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(order):
    values = [("tt sample 1", 9.95), ("tt sample 2", 10.08), ("ss_hot sample 1", -9.97)]
    assert characteristics.least(values[::order]) == ("ss_hot sample 1", -9.97)
    assert characteristics.greatest(values[::order]) == ("tt sample 2", 10.08)


def test_typical_is_tt_or_the_mean_of_its_samples():
    assert characteristics.typical([("ss_hot", 5.0), ("tt", 2.0)]) == 2.0
    samples = [("tt sample 1", 1.0), ("ss_hot sample 1", 9.0), ("tt sample 2", 4.0)]
    assert characteristics.typical(samples) == 2.5
    assert characteristics.typical([("ss_hot", 5.0)]) is None


def test_cells_of_a_lone_value():
    assert characteristics.cells([("tt", 92.84)]) == ("", "92.84", "")
    assert characteristics.cells([("ss_hot", 79.3)]) == ("79.3 (ss_hot)", "not run at tt", "79.3 (ss_hot)")


def test_margin_of_each_side():
    ratio = rows_by_name()["ratio"]
    assert characteristics.margin(ratio, 10.08) == pytest.approx(0.02)
    assert characteristics.margin(ratio, 9.8) == pytest.approx(-0.1)


def test_conditions_name_where_a_row_runs_once():
    row = {"name": "supply", "about": "supply current at every corner"}
    assert characteristics.conditions(row, CORNERS) == "supply current at every corner"
    row = {"name": "supply", "about": "supply current", "corners": ["tt"]}
    assert characteristics.conditions(row, CORNERS) == "supply current, tt"
    row = {"name": "ratio", "samples": 30, "corners": ["tt", "ss_hot", "ff_cold"]}
    assert characteristics.conditions(row, CORNERS) == "30 mismatch samples at tt, ss_hot and ff_cold"


def test_spread_needs_two_samples():
    assert characteristics.spread([1.0, 2.0, 3.0]) == 1.0
    with pytest.raises(TableError, match="two samples"):
        characteristics.spread([1.0])


def test_table_of_a_run(case_copy):
    text = characteristics.table([CASES / "config.toml"], [case_copy(CASES / "run")])
    rows = {cells[0]: cells[1:] for cells in table_rows(text)}
    assert rows["gain_error"] == ["largest transimpedance error, every corner", "2 (tt)", "2",
                                  "14.6 (ss_hot)", "%", "at most 7", "schematic, dial_inpair extracted",
                                  "met"]
    assert rows["ratio"][:4] == ["3 mismatch samples at tt and ss_hot", "9.95 (tt sample 1)", "10.02",
                                 "10.08 (tt sample 2)"]
    assert rows["ratio"][5] == "9.9 to 10.1"
    assert rows["agreement"][-2:] == ["model, from block simulations", "missed"]
    assert rows["switched"][3] == "36 (ff_hot)" and rows["switched"][-1] == "stretch, missed"


def test_main_figures_of_a_run(case_copy):
    text = characteristics.table([CASES / "config.toml"], [case_copy(CASES / "run")])
    rows = {cells[0]: cells[1:] for cells in table_rows(text)}
    assert rows["Transimpedance, high range"][1:5] == ["0.85 (ff_cold)", "0.99", "1.15 (ss_hot)", "Mohm"]
    assert rows["Transimpedance, low range"][1:5] == ["85 (ff_cold)", "99", "115 (ss_hot)", "kohm"]
    assert rows["Output level (high_zero)"][1:5] == ["0.93 (ss_hot)", "0.97", "1.01 (ff_cold)", "V"]
    assert rows["Output level (low_100)"][1:4] == ["0.586 (ss_hot)", "0.674", "0.756 (ff_cold)"]
    assert "Output level (high_30)" not in rows


def test_printed_output_levels_replace_the_measures(case_copy):
    lines = characteristics.main_lines(case_copy(CASES / "levels_run"), CORNERS, "schematic")
    names = [line[0] for line in lines]
    assert names == ["Transimpedance, high range", "Transimpedance, low range",
                     "Output level (out_high_full_v)", "Output level (out_high_zero_v)"]
    assert lines[2][2:5] == ["0.585 (ss_hot)", "0.673", "0.673 (tt)"]


def test_input_offset_of_a_run(case_copy):
    lines = characteristics.offset_lines(case_copy(CASES / "run"), CORNERS, "schematic")
    rows = {line[0]: line[1:] for line in lines}
    assert "3 samples a corner" in rows["Input offset"][0]
    assert rows["Input offset"][1:4] == ["-2 (ss_hot sample 1)", "1.833", "3 (tt sample 3)"]
    assert rows["Input offset, mean of the samples"][1:4] == ["-0.25 (ss_hot)", "1.833", "1.833 (tt)"]
    # phase a spreads more at tt and phase b at ss_hot
    assert rows["Input offset, standard deviation of the samples"][1:4] == ["1 (tt)", "1", "2 (ss_hot)"]


@pytest.mark.parametrize("run, message", [
    ("short_run", "main at tt: no figure gain_low_kohm"),
    ("garbled_run", "gain_high_mohm is not a number"),
    ("unknown_corner_run", "warm is not a corner"),
    ("no_such_run", "missing"),
])
def test_bad_main_run_fails(run, message, case_copy):
    with pytest.raises(TableError, match=message):
        characteristics.main_lines(case_copy(CASES / run), CORNERS, "schematic")


def test_run_without_offsets_fails(case_copy):
    with pytest.raises(TableError, match="ratio at tt sample 1: no figure input_offset_b_mv"):
        characteristics.offset_lines(case_copy(CASES / "short_run"), CORNERS, "schematic")
    with pytest.raises(TableError, match="missing .*garbled_run/spec/ratio"):
        characteristics.offset_lines(case_copy(CASES / "garbled_run"), CORNERS, "schematic")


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


def test_source_names_one_drawn_leaf_and_counts_several():
    assert characteristics.source("main.gain", {"schematic"}, ["dial_inpair"]) == \
        "schematic, dial_inpair extracted"
    assert characteristics.source("main.gain", {"schematic"}, ["dial_inpair", "dial_bias"]) == \
        "schematic, 2 drawn leaves extracted"
    assert characteristics.source("main.gain", {"schematic"}, []) == "schematic"
    assert characteristics.source("main.gain", {"layout"}, ["dial_inpair"]) == "extracted layout"
    assert characteristics.source("model.noise", {"schematic"}, ["dial_inpair"]) == \
        "model, from block simulations"


def test_drawn_cells_skip_a_cell_without_layout():
    loaded = {"cell": [{"name": "dial_inpair", "layout": "build/gds/dial_inpair.gds"},
                       {"name": "dial_clamp"}]}
    assert characteristics.drawn_cells(loaded) == ["dial_inpair"]
