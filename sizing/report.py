import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT  # noqa: E402
from sizing.maneatis import INJECTION_C, INJECTION_R, POWER_TARGET, RELAXATION, SWITCH_RATIO_MIN  # noqa: E402

TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def corner(key):
    return f"{key[0]} {key[1]} C"


def worst_startup(checks):
    """The longest start-up time constant Ctot / abs(G) of CHECKS, which maps
    a corner to its predictions at both ends and that time constant."""
    return max(tau for _, _, tau in checks.values())


def proof_state(kit, pending=ROOT / "signoff" / "pending"):
    """Whether the 20 % proof of KIT is met, read from its row in PENDING."""
    key = f"sizing:proof_{kit}"
    for line in pending.read_text().splitlines():
        if line.split(maxsplit=1)[:1] == [key]:
            return f"The proof misses on {TITLES[kit]} at present, and the test is a listed miss ({key} in signoff/pending)."
    return f"The proof is met on {TITLES[kit]}."


def write_report(result, command):
    design, point = result["design"], result["point"]
    schematic, layout = result["schematic"], result["layout"]
    ibias_min, ibias_nom, ibias_max = result["ibias"]
    replica_current, replica_w, copies = result["replica"]
    settings = result["settings"]
    kit = design.kit
    title = f"Sizing on {TITLES[kit]}"
    lines = [
        ".. written by sizing/maneatis.py; do not edit",
        "",
        title,
        "=" * len(title),
        "",
        "The delay cells follow the two-cell Maneatis method of \"A 26 Microwatt, Two-Stage VCO and Mixer",
        "for Direct DPSK Conversion in MedRadio\" (section 4.2 and appendix E), run on the gm/ID tables.",
        f"This report was written by ``{command}``.",
        "",
        f".. image:: schematic_{kit}_delay_cell.svg",
        "",
        f".. image:: schematic_{kit}_vco.svg",
        "",
        "Sizes",
        "-----",
        "",
    ]
    injection_role = ("NMOS pass devices and Q dummies, gated by an inverter of INJENB"
                      if design.injection_type == "nmos" else "PMOS pass devices and Q dummies, gated by INJENB")
    lines += table(
        ["Device", "Finger W (um)", "L (um)", "Fingers", "Role"],
        [["M3, M6", f"{design.pair_w:g}", f"{design.pair_l:g}", design.pair_fingers, "input pair"],
         ["M1, M4", f"{design.diode_w:g}", f"{design.load_l:g}", design.load_fingers, "diode loads"],
         ["M2, M5", f"{design.cross_w:g}", f"{design.load_l:g}", design.load_fingers, "cross-coupled loads"],
         ["M7", f"{design.mirror_w:g}", f"{design.mirror_l:g}", 2 * design.ratio_n,
          f"tail, 1:{2 * design.ratio_n} to its reference half"],
         ["injection", f"{design.injection_w:g}", f"{design.injection_l:g}", design.injection_fingers, injection_role],
         ["mixer switch", f"{design.mixer_w:g}", f"{design.mixer_l:g}", design.mixer_fingers,
          "bench load, two per output, source and drain from the replica"]])
    lines += [
        f"The tail current of a cell is N = {design.ratio_n} times IBIAS, and IBIAS runs from "
        f"{ibias_min * 1e6:.3f} uA to {ibias_max * 1e6:.3f} uA, nominally {ibias_nom * 1e6:.3f} uA "
        f"({ibias_max / ibias_min:.2f}:1).",
        "",
        "Method as run",
        "-------------",
        "",
        f"- The pair starts at the thesis's gm/ID of 23. For each gm/ID down to 8 the pair is sized at the "
        f"finger width of {design.pair_w:g} um with an even finger count, the cross-coupled loads are widened "
        f"against {design.diode_w:g} um diode loads until G = gm1 - gm2 + Gds reaches "
        f"-{settings['g_ratio']:g} gm3, and the tail current that gives 403.5 MHz is found with the "
        "large-signal Gm of the pair at the design swing of 300 mVpp, f = Gm / (2 pi Ctot).",
        (f"- The pair's gm/ID is {result['pair_gmid']:.0f}, given by the option --pair-gmid."
         if settings.get("pair_gmid") else
         f"- The pair with the least tail current that meets every bound is kept. Here that is gm/ID "
         f"{result['pair_gmid']:.0f}."),
        f"- The tail mirror starts at the thesis's gm/ID of 20 at L = {design.mirror_l:g} um and rises until "
        "its drain stays above 2 ID / gm at every corner and both ends of the range. It ends at "
        f"{result['tail_gmid']:.0f}.",
        f"- Ctot holds the devices, two mixer-switch gates at the replica's bias, the injection device and a "
        f"layout estimate of {design.layout_ff:g} fF per node. The cross-coupled pair's gate-drain "
        "capacitance is counted once more for the opposite node, and the diode's is left out because it is "
        "shorted.",
        "- The settled swing is predicted by a first-harmonic balance. The loads (diode and cross-coupled "
        "PMOS, driven by the two outputs in opposite phase, from the tables) give a describing-function "
        "conductance at each amplitude, with the mean level at which they carry half the tail. The swing "
        "settles where that conductance plus the pair's output conductance reaches zero, and the frequency "
        "is the pair's large-signal Gm at that swing over 2 pi Ctot. The balance is refused where the "
        f"small-signal conductance G0 lies below -{RELAXATION:g} w Ctot at 403.5 MHz.",
        "",
    ]
    lines += ["Steps of the search:", ""] + [f"- {entry}" for entry in result["log"]] + [""]
    lines += ["Where the tables moved gm/ID", "----------------------------", ""]
    lines += [
        f"The pair moved from 23 to {result['pair_gmid']:.0f}. The steps above give the reason at each gm/ID.",
        f"The tail moved from 20 to {result['tail_gmid']:.0f}, giving {2 * design.ratio_n} fingers of "
        f"{design.mirror_w:g} um." if result["tail_gmid"] != 20 else
        f"The tail kept 20, giving {2 * design.ratio_n} fingers of {design.mirror_w:g} um.",
        "",
        "Node capacitance at tt 27 C",
        "---------------------------",
        "",
    ]
    lines += table(["Part", "fF"], [[name, f"{value * 1e15:.2f}"] for name, value in point.capacitances.items()]
                   + [["total", f"{point.ctot * 1e15:.2f}"]])

    # MIXER-SWITCH BIAS
    lines += ["Mixer-switch bias", "-----------------", ""]
    lines += [
        f"A replica sets the switch source and drain. A PMOS diode of {replica_w:g} um at the load's current "
        f"density gives the output common mode, and {copies} NMOS diode{'s' if copies > 1 else ''} of the switch's "
        f"geometry below it give the switch level. The replica carries {replica_current * 1e6:.3g} uA, which puts "
        f"{design.switch_density * 1e6:.3g} uA/um into the NMOS diode. That density is the largest whose worst "
        f"on/off ratio over the corners reaches {settings['switch_ratio']:g} (option --switch-ratio). The ratio "
        f"is the switch's channel conductance with its gate at the top over that at the bottom of one output's "
        f"swing of 300 mVpp differential. It must be at least {SWITCH_RATIO_MIN:g} at every corner.",
        "",
    ]
    rows = []
    for key, values in result["switch"].items():
        rows.append([corner(key), f"{values['vcm']:.3f}", f"{values['vswitch']:.3f}",
                     f"{values['top'] * 1e6:.2f}", f"{values['bottom'] * 1e6:.3f}", f"{values['ratio']:.1f}"])
    lines += table(["Corner", "Output level (V)", "Switch level (V)", "On, top (uS)", "Off, bottom (uS)", "On/off"],
                   rows)

    # INJECTION DEVICE
    source = 1 / INJECTION_R
    lines += ["Injection device", "----------------", ""]
    lines += [
        f"Each side of the injection source is {INJECTION_R / 1e3:g} kohm in parallel with "
        f"{INJECTION_C * 1e15:g} fF. The pass device must conduct at least 10 times the source's "
        f"{source * 1e6:g} uS with both terminals at the output level, body effect included (the pass-device "
        f"tables). The {design.injection_type.upper()} of {design.injection_width:g} um was chosen per kit "
        "(option --injection-type); the Q dummies copy it.",
        "",
    ]
    rows = [[corner(key), f"{result['switch'][key]['vcm']:.3f}", f"{values['conductance'] * 1e6:.1f}",
             f"{values['ratio']:.1f}"] for key, values in result["injection"].items()]
    lines += table(["Corner", "Level (V)", "Conductance (uS)", "Over the source"], rows)

    # BOUNDS
    lines += ["Bounds and margins", "------------------", ""]
    tau_worst = worst_startup(result["checks"])
    carrier_note = ("IBIAS from the characterisation run, option --ibias-carrier"
                    if settings.get("ibias_carrier") else "IBIAS predicted at tt 25 C and tt 45 C, the larger")
    lines += table(
        ["Bound", "Value", "Limit"],
        [["swing, 4 IT / (pi^2 f Ctot)", f"{result['swing_bound'] * 1e3:.0f} mVpp", "at least 300 mVpp"],
         [f"power at 403.5 MHz, tt 37 C ({carrier_note})", f"{result['power'] * 1e6:.1f} uW",
          f"at most {POWER_TARGET * settings['power_limit'] * 1e6:.0f} uW ({POWER_TARGET:.0%} of "
          f"{settings['power_limit'] * 1e6:.0f} uW)"],
         ["G/gm3 at tt 27 C", f"{point.g / point.gm3:.3f}", "negative and above -1"],
         ["start-up Ctot / abs(G), worst corner at IBIAS_min", f"{tau_worst * 1e9:.2f} ns", "at most 60 ns"]])
    lines += ["Checks at both ends of the range:", ""]
    rows = []
    for key, (low, high, tau) in result["checks"].items():
        rows.append([corner(key), f"{low.point.g / low.point.gm3:.3f}", f"{high.point.g / high.point.gm3:.3f}",
                     f"{low.point.vtail:.3f}", f"{high.point.vtail:.3f}", f"{tau * 1e9:.2f}",
                     f"{low.swing * 1e3:.0f}", f"{high.swing * 1e3:.0f}"])
    lines += table(["Corner", "G/gm3 at IBIAS_min", "G/gm3 at IBIAS_max", "Tail node at min (V)",
                    "Tail node at max (V)", "Ctot/abs(G) (ns)", "Predicted swing at min (mVpp)",
                    "Predicted swing at max (mVpp)"], rows)

    # PREDICTIONS
    lines += ["Predictions", "-----------", ""]
    lines += table(
        ["Case at tt 27 C and IBIAS_nom", "f (MHz)", "Swing (mVpp)", "G0 (uS)", "Ctot (fF)"],
        [["schematic, no layout estimate", f"{schematic.frequency / 1e6:.1f}", f"{schematic.swing * 1e3:.0f}",
          f"{schematic.g0 * 1e6:.2f}", f"{schematic.point.ctot * 1e15:.1f}"],
         ["layout, estimate included", f"{layout.frequency / 1e6:.1f}", f"{layout.swing * 1e3:.0f}",
          f"{layout.g0 * 1e6:.2f}", f"{layout.point.ctot * 1e15:.1f}"]])
    lines += [
        f"With the cross-coupled PMOS widened two-fold the balance gives: {result['fault_note']}. The "
        "frequency of that fault comes from a schematic run in the characterisation report.",
        "",
        f"The simulated frequency and swing of the same cases are in the characterisation report "
        f"(doc/characterization_{kit}.rst). tests/test_sizing.py compares the schematic prediction of "
        f"the frequency with the schematic run and needs it within 20 % (the 20 % proof). {proof_state(kit)}",
        "",
    ]

    # OPTIONS
    lines += ["Options of the command", "----------------------", ""]
    notes = []
    if settings.get("ibias_nom"):
        notes.append("- The bias range and its nominal point (--ibias-min, --ibias-nom, --ibias-max) come from "
                     "the characterisation run of the schematic with the layout estimate.")
    if settings.get("ibias_carrier"):
        notes.append("- The carrier bias at tt 37 C (--ibias-carrier) comes from the characterisation run's "
                     "secant search for 403.5 MHz.")
    if settings.get("pair_gmid"):
        notes.append(f"- The pair's gm/ID of {settings['pair_gmid']:g} (--pair-gmid) keeps the tail node above "
                     "2 ID / gm at ss 25 C at the characterised top of the bias range, because a wider pair "
                     "lowers VGS.")
    notes.append(f"- The G target of -{settings['g_ratio']:g} gm3 (--g-ratio) gives at least 300 mVpp at every "
                 "corner in the characterisation runs with the layout estimate.")
    lines += notes + [""]
    path = ROOT / "doc" / f"sizing_{kit}.rst"
    path.write_text("\n".join(lines))
    return path
