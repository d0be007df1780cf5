SNS servo
=========

SNS carries the sensor's signal and has no DC path of its own: the sensor hangs behind the
off-chip C_B, and the drive feeds it from current sources. The servo holds SNS's DC at a target
VSNS of VDD/4. It reads SNS's DC at SENSE, the far end of R_SNS, and sets a small correction
current into the drive's mirror, which copies it onto SNS. The servo itself has nothing on SNS.

Design
------

R_SNS (0.97 Mohm rhigh) returns to SENSE instead of VCM, and a 0.2 pF cmim holds SENSE at AC
ground at fp (18 kohm against 0.97 Mohm), so the tank sees the same resistance as before. No
DC current flows in R_SNS, so SENSE is SNS's DC.

The ``servo`` block (``cells/servo.spice``) has four parts:

- VSNS, a quarter of the supply from four matched rhigh units (1 uA at 1.2 V) with a 2 pF bypass.
- An error amplifier, a PMOS pair on SENSE and VSNS with a tail of tens of nA from PB and an
  NMOS mirror load, whose output is TUNE.
- The integrator, 1.5 Mohm in series with C_INT (5 pF). The resistor puts a zero at 21 kHz. A
  quarter of C_INT goes to VDD, so TUNE rises with the supply to VSNS, where the correction is
  near zero. An integrator that started at VSS would sink the whole range from SNS during the
  supply ramp.
- The correction, a PMOS pair on TUNE and VSNS, each side with its own 10 uA tail and 33 kohm
  of rppd between the sources, that steers current between CORR (the drive's mirror diode) and
  VSS, with an NMOS sink from NB on CORR of one tail's worth (10 um, 10.7 uA at typ). The mirror
  copies -10 to +10 uA onto SNS, enough for the drive's mismatch at start-up (about 2.5 uA a
  sigma), but TUNE's swing reaches only part of it (see Bias steps). The mirror's sink cannot go
  below zero, so the sourcing side also ends at the right share plus the drive's standing 3 uA.

The servo is meant to correct offset and mismatch, so the drive itself must not need a
correction that follows the steering share, and it must leave the servo room to source current
into SNS. Four changes to the drive's mirror serve this.

- Both mirror devices are cascoded from one gate, and the cascode takes the mirror's output
  conductance off SNS. At L 0.13 the cascode's threshold falls as its drain voltage rises, and
  the diode side's cascode drains at CORR, 0.1 to 0.2 V above SNS. The diode side's cascode is
  therefore 9% narrower (4.1 um against 4.5 um), which halves the difference between the two
  mirror drains.
- The left half's steering device drains into the diode (0.42 to 0.52 V at start-up) and the
  right half's into SNS, so at a large share the left half keeps a little less of its current.
  A third steering branch of 2.4 uA at the same current density carries the same share into the
  diode. That is about twice what this difference needs, so the branch also takes up the rest of
  the mirror's own error at start-up.
- 12 uA from PB runs through both mirror devices and holds the mirror's pole up at the smallest
  share. 9 uA of it is fed below the cascodes on both sides, which keep those sources off SNS.
- The other 3 uA stands above the cascodes, one PB source into CORR and one into SNS. It lets the
  servo feed SNS when the right share is small, as after a downward step of the sensor bias at
  regulation. The output cascode is 4.5 um wide, so that it carries these 3 uA at start-up with
  the mirror's drain where it was without them.

.. list-table::
   :header-rows: 1

   * - pin of ``servo``
     - function
   * - SENSE
     - SNS's DC through R_SNS, AC ground at fp
   * - CORR
     - correction current into the drive's mirror diode
   * - PB, NB
     - bias references
   * - VDD, VSS
     - supply

Correction between start-up and regulation
------------------------------------------

The correction that the servo sets was read from the ``servo`` bench's deck with the correction
devices' currents printed (scratch copies, 721 plates), at start-up (CTRL at rest) and with CTRL
held at 0.30 to 0.40 V. The fast corner moved to 1.08 V and 70 C was read from the same deck.

.. list-table::
   :header-rows: 1

   * - corner
     - start-up (uA)
     - regulated, CTRL 0.30 to 0.40 V (uA)
     - move (uA)
     - move before, ae6d31e (uA)
   * - typ
     - -0.14
     - 0.00 to 0.08
     - 0.21
     - 1.09
   * - slow
     - 0.24
     - 0.25 to 0.26
     - 0.01
     - 1.15
   * - slow_cold
     - 0.30
     - 0.17 to 0.18
     - 0.13
     - 0.99
   * - fast
     - -0.90
     - -0.25 to -0.05
     - 0.85
     - 0.61
   * - ff, 1.08 V, 70 C, bcs
     - 0.52
     - -0.27 to -0.07
     - 0.79
     - 2.55

