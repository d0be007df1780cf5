Design failures
===============

Each failure met while building the first cut, with its cause and its fix. The runs named here
are scratch runs at typ on 721 plates, with the trim setting given.

Oscillation 5000 ppm below the sensor
-------------------------------------

With the first loop (C_D1 and C_D2 of 0.5 pF, high-pass corner at 60 MHz, R_DRV alone) the
small-signal zero of loop phase sat within 1300 ppm of the pin-loaded parallel resonance, but
a 30 us start-up transient (DIVSEL 1, code 12) settled at 44.470 MHz, 4983 ppm low. Fundamental
phasors taken from the settled transient showed where the phase went: stage 1 lagged 1 deg and
the high-pass led 45 deg, as in small signal, but stage 2 lagged 33 deg where it led 5 deg in
small signal.

Cause: both stages clip every cycle. A stage driven far into limiting follows the zero
crossings of its input. The 60 MHz high-pass passes the harmonics of the clipped OUT1 with less
lead than the fundamental, so the zero crossings of IN2 lag its fundamental and stage 2 takes
that lag into its output. The effect appears only when the stages are connected, so a
describing function of each stage alone misses it.

Fix: the designed lead now sits after the last clipping stage, where the sensor filters the
harmonics. C_S (0.30 pF) in series with R_DRV leads about 24 deg at fp. The high-pass corner
moved down to 14.5 MHz, so that it passes the clipped waveform nearly unchanged, and the divider
capacitors went down to 0.20 pF, so that the divider pulls the sensor by about -700 ppm instead
of -1800 ppm. A 6 us transient of the revised loop (DIVSEL 1, code 12) settles about 900 ppm
below the pin-loaded fp, with stage 2 lagging 17 deg.

Too much loop lead at fp in small signal
----------------------------------------

The first loop also had its small-signal zero 1200 to 1700 ppm above the pin-loaded fp at code
13, because the gain stages lead by about 4 deg each at 45 MHz (a fast OTA and a compensated
feedback string) where the plan expected a lag. Larger divider capacitors (1.0 pF) took that back
in small signal, but the failure above made the small-signal position the wrong target, and the
divider went to 0.20 pF.

Gain at the low-frequency zero of loop phase
--------------------------------------------

Below the band the R_DRV and C0 low-pass and the 60 MHz high-pass made a flat gain of about
(f_RC/f_HP) x divider x stages, and the loop phase crossed zero near 10 MHz at 0.11 to 0.14 of
the excess gain. A shorter C_G in the gain stages was tried in a scratch run and made it worse.
A capacitor across R_DRV (to add lead) made a broadband path into SNS and a zero of loop phase
near 120 MHz with a gain of 2, so it was dropped. The series C_S of the fix above removes the
10 MHz zero, but the lower high-pass corner makes a new one near 31 MHz, still at about 0.11 of
the excess gain.

Trim tree in front of the OTA input
-----------------------------------

A 4 by 4 tree of tap switches put two switches in series in front of about 180 fF on FB, and
the stage's own phase margin fell to about 52 deg at slow. One level of 16 NMOS switches (6 um
each), driven by a static NAND2 and NOR2 decoder, fixed it. At a string of 24 kohm the tap
resistance alone still left about 49 deg at mid codes at slow_cold, so cmim dividers ratioed like
the string were added at taps 0, 4, 8 and 12, with every bottom plate on OUT or on the bottom node.

Tail headroom of the gain stage
-------------------------------

A tail mirrored from PB at 2.5 uA/um left 5 mV above Vdsat at slow_cold. The tail now has its own
diode fed from NB at 0.7 uA/um, which leaves 56 mV with VCM at VDD/3. The margin depends on VCM
tracking the supply, because with VCM held at 0.40 V at 1.08 V it falls to 19 mV.

Phase margin read through the sensor loop
-----------------------------------------

The first stage_pm bench opened each stage's own loop with the sensor loop closed and unwrapped
the phase from 1 MHz. The sensor loop turned the phase by a whole cycle near fp, so margins read
394 to 623 deg. Read at the crossing alone, the settings of highest gain gave margins near -130
deg, because the sensor loop pulls the stage's return ratio below 1 already at 44 MHz. The bench
now holds the sensor loop open at IN1 with a 1 kH inductor, which keeps IN1's DC, and gives stage 1
its source impedance from a second divider on a second sensor model. The phase is read at each
crossing in (-360, 0] deg.

Excess gain at fast (attempt 1)
-------------------------------

The codes were chosen from the sweep at typ alone, as the least excess gain of 5.5 or more. At
fast (ff, 1.32 V, 0 C, bcs passives) the excess gain fell to 3.87 at 721 plates and 3.95 at 919,
while slow and slow_cold rose to 6.4 and 6.9. The lead of the loop comes from absolute RC
products (R_DRV C_S, R_HP C_HP), which are smallest at bcs, and on the side of the tank curve a
larger lead costs gain. Not mended yet: the choice must take the corners into account, or the
lead must be made smaller (review case 14).

Tempco (attempt 1)
------------------

The loop-phase zero moves 2.9 to 4.2 ppm/C over 0 to 70 C (worst at fast). The small-signal zero
sits on the side of the tank curve, where the loop phase turns slowly with frequency, so every
degree of drift in the stages and the RC lead moves the zero about three times further than at
the tank centre. Not mended yet (review case 14).

Frequency set by overload recovery
----------------------------------

Both Miller stages of the first cut clipped on every cycle, so the running loop sat about 1310
ppm below its own small-signal zero of loop phase (typ, 721 plates), and the tempco, pushing and
excess-gain rows described a circuit that never ran. Every limiter that leaves the stages in
their linear range needs a node that swings E times its own linear range, and the stages allow
about 0.25 V, so a diode clamp or a pair limiter cannot take an excess gain of 5. The loop now
limits by an amplitude loop (block ``level``) that turns down the drive's gain, and the stages
stay linear: OUT2 settles at about 0.54 Vpp and OUT1 at 0.11 Vpp.

Amplitude control through an attenuator
---------------------------------------

A MOS shunt attenuator between the stages was sized first. Its source must sit at an AC ground
at VCM, and the VCM bypass (5.4 pF, 650 ohm at fp) and the high-pass return (354 ohm) are far
from it, so the attenuator turned 25 to 50 deg as it closed. A series coupling capacitor that
would let the shunt return to VSS turned 8 deg over the range unless it was 100 pF. Dropped.

Drive phase moving with its current
-----------------------------------

The first drive regulated the tail current of its pair. The tail node's pole (about 45 fF against
twice the pair's gm) fell from about 4 GHz to 600 MHz as the current fell, and the AC zero moved
by about 200 ppm between the start-up state and the regulated one. The pair now runs at a fixed
48 uA and CTRL steers a share of each half to SNS or to VSS. Scratch AC runs with CTRL forced
(typ, code 12) moved the zero by 91 ppm between 0 and 0.30 V of CTRL, most of it from the SNS DC
following the mirror.

