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
     - 41.99
     - 17.94
     - 15.51
   * - IN
     - 24.05
     - 42.59
     - 18.54
     - 15.79
   * - QP
     - 24.05
     - 42.99
     - 18.93
     - 16.00
   * - QN
     - 24.05
     - 43.56
     - 19.51
     - 16.09

- The sizing took 15 fF per output for the layout. The layout part measured here is 17.9 to 19.5 fF, on average 1.25 times the estimate.
- The sizing's Ctot at tt 27 C and IBIAS_nom is 38.06 fF with the estimate and 23.06 fF without it. The extracted IP node measures 41.99 fF.
- The mean layout part of the four nodes, 18.7 fF, is the figure that ``sizing/maneatis.py --layout-ff`` takes in place of the estimate.
- The wiring column sums the extracted capacitors with one terminal on the node or on one of its pieces. It holds no device capacitance, and it counts the coupling to the opposite output once, where the differential drive sees it twice.
- The extracted C at 400 MHz differs from the figure at 100 MHz by at most 0.02 fF.

Run
---

Written by ``python3 sizing/extracted.py --kit sky130`` from build/signoff/vco_sky130/netlists/vco.spice (sha256 a3f8c863662d8093) on the sizes of digest 22c457537ea33be9.
