Design review
=============

The plan was reviewed before design work by readers who had no part in it, with the
specification and the plan alone. They worked concrete cases by reading and arithmetic. The
table keeps each finding with its failing case, its severity, the fix taken into the plan and
the bench or test that covers it. A finding whose bench is not built yet says so, and its item
stands in ``signoff/pending``.

First review of the architecture
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a 150 nm gap (contrast near 8) the R_DRV and C0 low-pass and a 14.7 MHz high-pass
       make a second zero of loop phase at 10 to 18 MHz with 1.8 to 2.8 of gain, so the loop
       relaxes there, with a dead sensor too.
     - serious
     - Sensor revisited to a 100 nm gap (contrast near 27). R_DRV is 15.0 kohm, 1.15 to 1.43
       times the pin-loaded peak impedance, and the high-pass corner is 60 MHz.
     - ``loop`` bench, ``spurious_gain`` (0.5 at typ, 0.8 at every corner), scanned from 100 kHz
       to 2 GHz; ``dead_sensor`` bench with C0 alone.
   * - 2
     - Zero of loop phase at the series resonance. With the first sensor table its gain passed 1
       once the excess gain passed 4 to 6, and 631 plates grew with a 14 to 67 us time constant.
     - serious
     - Revised sensor puts the series zero near 1/100 of the excess gain. Start-up is judged by
       its transient from the supply ramp.
     - ``spurious_gain`` (series resonance scanned finely from 42 to 44.2 MHz), ``startup_time``
       at every corner. The model's start-up time constant is not built yet.
   * - 3
     - The 0.5 pF pin moves the sensor's parallel resonance by 2600 to 3300 ppm and the divider's
       0.25 pF by 1800 ppm more, past the 1000 ppm row.
     - serious
     - Main-function rows compare with the pin-loaded parallel resonance. The divider's load is
       in the pulling budget, and the loop's lead at fp comes from rppd and cmim ratios.
     - ``oscillates_typ``, ``oscillates``, ``tempco``.
   * - 4
     - Both stages clip at an excess gain near 5, and a clipped Miller stage recovers 5 to 11 deg
       late against the 6 deg that 300 ppm allows.
     - serious
     - The model adds a describing-function phase from a transient at the settled amplitude.
     - ``model_agreement`` at every corner and a model test that the describing-function term
       vanishes at small amplitude. Not built yet.
   * - 5
     - Four bypass switches in series with Rf put 0.8 to 3.2 pF on the feedback node, a pole near
       150 MHz under a 214 to 500 MHz crossover.
     - serious
     - Trim taps of a fixed rppd string are selected onto the OTA's inverting input, so the
       switches carry no signal current.
     - ``stage_pm`` bench, every code and both divider settings, each stage with its real load.
   * - 6
     - Three loops in one deck at 300 steps a period over 25 us did not fit the CI budget.
     - serious
     - Each sensor is its own ngspice run at 150 steps a period. The agreement transient at 100
       and 150 steps a period with extrapolation, and the 300 and 600 step check, belong to the
       model.
     - ``startup`` bench (three runs, 150 steps a period) and the CI wall time in the README. The
       extrapolation test on an ideal LC tank is not built yet.
   * - 7
     - 0.5 x 0.5 x 0.95 x 4.5^2 = 4.8, not the 6 that the loop-gain budget claimed.
     - minor
     - Recomputed for the revised network, 6.6 before the stages' roll-off.
     - ``excess_gain``.
   * - 8
     - Five typed sensor figures put 919 plates 299 ppm below 44.83 MHz.
     - minor
     - The sensor deck derives Lm from fp, C0 and Cm.
     - ``sensor`` bench, own row ``sensor_fp`` (1 ppm).
   * - 9
     - The plan had the sign of the trapezoidal frequency error wrong (it reads low).
     - minor
     - Corrected, and the model's extrapolation uses the right sign.
     - LC-tank extrapolation test of the model. Not built yet.
   * - 10
     - A two-pole OTA at 1.5 GHz with 55 deg of margin at a gain of 3 lags 12 deg at a gain of 7.
     - minor
     - OTA budget 2 GHz, lag budget 15 deg at the highest code.
     - ``stage_pm`` and ``tempco``.
   * - 11
     - A 1 us ramp may leave only about 35 uV in the tank, eight to nine growth time constants
       from 0.3 V.
     - minor
     - Growth time constant budget of 1 us at every corner. A kick from the bias's ready edge is
       allowed, and is then part of every start-up bench.
     - ``startup_time`` at every corner.

