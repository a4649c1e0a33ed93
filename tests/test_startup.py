import math
import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gmid.kit import Kit  # noqa: E402
from sizing import characterize  # noqa: E402
from sizing.node import Corner, predict  # noqa: E402

KITS = ["sky130", "sg13g2"]
FIGURES = ("t_osc_ns", "vpp_mv", "f_mhz", "onset_ns", "settled", "sim_ns")
CORNER = ("tt", 25)
FACTOR = 2.0
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class StartupError(characterize.CharacterizationError):
    pass


# DECK

def startup_deck(kit, process, temperature, variables):
    """The startup bench of KIT on the schematic netlist at one corner, with
    the control VARIABLES (name to text) set before the bench's own control
    block. The bench's own copy of the VCO gives way to the netlist, as it
    does under signoff."""
    bench = ROOT / "build" / "benches" / kit / "tb_startup.spice"
    netlist = ROOT / "build" / "netlist" / kit / "vco.spice"
    for path in (bench, netlist):
        if not path.exists():
            raise StartupError(f"no {path}: run make benches")
    lines = bench.read_text().splitlines()
    if "**.ends" not in lines:
        raise StartupError(f"{bench} has no end of its top level")
    deck = [f"* startup bench {kit} {process} {temperature} C"]
    deck += Kit(kit).deck_header(process, temperature, full=True, options=())
    deck += [f".include {netlist}"]
    deck += [".control"] + [f"set {name} = {value}" for name, value in variables.items()] + [".endc"]
    deck += lines[1:lines.index("**.ends")] + [".end"]
    return "\n".join(deck) + "\n"


# BENCH SOURCES

def spice_number(text):
    """A SPICE number with its scale suffix, such as 15n or 0.95n."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise StartupError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def source_line(deck_text, name):
    """The words of the one line of DECK_TEXT that starts with NAME."""
    found = [line.split() for line in deck_text.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise StartupError(f"the bench holds {len(found)} lines for {name}, expected 1")
    return found[0]


def kick_charge(deck_text):
    """The charge of the kick pulse into IP: its level over its width and
    half of each edge."""
    words = source_line(deck_text, "Ikick")
    match = re.fullmatch(r"pulse\((.*)\)", " ".join(words[3:]))
    if words[1:3] != ["0", "ip"] or not match or len(match.group(1).split()) != 7:
        raise StartupError(f"the kick is not a pulse from ground into ip: {' '.join(words)}")
    low, high, _, rise, fall, width, _ = [spice_number(word) for word in match.group(1).split()]
    if low != 0 or high <= 0:
        raise StartupError(f"the kick does not rise from 0: {' '.join(words)}")
    return high * (width + (rise + fall) / 2)


def bias_current(deck_text):
    words = source_line(deck_text, "Ibias")
    if len(words) != 4 or words[1:3] != ["vdd", "ibias"]:
        raise StartupError(f"the bias is not one source from vdd into ibias: {' '.join(words)}")
    return spice_number(words[3])


# GROWTH AGAINST THE SIZING

def growth_time(ctot, g, vpp, charge):
    """Time for a kick of CHARGE on CTOT to grow to 90 % of half of VPP at
    the rate abs(G) / Ctot of the ring's complex pole pair."""
    if g >= 0:
        raise StartupError(f"G = {g * 1e6:.3f} uS gives no growth")
    kick = charge / ctot
    final = 0.9 * vpp / 2
    if final <= kick:
        raise StartupError(f"the settled amplitude {final * 1e3:.3f} mV lies below the kick's {kick * 1e3:.3f} mV")
    return ctot / -g * math.log(final / kick)


def within_factor(measured, predicted, factor=FACTOR):
    return predicted / factor <= measured <= predicted * factor


def sizing_point(kit, ibias):
    """The sizing's small-signal point at the bench corner and IBIAS,
    without the layout estimate, as the schematic runs."""
    return predict(Corner(kit, *CORNER), characterize.design(kit), ibias, layout=False).point


# RUNS
# One run of the short form for each kit at tt 25 C, the kits one after
# the other. A failed run fails every test that reads it.

@pytest.fixture(scope="module", params=KITS)
def startup(request):
    kit = request.param
    folder = ROOT / "build" / "tests" / "python" / f"startup_{kit}"
    shutil.rmtree(folder, ignore_errors=True)
    deck = startup_deck(kit, *CORNER, {"short_form": 1})
    return kit, deck, characterize.simulate(kit, deck, folder, FIGURES, timeout=600)


def test_startup_settles(startup):
    kit, _, figures = startup
    print(f"\n{kit}: {figures}")
    assert figures["settled"] == 1
    assert 0 < figures["t_osc_ns"] < figures["sim_ns"]


