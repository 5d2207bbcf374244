Sizing the OTA
==============

``kelmo size`` turns the locked specification into the OTA's design point. It reads the limits
in ``signoff/ota.limits.toml``, every corner of ``signoff/ota.toml`` and the project's own
inputs in ``cells/ota/sizing.toml``, and writes ``cells/ota/design.toml`` and the prediction
``cells/ota/prediction.csv``, which holds every figure that kelmo predicts at every corner::

    kelmo size cells/ota/sizing.toml

The search takes about 3.5 minutes on one core. ``make size`` runs it into ``build/ota/`` and
checks that the committed design point is the one it writes, which is how CI runs it.

The model
---------

Each figure comes from the thesis's constraint model (``kelmo.thesis``) with the kit's devices
looked up in the gm/ID tables, and from the additions below, all in ``kelmo.ota``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - What kelmo uses
   * - Bias
     - M8's VSG at the bias current, and M5 and M7 at that VSG and their own VSD, so the mirrors'
       channel-length error is in the currents (eq 25 leaves it out).
   * - Passives
     - Cc and Rc from ``build/tables/passives.toml``, which ``make tables`` sweeps at every
       resistor, capacitor and temperature corner of ``signoff/ota.toml``. Rc is set to 1/gm6 at
       tt_27 and keeps its drawn value at the other corners, so the residual zero of eq 33 moves
       with the corners.
   * - Wiring
     - ``cells/ota/parasitics.toml``, written by ``python3 -m kelmo.parasitics`` from the
       extracted netlist and ``report.json`` of the last layout's sign-off run. It holds the
       wiring capacitance of every pair of nets and the diffusion that the layout adds to each
       net (dummies and shared strips). Each pair is scaled by the mean, over its two nets, of
       the ratio of the device width on the net to the width in that layout (Cc's sides for
       ``z``), and supplies do not scale. Capacitance from out to z, n1 to out and n1 to inn is
       added to Cc.
   * - Dominant pole
     - The whole first-order coefficient, R1 (C1 + Cc) + R2 (CTL + Cc) + gm6 R1 R2 Cc. Eq 36
       keeps only its last term, which puts the unity-gain frequency about 4% high.
   * - Miller capacitance
     - Cc plus M6's gate-drain capacitance, which eq 39 counts at the output instead.
   * - Follower's load
     - M1's gate capacitance and the inverting input's wiring, since the follower ties the
       inverting input to the output.
   * - Slew
     - The slew bench's network. The rise is the lesser term of eq 56 with I5 taken at the
       tail's level while the input dips. The fall is I5 over Cc and the tail's share at the
       feedback factor. Both hand over to linear settling inside the timed window.
   * - Wake
     - The bias gates charged by the bias current, the tail lifted from vss by I5, M6's gate
       raised (from vdd) or the output's overshoot to M6's VGS pulled back (from vss), then
       slewing and settling into the 1% band.
   * - Offset
     - Pelgrom coefficients of ``doc/pelgrom.rst`` for the pair and the mirror, and the
       systematic offset of M4's drain at M6's VGS. The figure is the mean plus 3 sigma.

Every binding row must hold at every corner with the margin of ``[margin]`` in
``cells/ota/sizing.toml``, and the bias conditions of eqs 27 to 30 must hold with the headroom
of ``[headroom]``.

.. list-table::
   :header-rows: 1

   * - Row
     - Margin
     - Reason
   * - dc_gain
     - 2 dB
     - twice the compare tolerance
   * - ugb
     - 8%
     - the tolerance and the wiring's scaling from another layout
   * - phase_margin
     - 4 deg
     - the tolerance and the wiring's scaling
   * - slew_rise, slew_fall
     - 10%
     - twice the tolerance
   * - wake_from_low, wake_from_high
     - 25%
     - above the tolerance of 20%
   * - supply_current
     - 10%
     - room for the bias current to run above nominal
   * - offset_3sigma
     - 10%
     - 40 samples estimate 3 sigma to about 11%

The objective is the least supply current. The variables are the finger counts and lengths of
the finger grid in ``[group]`` (every finger 7 um wide, every length a grid length of the
tables) and the side of the square Cc. The search starts from ``[start]``, climbs until every
target holds (the total shortfall first, then the least slack, with pairs of steps where no
single step helps), and then lowers the bias row's finger counts one current step at a time,
mending the other variables after each step. It ends by centring the other variables at the
least current. It is a local search: it finds no certificate that a lower current cannot
exist. When no design on the grid meets every target, ``kelmo size`` exits with 1, writes
nothing, and names each row that falls short at the closest point found and each row that
binds there with under 2% to spare. The GP1 fit was not used for the search, since its median
error is 8% to 60% (``doc/gp1.rst``).

Corners
-------

