import argparse
import dataclasses
import math
import pathlib
import shlex
import sys

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit, KitError  # noqa: E402
from gmid.lookup import PassTable, Table, TableError  # noqa: E402

CORNERS = [("tt", 25), ("tt", 45), ("ss", 25), ("ss", 45), ("ff", 25), ("ff", 45)]
TYPICAL = ("tt", 27)
CARRIER = [("tt", 25), ("tt", 45)]   # the tables hold no tt 37 C, so the larger of these stands for it
F_TARGET = 403.5e6
F_LOW = 401e6
F_HIGH = 406e6
SWING = 0.300                    # differential peak-to-peak, V
STARTUP_TAU = 60e-9              # Ctot / |G| at the weakest corner and IBIAS_min
THESIS_PAIR_GMID = 23.0
THESIS_TAIL_GMID = 20.0
POWER_TARGET = 0.9               # share of the power limit at the carrier
SWITCH_RATIO_MIN = 10.0          # mixer switch on/off over the swing
INJECTION_RATIO_MIN = 10.0       # pass device against the source's parallel conductance
RELAXATION = 0.4                 # first-harmonic balance holds while G0 > -0.4 w Ctot
SAMPLES = 64
GRID = 0.005

# Per-kit starting choices; each is an option of the command.
DEFAULTS = {
    "sky130": dict(power_limit=60e-6, pair_l=0.15, load_l=0.20, mirror_l=0.50, diode_w=0.50,
                   mirror_w=1.0, injection_type="nmos", injection_w=0.75, injection_fingers=2,
                   g_ratio=0.075, ratio_n=12, switch_ratio=20.0),
    "sg13g2": dict(power_limit=40e-6, pair_l=0.13, load_l=0.26, mirror_l=1.00, diode_w=0.30,
                   mirror_w=1.0, injection_type="pmos", injection_w=1.5, injection_fingers=2,
                   g_ratio=0.035, ratio_n=12, switch_ratio=20.0),
}
INJECTION_R = 100e3              # each side of the injection source, ohm
INJECTION_C = 20e-15             # in parallel, F


class SizingError(Exception):
    pass


def snap(microns):
    return round(round(microns / GRID) * GRID, 3)


@dataclasses.dataclass
class Design:
    kit: str
    vdd: float
    pair_w: float
    pair_l: float
    pair_fingers: int
    diode_w: float
    cross_w: float
    load_l: float
    load_fingers: int
    mirror_w: float
    mirror_l: float
    ratio_n: int
    injection_type: str
    injection_w: float
    injection_l: float
    injection_fingers: int
    mixer_w: float
    mixer_l: float
    mixer_fingers: int
    switch_density: float        # replica NMOS diode, A per um
    layout_ff: float

    @property
    def pair_width(self):
        return self.pair_w * self.pair_fingers

    @property
    def diode_width(self):
        return self.diode_w * self.load_fingers

    @property
    def cross_width(self):
        return self.cross_w * self.load_fingers

    @property
    def injection_width(self):
        return self.injection_w * self.injection_fingers

    @property
    def mixer_width(self):
        return self.mixer_w * self.mixer_fingers


class Slice:
    """One quantity per um of width at one length, on the table's (VDS, VGS)
    grid, for lookups of many points at once. Points beyond the grid take
    its edge."""

    def __init__(self, table, quantity, length):
        table._check_inside(length)
        vds, vgs = np.meshgrid(table.vds, table.vgs, indexing="ij")
        points = np.column_stack([np.full(vds.size, length), vds.ravel(), vgs.ravel()])
        self.values = table._interpolator(quantity)(points).reshape(vds.shape) / table.width
        self.vds, self.vgs = table.vds, table.vgs

    def __call__(self, vds, vgs):
        def locate(axis, value):
            value = np.clip(value, axis[0], axis[-1])
            index = np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2)
            return index, (value - axis[index]) / (axis[index + 1] - axis[index])

        i, x = locate(self.vds, np.asarray(vds, dtype=float))
        j, y = locate(self.vgs, np.asarray(vgs, dtype=float))
        v = self.values
        return ((1 - x) * (1 - y) * v[i, j] + x * (1 - y) * v[i + 1, j]
                + (1 - x) * y * v[i, j + 1] + x * y * v[i + 1, j + 1])


class Corner:
    """The NMOS, PMOS and pass-device tables of one corner, read per um of width."""

    def __init__(self, kit, process, temperature):
        self.process = process
        self.temperature = temperature
        self.nmos = Table.load(kit, "nmos", process, temperature)
        self.pmos = Table.load(kit, "pmos", process, temperature)
        self.passes = PassTable.load(kit, process, temperature)
        self._slices = {}

    @property
    def name(self):
        return f"{self.process} {self.temperature:g} C"

    def per_um(self, table, quantity, length, vds, vgs):
        return table.value(quantity, length, vds, vgs) / table.width

    def slice(self, device, quantity, length):
        key = (device, quantity, length)
        if key not in self._slices:
            self._slices[key] = Slice(getattr(self, device), quantity, length)
        return self._slices[key]

    def vgs_for(self, table, length, density, vds=None):
        """VGS at which ID/W equals DENSITY; VDS = VGS when vds is None."""
        if not isinstance(density, (int, float)) or not density > 0 or not math.isfinite(density):
            raise SizingError(f"current density must be a positive number, got {density!r}")
        table._check_inside(length, vds)
        vgs = table.vgs[1:]
        drains = vgs if vds is None else np.full(len(vgs), vds)
        points = np.column_stack([np.full(len(vgs), length), drains, vgs])
        curve = table._interpolator("id_w")(points)
        if curve[-1] < density:
            raise SizingError(f"{table.model} at L {length} um cannot carry {density * 1e6:.3g} uA/um")
        if curve[0] > density:
            raise SizingError(f"{table.model} at L {length} um leaks more than {density * 1e6:.3g} uA/um")
        return float(np.interp(density, np.maximum.accumulate(curve), vgs))


