import concurrent.futures
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "tests" / "python" / "results.txt"
sys.path.insert(0, str(ROOT))
from sizing import characterize, sense  # noqa: E402

_lines = []


def _name(nodeid):
    return nodeid.replace(" ", "_") or "session"


# A file that fails to import, and a skip at any phase, are failures. No
# check of ours may be skipped.
def pytest_collectreport(report):
    if report.failed:
        _lines.append(f"fail python/collect/{_name(report.nodeid)}")


def pytest_runtest_logreport(report):
    if report.skipped:
        _lines.append(f"fail python/{_name(report.nodeid)} (skipped in {report.when})")
    elif report.when == "call" or report.failed:
        verdict = "pass" if report.passed else "fail"
        _lines.append(f"{verdict} python/{_name(report.nodeid)}")


# The summary fails on any exit status but 0, or 1 with a failed case.
def pytest_sessionfinish(session, exitstatus):
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text("\n".join(_lines + [f"exit {int(exitstatus)}", "done"]) + "\n")


# BENCH RUNS
# A run of the proof bench takes one to two minutes. The five that the
# tests read start together, one ngspice thread each, and run beside the
# other tests. A failed run raises in the test that reads it.
# The proof run is the sensed run, so it gives the bench figures and the
# first-harmonic currents into IP at once. The power run is at IBIAS_nom
# and tt 37 C with 15 fF per output, near the characterisation's carrier
# row. The tail run
# adds a capacitor on each tail node of the SKY130 proof bench, for the
# second opinion on the balance's tail-node sensitivity.
def proof(kit, folder):
    return sense.sense(kit, folder)


def power(kit, folder):
    ibias = float(characterize.sizes(kit)["ibias_nom"])
    return characterize.run(kit, *characterize.CARRIER, ibias, 15.0, folder)


def tail(kit, folder):
    return characterize.run(kit, "tt", 27, None, None, folder, tail_ff=characterize.TAIL_STUDY_FF)


def bench_jobs():
    jobs = {}
    for kit, name, function in [(kit, name, function) for kit in ("sky130", "sg13g2")
                                for name, function in (("proof", proof), ("power", power))] \
            + [("sky130", "tail", tail)]:
        folder = ROOT / "build" / "tests" / "python" / f"{name}_{kit}"
        shutil.rmtree(folder, ignore_errors=True)
        jobs[name, kit] = (function, kit, folder)
    return jobs


_bench = {}


def start_bench_runs():
    if not _bench:
        jobs = bench_jobs()
        _bench["pool"] = concurrent.futures.ThreadPoolExecutor(len(jobs))
        _bench["futures"] = {key: _bench["pool"].submit(function, *arguments)
                             for key, (function, *arguments) in jobs.items()}


# The runs start once the selection is known, and only when a selected test
# reads them.
def pytest_collection_finish(session):
    if any("bench_runs" in item.fixturenames for item in session.items):
        start_bench_runs()


@pytest.fixture(scope="session")
def bench_runs():
    start_bench_runs()
    yield lambda key: _bench["futures"][key].result()
    _bench["pool"].shutdown(wait=False, cancel_futures=True)
