import concurrent.futures
import math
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

CASES = ROOT / "tests" / "cases" / "quadrature"
AGREEMENT_DEG = 0.2
RAW = "quadrature.raw"
BENCH_FIGURES = ("err_deg", "edges_err_deg", "f_mhz", "window_from", "window_to")


class QuadratureError(Exception):
    pass


# SECOND METHOD
# The phase of the fundamental of each difference, from one DFT bin over
# the whole I periods of the window, resampled evenly.

def rising_crossings(time, values):
    before, after = values[:-1], values[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    return time[index] - (time[index + 1] - time[index]) * before[index] / (after[index] - before[index])


def fundamental_error(time, i, q, start, stop, points=256):
    """The I to Q phase of the fundamental less 90 degrees, in -180 up to
    180, over the periods between the first and the last rising I crossing
    from START to STOP."""
    edges = rising_crossings(time, i)
    edges = edges[(edges >= start) & (edges <= stop)]
    periods = len(edges) - 1
    if periods < 2:
        raise QuadratureError(f"{periods} periods of I from {start} to {stop}")
    grid = np.linspace(edges[0], edges[-1], periods * points, endpoint=False)
    basis = np.exp(-2j * np.pi * periods * np.arange(grid.size) / grid.size)
    phase_i = np.angle(np.sum(np.interp(grid, time, i) * basis), deg=True)
    phase_q = np.angle(np.sum(np.interp(grid, time, q) * basis), deg=True)
    return (phase_i - phase_q - 90 + 180) % 360 - 180


def read_differences(path):
    if not path.exists():
        raise QuadratureError(f"no {path}")
    raw = RawRead(str(path))
    wave = {name: np.asarray(raw.get_wave(name), dtype=float) for name in ("time", "v(ip)", "v(in)", "v(qp)", "v(qn)")}
    return np.abs(wave["time"]), wave["v(ip)"] - wave["v(in)"], wave["v(qp)"] - wave["v(qn)"]


# DECKS

def bench_deck(kit, process, temperature, offset_ua=0.0):
    """The quadrature bench of KIT on the schematic netlist at one corner in
    the short form, writing its four outputs to the raw file and printing
    its window, with OFFSET_UA of DC current into IP (0 adds nothing)."""
    bench = ROOT / "build" / "benches" / kit / "tb_quadrature.spice"
    netlist = ROOT / "build" / "netlist" / kit / "vco.spice"
    for path in (bench, netlist):
        if not path.exists():
            raise QuadratureError(f"no {path}: run make benches")
    lines = bench.read_text().splitlines()
    if "**.ends" not in lines:
        raise QuadratureError(f"{bench} has no end of its top level")
    body = lines[1:lines.index("**.ends")]
    closing = [index for index, line in enumerate(body) if line.strip() == ".endc"]
    if not closing:
        raise QuadratureError(f"{bench} has no control block")
    body[closing[-1]:closing[-1]] = ["echo window_from = $&bench_from", "echo window_to = $&bench_to",
                                     f"write {RAW} v(ip) v(in) v(qp) v(qn)"]
    deck = [f"* quadrature bench {kit} {process} {temperature} C"]
    deck += Kit(kit).deck_header(process, temperature, full=True, options=())
    deck += [f".include {netlist}"]
    if offset_ua:
        deck += [f"Ioffset 0 ip {offset_ua}u"]
    deck += [".control", "set short_form = 1", ".endc"]
    return "\n".join(deck + body + [".end"]) + "\n"


# RUNS
# The balanced bench and the one with an offset on I run together, one
# ngspice thread each, on SKY130, whose schematic run is the shorter.
# A failed run fails every test that reads it.

def bench_run(folder, offset_ua):
    shutil.rmtree(folder, ignore_errors=True)
    figures = characterize.simulate("sky130", bench_deck("sky130", "tt", 25, offset_ua), folder, BENCH_FIGURES)
    time, i, q = read_differences(folder / RAW)
    figures["fundamental_err_deg"] = fundamental_error(time, i, q, figures["window_from"], figures["window_to"])
    return figures


@pytest.fixture(scope="module")
def bench():
    folder = ROOT / "build" / "tests" / "python" / "quadrature"
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(bench_run, folder / name, offset) for name, offset in (("balanced", 0.0), ("offset", 1.0))}
        return {name: run.result() for name, run in runs.items()}


