VCO benches
===========

Every bench is an xschem testbench per kit (design/KIT/tb_NAME.sch) that
instantiates the VCO symbol and runs unchanged on the schematic and on the
RC-extracted netlist. The sources are the same in every bench: VDD ramps in
10 ns, IBIAS is an ideal constant current from VDD, INJENB follows VDD
(injection off) except in the lock bench, two mixer-switch gates load every
output with their source and drain at the replica's level, and the four
injection source networks (100 kohm in parallel with 20 fF) sit on INJP,
INJN, INJDP and INJDN. After the ramp a 1 ns current pulse into IP kicks the
differential mode. Probes use top-level pins only.

The measures live in design/common as ngspice scripts that the benches
source, each with its own test suite under tests/.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figures
   * - startup
     - IBIAS_min, a 15 nA kick for 1 ns, settled windows from the later of
       100 ns and the time the ring first reaches 20 mV
     - t_osc_ns (end of the ramp to 90 % of the settled I amplitude),
       vpp_mv, f_mhz
   * - tuning
     - one transient: IBIAS_nom from the start, then 8 geometric steps from
       IBIAS_min to IBIAS_max, each step altered into the paused run once the
       previous step settled
     - f_low_mhz, f_high_mhz, f_nom_mhz, bad_steps and every step's
       frequency and swing
   * - carrier
     - secant search on IBIAS to 403.5 MHz within 50 kHz, at most 5 runs
     - p_supply_uw, swing_mvpp, ibias_ua
   * - quadrature
     - one run at IBIAS_nom, free-running
     - err_deg (rising crossing of IP - IN to that of QP - QN, minus 90
       degrees), edges_err_deg (rising and falling edges averaged)
   * - lock
     - secant search with INJENB low to 403.5 MHz plus offset_mhz, then
       1 uA differential injection at 403.5 MHz from the point where the
       search measured
     - f_err_ppm over 2.0 to 2.5 us after the injection starts, offset_mhz,
       injp_mvpp, quadrature_deg

Rules shared by every bench:

- A value is read when two windows agree within 0.02 % in frequency and 1 %
  in amplitude, with at most 10 windows (design/common/settle.spice).
- A dead ring, a run that does not settle or a search that misses prints a
  value outside every limit of its row, so no run is voided.
- The maximum step is 12 ps, 1/200 of the period at 416 MHz, and
  design/common/step.spice halves it when step_fine is 1.
- The short form of CI (``-D short=1``) starts its windows earlier and reads
  15 cycles (10 in the quadrature bench) instead of 25. It changes no row,
  corner, sample count or limit.
- Every sign-off run uses KLU. On the extracted SG13G2 carrier bench at
  tt 25 C it moved f_nom by 0.02 % against the default solver and took about
  a quarter of its time on SKY130.

Extracted results
-----------------

The figures below come from the sign-off of CI on a clean clone of commit
cf66677 (``signoff run signoff/vco_KIT.toml -D short=1``, RC extraction,
short form), with the bias ranges of this landing. The next commit changed
only the uncrossed-link fault and the pending list.

.. list-table:: Worst figure of each row, short form
   :header-rows: 1

   * - Row
     - Limit
     - SKY130
     - SG13G2
   * - startup
     - at most 500 ns
     - 1.94 ns (ss 25 C)
     - 16.5 ns (tt 45 C)
   * - tune_low
     - at most 401 MHz
     - 345.5 MHz (ff 25 C)
     - 395.9 MHz (ff 45 C)
   * - tune_high
     - at least 406 MHz
     - 414.9 MHz (ss 25 C)
     - 436.9 MHz (ss 25 C)
   * - tune_steps
     - at most 0
     - 0
     - 0
   * - centre
     - 383.3 to 423.7 MHz
     - 352.8 MHz, missed
     - 432.3 MHz, missed
   * - power
     - at most 60 / 40 uW
     - 62.7 uW, missed
     - 33.5 uW
   * - swing
     - at least 300 mV
     - 324.4 mV (ff 45 C)
     - 335.4 mV (ff 45 C)
   * - quadrature
     - -5 to 5 degrees
     - 0.89 (tt 25 C)
     - 0.85 (tt 25 C)
   * - quadrature_mc
     - -10 to 10 degrees
     - -19.2 to +22.0 (tt 25 C), missed
     - -8.7 to +9.4 (tt 45 C)
   * - lock
     - at most 100 ppm
     - 1e6 (dead ring), missed
     - 1e6 (dead ring), missed
   * - area
     - at most 6400 um2
     - 3308.4
     - 4447.1

The startup figures hold for the benches' ideal IBIAS source, which biases
the tails before VDD rises. A bias current that rises with the supply must
first charge the tail-mirror gates, and start-up is then much slower, so no
wake-up budget can be planned from these figures.

On the extracted SKY130 VCO the ring already oscillates during the ramp,
because the layout is not exactly symmetric, so t_osc_ns measures the last
growth after the ramp and not the growth from the kick. The schematic
starts from the kick: 8.9 ns (SKY130) and 15.9 ns (SG13G2) at tt 25 C, and
at most 10.2 and 18.6 ns over the corners.

