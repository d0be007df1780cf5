Model
=====

The model takes the loop apart into its blocks, multiplies their transfers back together and
solves the product for the frequency and gain at which the loop oscillates. The same solve at a
stepped bias gives each bias node's frequency sensitivity, and the bias nodes' own noise through
those sensitivities gives the Allan deviation. From the blocks that a trim setting changes it
also forms the loop of every setting and picks the setting by the trim bench's rule. It is the
``model`` bench of
``signoff/himsa.toml`` (``python3 -m himsa.model``), run by signoff at each corner with the gain
stage extracted from its layout and every other block as its schematic. It writes no cache and
reads nothing that another bench made.

Equations
---------

The loop is opened at IN1 as in the loop bench, with every block's real load. In the
voltage-injection run each block's transfer is the ratio of its output to its input node:

.. list-table:: Block transfers
   :header-rows: 1

   * - block
     - transfer
   * - divider
     - v(RET)/v(SNS)
   * - stage 1
     - v(OUT1)/v(FWD)
   * - high-pass
     - v(IN2)/v(OUT1)
   * - stage 2
     - v(OUT2)/v(IN2)
   * - drive
     - v(SNS)/v(OUT2), which holds the sensor and its fixture

The loop is their product, T(f). The Barkhausen solve takes the falling zero of its phase
nearest 44.7 MHz as the oscillation frequency f0, and \|T(f0)\| as the excess gain. Phase is
interpolated linearly and magnitude logarithmically between scan points, which are 2 kHz
(45 ppm) apart over 44.3 to 45.1 MHz.