kelmo sizes over all thirteen corners of ``signoff/ota.toml``: the nine locked ones and four
of the project's own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices, passives, supply
     - Why it is there
   * - ss_m40_1v62
     - ss, -40 C, high, 1.62 V
     - the input pair's least headroom; M5's margin of eq 28 is least here, and so are the
       signed-off point's slew rates
   * - ss_m40_rclow
     - ss, -40 C, low, 1.8 V
     - a small Cc raises gm1/Cc against the slow output pole, and Rc below 1/gm6 leaves a
       right-half-plane zero; the first design point had its least phase margin here, and
       rc_shorted fails here first
   * - ff_125_rchigh
     - ff, 125 C, high, 1.8 V
     - a large Cc with the fast devices' lowest gm1; the second and third design points had
       their least unity-gain frequency here
   * - ff_125_1v62
     - ff, 125 C, low, 1.62 V
     - the least room for M6 and M7 at the output; the signed-off point has its least gain here

Attempts
--------

Each design point was run unchanged through ``make netlist layout`` and ``signoff run
signoff/ota.toml`` on a clean clone of its commit. Between attempts only the model and its
inputs changed, and the design point was written by ``kelmo size`` each time. The prediction
errors are ``kelmo compare`` of each commit's ``cells/ota/prediction.csv`` against its run's
``spec/values.csv``. The runs' values are kept in ``tests/fixtures/sizing_attempt1_values.csv``
to ``sizing_attempt4_values.csv``.

.. list-table::
   :header-rows: 1
   :widths: 8 22 22 24 24

   * - Attempt
     - Design point
     - Rows that failed
     - What in the model was wrong
     - What was changed
   * - 1, commit cc2d026
     - M1, M2 14 x 7/0.6; M3, M4 1 x 7/1.5; M6 6 x 7/0.25; M5, M7, M8 2, 14, 2 x 7/0.6;
       Cc 16.5 um; 92.6 uA predicted
     - phase_margin at 5 corners: 51.8 deg at ss_m40_rclow, 52.8 at ff_m40, 53.1 at ff_125,
       53.2 at ff_125_1v62, 54.7 at ff_27 (limit 55)
     - The phase margin was 4.4 to 8.2 degrees high. The model added a zero at twice the
       mirror pole, which it does not show on this point (62.9 deg simulated on the schematic at
       tt_27 against 67.9 predicted). The wiring, scaled from the hand-sized layout with
       capacitance only, was too light. The wake read 32% to 56% short, since it left out the
       tail, which sits at vss in power-down.
     - The thesis's four poles without the mirror zero, M6's Cgd with Cc, the tail in the wake
       and in the slew rates, and the wiring of this attempt's layout
   * - 2, commit ff996b1
     - M1, M2 14 x 7/0.4; M3, M4 2 x 7/1; M6 18 x 7/0.25; M5, M7, M8 4, 13, 2 x 7/0.6; Cc 23.5 um;
       97.4 uA predicted
     - none; least unity-gain frequency 15.68 MHz at ff_125_rchigh
     - The unity-gain frequency was 4.7% to 6.8% high, because eq 36 drops two terms of the
       dominant pole. The wake from vss was up to 35% long, since the settling counted the
       hand-over from slewing twice.
     - The whole first-order coefficient for the dominant pole, the wake's hand-over, and the
       wiring of this attempt's layout
   * - 3, commit f3a3bda
     - M1, M2 14 x 7/0.4; M3, M4 2 x 7/1; M6 15 x 7/0.25; M5, M7, M8 4, 12, 2 x 7/0.6; Cc 23 um;
       92.2 uA predicted
     - none; least phase margin 60.4 deg at ff_125
     - The offset counted each Pelgrom pair twice, while the coefficients of
       ``doc/pelgrom.rst`` are already of a pair's difference, so it read 8.7 mV against 5.6 mV
       simulated. Its target bound the sizing and kept the pair at 14 fingers.
     - Each pair counted once, and the wiring of this attempt's layout
   * - 4, commit e671fb0
     - M1, M2 6 x 7/0.4; M3, M4 1 x 7/1; M6 7 x 7/0.25; M5, M7, M8 4, 14, 3 x 7/0.6;
       Cc 18.5 um; 71.9 uA predicted, 71.8 uA simulated
     - none; least phase margin 58.6 deg at ff_125
     - The rising slew was 5.5% to 10.3% high at ten corners. It is held by I7 on this point,
       and I7 was taken at the quiescent output, while the bench times the rise between 0.6 and
       1.2 V, where M7 has less VSD.
     - I7 of the rise taken at the middle of the timed window
   * - 5, sizing only
     - the same design point as attempt 4
     - not run again, since the design point did not change
     - Two figures lie past their tolerance (below).
     - nothing; this is the signed-off point and its prediction

The first design point failed one row. The fourth is the signed-off point, and the README
gives its figures. Between the first and the fourth the supply current fell from 92.6 uA to
71.9 uA, most of it at the fourth, once the offset was counted right.

Prediction against the signed-off run
-------------------------------------

``kelmo compare cells/ota/prediction.csv build/signoff/ota/spec/values.csv --tolerances
cells/ota/sizing.toml`` with the prediction of attempt 5 on the run of attempt 4 (commit
e671fb0, kept as ``tests/fixtures/sizing_attempt4_values.csv``) gives these rows. The error
range runs over the thirteen corners, and the figures at the row's limiting corner are shown.