Ringing of the amplitude loop
-----------------------------

The first amplitude loops were integrating (a sink against the detected current on a hold
capacitor with a series resistor). With the envelope of the tank as a second integrator they rang
with a 3 to 6 us period, and MOS capacitors to VDD coupled the supply ramp onto CTRL and held the
loop off for 6 us. The loop is now proportional (150 kohm and 2 pF, a 0.3 us pole, and a 25 ns
ripple filter) and the envelope settles within 2% about 3 us after the oscillation reaches full
amplitude (12 us scratch runs at 60 steps a period, typ, 721 plates).

Gain below the band with a current drive
----------------------------------------

Without R_DRV and C_S the sensor is driven by a current, so below the band it is C0 alone and its
voltage rises as 1/f. With the 14.5 MHz high-pass the gain at the zero of loop phase near 8 MHz
was 0.12 of the excess gain. The high-pass corner moved to 30 MHz and a 150 MHz low-pass at the
drive's input takes back its extra lead; the ratio fell to 0.081 (typ, 721 plates, code 10).
No operating point in mismatch sample 6
---------------------------------------

In the first sign-off run (before the NB mirrors were resized), sample 6 of the loop bench at typ
found its operating points at 1.20 and 1.25 V but none at 1.15 V, the low supply of the pushing
figure. Dynamic gmin stepping, true gmin stepping and source stepping failed, and the transient
fallback ended on a timestep too small after more than ten minutes. The log is full of r3_cmc
warnings that a voltage is greater than vmax. The kit leaves vmax at its default of 9.9e9 V, so
the warning only says that Newton iterates ran far outside the supply. Good samples log it too.

We ran the same netlist and seed as a transient from a 1 us supply ramp, with 10 pF added on IN1
of each loop so that the loops settle instead of oscillating. One ramp went to 1.20 V and then to
1.15 V, and one went straight to 1.15 V. Both gave the same state to 0.1 mV, with the start-up
released (kick at 1.5 mV), and it matches a good sample:

.. list-table::
   :header-rows: 1

   * - at 1.15 V
     - PB (V)
     - NB (V)
     - supply, 631 / 721 / 919 plates (mA)
   * - sample 6, ramp
     - 0.6221
     - 0.3787
     - 3.079 / 3.110 / 3.155
   * - sample 5, ramp
     - 0.6198
     - 0.3812
     - 2.945 / 3.256 / 3.197
   * - sample 5, operating point
     - 0.6198
     - 0.3812
     - 2.942 / 3.253 / 3.194

Cause: numerical. The circuit has its normal operating point there, but Newton from zero never
converges on this circuit with its self-biased reference, so every operating point of the bench
comes from gmin or source stepping, and sample 6 at 1.15 V defeated both.

Fix: the open loops of the loop, tempco and trim benches get nodesets near the typical operating
point on the bias, IN1, OUT1, IN2 and OUT2 of each loop. A nodeset only seeds the first
iterations. The solution is then iterated to the usual tolerances without it, so it cannot move
the operating point or any figure taken from it. With the nodesets, the operating points of
sample 6 at 1.20 and 1.25 V agree with those found without them to eight digits, and the one at
1.15 V agrees with the ramp (PB 0.6222 V, NB 0.3787 V, supply currents within 0.1%, the rest being
SNS still charging through C_B at the end of the ramp). The resized NB mirrors changed the draws,
and in the present netlist all ten samples converge even without nodesets, sample 10 only through
source stepping. With the nodesets its operating points come from gmin stepping and agree with
the earlier ones to eight digits.

SNS driven out of the supply by the sensor bias
-----------------------------------------------

A step of the 44 V sensor bias in 10 us, through R_B = 1 Mohm and C_B = 1 nF, drove SNS to 21.9 V
with the chip powered, and SNS was still at 20.2 V 200 us later. This is the powered half of the
``clamp`` bench at typ with the clamp block taken out, run over its first 200 us.

Cause: on chip only R_SNS (0.97 Mohm) holds SNS, so the current of R_B charges SNS until R_B and
R_SNS share the 44 V.

Fix: a Schottky cell of the kit from SNS to each rail (see "SNS clamp"). SNS now stays within
0.43 V of the rails at every corner, powered or not, and the clamp adds 4 fF. It returns within
10 mV of VCM in 11 to 15 ms, a time set by (R_B + R_SNS) C_B that the clamp does not change much.

Oscillation with SNS open
-------------------------

With nothing at SNS but the 0.5 pF pin (``open_sns`` bench), the loop oscillates at every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - OUT (Vpp)
     - SNS (Vpp)
     - frequency (MHz)
   * - typ
     - 1.02
     - 0.35
     - 17.3
   * - slow
     - 0.85
     - 0.33
     - 14.0
   * - slow_cold
     - 0.87
     - 0.33
     - 13.5
   * - fast
     - 1.15
     - 0.36
     - 21.9

Cause: without the sensor's C0 (6.6 pF), SNS carries only the pin, the divider and the clamp,
so the drive through R_DRV and C_S reaches IN1 with little loss, and the RC network alone gives a
zero of loop phase. An AC run of the open loop at typ (code 12, opened at IN1 by double injection)
puts it at 28.3 MHz with a gain of 4.3, against the 5.8 to 6.6 near 33 MHz that review case 22
estimated. At 17 MHz the small-signal loop still leads by 37 deg, and the clipped stages take
that much lag in large signal, as in the first failure above.

Not mended: the loop is not changed for this case, and the ``open_sns`` row is pending. Every
frequency above lies outside the counting window of 40 to 46 MHz that the datasheet is to state,
so the counter will reject it.

Zero moving with the regulation at fast
---------------------------------------

The first start-up runs of the steered drive at every corner (one ngspice run a sensor, 150 steps
a period) put the settled frequency 240 to 290 ppm below the AC zero of the start-up state at
fast, against 126 ppm at typ and about 60 ppm at slow_cold. AC runs with CTRL held by a source
(scratch decks, schematic stage, 721 plates, code 10) moved the zero by -380 ppm at fast between
CTRL at 0 and 0.3 V. A 12 uA bleed through the mirror, which held its pole above 1 GHz, mended
typ (-61 ppm) but not fast (-420 ppm), and cost a fifth of the excess gain through the bleed
devices' output conductance. More lag at the drive's input (30 kohm) cut the move at fast to -270
ppm but took the zero at typ down to -945 ppm, against the 1000 ppm row.