A bias node's sensitivity s is the shift of f0 in ppm over the node's own move in mV. Each
node with a reference current loses 1% of it to VSS, SNS loses 5 nA, and CTRL is raised by
1 mV. A step moves other nodes too (CTRL and VCM both move SNS), so the sensitivities of the leaf
nodes (PB, VCM, each stage's tail_bias and load_bias, CTRL and SNS) come from solving all steps
at once. The same steps give the excess gain's move g in percent per mV.

SNS counts as a bias node because its DC sets the drive's output devices and the clamp, and it
has the highest DC resistance on the chip (about 190 kohm, the 0.97 Mohm return against the
drive's output conductance).

The amplitude loop holds the oscillation, so a node that moves the small-signal gain makes CTRL
move back. The model measures how far in its own transient. Once the loop has settled (11 us),
a bench current of 0.2 uA steps into the level filter node, as a current noise of the level
block would. With the loop open it would move CTRL by dV_free (from the operating point). In
the transient CTRL moves by dV_closed, and the suppression is 1 + L = dV_free / dV_closed. The
frequency shift over dV_free is CTRL's own weight, so it holds whatever the amplitude change
does to the frequency as well. A move smaller than the settled spans' own drift is taken at that
drift, so both figures are bounds rather than zero.

The frequency noise is then

- S_y(f) = sum over the nodes of w_i w_j S_ij(f), taken as the ``.noise`` of one node that a
  noiseless behavioural source sets to the sum of w_i v_i, so that the correlation between the
  nodes is kept,
- with w_i = s_i - (L / (1 + L)) s_CTRL g_i / g_CTRL for every leaf node but CTRL, and CTRL's own
  weight from the probe step,
- S_y fitted to ``h0 + h_-1/f`` over 0.1 to 100 Hz by least squares on the relative error (the fit
  must stay within 25% of every point),
- ``sigma_y(tau) = sqrt(h0/(2 tau) + 2 ln2 h_-1)``, and the floor is the largest f0 sigma_y over
  tau from 0.1 to 10 s.

The bench also prints the two limits, free (L = 0, CTRL keeps its open-loop noise) and slaved
(L infinite), and the sum without CTRL. A loop that clips instead of regulating shows a
suppression near 1, and then gives nothing back.

NB reaches the loop through the stage mirrors, the level block and the servo's sink, so it is
left out of the sum, as in the Phase budget note. The servo's sink is the reason TUNE is a leaf
node: a current into the drive's mirror node is taken up by the servo with SNS held, so SNS does
not carry it, and TUNE does. TUNE is stepped by a bench current of 0.1 uA (1% of the sink) drawn
from the mirror node. The bench checks the leaf set on every run: the NB step rebuilt from the
moves it causes at the leaf nodes must give the NB step itself within 10%. Without TUNE, the
sign-off run of 9b4c728 rebuilt it to 0.89 at slow and stopped. With TUNE, the model bench at slow
(``signoff sim signoff/himsa.toml model --corner slow``, on the working tree of ae6d31e with the
TUNE leaf) gave 0.982.

What is simulated
-----------------

Every run makes these simulations, one after the other:

.. list-table:: Simulations of one run
   :header-rows: 1

   * - deck
     - loops
     - content
   * - transient
     - 721 plates
     - the start-up bench's own deck (50 steps a period, KLU) run on to 16 us, with CTRL saved
       and the 0.2 uA probe step at 11 us
   * - operating
     - all three
     - operating point with the level filter node held, and again 1 mV above it
   * - loops
     - all three
     - voltage and current injection, 401 points
   * - steps
     - 721 plates
     - nominal and each of the nine bias steps, voltage injection only
   * - noise
     - 721 plates
     - ``.noise`` at every bias node and at four sums, 0.1 Hz to 1 kHz, and the 4kTR checks
   * - trim, a deck a loop
     - each alone
     - the settings that the trim pick needs, in the start-up state (see "Trim pick")

The transient gives the settled frequency (zero crossings over the 3 us before the probe step,
corrected for the trapezoidal step) and the mean of CTRL over the same span, and again over the
last 3 us after the step. Each settled envelope must be flat within 2%. The agreement figure is
the model's f0 at 721 plates against the frequency before the step.

The operating point seeds every later deck with a ``.nodeset`` of every node, because each
``op`` after an ``alter`` starts from scratch.

The regulated state
-------------------

The model solves the loop as it runs once the amplitude loop has settled. A bench voltage
source holds the level block's filter node (``developed``) at the mean CTRL of the transient,
which puts CTRL at the same level because no DC current flows in the filter resistor. Every
later deck replaces that source with the current it drew, so the node carries the same
operating point while CTRL stays free and keeps its own noise. The current source has no noise
and belongs to the bench, and no cell is changed. The transient's level is used for all three
sensors.

The three sensors share their electronics, so a bias step moves the loop phase the same way
for each, and their sensitivities differ only by their phase slopes. 631 plates have the slope
of 721 plates and 919 plates a 4% steeper one, so the noise is simulated on 721 plates alone.

CTRL and the amplitude loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A small-signal run cannot close the amplitude loop, because the loop runs through the envelope
of the oscillation. The probe step measures it instead. At typ the 0.2 uA probe would move CTRL
by 27.6 mV with the loop open and moved it by 0.62 mV in the transient, a suppression of 45,
while OUT fell by 4.7% and the frequency rose by 1.7 ppm. CTRL's own noise therefore reaches the
frequency with 0.063 ppm per mV of open-loop CTRL, where a step of CTRL alone gives -3.97 ppm
per mV. The frequency drifted by up to 1.1 ppm within the settled spans, so this weight is known
only to within about a factor of two. It leaves CTRL under 0.5 Hz either way.

The first cut of this bench bracketed CTRL between a free limit (39 Hz at typ) and a slaved limit
(4.8 Hz) because it had no measure of the amplitude loop. The probe puts the loop much nearer
the slaved end (L/(1 + L) = 0.978).

Results at typ
--------------

Run: ``signoff sim signoff/himsa.toml model --corner typ --samples 0`` at commit 8c36c04 (tt,
1.2 V, 27 C, 721 plates for noise and agreement), 565 s of wall time. Every figure is from the
model, on the extracted gain stage and schematic blocks. That run had the first clamp, with a
Schottky cell on the low side, so its SNS noise and Allan floor below are those of that clamp
(see "SNS and the clamp"); the per-corner tables of the present circuit are under "The other
corners".

.. list-table:: Loop in the regulated state (CTRL at 0.3435 V)
   :header-rows: 1

   * - plates
     - f0, model (MHz)
     - excess gain, model
     - f0, double injection (MHz)
     - loading, magnitude
     - loading, phase (deg)
   * - 631
     - 44.64895
     - 1.117
     - 44.64829
     - 0.964
     - -0.44
   * - 721
     - 44.66223
     - 1.184
     - 44.66126
     - 0.945
     - -0.66
   * - 919
     - 44.68570
     - 1.137
     - 44.68500
     - 0.957
     - -0.49

Loading is the double-injection loop gain over the block product at f0. The bench prints the
worst of the three sensors as ``product_phase_error_deg`` and ``product_gain_error_pct``, which
own rows hold to 1.5 deg and 10% (worst over the four corners in the runs below: 0.89 deg and
7.2%, at slow). The block product
leaves out the divider driving the stage-1 input, which costs 0.4 to 0.7 deg and puts the
model's zero 15 to 22 ppm above that of double injection.

.. list-table:: Agreement with the transient, 721 plates
   :header-rows: 1

   * - figure
     - value
   * - transient, settled and corrected (MHz)
     - 44.66016
   * - model f0 (MHz)
     - 44.66223
   * - agreement (ppm), limit 300
     - 46.5
   * - settled OUT (Vpp)
     - 0.499
   * - CTRL, mean of the 3 us before the probe (V)
     - 0.3435

.. list-table:: Bias nodes, 721 plates, amplitude loop closed (estimate)
   :header-rows: 1

   * - node
     - noise at 1 Hz (uV per root Hz)
     - s (ppm per mV)
     - g (% per mV)
     - weight w (ppm per mV)
     - floor alone (Hz)
     - share (%)
   * - PB
     - 11.4
     - -5.37
     - -2.37
     - -0.448
     - 0.27
     - 0.01
   * - NB
     - 7.47
     - 16.2
     - 4.22
     - 16.2
     - 6.37
     - through the others
   * - VCM
     - 735
     - 0.766
     - 0.397
     - -0.056
     - 2.14
     - 0.40
   * - stage 1 tail_bias
     - 9.88
     - -3.17
     - -0.007
     - -3.16
     - 1.64
     - 0.23
   * - stage 1 load_bias
     - 30.8
     - -0.759
     - -0.009
     - -0.741
     - 1.20
     - 0.13
   * - stage 2 tail_bias
     - 9.88
     - -3.25
     - 0.003
     - -3.26
     - 1.69
     - 0.25
   * - stage 2 load_bias
     - 30.8
     - -0.376
     - 0.018
     - -0.413
     - 0.67
     - 0.04
   * - CTRL
     - 111
     - -3.97
     - -1.87
     - 0.063
     - 0.36
     - 0.01
   * - SNS
     - 28000
     - 0.174
     - 0.073
     - 0.023
     - 33.8
     - 98.9

.. list-table:: Allan floor, 721 plates (estimate)
   :header-rows: 1

   * - sum
     - ``h_-1``
     - floor (Hz)
   * - closed (allan_floor_hz), limit 10, stretch 3
     - 3.67e-13
     - 31.8
   * - free
     - 2.96e-11
     - 286
   * - slaved
     - 2.46e-13
     - 26.1
   * - CTRL left out
     - 2.94e-11
     - 285

Every sum fits a pure flicker spectrum (h0 = 0, within 10% of every point), so the floor is flat
in tau. A lone 10 kohm resistor and an rppd each gave 1.0000 of their 4kTR, and the NB chain
check gave 0.989.

The other corners
-----------------

The model at every corner, with each node's share, is in the generated tables below, from the
sign-off run that they name. Until the low-side clamp became an NMOS, the runs at slow,
slow_cold and fast (commits 4135d43 and 8e7e2e1) gave agreements of 79.5, 59.7 and 32.0 ppm
and Allan floors of 51.1, 80.0 and 7.6 Hz, with SNS's share 90 to 99.6%.

.. include:: noise_budget.rst

SNS and the clamp
-----------------

With the first clamp, SNS carried 28 mV per root Hz at 1 Hz, and the row was missed by it alone.
The low-side Schottky cell had its cathode on SNS, reverse-biased by about 0.31 V against the
substrate, and the kit's model of that cell holds a parasitic PNP whose flicker exponent is
0.53. At the femtoampere leakage of that junction it gives about 150 nA per root Hz at 1 Hz,
far more than its own current, and SNS turns it into a voltage across about 190 kohm. In a copy
of the noise deck with the kit's Schottky flicker factor set to zero, SNS fell to 0.58 mV per
root Hz and VCM from 735 to 15 uV per root Hz. A lone cell with its cathode on a stiff node (the
high-side cell, cathode on VDD) gave 2.2 pA per root Hz.

The low side is now a grounded-gate NMOS (SNS clamp note). In the model run at slow_cold with
it (``signoff sim``, the clamp cell of 9fd0c29 on 086c33c, 476 s of wall time), SNS carried
0.58 mV per root Hz, the agreement was 59.8 ppm and the Allan floor 6.87 Hz, led by the two
stage tails (30% and 32%) and SNS (22%).

At typ SNS moves the frequency by 0.17 ppm per mV, through the drive's output devices, but the
amplitude loop gives most of it back, because SNS moves the gain in nearly the ratio of CTRL.
The remaining 0.023 ppm per mV (run of 8c36c04) is a difference of two close figures and is
known only roughly.

Trim pick
---------

The trim bench (``make trim``) simulates the whole loop at all 32 settings (DIVSEL 0 and 1,
codes 0 to 15). The model simulates only what a setting changes and forms each setting's loop
from those blocks. It then picks with the trim bench's own rule (``post_trim.choose``): among the
settings whose spurious gain is at most 0.8, the one of least excess gain that reaches 5.5, with
DIVSEL 0 first, or else the one of most excess gain, flagged as short of the target. Like the
trim and loop benches, the loops are in the start-up state. Nothing is held and the level block
is at rest, so these excess gains are the open-loop figures near 5, not the regulated ones above.

With voltage injection at IN1, the loop of a setting is

    T = (Tv + eps) (G / G0) / (1 + eps Y / Y0)

.. list-table:: Terms of a setting's loop
   :header-rows: 1

   * - term
     - meaning
     - simulated at
   * - Tv
     - v(RET)/v(FWD), voltage injection
     - the setting's DIVSEL, chosen code
   * - eps
     - i_c (Tv - 1), where i_c is the series source's current with 1 A injected into RET. It is
       stage 1's input admittance over the admittance that the divider presents at RET.
     - the setting's DIVSEL, chosen code
   * - G
     - v(OUT2)/v(FWD), stage 1, the high-pass and stage 2
     - the setting's code, chosen DIVSEL
   * - Y
     - i(Vinj)/v(FWD), stage 1's input admittance
     - the setting's code, chosen DIVSEL
   * - G0, Y0
     - G and Y at the chosen code
     - the chosen setting

At the chosen code this is the double-injection formula rewritten, so (Tv + eps)/G0 is the
transfer from OUT2 to an unloaded RET through the drive, the sensor and the divider. A DIVSEL
changes that transfer and eps, and a code changes the stages and the load that stage 1's input
puts on the divider. The voltage-injection product alone would not do here. At the chosen
settings eps is 0.54 to 0.57 at 16 deg near fp, and Tv reads 42 to 45% above double injection
(7.84 against 5.45 at 721 plates). The stages see no sensor, so the code sweep runs on the
721-plate loop alone and the other two loops take their G and Y ratios from it.

The excess gain is \|T\| at the falling zero of loop phase nearest 44.7 MHz over the fine scan.
The spurious gain is the largest \|T\| at any other zero over the fine, series and wide scans,
the wide one leaving 42 to 45.2 MHz to the other two, as the trim bench takes it. The scans are
the trim bench's own: fine 44.2 to 45.2 MHz (401 points), series 42 to 44.2 MHz (221 points)
and wide 100 kHz to 2 GHz (50 a decade). G and Y are simulated over the wide scan only and
interpolated onto the other two, where they are smooth. At typ the spurious gain comes from a
zero near 8.5 MHz in the wide scan.

Each loop also runs one check setting by its own double injection: the other DIVSEL, four codes
below the chosen one (four above, below code 4). It needs every term of the formula, and for
631 and 919 plates the code sweep of another loop as well. The bench fails if the formula misses
the check setting's excess or spurious gain by more than 2%. The bench also fails if no setting
keeps the spurious gain within 0.8.

.. list-table:: Trim decks, one after the other after the noise deck
   :header-rows: 1

   * - loop
     - AC runs
   * - 721 plates
     - both injections at DIVSEL 0 and 1 with the chosen code over the three scans (12), both at
       the check setting (6), voltage injection at each code with the chosen DIVSEL over the
       wide scan (16)
   * - 631 and 919 plates
     - the same without the code sweep (18 each)

There is a deck a loop because an operating point of the three loops took several times as long
as three of one loop. Each AC run solves its own operating point, and that operating point
(about half a second of Newton iterations and device setup) is most of the run's cost. The
decks are seeded with ``.nodeset`` from the regulated operating point, less the nodes that differ at start-up (CTRL, SNS, the drive and the
level block, which keep the loop circuit's own nodesets), the nodes that the pins set and the
device-internal ones. CTRL is free in these decks, so every operating point is the start-up one.
The first cut (commit daf7eed) seeded each loop from its own start-up operating point in an extra
deck and ran the code sweep on every loop. It took 138 s and gave the same excess gains to four
digits, and spurious gains within 0.06% (the G and Y of the 721-plate loop at 631 and 919
plates).

Trim pick at typ
~~~~~~~~~~~~~~~~

Run: ``signoff sim signoff/himsa.toml model --corner typ --samples 0`` at commit d355a2f (tt,
1.2 V, 27 C), with the gain stage extracted. The trim pick took 54 s of the run's 460 s of wall
time, on one core. The whole table is in ``trim/trim_table.txt`` of the run's folder.

.. list-table:: Stored trim and the model's pick, start-up state
   :header-rows: 1

   * - plates
     - stored (DIVSEL, code)
     - excess gain there
     - model's pick (DIVSEL, code)
     - excess gain
     - spurious gain
     - zero (MHz)
   * - 631
     - 0, 9
     - 5.177
     - 0, 10
     - 5.723
     - 0.469
     - 44.65266
   * - 721
     - 0, 10
     - 5.446
     - 0, 11
     - 6.014
     - 0.466
     - 44.66490
   * - 919
     - 0, 11
     - 5.412
     - 0, 12
     - 5.971
     - 0.422
     - 44.68787

.. list-table:: Check settings, formula against their own double injection
   :header-rows: 1

   * - plates
     - setting (DIVSEL, code)
     - excess gain
     - error (%)
     - spurious gain
     - error (%)
   * - 631
     - 1, 5
     - 5.095
     - -0.028
     - 0.404
     - -0.099
   * - 721
     - 1, 6
     - 5.385
     - -0.027
     - 0.403
     - -0.063
   * - 919
     - 1, 7
     - 5.377
     - -0.025
     - 0.366
     - 0.010

Each pick reaches 5.5 with DIVSEL 0, and ``trim_pick_differs`` is 3. The stored trim was
written by ``make trim`` at commit ac33bc4 and no longer reaches 5.5 at typ. Its excess gains of
5.18 to 5.45 match the worst-sensor excess_gain of 5.18 that the loop bench gave in the CI run of
860905b, so the rule now takes one code more for every sensor (about 11% more loop gain a code).
``make trim`` was then run again (at 440d153) and gave the model's pick, DIVSEL 0 with codes 10,
11 and 12, with excess gains of 5.722, 6.014 and 5.970. With those codes the zero offset at fast
rose to 302.2 ppm, over its 300 ppm row, so the include stays at codes 9, 10 and 11 (see "Stored
trim one code short" in the Design failures note).

At slow_cold the same rule would take codes 8, 9 and 10 (``signoff sim`` at 440d153 with the
stored codes 9, 10 and 11, 5.74 to 6.00 of excess gain). The code is never chosen by
temperature or supply, so this pick only shows how far the corner is from typ.

In the CI run of 3dac41f the pick took DIVSEL 0 at every corner, with codes 10, 11 and 12 at typ
and slow, 8, 9 and 10 at slow_cold and 11, 12 and 13 at fast. Each corner's pick is its own and
``trim_pick_differs`` (3 at every corner) counts against the stored typ include. The formula
missed the check settings' excess gain by 0.019 to 0.038%. The pick took 62 to 126 s of each
run's 777 to 917 s, with the whole sign-off sharing the cores.

What is not done
----------------

- The check covers one setting a loop. The other settings rest on the formula, which assumes
  that the stages do not see the divider and that a code reaches the divider only through
  stage 1's input admittance.
- The pick takes no mismatch samples.
- Supply noise, the signal path's own flicker, the sensor's noise and the counter are not
  counted, and the sensitivities are those of the small-signal zero at the held operating point.
- The amplitude change that a bias node's noise leaves behind (its share 1 / (1 + L)) moves the
  frequency through amplitude-to-phase conversion, which only CTRL's weight includes.
