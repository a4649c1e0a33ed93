import dataclasses
import math
import pathlib
import sys

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.lookup import CELL_MEASURED, CellTable, PassTable, Table, TableError  # noqa: E402

F_TARGET = 403.5e6
RELAXATION = 0.4                 # first-harmonic balance holds while G0 > -0.4 w Ctot
HEADROOM_SHARE = 0.5             # largest amplitude as a share of the room above and below the output level
CUTOFF_SHARE = 0.02              # a load carrying less than this share of its mean current is cut off
CUTOFF_TIME = 0.25               # share of the period a load may be cut off
SAMPLES = 64                     # points a period, a multiple of 4
TAIL_TOLERANCE = 1e-7            # V, periodic tail solution
CURRENT_SCALE = 1e-6             # A, scales the KCL errors of the balance
GROUPS = ("diode load", "cross-coupled loads", "pair drain", "next pair gate", "mixer gates",
          "injection switch", "layout")


class SizingError(Exception):
    pass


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
    load_density: float = 0.0    # replica PMOS diode, A per um; 0 takes the loads' own level
    replica_load_w: float = 0.0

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


# DEVICES

LOGARITHMIC = ("id", "gm", "gds")  # grow exponentially in VGS and VSB, so interpolated in their logarithm
SMALLEST = 1e-30
_SLICES = {}


def width_slice(table, finger):
    """Every quantity of TABLE at one finger width on the table's own
    (VSB, VDS, VGS) grid, the logarithmic ones as logarithms."""
    key = (str(table.path), round(finger, 6))
    if key not in _SLICES:
        vsb, vds, vgs = np.meshgrid(table.vsb, table.vds, table.vgs, indexing="ij")
        planes = {}
        for quantity in CELL_MEASURED:
            values = np.asarray(table.value(quantity, finger, vsb, vds, vgs), dtype=float)
            planes[quantity] = np.log(np.maximum(values, SMALLEST)) if quantity in LOGARITHMIC else values
        _SLICES[key] = planes
    return _SLICES[key]


@dataclasses.dataclass
class Device:
    """One device at its own finger width, read from a cell table and
    scaled to its whole width. Voltages are magnitudes, as the tables hold
    them, and a gate below its source reads as a gate on its source. The
    table is sliced at the finger width once, so a call interpolates in
    VSB, VDS and VGS only."""
    table: CellTable
    finger: float
    width: float

    def __post_init__(self):
        self.table.value("id", self.finger, 0.0, 0.0, 0.0)
        self._planes = width_slice(self.table, self.finger)
        self._axes = []
        for name, axis in (("VSB", self.table.vsb), ("VDS", self.table.vds), ("VGS", self.table.vgs)):
            step = (axis[-1] - axis[0]) / (len(axis) - 1)
            uniform = bool(np.allclose(np.diff(axis), step, rtol=0, atol=1e-9))
            self._axes.append((name, axis, float(axis[0]), float(axis[-1]), step if uniform else None))

    def _locate(self, axis, values):
        name, points, low, high, step = axis
        if not (values.min() >= low - 1e-9 and values.max() <= high + 1e-9):
            bad = values[~((values >= low - 1e-9) & (values <= high + 1e-9))].flat[0]
            raise TableError(f"{name} {bad:g} is outside the table ({low:g} to {high:g}) of {self.table.path.name}")
        if step is not None:
            position = (values - low) / step
            index = np.minimum(np.maximum(position.astype(int), 0), len(points) - 2)
            return index, position - index
        values = np.clip(values, low, high)
        index = np.minimum(np.searchsorted(points, values, side="right") - 1, len(points) - 2)
        return index, (values - points[index]) / (points[index + 1] - points[index])

    def values(self, quantities, vgs, vds, vsb=0.0):
        """Each of QUANTITIES at (VGS, VDS, VSB), scaled to the whole width."""
        vgs, vds, vsb = np.broadcast_arrays(np.clip(np.asarray(vgs, dtype=float), 0.0, None),
                                            np.asarray(vds, dtype=float), np.asarray(vsb, dtype=float))
        (i, x), (j, y), (k, z) = (self._locate(axis, values) for axis, values in zip(self._axes, (vsb, vds, vgs)))
        results = []
        for quantity in quantities:
            if quantity == "gmid":
                results.append(self.values(("gm",), vgs, vds, vsb)[0] / self.values(("id",), vgs, vds, vsb)[0])
                continue
            plane = self._planes["id" if quantity == "id_w" else quantity]

            # VSB and VGS first, then linear in VDS, where the current starts from zero
            def sheet(jj):
                return ((1 - x) * ((1 - z) * plane[i, jj, k] + z * plane[i, jj, k + 1])
                        + x * ((1 - z) * plane[i + 1, jj, k] + z * plane[i + 1, jj, k + 1]))

            low, high = sheet(j), sheet(j + 1)
            if quantity in LOGARITHMIC:
                low, high = np.exp(low), np.exp(high)
            value = (1 - y) * low + y * high
            results.append(value if quantity == "id_w" else value * self.width)
        return results

    def __call__(self, quantity, vgs, vds, vsb=0.0):
        return self.values((quantity,), vgs, vds, vsb)[0]