Cause: at start-up xm_out sat in triode, with SNS (the mirror's diode voltage, 0.43 to 0.50 V)
above its source, so the drive loaded the tank with a conductance that fell away as the
regulation steered the current off. With the loop's residual lead at fast (bcs passives), a
change of the tank's loaded Q moves the zero.

Fix (attempt 1 on the ``zero_offset`` row): steering devices of 2 um instead of 4 um (more Vsg,
so more drain headroom) and a mirror of 4 um instead of 2 um (SNS 60 mV lower). The held-CTRL
runs then move the zero by -254 ppm at fast and -82 ppm at typ, with the excess gain within 2% of
the trim sweep's. Steering devices of 1 um moved it by only -185 ppm at fast but cost 16% of the
excess gain, and the trim would then have needed codes whose other-zero gain passes 0.5 at typ.

Benches timed out in the sign-off run
-------------------------------------

The first ``.ci/run`` of the amplitude-regulated loop (clean clone, 8 cores) ran the start-up
bench at four corners, three ngspice runs each, beside the AC benches, and the machine carried
about twice as many runs as cores. The tempco and stage_pm benches at typ, slow and slow_cold
and the loop bench at slow_cold passed signoff's default 30 minutes a run and were stopped, so
that run could not sign off. Every long bench now has ``minutes = 100``, and the start-up
command allows 90 minutes a run. The sign-off was not run again in this session.

Benches killed for memory
-------------------------

In the same run the tempco and stage_pm benches at typ and one mismatch sample of the loop bench
ended with exit code -9: the kernel stopped ngspice runs of 5.6 to 7.8 GB for lack of memory,
because these decks kept every AC plot of their sweep. They now free the plots after each step.
The open-SNS bench measured its frequency over 20 periods from 12 us, which a slower oscillation
of the new loop does not reach before 14 us; it now takes 10.

Operating points lost at slow_cold
----------------------------------

The next sign-off run (after the two fixes above) still gave no excess gain, spurious gain or
pushing at slow_cold, no tempco at slow and slow_cold, and no stage phase margin at slow_cold.
The loop and tempco decks ended in ngspice's transient operating point ("timestep too small"),
and stage_pm passed its 100 minutes.

Cause: every ``ac`` in a deck solves its own operating point from scratch. The first one of the
loop bench at slow_cold only converged through source stepping, and the later ones failed. SNS
is set only by the balance of the drive's two halves, and the drive and the amplitude loop had
no nodesets. In stage_pm some trim codes failed Newton too, and gmin stepping then took about a
minute before failing, before source stepping found the point in seconds. That bench solved 128
operating points a corner.

Fix: nodesets for the drive and the amplitude loop in the open-loop circuit and in stage_pm,
``.options gminsteps=0`` there (straight to source stepping, which found the same point to
within 1e-9 of the records at code 4), and stage_pm drives its two independent loops in the
same AC run, which halves its operating points. The loop and tempco scans were thinned where the
records show no loss: a zero found from every fourth point of the 4001-point scan moved by under
0.005 ppm, and the spurious gain from every fourth point of the wide and series scans was
unchanged. At slow_cold, stage_pm now takes 3.5 minutes and the loop bench 2.5 minutes (one
run each, ``signoff sim``).

Allan floor missed through the SNS clamp
----------------------------------------

The first model runs at typ gave an Allan estimate between 4.8 and 39 Hz, depending on how much
of CTRL's noise the amplitude loop takes back, and VCM carried 735 uV per root Hz at 1 Hz where
the Flicker estimate note had 13.7 uV. Once the model measured the amplitude loop (a probe step
in its transient) and counted SNS as a bias node, the estimate became 31.8 Hz against the 10 Hz
row (``model`` bench at typ, commit 8c36c04), 99% of it from SNS.

Cause: the low-side clamp cell (schottky_nbl1, anode on VSS) has its cathode on SNS. The kit's
model of that cell gives a flicker current of about 150 nA per root Hz at 1 Hz from a
reverse-biased cathode to the substrate, and SNS sees about 190 kohm at low frequency (the
0.97 Mohm return against the drive's output conductance), so SNS wanders by 28 mV per root Hz at
1 Hz. VCM picks up part of it through the return. With the kit's Schottky flicker factor at zero
SNS fell to 0.58 mV per root Hz. The high-side cell, cathode on VDD, is quiet.

Fix (attempt 2): the low side is now a grounded-gate NMOS (sg13_lv_nmos, 6 um by 0.5 um, drain on
SNS), see "SNS clamp". An off MOSFET carries almost no channel current, so its flicker is small:
lone-device ``.noise`` runs into 190 kohm gave 30.6 mV per root Hz at 1 Hz for the low schottky
cell, 0.41 uV for the high one and 5 nV for the NMOS at tt and 27 C, and 0.98 uV for the NMOS at
ff and 70 C with its 30 nA of leakage. In the ``model`` bench at slow_cold, the worst corner of
attempt 1, SNS fell to 580 uV per root Hz and the estimate to 6.87 Hz (signoff sim, the clamp cell of
9fd0c29 on 086c33c, gain stage extracted). The DC servo of SNS was drafted and reviewed on a branch; it is not built
in, since it added 3.2 uS and 14 fF at SNS and 11.5 uW.

Model frequency corrected with the wrong step
---------------------------------------------

A model run at fast gave an agreement of 697 ppm, where the start-up bench's own transient at
the same corner sat within 32 ppm of the model's zero. The model read the transient's step from
the start-up template after its simulation, and the template had changed from 298 ps to 447 ps
while that run went on, so its 298 ps record was corrected for 447 ps. Corrected with the step it
ran at, the same record gives 44.683860 MHz, the figure of the start-up deck at fast at 75 and
150 steps a period, and an agreement of 32 ppm.

Fix: the model takes the step from the tran line of the deck that it ran (``startup.step_of``), with a
test.

Stored trim one code short
--------------------------

Once the model picked the trim setting itself, it took one code more than the stored include for
every sensor at typ (``model`` bench, commit d355a2f). The stored codes 9, 10 and 11 gave 5.18 to
5.45 of open-loop gain against the trim target of 5.5.

Cause: ``make trim`` last ran at ac33bc4. The drawn gain stage and the changes to the loop since
then lowered the loop gain at each code, and nothing compared the stored include with the rule.

``make trim`` was run again at 440d153 and wrote codes 10, 11 and 12 (DIVSEL 0), the model's
pick. The trim sweep gave 5.722, 6.014 and 5.970 there, and the model 5.723, 6.014 and 5.971.
With those codes the ``loop`` bench met every row at typ, slow_cold and fast (excess gain 5.13 at
fast against 4.61 with the stored codes), but the ``startup`` bench at fast put the 631-plate
transient 302.2 ppm below its AC zero, over the 300 ppm of ``zero_offset`` (293.0 ppm with the
stored codes; ``signoff sim`` at 440d153 with the new include). The higher code moved the AC
zero down by 37 ppm and the settled transient by 45 ppm.

Not mended: the include is back at codes 9, 10 and 11, and the conflict between the trim target
and the zero offset at fast stands in ``signoff/pending``. The model bench prints
``trim_pick_differs`` at every corner, so the stale trim shows in every sign-off run.

Since the STEER change the include holds the rule's own pick again (``make trim`` at 0277c9f,
codes 11, 11 and 12). The zero offset at fast is then 325.6 ppm on 631 plates, and that row stands
in ``signoff/pending``.

Start-up share lost at hot and low supply
-----------------------------------------

The loop bench gave an excess gain of 3.47 to 3.67 at fast moved to 1.08 V and 70 C, and 6.32 at
slow_cold, a factor of 1.9 over the box with codes 9, 10 and 11. Scratch AC runs of the drive
and bias alone (schematics, CTRL held at 0.04 V as at rest, SNS held for AC by 1 F) showed where
most of it came from. The share of the pair's signal current that reaches SNS was 0.68 at typ,
0.84 at slow_cold and 0.57 at fast, 1.08 V and 70 C.

Cause: the steering devices carry 24 uA in 2 um, so their overdrive is of the same size as STEER
less CTRL at rest. STEER was a diode-connected NMOS at 0.5 uA, about 0.19 V, which falls with
temperature and with fast transistors, while the PMOS overdrive rises with temperature (review
case 26).

Fix: STEER is now 5 uA from PB across rppd. The bias current rises with temperature as the
steering devices' overdrive does, and the share at rest stays between 0.59 and 0.71 over the
seven corners of the loop bench (same scratch runs).

STEER resistor too large (attempt 1)
------------------------------------

With 52 kohm (0.27 V at typ, commit 4207f79) the share at rest was 0.78 to 0.86 and the loop bench
gave 5.20 to 6.69 at codes 9, 10 and 11 over typ, slow, slow_cold, fast, fast at 1.08 V and 70 C,
ss_bcs and ff_wcs (``--samples 0``). The hot end then lost the pair's drain headroom. With the
current dumped (CTRL at 0.7 V in the scratch runs) the pair kept only 30 mV at fast, 1.08 V and
70 C and 43 mV at slow, against 140 and 100 mV with the diode, because the resistor's voltage
rises with the bias current. The higher share also lifted typ as much as the weak corners, so fast
at 1.08 V and 70 C stayed at 0.82 of typ. 41 kohm gave 0.84 of typ (4.75 against 5.63 for 631
plates, not committed).

Fix: 31 kohm, 0.17 V at typ against 0.19 V for the diode, which keeps the headroom of the old
bias at typ and gives 0.86 of typ at the hot, low corner. The lower start-up gain is taken back
by the trim code: with the codes that ``make trim`` then picked (11, 11 and 12) the loop bench
gives 4.89 to 6.00 over the seven corners, a factor of 1.23 (commit 0277c9f, ``--samples 0``).

Stage phase with the passives (not done)
----------------------------------------

Over the seven corners the loop's phase at fp still moves by about 15 deg from bcs to wcs
passives. Read from the loop bench records of attempt 1 with a phase added to the whole loop, the
excess gain is highest with no added phase at typ, with 15 deg of added lag at the bcs corners and
with 10 to 15 deg of added lead at the wcs corners, and those corners lose 2 to 4% against their
best. The high-pass (32 deg of lead), the drive's low-pass (17 deg of lag) and the two stages
(about -3.7 deg each) all scale with an absolute RC product.

Scratch AC runs of one schematic stage at code 10, loaded by the high-pass and a second stage,
gave a stage phase at 44.7 MHz of -3.7 deg at typ, -1.2 deg with bcs passives and -6.2 deg with
wcs passives, and under 0.2 deg between ss and ff transistors. With the four upper tap capacitors
1.5 times larger in area the spread fell from 5.0 to 2.1 deg, but the stage gain at fp fell from
6.66 to 5.05. The gain at the other zero of loop phase near 8 MHz is set by the resistive string,
so two such stages would raise it against the excess gain by about 1.7, past ``spurious_gain_typ``.
Larger lower capacitors did the opposite (gain 7.76, spread 6.9 deg). The high-pass cannot move to
a lower corner for the same reason, so the tap dividers keep the string's ratio.

Drive output conductance at the hot, low corner
-----------------------------------------------

The lowest excess gain over the box is at fast, 1.08 V and 70 C, at 0.86 of typ with the same code.
The same scratch runs gave the drive's output conductance at SNS at 44.8 MHz as 25 uS at typ,
18.5 uS at slow_cold and 34.5 uS at fast, 1.08 V and 70 C, where xm_out works in triode at
start-up. The tank is about 9 kohm at the zero (the budget bench's drive and sensor term at typ
over the drive's transconductance), so we estimate that the extra 9.5 uS costs the hot, low corner
about 8% of gain against typ. STEER does not change it. The output conductance belongs to the drive's
steering and mirror section, whose change between start-up and regulation is being reworked with
the DC servo of SNS.

Amplitude setpoint spread by mismatch
-------------------------------------

The amplitude loop settles where the detector's mean current, mirrored, equals the 1.6 uA sink
plus CTRL over 150 kohm. In the first level block every device of that balance was small: the
feed at 0.2 by 0.5 um, the detector pair and the PMOS mirror at 1 by 1 um. With the kit's
mismatch figures (3.9 mV um for the NMOS threshold, 2.2 mV um for the PMOS) the detector pair
alone spreads its current by about 15% (1 sigma), because a weak-inversion device turns each
millivolt into nearly 3% of current. At slow, OUT2 already leaves a trough of about 0.05 V at
0.62 Vpp, so a 3-sigma die clips stage 2 again, and at ff_wcs a 3-sigma die reaches the 0.3 Vpp
output row.

We measured the setpoint with the level block and the bias alone, OUT2 replaced by a sine whose
amplitude ramps from 0.2 to 0.9 Vpp over 40 us, and read the amplitude at which the mean of CTRL
passes 0.30 V (scratch decks at typ, 12 seeds of the kit's mismatch models each):

.. list-table::
   :header-rows: 1

   * - level block
     - mean (Vpp)
     - sigma
   * - first cut
     - 0.537
     - 4.6%
   * - sized for matching
     - 0.531
     - 1.1%

Fix: the detector pair is 4 by 4 um (W/L still 1, so it stays in weak inversion at 0.6 uA),
the PMOS mirror 3 by 3 um in strong inversion, the sink 2.6 by 4 um and the feed 1.2 by 2.5 um.
The larger detector gate (about 85 fF) took a fifth of the signal off its gate and raised the
setpoint by 15%, so the coupling capacitor went from 294 to 433 fF and the feed from 0.5 to
0.6 uA, which brings the setpoint back within 2% of the first cut's.

In the whole loop (start-up bench, 721 plates, 5 samples at commit 503a5f4, ``doc/mismatch.rst``)
OUT2 settles at 0.591 to 0.607 Vpp at slow (sigma 1.1%), with its trough at 0.066 V or more, and
at 0.428 to 0.455 Vpp at ff_wcs, where OUT stays at 0.389 Vpp or more. The loop bench's samples
for that table were 20 at typ and fast and 10 at slow_cold, fewer than the 30 of ``make
mismatch``, because of the time they take (about two minutes a sample on one core).

Overshoot read from a blip during the supply ramp
-------------------------------------------------

The start-up bench printed the largest envelope over the settled one as ``overshoot_pct``, 65.6%
at typ. That peak was a 0.83 Vpp blip at OUT about 0.8 us into the supply ramp, before the
oscillation grows, while the envelope itself overshot by about 20% near 3.6 us. The figure said
nothing of the amplitude loop.

Fix: ``envelope_overshoot_pct`` takes the peak after the envelope's last rise through half of its
settled value, and has its own row (``envelope_overshoot``, 20%). The old figure was dropped.

Amplitude loop ringing at ff_wcs
--------------------------------

At ff transistors with wcs passives the envelope grows only from about 3 us, overshoots by
about 30% and rings down until 9 us, so the start-up bench gave no figure (see the Corner
crossings note). At typ it overshot by 19.6% and settled in 5.07 us (``startup`` on 721 plates,
commit 3656158).

Cause: the loop is proportional, with the envelope of the tank as its integrator, and its one
pole (150 kohm and 2 pF, 0.3 us) sat near the crossover, which left about 40 deg of phase
margin. The wcs passives lengthen that pole further.

Fix: the load capacitor went from 2 pF to 0.5 pF, a 75 ns pole, with the 25 ns ripple filter
unchanged. The start-up bench on 721 plates (``signoff sim`` with ``HIMSA_PLATES=721``, commit
08f8ec9, slow_cold at 81e292e with the same cells) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - settling (us)
     - envelope overshoot (%)
     - OUT (Vpp)
     - OUT2 (Vpp)
     - OUT2 trough (V)
     - zero offset (ppm)
   * - typ
     - 4.15
     - 7.8
     - 0.503
     - 0.554
     - 0.127
     - 165.3
   * - slow
     - 4.91
     - 7.1
     - 0.549
     - 0.604
     - 0.075
     - 88.4
   * - slow_cold
     - 5.16
     - 17.3
     - 0.416
     - 0.457
     - 0.137
     - 73.6
   * - fast
     - 3.68
     - 2.3
     - 0.489
     - 0.541
     - 0.169
     - 287.7
   * - ff_wcs
     - 5.81
     - 13.0
     - 0.402
     - 0.442
     - 0.179
     - 74.3

The 631 and 919 plate sensors were not run with this change. The stage_pm bench at slow_cold,
where the larger detector adds an estimated 60 fF to OUT2, gave 58.2 deg against 55 (58.6 deg in the CI
run of 3dac41f). The model bench at typ (``signoff sim``, commit 4297cd2) gave a model agreement
of 54.2 ppm and an Allan estimate of 4.56 Hz, against 46.5 ppm and 3.80 Hz in that CI run. It was
not run at the other corners.

Mirror in triode behind its first cascode bias
-----------------------------------------------

The first cascode gate of the drive's mirror came from an NMOS diode of 0.3 um by 3 um fed with
0.5 uA from PB. It sat at 0.40 V, and DC runs of the drive alone with SNS held at 0.30 V
(scratch deck, every corner) put both mirror drains at 0 to 15 mV, deep in triode.

Cause: a long, narrow diode in weak inversion sits near its threshold, not at the threshold plus
the cascode's and the mirror's saturation voltages.

Fix: 0.15 um by 12 um, which puts the gate at 0.70 V at typ, 0.65 V at slow_cold and 0.68 V at
fast, and leaves the mirror 0.15 V at start-up. It still tracks poorly: 0.84 V at ff, 1.08 V and
70 C. Shorter diodes fed with 2.5 uA tracked worse (0.15 um by 0.13 um left the mirror 30 to
55 mV at start-up).

Correction that followed the share
----------------------------------

With the mirror cascoded on both sides, the ``servo`` bench's deck (scratch copy of 5595f18 with
the tail change below and the correction currents printed, typ, 721 plates) still needed 1.12 uA of correction at start-up and
0.10 uA at regulation, a move of about 1 uA that the servo had to make while the amplitude loop
took over.

Cause: the left half's steering device drains into the mirror's diode (0.42 V at start-up) and
the right half's into SNS (0.30 V). At L 0.13 the drain voltage moves each half's share, so at a
large share the left half keeps less of its current.

Fix: a third steering branch of 1.2 uA at the steering's current density carries the same share
into the diode. The move fell to 0.04 uA at typ. With the bleed below it is 0.35 uA at typ,
0.36 uA at slow and 0.22 uA at fast, but 1.38 uA at slow_cold (SNS servo note).

Servo phase margin at fast
--------------------------

The first integrating servo (34 pF, error amplifier tail of 0.15 um by 12 um from PB) gave a
phase margin of 41 to 45 deg with CTRL held at 0.40 V at fast (``servo`` bench's deck, scratch
run), at a crossover of 20 kHz, against 66 deg at typ. The tail's current rises about 2.5-fold
from slow_cold to fast. A tail of L 30 um brought it to 61 deg at fast. This servo was replaced by the
one below.

SNS's DC lost during the start-up
---------------------------------

With that integrating servo the ``startup`` bench at fast (``signoff sim``, 721 and 919 plates,
5595f18) ended with SNS's DC at 0.13 V against a target of 0.33 V. TUNE had moved 32 mV, and
the zero offset (130 to 146 ppm) described a loop whose output cascode sat in triode.

Cause: SNS has no DC path but the servo, and at regulation about 1 Mohm (R_B through C_B, and the
drive). The correction needed at regulation differs from the start-up's by about 1 uA, which
pulled SNS down until the output cascode left saturation, while the error amplifier slewed at
0.5 mV/us (17 nA into 34 pF).

Fix: a PI servo. C_SENSE went from 2 pF to 0.2 pF (its pole from 82 kHz to 0.8 MHz), C_INT to
5 pF with 1.5 Mohm in series (a zero at 21 kHz) and the tail to L 10 um. The crossover now lies
between 10 and 200 kHz, and the same start-up bench (721 plates, working tree before 251e186,
without the bleed below) ended with SNS's DC 30 mV under its target at fast and 24 mV under it
at slow_cold.

Zero still moving with the regulation at fast
---------------------------------------------

The PI servo's start-up run at fast gave a zero offset of 256 ppm. AC runs of the open loop with
CTRL held (scratch decks, fast, 721 plates, schematic stage) moved the zero by -250 ppm between
CTRL at rest and 0.338 V, as much as before the servo.

Cause: the output conductance was not what moved the zero. The mirror's pole follows the left
share, and at a share of 0.1 (2.4 uA) it lies near 250 MHz, about 10 deg at fp on half of the
drive's signal. The cascode and the servo's devices added capacitance at the diode node.

Fix: 12 uA from PB through both mirror devices, fed below the cascodes, so the bleed sources
stay off SNS. The same runs moved the zero by -104 ppm with 6 uA into the diode node, -83 ppm
with 12 uA and -74 ppm with 12 uA below the cascodes, which was kept. At typ, with CTRL held at
0.345 V, the move is -28 ppm (251e186).

Cascode headroom at fast, hot and low supply
--------------------------------------------

The loop bench at fast moved to 1.08 V and 70 C gave an excess gain of 3.28 to 3.49
(``signoff sim loop --corner fast``, 986d71a), against 3.47 to 3.67 before the servo. DC runs of
the drive alone with SNS held at VDD/4 (0.27 V) put the output cascode's source at 0.27 V at
regulation, so the cascode sat in triode and the mirror's output conductance was back on SNS
(20 to 40 uS).

Cause: the cascode gate comes from a long NMOS diode whose voltage rises with temperature (0.84 V
there against 0.65 to 0.70 V cold), while the cascode's own gate-source voltage at the smallest
share falls.

Attempt: VSNS at 0.28 VDD, cascodes of 16 um, and the gate from a 4 um diode with 272 kohm of
rhigh above it (0.49 to 0.56 V). The crossing's start-up gain rose to 3.60 (AC scratch run), but
the mirror then sat in triode at start-up, where a few mV between its drains moves its current
by microamperes, and the servo's start-up correction rose to 1.6 uA at typ and 3.1 uA at slow,
beyond its range. It was not kept.

Fix (second attempt): the cascode gate from a diode of the cascodes' own length, 0.15/0.13 um at
7.5 uA from PB, so that its gate-source voltage follows theirs over temperature and process. In
operating points of the loop bench's deck (721 plates, start-up state, scratch runs of ed60191)
the gate sits at 0.58 to 0.71 V over the four corners and the crossing, the mirror's drains at
0.10 to 0.14 V, and the output cascode keeps 0.13 to 0.23 V of drain-source voltage (29 mV at the
crossing before). The loop bench at the crossing with the trim sweep's codes 9, 10 and 11 went
from 3.99 to 4.29 at worst (``signoff sim loop --corner fast --at vdd=1.08 --at temp=70
--samples 0``, before and after the change). A diode at 2.5 uA left the mirror in triode (20 to
60 mV) and the servo out of range, and one at 15 uA left the output cascode 70 mV at slow.

Servo range short of the mismatch
---------------------------------

The loop bench at typ with ten mismatch samples (``signoff sim loop --corner typ --samples 10``,
fe2467d) gave an excess gain of 3.88 at worst against the row of 4, where it gave 4.83 before the
servo. In 7 of the 30 loops SNS sat 58 to 158 mV from VSNS.

Cause: the correction spans -3 to +3 uA, sized for the drive's systematic error, while the
drive's mismatch at start-up (22 uA a side) is about 2.5 uA a sigma. Where the servo runs out of
range, SNS is held by nothing and drifts until the output cascode or xm_out leaves saturation.

Fix: the correction pair got a tail of 10 uA on each side with 33 kohm of rppd between its
sources, and the sink 10 uA, so the range is -10 to +10 uA while the degeneration keeps the
servo's gain near what the 3 uA pair gave. The same ten samples (dbc7a80) then gave 5.77 to 6.49,
with SNS at 0.281 to 0.311 V in all 30 loops.


Sign-off run of 9b4c728
-----------------------

The clean-clone ``.ci/run`` of 9b4c728, the first whole run with the SNS servo, the new STEER
bias, the resized level block and the trim sweep's codes 10, 10 and 11, failed the ``himsa``
specification on three benches. The loop bench met every row at every corner, with 4.63 at worst
over the ten mismatch samples at typ. These three are not mended yet:

- ``startup`` at slow_cold: the AC zero deck of 631 plates found no operating point ("Transient op
  failed, timestep too small", after a singular-matrix warning naming the servo's integrator node
  ``zero``), so every start-up row at slow_cold gave no value. The start-up bench at slow_cold
  had run on the servo's first correction (986d71a) and not since the cascode bias changed.
- ``model`` at slow: the model's own check that the NB step is rebuilt from the leaf nodes it
  moves stopped it (chain -10.8 ppm against -12.1 ppm), so the model rows gave no value at slow.
- ``bias_step`` at slow_cold: after the 1.5 V downward step SNS moved only 50 mV, but took
  1421 us to come back within 10 mV, against 200 us (40 us for the upward step). TUNE moved
  242 mV, so the servo works near the edge of its sourcing range there. This one is mended
  below ("Servo out of range after a downward bias step").

The zero deck had no nodesets, unlike the loop bench's open loop, and at slow_cold gmin stepping
stopped on the servo's integrator. It now carries the loop bench's nodesets and goes straight to
source stepping. The two decks of the failed run (631 and 721 plates at slow_cold), rerun by hand
with the nodesets, found their operating points in about 6 s and gave zeros of 44.6245 and
44.6393 MHz, 5 kHz under those at slow.

The NB check failed because NB also reaches the loop through the servo's 10 uA sink on the
drive's mirror node. The servo takes a change of that current up with SNS held, so the drive's
mirror moves without SNS showing it. Runs by hand of the failed run's step deck at slow showed it:
with the servo's sink held at the nominal NB, the NB step moved the zero by 1.1 ppm less, and
the rebuilt step came to 0.975 of it. TUNE is now a leaf node of the model, stepped by 0.1 uA
drawn from the mirror node, and the model bench on 277b28a gave a chain of 0.982 at slow and
0.983 at slow_cold (``signoff sim signoff/himsa.toml model --corner C``).

Servo out of range after a downward bias step
---------------------------------------------

In the sign-off run of 9b4c728 the ``bias_step`` bench took 1421 us at slow_cold and 450 us at
fast to bring SNS back within 10 mV after the downward step, against 200 us. TUNE rose to about
0.60 V and stayed there for about 1 ms while SNS sat 20 to 30 mV low. DC sweeps of a current
drawn from SNS in that bench's deck (scratch runs of ae6d31e, 721 plates, CTRL held at 0.35 V)
kept SNS within 10 mV of its own DC for no more than 0.5 uA at slow_cold and 0.75 uA at fast,
against 4.5 uA and more the other way.

Cause: the servo feeds SNS only by lowering the mirror's sink, which cannot go below zero, so it
can put no more into SNS than the right share. With CTRL at 0.35 V that share is 0.09 uA at
slow_cold, 0.80 uA at fast and 0.98 uA at typ. The correction also sat off centre. The sink
(8 um from NB) took 76 to 85% of a tail's current, so TUNE sat 50 to 120 mV above VSNS at
regulation, near the top of its swing. And the mirror copied up to 7% low at start-up, because
at L 0.13 the cascode's threshold falls as its drain voltage rises, and the diode side's cascode
drains at CORR, 0.1 to 0.2 V above SNS. The mirror's drain then sat 5 to 17 mV above the
output's, and the correction moved by 0.61 to 2.55 uA between start-up and regulation (SNS servo
note, "Correction between start-up and regulation").

Fix:

- 3 uA of the mirror's 12 uA bleed stands above the cascodes, one PB source into CORR and one
  into SNS, so the servo can put the right share and 3 uA more into SNS (2.3 uA at slow_cold).
- The output cascode went from 4 to 4.5 um. At 4 um it carried the 3 uA at start-up with a larger
  gate-source voltage, the mirror's drain fell by 9 mV at ff, 1.08 V and 70 C, and the loop bench
  there gave 4.45 at worst against 4.50 before (``signoff sim loop --corner fast``, the
  circuit of 8582d87 against ae6d31e).
- The diode-side cascode is 4.1 um, 9% narrower, which halves the difference between the
  mirror's drains.
- The share copy carries 2.4 uA instead of 1.2 uA.
- The servo's sink went to 10 um (10.7 uA at typ), one tail's worth, so TUNE sits between
  70 mV below and 10 mV above VSNS at regulation (CTRL at 0.30 to 0.40 V).

With these (31144c2) the ``bias_step`` bench gave 26.1 us at typ, 42.6 us at slow, 42.9 us at
slow_cold and 15.2 us at fast (``signoff sim signoff/himsa.toml bias_step --corner C --samples
0``), SNS holds at least 2.5 uA either way at regulation, and the correction moves by 0.85 uA at
most between start-up and regulation. The SNS servo note gives the tables.

Excess gain at fast, 1.08 V and 70 C
------------------------------------

The sign-off run of 9b4c728 gave an excess gain of 4.50 to 4.75 at fast moved to 1.08 V and 70 C,
against 5.56 to 5.99 at typ, a factor of 1.33 over the box. The loop bench of 277b28a, whose
circuit is that of 9b4c728, gave the same figures at fast and at the moved corner (``signoff sim
loop --corner fast --samples 0``). We split the loop into its blocks with scratch AC runs of that
bench's deck (both injections, 721 plates, code 10, the drive's output current read through a
0 V source at SNS), at the zero of loop phase:

