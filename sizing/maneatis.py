import argparse
import dataclasses
import pathlib
import shlex
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit, KitError  # noqa: E402
from gmid.lookup import Table, TableError  # noqa: E402
from sizing import report, sense  # noqa: E402
from sizing.bounds import (F_HIGH, F_LOW, INJECTION_C, INJECTION_R, SENSITIVITY, THESIS_PAIR_GMID, THESIS_TAIL_GMID,  # noqa: E402
                           bias_ends, carrier_power, check_headroom, check_power, check_predicted_swing,
                           check_range, check_sign, check_startup, check_swing, check_switch,
                           check_transit_frequency, choose_injection, choose_switch_density, corner_name,
                           least_tail, pair_for_gmid, replica_devices, snap, split_loads, supply_power,
                           switch_ratio, tail_for_frequency)
from sizing.node import (F_TARGET, GROUPS, Corner, Design, SizingError, operating_point, predict,  # noqa: E402
                         replica)

CORNERS = [("tt", 25), ("tt", 45), ("ss", 25), ("ss", 45), ("ff", 25), ("ff", 45)]
TYPICAL = ("tt", 27)
CARRIER = [("tt", 25), ("tt", 45)]   # the tables hold no tt 37 C, so the power is interpolated between these

# Per-kit starting choices; each is an option of the command.
DEFAULTS = {
    "sky130": dict(power_limit=60e-6, pair_l=0.15, load_l=0.20, mirror_l=0.50, diode_w=0.50,
                   mirror_w=1.0, injection_type="nmos", injection_w=0.75, injection_fingers=2,
                   g_ratio=0.075, ratio_n=12, switch_ratio=20.0),
    "sg13g2": dict(power_limit=40e-6, pair_l=0.13, load_l=0.26, mirror_l=1.00, diode_w=0.30,
                   mirror_w=1.0, injection_type="pmos", injection_w=1.5, injection_fingers=2,
                   g_ratio=0.035, ratio_n=12, switch_ratio=20.0),
}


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
    # current for 403.5 MHz at tt by the balance and its loads split for
    # the G target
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
                trial = provisional(trial, tail, typical, settings, kit)
                tail = tail_for_frequency(typical, trial, F_TARGET, start=tail / trial.ratio_n) * trial.ratio_n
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
    ibias_nom = checked["ibias"][1]

    # PREDICTIONS
    checked["schematic"] = predict(typical, design, ibias_nom, layout=False)
    checked["layout"] = predict(typical, design, ibias_nom, layout=True)
    checked["sensitivity"] = sensitivity(typical, design, ibias_nom, checked["schematic"])
    widened = dataclasses.replace(design, cross_w=snap(2 * design.cross_w))
    try:
        fault = predict(typical, widened, ibias_nom)
        checked["fault_note"] = (f"about {fault.frequency / 1e6:.0f} MHz at IBIAS_nom, "
                                 f"{fault.swing * 1e3:.0f} mVpp")
    except SizingError as error:
        checked["fault_note"] = f"no prediction, {error}"
    return checked


def provisional(design, tail, typical, settings, kit):
    """The tail mirror at the thesis's gm/ID of 20 and the replica at the
    loads' density and the typical corner's switch density, for the
    balance of step 1 before check_design sizes them over the corners."""
    density_tail = typical.nmos.at_gmid("id_w", THESIS_TAIL_GMID, design.mirror_l, design.vdd / 3) / typical.nmos.width
    mirror_w = max(snap(tail / density_tail / (2 * design.ratio_n)), float(settings["mirror_w_min"]))
    load_density = tail / 2 / (design.diode_width + design.cross_width)
    trial = dataclasses.replace(design, mirror_w=mirror_w, load_density=load_density, replica_load_w=kit.rule("w_min"))
    vcm = {TYPICAL: operating_point(typical, trial, tail).vcm}
    density = settings.get("switch_density") or choose_switch_density({TYPICAL: typical}, trial, vcm,
                                                                      settings["switch_ratio"], replica)
    return dataclasses.replace(trial, switch_density=density)


