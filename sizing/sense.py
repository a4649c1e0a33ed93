import argparse
import hashlib
import math
import pathlib
import sys
from typing import NamedTuple

import numpy as np
from spicelib import RawRead

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit  # noqa: E402
from sizing import characterize  # noqa: E402

PERIODS_MIN = 20
POINTS = 1024                    # uniform samples a period
KCL_FRACTION = 0.005             # of the largest group term
RAW = "sense.raw"
DRAIN, GATE, SOURCE = 0, 1, 2


class Source(NamedTuple):
    scope: str                   # subcircuit, None for the top level
    device: str
    node: str
    terminals: tuple             # alternatives, each the terminals that hold NODE
    name: str
    instance: str                # whose copy of the source is read


# SENSE SOURCES
# XMINJP holds IP on its drain on SG13G2 and on its source on SKY130.
SOURCES = (
    Source("delay_cell", "XM4", "OUTP", ((DRAIN, GATE),), "diode", "x1.xi"),
    Source("delay_cell", "XM5", "OUTP", ((DRAIN,),), "cross_drain", "x1.xi"),
    Source("delay_cell", "XM2", "OUTP", ((GATE,),), "cross_gate", "x1.xi"),
    Source("delay_cell", "XM6", "OUTP", ((DRAIN,),), "pair_drain", "x1.xi"),
    Source("delay_cell", "XM3", "INP", ((GATE,),), "next_gate", "x1.xq"),
    Source("delay_cell", "XM3", "TAIL", ((SOURCE,),), "tail_m3", "x1.xi"),
    Source("delay_cell", "XM6", "TAIL", ((SOURCE,),), "tail_m6", "x1.xi"),
    Source("vco", "XMINJP", "IP", ((DRAIN,), (SOURCE,)), "injection", "x1"),
    Source(None, "XMX1ip", "ip", ((GATE,),), "mixer_first", ""),
    Source(None, "XMX2ip", "ip", ((GATE,),), "mixer_second", ""),
)
LAYOUT_SOURCE = Source(None, "Clayout_ip", "ip", ((0,),), "layout", "")
GROUPS = {
    "diode load": ("diode",),
    "cross-coupled loads": ("cross_drain", "cross_gate"),
    "pair drain": ("pair_drain",),
    "next pair gate": ("next_gate",),
    "mixer gates": ("mixer_first", "mixer_second"),
    "injection switch": ("injection",),
}
LAYOUT_GROUP = {"layout capacitor": ("layout",)}
PAIRS = ("tail_m3", "tail_m6")
VOLTAGES = {"ip": "v(ip)", "in": "v(in)", "qp": "v(qp)", "qn": "v(qn)", "tail": "v(x1.xi.tail)"}


class SenseError(characterize.CharacterizationError):
    pass


# DECK

def proof_deck(kit, process, temperature, ibias, layout_ff):
    """The lines of the deck that characterize.run simulates for the same
    arguments, without the cross-coupled fault."""
    try:
        return characterize.proof_deck(kit, process, temperature, ibias, layout_ff)
    except characterize.CharacterizationError as error:
        raise SenseError(str(error)) from error


def scopes(lines):
    """Indices of the element lines of every scope (None for the top level)
    and the ports of every subcircuit. Control lines are no elements."""
    elements, ports = {None: []}, {}
    scope, control = None, False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            scope = words[1].lower()
            ports[scope] = [word.lower() for word in words[2:]]
            elements[scope] = []
        elif keyword == ".ends":
            scope = None
        elif not keyword.startswith("."):
            elements[scope].append(index)
    return elements, ports