The table is of 31144c2, before the drive's steering devices went to 3 um. On the joined circuit
(adb3139, the same scratch reading of the ``servo`` bench's deck) the move is 0.10 uA at typ, 0.25 uA
at slow, 0.32 uA at slow_cold and 0.57 uA at fast, but 1.27 uA at ff, 1.08 V and 70 C, where the
start-up correction rose to 1.10 uA. Share copies of 0.3 to 0.6 um left that move between 1.13 and
1.47 uA, so the share copy is not where it comes from. The move stays an open item. The ``servo``
bench now prints the correction at each point and its move (``correction_move_ua``), which gave
1.27 uA at fast moved to 1.08 V and 70 C, as the scratch reading did.

The present figures are from 31144c2. Before it, the mirror copied up to 7% low at start-up,
because its drain sat 5 to 17 mV above the output's, and the sink took only 76 to 85% of a tail,
so TUNE sat 50 to 120 mV above VSNS at regulation. The move is now under 1 uA everywhere. At
fast the diode-side cascode and the larger share copy cancel a little more than the mirror's
error, and at the hot, low-supply crossing a little less, so a change to either one trades one
of these two moves against the other.

The first cascode gate, a long NMOS diode fed from PB, tracked the mirror poorly (0.65 V at
slow_cold against 0.84 V at the crossing). It also took the output cascode out of saturation at
the crossing: with SNS at
0.266 V its drain sat only 29 mV above its source, and the excess gain there fell to 3.99 with
the trim sweep's codes. The cascode gate now comes from a diode of the cascodes' own length
(0.15/0.13 um at 7.5 uA), whose Vgs follows theirs over temperature. Operating points of the loop
bench's deck at 721 plates (scratch runs of ed60191, start-up state):

.. list-table::
   :header-rows: 1

   * - corner
     - cascode gate (V)
     - mirror drain (V)
     - output cascode V_DS (V)
   * - typ
     - 0.639
     - 0.113
     - 0.183
   * - slow
     - 0.707
     - 0.135
     - 0.132
   * - slow_cold
     - 0.696
     - 0.118
     - 0.150
   * - fast
     - 0.577
     - 0.097
     - 0.228
   * - ff, 1.08 V, 70 C, bcs
     - 0.587
     - 0.109
     - 0.157

With the standing current and the wider output cascode (31144c2, the ``bias_step`` bench's deck
with CTRL at rest, 721 plates) the output's mirror drain and the output cascode's V_DS are within
3 mV of these figures at every corner and at the crossing.

Stability
---------

The ``servo`` bench is a plain deck without the gain stages, so the oscillator is not built. Each
sensor has its own copy of the blocks that set SNS's DC, with a series source between SENSE and
the error amplifier's input. The loop is read at the start-up operating point (CTRL at rest) and
with the level filter node held at 0.30, 0.35 and 0.40 V, which brackets the settled CTRL of the
start-up bench at every corner (0.33 to 0.35 V). The servo's gain rises as the share
falls, because the drive's output conductance falls, until the pole of SNS against C0 and R_B
(about 20 kHz) takes over. The integrator's zero sits near that pole. The crossover lies
between 7 and 295 kHz over the corners and states, and the margin is often above 90 deg, because
the zero's lead at the crossover leaves the loop's phase above -90 deg. The error amplifier's
tail is 18 nA at slow_cold and 45 nA at fast, so TUNE slews at 4 to 9 mV/us.

Bias steps
----------

A step of the sensor bias pushes a current C_B dV/dt (or dV/R_B, decaying with R_B C_B = 1 ms)
into SNS, and the servo must take it up. Its range at regulation was read from the ``bias_step``
bench's deck with a DC current drawn from or pushed into SNS in steps of 0.25 uA up to 6 uA (CTRL
held at 0.35 V, 721 plates, scratch runs). The table gives the largest current that leaves SNS
within 10 mV of its own DC.

