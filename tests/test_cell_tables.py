import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid import sweep  # noqa: E402
from gmid.kit import Kit, KitError  # noqa: E402
from gmid.lookup import CellTable, PassTable, TableError, table_path  # noqa: E402
from sizing import characterize  # noqa: E402

# Width, VSB, VDS and VGS each between grid values, at tt 27 C.
POINTS = [
    ("sky130", "nmos", 0.15, 0.48, 0.22, 0.625, 0.655),
    ("sky130", "pmos", 0.2, 0.7, 0.1, 0.925, 0.905),
    ("sg13g2", "nmos", 0.13, 0.55, 0.22, 0.425, 0.455),
    ("sg13g2", "pmos", 0.18, 0.5, 0.1, 0.625, 0.555),
]
AXES = ("width", "VSB", "VDS", "VGS")
_tables = {}


def cell_table(kit, device, length):
    if (kit, device, length) not in _tables:
        _tables[kit, device, length] = CellTable.load(kit, device, length, "tt", 27)
    return _tables[kit, device, length]


def run_direct(kit, deck, folder, names):
    """The values NAMES echoed as NAME = VALUE by a deck run with the kit's
    full model library at tt 27 C."""
    deck = [deck[0]] + kit.deck_header("tt", 27, full=True) + deck[1:] + [".end"]
    return characterize.simulate(kit.name, "\n".join(deck) + "\n", folder, names)


def direct_point(kit_name, device, length, width, vsb, vds, vgs, folder):
    """ID, gm, Cgg and Cdg of one two-finger device from its own operating
    point and a small-signal run with the gate driven."""
    kit = Kit(kit_name)
    sign = 1 if device == "nmos" else -1
    frequency = sweep.AC_FREQUENCY
    deck = [
        f"* direct point {kit_name} {device}",
        f"Vg g 0 dc {sign * vgs} ac 1",
        f"Vd d 0 dc {sign * vds}",
        f"Vb b 0 dc {-sign * vsb}",
        f"X1 d g 0 b {kit.model(device)} {sweep.finger_size(kit, width, length)}",
        ".control",
        "op",
        "let drain = abs(i(Vd))",
        'echo "drain_current = $&drain"',
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let gm = abs(real(i(Vd)))",
        f"let cgg = -imag(i(Vg)) / (2 * pi * {frequency:g})",
        f"let cdg = imag(i(Vd)) / (2 * pi * {frequency:g})",
        'echo "transconductance = $&gm"',
        'echo "gate_capacitance = $&cgg"',
        'echo "drain_gate_capacitance = $&cdg"',
        ".endc",
    ]
    return run_direct(kit, deck, folder, ["drain_current", "transconductance", "gate_capacitance",
                                          "drain_gate_capacitance"])


# LOOKUP AGAINST NGSPICE

@pytest.mark.parametrize("kit,device,length,width,vsb,vds,vgs", POINTS)
def test_cell_lookup_against_direct_point(kit, device, length, width, vsb, vds, vgs, tmp_path):
    table = cell_table(kit, device, length)
    for value, (name, axis) in zip((width, vsb, vds, vgs), table._axes):
        assert axis[0] < value < axis[-1] and np.min(np.abs(axis - value)) > 1e-3, f"{name} {value} is on the grid"
    direct = direct_point(kit, device, length, width, vsb, vds, vgs, tmp_path)
    total = sweep.FINGERS * width
    expected = {
        "id_w": direct["drain_current"] / total,
        "gmid": direct["transconductance"] / direct["drain_current"],
        "cgg": direct["gate_capacitance"] / total,
        "cdg": direct["drain_gate_capacitance"] / total,
    }
    for quantity, value in expected.items():
        looked_up = table.value(quantity, width, vsb, vds, vgs)
        print(f"{kit} {device} {quantity}: table {looked_up:.4e}, direct {value:.4e}, "
              f"{(looked_up - value) / value:+.2%}")
        assert looked_up == pytest.approx(value, rel=0.02), quantity


