import math
import pathlib
import sys
import types

import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.lookup import TableError  # noqa: E402
from sizing import bounds, characterize, node, report  # noqa: E402
from sizing.node import Corner, SizingError  # noqa: E402

STEP = 1e-3
NAN = float("nan")
_corners = {}


def corner_of(kit):
    if kit not in _corners:
        _corners[kit] = Corner(kit, "tt", 27)
    return _corners[kit]


# HEADROOM

def headroom_point(tail_ratio):
    return types.SimpleNamespace(tail_ratio=tail_ratio, vtail=0.2)


def test_headroom_just_inside_limit_passes():
    bounds.check_headroom(headroom_point(1 + STEP), "here")


def test_headroom_just_past_limit_refused():
    with pytest.raises(SizingError, match="headroom: the tail node at 0.200 V .* at here"):
        bounds.check_headroom(headroom_point(1 - STEP), "here")


def test_headroom_that_is_not_a_number_refused():
    with pytest.raises(SizingError, match="headroom"):
        bounds.check_headroom(headroom_point(NAN), "here")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_tail_node_just_past_zero_refused(kit):
    # The tail current at which the tail node falls to zero, found from the
    # loads and the pair with its source on the body.
    corner, design = corner_of(kit), characterize.design(kit)
    devices = corner.devices(design)

    def tail_node(tail):
        vsg = brentq(lambda v: float(devices["diode"]("id", v, v) + devices["cross"]("id", v, v)) - tail / 2, 0.05,
                     design.vdd - 0.01)
        vcm = design.vdd - vsg
        return float(devices["pair"]("id", vcm, vcm, 0.0)) - tail / 2

    edge = brentq(tail_node, 5e-6, 200e-6, xtol=1e-14)
    assert node.operating_point(corner, design, edge * (1 - 1e-3)).vtail > 0
    with pytest.raises(SizingError, match="no headroom at tt 27 C"):
        node.operating_point(corner, design, edge * (1 + 1e-3))


# DIODE CURRENT
# The edges are read from the cell tables at the first and last VGS above zero.

DIODE_CASES = [("sky130", "nmos", 0.15, 1.0), ("sky130", "pmos", 0.2, 0.5), ("sky130", "nmos", 0.5, 1.96),
               ("sg13g2", "nmos", 0.13, 0.75), ("sg13g2", "pmos", 0.18, 0.35)]


def diode_device(kit, device, length, finger):
    table = corner_of(kit).cell(device, length)
    return node.Device(table, finger, finger), float(table.vgs[1]), float(table.vgs[-1])


def diode_edges(kit, device, length, finger):
    diode, low, high = diode_device(kit, device, length, finger)
    return diode, float(diode("id", low, low)), float(diode("id", high, high))


@pytest.mark.parametrize("kit,device,length,finger", DIODE_CASES)
def test_diode_current_just_under_the_most_the_table_carries(kit, device, length, finger):
    diode, _, most = diode_edges(kit, device, length, finger)
    vgs = node.diode_voltage(diode, most * (1 - STEP))
    assert diode.table.vgs[-2] <= vgs < diode.table.vgs[-1]


@pytest.mark.parametrize("kit,device,length,finger", DIODE_CASES)
def test_diode_current_just_past_the_most_the_table_carries_refused(kit, device, length, finger):
    diode, _, most = diode_edges(kit, device, length, finger)
    with pytest.raises(SizingError, match="cannot carry"):
        node.diode_voltage(diode, most * (1 + STEP))


@pytest.mark.parametrize("kit,device,length,finger", DIODE_CASES)
def test_diode_current_just_over_the_leakage(kit, device, length, finger):
    diode, least, _ = diode_edges(kit, device, length, finger)
    vgs = node.diode_voltage(diode, least * (1 + STEP))
    assert diode.table.vgs[1] < vgs <= diode.table.vgs[2]


@pytest.mark.parametrize("kit,device,length,finger", DIODE_CASES)
def test_diode_current_just_under_the_leakage_refused(kit, device, length, finger):
    diode, least, _ = diode_edges(kit, device, length, finger)
    with pytest.raises(SizingError, match="leaks more than"):
        node.diode_voltage(diode, least * (1 - STEP))


@pytest.mark.parametrize("current", [NAN, -1e-6, 0.0, None])
def test_diode_current_that_is_not_a_positive_number_refused(current):
    diode, _, _ = diode_device("sky130", "nmos", 0.15, 1.0)
    with pytest.raises(SizingError, match="positive number"):
        node.diode_voltage(diode, current)


def test_cell_table_at_a_length_not_swept_refused():
    with pytest.raises(TableError):
        corner_of("sky130").cell("nmos", 0.16)


# LEAST-TAIL CANDIDATE

CANDIDATES = [(12e-6, 16.0, "sixteen"), (10e-6, 18.0, "eighteen"), (14e-6, 20.0, "twenty")]


def accept_all_but(*refused):
    def accept(design, tail):
        if design in refused:
            raise SizingError(f"{design} refused")
        return dict(design=design, tail=tail)
    return accept


