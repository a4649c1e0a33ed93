import dataclasses
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import gmid.lookup as lookup  # noqa: E402
from gmid.kit import KitError  # noqa: E402
from gmid.lookup import TableError  # noqa: E402
from sizing import bounds, characterize, maneatis, node, report  # noqa: E402
from sizing.node import Corner, SizingError  # noqa: E402


sizes = characterize.sizes


# THE 20 % PROOF

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_schematic_proof_run_settles(kit, bench_runs):
    assert bench_runs(("proof", kit))["settled"] == 1


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_schematic_prediction_within_20_percent(kit, bench_runs):
    predicted = float(sizes(kit)["predicted_f_schematic"])
    measured = bench_runs(("proof", kit))
    print(f"{kit}: predicted {predicted / 1e6:.1f} MHz, simulated {measured['f_mhz']:.1f} MHz, "
          f"{measured['swing_mvpp']:.0f} mVpp, {measured['power_uw']:.1f} uW")
    assert measured["settled"] == 1
    bounds.check_proof(predicted, measured["f_mhz"] * 1e6)


# SECOND OPINIONS ON THE BALANCE
# The schematic prediction at tt 27 C and IBIAS_nom is compared with the
# sensed proof run device group by device group. The injection device is
# off, so both give it well under 0.1 uS, and it is held to that.

MAIN_GROUPS = ("diode load", "cross-coupled loads", "pair drain", "next pair gate", "mixer gates")
_predictions = {}


def schematic_prediction(kit):
    if kit not in _predictions:
        _predictions[kit] = node.predict(Corner(kit, "tt", 27), characterize.design(kit, layout_ff=0.0),
                                         float(sizes(kit)["ibias_nom"]), layout=False)
    return _predictions[kit]


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_conductances_against_the_sensed_run(kit, bench_runs):
    model = schematic_prediction(kit).conductances
    sensed = bench_runs(("proof", kit))["groups"]
    for name in MAIN_GROUPS + ("injection switch",):
        print(f"{kit} {name}: model {model[name] * 1e6:+.2f} uS, run {sensed[name]['G'] * 1e6:+.2f} uS")
    for name in MAIN_GROUPS:
        assert model[name] * sensed[name]["G"] > 0, f"{name} has the wrong sign"
        assert abs(model[name] - sensed[name]["G"]) <= 0.3 * abs(sensed[name]["G"]), name
    assert abs(model["injection switch"]) < 0.1e-6 and abs(sensed["injection switch"]["G"]) < 0.1e-6


def test_tail_sensitivity_against_a_schematic_run(bench_runs):
    kit = "sky130"
    corner, design = Corner(kit, "tt", 27), characterize.design(kit, layout_ff=0.0)
    ibias = float(sizes(kit)["ibias_nom"])
    base = schematic_prediction(kit)
    tail = node.tail_capacitance(corner, design, ibias, base, layout=False)
    added = characterize.TAIL_STUDY_FF * 1e-15
    moved = node.predict(corner, design, ibias, layout=False, refuse=False, tail_scale=(tail + added) / tail)
    model = moved.frequency / base.frequency - 1
    run = bench_runs(("tail", kit))["f_mhz"] / bench_runs(("proof", kit))["f_mhz"] - 1
    print(f"{kit}: {characterize.TAIL_STUDY_FF:g} fF on each tail node of {tail * 1e15:.1f} fF moves f by {model:+.1%} in the model "
          f"and {run:+.1%} in the schematic")
    assert model < 0 and run < 0
    assert abs(model / run - 1) <= 0.4


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_schematic_swing_within_30_percent(kit, bench_runs):
    predicted = float(sizes(kit)["predicted_swing_schematic"])
    measured = bench_runs(("proof", kit))
    print(f"{kit}: predicted {predicted * 1e3:.0f} mVpp, simulated {measured['swing_mvpp']:.0f} mVpp")
    bounds.check_swing_prediction(predicted, measured["swing_mvpp"] / 1e3)


@pytest.mark.parametrize("sign", [1, -1])
def test_proof_just_inside_and_just_past(sign):
    assert bounds.check_proof(400e6 * (1 + sign * 0.19), 400e6) == pytest.approx(sign * 0.19)
    with pytest.raises(SizingError, match="beyond 20%"):
        bounds.check_proof(400e6 * (1 + sign * 0.21), 400e6)


@pytest.mark.parametrize("sign", [1, -1])
def test_swing_prediction_just_inside_and_just_past(sign):
    assert bounds.check_swing_prediction(0.5 * (1 + sign * 0.29), 0.5) == pytest.approx(sign * 0.29)
    with pytest.raises(SizingError, match="beyond 30%"):
        bounds.check_swing_prediction(0.5 * (1 + sign * 0.31), 0.5)


@pytest.mark.parametrize("simulated", [None, float("nan"), "504.5", -504.5, 0.0, float("inf"), True])
def test_proof_refuses_a_missing_or_garbled_figure(simulated):
    with pytest.raises(SizingError, match="not a positive number"):
        bounds.check_proof(500e6, simulated)
    with pytest.raises(SizingError, match="not a positive number"):
        bounds.check_proof(simulated, 500e6)


