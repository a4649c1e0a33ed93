.. written by sizing/characterize.py; do not edit

Characterisation on SG13G2
==========================

These runs of the proof bench were made by ``python3 sizing/characterize.py --kit sg13g2 --ibias 6.222e-07 9.124e-07 1.212e-06 --jobs 5``. The bench loads every output with two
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
     - 0.622
     - 310.7
     - 377
     - 25.6
     - 136
     - 0.674
     - 0.333
   * - tt 27 C
     - 0.912
     - 405.7
     - 401
     - 35.7
     - 221
     - 0.674
     - 0.333
   * - tt 27 C
     - 1.212
     - 493.0
     - 421
     - 45.6
     - 319
     - 0.674
     - 0.333
   * - tt 25 C
     - 0.622
     - 309.9
     - 378
     - 25.6
     - 139
     - 0.673
     - 0.331
   * - tt 25 C
     - 0.912
     - 404.7
     - 402
     - 35.6
     - 227
     - 0.673
     - 0.331
   * - tt 25 C
     - 1.212
     - 491.9
     - 421
     - 45.5
     - 330
     - 0.673
     - 0.331
   * - tt 45 C
     - 0.622
     - 317.7
     - 372
     - 26.4
     - 110
     - 0.684
     - 0.358
   * - tt 45 C
     - 0.912
     - 414.4
     - 395
     - 36.6
     - 168
     - 0.684
     - 0.358
   * - tt 45 C
     - 1.212
     - 502.9
     - 415
     - 46.7
     - 234
     - 0.684
     - 0.358
   * - ss 25 C
     - 0.622
     - 272.6
     - 396
     - 22.1
     - 194
     - 0.613
     - 0.217
   * - ss 25 C
     - 0.912
     - 359.4
     - 420
     - 31.0
     - 359
     - 0.613
     - 0.217
   * - ss 25 C
     - 1.212
     - 436.2
     - 448
     - 39.7
     - 655
     - 0.613
     - 0.217
   * - ss 45 C
     - 0.622
     - 279.4
     - 395
     - 22.9
     - 165
     - 0.623
     - 0.243
   * - ss 45 C
     - 0.912
     - 368.0
     - 418
     - 32.0
     - 285
     - 0.623
     - 0.243
   * - ss 45 C
     - 1.212
     - 447.7
     - 442
     - 40.9
     - 470
     - 0.623
     - 0.243
   * - ff 25 C
     - 0.622
     - 369.8
     - 322
     - 29.3
     - 72
     - 0.739
     - 0.442
   * - ff 25 C
     - 0.912
     - 476.7
     - 348
     - 40.4
     - 113
     - 0.739
     - 0.442
   * - ff 25 C
     - 1.212
     - 573.3
     - 370
     - 51.4
     - 160
     - 0.739
     - 0.442
   * - ff 45 C
     - 0.622
     - 378.1
     - 312
     - 30.1
     - 54
     - 0.751
     - 0.469
   * - ff 45 C
     - 0.912
     - 486.7
     - 338
     - 41.5
     - 80
     - 0.751
     - 0.469
   * - ff 45 C
     - 1.212
     - 584.5
     - 360
     - 52.7
     - 109
     - 0.751
     - 0.469

Carrier at tt 37 C
------------------

A secant search on IBIAS found 403.48 MHz at 0.890 uA in 3 runs.

.. list-table::
   :header-rows: 1

   * - IBIAS (uA)
     - f (MHz)
     - Swing (mVpp)
     - Power (uW)
     - Switch on/off
   * - 0.890
     - 403.48
     - 396
     - 35.4
     - 184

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
     - 632.0
     - 672.9
     - -6.1%
     - 536
     - 495
   * - layout estimate
     - 403.2
     - 405.7
     - -0.6%
     - 387
     - 401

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
     - 0.890
     - 194.9
     - 1059
   * - IBIAS_max
     - 1.212
     - 241.6
     - 1109
