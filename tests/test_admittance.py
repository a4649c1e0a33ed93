import math
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gmid.kit import Kit  # noqa: E402
from sizing import characterize  # noqa: E402
from sizing.node import Corner, operating_point  # noqa: E402

KITS = ["sky130", "sg13g2"]
NODES = ("ip", "in", "qp", "qn")
HELD = {"ip": "ac 1", "in": "ac 1 180", "qp": "ac 0", "qn": "ac 0", "cmo": "ac 0", "cms": "ac 0"}
OPEN = 1e15                      # ohm, behind a holding source on the free ring
SHORT = 1e-3                     # ohm, behind a holding source on the held ring
FREQUENCIES = (100e6, 400e6)
SYMMETRY = 1e-3                  # V, between the four outputs at the free operating point
HOLD_CURRENT = 1e-9              # A, DC through a holding source
C_SPREAD = 0.02                  # between the two frequencies
C_SHARE = 0.05                   # of Ctot
G_SHARE = 0.4                    # of the smallest conductance term


class AdmittanceError(characterize.CharacterizationError):
    pass


# OUTPUT OF A RUN

parse = characterize.parse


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


def deck(kit, elements, control):
    facts = Kit(kit)
    netlist = ROOT / "build" / "netlist" / kit / "vco.spice"
    if not netlist.exists():
        raise AdmittanceError(f"no netlist {netlist}, run make netlists")
    vdd = characterize.sizes(kit)["vdd"]
    lines = [f"* admittance of one phase node, {kit} tt 27 C"]
    lines += facts.deck_header("tt", 27, full=True, options=())
    lines += [f".include {netlist}",
             "x1 vdd vss ibias injenb injp injn injdp injdn ip in qp qn vco",
             f"Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             f"Venb injenb 0 {vdd}"]
    return "\n".join(lines + elements + [".control"] + control + [".endc", ".end"]) + "\n"


def admittance_deck(kit, groups):
    """The ring loaded as in the proof bench, first free for its symmetric
    operating point, then with its outputs and the replica levels held
    there. IP and IN carry opposite AC drives and QP and QN none, so the
    ring is open and IP sees the differential half circuit."""
    elements = groups["bias"] + groups["replica"] + groups["networks"] + groups["mixers"]

    # The holding sources sit behind a resistor that is open for the free
    # operating point and a short for the held one. One ngspice run then
    # does both, since loading the models takes most of its time.
    for node in HELD:
        elements += [f"Vhold_{node} hold_{node} 0 dc 0 {HELD[node]}", f"Rhold_{node} hold_{node} {node} {OPEN:g}"]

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

    # admittance at IP
    for frequency in FREQUENCIES:
        label = f"{frequency / 1e6:.0f}"
        # ngspice counts i(V) from the plus node through the source, so
        # the current into the circuit at IP is minus i()
        control += [f"ac lin 1 {frequency:g} {frequency:g}",
                    f"let drive_{label} = real(v(ip))",
                    f"echo drive_{label} = $&drive_{label}",
                    "let into = -i(vhold_ip)",
                    f"let conductance_{label} = real(into)",
                    f"let susceptance_{label} = imag(into)",
                    f"echo conductance_{label} = $&conductance_{label}",
                    f"echo susceptance_{label} = $&susceptance_{label}"]
    return deck(kit, elements, control)


# MEASUREMENT

def measure(kit, folder):
    """G and C of IP against the differential half circuit at the ring's
    operating point, at each of FREQUENCIES."""
    names = [f"{kind}_{node}" for kind in ("level", "hold") for node in HELD] + ["supply"]
    names += [f"{kind}_{frequency / 1e6:.0f}" for frequency in FREQUENCIES
              for kind in ("drive", "conductance", "susceptance")]
    figures = characterize.simulate(kit, admittance_deck(kit, bench_elements(kit)), folder, names, timeout=300)

    outputs = [figures[f"level_{node}"] for node in NODES]
    if max(outputs) - min(outputs) > SYMMETRY:
        raise AdmittanceError(f"the free outputs sit at {', '.join(f'{value:.4f}' for value in outputs)} V, "
                              "not at one level")
    worst = max(abs(figures[f"hold_{node}"]) for node in HELD)
    if worst > HOLD_CURRENT:
        raise AdmittanceError(f"a holding source carries {worst * 1e9:.2f} nA, so the held point is not the free one")

    # A hold whose resistor stayed open leaves IP undriven.
    drives = [figures[f"drive_{frequency / 1e6:.0f}"] for frequency in FREQUENCIES]
    if max(abs(drive - 1) for drive in drives) > 1e-6:
        raise AdmittanceError(f"IP is held at {', '.join(f'{drive:.6g}' for drive in drives)} V AC instead of 1 V")

    result = dict(figures, admittance={})
    for frequency in FREQUENCIES:
        label = f"{frequency / 1e6:.0f}"
        result["admittance"][frequency] = (figures[f"conductance_{label}"],
                                           figures[f"susceptance_{label}"] / (2 * math.pi * frequency))
    return result


def model_point(kit):
    values = characterize.sizes(kit)
    tail = float(values["ibias_nom"]) * int(values["mirror_ratio"])
    return operating_point(Corner(kit, "tt", 27), characterize.design(kit), tail, layout=False)


# SIMULATED AGAINST MODELLED
# The run is its own case, so a run that fails is never hidden behind the
# listed miss of the comparison.
@pytest.fixture(scope="module")
def admittance(tmp_path_factory):
    runs = {}

    def run(kit):
        if kit not in runs:
            runs[kit] = measure(kit, tmp_path_factory.mktemp(f"admittance_{kit}"))
        return runs[kit]

    return run


@pytest.mark.parametrize("kit", KITS)
def test_node_admittance_run(kit, admittance):
    measured = admittance(kit)
    c = measured["admittance"][FREQUENCIES[0]][1]
    c_high = measured["admittance"][FREQUENCIES[1]][1]
    assert abs(c_high - c) <= C_SPREAD * c


@pytest.mark.parametrize("kit", KITS)
def test_node_admittance_against_model(kit, admittance):
    point = model_point(kit)
    measured = admittance(kit)
    g, c = measured["admittance"][FREQUENCIES[0]]
    c_high = measured["admittance"][FREQUENCIES[1]][1]

    # tolerances from the model's own terms
    large = {name: value for name, value in point.capacitances.items() if value > 0.1 * point.ctot}
    c_tolerance = C_SHARE * point.ctot
    assert c_tolerance < min(large.values()) / 2
    g_terms = {"gm1": point.gm1, "gm2": point.gm2, "gds of the loads": point.gds_loads, "gds3": point.gds3}
    g_tolerance = G_SHARE * min(g_terms.values())
    assert g_tolerance < min(g_terms.values()) / 2

    ibias = float(characterize.sizes(kit)["ibias_nom"])
    print(f"\n{kit}: output level {measured['level_ip']:.4f} V against {point.vcm:.4f} V modelled, "
          f"switch level {measured['level_cms']:.4f} V against {point.vswitch:.4f} V, "
          f"tail {(measured['supply'] - ibias) / 2 * 1e6:.2f} uA against {point.tail * 1e6:.2f} uA")
    print(f"{kit}: C {c * 1e15:.2f} fF simulated at {FREQUENCIES[0] / 1e6:.0f} MHz, {c_high * 1e15:.2f} fF at "
          f"{FREQUENCIES[1] / 1e6:.0f} MHz, {point.ctot * 1e15:.2f} fF modelled, tolerance {c_tolerance * 1e15:.2f} fF")
    print(f"{kit}: G {g * 1e6:.2f} uS simulated, {point.g * 1e6:.2f} uS modelled, tolerance {g_tolerance * 1e6:.2f} uS")
    print(f"{kit}: " + ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in point.capacitances.items()))
    print(f"{kit}: " + ", ".join(f"{name} {value * 1e6:.2f} uS" for name, value in g_terms.items()))

    misses = []
    if not abs(c - point.ctot) <= c_tolerance:
        misses.append(f"C {c * 1e15:.2f} fF simulated against {point.ctot * 1e15:.2f} fF modelled, "
                      f"more than {c_tolerance * 1e15:.2f} fF apart")
    if not abs(g - point.g) <= g_tolerance:
        misses.append(f"G {g * 1e6:.2f} uS simulated against {point.g * 1e6:.2f} uS modelled, "
                      f"more than {g_tolerance * 1e6:.2f} uS apart")
    assert not misses, f"{kit}: " + " and ".join(misses)


# READING A RUN

ECHOED = "level_ip = 8.716e-01\nsupply = 3.51e-05\n"


def test_parse_reads_each_figure():
    assert parse(ECHOED, ["level_ip", "supply"]) == {"level_ip": 0.8716, "supply": 3.51e-05}


def test_parse_refuses_a_missing_figure():
    with pytest.raises(characterize.CharacterizationError, match="printed no supply"):
        parse("level_ip = 8.716e-01\n", ["level_ip", "supply"])
    with pytest.raises(characterize.CharacterizationError, match="printed no"):
        parse("", ["level_ip"])


@pytest.mark.parametrize("value", ["8.7x16e-01", "$&level_ip", "nan"])
def test_parse_refuses_a_garbled_figure(value):
    with pytest.raises(characterize.CharacterizationError, match="level_ip"):
        parse(f"level_ip = {value}\nsupply = 3.51e-05\n", ["level_ip", "supply"])


def test_parse_refuses_a_repeated_figure():
    with pytest.raises(characterize.CharacterizationError, match="twice"):
        parse(ECHOED + ECHOED, ["level_ip", "supply"])
