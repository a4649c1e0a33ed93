import argparse
import dataclasses
import math
import pathlib
import shlex
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit, KitError  # noqa: E402
from gmid.lookup import Table, TableError  # noqa: E402

CORNERS = [("tt", 25), ("tt", 45), ("ss", 25), ("ss", 45), ("ff", 25), ("ff", 45)]
TYPICAL = ("tt", 27)
F_TARGET = 403.5e6
F_LOW = 401e6
F_HIGH = 406e6
SWING = 0.300                    # differential peak-to-peak, V
STARTUP_TAU = 60e-9              # Ctot / |G| at the weakest corner and IBIAS_min
THESIS_PAIR_GMID = 23.0
THESIS_TAIL_GMID = 20.0
GRID = 0.005

# Per-kit starting choices; each is an option of the command.
DEFAULTS = {
    "sky130": dict(power_limit=60e-6, pair_l=0.15, load_l=0.20, mirror_l=0.50, diode_w=0.50,
                   mirror_w=1.0, injection_w=1.0, mixer_cm=0.0, g_ratio=0.075, ratio_n=12),
    "sg13g2": dict(power_limit=40e-6, pair_l=0.13, load_l=0.26, mirror_l=1.00, diode_w=0.30,
                   mirror_w=1.0, injection_w=1.0, mixer_cm=0.20, g_ratio=0.035, ratio_n=12),
}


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
    injection_w: float
    injection_l: float
    mixer_w: float
    mixer_l: float
    mixer_fingers: int
    mixer_cm: float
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


class Corner:
    """The NMOS and PMOS tables of one corner, read per um of width."""

    def __init__(self, kit, process, temperature):
        self.process = process
        self.temperature = temperature
        self.nmos = Table.load(kit, "nmos", process, temperature)
        self.pmos = Table.load(kit, "pmos", process, temperature)

    def per_um(self, table, quantity, length, vds, vgs):
        return table.value(quantity, length, vds, vgs) / table.width

    def vgs_for(self, table, length, density, vds=None):
        """VGS at which ID/W equals DENSITY; VDS = VGS when vds is None."""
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
    gm3: float
    gds3: float
    gm1: float
    gm2: float
    gds_loads: float
    g: float
    capacitances: dict
    ctot: float
    gm_large: float
    tail_ratio: float
    mirror_ratio: float

    @property
    def f_large(self):
        return self.gm_large / (2 * math.pi * self.ctot)

    @property
    def f_small(self):
        return math.sqrt(max(self.gm3 ** 2 - self.g ** 2, 0.0)) / (2 * math.pi * self.ctot)


def pair_current_curve(corner, design, vds):
    """ID of one pair device against VGS at drain-source voltage VDS."""
    table = corner.nmos
    current = table.curve("id_w", design.pair_l, vds)[1:] * design.pair_width
    return table.vgs[1:], current


