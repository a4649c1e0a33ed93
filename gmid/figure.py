import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from gmid.kit import ROOT, Kit  # noqa: E402
from gmid.lookup import Table, TableError  # noqa: E402

THESIS_PAIR = 23.0
THESIS_TAIL = 20.0
THESIS_BOUNDARY = 25.0          # weak to moderate inversion at 120 nm in the thesis
EKV_BOUNDARY = 2 / (1 + math.sqrt(5))   # gm/ID at inversion coefficient 1, over its weak-inversion peak
DASHES = ["", "8,4", "2,3"]


def lengths(kit):
    shortest = float(Table.load(kit, "nmos", "tt", 27).lengths[0])
    return [round(shortest * factor, 3) for factor in (1, 2, 3)]


def at_gmid(table, quantity, gmid, length, vds):
    try:
        return table.at_gmid(quantity, gmid, length, vds)
    except TableError:
        return None


def svg_figure(kit, table, vds):
    """fT against gm/ID at three lengths, log fT."""
    width, height, left, bottom, top, right = 560, 400, 70, 50, 20, 150
    x_range = (5.0, 30.0)
    y_range = (0.01, 100.0)

    def x_of(gmid):
        return left + (gmid - x_range[0]) / (x_range[1] - x_range[0]) * (width - left - right)

    def y_of(ft_ghz):
        fraction = (math.log10(ft_ghz) - math.log10(y_range[0])) / (math.log10(y_range[1]) - math.log10(y_range[0]))
        return height - bottom - fraction * (height - top - bottom)

    parts = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="12">',
        f"<!-- written by gmid/figure.py from build/gmid/{kit}/nmos_tt_27.npz -->",
        f'<rect x="{left}" y="{top}" width="{width - left - right}" height="{height - top - bottom}" fill="none" stroke="black"/>',
    ]
    for gmid in range(5, 31, 5):
        x = x_of(gmid)
        parts.append(f'<line x1="{x:.1f}" y1="{height - bottom}" x2="{x:.1f}" y2="{height - bottom + 5}" stroke="black"/>')
        parts.append(f'<text x="{x:.1f}" y="{height - bottom + 18}" text-anchor="middle">{gmid}</text>')
    for exponent in range(-2, 3):
        y = y_of(10.0 ** exponent)
        parts.append(f'<line x1="{left - 5}" y1="{y:.1f}" x2="{left}" y2="{y:.1f}" stroke="black"/>')
        parts.append(f'<text x="{left - 8}" y="{y + 4:.1f}" text-anchor="end">{10.0 ** exponent:g}</text>')
    parts.append(f'<text x="{(left + width - right) / 2:.0f}" y="{height - 12}" text-anchor="middle">gm/ID (1/V)</text>')
    parts.append(f'<text x="16" y="{(top + height - bottom) / 2:.0f}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {(top + height - bottom) / 2:.0f})">fT (GHz)</text>')
    for dash, length in zip(DASHES, lengths(kit)):
        gmid = table.curve("gmid", length, vds)
        ft = table.curve("ft", length, vds) / 1e9
        keep = np.isfinite(gmid) & (gmid >= x_range[0]) & (gmid <= x_range[1]) & (ft >= y_range[0]) & (ft <= y_range[1])
        points = " ".join(f"{x_of(g):.1f},{y_of(f):.1f}" for g, f in zip(gmid[keep], ft[keep]))
        style = f' stroke-dasharray="{dash}"' if dash else ""
        parts.append(f'<polyline points="{points}" fill="none" stroke="black" stroke-width="1.5"{style}/>')
        index = DASHES.index(dash)
        y = top + 20 + 20 * index
        parts.append(f'<line x1="{width - right + 15}" y1="{y}" x2="{width - right + 55}" y2="{y}" stroke="black" stroke-width="1.5"{style}/>')
        parts.append(f'<text x="{width - right + 60}" y="{y + 4}">L {length:g} um</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def rst_tables(kits):
    lines = [".. written by gmid/figure.py from build/gmid/KIT/DEVICE_tt_27.npz; run make tables first", ""]
    lines += [".. list-table:: fT and ID/W at the thesis's gm/ID, tt 27 C, VDS = VDD/2, W 2 um",
              "   :header-rows: 1", ""]
    header = ["Kit", "Device", "L (um)", "Peak gm/ID", "Top of the branch", "fT at 23 (GHz)", "ID/W at 23 (uA/um)",
              "fT at 20 (GHz)", "ID/W at 20 (uA/um)"]
    lines.append("   * - " + header[0])
    lines += [f"     - {cell}" for cell in header[1:]]
    for kit in kits:
        vds = Kit(kit).vdd / 2
        for device in ("nmos", "pmos"):
            table = Table.load(kit, device, "tt", 27)
            for length in lengths(kit):
                reach = table.curve("gmid", length, vds)
                row = [kit, device, f"{length:g}", f"{np.nanmax(reach):.1f}", f"{table.branch_top(length, vds):.1f}"]
                for gmid in (THESIS_PAIR, THESIS_TAIL):
                    ft = at_gmid(table, "ft", gmid, length, vds)
                    density = at_gmid(table, "id_w", gmid, length, vds)
                    row += ["not reached", "not reached"] if ft is None else [f"{ft / 1e9:.2f}", f"{density * 1e6:.3f}"]
                lines.append("   * - " + row[0])
                lines += [f"     - {cell}" for cell in row[1:]]

    # Where the thesis's values move: the same place relative to the weak to
    # moderate boundary, taken at inversion coefficient 1 of the NMOS at the
    # shortest length.
    lines += ["", ".. list-table:: The thesis's gm/ID moved to each kit (NMOS, shortest L, tt 27 C)",
              "   :header-rows: 1", "",
              "   * - Kit", "     - Weak-inversion peak", "     - Boundary at IC 1",
              "     - Pair (thesis 23)", "     - Tail (thesis 20)"]
    for kit in kits:
        vds = Kit(kit).vdd / 2
        table = Table.load(kit, "nmos", "tt", 27)
        peak = float(np.nanmax(table.curve("gmid", lengths(kit)[0], vds)))
        boundary = EKV_BOUNDARY * peak
        lines += [f"   * - {kit}", f"     - {peak:.1f}", f"     - {boundary:.1f}",
                  f"     - {THESIS_PAIR / THESIS_BOUNDARY * boundary:.1f}",
                  f"     - {THESIS_TAIL / THESIS_BOUNDARY * boundary:.1f}"]
    return "\n".join(lines) + "\n"


def main():
    kits = ["sky130", "sg13g2"]
    for kit in kits:
        table = Table.load(kit, "nmos", "tt", 27)
        path = ROOT / "doc" / f"gmid_ft_{kit}.svg"
        path.write_text(svg_figure(kit, table, Kit(kit).vdd / 2))
        print(f"wrote {path.relative_to(ROOT)}")
    path = ROOT / "doc" / "gmid_tables.rst"
    path.write_text(rst_tables(kits))
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
