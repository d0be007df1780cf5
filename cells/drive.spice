.subckt drive IN SNS CTRL CORR PB VCM VDD VSS

* INPUT ATTENUATOR
* 77.8 fF over 0.146 pF: OUT2 at 0.22 V peak gives about 69 mV at the pair. The series plate took
* area from the shunt one with the same total, so the loop's gain rose by about 5.5% at every
* corner.
* 19.4 kohm into the attenuator is a 150 MHz low-pass, 16 deg of lag at fp against the high-pass's
* lead. It is 3% shorter than before so that the pole stays with the larger series plate.
xr_lowpass IN lowpass VSS rppd w=0.5e-6 l=37.4e-6 $ 19.4 kohm
xc_series input lowpass cap_cmim w=7.2e-6 l=7.2e-6 $ 77.8 fF, the attenuator's ratio with xc_shunt
xc_shunt input VSS cap_cmim w=9.86e-6 l=9.86e-6 $ 0.146 pF, so the two plates keep their first total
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
* dumped to VSS. The left half is steered alike into the mirror. At 3 um the steering devices'
* sources sit 40 mV lower than at 2 um, which the pair's drain needs at 1.08 V and 70 C, and xm_out
* still keeps 0.27 V above SNS there. At 2 um the pair had 0.20 V and the loop lost 12% of its
* transconductance between 1.32 and 1.08 V at fast and 70 C.
xm_out SNS CTRL right_split right_split sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3 um for the pair's drain headroom at 1.08 V and 70 C
xm_dump VSS steer right_split right_split sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xm_out, so the share at rest is set by STEER
xm_copy CORR CTRL left_split left_split sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xm_out
xm_copy_dump VSS steer left_split left_split sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as xm_dump
* STEER is a PB copy across rppd, about 0.14 V at typ. The bias current times an rppd rises with
* temperature as the steering devices' overdrive does, so the share sent to SNS at rest follows
* the corners less than it did with the NMOS diode that stood here, which fell with temperature.
* A larger resistor gives more share but takes the pair's drain headroom once the current is
* dumped, most of all when hot. With the wider steering devices the resistor came down from 31
* kohm, which keeps the typical gain at rest where it was and leaves the headroom to the hot
* corners.
xm_steer_feed steer PB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 5 uA, so that the resistor stays short
xr_steer steer VSS VSS rppd w=0.5e-6 l=52e-6 $ 27 kohm for 0.14 V at typ

* MIRROR
* The left share returns through a mirror, so the signal doubles and any ripple on CTRL moves both
* shares together and cancels on SNS. Both sides are cascoded from one gate, so the diode's drain
* sits near the output's and the mirror copies the left share at every share. The servo then
* corrects only offset and mismatch.
* The mirror's pole follows its current and moved the zero of loop phase by -250 ppm at fast
* between start-up and regulation. 12 uA more through both mirror devices holds the pole up at
* the smallest share (-74 ppm at fast). 9 uA of it is added below the cascodes on both sides,
* which keep those sources off SNS.
* The other 3 uA stands above the cascodes, into CORR and into SNS. The servo can only lower the
* mirror's sink, so it can feed SNS no more than the right share and this standing current. With
* CTRL at 0.35 V the right share is 0.1 uA at slow_cold, and without the standing current a
* downward step of the sensor bias held SNS low for over a millisecond.
* At L 0.13 the cascode's threshold falls with its drain voltage. The diode side's drain sits at
* CORR, 0.1 to 0.2 V above SNS, so with equal widths the mirror's drain sat about 10 mV above the
* output's and the mirror copied up to 7% low at start-up, which the servo had to take up.
* xm_cascode is therefore a little narrower than xm_cascode_out.
xm_mirror left_drain CORR VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pole near 1 GHz at the smallest share
xm_mirror_out sns_drain CORR VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xm_mirror
xm_cascode CORR cascode left_drain VSS sg13_lv_nmos w=4.1u l=0.13u ng=2 as=1.394p ad=0.779p ps=9.56u pd=4.86u $ 9% narrower than xm_cascode_out, which halves the difference between the mirror's drains
xm_cascode_out SNS cascode sns_drain VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u $ L 0.13 for the least Vgs, so SNS may sit at VDD/4; 4.5 um for the standing current, so the mirror keeps its drain voltage; shared drain on SNS
xm_bleed left_drain PB VDD VDD sg13_lv_pmos w=3.6u l=0.5u ng=2 as=0.9p ad=0.612p ps=6.08u pd=4.28u $ 9 uA from PB at 2.5 uA/um
xm_bleed_out sns_drain PB VDD VDD sg13_lv_pmos w=3.6u l=0.5u ng=2 as=0.9p ad=0.612p ps=6.08u pd=4.28u $ as xm_bleed
xm_standing CORR PB VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 3 uA from PB at 2.5 uA/um, at slow_cold still 2.3 uA against the 1.5 uA of a bias step
xm_standing_out SNS PB VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as xm_standing
xm_cascode_feed cascode PB VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 7.5 uA from PB
xm_cascode_bias cascode cascode VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ L 0.13 as the cascodes, at about 12 times their density, so its Vgs follows theirs over temperature and leaves the mirror 0.10 to 0.14 V

* SHARE COPY
* The left half drains into the mirror's diode, above SNS, so at a large share it keeps a little
* less of its current than the right half does. A third branch at the steering's own current
* density carries the same share of 2.4 uA into the diode and cancels most of that difference.
* The branch carries twice what the steering alone needs, so that it also takes up the part of
* the mirror's error at start-up that the narrower xm_cascode leaves.
xm_share_tail share_split PB VDD VDD sg13_lv_pmos w=0.96u l=0.5u ng=1 as=0.326p ad=0.326p ps=2.6u pd=2.6u $ 2.4 uA from PB at 2.5 uA/um
xm_share CORR CTRL share_split share_split sg13_lv_pmos w=0.45u l=0.2u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ at L 0.2 it carries the steering's current per square
xm_share_dump VSS steer share_split share_split sg13_lv_pmos w=0.45u l=0.2u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ as xm_share

* WIRE ESTIMATES
c_input input VSS 5f
c_tail tail VSS 5f
c_split right_split VSS 3f
c_left CORR VSS 3f
c_drains left_drain VSS 2f
c_sns_drain sns_drain VSS 2f
c_cascode cascode VSS 2f
.ends drive
