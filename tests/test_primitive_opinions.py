import pathlib
import subprocess
import sys

import pytest
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gmid.kit import Kit  # noqa: E402
from gmid.lookup import Table  # noqa: E402
from sizing import characterize  # noqa: E402

KITS = ("sky130", "sg13g2")
DRAIN_ABOVE_GATE = 0.3          # V, output drain over the reference's VGS

# Fractions of the table figure, each well inside the factor of 2 that the
# tests below must catch. The mirror's is the widest, because its linear
# estimate leaves out the curvature of ID against VDS.
MIRROR_TOLERANCE = 0.3
SWITCH_TOLERANCE = 0.2
DECAP_TOLERANCE = 0.1


def agrees(bench, table, tolerance):
    """Whether BENCH lies within the fraction TOLERANCE of TABLE."""
    return abs(bench / table - 1) <= tolerance


def netlist(kit, name):
    path = ROOT / "build" / "layout" / kit / f"{name}.spice"
    assert path.exists(), f"no {path}: run make layout first"
    return path


def bench(kit, cell, writer, lists, params, names):
    """The figures NAMES of the deck that WRITER of layout/primitive_benches.tcl
    writes from the Tcl LISTS, run at tt 25 C with PARAMS on CELL."""
    folder = ROOT / "build" / "tests" / "python" / "opinions" / f"{kit}_{cell}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "bench.spice"
    script = f"source {{{ROOT / 'layout' / 'primitive_benches.tcl'}}}\n{writer} {{{deck}}} {lists}\n"
    written = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    assert written.returncode == 0, f"{writer} failed: {written.stderr}"
    kit_facts = Kit(kit)
    header = [f"* {cell} against the gm/ID tables"] + kit_facts.deck_header("tt", 25, full=False)
    header += [f".param vdd={kit_facts.vdd}"] + [f".param {key}={value:.6g}" for key, value in params.items()]
    header += [f".include {netlist(kit, cell)}"]
    body = deck.read_text().splitlines()[1:]
    return characterize.simulate(kit, "\n".join(header + body) + "\n", folder, names)


# MIRROR
# The output drain sits DRAIN_ABOVE_GATE over the reference's VGS, so the
# error is that step over the Early voltage between the two drains.
def mirror_opinion(kit):
    sizes = characterize.sizes(kit)
    length = float(sizes["mirror_l"])
    density = float(sizes["ibias_nom"]) / (2 * float(sizes["mirror_w"]) * int(sizes["mirror_reference_fingers"]))
    table = Table.load(kit, "nmos", "tt", 25)
    top = Kit(kit).vdd - DRAIN_ABOVE_GATE
    vgs = brentq(lambda value: table.value("id_w", length, value, value) - density, 0.1, top)
    early = table.value("va", length, vgs + DRAIN_ABOVE_GATE / 2, vgs)
    cell = "mirror_nmos_w1p00_r8"
    figures = bench(kit, cell, "mirror_bench_write", f"{{{cell} nmos 8 1.0}} {{min {density:.6g}}}",
                    {"vtail_min": vgs + DRAIN_ABOVE_GATE}, ["ratio_error_pct"])
    return figures["ratio_error_pct"], 100 * DRAIN_ABOVE_GATE / early


# SWITCH
# Source and drain on the body at 0 V, gate at VDD.
def switch_opinion(kit):
    kit_facts = Kit(kit)
    table = Table.load(kit, "nmos", "tt", 25)
    conductance = table.value("gds", kit_facts.rule("l_min"), 0.0, kit_facts.vdd) / table.width
    cell = "switch_nmos_w1p00_f2"
    figures = bench(kit, cell, "switch_bench_write", f"{{{cell} nmos 2.0}}", {"level": 0.0}, [f"ron_ohm_{cell}"])
    return figures[f"ron_ohm_{cell}"], 1 / (conductance * 2.0)


