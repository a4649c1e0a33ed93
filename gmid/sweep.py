import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
from spicelib import RawRead

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit  # noqa: E402

WIDTH_UM = 2.0                 # one finger, the width the VCO's fingers use
VGS_STEP = 0.01
PASS_STEP = 0.01
PASS_DROP = 0.01
VDS_STEP = 0.05
AC_FREQUENCY = 1e6
CORNERS = [("tt", 25), ("tt", 45), ("ss", 25), ("ss", 45), ("ff", 25), ("ff", 45), ("tt", 27)]
LENGTHS_UM = {
    "sky130": [0.15, 0.20, 0.30, 0.45, 0.60, 1.00, 1.50, 2.00],
    "sg13g2": [0.13, 0.20, 0.26, 0.39, 0.60, 1.00, 1.50, 2.00],
}

# glibc hands memory back after every AC analysis, which doubled the run
# time of the AC loop in system calls; a large pad keeps it.
SPICE_ENVIRONMENT = {
    "MALLOC_TOP_PAD_": "268435456",
    "MALLOC_TRIM_THRESHOLD_": "536870912",
    "MALLOC_MMAP_THRESHOLD_": "536870912",
    "OMP_NUM_THREADS": "1",
}


def grid(stop, step):
    count = int(round(stop / step))
    return np.round(np.arange(count + 1) * step, 6)


def size_text(kit, microns):
    width, length = (f"{value:g}" for value in microns)
    return kit.fact("size_format").replace("%s", width, 1).replace("%s", length, 1)


