import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT  # noqa: E402
from sizing.bounds import (INJECTION_C, INJECTION_R, POWER_TARGET, PROOF_TOLERANCE,  # noqa: E402
                           SENSITIVITY, SWING_TOLERANCE, SWITCH_RATIO_MIN)
from sizing.node import CUTOFF_SHARE, CUTOFF_TIME, GROUPS, HEADROOM_SHARE, RELAXATION  # noqa: E402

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
        f"finger width of {design.pair_w:g} um with an even finger count, and the cross-coupled loads are widened "
        f"against {design.diode_w:g} um diode loads until G = gm1 - gm2 + Gds reaches "
        f"-{settings['g_ratio']:g} gm3 (the thesis's split sweep). The tail current that gives 403.5 MHz with "
        "the layout estimate is then found by the large-signal balance below, the same balance that predicts.",
        (f"- The pair's gm/ID is {result['pair_gmid']:.0f}, given by the option --pair-gmid."
         if settings.get("pair_gmid") else
         f"- The pair with the least tail current that meets every bound is kept. Here that is gm/ID "
         f"{result['pair_gmid']:.0f}."),
        f"- The tail mirror starts at the thesis's gm/ID of 20 at L = {design.mirror_l:g} um and rises until "
        "its drain stays above 2 ID / gm at every corner and both ends of the range. It ends at "
        f"{result['tail_gmid']:.0f}.",
        "- Every step reads the gm/ID tables only. The devices of the cell are read from the cell tables at "
        "their own finger width and at their own source-to-body voltage (the pair and the next pair on the "
        "tail node, the mixer switches on the replica level), and no ngspice run is made.",
        "- The small-signal figure is the thesis's fosc = gm3 / (2 pi Ctot) at the common-mode point. Ctot "
        f"holds the devices, two mixer-switch gates at the replica's bias, the injection device and a layout "
        f"estimate of {design.layout_ff:g} fF per node. The cross-coupled pair's gate-drain capacitance counts "
        "once more for the opposite node, and the diode's is left out because it is shorted.",
        "- The large-signal balance drives the four outputs with sinusoids of amplitude A, I leading Q by 90 "
        "degrees, about a common level that holds a mean and the second and fourth harmonics, the same on Q a "
        "quarter period later. For each A the tail node of each cell is solved as a periodic waveform from its "
        "own KCL (the pair's two branch currents, the mirror's output current against its drain, the pair's "
        "gate-source capacitances and the junctions on the node). The common level is solved from the even "
        "harmonics of the KCL at IP, because the pair's rectified current moves both outputs and the tail node "
        "at twice the carrier (about 60 mV on SKY130 in the sensed run). "
        "Every device on IP then gives its current over one period from the tables at each instant's bias: the "
        "diode and cross-coupled loads, the pair's drain with its charge following VGS through cdg (the drain's "
        "share of the channel charge, larger than cgd), the next pair's gate "
        "with its paths to QN and to the other tail, the mixer gates, the injection device and the layout "
        "estimate. The quadrature part of the fundamental sets f, where the pair's current charges the node's "
        "large-signal capacitance, and the in-phase part sets A, where the conductance rises through zero.",
        f"- A prediction is refused where the small-signal G0 lies below -{RELAXATION:g} w Ctot at 403.5 MHz, "
        f"where a load carries less than {CUTOFF_SHARE:.0%} of its mean current over more than "
        f"{CUTOFF_TIME:.0%} of the period, where no amplitude within the headroom settles, or "
        f"where A exceeds {HEADROOM_SHARE:.0%} of the headroom (the smaller of VDD - V0 and V0 less the tail "
        "node). In each case the ring relaxes instead of running sinusoidally. The pair steers fully over "
        "part of every period in normal operation, so its cut-off alone is no refusal.",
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
        f"{design.switch_density * 1e6:.3g} uA/um into the NMOS diode. "
        + ("That density is the one the option --switch-density gives, rounded to whole diodes. "
           if settings.get("switch_density") else
           f"That density is the largest whose worst on/off ratio over the corners reaches "
           f"{settings['switch_ratio']:g} (option --switch-ratio). ")
        + "The ratio is the switch's channel conductance with its gate at the top over that at the bottom of "
        f"one output's swing of 300 mVpp differential, with its source above the body at the switch level. "
        f"It must be at least {SWITCH_RATIO_MIN:g} at every corner.",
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
        f"tables at the finger width). The {design.injection_type.upper()} was chosen per kit (option "
        f"--injection-type), and its finger was widened in 0.05 um steps from {settings['injection_w']:g} um "
        f"until every corner met the ratio. That gives {design.injection_fingers} fingers of "
        f"{design.injection_w:g} um, and the Q dummies copy it.",
        "",
    ]
    rows = [[corner(key), f"{result['switch'][key]['vcm']:.3f}", f"{values['conductance'] * 1e6:.1f}",
             f"{values['ratio']:.1f}"] for key, values in result["injection"].items()]
    lines += table(["Corner", "Level (V)", "Conductance (uS)", "Over the source"], rows)

    # BOUNDS
    lines += ["Bounds and margins", "------------------", ""]
    tau_worst = worst_startup(result["checks"])
    carrier_note = ("IBIAS from the characterisation run, option --ibias-carrier, "
                    "power interpolated between tt 25 C and tt 45 C"
                    if settings.get("ibias_carrier") else
                    "IBIAS predicted at tt 25 C and tt 45 C, power interpolated between them")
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
    run = result["run"]
    lines += ["Predictions against the schematic", "---------------------------------", ""]
    lines += [
        f"The schematic figures come from {run['source']}. That run is the proof bench at tt 27 C and IBIAS_nom "
        "without the layout estimate, with a 0 V source in series with every device terminal on IP.",
        "",
    ]
    small = schematic.point.f_small
    rows = [["balance, f (MHz)", f"{schematic.frequency / 1e6:.1f}", f"{run['f_hz'] / 1e6:.1f}",
             f"{(schematic.frequency - run['f_hz']) / run['f_hz']:+.1%}", f"{PROOF_TOLERANCE:.0%}"],
            ["small signal, gm3 / (2 pi Ctot) (MHz)", f"{small / 1e6:.1f}", f"{run['f_hz'] / 1e6:.1f}",
             f"{(small - run['f_hz']) / run['f_hz']:+.1%}", "none"],
            ["balance, swing (mVpp)", f"{schematic.swing * 1e3:.0f}", f"{run['swing_vpp'] * 1e3:.0f}",
             f"{(schematic.swing - run['swing_vpp']) / run['swing_vpp']:+.1%}", f"{SWING_TOLERANCE:.0%}"],
            ["output level (V)", f"{schematic.level:.3f}", f"{run['level']:.3f}",
             f"{schematic.level - run['level']:+.3f} V", "none"],
            ["tail node, lowest (V)", f"{min(schematic.tail):.3f}", f"{run['tail_min']:.3f}",
             f"{min(schematic.tail) - run['tail_min']:+.3f} V", "none"],
            ["tail node, highest (V)", f"{max(schematic.tail):.3f}", f"{run['tail_max']:.3f}",
             f"{max(schematic.tail) - run['tail_max']:+.3f} V", "none"]]
    lines += table(["Figure", "Predicted", "Simulated", "Error", "Tolerance"], rows)
    lines += [f"The 20 % proof and the 30 % swing row are tests/test_sizing.py. {proof_state(kit)}", ""]

    lines += ["First-harmonic terms on IP at the settled amplitude (G in phase with IP, C in quadrature):", ""]
    rows = []
    for name in GROUPS:
        if name == "layout":
            continue
        sensed = run["groups"][name]
        rows.append([name, f"{schematic.conductances[name] * 1e6:+.2f}", f"{sensed['G'] * 1e6:+.2f}",
                     f"{schematic.capacitances[name] * 1e15:+.2f}", f"{sensed['C'] * 1e15:+.2f}"])
    rows.append(["sum", f"{sum(schematic.conductances.values()) * 1e6:+.2f}",
                 f"{sum(group['G'] for group in run['groups'].values()) * 1e6:+.2f}",
                 f"{sum(schematic.capacitances.values()) * 1e15:+.2f}",
                 f"{sum(group['C'] for group in run['groups'].values()) * 1e15:+.2f}"])
    lines += table(["Group", "Model G (uS)", "Run G (uS)", "Model C (fF)", "Run C (fF)"], rows)

    lines += [f"Moving each capacitance term on IP, and the tail node's, by {SENSITIVITY:.0%} moves the "
              "predicted frequency of the schematic case as follows. A term's in-phase part moves with it, so "
              "a term can move the amplitude as well. The pair drain's quadrature term is the pair's own "
              "current and is not moved. tests/test_sizing.py holds the tail node's figure against a "
              "schematic run with 10 fF more on each tail node.", ""]
    rows = [[name, f"{schematic.capacitances[name] * 1e15:.2f}" if name in schematic.capacitances else "",
             f"{up:+.1%}", f"{down:+.1%}"] for name, (up, down) in result["sensitivity"].items()]
    lines += table(["Term", "C (fF)", f"+{SENSITIVITY:.0%}", f"-{SENSITIVITY:.0%}"], rows)

    lines += ["With the layout estimate the balance predicts the following at the same point.", ""]
    lines += table(
        ["Case at tt 27 C and IBIAS_nom", "f (MHz)", "Swing (mVpp)", "G0 (uS)", "Ctot (fF)"],
        [["schematic, no layout estimate", f"{schematic.frequency / 1e6:.1f}", f"{schematic.swing * 1e3:.0f}",
          f"{schematic.g0 * 1e6:.2f}", f"{schematic.point.ctot * 1e15:.1f}"],
         ["layout, estimate included", f"{layout.frequency / 1e6:.1f}", f"{layout.swing * 1e3:.0f}",
          f"{layout.g0 * 1e6:.2f}", f"{layout.point.ctot * 1e15:.1f}"]])
    lines += [
        f"With the cross-coupled PMOS widened two-fold the balance gives: {result['fault_note']}. The "
        "frequency of that fault comes only from a schematic run, in the characterisation report "
        f"(doc/characterization_{kit}.rst).",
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
    if not settings.get("ibias_nom"):
        notes.append("- No bias option is given, so the balance of step 1 sets IBIAS_nom for 403.5 MHz at tt 27 C with the "
                     "layout estimate, and the range 10 % beyond the IBIAS for 401 and 406 MHz over the corners.")
    if settings.get("pair_gmid"):
        notes.append(f"- The pair's gm/ID of {settings['pair_gmid']:g} (--pair-gmid) is the one the earlier sizing "
                     "chose to keep the tail node above 2 ID / gm at ss 25 C, because a wider pair lowers VGS.")
    notes.append(f"- The G target of -{settings['g_ratio']:g} gm3 (--g-ratio) gives the cross-coupled width of the "
                 "earlier sizing, whose schematic the characterisation confirmed at 300 mVpp or more with the "
                 "layout estimate at every corner.")
    if settings.get("switch_density"):
        notes.append("- The replica density (--switch-density) is the earlier sizing's. On the cell tables its "
                     "worst on/off ratio is the one in the table above.")
    lines += notes + [""]
    path = ROOT / "doc" / f"sizing_{kit}.rst"
    path.write_text("\n".join(lines))
    return path
