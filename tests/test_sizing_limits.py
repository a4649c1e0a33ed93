import math
import pathlib
import sys
import types

import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.lookup import TableError  # noqa: E402
from sizing import characterize, maneatis, report  # noqa: E402
from sizing.maneatis import Corner, SizingError  # noqa: E402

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
    maneatis.check_headroom(headroom_point(1 + STEP), "here")


def test_headroom_just_past_limit_refused():
    with pytest.raises(SizingError, match="headroom: the tail node at 0.200 V .* at here"):
        maneatis.check_headroom(headroom_point(1 - STEP), "here")


def test_headroom_that_is_not_a_number_refused():
    with pytest.raises(SizingError, match="headroom"):
        maneatis.check_headroom(headroom_point(NAN), "here")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_tail_node_just_past_the_first_drain_step_refused(kit):
    # The tail current at which the tail node falls to the table's first
    # VDS step, found from the load and pair VGS alone.
    corner, design = corner_of(kit), characterize.design(kit)
    floor = float(corner.nmos.vds[1])

    def tail_node(tail):
        vsg = corner.vgs_for(corner.pmos, design.load_l, tail / 2 / (design.diode_width + design.cross_width))
        vgs3 = corner.vgs_for(corner.nmos, design.pair_l, tail / 2 / design.pair_width)
        return design.vdd - vsg - vgs3 - floor

    edge = brentq(tail_node, 10e-6, 50e-6, xtol=1e-14)
    assert maneatis.operating_point(corner, design, edge * (1 - 1e-4)).vtail > floor
    with pytest.raises(SizingError, match="no headroom at tt 27 C"):
        maneatis.operating_point(corner, design, edge * (1 + 1e-4))


def test_amplitude_just_inside_the_headroom_settles_on_the_balance():
    settled = 0.2
    amplitude, limited = maneatis.settled_amplitude(lambda a: 1e-5 * (a - settled), settled * (1 + STEP))
    assert not limited
    assert amplitude == pytest.approx(settled, abs=1e-5)


def test_amplitude_just_past_the_headroom_is_held_by_it():
    settled = 0.2
    amplitude, limited = maneatis.settled_amplitude(lambda a: 1e-5 * (a - settled), settled * (1 - STEP))
    assert limited
    assert amplitude == settled * (1 - STEP)


def test_headroom_under_the_small_signal_amplitude_refused():
    with pytest.raises(SizingError, match="below the small-signal amplitude"):
        maneatis.settled_amplitude(lambda a: -1e-5, 1e-3)


# BIAS RANGE

def test_bias_range_just_inside_limit_passes():
    maneatis.check_range(1e-6, 2.5e-6 * (1 - STEP))


def test_bias_range_just_past_limit_refused():
    with pytest.raises(SizingError, match="bias range: 2.50:1 exceeds 2.5:1"):
        maneatis.check_range(1e-6, 2.5e-6 * (1 + STEP))


@pytest.mark.parametrize("ibias_min,ibias_max", [(NAN, 2e-6), (1e-6, NAN), (2e-6, 1e-6), (-1e-6, 2e-6)])
def test_bias_range_garbled_refused(ibias_min, ibias_max):
    with pytest.raises(SizingError, match="bias range"):
        maneatis.check_range(ibias_min, ibias_max)


# PAIR FT

def test_transit_frequency_just_inside_limit_passes():
    ft = 5 * maneatis.F_TARGET * (1 + STEP)
    assert maneatis.check_transit_frequency(ft) == ft


def test_transit_frequency_just_past_limit_refused():
    with pytest.raises(SizingError, match="fT is 2.02 GHz, under 5 fosc"):
        maneatis.check_transit_frequency(5 * maneatis.F_TARGET * (1 - STEP))


def test_transit_frequency_that_is_not_a_number_refused():
    with pytest.raises(SizingError, match="under 5 fosc"):
        maneatis.check_transit_frequency(NAN)


# CURRENT DENSITY IN VGS_FOR
# The edges are read from the table at the first and last VGS above zero.

DENSITY_CASES = [("sky130", "nmos", 0.15, None), ("sky130", "pmos", 0.2, None), ("sky130", "nmos", 0.5, 0.9),
                 ("sg13g2", "nmos", 0.13, None), ("sg13g2", "pmos", 0.18, 0.6)]


def density_edges(table, length, vds):
    low, high = float(table.vgs[1]), float(table.vgs[-1])
    least = table.value("id_w", length, low if vds is None else vds, low)
    most = table.value("id_w", length, high if vds is None else vds, high)
    return least, most


@pytest.mark.parametrize("kit,device,length,vds", DENSITY_CASES)
def test_density_just_under_the_most_the_table_carries(kit, device, length, vds):
    corner = corner_of(kit)
    table = getattr(corner, device)
    _, most = density_edges(table, length, vds)
    vgs = corner.vgs_for(table, length, most * (1 - STEP), vds)
    assert table.vgs[-2] <= vgs < table.vgs[-1]


@pytest.mark.parametrize("kit,device,length,vds", DENSITY_CASES)
def test_density_just_past_the_most_the_table_carries_refused(kit, device, length, vds):
    corner = corner_of(kit)
    table = getattr(corner, device)
    _, most = density_edges(table, length, vds)
    with pytest.raises(SizingError, match="cannot carry"):
        corner.vgs_for(table, length, most * (1 + STEP), vds)


@pytest.mark.parametrize("kit,device,length,vds", DENSITY_CASES)
def test_density_just_over_the_leakage(kit, device, length, vds):
    corner = corner_of(kit)
    table = getattr(corner, device)
    least, _ = density_edges(table, length, vds)
    vgs = corner.vgs_for(table, length, least * (1 + STEP), vds)
    assert table.vgs[1] < vgs <= table.vgs[2]


