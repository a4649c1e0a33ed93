.. written by sizing/maneatis.py; do not edit

Sizing on SKY130
================

The delay cells follow the two-cell Maneatis method of "A 26 Microwatt, Two-Stage VCO and Mixer
for Direct DPSK Conversion in MedRadio" (section 4.2 and appendix E), run on the gm/ID tables.
This report was written by ``python3 sizing/maneatis.py --kit sky130 --pair-w 1.0 --g-ratio 0.12 --pair-gmid 18 --ibias-min 1.15e-6 --ibias-nom 1.253e-6 --ibias-max 1.60e-6 --ibias-carrier 1.256e-6 --switch-ratio 28``.

.. image:: schematic_sky130_delay_cell.svg

.. image:: schematic_sky130_vco.svg

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Finger W (um)
     - L (um)
     - Fingers
     - Role
   * - M3, M6
     - 1
     - 0.15
     - 6
     - input pair
   * - M1, M4
     - 0.5
     - 0.2
     - 2
     - diode loads
   * - M2, M5
     - 0.96
     - 0.2
     - 2
     - cross-coupled loads
   * - M7
     - 1.96
     - 0.5
     - 24
     - tail, 1:24 to its reference half
   * - injection
     - 0.75
     - 0.15
     - 2
     - NMOS pass devices and Q dummies, gated by an inverter of INJENB
   * - mixer switch
     - 2
     - 0.15
     - 2
     - bench load, two per output, source and drain from the replica

The tail current of a cell is N = 12 times IBIAS, and IBIAS runs from 1.150 uA to 1.600 uA, nominally 1.253 uA (1.39:1).

Method as run
-------------

- The pair starts at the thesis's gm/ID of 23. For each gm/ID down to 8 the pair is sized at the finger width of 1 um with an even finger count, the cross-coupled loads are widened against 0.5 um diode loads until G = gm1 - gm2 + Gds reaches -0.12 gm3, and the tail current that gives 403.5 MHz is found with the large-signal Gm of the pair at the design swing of 300 mVpp, f = Gm / (2 pi Ctot).
- The pair's gm/ID is 18, given by the option --pair-gmid.
- The tail mirror starts at the thesis's gm/ID of 20 at L = 0.5 um and rises until its drain stays above 2 ID / gm at every corner and both ends of the range. It ends at 20.
- Ctot holds the devices, two mixer-switch gates at the replica's bias, the injection device and a layout estimate of 15 fF per node. The cross-coupled pair's gate-drain capacitance is counted once more for the opposite node, and the diode's is left out because it is shorted.
- The settled swing is predicted by a first-harmonic balance. The loads (diode and cross-coupled PMOS, driven by the two outputs in opposite phase, from the tables) give a describing-function conductance at each amplitude, with the mean level at which they carry half the tail. The swing settles where that conductance plus the pair's output conductance reaches zero, and the frequency is the pair's large-signal Gm at that swing over 2 pi Ctot. The balance is refused where the small-signal conductance G0 lies below -0.4 w Ctot at 403.5 MHz.

Steps of the search:

- pair gm/ID 18: 6 x 1.0 um, cross 0.96 um, tail 13.89 uA for 403.5 MHz

Where the tables moved gm/ID
----------------------------

The pair moved from 23 to 18. The steps above give the reason at each gm/ID.
The tail kept 20, giving 24 fingers of 1.96 um.

Node capacitance at tt 27 C
---------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - pair drain
     - 2.42
   * - next pair gate
     - 6.61
   * - diode
     - 1.35
   * - cross drain
     - 0.42
   * - cross gate
     - 2.40
   * - cross Miller
     - 0.23
   * - mixer gates
     - 7.92
   * - injection switch
     - 0.58
   * - layout
     - 15.00
   * - total
     - 36.93

Mixer-switch bias
-----------------

A replica sets the switch source and drain. A PMOS diode of 0.42 um at the load's current density gives the output common mode, and 13 NMOS diodes of the switch's geometry below it give the switch level. The replica carries 1.08 uA, which puts 0.0208 uA/um into the NMOS diode. That density is the largest whose worst on/off ratio over the corners reaches 28 (option --switch-ratio). The ratio is the switch's channel conductance with its gate at the top over that at the bottom of one output's swing of 300 mVpp differential. It must be at least 10 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output level (V)
     - Switch level (V)
     - On, top (uS)
     - Off, bottom (uS)
     - On/off
   * - tt 25 C
     - 0.877
     - 0.396
     - 7.14
     - 0.175
     - 40.9
   * - tt 45 C
     - 0.914
     - 0.455
     - 6.56
     - 0.201
     - 32.7
   * - ss 25 C
     - 0.837
     - 0.321
     - 7.96
     - 0.170
     - 46.8
   * - ss 45 C
     - 0.873
     - 0.380
     - 7.30
     - 0.195
     - 37.4
   * - ff 25 C
     - 0.922
     - 0.475
     - 6.25
     - 0.179
     - 35.0
   * - ff 45 C
     - 0.959
     - 0.535
     - 5.79
     - 0.206
     - 28.1

