SNS clamp
=========

SNS reaches the sensor through the off-chip C_B (1 nF), and on chip only R_SNS (0.97 Mohm rhigh)
holds it at VCM. A step on the 44 V sensor bias pushes the charge of C_B into SNS. The clamp block
holds SNS within 0.5 V of the rails through such a step, with the chip powered or not, and adds
4 fF to SNS.

Design
------

The block has one schottky_nbl1 cell of the kit (Nx = Ny = 1) towards each rail.

.. list-table::
   :header-rows: 1

   * - instance
     - anode
     - cathode
     - substrate
   * - xd_high
     - SNS
     - VDD
     - VSS
   * - xd_low
     - VSS
     - SNS
     - VSS

We sized it for a bias that reaches C_B through R_B of 1 Mohm, as in the sensor fixture. The clamp
then carries at most 44 uA (44 V over R_B) right after the edge, falling with R_B C_B = 1 ms, or
44 nC in all. One cell drops 0.43 V at that current at slow_cold, the worst corner, so a second
cell in parallel would only add capacitance.

The kit's junction diodes do worse. The antenna diodes (dantenna, dpantenna) are modeled for
reverse bias, and their series resistance and high-injection knee scale with area. At 44 uA and
0 C a dantenna of 2 um2 (1.7 fF) drops 3.1 V, and one of 64 um2 (52 fF) still drops 1.0 V. The
ESD diodes (diodevss_2kv, diodevdd_2kv) drop 0.8 V and bring 28 and 23 fF.

The limit of 0.5 V beyond a rail keeps the one pn junction on SNS, the low cell's well on the
substrate, from taking a real share of the current. By the kit's parameters it carries about
0.2 uA at 0.39 V and 70 C, but about 10 uA at 0.5 V.

Bias ramp rule
--------------

The current into the clamp must stay under 50 uA. A bias that reaches C_B without R_B (or through
less than 1 Mohm) must therefore change no faster than 50 V/ms (44 V in 0.9 ms). A 10 us edge
straight into C_B drives 4.4 mA, and the 1.36 kohm series resistance of one cell would let SNS go
about 6 V beyond the rail. The datasheet must state this rule.

Load on the loop
----------------

The capacitances below come from an AC run at 44.7 MHz of the block alone, with SNS at VDD/3 (tt).
The total moves by 0.15 fF over the whole box. At about -7000 ppm/pF the block pulls the
oscillation by -28 ppm, and its change adds about 2 ppm/V of pushing and 0.01 ppm/C of drift.
In the ``loop`` bench at typ (nominal and ten mismatch samples) the block moved the zero of loop
phase by -19 to -23 ppm, raised the pushing by 1.1 to 1.4 ppm/V and lowered the excess gain by
0.004 to 0.005.

.. list-table::
   :header-rows: 1

   * - temperature, supply
     - SNS to VDD (fF)
     - SNS to VSS (fF)
     - total (fF)
   * - 0 C, 1.08 V
     - 1.004
     - 2.944
     - 3.948
   * - 0 C, 1.32 V
     - 0.994
     - 2.887
     - 3.881
   * - 27 C, 1.20 V
     - 1.002
     - 2.944
     - 3.946
   * - 70 C, 1.08 V
     - 1.013
     - 3.022
     - 4.035
   * - 70 C, 1.32 V
     - 1.003
     - 2.961
     - 3.964

The clamp stays off in normal operation. Only in the first milliseconds after power-up, while
C_B still charges and SNS sits near VCM/2 (review case 18), does the swing of SNS reach below VSS.
In the ``startup`` bench at typ on 721 plates it swings 0.48 Vpp and dips 34 to 77 mV below VSS,
where the low cell passes a few nA. That run gave 704 ppm, 1.02 Vpp at OUT and 1.73 us to 90%
with the clamp in place.

The Schottky barrier leaks more than a junction. At 70 C the high cell leaks 4.2 nA into SNS and
the low cell 2.7 nA out of it, which moves SNS by about 1.4 mV through R_SNS.

Bench
-----

The ``clamp`` bench steps the bias from 0 to 44 V in 10 us, and back down 20 ms later, through
R_B = 1 Mohm and C_B = 1 nF into SNS with the 0.5 pF pin. One chip is powered and one has its
supply held at 0 V. The sensor is C0 alone, so the powered loop stays quiet through the 40 ms run.
Settling is the time from the start of an edge until SNS stays within 10 mV of VCM. It is set by
(R_B + R_SNS) C_B, about 2 ms, and the clamp shortens only its first part.

.. list-table::
   :header-rows: 1

   * - corner
     - beyond a rail, powered (V)
     - beyond a rail, unpowered (V)
     - settling, up / down, powered (ms)
     - settling, up / down, unpowered (ms)
     - c_sns_ff
   * - typ
     - 0.402
     - 0.403
     - 13.0 / 12.4
     - 11.3 / 11.3
     - 3.95
   * - slow
     - 0.389
     - 0.391
     - 13.8 / 12.7
     - 11.1 / 11.1
     - 4.04
   * - slow_cold
     - 0.428
     - 0.429
     - 14.7 / 14.1
     - 12.8 / 12.8
     - 3.95
   * - fast
     - 0.406
     - 0.408
     - 11.9 / 11.5
     - 10.6 / 10.6
     - 3.88

The rows are ``sns_clamp`` (``clamp.sns_over_v``, at most 0.5 V) and ``sns_clamp_cap``
(``clamp.c_sns_ff``, at most 10 fF).
