.. written by sizing/maneatis.py; do not edit

Sizing on SKY130
================

The delay cells follow the two-cell Maneatis method of "A 26 Microwatt, Two-Stage VCO and Mixer
for Direct DPSK Conversion in MedRadio" (section 4.2 and appendix E), run on the gm/ID tables.
This report was written by ``python3 sizing/maneatis.py --kit sky130 --pair-w 1.0 --g-ratio 0.12 --pair-gmid 18 --ibias-min 1.15e-6 --ibias-nom 1.40e-6 --ibias-max 1.60e-6``.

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
     - 0.97
     - 0.2
     - 2
     - cross-coupled loads
   * - M7
     - 2.19
     - 0.5
     - 24
     - tail, 1:24 to its reference half
   * - injection
     - 1
     - 0.15
     - 1
     - PMOS pass devices and dummies
   * - mixer switch
     - 2
     - 0.15
     - 2
     - bench load, two per pin, source and drain at 0 V

The tail current of a cell is N = 12 times IBIAS, and IBIAS runs from 1.150 uA to 1.600 uA, nominally 1.400 uA (1.39:1).

Method as run
-------------

- The pair starts at the thesis's gm/ID of 23. For each gm/ID down to 8 the pair is sized at the finger width of 1 um with an even finger count, the cross-coupled loads are widened against 0.5 um diode loads until G = gm1 - gm2 + Gds reaches -0.12 gm3, and the tail current that gives 403.5 MHz is found. The large-signal Gm of the pair at the design swing of 300 mVpp sets the frequency, f = Gm / (2 pi Ctot).
- The pair's gm/ID was set by hand to 18 (option --pair-gmid).
- The tail mirror starts at the thesis's gm/ID of 20 at L = 0.5 um and rises until its drain stays above 2 ID / gm at every corner and both ends of the range. It ends at 20.
- Ctot holds the devices, two mixer-switch gates and a layout estimate of 15 fF per node. The cross-coupled pair's gate-drain capacitance is counted once more for the opposite node, and the diode's is left out because it is shorted.

Steps of the search:

- pair gm/ID 23: fT is 0.54 GHz, under 5 fosc
- pair gm/ID 22: fT is 1.09 GHz, under 5 fosc
- pair gm/ID 21: fT is 1.88 GHz, under 5 fosc
- pair gm/ID 20: 20 x 1.0 um, cross 1.085 um, tail 21.95 uA for 403.5 MHz
- pair gm/ID 19: 10 x 1.0 um, cross 1.01 um, tail 16.82 uA for 403.5 MHz
- pair gm/ID 18: 6 x 1.0 um, cross 0.97 um, tail 14.84 uA for 403.5 MHz
- pair gm/ID 17: 4 x 1.0 um, cross 0.94 um, tail 13.92 uA for 403.5 MHz
- pair gm/ID 16: 2 x 1.0 um, cross 0.89 um, tail 13.25 uA for 403.5 MHz
- pair gm/ID 15: 2 x 1.0 um, cross 0.89 um, tail 13.25 uA for 403.5 MHz
- pair gm/ID 14: 2 x 1.0 um, cross 0.89 um, tail 13.25 uA for 403.5 MHz
- pair gm/ID 13: 2 x 1.0 um, cross 0.89 um, tail 13.25 uA for 403.5 MHz
- pair gm/ID 12: 2 x 1.0 um, cross 0.89 um, tail 13.25 uA for 403.5 MHz
- pair gm/ID 11: 2 x 1.0 um, cross 0.89 um, tail 13.25 uA for 403.5 MHz
- pair gm/ID 10: 2 x 1.0 um, cross 0.89 um, tail 13.25 uA for 403.5 MHz
- pair gm/ID 9: 2 x 1.0 um, cross 0.89 um, tail 13.25 uA for 403.5 MHz
- pair gm/ID 8: 2 x 1.0 um, cross 0.89 um, tail 13.25 uA for 403.5 MHz

Where the tables moved gm/ID
----------------------------

The pair moved from 23 to 18. The steps above give the reason at each gm/ID.
The tail kept 20, giving 24 fingers of 2.19 um.

Node capacitance at tt 27 C
---------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - pair drain
     - 2.42
   * - next pair gate
     - 6.64
   * - diode
     - 1.36
   * - cross drain
     - 0.42
   * - cross gate
     - 2.44
   * - cross Miller
     - 0.23
   * - mixer gates
     - 11.20
   * - injection switch
     - 0.22
   * - layout
     - 15.00
   * - total
     - 39.92

Bounds and margins
------------------

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
     - Limit
   * - swing, 4 IT / (pi^2 f Ctot)
     - 423 mVpp
     - at least 300 mVpp
   * - power at 403.5 MHz
     - 57.8 uW
     - at most 60 uW
   * - G/gm3 at tt 27 C
     - -0.118
     - negative and above -1
   * - start-up Ctot / abs(G), worst corner at IBIAS_min
     - 2.78 ns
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
   * - tt 25 C
     - -0.124
     - -0.113
     - 0.235
     - 0.192
     - 2.36
   * - tt 45 C
     - -0.122
     - -0.112
     - 0.285
     - 0.240
     - 2.51
   * - ss 25 C
     - -0.130
     - -0.120
     - 0.163
     - 0.119
     - 2.21
   * - ss 45 C
     - -0.129
     - -0.119
     - 0.213
     - 0.167
     - 2.35
   * - ff 25 C
     - -0.115
     - -0.104
     - 0.311
     - 0.268
     - 2.59
   * - ff 45 C
     - -0.113
     - -0.103
     - 0.361
     - 0.316
     - 2.78

Predictions
-----------

.. list-table::
   :header-rows: 1

   * - Case at tt 27 C and IBIAS_nom
     - Large-signal f (MHz)
     - Small-signal f (MHz)
     - Ctot (fF)
   * - schematic, no layout estimate
     - 727.7
     - 1029.1
     - 24.9
   * - layout, estimate included
     - 454.3
     - 642.4
     - 39.9

With the cross-coupled PMOS widened two-fold the prediction is: about 422 MHz at IBIAS_nom, inside the centre row, so no row may fail.

The schematic prediction is held against a schematic run at tt by tests/test_sizing.py (the 20 % proof).

Hand adjustments
----------------

- The bias range and its nominal point were set by hand (--ibias-min, --ibias-nom, --ibias-max) from the characterisation run of the schematic with the layout estimate, because the prediction at 300 mVpp misses the larger swing that the ring reaches there.
- The pair's gm/ID was set by hand to 18. With the search's choice the tail node falls below 2 ID / gm at ss 25 C at the characterised top of the bias range; a wider pair lowers VGS and gives the tail that headroom back.
- The G target of -0.12 gm3 was chosen from schematic runs for 300 mVpp at 403.5 MHz at every corner with the layout estimate (option --g-ratio).
