import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing import characterize  # noqa: E402
from sizing.admittance import FREQUENCIES, measure  # noqa: E402
from sizing.node import Corner, operating_point  # noqa: E402

KITS = ["sky130", "sg13g2"]
C_SPREAD = 0.02                  # between the two frequencies
C_SHARE = 0.05                   # of Ctot
G_SHARE = 0.4                    # of the smallest conductance term


# OUTPUT OF A RUN

parse = characterize.parse


# MODELLED POINT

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
    c = measured["admittance"]["ip"][FREQUENCIES[0]][1]
    c_high = measured["admittance"]["ip"][FREQUENCIES[1]][1]
    assert abs(c_high - c) <= C_SPREAD * c


@pytest.mark.parametrize("kit", KITS)
def test_node_admittance_against_model(kit, admittance):
    point = model_point(kit)
    measured = admittance(kit)
    g, c = measured["admittance"]["ip"][FREQUENCIES[0]]
    c_high = measured["admittance"]["ip"][FREQUENCIES[1]][1]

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