@pytest.mark.parametrize("kit,device,length,vds", DENSITY_CASES)
def test_density_just_under_the_leakage_refused(kit, device, length, vds):
    corner = corner_of(kit)
    table = getattr(corner, device)
    least, _ = density_edges(table, length, vds)
    with pytest.raises(SizingError, match="leaks more than"):
        corner.vgs_for(table, length, least * (1 - STEP), vds)


def test_density_that_is_not_a_number_refused():
    corner = corner_of("sky130")
    with pytest.raises(SizingError):
        corner.vgs_for(corner.nmos, 0.15, NAN)


def test_density_lookup_just_past_the_longest_length_refused():
    corner = corner_of("sky130")
    longest = float(corner.nmos.lengths[-1])
    corner.vgs_for(corner.nmos, longest, 1e-7)
    with pytest.raises((SizingError, TableError)):
        corner.vgs_for(corner.nmos, longest + STEP, 1e-7)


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
    checked, gmid = maneatis.least_tail(CANDIDATES[::order], accept_all_but(), [])
    assert (checked, gmid) == (dict(design="eighteen", tail=10e-6), 18.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_tail_refused_gives_the_next_least(order):
    log = []
    checked, gmid = maneatis.least_tail(CANDIDATES[::order], accept_all_but("eighteen"), log)
    assert (checked["design"], gmid) == ("sixteen", 16.0)
    assert log == ["pair gm/ID 18 rejected: eighteen refused"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_tail_all_refused_raises_the_least_tail_rejection(order):
    log = []
    with pytest.raises(SizingError, match="^eighteen refused\n"):
        maneatis.least_tail(CANDIDATES[::order], accept_all_but("sixteen", "eighteen", "twenty"), log)
    assert [entry.split()[2] for entry in log] == ["18", "16", "20"]


def test_least_tail_takes_a_table_error_as_a_rejection():
    def accept(design, tail):
        if design == "eighteen":
            raise TableError("no table")
        return design
    assert maneatis.least_tail(CANDIDATES, accept, []) == ("sixteen", 16.0)


# LEAST AND GREATEST OVER THE CORNERS

@pytest.mark.parametrize("order", [1, -1])
def test_bias_ends_from_least_low_and_greatest_high_in_both_orders(order):
    ends = {("tt", 25): (10e-6, 20e-6), ("ss", 25): (12e-6, 23e-6), ("ff", 45): (9e-6, 21e-6)}
    ends = dict(list(ends.items())[::order])
    ibias_min, ibias_max = maneatis.bias_ends(ends, 12)
    assert ibias_min == pytest.approx(0.9 * 9e-6 / 12, rel=1e-12)
    assert ibias_max == pytest.approx(1.1 * 23e-6 / 12, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_carrier_power_is_the_greater_in_both_orders(order):
    carrier = dict(list({("tt", 25): (1.30e-6, 40e-6), ("tt", 45): (1.25e-6, 42e-6)}.items())[::order])
    assert maneatis.carrier_power(carrier) == 42e-6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_startup_is_the_longest_in_both_orders(order):
    checks = {("tt", 25): (None, None, 20e-9), ("ss", 25): (None, None, 35e-9), ("ff", 45): (None, None, 10e-9)}
    assert report.worst_startup(dict(list(checks.items())[::order])) == 35e-9


# WORST SWITCH RATIO OVER THE CORNERS
# On/off ratio K sqrt(1e-7 / density) per corner, so the weaker corner
# alone sets the density for a target.

def square_root_switch(monkeypatch, strength):
    monkeypatch.setattr(maneatis, "replica", lambda corner, design, vcm: (0.0, design.switch_density))
    monkeypatch.setattr(maneatis, "switch_ratio",
                        lambda corner, design, vgs: (strength[corner] * math.sqrt(1e-7 / vgs), 1.0))


@pytest.mark.parametrize("order", [1, -1])
def test_switch_density_set_by_the_weaker_corner_in_both_orders(order, monkeypatch):
    strength = dict(list({"tt 25 C": 40.0, "ss 25 C": 30.0}.items())[::order])
    square_root_switch(monkeypatch, strength)
    corners = {name: name for name in strength}
    density = maneatis.choose_switch_density(corners, characterize.design("sky130"), dict.fromkeys(corners, 0.9), 20.0)
    assert density == pytest.approx(1e-7 * (30 / 20) ** 2, rel=1e-6)


def test_switch_target_just_past_reach_refused(monkeypatch):
    strength = {"tt 25 C": 40.0, "ss 25 C": 30.0}
    square_root_switch(monkeypatch, strength)
    corners = {name: name for name in strength}
    vcm = dict.fromkeys(corners, 0.9)
    reach = 30.0 * math.sqrt(1e-7 / 1e-9)
    design = characterize.design("sky130")
    assert maneatis.choose_switch_density(corners, design, vcm, reach * (1 - STEP)) > 1e-9
    with pytest.raises(SizingError, match="no replica density"):
        maneatis.choose_switch_density(corners, design, vcm, reach * (1 + STEP))


def test_switch_target_met_at_the_greatest_density(monkeypatch):
    strength = {"tt 25 C": 40.0, "ss 25 C": 30.0}
    square_root_switch(monkeypatch, strength)
    corners = {name: name for name in strength}
    floor = 30.0 * math.sqrt(1e-7 / 1e-5)
    density = maneatis.choose_switch_density(corners, characterize.design("sky130"),
                                             dict.fromkeys(corners, 0.9), floor * (1 - STEP))
    assert density == 1e-5