Second review of the plan
-------------------------

Two cases on the model were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The Allan estimate can miss bias noise that reaches the frequency through clipping. If the
       describing-function phase is stored once per corner and reused in the perturbed solve, its
       dependence on bias drops out. A 10 deg recovery lag that goes inversely with stage current
       turns 30 uV of flicker on NB into about 7 Hz.
     - serious
     - The model repeats the describing-function transients at each perturbed bias, solves the
       settled amplitude again, and includes the phase change in the sensitivity.
     - The stages no longer clip, because the amplitude loop holds the gain. The ``model`` bench
       solves the loop at every stepped bias in the regulated state, CTRL and SNS among the
       nodes, and measures the amplitude loop's answer with a probe step in its own transient
       (Model note, "CTRL and the amplitude loop"). ``allan_floor``; run at typ on 8c36c04.
   * - 13
     - Describing functions taken stage by stage miss the harmonics between the stages. About 19%
       third harmonic reaches IN2 at -135 deg, and stage 2, overdriven, follows the moved zero
       crossings, about 11 deg or 540 ppm against the 300 ppm row.
     - serious
     - One describing function from IN1 to OUT2, with stage 1, the high-pass and stage 2
       connected and loaded, driven by a sine at IN1's settled amplitude. The loop itself was
       also changed, because the effect was larger than the case says (see below).
     - Shown by a start-up transient of the first loop (721 plates, typ): fundamental phasors of
       the settled record gave stage 2 a lag of 33 deg against +5 deg in small signal, and the
       oscillation sat 4983 ppm low. The stages no longer clip, so the model needs no describing
       function: ``model_agreement`` holds its small-signal zero against the transient (46.5 ppm
       at typ, ``model`` bench on 8c36c04).

Review of the revised loop
--------------------------

