import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gmid.kit import KitError  # noqa: E402
from sizing import characterize, sense  # noqa: E402
from sizing.sense import SenseError  # noqa: E402

KITS = ["sky130", "sg13g2"]
FREQUENCY = 503.7e6
LEVEL = 1.23                     # V
AMPLITUDE = 0.16                 # V
PHASE = 0.7                      # rad
TOLERANCE = 0.005


# SYNTHETIC RING

def ring(periods, seed=1):
    """Time on a random grid of about 300 steps a period, IP and IN with a
    third harmonic, starting at phase PHASE."""
    rng = np.random.default_rng(seed)
    period = 1 / FREQUENCY
    steps = rng.uniform(0.3, 1.7, int(periods * 300) + 100) * period / 300
    time = 500e-9 + np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= 500e-9 + periods * period]
    angle = 2 * math.pi * FREQUENCY * (time - 500e-9) + PHASE
    wave = AMPLITUDE * np.sin(angle) + 0.02 * np.sin(3 * angle + 0.2)
    return time, angle, LEVEL + wave, LEVEL - wave


def load(angle, conductance, capacitance, offset=0.0):
    """Current out of IP for G and C at the fundamental, with a second
    harmonic and a DC term of its own."""
    omega = 2 * math.pi * FREQUENCY
    return (conductance * AMPLITUDE * np.sin(angle) + capacitance * omega * AMPLITUDE * np.cos(angle)
            + 3e-6 * np.sin(2 * angle + 0.3) + 5e-6 + offset)


def close(value, expected):
    return abs(value - expected) <= TOLERANCE * abs(expected)


def test_tolerance_tells_a_swapped_sign_or_factor_two():
    assert TOLERANCE < 0.5
    assert not close(-20e-6, 20e-6) and not close(40e-6, 20e-6) and not close(10e-6, 20e-6)


@pytest.mark.parametrize("conductance", [20e-6, -30.6e-6])
def test_harmonics_recovers_g_and_c(conductance):
    time, angle, v_ip, v_in = ring(40.3)
    result = sense.harmonics(time, v_ip, v_in, {"load": load(angle, conductance, 12e-15)})
    group = result["groups"]["load"]
    assert close(group["G"], conductance)
    assert close(group["C"], 12e-15)
    assert close(result["f_hz"], FREQUENCY)
    assert close(result["amplitude"], AMPLITUDE)
    assert close(result["level"], LEVEL)
    assert result["periods"] == 39


def test_tail_figures():
    time, angle, v_ip, v_in = ring(40.3)
    window = sense.harmonics(time, v_ip, v_in, {"load": load(angle, 20e-6, 12e-15)})
    tail = 0.33 + 0.05 * np.cos(2 * angle + 0.4) + 0.01 * np.sin(angle)
    pairs = [-(7e-6 + 6e-6 * np.sin(angle)), -(7e-6 - 6e-6 * np.sin(angle))]
    figures = sense.tail_figures(time, tail, pairs, window["start"], window["stop"], window["periods"])
    assert close(figures["tail_ripple_2f"], 0.05)
    assert close(figures["tail_mean"], 0.33)
    assert close(figures["tail_current"], 14e-6)
    assert 0.33 - 0.06 <= figures["tail_min"] < 0.28 and 0.38 < figures["tail_max"] <= 0.33 + 0.06


def test_periods_just_inside_and_just_past_the_least():
    time, angle, v_ip, v_in = ring(21)
    assert sense.harmonics(time, v_ip, v_in, {"load": load(angle, 20e-6, 12e-15)})["periods"] == 20
    time, angle, v_ip, v_in = ring(20)
    with pytest.raises(SenseError, match="19 whole periods"):
        sense.harmonics(time, v_ip, v_in, {"load": load(angle, 20e-6, 12e-15)})


@pytest.mark.parametrize("where", ["v_ip", "current"])
def test_nan_sample(where):
    time, angle, v_ip, v_in = ring(40.3)
    current = load(angle, 20e-6, 12e-15)
    {"v_ip": v_ip, "current": current}[where][500] = math.nan
    with pytest.raises(SenseError, match="not a finite number"):
        sense.harmonics(time, v_ip, v_in, {"load": current})


# KIRCHHOFF AT IP

@pytest.mark.parametrize("order", [1, -1])
def test_kcl_just_inside_and_just_past(order):
    limit = sense.KCL_FRACTION * 30e-6
    for residue, fails in ((0.99 * limit, False), (1.01 * limit, True)):
        terms = [("loads", {"G": -30e-6, "C": 8e-15}), ("diode", {"G": 20e-6, "C": 4e-15}),
                 ("rest", {"G": 10e-6 + residue, "C": -12e-15})][::order]
        if fails:
            with pytest.raises(SenseError, match="sum to"):
                sense.check_kcl(dict(terms))
        else:
            assert sense.check_kcl(dict(terms))["G"] == pytest.approx(residue)


