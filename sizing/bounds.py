import dataclasses
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.lookup import TableError  # noqa: E402
from sizing.node import F_TARGET, SizingError, operating_point, predict  # noqa: E402

F_LOW = 401e6
F_HIGH = 406e6
SWING = 0.300                    # differential peak-to-peak, V
STARTUP_TAU = 60e-9              # Ctot / |G| at the weakest corner and IBIAS_min
THESIS_PAIR_GMID = 23.0
THESIS_TAIL_GMID = 20.0
POWER_TARGET = 0.9               # share of the power limit at the carrier
SWITCH_RATIO_MIN = 10.0          # mixer switch on/off over the swing
INJECTION_RATIO_MIN = 10.0       # pass device against the source's parallel conductance
INJECTION_R = 100e3              # each side of the injection source, ohm
INJECTION_C = 20e-15             # in parallel, F
PROOF_TOLERANCE = 0.20           # predicted against simulated frequency
SWING_TOLERANCE = 0.30           # predicted against simulated swing
SENSITIVITY = 0.25               # share by which each capacitance term moves for the sensitivities
SEARCH_RUNS = 8
SWITCH_DENSITIES = (5e-9, 1e-5)   # A/um searched for the replica's switch diode
GRID = 0.005


def snap(microns):
    return round(round(microns / GRID) * GRID, 3)


# TAIL CURRENT FROM THE BALANCE

def tail_for_frequency(corner, design, frequency, layout=True, start=1e-6):
    """IBIAS at which the balance predicts FREQUENCY, by a secant search on
    log f against log IBIAS from START and 20 % above it."""
    points = []
    bias = [start, start * 1.2]
    for index in range(SEARCH_RUNS):
        try:
            found = predict(corner, design, bias[index], layout).frequency
        except (SizingError, TableError) as error:
            raise SizingError(f"{frequency / 1e6:.1f} MHz is out of reach at {corner.name}: {error}") from error
        points.append((bias[index], found))
        if abs(found / frequency - 1) < 1e-4:
            return bias[index]
        if len(points) >= 2:
            (a, fa), (b, fb) = points[-2], points[-1]
            slope = (math.log(fb) - math.log(fa)) / (math.log(b) - math.log(a))
            if not slope > 0:
                raise SizingError(f"the predicted frequency does not rise with IBIAS at {corner.name} "
                                  f"near {b * 1e6:.3f} uA")
            step = max(min((math.log(frequency) - math.log(fb)) / slope, 1.0), -1.0)
            bias.append(math.exp(math.log(b) + step))
    raise SizingError(f"no IBIAS for {frequency / 1e6:.1f} MHz at {corner.name} in {SEARCH_RUNS} predictions")


# SIZING STEPS

def pair_for_gmid(corner, design, gmid, tail):
    """Fingers of the pair for gm/ID GMID at tail current TAIL, with the
    finger width fixed and FINGERS even."""
    density = corner.nmos.at_gmid("id_w", gmid, design.pair_l, design.vdd / 3) / corner.nmos.width
    width = (tail / 2) / density
    return max(2, 2 * round(width / design.pair_w / 2))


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


def switch_ratio(corner, design, level, vgs_switch, swing=SWING):
    """Mixer-switch channel conductance with its gate at the top and at the
    bottom of one output's swing, around the replica's VGS, with its source
    and drain at LEVEL above the body."""
    mixer = corner.devices(design)["mixer"]
    half = swing / 4
    top = float(mixer("gds", vgs_switch + half, 0.0, level))
    bottom = float(mixer("gds", vgs_switch - half, 0.0, level))
    if bottom <= 0:
        raise SizingError(f"the switch conducts nothing at the bottom of the swing at {corner.name}")
    return top, bottom


