import math
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import gmid.lookup as lookup  # noqa: E402
from gmid.kit import ROOT, KitError  # noqa: E402
from gmid.lookup import TableError  # noqa: E402
from sizing import characterize, maneatis, report  # noqa: E402
from sizing.maneatis import Corner, SizingError  # noqa: E402


sizes = characterize.sizes


# THE 20 % PROOF

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_schematic_proof_run_settles(kit, bench_runs):
    assert bench_runs(("proof", kit))["settled"] == 1


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_schematic_prediction_within_20_percent(kit, bench_runs):
    predicted = float(sizes(kit)["predicted_f_schematic"]) / 1e6
    measured = bench_runs(("proof", kit))
    print(f"{kit}: predicted {predicted:.1f} MHz, simulated {measured['f_mhz']:.1f} MHz, "
          f"{measured['swing_mvpp']:.0f} mVpp, {measured['power_uw']:.1f} uW")
    assert measured["settled"] == 1
    assert abs(predicted - measured["f_mhz"]) <= 0.2 * measured["f_mhz"]


# BOUNDS, JUST PAST AND JUST INSIDE

def test_swing_bound():
    ctot = 45e-15
    tail = maneatis.SWING * math.pi ** 2 * 403.5e6 * ctot / 4
    maneatis.check_swing(tail * 1.001, 403.5e6, ctot)
    with pytest.raises(SizingError, match="swing bound"):
        maneatis.check_swing(tail * 0.999, 403.5e6, ctot)


@pytest.mark.parametrize("limit", [60e-6, 40e-6])
def test_power_target(limit):
    target = maneatis.POWER_TARGET * limit
    assert maneatis.check_power(target * 0.999, limit) == target * 0.999
    with pytest.raises(SizingError, match="power target"):
        maneatis.check_power(target * 1.001, limit)


def test_supply_power_by_hand():
    # 1.8 V times 1.4 uA through the reference and 2 x 12 x 1.4 uA x 0.98 through the tails
    assert maneatis.supply_power(1.8, 1.4e-6, 12, 0.98) == pytest.approx(1.8 * 1.4e-6 * (1 + 24 * 0.98), rel=1e-9)


def test_g_sign_bound():
    maneatis.check_sign(-1e-9, 100e-6, "here")
    with pytest.raises(SizingError, match="not negative"):
        maneatis.check_sign(1e-9, 100e-6, "here")
    maneatis.check_sign(-99.9e-6, 100e-6, "here")
    with pytest.raises(SizingError, match="latches"):
        maneatis.check_sign(-100.1e-6, 100e-6, "here")


def test_startup_bound():
    ctot = 45e-15
    g = ctot / maneatis.STARTUP_TAU
    maneatis.check_startup(ctot, -g * 1.001, "here")
    with pytest.raises(SizingError, match="start-up"):
        maneatis.check_startup(ctot, -g * 0.999, "here")


# HAND CALCULATION AT ONE POINT

