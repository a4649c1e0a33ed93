import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "tests" / "python" / "results.txt"
_lines = []


def pytest_runtest_logreport(report):
    if report.when == "call" or report.outcome == "failed":
        verdict = "pass" if report.outcome == "passed" else "fail"
        name = report.nodeid.replace(" ", "_")
        _lines.append(f"{verdict} python/{name}")


def pytest_sessionfinish(session, exitstatus):
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    RESULTS.write_text("\n".join(_lines + ["done"]) + "\n")