The loop was revised after the first transistor transient (series C_S in the drive, high-pass
corner at 14.5 MHz, divider of 0.20 pF; see ``doc/failures.rst``). A reviewer with only the
specification and the revised plan worked cases through it with a numeric model of the loop
(no circuit simulation).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The small-signal zero sits about 4000 ppm above the loaded tank centre, where the loop
       phase slope is 27% of its peak. The tempco row then allows only 1.3 deg of phase drift
       over 0 to 70 C, and R_DRV C_S and R_HP C_HP are absolute RC products (-67 ppm of zero
       per 1% of rppd).
     - serious
     - Open. The clipping lag should be removed at its source (a limiter that keeps both
       Miller stages out of saturation) rather than pre-compensated.
     - ``tempco`` at every corner.
   * - 15
     - On the side of the curve the excess gain falls as the lead rises, so an RC spread of
       -20% (rppd) and -10% (cmim) with a fast OTA gives 3.1, and a code raised to hold 4 there
       lifts the C0-alone gain near 31 MHz to 1.02 to 1.10 at the slow corner.
     - serious
     - Run the loop and dead-sensor benches at the kit's corners before fixing the codes.
     - ``excess_gain``, ``dead_sensor`` and ``spurious_gain`` at every corner.
   * - 16
     - The gain near 31 MHz is 0.55 to 0.65 at typ, over the 0.5 budget.
     - minor
     - Open, as 14.
     - ``spurious_gain_typ``.
   * - 17
     - A describing function of stage 2 taken with a sine at IN2 misses the lead that the
       high-pass loses on a clipped OUT1: 6 to 15 deg, 320 to 750 ppm against the 300 ppm
       agreement row.
     - serious
     - The model takes one describing function from IN1 to OUT2 with the stages and the
       high-pass connected (as case 13).
     - ``model_agreement`` (46.5 ppm at typ, ``model`` bench on 8c36c04). The stages no longer
       clip.
   * - 18
     - SNS is held only by 0.97 Mohm. A 44 V step on the sensor bias in 10 us drives it to about
       21 V, and after power-up it takes about 2 ms to reach VCM.
     - serious
     - Clamp SNS with a Schottky cell of the kit to each rail, which adds 4 fF where the ESD
       diodes would add about 50 fF, and state a bias ramp rule in the datasheet (see "SNS
       clamp", section "Bias ramp rule").
     - ``clamp`` bench, rows ``sns_clamp`` and ``sns_clamp_cap``, and the bias ramp rule in the
       datasheet. The low-side cell put its flicker on SNS and was replaced by a grounded-gate
       NMOS (5 fF in all, see "Allan floor missed through the SNS clamp" in the Design failures
       note); ``allan_floor`` holds its noise.
   * - 19
     - Clipping depth moves with the supply, about 250 ppm/V of pushing, which the AC loop bench
       cannot see.
     - minor
     - Measure pushing from transients at two supplies as well.
     - ``supply_pushing`` (AC only). The transient form is not built yet.
   * - 20
     - The model's bias sensitivity taken from a small-signal solve on the side of the curve
       overstates the phase routes 3.2 times and misses the clip-ratio route.
     - minor
     - The model solves at the large-signal operating point with the describing functions
       repeated at the perturbed bias (as case 12).
     - ``allan_floor`` (as case 12).
   * - 21
     - The pull figures are stale: DIVSEL = 1 adds -1100 ppm, and the C_S branch adds -650 ppm
       and lowers the loaded Q from 300 to about 200.
     - minor
     - Budgets restated in the README with measured figures.
     - ``oscillates_typ``, ``oscillates``.
   * - 22
     - With SNS open the loop gain is 5.8 to 6.6 near 33 MHz, so a missing sensor oscillates.
     - minor
     - The datasheet states a counting window of 40 to 46 MHz. A dead sensor (C0 present) must
       still give no output.
     - ``dead_sensor``, and the ``open_sns`` bench and row with nothing at SNS but the pin. It
       oscillates near 17 MHz with 1.0 V at OUT, so the row is pending (see "Design failures",
       section "Oscillation with SNS open").

Review of the amplitude-regulated loop
--------------------------------------

The loop was changed to keep both stages out of clipping: a transconductance drive with current
steering in place of R_DRV and C_S, an amplitude loop (``level``), a 73.5 fF divider, a 30 MHz
high-pass and a 150 MHz low-pass at the drive's input. A reviewer with only the specification and
the revised plan worked cases through it with small numeric models and one idealised ngspice
deck (no project cells).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The amplitude loop's margin from the plan's own figures (envelope rate 3e5 /s, detector
       at x = 3.5, 150 kohm and 2 pF, 25 ns) is about 38 deg at a 565 kHz crossover, so an
       envelope model overshoots 17 to 27% at start-up and 40 to 48% after a 5% step of the
       sink. The plan had no bench for the loop's stability.
     - serious
     - The start-up bench prints the envelope's overshoot and its settling time at every
       corner and sensor, and the settling time is an own row (``amplitude_settle``, 8 us).
       The detector is not degenerated yet.
     - ``amplitude_settle`` and ``envelope_overshoot`` (20%) at every corner.
   * - 24
     - OUT2 regulated at 0.54 Vpp around VCM = VDD/3 leaves a trough of 0.09 V at 1.08 V, and
       the weak-inversion detector raises the setpoint with temperature, so stage 2 clips at
       the slow corner and brings back the error that the change removed.
     - serious
     - The detector's coupling was raised from 150 to 294 fF, which lowers the setpoint. A
       setpoint that tracks the supply is not built.
     - ``zero_offset`` and ``output_swing`` at slow and slow_cold.
   * - 25
     - SNS has no defined DC: 0.97 Mohm against about 10 uS of output conductance. With an
       assumed A_VT of 4 mV um, 1 sigma of mismatch is about 1.9 uA, which moves SNS by 0.17 V,
       takes the on-side steering device out of saturation or the mirror into triode, and at
       3 sigma drops the excess gain from 5.5 to 1.7.
     - serious
     - A DC servo on SNS holds it at VDD/4 (SNS servo note, and cases 30 to 34 below). The loop
       bench prints the SNS DC of every sensor, and the mismatch row runs ten samples.
     - ``excess_gain_mismatch`` (10 samples at typ), ``loop.sns_dc_v_*`` and ``sns_dc``.
   * - 26
     - STEER is only 0.19 V above VSS, so the share steered to SNS is 0.92 at CTRL = 0 and a
       drop of STEER with temperature (a diode voltage, -1.5 to -2 mV/K) costs up to 17% of the
       start-up gain at the fast, hot, low-supply crossing.
     - serious at the crossing
     - STEER is 5 uA from PB across rppd, which rises with temperature as the steering
       devices' overdrive does. The share at rest is 0.59 to 0.71 over the corners, against
       0.57 to 0.84 with the diode.
     - ``excess_gain`` at every corner and ``excess_gain_fast_hot_low``.
   * - 27
     - The AC zero is taken in the start-up state, while the circuit runs at a share of 0.1 to
       0.2, and the mirror's pole follows its current, so the running zero can lie 150 to 250
       ppm from the AC zero.
     - minor
     - The start-up bench holds the transient against the AC zero of the same sensor and corner
       (own row ``zero_offset``, 300 ppm).
     - ``startup.zero_offset_ppm`` at every corner and sensor.
   * - 28
     - With SNS open (only the pin), the gain at the zero near 8 to 10 MHz rises from 0.44 to 5.5
       to 7.5, so an open sensor oscillates there at full amplitude.
     - minor
     - The counter must reject frequencies outside 40 to 46 MHz; the datasheet states it.
     - The open-SNS case of the dead-sensor bench.
   * - 29
     - The gain at other zeros of loop phase is 0.081 of the excess gain, so 0.5 allows an excess
       of 6.17 against the 5.5 target, a window of about one code step.
     - minor
     - The trim choice takes the least code that reaches the target with the other-zero gain
       within its limit.
     - ``trim`` sweep; ``spurious_gain_typ`` and ``spurious_gain``.

Review of the SNS servo plan
----------------------------

The plan of the servo on SNS was reviewed before it was built, by a reader with the plan and
the specification, with one small ngspice deck of the drive's output stage and a numeric model of
the servo loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - With SNS at 0.27 to 0.33 V the plain mirror sinks less than its diode, so the correction
       follows the steering share (+2.9 uA at start-up and +0.02 uA at regulation at tt). When
       the amplitude loop takes over, TUNE still holds the start-up correction, SNS falls to
       40 to 75 mV, and the servo needs 10 to 33 us to come back.
     - serious
     - The mirror is cascoded on both sides, a share copy of 2.4 uA cancels the steering's own
       difference, the diode-side cascode is 9% narrower against the cascodes' difference in
       drain voltage, and the servo's integrator starts at its neutral point. The move is 0.01
       to 0.85 uA over the four corners and 0.79 uA at ff, 1.08 V and 70 C (31144c2). The
       start-up bench records TUNE's excursion and SNS's lowest DC.
     - ``startup.tune_excursion_mv_*`` and ``startup.sns_dc_min_v_*`` at every corner.
   * - 31
     - The servo's stability, read at the DC operating point, is read at start-up, where the
       drive's conductance is highest and the servo's gain lowest; at regulation its margin is up
       to 40 deg less.
     - serious
     - The ``servo`` bench reads the margin at start-up and with CTRL held at 0.30, 0.35 and
       0.40 V, each an own row.
     - ``servo_phase_margin_startup`` and ``servo_phase_margin_regulated``.
   * - 32
     - The correction can source only the mirror's own current, so at a share of 0.1 the range is
       about -2.4 to +6 uA, and a ramp rule of half of I_FIX does not hold downwards.
     - minor
     - 3 uA of the mirror's bleed stands above the cascodes, into CORR and into SNS, so the
       servo can source the right share and 3 uA more. SNS stays within 10 mV for at least
       2.5 uA either way at regulation (31144c2). The ramp rule is based on 1.5 uA either way
       (1.5 V/ms at 1 nF), and the bias step runs with both signs.
     - ``bias_step_recovery``; the datasheet's ramp rule.
   * - 33
     - A millisecond transient of the running loop after a bias step, or of the bias switched on
       after VDD, does not fit the CI budget.
     - serious
     - CI steps the bias on a loop opened at IN1 with 1 us steps. The running-loop cases are a
       make target outside CI (``make bias-step``).
     - ``bias_step_recovery``; ``make bias-step``.
   * - 34
     - TUNE as a noise node of the model counts current noises that the servo cancels at SNS,
       overstated by the servo's loop gain.
     - minor
     - The model reads SNS's noise, which below the crossover is the servo's input noise, and
       steps SNS through the VSNS tap. TUNE joined the model's nodes later, because NB's sink in
       the servo moves the loop with SNS held (the NB check stopped the model at slow in the
       sign-off run of 9b4c728). Its step is a current into the mirror node, which the servo
       takes up, so the servo's loop gain is in TUNE's weight.
     - ``model`` bench.


Review of the loop over the box and mismatch
--------------------------------------------

Once every locked row was met at the four sign-off corners, the loop was read again against the
whole operating box and against mismatch draws other than the sign-off seeds. The first four
cases come from loop and start-up runs (``signoff sim`` with the gain stage extracted), the last
three from reading the circuit and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - Mismatch at fast: 30 samples of the loop bench at fast from a seed other than the sign-off
       seed gave an excess gain of 3.75 to 5.40, one sensor of one sample under 4. SNS DC spread
       over 0.22 to 0.54 V (sigma about 0.06 V at typ), and the excess gain fell as SNS rose
       (correlation -0.71 at typ), because the on-side steering device lost headroom.
     - serious
     - The SNS servo holds SNS at VDD/4 (``doc/sns_servo.rst``). The ``excess_gain_mismatch``
       row holds ten samples at typ.
     - ``excess_gain_mismatch``; ``sns_dc``; ``make mismatch`` (``doc/mismatch.rst``).
   * - 36
     - fast_hot_low (ff, 1.08 V, 70 C, bcs passives) lies inside the box and gave an excess gain
       of 3.47 to 3.67. STEER, an NMOS diode near 0.19 V, fell with temperature while the
       steering devices' overdrive rose, so the share sent to SNS at rest was 0.57 there against
       0.84 at slow_cold.
     - serious
     - STEER is a PB copy across rppd, which rises with temperature as the overdrive does, so the
       share stays between 0.59 and 0.71 (``doc/failures.rst``, "Start-up share lost at hot and
       low supply"). The steering devices then went to 3 um for the pair's drain headroom, with
       STEER across 27 kohm and a larger attenuator ratio, and the loop bench of adb3139 gave
       4.96 to 5.23 there (``doc/failures.rst``, "Excess gain at fast, 1.08 V and 70 C").
     - ``excess_gain_fast_hot_low``, an own row on the loop bench at fast moved to 1.08 V and 70 C.
   * - 37
     - The stored trim sat one code below the trim rule's own pick, because with the pick the
       zero offset at fast was 302 ppm against 300. The cause was the drive's output
       conductance, which changed with the steering share.
     - serious
     - The cascoded mirror and the servo keep the drive's conductance from moving between
       start-up and regulation, and the include holds the trim sweep's own pick.
     - ``zero_offset`` at every corner; ``make trim``.
   * - 38
     - At ff transistors with wcs passives the envelope still moved 3.2% at 10 us: it grew from
       about 3 us, overshot to 0.47 Vpp and rang down to 0.363 Vpp.
     - serious
     - The level block's pole moved from 0.3 us to 75 ns (``doc/failures.rst``, "Amplitude loop
       ringing at ff_wcs"). The start-up bench prints the envelope's overshoot once the
       oscillation has grown.
     - ``amplitude_settle`` and ``envelope_overshoot`` at every corner; the ff_wcs crossing run.
   * - 39
     - a. The amplitude setpoint spread with mismatch of the level block's small devices (feed at
       0.2 x 0.5 um, detector pair at 1 x 1 um): about 5.8% sigma of amplitude, 17% at 3 sigma.
       At slow OUT2's trough was already about 0.05 V, so a 3-sigma die would clip stage 2, and at
       ff_wcs it would sit on the 0.3 Vpp output row.
     - serious
     - The level block was sized for matching (detector pair 4 x 4 um, mirror 3 x 3 um, sink 2.6
       x 4 um, feed 1.2 x 2.5 um). The setpoint's sigma fell from 4.6% to 1.1% in runs of the
       block alone (``doc/failures.rst``, "Amplitude setpoint spread by mismatch").
     - ``startup.out2_trough_v`` and ``output_swing`` at every corner; the start-up samples of
       ``make mismatch``.
   * - 40
     - b. With VDD up, a sensor bias switched on or stepped afterwards drives up to 44 uA into
       SNS through C_B for about 1 ms. Held currents in the open loop at typ: +44 uA left an
       excess gain of 1.7 to 1.9, -20 uA left 0.85 to 0.98, so the loop stopped.
     - serious
     - The servo corrects -10 to +10 uA through the drive's mirror. The datasheet's sequencing
       rule has the sensor bias up before VDD, or ramped no faster than 1.5 V/ms.
     - ``bias_step_recovery`` (steps of both signs through R_B and C_B at every corner);
       ``make bias-step`` for the running loop and the bias switched on after VDD.
   * - 41
     - c. The start-up bench started with C_B uncharged, so SNS sat about 40 mV under its
       running DC for the whole record, and ``zero_offset`` was taken in a state that the chip
       leaves within a millisecond.
     - minor
     - The start-up bench starts with C_B at its running charge (``.ic`` on the sensor's bias
       node).
     - ``zero_offset`` and the start-up rows at every corner.
   * - 42
     - At ss transistors with bcs passives, 1.08 V and 0 C, stage 2 had 54.25 deg at code 1.
     - minor
     - The second stage runs at 1.4 times its current, 58.7 deg there (Design failures).
     - ``stage_pm`` at the crossings corner ss_bcs_cold_low.