class Corner:
    """The tables of one corner: the 2 um tables for gm/ID, the cell tables
    at the cells' own geometry and the pass-device tables."""

    def __init__(self, kit, process, temperature):
        self.kit = kit
        self.process = process
        self.temperature = temperature
        self.nmos = Table.load(kit, "nmos", process, temperature)
        self.pmos = Table.load(kit, "pmos", process, temperature)
        self.passes = PassTable.load(kit, process, temperature)
        self._cells = {}

    @property
    def name(self):
        return f"{self.process} {self.temperature:g} C"

    def cell(self, device, length):
        key = (device, round(length, 4))
        if key not in self._cells:
            self._cells[key] = CellTable.load(self.kit, device, length, self.process, self.temperature)
        return self._cells[key]

    def devices(self, design):
        nmos = lambda length, finger, width: Device(self.cell("nmos", length), finger, width)  # noqa: E731
        pmos = lambda length, finger, width: Device(self.cell("pmos", length), finger, width)  # noqa: E731
        return dict(
            pair=nmos(design.pair_l, design.pair_w, design.pair_width),
            diode=pmos(design.load_l, design.diode_w, design.diode_width),
            cross=pmos(design.load_l, design.cross_w, design.cross_width),
            tail=nmos(design.mirror_l, design.mirror_w, 2 * design.ratio_n * design.mirror_w),
            reference=nmos(design.mirror_l, design.mirror_w, design.mirror_w),
            mixer=nmos(design.mixer_l, design.mixer_w, design.mixer_width),
            replica_load=pmos(design.load_l, design.replica_load_w or design.diode_w, 1.0),
        )


def solve(function, low, high, what):
    """Root of FUNCTION between LOW and HIGH, or SizingError naming WHAT."""
    try:
        a, b = function(low), function(high)
    except TableError as error:
        raise SizingError(f"{what}: {error}") from error
    if not (np.isfinite(a) and np.isfinite(b)) or a * b > 0:
        raise SizingError(f"{what}: no solution between {low:.3f} and {high:.3f}")
    return brentq(function, low, high, xtol=1e-7)


def diode_voltage(device, current, vsb=0.0):
    """VGS of a diode-connected DEVICE carrying CURRENT, between the first
    VGS step above zero and the top of its table."""
    if not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
        raise SizingError(f"a diode current must be a positive number, got {current!r}")
    low, high = float(device.table.vgs[1]), float(device.table.vgs[-1])
    what = f"{device.table.model} of {device.finger:g} um at L {device.table.length:g} um"
    if float(device("id", high, high, vsb)) < current:
        raise SizingError(f"{what} cannot carry {current * 1e6:.3g} uA")
    if float(device("id", low, low, vsb)) > current:
        raise SizingError(f"{what} leaks more than {current * 1e6:.3g} uA")
    return brentq(lambda v: float(device("id", v, v, vsb)) - current, low, high, xtol=1e-7)


# OPERATING POINT

@dataclasses.dataclass
class Point:
    tail: float
    vcm: float
    vsg: float
    vgs3: float
    vtail: float
    vswitch: float
    vgs_switch: float
    gm3: float
    gds3: float
    gm1: float
    gm2: float
    gds_loads: float
    g: float
    capacitances: dict
    ctot: float
    mirror_ratio: float
    tail_saturation: float

    @property
    def f_small(self):
        """The thesis's small-signal figure, gm3 / (2 pi Ctot)."""
        return self.gm3 / (2 * math.pi * self.ctot)

    @property
    def tail_ratio(self):
        return self.vtail / self.tail_saturation


