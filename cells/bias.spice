.subckt bias VDD VSS PB NB VCM

* CORE
xmn1 nref nref VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ gm/ID 10 at 25 uA (L 1 table, W and L doubled), L 2 for flicker
xmn2 lower nref degeneration VSS sg13_lv_nmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ 4x xmn1, gm/ID 17
xmn3 pref cascode lower VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ gm/ID 21 for a Vdsat near 0.12 V
xr1 degeneration VSS VSS rppd w=1e-6 l=13.8e-6 $ 3.6 kohm, sets 50 uA in NB at typ
xmp1 pref pref VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ gm/ID 12.5 at 25 uA (L 1 table), L 2 for flicker
xmp2 nref pref VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ as xmp1

* CASCODE BIAS
* The halo NMOS has a low output resistance even at L 2, so xmn2 and xmn6 get cascodes.
* Without them NB moves by about 40 %/V with the supply, with them by about 11 %/V.
xmp3 cascode pref VDD VDD sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 6 uA, a quarter of xmp1
xmn4 cascode cascode VSS VSS sg13_lv_nmos w=1u l=4.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.62 V at 6 uA, leaves 60 mV of saturation margin on xmn2 and xmn6 at slow_cold

* NB
xmp4 NB pref VDD VDD sg13_lv_pmos w=128u l=2u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u $ 2x xmp2, its drain near nref as in xmp2
xmn5 NB NB VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ NB reference at the sinks' W/L, L 2 for flicker

* PB
* xmn6 and xmn7 copy xmn2 and xmn3 at twice the width over half of xr1, so every terminal sits at the same voltage.
xmn6 copy_lower nref copy_degeneration VSS sg13_lv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ 2x xmn2
xmn7 PB cascode copy_lower VSS sg13_lv_nmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ 2x xmn3
xr2 copy_degeneration VSS VSS rppd w=1e-6 l=13.8e-6 $ as xr1
xr3 copy_degeneration VSS VSS rppd w=1e-6 l=13.8e-6 $ as xr1
xmp5 PB PB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ PB reference, 2.5 uA/um, 5 um fingers

* START-UP
* kick stays high while nref is low, and xmn9 then pulls pref down until the core conducts.
xmp6 kick nref VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, 0.03 to 0.2 uA once running
xmn8 kick nref VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sinks several uA once nref is up, so kick falls to a few mV
xmn9 pref kick VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 10 uA with kick at 0.4 V, under 2 nA once released

* VCM DIVIDER
xr4 VDD divider VSS rppd w=0.5e-6 l=77e-6 $ 39 kohm units, 10 uA at 1.2 V
xr5 divider VCM VSS rppd w=0.5e-6 l=77e-6 $ unit
xr6 VCM VSS VSS rppd w=0.5e-6 l=77e-6 $ unit

* BYPASS
xc1 VCM VSS cap_cmim w=60e-6 l=60e-6 $ 5.4 pF, 1.1 MHz corner with the 26 kohm divider
xc2 PB VDD cap_cmim w=40e-6 l=40e-6 $ 2.4 pF to VDD, so the PMOS mirrors follow supply steps
xc3 NB VSS cap_cmim w=40e-6 l=40e-6 $ 2.4 pF
cbottom VDD VSS 240f $ bottom plate of xc2, 10% of C

.ends