# BOUNDS, JUST PAST AND JUST INSIDE

def test_swing_bound():
    ctot = 45e-15
    tail = bounds.SWING * math.pi ** 2 * 403.5e6 * ctot / 4
    bounds.check_swing(tail * 1.001, 403.5e6, ctot)
    with pytest.raises(SizingError, match="swing bound"):
        bounds.check_swing(tail * 0.999, 403.5e6, ctot)


@pytest.mark.parametrize("limit", [60e-6, 40e-6])
def test_power_target(limit):
    target = bounds.POWER_TARGET * limit
    assert bounds.check_power(target * 0.999, limit) == target * 0.999
    with pytest.raises(SizingError, match="power target"):
        bounds.check_power(target * 1.001, limit)


def test_supply_power_by_hand():
    # 1.8 V times 1.4 uA through the reference and 2 x 12 x 1.4 uA x 0.98 through the tails
    assert bounds.supply_power(1.8, 1.4e-6, 12, 0.98) == pytest.approx(1.8 * 1.4e-6 * (1 + 24 * 0.98), rel=1e-9)


def test_g_sign_bound():
    bounds.check_sign(-1e-9, 100e-6, "here")
    with pytest.raises(SizingError, match="not negative"):
        bounds.check_sign(1e-9, 100e-6, "here")
    bounds.check_sign(-99.9e-6, 100e-6, "here")
    with pytest.raises(SizingError, match="latches"):
        bounds.check_sign(-100.1e-6, 100e-6, "here")


def test_startup_bound():
    ctot = 45e-15
    g = ctot / bounds.STARTUP_TAU
    bounds.check_startup(ctot, -g * 1.001, "here")
    with pytest.raises(SizingError, match="start-up"):
        bounds.check_startup(ctot, -g * 0.999, "here")


# HAND CALCULATION AT ONE POINT

def test_hand_calculation_at_one_point():
    kit = "sky130"
    design = characterize.design(kit)
    corner = Corner(kit, "tt", 27)
    tail = 14e-6
    point = node.operating_point(corner, design, tail)
    nmos, pmos = corner.cell("nmos", design.pair_l), corner.cell("pmos", design.load_l)

    def step_up(start, carries, current):
        value = start
        for step in (0.1, 0.01, 0.001, 0.0001):
            while carries(value + step) < current:
                value += step
        return value

    # loads: VSG where the diode and cross widths carry 7 uA, VSD = VSG
    diode = design.diode_w * design.load_fingers
    cross = design.cross_w * design.load_fingers

    def loads(vsg_):
        return (pmos.value("id", design.diode_w, 0.0, vsg_, vsg_) * diode
                + pmos.value("id", design.cross_w, 0.0, vsg_, vsg_) * cross)

    vsg = step_up(0.3, loads, tail / 2)
    vcm = design.vdd - vsg

    # pair: the tail node where it carries 7 uA with its source above the body
    width = design.pair_w * design.pair_fingers
    vtail = vcm - step_up(0.3, lambda vgs_: nmos.value("id", design.pair_w, vcm - vgs_, vgs_, vgs_) * width, tail / 2)
    vgs = vcm - vtail

    def pair(quantity):
        return nmos.value(quantity, design.pair_w, vtail, vgs, vgs) * width

    def load(quantity, finger, total):
        return pmos.value(quantity, finger, 0.0, vsg, vsg) * total

    # replica: PMOS diode at the load density, then the switch diode above the body
    replica_load = design.replica_load_w
    level = design.vdd - step_up(0.3, lambda v: pmos.value("id", replica_load, 0.0, v, v), design.load_density)
    mixer = design.mixer_w * design.mixer_fingers
    vswitch = 0.0
    for _ in range(30):
        vgs_switch = step_up(0.1, lambda v: nmos.value("id", design.mixer_w, vswitch, v, v) * mixer,
                             design.switch_density * mixer)
        vswitch = level - vgs_switch

    injection = corner.nmos.value("cdd", design.injection_l, vcm, 0.0) / corner.nmos.width * design.injection_width
    ctot = (pair("cdd") + pair("cgg")
            + (load("cgg", design.diode_w, diode) + load("cdd", design.diode_w, diode)
               - 2 * load("cgd", design.diode_w, diode))
            + load("cdd", design.cross_w, cross) + load("cgg", design.cross_w, cross)
            + 2 * load("cgd", design.cross_w, cross)
            + nmos.value("cgg", design.mixer_w, vswitch, 0.0, vgs_switch) * mixer * 2
            + injection + 15e-15)
    gm3 = pair("gm")

    assert point.vtail == pytest.approx(vtail, abs=1e-3)
    assert point.vswitch == pytest.approx(vswitch, abs=1e-3)
    assert point.gm3 == pytest.approx(gm3, rel=0.01)
    assert point.ctot == pytest.approx(ctot, rel=0.01)
    assert point.f_small == pytest.approx(gm3 / (2 * math.pi * ctot), rel=0.01)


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
    assert bounds.check_switch({"tt 25 C": 10.1}) == "tt 25 C"
    with pytest.raises(SizingError, match="switch on/off: 9.9 at tt 25 C"):
        bounds.check_switch({"tt 25 C": 9.9})


