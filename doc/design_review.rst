Design review
=============

The plan for the GUAPO quadrature ring VCO ("GUAPO architecture") was read
three times against the requirements alone, before design work, each reading
looking for one kind of failure: ordinary operation, limits and mode changes,
and budgets. The cases were worked on paper, and the first reading also ran
short ngspice jobs on stand-in rings. Each finding was checked before the plan
changed. The swing bound was checked by derivation, the NMOS pass device by an
ngspice operating point, and the others by reasoning through the plan. No
requirement was eased, and the plan was changed to carry every fix below.

The figures quoted in rows 1 and 3 (119 and 298 mVpp, 33 ns) and the pass
device's 0.11 uA at VGS 0.75 V and VSB 1.05 V through a 1/0.15 um nfet on
SKY130 are taken from the plan's design review. Those stand-in runs and that
operating point are not part of this project, and we have not repeated them.

The gm/ID tables, the sizing script with its bound checks and the 20 % proof
exist, and so do the VCO layout and its startup, tuning, carrier,
quadrature and lock benches. The noise bench, the views and the crossings
study do not, and the rows that wait for them are marked as not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The pair can steer at most IT into a node, so the differential swing
       cannot exceed 4 IT / (pi^2 f Ctot). At the sized frequency this reduces
       to 16 / (pi gm/ID), which is 221 mVpp at gm/ID 23. A stand-in ring with G
       slightly negative reached 119 mVpp, and it reached 298 mVpp only at 0.62
       of the small-signal frequency.
     - The tail is sized with the large-signal Gm at the design swing. The load
       split is chosen for 300 mVpp at IBIAS_min at the weakest corner.
     - Swing bound and large-signal prediction in the sizing reports. Swing row
       at six corners.
   * - 2
     - high
     - Together, the power limit (33.3 uA on both kits) and the swing bound hold
       Ctot near 45 to 52 fF per node. Two 9.6 um mixer switches on each output
       would take 23 to 37 fF of that on their own.
     - The mixer switch is fixed at 4 um in two fingers at minimum length on
       both kits. N is at least 8, and layout capacitance is held to 15 fF per
       node or less.
     - Swing and power bounds of the sizing script (tests/test_sizing.py). Power row (not built
       yet).
   * - 3
     - high
     - A schematic ring is exactly symmetric, so with no .ic its differential
       mode grows from solver round-off. One stand-in stayed at 1e-14 V for
       1 us while another started in 33 ns. The start-up figure would then
       measure netlist order or layout asymmetry.
     - Each bench applies one deterministic kick after the supply ramp. The
       startup bench uses the kT/C level (about 15 nA for 1 ns) and the other
       benches about 20 mV. Ctot / abs(G) is held to 60 ns or less at the
       weakest corner and IBIAS_min.
     - Start-up bound of the sizing script and its kick in the proof bench.
       Startup row.
   * - 4
     - high
     - The budget counted 300 ns runs and 80 Monte Carlo runs. Real runs must
       settle first, and the Monte Carlo carrier bench needed about 7 runs per
       sample. The total came to about 155 CPU-minutes per kit, far beyond
       60 minutes on 2 cores.
     - Budgets are counted in CPU-minutes, 100 for the whole of CI. Quadrature
       is a one-run bench of its own at IBIAS_nom. Searches are seeded secant
       searches of 4 runs at most. Only the measured pins are saved. The
       extracted run time is measured on the first layout.
     - CPU time of each stage, printed by CI.
   * - 5
     - high
     - An NMOS injection switch with its gate at VDD is within about 0.1 V of
       threshold at the level of IP. An ideal 0.5 uA source then charges INJP
       without limit, and the run fails or locks on a clipped wave.
     - PMOS pass devices gated by the active-low INJENB. The bench's injection
       source has a finite parallel resistance, and the lock bench prints the
       INJP swing.
     - Lock row at ss 25 C and the INJP swing figure.
   * - 6
     - medium
     - Over a 4:1 IBIAS range the load gm/ID falls at the top while Gds/I does
       not. G turns positive near 1.35 times the nominal bias and the top steps
       stop oscillating, worst at ss 45 C.
     - The range is at most 2.5:1 and is chosen from the corner spread. The
       sizing script checks the sign of G at both ends of the range at every
       corner.
     - G sign at both ends of the range at every corner, in the sizing
       script. tune_steps row.
   * - 7
     - medium
     - A two-fold wider cross-coupled PMOS moves the frequency by 10 to 20 %.
       A wide tuning range and the carrier search simply retune it, so no row
       need fail.
     - The sizing report predicts the frequency with the fault. The centre row
       holds the frequency at IBIAS_nom within 5 % of 403.5 MHz at tt and 37 C.
       If no row fails even then, the fault is listed as a miss and the design
       is left as it is.
     - Fault entry for the widened cross-coupled PMOS. Centre
       row.
   * - 8
     - medium
     - When the ring does not oscillate, every zero-crossing measure fails and
       the run is void, which does not count as catching the uncrossed-link
       fault. A locked run that prints a signed error of -0.3 ppm also fails a
       bound with only a maximum.
     - A bench prints a failing value for a dead oscillator (bad_steps counts
       it) and lists such measures in may_fail. The uncrossed link fails
       spec:tune_steps. The lock error is printed as a magnitude.
     - Uncrossed-link fault. Lock row.
   * - 9
     - medium
     - At 90 % of the final amplitude the frequency still drifts by several
       percent. A 50 kHz search or a 1 MHz offset read that early is wrong.
     - A value is accepted when two 25-cycle windows agree within 0.02 % in
       frequency and 1 % in amplitude, with at most 8 extra windows. Injection
       starts where the search measured, and the offset reached is printed.
     - lock.offset_mhz figure.
   * - 10
     - medium
     - netgen merges decap devices whose gates are on VDD and compares their
       total W, so any change in the filler's tile count fails LVS. Hundreds of
       tiles also slow every extracted run.
     - The filler boxes and their device count are fixed in the sizes file,
       with a few long-finger devices in each box.
     - VCO LVS and CPU time.
   * - 11
     - medium
     - A ring check that counts closed p+ loops around a tail also counts
       filler taps that close around it. A deleted ring can then pass and a good
       layout can fail.
     - The check looks only in a band at a fixed clearance around each tail
       mirror. Fixtures cover a ring deleted inside filler and an outer ring
       that is present.
     - Ring-check tests and the deleted-ring fault.
   * - 12
     - medium
     - The sizing prediction put the layout estimate in Ctot although the
       schematic has no layout, so the 20 % proof compared two different
       circuits, a factor near 2 apart before the large-signal factor.
     - The schematic prediction leaves the estimate out and is compared with
       the schematic run. The extracted prediction is kept apart, and the
       estimate is to be compared with the phase-node capacitance of the
       extracted netlist.
     - Sizing proof test (tests/test_sizing.py), a listed miss on both kits.
       The comparison with the extracted capacitance is in
       doc/extracted_KIT.rst (sizing:layout_sky130 in signoff/pending).
   * - 13
     - medium
     - The two reference halves are in parallel and each carries IBIAS / 2. A
       1:N mirror then gives N IBIAS / 2 per tail, and f_high lands near
       403.5 MHz, short of 406 MHz.
     - Each mirror is drawn at 1:2N. The carrier bench prints the VDD current
       divided by 2 IBIAS.
     - Tail mirrors of 1:2N in the schematics of both kits. Carrier bench
       figure and tune_high row.

