import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import Kit, KitError  # noqa: E402
from gmid.lookup import Table, TableError, table_path  # noqa: E402
from gmid.sweep import WIDTH_UM, size_text  # noqa: E402
from sizing import characterize  # noqa: E402

# Off-grid in VGS and VDS at a grid length, at tt 27 C.
POINTS = [
    ("sky130", "nmos", 0.45, 0.705, 0.925),
    ("sky130", "pmos", 0.45, 1.005, 0.925),
    ("sg13g2", "nmos", 0.39, 0.455, 0.625),
    ("sg13g2", "pmos", 0.39, 0.555, 0.625),
]
DIRECT = ("drain_current", "transconductance", "gate_capacitance",
          "output_conductance", "drain_capacitance", "gate_drain_capacitance")


def direct_point(kit_name, device, length, vgs, vds, folder):
    """ID, gm and Cgg of one device from its own operating point and a
    1 MHz AC run, with the kit's full model library. A second AC run with
    the drive on the drain gives gds, Cdd and Cgd."""
    kit = Kit(kit_name)
    sign = 1 if device == "nmos" else -1
    deck = [f"* direct point {kit_name} {device}"] + kit.deck_header("tt", 27, full=True)
    deck += [
        f"Vg g 0 dc {sign * vgs} ac 1",
        f"Vd d 0 dc {sign * vds}",
        f"X1 d g 0 0 {kit.model(device)} {size_text(kit, (WIDTH_UM, length))}",
        ".control",
        "op",
        "let drain = abs(i(Vd))",
        'echo "drain_current = $&drain"',
        "ac lin 1 1e6 1e6",
        "let gm = abs(real(i(Vd)))",
        "let cgg = -imag(i(Vg)) / (2 * pi * 1e6)",
        'echo "transconductance = $&gm"',
        'echo "gate_capacitance = $&cgg"',
        "alter Vg ac = 0",
        "alter Vd ac = 1",
        "ac lin 1 1e6 1e6",
        "let gds = -real(i(Vd))",
        "let cdd = -imag(i(Vd)) / (2 * pi * 1e6)",
        "let cgd = imag(i(Vg)) / (2 * pi * 1e6)",
        'echo "output_conductance = $&gds"',
        'echo "drain_capacitance = $&cdd"',
        'echo "gate_drain_capacitance = $&cgd"',
        ".endc",
        ".end",
    ]
    return characterize.simulate(kit_name, "\n".join(deck) + "\n", folder, DIRECT)


@pytest.mark.parametrize("kit_name,device,length,vgs,vds", POINTS)
def test_lookup_against_direct_point(kit_name, device, length, vgs, vds, tmp_path):
    table = Table.load(kit_name, device, "tt", 27)
    direct = direct_point(kit_name, device, length, vgs, vds, tmp_path)
    expected = {
        "id_w": direct["drain_current"] / WIDTH_UM,
        "gmid": direct["transconductance"] / direct["drain_current"],
        "cgg": direct["gate_capacitance"],
        "ft": direct["transconductance"] / (2 * math.pi * direct["gate_capacitance"]),
    }
    for quantity, value in expected.items():
        looked_up = table.value(quantity, length, vds, vgs)
        print(f"{kit_name} {device} {quantity}: table {looked_up:.4e}, direct {value:.4e}, "
              f"{(looked_up - value) / value:+.2%}")
        assert looked_up == pytest.approx(value, rel=0.02), quantity