@pytest.mark.parametrize("order", [1, -1])
def test_least_tail_candidate_in_both_orders(order):
    checked, gmid = bounds.least_tail(CANDIDATES[::order], accept_all_but(), [])
    assert (checked, gmid) == (dict(design="eighteen", tail=10e-6), 18.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_tail_refused_gives_the_next_least(order):
    log = []
    checked, gmid = bounds.least_tail(CANDIDATES[::order], accept_all_but("eighteen"), log)
    assert (checked["design"], gmid) == ("sixteen", 16.0)
    assert log == ["pair gm/ID 18 rejected: eighteen refused"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_tail_all_refused_raises_the_least_tail_rejection(order):
    log = []
    with pytest.raises(SizingError, match="^eighteen refused\n"):
        bounds.least_tail(CANDIDATES[::order], accept_all_but("sixteen", "eighteen", "twenty"), log)
    assert [entry.split()[2] for entry in log] == ["18", "16", "20"]


def test_least_tail_takes_a_table_error_as_a_rejection():
    def accept(design, tail):
        if design == "eighteen":
            raise TableError("no table")
        return design
    assert bounds.least_tail(CANDIDATES, accept, []) == ("sixteen", 16.0)


# LEAST AND GREATEST OVER THE CORNERS

@pytest.mark.parametrize("order", [1, -1])
def test_bias_ends_from_least_low_and_greatest_high_in_both_orders(order):
    ends = {("tt", 25): (10e-6, 20e-6), ("ss", 25): (12e-6, 23e-6), ("ff", 45): (9e-6, 21e-6)}
    ends = dict(list(ends.items())[::order])
    ibias_min, ibias_max = bounds.bias_ends(ends)
    assert ibias_min == pytest.approx(0.9 * 9e-6, rel=1e-12)
    assert ibias_max == pytest.approx(1.1 * 23e-6, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_carrier_power_at_37_c_in_both_orders(order):
    carrier = dict(list({("tt", 25): (1.30e-6, 40e-6), ("tt", 45): (1.25e-6, 45e-6)}.items())[::order])
    assert bounds.carrier_power(carrier) == pytest.approx(40e-6 + 5e-6 * 12 / 20, rel=1e-12)


@pytest.mark.parametrize("carrier", [{("tt", 25): (1e-6, 40e-6)}, {("tt", 25): (1e-6, 40e-6), ("tt", 30): (1e-6, 41e-6)}])
def test_carrier_power_needs_corners_around_37_c(carrier):
    with pytest.raises(SizingError, match="carrier"):
        bounds.carrier_power(carrier)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_startup_is_the_longest_in_both_orders(order):
    checks = {("tt", 25): (None, None, 20e-9), ("ss", 25): (None, None, 35e-9), ("ff", 45): (None, None, 10e-9)}
    assert report.worst_startup(dict(list(checks.items())[::order])) == 35e-9


# WORST SWITCH RATIO OVER THE CORNERS
# On/off ratio K sqrt(1e-7 / density) per corner, so the weaker corner
# alone sets the density for a target.

def square_root_switch(monkeypatch, strength):
    monkeypatch.setattr(bounds, "switch_ratio",
                        lambda corner, design, level, vgs: (strength[corner] * math.sqrt(1e-7 / vgs), 1.0))


def replica_at_density(corner, design, vcm):
    return 0.0, design.switch_density


@pytest.mark.parametrize("order", [1, -1])
def test_switch_density_set_by_the_weaker_corner_in_both_orders(order, monkeypatch):
    strength = dict(list({"tt 25 C": 40.0, "ss 25 C": 30.0}.items())[::order])
    square_root_switch(monkeypatch, strength)
    corners = {name: name for name in strength}
    density = bounds.choose_switch_density(corners, characterize.design("sky130"), dict.fromkeys(corners, 0.9), 20.0,
                                           replica_at_density)
    assert density == pytest.approx(1e-7 * (30 / 20) ** 2, rel=1e-6)


def test_switch_target_just_past_reach_refused(monkeypatch):
    strength = {"tt 25 C": 40.0, "ss 25 C": 30.0}
    square_root_switch(monkeypatch, strength)
    corners = {name: name for name in strength}
    vcm = dict.fromkeys(corners, 0.9)
    reach = 30.0 * math.sqrt(1e-7 / bounds.SWITCH_DENSITIES[0])
    design = characterize.design("sky130")
    assert bounds.choose_switch_density(corners, design, vcm, reach * (1 - STEP), replica_at_density) > \
        bounds.SWITCH_DENSITIES[0]
    with pytest.raises(SizingError, match="no replica density"):
        bounds.choose_switch_density(corners, design, vcm, reach * (1 + STEP), replica_at_density)


def test_switch_target_met_at_the_greatest_density(monkeypatch):
    strength = {"tt 25 C": 40.0, "ss 25 C": 30.0}
    square_root_switch(monkeypatch, strength)
    corners = {name: name for name in strength}
    floor = 30.0 * math.sqrt(1e-7 / bounds.SWITCH_DENSITIES[1])
    density = bounds.choose_switch_density(corners, characterize.design("sky130"),
                                             dict.fromkeys(corners, 0.9), floor * (1 - STEP), replica_at_density)
    assert density == bounds.SWITCH_DENSITIES[1]
