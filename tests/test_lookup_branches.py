import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.lookup import MEASURED, Table, TableError  # noqa: E402

# Shortest and longest L of each table at half the supply, and the SKY130
# pfet at L 0.45.
CASES = [
    ("sky130", "nmos", 0.15, 0.9), ("sky130", "nmos", 2.0, 0.9),
    ("sky130", "pmos", 0.15, 0.9), ("sky130", "pmos", 0.45, 0.9), ("sky130", "pmos", 2.0, 0.9),
    ("sg13g2", "nmos", 0.13, 0.6), ("sg13g2", "nmos", 2.0, 0.6),
    ("sg13g2", "pmos", 0.13, 0.6), ("sg13g2", "pmos", 2.0, 0.6),
]
# Cases whose global peak lies off the branch, in moderate or weak inversion.
HUMPED = [("sky130", "pmos", 0.15, 0.9), ("sky130", "pmos", 0.45, 0.9), ("sky130", "pmos", 2.0, 0.9),
          ("sg13g2", "pmos", 2.0, 0.6)]
STEP = 1e-3
_tables = {}


def table_of(kit, device):
    if (kit, device) not in _tables:
        _tables[kit, device] = Table.load(kit, device, "tt", 27)
    return _tables[kit, device]


def branch(table, length, vds):
    """The gm/ID curve and the grid index where its branch starts, found
    without the lookup by walking down from the top of VGS while gm/ID rises."""
    curve = table.curve("gmid", length, vds)
    start = len(curve) - 1
    while start > 0 and curve[start - 1] > curve[start]:
        start -= 1
    return curve, start


def interval(curve, start, gmid):
    """Grid indices either side of GMID on the falling branch from START."""
    past = start + int(np.argmax(curve[start:] < gmid))
    return past - 1, past


# EDGES OF THE BRANCH ON THE REAL TABLES

@pytest.mark.parametrize("kit,device,length,vds", CASES)
def test_branch_top_matches_the_walk_from_the_top(kit, device, length, vds):
    table = table_of(kit, device)
    curve, start = branch(table, length, vds)
    assert table.branch_top(length, vds) == pytest.approx(curve[start], rel=1e-12)


@pytest.mark.parametrize("kit,device,length,vds", CASES)
def test_largest_gmid_on_the_branch_gives_its_first_vgs(kit, device, length, vds):
    table = table_of(kit, device)
    curve, start = branch(table, length, vds)
    assert table.vgs_at_gmid(float(curve[start]), length, vds) == pytest.approx(table.vgs[start], abs=1e-9)


@pytest.mark.parametrize("kit,device,length,vds", CASES)
def test_gmid_just_under_the_branch_top_stays_on_the_branch(kit, device, length, vds):
    table = table_of(kit, device)
    curve, start = branch(table, length, vds)
    gmid = float(curve[start]) * (1 - STEP)
    vgs = table.vgs_at_gmid(gmid, length, vds)
    before, past = interval(curve, start, gmid)
    assert table.vgs[start] <= table.vgs[before] <= vgs <= table.vgs[past]
    assert table.value("gmid", length, vds, vgs) == pytest.approx(gmid, rel=1e-6)


@pytest.mark.parametrize("kit,device,length,vds", CASES)
def test_gmid_just_past_the_branch_top_refused(kit, device, length, vds):
    table = table_of(kit, device)
    curve, start = branch(table, length, vds)
    with pytest.raises(TableError, match="cannot be reached"):
        table.vgs_at_gmid(float(curve[start]) * (1 + STEP), length, vds)


@pytest.mark.parametrize("kit,device,length,vds", HUMPED)
def test_largest_gmid_of_the_table_refused_off_the_branch(kit, device, length, vds):
    table = table_of(kit, device)
    curve, start = branch(table, length, vds)
    largest = float(np.max(curve))
    assert largest > curve[start]
    with pytest.raises(TableError, match="cannot be reached"):
        table.vgs_at_gmid(largest, length, vds)


