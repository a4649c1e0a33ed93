.. written by sizing/maneatis.py; do not edit

Sizing on SKY130
================

The delay cells follow the two-cell Maneatis method of "A 26 Microwatt, Two-Stage VCO and Mixer
for Direct DPSK Conversion in MedRadio" (section 4.2 and appendix E), run on the gm/ID tables.
This report was written by ``python3 sizing/maneatis.py --kit sky130 --pair-w 1.0 --g-ratio 0.08 --pair-gmid 18 --ratio-n 16 --switch-density 2.08e-8 --ibias-min 7.764e-07 --ibias-max 1.6e-06``.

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
     - 1.47
     - 0.5
     - 32
     - tail, 1:32 to its reference half
   * - injection
     - 1.35
     - 0.15
     - 2
     - NMOS pass devices and Q dummies, gated by an inverter of INJENB
   * - mixer switch
     - 2
     - 0.15
     - 2
     - bench load, two per output, source and drain from the replica

The tail current of a cell is N = 16 times IBIAS, and IBIAS runs from 0.776 uA to 1.600 uA, nominally 0.940 uA (2.06:1).

Method as run
-------------

- The pair starts at the thesis's gm/ID of 23. For each gm/ID down to 8 the pair is sized at the finger width of 1 um with an even finger count, and the cross-coupled loads are widened against 0.5 um diode loads until G = gm1 - gm2 + Gds reaches -0.08 gm3 (the thesis's split sweep). The tail current that gives 403.5 MHz with the layout estimate is then found by the large-signal balance below, the same balance that predicts.
- The pair's gm/ID is 18, given by the option --pair-gmid.
- The tail mirror starts at the thesis's gm/ID of 20 at L = 0.5 um and rises until its drain stays above 2 ID / gm at every corner and both ends of the range. It ends at 20.
- Every step reads the gm/ID tables only. The devices of the cell are read from the cell tables at their own finger width and at their own source-to-body voltage (the pair and the next pair on the tail node, the mixer switches on the replica level), and no ngspice run is made.
- The small-signal figure is the thesis's fosc = gm3 / (2 pi Ctot) at the common-mode point. Ctot holds the devices, two mixer-switch gates at the replica's bias, the injection device and a layout estimate of 15 fF per node. The cross-coupled pair's gate-drain capacitance counts once more for the opposite node, and the diode's is left out because it is shorted.
- The large-signal balance drives the four outputs with sinusoids of amplitude A, I leading Q by 90 degrees, about a common level that holds a mean and the second and fourth harmonics, the same on Q a quarter period later. For each A the tail node of each cell is solved as a periodic waveform from its own KCL (the pair's two branch currents, the mirror's output current against its drain, the pair's gate-source capacitances and the junctions on the node). The common level is solved from the even harmonics of the KCL at IP, because the pair's rectified current moves both outputs and the tail node at twice the carrier (about 60 mV on SKY130 in the sensed run). Every device on IP then gives its current over one period from the tables at each instant's bias: the diode and cross-coupled loads, the pair's drain with its charge following VGS through cdg (the drain's share of the channel charge, larger than cgd), the next pair's gate with its paths to QN and to the other tail, the mixer gates, the injection device and the layout estimate. The quadrature part of the fundamental sets f, where the pair's current charges the node's large-signal capacitance, and the in-phase part sets A, where the conductance rises through zero.
- A prediction is refused where the small-signal G0 lies below -0.4 w Ctot at 403.5 MHz, where a load carries less than 2% of its mean current over more than 25% of the period, where no amplitude within the headroom settles, or where A exceeds 50% of the headroom (the smaller of VDD - V0 and V0 less the tail node). In each case the ring relaxes instead of running sinusoidally. The pair steers fully over part of every period in normal operation, so its cut-off alone is no refusal.

Steps of the search:

- pair gm/ID 18: 6 x 1.0 um, cross 0.96 um, tail 15.05 uA for 403.5 MHz

Where the tables moved gm/ID
----------------------------

The pair moved from 23 to 18. The steps above give the reason at each gm/ID.
The tail kept 20, giving 32 fingers of 1.47 um.

Node capacitance at tt 27 C
---------------------------

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - pair drain
     - 3.19
   * - next pair gate
     - 6.45
   * - diode
     - 1.51
   * - cross drain
     - 0.62
   * - cross gate
     - 2.40
   * - cross Miller
     - 0.23
   * - mixer gates
     - 7.62
   * - injection switch
     - 1.04
   * - layout
     - 15.00
   * - total
     - 38.06

Mixer-switch bias
-----------------

A replica sets the switch source and drain. A PMOS diode of 0.42 um at the load's current density gives the output common mode, and 14 NMOS diodes of the switch's geometry below it give the switch level. The replica carries 1.08 uA, which puts 0.0193 uA/um into the NMOS diode. That density is the one the option --switch-density gives, rounded to whole diodes. The ratio is the switch's channel conductance with its gate at the top over that at the bottom of one output's swing of 300 mVpp differential, with its source above the body at the switch level. It must be at least 10 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output level (V)
     - Switch level (V)
     - On, top (uS)
     - Off, bottom (uS)
     - On/off
   * - tt 25 C
     - 0.911
     - 0.370
     - 6.03
     - 0.118
     - 51.0
   * - tt 45 C
     - 0.950
     - 0.423
     - 5.47
     - 0.132
     - 41.4
   * - ss 25 C
     - 0.870
     - 0.304
     - 6.90
     - 0.123
     - 55.9
   * - ss 45 C
     - 0.907
     - 0.355
     - 6.21
     - 0.138
     - 45.1
   * - ff 25 C
     - 0.957
     - 0.444
     - 5.24
     - 0.114
     - 46.1
   * - ff 45 C
     - 0.995
     - 0.499
     - 4.78
     - 0.128
     - 37.3

Injection device
----------------

Each side of the injection source is 100 kohm in parallel with 20 fF. The pass device must conduct at least 10 times the source's 10 uS with both terminals at the output level, body effect included (the pass-device tables at the finger width). The NMOS was chosen per kit (option --injection-type), and its finger was widened in 0.05 um steps from 0.75 um until every corner met the ratio. That gives 2 fingers of 1.35 um, and the Q dummies copy it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level (V)
     - Conductance (uS)
     - Over the source
   * - tt 25 C
     - 0.911
     - 188.2
     - 18.8
   * - tt 45 C
     - 0.950
     - 119.2
     - 11.9
   * - ss 25 C
     - 0.870
     - 201.3
     - 20.1
   * - ss 45 C
     - 0.907
     - 134.1
     - 13.4
   * - ff 25 C
     - 0.957
     - 169.5
     - 17.0
   * - ff 45 C
     - 0.995
     - 102.2
     - 10.2

Bounds and margins
------------------

.. list-table::
   :header-rows: 1

   * - Bound
     - Value
     - Limit
   * - swing, 4 IT / (pi^2 f Ctot)
     - 402 mVpp
     - at least 300 mVpp
   * - power at 403.5 MHz, tt 37 C (IBIAS predicted at tt 25 C and tt 45 C, power interpolated between them)
     - 53.1 uW
     - at most 54 uW (90% of 60 uW)
   * - G/gm3 at tt 27 C
     - -0.080
     - negative and above -1
   * - start-up Ctot / abs(G), worst corner at IBIAS_min
     - 5.40 ns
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
     - -0.080
     - -0.077
     - 0.230
     - 0.141
     - 3.84
     - 344
     - 419
   * - tt 45 C
     - -0.073
     - -0.072
     - 0.276
     - 0.182
     - 4.34
     - 340
     - 413
   * - ss 25 C
     - -0.094
     - -0.091
     - 0.167
     - 0.077
     - 3.37
     - 394
     - 518
   * - ss 45 C
     - -0.087
     - -0.086
     - 0.212
     - 0.118
     - 3.73
     - 387
     - 489
   * - ff 25 C
     - -0.065
     - -0.063
     - 0.299
     - 0.210
     - 4.63
     - 304
     - 362
   * - ff 45 C
     - -0.059
     - -0.058
     - 0.345
     - 0.252
     - 5.40
     - 302
     - 360

Predictions against the schematic
---------------------------------

The schematic figures come from the sensed run recorded in doc/schematic_run_sky130.csv (sizing/sense.py; do not edit. Command: python3 sizing/sense.py --kit sky130 --write). That run is the proof bench at tt 27 C and IBIAS_nom without the layout estimate, with a 0 V source in series with every device terminal on IP.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Error
     - Tolerance
   * - balance, f (MHz)
     - 556.5
     - 507.1
     - +9.7%
     - 20%
   * - small signal, gm3 / (2 pi Ctot) (MHz)
     - 1001.5
     - 507.1
     - +97.5%
     - none
   * - balance, swing (mVpp)
     - 571
     - 599
     - -4.7%
     - 30%
   * - output level (V)
     - 0.961
     - 0.966
     - -0.005 V
     - none
   * - tail node, lowest (V)
     - 0.257
     - 0.265
     - -0.009 V
     - none
   * - tail node, highest (V)
     - 0.364
     - 0.378
     - -0.013 V
     - none

The 20 % proof and the 30 % swing row are tests/test_sizing.py. The proof is met on SKY130.

First-harmonic terms on IP at the settled amplitude (G in phase with IP, C in quadrature):

.. list-table::
   :header-rows: 1

   * - Group
     - Model G (uS)
     - Run G (uS)
     - Model C (fF)
     - Run C (fF)
   * - diode load
     - +21.11
     - +20.63
     - +2.27
     - +2.43
   * - cross-coupled loads
     - -32.70
     - -31.88
     - +1.73
     - +1.44
   * - pair drain
     - +5.96
     - +6.06
     - -19.13
     - -19.85
   * - next pair gate
     - +4.96
     - +4.53
     - +6.00
     - +5.96
   * - mixer gates
     - +0.67
     - +0.67
     - +8.08
     - +8.12
   * - injection switch
     - -0.00
     - -0.02
     - +1.04
     - +1.90
   * - sum
     - +0.00
     - -0.00
     - +0.00
     - +0.00

Moving each capacitance term on IP, and the tail node's, by 25% moves the predicted frequency of the schematic case as follows. A term's in-phase part moves with it, so a term can move the amplitude as well. The pair drain's quadrature term is the pair's own current and is not moved. tests/test_sizing.py holds the tail node's figure against a schematic run with 10 fF more on each tail node.

.. list-table::
   :header-rows: 1

   * - Term
     - C (fF)
     - +25%
     - -25%
   * - diode load
     - 2.27
     - +0.0%
     - -0.1%
   * - cross-coupled loads
     - 1.73
     - -0.3%
     - +0.0%
   * - next pair gate
     - 6.00
     - +3.5%
     - -5.0%
   * - mixer gates
     - 8.08
     - -0.9%
     - -2.1%
   * - injection switch
     - 1.04
     - +0.0%
     - -0.1%
   * - tail node
     - 
     - -21.3%
     - +14.7%

With the layout estimate the balance predicts the following at the same point.

.. list-table::
   :header-rows: 1

   * - Case at tt 27 C and IBIAS_nom
     - f (MHz)
     - Swing (mVpp)
     - G0 (uS)
     - Ctot (fF)
   * - schematic, no layout estimate
     - 556.5
     - 571
     - -16.35
     - 23.1
   * - layout, estimate included
     - 398.5
     - 362
     - -14.22
     - 38.1

With the cross-coupled PMOS widened two-fold the balance gives: about 235 MHz at IBIAS_nom, 679 mVpp. The frequency of that fault comes only from a schematic run, in the characterisation report (doc/characterization_sky130.rst).

Options of the command
----------------------

- No bias option is given, so the balance of step 1 sets IBIAS_nom for 403.5 MHz at tt 27 C with the layout estimate, and the range 10 % beyond the IBIAS for 401 and 406 MHz over the corners.
- The pair's gm/ID of 18 (--pair-gmid) is the one the earlier sizing chose to keep the tail node above 2 ID / gm at ss 25 C, because a wider pair lowers VGS.
- The G target of -0.08 gm3 (--g-ratio) gives the cross-coupled width of the earlier sizing, whose schematic the characterisation confirmed at 300 mVpp or more with the layout estimate at every corner.
- The replica density (--switch-density) is the earlier sizing's. On the cell tables its worst on/off ratio is the one in the table above.
