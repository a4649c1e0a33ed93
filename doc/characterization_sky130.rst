.. written by sizing/characterize.py; do not edit

Characterisation on SKY130
==========================

These runs of the proof bench were made by ``python3 sizing/characterize.py --kit sky130 --ibias 7.764e-07 9.404e-07 1.204e-06 --jobs 6``. The bench loads every output with two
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
     - 0.776
     - 339.1
     - 347
     - 43.2
     - 98
     - 0.938
     - 0.396
   * - tt 27 C
     - 0.940
     - 392.5
     - 367
     - 52.0
     - 134
     - 0.938
     - 0.396
   * - tt 27 C
     - 1.204
     - 473.8
     - 393
     - 65.9
     - 202
     - 0.938
     - 0.396
   * - tt 25 C
     - 0.776
     - 339.0
     - 348
     - 43.1
     - 102
     - 0.934
     - 0.391
   * - tt 25 C
     - 0.940
     - 392.3
     - 368
     - 51.9
     - 139
     - 0.934
     - 0.390
   * - tt 25 C
     - 1.204
     - 473.5
     - 393
     - 65.8
     - 210
     - 0.934
     - 0.391
   * - tt 45 C
     - 0.776
     - 339.7
     - 344
     - 43.7
     - 75
     - 0.973
     - 0.444
   * - tt 45 C
     - 0.940
     - 393.4
     - 363
     - 52.7
     - 101
     - 0.973
     - 0.444
   * - tt 45 C
     - 1.204
     - 475.4
     - 389
     - 66.8
     - 147
     - 0.973
     - 0.444
   * - ss 25 C
     - 0.776
     - 331.1
     - 406
     - 46.0
     - 241
     - 0.883
     - 0.315
   * - ss 25 C
     - 0.940
     - 379.9
     - 433
     - 55.2
     - 380
     - 0.883
     - 0.315
   * - ss 25 C
     - 1.204
     - 450.6
     - 475
     - 69.8
     - 772
     - 0.883
     - 0.315
   * - ss 45 C
     - 0.776
     - 334.3
     - 398
     - 46.6
     - 165
     - 0.921
     - 0.367
   * - ss 45 C
     - 0.940
     - 384.4
     - 423
     - 56.0
     - 245
     - 0.921
     - 0.367
   * - ss 45 C
     - 1.204
     - 459.0
     - 459
     - 70.9
     - 433
     - 0.921
     - 0.367
   * - ff 25 C
     - 0.776
     - 337.9
     - 304
     - 40.3
     - 51
     - 0.989
     - 0.473
   * - ff 25 C
     - 0.940
     - 393.6
     - 320
     - 48.6
     - 65
     - 0.989
     - 0.473
   * - ff 25 C
     - 1.204
     - 479.8
     - 339
     - 61.9
     - 86
     - 0.989
     - 0.473
   * - ff 45 C
     - 0.776
     - 336.9
     - 301
     - 41.1
     - 40
     - 1.028
     - 0.528
   * - ff 45 C
     - 0.940
     - 392.6
     - 317
     - 49.5
     - 50
     - 1.028
     - 0.528
   * - ff 45 C
     - 1.204
     - 478.7
     - 337
     - 63.0
     - 66
     - 1.028
     - 0.528

Carrier at tt 37 C
------------------

A secant search on IBIAS found 403.50 MHz at 0.973 uA in 3 runs.

.. list-table::
   :header-rows: 1

   * - IBIAS (uA)
     - f (MHz)
     - Swing (mVpp)
     - Power (uW)
     - Switch on/off
   * - 0.973
     - 403.50
     - 368
     - 54.1
     - 120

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
     - 556.5
     - 507.1
     - +9.7%
     - 571
     - 599
   * - layout estimate
     - 398.5
     - 392.5
     - +1.5%
     - 362
     - 367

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
     - 0.973
     - 251.0
     - 699
   * - IBIAS_max
     - 1.204
     - 285.2
     - 771
