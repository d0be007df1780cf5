Corner crossings
================

The four sign-off corners pair fast transistors with fast passives, the high supply and the
cold die, and slow with slow, the low supply and either temperature. We ran corners that cross
those pairings: fast transistors at the low supply on a hot die, each transistor corner with the
opposite passives, and slow transistors with bcs passives at the low supply on a cold die. The
slow and cold case with wcs passives is the slow_cold sign-off corner, so it was not run again
here.

.. list-table:: Crossing corners
   :header-rows: 1

   * - corner
     - transistors
     - res, cap, hbt
     - VDD (V)
     - temp (C)
   * - fast_hot_low
     - ff
     - bcs
     - 1.08
     - 70
   * - ss_bcs
     - ss
     - bcs
     - 1.2
     - 27
   * - ff_wcs
     - ff
     - wcs
     - 1.2
     - 27
   * - ss_bcs_cold_low
     - ss
     - bcs
     - 1.08
     - 0

Runs
----

Every figure below comes from one run of a bench of the crossings configuration at one corner,
without mismatch samples:

.. code-block:: sh

   HIMSA_PLATES=721 signoff sim signoff/sweeps/himsa_crossings.toml BENCH --corner CORNER \
       --samples 0 -j 1 --out build/signoff/himsa_crossings.BENCH.CORNER

``make -j4 crossings`` repeats all sixteen runs and leaves their logs in build/crossings. The
twelve runs of the first three corners took about an hour. It is not part of ``make check``. The gain stage is the drawn layout, extracted
with capacitance, and the other blocks are schematics. Every corner uses the trim chosen at
typical by ``make trim`` (codes 9, 10 and 11 for 631, 721 and 919 plates, DIVSEL 0).
HIMSA_PLATES bears only on the startup bench, which therefore ran the 721-plate sensor alone.

The start-up runs were started on commit 4d6f287 with the crossings configuration not yet
committed. It was committed unchanged as 8d1ba59, and the later runs were made on 8d1ba59 or
d91cd73. These three commits differ only in the crossings configuration, its run script and the
Makefile, so the cells, benches and trim are the same in every run. The stage_pm run at
fast_hot_low logged 8d1ba59 as dirty, because the Makefile target was then uncommitted.

.. list-table:: Runs
   :header-rows: 1

   * - bench
     - corner
     - commit
     - wall time (s)
     - exit
   * - startup
     - fast_hot_low
     - 4d6f287
     - 1113
     - 0
   * - startup
     - ss_bcs
     - 4d6f287
     - 1261
     - 0
   * - startup
     - ff_wcs
     - 4d6f287
     - 1111
     - 1
   * - loop
     - fast_hot_low
     - 8d1ba59
     - 391
     - 1
   * - loop
     - ss_bcs
     - d91cd73
     - 534
     - 0
   * - loop
     - ff_wcs
     - d91cd73
     - 419
     - 0
   * - stage_pm
     - fast_hot_low
     - 8d1ba59 (dirty)
     - 1077
     - 0
   * - stage_pm
     - ss_bcs
     - d91cd73
     - 1011
     - 0
   * - stage_pm
     - ff_wcs
     - d91cd73
     - 664
     - 0
   * - bias
     - fast_hot_low
     - 4d6f287
     - 2
     - 0
   * - bias
     - ss_bcs
     - 8d1ba59
     - 2
     - 0
   * - bias
     - ff_wcs
     - 8d1ba59
     - 2
     - 0

An exit of 1 means that a row missed or a figure could not be measured. The machine was
shared with other simulations during these runs, so the wall times are long.

Bias start-up
-------------

.. list-table:: Bias bench
   :header-rows: 1

   * - figure
     - limit
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - start-up time (us)
     - at most 3
     - 0.907
     - 0.901
     - 0.795
   * - start-up current once running (% of reference)
     - at most 1
     - 0.036
     - 0.0005
     - 0.013
   * - reference current (uA)
     -
     - 74.7
     - 59.1
     - 46.4

Loop gain
---------

The loop is opened at IN1 and each sensor has its own figure.

