Gain stage layout
=================

The gain stage (``gain_stage``, with ``gain_stage_ota`` and ``gain_stage_trim``) is drawn by
``scripts/draw_gain_stage.py`` from the kit's PCells. The script reads the width, length and
finger count of every device from ``cells/gain_stage.spice``, so a resize redraws. Devices are
placed by hand in rows and joined by straight wires. ``make layout`` writes
``build/layout/gain_stage.gds`` (top cell ``gain_stage``, 199 x 148 um) and runs the own rule
check on it. ``make layout-png`` redraws the plot below.

.. image:: gain_stage_layout.png

Floorplan
---------

The OTA sits at the top left, above the long end of the feedback string:

- The NMOS row (xm_cs, xm_load_sink, xm_tail_sink and the mirror) stands on a VSS rail with a
  substrate tie along its whole length.
- The input pair sits in its own NWell, tied to ``tail`` at both ends, under the tail
  transistor.
- The PMOS row (xm_load_ref, xm_load, xm_tail_ref and xm_tail as two halves of 28 fingers)
  hangs from a VDD rail with a well tie along its length.
- xc_miller and xr_zero sit at the left end. OUT leaves the OTA on Metal3 and runs down to the
  top end of the string and to the Metal4 bus under the tap capacitors.

The trim string runs along x in one line: xr_top (69 um), the fifteen tap segments and
xr_bottom. The taps are spaced at a fixed 4.2 um, so that each tap switch and its select NOR
sit straight above their own tap. The predecode NANDs and the inverters continue the decoder
row to the right. The decoder is drawn from single-finger PCells, one column per gate input,
with the PMOS and NMOS gate fingers joined by poly. Every decoder net runs on its own Metal3
track above the row.

The eight tap capacitors form a row under the string, with OUT and ``bottom`` on two Metal4
buses under their bottom plates. Each top plate leaves on TopMetal1 and reaches its tap through
a via stack and a Metal4 line. xc_ground0 and xc_ground1 (75 um each) fill the bottom of the
cell, their bottom plates on VSS.

All ports are labelled on metal in the top cell. FB and INN are separate pins.

Matching
--------

- The input pair is one row of two-finger units in the order D A B B A A B B A A B B A D, with
  A = xm_inp and B = xm_inn, so that both devices share one centroid. The dummies (D) have
  gate, source and drain on ``tail``.
- The NMOS mirror is a row of single-finger units, D A B B A D, with A = xm_mirror and
  B = xm_mirror_out. The dummies are tied to VSS.
- The seventeen rppd segments of the string lie in one run with the same orientation and
  width (xr_top aside, which is 1 um wide).

Lengths that are not on the 5 nm drawing grid (for example 2.617 um of xr_tap0) are drawn
rounded to it. The largest change is 2 nm, under 0.1 % of a segment.

Verification
------------

The figures come from the ``gain_stage`` part of the CI run of commit 2f38420
(``signoff run signoff/gain_stage.toml``), which gave SIGNOFF PASS.

=========================  ==================================================
check                      result
=========================  ==================================================
DRC (kit's KLayout decks)  0 errors
LVS (Magic and netgen)     160 devices and 12 ports match
extraction                 630 fF of wiring capacitance, no resistors ("c")
own rule check             clean (LU.b, M1.e, M1.f, M2.e to M5.f, TM2.bR)
planted fault              mirror_diode_via caught by LVS
=========================  ==================================================

Extracted capacitance on some nets (the sum of the wiring capacitors on each net of the extracted
netlist), against the estimates that the schematic carried before the layout:

==========  =========  ====================
net         extracted  schematic estimate
==========  =========  ====================
stage1      34 fF      5 fF
OUT         58 fF      65 fF
FB          20 fF      5 fF
bottom      71 fF      150 fF
==========  =========  ====================

The extra capacitance on stage1 comes mostly from the pair's drain straps, which cross the
tail strips on Metal2, and the FB line runs 63 um along the switch row.

Phase margin of the stage alone
-------------------------------

The ``stage_alone`` bench opens the extracted stage at FB/INN by double injection. The stage
is driven from the divider on a 721-plate sensor (as stage 1 sees it) and loads the high-pass
into the input of a second extracted stage, which carries what stage 2 carries: the drive into a
sensor, the amplitude detector and the buffer. The bias, the dividers and the other blocks in the
bench are their schematics. Every trim code is run at both divider settings. The row needs 55 deg.

Phase margin in degrees at each corner, from the run named above.

====  =====  =====  =========  =====  =====  =====  =========  =====
..    DIVSEL 0                        DIVSEL 1
----  ------------------------------  ------------------------------
code  typ    slow   slow_cold  fast   typ    slow   slow_cold  fast
====  =====  =====  =========  =====  =====  =====  =========  =====
0     79.8   78.1   75.6       80.1   76.5   74.8   72.3       76.6
1     79.1   77.3   75.2       79.3   75.4   73.7   71.8       75.5
2     79.7   77.8   76.0       79.9   75.9   74.2   72.4       75.9
3     81.5   79.6   77.8       81.7   77.6   75.9   74.1       77.7
4     84.1   82.2   80.2       84.4   80.3   78.5   76.5       80.5
5     84.3   82.5   80.6       84.5   80.3   78.6   76.8       80.4
6     85.5   83.7   81.8       85.7   81.4   79.8   78.0       81.5
7     87.3   85.7   83.6       87.5   83.3   81.7   79.8       83.4
8     89.6   88.0   85.7       89.8   85.6   84.1   81.9       85.7
9     90.0   88.6   86.2       90.2   85.9   84.6   82.4       85.9
10    91.0   89.6   87.2       91.0   86.8   85.5   83.3       86.7
11    92.2   91.0   88.4       92.2   88.0   86.9   84.4       87.9
12    93.7   92.6   89.8       93.6   89.4   88.4   85.8       89.3
13    93.7   92.7   90.0       93.5   89.2   88.3   85.8       88.9
14    94.1   93.2   90.5       93.8   89.4   88.6   86.1       89.0
15    94.8   94.0   91.3       94.4   89.9   89.3   86.8       89.4
====  =====  =====  =========  =====  =====  =====  =========  =====

The worst case at every corner is code 1 with DIVSEL 1: 75.4 deg at typ, 73.7 at slow, 71.8 at
slow_cold and 75.5 at fast. The crossover lies between 90 MHz (slow_cold, code 15, DIVSEL 0)
and 313 MHz (fast, code 0, DIVSEL 1). The stage in the loop has less margin than the stage
alone, with stage 2 the lower of the two (the ``stage_pm`` bench, README).

Loop with the extracted stage
-----------------------------

``signoff/himsa.toml`` gives ``gain_stage`` its layout, so every himsa bench simulates the
extracted stage. The README's results table gives the loop's figures from the sign-off run.

Not run
-------

- Antenna and density rules (signoff runs neither on this cell).
- Mismatch samples of the stage alone.
- Wire resistance: the extraction is capacitance only.
