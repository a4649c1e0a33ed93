Layout primitives
=================

Every primitive is a Tcl proc for Magic in layout/primitives/. It draws one
new cell on the kit grid from the rules in kits/KIT.tcl, labels its pins on
metal and writes the cell's own SPICE subcircuit beside the layout, one line
per finger and no ``m=``. The kit is the first argument, and a kit file that
does not match the technology Magic has loaded is refused.

Common-centroid pair
--------------------

``pair KIT NAME W L FINGERS ?-type nmos|pmos? ?-common S|D? ?-dummies 1|0? ?-metal1 full|end?``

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
- ``-metal1 end`` passes the row's option of that name on (see Shared device
  row). The VCO's input pair uses it.
- End dummies are on by default. Each dummy is shorted to its neighbouring
  strip and its gate is tied to the body at both ends of the row, so LVS
  drops it.
- Each gate bar carries one contact at the centre of the row, and both bars
  span every real gate, so A and B see the same poly.
- Body taps sit at both ends of the row, with a tie bar on a long row (see
  Shared device row). A PMOS pair sits in its own n-well.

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

Current mirror
--------------

``mirror KIT NAME W L FINGERS ?-type nmos|pmos? ?-ratio N? ?-out_side gate|opposite?``

FINGERS is the number of reference fingers and the output has N times as
many, all of width W. The reference sits at the centre of one row with half
of the output fingers on each side, and one dummy finger closes each end. All
gates share one poly bar above the row, and the reference drains rise in
metal1 to the metal1 bar over it, so the reference is a diode.

- The strip between the reference and the output is a source. Each output
  half therefore starts from its end dummy on whichever net makes it end on a
  source.
- An even reference count shares one diffusion with the output. An odd count
  ends on a drain on one side, so the reference then sits in a diffusion of
  its own between two breaks of the diffusion space. The tail mirrors of the
  VCO (one reference finger) are drawn this way.
- A ratio whose output count is odd cannot be split evenly around the
  reference and is refused, for example 1:3 with one reference finger. The
  same ratio with two reference fingers is drawn.
- Each dummy is shorted to its inner strip and its gate is tied to the body at
  both ends of the row, as in the pair, so LVS drops it.
- Body taps sit at both ends of the row, with a tie bar on a long row (see
  Shared device row), and a PMOS mirror sits in its own n-well.
- By default the S bus and then the OUT bus lie above the row, under the gate
  bar. With ``-out_side opposite`` the gates hang from a bar below the row,
  the S bus lies between the row and that bar, and the OUT bus lies alone
  above the row. The reference drains then fall to the bar. The strips also
  take ``-metal1 end`` of the row. This keeps the output off the source bus,
  the gate bar and most of the source strips, and the VCO's tail mirrors are
  drawn this way.

.. list-table:: Mirror pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - REF
     - metal1
     - gates and reference drain
   * - OUT
     - metal2
     - output drain
   * - S
     - metal2
     - sources
   * - B
     - metal1
     - body, both taps

The smallest mirror is one reference finger at 1:2 of the kit's narrowest
finger and shortest gate.

Multi-finger switch
-------------------

``switch_device KIT NAME W L FINGERS ?-type nmos|pmos|tgate?``

The proc is named switch_device because switch is a Tcl command. A switch is
one device of FINGERS fingers of width W. Sources and drains alternate from a
source strip at the left end, and every gate hangs from one poly bar above
the row (a comb) under a metal1 bar with a contact over each finger. Body taps
sit at both ends, and a PMOS switch sits in its own n-well.

With ``-type tgate`` the proc draws an NMOS and a PMOS switch of the same W, L
and FINGERS as two subcells, NAME_nmos and NAME_pmos, side by side at the
larger of the well and diffusion spacings. Both halves share their y
placement, so their D and S buses run straight across, and their gates and
bodies come out on pins of their own.

.. list-table:: Switch pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - D, S
     - metal2
     - drain and source (both halves of a transmission gate)
   * - G
     - metal1
     - gate
   * - B
     - metal1
     - body
   * - GN, GP
     - metal1
     - NMOS and PMOS gates (transmission gate)
   * - BN, BP
     - metal1
     - NMOS and PMOS bodies (transmission gate)

