import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from gmid.kit import Kit  # noqa: E402
from sizing import characterize  # noqa: E402
import test_power  # noqa: E402

KITS = ["sky130", "sg13g2"]
FIGURES = ("p_supply_uw", "swing_mvpp", "ibias_ua", "ratio", "f_mhz", "offset_khz", "f_nom_mhz", "runs")
POWER_TOLERANCE = 0.05


class CarrierError(characterize.CharacterizationError):
    pass


# DECK

def carrier_deck(kit, process, temperature, short, layout_ff=None):
    """The carrier bench of KIT on the schematic netlist at one corner, in
    the short form when SHORT, with LAYOUT_FF on each output (None adds
    nothing). The bench's own copy of the VCO gives way to the netlist, as
    it does under signoff."""
    bench = ROOT / "build" / "benches" / kit / "tb_carrier.spice"
    netlist = ROOT / "build" / "netlist" / kit / "vco.spice"
    for path in (bench, netlist):
        if not path.exists():
            raise CarrierError(f"no {path}: run make benches")
    lines = bench.read_text().splitlines()
    if "**.ends" not in lines:
        raise CarrierError(f"{bench} has no end of its top level")
    deck = [f"* carrier bench {kit} {process} {temperature} C"]
    deck += Kit(kit).deck_header(process, temperature, full=True, options=())
    deck += [f".include {netlist}"]
    if layout_ff is not None:
        deck += [f"Clayout_{node} {node} 0 {layout_ff}f" for node in ("ip", "in", "qp", "qn")]
    deck += [".control", f"set short_form = {int(short)}", ".endc"]
    deck += lines[1:lines.index("**.ends")] + [".end"]
    return "\n".join(deck) + "\n"


def carrier_run(kit, folder, short):
    """The figures of one carrier deck at the carrier corner, with the layout
    estimate on each output as in the characterisation's carrier row."""
    deck = carrier_deck(kit, *characterize.CARRIER, short, characterize.LAYOUT_ESTIMATE_FF)
    return characterize.simulate(kit, deck, folder, FIGURES)


# RUNS
# One run of the short form for each kit, the kits one after the other, so
# that these tests add a single ngspice thread to the bench runs of the
# other tests. A failed run fails every test that reads it.

@pytest.fixture(scope="module", params=KITS)
def carrier(request):
    kit = request.param
    folder = ROOT / "build" / "tests" / "python" / f"carrier_{kit}"
    shutil.rmtree(folder, ignore_errors=True)
    return kit, carrier_run(kit, folder, short=True)


# SEARCH

def test_carrier_found(carrier):
    kit, figures = carrier
    print(f"\n{kit}: {figures}")
    assert figures["offset_khz"] <= 50
    assert figures["runs"] <= 5
    assert figures["swing_mvpp"] > 0


# POWER AGAINST THE HAND CALCULATION
# VDD times 2 N IBIAS through the tails, at the mirrors' own ratio with the
# tails held at the level that the sizing's balance solves, plus IBIAS
# through the reference halves.

def test_carrier_power_against_hand_calculation(carrier, tmp_path):
    kit, figures = carrier
    values = characterize.sizes(kit)
    vdd, ratio_n = float(values["vdd"]), int(values["mirror_ratio"])
    ibias = figures["ibias_ua"] * 1e-6
    bench = ROOT / "build" / "benches" / kit / "tb_carrier.spice"

    level = test_power.tail_level(kit, ibias)
    deck = test_power.mirror_deck(kit, test_power.mirror_lines(bench.read_text()), ibias, level)
    tails = characterize.simulate(kit, deck, tmp_path / "mirrors", ["tails"], timeout=300)["tails"]
    mirror = tails / (2 * ratio_n * ibias)
    hand = vdd * ibias * (1 + 2 * ratio_n * mirror) * 1e6
    ratio = ratio_n * mirror + 0.5

    print(f"\n{kit}: IBIAS {ibias * 1e6:.4f} uA, N {ratio_n}, tail level {level:.4f} V, mirror ratio {mirror:.4f}")
    print(f"{kit}: {hand:.2f} uW by hand, {figures['p_supply_uw']:.2f} uW from the bench, "
          f"{(figures['p_supply_uw'] - hand) / hand:+.2%} apart; ratio {figures['ratio']:.3f} "
          f"against {ratio:.3f} by hand and {ratio_n + 0.5} for an exact mirror")
    assert abs(figures["p_supply_uw"] - hand) <= POWER_TOLERANCE * hand
    assert abs(figures["ratio"] - ratio) <= POWER_TOLERANCE * ratio


# INPUTS, GOOD AND BAD

def test_deck_without_a_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(CarrierError, match="run make benches"):
        carrier_deck("sky130", "tt", 37, False)


def test_deck_of_a_bench_cut_short(tmp_path, monkeypatch):
    for folder, name in (("benches", "tb_carrier.spice"), ("netlist", "vco.spice")):
        (tmp_path / "build" / folder / "sky130").mkdir(parents=True)
        (tmp_path / "build" / folder / "sky130" / name).write_text("** sch_path\nx1 vdd vss vco\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(CarrierError, match="no end of its top level"):
        carrier_deck("sky130", "tt", 37, False)


def test_deck_holds_the_form_and_the_netlist():
    deck = carrier_deck("sg13g2", "tt", 37, True, 15.0).splitlines()
    assert "set short_form = 1" in deck
    assert not any(line.startswith(".subckt vco") for line in deck)
    assert deck[-1] == ".end" and "Clayout_qn qn 0 15.0f" in deck