@pytest.mark.parametrize("kit,device,length,vds", CASES)
def test_gmid_just_above_the_branch_end_stays_inside(kit, device, length, vds):
    table = table_of(kit, device)
    curve, start = branch(table, length, vds)
    gmid = float(curve[-1]) * (1 + STEP)
    vgs = table.vgs_at_gmid(gmid, length, vds)
    before, past = interval(curve, start, gmid)
    assert past == len(curve) - 1
    assert table.vgs[before] <= vgs <= table.vgs[past]
    assert table.value("gmid", length, vds, vgs) == pytest.approx(gmid, rel=1e-6)


@pytest.mark.parametrize("kit,device,length,vds", CASES)
def test_gmid_just_below_the_branch_end_refused(kit, device, length, vds):
    table = table_of(kit, device)
    curve, _ = branch(table, length, vds)
    with pytest.raises(TableError, match="below the table"):
        table.vgs_at_gmid(float(curve[-1]) * (1 - STEP), length, vds)


def test_sky130_pfet_gmid_20_at_l_045_refused():
    # The hump in moderate inversion reaches 28 and the branch only 17.
    table = table_of("sky130", "pmos")
    with pytest.raises(TableError, match="cannot be reached"):
        table.vgs_at_gmid(20.0, 0.45, 0.9)


@pytest.mark.parametrize("kit,device", [("sky130", "pmos"), ("sg13g2", "nmos")])
def test_length_just_past_the_longest_refused(kit, device):
    table = table_of(kit, device)
    longest = float(table.lengths[-1])
    vds = float(table.vds[len(table.vds) // 2])
    table.vgs_at_gmid(10.0, longest, vds)
    with pytest.raises(TableError, match="outside the table"):
        table.vgs_at_gmid(10.0, longest + STEP, vds)


# BAD INPUTS

@pytest.mark.parametrize("gmid", [0.0, -10.0, float("nan"), float("inf"), "10", None])
def test_gmid_that_is_not_a_positive_number_refused(gmid):
    with pytest.raises(TableError, match="positive number"):
        table_of("sky130", "nmos").vgs_at_gmid(gmid, 0.15, 0.9)


def test_drain_voltage_where_nothing_conducts_refused():
    with pytest.raises(TableError, match="no gm/ID"):
        table_of("sky130", "pmos").vgs_at_gmid(10.0, 0.45, 0.0)


# TWO HUMPS IN BOTH ORDERS
# Synthetic tables whose gm/ID follows PROFILE along VGS at every L and VDS.

FAR_HIGHER = [1, 5, 30, 20, 12, 15, 10, 6, 4, 3, 2]
NEAR_HIGHER = [1, 5, 15, 10, 12, 30, 20, 6, 4, 3, 2]


def humped_table(tmp_path, profile):
    lengths, vds, vgs = np.array([0.1, 0.2]), np.array([0.0, 0.5, 1.0]), np.linspace(0.0, 1.0, len(profile))
    shape = (len(lengths), len(vds), len(vgs))
    data = {name: np.full(shape, 1e-15) for name in MEASURED}
    data["id"] = np.full(shape, 1e-6)
    data["gm"] = np.broadcast_to(np.array(profile, dtype=float) * 1e-6, shape).copy()
    path = tmp_path / "humped.npz"
    np.savez(path, kit="none", device="pmos", model="humped", process="tt", temperature=27.0, width_um=1.0,
             length_um=lengths, vds=vds, vgs=vgs, **data)
    return Table(path)


def test_far_hump_higher_refuses_gmid_between_the_humps(tmp_path):
    table = humped_table(tmp_path, FAR_HIGHER)
    assert table.branch_top(0.1, 0.5) == 15
    with pytest.raises(TableError, match="cannot be reached"):
        table.vgs_at_gmid(20.0, 0.1, 0.5)
    assert table.vgs_at_gmid(14.0, 0.1, 0.5) == pytest.approx(0.5 + 0.1 / 5, abs=1e-9)


def test_near_hump_higher_reads_gmid_on_the_near_side(tmp_path):
    table = humped_table(tmp_path, NEAR_HIGHER)
    assert table.branch_top(0.1, 0.5) == 30
    assert table.vgs_at_gmid(11.0, 0.1, 0.5) == pytest.approx(0.6 + 0.1 * 9 / 14, abs=1e-9)
    assert table.vgs_at_gmid(25.0, 0.1, 0.5) == pytest.approx(0.55, abs=1e-9)
