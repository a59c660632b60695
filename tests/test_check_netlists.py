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
    "bad_instance": ("instance", {6, 7}),
    "bad_mosfet": ("mosfet", {2, 4, 5}),
    "bad_multiplier": ("multiplier", {6, 7, 9}),
    "bad_wireload": ("wireload", {3, 7, 8, 9, 10, 11, 12, 18, 22}),
    "bad_unclosed": ("syntax", {1}),
    "bad_stray_ends": ("syntax", {4}),
    "bad_blank": ("syntax", {1}),
    "garbled": ("syntax", {1, 2, 3, 4, 5, 6}),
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
    assert [(m["rule"], m["text"]) for m in violations] == [
        ("syntax", "no .spice file under the folder")
    ]


def test_file_in_place_of_folder_fails():
    result, violations = run_check(CASES / "good" / "dial_good_top.spice")
    assert result.returncode == 1
    assert [(m["rule"], m["text"]) for m in violations] == [("syntax", "not a folder")]


@pytest.mark.parametrize(
    ("data", "text"),
    [
        (b".subckt dial_binary a b\n\x00\x9f\x12\n.ends\n", "binary data, not a netlist"),
        (b".subckt dial_latin a b\n* \xe9t\xe9\n.ends\n", "bytes that are not UTF-8 text"),
    ],
)
def test_file_that_is_not_text_fails(tmp_path, data, text):
    (tmp_path / "dial_data.spice").write_bytes(data)
    result, violations = run_check(tmp_path)
    assert result.returncode == 1
    assert [(m["rule"], m["line"], m["text"]) for m in violations] == [("syntax", "2", text)]


def test_unreadable_file_fails(tmp_path):
    (tmp_path / "dial_link.spice").symlink_to(tmp_path / "dial_absent.spice")
    result, violations = run_check(tmp_path)
    assert result.returncode == 1
    assert [(m["rule"], m["line"]) for m in violations] == [("syntax", "0")]
    assert violations[0]["text"].startswith("cannot read the file")


def test_project_ip_folder_passes():
    files = sorted(Path(ROOT / "ip").rglob("*.spice"))
    subckts = sum(line.lower().startswith(".subckt") for path in files
                  for line in path.read_text().splitlines())
    result, violations = run_check(Path("ip"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert violations == []
    assert f"{len(files)} files, {subckts} subcircuits" in result.stdout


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


def test_parse_card_joins_spaced_parameters():
    card = check_netlists.parse_card("xm d g s b nfet w = 1 l= {2 * a} ad =0.29")
    assert card == ("xm", ["d", "g", "s", "b", "nfet"], {"w": "1", "l": "{2 * a}", "ad": "0.29"})


@pytest.mark.parametrize(
    ("text", "error"),
    [
        ("xm d g s b nfet w={1.0 l=0.15", "unbalanced '{'"),
        ("xm d g s b nfet w=1) l=0.15", "unbalanced ')'"),
        ("xm d g s b nfet w=1 as l=0.15", "'as' follows the parameters"),
    ],
)
def test_parse_card_rejects_broken_cards(text, error):
    with pytest.raises(ValueError, match=re.escape(error)):
        check_netlists.parse_card(text)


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