def test_grid_point_returns_the_stored_value():
    table = cell_table("sky130", "nmos", 0.15)
    with np.load(table.path) as data:
        stored = data["cgg"][3, 2, 18, 70]
        current = data["id"][3, 2, 18, 70]
    assert table.value("cgg", table.widths[3], table.vsb[2], table.vds[18], table.vgs[70]) \
        == pytest.approx(stored, rel=1e-12)
    assert table.value("id_w", table.widths[3], table.vsb[2], table.vds[18], table.vgs[70]) \
        == pytest.approx(current, rel=1e-12)


def test_arrays_broadcast_and_scalars_give_a_float():
    table = cell_table("sg13g2", "nmos", 0.13)
    vgs = np.linspace(0.3, 1.1, 64)
    curve = table.value("gmid", 0.75, 0.2, 0.6, vgs)
    assert curve.shape == (64,)
    assert curve[10] == pytest.approx(table.value("gmid", 0.75, 0.2, 0.6, float(vgs[10])), rel=1e-12)
    assert table.value("cgg", 0.75, np.array([[0.0], [0.3]]), 0.6, vgs).shape == (2, 64)
    assert isinstance(table.value("id", 0.75, 0.2, 0.6, 0.7), float)


def test_pmos_narrow_fingers_carry_more_current_per_um():
    table = cell_table("sky130", "pmos", 0.2)
    vsg = 0.9
    narrow, wide = (table.value("id_w", width, 0.0, vsg, vsg) for width in (0.5, 2.0))
    print(f"sky130 pfet L 0.2, VSG = VSD = {vsg} V: {narrow * 1e6:.3f} uA/um at 0.5 um fingers, "
          f"{wide * 1e6:.3f} uA/um at 2.0 um, ratio {narrow / wide:.3f}, "
          f"2.0 um carries {1 - wide / narrow:.0%} less")
    assert narrow > wide


# REFUSALS

@pytest.mark.parametrize("axis", range(4))
@pytest.mark.parametrize("side", ["low", "high"])
def test_point_just_outside_an_axis_is_refused(axis, side):
    table = cell_table("sky130", "nmos", 0.15)
    ends = table._axes[axis][1]
    point = [0.75, 0.3, 0.9, 0.8]
    point[axis] = ends[0] if side == "low" else ends[-1]
    table.value("id", *point)
    point[axis] += -0.005 if side == "low" else 0.005
    with pytest.raises(TableError, match=f"{AXES[axis]} [-0-9.e]+ is outside the table "
                                         f"\\({ends[0]:g} to {ends[-1]:g}\\)"):
        table.value("id", *point)


def test_one_point_outside_an_array_is_refused():
    table = cell_table("sky130", "nmos", 0.15)
    with pytest.raises(TableError, match="VGS 1.805 is outside the table"):
        table.value("gm", 1.0, 0.0, 0.9, np.array([0.5, 1.805, 0.9]))


@pytest.mark.parametrize("width", [np.array([0.5, 0.6]), "wide", float("nan")])
def test_width_must_be_one_number(width):
    with pytest.raises(TableError, match="width must be one number"):
        cell_table("sky130", "nmos", 0.15).value("id", width, 0.0, 0.9, 0.9)


def test_no_gmid_without_drain_current():
    with pytest.raises(TableError, match="gm/ID has no value at VSB 0, VDS 0, VGS 0.9"):
        cell_table("sky130", "nmos", 0.15).value("gmid", 1.0, 0.0, 0.0, 0.9)


def test_unknown_quantity():
    with pytest.raises(TableError, match="unknown quantity 'beta'"):
        cell_table("sky130", "nmos", 0.15).value("beta", 1.0, 0.0, 0.9, 0.9)


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        CellTable.load("nokit", "nmos", 0.15, "tt", 27)


def test_length_not_in_the_tables():
    with pytest.raises(TableError, match="at L 0.2 um: the tables hold L 0.15, 0.5 um"):
        CellTable.load("sky130", "nmos", 0.2, "tt", 27)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no table .*absent.npz: run make tables"):
        CellTable(tmp_path / "absent.npz")