.. list-table::
   :header-rows: 1

   * - corner
     - both stages
     - high-pass
     - drive (uS)
     - tank (kohm)
     - divider and loading
     - loop
   * - typ
     - 48.4
     - 0.731
     - 184
     - 11.21
     - 0.282
     - 5.66
   * - slow
     - 47.7
     - 0.781
     - 174
     - 10.74
     - 0.294
     - 5.60
   * - slow_cold
     - 49.7
     - 0.780
     - 156
     - 10.62
     - 0.295
     - 5.17
   * - fast
     - 48.9
     - 0.668
     - 198
     - 10.77
     - 0.270
     - 5.18
   * - fast, 1.32 V, 70 C
     - 47.4
     - 0.670
     - 224
     - 10.49
     - 0.269
     - 5.51
   * - fast, 1.08 V, 70 C
     - 46.0
     - 0.668
     - 191
     - 10.63
     - 0.263
     - 4.52
   * - ss, bcs, 1.08 V, 70 C
     - 47.8
     - 0.670
     - 193
     - 10.63
     - 0.268
     - 4.84
   * - ff, typ passives, 1.08 V, 70 C
     - 46.2
     - 0.730
     - 178
     - 11.17
     - 0.276
     - 5.10
   * - ff, wcs, 1.08 V, 70 C
     - 46.0
     - 0.779
     - 169
     - 10.74
     - 0.289
     - 5.15

