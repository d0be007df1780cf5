.subckt gain_stage_ota INP INN OUT PB NB VDD VSS

* TAIL
* The tail gets its own gate bias at 0.7 uA/um, deep enough in weak inversion for a
* vdsat of 0.13 V. A PB mirror at 2.5 uA/um leaves no headroom at slow_cold.
* NB mirror, 14 uA at typ. L 2 and 22 um2 of gate keep its flicker out of the tail current.
xm_tail_sink tail_bias NB VSS VSS sg13_lv_nmos w=11.2u l=2u ng=2 as=3.808p ad=2.128p ps=23.76u pd=11.96u
* 0.7 uA/um at typ, same 10 um finger as the tail
xm_tail_ref tail_bias tail_bias VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* 28 x the reference, 410 uA at typ
xm_tail tail tail_bias VDD VDD sg13_lv_pmos w=560u l=0.5u ng=56 as=109.4p ad=106.4p ps=601.9u pd=581.3u

* INPUT PAIR
* gm/ID 18 at 205 uA, L 0.13 for the least gate capacitance per gm on FB
* Each body sits on the common source to keep body effect out of the 0.72 V left at 1.08 V.
xm_inp stage1 INP tail tail sg13_lv_pmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xm_inn mirror INN tail tail sg13_lv_pmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* MIRROR
* gm/ID 13 at 205 uA, L 0.13 keeps the mirror pole near 3 GHz
xm_mirror mirror mirror VSS VSS sg13_lv_nmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xm_mirror_out stage1 mirror VSS VSS sg13_lv_nmos w=18u l=0.13u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u

* SECOND STAGE
* 1.2 mA and gm 15 mS at typ, at the mirror's current density so stage1 sits at the mirror's vgs.
* Its gm keeps the output pole above the crossover where gm1/Cc is highest (ss, bcs passives, 1.08 V, 0 C).
xm_cs OUT stage1 VSS VSS sg13_lv_nmos w=100.8u l=0.13u ng=16 as=21.04p ad=19.15p ps=120.1u pd=106.9u
* NB mirror, 42 uA at typ, L 2 as the tail sink
xm_load_sink load_bias NB VSS VSS sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* gm/ID 8 at 10.5 uA/um, L 0.2
xm_load_ref load_bias load_bias VDD VDD sg13_lv_pmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 28 x the reference. A PB mirror at L 0.5 would need about 480 um on OUT.
xm_load OUT load_bias VDD VDD sg13_lv_pmos w=112u l=0.2u ng=14 as=23.68p ad=21.28p ps=133.9u pd=117.3u

* COMPENSATION
* 165 ohm, above 1/gm of xm_cs (67 ohm at typ), so the Miller zero sits far out in the left half plane
xr_zero stage1 miller VSS rppd w=2e-6 l=1e-6
* 175 fF with the bottom plate on OUT, 1.4 GHz unity gain with the real load at typ
xc_miller miller OUT cap_cmim w=10.8e-6 l=10.8e-6
.ends gain_stage_ota

.subckt gain_stage_trim OUT FB TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* STRING
* 24 kohm in all. Tap k sits at 24 kohm / G(k) above the bottom end. G(k) was set
* so that the stage gain at 45 MHz with its real load runs from 4 to 9 in steps of 1.0556 at typ.
* Lengths follow R = 257 ohm/um * L / W plus 70 ohm um / W of ends (rppd at typ).
* 17750 ohm
xr_top OUT tap0 VSS rppd w=1e-6 l=68.82e-6
* 372 ohm at the top step down to 175 ohm at the bottom one
xr_tap0 tap0 tap1 VSS rppd w=2e-6 l=2.617e-6
xr_tap1 tap1 tap2 VSS rppd w=2e-6 l=2.428e-6
xr_tap2 tap2 tap3 VSS rppd w=2e-6 l=2.258e-6
xr_tap3 tap3 tap4 VSS rppd w=2e-6 l=2.103e-6
xr_tap4 tap4 tap5 VSS rppd w=2e-6 l=2.075e-6
xr_tap5 tap5 tap6 VSS rppd w=2e-6 l=1.919e-6
xr_tap6 tap6 tap7 VSS rppd w=2e-6 l=1.781e-6
xr_tap7 tap7 tap8 VSS rppd w=2e-6 l=1.655e-6
xr_tap8 tap8 tap9 VSS rppd w=2e-6 l=1.619e-6
xr_tap9 tap9 tap10 VSS rppd w=2e-6 l=1.498e-6
xr_tap10 tap10 tap11 VSS rppd w=2e-6 l=1.39e-6
xr_tap11 tap11 tap12 VSS rppd w=2e-6 l=1.291e-6
xr_tap12 tap12 tap13 VSS rppd w=2e-6 l=1.265e-6
xr_tap13 tap13 tap14 VSS rppd w=2e-6 l=1.171e-6
xr_tap14 tap14 tap15 VSS rppd w=2e-6 l=1.085e-6
* 2354 ohm, the least resistance under FB (code 15)
xr_bottom tap15 bottom VSS rppd w=2e-6 l=18e-6

* GROUND RETURN
* 16.9 pF with the bottom plate on VSS: 4.0 MHz with 2.35 kohm at typ, 4.9 MHz at res_bcs and cap_bcs
xc_ground0 bottom VSS cap_cmim w=75e-6 l=75e-6
xc_ground1 bottom VSS cap_cmim w=75e-6 l=75e-6

