.subckt drive IN SNS CTRL PB VCM VDD VSS

* INPUT ATTENUATOR
* 73.5 fF over 0.15 pF: OUT2 at 0.22 V peak gives about 65 mV at the pair
* 20 kohm into the attenuator is a 150 MHz low-pass, 16 deg of lag at fp against the high-pass's lead
xr_lowpass IN lowpass VSS rppd w=0.5e-6 l=38.6e-6
xc_series input lowpass cap_cmim w=7e-6 l=7e-6
xc_shunt input VSS cap_cmim w=10e-6 l=10e-6
* 1.2 Mohm to VCM, 0.3 MHz corner with the attenuator
xr_input input VCM VSS rhigh w=0.5e-6 l=367e-6

* PAIR
* 48 uA from PB at 2.5 uA/um. The pair's current never changes, so its poles and its phase at
* fp stay where they are while the regulation turns the gain down.
xm_tail tail PB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xm_inp left_split input tail tail sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xm_inn right_split VCM tail tail sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* STEERING
* CTRL low sends the whole right-hand current to SNS; as it rises past STEER the current is
* dumped to VSS. The left half is steered alike into the mirror. At 2 um the steering devices need
* enough Vsg at start-up to leave xm_out some drain headroom above SNS, so that the drive's output
* conductance, which loads the tank, changes less between start-up and regulation.
xm_out SNS CTRL right_split right_split sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_dump VSS steer right_split right_split sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_copy left CTRL left_split left_split sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_copy_dump VSS steer left_split left_split sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* STEER is a PB copy across rppd, about 0.17 V at typ. The bias current times an rppd rises with
* temperature as the steering devices' overdrive does, so the share sent to SNS at rest stays
* between 0.59 and 0.71 over the corners. The NMOS diode that stood here fell with temperature
* and left 0.57 at fast, 1.08 V and 70 C. A larger resistor gives more share but takes the pair's
* drain headroom once the current is dumped, most of all when hot.
xm_steer_feed steer PB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, so that the resistor stays short
xr_steer steer VSS VSS rppd w=0.5e-6 l=60e-6 $ 31 kohm for 0.17 V at typ

* MIRROR
* The left share returns through a plain mirror, so the signal doubles and any ripple on CTRL
* moves both shares together and cancels on SNS. 4 um at L 0.25 sets SNS about 60 mV lower than
* 2 um would, for the same reason as above, and keeps the pole near 1 GHz at the smallest share.
xm_mirror left left VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_mirror_out SNS left VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE ESTIMATES
c_input input VSS 5f
c_tail tail VSS 5f
c_split right_split VSS 3f
c_left left VSS 3f
.ends drive