.. list-table::
   :header-rows: 1

   * - Row
     - Limiting corner
     - Predicted
     - Simulated
     - Error over all corners
     - Tolerance
   * - dc_gain
     - ff_125_1v62
     - 62.01 dB
     - 62.65 dB
     - -0.7 to +1.0 dB
     - 1 dB
   * - ugb
     - ss_125
     - 16.29 MHz
     - 16.02 MHz
     - +1.0% to +2.0%
     - 5%
   * - phase_margin
     - ff_125
     - 59.4 deg
     - 58.6 deg
     - +0.6 to +1.3 deg
     - 3 deg
   * - slew_rise
     - ss_m40_1v62
     - 13.16 V/us
     - 12.89 V/us
     - +0.4% to +5.6%
     - 5%
   * - slew_fall
     - ss_m40_1v62
     - 13.95 V/us
     - 13.88 V/us
     - -2.0% to +0.6%
     - 5%
   * - wake_from_low
     - ss_m40_1v62
     - 0.099 us
     - 0.101 us
     - -12.4% to +10.2%
     - 20%
   * - wake_from_high
     - ss_m40
     - 0.233 us
     - 0.238 us
     - -3.7% to -0.8%
     - 20%
   * - supply_current
     - ff_125
     - 71.85 uA
     - 71.80 uA
     - 0.0% to +0.3%
     - 5%
   * - offset_3sigma
     - tt_27
     - 8.91 mV
     - 9.04 mV
     - -1.5%
     - none
   * - cmrr_1k
     - tt_27
     - 79.7 dB
     - 76.1 dB
     - +4.7%
     - none
   * - psrr_1k
     - ss_m40_1v62
     - 78.1 dB
     - 78.6 dB
     - -1.6% to +0.6%
     - none
   * - pd_current
     - ff_125
     - 0.003 nA
     - 0.098 nA
     - -97% to -100%
     - none
   * - area
     - bounding box
     - 1658 um2
     - 2152 um2
     - -23%
     - none

Two figures lie past their tolerance, the rising slew at ff_m40 and ss_m40_rclow (5.6% high),
and they stand in ``signoff/pending`` as the listed miss ``kelmo:miss:predict_slew_rise``.

The rows without a tolerance are printed only. The offset is the Pelgrom model's mean plus
3 sigma against 40 samples, so it reads the model against a sample of it. The CMRR is eq 58
without mismatch, against the worst of 40 samples. The power-down current holds only the
channels' leakage, while the simulated current is mostly junction leakage, which the tables do
not hold. The area scales the wiring table's layout by the devices' footprint, and misses the
rows and rings, which do not shrink with the devices.

The hand-sized point
--------------------

The hand-sized design point of the first cut is kept as ``tests/cases/design_hand.toml``, and
its last signed-off run (``signoff run`` at commit 9c75ff5, parasitics c, nine locked corners and
ss_m40_1v62) as ``tests/fixtures/hand_signoff_values.csv``::

    kelmo predict tests/cases/design_hand.toml --sizing cells/ota/sizing.toml --out build/hand.csv
    kelmo compare build/hand.csv tests/fixtures/hand_signoff_values.csv --tolerances cells/ota/sizing.toml

With the model and wiring of attempt 5, every figure of the hand-sized point with a tolerance
lies within it (``tests/test_prediction_errors.py``). Its fingers are 5 um wide, which the tables do not hold exactly (``kelmo:miss:tables_finger_width``).

Faults on the signed-off point
------------------------------

The faults ran in ``signoff run`` at commit e671fb0. For m6_half_width, ``kelmo predict`` on
the patched design point is held against ``signoff sim signoff/ota.toml loop`` on the patched
and rebuilt layout of the same commit (``tests/fixtures/m6_half_width_loop_values.csv``).
Every figure of the loop lies within its tolerance at every corner.

.. list-table::
   :header-rows: 1

   * - Fault
     - Predicted, least over the corners
     - Simulated, least over the corners
     - Result
   * - m6_half_width
     - 58.7 deg at ff_125
     - 57.0 deg at ss_m40_rclow (intact 58.8 there)
     - missed, listed under ``ota:faults:m6_half_width``
   * - m6_half_width_gain
     - 61.6 dB at ff_125_1v62
     - 62.2 dB at ff_125_1v62 (intact 62.6)
     - missed, listed under ``ota:faults:m6_half_width_gain``
   * - rc_shorted
     - not predicted
     - 53.6 deg at ss_m40_rclow
     - caught

rc_shorted was missed on the third design point (55.6 degrees at ss_m40_rclow) and is caught on
the fourth.

Left open
---------

- The bias generator will give 0.65 to 1.6 times the nominal bias. The OTA is sized and signed
  off at the nominal 10 uA, and the bias range belongs to the modulator's integrators
  (``kelmo:ring2:integrators``).
- The search is local, so a lower current may exist on the grid.
- The wiring table comes from the layout of the attempt before, so a new design point is sized
  with the wiring of its predecessor.
