import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "check_netlists.py"
CASES = Path("tests") / "cases" / "netlists"
VIOLATION = re.compile(r"^(?P<path>[^:]+):(?P<line>\d+): (?P<rule>[a-z]+): (?P<text>.+)$")

spec = importlib.util.spec_from_file_location("check_netlists", TOOL)
check_netlists = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_netlists)

# each case folder holds one file, the rule it breaks and the lines that break it
BAD_CASES = {
    "bad_element": ("element", {4, 5, 7}),
    "bad_instance": ("instance", {6, 7, 8, 9, 12}),
    "bad_mosfet": ("mosfet", {2, 4, 5}),
    "bad_multiplier": ("multiplier", {6, 7}),
    "bad_passive": ("passive", {2, 3}),
    "bad_wireload": ("wireload", {3, 7, 8, 9, 10, 11, 12, 14, 20}),
    "bad_unclosed": ("syntax", {1}),
    "bad_stray_ends": ("syntax", {4}),
    "bad_controls": ("syntax", {1, 2, 3, 4, 6, 7, 10}),
    "bad_names": ("syntax", {1, 4, 5, 7}),
    "bad_blank": ("syntax", {1}),
    "garbled": ("syntax", {1, 2, 3, 4, 5}),
}


def run_check(folder):
    result = subprocess.run(
        [sys.executable, str(TOOL), str(folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    lines = result.stdout.splitlines()
    if result.returncode == 0:
        assert len(lines) == 1 and lines[0].endswith("every rule holds"), result.stdout
        return result, []
    violations = []
    for line in lines:
        match = VIOLATION.match(line)
        assert match, f"line in no violation format: {line!r}"
        violations.append(match)
    return result, violations


def test_good_netlists_pass():
    result, violations = run_check(CASES / "good")
    assert result.returncode == 0, result.stdout + result.stderr
    assert violations == []
    assert "2 files, 2 subcircuits" in result.stdout


@pytest.mark.parametrize("case", sorted(BAD_CASES))
def test_bad_netlist_fails_on_its_rule(case):
    rule, lines = BAD_CASES[case]
    result, violations = run_check(CASES / case)
    assert result.returncode == 1, result.stdout + result.stderr
    assert violations, "failed without naming a violation"
    assert {match["rule"] for match in violations} == {rule}, result.stdout
    assert {int(match["line"]) for match in violations} == lines, result.stdout
    files = {Path(match["path"]) for match in violations}
    assert len(files) == 1 and files.pop().parent == CASES / case


def test_every_rule_has_a_bad_case():
    assert {rule for rule, _ in BAD_CASES.values()} == set(check_netlists.RULES)


def test_missing_folder_fails():
    result, violations = run_check(CASES / "absent")
    assert result.returncode == 1
    assert [(m["rule"], m["text"]) for m in violations] == [("syntax", "no such folder")]


def test_folder_without_netlists_fails(tmp_path):
    (tmp_path / "notes.txt").write_text(".subckt dial_text a b\n.ends\n")
    result, violations = run_check(tmp_path)
    assert result.returncode == 1
    assert [m["rule"] for m in violations] == ["syntax"]


def test_file_in_place_of_folder_fails():
    result, violations = run_check(CASES / "good" / "dial_good_top.spice")
    assert result.returncode == 1
    assert [m["rule"] for m in violations] == ["syntax"]


def test_binary_file_fails(tmp_path):
    (tmp_path / "dial_binary.spice").write_bytes(b".subckt dial_binary a b\n\x00\x9f\x12\n.ends\n")
    result, violations = run_check(tmp_path)
    assert result.returncode == 1
    assert [(m["rule"], m["line"]) for m in violations] == [("syntax", "2")]


def test_text_that_is_not_utf8_fails(tmp_path):
    (tmp_path / "dial_latin.spice").write_bytes(b".subckt dial_latin a b\n* \xe9t\xe9\n.ends\n")
    result, violations = run_check(tmp_path)
    assert result.returncode == 1
    assert [(m["rule"], m["line"]) for m in violations] == [("syntax", "2")]


def test_include_from_another_folder_of_the_library(tmp_path):
    leaf = tmp_path / "leaf"
    leaf.mkdir()
    (leaf / "dial_leaf.spice").write_text(
        ".subckt dial_leaf a b\n"
        "xr a b b sky130_fd_pr__res_high_po w=0.69 l=10\n"
        ".ends\n"
    )
    (tmp_path / "dial_user.spice").write_text(
        ".include leaf/dial_leaf.spice\n"
        ".subckt dial_user a b\n"
        "x1 a b dial_leaf\n"
        ".ends\n"
    )
    result, violations = run_check(tmp_path)
    assert result.returncode == 0, result.stdout
    assert violations == []


def test_project_ip_folder_passes():
    result, violations = run_check(Path("ip"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert violations == []


@pytest.mark.parametrize(
    ("text", "value"),
    [
        ("2f", 2e-15),
        ("0.5fF", 0.5e-15),
        ("1F", 1e-15),
        ("1p", 1e-12),
        ("1000f", 1e-12),
        ("1e-15", 1e-15),
        ("3.3n", 3.3e-9),
        ("1meg", 1e6),
        ("1m", 1e-3),
        ("10", 10.0),
        ("1mil", 25.4e-6),
    ],
)
def test_parse_value(text, value):
    assert check_netlists.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{cw}", "2f*3", "f2", "", "1.2.3p"])
def test_parse_value_rejects_expressions(text):
    assert check_netlists.parse_value(text) is None


def test_tokenize_joins_spaced_parameters():
    tokens = check_netlists.tokenize("xm d g s b nfet w = 1 l= {2 * a} ad =0.29")
    assert tokens == ["xm", "d", "g", "s", "b", "nfet", "w=1", "l={2 * a}", "ad=0.29"]


@pytest.mark.parametrize(
    ("text", "kept"),
    [
        ("xm a b w=1 ; m=2", "xm a b w=1"),
        ("xm a b w=1 $ m=2", "xm a b w=1"),
        ("xm a$b c w=1", "xm a$b c w=1"),
    ],
)
def test_inline_comments(text, kept):
    assert check_netlists.strip_inline_comment(text) == kept
