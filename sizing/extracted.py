import argparse
import concurrent.futures
import hashlib
import pathlib
import re
import resource
import shlex
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit, KitError  # noqa: E402
from gmid.lookup import TableError  # noqa: E402
from sizing import admittance, characterize, maneatis, sense  # noqa: E402
from sizing.node import Corner, SizingError, operating_point  # noqa: E402
from sizing.report import TITLES, table  # noqa: E402

PORTS = ("VDD", "VSS", "IBIAS", "INJENB", "INJP", "INJN", "INJDP", "INJDN", "IP", "IN", "QP", "QN")
PHASES = tuple(node.upper() for node in admittance.NODES)
FREQUENCY = admittance.FREQUENCIES[0]
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
DEVICES = ("X", "M", "D")        # element letters whose terminals make a net a device net
TWO_TERMINALS = ("C", "R", "D")
LEAST_WORDS = {"C": 4, "R": 4, "D": 4, "M": 6, "X": 3}


class ExtractedError(characterize.CharacterizationError):
    pass


def extracted_path(kit):
    return ROOT / "build" / "extracted" / kit / "vco.spice"


def shown(path):
    """PATH relative to the repository where it lies inside it."""
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


# NETLIST

def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise ExtractedError(f"{text} is not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_vco(path):
    """The element lines of the subcircuit vco in PATH as lists of words,
    continuation lines joined. The netlist must be flat, because the
    capacitor sum reads this subcircuit only."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ExtractedError(f"no extracted netlist {path}: the sign-off's pex writes it")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    elements, subcircuits, inside, found = [], set(), False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if inside or len(words) < 2:
                raise ExtractedError(f"{path}: unread line: {line}")
            subcircuits.add(words[1].lower())
            if words[1].lower() == "vco":
                if found:
                    raise ExtractedError(f"{path} holds the subcircuit vco twice")
                if tuple(word.upper() for word in words[2:]) != PORTS:
                    raise ExtractedError(f"{path}: the subcircuit vco has the ports {' '.join(words[2:])}, "
                                         f"expected {' '.join(PORTS)}")
                inside = found = True
        elif key == ".ends":
            inside = False
        elif inside:
            if len(words) < LEAST_WORDS.get(key[0].upper(), len(words) + 1):
                raise ExtractedError(f"{path}: unread line in the subcircuit vco: {line}")
            elements.append(words)
    if not found:
        raise ExtractedError(f"{path} holds no subcircuit vco")
    if inside:
        raise ExtractedError(f"{path}: the subcircuit vco has no .ends")

    for words in elements:
        if words[0][0].upper() == "X" and model(words).lower() in subcircuits:
            raise ExtractedError(f"{path} is not flat: {words[0]} is an instance of {model(words)}")
    return elements


def model(words):
    return [word for word in words[1:] if "=" not in word][-1]


def terminals(words):
    letter = words[0][0].upper()
    if letter in TWO_TERMINALS:
        return words[1:3]
    if letter == "M":
        return words[1:5]
    return [word for word in words[1:] if "=" not in word][:-1]


def on_node(net, node):
    """Whether NET is the phase node NODE or one of its extracted pieces."""
    net, node = net.upper(), node.upper()
    return net == node or net.startswith(node + "__")


def check_phase_nets(elements, path):
    """Each phase node must reach a device and a capacitor, on the port
    itself or on one of its pieces."""
    for node in PHASES:
        device = any(words[0][0].upper() in DEVICES and any(on_node(net, node) for net in terminals(words))
                     for words in elements)
        capacitor = any(words[0][0].upper() == "C" and any(on_node(net, node) for net in terminals(words))
                        for words in elements)
        if not (device and capacitor):
            missing = " and no ".join(name for name, present in (("device", device), ("capacitor", capacitor))
                                      if not present)
            raise ExtractedError(f"{path} has no {node} net: no {missing} touches {node} or {node}__*")


def wiring_capacitance(elements, node):
    """The sum of the capacitors with exactly one terminal on NODE or its
    pieces, in F. A capacitor between two pieces counts zero times."""
    total = 0.0
    for words in elements:
        if words[0][0].upper() != "C":
            continue
        if len(words) != 4:
            raise ExtractedError(f"unread capacitor: {' '.join(words)}")
        first, second = (on_node(net, node) for net in words[1:3])
        if first != second:
            total += spice_number(words[3])
    return total


# MEASUREMENT

def measure(kit, folder, netlist, jobs=2):
    """Each phase node's capacitance with the schematic's vco subcircuit and
    with the extracted one in NETLIST, their difference and the extracted
    wiring capacitors on it, from JOBS ngspice runs at once. The netlist is
    read before any run."""
    netlist = pathlib.Path(netlist).resolve()
    elements = read_vco(netlist)
    check_phase_nets(elements, netlist)
    wiring = {node: wiring_capacitance(elements, node.upper()) for node in admittance.NODES}

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        schematic = pool.submit(admittance.measure, kit, folder / "schematic")
        extracted = pool.submit(admittance.measure, kit, folder / "extracted", netlist)
        schematic, extracted = schematic.result(), extracted.result()

    result = dict(schematic={}, extracted={}, layout={}, wiring=wiring, netlist=netlist, spread=0.0)
    for node in admittance.NODES:
        low, high = (extracted["admittance"][node][frequency][1] for frequency in admittance.FREQUENCIES)
        result["schematic"][node] = schematic["admittance"][node][FREQUENCY][1]
        result["extracted"][node] = low
        result["layout"][node] = low - result["schematic"][node]
        result["spread"] = max(result["spread"], abs(high - low))
    return result


def sizing_ctot(kit, layout_ff):
    """Ctot of the sizing's balance at tt 27 C and IBIAS_nom, with LAYOUT_FF
    on each output and without."""
    values = characterize.sizes(kit)
    tail = float(values["ibias_nom"]) * int(values["mirror_ratio"])
    corner, design = Corner(kit, "tt", 27), characterize.design(kit, layout_ff)
    return (operating_point(corner, design, tail).ctot,
            operating_point(corner, design, tail, layout=False).ctot)


# REPORT

def report(kit, result, estimate, ctot, command):
    netlist = result["netlist"]
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:16]
    ibias = float(characterize.sizes(kit)["ibias_nom"])
    layout = result["layout"]
    mean = sum(layout.values()) / len(layout)
    title = f"Extracted phase-node capacitance on {TITLES[kit]}"
    lines = [".. written by sizing/extracted.py; do not edit", "", title, "=" * len(title), "",
             "We measure the capacitance of each phase node of the VCO twice on the proof bench, once with the "
             "schematic's vco subcircuit and once with the RC-extracted netlist of the sign-off in its place. "
             f"The bench elements stay the same. At tt 27 C and IBIAS_nom ({ibias * 1e6:.4g} uA) the ring is "
             "first free for its symmetric operating point and then held there. IP and IN are driven with "
             "opposite AC voltages while QP and QN are held, then the other way round, and C is Im(Y) / omega "
             f"at {FREQUENCY / 1e6:.0f} MHz. The layout part is the extracted C less the schematic C.", ""]
    rows = [[node.upper(), f"{result['schematic'][node] * 1e15:.2f}", f"{result['extracted'][node] * 1e15:.2f}",
             f"{layout[node] * 1e15:.2f}", f"{result['wiring'][node] * 1e15:.2f}"] for node in admittance.NODES]
    lines += table(["Node", "Schematic (fF)", "Extracted (fF)", "Layout (fF)", "Wiring capacitors (fF)"], rows)
    lines += [
        f"- The sizing took {estimate:g} fF per output for the layout. The layout part measured here is "
        f"{min(layout.values()) * 1e15:.1f} to {max(layout.values()) * 1e15:.1f} fF, on average "
        f"{mean / (estimate * 1e-15):.2f} times the estimate.",
        f"- The sizing's Ctot at tt 27 C and IBIAS_nom is {ctot[0] * 1e15:.2f} fF with the estimate and "
        f"{ctot[1] * 1e15:.2f} fF without it. The extracted IP node measures {result['extracted']['ip'] * 1e15:.2f} fF.",
        f"- The mean layout part of the four nodes, {mean * 1e15:.1f} fF, is the figure that "
        "``sizing/maneatis.py --layout-ff`` takes in place of the estimate.",
        "- The wiring column sums the extracted capacitors with one terminal on the node or on one of its "
        "pieces. It holds no device capacitance, and it counts the coupling to the opposite output once, "
        "where the differential drive sees it twice.",
        f"- The extracted C at {admittance.FREQUENCIES[1] / 1e6:.0f} MHz differs from the figure at "
        f"{FREQUENCY / 1e6:.0f} MHz by at most {result['spread'] * 1e15:.2f} fF.",
        "",
        "Run", "---", "",
        f"Written by ``{command}`` from {shown(netlist)} (sha256 {digest}) on the sizes of digest "
        f"{sense.sizes_digest(kit)}.", ""]
    path = ROOT / "doc" / f"extracted_{kit}.rst"
    path.write_text("\n".join(lines))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-node capacitance of the extracted VCO against the schematic")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--netlist", type=pathlib.Path, help="extracted netlist, the sign-off's by default")
    parser.add_argument("--runs", type=pathlib.Path, help="folder of the ngspice runs, build/extracted/KIT by default")
    arguments = parser.parse_args(argv)
    kit = arguments.kit
    Kit(kit)
    netlist = arguments.netlist or extracted_path(kit)
    started = time.process_time()

    result = measure(kit, arguments.runs or ROOT / "build" / "extracted" / kit, netlist)
    estimate = maneatis.recorded_options(kit).layout_ff
    ctot = sizing_ctot(kit, estimate)

    print(f"{kit}: C at {FREQUENCY / 1e6:.0f} MHz in fF")
    print(f"{'node':6}{'schematic':>11}{'extracted':>11}{'layout':>9}{'wiring':>9}")
    for node in admittance.NODES:
        print(f"{node.upper():6}{result['schematic'][node] * 1e15:11.2f}{result['extracted'][node] * 1e15:11.2f}"
              f"{result['layout'][node] * 1e15:9.2f}{result['wiring'][node] * 1e15:9.2f}")
    print(f"estimate {estimate:g} fF per output, sizing Ctot {ctot[0] * 1e15:.2f} fF with it, "
          f"{ctot[1] * 1e15:.2f} fF without")
    command = "python3 sizing/extracted.py " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    print(f"wrote {report(kit, result, estimate, ctot, command).relative_to(ROOT)}")
    spice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu {time.process_time() - started:.1f} s in Python, {spice.ru_utime + spice.ru_stime:.1f} s in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (characterize.CharacterizationError, KitError, SizingError, TableError,
            subprocess.TimeoutExpired) as error:
        print(f"extracted comparison failed: {error}", file=sys.stderr)
        sys.exit(1)
