import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit  # noqa: E402
from sizing import characterize  # noqa: E402

NODES = ("ip", "in", "qp", "qn")
HELD = NODES + ("cmo", "cms")
DRIVES = {"i": {"ip": 0, "in": 180}, "q": {"qp": 0, "qn": 180}}   # AC phase of each driven node, degrees
OPEN = 1e15                      # ohm, behind a holding source on the free ring
SHORT = 1e-3                     # ohm, behind a holding source on the held ring
FREQUENCIES = (100e6, 400e6)
SYMMETRY = 1e-3                  # V, between the four outputs at the free operating point
HOLD_CURRENT = 1e-9              # A, DC through a holding source


class AdmittanceError(characterize.CharacterizationError):
    pass


# DECKS

BENCH_GROUPS = {
    "bias": r"Ibias",
    "replica": r"Vddrep|XMREPLOAD|XMREPSWITCH\d+|Ireplica",
    "networks": r"[RC]inj(p|n|dp|dn)",
    "mixers": r"XMX[12](ip|in|qp|qn)",
}


def bench_elements(kit):
    """Top-level lines of the proof bench that load the VCO, by group."""
    bench = ROOT / "build" / "benches" / kit / "tb_proof.spice"
    if not bench.exists():
        raise AdmittanceError(f"no bench {bench}, run make benches")
    groups = {name: [] for name in BENCH_GROUPS}
    inside = False
    for line in bench.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif words and not inside:
            for name, pattern in BENCH_GROUPS.items():
                if re.fullmatch(pattern, words[0]):
                    groups[name].append(line)
    copies = int(characterize.sizes(kit)["replica_switch_copies"])
    expected = dict(bias=1, replica=copies + 3, networks=8, mixers=8)
    for name, count in expected.items():
        if len(groups[name]) != count:
            raise AdmittanceError(f"{bench} holds {len(groups[name])} {name} lines, expected {count}")
    return groups


def schematic_netlist(kit):
    netlist = ROOT / "build" / "netlist" / kit / "vco.spice"
    if not netlist.exists():
        raise AdmittanceError(f"no netlist {netlist}, run make netlists")
    return netlist


def deck(kit, elements, control, netlist=None):
    """A deck of the VCO subcircuit in NETLIST (the schematic's when None)
    with ELEMENTS around it and CONTROL as its control block."""
    netlist = pathlib.Path(netlist) if netlist else schematic_netlist(kit)
    if not netlist.exists():
        raise AdmittanceError(f"no netlist {netlist}")
    facts = Kit(kit)
    vdd = characterize.sizes(kit)["vdd"]
    lines = [f"* admittance of the phase nodes, {kit} tt 27 C"]
    lines += facts.deck_header("tt", 27, full=True, options=())
    lines += [f".include {netlist}",
             "x1 vdd vss ibias injenb injp injn injdp injdn ip in qp qn vco",
             f"Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             f"Venb injenb 0 {vdd}"]
    return "\n".join(lines + elements + [".control"] + control + [".endc", ".end"]) + "\n"


def label(frequency):
    return f"{frequency / 1e6:.0f}"


def admittance_deck(kit, groups, netlist=None):
    """The ring loaded as in the proof bench at IBIAS_nom, first free for its
    symmetric operating point, then with its outputs and the replica levels
    held there. IP and IN carry opposite AC drives and QP and QN none, so
    the ring is open and each of IP and IN sees the differential half
    circuit. A second pass drives QP and QN the same way."""
    ibias = characterize.sizes(kit)["ibias_nom"]
    elements = [f"Ibias vdd ibias {ibias}"] + groups["replica"] + groups["networks"] + groups["mixers"]

    # The holding sources sit behind a resistor that is open for the free
    # operating point and a short for the held one. One ngspice run then
    # does both, since loading the models takes most of its time.
    for node in HELD:
        elements += [f"Vhold_{node} hold_{node} 0 dc 0 ac 0", f"Rhold_{node} hold_{node} {node} {OPEN:g}"]

    # free operating point
    control = ["op"]
    for node in HELD:
        control += [f"let level_{node} = v({node})", f"echo level_{node} = $&level_{node}"]
    control += ["let supply = -i(vdd)", "echo supply = $&supply"]

    # held operating point
    for node in HELD:
        control += [f"set level_{node} = $&level_{node}", f"alter vhold_{node} dc = $level_{node}",
                    f"alter rhold_{node} = {SHORT:g}"]
    control += ["op"]
    for node in HELD:
        control += [f"let hold_{node} = i(vhold_{node})", f"echo hold_{node} = $&hold_{node}"]

    # admittance of each driven node
    for phases in DRIVES.values():
        for node in HELD:
            control += [f"alter vhold_{node} acmag = {1 if node in phases else 0}",
                        f"alter vhold_{node} acphase = {phases.get(node, 0)}"]
        for frequency in FREQUENCIES:
            control.append(f"ac lin 1 {frequency:g} {frequency:g}")
            for node in phases:
                name = f"{node}_{label(frequency)}"
                # ngspice counts i(V) from the plus node through the source,
                # so the current into the circuit at the node is minus i()
                control += [f"let drive_{name} = real(v({node}))",
                            f"echo drive_{name} = $&drive_{name}",
                            f"let admittance = -i(vhold_{node}) / v({node})",
                            f"let conductance_{name} = real(admittance)",
                            f"let susceptance_{name} = imag(admittance)",
                            f"echo conductance_{name} = $&conductance_{name}",
                            f"echo susceptance_{name} = $&susceptance_{name}"]
    return deck(kit, elements, control, netlist)


# MEASUREMENT

def measure(kit, folder, netlist=None):
    """G and C of each phase node against the differential half circuit at
    the ring's operating point, at each of FREQUENCIES, with the VCO
    subcircuit of NETLIST (the schematic's when None)."""
    names = [f"{kind}_{node}" for kind in ("level", "hold") for node in HELD] + ["supply"]
    names += [f"{kind}_{node}_{label(frequency)}" for node in NODES for frequency in FREQUENCIES
              for kind in ("drive", "conductance", "susceptance")]
    text = admittance_deck(kit, bench_elements(kit), netlist)
    figures = characterize.simulate(kit, text, folder, names, timeout=300)

    outputs = [figures[f"level_{node}"] for node in NODES]
    if max(outputs) - min(outputs) > SYMMETRY:
        raise AdmittanceError(f"the free outputs sit at {', '.join(f'{value:.4f}' for value in outputs)} V, "
                              f"not at one level, in {folder}")
    worst = max(abs(figures[f"hold_{node}"]) for node in HELD)
    if worst > HOLD_CURRENT:
        raise AdmittanceError(f"a holding source carries {worst * 1e9:.2f} nA in {folder}, "
                              "so the held point is not the free one")

    # A hold whose resistor stayed open, or a drive left at zero, leaves
    # the node undriven.
    result = dict(figures, admittance={})
    for phases in DRIVES.values():
        for node, phase in phases.items():
            expected = math.cos(math.radians(phase))
            drives = [figures[f"drive_{node}_{label(frequency)}"] for frequency in FREQUENCIES]
            if max(abs(drive - expected) for drive in drives) > 1e-6:
                raise AdmittanceError(f"{node.upper()} is held at {', '.join(f'{drive:.6g}' for drive in drives)} V "
                                      f"AC instead of {expected:g} V in {folder}")
            result["admittance"][node] = {
                frequency: (figures[f"conductance_{node}_{label(frequency)}"],
                            figures[f"susceptance_{node}_{label(frequency)}"] / (2 * math.pi * frequency))
                for frequency in FREQUENCIES}
    return result
