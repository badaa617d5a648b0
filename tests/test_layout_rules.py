import json
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)

WRITER = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("core")
for layer, datatype, x1, y1, x2, y2 in json.load(sys.stdin):
    cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


@pytest.fixture(scope="session")
def python():
    executable = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    try:
        found = subprocess.run([executable, "-c", "import klayout.db"], capture_output=True).returncode == 0
    except OSError:
        found = False
    if not found:
        pytest.fail(f"{executable} cannot import the klayout module")
    return executable


@pytest.fixture
def check(python, tmp_path):
    """Write the boxes as core.gds and run the script on it."""
    def run(boxes, top="core"):
        path = tmp_path / "core.gds"
        rows = [[*layer, *corners] for layer, *corners in boxes]
        subprocess.run([python, "-c", WRITER, str(path)], input=json.dumps(rows),
                       text=True, check=True, timeout=60)
        return run_script(python, path, top)
    return run


def run_script(python, path, top="core"):
    result = subprocess.run([python, str(SCRIPT), str(path), top],
                            capture_output=True, text=True, timeout=120)
    result.figures = dict(re.findall(r"^(\w+) = (.*)$", result.stdout, re.M))
    return result


def figure(result, name):
    return float(result.figures[name])


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def wide_pair(layer, width, gap, run=5.0, y=0.0):
    """A line of the given width with a 0.3 um line above it at the given gap."""
    return [(layer, 0, y, run, y + width), (layer, 0, y + width + gap, run, y + width + gap + 0.3)]


# every rule held

def test_clean_layout_passes(check):
    result = check(tie(0, 0) + [(ACTIV, 10, 0, 12, 1)]
                   + wide_pair(METAL1, 0.5, 0.30) + wide_pair(METAL2, 0.5, 0.30, y=5)
                   + wide_pair(TOPMETAL2, 6, 6, run=60))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result, "lub_worst_distance_um") == pytest.approx(11.0, abs=0.01)
    assert figure(result, "metal1_wide_space_worst_um") == pytest.approx(0.30, abs=0.001)
    assert figure(result, "metal2_wide_space_worst_um") == pytest.approx(0.30, abs=0.001)
    assert figure(result, "topmetal2_wide_space_worst_um") == pytest.approx(6.0, abs=0.001)
    assert result.stdout.splitlines()[-1].startswith("layout rules: PASS")


def test_empty_layers_are_stated(check):
    result = check(wide_pair(METAL1, 0.5, 0.30))
    assert result.returncode == 0
    assert result.figures["lub_worst_distance_um"] == "none: no N+ Activ outside NWell"
    assert result.figures["topmetal2_wide_space_worst_um"] == "none: TopMetal2 is empty"
    assert "had nothing to measure" in result.stdout.splitlines()[-1]


# LU.b

def test_tie_distance_is_euclidean(check):
    result = check(tie(0, 0) + [(ACTIV, 21, 11, 22, 12)])
    assert result.returncode == 1
    assert figure(result, "lub_worst_distance_um") == pytest.approx((21**2 + 11**2) ** 0.5, abs=0.01)
    assert figure(result, "lub_violations") == 1


def test_every_part_of_an_area_counts(check):
    result = check(tie(0, 0) + [(ACTIV, 10, 0, 30, 1)])
    assert figure(result, "lub_worst_distance_um") == pytest.approx(29.0, abs=0.01)
    assert figure(result, "lub_violations") == 1


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_area_is_worst_in_either_order(check, order):
    areas = [(ACTIV, 22, 0, 23, 1), (ACTIV, 0, 26, 1, 27)][::order]
    result = check(tie(0, 0) + areas)
    assert figure(result, "lub_worst_distance_um") == pytest.approx(26.0, abs=0.01)
    assert figure(result, "lub_violations") == 2


def test_nwell_and_ties(check):
    nplus_in_nwell = [(ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2)]
    pplus_in_nwell = tie(17, 0) + [(NWELL, 16, -1, 19, 2)]
    result = check(tie(0, 0) + [(ACTIV, 15, 0, 16, 1)] + nplus_in_nwell + pplus_in_nwell)
    assert figure(result, "lub_worst_distance_um") == pytest.approx(15.0, abs=0.01)
    assert figure(result, "lub_nplus_areas") == 1