The smallest switch is one finger of the kit's narrowest width at the
shortest gate.

Shared device row
-----------------

The pair, the mirror and the switch draw their fingers with one row
generator in layout/primitives/row.tcl, ``guapo::device_row``, and their end
taps with ``guapo::row_taps``. The decap filler keeps a plan of its own,
because its rows carry their tap strip and poly bar inside the filler's box.

- The row places strips and gates along x from the kit's rules, with one or
  more contact columns a strip. Gates hang from a poly bar above the row or
  from its mirror image below it, each strapped by a contact over every gate
  or by one contact at the bar's centre.
- Strips reach metal2 buses above or below the row. The buses on the two
  sides are mirror images about the row's centre line. Strips of the gate net
  reach the bar above the row, or the bar below it when every gate hangs
  there.
- By default each strip carries metal1 over its whole contact column. With
  ``-metal1 end``, on a kit with local interconnect (SKY130), the local
  interconnect carries each strip out of the row, a local via sits under each
  via1 at the bus edge nearer the row, and metal1 is only a pad there. A strip
  of the gate net keeps a metal1 stub from the end of its column to the bar.
  Most of a row's coupling between neighbouring strips is their metal1 side
  by side along the finger, so this cuts it. The local via sits at the bus
  edge rather than its centre, because centred its local interconnect would
  come closer than the local spacing to that of the gate bar. On SG13G2,
  which has no local interconnect, the option draws the default strips.
- The row returns the lowest edge of its poly, poly contacts, metal1 and
  local interconnect, which the tie bar below must clear.

A row whose diffusion lies farther from both end taps than the kit's
latch-up distance gets a tie bar, a tap strip under the whole row with a
row of contacts, joined in metal1 to both end taps.

.. list-table:: Tie distance
   :header-rows: 1

   * - Kit
     - Rule
     - Distance
     - Measured from
   * - SKY130
     - LU.2, LU.3
     - 15 um
     - the tap contacts, as Magic's full rules grow them
   * - SG13G2
     - LU.a, LU.b
     - 20 um
     - the tap

The bar's top edge is the highest that keeps every spacing to what lies
above it.

- The diffusion and the end taps keep the diffusion spacing.
- The gates keep the implant spacing, gate_to_ptap or gate_to_ntap in the
  kit file. On SG13G2 that is pSD.j or pSD.i plus the 0.03 um by which the
  tap's implant edge stands off the tap. On SKY130 it is the diffusion spacing
  difftap.3.
- Poly keeps the poly to diffusion spacing, and poly keeps the contact to
  gate spacing from the bar's contacts.
- Poly contacts, metal1 and local interconnect keep their own spacings. A
  dummy's tie pad is wider than the tap's metal1, so the bar's metal1 keeps
  the metal1 space below the pad rather than leave a notch.

In a switch at the kit's least poly overhang, the implant spacing sets the
bar on both kits. The tests read the drawn cell back and check this, and
they check that a row one step inside the distance has two taps and one
step past it has three.

MOS decap filler
----------------

``decap KIT NAME W H ?-w FINGER_W? ?-l FINGER_L?``

The filler fills the box from (0, 0) to (W, H) with NMOS gate-oxide
capacitors, gate on VDD, and drain, source and body on VSS, on both kits.
Fingers are FINGER_W wide and FINGER_L long, 5 um by 5 um by default.

- Each device is one row of fingers sharing one diffusion, with a tap strip
  under it and a poly bar with a row of contacts above it. Rows stack in y,
  all alike, and the cell takes as many fingers per row and as many rows as
  the box holds. Room left over stays empty at the right and under the VDD
  rail.
- The first contact column of every row rises as a VSS spine and a VDD spine
  runs right of the last column, so the metal1 of the two nets interleaves
  like two combs and no metal2 is needed.
- Everything but the rails keeps half a spacing from the box edge, so fillers
  abut side by side. A filler stacked on another must be flipped in y, or its
  VDD rail meets the VSS rail above.
