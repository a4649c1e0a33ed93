import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit  # noqa: E402

WIDTH_UM = 2.0                 # one finger, the width the VCO's fingers use
VGS_STEP = 0.01
PASS_STEP = 0.01
PASS_DROP = 0.01
VDS_STEP = 0.05
AC_FREQUENCY = 1e5             # Hz, start of the low band; the high band starts at twice this
WATCH = 1e-6                   # S/V, slope of the level watches
CORNERS = [("tt", 25), ("tt", 45), ("ss", 25), ("ss", 45), ("ff", 25), ("ff", 45), ("tt", 27)]
LENGTHS_UM = {
    "sky130": [0.15, 0.20, 0.30, 0.45, 0.60, 1.00, 1.50, 2.00],
    "sg13g2": [0.13, 0.20, 0.26, 0.39, 0.60, 1.00, 1.50, 2.00],
}

# CELL TABLES
FINGERS = 2
CELL_AC_STEP = 0.05
CELL_LENGTHS_UM = {
    "sky130": {"nmos": (0.15, 0.5), "pmos": (0.2,)},
    "sg13g2": {"nmos": (0.13, 1.0), "pmos": (0.18,)},
}

# SKY130's models are binned on the finger width with edges at 0.55 and
# 1.0 um, and the current per um bends sharply at both, so both are grid
# points. SG13G2's PSP model is not binned.
CELL_WIDTHS_UM = {
    ("sky130", "nmos", 0.15): (0.42, 0.46, 0.5, 0.55, 0.6, 0.65, 0.75, 0.85, 1.0, 1.25, 1.5, 2.0),
    ("sky130", "nmos", 0.5): (1.0, 1.5, 2.0, 3.0),
    ("sky130", "pmos", 0.2): (0.42, 0.46, 0.5, 0.55, 0.65, 0.75, 0.85, 1.0, 1.25, 1.5, 1.75, 2.0),
    ("sg13g2", "nmos", 0.13): (0.3, 0.35, 0.4, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0),
    ("sg13g2", "nmos", 1.0): (1.0, 1.5, 2.0, 3.0),
    ("sg13g2", "pmos", 0.18): (0.3, 0.35, 0.45, 0.57, 0.75, 1.0, 1.4, 2.0),
}
SWITCH_VSB = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9)   # sources on the tail or the mixer level
BODY_VSB = (0.0, 0.15, 0.3)                    # sources on their body
CELL_VSB = {
    ("sky130", "nmos", 0.15): SWITCH_VSB,
    ("sky130", "nmos", 0.5): BODY_VSB,
    ("sky130", "pmos", 0.2): BODY_VSB,
    ("sg13g2", "nmos", 0.13): SWITCH_VSB,
    ("sg13g2", "nmos", 1.0): BODY_VSB,
    ("sg13g2", "pmos", 0.18): BODY_VSB,
}

# Two fingers on a shared drain strip, as the schematics draw them. The
# SKY130 junction expressions are those of the xschem netlist; SG13G2's
# model works out its own from ng.
FINGER_GEOMETRY = {
    "sky130": f"nf={FINGERS} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
              "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
              "nrd='0.29 / W' nrs='0.29 / W'",
    "sg13g2": f"ng={FINGERS}",
}
PASS_WIDTHS_UM = {
    "sky130": (0.42, 0.5, 0.55, 0.65, 0.75, 0.85, 1.0, 1.25, 1.5, 1.75, 2.0),
    "sg13g2": (0.3, 0.4, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0),
}

# A run fails when the AC and the DC sweep disagree by more than this on
# gm, which would mean that the AC points sit at other gate voltages.
GM_AGREEMENT = 0.02
GM_CHECK_CURRENT = 1e-9        # A, below which gm is not compared
EXTRA_STEPS = 2                # VGS steps swept past VDD

SPICE_ENVIRONMENT = {"OMP_NUM_THREADS": "1"}


def grid(stop, step):
    count = int(round(stop / step))
    return np.round(np.arange(count + 1) * step, 6)


def size_text(kit, microns):
    width, length = (f"{value:g}" for value in microns)
    return kit.fact("size_format").replace("%s", width, 1).replace("%s", length, 1)


def finger_size(kit, finger, length):
    """Instance parameters of a two-finger device of FINGER um fingers."""
    return f"{size_text(kit, (FINGERS * finger, length))} {FINGER_GEOMETRY[kit.name]}"


def save_lines(probes):
    return ["save " + " ".join(probes[start:start + 40]) for start in range(0, len(probes), 40)]


# SWEEP DECKS

