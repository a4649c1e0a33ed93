.. written by sizing/extracted.py; do not edit

Extracted phase-node capacitance on SKY130
==========================================

We measure the capacitance of each phase node of the VCO twice on the proof bench, once with the schematic's vco subcircuit and once with the RC-extracted netlist of the sign-off in its place. The bench elements stay the same. At tt 27 C and IBIAS_nom (0.9404 uA) the ring is first free for its symmetric operating point and then held there. IP and IN are driven with opposite AC voltages while QP and QN are held, then the other way round, and C is Im(Y) / omega at 100 MHz. The layout part is the extracted C less the schematic C.

.. list-table::
   :header-rows: 1

   * - Node
     - Schematic (fF)
     - Extracted (fF)
     - Layout (fF)
     - Wiring capacitors (fF)
   * - IP
     - 24.05
     - 43.01
     - 18.96
     - 16.54
   * - IN
     - 24.05
     - 43.78
     - 19.72
     - 16.98
   * - QP
     - 24.05
     - 43.91
     - 19.86
     - 16.94
   * - QN
     - 24.05
     - 44.73
     - 20.67
     - 17.23

- The sizing took 15 fF per output for the layout. The layout part measured here is 19.0 to 20.7 fF, on average 1.32 times the estimate.
- The sizing's Ctot at tt 27 C and IBIAS_nom is 38.06 fF with the estimate and 23.06 fF without it. The extracted IP node measures 43.01 fF.
- The mean layout part of the four nodes, 19.8 fF, is the figure that ``sizing/maneatis.py --layout-ff`` takes in place of the estimate.
- The wiring column sums the extracted capacitors with one terminal on the node or on one of its pieces. It holds no device capacitance, and it counts the coupling to the opposite output once, where the differential drive sees it twice.
- The extracted C at 400 MHz differs from the figure at 100 MHz by at most 0.03 fF.

Run
---

Written by ``python3 sizing/extracted.py --kit sky130`` from build/signoff/vco_sky130/netlists/vco.spice (sha256 e5a7580b2e3bbdd9) on the sizes of digest 22c457537ea33be9.
