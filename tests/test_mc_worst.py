import csv
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))
import mc_worst  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mc_worst"
SCRIPT = ROOT / "datasheet" / "mc_worst.py"

# Five numbers worked by hand: mean 4 / 5 = 0.8, squared deviations
# 0.04 + 60.84 + 4.84 + 1.44 + 17.64 = 84.8, sigma sqrt(84.8 / 4).
FIVE = [1.0, -7.0, 3.0, 2.0, 5.0]
FIVE_MEAN = 0.8
FIVE_SIGMA = 4.604345773288535


# SIGNOFF FOLDER
# A values file from the cases beside the run logs of its samples, laid
# out as signoff leaves them: spec/values.csv and
# spec/quadrature/CORNER_sample_K/run.log.

def spec_folder(tmp_path, values, samples, figure="err_deg"):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(CASES / values, spec / "values.csv")
    with (CASES / samples).open(newline="") as handle:
        for row in csv.DictReader(handle):
            folder = spec / "quadrature" / f"{row['corner']}_sample_{row['sample']}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"Doing analysis at TEMP = 25.000000\n{figure} = {row['value']}\n"
                                            "f_mhz = 403.5\nNote: Simulation executed from .control section\n")
    return spec


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    rows = list(csv.DictReader(result.stdout.splitlines())) if result.returncode == 0 else []
    return result, rows


def expect_failure(arguments, message):
    result, _ = run_script(*arguments)
    print(result.stderr)
    assert result.returncode != 0
    assert "mc_worst: error:" in result.stderr and message in result.stderr
    assert result.stdout == ""


# STATISTIC

def test_statistic_against_hand_calculation():
    result = mc_worst.worst_case(FIVE)
    assert result["samples"] == 5
    assert result["mean"] == pytest.approx(FIVE_MEAN, abs=1e-12)
    assert result["sigma"] == pytest.approx(FIVE_SIGMA, abs=1e-12)
    assert result["mean_minus_3sigma"] == pytest.approx(FIVE_MEAN - 3 * FIVE_SIGMA, abs=1e-12)
    assert result["mean_plus_3sigma"] == pytest.approx(FIVE_MEAN + 3 * FIVE_SIGMA, abs=1e-12)


# The largest magnitude comes from the negative end in one set and the
# positive end in the other, each in both orders.
@pytest.mark.parametrize("values, largest, least, greatest", [
    (FIVE, 7.0, -7.0, 5.0),
    (FIVE[::-1], 7.0, -7.0, 5.0),
    ([-value for value in FIVE], 7.0, -5.0, 7.0),
    ([-value for value in FIVE[::-1]], 7.0, -5.0, 7.0),
])
def test_largest_magnitude_and_extremes_in_both_orders(values, largest, least, greatest):
    result = mc_worst.worst_case(values)
    assert result["largest_magnitude"] == largest
    assert result["least"] == least and result["greatest"] == greatest
    assert result["mean_minus_3sigma"] < result["mean"] < result["mean_plus_3sigma"]
    assert result["mean_plus_3sigma"] - result["mean_minus_3sigma"] == pytest.approx(6 * FIVE_SIGMA, abs=1e-12)


def test_one_sample_gives_no_sigma():
    with pytest.raises(mc_worst.WorstCaseError, match="give no sigma"):
        mc_worst.worst_case([1.0])


# THE SCRIPT ON SIGNOFF FOLDERS
# tt_25 holds the five numbers in order and tt_45 the same reversed.

def test_five_samples_in_both_orders(tmp_path):
    spec = spec_folder(tmp_path, "five.csv", "five_samples.csv")
    result, rows = run_script(spec / "values.csv", "--samples", 5)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert [row["corner"] for row in rows] == ["tt_25", "tt_45"]
    for row in rows:
        assert row["samples"] == "5" and row["netlist"] == "layout" and row["unit"] == "deg"
        assert float(row["largest_magnitude"]) == 7.0
        assert float(row["least"]) == -7.0 and float(row["greatest"]) == 5.0
        assert float(row["mean"]) == pytest.approx(FIVE_MEAN, rel=1e-5)
        assert float(row["sigma"]) == pytest.approx(FIVE_SIGMA, rel=1e-5)
        assert float(row["mean_minus_3sigma"]) == pytest.approx(FIVE_MEAN - 3 * FIVE_SIGMA, rel=1e-5)
        assert float(row["mean_plus_3sigma"]) == pytest.approx(FIVE_MEAN + 3 * FIVE_SIGMA, rel=1e-5)


def test_forty_samples(tmp_path):
    spec = spec_folder(tmp_path, "forty.csv", "forty_samples.csv")
    result, rows = run_script(spec / "values.csv")
    assert result.returncode == 0, result.stderr
    with (CASES / "forty_samples.csv").open(newline="") as handle:
        samples = list(csv.DictReader(handle))
    for row in rows:
        values = [float(sample["value"]) for sample in samples if sample["corner"] == row["corner"]]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        assert row["samples"] == "40"
        assert float(row["largest_magnitude"]) == pytest.approx(max(map(abs, values)), rel=1e-5)
        assert float(row["mean_plus_3sigma"]) == pytest.approx(mean + 3 * sigma, rel=1e-5)
        assert float(row["mean_minus_3sigma"]) == pytest.approx(mean - 3 * sigma, rel=1e-5)


# INPUTS THAT MUST FAIL

def test_missing_values_file(tmp_path):
    expect_failure([tmp_path / "spec" / "values.csv"], "no values file")


@pytest.mark.parametrize("values, message", [
    ("garbled.csv", "'7.7170I3253722909' is not a number"),
    ("columns.csv", "does not begin with the columns"),
    ("no_row.csv", "no row quadrature_mc"),
    ("few.csv", "has 39 samples, fewer than 40"),
    ("one_bound.csv", "has 1 values"),
])
def test_bad_values_file(tmp_path, values, message):
    spec = spec_folder(tmp_path, values, "forty_samples.csv")
    expect_failure([spec / "values.csv"], message)


def test_missing_sample_log(tmp_path):
    spec = spec_folder(tmp_path, "forty.csv", "forty_samples.csv")
    (spec / "quadrature" / "tt_45_sample_17" / "run.log").unlink()
    expect_failure([spec / "values.csv"], "no run log")


def test_figure_printed_twice(tmp_path):
    spec = spec_folder(tmp_path, "forty.csv", "forty_samples.csv")
    log = spec / "quadrature" / "tt_25_sample_3" / "run.log"
    log.write_text(log.read_text() + "err_deg = 1.5\n")
    expect_failure([spec / "values.csv"], "prints err_deg 2 times")


def test_figure_not_a_number(tmp_path):
    spec = spec_folder(tmp_path, "forty.csv", "forty_samples.csv")
    (spec / "quadrature" / "tt_25_sample_9" / "run.log").write_text("err_deg = nan\n")
    expect_failure([spec / "values.csv"], "is not a finite number")


def test_logs_of_another_figure(tmp_path):
    spec = spec_folder(tmp_path, "forty.csv", "forty_samples.csv", figure="edges_err_deg")
    expect_failure([spec / "values.csv"], "prints err_deg 0 times")


def test_samples_that_disagree_with_the_values_file(tmp_path):
    spec = spec_folder(tmp_path, "five.csv", "forty_samples.csv")
    expect_failure([spec / "values.csv", "--samples", 5], "the values file")


def test_figure_without_a_bench(tmp_path):
    spec = spec_folder(tmp_path, "forty.csv", "forty_samples.csv")
    expect_failure([spec / "values.csv", "--figure", "err_deg"], "is not BENCH.NAME")