# OPERATING POINT

@dataclasses.dataclass
class Point:
    tail: float
    vcm: float
    vsg: float
    vgs3: float
    vtail: float
    vswitch: float
    gm3: float
    gds3: float
    gm1: float
    gm2: float
    gds_loads: float
    g: float
    capacitances: dict
    ctot: float
    tail_ratio: float
    mirror_ratio: float

    @property
    def f_small(self):
        return math.sqrt(max(self.gm3 ** 2 - self.g ** 2, 0.0)) / (2 * math.pi * self.ctot)


def replica(corner, design, vcm):
    """Switch source and drain level under the replica's NMOS diode, whose
    gate sits at the VCO common mode VCM."""
    vgs = corner.vgs_for(corner.nmos, design.mixer_l, design.switch_density)
    return vcm - vgs, vgs


def operating_point(corner, design, tail, layout=True):
    nmos, pmos = corner.nmos, corner.pmos
    half = tail / 2

    # loads carry half the tail at a common VSG, with VSD = VSG
    load_width = design.diode_width + design.cross_width
    vsg = corner.vgs_for(pmos, design.load_l, half / load_width)
    vcm = design.vdd - vsg

    # the pair's drain-source voltage equals its VGS at the common mode
    vgs3 = corner.vgs_for(nmos, design.pair_l, half / design.pair_width)
    vtail = vcm - vgs3
    if vtail <= float(nmos.vds[1]):
        raise SizingError(f"no headroom at {corner.name}: the tail node sits at {vtail:.3f} V")
    vswitch, vgs_switch = replica(corner, design, vcm)

    def n(quantity, vds, vgs):
        return corner.per_um(nmos, quantity, design.pair_l, vds, vgs) * design.pair_width

    def p(quantity, width):
        return corner.per_um(pmos, quantity, design.load_l, vsg, vsg) * width

    gm3, gds3 = n("gm", vgs3, vgs3), n("gds", vgs3, vgs3)
    gm1, gm2 = p("gm", design.diode_width), p("gm", design.cross_width)
    gds_loads = p("gds", design.diode_width) + p("gds", design.cross_width)
    g = gm1 - gm2 + gds_loads + gds3

    # NODE CAPACITANCE
    # The diode's gate-drain capacitance is shorted; the cross-coupled pair's
    # sees the opposite node, so it counts once more for each device.
    cgd_cross = p("cgd", design.cross_width)
    mixer_gate = corner.per_um(nmos, "cgg", design.mixer_l, 0.0, vgs_switch) * design.mixer_width * 2
    if design.injection_type == "pmos":
        injection = corner.per_um(pmos, "cdd", design.injection_l, vsg, 0.0)
    else:
        injection = corner.per_um(nmos, "cdd", design.injection_l, vcm, 0.0)
    capacitances = {
        "pair drain": n("cdd", vgs3, vgs3),
        "next pair gate": n("cgg", vgs3, vgs3),
        "diode": p("cgg", design.diode_width) + p("cdd", design.diode_width) - 2 * p("cgd", design.diode_width),
        "cross drain": p("cdd", design.cross_width),
        "cross gate": p("cgg", design.cross_width),
        "cross Miller": 2 * cgd_cross,
        "mixer gates": mixer_gate,
        "injection switch": injection * design.injection_width,
        "layout": design.layout_ff * 1e-15 if layout else 0.0,
    }
    ctot = sum(capacitances.values())

    # The tail stays in saturation while its drain sits above 2 ID / gm,
    # about 4 kT/q in weak inversion and the overdrive in strong inversion.
    density = tail / (2 * design.ratio_n * design.mirror_w)
    vgs7 = corner.vgs_for(nmos, design.mirror_l, density, vds=float(nmos.vds[-1]) / 2)
    saturation = 2 / nmos.value("gmid", design.mirror_l, float(nmos.vds[-1]) / 2, vgs7)
    tail_ratio = vtail / saturation

    # output current of the mirror at the tail node against its diode reference
    vgs_reference = corner.vgs_for(nmos, design.mirror_l, density)
    mirror_ratio = (nmos.value("id_w", design.mirror_l, vtail, vgs_reference)
                    / nmos.value("id_w", design.mirror_l, vgs_reference, vgs_reference))

    return Point(tail, vcm, vsg, vgs3, vtail, vswitch, gm3, gds3, gm1, gm2, gds_loads, g,
                 capacitances, ctot, tail_ratio, mirror_ratio)


# FIRST-HARMONIC BALANCE

def angles(samples=SAMPLES):
    return (np.arange(samples) + 0.5) * 2 * math.pi / samples


