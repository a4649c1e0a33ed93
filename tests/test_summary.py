import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "summary"


def summary(*names):
    result = subprocess.run(["tclsh", str(ROOT / "tests" / "summary.tcl"), *(str(CASES / name) for name in names)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout


# PASSING SUITES
@pytest.mark.parametrize("name", ["clean.txt", "listed_miss.txt", "harness.txt"])
def test_summary_passes(name):
    status, output = summary(name)
    assert status == 0, output


def test_summary_counts_a_listed_miss():
    status, output = summary("listed_miss.txt", "clean.txt")
    assert status == 0
    assert "1 listed misses" in output
    assert output.strip().endswith("2 passed, 0 failed")


# FAILING SUITES
@pytest.mark.parametrize("name, message", [
    ("collection_error.txt", "fail python/collect/tests/test_broken.py"),
    ("interrupted.txt", "exit status 2 with 0 failed cases"),
    ("nothing_collected.txt", "exit status 5 with 0 failed cases"),
    ("status_one_without_failure.txt", "exit status 1 with 0 failed cases"),
    ("status_zero_with_failure.txt", "exit status 0 with 1 failed cases"),
    ("setup_skip.txt", "skipped in setup"),
    ("no_done.txt", "stopped before its end"),
    ("garbled_status.txt", "unread line: exit zero"),
    ("absent.txt", "the suite did not run"),
])
def test_summary_fails(name, message):
    status, output = summary(name)
    assert status == 1
    assert message in output


def test_summary_fails_on_one_bad_suite_in_either_order():
    assert summary("clean.txt", "interrupted.txt")[0] == 1
    assert summary("interrupted.txt", "clean.txt")[0] == 1