Second review
-------------

Three more failing cases were found later by reading the plan and the
specification. That review simulated nothing. We then ran the shortest
simulation that shows case 14, an ngspice study of two mixer switches on one
output at tt and 27 C (doc/studies, one deck per kit). The other two cases
concern benches that do not exist yet, so their rules go into the bench
descriptions and the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 42 30 24

   * - No.
     - Failing case
     - Fix
     - Status
   * - 14
     - The mixer load has no defined common mode, so a bench can leave out its
       channel capacitance. The switch source and drain are held at the mixer's
       common mode, which is given no value. At VDD/2 on SKY130 (0.9 V, with IP
       near 0.8 V) the NMOS switches are off and show mostly overlap
       capacitance. A working mixer biases its switches near or above threshold
       with the sources much lower, and then two 4 um x 0.15 um gates add about
       10 fF of channel capacitance per pin. Half of that on 45 fF lowers the
       frequency by about 10 %, outside the 5 % of the centre row. All of it
       needs IT = 3.0e8 A/F x 55 fF = 16.5 uA, about 35 uA in total against
       33.3 uA.
     - The mixer common-mode voltage is fixed per kit in the sizes file, at a
       level where the switch turns on with the specified swing. The sizing,
       every VCO bench and the mixer use it.
     - Holds in part. The study puts the VCO output common mode at 0.74 V on
       SKY130 and 0.68 V on SG13G2 (diode-connected 2 um PMOS at 7 uA). Two
       switches load a pin with 6.3 fF on SKY130 and 10.3 fF on SG13G2 with
       source and drain at VDD/2. Biased so that the switch reaches threshold
       at the output common mode (0 V on SKY130, 0.20 V on SG13G2) the load is
       10.4 fF and 12.3 fF, so 4.1 fF and 2.0 fF more per pin, not 10 fF. On
       SKY130 any mixer common mode above about 0.15 V leaves the switch off
       even at the crest of the swing. The fixed common mode that first served
       here left the switches always on, and it was replaced by the replica of
       case 17.
   * - 15
     - The lock and carrier rows can pass after the frequency search missed its
       target. With a lock range of 0.5 MHz, a search that stops at 403.7 MHz
       instead of 404.5 MHz locks and prints under 100 ppm, although the VCO
       would not lock from 1 MHz away. lock.offset_mhz is printed but no row
       reads it. After four runs the carrier search measures power and swing
       wherever it ended, and a low frequency flatters both.
     - A search that ends more than 50 kHz from its target prints out-of-limit
       values for lock.f_err_ppm, carrier.p_supply_uw and carrier.swing_mvpp.
       The short form does the same.
     - The carrier and lock benches (bench:search_miss is closed).
   * - 16
     - Quadrature is never measured with injection on, where the I and Q loads
       differ. With INJENB low, IP and IN see the switch channel, the INJP and
       INJN wiring and the source resistance, while QP and QN see only an off
       switch. At 403.5 MHz and 45 fF the node admittance is 114 uS, and a
       50 kohm source puts 20 uS on the I nodes alone. That shifts quadrature
       by about 20 / (2 x 114) rad, or 5 degrees. The quadrature bench is one
       free-running run, so no row sees the shift, yet the demodulator works in
       the locked state.
     - We add a quadrature measurement in the locked state at tt, with a stated
       injection source resistance and capacitance, held to the same 5 degrees.
       The Q-side dummy switches are gated by INJENB into a matching load.
     - The lock bench prints lock.quadrature_deg, which no row holds yet,
       because the ring does not run with INJENB low (case 31). Listed as
       bench:quadrature_locked in signoff/pending.

