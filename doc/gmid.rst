gm/ID tables
============

The sizing stands on measured device data, as in the reference thesis
("A 26 Microwatt, Two-Stage VCO and Mixer for Direct DPSK Conversion in
MedRadio", section 4.1 and appendices B to D). ``make tables`` runs
gmid/sweep.py for each kit and writes one table per device and corner to
build/gmid/KIT/DEVICE_PROCESS_TEMPERATURE.npz.

Sweep
-----

Each deck holds one device type at one length and one corner, and runs in
its own folder on one ngspice thread, as many decks at once as there are
cores.

- Devices are sky130_fd_pr__nfet_01v8 and __pfet_01v8 on SKY130, and
  sg13_lv_nmos and sg13_lv_pmos on SG13G2, one finger of 2 um, the finger
  width of the VCO.
- VGS runs from 0 to VDD in 10 mV steps and VDS from 0 to VDD in 50 mV steps.
  PMOS values are stored as magnitudes.
- Lengths are 0.15, 0.20, 0.30, 0.45, 0.60, 1.0, 1.5 and 2.0 um on SKY130, and
  0.13, 0.20, 0.26, 0.39, 0.60, 1.0, 1.5 and 2.0 um on SG13G2. The first,
  third and fourth are 1, 2 and 3 times the minimum, the equivalents of the
  thesis's 120, 240 and 360 nm.
- Corners are tt, ss and ff at 25 and 45 C, and tt at 27 C.

Every table holds ID, gm, gds, Cgg, Cgd, Cgs and Cdd, and the lookup derives
gm/ID, ID/W, fT = gm / (2 pi Cgg) and VA = ID / gds.

The capacitances come from a 1 MHz AC run at every VGS step, with one device
per VDS value driven at the gate and one driven at the drain. The models'
own cgg and cdd leave out the overlap and junction capacitance. The decks in
doc/studies (model_cgg_KIT.cir, tt 27 C, run with ngspice-45 on 2026-12-23)
show the gap. At 2/0.15 um, VGS 0.6 V and VDS 0.9 V the SKY130 nfet reports
cgg 1.12 fF against 2.10 fF by AC. At 2/0.13 um, VGS 0.6 V and VDS 0.6 V the
SG13G2 nmos reports 0.74 fF against 3.21 fF. gm and
gds are the real parts of the same AC currents. Cgs is Cgg less Cgd less
the bulk's share, read from the bulk current with the gate driven.

Two things keep the sweep inside its budget:

- SKY130's corner sections also load the kit's legacy discrete models. A
  one-device operating point with the tt section took 3.9 to 4.7 CPU-s, and
  0.09 to 0.13 CPU-s with only the corner's files under continuous/ (three
  runs of each on 2026-12-23). The decks load only those files (the kit fact
  sweep_models). The test against direct operating points uses the full
  library.
- glibc gives memory back after each AC analysis. The decks run with a
  large allocator pad, which took one SKY130 nfet deck at 0.15 um from 1.6
  to 1.2 CPU-s (two runs of each on 2026-12-23).

Lookup
------

gmid/lookup.py interpolates linearly in L, VDS and VGS and refuses a point
outside the grid. A lookup by gm/ID at given L and VDS inverts gm/ID along
VGS on the monotonic branch that ends at VGS = VDD, as the gm/ID starter kit
does. SKY130's pfet shows a second hump in gm/ID in moderate inversion, so
its branch starts at that hump and a higher gm/ID is refused there, although
the weak-inversion peak is higher.

The lookup was compared with a direct operating point and two 1 MHz AC runs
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
