.. written by sizing/extracted.py; do not edit

Extracted phase-node capacitance on SG13G2
==========================================

We measure the capacitance of each phase node of the VCO twice on the proof bench, once with the schematic's vco subcircuit and once with the RC-extracted netlist of the sign-off in its place. The bench elements stay the same. At tt 27 C and IBIAS_nom (0.9124 uA) the ring is first free for its symmetric operating point and then held there. IP and IN are driven with opposite AC voltages while QP and QN are held, then the other way round, and C is Im(Y) / omega at 100 MHz. The layout part is the extracted C less the schematic C.

.. list-table::
   :header-rows: 1

   * - Node
     - Schematic (fF)
     - Extracted (fF)
     - Layout (fF)
     - Wiring capacitors (fF)
   * - IP
     - 20.61
     - 33.32
     - 12.71
     - 11.72
   * - IN
     - 20.61
     - 33.99
     - 13.38
     - 12.35
   * - QP
     - 20.61
     - 33.95
     - 13.34
     - 11.96
   * - QN
     - 20.61
     - 34.73
     - 14.12
     - 12.64

- The sizing took 15 fF per output for the layout. The layout part measured here is 12.7 to 14.1 fF, on average 0.89 times the estimate.
- The sizing's Ctot at tt 27 C and IBIAS_nom is 36.55 fF with the estimate and 21.55 fF without it. The extracted IP node measures 33.32 fF.
- The mean layout part of the four nodes, 13.4 fF, is the figure that ``sizing/maneatis.py --layout-ff`` takes in place of the estimate.
- The wiring column sums the extracted capacitors with one terminal on the node or on one of its pieces. It holds no device capacitance, and it counts the coupling to the opposite output once, where the differential drive sees it twice.
- The extracted C at 400 MHz differs from the figure at 100 MHz by at most 0.01 fF.

Run
---

Written by ``python3 sizing/extracted.py --kit sg13g2`` from build/signoff/vco_sg13g2/netlists/vco.spice (sha256 66a8f8aa6c44cff4) on the sizes of digest b81e56889f7070a5.