@pytest.fixture(scope="module")
def synthetic():
    folder = ROOT / "build" / "tests" / "python" / "quadrature" / "synthetic"
    shutil.rmtree(folder, ignore_errors=True)
    names = ("sine_err_deg", "sine_edges_err_deg", "offset_err_deg", "offset_edges_err_deg")
    figures = characterize.simulate("sky130", (CASES / "synthetic.spice").read_text(), folder, names)
    time, i, q = read_differences(folder / RAW)
    figures["sine_fundamental"] = fundamental_error(time, i, q, 10e-9, 190e-9)
    figures["offset_fundamental"] = fundamental_error(time, i, q, 210e-9, 390e-9)
    return figures


# THE SECOND METHOD ALONE

@pytest.mark.parametrize("lag", [93.0, 87.0, 271.0, 269.0, 1.0, 359.0])
def test_fundamental_of_known_sines(lag):
    time = np.linspace(0, 100e-9, 20001)
    phase = 2 * np.pi * 403.5e6 * time
    i = 0.15 * np.sin(phase) + 0.03 * np.sin(3 * phase)
    q = 0.14 * np.sin(phase - math.radians(lag)) + 0.01
    expected = (lag - 90 + 180) % 360 - 180
    assert fundamental_error(time, i, q, 5e-9, 95e-9) == pytest.approx(expected, abs=1e-3)


def test_fundamental_refuses_one_period():
    time = np.linspace(0, 10e-9, 2001)
    phase = 2 * np.pi * 403.5e6 * time
    with pytest.raises(QuadratureError, match="1 periods"):
        fundamental_error(time, np.sin(phase), np.cos(phase), 2e-9, 5.2e-9)


def test_missing_raw_file(tmp_path):
    with pytest.raises(QuadratureError, match="no "):
        read_differences(tmp_path / RAW)


# SYNTHETIC WAVEFORMS
# Sines 93 degrees apart read 3 degrees by all three figures. Offsets of
# 0.1 and -0.05 of the amplitude on I and Q move the rising crossings by
# asin(0.1) and asin(0.05), and leave the edge mean and the fundamental.

def test_synthetic_sines(synthetic):
    print(f"\n{synthetic}")
    assert synthetic["sine_err_deg"] == pytest.approx(3, abs=0.01)
    assert synthetic["sine_fundamental"] == pytest.approx(3, abs=0.01)
    assert abs(synthetic["sine_err_deg"] - synthetic["sine_fundamental"]) <= AGREEMENT_DEG
    assert abs(synthetic["sine_edges_err_deg"] - synthetic["sine_fundamental"]) <= AGREEMENT_DEG


def test_synthetic_offsets(synthetic):
    shift = math.degrees(math.asin(0.1) + math.asin(0.05))
    assert synthetic["offset_err_deg"] == pytest.approx(3 + shift, abs=0.01)
    assert synthetic["offset_fundamental"] == pytest.approx(3, abs=0.01)
    assert abs(synthetic["offset_edges_err_deg"] - synthetic["offset_fundamental"]) <= AGREEMENT_DEG


# THE BENCH ON THE SKY130 SCHEMATIC AT TT 25 C

def test_bench_against_fundamental(bench):
    figures = bench["balanced"]
    print(f"\nbalanced: {figures}")
    assert abs(figures["err_deg"] - figures["fundamental_err_deg"]) <= AGREEMENT_DEG
    assert abs(figures["edges_err_deg"] - figures["fundamental_err_deg"]) <= AGREEMENT_DEG


def test_bench_with_offset_against_fundamental(bench):
    figures = bench["offset"]
    print(f"\noffset: {figures}")
    assert abs(figures["edges_err_deg"] - figures["fundamental_err_deg"]) <= AGREEMENT_DEG


# INPUTS, GOOD AND BAD

def test_deck_without_a_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(QuadratureError, match="run make benches"):
        bench_deck("sky130", "tt", 25)


def test_deck_of_a_bench_cut_short(tmp_path, monkeypatch):
    for folder, name in (("benches", "tb_quadrature.spice"), ("netlist", "vco.spice")):
        (tmp_path / "build" / folder / "sky130").mkdir(parents=True)
        (tmp_path / "build" / folder / "sky130" / name).write_text("** sch_path\nx1 vdd vss vco\n")
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    with pytest.raises(QuadratureError, match="no end of its top level"):
        bench_deck("sky130", "tt", 25)


def test_deck_writes_the_waves_inside_its_control_block():
    deck = bench_deck("sg13g2", "tt", 25, 1.0).splitlines()
    assert "set short_form = 1" in deck and "Ioffset 0 ip 1.0u" in deck
    assert not any(line.startswith(".subckt vco") for line in deck)
    write = deck.index(f"write {RAW} v(ip) v(in) v(qp) v(qn)")
    assert deck[write + 1] == ".endc" and deck[-1] == ".end"