def large_signal_gm(vgs, current, tail, amplitude, samples=64):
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

    angles = (np.arange(samples) + 0.5) * 2 * math.pi / samples
    difference = np.array([steer(amplitude * math.sin(angle)) for angle in angles])
    fundamental = 2 * np.mean(difference * np.sin(angles))
    return fundamental / amplitude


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
        raise SizingError(f"no headroom at {corner.process} {corner.temperature} C: the tail node sits at {vtail:.3f} V")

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
    mixer_gate = corner.per_um(nmos, "cgg", design.mixer_l, 0.0, vcm - design.mixer_cm) \
        * design.mixer_w * design.mixer_fingers * 2
    injection = corner.per_um(pmos, "cdd", design.injection_l, vsg, 0.0) * design.injection_w
    capacitances = {
        "pair drain": n("cdd", vgs3, vgs3),
        "next pair gate": n("cgg", vgs3, vgs3),
        "diode": p("cgg", design.diode_width) + p("cdd", design.diode_width) - 2 * p("cgd", design.diode_width),
        "cross drain": p("cdd", design.cross_width),
        "cross gate": p("cgg", design.cross_width),
        "cross Miller": 2 * cgd_cross,
        "mixer gates": mixer_gate,
        "injection switch": injection,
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

    vgs, current = pair_current_curve(corner, design, vgs3)
    gm_large = large_signal_gm(vgs, current, tail, SWING / 2)
    return Point(tail, vcm, vsg, vgs3, vtail, gm3, gds3, gm1, gm2, gds_loads, g,
                 capacitances, ctot, gm_large, tail_ratio, mirror_ratio)


def tail_for_frequency(corner, design, frequency, layout=True, low=1e-6):
    """Tail current of one cell at which the large-signal frequency is FREQUENCY."""
    def frequency_at(tail):
        return operating_point(corner, design, tail, layout).f_large

    high = low
    while True:
        high *= 1.25
        try:
            if frequency_at(high) >= frequency:
                break
        except SizingError as error:
            raise SizingError(f"{frequency / 1e6:.1f} MHz is out of reach at {corner.process} "
                              f"{corner.temperature} C: {error}") from error
        low = high
    for _ in range(24):
        middle = math.sqrt(low * high)
        if frequency_at(middle) < frequency:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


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


# BOUNDS

def check_swing(tail, frequency, ctot):
    bound = 4 * tail / (math.pi ** 2 * frequency * ctot)
    if bound < SWING:
        raise SizingError(f"swing bound: 4 IT / (pi^2 f Ctot) is {bound * 1e3:.1f} mVpp, "
                          f"below {SWING * 1e3:.0f} mVpp")
    return bound


def check_power(vdd, ibias, ratio_n, mirror_ratio, limit):
    supply = ibias * (1 + 2 * ratio_n * mirror_ratio)
    power = vdd * supply
    if power > limit:
        raise SizingError(f"power bound: {power * 1e6:.1f} uW at 403.5 MHz, over {limit * 1e6:.0f} uW")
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
    if point.tail_ratio < 1:
        raise SizingError(f"headroom: the tail node at {point.vtail:.3f} V is below the tail's "
                          f"2 ID / gm of {point.vtail / point.tail_ratio:.3f} V at {where}")


# THE METHOD

def size(kit_name, options):
    kit = Kit(kit_name)
    defaults = dict(DEFAULTS[kit_name])
    defaults.update({key: value for key, value in options.items() if value is not None})
    settings = defaults
    lmin = float(Table.load(kit_name, "nmos", *TYPICAL).lengths[0])
    typical = Corner(kit_name, *TYPICAL)
    corners = {(process, temperature): Corner(kit_name, process, temperature) for process, temperature in CORNERS}
    log = []

    design = Design(
        kit=kit_name, vdd=kit.vdd, pair_w=settings["pair_w"] if "pair_w" in settings else 1.0,
        pair_l=settings["pair_l"], pair_fingers=2, diode_w=settings["diode_w"],
        cross_w=settings["diode_w"], load_l=settings["load_l"], load_fingers=2,
        mirror_w=settings["mirror_w"], mirror_l=settings["mirror_l"], ratio_n=settings["ratio_n"],
        injection_w=settings["injection_w"], injection_l=lmin, mixer_w=2.0, mixer_l=lmin,
        mixer_fingers=2, mixer_cm=settings["mixer_cm"], layout_ff=settings["layout_ff"])

    # STEP 1: pair gm/ID, from the thesis's 23 down, each with its tail
    # current for 403.5 MHz at tt and its loads split for the G target
    candidates = []
    gmid = THESIS_PAIR_GMID
    while gmid >= 8.0:
        try:
            ft = typical.nmos.at_gmid("ft", gmid, design.pair_l, design.vdd / 3)
            if ft < 5 * F_TARGET:
                raise SizingError(f"fT is {ft / 1e9:.2f} GHz, under 5 fosc")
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
        gmid -= 1.0
    if not candidates:
        raise SizingError("no pair gm/ID from 23 down to 8 reaches 403.5 MHz")

    # STEP 2: the candidate with the least tail current that meets every bound
    first_failure = None
    analytic = {key: value for key, value in settings.items() if not key.startswith("ibias_")}
    if settings.get("pair_gmid"):
        candidates = [candidate for candidate in candidates if candidate[1] == settings["pair_gmid"]]
        if not candidates:
            raise SizingError(f"the pair gm/ID {settings['pair_gmid']:g} set by hand reaches no design")
    for tail_nom, pair_gmid, design in sorted(candidates, key=lambda candidate: candidate[0]):
        try:
            checked = check_design(design, tail_nom, typical, corners, analytic)
            break
        except SizingError as error:
            log.append(f"pair gm/ID {pair_gmid:.0f} rejected: {error}")
            first_failure = first_failure or error
    else:
        raise SizingError(f"{first_failure}\n  " + "\n  ".join(log))
    if any(settings.get(key) for key in ("ibias_min", "ibias_nom", "ibias_max")):
        checked = check_design(checked[0], tail_nom, typical, corners, settings)
    design, swing_bound, power, ibias, ends, checks, tail_gmid = checked
    tail_nom = ibias[1] * design.ratio_n
    point = operating_point(typical, design, tail_nom)

    # PREDICTIONS
    schematic = operating_point(typical, design, tail_nom, layout=False)
    layout = operating_point(typical, design, tail_nom, layout=True)
    widened = dataclasses.replace(design, cross_w=snap(2 * design.cross_w))
    try:
        fault = operating_point(typical, widened, tail_nom)
        fault_note = fault_prediction(fault)
    except SizingError as error:
        fault, fault_note = None, f"no operating point: {error}"

    return dict(kit=kit_name, design=design, settings=settings, pair_gmid=pair_gmid,
                tail_gmid=tail_gmid, tail_nom=tail_nom, ibias=ibias,
                point=point, schematic=schematic, layout=layout, swing_bound=swing_bound,
                power=power, ends=ends, checks=checks, fault=fault, fault_note=fault_note, log=log)


def check_design(design, tail_nom, typical, corners, settings):
    """Every bound of the plan on one sized design; returns the design with
    its tail mirror, or raises SizingError naming the first bound missed."""
    # a nominal bias set by hand from a characterisation run is the carrier
    if settings.get("ibias_nom"):
        tail_nom = settings["ibias_nom"] * design.ratio_n
    point = operating_point(typical, design, tail_nom)
    swing_bound = check_swing(tail_nom, F_TARGET, point.ctot)
    power = check_power(design.vdd, tail_nom / design.ratio_n, design.ratio_n, point.mirror_ratio,
                        settings["power_limit"])

    # bias range from the corner spread, 10 % beyond the predicted ends,
    # unless set by hand from a characterisation run
    ends = {}
    for key, corner in corners.items():
        ends[key] = (tail_for_frequency(corner, design, F_LOW), tail_for_frequency(corner, design, F_HIGH))
    ibias_min = settings.get("ibias_min") or 0.9 * min(low for low, _ in ends.values()) / design.ratio_n
    ibias_max = settings.get("ibias_max") or 1.1 * max(high for _, high in ends.values()) / design.ratio_n
    ibias_nom = settings.get("ibias_nom") or tail_nom / design.ratio_n
    if ibias_max / ibias_min > 2.5:
        raise SizingError(f"bias range: {ibias_max / ibias_min:.2f}:1 exceeds 2.5:1")

    # tail mirror from the thesis's gm/ID 20 upward until its drain keeps
    # 2 ID / gm at every corner and both ends of the range
    tail_gmid = THESIS_TAIL_GMID
    while True:
        density = typical.nmos.at_gmid("id_w", tail_gmid, design.mirror_l, design.vdd / 3) / typical.nmos.width
        mirror_w = max(snap(tail_nom / density / (2 * design.ratio_n)), float(settings["mirror_w_min"]))
        trial = dataclasses.replace(design, mirror_w=mirror_w)
        try:
            for key, corner in corners.items():
                for bias, end in ((ibias_min, "IBIAS_min"), (ibias_max, "IBIAS_max")):
                    check_headroom(operating_point(corner, trial, bias * design.ratio_n),
                                   f"{key[0]} {key[1]} C and {end}")
            break
        except (SizingError, TableError):
            if tail_gmid >= THESIS_TAIL_GMID + 6:
                raise
            tail_gmid += 1.0
    design = trial

    # G sign, no latch and start-up at both ends of the range
    checks = {}
    for key, corner in corners.items():
        where = f"{key[0]} {key[1]} C"
        low = operating_point(corner, design, ibias_min * design.ratio_n)
        high = operating_point(corner, design, ibias_max * design.ratio_n)
        check_sign(high.g, high.gm3, where + " and IBIAS_max")
        check_sign(low.g, low.gm3, where + " and IBIAS_min")
        tau = check_startup(low.ctot, low.g, where + " and IBIAS_min")
        checks[key] = (low, high, tau)
    return design, swing_bound, power, (ibias_min, ibias_nom, ibias_max), ends, checks, tail_gmid


def fault_prediction(point):
    if -point.g >= point.gm3:
        return (f"|G| = {-point.g * 1e6:.1f} uS exceeds gm3 = {point.gm3 * 1e6:.1f} uS, so the cells latch "
                "and no step oscillates: the tune_steps row fails")
    frequency = point.f_large
    if abs(frequency - F_TARGET) / F_TARGET > 0.05:
        return f"about {frequency / 1e6:.0f} MHz at IBIAS_nom, outside the centre row"
    return f"about {frequency / 1e6:.0f} MHz at IBIAS_nom, inside the centre row, so no row may fail"


# OUTPUT

def write_sizes(result, command):
    design = result["design"]
    ibias_min, ibias_nom, ibias_max = result["ibias"]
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
        "# INJECTION SWITCHES AND DUMMIES (PMOS)",
        f"set ::injection_w {design.injection_w:g}",
        f"set ::injection_l {design.injection_l:g}",
        "set ::injection_fingers 1",
        "",
        "# MIXER SWITCH LOAD OF THE BENCHES",
        f"set ::mixer_w {design.mixer_w:g}",
        f"set ::mixer_l {design.mixer_l:g}",
        f"set ::mixer_fingers {design.mixer_fingers}",
        f"set ::mixer_cm {design.mixer_cm:g}",
        "",
        "# BIAS RANGE (A)",
        f"set ::ibias_min {ibias_min:.4g}",
        f"set ::ibias_nom {ibias_nom:.4g}",
        f"set ::ibias_max {ibias_max:.4g}",
        "",
        "# DECAP FILLER (NMOS gate on VDD)",
        f"set ::decap_w {result['settings']['decap_w']:g}",
        f"set ::decap_l {result['settings']['decap_l']:g}",
        f"set ::decap_fingers {result['settings']['decap_fingers']}",
        f"set ::decap_count {result['settings']['decap_count']}",
        "",
        "# PREDICTIONS AT TT 27 C AND IBIAS_NOM (Hz)",
        f"set ::predicted_f_schematic {result['schematic'].f_large:.5g}",
        f"set ::predicted_f_layout {result['layout'].f_large:.5g}",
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
    parser.add_argument("--pair-gmid", type=float, help="pair gm/ID set by hand instead of searched")
    parser.add_argument("--load-l", type=float)
    parser.add_argument("--diode-w", type=float)
    parser.add_argument("--ratio-n", type=int)
    parser.add_argument("--mirror-l", type=float)
    parser.add_argument("--power-limit", type=float)
    parser.add_argument("--mirror-w-min", type=float, default=0.5)
    parser.add_argument("--decap-w", type=float, default=5.0)
    parser.add_argument("--decap-l", type=float, default=5.0)
    parser.add_argument("--decap-fingers", type=int, default=4)
    parser.add_argument("--decap-count", type=int, default=4)
    parser.add_argument("--ibias-min", type=float, help="A, set from a characterisation run")
    parser.add_argument("--ibias-nom", type=float, help="A, set from a characterisation run")
    parser.add_argument("--ibias-max", type=float, help="A, set from a characterisation run")
    parser.add_argument("--dry-run", action="store_true", help="print, write nothing")
    arguments = parser.parse_args(argv)
    if arguments.kit not in DEFAULTS:
        Kit(arguments.kit)
        raise SizingError(f"no sizing defaults for kit '{arguments.kit}'")
    options = {
        "g_ratio": arguments.g_ratio, "layout_ff": arguments.layout_ff, "pair_w": arguments.pair_w,
        "load_l": arguments.load_l, "diode_w": arguments.diode_w, "ratio_n": arguments.ratio_n,
        "mirror_l": arguments.mirror_l, "pair_gmid": arguments.pair_gmid,
        "power_limit": arguments.power_limit, "mirror_w_min": arguments.mirror_w_min,
        "decap_w": arguments.decap_w, "decap_l": arguments.decap_l,
        "decap_fingers": arguments.decap_fingers, "decap_count": arguments.decap_count,
        "ibias_min": arguments.ibias_min, "ibias_nom": arguments.ibias_nom, "ibias_max": arguments.ibias_max,
    }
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
    print(f"{result['kit']}: pair gm/ID {result['pair_gmid']:.1f}, {design.pair_fingers} x {design.pair_w} um, "
          f"loads {design.diode_w}/{design.cross_w} um x {design.load_fingers}, tail {result['tail_nom'] * 1e6:.2f} uA, "
          f"mirror {design.mirror_w} um x {2 * design.ratio_n}")
    print(f"  Ctot {point.ctot * 1e15:.1f} fF, G/gm3 {point.g / point.gm3:.3f}, swing bound {result['swing_bound'] * 1e3:.0f} mVpp, "
          f"power {result['power'] * 1e6:.1f} uW")
    print(f"  IBIAS {ibias_min * 1e6:.3f} / {ibias_nom * 1e6:.3f} / {ibias_max * 1e6:.3f} uA, "
          f"f schematic {result['schematic'].f_large / 1e6:.1f} MHz, f layout {result['layout'].f_large / 1e6:.1f} MHz")
    print(f"  cross-coupled widened two-fold: {result['fault_note']}")


if __name__ == "__main__":
    try:
        main()
    except (SizingError, KitError, TableError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        sys.exit(1)
