Layout primitives
=================

Every primitive is a Tcl proc for Magic in layout/primitives/. It draws one
new cell on the kit grid from the rules in kits/KIT.tcl, labels its pins on
metal and writes the cell's own SPICE subcircuit beside the layout, one line
per finger and no ``m=``. The kit is the first argument, and a kit file that
does not match the technology Magic has loaded is refused.

Common-centroid pair
--------------------

``pair KIT NAME W L FINGERS ?-type nmos|pmos? ?-common S|D? ?-dummies 1|0?``

W is the width of one finger and FINGERS the fingers of each device, an even
number. The gates lie along one diffusion row in ABBA order. A diffusion
strip between an A and a B gate carries the common net (S by default, D with
``-common D``), and every other strip carries the net of its own device.

- A gates are strapped by a poly bar above the row and B gates by a bar below
  it. The metal2 buses of A lie above the row and those of B below it, so the
  routing of B is the mirror image of the routing of A.
- A shared-drain pair with FINGERS a multiple of 4 is drawn in units of two
  fingers around an own strip (AABBBBAA), so both sources see the same
  strips. Every other pair is drawn finger by finger, where each common strip
  serves one A and one B finger and A keeps the two end strips.
- An own strip that serves two fingers gets two contact columns, so its
  resistance per finger equals that of an end strip.
- End dummies are on by default. Each dummy is shorted to its neighbouring
  strip and its gate is tied to the body at both ends of the row, so LVS
  drops it.
- Body taps sit at both ends of the row. A PMOS pair sits in its own n-well.

.. list-table:: Pair pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - GA, GB
     - metal1
     - gates of A and B
   * - DA, DB, S
     - metal2
     - drains and common source (``-common S``)
   * - D, SA, SB
     - metal2
     - common drain and sources (``-common D``)
   * - B
     - metal1
     - body, both taps

The narrowest pair is W 0.42 um on SKY130 (the smallest modelled width) and
W 0.30 um on SG13G2, the narrowest straight strip that holds a contact. The
SG13G2 device goes down to 0.15 um, which needs a widened contact region that
the pair does not draw. That row stays in signoff/pending.

Guard ring
----------

``ring KIT NAME KIND W H``

The ring closes around the box from (0, 0) to (W, H) with its inner edge on
the box edge, and carries a continuous tap, contact rows on all four sides
and a metal1 ring with the pin.

.. list-table:: Ring kinds
   :header-rows: 1

   * - Kind
     - Drawn
     - Pin
     - Smallest box
   * - substrate
     - p+ tap ring
     - VSS
     - 1.0 um (the kit fact ring_box_min)
   * - nwell
     - n+ tap ring in an n-well that covers the box
     - VDD
     - 1.0 um
   * - deep
     - deep n-well under the box, closed by an n-well ring with an n+ tap
       (SKY130 only)
     - VDD
     - n-well spacing (nwell.2a)

The n-well of the deep ring reaches nwell.5a outside the deep n-well and its
hole lies nwell.6 inside it, so the box is the isolated p-well.

Magic fills each contact row with cuts centred in the row, so a row may start
or end with a cut at its very edge. We keep the corners clean by construction.

- The top and bottom rows run into the corners.
- The side rows stop short of them by the largest spacing of the cuts drawn
  on the rows. On SKY130 that is mcon.2 (0.19 um), since mcon sits over licon
  (licon.2, 0.17 um). On SG13G2 it is Cnt.b (0.18 um).
- A side row too short for a cut is left out, and the top and bottom rows
  carry the contacts alone.

Boxes under 1 um a side are refused (the kit fact ring_box_min), because the
area inside the ring then breaks hole and implant rules that the ring does not
draw around. Down to the diffusion spacing, KLayout found m1.7 on SKY130 below
about 0.13 um2 of box, Act.e on SG13G2 below 0.15 um2 and pSD.l for SG13G2
substrate rings below about 0.32 um2. On SKY130 a box side of 0.625 um left a
0.375 um hole in the implant, under the 0.38 um of nsdm.1 and psdm.1. On
2026-12-23 we drew every ring kind at box sides from 1.0 to 1.6 um in 0.005 um
steps, one side at 1.0 um, and the kit's KLayout decks found nothing on either
kit. The same sides from 0.27 um on SKY130 gave 154 m1.7 errors.

On 2026-12-23 we drew 1,400 boxes of each kind on each kit, whose widths and
heights each step once through the 7 um above the smallest box in 0.005 um
steps. We checked them with the KLayout decks and, on SKY130, Magic's full
rules. No corner broke a rule. With side rows kept only the licon spacing from
the corners, 136 boxes of each SKY130 kind broke mcon.2.

Sweep and sign-off
------------------

layout/sweep.tcl draws every swept cell of a kit into build/layout/KIT/ with
its netlist, and writes the pair bench and the cell list. The sign-off of each
kit is signoff/primitives_KIT.toml, run whole in CI at tt 25 C, ss 45 C and
ff 25 C with RC extraction.

