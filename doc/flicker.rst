Flicker estimate
================

This is a first estimate, not a measurement, of the flicker-FM floor of the Allan deviation
that the bias nodes' own noise gives the loop. It holds for the schematic at typ (tt, 1.2 V,
27 C) on the 721-plate sensor at the chosen trim (DIVSEL 0, code 12). Every figure in the tables
comes from the typ run of the ``budget`` bench (``signoff sim signoff/himsa.toml budget --corner
typ``), made by ``make budget`` at commit a3c3da8. No other corner or sensor enters the tables.

Method
------

- The node noise is from ``.noise`` with flicker at each bias node (PB, NB, VCM, and the
  ``tail_bias`` and ``load_bias`` of each stage) on the open-loop bench, with ``.options
  sparse``. The loop is AC-coupled, so opening it at IN1 leaves the bias nodes' noise at 1 Hz
  unchanged.
- The same deck checks the noise analysis. A lone 10 kohm resistor gives 1.0000 of its 4kTR, and
  an rppd of 5.21 kohm also gives 1.0000 of its own, so poly resistors make noise.
- The sensitivity of the loop-phase zero to each node comes from the phase-budget runs. We draw
  1% of the node's reference current from the node to VSS, and the node's DC move and the
  zero's shift (double injection, same AC run) give ppm per mV. The nominal zero (44.7194714 MHz)
  and excess gain (5.589) equal those of the loop bench (``signoff sim signoff/himsa.toml loop
  --corner typ``, run at commit 248cdfc on the same circuit).
- Each node's flicker coefficient is ``f S_v(f)``, taken at 1 Hz and at 10 Hz, and we use the
  larger. At typ the two agree within 2% at every node, so the spectra are flicker at both
  points (VCM shows the most white noise at 10 Hz).
- Then ``h_-1 = s^2 f S_v``, with ``s`` the fractional sensitivity per volt, ``sigma_y = sqrt(2
  ln2 h_-1)`` and ``sigma_f = f0 sigma_y`` with f0 = 44.7195 MHz.

Per node
--------

.. list-table:: Bias-node flicker at typ, 721 plates (estimate)
   :header-rows: 1

   * - node
     - reference current (uA)
     - noise at 1 Hz (uV per root Hz)
     - noise at 10 Hz (uV per root Hz)
     - move for 1% (mV)
     - zero's sensitivity (ppm per mV)
     - floor (Hz)
   * - PB
     - 49.0
     - 11.4
     - 3.59
     - -0.967
     - 0.0025
     - 0.0015
   * - NB
     - 49.9
     - 7.47
     - 2.36
     - -0.710
     - 19.2
     - 7.56
   * - VCM
     - 10.2
     - 0.658
     - 0.210
     - -2.66
     - 0.777
     - 0.027
   * - stage 1 tail_bias
     - 13.7
     - 9.87
     - 3.12
     - -0.595
     - -8.74
     - 4.54
   * - stage 1 load_bias
     - 41.1
     - 30.8
     - 9.74
     - -1.17
     - -1.62
     - 2.63
   * - stage 2 tail_bias
     - 13.7
     - 9.87
     - 3.12
     - -0.595
     - -8.91
     - 4.63
   * - stage 2 load_bias
     - 41.1
     - 30.8
     - 9.74
     - -1.17
     - -1.33
     - 2.16

Total
-----

.. list-table:: Flicker-FM floor against the allan_floor row (estimate)
   :header-rows: 1

   * - sum
     - floor (Hz)
     - allan_floor limit (Hz)
     - stretch (Hz)
   * - power sum of the seven nodes
     - 10.5
     - 10
     - 3
   * - correlated sum of the six leaf nodes
     - 9.71
     - 10
     - 3

The power sum counts NB twice. NB reaches the stages only through the tail and load mirrors, so
its noise is already part of the noise at the four ``tail_bias`` and ``load_bias`` nodes. The
bench checks this on every run: the NB step rebuilt from the moves it causes at the other nodes,
each times that node's own sensitivity, gives 1.0044 of the NB step itself at 721 plates. The
correlated sum is therefore the better figure. It is ``.noise`` at one extra node, a noiseless
behavioural source that adds the six other nodes' voltages weighted by their sensitivities, which
keeps the correlation that NB puts between them.

Either way the estimate sits at the 10 Hz limit, with no margin, and at about three times the
3 Hz that the architecture gives bias-node flicker (Himsa architecture, Budgets). NB alone gives
7.6 Hz, and each tail reference 4.5 to 4.6 Hz. The two ``load_bias`` nodes carry the most noise
(30.8 uV per root Hz at 1 Hz), because their diode (4 um by 0.2 um) has the least gate area of
the references, but the zero is five to seven times less sensitive to them than to the tails.

The same ``make budget`` run gives correlated sums of 7.9 Hz at slow, 10.4 Hz at slow_cold and
15.9 Hz at fast, by the same method and with the same limits. These are in the generated Phase
budget note and are not examined further here.

The node steps are limited by the operating point's own convergence. The typ run of ``make
budget`` at commit 248cdfc, whose decks had no nodesets, differs from this one by up to 0.4% in
each node step and by 0.05% in the totals.

What this leaves out
--------------------

- The running loop clips, and this estimate is small-signal. The sensitivities are those of the
  small-signal zero of loop phase. A clipped Miller stage adds a recovery lag that depends on
  the bias, which this misses (Design review, cases 12 and 20), and a small-signal slope on the
  side of the tank curve can overstate the phase routes. The loop is about to change to keep the
  stages out of clipping, and the estimate must be repeated on the new loop.
- Only the bias nodes' noise is counted. Supply noise, the flicker of the signal-path devices
  (input pairs, second stages, the divider switch), the sensor's own noise and white FM are not.
- The per-node table holds typ and 721 plates only, on the schematic. No mismatch sample or
  layout was run, and the other two sensors get no noise run.
- The frequency counter and its gate time are not modelled. The floor is the flicker-FM level,
  which is flat in tau over 0.1 to 10 s.
- The model figure ``model.allan_floor_hz`` that the allan_floor row judges is not produced by
  this bench, so the row stays pending.
