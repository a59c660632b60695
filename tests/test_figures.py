import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "figures"
sys.path.insert(0, str(ROOT / "tools"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def test_echo_lines_are_read_in_order():
    assert figures.read_figures(CASES / "main_run.txt") == [
        ("error_high_30_pct", -1.2517), ("gain_high_mohm", 0.990207), ("gain_low_kohm", 98.8342),
        ("out_high_zero_v", 0.971214), ("input_offset_a_mv", -1.58), ("ratio", 9.98),
        ("gain_error_pct", 2.00834)]


def test_measures_are_read_when_asked():
    read = dict(figures.read_figures(CASES / "main_run.txt", measures=True))
    assert read["high_zero"] == 0.971214
    assert read["high_100"] == 0.674152
    assert "TEMP" not in read and len(read) == 9


@pytest.mark.parametrize("name, value, shown", [
    ("gain_error_pct", 2.00834, "gain_error_pct = 2.01 %"),
    ("gain_high_mohm", 0.990207, "gain_high_mohm = 0.99 Mohm"),
    ("gain_low_kohm", 98.8342, "gain_low_kohm = 98.8 kohm"),
    ("out_high_zero_v", 0.971214, "out_high_zero_v = 0.971 V"),
    ("input_offset_a_mv", -1.58, "input_offset_a_mv = -1.58 mV"),
    ("ripple_low_mvpp", 1.56, "ripple_low_mvpp = 1.56 mV pp"),
    ("ratio", 9.98, "ratio = 9.98"),
])
def test_figures_are_shown_with_their_units(name, value, shown):
    assert figures.show(name, value) == shown


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "garbled.txt:12: gain_high_mohm is not a number"),
    ("not_finite.txt", "gain_low_kohm is not finite"),
    ("no_figures.txt", "holds no figure"),
    ("no_such_run.txt", "is missing"),
])
def test_garbled_or_missing_log_fails(case, message):
    with pytest.raises(FigureError, match=message):
        figures.read_figures(CASES / case)


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "figures.py"), *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_prints_every_figure():
    result = run("--need", "gain_error_pct", str(CASES / "main_run.txt"))
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "error_high_30_pct = -1.25 %"
    assert result.stdout.splitlines()[-1] == "gain_error_pct = 2.01 %"
    assert len(result.stdout.splitlines()) == 7


def test_command_fails_without_a_needed_figure():
    result = run("--need", "gain_error_pct", str(CASES / "no_figures.txt"))
    assert result.returncode == 1 and "holds no figure" in result.stderr
    result = run("--need", "wake_up_us", str(CASES / "main_run.txt"))
    assert result.returncode == 1 and "no wake_up_us" in result.stderr