def large_signal_gm(vgs, current, tail, amplitude, samples=SAMPLES):
    """Fundamental of the pair's differential current over the differential
    input amplitude, for a sine of AMPLITUDE (V peak) and tail current TAIL."""
    def steer(vd):
        low, high = float(vgs[0]) + abs(vd), float(vgs[-1])
        if np.interp(high, vgs, current) + np.interp(high - abs(vd), vgs, current) < tail:
            raise SizingError("the pair cannot carry the tail current inside the table")
        for _ in range(50):
            middle = 0.5 * (low + high)
            total = np.interp(middle, vgs, current) + np.interp(middle - abs(vd), vgs, current)
            low, high = (middle, high) if total < tail else (low, middle)
        on = float(np.interp(high, vgs, current))
        return math.copysign(on - (tail - on), vd)

    phase = angles(samples)
    difference = np.array([steer(amplitude * math.sin(angle)) for angle in phase])
    fundamental = 2 * np.mean(difference * np.sin(phase))
    return fundamental / amplitude


def describing_conductance(current, half, amplitude, low, high, samples=SAMPLES):
    """Conductance that a node sees at its fundamental when it swings by
    AMPLITUDE (V peak) and its twin by the opposite. CURRENT(v, twin) is
    the current into the node from its loads. The mean level is the one at
    which the loads carry HALF on average, searched between LOW and HIGH."""
    phase = angles(samples)
    wave = amplitude * np.sin(phase)

    def excess(level):
        return float(np.mean(current(level + wave, level - wave))) - half

    if excess(low) < 0 or excess(high) > 0:
        raise SizingError(f"no mean level between {low:.3f} V and {high:.3f} V carries the load current")
    level = brentq(excess, low, high, xtol=1e-6)
    fundamental = 2 * np.mean(current(level + wave, level - wave) * np.sin(phase))
    return -fundamental / amplitude, level


def settled_amplitude(conductance, limit, small=1e-3):
    """Amplitude at which CONDUCTANCE(a) rises through zero, or LIMIT when it
    is still negative there. Returns the amplitude and whether LIMIT set it."""
    start = conductance(small)
    if start >= 0:
        raise SizingError(f"the node conductance is {start * 1e6:.2f} uS at small signal, so the ring cannot start")
    if limit <= small:
        raise SizingError(f"the amplitude limit of {limit * 1e3:.3f} mV is below the small-signal amplitude")
    if conductance(limit) < 0:
        return limit, True
    return brentq(conductance, small, limit, xtol=1e-6), False


@dataclasses.dataclass
class Prediction:
    point: Point
    amplitude: float             # one node, V peak
    gm: float
    limited: bool                # the headroom set the amplitude, not the balance
    g0: float

    @property
    def swing(self):
        return 4 * self.amplitude

    @property
    def frequency(self):
        return self.gm / (2 * math.pi * self.point.ctot)


def node_current(corner, design):
    """Current from VDD into one output through its diode load and the
    cross-coupled load that the other output drives."""
    current = corner.slice("pmos", "id", design.load_l)
    vdd = design.vdd

    def into(node, twin):
        drop = vdd - node
        return current(drop, drop) * design.diode_width + current(drop, vdd - twin) * design.cross_width

    return into


def predict(corner, design, tail, layout=True, refuse=True):
    """Settled swing and frequency of the ring at one corner and tail current."""
    point = operating_point(corner, design, tail, layout)
    into = node_current(corner, design)
    low = design.vdd - float(corner.pmos.vgs[-1])

    def conductance(amplitude):
        return describing_conductance(into, tail / 2, amplitude, low, design.vdd)[0] + point.gds3

    # Gm(A) A stays under 4 IT / pi, so with f = Gm / (2 pi Ctot) the
    # steering bound holds by itself and only the balance sets the amplitude.
    amplitude, limited = settled_amplitude(conductance, min(point.vcm - point.vtail, point.vsg))
    vgs, current = pair_current_curve(corner, design, point.vgs3)
    gm = large_signal_gm(vgs, current, tail, 2 * amplitude)
    frequency = gm / (2 * math.pi * point.ctot)
    g0 = conductance(1e-3)
    if refuse:
        check_model_range(g0, point.ctot, corner.name)
    return Prediction(point, amplitude, gm, limited, g0)


def check_model_range(g0, ctot, where):
    """The balance holds while G0 stays above -0.4 w Ctot. w is taken at
    the carrier, so the range does not hang on the answer."""
    edge = -RELAXATION * 2 * math.pi * F_TARGET * ctot
    if not g0 >= edge:
        raise SizingError(f"outside the model at {where}: G0 = {g0 * 1e6:.1f} uS is below "
                          f"-{RELAXATION} w Ctot = {edge * 1e6:.1f} uS at 403.5 MHz, "
                          "where the ring relaxes instead of running sinusoidally")


def pair_current_curve(corner, design, vds):
    """ID of one pair device against VGS at drain-source voltage VDS."""
    table = corner.nmos
    current = table.curve("id_w", design.pair_l, vds)[1:] * design.pair_width
    return table.vgs[1:], current


def design_frequency(corner, design, tail, layout=True):
    """Frequency with the pair's large-signal Gm at the design swing, the
    thesis method as the sizing steps use it."""
    point = operating_point(corner, design, tail, layout)
    vgs, current = pair_current_curve(corner, design, point.vgs3)
    return large_signal_gm(vgs, current, tail, SWING / 2) / (2 * math.pi * point.ctot)