def write_deck(kit, device, length, process, temperature, folder):
    """One deck per device, length and corner.

    Set A has the AC drive on the gate and set B on the drain, one device of
    each per VDS value, all gates on one swept node. The DC sweep gives the
    drain currents; an AC run at every VGS step gives conductances and
    capacitances, so overlap and junction capacitance are included, which
    the models' own cgg and cdd leave out."""
    sign = 1 if device == "nmos" else -1
    vdd = kit.vdd
    vds_values = grid(vdd, VDS_STEP)
    steps = len(grid(vdd, VGS_STEP))
    model = kit.model(device)
    size = size_text(kit, (WIDTH_UM, length))
    lines = [f"* gm/ID sweep {kit.name} {model} L={length} {process} {temperature} C"]
    lines += kit.model_lines(process)
    lines += [f".temp {temperature}", ".options reltol=1e-4", "Vg gate 0 0"]
    for index, vds in enumerate(vds_values):
        level = f"{sign * vds:.4f}"
        lines += [
            f"Vga{index} ga{index} gate dc 0 ac 1",
            f"Vda{index} da{index} 0 dc {level}",
            f"Vba{index} ba{index} 0 dc 0",
            f"Xa{index} da{index} ga{index} 0 ba{index} {model} {size}",
            f"Vgb{index} gb{index} gate dc 0",
            f"Vdb{index} db{index} 0 dc {level} ac 1",
            f"Xb{index} db{index} gb{index} 0 0 {model} {size}",
        ]
    drain_currents = " ".join(f"i(Vda{index})" for index in range(len(vds_values)))
    ac_currents = " ".join(
        f"i(Vga{index}) i(Vda{index}) i(Vba{index}) i(Vgb{index}) i(Vdb{index})"
        for index in range(len(vds_values)))
    step = sign * VGS_STEP
    # spicelib reads an ASCII raw file in one pass; a binary one trace by trace
    lines += [
        ".control",
        "set filetype=ascii",
        "let vgate = 0",
        f"save {drain_currents}",
        f"dc Vg 0 {sign * vdd:.4f} {step:.4f}",
        "write dc.raw",
        "set appendwrite",
        f"save {ac_currents}",
        f"repeat {steps}",
        "alter Vg dc = $&vgate",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        "write ac.raw",
        f"let vgate = vgate + {step:.4f}",
        "destroy all",
        "end",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("dc.raw", "ac.raw"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.spice").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit()) + "\n")


def write_pass_deck(kit, process, temperature, folder):
    """Channel conductance of an NMOS gated at VDD with its body on VSS and
    of a PMOS gated at VSS with its body on VDD, at 10 mV across, against
    the level of both terminals. The body effect of a pass device needs
    these, since the gm/ID tables hold the source on the body."""
    size = size_text(kit, (WIDTH_UM, LENGTHS_UM[kit.name][0]))
    lines = [f"* pass devices {kit.name} {process} {temperature} C"]
    lines += kit.model_lines(process)
    lines += [
        f".temp {temperature}", ".options reltol=1e-4",
        f"Vdd vdd 0 {kit.vdd}",
        "Vlevel level 0 0",
        f"Vn drain_n level {PASS_DROP}",
        f"Vp drain_p level {PASS_DROP}",
        f"Xn drain_n vdd level 0 {kit.model('nmos')} {size}",
        f"Xp drain_p 0 level vdd {kit.model('pmos')} {size}",
        ".control",
        "set filetype=ascii",
        "save i(Vn) i(Vp)",
        f"dc Vlevel 0 {kit.vdd:.4f} {PASS_STEP}",
        "write pass.raw",
        ".endc",
        ".end",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pass.raw").unlink(missing_ok=True)
    (folder / "deck.spice").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit()) + "\n")


def read_pass_run(kit, folder):
    raw = RawRead(str(folder / "pass.raw"), verbose=False)
    levels = grid(kit.vdd, PASS_STEP)
    result = {}
    for device, probe in (("nmos", "i(vn)"), ("pmos", "i(vp)")):
        current = np.real(raw.get_trace(probe).get_wave())
        if len(current) != len(levels):
            raise RuntimeError(f"{folder}: {len(current)} pass points, expected {len(levels)}")
        result[device] = np.abs(current) / PASS_DROP
    return levels, result


def run_deck(folder, last="ac.raw"):
    environment = dict(os.environ, **SPICE_ENVIRONMENT)
    result = subprocess.run(
        ["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
        capture_output=True, text=True)
    (folder / "run.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / last).exists():
        raise RuntimeError(f"ngspice failed in {folder}, see run.txt")
    return folder


def read_run(kit, folder):
    """Arrays [VDS, VGS] of one deck's raw files."""
    vds_count = len(grid(kit.vdd, VDS_STEP))
    vgs_count = len(grid(kit.vdd, VGS_STEP))
    omega = 2 * math.pi * AC_FREQUENCY
    dc = RawRead(str(folder / "dc.raw"), verbose=False)
    ac = RawRead(str(folder / "ac.raw"), verbose=False)
    if len(ac.plots) != vgs_count:
        raise RuntimeError(f"{folder}: {len(ac.plots)} AC points, expected {vgs_count}")
    shape = (vds_count, vgs_count)
    result = {name: np.zeros(shape) for name in ("id", "gm", "gds", "cgg", "cgd", "cgb", "cdd")}
    for index in range(vds_count):
        current = np.real(dc.get_trace(f"i(vda{index})").get_wave())
        if len(current) != vgs_count:
            raise RuntimeError(f"{folder}: {len(current)} DC points, expected {vgs_count}")
        result["id"][index] = np.abs(current)
    names = {name.lower(): position for position, name in enumerate(ac.plots[0].get_trace_names())}
    for step, plot in enumerate(ac.plots):
        for index in range(vds_count):
            def trace(name):
                return complex(plot.get_trace(names[f"i({name}{index})"]).get_wave()[0])

            # currents into the device: each probe source sits with its
            # plus node on the device side, so the device current is minus i()
            gate_by_gate = -trace("vga")
            drain_by_gate = -trace("vda")
            bulk_by_gate = -trace("vba")
            gate_by_drain = -trace("vgb")
            drain_by_drain = -trace("vdb")
            result["gm"][index, step] = abs(drain_by_gate.real)
            result["cgg"][index, step] = gate_by_gate.imag / omega
            result["cgb"][index, step] = -bulk_by_gate.imag / omega
            result["gds"][index, step] = drain_by_drain.real
            result["cdd"][index, step] = drain_by_drain.imag / omega
            result["cgd"][index, step] = -gate_by_drain.imag / omega
    result["cgs"] = result["cgg"] - result["cgd"] - result["cgb"]
    del result["cgb"]
    return result


def table_path(kit_name, device, process, temperature):
    return ROOT / "build" / "gmid" / kit_name / f"{device}_{process}_{temperature}.npz"


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables from ngspice sweeps")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    kit = Kit(arguments.kit)
    lengths = LENGTHS_UM[kit.name]
    runs = ROOT / "build" / "gmid" / kit.name / "runs"

    jobs = []
    for device in ("nmos", "pmos"):
        for process, temperature in CORNERS:
            for length in lengths:
                folder = runs / f"{device}_{process}_{temperature}_l{length:g}"
                write_deck(kit, device, length, process, temperature, folder)
                jobs.append((device, process, temperature, length, folder))
    passes = []
    for process, temperature in CORNERS:
        folder = runs / f"pass_{process}_{temperature}"
        write_pass_deck(kit, process, temperature, folder)
        passes.append((process, temperature, folder))
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs_done = [pool.submit(run_deck, job[4]) for job in jobs]
        runs_done += [pool.submit(run_deck, job[2], "pass.raw") for job in passes]
        for run in runs_done:
            run.result()

    vds = grid(kit.vdd, VDS_STEP)
    vgs = grid(kit.vdd, VGS_STEP)
    for device in ("nmos", "pmos"):
        for process, temperature in CORNERS:
            runs_here = [read_run(kit, job[4]) for job in jobs
                         if job[:3] == (device, process, temperature)]
            arrays = {name: np.stack([run[name] for run in runs_here])
                      for name in runs_here[0]}
            path = table_path(kit.name, device, process, temperature)
            np.savez(
                path, kit=kit.name, device=device, model=kit.model(device),
                process=process, temperature=float(temperature), width_um=WIDTH_UM,
                length_um=np.array(lengths), vds=vds, vgs=vgs, **arrays)
            print(f"wrote {path.relative_to(ROOT)}")

    for process, temperature, folder in passes:
        levels, conductances = read_pass_run(kit, folder)
        path = table_path(kit.name, "pass", process, temperature)
        np.savez(path, kit=kit.name, process=process, temperature=float(temperature), width_um=WIDTH_UM,
                 length_um=lengths[0], level=levels, nmos=conductances["nmos"], pmos=conductances["pmos"])
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