def test_no_tables_at_a_corner():
    with pytest.raises(TableError, match="no cell tables of the sky130 nmos at tt 99 C"):
        CellTable.load("sky130", "nmos", 0.15, "tt", 99)


def garbled_copy(tmp_path, change):
    with np.load(cell_table("sky130", "nmos", 0.5).path) as data:
        arrays = dict(data)
    change(arrays)
    path = tmp_path / "garbled.npz"
    np.savez(path, **arrays)
    return path


def spoiled(name, index, value):
    def change(arrays):
        arrays[name] = arrays[name].copy()
        arrays[name][index] = value
    return change


@pytest.mark.parametrize("change,message", [
    (lambda arrays: arrays.pop("cgg"), "lacks cgg"),
    (lambda arrays: arrays.pop("width_um"), "lacks width_um"),
    (lambda arrays: arrays.update(gm=arrays["gm"][:, :, :, :-1]), "gm has shape"),
    (lambda arrays: arrays.update(vsb=arrays["vsb"][::-1]), "axis vsb is not a rising list"),
    (lambda arrays: arrays.update(width_um=np.array(["narrow", "wide", "widest"])), "axis width_um is not a list"),
    (spoiled("cdd", (0, 1, 5, 5), np.inf), "cdd holds values that are not numbers"),
    (spoiled("id", (0, 1, 5, 5), -1e-6), "id holds negative values"),
    (spoiled("cgg", (0, 1, 5, 5), 0.0), "gate capacitance is not positive"),
])
def test_garbled_table(tmp_path, change, message):
    with pytest.raises(TableError, match=message):
        CellTable(garbled_copy(tmp_path, change))


def test_table_that_is_not_a_table(tmp_path):
    path = tmp_path / "text.npz"
    path.write_text("cell table\n")
    with pytest.raises(TableError, match="cannot be read"):
        CellTable(path)


# PASS DEVICES

def test_pass_width_outside_is_refused():
    table = PassTable.load("sky130", "tt", 27)
    table.conductance("nmos", 0.9, 0.42)
    table.conductance("nmos", 0.9, 2.0)
    for width in (0.41, 2.01):
        with pytest.raises(TableError, match=f"width {width} is outside the pass table \\(0.42 to 2 um\\)"):
            table.conductance("nmos", 0.9, width)
    with pytest.raises(TableError, match="level 1.81 is outside the pass table"):
        table.conductance("pmos", 1.81, 1.0)


def test_pass_table_interpolates_in_width():
    table = PassTable.load("sg13g2", "tt", 27)
    low, high = table.conductance("pmos", 0.3, 1.0), table.conductance("pmos", 0.3, 1.25)
    assert min(low, high) <= table.conductance("pmos", 0.3, 1.1) <= max(low, high)


def test_garbled_pass_table(tmp_path):
    with np.load(table_path("sky130", "pass", "tt", 27)) as data:
        arrays = dict(data)
    arrays["pmos"] = arrays["pmos"][:-1]
    path = tmp_path / "garbled.npz"
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="pmos does not hold one conductance per level and width"):
        PassTable(path)


@pytest.mark.parametrize("kit_name,device,level", [
    ("sky130", "nmos", 0.4), ("sky130", "pmos", 1.2), ("sg13g2", "nmos", 0.3), ("sg13g2", "pmos", 0.8)])