def tail_for_frequency(corner, design, frequency, layout=True, low=1e-6):
    """Tail current of one cell at which the design frequency is FREQUENCY."""
    def error(log_tail):
        return math.log(design_frequency(corner, design, math.exp(log_tail), layout) / frequency)

    high = low
    while True:
        high *= 1.25
        try:
            if error(math.log(high)) >= 0:
                break
        except SizingError as failure:
            raise SizingError(f"{frequency / 1e6:.1f} MHz is out of reach at {corner.name}: {failure}") from failure
        low = high
    return math.exp(brentq(error, math.log(low), math.log(high), xtol=1e-5))


# SIZING STEPS

def pair_for_gmid(corner, design, gmid, tail):
    """Fingers of the pair for gm/ID GMID at tail current TAIL, with the
    finger width fixed and FINGERS even."""
    density = corner.nmos.at_gmid("id_w", gmid, design.pair_l, design.vdd / 3) / corner.nmos.width
    width = (tail / 2) / density
    fingers = max(2, 2 * round(width / design.pair_w / 2))
    return fingers


def split_loads(corner, design, tail, g_ratio):
    """Widen the cross-coupled loads against the diode loads, as the thesis
    sweeps its split, until G = gm1 - gm2 + Gds falls to -g_ratio gm3."""
    def reaches(cross):
        trial = dataclasses.replace(design, cross_w=snap(cross))
        point = operating_point(corner, trial, tail)
        return point.g <= -g_ratio * point.gm3, trial, point

    low, high = design.diode_w, 4 * design.diode_w
    if not reaches(high)[0]:
        raise SizingError(f"no split of the loads gives G = -{g_ratio} gm3")
    while high - low > GRID:
        middle = 0.5 * (low + high)
        if reaches(middle)[0]:
            high = middle
        else:
            low = middle
    _, trial, point = reaches(high)
    return trial, point


def switch_ratio(corner, design, vgs_switch, swing=SWING):
    """Mixer-switch channel conductance with its gate at the top and at the
    bottom of one output's swing, around the replica's VGS."""
    table = corner.nmos
    half = swing / 4
    top = table.value("gds", design.mixer_l, 0.0, vgs_switch + half) / table.width * design.mixer_width
    bottom = table.value("gds", design.mixer_l, 0.0, vgs_switch - half) / table.width * design.mixer_width
    if bottom <= 0:
        raise SizingError(f"the switch conducts nothing at the bottom of the swing at {corner.name}")
    return top, bottom


def choose_switch_density(corners, design, vcm, target):
    """The largest replica density whose worst on/off ratio over the corners
    at the design swing still meets TARGET."""
    def worst(density):
        trial = dataclasses.replace(design, switch_density=density)
        ratios = []
        for key, corner in corners.items():
            vgs = replica(corner, trial, vcm[key])[1]
            top, bottom = switch_ratio(corner, trial, vgs)
            ratios.append(top / bottom)
        return min(ratios)

    low, high = 1e-9, 1e-5
    if worst(low) < target:
        raise SizingError(f"no replica density gives a switch on/off ratio of {target:g}")
    if worst(high) >= target:
        return high
    for _ in range(40):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if worst(middle) >= target else (low, middle)
    return low


def replica_devices(design, load_density, width_min):
    """Replica current, PMOS diode width and NMOS diode copies for a switch
    density and a load density, with the PMOS at least the kit's width."""
    current = design.switch_density * design.mixer_width
    pmos_w = current / load_density
    copies = 1
    if pmos_w < width_min:
        pmos_w = width_min
        current = width_min * load_density
        copies = math.ceil(current / (design.switch_density * design.mixer_width))
    return current, snap(pmos_w), copies


# BOUNDS

def check_transit_frequency(ft):
    if not ft >= 5 * F_TARGET:
        raise SizingError(f"fT is {ft / 1e9:.2f} GHz, under 5 fosc")
    return ft


def check_swing(tail, frequency, ctot):
    bound = 4 * tail / (math.pi ** 2 * frequency * ctot)
    if bound < SWING:
        raise SizingError(f"swing bound: 4 IT / (pi^2 f Ctot) is {bound * 1e3:.1f} mVpp, "
                          f"below {SWING * 1e3:.0f} mVpp")
    return bound


def supply_power(vdd, ibias, ratio_n, mirror_ratio):
    return vdd * ibias * (1 + 2 * ratio_n * mirror_ratio)


def check_power(power, limit):
    target = POWER_TARGET * limit
    if power > target:
        raise SizingError(f"power target: {power * 1e6:.1f} uW at 403.5 MHz, over {target * 1e6:.1f} uW "
                          f"({POWER_TARGET:.0%} of {limit * 1e6:.0f} uW)")
    return power


def check_sign(g, gm3, where):
    if g >= 0:
        raise SizingError(f"G sign: G = {g * 1e6:.2f} uS is not negative at {where}")
    if -g >= gm3:
        raise SizingError(f"G sign: |G| = {-g * 1e6:.2f} uS reaches gm3 = {gm3 * 1e6:.2f} uS at {where}, so the cell latches")


def check_startup(ctot, g, where):
    if g >= 0:
        raise SizingError(f"start-up: G = {g * 1e6:.2f} uS gives no growth at {where}")
    tau = ctot / -g
    if tau > STARTUP_TAU:
        raise SizingError(f"start-up: Ctot / |G| is {tau * 1e9:.1f} ns at {where}, over {STARTUP_TAU * 1e9:.0f} ns")
    return tau