- NAME.txt beside the netlist gives the drawn sizes in the names of the sizes
  file (decap_w, decap_l, decap_fingers, decap_count), so the schematic's
  filler matches the layout for LVS. LVS merges the parallel fingers and
  compares their total width, so one finger more or less fails.

``decap_box KIT FINGER_W FINGER_L FINGERS COUNT`` returns the smallest box
that holds COUNT devices of FINGERS fingers. The VCO's filler of 4 devices of
4 fingers of 5 um by 5 um takes 22.020 x 24.625 um on SKY130 and
22.300 x 24.500 um on SG13G2.

.. list-table:: Decap pins
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - VDD
     - metal1
     - gates, rail along the top edge
   * - VSS
     - metal1
     - drains, sources and body, rail along the bottom edge

A box too small for one finger is refused with the smallest box in the
message. At the default fingers that is 6.180 x 6.220 um on SKY130 and
6.160 x 6.230 um on SG13G2. Each more finger adds FINGER_L plus 0.28 um
(SKY130) or 0.38 um (SG13G2) of width, and each more row FINGER_W plus
1.135 um or 1.09 um of height.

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
- Mirrors: W at the kit minimum, 1 um and the VCO's tail finger (1.47 um on
  SKY130, 1.35 um on SG13G2), times ratios 1:2, 1:8 and the VCO's 1:2N (1:32
  on both kits), with one reference finger, NMOS and PMOS, at the VCO's mirror
  length (0.5 um and 1.0 um). One more mirror of each type has two reference
  fingers at 1:4 of 1 um, which shares one diffusion with its output.
- Switches: W at the kit minimum, 1 um and the VCO's injection finger
  (1.35 um on SKY130, 1.55 um on SG13G2), times 1, 2 and 4 fingers, NMOS and
  PMOS, at the minimum length. Five transmission gates take the three widths
  at 2 fingers and 1 um at 1 and 4 fingers.
- Tie bar boundaries: for a switch of each type at the injection finger and
  minimum length, and for the VCO's NMOS tail mirror with one reference
  finger, the longest row that needs no tie bar and the first that needs one
  (table below). The SKY130 VCO mirror at 1:32 is itself the longest mirror
  without a bar, so it is not drawn twice.
- Decap fillers: the smallest boxes for 1, 2 and 4 fingers times 1, 2 and 4
  rows of the VCO's 5 um fingers, two fillers of 3.5 um fingers (1 by 1 and
  2 by 3), one of 2 um fingers (3 by 2), and a box grown 0.645 um wider and
  0.455 um higher than the smallest for 2 by 2 at 5 um, whose spare room
  stays empty.
- Rings: a ring alone holds no device, so LVS has nothing to match. Each swept
  ring therefore encloses an NMOS or PMOS pair, and LVS sees the pair's body
  reach the ring through the substrate or the well. Substrate and n-well rings
  are swept on both kits and deep rings on SKY130, with eight boxes a kind
  (table below).
- The planted fault tests/faults/pair_spacing_cut.patch narrows every inner
  strip of the shared row by one grid step on each side, the pair's among
  them, and DRC must fail on both kits.
- The planted fault tests/faults/ring_corner_space.patch spaces the side rows
  of contacts for licon alone, and DRC must fail on SKY130. SG13G2 has one cut
  layer on its rows, so the fault has no SG13G2 form.

.. list-table:: Tie bar boundary cells
   :header-rows: 1

   * - Cell
     - SKY130
     - SG13G2
   * - switch, NMOS and PMOS
     - 67 fingers without a bar, 68 with one
     - 77 fingers without a bar, 78 with one
   * - tail mirror, 1 reference finger
     - 1:32 without a bar, 1:34 with one
     - 1:24 without a bar, 1:26 with one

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

This gives 100 cells on SKY130 (20 pairs, 24 rings, 20 mirrors, 23 switches,
13 fillers) and 92 on SG13G2 (16 rings).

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

