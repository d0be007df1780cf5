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
- The correction, a PMOS pair on TUNE and VSNS that steers 6 uA between CORR (the drive's mirror
  diode) and VSS, with an NMOS sink of 3 uA from NB on CORR. The mirror copies -3 to +3 uA onto
  SNS. The mirror cannot carry less than zero, so at a share of 0.1 the sourcing side ends near
  -2.4 uA.

The servo is meant to correct offset and mismatch, so the drive itself must not need a
correction that follows the steering share. Three changes to the drive's mirror serve this.

- Both mirror devices are cascoded from one gate. The diode's drain then sits where the output's
  does, and the mirror copies the left share at every share. The cascode also takes the mirror's
  output conductance off SNS.
- The left half's steering device drains into the diode (0.39 to 0.52 V at start-up) and the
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

The correction that the servo sets was read from the ``servo`` bench's deck (scratch copies with
the correction devices' currents printed, 721 plates), at start-up (CTRL at rest) and with CTRL
held at 0.30 to 0.40 V.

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
poorly: 0.65 V at slow_cold against 0.84 V at the crossing. At the crossing the start-up need
also reaches the 3 uA range.

Stability
---------

The ``servo`` bench is a plain deck without the gain stages, so the oscillator is not built. Each
sensor has its own copy of the blocks that set SNS's DC, with a series source between SENSE and
the error amplifier's input. The loop is read at the start-up operating point (CTRL at rest) and
with the level filter node held at 0.30, 0.35 and 0.40 V, which brackets the settled CTRL of the
start-up bench at typ, fast and slow_cold (0.33 to 0.35 V). The servo's gain rises as the share
falls, because the drive's output conductance falls, until the pole of SNS against C0 and R_B
(about 20 kHz) takes over. The integrator's zero sits near that pole. The crossover lies
between 7 and 295 kHz over the corners and states, and the margin is often above 90 deg, because
the zero's lead at the crossover leaves the loop's phase above -90 deg. The error amplifier's
tail is 18 nA at slow_cold and 45 nA at fast, so TUNE slews at 4 to 9 mV/us.

Bias steps
----------

A step of the sensor bias pushes a current C_B dV/dt (or dV/R_B, decaying with R_B C_B = 1 ms)
into SNS, and the servo must take it up. Its range is 1.5 uA in both directions at every corner
and share, with margin for the corrections above, which sets the sequencing rule of the
datasheet: the sensor bias is brought up before VDD, or ramped no faster than 1.5 V/ms (44 V in
30 ms or more). Switched on after VDD, 44 V drives 44 uA into SNS, far beyond the servo, and the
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

Results
-------

RESULTS_TABLE