.. list-table::
   :header-rows: 1

   * - corner
     - drawn from SNS (uA)
     - pushed into SNS (uA)
     - drawn, before (ae6d31e, uA)
     - pushed, before (ae6d31e, uA)
   * - typ
     - 5.00
     - 4.00
     - 1.75
     - 6 or more
   * - slow
     - 6 or more
     - 2.50
     - 5.75
     - 4.50
   * - slow_cold
     - 3.00
     - 3.25
     - 0.50
     - 4.75
   * - fast
     - 4.25
     - 5.50
     - 0.75
     - 6 or more
   * - ff, 1.08 V, 70 C, bcs
     - 5.25
     - 3.25
     - 2.50
     - 5.75

The present figures are from 31144c2. Before it, the current drawn was limited by the right share
at CTRL 0.35 V (0.09 uA at slow_cold, 0.80 uA at fast), and the servo ran out of range after a
downward step (Design failures, "Servo out of range after a downward bias step"). At slow_cold
the drawn end is still the mirror's floor, now the right share and the standing 2.3 uA. Elsewhere
TUNE's swing sets the ends. TUNE runs from VSS up to the error amplifier's tail (0.50 V at the
crossing, 0.62 V at slow_cold), which reaches only part of the -10 to +10 uA that the pair could
steer. Both directions hold at least 2.5 uA, against the 1.5 uA of the largest step. That sets
the sequencing rule of the datasheet: the sensor bias is brought up before
VDD, or ramped no faster than 1.5 V/ms (44 V in 30 ms or more). Switched on after VDD, 44 V drives 44 uA into SNS, far beyond the servo, and the
clamp holds SNS until the current has decayed.

The ``bias_step`` bench (in CI) steps the bias by 1.5 V up and down with the loop opened at IN1
(closed at DC through 1 H, open above 160 Hz), the level filter node held at 0.35 V and 1 us
time steps, and prints the time until SNS's DC stays within 10 mV of its final value. The
running-loop steps and the bias switched on after VDD take milliseconds at 50 steps a period and
are the make target ``make bias-step`` (``bench/bias_step_running.spice``), which is not part of
CI. It has not been run.

Noise
-----

Below the servo's crossover, a current noise into SNS (the mirror, the pair, the correction) is
cancelled at SNS and appears only at TUNE, and SNS follows VSNS and the error amplifier's input
noise. The model bench therefore reads the noise at SNS, which is this input noise, and takes its
sensitivity from a Barkhausen solve with a bench current of 5 nA drawn from the VSNS tap (about
1 mV), which SNS follows.

The same current noise, taken up by the servo, moves the drive's mirror through the servo's
steering while SNS stays put, so the model reads TUNE as a node of its own as well. Its step is a
bench current of 0.1 uA drawn from the mirror node CORR. The model bench at slow (working tree of
ae6d31e with this node) gave -0.29 ppm/mV at TUNE and 0.59 ppm/mV at SNS. TUNE alone would set
3.6 Hz, 51% of the power sum of the nodes alone (5.0 Hz), and the correlated sum's Allan estimate
is 5.9 Hz (row 10 Hz).

The model bench at typ (``signoff sim signoff/himsa.toml model --corner typ``, 7b6265c, whose
circuits are those of 986d71a) gave 27.9 uV per root Hz at SNS at 1 Hz and -0.43 ppm/mV, so SNS
alone would set an Allan floor of 0.62 Hz, 4.1% of the power sum. The Allan estimate is 4.39 Hz
against 3.80 Hz in the CI run of 3dac41f (row 10 Hz, stretch 3 Hz). The same run gave a model
agreement of 23 ppm, and its trim pick is codes 9, 9 and 10, one below the stored codes for 721
and 919 plates, because the servo raised the excess gain. The model bench was run at typ only.

Results
-------

Every figure below comes from ``signoff sim signoff/himsa.toml BENCH --corner C``, one bench at
a time, with the gain stage from its layout and the other blocks as schematics, and
``--samples 0`` unless samples are named.

The present circuit (31144c2, with the standing current, the centred sink and the cascodes of
4.1 and 4.5 um) was run in the ``bias_step`` bench at the four corners, the ``servo`` bench at
slow_cold and fast and the loop bench at the four corners. The column "before" is the same bench run
on ae6d31e, whose circuit is that of the sign-off run of 9b4c728.