Every row is held at exactly the kit's VDD (1.8 V on SKY130, 1.2 V on
SG13G2), and no supply tolerance is run. On SKY130 at ss 25 C and IBIAS_max
the tail output works in triode and the frequency follows VDD, so the ring
has next to no supply margin there. With VDD at 1.71 V it fails to reach
406 MHz.

Extracted tuning runs with the earlier ranges read 353.3 MHz at IBIAS_max
at ss 25 C on SKY130 and 405.5 MHz at IBIAS_min at ff 45 C on SG13G2. The
ranges moved through the sizing's --ibias-min and --ibias-max to 1.6 uA at
the top on SKY130 and 0.600 uA at the bottom on SG13G2. The sizing refuses
0.58 uA on SG13G2 (298 mVpp predicted at ff 45 C).

The bias range and the swing row are met at the six corners without
mismatch, which the specification names only for the quadrature row. On
SKY130 the range keeps no margin for mismatch. Under mismatch some samples
fail to reach 406 MHz at IBIAS_max at ss 25 C, stay above 401 MHz at
IBIAS_min at ff 25 C, and swing less than 300 mVpp at ff 45 C. The bias
range and the swing row have not been run under mismatch on SG13G2.

Quadrature under mismatch
-------------------------

The quadrature row's figure follows the plan's definition, the delay between
rising zero crossings. Under mismatch IP - IN and QP - QN carry offsets of
10 to 14 mV sigma, and each offset moves a rising crossing by about
asin(offset / amplitude). Over 40 schematic samples at tt 25 C the figure
reads mean plus and minus 3 sigma of about 13 degrees on both kits, while the
offset-free edges_err_deg has sigma 0.87 (SG13G2) and 1.47 degrees
(SKY130). On the extracted netlists of CI the figure's sigma is 6.86
degrees on SKY130 and 2.98 degrees on SG13G2 at tt 25 C. datasheet/mc_worst.py reads the samples' run logs and prints the
largest magnitude, the mean and mean plus and minus 3 sigma per corner.

Injection
---------

With INJENB low and no injection the ring does not oscillate on either kit,
on the schematic at every corner and on the extracted SG13G2 VCO at tt 25 C.
Each phase node then sees its source network through the pass device. With
the 20 fF taken out of the networks the ring runs again. The lock bench
therefore prints its out-of-limit values at every corner, and no locked
quadrature exists yet (design review case 31).

Second opinions
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Second opinion
     - Result
   * - startup.t_osc_ns
     - Ctot / abs(G) from the sizing model at IBIAS_min times the log of
       the settled amplitude over the kick's, within a factor of 2
       (tests/test_startup.py)
     - 0.64 (SKY130) and 1.15 (SG13G2) of the prediction
   * - quadrature.err_deg
     - the phase of the fundamental by a DFT of the same waveform, within
       0.2 degree (tests/test_quadrature.py)
     - 0.0004 degree apart at tt 25 C on the SKY130 schematic
   * - quadrature_mc statistic
     - a hand calculation on five numbers (tests/test_mc_worst.py)
     - equal
   * - lock.f_err_ppm
     - a line fitted to the crossing times over the same window and over
       1.5 to 2.5 us (tests/test_lock.py)
     - not reached, the ring is dead with INJENB low (listed misses)

Step check
----------

Each bench ran once with ``-D fine=1`` (6 ps) against its 12 ps step on the
SKY130 schematic at tt 25 C, short form, where 12 ps is 1/165 to 1/125 of
the period, coarser than on the extracted ring.

.. list-table::
   :header-rows: 1

   * - Bench
     - Frequency moved
     - Swing moved
   * - startup
     - 0.027 %
     - 0.03 %
   * - tuning
     - 0.025 to 0.069 %
     - up to 0.07 %
   * - carrier
     - 0.027 to 0.034 %
     - (search held at IBIAS_min on the schematic)
   * - quadrature
     - 0.03 to 0.04 %, 0.00002 degree
     - below 0.01 %

The lock bench has no locked figure to compare, because the ring does not
run with INJENB low.

CPU time
--------

Measured with ``/usr/bin/time`` around ``signoff sim`` on the extracted VCO,
short form, all runs of a bench, with the earlier bias ranges:

.. list-table::
   :header-rows: 1

   * - Bench
     - SKY130 CPU-min
     - SG13G2 CPU-min
   * - startup (6 runs)
     - 6.2
     - 7.7
   * - tuning (7 runs)
     - 44
     - 53
   * - carrier (7 runs)
     - 16
     - 28

Both kits now cost about 3.6 CPU-minutes per simulated microsecond. The 80
Monte Carlo samples of the quadrature row take about 50 CPU-seconds each.
In the CI run of cf66677 the whole VCO sign-off took 12597 CPU-seconds on
SG13G2 and 13203 on SKY130, and the whole of CI took 70.7 minutes and 460
CPU-minutes on 8 cores, over the 60 minutes and the plan's 100
CPU-minutes.
