SNS clamp
=========

SNS reaches the sensor through the off-chip C_B (1 nF), and on chip the servo holds its DC at
VDD/4 (SNS servo note). A step on the 44 V sensor bias pushes the charge of C_B into SNS. The clamp block
holds SNS within 0.5 V of the rails through such a step, with the chip powered or not, and adds
about 5 fF to SNS.

Design
------

The block has a schottky_nbl1 cell of the kit (Nx = Ny = 1) towards VDD and a grounded-gate NMOS
towards VSS.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - on SNS
     - other terminals
   * - xd_high
     - schottky_nbl1
     - anode
     - cathode (well) on VDD, substrate on VSS
   * - xm_low
     - sg13_lv_nmos, 6 um by 0.5 um, two fingers
     - drain
     - gate, source and body on VSS

We sized both for a bias that reaches C_B through R_B of 1 Mohm, as in the sensor fixture. The
clamp then carries at most 44 uA (44 V over R_B) right after the edge, falling with R_B C_B =
1 ms, or 44 nC in all. The Schottky cell drops 0.43 V at that current at slow_cold, the worst
corner. Below VSS, SNS becomes the NMOS's source and its channel carries the current. From DC
runs of the device alone it drops 0.42 V at 44 uA at ss and 0 C and 0.31 V at ff and 70 C, and
leaks 30 nA at ff and 70 C with SNS at 0.4 V. At 0.5 um the halo implant leaves the threshold
lower than at 0.13 um (a 10 um device drops 0.38 V against 0.48 V at the same current), and the
length does not add capacitance at SNS, which is overlap and drain junction.

The low side was a second Schottky cell at first, anode on VSS. The kit models that cell with a
parasitic PNP whose base is the cell's well, and its flicker coefficient has an exponent of 0.53
on the base current, so even the femtoampere leakage of a reverse-biased cell gives about
150 nA per root Hz at 1 Hz. With the well on SNS this noise lands on SNS and missed the Allan
row by itself (see "Allan floor missed through the SNS clamp" in the Design failures note). In
lone-device ``.noise`` runs into 190 kohm the high Schottky cell gives 0.41 uV per root Hz at
1 Hz, because its well sits on VDD, and the NMOS gives 5 nV at tt and 27 C and 1 uV at ff and
70 C.

The kit's junction diodes do worse as a clamp. The antenna diodes (dantenna, dpantenna) are
modeled for reverse bias, and their series resistance and high-injection knee scale with area.
At 44 uA and 0 C a dantenna of 2 um2 (1.7 fF) drops 3.1 V, and one of 64 um2 (52 fF) still drops
1.0 V. The ESD diodes (diodevss_2kv, diodevdd_2kv) drop 0.8 V and bring 28 and 23 fF.

Bias ramp rule
--------------

The current into the clamp must stay under 50 uA. A bias that reaches C_B without R_B (or through
less than 1 Mohm) must therefore change no faster than 50 V/ms (44 V in 0.9 ms). A 10 us edge
straight into C_B drives 4.4 mA, and the 1.36 kohm series resistance of one cell would let SNS go
about 6 V beyond the rail. The datasheet must state this rule.

Load on the loop
----------------

The capacitances below come from an AC run at 44.7 MHz of the block alone, with SNS at VDD/3 (tt,
scratch deck of the block, this cell). The total moves by 0.08 fF over the whole box. At about
-7000 ppm/pF the block pulls the oscillation by -35 ppm, and its change adds about 0.4 ppm/V of
pushing and under 0.01 ppm/C of drift. The ``loop`` bench at typ, run with the earlier pair of
Schottky cells (3.9 fF), moved the zero of loop phase by -19 to -23 ppm, raised the pushing by 1.1
to 1.4 ppm/V and lowered the excess gain by 0.004 to 0.005. It was not repeated with the NMOS.

.. list-table::
   :header-rows: 1

   * - temperature, supply
     - SNS to VDD (fF)
     - SNS to VSS (fF)
     - total (fF)
   * - 0 C, 1.08 V
     - 1.004
     - 4.062
     - 5.066
   * - 0 C, 1.32 V
     - 0.994
     - 4.005
     - 4.999
   * - 27 C, 1.20 V
     - 1.002
     - 4.034
     - 5.036
   * - 70 C, 1.08 V
     - 1.013
     - 4.066
     - 5.079
   * - 70 C, 1.32 V
     - 1.003
     - 4.008
     - 5.011

The clamp stays off in normal operation. Only in the first milliseconds after power-up, while
C_B still charges and SNS sits near VCM/2 (review case 18), does the swing of SNS reach below VSS.
In the ``startup`` bench at typ on 721 plates, run with the earlier Schottky pair, SNS swung
0.48 Vpp and dipped 34 to 77 mV below VSS, where the low cell passed a few nA.

Both devices leak. In the block-alone run at tt and 70 C the net leakage out of SNS is 3.9 nA.
Before the servo it moved SNS by about 0.7 mV through the 190 kohm that SNS saw at DC, and the
servo now takes it up.

Bench
-----

The ``clamp`` bench steps the bias from 0 to 44 V in 10 us, and back down 20 ms later, through
R_B = 1 Mohm and C_B = 1 nF into SNS with the 0.5 pF pin. One chip is powered and one has its
supply held at 0 V. The sensor is C0 alone, so the powered loop stays quiet through the 40 ms run,
and the transient may take steps of up to 10 us. At slow_cold, with this clamp, the 10 us and the
earlier 2 us limit gave the same figures to five digits (0.428 V beyond a rail, unpowered, and
12.80 / 12.65 ms of settling), in 81 s against 300 s. Settling is the time from the start of an
edge until SNS stays within 10 mV of its DC: the servo's target VSNS when powered, VSS when
not. Before the servo, the powered SNS settled within 10 mV of VCM only at typ, because its DC
differed from VCM by the drive's output current through R_SNS (review case 25).

At slow_cold (``signoff sim``, this clamp, gain stage extracted) the bench gave 0.069 V beyond a
rail powered and 0.428 V unpowered, the latter on the high side, and 5.08 fF at SNS. The Results
table of the README gives every corner from the sign-off run it names.

The rows are ``sns_clamp`` (``clamp.sns_over_v``, at most 0.5 V) and ``sns_clamp_cap``
(``clamp.c_sns_ff``, at most 10 fF).
