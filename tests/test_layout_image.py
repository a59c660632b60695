import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "png.py"

spec = importlib.util.spec_from_file_location("png", SCRIPT)
image = importlib.util.module_from_spec(spec)
spec.loader.exec_module(image)


@pytest.mark.parametrize("width, length", [(72.4, 10), (200.7, 50), (39.9, 5), (4.0, 1), (0.9, 0.2)])
def test_scale_bar_is_a_round_quarter_of_the_width_or_less(width, length):
    assert image.scale_length(width) == pytest.approx(length)


@pytest.mark.parametrize("width", [0, -72.4, float("nan")])
def test_scale_bar_needs_a_positive_width(width):
    with pytest.raises(ValueError, match="expected a positive width"):
        image.scale_length(width)


def test_missing_gds_fails(tmp_path):
    result = subprocess.run(["klayout", "-zz", "-rd", "cell=dial_inpair", "-r", str(SCRIPT)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "build/gds/dial_inpair.gds is missing" in result.stdout + result.stderr
    assert not (tmp_path / "doc").exists()


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "doc").mkdir()
    garbled = (ROOT / "tests" / "cases" / "layout_image" / "garbled_gds.txt").read_bytes()
    (tmp_path / "build" / "gds" / "dial_inpair.gds").write_bytes(garbled)
    result = subprocess.run(["klayout", "-zz", "-rd", "cell=dial_inpair", "-r", str(SCRIPT)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert not (tmp_path / "doc" / "dial_inpair.png").exists()


def test_missing_cell_name_fails(tmp_path):
    result = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "give the cell" in result.stdout + result.stderr