def check_design(design, tail_nom, typical, corners, settings, kit):
    """Every bound of the plan on one sized design; returns the design with
    its tail mirror, replica and injection device and the figures of each
    bound, or raises SizingError naming the first bound missed."""
    # a nominal bias from a characterisation run is the carrier
    if settings.get("ibias_nom"):
        tail_nom = settings["ibias_nom"] * design.ratio_n
    point = operating_point(typical, design, tail_nom)
    swing_bound = check_swing(tail_nom, F_TARGET, point.ctot)

    # REPLICA AND SWITCH
    load_width = design.diode_width + design.cross_width
    vcm = {key: operating_point(corner, design, tail_nom).vcm for key, corner in corners.items()}
    density = settings.get("switch_density") or choose_switch_density(corners, design, vcm, settings["switch_ratio"],
                                                                      replica)
    design = dataclasses.replace(design, switch_density=density)
    replica_current, replica_w, copies = replica_devices(design, tail_nom / 2 / load_width, kit.rule("w_min"))
    design = dataclasses.replace(design, switch_density=replica_current / copies / design.mixer_width,
                                 load_density=replica_current / replica_w, replica_load_w=replica_w)
    switch = {}
    for key, corner in corners.items():
        vswitch, vgs = replica(corner, design, vcm[key])
        top, bottom = switch_ratio(corner, design, vswitch, vgs)
        switch[key] = dict(vcm=vcm[key], vswitch=vswitch, top=top, bottom=bottom, ratio=top / bottom)
    check_switch({corner_name(key): values["ratio"] for key, values in switch.items()})

    # INJECTION PASS DEVICE
    design, injection = choose_injection(corners, design, vcm)

    # BIAS RANGE
    # from the corner spread, 10 % beyond the predicted ends, unless given
    # from a characterisation run
    spread = {}
    ibias_min, ibias_max = settings.get("ibias_min"), settings.get("ibias_max")
    if not (ibias_min and ibias_max):
        start = tail_nom / design.ratio_n
        for key, corner in corners.items():
            spread[key] = (tail_for_frequency(corner, design, F_LOW, start=start),
                           tail_for_frequency(corner, design, F_HIGH, start=start))
        spread_min, spread_max = bias_ends(spread)
        ibias_min = ibias_min or spread_min
        ibias_max = ibias_max or spread_max
    ibias_nom = settings.get("ibias_nom") or tail_nom / design.ratio_n
    check_range(ibias_min, ibias_max)

    # TAIL MIRROR
    # from the thesis's gm/ID 20 upward until its drain keeps 2 ID / gm at
    # every corner and both ends of the range, read on the tail node that
    # the balance solves, which rides well above its small-signal level
    tail_gmid = THESIS_TAIL_GMID
    while True:
        density_tail = typical.nmos.at_gmid("id_w", tail_gmid, design.mirror_l, design.vdd / 3) / typical.nmos.width
        mirror_w = max(snap(tail_nom / density_tail / (2 * design.ratio_n)), float(settings["mirror_w_min"]))
        trial = dataclasses.replace(design, mirror_w=mirror_w)
        try:
            ends = {}
            for key, corner in corners.items():
                ends[key] = (predict(corner, trial, ibias_min), predict(corner, trial, ibias_max))
                for prediction, end in zip(ends[key], ("IBIAS_min", "IBIAS_max")):
                    check_headroom(prediction, f"{corner_name(key)} and {end}")
            break
        except (SizingError, TableError):
            if tail_gmid >= THESIS_TAIL_GMID + 6:
                raise
            tail_gmid += 1.0
    design = trial

    # G SIGN, START-UP AND SWING AT BOTH ENDS
    # Every corner and both ends are solved by the balance above, which
    # names the point where it has no solution or more than one.
    checks = {}
    for key, (low, high) in ends.items():
        where = corner_name(key)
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
            bias = settings["ibias_carrier"]
        else:
            bias = tail_for_frequency(corner, design, F_TARGET, start=ibias_nom)
        # the mirrors carry their mean current over the solved tail node
        settled = predict(corner, design, bias)
        ratio = settled.tail_current / (design.ratio_n * bias)
        carrier[key] = (bias, supply_power(design.vdd, bias, design.ratio_n, ratio))
    power = check_power(carrier_power(carrier), settings["power_limit"])

    return dict(design=design, swing_bound=swing_bound, power=power, carrier=carrier,
                ibias=(ibias_min, ibias_nom, ibias_max), ends=spread, checks=checks, tail_gmid=tail_gmid,
                switch=switch, injection=injection, replica=(replica_current, replica_w, copies),
                point=operating_point(typical, design, ibias_nom * design.ratio_n), tail_nom=ibias_nom * design.ratio_n)


def sensitivity(corner, design, ibias, base):
    """Relative change of the predicted frequency when each capacitance
    term on the output, and the tail node's, moves by SENSITIVITY up and
    down. BASE is the prediction without the moves."""
    moves = {}
    terms = [name for name in GROUPS if abs(base.capacitances[name]) > 0 and name != "pair drain"]
    for name in terms + ["tail node"]:
        changes = []
        for factor in (1 + SENSITIVITY, 1 - SENSITIVITY):
            if name == "tail node":
                moved = predict(corner, design, ibias, layout=False, refuse=False, tail_scale=factor)
            else:
                moved = predict(corner, design, ibias, layout=False, refuse=False, scales={name: factor})
            changes.append(moved.frequency / base.frequency - 1)
        moves[name] = tuple(changes)
    return moves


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
        f"set ::predicted_f_small_signal {result['schematic'].point.f_small:.5g}",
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
    parser.add_argument("--injection-w", type=float, help="smallest finger width, um")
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
        result["run"] = sense.read_record(arguments.kit)
        print(f"wrote {report.write_report(result, command).relative_to(ROOT)}")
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
          f"layout {layout.frequency / 1e6:.1f} MHz {layout.swing * 1e3:.0f} mVpp, "
          f"small-signal {schematic.point.f_small / 1e6:.1f} MHz")
    worst = min(result["switch"].values(), key=lambda values: values["ratio"])
    print(f"  switch density {design.switch_density * 1e6:.4g} uA/um, worst on/off {worst['ratio']:.1f}; "
          f"injection {design.injection_fingers} x {design.injection_w} um, worst "
          f"{min(value['ratio'] for value in result['injection'].values()):.1f} times the source")
    print(f"  cross-coupled widened two-fold: {result['fault_note']}")


if __name__ == "__main__":
    try:
        main()
    except (SizingError, KitError, TableError, sense.SenseError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        sys.exit(1)
