Flicker estimate
================

This is an estimate, not a measurement, of the flicker-FM floor of the Allan deviation that the
bias nodes' own noise gives the loop with the transconductance drive and the amplitude loop. It
holds at typ (tt, 1.2 V, 27 C) on the 721-plate sensor at the chosen trim, with the gain stages
taken from their extracted layout netlist and every other cell from its schematic. Every figure
in the tables comes from the typ run of the ``budget`` bench (``signoff sim
signoff/sweeps/himsa_sweeps.toml budget --corner typ``), made by ``make budget`` at commit
306e4b8. No other corner or sensor enters the tables.

The main figure is for the regulated state, with CTRL held at 0.31 V, where the loop runs once
it has settled. CTRL's own noise is not part of it (see below), so we also give the start-up
state, in which CTRL is free and its noise is counted.

Method
------

- The node noise is from ``.noise`` with flicker at each bias node (PB, NB, VCM, the
  ``tail_bias`` and ``load_bias`` of each stage, and CTRL) on the open-loop bench, with
  ``.options sparse``. The loop is AC-coupled, so opening it at IN1 leaves the bias nodes'
  noise at 1 Hz unchanged.
- In the start-up state CTRL is left at the open loop's own operating point (41 mV at typ), as
  before the amplitude loop acts. In the regulated state an ideal source in the bench holds
  the internal node CTRL at 0.31 V, the settled level of the typ transient on 721 plates.
  The source belongs to the budget bench only and is not part of any cell. It holds the
  amplitude loop's operating point but not its dynamics, and it has no noise.
- The same deck checks the noise analysis. A lone 10 kohm resistor and an rppd each give
  1.0000 of their 4kTR.
- The sensitivity of the loop-phase zero to each node comes from the phase-budget runs of the
  same state. We draw 1% of the node's reference current from the node to VSS (for a stage's
  ``tail_bias`` the sum of its two diode fingers) and raise CTRL by 1 mV. The node's DC move
  and the zero's shift (double injection) give ppm per mV.
- Each node's flicker coefficient is ``f S_v(f)``, taken at 1 Hz and at 10 Hz, and we use the
  larger. The two agree within 0.1% at every node, so the spectra are flicker at both points.
- Then ``h_-1 = s^2 f S_v``, with ``s`` the fractional sensitivity per volt, ``sigma_y = sqrt(2
  ln2 h_-1)`` and ``sigma_f = f0 sigma_y``.

Per node
--------

The share is each leaf node's part of the sum of the squared floors of all nodes but NB. NB
reaches the loop only through the tail and load mirrors and the level loop's sink, so its noise
is already in those nodes and it gets no share.

.. list-table:: Bias-node flicker at typ, 721 plates, regulated state (estimate)
   :header-rows: 1

   * - node
     - reference current (uA)
     - noise at 1 Hz (uV per root Hz)
     - move for the step (mV)
     - zero's sensitivity (ppm per mV)
     - floor (Hz)
     - share (%)
   * - PB
     - 49.0
     - 11.4
     - -0.967
     - -1.54
     - 0.920
     - 10
   * - NB
     - 49.9
     - 7.47
     - -0.710
     - 7.34
     - 2.88
     - through the others
   * - VCM
     - 10.1
     - 13.7
     - -2.60
     - 0.277
     - 0.199
     - 0
   * - stage 1 tail_bias
     - 13.7
     - 9.87
     - -0.595
     - -3.16
     - 1.64
     - 31
   * - stage 1 load_bias
     - 41.1
     - 30.8
     - -1.17
     - -0.824
     - 1.34
     - 20
   * - stage 2 tail_bias
     - 13.7
     - 9.87
     - -0.595
     - -3.27
     - 1.70
     - 33
   * - stage 2 load_bias
     - 41.1
     - 30.8
     - -1.17
     - -0.429
     - 0.695
     - 6
   * - CTRL
     - none
     - held
     - 1 (held)
     - -1.19
     - not counted
     - not counted