def replica(corner, design, vcm):
    """Mixer-switch source and drain level under the replica's NMOS diode,
    whose gate sits at the output level VCM and whose source sits above the
    body, and the switch's VGS there."""
    mixer = corner.devices(design)["mixer"]
    current = design.switch_density * mixer.width

    def error(level):
        return vcm - diode_voltage(mixer, current, level) - level

    top = min(vcm, float(mixer.table.vsb[-1]))
    level = solve(error, 0.0, top, f"the replica's switch level at {corner.name}")
    return level, vcm - level


def replica_level(corner, design, fallback):
    """Output level that the replica's PMOS diode gives, or FALLBACK when
    the design has no replica density."""
    if not design.load_density:
        return fallback
    load = corner.devices(design)["replica_load"]
    return design.vdd - diode_voltage(load, design.load_density)


def mirror_reference(corner, design, ibias):
    """Gate voltage of the tail mirrors, each reference half carrying IBIAS / 2."""
    return diode_voltage(corner.devices(design)["reference"], ibias / 2)


def operating_point(corner, design, tail, layout=True):
    """Small-signal point of one cell at tail current TAIL, with both
    outputs at their common level. The pair's sources sit on the tail node,
    so its table is read at VSB = tail node."""
    devices = corner.devices(design)
    pair, diode, cross, mixer = devices["pair"], devices["diode"], devices["cross"], devices["mixer"]
    half = tail / 2

    # loads carry half the tail at VSD = VSG
    def loads(vsg):
        return float(diode("id", vsg, vsg) + cross("id", vsg, vsg)) - half

    top = float(diode.table.vgs[-1])
    if loads(top) < 0:
        raise SizingError(f"the loads cannot carry {half * 1e6:.3g} uA at {corner.name}")
    vsg = solve(loads, 0.01, top, f"the loads at {corner.name}")
    vcm = design.vdd - vsg

    # tail node where the pair carries half the tail each
    def pair_error(vtail):
        return float(pair("id", vcm - vtail, vcm - vtail, vtail)) - half

    top = min(vcm - 0.02, float(pair.table.vsb[-1]))
    try:
        vtail = solve(pair_error, 0.0, top, f"the tail node at {corner.name}")
    except SizingError as error:
        raise SizingError(f"no headroom at {corner.name}: {error}") from error
    vgs3 = vcm - vtail
    vswitch, vgs_switch = replica(corner, design, replica_level(corner, design, vcm))

    def at_pair(quantity):
        return float(pair(quantity, vgs3, vgs3, vtail))

    def at_loads(device, quantity):
        return float(device(quantity, vsg, vsg))

    gm3, gds3 = at_pair("gm"), at_pair("gds")
    gm1, gm2 = at_loads(diode, "gm"), at_loads(cross, "gm")
    gds_loads = at_loads(diode, "gds") + at_loads(cross, "gds")
    g = gm1 - gm2 + gds_loads + gds3

    # NODE CAPACITANCE
    # The diode's gate-drain capacitance is shorted. The cross-coupled
    # pair's sees the opposite node, so it counts once more for each device.
    capacitances = {
        "pair drain": at_pair("cdd"),
        "next pair gate": at_pair("cgg"),
        "diode": at_loads(diode, "cgg") + at_loads(diode, "cdd") - 2 * at_loads(diode, "cgd"),
        "cross drain": at_loads(cross, "cdd"),
        "cross gate": at_loads(cross, "cgg"),
        "cross Miller": 2 * at_loads(cross, "cgd"),
        "mixer gates": 2 * float(mixer("cgg", vgs_switch, 0.0, vswitch)),
        "injection switch": injection_capacitance(corner, design, vcm),
        "layout": design.layout_ff * 1e-15 if layout else 0.0,
    }
    ctot = sum(capacitances.values())

    # The tail stays in saturation while its drain sits above 2 ID / gm,
    # about 4 kT/q in weak inversion and the overdrive in strong inversion.
    tail_device, reference = devices["tail"], devices["reference"]
    vgs7 = diode_voltage(reference, tail / (2 * design.ratio_n))
    middle = float(tail_device.table.vds[-1]) / 2
    saturation = 2 / float(tail_device.table.value("gmid", tail_device.finger, 0.0, middle, vgs7))
    mirror_ratio = float(tail_device("id", vgs7, vtail)) / tail

    return Point(tail, vcm, vsg, vgs3, vtail, vswitch, vgs_switch, gm3, gds3, gm1, gm2, gds_loads, g,
                 capacitances, ctot, mirror_ratio, saturation)