def test_no_tie_fails(check):
    result = check([(ACTIV, 0, 0, 1, 1)])
    assert result.returncode == 1
    assert result.figures["lub_worst_distance_um"].startswith("none: no substrate tie")


# wide-line spacing

def test_metal1_and_metal2_gaps(check):
    result = check(wide_pair(METAL1, 0.5, 0.18) + wide_pair(METAL2, 0.5, 0.20))
    assert result.returncode == 1
    assert figure(result, "metal1_wide_space_worst_um") == pytest.approx(0.18, abs=0.001)
    assert figure(result, "metal2_wide_space_worst_um") == pytest.approx(0.20, abs=0.001)
    assert figure(result, "metal1_wide_space_violations") == 1
    assert figure(result, "metal2_wide_space_violations") == 1


def test_line_at_the_width_limit_is_not_wide(check):
    result = check(wide_pair(METAL2, 0.39, 0.21))
    assert result.figures["metal2_wide_space_worst_um"] == "none: no Metal2 line wider than 0.39 um"


@pytest.mark.parametrize("order", [1, -1])
def test_smaller_gap_is_worst_in_either_order(check, order):
    below = (METAL1, 0, -0.15 - 0.3, 5, -0.15)
    above = (METAL1, 0, 0.5 + 0.20, 5, 0.5 + 0.20 + 0.3)
    result = check([(METAL1, 0, 0, 5, 0.5)] + [below, above][::order])
    assert figure(result, "metal1_wide_space_worst_um") == pytest.approx(0.15, abs=0.001)
    assert figure(result, "metal1_wide_space_violations") == 2


def test_gap_between_two_wide_lines_counts_once(check):
    result = check(wide_pair(METAL1, 0.5, 0.18)[:1] + [(METAL1, 0, 0.68, 5, 1.18)])
    assert figure(result, "metal1_wide_space_violations") == 1


@pytest.mark.parametrize("run, counted", [(0.99, False), (1.01, True)])
def test_run_must_pass_one_micron(check, run, counted):
    result = check([(METAL1, 0, 0, 5, 0.5), (METAL1, 2, 0.65, 2 + run, 0.95)])
    assert (figure(result, "metal1_wide_space_violations") == 1) == counted
    assert (result.returncode == 1) == counted


@pytest.mark.parametrize("run, counted", [(9.9, False), (12, True)])
def test_ten_micron_lines(check, run, counted):
    result = check([(METAL2, 0, 0, 30, 11), (METAL2, 5, 11.5, 5 + run, 22.5)])
    assert result.figures["metal2_wide_space_worst_um"] == "none below 0.48"
    assert (figure(result, "metal2_10um_space_violations") == 1) == counted
    if counted:
        assert figure(result, "metal2_10um_space_worst_um") == pytest.approx(0.5, abs=0.001)


@pytest.mark.parametrize("run, counted", [(49, False), (60, True)])
def test_topmetal2(check, run, counted):
    result = check([(TOPMETAL2, 0, 0, 80, 6), (TOPMETAL2, 10, 10, 10 + run, 12)])
    assert (figure(result, "topmetal2_wide_space_violations") == 1) == counted
    if counted:
        assert figure(result, "topmetal2_wide_space_worst_um") == pytest.approx(4.0, abs=0.001)


# bad input

def test_missing_file_fails(python, tmp_path):
    result = run_script(python, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no file" in result.stderr


def test_garbled_file_fails(python, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    result = run_script(python, path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_truncated_file_fails(check, python, tmp_path):
    check(tie(0, 0))
    path = tmp_path / "core.gds"
    path.write_bytes(path.read_bytes()[:200])
    result = run_script(python, path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_top_cell_fails(check):
    result = check(tie(0, 0), top="missing")
    assert result.returncode == 2
    assert "no cell missing" in result.stderr