@pytest.mark.parametrize("order", [1, -1])
def test_switch_worst_corner_in_both_orders(order):
    ratios = dict(list({"ss 25 C": 40.0, "ff 45 C": 12.5, "tt 25 C": 30.0}.items())[::order])
    assert bounds.check_switch(ratios) == "ff 45 C"
    ratios["ff 45 C"] = 9.0
    with pytest.raises(SizingError, match="at ff 45 C"):
        bounds.check_switch(ratios)


def test_switch_ratio_undecided():
    with pytest.raises(SizingError, match="no corner"):
        bounds.check_switch({})
    with pytest.raises(SizingError, match="switch on/off"):
        bounds.check_switch({"tt 25 C": float("nan")})


@pytest.mark.parametrize("order", [1, -1])
def test_injection_ratio_in_both_orders(order):
    ratios = dict(list({"ss 25 C": 10.1, "ff 45 C": 25.0}.items())[::order])
    assert bounds.check_injection(ratios) == "ss 25 C"
    ratios["ss 25 C"] = 9.9
    with pytest.raises(SizingError, match="9.9 times the source conductance at ss 25 C"):
        bounds.check_injection(ratios)


def test_switch_ratio_from_the_tables_rises_with_swing():
    design = characterize.design("sky130")
    corner = Corner("sky130", "tt", 27)
    level, vgs = node.replica(corner, design, 0.9)
    small = bounds.switch_ratio(corner, design, level, vgs, 0.2)
    large = bounds.switch_ratio(corner, design, level, vgs, 0.4)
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


# REFUSAL OF THE BALANCE

def refusal_prediction(amplitude, headroom=0.4, cutoff=0.0):
    return node.Prediction(point=None, amplitude=amplitude, level=0.9, common=np.full(4, 0.9), omega=2.5e9,
                           tail=np.zeros(4), g0=-1e-5, conductances={}, capacitances={},
                           cutoff={"diode load": cutoff, "cross-coupled load": 0.0}, headroom=headroom)


def test_waveform_just_inside_the_headroom_share():
    node.check_waveform(refusal_prediction(0.4 * node.HEADROOM_SHARE * (1 - 1e-3)), "here")


def test_waveform_just_past_the_headroom_share_refused():
    with pytest.raises(SizingError, match="outside the model at here: the amplitude"):
        node.check_waveform(refusal_prediction(0.4 * node.HEADROOM_SHARE * (1 + 1e-3)), "here")


def test_load_cut_off_just_inside_the_share():
    node.check_waveform(refusal_prediction(0.1, cutoff=node.CUTOFF_TIME), "here")


def test_load_cut_off_just_past_the_share_refused():
    with pytest.raises(SizingError, match="the diode load cut off over more than 25% of the period"):
        node.check_waveform(refusal_prediction(0.1, cutoff=node.CUTOFF_TIME + 1 / 64), "here")


@pytest.mark.parametrize("layout", [False, True])
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_widened_cross_loads_refused(kit, layout):
    design = characterize.design(kit)
    widened = dataclasses.replace(design, cross_w=bounds.snap(2 * design.cross_w))
    with pytest.raises(SizingError, match="outside the model|no settled amplitude"):
        node.predict(Corner(kit, "tt", 27), widened, float(sizes(kit)["ibias_nom"]), layout=layout)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_design_inside_the_refusal_is_predicted(kit):
    prediction = schematic_prediction(kit)
    print(f"{kit}: {prediction.frequency / 1e6:.1f} MHz, {prediction.swing * 1e3:.0f} mVpp, "
          f"{prediction.amplitude / prediction.headroom:.2f} of the headroom, loads cut off over "
          f"{max(prediction.cutoff.values()):.0%} of the period")
    assert prediction.frequency > 0
    assert max(prediction.cutoff.values()) <= node.CUTOFF_TIME
    assert prediction.amplitude <= node.HEADROOM_SHARE * prediction.headroom


def test_model_range_edge():
    ctot = 40e-15
    edge = -node.RELAXATION * 2 * math.pi * node.F_TARGET * ctot
    node.check_model_range(edge * 0.99, ctot, "here")
    with pytest.raises(SizingError, match="outside the model"):
        node.check_model_range(edge * 1.01, ctot, "here")
    with pytest.raises(SizingError, match="outside the model"):
        node.check_model_range(float("nan"), ctot, "here")


def test_predicted_swing_limit():
    bounds.check_predicted_swing(0.3001, "here")
    with pytest.raises(SizingError, match="swing: the predicted 300 mVpp"):
        bounds.check_predicted_swing(0.2999, "here")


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
