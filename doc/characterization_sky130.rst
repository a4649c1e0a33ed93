.. written by sizing/characterize.py; do not edit

Characterisation on SKY130
==========================

These runs of the proof bench were made by ``python3 sizing/characterize.py --kit sky130 --ibias 1.15e-6 1.253e-6 1.6e-6 --jobs 4``. The bench loads every output with two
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
     - 1.150
     - 376.7
     - 360
     - 48.5
     - 119
     - 0.938
     - 0.394
   * - tt 27 C
     - 1.253
     - 402.2
     - 369
     - 52.7
     - 138
     - 0.938
     - 0.394
   * - tt 27 C
     - 1.600
     - 484.6
     - 395
     - 66.7
     - 208
     - 0.938
     - 0.394
   * - tt 25 C
     - 1.150
     - 376.6
     - 361
     - 48.4
     - 124
     - 0.934
     - 0.388
   * - tt 25 C
     - 1.253
     - 402.0
     - 370
     - 52.6
     - 143
     - 0.934
     - 0.388
   * - tt 25 C
     - 1.600
     - 484.3
     - 396
     - 66.6
     - 217
     - 0.934
     - 0.388
   * - tt 45 C
     - 1.150
     - 377.3
     - 356
     - 49.1
     - 90
     - 0.973
     - 0.441
   * - tt 45 C
     - 1.253
     - 402.9
     - 365
     - 53.4
     - 103
     - 0.973
     - 0.441
   * - tt 45 C
     - 1.600
     - 486.1
     - 391
     - 67.6
     - 151
     - 0.973
     - 0.441
   * - ss 25 C
     - 1.150
     - 360.2
     - 422
     - 50.6
     - 310
     - 0.883
     - 0.313
   * - ss 25 C
     - 1.253
     - 382.9
     - 435
     - 54.9
     - 385
     - 0.883
     - 0.313
   * - ss 25 C
     - 1.600
     - 453.4
     - 476
     - 69.3
     - 783
     - 0.883
     - 0.313
   * - ss 45 C
     - 1.150
     - 364.1
     - 413
     - 51.2
     - 206
     - 0.921
     - 0.364
   * - ss 45 C
     - 1.253
     - 387.6
     - 425
     - 55.7
     - 248
     - 0.921
     - 0.364
   * - ss 45 C
     - 1.600
     - 462.0
     - 460
     - 70.4
     - 440
     - 0.921
     - 0.364
   * - ff 25 C
     - 1.150
     - 383.2
     - 315
     - 46.3
     - 60
     - 0.989
     - 0.471
   * - ff 25 C
     - 1.253
     - 410.3
     - 322
     - 50.4
     - 67
     - 0.989
     - 0.471
   * - ff 25 C
     - 1.600
     - 499.1
     - 341
     - 63.9
     - 89
     - 0.989
     - 0.471
   * - ff 45 C
     - 1.150
     - 381.4
     - 312
     - 47.1
     - 46
     - 1.028
     - 0.526
   * - ff 45 C
     - 1.253
     - 408.5
     - 320
     - 51.2
     - 51
     - 1.028
     - 0.526
   * - ff 45 C
     - 1.600
     - 497.2
     - 339
     - 64.9
     - 67
     - 1.028
     - 0.526

Carrier at tt 37 C
------------------

A secant search on IBIAS found 403.50 MHz at 1.256 uA in 3 runs.

.. list-table::
   :header-rows: 1

   * - IBIAS (uA)
     - f (MHz)
     - Swing (mVpp)
     - Power (uW)
     - Switch on/off
   * - 1.256
     - 403.50
     - 367
     - 53.2
     - 117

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
     - 276.2
     - 504.5
     - -45.2%
     - 1444
     - 636
   * - layout estimate
     - 164.0
     - 402.2
     - -59.2%
     - 1444
     - 369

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
     - 1.256
     - 254.6
     - 682
   * - IBIAS_max
     - 1.600
     - 295.0
     - 760