* HIGH-FREQUENCY DIVIDERS
* Taps 0, 4, 8 and 12 each get a cmim divider with the string's own ratio, so the gate and
* switch capacitance on FB sees a low impedance above 100 MHz at every code. Every bottom plate
* is on OUT or on bottom, where its parasitic does not upset the ratio.
* 101 fF over 286 fF, the same time constant as the string above and below tap0
xc_top tap0 OUT cap_cmim w=8.2e-6 l=8.2e-6
xc_low tap0 bottom cap_cmim w=13.82e-6 l=13.82e-6
* the smallest cmim on top, ratioed below
xc_up4 tap4 OUT cap_cmim w=7e-6 l=7e-6
xc_down4 tap4 bottom cap_cmim w=13.82e-6 l=13.82e-6
xc_up8 tap8 OUT cap_cmim w=7e-6 l=7e-6
xc_down8 tap8 bottom cap_cmim w=16.14e-6 l=16.14e-6
xc_up12 tap12 OUT cap_cmim w=7e-6 l=7e-6
xc_down12 tap12 bottom cap_cmim w=18.83e-6 l=18.83e-6

* SELECT SWITCHES
* One switch joins the selected tap to FB and carries only the gate charge of the OTA input.
* A single level of 16 beats a 4 x 4 tree, whose two switches in series double the resistance
* in front of about 180 fF. At 6 um the switch has 630 ohm at VGS 0.7 V (typ table), and ng 2
* puts the smaller shared drain on FB.
xm_tap0 FB select0 tap0 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap1 FB select1 tap1 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap2 FB select2 tap2 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap3 FB select3 tap3 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap4 FB select4 tap4 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap5 FB select5 tap5 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap6 FB select6 tap6 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap7 FB select7 tap7 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap8 FB select8 tap8 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap9 FB select9 tap9 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap10 FB select10 tap10 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap11 FB select11 tap11 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap12 FB select12 tap12 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap13 FB select13 tap13 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap14 FB select14 tap14 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xm_tap15 FB select15 tap15 VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* DECODER
* static CMOS, minimum lengths, NOR pull-up stacks at 2 um
xm_inv0p trim0_b TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv0n trim0_b TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_inv1p trim1_b TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv1n trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_inv2p trim2_b TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv2n trim2_b TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_inv3p trim3_b TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv3n trim3_b TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* predecode, active low, low{i}_b for TRIM1..0 = i and high{j}_b for TRIM3..2 = j
xm_low0_pa low0_b trim1_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low0_pb low0_b trim0_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low0_na low0_b trim1_b low0_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low0_nb low0_mid trim0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low1_pa low1_b trim1_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low1_pb low1_b TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low1_na low1_b trim1_b low1_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low1_nb low1_mid TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low2_pa low2_b TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low2_pb low2_b trim0_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low2_na low2_b TRIM1 low2_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low2_nb low2_mid trim0_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low3_pa low3_b TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low3_pb low3_b TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low3_na low3_b TRIM1 low3_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_low3_nb low3_mid TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high0_pa high0_b trim3_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high0_pb high0_b trim2_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high0_na high0_b trim3_b high0_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high0_nb high0_mid trim2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high1_pa high1_b trim3_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high1_pb high1_b TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high1_na high1_b trim3_b high1_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high1_nb high1_mid TRIM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high2_pa high2_b TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high2_pb high2_b trim2_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high2_na high2_b TRIM3 high2_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high2_nb high2_mid trim2_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high3_pa high3_b TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high3_pb high3_b TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high3_na high3_b TRIM3 high3_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_high3_nb high3_mid TRIM2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* select k = 4 j + i
xm_select0_pa select0_mid low0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select0_pb select0 high0_b select0_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select0_na select0 low0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select0_nb select0 high0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select1_pa select1_mid low1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select1_pb select1 high0_b select1_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select1_na select1 low1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select1_nb select1 high0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select2_pa select2_mid low2_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select2_pb select2 high0_b select2_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select2_na select2 low2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select2_nb select2 high0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select3_pa select3_mid low3_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select3_pb select3 high0_b select3_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select3_na select3 low3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select3_nb select3 high0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select4_pa select4_mid low0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select4_pb select4 high1_b select4_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select4_na select4 low0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select4_nb select4 high1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select5_pa select5_mid low1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select5_pb select5 high1_b select5_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select5_na select5 low1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select5_nb select5 high1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select6_pa select6_mid low2_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select6_pb select6 high1_b select6_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select6_na select6 low2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select6_nb select6 high1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select7_pa select7_mid low3_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select7_pb select7 high1_b select7_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select7_na select7 low3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select7_nb select7 high1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select8_pa select8_mid low0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select8_pb select8 high2_b select8_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select8_na select8 low0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select8_nb select8 high2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select9_pa select9_mid low1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select9_pb select9 high2_b select9_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select9_na select9 low1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select9_nb select9 high2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select10_pa select10_mid low2_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select10_pb select10 high2_b select10_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select10_na select10 low2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select10_nb select10 high2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select11_pa select11_mid low3_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select11_pb select11 high2_b select11_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select11_na select11 low3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select11_nb select11 high2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select12_pa select12_mid low0_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select12_pb select12 high3_b select12_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select12_na select12 low0_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select12_nb select12 high3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select13_pa select13_mid low1_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select13_pb select13 high3_b select13_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select13_na select13 low1_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select13_nb select13 high3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select14_pa select14_mid low2_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select14_pb select14 high3_b select14_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select14_na select14 low2_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select14_nb select14 high3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select15_pa select15_mid low3_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select15_pb select15 high3_b select15_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_select15_na select15 low3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_select15_nb select15 high3_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends gain_stage_trim

.subckt gain_stage INP INN OUT FB TRIM0 TRIM1 TRIM2 TRIM3 PB NB VDD VSS
* FB and INN are joined one level up, so that a bench can open the stage's own loop there.
xota INP INN OUT PB NB VDD VSS gain_stage_ota
xtrim OUT FB TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS gain_stage_trim
.ends gain_stage
