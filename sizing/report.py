import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT  # noqa: E402

TITLES = {"sky130": "SKY130", "sg13g2": "SG13G2"}


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_report(result, command):
    design, point = result["design"], result["point"]
    schematic, layout = result["schematic"], result["layout"]
    ibias_min, ibias_nom, ibias_max = result["ibias"]
    settings = result["settings"]
    title = f"Sizing on {TITLES[design.kit]}"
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
        "Sizes",
        "-----",
        "",
    ]
    lines += table(
        ["Device", "Finger W (um)", "L (um)", "Fingers", "Role"],
        [["M3, M6", f"{design.pair_w:g}", f"{design.pair_l:g}", design.pair_fingers, "input pair"],
         ["M1, M4", f"{design.diode_w:g}", f"{design.load_l:g}", design.load_fingers, "diode loads"],
         ["M2, M5", f"{design.cross_w:g}", f"{design.load_l:g}", design.load_fingers, "cross-coupled loads"],
         ["M7", f"{design.mirror_w:g}", f"{design.mirror_l:g}", 2 * design.ratio_n, f"tail, 1:{2 * design.ratio_n} to its reference half"],
         ["injection", f"{design.injection_w:g}", f"{design.injection_l:g}", 1, "PMOS pass devices and dummies"],
         ["mixer switch", f"{design.mixer_w:g}", f"{design.mixer_l:g}", design.mixer_fingers,
          f"bench load, two per pin, source and drain at {design.mixer_cm:g} V"]])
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
        f"-{settings['g_ratio']:g} gm3, and the tail current that gives 403.5 MHz is found. The large-signal "
        "Gm of the pair at the design swing of 300 mVpp sets the frequency, f = Gm / (2 pi Ctot).",
        (f"- The pair's gm/ID was set by hand to {result['pair_gmid']:.0f} (option --pair-gmid)."
         if settings.get("pair_gmid") else
         f"- The pair with the least tail current that meets every bound is kept. Here that is gm/ID "
         f"{result['pair_gmid']:.0f}."),
        f"- The tail mirror starts at the thesis's gm/ID of 20 at L = {design.mirror_l:g} um and rises until "
        "its drain stays above 2 ID / gm at every corner and both ends of the range. It ends at "
        f"{result['tail_gmid']:.0f}.",
        f"- Ctot holds the devices, two mixer-switch gates and a layout estimate of {design.layout_ff:g} fF "
        "per node. The cross-coupled pair's gate-drain capacitance is counted once more for the opposite "
        "node, and the diode's is left out because it is shorted.",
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
    lines += ["Bounds and margins", "------------------", ""]
    tau_worst = max(result["checks"].values(), key=lambda check: check[2])
    lines += table(
        ["Bound", "Value", "Limit"],
        [["swing, 4 IT / (pi^2 f Ctot)", f"{result['swing_bound'] * 1e3:.0f} mVpp", "at least 300 mVpp"],
         ["power at 403.5 MHz", f"{result['power'] * 1e6:.1f} uW", f"at most {settings['power_limit'] * 1e6:.0f} uW"],
         ["G/gm3 at tt 27 C", f"{point.g / point.gm3:.3f}", "negative and above -1"],
         ["start-up Ctot / abs(G), worst corner at IBIAS_min", f"{tau_worst[2] * 1e9:.2f} ns", "at most 60 ns"]])
    lines += ["Checks at both ends of the range:", ""]
    rows = []
    for (process, temperature), (low, high, tau) in result["checks"].items():
        rows.append([f"{process} {temperature} C", f"{low.g / low.gm3:.3f}", f"{high.g / high.gm3:.3f}",
                     f"{low.vtail:.3f}", f"{high.vtail:.3f}", f"{tau * 1e9:.2f}"])
    lines += table(["Corner", "G/gm3 at IBIAS_min", "G/gm3 at IBIAS_max", "Tail node at min (V)",
                    "Tail node at max (V)", "Ctot/abs(G) (ns)"], rows)
    lines += ["Predictions", "-----------", ""]
    lines += table(
        ["Case at tt 27 C and IBIAS_nom", "Large-signal f (MHz)", "Small-signal f (MHz)", "Ctot (fF)"],
        [["schematic, no layout estimate", f"{schematic.f_large / 1e6:.1f}", f"{schematic.f_small / 1e6:.1f}",
          f"{schematic.ctot * 1e15:.1f}"],
         ["layout, estimate included", f"{layout.f_large / 1e6:.1f}", f"{layout.f_small / 1e6:.1f}",
          f"{layout.ctot * 1e15:.1f}"]])
    lines += [
        f"With the cross-coupled PMOS widened two-fold the prediction is: {result['fault_note']}.",
        "",
        "The schematic prediction is held against a schematic run at tt by tests/test_sizing.py (the 20 % proof).",
        "",
    ]
    lines += ["Hand adjustments", "----------------", ""]
    notes = []
    if settings.get("ibias_nom"):
        notes.append("- The bias range and its nominal point were set by hand (--ibias-min, --ibias-nom, "
                     "--ibias-max) from the characterisation run of the schematic with the layout estimate, "
                     "because the prediction at 300 mVpp misses the larger swing that the ring reaches there.")
    if settings.get("pair_gmid"):
        notes.append(f"- The pair's gm/ID was set by hand to {settings['pair_gmid']:g}. With the search's choice "
                     "the tail node falls below 2 ID / gm at ss 25 C at the characterised top of the bias range; "
                     "a wider pair lowers VGS and gives the tail that headroom back.")
    notes.append(f"- The G target of -{settings['g_ratio']:g} gm3 was chosen from schematic runs for 300 mVpp "
                 "at 403.5 MHz at every corner with the layout estimate (option --g-ratio).")
    lines += notes + [""]
    path = ROOT / "doc" / f"sizing_{design.kit}.rst"
    path.write_text("\n".join(lines))
    return path
