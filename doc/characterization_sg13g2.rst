.. written by sizing/characterize.py; do not edit

Characterisation on SG13G2
==========================

The proof bench of the schematic ran with 15 fF on each output for the
layout estimate, at every corner and bias below (``python3 sizing/characterize.py --kit sg13g2 --ibias 0.95e-6 1.22e-6 1.6e-6``). The capacitors stand
for the layout in this study only; the rows of the specification bind on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - IBIAS (uA)
     - f (MHz)
     - Swing (mVpp)
     - Power (uW)
   * - tt 27 C
     - 0.950
     - 341.4
     - 410
     - 29.9
   * - tt 27 C
     - 1.220
     - 404.4
     - 431
     - 37.1
   * - tt 27 C
     - 1.600
     - 484.9
     - 457
     - 46.8
   * - tt 25 C
     - 0.950
     - 340.9
     - 410
     - 29.8
   * - tt 25 C
     - 1.220
     - 403.7
     - 432
     - 36.9
   * - tt 25 C
     - 1.600
     - 484.1
     - 457
     - 46.6
   * - tt 45 C
     - 0.950
     - 346.6
     - 404
     - 30.8
   * - tt 45 C
     - 1.220
     - 410.4
     - 424
     - 38.1
   * - tt 45 C
     - 1.600
     - 492.0
     - 449
     - 48.0
   * - ss 25 C
     - 0.950
     - 309.2
     - 452
     - 26.0
   * - ss 25 C
     - 1.220
     - 365.9
     - 476
     - 32.3
   * - ss 25 C
     - 1.600
     - 434.6
     - 512
     - 41.0
   * - ss 45 C
     - 0.950
     - 314.9
     - 448
     - 26.9
   * - ss 45 C
     - 1.220
     - 372.9
     - 471
     - 33.4
   * - ss 45 C
     - 1.600
     - 444.2
     - 503
     - 42.2
   * - ff 25 C
     - 0.950
     - 388.1
     - 347
     - 34.0
   * - ff 25 C
     - 1.220
     - 456.7
     - 369
     - 42.0
   * - ff 25 C
     - 1.600
     - 543.7
     - 393
     - 52.8
   * - ff 45 C
     - 0.950
     - 394.9
     - 338
     - 35.1
   * - ff 45 C
     - 1.220
     - 464.3
     - 359
     - 43.2
   * - ff 45 C
     - 1.600
     - 552.3
     - 383
     - 54.2