.. list-table:: Present circuit, 31144c2
   :header-rows: 1

   * - figure
     - limit
     - corner
     - 31144c2
     - before, ae6d31e
   * - ``bias_step_recovery`` (us), up and down
     - 200
     - typ
     - 26.1, 25.9
     - 24.8, 25.9 (9b4c728)
   * - ``bias_step_recovery`` (us), up and down
     - 200
     - slow
     - 41.5, 42.6
     - 36.3, 36.4 (9b4c728)
   * - ``bias_step_recovery`` (us), up and down
     - 200
     - slow_cold
     - 42.6, 42.9
     - 40.3, 1421
   * - ``bias_step_recovery`` (us), up and down
     - 200
     - fast
     - 15.2, 15.0
     - 14.8, 450 (9b4c728)
   * - ``servo_phase_margin_startup`` (deg)
     - 55 or more
     - slow_cold, fast
     - 121.3, 131.2
     - 115.5, 129.7
   * - ``servo_phase_margin_regulated`` (deg)
     - 55 or more
     - slow_cold, fast
     - 69.4, 65.0
     - 72.1, 62.2
   * - ``sns_dc`` (mV)
     - 30
     - slow_cold, fast
     - 0.33, 4.0
     - 2.7, 6.0
   * - ``excess_gain``
     - 4 or more
     - typ, slow, slow_cold, fast
     - 5.64, 5.54, 5.06, 5.23
     - 5.56, 5.47, 5.00, 5.13
   * - ``excess_gain_fast_hot_low``
     - 4 or more
     - fast, 1.08 V, 70 C
     - 4.56
     - 4.50
   * - ``spurious_gain``
     - 0.5 at typ, 0.8
     - typ, slow, slow_cold, fast
     - 0.44, 0.52, 0.45, 0.37
     - 0.44, 0.52, 0.45, 0.37

SNS moved by 225 mV at most after a step (slow_cold, upward), against 239 mV before. The loop
bench at typ moved to 1.08 V and 70 C gave 5.24 (5.16 before). The servo bench names
``sns_error_mv`` in its ``as_printed``, because SNS now sits 0.1 to 0.3 mV from VSNS at
slow_cold, which the sign-off tool would otherwise read as a figure without its unit's prefix.
The start-up bench was run on 721 plates alone (``HIMSA_PLATES=721``) at typ, slow_cold and
fast, on both commits. SNS's DC at the end of the run now lies within 26 mV of VSNS, where
it lay 57 to 70 mV below before, because the correction no longer has to move by a microampere
or more as the amplitude loop takes over.

.. list-table:: Start-up bench on 721 plates, 31144c2 (before, ae6d31e)
   :header-rows: 1

   * - figure
     - typ
     - slow_cold
     - fast
   * - ``zero_offset`` (ppm, row 300)
     - 26.4 (31.2)
     - 37.9 (no value)
     - 16.8 (90.5)
   * - ``startup_time`` (us)
     - 3.29 (3.46)
     - 4.33 (4.25)
     - 2.96 (3.39)
   * - ``amplitude_settle`` (us)
     - 3.97 (4.13)
     - 5.83 (5.74)
     - 3.39 (3.82)
   * - ``output_swing`` (Vpp)
     - 0.497 (0.495)
     - 0.366 (0.364)
     - 0.480 (0.480)
   * - ``power`` (mW)
     - 3.96 (3.96)
     - 2.37 (2.36)
     - 4.89 (4.88)
   * - SNS's DC at the end against VSNS (mV)
     - 18.0 (-69.7)
     - 25.5 (-70.0)
     - 1.1 (-56.5)
   * - SNS's lowest DC after the ramp (V)
     - 0.127 (0.112)
     - 0.106 (0.091)
     - 0.128 (0.113)
   * - TUNE's excursion after the ramp (mV)
     - 129.7 (63.5)
     - 129.1 (80.4)
     - 101.8 (61.3)

On ae6d31e the AC zero deck at slow_cold found no operating point on 721 plates, as it did on
631 plates in the sign-off run of 9b4c728, so the bench gave no value there. The transient's
figures in brackets at slow_cold were read from that run's records with the bench's own
functions. On 31144c2 the same deck found its operating point, and the start-up bench gave
every figure at slow_cold. TUNE's lowest point after the ramp is now 23 mV below to 2 mV above
VSNS (45 to 65 mV above it before), and its highest point is no higher than before (104 to
109 mV above VSNS), so its excursion is larger.

With ten fixed-seed mismatch samples at typ (``--samples 10``) the loop bench gave an excess
gain of 4.74 at worst over its 30 loops (4.63 in the sign-off run of 9b4c728), with SNS at 0.286
to 0.311 V.

The present circuit was not run in the model, dead-sensor, clamp and open-SNS benches, or in
the start-up bench at slow or on 631 and 919 plates.

The circuit of dbc7a80 (the 10 uA correction) gave:

.. list-table:: Servo rows, dbc7a80
   :header-rows: 1

   * - row
     - limit
     - typ
     - slow
     - slow_cold
     - fast
   * - ``servo_phase_margin_startup`` (deg)
     - 55 or more
     - 121.4
     - 128.5
     - 138.4
     - 100.0
   * - ``servo_phase_margin_regulated`` (deg)
     - 55 or more
     - 87.4
     - 139.1
     - 68.6
     - 73.5
   * - ``sns_dc`` (mV)
     - 30
     - 5.0
     - 3.5
     - 2.5
     - 6.0

.. list-table:: Start-up bench on 721 plates, dbc7a80
   :header-rows: 1

   * - figure
     - typ
     - slow_cold
     - fast
   * - ``zero_offset`` (ppm, row 300)
     - 38.0
     - 74.5
     - 25.2
   * - ``startup_time`` (us)
     - 3.22
     - 3.92
     - 3.18
   * - ``amplitude_settle`` (us)
     - 5.11
     - 6.43
     - 4.06
   * - ``output_swing`` (Vpp)
     - 0.505
     - 0.456
     - 0.450
   * - ``power`` (mW)
     - 3.94
     - 2.35
     - 4.87
   * - CTRL settled (V)
     - 0.350
     - 0.349
     - 0.339
   * - SNS's DC at 11 us against VSNS (mV)
     - -50.4
     - -47.0
     - -46.5
   * - SNS's lowest DC after the ramp (V)
     - 0.113
     - 0.087
     - 0.115
   * - TUNE's excursion after the ramp (mV)
     - 59.2
     - 104.1
     - 39.4

The bias-step bench (``bias_step_recovery``, row 200 us) gave 27.5 us at typ, 41.0 us at slow,
43.4 us at slow_cold and 16.7 us at fast, with SNS moving by 155 mV at most (slow_cold, step up).

The loop bench at typ gave an excess gain of 6.06 to 6.33 (5.18 in the CI run of 3dac41f), 0.43
at other zeros of loop phase, and 4.45 moved to 1.08 V and 70 C. At fast it gave 5.51 to 5.79
(4.61 before), 0.35 at other zeros, and 3.29 to 3.50 moved to 1.08 V and 70 C, which stays in
the pending list. With ten fixed-seed mismatch
samples (``--samples 10``) it gave 5.77 to 6.49 (4.83 at worst before the servo), with SNS at
0.281 to 0.311 V in all 30 loops, against 0.22 to 0.54 V before. With the first correction of
-3 to +3 uA (fe2467d) the same samples left SNS at 0.14 to 0.42 V in 7 of the 30 loops and the
worst gain at 3.88, because the drive's mismatch at start-up is about 2.5 uA a sigma.

The first correction (986d71a, or later commits that change only notes, and 251e186 for the
start-up runs at fast and slow_cold on 721 plates) was run more widely, every start-up run with
one sensor, and its figures stand until the present circuit is run there:

- start-up bench, all three sensors at every corner: ``zero_offset`` 28.9 to 35.6 ppm at typ,
  21.9 to 26.3 at slow, 37.5 to 40.4 at slow_cold and 59.1 to 73.0 at fast (165, 87, 66 and
  293 ppm in the CI run of 3dac41f), ``startup_time`` 4.04 us at worst, ``amplitude_settle``
  6.52 us at worst, ``output_swing`` 0.444 Vpp at least; at slow_cold SNS's lowest DC after the
  ramp was 0.087 V and TUNE's excursion 125.5 to 128.9 mV, and SNS's DC at 11 us lay within
  18 mV of VSNS at every corner;
- ``bias_step_recovery`` 39.8 us at typ, 59.7 at slow, 74.4 at slow_cold and 23.6 at fast, with
  SNS moving by 217 mV at most (slow_cold, step up);
- loop bench at fast: excess gain 5.48 to 5.75 (4.61 in the CI run of 3dac41f), 0.35 at other
  zeros, and 3.28 to 3.49 moved to 1.08 V and 70 C, which stays in the pending list;
- at typ the ``dead_sensor`` bench gave 1.5e-8 V, the ``clamp`` bench 0.40 V beyond a rail and
  5.04 fF at SNS (SNS back within 10 mV of VSNS 2.7 ms after the rising edge), and the
  ``open_sns`` bench 0.86 Vpp near 8.9 MHz, a known miss;
- the model bench at typ (7b6265c), as given under Noise.

The present circuit was not run in the start-up bench at slow or on 631 and 919 plates, or in
the clamp, dead-sensor, open-SNS and model benches.