The drive column is the current into SNS over the voltage at the pair, so it holds the drive's
output conductance. The moved corner loses against typ in four places of about 5% each: the stages
(their OTAs at hot and low supply), the high-pass less the drive's gain from the bias current (both
follow rppd), the divider with the stage-1 input (cmim at bcs against fixed MOS and wire
capacitance) and the tank (its phase at the zero is 158 deg against 176 deg at typ, so the RC lead
at bcs puts the zero further down the side of its curve). Between fast and the moved corner most of
the loss is the drive, whose transconductance with SNS held fell from 274 to 242 uS between 1.32 and
1.08 V at fast and 70 C. In operating points of the same deck the pair's tail lost 5% of its current
there and the pair's drain-source voltage (xm_inp) fell from 0.26 to 0.19 V, because the pair's
source follows VCM, a third of the supply, while the steering nodes sit a fixed Vsg above CTRL. The
drive's output conductance at SNS was 26 uS at the moved corner and 23 uS at 1.32 V. From the
devices' small-signal figures we estimate that about 20 uS of it comes through the mirror's output
cascode, whose devices stay as they are.

Attempts, each from the same scratch decks with the change alone (three sensors):

- Input pair of 16 um: 4.90 to 5.18 at the moved corner but 6.41 to 6.91 at typ, a factor of 1.41.
- Tail of 40 by 1 um: 4.48 to 4.72 at the moved corner and 5.80 to 6.22 at typ. The tail's own
  output conductance was not what the moved corner lacked.
