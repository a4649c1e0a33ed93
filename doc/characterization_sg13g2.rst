.. written by sizing/characterize.py; do not edit

Characterisation on SG13G2
==========================

These runs of the proof bench were made by ``python3 sizing/characterize.py --kit sg13g2 --ibias 0.6375e-6 0.8565e-6 1.1625e-6 --jobs 8``. The bench loads every output with two
mixer-switch gates biased from the replica and holds the injection source networks on INJP,
INJN, INJDP and INJDN with injection off. Except for the proof rows, 15 fF on each output
stands for the layout estimate. The rows of the specification bind on the extracted layout, not
on these runs.

Corners and bias
----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - IBIAS (uA)
     - f (MHz)
     - Swing (mVpp)
     - Power (uW)
     - Switch on/off
     - Output level (V)
     - Switch level (V)
   * - tt 27 C
     - 0.638
     - 318.8
     - 389
     - 26.4
     - 165
     - 0.680
     - 0.335
   * - tt 27 C
     - 0.856
     - 390.4
     - 410
     - 34.1
     - 247
     - 0.680
     - 0.335
   * - tt 27 C
     - 1.163
     - 479.9
     - 433
     - 44.3
     - 382
     - 0.680
     - 0.335
   * - tt 25 C
     - 0.638
     - 318.0
     - 389
     - 26.3
     - 169
     - 0.679
     - 0.333
   * - tt 25 C
     - 0.856
     - 389.5
     - 410
     - 33.9
     - 254
     - 0.679
     - 0.333
   * - tt 25 C
     - 1.163
     - 478.8
     - 433
     - 44.2
     - 395
     - 0.679
     - 0.333
   * - tt 45 C
     - 0.638
     - 325.6
     - 385
     - 27.2
     - 133
     - 0.690
     - 0.360
   * - tt 45 C
     - 0.856
     - 398.5
     - 405
     - 35.0
     - 191
     - 0.690
     - 0.360
   * - tt 45 C
     - 1.163
     - 489.2
     - 427
     - 45.4
     - 283
     - 0.690
     - 0.360
   * - ss 25 C
     - 0.638
     - 279.7
     - 408
     - 22.8
     - 243
     - 0.618
     - 0.220
   * - ss 25 C
     - 0.856
     - 344.6
     - 429
     - 29.5
     - 405
     - 0.618
     - 0.220
   * - ss 25 C
     - 1.163
     - 423.1
     - 460
     - 38.5
     - 778
     - 0.618
     - 0.220
   * - ss 45 C
     - 0.638
     - 286.4
     - 408
     - 23.6
     - 207
     - 0.629
     - 0.245
   * - ss 45 C
     - 0.856
     - 352.6
     - 428
     - 30.5
     - 326
     - 0.629
     - 0.245
   * - ss 45 C
     - 1.163
     - 433.7
     - 456
     - 39.8
     - 572
     - 0.629
     - 0.245
   * - ff 25 C
     - 0.638
     - 377.6
     - 335
     - 30.2
     - 88
     - 0.745
     - 0.444
   * - ff 25 C
     - 0.856
     - 458.5
     - 357
     - 38.7
     - 128
     - 0.745
     - 0.444
   * - ff 25 C
     - 1.163
     - 558.2
     - 382
     - 50.1
     - 191
     - 0.745
     - 0.444
   * - ff 45 C
     - 0.638
     - 385.6
     - 327
     - 31.1
     - 66
     - 0.757
     - 0.471
   * - ff 45 C
     - 0.856
     - 467.7
     - 348
     - 39.8
     - 92
     - 0.757
     - 0.471
   * - ff 45 C
     - 1.163
     - 568.7
     - 373
     - 51.4
     - 132
     - 0.757
     - 0.471

Carrier at tt 37 C
------------------

A secant search on IBIAS found 403.54 MHz at 0.884 uA in 3 runs.

.. list-table::
   :header-rows: 1

   * - IBIAS (uA)
     - f (MHz)
     - Swing (mVpp)
     - Power (uW)
     - Switch on/off
   * - 0.884
     - 403.54
     - 409
     - 35.5
     - 223

Prediction against the schematic
--------------------------------

At tt 27 C and IBIAS_nom, without and with the layout estimate. The predictions are those
that design/KIT/sizes.tcl records.

.. list-table::
   :header-rows: 1

   * - Case
     - Predicted f (MHz)
     - Simulated f (MHz)
     - Error
     - Predicted swing (mVpp)
     - Simulated swing (mVpp)
   * - schematic
     - 297.8
     - 594.5
     - -49.9%
     - 721
     - 575
   * - layout estimate
     - 186.5
     - 390.4
     - -52.2%
     - 721
     - 410

Cross-coupled loads widened two-fold
------------------------------------

M2 and M5 twice as wide in the bench netlist, at tt 37 C.

.. list-table::
   :header-rows: 1

   * - Bias
     - IBIAS (uA)
     - f (MHz)
     - Swing (mVpp)
   * - IBIAS for 403.5 MHz without the fault
     - 0.884
     - 210.3
     - 1003
   * - IBIAS_max
     - 1.163
     - 254.0
     - 1047
