.subckt level IN CTRL PB NB VDD VSS

* DETECTOR
* xm_detect copies xm_reference at rest. Its gate carries most of OUT2 through 433 fF against
* its own and the bias resistor's capacitance, and the signal lifts its mean current, which weak
* inversion makes a steep function of the amplitude.
xc_couple gate IN cap_cmim w=17e-6 l=17e-6 $ 433 fF against the larger detector's gate, setpoint kept
xr_gate gate reference VSS rhigh w=0.5e-6 l=93e-6
* 0.6 uA from PB
xm_feed reference PB VDD VDD sg13_lv_pmos w=1.2u l=2.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 25x the area for matching, 0.6 uA takes back the setpoint
xm_reference reference reference VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 16 um2 for matching, W/L 1 keeps weak inversion
xm_detect detected gate VSS VSS sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xm_reference

* LOOP FILTER
* The detected current less 1.6 uA from NB develops CTRL across 150 kohm, a proportional
* control: the envelope of the tank is the loop's integrator. At rest the sink holds CTRL at VSS.
* The steep detector holds the amplitude within a few percent while CTRL moves over its range.
xm_mirror detected detected VDD VDD sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 9 um2 in strong inversion for matching
xm_charge developed detected VDD VDD sg13_lv_pmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xm_mirror
xm_offset developed NB VSS VSS sg13_lv_nmos w=2.6u l=4u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u $ 4x the area for matching, same W/L
xr_load developed VSS VSS rhigh w=0.5e-6 l=46e-6
* 75 ns, the loop's one pole, then 25 ns more against the carrier ripple
xc_load developed VSS cap_cmim w=18.3e-6 l=18.3e-6 $ 0.5 pF, the pole well above the loop's crossover
xr_filter developed CTRL VSS rppd w=0.5e-6 l=97e-6
xc_filter CTRL VSS cap_cmim w=18.3e-6 l=18.3e-6

* WIRE ESTIMATES
c_developed developed VSS 5f
c_gate gate VSS 3f
.ends level
