Design review findings
======================

The plan was reviewed before any design work by three readers who hunted failures of
ordinary operation, of limits and mode changes, and of budgets. A second reading of the plan
added three cases on the wake sequence and the supply range (C1 to C3). This table carries
each finding on, with the test or run that answers it and where that stands now. A test that
belongs to a part not built yet is named as planned, and its row stays in ``signoff/pending``.

Runs named here are those of the first OTA cut: ``signoff sim signoff/ota.toml BENCH --schematic``
on the hand-sized design point in ``cells/ota/design.toml``, and ``signoff run signoff/ota.toml``
on the extracted layout.

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - L1 Wake sequence opens the loop
     - The precharge switches are still closed when ``pd`` falls, so the OTA runs open loop on
       its offset. At ss_m40, 1 mV of offset moves the output about 0.56 V through an
       18.6 kOhm switch, and Ci starts far from 0.6 V.
     - high
     - Open the precharge switches before ``pd`` falls, then start the clocks.
     - Planned with the sequencer: an Icarus test that the precharge enables are low before
       ``pd`` falls, and the modulator wake bench at every corner with 40 offset samples.
       Open under ``kelmo:ring2:sequencer``.
   * - L2 Wrapped phase hides instability
     - With Rc open the loop crosses near 87 MHz with about -3 degrees of margin, which reads
       356 to 359 degrees when the phase wraps.
     - medium-high
     - The loop bench unwraps the phase with ``cph()`` from 10 Hz and prints the margin signed.
       A wake that never settles prints the simulated length.
     - Done for the bench: ``tests/test_loop_bench.py`` runs ``benches/loop.sp`` on a
       behavioural loop whose margin is -4.97 degrees by the closed-form loop gain, and reads
       -4.97, and on one of +59.99 degrees, which reads +59.99. The rc_open fault is planned
       with the fault entries and stays open under ``kelmo:fault:rc_open``.
   * - L3 m6_half_width is not caught
     - Halving W6 lowers gm6 by about 25% and the margin by about 7 degrees.
     - medium
     - Expected as a listed miss if it is not caught. kelmo predicts the patched design. The
       design is not weakened.
     - Planned with the fault entries and kelmo's prediction. Open under
       ``kelmo:fault:m6_half_width``.
   * - L4 PTAT bias has no headroom
     - A pfet mirror, nfet and pnp stack needs 2.68 V at ss_m40.
     - high (second ring)
     - Lift the amplifier's inputs with equal series resistors, keep the current within 0.65 to
       1.6 times nominal.
     - Planned with the PTAT start-up bench. Open under ``ptat:*`` and
       ``kelmo:ring2:ptat_startup``.
   * - L5 Modulator wake row is ill-defined
     - A row on the first bit is met whatever the integrators hold.
     - medium
     - The row measures the time until both integrator outputs enter and stay within the
       ideal model's range plus 50 mV.
     - Planned with the modulator. C2 below shows that this fix is not enough on its own.
       Open under ``modulator:*``.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - B1 Modulator transient does not fit CI
     - 2148 cycles take about 19 minutes a corner on one thread.
     - high
     - Time 100 extracted cycles on two cores before locking, cut the cost per cycle, and run
       the modulator at tt and two extremes only.
     - Planned with the modulator. The OTA's own CI steps are timed in the closing note of the
       first cut.
   * - B2 SQNR of 75 dB is out of reach
     - The ideal loop gives about 70 dB at OSR 64.
     - high
     - Lock the row from the ideal model at the bench's settings less 6 dB.
     - Planned with the FFT script. Open under ``kelmo:ring2:sqnr``.
   * - B3 UGB misses at ss_125
     - gm1 falls to about 108 uS and Cc rises 14%, so the loop crosses at 13.9 MHz.
     - medium
     - Size at the worst corner of each row.
     - The loop bench runs at all nine corners. The hand-sized point reads 17.2 MHz at ss_125 on
       the schematic. kelmo's prediction there is planned with the sizing.
   * - B4 m6_half_width (as L3)
     - With W6 halved the margin stays at 62 degrees or more while the gain falls to 58.8 dB at
       ss_125.
     - medium
     - As L3.
     - As L3.
   * - B5 Offset has no margin
     - 3 sigma is 9.7 mV against 10 mV.
     - low (stretch row)
     - Enlarge M3 and M4, add a Pelgrom model to kelmo.
     - The offset bench runs 40 samples in every sign-off. On this design point the pair
       dominates, so the pair was doubled to 40 um and the spread fell from 3.41 to 2.50 mV
       (one sigma, schematic). ``make mc`` and the Pelgrom model are planned and stay open under
       ``kelmo:bench:mc`` and ``kelmo:model:gmid_tables``.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 38

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - O1 SQNR row and window (as B2)
     - A rectangular window lets shaped noise leak into the band.
     - high
     - Hann window, coherent sampling, row from the ideal model less 6 dB.
     - Planned with the FFT script. Open under ``kelmo:ring2:sqnr``.
   * - O2 Rc model and drawn Rc disagree
     - A drawn Rc of (1 + CL/Cc)/gm6 does not match the all-pole model of Rc = 1/gm6.
     - high
     - Draw Rc = 1/gm6 at tt_27, and compute the residual zero at every corner.
     - Done for the drawing: Rc is 1054 Ohm (res_xhigh_po, 5.73 um by 2.9 um), equal to 1/gm6
       of 949 uS at tt_27 in an ngspice operating point of the follower. The comparison with
       kelmo's prediction is planned under ``kelmo:proof:prediction_errors``.
   * - O3 Reset fights the waking OTA (as L1)
     - An OTA with M6 on sinks about 1 mA through the reset gate.
     - medium
     - As L1.
     - Planned with the sequencer transient at ss_m40 and ff_125. Open under
       ``kelmo:ring2:sequencer``.
   * - O4 PTAT does not fit 1.8 V (as L4)
     - VSG + VEB + Vov is 2.18 V at ss_m40.
     - high (second ring)
     - As L4.
     - As L4.
   * - O5 Gain at the follower's 0.3 V output
     - gds6 at VDS = 0.3 V is three to six times its mid-rail value, so a gain read at mid-rail
       hides a follower gain under 60 dB.
     - medium
     - Every loop bench holds the output at VCM. kelmo fits gds at each device's VDS.
     - Done for the benches: the follower's output sits at 0.30 V in the op and loop benches,
       and M6 keeps VDS - VDSsat of 0.17 V at ff_125 (operating point, schematic). The fit is
       planned under ``kelmo:model:gp1_fit``.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 38

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1 Clocks start before the bias is up
     - The PTAT generator shares ``pd`` with the OTAs, so it starts only when they do, and the
       clocks then run into integrators whose OTAs have no bias. The OTA's own wake rows cannot
       see this, because their bench switches an ideal 10 uA source with ``pd``.
     - high (second ring)
     - The bias generator gets its own power-down, released first, with a locked start-up
       limit, while the precharge holds. The precharge switches then open, the OTAs' ``pd``
       is released, and the clocks start only after the OTA's wake time.
     - Not built yet. The rule stands in ``signoff/pending`` under
       ``kelmo:ring2:sequencer:bias_first``. The OTA part is measured: the wake bench settles
       within 0.19 us at every corner on the schematic, under one half period at 2 MHz.
   * - C2 Wake row reads zero for a late start
     - Precharge puts both integrators at VMID, inside the ideal range, so a modulator whose
       OTAs and clocks start 100 us late never leaves the range and reads a wake of about 0 us.
     - high (second ring)
     - End the measured time at the first clock from which every integrator step matches the
       ideal update 0.5 (input - feedback) within a stated tolerance, and plant a late start as
       a fault.
     - Not built yet. The rule stands under ``modulator:spec:wake_from_sleep`` and the fault
       under ``kelmo:ring2:sequencer:late_start_fault``.
   * - C3 Low supply at the slow cold corner
     - The plan runs 1.62 V only at ff_125, while the PMOS pair has least headroom at ss_m40.
     - medium
     - Run ss_m40 at 1.62 V, as a corner of the OTA's own configuration.
     - Run: ``signoff sim signoff/ota.toml loop --schematic --corner ss_m40 --at vdd=1.62``
       reads 75.7 dB, 24.95 MHz and 69.5 degrees. M5 keeps 52 mV above VDSsat there (operating
       point), because the pair's well is tied to the tail. The case is kept as the corner
       ``ss_m40_1v62`` of ``signoff/ota.toml``.
