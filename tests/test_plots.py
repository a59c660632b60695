import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

ZT = ["frequency", "zt_ohm"]
CELLS = ["dial_bias", "dial_inpair", "dial_clkdrv", "dial_feedback", "dial_filter", "dial_clamp"]


def test_wrdata_reads_its_columns():
    curve = plots.read_wrdata(CASES / "transimpedance_good.dat", ZT, (10, 1e7))
    assert curve["frequency"].tolist() == [10, 1e4, 1e7]
    assert curve["zt_ohm"].tolist() == [1e6, 7.07e5, 50]


@pytest.mark.parametrize("case, message", [
    ("transimpedance_bad_header.dat", "header"),
    ("transimpedance_short_row.dat", ":3: 1 fields, expected 2"),
    ("transimpedance_not_number.dat", ":3: not a number"),
    ("transimpedance_cut.dat", "runs from 10 to 100000"),
    ("transimpedance_reordered.dat", "does not rise"),
    ("no_such_file.dat", "is missing"),
])
def test_wrdata_garbled_or_missing_fails(case, message):
    with pytest.raises(plots.DataError, match=message):
        plots.read_wrdata(CASES / case, ZT, (10, 1e7))


def test_transfer_joins_real_and_imaginary():
    frequency, gain = plots.read_transfer(CASES / "transfer_good.txt", (10, 1e7))
    assert frequency.tolist() == [1, 1e4, 1e7]
    assert gain.tolist() == [-1e6, -5e5 + 5e5j, 30 - 40j]
    assert np.abs(gain)[2] == 50


@pytest.mark.parametrize("case, message", [
    ("transfer_real_only.txt", "expected the frequency and the real and imaginary v\\(out\\)"),
    ("transimpedance_good.dat", "header"),
    ("no_such_transfer.txt", "is missing"),
])
def test_transfer_garbled_or_missing_fails(case, message):
    with pytest.raises(plots.DataError, match=message):
        plots.read_transfer(CASES / case, (10, 1e7))


def test_noise_csv_reads_its_columns():
    noise = plots.read_noise_csv(CASES / "noise_good.csv")
    assert noise["frequency_hz"].tolist() == [1, 100, 1e4]
    assert noise["phase_a_a_per_rthz"].tolist() == [2e-12, 4e-13, 2.5e-13]
    assert noise["phase_b_a_per_rthz"].tolist() == [3e-12, 5e-13, 2.6e-13]
    assert noise["switched_a_per_rthz"].tolist() == [1.5e-12, 3.5e-13, 2.4e-13]


@pytest.mark.parametrize("case, message", [
    ("noise_swapped_header.csv", "header"),
    ("noise_empty_field.csv", ":3: not a number"),
    ("noise_negative.csv", "switched_a_per_rthz holds a value that is not positive"),
    ("noise_header_only.csv", "0 rows of data"),
    ("no_such_file.csv", "is missing"),
])
def test_noise_csv_garbled_or_missing_fails(case, message):
    with pytest.raises(plots.DataError, match=message):
        plots.read_noise_csv(CASES / case)


def test_netlist_note_names_the_extracted_block():
    note = plots.netlist_note(CASES / "sim_good.txt", CELLS)
    assert note == "dial_inpair extracted, other blocks schematic"


@pytest.mark.parametrize("case, message", [
    ("sim_no_netlists.txt", "no netlist report"),
    ("sim_unknown_cell.txt", "dial_missing not among the library cells"),
    ("no_such_file.log", "is missing"),
])
def test_netlist_note_fails_on_an_unread_log(case, message):
    with pytest.raises(plots.DataError, match=message):
        plots.netlist_note(CASES / case, CELLS)


def test_config_follows_its_include():
    config = plots.load_config("tests/cases/plots/config_with_model.toml")
    assert [bench["name"] for bench in config["bench"]] == ["ripple", "model"]
    assert config["cells"] == CELLS
    assert plots.corner_note(config, "tt") == "tt (1.8 V, 27 C)"
    with pytest.raises(plots.DataError, match="corner ss_cold is not in the configuration"):
        plots.corner_note(config, "ss_cold")


@pytest.mark.parametrize("case, message", [
    ("config_garbled.toml", "config_garbled.toml: "),
    ("no_such_config.toml", "is missing"),
])
def test_config_garbled_or_missing_fails(case, message):
    with pytest.raises(plots.DataError, match=message):
        plots.load_config(f"tests/cases/plots/{case}")


def test_value_at_interpolates_on_log_frequency():
    frequency = np.array([10.0, 1e3, 1e5])
    values = np.array([40.0, 20.0, 0.0])
    assert plots.value_at(frequency, values, 100) == pytest.approx(30)
    assert plots.value_at(frequency, values, 1e4) == pytest.approx(10)


def test_ripple_is_taken_about_the_time_weighted_mean():
    # a ramp from 0 to 3 mV above 1 V inside the window, sampled densely in its
    # first third, so that a plain mean of the samples would read low
    time = np.concatenate((np.linspace(0, 0.5e-6, 501), np.linspace(0.6e-6, 1e-6, 5)))
    value = 1.0 + (-1e-3 + 4e-3 * time / 1e-6)
    window_time, deviation, mean = plots.ripple_about_mean(time, value, 0.25e-6, 1e-6)
    assert mean == pytest.approx(1.0 + 1.5e-3, abs=1e-9)
    assert window_time[0] == 0.25e-6 and window_time[-1] == 1e-6
    assert deviation[0] == pytest.approx(-1.5e-3, abs=1e-9)
    assert deviation[-1] == pytest.approx(1.5e-3, abs=1e-9)
    assert np.ptp(deviation) == pytest.approx(3e-3, abs=1e-9)


def test_missing_run_fails_with_a_message():
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--runs", "tests/cases/plots/no_runs", "--label", "a test",
         "--log", "tests/cases/plots/sim_good.txt", "--out", "tests/cases/plots/no_runs"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 1
    assert "model_noise.csv is missing" in result.stderr
    assert not (CASES / "no_runs").exists()


def test_noise_totals_come_from_the_model_benchs_logs(case_copy):
    totals = plots.noise_totals(case_copy(CASES / "model_run"))
    assert totals["phase_a_a_per_rthz"] == pytest.approx(16.5419, rel=1e-9)
    assert totals["phase_b_a_per_rthz"] == pytest.approx(16.6021, rel=1e-9)
    assert totals["switched_a_per_rthz"] == 16.0002
    assert totals["duty_weighted"] == 16.572


@pytest.mark.parametrize("case, message", [
    ("model_run_no_total", "no in_total_1"),
    ("model_run_garbled", "noise_bench_pa is not a number"),
    ("model_run_disagrees", "is not the duty-weighted figure"),
    ("no_such_run", "is missing"),
])
def test_noise_totals_fail_on_a_bad_run(case, message, case_copy):
    with pytest.raises(plots.DataError, match=message):
        plots.noise_totals(case_copy(CASES / case))


def test_noise_limit_is_the_rows():
    config = plots.load_config("tests/cases/plots/config_with_model.toml")
    assert plots.noise_limit(config) == 50
    with pytest.raises(plots.DataError, match="no row noise_high"):
        plots.noise_limit({"spec": [{"name": "noise_high_margin", "max": 20}]})
    with pytest.raises(plots.DataError, match="noise_high has no max"):
        plots.noise_limit({"spec": [{"name": "noise_high", "min": 20}]})