def test_pass_conductance_is_siemens_per_um(kit_name, device, level, tmp_path):
    """At 2 um fingers the table gives the conductance of the two-finger
    device over its whole width, 4 um, as the 2 um tables gave that of one
    2 um finger over 2 um. The one-finger figure is printed beside it."""
    kit = Kit(kit_name)
    length = sweep.LENGTHS_UM[kit_name][0]
    gate, body = ("vdd", "0") if device == "nmos" else ("0", "vdd")
    deck = [f"* pass device {kit_name} {device}", f"Vdd vdd 0 {kit.vdd}", f"Vlevel level 0 {level}"]
    for name, size in (("two", sweep.finger_size(kit, 2.0, length)), ("one", sweep.size_text(kit, (2.0, length)))):
        deck += [f"V{name} drain_{name} level {sweep.PASS_DROP}",
                 f"X{name} drain_{name} {gate} level {body} {kit.model(device)} {size}"]
    deck += [".control", "op", "let two = abs(i(Vtwo))", "let one = abs(i(Vone))",
             'echo "two_fingers = $&two"', 'echo "one_finger = $&one"', ".endc"]
    values = run_direct(kit, deck, tmp_path, ["two_fingers", "one_finger"])
    expected = values["two_fingers"] / sweep.PASS_DROP / 4.0
    looked_up = PassTable.load(kit_name, "tt", 27).conductance(device, level, 2.0)
    print(f"{kit_name} {device} at {level} V: table {looked_up * 1e6:.3f} uS/um, two fingers {expected * 1e6:.3f}, "
          f"one 2 um finger {values['one_finger'] / sweep.PASS_DROP / 2.0 * 1e6:.3f}")
    assert looked_up == pytest.approx(expected, rel=0.01)


# SWEEP CHECKS

def test_gm_check_limits():
    current = np.full((1, 2, 3), 1e-6)
    run = {"id": current, "slope": np.full_like(current, 1.0e-5)}
    sweep.check_gm(pathlib.Path("near"), dict(run, gm=np.full_like(current, 1.0e-5 / 1.019)), 1)
    sweep.check_gm(pathlib.Path("near"), dict(run, gm=np.full_like(current, 1.0e-5 / 0.981)), 1)
    for factor in (1.021, 0.979):
        with pytest.raises(RuntimeError, match="AC and DC gm differ"):
            sweep.check_gm(pathlib.Path("far"), dict(run, gm=np.full_like(current, 1.0e-5 / factor)), 1)


def test_gm_check_skips_no_current():
    current = np.array([[[1e-10, 1e-6]]])
    run = {"id": current, "slope": np.array([[[1.0, 1e-5]]]), "gm": np.array([[[2.0, 1e-5]]])}
    sweep.check_gm(pathlib.Path("leak"), run, 1)


def test_raw_file_cut_short(tmp_path):
    kit = Kit("sky130")
    folder = tmp_path / "pass"
    sweep.write_pass_deck(kit, "tt", 27, folder)
    sweep.run_deck(folder, "pass.raw")
    assert sweep.read_pass_run(kit, folder)[1]["nmos"].shape == (len(sweep.PASS_WIDTHS_UM["sky130"]), 181)
    raw = folder / "pass.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(RuntimeError, match="cut short"):
        sweep.read_pass_run(kit, folder)


def test_ac_levels_off_the_grid_fail(tmp_path):
    """A deck whose gate source runs one AC step high in the AC run alone is
    caught by the watch on the gate."""
    kit = Kit("sg13g2")
    groups = [(sweep.finger_size(kit, 1.0, 0.13), 0.0)]
    sweep.write_deck(kit, "nmos", groups, "tt", 27, 0.3, tmp_path, "watch check")
    sweep.run_deck(tmp_path)
    run = sweep.read_run(kit, "nmos", tmp_path, groups, 0.3)
    assert run["cgg"].shape == (1, 25, 5) and run["id"].shape == (1, 25, 121)
    deck = tmp_path / "deck.spice"
    text = deck.read_text()
    assert "Bgate gate_level 0 V = 0.3000 * (" in text
    deck.write_text(text.replace("Bgate gate_level 0 V = 0.3000 * (", "Bgate gate_level 0 V = 0.3000 * (min(1, hertz) + "))
    sweep.run_deck(tmp_path)
    with pytest.raises(RuntimeError, match="the AC points do not sit on the VGS and VDS grids"):
        sweep.read_run(kit, "nmos", tmp_path, groups, 0.3)
