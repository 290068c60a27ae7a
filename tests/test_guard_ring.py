# ------------------------------------------------------------------
# test_guard_ring.py  guard ring check on small GDS cases
# ------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CHECK   = ROOT / "checks" / "guard_ring.py"
CASES   = ROOT / "tests" / "cases" / "guard_ring_cases.py"
DEFAULT = "/opt/eda/bin/python3"

# case file, reason on stderr
BROKEN = [
    ("gap.gds",        "no ring: the p+ tap in ds_stage is not closed"),
    ("no_ring.gds",    "no ring: no p+ tap"),
    ("misses.gds",     "ring misses 1 of 2 gates"),
    ("floating.gds",   "ring not connected to a 'vss' label"),
    ("no_fets.gds",    "no transistors in ds_stage"),
    ("unreadable.gds", "cannot read"),
    ("absent.gds",     "no GDS file"),
]


# The .venv python has no klayout, so the check runs under another
# interpreter. Without one the tests fail rather than skip, because a
# skipped check would read as a pass.
@pytest.fixture(scope="session")
def python_exe():
    candidates = [os.environ.get("PYTHON_EXE"), DEFAULT]
    for candidate in dict.fromkeys(c for c in candidates if c):
        try:
            probe = subprocess.run([candidate, "-c", "import klayout.db"],
                                   capture_output=True, timeout=60)
        except OSError:
            continue
        if probe.returncode == 0:
            return candidate
    pytest.fail(f"no python with klayout.db among {candidates}")


@pytest.fixture(scope="session")
def cases(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_cases")
    made = subprocess.run([python_exe, str(CASES), str(folder)],
                          capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stderr
    return folder


def run_check(python_exe, *args):
    return subprocess.run([python_exe, str(CHECK), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def last_line(text):
    lines = text.strip().splitlines()
    return lines[-1] if lines else ""


# whole rings
@pytest.mark.parametrize("case", ["whole.gds", "whole_met2.gds"])
def test_whole_ring_passes(python_exe, cases, case):
    result = run_check(python_exe, cases / case)
    assert result.returncode == 0, result.stderr
    assert last_line(result.stdout) == ("guard ring: pass ds_stage: ring 5.64 um2, "
                                        "hole 18.36 um2, gates inside 2/2")


def test_named_cell_passes(python_exe, cases):
    result = run_check(python_exe, cases / "whole.gds", "ds_stage")
    assert result.returncode == 0, result.stderr


# broken cases
@pytest.mark.parametrize("case, reason", BROKEN)
def test_broken_case_fails(python_exe, cases, case, reason):
    result = run_check(python_exe, cases / case)
    assert result.returncode == 1
    assert reason in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert last_line(result.stdout).startswith("guard ring: FAIL")


def test_missing_cell_fails(python_exe, cases):
    result = run_check(python_exe, cases / "whole.gds", "ds_missing")
    assert result.returncode == 1
    assert "no cell ds_missing" in result.stderr
    assert last_line(result.stdout).startswith("guard ring: FAIL")


def test_no_arguments_fails(python_exe):
    result = run_check(python_exe)
    assert result.returncode == 1
    assert "usage" in result.stderr
