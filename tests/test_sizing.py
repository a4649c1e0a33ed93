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
from sizing import characterize, maneatis  # noqa: E402
from sizing.maneatis import Corner, Design, SizingError  # noqa: E402


def sizes(kit):
    values = {}
    for line in (ROOT / "design" / kit / "sizes.tcl").read_text().splitlines():
        match = re.match(r"set ::(\w+) (\S+)$", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def design_of(kit):
    value = sizes(kit)
    number = lambda key: float(value[key])  # noqa: E731
    return Design(
        kit=kit, vdd=number("vdd"), pair_w=number("pair_w"), pair_l=number("pair_l"),
        pair_fingers=int(value["pair_fingers"]), diode_w=number("diode_w"), cross_w=number("cross_w"),
        load_l=number("diode_l"), load_fingers=int(value["diode_fingers"]), mirror_w=number("mirror_w"),
        mirror_l=number("mirror_l"), ratio_n=int(value["mirror_ratio"]), injection_w=number("injection_w"),
        injection_l=number("injection_l"), mixer_w=number("mixer_w"), mixer_l=number("mixer_l"),
        mixer_fingers=int(value["mixer_fingers"]), mixer_cm=number("mixer_cm"), layout_ff=15.0)


# THE 20 % PROOF

@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_schematic_prediction_within_20_percent(kit, tmp_path):
    predicted = float(sizes(kit)["predicted_f_schematic"]) / 1e6
    measured = characterize.run(kit, "tt", 27, None, None, tmp_path)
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


def test_power_bound():
    ibias = 60e-6 / 1.8 / (1 + 2 * 12 * 0.9)
    maneatis.check_power(1.8, ibias * 0.999, 12, 0.9, 60e-6)
    with pytest.raises(SizingError, match="power bound"):
        maneatis.check_power(1.8, ibias * 1.001, 12, 0.9, 60e-6)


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
    design = design_of(kit)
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

    diode = design.diode_w * design.load_fingers
    cross = design.cross_w * design.load_fingers
    vcm = design.vdd - vsg
    ctot = (per_um(nmos, "cdd", design.pair_l, vgs, vgs) * width
            + per_um(nmos, "cgg", design.pair_l, vgs, vgs) * width
            + (per_um(pmos, "cgg", design.load_l, vsg, vsg) + per_um(pmos, "cdd", design.load_l, vsg, vsg)
               - 2 * per_um(pmos, "cgd", design.load_l, vsg, vsg)) * diode
            + (per_um(pmos, "cdd", design.load_l, vsg, vsg) + per_um(pmos, "cgg", design.load_l, vsg, vsg)
               + 2 * per_um(pmos, "cgd", design.load_l, vsg, vsg)) * cross
            + per_um(nmos, "cgg", design.mixer_l, 0.0, vcm - design.mixer_cm) * design.mixer_w * design.mixer_fingers * 2
            + per_um(pmos, "cdd", design.injection_l, vsg, 0.0) * design.injection_w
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
