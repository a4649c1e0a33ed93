import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from sizing import node  # noqa: E402
from sizing.node import Cell, Ring, SizingError  # noqa: E402

TAIL = 20e-6                     # A, constant tail current
SLOPE = 2e-3                     # V, the pair's exponential slope, so it steers hard at 100 mV
LEVEL = 0.9                      # V, output level
NET = 10e-6                      # S, the loads' negative conductance
CUBIC = 4 * NET / (3 * 0.15 ** 2)  # S/V^2, settles one node at 150 mV peak
DIODE = 30e-6                    # S, the diode's share
NODE = 40e-15                    # F on the output
VDD = 1.8


# SYNTHETIC CELL

class Synthetic:
    """A device with closed-form currents and fixed capacitances, called
    like a table device: (quantity, vgs, vds, vsb)."""

    def __init__(self, current, capacitances=None):
        self.current = current
        self.capacitances = capacitances or {}

    def __call__(self, quantity, vgs, vds, vsb=0.0):
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float))
        if quantity == "id":
            return self.current(vgs, vds, vsb)
        return np.full(vgs.shape, self.capacitances.get(quantity, 0.0))

    def values(self, quantities, vgs, vds, vsb=0.0):
        return [self(quantity, vgs, vds, vsb) for quantity in quantities]


def synthetic_cell(tail_capacitance=0.0):
    """Loads of negative conductance NET with a cubic limit, an exponential
    pair on a constant tail (so it steers as a tanh of the input) and NODE
    on the output. The cross-coupled load gives back what the diode takes
    plus NET, and the cubic term sits on the diode."""
    def diode(vgs, vds, vsb):
        v = VDD - vgs - LEVEL
        return TAIL / 2 - DIODE * v - CUBIC * v ** 3

    def pair(vgs, vds, vsb):
        return 1e-9 * np.exp(np.clip(vgs - 0.45, -1, 1) / SLOPE)

    devices = dict(
        diode=Synthetic(diode, {"cgg": NODE}),
        cross=Synthetic(lambda vgs, vds, vsb: (DIODE + NET) * (LEVEL - (VDD - vgs))),
        pair=Synthetic(pair),
        tail=Synthetic(lambda vgs, vds, vsb: np.full(vds.shape, TAIL), {"cdd": tail_capacitance}),
        mixer=Synthetic(lambda vgs, vds, vsb: 0 * vgs),
    )
    return Cell(devices=devices, vdd=VDD, vgs_tail=0.6, vswitch=0.4, injection=0.0, layout=0.0, common=NODE,
                vcm=LEVEL, vtail=0.43, tail_limit=1.0, name="synthetic")


# THE BALANCE ON A SYNTHETIC NODE

def test_synthetic_node_amplitude_and_frequency():
    ring = Ring(synthetic_cell(), tail_scale=0.0)
    prediction = node.balance_at(ring, None, 0.5, "synthetic", refuse=False)

    # cubic against linear: G(A) = -NET + 3/4 CUBIC A^2
    amplitude = math.sqrt(4 * NET / (3 * CUBIC))

    # hard steering: the pair's fundamental is 2 IT / pi against w C A
    frequency = 2 * TAIL / (math.pi * NODE * amplitude) / (2 * math.pi)
    assert prediction.amplitude == pytest.approx(amplitude, rel=0.01)
    assert prediction.frequency == pytest.approx(frequency, rel=0.01)
    assert prediction.level == pytest.approx(LEVEL, abs=1e-3)


def test_constant_tail_gives_the_steering_bound():
    ring = Ring(synthetic_cell(), tail_scale=0.0)
    prediction = node.balance_at(ring, None, 0.5, "synthetic", refuse=False)
    bound = 4 * TAIL / (math.pi ** 2 * prediction.frequency * NODE)
    assert prediction.swing == pytest.approx(bound, rel=0.01)
    assert np.ptp(prediction.tail) > 0.1


def test_tail_with_capacitance_ripples_at_twice_the_carrier():
    ring = Ring(synthetic_cell(tail_capacitance=50e-15))
    omega = 2 * math.pi * 400e6
    vtail = ring.solve_tail(0.15, LEVEL, omega)
    spectrum = np.abs(np.fft.rfft(vtail - vtail.mean()))
    assert np.argmax(spectrum) == 2
    assert spectrum[1] < 1e-6 * spectrum[2] and spectrum[3] < 1e-6 * spectrum[2]

    # the branch currents meet the constant tail on average
    wave = ring.nodes(0.15, LEVEL)
    current, _, _ = ring.tail_terms(vtail, wave)
    assert abs(np.mean(current)) < 1e-3 * TAIL


def test_no_settled_amplitude_is_named():
    cell = synthetic_cell()
    cell.devices["diode"] = Synthetic(lambda vgs, vds, vsb: TAIL / 2 - DIODE * (VDD - vgs - LEVEL), {"cgg": NODE})
    ring = Ring(cell, tail_scale=0.0)
    with pytest.raises(SizingError, match="no settled amplitude at synthetic: the in-phase conductance stays negative"):
        node.balance_at(ring, None, 0.5, "synthetic", refuse=False)


def test_samples_must_divide_into_quarters():
    with pytest.raises(SizingError, match="multiple of 4"):
        Ring(synthetic_cell(), samples=62)


def test_unknown_group_is_refused():
    with pytest.raises(SizingError, match="no group gate"):
        Ring(synthetic_cell(), scales={"gate": 1.25})


# CROSSINGS, IN BOTH ORDERS

def test_rising_and_falling_crossings():
    results = [(0.01, -2.0), (0.02, -1.0), (0.04, 1.0), (0.08, 2.0), (0.16, -1.0), (0.32, 1.0)]
    rising, falling = node.crossings([row + (0.9, 1e9) for row in results])
    assert rising == [(0.02, 0.04), (0.16, 0.32)]
    assert falling == [(0.08, 0.16)]
    rising, falling = node.crossings([row + (0.9, 1e9) for row in reversed(results)])
    assert rising == [(0.16, 0.08)]
    assert falling == [(0.32, 0.16), (0.04, 0.02)]