# The kick grows as exp(t abs(G) / Ctot) until the ring limits, so the
# time to 90 % of the settled amplitude is about Ctot / abs(G) times the
# log of the amplitude ratio. The limiting slows the last part and the
# bias, still settling after the ramp, speeds the first.
def test_startup_against_growth(startup):
    kit, deck, figures = startup
    point = sizing_point(kit, bias_current(deck))
    charge = kick_charge(deck)
    predicted = growth_time(point.ctot, point.g, figures["vpp_mv"] * 1e-3, charge) * 1e9
    print(f"\n{kit}: Ctot {point.ctot * 1e15:.2f} fF, G {point.g * 1e6:.3f} uS, Ctot/|G| {point.ctot / -point.g * 1e9:.3f} ns, "
          f"kick {charge / point.ctot * 1e3:.3f} mV, settled {figures['vpp_mv']:.1f} mVpp; "
          f"{figures['t_osc_ns']:.2f} ns from the bench, {predicted:.2f} ns from the growth, "
          f"ratio {figures['t_osc_ns'] / predicted:.3f}")
    assert within_factor(figures["t_osc_ns"], predicted)


# BENCH INPUTS
# A garbled form or step variable stops the bench before its transient.

@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("variables, message", [
    ({"short_form": 2}, "error: short_form is neither 0 nor 1: 2"),
    ({"short_form": 1, "step_fine": "half"}, "error: step_fine is neither 0 nor 1: half"),
])
def test_bench_refuses_a_garbled_variable(kit, variables, message, tmp_path):
    deck = startup_deck(kit, *CORNER, variables)
    with pytest.raises(characterize.CharacterizationError, match="ngspice failed"):
        characterize.simulate(kit, deck, tmp_path, FIGURES, timeout=300)
    output = (tmp_path / "run.txt").read_text()
    assert message in output
    assert not re.search(r"^t_osc_ns = ", output, re.M)


def test_deck_without_a_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(StartupError, match="run make benches"):
        startup_deck("sky130", "tt", 25, {"short_form": 0})


def test_deck_of_a_bench_cut_short(tmp_path, monkeypatch):
    for folder, name in (("benches", "tb_startup.spice"), ("netlist", "vco.spice")):
        (tmp_path / "build" / folder / "sky130").mkdir(parents=True)
        (tmp_path / "build" / folder / "sky130" / name).write_text("** sch_path\nx1 vdd vss vco\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(StartupError, match="no end of its top level"):
        startup_deck("sky130", "tt", 25, {"short_form": 0})


def test_deck_holds_the_variables_and_the_netlist():
    deck = startup_deck("sg13g2", "tt", 25, {"short_form": 1, "step_fine": 0}).splitlines()
    assert "set short_form = 1" in deck and "set step_fine = 0" in deck
    assert not any(line.startswith(".subckt vco") for line in deck)
    assert deck[-1] == ".end"


# THE OPINION'S OWN PARTS

@pytest.mark.parametrize("measured, inside", [(4.9, False), (5.1, True), (19.9, True), (20.1, False)])
def test_factor_of_two_on_both_sides(measured, inside):
    assert within_factor(measured, 10.0) is inside


def test_growth_time_by_hand():
    # 20 fF, -10 uS: 2 ns; 15 aC is 0.75 mV; 90 % of 300 mV over it is 360
    assert growth_time(20e-15, -10e-6, 0.6, 15e-18) == pytest.approx(2e-9 * math.log(360))


@pytest.mark.parametrize("g, vpp, message", [(0.0, 0.6, "no growth"), (1e-6, 0.6, "no growth"),
                                             (-10e-6, 1.5e-3, "lies below the kick")])
def test_growth_time_refused(g, vpp, message):
    with pytest.raises(StartupError, match=message):
        growth_time(20e-15, g, vpp, 15e-18)


KICK = "Ikick 0 ip pulse(0 15n 10n 0.05n 0.05n 0.95n 1)"


def test_kick_charge_read():
    assert kick_charge(f"Vdd vdd 0 1.8\n{KICK}\n") == pytest.approx(15e-18)


@pytest.mark.parametrize("text, message", [
    ("Vdd vdd 0 1.8\n", "0 lines for Ikick"),
    (f"{KICK}\n{KICK}\n", "2 lines for Ikick"),
    ("Ikick 0 ip pulse(0 15x 10n 0.05n 0.05n 0.95n 1)\n", "not a SPICE number"),
    ("Ikick 0 ip pulse(0 15n 10n 0.05n 0.05n 0.95n)\n", "not a pulse"),
    ("Ikick ip 0 pulse(0 15n 10n 0.05n 0.05n 0.95n 1)\n", "not a pulse"),
    ("Ikick 0 ip pwl(0 0 10n 15n)\n", "not a pulse"),
    ("Ikick 0 ip pulse(1n 15n 10n 0.05n 0.05n 0.95n 1)\n", "does not rise from 0"),
])
def test_kick_charge_refused(text, message):
    with pytest.raises(StartupError, match=message):
        kick_charge(text)


@pytest.mark.parametrize("text, expected", [("Ibias vdd ibias 6.222e-07\n", 6.222e-7), ("Ibias vdd ibias 0.7764u\n", 0.7764e-6)])
def test_bias_read(text, expected):
    assert bias_current(text) == pytest.approx(expected)


@pytest.mark.parametrize("text, message", [("Ibias ibias vdd 1u\n", "not one source"), ("Ibias vdd ibias {ib}\n", "not a SPICE number"),
                                           ("", "0 lines for Ibias")])
def test_bias_refused(text, message):
    with pytest.raises(StartupError, match=message):
        bias_current(text)