@pytest.mark.parametrize("kit_name,device,length,vgs,vds", POINTS)
def test_drain_terms_against_direct_point(kit_name, device, length, vgs, vds, tmp_path):
    table = Table.load(kit_name, device, "tt", 27)
    direct = direct_point(kit_name, device, length, vgs, vds, tmp_path)

    # each lies ten tolerances or more below its likely mix-up
    for quantity, other in (("cgd", "cgs"), ("cdd", "cgg"), ("cgd", "cdd")):
        assert table.value(other, length, vds, vgs) > 1.2 * table.value(quantity, length, vds, vgs)

    # a capacitance or conductance read with the wrong sense is negative
    assert min(direct[name] for name in DIRECT[3:]) > 0

    expected = {
        "gds": direct["output_conductance"],
        "cdd": direct["drain_capacitance"],
        "cgd": direct["gate_drain_capacitance"],
    }
    for quantity, value in expected.items():
        looked_up = table.value(quantity, length, vds, vgs)
        print(f"{kit_name} {device} {quantity}: table {looked_up:.4e}, direct {value:.4e}, "
              f"{(looked_up - value) / value:+.2%}")
        assert looked_up == pytest.approx(value, rel=0.02), quantity


@pytest.mark.parametrize("kit_name,device,length,vds", [
    ("sky130", "nmos", 0.15, 0.9), ("sky130", "pmos", 0.45, 0.9),
    ("sg13g2", "nmos", 0.13, 0.6), ("sg13g2", "pmos", 0.26, 0.6)])
@pytest.mark.parametrize("gmid", [8.0, 12.5, 15.0])
def test_inverted_lookup(kit_name, device, length, vds, gmid):
    table = Table.load(kit_name, device, "tt", 27)
    vgs = table.vgs_at_gmid(gmid, length, vds)
    assert table.value("gmid", length, vds, vgs) == pytest.approx(gmid, rel=0.01)


# BAD INPUTS

def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        Table.load("nokit", "nmos", "tt", 27)


@pytest.mark.parametrize("length,vds,vgs", [(5.0, 0.9, 0.9), (0.15, 0.9, 1.85), (0.15, -0.1, 0.9), (0.1, 0.9, 0.9)])
def test_outside_table(length, vds, vgs):
    table = Table.load("sky130", "nmos", "tt", 27)
    with pytest.raises(TableError, match="outside the table"):
        table.value("gm", length, vds, vgs)


def test_gmid_beyond_reach():
    table = Table.load("sky130", "nmos", "tt", 27)
    with pytest.raises(TableError, match="cannot be reached"):
        table.vgs_at_gmid(60.0, 0.15, 0.9)


def test_gmid_below_table():
    table = Table.load("sg13g2", "nmos", "tt", 27)
    with pytest.raises(TableError, match="below the table"):
        table.vgs_at_gmid(0.01, 0.13, 0.6)


def test_no_value_at_zero_drain_voltage():
    table = Table.load("sky130", "nmos", "tt", 27)
    with pytest.raises(TableError, match="no value"):
        table.value("gmid", 0.15, 0.02, 0.9)


def test_unknown_quantity():
    table = Table.load("sky130", "nmos", "tt", 27)
    with pytest.raises(TableError, match="unknown quantity"):
        table.value("beta", 0.15, 0.9, 0.9)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no table"):
        Table(tmp_path / "absent.npz")


def garbled_copy(tmp_path, change):
    data = dict(np.load(table_path("sky130", "nmos", "tt", 27)))
    change(data)
    path = tmp_path / "garbled.npz"
    np.savez(path, **data)
    return path


def test_table_without_a_quantity(tmp_path):
    path = garbled_copy(tmp_path, lambda data: data.pop("cgg"))
    with pytest.raises(TableError, match="lacks cgg"):
        Table(path)


def test_table_with_wrong_shape(tmp_path):
    path = garbled_copy(tmp_path, lambda data: data.update(gm=data["gm"][:, :, :-1]))
    with pytest.raises(TableError, match="shape"):
        Table(path)


def test_table_with_nan(tmp_path):
    def spoil(data):
        data["id"] = data["id"].copy()
        data["id"][0, 5, 5] = np.nan
    path = garbled_copy(tmp_path, spoil)
    with pytest.raises(TableError, match="not numbers"):
        Table(path)


def test_table_that_is_not_a_table(tmp_path):
    path = tmp_path / "text.npz"
    path.write_text("gm/ID table\n")
    with pytest.raises(TableError, match="cannot be read"):
        Table(path)
