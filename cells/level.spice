.subckt level IN CTRL PB NB VDD VSS

* DETECTOR
* xm_detect copies xm_reference at rest. Its gate carries most of OUT2 through 294 fF against
* its own and the bias resistor's capacitance, and the signal lifts its mean current, which weak
* inversion makes a steep function of the amplitude.
xc_couple gate IN cap_cmim w=14e-6 l=14e-6
xr_gate gate reference VSS rhigh w=0.5e-6 l=93e-6
* 0.5 uA from PB
xm_feed reference PB VDD VDD sg13_lv_pmos w=0.2u l=0.5u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xm_reference reference reference VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_detect detected gate VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOOP FILTER
* The detected current less 1.6 uA from NB develops CTRL across 150 kohm, a proportional
* control: the envelope of the tank is the loop's integrator. At rest the sink holds CTRL at VSS.
* The steep detector holds the amplitude within a few percent while CTRL moves over its range.
xm_mirror detected detected VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_charge developed detected VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_offset developed NB VSS VSS sg13_lv_nmos w=1.3u l=2u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u
xr_load developed VSS VSS rhigh w=0.5e-6 l=46e-6
* 0.3 us, the loop's one pole, then 25 ns more against the carrier ripple
xc_load developed VSS cap_cmim w=36.5e-6 l=36.5e-6
xr_filter developed CTRL VSS rppd w=0.5e-6 l=97e-6
xc_filter CTRL VSS cap_cmim w=18.3e-6 l=18.3e-6

* WIRE ESTIMATES
c_developed developed VSS 5f
c_gate gate VSS 3f
.ends level
