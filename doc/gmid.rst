gm/ID tables
============

The sizing stands on measured device data, as in the reference thesis
("A 26 Microwatt, Two-Stage VCO and Mixer for Direct DPSK Conversion in
MedRadio", section 4.1 and appendices B to D). ``make tables`` runs
gmid/sweep.py for each kit and writes three kinds of table per corner to
build/gmid/KIT:

- DEVICE_PROCESS_TEMPERATURE.npz, one 2 um finger at eight lengths with its
  source on its body, for the gm/ID view of the design.
- cell_DEVICE_lL_PROCESS_TEMPERATURE.npz, the cell tables, at the lengths
  and finger widths the cells use, with the source above the body.
- pass_PROCESS_TEMPERATURE.npz, the channel conductance of the injection
  pass devices against finger width and level.

Sweep
-----

Each deck holds one device type at one corner, either the eight lengths of
the 2 um tables or every finger width and VSB of one cell table, with one
device each. Decks run in their own folder on one ngspice thread, as many at
once as there are cores.

- Devices are sky130_fd_pr__nfet_01v8 and __pfet_01v8 on SKY130, and
  sg13_lv_nmos and sg13_lv_pmos on SG13G2.
- VGS runs from 0 to VDD in 10 mV steps and VDS from 0 to VDD in 50 mV steps.
  PMOS values are stored as magnitudes.
- Lengths of the 2 um tables are 0.15, 0.20, 0.30, 0.45, 0.60, 1.0, 1.5 and
  2.0 um on SKY130, and 0.13, 0.20, 0.26, 0.39, 0.60, 1.0, 1.5 and 2.0 um on
  SG13G2. The first, third and fourth are 1, 2 and 3 times the minimum, the
  equivalents of the thesis's 120, 240 and 360 nm.
- Corners are tt, ss and ff at 25 and 45 C, and tt at 27 C.

Every table holds ID, gm, gds, Cgg, Cgd, Cgs and Cdd, and the lookup derives
gm/ID, ID/W, fT = gm / (2 pi Cgg) and VA = ID / gds. The cell tables also
hold Cdg, the drain charge's share of the gate.

The drain currents come from a DC sweep of all gates, stepped inside a sweep
of all drains. The small-signal values come from one AC analysis in which
two B sources set the gate and drain levels from the frequency (ngspice
solves the operating point again at every frequency when a B source names
``hertz``). The analysis passes every level twice, once between 100 and
200 kHz and once between 200 and 300 kHz. The gate is driven with 1 V and
the drain with 1 V at 90 degrees, so the real and imaginary parts of the
gate, drain and bulk currents at the two frequencies give gm, gds, Cgg, Cgd,
Cdd, Cdg and the bulk's share apart. Cgs is Cgg less Cgd less the bulk's
share. A square-law current source on the gate node and another on the drain
node show both levels in the AC currents, and a run fails when they are off
the grid by more than 1 uV or when the AC gm and the slope of the DC current
differ by more than 2 % anywhere the current is above 1 nA.

An AC analysis of its own at every level costs a full setup of every device,
which is what took most of the time before. Two frequencies a level keep the
measurement exact for the quasi-static models of both kits. The frequencies
stay low because the body resistance network of SKY130 adds a term in the
square of the frequency to the real parts, which moved the deep subthreshold
gm and gds by 2 to 5 % at 10 to 17 MHz. Against the former decks (1 MHz, a
gate-driven and a drain-driven device per VDS, a DC sweep per VDS), every
quantity of the 2 um tables agrees within 0.07 % wherever VDS is above zero
and ID above 0.1 nA, on both kits at tt 27 C, ss 45 C, ff 25 C and tt 45 C.
At VDS exactly zero SKY130's Cdd and Cgd moved by up to 15 %. BSIM4 evaluates
a device there in forward or reverse mode depending on rounding, and a
direct run of a 2/0.15 um nfet at VGS 0 gives Cdd 0.885 fF at 0 V and
1.018 fF at 1 nV. The tables now hold the second. Deep subthreshold currents
near 10 pA moved by up to 4 %, within ngspice's absolute current tolerance.
A direct run with that tolerance at 1e-18 A agrees with the new values, and
the small humps that SG13G2's pmos tables showed in gm/ID at VGS below
0.1 V were this error. They are gone.

The models' own cgg and cdd leave out the overlap and junction capacitance,
which the AC measurement includes. The decks in doc/studies
(model_cgg_KIT.cir, tt 27 C, run with ngspice-45 on 2026-12-23) show the gap.
At 2/0.15 um, VGS 0.6 V and VDS 0.9 V the SKY130 nfet reports cgg 1.12 fF
against 2.10 fF by AC. At 2/0.13 um, VGS 0.6 V and VDS 0.6 V the SG13G2 nmos
reports 0.74 fF against 3.21 fF.

SKY130's corner sections also load the kit's legacy discrete models. A
one-device operating point with the tt section took 3.9 to 4.7 CPU-s, and
0.09 to 0.13 CPU-s with only the corner's files under continuous/ (three
runs of each on 2026-12-23). The decks load only those files (the kit fact
sweep_models). The tests against direct operating points use the full
library.