.. list-table:: Loop bench
   :header-rows: 1

   * - figure
     - limit
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - excess gain, 631 plates (V/V)
     - at least 4
     - **3.16, missed**
     - 6.23
     - 4.59
   * - excess gain, 721 plates (V/V)
     - at least 4
     - **3.36, missed**
     - 6.58
     - 4.80
   * - excess gain, 919 plates (V/V)
     - at least 4
     - **3.40, missed**
     - 6.57
     - 4.76
   * - largest other-zero gain (V/V)
     - at most 0.8
     - 0.287
     - 0.453
     - 0.459
   * - zero of loop phase, 631 plates (MHz)
     -
     - 44.69356
     - 44.68477
     - 44.63132
   * - zero of loop phase, 721 plates (MHz)
     -
     - 44.70448
     - 44.69655
     - 44.64397
   * - zero of loop phase, 919 plates (MHz)
     -
     - 44.72501
     - 44.71839
     - 44.66764
   * - SNS at DC (V)
     -
     - 0.395
     - 0.529
     - 0.391
   * - supply pushing, worst sensor (ppm/V)
     - at most 20 (stretch)
     - 476
     - 380
     - 470

The loop bench was run again at fast_hot_low on 7f4d610, with the grounded-gate NMOS at SNS
(``scripts/crossing.sh loop fast_hot_low``). The excess gain was 3.47, 3.66 and 3.67 for 631, 721
and 919 plates, still short of 4, with the largest other-zero gain 0.277 and the pushing 417 to
424 ppm/V. The other crossings were not repeated.

After STEER became a PB copy across rppd and ``make trim`` picked codes 11, 11 and 12, the loop
bench was run at all three crossings on 0277c9f (``signoff sim`` with ``--samples 0 -j 1``, all
three sensors). The excess gain was 5.12, 4.89 and 4.90 at fast_hot_low, 5.70, 5.42 and 5.42 at
ss_bcs, and 5.68, 5.40 and 5.32 at ff_wcs for 631, 721 and 919 plates. The largest other-zero gain
was 0.416, 0.416 and 0.553. The other benches were not run again at the crossings.

Stage phase margin
------------------

Each gain stage is closed in its own feedback loop with its real load, at all 16 codes and both
DIVSEL settings. The table gives the smallest margin of each stage and where it occurs.

.. list-table:: Stage_pm bench
   :header-rows: 1

   * - figure
     - limit
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - smallest margin, stage 1 (deg)
     - at least 55
     - 74.5
     - 69.9
     - 74.7
   * - smallest margin, stage 2 (deg)
     - at least 55
     - 62.3
     - 57.9
     - 64.3
   * - crossover of stage 2 there (MHz)
     -
     - 350
     - 337
     - 266

At every corner both smallest margins fall at DIVSEL 1, code 1. The largest margins are
99.5, 92.6 and 94.9 deg for stage 1 (DIVSEL 0, code 15) and 78.5, 73.7 and 78.4 deg for stage 2
(DIVSEL 1, code 12).

These three runs are of an earlier gain stage, whose second stage carried 0.71 times its present
current.

At ss_bcs_cold_low the gain stages' crossover is at its highest against their output pole: the
cmim Miller capacitor is at its small end and the input pair's gm at its high end, while the slow
transistors at the low supply on a cold die hold the output pole down. The stage_pm run there
(``scripts/crossing.sh stage_pm ss_bcs_cold_low`` on commit bdf89e6, 284 s) gave:

.. list-table:: Stage_pm bench at ss_bcs_cold_low, commit bdf89e6
   :header-rows: 1

   * - figure
     - limit
     - ss_bcs_cold_low
   * - smallest margin, stage 1 (deg)
     - at least 55
     - 69.5
   * - smallest margin, stage 2 (deg)
     - at least 55
     - 58.7
   * - crossover of stage 2 there (MHz)
     -
     - 282

Both smallest margins fall at DIVSEL 1, code 1. The largest margins are 91.6 deg for stage 1
(DIVSEL 0, code 15) and 73.3 deg for stage 2 (DIVSEL 1, code 15). The other benches were not run
at this corner.

Start-up
--------

The startup bench ran the 721-plate sensor only. Its pin-loaded parallel resonance is
44.69239 MHz.

.. list-table:: Startup bench, 721 plates
   :header-rows: 1

   * - figure
     - limit
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - t90 (us)
     - at most 20
     - 5.356
     - 2.421
     - not measured
   * - amplitude settling (us)
     - at most 7
     - 5.605
     - 2.584
     - **not settled**
   * - output (Vpp)
     - at least 0.3
     - 0.571
     - 0.724
     - not measured
   * - overshoot (%)
     -
     - 1.45
     - 25.7
     - not measured
   * - frequency, corrected for the time step (MHz)
     -
     - 44.686148
     - 44.684571
     - not measured
   * - frequency against the pin-loaded fp (ppm)
     - at most 2500
     - 139.6
     - 174.9
     - not measured
   * - AC zero of loop phase, same run (MHz)
     -
     - 44.704484
     - 44.696548
     - (44.643973)
   * - transient against its own AC zero (ppm)
     - at most 300
     - **410.2, missed**
     - 268.0
     - not measured
   * - supply power (mW)
     - at most 7.5 at typ only
     - 5.00
     - 4.29
     - not measured

