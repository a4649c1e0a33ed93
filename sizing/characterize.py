import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit  # noqa: E402

CORNERS = [("tt", 27), ("tt", 25), ("tt", 45), ("ss", 25), ("ss", 45), ("ff", 25), ("ff", 45)]
SPICE_ENVIRONMENT = {"MALLOC_TOP_PAD_": "268435456", "OMP_NUM_THREADS": "1"}


def run(kit, process, temperature, ibias, layout_ff, folder):
    """The proof bench at one corner, at IBIAS (None keeps IBIAS_nom) and with
    LAYOUT_FF on each output (None adds nothing). The capacitors stand for
    the layout estimate in this study only."""
    facts = Kit(kit)
    deck = (ROOT / "build" / "benches" / kit / "tb_proof.spice").read_text().splitlines()
    body = []
    for line in deck[1:]:
        if line.startswith("Ibias ") and ibias is not None:
            line = f"Ibias vdd ibias {ibias:.4g}"
        body.append(line)
        if line.startswith("Vcm ") and layout_ff is not None:
            body += [f"Clayout_{node} {node} 0 {layout_ff}f" for node in ("ip", "in", "qp", "qn")]
    header = [f"* proof bench {kit} {process} {temperature} C",
              f".lib {facts.pdk_path(facts.fact('models'))} {facts.corner_section(process)}",
              f".temp {temperature}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text("\n".join(header + body) + "\n")
    (folder / ".spiceinit").write_text("\n".join(facts.spiceinit()) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT), **SPICE_ENVIRONMENT))
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    if not {"f_mhz", "swing_mvpp", "power_uw", "settled"} <= set(figures):
        raise RuntimeError(f"no figures in {folder}: {result.stdout[-2000:]}")
    return figures


def main():
    parser = argparse.ArgumentParser(description="frequency, swing and power over corners and bias")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--ibias", type=float, nargs="+", required=True, help="A")
    parser.add_argument("--layout-ff", type=float, default=15.0)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    folder = ROOT / "build" / "characterize" / arguments.kit
    jobs = [(process, temperature, ibias) for process, temperature in CORNERS for ibias in arguments.ibias]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(
            lambda job: run(arguments.kit, *job, arguments.layout_ff,
                            folder / f"{job[0]}_{job[1]}_{job[2] * 1e9:.0f}n"), jobs))
    command = "python3 sizing/characterize.py " + " ".join(sys.argv[1:])
    title = f"Characterisation on {arguments.kit.upper()}"
    lines = [".. written by sizing/characterize.py; do not edit", "", title, "=" * len(title), "",
             f"The proof bench of the schematic ran with {arguments.layout_ff:g} fF on each output for the",
             f"layout estimate, at every corner and bias below (``{command}``). The capacitors stand",
             "for the layout in this study only; the rows of the specification bind on the extracted layout.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - IBIAS (uA)", "     - f (MHz)", "     - Swing (mVpp)", "     - Power (uW)"]
    for (process, temperature, ibias), figures in zip(jobs, results):
        lines += [f"   * - {process} {temperature} C", f"     - {ibias * 1e6:.3f}", f"     - {figures['f_mhz']:.1f}",
                  f"     - {figures['swing_mvpp']:.0f}", f"     - {figures['power_uw']:.1f}"]
    path = ROOT / "doc" / f"characterization_{arguments.kit}.rst"
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