- Steering devices of 4 by 0.26 um, for their output resistance: 4.66 to 4.95 at the moved corner
  and 5.87 to 6.35 at typ.
- Steering devices of 3 um: 4.92 to 5.20 at the moved corner and 5.91 to 6.37 at typ, but slow
  rose as much (5.95 to 6.45), a factor of 1.31 over the seven corners.
- The same with STEER across 27 kohm: 4.65 to 4.92 at the moved corner, 5.56 to 6.02 at slow and
  5.53 to 5.96 at typ, a factor of 1.29 between slow and the moved corner, with the lowest
  under 4.8.

Fix: steering devices of 3 um, which set the pair's drains 40 mV lower (0.24 V of drain-source
voltage at the moved corner) and leave xm_out 0.27 V above SNS there, STEER across 27 kohm, which
takes typ back to where it was, and about 5.5% more gain at every corner from the attenuator's
ratio: the series plate is 77.8 fF and the shunt plate 0.146 pF, with the same total, and the
low-pass resistor is 3% shorter so that its pole stays. The loop bench gave (``--samples 0``,
f91e245):

.. list-table::
   :header-rows: 1

   * - corner
     - before (9b4c728)
     - after (f91e245)
   * - typ
     - 5.56 to 5.99
     - 5.84 to 6.29
   * - slow
     - 5.47 to 5.92
     - 5.87 to 6.36
   * - slow_cold
     - 5.00 to 5.47
     - 5.24 to 5.73
   * - fast
     - 5.13 to 5.48
     - 5.32 to 5.68
   * - fast, 1.08 V, 70 C
     - 4.50 to 4.75
     - 4.91 to 5.19
   * - ss_bcs
     - 5.43 to 5.85 (scratch, 277b28a)
     - 5.77 to 6.19
   * - ff_wcs
     - 5.29 to 5.69 (scratch, 277b28a)
     - 5.49 to 5.92