def find(lines, elements, scope, device):
    where = f"subcircuit {scope}" if scope else "the top level"
    if scope not in elements:
        raise SenseError(f"the bench has no {where}")
    found = [index for index in elements[scope] if lines[index].split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise SenseError(f"found {len(found)} lines of {device} in {where}, expected exactly one")
    return found[0]


def top_net(lines, instance, node):
    """The top-level net of NODE inside INSTANCE (a dotted path such as
    x1.xi), or None when NODE is no port of the subcircuit."""
    elements, ports = scopes(lines)
    path = instance.split(".") if instance else []
    chain = [None]
    for name in path:
        chain.append(lines[find(lines, elements, chain[-1], name)].split()[-1].lower())
    for depth in reversed(range(len(path))):
        inner = chain[depth + 1]
        if inner not in ports or node.lower() not in ports[inner]:
            return None
        words = lines[find(lines, elements, chain[depth], path[depth])].split()
        node = words[1 + ports[inner].index(node.lower())]
    return node.lower()


def insert_source(lines, source):
    """LINES with a 0 V source between NODE and the device terminals that
    held it, on a node of its own."""
    elements, _ = scopes(lines)
    index = find(lines, elements, source.scope, source.device)
    count = 2 if source.device[0].lower() == "c" else 4
    words = lines[index].split(None, count + 1)
    if len(words) < count + 1:
        raise SenseError(f"the line of {source.device} has fewer than {count} terminals")
    terminals = words[1:count + 1]
    held = tuple(position for position, word in enumerate(terminals) if word.lower() == source.node.lower())
    if held not in source.terminals:
        raise SenseError(f"{source.device} holds {source.node} on terminals {held}, "
                         f"expected one of {source.terminals}")
    inner = f"sense_{source.name}"
    if any(inner in line.lower().split() for line in lines):
        raise SenseError(f"the bench already has a node {inner}")
    outer = terminals[held[0]]
    for position in held:
        terminals[position] = inner
    edited = list(lines)
    edited[index] = " ".join([words[0]] + terminals + words[count + 1:])
    after = index + 1
    while after < len(edited) and edited[after].lstrip().startswith("+"):
        after += 1
    edited.insert(after, f"Vsense_{source.name} {outer} {inner} 0")
    return edited


def vector(source):
    if source.instance:
        return f"i(v.{source.instance}.vsense_{source.name})"
    return f"i(vsense_{source.name})"


def sensed(lines, layout=False):
    """The proof deck LINES with a sense source on every terminal on IP, the
    two pair sources of XI and a write of the settled waveforms to RAW."""
    sources = SOURCES + ((LAYOUT_SOURCE,) if layout else ())
    groups = dict(GROUPS, **(LAYOUT_GROUP if layout else {}))
    on_ip = {name for names in groups.values() for name in names}
    for source in sources:
        if source.name in on_ip and top_net(lines, source.instance, source.node) != "ip":
            raise SenseError(f"{source.node} of instance {source.instance or 'top'} is not on ip")
    for source in sources:
        lines = insert_source(lines, source)

    # control edits
    control = [index for index, line in enumerate(lines) if line.split()[:1] == [".control"]]
    if len(control) != 1:
        raise SenseError(f"found {len(control)} control blocks in the bench, expected exactly one")
    saves = [index for index in range(control[0], len(lines)) if lines[index].split()[:1] == ["save"]]
    settle = [index for index in range(control[0], len(lines))
              if lines[index].split() == ["source", "$ROOT/design/common/settle.spice"]]
    if len(saves) != 1 or len(settle) != 1:
        raise SenseError(f"found {len(saves)} save and {len(settle)} settle lines in the bench, expected one each")
    names = dict(VOLTAGES, **{source.name: vector(source) for source in sources})
    saved = lines[saves[0]].lower().split()
    lines = list(lines)
    lines[saves[0]] += "".join(f" {expression}" for expression in names.values() if expression not in saved)

    # The plot of the run is named as tran1, because ngspice reads a
    # variable in front of a dot as part of its name. A wrong name leaves
    # no raw file, which the analysis refuses.
    block = ["* SENSED WAVEFORMS",
             "let sense_first = floor(mean(time lt $settle_start) * length(time) + 0.5)",
             "let sense_last = length(time) - 1",
             "let sense_time = time[sense_first, sense_last]"]
    block += [f"let sense_{name} = {expression}[sense_first, sense_last]" for name, expression in names.items()]
    block += ["setplot new", "let time = tran1.sense_time"]
    block += [f"let {name} = tran1.sense_{name}" for name in names]
    block += ["setscale time", f"write {RAW} time " + " ".join(names), "setplot tran1"]
    return lines[:settle[0] + 1] + block + lines[settle[0] + 1:]


# ANALYSIS

def samples(time, waves):
    """TIME and WAVES as float arrays of one length, finite, with TIME
    rising."""
    time = np.asarray(time, dtype=float)
    arrays = {}
    for name, wave in waves.items():
        array = np.asarray(wave, dtype=float)
        if array.shape != time.shape:
            raise SenseError(f"{name} has {array.size} samples against {time.size} of time")
        if not np.all(np.isfinite(array)):
            raise SenseError(f"{name} holds a sample that is not a finite number")
        arrays[name] = array
    if not np.all(np.isfinite(time)):
        raise SenseError("time holds a sample that is not a finite number")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise SenseError("time does not rise")
    return time, arrays


def rising(time, difference):
    """Times where DIFFERENCE crosses zero upwards, interpolated linearly."""
    before, after = difference[:-1], difference[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    return time[index] - before[index] * (time[index + 1] - time[index]) / (after[index] - before[index])


def uniform(start, stop, periods):
    """Midpoints of POINTS equal steps a period, exact for the mean of any
    harmonic below POINTS."""
    count = periods * POINTS
    return start + (np.arange(count) + 0.5) * (stop - start) / count


def harmonics(time, v_ip, v_in, currents, periods_min=PERIODS_MIN):
    """The first-harmonic conductance G and capacitance C of each current
    out of IP in CURRENTS, against the fundamental of V_IP, over the whole
    periods between the first and last rising crossing of V_IP - V_IN."""
    time, arrays = samples(time, dict(v_ip=v_ip, v_in=v_in, **{f"current {key}": value
                                                                 for key, value in currents.items()}))
    difference = arrays["v_ip"] - arrays["v_in"]
    crossings = rising(time, difference)
    periods = len(crossings) - 1
    if periods < periods_min:
        raise SenseError(f"{max(periods, 0)} whole periods of IP - IN in the run, fewer than {periods_min}")
    start, stop = crossings[0], crossings[-1]
    omega = 2 * math.pi * periods / (stop - start)

    # fundamental of IP
    grid = uniform(start, stop, periods)
    angle = omega * (grid - start)
    voltage = np.interp(grid, time, arrays["v_ip"])
    sine, cosine = 2 * np.mean(voltage * np.sin(angle)), 2 * np.mean(voltage * np.cos(angle))
    amplitude = math.hypot(sine, cosine)
    if not amplitude > 0:
        raise SenseError("IP has no fundamental")
    phase = angle + math.atan2(cosine, sine)

    groups = {}
    for name in currents:
        current = np.interp(grid, time, arrays[f"current {name}"])
        in_phase, quadrature = 2 * np.mean(current * np.sin(phase)), 2 * np.mean(current * np.cos(phase))
        groups[name] = {"G": in_phase / amplitude, "C": quadrature / (omega * amplitude)}

    inside = (time >= start) & (time <= stop)
    return {"groups": groups, "f_hz": omega / (2 * math.pi), "amplitude": amplitude, "level": float(np.mean(voltage)),
            "swing_vpp": float(np.max(difference[inside]) - np.min(difference[inside])), "periods": periods,
            "start": start, "stop": stop, "sum_g": sum(group["G"] for group in groups.values()),
            "sum_c": sum(group["C"] for group in groups.values())}


def tail_figures(time, tail, pairs, start, stop, periods):
    """Range, mean and second-harmonic amplitude of the tail node over the
    whole periods from START to STOP, and the mean current of the pair
    whose source currents out of the tail node are PAIRS."""
    time, arrays = samples(time, dict(tail=tail, **{f"pair {index}": value for index, value in enumerate(pairs)}))
    grid = uniform(start, stop, periods)
    angle = 2 * math.pi * periods * (grid - start) / (stop - start)
    voltage = np.interp(grid, time, arrays["tail"])
    inside = (time >= start) & (time <= stop)
    pair = sum(np.interp(grid, time, arrays[f"pair {index}"]) for index in range(len(pairs)))
    return {"tail_min": float(np.min(arrays["tail"][inside])), "tail_max": float(np.max(arrays["tail"][inside])),
            "tail_mean": float(np.mean(voltage)),
            "tail_ripple_2f": float(2 * abs(np.mean(voltage * np.exp(-2j * angle)))),
            "tail_current": float(-np.mean(pair))}


def check_kcl(groups, fraction=KCL_FRACTION):
    """The sums of G and of C over GROUPS, which must each stay within
    FRACTION of the largest term of its kind. A larger sum means a
    terminal on IP is not sensed."""
    if not groups:
        raise SenseError("no groups to sum")
    sums = {}
    for key, unit in (("G", "S"), ("C", "F")):
        terms = [group[key] for group in groups.values()]
        largest = max(abs(term) for term in terms)
        total = sum(terms)
        if not abs(total) <= fraction * largest:
            raise SenseError(f"the {key} of the groups on IP sum to {total:.4g} {unit}, more than "
                             f"{fraction:.1%} of the largest term {largest:.4g} {unit}, so a terminal is not sensed")
        sums[key] = total
    return sums


# RUN

def read_raw(path, names):
    """The waveforms NAMES and time of the raw file PATH."""
    if not path.exists():
        raise SenseError(f"no raw file {path}")
    names = ("time",) + tuple(names)

    # spicelib raises its own exceptions on a garbled file, some only when a
    # trace is read
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        traces = {}
        for trace in raw.get_trace_names():
            bare = trace[2:-1] if trace[:2].lower() in ("v(", "i(") and trace.endswith(")") else trace
            traces[bare.lower()] = trace
        missing = [name for name in names if name not in traces]
        if missing:
            raise SenseError(f"{path} has no {', '.join(missing)}")
        return {name: np.asarray(raw.get_trace(traces[name]).get_wave(0), dtype=float) for name in names}
    except SenseError:
        raise
    except Exception as error:
        raise SenseError(f"cannot read {path}: {error}") from error


def analyse(folder, figures, layout=False):
    """The analysis of the sensed run in FOLDER, whose bench printed
    FIGURES."""
    if figures["settled"] != 1:
        raise SenseError(f"the ring did not settle in {folder} (settled = {figures['settled']:g})")
    groups = dict(GROUPS, **(LAYOUT_GROUP if layout else {}))
    names = ["ip", "in", "tail"] + [name for members in groups.values() for name in members] + list(PAIRS)
    waves = read_raw(pathlib.Path(folder) / RAW, names)
    currents = {group: sum(waves[name] for name in members) for group, members in groups.items()}
    result = harmonics(waves["time"], waves["ip"], waves["in"], currents)
    result.update(tail_figures(waves["time"], waves["tail"], [waves[name] for name in PAIRS],
                               result["start"], result["stop"], result["periods"]))
    check_kcl(result["groups"])
    return result


def sense(kit, folder, process="tt", temperature=27, ibias=None, layout_ff=None):
    """The proof bench figures and the first-harmonic currents into IP of
    one sensed run of the proof bench, at IBIAS (None keeps IBIAS_nom) and
    with LAYOUT_FF on each output (None adds nothing)."""
    folder = pathlib.Path(folder)
    layout = layout_ff is not None
    text = "\n".join(sensed(proof_deck(kit, process, temperature, ibias, layout_ff), layout)) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RAW).unlink(missing_ok=True)
    try:
        figures = characterize.simulate(kit, text, folder)
    except characterize.CharacterizationError as error:
        raise SenseError(str(error)) from error
    return dict(figures, **analyse(folder, figures, layout))


# REPORT

def summary(result):
    """Lines of a small table of the groups and the figures of RESULT."""
    lines = [f"{'group':<22}{'G (uS)':>10}{'C (fF)':>10}"]
    for name, group in result["groups"].items():
        lines.append(f"{name:<22}{group['G'] * 1e6:>+10.2f}{group['C'] * 1e15:>+10.2f}")
    lines.append(f"{'sum':<22}{result['sum_g'] * 1e6:>+10.3f}{result['sum_c'] * 1e15:>+10.3f}")
    lines.append(f"f {result['f_hz'] / 1e6:.2f} MHz over {result['periods']} periods "
                 f"(bench {result['f_mhz']:.2f} MHz), A {result['amplitude'] * 1e3:.1f} mV, V0 {result['level']:.4f} V")
    lines.append(f"IP - IN {result['swing_vpp'] * 1e3:.1f} mVpp (bench {result['swing_mvpp']:.1f} mVpp), "
                 f"power {result['power_uw']:.1f} uW")
    lines.append(f"tail of XI {result['tail_min']:.4f} to {result['tail_max']:.4f} V, "
                 f"mean {result['tail_mean']:.4f} V, 2f amplitude {result['tail_ripple_2f'] * 1e3:.1f} mV, "
                 f"pair current {result['tail_current'] * 1e6:.3f} uA")
    return lines


# RECORD
# The sizing stage runs no ngspice, so its report reads the schematic's
# figures from this record, which the command below rewrites.

RECORD_FIGURES = ("f_hz", "swing_vpp", "amplitude", "level", "tail_min", "tail_max", "tail_mean")


def record_path(kit):
    return ROOT / "doc" / f"schematic_run_{kit}.csv"


def sizes_digest(kit):
    """A digest of the sizes that the netlists take from design/KIT/sizes.tcl,
    its predictions left out, so a record names the design it was run on."""
    lines = [line for line in (ROOT / "design" / kit / "sizes.tcl").read_text().splitlines()
             if line.startswith("set ::") and not line.startswith("set ::predicted_")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


def write_record(kit, result, command):
    lines = [f"# written by sizing/sense.py; do not edit. Command: {command}", "figure,value",
             f"sizes,{sizes_digest(kit)}"]
    lines += [f"{name},{result[name]:.6g}" for name in RECORD_FIGURES]
    for name, group in result["groups"].items():
        lines += [f"G {name},{group['G']:.6g}", f"C {name},{group['C']:.6g}"]
    path = record_path(kit)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_record(kit, path=None):
    """The figures and groups of the sensed schematic run of KIT, as
    write_record wrote them. A missing, repeated, unread or garbled line
    is an error."""
    path = pathlib.Path(path or record_path(kit))
    if not path.exists():
        raise SenseError(f"no record {path}: run python3 sizing/sense.py --kit {kit} --write")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# written by sizing/sense.py") or lines[1] != "figure,value":
        raise SenseError(f"{path} does not begin as a record of sizing/sense.py")
    if len(lines) < 3 or not lines[2].startswith("sizes,"):
        raise SenseError(f"{path} names no sizes")
    if lines[2] != f"sizes,{sizes_digest(kit)}":
        raise SenseError(f"{path} was run on other sizes than design/{kit}/sizes.tcl holds: "
                         f"run python3 sizing/sense.py --kit {kit} --write")
    values = {}
    for number, line in enumerate(lines[3:], start=4):
        name, _, text = line.partition(",")
        try:
            value = float(text)
        except ValueError:
            raise SenseError(f"{path} line {number}: {line!r} is not a figure and a number") from None
        if name in values:
            raise SenseError(f"{path} line {number}: {name} is repeated")
        if not math.isfinite(value):
            raise SenseError(f"{path} line {number}: {name} is not a finite number")
        values[name] = value
    missing = [name for name in RECORD_FIGURES if name not in values]
    missing += [f"{kind} {group}" for group in GROUPS for kind in ("G", "C") if f"{kind} {group}" not in values]
    if missing:
        raise SenseError(f"{path} has no {', '.join(missing)}")
    result = {name: values[name] for name in RECORD_FIGURES}
    result["groups"] = {group: {"G": values[f"G {group}"], "C": values[f"C {group}"]} for group in GROUPS}
    result["source"] = f"the sensed run recorded in doc/{path.name} ({lines[0][len('# written by '):]})"
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="first-harmonic currents into IP in the proof bench")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--write", action="store_true", help="rewrite the record that the sizing report reads")
    options = parser.parse_args(arguments)
    kit = options.kit
    Kit(kit)
    result = sense(kit, ROOT / "build" / "sense" / kit)
    print("\n".join([f"{kit} tt 27 C, IBIAS_nom, no layout capacitance"] + summary(result)))
    if options.write:
        command = "python3 sizing/sense.py " + " ".join(arguments if arguments is not None else sys.argv[1:])
        print(f"wrote {write_record(kit, result, command).relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except characterize.CharacterizationError as error:
        print(f"sensed run failed: {error}", file=sys.stderr)
        sys.exit(1)