def check_headroom(point, where):
    if not point.tail_ratio >= 1:
        raise SizingError(f"headroom: the tail node at {point.vtail:.3f} V is below the tail's "
                          f"2 ID / gm of {point.vtail / point.tail_ratio:.3f} V at {where}")


def check_range(ibias_min, ibias_max):
    if not 0 < ibias_min <= ibias_max:
        raise SizingError(f"bias range: IBIAS_min {ibias_min:g} A and IBIAS_max {ibias_max:g} A are not "
                          "positive and in order")
    if ibias_max / ibias_min > 2.5:
        raise SizingError(f"bias range: {ibias_max / ibias_min:.2f}:1 exceeds 2.5:1")


def check_predicted_swing(swing, where):
    if swing < SWING:
        raise SizingError(f"swing: the predicted {swing * 1e3:.0f} mVpp at {where} is below {SWING * 1e3:.0f} mVpp")


def check_switch(ratios):
    """RATIOS maps a corner to its on/off ratio; returns the worst corner."""
    if not ratios:
        raise SizingError("switch on/off: no corner to judge")
    worst = min(ratios, key=ratios.get)
    if not ratios[worst] >= SWITCH_RATIO_MIN:
        raise SizingError(f"switch on/off: {ratios[worst]:.1f} at {worst}, below {SWITCH_RATIO_MIN:g}")
    return worst


def check_injection(ratios):
    """RATIOS maps a corner to the pass device's conductance over the
    source's parallel conductance; returns the worst corner."""
    if not ratios:
        raise SizingError("injection: no corner to judge")
    worst = min(ratios, key=ratios.get)
    if not ratios[worst] >= INJECTION_RATIO_MIN:
        raise SizingError(f"injection: the pass device gives {ratios[worst]:.1f} times the source conductance "
                          f"at {worst}, below {INJECTION_RATIO_MIN:g}")
    return worst


def injection_conductance(corner, design, level):
    table = corner.passes
    if design.injection_type not in ("nmos", "pmos"):
        raise SizingError(f"injection device must be nmos or pmos, got '{design.injection_type}'")
    if abs(design.injection_l - table.length) > 1e-9:
        raise SizingError(f"the pass table holds L {table.length:g} um, not {design.injection_l:g} um")
    return table.conductance(design.injection_type, level) * design.injection_width


# THE METHOD

def size(kit_name, options):
    kit = Kit(kit_name)
    settings = dict(DEFAULTS[kit_name])
    settings.update({key: value for key, value in options.items() if value is not None})
    lmin = float(Table.load(kit_name, "nmos", *TYPICAL).lengths[0])
    typical = Corner(kit_name, *TYPICAL)
    corners = {key: Corner(kit_name, *key) for key in CORNERS}
    log = []

    design = Design(
        kit=kit_name, vdd=kit.vdd, pair_w=settings.get("pair_w", 1.0),
        pair_l=settings["pair_l"], pair_fingers=2, diode_w=settings["diode_w"],
        cross_w=settings["diode_w"], load_l=settings["load_l"], load_fingers=2,
        mirror_w=settings["mirror_w"], mirror_l=settings["mirror_l"], ratio_n=settings["ratio_n"],
        injection_type=settings["injection_type"], injection_w=settings["injection_w"], injection_l=lmin,
        injection_fingers=settings["injection_fingers"], mixer_w=2.0, mixer_l=lmin, mixer_fingers=2,
        switch_density=settings.get("switch_density") or 1e-7, layout_ff=settings["layout_ff"])

    # STEP 1: pair gm/ID, from the thesis's 23 down, each with its tail
    # current for 403.5 MHz at tt and its loads split for the G target
    candidates = []
    gmids = [settings["pair_gmid"]] if settings.get("pair_gmid") else np.arange(THESIS_PAIR_GMID, 7.5, -1.0)
    for gmid in gmids:
        try:
            check_transit_frequency(typical.nmos.at_gmid("ft", gmid, design.pair_l, design.vdd / 3))
            tail = 14e-6
            for _ in range(3):
                fingers = pair_for_gmid(typical, design, gmid, tail)
                trial = dataclasses.replace(design, pair_fingers=fingers)
                trial, _ = split_loads(typical, trial, tail, settings["g_ratio"])
                tail = tail_for_frequency(typical, trial, F_TARGET)
            candidates.append((tail, gmid, trial))
            log.append(f"pair gm/ID {gmid:.0f}: {trial.pair_fingers} x {trial.pair_w} um, cross {trial.cross_w} um, "
                       f"tail {tail * 1e6:.2f} uA for 403.5 MHz")
        except (SizingError, TableError) as error:
            log.append(f"pair gm/ID {gmid:.0f}: {error}")
    if not candidates:
        raise SizingError("no pair gm/ID reaches 403.5 MHz\n  " + "\n  ".join(log))

    # STEP 2: the candidate with the least tail current that meets every bound
    checked, pair_gmid = least_tail(
        candidates, lambda design, tail_nom: check_design(design, tail_nom, typical, corners, settings, kit), log)
    checked.update(kit=kit_name, settings=settings, pair_gmid=pair_gmid, log=log)
    design = checked["design"]
    tail_nom = checked["ibias"][1] * design.ratio_n

    # PREDICTIONS
    checked["schematic"] = predict(typical, design, tail_nom, layout=False)
    checked["layout"] = predict(typical, design, tail_nom, layout=True)
    widened = dataclasses.replace(design, cross_w=snap(2 * design.cross_w))
    try:
        fault = predict(typical, widened, tail_nom)
        checked["fault_note"] = (f"about {fault.frequency / 1e6:.0f} MHz at IBIAS_nom, "
                                 f"{fault.swing * 1e3:.0f} mVpp")
    except SizingError as error:
        checked["fault_note"] = f"no prediction, {error}"
    return checked


