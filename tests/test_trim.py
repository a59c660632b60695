import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT / "bench"))

import trim  # noqa: E402
from trim import TrimError  # noqa: E402


# code arithmetic

def test_code_cancels_a_positive_offset_difference():
    code, step, clipped = trim.find_code(1.0, 1.0 + 31 * 0.2)
    assert code == -5
    assert step == pytest.approx(0.2)
    assert not clipped


def test_code_follows_the_sign_of_the_step():
    code, step, _ = trim.find_code(1.0, 1.0 - 31 * 0.2)
    assert code == 5
    assert step == pytest.approx(-0.2)


def test_half_the_step_doubles_the_code():
    assert trim.find_code(1.0, 1.0 + 31 * 0.1)[0] == -10
    assert trim.find_code(-1.0, -1.0 + 31 * 0.1)[0] == 10


def test_code_rounds_to_the_nearest():
    assert trim.find_code(0.29, 0.29 + 31 * 0.2)[0] == -1
    assert trim.find_code(0.31, 0.31 + 31 * 0.2)[0] == -2
    assert trim.find_code(-0.29, -0.29 + 31 * 0.2)[0] == 1


def test_code_is_clipped_and_says_so():
    assert trim.find_code(10.0, 10.0 + 31 * 0.2) == (-31, pytest.approx(0.2), True)
    assert trim.find_code(-10.0, -10.0 + 31 * 0.2) == (31, pytest.approx(0.2), True)


def test_known_code_other_than_31():
    assert trim.find_code(1.0, 1.0 + 16 * 0.25, known_code=16)[0] == -4


@pytest.mark.parametrize("untrimmed, known", [(1.0, 1.0), (math.nan, 1.0), (1.0, math.inf), ("1", 2.0)])
def test_a_search_that_cannot_decide_fails(untrimmed, known):
    with pytest.raises(TrimError):
        trim.find_code(untrimmed, known)


@pytest.mark.parametrize("code, bits", [
    (0, [0, 0, 0, 0, 0, 0]),
    (1, [1, 0, 0, 0, 0, 0]),
    (5, [1, 0, 1, 0, 0, 0]),
    (-5, [1, 0, 1, 0, 0, 1]),
    (16, [0, 0, 0, 0, 1, 0]),
    (31, [1, 1, 1, 1, 1, 0]),
    (-31, [1, 1, 1, 1, 1, 1]),
])
def test_pin_levels(code, bits):
    assert trim.code_bits(code) == bits


@pytest.mark.parametrize("code", [32, -32, 1.0])
def test_a_code_out_of_range_fails(code):
    with pytest.raises(TrimError):
        trim.code_bits(code)


# reading ngspice's echoes

def test_echoes_are_read_with_repeats():
    lines = ["ngspice 3 -> echo", "offset_mv = 1.25", "zero_mvpp = 0.4", "zero_mvpp = 0.5", "noise"]
    assert trim.read_echoes(lines) == {"offset_mv": [1.25], "zero_mvpp": [0.4, 0.5]}


@pytest.mark.parametrize("line", ["offset_mv = abc", "offset_mv = nan"])
def test_a_garbled_echo_fails(line):
    with pytest.raises(TrimError):
        trim.read_echoes([line])


def test_a_missing_figure_fails():
    with pytest.raises(TrimError):
        trim.need({"offset_mv": [1.0]}, "zero_mvpp")


# ngspice in pipe mode, on a divider whose answers are known

@pytest.fixture
def divider(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = tmp_path / "divider.sp"
    shutil.copy(CASES / "divider.sp", deck)
    spice = trim.Spice(deck, tmp_path)
    yield spice
    spice.close()


def test_pipe_mode_reads_an_operating_point_and_an_alter(divider):
    lines = divider.run(["op", "let out = v(out)", 'echo "out_v = $&out"'])
    assert trim.need(trim.read_echoes(lines), "out_v") == pytest.approx(0.6)
    lines = divider.run(["alter vin dc = 2.5", "op", "let out = v(out)", 'echo "out_v = $&out"'])
    assert trim.need(trim.read_echoes(lines), "out_v") == pytest.approx(1.0)


def test_pipe_mode_keeps_an_alterparam_across_a_reset(divider):
    lines = divider.run(["alterparam lower = 3k", "reset", "op", "let out = v(out)",
                         'echo "out_v = $&out"'])
    assert trim.need(trim.read_echoes(lines), "out_v") == pytest.approx(0.75)


def test_an_ngspice_error_fails(divider):
    with pytest.raises(TrimError):
        divider.run(["let out = v(nonexistent)"])


def test_a_code_reaches_the_trim_sources(divider):
    trim.set_code(divider, -5, 1.8)
    lines = divider.run(["op", "let low = v(trim0_pin)", "let sign = v(trim5_pin)",
                         "let off = v(trim1_pin)", 'echo "low_v = $&low"', 'echo "sign_v = $&sign"',
                         'echo "off_v = $&off"'])
    figures = trim.read_echoes(lines)
    assert trim.need(figures, "low_v") == pytest.approx(1.8)
    assert trim.need(figures, "sign_v") == pytest.approx(1.8)
    assert trim.need(figures, "off_v") == pytest.approx(0.0)


def test_a_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main(["trim.py", "offset"]) == 1


def test_an_unknown_mode_fails():
    assert trim.main(["trim.py", "sideways"]) == 2
