Model
=====

The model takes the loop apart into its blocks, multiplies their transfers back together and
solves the product for the frequency and gain at which the loop oscillates. The same solve at a
stepped bias gives each bias node's frequency sensitivity, and the bias nodes' own noise through
those sensitivities gives the Allan deviation. It is the ``model`` bench of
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

A bias node's sensitivity s is the shift of f0 in ppm over the node's own move in mV when 1% of
its reference current is drawn from it to VSS (CTRL is raised by 1 mV). The same steps give the
excess gain's move g in percent per mV. The frequency noise is then

- S_y(f) = sum over the nodes of s_i s_j S_ij(f), taken as the ``.noise`` of one node that a
  noiseless behavioural source sets to the sum of s_i v_i, so that the correlation between the
  nodes is kept,
- S_y fitted to h0 + h_-1/f over 0.1 to 100 Hz by least squares on the relative error (the fit
  must stay within 25% of every point),
- sigma_y(tau) = sqrt(h0/(2 tau) + 2 ln2 h_-1), and the floor is the largest f0 sigma_y over
  tau from 0.1 to 10 s.

NB reaches the loop only through the stage mirrors and the level block, so it is left out of
the sum, as in the Phase budget note. The bench checks this on every run: the NB step rebuilt
from the moves it causes at the other nodes must give the NB step itself within 10%.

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
     - the start-up bench's own deck, 11 us at a fixed 149 ps step, with CTRL saved as well
   * - operating
     - all three
     - operating point with the level filter node held, and again 1 mV above it
   * - loops
     - all three
     - voltage and current injection, 401 points
   * - steps
     - 721 plates
     - nominal and each of the eight bias steps, voltage injection only
   * - noise
     - 721 plates
     - ``.noise`` at every bias node and at three sums, 0.1 Hz to 1 kHz, and the 4kTR checks

The transient gives the settled frequency (zero crossings over the last 3 us, corrected for
the trapezoidal step) and the mean of CTRL over the same span. The settled envelope must be
flat within 2%. The agreement figure is the model's f0 at 721 plates against that frequency.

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

CTRL noise
~~~~~~~~~~

In the running loop, noise in the level block is divided by one plus the amplitude loop's gain
at low frequency, which a small-signal run cannot give. We therefore compute both limits:

- **free**: CTRL keeps the noise that the level block gives it with the amplitude loop open, at
  its regulated operating point. This is the open-loop end.
- **slaved**: the amplitude loop holds the gain, so CTRL follows every node that moves the
  excess gain and has no noise of its own. Each node's weight becomes s_i - s_CTRL g_i /
  g_CTRL. This takes the small-signal gain's move for that of the regulated large-signal gain.

``allan_floor_hz`` is the larger of the two. ``allan_floor_fixed_hz`` leaves CTRL out, as the
regulated state of the Flicker estimate note did.

Results at typ
--------------

Run: ``signoff sim signoff/himsa.toml model --corner typ --samples 0`` at commit feb59bd
(tt, 1.2 V, 27 C, 721 plates for noise and agreement). Every figure is from the model, on the
extracted gain stage and schematic blocks.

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

Loading is the double-injection loop gain over the block product at f0. The block product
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
   * - CTRL, mean of the last 3 us (V)
     - 0.3435

.. list-table:: Bias nodes, 721 plates, free limit (estimate)
   :header-rows: 1

   * - node
     - noise at 1 Hz (uV per root Hz)
     - s (ppm per mV)
     - g (% per mV)
     - floor alone (Hz)
     - share (%)
   * - PB
     - 11.4
     - -1.39
     - -0.49
     - 0.83
     - 0.05
   * - NB
     - 7.47
     - 16.2
     - 4.22
     - 6.37
     - through the others
   * - VCM
     - 735
     - 0.795
     - 0.41
     - 30.8
     - 63.1
   * - stage 1 tail_bias
     - 9.88
     - -3.20
     - -0.015
     - 1.66
     - 0.18
   * - stage 1 load_bias
     - 30.8
     - -0.800
     - -0.017
     - 1.30
     - 0.11
   * - stage 2 tail_bias
     - 9.88
     - -3.28
     - -0.004
     - 1.70
     - 0.19
   * - stage 2 load_bias
     - 30.8
     - -0.419
     - 0.009
     - 0.68
     - 0.03
   * - CTRL
     - 111
     - -4.02
     - -1.89
     - 23.4
     - 36.4

.. list-table:: Allan floor, 721 plates (estimate)
   :header-rows: 1

   * - sum
     - h_-1
     - floor (Hz)
   * - free (allan_floor_hz), limit 10, stretch 3
     - 5.49e-13
     - 39.0
   * - slaved
     - 8.31e-15
     - 4.79
   * - CTRL left out
     - 3.47e-13
     - 31.0

Every sum fits a pure flicker spectrum (h0 = 0, within 4 to 12% of every point), so the floor is
flat in tau. A lone 10 kohm resistor and an rppd each gave 1.0000 of their 4kTR, and the NB
chain check gave 0.997. The run took 1064 s of wall time on one core, of which the transient
was about 16.5 minutes.

VCM is 54 times noisier than in the Flicker estimate note (13.7 uV per root Hz), because the
SNS clamp has been added since. Its low-side Schottky cell sits reverse-biased by about 0.31 V
between SNS and VSS, and the kit's model of that cell holds a parasitic PNP whose flicker
exponent is 0.53. At the femtoampere currents of a reverse-biased junction this gives
nanoamperes of 1/f current noise, far more than its own current. In a copy of the noise deck
with the kit's Schottky flicker factor set to zero, the clamp's share of the VCM noise
disappeared and the drive's steering devices led instead. The noise reaches VCM through the
0.97 Mohm return from SNS. We take this to be outside the model's fitted range, but the bench
counts it as the kit gives it.

In the slaved limit VCM nearly drops out (its weight becomes -0.07 ppm per mV), because VCM
moves gain and frequency in the ratio of CTRL, and so the floor falls to 4.8 Hz. The free
limit counts both the clamp's flicker through VCM and CTRL's open-loop noise, and the row is
missed by it.

What is not done
----------------

- The trim code is not picked by the model. The bench solves the chosen trim only.
- The block product is held against double injection in the bench's own figures (loading
  ratio and phase at f0), not in a test.
- Only typ has been run. slow_cold has not been run with this bench.
- The run costs about 18 minutes of one core at typ, twice what a CI run of four corners can
  carry. The transient is all but one minute of it.
- The row is missed in the free limit. The clamp's flicker and the amplitude loop's real gain
  at low frequency decide where between the two limits the loop lies.
- Supply noise, the signal path's own flicker, the sensor's noise and the counter are not
  counted, and the sensitivities are those of the small-signal zero at the held operating point.