def least_tail(candidates, accept, log):
    """CANDIDATES are (tail, pair gm/ID, design). Tries them from the least
    tail current up and returns what ACCEPT(design, tail) gives for the
    first it does not reject, with that gm/ID. Each rejection goes to LOG,
    and when all are rejected the first rejection is raised."""
    first_failure = None
    for tail_nom, pair_gmid, design in sorted(candidates, key=lambda candidate: candidate[0]):
        try:
            return accept(design, tail_nom), pair_gmid
        except (SizingError, TableError) as error:
            log.append(f"pair gm/ID {pair_gmid:.0f} rejected: {error}")
            first_failure = first_failure or error
    raise SizingError(f"{first_failure}\n  " + "\n  ".join(log))


def check_design(design, tail_nom, typical, corners, settings, kit):
    """Every bound of the plan on one sized design; returns the design with
    its tail mirror and replica and the figures of each bound, or raises
    SizingError naming the first bound missed."""
    # a nominal bias from a characterisation run is the carrier
    if settings.get("ibias_nom"):
        tail_nom = settings["ibias_nom"] * design.ratio_n
    point = operating_point(typical, design, tail_nom)
    swing_bound = check_swing(tail_nom, F_TARGET, point.ctot)

    # REPLICA AND SWITCH
    load_width = design.diode_width + design.cross_width
    vcm = {key: operating_point(corner, design, tail_nom).vcm for key, corner in corners.items()}
    density = settings.get("switch_density") or choose_switch_density(corners, design, vcm, settings["switch_ratio"])
    design = dataclasses.replace(design, switch_density=density)
    replica_current, replica_w, copies = replica_devices(design, tail_nom / 2 / load_width, kit.rule("w_min"))
    design = dataclasses.replace(design, switch_density=replica_current / copies / design.mixer_width)
    switch = {}
    for key, corner in corners.items():
        vswitch, vgs = replica(corner, design, vcm[key])
        top, bottom = switch_ratio(corner, design, vgs)
        switch[key] = dict(vcm=vcm[key], vswitch=vswitch, top=top, bottom=bottom, ratio=top / bottom)
    check_switch({corner_name(key): values["ratio"] for key, values in switch.items()})

    # INJECTION PASS DEVICE
    source = 1 / INJECTION_R
    injection = {}
    for key, corner in corners.items():
        conductance = injection_conductance(corner, design, vcm[key])
        injection[key] = dict(conductance=conductance, ratio=conductance / source)
    check_injection({corner_name(key): values["ratio"] for key, values in injection.items()})

    # BIAS RANGE
    # from the corner spread, 10 % beyond the predicted ends, unless given
    # from a characterisation run
    ends = {}
    ibias_min, ibias_max = settings.get("ibias_min"), settings.get("ibias_max")
    if not (ibias_min and ibias_max):
        for key, corner in corners.items():
            ends[key] = (tail_for_frequency(corner, design, F_LOW), tail_for_frequency(corner, design, F_HIGH))
        spread_min, spread_max = bias_ends(ends, design.ratio_n)
        ibias_min = ibias_min or spread_min
        ibias_max = ibias_max or spread_max
    ibias_nom = settings.get("ibias_nom") or tail_nom / design.ratio_n
    check_range(ibias_min, ibias_max)

    # TAIL MIRROR
    # from the thesis's gm/ID 20 upward until its drain keeps 2 ID / gm at
    # every corner and both ends of the range
    tail_gmid = THESIS_TAIL_GMID
    while True:
        density_tail = typical.nmos.at_gmid("id_w", tail_gmid, design.mirror_l, design.vdd / 3) / typical.nmos.width
        mirror_w = max(snap(tail_nom / density_tail / (2 * design.ratio_n)), float(settings["mirror_w_min"]))
        trial = dataclasses.replace(design, mirror_w=mirror_w)
        try:
            for key, corner in corners.items():
                for bias, end in ((ibias_min, "IBIAS_min"), (ibias_max, "IBIAS_max")):
                    check_headroom(operating_point(corner, trial, bias * design.ratio_n),
                                   f"{corner_name(key)} and {end}")
            break
        except (SizingError, TableError):
            if tail_gmid >= THESIS_TAIL_GMID + 6:
                raise
            tail_gmid += 1.0
    design = trial

    # G SIGN, START-UP AND SWING AT BOTH ENDS
    checks = {}
    for key, corner in corners.items():
        where = corner_name(key)
        low = predict(corner, design, ibias_min * design.ratio_n)
        high = predict(corner, design, ibias_max * design.ratio_n)
        check_sign(high.point.g, high.point.gm3, where + " and IBIAS_max")
        check_sign(low.point.g, low.point.gm3, where + " and IBIAS_min")
        tau = check_startup(low.point.ctot, low.point.g, where + " and IBIAS_min")
        check_predicted_swing(low.swing, where + " and IBIAS_min")
        check_predicted_swing(high.swing, where + " and IBIAS_max")
        checks[key] = (low, high, tau)

    # POWER AT THE CARRIER
    # A carrier bias from the characterisation run at tt 37 C takes the place
    # of the prediction at tt 25 C and tt 45 C.
    carrier = {}
    for key in CARRIER:
        corner = corners[key]
        if settings.get("ibias_carrier"):
            tail = settings["ibias_carrier"] * design.ratio_n
        else:
            tail = tail_for_frequency(corner, design, F_TARGET)
        point = operating_point(corner, design, tail)
        carrier[key] = (tail / design.ratio_n, supply_power(design.vdd, tail / design.ratio_n, design.ratio_n,
                                                            point.mirror_ratio))
    power = check_power(carrier_power(carrier), settings["power_limit"])

    return dict(design=design, swing_bound=swing_bound, power=power, carrier=carrier,
                ibias=(ibias_min, ibias_nom, ibias_max), ends=ends, checks=checks, tail_gmid=tail_gmid,
                switch=switch, injection=injection, replica=(replica_current, replica_w, copies),
                point=operating_point(typical, design, ibias_nom * design.ratio_n), tail_nom=ibias_nom * design.ratio_n)