The mirror, switch and decap benches (layout/primitive_benches.tcl) place
every swept cell of their kind once on the extracted netlist. The corner
parameters vtail_min, vtail_max and level in signoff/primitives_KIT.toml are
the sizing report's tail node at IBIAS_min and IBIAS_max and its injection
level, at the same corner.

.. list-table:: Mirror, switch and decap rows
   :header-rows: 1

   * - Row
     - Figure
     - SKY130 limit
     - SG13G2 limit
     - Measured as
   * - mirror_ratio
     - mirror.ratio_error_pct
     - -15 % to 15 %
     - -25 % to 25 %
     - 100 (IOUT / (N IREF) - 1), with REF fed at the VCO's reference
       density at one end of the bias range and OUT held at the tail node of
       that end, both ends
   * - switch_nmos (SKY130), switch_pmos (SG13G2)
     - switch.ron_TYPE_kohm_um
     - at most 15 kohm um
     - at most 30 kohm um
     - on-resistance times total width, with D and S 10 mV apart around the
       injection level and the gate at the injection device's drive (NMOS at
       VDD, PMOS at 0 V)
   * - switch_tgate
     - switch.ron_tgate_kohm_um
     - at most 15 kohm um
     - at most 30 kohm um
     - the same, with both halves on and the width of one half
   * - switch_pmos (SKY130), switch_nmos (SG13G2)
     - switch.ron_TYPE_kohm_um
     - 15 kohm um, stretch
     - 30 kohm um, stretch
     - the same for the other type, printed and not binding
   * - decap_density
     - decap.cap_ff_per_um2
     - at least 3.6 fF/um2
     - at least 5.8 fF/um2
     - capacitance at 1 MHz with VDD at its DC level, over the area of the
       filler's box

- The mirror's tail node sits near the edge of saturation, so the output
  current is off N IREF even in the schematic. The tables predict -5.6 % to
  -10.3 % on SKY130 and -18.9 % to +20.9 % on SG13G2 at these three corners
  and both ends (SG13G2's mirror runs in weak inversion, where DIBL moves the
  current by a few percent per 10 mV of drain). The limits leave about 5
  points above those for the layout and the narrow fingers. A mirror that
  loses half its output, or whose REF and OUT are swapped, reads beyond -50 %.
- The injection device must conduct at least 10 times the 10 uS of the
  injection source at every corner, so 100 uS. For the earlier pass width of
  1.5 um on SKY130 and 3 um on SG13G2 that is at most 10 kohm, or 15 and
  30 kohm um per um of width. The limits were set from those widths and are
  kept as they are. The pass tables give about 8 to 11.5 kohm um on
  SKY130 and 4.3 to 20.4 kohm um on SG13G2 at these corners.
- Only the kit's injection type must meet the switch limit alone. The other
  type is not the injection device on that kit (a PMOS gated at 0 V at
  0.9 V on SKY130 and an NMOS gated at VDD at 0.7 V on SG13G2 both sit near
  threshold), so its row is printed as a stretch row. A transmission gate
  must meet the limit on both kits.
- A filler must hold at least 45 % of the tables' gate capacitance per um2 of
  box at VGS = VDD and L = 2 um (8.0 fF/um2 on SKY130, 12.8 fF/um2 on SG13G2).
  Its tap strips, contact columns and poly bars take about a third of a box at
  the VCO's 5 um fingers and about half at 2 um fingers, so the limit keeps
  fillers of 2 um fingers and more and fails a filler that spends most of
  its box on wiring.

Results
-------

Worst values over the three corners from ``signoff run
signoff/primitives_KIT.toml`` on 2026-12-23. SG13G2 ends in SIGNOFF PASS.
SKY130 ends in SIGNOFF OPEN, because its NMOS switches and its narrowest
transmission gate miss the switch limit at ss 45 C (signoff/pending). The
rings carry no bench row.

