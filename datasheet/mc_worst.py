import argparse
import csv
import math
import pathlib
import re
import statistics
import sys

COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<point>[^,]+), 3sigma of (?P<samples>\d+) samples$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
OUTPUT = ["row", "corner", "netlist", "unit", "samples", "largest_magnitude", "least", "greatest",
          "mean", "sigma", "mean_minus_3sigma", "mean_plus_3sigma"]


class WorstCaseError(Exception):
    pass


# VALUES FILE

def read_values(path):
    """The rows of a signoff values file as dictionaries of its columns."""
    if not path.is_file():
        raise WorstCaseError(f"no values file {path}")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise WorstCaseError(f"{path} does not begin with the columns {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise WorstCaseError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
            row = dict(zip(COLUMNS, fields))
            row["value"] = number_of(row["value"], f"{path} line {number}")
            rows.append(row)
    return rows


def number_of(text, place):
    try:
        value = float(text)
    except ValueError:
        raise WorstCaseError(f"{place}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise WorstCaseError(f"{place}: '{text}' is not a finite number")
    return value


def corners_of(rows, name):
    """The row NAME's points, each with its sample count, netlist, unit and
    the two bounds that signoff wrote for it."""
    corners = {}
    for row in rows:
        if row["row"] != name:
            continue
        match = WHERE.match(row["where"])
        if not match:
            raise WorstCaseError(f"row {name} at '{row['where']}' is not a 3sigma statistic of samples")
        point = match["point"].strip()
        entry = corners.setdefault(point, {"samples": int(match["samples"]), "netlist": row["netlist"],
                                           "unit": row["unit"], "bounds": []})
        entry["bounds"].append(row["value"])
    if not corners:
        raise WorstCaseError(f"no row {name} in the values file")
    for point, entry in corners.items():
        if len(entry["bounds"]) != 2:
            raise WorstCaseError(f"row {name} at {point} has {len(entry['bounds'])} values, not mean - 3 sigma and mean + 3 sigma")
    return corners


# SAMPLES

def sample_folder(spec, bench, point, sample):
    """signoff's run folder: the point with its settings joined by
    underscores, as tt_25_temp_37, then the sample."""
    return spec / bench / (re.sub(r"[ =]+", "_", point) + f"_sample_{sample}")


def sample_value(log, name):
    if not log.is_file():
        raise WorstCaseError(f"no run log {log}")
    values = [value for key, value in (FIGURE.match(line).groups() for line in log.read_text(errors="replace").splitlines()
                                       if FIGURE.match(line)) if key == name]
    if len(values) != 1:
        raise WorstCaseError(f"{log} prints {name} {len(values)} times, not once")
    return number_of(values[0], str(log))


# STATISTIC
# Sigma is the sample standard deviation, with n - 1, as signoff takes it.

def worst_case(values):
    if len(values) < 2:
        raise WorstCaseError(f"{len(values)} samples give no sigma")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {
        "samples": len(values),
        "largest_magnitude": max(abs(value) for value in values),
        "least": min(values),
        "greatest": max(values),
        "mean": mean,
        "sigma": sigma,
        "mean_minus_3sigma": mean - 3 * sigma,
        "mean_plus_3sigma": mean + 3 * sigma,
    }


def corner_results(values_path, row, figure, required):
    bench, _, name = figure.partition(".")
    if not bench or not name:
        raise WorstCaseError(f"figure {figure} is not BENCH.NAME")
    spec = values_path.parent
    results = []
    for point, entry in corners_of(read_values(values_path), row).items():
        if entry["samples"] < required:
            raise WorstCaseError(f"row {row} at {point} has {entry['samples']} samples, fewer than {required}")
        values = [sample_value(sample_folder(spec, bench, point, sample) / "run.log", name)
                  for sample in range(1, entry["samples"] + 1)]
        result = worst_case(values)

        # The run logs print six digits, and signoff took its bounds from
        # the same lines, so the two agree far inside this tolerance.
        low, high = sorted(entry["bounds"])
        tolerance = 1e-6 * (1 + result["sigma"] + abs(result["mean"]))
        if abs(low - result["mean_minus_3sigma"]) > tolerance or abs(high - result["mean_plus_3sigma"]) > tolerance:
            raise WorstCaseError(f"row {row} at {point}: the samples give {result['mean_minus_3sigma']:.6g} to "
                                 f"{result['mean_plus_3sigma']:.6g}, the values file {low:.6g} to {high:.6g}")
        results.append({"row": row, "corner": point, "netlist": entry["netlist"], "unit": entry["unit"], **result})
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Monte Carlo worst case of one row from a signoff values file "
                                                 "and the run logs of its samples beside it.")
    parser.add_argument("values", type=pathlib.Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--row", default="quadrature_mc")
    parser.add_argument("--figure", default="quadrature.err_deg", help="BENCH.NAME that the row reads")
    parser.add_argument("--samples", type=int, default=40, help="fewest samples a corner may have")
    options = parser.parse_args(arguments)
    try:
        results = corner_results(options.values, options.row, options.figure, options.samples)
    except WorstCaseError as error:
        print(f"mc_worst: error: {error}", file=sys.stderr)
        return 1
    writer = csv.DictWriter(sys.stdout, fieldnames=OUTPUT, lineterminator="\n")
    writer.writeheader()
    for result in results:
        writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in result.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
