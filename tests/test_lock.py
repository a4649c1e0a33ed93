import pathlib
import shutil
import sys

import numpy as np
import pytest
from spicelib import RawRead

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gmid.kit import Kit  # noqa: E402
from sizing import characterize  # noqa: E402

CARRIER_HZ = 403.5e6
RAW = "lock.raw"
BENCH_FIGURES = ("f_err_ppm", "offset_mhz", "quadrature_deg", "f_mhz", "runs", "inject_ns")
SAME_WINDOW_PPM = 1.0
LONG_WINDOW_PPM = 10.0


class LockError(Exception):
    pass


# SECOND METHOD
# The slope of a straight line through the rising crossing times against
# their count, so that every crossing of the window weighs in, not only
# the first and the last.

def rising_crossings(time, values):
    before, after = values[:-1], values[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    return time[index] - (time[index + 1] - time[index]) * before[index] / (after[index] - before[index])


def fitted_error_ppm(time, values, start, stop):
    """The magnitude of the error of the fitted frequency against 403.5 MHz
    over the rising crossings from START to STOP, in ppm."""
    edges = rising_crossings(time, values)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise LockError(f"{len(edges)} rising crossings from {start} to {stop}")
    period = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    return abs(1 / period / CARRIER_HZ - 1) * 1e6


def read_difference(path):
    if not path.exists():
        raise LockError(f"no {path}")
    raw = RawRead(str(path))
    wave = {name: np.asarray(raw.get_wave(name), dtype=float) for name in ("time", "v(ip)", "v(in)")}
    return np.abs(wave["time"]), wave["v(ip)"] - wave["v(in)"]


# DECK

def bench_deck(kit, process, temperature, offset_mhz):
    """The lock bench of KIT on the schematic netlist at one corner and
    offset in the short form, writing IP and IN to the raw file."""
    bench = ROOT / "build" / "benches" / kit / "tb_lock.spice"
    netlist = ROOT / "build" / "netlist" / kit / "vco.spice"
    for path in (bench, netlist):
        if not path.exists():
            raise LockError(f"no {path}: run make benches")
    lines = bench.read_text().splitlines()
    if "**.ends" not in lines:
        raise LockError(f"{bench} has no end of its top level")
    body = lines[1:lines.index("**.ends")]
    closing = [index for index, line in enumerate(body) if line.strip() == ".endc"]
    if not closing:
        raise LockError(f"{bench} has no control block")
    body[closing[-1]:closing[-1]] = [f"write {RAW} v(ip) v(in)"]
    deck = [f"* lock bench {kit} {process} {temperature} C"]
    deck += Kit(kit).deck_header(process, temperature, full=True, options=())
    deck += [f".include {netlist}", f".param offset_mhz={offset_mhz}"]
    deck += [".control", "set short_form = 1", "set step_fine = 0", ".endc"]
    return "\n".join(deck + body + [".end"]) + "\n"


# RUN
# One run at 1 MHz above the carrier on the SKY130 schematic at tt 25 C,
# whose schematic run is the shorter. A failed run fails every test that
# reads it.

@pytest.fixture(scope="module")
def bench():
    folder = ROOT / "build" / "tests" / "python" / "lock"
    shutil.rmtree(folder, ignore_errors=True)
    figures = characterize.simulate("sky130", bench_deck("sky130", "tt", 25, 1.0), folder, BENCH_FIGURES)
    return figures, folder / RAW


# THE SECOND METHOD ALONE

@pytest.mark.parametrize("ppm", [50.0, -50.0, 0.0])
def test_fit_of_a_known_sine(ppm):
    time = np.linspace(0, 200e-9, 40001)
    values = 0.15 * np.sin(2 * np.pi * CARRIER_HZ * (1 + ppm * 1e-6) * time + 0.3)
    assert fitted_error_ppm(time, values, 20e-9, 180e-9) == pytest.approx(abs(ppm), abs=0.05)


def test_fit_refuses_two_crossings():
    time = np.linspace(0, 10e-9, 2001)
    values = np.sin(2 * np.pi * CARRIER_HZ * time + 0.3)
    with pytest.raises(LockError, match="2 rising crossings"):
        fitted_error_ppm(time, values, 1e-9, 6e-9)


def test_missing_raw_file(tmp_path):
    with pytest.raises(LockError, match="no "):
        read_difference(tmp_path / RAW)


# THE BENCH ON THE SKY130 SCHEMATIC AT TT 25 C
# The bench reads the mean frequency from the first and the last crossing
# 2.0 to 2.5 us after the injection starts. The fit reads the same window
# and a window twice as long that starts 1.5 us after.

def test_bench_injected(bench):
    figures, _ = bench
    print(f"\n{figures}")
    assert figures["inject_ns"] > 0, "the search did not meet its target, so no injection ran"


def test_bench_against_fit_over_the_same_window(bench):
    figures, raw = bench
    start = figures["inject_ns"] * 1e-9
    time, difference = read_difference(raw)
    fitted = fitted_error_ppm(time, difference, start + 2.0e-6, start + 2.5e-6)
    print(f"\nbench {figures['f_err_ppm']:.4g} ppm, fit {fitted:.4g} ppm")
    assert abs(figures["f_err_ppm"] - fitted) <= SAME_WINDOW_PPM


def test_bench_against_fit_over_a_longer_window(bench):
    figures, raw = bench
    start = figures["inject_ns"] * 1e-9
    time, difference = read_difference(raw)
    fitted = fitted_error_ppm(time, difference, start + 1.5e-6, start + 2.5e-6)
    print(f"\nbench {figures['f_err_ppm']:.4g} ppm, fit from 1.5 us {fitted:.4g} ppm")
    assert abs(figures["f_err_ppm"] - fitted) <= LONG_WINDOW_PPM


# INPUTS, GOOD AND BAD

def test_deck_without_a_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(LockError, match="run make benches"):
        bench_deck("sky130", "tt", 25, 1.0)


def test_deck_of_a_bench_cut_short(tmp_path, monkeypatch):
    for folder, name in (("benches", "tb_lock.spice"), ("netlist", "vco.spice")):
        (tmp_path / "build" / folder / "sky130").mkdir(parents=True)
        (tmp_path / "build" / folder / "sky130" / name).write_text("** sch_path\nx1 vdd vss vco\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(LockError, match="no end of its top level"):
        bench_deck("sky130", "tt", 25, 1.0)


def test_deck_writes_the_waves_inside_its_control_block():
    deck = bench_deck("sg13g2", "tt", 25, -1.0).splitlines()
    assert ".param offset_mhz=-1.0" in deck and "set short_form = 1" in deck
    written = deck.index(f"write {RAW} v(ip) v(in)")
    assert deck[written + 1] == ".endc" and deck[-1] == ".end"
