VCO layout
==========

layout/vco.tcl draws the whole VCO of a kit from the primitives, reading the
sizes from design/KIT/sizes.tcl. It writes every cell as a .mag file, the top
cell as build/layout/KIT/vco/vco.gds, and done.txt last, which make takes as
the proof that the generator ran to its end.

Floorplan
---------

The two delay cells stand with their pair and load columns side by side
about the VCO's centre line, cell Q as the mirror image of cell I. Each
cell's tail mirror runs outwards from under its column, and a half of the
decap filler sits at each end. Above each column a row holds its two
switches, the injection pass devices over cell I and the Q dummies over
cell Q. On SKY130 the INJENB inverter stands left of cell I's column, over
its tail.

Each delay cell is drawn from the bottom as:

- the tail mirror (1:2N with one reference finger and end dummies) in its
  own closed substrate ring at the least clearance, with half a micron more
  above it. The mirror is drawn with ``-out_side opposite``, so its gate bar
  and S bus lie at the bottom next to the VSS rail and its OUT bus alone at
  the top, facing the pair;
- over the mirror's inner end, the input pair M3/M6 in a substrate ring of
  its own;
- the cross-coupled loads M2/M5 and above them the diode loads M1/M4, both
  in one n-well ring.

The pairs are drawn without end dummies. The pair primitive ties its
dummies to the A device's end strips, which here would load OUTN alone and
unbalance the two outputs of each cell. The mirror keeps its dummies, which
are shorted to VSS.

Routing
-------

- Inside each cell, OUTN and OUTP run on metal3 trunks on either side of
  the pair rows, from the pair up to the top edge, where they are the pins
  IP, IN, QP and QN. Each pair's A bus reaches right and its B bus left, so
  that no via2 lands beside another bus.
- The tail node runs on one metal3 trunk from the pair's source bus below
  its row straight down to the mirror's output bus, left of the lower input
  gate's stack. The pair's source strips join its two source buses. The pair
  is drawn with ``-metal1 end``.
- The four phase nodes cross between the columns on metal4 tracks over the
  input pairs, 1 um apart. Each output trunk meets its own track, and each
  input pad of a pair rises or falls on metal3 to the track it takes.
- Each switch's source reaches its output trunk and its drain a riser to
  its pin at the top edge. The gates meet on a metal4 enable line under the
  VDD rail.
- VSS runs along the bottom edge over the bottom sides of both tail rings,
  and the filler halves reach it through metal1 plates. VDD runs along the
  top edge, and the load rings reach it through metal1 straps. On SKY130 a
  metal4 VSS line under the VDD rail takes the NMOS switch bodies and the
  inverter to metal3 spines at both ends of the VCO.
- Every routing shape is drawn in grid units and lies on the kit grid.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
   * - VDD
     - metal1
     - top
   * - VSS
     - metal1
     - bottom
   * - IBIAS
     - metal2
     - bottom
   * - INJENB
     - metal3
     - top
   * - INJP, INJN, INJDP, INJDN
     - metal3
     - top
   * - IP, IN, QP, QN
     - metal3
     - top

Checks
------

- ``signoff run signoff/vco_KIT.toml`` runs drc, lvs and pex on the cell and
  the benches on the RC-extracted netlist.
- layout/check_rings.tcl counts the closed substrate rings in a band 1.5 um
  wide around each tail mirror and fails unless each tail has exactly one.
  ``make ring-check`` runs it on both kits. Its fixtures are in
  tests/cases/rings/, drawn by their generator there.
- Five planted faults run with the sign-off: the tail fingers at half width
  in the generator only (lvs), the crossed link left open at cell I's input
  (lvs), cell Q's tail ring left out (the ring check), the cross-coupled
  loads widened two-fold in the sizes file, and the crossed link uncrossed
  in the schematic and the layout (the spec rows of doc/vco_benches.rst).

Figures
-------

.. list-table:: Area, the sign-off's cell figure
   :header-rows: 1

   * - Kit
     - Area
     - Limit
   * - SKY130
     - 3308.4 um2
     - 6400 um2
   * - SG13G2
     - 4447.1 um2
     - 6400 um2

The extracted phase-node capacitance is in doc/extracted_KIT.rst, written
by ``python3 sizing/extracted.py --kit KIT``. The layout part per node is
17.9 to 19.5 fF on SKY130 and 12.7 to 14.1 fF on SG13G2, against the 15 fF
that the sizing took. The N outputs carry about 0.8 fF more than the P
outputs on both kits, because the A device of each pair, which drives the
N output, keeps the end strips of its row.

A first floorplan, with the filler between the two cells and VSS shields
between the crossing tracks, gave 35 to 37 fF on SKY130 and 64 to 66 fF on
SG13G2. Most of it was the shields' side coupling along tracks that ran
across the whole VCO.

Carrier on the extracted VCO
----------------------------

``signoff sim signoff/vco_KIT.toml carrier -D short=1`` ran the carrier
bench on the RC-extracted netlist of this layout at every corner, with the
bias ranges before they moved (SKY130 IBIAS_max 1.204 uA). Where 403.5 MHz
lies outside the range the search ends at its end and the bench prints the
out-of-range power and swing.

.. list-table:: Carrier figures, short form
   :header-rows: 1

   * - Corner
     - SKY130 power (uW)
     - SKY130 swing (mVpp)
     - SG13G2 power (uW)
     - SG13G2 swing (mVpp)
   * - tt 37 C
     - 62.7
     - 420.7
     - 33.5
     - 433.2
   * - tt 25 C
     - 62.6
     - 426.2
     - 33.6
     - 440.3
   * - tt 45 C
     - 62.9
     - 418.0
     - 33.4
     - 428.5
   * - ss 25 C
     - 353.4 MHz at IBIAS_max
     - out of range
     - 36.3
     - 508.2
   * - ss 45 C
     - 364.2 MHz at IBIAS_max
     - out of range
     - 36.0
     - 497.6
   * - ff 25 C
     - 53.7
     - 326.5
     - 30.1
     - 349.6
   * - ff 45 C
     - 54.9
     - 324.4
     - 405.4 MHz at IBIAS_min
     - out of range

- At IBIAS_nom and tt 37 C the extracted rings run at 352.8 MHz (SKY130)
  and 432.3 MHz (SG13G2), against 393.1 and 410.8 MHz on the schematic with
  15 fF per output.
- The tail nodes carry 11.1 fF (SKY130) and 11.2 fF (SG13G2) of wiring.
  The first drawing, with the mirror's output bus beside its source bus and
  under its reference bar, gave 23.1 and 25.0 fF, and its rings ran at 317.9
  and 361.9 MHz (design review, case 28).
- The rings, the pairs' and loads' rings and the filler draw single contact
  cuts 5 um apart (``-cut_pitch``), which took the SKY130 extracted netlist
  from 7594 to 2763 resistors (design review, case 30).
- The other benches are in doc/vco_benches.rst.