def bias_ends(ends, ratio_n):
    """IBIAS 10 % below the least tail current for F_LOW and 10 % above the
    greatest for F_HIGH. ENDS maps a corner to those two tail currents."""
    ibias_min = 0.9 * min(low for low, _ in ends.values()) / ratio_n
    ibias_max = 1.1 * max(high for _, high in ends.values()) / ratio_n
    return ibias_min, ibias_max


def carrier_power(carrier):
    """The greater supply power of the carrier corners. CARRIER maps a
    corner to its IBIAS and power."""
    return max(value[1] for value in carrier.values())


def corner_name(key):
    return f"{key[0]} {key[1]} C"


# OUTPUT

def write_sizes(result, command):
    design = result["design"]
    ibias_min, ibias_nom, ibias_max = result["ibias"]
    replica_current, replica_w, copies = result["replica"]
    settings = result["settings"]
    lines = [
        f"# Generated by sizing/maneatis.py; do not edit. Command: {command}",
        f"set ::kit {design.kit}",
        f"set ::vdd {design.vdd:g}",
        "",
        "# PAIR M3 M6 (finger width and length in um, fingers per device)",
        f"set ::pair_w {design.pair_w:g}",
        f"set ::pair_l {design.pair_l:g}",
        f"set ::pair_fingers {design.pair_fingers}",
        "",
        "# DIODE LOADS M1 M4",
        f"set ::diode_w {design.diode_w:g}",
        f"set ::diode_l {design.load_l:g}",
        f"set ::diode_fingers {design.load_fingers}",
        "",
        "# CROSS LOADS M2 M5",
        f"set ::cross_w {design.cross_w:g}",
        f"set ::cross_l {design.load_l:g}",
        f"set ::cross_fingers {design.load_fingers}",
        "",
        "# TAIL MIRROR M7 (reference half and output, ratio 1:2N)",
        f"set ::mirror_ratio {design.ratio_n}",
        f"set ::mirror_w {design.mirror_w:g}",
        f"set ::mirror_l {design.mirror_l:g}",
        "set ::mirror_reference_fingers 1",
        f"set ::mirror_output_fingers {2 * design.ratio_n}",
        "",
        "# INJECTION PASS DEVICES AND Q DUMMIES",
        f"set ::injection_type {design.injection_type}",
        f"set ::injection_w {design.injection_w:g}",
        f"set ::injection_l {design.injection_l:g}",
        f"set ::injection_fingers {design.injection_fingers}",
        "",
    ]
    if design.injection_type == "nmos":
        lines += [
            "# INJECTION ENABLE INVERTER",
            f"set ::inverter_nmos_w {settings['inverter_nmos_w']:g}",
            f"set ::inverter_pmos_w {settings['inverter_pmos_w']:g}",
            f"set ::inverter_l {design.injection_l:g}",
            "",
        ]
    lines += [
        "# INJECTION SOURCE NETWORK, EACH SIDE",
        f"set ::injection_r {INJECTION_R:g}",
        f"set ::injection_c {INJECTION_C:g}",
        "",
        "# MIXER SWITCH LOAD OF THE BENCHES",
        f"set ::mixer_w {design.mixer_w:g}",
        f"set ::mixer_l {design.mixer_l:g}",
        f"set ::mixer_fingers {design.mixer_fingers}",
        "",
        "# MIXER-SWITCH BIAS REPLICA OF THE BENCHES (densities in A/um)",
        f"set ::replica_load_density {result['tail_nom'] / 2 / (design.diode_width + design.cross_width):.4g}",
        f"set ::replica_switch_density {design.switch_density:.4g}",
        f"set ::replica_current {replica_current:.4g}",
        f"set ::replica_load_w {replica_w:g}",
        f"set ::replica_load_l {design.load_l:g}",
        "set ::replica_load_fingers 1",
        f"set ::replica_switch_copies {copies}",
        "",
        "# BIAS RANGE (A)",
        f"set ::ibias_min {ibias_min:.4g}",
        f"set ::ibias_nom {ibias_nom:.4g}",
        f"set ::ibias_max {ibias_max:.4g}",
        "",
        "# DECAP FILLER (NMOS gate on VDD)",
        f"set ::decap_w {settings['decap_w']:g}",
        f"set ::decap_l {settings['decap_l']:g}",
        f"set ::decap_fingers {settings['decap_fingers']}",
        f"set ::decap_count {settings['decap_count']}",
        "",
        "# PREDICTIONS AT TT 27 C AND IBIAS_NOM (Hz, V peak-to-peak)",
        f"set ::predicted_f_schematic {result['schematic'].frequency:.5g}",
        f"set ::predicted_f_layout {result['layout'].frequency:.5g}",
        f"set ::predicted_swing_schematic {result['schematic'].swing:.4g}",
        f"set ::predicted_swing_layout {result['layout'].swing:.4g}",
    ]
    path = ROOT / "design" / design.kit / "sizes.tcl"
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Maneatis VCO sizing from the gm/ID tables")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--g-ratio", type=float, help="G target as a share of gm3, negative G")
    parser.add_argument("--layout-ff", type=float, default=15.0, help="layout capacitance per node, fF")
    parser.add_argument("--pair-w", type=float, default=1.0, help="pair finger width, um")
    parser.add_argument("--pair-gmid", type=float, help="pair gm/ID instead of the search")
    parser.add_argument("--load-l", type=float)
    parser.add_argument("--diode-w", type=float)
    parser.add_argument("--ratio-n", type=int)
    parser.add_argument("--mirror-l", type=float)
    parser.add_argument("--power-limit", type=float, help="W, the specification's limit")
    parser.add_argument("--mirror-w-min", type=float, default=0.5)
    parser.add_argument("--injection-type", choices=("nmos", "pmos"))
    parser.add_argument("--injection-w", type=float, help="finger width, um")
    parser.add_argument("--injection-fingers", type=int)
    parser.add_argument("--inverter-nmos-w", type=float, default=0.42)
    parser.add_argument("--inverter-pmos-w", type=float, default=0.84)
    parser.add_argument("--switch-ratio", type=float, help="on/off ratio that the replica density aims at")
    parser.add_argument("--switch-density", type=float, help="replica NMOS density instead of the search, A/um")
    parser.add_argument("--decap-w", type=float, default=5.0)
    parser.add_argument("--decap-l", type=float, default=5.0)
    parser.add_argument("--decap-fingers", type=int, default=4)
    parser.add_argument("--decap-count", type=int, default=4)
    parser.add_argument("--ibias-min", type=float, help="A, from a characterisation run")
    parser.add_argument("--ibias-nom", type=float, help="A, from a characterisation run")
    parser.add_argument("--ibias-max", type=float, help="A, from a characterisation run")
    parser.add_argument("--ibias-carrier", type=float, help="A for 403.5 MHz at tt 37 C, from a characterisation run")
    parser.add_argument("--dry-run", action="store_true", help="print, write nothing")
    arguments = parser.parse_args(argv)
    if arguments.kit not in DEFAULTS:
        Kit(arguments.kit)
        raise SizingError(f"no sizing defaults for kit '{arguments.kit}'")
    options = {key: value for key, value in vars(arguments).items() if key not in ("kit", "dry_run")}
    result = size(arguments.kit, options)
    command = "python3 sizing/maneatis.py " + " ".join(shlex.quote(word) for word in (argv or sys.argv[1:]))
    print_summary(result)
    if not arguments.dry_run:
        print(f"wrote {write_sizes(result, command).relative_to(ROOT)}")
        from sizing.report import write_report
        print(f"wrote {write_report(result, command).relative_to(ROOT)}")
    return result


