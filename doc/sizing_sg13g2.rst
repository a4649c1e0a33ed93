.. written by sizing/maneatis.py; do not edit

Sizing on SG13G2
================

The delay cells follow the two-cell Maneatis method of "A 26 Microwatt, Two-Stage VCO and Mixer
for Direct DPSK Conversion in MedRadio" (section 4.2 and appendix E), run on the gm/ID tables.
This report was written by ``python3 sizing/maneatis.py --kit sg13g2 --pair-w 0.75 --load-l 0.18 --diode-w 0.35 --g-ratio 0.06 --pair-gmid 16 --ratio-n 16 --ibias-min 0.6375e-6 --ibias-nom 0.8565e-6 --ibias-max 1.1625e-6 --ibias-carrier 0.884e-6 --switch-ratio 40``.

.. image:: schematic_sg13g2_delay_cell.svg

.. image:: schematic_sg13g2_vco.svg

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
     - 0.75
     - 0.13
     - 4
     - input pair
   * - M1, M4
     - 0.35
     - 0.18
     - 2
     - diode loads
   * - M2, M5
     - 0.57
     - 0.18
     - 2
     - cross-coupled loads
   * - M7
     - 1.53
     - 1
     - 32
     - tail, 1:32 to its reference half
   * - injection
     - 1.5
     - 0.13
     - 2
     - PMOS pass devices and Q dummies, gated by INJENB
   * - mixer switch
     - 2
     - 0.13
     - 2
     - bench load, two per output, source and drain from the replica

The tail current of a cell is N = 16 times IBIAS, and IBIAS runs from 0.638 uA to 1.163 uA, nominally 0.856 uA (1.82:1).

Method as run
-------------

- The pair starts at the thesis's gm/ID of 23. For each gm/ID down to 8 the pair is sized at the finger width of 0.75 um with an even finger count, the cross-coupled loads are widened against 0.35 um diode loads until G = gm1 - gm2 + Gds reaches -0.06 gm3, and the tail current that gives 403.5 MHz is found with the large-signal Gm of the pair at the design swing of 300 mVpp, f = Gm / (2 pi Ctot).
- The pair's gm/ID is 16, given by the option --pair-gmid.
- The tail mirror starts at the thesis's gm/ID of 20 at L = 1 um and rises until its drain stays above 2 ID / gm at every corner and both ends of the range. It ends at 21.
- Ctot holds the devices, two mixer-switch gates at the replica's bias, the injection device and a layout estimate of 15 fF per node. The cross-coupled pair's gate-drain capacitance is counted once more for the opposite node, and the diode's is left out because it is shorted.
- The settled swing is predicted by a first-harmonic balance. The loads (diode and cross-coupled PMOS, driven by the two outputs in opposite phase, from the tables) give a describing-function conductance at each amplitude, with the mean level at which they carry half the tail. The swing settles where that conductance plus the pair's output conductance reaches zero, and the frequency is the pair's large-signal Gm at that swing over 2 pi Ctot. The balance is refused where the small-signal conductance G0 lies below -0.4 w Ctot at 403.5 MHz.

Steps of the search:

- pair gm/ID 16: 4 x 0.75 um, cross 0.57 um, tail 14.90 uA for 403.5 MHz

Where the tables moved gm/ID
----------------------------

The pair moved from 23 to 16. The steps above give the reason at each gm/ID.
The tail moved from 20 to 21, giving 32 fingers of 1.53 um.

Node capacitance at tt 27 C
---------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - pair drain
     - 2.86
   * - next pair gate
     - 4.27
   * - diode
     - 1.12
   * - cross drain
     - 0.90
   * - cross gate
     - 2.00
   * - cross Miller
     - 1.09
   * - mixer gates
     - 10.66
   * - injection switch
     - 2.25
   * - layout
     - 15.00
   * - total
     - 40.15

Mixer-switch bias
-----------------