def choose_switch_density(corners, design, vcm, target, replica):
    """The largest replica density whose worst on/off ratio over the corners
    at the design swing still meets TARGET. REPLICA(corner, design, vcm)
    gives the switch level and VGS."""
    def worst(density):
        trial = dataclasses.replace(design, switch_density=density)
        ratios = []
        for key, corner in corners.items():
            level, vgs = replica(corner, trial, vcm[key])
            top, bottom = switch_ratio(corner, trial, level, vgs)
            ratios.append(top / bottom)
        return min(ratios)

    low, high = SWITCH_DENSITIES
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


def injection_conductance(corner, design, level):
    table = corner.passes
    if design.injection_type not in ("nmos", "pmos"):
        raise SizingError(f"injection device must be nmos or pmos, got '{design.injection_type}'")
    if abs(design.injection_l - table.length) > 1e-9:
        raise SizingError(f"the pass table holds L {table.length:g} um, not {design.injection_l:g} um")
    return table.conductance(design.injection_type, level, design.injection_w) * design.injection_width


def choose_injection(corners, design, levels, width_max=2.0):
    """The narrowest finger, from the design's own up to WIDTH_MAX in grid
    steps, whose pass device meets the injection ratio at every corner
    with its terminals at that corner's output level in LEVELS. Returns the
    design and the conductance and ratio per corner."""
    source = 1 / INJECTION_R
    width = design.injection_w
    while True:
        trial = dataclasses.replace(design, injection_w=snap(width))
        injection = {}
        for key, corner in corners.items():
            conductance = injection_conductance(corner, trial, levels[key])
            injection[key] = dict(conductance=conductance, ratio=conductance / source)
        ratios = {corner_name(key): values["ratio"] for key, values in injection.items()}
        try:
            check_injection(ratios)
            return trial, injection
        except SizingError:
            if width + GRID > width_max + 1e-9:
                raise
            width += 0.05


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


def relative_error(predicted, simulated, what):
    """(PREDICTED - SIMULATED) / SIMULATED, refusing figures that are missing,
    not numbers or not positive."""
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{what}: the {name} figure {value!r} is not a positive number")
    return (predicted - simulated) / simulated


def check_proof(predicted, simulated):
    """The 20 % proof of the predicted frequency against the schematic run."""
    error = relative_error(predicted, simulated, "proof")
    if abs(error) > PROOF_TOLERANCE:
        raise SizingError(f"proof: the predicted {predicted / 1e6:.1f} MHz is {error:+.1%} off the "
                          f"simulated {simulated / 1e6:.1f} MHz, beyond {PROOF_TOLERANCE:.0%}")
    return error


def check_swing_prediction(predicted, simulated):
    """The predicted swing against the schematic run, held within 30 %."""
    error = relative_error(predicted, simulated, "swing prediction")
    if abs(error) > SWING_TOLERANCE:
        raise SizingError(f"swing prediction: the predicted {predicted * 1e3:.0f} mVpp is {error:+.1%} off the "
                          f"simulated {simulated * 1e3:.0f} mVpp, beyond {SWING_TOLERANCE:.0%}")
    return error


# SELECTIONS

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


def bias_ends(ends):
    """IBIAS 10 % below the least IBIAS for F_LOW and 10 % above the greatest
    for F_HIGH. ENDS maps a corner to those two IBIAS values."""
    ibias_min = 0.9 * min(low for low, _ in ends.values())
    ibias_max = 1.1 * max(high for _, high in ends.values())
    return ibias_min, ibias_max


def carrier_power(carrier, temperature=37.0):
    """Supply power at TEMPERATURE, linear between the two carrier corners
    of CARRIER, which maps (process, temperature) to IBIAS and power."""
    if len(carrier) != 2:
        raise SizingError(f"the carrier needs two corners, got {len(carrier)}")
    (low, (_, power_low)), (high, (_, power_high)) = sorted(carrier.items(), key=lambda item: item[0][1])
    if not low[1] < temperature < high[1]:
        raise SizingError(f"{temperature:g} C lies outside the carrier corners at {low[1]} and {high[1]} C")
    return power_low + (power_high - power_low) * (temperature - low[1]) / (high[1] - low[1])


def corner_name(key):
    return f"{key[0]} {key[1]} C"
