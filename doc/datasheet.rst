Himsa sustaining amplifier
==========================

Himsa keeps a CMUT resonant humidity or vapour sensor oscillating at its parallel resonance
(about 44.83 MHz) and gives a buffered copy of the oscillation to a frequency counter. It is one
channel of a wearable breath monitor, built on IHP SG13G2 sg13_lv devices.

The sensor hangs between SNS and ground. Two trimmed gain stages amplify the voltage that a
capacitive divider takes from SNS, and a transconductance drive feeds a current back into SNS, so
the sensor keeps its own Q. An amplitude loop detects the second stage's output and steers part
of the drive current to VSS until the loop gain is one. Neither gain stage clips, so the loop
runs where its small-signal zero of loop phase says. A 30 MHz high-pass between the stages cuts
the gain below the band, where the sensor is C0 alone.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - kind
     - function
   * - SNS
     - analog
     - sensor node, driven by a current and sensed; DC held at VDD/4 by an on-chip servo;
       clamped to VDD by a Schottky cell and to VSS by a grounded-gate NMOS (5 fF)
   * - OUT
     - analog
     - buffered oscillation into 2 pF
   * - TRIM0 to TRIM3
     - static digital
     - feedback-tap code of both gain stages, TRIM3 is the MSB, gain rises with the code
   * - DIVSEL
     - static digital
     - 1 adds C_D1X (73.5 fF) to the divider, for more gain and more pull
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - supply
     - 1.08 to 1.32 V
   * - die temperature
     - 0 to 70 C
   * - sensor
     - CMUT of the 631, 721 or 919-plate family, parallel resonance near 44.83 MHz, through a
       coupling capacitor and a bias network (bench: 1 Mohm and 1 nF from the sensor bias)
   * - load at OUT
     - 2 pF
   * - trim pins
     - tied to VDD or VSS, never switched while the loop runs

Typical performance
-------------------

At typ (tt, 1.2 V, 27 C) on the 721-plate sensor model, DIVSEL 0 and code 10, from the CI run of
commit 2f38420.

.. list-table::
   :header-rows: 1

   * - parameter
     - value
   * - open-loop gain at the zero of loop phase
     - 6.07
   * - start-up time to 90% of the final amplitude
     - 3.16 us
   * - amplitude settled within 2%
     - 3.86 us
   * - output swing into 2 pF
     - 0.469 Vpp
   * - frequency against the pin-loaded parallel resonance
     - 595 ppm below
   * - supply power while oscillating
     - 4.77 mW
   * - circuit's own drift of the zero of loop phase
     - 1.54 ppm/C (box, 0 to 70 C)
   * - supply pushing
     - 365 ppm/V
   * - Allan floor, model estimate, 0.1 to 10 s
     - 4.7 Hz

Trim procedure
--------------

The code depends on the sensor type only. The rule is that of the trim sweep (``make trim``, the
loop bench at every code and DIVSEL setting at typ): the setting of least open-loop gain that
reaches 5.85, with the gain at every other zero of loop phase at most 0.8, and DIVSEL 0 whenever
one of its codes reaches 5.85, because C_D1X loads the sensor and pulls the oscillation down. The
target comes from the box. At fast, 1.08 V and 70 C the open-loop gain is 0.82 to 0.84 of the same
sensor's gain at typ (loop bench of adb3139), so 5.85 at typ keeps 4.8 there. With 5.5 the rule
would take code 9 for 631 plates (5.76 at typ), which would leave about 4.7 at that corner. The
model bench applies the same rule at every corner from its block transfers and prints its pick
(``model_code_*``) and ``trim_pick_differs``.

.. list-table::
   :header-rows: 1

   * - sensor
     - DIVSEL
     - code
     - excess gain at typ
   * - 631 plates
     - 0
     - 10
     - 6.37
   * - 721 plates
     - 0
     - 10
     - 6.03
   * - 919 plates
     - 0
     - 11
     - 5.92

The include holds the trim sweep's own pick (``make trim`` at 02c4958, whose excess gains are
given above; one code lower gives 5.76, 5.45 and 5.36). On the present circuit the loop bench at
typ gives 6.42, 6.07 and 5.97 at these codes (CI of 2f38420), and ``make trim`` has not been run
on it. The model bench prints its own pick at every
corner beside it, and at typ it is the stored one.

Each code step raises each stage's gain by 1.0556, so the loop gain by about 11%. With these
codes the open-loop gain stays at 5.03 or more at every sign-off corner and at fast, 1.08 V and
70 C (the Results table gives each corner), so the code does not change with process, supply or temperature, and a production
test measures nothing to pick it. It checks that OUT swings at least 0.3 Vpp within the counting
window below. The Results table covers the four sign-off corners and, as an own row of the loop
bench, the fast corner moved to 1.08 V and 70 C (fast transistors and bcs passives, hot and at the low
supply, ``excess_gain_fast_hot_low``). The other crossings are make targets (``make crossings``),
and no other point of the box was run.

