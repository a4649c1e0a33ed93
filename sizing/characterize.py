import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit  # noqa: E402
from sizing.node import Design  # noqa: E402
from sizing.report import table  # noqa: E402

CORNERS = [("tt", 27), ("tt", 25), ("tt", 45), ("ss", 25), ("ss", 45), ("ff", 25), ("ff", 45)]
CARRIER = ("tt", 37)
F_TARGET = 403.5
SEARCH_TOLERANCE = 0.05          # MHz
SEARCH_RUNS = 6
TAIL_STUDY_FF = 10.0             # on each tail node, for the tail-node second opinion
LAYOUT_ESTIMATE_FF = 15.0        # fF on each output, the layout estimate
FIGURES = ("f_mhz", "swing_mvpp", "power_uw", "settled", "switch_on_off", "cm_out", "cm_switch")
SPICE_ENVIRONMENT = {"MALLOC_TOP_PAD_": "268435456", "OMP_NUM_THREADS": "1"}


class CharacterizationError(Exception):
    pass


def sizes(kit):
    values = {}
    for line in (ROOT / "design" / kit / "sizes.tcl").read_text().splitlines():
        match = re.match(r"set ::(\w+) (\S+)$", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def design(kit, layout_ff=LAYOUT_ESTIMATE_FF):
    """The committed design of KIT, read back from its sizes file."""
    value = sizes(kit)
    number = lambda key: float(value[key])  # noqa: E731
    return Design(
        kit=kit, vdd=number("vdd"), pair_w=number("pair_w"), pair_l=number("pair_l"),
        pair_fingers=int(value["pair_fingers"]), diode_w=number("diode_w"), cross_w=number("cross_w"),
        load_l=number("diode_l"), load_fingers=int(value["diode_fingers"]), mirror_w=number("mirror_w"),
        mirror_l=number("mirror_l"), ratio_n=int(value["mirror_ratio"]), injection_type=value["injection_type"],
        injection_w=number("injection_w"), injection_l=number("injection_l"),
        injection_fingers=int(value["injection_fingers"]), mixer_w=number("mixer_w"), mixer_l=number("mixer_l"),
        mixer_fingers=int(value["mixer_fingers"]), switch_density=number("replica_switch_density"),
        layout_ff=layout_ff, load_density=number("replica_current") / number("replica_load_w"),
        replica_load_w=number("replica_load_w"))


def simulate(kit, text, folder, names=FIGURES, timeout=None):
    """The figures NAMES of one ngspice run of the deck TEXT in FOLDER."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(text)
    Kit(kit).write_spiceinit(folder)
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, ROOT=str(ROOT), **SPICE_ENVIRONMENT), timeout=timeout)
    (folder / "run.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacterizationError(f"ngspice failed in {folder}, see run.txt")
    return parse(result.stdout, names)


def widen_cross(lines, factor):
    """The cross-coupled loads M2 and M5 of the delay cell, FACTOR times wider."""
    result, inside, changed = [], False, 0
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "delay_cell"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].upper() in ("XM2", "XM5"):
            line = re.sub(r"\b([Ww])=(\S+)", lambda match: f"{match.group(1)}={float(match.group(2).rstrip('u')) * factor:g}"
                          + ("u" if match.group(2).endswith("u") else ""), line, count=1)
            changed += 1
        result.append(line)
    if changed != 2:
        raise CharacterizationError(f"found {changed} cross-coupled loads in the bench, expected 2")
    return result


def parse(output, names=FIGURES):
    """The figures NAMES that a run prints as 'name = value', each once.
    Any printed figure that is repeated or not a number is an error, and so
    is a missing or infinite one of NAMES."""
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)\s*$", output, re.M):
        if key in figures:
            raise CharacterizationError(f"{key} is printed twice")
        try:
            figures[key] = float(value)
        except ValueError as error:
            raise CharacterizationError(f"{key} = {value} is not a number") from error
    missing = [key for key in names if key not in figures]
    if missing:
        raise CharacterizationError(f"the run printed no {', '.join(missing)}")
    bad = [key for key in names if not math.isfinite(figures[key])]
    if bad:
        raise CharacterizationError(f"{', '.join(bad)} is not a finite number")
    return {key: figures[key] for key in names}


def proof_deck(kit, process, temperature, ibias, layout_ff, cross=1.0, tail_ff=None):
    """The lines of the proof bench at one corner, at IBIAS (None keeps
    IBIAS_nom), with LAYOUT_FF on each output and TAIL_FF on each tail node
    (None adds nothing) and the cross-coupled loads CROSS times wider. The
    capacitors stand for the layout estimate and for a study in this file
    only."""
    facts = Kit(kit)
    bench = ROOT / "build" / "benches" / kit / "tb_proof.spice"
    if not bench.exists():
        raise CharacterizationError(f"no bench {bench}: run make benches")
    deck = bench.read_text().splitlines()
    body = []
    for line in deck[1:]:
        if line.startswith("Ibias ") and ibias is not None:
            line = f"Ibias vdd ibias {ibias:.6g}"
        body.append(line)
    if ibias is not None and not any(line.startswith("Ibias vdd ibias ") for line in body):
        raise CharacterizationError("the bench has no line 'Ibias vdd ibias' to set")
    if layout_ff is not None:
        body = [f"Clayout_{node} {node} 0 {layout_ff}f" for node in ("ip", "in", "qp", "qn")] + body
    if cross != 1.0:
        body = widen_cross(body, cross)
    if tail_ff is not None:
        body = load_tail(body, tail_ff)
    header = [f"* proof bench {kit} {process} {temperature} C"]
    header += facts.deck_header(process, temperature, full=True, options=())
    return header + body


def load_tail(lines, tail_ff):
    """A capacitor of TAIL_FF from the tail node of the delay cell to ground."""
    result, inside, added = [], False, 0
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "delay_cell"]:
            inside = True
        elif words[:1] == [".ends"] and inside:
            result.append(f"Ctail_study TAIL 0 {tail_ff}f")
            inside, added = False, added + 1
        result.append(line)
    if added != 1:
        raise CharacterizationError(f"found {added} delay cells in the bench, expected 1")
    return result


def run(kit, process, temperature, ibias, layout_ff, folder, cross=1.0, dead_ok=False, tail_ff=None):
    """The proof bench at one corner, as proof_deck builds it. A ring that
    did not settle is an error unless DEAD_OK."""
    deck = proof_deck(kit, process, temperature, ibias, layout_ff, cross, tail_ff)
    return settled(simulate(kit, "\n".join(deck) + "\n", folder), dead_ok, folder)


def settled(figures, dead_ok, folder):
    """FIGURES of a settled run. An unsettled run is refused unless DEAD_OK."""
    if figures["settled"] not in (0, 1):
        raise CharacterizationError(f"settled = {figures['settled']:g} in {folder} is neither 0 nor 1")
    if figures["settled"] != 1 and not dead_ok:
        raise CharacterizationError(f"the ring did not settle in {folder}")
    return figures


def search(kit, process, temperature, layout_ff, folder, start, target=F_TARGET):
    """IBIAS for TARGET MHz by a secant search on log IBIAS, from START and
    10 % above it."""
    points = []
    bias = [start, start * 1.1]
    for index in range(SEARCH_RUNS):
        current = bias[index]
        figures = run(kit, process, temperature, current, layout_ff, folder / f"step{index}")
        points.append((current, figures))
        if abs(figures["f_mhz"] - target) <= SEARCH_TOLERANCE:
            return current, figures, len(points)
        if len(points) >= 2:
            (a, fa), (b, fb) = points[-2], points[-1]
            slope = (math.log(fb["f_mhz"]) - math.log(fa["f_mhz"])) / (math.log(b) - math.log(a))
            if slope <= 0:
                raise CharacterizationError(f"the frequency does not rise with IBIAS near {b * 1e6:.3f} uA")
            bias.append(math.exp(math.log(b) + (math.log(target) - math.log(fb["f_mhz"])) / slope))
    raise CharacterizationError(f"no IBIAS within {SEARCH_TOLERANCE * 1e3:.0f} kHz of {target} MHz "
                                f"in {SEARCH_RUNS} runs at {process} {temperature} C")


# REPORT

def main():
    parser = argparse.ArgumentParser(description="frequency, swing and power over corners and bias")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--ibias", type=float, nargs="+", required=True, help="A")
    parser.add_argument("--layout-ff", type=float, default=LAYOUT_ESTIMATE_FF)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    kit = arguments.kit
    Kit(kit)
    folder = ROOT / "build" / "characterize" / kit
    values = sizes(kit)
    nominal = float(values["ibias_nom"])
    maximum = float(values["ibias_max"])
    layout = arguments.layout_ff

    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = [(process, temperature, ibias) for process, temperature in CORNERS for ibias in arguments.ibias]
        sweep = [pool.submit(run, kit, *job, layout, folder / f"{job[0]}_{job[1]}_{job[2] * 1e9:.0f}n")
                 for job in jobs]
        carrier = pool.submit(search, kit, *CARRIER, layout, folder / "carrier", nominal)
        proof = pool.submit(run, kit, "tt", 27, None, None, folder / "proof_schematic")
        proof_layout = pool.submit(run, kit, "tt", 27, None, layout, folder / "proof_layout")
        carrier_bias, carrier_figures, carrier_runs = carrier.result()
        faults = [pool.submit(run, kit, "tt", 37, bias, layout, folder / f"fault_{name}", 2.0, True)
                  for name, bias in (("carrier", carrier_bias), ("max", maximum))]
        sweep = [job.result() for job in sweep]
        proof, proof_layout = proof.result(), proof_layout.result()
        faults = [job.result() for job in faults]

    command = "python3 sizing/characterize.py " + " ".join(sys.argv[1:])
    title = f"Characterisation on {kit.upper()}"
    lines = [".. written by sizing/characterize.py; do not edit", "", title, "=" * len(title), "",
             f"These runs of the proof bench were made by ``{command}``. The bench loads every output with two",
             "mixer-switch gates biased from the replica and holds the injection source networks on INJP,",
             f"INJN, INJDP and INJDN with injection off. Except for the proof rows, {layout:g} fF on each output",
             "stands for the layout estimate. The rows of the specification bind on the extracted layout, not",
             "on these runs.", "",
             "Corners and bias", "----------------", ""]
    rows = []
    for (process, temperature, ibias), figures in zip(jobs, sweep):
        rows.append([f"{process} {temperature} C", f"{ibias * 1e6:.3f}", f"{figures['f_mhz']:.1f}",
                     f"{figures['swing_mvpp']:.0f}", f"{figures['power_uw']:.1f}", f"{figures['switch_on_off']:.0f}",
                     f"{figures['cm_out']:.3f}", f"{figures['cm_switch']:.3f}"])
    lines += table(["Corner", "IBIAS (uA)", "f (MHz)", "Swing (mVpp)", "Power (uW)", "Switch on/off",
                    "Output level (V)", "Switch level (V)"], rows)
    lines += ["Carrier at tt 37 C", "------------------", "",
              f"A secant search on IBIAS found {carrier_figures['f_mhz']:.2f} MHz at {carrier_bias * 1e6:.3f} uA "
              f"in {carrier_runs} runs.", ""]
    lines += table(["IBIAS (uA)", "f (MHz)", "Swing (mVpp)", "Power (uW)", "Switch on/off"],
                   [[f"{carrier_bias * 1e6:.3f}", f"{carrier_figures['f_mhz']:.2f}",
                     f"{carrier_figures['swing_mvpp']:.0f}", f"{carrier_figures['power_uw']:.1f}",
                     f"{carrier_figures['switch_on_off']:.0f}"]])
    lines += ["Prediction against the schematic", "--------------------------------", "",
              "At tt 27 C and IBIAS_nom, without and with the layout estimate. The predictions are those",
              "that design/KIT/sizes.tcl records.", ""]
    rows = []
    for name, key, figures in (("schematic", "schematic", proof), ("layout estimate", "layout", proof_layout)):
        predicted_f = float(values[f"predicted_f_{key}"]) / 1e6
        predicted_swing = float(values[f"predicted_swing_{key}"]) * 1e3
        rows.append([name, f"{predicted_f:.1f}", f"{figures['f_mhz']:.1f}",
                     f"{(predicted_f - figures['f_mhz']) / figures['f_mhz']:+.1%}",
                     f"{predicted_swing:.0f}", f"{figures['swing_mvpp']:.0f}"])
    lines += table(["Case", "Predicted f (MHz)", "Simulated f (MHz)", "Error", "Predicted swing (mVpp)",
                    "Simulated swing (mVpp)"], rows)
    lines += ["Cross-coupled loads widened two-fold", "------------------------------------", "",
              "M2 and M5 twice as wide in the bench netlist, at tt 37 C.", ""]
    rows = []
    for (name, bias), figures in zip((("IBIAS for 403.5 MHz without the fault", carrier_bias),
                                      ("IBIAS_max", maximum)), faults):
        state = f"{figures['f_mhz']:.1f}" if figures["settled"] == 1 else "did not settle"
        rows.append([name, f"{bias * 1e6:.3f}", state, f"{figures['swing_mvpp']:.0f}"])
    lines += table(["Bias", "IBIAS (uA)", "f (MHz)", "Swing (mVpp)"], rows)
    path = ROOT / "doc" / f"characterization_{kit}.rst"
    path.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except CharacterizationError as error:
        print(f"characterisation failed: {error}", file=sys.stderr)
        sys.exit(1)
