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
  own closed substrate ring at the least clearance;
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
- The tail node runs from both source buses of the pair to the mirror's
  output bus on two trunks, one on each side.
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
  the carrier bench on the RC-extracted netlist.
- layout/check_rings.tcl counts the closed substrate rings in a band 1.5 um
  wide around each tail mirror and fails unless each tail has exactly one.
  ``make ring-check`` runs it on both kits. Its fixtures are in
  tests/cases/rings/, drawn by their generator there.
- Three planted faults run with the sign-off: the tail fingers at half width
  in the generator only (lvs), the crossed link left open at cell I's input
  (lvs), and cell Q's tail ring left out (the ring check).

Figures
-------

.. list-table:: Area, the sign-off's cell figure
   :header-rows: 1

   * - Kit
     - Area
     - Limit
   * - SKY130
     - 3297.1 um2
     - 6400 um2
   * - SG13G2
     - 4420.9 um2
     - 6400 um2

The extracted phase-node capacitance is in doc/extracted_KIT.rst, written
by ``python3 sizing/extracted.py --kit KIT``. The layout part per node is
19.0 to 20.7 fF on SKY130 and 13.2 to 14.6 fF on SG13G2, against the 15 fF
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
bench on the RC-extracted netlist at every corner. The search holds IBIAS
inside the datasheet range, so where 403.5 MHz lies outside it the search
ends at IBIAS_max and the bench prints the out-of-range power and swing.

.. list-table:: Carrier figures, short form
   :header-rows: 1

   * - Corner
     - SKY130 f (MHz)
     - SKY130 power (uW)
     - SKY130 swing (mVpp)
     - SG13G2 f (MHz)
     - SG13G2 power (uW)
     - SG13G2 swing (mVpp)
   * - tt 37 C
     - 376.8 at IBIAS_max
     - out of range
     - out of range
     - 403.48
     - 44.2
     - 637.3
   * - tt 25 C
     - 372.3 at IBIAS_max
     - out of range
     - out of range
     - 403.46
     - 44.9
     - 651.9
   * - tt 45 C
     - 379.1 at IBIAS_max
     - out of range
     - out of range
     - 403.50
     - 43.7
     - 627.2
   * - ss 25 C
     - 297.1 at IBIAS_max
     - out of range
     - out of range
     - 350.2 at IBIAS_max
     - out of range
     - out of range
   * - ss 45 C
     - 308.3 at IBIAS_max
     - out of range
     - out of range
     - 362.1 at IBIAS_max
     - out of range
     - out of range
   * - ff 25 C
     - 403.51
     - 58.8
     - 392.9
     - 403.54
     - 37.1
     - 500.1
   * - ff 45 C
     - 403.51
     - 59.6
     - 387.1
     - 403.48
     - 36.1
     - 473.0

- At IBIAS_nom and tt 37 C the extracted rings run at 317.9 MHz (SKY130)
  and 361.9 MHz (SG13G2), against 393.1 and 410.8 MHz on the schematic with
  15 fF per output (carrier bench, tt 37 C).
- The tail nodes carry 23.1 fF (SKY130) and 25.0 fF (SG13G2) of wiring,
  which the sizing's balance does not hold. This, more than the outputs'
  layout capacitance, slows the extracted ring (design review, case 28).
- The VDD current over 2 IBIAS reads 15.2 to 15.9 on SKY130 and 16.8 to
  20.1 on SG13G2, against N + 1/2 = 16.5 times the mirrors' own ratio.
- CPU time, user and system: the carrier bench at its seven runs took
  93 minutes on SKY130 and 27 minutes on SG13G2. One deck on the schematic
  took 17 s (SKY130) and 30 s (SG13G2) in the short form.
