import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gmid.kit import Kit  # noqa: E402
from sizing import characterize, maneatis, node  # noqa: E402
from sizing.node import SizingError  # noqa: E402

KITS = ["sky130", "sg13g2"]
MIRROR = {"XM8": ["IBIAS", "IBIAS", "VSS", "VSS"], "XM7": ["TAIL", "IBIAS", "VSS", "VSS"]}


class PowerError(characterize.CharacterizationError):
    pass


# INPUTS OF THE HAND CALCULATION

def mirror_lines(bench_text):
    """The reference half XM8 and the tail XM7 of the delay cell in the
    bench, with their continuation lines, as drawn."""
    found = {name: [] for name in MIRROR}
    inside, current = False, None
    for line in bench_text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "delay_cell"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and current and line.startswith("+"):
            found[current].append(line)
            continue
        current = None
        if inside and words and words[0].upper() in MIRROR:
            current = words[0].upper()
            if found[current]:
                raise PowerError(f"the delay cell holds {current} twice")
            if [word.upper() for word in words[1:5]] != MIRROR[current]:
                raise PowerError(f"{current} of the delay cell is not wired to {' '.join(MIRROR[current])}")
            found[current].append(line)
    missing = [name for name, lines in found.items() if not lines]
    if missing:
        raise PowerError(f"the delay cell has no {', '.join(missing)}")
    return [line for name in MIRROR for line in found[name]]


def tail_level(kit, ibias):
    """Mean of the tail node that the sizing's balance solves at IBIAS with
    the layout estimate, linear in temperature between the two table
    corners that stand for the carrier. The ring lifts the tail node well
    above its small-signal level, where the mirror would carry less."""
    design = characterize.design(kit)
    (process, low), (_, high) = maneatis.CARRIER
    levels = [node.predict(node.Corner(kit, process, temperature), design, ibias).vtail
              for temperature in (low, high)]
    temperature = characterize.CARRIER[1]
    return levels[0] + (levels[1] - levels[0]) * (temperature - low) / (high - low)


# THE MIRRORS ALONE

def mirror_deck(kit, lines, ibias, level):
    """Both delay cells' mirrors at the carrier corner, their reference
    halves sharing IBIAS and their tails held at LEVEL."""
    facts = Kit(kit)
    process, temperature = characterize.CARRIER
    deck = [f"* tail mirrors {kit} {process} {temperature} C"] + facts.deck_header(process, temperature, full=True)
    deck += [
        ".subckt mirror IBIAS TAIL VSS",
        *lines,
        ".ends",
        f"Ibias 0 ibias {ibias:.6g}",
        f"Vtail_i tail_i 0 {level:.4f}",
        f"Vtail_q tail_q 0 {level:.4f}",
        "Xi ibias tail_i 0 mirror",
        "Xq ibias tail_q 0 mirror",
        ".control",
        "op",
        "let tails = -i(Vtail_i) - i(Vtail_q)",
        "echo tails = $&tails",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


# HAND CALCULATION AGAINST THE PROOF BENCH

@pytest.mark.parametrize("kit", KITS)
def test_power_against_hand_calculation(kit, tmp_path, bench_runs):
    values = characterize.sizes(kit)
    vdd, ratio_n = float(values["vdd"]), int(values["mirror_ratio"])
    ibias = float(values["ibias_nom"])
    bench = ROOT / "build" / "benches" / kit / "tb_proof.spice"
    if not bench.exists():
        raise PowerError(f"no bench {bench}, run make benches")

    # mirror ratio at the modelled tail level
    level = tail_level(kit, ibias)
    deck = mirror_deck(kit, mirror_lines(bench.read_text()), ibias, level)
    tails = characterize.simulate(kit, deck, tmp_path / "mirrors", ["tails"], timeout=300)["tails"]
    ratio = tails / (2 * ratio_n * ibias)
    hand = vdd * ibias * (1 + 2 * ratio_n * ratio) * 1e6

    # one run of the proof bench at tt 37 C with the layout estimate
    measured = bench_runs(("power", kit))["power_uw"]

    # half the reference's share, so that a lost IBIAS term fails
    tolerance = 0.5 / (1 + 2 * ratio_n)
    print(f"\n{kit}: VDD {vdd:g} V, IBIAS {ibias * 1e6:.3f} uA, N {ratio_n}, tail level {level:.4f} V, "
          f"mirror ratio {ratio:.4f}")
    print(f"{kit}: {hand:.2f} uW by hand, {measured:.2f} uW simulated, "
          f"{(measured - hand) / hand:+.2%} apart, tolerance {tolerance:.2%}")
    assert abs(measured - hand) <= tolerance * hand


# INPUTS, GOOD AND BAD

BENCH = """x1 vdd vss ibias vco
XM7 outside ibias vss vss nfet W=9
.subckt delay_cell VDD VSS INP INN OUTP OUTN IBIAS
XM3 OUTN INP TAIL VSS nfet W=6
XM8 IBIAS IBIAS VSS VSS nfet L=0.5 W=1.96 nf=1 ad='int((nf+1)/2)
+ * W/nf * 0.29'
XM7 TAIL IBIAS VSS VSS nfet L=0.5 W=47.04 nf=24
+ m=1
XM4 OUTP OUTP VDD VDD pfet W=1
+ m=1
.ends
"""


def test_mirror_lines_as_drawn():
    assert mirror_lines(BENCH) == [
        "XM8 IBIAS IBIAS VSS VSS nfet L=0.5 W=1.96 nf=1 ad='int((nf+1)/2)", "+ * W/nf * 0.29'",
        "XM7 TAIL IBIAS VSS VSS nfet L=0.5 W=47.04 nf=24", "+ m=1"]


@pytest.mark.parametrize("change,message", [
    (lambda text: text.replace("XM8 IBIAS", "XM9 IBIAS"), "no XM8"),
    (lambda text: text.replace(".subckt delay_cell", ".subckt other_cell"), "no XM8, XM7"),
    (lambda text: text.replace("XM4 OUTP", "XM7 TAIL IBIAS VSS VSS nfet W=1\nXM4 OUTP"), "twice"),
    (lambda text: text.replace("XM7 TAIL", "XM7 OUTP"), "not wired"),
])
def test_mirror_lines_refuse_a_garbled_cell(change, message):
    with pytest.raises(PowerError, match=message):
        mirror_lines(change(BENCH))


def test_tail_level_beyond_the_tables():
    with pytest.raises(SizingError, match="cannot carry"):
        tail_level("sg13g2", 1e-3)


def test_mirror_run_with_an_unknown_device(tmp_path):
    lines = [line.replace("sg13_lv_nmos", "no_such_nmos") for line in mirror_lines(
        (ROOT / "build" / "benches" / "sg13g2" / "tb_proof.spice").read_text())]
    with pytest.raises(characterize.CharacterizationError):
        characterize.simulate("sg13g2", mirror_deck("sg13g2", lines, 0.884e-6, 0.25), tmp_path, ["tails"])