- Pairs: W at the kit minimum, 1 um and 2 um, times 2, 4 and 6 fingers, at the
  minimum length. NMOS pairs have a common source and PMOS pairs a shared
  drain. Two more pairs at twice the minimum length cover an NMOS pair with no
  dummies and a PMOS pair with a common source.
- Rings: a ring alone holds no device, so LVS has nothing to match. Each swept
  ring therefore encloses an NMOS or PMOS pair, and LVS sees the pair's body
  reach the ring through the substrate or the well. Substrate and n-well rings
  are swept on both kits and deep rings on SKY130, with eight boxes a kind
  (table below).
- The planted fault tests/faults/pair_spacing_cut.patch narrows every inner
  strip by one grid step on each side, and DRC must fail on both kits.
- The planted fault tests/faults/ring_corner_space.patch spaces the side rows
  of contacts for licon alone, and DRC must fail on SKY130. SG13G2 has one cut
  layer on its rows, so the fault has no SG13G2 form.

.. list-table:: Ring boxes, W x H in um
   :header-rows: 1

   * - Enclosed pair
     - SKY130 substrate and deep
     - SKY130 nwell
     - SG13G2 substrate
     - SG13G2 nwell
   * - smallest, 2 fingers
     - 5.01 x 3.62
     - 5.29 x 3.62
     - 5.34 x 3.64
     - 5.82 x 3.64
   * - W 1 um, 6 fingers
     - 9.81 x 4.20
     - 10.09 x 4.20
     - 10.78 x 4.34
     - 11.26 x 4.34
   * - W 2 um, 4 fingers
     - 7.41 x 5.20
     - 6.67 x 5.20
     - 8.06 x 5.34
     - 7.52 x 5.34
   * - W 2 um, 6 fingers
     - 9.81 x 5.20
     - 10.09 x 5.20
     - 10.78 x 5.34
     - 11.26 x 5.34
   * - smallest, 2 fingers
     - 6.245 x 4.400, 6.265 x 5.140, 6.090 x 4.665, 7.395 x 3.950
     - same
     - same
     - same

The boxes of the first four rows keep the clearance around their pair. The
four boxes of the last row are off the 0.01 um grid. With side rows kept only
the licon spacing from the corners, the first two of them broke mcon.2 in
SKY130 substrate and n-well rings and the last two in deep rings.

This gives 44 cells on SKY130 and 36 on SG13G2.

Limits
------

The pair bench (layout/pair_bench.tcl) places every swept pair three times on
the extracted netlist. Gates and own nets sit at VDD/2, and the common net and
the body sit on their rail (ground for NMOS, VDD for PMOS).

.. list-table:: Primitive rows
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Measured as
   * - pair_cgg
     - pair.cgg_mismatch_pct
     - -5 % to 5 %
     - 200 (CA - CB) / (CA + CB), with CA from the 1 MHz current into GA
       while every other pin is held, then CB the same way
   * - pair_id
     - pair.id_mismatch_pct
     - -1.5 % to 1.5 %
     - 200 (IA - IB) / (IA + IB) through the own nets, both devices at the
       same bias

Every pair must hold both rows at every corner. The gate-capacitance limit is
set for the VCO, where a pair's gates load a phase node of about 45 fF, so 5 %
of a few fF of gate is well under 1 % of the node. The current limit keeps the
systematic error of a load or mirror pair near 1 mV of gate voltage at the
loads' gm/ID.

Results
-------

Worst values over the three corners from ``signoff run
signoff/primitives_KIT.toml`` on 2026-12-23, both ending in SIGNOFF PASS.
The rings carry no bench row, so the figures are those of the pairs.

.. list-table::
   :header-rows: 1

   * - Kit
     - pair_cgg worst
     - pair_id worst
     - Cells (pairs, rings)
     - Faults caught
     - CPU time (user + system)
   * - SKY130
     - 3.46 % at ss 45 C
     - 1.07 % at ff 25 C
     - 44 (20, 24)
     - 2 of 2
     - 90 s
   * - SG13G2
     - 3.45 % at ss 45 C
     - 0.48 % at ff 25 C
     - 36 (20, 16)
     - 1 of 1
     - 75 s

- The largest gate mismatch is on the narrowest pairs. The end dummies are
  tied to the body next to the A gates, which adds about 0.03 to 0.1 fF to A.
  The pair without dummies reads 0.03 %.
- The largest current mismatch is on shared-drain pairs of 2 and 6 fingers,
  where A's sources are the end strips and Magic's resistance network runs
  through the shorted dummies. Common-source pairs stay under 0.1 %.
- A common-source NMOS pair of 1 um fingers at minimum length, 4 each, adds
  7.4 fF of wiring capacitance on SKY130 and 7.2 fF on SG13G2, summed over all
  its nets. These are the sums of the capacitors of Magic's extraction with
  cthresh 0, run on 2026-12-23. The VCO's layout-capacitance estimate must
  carry its share of them.

The bench's arithmetic has its own tests in tests/pair_bench.tcl, run on the
schematic netlists. A planted capacitor of 2 % of Cgg on GA and then on GB, and
a planted current of 1 % beside A and then beside B, must read with the right
size and sign. Cgg from the AC run must agree within 1 % with a transient ramp
on the gate.
