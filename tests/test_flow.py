"""figures.tcl must fail, and print no figure, when its database or view is missing or garbled."""
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_figures(results, view):
    env = dict(os.environ, CTRL_RESULTS=str(results), CTRL_REPORTS=str(results), CTRL_VIEW=view,
               CTRL_SDC_FILE=str(ROOT / "flow" / "constraint.sdc"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "figures.tcl")],
                            cwd=results, env=env, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    return result.returncode, log


def assert_failed(returncode, log):
    assert returncode != 0
    assert not re.search(r"^\w+ = ", log, re.M)


def test_missing_database(tmp_path):
    returncode, log = run_figures(tmp_path, "typ")
    assert_failed(returncode, log)
    assert "6_final.odb does not exist" in log


def test_garbled_database(tmp_path):
    shutil.copy(CASES / "flow_garbled.odb", tmp_path / "6_final.odb")
    for view in ("slow", "fast", "typ"):
        returncode, log = run_figures(tmp_path, view)
        assert_failed(returncode, log)
        assert "not an OpenDB" in log


def test_unknown_view(tmp_path):
    returncode, log = run_figures(tmp_path, "nominal")
    assert_failed(returncode, log)
    assert "nominal" in log