Review of the changed load and sizing
-------------------------------------

Runs of the sized schematics showed three faults before any layout existed.
The mixer switches were biased always on, the sizing model predicted neither
its own schematic nor the widened cross-coupled fault, and SKY130 had 1.5 %
power margin. The plan was changed (replica bias of the switches,
first-harmonic prediction of the swing, a power target of 90 % of the limit,
switched Q dummies with pins of their own), and the changed plan was read once
more against the requirements alone. The cases below come from that reading.
Case 19 was partly refuted by a schematic run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 17
     - high
     - A fixed switch source and drain level does not follow the VCO common
       mode, which moves by about 80 mV on SKY130 and 110 mV on SG13G2 over
       the corners. On SG13G2 the on/off ratio of the switch over the swing
       then falls to about 5 at ff 45 C (worked from operating points quoted
       in the plan, not simulated here).
     - Every bench carries a replica. A PMOS diode at the load's current
       density gives the output common mode, and NMOS diodes of the switch's
       geometry below it give the switch level. The sizing chooses the
       density, tables the on/off ratio at six corners and fails below 10.
     - Sizing reports (mixer-switch bias table), tests/test_sizing.py
       (ratio just past 10, worst corner in both orders), and the switch
       on/off column of the characterisation runs.
   * - 18
     - high
     - The thesis biased its switches at gm/ID 37, above the largest gm/ID of
       either kit's tables and above 1/UT at 45 C. The inverted lookup has
       no answer there.
     - The bias is set by a reachable figure, the replica's current density.
       The lookup refuses a gm/ID above the largest of its branch.
     - tests/test_gmid.py (a gm/ID just past the table's largest).
   * - 19
     - high
     - The reading estimated that weak inversion saves only about 1.9 fF a
       node, so the 90 % power target would be out of reach. The schematic
       runs refuted the power part. With the replica bias and 15 fF per output
       the SKY130 ring drew 53.2 uW and SG13G2 35.5 uW for 403.5 MHz at tt
       37 C (characterisation reports). Extraction may still eat that margin.
     - The 90 % target stays. Ctot takes the switch gate at the replica's bias,
       and the sizing fails when its carrier power misses the target.
     - Sizing reports (power row), tests/test_sizing.py (a power just past
       54 uW and 36 uW), characterisation reports (tt 37 C carrier).
   * - 20
     - high
     - The Q dummies had no far side pin and no bench could give them the
       injection source's load. A PMOS pass device gated at 0 V conducts
       little at the SKY130 output level, so a 1 um device loses much of the
       injected current into a 100 kohm source.
     - New pins INJDP and INJDN carry the dummies' far side, and every bench
       ties them to a copy of the source network without a signal. The pass
       device is chosen per kit for at least 10 times the source's
       conductance at every corner, body effect included. SKY130 uses NMOS
       pass devices behind an inverter of INJENB, SG13G2 uses PMOS.
     - Sizing reports (injection table), tests/test_sizing.py (ratio just past
       10 in both orders), LVS and the lock bench. The
       switch primitive's bench then found the SKY130 device of 2 x 0.75 um
       at 99.6 uS at ss 45 C on its schematic netlist, because the pass table
       holds a 2 um device and narrow fingers conduct less per um. The
       third sizing reads the pass table at the finger width and widened
       the fingers to 1.35 um (row 24).
   * - 21
     - medium
     - The first-harmonic prediction holds only while the load conductance G0
       stays above about -0.4 w Ctot. Deeper, the wave relaxes and a
       behavioural ring ran 33 % slower than predicted (a plan figure, not
       rerun here). The widened cross-coupled fault lands there.
     - The sizing refuses a prediction outside that range and says so. The
       fault's frequency comes from a schematic run.
     - tests/test_sizing.py (refusal just past the edge), characterisation
       reports (fault rows).


Review of the third sizing method
---------------------------------

The second prediction missed its own schematic by about a factor of two on
both kits. A sensed run of the SKY130 proof bench showed the tail node
swinging 0.27 to 0.39 V at twice the carrier, so the sizing was rewritten
around a tail node solved with the swing (row 22). The rewritten method was
read once more against the requirements alone, and rows 23 to 27 came from
that reading, worked from the committed sizing and characterisation reports.
No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 22
     - high
     - A balance with an ideal tail predicted 276.2 MHz and 1444 mVpp against
       504.5 MHz and 636 mVpp on SKY130, and 297.8 MHz and 721 mVpp against
       594.5 MHz and 575 mVpp on SG13G2. The tail ripple, the next pair's
       gate and the drain charge add in-phase conductance that the model
       lacked, so its swing ran on and its Gm collapsed.
     - The tail node is solved as a periodic waveform from its own KCL, and
       every device on the output enters the balance at each instant's bias.
       The outputs' common level carries its second and fourth harmonics,
       because the sensed run showed them moving 60 mV at twice the carrier
       with the tail node. The drain charge follows the gate through cdg,
       which the cell tables now hold.
     - tests/test_sizing.py (20 % proof, conductances against the sensed run
       within 30 %), tests/test_balance.py (synthetic node and tail solver).
   * - 23
     - high
     - The small-signal figure gm3 / (2 pi Ctot) lands near 1 GHz on both
       kits, so a new model that passes the proof could hide that the
       thesis's method misses.
     - The sizing report keeps the small-signal figure and its error beside
       the balance. The tail current is sized with the balance.
     - Sizing reports (prediction table).
   * - 24
     - high
     - Only the prediction would see narrow fingers and the body effect. The
       2 um tables with the source on the body put the SKY130 switch level
       and the pass-device conductance off, so the injection check could
       pass on paper and fail on the schematic.
     - The cell tables hold each length in use over finger width and VSB,
       and every sizing step reads them. The SKY130 injection finger widened
       from 0.75 to 1.35 um to meet 10 times the source at ff 45 C.
     - tests/test_cell_tables.py (direct operating point at a narrow finger
       with VSB above zero), sizing reports (injection table).
   * - 25
     - high
     - Per-device ngspice runs inside the sizing would loop through the
       geometry that the sizing chooses.
     - The sizing stage runs no ngspice. The tables stage carries the new
       axes.
     - CPU time of the tables stage printed in CI.
   * - 26
     - medium
     - The G0 test is small-signal, so the SG13G2 widened fault (340 MHz
       predicted against 210.3 MHz simulated) was not refused.
     - The refusal also reads the solved waveform (a load cut off over more
       than a quarter of the period, an amplitude over half the headroom) and
       refuses when no amplitude within the headroom settles.
     - tests/test_sizing.py (both kits' widened cases, limits just inside and
       just past). With the layout estimate the widened SKY130 case stays
       inside the range and is predicted (listed miss in tests/misses).
   * - 27
     - medium
     - The only evidence for the method used a node capacitance from an AC
       run, and single Ctot terms exceed the SG13G2 margin. A swing check
       without a limit lets cancelling errors pass.
     - The node and tail capacitance are summed from the tables' own terms,
       the report gives f's sensitivity to each term, and the predicted swing
       is held within 30 %. The plan expected 4 to 5 % from the tail node at
       plus and minus 25 %. The balance gives 10 to 21 %, and a schematic run
       with 10 fF more on each tail node confirmed the size of the effect.
     - Sizing reports (sensitivity table), tests/test_sizing.py (swing within
       30 %, tail sensitivity against a schematic run).

Extracted layout
----------------

The first VCO layout on both kits was extracted by the sign-off with RC,
and the carrier bench ran on it at every corner in its short form
(``signoff sim signoff/vco_KIT.toml carrier -D short=1``). The cases below
come from those runs and from sizing/extracted.py.

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 30 22

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 28
     - high
     - The tail node carried wiring that the balance does not hold: 23.1 fF
       on SKY130 and 25.0 fF on SG13G2, mostly the mirror's output bus beside
       its source bus and under its reference bar. The extracted rings ran
       19 % (SKY130) and 12 % (SG13G2) slower than the schematic with 15 fF
       per output.
     - The mirror is drawn with its output bus alone on the side that faces
       the pair, one metal3 trunk joins it to the pair's source, and on
       SKY130 the strips leave the rows on local interconnect. The tail
       nodes now carry 11.1 fF (SKY130) and 11.2 fF (SG13G2). The sizing
       still holds no tail wiring.
     - signoff/pending (sizing:tail_wiring, the centre, power and swing
       rows).
   * - 29
     - high
     - The SKY130 layout adds 19 to 21 fF per output against the 15 fF
       estimate. Inside the primitives the drains couple to the common
       source (2.3 fF per pair), the input pair's gate bar to the substrate
       (1.6 fF), and the routing adds about 8 fF. With 19.8 fF the sizing
       finds no size within the power target.
     - A first floorplan with VSS shields beside tracks across the whole
       VCO gave 35 to 66 fF and was redrawn: the columns now stand side by
       side and the tracks cross between them, 1 um apart. Wider bus spaces
       in the pairs were tried and raised the figure (19.8 against 19.0 fF).
     - doc/extracted_KIT.rst, signoff/pending (sizing:layout_sky130).
   * - 30
     - medium
     - The RC-extracted SKY130 VCO held 7594 resistors, 5755 of them on VSS,
       one per contact cut of the rings, rails and filler, and one carrier
       deck ran about 45 times slower than on the schematic.
     - KLU is the solver of every sign-off run (a quarter of the default
       solver's time on SKY130, 0.02 % apart in frequency on SG13G2). The
       VCO's rings and filler draw single cuts 5 um apart, which leaves
       2763 resistors. Both kits now cost about 3.6 CPU-minutes per
       simulated microsecond. The whole VCO sign-off took 210 and 220
       CPU-minutes (SG13G2, SKY130) in CI, and CI as a whole 70.7 minutes on
       8 cores, over the 60 minutes and the plan's 35 CPU-minutes per kit.
     - CPU time of the VCO sign-off printed in CI.
   * - 31
     - high
     - With INJENB low and no injection the ring does not oscillate on
       either kit, at every corner on the schematic and at tt 25 C on the
       extracted SG13G2 netlist. Each phase node then sees its source
       network (100 kohm in parallel with 20 fF) through the pass device,
       and the sizing compares the pass conductance only with the 100 kohm.
       With the 20 fF taken out the ring runs again.
     - Not built. The sizing must hold the enabled networks in the balance
       of the locked state.
     - signoff/pending (the lock row, bench:quadrature_locked).
