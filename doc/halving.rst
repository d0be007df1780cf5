Step-halving check
==================

The start-up bench runs at a fixed step of 50 steps a period and corrects the settled frequency
for the trapezoidal rule, which makes a simulated oscillator read low by about (w h)^2 / 12. We
check that correction on the whole loop by running the same transient at 150, 300 and 600 steps
a period (``make halving``, the ``halving`` bench of ``signoff/sweeps/himsa_sweeps.toml``, which now also runs 50 and 75 steps a period) and
holding every corrected frequency against Richardson's step-free estimate from the two finest
runs, f_600 + (f_600 - f_300) / 3. The correction itself is tested on an ideal LC tank in ngspice
(``tests/test_trapezoid_ngspice.py``) and the check's arithmetic on exact trapezoid readings
(``tests/test_halving.py``).

Run: ``make halving`` at typ on 721 plates (DIVSEL 0, code 10), with the gain stage extracted,
on commit 3470c10 with ``himsa/halving.py`` and its configuration entry as committed unchanged in
520c53f. Frequencies come from zero crossings over the last 3 us of the 11 us record.

.. list-table:: Settled frequency against the step-free estimate (44.6601565 MHz)
   :header-rows: 1

   * - steps a period
     - raw (MHz)
     - raw error (ppm)
     - (w h)^2 / 12 (ppm)
     - corrected error (ppm)
   * - 150
     - 44.6536384
     - -145.95
     - -145.91
     - -0.03
   * - 300
     - 44.6585267
     - -36.49
     - -36.49
     - -0.01
   * - 600
     - 44.6597490
     - -9.12
     - -9.12
     - -0.00

The raw error falls by four with each halving, as the trapezoidal rule predicts, and the
corrected frequency at 150 steps a period is within 0.03 ppm of the estimate. The bench's own
bar is 20 ppm. Only typ was run.

The bench's step
----------------

The start-up bench and the model's transient first ran at 150 steps a period with ngspice's
default solver, SPARSE. They now run at 50 steps a period with KLU, which costs about a fifth as
much. Over the first 1 us at typ on 721 plates the two solvers gave the same record within
9.4e-9 V, and KLU took 68.6 s against 102.7 s (one run each, on the bench deck of the CI run of
a415952). The whole record took 478 s at 75 steps a period and 326 s at 50, against about
16 minutes before. The figures against those of the CI run of a415952 at 150 steps a period
with SPARSE, typ, 721 plates, same circuit:

.. list-table:: Start-up figures at three steps, typ, 721 plates
   :header-rows: 1

   * - figure
     - 150 steps a period, SPARSE
     - 75 steps a period, KLU
     - 50 steps a period, KLU
   * - t90 (us)
     - 3.2428
     - 3.2444
     - 3.2469
   * - settle (us)
     - 5.0680
     - 5.0680
     - 5.0680
   * - OUT (Vpp)
     - 0.4991
     - 0.4990
     - 0.4988
   * - raw frequency (MHz)
     - 44.653651
     - 44.634157
     - 44.601739
   * - corrected frequency (MHz)
     - 44.660155
     - 44.660154
     - 44.660154
   * - power (mW)
     - 3.8886
     - 3.8885
     - 3.8886

At 50 steps the raw frequency reads 1308 ppm low, and the correction brings it within 0.02 ppm
of the 150-step figure. This is expected beyond the ideal tank: the trapezoidal rule maps every
linear block's response at a frequency w onto that at (2/h) tan(w h / 2), so the whole loop's
frequency is warped alike, and only the large-signal parts of the circuit can break the
correction. t90 and the swing moved by 0.13% and 0.06%.

The same deck at fast (ff, 1.32 V, 0 C) gave 44.683861 MHz at 150 steps a period with KLU,
44.683860 MHz at 75 steps with SPARSE and with KLU, and 44.683863 MHz at 50 steps with KLU
(corrected, 0.04 ppm apart), against 44.683861 MHz in the CI run of a415952. t90 was 3.2324,
3.2349 and 3.2391 us and OUT 0.4463, 0.4463 and 0.4461 Vpp. The 150-step KLU run took 735 s, the
75-step runs 348 s (KLU) and 415 s (SPARSE), and the 50-step run 290 s, four runs side by side
on one machine. ``make halving`` has not been run again
with the 50 and 75-step points and KLU.
