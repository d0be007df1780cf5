SNS servo
=========

SNS carries the sensor's signal and has no DC path of its own: the sensor hangs behind the
off-chip C_B, and the drive feeds it from current sources. The servo holds SNS's DC at a target
VSNS of VDD/4. It reads SNS's DC at SENSE, the far end of R_SNS, and sets a small correction
current into the drive's mirror, which copies it onto SNS. Nothing new is attached to SNS.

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
  VSS, with an NMOS sink of 10 uA from NB on CORR. The mirror copies -10 to +10 uA onto SNS,
  enough for the drive's mismatch at start-up (about 2.5 uA a sigma). The mirror cannot carry less than zero, so at a share of 0.1 the sourcing side ends near
  -2.4 uA.

The servo is meant to correct offset and mismatch, so the drive itself must not need a
correction that follows the steering share. Three changes to the drive's mirror serve this.

- Both mirror devices are cascoded from one gate. The diode's drain then sits where the output's
  does, and the mirror copies the left share at every share. The cascode also takes the mirror's
  output conductance off SNS.
- The left half's steering device drains into the diode (0.42 to 0.52 V at start-up) and the
  right half's into SNS, so at a large share the left half keeps a little less of its current.
  A third steering branch of 1.2 uA at the same current density carries the same share into the
  diode and cancels most of the difference.
- 12 uA from PB runs through both mirror devices, fed below the cascodes on both sides. It
  holds the mirror's pole up at the smallest share, and the cascodes keep its sources off SNS.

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

The correction that the servo sets was read from the ``servo`` bench's deck (scratch copies of
251e186 with the correction devices' currents printed, 721 plates), at start-up (CTRL at rest)
and with CTRL held at 0.30 to 0.40 V.

.. list-table::
   :header-rows: 1

   * - corner
     - start-up (uA)
     - regulated, CTRL 0.30 to 0.40 V (uA)
     - move (uA)
   * - typ
     - 0.61
     - 0.26 to 0.29
     - 0.35
   * - slow
     - 1.24
     - 0.88 to 0.91
     - 0.36
   * - slow_cold
     - 1.58
     - 0.20 to 0.64
     - 1.38
   * - fast
     - -0.14
     - -0.02 to 0.08
     - 0.22
   * - ff, 1.08 V, 70 C, bcs
     - 3.10
     - 1.28 to 1.49
     - 1.82

Without the share copy and the bleed, the cascoded mirror alone needed 1.12 uA at start-up and
0.10 uA at regulation at typ. The move is still over 1 uA at slow_cold and in the fast, hot,
low-supply crossing, where the cascode gate (a long NMOS diode fed from PB) tracks the mirror
poorly: 0.65 V at slow_cold against 0.84 V at the crossing. These needs are the drive's own and
were read with the first correction of -3 to +3 uA; the present one (-10 to +10 uA) sets the same
currents (0.63 and 0.27 uA at typ in a scratch run of dbc7a80).

That long diode also took the output cascode out of saturation at the crossing: with SNS at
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
into SNS, and the servo must take it up. At regulation it holds 0 to 0.9 uA of its range
(-2.5 to +10 uA at a share of 0.1) at the four corners, which leaves at least 1.5 uA in both
directions. That sets the sequencing rule of the datasheet: the sensor bias is brought up before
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

The present circuit (dbc7a80, the 10 uA correction) gave:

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