def injection_capacitance(corner, design, level):
    """Off-state drain capacitance of the injection device on an output at
    LEVEL, from the 2 um table at the device's length."""
    if design.injection_type == "pmos":
        value = corner.pmos.value("cdd", design.injection_l, design.vdd - level, 0.0)
        return value / corner.pmos.width * design.injection_width
    if design.injection_type == "nmos":
        value = corner.nmos.value("cdd", design.injection_l, level, 0.0)
        return value / corner.nmos.width * design.injection_width
    raise SizingError(f"injection device must be nmos or pmos, got '{design.injection_type}'")


# THE RING OVER ONE PERIOD

def angles(samples=SAMPLES):
    return np.arange(samples) * 2 * math.pi / samples


def derivative(wave):
    """d/dtheta of a periodic wave sampled evenly over one period."""
    samples = len(wave)
    spectrum = np.fft.rfft(wave) * 1j * np.arange(samples // 2 + 1)
    if samples % 2 == 0:
        spectrum[-1] = 0
    return np.fft.irfft(spectrum, samples)


_MATRICES = {}


def derivative_matrix(samples):
    if samples not in _MATRICES:
        _MATRICES[samples] = np.stack([derivative(row) for row in np.eye(samples)], axis=1)
    return _MATRICES[samples]


def fundamental(wave, sine, cosine):
    """In-phase and quadrature parts of WAVE's fundamental."""
    return 2 * float(np.mean(wave * sine)), 2 * float(np.mean(wave * cosine))


@dataclasses.dataclass
class Cell:
    """What the balance needs of one corner and bias: the devices at their
    own widths, the tail mirror's gate, the switch level, the fixed
    capacitances on an output and the starting point."""
    devices: dict
    vdd: float
    vgs_tail: float
    vswitch: float
    injection: float             # F on each output
    layout: float                # F on each output
    common: float                # F from one output to AC ground at small signal
    vcm: float                   # output level at small signal
    vtail: float                 # tail node at small signal
    tail_limit: float            # highest tail node that the tables hold
    name: str


def cell_at(corner, design, ibias, layout=True):
    point = operating_point(corner, design, design.ratio_n * ibias, layout)
    return Cell(devices=corner.devices(design), vdd=design.vdd, vgs_tail=mirror_reference(corner, design, ibias),
                vswitch=point.vswitch, injection=point.capacitances["injection switch"],
                layout=point.capacitances["layout"], common=point.ctot - point.capacitances["cross Miller"],
                vcm=point.vcm, vtail=point.vtail,
                tail_limit=float(corner.cell("nmos", design.pair_l).vsb[-1]), name=f"{corner.name} and IBIAS {ibias * 1e6:.3f} uA"), point


class Ring:
    """Both cells of the ring, driven by sinusoidal outputs of amplitude A
    (V peak, one node) about a level V0, with I leading Q by 90 degrees.
    The tail node of each cell is solved as a periodic waveform from its
    own KCL. TAIL_SCALE and SCALES multiply the tail-node capacitance and
    the charge of single groups on IP, for the sensitivities."""

    def __init__(self, cell, samples=SAMPLES, tail_scale=1.0, scales=None):
        if samples % 4:
            raise SizingError(f"{samples} samples a period is not a multiple of 4")
        self.cell = cell
        self.devices = cell.devices
        self.theta = angles(samples)
        self.sine, self.cosine = np.sin(self.theta), np.cos(self.theta)
        self.quarter = samples // 4
        self.matrix = derivative_matrix(samples)
        self.basis = np.column_stack([np.ones(samples)] + [wave(2 * order * self.theta) for order in (1, 2)
                                                           for wave in (np.cos, np.sin)])
        self.projection = np.linalg.pinv(self.basis)
        self.tail_scale = tail_scale
        self.scales = dict(scales or {})
        unknown = set(self.scales) - set(GROUPS)
        if unknown:
            raise SizingError(f"no group {', '.join(sorted(unknown))} on the output")
        self._tail = None

    def nodes(self, amplitude, common):
        """The four outputs over one period. COMMON is the outputs' common
        level, a number or a wave of even harmonics, the same on Q a
        quarter period later."""
        a, s, c = amplitude, self.sine, self.cosine
        common = np.broadcast_to(np.asarray(common, dtype=float), s.shape)
        slope = self.matrix @ common
        common_q, slope_q = np.roll(common, self.quarter), np.roll(slope, self.quarter)
        return dict(ip=common + a * s, inn=common - a * s, qp=common_q - a * c, qn=common_q + a * c,
                    dip=slope + a * c, dinn=slope - a * c, dqp=slope_q + a * s, dqn=slope_q - a * s)

    def mirror(self, vtail):
        return self.devices["tail"]("id", self.cell.vgs_tail, np.clip(vtail, 0.0, None))

    # TAIL NODE
    def tail_terms(self, vtail, wave):
        """Branch currents into the tail node less the mirror's, the pair's
        gate-source capacitances and the fixed junction capacitance. The
        pair's source junctions are taken equal to its drain junctions, and
        the mirror adds its whole drain capacitance."""
        pair, tail = self.devices["pair"], self.devices["tail"]
        branches = ((wave["qn"], wave["inn"]), (wave["qp"], wave["ip"]))
        mirror, drain_capacitance = tail.values(("id", "cdd"), self.cell.vgs_tail, np.clip(vtail, 0.0, None))
        current, cgs, junction = -mirror, [], drain_capacitance
        for gate, drain in branches:
            branch, gate_source, drain_total, gate_drain = pair.values(("id", "cgs", "cdd", "cgd"), gate - vtail,
                                                                       drain - vtail, vtail)
            current = current + branch
            cgs.append(gate_source)
            junction = junction + drain_total - gate_drain
        return current, cgs, junction

    def follow_tail(self, wave):
        """Tail node with no capacitance on it, where the branch currents
        meet the mirror's at each instant, by bisection."""
        low = np.zeros(len(self.theta))
        high = np.minimum(self.cell.tail_limit, np.minimum(wave["ip"], wave["inn"]))
        if np.any(self.tail_terms(high, wave)[0] > 0):
            raise SizingError(f"the pair carries more than the mirror at every tail level at {self.cell.name}")
        for _ in range(40):
            middle = 0.5 * (low + high)
            above = self.tail_terms(middle, wave)[0] > 0
            low, high = np.where(above, middle, low), np.where(above, high, middle)
        return 0.5 * (low + high)

    def solve_tail(self, amplitude, common, omega, start=None):
        """Periodic tail node of cell I from its KCL,
        (Cgs3 + Cgs6 + Cj) dVT/dt = I3 + I6 - I7 + Cgs3 dVg3/dt + Cgs6 dVg6/dt.
        Newton's method starts from START or from the node without its
        capacitance."""
        wave = self.nodes(amplitude, common)
        if self.tail_scale == 0:
            return self.follow_tail(wave)
        if start is not None:
            try:
                return self._newton(wave, omega, start.copy())
            except (SizingError, np.linalg.LinAlgError):
                pass
        try:
            return self._newton(wave, omega, self.follow_tail(wave))
        except np.linalg.LinAlgError as error:
            raise SizingError(f"the tail node has no periodic solution at {self.cell.name}, "
                              f"amplitude {amplitude * 1e3:.1f} mV") from error

    def _newton(self, wave, omega, vtail):
        slopes = (wave["dqn"], wave["dqp"])
        scale = self.tail_scale

        def residual(v):
            current, cgs, junction = self.tail_terms(v, wave)
            total = scale * (cgs[0] + cgs[1] + junction)
            coupling = scale * (cgs[0] * slopes[0] + cgs[1] * slopes[1])
            return omega * (total * (self.matrix @ v) - coupling) - current, total

        step = 1e-4
        for _ in range(40):
            error, total = residual(vtail)
            slope = (residual(vtail + step)[0] - error) / step
            jacobian = omega * np.asarray(total)[:, None] * self.matrix + np.diag(slope)
            change = np.linalg.solve(jacobian, -error)
            vtail = vtail + np.clip(change, -0.05, 0.05)
            if np.max(np.abs(change)) < TAIL_TOLERANCE:
                return vtail
        raise SizingError(f"the tail node has no periodic solution at {self.cell.name}")

    # CURRENTS OUT OF IP
    def currents(self, amplitude, common, vtail):
        """Current out of IP into each group over one period, split into a
        conduction part and a charge part that scales with omega.
        Capacitances are read at each instant's bias."""
        d = self.devices
        wave = self.nodes(amplitude, common)
        ip, inn, qp, qn = wave["ip"], wave["inn"], wave["qp"], wave["qn"]
        dip, dinn, dqp, dqn = wave["dip"], wave["dinn"], wave["dqp"], wave["dqn"]
        vdd = self.cell.vdd
        vtail_q = np.roll(vtail, self.quarter)
        dvtail_q = self.matrix @ vtail_q
        zero = np.zeros_like(ip)
        flow, charge = {}, {}

        # Drain charge follows the gate through cdg, the drain's share of the
        # channel charge, which is larger than the gate's cgd. The pair's
        # drain charge is taken to follow VGS, since its source moves.

        # diode load M4, gate and drain on IP
        sg = vdd - ip
        names = ("id", "cgg", "cdd", "cgd", "cdg")
        diode = dict(zip(names, d["diode"].values(names, sg, sg)))
        flow["diode load"] = -diode["id"]
        charge["diode load"] = (diode["cgg"] - diode["cgd"] + diode["cdd"] - diode["cdg"]) * dip

        # cross-coupled loads, M5's drain and M2's gate on IP
        m5 = dict(zip(("id", "cdd", "cdg"), d["cross"].values(("id", "cdd", "cdg"), vdd - inn, vdd - ip)))
        m2 = dict(zip(("cgg", "cgd"), d["cross"].values(("cgg", "cgd"), vdd - ip, vdd - inn)))
        flow["cross-coupled loads"] = -m5["id"]
        charge["cross-coupled loads"] = m5["cdd"] * dip - m5["cdg"] * dinn + m2["cgg"] * dip - m2["cgd"] * dinn

        # pair drain, M6 of cell I with its gate on QP
        m6 = dict(zip(("id", "cdd", "cdg"), d["pair"].values(("id", "cdd", "cdg"), qp - vtail, ip - vtail, vtail)))
        flow["pair drain"] = m6["id"]
        charge["pair drain"] = m6["cdd"] * dip - m6["cdg"] * (dqp - self.matrix @ vtail)

        # next pair's gate, M3 of cell Q with its drain on QN
        m3 = dict(zip(("cgg", "cgs", "cgd"), d["pair"].values(("cgg", "cgs", "cgd"), ip - vtail_q, qn - vtail_q,
                                                               vtail_q)))
        flow["next pair gate"] = zero
        charge["next pair gate"] = ((m3["cgg"] - m3["cgs"] - m3["cgd"]) * dip + m3["cgs"] * (dip - dvtail_q)
                                    + m3["cgd"] * (dip - dqn))

        # two mixer-switch gates over source and drain on the replica level
        flow["mixer gates"] = zero
        charge["mixer gates"] = 2 * d["mixer"]("cgg", ip - self.cell.vswitch, 0.0, self.cell.vswitch) * dip

        flow["injection switch"] = zero
        charge["injection switch"] = self.cell.injection * dip
        flow["layout"] = zero
        charge["layout"] = self.cell.layout * dip

        for name, factor in self.scales.items():
            charge[name] = charge[name] * factor
        return flow, charge

    def total(self, amplitude, common, vtail, omega):
        flow, charge = self.currents(amplitude, common, vtail)
        return sum(flow.values()) + omega * sum(charge.values())

    def settle(self, amplitude, start=None):
        """Common level, frequency and tail waveform at AMPLITUDE, and the
        in-phase conductance left over. The common level of the outputs
        holds a mean and the second and fourth harmonics, because the
        pair's rectified current moves it at twice the carrier together
        with the tail node. Newton's method meets the KCL at IP in those
        harmonics and in the quadrature part of the fundamental, where the
        pair's current charges the node's large-signal capacitance. START
        is an earlier solution (its common coefficients and omega)."""
        basis = self.basis
        if start is None:
            start = np.concatenate([[self.cell.vcm], np.zeros(basis.shape[1] - 1), [math.log(2 * math.pi * F_TARGET)]])
        unknowns = np.array(start, dtype=float)
        steps = np.concatenate([np.full(basis.shape[1], 1e-4), [1e-4]])
        limits = np.concatenate([np.full(basis.shape[1], 0.05), [0.5]])

        def residual(x):
            common, omega = basis @ x[:-1], math.exp(x[-1])
            self._tail = self.solve_tail(amplitude, common, omega, self._tail)
            total = self.total(amplitude, common, self._tail, omega) / CURRENT_SCALE
            even = self.projection @ total
            quadrature = 2 * float(np.mean(total * self.cosine))
            return np.concatenate([even, [quadrature]])

        for _ in range(30):
            error = residual(unknowns)
            tail = self._tail
            jacobian = np.empty((len(error), len(unknowns)))
            for index, step in enumerate(steps):
                moved = unknowns.copy()
                moved[index] += step
                jacobian[:, index] = (residual(moved) - error) / step
                self._tail = tail
            try:
                change = np.linalg.solve(jacobian, -error)
            except np.linalg.LinAlgError as failure:
                raise SizingError(f"the balance is singular at {self.cell.name}, "
                                  f"amplitude {amplitude * 1e3:.1f} mV") from failure
            largest = np.max(np.abs(change) / limits)
            unknowns = unknowns + change / max(1.0, largest)
            if np.max(np.abs(change)) < 1e-7:
                break
        else:
            raise SizingError(f"the balance does not converge at {self.cell.name}, amplitude {amplitude * 1e3:.1f} mV")
        common, omega = basis @ unknowns[:-1], math.exp(unknowns[-1])
        vtail = self.solve_tail(amplitude, common, omega, self._tail)
        self._tail = vtail
        total = self.total(amplitude, common, vtail, omega)
        if not 2 * float(np.mean(self.total(amplitude, common, vtail, 0.0) * self.cosine)) < 0:
            raise SizingError(f"the quadrature balance has no positive frequency at {self.cell.name}, "
                              f"amplitude {amplitude * 1e3:.1f} mV")
        return unknowns, common, omega, vtail, 2 * float(np.mean(total * self.sine)) / amplitude


# PREDICTION

@dataclasses.dataclass
class Prediction:
    point: Point
    amplitude: float             # one node, V peak
    level: float                 # output level, V
    common: np.ndarray           # common level of the outputs over one period
    omega: float
    tail: np.ndarray             # tail node of cell I over one period
    g0: float                    # in-phase conductance at small amplitude
    conductances: dict           # group: in-phase conductance at the amplitude, S
    capacitances: dict           # group: quadrature current over omega A, F
    cutoff: dict                 # load: share of the period it is cut off
    headroom: float              # V, the room the amplitude may use
    tail_current: float = 0.0    # A, mean output current of one tail mirror

    @property
    def swing(self):
        """Differential peak-to-peak swing."""
        return 4 * self.amplitude

    @property
    def frequency(self):
        return self.omega / (2 * math.pi)

    @property
    def vtail(self):
        """Mean of the solved tail node."""
        return float(np.mean(self.tail))

    @property
    def tail_ratio(self):
        return self.vtail / self.point.tail_saturation


def scan(ring, low, high, points):
    """(amplitude, in-phase conductance, solution) from LOW to HIGH on a
    geometric grid, ending at the first amplitude that leaves the tables."""
    results = []
    start = None
    for amplitude in np.geomspace(low, high, points):
        try:
            start, _, _, _, conductance = ring.settle(float(amplitude), start)
        except (SizingError, TableError) as error:
            if not results:
                raise SizingError(f"the balance fails at the smallest amplitude at {ring.cell.name}: {error}") from error
            break
        results.append((float(amplitude), conductance, start))
    return results


def crossings(results):
    """Amplitude brackets where the in-phase conductance rises through zero
    (a settled swing) and where it falls through zero (an unstable one)."""
    rising, falling = [], []
    for (a1, g1, *_), (a2, g2, *_) in zip(results, results[1:]):
        if g1 < 0 <= g2:
            rising.append((a1, a2))
        elif g1 >= 0 > g2:
            falling.append((a1, a2))
    return rising, falling


def balance_at(ring, point, headroom, where, refuse=True):
    """The settled amplitude of RING by the in-phase balance, with every
    group's first-harmonic conductance and capacitance there."""
    results = scan(ring, 2e-3, headroom, 16)
    g0 = results[0][1]
    if refuse:
        check_model_range(g0, point.ctot, where)
    rising, _ = crossings(results)
    if not rising:
        state = "stays negative" if results[-1][1] < 0 else "stays positive"
        raise SizingError(f"no settled amplitude at {where}: the in-phase conductance {state} "
                          f"from {results[0][0] * 1e3:.1f} to {results[-1][0] * 1e3:.0f} mV")
    if len(rising) > 1:
        raise SizingError(f"more than one settled amplitude at {where}: between "
                          + " and ".join(f"{a * 1e3:.0f} and {b * 1e3:.0f} mV" for a, b in rising))

    low, high = rising[0]
    state = dict(start=next(row for row in results if row[0] == low)[2])

    def conductance(amplitude):
        state["start"], _, _, _, value = ring.settle(amplitude, state["start"])
        return value

    amplitude = brentq(conductance, low, high, xtol=1e-5)
    _, common, omega, vtail, _ = ring.settle(amplitude, state["start"])
    flow, charge = ring.currents(amplitude, common, vtail)
    conductances, capacitances = {}, {}
    for name in GROUPS:
        in_phase, quadrature = fundamental(flow[name] + omega * charge[name], ring.sine, ring.cosine)
        conductances[name] = in_phase / amplitude
        capacitances[name] = quadrature / (omega * amplitude)
    prediction = Prediction(point, amplitude, float(np.mean(common)), common, omega, vtail, g0, conductances,
                            capacitances, cut_off(ring, amplitude, common), headroom,
                            float(np.mean(ring.mirror(vtail))))
    if refuse:
        check_waveform(prediction, where)
    return prediction


def predict(corner, design, ibias, layout=True, refuse=True, tail_scale=1.0, scales=None):
    """Settled amplitude, level and frequency of the ring at one corner and
    IBIAS, by the first-harmonic balance with the tail node solved."""
    cell, point = cell_at(corner, design, ibias, layout)
    ring = Ring(cell, tail_scale=tail_scale, scales=scales)
    headroom = min(design.vdd - point.vcm, point.vcm - point.vtail)
    return balance_at(ring, point, headroom, cell.name, refuse)


def tail_capacitance(corner, design, ibias, prediction, layout=True):
    """Mean capacitance of the tail node over the settled period of
    PREDICTION, as the tail KCL holds it."""
    cell, _ = cell_at(corner, design, ibias, layout)
    ring = Ring(cell)
    _, cgs, junction = ring.tail_terms(prediction.tail, ring.nodes(prediction.amplitude, prediction.common))
    return float(np.mean(cgs[0] + cgs[1] + junction))


def cut_off(ring, amplitude, common):
    """The share of the period over which each load carries less than
    CUTOFF_SHARE of its mean current. The pair steers fully in normal
    operation, so it is not judged."""
    d = ring.devices
    wave = ring.nodes(amplitude, common)
    vdd = ring.cell.vdd
    currents = {
        "diode load": d["diode"]("id", vdd - wave["ip"], vdd - wave["ip"]),
        "cross-coupled load": d["cross"]("id", vdd - wave["inn"], vdd - wave["ip"]),
    }
    return {name: float(np.mean(current < CUTOFF_SHARE * np.mean(current))) for name, current in currents.items()}


def check_model_range(g0, ctot, where):
    """The balance holds while G0 stays above -0.4 w Ctot. w is taken at
    the carrier, so the range does not hang on the answer."""
    edge = -RELAXATION * 2 * math.pi * F_TARGET * ctot
    if not g0 >= edge:
        raise SizingError(f"outside the model at {where}: G0 = {g0 * 1e6:.1f} uS is below "
                          f"-{RELAXATION} w Ctot = {edge * 1e6:.1f} uS at 403.5 MHz, "
                          "where the ring relaxes instead of running sinusoidally")


def check_waveform(prediction, where):
    """The solved waveform must stay where a sinusoid describes the ring."""
    cut = [name for name, share in prediction.cutoff.items() if share > CUTOFF_TIME]
    if cut:
        raise SizingError(f"outside the model at {where}: the {' and '.join(cut)} cut off over more than "
                          f"{CUTOFF_TIME:.0%} of the period at {prediction.swing * 1e3:.0f} mVpp")
    if prediction.amplitude > HEADROOM_SHARE * prediction.headroom:
        raise SizingError(f"outside the model at {where}: the amplitude of {prediction.amplitude * 1e3:.0f} mV "
                          f"exceeds {HEADROOM_SHARE:.0%} of the {prediction.headroom * 1e3:.0f} mV headroom")