def test_hand_calculation_at_one_point():
    kit = "sky130"
    design = characterize.design(kit)
    corner = Corner(kit, "tt", 27)
    tail = 14e-6
    point = maneatis.operating_point(corner, design, tail)

    # pair: VGS where ID/W of the 2 um table device carries 7 uA in 4 um, VDS = VGS
    nmos, pmos = corner.nmos, corner.pmos
    width = design.pair_w * design.pair_fingers
    vgs = 0.3
    for step in (0.1, 0.01, 0.001, 0.0001):
        while nmos.value("id_w", design.pair_l, vgs + step, vgs + step) * width < tail / 2:
            vgs += step
    gm3 = nmos.value("gm", design.pair_l, vgs, vgs) / nmos.width * width

    # loads: VSG where the diode and cross widths carry 7 uA, VSD = VSG
    loads = (design.diode_w + design.cross_w) * design.load_fingers
    vsg = 0.3
    for step in (0.1, 0.01, 0.001, 0.0001):
        while pmos.value("id_w", design.load_l, vsg + step, vsg + step) * loads < tail / 2:
            vsg += step

    def per_um(table, quantity, length, vds, vgs_):
        return table.value(quantity, length, vds, vgs_) / table.width

    # replica NMOS diode: VGS where the switch density flows, VDS = VGS
    vgs_switch = 0.2
    for step in (0.1, 0.01, 0.001, 0.0001):
        while nmos.value("id_w", design.mixer_l, vgs_switch + step, vgs_switch + step) < design.switch_density:
            vgs_switch += step

    diode = design.diode_w * design.load_fingers
    cross = design.cross_w * design.load_fingers
    vcm = design.vdd - vsg
    ctot = (per_um(nmos, "cdd", design.pair_l, vgs, vgs) * width
            + per_um(nmos, "cgg", design.pair_l, vgs, vgs) * width
            + (per_um(pmos, "cgg", design.load_l, vsg, vsg) + per_um(pmos, "cdd", design.load_l, vsg, vsg)
               - 2 * per_um(pmos, "cgd", design.load_l, vsg, vsg)) * diode
            + (per_um(pmos, "cdd", design.load_l, vsg, vsg) + per_um(pmos, "cgg", design.load_l, vsg, vsg)
               + 2 * per_um(pmos, "cgd", design.load_l, vsg, vsg)) * cross
            + per_um(nmos, "cgg", design.mixer_l, 0.0, vgs_switch) * design.mixer_w * design.mixer_fingers * 2
            + per_um(nmos, "cdd", design.injection_l, vcm, 0.0) * design.injection_w * design.injection_fingers
            + 15e-15)
    g = (per_um(pmos, "gm", design.load_l, vsg, vsg) * (diode - cross)
         + per_um(pmos, "gds", design.load_l, vsg, vsg) * (diode + cross)
         + per_um(nmos, "gds", design.pair_l, vgs, vgs) * width)
    f_small = math.sqrt(gm3 ** 2 - g ** 2) / (2 * math.pi * ctot)

    assert point.gm3 == pytest.approx(gm3, rel=0.01)
    assert point.ctot == pytest.approx(ctot, rel=0.01)
    assert point.f_small == pytest.approx(f_small, rel=0.01)


# BAD INPUTS

def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        maneatis.main(["--kit", "nokit", "--dry-run"])


def test_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(lookup, "table_path", lambda *arguments: tmp_path / "absent.npz")
    with pytest.raises(TableError, match="no table"):
        maneatis.main(["--kit", "sky130", "--dry-run"])


def test_garbled_table(tmp_path, monkeypatch):
    data = dict(np.load(lookup.table_path("sky130", "nmos", "tt", 27)))
    data.pop("gm")
    garbled = tmp_path / "garbled.npz"
    np.savez(garbled, **data)
    monkeypatch.setattr(lookup, "table_path", lambda *arguments: garbled)
    with pytest.raises(TableError, match="lacks gm"):
        maneatis.main(["--kit", "sky130", "--dry-run"])


# MIXER-SWITCH ON/OFF AND INJECTION RATIO

def test_switch_ratio_limit():
    assert maneatis.check_switch({"tt 25 C": 10.1}) == "tt 25 C"
    with pytest.raises(SizingError, match="switch on/off: 9.9 at tt 25 C"):
        maneatis.check_switch({"tt 25 C": 9.9})


@pytest.mark.parametrize("order", [1, -1])
def test_switch_worst_corner_in_both_orders(order):
    ratios = dict(list({"ss 25 C": 40.0, "ff 45 C": 12.5, "tt 25 C": 30.0}.items())[::order])
    assert maneatis.check_switch(ratios) == "ff 45 C"
    ratios["ff 45 C"] = 9.0
    with pytest.raises(SizingError, match="at ff 45 C"):
        maneatis.check_switch(ratios)


def test_switch_ratio_undecided():
    with pytest.raises(SizingError, match="no corner"):
        maneatis.check_switch({})
    with pytest.raises(SizingError, match="switch on/off"):
        maneatis.check_switch({"tt 25 C": float("nan")})


