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

The figures come from ``signoff run signoff/gain_stage.toml -j 2`` on the layout and bench as
they stand in this note, which gave SIGNOFF PASS in 223 s of wall time.

=========================  ==================================================
check                      result
=========================  ==================================================
DRC (kit's KLayout decks)  0 errors
LVS (Magic and netgen)     160 devices and 12 ports match
extraction                 620 fF of wiring capacitance, no resistors ("c")
own rule check             clean (LU.b, M1.e, M1.f, M2.e to M5.f, TM2.bR)
planted fault              mirror_diode_via caught by LVS
=========================  ==================================================

Extracted capacitance on some nets, against the estimates that the schematic carried before
the layout:

==========  =========  ====================
net         extracted  schematic estimate
==========  =========  ====================
stage1      34 fF      5 fF
OUT         51 fF      65 fF
FB          20 fF      5 fF
bottom      70 fF      150 fF
==========  =========  ====================

The extra capacitance on stage1 comes mostly from the pair's drain straps, which cross the
tail strips on Metal2, and the FB line runs 63 um along the switch row.

Phase margin of the stage alone
-------------------------------

The ``stage_alone`` bench opens the extracted stage at FB/INN by double injection. The stage
is driven from the divider on a 721-plate sensor (as stage 1 sees it) and loads the high-pass
into the input of a second extracted stage. The high-pass is the heavier of the two loads
that the stage sees in the loop. The bias, the dividers and the high-pass in the bench are
their schematics. Every trim code is run at both divider settings. The row needs 55 deg.

Phase margin in degrees at each corner, from the run named above. The second stage in that run
still drove the first loop's divider; it now carries the drive, the amplitude detector and the
buffer, as stage 2 does, and the README gives the worst case from the sign-off run.

====  =====  =====  =========  =====  =====  =====  =========  =====
..    DIVSEL 0                        DIVSEL 1
----  ------------------------------  ------------------------------
code  typ    slow   slow_cold  fast   typ    slow   slow_cold  fast
====  =====  =====  =========  =====  =====  =====  =========  =====
0     70.8   69.4   66.8       70.8   67.9   66.6   64.1       67.6
1     69.4   67.9   65.9       69.2   66.2   65.0   63.0       65.7
2     69.7   68.2   66.4       69.4   66.4   65.1   63.4       65.8
3     71.5   70.0   68.2       71.3   68.1   66.9   65.1       67.6
4     74.3   72.8   70.8       74.3   71.1   69.8   67.8       70.7
5     74.2   72.8   71.0       74.0   70.8   69.6   67.9       70.2
6     75.3   74.0   72.2       75.1   71.8   70.7   69.0       71.3
7     77.4   76.1   74.1       77.2   73.9   72.9   71.0       73.4
8     80.0   78.7   76.5       79.9   76.6   75.6   73.4       76.2
9     80.3   79.1   77.0       80.1   76.8   75.9   73.9       76.3
10    81.2   80.2   78.0       80.9   77.7   76.9   74.8       77.1
11    82.5   81.6   79.3       82.2   79.0   78.3   76.1       78.4
12    84.1   83.3   80.7       83.8   80.6   80.0   77.6       80.0
13    83.7   83.0   80.6       83.2   80.0   79.6   77.3       79.2
14    83.7   83.2   80.8       83.1   79.9   79.6   77.4       79.0
15    84.2   83.7   81.4       83.5   80.2   80.0   77.9       79.1
====  =====  =====  =========  =====  =====  =====  =========  =====

The worst case at every corner is code 1 with DIVSEL 1: 66.2 deg at typ, 65.0 at slow, 63.0 at
slow_cold and 65.7 at fast. The crossover lies between 109 MHz (slow_cold, code 15, DIVSEL 0)
and 365 MHz (fast, code 0, DIVSEL 1).

Loop with the extracted stage
-----------------------------

``signoff/himsa.toml`` gives ``gain_stage`` its layout, so every himsa bench simulates the
extracted stage. The README's results table gives the loop's figures from the sign-off run.

Not run
-------

- Antenna and density rules (signoff runs neither on this cell).
- Mismatch samples of the stage alone.
- Wire resistance: the extraction is capacitance only.
