.. written by sizing/maneatis.py; do not edit

Sizing on SG13G2
================

The delay cells follow the two-cell Maneatis method of "A 26 Microwatt, Two-Stage VCO and Mixer
for Direct DPSK Conversion in MedRadio" (section 4.2 and appendix E), run on the gm/ID tables.
This report was written by ``python3 sizing/maneatis.py --kit sg13g2 --pair-w 0.75 --load-l 0.18 --diode-w 0.35 --g-ratio 0.06 --ibias-min 0.95e-6 --ibias-nom 1.22e-6 --ibias-max 1.6e-6``.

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
     - 2.625
     - 1
     - 24
     - tail, 1:24 to its reference half
   * - injection
     - 1
     - 0.13
     - 1
     - PMOS pass devices and dummies
   * - mixer switch
     - 2
     - 0.13
     - 2
     - bench load, two per pin, source and drain at 0.2 V

The tail current of a cell is N = 12 times IBIAS, and IBIAS runs from 0.950 uA to 1.600 uA, nominally 1.220 uA (1.68:1).

Method as run
-------------

- The pair starts at the thesis's gm/ID of 23. For each gm/ID down to 8 the pair is sized at the finger width of 0.75 um with an even finger count, the cross-coupled loads are widened against 0.35 um diode loads until G = gm1 - gm2 + Gds reaches -0.06 gm3, and the tail current that gives 403.5 MHz is found. The large-signal Gm of the pair at the design swing of 300 mVpp sets the frequency, f = Gm / (2 pi Ctot).
- The pair with the least tail current that meets every bound is kept. Here that is gm/ID 16.
- The tail mirror starts at the thesis's gm/ID of 20 at L = 1 um and rises until its drain stays above 2 ID / gm at every corner and both ends of the range. It ends at 22.
- Ctot holds the devices, two mixer-switch gates and a layout estimate of 15 fF per node. The cross-coupled pair's gate-drain capacitance is counted once more for the opposite node, and the diode's is left out because it is shorted.

Steps of the search:

- pair gm/ID 23: 46 x 0.75 um, cross 0.765 um, tail 39.07 uA for 403.5 MHz
- pair gm/ID 22: 30 x 0.75 um, cross 0.715 um, tail 29.72 uA for 403.5 MHz
- pair gm/ID 21: 18 x 0.75 um, cross 0.67 um, tail 22.76 uA for 403.5 MHz
- pair gm/ID 20: 14 x 0.75 um, cross 0.65 um, tail 20.46 uA for 403.5 MHz
- pair gm/ID 19: 10 x 0.75 um, cross 0.63 um, tail 18.22 uA for 403.5 MHz
- pair gm/ID 18: 8 x 0.75 um, cross 0.615 um, tail 17.14 uA for 403.5 MHz
- pair gm/ID 17: 6 x 0.75 um, cross 0.595 um, tail 16.09 uA for 403.5 MHz
- pair gm/ID 16: 4 x 0.75 um, cross 0.57 um, tail 15.21 uA for 403.5 MHz
- pair gm/ID 15: 4 x 0.75 um, cross 0.57 um, tail 15.21 uA for 403.5 MHz
- pair gm/ID 14: 2 x 0.75 um, cross 0.53 um, tail 14.97 uA for 403.5 MHz
- pair gm/ID 13: 2 x 0.75 um, cross 0.53 um, tail 14.97 uA for 403.5 MHz
- pair gm/ID 12: 2 x 0.75 um, cross 0.53 um, tail 14.97 uA for 403.5 MHz
- pair gm/ID 11: 2 x 0.75 um, cross 0.53 um, tail 14.97 uA for 403.5 MHz
- pair gm/ID 10: 2 x 0.75 um, cross 0.53 um, tail 14.97 uA for 403.5 MHz
- pair gm/ID 9: 2 x 0.75 um, cross 0.53 um, tail 14.97 uA for 403.5 MHz
- pair gm/ID 8: 2 x 0.75 um, cross 0.53 um, tail 14.97 uA for 403.5 MHz
- pair gm/ID 14 rejected: no headroom at ss 25 C: the tail node sits at 0.049 V
- pair gm/ID 13 rejected: no headroom at ss 25 C: the tail node sits at 0.049 V
- pair gm/ID 12 rejected: no headroom at ss 25 C: the tail node sits at 0.049 V
- pair gm/ID 11 rejected: no headroom at ss 25 C: the tail node sits at 0.049 V
- pair gm/ID 10 rejected: no headroom at ss 25 C: the tail node sits at 0.049 V
- pair gm/ID 9 rejected: no headroom at ss 25 C: the tail node sits at 0.049 V
- pair gm/ID 8 rejected: no headroom at ss 25 C: the tail node sits at 0.049 V

Where the tables moved gm/ID
----------------------------

The pair moved from 23 to 16. The steps above give the reason at each gm/ID.
The tail moved from 20 to 22, giving 24 fingers of 2.625 um.

Node capacitance at tt 27 C
---------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - pair drain
     - 2.86
   * - next pair gate
     - 4.28
   * - diode
     - 1.12
   * - cross drain
     - 0.90
   * - cross gate
     - 2.01
   * - cross Miller
     - 1.09
   * - mixer gates
     - 13.03
   * - injection switch
     - 0.75
   * - layout
     - 15.00
   * - total
     - 41.04

Bounds and margins
------------------

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
     - Limit
   * - swing, 4 IT / (pi^2 f Ctot)
     - 358 mVpp
     - at least 300 mVpp
   * - power at 403.5 MHz
     - 36.0 uW
     - at most 40 uW
   * - G/gm3 at tt 27 C
     - -0.062
     - negative and above -1
   * - start-up Ctot / abs(G), worst corner at IBIAS_min
     - 6.78 ns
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
     - -0.067
     - -0.059
     - 0.262
     - 0.197
     - 5.37
   * - tt 45 C
     - -0.063
     - -0.054
     - 0.287
     - 0.219
     - 5.95
   * - ss 25 C
     - -0.071
     - -0.064
     - 0.148
     - 0.082
     - 4.50
   * - ss 45 C
     - -0.068
     - -0.060
     - 0.171
     - 0.103
     - 4.94
   * - ff 25 C
     - -0.062
     - -0.055
     - 0.374
     - 0.308
     - 6.08
   * - ff 45 C
     - -0.058
     - -0.050
     - 0.399
     - 0.331
     - 6.78

Predictions
-----------

.. list-table::
   :header-rows: 1

   * - Case at tt 27 C and IBIAS_nom
     - Large-signal f (MHz)
     - Small-signal f (MHz)
     - Ctot (fF)
   * - schematic, no layout estimate
     - 613.7
     - 841.5
     - 26.0
   * - layout, estimate included
     - 389.4
     - 533.9
     - 41.0

With the cross-coupled PMOS widened two-fold the prediction is: about 352 MHz at IBIAS_nom, outside the centre row.

The schematic prediction is held against a schematic run at tt by tests/test_sizing.py (the 20 % proof).

Hand adjustments
----------------

- The bias range and its nominal point were set by hand (--ibias-min, --ibias-nom, --ibias-max) from the characterisation run of the schematic with the layout estimate, because the prediction at 300 mVpp misses the larger swing that the ring reaches there.
- The G target of -0.06 gm3 was chosen from schematic runs for 300 mVpp at 403.5 MHz at every corner with the layout estimate (option --g-ratio).
