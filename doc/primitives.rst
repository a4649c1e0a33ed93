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
     - diffusion spacing (difftap.3, Act.b)
   * - nwell
     - n+ tap ring in an n-well that covers the box
     - VDD
     - diffusion spacing
   * - deep
     - deep n-well under the box, closed by an n-well ring with an n+ tap
       (SKY130 only)
     - VDD
     - n-well spacing (nwell.2a)

The n-well of the deep ring reaches nwell.5a outside the deep n-well and its
hole lies nwell.6 inside it, so the box is the isolated p-well.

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
  ring therefore encloses the smallest and the largest NMOS or PMOS pair, and
  LVS sees the pair's body reach the ring through the substrate or the well.
  Substrate and n-well rings are swept on both kits and deep rings on SKY130.
- The planted fault tests/faults/pair_spacing_cut.patch narrows every inner
  strip by one grid step on each side, and DRC must fail on both kits.

This gives 26 cells on SKY130 and 24 on SG13G2.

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
signoff/primitives_KIT.toml`` on 2026-12-22, both ending in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Kit
     - pair_cgg worst
     - pair_id worst
     - Cells
     - CPU time (user + system)
   * - SKY130
     - 3.46 % at ss 45 C
     - 1.07 % at ff 25 C
     - 26
     - 39 s
   * - SG13G2
     - 3.45 % at ss 45 C
     - 0.48 % at ff 25 C
     - 24
     - 46 s

- The largest gate mismatch is on the narrowest pairs. The end dummies are
  tied to the body next to the A gates, which adds about 0.03 to 0.1 fF to A.
  The pair without dummies reads 0.03 %.
- The largest current mismatch is on shared-drain pairs of 2 and 6 fingers,
  where A's sources are the end strips and Magic's resistance network runs
  through the shorted dummies. Common-source pairs stay under 0.1 %.
- A pair of 1 um fingers, 4 each, adds about 7 fF of wiring on both kits, which
  the VCO's layout-capacitance estimate must carry.

The bench's arithmetic has its own tests in tests/pair_bench.tcl, run on the
schematic netlists. A planted capacitor of 2 % of Cgg on GA and then on GB, and
a planted current of 1 % beside A and then beside B, must read with the right
size and sign. Cgg from the AC run must agree within 1 % with a transient ramp
on the gate.