def print_summary(result):
    design, point = result["design"], result["point"]
    ibias_min, ibias_nom, ibias_max = result["ibias"]
    schematic, layout = result["schematic"], result["layout"]
    print(f"{result['kit']}: pair gm/ID {result['pair_gmid']:.1f}, {design.pair_fingers} x {design.pair_w} um, "
          f"loads {design.diode_w}/{design.cross_w} um x {design.load_fingers}, tail {result['tail_nom'] * 1e6:.2f} uA, "
          f"mirror {design.mirror_w} um x {2 * design.ratio_n}")
    print(f"  Ctot {point.ctot * 1e15:.1f} fF, G/gm3 {point.g / point.gm3:.3f}, swing bound {result['swing_bound'] * 1e3:.0f} mVpp, "
          f"carrier power {result['power'] * 1e6:.1f} uW")
    print(f"  IBIAS {ibias_min * 1e6:.3f} / {ibias_nom * 1e6:.3f} / {ibias_max * 1e6:.3f} uA")
    print(f"  schematic {schematic.frequency / 1e6:.1f} MHz {schematic.swing * 1e3:.0f} mVpp, "
          f"layout {layout.frequency / 1e6:.1f} MHz {layout.swing * 1e3:.0f} mVpp")
    worst = min(result["switch"].values(), key=lambda values: values["ratio"])
    print(f"  switch density {design.switch_density * 1e6:.4g} uA/um, worst on/off {worst['ratio']:.1f}; "
          f"injection worst {min(value['ratio'] for value in result['injection'].values()):.1f} times the source")
    print(f"  cross-coupled widened two-fold: {result['fault_note']}")


if __name__ == "__main__":
    try:
        main()
    except (SizingError, KitError, TableError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        sys.exit(1)