.. list-table::
   :header-rows: 1

   * - Row
     - SKY130 worst
     - SG13G2 worst
   * - pair_cgg
     - 3.46 % at ss 45 C
     - 3.45 % at ss 45 C
   * - pair_id
     - 1.07 % at ff 25 C
     - 0.48 % at ff 25 C
   * - mirror_ratio
     - -13.1 % at ss 45 C
     - 20.5 % at ff 25 C (-18.7 % at ss 45 C)
   * - switch, injection type
     - 36.7 kohm um at ss 45 C, unmet (NMOS)
     - 26.9 kohm um at ss 45 C (PMOS)
   * - switch_tgate
     - 27.3 kohm um at ss 45 C, unmet
     - 20.2 kohm um at ss 45 C
   * - switch, other type (stretch)
     - 117.9 kohm um at ss 45 C (PMOS)
     - 81.6 kohm um at ss 45 C (NMOS)
   * - decap_density
     - 4.05 fF/um2 at ss 45 C
     - 5.97 fF/um2 at ss 45 C

.. list-table::
   :header-rows: 1

   * - Kit
     - Cells
     - DRC, LVS, extraction
     - Faults caught
     - CPU time (user + system)
   * - SKY130
     - 100
     - every cell
     - 2 of 2
     - 150 s
   * - SG13G2
     - 92
     - every cell
     - 1 of 1
     - 122 s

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
- The worst NMOS mirror errors lie within 3 points of the tables' prediction
  for the VCO's tail (-10.3 % on SKY130, -18.9 % and +20.9 % on SG13G2). Over
  the widths and ratios at one corner and end they spread by up to 4 points,
  most at the narrowest finger. The PMOS mirrors, which the VCO does not use,
  read between -10.9 % and +0.6 %.
- At ss 45 C the SKY130 NMOS switches read 36.6 kohm um at 0.42 um fingers and
  15.3 to 15.4 kohm um at 1 um. The schematic netlists of the earlier sweep
  gave 36.35 and 15.15, so the wiring adds under 2 % and the kit's
  narrow-finger models set the figure. The earlier injection device of
  2 x 0.75 um conducted only 99.6 uS there, under its 100 uS. The third
  sizing reads the pass table at the finger width and widened the fingers to
  1.35 um, which read 12.7 to 12.8 kohm um (sign-off run of this change).
- The smallest filler density is the 2 um filler at ss 45 C on both kits.

The bench's arithmetic has its own tests in tests/pair_bench.tcl, run on the
schematic netlists. A planted capacitor of 2 % of Cgg on GA and then on GB, and
a planted current of 1 % beside A and then beside B, must read with the right
size and sign. Cgg from the AC run must agree within 1 % with a transient ramp
on the gate.

The mirror, switch and decap benches have theirs in
tests/primitive_benches.tcl, also on the schematic netlists at tt 27 C.

- A planted current of 2 % of IREF that bypasses the reference must lower the
  mirror error by 2 points (within 0.2), and 2 % of N IREF added beside the
  output must raise it by 2 points (within 0.01).
- 500 ohm in series with D and 500 ohm with S inside a switch must raise its
  on-resistance by 1 kohm within 2 %. Splitting the resistor keeps the mean
  level of the switch, whose resistance moves by some 60 ohm per mV of level
  on SKY130.
- A planted 100 fF across a filler must raise its capacitance by 100 fF
  within 0.5 fF.

tests/test_primitive_opinions.py compares one bench figure of each kind with
the gm/ID tables at tt 25 C. Each tolerance catches a factor of 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Tolerance
     - SKY130 (bench, tables)
     - SG13G2 (bench, tables)
   * - mirror error
     - 1:8 of 1 um, output 0.3 V above the reference's VGS, tables' 0.3 V / VA
     - 30 %
     - 5.60 %, 4.87 %
     - 27.6 %, 25.7 %
   * - switch resistance
     - NMOS of 2 fingers of 1 um, level 0 V, against 1 / gds at VDS = 0
     - 20 %
     - 406.3 ohm, 387.3 ohm
     - 348.6 ohm, 329.2 ohm
   * - filler capacitance
     - 2 um fingers, 3 by 2, against Cgg per um at VGS = VDD times the width
     - 10 %
     - 192.2 fF, 192.2 fF
     - 308.3 fF, 308.3 fF