A replica sets the switch source and drain. A PMOS diode of 0.3 um at the load's current density gives the output common mode, and 5 NMOS diodes of the switch's geometry below it give the switch level. The replica carries 1.12 uA, which puts 0.0559 uA/um into the NMOS diode. That density is the largest whose worst on/off ratio over the corners reaches 40 (option --switch-ratio). The ratio is the switch's channel conductance with its gate at the top over that at the bottom of one output's swing of 300 mVpp differential. It must be at least 10 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output level (V)
     - Switch level (V)
     - On, top (uS)
     - Off, bottom (uS)
     - On/off
   * - tt 25 C
     - 0.690
     - 0.381
     - 28.47
     - 0.507
     - 56.1
   * - tt 45 C
     - 0.701
     - 0.410
     - 25.84
     - 0.569
     - 45.4
   * - ss 25 C
     - 0.633
     - 0.257
     - 31.59
     - 0.378
     - 83.5
   * - ss 45 C
     - 0.643
     - 0.285
     - 28.31
     - 0.435
     - 65.0
   * - ff 25 C
     - 0.748
     - 0.494
     - 30.01
     - 0.602
     - 49.8
   * - ff 45 C
     - 0.759
     - 0.525
     - 27.43
     - 0.674
     - 40.7

Injection device
----------------

Each side of the injection source is 100 kohm in parallel with 20 fF. The pass device must conduct at least 10 times the source's 10 uS with both terminals at the output level, body effect included (the pass-device tables). The PMOS of 3 um was chosen per kit (option --injection-type); the Q dummies copy it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (V)
     - Conductance (uS)
     - Over the source
   * - tt 25 C
     - 0.690
     - 360.7
     - 36.1
   * - tt 45 C
     - 0.701
     - 398.2
     - 39.8
   * - ss 25 C
     - 0.633
     - 116.5
     - 11.6
   * - ss 45 C
     - 0.643
     - 146.7
     - 14.7
   * - ff 25 C
     - 0.748
     - 691.1
     - 69.1
   * - ff 45 C
     - 0.759
     - 730.5
     - 73.1

Bounds and margins
------------------

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
     - Limit
   * - swing, 4 IT / (pi^2 f Ctot)
     - 342 mVpp
     - at least 300 mVpp
   * - power at 403.5 MHz, tt 37 C (IBIAS from the characterisation run, option --ibias-carrier)
     - 35.9 uW
     - at most 36 uW (90% of 40 uW)
   * - G/gm3 at tt 27 C
     - -0.063
     - negative and above -1
   * - start-up Ctot / abs(G), worst corner at IBIAS_min
     - 6.73 ns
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
     - -0.069
     - -0.059
     - 0.275
     - 0.201
     - 5.50
     - 682
     - 775
   * - tt 45 C
     - -0.065
     - -0.055
     - 0.300
     - 0.223
     - 6.06
     - 665
     - 751
   * - ss 25 C
     - -0.074
     - -0.064
     - 0.160
     - 0.087
     - 4.88
     - 766
     - 875
   * - ss 45 C
     - -0.070
     - -0.060
     - 0.183
     - 0.108
     - 5.32
     - 750
     - 852
   * - ff 25 C
     - -0.064
     - -0.055
     - 0.386
     - 0.312
     - 6.06
     - 617
     - 703
   * - ff 45 C
     - -0.060
     - -0.051
     - 0.412
     - 0.335
     - 6.73
     - 597
     - 676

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
     - 297.8
     - 721
     - -7.76
     - 25.1
   * - layout, estimate included
     - 186.5
     - 721
     - -7.76
     - 40.1

With the cross-coupled PMOS widened two-fold the balance gives: about 340 MHz at IBIAS_nom, 1172 mVpp. The frequency of that fault comes from a schematic run in the characterisation report.

The simulated frequency and swing of the same cases are in the characterisation report (doc/characterization_sg13g2.rst). tests/test_sizing.py compares the schematic prediction of the frequency with the schematic run and needs it within 20 % (the 20 % proof). The proof misses on SG13G2 at present, and the test is a listed miss (sizing:proof_sg13g2 in signoff/pending).

Options of the command
----------------------

- The bias range and its nominal point (--ibias-min, --ibias-nom, --ibias-max) come from the characterisation run of the schematic with the layout estimate.
- The carrier bias at tt 37 C (--ibias-carrier) comes from the characterisation run's secant search for 403.5 MHz.
- The pair's gm/ID of 16 (--pair-gmid) keeps the tail node above 2 ID / gm at ss 25 C at the characterised top of the bias range, because a wider pair lowers VGS.
- The G target of -0.06 gm3 (--g-ratio) gives at least 300 mVpp at every corner in the characterisation runs with the layout estimate.