At ff_wcs the bench stopped with "envelope not settled: moves 10.8%", so it printed no figure.
The ff_wcs figures in parentheses and in the next section were read afterwards from the saved
records of that run with the bench's own envelope, zero-crossing and loop-zero functions. They
are diagnostic and judge no row.

What missed
-----------

- **Excess gain at fast_hot_low.** The small-signal loop gain at the zero of loop phase is 3.16,
  3.36 and 3.40 for 631, 721 and 919 plates, under the limit of 4. The 721-plate loop still
  starts and settles in the transient at this corner (t90 5.36 us, 0.571 Vpp), so the loop has
  less margin than required but does oscillate.
- **Transient against its own AC zero at fast_hot_low.** The settled 721-plate transient runs at
  44.686148 MHz, 410 ppm below the AC zero of the same corner (44.704484 MHz), over the
  300 ppm limit. Against the pin-loaded fp it is 140 ppm off, within its 2500 ppm limit.
- **Start-up at ff_wcs did not settle within the bench's 10 us.** The OUT envelope (721 plates,
  2 pF load) grows through 3 to 5 us, peaks at 0.45 Vpp near 5.5 us, falls to 0.31 Vpp near
  7 us, rises to 0.35 Vpp near 8 us and ends at 0.339 Vpp at 10 us. Over the last 3 us it spans
  0.313 to 0.349 Vpp, where the bench requires it to hold within 2%. The amplitude loop is
  therefore still ringing, and the level it is heading for is close to the 0.3 Vpp floor. The
  zero-crossing frequency over 7 to 10 us, without the time-step correction, is 44.6358 MHz
  (-1265 ppm against the pin-loaded fp), and the AC zero of the same run is 44.6440 MHz
  (-1083 ppm). No row figure exists at this corner for t90, settling, output, frequency or
  power.
- **Start-up at ff_wcs, run again on d8207f5** (NMOS low clamp, 11 us record,
  ``scripts/crossing.sh startup ff_wcs``). The bench again printed no figure, with "envelope
  not settled: moves 3.2%". The OUT envelope grows from about 3 us, peaks at 0.472 Vpp at
  5.5 us, falls to 0.337 Vpp at 7 us and rings down to 0.363 Vpp, within 1% of that from
  about 9 us. The ring decays, so the amplitude loop is stable here, but the late start leaves
  too little of the record for the 2% test over 8 to 11 us.
- **Supply pushing**, a stretch row that gates nothing, is 373 to 476 ppm/V at all three
  corners against its 20 ppm/V bar.

Every other figure above meets its limit. The closest is the stage-2 phase margin at ss_bcs,
57.9 deg against 55. The power row and the typical-only frequency row apply at typ alone, so
the power here is given without a verdict.

Start-up at ff_wcs with the faster amplitude loop
-------------------------------------------------

Once the level block's load capacitor went from 2 pF to 0.5 pF, we ran the start-up bench at
ff_wcs again with the command above (721 plates, commit 08f8ec9). The envelope now overshoots by
13.0% and settles within 2% in 5.81 us, so the bench printed every figure:

.. list-table:: Start-up at ff_wcs, 721 plates, commit 08f8ec9
   :header-rows: 1

   * - figure
     - limit
     - ff_wcs
   * - t90 (us)
     - at most 20
     - 4.95
   * - amplitude settling (us)
     - at most 8
     - 5.81
   * - envelope overshoot after growth (%)
     - at most 20
     - 13.0
   * - output (Vpp)
     - at least 0.3
     - 0.402
   * - OUT2 (Vpp), its trough (V)
     -
     - 0.442, 0.179
   * - frequency against the pin-loaded fp (ppm)
     - at most 2500
     - 1189
   * - transient against its own AC zero (ppm)
     - at most 300
     - 74.3

What was not run
----------------

- the startup bench with the 631 and 919 plate sensors at any crossing
- mismatch samples at any crossing
- the tempco, dead_sensor and sensor benches at these corners
- the sf and fs transistor corners, and supply or temperature points other than those listed,
  except for stage 2's margin at five codes (Design failures, "Stage 2 phase margin at ss with bcs
  passives")
- a longer start-up transient at ff_wcs, which would need a change to the bench