.. list-table:: Bias-node flicker at typ, 721 plates, start-up state (estimate)
   :header-rows: 1

   * - node
     - noise at 1 Hz (uV per root Hz)
     - zero's sensitivity (ppm per mV)
     - floor (Hz)
     - share (%)
   * - PB
     - 11.4
     - -0.846
     - 0.505
     - 2
   * - NB
     - 7.47
     - 9.24
     - 3.63
     - through the others
   * - VCM
     - 10.0
     - 0.333
     - 0.175
     - 0
   * - stage 1 tail_bias
     - 9.87
     - -3.97
     - 2.06
     - 33
   * - stage 1 load_bias
     - 30.8
     - -1.04
     - 1.68
     - 22
   * - stage 2 tail_bias
     - 9.87
     - -4.11
     - 2.13
     - 36
   * - stage 2 load_bias
     - 30.8
     - -0.541
     - 0.877
     - 6
   * - CTRL
     - 50.3
     - -0.0471
     - 0.125
     - 0

Total
-----

.. list-table:: Flicker-FM floor against the allan_floor row (estimate)
   :header-rows: 1

   * - state and sum
     - floor (Hz)
     - allan_floor limit (Hz)
     - stretch (Hz)
   * - regulated, correlated sum of the six leaf nodes but CTRL
     - 4.26
     - 10
     - 3
   * - regulated, power sum of the seven nodes but CTRL
     - 4.13
     - 10
     - 3
   * - start-up, correlated sum of the seven leaf nodes
     - 4.95
     - 10
     - 3
   * - start-up, power sum of the eight nodes
     - 5.08
     - 10
     - 3

The correlated sum is the better figure. It is ``.noise`` at one extra node, a noiseless
behavioural source that adds the leaf nodes' voltages weighted by their sensitivities, which
keeps the correlation that NB puts between them. The bench checks the leaf-node picture on every
run: the NB step rebuilt from the moves it causes at the other nodes, each times that node's own
sensitivity, gives 0.9992 of the NB step itself in the regulated state and 0.9988 at start-up.

In the regulated state the estimate is 4.3 Hz, well inside the 10 Hz limit but above the 3 Hz
stretch. The two ``tail_bias`` nodes give two thirds of it, and the ``load_bias`` of stage 1
and PB most of the rest. The zero is about a fifth less sensitive to every stage node at
regulation than at start-up, because the loop phase falls faster with frequency there (-3.06
against -2.43 deg per 100 ppm). PB goes the other way, because it also sets the drive's tail
current and STEER, against which the held CTRL divides that current.

CTRL is the open term. Held, it has no noise of its own, yet the zero moves by -1.19 ppm per
mV of CTRL at regulation, 25 times as much as at start-up. If CTRL kept the noise it has at
start-up (50.3 uV per root Hz at 1 Hz), it would add about 3.2 Hz by itself, which would bring
the regulated total to about 5.3 Hz if it is uncorrelated with the rest. This is only a guide.
At regulation the offset sink on CTRL leaves the triode region, and the amplitude loop acts on
CTRL's noise below its bandwidth, so neither its density nor its effect is known from this run.

For comparison, the previous estimate on the old loop and the schematic stage gave 9.7 Hz
(correlated sum, typ, 721 plates). The generated Phase budget note gives the same figures at
slow, slow_cold and fast for both states, by the same method, and they are not examined here.

What this leaves out
--------------------

- CTRL's noise in the regulated state, as above. A closed amplitude loop with its noise (a
  periodic noise analysis about the settled orbit, or a long transient with noise sources)
  would settle it. Neither was run.
- The hold level is the typ figure for 721 plates and is used unchanged at every corner and
  sensor, and CTRL does not follow temperature or supply in the regulated moves. At fast it
  leaves the excess gain at 0.90 on 721 plates, below the level at which the loop settles.
- The running loop clips, and this estimate is small-signal. The sensitivities are those of
  the small-signal zero of loop phase at the held operating point.
- Only the bias nodes' noise is counted. Supply noise, the flicker of the signal-path devices
  (input pairs, second stages, the drive's pair and steering devices, the divider switch), the
  sensor's own noise and white FM are not.
- The per-node tables hold typ and 721 plates only. No mismatch sample was run, and the other
  two sensors get no noise run.
- The frequency counter and its gate time are not modelled. The floor is the flicker-FM level,
  which is flat in tau over 0.1 to 10 s.
- The model figure ``model.allan_floor_hz`` that the allan_floor row judges is not produced by
  this bench, so the row stays pending.