The lowest is now 4.91 (919 plates at the moved corner) and the highest 6.36 (631 plates at
slow), a factor of 1.29. The crossings come from ``signoff/sweeps/himsa_crossings.toml``, the
rest from ``signoff/himsa.toml``.

Against the loop bench of 277b28a at the same corners, the zero of loop phase moved by -4.0 to
-4.6 ppm at typ, -0.6 to -1.0 ppm at fast and -3.3 to -3.8 ppm at the moved corner, so the stored
trim codes were left as they are and ``make trim`` was not run again. The gain at other zeros of
loop phase rose with the attenuator, at typ from 0.44 to 0.46 (631 plates, against 0.5), and it
is 0.56 at slow (against 0.8).

The start-up bench at fast on 721 plates gave a ``zero_offset`` of 85.3 ppm against 90.5 ppm
before, and a settling time of 3.39 us against 3.82 us (f91e245 and 277b28a). CTRL settles lower
(0.286 V against 0.325 V) and the settled output there fell from 0.480 to 0.449 Vpp. We take it
that the wider steering devices, with STEER lower, need less CTRL to turn the gain down, but this
was not run separately. At ff_wcs (the crossings' start-up bench, 721 plates) the settled output
fell from 0.417 to 0.393 Vpp against 0.3, the envelope's overshoot rose from 14.3 to 15.6% (against 20) and
``zero_offset`` from 11 to 20 ppm (277b28a and e0b592e, whose circuit is that of f91e245). The
start-up bench has not been run at the other corners. The ``stage_pm`` bench at fast gave 60.2 deg
at worst (f91e245), against 55.

What the moved corner still loses to the passives (the divider's cmim against the stage-1 input,
and the RC lead at bcs) is not mended here.

This change and the servo's range above were built side by side and then joined, with the share
copy's devices widened to 0.45 um so that they carry the 3 um steering devices' current per
square. On the joined circuit (adb3139, ``--samples 0``) the loop bench gave 5.92 to 6.37 at
typ, 5.94 to 6.42 at slow, 5.29 to 5.78 at slow_cold, 5.41 to 5.76 at fast, 4.96 to 5.23 at fast
at 1.08 V and 70 C, 5.82 to 6.24 at ss_bcs and 5.59 to 6.02 at ff_wcs, a factor of 1.29 from
4.96 to 6.42. The ``bias_step`` bench gave 42.8 us at slow_cold and 15.0 us at fast, and the
start-up bench at slow_cold met its rows on all three sensors (``zero_offset`` 52.5 ppm at worst,
output swing 0.342 V, envelope overshoot 16.5%).

Mismatch at fast
----------------

The mismatch samples of adb3139 (``doc/mismatch.rst``, 30 samples of the loop bench at each corner,
seed 0) meet the aim of the least sensor's mean less three sigma at 4 or more at typ (4.52) and
slow_cold (4.38), but not at fast (3.54, sigma 0.47). Two samples fall under 4: sample 16 with
3.34 on 919 plates and sample 4 with 3.85 on 721 plates. In the loop of 3.34, SNS sat at 0.358 V
against its target of 0.330 V, where the servo otherwise holds it within a few mV. That points to
the servo running out of range in that loop (TUNE was not read in these runs), and the excess gain
falls as SNS rises. The servo's range is set by TUNE's swing rather than by the correction pair
(SNS servo note). This is not mended yet. The samples of 277b28a, before the drive's steering and the servo's range changed, gave
3.31 at fast with 3.64 at worst.

Stage 2 phase margin at ss with bcs passives
--------------------------------------------

At ss transistors with bcs passives, 1.08 V and 0 C, a point inside the box that no sign-off
corner takes, stage 2 had 54.25 deg of phase margin at DIVSEL 1, code 1, against 55 (stage_pm
bench with the extracted stage, ``scripts/crossing.sh stage_pm ss_bcs_cold_low`` on fb40861).
Codes 0 to 2 missed at both DIVSEL settings, and stage 1 kept 66.9 deg. The same point gave
58.3 deg at the slow_cold sign-off corner, which differs only in its wcs passives.

Cause: the crossover of each stage's loop is the input pair's gm over the cmim Miller
capacitor, so it is highest where the cmim sits at its small end and the beta multiplier's rppd
gives the most current. The output pole, set by the second stage's gm at the low supply on a cold
die, does not follow. Scratch runs of the stage_pm deck cut down to stage 2 (schematic, DIVSEL 0,
codes 0 to 3 and 10) over the 60 points of tt, ss, ff, sf and fs against typ, bcs and wcs passives, at 1.08
and 1.32 V and at 0 and 70 C gave 55.05 deg at worst, at this point, and 57.2 deg next, at ss
with typ passives. The low codes feed back the largest share of OUT, so their loops are the
widest.

Fix: the second stage runs at 1.4 times its former current, at the same current densities
(xm_load 112 um, xm_cs 100.8 um), which raises the output pole and leaves the crossover within
3% of where it was. At this point and code 1 the scratch runs gave 57.9, 59.3 and 60.2 deg at
1.25, 1.4 and 1.5 times the current. A Miller capacitor 15% or 28% larger gave 57.3 and 58.9 deg,
but it lowered the crossover to 282 and 265 MHz from 305, and with it each stage's loop gain and
phase at fp, so it was not taken.

On the circuit of bdf89e6 the stage_pm bench at this point gave 58.7 deg for stage 2 and 69.5 deg
for stage 1, and the 60-point scratch runs with the extracted stage gave 58.7 deg at worst and
60.6 deg next. The loop bench at fast, 1.08 V and 70 C gave an excess gain of 5.03 to 5.31,
against 4.96 to 5.23 on adb3139. The crossings configuration keeps the point as its corner
ss_bcs_cold_low.

In the CI run of 2f38420 (the same circuit) the power at typ is 4.77 mW against 3.96 mW on
adb3139, the least ``stage_pm`` margin at the sign-off corners 62.3 deg against 58.3 (both at
slow_cold), and the least ``stage_alone`` margin 71.8 deg against 69.4. The listed misses moved
by less than a tenth: supply pushing is 373 to 501 ppm/V against 358 to 464 (7.9% up at
slow_cold), the Allan estimate 4.28 to 7.36 Hz against 4.18 to 7.08, and the output with SNS open
0.89 V at fast against 0.87.