Cell tables
-----------

The cell tables hold each device as the cells draw it, two fingers on a
shared drain strip. On SKY130 the instance takes nf=2 with exactly the ad,
as, pd, ps, nrd and nrs expressions of the xschem netlist. On SG13G2 it
takes ng=2 and the model works out its own junctions. Values are stored per
um of the whole width, twice the finger width, as arrays [width, VSB, VDS,
VGS]. The body sits at -VSB under the source for NMOS and at +VSB above it
for PMOS.

.. list-table:: Cell table axes (finger width in um, VSB in V)
   :header-rows: 1

   * - Kit
     - Device
     - L (um)
     - Finger widths
     - VSB
   * - SKY130
     - nfet
     - 0.15
     - 0.42, 0.46, 0.5, 0.55, 0.6, 0.65, 0.75, 0.85, 1.0, 1.25, 1.5, 2.0
     - 0 to 0.9 in 0.15 steps
   * - SKY130
     - nfet
     - 0.5
     - 1.0, 1.5, 2.0, 3.0
     - 0, 0.15, 0.3
   * - SKY130
     - pfet
     - 0.2
     - 0.42, 0.46, 0.5, 0.55, 0.65, 0.75, 0.85, 1.0, 1.25, 1.5, 1.75, 2.0
     - 0, 0.15, 0.3
   * - SG13G2
     - nmos
     - 0.13
     - 0.3, 0.35, 0.4, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0
     - 0 to 0.9 in 0.15 steps
   * - SG13G2
     - nmos
     - 1.0
     - 1.0, 1.5, 2.0, 3.0
     - 0, 0.15, 0.3
   * - SG13G2
     - pmos
     - 0.18
     - 0.3, 0.35, 0.45, 0.57, 0.75, 1.0, 1.4, 2.0
     - 0, 0.15, 0.3

SKY130's models are binned on the finger width with edges at 0.55 and
1.0 um, and the current per um bends sharply at both (at L 0.15 um and
VGS 0.6 V it peaks at 0.75 um between them), so both edges are grid points
and the grid is dense below 1 um. SG13G2's PSP model is smooth in width.
SKY130 scales its corner threshold shift with the total width, so at ss
and ff the six-finger pair (1 um fingers, L 0.15 um) shifts by 23 mV where
the two-finger table device shifts by 27 mV.

The DC sweep gives ID on the 10 mV VGS grid and gm as its slope by
fourth-order differences (central second-order differences miss by 1.2 %
where the current grows by e every 37 mV). The AC run steps VGS by 50 mV,
and gds, the capacitances and Cdg are carried onto the 10 mV grid by cubic
splines, gds in its logarithm. Against AC runs at every 10 mV of a 0.5 um
device at VSB 0 and 0.3 V (tt 27 C), the splines stay within 0.24 % for gds
and 0.07 % for the capacitances on both kits, where linear interpolation
missed by up to 3.4 % and 1.6 %. The slope of the DC current agrees with the
AC gm within 0.03 % above 10 pA.

Pass tables
-----------