# DECAP
def filler(path):
    assert path.exists(), f"no {path}: run make layout first"
    values = {}
    for line in path.read_text().splitlines():
        key, value = line.split()
        values[key] = float(value)
    missing = {"decap_w", "decap_l", "decap_fingers", "decap_count"} - set(values)
    assert not missing, f"{path} gives no {', '.join(sorted(missing))}"
    return values


# The bench's area is the gate area here, since only the capacitance is read.
def decap_opinion(kit):
    cell = "decap_l2p00_r2_f3"
    sizes = filler(ROOT / "build" / "layout" / kit / f"{cell}.txt")
    width = sizes["decap_w"] * sizes["decap_fingers"] * sizes["decap_count"]
    table = Table.load(kit, "nmos", "tt", 25)
    per_um = table.value("cgg", sizes["decap_l"], 0.0, Kit(kit).vdd) / table.width
    figures = bench(kit, cell, "decap_bench_write", f"{{{cell} {width * sizes['decap_l']:.6g}}}", {},
                    [f"cap_ff_{cell}"])
    return figures[f"cap_ff_{cell}"], per_um * width * 1e15


# CASES
OPINIONS = {"mirror": (mirror_opinion, MIRROR_TOLERANCE), "switch": (switch_opinion, SWITCH_TOLERANCE),
            "decap": (decap_opinion, DECAP_TOLERANCE)}
_results = {}


def opinion(kit, family):
    if (kit, family) not in _results:
        _results[kit, family] = OPINIONS[family][0](kit)
    return _results[kit, family]


@pytest.mark.parametrize("family", OPINIONS)
@pytest.mark.parametrize("kit", KITS)
def test_bench_against_tables(kit, family):
    measured, expected = opinion(kit, family)
    tolerance = OPINIONS[family][1]
    assert agrees(measured, expected, tolerance), \
        f"{family} bench {measured:.4g} against tables {expected:.4g}, beyond {tolerance:.0%}"


@pytest.mark.parametrize("family", OPINIONS)
@pytest.mark.parametrize("kit", KITS)
def test_factor_two_fails(kit, family):
    measured, expected = opinion(kit, family)
    tolerance = OPINIONS[family][1]
    assert not agrees(measured, 2 * expected, tolerance)
    assert not agrees(measured, expected / 2, tolerance)


@pytest.mark.parametrize("family", OPINIONS)
def test_just_past_tolerance_fails(family):
    tolerance = OPINIONS[family][1]
    assert agrees(1 + tolerance - 0.001, 1.0, tolerance)
    assert not agrees(1 + tolerance + 0.001, 1.0, tolerance)
    assert not agrees(1 - tolerance - 0.001, 1.0, tolerance)


# MISSING AND GARBLED INPUT
def test_missing_netlist_fails():
    with pytest.raises(AssertionError, match="no .*mirror_absent.spice"):
        netlist("sky130", "mirror_absent")


@pytest.mark.parametrize("text,message", [
    ("decap_w 2\ndecap_l 2\ndecap_fingers 3\n", "gives no decap_count"),
    ("decap_w 2\ndecap_l two\ndecap_fingers 3\ndecap_count 2\n", "could not convert"),
    ("decap_w 2 um\n", "too many values"),
])
def test_garbled_filler_fails(tmp_path, text, message):
    path = tmp_path / "decap.txt"
    path.write_text(text)
    with pytest.raises((AssertionError, ValueError), match=message):
        filler(path)


def test_missing_filler_fails(tmp_path):
    with pytest.raises(AssertionError, match="no .*decap_absent.txt"):
        filler(tmp_path / "decap_absent.txt")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(characterize.CharacterizationError, match="printed no ratio_error_pct"):
        characterize.simulate("sky130", "* no figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n",
                              tmp_path, ["ratio_error_pct"])


@pytest.mark.parametrize("value,message", [("nan", "not a finite number"), ("1.2.3", "is not a number")])
def test_garbled_figure_fails(tmp_path, value, message):
    deck = f"* garbled figure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"ratio_error_pct = {value}\"\n.endc\n.end\n"
    with pytest.raises(characterize.CharacterizationError, match=message):
        characterize.simulate("sky130", deck, tmp_path, ["ratio_error_pct"])