def test_kcl_on_capacitance():
    terms = {"loads": {"G": -30e-6, "C": 8e-15}, "rest": {"G": 30e-6, "C": -7.9e-15}}
    with pytest.raises(SenseError, match="the C of the groups"):
        sense.check_kcl(terms)


# READING A RUN

def write_raw(path, waves):
    """An ngspice binary raw file of WAVES, time first."""
    names = list(waves)
    header = ["Title: synthetic", "Plotname: unknown", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(waves['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header + ["Binary:"]) + "\n").encode() + data.tobytes())


def sensed_waves():
    """Waveforms as the sensed run writes them, with every group on IP at
    its own G and C and a sum of zero."""
    time, angle, v_ip, v_in = ring(40.3)
    terms = {"diode": (20e-6, 3e-15), "cross_drain": (-30e-6, 2e-15), "cross_gate": (-1e-6, 4e-15),
             "pair_drain": (6e-6, 5e-15), "next_gate": (4e-6, 6e-15), "mixer_first": (0.4e-6, 2e-15),
             "mixer_second": (0.4e-6, 2e-15)}
    waves = {"time": time, "ip": v_ip, "in": v_in, "tail": 0.33 + 0.05 * np.cos(2 * angle),
             "tail_m3": np.full_like(time, -7e-6), "tail_m6": np.full_like(time, -7e-6)}
    waves.update({name: load(angle, *values) for name, values in terms.items()})
    rest = [sum(value[index] for value in terms.values()) for index in (0, 1)]
    waves["injection"] = load(angle, -rest[0], -rest[1], offset=-7 * 5e-6)
    return waves


def test_analyse_groups_the_sources(tmp_path):
    write_raw(tmp_path / sense.RAW, sensed_waves())
    result = sense.analyse(tmp_path, {"settled": 1})
    assert list(result["groups"]) == list(sense.GROUPS)
    assert close(result["groups"]["cross-coupled loads"]["G"], -31e-6)
    assert close(result["groups"]["cross-coupled loads"]["C"], 6e-15)
    assert close(result["groups"]["mixer gates"]["G"], 0.8e-6)
    assert close(result["tail_current"], 14e-6)


def test_missing_raw_file(tmp_path):
    with pytest.raises(SenseError, match="no raw file"):
        sense.analyse(tmp_path, {"settled": 1})


def test_missing_vector(tmp_path):
    waves = sensed_waves()
    waves.pop("mixer_second")
    write_raw(tmp_path / sense.RAW, waves)
    with pytest.raises(SenseError, match="has no mixer_second"):
        sense.analyse(tmp_path, {"settled": 1})


def test_truncated_raw_file(tmp_path):
    write_raw(tmp_path / sense.RAW, sensed_waves())
    data = (tmp_path / sense.RAW).read_bytes()
    (tmp_path / sense.RAW).write_bytes(data[:len(data) // 2])
    with pytest.raises(SenseError, match="cannot read"):
        sense.analyse(tmp_path, {"settled": 1})


def test_ring_not_settled(tmp_path):
    write_raw(tmp_path / sense.RAW, sensed_waves())
    with pytest.raises(SenseError, match="did not settle"):
        sense.analyse(tmp_path, {"settled": 0})


# DECK EDITS

def netlist(lines):
    """Element and subcircuit lines of LINES as word lists, without the
    control block and the sense sources, with every sense node renamed
    back to the node of its source."""
    back = {}
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower().startswith("vsense_"):
            back[words[2].lower()] = words[1]
    kept, control = [], False
    for line in lines:
        words = line.split()
        if words[:1] == [".control"]:
            control = True
        if not control and words[:1] and not words[0].lower().startswith("vsense_"):
            kept.append([back.get(word.lower(), word) for word in words])
        if words[:1] == [".endc"]:
            control = False
    return kept, back


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("layout_ff", [None, 15.0])
def test_sense_sources_change_no_connection(kit, layout_ff):
    lines = sense.proof_deck(kit, "tt", 27, None, layout_ff)
    edited = sense.sensed(lines, layout_ff is not None)
    kept, back = netlist(edited)
    assert kept == netlist(lines)[0]
    expected = len(sense.SOURCES) + (layout_ff is not None)
    assert len(back) == expected
    assert len([line for line in edited if line.lower().startswith("vsense_")]) == expected
    assert sum(f"write {sense.RAW}" in line for line in edited) == 1


@pytest.mark.parametrize("kit", KITS)
def test_deck_is_the_proof_deck(kit, tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(characterize, "simulate", lambda kit, text, folder: decks.append(text) or {"settled": 1})
    characterize.run(kit, "ss", 45, 1.1e-6, 15.0, tmp_path)
    assert decks == ["\n".join(sense.proof_deck(kit, "ss", 45, 1.1e-6, 15.0)) + "\n"]


def delay_cell_line(lines, device):
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        inside = words[:2] == [".subckt", "delay_cell"] or (inside and words[:1] != [".ends"])
        if inside and words[:1] == [device]:
            return index
    raise AssertionError(f"no {device} in the bench")


def test_missing_device_line():
    lines = sense.proof_deck("sg13g2", "tt", 27, None, None)
    del lines[delay_cell_line(lines, "XM6")]
    with pytest.raises(SenseError, match="found 0 lines of XM6 in subcircuit delay_cell"):
        sense.sensed(lines)


def test_doubled_device_line():
    lines = sense.proof_deck("sky130", "tt", 27, None, None)
    index = next(index for index, line in enumerate(lines) if line.startswith("XMX1ip "))
    lines.insert(index, lines[index])
    with pytest.raises(SenseError, match="found 2 lines of XMX1ip in the top level"):
        sense.sensed(lines)


def test_terminal_off_its_place():
    lines = sense.proof_deck("sg13g2", "tt", 27, None, None)
    index = delay_cell_line(lines, "XM2")
    lines[index] = lines[index].replace("XM2 OUTN OUTP", "XM2 OUTP OUTN")
    with pytest.raises(SenseError, match="XM2 holds OUTP on terminals"):
        sense.sensed(lines)


def test_instance_off_ip():
    lines = sense.proof_deck("sg13g2", "tt", 27, None, None)
    index = next(index for index, line in enumerate(lines) if line.startswith("XI "))
    lines[index] = lines[index].replace("QP IP IN IBIAS", "QP IN IP IBIAS")
    with pytest.raises(SenseError, match="OUTP of instance x1.xi is not on ip"):
        sense.sensed(lines)


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        sense.main(["--kit", "nokit"])


# SENSED PROOF RUN

@pytest.mark.parametrize("kit", KITS)
def test_sensed_proof_run(kit, bench_runs):
    result = bench_runs(("proof", kit))
    print("\n" + "\n".join(f"{kit}: {line}" for line in sense.summary(result)))

    assert result["settled"] == 1
    assert list(result["groups"]) == list(sense.GROUPS)
    largest = {key: max(abs(group[key]) for group in result["groups"].values()) for key in ("G", "C")}
    assert abs(result["sum_g"]) <= sense.KCL_FRACTION * largest["G"]
    assert abs(result["sum_c"]) <= sense.KCL_FRACTION * largest["C"]
    assert abs(result["f_hz"] / 1e6 - result["f_mhz"]) <= 1e-3 * result["f_mhz"]


# RECORD OF THE SENSED RUN

def record_result():
    groups = {name: {"G": 1e-6 * (index + 1), "C": 1e-15 * (index + 2)} for index, name in enumerate(sense.GROUPS)}
    figures = dict(f_hz=5.07e8, swing_vpp=0.5986, amplitude=0.1539, level=0.9657, tail_min=0.2653,
                   tail_max=0.3779, tail_mean=0.3233)
    return dict(figures, groups=groups)


def written_record(tmp_path, monkeypatch, kit="sky130"):
    monkeypatch.setattr(sense, "record_path", lambda kit: tmp_path / f"schematic_run_{kit}.csv")
    return sense.write_record(kit, record_result(), "python3 sizing/sense.py --kit sky130 --write")


def test_record_reads_back(tmp_path, monkeypatch):
    path = written_record(tmp_path, monkeypatch)
    read = sense.read_record("sky130", path)
    assert read["f_hz"] == 5.07e8 and read["groups"]["pair drain"]["G"] == 3e-6
    assert "python3 sizing/sense.py --kit sky130 --write" in read["source"]


def test_record_of_other_sizes_refused(tmp_path, monkeypatch):
    path = written_record(tmp_path, monkeypatch)
    with pytest.raises(SenseError, match="other sizes"):
        sense.read_record("sg13g2", path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + lines[4:], "has no f_hz"),
    (lambda lines: [line for line in lines if not line.startswith("C mixer gates")], "has no C mixer gates"),
    (lambda lines: lines + [lines[3]], "is repeated"),
    (lambda lines: lines[:3] + ["f_hz,5.07e8MHz"] + lines[4:], "is not a figure and a number"),
    (lambda lines: lines[:3] + ["f_hz,nan"] + lines[4:], "not a finite number"),
    (lambda lines: lines[:2] + lines[3:], "names no sizes"),
    (lambda lines: ["figure,value"] + lines[1:], "does not begin as a record"),
])
def test_garbled_record_refused(tmp_path, monkeypatch, change, message):
    path = written_record(tmp_path, monkeypatch)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(SenseError, match=message):
        sense.read_record("sky130", path)


def test_missing_record_refused(tmp_path):
    with pytest.raises(SenseError, match="no record"):
        sense.read_record("sky130", tmp_path / "absent.csv")