The pass decks hold one NMOS gated at VDD with its body on VSS and one PMOS
gated at VSS with its body on VDD per finger width, two fingers each as
above, at the kit's shortest length and 10 mV across, against the level of
both terminals in 10 mV steps. Finger widths are 0.42, 0.5, 0.55, 0.65,
0.75, 0.85, 1.0, 1.25, 1.5, 1.75 and 2.0 um on SKY130, and 0.3, 0.4, 0.5,
0.75, 1.0, 1.25, 1.5 and 2.0 um on SG13G2. The table stores siemens per um
of the whole width. At 2 um fingers the two-finger SKY130 devices give 13 %
(nfet, level 0.4 V) and 6 % (pfet, level 1.2 V) less per um than one 2 um
finger, and SG13G2's give the same.

Budget
------

.. list-table:: CPU time of the tables stage (user and system, as make prints it)
   :header-rows: 1

   * - Kit
     - Before the cell tables
     - With cell and pass tables
   * - SKY130
     - 143.7 + 9.0 s
     - 107.7 + 4.5 s
   * - SG13G2
     - 72.5 + 3.4 s
     - 66.3 + 1.9 s

The figures before are a run of the former sweep with four jobs, the figures
after are ``make tables`` on all cores, both on 2026-12-23 while the machine
was shared.

Lookup
------

gmid/lookup.py interpolates linearly in L, VDS and VGS and refuses a point
outside the grid. A lookup by gm/ID at given L and VDS inverts gm/ID along
VGS on the monotonic branch that ends at VGS = VDD, as the gm/ID starter kit
does. SKY130's pfet shows a second hump in gm/ID in moderate inversion, so
its branch starts at that hump and a higher gm/ID is refused there, although
the weak-inversion peak is higher.

``CellTable.load(kit, device, length, process, temperature)`` opens a cell
table and ``value(quantity, width, vsb, vds, vgs)`` reads it per um of the
whole width at one finger width and any arrays of VSB, VDS and VGS that
broadcast. Quantities are id, gm, gds, cgg, cgd, cgs, cdd and cdg, and gmid
and id_w. The lookup is multilinear and refuses a point outside any axis.
ID, gm and gds grow by a factor e every 30 to 40 mV of VGS in weak and
moderate inversion, and a VSB step of 0.15 V moves them by a factor of two
at gm/ID 18, so these three are interpolated in their logarithm along width,
VSB and VGS, and linearly along VDS, where the current starts from zero.
Between VSB points 0.15 V apart, linear interpolation of ID missed by 4.4 %
at gm/ID 20 and 2.2 % at 15 on SKY130 (1.0 um fingers), and the logarithm
by 0.5 % and 0.2 %. A call with 256 points takes about 0.2 ms.
``PassTable.conductance(device, level, width)`` interpolates linearly in
level and finger width and refuses either outside the table.

The cell lookup was compared with a direct operating point and a small-signal
run of the same two-finger device with the kit's full model library, at
tt 27 C and 300 random points per table (finger width, VSB, VDS from 0.1 V
and VGS from 0.25 V to their ends), counting those above 1 nA/um. The errors
below are those of that comparison on 2026-12-23. tests/test_cell_tables.py
holds one such point per kit and device type, off every grid point, and
needs each within 2 %.

.. list-table:: Cell lookup against direct ngspice points (median and largest error)
   :header-rows: 1

   * - Kit
     - Device
     - L (um)
     - ID/W
     - gm/ID
     - Cgg
   * - SKY130
     - nfet
     - 0.15
     - 0.17 %, 1.05 %
     - 0.07 %, 0.90 %
     - 0.01 %, 0.19 %
   * - SKY130
     - nfet
     - 0.5
     - 0.20 %, 1.94 %
     - 0.07 %, 0.63 %
     - 0.02 %, 0.23 %
   * - SKY130
     - pfet
     - 0.2
     - 0.11 %, 1.71 %
     - 0.07 %, 0.78 %
     - 0.02 %, 0.34 %
   * - SG13G2
     - nmos
     - 0.13
     - 0.17 %, 1.50 %
     - 0.04 %, 0.57 %
     - 0.01 %, 0.10 %
   * - SG13G2
     - nmos
     - 1.0
     - 0.06 %, 1.56 %
     - 0.04 %, 0.91 %
     - 0.03 %, 1.04 %
   * - SG13G2
     - pmos
     - 0.18
     - 0.08 %, 0.96 %
     - 0.05 %, 0.75 %
     - 0.03 %, 0.27 %