Injection device
----------------

Each side of the injection source is 100 kohm in parallel with 20 fF. The pass device must conduct at least 10 times the source's 10 uS with both terminals at the output level, body effect included (the pass-device tables). The NMOS of 1.5 um was chosen per kit (option --injection-type); the Q dummies copy it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (V)
     - Conductance (uS)
     - Over the source
   * - tt 25 C
     - 0.877
     - 188.3
     - 18.8
   * - tt 45 C
     - 0.914
     - 130.2
     - 13.0
   * - ss 25 C
     - 0.837
     - 184.5
     - 18.5
   * - ss 45 C
     - 0.873
     - 131.0
     - 13.1
   * - ff 25 C
     - 0.922
     - 189.1
     - 18.9
   * - ff 45 C
     - 0.959
     - 126.9
     - 12.7

Bounds and margins
------------------

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
     - Limit
   * - swing, 4 IT / (pi^2 f Ctot)
     - 403 mVpp
     - at least 300 mVpp
   * - power at 403.5 MHz, tt 37 C (IBIAS from the characterisation run, option --ibias-carrier)
     - 53.0 uW
     - at most 54 uW (90% of 60 uW)
   * - G/gm3 at tt 27 C
     - -0.118
     - negative and above -1
   * - start-up Ctot / abs(G), worst corner at IBIAS_min
     - 2.63 ns
     - at most 60 ns

Checks at both ends of the range:

.. list-table::
   :header-rows: 1

   * - Corner
     - G/gm3 at IBIAS_min
     - G/gm3 at IBIAS_max
     - Tail node at min (V)
     - Tail node at max (V)
     - Ctot/abs(G) (ns)
     - Predicted swing at min (mVpp)
     - Predicted swing at max (mVpp)
   * - tt 25 C
     - -0.120
     - -0.110
     - 0.235
     - 0.191
     - 2.24
     - 1427
     - 1491
   * - tt 45 C
     - -0.119
     - -0.109
     - 0.285
     - 0.239
     - 2.38
     - 1429
     - 1492
   * - ss 25 C
     - -0.127
     - -0.117
     - 0.163
     - 0.119
     - 2.11
     - 1626
     - 1692
   * - ss 45 C
     - -0.126
     - -0.116
     - 0.213
     - 0.167
     - 2.23
     - 1625
     - 1689
   * - ff 25 C
     - -0.112
     - -0.101
     - 0.310
     - 0.267
     - 2.45
     - 1219
     - 1279
   * - ff 45 C
     - -0.110
     - -0.100
     - 0.361
     - 0.315
     - 2.63
     - 1219
     - 1279

Predictions
-----------

.. list-table::
   :header-rows: 1

   * - Case at tt 27 C and IBIAS_nom
     - f (MHz)
     - Swing (mVpp)
     - G0 (uS)
     - Ctot (fF)
   * - schematic, no layout estimate
     - 276.2
     - 1444
     - -16.50
     - 21.9
   * - layout, estimate included
     - 164.0
     - 1444
     - -16.50
     - 36.9

With the cross-coupled PMOS widened two-fold the balance gives: no prediction, outside the model at tt 27 C: G0 = -49.5 uS is below -0.4 w Ctot = -40.4 uS at 403.5 MHz, where the ring relaxes instead of running sinusoidally. The frequency of that fault comes from a schematic run in the characterisation report.

The simulated frequency and swing of the same cases are in the characterisation report (doc/characterization_sky130.rst). tests/test_sizing.py compares the schematic prediction of the frequency with the schematic run and needs it within 20 % (the 20 % proof). The proof misses on SKY130 at present, and the test is a listed miss (sizing:proof_sky130 in signoff/pending).

Options of the command
----------------------

- The bias range and its nominal point (--ibias-min, --ibias-nom, --ibias-max) come from the characterisation run of the schematic with the layout estimate.
- The carrier bias at tt 37 C (--ibias-carrier) comes from the characterisation run's secant search for 403.5 MHz.
- The pair's gm/ID of 18 (--pair-gmid) keeps the tail node above 2 ID / gm at ss 25 C at the characterised top of the bias range, because a wider pair lowers VGS.
- The G target of -0.12 gm3 (--g-ratio) gives at least 300 mVpp at every corner in the characterisation runs with the layout estimate.