def write_deck(kit, device, groups, process, temperature, ac_step, folder, title):
    """One deck of GROUPS, each a (size, VSB) pair with one device, all
    gates on one node and all drains on another.

    A DC sweep of the gate inside a sweep of the drain gives the drain
    currents on the VGS and VDS grids, and two steps past the top of VGS
    for the slope there. The AC run then measures at every
    AC_STEP of VGS and every VDS step: B sources that name hertz set both
    levels from the frequency, and ngspice solves the operating point again
    at every frequency. The sweep passes every level twice, in a low and a
    high band of frequencies. The gate is driven with 1 V and the drain with
    1 V at 90 degrees, so the real and imaginary parts at the two
    frequencies give gm, gds and the capacitances apart. Overlap and
    junction capacitance are included, which the models' own cgg and cdd
    leave out. A square-law watch on each of the two nodes shows its level
    in the AC currents."""
    sign = 1 if device == "nmos" else -1
    bodies = sorted({vsb for _, vsb in groups})
    count = len(grid(kit.vdd, ac_step))
    levels = count * len(grid(kit.vdd, VDS_STEP))
    step = AC_FREQUENCY / levels
    point = f"max(0, floor((hertz - {AC_FREQUENCY:g}) / {step!r} + 0.25))"
    level = f"({point} - {levels} * floor(({point} + 0.5) / {levels}))"
    drain_step = f"floor(({level} + 0.5) / {count})"
    lines = [f"* {title}"] + kit.deck_header(process, temperature, full=False)
    lines += [
        f"Bgate gate_level 0 V = {sign * ac_step:.4f} * ({level} - {count} * {drain_step})",
        f"Bdrain drain_level 0 V = {sign * VDS_STEP:.4f} * {drain_step}",
        "Vg gate gate_level dc 0 ac 1",
        "Vd drain drain_level dc 0 ac 1 90",
        "Vgate_watch gate gate_watch 0",
        f"Bgate_watch gate_watch 0 I = {WATCH / 2:g} * v(gate_watch) * v(gate_watch)",
        "Vdrain_watch drain drain_watch 0",
        f"Bdrain_watch drain_watch 0 I = {WATCH / 2:g} * v(drain_watch) * v(drain_watch)",
    ]
    lines += [f"Vs{index} body{index} 0 dc {-sign * vsb:.4f}" for index, vsb in enumerate(bodies)]
    for number, (size, vsb) in enumerate(groups):
        lines += [
            f"Vgp{number} g{number} gate 0",
            f"Vdp{number} d{number} drain 0",
            f"Vbp{number} b{number} body{bodies.index(vsb)} 0",
            f"X{number} d{number} g{number} 0 b{number} {kit.model(device)} {size}",
        ]
    numbers = range(len(groups))
    lines += [".control", "set filetype=binary"]
    lines += save_lines(["v(gate)", "v(drain)"] + [f"i(Vdp{number})" for number in numbers])
    top = kit.vdd + EXTRA_STEPS * VGS_STEP
    lines += [f"dc Vg 0 {sign * top:.4f} {sign * VGS_STEP:.4f} Vd 0 {sign * kit.vdd:.4f} {sign * VDS_STEP:.4f}",
              "write dc.raw"]
    lines += save_lines(["i(Vgate_watch)", "i(Vdrain_watch)"]
                        + [f"i(V{kind}p{number})" for kind in "gb" for number in numbers])
    last = AC_FREQUENCY + (2 * levels - 1) * step
    lines += [f"ac lin {2 * levels} {AC_FREQUENCY!r} {last!r}", "write ac.raw", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("dc.raw", "ac.raw"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.spice").write_text("\n".join(lines) + "\n")
    kit.write_spiceinit(folder)


def write_pass_deck(kit, process, temperature, folder):
    """Channel conductance of NMOS gated at VDD with their body on VSS and
    of PMOS gated at VSS with their body on VDD, at 10 mV across, against
    the level of both terminals, one of each per finger width. The body
    effect of a pass device needs these, since the gm/ID tables hold the
    source on the body."""
    length = LENGTHS_UM[kit.name][0]
    lines = [f"* pass devices {kit.name} {process} {temperature} C"]
    lines += kit.deck_header(process, temperature, full=False)
    lines += [
        f"Vdd vdd 0 {kit.vdd}",
        "Vlevel level 0 0",
    ]
    for index, finger in enumerate(PASS_WIDTHS_UM[kit.name]):
        size = finger_size(kit, finger, length)
        lines += [
            f"Vn{index} drain_n{index} level {PASS_DROP}",
            f"Vp{index} drain_p{index} level {PASS_DROP}",
            f"Xn{index} drain_n{index} vdd level 0 {kit.model('nmos')} {size}",
            f"Xp{index} drain_p{index} 0 level vdd {kit.model('pmos')} {size}",
        ]
    probes = [f"i(V{kind}{index})" for index in range(len(PASS_WIDTHS_UM[kit.name])) for kind in "np"]
    lines += [".control", "set filetype=binary"] + save_lines(probes)
    lines += [f"dc Vlevel 0 {kit.vdd:.4f} {PASS_STEP}", "write pass.raw", ".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pass.raw").unlink(missing_ok=True)
    (folder / "deck.spice").write_text("\n".join(lines) + "\n")
    kit.write_spiceinit(folder)


def run_deck(folder, last="ac.raw"):
    environment = dict(os.environ, **SPICE_ENVIRONMENT)
    result = subprocess.run(
        ["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
        capture_output=True, text=True)
    (folder / "run.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / last).exists():
        raise RuntimeError(f"ngspice failed in {folder}, see run.txt")
    return folder


# READING

def read_raw(path):
    """Plots of an ngspice binary raw file, each as (vector names, values
    by point and vector)."""
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise RuntimeError(f"{path}: no data after byte {position}")
        fields, names = {}, []
        lines = data[position:marker].decode(errors="replace").splitlines()
        for number, line in enumerate(lines):
            if line.startswith("Variables:"):
                names = [entry.split()[1].lower() for entry in lines[number + 1:] if entry.strip()]
                break
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise RuntimeError(f"{path}: garbled plot header near byte {position}") from error
        if len(names) != count:
            raise RuntimeError(f"{path}: {len(names)} vector names for {count} vectors")
        parts = 2 if "complex" in fields.get("Flags", "") else 1
        start = marker + len(b"Binary:\n")
        size = points * count * parts
        if start + 8 * size > len(data):
            raise RuntimeError(f"{path}: cut short in plot '{fields.get('Plotname', '?')}'")
        values = np.frombuffer(data, dtype="<f8", count=size, offset=start).reshape(points, count, parts)
        plots.append((names, values[..., 0] + 1j * values[..., 1] if parts == 2 else values[..., 0]))
        position = start + 8 * size
        while data[position:position + 1] == b"\n":
            position += 1
    return plots


def traces(plot, names, path):
    """Vectors NAMES of one plot, as values by point and name."""
    index = {name: position for position, name in enumerate(plot[0])}
    missing = [name for name in names if name not in index]
    if missing:
        raise RuntimeError(f"{path}: no vector {missing[0]}")
    return plot[1][:, [index[name] for name in names]]


def read_run(kit, device, folder, groups, ac_step):
    """Drain current and its slope [group, VDS, VGS] from the DC sweep, and
    gm, gds and the capacitances [group, VDS, AC level] from the AC run."""
    sign = 1 if device == "nmos" else -1
    vds = grid(kit.vdd, VDS_STEP)
    vgs = grid(kit.vdd, VGS_STEP)
    ac_levels = grid(kit.vdd, ac_step)
    dc = read_raw(folder / "dc.raw")
    ac = read_raw(folder / "ac.raw")
    if len(dc) != 1 or len(ac) != 1:
        raise RuntimeError(f"{folder}: {len(dc)} DC and {len(ac)} AC plots, expected one each")
    dc, ac = dc[0], ac[0]
    numbers = range(len(groups))

    # gate swept inside the drain
    swept = np.real(traces(dc, ["v(gate)", "v(drain)"], folder)) * sign
    extended = grid(kit.vdd + EXTRA_STEPS * VGS_STEP, VGS_STEP)
    expected = np.stack(np.meshgrid(extended, vds), axis=-1).reshape(-1, 2)
    if swept.shape != expected.shape or np.max(np.abs(swept - expected)) > 1e-6:
        raise RuntimeError(f"{folder}: the DC sweep does not run over the VGS and VDS grids")
    shape = (len(groups), len(vds), -1)
    current = np.abs(np.real(traces(dc, [f"i(vdp{number})" for number in numbers], folder)))

    # two bands of frequencies; every device current is minus i() of its probe
    frequency = np.real(ac[1][:, 0])
    count = len(vds) * len(ac_levels)
    points = AC_FREQUENCY * (1 + np.arange(2 * count) / count)
    if len(frequency) != len(points) or np.max(np.abs(frequency / points - 1)) > 1e-9:
        raise RuntimeError(f"{folder}: {len(frequency)} AC points, expected {len(points)}")
    watch = traces(ac, ["i(vgate_watch)", "i(vdrain_watch)"], folder)
    watched = np.column_stack([watch[:, 0].real, watch[:, 1].imag]) / WATCH * sign
    expected = np.tile(np.stack(np.meshgrid(ac_levels, vds), axis=-1).reshape(-1, 2), (2, 1))
    if np.max(np.abs(watched - expected)) > 1e-6:
        raise RuntimeError(f"{folder}: the AC points do not sit on the VGS and VDS grids")
    omega = 2 * math.pi * frequency[:, None]
    low, high = slice(0, count), slice(count, None)
    spread = omega[high] - omega[low]
    gate = -traces(ac, [f"i(vgp{number})" for number in numbers], folder)
    drain = -traces(ac, [f"i(vdp{number})" for number in numbers], folder)
    bulk = -traces(ac, [f"i(vbp{number})" for number in numbers], folder)
    cdd = -(drain[high].real - drain[low].real) / spread
    drain_gate = (drain[high].imag - drain[low].imag) / spread
    cgg = (gate[high].imag - gate[low].imag) / spread
    cgd = (gate[high].real - gate[low].real) / spread
    cgb = -(bulk[high].imag - bulk[low].imag) / spread
    result = {
        "gm": np.abs(drain[low].real + omega[low] * cdd),
        "gds": drain[low].imag - omega[low] * drain_gate,
        "cgg": cgg, "cgd": cgd, "cgs": cgg - cgd - cgb, "cdd": cdd, "cdg": -drain_gate,
    }
    result = {name: values.T.reshape(shape) for name, values in result.items()}
    current = current.T.reshape(shape)
    result["id"] = current[..., :len(vgs)]
    result["slope"] = slope(current, VGS_STEP)[..., :len(vgs)]
    return result


def read_pass_run(kit, folder):
    plots = read_raw(folder / "pass.raw")
    levels = grid(kit.vdd, PASS_STEP)
    if len(plots) != 1:
        raise RuntimeError(f"{folder}: {len(plots)} plots, expected one")
    result = {}
    for device, kind in (("nmos", "n"), ("pmos", "p")):
        fingers = np.array(PASS_WIDTHS_UM[kit.name])
        current = np.real(traces(plots[0], [f"i(v{kind}{index})" for index in range(len(fingers))], folder))
        if len(current) != len(levels):
            raise RuntimeError(f"{folder}: {len(current)} pass points, expected {len(levels)}")
        result[device] = np.abs(current.T) / PASS_DROP / (FINGERS * fingers[:, None])
    return levels, result


def slope(values, step):
    """Derivative along the last axis by fourth-order differences, one-sided
    at the ends. Central second-order differences miss by 1.2 % where the
    current grows by e every 37 mV."""
    result = np.empty_like(values)
    result[..., 2:-2] = (values[..., :-4] - 8 * values[..., 1:-3] + 8 * values[..., 3:-1] - values[..., 4:]) / 12
    result[..., 0] = (-25 * values[..., 0] + 48 * values[..., 1] - 36 * values[..., 2]
                      + 16 * values[..., 3] - 3 * values[..., 4]) / 12
    result[..., 1] = (-3 * values[..., 0] - 10 * values[..., 1] + 18 * values[..., 2]
                      - 6 * values[..., 3] + values[..., 4]) / 12
    result[..., -1] = (25 * values[..., -1] - 48 * values[..., -2] + 36 * values[..., -3]
                       - 16 * values[..., -4] + 3 * values[..., -5]) / 12
    result[..., -2] = (3 * values[..., -1] + 10 * values[..., -2] - 18 * values[..., -3]
                       + 6 * values[..., -4] - values[..., -5]) / 12
    return result / step


def check_gm(folder, run, every):
    """The AC gm against the slope of the DC current at the AC levels."""
    from_dc = run["slope"][..., ::every]
    current = run["id"][..., ::every]
    measured = current > GM_CHECK_CURRENT
    error = np.abs(from_dc[measured] / run["gm"][measured] - 1)
    if error.size and error.max() > GM_AGREEMENT:
        raise RuntimeError(f"{folder}: AC and DC gm differ by {error.max():.1%}")


def on_vgs_grid(kit, folder, run, ac_step):
    """Quantities of a run on the VGS grid. gm comes from the DC current.
    The AC quantities are interpolated by cubic splines along VGS, gds as
    its logarithm since it grows like the current."""
    vgs = grid(kit.vdd, VGS_STEP)
    ac_levels = grid(kit.vdd, ac_step)
    result = {"id": run["id"], "gm": np.abs(run["slope"])}
    if np.any(run["gds"] <= 0):
        raise RuntimeError(f"{folder}: gds is not positive at every AC point")
    result["gds"] = np.exp(CubicSpline(ac_levels, np.log(run["gds"]), axis=-1)(vgs))
    for name in ("cgg", "cgd", "cgs", "cdd", "cdg"):
        result[name] = CubicSpline(ac_levels, run[name], axis=-1)(vgs)
    return result


# TABLE FILES

def table_path(kit_name, device, process, temperature):
    return ROOT / "build" / "gmid" / kit_name / f"{device}_{process}_{temperature}.npz"


def cell_table_path(kit_name, device, length, process, temperature):
    return ROOT / "build" / "gmid" / kit_name / f"cell_{device}_l{length:g}_{process}_{temperature}.npz"


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables from ngspice sweeps")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()
    kit = Kit(arguments.kit)
    lengths = LENGTHS_UM[kit.name]
    runs = ROOT / "build" / "gmid" / kit.name / "runs"

    # DECKS
    jobs = []
    for device in ("nmos", "pmos"):
        for process, temperature in CORNERS:
            groups = [(size_text(kit, (WIDTH_UM, length)), 0.0) for length in lengths]
            folder = runs / f"{device}_{process}_{temperature}"
            write_deck(kit, device, groups, process, temperature, VGS_STEP, folder,
                       f"gm/ID sweep {kit.name} {kit.model(device)} {process} {temperature} C")
            jobs.append(("table", device, None, process, temperature, groups, VGS_STEP, folder))
            for length in CELL_LENGTHS_UM[kit.name][device]:
                key = (kit.name, device, length)
                groups = [(finger_size(kit, finger, length), vsb)
                          for finger in CELL_WIDTHS_UM[key] for vsb in CELL_VSB[key]]
                folder = runs / f"cell_{device}_l{length:g}_{process}_{temperature}"
                write_deck(kit, device, groups, process, temperature, CELL_AC_STEP, folder,
                           f"cell sweep {kit.name} {kit.model(device)} L={length} {process} {temperature} C")
                jobs.append(("cell", device, length, process, temperature, groups, CELL_AC_STEP, folder))
    passes = []
    for process, temperature in CORNERS:
        folder = runs / f"pass_{process}_{temperature}"
        write_pass_deck(kit, process, temperature, folder)
        passes.append((process, temperature, folder))

    # RUNS, LARGEST FIRST
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        ordered = sorted(jobs, key=lambda job: -len(job[5]) / job[6])
        runs_done = [pool.submit(run_deck, job[7]) for job in ordered]
        runs_done += [pool.submit(run_deck, job[2], "pass.raw") for job in passes]
        for run in runs_done:
            run.result()

    # TABLES
    vds = grid(kit.vdd, VDS_STEP)
    vgs = grid(kit.vdd, VGS_STEP)
    for kind, device, length, process, temperature, groups, ac_step, folder in jobs:
        run = read_run(kit, device, folder, groups, ac_step)
        every = int(round(ac_step / VGS_STEP))
        check_gm(folder, run, every)
        common = dict(kit=kit.name, device=device, model=kit.model(device), process=process,
                      temperature=float(temperature), vds=vds, vgs=vgs)
        if kind == "table":
            path = table_path(kit.name, device, process, temperature)
            arrays = {name: run[name] for name in ("id", "gm", "gds", "cgg", "cgd", "cgs", "cdd")}
            np.savez(path, width_um=WIDTH_UM, length_um=np.array(lengths), **common, **arrays)
        else:
            key = (kit.name, device, length)
            widths = np.array(CELL_WIDTHS_UM[key])
            vsb = np.array(CELL_VSB[key])
            shape = (len(widths), len(vsb), len(vds), len(vgs))
            total = (FINGERS * widths)[:, None, None, None]
            arrays = {name: values.reshape(shape) / total for name, values in on_vgs_grid(kit, folder, run, ac_step).items()}
            path = cell_table_path(kit.name, device, length, process, temperature)
            np.savez(path, length_um=length, fingers=FINGERS, geometry=FINGER_GEOMETRY[kit.name],
                     width_um=widths, vsb=vsb, ac_step=ac_step, **common, **arrays)
        print(f"wrote {path.relative_to(ROOT)}")

    for process, temperature, folder in passes:
        levels, conductances = read_pass_run(kit, folder)
        path = table_path(kit.name, "pass", process, temperature)
        np.savez(path, kit=kit.name, process=process, temperature=float(temperature),
                 width_um=np.array(PASS_WIDTHS_UM[kit.name]), fingers=FINGERS, length_um=lengths[0],
                 level=levels, nmos=conductances["nmos"], pmos=conductances["pmos"])
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