The 2 um lookup was compared with a direct operating point and two 1 MHz AC runs
of the same device, one driven at the gate and one at the drain, with the
kit's full model library, at one point off the VGS and VDS grid at tt 27 C
(tests/test_gmid.py, which needs each within 2 %). The errors below are
those that ``pytest -s tests/test_gmid.py -k direct_point`` printed on
2026-12-23.

.. list-table:: Lookup against a direct ngspice point
   :header-rows: 1

   * - Kit
     - Device
     - Point (L, VGS, VDS)
     - ID/W
     - gm/ID
     - Cgg
     - fT
     - gds
     - Cdd
     - Cgd
   * - SKY130
     - nfet
     - 0.45 um, 0.705 V, 0.925 V
     - +0.23 %
     - 0.00 %
     - 0.00 %
     - +0.05 %
     - +0.16 %
     - +0.01 %
     - 0.00 %
   * - SKY130
     - pfet
     - 0.45 um, 1.005 V, 0.925 V
     - +0.20 %
     - -0.01 %
     - -0.01 %
     - +0.05 %
     - +0.15 %
     - 0.00 %
     - -0.01 %
   * - SG13G2
     - nmos
     - 0.39 um, 0.455 V, 0.625 V
     - +0.07 %
     - +0.04 %
     - -0.01 %
     - 0.00 %
     - +0.05 %
     - 0.00 %
     - 0.00 %
   * - SG13G2
     - pmos
     - 0.39 um, 0.555 V, 0.625 V
     - +0.06 %
     - +0.03 %
     - 0.00 %
     - -0.01 %
     - +0.23 %
     - +0.01 %
     - 0.00 %

The direct runs read the AC currents as the sweep does, so they check the
tables and their lookup, not that way of reading. The pair bench
(tests/pair_bench.tcl) checks the same reading of Cgg against a transient
ramp on a pair's netlist. Cdd, Cgd and gds have no such check.

Tables at the thesis's gm/ID
----------------------------

The tables and figures below are written by gmid/figure.py from the tables of
``make tables`` run on 2026-12-22 (255 CPU-s for both kits).

.. include:: gmid_tables.rst

.. figure:: gmid_ft_sky130.svg

   fT against gm/ID of the SKY130 nfet at 0.15, 0.30 and 0.45 um (solid,
   dashed, dotted), tt 27 C, VDS 0.9 V.

.. figure:: gmid_ft_sg13g2.svg

   fT against gm/ID of the SG13G2 nmos at 0.13, 0.26 and 0.39 um (solid,
   dashed, dotted), tt 27 C, VDS 0.6 V.

Where the kits move 23 and 20
-----------------------------

The thesis put its pair at gm/ID 23, just inside moderate inversion below a
weak-to-moderate boundary of about 25 at 120 nm, and its tail at 20.

- On SKY130 the nfet at 0.15 um peaks at 25.1, so 23 sits in weak inversion
  with fT 0.61 GHz and 0.17 uA/um. That is too slow and too sparse for a
  403.5 MHz ring with a 45 fF node. The pfet cannot reach 20 on its strong
  inversion branch at any of the three lengths.
- On SG13G2 the nmos at 0.13 um peaks at 27.7 and gives fT 2.9 GHz at 23.
- We keep the thesis's place relative to the boundary, taken at inversion
  coefficient 1, where gm/ID is 0.618 of its weak-inversion peak. That moves
  the pair to 14.3 and the tail to 12.4 on SKY130, and to 15.8 and 13.7 on
  SG13G2. Both pairs stay under the effective gm/ID of 17 that the swing
  bound of the design review asks for.

The sizing script starts from 23 and 20 as the thesis does and reports
where each kit's tables move them.