Sensor bias ramp
----------------

The sensor bias should be brought up before VDD. While the chip runs, it must change no faster
than 1.5 V/ms at the coupling capacitor (1 nF), which is 44 V in 30 ms or more, and a step of
the bias through 1 Mohm must stay within 1.5 V. The servo that holds SNS's DC can take up
1.5 uA in either direction in regulation at every sign-off corner, and a faster change pushes
SNS off its DC until the current has decayed (the SNS servo note gives the servo's range).

Whatever the sequence, the sensor bias must reach the coupling capacitor through at least
1 Mohm, or else change no faster than 50 V/ms. The clamps hold SNS within 0.5 V of the rails
only while their current stays under 50 uA. A 10 us edge straight into the coupling capacitor
drives about 4.4 mA, which would take SNS about 6 V beyond the rail. The bias switched on after
VDD (44 uA through 1 Mohm, decaying over 1 ms) stays within the clamps but far beyond the
servo. Its effect on the running loop has not been simulated.

Counting window
---------------

The counter must accept only 40 to 46 MHz. With nothing at SNS but the pin (a sensor open at
its bond) the loop oscillates far below the band (7.9 MHz, 0.8 Vpp at OUT at typ), and the
window rejects it. With the sensor's C0 alone (a dead membrane) there is no output.

Results
-------

Every figure comes from transistors or from the model built on them, and says which. The gain
stage is simulated from its drawn layout, extracted with capacitance, and every other block from
its schematic with estimated wire loads. (The sign-off's own table labels these rows schematic,
because the top level is a schematic.) The table below is generated by
``scripts/results_table.py`` (``make datasheet``) from the ``values.csv`` of the CI run of commit
2f38420, a complete sign-off run with the model. It gives the worst of the three sensors at each
corner; the model's rows say so in their view.

.. include:: results.rst

The model's own figures at each corner are in the Model note, with the SNS figures behind the
Allan row.

Frequency-noise budget
~~~~~~~~~~~~~~~~~~~~~~

Each node's contribution to the Allan floor with the amplitude loop closed, at the chosen code,
on 721 plates at every corner. A node alone is weighted as in the closed sum, and the rows are
sorted by share. NB reaches the loop through the stage mirrors, the level block and the servo's
sink, so its noise is counted in the rows above. The floor is flat from 0.1 to 10 s wherever the sum is
flicker, and otherwise the largest value over that range is given. The tables are generated by
``scripts/budget_table.py`` (``make datasheet``) from the model bench's records of the sign-off
run they name.

.. include:: noise_budget.rst

The two stage tails lead at every corner, stage 2's with a share of 24 to 37% (CI of 2f38420),
and the servo's TUNE has 9 to 21%. Before
the low-side clamp became an NMOS, SNS carried 28 mV per root Hz at 1 Hz and gave 99% of a
31.8 Hz floor at typ (see "Allan floor missed through the SNS clamp" in the Design failures
note). At one code more for every sensor (codes 10, 11 and 12, ``signoff sim`` at typ on 440d153
with the include that ``make trim`` wrote) the model gave 3.91 Hz against 3.80 Hz at the stored
codes. By its equations a code step (about 11% more loop gain) changes no node's noise, and the
amplitude loop takes the extra gain back through CTRL, so the weights move only as far as the
regulated operating point does. The code is therefore chosen for gain margin (see the trim
procedure), and the budget is not a reason to change it.

.. image:: allan_721.png

The Allan deviation is drawn by ``scripts/plot_datasheet.py`` from the typ model run of the
sign-off run named in the results table, from the fitted levels of each sum.

Curves
~~~~~~

.. image:: loop_gain.png

.. image:: tempco.png

Both are drawn by ``scripts/plot_datasheet.py`` from the records of the CI run of 2f38420.

.. image:: startup_721.png

The start-up plot is from the ``startup`` bench at typ on 721 plates (``make run``, commit
33daca5).

Not run
-------

- CI runs mismatch samples only for the excess gain (ten fixed-seed samples at typ). The wider
  spread is ``make mismatch`` (``doc/mismatch.rst``).
- The crossings ss_bcs, ff_wcs and ss_bcs_cold_low are outside the sign-off runs (``make crossings``, see "Corner
  crossings"); the fast corner at 1.08 V and 70 C is in them.
- Sensor bias steps on the running loop, and the bias switched on after VDD, were not simulated
  (``make bias-step``, outside CI). CI steps the bias with the loop opened (SNS servo note).
- Nothing was measured on silicon.