@pytest.mark.parametrize("order", [1, -1])
def test_injection_ratio_in_both_orders(order):
    ratios = dict(list({"ss 25 C": 10.1, "ff 45 C": 25.0}.items())[::order])
    assert maneatis.check_injection(ratios) == "ss 25 C"
    ratios["ss 25 C"] = 9.9
    with pytest.raises(SizingError, match="9.9 times the source conductance at ss 25 C"):
        maneatis.check_injection(ratios)


def test_switch_ratio_from_the_tables_rises_with_swing():
    design = characterize.design("sky130")
    corner = Corner("sky130", "tt", 27)
    vgs = maneatis.replica(corner, design, 0.9)[1]
    small = maneatis.switch_ratio(corner, design, vgs, 0.2)
    large = maneatis.switch_ratio(corner, design, vgs, 0.4)
    assert small[0] > small[1] > 0
    assert large[0] / large[1] > small[0] / small[1]


def test_missing_pass_table(tmp_path, monkeypatch):
    real = lookup.table_path
    monkeypatch.setattr(lookup, "table_path",
                        lambda kit, device, *rest: tmp_path / "absent.npz" if device == "pass" else real(kit, device, *rest))
    with pytest.raises(TableError, match="no table"):
        Corner("sky130", "tt", 27)


def test_garbled_pass_table(tmp_path, monkeypatch):
    data = dict(np.load(lookup.table_path("sky130", "pass", "tt", 27)))
    data["nmos"] = data["nmos"][:-3]
    garbled = tmp_path / "garbled.npz"
    np.savez(garbled, **data)
    with pytest.raises(TableError, match="one conductance per level"):
        lookup.PassTable(garbled)


# FIRST-HARMONIC BALANCE

def cubic_load(half, g1, g3, common=50e-6, level=0.9):
    """Current into a node from a load with a cubic differential law and a
    plain conductance to the common level."""
    def current(node, twin):
        difference = (node - twin) / 2
        return half - common * ((node + twin) / 2 - level) + g1 * difference - g3 * difference ** 3
    return current


def test_balance_of_a_cubic_load():
    half, g1, g3, gds = 5e-6, 30e-6, 2e-3, 10e-6
    current = cubic_load(half, g1, g3)

    def conductance(amplitude):
        return maneatis.describing_conductance(current, half, amplitude, 0.0, 1.8)[0] + gds

    amplitude, limited = maneatis.settled_amplitude(conductance, 1.0)
    assert not limited
    assert amplitude == pytest.approx(math.sqrt(4 * (g1 - gds) / (3 * g3)), rel=0.02)
    assert maneatis.describing_conductance(current, half, 0.05, 0.0, 1.8)[1] == pytest.approx(0.9, abs=1e-4)


def test_balance_refuses_a_dead_node():
    current = cubic_load(5e-6, 5e-6, 2e-3)
    with pytest.raises(SizingError, match="cannot start"):
        maneatis.settled_amplitude(
            lambda amplitude: maneatis.describing_conductance(current, 5e-6, amplitude, 0.0, 1.8)[0] + 10e-6, 1.0)


def test_balance_needs_a_mean_level():
    current = cubic_load(5e-6, 30e-6, 2e-3)
    with pytest.raises(SizingError, match="no mean level"):
        maneatis.describing_conductance(current, 5e-6, 0.1, 1.0, 1.8)


def tanh_pair(tail, slope=1.3 * 0.02585):
    vgs = np.linspace(0.0, 1.5, 3001)
    return vgs, 1e-9 * np.exp(vgs / slope), slope


@pytest.mark.parametrize("amplitude", [0.002, 0.05, 0.15])
def test_large_signal_gm_of_a_tanh_pair(amplitude):
    from scipy.integrate import quad
    tail = 10e-6
    vgs, current, slope = tanh_pair(tail)
    exact = 2 / amplitude * quad(lambda angle: tail * math.tanh(amplitude * math.sin(angle) / (2 * slope))
                                 * math.sin(angle), 0, 2 * math.pi)[0] / (2 * math.pi)
    assert maneatis.large_signal_gm(vgs, current, tail, amplitude) == pytest.approx(exact, rel=0.02)
    if amplitude < 0.01:
        assert exact == pytest.approx(tail / (2 * slope), rel=0.01)


