.. written by gmid/figure.py from build/gmid/KIT/DEVICE_tt_27.npz; run make tables first

.. list-table:: fT and ID/W at the thesis's gm/ID, tt 27 C, VDS = VDD/2, W 2 um
   :header-rows: 1

   * - Kit
     - Device
     - L (um)
     - Peak gm/ID
     - Top of the branch
     - fT at 23 (GHz)
     - ID/W at 23 (uA/um)
     - fT at 20 (GHz)
     - ID/W at 20 (uA/um)
   * - sky130
     - nmos
     - 0.15
     - 25.1
     - 25.1
     - 0.61
     - 0.167
     - 3.38
     - 1.155
   * - sky130
     - nmos
     - 0.3
     - 26.3
     - 26.3
     - 0.25
     - 0.118
     - 1.71
     - 1.024
   * - sky130
     - nmos
     - 0.45
     - 26.3
     - 26.3
     - 0.13
     - 0.080
     - 0.86
     - 0.704
   * - sky130
     - pmos
     - 0.15
     - 23.2
     - 15.1
     - not reached
     - not reached
     - not reached
     - not reached
   * - sky130
     - pmos
     - 0.3
     - 27.8
     - 16.2
     - not reached
     - not reached
     - not reached
     - not reached
   * - sky130
     - pmos
     - 0.45
     - 28.3
     - 17.0
     - not reached
     - not reached
     - not reached
     - not reached
   * - sg13g2
     - nmos
     - 0.13
     - 27.7
     - 27.7
     - 2.88
     - 1.062
     - 4.70
     - 2.056
   * - sg13g2
     - nmos
     - 0.26
     - 30.1
     - 30.1
     - 2.22
     - 1.067
     - 3.14
     - 1.881
   * - sg13g2
     - nmos
     - 0.39
     - 30.7
     - 30.7
     - 1.41
     - 0.851
     - 1.92
     - 1.488
   * - sg13g2
     - pmos
     - 0.13
     - 26.4
     - 26.4
     - 1.78
     - 0.574
     - 3.18
     - 1.235
   * - sg13g2
     - pmos
     - 0.26
     - 29.4
     - 29.4
     - 0.71
     - 0.367
     - 1.04
     - 0.664
   * - sg13g2
     - pmos
     - 0.39
     - 30.4
     - 30.4
     - 0.40
     - 0.277
     - 0.55
     - 0.484

.. list-table:: The thesis's gm/ID moved to each kit (NMOS, shortest L, tt 27 C)
   :header-rows: 1

   * - Kit
     - Weak-inversion peak
     - Boundary at IC 1
     - Pair (thesis 23)
     - Tail (thesis 20)
   * - sky130
     - 25.1
     - 15.5
     - 14.3
     - 12.4
   * - sg13g2
     - 27.7
     - 17.1
     - 15.8
     - 13.7
