import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from sizing import extracted  # noqa: E402
from sizing.extracted import ExtractedError  # noqa: E402

KITS = ["sky130", "sg13g2"]
WIRING_SHARE = 0.10              # of the wiring sum
CASE = ROOT / "tests" / "cases" / "extracted" / "vco_small.spice"


def garbled(tmp_path, old, new, source=CASE):
    path = tmp_path / "vco.spice"
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# LAYOUT CAPACITANCE AGAINST THE WIRING CAPACITORS
# One ngspice run at a time here, because the bench runs of conftest.py
# already run beside the tests.
@pytest.fixture(scope="module")
def comparison(tmp_path_factory):
    runs = {}

    def run(kit):
        if kit not in runs:
            runs[kit] = extracted.measure(kit, tmp_path_factory.mktemp(f"extracted_{kit}"),
                                          extracted.extracted_path(kit), jobs=1)
        return runs[kit]

    return run


# The sum holds the wiring capacitors of the extraction and nothing else.
# It cannot hold the device capacitances that the drawn geometry changes,
# which the admittance difference does hold: the drain and source junctions
# of the devices on IP with their areas and perimeters as drawn and shared
# between fingers, in place of the schematic's formula, and the gate overlap
# and fringe capacitances where an extracted device differs from the
# schematic's. The difference also sees the coupling to IN twice, because
# the drive is differential, where the sum counts it once.
@pytest.mark.parametrize("kit", KITS)
def test_layout_capacitance_against_wiring(kit, comparison):
    result = comparison(kit)
    layout, wiring = result["layout"]["ip"], result["wiring"]["ip"]
    print(f"\n{kit}: IP layout part {layout * 1e15:.2f} fF from the admittance, {wiring * 1e15:.2f} fF of wiring "
          f"capacitors, {(layout - wiring) / wiring:+.1%}")
    assert abs(layout - wiring) <= WIRING_SHARE * wiring


# CAPACITOR SUM
# IP takes Cw0, Cw1, Cw3, Cw4 and Cw9 of the case, 4 + 2.5 + 0.75 + 0.5 +
# 0.25 fF. Cw2 joins two IP pieces and Cw5 lies between IPBIAS and VSS.

def test_wiring_sum_of_the_case():
    elements = extracted.read_vco(CASE)
    sums = {node: extracted.wiring_capacitance(elements, node) for node in ("IP", "IN", "QP", "QN")}
    assert sums == pytest.approx({"IP": 8e-15, "IN": 4.95e-15, "QP": 4.35e-15, "QN": 4.3e-15}, rel=1e-12)


@pytest.mark.parametrize("net, node, expected", [
    ("IP", "IP", True), ("ip", "IP", True), ("IP__label8xn13", "IP", True), ("IPBIAS", "IP", False),
    ("IN__label9xn13", "IP", False), ("xi_IP__a", "IP", False), ("INJP__label4xn0", "IP", False)])
def test_pieces_of_a_node(net, node, expected):
    assert extracted.on_node(net, node) is expected


@pytest.mark.parametrize("text, value", [("4e-15", 4e-15), ("2.5f", 2.5e-15), ("0.5E-15", 0.5e-15),
                                         ("1meg", 1e6), (".3p", 0.3e-12)])
def test_spice_number(text, value):
    assert extracted.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4e-15x", "f", "1.2.3", "nan"])
def test_spice_number_refuses_a_garbled_value(text):
    with pytest.raises(ExtractedError, match="not a number"):
        extracted.spice_number(text)


# GARBLED NETLISTS

def test_case_passes_the_net_check():
    extracted.check_phase_nets(extracted.read_vco(CASE), CASE)


def test_renamed_ip_pieces_refused(tmp_path):
    path = garbled(tmp_path, "IP__", "XP__")
    with pytest.raises(ExtractedError, match="has no IP net"):
        extracted.check_phase_nets(extracted.read_vco(path), path)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(ExtractedError, match="no extracted netlist"):
        extracted.read_vco(tmp_path / "vco.spice")


@pytest.mark.parametrize("old, new, message", [
    ("IP IN QP QN", "IP QP IN QN", "ports"),
    ("Cw0 IP__label8xn0 VSS 4e-15", "Cw0 IP__label8xn0 VSS", "unread line"),
    ("Cw0 IP__label8xn0 VSS 4e-15", "Cw0 IP__label8xn0 VSS 4e-15x", "not a number"),
    ("Cw0 IP__label8xn0 VSS 4e-15", "Cw0 IP__label8xn0 VSS 4e-15 m=2", "unread capacitor"),
    ("Cw0 IP__label8xn0 VSS 4e-15", "Lw0 IP__label8xn0 VSS 4e-9", "unread line"),
    ("X5 tail_q IPBIAS VSS VSS nodevice w=1.47 l=0.5", "X5 tail_q", "unread line"),
    (".ends vco", "", "no .ends"),
    (".subckt vco", ".subckt oscillator", "no subcircuit vco"),
    ("X5 tail_q IPBIAS VSS VSS nodevice w=1.47 l=0.5",
     "X5 tail_q IPBIAS VSS VSS nodevice w=1.47 l=0.5\n.ends vco\n.subckt nodevice d g s b\nR0 d s 1",
     "not flat")])
def test_garbled_netlist_refused(tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(ExtractedError, match=message):
        for node in ("IP", "IN", "QP", "QN"):
            extracted.wiring_capacitance(extracted.read_vco(path), node)


# THE COMMAND
# Every failure leaves the report as it was.

def reports():
    paths = [ROOT / "doc" / f"extracted_{kit}.rst" for kit in KITS]
    return [path.read_text() if path.exists() else None for path in paths]


def command(tmp_path, *arguments):
    before = reports()
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "extracted.py"), *arguments,
                             "--runs", str(tmp_path / "runs")], capture_output=True, text=True, cwd=ROOT)
    assert reports() == before
    return result


def test_command_fails_on_a_missing_netlist(tmp_path):
    result = command(tmp_path, "--kit", "sky130", "--netlist", str(tmp_path / "vco.spice"))
    assert result.returncode == 1
    assert "extracted comparison failed: no extracted netlist" in result.stderr


def test_command_fails_on_renamed_ip_pieces(tmp_path):
    result = command(tmp_path, "--kit", "sky130", "--netlist", str(garbled(tmp_path, "IP__", "XP__")))
    assert result.returncode == 1
    assert "has no IP net" in result.stderr
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("kit", KITS)
def test_command_fails_on_the_extracted_netlist_with_renamed_ip_pieces(kit, tmp_path):
    path = garbled(tmp_path, "IP__", "XP__", extracted.extracted_path(kit))
    result = command(tmp_path, "--kit", kit, "--netlist", str(path))
    assert result.returncode == 1
    assert "has no IP net" in result.stderr


def test_command_fails_on_a_failed_run(tmp_path):
    result = command(tmp_path, "--kit", "sky130", "--netlist", str(CASE))
    assert result.returncode == 1
    assert "extracted comparison failed: ngspice failed" in result.stderr


def test_command_fails_on_an_unknown_kit(tmp_path):
    result = command(tmp_path, "--kit", "nokit")
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stderr
