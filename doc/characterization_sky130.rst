.. written by sizing/characterize.py; do not edit

Characterisation on SKY130
==========================

The proof bench of the schematic ran with 15 fF on each output for the
layout estimate, at every corner and bias below (``python3 sizing/characterize.py --kit sky130 --ibias 1.15e-6 1.4e-6 1.6e-6``). The capacitors stand
for the layout in this study only; the rows of the specification bind on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - IBIAS (uA)
     - f (MHz)
     - Swing (mVpp)
     - Power (uW)
   * - tt 27 C
     - 1.150
     - 348.6
     - 362
     - 48.6
   * - tt 27 C
     - 1.400
     - 404.3
     - 382
     - 58.8
   * - tt 27 C
     - 1.600
     - 447.0
     - 397
     - 66.9
   * - tt 25 C
     - 1.150
     - 348.6
     - 363
     - 48.5
   * - tt 25 C
     - 1.400
     - 404.2
     - 383
     - 58.7
   * - tt 25 C
     - 1.600
     - 446.9
     - 397
     - 66.8
   * - tt 45 C
     - 1.150
     - 347.9
     - 357
     - 49.2
   * - tt 45 C
     - 1.400
     - 403.8
     - 378
     - 59.5
   * - tt 45 C
     - 1.600
     - 446.7
     - 392
     - 67.7
   * - ss 25 C
     - 1.150
     - 335.0
     - 428
     - 50.4
   * - ss 25 C
     - 1.400
     - 384.3
     - 459
     - 60.9
   * - ss 25 C
     - 1.600
     - 420.6
     - 483
     - 69.2
   * - ss 45 C
     - 1.150
     - 337.5
     - 417
     - 51.1
   * - ss 45 C
     - 1.400
     - 388.5
     - 444
     - 61.7
   * - ss 45 C
     - 1.600
     - 426.9
     - 465
     - 70.1
   * - ff 25 C
     - 1.150
     - 352.7
     - 316
     - 46.7
   * - ff 25 C
     - 1.400
     - 411.8
     - 332
     - 56.5
   * - ff 25 C
     - 1.600
     - 457.6
     - 342
     - 64.4
   * - ff 45 C
     - 1.150
     - 349.9
     - 313
     - 47.4
   * - ff 45 C
     - 1.400
     - 408.6
     - 330
     - 57.4
   * - ff 45 C
     - 1.600
     - 454.3
     - 340
     - 65.4