def test_model_range_edge():
    ctot = 40e-15
    edge = -maneatis.RELAXATION * 2 * math.pi * maneatis.F_TARGET * ctot
    maneatis.check_model_range(edge * 0.99, ctot, "here")
    with pytest.raises(SizingError, match="outside the model"):
        maneatis.check_model_range(edge * 1.01, ctot, "here")
    with pytest.raises(SizingError, match="outside the model"):
        maneatis.check_model_range(float("nan"), ctot, "here")


def test_predicted_swing_limit():
    maneatis.check_predicted_swing(0.3001, "here")
    with pytest.raises(SizingError, match="swing: the predicted 300 mVpp"):
        maneatis.check_predicted_swing(0.2999, "here")


# CHARACTERISATION OUTPUT

GOOD_RUN = "\n".join(f"{name} = 1" for name in characterize.FIGURES)


def test_characterization_reads_a_run():
    assert characterize.parse(GOOD_RUN)["settled"] == 1


@pytest.mark.parametrize("run, message", [
    (GOOD_RUN + "\nf_mhz = 1", "printed twice"),
    (GOOD_RUN.replace("power_uw = 1", "power_uw = 5e-6uW"), "not a number"),
])
def test_characterization_refuses_a_garbled_run(run, message):
    with pytest.raises(characterize.CharacterizationError, match=message):
        characterize.parse(run)


def test_characterization_refuses_nan():
    with pytest.raises(characterize.CharacterizationError, match="not a finite number"):
        characterize.parse(GOOD_RUN.replace("swing_mvpp = 1", "swing_mvpp = nan"))


def test_characterization_refuses_a_missing_figure():
    with pytest.raises(characterize.CharacterizationError, match="printed no settled"):
        characterize.parse(GOOD_RUN.replace("settled = 1", ""))


@pytest.mark.parametrize("dead_ok", [False, True])
def test_characterization_refuses_an_unsettled_run(dead_ok):
    figures = characterize.parse(GOOD_RUN.replace("settled = 1", "settled = 0"))
    if dead_ok:
        assert characterize.settled(figures, True, "run")["settled"] == 0
    else:
        with pytest.raises(characterize.CharacterizationError, match="did not settle"):
            characterize.settled(figures, False, "run")


def test_characterization_refuses_an_undecided_settle():
    figures = characterize.parse(GOOD_RUN.replace("settled = 1", "settled = 0.5"))
    with pytest.raises(characterize.CharacterizationError, match="neither 0 nor 1"):
        characterize.settled(figures, True, "run")


def test_characterization_takes_a_settled_run():
    assert characterize.settled(characterize.parse(GOOD_RUN), False, "run")["f_mhz"] == 1


def test_widened_cross_loads():
    lines = [".subckt delay_cell VDD", "XM2 a b c d pfet W=1.94 L=0.2", "XM5 a b c d pfet W=1.94 L=0.2",
             "XM1 a a c d pfet W=1 L=0.2", ".ends"]
    widened = characterize.widen_cross(lines, 2.0)
    assert widened[1].split()[6] == "W=3.88" and widened[3] == lines[3]
    with pytest.raises(characterize.CharacterizationError, match="found 1 cross-coupled"):
        characterize.widen_cross(lines[:2] + lines[3:], 2.0)


@pytest.mark.parametrize("listed", [True, False])
def test_report_states_the_proof_from_pending(listed, tmp_path):
    pending = tmp_path / "pending"
    rows = ["sizing:proof_sg13g2  misses", "sizing:node_model  misses"]
    if listed:
        rows.append("sizing:proof_sky130  misses")
    pending.write_text("\n".join(rows) + "\n")
    state = report.proof_state("sky130", pending)
    assert ("misses" in state) == listed
    assert ("is met" in state) != listed


def test_report_needs_the_pending_list(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.proof_state("sky130", tmp_path / "absent")
